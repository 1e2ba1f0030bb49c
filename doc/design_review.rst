..  ---------------------------------------------------------------------------
..  design_review.rst
..  Architecture review findings, fixes and tests
..  ---------------------------------------------------------------------------

===================
MERAC design review
===================

1 Review of the architecture
============================

The MERAC architecture was reviewed against the MERAC request before any design work
began. The reviewers had no part in writing the architecture and were given only the
request and the architecture. They worked concrete cases through it, with the kit's
models in ngspice and by calculation, recomputed its budgets and reported only faults
that they could show with a failing case. The architecture was then fixed. Each test
named below comes with the step of the order of work (the MERAC architecture, section 13)
given in its row. The tests of R1, R3, R6 and R8 exist so far, and S3 is covered for
scal_xnor2_p with nominal devices.

2 Findings of the architecture review
=====================================

The nine findings of the architecture review are listed below with the fix adopted for
each and the test that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - scal_inv_p as read from the text of True Single-Phase Adiabatic Circuitry, tt
       models, 200 MHz sinusoidal PC, input alternating every cycle. After one data change
       the old high rail stays near 2\|Vtp\| (0.82 to 0.93 V) because it can fall only
       through the pair device gated by the other rail. From the next cycle both rails
       rise with PC and stay high (1.27 V and 1.40 V at every later peak). The N gate
       sits at 0.21 V on both rails from rest, and neither 1.5 V nor sizes from 0.3 to
       4 um help.
     - high
     - The gate topology is settled in the feasibility bench before sizes are frozen, by
       the smallest change that gives every output a defined return path in every cycle.
       No cell or model relies on a null state. Every gate must be correct within two
       cycles of a legal input from rest or from both rails high or low (the MERAC
       architecture, sections 2, 4 and 9.1).
     - The feasibility bench (step 1 of the order of work), 0,1,0 and ...0111... for
       20 cycles from each start state at tt, ss, ss_cold and ff, with the failing probes
       kept in tests/cases/ as listed misses. It runs in CI, and the stated levels are
       spec rows on the extracted cells. The topology it chose has its own review
       (section 4.1).
   * - R2
     - With VBP above PC, a P gate conducts only while PC is low, so it decides near the
       trough. Inputs swapped then, as the former null-state model allowed, gave 1.32 V
       and 1.35 V at the peak (no value), or the wrong sign with a 4 um by 1 um pair. 2 ns
       into PC low the rails were at 1.12 V and 0.61 V, not at a null.
     - high
     - A P gate is modelled as sampling on the rising edge of PC and an N gate on the
       falling edge. Outputs are judged only at the sampling point, inputs change only
       while the gate is closed, and setup and hold are taken against the closing edge.
       The null-state model is dropped (sections 4 and 6).
     - The logic check of scal_inv_p and scal_inv_n at tt, ss and ss_cold, with the
       Verilog and Liberty views (step 3). A case that swaps inputs inside the open
       window is kept as a listed miss, and the inverted-edge fault must still fail.
   * - R3
     - A 1 um by 0.13 um device has a threshold magnitude of 0.40 V at tt, 0.39 V at ss
       and 125 °C and 0.51 to 0.53 V at ss and -40 °C. With a 4 um pair the high rail of
       the N gate is 0.72 V at ss and 125 °C, which met the earlier level limit, and
       0.60 V at -40 °C, which does not. The TSEL window (V_RP at least 2\|Vtp\|) closes
       in the cold.
     - high
     - The ss_cold corner (ss, 1.08 V, -40 °C) is signed off in CI and used by the
       feasibility bench, the stated levels and the mismatch run (sections 2 and 9.3).
     - The feasibility bench at ss_cold (step 1) and the level rows at ss_cold. The
       listed miss scal_vbn_down passes at ss and 125 °C and fails at ss_cold, which
       stands in for a pair sized to pass only there.
   * - R4
     - Setup and hold of 18 clocked input pins, rising and falling, on 4 by 4 tables at
       3 corners need 3,456 searches and about 27,600 transients, about 106 minutes on
       2 cores against the 12 minutes budgeted. With the pool scaling, the flow-run count
       and the missing cascade study corrected, CI took 79 to 160 minutes against its
       60-minute limit.
     - high
     - Delay and slew tables are 3 by 3, one transient covers every arc of an input
       vector, and constraints are bisected from a bracket. ff, the stdcell comparison,
       the cascade study and 1000-sample mismatch stay outside CI, and the budget comes
       from counted and timed runs (sections 2, 7 and 12). S1 replaces the scalar
       constraints.
     - CI prints stage times and the characteriser's run count, and a 2-core rehearsal
       of .ci/run (taskset -c 0,1) must end within 60 minutes. Every step, from step 1.
   * - R5
     - In the filled and strapped library block, the V_RP of tsel_inv_p (DC, at least
       2\|Vtp\|, 0.79 V at ss) and the VBP of scal_lsp (PC shifted up, at most 0.68 V at
       ss when DC) become one net. Routed LVS fails on the short, or TSEL runs from a
       sinusoid that its bench never assumed.
     - high
     - The three Metal2 tracks carry PC, VBP and VBN only. TSEL cells take V_RP and V_RN
       on the Metal1 pins RP and RN, which the router wires (sections 2, 3 and 4).
     - Routed LVS of the library block with VBP, VBN, RP and RN as four nets and a TSEL
       and a SCAL cell in one row (step 4). A transient of the extracted block with both
       families evaluating (step 6).
   * - R6
     - A static inverter draws only from VDD, so energy code that drops the energy
       returned to PC, flips its sign or integrates half a cycle still passes. 1.59 kΩ
       and 100 fF in series on a 0 to 1.2 V PC at 100 MHz take 11.19 fJ net per cycle
       (hand value and ngspice agree) but 77.2 fJ gross, 6.9 times as much.
     - high
     - A series RC on PC runs through the same code and must land within 5% of the
       formula. The inverter point uses 100 fF, since 10 fF read 22% high (section 9.6).
     - The RC point as a unit test. Deliberate-test-bug patches that drop the returned
       energy or flip the PC sign must each fail it, and are [[fault]] entries of the
       sign-off configuration. Built in step 1, before the first energy figure.
   * - R7
     - The 1.5 V fallback supply reached 1.65 V at ff, above the 1.5 V drain-source
       rating of the model library (1.6 V in its SOA limits). Outputs overshot PC (1.27 V
       on a 1.2 V PC, 1.55 V on 1.32 V), and nothing checked device voltages.
     - medium
     - The fallback is dropped. Any supply change gets its own review and stays within
       1.5 V at every corner. A device-voltage row bounds \|Vds\|, \|Vgs\| and \|Vgd\|
       of every device at every corner (sections 2 and 9.7).
     - The device-voltage row at the signed-off corners, with a case that forces a node
       to 1.6 V and must be reported (step 5).
   * - R8
     - ``make`` wrote views straight into lef/, lib/ and verilog/, so the rebuilt check
       compared each file with itself and an uncommitted generator change passed.
     - medium
     - Built views go to build/views/ and ``make views`` copies them into the committed
       folders. The rebuilt entries compare the two (sections 1 and 8).
     - The fault ``uncommitted_lef_edit`` of the sign-off configuration edits the LEF
       generator without recommitting lef/, and the rebuilt check must fail. Added with
       the first cells (step 1) and run by every ``signoff run``.
   * - R9
     - If the logic check of the P and N gates stays a 'tool:' pending row, the select
       and data swap on scal_mux2_n and the inverted PC edge cannot turn a passing logic
       item into a failing one, so neither fault is caught.
     - medium
     - Each such fault gets a second [[fault]] entry (``command`` and ``says``) on the
       project's own stand-in bench (section 8).
     - ``signoff run --only faults`` must catch both faults on a clean copy in whichever
       mode applies. Comes with the logic check (step 3) and scal_mux2_n (step 6).

