..  ---------------------------------------------------------------------------
..  static_cells.rst
..  Static, tie, tap and filler cells of the MERAC library
..  ---------------------------------------------------------------------------

=========================================
MERAC static, tie, tap and filler cells
=========================================

1 Cells
=======

The static cells invert, buffer and tie signals of a block, and the tap and
filler cells close and fill its rows. They sit on the MERAC row template like
the gates and carry the rails, the NWell band and the PC, VBP and VBN tracks
straight through, so a filled row is continuous. Every one of them passes drc,
abutment, lvs, pex and lef in the sign-off run, and the six with devices pass
original, which does not compare cells without a device. The figures of this
document come from ``signoff run signoff/merac.toml`` in the CI run of commit
fc93aa8 (2026-12-20). Areas are its lvs figures (CELL.area_um2), and the other
figures are from spec/values.csv and the bench logs of that run. The abutment
check of CI lays 500 of the 528 side-by-side junctions of the sixteen row cells.
A release run on the same build (``signoff run --release``, which fails on the
open items of signoff/pending) laid all 528 with no violation.

The cells are listed below beside the kit's cells of the same function, whose
sizes are taken from the kit's LEF.

============  ============  ============  =====  ==========  =============  =====  ==========
Cell          Function      LEF class     Sites  Area (um²)  Kit cell       Sites  Area (um²)
============  ============  ============  =====  ==========  =============  =====  ==========
merac_inv_1   Y = !A        CORE          5      14.11       sg13g2_inv_1   3      5.44
merac_inv_2   Y = !A        CORE          5      14.11       sg13g2_inv_2   4      7.26
merac_buf_1   X = A         CORE          7      19.76       sg13g2_buf_1   4      7.26
merac_buf_4   X = A         CORE          8      22.58       sg13g2_buf_4   8      14.52
merac_tiehi   HI = 1        CORE          5      14.11       sg13g2_tiehi   4      7.26
merac_tielo   LO = 0        CORE          5      14.11       sg13g2_tielo   4      7.26
merac_tap     tie, end cap  CORE WELLTAP  3      8.47        none
merac_fill_1  filler        CORE SPACER   1      2.82        sg13g2_fill_1  1      1.81
merac_fill_2  filler        CORE SPACER   2      5.64        sg13g2_fill_2  2      3.63
merac_fill_4  filler        CORE SPACER   4      11.29       sg13g2_fill_4  4      7.26
merac_fill_8  filler        CORE SPACER   8      22.58       sg13g2_fill_8  8      14.52
============  ============  ============  =====  ==========  =============  =====  ==========

The MERAC row is 5.88 um tall against the kit's 3.78 um, so a cell of the same
width is 1.56 times as large. The rest of the difference is width. Every device
keeps 0.62 um of Activ keep-out from both side edges for the NWell bodies of
the template (MERAC row template, section 2), so a stage of one finger, 0.81
um of diffusion, takes five sites where sg13g2_inv_1 takes three. merac_buf_4
keeps the kit's width because its devices stand taller, in one finger at the
input and two at the output.

2 Circuits
==========

The inverters and buffers have the total device widths of the kit's cells of
the same drive, so the comparison of section 4 is one of layout alone. The kit
folds its larger devices into two to four fingers to fit its row, and the
taller MERAC row holds merac_inv_2 and the input stage of merac_buf_4 in one
finger and the output stage of merac_buf_4 in two. The devices are listed
below. All are 0.13 um long, and W is per finger.

