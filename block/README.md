# Routed test block

The block is `atsyn_adder_registered` (`block/registered`): the 32-bit ripple-carry adder
`atsyn_adder` with `atsyn_dfsstc_1` on all 65 inputs and 33 outputs. In the adder each even bit is one
`atsyn_fa_1`; each odd bit takes its sum from two `atsyn_xor2_1` cells and its carry from one
`atsyn_maj3_1`, so it holds 16 full adders, 32 XOR2 and 16 MAJ3 instances. The kit's cells come in only
as the buffers and clock tree that the flow adds, and as fill. `make block` places and routes it with the
OpenROAD flow scripts on the ihp-sg13g2 platform, and `signoff run signoff/atsyn.toml --only routed`
judges the result: DRC and LVS of the final GDS, and every row cell used as it is now drawn.

`make block BLOCK_CONFIG=block/config.mk BLOCK_DESIGN=atsyn_adder` routes the adder alone, with the
virtual clock of `atsyn_adder.sdc`; CI does not run it.

The registers first failed to route: with signal pins on Metal1, the flip-flop's Q was boxed in by the
cell's own Metal2 (design review B1 to B3). Signal pins are now Metal2 stripes, which the block router
reaches with a Via2 from Metal3 (`doc/generator.rst`).

`pin_access.tcl` runs the block router's pin access step alone on seven copies of one cell, one at each
Metal2 track offset, and names each pin with no access point; it is run by hand. At db3c418 it found an
access point for every pin of `atsyn_dfsstc_1` at all seven offsets, in 9 s.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | clock of every register |
| `a`, `b` | input | 32 | operands, registered |
| `ci` | input | 1 | carry in, registered |
| `s` | output | 32 | sum, registered |
| `co` | output | 1 | carry out, registered |

## Constraints

`registered/atsyn_adder_registered.sdc` puts a 6.0 ns clock on `clk` and an input and output delay of a
fifth of the period on the other ports, as in the platform's example designs. Inputs have a 0.0966 ns
transition and every output drives 23.4 fF, the point at which the library's Verilog delays are read. The
flow times the block at the typical corner (typ_1p20V_25C) only.

## Flow settings

`config.mk` holds the settings, and `registered/config.mk` includes it and sets the design, its RTL and
SDC and a larger die. The Makefile passes them the cells (`BLOCK_CELLS`, the four central cells) and the
folder of their built views (`build/`).

| Setting | Value | Reason |
|---|---|---|
| `ADDITIONAL_LEFS`, `ADDITIONAL_GDS` | `build/lef`, `build/gds` of every cell | |
| `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` | `build/lib/atsyn_*.lib` | The platform's `config.mk` makes `LIB_FILES` from the corner lists and never reads `ADDITIONAL_LIBS`. |
| `ADDITIONAL_FAST_LIBS` | empty | The library has no fast corner yet. |
| `DIE_AREA`, `CORE_AREA` | 170 um die, 130 um core 20 um inside it (140 and 100 um for the adder alone) | room for the platform's own power ring |
| `FILL_CELLS` | `sg13g2_fill_1` to `sg13g2_fill_8` | Decap cells break M1.b in the kit's deck. |
| `OR_SEED` | 1 | the detailed router's seed |
| `NUM_CORES` | `nproc` | |

Synthesis runs with the flow's defaults. The library cells are read from Liberty as whitebox cells,
which Yosys does not flatten, so every instance of the RTL reaches the netlist.

The platform's Metal2 tracks sit at x = 0.42 k from the die origin while cells sit on 0.48 um sites,
so a cell can meet the tracks at seven offsets (0, 0.06, ..., 0.36 um). The 32 bits are enough to
place each cell at most of the seven.

## Results

`make block` at db3c418 on eight cores (`nproc` 8), then `signoff run signoff/atsyn.toml` at the same
commit; the offsets are read from `6_final.def`, against the Metal2 tracks.

| Figure | Value |
|---|---|
| Our cells | 98 `atsyn_dfsstc_1`, 16 `atsyn_fa_1`, 16 `atsyn_maj3_1`, 32 `atsyn_xor2_1`: 5958 um2 |
| Cells the flow added | 102 timing repair buffers, 17 clock buffers, 14 clock inverters, 837 fill cells |
| Cell area without fill | 7192 um2, 44 % of the core |
| Worst path, typical corner | setup slack 0.38 ns at 6.0 ns; hold slack 0.16 ns |
| Offsets | the flip-flop, MAJ3 and XOR2 at all seven, the full adder at six; 14, 10, 14 and 9 pairs of offset and orientation (N, FS) |
| Detailed routing | 0 violations after 5 iterations |
| `signoff run`, routed | DRC clean, LVS matched, all four cells used as drawn |
| `make block` wall time | 65 s |

## Adding a cell

A new row cell joins `CENTRAL` or `CELLS` in the Makefile, which hands it to the flow, and is
instantiated in `atsyn_adder.v` or `registered/atsyn_adder_registered.v` in the same change. The routed check of `signoff` fails while any row
cell is missing from the block.
