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
and ``m`` rises from ``cp``. The slave's clocked device XMN10 is off and its cross-coupled inverters
hold ``sq`` and ``sqb``. When CLK rises, XMN10 joins ``sn`` to VSS and the high master output pulls
its side of the slave low (``m`` high pulls ``sqb`` low), the slave flips, and Q follows ``sq``.

While CLK is high, XMP1 is off and the high master output keeps its level only by its charge. If D
changes now, the input device on the high side discharges it, ``cp`` follows through the p-device
that is on, and the inverter on ``cp`` turns on XMN4 and XMN5, which hold both ``m`` and ``mb`` low.
Both low is the input state in which the slave does not change, so Q holds. This is the paper's point
in Section VII: the master need not latch both levels as long as it isolates its outputs in that
state. When CLK falls, XMP1 must lift ``cp`` past the threshold of its inverter against XMN4 and
XMN5 before the master follows D again.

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
XMP1    pmos  0.60    0.13    CLK    master clocked device, VDD to ``cp``
XMP2    pmos  0.30    0.13    mb     master cross-coupled pair, ``cp`` to ``m``
XMP3    pmos  0.30    0.13    m      master cross-coupled pair, ``cp`` to ``mb``
XMN1    nmos  0.30    0.13    db     master input, ``m`` to VSS
XMN2    nmos  0.30    0.13    D      master input, ``mb`` to VSS
XMN3    nmos  0.30    0.13    cp     inverter on ``cp``, ``cpn``
XMP4    pmos  0.30    0.13    cp     inverter on ``cp``, ``cpn``
XMN4    nmos  0.30    0.13    cpn    clamp, ``m`` to VSS
XMN5    nmos  0.30    0.13    cpn    clamp, ``mb`` to VSS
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

The cell holds 22 devices and 11.86 µm of gate width. CLK drives 2.52 µm of gate and D 0.90 µm. The
kit's sg13g2_dfrbpq_1, which also has a reset, holds 32 devices and 19.32 µm, with 1.86 µm on CLK and
0.84 µm on D.

Why these widths
----------------

The master keeps the paper's rule for SSTC2(P) (Section VII): a clocked p-device of twice the minimum
works, provided that all other devices are minimum. Our minimum is 0.30 µm, the narrowest device that
holds a diffusion contact (Cnt.a plus twice Cnt.c) and the generator's lower limit, so every master
device and the input inverter are 0.30 µm and XMP1 is 0.60 µm. The rule matters in the state that the
second bench case below enters: after a D change in the high phase both clamps are on, and XMP1 must
win against them when CLK falls.

The paper gives no minimum rule for the SSTC1(N) slave. Its Section IV notes that n-latches work when
the n-branches are stronger than their p pull-ups, and its comparison in Section VIII sizes the n-latches
with the n-devices 1.5 times the p-devices. Clock-to-Q is set by the slave, not by the master, whose
outputs have settled half a period before the edge. At the slow corner the node being written crosses
half the supply 82 ps after CLK, but the output inverters follow only once the other node has risen
through its slave p-device, at 221 ps, because until then that p-device fights the write. Q crosses at
358 ps. Strong slave n-devices and weak slave p-devices shorten both steps.

A first schematic with the slave p-devices at 0.30 µm, input n-devices at 0.42 µm, the clocked
n-device at 0.64 µm and 0.74/1.12 µm output inverters took 360 ps at the typical corner and lost the
capture at 5 ns at the slow corner. Its slave had not flipped by the time D changed 0.2 ns after the
edge, so the master's both-low state left it half written. The layout case's widths
(``tests/cases/atsyn_case_dfsstc.sp``) did worse: its slave took longer than 0.2 ns to flip at both
corners, and at the slow corner its clock-to-Q was 0.75 to 0.85 ns even with D held for 0.9 ns.

We then swept the slave and output widths at the slow corner with ngspice, 292 sizings in five grids
and a Nelder-Mead search of 90 runs. The scripts are not kept in the repository. Clock-to-Q falls as the
slave n-devices grow and has its least near 0.35 to 0.45 µm slave p-devices. The input n-devices take
0.96 µm, the widest single finger in the N band. The clocked n-device takes 1.92 µm, two fingers of
0.96 µm, which the placer folds. In a sizing with 0.40 µm slave p-devices, three fingers (2.88 µm)
gave 344 ps where two gave 358 ps, and they would put 3.48 µm of gate on CLK, so we stopped at two.

The output inverters have a 0.96 µm N device and a 0.60 µm P device. A wider P device speeds the
rising Q edge but loads the slave node that the falling edge waits for, and 0.60 µm keeps within the
poly-lane limit below. With these widths the rising and falling Q edges of the first two captures
differ by 1.4 ps at the slow corner.

