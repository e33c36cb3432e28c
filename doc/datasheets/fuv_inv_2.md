# fuv_inv_2

Inverter, drive 2. It is 5 sites wide on the FuvSite row. It is compared
below with sg13g2_inv_1 and sg13g2_inv_2 from the kit.

## 1. Function

The function is Y = !A, in Liberty notation. The truth table below is
computed from fuv_inv_2.card.tcl for every input vector.

|   A |   Y |
|----:|----:|
|   0 |   1 |
|   1 |   0 |

## 2. Pins

The pins are listed below. Capacitances are in fF and come from
fuvote_tt.lib at corner tt (1.20 V, 25 C) and fuvote_ss.lib at corner ss
(1.08 V, 125 C). Power and ground pins carry none.

| Pin | Direction | Rise tt | Fall tt | Rise ss | Fall ss |
|-----|-----------|--------:|--------:|--------:|--------:|
| A   | input     |   6.710 |   6.710 |   6.473 |   6.473 |
| Y   | output    |       - |       - |       - |       - |
| VDD | power     |       - |       - |       - |       - |
| VSS | ground    |       - |       - |       - |       - |

## 3. Timing

Delay and output transition are read at an input slew of 96.6 ps and a load
of 23.4 fF, interpolated bilinearly in each table. The edge is that of the
output. Where an arc has several timing groups with different when
conditions, the largest value at the point is given.

### 3.1 Corner tt

The figures below are in ps and come from fuvote_tt.lib and
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| Cell         | Arc    | Edge | Delay (ps) | Transition (ps) |
|--------------|--------|------|-----------:|----------------:|
| fuv_inv_2    | A to Y | rise |       82.7 |            59.7 |
| fuv_inv_2    | A to Y | fall |       76.8 |            47.2 |
| sg13g2_inv_1 | A to Y | rise |      127.4 |           110.2 |
| sg13g2_inv_1 | A to Y | fall |      117.9 |            88.9 |
| sg13g2_inv_2 | A to Y | rise |       79.2 |            66.4 |
| sg13g2_inv_2 | A to Y | fall |       74.8 |            54.2 |

### 3.2 Corner ss

The figures below are in ps and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| Cell         | Arc    | Edge | Delay (ps) | Transition (ps) |
|--------------|--------|------|-----------:|----------------:|
| fuv_inv_2    | A to Y | rise |      108.1 |            83.7 |
| fuv_inv_2    | A to Y | fall |      100.2 |            67.5 |
| sg13g2_inv_1 | A to Y | rise |      172.2 |           159.3 |
| sg13g2_inv_1 | A to Y | fall |      162.2 |           131.6 |
| sg13g2_inv_2 | A to Y | rise |      107.9 |            92.3 |
| sg13g2_inv_2 | A to Y | fall |      102.9 |            77.5 |

## 4. Energy

The internal energy per output edge, without the energy that charges the
load, is read at an input slew of 96.6 ps and a load of 23.4 fF. Where
several internal_power groups cover an arc, the largest value at the point
is given.

### 4.1 Corner tt

The figures below are in fJ and come from fuvote_tt.lib and
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| Cell         | Arc    | Edge | Energy (fJ) |
|--------------|--------|------|------------:|
| fuv_inv_2    | A to Y | rise |       2.963 |
| fuv_inv_2    | A to Y | fall |       3.209 |
| sg13g2_inv_1 | A to Y | rise |       1.711 |
| sg13g2_inv_1 | A to Y | fall |       1.753 |
| sg13g2_inv_2 | A to Y | rise |       2.947 |
| sg13g2_inv_2 | A to Y | fall |       2.638 |

### 4.2 Corner ss

The figures below are in fJ and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| Cell         | Arc    | Edge | Energy (fJ) |
|--------------|--------|------|------------:|
| fuv_inv_2    | A to Y | rise |       2.493 |
| fuv_inv_2    | A to Y | fall |       2.713 |
| sg13g2_inv_1 | A to Y | rise |       1.470 |
| sg13g2_inv_1 | A to Y | fall |       1.503 |
| sg13g2_inv_2 | A to Y | rise |       2.375 |
| sg13g2_inv_2 | A to Y | fall |       2.159 |

## 5. Leakage

Leakage is given in pW for every input state. Each state is matched to the
leakage_power group whose when condition holds for the inputs and for the
outputs computed from the card. The last row is the cell_leakage_power of
each file.

### 5.1 Corner tt

The figures below are in pW and come from fuvote_tt.lib and
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| State              | fuv_inv_2 | sg13g2_inv_1 | sg13g2_inv_2 |
|--------------------|----------:|-------------:|-------------:|
| A=0, Y=1           |     74.96 |        43.54 |        87.08 |
| A=1, Y=0           |    157.03 |        82.47 |       164.83 |
| cell_leakage_power |    116.00 |        63.00 |       125.96 |

### 5.2 Corner ss

The figures below are in pW and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| State              | fuv_inv_2 | sg13g2_inv_1 | sg13g2_inv_2 |
|--------------------|----------:|-------------:|-------------:|
| A=0, Y=1           |    263.57 |       135.29 |       270.32 |
| A=1, Y=0           |    949.98 |       477.75 |       955.40 |
| cell_leakage_power |    606.77 |       306.52 |       612.86 |

## 6. Physical

The size comes from the SIZE line of fuv_inv_2.lef and the site width from
fuvote_site.lef.

| Figure |  Value | Unit             |
|--------|-------:|------------------|
| Width  |  2.400 | um               |
| Height |  6.300 | um               |
| Sites  |      5 | FuvSite, 0.48 um |
| Area   | 15.120 | um2              |

The kit peers' areas come from sg13g2_stdcell_typ_1p20V_25C.lib at corner tt
(1.20 V, 25 C).

| Cell         | Area (um2) |
|--------------|-----------:|
| sg13g2_inv_1 |      5.443 |
| sg13g2_inv_2 |      7.258 |

## 7. Limits

The specification rows that bear on fuv_inv_2 are listed below, from
fuvote.limits.toml and fuvote.toml.

| Name                         | Figure                        | Min |  Max | Unit  | About                                                     |
|------------------------------|-------------------------------|----:|-----:|-------|-----------------------------------------------------------|
| seu_single_misses            | seu_triple.misses             |   - |    0 | cases | single-copy strikes of 100 fC that flip the voted output  |
| seu_single_cases             | seu_triple.cases              |  56 |    - | cases | seven storage nodes, two stored values, four strike times |
| seu_single_copy_upsets       | seu_triple.copy_upsets        |   6 |    - | cases | cases in which the struck copy itself flipped             |
| seu_double_upsets            | seu_double.voted_upsets       |   1 |    - | cases | two copies struck in one cycle flip the voted output      |
| inv_2_delay_vs_kit (stretch) | kit_compare.inv_2_delay_ratio |   - |  1.2 | -     | fuv_inv_2 over sg13g2_inv_2, same ramp and load           |
| dfrbp_clk_q_vs_kit (stretch) | kit_compare.dfrbp_clk_q_ratio |   - |  1.3 | -     | fuv_dfrbp_1 over sg13g2_dfrbp_1, same ramp and load       |
| goal                         | fuv_inv_2.area_um2            |   - | 21.8 | -     | -                                                         |

The measured figures are printed by the sign-off run in spec/table.md and
are not part of this page.

<!-- Generated by tools/datasheet.tcl from cells/fuv_inv_2/fuv_inv_2.card.tcl. -->
