# fuvote demonstrator block tmr8

## 1. Design

tmr8 is an 8-bit register built three times and voted. Each data bit feeds
three copies (a, b and c), and each copy is a fuv_tfilt_1 followed by a
fuv_dfrbp_1, so a strike on one filter or one flip-flop reaches one copy
only. fuv_maj3_1 votes each bit and drives Q directly. Each copy has its
own clock and reset buffers, two fuv_inv_2 in series on CLK and two on
RESET_B, so a strike on a buffer also reaches one copy only. This is the
first stage of the demonstrator. The full block adds fuv_buf_4 on every
output, a constant output from fuv_tie and a domino-voted output for bit 0,
and those cells are not drawn yet.

The netlist is written by block/tmr8/tmr8.tcl as structural Verilog and is
never synthesised, because synthesis would merge the copies. Instance names
carry the copy and the bit (flop_a_3, filt_b_0, vote_5, clkbuf_c_1,
rstbuf_a_0).

## 2. Ports

The ports of tmr8 are listed below.

| Port    | Direction | Function                       |
|---------|-----------|--------------------------------|
| CLK     | input     | clock, rising edge             |
| RESET_B | input     | asynchronous clear, active low |
| D[7:0]  | input     | data                           |
| Q[7:0]  | output    | voted data                     |
| VDD     | inout     | supply, TopMetal1 straps       |
| VSS     | inout     | ground, TopMetal1 straps       |

Signal pins are placed by OpenROAD's pin placer on Metal2 (top and bottom
edges) and Metal3 (left and right edges).

## 3. Floorplan

The core has 14 rows of 150 FuvSite sites. Rows alternate between N and
FS, so neighbouring rows share a rail and their NWells merge. Each copy
lies in a fenced region of four rows. A band of one whole row lies between
neighbouring regions and holds only the voters, four in each band, fixed at
evenly spaced places before placement. The fences stop two sites short of
each row end, where fuv_tap stands as the end cap of every row. No interior
tap is placed, because every cell ties its own wells, and fuv_fill fills
every gap.

The floorplan figures are given below.

| Figure              | Value                                   |
|---------------------|-----------------------------------------|
| Die                 | 81.60 by 100.80 um                      |
| Core                | 72.00 by 88.20 um, origin (4.80, 6.30) um |
| Rows                | 14 (7 N, 7 FS)                          |
| Region a            | rows 0 to 3, y = 6.30 to 31.50 um       |
| Region b            | rows 5 to 8, y = 37.80 to 63.00 um      |
| Region c            | rows 10 to 13, y = 69.30 to 94.50 um    |
| Band width          | 6.30 um between a and b, and between b and c |
| Fence width         | x = 5.76 to 75.84 um                    |
| Utilisation         | 60.4 %, cells other than fill and end caps over the core area |

The core origin lies on the 0.48 um site grid and on the 0.42 um Metal1
track grid, so every cell pin lands on the tracks of tech/tracks.tcl.
OpenROAD snaps the core's lower edge to a whole row height above the die
edge, so the bottom margin is 6.30 um.

OpenROAD 26Q2's global placer keeps each copy inside its fence. It
diverged (GPL-0305) on the top-level region when that region held only the
eight movable voters beside the three fences, at target densities from 0.60
to 0.95, so the voters are placed by place_inst from the flow script and
fixed, and the placer places everything else. The placement report
(block/tmr8/report.tcl) fails the build when a flip-flop, filter or buffer
lies outside its copy's fence or when two fences are less than 5.0 um
apart.

## 4. Power

The power grid follows the kit's own OpenROAD platform without its core
ring, which wants a core of about 100 um. Metal1 rails, 0.50 um wide, run
along the rows, and vertical TopMetal1 straps, 2.20 um wide, carry VDD at
x = 28.80 and 64.80 um and VSS at x = 10.80 and 46.80 um, with via stacks
down to every rail. Metal5 cannot carry the straps, because the kit's
technology LEF makes it horizontal and pdngen then lays it parallel to the
rails (design review U1). The straps are the block's power pins.

