* cml_div2_x1 spec bench
* ----------------------------------------------------------------------
* cml_div2_x1.sp
* Divider levels, current, division and delay
* ----------------------------------------------------------------------

* Characterisation hooks, rewritten in a copy of this deck by bench/char.tcl.
* char_mode 0 makes the spec runs, 1 one run clocked by cml_buf_x1 at
* char_rate in Hz, 2 a free run with the clock pair held at its common mode.
.param char_rate = 0
.param char_mode = 0

* Clock source (buffered 1 for cml_buf_x1, 0 for the ideal clock), the
* driver's input (square 1 for a trapezoid, 0 for a sine), input rate in
* Hz and levels in V
.param buffered = 1
.param square   = 0
.param rate     = 1e9
.param cksw     = 0.65
.param ckdrop   = 0
.param dsw      = 0.5
.param ddrop    = 0.06
.param edge     = {min(25e-12, 0.1 / rate)}
.param dedge    = {min(30e-12, 0.1 / rate)}
.param ckhigh   = {vdd - ckdrop}
.param cklow    = {vdd - ckdrop - cksw}
.param dcentre  = {vdd - ddrop - dsw / 2}
.param dsine    = {square > 0.5 ? 0 : dsw / 2}
.param dstep    = {square > 0.5 ? dsw / 2 : 0}
.param rbuffer  = {buffered > 0.5 ? 1 : 1e9}
.param rideal   = {buffered > 0.5 ? 1e9 : 1}
.csparam char_rate = {char_rate}
.csparam char_mode = {char_mode}
.csparam supply    = {vdd}

* Supplies.  The divider has VDD to itself, so idd_ma leaves out the
* clock driver and the bias cell on VDDK.
Vsupply VDD   0 {vdd}
Vground VSS   0 0
Vclock  VDDK  0 {vdd}

* Reference current with 0.19 V of compliance: 100 uA while 190 mV or
* more lie across it, falling linearly to zero below
Biref   VDDK  IREFSRC I = 100u * min(1, max(v(VDDK, IREFSRC), 0) / 0.19)
Viref   IREFSRC IREF 0
Xbias   IREF  VDDK VSS VBIAS cml_bias

* Clock driver, data-class sine or trapezoid in, AP rising from t = 0.
* The sine rides on the pulse source, which stays at the centre for a sine.
Vap  AP  APS SIN(0 {dsine} {rate} 0 0 0)
Vaps APS 0   PULSE({dcentre - dstep} {dcentre + dstep} 0 {dedge} {dedge} {0.5 / rate - dedge} {1 / rate})
Van  AN  ANS SIN(0 {dsine} {rate} 0 0 180)
Vans ANS 0   PULSE({dcentre + dstep} {dcentre - dstep} 0 {dedge} {dedge} {0.5 / rate - dedge} {1 / rate})
Xbuffer AP AN YP YN VDDK VSS VBIAS cml_buf_x1

* Ideal clock, CKP high in the first half period
Vckp CKIP 0 PULSE({cklow} {ckhigh} 0 {edge} {edge} {0.5 / rate - edge} {1 / rate})
Vckn CKIN 0 PULSE({ckhigh} {cklow} 0 {edge} {edge} {0.5 / rate - edge} {1 / rate})

* Clock select.  alterparam cannot rewire a net, so the clock pins hang
* on 1 ohm from one source and 1 Gohm from the other.
Rckp  CKP YP   {rbuffer}
Rckn  CKN YN   {rbuffer}
Rckpi CKP CKIP {rideal}
Rckni CKN CKIN {rideal}

* 20 um of clock wiring at 0.2 fF/um, as on the driver's own bench
CWP   CKP VSS 4f
CWN   CKN VSS 4f

Xdut CKP CKN QP QN VDD VSS VBIAS cml_div2_x1

* Temperature of the run, read once by an operating point
Btemper TEMPER 0 V = temper

* Start state, QP high.  The operating point holds QP and QN here, so the
* master settles to the opposite state and the first CKP edge toggles a
* known state.
.ic v(qp) = {vdd} v(qn) = {vdd - 0.3}

