=====================
vulpine-cml datasheet
=====================

vulpine-cml cells are current-mode logic cells for IHP SG13G2 on the CmlSite row (doc/cell_architecture.rst). This edition covers cml_tap, cml_lat_x1, cml_bias, cml_buf_x1 and cml_div2_x1, the device densities that size the library (section 5) and the speed study that sizes the latch, the divider and the clock driver together for the data class of 500 to 900 mV (section 8). cml_lat_x1 and cml_div2_x1 are drawn at the sizing that the study chose and meet their level and current rows after extraction (sections 3.3 and 9.3), and cml_buf_x1 is to be redrawn from the study. Unless a figure says otherwise, it was measured with ngspice on the netlist that ``signoff extract`` writes, with R and C of the wiring, and names the command that made it. The commands are run from the repository's root after ``make``.

1 Operating conditions
======================

The library is specified at the two corners below, each at -40, 27 and 125 C.

=========  =======  =======  ===========  ==========
Corner     Process  VDD      Temperature  res, cap
=========  =======  =======  ===========  ==========
typical    tt       1.20 V   27 C         typical
slow       ss       1.08 V   125 C        wcs, wcs
=========  =======  =======  ===========  ==========

2 cml_tap
=========

cml_tap ends every row. It ties the substrate to VSS through its ptap1 strip and the n-well band to VDD through an n+ tie, and it carries both rails and the bias rail. It contains no device and no logic.

=============  ===================
Item           Value
=============  ===================
Size           1.44 x 11.34 um
Area           16.33 um2 (signoff)
Ports          VDD, VSS, VBIAS
=============  ===================

3 cml_lat_x1
============

3.1 Function
------------

cml_lat_x1 is a tail-less CML D latch, a 2-MOSFET stack with no current source. It follows Towards a sub-2.5V, 100-Gb/s Serial Transceiver, slide 2-MOSFET stack topologies, which removes the current source because the devices need a drain-source voltage above 0.5 V at 40 Gb/s and more. The tracking pair (DP, DN) and the cross-coupled quad sit on the clock pair, whose sources go straight to VSS. Each output is loaded by a sg13_lv_pmos with its gate on VSS beside an rppd, so the load resistance follows the corner together with the NMOS current (section 8). QP follows DP while CKP is above CKN and holds while CKP is below CKN. QN is the complement of QP.

The ports are listed below.

=====  ======  =====  ======================================
Pin    Dir     Class  Function
=====  ======  =====  ======================================
DP     in      data   data, true
DN     in      data   data, complement
CKP    in      clock  clock, transparent while high
CKN    in      clock  clock, complement
QP     out     data   output, true
QN     out     data   output, complement
VDD    supply         1.2 V supply
VSS    supply         ground
VBIAS  inout          bias rail, passes through unconnected
=====  ======  =====  ======================================

3.2 Devices
-----------

The devices are sized as below (cdl/cml_lat_x1.cdl), as the speed study chose them for the data class of 500 to 900 mV (sections 8.3 and 8.7). Every transistor has L = 0.13 um, and each NMOS pair is drawn as one merged diffusion with a common source.

=========================  ============  =======  =========  =================================
Device                     Finger width  Fingers  Total W    Note
=========================  ============  =======  =========  =================================
Clock pair MCKP, MCKN      0.94 um       8        7.52 um    sources on VSS
Tracking pair MDP, MDN     1.0 um        9        9 um       sources on SD
Quad MQP, MQN              1.0 um        8        8 um       sources on SQ
PMOS loads LP, LN          0.9 um        5        4.5 um     gate on VSS, source and body on VDD
Resistor loads RP, RN      1.0 um        1        l 7.0 um   rppd, straight body, b = 0
=========================  ============  =======  =========  =================================

The cell is 21.60 x 11.34 um (244.94 um2, figure cml_lat_x1.area_um2 of ``signoff run signoff/vulpine.toml``), two thirds of the width of the latch of the earlier class. The NMOS devices lie below the n-well band of the row frame, the tracking pair and the quad just under it with the output buses right above them, so that each output node stays short. The loads lie in the band with the cell's own n-well ties under the VDD rail. Each resistor is one straight piece on the well, so its body terminal is VDD. The five-finger PMOS row lies under the VDD rail over the pin gap, its gates tied to VSS through a Metal1 strap down the right edge, which keeps the VSS pin on Metal1 in the LEF. The clock pair is lifted off the VSS rail with its sources strapped down to it, and the clock pins lie past its right end, the data and output pins in the gap between the tracking pair and the quad. Magic extracts 13.9 fF of wiring on QP and 16.6 fF on QN, against 33.0 and 34.3 fF on the latch of the earlier class.

The clock devices have eight fingers of 0.94 um. ``signoff sim signoff/vulpine.toml cml_lat_x1_fingers --schematic --corner typical`` (bench/decks/cml_lat_x1_fingers.sp) sets the schematic transparent with 500 mV data at 27 C beside a copy whose clock devices have four fingers of 1.88 um at the same total width, and gives 1.430 against 1.458 mA (1.9 percent less) and 828.7 against 841.5 mV of swing, so the narrow fingers cost little current at this width.

3.3 Levels and current
----------------------

The figures below come from ``signoff sim signoff/vulpine.toml cml_lat_x1 --corner typical --at temp=-40,27,125`` and ``--corner slow``, which run bench/decks/cml_lat_x1.sp on the extracted cell, and the same with ``--schematic`` on cdl/cml_lat_x1.cdl. The bench makes five runs at each condition. In the first the clock comes from cml_buf_x1 with cml_bias, as the library is used, and the data swings 500 mV with its high 60 mV below VDD. The other four drive an ideal clock and data at the extremes of the clock class (high at VDD or VDD - 20 mV, swing 650 or 800 mV) and of the data class (high at VDD or VDD - 60 mV, swing 500 or 900 mV), in the four combinations that give the worst of each figure. On the schematic the four runs give the same worst swing, VOH drop, hold drop and current as the speed study's sweep of all 16 combinations (section 8.3) at both corners and three temperatures, to 0.1 mV and 0.001 mA. Swing is the lowest settled high minus the highest settled low of each run, over transparent states and hold against agreeing and opposing data, and both the smallest and the largest swing are given. The schematic's figures are those of the speed study's chosen latch.

=======  =====  ===============  ===============  ===============  ===============  ===============  =========  =======
Corner   Temp   Swing,           Swing,           VOH drop,        Hold drop,       IDD,             Off share  Density
                extracted        schematic        ext. (sch.)      ext. (sch.)      ext. (sch.)
=======  =====  ===============  ===============  ===============  ===============  ===============  =========  =======
typical  -40 C  757.8-857.1 mV   776.0-872.6 mV   19.1 (19.3) mV   15.5 (14.6) mV   1.421 (1.448)    3.5 %      0.177
typical  27 C   755.6-865.2 mV   771.0-878.7 mV   32.3 (32.4) mV   28.6 (27.2) mV   1.405 (1.430)    6.0 %      0.170
typical  125 C  642.3-837.6 mV   661.0-848.5 mV   50.9 (50.4) mV   59.1 (56.0) mV   1.382 (1.404)    11.7 %     0.158
slow     -40 C  554.8-700.2 mV   567.8-709.2 mV   0.5 (0.4) mV     0.3 (0.1) mV     0.847 (0.860)    0.1 %      0.108
slow     27 C   595.6-717.8 mV   607.9-726.6 mV   2.0 (2.0) mV     1.1 (1.0) mV     0.840 (0.852)    0.3 %      0.108
slow     125 C  569.4-682.6 mV   578.7-689.3 mV   7.8 (7.7) mV     7.2 (6.7) mV     0.821 (0.832)    1.9 %      0.103
=======  =====  ===============  ===============  ===============  ===============  ===============  =========  =======

The limits are 500 to 900 mV of swing, at most 60 mV of VOH drop and of hold VOH drop, and at most 1.5 mA of supply current (mA in the table), the latch's own, and every figure is met at both corners and three temperatures. The hold drop has the least margin, 0.9 mV at typical 125 C, where the off clock device carries 11.7 percent of the current. Off share is that device's share of the latch current in hold against opposing data, and density is the on clock device's current per um of width in mA/um in the run clocked by cml_buf_x1, both after extraction. Extraction lowers the current by 1.3 to 1.8 percent and the swing by 1 to 3 percent, and raises the hold drop by 3.1 mV at typical 125 C. With the clock from cml_buf_x1, whose high stays within 2.5 mV of VDD at the latch, the least swing at slow is 575.1, 613.3 and 584.3 mV at -40, 27 and 125 C.

