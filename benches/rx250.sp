* RXBUF_EN 250 MHz bench

.param rx_period=4n rx_duty=0.375 rx_edge=50p rx_first=0.5n rx_shift=45m
.param rx_high085=0.85 rx_vref085=0.55 rx_high065=0.65 rx_vref065=0.52

* The flat top is shortened so that IN is above VREF for 37.5 % of the period
vin_s085 in_s085 0 PULSE(0 {rx_high085} {rx_first} {rx_edge} {rx_edge} {rx_period*rx_duty - 2*rx_edge*(1 - rx_vref085/rx_high085)} {rx_period})
vin_s065 in_s065 0 PULSE(0 {rx_high065} {rx_first} {rx_edge} {rx_edge} {rx_period*rx_duty - 2*rx_edge*(1 - rx_vref065/rx_high065)} {rx_period})
ven en 0 {vdd}

* 0.85 V swing
vref_s085 vref_s085 0 {rx_vref085}
vref_s085_plus45 vref_s085_plus45 0 {rx_vref085 + rx_shift}
vref_s085_minus45 vref_s085_minus45 0 {rx_vref085 - rx_shift}
vdd_bias_s085 vdd_bias_s085 0 {vdd}
xbias_s085 vref_s085 en vbias_s085 vdd_bias_s085 0 BIASGEN

vdd_s085_10f vdd_s085_10f 0 {vdd}
x_s085_10f in_s085 vref_s085 vbias_s085 en y_s085_10f vdd_s085_10f 0 RXBUF_EN
c_s085_10f y_s085_10f 0 10f
vdd_s085_65f vdd_s085_65f 0 {vdd}
x_s085_65f in_s085 vref_s085 vbias_s085 en y_s085_65f vdd_s085_65f 0 RXBUF_EN
c_s085_65f y_s085_65f 0 65f
vdd_s085_plus45_10f vdd_s085_plus45_10f 0 {vdd}
x_s085_plus45_10f in_s085 vref_s085_plus45 vbias_s085 en y_s085_plus45_10f vdd_s085_plus45_10f 0 RXBUF_EN
c_s085_plus45_10f y_s085_plus45_10f 0 10f
vdd_s085_plus45_65f vdd_s085_plus45_65f 0 {vdd}
x_s085_plus45_65f in_s085 vref_s085_plus45 vbias_s085 en y_s085_plus45_65f vdd_s085_plus45_65f 0 RXBUF_EN
c_s085_plus45_65f y_s085_plus45_65f 0 65f
vdd_s085_minus45_10f vdd_s085_minus45_10f 0 {vdd}
x_s085_minus45_10f in_s085 vref_s085_minus45 vbias_s085 en y_s085_minus45_10f vdd_s085_minus45_10f 0 RXBUF_EN
c_s085_minus45_10f y_s085_minus45_10f 0 10f
vdd_s085_minus45_65f vdd_s085_minus45_65f 0 {vdd}
x_s085_minus45_65f in_s085 vref_s085_minus45 vbias_s085 en y_s085_minus45_65f vdd_s085_minus45_65f 0 RXBUF_EN
c_s085_minus45_65f y_s085_minus45_65f 0 65f

* 0.65 V swing
vref_s065 vref_s065 0 {rx_vref065}
vref_s065_plus45 vref_s065_plus45 0 {rx_vref065 + rx_shift}
vref_s065_minus45 vref_s065_minus45 0 {rx_vref065 - rx_shift}
vdd_bias_s065 vdd_bias_s065 0 {vdd}
xbias_s065 vref_s065 en vbias_s065 vdd_bias_s065 0 BIASGEN

