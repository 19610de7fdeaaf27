Design review
=============

Each row below is a fault found in the plan before design work, shown with a failing case, with the
fix that the plan took and the test or run that now covers it. Where the part is not built yet, the row
names the part and the case stands on ``signoff/pending``. Rows P1 to P5 came from a second pass over
the plan; they concern the flip-flops, of which only the SSTC flip-flop exists so far, as a schematic.
Rows R1 to R7 came from the review of the router change, and R8 and R9 are faults of our own code found
while adding candidate placements and negotiation. Rows F1 to F4 are faults of the built flip-flop, its
constraint tables and its documents.

Before design work
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The placer checked its own diffusion shares, so a planted wrong share stopped the build before
       any GDS existed, and a fault whose build fails is not caught.
     - high
     - The placer shares a diffusion exactly where the facing nets of two neighbouring devices agree
       and keeps no check of its own. The planted fault changes only that step.
     - ``signoff run``, faults item ``wrong_diffusion_share``, caught by lvs.
   * - 2
     - Gat.c, Cnt.f, M1.c1, M1.d, Mn.d, V1.c1, Act.d, Gat.e, NW.c and pSD.c are checked only by the
       extra-rules deck, with numbers typed into the checks, so a table read from the rule JSON alone
       could drift from what signoff enforces.
     - high
     - ``atsyn rules`` records for each rule its JSON line and the deck line that outputs the check,
       and fails when no deck line checks it or when the numbers differ.
     - ``tests/test_rules.py``: copies of the deck with the Gat.c check removed and with its number
       changed both fail naming Gat.c; a fresh table equals the committed one.
   * - 3
     - Pin access points at x = 0.24 + 0.48 k miss most kit pins, so a QA deck on that grid would fail
       on the kit's own cells.
     - medium
     - Superseded by R1 and R7: a pin holds the block flow's default Via1 landing on a track row, with
       its Metal2 pad M2.b clear of every Metal2 in the cell.
     - ``klayout/cell_qa.drc`` runs on every library cell in ``make``. ``tests/test_cell_qa.py``: it
       passes on sg13g2_inv_1, sg13g2_nand2_1, sg13g2_xor2_1 and sg13g2_dfrbpq_1 and fails on the
       planted cases in ``tests/cases/qa``.
   * - 4
     - Contacts on the 0.51 um contacted pitch and Via1 sites on the 0.48 um grid drift together, so
       two grid nodes can hold shorting shapes.
     - high
     - The router keeps occupancy as real shapes: every element carries its rectangles, and two nets
       may not hold elements closer than the layer's spacing.
     - ``tests/cases/atsyn_case_chain16.sp``, sixteen inverters whose outputs cross the channel on
       Metal2 beside their straps, clean in ``make cases`` (drc and lvs).
   * - 5
     - The grid keeps width and spacing but not area: a lone Via1 landing is 0.061 um2 against M1.d
       (0.09 um2), and a one-pitch Metal2 stub is 0.142 um2 against M2.d (0.144 um2).
     - high
     - The area rules are in the table, and the router lengthens every piece under its rule along
       its own direction.
     - ``tests/cases/atsyn_case_hop.sp`` with its pre-route: a gate net that hops from track 4 to
       track 3 on one Metal2 pitch to a one-contact pin, clean in ``make cases``.
   * - 6
     - The carry and XOR flip-flops and the CVSL latch take complementary inputs; without ``legal``
       the logic check drives A = AN = 1.
     - high
     - ``legal`` on each such cell, and the characteriser switches each pair together.
     - Not built yet (``cell:atsyn_dfmaj_1``, ``cell:atsyn_dfxor_1``, ``cell:atsyn_latcvsl_1``).
   * - 7
     - Characterisation by one ngspice run a point needs about 16,000 runs, 80 minutes on 2 cores.
     - high
     - Batched decks, both edges a transient, pairs searched once, and each constraint point's whole search in
       one process.
     - ``atsyn char`` runs a table row as one deck and both edges in one transient, and each point of a
       constraint table as one ngspice process that runs its whole search (Characterisation, Setup and
       hold); stage times on 2 cores in the CI times report.
   * - 8
     - The budget summed to 21 to 33 minutes on 8 cores, 42 to 132 minutes on the 2-core runner.
     - medium
     - Budgets are stated for 2 cores and measured per stage.
     - ``make test`` prints each stage's wall time; ``reports/ci_times.md`` holds the times on 2 cores.
   * - 9
     - A setup step or Monte Carlo sample whose latch never flips has no clock-to-Q, and the plan
       stopped the cell on any failed measure.
     - high
     - A step that never switches is a failing step, capture is read from voltages at fixed times,
       and the clock-to-Q measures are in ``may_fail``.
     - ``benches/capture_dfsstc.sp`` reads capture at fixed times and lists its clock-to-Q measures in
       ``may_fail``. ``tests/test_dfsstc.py``: a stand-in whose Q misses one edge gives captured = 0, and
       the slower-edge figure then has no value. ``tests/test_char_clocked.py``: a search step whose
       outputs never switch moves the failing end and is no error, and a bracket whose late end still
       captures stops with ``deck setup_fail_end`` named, on made-up outcomes and in ngspice. Monte Carlo: ``tests/test_mc.py`` shifts one input device of a
       small clocked latch by 0.8 V in sample 3 of 4; that sample is one miss that names the device, and
       the other three capture.
   * - 10
     - The capture bench printed a flag per edge and two clock-to-Q values, so signoff judged 100 flags
       for 50 samples and mixed the edges.
     - medium
     - One ``captured`` a run, one ``clk_to_q_ps`` (the slower edge), each edge under its own name.
     - ``tests/test_dfsstc.py``: ``signoff sim signoff/atsyn.toml capture_dfsstc --schematic --samples 0``
       prints each figure once at both corners, and a copy of the bench with D tied low prints
       captured = 0. The rows wait for the layout (``atsyn:spec:dfsstc_capture``).
   * - 11
     - signoff's 50 samples use the kit's statistical sections and our driver draws its own, so the
       200 of ``make mc`` were not the rest of CI's 50.
     - medium
     - Both engines are kept and named, and compared at one point.
     - Our driver is built (``atsyn mc``, ``doc/monte_carlo.rst``). The comparison at one point waits
       for the SSTC flip-flop and its capture bench (``part:monte_carlo``).
   * - 12
     - At a true fail rate of 2 %, a 50-sample count row passes 74 % of the time.
     - medium
     - A continuous figure gates too: clock-to-Q mean plus three sigma at most 400 ps.
     - The locked row ``dfsstc_clk_to_q_3sigma``: 351.0 ps on the schematic and 437.0 ps on the extracted
       cell at the slow corner (50 samples), open on ``signoff/pending``.
   * - 13
     - The dynamic flip-flop's floating node was read half a period after the edge, when it had only
       begun to float.
     - medium
     - The retention bench samples just before the next edge and runs at tt 125 C too.
     - Not built yet (``cell:atsyn_dfdstc_1``).
   * - 14
     - A block that uses every row cell can't be routed first while only the central cells exist.
     - medium
     - The block's RTL uses exactly the library's row cells.
     - ``make block``: the registered adder holds the four central cells and no other row cell, and
       ``signoff run``'s routed check fails while a row cell is missing from it.

