=============
Design review
=============

The plan went through three rounds of design review. The first round (findings 1 to 8) covered the architecture as a whole. The second (findings 9 to 19) followed the misses of the first extracted cml_lat_x1 and covered the clock class, the clock driver and the latch's loads. The third (findings 20 to 33) followed the drawn divider's speed and covered the data class, the latch's sizing for speed, the clock driver's bandwidth and the tail density. Each finding gives the failing case, its severity, the fix taken in the plan and the test or run that covers it. Where nothing covers a finding yet, the row says so and names the key that stays open in signoff/pending until the cover is built and passes. Spec rows are run by ``signoff run signoff/vulpine.toml`` at the typical and slow corners and at -40, 27 and 125 C.

1 Findings
==========

The findings of the three review rounds and their cover are given below, numbered as in the review.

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
     - Two level classes. Clock, select and B inputs of tail-less cells are clock class, with a single-ended swing of 650 to 800 mV and the high within 60 mV of VDD, and are driven only by the clock drivers cml_buf_x1 and cml_buf_x2. A class check on every block netlist and a cml_buf_x1 before every divider of cml_div8 are planned and not built yet.
     - bench/decks/cml_lat_x1.sp drives the clock through cml_buf_x1 and at the class's extremes (650 and 800 mV, high at VDD and at VDD - 20 mV) and prints the off clock device's share (ck_off_share_pct). On the latch of the data class of 500 to 900 mV after extraction the off device keeps at most 11.7 percent of the current (typical 125 C) and row lat_hold is met at 59.1 mV or less (datasheet, section 3.3). Row div2_low is met through cml_buf_x1 and div2_high misses (pending: vulpine:spec:div2_high); the class check is not built yet (pending: plan:block:class_check, plan:cell:cml_div8).
   * - 2
     - cml_bias has no headroom at the slow corner. A diode at 0.3 mA/um needs 1.24 V, above the 1.08 V supply, and at 0.15 mA/um the tails copy 21 to 37 percent low. Halving the reference left the buffer swing inside the old band, so the bias fault was not caught.
     - high
     - Tail density of at most 0.1 mA/um, a headroom row for the IREF source (at least 190 mV), the tail copy judged inside cml_buf_x1, and a clock driver band of 650 to 800 mV, which a doubled tail leaves. The library first took 0.05 mA/um at L = 0.26 um with the reference's drain about 0.27 V below its gate. The speed study (finding 33) moved it to 0.025 mA/um at L = 0.5 um with the drain about 0.33 V below the gate, so that a tail at 0.25 to 0.4 V copies within -3.4 and +11.9 percent after extraction (datasheet, section 5.3).
     - bench/decks/cml_bias.sp, rows bias_headroom and current_cml_bias, met at both corners and three temperatures. The copy study bench/decks/cml_bias_copy.sp (``signoff sim``, no row) gives the tail copy and the plain-diode candidates. Row bias_copy on bench/decks/cml_buf_x1.sp, with the tails metered by bench/tail_meters.tcl, was met at -8.7 to +8.2 percent on the earlier bias, and on the present one misses at typical, where the drawn driver's first tail copies up to 17.8 percent high (pending: vulpine:spec:bias_copy). The fault bias_mirror_halved (tests/faults/bias_mirror_halved.patch) halves the reference and must fail spec:swing_cml_buf_x1; at schematic level it lifts the driver's swing to 839 to 975 mV.
   * - 3
     - A 250 mV input does not switch a data pair sized at the density of peak fT. About a fifth of the current stays on the off side, so each stage shrinks the swing further.
     - high
     - Data pairs are drawn wide enough that 250 mV moves 95 percent of the current at the slow corner. The density of peak fT sizes the clock devices only, and the clock drivers carry the larger clock-class swing.
     - Rows swing_cml_lat_x1 and voh_cml_lat_x1, with the latch's data inputs at 500 and 900 mV, and bench/sweep_ft.tcl for the density of peak fT. Row buf_input_share on bench/decks/cml_buf_x1.sp: a 500 mV input moves at least 99.97 percent of the driver's first tail after extraction. Row lat_drives_buf on bench/decks/cml_lat_x1_drives_buf.sp: cml_lat_x1 at its weakest condition (clock high 20 mV and data high 60 mV below VDD, 500 mV data) gives at least 555 mV to cml_buf_x1, which moves 99.78 to 99.80 percent of its first tail after extraction (datasheet, section 7.6).
   * - 4
     - Liberty arcs timed at the differential zero differ by about 35 percent from the single-ended re-simulation of the sign-off arcs check. An output of 255 mV never reaches a slew point 300 mV below VDD.
     - high
     - bench/char.tcl is to time every arc as the arcs check does, with the same thresholds and waveform. Thresholds are fixed in mV below VDD inside the smallest swing (row 18 gives their values). The differential delay is a datasheet figure only. bench/char.tcl is planned and not built yet.
     - The arcs check at both corners and a test that fails when an output misses the lower slew point. Not built yet (pending: plan:study:char, plan:view:liberty_typical, plan:view:liberty_slow).
   * - 5
     - Metal1 rails of 1.26 um carry 1.26 mA at the kit's 1 mA/um, against 3.0 mA for one divider. cml_div8 fed from its ends exceeds the limit 4.8 to 9.7 times.
     - high
     - Rails 2.52 um wide (1.26 um inside each row). Metal4 straps with via stacks in both blocks and the project's own rail check of every segment (2.52 mA) and via (0.4 mA), judged at the kit's 105 C condition, are planned and not built yet.
     - The rails are drawn 1.26 um inside every cell by layout/cml_frame.tcl. The rail check, its tests and its runs on cml_div8 and the routed block are not built yet (pending: plan:block:rail_check, plan:block:routed, plan:cell:cml_div8).
   * - 6
     - A bisection of the dividing range between 0.5 and 20 GHz has no passing point to start from. One sizing divided only from 2 to 4 GHz, and the first trial at 10.25 GHz failed.
     - medium
     - The search starts from twice the self-oscillation frequency, which must divide, runs a grid of rates in steps of the square root of 2 that must show one band, and bisects each edge in five steps, to 1.1 percent (bench/char.tcl). A divider with no self-oscillation frequency has no start unless -start states one.
     - tests/char.test: search-both-ends (the band of this finding, failing at 1 and 8 GHz, gives both edges), search-split-above and search-split-below (must fail), search-start-fails (must fail), search-orders (the grid scanned up and down gives the same edges), search-just-past-point and search-resolution, stub-split and stub-start-fails through the whole script, and sof-second-simulation and edge-second-simulation against a longer or finer transient. The drawn cml_div2_x1 has no self-oscillation frequency, so the search from twice it has no start (finding P4).
   * - 7
     - cml2cmos_x1 is a three-device stack. At the slow corner its data device was left in triode with 0.06 V, the first stage rested below the inverter trip and Y never crossed VDD/2 at 1 GHz.
     - medium
     - The PMOS load is sized for a source-gate voltage of at most 0.6 V at ss and 125 C, the inverter trip is matched to the first stage's resting level, and a trip-margin row is added.
     - Rows cmos_trip and cmos_duty. Not built yet (pending: plan:cell:cml2cmos_x1).
   * - 8
     - The CI budget summed to exactly 60 minutes, with no slack for a 2-core machine.
     - low
     - The plan's budget sums to 45 minutes, and every step's wall time is printed. The 45 minutes are planned figures. Whether the whole library fits them is known only once every cell, Liberty and bench is built.
     - .ci/run prints the wall time of each step and the total in every CI log.
   * - 9
     - A clock low at VDD - 450 to 600 mV does not turn the off clock device off, and rppd loads let the swing follow the corner. The extracted cml_lat_x1, with rppd loads and its clock at 450 and 600 mV, measured a swing of 240.1 to 665.1 mV against 250 to 500, a held high 92.2 to 140.4 mV below VDD at typical against 60, and the off clock device at 14.4 to 23.2 percent of the current at typical and 4.5 to 13.1 percent at slow (datasheet, section 3.3). Its current is set by the clock device at a gate voltage of VDD and falls 1.9 times from typical -40 C to slow 125 C. The off clock device adds its current in transparent states and takes it away in hold, so the largest and the smallest swing differ by about 2.8 times against the band's 2.0. Sizing rounds found that clock lengths of 0.18 to 0.35 um made the off share larger and that quads under 24 um lost their state at slow 125 C. No deck or record of those rounds was kept. At schematic level, a latch with PMOS loads clocked 700 mV below VDD held its hold droop at 4 to 42 mV over six corner and temperature points (600 mV gave up to 75 mV), and PMOS loads held the swing within 480 to 620 mV where rppd loads gave 290 to 730 mV.
     - high
     - A clock class of 650 to 800 mV with the high within 60 mV of VDD, and loads that track the corner in tail-less cells (sg13_lv_pmos with its gate on VSS, alone or beside an rppd). The clock drivers' band moves from 450 to 600 mV to 650 to 800 mV. The latch is redrawn with these loads.
     - Rows swing_cml_lat_x1, voh_cml_lat_x1 and lat_hold on bench/decks/cml_lat_x1.sp, which drives the clock through cml_bias and cml_buf_x1 and at the class's extremes. The latch is drawn with PMOS loads beside rppd at the sizing of the speed study (datasheet, sections 3.2 and 8). After extraction the swing is 554.8 to 865.2 mV, the VOH drop at most 50.9 mV and the hold drop at most 59.1 mV at both corners and three temperatures (datasheet, section 3.3). The logic check drives the clock 650 mV and the data 500 mV below VDD (architecture, section 6.3), and the latch's outputs meet the data class at both corners.
   * - 10
     - One pair cannot turn the data class into a large-swing clock. With its drains far below its inputs, the on device is in triode and the tail node drops to 0.2 to 0.4 V. A 250 mV input then left the off device 13 to 31 percent of the current, and the tail copied 0.70 to 0.87 of N x IREF.
     - high
     - Two DC-coupled stages with rppd loads. The first gives about 450 mV with its pair in saturation.
     - The DC window study bench/decks/cml_buf_x1_window.sp (datasheet, section 7.1) and rows swing_cml_buf_x1, bias_copy and buf_input_share on bench/decks/cml_buf_x1.sp, rerun on the drawn driver after extraction with the data class of 500 to 900 mV. On the present cml_bias, with the 500 mV input 60 mV below VDD, the second stage's off device keeps at most 0.42 percent of its tail (typical 125 C), the first tail moves at least 99.97 percent and the swing is 723.9 to 745.4 mV at both corners and three temperatures, but the first tail copies up to 17.1 percent high at typical (datasheet, section 7.4; pending: vulpine:spec:bias_copy). The speed study keeps two stages for the 500 mV input (finding 22).
   * - 11
     - A small clock swing bounds the clock device's density through the off share. With one clock device 30 mV above a diode's level and the other 450 mV lower, the off share at 125 C was 2.2 to 2.3 percent at 0.10 mA/um, 5.2 to 6.2 at 0.15 and 8.7 to 11 at 0.20.
     - high
     - A clock swing of 650 to 800 mV. The hold droop that the off share causes is bounded by lat_hold.
     - Row lat_hold on bench/decks/cml_lat_x1.sp at the class's extremes, met on the drawn latch after extraction with the off clock device at most 11.7 percent and the hold drop at most 59.1 mV (typical 125 C).
   * - 12
     - A node clamped by a diode that takes the difference of two mirrored currents misses its level. The tail carried 0.75 to 0.88 mA of 1.0 mA and the diode 0.32 to 0.45 mA instead of 0.2, so the node sat 104 to 231 mV above its target.
     - high
     - No clamped node. The clock class goes high to VDD.
     - None needed.
   * - 13
     - At 8 GHz a driver's levels fall short of their DC values. An ideal 1.0 mA current steer into rppd loads, loaded by two 11 um clock devices and 10 fF, gave its high 66 to 82 mV under the DC level at tt 27 C and ss 125 C.
     - medium
     - The driver's deck reports its swing, levels and crossing point at 8 GHz with the rated load beside the 1 GHz rows.
     - bench/decks/cml_buf_x1.sp at 8 GHz on the drawn driver after extraction, loaded with about half the rated clock-device gate. The levels fall far shorter than the case, and rows swing_cml_buf_x1 and voh_cml_buf_x1 would both miss at 8 GHz (datasheet, section 7.5). The driver's bandwidth at its 1.5 mA budget is the cause, and the shortfall stays open under plan:cell:cml_buf_x1. With this clock the drawn divider does not divide 8 GHz at slow 125 C (vulpine:spec:div2_high).
   * - 14
     - Class extremes for five tail-less cells do not fit the CI budget. Nine transients per condition make 270 for five cells at six conditions, about 46 minutes on one core.
     - medium
     - The extremes are folded into four worst-case runs per condition, and .ci/run prints each step's time.
     - .ci/run prints each step's time in every CI log, to be read again when the fifth tail-less cell lands. bench/decks/cml_lat_x1.sp folds the extremes into four ideal-clock runs beside the run clocked by cml_buf_x1; at schematic level the four give the worst of all 16 combinations at both corners and three temperatures, apart from an off share 0.0004 points lower at slow 125 C.
   * - 15
     - A second stage driven 450 mV below VDD cannot give a low under 400 mV with its high within 60 mV. No sizing of pair, tail and PMOS load met both at tt and ss at three temperatures. With rppd loads and a 650 mV drive, a 560 ohm second stage gave 702 to 901 mV with its high 0 to 59 mV down, and 620 ohm dropped the high 80 mV at tt 125 C, so the window is narrow.
     - high
     - The clock class is referred to VDD with a swing of 650 to 800 mV. The driver's work opens with a study of its DC window.
     - The DC window study (datasheet, section 7.1) found the window with a first stage of 470 to 521 mV. Rows swing_cml_buf_x1 and voh_cml_buf_x1 on the drawn driver after extraction, on the present cml_bias, met at 1 GHz at both corners and three temperatures (datasheet, section 7.4).
   * - 16
     - A ratioed second stage rises slower than it falls, so both clock phases sit low together. At ss 125 C and 8 GHz both phases were under 0.45 V for 4 to 16 percent of the time, the divider's current fell to 0.37 to 0.44 mA against 1.07 with a symmetric clock, and it did not divide.
     - high
     - rppd loads in both driver stages, for symmetric edges. The driver's deck reports its crossing point at 8 GHz.
     - bench/decks/cml_buf_x1.sp at 8 GHz on the drawn driver after extraction: both outputs cross 324 to 376 mV below VDD, within 18 mV of the middle of their levels and on its high side, so the phases are never low together. Row div2_high, which judges the divider with this clock, is pending (vulpine:spec:div2_high).
   * - 17
     - Row bias_copy fails by design on a tail that runs in triode. A second-stage tail pulled to 0.1 to 0.3 V carried 0.57 mA against 1.0 at ss 125 C.
     - medium
     - Both driver tails stay in saturation, and bias_copy reads both.
     - Row bias_copy reads both tails through the meters of bench/tail_meters.tcl. On the drawn driver and the earlier cml_bias the first tail copied -5.5 to +8.2 percent and the second -8.7 to +1.6 percent. On the present cml_bias, whose reference's drain sits lower for the speed study's driver, the first copies +5.5 to +17.8 percent and the second -1.3 to +10.8 percent, so the row misses at typical (pending: vulpine:spec:bias_copy). The driver the speed study chose copies within -9.3 and +7.8 percent at schematic level (datasheet, section 8.5).
   * - 18
     - The upper slew threshold lies inside the allowed drop of the output high. With slew taken at VDD - 50 mV and a voh limit of 60 mV, an output that settles 48 mV down crosses the threshold only along its slow tail, and one 55 mV down never does. cml_xor2_x1, whose off B device always loads one side of the quad, would pass its voh row and still have no rising slew.
     - medium
     - Both corner files set the upper slew threshold at VDD - 80 mV, the lower at VDD - 200 mV and the delay threshold at VDD - 125 mV, from the first Liberty run on.
     - Nothing yet, because no Liberty file exists. A tcltest case with an output that settles between the threshold and the voh limit, in the Liberty step, and the arcs check on both files are pending (plan:view:liberty_typical, plan:view:liberty_slow).
   * - 19
     - Latches inside the data-class band may not divide at 8 GHz at the slow corner. Of 140 latch sizings with PMOS loads and an ideal rail clock, none of the 8 that met the band and the droop limit divided at 8 GHz at ss 125 C. Loads one step wider lost the state, from the low small-signal resistance of a triode PMOS.
     - medium
     - The quad's small-signal gain with the chosen load is held above one with margin, a PMOS load may sit beside an rppd, and the latch's work opens with a study of the band against division at 8 GHz.
     - The latch study bench/lat_study.tcl at schematic level confirmed the case for the band of 250 to 500 mV: no sizing inside it divided at 8 GHz at ss 125 C, and the drawn ck3.5-d40-q40-p7-r5 kept a loop gain of at least 1.39. The data class then moved to 500 to 900 mV (finding 20). The speed study (datasheet, section 8) holds every candidate's loop gain above one at every corner; the chosen latch keeps at least 1.49, and with an ideal 650 mV clock its loaded divider divides 8 GHz at ss 125 C. Row div2_high stays open (pending: vulpine:spec:div2_high).
   * - 20
     - No sizing inside the data class of 250 to 500 mV divides faster than the drawn divider. Resized latches kept the band but failed at 1 GHz at slow 125 C, denser pairs never left the balanced state, and the largest DC swing over six conditions was 1.5 to 1.8 times the swing at slow 125 C.
     - high
     - The data class is 500 to 900 mV with its high within 60 mV of VDD.
     - The speed study (datasheet, section 8), whose latch grid judges the new class at every extreme: 235 of 1200 sizings meet every level row, and the chosen ck7.52-d9-q8-p4.5-r7 swings 567.8 to 878.7 mV at schematic level. Drawn at that sizing, cml_lat_x1 swings 554.8 to 865.2 mV and cml_div2_x1 606.3 to 847.3 mV after extraction, and rows swing_cml_lat_x1 and swing_cml_div2_x1 are met (datasheet, sections 3.3 and 9.3). Row div2_high after extraction misses with the present driver (pending: vulpine:spec:div2_high).
   * - 21
     - At a small swing only low-density pairs regenerate, so the output nodes carry wide devices for little current. With 0.5 V or less the tracking pair and quad needed about 0.03 mA/um for gain, and a larger swing took one design from 7 to 8 GHz at slow 125 C.
     - high
     - The data class of finding 20.
     - The speed study's chosen latch carries a tracking pair of 9 um and a quad of 8 um where the latch of the earlier class had 40 um each, with a loop gain of at least 1.49 at every condition, and its loaded divider divides up to 7.50 GHz at slow 125 C through its driver at schematic level (datasheet, sections 8.3 and 8.6).
   * - 22
     - The two-stage driver's first stage limits the clock at 8 GHz. The drawn driver delivered 139 mV there at slow 125 C, a resized two-stage driver at 3 mA gave 0.23 V, and a divider that divided 8 GHz with an ideal 0.7 V clock failed through it.
     - high
     - The driver's sizing studies its DC window and bandwidth together, and a 500 mV input allows one stage.
     - The speed study's driver runs (datasheet, sections 8.4 and 8.5). No one-stage driver of 6 to 24 um meets the clock class at 0.025 mA/um: its high falls 34 to 55 mV below VDD at typical 125 C. The chosen two-stage driver delivers 152 mV at 8 GHz at slow 125 C, and the chosen latch divides 8 GHz with an ideal 650 mV clock but not through it. Row div2_high stays open (pending: vulpine:spec:div2_high), and the driver's 8 GHz figures are in the datasheet (section 7.5 for the drawn driver).
   * - 23
     - PMOS loads alone turn a large-swing latch into ratioed logic. With a 4 um PMOS and no rppd each rising edge had about 0.5 mA at slow 125 C, the divider stopped at 3 GHz through its driver, and it lost its state in hold at typical with a 0.5 V clock.
     - medium
     - rppd loads with a PMOS beside them, no PMOS alone.
     - Every latch of the speed study has an rppd beside its PMOS, and its hold drop is judged at every condition (datasheet, section 8.3). Row lat_hold on the drawn latch after extraction, met at 59.1 mV or less (datasheet, section 3.3).
   * - 24
     - An AC-coupled clock at a constant-density level cannot hold a static state. A stopped clock leaves both clock devices at the bias level, and with 0.1 V of clock the latch lost its state against opposing data at all six conditions.
     - medium
     - Dropped. DC-coupled drivers only.
     - The logic check of signoff, which drives static levels into every clocked cell (cml_lat_x1 and cml_div2_x1 pass it), and the speed study's drivers, all DC-coupled.
   * - 25
     - A divider clocked directly by another divider slows the first. A second divider's clock gates on the first divider's outputs cut its edge at slow 125 C from about 7 to 8 GHz to under 4 GHz.
     - medium
     - cml_div8 keeps a clock driver before every divider.
     - Row div8_high of the demonstrator, not built yet (pending: plan:cell:cml_div8, vulpine:spec:div8_high). The speed study's divider carries a driver's input on each output (finding 31).
   * - 26
     - The clock class's 60 mV allowance on its high level moves a tail-less cell's current by 15 to 18 percent. This is finding P3.
     - high
     - The clock class's high within 20 mV of VDD (rows voh_cml_buf_x1 and voh_cml_buf_x2 at most 20 mV).
     - Row voh_cml_buf_x1, met after extraction at 1 GHz at 7.6 mV or less (datasheet, section 7.4). The speed study and the latch and divider benches judge every latch with the clock high at VDD and VDD - 20 mV (datasheet, sections 3.3 and 9.3).
   * - 27
     - A band of 500 to 800 mV is narrower than the starting latch's spread at the class extremes. The starting latch (clock 8, tracking 12, quad 8 um, rppd w 1 l 2.6 beside a 2 um PMOS) swung 863 to 874 mV transparent at typical and 492 to 493 mV holding at slow 125 C, a spread of 1.78 against the band's 1.60.
     - high
     - The data class is 500 to 900 mV, and the study measures every candidate at the folded extremes.
     - The speed study's levels mode at every extreme of both classes. The starting latch ck8-d12-q8-p2-r2.6 gives 492.3 to 883.4 mV there and misses the floor, VOH drop, hold drop and current; the chosen latch gives 567.8 to 878.7 mV (datasheet, section 8.3).
   * - 28
     - At the clock class's floor the starting latch droops past the hold limit: 64 to 66 mV at typical 125 C with a 650 mV clock whose high is 20 mV down.
     - high
     - None in the class. The study sizes the clock devices and quad to hold at 650 mV.
     - The speed study's hold drop at every extreme: 80.0 mV for the starting latch and 56.0 mV for the chosen one, both at typical 125 C (datasheet, section 8.3). Row lat_hold on the drawn latch after extraction, met at 59.1 mV, with 0.9 mV to spare (datasheet, section 3.3).
   * - 29
     - The starting latch exceeds its current budget at typical, 1.54 to 1.60 mA at -40 and 27 C against 1.5 mA, while drawing 0.90 to 0.99 mA at slow 125 C.
     - medium
     - The budgets stay. The study sizes within them at their worst condition and shows the rate that this current buys at slow 125 C.
     - The speed study: the chosen latch draws 1.448 mA at typical -40 C and 0.832 mA at slow 125 C, its divider 1.70 to 1.73 mA at slow 125 C at 6 to 8 GHz, and the chosen driver at most 1.388 mA (datasheet, sections 8.3, 8.5 and 8.6). Rows current_cml_lat_x1 and current_cml_div2_x1 after extraction, met at 1.421 and 2.722 mA or less (datasheet, sections 3.3 and 9.3), and current_cml_buf_x1 on the driver that is to be redrawn.
   * - 30
     - A one-stage driver's tail copies low at slow unless its pair is very wide. With a 1.4 mA tail, pairs of 12 to 32 um copied 15 to 32 percent low at slow 125 C, and only 64 um kept within 10 percent. Halving the reference still moved the swing out of the band.
     - high
     - cml_bias holds its reference's drain at the tails' working drain voltage, set by the driver study.
     - The speed study's copy runs and driver grids (datasheet, section 8.4): one-stage drivers of 6 to 16 um copy 12 to 45 percent low at slow, and cml_bias now holds its reference's drain about 0.33 V below its gate at 0.025 mA/um (section 6). Rows bias_headroom, met after extraction at 426.5 mV or more, and bias_copy, which misses on the drawn driver at typical (pending: vulpine:spec:bias_copy). The fault bias_mirror_halved must still fail spec:swing_cml_buf_x1.
   * - 31
     - A wide driver input loads the divider that drives it. A 64 um pair is more than five times the load that cut a divider from about 7 to 8 GHz to under 4 GHz.
     - high
     - The study's divider carries a clock driver's input on each output, and the driver is sized with it.
     - The speed study's divider runs: the starting latch of finding 32 divides 8 GHz at slow 125 C with an ideal clock unloaded (310.4 mV) and fails with the chosen driver's 8 um input on its outputs (206.9 mV), and the chosen driver's first pair is 8 um (datasheet, section 8.6). Row div8_high, not built yet (pending: vulpine:spec:div8_high).
   * - 32
     - Within the budgets the divider does not reach 8 GHz at slow 125 C once it drives the next stage. The better sizing of the plan's checks divided up to 6.0 GHz there through its two-stage driver, and 8 GHz unloaded with an ideal clock.
     - high
     - The budgets stay, div2_high stays open at its measured rate unless the study does better, and the datasheet states the divider's rated load.
     - The speed study reproduces the case (6 GHz divides, 7 GHz fails through the review's driver) and its chosen set divides up to 7.50 GHz at slow 125 C and 10.31 GHz at typical 27 C at schematic level, after a calibration that reads the drawn divider 9.3 percent slow (datasheet, sections 8.2 and 8.6). Row div2_high stays open (pending: vulpine:spec:div2_high).
   * - 33
     - The clock class and the copy row fix the driver's shape and its bandwidth. At 0.05 mA/um the output pair runs near 0.05 mA/um in triode, the small-signal bandwidth was 1.3 to 1.6 GHz and the clock at the divider at 8 GHz 150 to 170 mV, and doubling the current did not help.
     - high
     - The study tries a lower tail density, so that a narrower pair's tail still copies.
     - The speed study's driver grids at six biases (datasheet, section 8.4): at 0.05 mA/um 74 of 324 drivers meet the DC rows and the best divides 7 GHz with 264.2 mV; at 0.025 mA/um and L = 0.5 um 137 of 324 do with pairs down to 8 and 16 um, and the best gives 313.6 mV. The library takes that density. The clock at the divider at 8 GHz stays near 150 mV, so the driver's bandwidth still limits div2_high (pending: vulpine:spec:div2_high).

2 Findings of the project's runs
================================

The benches of cml_lat_x1, cml_buf_x1 and cml_div2_x1 gave the five further findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A latch holding against opposing data keeps far less swing than its settled agreeing states show. The quad pulls one output down, the off branch of the data pair pulls the other, and about 160 mV can remain while the swing row, measured in agreeing states only, still passes.
     - high
     - Swing is measured over every settled state, hold against opposing data included, as the lowest high minus the highest low. The largest swing is printed as a second swing_mv value, so the row also checks it against the band's top. The same rule applies to the benches of every tail-less cell.
     - Rows swing_cml_lat_x1 on bench/decks/cml_lat_x1.sp and swing_cml_div2_x1 on bench/decks/cml_div2_x1.sp, where every hold is against opposing data. The benches of cml_dff_x1, cml_mux2_x1 and cml_xor2_x1 are not built yet (pending: plan:cell:cml_dff_x1, plan:cell:cml_mux2_x1, plan:cell:cml_xor2_x1).
   * - P2
     - The latch rows do not fix the clock level. With the earlier class, a latch that held its high with a 600 mV clock could fail with a 455 mV clock from a buffer that passed its own row, because the off clock device then conducted about twice as much.
     - high
     - The spec benches of the tail-less cells drive their clock-class inputs at the class's extremes, each with its high at VDD and at VDD - 20 mV, and the data inputs at 500 and 900 mV with their high at VDD and at VDD - 60 mV, and report the worst value.
     - bench/decks/cml_lat_x1.sp drives the clock at 650 and 800 mV with the two high levels in four worst-case runs, beside a run clocked by cml_buf_x1, and prints the on clock device's density (ck_density_ma_um) from that run; bench/decks/cml_div2_x1.sp drives its ideal clock at 650 mV with both high levels. The benches of cml_dff_x1, cml_mux2_x1 and cml_xor2_x1 are not built yet (pending: as in row P1).
   * - P3
     - The clock class lets the clock high sit 60 mV below VDD, and the tail-less latch's current follows that high. On the redrawn latch after extraction at the slow corner, a clock high 60 mV down cut the current by 15 to 18 percent and the smallest swing by 24 to 29 percent, to 198.9 mV at -40 C, while the largest swing at typical 27 C is 441.7 mV. Their ratio of 2.22 exceeds the data band's 2.0, so no load value meets both ends. With the clock from cml_buf_x1, whose high stays within 0.9 mV of VDD at the latch, the smallest swing is 265.0 mV.
     - high
     - Taken into the plan as finding 26: the clock class's high within 20 mV of VDD, with the data class moved to 500 to 900 mV (finding 20). The latch is redrawn at the sizing of the speed study.
     - Runs 1 and 4 of bench/decks/cml_lat_x1.sp now drive the clock high 20 mV below VDD, and row swing_cml_lat_x1 is met on the redrawn latch after extraction (datasheet, section 3.3).
   * - P4
     - The divider of the earlier data class does not self-oscillate with both clock inputs held at the clock class's mid level (VDD - 0.3625 V). Its free run settles with QP equal to QN on the schematic at both corners and -40, 27 and 125 C, and after extraction at slow 125 C and typical 27 C, so the range search has no start at twice its self-oscillation frequency. At schematic level it free-runs at 1.5 to 2.3 GHz at typical 27 C only with both clock inputs at VDD - 0.25 V or above, and at slow 125 C at VDD - 0.15 V.
     - medium
     - None in the plan. ``tclsh bench/char.tcl cml_div2_x1`` prints the divider's figures and the miss and exits 1, and the range is searched from a start stated with -start (datasheet, section 9.4).
     - tests/char.test: stub-settled, stub-settled-start, stub-settled-count and stub-settled-two-counted. The run without -start is listed in signoff/pending (plan:study:char).
   * - P5
     - The 8 GHz figures of cml_buf_x1 and cml_div2_x1 came from lighter loads than rated: half the divider's clock-device gate, and unloaded outputs.
     - medium
     - The datasheet states each bench's load.
     - Datasheet, sections 7.4, 7.5 and 9.3.