3 Cases from the second review of the architecture
==================================================

The four cases below were found in a second review by reading the architecture and the
MERAC request, and nothing was simulated in finding them. Each fix is adopted as the rule
for its part of the work. Each case stands open in signoff/pending under the key shown.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - Delay tables cover the PC transitions of 100, 200 and 500 MHz, but setup and hold
       are scalars taken at 200 MHz. A P gate decides near the trough, a quarter period
       before the 50% crossing of the rising edge (1.25 ns at 200 MHz, 2.5 ns at
       100 MHz), so its constraints scale with the period. A 1.0 ns setup bisected at
       200 MHz needs about 2.0 ns at 100 MHz, so an input from in_cmos2dr changing 1.5 ns
       before the edge has 0.5 ns of slack in timing analysis but arrives after the
       decision. A negative hold from 200 MHz is optimistic at 500 MHz.
     - high
     - Setup and hold are characterised at the same three PC transitions as the delays
       and written as Liberty tables indexed by PC transition (the MERAC architecture,
       section 7). This triples the constraint runs, so the characterisation row of the
       CI budget is recounted from timed runs before step 3.
     - Not built yet. Comes with the characterisation and Liberty views (step 3), with a
       case whose input arrives between the 200 MHz and the 100 MHz setup and must fail
       timing at 100 MHz. Open as ``review:S1_setup_hold_rates``.
   * - S2
     - Outputs are valid only near the sampling point, but the models hold them until
       the next edge. scal_inv_p driving a second scal_inv_p works in Verilog and timing,
       yet in silicon the second gate decides near the trough, where the rails of the
       first are undefined. A P gate driving merac_buf_1, or an N gate driving
       out_dr2cmos, passes the same way, with DRC and LVS clean.
     - high
     - The Verilog model drives the outputs of each gate to X after the opposite PC edge
       plus the hold time of the next stage. A netlist check of the project's own allows
       only P-to-N, N-to-P, static-to-gate and P-to-out_dr2cmos connections and fails on
       any other (section 6).
     - Not built yet. Comes with the Verilog models (step 3) and the connection check of
       the library block (step 4). The three connections above are cases that must read
       X and fail the check. Open as ``review:S2_phase_legality``.
   * - S3
     - A wrong evaluation is defined without regard to the previous output. scal_inv_p
       from rest with inputs 0 then 1 overturns nothing on its first vector. scal_xnor2_p
       in the order 00, 01, 10, 11 gives 1, 0, 0, 1, so vector 10 uses a different branch
       from 01 but needs the same output. A branch too weak to overturn the gate still
       reads correct.
     - high
     - Every legal vector is applied directly after a correctly stored opposite output,
       in both directions, and judged at the first sampling point after the change
       (section 9.3).
     - Covered for scal_xnor2_p with nominal devices by its function bench (MERAC central
       cells, section 2), which applies each of the eight changes of output in turn and
       judges the extracted cell at the first PC peak after it, at tt, ss and ss_cold.
       tests/test_xnor.py plants a weak 10 branch (MP10 at 10 um) on the schematic, but
       the released gate still overturns and no vector is counted wrong, so that test is
       the listed miss ``test:xnor_weak_branch``. With the drain of MP10 cut, a 10 vector
       is counted wrong. The mismatch part comes with the mismatch benches (step 5), open
       as ``review:S3_mismatch_overturn``.
   * - S4
     - VBP and VBN are one net per block, and the shifters have no stated load limit. A
       block with 1 pF on VBP needs about 0.4 mA peak to follow a 0.6 V peak-to-peak swing
       at 200 MHz (2π · 200 MHz · 1 pF · 0.3 V). A shifter sized on a light bench load
       lags and flattens.
     - medium
     - Each shifter has a maximum load on VBP or VBN, at which its shift and phase are
       tested at every corner and stated in its datasheet. Every block is checked to hold
       enough shifters for the load on its VBP and VBN nets (section 9.5).
     - Not built yet. Comes with scal_lsp and scal_lsn and their benches (step 6), with a
       load just past the rated maximum that must fail, and with the shifter count of the
       library, PRBS7 and serialiser blocks (steps 6 and 8). Open as
       ``review:S4_shifter_load``.

