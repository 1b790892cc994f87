* rx_vref stand-in without the receiver's EN port

.subckt RXBUF_EN IN VREF VBIAS Y VDD VSS
rpull Y VSS 1k
.ends RXBUF_EN

.subckt BIASGEN VREF VBIAS VDD VSS
rtop VDD VBIAS 100k
rbottom VBIAS VSS 100k
.ends BIASGEN