The bench cannot probe the extracted devices, so it takes the off share from the two output drops. Each drop is applied to a replica of one output load in the bench (the PMOS and the resistor, sized as in the schematic), and the share is the high output's load current over the sum of both. A ratio of the drops alone would read low, because the PMOS conducts most at a small drop. tests/lat_figures.test checks the off share and the density against the clock devices' currents measured directly on the schematic.

4 Headroom study of cml_lat_x1
==============================

The 2-MOSFET stack was checked at the slow corner (ss, 1.08 V) at -40 and 125 C on the extracted netlist with ``signoff sim signoff/vulpine.toml cml_lat_x1_headroom --corner slow --at temp=-40,125``, which runs bench/decks/cml_lat_x1_headroom.sp. The nominal case drives a 650 mV clock and 500 mV data, both high at VDD. The worst case keeps that clock and drives 900 mV data with its high 60 mV below VDD, which of the class extremes with the 650 mV clock left the clock device the least saturation margin on the schematic at 125 C. The saturation margin is the drain-source voltage minus the model's saturation voltage (vdss of PSP), read from a one-finger replica of each on device biased at the voltages of the settled state. The table gives the DC values in mV for the settled transparent state (D = 1) and for hold against opposing data, each held 12 ns, and the worst case while transparent.

========================================  ===========  ======  ===========  ======  =================
Device                                    -40 C        -40 C   125 C        125 C   125 C transparent
                                          transparent  hold    transparent  hold    worst
========================================  ===========  ======  ===========  ======  =================
MCKP, drain-source                        129          593     152          591     135
MCKN, drain-source                        384          122     399          141     464
MDP, drain-source                         256          -168    255          -137    343
MDN, drain-source                         950          487     920          482     945
MQP, drain-source                         695          958     673          931     616
MQN, drain-source                         0            303     7            313     14
LP, source-drain (QP below VDD)           1            0       8            7       0
LN, source-drain (QN below VDD)           695          655     673          626     602
On clock device, gate-source              1080         1080    1080         1080    1080
On tracking or quad device, gate-source   951          958     928          931     885
On clock device, saturation margin        -245         -252    -273         -283    -290
On tracking or quad device, margin        -52          -8      -95          -40     12
========================================  ===========  ======  ===========  ======  =================

In the transparent state the on devices are MCKP and MDP, and in hold MCKN and MQN. Each on clock device runs deep in triode, 245 to 290 mV below its saturation voltage, as a switch. The on tracking device runs 52 to 95 mV into triode while transparent with 500 mV data and 12 mV inside saturation with 900 mV data, and the on quad device 8 to 40 mV into triode in hold. Every on device keeps at least 122 mV across it, and a negative drain-source voltage is that of an off tracking device whose common source sits above its drain. The PMOS loads work in triode at the high output. The large swing of the data class puts the output low near 0.4 V at the slow corner, so the stack runs in triode by design (architecture, section 3.1), and the latch's levels (section 3.3) show that it still holds its state at every condition.

The quad's small-signal gain with its load, around the broken loop in hold at 1 MHz, cannot be measured on the extracted netlist, which cannot be cut open. On the schematic of the drawn sizing the speed study gives it at both corners (section 8.3): 1.79, 1.76 and 1.53 at typical -40, 27 and 125 C, and 1.69, 1.69 and 1.49 at slow.

5 Device densities
==================

5.1 fT against current density
------------------------------

The transit frequency of one sg13_lv_nmos finger (W = 1.0 um, L = 0.13 um) was swept against gate voltage at VDS = 0.6 V with ``tclsh bench/sweep_ft.tcl -corner tt -temp 27`` and ``-corner ss -temp 125``. The bench takes gm and Cgg from an AC point at 100 MHz. Selected points are given below.

=======  ===================  ==========  ===================  ==========
VGS      ID/W, typical 27 C   fT          ID/W, slow 125 C     fT
=======  ===================  ==========  ===================  ==========
0.60 V   0.018 mA/um          18.9 GHz    0.017 mA/um          16.5 GHz
0.70 V   0.045 mA/um          31.9 GHz    0.038 mA/um          26.2 GHz
0.80 V   0.086 mA/um          44.4 GHz    0.069 mA/um          34.5 GHz
0.90 V   0.141 mA/um          53.9 GHz    0.109 mA/um          40.4 GHz
1.00 V   0.206 mA/um          60.0 GHz    0.155 mA/um          44.1 GHz
1.08 V   0.263 mA/um          62.6 GHz    0.195 mA/um          45.6 GHz
1.20 V   0.352 mA/um          63.6 GHz    0.258 mA/um          46.4 GHz
1.30 V   0.427 mA/um          62.6 GHz    0.311 mA/um          46.0 GHz
=======  ===================  ==========  ===================  ==========

The density of peak fT at both corners and three temperatures is given below, from the same command with the corner and temperature changed. The peak is flat. At typical 27 C, fT stays within 1 percent of its peak from 0.29 to 0.40 mA/um, and at slow 125 C from 0.22 to 0.31 mA/um. At the slow corner the peak lies above VDD, so a gate at VDD cannot reach it.

=======  =====  ============  ==========  ========  ====================
Corner   Temp   Peak density  VGS         fT        Density at VGS = VDD
=======  =====  ============  ==========  ========  ====================
typical  -40 C  0.400 mA/um   1.24 V      72.8 GHz  0.366 mA/um
typical  27 C   0.337 mA/um   1.18 V      63.6 GHz  0.352 mA/um
typical  125 C  0.281 mA/um   1.14 V      51.6 GHz  0.317 mA/um
slow     -40 C  0.343 mA/um   1.26 V      64.8 GHz  0.210 mA/um
slow     27 C   0.298 mA/um   1.22 V      56.6 GHz  0.208 mA/um
slow     125 C  0.258 mA/um   1.20 V      46.4 GHz  0.195 mA/um
=======  =====  ============  ==========  ========  ====================

5.2 Clock devices of the tail-less cells
----------------------------------------

The clock devices of the tail-less cells were first sized for 0.30 mA/um at the typical corner with the gate at VDD, on the flat top of the fT curve at typical 27 C and inside the 0.15 to 0.45 mA/um bias range of Towards a sub-2.5V, 100-Gb/s Serial Transceiver, slide GP 65-nm CMOS scales as expected, and the latch of the earlier data class ran its on clock device at 0.330 mA/um at typical -40 C. The latch of the data class of 500 to 900 mV draws its current through clock devices more than twice as wide, which work in triode as switches (section 4), so the on clock device runs at only 0.158 to 0.177 mA/um at typical and 0.103 to 0.108 mA/um at slow after extraction (section 3.3). The speed study chose that width for the latch's speed within its current budget (section 8.3), not for the clock device's fT, because the clock device's drain sits at 0.13 to 0.15 V and its current is set by the stack above it.

5.3 Tail density
----------------

Every tail in the library copies the reference of cml_bias at the tail density J_tail. The density is bounded by the headroom that the IREF source needs (at least 190 mV between VDD and VBIAS, row bias_headroom) and by how well a tail copies the reference at the drain voltage it really sees. The tail nodes of the clock driver sit near 0.4 V (section 3.4 of the architecture), lower at the slow corner where VDD is 1.08 V.

Plain diode-connected references were compared first, each with tails of ten times its width at 0.3, 0.45 and 0.6 V of drain voltage. The figures below come from ``signoff sim signoff/vulpine.toml cml_bias_copy --corner typical --at temp=-40,27,125`` and ``--corner slow``. Each gives the least headroom and the extremes of the copy error over both corners and the three temperatures.

