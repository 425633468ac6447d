* ----------------------------------------------------------------------
* cml_div2_x1.cdl
* CML static divide-by-2, two tail-less latches
* ----------------------------------------------------------------------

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
