* rx_vref stand-in without the receiver's EN port

.subckt RXBUF_EN IN VREF VBIAS Y VDD VSS
rpull Y VSS 1k
.ends RXBUF_EN

* BIASGEN divides VDD by two while EN is high; with EN low VBIAS falls to VSS and VDD feeds nothing.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Btop VDD VBIAS I = V(VDD, VBIAS) / 100k * u(V(EN, VSS) - V(VDD, VSS) / 2)
rbottom VBIAS VSS 100k
.ends BIASGEN
