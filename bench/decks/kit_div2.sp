* kit_div2 characterisation deck
* ----------------------------------------------------------------------
* kit_div2.sp
* Divide-by-2 from the kit's sg13g2_dfrbp_1
* ----------------------------------------------------------------------

* Only char_mode 1 is served: a static CMOS divider has no
* self-oscillation and no specification runs.
.param char_rate = 0
.param char_mode = 0

* Run: input periods before the judged window, judged output periods and
* steps in an input period
.param char_settle  = 24
.param char_periods = 16
.param char_steps   = 100

.csparam rate    = {char_rate}
.csparam mode    = {char_mode}
.csparam settle  = {char_settle}
.csparam periods = {char_periods}
.csparam steps   = {char_steps}
.csparam supply  = {vdd}

* Supplies, the clock driver on its own
Vsupply VDD  0 {vdd}
Vdriver VDDD 0 {vdd}
Vground VSS  0 0

* Rail-to-rail sine into sg13g2_buf_1, whose two stages square it
Vsine  SINE 0 SIN({vdd / 2} {vdd / 2} {char_rate > 0 ? char_rate : 1e9} 0 0 0)
Xclock CLK SINE VDDD VSS sg13g2_buf_1

* Q_N fed back to D, reset held off
Xdut Q QN CLK QN VDD VDD VSS sg13g2_dfrbp_1

.control
set num_threads=1
set rndseed=1
setplot const

if mode <> 1 | rate <= 0
  echo "Error: kit_div2, only char_mode 1 with a positive char_rate is served"
else
  let tin   = 1 / rate
  let tout  = 2 * tin
  let tmax  = tin / steps
  let tstop = (settle + 2 * periods + 2) * tin
  tran $&tmax $&tstop 0 $&tmax

  * Rising crossings of Q through VDD / 2, interpolated
  let vd = v(q) - const.supply / 2
  let last = length(vd) - 1
  let prev = last - 1
  let a = vd[0,$&prev]
  let b = vd[1,$&last]
  let ta = time[0,$&prev]
  let tb = time[1,$&last]
  let rise = (a lt 0) * (b ge 0)
  let tc = ta + (tb - ta) * (0 - a) / (b - a + (1 - rise))
  let end = time[$&last]

  * The last periods + 1 crossings, newest first, 0 where missing
  let count = periods + 1
  let crossings = vector(count) * 0
  let limit = end + 1
  let k = 0
  while k < count
    let newest = vecmax(rise * tc * (tc lt limit))
    let crossings[$&k] = newest
    let limit = newest
    let k = k + 1
  end
  let found = mean(crossings gt 0) * length(crossings)

  * Periods within 2 %, phase locked within 2 % of a period, and the
  * last crossing within a period of the end
  let divides = 1
  let out_period_ps = 0
  if found < count
    let divides = 0
  end
  if found >= 2
    let oldest_index = found - 1
    let oldest = crossings[$&oldest_index]
    let out_period_ps = (crossings[0] - oldest) / (found - 1) * 1e12
  end
  if divides = 1
    let k = 1
    let low_phase = 0
    let high_phase = 0
    while k < count
      let back = k - 1
      let period = crossings[$&back] - crossings[$&k]
      if abs(period / tout - 1) > 0.02
        let divides = 0
      end
      let phase = crossings[0] - crossings[$&k] - k * tout
      let low_phase = (low_phase + phase - abs(low_phase - phase)) / 2
      let high_phase = (high_phase + phase + abs(high_phase - phase)) / 2
      let k = k + 1
    end
    if high_phase - low_phase > 0.02 * tout
      let divides = 0
    end
    if end - crossings[0] > 1.02 * tout
      let divides = 0
    end
  end

  * Swing of Q and Q_N in each judged output period, which must reach
  * within 10 % of each rail
  let least = 1e3
  let k = 0
  while k < periods
    let inside = (time ge (end - (k + 1) * tout)) * (time le (end - k * tout))
    let outside = 1 - inside
    let swingp = vecmax(v(q) * inside - 1e3 * outside) - vecmin(v(q) * inside + 1e3 * outside)
    let swingn = vecmax(v(qn) * inside - 1e3 * outside) - vecmin(v(qn) * inside + 1e3 * outside)
    let least = (least + swingp - abs(least - swingp)) / 2
    let least = (least + swingn - abs(least - swingn)) / 2
    let k = k + 1
  end
  if least < 0.9 * const.supply
    let divides = 0
  end

  * Supply currents over the judged window
  let window = time ge (end - periods * tout)
  let idd_ma = mean(-i(vsupply) * window) / mean(window) * 1e3
  let driver_idd_ma = mean(-i(vdriver) * window) / mean(window) * 1e3
  let out_swing_mv = least * 1e3

  echo "divides = $&divides"
  echo "out_swing_mv = $&out_swing_mv"
  echo "out_period_ps = $&out_period_ps"
  echo "idd_ma = $&idd_ma"
  echo "driver_idd_ma = $&driver_idd_ma"
end
.endc

.end
