* rx_off stand-in without its EN port

.subckt BIASGEN VREF VBIAS VDD VSS
Ebias VBIAS VSS VREF VSS 0.8
.ends BIASGEN

.subckt RXBUF_EN IN VREF VBIAS Y VDD VSS
Rleak VDD VSS 1g
Ry Y VSS 1meg
.ends RXBUF_EN
