* biasgen_dc stand-in with set currents

* BIASGEN draws supply085 on a VREF of 0.55 V and supply065 on 0.52 V; VBIAS is 0.8 VREF.
.subckt BIASGEN VREF VBIAS VDD VSS
Bsupply VDD VSS I = V(VREF, VSS) > 0.535 ? {supply085} : {supply065}
Ebias VBIAS VSS VREF VSS 0.8
.ends BIASGEN

* With EN high and VBIAS up the receiver draws tail085 or tail065, chosen by VREF as above and
* scaled by 1 - IN / 0.85; with EN low it leaks leak_low at IN = 0 V, rising linearly to leak_high at 0.85 V.
* coupling ties IN to VDD with no DC path.
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Btail VDD VSS I = (V(VREF, VSS) > 0.535 ? {tail085} : {tail065}) * (1 - V(IN, VSS) / 0.85)
+ * u(V(EN, VSS) - V(VDD, VSS) / 2) * u(V(VBIAS, VSS) - 0.2)
Bleak VDD VSS I = ({leak_low} + ({leak_high} - {leak_low}) * V(IN, VSS) / 0.85) * u(V(VDD, VSS) / 2 - V(EN, VSS))
Cin IN VDD {coupling}
Ry Y VSS 1meg
.ends RXBUF_EN
