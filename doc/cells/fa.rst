Full adder at X1 drive (atsyn_fa_1)
===================================

The cell is a 28-transistor mirror full adder. A carry stage of ten devices
forms con = NOT(A·B + CI·(A + B)), and a sum stage of fourteen devices forms
sn = NOT(A·B·CI + con·(A + B + CI)). Two inverters drive CO from con and S from
sn, so both outputs are true. The carry stage is the majority gate's mirror
stage (doc/cells/maj3.rst) with CI in place of C. In the sum stage's pull-down
network, A, B and CI in parallel join VSS to ``nc`` and the device gated by con
joins ``nc`` to sn. A second branch runs from VSS through A, B and CI in series
(``nd``, ``ne``) to sn. The pull-up network repeats this from VDD through
``pc``, ``pd`` and ``pe``. Every carry path holds two devices in series, and the
sum stage's series branches hold three. The schematic in
``cells/atsyn_fa_1.sp`` is the LVS reference, and it is never derived from a
layout.

====  =========  =========================
Port  Direction  Function
====  =========  =========================
A     input
B     input
CI    input
S     output     A xor B xor CI
CO    output     A·B + B·CI + CI·A
VDD   supply
VSS   ground
====  =========  =========================

Devices
-------

======  ====  ======  ======  =====  ========================================
Device  Type  W (µm)  L (µm)  Gate   Role
======  ====  ======  ======  =====  ========================================
XMN0    nmos  0.35    0.13    A      carry pull-down pair, VSS to na
XMN1    nmos  0.35    0.13    B      carry pull-down pair, VSS to na
XMN2    nmos  0.35    0.13    CI     carry pull-down, na to con
XMN3    nmos  0.35    0.13    A      carry pull-down, VSS to nb
XMN4    nmos  0.35    0.13    B      carry pull-down, nb to con
XMP0    pmos  0.67    0.13    A      carry pull-up pair, VDD to pa
XMP1    pmos  0.67    0.13    B      carry pull-up pair, VDD to pa
XMP2    pmos  0.67    0.13    CI     carry pull-up, pa to con
XMP3    pmos  0.67    0.13    A      carry pull-up, VDD to pb
XMP4    pmos  0.67    0.13    B      carry pull-up, pb to con
XMN5    nmos  0.35    0.13    A      sum pull-down triple, VSS to nc
XMN6    nmos  0.35    0.13    B      sum pull-down triple, VSS to nc
XMN7    nmos  0.35    0.13    CI     sum pull-down triple, VSS to nc
XMN8    nmos  0.35    0.13    con    sum pull-down, nc to sn
XMN9    nmos  0.30    0.13    A      sum pull-down chain, VSS to nd
XMN10   nmos  0.30    0.13    B      sum pull-down chain, nd to ne
XMN11   nmos  0.30    0.13    CI     sum pull-down chain, ne to sn
XMP5    pmos  0.72    0.13    A      sum pull-up triple, VDD to pc
XMP6    pmos  0.72    0.13    B      sum pull-up triple, VDD to pc
XMP7    pmos  0.72    0.13    CI     sum pull-up triple, VDD to pc
XMP8    pmos  0.72    0.13    con    sum pull-up, pc to sn
XMP9    pmos  0.52    0.13    A      sum pull-up chain, VDD to pd
XMP10   pmos  0.52    0.13    B      sum pull-up chain, pd to pe
XMP11   pmos  0.52    0.13    CI     sum pull-up chain, pe to sn
XMN12   nmos  0.59    0.13    con    CO inverter pull-down
XMP12   pmos  1.02    0.13    con    CO inverter pull-up
XMN13   nmos  0.64    0.13    sn     S inverter pull-down
XMP13   pmos  1.22    0.13    sn     S inverter pull-up
======  ====  ======  ======  =====  ========================================

