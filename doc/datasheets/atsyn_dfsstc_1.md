# atsyn_dfsstc_1

atsyn_dfsstc_1 stores D as IQ on the rising edge of CLK, and shows Q = IQ, QN = ~IQ. Its area is 47.1744 um2 (typ run).

Every figure below was simulated by ngspice on the netlist that `signoff extract` writes with wire resistance and capacitance, and each column names the run that made it.

## Runs

| Run | Corner | Command | Commit |
| --- | --- | --- | --- |
| typ | typ_1p20V_25C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1 --corner typ_1p20V_25C` | `1e8f38ba41a4` |
| slow | slow_1p08V_125C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1 --corner slow_1p08V_125C` | `1e8f38ba41a4` |

## Pins

| Pin | Direction | Capacitance, typ run (fF) | Capacitance, slow run (fF) |
| --- | --- | --- | --- |
| D | input | 3.90 | 3.84 |
| CLK | input | 5.01 | 4.82 |
| Q | output |  |  |
| QN | output |  |  |

## Function

| CLK | D | Q | QN |
| --- | --- | --- | --- |
| rise | 0 | 0 | 1 |
| rise | 1 | 1 | 0 |
| any other | any | held | held |

## Clock to output

At a 0.0966 ns input slew (20 % to 80 %) and a 23.4 fF load, the slowest side state of each arc. Energy is internal, without the load's CV2 and leakage. The energy of an edge that stores a new level is shared equally by the outputs.

| Arc | Output edge | Delay, typ run (ps) | Delay, slow run (ps) | Slew, typ run (ps) | Slew, slow run (ps) | Energy, typ run (fJ) | Energy, slow run (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| CLK to Q | rise | 237.4 | 362.9 | 192.5 | 299.2 | 10.6 | 8.1 |
| CLK to Q | fall | 251.7 | 391.0 | 77.1 | 124.1 | 10.6 | 7.8 |
| CLK to QN | rise | 224.5 | 339.4 | 191.5 | 297.6 | 10.6 | 7.8 |
| CLK to QN | fall | 247.4 | 386.2 | 72.5 | 116.8 | 10.6 | 8.1 |

## Setup and hold

With a 0.0966 ns slew on both pins, interpolated in the constraint tables: the time from the data edge to the CLK edge for setup and from the CLK edge to the data edge for hold, both at half swing, at which clock-to-output has grown by 10 %.

| Check | Data edge | Time, typ run (ps) | Time, slow run (ps) |
| --- | --- | --- | --- |
| setup of D | rise | 354.8 | 542.0 |
| setup of D | fall | 408.3 | 656.2 |
| hold of D | rise | 125.0 | 136.3 |
| hold of D | fall | 57.9 | 108.2 |

## Energy per clock edge

Internal energy, without the loads' CV2 and leakage, at a 0.0966 ns slew and a 23.4 fF load on each output. With D held, it is the mean over both stored levels of a rising and a falling CLK edge. With D toggling, D changes once a cycle and the next active edge stores it. Two such cycles (both D edges, four CLK edges and both edges of every output) are divided by four.

| Data | Energy, typ run (fJ) | Energy, slow run (fJ) |
| --- | --- | --- |
| D held | 0.00 | 0.00 |
| D toggling while CLK is idle | 20.44 | 16.12 |
| D toggling just after the active edge | 20.62 | 14.92 |

## Leakage

| Inputs | Leakage, typ run (pW) | Leakage, slow run (pW) |
| --- | --- | --- |
| !D !CLK !Q | 275.3 | 1125.8 |
| !D CLK !Q | 182537.0 | 2196.3 |
| D !CLK !Q | 297.6 | 1480.6 |
| D CLK !Q | 1437.5 | 5041.7 |
| !D !CLK Q | 285.1 | 1411.5 |
| !D CLK Q | 1425.1 | 4972.4 |
| D !CLK Q | 287.8 | 1194.7 |
| D CLK Q | 182555.0 | 2265.2 |
| mean with Q = 0 | 46136.9 | 2461.1 |
| mean with Q = 1 | 46138.2 | 2460.9 |
| mean | 46137.6 | 2461.0 |
