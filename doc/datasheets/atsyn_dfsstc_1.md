# atsyn_dfsstc_1

atsyn_dfsstc_1 stores D as IQ on the rising edge of CLK, and shows Q = IQ, QN = ~IQ. Its area is 48.9888 um2 (typ run).

The Liberty files and datasheets hold at typ_1p20V_25C and slow_1p08V_125C only; no other supply or temperature has been characterised.

Every figure below was simulated by ngspice on the netlist that `signoff extract` writes with wire resistance and capacitance, and each column names the run that made it.

## Runs

| Run | Corner | Command | Commit |
| --- | --- | --- | --- |
| typ | typ_1p20V_25C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1 --corner typ_1p20V_25C` | `008e0591fa83` |
| slow | slow_1p08V_125C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1 --corner slow_1p08V_125C` | `008e0591fa83` |

## Pins

| Pin | Direction | Capacitance, typ run (fF) | Capacitance, slow run (fF) |
| --- | --- | --- | --- |
| D | input | 4.45 | 4.33 |
| CLK | input | 4.96 | 4.74 |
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
| CLK to Q | rise | 231.5 | 353.2 | 197.4 | 306.7 | 10.8 | 8.5 |
| CLK to Q | fall | 253.0 | 395.6 | 76.1 | 122.7 | 11.3 | 8.8 |
| CLK to QN | rise | 229.4 | 349.5 | 196.3 | 305.2 | 11.3 | 8.8 |
| CLK to QN | fall | 247.3 | 386.3 | 72.9 | 117.4 | 10.8 | 8.5 |

## Setup and hold

With a 0.0966 ns slew on both pins, interpolated in the constraint tables: the time from the data edge to the CLK edge for setup and from the CLK edge to the data edge for hold, both at half swing, at which clock-to-output has grown by 10 %.

| Check | Data edge | Time, typ run (ps) | Time, slow run (ps) |
| --- | --- | --- | --- |
| setup of D | rise | 220.3 | 325.2 |
| setup of D | fall | 282.2 | 435.3 |
| hold of D | rise | 94.9 | 148.3 |
| hold of D | fall | 28.7 | 51.2 |

## Energy per clock edge

Internal energy, without the loads' CV2 and leakage, at a 0.0966 ns slew and a 23.4 fF load on each output. With D held, it is the mean over both stored levels of a rising and a falling CLK edge. With D toggling, D changes once a cycle while CLK is idle and the next active edge stores it. Two such cycles (both D edges, four CLK edges and both edges of every output) are divided by four.

| Data | Energy, typ run (fJ) | Energy, slow run (fJ) |
| --- | --- | --- |
| D held | 0.00 | 0.00 |
| D toggling while CLK is idle | 23.15 | 18.32 |

No row is given for D changing while CLK is high, as it does just after the active edge behind another flip-flop. The cell then draws a current for the rest of the high phase that no internal_power group holds, and that grows with the time CLK stays high. The Characterisation notes (Clocked cells) give our own two-cycle figure.

## Leakage

| Inputs | Leakage, typ run (pW) | Leakage, slow run (pW) |
| --- | --- | --- |
| !D !CLK !Q | 406.0 | 1662.6 |
| !D CLK !Q | 2854.9 | 97963.5 |
| D !CLK !Q | 428.3 | 2017.4 |
| D CLK !Q | 2867.4 | 10276.8 |
| !D !CLK Q | 415.8 | 1948.2 |
| !D CLK Q | 2854.9 | 10207.7 |
| D !CLK Q | 418.5 | 1731.5 |
| D CLK Q | 2867.4 | 98046.6 |
| mean with Q = 0 | 1639.2 | 27980.1 |
| mean with Q = 1 | 1639.2 | 27983.5 |
| mean | 1639.2 | 27981.8 |
