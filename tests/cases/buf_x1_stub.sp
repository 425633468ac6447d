* ----------------------------------------------------------------------
* buf_x1_stub.sp
* Behavioural clock driver with known levels and currents
* ----------------------------------------------------------------------

* The wrapper deck sets these parameters
*   stub_order    1 puts the largest weight at condition 0, -1 at condition 3
*   stub_side     1 puts the extra drops on YP, 0 on YN
*   stub_t1 stub_c1 stub_s1   first tail error in percent, t (q + 1) + c + s
*   stub_t2 stub_c2 stub_s2   second tail error in percent, the same way
*   stub_tdp stub_tdn   delay of the YP and YN paths in s
*   stub_vos      input offset in V
*   stub_drift    slope added to YP and YN in V/s
*   stub_wobble   amplitude of a 2 ns sine added to YP and YN in V
*   stub_load     first-stage load in ohm
*
* The input levels give u = 2 VDD - AP - AN = 2 ddrop + dsw, constant
* through the edges, and w = 8 u - 4, which is 0, 0.96, 3.2 and 4.16 for
* the bench's conditions 0 to 3.  The weight is q = 2.08 + stub_order
* (2.08 - w).  Output levels below VDD in mV are
*   high   10 + 2q, 0.5 more on the side output
*   low   700 + 30q, 0.8 more on the side output
* The first tail carries 0.5 mA (1 + e1/100) and the second 0.8 mA
* (1 + e2/100), where s counts with +1 while AP is high and -1 while AN
* is high, in proportion to YP's path (fp) through the edges.  The first
* tail's share on its on side is 96 + 0.5q percent.  Each output moves
* linearly between its levels while its delayed input difference runs from
* stub_vos - 0.2 V to stub_vos + 0.2 V.

.subckt cml_buf_x1 AP AN YP YN VDD VSS VBIAS

* Condition weight
Bweight weight 0 V = 2.08 + stub_order * (2.08 - (8 * (2 * v(VDD) - v(AP) - v(AN)) - 4))

* Delayed input difference, one matched line for each output
Bdiff   diff   0 V = v(AP) - v(AN)
Tdelayp diff   0 diffp 0 Z0=50 TD={stub_tdp}
Rdelayp diffp  0 50
Tdelayn diff   0 diffn 0 Z0=50 TD={stub_tdn}
Rdelayn diffn  0 50
Bfp     fp     0 V = min(1, max(0, (v(diffp) - stub_vos + 0.2) / 0.4))
Bfn     fn     0 V = min(1, max(0, (v(diffn) - stub_vos + 0.2) / 0.4))

* Outputs
Bhighp  highp  0 V = v(VDD) - 1e-3 * (10 + 2 * v(weight) + 0.5 * stub_side)
Blowp   lowp   0 V = v(VDD) - 1e-3 * (700 + 30 * v(weight) + 0.8 * stub_side)
Bhighn  highn  0 V = v(VDD) - 1e-3 * (10 + 2 * v(weight) + 0.5 * (1 - stub_side))
Blown   lown   0 V = v(VDD) - 1e-3 * (700 + 30 * v(weight) + 0.8 * (1 - stub_side))
Bmove   move   0 V = stub_drift * time + stub_wobble * sin(pi * time / 1e-9)
BYP     YP     0 V = v(lowp) + (v(highp) - v(lowp)) * v(fp) + v(move)
BYN     YN     0 V = v(highn) - (v(highn) - v(lown)) * v(fn) + v(move)

* Tail currents and first-stage levels
Bstate  state  0 V = 2 * v(fp) - 1
Bi1     i1     0 V = 0.5e-3 * (1 + (stub_t1 * (v(weight) + 1) + stub_c1 + stub_s1 * v(state)) / 100)
Bi2     i2     0 V = 0.8e-3 * (1 + (stub_t2 * (v(weight) + 1) + stub_c2 + stub_s2 * v(state)) / 100)
Bshare  share  0 V = (96 + 0.5 * v(weight)) / 100
BS1N    S1N    0 V = v(VDD) - stub_load * v(i1)
+                    * (v(share) * v(fp) + (1 - v(share)) * (1 - v(fp)))
BS1P    S1P    0 V = v(VDD) - stub_load * v(i1)
+                    * ((1 - v(share)) * v(fp) + v(share) * (1 - v(fp)))

* Supply current
Bsupply VDD    VSS I = v(i1) + v(i2)

.ends