vdd_s065_10f vdd_s065_10f 0 {vdd}
x_s065_10f in_s065 vref_s065 vbias_s065 en y_s065_10f vdd_s065_10f 0 RXBUF_EN
c_s065_10f y_s065_10f 0 10f
vdd_s065_65f vdd_s065_65f 0 {vdd}
x_s065_65f in_s065 vref_s065 vbias_s065 en y_s065_65f vdd_s065_65f 0 RXBUF_EN
c_s065_65f y_s065_65f 0 65f
vdd_s065_plus45_10f vdd_s065_plus45_10f 0 {vdd}
x_s065_plus45_10f in_s065 vref_s065_plus45 vbias_s065 en y_s065_plus45_10f vdd_s065_plus45_10f 0 RXBUF_EN
c_s065_plus45_10f y_s065_plus45_10f 0 10f
vdd_s065_plus45_65f vdd_s065_plus45_65f 0 {vdd}
x_s065_plus45_65f in_s065 vref_s065_plus45 vbias_s065 en y_s065_plus45_65f vdd_s065_plus45_65f 0 RXBUF_EN
c_s065_plus45_65f y_s065_plus45_65f 0 65f
vdd_s065_minus45_10f vdd_s065_minus45_10f 0 {vdd}
x_s065_minus45_10f in_s065 vref_s065_minus45 vbias_s065 en y_s065_minus45_10f vdd_s065_minus45_10f 0 RXBUF_EN
c_s065_minus45_10f y_s065_minus45_10f 0 10f
vdd_s065_minus45_65f vdd_s065_minus45_65f 0 {vdd}
x_s065_minus45_65f in_s065 vref_s065_minus45 vbias_s065 en y_s065_minus45_65f vdd_s065_minus45_65f 0 RXBUF_EN
c_s065_minus45_65f y_s065_minus45_65f 0 65f

.control
save y_s085_10f y_s085_65f y_s085_plus45_10f y_s085_plus45_65f y_s085_minus45_10f y_s085_minus45_65f
save y_s065_10f y_s065_65f y_s065_plus45_10f y_s065_plus45_65f y_s065_minus45_10f y_s065_minus45_65f
save i(vdd_s085_10f) i(vdd_s065_10f)
* A maximum step of 5 ps keeps each delay within about 1 ps
tran 1p 50n 0 5p

let skipped = 2
let cycles = 10
foreach sw s085 s065
  let supply = @vdd_bias_{$sw}[dc]
  let half = supply / 2
  let stimulus = @vin_{$sw}[pulse]
  let high = stimulus[1]
  let period = stimulus[6]
  let vref = @vref_{$sw}[dc]
* IN's crossings of VREF in the first measured cycle, and the measured span
  let rise0 = stimulus[2] + stimulus[3] * vref / high + skipped * period
  let fall0 = stimulus[2] + stimulus[3] + stimulus[5] + stimulus[4] * (1 - vref / high) + skipped * period
  let start = rise0
  let stop = rise0 + cycles * period

  let yhigh = 1e30
  let ylow = -1e30
  let errors = 0
  let tpd = 0
  let tpd_ok = 1
  let dcd = 0
  let dcd_ok = 1
  let offset = 0
  let offset_ok = 1
  let index = 0
  foreach rx 10f 65f plus45_10f plus45_65f minus45_10f minus45_65f
    let nominal = index lt 2
    let index = index + 1
    let y = v(y_{$sw}_{$rx})
    let rise = vector(cycles)
    let fall = vector(cycles)
    let found = 1
    let k = 0
    while k lt cycles
      let a = rise0 + k * period
      let b = fall0 + k * period
      let c = a + period
      let yrise = -1
      meas tran yrise when v(y_{$sw}_{$rx})=$&half rise=1 from=$&a to=$&b
      let yfall = -1
      meas tran yfall when v(y_{$sw}_{$rx})=$&half fall=1 from=$&b to=$&c
      let found = found * (yrise ge a) * (yfall ge b)
      let rise[k] = yrise - a
      let fall[k] = yfall - b
      let k = k + 1
    end
