* cml_div2_x1 characterisation stand-in
* ----------------------------------------------------------------------
* div2_x1_char.sp
* Divider through cml_buf_x1 with the characterisation hooks
* ----------------------------------------------------------------------

.param char_rate = 0
.param char_mode = 0

* Run: input periods before the judged window, judged output periods,
* steps in an input period, and the held run's length and step
.param char_settle    = 24
.param char_periods   = 16
.param char_steps     = 100
.param char_hold      = 16e-9
.param char_hold_step = 1e-12

.csparam rate      = {char_rate}
.csparam mode      = {char_mode}
.csparam settle    = {char_settle}
.csparam periods   = {char_periods}
.csparam steps     = {char_steps}
.csparam hold      = {char_hold}
.csparam hold_step = {char_hold_step}
.csparam supply    = {vdd}

* Clock: a data-class sine of 500 mV with its high at VDD into
* cml_buf_x1, held at its centre in mode 2
.param clock_rate = {char_rate > 0 ? char_rate : 1e9}
.param clock_amp  = {char_mode == 2 ? 0 : 0.25}
.param clock_mid  = {vdd - 0.25}

* Supplies, the driver and bias on their own so that idd is the divider's
Vsupply VDD  0 {vdd}
Vground VSS  0 0
Vclock  VDDK 0 {vdd}

* Reference current with 0.19 V of compliance
Biref   VDDK IREFSRC I = 100u * min(1, max(v(VDDK, IREFSRC), 0) / 0.19)
Viref   IREFSRC IREF 0
Xbias   IREF VDDK VSS VBIAS cml_bias
.nodeset v(iref)=0.75 v(vbias)=0.75

* Clock driver and 20 um of wiring
Vap  AP 0 SIN({clock_mid} {clock_amp} {clock_rate} 0 0 0)
Van  AN 0 SIN({clock_mid} {clock_amp} {clock_rate} 0 0 180)
Xbuf AP AN CKP CKN VDDK VSS VBIAS cml_buf_x1
Cwp  CKP VSS 4f
Cwn  CKN VSS 4f

Xdut CKP CKN QP QN VDD VSS VBIAS cml_div2_x1
.ic v(qp)={vdd} v(qn)={vdd - 0.3}

.control
set num_threads=1
set rndseed=1
setplot const
let failures = 0

if mode = 2
  * Held clock.  The second half of the run must show at least 8 rising
  * crossings and 100 mV of differential swing.
  tran $&const.hold_step $&const.hold 0 $&const.hold_step
  let vd = v(qp) - v(qn)
  let last = length(vd) - 1
  let prev = last - 1
  let a = vd[0,$&prev]
  let b = vd[1,$&last]
  let ta = time[0,$&prev]
  let tb = time[1,$&last]
  let start = const.hold / 2
  let rise = (a lt 0) * (b ge 0) * (ta ge start)
  let tc = ta + (tb - ta) * (0 - a) / (b - a + (1 - rise))
  let count = mean(rise) * length(rise)
  let inside = time ge start
  let span = vecmax(vd * inside - 1e3 * (1 - inside)) - vecmin(vd * inside + 1e3 * (1 - inside))
  if count < 8 | span < 0.1
    echo "Error: div2_x1_char, no self-oscillation in the second half of the held run"
  else
    let first = vecmin(rise * tc + (1 - rise) * 1)
    let newest = vecmax(rise * tc)
    let sof_ghz = (count - 1) / (newest - first) / 1e9
    echo "sof_ghz = $&sof_ghz"
  end
