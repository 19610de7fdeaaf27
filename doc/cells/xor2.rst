XOR2 at X1 drive (atsyn_xor2_1)
===============================

The cell is a ten-transistor static CMOS XOR. A NOR2 of A and B drives an
internal net ``nor``, and the output stage forms Y = NOT(nor + A·B). In the
pull-down network the device gated by ``nor`` sits in parallel with the series
pair gated by A and B. In the pull-up network the parallel pair gated by A and B
feeds the device gated by ``nor``. This is the topology of the kit's
sg13g2_xor2_1. The schematic in ``cells/atsyn_xor2_1.sp`` is the LVS reference,
and it is never derived from a layout.

====  =========  ====================
Port  Direction  Function
====  =========  ====================
A     input
B     input
Y     output     A xor B
VDD   supply
VSS   ground
====  =========  ====================

Devices
-------

======  ====  ========  ======  =====  ==========================================
Device  Type  W (µm)    L (µm)  Gate   Role
======  ====  ========  ======  =====  ==========================================
XMN0    nmos  0.47      0.13    A      NOR pull-down
XMN1    nmos  0.47      0.13    B      NOR pull-down
XMP0    pmos  0.86      0.13    A      NOR pull-up, source at VDD, drain at pmid
XMP1    pmos  0.86      0.13    B      NOR pull-up, source at pmid, drain at nor
XMN2    nmos  0.74      0.13    nor    output pull-down while both inputs are low
XMN3    nmos  0.70      0.13    B      output pull-down stack, drain at Y
XMN4    nmos  0.70      0.13    A      output pull-down stack, source at VSS
XMP2    pmos  1.12      0.13    A      output pull-up pair, VDD to pup
XMP3    pmos  1.12      0.13    B      output pull-up pair, VDD to pup
XMP4    pmos  1.105     0.13    nor    output pull-up from pup to Y
======  ====  ========  ======  =====  ==========================================

All devices are single-finger sg13_lv_nmos or sg13_lv_pmos instances.

The row template limits NMOS widths to 0.30–1.08 µm and PMOS widths to
0.30–1.36 µm on a 5 nm grid, and every device is inside those limits. The total
gate width is 8.145 µm against 8.68 µm in the kit cell.

Why these widths
----------------

The target is the sg13g2_xor2_1 table in the kit's typical Liberty library,
sg13g2_stdcell_typ_1p20V_25C, at an input transition of 0.0966 ns and a load of
23.4 fF, met arc by arc. The slowest arcs are the rising outputs with the other
input low. There the NOR stage first pulls ``nor`` down, and Y then rises through
XMP4 in series with one device of the pair. The load dominates these delays, so
the output devices stay close to the kit's widths. The NOR stage drives only the
gates of XMN2 and XMP4, and it gave up the most width.

The widths came from a stepwise search that started at the kit's widths and took
10 nm and then 5 nm steps down, each time keeping the reduction that cost the
least delay for the width it saved. The search stopped where any further step
would have left some arc less than 1 ps below its Liberty figure. The 1 ps keeps
the pass from hanging on the simulator's step control. The search script is not
kept in the repository. The generated layout is 8 sites wide (3.84 µm, 14.515
µm², as large as sg13g2_xor2_1), as ``signoff run signoff/atsyn.toml`` reports
in its figure atsyn_xor2_1.area_um2.

Bench
-----

The bench in ``benches/xor2_delay.sp`` holds one input at a fixed level and
drives the other with a straight ramp that rises at 1 ns and falls at 3 ns. The
ramp lasts the target transition divided by 0.6, so that its 20–80 % time equals
the target, and the deck measures that time to guard the ramp. Each output
carries the target load, and delays run from the input's 50 % crossing to the
output's. One transient covers both edges of one side-input state, which makes
four ngspice runs a corner. Our schematic and the kit's sg13g2_xor2_1, read
from the kit's standard-cell SPICE netlist at run time, sit side by side in
every run.

The Liberty figures come from bilinear interpolation in the cell_rise and
cell_fall tables. The target transition is an index_1 point, and the target
load happens to be an index_2 point of these tables at both corners, so the
interpolation returns table entries.

Input capacitance is the charge that the driving source delivers through the
pin during an edge, divided by the supply voltage. The figures below are the mean
over rising and falling edges and both side-input states.

Results at the typical corner
-----------------------------

Command: ``python3 -m tests.test_xor2_sizing --folder build/xor2/typ``, with
mos_tt models at 1.2 V and 25 °C. Kit means sg13g2_xor2_1. Delays are in ps and
capacitances in fF.

=======  ==========  ======  ============  =============  ===========
Toggled  Side input  Y edge  atsyn_xor2_1  Kit simulated  Kit Liberty
=======  ==========  ======  ============  =============  ===========
A        B = 0       rise    239.0         235.3          241.8
A        B = 0       fall    178.1         172.9          179.1
A        B = 1       rise    214.4         214.2          223.8
A        B = 1       fall    175.1         167.6          176.4
B        A = 0       rise    235.7         231.7          236.8
B        A = 0       fall    171.4         166.2          174.5
B        A = 1       rise    205.2         204.6          215.3
B        A = 1       fall    170.5         163.1          176.1
Worst                        239.0         235.3          241.8
=======  ==========  ======  ============  =============  ===========

===  ============  =============  ===========
Pin  atsyn_xor2_1  Kit simulated  Kit Liberty
===  ============  =============  ===========
A    5.34          5.79           5.75
B    4.78          5.18           5.14
===  ============  =============  ===========

Every arc of the schematic is faster than the kit's Liberty figure. The kit's
own schematic runs 2 to 7 % faster than its Liberty table in this bench. The
wiring of our layout is not in this bench, and it may use up the margin that the
schematic leaves.

``python3 -m pytest tests/test_xor2_sizing.py`` repeats the typical runs and
passed. It checks that the kit cell's simulated delay lies within 15 % of the
kit's Liberty figure on each arc, that our worst delay is no more than the
kit's worst Liberty delay, and that each of our arcs is no slower than the
matching Liberty arc.

Slow corner
-----------

Command: ``python3 -m tests.test_xor2_sizing --corner slow_1p08V_125C --folder
build/xor2/slow``, with mos_ss models at 1.08 V and 125 °C, compared with the
kit's slow Liberty library, sg13g2_stdcell_slow_1p08V_125C. This corner
carries no pass mark. Units are those of the typical tables.

=======  ==========  ======  ============  =============  ===========
Toggled  Side input  Y edge  atsyn_xor2_1  Kit simulated  Kit Liberty
=======  ==========  ======  ============  =============  ===========
A        B = 0       rise    357.4         351.6          362.1
A        B = 0       fall    268.5         260.6          267.6
A        B = 1       rise    322.0         321.7          330.9
A        B = 1       fall    269.4         256.6          263.8
B        A = 0       rise    353.4         347.6          356.3
B        A = 0       fall    254.3         246.3          257.3
B        A = 1       rise    308.2         307.2          319.5
B        A = 1       fall    259.3         246.6          258.0
Worst                        357.4         351.6          362.1
=======  ==========  ======  ============  =============  ===========

===  ============  =============  ===========
Pin  atsyn_xor2_1  Kit simulated  Kit Liberty
===  ============  =============  ===========
A    5.02          5.44           5.31
B    4.54          4.92           4.84
===  ============  =============  ===========

At this corner three falling arcs of the schematic come out above the kit's
Liberty figures, while the worst arc stays below the kit's worst.

Not run
-------

No other transition or load point, no fast corner, no power and no extracted
layout have been simulated for this cell.