Second pass
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - P1
     - Both latches take CLK directly. On a falling CLK edge as slow as the largest table slew
       (2.5074 ns, a 4.18 ns ramp) both clocked devices conduct together for over a nanosecond, so
       data changed during the high phase can reach Q on the falling edge. No arc or bench looks.
     - high
     - A bench changes D during the high phase and lets CLK fall at each table slew, at both corners
       and under mismatch; Q must hold. Either CLK is buffered in the cell, or the CLK pin's
       max_transition is set below the slowest slew that passes, with margin.
     - ``benches/slow_clock_fall_dfsstc.sp``: on the schematic of the SSTC flip-flop Q holds at every
       table slew at both corners and in 50 samples a corner at 2.5074 ns (``doc/cells/dfsstc.rst``), and
       ``tests/test_dfsstc.py`` runs 2.5074 ns at both corners. The extracted cell is not run yet
       (``case:slow_clock_fall``).
   * - P2
     - The capture bench changes D half a period before the rising edge, when the p-latch's clocked
       device is already on, so the state in which both clamp devices of SSTC2(P) are on and must be
       overcome is never entered.
     - high
     - The capture bench also changes D early in the high phase, just after the hold time, before
       each capture; the present timing stays as a second case.
     - ``benches/capture_dfsstc.sp`` changes D 0.2 ns after the edges at 5 and 7 ns, which enters that
       state, and reports those two captures under their own names.
   * - P3
     - While CLK is low, D pulses share the DSTC1(N) common node's charge with the floating low
       output, which climbs with each pulse; glitches before setup are legal.
     - medium
     - The retention bench adds repeated D pulses at every low-phase length, and the stated minimum
       clock rate names the pulse count tested.
     - Not built yet; ``case:retention_pulses`` on ``signoff/pending``.
   * - P4
     - The dynamic flip-flop's low node also floats during the high phase once D changes after the
       hold time, so the floating time is nearly a whole period, twice what the bench tests.
     - medium
     - The retention bench changes D at the hold limit after capture, sweeps both phases, and the
       minimum rate comes from the whole floating time up to the next rising edge.
     - Not built yet; ``case:retention_high_phase`` on ``signoff/pending``.
   * - P5
     - Nothing sets Q before the first capture, so a sample that starts at Q = 1 and can't write a 1
       still counts as captured.
     - high
     - The bench captures 0, then 1, then 0, and ``captured`` is 1 only if Q and QN were at the
       opposite levels just before each of the last two edges and right after them.
     - ``benches/capture_dfsstc.sp`` captures 0, 1, 0, 1 and 0 and checks the opposite levels before each
       edge from the second on. ``tests/test_dfsstc.py``: a stand-in whose Q already stands at the new
       level before an edge gives captured = 0.

