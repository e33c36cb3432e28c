# fuv_dfrbp_1

Rising-edge D flip-flop, active-low reset, drive 1. It is 34 sites wide on
the FuvSite row. It is compared below with sg13g2_dfrbp_1 from the kit.

## 1. Function

The cell stores IQ, with IQN its complement. On the rising edge of CLK, IQ
takes D. While RESET_B is low, IQ is 0 whatever CLK does. The outputs are Q
= IQ and Q_N = IQN, in Liberty notation. The table below is computed from
fuv_dfrbp_1.card.tcl. A pin marked any can take either level, and held
outputs keep their levels.

|     CLK |   D | RESET_B |    Q |  Q_N |
|--------:|----:|--------:|-----:|-----:|
|     any | any |       0 |    0 |    1 |
|    rise |   0 |       1 |    0 |    1 |
|    rise |   1 |       1 |    1 |    0 |
| no rise | any |       1 | held | held |

RESET_B low clears both latches at once, whatever CLK does: Q goes low and
Q_N high. The four latch nodes m, m_n, s and s_n keep their schematic names
in the extracted netlist. The energy tables split the energy of a clock edge
evenly between Q and Q_N, and clock edges that move no output carry none.
The kit's library books clock energy in its own groups, so its energy rows
here are not the same measure; the kit_compare figure dfrbp_energy_ratio,
taken on the same waveforms over whole cycles, is the comparison.

## 2. Pins

The pins are listed below. Capacitances are in fF and come from
fuvote_tt.lib at corner tt (1.20 V, 25 C) and fuvote_ss.lib at corner ss
(1.08 V, 125 C). Power and ground pins carry none.

| Pin     | Direction | Rise tt | Fall tt | Rise ss | Fall ss |
|---------|-----------|--------:|--------:|--------:|--------:|
| CLK     | input     |   3.349 |   3.273 |   3.247 |   3.175 |
| D       | input     |   2.379 |   2.378 |   2.326 |   2.328 |
| RESET_B | input     |   6.970 |   6.528 |   6.831 |   6.364 |
| Q       | output    |       - |       - |       - |       - |
| Q_N     | output    |       - |       - |       - |       - |
| VDD     | power     |       - |       - |       - |       - |
| VSS     | ground    |       - |       - |       - |       - |

## 3. Timing

Delay and output transition are read at an input slew of 96.6 ps and a load
of 23.4 fF, interpolated bilinearly in each table. The edge is that of the
output. Arcs from CLK start at its rising edge. Arcs from RESET_B start at
its falling edge, which clears the cell, so each output moves one way only.
Where an arc has several timing groups with different when conditions, the
largest value at the point is given.

### 3.1 Corner tt

The figures below are in ps and come from fuvote_tt.lib and
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| Cell           | Arc            | Edge | Delay (ps) | Transition (ps) |
|----------------|----------------|------|-----------:|----------------:|
| fuv_dfrbp_1    | CLK to Q       | rise |      306.0 |           105.4 |
| fuv_dfrbp_1    | CLK to Q       | fall |      289.0 |            80.7 |
| fuv_dfrbp_1    | RESET_B to Q   | fall |      400.9 |            80.5 |
| fuv_dfrbp_1    | CLK to Q_N     | rise |      282.9 |           117.0 |
| fuv_dfrbp_1    | CLK to Q_N     | fall |      291.6 |           110.8 |
| fuv_dfrbp_1    | RESET_B to Q_N | rise |      392.6 |           114.5 |
| sg13g2_dfrbp_1 | CLK to Q       | rise |      286.6 |           103.3 |
| sg13g2_dfrbp_1 | CLK to Q       | fall |      261.6 |            79.0 |
| sg13g2_dfrbp_1 | RESET_B to Q   | fall |      336.5 |            78.8 |
| sg13g2_dfrbp_1 | CLK to Q_N     | rise |      256.0 |           112.9 |
| sg13g2_dfrbp_1 | CLK to Q_N     | fall |      275.7 |           104.3 |
| sg13g2_dfrbp_1 | RESET_B to Q_N | rise |      329.3 |           111.1 |

### 3.2 Corner ss