=============  =======  ==================  =====================  ====================  ====================
J_tail         L        Least headroom      Copy at 0.3 V          Copy at 0.45 V        Copy at 0.6 V
=============  =======  ==================  =====================  ====================  ====================
0.10 mA/um     0.13 um  188 mV, slow -40 C  -21.7 to -19.8 %       -13.0 to -12.3 %      -7.8 to -6.3 %
0.10 mA/um     0.26 um  205 mV, slow 125 C  -23.8 to -16.4 %       -12.6 to -8.8 %       -6.7 to -4.2 %
0.05 mA/um     0.13 um  290 mV, slow -40 C  -20.2 to -19.0 %       -12.4 to -10.2 %      -6.5 to -3.1 %
0.05 mA/um     0.26 um  359 mV, slow -40 C  -17.4 to -13.9 %       -8.6 to -6.9 %        -3.4 to -1.5 %
0.05 mA/um     0.50 um  293 mV, slow 125 C  -18.6 to -10.8 %       -8.1 to -5.5 %        -3.6 to -1.7 %
=============  =======  ==================  =====================  ====================  ====================

At 0.1 mA/um and minimum length the headroom falls below 190 mV at slow -40 C. Every plain diode copies 11 to 24 percent low at 0.3 V and 5 to 13 percent low at 0.45 V, because the diode's drain sits at its gate voltage (0.65 to 0.89 V) while the tail's sits lower. A longer device does not help at 125 C.

The library first used J_tail = 0.05 mA/um at L = 0.26 um with 1.0 um fingers and a reference's drain about 0.27 V under its gate, whose tails at 0.3 to 0.5 V copied within -9.2 and +5.2 percent after extraction. The clock driver of the speed study works its tails from about 0.25 to 0.5 V, and at that density only pairs too wide for speed keep both tails within 10 percent (section 8.4). The library therefore uses J_tail = 0.025 mA/um at L = 0.5 um with 2.0 um fingers, and cml_bias holds its reference's drain about 0.33 V under its gate through 6.25 um of rppd, drawn as two pieces. A lower density lets a tail saturate at a lower drain voltage, and the longer device copies with less slope. The copy error of a tail at N = 10 on the extracted cml_bias is given below, from ``signoff sim signoff/vulpine.toml cml_bias_copy --corner typical --at temp=-40,27,125`` and ``--corner slow``.

=======  =====  ========  ========  ========  ========  ========  ========  ==========
Corner   Temp   0.2 V     0.25 V    0.3 V     0.4 V     0.5 V     0.6 V     VBIAS
=======  =====  ========  ========  ========  ========  ========  ========  ==========
typical  -40 C  -3.0 %    +1.2 %    +4.0 %    +8.4 %    +12.2 %   +15.6 %   582.8 mV
typical  27 C   -5.1 %    +1.0 %    +4.6 %    +9.3 %    +12.9 %   +16.1 %   585.6 mV
typical  125 C  -10.5 %   -0.9 %    +5.2 %    +11.9 %   +15.9 %   +19.0 %   601.8 mV
slow     -40 C  -4.2 %    -0.2 %    +2.6 %    +6.9 %    +10.6 %   +13.9 %   635.4 mV
slow     27 C   -6.7 %    -0.8 %    +2.7 %    +7.3 %    +10.8 %   +13.9 %   638.3 mV
slow     125 C  -12.7 %   -3.4 %    +2.5 %    +9.0 %    +12.9 %   +15.9 %   653.5 mV
=======  =====  ========  ========  ========  ========  ========  ========  ==========

A tail between 0.25 and 0.4 V copies within -3.4 and +11.9 percent, and the copy rises about 4 percent for every 0.1 V more on its drain. The extracted cell copies about one point higher than the study's schematic (section 8.4, +1.4 to +4.2 percent at 0.3 V), because its VBIAS sits up to 2 mV higher. Row bias_copy is judged inside cml_buf_x1. The drawn driver keeps the first stage of the earlier driver, whose first tail works near 0.5 V at typical, so it copies up to 17.8 percent high there (section 7.4). The driver that the speed study chose works its tails lower and copies within -9.3 and +7.8 percent at schematic level (section 8.5).

6 cml_bias
==========

6.1 Function
------------

cml_bias turns the reference current IREF (100 uA from the front end) into the bias rail VBIAS, from which every tail of the library copies its current at the tail density of section 5.3 (Towards a sub-2.5V, 100-Gb/s Serial Transceiver, slide Key design methodology ideas, which biases at constant current density to minimise PVT). IREF flows through a drain-shift resistor into the reference device, whose gate sits at the IREF port, so the reference's drain sits at the drain voltage where the tails of the clock driver work (section 5.3). An rppd filter resistor and a MOS capacitor carry that level onto the bias rail and keep the rail quiet at the clock rate (slide Modeling power/bias/GND distribution, local decoupling). No DC current flows in the filter, so VBIAS equals the reference's gate voltage. The cell contains no logic, and its bench stands in for the logic and arcs checks.

The ports are listed below.

=====  ======  ==========================================================
Pin    Dir     Function
=====  ======  ==========================================================
IREF   in      reference current, 100 uA into the cell, Metal2 pin
VDD    supply  1.2 V supply, carried through (no device connects to it)
VSS    supply  ground
VBIAS  inout   bias rail, Metal3, driven by this cell for the tails of the row
=====  ======  ==========================================================

6.2 Devices
-----------

The devices are sized as below (cdl/cml_bias.cdl).

=====================  ==============================  ========================================
Device                 Size                            Note
=====================  ==============================  ========================================
Reference XMREF        2 x 2.0 um, L = 0.5 um          0.025 mA/um at 100 uA
Drain shift XRSH1/2    two rppd, w 0.5 um, l 2.99 um   3.32 kohm at res_typ, 3.62 kohm at res_wcs
Filter XRF             rppd, w 0.5 um, l 13.2 um       6.8 kohm at res_typ, drawn in three pieces
MOS capacitor XMCAP    2 x 3.2 um, L = 2.2 um          162 to 172 fF at the rail's level
=====================  ==============================  ========================================

A tail of N x IREF is drawn as 2N fingers of 2.0 um at L = 0.5 um. The two shift pieces have the resistance of one rppd of l = 6.25 um, the length that the speed study chose (section 8.4), because each piece adds its own heads. The reference lies beside the shift pieces under IREF, and the filter pieces above it. The cell is 7.20 x 11.34 um (81.65 um2). It contains no NWell.

6.3 Figures
-----------

The figures below come from ``signoff sim signoff/vulpine.toml cml_bias --corner typical --at temp=-40,27,125`` and ``--corner slow``, which run bench/decks/cml_bias.sp on the extracted cell. IREF is fed from VDD by a source that delivers 100 uA with more than 190 mV across it and falls linearly below that, so a VBIAS within 190 mV of VDD shows up as a short IREF. Headroom is VDD minus VBIAS, and IDD is the current into the cell's VDD pin, IREF excluded.

=======  =====  ==========  ========  ========  ======
Corner   Temp   Headroom    VBIAS     IREF      IDD
=======  =====  ==========  ========  ========  ======
typical  -40 C  617.2 mV    582.8 mV  100 uA    0 mA
typical  27 C   614.4 mV    585.6 mV  100 uA    0 mA
typical  125 C  598.2 mV    601.8 mV  100 uA    0 mA
slow     -40 C  444.6 mV    635.4 mV  100 uA    0 mA
slow     27 C   441.7 mV    638.3 mV  100 uA    0 mA
slow     125 C  426.5 mV    653.5 mV  100 uA    0 mA
=======  =====  ==========  ========  ========  ======

The limits are at least 190 mV of headroom (row bias_headroom) and at most 0.2 mA of supply current (row current_cml_bias), and both are met at every condition. The supply current is zero because no device of the cell connects to VDD. The lower tail density leaves the IREF source 68 to 99 mV more compliance at each condition than the cml_bias of 0.05 mA/um did.

7 cml_buf_x1
============

7.1 DC window of the clock driver
---------------------------------

cml_buf_x1 turns the data class into the clock class with two DC-coupled stages, each a pair with rppd loads from VDD and a tail from VBIAS. The second stage's on device runs in triode at the low output, so its tail node sits just below that low level, and the off device sees a gate about one first-stage swing below VDD. The window between a high level within 60 mV of VDD, a swing of 650 to 800 mV and a second tail that still copies within 10 percent is narrow (design review, findings 10, 15 and 17).

