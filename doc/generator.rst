The cell generator
==================

A cell starts as a sized subcircuit in ``cells/NAME.sp`` and ends as ``build/gds/NAME.gds`` with its
LEF and CDL. ``atsyn layout`` places and routes it and writes the layout source
``build/layout/NAME.json``; ``atsyn draw`` runs ``klayout/draw_cell.rb`` under ``klayout -b`` on that
source; ``atsyn lef`` reads the GDS back. Every number below is derived at run time from the rule table
(``rules/sg13g2_rules.json``, read from the kit's DRC decks), the kit measures
(``template/kit_measures.json``, measured on the kit's GDS) and the row template
(``template/sg13g2_9t.json``). None is typed into the code.

The row
-------

The cell is 3.78 um high with Metal1 rails centred on y = 0 and y = 3.78, as in sg13g2_stdcell. The
diffusion bands follow from the kit's ties, NWell and pSD and the spacing rules to them:

=========  ==============  ==============================================================
Band       y (um)          Set by
=========  ==============  ==============================================================
N devices  0.48 to 1.44    pSD.j from the substrate tie's pSD; NW.d to the NWell edge
P devices  2.06 to 3.30    NW.c inside the NWell edge; pSD.i inside the top of the pSD
=========  ==============  ==============================================================

Metal1 tracks sit at y = 0.42 j. A diffusion contact is placed on a track so that the router can reach
it along the track: N devices are contacted on track 2 (and track 3 when wide enough), P devices on
track 7 (and track 6). A device's Activ grows from its contact row towards the channel and is pinned at
the band edge when it is wider, so two neighbouring devices of different widths always nest, and the
step in the shared diffusion stays Gat.d away from the narrower gate. Gates are contacted on track 4
in the channel, the one track whose contact keeps Cnt.e to both bands.

Placement
---------

``atsyn/place.py`` builds the P and N diffusion multigraphs (nets are nodes, devices are edges) and
looks for column orders in which both sides run as Euler trails. Devices wider than their band are
folded into equal fingers first. A column holds a P and an N device with the same gate, one of them
alone, or a P and an N device with different gates in a split column. The cost of an order is its
column count plus its breaks, where a break is a side whose next device can't continue the trail, and a
split column costs half a column more than a paired one.

In a split column the poly is cut in the channel and each half ends just past its device. Each half is
contacted where its pad keeps Gat.d and its cut Cnt.e from the Activ actually placed there, and the two
poly pads must be Gat.b apart, so P bottom minus N top must be at least 0.92 um (a 0.42 um N device
under a 0.64 um P device leaves 1.34 um). A half's contact may sit off its track, and a Metal1 stub joins
it to the track. The placer offers a split only to devices whose gates have no unused partner on the
other side. When two such devices leave too little room, the layout report gives the reason as a note,
for example ``MP0 (845 nm) and MN0 (640 nm) leave 915 nm between their Activ, 920 nm needed``.

A split column saves half a column, but its two contacts fill the channel. A horizontal wire on a row must
stay 0.365 um (the pad's narrow half, M1.b and the wire's half) from the centre of each pad, so with the
halves contacted at their lowest and highest (1.33 and 2.37 um over 0.42 um N and 0.50 um P devices) only
row 4.5 passes the column, where a paired gate contacted on track 4 leaves tracks 3, 5 and 6 open. Three
split columns side by side in the SSTC flip-flop's master latch left its nets crowded on every candidate.
A cell that may split is therefore searched twice, with split columns and without, and each family keeps
its own candidates.

Up to 8 devices a side the least cost is found exactly by dynamic programming. A larger cell is first
cut into stages, the groups of devices joined through diffusion nets other than the supplies (the mirror
full adder has four: carry, sum and two inverters). Each stage is searched exactly, and the 16 best of
its cheapest orders are kept together with their mirror images. Past 6 devices a side, a device whose
gate still has a partner on the other side is not placed alone, which keeps a mirror stage to a second of
search. Two beam searches, 48 wide, then put the stages in sequence, one with the fewest breaks first and
one with the least channel density first, and the greedy order of the whole cell is added.

A beam grows its sequences from the left and compares them before the large stages are in, so small
stages tend to go first. An output inverter can then end up at the far end from the latch that drives it,
and its input crosses every stage between. The 8 best sequences of each beam are therefore improved by
moving whole stages. Each move takes one stage out and puts it back where the beam's own measure drops
most, turned round or not, and at most 12 moves are made. In the SSTC flip-flop this puts both output
inverters beside the slave latch, and its best orders without split columns cross four nets at one cut
instead of six. Both the sequences from the beam and the improved ones are kept.

The placer returns at most 24 candidates with split columns and 24 without, ranked together by width, then
by channel density, then by breaks and wire span, and a mirror image counts once. Channel density is the
most signal nets that must cross one cut between neighbouring terminals. An internal diffusion that is not
contacted needs no wire and is not counted. There are six Metal1 tracks, so for example the mirror full
adder's best orders cross five nets at one cut, and the SSTC flip-flop's six with split columns and four
without.

Two neighbouring devices of a side share a diffusion exactly where their facing nets agree, and the
placer keeps no second check of it, because that check is LVS's. A shared diffusion is contacted unless
its net is internal and reaches only those two devices.

Gate columns are then compacted left to right on a 10 nm grid:

====================================  =======  ==========================================
Between two gates                     Pitch    From
====================================  =======  ==========================================
shared, contacted                     0.51 um  L + 2 Cnt.f + Cnt.a
shared, not contacted                 0.48 um  the poly contact pads, Cnt.a + 2 Cnt.d + Gat.b
broken diffusion                      1.02 um  L + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b
====================================  =======  ==========================================

The width is rounded up to whole 0.48 um sites. The slack, from that rounding and from any sites added
by the search, goes first to P-to-N joins: a net contacted on its P and its N diffusion between the same
two columns (or at the same run end), which one vertical Metal1 wire through the channel can join. At
the contacted pitch that wire comes within M1.b of the gate pads on either side. Each side must grow by
the pad's narrow half plus M1.b plus the wire's half, less the distance from the gate to the contact,
which is 0.08 + 0.18 + 0.08 - 0.255 = 0.085 um with today's rules (``Row.join_growth``). A shared
diffusion's gap grows on both sides, and a run end is drawn longer so that its contact moves out. The
wire also walls off every Metal1 track between its two contacts, so a join takes slack only where the
tracks left at its cut are at least the signal nets that cross there, most spare tracks first
(``place.joins`` and ``place.allot``). In the full adder the S and CO output joins at the run ends
qualify, and the ``con`` join in the middle does not, because A, B and CI cross there. The rest of the
slack is spread evenly over the gaps. The layout report names the joins that took slack.

Routing
-------

``atsyn/route/`` decides the routing of one placement exactly, with OR-Tools CP-SAT. It is split by
concern: ``resources.py`` lists the elements, ``model.py`` builds the CP-SAT model, ``solve.py`` runs it
and turns faults in the drawn shapes into cuts, and ``finish.py`` collects and checks the shapes.

An element is a Metal1 wire piece between two neighbouring grid nodes, a Metal2 piece between two
neighbouring Metal2 nodes, a Via1 with its landing and pad, a diffusion or gate contact with its pads, a
pin landing, or a poly strip across the channel between two neighbouring gates of one net. Grid nodes lie
on the Metal1 rows at every gate, every diffusion contact and every Metal2 column (x = 0.48 k). The rows
are tracks 2 to 7 and, with the rich resources, the five half-track rows between them (y = 1.05, 1.47,
1.89, 2.31 and 2.73 um). A wire on a half-track row is 0.21 um from the tracks on either side, closer
than M1.b, so it and a wire of another net on a neighbouring track exclude each other where they overlap;
the conflicts below see that from the shapes. Vias and pin landings stay on the tracks. Metal2 runs
vertically between tracks and horizontally along a track, at most two Metal2 pitches in one piece. A gate
may be contacted on every row where its poly pad stays on its own poly line, keeps Cnt.e and Gat.d from
all Activ, and keeps Cnt.f from every place where a diffusion contact may go, and a diffusion on every row
that its narrower device covers with Cnt.c. Track 4 always qualifies for a gate. Track 5 does above P
devices up to 0.77 um wide, row 4.5 above P devices up to 0.98 um, and track 3 below N devices up to
0.35 um, so the full adder's 0.84 um P and 0.55 um N devices give most gates rows 3.5, 4 and 4.5 and each
N diffusion track 2 and row 2.5. The poly pad is drawn only where the router puts the contact, and no gate
takes pads on two neighbouring tracks, whose gap would be a Gat.b notch. Channel poly lies on the rows
where it keeps Gat.d from all Activ and Cnt.f from every diffusion contact. It joins the two gates directly, so a net may reach one gate through the other without Metal1.
The strip covers both gate lines across their width. A strip that stopped at a gate's centre met a line
ending at its row corner to corner, a 92 nm neck that the kit's DRC flagged under Gat.a.

A Metal1 wire is drawn at M1.a (0.16 um) where it runs vertically off the Metal2 grid, so that it can
pass between gate pads, and as wide as a Via1 landing's short side (0.21 um) along the rows and on the
Metal2 grid, where landings sit. With every wire at 0.16 um, a landing on a wire left a 25 nm step, and a
feature of the same net within M1.b of that step is a notch. The majority case then stopped at 9 sites
with only own faults of ``yn`` left, and with the mixed widths it routes at 8. Vertical wires run at
every terminal, at every Metal2 column, and in the middle of every gap that a 0.16 um wire clears. A
gate may also take an offset contact in the gap beside it, led there on a poly strip along a Metal1 row.
The contact sits 0.34 um from the gate's centre, where its Metal1 pad, turned narrow side on, keeps M1.b
from a 0.16 um wire up the gate's own column (``geometry.offset_reach``). Its 0.30 um poly pad must keep
Gat.b from the gate beyond (0.395 um from that gate's centre, ``geometry.offset_room``), so a gap of at
least 0.735 um takes one, and a contacted 0.51 um gap never does. The strip and pad also keep Gat.d from
all Activ and Cnt.f from every place where a diffusion contact may go. A split half is led the same way,
from its device's end along a row. A cell may also hang its P devices one track lower, from track 6 (up to
0.61 um; a wider one sits at the band's lower edge), which opens a poly lane above them: Gat.a tall, Gat.d
under the well tie's Activ, over every column whose poly ends Gat.b below it. Each P gate under the lane
may rise into it, and lane pieces join neighbouring columns, so a gate net can cross other columns on poly
as the kit's flip-flops do. The placer offers candidates of both hangings, the home hanging first, and the
layout report says which one routed. Horizontal Metal2 runs along the tracks for any length, at twice its
length in cost, since every Metal2 shape obstructs the block router. The report gives the longest
horizontal piece in pitches and the Metal2 area as a share of the cell, against goals of at most 4
pitches and 10 %.
Pads and landings come in both turns. Every element carries the rectangles that the macro will draw, so
what the solver checks is what is drawn, and nothing grows after the solve. A one-pitch Metal2 stub with
its two pads is 5 nm short of M2.d at each end, so every stub is drawn that much longer. Metal1 stays
M1.b / 2 inside the cell's sides and Metal2 M2.b / 2, so that any neighbour can abut.

The model has a Boolean for each net and each element it may use. A net may use elements up to 0.96 um
beyond its outermost terminals, which keeps a wide cell's model small, so a proof that a cell has no
routing holds within these windows. Each net is one connected tree over its terminal groups and its pin
landing: a flow leaves the net's first terminal and one unit reaches each other terminal, and every
element that the net holds must carry flow. A dead-end stub carries one unit each way, and so can a loop
of elements apart from the tree, so after each solve a piece that does not reach the net's first terminal
comes back as a cut: not all of the piece, or one more element beside it. Two nets may not hold elements whose
shapes on one layer come closer than that layer's spacing rule (M1.b, M2.b), and no net may hold two
contacts or vias closer than Cnt.b or V1.b. A contact pad or a via landing alone is under M1.d, so each
needs a wire of its net at the same node. The objective is wire length, with vertical Metal1 at 1.5 times
and Metal2 at twice its length, 600 nm for a via and 50 nm for a contact.

Each signal port gets one pin: a Via1 on a Metal1 landing on a track row at x = 0.48 k, and a Metal2
stripe of 0.21 by 0.77 um over it, upwards, downwards or centred. The block router reaches the stripe with
a Via2 from a Metal3 track, and no cell of ours draws Metal3, so every access point is clear of the cell
and of the seven offsets between our 0.48 um sites and the block's 0.42 um Metal2 tracks. The stripe is as
wide as the Metal2 end of Via2_YX and as long as the block's Metal3 pitch (0.48 um in the platform's
``make_tracks.tcl``, 0.42 um in the kit's LEF) plus that end's length twice (2 x 0.145 um), so a Metal3
track crosses it with room for the via in every row. Other nets' Metal2 keeps M2.b from the stripe; the
pin's own net's Metal2 may overlap it and join it, but not come closer than M2.b without touching.

No Metal2 of a cell comes within 0.355 um of its top or bottom edge: the block's power grid drops Via1
arrays onto the rails, whose Metal2 reaches a Via1 pad's end (V1.a / 2 + M2.c1 = 0.145 um) into the cell,
and the cell keeps M2.b from it. Before that keep, the first registered block broke M2.b 13 times where
stripes of the flip-flop met those arrays (design review B4).

Before the solver searches, ``negotiate.py`` tries a negotiated-congestion routing (PathFinder) over the
same elements. Each net is grown from its first terminal group by Dijkstra (``scipy.sparse.csgraph``, on a
graph built once a net, with its weights refreshed as numpy arrays) to the nearest group not yet
reached. Nets may at first hold the same element or elements that clash under the spacing pairs, and every
pass makes the clashing elements dearer and routes all nets again, in a fixed order and for at most 100
passes, or until 30 passes go by without fewer clashes than the best so far. A missing wire under a pad, a whole Metal2 run and an own fault that no added wire mends make the
elements involved dearer for that net. Own faults are looked for only on a net that stands clear of crowding, because a crowded net will be
routed again. When no clash or fault is left, the routing is checked directly against every constraint of
the model (``finish.broken``: elements usable by their net, no element or conflicting pair held by two
nets, a wire beside every pad, one tree a net and one landing a pin) and against the drawn shapes, and
then stands without the model. When a few nets are left
crowded, the solver reroutes them and every net within 1 um of them, with the others held, for at most
2,000 conflicts a round. Otherwise the negotiated routing goes in as a hint to the search below. A failed
negotiation proves nothing, so only the search may call a cell unroutable. Building the CP-SAT model
takes about a second for a small cell, more than most negotiations, so it is built only when a try
reaches the solver or its check.

The solver runs with one worker, a fixed seed and a count of conflicts, never a time limit, and without
its LP relaxation, which made a conflict five times dearer on the full adder case. Each round
asks for any routing; the answer is a routing, a proof that there is none, or undecided when the cell's
budget is spent. The routing's shapes are then checked within each net for notches under M1.b or M2.b and
pieces under M1.d or M2.d. Each such fault comes back as a cut: not all of the elements that make it
without one of the unused elements that touch it. A clean routing is shortened for at most 200 more
conflicts. A layout that finds no routing fails and prints each try with its result. Undecided is never
taken as routed.

Search
------

``atsyn/search.py`` decides which widths and candidates are tried. Every cell and case has a goal width in
``cells/goals.toml``: the width of the nearest kit cell, read from the kit's LEF, or a stated number of
sites with its reason. A cell with no goal, or a garbled entry, is an error that names it. The search
starts at the goal (or at the least width, when that is wider), where the cell has the most room, and
negotiates every candidate there, up to 8. At each width the candidates that fit are tried with the fewest
split columns first, then the least channel density, and only then by rank, because the saving of the
narrowest order is of no use where the width leaves room. From a routing it walks down a site at a time,
negotiating again. Routability is not monotonic in width, so one width with no routing does not end the
walk, but two in a row do. When nothing routes at the goal, the search goes up to 4 sites past it. The
solver comes last, just below the narrowest routing (or at the widest width when nothing routed), on the
tries that negotiation left, those with the fewest nets in trouble first.

The search is bounded by counts. A cell has 2,000 negotiation passes and 400 solver conflicts. Each
width may spend at most 500 passes and 200 conflicts, and building a try's grid is charged 15 passes and
building its model 50 conflicts, so one hard width can't starve the next. A width that was never tried is
reported as not tried, and one whose share ran out before every candidate says how many were left. A cell
that routes only past its goal is built at that width and stands on an open list with its width.

``build/layout/NAME.txt`` is the layout report: the goal and the width reached, the processor time of the
whole step, the passes and conflicts used, the Metal2 figures, the joins that took slack, each missed goal,
any placer notes, each width from the least with what became of it, and each try with its result.
``build/layout/NAME.figures`` holds the same figures for ``atsyn report``, which ``make test`` runs to check
that every missed goal stands on ``signoff/pending`` (``layout:CELL:ITEM``) or in
``tests/cases/misses.txt``, and which ``make cells-report`` runs to write ``reports/cells.md``. Pre-routes (``--preroute``) name
elements that a net must hold, as a path of ``[layer, x, y]`` points. A pre-routed pin whose stripe has
another net's Metal2 within M2.b, or its own net's at a gap under M2.b, is refused.

``make bench-layout`` lays out every cell and case alone on one core and prints the head of each report.
Its output with signal pins on Metal2 stripes:

.. include:: bench_layout.txt
   :literal:

Drawing and views
-----------------

The layout source holds the placement, the device shapes (Activ and GatPoly), and each net's Metal1,
Metal2, contacts and vias, in integer nanometres, with the hash of the rule table it was made with. The
macro adds the ties, NWell, pSD and prBoundary from the kit measures, sizes the cuts from the rule
table, and puts every port's Metal1 on Metal1.pin with its label on Metal1.text, as the kit's cells have
them, and each signal's stripe on Metal2.pin with its label on Metal2.text. The LEF writer reads the GDS
back: a supply's pin is its Metal1.pin shapes, a signal's the whole Metal2 piece of its net that holds its
stripe, and all other Metal1 and Metal2 are obstructions, the signals' Metal1 too, so that the block router
reaches a signal only through its stripe. The CDL is written from the subcircuit with a ``.PININFO`` line.

Template QA
-----------

``atsyn qa`` runs ``klayout/cell_qa.drc`` under ``klayout -b`` on each drawn library cell, and ``make``
fails on any miss. The deck reads the kit measures, the row template and the rule table, and checks the
prBoundary at the origin, the 3.78 um height and a width of whole sites, the rails, the substrate and
well ties with their contacts, and the NWell and pSD edges against the kit's figures. Each signal pin
must hold the block flow's default Via1 landing on a track row, wholly inside the pin, with that via's
Metal2 pad M2.b clear of every Metal2 in the cell but the piece of the pin's own stripe. Each Metal2.pin
stripe must be one box of at least 0.21 by 0.77 um, under a Metal2.text label of a signal that has a
Metal1 pin, with no other Metal2 within M2.b (``pin_stripe``). The deck writes ``build/qa/NAME/qa.json``,
with every miss and the landing that it found on each pin. ``tests/test_cell_qa.py`` runs it on four kit cells,
where it must pass, and on the planted cases in ``tests/cases/qa``, where each must fail on its own rule.

Planted cases
-------------

``make cases`` builds the cells of ``tests/cases`` and runs signoff's DRC and LVS on them
(``signoff/cases.toml``). ``tests/cases/README`` gives each case's purpose and width goal, and
``tests/cases/misses.txt`` lists where a case falls short. A case that does not route is built no
further, must stand in that list, and its DRC and LVS rows stand on ``signoff/pending``.