============  ======  =============  =====  ====  ======  ========  =======
Cell          Device  Type           Drain  Gate  Source  W (um)    Fingers
============  ======  =============  =====  ====  ======  ========  =======
merac_inv_1   MP1     sg13_lv_pmos   Y      A     VDD     1.12      1
merac_inv_1   MN2     sg13_lv_nmos   Y      A     VSS     0.74      1
merac_inv_2   MP1     sg13_lv_pmos   Y      A     VDD     2.24      1
merac_inv_2   MN2     sg13_lv_nmos   Y      A     VSS     1.48      1
merac_buf_1   MP1     sg13_lv_pmos   an     A     VDD     0.84      1
merac_buf_1   MN2     sg13_lv_nmos   an     A     VSS     0.55      1
merac_buf_1   MP3     sg13_lv_pmos   X      an    VDD     1.12      1
merac_buf_1   MN4     sg13_lv_nmos   X      an    VSS     0.74      1
merac_buf_4   MP1     sg13_lv_pmos   an     A     VDD     1.68      1
merac_buf_4   MN2     sg13_lv_nmos   an     A     VSS     0.74      1
merac_buf_4   MP3     sg13_lv_pmos   X      an    VDD     2.24      2
merac_buf_4   MN4     sg13_lv_nmos   X      an    VSS     1.48      2
merac_tiehi   MN1     sg13_lv_nmos   held   held  VSS     0.30      1
merac_tiehi   MP2     sg13_lv_pmos   HI     held  VDD     1.12      1
merac_tielo   MP1     sg13_lv_pmos   held   held  VDD     0.30      1
merac_tielo   MN2     sg13_lv_nmos   LO     held  VSS     0.74      1
============  ======  =============  =====  ====  ======  ========  =======

A tie cell holds the gate of its output device with a diode-connected device
of the other type, so no gate of the block is wired to a rail. The held node
does not reach its rail. In a probe of the extracted cells (deck not
committed) it stood 0.25 to 0.43 V from it 20 ns after power-up, which still
turns the output device fully on, and the output carries no DC load.

merac_tap and the fillers hold no device. Their CDL states the five template
ports alone.

3 Drawing
=========

A static stage is a column of the Inverter or TieStage primitive (merac/static.py):
the NMOS on the VSS rail, the PMOS under the n-tap strip, and their gate pads
facing each other across the channel between them. A Metal1 gate strap joins
the pads and is the input pin. The drains are joined by a vertical output
strap on the drain side, which is the output pin, and the sources drop onto
their rails. Both pins lie on Metal1 and cross the Metal2 tracks, so a router
reaches them between the tracks.

The gate and output straps run beside each other across the whole channel, and
at the least Metal1 space their coupling, doubled by the Miller effect, added
most of the input capacitance that merac_inv_1 had beyond sg13g2_inv_1. The
output strap therefore keeps 0.50 um from the gate strap (Inverter parameter
out_space). The first stage of a buffer keeps 0.30 um, which holds merac_buf_1
to seven sites and merac_buf_4 to eight. Placed primitives keep 0.22 um of
Metal1 between them (M1.e), because the source straps of tall devices join a
rail and run beside their neighbour for more than 1 um.

A stage of several fingers alternates source and drain from a source at its
left end. Its drains cannot pass between the gate pads, so each drain strap
drops a Via1 onto a Metal2 lane, and the lanes run to the output strap beyond
the last diffusion strap. The wiring of the static cells that the template does not fix is
listed below.

=====================  ===========================  ======================================
Wiring                 Centre y (um)                Joins
=====================  ===========================  ======================================
NMOS drain lane        0.75 (Metal2)                NMOS drains of a stage of fingers
PMOS drain lane        5.13 (Metal2)                PMOS drains of a stage of fingers
Buffer link            middle of the second gate    first output to the second gate strap
                       strap (Metal1)
Tie link               lowest or highest 0.26 um    drain of the diode to the gate strap
                       of the gate strap (Metal1)
=====================  ===========================  ======================================

merac_tap is drawn by the WellTie primitive, with a p-tap and an n-tap column
down its middle (MERAC row template, section 3). The fillers are the template
alone.

4 Comparison with the kit's cells
=================================

