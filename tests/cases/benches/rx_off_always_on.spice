* rx_off stand-in that never switches off

* With EN high BIASGEN sets VBIAS to 0.8 VREF and draws VDD / 100 kOhm; with EN low it holds VBIAS at
* VSS and draws nothing.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Bbias VBIAS VSS V = 0.8 * V(VREF, VSS) * u(V(EN, VSS) - V(VDD, VSS) / 2)
Bsupply VDD VSS I = V(VDD, VSS) / 100k * u(V(EN, VSS) - V(VDD, VSS) / 2)
.ends BIASGEN

* EN ignored: the receiver draws 30 uA whenever VBIAS is up
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Btail VDD VSS I = 30u * u(V(VBIAS, VSS) - 0.2)
Ry Y VSS 1meg
.ends RXBUF_EN
