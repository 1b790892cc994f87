* rx_dc stand-in that switches twice

* BIASGEN sets VBIAS to 0.8 VREF while EN is high and holds it at VSS while EN is low.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Bbias VBIAS VSS V = 0.8 * V(VREF, VSS) * u(V(EN, VSS) - V(VDD, VSS) / 2)
.ends BIASGEN

* Y is high only while IN lies between VREF + 12 mV and VREF + 40 mV
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Etail ntail VSS VREF VSS 0.2
Bout Y VSS V = V(VDD, VSS)
+ * 0.5 * (1 + tanh((V(IN, VREF) - 12m) / 1m))
+ * 0.5 * (1 + tanh((40m - V(IN, VREF)) / 1m))
.ends RXBUF_EN