else
  * Rates: the one asked for in mode 1, the specification's in mode 0
  if mode = 1
    if rate <= 0
      echo "Error: div2_x1_char, char_mode 1 needs a positive char_rate"
      let failures = 1
    end
    let rates = vector(2) * 0
    let rates[0] = rate
    let runs = 1
  else
    compose rates values 1e9 8e9
    let runs = 2
  end

  let index = 0
  while index < runs & failures = 0
    let r = rates[index]
    alterparam clock_rate = $&r
    reset
    let tin     = 1 / r
    let tout    = 2 * tin
    let tmax    = tin / steps
    let tstop   = (settle + 2 * periods + 2) * tin
    tran $&tmax $&tstop 0 $&tmax

    * Rising crossings of the differential output, interpolated
    let vd = v(qp) - v(qn)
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

    * Periods, phase, and the last crossing within a period of the end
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

    * Swing of each output in each judged output period, from the end
    let least = 1e3
    let largest = -1e3
    let lowest_high = 1e3
    let k = 0
    while k < periods
      let inside = (time ge (end - (k + 1) * tout)) * (time le (end - k * tout))
      let outside = 1 - inside
      let highp = vecmax(v(qp) * inside - 1e3 * outside)
      let lowp  = vecmin(v(qp) * inside + 1e3 * outside)
      let highn = vecmax(v(qn) * inside - 1e3 * outside)
      let lown  = vecmin(v(qn) * inside + 1e3 * outside)
      let swingp = highp - lowp
      let swingn = highn - lown
      let least = (least + swingp - abs(least - swingp)) / 2
      let least = (least + swingn - abs(least - swingn)) / 2
      let largest = (largest + swingp + abs(largest - swingp)) / 2
      let largest = (largest + swingn + abs(largest - swingn)) / 2
      let lowest_high = (lowest_high + highp - abs(lowest_high - highp)) / 2
      let lowest_high = (lowest_high + highn - abs(lowest_high - highn)) / 2
      let k = k + 1
    end
    let out_swing_mv = least * 1e3
    if least < 0.25
      let divides = 0
    end

    if mode = 1
      echo "divides = $&divides"
      echo "out_swing_mv = $&out_swing_mv"
      echo "out_period_ps = $&out_period_ps"
    else
      if index = 0
        * Levels, current and delay at 1 GHz
        let window = time ge (end - periods * tout)
        let idd_ma = mean(-i(vsupply) * window) / mean(window) * 1e3
        let swing_least_mv = least * 1e3
        let swing_largest_mv = largest * 1e3
        let voh_drop_mv = (const.supply - lowest_high) * 1e3

        * Clock rises, then the first output crossing of either sense
        * after each of the last two that lie a period before the end
        let ck = v(ckp) - v(ckn)
        let cka = ck[0,$&prev]
        let ckb = ck[1,$&last]
        let ckrise = (cka lt 0) * (ckb ge 0)
        let tck = ta + (tb - ta) * (0 - cka) / (ckb - cka + (1 - ckrise))
        let either = (a lt 0) * (b ge 0) + (a ge 0) * (b lt 0)
        let tq = ta + (tb - ta) * (0 - a) / (b - a + (1 - either))
        let edge = vecmax(ckrise * tck * (tck lt (end - tin)))
        let delays = vector(2)
        let k = 0
        while k < 2
          let later = either * (tq gt edge)
          let output = vecmin(later * tq + (1 - later) * 1)
          let delays[$&k] = output - edge
          if output - edge > tin | output - edge <= 0
            echo "Error: div2_x1_char, no output crossing within an input period of a clock rise"
            let const.failures = const.failures + 1
          end
          let edge = vecmax(ckrise * tck * (tck lt edge))
          let k = k + 1
        end
        let delay_a_ps = delays[0] * 1e12
        let delay_b_ps = delays[1] * 1e12
        if failures = 0
          echo "swing_mv = $&swing_least_mv"
          echo "swing_mv = $&swing_largest_mv"
          echo "voh_drop_mv = $&voh_drop_mv"
          echo "idd_ma = $&idd_ma"
          echo "delay_ps = $&delay_a_ps"
          echo "delay_ps = $&delay_b_ps"
          echo "divides_1ghz = $&divides"
        end
      else
        echo "divides_8ghz = $&divides"
      end
    end
    setplot const
    let index = index + 1
  end
end
.endc

.end
