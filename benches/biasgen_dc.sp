* BIASGEN DC bench

* Tighten reltol and abstol for a supply current near 1 nA. abstol stops at 1e-15, because at 1e-16 the
* operating point fails to converge at ss, -40 C, and chgtol stays at its default, because 1e-19 stalls the time step.
.option reltol=1e-5 abstol=1e-15

.param period=4n edge=50p first_edge=0.5n
.param high=0.85 vref085=0.55 vref065=0.52
.param width={0.375*period - 2*edge*(1 - vref085/high)}

* shared levels
venable enable 0 {vdd}
vclock clock 0 PULSE(0 {high} {first_edge} {edge} {edge} {width} {period})

* receiver on BIASGEN, 0.85 V swing
vref085 reference085 0 {vref085}
vbiasgen085 biasgen085 0 {vdd}
vreceiver085 receiver085 0 {vdd}
xbias085 reference085 bias085 biasgen085 0 BIASGEN
xreceiver085 0 reference085 bias085 enable y085 receiver085 0 RXBUF_EN

* receiver on BIASGEN, 0.65 V swing
vref065 reference065 0 {vref065}
vbiasgen065 biasgen065 0 {vdd}
vreceiver065 receiver065 0 {vdd}
xbias065 reference065 bias065 biasgen065 0 BIASGEN
xreceiver065 0 reference065 bias065 enable y065 receiver065 0 RXBUF_EN

* Both BIASGENs below run, because today's cell has no enable input to switch them off.

* both enables low
vrefoff referenceoff 0 {vref085}
voff off 0 {vdd}
xbiasoff referenceoff biasoff off 0 BIASGEN
xreceiveroff clock referenceoff biasoff 0 yoff off 0 RXBUF_EN

* receiver EN high, BIASGEN EN low
vrefstarved referencestarved 0 {vref085}
vstarved starved 0 {vdd}
xbiasstarved referencestarved biasstarved starved 0 BIASGEN
xreceiverstarved clock referencestarved biasstarved enable ystarved starved 0 RXBUF_EN

* charge counters on the clocked supplies
* Count the charge on a capacitor rather than average with meas: meas integrates the stored points by the
* trapezoid rule, while the simulator takes the first step after each input corner by backward Euler, and on
* input coupling the difference reads as nanoamperes. The switches short the counters until 8 ns, so that the
* operating point has a DC path.
fcountoff 0 countoff voff -1
ccountoff countoff 0 1n
scountoff countoff 0 reset 0 ideal
fcountstarved 0 countstarved vstarved -1
ccountstarved countstarved 0 1n
scountstarved countstarved 0 reset 0 ideal
vreset reset 0 PWL(0 1 8n 1 8.001n 0)
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e12

.control
* tails and BIASGEN supply
op
let itail_ua_s085 = -i(vreceiver085) * 1e6
let itail_ua_s065 = -i(vreceiver065) * 1e6
let isupply_ua = -i(vbiasgen085) * 1e6
if -i(vbiasgen065) * 1e6 > isupply_ua
  let isupply_ua = -i(vbiasgen065) * 1e6
end
print itail_ua_s085 itail_ua_s065 isupply_ua

* supplies over cycles 3 to 12
tran 5p 49n
meas tran off_start find v(countoff) at=8.5n
meas tran off_stop find v(countoff) at=48.5n
meas tran starved_start find v(countstarved) at=8.5n
meas tran starved_stop find v(countstarved) at=48.5n
let off_idd_na = (off_stop - off_start) * 1n / 40n * 1e9
let starved_idd_na = (starved_stop - starved_start) * 1n / 40n * 1e9
print off_idd_na starved_idd_na
.endc

.end
