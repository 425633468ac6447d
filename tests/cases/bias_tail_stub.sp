* ----------------------------------------------------------------------
* bias_tail_stub.sp
* Behavioural NMOS for the tail copy study
* ----------------------------------------------------------------------

* 25 uA per um of width at 0.5 V on the drain, 20 percent more per volt
.subckt sg13_lv_nmos d g s b w=1e-6 l=0.13e-6
Bdrain d s I = 25e-6 * (w / 1e-6) * (1 + 0.2 * (v(d, s) - 0.5))
.ends
