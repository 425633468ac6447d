vulpine-cml
===========

vulpine-cml is a current-mode logic (CML) cell library for IHP SG13G2 at VDD 1.2 V, for clock and retiming paths that run faster than the kit's static CMOS cells. Its switching pairs are the kit's thin-oxide sg13_lv_nmos devices. The latch, flip-flop, divider, selector and XOR are tail-less 2-MOSFET stacks whose bottom pair sits directly on VSS, and their loads track the corner: a sg13_lv_pmos with its gate on VSS, alone or beside an rppd resistor. The clock drivers are two tailed stages with rppd loads and tails mirrored from the bias cell, and the CML to CMOS converter has a PMOS mirror load. Every differential signal belongs to one of two level classes: data, with a single-ended swing of 500 to 900 mV and its high within 60 mV of VDD, and clock, with a swing of 650 to 800 mV and its high within 20 mV of VDD, which only the clock drivers produce.

The cells below exist so far. signoff/pending lists, a row each, every cell, view, study and specification row that is not built or not met.

| Cell | State |
|---|---|
| cml_tap | row end with substrate and well ties, clean in DRC and LVS |
| cml_lat_x1 | D latch drawn at the sizing of the speed study (doc/datasheet.rst, section 8) with PMOS loads beside rppd, 21.60 x 11.34 um, clean in DRC, LVS, abutment and logic. After extraction its swing, voh, lat_hold and current rows are met at both corners and three temperatures (section 3.3), with 0.9 mV to spare on the hold drop at typical 125 C. |
| cml_bias | bias mirror, IREF in and VBIAS out, at the tail density of 0.025 mA/um (L = 0.5 um) that the speed study chose, with its reference's drain held about 0.33 V under its gate. Clean in DRC, LVS and abutment, and its headroom and current rows are met after extraction (doc/datasheet.rst, section 6). |
| cml_buf_x1 | two-stage clock driver, data class in and clock class out, clean in DRC, LVS and abutment, with its tails redrawn to the new tail density. Its swing, voh and current rows are met after extraction at 1 GHz. On the new cml_bias its first tail copies up to 17.1 percent high at typical, so bias_copy misses there, and its input-share row is met with the 500 mV input (doc/datasheet.rst, section 7.4). At its rated 8 GHz both its swing and its high level miss their rows: on the bench's load, two clock devices with about half the clock-device gate of one cml_div2_x1, it swings only 284 to 389 mV with its high 160 to 232 mV below VDD (section 7.5). On one cml_div2_x1 the 8 GHz swing is lower and the high further below VDD than that, and at 1 GHz the VOH drop is larger and the delay longer than section 7.4 gives. It is to be redrawn as the speed study chose (section 8). Its logic check runs with cml_bias and a 100 uA reference as fixture. |
| cml_div2_x1 | static divide-by-2 of two latches at cml_lat_x1's sizing, 43.20 x 11.34 um, clean in DRC, LVS, abutment and logic (started with QP low). After extraction its swing, voh and current rows and div2_low are met, and div2_high misses at slow 125 C (doc/datasheet.rst, section 9.3). Those runs leave QP and QN unloaded. Unloaded and clocked by the present cml_buf_x1, it runs at 8 GHz at typical 27 C with 479.5 mV, under the data class. Loaded by the next stage's cml_buf_x1 it does not divide 8 GHz there, and its delay is longer than section 9.3 gives. Its range and self-oscillation of section 9.4 were measured on the divider of the earlier data class. |

Each cell is a row cell on the CmlSite site (0.48 x 11.34 um) and abuts any other cell in either orientation. Layouts are drawn by Magic Tcl scripts, schematics are written directly as CDL, and every cell is checked in the kit's DRC and LVS and simulated after extraction at the typical (tt, 1.20 V, 27 C) and slow (ss, 1.08 V, 125 C) corners. The cell architecture is given in doc/cell_architecture.rst.

