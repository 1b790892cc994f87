* biasgen stand-in without the receiver's EN port

.subckt BIASGEN VREF VBIAS VDD VSS
Ebias VBIAS VSS VREF VSS 0.8
.ends BIASGEN

.subckt RXBUF_EN IN VREF VBIAS Y VDD VSS
Rtail VDD VSS 40k
Ry Y VSS 1meg
.ends RXBUF_EN
