# fuv_dmaj3_1

Footed domino majority of three, drive 1. It is 10 sites wide on the FuvSite
row. It is compared below with fuv_maj3_1 of the same library.

## 1. Function

The function is Y = CLK & ((A & B) | (B & C) | (C & A)), in Liberty
notation. While CLK is low the node dyn precharges and Y is low, whatever A,
B and C do. While CLK is high the cell evaluates, and A, B and C may then
only rise. The table below is computed from fuv_dmaj3_1.card.tcl, and a pin
marked any can take either level.

|   A |   B |   C | CLK |   Y |
|----:|----:|----:|----:|----:|
| any | any | any |   0 |   0 |
|   0 |   0 |   0 |   1 |   0 |
|   0 |   0 |   1 |   1 |   0 |
|   0 |   1 |   0 |   1 |   0 |
|   0 |   1 |   1 |   1 |   1 |
|   1 |   0 |   0 |   1 |   0 |
|   1 |   0 |   1 |   1 |   1 |
|   1 |   1 |   0 |   1 |   1 |
|   1 |   1 |   1 |   1 |   1 |

The dynamic node dyn precharges while CLK is low, when Y is low, and
evaluates while CLK is high. A, B and C may rise while CLK is high but must
not fall: a fall leaves Y at a stale 1 until CLK falls. The setup of a
falling input to CLK rising and its hold to CLK falling bound the evaluation
window only when the inputs are launched by the edge that starts the
precharge, as in tmr8, where CLK is the block clock inverted. Clocked on the
same edge as the flip-flops that feed it, the gate passes timing with nearly
a whole period of slack while its inputs fall inside the evaluation, so that
use needs set_multicycle_path -setup 0 and -hold -1 on A, B and C.

## 2. Pins

The pins are listed below. Capacitances are in fF and come from
fuvote_tt.lib at corner tt (1.20 V, 25 C) and fuvote_ss.lib at corner ss
(1.08 V, 125 C). Power and ground pins carry none.

| Pin | Direction | Rise tt | Fall tt | Rise ss | Fall ss |
|-----|-----------|--------:|--------:|--------:|--------:|
| A   | input     |   2.792 |   1.927 |   2.692 |   1.984 |
| B   | input     |   3.040 |   1.925 |   2.935 |   1.919 |
| C   | input     |   1.952 |   1.144 |   1.902 |   1.137 |
| CLK | input     |   3.548 |   3.452 |   3.430 |   3.329 |
| Y   | output    |       - |       - |       - |       - |
| VDD | power     |       - |       - |       - |       - |
| VSS | ground    |       - |       - |       - |       - |

## 3. Timing

Delay and output transition are read at an input slew of 96.6 ps and a load
of 23.4 fF, interpolated bilinearly in each table. The edge is that of the
output. The rise from CLK starts at its rising edge, which begins the
evaluation, and the fall at its falling edge, which begins the precharge. A,
B and C move the output only by rising while CLK is high, so their arcs have
a rising edge alone. Where an arc has several timing groups with different
when conditions, the largest value at the point is given.

### 3.1 Corner tt

The figures below are in ps and come from fuvote_tt.lib at corner tt (1.20
V, 25 C).

| Cell        | Arc      | Edge | Delay (ps) | Transition (ps) |
|-------------|----------|------|-----------:|----------------:|
| fuv_dmaj3_1 | A to Y   | rise |      242.3 |           126.0 |
| fuv_dmaj3_1 | B to Y   | rise |      249.1 |           127.8 |
| fuv_dmaj3_1 | C to Y   | rise |      243.7 |           127.9 |
| fuv_dmaj3_1 | CLK to Y | rise |      259.7 |           127.9 |
| fuv_dmaj3_1 | CLK to Y | fall |      177.1 |            89.8 |

### 3.2 Corner ss

The figures below are in ps and come from fuvote_ss.lib at corner ss (1.08
V, 125 C).

| Cell        | Arc      | Edge | Delay (ps) | Transition (ps) |
|-------------|----------|------|-----------:|----------------:|
| fuv_dmaj3_1 | A to Y   | rise |      377.2 |           196.5 |
| fuv_dmaj3_1 | B to Y   | rise |      388.6 |           199.4 |
| fuv_dmaj3_1 | C to Y   | rise |      376.5 |           199.7 |
| fuv_dmaj3_1 | CLK to Y | rise |      411.3 |           199.8 |
| fuv_dmaj3_1 | CLK to Y | fall |      260.7 |           147.6 |

