* cml_lat_x1 spec bench
* ----------------------------------------------------------------------
* cml_lat_x1.sp
* Latch levels, hold droop and current
* ----------------------------------------------------------------------

* Input levels, and the clock's source (buffered 1 for cml_buf_x1, 0 for
* the ideal clock)
.param buffered = 1
.param cksw     = 0.65
.param ckdrop   = 0
.param dsw      = 0.5
.param ddrop    = 0.06
.param ckhigh   = {vdd - ckdrop}
.param cklow    = {vdd - ckdrop - cksw}
.param dhigh    = {vdd - ddrop}
.param dlow     = {vdd - ddrop - dsw}
.param aphigh   = {vdd}
.param aplow    = {vdd - 0.5}
.param rbuffer  = {buffered > 0.5 ? 1 : 1e9}
.param rideal   = {buffered > 0.5 ? 1e9 : 1}

* Supplies
Vsupply VDD   0 {vdd}
Vground VSS   0 0
* the latch's VDD pin has its own meter, so idd_ma leaves out the
* clock driver and the bias cell
Vlatch  VDD   VDDL 0

* Reference current with 0.19 V of compliance: 100 uA while 190 mV or
* more lie across it, falling linearly to zero below
Biref   VDD   IREFSRC I = 100u * min(1, max(v(VDD, IREFSRC), 0) / 0.19)
Viref   IREFSRC IREF 0
Xbias   IREF  VDD VSS VBIAS cml_bias

* Clock driver, data class in, switching with the ideal clock, 30 ps edges
Vap AP 0 PWL(0 {aphigh}  4n {aphigh}  4.03n {aplow}  12n {aplow}  12.03n {aphigh}
+             16n {aphigh} 16.03n {aplow} 24n {aplow} 24.03n {aphigh} 28n {aphigh})
Van AN 0 PWL(0 {aplow}   4n {aplow}   4.03n {aphigh} 12n {aphigh} 12.03n {aplow}
+             16n {aplow}  16.03n {aphigh} 24n {aphigh} 24.03n {aplow} 28n {aplow})
Xbuffer AP AN YP YN VDD VSS VBIAS cml_buf_x1

* Ideal clock, transparent while CKP is high
Vckp CKIP 0 PWL(0 {ckhigh}  4n {ckhigh}  4.025n {cklow}  12n {cklow}  12.025n {ckhigh}
+               16n {ckhigh} 16.025n {cklow} 24n {cklow} 24.025n {ckhigh} 28n {ckhigh})
Vckn CKIN 0 PWL(0 {cklow}   4n {cklow}   4.025n {ckhigh} 12n {ckhigh} 12.025n {cklow}
+               16n {cklow}  16.025n {ckhigh} 24n {ckhigh} 24.025n {cklow} 28n {cklow})

* Clock select.  alterparam cannot rewire a net, so the latch's clock
* pins hang on 1 ohm from one source and 1 Gohm from the other.
Rckp  CKP YP   {rbuffer}
Rckn  CKN YN   {rbuffer}
Rckpi CKP CKIP {rideal}
Rckni CKN CKIN {rideal}

* Data, flipped once in each hold
Vdp DP 0 PWL(0 {dhigh} 8n {dhigh} 8.025n {dlow}  20n {dlow}  20.025n {dhigh} 28n {dhigh})
Vdn DN 0 PWL(0 {dlow}  8n {dlow}  8.025n {dhigh} 20n {dhigh} 20.025n {dlow}  28n {dlow})

Xdut DP DN CKP CKN QP QN VDDL VSS VBIAS cml_lat_x1

* Replica of one output load
* XLP beside XRP, with the sizes of cdl/cml_lat_x1.cdl.  The PMOS
* conducts most at a small drop, so the off share is taken from the
* currents that this replica carries at the two output drops, each read
* after an op.  The extracted devices carry Magic's names and cannot be
* probed themselves.
Xrlp  RLD   0    RLS  RLS  sg13_lv_pmos w=0.9u  l=0.13u m=5
Xrrp  RLS   RLD  RLS       rppd         w=1.0u  l=7.0u
Vrls  RLS   0    0
Vrld  RLS   RLD  0

.control
set num_threads=1

* Clock device width in um, w x m of XMCKP in the schematic.  ngspice
* keeps one backslash of each pair and takes a bare > as its own
* redirection, so sed runs under sh -c.  source loads the file as a
* circuit of its own, which remcirc drops again.
let ck_width = 0
echo "* clock width" > ck_width.cir
echo .control >> ck_width.cir
shell sh -c "sed -n -e 's/^XMCKP .* w=\\([0-9.][0-9.]*\\)u.* m=\\([0-9][0-9]*\\).*/let ck_width = \\1 * \\2/p' -e t -e 's/^XMCKP .* w=\\([0-9.][0-9.]*\\)u.*/let ck_width = \\1/p' $ROOT/cdl/cml_lat_x1.cdl >> ck_width.cir"
echo .endc >> ck_width.cir
source ck_width.cir
remcirc