The arithmetic of S1 and S4 holds when recomputed (a calculation, not a simulation). A
1.0 ns setup at a fixed phase doubles to 2.0 ns at half the rate, so an input 1.5 ns ahead
of the edge is 0.5 ns late while the scalar shows 0.5 ns of slack. A negative hold at a
fixed phase shrinks to 0.4 times its 200 MHz value at 500 MHz, so the scalar is optimistic
there. For S4, 2π · 200 MHz · 1 pF · 0.3 V is 0.38 mA.

4 Changes to the architecture
=============================

Every later change of gate topology, row template, supply, corners or flow gets a review
of the same kind before the work that depends on it. Its failing cases, fixes and tests
are recorded here in a table of the same form.

4.1 Gate topology
-----------------

The guarded restore stacks of the MERAC row template (section 7) were reviewed before they
were drawn, with the source at 0.50 um as then planned. The reviewer was given only the
MERAC request, the MERAC architecture and that section, wrote its own ngspice decks with
the kit's models, and worked cases at ss_cold and ss. Its five findings are listed below.
The failing cases of T1, T3, T4 and T5 were then written as candidate files in
tests/cases/feasibility/ and are run by the feasibility bench on the extracted cells,
which keeps them as listed misses. T2 is an energy figure and stays open in
signoff/pending, with the mismatch part of T4.

