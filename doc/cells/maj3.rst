MAJ3 at X1 drive (atsyn_maj3_1)
===============================

The cell is a twelve-transistor static CMOS majority gate. A mirror stage of ten
devices forms yn = NOT(A·B + B·C + C·A), and an inverter drives Y from yn, so Y
is true. In the pull-down network, A and B in parallel join VSS to ``na`` and the
device gated by C joins ``na`` to yn; a second branch runs from VSS through A to
``nb`` and through B to yn. The pull-up network repeats this from VDD through
``pa`` and ``pb``. Every path to yn holds at most two devices in series. The
schematic in ``cells/atsyn_maj3_1.sp`` is the LVS reference, and it is never
derived from a layout.

====  =========  ====================
Port  Direction  Function
====  =========  ====================
A     input
B     input
C     input
Y     output     A·B + B·C + C·A
VDD   supply
VSS   ground
====  =========  ====================

Devices
-------

======  ====  ======  ======  =====  ====================================
Device  Type  W (µm)  L (µm)  Gate   Role
======  ====  ======  ======  =====  ====================================
XMN0    nmos  0.50    0.13    A      mirror pull-down pair, VSS to na
XMN1    nmos  0.50    0.13    B      mirror pull-down pair, VSS to na
XMN2    nmos  0.50    0.13    C      mirror pull-down, na to yn
XMN3    nmos  0.50    0.13    A      mirror pull-down, VSS to nb
XMN4    nmos  0.50    0.13    B      mirror pull-down, nb to yn
XMP0    pmos  0.70    0.13    A      mirror pull-up pair, VDD to pa
XMP1    pmos  0.70    0.13    B      mirror pull-up pair, VDD to pa
XMP2    pmos  0.70    0.13    C      mirror pull-up, pa to yn
XMP3    pmos  0.70    0.13    A      mirror pull-up, VDD to pb
XMP4    pmos  0.70    0.13    B      mirror pull-up, pb to yn
XMN5    nmos  0.90    0.13    yn     output inverter pull-down
XMP5    pmos  1.00    0.13    yn     output inverter pull-up
======  ====  ======  ======  =====  ====================================

All devices are single-finger sg13_lv_nmos or sg13_lv_pmos instances.

The row template limits NMOS widths to 0.30–1.08 µm and PMOS widths to
0.30–1.36 µm on a 5 nm grid, and every device is inside those limits. The total
gate width is 7.90 µm against 13.02 µm in the kit mapping below.

Comparison cells
----------------

The kit has no majority cell. Yosys 0.69 with ABC maps Y = A·B + B·C + C·A to
three kit cells when given the typical Liberty library,
sg13g2_stdcell_typ_1p20V_25C: an sg13g2_nand2_1 for NOT(C·A), an
sg13g2_o21ai_1 for NOT((C + A)·B), and a second sg13g2_nand2_1 that combines the
two into Y. The script was ``read_verilog; synth -top maj3; dfflibmap -liberty;
abc -liberty; stat`` on a module holding ``assign Y = (A&B)|(B&C)|(C&A);``, and
``stat -liberty`` gives the three cells 23.59 µm² of area. This netlist, called
the kit mapping here, is the comparison for every figure below.

Why these widths
----------------

The target is the kit mapping's worst Y delay from the typical Liberty tables at
an input transition of 0.0966 ns and a load of 23.4 fF, with a smaller total
gate width than the mapping's.

The router places a second gate-contact row only above P devices up to 0.77 µm
wide, and a mirror stage with wider P devices needs a wider cell. The ten
mirror-stage P devices are therefore equal and below that limit, and the ten
N devices are equal as well. The falling Y arcs follow yn rising through two of
these P devices in series, and they are the arcs that the limit holds back. A
wider inverter NMOS shortens them but loads yn and lengthens the rising arcs,
which is why the inverter's N and P widths are nearly equal.

The widths were sized with ngspice runs of ``benches/maj3_delay.sp`` over a
grid of 763 sizings: mirror N 0.40–1.00 µm, mirror P 0.50–0.74 µm, inverter N
0.50–1.08 µm and inverter P 0.84–1.36 µm. Above about 8 µm of total gate width
the worst delay hardly improves; the lowest found was 203.2 ps at 8.48 µm. The
cell takes the narrowest sizing whose worst delay lies within 2 % of that. The
search script is not kept in the repository.

No sizing in the grid was as fast as the kit mapping on every input and edge;
the nearest was 17 ps slower on one of them. The mapping's rising arcs are its
fastest, since a lightly loaded first cell drives the output NAND2. Sizings that
come near them load yn with a wide inverter, and the falling arcs, held back by
the P limit, then fall behind. The pass mark is therefore the worst arc alone.

Bench
-----

The bench holds one side input high and the other low, the only side states in
which Y follows the toggled input, and drives the toggled input with a straight
ramp that rises at 1 ns and falls at 3 ns. The ramp lasts the target transition
divided by 0.6, so that its 20–80 % time equals the target, and the deck
measures that time to guard the ramp. Each output carries the target load, and
delays run from the input's 50 % crossing to the output's. One transient covers
both edges of one side state, which makes six ngspice runs a corner. Our
schematic and the kit mapping, built from the cells of the kit's standard-cell
SPICE netlist at run time, sit side by side in every run. The test reads our
schematic with the atsyn netlist reader before each run, because ngspice takes
a width with an unknown unit letter, such as ``0.50q``, as metres without a
warning.

