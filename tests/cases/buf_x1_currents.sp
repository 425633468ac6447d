* cml_buf_x1 tail and pair currents
* ----------------------------------------------------------------------
* buf_x1_currents.sp
* Driver tail and pair currents measured directly
* ----------------------------------------------------------------------

* The wrapper deck sets vdd, tail1_n and tail2_n, and supplies a cell with
* VT1, VT2, VM1P, VM1N, VM2P and VM2N in series with the drains of XT1,
* XT2, XM1P, XM1N, XM2P and XM2N.  Inputs and load are those of the spec
* bench's operating points.

.param dsw    = 0.50
.param ddrop  = 0
.param aphigh = 1
.param dhigh  = {vdd - ddrop}
.param dlow   = {vdd - ddrop - dsw}

* Supplies and bias
Vsupply VDD   0 {vdd}
Vground VSS   0 0
Biref   VDD   IREFSRC I = 100u * min(1, max(v(VDD, IREFSRC), 0) / 0.19)
Viref   IREFSRC IREF 0
Xbias   IREF  VDD VSS VBIAS cml_bias

* Data input, AP high at aphigh 1 and AN high at 0
Vap AP 0 {dlow + dsw * aphigh}
Van AN 0 {dhigh - dsw * aphigh}

Xdut AP AN YP YN VDD VSS VBIAS cml_buf_x1

* Rated load
Vclock DCLK 0 0.4
XLP1   DCLK YP VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
XLP2   DCLK YP VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
XLN1   DCLK YN VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
XLN2   DCLK YN VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
CWP    YP   VSS 4f
CWN    YN   VSS 4f

* Tail sizes as vectors
Vtail1 NTAIL1 0 {tail1_n}
Vtail2 NTAIL2 0 {tail2_n}

.control
set num_threads=1
compose dswings values 0.5 0.5 0.9 0.9
compose ddrops  values 0    0.06 0   0.06
let failures = 0
let tail1 = vector(8)
let tail2 = vector(8)
let share = vector(8)
let off   = vector(8)

* Each condition with AP high, then with AN high
let point = 0
foreach condition 0 1 2 3
  let level = const.dswings[$condition]
  alterparam dsw = $&level
  let level = const.ddrops[$condition]
  alterparam ddrop = $&level
  foreach state 1 0
    alterparam aphigh = $state
    reset
    op

    * Meters, a missing source leaves the marker
    let it1  = -1
    let it2  = -1
    let im1p = -1
    let im1n = -1
    let im2p = -1
    let im2n = -1
    let it1  = i(v.xdut.vt1)
    let it2  = i(v.xdut.vt2)
    let im1p = i(v.xdut.vm1p)
    let im1n = i(v.xdut.vm1n)
    let im2p = i(v.xdut.vm2p)
    let im2n = i(v.xdut.vm2n)
    if it1 lt -0.5 | it2 lt -0.5 | im1p lt -0.5 | im1n lt -0.5 | im2p lt -0.5 | im2n lt -0.5
      echo "Error: buf_x1_currents, no sources v.xdut.vt1, vt2, vm1p, vm1n, vm2p and vm2n"
      let const.failures = const.failures + 1
    end

    * AP high turns XM1P on and XM2N, which drives YP, off
    let iref = i(viref)
    let const.tail1[const.point] = (it1 / (v(ntail1) * iref) - 1) * 100
    let const.tail2[const.point] = (it2 / (v(ntail2) * iref) - 1) * 100
    if $state = 1
      let const.share[const.point] = im1p / (im1p + im1n) * 100
      let const.off[const.point] = im2n / (im2p + im2n) * 100
    else
      let const.share[const.point] = im1n / (im1p + im1n) * 100
      let const.off[const.point] = im2p / (im2p + im2n) * 100
    end
    let const.point = const.point + 1
  end
end

* Figures, one of each per condition and state, AP high first
setplot const
if failures gt 0
  echo "Error: buf_x1_currents, $&failures failed measurements, no figures printed"
else
  foreach name tail1 tail2 share off
    foreach index 0 1 2 3 4 5 6 7
      let value = {$name}[$index]
      echo "{$name}_direct_pct = $&value"
    end
  end
end
.endc

.end
