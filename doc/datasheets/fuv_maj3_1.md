# fuv_maj3_1

Majority of three, drive 1. It is 10 sites wide on the FuvSite row. The
kit_compare_maj3 bench of the sign-off run compares it with kit_maj3, the
kit cells sg13g2_and2_1, sg13g2_or2_1 and sg13g2_a21o_1 wired to the same
function, and prints the delay, energy and leakage ratios.

## 1. Function

The function is Y = (A & B) | (B & C) | (C & A), in Liberty notation. The
truth table below is computed from fuv_maj3_1.card.tcl for every input
vector.

|   A |   B |   C |   Y |
|----:|----:|----:|----:|
|   0 |   0 |   0 |   0 |
|   0 |   0 |   1 |   0 |
|   0 |   1 |   0 |   0 |
|   0 |   1 |   1 |   1 |
|   1 |   0 |   0 |   0 |
|   1 |   0 |   1 |   1 |
|   1 |   1 |   0 |   1 |
|   1 |   1 |   1 |   1 |

## 2. Pins

The pins are listed below. Capacitances are in fF and come from
fuvote_tt.lib at corner tt (1.20 V, 25 C) and fuvote_ss.lib at corner ss
(1.08 V, 125 C). Power and ground pins carry none.

| Pin | Direction | Rise tt | Fall tt | Rise ss | Fall ss |
|-----|-----------|--------:|--------:|--------:|--------:|
| A   | input     |   5.663 |   5.663 |   5.456 |   5.450 |
| B   | input     |   5.864 |   5.882 |   5.656 |   5.669 |
| C   | input     |   3.257 |   3.257 |   3.153 |   3.153 |
| Y   | output    |       - |       - |       - |       - |
| VDD | power     |       - |       - |       - |       - |
| VSS | ground    |       - |       - |       - |       - |

## 3. Timing

Delay and output transition are read at an input slew of 96.6 ps and a load
of 23.4 fF, interpolated bilinearly in each table. The edge is that of the
output. Where an arc has several timing groups with different when
conditions, the largest value at the point is given.

### 3.1 Corner tt

The figures below are in ps and come from fuvote_tt.lib at corner tt (1.20
V, 25 C).

| Cell       | Arc    | Edge | Delay (ps) | Transition (ps) |
|------------|--------|------|-----------:|----------------:|
| fuv_maj3_1 | A to Y | rise |      177.1 |           105.8 |
| fuv_maj3_1 | A to Y | fall |      185.1 |            85.5 |
| fuv_maj3_1 | B to Y | rise |      179.4 |           106.3 |
| fuv_maj3_1 | B to Y | fall |      185.8 |            85.8 |
| fuv_maj3_1 | C to Y | rise |      171.5 |           105.8 |
| fuv_maj3_1 | C to Y | fall |      178.8 |            87.5 |

### 3.2 Corner ss

The figures below are in ps and come from fuvote_ss.lib at corner ss (1.08
V, 125 C).

| Cell       | Arc    | Edge | Delay (ps) | Transition (ps) |
|------------|--------|------|-----------:|----------------:|
| fuv_maj3_1 | A to Y | rise |      266.4 |           165.3 |
| fuv_maj3_1 | A to Y | fall |      280.1 |           140.1 |
| fuv_maj3_1 | B to Y | rise |      267.5 |           165.3 |
| fuv_maj3_1 | B to Y | fall |      281.7 |           142.3 |
| fuv_maj3_1 | C to Y | rise |      253.8 |           164.5 |
| fuv_maj3_1 | C to Y | fall |      267.5 |           142.8 |

## 4. Energy

The internal energy per output edge, without the energy that charges the
load, is read at an input slew of 96.6 ps and a load of 23.4 fF. Where
several internal_power groups cover an arc, the largest value at the point
is given.

### 4.1 Corner tt

The figures below are in fJ and come from fuvote_tt.lib at corner tt (1.20
V, 25 C).

| Cell       | Arc    | Edge | Energy (fJ) |
|------------|--------|------|------------:|
| fuv_maj3_1 | A to Y | rise |       8.150 |
| fuv_maj3_1 | A to Y | fall |       7.998 |
| fuv_maj3_1 | B to Y | rise |       8.691 |
| fuv_maj3_1 | B to Y | fall |       8.354 |
| fuv_maj3_1 | C to Y | rise |       7.384 |
| fuv_maj3_1 | C to Y | fall |       7.110 |

### 4.2 Corner ss

The figures below are in fJ and come from fuvote_ss.lib at corner ss (1.08
V, 125 C).

