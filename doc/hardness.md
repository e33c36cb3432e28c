# fuvote hardness of the voted triple

## 1. Design

The strike benches hit one bit of tmr8 (doc/block.md) as a circuit
simulation. The bit is built from the netlists that `signoff extract`
writes: three copies, each a fuv_tfilt_1 into a fuv_dfrbp_1, voted by
fuv_maj3_1, with each copy's CLK and RESET_B through its own two fuv_inv_2
in series, as in the block. D is held at the stored value, RESET_B is
high, and the voted output Y drives 23.4 fF, the datasheets' load.

A deck cannot reach a node inside a subcircuit from the top level, so
benches/seu.tcl copies the extracted subcircuit of the struck cell under
a new name (fuv_dfrbp_1_struck or fuv_tfilt_1_struck) and adds the strike
current inside the copy. Only the struck copies use it. Every copy starts
out storing the value, set by .ic on its latch nodes, so the first rising
edge of the clock begins the strike cycle.

## 2. Strikes

The strike is a double-exponential current of 100 fC with a rise time
constant of 20 ps and a fall time constant of 200 ps, ngspice's EXP source
with equal delays, whose amplitude is 100 fC / 180 ps = 0.556 mA. A node
that stores 1 is discharged towards VSS and a node that stores 0 is
charged from VDD.

The cases are every combination of the node, the stored value and the
strike time below, 56 in all.

| Item         | Values                                                         |
|--------------|----------------------------------------------------------------|
| Node         | m, m_n, mfb, s, s_n, sfb of fuv_dfrbp_1, guard (the C-element node) of fuv_tfilt_1 |
| Stored value | 0, 1                                                           |
| Strike time  | mid high phase (1.0 ns after the edge), mid low phase (3.0 ns), 50 ps after the edge, 500 ps before the next edge (3.5 ns) |

Times are counted from the rising edge of the struck copy's own clock
pin (clk_a at half the supply), which an unstruck run of the same
circuit measures at each corner. The last time lies in the window in
which a strike on the C-element node widens the filter's output into a
wrong pulse that the next edge captures. The clock period is 4 ns with
50 ps edges, and each run ends 1.2 ns after the next rising edge, so
that a corrupted master that the next edge captures reaches Q inside the
run. The maximum time step is 20 ps, and each deck runs on one ngspice
thread, with as many decks at once as the bench's process may use cores.
signoff counts each bench run as one core, so the decks share the cores
with the other checks that signoff runs beside them.

An output counts as flipped when its extreme after the strike crosses
half the supply: the least value for a stored 1 and the greatest for a
stored 0. A glitch of Q that recovers therefore counts as well as a
stored upset. Before each strike, two maximum steps ahead of it, the
struck node, Y and the struck copies' Q must lie within 10 % of the
supply of their stored levels, or the bench fails. A read closer to the
strike can fall in the step that spans its start, where the interpolated
value already holds part of the strike.

## 3. Benches and results

The two benches are signoff command benches, run at tt and ss. Their
figures and the rows of the specification that judge them are given below.

| Bench      | Struck copies | Figure                  | Row                     | Limit          |
|------------|---------------|-------------------------|-------------------------|----------------|
| seu_triple | A             | seu_triple.cases        | seu_single_cases        | at least 56    |
| seu_triple | A             | seu_triple.misses       | seu_single_misses       | at most 0      |
| seu_triple | A             | seu_triple.copy_upsets  | seu_single_copy_upsets  | at least 6     |
| seu_double | A and B, same node and time | seu_double.voted_upsets | seu_double_upsets | at least 1 |

The bench prints one line for each case with the outcome of each struck
copy and of the voted output, and seu_triple prints every case that flips
the voted output again as a miss line.

The figures of the two benches are given below for both corners.

| Figure                  | tt | ss | Limit       |
|-------------------------|---:|---:|-------------|
| seu_triple.cases        | 56 | 56 | at least 56 |
| seu_triple.misses       |  0 |  0 | at most 0   |
| seu_triple.copy_upsets  | 32 | 34 | at least 6  |
| seu_double.cases        | 56 | 56 |             |
| seu_double.voted_upsets | 32 | 33 | at least 1  |

