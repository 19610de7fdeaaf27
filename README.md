# atsyn

atsyn synthesises the layout of IHP SG13G2 standard cells from a sized SPICE subcircuit. It places the P and N devices on shared-diffusion Euler trails, routes the cell on poly, Metal1 tracks and short Metal2 stubs, draws it with a KLayout Ruby macro, and writes the views that a digital flow needs. The first library holds XOR, majority and adder cells and the single-clock flip-flops of Yuan and Svensson, and its aim is mismatch tolerance. The Liberty files and datasheets hold at typ_1p20V_25C and slow_1p08V_125C only; no other supply or temperature has been characterised.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the library into `build/`: layout source, GDS, LEF and CDL of every cell |
| `make test` | runs the unit tests, rebuilds every cell from source, characterises it, holds the flip-flop's setup and hold tables to a bisection of our own (`make constraint-check`), compares the central cells with the kit, routes the test block, runs samples 1 to 50 of `make mc` (`make mc-ci`), runs `signoff run signoff/atsyn.toml` whole, and then compares our clock-to-Q sigma with signoff's (`make mc-compare`) |
| `make lib` | extracts each cell with `signoff extract`, characterises it at both corners, and writes the Liberty files, Verilog models and datasheets into `build/` |
| `make constraint-check` | bisects three points of the flip-flop's setup and hold tables at each corner to 1 ps in decks of their own (`atsyn bisect`) and fails where a table point lies more than 5 % or 2 ps from its limit |
| `make mc` | runs our Monte Carlo driver's samples 1 to 200 of the SSTC flip-flop's capture bench at both corners and writes `reports/monte_carlo.md`, with signoff's spec samples beside ours (run `signoff run signoff/atsyn.toml --only spec` first) |
| `make cases` | lays out the planted layout cases of `tests/cases` and runs signoff's DRC and LVS on them |
| `make cells-report` | writes `reports/cells.md`, each cell's and case's width against its goal and its Metal2 figures |
| `make bench-layout` | lays out every cell and case alone on one core and prints the head of each layout report |
| `make compare` | extracts each central cell and its nearest kit cell, runs both through the same benches at both corners, checks the kit cells against the kit's own Liberty, and writes `reports/kit_comparison.md`; `make test` runs it into `build/compare/` |
| `make block` | places and routes the test block, the registered adder in `block/registered`, with the OpenROAD flow scripts and copies `6_final.odb` and `6_final.gds` to `build/block/` (see `block/README.md`) |

These two commands do all the set-up. Both first check the machine (`scripts/check-machine`), then create the virtual environment `.venv` from `requirements.txt`, or refresh it when `requirements.txt` is newer, and run every Python step in it. A missing tool or a `PDK_ROOT` without the kit stops them with one line that names it.

`make test` prints the open list (`signoff/pending`) and each stage's wall time. CI runs `.ci/run`, which installs the Debian packages that the project uses and then calls `make test`.

Sign-off is the command `signoff`, installed on the machine and tested there; the project needs it and only configures it (`signoff/atsyn.toml`). A library state is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. While items stand on `signoff/pending` the run ends with `SIGNOFF OPEN`, which is not a sign-off.

## Requirements

These must already be on the machine:

- Python 3.11 as `python3`, with its `venv` module
- KLayout 0.30 (`klayout -b` runs the drawing macro)
- ngspice 45
- Magic and Netgen, which `signoff` runs for extraction and LVS
- the OpenROAD flow scripts in `$FLOW_HOME`, with `openroad` and `yosys` on the path, for `make block`
- `signoff`
- the IHP SG13G2 kit, in `$PDK_ROOT/ihp-sg13g2`

The Python packages (`requirements.txt`, pinned) are installed into `.venv` from PyPI by `make`.

## Steps of the flow

```
cells/NAME.sp -> atsyn layout -> build/layout/NAME.json -> atsyn draw -> build/gds/NAME.gds -> atsyn lef -> build/lef/NAME.lef
build/gds/NAME.gds -> atsyn qa -> build/qa/NAME.ok (klayout/cell_qa.drc, the kit's template figures and pin access)
cells/NAME.sp -> atsyn cdl -> build/cdl/NAME.cdl
build/gds/NAME.gds -> signoff extract -> build/extracted/NAME.spice -> atsyn char -> build/lib/atsyn_CORNER.lib
build/lib/atsyn_CORNER.lib and build/extracted/atsyn_dfsstc_1.spice -> atsyn bisect (table points against a bisection of our own)
build/extracted/NAME.spice and a bench -> atsyn mc -> build/mc/NAME_CORNER_COUNT.json (mismatch samples with our own draws)
build/lib/atsyn_typ_1p20V_25C.lib -> atsyn verilog -> build/verilog/NAME.v; both Liberty files -> atsyn datasheet -> build/datasheets/NAME.md
build/extracted/NAME.spice, the kit cells (named, or mapped by Yosys) -> atsyn compare -> reports/kit_comparison.md
block/ with the cells' GDS, LEF and Liberty -> OpenROAD flow scripts -> build/block/6_final.{odb,gds}
kit DRC decks -> atsyn rules -> rules/sg13g2_rules.json
kit GDS and LEF -> atsyn measure -> template/kit_measures.json
```

The committed views (`layout/`, `lef/`, `cdl/`, `lib/`, `verilog/`) must equal the rebuilt ones, Liberty figures within 1 % or 0.5 ps. `make views` copies the rebuilt layout views over them after a change that moves them, and `make lib-views` copies the Liberty files, Verilog models and datasheets (`doc/datasheets/`). The rule table and the kit measures are generated too, and tests compare them with fresh runs.

## Layout

| Folder | Contents |
|---|---|
| `atsyn/` | the Python package: netlist reader, placer, router, drawing driver, rule table and kit measures, views |
| `klayout/` | `draw_cell.rb`, the drawing macro, and `cell_qa.drc`, the template QA deck |
| `cells/` | one sized subcircuit per cell, also the LVS schematic; `functions.toml`, the logic function of each cell; `goals.toml`, the width goal of each cell and layout case |
| `template/`, `rules/` | the row template, the kit's measured figures, the rule table |
| `layout/`, `lef/`, `cdl/`, `lib/`, `verilog/` | committed views |
| `block/` | the routed test block: RTL, SDC and the flow's settings |
| `signoff/` | `atsyn.toml`, the locked `atsyn.limits.toml`, `cases.toml` for the planted layout cases, and `pending` |
| `tests/` | unit tests, `cases/` (inputs that we write), `faults/` (planted-fault patches) |
| `doc/` | design notes, the design review, and `datasheets/`, one page a cell |
| `reports/` | short generated reports, each naming the command and commit that made it |