## 1 Set-up

The two commands below are run from the repository's root.

| Command | Result |
|---|---|
| `make` | builds every cell: GDS, LEF, parasitic netlist and LVS against the CDL |
| `make test` | runs the project's own tests (`tclsh tests/all.tcl`), then `signoff run signoff/vulpine.toml` |

`make cell`, `make gds` and `make mag` take the cell as C=NAME and stop before any tool runs when C is missing or names no cell.

`signoff` prints its verdict on its last line, and `signoff run signoff/vulpine.toml` writes its full report (verdict, figures and every check's items) to build/signoff/vulpine/report.json. Only a last line of SIGNOFF PASS is signed off. Items that are not met yet are listed in signoff/pending, one row each with its reason, and no release is made while that list holds a row. The CI job is .ci/run, which installs the tools, builds every cell, runs `make test` and prints signoff/pending with each step's wall time.

## 2 Tools

The project needs the tools below on PATH.

| Tool | Version | Debian package |
|---|---|---|
| Magic | 8.3 | none served |
| Netgen | 1.5 | netgen-lvs |
| ngspice | 45 | ngspice (serves 44.2) |
| KLayout with its Python module | 0.30 | klayout (module not served) |
| Tcl with tcltest | 8.6 | tcl |
| GNU make | 4 | make |
| signoff | installed command | none |

`signoff` is the sign-off command installed on the build machine at /usr/local/bin/signoff. It is neither a Debian package nor part of this repository, and flow/deps.sh does not install it.

The targets `make`, `make cell`, `make mag` and `make test` first run flow/deps.sh, which installs the Debian package of each tool that is missing from PATH and leaves tools that are present alone. On the machine where the project is built the tools are installed outside Debian (Magic 8.3.629, Netgen 1.5.321, ngspice 45, KLayout 0.30.8 with the klayout 0.30.12 Python module under `$PYTHON_EXE`), so flow/deps.sh installs nothing there.

Debian 13 (trixie) does not serve every tool as the plan names it. On a machine without the tools the following applies:

- Magic has no Debian package, so flow/deps.sh stops with an apt-get error and the build fails. Magic 8.3 must be installed from its source first.
- Debian's netgen-lvs is release 1.5.133. It is the nearest package and is installed as it is.
- Debian's ngspice is release 44.2, the nearest to ngspice 45. The project's runs use ngspice 45, and none has been made with 44.2.
- Debian's klayout is release 0.30.0 and carries no Python module. flow/fix_gds.py imports `klayout.db` through `$PYTHON_EXE` (or python3), so flow/deps.sh installs the PyPI package `klayout` for that interpreter when the import fails.
- tcltest comes with Debian's tcl package.

The kit is read from `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk).

## 3 Folders

The repository holds the folders below. Everything that a build writes goes under build/, which is never committed.

| Folder | Contents |
|---|---|
| layout/ | Magic drawing scripts, one per cell, and the row frame |
| mag/ | committed layouts, each as its drawing script writes it |
| cdl/ | schematics as CDL netlists |
| lef/ | cell LEF and the CmlSite site |
| verilog/ | behavioural models |
| lib/ | Liberty files (not yet present) |
| bench/ | ngspice decks (bench/decks/), the figure parser, the fT sweep, the latch sizing study, the speed study, the clock driver's tail meters and the divider characterisation |
| flow/ | build scripts for Magic, Netgen and KLayout |
| signoff/ | sign-off configuration, limits and the pending list |
| doc/ | cell architecture, design review table, datasheet |
| tests/ | tcltest files, inputs written by the project (tests/cases/), files from elsewhere (tests/fixtures/, not yet present) and fault patches (tests/faults/) |
| .ci/ | the CI job |

## 4 Divider characterisation

`tclsh bench/char.tcl CELL -corner typical|slow -temp T` characterises a divider on the netlists that `signoff extract signoff/vulpine.toml` writes, which it makes afresh from the GDS that `make` leaves in build/gds/, with the kit's models at that corner. The cells are cml_div2_x1 (with cml_buf_x1 and cml_bias, which its deck uses) and kit_div2, a divide-by-2 from the kit's sg13g2_dfrbp_1 clocked through sg13g2_buf_1. It prints the figures and the range search, writes a reStructuredText table to build/char/, and ends with a list of every sweep that missed its target. A wrong or missing option stops it with exit code 1.

Each cell's deck holds the two hook lines `.param char_rate = 0` and `.param char_mode = 0`, and the script runs copies with them changed. The modes are listed below.

| char_mode | Run | Printed |
|---|---|---|
| 0 | the specification runs | swing_mv (least and largest), voh_drop_mv, idd_ma, delay_ps, divides_* |
| 1 | one run with the clock from cml_buf_x1 at char_rate Hz | divides (0 or 1), out_swing_mv, out_period_ps |
| 2 | the clock held at its mid level | sof_ghz |

The dividing range is searched from twice the self-oscillation frequency (SOF), which must divide. A grid of rates from a sixteenth to twice that start, in steps of the square root of 2, must show one band through the start, and each edge inside the grid is then bisected in 5 steps, to 1.1 percent. A split band or a start that does not divide stops the run. A divider whose free run settles has no SOF: its figures and the list of missed sweeps are printed, and the run exits 1 unless -start states a start. The cml_div2_x1 of the earlier data class was such a divider (doc/datasheet.rst, section 9.4). The redrawn cml_div2_x1 free-runs at typical 27 C with both clock pins at VDD - 0.3625 V, and at schematic level it settles at the slow corner (section 8.6). An edge outside the grid is printed as a bound and listed as a missed sweep. kit_div2 has no SOF and starts at 1 GHz, with a grid from 1 to 16 GHz.

The options below serve development.

| Option | Effect |
|---|---|
| -j N | at most N ngspice runs at once (default 2) |
| -schematic | the CDL of the library's cells and the kit's netlist of kit cells instead of extracted netlists |
| -deck PATH | another deck with the same hooks, such as tests/cases/div2_x1_char.sp |
| -start RATE | the search starts at RATE Hz instead of twice the SOF |
| -steps N | bisection steps per edge |

## 5 Speed study

`tclsh bench/speed_study.tcl MODE ?options? CANDIDATE ...` sizes the latch, the divider and the clock driver together on schematic decks that carry the junction areas and wiring capacitance measured on the extracted cml_div2_x1, with the kit's tt and ss models. Its method, calibration and results are given in doc/datasheet.rst, section 8. Runs go to build/speed_study/, and a failed run keeps its folder.

| Mode | Run |
|---|---|
| calibrate | the extracted divider's schematics (bench/speed_calibration.cdl) through the range search, against its extracted upper edges |
| levels | latch DC levels at both corners, -40, 27 and 125 C and the class extremes, with the hold droop and the quad's loop gain |
| driver | clock driver DC levels, tail copy, input share and current at the data class's extremes |
| copy | tails of 10 x IREF at drain voltages from 0.1 to 0.6 V beside each bias |
| divider | a divider clocked through a driver from a data-class sine, loaded by the next driver's input, at each -rate |
| range | the dividing range of one latch and driver from -start, searched as bench/char.tcl searches it |
| free | the divider's free run with both clock pins at the clock class's mid level |

A latch is written as ck7.52-d9-q8-p4.5-r7 (clock, tracking, quad and PMOS widths and the rppd length in um, 1 um fingers), a driver as p8-t3.5-r7.45+p16-t9.5-r2.48 (each stage's pair width, tail in multiples of IREF and rppd load length), and a bias as j0.025-s2.99-n2-l0.5 (tail density in mA/um, drain-shift pieces and tail length). A field may list values separated by commas, and a driver stage may give its swing in V as v in place of r.
