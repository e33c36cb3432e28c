# fuvote characterisation

## 1. Design

The timing and power views of fuvote come from the project's own ngspice 45
runs on the netlist that `signoff extract` writes, which is the netlist
that sign-off simulates again. The characteriser in char/ is Tcl. For each
cell, corner and arc it writes one deck that sweeps input slew against
output load inside a .control loop, and a job pool runs one deck per
worker, each in its own folder under build/run with the kit's .spiceinit
beside it and one ngspice thread. The pool has as many workers as `nproc`
reports, or `JOBS` when it is given to make (`make liberty JOBS=2`).

The corners are read from signoff/fuvote.limits.toml. The model sections
are the ones in signoff's own bench header, which a run of the tap bench
leaves under build/signoff for each corner. The characteriser refuses a
header whose temperature or supply differs from the corner.

## 2. Corners

The two corners of the specification are characterised.

| Corner | Library        | Process | Supply | Temperature | Resistors, capacitors |
|--------|----------------|---------|--------|-------------|-----------------------|
| tt     | fuvote_tt.lib  | tt      | 1.20 V | 25 C        | typical               |
| ss     | fuvote_ss.lib  | ss      | 1.08 V | 125 C       | worst case (wcs)      |

## 3. Tables

Every delay, transition and energy table is 7 by 7 on the grid below,
which keeps the kit's load points and its second slew point, so that the
kit's sg13g2_inv_1 can be compared at grid points.

| Index              | Points                                              |
|--------------------|-----------------------------------------------------|
| input slew (ns)    | 0.01, 0.0966, 0.174, 0.3294, 0.6408, 0.95, 1.3      |
| output load (pF)   | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3      |

Inputs are straight ramps. The input slew is taken from 20 % to 80 % of
the supply, so the ramp runs from rail to rail in slew / 0.6. Delays are
taken at 50 % of the supply and transitions from 20 % to 80 %. The Liberty
header states the same thresholds. The stated point of the datasheets and
of every Verilog specify value is slew 96.6 ps and load 23.4 fF, the second
point of each index.

An arc whose side inputs can take several states is run in every state.
At each grid point the table keeps the state with the largest delay,
together with that state's transition and energy.

## 4. Energy, leakage and capacitance

The definitions below are those of every Liberty file of the project.

| Figure            | Liberty group            | Definition |
|-------------------|--------------------------|------------|
| Internal energy   | rise_power, fall_power   | half the sum of the charge delivered by VDD and the charge received by VSS, times the supply, over the whole run, less the leakage energy of the run and less half the load's C V^2 |
| Leakage           | leakage_power            | power delivered by every source at a DC operating point, one group per input state |
| Cell leakage      | cell_leakage_power       | mean of the input states |
| Input capacitance | rise_capacitance, fall_capacitance | charge through the input over the edge divided by the supply, at the stated point, the largest over side states |
| Capacitance range | rise_capacitance_range   | least and largest charge over swing over the whole grid |

With this definition rise_power plus fall_power is the energy that the
supply gives over one full cycle, less leakage and less the load's C V^2.
The energy of an edge is split evenly between the two supply pins, so that
charge which the input pushes into a rail through the gate capacitance is
not booked on one edge alone.

A run fails when a measurement is missing or unparsed, when the output
has not settled within 1 % of a rail at the end of the run, or when a
delay or transition is not positive. Each run ends at a fixed time of
100 ps + slew / 0.6 + 1 ns + 30 ns/pF times the load. The print step is
1/200 of the ramp or 1 ps, whichever is larger, and the longest time step
is the print step or 100 ps/pF times the load, whichever is larger, as in
the flip-flop event decks. The ramp is written as ten collinear segments,
whose breakpoints bound the step while the input moves. The charges are
trapezoidal sums over the time points of the run, taken in the deck,
because ngspice's meas integ drifted from them by up to 0.2 % of the
load's charge at the longer steps, which is several per cent of the
internal energy of fuv_inv_2 at 0.3 pF.

## 5. Flip-flops

A card with a flipflop line (fuv_dfrbp_1) gets Liberty's ff group, the
edge and clear arcs, and the timing checks below. char/flipflop.tcl writes
the decks. Every deck first asserts RESET_B, releases it and clocks in the
stored value, so that no latch node is set by an initial condition, and a
deck fails unless Q and Q_N lie within 1 % of their rails before the
measured edge and at the end of the run.

| Liberty group               | Pin     | Related | Table                    | Measured |
|-----------------------------|---------|---------|--------------------------|----------|
| rising_edge                 | Q, Q_N  | CLK     | 7 by 7 delay, transition, energy | CLK 50 % to the output 50 %, D set long before |
| clear, preset               | Q, Q_N  | RESET_B | 7 by 7, one edge         | slowest of CLK and D high and low |
| setup_rising, hold_rising   | D       | CLK     | 4 by 4, rise and fall    | bisection |
| recovery_rising, removal_rising | RESET_B | CLK | 4 by 4, RESET_B rising   | bisection |
| min_pulse_width             | CLK     | CLK     | 1 by 4, high and low     | bisection, larger of storing 0 and 1 |
| min_pulse_width             | RESET_B | RESET_B | 1 by 4, low              | bisection, largest over CLK and D |

