* cml_buf_x1 spec bench
* ----------------------------------------------------------------------
* cml_buf_x1.sp
* Clock driver levels, delay and 8 GHz levels
* ----------------------------------------------------------------------

* Tail errors and shares come from the bench's post script, which meters
* the tail and pair currents of the extracted cell at the operating
* points below.  It reads dsw, ddrop and aphigh, and the reference
* current in Viref.

* Input levels, rate and DC input state (aphigh 1 for AP high, 0 for AN high)
.param dsw    = 0.50
.param ddrop  = 0
.param period = 1e-9
.param aphigh = 1
.param dhigh  = {vdd - ddrop}
.param dlow   = {vdd - ddrop - dsw}

* Supplies
Vsupply VDD   0 {vdd}
Vground VSS   0 0
* the driver's VDD pin has its own meter, so idd_ma leaves out the bias
* cell
Vdriver VDD   VDDB 0

* Reference current with 0.19 V of compliance: 100 uA while 190 mV or
* more lie across it, falling linearly to zero below
Biref   VDD   IREFSRC I = 100u * min(1, max(v(VDD, IREFSRC), 0) / 0.19)
Viref   IREFSRC IREF 0
Xbias   IREF  VDD VSS VBIAS cml_bias

* Data input, AP high first, 30 ps edges, AP falling at half a period.
* op takes the DC values and tran the pulses.
Vap AP 0 DC {dlow + dsw * aphigh} PULSE({dhigh} {dlow} {period / 2} 30e-12 30e-12 {period / 2 - 30e-12} {period})
Van AN 0 DC {dhigh - dsw * aphigh} PULSE({dlow} {dhigh} {period / 2} 30e-12 30e-12 {period / 2 - 30e-12} {period})

Xdut AP AN YP YN VDDB VSS VBIAS cml_buf_x1

* Rated load, two clock devices of one cml_div2_x1 on each output.  The
* 4 fF per output is the bench's assumption for 20 um of wiring at
* 0.2 fF/um.
Vclock DCLK 0 0.4
XLP1   DCLK YP VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
XLP2   DCLK YP VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
XLN1   DCLK YN VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
XLN2   DCLK YN VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
CWP    YP   VSS 4f
CWN    YN   VSS 4f

.control
set num_threads=1

* Runs: the four data conditions at 1 GHz, then the floor and the top of
* the data class at 8 GHz, with lengths in periods.  Condition 2 times
* the delay, so it runs at the finer step.  The 8 GHz runs last 3 ns,
* because a driver whose tails start far from their level (a doubled
* tail at slow -40 C) came within 2 mV after 20 periods and not after 12.
compose dswings  values 0.5  0.5  0.9 0.9  0.5  0.9
compose ddrops   values 0    0.06 0   0.06 0.06 0
compose periods  values 1n   1n   1n  1n   125p 125p
compose maxsteps values 4p   4p   2p  4p   1.2p 1.2p
compose lengths  values 4    4    4   4    24   24

* Worst values over conditions, min and max written out because a comma
* makes a complex number.  Names made in a run's plot must differ from
* these, because let writes to a const vector of the same name.
let swing_min    = 1e6
let swing_max    = -1e6
let voh_drop     = -1e3
let idd          = -1e3
let delay_rise   = -1
let delay_fall   = -1
let swing8_floor = 0
let high8_floor  = 0
let low8_floor   = 0
let cross8_floor = 0
let swing8_top   = 0
let high8_top    = 0
let low8_top     = 0
let cross8_top   = 0
let failures     = 0

* Each analysis starts with only the const plot left, so one that fails
* leaves no v(vdd) and ran at 0
let ran          = 0

