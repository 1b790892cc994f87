* rx_vref stand-in: receiver with its tail cut, Y held low

.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
rpull Y VSS 1k
rsupply VDD VSS 100k
.ends RXBUF_EN

.subckt BIASGEN VREF VBIAS VDD VSS
rtop VDD VBIAS 100k
rbottom VBIAS VSS 100k
.ends BIASGEN
