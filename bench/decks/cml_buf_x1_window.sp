* cml_buf_x1 DC window study
* ----------------------------------------------------------------------
* cml_buf_x1_window.sp
* Second-stage levels against first-stage swing and load
* ----------------------------------------------------------------------

* Driver of cdl/cml_buf_x1.cdl drawn from kit devices around the
* library's bias cell.  The first-stage load length l1 sets its swing,
* the second-stage load length l2 sets the clock swing.  Input high at
* VDD - ddrop, swing dsw.
.param dsw   = 0.25
.param ddrop = 0.06
.param l1    = 1.6
.param l2    = 3.0

* Supplies and bias
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Biref   VDD IREFSRC I = 100u * min(1, max(v(VDD, IREFSRC), 0) / 0.19)
Viref   IREFSRC IREF 0
Xbias   IREF VDD VSS VBIAS cml_bias

* Data input, AP high
Vap AP 0 {vdd - ddrop}
Van AN 0 {vdd - ddrop - dsw}

* First stage, tail of 5 x IREF
XM1P  D1N AP T1 VSS sg13_lv_nmos w=2.0u l=0.13u m=24
XM1N  D1P AN T1 VSS sg13_lv_nmos w=2.0u l=0.13u m=24
VD1N  S1N D1N 0
VD1P  S1P D1P 0
XR1P  VDD S1N VSS rppd w=0.5u l={l1 * 1e-6}
XR1N  VDD S1P VSS rppd w=0.5u l={l1 * 1e-6}
VT1   T1 T1S 0
XT1   T1S VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=10

* Second stage, tail of 8 x IREF, drain of each side metered
XM2P  Y2N S1P T2 VSS sg13_lv_nmos w=3.0u l=0.13u m=10
XM2N  Y2P S1N T2 VSS sg13_lv_nmos w=3.0u l=0.13u m=10
VY2N  YN Y2N 0
VY2P  YP Y2P 0
XR2P  VDD YN VSS rppd w=1.0u l={l2 * 1e-6}
XR2N  VDD YP VSS rppd w=1.0u l={l2 * 1e-6}
VT2   T2 T2S 0
XT2   T2S VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=16

.control
set num_threads=1

* Inputs: floor of the data class (250 mV, high 60 mV down), then its top
compose swings values 0.25 0.5
compose drops  values 0.06 0
let failures = 0

let i = 0
foreach input floor top
  let value = swings[i]
  alterparam dsw = $&value
  let value = drops[i]
  alterparam ddrop = $&value
  foreach second 280 300 320
    alterparam l2 = {$second / 100}
    foreach first 130 160 190
      alterparam l1 = {$first / 100}
      reset
      op
      if length(v(yp)) = 1
        let stage1_mv = (v(s1p) - v(s1n)) * 1e3
        let drop_mv   = (v(vdd) - v(yp)) * 1e3
        let swing_mv  = (v(yp) - v(yn)) * 1e3
        let off_pct   = i(vy2p) / (i(vy2p) + i(vy2n)) * 100
        let steer_pct = i(vd1n) / (i(vd1p) + i(vd1n)) * 100
        let tail1_pct = (i(vt1) / (5 * i(viref)) - 1) * 100
        let tail2_pct = (i(vt2) / (8 * i(viref)) - 1) * 100
        let t1_mv     = v(t1) * 1e3
        let t2_mv     = v(t2) * 1e3
        set point = {$input}_l1_{$first}_l2_{$second}
        echo "stage1_mv_$point = $&stage1_mv"
        echo "drop_mv_$point = $&drop_mv"
        echo "swing_mv_$point = $&swing_mv"
        echo "off_pct_$point = $&off_pct"
        echo "steer_pct_$point = $&steer_pct"
        echo "tail1_pct_$point = $&tail1_pct"
        echo "tail2_pct_$point = $&tail2_pct"
        echo "tail1_mv_$point = $&t1_mv"
        echo "tail2_mv_$point = $&t2_mv"
      else
        let failures = failures + 1
      end
    end
  end
  let i = i + 1
end
if failures > 0
  echo "Error: cml_buf_x1 window study, $&failures operating points failed"
end
.endc

.end