Router change
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Metal2 of another net, or of the pin's own net, over a pin's only access point leaves the block
       router no room for its Via1 and Metal2 pad. The first XOR2 lost 22 of 31 Y pins in a small block
       to its own Y stub.
     - high
     - Each pin landing carried the block flow's Via1 Metal2 pad, which no Metal2 of the cell could come
       within M2.b of, its own net's included. Superseded by the registered block's B1 to B3: a signal
       pin is now a Metal2 stripe, which other nets' Metal2 keeps M2.b from and its own net's may join.
       A pre-route that breaks this is refused, naming the pin.
     - ``tests/test_layout_cases.py``: ``atsyn_case_pin_other`` is refused naming pin A, and
       ``atsyn_case_pin_own``'s pre-route stands (the case then finds no routing, a listed miss);
       ``tests/test_solve.py`` checks the XOR2's stripes; ``make block``.
   * - R2
     - Two landings 0.19 um apart on track 4 are legal when solved, but growing each to M1.d afterwards
       leaves 0.05 um between them.
     - high
     - Nothing grows after the solve. Every element carries the shapes that are drawn, a pad or landing
       needs a wire of its net beside it, and a piece under its area rule comes back as a cut.
     - ``atsyn_case_pins2``, two one-contact pins side by side on track 4, clean in ``make cases``.
   * - R3
     - A 1.12 um P device hung from the home row would break NW.c; channel poly placed by band limits
       could cross a pinned device's Activ.
     - medium
     - Devices wider than the span from their home row are pinned to the band edge. Gate contacts,
       split gate halves and channel poly keep Cnt.e and Gat.d from the Activ actually placed.
     - The XOR2's 1.12 um devices, clean in ``signoff run``. ``tests/test_geometry.py``: each channel
       poly strip of a folded 2.5 um P device keeps Gat.d from all Activ, and split halves keep both
       from the two devices. XOR2 X2 is not built yet (``cell:atsyn_xor2_2``).
   * - R4
     - Generation at 60 s a cell and a rebuild of the whole library for each rebuild fault could push CI
       past 60 minutes.
     - high
     - One conflict budget a cell, shared by its tries; each rebuild fault remakes one small cell
       (``make rebuild-one``).
     - The layout reports (the generator notes, Routing). Negotiation routes atsyn_xor2_1 and
       atsyn_maj3_1 in 2.3 s and 18 s, but the majority case takes 117 s, the chain case 77 s and the
       D latch case 241 s, and the cases that do not route spend 12 to 19 minutes each before the budget
       ends (``figure:layout_time``). On 2 cores (``taskset -c 0,1``) ``.ci/run`` took 34 minutes at the
       commit that tries 8 candidates a width within 2,000 conflicts, the planted cases 1,792 s of it.
   * - R5
     - A contact on a row covered only by the wider of two devices sharing a diffusion sits 0.04 um from
       the narrower gate's poly.
     - high
     - Diffusion contacts go only on rows that the narrower device covers. Channel poly keeps Gat.d from
       all Activ and Cnt.f from every place where a diffusion contact may go.
     - ``atsyn_case_share``, 0.64 um and 1.0 um P devices on one diffusion, clean in ``make cases``.
   * - R6
     - Row 3 takes a poly contact only under N devices of at most 0.35 um.
     - low
     - A gate takes a contact on every track where the pad keeps Cnt.e and Gat.d from the Activ
       actually placed and Cnt.f from every possible diffusion contact.
     - ``tests/test_geometry.py``: P devices of 0.77 um offer track 5, and 0.775 um do not.
   * - R7
     - The block flow's Metal2 tracks lie at x = 0.42 k, so a pin meets them at seven offsets.
     - medium
     - The pin was the whole Metal1 piece of its net under the label; it is now the net's Metal2 stripe
       (B1 to B3).
     - ``make block``, whose cells sit at six or seven offsets each (``block/README.md``). A one-off probe script on the landed XOR2 and
       MAJ3 layouts, not kept, looked for a default Via1 landing inside each pin with its Metal2 pad
       clear of the cell's Metal2 at each of the seven offsets: XOR2 A had all seven, MAJ3 C four,
       and the other five pins one or two, so the block must show whether off-track access serves.
   * - R8
     - The flow model bounds each element's flow but lets a closed loop of flow stand apart from a
       net's tree, so a routing could hold a floating piece of metal. Found by reading the model while
       writing the negotiated router.
     - medium
     - After each solve a piece that does not reach the net's first terminal comes back as a cut, and
       the drawing step refuses a net in more than one piece.
     - ``tests/test_negotiate.py``: a Metal1 piece added apart from a net's path is found as floating
       and the drawing step refuses it.
   * - R9
     - Stage orders shared their column objects between candidates, and compaction writes x into them,
       so a later candidate moved the gates of an earlier one and its diffusions had no room.
     - high
     - Each candidate compacts its own copy of the columns.
     - ``tests/test_place.py``: the full adder's candidates share no column and every one builds its
       device shapes.

