# CI stage times on two cores

`.ci/run` on a clean clone of main at bee6486, beside `../shared`, with an empty HOME, pinned to two cores
(`taskset -c 2,3`), passed in 39 minutes 27 s (SIGNOFF OPEN: arcs and spec open on the pending list; lock
and routed passed, the routed block being the registered adder). A second clean clone, running `make` and
then `make test` on four other cores, passed in 26 minutes 43 s with the same verdict; the two shared the
machine for their whole length.

Earlier clean runs on the same two cores, with signal pins on Metal1 and the adder without registers as the
block: 5265939 in 38 minutes 8 s, and 04450b1 in 46 minutes 6 s, whose characterisation took 1501 s.

| Stage | Make target | Wall time (s) | Result |
|---|---|---|---|
| Central cells | `central` | 186 | passed, including the virtual environment's set-up |
| Library | `library` | 0 | passed (built with the central cells) |
| Characterisation | `lib` | 1307 | passed: extraction, then 181 decks a corner on 2 workers (669 s at typ_1p20V_25C, 628 s at slow_1p08V_125C) |
| Kit comparison | `compare` | 28 | passed |
| Routed block | `block` | 193 | passed: the registered adder, 98 flip-flops |
| Planted layout cases | `cases` | 182 | passed: twelve cases clean in drc and lvs |
| Layout goals | `layout-goals` | 0 | passed: every missed goal is listed |
| Unit tests | `unit` | 194 | passed |
| Monte Carlo samples 1 to 50 | `mc-ci` | 89 | passed |
| Sign-off | `signoff` | 185 | SIGNOFF OPEN |
| Engine comparison | `mc-compare` | 1 | passed: our clock-to-Q sigma 10.7 % above signoff's, limit 35 % |

Characterisation is past 15 minutes on two cores. Its 181 decks a corner are 29 for atsyn_xor2_1, 43 for
atsyn_maj3_1, 85 for atsyn_fa_1 and 24 for atsyn_dfsstc_1, whose setup and hold searches run 16 copies of
the cell in each deck (Characterisation, Runs).
