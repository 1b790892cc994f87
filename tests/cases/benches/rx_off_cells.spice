* rx_off stand-in with set leakage

* With EN high BIASGEN sets VBIAS to 0.8 VREF and draws VDD / 100 kOhm; with EN low it holds VBIAS at
* VSS and draws nothing.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Bbias VBIAS VSS V = 0.8 * V(VREF, VSS) * u(V(EN, VSS) - V(VDD, VSS) / 2)
Bsupply VDD VSS I = V(VDD, VSS) / 100k * u(V(EN, VSS) - V(VDD, VSS) / 2)
.ends BIASGEN

* With EN low the receiver leaks leak_low at IN = 0 V, rising linearly to leak_high at IN = 0.85 V;
* with EN high and VBIAS up it draws 30 uA. coupling ties IN to VDD with no DC path.
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Btail VDD VSS I = 30u * u(V(EN, VSS) - V(VDD, VSS) / 2) * u(V(VBIAS, VSS) - 0.2)
Bleak VDD VSS I = ({leak_low} + ({leak_high} - {leak_low}) * V(IN, VSS) / 0.85) * u(V(VDD, VSS) / 2 - V(EN, VSS))
Cin IN VDD {coupling}
Ry Y VSS 1meg
.ends RXBUF_EN
