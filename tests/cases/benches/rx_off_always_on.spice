* rx_off stand-in that never switches off

.subckt BIASGEN VREF VBIAS VDD VSS
Ebias VBIAS VSS VREF VSS 0.8
Rsupply VDD VSS 100k
.ends BIASGEN

* EN ignored: the receiver draws 30 uA whenever VBIAS is up
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Btail VDD VSS I = 30u * u(V(VBIAS, VSS) - 0.2)
Ry Y VSS 1meg
.ends RXBUF_EN