The figures below are in ps and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| Cell           | Arc            | Edge | Delay (ps) | Transition (ps) |
|----------------|----------------|------|-----------:|----------------:|
| fuv_dfrbp_1    | CLK to Q       | rise |      466.8 |           163.7 |
| fuv_dfrbp_1    | CLK to Q       | fall |      448.7 |           133.5 |
| fuv_dfrbp_1    | RESET_B to Q   | fall |      633.4 |           133.3 |
| fuv_dfrbp_1    | CLK to Q_N     | rise |      433.9 |           182.6 |
| fuv_dfrbp_1    | CLK to Q_N     | fall |      444.4 |           178.7 |
| fuv_dfrbp_1    | RESET_B to Q_N | rise |      614.6 |           178.0 |
| sg13g2_dfrbp_1 | CLK to Q       | rise |      429.1 |           160.1 |
| sg13g2_dfrbp_1 | CLK to Q       | fall |      398.3 |           130.1 |
| sg13g2_dfrbp_1 | RESET_B to Q   | fall |      508.0 |           130.0 |
| sg13g2_dfrbp_1 | CLK to Q_N     | rise |      384.8 |           174.5 |
| sg13g2_dfrbp_1 | CLK to Q_N     | fall |      413.5 |           166.3 |
| sg13g2_dfrbp_1 | RESET_B to Q_N | rise |      491.9 |           171.8 |

## 4. Constraints

Setup, hold, recovery and removal are read at an input slew of 96.6 ps on
both the constrained pin and CLK, and pulse widths at 96.6 ps on their own
pin, interpolated in each table. Setup and recovery are measured before the
rising edge of CLK, and hold and removal after it. Recovery and removal
apply to the rising edge of RESET_B, which releases the clear. The edge
column gives the edge of the constrained pin, or the level of the pulse.
Where several timing groups give a constraint, the largest value at the
point is given.

### 4.1 Corner tt

The figures below are in ps and come from fuvote_tt.lib and
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| Constraint  | Pin     | Edge | fuv_dfrbp_1 | sg13g2_dfrbp_1 |
|-------------|---------|------|------------:|---------------:|
| setup       | D       | rise |       113.4 |          125.8 |
| setup       | D       | fall |        99.8 |          123.2 |
| hold        | D       | rise |       -95.2 |          -68.8 |
| hold        | D       | fall |       -61.2 |          -40.8 |
| recovery    | RESET_B | rise |       115.6 |          132.4 |
| removal     | RESET_B | rise |      -113.4 |         -116.0 |
| pulse width | CLK     | high |       168.9 |          227.8 |
| pulse width | CLK     | low  |       164.4 |          244.1 |
| pulse width | RESET_B | low  |       192.7 |          227.8 |

### 4.2 Corner ss

The figures below are in ps and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| Constraint  | Pin     | Edge | fuv_dfrbp_1 | sg13g2_dfrbp_1 |
|-------------|---------|------|------------:|---------------:|
| setup       | D       | rise |       188.2 |          205.2 |
| setup       | D       | fall |       163.3 |          191.3 |
| hold        | D       | rise |      -147.4 |         -109.0 |
| hold        | D       | fall |       -95.2 |          -55.3 |
| recovery    | RESET_B | rise |       192.7 |          216.4 |
| removal     | RESET_B | rise |      -190.5 |         -187.3 |
| pulse width | CLK     | high |       251.7 |          281.9 |
| pulse width | CLK     | low  |       248.3 |          314.3 |
| pulse width | RESET_B | low  |       274.4 |          276.5 |

## 5. Energy

The internal energy per output edge, without the energy that charges the
load, is read at an input slew of 96.6 ps and a load of 23.4 fF. Where
several internal_power groups cover an arc, the largest value at the point
is given.

### 5.1 Corner tt

The figures below are in fJ and come from fuvote_tt.lib and
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| Cell           | Arc            | Edge | Energy (fJ) |
|----------------|----------------|------|------------:|
| fuv_dfrbp_1    | CLK to Q       | rise |      18.651 |
| fuv_dfrbp_1    | CLK to Q       | fall |      18.853 |
| fuv_dfrbp_1    | RESET_B to Q   | fall |      17.949 |
| fuv_dfrbp_1    | CLK to Q_N     | rise |      18.853 |
| fuv_dfrbp_1    | CLK to Q_N     | fall |      18.651 |
| fuv_dfrbp_1    | RESET_B to Q_N | rise |      17.949 |
| sg13g2_dfrbp_1 | CLK to Q       | rise |      46.553 |
| sg13g2_dfrbp_1 | CLK to Q       | fall |      47.342 |
| sg13g2_dfrbp_1 | RESET_B to Q   | fall |      38.171 |
| sg13g2_dfrbp_1 | CLK to Q_N     | rise |      47.460 |
| sg13g2_dfrbp_1 | CLK to Q_N     | fall |      46.498 |
| sg13g2_dfrbp_1 | RESET_B to Q_N | rise |      38.121 |

