..  ---------------------------------------------------------------------------
..  cells.rst
..  Central cells of the MERAC library
..  ---------------------------------------------------------------------------

=====================
MERAC central cells
=====================

1 Cells
=======

The central cells are the SCAL gates scal_inv_p, scal_inv_n and scal_xnor2_p, the
static input in_cmos2dr and the sampling latch out_dr2cmos. Every one of them sits on
the row template and passes drc, abutment, lvs, pex, lef and original in the sign-off
run. The SCAL gates follow the topology of the MERAC row template, section 7. The
cells are listed below with their drawn size. Unless a section names another
run, the figures of this document come from ``signoff run signoff/merac.toml``
in the CI run of commit 32b3bab (2026-12-20, spec/values.csv of that run), and
areas are its lvs figures (CELL.area_um2). The SCAL gates are drawn as the
released gate of the MERAC row template, section 7.7.

==============  ==========================  =====  ===========  ============
Cell            Function                    Sites  Width (um)   Area (um²)
==============  ==========================  =====  ===========  ============
scal_inv_p      Y = !A, P gate              19     9.12         53.63
scal_inv_n      Y = !A, N gate              19     9.12         53.63
scal_xnor2_p    Y = !(A ^ B), P gate        40     19.20        112.90
in_cmos2dr      Y = A, Y_N = !A, static     12     5.76         33.87
out_dr2cmos     Q = A at the PC peak        18     8.64         50.80
==============  ==========================  =====  ===========  ============

The kit's cells of the same tasks are smaller, because their row is 3.78 um tall and
holds neither the Metal2 tracks nor a tap ring. sg13g2_inv_2 and sg13g2_buf_1 take
7.26 um² each, and sg13g2_dfrbp_1 holds one bit in 52.6 um² (from their LEF). One bit
of a SCAL pipeline, scal_inv_p with scal_inv_n, takes 107.25 um². The sign-off goal
pipeline_bit_area_um2 (at most 52.6 um²) is not met, and section 4 states what
bounds it.

2 scal_xnor2_p
==============

2.1 Circuit
-----------

scal_xnor2_p is a released SCAL P gate (MERAC row template, section 7.7). Its
switches take their own output on the gate, a release device in parallel with each
restore device clears the restore node while XP is high, and a reset empties XP as
PC rises. Its evaluation tree is a DCVS tree of two levels (A and A_N
from XP, then B and B_N), described to the EvalTree primitive as A.B+A_N.B_N for the
Y side and A.B_N+A_N.B for the Y_N side (MERAC row template, section 7.1). The guards
of each output are the dual of its side in NMOS, in series with the restore device
gated by the other output, so the Y stack conducts for A != B and the Y_N stack for
A = B. The devices are listed below.

======  ===========  =============  =====  =====  ======  ==============
Device  Role         Type           Drain  Gate   Source  W / L (um)
======  ===========  =============  =====  =====  ======  ==============
MP1     pair         sg13_lv_pmos   Y      Y_N    PC      0.15 / 0.13
MP2     pair         sg13_lv_pmos   Y_N    Y      PC      0.15 / 0.13
MP3     switch       sg13_lv_pmos   Y      Y      n1      0.45 / 0.13
MP4     switch       sg13_lv_pmos   Y_N    Y_N    n2      0.45 / 0.13
MP5     function     sg13_lv_pmos   m1     A      XP      0.45 / 0.13
MP6     function     sg13_lv_pmos   m2     A_N    XP      0.45 / 0.13
MP7     function     sg13_lv_pmos   n1     B      m1      0.45 / 0.13
MP8     function     sg13_lv_pmos   n2     B_N    m1      0.45 / 0.13
MP9     function     sg13_lv_pmos   n1     B_N    m2      0.45 / 0.13
MP10    function     sg13_lv_pmos   n2     B      m2      0.45 / 0.13
MP11    source       sg13_lv_pmos   XP     VBP    VDD     0.15 / 0.40
MN12    guard        sg13_lv_nmos   Y      A      g1      0.15 / 0.13
MN13    guard        sg13_lv_nmos   Y      B      g1      0.15 / 0.13
MN14    guard        sg13_lv_nmos   g1     A_N    r1      0.15 / 0.13
MN15    guard        sg13_lv_nmos   g1     B_N    r1      0.15 / 0.13
MN16    restore      sg13_lv_nmos   r1     Y_N    VSS     0.15 / 0.13
MN17    guard        sg13_lv_nmos   Y_N    A      g2      0.15 / 0.13
MN18    guard        sg13_lv_nmos   Y_N    B_N    g2      0.15 / 0.13
MN19    guard        sg13_lv_nmos   g2     A_N    r2      0.15 / 0.13
MN20    guard        sg13_lv_nmos   g2     B      r2      0.15 / 0.13
MN21    restore      sg13_lv_nmos   r2     Y      VSS     0.15 / 0.13
MN22    release      sg13_lv_nmos   r1     XP     VSS     0.15 / 0.13
MN23    release      sg13_lv_nmos   r2     XP     VSS     0.15 / 0.13
MN24    reset        sg13_lv_nmos   XP     PC     VSS     0.15 / 0.13
======  ===========  =============  =====  =====  ======  ==============

