* cml_lat_x1 headroom study
* ----------------------------------------------------------------------
* cml_lat_x1_headroom.sp
* Voltage across each stack device
* ----------------------------------------------------------------------

* Input levels, nominal clock first
.param cksw    = 0.50
.param ckdrop  = 0
.param dsw     = 0.25
.param ckhigh  = {vdd - ckdrop}
.param cklow   = {vdd - ckdrop - cksw}
.param dhigh   = {vdd}
.param dlow    = {vdd - dsw}

* Supplies
Vsupply VDD   0 {vdd}
Vground VSS   0 0
* The rail is driven through 1k: an ideal source straight on the
* extracted rail stalls the transient on its coupling capacitors
Rbias   VBIAS VBIASIN 1k
Vbias   VBIASIN 0 0.85

* Transparent with D = 1, hold from 4 ns, data flipped at 8 ns
Vckp CKP 0 PWL(0 {ckhigh} 4n {ckhigh} 4.025n {cklow}  12n {cklow})
Vckn CKN 0 PWL(0 {cklow}  4n {cklow}  4.025n {ckhigh} 12n {ckhigh})
Vdp  DP  0 PWL(0 {dhigh}  8n {dhigh}  8.025n {dlow}   12n {dlow})
Vdn  DN  0 PWL(0 {dlow}   8n {dlow}   8.025n {dhigh}  12n {dhigh})

Xdut DP DN CKP CKN QP QN VDD VSS VBIAS cml_lat_x1

.control
set num_threads=1

* Windows, last ns of transparent D=1 and of hold against data
compose wstart   values 3e-9 11e-9
compose wend     values 4e-9 12e-9
compose ckswings values 0.50 0.45
compose ckdrops  values 0    0.06

* Results in mV, index 2 case + state
let vds_ckp_mv   = vector(4) * 0
let vds_ckn_mv   = vector(4) * 0
let vds_dp_mv    = vector(4) * 0
let vds_dn_mv    = vector(4) * 0
let vds_qp_mv    = vector(4) * 0
let vds_qn_mv    = vector(4) * 0
let vgs_track_mv = vector(4) * 0
let vgs_clock_mv = vector(4) * 0
let hold_high    = vector(4) * 0
let share        = vector(4) * 0
let failures     = 0

foreach case 0 1
  let level = const.ckswings[$case]
  alterparam cksw = $&level
  let level = const.ckdrops[$case]
  alterparam ckdrop = $&level
  reset
  tran 5p 12n

  * Inner nets, a missing one leaves the one point vector
  let sd = vector(1)
  let sq = vector(1)
  let sd = v(xdut.sd)
  let sq = v(xdut.sq)
  if length(sd) < length(time) | length(sq) < length(time)
    echo "Error: cml_lat_x1 headroom, case $case has no nets xdut.sd and xdut.sq"
    let const.failures = const.failures + 1
    let sd = v(vss)
    let sq = v(vss)
  end
  let qp      = v(qp)
  let qn      = v(qn)
  let supply  = v(vdd)
  let dhigh   = (v(dp) + v(dn) + abs(v(dp) - v(dn))) / 2
  let ckhigh  = (v(ckp) + v(ckn) + abs(v(ckp) - v(ckn))) / 2

  let state = 0
  while state < 2
    let inside = (time ge const.wstart[state]) * (time le const.wend[state])
    let outside = 1 - inside
    let points = mean(inside) * length(time)
    if points < 150
      echo "Error: cml_lat_x1 headroom, state $&state of $case has $&points points"
      let const.failures = const.failures + 1
    end

    * Settled means less than 2 mV of movement, with QP held high
    let movement = 0
    foreach trace qp qn sd sq
      let move = vecmax($trace * inside - 1e3 * outside) - vecmin($trace * inside + 1e3 * outside)
      let movement = (movement + move + abs(movement - move)) / 2
    end
    let qp_min = vecmin(qp * inside + 1e3 * outside)
    let qn_max = vecmax(qn * inside - 1e3 * outside)
    if movement > 2e-3 | qp_min < qn_max
      echo "Error: cml_lat_x1 headroom, state $&state of $case did not settle with QP high"
      let const.failures = const.failures + 1
    end

    * Window means in mV
    let index = 2 * $case + state
    let weight = 1e3 / mean(inside)
    let const.vds_ckp_mv[index]   = mean(sd * inside) * weight
    let const.vds_ckn_mv[index]   = mean(sq * inside) * weight
    let const.vds_dp_mv[index]    = mean((qn - sd) * inside) * weight
    let const.vds_dn_mv[index]    = mean((qp - sd) * inside) * weight
    let const.vds_qp_mv[index]    = mean((qp - sq) * inside) * weight
    let const.vds_qn_mv[index]    = mean((qn - sq) * inside) * weight
    let const.vgs_track_mv[index] = mean((dhigh - sd) * inside) * weight
    let const.vgs_clock_mv[index] = mean(ckhigh * inside) * weight

    * Held-high output below VDD, and the off clock share as in the spec bench
    let high_drop = mean((supply - qp) * inside) / mean(inside)
    let low_drop  = mean((supply - qn) * inside) / mean(inside)
    let const.hold_high[index] = high_drop * 1e3
    let const.share[index]     = high_drop / (high_drop + low_drop) * 100
    let state = state + 1
  end
end

* Figures
setplot const
if failures > 0
  echo "Error: cml_lat_x1 headroom, $&failures failed measurements, no figures printed"
else
  foreach index 0 1 2 3
    if $index = 0
      set suffix = _tr
    end
    if $index = 1
      set suffix = _hold
    end
    if $index = 2
      set suffix = _tr_worst
    end
    if $index = 3
      set suffix = _hold_worst
    end
    let pick = vector(4) eq $index
    foreach figure vds_ckp_mv vds_ckn_mv vds_dp_mv vds_dn_mv vds_qp_mv vds_qn_mv vgs_track_mv vgs_clock_mv
      let value = mean($figure * pick) * 4
      echo "$figure$suffix = $&value"
    end
    if $index = 1
      let value = hold_high[1]
      echo "hold_high_mv = $&value"
      let value = share[1]
      echo "ck_off_share_pct = $&value"
    end
    if $index = 3
      let value = hold_high[3]
      echo "hold_high_mv_worst = $&value"
      let value = share[3]
      echo "ck_off_share_pct_worst = $&value"
    end
  end
end
.endc

.end
