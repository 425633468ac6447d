* ----------------------------------------------------------------------
* speed_calibration.cdl
* Schematics of the extracted divider the study calibrates against
* ----------------------------------------------------------------------

* cml_bias, cml_buf_x1 and cml_div2_x1 as they were drawn and extracted
* for the dividing range of datasheet section 9.4 (1.19 GHz at slow
* 125 C, 2.83 GHz at typical 27 C), kept here because the library's
* cells move on from them.


.SUBCKT cml_bias IREF VDD VSS VBIAS

* Reference, 0.05 mA/um at 100 uA
XMREF REFD  IREF  VSS VSS sg13_lv_nmos w=1.0u l=0.26u m=2

* Drain shift, about 0.27 V under the gate
XRSH  IREF  REFD  VSS rppd w=0.5u l=5.0u

* Rail filter
XRF   IREF  VBIAS VSS rppd w=0.5u l=13.2u
XMCAP VSS   VBIAS VSS VSS sg13_lv_nmos w=3.2u l=2.2u m=2

.ENDS


.SUBCKT cml_buf_x1 AP AN YP YN VDD VSS VBIAS

* First stage, tail of 5 x IREF
XM1P  S1N AP    T1  VSS sg13_lv_nmos w=2.0u l=0.13u m=24
XM1N  S1P AN    T1  VSS sg13_lv_nmos w=2.0u l=0.13u m=24
XR1P  VDD S1N   VSS rppd w=0.5u l=1.6u
XR1N  VDD S1P   VSS rppd w=0.5u l=1.6u
XT1   T1  VBIAS VSS VSS sg13_lv_nmos w=1.0u l=0.26u m=10

* Second stage, tail of 8 x IREF
XM2P  YN  S1P   T2  VSS sg13_lv_nmos w=3.0u l=0.13u m=10
XM2N  YP  S1N   T2  VSS sg13_lv_nmos w=3.0u l=0.13u m=10
XR2P  VDD YN    VSS rppd w=1.0u l=3.0u
XR2N  VDD YP    VSS rppd w=1.0u l=3.0u
XT2   T2  VBIAS VSS VSS sg13_lv_nmos w=1.0u l=0.26u m=16

.ENDS


.SUBCKT cml_div2_x1 CKP CKN QP QN VDD VSS VBIAS

* Master, transparent while CKN is high, data from the slave inverted
XMCKNM SDM CKN VSS VSS sg13_lv_nmos w=0.875u l=0.13u m=4
XMCKPM SQM CKP VSS VSS sg13_lv_nmos w=0.875u l=0.13u m=4
XMDPM  MN  QN  SDM VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMDNM  MP  QP  SDM VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMQPM  MP  MN  SQM VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMQNM  MN  MP  SQM VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XLPM   MP  VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4
XLNM   MN  VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4
XRPM   VDD MP  VDD rppd w=0.5u l=5.0u
XRNM   VDD MN  VDD rppd w=0.5u l=5.0u

* Slave, transparent while CKP is high
XMCKPS SDS CKP VSS VSS sg13_lv_nmos w=0.875u l=0.13u m=4
XMCKNS SQS CKN VSS VSS sg13_lv_nmos w=0.875u l=0.13u m=4
XMDPS  QN  MP  SDS VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMDNS  QP  MN  SDS VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMQPS  QP  QN  SQS VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMQNS  QN  QP  SQS VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XLPS   QP  VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4
XLNS   QN  VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4
XRPS   VDD QP  VDD rppd w=0.5u l=5.0u
XRNS   VDD QN  VDD rppd w=0.5u l=5.0u

.ENDS