## 5. Cells

The cell counts per master are given below.

| Master      | Cells | Area, um2 | Use                                |
|-------------|------:|----------:|------------------------------------|
| fuv_dfrbp_1 |    24 |   2467.58 | one per bit and copy               |
| fuv_tfilt_1 |    24 |    943.49 | one per bit and copy               |
| fuv_maj3_1  |     8 |    241.92 | one voter per bit                  |
| fuv_inv_2   |    12 |    181.44 | clock and reset buffers, four a copy |
| fuv_tap     |    28 |    169.34 | end caps                           |
| fuv_fill    |   776 |   2346.62 | fill                               |

Twelve flip-flops stand in N rows and twelve in FS rows, so the routed DRC
sees the internal Via1 cuts of fuv_dfrbp_1 both ways up (design review
U2).

## 6. Routing

OpenROAD's global and detailed routers route the signal nets on Metal1 to
Metal4, with two threads on every machine so that runs agree. The routing
figures are given below.

| Figure              | Value                          |
|---------------------|--------------------------------|
| Signal nets         | 78                             |
| Wire length         | 2865 um                        |
| Metal1              | 27 um                          |
| Metal2              | 1133 um                        |
| Metal3              | 1177 um                        |
| Metal4              | 527 um                         |
| Router violations   | 0                              |

Each cell LEF lists the cell's own Via1 cuts as obstructions on Via1, so
the router cannot place a via whose cut merges with a cut inside the cell
(design review U2). fuv_dfrbp_1 has 12 such cuts and the other cells none.

## 7. Separation of the copies

The closest storage nodes of different copies of one bit are 8.542 um
apart, edge to edge between the diffusions that drive them (guard of
filt_a_1 and of filt_b_1), against the rule of 5.0 um. The closest
flip-flops are 15.000 um apart (m_n of flop_a_0 and of flop_b_0). The
spacing bench reads both from the routed DEF, over all 600 pairs of the
block (doc/hardness.md, section 6). The placement report keeps its own
check, that the fences of neighbouring copies are at least 5.0 um apart.

## 8. Gate-level test

block/tmr8/testbench.tcl writes a Verilog testbench, compiles it under
Icarus Verilog 13 with the routed netlist (build/block/tmr8_routed.v) and
the committed cell models with their specify delays (iverilog -gspecify),
runs it and judges its result lines. `make check` runs it. The clock
period is 10 ns, with rising edges at multiples of 10 ns, and D changes in
the middle of the low phase. Each upset forces the Q of one flip-flop
(dut.flop_a_3.Q, for example) to the wrong value in the middle of a high
phase and releases it in the middle of the next, so one rising edge falls
inside the force (design review U4). A force counts as seen only when the
voter's input net carries the forced value 1 ns after the force and again
at the release.

The groups of the testbench and their pass conditions are given below.

| Group  | Cases | Pass condition |
|--------|-------|----------------|
| reset  | 3 cycles with RESET_B low and D all ones | Q and the voter inputs of every copy stay 0 |
| words  | 8 words: ff, 00, 55, aa, 33, cc, 0f, f0 | Q and every copy hold the word one cycle after it is applied |
| single | 48: 8 bits, 3 copies, stored 0 and stored 1 | 48 forces seen, no event on Q, and Q equal to the stored word at every sample |
| double | 1: bit 0 of copies a and b | both forces seen, Q changes, and Q holds the word again after the release |

The run on the routed netlist prints the lines below.

```
testbench: reset 3 cycles, 0 mismatches, 0 copy mismatches
testbench: words 8 checked, 0 mismatches, 0 copy mismatches
testbench: single 48 cases, 48 forces seen, 0 voted changes
testbench: double 1 case, 2 forces seen, 2 voted changes, 0 mismatches after release
testbench: pass
```

A force target that does not exist (flop_a_9, for example) stops the
compile with an unresolved name, and the run fails. So does a missing,
repeated or garbled result line, or any count off its expected value.
tests/test_gate_level.tcl runs the testbench on the generator's netlist
with such errors planted: a force on Q_N instead of Q (no force seen), a
voter wired to copy a twice (voted changes in the single group), a copy
whose reset is tied high and a filter fed from the wrong bit (copy
mismatches).