The constraint tables use the slews 0.01, 0.0966, 0.3294 and 1.3 ns, rows
for the constrained pin and columns for CLK, and the widths use the slew
of their own pin. The stated point 0.0966 ns is a grid point, because every
check bends between 0.01 and 0.3294 ns and the datasheets and the Verilog
models read the tables there. Each table point is one deck, which first runs the passing end and
then the failing end of its bracket and then halves the bracket. The
passing end must pass and the failing end must fail. The table holds the
passing end of the last bracket. A trial passes when both outputs end
within 10 % of the right rail and an output that should hold never reaches
half the supply; no push-out of clock to Q is used, because sign-off
requires the cell to be disturbed when a check is cut 30 % short. Times
are taken between 50 % points: setup and recovery before the rising edge
of CLK, hold and removal after it, so a negative hold lets D change before
the edge.

The whole bracket of a point is plus or minus (half of both ramps + 1 ns),
or 0 to ramp + 1 ns for a width, and ten halvings of it set the
resolution. Only the first point of each table and case takes the whole
bracket. The others follow a neighbour, along the first column and then
along each row, and take a bracket in absolute time around the
neighbour's result, plus or minus the larger of 0.5 ns and 1.5 times the
last step seen along that line. Its ends lie on the grid that the whole
bracket's halvings reach and its width is that grid step times a power of
2, so it ends at the same resolution with one or two halvings fewer. A
point whose narrower bracket does not bracket its result is run again over
the whole bracket, and the characteriser prints a note. A whole bracket
that does not bracket stops the characteriser, which then writes no
Liberty.

Each trial runs 1.5 ns of set-up edges, the two edges of the check, and a
settle time after the later ramp. The settle time is twice the longest
time that a probe deck measures at the corner, with the light load, from
the end of a clock or clear ramp to both outputs within 10 % of their
rails, over the three check slews. A trial whose outputs are not both
within 1 % of a rail by then is run again with a settle time of 1.5 ns,
so that a flip-flop near metastability is judged only once it has
resolved. Against the Liberty files built with 1.5 ns for every trial,
every timing check entry of fuv_dfrbp_1 moved by less than 0.003 % at
both corners in the characterisation that introduced this rule, where
ngspice's six printed digits round the bisection's midpoints.

Leakage is the mean of a 1 ms gear run in each of the 12 states of CLK, D,
RESET_B and the stored value, the cleared states with Q low only. The
energy of an edge that moves both Q and Q_N is split evenly between their
tables, and CLK edges that move no output carry no internal power.

The bench dfrbp_checks (benches/checks_point.tcl) simulates every timing
check of fuv_dfrbp_1 again at the stated point, at each corner, with
96.6 ps on the constrained pin and on CLK and 23.4 fF on Q and Q_N, and
compares it with the value that OpenSTA reads from the committed Liberty
file. A setup or hold is run from both stored values. Each boundary is a
bisection of eight halvings of plus or minus 40 ps around the Liberty
value (0.31 ps), by the pass and fail rule above, with 1.5 ns of settling
and a longest time step of 5 ps. A bracket that misses the boundary is run
again over the whole bracket with 13 halvings. The cell's value is the
latest boundary of its bisections. A check is met when it differs from
the Liberty value by at most 5 % of that value or 2 ps, whichever is
larger.

## 6. Domino cells

A card with a domino line (fuv_dmaj3_1) names its clock pin and dynamic
node. The cell precharges while the clock is low and evaluates while it is
high, so char/domino.tcl characterises the arcs and checks below, and
signoff simulates the cell with the inputs only rising while the clock is
high (precharge = "!CLK" in signoff/fuvote.toml).

| Liberty group   | Pin     | Related | Table                              | Measured |
|-----------------|---------|---------|------------------------------------|----------|
| combinational   | Y       | CLK     | 7 by 7, rise and fall              | slowest of the four votes of 1; rise from precharge, fall into precharge |
| combinational   | Y       | A, B, C | 7 by 7, rise only                  | slowest of the two states of the other inputs that pass the vote, CLK high |
| setup_rising    | A, B, C | CLK     | 3 by 3, fall_constraint            | bisection, larger of the two states |
| hold_falling    | A, B, C | CLK     | 3 by 3, fall_constraint            | bisection, larger of the two states |

The check tables of a domino cell use the slews 0.01, 0.3294 and 1.3 ns.