A larger master also speeds clock-to-Q, because the high master output floats while CLK is high and
the falling ``sn`` couples it down during the write (at the slow corner ``m`` drops from 1.10 V to
0.85 V). Scaling every master device by 1.4 or by 2 gave 344 or 334 ps at the slow corner instead of
361 ps. We kept the paper's sizes, since the locked row is met on the schematic; if the wiring of the
layout takes the margin, the master scale is the first thing to raise.

Layout needs
------------

The generator needs P devices of at most 0.61 µm where a poly lane runs over them, and a split column
needs the P device's bottom edge at least 0.92 µm above the N device's top edge. Every P device is at
most 0.60 µm. The widest N finger (0.96 µm) fills the N band up to 1.44 µm, and the widest P device
(0.60 µm) starts at 2.49 µm, so any P and N device of the cell leave at least 1.05 µm and any pair
may share a split column. Only XMN10 folds.

Capture bench
-------------

``benches/capture_dfsstc.sp`` runs the cell at 500 MHz with 0.0966 ns slews on CLK and D and 23.4 fF
on Q and QN. CLK rises at 1, 3, 5, 7 and 9 ns, and the cell captures 0, 1, 0, 1 and 0. For the edges
at 3 and 5 ns, D changes half a period before the edge, as CLK falls. For the edges at 7 and 9 ns, D
changes 0.2 ns after the previous edge, early in the high phase, so that the master enters its
both-low state with both clamps on and must leave it when CLK falls. Q and QN are read at fixed times,
half a period after every edge and 0.1 ns before every edge from the second on. ``captured`` is 1 only
when all nine readings lie within 10 % of the right rails. The readings before the edges make sure
that every capture after the first starts from the opposite level, so a sample that starts at Q = 1
and can't write a 1 fails.

Clock-to-Q runs from CLK to Q at half the supply. Each edge has its own figure
(``clk_to_q_rise_ps``, ``clk_to_q_fall_ps`` and the same two with ``_after_hold``), and
``clk_to_q_ps`` is the slowest of the four. All of them are in the bench's ``may_fail``, since a
latch that never flips has none, and then ``clk_to_q_ps`` has no value either.

The 0.2 ns comes from the hold time on the schematic. Moving the D change towards the edge, the
capture is lost below 0.07 ns at the typical corner and 0.10 ns at the slow corner. At the slow corner
a change 0.11 ns after the edge still captures but slows clock-to-Q by 20 %, 0.13 ns by 3 %, and
0.15 ns not at all.

=======================  ====================  ======================
Figure                   typ_1p20V_25C         slow_1p08V_125C
=======================  ====================  ======================
captured                 1                     1
clk_to_q_rise_ps         234.8                 357.9
clk_to_q_fall_ps         233.5                 359.3
rise after hold (ps)     234.9                 354.6
fall after hold (ps)     233.5                 360.7
clk_to_q_ps              234.9                 360.7
50 samples, captured     50 of 50              50 of 50
50 samples, mean         237.5                 364.9
50 samples, sigma        4.3                   7.4
mean plus 3 sigma        250.4                 386.9
=======================  ====================  ======================

Commands: ``signoff sim signoff/atsyn.toml capture_dfsstc --schematic --samples 0`` and the same with
``--samples 50``, which draws the kit's mismatch at both corners. The mean and sigma are those of
``clk_to_q_ps``, against the locked row of at most 400 ps for the mean plus three sigma. The schematic
meets it with 13 ps to spare at the slow corner, and the layout's wiring is not in these figures.

The same bench found the setup time, with D moved towards the edge in copies of the deck. The capture
is lost when D changes less than 0.24 ns before the edge at the typical corner and 0.37 ns at the slow
corner. The master's rising output is the slow step, since it waits for the other output to fall and
then charges through XMP1 and a 0.30 µm p-device in series. For comparison, the kit's
sg13g2_dfrbpq_1 lists 0.11 ns of setup in its typical Liberty at its fastest slews. The sequential
characterisation will give the figures on the kit's grid.

Slow clock fall
---------------

Both latches take CLK directly, so on a slow falling edge there is a time when the master's clocked
p-device and the slave's clocked n-device both conduct. ``benches/slow_clock_fall_dfsstc.sp`` captures
0 at 1 ns, changes D to 1 0.3 ns later, and lets CLK fall from 2 ns at the slew ``fall_slew`` (2.5074
ns by default, a 4.18 ns ramp). It then captures 1 at 7.5 ns and repeats with D going to 0. ``held``
is 1 only when Q stays within 10 % of its rail from the start of each fall until just before the next
rising edge.

