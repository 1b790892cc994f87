* rx_dc stand-in that never switches

* BIASGEN sets VBIAS to 0.8 VREF while EN is high and holds it at VSS while EN is low.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Bbias VBIAS VSS V = 0.8 * V(VREF, VSS) * u(V(EN, VSS) - V(VDD, VSS) / 2)
.ends BIASGEN

* tail collapsed to VSS, Y held low
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Rtail ntail VSS 1k
Rout Y VSS 1k
.ends RXBUF_EN