No single-copy strike flipped the voted output at either corner, so
seu_triple printed no miss line. The upsets are given below by strike
time, as the number of cases (of 14 at each time) in which copy A of
seu_triple, the voted output of seu_triple and the voted output of
seu_double crossed half the supply.

| Strike time                 | Copy A, tt | Voted, tt | Double voted, tt | Copy A, ss | Voted, ss | Double voted, ss |
|-----------------------------|---:|---:|---:|---:|---:|---:|
| Mid high phase              |  8 |  0 |  8 |  8 |  0 |  8 |
| Mid low phase               |  6 |  0 |  6 |  7 |  0 |  7 |
| 50 ps after the edge        |  8 |  0 |  8 |  9 |  0 |  8 |
| 500 ps before the next edge | 10 |  0 | 10 | 10 |  0 | 10 |
| All                         | 32 |  0 | 32 | 34 |  0 | 33 |

The cases in which copy A flipped are given below by node and strike
time, as the number of stored values (of 2) for which Q crossed half the
supply.

| Node  | Mid high, tt | Mid low, tt | Edge, tt | Before, tt | Mid high, ss | Mid low, ss | Edge, ss | Before, ss |
|-------|-----:|----:|----:|----:|-----:|----:|----:|----:|
| m     | 2 | 0 | 2 | 2 | 2 | 0 | 2 | 2 |
| m_n   | 2 | 0 | 2 | 0 | 2 | 0 | 2 | 0 |
| mfb   | 2 | 0 | 2 | 0 | 2 | 0 | 2 | 0 |
| s     | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| s_n   | 0 | 2 | 0 | 2 | 0 | 2 | 0 | 2 |
| sfb   | 0 | 2 | 0 | 2 | 0 | 2 | 1 | 2 |
| guard | 0 | 0 | 0 | 2 | 0 | 1 | 0 | 2 |

The master nodes flip while the master holds, in the high phase and just
after the edge, and recover in the mid low phase, when the master
follows D. The slave feedback nodes flip in the low phase, when the
slave holds, and s flips at every time, because a strike on it reaches Q
directly. At ss a strike on guard in the low phase (stored 1) widens the
filter's output pulse into the next edge, and sfb flips with a stored 0
just after the edge.

At 500 ps before the next edge the slave holds, as in the mid low phase,
so s, s_n and sfb flip. The master is transparent, and m_n and mfb
recover through their own gates before the edge. Node m is driven only
through the master input gate, and the tail of the strike still holds it
on the wrong side when the edge closes that gate (0.0 V against its
level of 1.2 V at tt, stored 0), so the master keeps the wrong value. A
strike on guard at this time widens the filter's output into a wrong
pulse that the edge captures, for both stored values at both corners.
The pulse and the capture are given below.

| Corner | Stored value | Wrong pulse on the filter output | Q of copy A crosses half the supply |
|--------|:-:|--------:|-----------------------:|
| tt     | 0 | 0.59 ns | 0.23 ns after the edge |
| tt     | 1 | 0.67 ns | 0.22 ns after the edge |
| ss     | 0 | 0.76 ns | 0.37 ns after the edge |
| ss     | 1 | 0.92 ns | 0.36 ns after the edge |

The run ends about 1.1 ns after the next rising edge of clk_a. In every
case that flipped an output, Q and Y first crossed half the supply 0.46
ns or more before the end of the run. The latest was Y of seu_double at
ss with guard struck in the low phase (stored 1), at 5.03 ns against an
end at 5.5 ns, and the strikes 500 ps before the edge came within 0.02
ns of it. The same decks run on to 7.5 ns, still short of the following
rising edge, gave the same outcome in every case, so the run length was
kept.

With copies A and B struck, the voted output flipped in every case in
which both copies flipped, except one at ss (sfb, stored 0, 50 ps after
the edge), where both copies' Q crossed half the supply and Y did not.

## 4. Second source

tests/test_seu.tcl strikes a lone extracted fuv_dfrbp_1, clocked by an
ideal source, on node s with a stored 1 in the middle of the high phase,
at the same time after its own clock edge as copy A in the triple.