Two tree devices lie in series where the inverter has one, so they are 0.45 um wide.
In sizing runs on the schematic, with wiring estimated from the extracted inverter
(decks not in the repository), 0.35 um was the least that passed 4 fF at 200 MHz at
the slow corners, and 0.45 um also kept the inverter's margins of 225 MHz and 5 fF. The
switches share a diffusion with the tree and take its width. Wider guards and
restore devices fight the rising rail and stop the overturn at ss and ss_cold, so
they keep the inverter's size.

2.2 Function
------------

The function bench places scal_xnor2_p between two scal_inv_n drivers and a
scal_inv_n load, with 4 fF on every rail, at 200 MHz. After three cycles of 00 it
applies 01, 11, 10, 00, 10, 11, 01 and 00, so each of the eight ordered pairs of
vectors with different outputs occurs once and every vector follows a correctly
stored opposite output (design review S3). Each vector is judged at the first PC
peak after it reaches the gate. One more vector follows the last judged one,
because an input change at the sampling point releases the guard that holds the 0
rail. The figures of the sign-off run are listed below. At tt and ss_cold the
bench refuses the run, because VBP still moves 15.6 mV and 10.2 mV over the
judged cycles, more than the 10 mV it allows (MERAC row template, section 7.5).
The figures of those two corners, in parentheses, are read from the samples of
the refused runs with the bench's own measure (xnor.samples and xnor.figures on
the run folders).

============================  ==================  =========  =========  =========
Row                           Limit               tt         ss         ss_cold
============================  ==================  =========  =========  =========
scal_xnor2_p_one_level        at most 0.10 V      (0.035)    0.505      (0.299)
scal_xnor2_p_zero_level       at most 0.10 V      (0.017)    0.301      (0.176)
scal_xnor2_p_wrong_samples    0                   (0)        0          (0)
============================  ==================  =========  =========  =========

The released cell, biased through the shifter pair, misses both levels at ss and
ss_cold, though every value is right. The worst vector at both corners is 00
after 10. The cell's r1 and r2 carry 3.4 fF of wiring, 1.5 fF of it to VBN, which
couples into the lines, and the three rows stand as listed misses in
signoff/pending. The first drawing of the cell ran its Y_N lane beside the VBN
track and Y beside VBP, 1.69 fF and 0.86 fF to lines that follow PC, and missed
both levels at ss and ss_cold (0 rail 0.390 V at ss_cold). Its outputs now keep
the PC track between them and away from the bias tracks, with 3.7 fF on each
output in all, 0.43 fF from Y_N to VBN and 1.01 fF between the outputs
(``signoff extract``).

tests/test_xnor.py runs the same bench on the schematic with MP10, the one tree device
that only the 10 branch uses, lengthened to 10 um. The released gate still overturns
then, so no vector is counted wrong, and the test stands as the listed miss
test:xnor_weak_branch. With the drain of MP10 cut off n2, the bench counts a 10 vector
wrong, and no other vector.

3 in_cmos2dr
============

3.1 Circuit
-----------

in_cmos2dr turns a static CMOS signal into the dual-rail input of a P gate. Y follows
A through two inverters. Y_N follows A through a pass gate that is always on and one
inverter, so that both paths have about the same delay. The devices are listed below.

