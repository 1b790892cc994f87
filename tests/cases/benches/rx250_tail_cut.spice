* Stand-in cells for the rx250 bench: the fault 'tail cut'
*
* With no tail current the mirror holds the comparator's output high and Y stays at VSS, held by the
* output inverter's NMOS (1 kOhm here). VDD feeds supply_resistance to VSS, so the receiver draws VDD^2 / supply_resistance.
* Parameters: supply_resistance

.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
rpull Y VSS 1k
rsupply VDD VSS {supply_resistance}
.ends RXBUF_EN

* BIASGEN divides VDD by two while EN is high; with EN low VBIAS falls to VSS and VDD feeds nothing.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Btop VDD VBIAS I = V(VDD, VBIAS) / 100k * u(V(EN, VSS) - V(VDD, VSS) / 2)
rbottom VBIAS VSS 100k
.ends BIASGEN
