* rx_dc stand-in that never switches

.subckt BIASGEN VREF VBIAS VDD VSS
Ebias VBIAS VSS VREF VSS 0.8
.ends BIASGEN

* tail collapsed to VSS, Y held low
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Rtail ntail VSS 1k
Rout Y VSS 1k
.ends RXBUF_EN
