Characterisation
================

``atsyn char`` characterises every cell of a corner from the netlist that ``signoff extract`` writes
with wire resistance and capacitance (``parasitics = "rc"`` in ``signoff/atsyn.toml``), so that the
tables describe the very netlist that signoff simulates again. The slew and load indices are read from
the kit's own Liberty file for the same corner (its one 7 by 7 delay template), the delay thresholds
are at 50 % of the swing, the slew thresholds at 20 % and 80 %, and the input is a straight ramp. The
cell's logic function comes from ``cells/functions.toml``, never from the transistors, so that the
logic check can still catch a netlist that does something else.

``make lib`` runs one ``atsyn char`` a corner, then writes the Verilog models and the datasheets from
the Liberty files in ``build/``. ``make lib-views`` copies them to ``lib/``, ``verilog/`` and
``doc/datasheets/``.

Decks
-----

A delay table row is one deck: one input pin, one state of the other inputs, one slew, and seven
copies of the cell, one for each load. All copies are driven by the same ramp through a probe source
each, and each copy has a supply source of its own, so that its input charge and supply current can be
read alone. The input rises and then falls in the same transient, so both output edges come from one
run. Only side states in which the pin moves an output get a deck.

Each edge has a window that ends at the opposite edge. It lasts the ramp plus 1 ns plus 50 ns a pF of
the heaviest load (16 ns at 0.3 pF). At the end of every window each output must be within 0.1 % of
its rail, and its half-swing crossing must lie inside the window. A cell that is too slow for this
stops with its deck named, instead of giving short energies.

A last deck holds one copy in every input state at rest. It gives the leakage, and it checks that every
output sits within 10 % of the rail that the function names, so that an extracted netlist that does
not do its function stops the cell before any table is read.

The time step is left to ngspice's error control with ``trtol=0.15`` and a 50 ps largest step. On the
XOR2's fastest row this kept delays and slews within 0.1 ps of a run with 1 ps steps, in a twentieth of
the time.

Figures
-------

=====================  ===================================================================================
Figure                 How it is taken
=====================  ===================================================================================
Delay, slew            Input half swing to output half swing; output 20 % to 80 %. At every table point the
                       largest over the side states is kept, delay and slew each.
Internal energy        The copy's supply energy over the edge's window, less leakage over the window (the mean
                       of the resting currents before and after), less C V2 when the output rises. Outputs
                       that move on one edge share it equally. The largest over the side states is kept.
Pin capacitance        Charge over swing from the probe of the lightest load's copy at the fastest slew, each
                       edge averaged over the side states; ``capacitance`` is the mean of rise and fall.
Leakage                Every input state at rest: power from the supply and from the inputs held high, since
                       gate leakage from a driving input is dissipated in the cell. ``cell_leakage_power`` is
                       the mean over the states.
=====================  ===================================================================================

Energy and leakage follow these definitions, which signoff accepts within a factor of 1.35 only, so
our tests hold them closer. For the XOR2 on its schematic, the rise energy at 0.0966 ns and 23.4 fF
plus C V2 came within 2 % of a hand figure (C V2 of the load plus V times the charge that the cell took
for itself, simulated apart). Pin capacitance came within 8 % of a second figure from the time constant
of the pin behind 100 kOhm, and leakage within 5 % of a DC operating point.

Clocked cells
-------------

A clocked cell names its state in ``cells/functions.toml``: the state's name, the clock pin, the edge that
loads it and the next state, and its outputs are functions of the state. For the SSTC flip-flop:

.. code-block:: toml

   [atsyn_dfsstc_1]
   Q = "IQ"
   QN = "!IQ"

   [atsyn_dfsstc_1.state]
   name = "IQ"
   clock = "CLK"
   edge = "rise"
   next = "D"

The Liberty writer turns this into an ``ff (IQ, IQN)`` group with ``clocked_on`` and ``next_state``, and the
Verilog writer into a register loaded in an ``always`` block. The characteriser takes clocked cells with one
data pin and no other input, and stops with that said for any other.

A clock row is one deck, one clock slew on both CLK and D, and seven copies of the cell, one for each load,
driven by the same two sources. The cell first loads 0, then the clock goes through a cycle that stores
nothing new and D rises with CLK low. The next rising edge stores 1, the clock goes through a quiet cycle
again, D falls with CLK low and the next edge stores 0. Last, after a quiet cycle, D rises while CLK is high,
CLK falls, the cell stores 1, D falls while CLK is high and CLK falls. Every edge has a window of its own,
the ramp plus 1 ns, and an edge that can move an output gets another 50 ns a pF of the heaviest load.
Clock-to-output delays and slews come from the two stores, with the same settling and window checks as the
combinational rows.

The quiet cycles are there because the slave's write couples the master's floating high output down by
about 0.3 V, and the next falling clock edge charges it back (2.2 fJ at the typical corner). That charge
belongs to the store, so the store's energy takes in the falling edge after it, less that edge's energy
with the data held, and the held clock edges are taken only after a cycle that stored nothing.

