* rx_dc stand-in without the tail net

.subckt BIASGEN VREF VBIAS VDD VSS
Ebias VBIAS VSS VREF VSS 0.8
.ends BIASGEN

* The comparator works, but its tail node is named tail, so v(xrx.ntail) does not resolve.
.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
Etail tail VSS VREF VSS 0.2
Bout Y VSS V = V(VDD, VSS) * 0.5 * (1 + tanh(V(IN, VREF) / 1m))
.ends RXBUF_EN