* Count crossings over the measured span
* The duty-cycle error follows from the two delays only where Y crosses once each way per cycle, so
* it is printed only then; levels, errors and power are always printed, so a dead receiver voids nothing.
    let n = length(time)
    let step = (y[1,n-1] ge half) - (y[0,n-2] ge half)
    let later = time[1,n-1]
    let ups = floor(0.5 + mean((step gt 0) * (later gt rise0) * (later le rise0 + cycles * period)) * (n - 1))
    let downs = floor(0.5 + mean((step lt 0) * (later gt fall0) * (later le fall0 + cycles * period)) * (n - 1))
    let single = found * (ups eq cycles) * (downs eq cycles)
    let rx_dcd = 100 * mean(fall - rise) / period

    if nominal
      meas tran ymax max v(y_{$sw}_{$rx}) from=$&start to=$&stop
      meas tran ymin min v(y_{$sw}_{$rx}) from=$&start to=$&stop
      let rx_yhigh = 100 * ymax / supply
      let rx_ylow = 100 * ymin / supply
      let rx_errors = 0
      let k = 0
      while k lt cycles
        let a = rise0 + k * period
        let b = fall0 + k * period
        let mid_high = (a + b) / 2
        let mid_low = (b + a + period) / 2
        meas tran yhigh_sample find v(y_{$sw}_{$rx}) at=$&mid_high
        meas tran ylow_sample find v(y_{$sw}_{$rx}) at=$&mid_low
        let rx_errors = rx_errors + (((yhigh_sample lt half) + (ylow_sample ge half)) gt 0)
        let k = k + 1
      end
      echo "RXBUF_EN_{$sw}_yhigh_{$rx}_pct = $&rx_yhigh"
      echo "RXBUF_EN_{$sw}_ylow_{$rx}_pct = $&rx_ylow"
      echo "RXBUF_EN_{$sw}_errors_{$rx} = $&rx_errors"
      let yhigh = min(yhigh, rx_yhigh)
      let ylow = max(ylow, rx_ylow)
      let errors = max(errors, rx_errors)
      if found
        let rx_rise = vecmax(rise) * 1e12
        let rx_fall = vecmax(fall) * 1e12
        echo "RXBUF_EN_{$sw}_tpd_rise_{$rx}_ps = $&rx_rise"
        echo "RXBUF_EN_{$sw}_tpd_fall_{$rx}_ps = $&rx_fall"
        let tpd = max(tpd, max(rx_rise, rx_fall))
      else
        let tpd_ok = 0
      end
      if single
        echo "RXBUF_EN_{$sw}_dcd_{$rx}_pct = $&rx_dcd"
        if abs(rx_dcd) gt abs(dcd)
          let dcd = rx_dcd
        end
      else
        let dcd_ok = 0
      end
    else
      if single
        echo "RXBUF_EN_{$sw}_dcd_{$rx}_pct = $&rx_dcd"
        if abs(rx_dcd) gt abs(offset)
          let offset = rx_dcd
        end
      else
        let offset_ok = 0
      end
    end
  end

  meas tran supply_current avg i(vdd_{$sw}_10f) from=$&start to=$&stop
  let power = -supply * supply_current * 1e6
  echo "RXBUF_EN_{$sw}_power_10f_uw = $&power"
  echo "RXBUF_EN_{$sw}_power_uw = $&power"
  echo "RXBUF_EN_{$sw}_yhigh_pct = $&yhigh"
  echo "RXBUF_EN_{$sw}_ylow_pct = $&ylow"
  echo "RXBUF_EN_{$sw}_errors = $&errors"
  if tpd_ok
    echo "RXBUF_EN_{$sw}_tpd_ps = $&tpd"
  end
  if dcd_ok
    echo "RXBUF_EN_{$sw}_dcd_pct = $&dcd"
  end
  if offset_ok
    echo "RXBUF_EN_{$sw}_dcd_offset_pct = $&offset"
  end
end
.endc
.end
