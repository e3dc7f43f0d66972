.. ---------------------------------------------------------------------------
.. design_review.rst  findings on the plan and what covers them
.. ---------------------------------------------------------------------------

=====================
ag12t design review
=====================

1. Scope
========

The plan of aglet-gauge was read against its requirements before design work began, and
each finding below names a case that fails under the plan as first written. The project's
fix and the test or run that now covers the case are given for each. Where the part that
the fix belongs to is not built yet, the row says so and names the part that will cover
it. A second set of cases, raised later on the plan and the specification, follows in
section 3.

Severity is high where the fault stops CI or lets a damaged copy pass, and medium where it
gives a wrong figure or a false finding.

2. Findings on the plan
=======================

The findings on the plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - high
     - The LEF that Magic writes carries ANTENNAGATEAREA and SHAPE ABUTMENT. A reader that
       stops on every statement it does not judge fails on every ag12t cell and on the
       kit's LEF, and every gauge fault then fails on the clean copy.
     - The LEF reader passes over the statements that Magic and the kit write and stops
       only on a token outside LEF 5.8.
     - ``gauge/lefread.tcl`` and ``tests/lefread.test``, which read the Magic LEF of
       ag12t_inv_1 and the kit macro sky130_fd_sc_hd__dlclkp_1 (both in
       ``tests/fixtures/gauge/``) without error and stop with the line number on a token
       outside LEF 5.8. ``make gauge`` reads every committed ag12t LEF in CI.
   * - D2
     - high
     - Magic writes a rail PIN as its whole net, with li1 and mcon shapes under the metal1
       label. A pin rule keyed on the label's layer flags the rails of every cell.
     - PIN shapes are judged by connection to the labelled piece of the net.
     - ``gauge/lef.tcl`` judges each PIN shape against the piece of metal connected to the
       port's label. ``tests/gauge_lef.test`` passes a rail PIN with li1 and mcon under a
       metal1 label and fails a PIN shape one unit off its metal. The fault
       ``clk_gate_swapped`` is caught as ``lef/pin_label``.
   * - D3
     - high
     - A change moves a cell's layout while CI never characterises, so the committed
       Liberty stays as it was and a small shift passes inside the arcs tolerance.
     - ``make lib`` runs in ``make test``, Liberty is under ``[[rebuilt]]``, and the
       characteriser is bound by a count of transient runs and core-minutes.
     - Not built yet. The characteriser will cover it. ``[[rebuilt]]`` already holds the
       committed LEF and layouts equal to a rebuild in every signoff run.
   * - D4
     - high
     - On a 2-core machine the steps add to 40 to 65 minutes against a CI bound of 60.
     - Every step has a bound on 2 cores and runs under ``timeout`` and
       ``/usr/bin/time -v``, and ``make test`` is bound at 50 minutes.
     - ``make test`` runs each step through ``bin/step``, which prints the wall time and
       peak memory and fails a step that times out. See section 4 for the figures.
   * - D5
     - high
     - A clock net driven by an ideal ramp gives back on the fall what it took on the
       rise, so the energy moves by less than 3 % when its load doubles and the fault
       ``clock_load_doubled`` is never caught.
     - Inputs are driven by inverters on their own supply ``vdrv``, whose energy is
       counted.
     - The sizing bench of ag12t_inv_1 (``bench/inv_sizing.sp``) drives A this way and
       counts the energy of ``vdrv``. The energy benches of the study and
       ``clock_load_doubled`` are not built yet.
   * - D6
     - high
     - ``energy-check`` compares with the committed study figures, so after a resize
       without ``make study`` the clean copy prints ``rose``.
     - ``make energy-base`` writes the baseline into ``build/`` in the same CI run.
     - Not built yet. ``energy-check`` will cover it.
   * - D7
     - high
     - The ``enhancement_drain_cut`` patch breaks LVS, so the extracted netlist keeps only
       labelled names and a probe on an unlabelled inner node voids the run.
     - Z, X and the keeperless node carry labels in the top cell, and the pulse bench
       measures only on CLK and Z.
     - Not built yet. ag12t_pl_en_1 and its pulse bench will cover it.
   * - D8
     - high
     - A drawn cell with a DRC error stays covered by its row "not drawn yet", and signoff
       ends OPEN with a pending list that says something false.
     - ``make pending-check`` confirms the condition behind each standard reason after
       every signoff run and prints carried misses apart.
     - ``bin/pending-check`` runs in ``make test`` after ``signoff run``, with its cases in
       ``tests/pending_check.test``.
   * - D9
     - high
     - Geometry held in floating-point microns gives int(1.38/0.46) = 2 and a remainder on
       a 0.35 um edge, so clean cells get grid findings.
     - Geometry is kept in integer Magic internal units, and the template table converts
       each length once.
     - ``gauge/units.tcl`` converts decimal strings exactly, and each cell keeps the
       integer units of its .mag. ``tests/gauge_grid.test`` passes the 1.38 um inverter
       and a 0.35 um edge, and flags an edge 0.0025 um off grid in a fixture at magscale
       1 4. Magic itself can't hold 0.0025 um, so the shape reader reads such a cell from
       a copy that declares Magic's own scale (``tests/gauge_shapes.test``). The fault
       ``shifted_one_grid_step`` is caught as ``grid/rail``.
   * - D10
     - medium
     - The routed block came last, so cells were drawn on a template that no router had
       tried.
     - The platform and a first block follow the central cells and their Liberty.
     - Not built yet. The first routed block will cover it.
   * - D11
     - medium
     - The margin bench narrowed the pulse with ENABLE rising after CLK, which cannot cut
       the pulse, and the D = 0 capture was not judged.
     - ENABLE rises a swept time before CLK, and the margin is taken on the worse of D
       rising and D falling.
     - Not built yet. The margin bench will cover it.
   * - D12
     - medium
     - Access crossings on metal1 tracks at 0.17/0.34 um do not repeat with the 0.46 um
       site or under a mirror.
     - The vertical access tracks lie on the site grid at 0.23/0.46 um.
     - ``template/ag12t.tcl`` (``access_x``) and ``gauge/access.tcl``, which counts the
       usable crossings of every pin into ``access.tsv``. ``tests/gauge_access.test``
       keeps the count of a cell mirrored about its vertical axis. The fault
       ``pin_track_blocked`` is caught as ``access/no_access``. On the committed cells
       only ag12t_dlclkp_1 GATE has a single crossing, reported as fragile.
   * - D13
     - medium
     - With ``layout`` pointing at built GDS, a damaged .mag in a fault's copy is judged on
       the copied clean GDS, and the LVS faults pass.
     - signoff reads the .mag files.
     - ``signoff/ag12t.toml`` sets ``layout = "cells/{cell}/{cell}.mag"``. The fault
       ``stale_committed_lef`` patches a .mag and is caught in the same run.
   * - D14
     - medium
     - Leakage differs about 760 times between tt and ss, so a hold-up run sized for one
       corner times out or misses the crossing at the other.
     - The stop time is a ``.param`` from a hand estimate at tt, TMAX is a fraction of it,
       and the final level is printed.
     - Not built yet. The hold-up bench will cover it.
   * - D15
     - medium
     - ``make pending-check`` ran before ``signoff run``, the kit run was outside
       ``make test``, and a kit cell with no MACRO stopped the run.
     - The check runs after signoff, the kit run is in ``make test`` with a fixed bound,
       and a missing MACRO is the finding ``lef/macro_missing``.
     - ``make test`` runs ``pending-check`` after ``signoff run``. A cell with no MACRO
       gives ``lef/macro_missing`` and the run goes on (``tests/gauge_lef.test``,
       ``tests/gauge_driver.test``). ``make gauge-kit`` runs in ``make test`` under a
       240 s bound and writes ``doc/gauge-sky130_fd_sc_hd.rst``.