### 5.2 Corner ss

The figures below are in fJ and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| Cell           | Arc            | Edge | Energy (fJ) |
|----------------|----------------|------|------------:|
| fuv_dfrbp_1    | CLK to Q       | rise |      15.144 |
| fuv_dfrbp_1    | CLK to Q       | fall |      15.286 |
| fuv_dfrbp_1    | RESET_B to Q   | fall |      14.559 |
| fuv_dfrbp_1    | CLK to Q_N     | rise |      15.286 |
| fuv_dfrbp_1    | CLK to Q_N     | fall |      15.144 |
| fuv_dfrbp_1    | RESET_B to Q_N | rise |      14.559 |
| sg13g2_dfrbp_1 | CLK to Q       | rise |      37.232 |
| sg13g2_dfrbp_1 | CLK to Q       | fall |      37.782 |
| sg13g2_dfrbp_1 | RESET_B to Q   | fall |      30.315 |
| sg13g2_dfrbp_1 | CLK to Q_N     | rise |      37.949 |
| sg13g2_dfrbp_1 | CLK to Q_N     | fall |      37.157 |
| sg13g2_dfrbp_1 | RESET_B to Q_N | rise |      30.422 |

## 6. Leakage

Leakage is given in pW for every input state, with each stored state that
the inputs allow. Each state is matched to the leakage_power group whose
when condition holds for the inputs and the outputs. The last row is the
cell_leakage_power of each file.

### 6.1 Corner tt

The figures below are in pW and come from fuvote_tt.lib and
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| State                             | fuv_dfrbp_1 | sg13g2_dfrbp_1 |
|-----------------------------------|------------:|---------------:|
| CLK=0, D=0, RESET_B=0, Q=0, Q_N=1 |      416.46 |         488.10 |
| CLK=0, D=0, RESET_B=1, Q=0, Q_N=1 |      452.18 |         517.59 |
| CLK=0, D=0, RESET_B=1, Q=1, Q_N=0 |      574.87 |         652.12 |
| CLK=0, D=1, RESET_B=0, Q=0, Q_N=1 |      416.60 |         490.23 |
| CLK=0, D=1, RESET_B=1, Q=0, Q_N=1 |      572.36 |         637.23 |
| CLK=0, D=1, RESET_B=1, Q=1, Q_N=0 |      562.13 |         630.51 |
| CLK=1, D=0, RESET_B=0, Q=0, Q_N=1 |      426.89 |         486.75 |
| CLK=1, D=0, RESET_B=1, Q=0, Q_N=1 |      462.61 |         522.00 |
| CLK=1, D=0, RESET_B=1, Q=1, Q_N=0 |      561.04 |         638.58 |
| CLK=1, D=1, RESET_B=0, Q=0, Q_N=1 |      427.03 |         488.88 |
| CLK=1, D=1, RESET_B=1, Q=0, Q_N=1 |      538.47 |         603.05 |
| CLK=1, D=1, RESET_B=1, Q=1, Q_N=0 |      572.11 |         649.09 |
| cell_leakage_power                |      498.56 |         567.01 |

### 6.2 Corner ss

The figures below are in pW and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| State                             | fuv_dfrbp_1 | sg13g2_dfrbp_1 |
|-----------------------------------|------------:|---------------:|
| CLK=0, D=0, RESET_B=0, Q=0, Q_N=1 |     2207.14 |        2300.37 |
| CLK=0, D=0, RESET_B=1, Q=0, Q_N=1 |     2335.51 |        2393.31 |
| CLK=0, D=0, RESET_B=1, Q=1, Q_N=0 |     3052.45 |        3177.04 |
| CLK=0, D=1, RESET_B=0, Q=0, Q_N=1 |     2242.77 |        2338.08 |
| CLK=0, D=1, RESET_B=1, Q=0, Q_N=1 |     3076.02 |        3035.91 |
| CLK=0, D=1, RESET_B=1, Q=1, Q_N=0 |     2934.20 |        2937.79 |
| CLK=1, D=0, RESET_B=0, Q=0, Q_N=1 |     2208.61 |        2173.50 |
| CLK=1, D=0, RESET_B=1, Q=0, Q_N=1 |     2336.97 |        2297.72 |
| CLK=1, D=0, RESET_B=1, Q=1, Q_N=0 |     2799.63 |        2901.07 |
| CLK=1, D=1, RESET_B=0, Q=0, Q_N=1 |     2244.24 |        2211.21 |
| CLK=1, D=1, RESET_B=1, Q=0, Q_N=1 |     2835.13 |        2800.27 |
| CLK=1, D=1, RESET_B=1, Q=1, Q_N=0 |     2937.04 |        3038.20 |
| cell_leakage_power                |     2600.81 |        2633.71 |

