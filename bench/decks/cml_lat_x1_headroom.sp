* cml_lat_x1 headroom study
* ----------------------------------------------------------------------
* cml_lat_x1_headroom.sp
* Drain voltage and saturation margin of the stack
* ----------------------------------------------------------------------

* Input levels, nominal case first
.param cksw    = 0.65
.param ckdrop  = 0
.param dsw     = 0.5
.param ddrop   = 0
.param ckhigh  = {vdd - ckdrop}
.param cklow   = {vdd - ckdrop - cksw}
.param dhigh   = {vdd - ddrop}
.param dlow    = {vdd - ddrop - dsw}

* Supplies
Vsupply VDD   0 {vdd}
Vground VSS   0 0
* The rail is driven through 1k: an ideal source straight on the
* extracted rail stalls the transient on its coupling capacitors
Rbias   VBIAS VBIASIN 1k
Vbias   VBIASIN 0 0.85

* Transparent with D = 1, hold from 4 ns, data flipped at 8 ns.  Hold
* against data lasts 12 ns, because the off tracking pair's common source
* creeps up below threshold and still moved 2.1 mV in the last ns of a
* 4 ns hold at slow -40 C.
Vckp CKP 0 PWL(0 {ckhigh} 4n {ckhigh} 4.025n {cklow}  20n {cklow})
Vckn CKN 0 PWL(0 {cklow}  4n {cklow}  4.025n {ckhigh} 20n {ckhigh})
Vdp  DP  0 PWL(0 {dhigh}  8n {dhigh}  8.025n {dlow}   20n {dlow})
Vdn  DN  0 PWL(0 {dlow}   8n {dlow}   8.025n {dhigh}  20n {dhigh})

Xdut DP DN CKP CKN QP QN VDD VSS VBIAS cml_lat_x1

* Replicas of the on devices
* One finger each, with the width and length of the device in
* cdl/cml_lat_x1.cdl.  The extracted devices carry Magic's names, so the
* saturation voltage is read from these after an op at the bias that
* the transient measured.
Xrckp RCKPD RCKPG 0     0    sg13_lv_nmos w=0.94u  l=0.13u
Xrckn RCKND RCKNG 0     0    sg13_lv_nmos w=0.94u  l=0.13u
Xrdp  RDPD  RDPG  RDPS  0    sg13_lv_nmos w=1.0u   l=0.13u
Xrqn  RQND  RQNG  RQNS  0    sg13_lv_nmos w=1.0u   l=0.13u
Xrlp  RLPD  0     RLPS  RLPS sg13_lv_pmos w=0.9u   l=0.13u
Xrln  RLND  0     RLNS  RLNS sg13_lv_pmos w=0.9u   l=0.13u
Vrckpd RCKPD 0 0
Vrckpg RCKPG 0 0
Vrcknd RCKND 0 0
Vrckng RCKNG 0 0
Vrdpd  RDPD  0 0
Vrdpg  RDPG  0 0
Vrdps  RDPS  0 0
Vrqnd  RQND  0 0
Vrqng  RQNG  0 0
Vrqns  RQNS  0 0
Vrlpd  RLPD  0 0
Vrlps  RLPS  0 0
Vrlnd  RLND  0 0
Vrlns  RLNS  0 0

.control
set num_threads=1

* Windows, last ns of transparent D=1 and of hold against data
compose wstart values 3e-9 19e-9
compose wend   values 4e-9 20e-9

* Cases, nominal then worst.  The worst case keeps the nominal clock
* and drives 900 mV data with its high 60 mV below VDD, because of the
* class extremes with the 650 mV clock at schematic level (ss, 1.08 V,
* 125 C) it left the least saturation margin, on the clock device while
* transparent.
compose ckswings values 0.65 0.65
compose ckdrops  values 0    0
compose dswings  values 0.5  0.9
compose ddrops   values 0    0.06