3. Cases raised on the plan and the specification
=================================================

The cases below were raised after the plan was fixed. Each is entered where it held for
the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - The margin bench fixes neither the load on Q nor the resistance of D's driver nor
       the CLK slew. Q falls only through N6 into the D driver while Z is high, so a plain
       pulse with 25 % margin at a light load can lose data at a load that Liberty allows.
     - The margin bench will run at the largest Q load of the Liberty tables and the
       worst CLK slew, with D driven by the weakest permitted driver through its largest
       wire load, and 20 % margin is required there. If it cannot be met, D and Q are
       buffered inside the cell, and the bound is never eased.
     - Not built yet. ag12t_pl_en_1 and its margin bench will cover it. The locked list
       admits only rows with a ``tool:`` reason, so the case is carried here and in the
       closing note of the work that raised it, not as a row of ``signoff/pending``.
   * - C2
     - high
     - ``make test`` ran ``make lef``, which copies the new LEF over the committed one
       before ``[[rebuilt]]`` compares them, so a commit whose LEF lags its layout passed.
     - ``make test`` writes views only under ``build/``. ``make lef`` and
       ``make mag-update`` copy built views over committed ones and are never called by
       CI. ``[[rebuilt]]`` compares the committed LEF and layouts with the rebuilt ones.
     - The fault ``stale_committed_lef`` shortens a pin in the layout of ag12t_inv_1 and
       leaves its LEF, and ``signoff run`` must fail ``rebuilt`` on that LEF.
   * - C3
     - high
     - The sizing benches judged each ag12t cell, with its drawn junctions and wiring,
       against the kit's cell run from its bare schematic, which has neither and runs 12 to
       65 % faster than the kit's layout. The bound of 1.2 was met against a reference that
       was too fast, only one load was tried, and no output transition was bounded, so
       the Q rise time of ag12t_dlxtp_1 reached 2.16 times the kit's.
     - The reference is the kit's cell extracted from its own layout by ``signoff extract``
       with ``signoff/hd_ref.toml``, renamed ``hdx_`` by ``bench/kit_ref.tcl``, and it also
       serves as driver and receiver. The bound applies at both corners and at two loads to
       each delay, each output transition and the mean of each.
     - ``tests/sizing.test`` (a transition just past the bound and one on it, unequal
       energies in both orders, a point past the bound at one load only, a missing or
       garbled kit figure), ``tests/sizing_compare.test`` (comparison decks equal their
       generator, and each schematic is drawn at its chosen point) and the runs of
       ``doc/sizing.rst``.
   * - C4
     - high
     - With the output transition bounded, no width of ag12t_dlxtp_1 as first drawn met it.
       Its output inverter took its gate from the storage node M, whose edge through the
       pass gate is slow, and the Q fall time stayed 1.33 to 2.1 times the kit's over the
       sweep (pass gate 0.42 to 0.6 um, data inverter 0.55 to 1.05 um, output nfet 0.55 to
       1.15 um).
     - Q is buffered from MB through a new inverter (QN), so M carries only the storage
       inverter and the feedback. The cell grows from 11 to 13 sites. The data and QN
       inverters are skewed toward their pfets, which carry the path from D falling, the
       one edge on which the kit's latch is fast.
     - The sweep and the comparison run of ``doc/sizing.rst`` sections 5 and 7, and
       ``signoff run`` (drc, abutment, lvs, pex, lef and original) on the redrawn cell in
       CI.

