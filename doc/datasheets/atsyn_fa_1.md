# atsyn_fa_1

atsyn_fa_1 computes S = ((A ^ B) ^ CI), CO = (((A & B) | (B & CI)) | (CI & A)). Its area is 39.9168 um2 (typ run).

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
| A | input | 8.18 | 7.96 |
| B | input | 8.23 | 8.04 |
| CI | input | 6.26 | 6.12 |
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
| A to S | rise | 350.9 | 551.0 | 121.0 | 191.2 | 11.0 | 8.8 |
| A to S | fall | 354.0 | 558.8 | 128.7 | 208.2 | 14.6 | 11.7 |
| B to S | rise | 360.8 | 568.6 | 121.5 | 191.8 | 11.0 | 8.8 |
| B to S | fall | 354.0 | 562.8 | 128.7 | 208.2 | 14.3 | 11.5 |
| CI to S | rise | 351.2 | 549.8 | 121.1 | 191.1 | 10.5 | 8.4 |
| CI to S | fall | 342.8 | 542.2 | 128.7 | 208.2 | 13.1 | 10.6 |
| A to CO | rise | 266.3 | 417.9 | 128.6 | 201.1 | 5.5 | 4.5 |
| A to CO | fall | 271.0 | 419.0 | 121.6 | 197.7 | 11.0 | 8.8 |
| B to CO | rise | 270.3 | 425.6 | 129.3 | 202.5 | 5.9 | 4.9 |
| B to CO | fall | 276.3 | 424.1 | 123.4 | 200.4 | 11.0 | 8.8 |
| CI to CO | rise | 258.6 | 404.7 | 129.6 | 203.0 | 6.0 | 4.9 |
| CI to CO | fall | 265.2 | 408.2 | 123.6 | 200.8 | 10.5 | 8.4 |

## Leakage

| Inputs | Leakage, typ run (pW) | Leakage, slow run (pW) |
| --- | --- | --- |
| !A !B !CI | 278.6 | 1137.8 |
| !A !B CI | 286.9 | 1177.9 |
| !A B !CI | 269.1 | 1235.8 |
| !A B CI | 284.2 | 1274.6 |
| A !B !CI | 272.4 | 1321.0 |
| A !B CI | 274.1 | 1362.0 |
| A B !CI | 281.8 | 1457.2 |
| A B CI | 273.1 | 1523.9 |
| mean | 277.5 | 1311.3 |
