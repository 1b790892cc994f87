* biasgen_start stand-in with a set time constant

* With EN high VBIAS settles at 0.8 VREF through 1 Mohm on capacitance and BIASGEN draws VDD / 100 kOhm;
* with EN low the core sits at VSS, which holds VBIAS there, and BIASGEN draws nothing.
* enable_ignored = 1 keeps the core running whatever EN is.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Bon on VSS V = {enable_ignored} > 0.5 ? 1 : u(V(EN, VSS) - V(VDD, VSS) / 2)
Bcore core VSS V = 0.8 * V(VREF, VSS) * V(on, VSS)
Rcore core VBIAS 1meg
Ccore VBIAS VSS {capacitance}
Bsupply VDD VSS I = V(VDD, VSS) / 100k * V(on, VSS)
.ends BIASGEN

* With EN high the receiver draws tail times VBIAS over its settled value, scaled by 1 - IN / 0.85.
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Btail VDD VSS I = {tail} * V(VBIAS, VSS) / (0.8 * V(VREF, VSS)) * (1 - V(IN, VSS) / 0.85)
+ * u(V(EN, VSS) - V(VDD, VSS) / 2)
Ry Y VSS 1meg
.ends RXBUF_EN