The compare bench drives each cell and the kit's cell of the same drive from one
ramp of 50 ps through a source of its own, with 10 fF on the output. The
command extracts the kit's cells from the kit's layout, as it does MERAC's.
Input capacitance is the charge drawn over one rise and one fall divided by
twice the swing, and delay is the mean of the rising and the falling delay
through VDD/2. The figures at tt are listed below, with the input capacitance
of the kit's typical Liberty beside the bench's.

============  ===========  ===========  ===============  ==========  ==========
Cell          C in (fF)    Kit (fF)     Kit Liberty      Delay (ps)  Kit (ps)
============  ===========  ===========  ===============  ==========  ==========
merac_inv_1   3.51         3.10         2.87             48.2        46.4
merac_inv_2   5.85         5.98         5.67             33.5        32.8
merac_buf_1   3.24         2.64         2.26             84.2        77.7
merac_buf_4   4.33         4.13         3.70             73.9        70.5
============  ===========  ===========  ===============  ==========  ==========

The specification rows of the sign-off run bound each ratio to the kit's cell
at tt, ss and ss_cold, at most 1.5 for the input capacitance and 1.25 for the
delay. A cell drawn with a device of half its width fails the delay row (fault
inv_1_pmos_halved). The ratios are listed below.

============  =================  =================  ==================
Cell          tt (C, delay)      ss (C, delay)      ss_cold (C, delay)
============  =================  =================  ==================
merac_inv_1   1.13, 1.04         1.14, 1.04         1.14, 1.04
merac_inv_2   0.98, 1.02         0.98, 1.03         0.98, 1.01
merac_buf_1   1.23, 1.08         1.24, 1.09         1.23, 1.09
merac_buf_4   1.05, 1.05         1.05, 1.05         1.05, 1.05
============  =================  =================  ==================

The bench reads the input capacitance of sg13g2_inv_1 1.08 times the value of
the kit's typical Liberty (row compare_input_cap_method, 0.75 to 1.25), which
checks the method at one point. It reads all four kit cells higher than their
Liberty, by 5 to 17%, with the widest gap on sg13g2_buf_1.

5 Tie cells
===========

The ties bench ramps VDD from 0 V in 1 ns with every node at rest and reads the
outputs into 5 fF 20 ns after the ramp. Both rows hold the output within 10 mV of its
rail. The levels are listed below.

===========================  ========  ========  =========
Figure                       tt        ss        ss_cold
===========================  ========  ========  =========
merac_tiehi, VDD less HI     5.6 uV    10 uV     20 uV
merac_tielo, LO              4.1 uV    8.2 uV    20 uV
===========================  ========  ========  =========

6 Tap and fillers
=================

The tap and the fillers have no logic. The sign-off configuration gives each of
them the spacers bench in place of the logic and arcs checks (keys bench and
reason), and the bench bounds what they add to the tracks of a row. It ramps
PC, VBP and VBN of each cell in turn through a source of its own and divides
the charge by the swing and the cell's width. The greatest figure over
merac_fill_1, 2, 4, 8 and merac_tap is listed below against its row, at most
0.25 fF per um, a tenth of the PC load per um of row used for the strap pitch
(MERAC architecture, section 10.1).

========================  ========  ========  =========
Figure (fF per um)        tt        ss        ss_cold
========================  ========  ========  =========
PC, greatest              0.147     0.147     0.147
VBP or VBN, greatest      0.113     0.113     0.113
========================  ========  ========  =========

The greatest figures are those of merac_fill_1, whose track ends add fringe
capacitance that a filled row does not have. merac_fill_8 adds 0.097 fF per
um to PC.

The drc check of the sign-off command places each row cell between taps, and
the configuration names merac_tap as the tap. merac_fill_1 is clean there.
Checked alone with the kit's maximal rule set, the one-site cell fails pSD.k
once and M2.d twice (design review, section 4.2), in a run of the kit's deck
on the built GDS of commit fc93aa8 outside the sign-off run. No row shows these, because the
strips and tracks of the neighbours continue through the cell.
