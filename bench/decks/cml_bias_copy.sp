* cml_bias tail copy study
* ----------------------------------------------------------------------
* cml_bias_copy.sp
* Tail current against N x IREF at four drain voltages
* ----------------------------------------------------------------------

* Supplies
Vsupply VDD  0 {vdd}
Vground VSS  0 0

* Reference current with 0.19 V of compliance, as in cml_bias.sp
Biref   VDD  IREFSRC I = 100u * min(1, max(v(VDD, IREFSRC), 0) / 0.19)
Viref   IREFSRC IREF 0

Xdut IREF VDD VSS VBIAS cml_bias

* Plain diode candidates at 0.1 and 0.05 mA/um, each with tails of
* N = 10 at three drain voltages
.subckt candidate VDD VSS GATE w=1u l=0.13u m=1
Iref VDD GATE 100u
Xref GATE GATE VSS VSS sg13_lv_nmos w={w} l={l} m={m}
Vd300 D300 VSS 0.3
Vd450 D450 VSS 0.45
Vd600 D600 VSS 0.6
Xt300 D300 GATE VSS VSS sg13_lv_nmos w={w} l={l} m={10 * m}
Xt450 D450 GATE VSS VSS sg13_lv_nmos w={w} l={l} m={10 * m}
Xt600 D600 GATE VSS VSS sg13_lv_nmos w={w} l={l} m={10 * m}
.ends

Xj100_l013 VDD VSS G1 candidate w=1u l=0.13u m=1
Xj100_l026 VDD VSS G2 candidate w=1u l=0.26u m=1
Xj050_l013 VDD VSS G3 candidate w=1u l=0.13u m=2
Xj050_l026 VDD VSS G4 candidate w=1u l=0.26u m=2
Xj050_l050 VDD VSS G5 candidate w=1u l=0.5u  m=2

* Tails of cml_bias, the reference's finger and length, N = 10
Vd200 D200 0 0.2
Vd250 D250 0 0.25
Vd300 D300 0 0.3
Vd400 D400 0 0.4
Vd500 D500 0 0.5
Vd600 D600 0 0.6
Xt200 D200 VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=20
Xt250 D250 VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=20
Xt300 D300 VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=20
Xt400 D400 VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=20
Xt500 D500 VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=20
Xt600 D600 VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=20

.control
set num_threads=1
op

* Figures, none unless the operating point exists
if length(v(vbias)) = 1
  let copies = 10
  let target = i(viref) * copies
  let error_200 = (-i(vd200) / target - 1) * 100
  let error_250 = (-i(vd250) / target - 1) * 100
  let error_300 = (-i(vd300) / target - 1) * 100
  let error_400 = (-i(vd400) / target - 1) * 100
  let error_500 = (-i(vd500) / target - 1) * 100
  let error_600 = (-i(vd600) / target - 1) * 100
  let vbias_mv  = v(vbias) * 1e3
  echo "copy_err_pct_200mV = $&error_200"
  echo "copy_err_pct_250mV = $&error_250"
  echo "copy_err_pct_300mV = $&error_300"
  echo "copy_err_pct_400mV = $&error_400"
  echo "copy_err_pct_500mV = $&error_500"
  echo "copy_err_pct_600mV = $&error_600"
  echo "vbias_mv = $&vbias_mv"

  * candidates
  let k = 1
  foreach name j100_l013 j100_l026 j050_l013 j050_l026 j050_l050
    let headroom = (v(vdd) - v(g$&k)) * 1e3
    echo "headroom_mv_$name = $&headroom"
    foreach drain 300 450 600
      let error = (-i(v.x{$name}.vd{$drain}) / 1e-3 - 1) * 100
      echo "diode_copy_pct_{$name}_$drain = $&error"
    end
    let k = k + 1
  end
else
  echo "Error: cml_bias copy study, no operating point, no figures printed"
end
.endc

.end
