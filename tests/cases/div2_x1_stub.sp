* ----------------------------------------------------------------------
* div2_x1_stub.sp
* Behavioural divider with known levels and timing
* ----------------------------------------------------------------------

* The wrapper deck sets these parameters
*   stub_mode     0 divides by 2, 1 follows the clock, 2 runs a pattern of
*                 its own, 3 divides until stub_stop and then holds
*   stub_order    1 puts the largest weight at run 0, -1 at run 2
*   stub_side     1 puts the extra high drop on QP, 0 on QN
*   stub_shrink   mV taken off every low drop
*   stub_ripple   output ripple amplitude in V, at 2 GHz
*   stub_tau      time constant of the master and the slave in s
*   stub_tdr stub_tdf   delay in s of the rising and the falling output
*                 edge after the slave
*   stub_stop     time in s after which the slave of mode 3 holds, and
*                 the pattern of mode 2 stays low
*   stub_base stub_cycle stub_split stub_width stub_phase   the pattern of
*                 mode 2: rising edges at 0 and, if stub_split > 0, at
*                 stub_split in each cycle of stub_cycle, each high for
*                 stub_width, the first cycle starting at stub_phase, all
*                 in units of stub_base.  Each edge takes 0.05.
*
* The clock's swing a = |CKP - CKN| and the drop of its high d give s =
* (0.55 - 30 d + a) / 0.6, which is the run number of the spec bench's
* levels, with the clock of the cml_buf_x1 stand-in (800 mV, high 45 mV
* below VDD) in run 0.  Written with the clock's sum, 2 VDD - 2 d - a,
* it changes only through the edges.  The weight is q = 1 + stub_order
* (1 - s), held within 0 to 2.
* Output levels below VDD in mV are
*   high, CKP above CKN    10 + q
*   high, CKP below CKN    30 + 2q
*   low,  CKP above CKN   310 + 5q - stub_shrink
*   low,  CKP below CKN   290 + 3q - stub_shrink
* with 0.5 mV more on the high level of the side output, each output
* moving linearly between its levels with the slave state.  The supply
* current in mA is 1.6 + 0.01q, 0.005 more while CKP is below CKN.

.subckt cml_div2_x1 CKP CKN QP QN VDD VSS VBIAS

* Clock and the weight
Bck     ck      0 V = v(CKP) - v(CKN)
Brun    run     0 V = (0.55 - 30 * v(VDD) + 15 * (v(CKP) + v(CKN)) + 16 * abs(v(CKP) - v(CKN))) / 0.6
Bweight weight  0 V = min(2, max(0, 1 + stub_order * (1 - v(run))))

* Smooth steps of the clock, so that the state equations stay
* differentiable.  The master is transparent below -0.1 V and the slave
* above 0.1 V, so that both hold at the crossing and no state races
* through.  Mode 3 stops the slave.
Bstop   stop    0 V = stub_mode > 2.5 ? 0.5 * (1 - tanh((time - stub_stop) / 1e-11)) : 1
Bpos    pos     0 V = 0.5 * (1 + tanh(v(ck) / 0.02))
Bmopen  mopen   0 V = 0.5 * (1 - tanh((v(ck) + 0.1) / 0.02))
Bsopen  sopen   0 V = 0.5 * (1 + tanh((v(ck) - 0.1) / 0.02)) * v(stop)

* Master and slave, each regenerating to about +1 or -1 while it holds.
* At the operating point the slave starts high and the master low.
Bmaster 0       master I = 1e-3 * (v(mopen) * tanh(-5 * v(slave))
+                         + (1 - v(mopen)) * tanh(5 * v(master)) - (time > 0 ? 0 : 0.5) - v(master))
Cmaster master  0 {stub_tau * 1e-3}
Bslave  0       slave I = 1e-3 * ((stub_mode > 0.5 && stub_mode < 1.5 ? tanh(v(ck) / 0.02)
+                         : v(sopen) * tanh(5 * v(master)) + (1 - v(sopen)) * tanh(5 * v(slave)))
+                         + (time > 0 ? 0 : 0.5) - v(slave))
Cslave  slave   0 {stub_tau * 1e-3}

* Slave state as a share of the way from QP low to QP high, the settled
* state counting as the whole way, delayed by stub_tdr and stub_tdf.  The
* later copy of the two sets the slower edge: both must be high for a
* later rise, either high for a later fall.
Bsettled settled 0 V = min(1, max(0, (v(slave) / 0.99 + 1) / 2))
Tdelayr settled 0 rising  0 Z0=50 TD={stub_tdr}
Rdelayr rising  0 50
Tdelayf settled 0 falling 0 Z0=50 TD={stub_tdf}
Rdelayf falling 0 50
Bpick   pick    0 V = stub_tdr >= stub_tdf ? min(v(rising), v(falling)) : max(v(rising), v(falling))
Bstate  state   0 V = min(1, max(0, v(pick)))

* Pattern of mode 2, position in the cycle in units of stub_base
Bplace  place   0 V = time / stub_base - stub_phase
+                     - stub_cycle * floor((time / stub_base - stub_phase) / stub_cycle)
Bshape  shape   0 V = min(1, max(0, v(place) / 0.05)) - min(1, max(0, (v(place) - stub_width) / 0.05))
+                     + (stub_split > 0 ? min(1, max(0, (v(place) - stub_split) / 0.05))
+                     - min(1, max(0, (v(place) - stub_split - stub_width) / 0.05)) : 0)

* Share of the way from QP low to QP high
Bshare  share   0 V = stub_mode > 1.5 && stub_mode < 2.5 ? (time > stub_stop ? 0 : v(shape)) : v(state)

* Levels below VDD in V
Bhigh   high    0 V = 1e-3 * (v(pos) * (10 + v(weight)) + (1 - v(pos)) * (30 + 2 * v(weight)))
Blow    low     0 V = 1e-3 * (v(pos) * (310 + 5 * v(weight)) + (1 - v(pos)) * (290 + 3 * v(weight))
+                     - stub_shrink)

* Outputs
BQP     QP      0 V = v(VDD) + stub_ripple * sin(2 * pi * 2e9 * time) - v(low)
+                     + (v(low) - v(high) - 0.5e-3 * stub_side) * v(share)
BQN     QN      0 V = v(VDD) + stub_ripple * sin(2 * pi * 2e9 * time) - v(low)
+                     + (v(low) - v(high) - 0.5e-3 * (1 - stub_side)) * (1 - v(share))

* Supply current
Bsupply VDD   VSS I = 1e-3 * (1.6 + 0.01 * v(weight) + 0.005 * (1 - v(pos)))

.ends

* Clock driver, a limiting stage of 800 mV with its high 45 mV below VDD,
* full from 100 mV of input, and 1.3 mA from its own VDD pin
.subckt cml_buf_x1 AP AN YP YN VDD VSS VBIAS
Blimit  limit   0 V = min(1, max(-1, (v(AP) - v(AN)) / 0.1))
BYP     YP      0 V = v(VDD) - 0.445 + 0.4 * v(limit)
BYN     YN      0 V = v(VDD) - 0.445 - 0.4 * v(limit)
Bsupply VDD   VSS I = 1.3e-3
.ends

* Bias cell, IREF into 8 kohm and the rail on it
.subckt cml_bias IREF VDD VSS VBIAS
Rreference IREF  VSS 8k
Rrail      IREF  VBIAS 1k
.ends
