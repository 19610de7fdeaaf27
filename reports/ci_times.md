# CI stage times on two cores

`.ci/run` on a clean clone of main at 750bf4f, beside `../shared`, with an empty HOME, pinned to two cores
(`taskset -c 2,3`) and with nothing else running on the machine, passed in 28 minutes 41 s (SIGNOFF OPEN:
arcs, spec and goals open on the pending list; lock, routed, abutment and faults passed, the routed block
being the registered adder).

| Stage | Make target | Wall time (s) | Result |
|---|---|---|---|
| Central cells | `central` | 115 | passed, including the virtual environment's set-up |
| Library | `library` | 0 | passed (built with the central cells) |
| Characterisation | `lib` | 849 | passed: extraction, then 197 jobs a corner on 2 workers (437 s at typ_1p20V_25C, 406 s at slow_1p08V_125C) |
| Constraints against a bisection | `constraint-check` | 66 | passed: six table points a corner within 5 % or 2 ps of `atsyn bisect` |
| Kit comparison | `compare` | 22 | passed |
| Routed block | `block` | 140 | passed: the registered adder, 98 flip-flops |
| Planted layout cases | `cases` | 102 | passed: twelve cases clean in drc and lvs |
| Layout goals | `layout-goals` | 1 | passed: every missed goal is listed |
| Unit tests | `unit` | 188 | passed: 626, and 1 listed miss marked xfail |
| Monte Carlo samples 1 to 50 | `mc-ci` | 84 | passed |
| Sign-off | `signoff` | 151 | SIGNOFF OPEN |
| Engine comparison | `mc-compare` | 1 | passed: our clock-to-Q sigma 12.8 % below signoff's, limit 35 % |

The jobs of each cell are listed in the Characterisation notes, Runs.
