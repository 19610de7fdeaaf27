D flip-flop at X1 drive (atsyn_dfsstc_1)
========================================

The cell is the fully static single-transistor-clocked flip-flop of Yuan and Svensson (New
Single-Clock CMOS Latches and Flipflops with Improved Speed and Power Savings, Section VII): an
SSTC2(P) master, transparent while CLK is low, drives an SSTC1(N) slave, which takes its input while
CLK is high, so the cell captures D on the rising edge. An input inverter makes the complement of D
for the master, and an inverter on each slave node drives Q and QN, so no latch node reaches a pin.
The schematic in ``cells/atsyn_dfsstc_1.sp`` is the LVS reference.

While CLK is low, the clocked p-device XMP1 charges the common node ``cp``, the inverter on ``cp``
holds ``cpn`` low, and the master follows D. With D = 1, XMN2 pulls ``mb`` low, which turns on XMP2,
and ``m`` rises from ``cp``. The keeper XMN13, whose gate is ``m``, then holds ``mb`` low as well. The
slave's clocked device XMN10 is off and its cross-coupled inverters hold ``sq`` and ``sqb``. When CLK
rises, XMN10 joins ``sn`` to VSS and the high master output pulls its side of the slave low (``m`` high
pulls ``sqb`` low), the slave flips, and Q follows ``sq``.

While CLK is high, XMP1 is off and the high master output keeps its level only by its charge. If D
changes now, the input device on the high side discharges it, ``cp`` follows through the p-device
that is on, and the inverter on ``cp`` turns on XMN4 and XMN5, which hold both ``m`` and ``mb`` low.
Both low is the input state in which the slave does not change, so Q holds. This is the paper's point
in Section VII: the master need not latch both levels as long as it isolates its outputs in that
state. When CLK falls, XMP1 must lift ``cp`` past the threshold of its inverter against XMN4 and
XMN5 before the master follows D again.

The keepers XMN13 and XMN14 are not in the paper's SSTC2(P). When D falls, XMN2 lets go of ``mb``
before the input inverter has turned XMN1 on, and ``mb`` stays low only by its charge until ``m`` has
fallen. If CLK falls at the same time, the clock's edge and D's couple that charge below VSS, XMP2 turns
hard on, and XMN1 has to pull ``m`` down against XMP1 and XMP2 in series. The keeper holds ``mb`` at VSS
through that time, and XMN14 does the same for ``m`` when D rises. Each lets go once the output that
drives its gate has fallen below its threshold.

====  =========  ==========================
Port  Direction  Function
====  =========  ==========================
D     input      data
CLK   input      clock, rising edge active
Q     output     D at the last rising edge
QN    output     complement of Q
VDD   supply
VSS   ground
====  =========  ==========================

Devices
-------

======  ====  ======  ======  =====  ==============================================
Device  Type  W (µm)  L (µm)  Gate   Role
======  ====  ======  ======  =====  ==============================================
XMN0    nmos  0.30    0.13    D      input inverter, ``db``
XMP0    pmos  0.30    0.13    D      input inverter, ``db``
XMP1    pmos  1.20    0.13    CLK    master clocked device, VDD to ``cp``
XMP2    pmos  0.60    0.13    mb     master cross-coupled pair, ``cp`` to ``m``
XMP3    pmos  0.60    0.13    m      master cross-coupled pair, ``cp`` to ``mb``
XMN1    nmos  0.96    0.13    db     master input, ``m`` to VSS
XMN2    nmos  0.96    0.13    D      master input, ``mb`` to VSS
XMN3    nmos  0.60    0.13    cp     inverter on ``cp``, ``cpn``
XMP4    pmos  0.60    0.13    cp     inverter on ``cp``, ``cpn``
XMN4    nmos  0.60    0.13    cpn    clamp, ``m`` to VSS
XMN5    nmos  0.60    0.13    cpn    clamp, ``mb`` to VSS
XMN13   nmos  0.30    0.13    m      keeper, ``mb`` to VSS
XMN14   nmos  0.30    0.13    mb     keeper, ``m`` to VSS
XMN6    nmos  0.30    0.13    sqb    slave inverter, ``sq``
XMP5    pmos  0.35    0.13    sqb    slave inverter, ``sq``
XMN7    nmos  0.30    0.13    sq     slave inverter, ``sqb``
XMP6    pmos  0.35    0.13    sq     slave inverter, ``sqb``
XMN8    nmos  0.96    0.13    m      slave input, ``sqb`` to ``sn``
XMN9    nmos  0.96    0.13    mb     slave input, ``sq`` to ``sn``
XMN10   nmos  1.92    0.13    CLK    slave clocked device, ``sn`` to VSS
XMN11   nmos  0.96    0.13    sqb    Q output inverter
XMP7    pmos  0.60    0.13    sqb    Q output inverter
XMN12   nmos  0.96    0.13    sq     QN output inverter
XMP8    pmos  0.60    0.13    sq     QN output inverter
======  ====  ======  ======  =====  ==============================================