======  ===========  =============  =====  =====  ======  ==============
Device  Role         Type           Drain  Gate   Source  W / L (um)
======  ===========  =============  =====  =====  ======  ==============
MP1     first_p      sg13_lv_pmos   an     A      VDD     0.70 / 0.13
MN2     first_n      sg13_lv_nmos   an     A      VSS     0.55 / 0.13
MP3     out_p        sg13_lv_pmos   Y      an     VDD     0.45 / 0.13
MN4     out_n        sg13_lv_nmos   Y      an     VSS     0.30 / 0.13
MN5     pass_n       sg13_lv_nmos   ad     VDD    A       0.35 / 0.13
MP6     pass_p       sg13_lv_pmos   ad     VSS    A       0.60 / 0.13
MP7     out_p        sg13_lv_pmos   Y_N    ad     VDD     0.45 / 0.13
MN8     out_n        sg13_lv_nmos   Y_N    ad     VSS     0.30 / 0.13
======  ===========  =============  =====  =====  ======  ==============

The sizes were balanced on the extracted cell. The pass gate drives about 2 fF of
wiring on ad, and in the sizing runs the sizes that balanced the schematic left Y_N
87 ps late on the extracted cell. The PC, VBP and VBN tracks pass through the cell unused.

3.2 Skew and change time
------------------------

The skew is the time between the 50% crossings of Y and Y_N, taken as the worst over
rising and falling A with a 50 ps input edge, into the inputs of a scal_inv_p and 4 fF
on each rail. Its limit is 25 ps. A P gate decides near the PC trough, and the rails
of in_cmos2dr must not both sit on one side of its switching level then. With the
inputs changed at legal times the gate gave correct levels with up to 400 ps of skew
on the schematic in a probe that is not in the repository, so the limit is set by
what the sized cell reaches with room for wiring. In another such probe a cell whose
pass gate had lost its PMOS showed 427 ps at tt.

in_cmos2dr may change A anywhere from three eighths to three quarters of the period
(trough at 0). An earlier change opens the guard that holds the 0 rail of the
scal_inv_p it drives before its sampling point, and at ss_cold and 100 MHz that rail
then fails the 0.10 V level.

The change-time bench runs at 200 MHz with the load of every rail to ground. It
sweeps the change from a quarter to three quarters of the period in nine even steps,
both ends included, once with A rising and once with A falling, and judges the
scal_inv_p that it drives at every PC peak. Its first two steps lie before the
window. The sample at the PC peak of the cycle in which A changes keeps the old
value, and the next one carries the new one. The figures of the sign-off run, over
the whole sweep, are listed below.

============================  ==================  =========  =========  =========
Row                           Limit               tt         ss         ss_cold
============================  ==================  =========  =========  =========
in_cmos2dr_skew               at most 25 ps       3.6 ps     3.8 ps     2.8 ps
in_cmos2dr_wrong_samples      0                   0          0          0
in_cmos2dr_p_one_level        at most 0.10 V      0.017      0.034      0.019
in_cmos2dr_p_zero_level       at most 0.10 V      0.049      0.063      0.097
============================  ==================  =========  =========  =========

Every sample carries the right value. At every corner the worst 0 rail follows a
change of A from 0 to 1 before the window, at 0.3125 of the period at tt and ss and
at a quarter of the period at ss_cold. After a change at three eighths of the period
or later the 0 rail stays at 0.050 V or lower (``python -m merac.studies.interface
phases`` on the run folders of the bench).

4 out_dr2cmos
=============

4.1 Circuit
-----------

out_dr2cmos reads the output pair of a P gate and holds a static Q. An NMOS input pair
on a tail gated by PC writes a latch of an NMOS sense pair and two long PMOS loads, and
an inverter from S_N drives Q, so Q equals A. The sense pair has its own p-tap ring,
strapped on Metal1 to VSS, and dummy poly on both sides. The devices are listed below.