| Cell       | Arc    | Edge | Energy (fJ) |
|------------|--------|------|------------:|
| fuv_maj3_1 | A to Y | rise |       7.111 |
| fuv_maj3_1 | A to Y | fall |       6.439 |
| fuv_maj3_1 | B to Y | rise |       7.131 |
| fuv_maj3_1 | B to Y | fall |       6.031 |
| fuv_maj3_1 | C to Y | rise |       6.032 |
| fuv_maj3_1 | C to Y | fall |       5.764 |

## 5. Leakage

Leakage is given in pW for every input state. Each state is matched to the
leakage_power group whose when condition holds for the inputs and for the
outputs computed from the card. The last row is the cell_leakage_power of
each file.

### 5.1 Corner tt

The figures below are in pW and come from fuvote_tt.lib at corner tt (1.20
V, 25 C).

| State              | fuv_maj3_1 |
|--------------------|-----------:|
| A=0, B=0, C=0, Y=0 |     168.97 |
| A=0, B=0, C=1, Y=0 |     174.66 |
| A=0, B=1, C=0, Y=0 |     176.56 |
| A=0, B=1, C=1, Y=1 |     228.70 |
| A=1, B=0, C=0, Y=0 |     198.00 |
| A=1, B=0, C=1, Y=1 |     204.38 |
| A=1, B=1, C=0, Y=1 |     211.52 |
| A=1, B=1, C=1, Y=1 |     170.12 |
| cell_leakage_power |     191.61 |

### 5.2 Corner ss

The figures below are in pW and come from fuvote_ss.lib at corner ss (1.08
V, 125 C).

| State              | fuv_maj3_1 |
|--------------------|-----------:|
| A=0, B=0, C=0, Y=0 |     565.73 |
| A=0, B=0, C=1, Y=0 |     703.40 |
| A=0, B=1, C=0, Y=0 |     689.56 |
| A=0, B=1, C=1, Y=1 |     993.56 |
| A=1, B=0, C=0, Y=0 |     703.04 |
| A=1, B=0, C=1, Y=1 |    1123.59 |
| A=1, B=1, C=0, Y=1 |    1259.96 |
| A=1, B=1, C=1, Y=1 |     628.44 |
| cell_leakage_power |     833.41 |

## 6. Physical

The size comes from the SIZE line of fuv_maj3_1.lef and the site width from
fuvote_site.lef.

| Figure |  Value | Unit             |
|--------|-------:|------------------|
| Width  |  4.800 | um               |
| Height |  6.300 | um               |
| Sites  |     10 | FuvSite, 0.48 um |
| Area   | 30.240 | um2              |

The areas of the kit cells of kit_maj3 and their total come from
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| Cell            | Area (um2) |
|-----------------|-----------:|
| sg13g2_and2_1   |      9.072 |
| sg13g2_or2_1    |      9.072 |
| sg13g2_a21o_1   |     12.701 |
| kit_maj3, total |     30.845 |

## 7. Limits

The specification rows that bear on fuv_maj3_1 are listed below, from
fuvote.limits.toml and fuvote.toml.

| Name                          | Figure                              | Min | Max | Unit  | About                                                     |
|-------------------------------|-------------------------------------|----:|----:|-------|-----------------------------------------------------------|
| seu_single_misses             | seu_triple.misses                   |   - |   0 | cases | single-copy strikes of 100 fC that flip the voted output  |
| seu_single_cases              | seu_triple.cases                    |  56 |   - | cases | seven storage nodes, two stored values, four strike times |
| seu_single_copy_upsets        | seu_triple.copy_upsets              |   6 |   - | cases | cases in which the struck copy itself flipped             |
| seu_double_upsets             | seu_double.voted_upsets             |   1 |   - | cases | two copies struck in one cycle flip the voted output      |
| maj3_delay_vs_kit             | kit_compare_maj3.maj3_delay_ratio   |   - | 1.0 | -     | fuv_maj3_1 over kit_maj3, same ramp and load              |
| maj3_energy_vs_kit            | kit_compare_maj3.maj3_energy_ratio  |   - | 1.0 | -     | fuv_maj3_1 over kit_maj3, one output rise and fall        |
| maj3_leakage_vs_kit (stretch) | kit_compare_maj3.maj3_leakage_ratio |   - | 1.0 | -     | fuv_maj3_1 over kit_maj3, mean over input states          |

The measured figures are printed by the sign-off run in spec/table.md and
are not part of this page.

<!-- Generated by tools/datasheet.tcl from cells/fuv_maj3_1/fuv_maj3_1.card.tcl. -->