## 4. Input checks

Setup and hold are read at an input slew of 96.6 ps on both the data pin and
CLK, interpolated in each table. Each check is of a falling data input.
Setup is the time from the fall to the rising edge of CLK, and hold the time
from the falling edge of CLK to the fall, both at 50 %, so a negative setup
lets the input fall after the rising edge and a negative hold before the
falling edge. A fall between the two limits can leave Y at a stale 1. Where
several timing groups give a check, the largest value at the point is given.

### 4.1 Corner tt

The figures below are in ps and come from fuvote_tt.lib at corner tt (1.20
V, 25 C).

| Constraint | Pin | Edge | Against  | Time (ps) |
|------------|-----|------|----------|----------:|
| setup      | A   | fall | CLK rise |    -160.4 |
| hold       | A   | fall | CLK fall |       1.0 |
| setup      | B   | fall | CLK rise |    -155.5 |
| hold       | B   | fall | CLK fall |       1.0 |
| setup      | C   | fall | CLK rise |    -174.8 |
| hold       | C   | fall | CLK fall |       1.0 |

### 4.2 Corner ss

The figures below are in ps and come from fuvote_ss.lib at corner ss (1.08
V, 125 C).

| Constraint | Pin | Edge | Against  | Time (ps) |
|------------|-----|------|----------|----------:|
| setup      | A   | fall | CLK rise |    -233.8 |
| hold       | A   | fall | CLK fall |       1.0 |
| setup      | B   | fall | CLK rise |    -225.5 |
| hold       | B   | fall | CLK fall |       1.0 |
| setup      | C   | fall | CLK rise |    -253.8 |
| hold       | C   | fall | CLK fall |       1.0 |

## 5. Energy

The internal energy per output edge, without the energy that charges the
load, is read at an input slew of 96.6 ps and a load of 23.4 fF. Where
several internal_power groups cover an arc, the largest value at the point
is given.

### 5.1 Corner tt

The figures below are in fJ and come from fuvote_tt.lib at corner tt (1.20
V, 25 C).

| Cell        | Arc      | Edge | Energy (fJ) |
|-------------|----------|------|------------:|
| fuv_dmaj3_1 | A to Y   | rise |      15.370 |
| fuv_dmaj3_1 | B to Y   | rise |      15.231 |
| fuv_dmaj3_1 | C to Y   | rise |      14.787 |
| fuv_dmaj3_1 | CLK to Y | rise |      16.037 |
| fuv_dmaj3_1 | CLK to Y | fall |      12.833 |

### 5.2 Corner ss

The figures below are in fJ and come from fuvote_ss.lib at corner ss (1.08
V, 125 C).

| Cell        | Arc      | Edge | Energy (fJ) |
|-------------|----------|------|------------:|
| fuv_dmaj3_1 | A to Y   | rise |      12.518 |
| fuv_dmaj3_1 | B to Y   | rise |      12.430 |
| fuv_dmaj3_1 | C to Y   | rise |      12.019 |
| fuv_dmaj3_1 | CLK to Y | rise |      13.123 |
| fuv_dmaj3_1 | CLK to Y | fall |      10.321 |

## 6. Leakage

Leakage is given in pW for every input state. Each state is matched to the
leakage_power group whose when condition holds for the inputs and for the
outputs computed from the card. The last row is the cell_leakage_power of
each file.

### 6.1 Corner tt

The figures below are in pW and come from fuvote_tt.lib at corner tt (1.20
V, 25 C).

| State                     | fuv_dmaj3_1 |
|---------------------------|------------:|
| A=0, B=0, C=0, CLK=0, Y=0 |      106.89 |
| A=0, B=0, C=0, CLK=1, Y=0 |      126.67 |
| A=0, B=0, C=1, CLK=0, Y=0 |      108.41 |
| A=0, B=0, C=1, CLK=1, Y=0 |      148.51 |
| A=0, B=1, C=0, CLK=0, Y=0 |      110.29 |
| A=0, B=1, C=0, CLK=1, Y=0 |      166.54 |
| A=0, B=1, C=1, CLK=0, Y=0 |      123.00 |
| A=0, B=1, C=1, CLK=1, Y=1 |      171.72 |
| A=1, B=0, C=0, CLK=0, Y=0 |      111.63 |
| A=1, B=0, C=0, CLK=1, Y=0 |      187.99 |
| A=1, B=0, C=1, CLK=0, Y=0 |      123.14 |
| A=1, B=0, C=1, CLK=1, Y=1 |      171.72 |
| A=1, B=1, C=0, CLK=0, Y=0 |      122.57 |
| A=1, B=1, C=0, CLK=1, Y=1 |      191.34 |
| A=1, B=1, C=1, CLK=0, Y=0 |      122.12 |
| A=1, B=1, C=1, CLK=1, Y=1 |      210.96 |
| cell_leakage_power        |      143.97 |

