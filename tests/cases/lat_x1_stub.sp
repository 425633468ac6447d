* ----------------------------------------------------------------------
* lat_x1_stub.sp
* Behavioural latch with known output levels
* ----------------------------------------------------------------------

* The wrapper deck sets these parameters
*   stub_order    1 puts every worst case at run 0, -1 at run 4
*   stub_side     1 puts the extra high drop on QP, 0 on QN
*   stub_hold     1 keeps the state in hold, 0 lets opposing data flip it
*   stub_ripple   output ripple amplitude in V, at 2 GHz
*
* The input levels give s = -0.625 + 7.5 ckswing + 50 ckdrop - 2.5 dswing
* - 68.75 ddrop, which is the run number of the spec bench, with the
* clock of the cml_buf_x1 stand-in (720 mV, high 12 mV below VDD) in
* run 0, and 3 and -2.125 for the two cases of the headroom bench.  The
* weight is q = 7.5 + stub_order (7.5 - 3.75 s).  Output levels below
* VDD in mV are
*   high, transparent or agreeing    10 + q
*   high, hold against data          30 + 2q
*   low,  transparent or agreeing   310 + 5q
*   low,  hold against data         290 + 3q
* with 0.5 mV more on the high level of the side output.  The supply current
* in mA is 0.8 + 0.01q, 0.005 more in hold against data and 0.002 more while
* the side output is high.  The inner nets are SD = 0.2 CKP and SQ = 0.2 CKN.

.subckt cml_lat_x1 DP DN CKP CKN QP QN VDD VSS VBIAS

* Run number s and weight q
Brun      run      0 V = -0.625 - 17.5 * abs(v(CKP) - v(CKN)) + 31.875 * abs(v(DP) - v(DN))
+                        - 18.75 * v(VDD) - 25 * (v(CKP) + v(CKN)) + 34.375 * (v(DP) + v(DN))
Bweight   weight   0 V = 7.5 + stub_order * (7.5 - 3.75 * v(run))

* State, positive while QP is high
Bstate    0    state I = 0.05 * ((v(CKP) > v(CKN) || stub_hold < 0.5 ? (v(DP) > v(DN) ? 1 : -1)
+                        : (v(state) > 0 ? 1 : -1)) - v(state))
Cstate    state    0 1p
Bopposing opposing 0 V = v(CKP) > v(CKN) ? 0 : ((v(DP) > v(DN)) == (v(state) > 0) ? 0 : 1)

* Outputs
BQP       QP       0 V = v(VDD) + stub_ripple * sin(2 * pi * 2e9 * time) - 1e-3 * (v(state) > 0
+                        ? (v(opposing) > 0.5 ? 30 + 2 * v(weight) : 10 + v(weight)) + 0.5 * stub_side
+                        : (v(opposing) > 0.5 ? 290 + 3 * v(weight) : 310 + 5 * v(weight)))
BQN       QN       0 V = v(VDD) + stub_ripple * sin(2 * pi * 2e9 * time) - 1e-3 * (v(state) < 0
+                        ? (v(opposing) > 0.5 ? 30 + 2 * v(weight) : 10 + v(weight)) + 0.5 * (1 - stub_side)
+                        : (v(opposing) > 0.5 ? 290 + 3 * v(weight) : 310 + 5 * v(weight)))

* Inner nets of the stack
BSD       SD       0 V = 0.2 * v(CKP)
BSQ       SQ       0 V = 0.2 * v(CKN)

* Supply current
Bsupply   VDD    VSS I = 1e-3 * (0.8 + 0.01 * v(weight) + 0.005 * v(opposing)
+                        + 0.002 * (v(state) > 0 ? stub_side : 1 - stub_side))

.ends

* Clock driver, 720 mV of swing with the high 12 mV below VDD for a
* 500 mV input, and 1.3 mA from its own VDD pin
.subckt cml_buf_x1 AP AN YP YN VDD VSS VBIAS
BYP       YP       0 V = v(VDD) - 0.372 + 0.72 * (v(AP) - v(AN))
BYN       YN       0 V = v(VDD) - 0.372 - 0.72 * (v(AP) - v(AN))
Bsupply   VDD    VSS I = 1.3e-3
.ends

* Bias cell, IREF into 8 kohm and the rail on it
.subckt cml_bias IREF VDD VSS VBIAS
Rreference IREF  VSS 8k
Rrail      IREF  VBIAS 1k
.ends
