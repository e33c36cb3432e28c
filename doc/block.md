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

The closest flip-flops of different copies of one bit are 12.60 um apart,
edge to edge between cell outlines (flop_a_0 and flop_b_0). This is read
from the routed DEF by the placement report. The spacing rule of 5.0 um
between storage diffusions is measured by the spacing bench, which does
not read the routed DEF yet.

## 8. Flow

`make block` runs the steps below into build/block. The flow reads the
committed LEF and Liberty, which signoff compares with the rebuilt views.

| Step      | Tool and script                                   | Output           |
|-----------|---------------------------------------------------|------------------|
| Netlist   | tclsh block/tmr8/tmr8.tcl                         | tmr8.v           |
| Place and route | openroad -exit block/tmr8/flow.tcl          | tmr8.odb, tmr8.def, tmr8_routed.v |
| Report    | tclsh block/tmr8/report.tcl                       | report.txt       |
| GDS       | Magic block/tmr8/merge.tcl                        | tmr8.gds         |

Magic reads each cell's GDS unchanged, then the DEF with the kit's
technology LEF for the router's vias, and writes the merged GDS. The merge
fails when Magic reports any problem in its feedback. `signoff run` judges the
merged GDS in its routed check, with DRC in the kit's KLayout deck and
LVS.

## 9. Figures and runs

Every figure of sections 3 to 7 comes from one run of `make block` on the
tree of the commit that added this document, read from
build/block/report.txt and build/log/block_flow.log. A second run of the
flow on the same inputs wrote the same DEF, apart from its header lines.
The sign-off run on that tree passed the routed check with no DRC
violation in the kit's KLayout deck and 1224 devices matched in LVS.
The fault via1_obstructions_dropped, which drops the Via1 obstructions
from the view script and routes the block again, fails that check with
11 merged Via1 cuts (V1.a).
