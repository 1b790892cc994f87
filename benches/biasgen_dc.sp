* BIASGEN DC bench

* Tighten reltol and abstol for a supply current near 1 nA. abstol stays at 1e-14, 10 fA, because at 1e-15 the
* transient of the starved receiver stops on too small a time step at tt, 27 C, and at 1e-16 the operating point
* fails to converge at ss, -40 C. chgtol stays at its default, because 1e-19 stalls the time step.
.option reltol=1e-5 abstol=1e-14

.param period=4n edge=50p first_edge=0.5n
.param high=0.85 vref085=0.55 vref065=0.52
.param width={0.375*period - 2*edge*(1 - vref085/high)}

* shared levels
* The starved receiver has its own copy of IN, so that the off transient can hold it at VSS.
venable enable 0 {vdd}
vclock clock 0 PULSE(0 {high} {first_edge} {edge} {edge} {width} {period})
vclockstarved clockstarved 0 PULSE(0 {high} {first_edge} {edge} {edge} {width} {period})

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
xreceiverstarved clockstarved referencestarved biasstarved enable ystarved starved 0 RXBUF_EN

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

* counting windows, 50 cycles each
* The disabled pair settles slowly. NTAIL of its receiver is still rising at 2 us at 27 C and below, and the
* charge that it draws reads as supply current. From 2 us to 4 us off_idd_na falls by 27 % at ss_m40, 22 % at
* ss_27, 9 % at tt_m40 and 8 % at tt_27, and by under 0.5 % at 125 C and 150 C. Count it from 2 us on, so
* that it is the current of a domain 2 us after IN starts. At 27 C and below that reads above the settled
* current.
* The starved receiver settles within 0.05 us. From there to 4 us its supply current, VBIAS and share of Y high
* move by under 0.1 % at every corner, so count them from 0.1 us on.
.param starved_settle=0.1u off_settle=2u cycles=50
.csparam starved_count_start={first_edge + starved_settle}
.csparam starved_count_stop={first_edge + starved_settle + cycles * period}
.csparam off_count_start={first_edge + off_settle}
.csparam off_count_stop={first_edge + off_settle + cycles * period}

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

* starved supply, IN clocked
let starved_tran_stop = starved_count_stop + 0.5n
save countstarved ystarved biasstarved
* A maximum step of 20 ps keeps the count within 1 % and the share of Y within 0.4 points of a 5 ps run,
* at under a third of its processor time.
tran 20p $&starved_tran_stop
meas tran starved_start find v(countstarved) at=$&starved_count_start
meas tran starved_stop find v(countstarved) at=$&starved_count_stop
let starved_window = starved_count_stop - starved_count_start
let starved_idd_na = (starved_stop - starved_start) * 1n / starved_window * 1e9
print starved_idd_na

* VBIAS of the starved pair
meas tran starved_vbias avg v(biasstarved) from=$&starved_count_start to=$&starved_count_stop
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
let inside = (time[0,n-2] ge starved_count_start) * (time[1,n-1] le starved_count_stop)
let above = ((early gt 0) * early + (late gt 0) * late) / (abs(early) + abs(late) + 1e-30)
let starved_y_high_pct = 100 * mean(inside * span * above) * (n - 1) / starved_window
print starved_y_high_pct

* off supply, the starved IN held at VSS
* Hold the starved receiver's IN, so that nothing in the bench switches and a larger maximum step is accurate.
* A maximum step of 100 ps reads off_idd_na within 0.4 % of a 20 ps run at every corner, and takes 42 % of its
* processor time at ss_m40. At 200 ps the run is only 5 % faster, and the backward Euler step after each edge
* of IN grows so long that the stand-in's clocked leakage reads 0.12 nA high.
alter @vclockstarved[pulse] = [ 0 0 ]
let off_tran_stop = off_count_stop + 0.5n
save countoff
tran 100p $&off_tran_stop
meas tran off_start find v(countoff) at=$&off_count_start
meas tran off_stop find v(countoff) at=$&off_count_stop
let off_window = off_count_stop - off_count_start
let off_idd_na = (off_stop - off_start) * 1n / off_window * 1e9
print off_idd_na
.endc

.end