* Windows, last ns of each 4 ns state
*   0 transparent D=1   1 hold agreeing   2 hold opposing
*   3 transparent D=0   4 hold agreeing   5 hold opposing
*   6 transparent D=1
let wstart = 1e-9 * vector(7) * 4 + 3e-9
let wend   = wstart + 1e-9
compose qphigh      values 1 1 1 0 0 0 1
compose transparent values 1 0 0 1 0 0 1
compose opposing    values 0 0 1 0 0 1 0

* Runs: 0 takes the clock from cml_buf_x1, 1 to 4 an ideal clock.  The
* ideal runs fold the 16 extremes of the classes (clock 650 and 800 mV
* with its high at VDD or VDD - 20 mV, data 500 and 900 mV with its high
* at VDD or VDD - 60 mV) into the four that set the worst values.
*   1 least swing.  A clock high 20 mV down gives the weakest on device,
*     and the 800 mV swing the least off-device current, which would
*     otherwise add to the low level while transparent.  500 mV data
*     60 mV down leaves the off tracking device conducting.
*   2 greatest swing and off share.  A clock high at VDD and the 650 mV
*     swing give the strongest on device and the most off-device
*     current, and 900 mV data at VDD steers the tracking pair fully.
*   3 VOH drop, hold droop and current, and least swing at typical
*     125 C.  The same clock with 500 mV data at VDD, where the tracking
*     pair's overdrive is highest, so a small input steers it least.
*   4 least swing at typical 27 C, the clock of run 3 with its high
*     20 mV down.
* A schematic sweep of all 16 combinations at both corners and -40, 27
* and 125 C put every worst value on one of these.  Run 0's ideal clock
* levels are unused.
compose sources  values 1    0    0    0    0
compose ckswings values 0.65 0.8  0.65 0.65 0.65
compose ckdrops  values 0    0.02 0    0    0.02
compose dswings  values 0.5  0.5  0.9  0.5  0.5
compose ddrops   values 0.06 0.06 0    0    0

* Worst values over runs, min and max written out because a comma makes a complex number
let swing_min     = 1e6
let swing_max     = -1e6
let voh_drop      = -1e3
let hold_drop     = -1e3
let idd           = -1e3
let share         = -1e3
let density       = -1e3
let failures      = 0
if ck_width <= 0
  echo "Error: cml_lat_x1 bench, no clock width in cdl/cml_lat_x1.cdl"
  let failures = 1
end

* Load replica bias and currents in hold against data
let rail          = 0
let drop_high     = 0
let drop_low      = 0
let load_high     = 0
let load_low      = 0

