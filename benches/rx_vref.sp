* RXBUF_EN VREF window at 250 MHz

.param rx_period=4n rx_duty=0.375 rx_edge=50p rx_first=0.5n
.param rx_high085=0.85 rx_vref085=0.55 rx_high065=0.65 rx_vref065=0.52
.param rx_bottom=0.30 rx_top085=0.80 rx_top065=0.62 rx_vref_step=10m
* duty-cycle limit of rows rx_duty_RXBUF_EN_s085 and rx_duty_RXBUF_EN_s065
.param rx_dcd_limit=5

* parameters for the control loop
.csparam bottom={rx_bottom}
.csparam vref_step={rx_vref_step}
.csparam top_s085={rx_top085}
.csparam top_s065={rx_top065}
.csparam nominal_s085={rx_vref085}
.csparam nominal_s065={rx_vref065}
.csparam dcd_limit={rx_dcd_limit}

* IN as in rx250, high for 37.5 % of the period above the nominal VREF; it stays put while VREF steps
vin_s085 in_s085 0 PULSE(0 {rx_high085} {rx_first} {rx_edge} {rx_edge} {rx_period*rx_duty - 2*rx_edge*(1 - rx_vref085/rx_high085)} {rx_period})
vin_s065 in_s065 0 PULSE(0 {rx_high065} {rx_first} {rx_edge} {rx_edge} {rx_period*rx_duty - 2*rx_edge*(1 - rx_vref065/rx_high065)} {rx_period})
vdd vdd 0 {vdd}
ven en 0 {vdd}

* 0.85 V swing
vref_s085 vref_s085 0 {rx_vref085}
xbias_s085 vref_s085 en vbias_s085 vdd 0 BIASGEN
x_s085_10f in_s085 vref_s085 vbias_s085 en y_s085_10f vdd 0 RXBUF_EN
c_s085_10f y_s085_10f 0 10f
x_s085_65f in_s085 vref_s085 vbias_s085 en y_s085_65f vdd 0 RXBUF_EN
c_s085_65f y_s085_65f 0 65f

* 0.65 V swing
vref_s065 vref_s065 0 {rx_vref065}
xbias_s065 vref_s065 en vbias_s065 vdd 0 BIASGEN
x_s065_10f in_s065 vref_s065 vbias_s065 en y_s065_10f vdd 0 RXBUF_EN
c_s065_10f y_s065_10f 0 10f
x_s065_65f in_s065 vref_s065 vbias_s065 en y_s065_65f vdd 0 RXBUF_EN
c_s065_65f y_s065_65f 0 65f

.control
save y_s085_10f y_s085_65f y_s065_10f y_s065_65f

let supply = @vdd[dc]
let half = supply / 2
let skipped = 2
let cycles = 10
let count_s085 = 1 + floor(0.5 + (top_s085 - bottom) / vref_step)
let count_s065 = 1 + floor(0.5 + (top_s065 - bottom) / vref_step)
let correct_s085 = vector(count_s085) * 0
let correct_s065 = vector(count_s065) * 0

* Step both swings in the same runs, because each run simulates both set-ups anyway.
* The 0.65 V swing holds its top step once its range is covered.
let runs = max(count_s085, count_s065)
let run = 0
while run lt runs
  foreach sw s085 s065
    let level = bottom + min(run, count_{$sw} - 1) * vref_step
    alter vref_{$sw} dc = $&level
  end
* A maximum step of 80 ps keeps the duty-cycle error within about 0.1 point of a 5 ps run, at a ninth of its time
  tran 1p 50n 0 80p

  foreach sw s085 s065
    let active = run lt count_{$sw}
    if active
      let stimulus = @vin_{$sw}[pulse]
      let high = stimulus[1]
      let period = stimulus[6]
      let vref = @vref_{$sw}[dc]
      let millivolts = floor(0.5 + vref * 1000)
* IN's crossings of the stepped VREF in the first measured cycle
      let rise0 = stimulus[2] + stimulus[3] * vref / high + skipped * period
      let fall0 = stimulus[2] + stimulus[3] + stimulus[5] + stimulus[4] * (1 - vref / high) + skipped * period
* A step is correct only if both loads are
      let correct = 1
      foreach rx 10f 65f
        let y = v(y_{$sw}_{$rx})
* delays and mid-phase samples per cycle
        let rise = vector(cycles)
        let fall = vector(cycles)
        let found = 1
        let errors = 0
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
          let mid_high = (a + b) / 2
          let mid_low = (b + c) / 2
          meas tran yhigh_sample find v(y_{$sw}_{$rx}) at=$&mid_high
          meas tran ylow_sample find v(y_{$sw}_{$rx}) at=$&mid_low
          let errors = errors + (((yhigh_sample lt half) + (ylow_sample ge half)) gt 0)
          let k = k + 1
        end

* Count crossings over the measured span
        let n = length(time)
        let change = (y[1,n-1] ge half) - (y[0,n-2] ge half)
        let later = time[1,n-1]
        let ups = floor(0.5 + mean((change gt 0) * (later gt rise0) * (later le rise0 + cycles * period)) * (n - 1))
        let downs = floor(0.5 + mean((change lt 0) * (later gt fall0) * (later le fall0 + cycles * period)) * (n - 1))
        let single = found * (ups eq cycles) * (downs eq cycles)
        let dcd = 100 * mean(fall - rise) / period
        let correct = correct * single * (errors eq 0) * (abs(dcd) le dcd_limit)
* one line per receiver and step
        if single
          echo "{$sw} {$rx} at $&millivolts mV: $&errors errors, duty-cycle error $&dcd points"
        else
          echo "{$sw} {$rx} at $&millivolts mV: $&errors errors, no single crossing each way per cycle"
        end
      end
      let correct_{$sw}[run] = correct
    end
  end

* free the run's vectors
  destroy $curplot
  let run = run + 1
end

* Widen the window from the nominal step to the nearest failing step on either side
* The width resolves 10 mV, the VREF step.
foreach sw s085 s065
  let count = count_{$sw}
  let index = vector(count)
  let failing = 1 - correct_{$sw}
  let centre = floor(0.5 + (nominal_{$sw} - bottom) / vref_step)
  let first = vecmax(failing * (index lt centre) * (index + 1))
  let last = count - 1 - vecmax(failing * (index gt centre) * (count - index))
  let nominal_correct = correct_{$sw}[centre]
  let window = 0
  if nominal_correct
    let window = (last - first) * vref_step * 1000
    let vref_low = (bottom + first * vref_step) * 1000
    let vref_high = (bottom + last * vref_step) * 1000
    echo "RXBUF_EN_{$sw}_vref_low_mv = $&vref_low"
    echo "RXBUF_EN_{$sw}_vref_high_mv = $&vref_high"
  end
  echo "RXBUF_EN_{$sw}_window_mv = $&window"
end
.endc
.end