.control
set num_threads=1

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

* kind 0 levels, 1 division, 2 free run.  Lengths are in input periods
* and steps per input period.  The free run has no input, so its length
* and step are counted in periods of the rate given to it.
*
* Levels run at 125 MHz, because at 1 GHz the outputs of this latch
* sizing still move by 10 to 50 mV at the end of each half period at the
* slow corner, and a schematic run needed about 2 ns to come within 1 mV.
* The driver then takes a trapezoid, because with a 125 MHz sine the clock
* crosses so slowly that the divider toggled twice per edge at typical
* 27 C.
*
* The ideal runs fold the four extremes of the clock class (650 and
* 800 mV, high at VDD or VDD - 20 mV) into the two that set the worst
* values.  Every hold of a divider is against opposing data.
*   1 least swing, and VOH drop at slow.  A clock high 20 mV down gives
*     the weakest on device, and the 650 mV swing the most off-device
*     current, which pulls the held high down.
*   2 greatest swing, VOH drop at typical, and current.  A clock high at
*     VDD gives the strongest on device, with the same 650 mV swing.
* A schematic run of all four at both corners and -40, 27 and 125 C put
* every worst value on one of these two, or on the run clocked by
* cml_buf_x1.
let failures = 0
if char_mode = 0
  compose kinds    values 0     0     0     1    1    1     1
  compose sources  values 1     0     0     1    1    1     1
  compose squares  values 1     0     0     0    0    0     0
  compose rates    values 125e6 125e6 125e6 1e9  8e9  12e9  20e9
  compose ckswings values 0.65  0.65  0.65  0.65 0.65 0.65  0.65
  compose ckdrops  values 0     0.02  0     0    0    0     0
  compose lengths  values 6     6     6     48   48   48    48
  compose steps    values 1000  1000  1000  125  125  125   125
else
  if char_mode = 1
    compose kinds    values 1    1
    compose sources  values 1    1
    compose squares  values 0    0
    compose rates    values 1    1
    compose ckswings values 0.65 0.65
    compose ckdrops  values 0    0
    compose lengths  values 48   48
    compose steps    values 125  125
    let rates[0] = char_rate
    if char_rate <= 0
      echo "Error: cml_div2_x1 bench, char_mode 1 needs char_rate above 0"
      let failures = 1
    end
  else
    * VDD - 0.3625 V is where a clock high at VDD with the middle swing of 725 mV crosses
    compose kinds    values 2      2
    compose sources  values 0      0
    compose squares  values 0      0
    compose rates    values 1e9    1e9
    compose ckswings values 0      0
    compose ckdrops  values 0.3625 0.3625
    compose lengths  values 40     40
    compose steps    values 500    500
    if char_mode <> 2
      echo "Error: cml_div2_x1 bench, char_mode $&char_mode is not 0, 1 or 2"
      let failures = 1
    end
  end
end

* A list of one would be a scalar, so the lists of the characterisation
* modes hold their run twice and only the first is made
let runs = length(kinds)
if char_mode > 0.5
  let runs = 1
end
if failures > 0
  let runs = 0
end

* Levels: settled window of each half period, as shares of it after the
* input crossing, the halves judged and the movement allowed in a window
let window_start = 0.55
let window_end   = 0.70
let first_half   = 4
let settle_limit = 2e-3

* Division: output periods judged, period tolerance and least swing
let judged       = 16
let period_limit = 0.02
let swing_floor  = 0.25

* Free run: the judged periods lie after this share of the run, and the
* output must keep this much swing.  A run of 40 ns judges a free-running
* frequency down to 0.8 GHz.
let free_settle  = 0.5
let free_swing   = 0.05

* Worst values, min and max written out because a comma makes a complex
* number.  Names made in a run's plot must differ from these, because let
* writes to a const vector of the same name.
let worst_swing_min = 1e6
let worst_swing_max = -1e6
let worst_voh       = -1e3
let worst_idd       = -1e3
let worst_delay     = -1
let division        = 0
let divides_at      = vector(4) * 0 - 1
let swing_at        = vector(4) * 0 - 1
let char_divides    = -1
let char_swing      = -1
let char_period     = -1
let free_ghz        = -1
let ran             = 0