The same strike of 100 fC flips the lone flip-flop and copy A of the
triple. A bisection of five halvings on the lone flip-flop's charge,
between 0 and 100 fC, brackets its threshold at tt between 40.6 and
43.8 fC, and at the lower end of the bracket neither the lone flip-flop
nor copy A flips. The test repeats this in every `make check`.

## 5. Critical charge

### 5.1 Method

The qcrit bench (benches/qcrit.tcl) finds the least strike charge that
upsets each storage node of a lone fuv_dfrbp_1, of a lone sg13g2_dfrbp_1
and of a lone fuv_tfilt_1, on the netlists that signoff extracts, at tt
and ss. It strikes a renamed copy of the cell with the code of the strike
benches, so the strike is the same double exponential of 20 ps and
200 ps. D is held at the stored value and RESET_B high, and every output
drives the datasheets' 23.4 fF.

Each node is struck while its own latch holds. CLK rises at 0.3 ns with
a 50 ps ramp, and a master node is struck 1.0 ns into the high phase. For
a slave node CLK falls again after 1.0 ns, and the strike lands 1.0 ns
into the low phase. The C-element node guard of fuv_tfilt_1 is struck
1.35 ns after the start with A held at the stored value. Each run ends
3.0 ns after the strike, with a longest time step of 20 ps. The direction
of each strike comes from the node's level in an unstruck run of the
same cell, stored value and phase, in which every struck node must lie
within 10 % of the supply of one rail both 40 ps before the strike time
and at the end.

A latch node counts as flipped when it ends the run within 10 % of the
other rail, and the bench fails when it ends at neither rail. guard
always recovers, because a series stack drives it while A is steady, so
it counts as flipped when Y crosses half the supply after the strike
(design review case V3). Each case is a geometric bisection between 1 fC
and 1 pC. Both ends run first, and a case that holds at 1 pC or flips at
1 fC fails the bench. Eight halvings follow, which leave a bracket of
1000^(1/256), or 2.7 %. The bench prints the held and flipped ends of
each bracket, and the flipped end is the Qcrit given below.

### 5.2 Latch nodes of the kit's flip-flop

The extracted nets of sg13g2_dfrbp_1 carry generic names. The bench finds
its four latch nodes from the transistors of the extracted netlist, and
fails unless each has exactly one candidate. The nets found on the
netlists of the runs in section 8, and the rules that found them, are
given below.

| Role     | Net  | Found as                                                           |
|----------|------|--------------------------------------------------------------------|
| clock    | clkneg, clkpos | the output of the inverter on CLK, and of the inverter on that |
| master   | net6 | the side of the pass gate open while CLK is low (n gate on clkneg, p gate on clkpos) whose inverter output is a side of the other pass gate |
| master_n | net4 | the output of that inverter, which drives net6 back through a clocked stack |
| slave    | net5 | the other side of the pass gate open while CLK is high              |
| slave_n  | net2 | the only net that a gate on net5 drives and that feeds back onto net5 through a clocked stack |

The same rules applied to the extracted fuv_dfrbp_1 find two pass gates
of each kind, because it closes both loops through pass gates, and fail.
Its nodes carry their schematic names.

### 5.3 Results

The Qcrit of every case is given below in fC, with each kit node on the
row of the fuv_dfrbp_1 node in the same place of the loop. The kit closes
its loops through clocked stacks, so it has no node in the place of mfb
and sfb.

| Node of fuv_dfrbp_1 | Kit node | Stored value | fuv_dfrbp_1, tt | Kit, tt | fuv_dfrbp_1, ss | Kit, ss |
|-------|------|:-:|------:|------:|------:|------:|
| m     | net6 | 0 | 17.94 | 17.47 | 12.98 | 12.30 |
| m     | net6 | 1 | 22.27 | 21.67 | 14.86 | 14.46 |
| m_n   | net4 | 0 | 95.60 | 106.5 | 62.08 | 72.99 |
| m_n   | net4 | 1 | 72.99 | 77.04 | 52.80 | 58.82 |
| mfb   |      | 0 | 32.49 |       | 22.88 |       |
| mfb   |      | 1 | 32.49 |       | 22.27 |       |
| s     | net5 | 0 | 35.23 | 30.78 | 24.14 | 20.54 |
| s     | net5 | 1 | 24.14 | 19.99 | 18.43 | 14.46 |
| s_n   | net2 | 0 | 29.96 | 26.90 | 21.10 | 18.43 |
| s_n   | net2 | 1 | 29.16 | 26.90 | 19.46 | 16.55 |
| sfb   |      | 0 | 62.08 |       | 42.55 |       |
| sfb   |      | 1 | 40.32 |       | 29.96 |       |

