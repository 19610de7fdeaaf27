# CI stage times on two cores

`.ci/run` on a clean clone of main at b83a84e, with an empty HOME, pinned to two cores
(`taskset -c 2,3`), passed in 9 minutes 10 s. Three helper jobs and a layout benchmark shared the machine
during the run, so the times are an upper figure for two free cores.

| Stage | Make target | Wall time (s) | Result |
|---|---|---|---|
| Central cells | `central` | 49 | passed, including the virtual environment's set-up |
| Library | `library` | 1 | passed (built with the central cells) |
| Characterisation | `lib` | 140 | passed: extraction and 72 decks a corner on 2 workers |
| Planted layout cases | `cases` | 199 | passed: nine cases clean in drc and lvs, two listed misses with no routing |
| Layout goals | `layout-goals` | 1 | passed: every missed goal is listed |
| Unit tests | `unit` | 72 | passed |
| Sign-off | `signoff` | 84 | SIGNOFF OPEN: routed, spec and goals open on the pending list |

The planted cases take most of their stage in the two flip-flop cases, which spend their whole budget
(116 s and 132 s of processor time on one core in `make bench-layout`) without a routing.
