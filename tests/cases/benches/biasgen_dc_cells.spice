* biasgen_dc stand-in with set currents

* With EN high BIASGEN draws supply085 on a VREF of 0.55 V and supply065 on 0.52 V, and VBIAS is 0.8 VREF;
* with EN low it draws nothing and holds VBIAS at VSS. enable_ignored = 1 keeps it running whatever EN is.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Bon on VSS V = {enable_ignored} > 0.5 ? 1 : u(V(EN, VSS) - V(VDD, VSS) / 2)
Bsupply VDD VSS I = (V(VREF, VSS) > 0.535 ? {supply085} : {supply065}) * V(on, VSS)
Bbias VBIAS VSS V = 0.8 * V(VREF, VSS) * V(on, VSS)
.ends BIASGEN

* With EN high the receiver draws tail085 or tail065 while VBIAS is up, chosen by VREF as above and scaled
* by 1 - IN / 0.85, and starved while VBIAS is down; with EN low it leaks leak_low at IN = 0 V, rising
* linearly to leak_high at 0.85 V. coupling ties IN to VDD with no DC path.
* With EN high and VBIAS down, Y runs linearly with IN and crosses half of VDD where IN crosses y_level,
* rising with IN for y_sense 1 and falling for y_sense -1; otherwise Y is at VSS.
* Every receiver also draws early until early_until, whatever its EN, as a settling current would.
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Btail VDD VSS I = (V(VREF, VSS) > 0.535 ? {tail085} : {tail065}) * (1 - V(IN, VSS) / 0.85)
+ * u(V(EN, VSS) - V(VDD, VSS) / 2) * u(V(VBIAS, VSS) - 0.2)
Bstarved VDD VSS I = {starved} * u(V(EN, VSS) - V(VDD, VSS) / 2) * u(0.2 - V(VBIAS, VSS))
Bleak VDD VSS I = ({leak_low} + ({leak_high} - {leak_low}) * V(IN, VSS) / 0.85) * u(V(VDD, VSS) / 2 - V(EN, VSS))
Cin IN VDD {coupling}
Iearly VDD VSS PWL(0 {early} {early_until} {early} {early_until + 1p} 0)
By Y VSS V = V(VDD, VSS) * (0.5 + {y_sense} * (V(IN, VSS) / (2 * {y_level}) - 0.5))
+ * u(V(EN, VSS) - V(VDD, VSS) / 2) * u(0.2 - V(VBIAS, VSS))
.ends RXBUF_EN
