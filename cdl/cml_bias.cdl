* ----------------------------------------------------------------------
* cml_bias.cdl
* Constant-density bias, IREF in, VBIAS out
* ----------------------------------------------------------------------

.SUBCKT cml_bias IREF VDD VSS VBIAS

* Reference, 0.025 mA/um at 100 uA
XMREF REFD  IREF  VSS VSS sg13_lv_nmos w=2.0u l=0.5u m=2

* Drain shift, two pieces with the resistance of one of l = 6.25 um,
* about 0.33 V under the gate
XRSH1 IREF  RSH   VSS rppd w=0.5u l=2.99u
XRSH2 RSH   REFD  VSS rppd w=0.5u l=2.99u

* Rail filter
XRF   IREF  VBIAS VSS rppd w=0.5u l=13.2u
XMCAP VSS   VBIAS VSS VSS sg13_lv_nmos w=3.2u l=2.2u m=2

.ENDS