foreach run 0 1 2 3 4
  let level = const.sources[$run]
  alterparam buffered = $&level
  let level = const.ckswings[$run]
  alterparam cksw = $&level
  let level = const.ckdrops[$run]
  alterparam ckdrop = $&level
  let level = const.dswings[$run]
  alterparam dsw = $&level
  let level = const.ddrops[$run]
  alterparam ddrop = $&level
  reset
  tran 5p 28n

  let supply = v(vdd)
  let current = i(vlatch)
  let clock = v(ckp) - v(ckn)
  let run_lowest_high  = 1e3
  let run_highest_high = -1e3
  let run_lowest_low   = 1e3
  let run_highest_low  = -1e3
  let voh_low      = 1e3
  let hold_low     = 1e3
  let run_idd          = -1e3
  let run_share        = -1e3
  let run_density      = -1e3
  let clock_swing_min  = 1e3
  let clock_drop_max   = -1e3

  let state = 0
  while state < 7
    let inside = (time ge const.wstart[state]) * (time le const.wend[state])
    let outside = 1 - inside
    let points = mean(inside) * length(time)
    if points < 150
      echo "Error: cml_lat_x1 bench, state $&state of run $run has $&points points"
      let const.failures = const.failures + 1
    end

    if const.qphigh[state] > 0.5
      let high = v(qp)
      let low  = v(qn)
    else
      let high = v(qn)
      let low  = v(qp)
    end
    let high_min = vecmin(high * inside + 1e3 * outside)
    let high_max = vecmax(high * inside - 1e3 * outside)
    let low_min  = vecmin(low * inside + 1e3 * outside)
    let low_max  = vecmax(low * inside - 1e3 * outside)
    let supply_min = vecmin(supply * inside + 1e3 * outside)
    let state_idd = mean(current * inside) / mean(inside)

    * Settled means less than 2 mV of movement in the window
    if (high_max - high_min) > 2e-3 | (low_max - low_min) > 2e-3 | high_min < low_max
      echo "Error: cml_lat_x1 bench, state $&state of run $run did not settle"
      let const.failures = const.failures + 1
    end

    let run_lowest_high  = (run_lowest_high + high_min - abs(run_lowest_high - high_min)) / 2
    let run_highest_high = (run_highest_high + high_max + abs(run_highest_high - high_max)) / 2
    let run_lowest_low   = (run_lowest_low + low_min - abs(run_lowest_low - low_min)) / 2
    let run_highest_low  = (run_highest_low + low_max + abs(run_highest_low - low_max)) / 2
    let run_idd          = (run_idd + state_idd + abs(run_idd - state_idd)) / 2

    * Clock levels that reach the latch
    let clock_swing = vecmin(abs(clock) * inside + 1e3 * outside)
    if const.transparent[state] > 0.5
      let clock_drop = vecmax((supply - v(ckp)) * inside - 1e3 * outside)
    else
      let clock_drop = vecmax((supply - v(ckn)) * inside - 1e3 * outside)
    end
    let clock_swing_min = (clock_swing_min + clock_swing - abs(clock_swing_min - clock_swing)) / 2
    let clock_drop_max  = (clock_drop_max + clock_drop + abs(clock_drop_max - clock_drop)) / 2

    * Off clock share from the load currents at the two drops
    if const.opposing[state] > 0.5
      let hold_low = (hold_low + high_min - abs(hold_low - high_min)) / 2
      let const.rail = supply_min
      let const.drop_high = supply_min - high_min
      let const.drop_low  = supply_min - low_max
      set hold = "$&state"
      set tranplot = "$curplot"

      * Each op starts from the const plot, so an op that leaves no plot
      * of its own cannot hand on the previous op's values
      foreach side high low
        setplot const
        let value = rail
        alter vrls dc = $&value
        let value = drop_$side
        alter vrld dc = $&value
        op

        * A read that fails leaves -1, and the replica must show its bias
        let read       = -1
        let shown_rail = -1
        let shown_drop = -1
        let read       = -i(vrld)
        let shown_rail = v(rls)
        let shown_drop = v(rls) - v(rld)
        if read le 0 | abs(shown_rail - const.rail) > 1e-5 | abs(shown_drop - const.drop_$side) > 1e-5
          echo "Error: cml_lat_x1 bench, no load replica current at the $side drop of state $hold of run $run"
          let const.failures = const.failures + 1
        end
        let const.load_$side = read
      end
      setplot $tranplot

      let state_share = const.load_high / (const.load_high + const.load_low)
      let run_share = (run_share + state_share + abs(run_share - state_share)) / 2
      let state_density = state_idd * (1 - state_share)
      let run_density = (run_density + state_density + abs(run_density - state_density)) / 2
    else
      let voh_low = (voh_low + high_min - abs(voh_low - high_min)) / 2
    end
    let state = state + 1
  end

  let swing_low_mv  = (run_lowest_high - run_highest_low) * 1e3
  let swing_high_mv = (run_highest_high - run_lowest_low) * 1e3
  let voh_mv  = (vecmin(supply) - voh_low) * 1e3
  let hold_mv = (vecmin(supply) - hold_low) * 1e3
  let idd_ma  = run_idd * 1e3
  let share_pct = run_share * 100
  let clock_swing_mv = clock_swing_min * 1e3
  let clock_drop_mv  = clock_drop_max * 1e3
  let dswing  = const.dswings[$run]
  let ddrop   = const.ddrops[$run]
  if const.sources[$run] > 0.5
    echo "run $run clock from cml_buf_x1, data $&dswing V drop $&ddrop V"
  else
    let ckswing = const.ckswings[$run]
    let ckdrop  = const.ckdrops[$run]
    echo "run $run clock $&ckswing V drop $&ckdrop V, data $&dswing V drop $&ddrop V"
  end
  echo "  clock at the latch: swing at least $&clock_swing_mv mV, high at most $&clock_drop_mv mV below VDD"
  echo "  swing $&swing_low_mv to $&swing_high_mv mV, voh drop $&voh_mv mV, hold drop $&hold_mv mV, idd $&idd_ma mA, off share $&share_pct %"

  * Swing taken within each run, never a high of one with a low of another
  let const.swing_min    = (const.swing_min + swing_low_mv - abs(const.swing_min - swing_low_mv)) / 2
  let const.swing_max    = (const.swing_max + swing_high_mv + abs(const.swing_max - swing_high_mv)) / 2
  let const.voh_drop     = (const.voh_drop + voh_mv + abs(const.voh_drop - voh_mv)) / 2
  let const.hold_drop    = (const.hold_drop + hold_mv + abs(const.hold_drop - hold_mv)) / 2
  let const.idd          = (const.idd + idd_ma + abs(const.idd - idd_ma)) / 2
  let const.share        = (const.share + share_pct + abs(const.share - share_pct)) / 2
  if $run = 0
    let const.density = run_density * 1e3 / const.ck_width
  end
end

* Figures
* ck_off_share_pct is the off clock device's share of the latch current in
* hold against opposing data, and ck_density_ma_um the on device's current
* per um with the clock from cml_buf_x1 (run 0).
setplot const
if failures > 0
  echo "Error: cml_lat_x1 bench, $&failures failed measurements, no figures printed"
else
  echo "swing_mv = $&swing_min"
  echo "swing_mv = $&swing_max"
  echo "voh_drop_mv = $&voh_drop"
  echo "hold_voh_drop_mv = $&hold_drop"
  echo "idd_ma = $&idd"
  echo "ck_off_share_pct = $&share"
  echo "ck_density_ma_um = $&density"
end
.endc

.end
