* ----------------------------------------------------------------------
* cml_buf_x1.cdl
* Two-stage CML clock driver, data class in, clock class out
* ----------------------------------------------------------------------

.SUBCKT cml_buf_x1 AP AN YP YN VDD VSS VBIAS

* First stage, tail of 5 x IREF
XM1P  S1N AP    T1  VSS sg13_lv_nmos w=2.0u l=0.13u m=24
XM1N  S1P AN    T1  VSS sg13_lv_nmos w=2.0u l=0.13u m=24
XR1P  VDD S1N   VSS rppd w=0.5u l=1.6u
XR1N  VDD S1P   VSS rppd w=0.5u l=1.6u
XT1   T1  VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=10

* Second stage, tail of 8 x IREF
XM2P  YN  S1P   T2  VSS sg13_lv_nmos w=3.0u l=0.13u m=10
XM2N  YP  S1N   T2  VSS sg13_lv_nmos w=3.0u l=0.13u m=10
XR2P  VDD YN    VSS rppd w=1.0u l=3.0u
XR2N  VDD YP    VSS rppd w=1.0u l=3.0u
XT2   T2  VBIAS VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=16

.ENDS