The window was mapped before the speed study moved the tail density (section 8.4), with the earlier tails of 1.0 um fingers at L = 0.26 um beside the cml_bias of 0.05 mA/um, and has not been mapped again on the present tails. It was mapped at schematic level with the devices of cdl/cml_buf_x1.cdl (first pair 24 x 2.0 um, first tail 5 x IREF, second pair 10 x 3.0 um, second tail 8 x IREF) around the extracted cml_bias, by ``signoff sim signoff/vulpine.toml cml_buf_x1_window --corner typical --at temp=-40,27,125`` and ``--corner slow`` (bench/decks/cml_buf_x1_window.sp, DC operating points). The first-stage load (rppd, w 0.5 um, length l1) sets the first-stage swing, and the second-stage load (rppd, w 1.0 um, length l2) sets the clock swing. Each point was run with the input at the floor of the data class (250 mV, high at VDD - 60 mV) and at its top (500 mV, high at VDD). The table gives, over both corners, the three temperatures and both inputs, the range of the first-stage swing, the largest drop of the high output below VDD, the range of the clock swing, the largest share of the second tail in the off device, the least share of the first tail moved by the 250 mV input, and the range of each tail's error against N x IREF.

=====  =====  ===========  ========  ==========  =========  ==========  ==============  ==============
l1     l2     First swing  High      Clock       Off share  First tail  First tail      Second tail
                           drop      swing                  moved       error           error
=====  =====  ===========  ========  ==========  =========  ==========  ==============  ==============
1.3    2.8    402-438 mV   12.5 mV   635-648 mV  1.9 %      96.7 %      -4.6 to +9.2 %  -6.5 to +3.5 %
1.3    3.0    402-438 mV   19.8 mV   658-683 mV  2.8 %      96.7 %      -4.6 to +9.2 %  -7.7 to +2.5 %
1.3    3.2    402-438 mV   30.3 mV   674-715 mV  4.1 %      96.7 %      -4.6 to +9.2 %  -9.1 to +1.7 %
1.6    2.8    470-521 mV   3.0 mV    639-656 mV  0.5 %      95.8 %      -4.8 to +8.5 %  -6.7 to +3.3 %
1.6    3.0    470-521 mV   5.2 mV    676-690 mV  0.8 %      95.8 %      -4.8 to +8.5 %  -8.1 to +2.2 %
1.6    3.2    470-521 mV   9.1 mV    709-719 mV  1.3 %      95.8 %      -4.8 to +8.5 %  -9.6 to +1.0 %
1.9    2.8    525-598 mV   0.8 mV    639-658 mV  0.1 %      94.2 %      -5.1 to +7.1 %  -7.0 to +3.3 %
1.9    3.0    525-598 mV   1.3 mV    676-693 mV  0.2 %      94.2 %      -5.1 to +7.1 %  -8.3 to +2.1 %
1.9    3.2    525-598 mV   2.4 mV    711-726 mV  0.3 %      94.2 %      -5.1 to +7.1 %  -9.8 to +0.8 %
=====  =====  ===========  ========  ==========  =========  ==========  ==============  ==============

A small first-stage swing leaves the second stage's off device conducting, which pulls the high output down and spreads the clock swing over the corners. A large one pushes the first pair toward triode, so a 250 mV input moves less than 95 percent of the first tail at typical 125 C. A long second-stage load raises the swing but lowers the second tail node, which copies low at the slow corner. The driver uses l1 = 1.6 um (0.95 kohm at res_typ) and l2 = 3.0 um (0.84 kohm), the middle of the table. Every figure then lies inside its limit, with the least margin on the first tail at typical 125 C (+8.5 percent against 10) and on the moved share at typical 125 C (95.8 against 95 percent). The reference's drain shift in cml_bias was chosen in the same study, so that both tails fit (section 5.3).

The window closes at 8 GHz. On the bench's load of section 7.4 the drawn driver gives only 284 to 389 mV of swing there (section 7.5), and less on one cml_div2_x1, because each stage's load resistance and the next stage's gate capacitance limit its bandwidth to a few GHz. A swing near the clock class at 8 GHz needs each stage's bandwidth well above 8 GHz, which at these gate loads takes several times the current that the driver's 1.5 mA budget allows. Row div2_high, which needs a divider to divide an 8 GHz clock from this driver, therefore misses (section 9.3).

7.2 Function
------------

cml_buf_x1 is the clock driver of section 3.4 of the architecture. YP follows AP. Its input is data class and its output clock class, and it is the only kind of cell that turns one into the other. Its rated load is the clock pairs of one cml_div2_x1 (four clock devices, two on each output) and 20 um of wiring, at a rated rate of 8 GHz. Both tails copy VBIAS from cml_bias.

The ports are listed below.

=====  ======  =====  ======================================
Pin    Dir     Class  Function
=====  ======  =====  ======================================
AP     in      data   input, true
AN     in      data   input, complement
YP     out     clock  output, true
YN     out     clock  output, complement
VDD    supply         1.2 V supply
VSS    supply         ground
VBIAS  inout          bias rail, gates of both tails
=====  ======  =====  ======================================

7.3 Devices
-----------

The devices are sized as below (cdl/cml_buf_x1.cdl). Each pair is drawn as merged diffusion with a common source, the first pair as two rows with their halves exchanged for a common centroid.

==========================  ===========================  ==========================================
Device                      Size                         Note
==========================  ===========================  ==========================================
First pair XM1P, XM1N       24 x 2.0 um, L = 0.13 um     0.010 mA/um with the whole tail
First loads XR1P, XR1N      rppd, w 0.5 um, l 1.6 um     0.95 kohm at res_typ
First tail XT1              10 x 2.0 um, L = 0.5 um      5 x IREF
Second pair XM2P, XM2N      10 x 3.0 um, L = 0.13 um     on device in triode at the low output
Second loads XR2P, XR2N     rppd, w 1.0 um, l 3.0 um     0.84 kohm at res_typ, drawn along x
Second tail XT2             16 x 2.0 um, L = 0.5 um      8 x IREF
==========================  ===========================  ==========================================

The cell is 27.36 x 11.34 um (310.26 um2). Its tails follow the reference of cml_bias at the tail density of section 5.3, and the taller tails push the second loads to lie along x above the output buses, the first loads under the VDD rail, whose inner edge is cut back over them. A first sizing, with a 16-finger first pair, a 12-finger second pair and tails of 4 and 9 x IREF, was drawn and simulated at schematic level. Its first stage settled with a time constant near 100 ps, because the second pair's gates loaded it, so at 1 GHz its outputs were still moving at the end of each half period, and its first tail copied up to 10.3 percent high at typical 125 C. The second pair was narrowed to 10 fingers, the first pair widened to 24 and the tails set to 5 and 8 x IREF.

7.4 Levels, current and delay
-----------------------------

The figures below come from ``signoff sim signoff/vulpine.toml cml_buf_x1 --corner typical --at temp=-40,27,125`` and ``--corner slow``, which run bench/decks/cml_buf_x1.sp on the extracted cell with cml_bias in the bench and, on each output, two clock devices of 2 x 1.75 um with their drains at 0.4 V and 4 fF for 20 um of wiring. The two devices carry 7 um of gate, about half of the 15 um that each output drives in one cml_div2_x1 (two clock devices of 8 x 0.94 um), the driver's rated load of section 7.2. The data input is driven at 1 GHz at the four corners of the data class (500 and 900 mV, high at VDD and at VDD - 60 mV), and each figure is the worst of the four. The levels are those that the outputs reach in each half period once the run is periodic, and the current is the average over whole periods. The delay runs from the input's differential zero to the output's, with the 900 mV input high at VDD. The tail currents and shares are DC figures of the same extracted netlist, read by 0 V meters that bench/tail_meters.tcl inserts at the tails and at both pairs' drains after each run. Each tail is given as its worst error against N x IREF over the four inputs and both input states. The share moved is the least share of the first tail on its on side with the 500 mV input 60 mV below VDD, and the off share the largest share of the second tail in the second stage's off device with that input.

