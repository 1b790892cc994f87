* rx_dc comparator stand-in

* BIASGEN sets VBIAS to 0.8 VREF while EN is high and holds it at VSS while EN is low.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Bbias VBIAS VSS V = 0.8 * V(VREF, VSS) * u(V(EN, VSS) - V(VDD, VSS) / 2)
.ends BIASGEN

* Y switches where IN crosses reference_gain * VREF + threshold_offset, rising with IN for sense 1
* and falling for sense -1, while EN is high and VBIAS is what BIASGEN makes of this VREF.
* ntail sits tail_drop below VREF and follows IN at half its slope.
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Btail ntail VSS V = V(VREF, VSS) - {tail_drop} + V(IN, VSS) / 2
Bout Y VSS V = V(VDD, VSS)
+ * 0.5 * (1 + tanh({sense} * (V(IN, VSS) - {reference_gain} * V(VREF, VSS) - {threshold_offset}) / 1m))
+ * 0.5 * (1 + tanh((V(EN, VSS) - V(VDD, VSS) / 2) / 10m))
+ * 0.5 * (1 + tanh((10m - abs(V(VBIAS, VSS) - 0.8 * V(VREF, VSS))) / 1m))
.ends RXBUF_EN
