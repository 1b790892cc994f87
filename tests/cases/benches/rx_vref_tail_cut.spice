* rx_vref stand-in: receiver with its tail cut, Y held low

.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
rpull Y VSS 1k
rsupply VDD VSS 100k
.ends RXBUF_EN

* BIASGEN divides VDD by two while EN is high; with EN low VBIAS falls to VSS and VDD feeds nothing.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Btop VDD VBIAS I = V(VDD, VBIAS) / 100k * u(V(EN, VSS) - V(VDD, VSS) / 2)
rbottom VBIAS VSS 100k
.ends BIASGEN
