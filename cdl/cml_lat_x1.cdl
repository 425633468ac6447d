* ----------------------------------------------------------------------
* cml_lat_x1.cdl
* CML D latch, no tail, PMOS and rppd loads
* ----------------------------------------------------------------------

.SUBCKT cml_lat_x1 DP DN CKP CKN QP QN VDD VSS VBIAS

* Clock pair
XMCKP SD CKP VSS VSS sg13_lv_nmos w=0.94u l=0.13u m=8
XMCKN SQ CKN VSS VSS sg13_lv_nmos w=0.94u l=0.13u m=8

* Tracking pair
XMDP  QN DP  SD  VSS sg13_lv_nmos w=1.0u l=0.13u m=9
XMDN  QP DN  SD  VSS sg13_lv_nmos w=1.0u l=0.13u m=9

* Cross-coupled quad
XMQP  QP QN  SQ  VSS sg13_lv_nmos w=1.0u l=0.13u m=8
XMQN  QN QP  SQ  VSS sg13_lv_nmos w=1.0u l=0.13u m=8

* Loads, PMOS gates on VSS.  The resistors lie in the n-well band, so
* their body terminal is VDD.
XLP   QP VSS VDD VDD sg13_lv_pmos w=0.9u l=0.13u m=5
XLN   QN VSS VDD VDD sg13_lv_pmos w=0.9u l=0.13u m=5
XRP   VDD QP VDD rppd w=1.0u l=7.0u
XRN   VDD QN VDD rppd w=1.0u l=7.0u

.ENDS
