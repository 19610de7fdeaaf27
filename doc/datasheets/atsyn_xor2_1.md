# atsyn_xor2_1

atsyn_xor2_1 computes Y = (A ^ B). Its area is 14.5152 um2 (typ run).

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
| A | input | 4.83 | 4.64 |
| B | input | 5.26 | 5.12 |
| Y | output |  |  |

## Function

| A | B | Y |
| --- | --- | --- |
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Delay, slew and energy

At a 0.0966 ns input slew (20 % to 80 %) and a 23.4 fF load, the slowest side state of each arc. Energy is internal, without the load's CV2 and leakage.

| Arc | Output edge | Delay, typ run (ps) | Delay, slow run (ps) | Slew, typ run (ps) | Slew, slow run (ps) | Energy, typ run (fJ) | Energy, slow run (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A to Y | rise | 240.5 | 360.0 | 222.1 | 343.1 | 9.1 | 7.3 |
| A to Y | fall | 181.5 | 276.1 | 159.2 | 262.5 | 11.1 | 8.8 |
| B to Y | rise | 243.3 | 364.9 | 222.0 | 343.0 | 7.0 | 5.6 |
| B to Y | fall | 180.8 | 270.8 | 159.3 | 262.5 | 10.8 | 8.7 |

## Leakage

| Inputs | Leakage, typ run (pW) | Leakage, slow run (pW) |
| --- | --- | --- |
| !A !B | 163.1 | 622.9 |
| !A B | 142.0 | 611.3 |
| A !B | 145.3 | 737.7 |
| A B | 171.4 | 1200.0 |
| mean | 155.5 | 793.0 |
