# Routed test block

The block is `atsyn_adder`, a 32-bit ripple-carry adder made only of the library's row cells. Each even
bit is one `atsyn_fa_1`; each odd bit takes its sum from two `atsyn_xor2_1` cells and its carry from
one `atsyn_maj3_1`, so the block holds 16 full adders, 32 XOR2 and 16 MAJ3 instances. The kit's cells come in only as port buffers, which the flow adds, and
as fill. `make block` places and routes it with the OpenROAD flow scripts on the ihp-sg13g2 platform,
and `signoff run signoff/atsyn.toml --only routed` judges the result: DRC and LVS of the final GDS, and
every row cell used as it is now drawn.

The block has no registers yet (`part:block_registers` on `signoff/pending`). `block/registered` holds the
registered RTL, `atsyn_adder_registered`: the adder here with `atsyn_dfsstc_1` on all 65 inputs and 33 outputs,
a real clock `clk` at 6.0 ns and the ports' input and output delays at a fifth of the period, as in the
platform's example designs. `block/registered/config.mk` gives the command. The run on record was made at
3e635da on six cores with an earlier copy of the same registers and adder in one file, put in place of the
files here. The flow placed it, built the clock tree with
no setup or hold violation, and stood at 19 Metal2 shorts after 15 detailed routing iterations, every one at
the Q pin of a flip-flop, when it was stopped. Q's pad is clear, but the cell's own Metal2 boxes it in on all
four sides (design review B1; B2 and B3 are the faults of the two fixes tried). The wrapper as it stands,
run at 660aa8b on four cores with `BLOCK_WORK=build/block-registered` added to the command in its
`config.mk`, met its clock tree with no setup or hold violation and stood at 18 Metal2 faults (17 shorts, one
spacing) after 15 iterations, every one at a Q pin, when it was stopped. Until then the SDC here
times the combinational paths from the input pins to the output pins against a virtual clock.

`pin_access.tcl` runs the block router's pin access step alone on seven copies of one cell, one at each
Metal2 track offset, and names each pin with no access point; it is run by hand, 6 s for atsyn_xor2_1 and about 45 s for the flip-flop.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `a`, `b` | input | 32 | operands |
| `ci` | input | 1 | carry in |
| `s` | output | 32 | sum |
| `co` | output | 1 | carry out |

## Constraints

`atsyn_adder.sdc` puts a 6.0 ns virtual clock on every path from an input to an output, with no input
or output delay. Inputs have a 0.0966 ns transition and every output drives 23.4 fF, the point at
which the library's Verilog delays are read. The flow times the block at the typical corner
(typ_1p20V_25C) only.

## Flow settings

`config.mk` holds the settings, and the Makefile passes it the cells (`CELLS`) and the folder of
their built views (`build/`).

| Setting | Value | Reason |
|---|---|---|
| `ADDITIONAL_LEFS`, `ADDITIONAL_GDS` | `build/lef`, `build/gds` of every cell | |
| `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` | `build/lib/atsyn_*.lib` | The platform's `config.mk` makes `LIB_FILES` from the corner lists and never reads `ADDITIONAL_LIBS`. |
| `ADDITIONAL_FAST_LIBS` | empty | The library has no fast corner yet. |
| `DIE_AREA`, `CORE_AREA` | 140 um die, 100 um core 20 um inside it | room for the platform's own power ring |
| `FILL_CELLS` | `sg13g2_fill_1` to `sg13g2_fill_8` | Decap cells break M1.b in the kit's deck. |
| `OR_SEED` | 1 | the detailed router's seed |
| `NUM_CORES` | `nproc` | |

Synthesis runs with the flow's defaults. The library cells are read from Liberty as whitebox cells,
which Yosys does not flatten, so every instance of the RTL reaches the netlist.

The platform's Metal2 tracks sit at x = 0.42 k from the die origin while cells sit on 0.48 um sites,
so a cell can meet the tracks at seven offsets (0, 0.06, ..., 0.36 um). The 32 bits are enough to
place each cell at all seven.

## Results

Measured with `taskset -c 2,3 make test` on two cores, when the block held XOR2 and MAJ3 cells only (64
and 32). With the full adders on the even bits, `make block` at cc29d12 on four cores (`taskset -c 4-7`) took
232 s, and `signoff run --only routed` found DRC clean and LVS matched, with every row cell used as drawn
but the flip-flop.

| Figure | Value |
|---|---|
| Cells | 64 `atsyn_xor2_1`, 32 `atsyn_maj3_1`, 98 `sg13g2_buf_1` at the ports, 619 fill cells |
| Cell area | 2105 um2 (ours 1393 um2), 22 % of the core |
| Worst path, typical corner | 4.57 ns against 6.0 ns, slack 1.43 ns; hold slack 0.33 ns |
| Offsets | both cells at all seven; XOR2 at all 14 pairs of offset and orientation (N, FS), MAJ3 at 12 |
| Detailed routing | 0 violations after 7 iterations |
| `signoff run --only routed` | DRC clean, LVS matched, both cells used as drawn |
| `make block` wall time | 303 s as a stage of `make test`, 313 s alone |

Two runs on the same views wrote the same database at every step of the flow.

The detailed router spends most of its time on a few Metal2 shorts and spacing faults at the C pin of
`atsyn_maj3_1`, where the incoming carry meets the cell's own Metal2. That pin sits between three
Metal2 pieces of the cell, to its left, right and below, so the router can reach it only from above.

## Adding a cell

A new row cell joins `CENTRAL` or `CELLS` in the Makefile, which hands it to the flow, and is
instantiated in `atsyn_adder.v` in the same change. The routed check of `signoff` fails while any row
cell is missing from the block.
