=================
Cell architecture
=================

Every vulpine-cml cell is a row cell on the CmlSite site. Cells abut each other in either orientation with no spacing, so the rails, the substrate tie strip, its pSD band and the bias rail of neighbouring cells meet at the shared edge. The figures below hold for every cell. tests/cell_architecture.test reads the tables of sections 1 to 3 and compares them with the row frame (layout/cml_frame.tcl), the pSD band of flow/fix_gds.py, lef/vulpine_cml_site.lef and the rails, bias pin, size and site of every committed cell LEF. Coordinates are in um from the cell's lower left corner.

1 Site and rows
===============

The site and the cell outline are given below.

=====================  ==========================================
Item                   Value
=====================  ==========================================
Site                   CmlSite, 0.48 x 11.34 um, SYMMETRY X Y
Cell height            11.34 um
Cell width             a multiple of 0.48 um
LEF class              CORE
=====================  ==========================================

The height is 27 tracks of 0.42 um on Metal1 and Metal3 and three rows of the kit's standard cells. The width is the Metal2 pitch. A flipped row shares its VSS or VDD rail with its neighbour.

2 Rails and ties
================

The supply rails and the substrate and well ties are drawn at the positions below.

======================  =========  ===========================  ===========================
Shape                   Layer      y                            x
======================  =========  ===========================  ===========================
VSS rail                Metal1     0 to 1.26                    full width
VDD rail                Metal1     10.08 to 11.34               full width
Substrate tie strip     ptap1      0.18 to 0.48                 full width
Tie strip implant       pSD        0 to 0.63                    full width
N-well band             NWell      7.56 to 11.03                full width
======================  =========  ===========================  ===========================

Each rail is 2.52 um wide and centred on the cell edge, so 1.26 um of it lies inside each of the two rows that share it. A cell may notch the inner edge of a rail where a device needs the room, but the rail always runs over the full width and keeps its full height at both side edges. Where a device's contact is cut back under a rail, the rail is painted back over it (contact_cut in the row frame). The ptap1 strip lies under the VSS rail, is contacted to it along its length, and meets the strip of the next cell across the abutment. The pSD band is drawn over the full width in every cell so that the bands of neighbouring cells merge. Magic's own pSD around the strip grows past the cell edges, so ``make cell`` clips it to the cell and adds the band to the GDS (flow/fix_gds.py).

The NWell band is drawn only in a cell that contains PMOS devices (the loads of the tail-less cells and cml2cmos_x1) or an n-well tie, and such a cell ties its own band to VDD under the VDD rail, so it needs no tap cell beside it. It stops 0.31 um short of the top edge, so the bands of two flipped rows lie 0.62 um apart (NW.b) and never meet at a corner. Every other cell keeps NWell out of the band. The N+ active areas of such a cell stay below y = 7.25 um or at least 0.32 um inside both side edges, which keeps them 0.31 um away from the NWell band of a neighbouring cell (NW.d).

3 Bias rail
===========

The bias rail carries net VBIAS at the position below.

======================  =========  ===========================  ===========================
Shape                   Layer      y                            x
======================  =========  ===========================  ===========================
Bias rail               Metal3     5.46 to 5.88                 full width
======================  =========  ===========================  ===========================

The rail is 0.42 um wide and centred on y = 5.67 um, at mid-height, so a flipped row keeps it in place. Inside a cell, Metal3 is used for the bias rail only. The other 26 Metal3 tracks are left to routing. VBIAS is never placed on a shared supply rail, and the rail carries no DC current.

4 Pins
======

Signal pins are vertical Metal2 shapes, 0.20 um wide and centred on the Metal2 tracks at x = 0.24 + 0.48 k. The P and N pins of a differential pair lie on adjacent tracks. The pin names are listed below.

==========================  ===============================================
Pins                        Use
==========================  ===============================================
AP/AN, BP/BN, DP/DN, SP/SN  differential data, second data and select inputs
CKP/CKN                     differential clock input
YP/YN, QP/QN                differential outputs
Y                           CMOS output of cml2cmos_x1
VDD                         supply, VDD rail
VSS                         ground, VSS rail
VBIAS                       tail bias, bias rail
IREF                        reference current input of cml_bias only
==========================  ===============================================

5 Level classes
===============

Every differential signal belongs to one of the two classes below. A bottom pair whose sources sit on VSS (the clock pair of the latch, flip-flop and divider, the select pair of cml_mux2_x1, the B pair of cml_xor2_x1) only turns off when its low input falls near the threshold voltage, so these inputs need the larger clock-class swing.

======  ========================================================  ======================================================================  ================  ====================
Class   Outputs                                                   Inputs                                                                  Swing per side    Output high
======  ========================================================  ======================================================================  ================  ====================
data    cml_lat_x1, cml_dff_x1, cml_div2_x1, cml_mux2_x1,         DP/DN, AP/AN of every cell, BP/BN of cml_mux2_x1, the inputs of the     500 to 900 mV     within 60 mV of VDD
        cml_xor2_x1                                               clock drivers and of cml2cmos_x1
clock   cml_buf_x1, cml_buf_x2                                    CKP/CKN, SP/SN, BP/BN of cml_xor2_x1, and any data input                650 to 800 mV     within 20 mV of VDD
======  ========================================================  ======================================================================  ================  ====================

Both classes go high to VDD, so a clock-class output may drive a data-class input. The clock class's high stays nearer VDD because the current of a tail-less cell follows it. A data-class output never drives a clock-class input. The clock drivers are the only cells that turn the data class into the clock class.

6 Rail current
==============

The rails carry DC current within the kit's limits below, stated for 11 years at 105 C (SG13G2 Process Specification, section Maximum Current Densities).

=========================  =================
Item                       Limit
=========================  =================
Metal1 current density     1 mA per um width
Current per via            0.4 mA
Rail segment, 2.52 um      2.52 mA
=========================  =================

A rail shared by two flipped rows carries the current of both rows. Blocks feed the rails from Metal4 straps through via stacks at a pitch that keeps every rail segment and every via within these limits.

7 Row-end tap
=============

cml_tap is 1.44 um wide and ends every row. It contains a ptap1 strip under VSS and an ntap1 tie in the NWell band, contacted to VDD, and it carries both rails and the bias rail. It differs from the other cells as given below.

- Its ptap1 strip stops 0.24 um short of both side edges (x = 0.24 to 1.20). A strip running into the end of a row would place Activ at the row's outer edge, where the pSD band ends with it and pSD.c1 fails. Its pSD band still runs over the full width.
- It draws the NWell band over its full width. Its ntap1 tie (x = 0.24 to 1.20, y = 10.31 to 10.75) stays 0.24 um inside the NWell at both sides and 0.28 um below its top, to meet NW.e.
