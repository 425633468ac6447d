* cml_lat_x1 drives cml_buf_x1
* ----------------------------------------------------------------------
* cml_lat_x1_drives_buf.sp
* Driver tail share with a latch at its swing floor
* ----------------------------------------------------------------------

* Input levels, the latch's weakest condition
.param cksw   = 0.65
.param ckdrop = 0.02
.param dsw    = 0.5
.param ddrop  = 0.06
.param ckhigh = {vdd - ckdrop}
.param cklow  = {vdd - ckdrop - cksw}
.param dhigh  = {vdd - ddrop}
.param dlow   = {vdd - ddrop - dsw}

* Supplies
Vsupply VDD   0 {vdd}
Vground VSS   0 0

* Reference current with 0.19 V of compliance: 100 uA while 190 mV or
* more lie across it, falling linearly to zero below
Biref   VDD   IREFSRC I = 100u * min(1, max(v(VDD, IREFSRC), 0) / 0.19)
Viref   IREFSRC IREF 0
Xbias   IREF  VDD VSS VBIAS cml_bias

* Clock, transparent while CKP is high
Vckp CKP 0 PWL(0 {ckhigh}  4n {ckhigh}  4.025n {cklow}  12n {cklow}  12.025n {ckhigh}
+               16n {ckhigh} 16.025n {cklow} 24n {cklow})
Vckn CKN 0 PWL(0 {cklow}   4n {cklow}   4.025n {ckhigh} 12n {ckhigh} 12.025n {cklow}
+               16n {cklow}  16.025n {ckhigh} 24n {ckhigh})

* Data, flipped once in each hold
Vdp DP 0 PWL(0 {dhigh} 8n {dhigh} 8.025n {dlow}  20n {dlow}  20.025n {dhigh} 24n {dhigh})
Vdn DN 0 PWL(0 {dlow}  8n {dlow}  8.025n {dhigh} 20n {dhigh} 20.025n {dlow}  24n {dlow})

* The latch's VBIAS pin passes the rail through, as in a row
Xlat DP DN CKP CKN QP QN VDD VSS VBIAS cml_lat_x1
Xbuf QP QN YP YN VDD VSS VBIAS cml_buf_x1

.control
set num_threads=1

tran 5p 24n

* Windows, last ns of each 4 ns state
*   0 transparent D=1   1 hold agreeing   2 hold opposing
*   3 transparent D=0   4 hold agreeing   5 hold opposing
let wstart = 1e-9 * vector(6) * 4 + 3e-9
let wend   = wstart + 1e-9
compose qphigh values 1 1 1 0 0 0

let share_least = 1e3
let swing_least = 1e6
let failures    = 0

* A failed transient leaves no time vector, and the marker stays
let points_all = 0
let points_all = length(time)
if points_all < 2
  echo "Error: cml_lat_x1_drives_buf bench, no transient"
  let failures = failures + 1
end

* Inner nets of the driver's first stage, a missing net keeps the marker
let s1p = -1e3
let s1n = -1e3
let s1p = v(xbuf.s1p)
let s1n = v(xbuf.s1n)
if length(s1p) < 2 | length(s1n) < 2
  echo "Error: cml_lat_x1_drives_buf bench, no nets xbuf.s1p and xbuf.s1n"
  let failures = failures + 1
end

let states = 6
if failures > 0
  let states = 0
end
let state = 0
while state < states
  let inside = (time ge wstart[state]) * (time le wend[state])
  let outside = 1 - inside
  let points = mean(inside) * length(time)
  if points < 150
    echo "Error: cml_lat_x1_drives_buf bench, state $&state has $&points points"
    let failures = failures + 1
  end

  * QP drives AP, and AP high turns the S1N side on
  if qphigh[state] > 0.5
    let high = v(qp)
    let low  = v(qn)
    let on   = s1n
    let off  = s1p
  else
    let high = v(qn)
    let low  = v(qp)
    let on   = s1p
    let off  = s1n
  end
  let high_min = vecmin(high * inside + 1e3 * outside)
  let high_max = vecmax(high * inside - 1e3 * outside)
  let low_min  = vecmin(low * inside + 1e3 * outside)
  let low_max  = vecmax(low * inside - 1e3 * outside)
  let on_min   = vecmin(on * inside + 1e3 * outside)
  let on_max   = vecmax(on * inside - 1e3 * outside)
  let off_min  = vecmin(off * inside + 1e3 * outside)
  let off_max  = vecmax(off * inside - 1e3 * outside)
  let supply_min = vecmin(v(vdd) * inside + 1e3 * outside)

  * Settled means less than 2 mV of movement in the window
  let moved = (high_max - high_min) gt 2e-3 | (low_max - low_min) gt 2e-3
  let moved = moved | (on_max - on_min) gt 2e-3 | (off_max - off_min) gt 2e-3
  if moved > 0.5
    echo "Error: cml_lat_x1_drives_buf bench, state $&state did not settle"
    let failures = failures + 1
  end
  if high_min le low_max
    echo "Error: cml_lat_x1_drives_buf bench, the latch lost its state in state $&state"
    let failures = failures + 1
  end
  if on_max ge off_min
    echo "Error: cml_lat_x1_drives_buf bench, the driver's first stage is inverted in state $&state"
    let failures = failures + 1
  end

  * Share from the drops across the two equal loads, so the load value
  * cancels.  The on side's smallest drop and the off side's largest give
  * the least share.  On the extracted cells this reads a few hundredths
  * of a point under the share metered at the drains, so it errs low.
  let on_drop  = supply_min - on_max
  let off_drop = supply_min - off_min
  let state_share = 100 * on_drop / (on_drop + off_drop)
  let state_swing = 1e3 * (high_min - low_max)
  echo "state $&state: latch swing $&state_swing mV, first tail share on the on side $&state_share %"
  let share_least = (share_least + state_share - abs(share_least - state_share)) / 2
  let swing_least = (swing_least + state_swing - abs(swing_least - state_swing)) / 2
  let state = state + 1
end

* Figures
if failures > 0
  echo "Error: cml_lat_x1_drives_buf bench, $&failures failed measurements, no figures printed"
else
  echo "buf_switched_share_pct = $&share_least"
  echo "latch_swing_mv = $&swing_least"
end
.endc

.end
