# CI stage times on two cores

`.ci/run` on a clean clone of main at 5265939, with an empty HOME, pinned to two cores
(`taskset -c 2,3`), passed in 38 minutes 8 s (SIGNOFF OPEN: routed, arcs and spec open on the pending
list). Layout and characterisation runs of other work shared the other six cores of the machine during
part of the run. The clone sat outside the project's folder, so signoff found no lock to compare and gave
`lock` as not applicable; the lock is compared when the clone sits beside `../shared`.

A second clean clone at 04450b1, beside `../shared` and on the same two cores, passed in 46 minutes 6 s with
`lock` passed. Its stages took 190, 0, 1501, 38, 368, 135, 1, 194, 126, 208 and 1 s in the order of the
table; characterisation, at 747 s for the typical corner, was the stage that grew.

| Stage | Make target | Wall time (s) | Result |
|---|---|---|---|
| Central cells | `central` | 129 | passed, including the virtual environment's set-up |
| Library | `library` | 1 | passed (built with the central cells) |
| Characterisation | `lib` | 1165 | passed: extraction, then 181 decks a corner on 2 workers (609 s at typ_1p20V_25C) |
| Kit comparison | `compare` | 25 | passed |
| Routed block | `block` | 289 | passed |
| Planted layout cases | `cases` | 122 | passed: twelve cases clean in drc and lvs |
| Layout goals | `layout-goals` | 0 | passed: every missed goal is listed |
| Unit tests | `unit` | 204 | passed |
| Monte Carlo samples 1 to 50 | `mc-ci` | 132 | passed |
| Sign-off | `signoff` | 218 | SIGNOFF OPEN |
| Engine comparison | `mc-compare` | 1 | passed: our clock-to-Q sigma 13.4 % below signoff's, limit 35 % |

Characterisation is past 15 minutes on two cores. Its 181 decks a corner are 29 for atsyn_xor2_1, 43 for
atsyn_maj3_1, 85 for atsyn_fa_1 and 24 for atsyn_dfsstc_1, whose setup and hold searches run 16 copies of
the cell in each deck (Characterisation, Runs).
