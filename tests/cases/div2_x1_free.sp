* cml_div2_x1 free run
* ----------------------------------------------------------------------
* div2_x1_free.sp
* Free-running divider written out for a crossing count
* ----------------------------------------------------------------------

* The test replaces @WAVE@ with the file for QP - QN.  Both clock pins sit
* at VDD - 0.15 V, as in the test's copy of the spec bench.
Vsupply VDD   0 {vdd}
Vground VSS   0 0
Vclock  VDDK  0 {vdd}
Iref    VDDK  IREF 100u
Xbias   IREF  VDDK VSS VBIAS cml_bias
Vckp    CKP   0 {vdd - 0.15}
Vckn    CKN   0 {vdd - 0.15}
CWP     CKP   VSS 4f
CWN     CKN   VSS 4f
Xdut    CKP CKN QP QN VDD VSS VBIAS cml_div2_x1
.ic v(qp) = {vdd} v(qn) = {vdd - 0.3}

.control
set num_threads=1
tran 4p 80n 0 4p
let qd = v(qp) - v(qn)
wrdata @WAVE@ qd
.endc

.end
