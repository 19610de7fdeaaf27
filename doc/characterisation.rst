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

Runs
----

Decks run in a pool of as many workers as ``nproc`` gives, each ngspice with one thread in a folder of
its own under ``build/char/CORNER/CELL/``. Results are read in the order of the decks. A deck that
errors, or misses a measure, stops the run with the cell, corner and deck named.

==============  ==========================  ============
Cell            Decks a corner              Both corners
==============  ==========================  ============
atsyn_xor2_1    2 pins x 2 states x 7 + 1   58
atsyn_maj3_1    3 pins x 2 states x 7 + 1   86
==============  ==========================  ============

On two cores the two cells took 61 to 72 s at the typical corner and 60 to 88 s at the slow corner
over three runs, so ``make lib`` takes 2 to 3 minutes on top of extraction. A full adder with two
outputs needs 3 pins x 4 states x 7 + 1 = 85 decks a corner.

Views
-----

The Verilog model of each cell holds its function and a specify block with the rise and fall delay of
every arc, read from the typical Liberty file at a 0.0966 ns slew and a 0.0234 pF load. Both are
points of the kit's indices, so no interpolation is needed, and the model says so. Delays are written
to 1 ps, and the file carries no run stamp, so that the rebuilt model equals the committed one.

The Liberty file names its run (the command and the commit) in its ``comment``, which signoff's rebuilt
comparison leaves out. The datasheet reads both Liberty files and labels every column with the run that
made it.
