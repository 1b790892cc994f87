* BIASGEN start-up bench

.param vref=0.55

* supplies, reference and enable
vbiasgen biasgen 0 {vdd}
vreceiver receiver 0 {vdd}
vref reference 0 {vref}
venable enable 0 {vdd}

* BIASGEN disabled until 10 ns
* Hold EN low from the operating point on, so that the core starts from zero current with VBIAS at VSS.
vbiasenable biasenable 0 PWL(0 0 10n 0 10.001n {vdd})
xbias reference biasenable bias biasgen 0 BIASGEN

* receiver with IN at 0 V
xreceiver 0 reference bias enable y receiver 0 RXBUF_EN

.control
* tail 1 us after the release
tran 1n 1.02u
meas tran tail_current find i(vreceiver) at=1.01u
let itail_ua = -tail_current * 1e6
print itail_ua
.endc

.end
