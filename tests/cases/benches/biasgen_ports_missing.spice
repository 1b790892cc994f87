* biasgen stand-in without the receiver's EN port

* BIASGEN sets VBIAS to 0.8 VREF while EN is high and holds it at VSS while EN is low.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Bbias VBIAS VSS V = 0.8 * V(VREF, VSS) * u(V(EN, VSS) - V(VDD, VSS) / 2)
.ends BIASGEN

.subckt RXBUF_EN IN VREF VBIAS Y VDD VSS
Rtail VDD VSS 40k
Ry Y VSS 1meg
.ends RXBUF_EN