When the cells were drawn, the extracted wiring (about 2.5 fF on every output and 1.0 fF
between the outputs of a pair) cost the slow corners their margin, and the source was
shortened to 0.20 um. The fixes below state the window of the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - At 500 MHz and 4 fF on every rail the P gate does not overturn at ss_cold: the new
       1 rail reaches only 0.44 V near the trough, the old rail stays at 0.66 to 0.72 V,
       and the restore stack of the rising rail pulls it back as PC rises. 300 MHz fails
       at ss and ss_cold, and 8 fF at 200 MHz fails there too. The characterisation plan
       still tabulates 500 MHz and 20 fF.
     - high
     - A working window is stated for the extracted cells: PC from 100 MHz to 200 MHz
       and at most 4 fF outside the cell on every rail (section 7.3). The
       characterisation tables are limited to it, with PC transitions of 100, 150 and
       200 MHz and a max_capacitance of 4 fF.
     - The feasibility check runs the extracted cells at 100 MHz and 200 MHz with 4 fF,
       and at 225 MHz as a margin, every start and pattern. The candidates cells_300mhz,
       cells_500mhz and cells_8ff are listed misses. cells_250mhz has passed at every
       corner since the cells were compacted (section 4 of the MERAC row template), and
       the window is left as stated. The tables are open as ``review:T1_rate_window``.
   * - T2
     - The four-gate cascade draws 157 fJ per cycle at 100 MHz, 79 fJ at 200 MHz and
       32 fJ at 500 MHz at tt, against 6.9 to 13.8 fJ for four static inverters. Energy
       times frequency is constant, so a steady current flows through each source into
       PC. With VBP equal to PC the source conducts while PC is below VDD - \|Vtp\|,
       60% of the cycle at tt, not the half that section 7.2 first stated.
     - high
     - No fix in this step, because the energy is reported and is not a pass mark here.
       Section 7.2 now states the conduction window and section 7.4 the energy beside
       the static chain. The shorter source of the drawn cells raised the energy to
       112.1 fJ at 200 MHz. A narrower bias window lowers it but loses the slow corners
       (T3), so a threshold-tracking shift is left to the level shifters.
     - The energy run of section 7.4. Open as ``review:T2_energy``.
   * - T3
     - VBP 0.2 V above PC at ss and ss_cold with 4 fF: the P gate samples 0.45 V and
       0.65 V at the peak in 5 of 19 samples. VBN 0.45 V below PC fails at ss_cold. The
       unshifted bias had no stated tolerance, and a copy of PC with no shift makes the
       level shifters plain wires.
     - high
     - The bias window is stated (section 7.5): the shifters are held to a shift between
       -0.4 V and 0 V at every corner. The level shifters remain, to buffer PC onto VBP
       and VBN within that window at their stated load.
     - The shift runs of section 7.5. The candidates cells_vbp_up and cells_vbn_down are
       listed misses. The shifter benches of step 6 take their limits from section 7.5.
   * - T4
     - The statement that the slow corners pass with 6 fF did not hold with mismatch: at
       ss, 6 fF and 200 MHz, 11 of 20 Monte Carlo samples put the P gate's 0 rail at 0.12
       to 0.31 V at the peak (2 of 30 at ss_cold). A fan-out of two with 6 fF at ss gives
       0.20 V. At the rated 4 fF, 0 of 30 samples failed at tt, ss and ss_cold.
     - medium
     - The load is rated at 4 fF. The margins of section 7.3 (5 fF and 225 MHz) are
       stated for nominal devices only. Mismatch at the rated load and at the margins
       joins the mismatch bench.
     - The feasibility check runs 5 fF at ss and ss_cold with nominal devices. The
       candidate cells_6ff was a listed miss and has passed since the cells were
       compacted. The mismatch cases are open as ``review:T4_mismatch_load`` until the
       mismatch bench (step 5) runs them.
   * - T5
     - A P gate's 0 rail floats at its own sampling point once the guard input from the
       N gate ahead falls before the peak. With the rated 4 fF split as 2.5 fF to ground
       and 1.5 fF to the other rail, the 0 rail reaches 0.126 V at tt against 0.10 V.
     - low
     - The rated load may hold at most 0.5 fF between the two rails of a pair outside
       the cell (section 7.3). The drawn cells already hold 1.0 fF inside.
     - The feasibility check runs 3.5 fF to ground with 0.5 fF between the rails at every
       corner. The candidate cells_coupled (2.5 fF and 1.5 fF) is a listed miss, with its
       0 rail at 0.127 V at ff.

