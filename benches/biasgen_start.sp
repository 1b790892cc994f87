* BIASGEN start-up bench

.param vref=0.55

* supplies, reference and enable
vbiasgen biasgen 0 {vdd}
vreceiver receiver 0 {vdd}
vref reference 0 {vref}
venable enable 0 {vdd}

* bias core held at zero current until 10 ns
* Short VBIAS to VSS, because today's core has no other node that holds it off.
xbias reference bias biasgen 0 BIASGEN
shold bias 0 hold 0 ideal
vhold hold 0 PWL(0 1 10n 1 10.001n 0)
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e12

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