guard of fuv_tfilt_1 needs 46.14 fC (stored 0) and 42.55 fC (stored 1) at
tt, and 30.78 fC and 26.18 fC at ss. The figures and the rows that judge
them are given below.

| Figure                | tt    | ss    | Row                | Limit       |
|-----------------------|------:|------:|--------------------|-------------|
| qcrit.dfrbp_cases     | 12    | 12    | qcrit_nodes        | at least 12 |
| qcrit.dfrbp_least_fC  | 17.94 | 12.98 |                    |             |
| qcrit.kit_least_fC    | 17.47 | 12.30 |                    |             |
| qcrit.dfrbp_vs_kit    | 1.027 | 1.055 | qcrit_dfrbp_vs_kit | at least 1.0 (stretch 2.0) |
| qcrit.tfilt_least_fC  | 42.55 | 26.18 |                    |             |

The weakest node of both flip-flops is the master node behind the input
gate (m, net6) storing 0, where it sits at VDD and is discharged while
CLK is high. fuv_dfrbp_1 held at 17.47 fC at tt, the charge at which the
kit's cell flipped, and at 12.63 fC at ss against the kit's 12.30 fC, so
its least Qcrit is above the kit's at both corners. The margin is one
bisection step at tt and two at ss, 3 % and 6 %. fuv_dfrbp_1 is therefore
no harder than the kit's flip-flop in any useful sense, and the stretch
of 2.0 is missed by a wide margin. Its master node m is restored by a
0.42 um nand through a 0.42 um pass gate, much as the kit's net6 is
restored by its clocked stack. The slave nodes s and s_n are 8 % to 27 %
harder than the kit's, and m_n is softer, but it needs over 50 fC at both
corners.

For the library this means that single-event tolerance comes from the
triple, its voter and the filters (sections 2 and 3), not from the
flip-flop. A strike of about 13 fC at ss on one copy's master node upsets
that copy, and the voted output holds only while the other two copies
hold. guard of the filter needs at least twice the flip-flop's least
charge.

### 5.4 Second source

tests/test_qcrit.tcl compares the bench's bisection with the charge
balance of a strike against a constant restoring current Ir,

    I0 tf - Ir tf (1 + ln(I0 / Ir)) = C Vsw,   Q = I0 (tf - tr),

with Vsw half the supply, for the weakest node, m of fuv_dfrbp_1 storing
0 at tt. C is the sum of the diagonal capacitances of every transistor
terminal on the node (cdd and cjd at a drain, cgg at a gate, css and cjs
at a source), read from the kit's models at the held state that ends an
unstruck run, and of the extracted wiring capacitances on it. An
operating point with .nodeset on the slave nodes, tried first, settled in
the other state of the slave latch, so the held state of the transient
run is used. Ir is the current of
a DC operating point with the node pulled to half the supply and its
partner in the loop held at its stored level, as it is before the loop
responds. The test runs both and the bisection of the node alone.

The comparison is given below for the tested node and for the node that
was tried first.

| Node, stored value | C       | Ir      | Balance  | Bisection | Difference | Test |
|--------------------|--------:|--------:|---------:|----------:|-----------:|------|
| m, 0 (CLK high)    | 3.00 fF | 38.5 uA | 12.8 fC  | 17.94 fC  | -29 %      | second_source_weakest_node, within 30 % |
| s, 1 (CLK low)     | 6.45 fF | 38.5 uA | 16.4 fC  | 24.14 fC  | -32 %      | second_source_slave_node, a listed miss |

The balance reads low because it ignores the loop's own delay. A node
pulled past half the supply still recovers when the strike current falls
below Ir before the opposite node has moved, so the bisection needs more
charge than the balance. The node s is listed as a miss of the 30 %
bound.

## 6. Spacing of the copies

### 6.1 Rule