* Window means in V, index 2 case + state
let m_sd     = vector(4) * 0
let m_sq     = vector(4) * 0
let m_qp     = vector(4) * 0
let m_qn     = vector(4) * 0
let m_dp     = vector(4) * 0
let m_ckp    = vector(4) * 0
let m_ckn    = vector(4) * 0
let m_supply = vector(4) * 0

* Saturation voltages in V read from the replicas
let vdss_ck   = vector(4) * 0
let vdss_pair = vector(4) * 0
let vdss_lp   = vector(4) * 0
let vdss_ln   = vector(4) * 0
let failures  = 0

foreach case 0 1
  let level = const.ckswings[$case]
  alterparam cksw = $&level
  let level = const.ckdrops[$case]
  alterparam ckdrop = $&level
  let level = const.dswings[$case]
  alterparam dsw = $&level
  let level = const.ddrops[$case]
  alterparam ddrop = $&level
  reset
  tran 5p 20n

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
  let qp     = v(qp)
  let qn     = v(qn)
  let dp     = v(dp)
  let ckp    = v(ckp)
  let ckn    = v(ckn)
  let supply = v(vdd)

  foreach state 0 1
    let inside = (time ge const.wstart[$state]) * (time le const.wend[$state])
    let outside = 1 - inside
    let points = mean(inside) * length(time)
    if points < 150
      echo "Error: cml_lat_x1 headroom, state $state of $case has $&points points"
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
      echo "Error: cml_lat_x1 headroom, state $state of $case did not settle with QP high"
      let const.failures = const.failures + 1
    end

    * Window means
    let index = 2 * $case + $state
    let weight = 1 / mean(inside)
    let const.m_sd[index]     = mean(sd * inside) * weight
    let const.m_sq[index]     = mean(sq * inside) * weight
    let const.m_qp[index]     = mean(qp * inside) * weight
    let const.m_qn[index]     = mean(qn * inside) * weight
    let const.m_dp[index]     = mean(dp * inside) * weight
    let const.m_ckp[index]    = mean(ckp * inside) * weight
    let const.m_ckn[index]    = mean(ckn * inside) * weight
    let const.m_supply[index] = mean(supply * inside) * weight
  end

  * Replicas at the window means.  Each op leaves a plot of its own, so
  * every value comes from the const plot and the index is set again.
  foreach state 0 1
    let index = 2 * $case + $state
    let rail = const.m_supply[index]
    let value = const.m_sd[index]
    alter vrckpd dc = $&value
    let value = const.m_ckp[index]
    alter vrckpg dc = $&value
    let value = const.m_sq[index]
    alter vrcknd dc = $&value
    let value = const.m_ckn[index]
    alter vrckng dc = $&value
    let value = const.m_qn[index]
    alter vrdpd dc = $&value
    alter vrqnd dc = $&value
    let value = const.m_dp[index]
    alter vrdpg dc = $&value
    let value = const.m_sd[index]
    alter vrdps dc = $&value
    let value = const.m_qp[index]
    alter vrqng dc = $&value
    let value = const.m_sq[index]
    alter vrqns dc = $&value
    let value = const.m_qp[index]
    alter vrlpd dc = $&value
    let value = const.m_qn[index]
    alter vrlnd dc = $&value
    alter vrlps dc = $&rail
    alter vrlns dc = $&rail
    op

    * Each value starts at -1, which a read that fails leaves in place.
    * PSP gives the PMOS values as magnitudes.
    let index = 2 * $case + $state
    let read_ck    = -1
    let shown_ck   = -1
    let read_pair  = -1
    let shown_pair = -1
    let read_lp    = -1
    let shown_lp   = -1
    let read_ln    = -1
    let shown_ln   = -1
    if $state = 0
      let read_ck    = @n.xrckp.nsg13_lv_nmos[vdss]
      let shown_ck   = @n.xrckp.nsg13_lv_nmos[vds]
      let read_pair  = @n.xrdp.nsg13_lv_nmos[vdss]
      let shown_pair = @n.xrdp.nsg13_lv_nmos[vds]
      let want_ck    = const.m_sd[index]
      let want_pair  = const.m_qn[index] - const.m_sd[index]
    else
      let read_ck    = @n.xrckn.nsg13_lv_nmos[vdss]
      let shown_ck   = @n.xrckn.nsg13_lv_nmos[vds]
      let read_pair  = @n.xrqn.nsg13_lv_nmos[vdss]
      let shown_pair = @n.xrqn.nsg13_lv_nmos[vds]
      let want_ck    = const.m_sq[index]
      let want_pair  = const.m_qn[index] - const.m_sq[index]
    end
    let read_lp  = @n.xrlp.nsg13_lv_pmos[vdss]
    let shown_lp = @n.xrlp.nsg13_lv_pmos[vds]
    let read_ln  = @n.xrln.nsg13_lv_pmos[vdss]
    let shown_ln = @n.xrln.nsg13_lv_pmos[vds]
    let want_lp  = const.m_supply[index] - const.m_qp[index]
    let want_ln  = const.m_supply[index] - const.m_qn[index]

    * A replica must show the bias it was given
    foreach pick ck pair lp ln
      if read_$pick le 0 | abs(shown_$pick - want_$pick) > 1e-3
        echo "Error: cml_lat_x1 headroom, no saturation voltage of the $pick replica in state $state of $case"
        let const.failures = const.failures + 1
      end
    end
    let const.vdss_ck[index]   = read_ck
    let const.vdss_pair[index] = read_pair
    let const.vdss_lp[index]   = read_lp
    let const.vdss_ln[index]   = read_ln
  end
