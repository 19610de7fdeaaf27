Monte Carlo driver
==================

``atsyn mc`` runs a bench deck on a netlist for a range of mismatch samples, with per-device draws of
our own. signoff's spec rows run the kit's statistical sections, where ngspice draws each deviation
inside the kit's model. We keep our own driver next to it because our draws are known, so every
sample that misses is printed with the devices that deviated most.

Mismatch model
--------------

The kit draws four deviations for each ``sg13_lv_nmos`` and ``sg13_lv_pmos``: a threshold shift
(delvto), a mobility factor (factuo), and width and length changes (dw, dl). The sigmas are
``.param`` lines of ``sg13g2_moslv_mismatch.lib``, and the draws are ``agauss`` expressions in
``sg13g2_moslv_mod_mismatch.lib``, where delvto and factuo are divided by sqrt(m W L) with W and L in
um. The driver reads both files, records the line that each sigma and each draw came from, and stops
with the line named when a sigma line can't be read, a sigma is missing or set twice, or a draw has
another form than the one it reproduces. These are the values that it read:

======  =======  =====================================  ========================
Device  Param.   Sigma                                  Scaled by 1/sqrt(m W L)
======  =======  =====================================  ========================
nmos    delvto   0.0039 V (``mismatch.lib`` line 20)    yes
nmos    factuo   0.005 (line 21)                        yes
nmos    dw, dl   4 nm, 2 nm (lines 22, 23)              no
pmos    delvto   0.0022 V (line 25)                     yes
pmos    factuo   0.0033 (line 26)                       yes
pmos    dw, dl   4 nm, 2 nm (lines 27, 28)              no
======  =======  =====================================  ========================