The deck at rest loads each stored level with one clock edge, then sets D and CLK to each of their four
states, eight copies in all, and holds them for 2 ms. The outputs must still show the stored state at the end.
ngspice then writes its node voltages (``wrnodev``), and a second deck finds every state's DC operating point
from them (``.nodeset``), which gives the leakage. The hold matters for the SSTC flip-flop, because with CLK
held high its master's high output floats and takes up to a millisecond to settle. Seeded from the node
voltages 9 ns into the transient, the operating point of the state with CLK high, D low and Q low found a state
with Q and QN both at 0.13 V and 28 uA from the supply, which a 2 ms transient of the same cell never reaches.

Setup and hold
~~~~~~~~~~~~~~

Setup and hold are searched on the kit's 4 by 4 constraint grid, which ``atsyn char`` reads from the kit's
Liberty file (data pin slew by clock slew, 0.0186 to 2.5074 ns on both). The limit is the data time at which
clock-to-output has grown by 10 % over a reference run whose data edge lies 2 ns further out than the passing
end of the bracket below. Setup counts the data edge's half-swing crossing before the clock's, and hold after
it, so in both a larger time passes. Both outputs carry 1 fF, the lightest load of the delay tables, and the
slower of the two decides. For setup the light load asks for the longest times, because the push-out of the
master's late decision stays about the same in picoseconds while the output's own delay grows with its load.
On the extracted flip-flop at the slow corner, setup of a falling D at the fastest slews is 19 ps longer with
1 fF than with 23.4 fF (380.4 against 361.2 ps in the decks of ``atsyn bisect``). Hold grows with the load at
the fastest slews, so a hold table is the limit at 1 fF and no bound for heavier loads.

Every test of a point follows a clock edge that loads the opposite level. That edge rewrites the level already
stored, which is the harder case: a store writes the slave, whose falling ``sn`` couples the master's floating
high output down, and a master output that starts lower is the quicker to pull down. Setup is tested after two
data histories, and a step passes for a data edge only when both pass, so the worse one sets the point.

- The data edge comes in the idle phase, half a period after the idle (falling) clock edge.
- The data edge comes together with the idle clock edge, which moves with it, so that the clock rises again
  after the setup time. This is the history of a 50 % duty cycle whose half period is the setup time, and it is
  the one in which the master's released output is left undriven while the falling clock couples into it.
  Where the setup time is shorter than the clock's ramp, the idle edge ends 10 ps before the active edge starts.

Hold is tested after the first history only.

Each point is one ngspice process. Its deck holds one copy of the cell, a clock with a load edge and a test edge
for each data edge and history, and a control block that runs the reference and then the steps. Between runs it moves the data edges with ``alterparam`` and ``reset``, judges each run itself and
prints every run, and ``atsyn char`` reads the bracket back from those lines. A test passes when each output
starts within 10 % of its old rail, crosses half swing before the next idle clock edge, ends within 10 % of the
new rail and has grown by at most 10 %. A measure that fails because an output never switches makes a failing
test, not an error.

The bracket's passing end has the data edge end 1 ns before the clock edge starts (setup) or start 1 ns after
it ends (hold), and its failing end has the two edges abut (setup) or the data edge end 1 ns before the clock
edge starts (hold). The ends are not run, because the steps must show both sides: a reference run that fails,
no step that passes or no step that fails is an error that names the point and the data edge. Each step
halves the bracket of each data edge until it is at most 1 ps wide, or 2 % of its passing end where that is
wider. The count of steps is fixed from the first bracket, ceil(log2(W0 / 1 ps)), which is 11 at the fastest
setup point and 14 at the slowest hold point, so every bracket reaches that width. The table holds each
point's passing end, a time at which the cell was seen to pass, at most one bracket above the limit.

The searches use gear with ``reltol=1e-4`` and leave the time step to ngspice's error control, up to 2 ns
between edges, which gave the same table points as 0.5 ns at four points of the flip-flop. Looser settings
stopped runs of the flip-flop with "timestep too small" (gear with ``reltol=1e-3`` at a slow-slew setup
point, the trapezoidal method with ``3e-4`` at a hold point). The trapezoidal method with ``1e-4`` was a
quarter to a third faster, but it moved table points by up to 2.3 %, some of them to the short side.
ngspice's KLU solver ran past 5 minutes on a clock row that takes 15 s without it, so it is not used.

``make constraint-check`` (``atsyn bisect``) holds three points of each table at each corner (setup at the
fastest slews, hold at the fastest slews and hold with a 2.5074 ns data slew) to a bisection to 1 ps by the
same rule, in decks written apart from the search and run with gear and ``reltol=1e-4``. It takes setup
after both histories, the one with the idle edge after a load edge that rewrites the stored level and after
one that writes it anew, and hold after a load that rewrites. It keeps the worst and fails when a table
point lies more than 5 % or 2 ps from it. The two loads gave the same limit within 1 ps for hold at four
points of the flip-flop's tables (typ and slow, both data edges), and for setup in the idle phase at the
slow corner's fastest point, on the landed cell and on this one.

