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

## 5. Fault

The fault seu_voter_bypass (tests/faults/seu_voter_bypass.patch) replaces
the voter in the benches' deck by a 1 ohm wire from the Q of copy A, so
every strike that flips copy A reaches Y. It must fail
spec:seu_single_misses.

## 6. Runs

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