All devices are single-finger sg13_lv_nmos or sg13_lv_pmos instances, inside
the row template's limits of 0.30–1.08 µm for NMOS and 0.30–1.36 µm for PMOS
on a 5 nm grid. The total gate width is 15.31 µm against 28.96 µm in the kit
mapping below.

Comparison cells
----------------

The kit has no full adder. Yosys 0.69 with ABC maps ``assign {CO, S} = A + B +
CI;`` to four kit cells when given the typical Liberty library,
sg13g2_stdcell_typ_1p20V_25C. The script was ``read_verilog; synth -top fa;
dfflibmap -liberty; abc -liberty; stat -liberty``. An sg13g2_and2_1 forms
g = A·CI and an sg13g2_xor2_1 forms p = A xor CI. An sg13g2_a21o_1 then gives
CO = B·p + g, and a second sg13g2_xor2_1 gives S = B xor p. ``stat`` gives the
four cells 50.80 µm² of area, which is 28 sites. This netlist, called the kit
mapping here, is the comparison for every figure below.

Why these widths
----------------

The target is the kit mapping's worst S or CO delay from the typical Liberty
tables at an input transition of 0.0966 ns and a load of 23.4 fF, with a smaller
total gate width than the mapping's. The layout sets the second constraint. The
router places a gate contact on track 5 only above P devices up to 0.77 µm
wide, and on track 3 only below N devices up to 0.35 µm. Every mirror device
here stays inside both limits, so each of the 24 mirror gates can take a
contact on tracks 3 and 5 as well as on track 4. A and B each drive eight of
these gates and CI six, and they are the nets that negotiation left crowded in
the provisional layout case (``tests/cases/atsyn_case_fa.sp``, P 0.84 µm and
N 0.55 µm).

The price is the pull-down strength. With the N limit lifted, the best sizing
that the search found had a worst arc of 295.0 ps. Under both limits the best
was 326.3 ps. We take those 31 ps because the delay margin to the kit mapping
stays large and no trial without the extra rows met the width goal. In trial
layouts the best sizing under both limits routed at 20 sites, and a neighbour
of the unlimited best at 295.1 ps (carry N 0.60 µm, sum N 0.70 µm, mirror P
0.77 µm) at 22 sites (see Layout below).

The mirror N devices sit at the 0.35 µm limit, except the sum stage's
three-device chain, which alone pulls sn down when all three inputs end high
and sits at the 0.30 µm minimum. The worst arcs are S arcs in which con
switches first and sn then follows through the con device and the parallel
triple, two devices in series in either network. The P chain's drain on sn and
the CO inverter's gates on con load the nets that the 0.35 µm N devices pull
down, so in the search a narrower P chain and a small CO inverter both
shortened the worst arc. The P chain can't go much narrower, because it alone
pulls sn up when all three inputs end low, and that arc (A falling with B and
CI low) is within 5 ps of the worst.

The widths come from ngspice runs of ``benches/fa_delay.sp`` over 586 sizings,
made of a scan of one width at a time, three coordinate descents (with and
without the N limit) and a grid of 288 sizings under both limits around the
best descent. The grid held the mirror N at 0.35 µm and the N chain at
0.30 µm. It took carry P at 0.67 and 0.77 µm, sum P at 0.62 and 0.72 µm, the P
chain at 0.42 and 0.52 µm, S inverter N at 0.64–0.84 µm and P at 1.02–1.22 µm,
and CO inverter N at 0.59 and 0.69 µm and P at 1.02 and 1.12 µm. Every sizing
under the limits within 333 ps (47 of them) was then laid out with ``atsyn
layout``. The cell takes the narrowest of those that routed at 20 sites with a
worst delay within 2 % of the best, 326.3 ps. The search scripts are not kept
in the repository.

The kit mapping is faster than our cell on the arcs that enter late. When A and
CI differ, B reaches S through the output XOR2 alone in 176 ps, while in our
cell it changes the carry and passes through both stages and an inverter. No
sizing in the search brought those arcs below 264 ps, so the pass mark is the
worst arc alone, as for the majority gate.

Bench
-----