The cell holds 24 devices and 16.18 µm of gate width. CLK drives 3.12 µm of gate and D 1.56 µm. The
kit's sg13g2_dfrbpq_1, which also has a reset, holds 32 devices and 19.32 µm, with 1.86 µm on CLK and
0.84 µm on D.

Why these widths
----------------

The master keeps the ratio of the paper's rule for SSTC2(P) (Section VII), a clocked p-device twice as
wide as the other devices, at twice the paper's scale. Our least width is 0.30 µm, the narrowest device
that holds a diffusion contact (Cnt.a plus twice Cnt.c) and the generator's lower limit, so XMP2, XMP3,
the inverter on ``cp`` and the clamps are 0.60 µm and XMP1 is 1.20 µm. The ratio matters in the state that
the second bench case below enters: after a D change in the high phase both clamps are on, and XMP1 must
win against them when CLK falls. The input pair takes 0.96 µm, the widest single finger in the N band. A
falling master output is pulled down against XMP1 and a cross-coupled p-device in series, so a strong
input pair shortens setup, and it wins back the time that a keeper costs the rising output, which can only
rise once the keeper on its own side has let go. The keepers and the input inverter are at the least
width. A 0.60 µm XMP0 would shorten the setup of a falling D but lengthen its hold and load D.

On the extracted cell at the slow corner with 1 fF on each output, setup at the fastest slews was
268 ps (D rise) and 384 ps (D fall) with these widths. With the paper's sizes it was 458 and 761 ps, the
latter with D falling together with CLK, and with keepers but the paper's master (0.60 µm input pair) about
500 and 580 ps. These are the characteriser's searches run on each layout.

The paper gives no minimum rule for the SSTC1(N) slave. Its Section IV notes that n-latches work when
the n-branches are stronger than their p pull-ups, and its comparison in Section VIII sizes the n-latches
with the n-devices 1.5 times the p-devices. Clock-to-Q is set by the slave, not by the master, whose
outputs have settled half a period before the edge. The node being written falls first, but the output
inverters follow only once the other node has risen through its slave p-device, because until then that
p-device fights the write. Strong slave n-devices and weak slave p-devices shorten both steps.

We swept the slave and output widths at the slow corner with ngspice, 292 sizings in five grids and a
Nelder-Mead search of 90 runs, on the schematic with the paper's master. The scripts are not kept in the
repository. Clock-to-Q falls as the slave n-devices grow and has its least near 0.35 to 0.45 µm slave
p-devices. The input n-devices take 0.96 µm. The clocked n-device takes 1.92 µm, two fingers of 0.96 µm,
which the placer folds; a third finger gained 14 ps there and would put more gate on CLK. The output
inverters have a 0.96 µm N device and a 0.60 µm P device. A wider P device speeds the rising Q edge but
loads the slave node that the falling edge waits for.

Layout needs
------------

The generator needs P devices of at most 0.61 µm where a poly lane runs over them, and a split column
needs the P device's bottom edge at least 0.92 µm above the N device's top edge. Every P device but XMP1
is at most 0.60 µm, and any of them may share a split column with any N device. XMP1 (1.20 µm) takes a
column of its own, and the keepers share the poly columns of XMP2 and XMP3, whose gates they have. Only
XMN10 folds. The cell routes at 27 sites, the width of sg13g2_dfrbpq_1.

Capture bench
-------------