Figures of a clocked cell
~~~~~~~~~~~~~~~~~~~~~~~~~

==========================  =============================================================================
Figure                      How it is taken
==========================  =============================================================================
Clock-to-output             CLK half swing to output half swing, from the two stores of each clock row;
                            ``timing_type : rising_edge``, ``timing_sense : non_unate``.
Store energy                The supply energy of the store's window and of the falling edge after it, less
                            that edge's held energy, leakage and C V2 of the rising output's load. Q and QN
                            share it equally in their ``internal_power`` from CLK.
Held clock energy           CLK rising and falling after a cycle that stored nothing, in CLK's
                            ``internal_power`` groups ``when : "D&Q"`` and ``"!D&!Q"``.
Release energy              CLK falling after D changed while CLK was high, when the master takes the new
                            level: ``when : "D&!Q"`` and ``"!D&Q"``, falling edge only.
Data energy                 D rising and falling, ``when : "!CLK"`` (master transparent) and ``"CLK"``.
Pin capacitance             Charge over swing at the fastest slew and lightest load, the mean over every
                            edge of the pin in the clock row.
Leakage                     Each of the eight states of D, CLK and Q at its DC operating point, power from
                            the supply and from the inputs held high.
==========================  =============================================================================

With these groups a timing tool adds up a cycle as follows. An edge that stores a new level costs the two
output tables, an edge with the data steady costs the held group, a D edge costs its own group, and the
falling edge after a D change in the high phase costs the release group. The datasheet gives two figures
per clock edge at 0.0966 ns and 23.4 fF. With D held it is the mean of the held groups' rise and fall, which
on the SSTC flip-flop rounds to 0.00 fJ, since only the clock's own gates switch. With D toggling, D changes
once a cycle while CLK is low, and two cycles (both D edges, both stores and four clock edges) are divided by
four edges.

The groups leave out one current. When D changes while CLK is high, as it does just after the rising edge
behind another flip-flop, the master clamps and the inverter on ``cp`` draws a current for the rest of the
high phase, which the release group's window ends too early to take and which grows with the time CLK stays
high. Two clock cycles of the extracted flip-flop with a 4 ns period (the two-cycle deck of the clocked
characteriser's tests, run apart at 5e61160, less 2 C V2 of the loads) took the following an edge, against the
sums of the Liberty groups. The datasheet gives no row for D changing while CLK is high for that reason.

==============================  ===================  ===================
D                               typ_1p20V_25C (fJ)   slow_1p08V_125C (fJ)
==============================  ===================  ===================
held                            under 0.01           under 0.01
changing while CLK is low       23.73 (groups 23.15) 19.11 (groups 18.32)
changing just after the edge    27.43 (groups 25.37) 21.33 (groups 19.13)
==============================  ===================  ===================

A test holds the same sums on the schematic within 10 % (15 % or 0.1 fJ held).

Runs
----

Decks run in a pool of as many workers as ``nproc`` gives, each ngspice with one thread in a folder of
its own under ``build/char/CORNER/CELL/``. Results are read in the order of the decks. A deck that
errors, or misses a measure, stops the run with the cell, corner and deck named.

==============  ============================================  ============
Cell            Jobs a corner                                 Both corners
==============  ============================================  ============
atsyn_xor2_1    2 pins x 2 states x 7 + 1                     58
atsyn_maj3_1    3 pins x 2 states x 7 + 1                     86
atsyn_fa_1      3 pins x 4 states x 7 + 1                     170
atsyn_dfsstc_1  1 at rest + 7 clock rows + 2 x 16 searches    80
==============  ============================================  ============

The deck at rest of a clocked cell runs its operating point as a second ngspice run in the same job. A
constraint point's search is one job and the longest kind, so the searches start right after the decks at
rest. On two cores (``taskset -c 2,3``), in the clean run of ``.ci/run`` at 750bf4f in the CI times report,
characterisation took 849 s: extraction, then 437 s for the typical corner's 197 jobs and 406 s for the slow
corner's.

Views
-----

The Verilog model of each cell holds its function and a specify block with the rise and fall delay of
every arc, read from the typical Liberty file at a 0.0966 ns slew and a 0.0234 pF load. Both are
points of the kit's indices, so no interpolation is needed, and the model says so. Delays are written
to 1 ps, and the file carries no run stamp, so that the rebuilt model equals the committed one.

A clocked cell's model holds its state in a register loaded by an ``always`` block on the clock edge, and its
outputs are assigned from it. The clock-to-output paths are edge-sensitive, such as ``(posedge CLK => (Q +:
D))``, and each data edge has a ``$setuphold`` whose setup and hold are read at a 0.0966 ns slew on both pins.
That slew is not a point of the constraint grid, so these two are interpolated in the tables.

The Liberty file names its run (the command and the commit) in its ``comment``, which signoff's rebuilt
comparison leaves out. The datasheet reads both Liberty files and labels every column with the run that
made it.