A data input that falls while the clock is high leaves Y at a stale 1,
so its arc to Y has a rising edge only, and its fall capacitance comes from
a deck of its own in which the input falls while the clock is low. A
setup trial precharges, lets the input fall gap before the clock rises,
and fails when Y reaches half the supply at any time before the clock
falls again, or does not end within 1 % of 0 V. A hold trial evaluates to
1, lowers the clock, and lets the input fall gap after it. Once the node
has discharged, nothing that the input does moves Y, so a hold trial
fails only when the input has crossed half the supply before the clock
has while Y shows 1, and the hold tables lie within one bisection step of
0. Each table point is one deck that runs one bisection for each of the
two states of the other inputs, nine halvings of plus or minus (half of
both ramps + 0.3 ns), or from minus half the 1.0 ns evaluation for a
hold, with a longest time step of 20 ps.

## 7. Files

The characteriser writes build/lib/fuvote_tt.lib and fuvote_ss.lib, which
`make update` copies to lib/. Sign-off compares the committed copies with
the rebuilt ones and simulates their tables again. The Verilog models and
the datasheets are built from the rebuilt Liberty files.

## 8. Bench figures

The signoff benches below measure what Liberty cannot hold, except
dfrbp_checks, which compares the timing checks of the Liberty files with
the cell. All drive the cell with straight ramps of 96.6 ps between 20 %
and 80 % of the supply into 23.4 fF, the point of the datasheets, at each
corner of the specification.
The definitions are given below.

| Figure                         | Bench       | Definition |
|--------------------------------|-------------|------------|
| tfilt_width.high_ps, low_ps    | tfilt_width | middle of the final bracket of ten halvings between 50 ps (removed) and 2000 ps (passed), pulse width taken at 50 % of the supply; a pulse passes when Y crosses 50 % |
| tfilt_width.*_under_removed    | tfilt_width | 1 when a pulse of 0.9 times the width leaves Y within 10 % of its resting rail |
| tfilt_width.*_over_passed      | tfilt_width | 1 when a pulse of 1.1 times the width brings Y within 10 % of the other rail |
| dfrbp_checks.worst_share       | dfrbp_checks | largest, over the nine timing checks of fuv_dfrbp_1, of the difference between the Liberty value and the cell's boundary, over the larger of 5 % of the Liberty value and 2 ps (section 5) |
| kit_compare.inv_*_delay_ratio, kit_compare_maj3.maj3_delay_ratio | kit_compare, kit_compare_maj3 | mean of the slowest rise and slowest fall delay, over every input and side state that switches the output, fuvote over kit |
| kit_compare.inv_*_energy_ratio, kit_compare_maj3.maj3_energy_ratio | kit_compare, kit_compare_maj3 | energy from VDD over one output rise and fall, less leakage and the load's C V^2, mean over the same cases |
| kit_compare.inv_*_leakage_ratio, kit_compare_maj3.maj3_leakage_ratio | kit_compare, kit_compare_maj3 | power at a DC operating point, mean over every input state |
| kit_compare.*_clk_q_rise_ps, *_clk_q_fall_ps | kit_compare | CLK rising through 50 % of the supply to Q crossing 50 %, when a 1 is captured (rise) and when a 0 is captured (fall) |
| kit_compare.dfrbp_clk_q_ratio  | kit_compare | the greater of the rise and fall ratios of clock to Q, fuvote over kit |
| kit_compare.dfrbp_energy_ratio | kit_compare | energy from VDD per clock cycle with D moved every cycle, taken over two cycles that start and end in the same state, less the C V^2 of one load, with leakage left in |
| kit_compare.dfrbp_leakage_ratio | kit_compare | power from VDD and the inputs over the last 1 us of a 10 us hold, mean over the eight states of CLK, D and the stored value with RESET_B high |

The flip-flop comparison runs fuv_dfrbp_1 and sg13g2_dfrbp_1 on the same
waveforms, with 23.4 fF on both Q and Q_N. RESET_B is pulsed low, and three
clocks then capture 0, 1 and 0. D moves halfway through each low phase of
CLK, and every phase lasts 1 ns + 30 ns/pF times the load. No internal node
is set by .ic. Leakage is taken in a separate run with gear integration, in
which each state is held for 10 us, because the supply current of
sg13g2_dfrbp_1 takes microseconds to settle at tt. A run fails when Q or
Q_N is not within 1 % of the expected rail after the reset pulse, after
each capture or at the end of a hold, or when the power of a hold changes
by more than 0.5 % between its last two 1 us windows.

The kit side of the comparison is sg13g2_inv_1 and sg13g2_inv_2 for
fuv_inv_2, sg13g2_and2_1, sg13g2_or2_1 and sg13g2_a21o_1 wired as
Y = C (A + B) + AB (kit_maj3) for fuv_maj3_1, and sg13g2_dfrbp_1 for
fuv_dfrbp_1. The script benches/kit_compare.tcl runs the comparisons named
on its command line. The bench kit_compare runs the inverter and
flip-flop comparisons and kit_compare_maj3 the majority one. Each bench
lists its fuvote and kit cells, so signoff hands it one netlist of all of
them from its own extraction, and the script stops when a compared cell
is missing from that netlist.
