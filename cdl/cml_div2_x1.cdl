* ----------------------------------------------------------------------
* cml_div2_x1.cdl
* CML static divide-by-2, two tail-less latches
* ----------------------------------------------------------------------

.SUBCKT cml_div2_x1 CKP CKN QP QN VDD VSS VBIAS

* Master, transparent while CKN is high, data from the slave inverted
XMCKNM SDM CKN VSS VSS sg13_lv_nmos w=0.94u l=0.13u m=8
XMCKPM SQM CKP VSS VSS sg13_lv_nmos w=0.94u l=0.13u m=8
XMDPM  MN  QN  SDM VSS sg13_lv_nmos w=1.0u l=0.13u m=9
XMDNM  MP  QP  SDM VSS sg13_lv_nmos w=1.0u l=0.13u m=9
XMQPM  MP  MN  SQM VSS sg13_lv_nmos w=1.0u l=0.13u m=8
XMQNM  MN  MP  SQM VSS sg13_lv_nmos w=1.0u l=0.13u m=8
XLPM   MP  VSS VDD VDD sg13_lv_pmos w=0.9u l=0.13u m=5
XLNM   MN  VSS VDD VDD sg13_lv_pmos w=0.9u l=0.13u m=5
XRPM   VDD MP  VDD rppd w=1.0u l=7.0u
XRNM   VDD MN  VDD rppd w=1.0u l=7.0u

* Slave, transparent while CKP is high
XMCKPS SDS CKP VSS VSS sg13_lv_nmos w=0.94u l=0.13u m=8
XMCKNS SQS CKN VSS VSS sg13_lv_nmos w=0.94u l=0.13u m=8
XMDPS  QN  MP  SDS VSS sg13_lv_nmos w=1.0u l=0.13u m=9
XMDNS  QP  MN  SDS VSS sg13_lv_nmos w=1.0u l=0.13u m=9
XMQPS  QP  QN  SQS VSS sg13_lv_nmos w=1.0u l=0.13u m=8
XMQNS  QN  QP  SQS VSS sg13_lv_nmos w=1.0u l=0.13u m=8
XLPS   QP  VSS VDD VDD sg13_lv_pmos w=0.9u l=0.13u m=5
XLNS   QN  VSS VDD VDD sg13_lv_pmos w=0.9u l=0.13u m=5
XRPS   VDD QP  VDD rppd w=1.0u l=7.0u
XRNS   VDD QN  VDD rppd w=1.0u l=7.0u

.ENDS
