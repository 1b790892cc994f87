* rx_dc stand-in without the tail net

* BIASGEN sets VBIAS to 0.8 VREF while EN is high and holds it at VSS while EN is low.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Bbias VBIAS VSS V = 0.8 * V(VREF, VSS) * u(V(EN, VSS) - V(VDD, VSS) / 2)
.ends BIASGEN

* The comparator works, but its tail node is named tail, so v(xrx.ntail) does not resolve.
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Etail tail VSS VREF VSS 0.2
Bout Y VSS V = V(VDD, VSS) * 0.5 * (1 + tanh(V(IN, VREF) / 1m))
.ends RXBUF_EN
