# fuv_tfilt_1

Guard-gate transient filter, drive 1. It is 13 sites wide on the FuvSite
row. It is compared below with sg13g2_dlygate4sd3_1 from the kit. Pin Y is
compared with pin X of sg13g2_dlygate4sd3_1.

## 1. Function

The function is Y = A, in Liberty notation. The truth table below is
computed from fuv_tfilt_1.card.tcl for every input vector.

|   A |   Y |
|----:|----:|
|   0 |   0 |
|   1 |   1 |

Pulses on A shorter than the filter width are removed, high and low alike.
The kit peer sg13g2_dlygate4sd3_1 is a delay cell without a filter width, so
it is compared for delay, energy, leakage and area only.

## 2. Pins

The pins are listed below. Capacitances are in fF and come from
fuvote_tt.lib at corner tt (1.20 V, 25 C) and fuvote_ss.lib at corner ss
(1.08 V, 125 C). Power and ground pins carry none.

| Pin | Direction | Rise tt | Fall tt | Rise ss | Fall ss |
|-----|-----------|--------:|--------:|--------:|--------:|
| A   | input     |   8.329 |   8.368 |   7.972 |   8.006 |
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

| Cell                 | Arc    | Edge | Delay (ps) | Transition (ps) |
|----------------------|--------|------|-----------:|----------------:|
| fuv_tfilt_1          | A to Y | rise |      530.7 |           139.1 |
| fuv_tfilt_1          | A to Y | fall |      555.1 |           117.7 |
| sg13g2_dlygate4sd3_1 | A to Y | rise |      463.6 |           112.6 |
| sg13g2_dlygate4sd3_1 | A to Y | fall |      480.2 |           100.0 |

### 3.2 Corner ss

The figures below are in ps and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| Cell                 | Arc    | Edge | Delay (ps) | Transition (ps) |
|----------------------|--------|------|-----------:|----------------:|
| fuv_tfilt_1          | A to Y | rise |      858.1 |           216.3 |
| fuv_tfilt_1          | A to Y | fall |      855.5 |           184.4 |
| sg13g2_dlygate4sd3_1 | A to Y | rise |      708.6 |           177.7 |
| sg13g2_dlygate4sd3_1 | A to Y | fall |      737.9 |           161.4 |

## 4. Energy

The internal energy per output edge, without the energy that charges the
load, is read at an input slew of 96.6 ps and a load of 23.4 fF. Where
several internal_power groups cover an arc, the largest value at the point
is given.

### 4.1 Corner tt

The figures below are in fJ and come from fuvote_tt.lib and
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| Cell                 | Arc    | Edge | Energy (fJ) |
|----------------------|--------|------|------------:|
| fuv_tfilt_1          | A to Y | rise |      19.767 |
| fuv_tfilt_1          | A to Y | fall |      28.316 |
| sg13g2_dlygate4sd3_1 | A to Y | rise |      21.106 |
| sg13g2_dlygate4sd3_1 | A to Y | fall |      20.813 |

### 4.2 Corner ss

The figures below are in fJ and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| Cell                 | Arc    | Edge | Energy (fJ) |
|----------------------|--------|------|------------:|
| fuv_tfilt_1          | A to Y | rise |      15.713 |
| fuv_tfilt_1          | A to Y | fall |      21.163 |
| sg13g2_dlygate4sd3_1 | A to Y | rise |      16.420 |
| sg13g2_dlygate4sd3_1 | A to Y | fall |      16.283 |

## 5. Leakage

Leakage is given in pW for every input state. Each state is matched to the
leakage_power group whose when condition holds for the inputs and for the
outputs computed from the card. The last row is the cell_leakage_power of
each file.

### 5.1 Corner tt

The figures below are in pW and come from fuvote_tt.lib and
sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).

| State              | fuv_tfilt_1 | sg13g2_dlygate4sd3_1 |
|--------------------|------------:|---------------------:|
| A=0, Y=0           |      437.29 |               409.82 |
| A=1, Y=1           |      433.46 |               389.90 |
| cell_leakage_power |      435.37 |               399.86 |