The bias rule of T3 was later replaced by the shifter pair of the released gate (section 5,
E2), and the energy of T2 is now bound by rows of the sign-off run (section 5, E1 and E3).
With the released gate chosen for the cells, the candidate files of T1, T3, T4 and T5
were renamed former_300mhz, former_500mhz, former_8ff, former_vbp_up, former_vbn_down,
former_6ff, former_250mhz and former_coupled, and now run the former gate on schematics.

The reviewer also worked cases that did not fail. Starts from rest with a ramp of 2 or 10
cycles, both rails forced high or low at four points of the cycle, input changes 0.23 of a
period from the peak or trough, bias lines 250 ps early or late at ss and ss_cold, 100 MHz
at every corner, fan-out of two at 4 fF, and 1 fF between the rails with 0.5 fF to PC all
gave correct outputs. The largest \|Vds\|, \|Vgs\| or \|Vgd\| at ff, from rest, at 100
and 500 MHz with 2 and 20 fF was 1.36 V, under the 1.5 V rating, although the node r2 rose
0.18 V above VDD and n1 and n2 fell 0.20 V below VSS. These figures are the reviewer's own
runs with the 0.50 um source, and no project bench repeats them yet.

4.2 nBuLay block in the row template
------------------------------------

The kit's DRC deck generates nBuLay under every NWell more than about 3 um wide (NWell
sized down by 1.495 um and up by 0.495 um, less the nBuLay block layer). The bands of two
rows that share a VDD rail merge into a strip 2.46 um tall, which generates none, but each
P gate body generates an island of its own. Two P gates in neighbouring rows, offset in x,
left islands 0.26 um apart in x and 0.32 um in y, and the sign-off abutment array failed
NBL.b (1.5 um). Whether a 500-junction sample met that placement depended on the cell list.
The change adds the nBuLay block layer (32/21) to the template over the full height of
every cell, so that no MERAC NWell carries nBuLay.

A reviewer who had no part in the change was given the request, the architecture and the
change. It ran the kit's DRC on abutted arrays, extracted the cells with and without the
block, and simulated the P gate's well current on the extracted cascade at ff. Its
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - NBLB.a (1.50 um least block width) fails on a cell of one or two sites with the
       block drawn 0.24 um past each side: 0.96 um and 1.44 um wide, checked alone by the
       per-cell DRC with the kit's maximal deck.
     - high
     - The block reaches 0.52 um past each side edge, so a one-site cell holds a block
       1.52 um wide.
     - The drc check of every drawn cell in `signoff run`. The filler cells of one and two
       sites come with the static-cell work and are checked there.
   * - B2
     - A one-site cell fails pSD.k (the p-tap implant strip is 0.62 by 0.36 um, 0.223
       um², under 0.25 um²) and M2.d twice (the VBN and VBP tracks are 0.096 um², under
       0.144 um²), with or without the block.
     - medium
     - Not a fault of this change. merac_fill_1 is one site of the template, and the
       sign-off configuration names merac_tap (three sites) as the library's tap, so the
       drc check judges every row cell between taps. A row never shows the failure,
       because the strips and tracks of the neighbours continue through the cell.
     - The drc check of merac_fill_1 in the sign-off run (clean in the CI run of commit
       fc93aa8), and the abutment sample. Alone, with the kit's maximal rule set, the
       built cell of that commit still fails pSD.k once and M2.d twice.
   * - B3
     - The MERAC row template listed no block layer.
     - low
     - Section 2 of the MERAC row template gives the block's edges.
     - None needed.