Two storage nodes that hold copies of one bit must be at least 5.0 um
apart, edge to edge, between the diffusions of the transistors that drive
them. This is the project's own rule. The storage nodes of a copy are m,
m_n, s and s_n of its fuv_dfrbp_1 and guard of its fuv_tfilt_1, so two
copies give 25 node pairs, a voted triple 75 and tmr8 600.

### 6.2 Method

The storage nets carry labels in the cell layouts (m, m_n, s and s_n in
fuv_dfrbp_1.mag, guard in fuv_tfilt_1.mag). tools/spacing.tcl extracts
each cell with Magic, takes every transistor with a channel end on a
storage net, and reads from the .mag the whole diffusion island under it
(ndiff or pdiff, their contacts and the gate). The diffusion of a node is
the union of those islands. An island holds every transistor of its
series stack, so the distance can only read short. The transistors found
for each node must match, model for model, those of the netlist that
signoff extracts, or the bench fails.

Instances come from a layout (the use and transform lines of a .mag) or
from a DEF (location and orientation N, S, FN or FS, the cell's size
taken from its FIXED_BBOX). Instances named flop_COPY_BIT and
filt_COPY_BIT are grouped by bit, and a bit that lacks the flip-flop or
the filter of any copy fails the bench, because a pair that is not found
is not a pass (design review S1). The distance of two nodes is the least
Euclidean distance between their rectangles.

The spacing bench (benches/spacing.tcl) runs once, with a no_corners
reason, on block/triple/triple.mag and on the routed DEF of tmr8
(build/block/tmr8.def). It prints every pair below the rule and the least
pair of each kind.

### 6.3 The triple

block/triple/triple.mag places one bit as tmr8 does. It is written by
block/triple/triple.tcl, and a test checks that the committed file is
what the script writes. The rows, 51 sites wide between fuv_tap end
caps, are given below from the bottom.

| Row | Orientation | Cells                        |
|-----|-------------|------------------------------|
| 0   | N           | filt_a, flop_a               |
| 1   | FS          | vote (fuv_maj3_1) and fill   |
| 2   | N           | filt_b, flop_b               |
| 3   | FS          | fill                         |
| 4   | N           | filt_c, flop_c               |

The triple holds no signal wiring, because the rule reads diffusions only.
Magic's own DRC of the sg13g2 technology finds no error in it. The kit's
KLayout deck was not run on it.

### 6.4 Results

The least distance of each kind of pair is given below, with the pair
that sets it.

| Pair kind                | Triple   | Pair                    | tmr8      | Pair                        |
|--------------------------|---------:|-------------------------|----------:|-----------------------------|
| Flip-flop to flip-flop   | 8.880 um | flop_a m_n, flop_b m_n  | 15.000 um | flop_a_0 m_n, flop_b_0 m_n  |
| Flip-flop to filter      | 9.037 um | filt_a guard, flop_b m  |  9.424 um | filt_a_1 guard, flop_b_1 m  |
| Filter to filter         | 8.542 um | filt_a guard, filt_b guard | 8.542 um | filt_a_1 guard, filt_b_1 guard |

The figures and the rows that judge them are given below.

| Figure                    | Value | Row                      | Limit       |
|---------------------------|------:|--------------------------|-------------|
| spacing.violations        | 0     | spacing_violations       | at most 0   |
| spacing.pairs             | 75    | spacing_pairs            | at least 75 |
| spacing.block_violations  | 0     | spacing_block_violations | at most 0   |
| spacing.block_pairs       | 600   | spacing_block_pairs      | at least 600 |

The closest nodes are the guard nodes of two filters facing each other
across the one-row band, 8.542 um apart in both layouts. The band is
6.30 um high and each filter's islands lie about 1.1 um inside its cell.
The flip-flops of two copies of one bit are farther apart in tmr8 than in
the triple (15.000 um against 8.880 um), because the placer put no two of
them face to face across a band.

### 6.5 Second sources

tests/test_spacing.tcl measures layouts whose distances were worked out
by hand. The test cell tests/cases/spacing_cell.mag, 2.40 by 6.30 um, has
node x on an nmos diffusion at x 0.40 to 1.33 um and y 1.00 to 1.40 um,
and node y on a pmos diffusion at y 5.25 to 5.65 um, 0.65 um below its top
edge. The cases are given below.

