* ----------------------------------------------------------------------
* cml_lat_x1.cdl
* CML D latch, no tail
* ----------------------------------------------------------------------

.SUBCKT cml_lat_x1 DP DN CKP CKN QP QN VDD VSS VBIAS

* Clock pair
XMCKP SD CKP VSS VSS sg13_lv_nmos w=1.5u l=0.13u m=2
XMCKN SQ CKN VSS VSS sg13_lv_nmos w=1.5u l=0.13u m=2

* Tracking pair
XMDP  QN DP  SD  VSS sg13_lv_nmos w=3.0u l=0.13u m=8
XMDN  QP DN  SD  VSS sg13_lv_nmos w=3.0u l=0.13u m=8

* Cross-coupled quad
XMQP  QP QN  SQ  VSS sg13_lv_nmos w=3.0u l=0.13u m=11
XMQN  QN QP  SQ  VSS sg13_lv_nmos w=3.0u l=0.13u m=11

* Loads
XRP   VDD QP VSS rppd w=0.5u l=0.78u
XRN   VDD QN VSS rppd w=0.5u l=0.78u

.ENDS
