* BIASGEN DC bench

* Tighten reltol and abstol for a supply current near 1 nA. abstol stays at 1e-14, 10 fA, because at 1e-15 the
* transient of the starved receiver stops on too small a time step at tt, 27 C, and at 1e-16 the operating point
* fails to converge at ss, -40 C. chgtol stays at its default, because 1e-19 stalls the time step.
.option reltol=1e-5 abstol=1e-14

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
xbias085 reference085 enable bias085 biasgen085 0 BIASGEN
xreceiver085 0 reference085 bias085 enable y085 receiver085 0 RXBUF_EN

* receiver on BIASGEN, 0.65 V swing
vref065 reference065 0 {vref065}
vbiasgen065 biasgen065 0 {vdd}
vreceiver065 receiver065 0 {vdd}
xbias065 reference065 enable bias065 biasgen065 0 BIASGEN
xreceiver065 0 reference065 bias065 enable y065 receiver065 0 RXBUF_EN

* both enables low
vrefoff referenceoff 0 {vref085}
voff off 0 {vdd}
xbiasoff referenceoff 0 biasoff off 0 BIASGEN
xreceiveroff clock referenceoff biasoff 0 yoff off 0 RXBUF_EN

* receiver EN high under a disabled BIASGEN, the order that the datasheet forbids
vrefstarved referencestarved 0 {vref085}
vstarved starved 0 {vdd}
xbiasstarved referencestarved 0 biasstarved starved 0 BIASGEN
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

* counting window, 50 cycles from 2 us on
* Nothing holds NTAIL of the starved receiver: IN's high phases pump it up through MN5 and only leakage pulls
* it down, so NTAIL and NOUT drift for microseconds. While NOUT falls, the charge that IN couples onto it leaves
* through MP2 into VDD, and over 8.5 to 48.5 ns that read as -6.5 nA at tt_27. Count from 2 us on, when that
* return has died out at every corner. At 27 C and below the starved current still rises after 2 us, so the
* figure is that of a receiver 2 us into the forbidden order.
.param settle=2u cycles=50
.csparam count_start={first_edge + settle}
.csparam count_stop={first_edge + settle + cycles * period}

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

* clocked supplies over the counting window
let tran_stop = count_stop + 0.5n
save countoff countstarved ystarved biasstarved
* A maximum step of 20 ps keeps both counts within 1 % and the share of Y within 0.4 points of a 5 ps run,
* at under a third of its processor time.
tran 20p $&tran_stop
meas tran off_start find v(countoff) at=$&count_start
meas tran off_stop find v(countoff) at=$&count_stop
meas tran starved_start find v(countstarved) at=$&count_start
meas tran starved_stop find v(countstarved) at=$&count_stop
let window = count_stop - count_start
let off_idd_na = (off_stop - off_start) * 1n / window * 1e9
let starved_idd_na = (starved_stop - starved_start) * 1n / window * 1e9
print off_idd_na starved_idd_na

* VBIAS of the starved pair
meas tran starved_vbias avg v(biasstarved) from=$&count_start to=$&count_stop
let starved_vbias_mv = starved_vbias * 1000
print starved_vbias_mv

* share of the window with the starved Y above half of VDD
* Take each step's share above the level from the straight line between its two points.
let half = @vstarved[dc] / 2
let n = length(time)
let y = v(ystarved)
let early = y[0,n-2] - half
let late = y[1,n-1] - half
let span = time[1,n-1] - time[0,n-2]
let inside = (time[0,n-2] ge count_start) * (time[1,n-1] le count_stop)
let above = ((early gt 0) * early + (late gt 0) * late) / (abs(early) + abs(late) + 1e-30)
let starved_y_high_pct = 100 * mean(inside * span * above) * (n - 1) / window
print starved_y_high_pct
.endc

.end