* The 8, 12 and 20 GHz runs serve rows at slow 125 C and typical 27 C
* only, where all three run.  Elsewhere they are left out to save time,
* and their figures are not printed.
let all_rates  = 1
let temper_now = 0
if char_mode = 0 & runs > 0
  op
  let const.temper_now = v(temper)
  setplot const
  let slow_hot = (supply lt 1.14) * (temper_now gt 124.5) * (temper_now lt 125.5)
  let typical_room = (supply gt 1.14) * (temper_now gt 26.5) * (temper_now lt 27.5)
  let all_rates = slow_hot + typical_room
  destroy all
end

let run = 0
while run < runs
  if kinds[run] = 1 & rates[run] > 2e9 & all_rates < 0.5
    let division = division + 1
    let run = run + 1
    continue
  end
  let level = const.sources[run]
  alterparam buffered = $&level
  let level = const.squares[run]
  alterparam square = $&level
  let level = const.rates[run]
  alterparam rate = $&level
  let level = const.ckswings[run]
  alterparam cksw = $&level
  let level = const.ckdrops[run]
  alterparam ckdrop = $&level
  reset
  destroy all

  * Each analysis starts with only the const plot left, so one that fails
  * leaves no v(vdd) and ran at 0
  let const.ran = 0
  let kind    = const.kinds[const.run]
  let rate_in = const.rates[const.run]
  let period  = 1 / rate_in
  let cycles  = const.lengths[const.run]
  let stop    = period * cycles
  let step    = period / const.steps[const.run]
  tran $&step $&stop 0 $&step
  let ran = 1 + 0 * v(vdd)
  if ran lt 1
    echo "Error: cml_div2_x1 bench, no transient in run $&const.run"
    let const.failures = const.failures + 1
    let const.run = const.run + 1
    continue
  end
  let supply = v(vdd)
  let qp     = v(qp)
  let qn     = v(qn)
  let n      = length(time)
  let finish = time[n - 1]
  * tran takes its times as echoed, to a few digits, so a run counts as
  * whole when it ends within one step of its stop time
  if finish < stop - step
    echo "Error: cml_div2_x1 bench, run $&const.run stopped at $&finish s"
    let const.failures = const.failures + 1
    let const.run = const.run + 1
    continue
  end

  * --------------------------------------------------------------------
  * Levels
  * --------------------------------------------------------------------

  if kind = 0
    let half = period / 2
    let run_lowest_high  = 1e3
    let run_highest_high = -1e3
    let run_lowest_low   = 1e3
    let run_highest_low  = -1e3
    let clock_swing_min  = 1e3
    let clock_drop_max   = -1e3
    let movement         = 0
    let states           = vector(2 * cycles) * 0
    let h = const.first_half
    while h < 2 * cycles
      let inside = (time ge (h + const.window_start) * half) * (time le (h + const.window_end) * half)
      let outside = 1 - inside
      let points = mean(inside) * n
      if points < 50
        echo "Error: cml_div2_x1 bench, half $&h of run $&const.run has $&points points"
        let const.failures = const.failures + 1
      end

      * The high output of the half, and its state, +1 while QP is high
      if mean((qp - qn) * inside) > 0
        let high = qp
        let low  = qn
        let states[h] = 1
      else
        let high = qn
        let low  = qp
        let states[h] = -1
      end
      let high_min = vecmin(high * inside + 1e3 * outside)
      let high_max = vecmax(high * inside - 1e3 * outside)
      let low_min  = vecmin(low * inside + 1e3 * outside)
      let low_max  = vecmax(low * inside - 1e3 * outside)
      let move = (high_max - high_min + low_max - low_min + abs(high_max - high_min - low_max + low_min)) / 2
      let movement = (movement + move + abs(movement - move)) / 2
      if move > const.settle_limit | high_min < low_max
        echo "Error: cml_div2_x1 bench, half $&h of run $&const.run did not settle"
        let const.failures = const.failures + 1
      end

      * The slave takes the master in each CKP-high half and holds it in
      * the next, so the state flips once in every input period
      if h > const.first_half
        if (h - 2 * floor(h / 2)) > 0.5
          let expected = states[h - 1]
        else
          let expected = -states[h - 1]
        end
        if abs(states[h] - expected) > 0.5
          echo "Error: cml_div2_x1 bench, half $&h of run $&const.run does not follow a division by 2"
          let const.failures = const.failures + 1
        end
      end

      let run_lowest_high  = (run_lowest_high + high_min - abs(run_lowest_high - high_min)) / 2
      let run_highest_high = (run_highest_high + high_max + abs(run_highest_high - high_max)) / 2
      let run_lowest_low   = (run_lowest_low + low_min - abs(run_lowest_low - low_min)) / 2
      let run_highest_low  = (run_highest_low + low_max + abs(run_highest_low - low_max)) / 2

      * Clock levels that reach the divider
      let clock_swing = vecmin(abs(v(ckp) - v(ckn)) * inside + 1e3 * outside)
      let clock_high  = (v(ckp) + v(ckn) + abs(v(ckp) - v(ckn))) / 2
      let clock_drop  = vecmax((supply - clock_high) * inside - 1e3 * outside)
      let clock_swing_min = (clock_swing_min + clock_swing - abs(clock_swing_min - clock_swing)) / 2
      let clock_drop_max  = (clock_drop_max + clock_drop + abs(clock_drop_max - clock_drop)) / 2
      let h = h + 1
    end

    * Supply current over the judged halves, whole output periods
    let dt    = time[1, n - 1] - time[0, n - 2]
    let tmid  = (time[1, n - 1] + time[0, n - 2]) / 2
    let whole = dt * (tmid ge const.first_half * half)
    let current = 0 - i(vsupply)
    let idd_ma = mean((current[1, n - 1] + current[0, n - 2]) / 2 * whole) / mean(whole) * 1e3

    let swing_low_mv  = (run_lowest_high - run_highest_low) * 1e3
    let swing_high_mv = (run_highest_high - run_lowest_low) * 1e3
    let voh_mv = (vecmin(supply) - run_lowest_high) * 1e3
    let clock_swing_mv = clock_swing_min * 1e3
    let clock_drop_mv  = clock_drop_max * 1e3
    let movement_mv    = movement * 1e3
    let rate_mhz = rate_in / 1e6
    if const.sources[const.run] > 0.5
      echo "run $&const.run levels at $&rate_mhz MHz, clock from cml_buf_x1"
    else
      let ckswing = const.ckswings[const.run]
      let ckdrop  = const.ckdrops[const.run]
      echo "run $&const.run levels at $&rate_mhz MHz, clock $&ckswing V drop $&ckdrop V"
    end
    echo "  clock at the divider: swing at least $&clock_swing_mv mV, high at most $&clock_drop_mv mV below VDD"
    echo "  swing $&swing_low_mv to $&swing_high_mv mV, voh drop $&voh_mv mV, idd $&idd_ma mA, movement $&movement_mv mV"

    * Swing taken within each run, never a high of one with a low of another
    let const.worst_swing_min = (const.worst_swing_min + swing_low_mv - abs(const.worst_swing_min - swing_low_mv)) / 2
    let const.worst_swing_max = (const.worst_swing_max + swing_high_mv + abs(const.worst_swing_max - swing_high_mv)) / 2
    let const.worst_voh       = (const.worst_voh + voh_mv + abs(const.worst_voh - voh_mv)) / 2
    let const.worst_idd       = (const.worst_idd + idd_ma + abs(const.worst_idd - idd_ma)) / 2
  end

  * --------------------------------------------------------------------
  * Output crossings
  * --------------------------------------------------------------------

  * Differential crossings between points, linearly interpolated.  A
  * rising crossing goes from below zero to zero or above.  The latest
  * crossing is the greatest of the marked times, and each earlier one the
  * greatest below the last found.  meas is not used, because it counts
  * crossings through an exact zero otherwise, and a balanced output sits
  * at exactly zero.  Unmarked intervals get a divisor of 1.
  if kind > 0.5
    let qd     = qp - qn
    let t0     = time[0, n - 2]
    let t1     = time[1, n - 1]
    let d0     = qd[0, n - 2]
    let d1     = qd[1, n - 1]
    let ups    = (d0 lt 0) * (d1 ge 0)
    let downs  = (d0 ge 0) * (d1 lt 0)
    let up_at  = t0 - d0 * (t1 - t0) / ((d1 - d0) * ups + 1 - ups)
    let count  = floor(mean(ups) * (n - 1) + 0.5)

    * The last 17 rising crossings, latest first, 0 where there are fewer
    let rises  = vector(const.judged + 1) * 0
    let below  = 1e3
    let k = 0
    while k <= const.judged
      let found = vecmax(ups * up_at * (up_at lt below))
      let rises[k] = found
      let below = found
      let k = k + 1
    end

    * Least swing of either output over the last 16 output periods,
    * counted back from the end
    let target = 2 * period
    if kind = 2
      let target = finish * (1 - const.free_settle) / const.judged
    end
    let tail_swing = 1e3
    let k = 0
    while k < const.judged
      let inside = (time ge finish - (k + 1) * target) * (time le finish - k * target)
      let outside = 1 - inside
      let p2p = vecmax(qp * inside - 1e3 * outside) - vecmin(qp * inside + 1e3 * outside)
      let tail_swing = (tail_swing + p2p - abs(tail_swing - p2p)) / 2
      let p2p = vecmax(qn * inside - 1e3 * outside) - vecmin(qn * inside + 1e3 * outside)
      let tail_swing = (tail_swing + p2p - abs(tail_swing - p2p)) / 2
      let k = k + 1
    end
  end

  * --------------------------------------------------------------------
  * Division
  * --------------------------------------------------------------------

  * The 17 crossings bound the 16 judged output periods.  Each period must
  * lie within the limit of two input periods, each span of two input
  * periods centred between an expected rising and falling crossing must
  * hold exactly one of each, the last crossing must lie within one output
  * period of the end, and each output must swing the floor in every
  * period.  A run that has too little swing or too few crossings keeps
  * the swing of the last 16 output periods.
  if kind = 1
    let divides      = 0
    let worst_period = -1
    let lock_miss    = -1
    let mean_period  = -1
    let out_swing    = tail_swing

    * Mean period of up to 16 periods, where the output has real edges
    let used = count
    if used > const.judged + 1
      let used = const.judged + 1
    end
    if tail_swing >= const.free_swing & used > 1.5
      let mean_period = (rises[0] - rises[used - 1]) / (used - 1)
    end

    if tail_swing >= const.swing_floor & count >= const.judged + 1
      let divides = 1
      let worst_period = 0
      let lock_miss = 0
      let out_swing = 1e3
      let first_rise = rises[const.judged]
      let k = const.judged
      while k > 0
        let opening = rises[k]
        let closing = rises[k - 1]
        let offset = abs((closing - opening) / target - 1)
        let worst_period = (worst_period + offset + abs(worst_period - offset)) / 2

        * Output swing in the period
        let inside = (time ge opening) * (time le closing)
        let outside = 1 - inside
        let p2p = vecmax(qp * inside - 1e3 * outside) - vecmin(qp * inside + 1e3 * outside)
        let out_swing = (out_swing + p2p - abs(out_swing - p2p)) / 2
        let p2p = vecmax(qn * inside - 1e3 * outside) - vecmin(qn * inside + 1e3 * outside)
        let out_swing = (out_swing + p2p - abs(out_swing - p2p)) / 2

        * Crossings in two input periods from half an input period before
        * the expected rising one
        let span_start = first_rise + (const.judged - k) * target - period / 2
        let span = (t1 ge span_start) * (t1 lt span_start + target)
        let up_count   = floor(mean(ups * span) * (n - 1) + 0.5)
        let down_count = floor(mean(downs * span) * (n - 1) + 0.5)
        if abs(up_count - 1) > 0.5 | abs(down_count - 1) > 0.5
          let lock_miss = lock_miss + 1
        end
        let k = k - 1
      end
      if worst_period > const.period_limit | lock_miss > 0
        let divides = 0
      end
      if finish - rises[0] > target * (1 + const.period_limit)
        let divides = 0
      end
      if out_swing < const.swing_floor
        let divides = 0
      end
    end

    * Clock at the divider over the judged span
    let span = time ge finish - const.judged * target
    let clock_high = vecmax(v(ckp) * span - 1e3 * (1 - span))
    let clock_low  = vecmin(v(ckp) * span + 1e3 * (1 - span))
    let clock_swing_mv = (clock_high - clock_low) * 1e3
    let clock_drop_mv  = (vecmin(supply) - clock_high) * 1e3

    let rate_ghz = rate_in / 1e9
    let swing_mv = out_swing * 1e3
    let period_pct = worst_period * 100
    let mean_ps = mean_period * 1e12
    echo "run $&const.run division at $&rate_ghz GHz, clock from cml_buf_x1"
    echo "  clock at the divider: CKP swing $&clock_swing_mv mV, high $&clock_drop_mv mV below VDD"
    if worst_period < 0
      echo "  output: divides 0, $&count rising output crossings, least swing $&swing_mv mV, periods not judged"
    else
      echo "  output: divides $&divides, $&count rising output crossings, least swing $&swing_mv mV, worst period $&period_pct % off, $&lock_miss spans off lock, mean period $&mean_ps ps"
    end

    if const.char_mode = 0
      let const.divides_at[const.division] = divides
      let const.swing_at[const.division] = swing_mv
      let const.division = const.division + 1
    else
      let const.char_divides = divides
      let const.char_swing   = swing_mv
      let const.char_period  = mean_ps
    end

    * Delay from each of the last two clock edges that have a whole input
    * period after them, to the next output crossing, rising after one
    * edge and falling after the other
    if const.char_mode = 0 & rate_in < 1.5e9
      let ckd     = v(ckp) - v(ckn)
      let c0      = ckd[0, n - 2]
      let c1      = ckd[1, n - 1]
      let ck_ups  = (c0 lt 0) * (c1 ge 0)
      let ck_at   = t0 - c0 * (t1 - t0) / ((c1 - c0) * ck_ups + 1 - ck_ups)
      let down_at = t0 - d0 * (t1 - t0) / ((d1 - d0) * downs + 1 - downs)
      let delay_up   = -1
      let delay_down = -1
      let edges_found = 0
      let below = finish - period
      while edges_found < 2
        let clock_edge = vecmax(ck_ups * ck_at * (ck_at lt below))
        if clock_edge <= 0
          break
        end
        let ahead = (t1 gt clock_edge) * (t1 le clock_edge + period)
        let next_up   = vecmin(ups * ahead * up_at + 1e3 * (1 - ups * ahead))
        let next_down = vecmin(downs * ahead * down_at + 1e3 * (1 - downs * ahead))
        if next_up < next_down
          let delay_up = next_up - clock_edge
        else
          let delay_down = next_down - clock_edge
        end
        let below = clock_edge
        let edges_found = edges_found + 1
      end
      if delay_up <= 0 | delay_up >= period | delay_down <= 0 | delay_down >= period
        echo "Error: cml_div2_x1 bench, no output crossing of each sense within an input period of the last two clock edges in run $&const.run"
        let const.failures = const.failures + 1
      else
        let up_ps   = delay_up * 1e12
        let down_ps = delay_down * 1e12
        echo "  delay to the output rising $&up_ps ps, falling $&down_ps ps"
        let const.worst_delay = (up_ps + down_ps + abs(up_ps - down_ps)) / 2
      end
    end
  end

  * --------------------------------------------------------------------
  * Free run
  * --------------------------------------------------------------------

  * The output must keep its swing to the end, and the 16 periods must
  * lie in the second half of the run, each within the period limit of
  * their mean, with the last crossing within 1.5 mean periods of the end
  if kind = 2
    let swing_mv = tail_swing * 1e3
    echo "run $&const.run free run with both clock pins held at one level"
    if tail_swing < const.free_swing
      echo "Error: cml_div2_x1 bench, free run does not oscillate, $&swing_mv mV of swing at the end"
      let const.failures = const.failures + 1
    else
      if count < const.judged + 1 | rises[const.judged] < const.free_settle * finish
        echo "Error: cml_div2_x1 bench, free run has fewer than 17 rising output crossings after its settle"
        let const.failures = const.failures + 1
      else
        let free_period = (rises[0] - rises[const.judged]) / const.judged
        let worst_period = 0
        let k = const.judged
        while k > 0
          let offset = abs((rises[k - 1] - rises[k]) / free_period - 1)
          let worst_period = (worst_period + offset + abs(worst_period - offset)) / 2
          let k = k - 1
        end
        let period_pct = worst_period * 100
        let free_ps = free_period * 1e12
        echo "  mean period $&free_ps ps, worst period $&period_pct % off the mean, least swing $&swing_mv mV"
        if worst_period > const.period_limit
          echo "Error: cml_div2_x1 bench, free run periods are not steady"
          let const.failures = const.failures + 1
        end
        if finish - rises[0] > 1.5 * free_period
          echo "Error: cml_div2_x1 bench, free run stopped before the end"
          let const.failures = const.failures + 1
        end
        let const.free_ghz = 1e-9 / free_period
      end
    end
  end

  let const.run = const.run + 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