=======  =====  ===============  ========  =======  ===============  =========  =========  ===========  =========
Corner   Temp   Swing            VOH drop  IDD      Delay rise/fall  Tail 1     Tail 2     Share moved  Off share
=======  =====  ===============  ========  =======  ===============  =========  =========  ===========  =========
typical  -40 C  723.9-727.5 mV   3.6 mV    1.41 mA  122 / 121 ps     +12.4 % *  +7.9 %     100.0 %      0.003 %
typical  27 C   730.5-733.6 mV   3.8 mV    1.43 mA  121 / 120 ps     +13.8 % *  +8.8 %     100.0 %      0.029 %
typical  125 C  742.7-745.4 mV   7.6 mV    1.48 mA  117 / 117 ps     +17.1 % *  +10.8 % *  100.0 %      0.418 %
slow     -40 C  735.1-739.2 mV   4.1 mV    1.29 mA  132 / 130 ps     +5.4 %     +0.4 %     100.0 %      0.000 %
slow     27 C   736.3-739.4 mV   4.1 mV    1.30 mA  130 / 129 ps     +6.6 %     +0.4 %     100.0 %      0.005 %
slow     125 C  733.1-735.2 mV   5.0 mV    1.32 mA  127 / 127 ps     +9.2 %     -0.8 %     100.0 %      0.087 %
=======  =====  ===============  ========  =======  ===============  =========  =========  ===========  =========

The limits are 650 to 800 mV of swing (row swing_cml_buf_x1), at most 20 mV of VOH drop (voh_cml_buf_x1), at most 1.5 mA (current_cml_buf_x1), -10 to 10 percent for both tails (bias_copy) and at least 95 percent of the first tail moved (buf_input_share, the target of section 3.1 of the architecture, kept in signoff/vulpine.toml). Values outside them are marked with an asterisk. Swing, VOH drop, current and share are met at every condition, the current with 24 uA to spare at typical 125 C, and the 500 mV input moves at least 99.97 percent of the first tail. On the cml_bias of section 6 the first tail, which works near 0.5 V at typical, copies 12.4 to 17.1 percent high there, so bias_copy misses at typical. Before the tail density moved, the same driver copied within -8.7 and +8.2 percent. The driver is to be redrawn as the speed study chose (section 8.5).

On one cml_div2_x1, the rated load, the VOH drop at 1 GHz is larger and the delay longer than the table gives.

7.5 Levels at 8 GHz
-------------------

The same runs drive the input at 8 GHz for 24 periods, once at the floor of the data class (500 mV, high at VDD - 60 mV) and once at its top (900 mV, high at VDD), and report the outputs' peaks over the last four periods, on the same load as section 7.4, about half the rated clock-device gate. All levels are given below VDD: the high, the low and the level at which YP and YN cross.

=======  =====  =================================  =================================
Corner   Temp   Floor input: swing, high, low,     Top input: swing, high, low,
                crossing                           crossing
=======  =====  =================================  =================================
typical  -40 C  322, 195, 517, 345 mV              389, 167, 556, 348 mV
typical  27 C   317, 207, 524, 355 mV              385, 179, 564, 357 mV
typical  125 C  304, 232, 536, 374 mV              374, 203, 577, 376 mV
slow     -40 C  312, 188, 500, 326 mV              379, 160, 540, 332 mV
slow     27 C   303, 197, 500, 331 mV              373, 169, 542, 337 mV
slow     125 C  284, 214, 498, 340 mV              356, 185, 542, 345 mV
=======  =====  =================================  =================================

At 8 GHz the driver gives 284 to 389 mV of swing, under half to three fifths of the clock class, and its high level sits 160 to 232 mV below VDD. Both miss at both corners and three temperatures, the swing against row swing_cml_buf_x1 and the high against row voh_cml_buf_x1 (at most 20 mV below VDD), which are met at 1 GHz. On one cml_div2_x1 the swing is lower and the high further below VDD than the table gives. The edges are symmetric: the outputs cross within 19 mV of the middle of their levels, on its high side, so the two phases never sit low together (design review, finding 16). The shortfall is the driver's bandwidth, as section 7.1 describes. Whether a tail-less divider still divides with such a clock is the question of row div2_high (section 9.3).

7.6 Driven by the latch
-----------------------

bench/decks/cml_lat_x1_drives_buf.sp drives cml_buf_x1 from the extracted cml_lat_x1 at the latch's weakest condition: its clock high 20 mV and its data high 60 mV below VDD, a clock swing of 650 mV and a data swing of 500 mV. The driver's first-tail share is read from its first-stage levels in every settled state of the latch, and the least share is given below, from ``signoff sim signoff/vulpine.toml cml_lat_x1_drives_buf --corner typical --at temp=-40,27,125`` and ``--corner slow``.

=======  =====  ==============  =============
Corner   Temp   Share moved     Latch swing
=======  =====  ==============  =============
typical  -40 C  99.78 %         772.6 mV
typical  27 C   99.78 %         764.5 mV
typical  125 C  99.78 %         656.2 mV
slow     -40 C  99.80 %         555.0 mV
slow     27 C   99.80 %         596.7 mV
slow     125 C  99.80 %         577.0 mV
=======  =====  ==============  =============

The limit is 95 percent (row lat_drives_buf, kept in signoff/vulpine.toml like buf_input_share), and it is met at every condition. The latch of the data class of 500 to 900 mV gives the driver at least 555 mV, which switches its first pair fully. The latch of the earlier class gave 201 to 223 mV at the slow corner and moved only 91.9 percent at slow 125 C.

8 Speed study
=============

8.1 Method
----------

The latch, the divider and the clock driver were sized together for the data class of 500 to 900 mV and the clock class of 650 to 800 mV with its high within 20 mV of VDD. The study runs schematic decks with bench/speed_study.tcl (README, section 5) on the kit's tt and ss models. Every MOS device carries junction areas of 0.19 um times its finger width on drain and source and perimeters of the finger width plus 0.38 um, and every net that is no supply carries a grounded wiring capacitance of 4 fF plus 0.2 fF per um of the width of the devices whose gate, drain or source touches it. Each clock phase between driver and divider carries 10 fF more. These values were measured on the extracted cml_div2_x1 of section 9. The divider is clocked through the driver, with cml_bias, from a differential sine of 500 mV with its high 60 mV below VDD, and each divider output carries the input of a second driver of the same sizing, whose outputs carry a divider's clock pair, as in the divide-by-8 demonstrator. A rate counts as divided as in section 9.3, with at least 250 mV of swing in each of the last 16 output periods.

Candidates are named by their sizes. ck7.52-d9-q8-p4.5-r7 is a latch with clock devices of 7.52 um, a tracking pair of 9 um and a quad of 8 um, all of fingers of at most 1 um and L = 0.13 um, and loads of a 4.5 um sg13_lv_pmos beside an rppd of w 1 um and l 7 um. p8-t3.5-r7.45+p16-t9.5-r2.48 is a two-stage driver whose first stage has a pair of 8 um, a tail of 3.5 x IREF and rppd loads of w 1 um and l 7.45 um, and whose second stage has a pair of 16 um, a tail of 9.5 x IREF and loads of l 2.48 um. j0.025-s2.99-n2-l0.5 is a cml_bias whose reference runs at 0.025 mA/um with L = 0.5 um and fingers of 2 um, its drain held down through two rppd pieces of w 0.5 um and l 2.99 um. Every tail has the reference's finger and length.

8.2 Calibration
---------------

The study's deck of the cells of section 9 (bench/speed_calibration.cdl, the schematics that were drawn and extracted there) was searched for its dividing range as bench/char.tcl searches it, with the 250 mV drive and no load on the outputs that the extracted runs had, by ``tclsh bench/speed_study.tcl calibrate``. The table sets its upper edges beside those of the extracted divider (section 9.4).

=================  ===============  ===============  ======
Condition          Extracted        Study            Error
=================  ===============  ===============  ======
slow, 125 C        1.19 GHz         1.079 GHz        -9.3 %
typical, 27 C      2.83 GHz         2.567 GHz        -9.3 %
=================  ===============  ===============  ======

Both edges lie within the 10 percent asked of the study, on the slow side, so the study's rates are expected to read about 9 percent under those of the drawn cells. tests/speed_study.test (kit-calibration) checks that the calibration's cells divide 10 percent under each extracted edge and fail 10 percent over it.

8.3 Latch
---------

The latch's levels were judged at both corners and -40, 27 and 125 C, with the clock and the data at every extreme of their classes (clock high at VDD or VDD - 20 mV, swing 650 or 800 mV, data high at VDD or VDD - 60 mV, swing 500 or 900 mV), transparent, in hold and in hold against opposing data, by ``tclsh bench/speed_study.tcl levels CANDIDATE``. The loop gain is that of section 4's headroom study, the quad's gain with its load around the broken loop in hold at 1 MHz. The two starting points of the design review (findings 27 to 32) miss, as the table below gives (worst over every condition, misses marked with an asterisk).

