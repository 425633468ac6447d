* cml_lat_x1 clock finger study
* ----------------------------------------------------------------------
* cml_lat_x1_fingers.sp
* Eight narrow clock fingers against four wide ones
* ----------------------------------------------------------------------

* Transparent with D = 1, 650 mV clock and 500 mV data, both high at VDD
Vsupply VDD  0 {vdd}
Vnarrow VDDF 0 {vdd}
Vwide   VDDT 0 {vdd}
Vground VSS  0 0
Vbias   VBIAS 0 0.85
Vckp    CKP  0 {vdd}
Vckn    CKN  0 {vdd - 0.65}
Vdp     DP   0 {vdd}
Vdn     DN   0 {vdd - 0.5}

Xdut DP DN CKP CKN QPF QNF VDDF VSS VBIAS cml_lat_x1
Xtwo DP DN CKP CKN QPT QNT VDDT VSS lat_wide_fingers

* cdl/cml_lat_x1.cdl with the clock devices in half as many fingers of
* twice the width, 4 x 1.88 um; tests/lat_fingers.test holds the rest
* equal to it
.SUBCKT lat_wide_fingers DP DN CKP CKN QP QN VDD VSS
XMCKP SD CKP VSS VSS sg13_lv_nmos w=1.88u l=0.13u m=4
XMCKN SQ CKN VSS VSS sg13_lv_nmos w=1.88u l=0.13u m=4
XMDP  QN DP  SD  VSS sg13_lv_nmos w=1.0u l=0.13u m=9
XMDN  QP DN  SD  VSS sg13_lv_nmos w=1.0u l=0.13u m=9
XMQP  QP QN  SQ  VSS sg13_lv_nmos w=1.0u l=0.13u m=8
XMQN  QN QP  SQ  VSS sg13_lv_nmos w=1.0u l=0.13u m=8
XLP   QP VSS VDD VDD sg13_lv_pmos w=0.9u l=0.13u m=5
XLN   QN VSS VDD VDD sg13_lv_pmos w=0.9u l=0.13u m=5
XRP   VDD QP VDD rppd w=1.0u l=7.0u
XRN   VDD QN VDD rppd w=1.0u l=7.0u
.ENDS

.control
set num_threads=1
op

* Figures, none unless the operating point exists
if length(v(qpf)) = 1
  let idd_narrow_ma   = -i(vnarrow) * 1e3
  let idd_wide_ma     = -i(vwide) * 1e3
  let swing_narrow_mv = (v(qpf) - v(qnf)) * 1e3
  let swing_wide_mv   = (v(qpt) - v(qnt)) * 1e3
  let current_loss_pct = (1 - idd_narrow_ma / idd_wide_ma) * 100
  echo "idd_narrow_ma = $&idd_narrow_ma"
  echo "idd_wide_ma = $&idd_wide_ma"
  echo "swing_narrow_mv = $&swing_narrow_mv"
  echo "swing_wide_mv = $&swing_wide_mv"
  echo "current_loss_pct = $&current_loss_pct"
else
  echo "Error: cml_lat_x1 finger study, no operating point, no figures printed"
end
.endc

.end