end

* Figures in mV, the on devices' saturation margins as Vds - Vdsat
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
    let sd     = m_sd[$index]
    let sq     = m_sq[$index]
    let qp     = m_qp[$index]
    let qn     = m_qn[$index]
    let supply = m_supply[$index]

    let value = sd * 1e3
    echo "vds_ckp_mv$suffix = $&value"
    let value = sq * 1e3
    echo "vds_ckn_mv$suffix = $&value"
    let value = (qn - sd) * 1e3
    echo "vds_dp_mv$suffix = $&value"
    let value = (qp - sd) * 1e3
    echo "vds_dn_mv$suffix = $&value"
    let value = (qp - sq) * 1e3
    echo "vds_qp_mv$suffix = $&value"
    let value = (qn - sq) * 1e3
    echo "vds_qn_mv$suffix = $&value"
    let value = (supply - qp) * 1e3
    echo "vds_lp_mv$suffix = $&value"
    let value = (supply - qn) * 1e3
    echo "vds_ln_mv$suffix = $&value"

    if $index = 0 | $index = 2
      let value = m_ckp[$index] * 1e3
      echo "vgs_ckp_mv$suffix = $&value"
      let value = (m_dp[$index] - sd) * 1e3
      echo "vgs_dp_mv$suffix = $&value"
      let value = (sd - vdss_ck[$index]) * 1e3
      echo "sat_ckp_mv$suffix = $&value"
      let value = (qn - sd - vdss_pair[$index]) * 1e3
      echo "sat_dp_mv$suffix = $&value"
    else
      let value = m_ckn[$index] * 1e3
      echo "vgs_ckn_mv$suffix = $&value"
      let value = (qp - sq) * 1e3
      echo "vgs_qn_mv$suffix = $&value"
      let value = (sq - vdss_ck[$index]) * 1e3
      echo "sat_ckn_mv$suffix = $&value"
      let value = (qn - sq - vdss_pair[$index]) * 1e3
      echo "sat_qn_mv$suffix = $&value"
    end
    let value = (supply - qp - vdss_lp[$index]) * 1e3
    echo "sat_lp_mv$suffix = $&value"
    let value = (supply - qn - vdss_ln[$index]) * 1e3
    echo "sat_ln_mv$suffix = $&value"
  end
end
.endc

.end
