* cml_lat_x1 clock finger study
* ----------------------------------------------------------------------
* cml_lat_x1_fingers.sp
* Four narrow clock fingers against the study's two
* ----------------------------------------------------------------------

* Transparent with D = 1, 650 mV clock and 250 mV data, both high at VDD
Vsupply VDD  0 {vdd}
Vfour   VDDF 0 {vdd}
Vtwo    VDDT 0 {vdd}
Vground VSS  0 0
Vbias   VBIAS 0 0.85
Vckp    CKP  0 {vdd}
Vckn    CKN  0 {vdd - 0.65}
Vdp     DP   0 {vdd}
Vdn     DN   0 {vdd - 0.25}

Xdut DP DN CKP CKN QPF QNF VDDF VSS VBIAS cml_lat_x1
Xtwo DP DN CKP CKN QPT QNT VDDT VSS lat_two_fingers

* cdl/cml_lat_x1.cdl with the clock devices of the latch study,
* 2 x 1.75 um; tests/lat_fingers.test holds the rest equal to it
.SUBCKT lat_two_fingers DP DN CKP CKN QP QN VDD VSS
XMCKP SD CKP VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
XMCKN SQ CKN VSS VSS sg13_lv_nmos w=1.75u l=0.13u m=2
XMDP  QN DP  SD  VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMDN  QP DN  SD  VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMQP  QP QN  SQ  VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMQN  QN QP  SQ  VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XLP   QP VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4
XLN   QN VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4
XRP   VDD QP VDD rppd w=0.5u l=5.0u
XRN   VDD QN VDD rppd w=0.5u l=5.0u
.ENDS

.control
set num_threads=1
op

* Figures, none unless the operating point exists
if length(v(qpf)) = 1
  let idd_four_ma   = -i(vfour) * 1e3
  let idd_two_ma    = -i(vtwo) * 1e3
  let swing_four_mv = (v(qpf) - v(qnf)) * 1e3
  let swing_two_mv  = (v(qpt) - v(qnt)) * 1e3
  let current_loss_pct = (1 - idd_four_ma / idd_two_ma) * 100
  echo "idd_four_ma = $&idd_four_ma"
  echo "idd_two_ma = $&idd_two_ma"
  echo "swing_four_mv = $&swing_four_mv"
  echo "swing_two_mv = $&swing_two_mv"
  echo "current_loss_pct = $&current_loss_pct"
else
  echo "Error: cml_lat_x1 finger study, no operating point, no figures printed"
end
.endc

.end