Q holds on the schematic at all seven table slews (0.0186 to 2.5074 ns) at both corners
(``--samples 0 --at fall_slew=0.0186n,...,2.5074n``), and in 50 mismatch samples at 2.5074 ns at each
corner (``--samples 50 --corner ...``). The clamps are what save it. After the D change both master
outputs are held low, and the master follows D only once XMP1 has lifted ``cp`` past its inverter's
threshold, which a half-on XMP1 can't do. At 2.5074 ns the new master output crosses half the supply
when CLK is down to 0.54 V at the typical corner and 0.43 V at the slow corner. XMN10 conducts little
by then, and the slave node on the written side dips by 0.05 V at the slow corner and recovers. We
also ran the slowest fall, without mismatch, at the fs and sf corners at 1.2 V and 25 °C, ff at
1.32 V and -40 °C, and fs at 1.08 V and 125 °C and at 1.32 V and -40 °C. Q held at all of them, and the
crossing lay between CLK = 0.47 V and 0.66 V.

The margin is the gap between that CLK level and the slave's threshold, and a stronger XMP1 or a
weaker clamp would narrow it. If the extracted cell fails here, the fixes are a CLK buffer of two
inverters inside the cell, so that both latches see a sharp edge, or a max_transition on the CLK pin
below the slowest slew that passes, with margin.

Sign-off
--------

``signoff/atsyn.toml`` lists the cell in ``[library]``, so the drawn checks judge its layout and the model
checks (logic, liberty and arcs) its Liberty files and Verilog model. Before the layout existed, a
``[[cell]]`` entry with no layout let ``signoff run`` run both locked rows on the schematic, 50 samples at
each corner, which took 87 s and 107 s on two cores in two runs.

``tests/test_dfsstc.py`` checks the schematic against the paper's master rule and the layout needs,
runs the capture bench in signoff at both corners (one of each figure, captured = 1) and a copy with D
tied low (captured = 0), runs the slowest clock fall at both corners, and checks both benches' flags
and figures on stand-in cells whose Q and QN are ideal sources: a level just inside and just past
each 10 % limit, the slower edge picked in both orders, a Q that stands at the new level before its
edge, and an edge that never comes.

Characterisation
----------------

``make lib`` characterises the extracted cell (26 sites, with wire resistance) at both corners, as
``doc/characterisation.rst`` describes, and ``doc/datasheets/atsyn_dfsstc_1.md`` gives its figures with the
runs that made them (1e8f38b). At a 0.0966 ns slew on both pins and 23.4 fF on each output, against the
kit's sg13g2_dfrbpq_1 in the kit's Liberty files:

==========================  ==============  ==============  ==============  ==============
Figure                      ours, typ       kit, typ        ours, slow      kit, slow
==========================  ==============  ==============  ==============  ==============
CLK to Q rise (ps)          237.4           259.6           362.9           387.9
CLK to Q fall (ps)          251.7           246.8           391.0           374.9
setup, D rise (ps)          354.8           126.1           542.0           207.0
setup, D fall (ps)          408.3           120.7           656.2           187.1
hold, D rise (ps)           125.0           -71.6           136.3           -114.3
hold, D fall (ps)           57.9            -42.8           108.2           -57.9
D capacitance (fF)          3.90            1.42            3.84            1.35
CLK capacitance (fF)        5.01            2.77            4.82            2.59
area (um2)                  47.17           48.99           47.17           48.99
==========================  ==============  ==============  ==============  ==============

Setup and hold are interpolated between the constraint grid's first two slews (0.0186 and 0.51636 ns), and
each of our table points is the passing end of its search, so they err on the long side by up to the
search's bracket (``doc/characterisation.rst``). The kit's cell also has a reset.

The falling Q edge at the slow corner is 391.0 ps on the extracted cell, 32 ps more than the 359.3 ps of the
capture bench on the schematic. With mismatch on top, signoff's 50 samples of the locked row
``dfsstc_clk_to_q_3sigma`` reach 420.6 ps for the mean plus three sigma, past its 400 ps (``signoff/pending``).
The cell with Metal1 pins, at 27 sites, had 416.7 ps nominal and 450.9 ps for that row.

With D steady the clock edges draw under 0.01 fJ from the supply, because only the clock's own gates switch.
With D toggling, the datasheet gives about 20 fJ a clock edge at the typical corner. Part of a store's energy
falls on the falling edge after it, when the master charges back the output that the slave's write coupled
down. With CLK held high and D equal to Q the
master's high output floats. At its DC operating point it sits at 0.81 V on the schematic, with ``cp``, so
the inverter on ``cp`` conducts, and the extracted cell leaks 182.5 nW at the typical corner, against under
0.3 nW with CLK low. The leakage at the slow corner in that state is 2.2 to 2.3 nW. A clock stopped high pays this
current.

Not run
-------

No fast corner is in the configuration, and the minimum pulse widths of CLK are not characterised.