The reviewer found no other fault. The netlists from `signoff extract` and the LEF views
were byte-identical with and without the block, because Magic ignores 32/21 on input and
the kit's LVS deck reads only drawn nBuLay. No MERAC cell or leaf draws nBuLay itself, so
the block rules NBLB.c and NBLB.d cannot apply. On the extracted cascade at ff (1.32 V,
-40 °C, 200 MHz) the well current of a scal_inv_p peaked at 1.54 uA, and the outputs
stayed between -29 mV and 1.319 V, so no PMOS junction was forward biased. The kit's
documents give no NWell sheet resistance. A 0.3 V shift of the well under the farthest
PMOS, at most 0.9 squares from a tap, would need about 200 kohm per square.

4.3 Released gate and shifter pair
----------------------------------

The released gate and the shifter pair (MERAC row template, sections 7.5 and 7.7) were
reviewed before they were drawn. The reviewer had no part in the change and was given only
the MERAC request, the MERAC architecture and a description of the change with its netlists
and claims. It wrote its own ngspice decks with the kit's models, ran 110 cases on schematic
netlists at tt, ss, ss_cold and ff, and reported the four faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - G1
     - From rest, with every node at 0 V and the supplies and PC ramped over two cycles,
       outputs stay wrong up to cycle 8 (tt, 200 MHz), 16 (ss) and 19 (ss_cold). PC's mean
       rising from 0 to VDD/2 lifts VBP through the capacitor, and the line took about ten
       cycles to come back, so the P sources stayed shut (VBP trough 0.84 V at cycle 3
       against 0.44 V settled). With the lines already settled the same runs are right from
       cycle 2.
     - high
     - The limiters were single devices of 100 um and 60 um, outside the model library's
       length range of up to 10 um. They are now stacks of ten and six devices of 10 um
       (MERAC row template, section 7.5), and the feasibility bench ramps the pair's supply
       with VDD, as the review did. With both, every start from rest is right within two
       cycles at tt, ss, ss_cold and ff (make candidates on commit 98faa69). With the single limiters the same bench still
       failed every start from rest, and two line clamps tried on a working copy first
       shortened the settling only at tt and ff, so they were left out.
     - The drawn cells run every case, starts from rest included, in the feasibility
       check of CI (make feasibility-cells), and the released candidate on schematics in
       make feasibility. The candidate study of section 7.4.
   * - G2
     - In the same starts from rest VBP rose above VDD, so the source of every P gate and
       the last transmission gate saw more than the 1.5 V rating: 2.15 V at ff and
       100 MHz for 36 ns, 1.87 V at tt and 100 MHz, 1.56 V at ss_cold and 200 MHz, with a
       p+ to NWell junction forward-biased by 0.83 V.
     - high
     - The limiter stacks of G1. From rest VBP now peaks at 1.244 V at tt and 1.425 V at
       ff (python -m merac.studies.shifter on commit 98faa69), but VBN falls to -0.236 V at ff while the reset holds XN at VDD, so the N
       source still sees 1.56 V from gate to drain at ff. No fix yet; it is taken up with
       the drawn shifters, and the device-voltage row is to include a start from rest at
       the lightest rated line load.
     - The columns from rest of ``python -m merac.studies.shifter`` (MERAC row template,
       section 7.5). Open as ``review:G2_start_voltage`` with ``bench:device_voltages``.
   * - G3
     - The description said that the switch of an output that is already 1 passes little.
       At tt and 200 MHz such an output sits at 0.58 V through the trough, and its switch
       still has 0.54 V of gate drive and passes 1.12 uA, of which 0.69 uA flows through
       the pair into PC. An unchanged P gate takes 2.75 fC a cycle from VDD at 200 MHz and
       4.43 fC at 100 MHz.
     - medium
     - The text of section 7.7 now says so. The 5.2 fC more that the cascade takes from VDD
       at 100 MHz than at 200 MHz at tt splits into the shifter reference's DC current
       (1.7 fC) and this path into PC (3.8 fC), less 0.3 fC on the N resets.
     - The charge rows of the energy bench (section 5, E1), listed misses; the gate alone
       gives 1.27.
   * - G4
     - The energy goals are missed as well as the charge row: 26.6 fJ at 200 MHz and
       32.1 fJ at 100 MHz at tt (a ratio of 1.21 against a goal below 1.0), and 2.0 times
       four sg13g2_inv_1 with the same loads and data (13.3 fJ), against at most 1.0.
     - low
     - Section 7.4 of the MERAC row template states both misses for the released gate.
       The goals stand in signoff/pending on the drawn cells.
     - Goals scal_energy_rate_ratio and scal_static_energy_ratio of the sign-off run.