Icarus runs no timing checks ("Timing checks are not supported"), so
setup, hold, recovery and pulse width are not checked in this
simulation. Every stimulus edge lies 2.5 ns or more from a clock edge.

## 9. Timing

OpenSTA 3.1 times the routed netlist with the committed Liberty at tt and
ss and with the parasitics that OpenRCX extracts from the routed block at
the end of the flow. OpenRCX reads the kit's pattern rules
(libs.tech/librelane/openrcx/IHP_rcx_patterns.rules), the file that the
kit's LibreLane setup uses for its nominal corner, so the same parasitics
serve both timing corners. The clock is propagated through each copy's
buffers, and CLK and RESET_B have 100 ps transitions.

tmr8 has no path from one flip-flop to another, so its least period is
that of a chain of equal blocks, in which Q of one block drives D of the
next. block/tmr8/timing.tcl loads each output with the data input of its
bit (the three filter pins and the extracted D net), finds the latest and
earliest output times after CLK, and sets them as the input delays of D,
with the output transition as the input transition. The least period is
the clock period less the least setup or recovery slack. RESET_B arrives
at the clock edge. The run fails when a signal net has no parasitics or
when check_setup reports anything but the supply ports.

The timing figures are given below.

| Figure                      | tt        | ss        |
|-----------------------------|----------:|----------:|
| Output after CLK, latest    | 0.629 ns  | 0.977 ns  |
| Output after CLK, earliest  | 0.556 ns  | 0.873 ns  |
| Least period                | 1.117 ns  | 1.803 ns  |
| Worst hold slack            | 0.142 ns  | 0.243 ns  |
| Leakage                     | 25.34 nW  | 118.56 nW |

At both corners the critical path runs from CLK through clkbuf_a_0 and
clkbuf_a_1 to flop_a_7 and through vote_7 to Q[7], then in the next
block through filt_a_7 into the D of flop_a_7, which that block's
clkbuf_a_0 and clkbuf_a_1 clock. The worst hold slack is the removal of
RESET_B at flop_c_1.

The hand calculation below repeats the ss path from the datasheets
(doc/datasheets), at their 96.6 ps input slew and 23.4 fF load, with the
worse edge of each step.

| Step                        | Datasheet figure           | ps      |
|-----------------------------|----------------------------|--------:|
| Launch clock buffers        | 2 x fuv_inv_2, A to Y      |   216.2 |
| Clock to Q                  | fuv_dfrbp_1, CLK to Q      |   466.8 |
| Voter                       | fuv_maj3_1, A to Y         |   280.1 |
| Filter of the next block    | fuv_tfilt_1, A to Y        |   858.1 |
| Setup                       | fuv_dfrbp_1, D             |   188.2 |
| Capture clock buffers       | 2 x fuv_inv_2, A to Y      |  -216.2 |
| Total                       |                            |  1793.2 |

OpenSTA's 1803 ps is 0.5 % above it. tests/test_timing.tcl takes the sum
from the datasheets and fails beyond 15 %. The leakage is the sum of
each cell's Liberty leakage, 25.34 nW at tt, and the test compares the
two within 1 %. The filter's own delay, 809 ps on this path at ss, is
45 % of the period, because the filter holds every data edge for its
filter width.

## 10. Kit-cell twin

The generator also writes the register from kit cells (`tmr8.tcl -cells
kit`, module tmr8_kit). Each copy has sg13g2_dfrbp_1 flip-flops and two
sg13g2_inv_2 in series on CLK and two on RESET_B, with no filter. Each bit
is voted by the composite of the kit comparison bench: sg13g2_and2_1
(vote_N_both) and sg13g2_or2_1 (vote_N_either) of copies a and b, into
sg13g2_a21o_1 (vote_N) with copy c. flow.tcl places and routes it with
block/tmr8/setup_kit.tcl on the kit's CoreSite (0.48 by 3.78 um), with
the kit's LibreLane tracks, 0.44 um rails and sg13g2_fill_2 and
sg13g2_fill_1 as fill. It has no end cap, because the kit's cells need
none. The rows are 150 sites wide as in tmr8, with three rows for each
copy and bands of two rows (7.56 um), because one kit row is under the
5.0 um spacing. The twin routes with no router violation, and the same
gate-level testbench passes on it with the kit's Verilog models. It is not
a sign-off design, so its DRC and LVS are not run.

