.. ---------------------------------------------------------------------------
.. gauge.rst  datasheet of the aglet-gauge checks
.. ---------------------------------------------------------------------------

======================
aglet-gauge datasheet
======================

1. Design
=========

The gauge is the Tcl package ``aglet_gauge`` in ``gauge/``, run inside Magic 8.3 in batch
mode with the kit's sky130A tech file by ``bin/aglet-gauge``. It reads a template table,
the layouts (.mag) and the LEF of a library, and judges each cell and each join of two
cells against the template. Every limit comes from the template table, and the grid and
the latch-up reach are read from the Magic tech file (``gridlimit``, and the rule text of
LU.2 and LU.3). Geometry is kept in the integer units of each .mag and never in
floating-point microns.

2. Operation
============

The launcher empties its run folder (``--out``, default ``build/gauge/<template>``), writes
a driver there, and runs Magic on it. Each finding is printed as one line and kept as one
row of ``findings.tsv``, with its location in microns in the first cell's frame. For a
join the location's x is the joint.

The last line and exit code are given in the following table.

==========================  =========  =========================================
last line                   exit code  meaning
==========================  =========  =========================================
``GAUGE PASS``              0          no finding
``GAUGE FINDINGS <n>``      1          n findings (0 with ``--list``)
``GAUGE ERROR <reason>``    2          an input is missing or garbled, or a check
                                       could not judge it
==========================  =========  =========================================

3. Checks
=========

The checks run in the order of the following table.

=========  =================  ===========================================================
check      rule               fires when
=========  =================  ===========================================================
grid       offgrid            an edge or label is off the manufacturing grid
grid       width              the boundary is not a whole number of sites wide
grid       height             the boundary is not the template's height
grid       origin             the boundary's lower-left corner is not at the origin
grid       rail               a rail is not on its layer at its y and width across exactly
                              the boundary's width
grid       pin_layer          a signal port is not on the pin layer
lef        size, site,        the MACRO disagrees with the boundary, the template's site
           foreign            or the cell's name
lef        macro_missing      a cell has no MACRO
lef        pin_missing,       a port has no PIN, or a PIN's direction or use differs
           pin_use
lef        pin_label          a PIN shape is not on metal connected to its labelled piece,
                              or another port's label lies inside it
lef        obs_missing,       metal outside every PIN is not covered by OBS, or an OBS
           obs_phantom        covers no metal
abut       shared_mismatch    nwell, a rail or an li1 rail meets the neighbour's with other
                              y-intervals, or an implant meets itself across a join over
                              less than its least width
abut       spacing_risk       a layer lies inside its keep-out on both sides of a join at
                              overlapping y
abut       inner_on_side      a wire of an inner net ends on the cell's side
wells      nwell_edge,        the nwell at a side does not span the template band, or
           nwell_notch        leaves part of it uncovered inside the cell
wells      nwell_join         the bands of two joined cells do not meet
wells      device_well        a pfet lies outside nwell or an nfet inside it
wells      tap_reach          a diffusion lies beyond the latch-up reach of a tap contact
                              of the opposite type, in a worst-case row at the template's
                              tap pitch or in a row given with ``--rows``
access     no_access          no crossing of an access track (x on the site grid, y on the
                              metal1 tracks) on a signal pin holds an mcon wholly on the
                              pin's li1 with a metal1 pad clear of all other metal1
=========  =================  ===========================================================

The joins judged are every ordered pair of row cells, each cell with itself, in the four
side-by-side flips, and every pair across a shared rail with the other row flipped about x
at each whole-site offset. Cells with equal side profiles form a class, and each pair of
classes is judged once.

The ``access`` check also writes ``access.tsv`` to the run folder, with the usable
crossings of every pin, and names the pins with a single crossing as fragile.

4. Performance
==============

The figures below were measured on the five central ag12t cells at commit ``2efe83b`` on
2026-12-19, as the mean of ten runs of ``bin/aglet-gauge`` on an 8-core machine.

==============================  =========
run                             wall time
==============================  =========
``--only grid,lef,wells``       0.63 s
all four checks                 0.68 s
==============================  =========

The ``abut`` check judged 200 joins (100 side by side and 100 across a rail) in 2 side
and 8 edge profile classes, with 23 pairs of classes. The difference of the two runs,
0.05 s, gives about 3800 joins per second. Magic's start-up takes most of a run.
