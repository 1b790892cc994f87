* biasgen_start stand-in with a set time constant

* VBIAS settles at 0.8 VREF through 1 Mohm on capacitance.
.subckt BIASGEN VREF VBIAS VDD VSS
Ecore core VSS VREF VSS 0.8
Rcore core VBIAS 1meg
Ccore VBIAS VSS {capacitance}
Rsupply VDD VSS 100k
.ends BIASGEN

* With EN high the receiver draws tail times VBIAS over its settled value, scaled by 1 - IN / 0.85.
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Btail VDD VSS I = {tail} * V(VBIAS, VSS) / (0.8 * V(VREF, VSS)) * (1 - V(IN, VSS) / 0.85)
+ * u(V(EN, VSS) - V(VDD, VSS) / 2)
Ry Y VSS 1meg
.ends RXBUF_EN