### 6.2 Corner ss

The figures below are in pW and come from fuvote_ss.lib at corner ss (1.08
V, 125 C).

| State                     | fuv_dmaj3_1 |
|---------------------------|------------:|
| A=0, B=0, C=0, CLK=0, Y=0 |      510.79 |
| A=0, B=0, C=0, CLK=1, Y=0 |      550.15 |
| A=0, B=0, C=1, CLK=0, Y=0 |      523.18 |
| A=0, B=0, C=1, CLK=1, Y=0 |      692.48 |
| A=0, B=1, C=0, CLK=0, Y=0 |      522.51 |
| A=0, B=1, C=0, CLK=1, Y=0 |      683.28 |
| A=0, B=1, C=1, CLK=0, Y=0 |      615.45 |
| A=0, B=1, C=1, CLK=1, Y=1 |      612.53 |
| A=1, B=0, C=0, CLK=0, Y=0 |      522.82 |
| A=1, B=0, C=0, CLK=1, Y=0 |      696.76 |
| A=1, B=0, C=1, CLK=0, Y=0 |      615.36 |
| A=1, B=0, C=1, CLK=1, Y=1 |      612.53 |
| A=1, B=1, C=0, CLK=0, Y=0 |      615.17 |
| A=1, B=1, C=0, CLK=1, Y=1 |      615.84 |
| A=1, B=1, C=1, CLK=0, Y=0 |      617.99 |
| A=1, B=1, C=1, CLK=1, Y=1 |      619.16 |
| cell_leakage_power        |      601.63 |

## 7. Physical

The size comes from the SIZE line of fuv_dmaj3_1.lef and the site width from
fuvote_site.lef.

| Figure |  Value | Unit             |
|--------|-------:|------------------|
| Width  |  4.800 | um               |
| Height |  6.300 | um               |
| Sites  |     10 | FuvSite, 0.48 um |
| Area   | 30.240 | um2              |

## 8. Comparison

fuv_dmaj3_1 is compared below with fuv_maj3_1, read from the same files at
an input slew of 96.6 ps and a load of 23.4 fF. The delays are the slowest
of each cell's arcs to Y on each output edge, and the energy is the largest
rise energy plus the largest fall energy, for one output rise and fall.
Leakage is the cell_leakage_power and area the area of each cell. Each ratio
is that of fuv_dmaj3_1 over the peer. The fall of fuv_dmaj3_1 is its
precharge, from the falling edge of CLK.

### 8.1 Corner tt

The figures below come from fuvote_tt.lib at corner tt (1.20 V, 25 C).

| Figure                           | fuv_dmaj3_1 | fuv_maj3_1 | Ratio |
|----------------------------------|------------:|-----------:|------:|
| Slowest rise delay (ps)          |       259.7 |      179.4 |  1.45 |
| Slowest fall delay (ps)          |       177.1 |      185.8 |  0.95 |
| Energy of a rise and a fall (fJ) |      28.870 |     17.045 |  1.69 |
| Leakage (pW)                     |      143.97 |     191.61 |  0.75 |
| Area (um2)                       |      30.240 |     30.240 |  1.00 |

### 8.2 Corner ss

The figures below come from fuvote_ss.lib at corner ss (1.08 V, 125 C).

| Figure                           | fuv_dmaj3_1 | fuv_maj3_1 | Ratio |
|----------------------------------|------------:|-----------:|------:|
| Slowest rise delay (ps)          |       411.3 |      267.5 |  1.54 |
| Slowest fall delay (ps)          |       260.7 |      281.7 |  0.93 |
| Energy of a rise and a fall (fJ) |      23.444 |     13.570 |  1.73 |
| Leakage (pW)                     |      601.63 |     833.41 |  0.72 |
| Area (um2)                       |      30.240 |     30.240 |  1.00 |

## 9. Limits

fuvote.limits.toml and fuvote.toml set no limit on fuv_dmaj3_1.

The measured figures are printed by the sign-off run in spec/table.md and
are not part of this page.

<!-- Generated by tools/datasheet.tcl from cells/fuv_dmaj3_1/fuv_dmaj3_1.card.tcl. -->