4. Runs
=======

The step bounds of D4 were measured with ``bash .ci/run`` on a fresh clone of commit
``4f783fe``, held to two cores with ``taskset -c 0,1`` and run with an empty HOME on
2026-12-19, while a sizing sweep shared the machine. The figures are given in the
following table.

================  ==========  ===========  ===========
step              bound (s)   wall (s)     peak (MB)
================  ==========  ===========  ===========
tests             120         36.7         89
mag               180         2.5          67
views             180         2.1          67
gauge             60          0.8          67
gauge-kit         240         122.6        313
signoff           1200        23.1         398
pending-check     60          0.2          7
whole run         3000        188.1
================  ==========  ===========  ===========

The run ended in ``GAUGE PASS`` on ag12t, ``GAUGE FINDINGS 753`` on the kit's 437 cells,
``SIGNOFF OPEN`` with every failing item on an open row and all eight damaged copies
caught, and ``PENDING-CHECK PASS 92 rows``.

Since that run, a step ``kit-ref`` (bound 60 s) extracts the kit's reference cells before
the tests, which now run the sizing benches at two loads. On a fresh clone of commit
``4812303``, held to two cores with an empty HOME on 2026-12-20, on a host with a 2.0 GHz
Xeon, ``kit-ref`` took 6.5 s and ``tests`` 98.0 s, and ``gauge-kit`` ran past its bound
of 240 s (220.1 s when run again alone). The bounds add up to 35 minutes.