=====================  ================  =========  =========  ==========  =====
Candidate              Swing             VOH drop   Hold drop  IDD         Gain
=====================  ================  =========  =========  ==========  =====
ck8-d12-q8-p2-r2.6     492.3-883.4 mV *  61.4 mV *  80.0 mV *  1.660 mA *  1.33
ck7-d12-q10-p2-r3      562.3-887.3 mV    57.7 mV    65.4 mV *  1.512 mA *  1.58
ck7.52-d9-q8-p4.5-r7   567.8-878.7 mV    50.4 mV    56.0 mV    1.448 mA    1.49
=====================  ================  =========  =========  ==========  =====

The limits are those of section 3.3 in the new class: 500 to 900 mV of swing, at most 60 mV of VOH drop and of hold drop, and at most 1.5 mA. The hold drop is worst at typical 125 C, where the off clock device carries 10.6 percent of the current, and the current at typical -40 C. The grid ``tclsh bench/speed_study.tcl levels ck6,6.5,7,7.5,8-d8,9,10,11,12-q8,9,10-p3,3.5,4,4.5-r4,5,6,7`` gave 235 of its 1200 sizings that meet every level row at every condition. A wider PMOS beside a longer rppd holds the high nearer VDD at a small drop while keeping the swing at a large one, and so lowers the hold drop.

The 235 were then run as dividers at 7 and 7.5 GHz at slow 125 C with the chosen driver and bias (``tclsh bench/speed_study.tcl divider -rate 7e9,7.5e9 LATCH ... p8-t3.5-r7.45+p16-t9.5-r2.48``). 61 divide at 7 GHz and 6 at 7.5 GHz. Larger clock devices with narrow tracking pairs and quads divide fastest. The best, ck8-d9-q8-p4.5-r7, keeps 335.7 mV at 7 GHz and 278.4 mV at 7.5 GHz, but its hold drop (59.6 mV), largest swing (895.4 mV) and VOH drop (56.9 mV) lie within 5 mV of their limits. ck7.52-d9-q8-p4.5-r7 keeps 307.7 and 252.9 mV with margins of 4.0 mV on the hold drop, 9.6 mV on the VOH drop, 21.3 mV on the largest swing and 52 uA on the current, and was chosen for them. Its levels at each condition are given below.

=======  =====  ================  ========  =========  ========  =====  =========
Corner   Temp   Swing             VOH drop  Hold drop  IDD       Gain   Off share
=======  =====  ================  ========  =========  ========  =====  =========
typical  -40 C  776.0-872.6 mV    19.3 mV   14.6 mV    1.448 mA  1.79   3.2 %
typical  27 C   771.0-878.7 mV    32.4 mV   27.2 mV    1.430 mA  1.76   5.7 %
typical  125 C  661.0-848.5 mV    50.4 mV   56.0 mV    1.404 mA  1.53   10.6 %
slow     -40 C  567.8-709.2 mV    0.4 mV    0.1 mV     0.860 mA  1.69   0.0 %
slow     27 C   607.9-726.6 mV    2.0 mV    1.0 mV     0.852 mA  1.69   0.3 %
slow     125 C  578.7-689.3 mV    7.7 mV    6.7 mV     0.832 mA  1.49   1.6 %
=======  =====  ================  ========  =========  ========  =====  =========

8.4 Bias and tail density
-------------------------

A tail of 10 x IREF was set beside each candidate cml_bias at drain voltages from 0.1 to 0.6 V by ``tclsh bench/speed_study.tcl copy BIAS ...``. The table gives the range of its copy error over both corners and three temperatures at the drain voltages where the driver's tails work, and the least headroom left to the IREF source. The first row is the cml_bias of section 6 before this study, with 1 um fingers at L = 0.26 um.

=========================  ================  ===============  ===============  ================  ========
Bias                       0.2 V             0.3 V            0.4 V            0.5 V             Headroom
=========================  ================  ===============  ===============  ================  ========
j0.05-s5-l0.26-f1          -22.7 to -14.9 %  -9.2 to -5.7 %   -1.8 to +0.1 %   +2.1 to +5.2 %    346 mV
j0.05-s7-l0.26-f1          -18.1 to -10.8 %  -3.2 to -0.7 %   +2.9 to +7.4 %   +7.0 to +13.0 %   334 mV
j0.025-s6                  -7.7 to -5.1 %    +0.5 to +7.6 %   +6.3 to +15.0 %  +11.2 to +20.5 %  441 mV
j0.025-s6.25-l0.5          -13.3 to -4.2 %   +1.4 to +4.2 %   +5.6 to +10.8 %  +9.3 to +14.7 %   428 mV
=========================  ================  ===============  ===============  ================  ========

A lower density lets a tail saturate at a lower drain voltage, and a longer tail copies with less slope. The driver's tails sit from about 0.25 V (the second tail at slow 125 C) to 0.5 V (the first tail at typical), so the window of the driver decides. Each bias was run with the driver grid ``tclsh bench/speed_study.tcl driver -bias BIAS p8,10,12-t3.5,4,4.5-v0.65,0.73+p16,20,24-t9,9.5,10-v0.66,0.68``, 324 drivers whose loads give a first-stage swing of 0.65 or 0.73 V and an output swing of 0.66 or 0.68 V, judged at the four extremes of the data class (500 and 900 mV, high at VDD and VDD - 60 mV) for the clock class's levels, both tails within 10 percent, at least 95 percent of the first tail moved and at most 1.5 mA. The drivers that passed were run at 7 GHz at slow 125 C with the chosen latch.

=========================  =================  ====================  =====================
Bias                       Drivers that pass  Divide 7 GHz          Best swing at 7 GHz
=========================  =================  ====================  =====================
j0.05-s5-l0.26-f1          0 of 324           none to run           none
j0.05-s7-l0.26-f1          74 of 324          5 of 74               264.2 mV
j0.025-s6                  5 of 324           not run               not run
j0.025-s6-l0.5             209 of 324         not run               not run
j0.025-s6.25-l0.5          137 of 324         70 of 137             313.6 mV
j0.025-s6.5-l0.5           38 of 324          not run               not run
=========================  =================  ====================  =====================

At 0.05 mA/um only drivers with first pairs of 10 and 12 um and second pairs of 20 and 24 um copy within 10 percent, and they load the divider more. The lower density at L = 0.5 um passes pairs of 8 and 16 um, which divide about 50 mV better at 7 GHz. The library therefore takes J_tail = 0.025 mA/um at L = 0.5 um with 2 um fingers, and cml_bias holds its reference's drain down through 6.25 um of rppd, which centres the chosen driver's copy error (-9.3 to +7.8 percent). It is drawn as two pieces of 2.99 um, whose four heads give the resistance of one 6.25 um piece (3.31 kohm at res_typ). The headroom left to IREF is at least 428 mV, against the 190 mV of row bias_headroom.

8.5 Clock driver
----------------

A one-stage driver was run at the chosen bias's density with pairs of 6 to 24 um and a 1.3 mA tail, by ``tclsh bench/speed_study.tcl driver -bias j0.025-s6 p6,8,12,16,24-t13-v0.73``. None meets the clock class. With the 500 mV input high 60 mV below VDD its off device conducts at typical 125 C, so the high falls 34 to 55 mV below VDD against 20 mV, and pairs under 24 um copy 12 to 45 percent low at slow. The driver therefore keeps two stages, p8-t3.5-r7.45+p16-t9.5-r2.48. Its DC figures are given below, from ``tclsh bench/speed_study.tcl driver p8-t3.5-r7.45+p16-t9.5-r2.48``, each the worst of the four input extremes.

=======  =====  ==============  ========  ===============  ===========  ========  ========
Corner   Temp   Swing           VOH drop  Tail error       Share moved  IDD       Headroom
=======  =====  ==============  ========  ===============  ===========  ========  ========
typical  -40 C  698.2-698.3 mV  0.0 mV    +3.7 to +5.1 %   100.0 %      1.358 mA  618.9 mV
typical  27 C   707.2-707.4 mV  0.0 mV    +4.9 to +6.1 %   99.8 %       1.371 mA  616.3 mV
typical  125 C  719.9-722.3 mV  0.1 mV    +6.1 to +7.8 %   98.1 %       1.388 mA  600.7 mV
slow     -40 C  691.2-691.3 mV  0.0 mV    -6.6 to -3.5 %   100.0 %      1.237 mA  446.1 mV
slow     27 C   688.8-689.0 mV  0.0 mV    -7.2 to -4.0 %   100.0 %      1.230 mA  443.5 mV
slow     125 C  676.6-678.3 mV  0.0 mV    -9.3 to -6.1 %   99.5 %       1.199 mA  428.8 mV
=======  =====  ==============  ========  ===============  ===========  ========  ========

