# fuvote

## 1. Design

fuvote is an upset-hardened standard-cell library for the IHP SG13G2
process, built for single-event analysis of voted registers. Each cell is
hand-placed in Magic 8.3 on a 15-track template, 6.30 um tall on a
0.48 um site, in which every NMOS sits in a p-tap ring and every PMOS in
an n-tap ring. The template is described in doc/template.md.

Layouts (.mag), schematics (hand-written CDL) and cell cards are the
sources. Every other view is built from them by Tcl batch scripts. Magic
writes GDS and LEF, and `signoff extract` writes the extracted netlist.
The characteriser in char/ runs ngspice on that netlist at the tt and ss
corners and writes the Liberty files, as described in
doc/characterisation.md. The Verilog writer turns each card into a model
whose specify delays come from the typical Liberty, and the datasheet
writer gives each cell a one-page datasheet in doc/datasheets. The
library is signed off by the machine's `signoff` command, together with
tmr8, a triplicated 8-bit register that OpenROAD places and routes from
the library and Magic streams out (doc/block.md). Icarus Verilog runs an
upset testbench on its routed netlist, OpenSTA times it, and the same
register built from kit cells is routed beside it for comparison. Two
strike benches hit every storage node of one copy of a voted bit, and of
two copies at once, and the qcrit bench finds the critical charge of every
storage node of the lone flip-flop and filter, and of the kit's flip-flop.
The spacing bench measures the distance between the storage diffusions
of redundant copies in a placed triple (block/triple) and in the routed
block (doc/hardness.md). The dfrbp_checks bench simulates every timing
check of fuv_dfrbp_1 again at the datasheet point and compares it with
the Liberty files (doc/characterisation.md).

## 2. Cells

The cells of this release are listed below.

| Cell        | Function                            | Sites | Kit peer                   |
|-------------|-------------------------------------|-------|----------------------------|
| fuv_inv_2   | Y = !A                              | 5     | sg13g2_inv_1, sg13g2_inv_2 |
| fuv_tap     | well and substrate tie, row end cap | 2     | none                       |
| fuv_maj3_1  | Y = AB + BC + CA, static            | 10    | sg13g2_and2_1, sg13g2_or2_1 and sg13g2_a21o_1 wired as a voter |
| fuv_tfilt_1 | Y = A, pulses narrower than the filter width removed | 13 | sg13g2_dlygate4sd3_1 (delay only) |
| fuv_dfrbp_1 | D flip-flop, rising edge, active-low reset, Q and Q_N | 34 | sg13g2_dfrbp_1 (29 sites at 3.78 um) |
| fuv_dmaj3_1 | Y = CLK(AB + BC + CA), footed domino, precharged while CLK is low | 10 | fuv_maj3_1 (own static voter) |
| fuv_fill    | row filler, rails, wells and rings only | 1 | sg13g2_fill_1         |

The row cells fuv_buf_4 and fuv_tie are not drawn yet, and tmr8 does not
use fuv_dmaj3_1 until the full demonstrator adds its output Y0.
signoff/pending lists every item that is still open.

## 3. Use

Two commands are needed on a fresh machine, from the project's root.

| Command     | Action                                                          |
|-------------|-----------------------------------------------------------------|
| `make`      | builds every view into build/ (GDS, LEF, extracted netlists, Liberty, Verilog, datasheets), the routed block tmr8 with its timing, and its kit-cell twin |
| `make test` | builds, runs the own checks and tests, then `signoff run signoff/fuvote.toml` |

The characteriser uses as many ngspice workers as the machine has cores,
or `JOBS` when it is given (`make JOBS=2`). Sign-off compares the
committed LEF, Liberty and Verilog views with the rebuilt ones on every
run. After a deliberate change, `make update` copies the rebuilt views
and datasheets over the committed ones.

The own tests end with the line "N passed, N failed". Above it they print
every listed miss, a case that the project fails today, with its reason
and its result. A listed miss does not fail the run while it fails as
listed, and it fails the run once it passes or fails in another way.

## 4. Tools

The project needs the tools below, as installed on the machine. The kit
is read from $PDK_ROOT (default /opt/pdk).

| Tool     | Version      | Use                                           |
|----------|--------------|-----------------------------------------------|
| signoff  | 1.6c         | sign-off of every view                        |
| Magic    | 8.3.629      | layout, GDS, LEF, extraction, block GDS       |
| OpenROAD | 26Q2         | placement, routing and extraction of tmr8 and its twin |
| OpenSTA  | 3.1          | timing and leakage of tmr8 and its twin       |
| Netgen   | 1.5          | LVS, run by signoff                           |
| KLayout  | 0.30         | the kit's DRC deck, run by signoff            |
| ngspice  | 45           | benches and characterisation                  |
| Icarus Verilog | 13.0   | simulation of the Verilog models, gate-level test of tmr8 |
| Yosys    | 0.69         | reading of the Verilog models in the own tests |
| tclsh    | 8.6          | build scripts, own checks and tests           |
| tcllib   | 2.0          | JSON reader for the characteriser             |
| python3  | 3.11         | tomllib, which reads the limits for the characteriser |
| IHP SG13G2 kit | 0.3.0  | models, Magic technology, DRC and LVS decks   |

`signoff` is the project's sign-off. Its last line is the verdict, and
only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending. .ci/run installs the Debian
packages that the scripts use (Icarus Verilog too, when the machine lacks
it), runs `make test` and prints the pending list.

## 5. Folders

The repository is laid out as follows.

| Folder     | Contents                                               |
|------------|--------------------------------------------------------|
| cells/CELL | layout, schematic and card of one cell                 |
| tech       | template numbers and Magic procs, site LEF, tracks     |
| char       | Liberty characteriser                                  |
| tools      | view scripts, Verilog and datasheet writers, Liberty, LEF and DEF readers, template check, spacing check |
| benches    | signoff benches                                        |
| block/tmr8 | demonstrator generator, OpenROAD flow and settings, placement report, GDS merge, gate-level testbench, timing, twin comparison |
| block/triple | one voted bit placed as in tmr8, for the spacing bench, and the script that writes it |
| lef, lib, verilog | committed views, copied from build/ by the update target |
| doc        | template, characterisation, block, hardness, datasheets, design review |
| signoff    | configuration, locked limits, pending list             |
| tests      | all.tcl, cases, fixtures and fault patches             |