Our wrapper subcircuits ``atsyn_mc_lv_nmos`` and ``atsyn_mc_lv_pmos`` are made from the kit's own
mismatch subcircuits when a run starts. Each ``agauss`` draw is replaced by one of four parameters
(``vt_shift``, ``mobility_shift``, ``width_shift``, ``length_shift``), and everything else is the
kit's text, so the wrapper keeps every geometry branch of the kit and includes the same PSP model
cards. With all four at zero it gives the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` drain current
to 1e-6 at three bias points each (``tests/test_mc.py``).

Draws
-----

Sample n draws from ``numpy.random.default_rng(n)``: one standard normal for each device and
parameter, devices in bench order (instance by instance, devices in netlist order). Each is
multiplied by the device's sigma. A device with ``mm_ok`` other than 1 draws nothing, as in the kit.
Because every sample has its own generator, a sample gives the same draws whatever batch it runs in,
so samples 1 to 50 of a 200-sample run equal a run of samples 1 to 50.

``--shift SAMPLE:DEVICE:PARAMETER=VALUE`` adds a fixed deviation to one device of one sample, for
example ``3:Xlatch.XMND:delvto=0.8``. The tests use it to force a miss.

Decks
-----

A bench is a plain ngspice deck with a title line that instantiates the cells by name, takes its
supply from ``{vdd}``, and prints its figures with ``.meas``. Several samples share a deck
(``--batch``, 10 by default). Each sample becomes a copy: the bench's elements go into a subcircuit of
their own, each instance of a cell under test gets its own renamed copy of the cell with the sample's
deviations on its device lines, and ``.ic``, ``.nodeset`` and ``.meas`` lines are repeated with the
copy's node paths and measure names. Each deck runs in one ngspice process with one thread, and
``--workers`` processes run at once.

The driver supplies the models, the temperature and the supply, so a bench's ``.lib`` lines are
dropped. A ``.param`` line that sets only vdd or only supply to a number (``.param vdd=1.2``) is a
default for runs by hand and is dropped as well, as signoff's corner overrides it. A line that sets
vdd or supply together with other parameters, or to an expression, is refused, so that nothing else
is lost with it. The driver also refuses ``.include``, ``.temp``, ``.control`` blocks, ``.print`` and
``.save``. Netlists must be flat subcircuits, as the extracted ones are.

Misses
------

A sample misses when the ``--pass`` figure (a 0/1 flag such as ``captured``) is below 0.5, or when a
measure that is not listed in ``--may-fail`` has no value. A clock-to-Q measure of a latch that never
flips fails in ngspice, so it belongs in the may-fail list. When a whole deck fails, its samples run
again one a deck, and a sample that still fails is one miss with ngspice's message. A run where no
sample ran at all is an error.

Every run writes a JSON record: the command and commit, the sigmas with their lines, each sample's
figures, and each miss with its five largest deviations counted in sigmas. For example::

    miss: sample 3: captured = 0
      Xlatch.XMND delvto +805.83 mV (+66.6 sigma) forced
      Xlatch.XMP2 factuo +5.55 % (+3.3 sigma)

Matched pair
------------

The driver is checked against the kit on 200 NMOS pairs at W/L 0.5/0.13 and 200 at 2.0/0.52, each
pair diode-connected at 1 uA (``tests/cases/mc/``). The spread of the gate-source offset was
19.39 mV at the small size and 4.79 mV at the large one, a shrink of 4.04 for 16 times the area.
The same small pairs under the kit's ``mos_tt_mismatch`` section gave 20.90 mV (seed 1), and the
Pelgrom figure sqrt(2) 3.9 mV um / sqrt(0.065 um2) is 21.63 mV. The test asks for a shrink between
2.5 and 6.5 and agreement within 15 % with the kit and 30 % with Pelgrom. Over 1000 pairs we got
21.07 mV, and the kit's section gave 20.54 mV and 21.67 mV with seeds 2 and 3.

The kit's section has to be seeded with ``.option seed``. The ``rndseed`` of ``.spiceinit`` is set
too late for its ``agauss`` calls, which then differ from one run to the next.

SSTC flip-flop
--------------

The Makefile runs the capture bench ``benches/capture_dfsstc.sp`` on the extracted
``atsyn_dfsstc_1`` (``build/extracted/atsyn_dfsstc_1.spice``) at both corners. A sample fails when
``captured`` is 0 or a figure has no value, except the clock-to-Q measures, which may fail as in the
bench's entry in ``signoff/atsyn.toml``.

=====================  ===================================================================
Target                 What it does
=====================  ===================================================================
``make mc``            samples 1 to 200 at each corner, then ``reports/monte_carlo.md``
``make mc-ci``         samples 1 to 50 at each corner, with the same summary printed
``make mc-compare``    our clock-to-Q sigma at the typical corner against signoff's
=====================  ===================================================================

``make test`` runs ``mc-ci`` as its own stage after the unit tests and ``mc-compare`` after the
signoff stage, whose spec rows it reads. Since every sample has its own seed, the first 50 of the
200 samples are CI's 50.

The report (``atsyn mc-report``) gives the fail count, the clock-to-Q mean, sigma (the sample
standard deviation) and range at each corner, every failed sample with its five largest deviations,
and the command and commit of each run. Extracted devices have Magic's names (``Xdut.X19``), so each
deviation is printed with the device's type, W/L and gate net. The goal is at most 1 failed sample
in 200 at each corner. A run of 200 or more samples that misses it makes the report step fail,
unless ``figure:capture_goal:CELL`` stands on ``signoff/pending`` with the figure.

Against signoff
---------------

signoff's spec row ``dfsstc_clk_to_q_3sigma`` runs the same bench for 50 samples with the kit's
``mos_*_mismatch`` sections, seeded 1 to 50. For a ``3sigma`` row, signoff writes two values at each
corner to ``spec/values.csv`` in its run folder, the mean minus and plus three sigma, so we take
signoff's mean as their midpoint and its sigma as a sixth of their distance. We checked this against
the ``clk_to_q_ps`` printed in the run log of each of its 50 samples, and it is the sample standard
deviation there as well. ``atsyn mc-compare`` takes our samples 1 to 50 at the typical corner and
fails when our sigma differs from signoff's by more than 35 % of signoff's. The slow corner is
printed in the report but not gated.

The step reads only what signoff wrote: ``report.json`` must hold the spec check, the row and its
figure, and its list of inputs must give the bench and the cell's GDS with the hashes that the files
have now, so a stale signoff run is refused. Two builds of the same layout gave GDS files with
different hashes, so after any rebuild of the cell signoff's spec rows must run again before ``make
mc`` or ``make mc-compare``. In ``make test`` the signoff stage reads the GDS of the same build. A
missing file, row or value fails the step with what was missing named. Note that ``signoff run`` empties its folder first, so a later run with
``--only drc`` leaves nothing to compare with, and ``signoff run signoff/atsyn.toml --only spec``
must be run again.
