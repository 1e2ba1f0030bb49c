..  ----------------------------------------------------------------------------
..  template.rst : MERAC row template and gate frame
..  ----------------------------------------------------------------------------

=====================
MERAC row template
=====================

1 Site and rails
================

Every MERAC cell sits on one row template, so any two cells abut in any flip.
Rows are flipped alternately, with VDD rails shared between a row and the one
above and VSS rails shared with the one below. The values are given in
merac/template.py and the generators read them from there.

The site and the supply rails are listed below.

=====================  ==========================================================
Item                   Value
=====================  ==========================================================
Site                   merac_site, 0.48 um by 5.88 um, CLASS CORE, SYMMETRY Y
Height                 5.88 um, 14 horizontal tracks of 0.42 um
Cell width             whole multiple of 0.48 um
VSS rail               Metal1, 0.44 um wide, centred on y = 0
VDD rail               Metal1, 0.44 um wide, centred on y = 5.88 um
=====================  ==========================================================

The power clock and the two SCAL biases run on Metal2 tracks at fixed heights
over the full cell width. A cell that does not use a track passes it through, so
a filled row carries all three nets without a break.

=====  =================  ============  ========
Net    Centre y (um)      Width (um)    Track
=====  =================  ============  ========
VBN    1.26               0.20          3
PC     2.94               0.40          7
VBP    4.62               0.20          11
=====  =================  ============  ========

The template is symmetric about the PC track: VBN and VBP lie 1.68 um below and
above it, and the rails 2.94 um. This is used by the gate frame of section 4.
The rails have the width of the kit's own core rails. VBN and VBP use the least
Metal2 width (M2.a, 0.20 um), and PC is drawn at 0.40 um for its lower
resistance along the row, so its neighbours keep the wide-line spacing (M2.e,
0.24 um).
The tracks run against the kit's vertical Metal2 direction, so a row can't be
crossed on Metal2 and vertical routing over the cells uses Metal4.

2 Wells, implants and keep-outs
===============================

Every cell carries an NWell band along its VDD edge over its full width, and a
cell may add an NWell body below the band. The band, the strips and the insets
below are the same in every cell, so a junction between any two cells is legal
by construction. The rules are quoted from the SG13G2 Layout Rules.

=============================  =================================================  ======================================
Shape                          Edges (um)                                         Rule it meets
=============================  =================================================  ======================================
NWell band                     y 5.04 to 6.27, x from -0.24 to width + 0.24       NW.e 0.24 on the n-tap strip
NWell body of a P gate         y 1.35 to 5.04 (xnor 1.40), 0.31 in from sides     half of NW.b, NW.d 0.31 to the stacks
NWell body of an N gate        y 4.53 to 5.04, stack Activ grown by 0.31 in x     half of NW.b, NW.c 0.31
pSD strip                      y -0.18 to 0.18, x from -0.07 to width + 0.07      pSD.c1 0.03, Cnt.g2 0.09
pSD of PMOS groups             Activ grown by 0.18 in x and 0.30 in y             pSD.c 0.18, pSD.i 0.30
Restore NMOS of a P gate       Activ y 0.74 to 1.04                               pSD.d 0.18 to the pSD strip
Restore PMOS of an N gate      Activ y 4.84 to 5.14, pSD up to 5.44               pSD.d1 0.03 to the n-tap strip
Device Activ, side edges       at least 0.62 from either side edge                half of NW.b plus NW.c or NW.d
NWell body of a static cell    from 0.31 below its PMOS up to the band            half of NW.b, NW.c 0.31
Tap strips (Activ)             y -0.15 to 0.15 and 5.73 to 6.03, full width       merge with the neighbour
nBuLay block (32/21)           y 0 to 6.27, x from -0.52 to width + 0.52          NBLB.a 1.50 in a one-site cell
=============================  =================================================  ======================================

A P gate has one body under its main row. Its lower edge lies 0.31 um above
the restore NMOS (NW.d) and 0.33 um below the n-tap ring of the pair, which
needs 0.24 um (NW.e). An N gate has the band and one small body around its
restore PMOS, and the body reaches up into the band. Every NWell is tied to
VDD, so NW.b applies between bodies of two neighbours and not the wider rule
for wells on different nets. The band and the pSD strip overhang the side edges
in the same way as the kit's own cells, so the standalone DRC of a single cell
sees the tap strips enclosed. An N-gate device must stay 0.31 um below the band
and the stack body (NW.d) and its tap ring 0.24 um below the band (NW.f), which
limits the pair width of an N gate to 1.0 um. In an N gate the pSD of the
restore PMOS lies 0.31 um from the pSD ring of the pair, which is the least pSD
space (pSD.b).

The kit's DRC deck generates nBuLay under every NWell wider than about 3 um. In
two rows that share a VDD rail the bands merge into a strip too thin for it,
but each P gate body generates an island of its own, and two P gates offset in
x across the rail leave islands closer than NBL.b (1.5 um). Every cell therefore
draws the nBuLay block layer over its full height, so no MERAC NWell carries
nBuLay. Its overhang of 0.52 um keeps a one-site cell's block at the least block
width (design review, section 4.2).

3 Tap policy
============

Every cell is tapped by itself, and a row needs merac_tap only at its two ends,
where it serves as the end cap. The ties of the library are listed below.

=============  ====================================================  =========================
Tie            Where                                                 Cells
=============  ====================================================  =========================
p-tap strip    Activ y -0.15 to 0.15 over the full width, one        every cell
               contact centred on every site
n-tap strip    Activ y 5.73 to 6.03 in the NWell band, as above      every cell
Pair ring      n-tap ring round a PMOS pair, or p-tap ring in its    scal_inv_p, scal_inv_n,
               own pSD round an NMOS pair, strapped to its rail      scal_xnor2_p, out_dr2cmos
Tap columns    p-tap column from the p-tap strip up to y 2.40 and    merac_tap
               n-tap column in an NWell body from y 3.54 up to the
               n-tap strip, 0.34 um wide, each strapped to its rail
=============  ====================================================  =========================

The strips of abutted cells merge into one along the row. Every NWell of a cell
reaches the band, so every PMOS sits in a well tied by the n-tap strip, and
every NMOS sits in substrate tied by the p-tap strip of its own cell. The
latch-up rules LU.a and LU.b of the SG13G2 Layout Rules allow 20 um from any
source or drain diffusion to a tie of its well or substrate. No device of a
MERAC cell lies farther than the row height (5.88 um) from either strip, so a
row holds the rules at any length and there is no greatest distance between
merac_tap cells.

merac_tap is three sites wide. It is placed at both ends of every row (the end
cap of the OpenROAD tapcell step) and wherever a block wants more ties, for
example beside a macro. The band, the pSD strip and the nBuLay block of a cell
reach 0.24, 0.07 and 0.52 um past its side edges, so the end cap of a row
reaches 0.52 um past the row's end, and a block keeps its macros and die edge
that far away. The sign-off configuration names merac_tap as the library's
tap, so the drc check judges every row cell placed between two merac_tap
cells. A one-site cell checked alone with the kit's maximal rule set fails
pSD.k and M2.d (design review, section 4.2), which no row can show, because the
strips and tracks of its neighbours continue through it.