## 7. Physical

The size comes from the SIZE line of fuv_dfrbp_1.lef and the site width from
fuvote_site.lef.

| Figure |   Value | Unit             |
|--------|--------:|------------------|
| Width  |  16.320 | um               |
| Height |   6.300 | um               |
| Sites  |      34 | FuvSite, 0.48 um |
| Area   | 102.816 | um2              |

The kit peers' areas come from sg13g2_stdcell_typ_1p20V_25C.lib at corner tt
(1.20 V, 25 C).

| Cell           | Area (um2) |
|----------------|-----------:|
| sg13g2_dfrbp_1 |     52.618 |

## 8. Limits

The specification rows that bear on fuv_dfrbp_1 are listed below, from
fuvote.limits.toml and fuvote.toml.

| Name                                 | Figure                        | Min |   Max | Unit  | About                                                                   |
|--------------------------------------|-------------------------------|----:|------:|-------|-------------------------------------------------------------------------|
| seu_single_misses                    | seu_triple.misses             |   - |     0 | cases | single-copy strikes of 100 fC that flip the voted output                |
| seu_single_cases                     | seu_triple.cases              |  56 |     - | cases | seven storage nodes, two stored values, four strike times               |
| seu_single_copy_upsets               | seu_triple.copy_upsets        |   6 |     - | cases | cases in which the struck copy itself flipped                           |
| seu_double_upsets                    | seu_double.voted_upsets       |   1 |     - | cases | two copies struck in one cycle flip the voted output                    |
| qcrit_dfrbp_vs_kit                   | qcrit.dfrbp_vs_kit            | 1.0 |     - | -     | least latch-node Qcrit of fuv_dfrbp_1 over that of sg13g2_dfrbp_1       |
| qcrit_dfrbp_vs_kit_stretch (stretch) | qcrit.dfrbp_vs_kit            | 2.0 |     - | -     | -                                                                       |
| qcrit_nodes                          | qcrit.dfrbp_cases             |  12 |     - | cases | storage nodes of fuv_dfrbp_1 times stored values, each bracketed        |
| spacing_violations                   | spacing.violations            |   - |     0 | pairs | redundant storage nodes closer than 5.0 um                              |
| spacing_pairs                        | spacing.pairs                 |  75 |     - | pairs | node pairs of different copies measured in the triple                   |
| spacing_block_violations             | spacing.block_violations      |   - |     0 | pairs | redundant storage nodes of the routed block closer than 5.0 um          |
| spacing_block_pairs                  | spacing.block_pairs           | 600 |     - | pairs | node pairs of different copies measured in the routed block             |
| inv_2_delay_vs_kit (stretch)         | kit_compare.inv_2_delay_ratio |   - |   1.2 | -     | fuv_inv_2 over sg13g2_inv_2, same ramp and load                         |
| dfrbp_clk_q_vs_kit (stretch)         | kit_compare.dfrbp_clk_q_ratio |   - |   1.3 | -     | fuv_dfrbp_1 over sg13g2_dfrbp_1, same ramp and load                     |
| goal                                 | fuv_dfrbp_1.area_um2          |   - | 157.8 | -     | -                                                                       |
| dfrbp_checks_stated_point            | dfrbp_checks.worst_share      |   - |     1 | -     | timing checks at 96.6 ps, largest error over the larger of 5 % and 2 ps |

The measured figures are printed by the sign-off run in spec/table.md and
are not part of this page.

<!-- Generated by tools/datasheet.tcl from cells/fuv_dfrbp_1/fuv_dfrbp_1.card.tcl. -->
