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
cell may add an NWell body below the band. The edges below are the same in every
cell, so a junction between any two cells is legal by construction. The rules
are quoted from the SG13G2 Layout Rules.

=============================  =================================================  ==============================
Shape                          Edges (um)                                         Rule it meets
=============================  =================================================  ==============================
NWell band                     y 5.04 to 6.27, x from -0.24 to width + 0.24       NW.e 0.24 on the n-tap strip
NWell body of a P gate         y 0.62 to 5.04, x from 0.31 to width - 0.31        half of NW.b (0.62)
pSD strip                      y -0.18 to 0.18, x from -0.07 to width + 0.07      pSD.c1 0.03, Cnt.g2 0.09
pSD of PMOS groups             Activ grown by 0.18 in x and 0.30 in y             pSD.c 0.18, pSD.i 0.30
Device Activ, side edges       at least 0.62 from either side edge                half of NW.b plus NW.c
Tap strips (Activ)             y -0.15 to 0.15 and 5.73 to 6.03, full width       merge with the neighbour
=============================  =================================================  ==============================

P gates use the tall body and N gates the band alone. Every NWell is tied to
VDD, so NW.b applies between bodies of two neighbours and not the wider rule for
wells on different nets. The band and the pSD strip overhang the side edges in
the same way as the kit's own cells, so the standalone DRC of a single cell sees
the tap strips enclosed. An N-gate device must stay 0.31 um below the band
(NW.d) and its tap ring 0.24 um below it (NW.f), which limits the pair width of
an N gate to 1.0 um.

3 Tap policy
============

Every cell is tapped by itself. A p-tap strip runs along the VSS edge and an
n-tap strip along the VDD edge, with one contact centred on every site, so the
strips of abutted cells merge into one.

Each cross-coupled pair has its own tap ring: an n-tap ring around the PMOS pair
of a P gate and a p-tap ring in its own pSD ring around the NMOS pair of an N
gate. The ring is 0.30 um of Activ with its inner edge 0.33 um from the pair's
Activ (pSD.j 0.30 plus pSD.c1 0.03). A dummy GatPoly line 0.07 um outside each
end of the pair's diffusion (Gat.d) sits inside the ring. The ring is contacted
on the side away from the gate contacts, because the gate straps cross the
other side.

Note that the ring's Metal1 is not strapped to a rail. The pair's outputs leave
the ring on Metal1 at both sides and the PC and bias tracks block Metal2 above
it, so the ring is tied through its own well (P gate) or the substrate (N gate).
merac_tap will add ties where a block wants more and serve as the row end cap.

4 Gate frame
============

A SCAL gate is drawn once, in the P frame, and an N gate is the same drawing
mirrored about the PC track centre (y' = 5.88 um - y) with NMOS leaves. In the P
frame every gate contact is centred on the PC track, so the PC-gated switches
take a Via1 straight onto it, and the devices hang below it. The mirror moves the
current source's bias contact from VBP to VBN and its rail strap from VDD to VSS.

The Metal1 and Metal2 wiring levels of the P frame are listed below.

=========================  ==============  ===========================================
Wiring                     Centre y (um)   Joins
=========================  ==============  ===========================================
Gate contact row           2.94            every gate, under the PC track
Cross-coupling lane 1      3.48            Y output strap and the gate of device 2
Cross-coupling lane 2      3.89            Y_N output strap and the gate of device 1
Tail lane                  2.08            both function devices and the current source
Input pin top              4.30            A and A_N straps end here
=========================  ==============  ===========================================

The devices are placed in one row, from left to right: function device (A),
current switch, the guarded sense pair, current switch, function device (A_N)
and the current source. Neighbouring diffusion straps of one net are joined by
Metal1 jumpers, and the jumpers of Y and Y_N cross the tap ring.

Every Via1 has 0.05 um of Metal1 past it on two opposite sides (V1.c1 of the
deck's full rule set) and every Metal1 island holds at least 0.09 um² (M1.d).

5 Pins
======

The pins of a SCAL gate are listed below. Signal pins are the Metal1 straps,
taken whole. The outputs also carry their cross-coupling lane as a Metal2 pin
shape, because the lane lies at the PC track's spacing (M2.e, 0.24 um) and
leaves no room for a router's own Metal2 stub on the strap below it.

=====  =========  ========  ======================================================
Pin    Layer      Dir.      Shape
=====  =========  ========  ======================================================
A      Metal1     input     strap from the gate contact of the A function device
A_N    Metal1     input     strap from the gate contact of the A_N function device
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