At speed the clock's high level matters more than its swing. The driver's output sits at VDD minus half its DC swing on average, and at 7 GHz its swing shrinks around that level, so at 7 GHz the clock high falls 157 mV below VDD and the tail-less divider loses current. A DC swing near the class's floor keeps the clock high nearest VDD at speed, which is why the grid's output swings lie at 0.66 and 0.68 V.

8.6 Divider
-----------

The chosen latch, driver and bias were run as the divider of section 8.1 by ``tclsh bench/speed_study.tcl divider -rate 6e9,7e9,7.5e9,8e9 ck7.52-d9-q8-p4.5-r7 p8-t3.5-r7.45+p16-t9.5-r2.48`` at slow 125 C. The clock is the one that the driver delivers at the divider, and the swing the least output swing over the last 16 output periods.

=======  =======  ============  ===========  ====================  =============
Rate     Divides  Output swing  Clock swing  Clock high below VDD  Divider IDD
=======  =======  ============  ===========  ====================  =============
6 GHz    yes      379.7 mV      222.1 mV     141.5 mV              1.732 mA
7 GHz    yes      307.7 mV      183.3 mV     156.7 mV              1.719 mA
7.5 GHz  yes      252.9 mV      166.2 mV     163.8 mV              1.708 mA
8 GHz    no       98.3 mV       152.1 mV     169.5 mV              1.698 mA
=======  =======  ============  ===========  ====================  =============

With an ideal 650 mV sine clock, high at VDD, the same loaded divider divides 8 GHz with 262.6 mV (``-ideal``), so the driver's bandwidth, not the latch, stops it at 8 GHz. The starting latch of finding 32 (ck7-d12-q10-p2-r3) divides 8 GHz with an ideal clock only unloaded (310.4 mV, ``-ideal -unloaded``), and loaded by the chosen driver's 8 um input it gives 206.9 mV. Through the review's driver (p12-t4-r6.5+p20-t9.5-r2.45 on j0.05-s7-l0.26-f1) it divides 6 GHz and fails at 7 GHz, as finding 32 found.

The dividing range was searched as bench/char.tcl searches it, by ``tclsh bench/speed_study.tcl range -corner slow -temp 125 -start 4e9`` and ``-corner typical -temp 27 -start 6e9``, and the lower edges from 1 GHz with ``-grid -8,0``. The self-oscillation frequency is the output frequency with both clock pins held at VDD - 0.3625 V (``tclsh bench/speed_study.tcl free``).

===================================  ==============  ==============
Figure                               typical, 27 C   slow, 125 C
===================================  ==============  ==============
Highest dividing input rate          10.31 GHz       7.50 GHz
Lowest dividing input rate           0.210 GHz       0.201 GHz
Self-oscillation frequency           5.16 GHz        none
===================================  ==============  ==============

The free run oscillates at typical at 5.66, 5.16 and 4.93 GHz at -40, 27 and 125 C, and settles at the slow corner at all three temperatures. Twice the typical self-oscillation frequency lies at the upper edge there, so a search from it has no dividing start at typical either. The divider's supply current at slow 125 C is 1.70 to 1.73 mA at 6 to 8 GHz, and the latch's 1.448 mA at typical -40 C (section 8.3) bounds it at about 2.9 mA there, against 3.0 mA.

8.7 Choice
----------

The study names the sizing below for the redrawn cells. No candidate within the current limits divides 8 GHz at slow 125 C through its driver, so row div2_high stays open. The best rate of the chosen set is 7.50 GHz there, 3.9 times the 1.94 GHz of the kit's flip-flop divider (section 9.5), and 10.31 GHz at typical 27 C, 3.2 times its 3.22 GHz. With the calibration's 9 percent the drawn cells may reach about 8 GHz at slow 125 C.

===============  ============================================================  ===========================
Cell             Sizing                                                         Current, typical -40 C
===============  ============================================================  ===========================
cml_lat_x1       ck7.52-d9-q8-p4.5-r7: clock devices 8 x 0.94 um, tracking      1.448 mA
                 pair 9 x 1 um, quad 8 x 1 um, L = 0.13 um; loads 5 x 0.9 um
                 sg13_lv_pmos beside rppd w 1 um, l 7 um
cml_div2_x1      two latches of cml_lat_x1's sizing                             2.90 mA (twice the latch)
cml_buf_x1       p8-t3.5-r7.45+p16-t9.5-r2.48: pairs 8 x 1 um and 16 x 1 um,    1.358 mA
                 tails 7 and 19 x 2 um at L = 0.5 um, rppd loads w 1 um,
                 l 7.45 and 2.48 um
cml_bias         j0.025-s2.99-n2-l0.5: reference 2 x 2 um at L = 0.5 um,        0 mA (IREF excluded)
                 drain shift two rppd of w 0.5 um, l 2.99 um
===============  ============================================================  ===========================

9 cml_div2_x1
=============

9.1 Function
------------

cml_div2_x1 is a static divide-by-2 built from two tail-less latches at the sizing and loads of cml_lat_x1 (section 3.2). The master is transparent while CKN is high and the slave while CKP is high, and the slave's output is fed back inverted to the master's data input, so QP toggles on every rising edge of CKP. The cell has no reset, and the logic check starts it with QP low. Its rated load is the input of the next stage's cml_buf_x1 on QP and QN, as in the divide-by-8 demonstrator.

The ports are listed below.

=====  ======  =====  ======================================
Pin    Dir     Class  Function
=====  ======  =====  ======================================
CKP    in      clock  clock, QP toggles as it rises
CKN    in      clock  clock, complement
QP     out     data   output at half the clock rate, true
QN     out     data   output, complement
VDD    supply         1.2 V supply
VSS    supply         ground
VBIAS  inout          bias rail, passes through unconnected
=====  ======  =====  ======================================

9.2 Devices and layout
----------------------

Each latch has the devices of cml_lat_x1 (cdl/cml_div2_x1.cdl): clock devices of 8 x 0.94 um, a tracking pair of 9 x 1 um and a quad of 8 x 1 um, all with L = 0.13 um, and loads of a 5 x 0.9 um sg13_lv_pmos beside an rppd of w 1 um and l 7 um on each output. The master's outputs are MP and MN. The cell is 43.20 x 11.34 um (489.89 um2, figure cml_div2_x1.area_um2 of ``signoff run signoff/vulpine.toml``).

The layout draws the latch of section 3.2 twice, side by side, from the same script (layout/latch/), with the tracking pair and the quad of each latch merged into one diffusion each. The slave's clock gate pins face the master, so CKP and CKN run between the two clock pairs on Metal2 under the latches. The slave's QP reaches the master's DN on a third track there, and MP, MN and the slave's QN reach the other latch on three Metal2 tracks above the loads. The plan asks for the two quads to be merged into one interdigitated group, and this layout does not do that: each quad stays merged within its own latch, as listed in signoff/pending.

9.3 Levels, current and division
---------------------------------

The figures below come from ``signoff sim signoff/vulpine.toml cml_div2_x1 --corner typical --at temp=-40,27,125`` and ``--corner slow``, which run bench/decks/cml_div2_x1.sp on the extracted cell with cml_bias and cml_buf_x1 in the bench. QP and QN carry no load in these runs, so every figure of the table is that of an unloaded output. The levels are taken with the clock at 125 MHz, where the outputs settle within 0.2 mV in each half period. At 1 GHz the outputs of the slow corner still move 10 to 50 mV at the end of each half period, so the 1 GHz runs give the swing of each period instead (column 1 GHz swing). Three level runs are made: the clock from cml_buf_x1, driven by a 500 mV trapezoid with its high 60 mV below VDD, and an ideal 650 mV clock with its high at VDD and at VDD - 20 mV. The driver is driven by a trapezoid here, because a 125 MHz sine makes the divider toggle two or three times on each slow clock edge at typical 27 C. A copy of the bench with all four ideal combinations of the clock class (650 and 800 mV, high at VDD and at VDD - 20 mV), run once on the schematic at both corners and three temperatures, gave the same worst swing, VOH drop and current as the two ideal runs kept. That copy is not kept in the repository. Division is judged with the clock from cml_buf_x1, driven by a 500 mV sine with its high 60 mV below VDD, the weakest drive of the data class. A rate counts as divided when each of the last 16 output periods lies within 2 percent of twice the input period, with one rising and one falling output crossing in each, and at least 250 mV of swing. Values outside the specification are marked with an asterisk.