| Case                                | Layout                                   | Hand calculation | Result |
|-------------------------------------|------------------------------------------|------------------|--------|
| just under the rule                 | tests/cases/spacing_pair.mag, copy B 5.92 um right of A | 5.92 - 0.93 = 4.99 um | 2 pairs below the rule |
| just over the rule                  | the same with copy B at 5.94 um          | 5.01 um          | none below |
| across nodes                        | x of A to y of B, same layout            | hypot(4.99, 3.85) = 6.303 um | 6.303 um |
| S1 (design review)                  | tests/cases/spacing_s1.def, A in an N row, B in the FS row above, sharing the VDD rail | 2 x 0.65 = 1.30 um | 1.300 um, 1 pair below |
| S1, across nodes                    | the same                                 | 6.95 - 1.40 = 5.55 um | 5.550 um |

Further tests turn a cell to S and FN, and fail on a node with no driving
transistor, a missing copy, a cell of the wrong master, a garbled .mag or
DEF line and a transform that scales.

## 7. Faults

The faults of the hardness benches are given below. Each is a patch in
tests/faults that a signoff run applies to a copy of the project.

| Fault              | Planted change                                          | Must fail                      |
|--------------------|---------------------------------------------------------|--------------------------------|
| seu_voter_bypass   | the voter of the strike benches' deck replaced by a 1 ohm wire from the Q of copy A, so every strike that flips copy A reaches Y | spec:seu_single_misses |
| spacing_copy_moved | copy B of triple.mag swapped with the band row, so it stands in the FS row right above copy A | spec:spacing_violations |
| spacing_block_band | tmr8 floorplanned without the band rows and only placed, the placed DEF standing where the routed one is read | spec:spacing_block_violations |

Run by hand on a copy of the project, spacing_copy_moved left 23 pairs of
the triple below the rule (the least 2.220 um, between the two filters)
and spacing_block_band 6 pairs of tmr8 (the least 2.200 um, between the
filters of bit 6 in copies B and C).

## 8. Runs

The figures of section 3 come from four runs of `signoff sim
signoff/fuvote.toml BENCH --corner CORNER`, for seu_triple and
seu_double at tt and ss, on the working tree of commit eed012f with the
fourth strike time added. Each was read from its command.log. A whole
`signoff run` of the finished change gave the same figures and judged
them against the changed lock, in which seu_single_cases asks for at
least 56 cases. The crossing times, pulse
widths and levels of section 3 come from copies of the 224 decks of
those runs, run on to 7.5 ns with added measures of the filter outputs,
Q, Y and clk_a, one ngspice thread a deck. The level of m at the edge
comes from three of those copies with a measure of the master nodes at
the edge.

The fault seu_voter_bypass was run the same way, as `signoff sim` of
seu_triple at tt and ss on a copy of that tree with the fault's patch
applied. It failed row seu_single_misses with 32 misses at tt and 33 at
ss. With the voter gone, Y loads copy A's Q, so at ss one case (sfb,
stored 0, 50 ps after the edge) leaves copy A held, and the misses fall
one short of the bench's copy upsets. The faults check of a whole
`signoff run` on the working tree of the change that added the fourth
strike time gave the same 32 and 33 misses, and the same four figures of
section 3 at both corners.

Each bench runs 57 decks for each corner (one unstruck run for the clock
edge and 56 strikes), about 4 s of one core each. Pinned to four cores
and run one at a time, the benches took the wall times below.

| Bench      | tt    | ss    |
|------------|------:|------:|
| seu_triple |  57 s |  58 s |
| seu_double |  60 s |  59 s |

The figures of section 5 come from `signoff run signoff/fuvote.toml
--only spec` on the working tree of the change that added the qcrit
bench, read from its command.log at each corner. Direct runs of the
bench on the netlists of `make`, under the same environment variables,
printed the same lines. Each corner runs 10 unstruck decks and 22 cases
of 10 trials, 230 decks of about 0.6 s of one core each. Pinned to two
cores, with the other cores busy with the Liberty build, the bench took
74 s at tt and 69 s at ss.
