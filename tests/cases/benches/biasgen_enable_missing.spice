* BIASGEN stand-in without its EN port

.subckt BIASGEN VREF VBIAS VDD VSS
Ebias VBIAS VSS VREF VSS 0.8
Rsupply VDD VSS 100k
.ends BIASGEN

.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Btail VDD VSS I = 30u * u(V(EN, VSS) - V(VDD, VSS) / 2) * u(V(VBIAS, VSS) - 0.2)
Ry Y VSS 1meg
.ends RXBUF_EN