=======  =====  ==========  ==========  ========  =======  =========  =========  ==============  ==========
Corner   Temp   Swing min   Swing max   VOH drop  IDD      1 GHz      1 GHz      8 GHz           Delay
                                                           divides    swing      divides, swing
=======  =====  ==========  ==========  ========  =======  =========  =========  ==============  ==========
typical  -40 C  776.8 mV    845.1 mV    16.1 mV   2.72 mA  yes        843.9 mV   not run         36.2 ps
typical  27 C   759.5 mV    847.3 mV    29.0 mV   2.65 mA  yes        841.7 mV   yes, 479.5 mV   36.8 ps
typical  125 C  641.5 mV    799.0 mV    59.3 mV   2.56 mA  yes        784.3 mV   not run         34.6 ps
slow     -40 C  629.7 mV    699.2 mV    0.8 mV    1.66 mA  yes        740.9 mV   not run         52.5 ps
slow     27 C   655.3 mV    716.0 mV    1.6 mV    1.64 mA  yes        748.1 mV   not run         53.3 ps
slow     125 C  606.3 mV    674.1 mV    7.5 mV    1.59 mA  yes        678.2 mV   no, 20.5 mV *   52.2 ps
=======  =====  ==========  ==========  ========  =======  =========  =========  ==============  ==========

The limits are 500 to 900 mV of swing, at most 60 mV of VOH drop, at most 3.0 mA of supply current (the divider's own), and division at 1 GHz (row div2_low) and at 8 GHz (row div2_high) at slow 125 C. The delay runs from the clock's differential zero to the output's, the later of the two output edges, at 1 GHz. With a cml_buf_x1 input on QP and QN the delay at slow 125 C is longer, and the divider still divides 1 GHz there (row div2_low). The 8, 12 and 20 GHz runs are made only at slow 125 C and typical 27 C, where their rows are judged, to save run time. The stretch rows, 12 GHz at slow 125 C and 20 GHz at typical 27 C, do not divide, with 14.4 and 177.2 mV of output swing left.

Swing, VOH drop and current are met at both corners and three temperatures, and the divider divides 1 GHz. The VOH drop has the least margin, 0.7 mV at typical 125 C, with the ideal clock at VDD. With the clock from cml_buf_x1 the least swing at slow is 651.0, 673.3 and 628.4 mV at -40, 27 and 125 C, and with the ideal clock high at VDD 652.6, 672.9 and 617.6 mV. The divider of the earlier data class swung only 202.3 to 437.2 mV in the same runs.

Row div2_high misses. At 8 GHz the clock that the drawn cml_buf_x1 delivers to the divider's four clock devices swings only 198 mV at slow 125 C, with its high 260 mV below VDD, and the divider's outputs keep 20.5 mV. At typical 27 C the same clock (241 mV, high 248 mV down) lets the unloaded divider run at 8 GHz with 479.5 mV of output, under the data class's 500 mV floor. Loaded by the next stage's cml_buf_x1 there, its output still runs at half the clock rate but swings less than the 250 mV that a divided rate needs, so it does not divide 8 GHz at typical 27 C either. The driver is the one of the earlier class, which the speed study's driver is to replace (section 8.5); with it the speed study's divider divides up to 7.50 GHz at slow 125 C at schematic level (section 8.6).

9.4 Characterisation
--------------------

The figures of this section are those of the divider of the earlier data class (section 9.5 gives the runs). bench/char.tcl runs the divider's deck on the netlists that ``signoff extract`` writes and searches its dividing range (README, section 4). The divider has no self-oscillation frequency: with both clock inputs held at the clock class's mid level, VDD - 0.3625 V, its free run settles with QP equal to QN (design review, finding P4). ``tclsh bench/char.tcl cml_div2_x1 -corner slow -temp 125`` therefore prints the figures of the specification runs, lists the missing self-oscillation and the search that could not start, and exits 1. The range below was searched from a stated start, 1 GHz at slow and 2 GHz at typical, with ``tclsh bench/char.tcl cml_div2_x1 -corner slow -temp 125 -start 1e9`` and ``-corner typical -temp 27 -start 2e9``. The grid runs from a sixteenth to twice the start in steps of the square root of 2, and each edge is bisected to 1.1 percent.

=================================  ==================  ==================
Figure                             typical, 27 C       slow, 125 C
=================================  ==================  ==================
Self-oscillation frequency         none                none
Lowest dividing input rate         0.166 GHz           0.139 GHz
Highest dividing input rate        2.83 GHz            1.19 GHz
Output swing at the highest rate   251.0 mV            251.4 mV
Supply current                     2.33 mA             1.25 mA
Delay at the differential zero     79.8 ps             112.0 ps
=================================  ==================  ==================

Both edges are set by the output, not by a lost count. Above the highest rate the output still runs at half the input, but its swing falls under the 250 mV floor of the data class (248.8 mV at 2.86 GHz at typical and 249.6 mV at 1.20 GHz at slow). Below the lowest rate the slow edges of the sine that drives cml_buf_x1 let the divider toggle more than once on an edge, so the output runs at the input rate (0.162 GHz at typical, 0.138 GHz at slow).

9.5 Comparison with the kit's flip-flop divider
-----------------------------------------------

The kit's divider (kit_div2, bench/decks/kit_div2.sp) is sg13g2_dfrbp_1 with Q_N fed to D and RESET_B high, clocked by sg13g2_buf_1 from a rail-to-rail sine, extracted with ``signoff extract signoff/vulpine.toml sg13g2_dfrbp_1`` and searched by the same range search from 1 GHz, with ``tclsh bench/char.tcl kit_div2 -corner typical -temp 27`` and ``-corner slow -temp 125``. A rate counts as divided there with at least 90 percent of VDD of output swing. The kit's netlist holds capacitances only, where the library's cells are extracted with resistances and capacitances. The table sets it beside cml_div2_x1 with the clock driver that each needs, and gives the ratio with no pass mark.

====================================  ==============  ==============  ==============  ==============
Figure                                cml_div2_x1,    kit divider,    cml_div2_x1,    kit divider,
                                      typical 27 C    typical 27 C    slow 125 C      slow 125 C
====================================  ==============  ==============  ==============  ==============
Highest dividing rate                 2.83 GHz        3.22 GHz        1.19 GHz        1.94 GHz
Ratio of highest rates, CML to kit    0.88                            0.61
Divider current                       2.33 mA         0.047 mA        1.25 mA         0.042 mA
Clock driver current                  1.32 mA         0.013 mA        1.21 mA         0.011 mA
Area, divider and clock driver        1039.66 um2     59.88 um2       1039.66 um2     59.88 um2
====================================  ==============  ==============  ==============  ==============

The kit's currents are taken at 1 GHz, and at its highest rate they rise to 0.143 and 0.041 mA at typical and 0.078 and 0.022 mA at slow. The currents of cml_div2_x1 and cml_buf_x1 hardly change with the rate, and come from section 9.3 and section 7.4 (typical 27 C and slow 125 C). The CML areas are those of cml_div2_x1 and cml_buf_x1 (740.28 and 299.38 um2) without cml_bias, and the kit's are those of sg13g2_dfrbp_1 and sg13g2_buf_1 (52.62 and 7.26 um2). The drawn CML divider neither divides faster than the kit's flip-flop divider nor comes near its current, because its latches were sized for the earlier swing band of 250 to 500 mV, which makes them too slow to divide at 8 GHz. The sizing of the speed study is predicted to divide 3.9 times the kit's rate at slow 125 C and 3.2 times at typical 27 C (section 8.7). The runs of this section and of section 9.4 were made on the divider of the earlier data class, with cml_bias and cml_buf_x1 as drawn before the speed study moved the tail density (section 5.3), and were not repeated on the redrawn divider, so every CML figure in the table, area included, is that of the earlier cells.
