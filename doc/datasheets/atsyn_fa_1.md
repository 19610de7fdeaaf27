# atsyn_fa_1

atsyn_fa_1 computes S = ((A ^ B) ^ CI), CO = (((A & B) | (B & CI)) | (CI & A)). Its area is 36.288 um2 (typ run).

Every figure below was simulated by ngspice on the netlist that `signoff extract` writes with wire resistance and capacitance, and each column names the run that made it.

## Runs

| Run | Corner | Command | Commit |
| --- | --- | --- | --- |
| typ | typ_1p20V_25C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1 --corner typ_1p20V_25C` | `81683dc39f6d` |
| slow | slow_1p08V_125C | `atsyn char atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1 --corner slow_1p08V_125C` | `81683dc39f6d` |

## Pins

| Pin | Direction | Capacitance, typ run (fF) | Capacitance, slow run (fF) |
| --- | --- | --- | --- |
| A | input | 7.41 | 7.19 |
| B | input | 7.57 | 7.37 |
| CI | input | 6.02 | 5.88 |
| S | output |  |  |
| CO | output |  |  |

## Function

| A | B | CI | S | CO |
| --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Delay, slew and energy

At a 0.0966 ns input slew (20 % to 80 %) and a 23.4 fF load, the slowest side state of each arc. Energy is internal, without the load's CV2 and leakage.

| Arc | Output edge | Delay, typ run (ps) | Delay, slow run (ps) | Slew, typ run (ps) | Slew, slow run (ps) | Energy, typ run (fJ) | Energy, slow run (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A to S | rise | 346.2 | 542.3 | 121.0 | 191.1 | 10.9 | 8.7 |
| A to S | fall | 346.4 | 547.1 | 129.0 | 208.7 | 14.4 | 11.6 |
| B to S | rise | 355.0 | 557.7 | 121.3 | 191.6 | 10.7 | 8.6 |
| B to S | fall | 348.6 | 552.1 | 129.0 | 208.7 | 13.9 | 11.2 |
| CI to S | rise | 353.2 | 552.0 | 120.9 | 191.2 | 10.4 | 8.4 |
| CI to S | fall | 343.7 | 543.1 | 129.1 | 208.7 | 12.9 | 10.5 |
| A to CO | rise | 263.0 | 412.6 | 128.3 | 200.6 | 5.5 | 4.5 |
| A to CO | fall | 268.0 | 413.8 | 121.3 | 197.1 | 10.9 | 8.7 |
| B to CO | rise | 266.4 | 418.2 | 129.3 | 202.3 | 6.0 | 4.9 |
| B to CO | fall | 272.8 | 418.2 | 123.6 | 200.3 | 10.7 | 8.6 |
| CI to CO | rise | 260.6 | 408.6 | 129.6 | 202.8 | 6.2 | 5.1 |
| CI to CO | fall | 268.7 | 413.1 | 123.8 | 200.7 | 10.4 | 8.4 |

## Leakage

| Inputs | Leakage, typ run (pW) | Leakage, slow run (pW) |
| --- | --- | --- |
| !A !B !CI | 278.6 | 1137.8 |
| !A !B CI | 286.9 | 1177.9 |
| !A B !CI | 269.1 | 1235.8 |
| !A B CI | 284.2 | 1274.5 |
| A !B !CI | 272.4 | 1321.0 |
| A !B CI | 274.1 | 1362.0 |
| A B !CI | 281.9 | 1457.2 |
| A B CI | 273.1 | 1523.9 |
| mean | 277.5 | 1311.3 |
