=============
Design review
=============

The table below lists the failing cases found in the design review of the architecture (rows 1 to 8), in a second review of the plan (rows 9 to 11) and in the sizing of cml_lat_x1 (row 12). Each row gives the case, its severity, the fix taken and the test or run that covers it. A run that is not built yet is named as such, and the item stays on the pending list (signoff/pending) under the key given until it is built and passes. Spec rows are run by ``signoff run signoff/vulpine.toml`` at the typical and slow corners and at -40, 27 and 125 C.

1 Findings
==========

The findings and their cover are given below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With one level standard, the bottom pair of a tail-less cell is never switched off. At a 250 mV clock the off clock device of a latch carried about half the on current at both corners, the output high sat 61 to 95 mV below VDD, and a divider ran free at 2.0 to 2.5 GHz for a 1 GHz input.
     - high
     - Two level classes. Clock, select and B inputs of tail-less cells are clock class (450 to 600 mV) and are driven only by the tailed buffers. A class check runs on every block netlist, and cml_div8 has a cml_buf_x1 before every divider.
     - Row lat_hold on bench/decks/cml_lat_x1.sp, which also prints the off clock device's share (ck_off_share_pct) at every corner. The divider rows div2_low and div2_high through cml_buf_x1 and the class check are not built yet (pending: plan:cell:cml_div2_x1, plan:cell:cml_buf_x1, plan:block:class_check).
   * - 2
     - cml_bias has no headroom at the slow corner. A diode at 0.3 mA/um needs 1.24 V, above the 1.08 V supply, and at 0.15 mA/um the tails copy 21 to 37 percent low. Halving the reference left the buffer swing inside the old band, so the bias fault was not caught.
     - high
     - Tail density of at most 0.1 mA/um, a headroom row for the IREF source (at least 190 mV), the tail copy judged inside cml_buf_x1, and the buffer band raised to 450 to 600 mV so that a doubled tail leaves it.
     - Rows bias_headroom and bias_copy and the bias fault failing spec:swing_cml_buf_x1. Not built yet (pending: plan:cell:cml_bias, plan:cell:cml_buf_x1, plan:study:bias_density, plan:fault:bias_mirror_halved).
   * - 3
     - A 250 mV input does not switch a data pair sized at the density of peak fT. About a fifth of the current stays on the off side, so each stage shrinks the swing further.
     - high
     - Data pairs are drawn wide enough that 250 mV moves 95 percent of the current at the slow corner. The density of peak fT sizes the clock devices only, and the buffers carry the larger clock-class swing.
     - Rows swing_cml_lat_x1 and voh_cml_lat_x1, with the latch's data inputs at 250 and 500 mV. The fT sweep and a bench in which one library cell drives another at the floor of the band are not built yet (pending: plan:study:ft_sweep, plan:cell:cml_buf_x1).
   * - 4
     - Liberty arcs timed at the differential zero differ by about 35 percent from the single-ended re-simulation of the sign-off arcs check. An output of 255 mV never reaches a slew point 300 mV below VDD.
     - high
     - bench/char.tcl times every arc as the arcs check does, with the same thresholds and waveform. Thresholds are fixed in mV below VDD inside the smallest swing (row 11 gives their values). The differential delay is a datasheet figure only.
     - The arcs check at both corners and a test that fails when an output misses the lower slew point. Not built yet (pending: plan:study:char, plan:view:liberty_typical, plan:view:liberty_slow).
   * - 5
     - Metal1 rails of 1.26 um carry 1.26 mA at the kit's 1 mA/um, against 3.0 mA for one divider. cml_div8 fed from its ends exceeds the limit 4.8 to 9.7 times.
     - high
     - Rails 2.52 um wide (1.26 um inside each row), Metal4 straps with via stacks in both blocks, and the project's own rail check of every segment (2.52 mA) and via (0.4 mA), judged at the kit's 105 C condition.
     - The rails are drawn 1.26 um inside every cell by layout/cml_frame.tcl. The rail check, its tests and its runs on cml_div8 and the routed block are not built yet (pending: plan:block:rail_check, plan:block:routed, plan:cell:cml_div8).
   * - 6
     - A bisection of the dividing range between 0.5 and 20 GHz has no passing point to start from. One sizing divided only from 2 to 4 GHz, and the first trial at 10.25 GHz failed.
     - medium
     - The search starts from twice the self-oscillation frequency, which must divide. A coarse grid must show one band, and each edge is then bisected.
     - Range search tests on a band that fails at both ends and on a split band, which must fail. Not built yet (pending: plan:study:char).
   * - 7
     - cml2cmos_x1 is a three-device stack. At the slow corner its data device was left in triode with 0.06 V, the first stage rested below the inverter trip and Y never crossed VDD/2 at 1 GHz.
     - medium
     - The PMOS load is sized for a source-gate voltage of at most 0.6 V at ss and 125 C, the inverter trip is matched to the first stage's resting level, and a trip-margin row is added.
     - Rows cmos_trip and cmos_duty. Not built yet (pending: plan:cell:cml2cmos_x1).
   * - 8
     - The CI budget summed to exactly 60 minutes, with no slack for a 2-core machine.
     - low
     - The budget sums to 45 minutes and every step's wall time is printed.
     - .ci/run prints the wall time of each step and the total in every CI log.
   * - 9
     - A latch holding against opposing data keeps far less swing than its settled agreeing states show. The quad pulls one output down, the off branch of the data pair pulls the other, and about 160 mV can remain while the swing row, measured in agreeing states only, still passes.
     - high
     - Swing is measured over every settled state, hold against opposing data included, as the lowest high minus the highest low. The largest swing is printed as a second swing_mv value, so the row also checks it against 500 mV. The same rule applies to the benches of every tail-less cell.
     - Row swing_cml_lat_x1 on bench/decks/cml_lat_x1.sp. The benches of cml_div2_x1, cml_dff_x1, cml_mux2_x1 and cml_xor2_x1 are not built yet (pending: plan:cell:cml_div2_x1, plan:cell:cml_dff_x1, plan:cell:cml_mux2_x1, plan:cell:cml_xor2_x1).
   * - 10
     - The latch rows do not fix the clock level. A latch that holds its high with a 600 mV clock can fail with a 455 mV clock from a buffer that passes its own row, because the off clock device then conducts about twice as much.
     - high
     - The spec benches of the tail-less cells drive their clock-class inputs at 450 and 600 mV swing, each with its high at VDD and at VDD - 60 mV, and report the worst value. The latch bench also drives its data inputs at 250 and 500 mV with the same two high levels.
     - Rows swing_cml_lat_x1, voh_cml_lat_x1, current_cml_lat_x1 and lat_hold on bench/decks/cml_lat_x1.sp, which also prints the on clock device's density (ck_density_ma_um). The benches of cml_div2_x1, cml_dff_x1, cml_mux2_x1 and cml_xor2_x1 are not built yet (pending: as in row 9).
   * - 11
     - A legal output high of VDD - 60 mV never reaches an upper slew threshold at VDD - 50 mV. cml_xor2_x1, whose off B device always loads one side of the quad, would pass its voh row and still have no rising slew.
     - medium
     - Both corner files set the upper slew threshold at VDD - 80 mV, the lower at VDD - 200 mV and the delay threshold at VDD - 125 mV, from the first Liberty run on.
     - The arcs check on both Liberty files. Not built yet (pending: plan:view:liberty_typical, plan:view:liberty_slow).
   * - 12
     - The tail-less latch cannot hold the data-class levels over both corners and -40 to 125 C. Its current is set by the clock device at a gate voltage of VDD and falls 1.9 times from typical -40 C to slow 125 C. The off clock device, with its gate at VDD - 450 mV, keeps 14 to 23 percent of the current at typical and 4 to 13 percent at slow. The smallest swing (hold against opposing data) and the largest swing (transparent) therefore differ by about 2.8 times against the band's 2.0, and at typical the held high output droops 93 to 140 mV. Clock lengths of 0.18 to 0.35 um made the off share larger, and quads under 24 um lost their state at slow 125 C.
     - high
     - None within the plan. The sizing keeps the latch holding its state at every corner and temperature and leaves the swing, voh and lat_hold rows missed at typical and the smallest swing missed at slow 125 C. A tail under the clock pair, or a clock level that tracks the corner, would remove the spread, and both change the plan.
     - Rows swing_cml_lat_x1, voh_cml_lat_x1 and lat_hold on bench/decks/cml_lat_x1.sp, and the logic check's hold states. The misses stay on the pending list with their measured values (vulpine:spec:swing_cml_lat_x1, vulpine:spec:voh_cml_lat_x1, vulpine:spec:lat_hold).