### 5.2 Corner ss

The figures below are in pW and come from fuvote_ss.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).

| State              | fuv_tfilt_1 | sg13g2_dlygate4sd3_1 |
|--------------------|------------:|---------------------:|
| A=0, Y=0           |     2151.97 |              1928.58 |
| A=1, Y=1           |     1363.86 |              1694.06 |
| cell_leakage_power |     1757.91 |              1811.32 |

## 6. Physical

The size comes from the SIZE line of fuv_tfilt_1.lef and the site width from
fuvote_site.lef.

| Figure |  Value | Unit             |
|--------|-------:|------------------|
| Width  |  6.240 | um               |
| Height |  6.300 | um               |
| Sites  |     13 | FuvSite, 0.48 um |
| Area   | 39.312 | um2              |

The kit peers' areas come from sg13g2_stdcell_typ_1p20V_25C.lib at corner tt
(1.20 V, 25 C).

| Cell                 | Area (um2) |
|----------------------|-----------:|
| sg13g2_dlygate4sd3_1 |     16.330 |

## 7. Limits

The specification rows that bear on fuv_tfilt_1 are listed below, from
fuvote.limits.toml and fuvote.toml.

| Name                                 | Figure                         | Min | Max | Unit  | About                                                             |
|--------------------------------------|--------------------------------|----:|----:|-------|-------------------------------------------------------------------|
| seu_single_misses                    | seu_triple.misses              |   - |   0 | cases | single-copy strikes of 100 fC that flip the voted output          |
| seu_single_cases                     | seu_triple.cases               |  56 |   - | cases | seven storage nodes, two stored values, four strike times         |
| seu_single_copy_upsets               | seu_triple.copy_upsets         |   6 |   - | cases | cases in which the struck copy itself flipped                     |
| seu_double_upsets                    | seu_double.voted_upsets        |   1 |   - | cases | two copies struck in one cycle flip the voted output              |
| qcrit_dfrbp_vs_kit                   | qcrit.dfrbp_vs_kit             | 1.0 |   - | -     | least latch-node Qcrit of fuv_dfrbp_1 over that of sg13g2_dfrbp_1 |
| qcrit_dfrbp_vs_kit_stretch (stretch) | qcrit.dfrbp_vs_kit             | 2.0 |   - | -     | -                                                                 |
| qcrit_nodes                          | qcrit.dfrbp_cases              |  12 |   - | cases | storage nodes of fuv_dfrbp_1 times stored values, each bracketed  |
| spacing_violations                   | spacing.violations             |   - |   0 | pairs | redundant storage nodes closer than 5.0 um                        |
| spacing_pairs                        | spacing.pairs                  |  75 |   - | pairs | node pairs of different copies measured in the triple             |
| spacing_block_violations             | spacing.block_violations       |   - |   0 | pairs | redundant storage nodes of the routed block closer than 5.0 um    |
| spacing_block_pairs                  | spacing.block_pairs            | 600 |   - | pairs | node pairs of different copies measured in the routed block       |
| tfilt_width_high                     | tfilt_width.high_ps            | 300 | 900 | ps    | -                                                                 |
| tfilt_width_low                      | tfilt_width.low_ps             | 300 | 900 | ps    | -                                                                 |
| tfilt_high_under_removed             | tfilt_width.high_under_removed |   1 |   - | -     | -                                                                 |
| tfilt_high_over_passed               | tfilt_width.high_over_passed   |   1 |   - | -     | -                                                                 |
| tfilt_low_under_removed              | tfilt_width.low_under_removed  |   1 |   - | -     | -                                                                 |
| tfilt_low_over_passed                | tfilt_width.low_over_passed    |   1 |   - | -     | -                                                                 |

The measured figures are printed by the sign-off run in spec/table.md and
are not part of this page.

<!-- Generated by tools/datasheet.tcl from cells/fuv_tfilt_1/fuv_tfilt_1.card.tcl. -->
