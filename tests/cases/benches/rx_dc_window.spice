* rx_dc stand-in that switches twice

.subckt BIASGEN VREF VBIAS VDD VSS
Ebias VBIAS VSS VREF VSS 0.8
.ends BIASGEN

* Y is high only while IN lies between VREF + 12 mV and VREF + 40 mV
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Etail ntail VSS VREF VSS 0.2
Bout Y VSS V = V(VDD, VSS)
+ * 0.5 * (1 + tanh((V(IN, VREF) - 12m) / 1m))
+ * 0.5 * (1 + tanh((40m - V(IN, VREF)) / 1m))
.ends RXBUF_EN