``benches/capture_dfsstc.sp`` runs the cell at 500 MHz with 0.0966 ns slews on CLK and D and 23.4 fF
on Q and QN. CLK rises at 1, 3, 5, 7 and 9 ns, and the cell captures 0, 1, 0, 1 and 0. For the edges
at 3 and 5 ns, D changes half a period before the edge, as CLK falls. For the edges at 7 and 9 ns, D
changes 0.2 ns after the previous edge, early in the high phase, so that the master enters its
both-low state with both clamps on and must leave it when CLK falls. The 0.2 ns lies past the Liberty's
hold at both corners (148.3 ps at most, at a 0.0966 ns slew). Q and QN are read at fixed times, half a
period after every edge and 0.1 ns before every edge from the second on. ``captured`` is 1 only when all
nine readings lie within 10 % of the right rails. The readings before the edges make sure that every
capture after the first starts from the opposite level, so a sample that starts at Q = 1 and can't write
a 1 fails.

Clock-to-Q runs from CLK to Q at half the supply. Each edge has its own figure
(``clk_to_q_rise_ps``, ``clk_to_q_fall_ps`` and the same two with ``_after_hold``), and
``clk_to_q_ps`` is the slowest of the four. All of them are in the bench's ``may_fail``, since a
latch that never flips has none, and then ``clk_to_q_ps`` has no value either.

=======================  ==========  ==========  ==========  ==========
Figure (ps)              typ,        typ,        slow,       slow,
                         schematic   extracted   schematic   extracted
=======================  ==========  ==========  ==========  ==========
captured                 1           1           1           1
clk_to_q_rise_ps         216.5       231.4       328.2       352.9
clk_to_q_fall_ps         215.4       253.4       331.5       397.1
rise after hold          216.5       231.4       327.4       352.7
fall after hold          215.4       253.0       331.1       395.5
clk_to_q_ps              216.5       253.4       331.5       397.1
50 samples, captured     50 of 50    50 of 50    50 of 50    50 of 50
50 samples, mean         219.2       254.4       335.4       399.2
50 samples, sigma        3.2         7.0         5.2         12.6
mean plus 3 sigma        228.7       275.3       351.0       437.0
=======================  ==========  ==========  ==========  ==========

Commands: ``signoff sim signoff/atsyn.toml capture_dfsstc --samples 0``, with ``--schematic`` for the
schematic columns, and the same with ``--samples 50 --corner ...``, which draws the kit's mismatch; run at
5e61160. The mean and sigma are those of ``clk_to_q_ps`` (sample sigma), against the locked row of at most
400 ps for the mean plus three sigma. The schematic meets it with 49 ps to spare at the slow corner, and the
extracted cell misses it by 37 ps (``signoff/pending``). The falling Q edge takes 66 ps more on the
extracted cell than on the schematic at the slow corner, and its spread more than doubles.

The keepers do not move the spread. With them taken out of the extracted netlist, our own driver's
samples 1 to 50 at the slow corner (``atsyn mc``) gave a mean of 397.7 ps and a sigma of 10.69 ps, against
397.9 and 10.58 ps with them.

D changing with the falling clock edge
--------------------------------------

A timing tool lets D arrive at its setup time with any clock, including a 50 % duty cycle whose half
period is that setup time, so that D changes together with the falling CLK edge. The characteriser
searches setup after that history too (Characterisation, Setup and hold). On this cell the two histories
give setups within 2 ps of each other at the fastest slews at the slow corner.

``benches/falling_edge_dfsstc.sp`` holds the cell to this at slow_1p08V_125C with 0.0186 ns ramps and
23.4 fF on Q and QN. CLK runs with a 50 % duty cycle at twice the slow Liberty's setup of a falling D
(at 0.0186 ns on both pins) plus 100 ps, and D toggles with every falling edge, so it arrives 50 ps before
its setup. ``clk_to_q_share_pct`` is the clock-to-Q of the slower of the two stores that take Q low,
against the same stores of a second copy in the same deck with a 4 ns period. The row
``dfsstc_falling_edge_push`` in ``signoff/atsyn.toml`` holds it to at most 110 % and takes its ``setup``
from the Liberty, which a test keeps equal to the file's.

Slow clock fall
---------------