The bench is the majority gate's (doc/cells/maj3.rst), with the same ramp, load,
50 % delay points, input-charge measure and guard on our schematic, and it now
also refuses a schematic whose port order differs from the one the bench wires.
Each toggled input runs once in every one of the four states of the other two,
since S follows it in all of them, and CO follows it only where the other two
differ. That makes twelve ngspice runs a corner and 36 arcs, 24 on S and 12 on
CO. S is not unate, so with one side input high it falls when the toggled input
rises. Both outputs carry the target load in every run.

The kit mapping's Liberty figures are chained through its cells as for the
majority gate, with the cell functions from the Liberty file deciding which
cells switch. Two cases are new here. An input of a cell is followed only if
flipping it back alone, with the other inputs at their final levels, turns the
output back. When A rises with B low and CI high, for example, both the AND2
and the propagate XOR2 switch, but the A21O's A2 pin is masked by a low A1, so
only the B1 arc counts. The A21O's B1 arcs also depend on the level of A2,
which is moving at the same time, so both conditional arcs are chained and the
later arrival is used. The chaining code is shared with the majority gate's
test in ``tests/sizing.py`` and reads the kit Liberty with ``atsyn/liberty.py``.

Results at the typical corner
-----------------------------

Command: ``python3 -m tests.test_fa_sizing --folder build/fa/typ``, with mos_tt
models at 1.2 V and 25 °C. Kit means the kit mapping. Delays are in ps and
capacitances in fF. The side inputs are given in the order A, B, CI.

=======  ==========  ======  ====  ==========  =============  ===========
Toggled  Side        Output  Edge  atsyn_fa_1  Kit simulated  Kit Liberty
=======  ==========  ======  ====  ==========  =============  ===========
A        B=0, CI=0   S       rise  220.8       378.8          383.8
A        B=0, CI=0   S       fall  326.2       280.3          287.4
A        B=0, CI=1   S       fall  322.5       257.4          268.9
A        B=0, CI=1   S       rise  320.7       357.9          367.7
A        B=0, CI=1   CO      rise  245.8       217.0          222.7
A        B=0, CI=1   CO      fall  250.8       227.7          238.8
A        B=1, CI=0   S       fall  328.8       314.6          322.2
A        B=1, CI=0   S       rise  327.2       321.3          328.5
A        B=1, CI=0   CO      rise  247.5       325.8          335.9
A        B=1, CI=0   CO      fall  250.7       307.7          310.3
A        B=1, CI=1   S       rise  297.2       303.4          309.8
A        B=1, CI=1   S       fall  224.8       294.8          307.4
B        A=0, CI=0   S       rise  213.3       234.9          241.8
B        A=0, CI=0   S       fall  321.6       173.8          179.1
B        A=0, CI=1   S       fall  321.0       172.7          176.4
B        A=0, CI=1   S       rise  319.0       213.9          223.8
B        A=0, CI=1   CO      rise  237.9       179.4          187.5
B        A=0, CI=1   CO      fall  250.6       179.4          186.2
B        A=1, CI=0   S       fall  327.4       172.7          176.4
B        A=1, CI=0   S       rise  330.9       213.9          223.8
B        A=1, CI=0   CO      rise  250.1       179.4          187.5
B        A=1, CI=0   CO      fall  249.2       179.4          186.2
B        A=1, CI=1   S       rise  294.0       234.0          241.8
B        A=1, CI=1   S       fall  217.8       174.7          179.1
CI       A=0, B=0    S       rise  210.0       378.8          383.2
CI       A=0, B=0    S       fall  313.9       273.9          283.3
CI       A=0, B=1    S       fall  313.5       315.4          322.3
CI       A=0, B=1    S       rise  315.3       314.9          324.4
CI       A=0, B=1    CO      rise  232.2       326.0          335.3
CI       A=0, B=1    CO      fall  241.8       301.3          306.2
CI       A=1, B=0    S       fall  313.9       252.9          267.5
CI       A=1, B=0    S       rise  318.0       346.1          355.0
CI       A=1, B=0    CO      rise  238.3       221.9          225.6
CI       A=1, B=0    CO      fall  246.4       237.0          246.3
CI       A=1, B=1    S       rise  289.7       298.8          308.4
CI       A=1, B=1    S       fall  216.7       282.3          293.8
Worst                                  330.9       378.8          383.8
=======  ==========  ======  ====  ==========  =============  ===========