Search and resource change
--------------------------

After the exact router landed, the full adder and the flip-flop cases still found no routing and each spent
12 to 19 minutes of CI failing. The plan's placer, router and budget sections were changed (goal widths, a
search that finds a routing before it proves anything, slack for P-to-N joins, offset gate contacts, an
outer poly lane, thin Metal1, horizontal Metal2 of any length with stated goals) and reviewed again. Rows
S1 to S5 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A sweep from the least width upward spends its budget before the goal width. The SSTC flip-flop
       spans 19 to 27 sites and one negotiated try cost 5.7 to 8.2 s, so the goal width might never be
       tried.
     - high
     - The search starts at the goal width, walks down from a routing and runs the solver last. Each
       width has its own share of passes and conflicts, building a grid or model is charged to it, and a
       width never tried is reported so. scipy.sparse.csgraph carries the negotiation.
     - ``tests/test_search.py``: the goal width is tried first and the narrower ones after it, a goal one
       site short of the first routing is built one site wider, and no routing within 4 sites past the
       goal gives none; ``tests/test_solve.py``: the layout then fails naming its goal and the widths not
       tried. ``make bench-layout`` gives each cell's time on one core.
   * - S2
     - Negotiating only the best-ranked candidates loses cells that route today (atsyn_maj3_1 routed on
       candidate 5, the XNOR2 case on candidate 6 of 13).
     - high
     - Every candidate up to 8 a width is negotiated, in rank order, and none is skipped on rank alone.
     - atsyn_xor2_1, atsyn_maj3_1 and the XNOR2 case at 8 sites, the majority case at 8 (goal 9), in
       ``make`` and ``make cases``.
   * - S3
     - The growth for a P-to-N join was stated as 0.17 um a gap, the sum of both sides; and a join wire
       walls off the tracks at its cut, so in the full adder the ``con`` join leaves A, B and CI only
       Metal2 to cross on.
     - high
     - The growth is computed from the rule table (0.085 um a side with a minimum pad and a 0.16 um
       wire), and a join takes slack only where the tracks left at its cut hold the nets that cross there,
       most spare tracks first.
     - ``tests/test_place.py``: the figure against the hand sum, slack for one of two joins given in both
       orders, and the full adder's joins (S and CO take slack, ``con`` does not). The layout report names
       the joins that took slack.
   * - S4
     - Neither new poly resource fits the row as planned. With P devices hung from track 7 a gate ends at
       3.27 um, a lane Gat.b above it needs a top of 3.58 um, and the well tie allows 3.56 um. An offset
       contact's 0.30 um pad plus Gat.b to the far gate needs a gap of 0.735 um, never a contacted 0.51 um
       gap.
     - high
     - Offset contacts only in gaps of at least 0.735 um, from the rule table. A cell that wants the lane
       hangs its P devices from track 6 (up to 0.61 um; wider ones sit at the band's lower edge), and the
       lane lies Gat.d under the well tie, Gat.a tall, over every column whose poly ends Gat.b below it.
     - ``tests/test_geometry.py``: the offset figures against the hand sums and a gap 5 nm short of
       0.735 um with no offset contact; the lane 5 nm short of Gat.b refused; a 0.61 um P device hangs
       from track 6 and a 0.62 um one does not. No routed cell has used the lane yet
       (``check:lane_drawn`` on ``signoff/pending``).
   * - S5
     - The budget table gave 6 minutes to generate 24 layouts at 60 s each on 2 cores, which is 12, and
       had no row for the cases' DRC and LVS or the unit tests.
     - medium
     - Layout is bounded by counts sized so that each cell and case stays near a minute on one core, and
       each stage of ``make test`` prints its wall time.
     - Stage times of ``make test`` on 2 cores in ``reports/ci_times.md``.

Registered block
----------------

With atsyn_dfsstc_1 registering the adder's inputs and outputs (98 instances, ``block/registered``), the
block showed faults of the pin landing rule, found in the flow's own logs and in runs of its pin access
step alone on seven copies of a cell, one at each Metal2 track offset (``block/pin_access.tcl``). Two
landing rules were tried and cost more than they gave (B2, B3). Signal pins on Metal2 stripes mend all
three: the block router reaches a stripe with a Via2 from Metal3, which no cell of ours draws, and the LEF
offers it nothing else. The first block with stripes broke M2.b where they met the power grid (B4).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Pin Q of atsyn_dfsstc_1 had a clear pad, but the cell's Metal2 lay 0.21 to 0.22 um from it on all
       four sides, so no Metal2 could leave the pad. The detailed router stood at 19 Metal2 shorts, every
       one at a Q pin, after 15 of its iterations.
     - high
     - Fixed in 3e61449: each signal pin is a Metal2 stripe of 0.21 by 0.77 um over a Via1 on its Metal1
       landing, long enough that a Metal3 track crosses it with room for a Via2 in every row, and its
       Metal1 is an obstruction in the LEF. Other nets' Metal2 keeps M2.b from it. Tried before: an
       escape beside each pad (B2).
     - ``make block`` (the registered adder) and ``signoff run --only routed``; the ``pin_stripe`` check
       of the QA deck and its planted cases ``tests/cases/qa/pin_stripe_*.json``;
       ``test_pin_stripes_keep_clear_of_other_nets_metal2``. ``tests/cases/qa/pin_boxed_in.json`` stays a
       listed miss of the deck's Metal1 landing check.
   * - B2
     - With B1's escape, pin CLK of the rebuilt flip-flop had a clear pad at one x only, 5.76 to 5.785 um.
       The pin access step found no access point for CLK at any of the seven offsets (DRT-0073); with the
       Metal2 below it 40 nm further away, at one offset of seven. As the source of OpenROAD's detailed
       router reads (pin access preparation), on a horizontal Metal1 pin it tries x only on the Metal2
       tracks and half-tracks, and at a shape's centre only where fewer than two tracks cross it; the
       enclosure positions move y alone.
     - high
     - Fixed with B1: a stripe is narrower than the block's Metal2 pitch, so fewer than two tracks cross
       it and its centre is a candidate on every Metal3 track that crosses it, whatever the offset; the
       registered block then routed with no fault. Tried before: the landing and its pad slid
       0.105 um each way (the full adder grew to 22 sites, the majority gate to 9, and B3 followed), and a
       signal pin drawn as its landing alone, which the pin access step refused at all seven offsets.
     - as B1
   * - B3
     - With B1 and B2's rules, pins whose Metal1 runs between two Metal2 pieces of the cell 0.215 to
       0.22 um away (D of the flip-flop, CI of the full adder) drew the block router's Metal2 into those
       pieces: 3 Metal2 shorts at CI in the unregistered block, and 29 Metal2 faults (23 at D, 6 at CI)
       in the registered one after 20 iterations.
     - high
     - Fixed with B1: the LEF gives a signal's Metal1 as obstruction, so the block router no longer picks
       an access point along it.
     - as B1
   * - B4
     - The first registered block with stripes broke M2.b 13 times in the kit's deck: the power grid's
       Via1 arrays on the rails carry Metal2 0.145 um into each row, and stripes of the flip-flop ran up to
       0.07 um from them.
     - high
     - Fixed in 3e61449: no Metal2 of a cell comes within 0.355 um (V1.a / 2 + M2.c1 + M2.b) of its top
       or bottom edge.
     - ``make block`` and ``signoff run --only routed``; the ``rail_keep`` check of the QA deck and its
       planted cases ``tests/cases/qa/metal2_*rail_keep*.json``

Flip-flop constraints
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - D falling with CLK left ``mb`` undriven and CLK coupled it below VSS; 50 ps past the slow
       Liberty's setup, clock-to-Q grew 18 %.
     - high
     - Keepers on ``m`` and ``mb``; a larger master.
     - row ``dfsstc_falling_edge_push``
   * - F2
     - Tables stood up to a 6-step bracket above their limits: hold of a rising D at typ, 128.9 ps
       against 68.9 ps.
     - high
     - Each point bisected to 1 ps in one process, both setup histories.
     - ``make constraint-check``
   * - F3
     - The datasheet's energy for D changing after the edge left out the clamped master's current; no
       document named the corners held.
     - low
     - Row withdrawn, its reason stated; corners named.
     - the README and datasheets
   * - F4
     - The Characterisation notes said the 1 fF load asks for the longest times; at the fastest slews hold
       grows with the load, so the hold tables read as a bound for every load.
     - low
     - The sentence is limited to setup; hold tables named the limit at 1 fF only.
     - Characterisation, Setup and hold