Both latches take CLK directly, so on a slow falling edge there is a time when the master's clocked
p-device and the slave's clocked n-device both conduct. ``benches/slow_clock_fall_dfsstc.sp`` captures
0 at 1 ns, changes D to 1 0.3 ns later, and lets CLK fall from 2 ns at the slew ``fall_slew`` (2.5074
ns by default, a 4.18 ns ramp). It then captures 1 at 7.5 ns and repeats with D going to 0. ``held``
is 1 only when Q stays within 10 % of its rail from the start of each fall until just before the next
rising edge.

Q holds at all seven table slews (0.0186 to 2.5074 ns) at both corners, on the schematic and on the
extracted cell (``--samples 0 --at fall_slew=0.0186n,...,2.5074n``), and in 50 mismatch samples at
2.5074 ns at each corner (``--samples 50 --corner ...``), run at 5e61160. The clamps are what save it.
After the D change both master outputs are held low, and the master follows D only once XMP1 has lifted
``cp`` past its inverter's threshold, which a half-on XMP1 can't do. The margin is the gap between the
CLK level at which the new master output crosses half the supply and the slave's threshold, and a
stronger XMP1 or a weaker clamp would narrow it. If a later cell fails here, the fixes are a CLK buffer of
two inverters inside the cell, so that both latches see a sharp edge, or a max_transition on the CLK pin
below the slowest slew that passes, with margin.

Sign-off
--------

``signoff/atsyn.toml`` lists the cell in ``[library]``, so the drawn checks judge its layout and the model
checks (logic, liberty and arcs) its Liberty files and Verilog model.

``tests/test_dfsstc.py`` checks the schematic against the master's ratio and the layout needs, runs the
capture bench in signoff at both corners (one of each figure, captured = 1) and a copy with D tied low
(captured = 0), runs the slowest clock fall at both corners, checks that the falling-edge row takes the
slow Liberty's setup, and checks the benches' flags and figures on stand-in cells whose Q and QN are
ideal sources: a level just inside and just past each 10 % limit, the slower edge or store picked in both
orders, a Q that stands at the new level before its edge, and an edge that never comes.

Characterisation
----------------

``make lib`` characterises the extracted cell (27 sites, with wire resistance) at both corners, as the
Characterisation notes describe, and the cell's datasheet gives its figures with the runs that made them
(008e059). At a 0.0966 ns slew on both pins and 23.4 fF on each output, against the kit's
sg13g2_dfrbpq_1 in the kit's Liberty files:

==========================  ==============  ==============  ==============  ==============
Figure                      ours, typ       kit, typ        ours, slow      kit, slow
==========================  ==============  ==============  ==============  ==============
CLK to Q rise (ps)          231.5           259.6           353.2           387.9
CLK to Q fall (ps)          253.0           246.8           395.6           374.9
setup, D rise (ps)          220.3           126.1           325.2           207.0
setup, D fall (ps)          282.2           120.7           435.3           187.1
hold, D rise (ps)           94.9            -71.6           148.3           -114.3
hold, D fall (ps)           28.7            -42.8           51.2            -57.9
D capacitance (fF)          4.45            1.42            4.33            1.35
CLK capacitance (fF)        4.96            2.77            4.74            2.59
area (um2)                  48.99           48.99           48.99           48.99
==========================  ==============  ==============  ==============  ==============

Setup and hold are interpolated between the constraint grid's first two slews (0.0186 and 0.51636 ns).
Each table point lies at most one search bracket above its limit. The kit's cell also has a reset, and its
Liberty's setup and hold follow the kit's own definition, not ours.

With D steady the clock edges draw under 0.01 fJ from the supply, because only the clock's own gates switch.
With D toggling while CLK is low, the datasheet gives about 23 fJ a clock edge at the typical corner. Part of
a store's energy falls on the falling edge after it, when the master charges back the output that the
slave's write coupled down. D changing while CLK is high costs more than the Liberty groups hold
(Characterisation, Clocked cells).

With CLK held high, the master's high output floats. At the typical corner it settles within a millisecond
to the clamped state (``cp`` at 0.19 V, both master outputs low), and every state leaks under 3 nW. At the
slow corner ``cp`` settles at 0.78 V, where the inverter on ``cp`` conducts, and the two states with D equal
to Q and CLK high leak 98 nW. With CLK low the cell leaks under 0.5 nW at the typical corner and at most
2.0 nW at the slow one.

Not run
-------

No fast corner is in the configuration, and the minimum pulse widths of CLK are not characterised.
