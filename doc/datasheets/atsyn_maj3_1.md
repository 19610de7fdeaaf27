# atsyn_maj3_1

atsyn_maj3_1 computes Y = (((A & B) | (B & C)) | (C & A)). Its area is 16.3296 um2 (typ run).

Every figure below was simulated by ngspice on the netlist that `signoff extract` writes with wire resistance and capacitance, and each column names the run that made it.

## Runs

| Run | Corner | Command | Commit |
| --- | --- | --- | --- |
| typ | typ_1p20V_25C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 --corner typ_1p20V_25C` | `08140e3bfe10` |
| slow | slow_1p08V_125C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 --corner slow_1p08V_125C` | `08140e3bfe10` |

## Pins

| Pin | Direction | Capacitance, typ run (fF) | Capacitance, slow run (fF) |
| --- | --- | --- | --- |
| A | input | 4.55 | 4.41 |
| B | input | 4.29 | 4.15 |
| C | input | 2.22 | 2.14 |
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
| A to Y | rise | 211.5 | 322.1 | 123.7 | 192.5 | 4.4 | 3.8 |
| A to Y | fall | 210.3 | 321.0 | 82.7 | 133.2 | 13.4 | 10.9 |
| B to Y | rise | 207.8 | 315.1 | 123.9 | 192.4 | 4.9 | 4.2 |
| B to Y | fall | 208.8 | 314.2 | 84.3 | 135.7 | 12.8 | 10.4 |
| C to Y | rise | 198.6 | 298.2 | 124.1 | 192.6 | 5.2 | 4.4 |
| C to Y | fall | 194.6 | 291.0 | 84.7 | 136.4 | 10.2 | 8.3 |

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
