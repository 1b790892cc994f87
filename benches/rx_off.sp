* RXBUF_EN off-state bench

* Tighten reltol and abstol for a supply current near 1 nA. abstol stops at 1e-15, because at 1e-16 the
* operating point fails to converge at ss, -40 C, and chgtol stays at its default, because 1e-19 stalls the time step.
.option reltol=1e-5 abstol=1e-15

.param period=4n edge=50p first_edge=0.5n
.param high=0.85 vref=0.55
.param width={0.375*period - 2*edge*(1 - vref/high)}

* bias on 0.55 V
vref reference 0 {vref}
vbiasgen biasgen 0 {vdd}
xbias reference biasgen bias biasgen 0 BIASGEN

* inputs
vclock clock 0 PULSE(0 {high} {first_edge} {edge} {edge} {width} {period})
vhigh high 0 {high}

* receivers with EN low
vddclocked clocked 0 {vdd}
vddhigh held_high 0 {vdd}
vddlow held_low 0 {vdd}
xclocked clock reference bias 0 yclocked clocked 0 RXBUF_EN
xhigh high reference bias 0 yhigh held_high 0 RXBUF_EN
xlow 0 reference bias 0 ylow held_low 0 RXBUF_EN

* charge counter on the clocked supply
* Count the charge on a capacitor rather than average with meas: meas integrates the stored points by the
* trapezoid rule, while the simulator takes the first step after each input corner by backward Euler, and on
* input coupling the difference reads as nanoamperes. The switch shorts the counter until 8 ns, so that the
* operating point has a DC path.
fcount 0 count vddclocked -1
ccount count 0 1n
scount count 0 reset 0 ideal
vreset reset 0 PWL(0 1 8n 1 8.001n 0)
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e12

.control
* clocked input over cycles 3 to 12
tran 5p 49n
meas tran count_start find v(count) at=8.5n
meas tran count_stop find v(count) at=48.5n
let idd_na_clocked = (count_stop - count_start) * 1n / 40n * 1e9
print idd_na_clocked

* held inputs at the end of the same run
* Read the held supplies from the transient rather than from op: at ss, -40 C a separate op can fail every
* stepping method and fall back to a transient op, whose currents are off by tens of nanoamperes.
meas tran held_high find i(vddhigh) at=48.5n
meas tran held_low find i(vddlow) at=48.5n
let idd_na_high = -held_high * 1e9
let idd_na_low = -held_low * 1e9
print idd_na_high idd_na_low
.endc

.end