3.1 Pair rings
--------------

Each cross-coupled pair has its own tap ring. The ring is 0.30 um of Activ with
its inner edge 0.33 um from the pair's Activ (pSD.j 0.30 plus pSD.c1 0.03), or
0.07 um past the lower gate contacts of the pair (Gat.d) where those reach
further. A dummy GatPoly line 0.07 um outside each end of the pair's diffusion
(Gat.d) sits inside the ring. It runs 0.20 um past the diffusion at both ends,
so that a line beside a 0.15 um pair still holds 0.09 um² (Gat.e). The ring has
one contact on each side, just above the output jumpers, because the gate
straps cross its top and the output drops to the restore stacks cross its
bottom.

The left contact of the ring is strapped on Metal1 straight up to the upper
rail of the P frame, which is VDD, the rail of the n-tap ring. The N gate is
the same drawing mirrored about the PC track, so there the strap reaches VSS,
the rail of its p-tap ring. The strap passes left of the cross-coupling
straps and crosses only the Metal2 tracks.

A pair whose shared source is a supply, such as the latch of a sampling cell,
is drawn with its source strapped to the same upper rail instead of a Via1 onto
the PC track (SensePair parameter source = "rail").

The restore stacks have neither a ring nor dummy poly. They are not a
cross-coupled pair, because the restore drains are the inner nodes r1 and r2
and not the outputs. The stacks lie 0.59 um from the tap strip of the rail that
their restore sources are tied to.

4 Gate frame
============