===  ==========  =============  ===========
Pin  atsyn_fa_1  Kit simulated  Kit Liberty
===  ==========  =============  ===========
A    6.22        8.19           8.29
B    5.97        8.50           8.46
CI   4.35        7.77           7.67
===  ==========  =============  ===========

Our worst arc, S rising when B falls with A high and CI low, is 52.9 ps
(13.8 %) faster than the kit mapping's worst Liberty arc, S rising when A rises
with B and CI low, where both XOR2 cells switch in turn. Our worst CO arc is 250.8 ps against
335.9 ps. Every simulated arc of the mapping lies within 6 % of its Liberty
figure. The wiring of our layout is not in this bench, and it may use up part
of the margin.

``python3 -m pytest tests/test_fa_sizing.py`` repeats the typical runs and
passed in 35 s. It checks that each of the mapping's simulated arcs lies within
15 % of its Liberty figure and that our worst arc is no slower than the
mapping's worst Liberty arc, which is the pass mark. It also checks that our total gate width
is below the mapping's, that the schematic keeps to the row limits and that
every mirror device keeps to the two contact-row limits above. A garbled,
missing or reordered schematic and a bent ramp fail the test.

Slow corner
-----------

Command: ``python3 -m tests.test_fa_sizing --corner slow_1p08V_125C --folder
build/fa/slow``, with mos_ss models at 1.08 V and 125 °C, compared with the
kit's slow Liberty library, sg13g2_stdcell_slow_1p08V_125C. This corner
carries no pass mark. Our worst arc there is 516.9 ps, against 579.1 ps for the
mapping in simulation and 583.9 ps from its Liberty tables.

Layout
------

Before the cell joined the library, trial runs of ``atsyn layout`` on this
schematic, with the generator at 7d23f3c, routed it at 20 sites, the goal, by
negotiation in 42.8 s of processor time. That layout misses two Metal2 goals:
its longest horizontal piece is 5 pitches against 4, and Metal2 covers 14.0 %
of the cell against 10 %. The same runs gave these widths for the other
sizings:

=====================================================  ===========  =====
Sizing                                                 Worst (ps)   Sites
=====================================================  ===========  =====
Provisional case, P 0.84 µm, N 0.55 µm                 316.0        23
N limit lifted (mirror N 0.40–0.70 µm, P 0.77 µm)      295.1        22
Both limits, sum-stage P 0.72 or 0.77 µm (34 sizings)  326.3–332.9  20
Both limits, sum-stage P 0.62 or 0.67 µm (13 sizings)  328.7–332.9  22
=====================================================  ===========  =====

The provisional case's delay is that of its widths simulated as our cell. The
split on the sum stage's P width held in all 47 trials. Some sizings with a
narrower sum-stage P were narrower in total and within the same 2 % (the
narrowest at 14.91 µm), but they routed at 22 sites. We
have not traced the cause of this split in the router, so a router change may
move it, and the cell's 20 sites rest on it.

Since every signal pin takes a Metal2 stripe of 0.21 by 0.77 um (3e61449, ``doc/generator.rst``),
the cell routes at 22 sites, two past the goal, with a horizontal Metal2 piece of 6 pitches and Metal2 on
14.5 % of the cell (``reports/cells.md``, made at d4963ff). The width stands on ``signoff/pending``.

Not run
-------

The sizing study above simulated no other transition or load point, no fast
corner, no power and no extracted netlist; the cell's Liberty, made from its
extracted netlist, and its datasheet give those figures.
