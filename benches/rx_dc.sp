* Receiver trip point and tail headroom

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* 0.85 V swing
vref_s085 vref_s085 0 0.55
vin_s085 in_s085 0 0
xbias_s085 vref_s085 en vbias_s085 vdd 0 BIASGEN
xrx_s085 in_s085 vref_s085 vbias_s085 en y_s085 vdd 0 RXBUF_EN

* 0.65 V swing
vref_s065 vref_s065 0 0.52
vin_s065 in_s065 0 0
xbias_s065 vref_s065 en vbias_s065 vdd 0 BIASGEN
xrx_s065 in_s065 vref_s065 vbias_s065 en y_s065 vdd 0 RXBUF_EN

.control
* tail headroom, IN at 0 V
op
let ntail_s085 = v(xrx_s085.ntail) * 1000
let ntail_s065 = v(xrx_s065.ntail) * 1000
echo "RXBUF_EN_s085_ntail_mv = $&ntail_s085"
echo "RXBUF_EN_s065_ntail_mv = $&ntail_s065"

* Preset each crossing to -1, because a failed measure leaves the vector as it was.
* A trip point counts only as the single crossing of the sweep, and a rising one.
* Read VREF and VDD through mean(), because op leaves them as scalars and dc as sweeps.

* trip point, 0.85 V swing
let low = mean(v(vref_s085)) - 0.1
let high = mean(v(vref_s085)) + 0.1
dc vin_s085 $&low $&high 0.2m
let half = mean(v(vdd)) / 2
let trip_s085 = -1
let second_crossing_s085 = -1
meas dc trip_s085 when v(y_s085)=$&half rise=1
meas dc second_crossing_s085 when v(y_s085)=$&half cross=2
if trip_s085 > 0 & second_crossing_s085 < 0
  let offset_s085 = (trip_s085 - mean(v(vref_s085))) * 1000
  echo "RXBUF_EN_s085_offset_mv = $&offset_s085"
end

* trip point, 0.65 V swing
let low = mean(v(vref_s065)) - 0.1
let high = mean(v(vref_s065)) + 0.1
dc vin_s065 $&low $&high 0.2m
let half = mean(v(vdd)) / 2
let trip_s065 = -1
let second_crossing_s065 = -1
meas dc trip_s065 when v(y_s065)=$&half rise=1
meas dc second_crossing_s065 when v(y_s065)=$&half cross=2
if trip_s065 > 0 & second_crossing_s065 < 0
  let offset_s065 = (trip_s065 - mean(v(vref_s065))) * 1000
  echo "RXBUF_EN_s065_offset_mv = $&offset_s065"
end
.endc
