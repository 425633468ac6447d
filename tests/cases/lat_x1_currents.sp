* cml_lat_x1 clock device currents
* ----------------------------------------------------------------------
* lat_x1_currents.sp
* Clock device currents measured directly
* ----------------------------------------------------------------------

* The wrapper deck sets vdd, buffered, data_swing, data_drop and
* ck_width_um, and supplies a cell with VMCKP and VMCKN in series with the
* clock device drains, and cml_bias and cml_buf_x1.  buffered 1 takes the
* clock from cml_buf_x1 as the spec bench's run 0 does, 0 the nominal
* ideal clock of the headroom bench.

* Input levels
.param cksw    = 0.65
.param ckhigh  = {vdd}
.param cklow   = {vdd - cksw}
.param dhigh   = {vdd - data_drop}
.param dlow    = {vdd - data_drop - data_swing}
.param aphigh  = {vdd}
.param aplow   = {vdd - 0.5}
.param rbuffer = {buffered > 0.5 ? 1 : 1e9}
.param rideal  = {buffered > 0.5 ? 1e9 : 1}

* Supplies and bias
Vwidth  WIDTH 0 {ck_width_um}
Vsupply VDD   0 {vdd}
Vground VSS   0 0
Biref   VDD   IREFSRC I = 100u * min(1, max(v(VDD, IREFSRC), 0) / 0.19)
Viref   IREFSRC IREF 0
Xbias   IREF  VDD VSS VBIAS cml_bias

* Transparent with D = 1, hold from 4 ns, data flipped at 8 ns
Vap  AP   0 PWL(0 {aphigh} 4n {aphigh} 4.03n {aplow}   12n {aplow})
Van  AN   0 PWL(0 {aplow}  4n {aplow}  4.03n {aphigh}  12n {aphigh})
Xbuffer AP AN YP YN VDD VSS VBIAS cml_buf_x1
Vckp CKIP 0 PWL(0 {ckhigh} 4n {ckhigh} 4.025n {cklow}  12n {cklow})
Vckn CKIN 0 PWL(0 {cklow}  4n {cklow}  4.025n {ckhigh} 12n {ckhigh})
Rckp  CKP YP   {rbuffer}
Rckn  CKN YN   {rbuffer}
Rckpi CKP CKIP {rideal}
Rckni CKN CKIN {rideal}
Vdp  DP  0 PWL(0 {dhigh}  8n {dhigh}  8.025n {dlow}   12n {dlow})
Vdn  DN  0 PWL(0 {dlow}   8n {dlow}   8.025n {dhigh}  12n {dhigh})

Xdut DP DN CKP CKN QP QN VDD VSS VBIAS cml_lat_x1

.control
set num_threads=1
tran 5p 12n

* Windows, last ns of transparent D=1 and of hold against data
compose wstart values 3e-9 11e-9
compose wend   values 4e-9 12e-9
let failures = 0

* Clock currents, a missing source leaves the one point vector
let ickp = vector(1)
let ickn = vector(1)
let sd   = vector(1)
let ickp = i(v.xdut.vmckp)
let ickn = i(v.xdut.vmckn)
let sd   = v(xdut.sd)
if length(ickp) < length(time) | length(ickn) < length(time) | length(sd) < length(time)
  echo "Error: lat_x1_currents, no sources v.xdut.vmckp and v.xdut.vmckn or net xdut.sd"
  let failures = failures + 1
  let ickp = v(vss)
  let ickn = v(vss)
  let sd   = v(vss)
end
let qp = v(qp)
let qn = v(qn)

* Window means
let ickp_mean = vector(2) * 0
let ickn_mean = vector(2) * 0
let sd_mean   = vector(2) * 0
let state = 0
while state < 2
  let inside = (time ge wstart[state]) * (time le wend[state])
  let outside = 1 - inside
  let points = mean(inside) * length(time)
  if points < 150
    echo "Error: lat_x1_currents, state $&state has $&points points"
    let failures = failures + 1
  end

  * Settled means less than 2 mV of movement, with QP held high
  let movement = 0
  foreach trace qp qn sd
    let move = vecmax($trace * inside - 1e3 * outside) - vecmin($trace * inside + 1e3 * outside)
    let movement = (movement + move + abs(movement - move)) / 2
  end
  let qp_min = vecmin(qp * inside + 1e3 * outside)
  let qn_max = vecmax(qn * inside - 1e3 * outside)
  if movement > 2e-3 | qp_min < qn_max
    echo "Error: lat_x1_currents, state $&state did not settle with QP high"
    let failures = failures + 1
  end

  let ickp_mean[state] = mean(ickp * inside) / mean(inside)
  let ickn_mean[state] = mean(ickn * inside) / mean(inside)
  let sd_mean[state]   = mean(sd * inside) / mean(inside)
  let state = state + 1
end

* Both clock devices conduct forward
if vecmin(ickp_mean) le 0 | vecmin(ickn_mean) le 0
  echo "Error: lat_x1_currents, a clock device current is not positive"
  let failures = failures + 1
end

* Figures
* In hold CKN is high, so XMCKP is the off device
if failures > 0
  echo "Error: lat_x1_currents, $&failures failed measurements, no figures printed"
else
  let share   = ickp_mean[1] / (ickp_mean[1] + ickn_mean[1]) * 100
  let density = ickp_mean[0] * 1e3 / vecmax(v(width))
  let sd_tr   = sd_mean[0] * 1e3
  echo "share_direct_pct = $&share"
  echo "density_direct_ma_um = $&density"
  echo "sd_direct_mv_tr = $&sd_tr"
end
.endc

.end
