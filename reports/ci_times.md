# CI stage times on two cores

These times come from a clean clone of the `char` branch at cfc6abe, run with `taskset -c 6,7` on a
machine that other runs shared. `make test` stopped after the planted layout cases, because
`atsyn_case_chain16` fails pSD.c in DRC at this commit. The stages after it were then run one by one
with the same make targets, so every stage has a time, but the run as a whole did not pass.

| Stage | Make target | Wall time (s) | Result |
|---|---|---|---|
| Central cells | `central` | 52 | passed |
| Library | `library` | 0 | passed (built with the central cells) |
| Characterisation | `lib` | 124 | passed: extraction, 144 decks (72 a corner, 60 s a corner on 2 workers), Verilog and datasheets |
| Planted layout cases | `cases` | 1,019 | failed: pSD.c in `atsyn_case_chain16` |
| Layout goals | `layout-goals` | 1 | failed: 4 missed goals stand on no list |
| Unit tests | `unit` | 103 | 274 passed, 1 failed (`test_chain16_has_a_via_beside_each_output_strap`) |
| Sign-off | `signoff` | 54 | failed: abutment, lef and rebuilt on the layouts; logic, arcs and faults passed |
| Total | | 1,353 | |

The characterisation stage holds the XOR2 and the MAJ3 only. The full adder adds 85 decks a corner,
which at the rate of these decks would add about 140 s for both corners. Its decks hold a larger cell,
so the real figure will be higher.
