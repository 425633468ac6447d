* ----------------------------------------------------------------------
* cml_lat_x1.cdl
* CML D latch, no tail, PMOS and rppd loads
* ----------------------------------------------------------------------

.SUBCKT cml_lat_x1 DP DN CKP CKN QP QN VDD VSS VBIAS

* Clock pair
XMCKP SD CKP VSS VSS sg13_lv_nmos w=0.875u l=0.13u m=4
XMCKN SQ CKN VSS VSS sg13_lv_nmos w=0.875u l=0.13u m=4

* Tracking pair
XMDP  QN DP  SD  VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMDN  QP DN  SD  VSS sg13_lv_nmos w=2.86u l=0.13u m=14

* Cross-coupled quad
XMQP  QP QN  SQ  VSS sg13_lv_nmos w=2.86u l=0.13u m=14
XMQN  QN QP  SQ  VSS sg13_lv_nmos w=2.86u l=0.13u m=14

* Loads, PMOS gates on VSS.  The resistors lie in the n-well band, so
* their body terminal is VDD.
XLP   QP VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4
XLN   QN VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4
XRP   VDD QP VDD rppd w=0.5u l=5.0u
XRN   VDD QN VDD rppd w=0.5u l=5.0u

.ENDS
