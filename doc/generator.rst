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
looks for one column order in which both sides run as Euler trails with the same gate sequence. A
column holds a P and an N device with the same gate, or one of them alone. The cost of an order is its
column count plus its breaks, where a break is a side whose next device can't continue the trail. Up to
8 devices a side the least cost is found exactly by dynamic programming, and among the orders that
reach it the one with the shortest total span of the signal nets is kept (at most 20,000 complete
orders are compared). Above 8 devices a side the order is greedy: the cheapest next column, with ties going
to paired columns, then to the fewest breaks that the remaining devices force (from the odd nodes of
each connected part of the side's multigraph), then to columns that touch the nets placed last. Devices wider than their band are folded
into equal fingers first.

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

The width is rounded up to whole 0.48 um sites, and the slack is spread evenly over the gaps. A cell
that does not route at its least width is tried one and two sites wider before it fails.

Routing
-------

``atsyn/route.py`` routes on a grid of Metal1 tracks 2 to 7 and columns at every gate, every diffusion
contact and every Metal2 track (x = 0.48 k). Metal1 runs along tracks and up and down columns, Metal2
only as vertical stubs between Via1 landings. Supply diffusions are strapped straight to their rails
before routing. Every routing element (a wire piece, a via with its landings, a contact with its pad, a
pin landing) carries its real rectangles, and two nets may not hold elements closer than the layer's
spacing rule; this is what keeps a contact on the 0.51 um pitch and a via on the 0.48 um grid apart
where the two grids drift together. Pads and landings come in both turns, and the router takes the
one that leaves no notch in the net's own metal.

Nets are routed one at a time by a least-cost search from the net's tree to its nearest unreached
terminal, then all are ripped up and rerouted with negotiated congestion: a growing price for sharing
and a history cost on contested elements, for at most 60 passes. A cell that still has a conflict
after that fails with the nets in conflict named. Each signal port gets a pin landing on an access
point (x = 0.48 k, y = 0.42 j) inside the cell.

Metal1 wires are 0.21 um wide, the width of a Via1 landing, so that a landing on a wire leaves no step.
After routing, every Metal1 or Metal2 piece under its area rule (M1.d, M2.d) is lengthened along its
own direction one grid step at a time, and the whole cell is checked once more for spacing, notch,
width and area on Metal1 and Metal2 and for contact and via spacing. The kit's deck, run by
``signoff``, is the judge.

Drawing and views
-----------------

The layout source holds the placement, the device shapes (Activ and GatPoly), and each net's Metal1,
Metal2, contacts and vias, in integer nanometres, with the hash of the rule table it was made with. The
macro adds the ties, NWell, pSD and prBoundary from the kit measures, sizes the cuts from the rule
table, and puts every port's Metal1 on Metal1.pin with its label on Metal1.text. The LEF writer reads
the GDS back: the pins are the Metal1.pin shapes under each label, and all other Metal1 and all Metal2
are obstructions. The CDL is written from the subcircuit with a ``.PININFO`` line.

Planted cases
-------------

``make cases`` builds two cells from ``tests/cases`` and runs signoff's DRC and LVS on them
(``signoff/cases.toml``). ``atsyn_case_chain16`` is sixteen inverters in a chain, whose outputs must
cross the channel on Metal2 beside their contact straps. ``atsyn_case_hop`` is an inverter whose
input is pre-routed (``--preroute``) from its gate on track 4 through one Metal2 pitch to a pin on
track 3, so that a lone landing and a one-pitch stub have to be grown to their area rules.
``tests/cases/misses.txt`` lists where a case falls short of its intent.
