# atsyn_maj3_1

atsyn_maj3_1 computes Y = (((A & B) | (B & C)) | (C & A)). Its area is 14.5152 um2 (typ run).

Every figure below was simulated by ngspice on the netlist that `signoff extract` writes with wire resistance and capacitance, and each column names the run that made it.

## Runs

| Run | Corner | Command | Commit |
| --- | --- | --- | --- |
| typ | typ_1p20V_25C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1 --corner typ_1p20V_25C` | `81683dc39f6d` |
| slow | slow_1p08V_125C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1 --corner slow_1p08V_125C` | `81683dc39f6d` |

## Pins

| Pin | Direction | Capacitance, typ run (fF) | Capacitance, slow run (fF) |
| --- | --- | --- | --- |
| A | input | 4.63 | 4.48 |
| B | input | 4.21 | 4.06 |
| C | input | 2.20 | 2.12 |
| Y | output |  |  |

## Function

| A | B | C | Y |
| --- | --- | --- | --- |
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Delay, slew and energy

At a 0.0966 ns input slew (20 % to 80 %) and a 23.4 fF load, the slowest side state of each arc. Energy is internal, without the load's CV2 and leakage.

| Arc | Output edge | Delay, typ run (ps) | Delay, slow run (ps) | Slew, typ run (ps) | Slew, slow run (ps) | Energy, typ run (fJ) | Energy, slow run (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A to Y | rise | 206.9 | 314.3 | 122.4 | 189.9 | 4.0 | 3.5 |
| A to Y | fall | 205.0 | 312.0 | 81.0 | 130.2 | 12.8 | 10.3 |
| B to Y | rise | 203.6 | 307.2 | 122.4 | 189.9 | 4.5 | 3.9 |
| B to Y | fall | 203.1 | 304.5 | 82.7 | 132.8 | 12.2 | 9.8 |
| C to Y | rise | 194.5 | 291.0 | 122.6 | 189.7 | 4.8 | 4.0 |
| C to Y | fall | 190.4 | 283.7 | 83.1 | 133.5 | 9.7 | 7.8 |

## Leakage

| Inputs | Leakage, typ run (pW) | Leakage, slow run (pW) |
| --- | --- | --- |
| !A !B !C | 141.4 | 491.3 |
| !A !B C | 146.4 | 589.2 |
| !A B !C | 148.3 | 578.8 |
| !A B C | 179.2 | 770.4 |
| A !B !C | 163.6 | 588.1 |
| A !B C | 162.5 | 860.4 |
| A B !C | 168.7 | 956.4 |
| A B C | 136.8 | 516.9 |
| mean | 155.9 | 668.9 |
