<!-- ----------------------------------------------------------------------------
  README.md : MERAC library overview and commands
----------------------------------------------------------------------------- -->

# MERAC

MERAC is a library of single-phase energy-recovery cells for the IHP SG13G2
process, with a PRBS7 source and a 4:1 serialiser to be built from them. The
logic families are TSEL and its source-coupled variant SCAL (True Single-Phase
Adiabatic Circuitry, sections III and IV). Every gate is dual-rail and is
powered by one sinusoidal power clock, PC.

Each cell is generated from Python. Magic 8.3 draws every transistor with the
kit's own device generator, klayout.db PCells of the library MERAC place and
wire those leaves into primitives, and each cell is assembled from primitives
on one row template, described in the MERAC row template.

## 1 Cells

The cells drawn so far are listed below. Areas are the lvs figures
(CELL.area_um2) of `signoff run signoff/merac.toml`, in the CI run of commit
b154706 (2026-12-20) for the SCAL gates, of commit deaf8fe (2026-12-19) for the
interface cells and of commit fc93aa8 (2026-12-20) for the rest. The MERAC central cells and the MERAC static, tie,
tap and filler cells describe their circuits and figures.

| Cell          | Function                      | Sites | Area (um²) |
|---------------|-------------------------------|-------|------------|
| scal_inv_p    | SCAL P gate, Y = !A           | 19    | 53.63      |
| scal_inv_n    | SCAL N gate, Y = !A           | 19    | 53.63      |
| scal_xnor2_p  | SCAL P gate, Y = !(A ^ B)     | 40    | 112.90     |
| in_cmos2dr    | static to dual rail           | 12    | 33.87      |
| out_dr2cmos   | sampling latch, dual rail to static | 18 | 50.80   |
| merac_tiehi   | constant 1 (HI)               | 5     | 14.11      |
| merac_tielo   | constant 0 (LO)               | 5     | 14.11      |
| merac_tap     | well and substrate tie, row end cap | 3 | 8.47     |
| merac_fill_1, _2, _4, _8 | fillers            | 1, 2, 4, 8 | 2.82 a site |

The inverters and buffers carry the device widths of the kit's cells of the
same drive. They are listed below beside those cells, with the input
capacitance that the compare bench of the same run measured at tt on both
(charge over swing, extracted cells) and the kit's typical Liberty value.

| Cell        | Sites | Area (um²) | C in (fF) | Kit cell     | Sites | Area (um²) | C in (fF) | Liberty (fF) |
|-------------|-------|------------|-----------|--------------|-------|------------|-----------|--------------|
| merac_inv_1 | 5     | 14.11      | 3.51      | sg13g2_inv_1 | 3     | 5.44       | 3.10      | 2.87         |
| merac_inv_2 | 5     | 14.11      | 5.85      | sg13g2_inv_2 | 4     | 7.26       | 5.98      | 5.67         |
| merac_buf_1 | 7     | 19.76      | 3.24      | sg13g2_buf_1 | 4     | 7.26       | 2.64      | 2.26         |
| merac_buf_4 | 8     | 22.58      | 4.33      | sg13g2_buf_4 | 8     | 14.52      | 4.13      | 3.70         |

The row is 5.88 um tall against the kit's 3.78 um, so the cells are larger
than the kit's: 1.56 times from the height alone, and 1.6 to 2.7 times in
all, because every device keeps 0.62 um from the side edges for the NWell
bodies of the template. One bit of a SCAL pipeline (scal_inv_p and
scal_inv_n) takes 107.25 um² against 52.6 um² for sg13g2_dfrbp_1. That goal is
open in signoff/pending with what bounds it.

### 1.1 Energy

The SCAL gates are drawn as the released gate, biased by its shifter pair
(MERAC row template, sections 7.5 and 7.7). In `make energy` on commit 40890b1
the extracted P-N-P-N cascade of scal_inv_p and scal_inv_n, four gates with
4 fF on every rail, took 61.56 fJ a cycle at tt and 200 MHz and 68.07 fJ at
100 MHz. The former cells took 111.95 fJ and 225.68 fJ in the same run, and
four sg13g2_inv_1 with the same loads and data 12.56 fJ. Section 7.8 of the
same document splits these figures by part and supply. The rows and goals that
bind them stand in signoff/pending with their values.

## 2 Commands

Two commands are needed on a fresh machine.

| Command      | Does                                                                        |
|--------------|-----------------------------------------------------------------------------|
| `make`       | sets up its own Python environment and builds every cell and view in build/ |
| `make check` | runs the unit tests, the drawn cells' feasibility cases and `signoff run signoff/merac.toml` |

`make views` copies the built LEF views into lef/, where the sign-off run
compares them with the ones it has just seen built. `make feasibility` runs the
four-stage P-N-P-N cascade of the extracted SCAL gates with their shifter pair
(MERAC row template, section 7) at tt, ss, ss_cold and ff from every start
state, at 100 and 200 MHz, with coupled rails and at 300 MHz, 8 fF and 1.5 fF
between the rails. It also runs the listed misses of the candidates in
tests/cases/feasibility/, the former drawn gate among them, and every case of
the released gate on schematics. CI and `make check` run the drawn cells' cases
alone (`make feasibility-cells`), because the sign-off benches now run 300 ns
longer each while the bias lines settle, and the whole of CI must end within
60 minutes on two cores. `make candidates` runs the candidate study behind
the candidates table of the MERAC row template, section 7.4, and takes about
ten minutes on eight cores. `make energy` runs the energy study of section 7.8
of the same document on the extracted cells of the tree, and `FORMER=DIR` adds
the former cells as extracted on the tree of commit 7f11dd5. GDS, extraction
output and waveforms stay in build/, which is never committed.

## 3 Sign-off

The project needs the command `signoff`, which is installed on the machine and
is the project's sign-off. It is configured in signoff/merac.toml, with the
corners and limits in signoff/merac.limits.toml. Its last line alone says
whether the library is signed off: only `SIGNOFF PASS` is. `SIGNOFF OPEN` means
that everything that failed is listed in signoff/pending, which also holds
every cell, bench, study, block and fault of the specification that is not
built yet.

## 4 Tools

The flow uses Magic 8.3, KLayout with its Python module, netgen, ngspice 45 and
the IHP SG13G2 kit under PDK_ROOT, all as found on the machine, and the Python
packages of requirements.txt in a virtual environment that `make` builds. Every run on
the IHP models sets PDK=ihp-sg13g2. No package named in the specification had
to be replaced.

## 5 Contents

| Path              | Holds                                                      |
|-------------------|------------------------------------------------------------|
| merac/            | template, leaves, primitives, static stages, cells and view writers |
| merac/studies/    | feasibility bench and candidate study, shifter pair, energy split study, function, current-source, energy and light-load benches |
| benches/          | sign-off decks of the levels, energy and light load, the xnor, the interface cells, the source current and the static, tie and filler cells |
| cells/            | CDL schematics, written from the circuit                   |
| lef/              | committed LEF views and the merac_site SITE                |
| doc/              | row template, gate topology, central cells, static cells, design review |
| signoff/          | sign-off configuration, limits and the pending list        |
| tests/            | unit tests, own test inputs (cases/) and faults (faults/)  |