The two blocks are compared below. Cell area and cells count every cell
but fill and end caps, and the period and leakage come from OpenSTA in the
same runs as section 9.

| Figure               | tmr8    | tmr8_kit | Ratio |
|----------------------|--------:|---------:|------:|
| Die area, um2        | 8225.28 |  5243.62 |  1.57 |
| Core area, um2       | 6350.40 |  3538.08 |  1.79 |
| Cell area, um2       | 3834.43 |  1596.67 |  2.40 |
| Cells                |      68 |       60 |  1.13 |
| Instances            |     872 |      604 |  1.44 |
| Least period tt, ns  |   1.117 |    0.658 |  1.70 |
| Least period ss, ns  |   1.803 |    1.061 |  1.70 |
| Leakage tt, nW       |   25.34 |    18.46 |  1.37 |

tmr8 pays 2.40 times the cell area, in its taller rows and its filters,
and 1.70 times the period. Of the 742 ps that the period grows by at ss,
the filter's delay on the critical path is 809 ps.

## 11. Flow

`make block` runs the steps below into build/block, and `make twin` runs
the netlist, place-and-route, report, timing and testbench steps of the
twin into build/block/kit with `-cells kit` and setup_kit.tcl. The flow
reads the committed LEF and Liberty, which signoff compares with the
rebuilt views.

| Step      | Tool and script                                   | Output           |
|-----------|---------------------------------------------------|------------------|
| Netlist   | tclsh block/tmr8/tmr8.tcl                         | tmr8.v           |
| Place, route, extract | openroad -exit block/tmr8/flow.tcl with setup_fuvote.tcl | tmr8.odb, tmr8.def, tmr8_routed.v, tmr8.spef |
| Report    | tclsh block/tmr8/report.tcl                       | report.txt       |
| Timing    | sta -exit block/tmr8/timing.tcl, once per corner  | timing_tt.txt, timing_ss.txt |
| GDS       | Magic block/tmr8/merge.tcl                        | tmr8.gds         |
| Comparison | tclsh block/tmr8/compare.tcl, after the twin     | compare.txt      |
| Gate-level test | tclsh block/tmr8/testbench.tcl, in `make check` | build/run/testbench |

Magic reads each cell's GDS unchanged, then the DEF with the kit's
technology LEF for the router's vias, and writes the merged GDS. The merge
fails when Magic reports any problem in its feedback. `signoff run` judges the
merged GDS in its routed check, with DRC in the kit's KLayout deck and
LVS.

## 12. Figures and runs

Every figure of sections 3 to 7 comes from one run of `make block` on the
tree of the commit that added this document, read from
build/block/report.txt and build/log/block_flow.log. A second run of the
flow on the same inputs wrote the same DEF, apart from its header lines.
The sign-off run on that tree passed the routed check with no DRC
violation in the kit's KLayout deck and 1224 devices matched in LVS.
The fault via1_obstructions_dropped, which drops the Via1 obstructions
from the view script and routes the block again, fails that check with
11 merged Via1 cuts (V1.a).

The figures of sections 8 to 10 come from one run of `make` and `make
check` on the tree of the commit that added those sections, read from
build/block/timing_tt.txt, timing_ss.txt, compare.txt, kit/report.txt,
kit/testbench.txt and the testbench's output. The flow with the settings
split into setup_fuvote.tcl wrote the same DEF and routed netlist as
before, apart from the DEF's header lines. The least periods, the worst hold
slacks, the setup of the hand calculation and the ratios of the periods
come from one run of `make` on the tree of the commit that put the stated
point into the flip-flop's check tables, read from the same files.