foreach condition 0 1 2 3 4 5
  let level = const.dswings[$condition]
  alterparam dsw = $&level
  let level = const.ddrops[$condition]
  alterparam ddrop = $&level
  let level = const.periods[$condition]
  alterparam period = $&level

  if $condition lt 4
    let dswing = const.dswings[$condition]
    let ddrop  = const.ddrops[$condition]
    let rate   = 1e-9 / const.periods[$condition]
    echo "condition $condition data $&dswing V drop $&ddrop V at $&rate GHz"

    * Operating points, AP high then AN high, for the sense of both stages
    foreach state 1 0
      alterparam aphigh = $state
      reset
      destroy all
      let const.ran = 0
      op
      let ran = 1 + 0 * v(vdd)
      if ran lt 1
        echo "Error: cml_buf_x1 bench, no operating point in condition $condition"
        let const.failures = const.failures + 1
      end

      * Inner nets of the first stage, a missing net keeps the marker
      let s1p = -1e3
      let s1n = -1e3
      let s1p = v(xdut.s1p)
      let s1n = v(xdut.s1n)
      if s1p lt -1 | s1n lt -1
        echo "Error: cml_buf_x1 bench, no nets xdut.s1p and xdut.s1n in condition $condition"
        let const.failures = const.failures + 1
      end

      * AP high turns the S1N side on and puts YP high
      if $state = 1
        let high = v(yp)
        let low  = v(yn)
        let on   = s1n
        let off  = s1p
        set side = ap
      else
        let high = v(yn)
        let low  = v(yp)
        let on   = s1p
        let off  = s1n
        set side = an
      end
      if high le low | on ge off
        echo "Error: cml_buf_x1 bench, condition $condition with $side high is inverted at DC"
        let const.failures = const.failures + 1
      end
    end
  end

  reset
  destroy all
  let const.ran = 0
  let step   = const.maxsteps[$condition]
  let cycles = const.lengths[$condition]
  let period = const.periods[$condition]
  let stop   = period * cycles
  tran $&step $&stop 0 $&step
  let ran = 1 + 0 * v(vdd)
  if ran lt 1
    echo "Error: cml_buf_x1 bench, no transient in run $condition"
    let const.failures = const.failures + 1
  end
  let supply = v(vdd)
  let yp = v(yp)
  let yn = v(yn)

  if $condition lt 4
    * Levels in each half of the last two periods: the high output's
    * maximum and the low output's minimum.  The outputs still move at the
    * end of each half, so no settled window is taken.  Half 0 has AP high.
    let change = 0
    let lowest_high  = 1e3
    let highest_high = -1e3
    let lowest_low   = 1e3
    let highest_low  = -1e3
    foreach half 0 1
      if $half = 0
        let high = yp
        let low  = yn
        let start = (cycles - 1) * period
      else
        let high = yn
        let low  = yp
        let start = (cycles - 0.5) * period
      end
      let inside = (time ge start) * (time le start + period / 2)
      let earlier = (time ge start - period) * (time le start - period / 2)
      let points = mean(inside) * length(time)
      if points lt 100
        echo "Error: cml_buf_x1 bench, half $half of condition $condition has $&points points"
        let const.failures = const.failures + 1
      end

      let high_max = vecmax(high * inside - 1e3 * (1 - inside))
      let low_min  = vecmin(low * inside + 1e3 * (1 - inside))
      let move = abs(high_max - vecmax(high * earlier - 1e3 * (1 - earlier)))
      let change = (change + move + abs(change - move)) / 2
      let move = abs(low_min - vecmin(low * earlier + 1e3 * (1 - earlier)))
      let change = (change + move + abs(change - move)) / 2

      * The outputs must follow the input over the half
      if mean((high - low) * inside) le 0
        echo "Error: cml_buf_x1 bench, half $half of condition $condition is inverted"
        let const.failures = const.failures + 1
      end

      let lowest_high  = (lowest_high + high_max - abs(lowest_high - high_max)) / 2
      let highest_high = (highest_high + high_max + abs(highest_high - high_max)) / 2
      let lowest_low   = (lowest_low + low_min - abs(lowest_low - low_min)) / 2
      let highest_low  = (highest_low + low_min + abs(highest_low - low_min)) / 2
    end

    * Periodic steady state, the same levels one period earlier within 2 mV
    let change_mv = change * 1e3
    if change gt 2e-3
      echo "Error: cml_buf_x1 bench, condition $condition not periodic, levels moved $&change_mv mV in the last period"
      let const.failures = const.failures + 1
    end

    * Supply current over the last two whole periods
    let n = length(time)
    let dt = time[1, n - 1] - time[0, n - 2]
    let tmid = (time[1, n - 1] + time[0, n - 2]) / 2
    let whole = dt * (tmid ge (cycles - 2) * period)
    let current = i(vdriver)
    let idd_ma = mean((current[1, n - 1] + current[0, n - 2]) / 2 * whole) / mean(whole) * 1e3

    let swing_low_mv  = (lowest_high - highest_low) * 1e3
    let swing_high_mv = (highest_high - lowest_low) * 1e3
    let voh_mv  = (vecmin(supply) - lowest_high) * 1e3
    echo "  swing $&swing_low_mv to $&swing_high_mv mV, voh drop $&voh_mv mV, idd $&idd_ma mA, period change $&change_mv mV"

    * Delay at the differential zero, last rising and falling input edges.
    * meas prints its result as name = value, so its lines go to meas.log
    * and only the figures below reach the run's log.
    if $condition = 2
      let din = v(ap) - v(an)
      let dout = yp - yn
      let rise_ps = -1
      let fall_ps = -1
      let start = (cycles - 1.25) * period
      meas tran rise_ps trig din val=0 rise=1 td=$&start targ dout val=0 rise=1 td=$&start > meas.log
      let start = (cycles - 1.75) * period
      meas tran fall_ps trig din val=0 fall=1 td=$&start targ dout val=0 fall=1 td=$&start >> meas.log
      if rise_ps lt -0.5 | fall_ps lt -0.5
        echo "Error: cml_buf_x1 bench, no delay in run $condition"
        let const.failures = const.failures + 1
      else
        let const.delay_rise = rise_ps * 1e12
        let const.delay_fall = fall_ps * 1e12
        echo "  delay rising $&const.delay_rise ps, falling $&const.delay_fall ps"
      end
    end

    * Swing taken within each condition, never a high of one with a low of another
    let const.swing_min = (const.swing_min + swing_low_mv - abs(const.swing_min - swing_low_mv)) / 2
    let const.swing_max = (const.swing_max + swing_high_mv + abs(const.swing_max - swing_high_mv)) / 2
    let const.voh_drop  = (const.voh_drop + voh_mv + abs(const.voh_drop - voh_mv)) / 2
    let const.idd       = (const.idd + idd_ma + abs(const.idd - idd_ma)) / 2
  else
    * 8 GHz peaks in each of the last four periods, after eight
    let lowest_high  = 1e3
    let highest_low  = -1e3
    let run_movement = 0
    foreach trace yp yn
      let peak_low  = 1e3
      let peak_high = -1e3
      let dip_low   = 1e3
      let dip_high  = -1e3
      let cycle = cycles - 4
      while cycle lt cycles
        let inside = (time ge cycle * period) * (time le (cycle + 1) * period)
        let outside = 1 - inside
        let points = mean(inside) * length(time)
        if points lt 100
          echo "Error: cml_buf_x1 bench, period $&cycle of run $condition has $&points points"
          let const.failures = const.failures + 1
        end
        let peak = vecmax($trace * inside - 1e3 * outside)
        let dip  = vecmin($trace * inside + 1e3 * outside)
        let peak_low  = (peak_low + peak - abs(peak_low - peak)) / 2
        let peak_high = (peak_high + peak + abs(peak_high - peak)) / 2
        let dip_low   = (dip_low + dip - abs(dip_low - dip)) / 2
        let dip_high  = (dip_high + dip + abs(dip_high - dip)) / 2
        let cycle = cycle + 1
      end

      * Settled means peaks and dips within 2 mV over the four periods
      let move = peak_high - peak_low
      let run_movement = (run_movement + move + abs(run_movement - move)) / 2
      let move = dip_high - dip_low
      let run_movement = (run_movement + move + abs(run_movement - move)) / 2
      let lowest_high = (lowest_high + peak_low - abs(lowest_high - peak_low)) / 2
      let highest_low = (highest_low + dip_high + abs(highest_low - dip_high)) / 2
    end
    if run_movement gt 2e-3 | lowest_high lt highest_low
      echo "Error: cml_buf_x1 bench, run $condition at 8 GHz did not settle"
      let const.failures = const.failures + 1
    end

    * Level where YP and YN cross, lowest of both edges in each period
    let lowest_cross = 1e3
    let cycle = cycles - 4
    while cycle lt cycles
      let start = cycle * period
      let rising = -1e3
      let falling = -1e3
      meas tran rising find v(yp) when v(yp)=v(yn) rise=1 td=$&start >> meas.log
      meas tran falling find v(yp) when v(yp)=v(yn) fall=1 td=$&start >> meas.log
      if rising lt -1 | falling lt -1
        echo "Error: cml_buf_x1 bench, no crossing after period $&cycle of run $condition"
        let const.failures = const.failures + 1
      end
      let lowest_cross = (lowest_cross + rising - abs(lowest_cross - rising)) / 2
      let lowest_cross = (lowest_cross + falling - abs(lowest_cross - falling)) / 2
      let cycle = cycle + 1
    end

    let supply_min = vecmin(supply)
    let swing8_mv = (lowest_high - highest_low) * 1e3
    let high8_mv  = (supply_min - lowest_high) * 1e3
    let low8_mv   = (supply_min - highest_low) * 1e3
    let cross8_mv = (supply_min - lowest_cross) * 1e3
    let dswing = const.dswings[$condition]
    let ddrop  = const.ddrops[$condition]
    let rate = 1e-9 / period
    echo "run $condition data $&dswing V drop $&ddrop V at $&rate GHz"
    echo "  swing $&swing8_mv mV, high drop $&high8_mv mV, low drop $&low8_mv mV, cross drop $&cross8_mv mV"
    if $condition = 4
      let const.swing8_floor = swing8_mv
      let const.high8_floor  = high8_mv
      let const.low8_floor   = low8_mv
      let const.cross8_floor = cross8_mv
    else
      let const.swing8_top = swing8_mv
      let const.high8_top  = high8_mv
      let const.low8_top   = low8_mv
      let const.cross8_top = cross8_mv
    end
  end
end

* Figures
setplot const
if failures gt 0
  echo "Error: cml_buf_x1 bench, $&failures failed measurements, no figures printed"
else
  echo "swing_mv = $&swing_min"
  echo "swing_mv = $&swing_max"
  echo "voh_drop_mv = $&voh_drop"
  echo "idd_ma = $&idd"
  echo "delay_rise_ps = $&delay_rise"
  echo "delay_fall_ps = $&delay_fall"
  echo "swing8_floor_mv = $&swing8_floor"
  echo "high8_floor_drop_mv = $&high8_floor"
  echo "low8_floor_mv = $&low8_floor"
  echo "cross8_floor_drop_mv = $&cross8_floor"
  echo "swing8_top_mv = $&swing8_top"
  echo "high8_top_drop_mv = $&high8_top"
  echo "low8_top_mv = $&low8_top"
  echo "cross8_top_drop_mv = $&cross8_top"
end
.endc

.end