The reviewer also ran cases that did not fail. Threshold offsets of 40 mV of either sign on
any one device, and of 100 mV on the pair, switch, source or guard, at ss_cold and 100 and
200 MHz gave no wrong output. Sixteen and thirty-two gates on one shifter pair, a fan-out of
two, input changes 0.15 to 0.25 of a period after the PC peak, constant data, 1 fF on every
rail with 0.9 fF between the rails, 8 fF rails, 225 MHz, and starts with both rails high or
low all gave correct outputs. Once settled, the largest gate-drain voltage of a source was
1.46 V (N gate, ff, 200 MHz). The lines lead PC by 8 to 20 degrees. The transmission gates
pump the VBN reference down from 0.28 V to 0.18 V at tt and 200 MHz and to 0.03 V at
100 MHz. It found the limiters outside the model's length range and that ten 10 um devices
in series give the same current within 6%, which led to the fix of G1. These figures are the
reviewer's runs, on the single limiters, and no project bench repeats them.

4.4 Released gate as drawn
--------------------------

The extracted netlists of the drawn released inverters first failed the cascade at
every corner. With the schematic sizes (a 0.15/0.40 um source and a 3 x 3 um coupling
capacitor in the shifter pair) the four-stage cascade passed none of 16 cases (tt, ss,
ss_cold and ff, legal and rest starts, patterns 010 and 0111, 200 MHz, 4 fF). The same
netlists without their wiring capacitors passed, and so did the netlists with only the
capacitors to VBP and VBN moved to ground. The tail, r1 and r2 of each gate couple about
1.4 fF into the bias track of the other polarity and 0.4 fF into their own, and the lines
that the shifter pair drives through its transmission gates move with that charge. The
source was made 0.30/0.13 um and the capacitor 5 x 5 um, and the extracted cells pass
every case of the feasibility check. These sizing runs were made with the feasibility
bench's study mode on copies of the tree of commit 1e2ed07 with the sizes changed, and
the copies are not kept.

The change was then reviewed. The reviewer had no part in it and was given only the
MERAC request, the MERAC architecture and a description of the change. It ran the
feasibility bench's cascade on the extracted cells of commit 273cc72, with its own
script that puts several cascades on one shifter pair, and reported the three faults
below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - More gates on one shifter pair than the bench has. With two cascades (four P and
       four N gates, 6.1 fF of track on each line) at ss and 200 MHz, four of eight
       starts fail, stage 2 being right only from cycle 5 to 9, and after 100 cycles the
       1 rail of stage 1 is at 0.976 V. With three cascades it is at 0.677 V, and with
       four, six of the last 20 samples of every stage are wrong. One cascade with the
       same 12.3 fF of track alone passes, so the gates' coupling into the lines is the
       cause.
     - high
     - None in the cells. One shifter pair is rated for the bench's load, two P and two
       N gates and the track of a filled row, and the load per pair is to be set with
       the drawn scal_lsp and scal_lsn (architecture step 5).
     - Open as ``review:S4_shifter_load`` with the figures.
   * - R2
     - Device voltage in steady operation at ff and 100 MHz. VBN falls to -0.190 V while
       the reset holds XN at 1.320 V, so the N source and the last NMOS transmission gate
       of the pair see 1.510 V, above the 1.5 V rating. From rest the P source sees
       1.515 V. The larger capacitor carries more of PC's swing onto the lines.
     - medium
     - None yet. It joins G2 and the device-voltage bench.
     - Open as ``review:G2_start_voltage`` with the figures, and ``bench:device_voltages``.
   * - R3
     - The legal, high and low starts of the feasibility bench begin from line levels that
       the pair reaches on two bare source gates, without the cells' coupling, so the
       lines drift through the 20 cycles of a run (VBN minimum -0.218 V over cycles 6 to
       20 at ff and 200 MHz, -0.157 V after cycle 60).
     - low
     - None yet. The levels and logic of those runs are unaffected, and a device-voltage
       reading must be taken from a settled run.
     - Open as ``review:R3_start_levels``.