======  ===========  =============  =====  =====  ======  ==============
Device  Role         Type           Drain  Gate   Source  W / L (um)
======  ===========  =============  =====  =====  ======  ==============
MN1     input        sg13_lv_nmos   S_N    A      T       0.45 / 0.13
MN2     input        sg13_lv_nmos   S      A_N    T       0.45 / 0.13
MN3     tail         sg13_lv_nmos   T      PC     VSS     0.60 / 0.13
MN4     pair         sg13_lv_nmos   S      S_N    VSS     0.15 / 0.13
MN5     pair         sg13_lv_nmos   S_N    S      VSS     0.15 / 0.13
MP6     load         sg13_lv_pmos   S      S_N    VDD     0.15 / 0.25
MP7     load         sg13_lv_pmos   S_N    S      VDD     0.15 / 0.25
MP8     out_p        sg13_lv_pmos   Q      S_N    VDD     0.45 / 0.13
MN9     out_n        sg13_lv_nmos   Q      S_N    VSS     0.30 / 0.13
======  ===========  =============  =====  =====  ======  ==============

4.2 Operation
-------------

The latch can be written only while PC and the 1 rail of the P gate are both high. The
1 rail of a P gate rides PC from the trough, where the gate decided, so the latch is
written on the rising half of PC, once PC has passed the write point, and holds from
then until the rising half of the next cycle. The 0 rail stays at VSS and never
writes. Sizing cannot move the write to the peak itself, because the write current is
greatest there. Q is therefore judged over the half cycle with PC below VDD/2,
through the trough, and its delay is taken from PC rising through VDD/2. The delay
limit of 2.0 ns leaves a tenth of the period at 200 MHz for Q to settle before that
half cycle begins. The delay figures are at 200 MHz. At 100 MHz PC passes the write
point later, and the delay exceeds 2.0 ns at ss and ss_cold. For the models of step 3
the cell is a latch that is open while PC is high, with the P gate's output valid over
the whole open time.

The write point is the level of PC, as a fraction of VDD, at which a 1 input riding PC
overturns a latch holding the other value (DC sweep). Its limit of 0.85 keeps at least
0.15 VDD of drive at the peak.

The figures of the sign-off run are listed below.

============================  ==================  =========  =========  =========
Row                           Limit               tt         ss         ss_cold
============================  ==================  =========  =========  =========
out_dr2cmos_one_level         at most 0.10 V      0.0002     0.0003     0.0003
out_dr2cmos_zero_level        at most 0.10 V      0.0002     0.0003     0.0001
out_dr2cmos_wrong_samples     0                   0          0          0
out_dr2cmos_delay             0 to 2.0 ns         1.13 ns    1.83 ns    1.73 ns
out_dr2cmos_write_point       at most 0.85 VDD    0.65       0.66       0.76
============================  ==================  =========  =========  =========

5 Area
======

One bit of a SCAL pipeline takes 107.25 um², 2.0 times the 52.6 um² of
sg13g2_dfrbp_1. The width of a SCAL inverter is set by one row of four
diffusions across the cell, listed below from left to right.

=======================================  ==========
Item                                     Width (um)
=======================================  ==========
Activ keep-out at the left edge          0.62
Tree device and switch, one diffusion    1.44
Space to the ring                        0.24
Pair in its tap ring, with dummy poly    2.70
Space to the ring                        0.24
Switch and tree device, one diffusion    1.44
NWell enclosure and NWell space          0.62
Tail reset                               0.87
Activ keep-out at the right edge         0.62
Total                                    8.79
=======================================  ==========

Eighteen sites hold 8.64 um, so the cell takes nineteen. The reset is an NMOS
device gated by PC, and the PC track is reached only from the main row, so it
stands at the row's end outside the NWell body. The two release devices fit in
the restore row beside the input legs and add no width. Without the reset the
row would take 7.30 um and sixteen sites, as the guarded-restore cells did. The
height does not help. PMOS Activ of a P gate can lie only between y 1.66 um
(0.31 um of NWell spacing above the restore NMOS row) and 5.40 um (below the
pSD of the n-tap strip), and the ring alone takes 1.67 to 1.78 um of that. A
row of switches under the ring collides with it, because the switch gates need
their contact at the upper end and the poly must clear the ring by 0.07 um
(Gat.d). Nine sites, which the goal would need, are out of reach while every
pair keeps its own ring and the template keeps three Metal2 tracks. The pending
row of the goal states these bounds.

A trial layout with the whole tree beside the pair took 42.3 um² a cell, but it
added about 0.7 fF to Y and failed the feasibility margins of 225 MHz and 5 fF
at the slow corners on its extracted netlist, so it was not kept. That layout is
not in the repository.