A SCAL gate is drawn once, in the P frame, and an N gate is the same drawing
mirrored about the PC track centre (y' = 5.88 um - y) with every device type
exchanged. In the P frame every gate contact of the main row is centred on the
PC track or 0.74 um below it, and the devices hang below the track. The restore
stacks sit between the VSS rail and the VBN track, below the pair, and the
current source sits between the VBP track and the VDD rail. The mirror moves
the current source's bias contact from VBP to VBN, its rail strap from VDD to
VSS and the restore stacks from the VSS rail to the VDD rail.

The main row holds three diffusions. From left to right it holds the tree from
XP to n1 followed by the Y switch, the pair in its ring, and the Y_N switch
followed by the tree from n2 to XP. A switch and the tree device next to it
share n1 or n2, and the two pair devices share their source, which a Via1 on
its strap and a Metal2 tab below the track take onto PC. That landing spreads
over both pair gates for the area of M1.d. Each switch gate is tied across its
own channel to the output strap beside it. The evaluation tree is given to its
primitive as one series-parallel description per output (section 7.1), and the
restore stacks are derived from the same description. The reset device
(TailReset primitive) stands right of the main row, outside its NWell body, with
its gate contact on the PC track and its tail strap joined to XP of the right
tree half. The two release devices (ReleaseSwitch primitive) stand in the
restore row at the two ends of the cell.

The Metal1 and Metal2 wiring levels of the P frame are listed below, from the
top.

=========================  ==============  ========  ==============================================
Wiring                     Centre y (um)   Layer     Joins
=========================  ==============  ========  ==============================================
Source bias contact        4.62            Metal1    current source gate, Via1 onto the VBP track
Cross-coupling lane 2      4.21            Metal2    Y_N output strap and the gate of device 1
Cross-coupling lane 1      3.48            Metal2    Y output strap and the gate of device 2
Gate contact row           2.94            Metal1    switch gates across to their outputs, pair
                                                     gates, reset gate (Via1 onto PC)
Pair source                2.57            Metal1    Via1 on the shared source strap, Metal2 tab
                                                     up to PC
Lower gate contacts        2.20            Metal1    tree and pair gates, down to the restore stacks
Tail lane                  2.08            Metal2    XP of the left column to the reset's tail strap
Input rows                 1.65            Metal1    A and A_N from the tree across to their legs
Stack jog row              1.47            Metal1    outputs across to the stack drains
Restore gate contacts      1.26            Metal1    restore gates under the VBN track, release
                                                     gates on XP
Release lane               0.70            Metal2    r1 and r2 to the release devices
Guard input rows           0.52            Metal1    A and A_N legs along the rail side to the
                                                     guard gates
=========================  ==============  ========  ==============================================

The tree devices are contacted only at the lower end of their gates and the
switches only at the upper end. The strap that a switch shares with a tree
device therefore has no room for the Metal1 area of M1.d, and it is drawn
without contact, because the shared diffusion already joins the two devices.
XP at the left end of the row rises straight to the current source above it,
and the source's bias contact is shifted right by one M1.b from that riser. A
column left of the A contact takes XP down to the left release gate, and the
reset's tail strap takes it down to the right one. The tail lane joins the two
columns between the VBN and PC tracks, because a lane beside a bias track
couples the tail's swing into the bias line that the shifter pair drives.

The restore stacks form one diffusion below the pair. From left to right it
holds the guard and the restore device of the Y stack, the shared rail tap, and
the restore device and the guard of the Y_N stack, so the inner nodes need no
wiring and the rail tap drops straight onto the rail. The stack has the pitch
of the pair, so the restore gates lie straight below the lower gate contacts of
the pair, which carry the other output, and the rail tap lies below the pair's
source. The output drains at the two ends are reached by short Metal1 doglegs
from drops beside the pair, through the bottom of the ring. The drops leave the
pair's diffusion two Metal1 spaces from its lower gate straps, which lowers the
coupling between the outputs. Each inner node is grown downward under its
restore device to a Via1 onto the release lane, which runs to the release
device at its end of the cell.
The guards are contacted at the lower end of their gates. A and A_N come down
from the lower gate contacts of the tree, cross over the release gates on the
input rows, and drop beside the stack to the guard rows, all on Metal1.

The Y_N cross-coupling lane lies one M2.b under the VBP track, 0.53 um above the
Y lane, instead of next to it. That lowers the coupling between the outputs by
about 0.2 fF and adds about as much to VBP.

Every Via1 has 0.05 um of Metal1 past it on two opposite sides (V1.c1 of the
deck's full rule set) and every Metal1 island holds at least 0.09 um² (M1.d).
The inner nodes of the stacks are grown under their restore devices for that
area (over the guard gates in scal_xnor2_p), and the bias landing of the source
is grown downward. A Metal1 line beside one
wider than 0.30 um, such as the VSS rail, keeps 0.22 um (M1.e).

4.1 Gates with parallel branches
--------------------------------

scal_xnor2_p has a different frame, because its ten restore devices and their
four inputs do not fit under the pair. From left to right it holds the tree
with the current source above it and the release row below it, four input
columns, the restore row, and the two switches with the pair in its ring
between them. The tree and the switches with the pair sit in two NWell bodies
(y 1.40 um up to the band), and the restore row lies between them at the
height of the inverter's stacks.

The restore row is one NMOS diffusion, as in the inverters, and reads
r1 -B_N- g1 -B- Y -A- g1 -A_N- r1 -Y_N- VSS -Y- r2 -A_N- g2 -A- Y_N -B_N- g2 -B- r2
before it is mirrored into place. Gates of the same input are joined in
GatPoly, A_N, A and B by nested bridges over the row and B_N by one bridge under
it, so each input reaches the row through one contact. The tree is two
diffusions, n1 -B- m1 -A- XP -A_N- m2 -B_N- n1 and m2 -B- n2 -B_N- m1. Its gates
carry no contact on the row. The two B gates are joined over it and the two
B_N gates under it, and each input is contacted below the tree, so every strap
of the tree rises to its lane. The source is turned over so that its bias
landing keeps clear of the m1 lane landings.

The release row (ReleaseReset primitive) holds the reset and the two release
devices in two NMOS diffusions by the VSS rail under the source, and reads
XP -PC- VSS -XP- r1 and r2 -XP- VSS. XP is shut in by the tree's lanes and
input rows everywhere but at the source, so the row sits where XP can reach it.
XP leaves the source tail on a drop between the bias pad and the m1 landing,
0.245 um wide, passes under the bias landing and over the n1 strap, and comes
down the left side to the XP strap. The release gates are joined in GatPoly
over the row and contacted next to r1, where a Metal1 tie from the XP strap
meets them. The reset gate rises in GatPoly to a contact and Via1 on the PC
track, left of the tree. The row lies 0.41 um above the rail, so the gates keep
pSD.j (0.30 um) from the rail's pSD, and its second diffusion stands one Gat.b
clear of the head of the tree's A contact. r2 runs on to the row along its tie
lane. r1 cannot, because the r2 lane lies between, so it takes a lane under the
ties from the inner r1 strap of the restore row.

The outputs are kept away from the bias tracks, because VBN and VBP follow PC
and couple its swing onto a rail that is to hold its level. Over the restore
row Y runs on Metal1 between the PC and VBP tracks, where the n1 lane lies
below it, and Y_N runs on Metal2 midway between VBN and PC, so PC lies between
the outputs over the whole cell. The Y_N strap of the restore row is capped by
the A exit, so it lands one M2.b over VBN and rises to its lane on Metal2. The
wiring levels of this frame are listed below, from the top.

=========================  ==============  ========  ==============================================
Lane                       Centre y (um)   Layer     Joins
=========================  ==============  ========  ==============================================
m2, n2                     5.03            Metal2    tree straps, and n2 to the Y_N switch
m1                         4.21            Metal2    tree straps
XP                         3.90            Metal1    from the source tail to the left side, down
                                                     to the release row
Y                          3.90            Metal1    restore row straps, up to the ring strap
Y                          3.90            Metal2    past the ring strap down to the pair's Y lane
n1                         3.48            Metal2    tree straps and the Y switch
Y_N                        2.08            Metal2    restore row straps, midway between VBN and PC
Y_N                        1.93            Metal1    from the restore row under the Y switch to the
                                                     pair's lower Y_N contact
Y_N landing                1.67            Metal2    the capped Y_N strap, rising to 2.08 um
r1, r2 ties                0.75            Metal2    under the restore row, r2 on to the release row
r1                         0.34            Metal2    inner r1 strap of the restore row to the
                                                     release row, under the r2 tie
=========================  ==============  ========  ==============================================

The inputs run from their contacts under the tree on Metal1 rows to the
columns, and from there to their exits from the restore row. The columns are
the input pins. The tree hangs from its gate pads on the PC track, so a wider
device reaches further down, and the contact rows (A_N, B, A, B_N) follow its
Activ at 0.27, 0.61, 0.95 and 1.29 um below it. At the 0.45 um of the size
table they lie at y 2.00, 1.66, 1.32 and 0.98 um. The B_N row must keep M1.e
from the VSS rail, which limits the tree devices to 0.91 um, and the NWell body
limits the switches to 1.01 um. The generator refuses wider devices. Widths of
0.60, 0.70, 0.80 and 0.90 um for the tree and the switches together were built
and passed the drc and lvs checks of ``signoff run signoff/merac.toml`` with
the schematic changed to match.

The couplings of the outputs are listed below beside those of scal_inv_p. They
are sums of the capacitors between the named nets in the netlist that
``signoff extract signoff/merac.toml`` writes to build/extracted, on the cells of
commit deaf8fe.

===================  ===========  ============
Coupling (fF)        scal_inv_p   scal_xnor2_p
===================  ===========  ============
Y to VBN             0.05         0.05
Y to VBP             0.02         0.16
Y to PC              0.42         0.58
Y_N to VBN           0.05         0.43
Y_N to VBP           0.30         0.30
Y_N to PC            0.19         0.56
Y to Y_N             0.91         1.01
Y in all             2.27         3.68
Y_N in all           2.37         3.77
===================  ===========  ============

When the outputs ran beside the bias tracks over the restore row, Y_N carried
1.69 fF to VBN, Y carried 0.86 fF to VBP, each output about 5.0 fF in all, and
the function testbench failed at ss and ss_cold. Its figures on the cell before
the release row are given in the MERAC central cells, section 2.2.

The released drawing was extracted the same way on commit caeb4ef. Its outputs
carry 3.88 fF (Y) and 3.98 fF (Y_N) in all, 1.03 fF between them and the same
0.43 fF from Y_N to VBN. The restore nodes carry 3.45 fF (r1) and 3.41 fF (r2),
of which 1.79 fF lies between the r1 and r2 lanes, against 0.79 fF and 0.83 fF
on commit 7f11dd5, before the release row.

The cell is 19.20 um wide (40 sites), as before the release row.

5 Pins
======

The pins of a SCAL gate are listed below. Signal pins are Metal1 straps, taken
whole. The outputs also carry their cross-coupling lane as a Metal2 pin shape,
because the lane lies at the PC or VBP track's spacing and leaves no room for a
router's own Metal2 stub on the strap below it. The tail and release lanes are
internal wiring and the LEF lists them as obstructions.

=====  =========  ========  ======================================================
Pin    Layer      Dir.      Shape
=====  =========  ========  ======================================================
A      Metal1     input     strap from the lower gate contact of the A tree device
                            down to y = 1.52 um, between the VBN and PC tracks
A_N    Metal1     input     the same strap of the A_N tree device
Y      Metal1, 2  output    strap from the pair's Y diffusion and lane 1
Y_N    Metal1, 2  output    strap from the pair's Y_N diffusion and lane 2
PC     Metal2     clock     track 7
VBP    Metal2     input     track 11
VBN    Metal2     input     track 3
VDD    Metal1     power     upper rail
VSS    Metal1     ground    lower rail
=====  =========  ========  ======================================================

6 Proof of abutment
===================

The template edges are proved by the abutment check of ``signoff run
signoff/merac.toml``, which places every pair of row cells in every flip with
shared rails and runs the kit's DRC deck on the array. CI runs it on every
landing with at most 500 junctions, and a release run covers every junction.

7 Gate topology
===============

7.1 Circuit
-----------

The SCAL gates as read from True Single-Phase Adiabatic Circuitry (section IV-A)
do not work on SG13G2. An output can fall only through the pair device gated by
the other output, so after one data change the old high rail stays near 2\|Vtp\|
and from the next cycle both rails rise with PC and stay high. MERAC therefore
adds one restore stack of the opposite device type to each output. The stack
runs from the output through a guard device to a restore device and on to the
opposite rail (VSS in a P gate, VDD in an N gate). The guard takes the input of
the function device on its own side and the restore device takes the other
output, so a stack conducts only when its output is to be low (P gate) or high
(N gate) and the other output has moved. The stacks give every output a defined
level in every cycle, and a data change releases the old level instead of
fighting it. Note that a stack still pulls on an output that rises too slowly
once the other output has moved, which sets the upper end of the working window
(section 7.3). The current source, the PC-gated switches and the single PC phase
of SCAL are kept.

The devices of the guarded-restore gate, which the cells carried up to commit
7f11dd5 and from which the released gate of section 7.7 grew, are listed below.
The N gate is the same circuit with every device type exchanged, the source
biased by VBN and the restore stacks tied to VDD.

======  ==========  ============  ========  ========  ========  ==============
Device  Role        Type          Drain     Gate      Source    W / L (um)
======  ==========  ============  ========  ========  ========  ==============
MP1     pair        sg13_lv_pmos  Y         Y_N       PC        0.15 / 0.13
MP2     pair        sg13_lv_pmos  Y_N       Y         PC        0.15 / 0.13
MP3     switch      sg13_lv_pmos  Y         PC        n1        0.15 / 0.13
MP4     switch      sg13_lv_pmos  Y_N       PC        n2        0.15 / 0.13
MP5     function    sg13_lv_pmos  n1        A         XP        0.15 / 0.13
MP6     function    sg13_lv_pmos  n2        A_N       XP        0.15 / 0.13
MP7     source      sg13_lv_pmos  XP        VBP       VDD       0.15 / 0.20
MN8     guard       sg13_lv_nmos  Y         A         r1        0.15 / 0.13
MN9     guard       sg13_lv_nmos  Y_N       A_N       r2        0.15 / 0.13
MN10    restore     sg13_lv_nmos  r1        Y_N       VSS       0.15 / 0.13
MN11    restore     sg13_lv_nmos  r2        Y         VSS       0.15 / 0.13
======  ==========  ============  ========  ========  ========  ==============

The function devices and the restore guards of a gate follow from one
description of its evaluation tree, a string per output with '.' for devices in
series from XP towards the output node and '+' for parallel branches. Leading
devices that branches share are drawn once, as in a DCVS tree. The guards of
each output are the dual of that output's string (series and parallel
exchanged) in the opposite device type, in series with the restore device that
the other output drives. The descriptions of the SCAL gates are listed below.

============  ==========================  ==============================================
Cell          Y side, Y_N side            Guards of Y, guards of Y_N
============  ==========================  ==============================================
scal_inv_p    A, A_N                      A; A_N
scal_xnor2_p  A.B+A_N.B_N, A.B_N+A_N.B    (A or B) then (A_N or B_N); (A or B_N) then
                                          (A_N or B)
============  ==========================  ==============================================

The primitives derive every device from the description. A tree that is one
series path from n2 through XP to n1, with one guard device per output, is
drawn in the frame of section 4. A two-input tree with parallel branches is
drawn in the frame of section 4.1, and any other description is refused.

The sizes live in merac/cells/sizes.py, which both the layout generators and the
feasibility bench read. Every device of the inverters is at the least width,
because the adiabatic charging current through the pair is a few microamperes. The source
length sets the overturn strength and with it the energy per cycle. It was
first chosen at 0.50 um on the schematic. The cells as first drawn added about
2.5 fF of wiring to every output and 1.0 fF between the two outputs of a pair
(figures of ``signoff extract``), and only a source of 0.20 um kept the extracted
cells inside the window of section 7.3 at the slow corners. The compacted cells
of section 4 carried 2.27 fF on Y, 2.37 fF on Y_N and 0.91 fF between them in
scal_inv_p, with the source unchanged. The released gate is drawn with a
0.30/0.13 um source (section 7.7).

7.2 Operation
-------------

PC is a sinusoid from 0 V to VDD. VBP and VBN are copies of PC with no shift,
clipped to the rails. The source of a P gate conducts while PC is below
VDD - \|Vtp\| and that of an N gate while PC is above Vtn, which is about 60% of
the cycle at tt. A P gate decides near the PC trough and is sampled at the
peak, and an N gate decides near the peak and is sampled at the trough.

The output levels of each gate type are listed below.

=======  ======================================  ======================================
Gate     1 rail                                  0 rail
=======  ======================================  ======================================
P gate   rides PC through the pair, up to the    held at VSS by its restore stack
         PC peak, down to about \|Vtp\|
N gate   held at VDD by its restore stack        rides PC through the pair, down to the
                                                 PC trough, up to about VDD - Vtn
=======  ======================================  ======================================

The inputs of a P gate come from an N gate and change only near the PC peak, so
its 1 input is at VDD and its 0 input rides PC while it decides. The same holds
for an N gate with the roles exchanged.

7.3 Stated levels and working window
------------------------------------

At its sampling point every P and N gate must hold its 1 rail at VDD - 0.10 V or
higher and its 0 rail at 0.10 V or lower. Both levels switch the function
devices of the next gate fully on or hold them off at every corner. Each gate
must also reach a correct output within two PC cycles of a legal input, from a
legal state, from rest (every node at 0 V, supplies and PC ramped up over two
cycles), with both rails high and with both rails low, and keep it. The starts
with both rails high or low begin with the bias lines settled. The two-cycle
start holds when PC ramps up with VDD. When PC starts later, the outputs are
valid only once the bias lines have settled, for which the sign-off benches
allow 300 ns.

The levels are spec rows of scal_inv_p and scal_inv_n, measured on the
extracted cells by the bench levels of ``signoff run signoff/merac.toml`` (a
P-N-P-N cascade with 4 fF on every rail, biased by the shifter pair). The worst
figures at tt, ss and ss_cold of ``signoff run signoff/merac.toml --only
spec,faults,goals`` on the tree of commit e1e292c are listed below.

==========================  ===========  ===========  ========
Row                         Limit (V)    Worst (V)    Corner
==========================  ===========  ===========  ========
scal_inv_p_one_level        0.10         0.050        ss
scal_inv_p_zero_level       0.10         0.014        ss
scal_inv_n_one_level        0.10         0.016        ss
scal_inv_n_zero_level       0.10         0.005        ss
==========================  ===========  ===========  ========

The working window is listed below. The feasibility check of CI runs the
extracted cells at each of its points, from every start and in both patterns.

===================  ==============================================================
Item                 Value
===================  ==============================================================
PC frequency         100 MHz to 200 MHz
Rated load           4 fF outside the cell on every rail, of which at most 0.5 fF to
                     the other rail of the pair
Nominal margins      225 MHz at 4 fF, and 5 fF at 200 MHz, at ss and ss_cold, without
                     mismatch
===================  ==============================================================

The former gate as drawn and extracted failed with 4 fF at 300 MHz (ss and
ss_cold) and 500 MHz (ss), at 8 fF (ss and ss_cold), and with 1.5 fF between
the rails (ff). Those cases are kept as candidates of the former gate on
schematics (former_300mhz and the like). There only 500 MHz at ss, the coupled
rails at ff and VBN 0.45 V below PC at ss_cold still fail, because a schematic
carries none of the wiring, and these three stay as listed misses.

The drawn cells are also run at 300 MHz, at 8 fF and with 1.5 fF between the
rails, at every corner, from every start and in both patterns (cells_300mhz,
cells_8ff and cells_coupled). Their results on the extracted cells and their
listed misses are given in section 7.7. The margins hold for nominal devices
only, and mismatch at the rated load is left to the mismatch bench (design
review T4).

7.4 Candidates
--------------

Each candidate below was run by the candidate study of the feasibility bench,
``make candidates`` on the tree of commit 98faa69. The study runs a candidate
as a schematic (the cells row as the extracted cells) over every case of the
four-stage P-N-P-N cascade: tt, ss, ss_cold and ff, from a legal state, from
rest, with both rails high and with both rails low, patterns ...010... and
...0111..., 20 cycles at 200 MHz, at the load its file states. It then runs
the candidate at tt with 4 fF on every rail at 200, 150 and 100 MHz. The energy
is that of the four gates over three whole repeats of the data, with the energy
returned to PC counted back and every source counted (PC, VDD, and the bias
sources or the supply of the shifter pair). The charge ratio is the charge a
cycle taken from VDD, the shifter's supply included, at 100 MHz over that at
200 MHz. The light-load level is the worst drop of a 1 rail or rise of a 0 rail
of stages 1 to 3 with 1 fF on every rail at tt, ss and ss_cold, at 100 and
200 MHz. Every bias line carries the track of a filled row over four cells
(3.07 fF). The schematics have no wiring and no junction areas.

=====================  ====================================  =======  ========================  ========  ============
Candidate              Change to the paper's gate            Cases    Energy at 200, 150 and    VDD       Light-load
                                                             passed   100 MHz (fJ)              charge    level (V)
=====================  ====================================  =======  ========================  ========  ============
paper                  none, first-guess sizes               0        no overturn               n/a       fails
return_pair            diode-connected pair to PC            0        109.7, 145.9, 218.3       1.98      fails
rail_pair              opposite-type pair to the rail,       32       99.2, 132.0, 197.4        1.83      0.001
                       source 0.15 / 0.30 um
rail_pair_long_source  the same, source 0.15 / 0.50 um       16       79.6, 105.6, 157.9        1.79      fails
gated_long_source      guarded restore stacks, source        16       60.9, 81.1, 121.6         1.79      fails
                       0.15 / 0.80 um, cases at 6 fF
gated_shifted          guarded stacks, source 0.50 um,       8        37.5, 49.4, 73.7          1.66      fails
                       VBP and VBN shifted 0.4 V, 6 fF
scal                   guarded stacks, source 0.20 um        32       112.9, 150.7, 225.8       1.89      fails
cells                  scal as drawn and extracted           32       111.9, 149.9, 225.6       1.81      fails
self_switch            guarded stacks, switches gated by     12       20.4, 22.5, 26.5          1.43      fails
                       their own output, shifter pair
released_pc_bias       released gate (section 7.7), VBP      32       38.0, 45.8, 61.9          1.55      0.007
                       and VBN equal to PC
released               released gate and shifter pair        32       26.4, 28.4, 32.1          1.33      0.008
=====================  ====================================  =======  ========================  ========  ============

The static chain of four sg13g2_inv_1 with 4 fF on every output takes 10.9 fJ
a cycle at every rate in the same study. The guarded stacks of the drawn cells
fail the light-load level at tt (the 0 rail of stage 3 at 0.112 V in the cells
row), and the paper's gate never overturns, so its energy means nothing.

The released gate with the shifter pair is decided. It passes every case,
takes a quarter of the drawn cells' energy at 200 MHz and a seventh at
100 MHz, holds the stated levels at light load, and its charge into VSS is
almost the same at both rates (1.07). It still misses the charge row from VDD
(1.33 against 1.1) and both energy goals: 1.22 from 100 to 200 MHz, and 2.4
times the static chain at 200 MHz. Section 7.7 gives the path that keeps the
charge from VDD growing as PC slows. The switches gated by their own output
alone (self_switch) take less energy, but they never overturn at ss and
ss_cold, because nothing clears the old 1 rail before the new one rises, and
from rest they fail at tt and ff as well. These are schematic figures. The
drawn released gate and its extracted figures come with the next step of the
order of work.

7.5 Bias lines
--------------

The sign-off benches make VBP and VBN with the shifter pair below, drawn as a
schematic in each deck. Its copies are sized as the sources of the SCAL cells
that the deck holds, its supply follows the deck's VDD, and each line carries
the track of a filled row over four cells of nineteen sites (3.65 fF). The earlier rule held the
level shifters to a shift between -0.4 V and 0 V. It is replaced by the shifter pair below, because a shift made by
following PC tracks the threshold the wrong way (the shift needed falls by
about 0.24 V from tt to ss_cold, while a follower's offset rises by about
0.12 V), and any window made from PC is a fixed fraction of the period.

The shifter pair takes the resting level of each line from its rail through a
diode-connected copy of the source of its gates, and carries PC's swing on top
through a MIM capacitor. A long limiter sets the reference current, and two
transmission gates of long devices carry the DC level to the line. Its devices
are listed below for VBP. VBN is the mirror, with an NMOS copy from VSS and
six PMOS in its limiter. The limiters are stacks because the model library
covers lengths up to 10 um only. With a single limiter of 100 um, outside that
range, the lines took up to 19 cycles to settle from rest (design review,
section 4.3, G1, and a run of this bench on a working copy).

==========  ================  ================================  ==============
Device      Type              Connection                        W / L (um)
==========  ================  ================================  ==============
copy        sg13_lv_pmos      diode from VDD to the reference   0.30 / 0.13
limiter     sg13_lv_nmos,     reference to VSS, gates on VDD    0.15 / 10 each
            ten in series
resistor    two transmission  reference to the line             0.15 / 4 each
            gates in series
coupling    cap_cmim          PC to the line                    5 by 5
==========  ================  ================================  ==============

The levels of the settled lines with the bench's load are listed below, from
``python -m merac.studies.shifter`` (200 MHz, and ``--frequency 100``) on the
tree of commit dbed82c. The source overdrive is how far a line goes past its
reference when its gates conduct hardest: VBP below its reference at the PC
trough, VBN above its reference at the PC peak. The last two columns are the
highest VBP and the lowest VBN of a start from rest, with every node at 0 V
and the supply and PC ramped over two cycles.

=========  ==========  =========  ========  =========  ========  =========
Corner     VBP trough  VBP over-  VBN peak  VBN over-  VBP from  VBN from
           (V)         drive (V)  (V)       drive (V)  rest (V)  rest (V)
=========  ==========  =========  ========  =========  ========  =========
tt         0.370       0.461      0.812     0.505      1.364     -0.096
ss         0.313       0.408      0.840     0.439      1.183     -0.012
ss_cold    0.219       0.364      1.026     0.479      1.132     0.000
ff         0.485       0.480      0.719     0.630      1.575     -0.249
=========  ==========  =========  ========  =========  ========  =========

The pair draws 0.27 uA from its supply at tt on average (0.21 uA at ss_cold),
almost all of it the references' current, and the bench counts it against the
four gates of the cascade. Settled, VBN falls 0.10 V below VSS at its trough at
tt and 0.21 V at ff, and VBP rises to 1.330 V and 1.504 V at its peak. At
100 MHz the settled levels are within 0.15 V of those above, and from rest at
ff VBN reaches -0.297 V. While the reset holds XN at VDD the N source then sees
up to 1.62 V from gate to drain, above the 1.5 V rating (design review,
sections 4.3, G2, and 4.4, R2). The 5 x 5 um capacitor carries more of PC's
swing onto the lines than the 3 x 3 um of the schematic decision, and it is
needed to hold the lines against the charge that the drawn gates couple into
their tracks (section 7.7). One pair is rated for the bench's load of two P
and two N gates and one filled-row track (design review, section 4.4, R1). A
legal start in the feasibility bench begins each line at its settled trough
level, taken from a run of the pair alone.

A sign-off deck is one file for every corner, so it cannot start from those
levels. It starts from its DC operating point at a PC trough, where each line
sits at its reference instead of below it, and runs for 300 ns with its data
changing before it judges anything (60 cycles at 200 MHz, 30 at 100 MHz). Its
post script then refuses the run if VBP at the PC troughs or VBN at the PC
peaks moves by more than 10 mV over the judged cycles. The move is read off a
straight line fitted through those samples. The post scripts first took the
spread of the samples, and in the schematic runs of every sign-off bench at
tt, ss and ss_cold (``signoff sim signoff/merac.toml BENCH --schematic`` on the
tree of commit 616da5a) the largest spread was 5.4 mV, on VBN in the levels
bench at ss. On the extracted cells with the 5 x 5 um capacitor a settled line
carries a ripple that follows the data of the gates coupled into it, up to
32 mV from the highest to the lowest sample in the xnor bench at tt (``signoff
run signoff/merac.toml --only spec,faults,goals`` on the tree of commit
c179dcf), so the spread no longer tells a settling line from a settled one and
the fitted line replaced it. The ripple itself is not judged. The light-load
chain, with five shifter pairs, still moved 10.1 mV on its fitted line at ss
after 300 ns, and runs a lead of 450 ns.

7.6 Current source
------------------

The bench current_source measures the source MN7 (0.30 / 0.13 um) of
scal_inv_n as the shifter pair biases it in use. The deck holds the pair of
section 7.5 and runs for its 300 ns lead before it judges. A, Y and Y_N are
held at VDD, so the switch and the function device of the Y branch are fully
on, and at each PC peak the reset is off. The figure is the VSS current at the
last of four PC peaks, where VBN is highest and the N gate decides.

The extracted figures are listed below, from the spec values of ``signoff run
signoff/merac.toml`` on the tree of commit c179dcf. The last two columns are
the same deck on the schematic, run in ngspice on the tree of commit e1e292c,
with MN7 as drawn and with MN7 0.60 um wide.

=========  ===========  ============  ============  ===============
Corner     VBN at the   Current (uA)  Schematic     Schematic, MN7
           peak (V)                   (uA)          0.60 um (uA)
=========  ===========  ============  ============  ===============
tt         0.807        19.49         20.24         31.42
ss         0.831        13.44         13.84         18.78
ss_cold    1.020        18.42         18.65         22.33
=========  ===========  ============  ============  ===============

The spec row holds the current between 12.1 uA and 21.4 uA at every corner. The
limits are the lowest and highest extracted figures with a tenth to spare, and
both lie within a factor of two of the tt figure. The shifter raises VBN at
ss_cold to follow the threshold, which keeps the current there within 6% of the
tt figure. On the schematic twice the width raises the current by 1.55 times at
tt, 1.36 at ss and 1.20 at ss_cold only, because the 0.15 um switch and
function device in series also limit it. The fault source_width_doubled
therefore leaves the window at tt and ss_cold.

tests/test_current_source.py takes the lone source device at the bench's own
tail voltage (v(xdut.xn) at the judged peak) and draws the square law through
two points 0.1 V either side of VBN. At tt this gives the current of the
schematic bench within 1.3%, and the test allows 10%.

The bench replaces one that held VBN at 0.70 V, which suited the former source
of 0.15 / 0.20 um biased by PC. The drawn source sees 0.81 V to 1.02 V on VBN
at the peak instead.

7.7 Released gate
-----------------

The released gate is the energy-recovering SCAL gate chosen in section 7.4, and
scal_inv_p, scal_inv_n and scal_xnor2_p are drawn as this gate (sections 4 and
4.1). Its sizes are in merac/cells/sizes.py (GATE, which RELEASED names for the
schematic candidate), and the layout generators and the feasibility bench read
them from there.

The devices of the P gate are listed below. The N gate is the same circuit
with every device type exchanged, the rails exchanged, the source biased by
VBN, and a PMOS reset from XN to VDD.

======  ==========  ============  ========  ========  ========  ==============
Device  Role        Type          Drain     Gate      Source    W / L (um)
======  ==========  ============  ========  ========  ========  ==============
MP1     pair        sg13_lv_pmos  Y         Y_N       PC        0.15 / 0.13
MP2     pair        sg13_lv_pmos  Y_N       Y         PC        0.15 / 0.13
MP3     switch      sg13_lv_pmos  Y         Y         n1        0.15 / 0.13
MP4     switch      sg13_lv_pmos  Y_N       Y_N       n2        0.15 / 0.13
MP5     function    sg13_lv_pmos  n1        A         XP        0.15 / 0.13
MP6     function    sg13_lv_pmos  n2        A_N       XP        0.15 / 0.13
MP7     source      sg13_lv_pmos  XP        VBP       VDD       0.30 / 0.13
MN8     guard       sg13_lv_nmos  Y         A         r1        0.15 / 0.13
MN9     guard       sg13_lv_nmos  Y_N       A_N       r2        0.15 / 0.13
MN10    restore     sg13_lv_nmos  r1        Y_N       VSS       0.15 / 0.13
MN11    restore     sg13_lv_nmos  r2        Y         VSS       0.15 / 0.13
MN12    release     sg13_lv_nmos  r1        XP        VSS       0.15 / 0.13
MN13    release     sg13_lv_nmos  r2        XP        VSS       0.15 / 0.13
MN14    reset       sg13_lv_nmos  XP        PC        VSS       0.15 / 0.13
======  ==========  ============  ========  ========  ========  ==============

Three things change against the guarded-restore gate. The switches take their
own output on the gate instead of PC, so each is a diode from its branch into
its output, and a branch closes once its output has risen to about
XP - \|Vtp\|. The function devices still time the branches, because the 0
input rides PC. The release devices and the reset are new, and the source is
0.30/0.13 um instead of 0.15/0.20 um.

Near the PC trough VBP opens the source and XP rises to VDD. While XP is high
the release devices clear, through its guard, the output whose input is the 1
input, which sits at VDD. The other guard takes the 0 input, which rides PC and
is low there, so the output that is to be 1 is left alone, and the branch that
the 0 input selects raises it. The reset empties XP once PC rises above Vtn, so
the release is off before the 0 input turns its guard on. On the rising edge of
PC the pair carries the 1 rail up with PC, and the restore stack, gated by the
1 rail, holds the 0 rail through the peak. The N gate mirrors all of this
about the PC peak.

When the data does not change, the 1 rail sits near 0.58 V through the trough
at tt, tied to PC by its pair device, while its switch closes only above
XP - \|Vtp\|, about 0.8 V. The switch then passes about 1.1 uA, of which
0.7 uA flows through the pair into PC, so an unchanged P gate takes 2.75 fC a
cycle from VDD at 200 MHz and 4.43 fC at 100 MHz. These are the reviewer's
runs (design review, section 4.3, G3). This path and the shifter's reference
current are why the charge from VDD still grows as PC slows.

The gate's overturn margin was taken by weakening device 1 of every pair in
the cascade by a source in series with its gate (candidate key
pair_offset_mv), at tt, ss and ss_cold, at 200 and 100 MHz, with
``python -m merac.studies.feasibility`` on the candidate files
released_offset_40, _60, _120 and _160 on the tree of commit 98faa69. From a
legal state, and from both rails high or low, 120 mV passes every case and
160 mV fails at ss and 200 MHz. From rest, while the bias lines settle, 40 mV
passes every case and 60 mV fails once (tt, 100 MHz). The failing cases stay
as listed misses. A minimum pair has an offset sigma of about 22 mV (PMOS) and
39 mV (NMOS) from the kit's delvto_mm, and one wrong evaluation in 100 needs
about 52 mV and 92 mV. The settled gate meets that, but the start from rest
does not, and the mismatch benches must judge both. With the drawn sizes below
every one of those failing cases passes (``make feasibility`` on the tree of
commit 9c3ef88), so the drawn gate holds at least 160 mV from a legal state and
120 mV from rest. Larger offsets were not run, and the candidate files keep the
former misses as passed cases.

The schematic decision sized the source 0.15 / 0.40 um and the coupling
capacitor of the shifter pair 3 x 3 um. With those sizes the extracted cascade
passed none of 16 cases (tt, ss, ss_cold and ff, legal and rest starts,
patterns ...010... and ...0111..., 200 MHz, 4 fF on every rail). The same
netlists passed without their wiring capacitors, and also with only their
capacitors to VBP and VBN moved to ground. The tail, r1 and r2 of each gate
couple about 1.4 fF into the bias track of the other polarity and 0.4 fF into
their own, and the lines that the shifter pair drives through its transmission
gates move with that charge. The gate is therefore drawn with a 0.30 / 0.13 um
source and a 5 x 5 um capacitor, and with these sizes the extracted cells
passed every case of the feasibility check in those runs. The sizing runs were
made with the study mode of the feasibility bench on copies of the tree of
commit 1e2ed07 with the sizes changed, and the copies were not kept. The change
and its three findings (R1 shifter load, R2 device voltage, R3 start levels)
are reviewed in the design review, section 4.4.

The feasibility check of the extracted drawn cells (``make feasibility-cells``
on the tree of commit c179dcf) passes 196 of its 224 cases. Every case at the
rated 4 fF at 100 and 200 MHz and with 0.5 fF between the rails passes at every
corner, and so do the margins of section 7.3. The 28 misses are at 300 MHz (ss
and ss_cold), at 8 fF (ss, and ss_cold from rest) and with 1.5 fF between the
rails from rest at ss_cold, and every one is a listed miss.

7.8 Energy per cycle and its split
----------------------------------

The energy study runs the four-stage P-N-P-N cascade of section 7.4 with 4 fF
on every rail and the track of a filled row on VBP and VBN (3.65 fF), at 100,
150 and 200 MHz at tt, ss and ss_cold. Each run starts from a legal state and
carries the data ...0111... on through the flush cycles, so that every cycle of
the energy window holds its input swap. The energy per cycle is taken over the
last 12 data cycles from every source that feeds the cascade (PC, VDD, and the
copies of PC on VBP and VBN or the supply of the shifter pair), with the energy
returned to PC counted back. The ideal drivers of the first-stage inputs are
left out. The static reference is four sg13g2_inv_1 on the same data and loads.
Every cascade run of the study met the levels and settling of section 7.3.

The figures of this section come from ``make energy FORMER=DIR JOBS=3`` on the
tree of commit 40890b1. It extracted the cells and sg13g2_inv_1 of that tree
and ran ``python -m merac.studies.split --former-schematic --released --drawn
build/extracted --static build/extracted --former DIR --out build/energy --jobs
3``. DIR was build/extracted of a working tree of commit 7f11dd5, where the
drawn cells still carry the gate of section 7.1, after ``make cells``,
``signoff extract signoff/merac.toml`` and ``signoff extract
signoff/merac.toml sg13g2_inv_1``. The designs are listed below.

================  ============================================  ===========================================
Design            Gate                                          Netlist
================  ============================================  ===========================================
former            guarded restore stacks and PC-gated           scal_inv_p and scal_inv_n extracted on the
                  switches (section 7.1), VBP and VBN equal     tree of commit 7f11dd5
                  to PC
former schematic  the same gate and sizes                       schematic
released          released gate (section 7.7) at the drawn      schematic
                  sizes, with the shifter pair (section 7.5)
drawn             released gate as drawn, with the shifter      scal_inv_p and scal_inv_n extracted on the
                  pair                                          tree of commit 40890b1
static            four sg13g2_inv_1                             the kit's cell extracted by ``signoff
                                                                extract`` on the tree of commit 40890b1
================  ============================================  ===========================================

The released rows carry the drawn sizes, a 0.30 / 0.13 um source and a
5 x 5 um coupling capacitor. Section 7.4 and the design review give the
figures of the sizes of the schematic decision, for which the study on the
tree of commit c02657e gave 26.45, 28.51 and 32.22 fJ at tt at 200, 150 and
100 MHz.

The energy per cycle of each design is listed below.

========  ========  ===========  ===========  ===========
Design    Corner    100 MHz      150 MHz      200 MHz
                    (fJ)         (fJ)         (fJ)
========  ========  ===========  ===========  ===========
former    tt        225.68       149.93       111.95
former    ss        93.84        62.22        47.36
former    ss_cold   96.50        63.73        48.29
released  tt        49.56        42.97        38.58
released  ss        28.52        25.20        23.34
released  ss_cold   24.63        22.97        21.95
drawn     tt        68.07        63.92        61.56
drawn     ss        48.99        47.18        46.04
drawn     ss_cold   48.37        47.25        46.74
static    tt        12.56        12.56        12.56
static    ss        10.17        10.17        10.17
static    ss_cold   10.10        10.10        10.10
========  ========  ===========  ===========  ===========

At tt the drawn cells take 4.9 times the energy of the static chain at 200 MHz
and 5.4 times at 100 MHz. The released gate on schematics takes 3.1 and 3.9
times, and the former cells 8.9 and 18.0 times. The drawn cells take 1.60 times
the energy of the released schematic at tt and 200 MHz and 1.37 times at
100 MHz. From 200 to 100 MHz the energy of the drawn cells grows by 1.11 at tt,
1.06 at ss and 1.03 at ss_cold, that of the released schematic by 1.28, 1.22
and 1.12, and that of the former cells by 2.02, 1.98 and 2.00. The former gate
on schematics stays within 1.5% of its extracted figures (112.93 fJ at tt and
200 MHz). The static chain takes 12.56 fJ at tt, as in the sign-off bench
energy (``signoff sim signoff/merac.toml energy --corner tt`` on a working tree
of commit 7f11dd5). Section 7.4 gives 10.9 fJ for it. Its runs take the kit's
schematic netlist of sg13g2_inv_1 and hold the last datum through the last
cycle of the energy window, which then holds five input swaps instead of six.

On schematics the study places a 0 V source on every terminal of every device
of the gates and of the shifter pair, and on every capacitor. The energy of
each element is the integral of v * i summed over its terminals, so it includes
what its gate and junctions take. The parts of the P and N gates are added up
by role. The bias lines are the devices, coupling capacitors and tracks of the
shifter pair, or the tracks alone where VBP and VBN are copies of PC. The loads
show the change of the energy stored in the 4 fF capacitors over the window.
The split at tt is listed below, in fJ a cycle, for the released gate and for
the former gate on schematics.

==================================  ========  ========  ========  ========  ========  ========
Part                                Released  Released  Released  Former    Former    Former
                                    100 MHz   150 MHz   200 MHz   100 MHz   150 MHz   200 MHz
==================================  ========  ========  ========  ========  ========  ========
sources                             6.44      5.79      5.40      22.99     15.25     11.34
switches                            13.78     11.68     10.32     43.43     29.63     22.78
function devices                    0.98      1.01      1.05      19.69     13.11     9.82
pairs                               10.20     8.03      6.66      137.19    90.14     66.33
guards, restores, releases, reset   6.15      6.41      6.58      2.57      2.56      2.57
bias lines                          12.02     10.05     8.56      0.00      0.00      0.00
loads                               0.07      0.10      0.12      0.09      0.13      0.18
sum of the parts                    49.65     43.07     38.69     225.97    150.82    113.01
delivered by the sources            49.65     43.07     38.69     225.97    150.82    113.01
of which the input drivers          0.09      0.10      0.11      0.07      0.08      0.08
energy per cycle                    49.56     42.97     38.58     225.89    150.74    112.93
==================================  ========  ========  ========  ========  ========  ========

In the former gate the pairs take 59% of the energy at 200 MHz, and every part
but the restore stacks grows about in proportion to the period. In the released
gate the function devices (about 1.0 fJ) and the guards, restores, releases and
reset (6.2 to 6.6 fJ) take about the same energy at every rate. Its growth of
10.98 fJ from 200 to 100 MHz is shared by the pairs (3.54 fJ), the switches
(3.47 fJ), the bias lines (3.46 fJ) and the sources (1.04 fJ), while the
guards, restores, releases and reset take 0.43 fJ less. The bias lines take 6.5
to 8.0 fJ a cycle more than the shifter pair's supply delivers (table below).
The rest enters through the coupling capacitors from PC and through the gates
of the sources. The figures at ss and ss_cold are in build/energy/report.json
of the same run.

The sum of the parts is compared in every run with the energy that every source
delivers, the input drivers included. Both sides integrate the same time
points, so only a lost element, a wrong sign or a wrong factor moves them apart,
and a run whose parts miss the sources' total by more than 1% is refused. Over
every run of the study the two sides agreed within 1.2e-9 of the total.

Extracted cells hide their devices, so the study meters every port of each cell
instead. The same comparison holds there, and the energy is split between the
P and N gates, the bias lines and the supplies. The split by supply at tt is
listed below. VSS is at 0 V and takes no energy, so only its charge is given.
The bias supply is the pair of PC copies on VBP and VBN for the former cells
and the shifter pair's supply for the released gate and the drawn cells.

========  =====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Design    Rate   PC           PC           VDD          Bias         Energy per   Charge from  Charge into
          (MHz)  delivered    returned     (fJ)         supply       cycle (fJ)   VDD (fC)     VSS (fC)
                 (fJ)         (fJ)                      (fJ)
========  =====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
former    100    149.70       6.56         82.43        0.12         225.68       68.69        151.61
former    150    96.95        4.89         57.69        0.17         149.93       48.08        102.30
former    200    70.41        4.24         45.55        0.23         111.95       37.96        77.65
released  100    37.25        17.26        25.52        4.06         49.56        21.26        23.51
released  150    33.83        15.63        22.07        2.70         42.97        18.39        22.22
released  200    31.09        14.95        20.41        2.04         38.58        17.01        20.95
drawn     100    48.03        29.55        45.55        4.04         68.07        37.96        38.53
drawn     150    46.64        27.99        42.56        2.71         63.92        35.47        38.46
drawn     200    45.77        27.30        41.03        2.06         61.56        34.19        38.21
========  =====  ===========  ===========  ===========  ===========  ===========  ===========  ===========

At tt and 200 MHz the former cells split 34.77 fJ to the P gates and 77.16 fJ
to the N gates, and the drawn cells 28.13 fJ to the P gates, 26.38 fJ to the N
gates and 7.28 fJ to the bias lines. At 200 MHz the drawn cells return 60% of
the energy that PC delivers, the released schematic 48% and the former cells
6%.

The study is rerun with ``make energy FORMER=DIR``, which refuses extracted
cells that hold other than the 14 transistors of the released gate and writes
every figure to build/energy/report.json.