The kit mapping's Liberty figures are chained through its cells as a static
timer chains them. The first cell's delay and output transition come from its
cell_rise or cell_fall and rise_transition or fall_transition tables at the
target transition, with the rise or fall capacitance of the NAND2 pin it drives
as its load. The output NAND2 then takes that transition and the target load.
Both steps interpolate bilinearly in the tables. For the o21ai's B1 pin the
arc with the condition !A1·A2 is used where that condition holds, and the arc
without a condition elsewhere. The cell functions in the Liberty file decide
which cell toggles in each side state.

Input capacitance is the charge that the driving source delivers through the
pin during an edge, divided by the supply voltage, as a mean over both edges and
both side states. The mapping's Liberty figure is the sum of the pin
capacitances on each input.

Results at the typical corner
-----------------------------

Command: ``python3 -m tests.test_maj3_sizing --folder build/maj3/typ``, with
mos_tt models at 1.2 V and 25 °C. Kit means the kit mapping. Delays are in ps
and capacitances in fF.

=======  ============  ======  ============  =============  ===========
Toggled  Side inputs   Y edge  atsyn_maj3_1  Kit simulated  Kit Liberty
=======  ============  ======  ============  =============  ===========
A        B = 1, C = 0  rise    206.1         174.5          172.1
A        B = 1, C = 0  fall    205.5         255.2          259.6
A        C = 1, B = 0  rise    206.1         166.8          165.6
A        C = 1, B = 0  fall    206.0         193.5          195.4
B        A = 1, C = 0  rise    206.8         165.9          165.0
B        A = 1, C = 0  fall    199.5         200.4          198.6
B        C = 1, A = 0  rise    203.0         179.5          165.0
B        C = 1, A = 0  fall    206.6         208.6          198.6
C        A = 1, B = 0  rise    198.7         161.9          162.7
C        A = 1, B = 0  fall    195.9         185.7          185.9
C        B = 1, A = 0  rise    197.4         186.8          186.7
C        B = 1, A = 0  fall    196.4         263.5          264.4
Worst                          206.8         263.5          264.4
=======  ============  ======  ============  =============  ===========

===  ============  =============  ===========
Pin  atsyn_maj3_1  Kit simulated  Kit Liberty
===  ============  =============  ===========
A    4.07          6.80           6.32
B    4.44          4.10           3.21
C    2.42          6.51           6.26
===  ============  =============  ===========

Our worst arc is faster than the kit mapping's worst Liberty arc, which is C
falling through the o21ai. Our arcs lie within a few per cent of one another,
while the mapping's spread from its NAND2 arcs to its o21ai arcs. Every
simulated arc of the mapping lies within 9 % of its Liberty figure. On pin B
the bench finds more capacitance than the Liberty pin figure; the delays do not
depend on it, since ideal sources drive the inputs. The wiring of our layout is
not in this bench, and it may use up part of the margin that the schematic
leaves.

``python3 -m pytest tests/test_maj3_sizing.py`` repeats the typical runs and
passed in 8 s. It checks that each of the mapping's simulated arcs lies within
15 % of its Liberty figure, that our worst arc is no slower than the mapping's
worst Liberty arc, that our total gate width is below the mapping's, and that
the schematic keeps to the row limits, the equal mirror widths and the P limit
of the mirror stage. A garbled or missing schematic fails the test.

Slow corner
-----------

Command: ``python3 -m tests.test_maj3_sizing --corner slow_1p08V_125C --folder
build/maj3/slow``, with mos_ss models at 1.08 V and 125 °C, compared with the
kit's slow Liberty library, sg13g2_stdcell_slow_1p08V_125C. This corner
carries no pass mark. Our worst arc there is 313.4 ps, against 404.5 ps for the
mapping in simulation and 399.2 ps from its Liberty tables.

Layout
------

The generator places the mirror stage in the gate order C, B, A, A, B and the
inverter last, and routes it at 8 sites (3.84 by 3.78 um, 14.515 um2), the
XOR2's width. The two A gates stand side by side, so channel poly may join
them. The mirror's 0.70 um P devices leave room for gate contacts on track 5
as well as track 4, and the router uses horizontal Metal2 to cross the
interleaved A and B gates. Of the six candidate placements at 8 sites, none
negotiates a routing with the plain resources, and the fifth does with the rich
ones. The layout report in ``make`` gives 18.2 s of processor time for the
whole step, with no solver conflicts. ``signoff run signoff/atsyn.toml`` passed
drc, lvs, pex, lef, original, abutment, rebuilt and faults on this layout, and
the template QA deck (``atsyn qa``) passed on it in ``make``.

Not run
-------

No other transition or load point, no fast corner, no power and no extracted
netlist have been simulated for this cell. Its Liberty, Verilog model and
datasheet wait for the characteriser.
