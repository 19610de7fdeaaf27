# atsyn_maj3_1

atsyn_maj3_1 computes Y = (((A & B) | (B & C)) | (C & A)). Its area is 14.5152 um2 (typ run).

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
| A | input | 4.55 | 4.41 |
| B | input | 4.52 | 4.37 |
| C | input | 2.38 | 2.30 |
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
| A to Y | rise | 199.8 | 302.2 | 120.6 | 187.0 | 3.6 | 3.1 |
| A to Y | fall | 195.7 | 296.9 | 78.0 | 125.6 | 11.9 | 9.6 |
| B to Y | rise | 198.1 | 297.9 | 120.6 | 187.1 | 4.0 | 3.5 |
| B to Y | fall | 195.5 | 292.4 | 79.8 | 128.4 | 11.4 | 9.2 |
| C to Y | rise | 188.7 | 281.3 | 120.8 | 187.1 | 4.3 | 3.7 |
| C to Y | fall | 182.9 | 271.7 | 80.2 | 129.1 | 8.9 | 7.2 |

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