The reviewer also ran cases that did not fail. One cascade over 100 cycles at every corner
and 200 MHz, every start and pattern at 100 MHz over 60 cycles, 225 MHz and 5 fF per rail at
ss and ss_cold, 3.5 fF per rail with 0.5 fF between the rails at every corner, and 1 fF per
rail at ff all gave correct outputs within the stated levels. Settled at ff and 200 MHz the N
source sees 1.478 V and the P source 1.447 V. These figures are the reviewer's runs, and no
project bench repeats the several cascades on one pair.

5 Energy findings of the architecture review
============================================

A third reading of the architecture, against the measured figures of the
extracted cells, found the five energy cases below. Each is listed with the
row, run or listed miss that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - Every bias window made from PC is a fixed fraction of the period, so at half
       the rate a source passes twice the charge. Probes with shifts of 0.2 to 0.35 V
       drew 44, 87 and 174 fJ at 200, 100 and 50 MHz.
     - high
     - The source path is closed by the gate's own outputs: the released gate
       (MERAC row template, section 7.7), whose switches take their own output and
       whose release devices clear the old 1 rail near the trough. A row bounds the
       charge per cycle from VDD and into VSS, 100 MHz over 200 MHz, at 1.1.
     - Spec rows scal_vdd_charge_ratio and scal_vss_charge_ratio of the energy bench
       on the drawn cells, listed misses at 1.81 and 1.96 at tt in the CI run of commit
       d114fbd. The candidate study (section 7.4 of the MERAC row template, make
       candidates on commit 98faa69) gives 1.33 and 1.07 for the released
       gate on schematics, so the VDD row is not met by it either.
   * - E2
     - A shift made by following PC tracks the threshold the wrong way: the shift
       needed falls by 0.24 V from tt to ss_cold while a follower's offset rises by
       0.12 V.
     - high
     - The shifter pair takes each line's resting level from its rail through a
       diode-connected copy of the source and carries PC's swing through a MIM
       capacitor. It replaces the T3 rule (section 7.5 of the MERAC row template).
     - The drawn cells run every case with the pair at tt, ss, ss_cold and ff in the
       feasibility check of CI. Its levels and overdrive per corner come
       from ``python -m merac.studies.shifter``. The drawn shifters and their own
       benches are open as ``bench:level_shifters``.
   * - E3
     - A real shifter swings about 1.6 fF a gate on each line, which an ideal bias
       hides, and the static chain had no wiring while the SCAL rails carried 2.3 fF.
     - medium
     - The energy rows load each bias line with a filled row's track, count every
       source, and run the static chain on the extracted sg13g2_inv_1. The gate row is
       set at parity and the aim of 0.7 moves to the whole function.
     - The energy bench of the sign-off run: goals scal_static_energy_ratio (8.91 at
       tt on the drawn cells) and scal_energy_rate_ratio (2.02), both listed misses, in
       the CI run of commit d114fbd.
       The candidate study counts the shifter pair's supply.
   * - E4
     - A minimum pair has an offset sigma of 22 mV (PMOS) and 39 mV (NMOS), so one
       wrong evaluation in 100 needs 52 and 92 mV of lift, and a source trimmed to the
       nominal edge fails about half its samples.
     - high
     - Mismatch comes before characterisation and routing. The overturn margin of the
       released gate is stated (MERAC row template, section 7.7): from a legal state
       120 mV on one device of every pair passes every case at tt, ss and ss_cold and
       160 mV does not; from rest 40 mV passes and 60 mV does not.
     - Candidate files released_offset_40, _60, _120 and _160, run by make feasibility
       (CI runs the drawn cells' cases only). With the drawn sizes their former misses
       pass (make feasibility on the tree of commit 9c3ef88), and the files keep them
       as passed cases. The Monte Carlo is open as ``bench:mismatch``.
   * - E5
     - With the next cell and 1 fF of wire on every rail the P gate 0 rail settles at
       0.114 V (200 MHz) and 0.139 V (100 MHz) at tt, and nothing judges tt at 100 MHz.
     - high
     - Light-load rows at 100 and 200 MHz, at tt, ss and ss_cold, on the drawn cells,
       and light-load levels in the candidate study for every candidate.
     - Spec rows of the light-load bench. They were listed misses on the former cells
       (0.113, 0.139 and 0.103 V at tt in the CI run of commit d114fbd). On the drawn
       released cells, with one shifter pair every four cells, every row holds at tt, ss
       and ss_cold, the P gate 0 rail within 0.0008 V at tt and 200 MHz (``signoff sim
       signoff/merac.toml light_load`` on the tree of commit 21f746c).