setplot const
if failures = 0
  if char_mode = 0
    if worst_swing_min > 1e5 | worst_idd < 0 | worst_delay < 0 | division < 3.5
      echo "Error: cml_div2_x1 bench, a spec run left no figure"
      let failures = 1
    end
  end
  if char_mode = 1 & char_divides < 0
    echo "Error: cml_div2_x1 bench, the run left no figure"
    let failures = 1
  end
  if char_mode = 2 & free_ghz <= 0
    echo "Error: cml_div2_x1 bench, the free run left no figure"
    let failures = 1
  end
end
if failures > 0
  echo "Error: cml_div2_x1 bench, $&failures failed measurements, no figures printed"
else
  if char_mode = 0
    let divides_1ghz  = divides_at[0]
    let swing_1ghz    = swing_at[0]
    let divides_8ghz  = divides_at[1]
    let swing_8ghz    = swing_at[1]
    let divides_12ghz = divides_at[2]
    let swing_12ghz   = swing_at[2]
    let divides_20ghz = divides_at[3]
    let swing_20ghz   = swing_at[3]
    echo "swing_mv = $&worst_swing_min"
    echo "swing_mv = $&worst_swing_max"
    echo "voh_drop_mv = $&worst_voh"
    echo "idd_ma = $&worst_idd"
    echo "divides_1ghz = $&divides_1ghz"
    echo "swing_1ghz_mv = $&swing_1ghz"
    if all_rates > 0.5
      echo "divides_8ghz = $&divides_8ghz"
      echo "swing_8ghz_mv = $&swing_8ghz"
      echo "divides_12ghz = $&divides_12ghz"
      echo "swing_12ghz_mv = $&swing_12ghz"
      echo "divides_20ghz = $&divides_20ghz"
      echo "swing_20ghz_mv = $&swing_20ghz"
    end
    echo "delay_ps = $&worst_delay"
  end
  if char_mode = 1
    echo "divides = $&char_divides"
    echo "out_swing_mv = $&char_swing"
    if char_period > 0
      echo "out_period_ps = $&char_period"
    else
      echo "no output period: fewer than two rising crossings with 50 mV of swing"
    end
  end
  if char_mode = 2
    echo "sof_ghz = $&free_ghz"
  end
end
.endc

.end
