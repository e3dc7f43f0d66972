ag12t_inv_1 sizing
==================

1. Design
---------

ag12t_inv_1 is a static inverter of one sky130_fd_pr__nfet_01v8 and one
sky130_fd_pr__pfet_01v8_hvt, each with a single finger and L = 0.15 um. The layout
allows Wn from 0.42 to 1.25 um and Wp from 0.42 to 1.80 um. The widths are chosen for
the least energy per cycle at tt_025C_1v80, among the points that work at both corners
and whose delay at tt_025C_1v80 and at ss_100C_1v60 is at most 1.2 times that of
sky130_fd_sc_hd__inv_1 at the same corner, in the same bench and the same run. The bound
applies to the rising edge, the falling edge and their mean.

The ports are listed in the following table.

======  =========  ==============
port    direction  use
======  =========  ==============
A       input      data
Y       output     inverted A
VGND    supply     ground
VNB     bias       p-substrate
VPB     bias       n-well
VPWR    supply     1.8 V supply
======  =========  ==============

2. Bench
--------

The bench is ``bench/inv_sizing.sp``. A is driven by a kit inv_1 on the supply ``vdrv``,
which is itself driven by an ideal pulse, so that A sees a realistic edge and the charge
of the input pin is drawn from a counted supply. Y drives a 4 fF capacitor and the input
of a kit inv_1, whose own supply is not counted. The kit's cell runs in a copy of the
same bench inside the same simulation. Its subcircuit is read from the kit's
``sky130_fd_sc_hd.spice`` at run time.

The swept cell carries a wiring capacitor (``cwire``) of 0.48 fF from A to VGND and
another from Y to VGND. This is the capacitance that extraction added on each node of
the cell as first drawn, at Wn = 0.65 um and Wp = 0.90 um. Without it the sweep had
chosen that point, whose rising edge then reached 1.232 times that of the kit's cell at
tt on the extracted netlist.

The bench conditions are given in the following table.

=====================  ==========================================================
condition              value
=====================  ==========================================================
corners                tt_025C_1v80 (tt, 1.8 V, 25 C), ss_100C_1v60 (ss, 1.6 V, 100 C)
frequency              100 MHz, A toggles once a cycle (activity 1)
load                   4 fF plus one sky130_fd_sc_hd__inv_1
driver                 sky130_fd_sc_hd__inv_1 on ``vdrv``, ideal source edges 50 ps
input slew at A        25 to 45 ps at tt, 10-90 % (29.4 ps for the kit cell)
energy window          cycles 2 to 5 (10 to 50 ns), first cycle settles the bench
drain diffusion        0.26 um beyond the gate on both devices of ag12t_inv_1
wiring                 0.48 fF from A and from Y to VGND on ag12t_inv_1 (``cwire``)
sweep                  Wn 0.42 0.52 0.65 0.84 1.00, Wp 0.42 0.55 0.74 0.90 1.10 1.30 1.50
=====================  ==========================================================

The figures are defined as follows.

* The delays tpr and tpf run from the 50 % crossing of A to the 50 % crossing of Y, for
  Y rising and Y falling, in the second cycle.
* The energy per cycle is the charge drawn from VPWR and from ``vdrv`` over the window,
  times the supply voltage, divided by the four cycles.
* A point works when Y comes within 10 % of each rail within half a period of the A
  crossing that starts the edge.

The kit's schematic carries no diffusion areas and no wiring, while ag12t_inv_1 is given
its drain and source junctions and ``cwire``. The comparison is therefore conservative
for ag12t_inv_1 in both delay and energy.

3. Sweep
--------

All 35 points work at both corners. The energy per cycle at tt_025C_1v80 is given in the
following table, in fJ.

=========  ======  ======  ======  ======  ======  ======  ======
Wn \\ Wp   0.42    0.55    0.74    0.90    1.10    1.30    1.50
=========  ======  ======  ======  ======  ======  ======  ======
0.42       32.02   32.89   34.09   35.08   36.31   37.53   38.73
0.52       32.92   33.79   34.98   35.97   37.19   38.41   39.59
0.65       34.06   34.91   36.10   37.08   38.29   39.50   40.68
0.84       35.66   36.51   37.68   38.65   39.86   41.06   42.22
1.00       36.98   37.82   38.99   39.95   41.15   42.33   43.50
=========  ======  ======  ======  ======  ======  ======  ======

The worst of the three delay ratios to the kit's cell at tt_025C_1v80 is given in the
following table. Seven points meet the bound of 1.2 at this corner.

=========  ======  ======  ======  ======  ======  ======  ======
Wn \\ Wp   0.42    0.55    0.74    0.90    1.10    1.30    1.50
=========  ======  ======  ======  ======  ======  ======  ======
0.42       2.286   1.807   1.437   1.480   1.534   1.587   1.638
0.52       2.335   1.845   1.403   1.302   1.349   1.396   1.441
0.65       2.393   1.890   1.437   1.226   1.169   1.209   1.248
0.84       2.471   1.952   1.485   1.267   1.084   1.048   1.083
1.00       2.536   2.003   1.523   1.299   1.112   0.982   1.001
=========  ======  ======  ======  ======  ======  ======  ======

The same ratio at ss_100C_1v60 is given in the following table. The same seven points
meet the bound at this corner, and these are the eligible points.

=========  ======  ======  ======  ======  ======  ======  ======
Wn \\ Wp   0.42    0.55    0.74    0.90    1.10    1.30    1.50
=========  ======  ======  ======  ======  ======  ======  ======
0.42       2.585   1.875   1.545   1.594   1.653   1.711   1.767
0.52       2.648   1.921   1.431   1.330   1.380   1.429   1.477
0.65       2.727   1.977   1.472   1.241   1.176   1.218   1.258
0.84       2.831   2.053   1.529   1.289   1.101   1.059   1.094
1.00       2.915   2.114   1.575   1.328   1.134   1.001   1.016
=========  ======  ======  ======  ======  ======  ======  ======

Every figure of every point, both corners included, is in ``doc/sizing_inv_1.csv``,
which also marks each point as eligible or not.

4. Chosen point
---------------

The chosen point is Wn = 0.65 um and Wp = 1.10 um, the eligible point with the least
energy. Its falling edge sets the worst ratio at both corners (1.169 at tt, 1.176 at ss).
None of the 19 points with less energy meets the bound at either corner. The nearest is
Wn = 0.65 um with Wp = 0.90 um, which draws 1.22 fJ less but whose rising edge reaches
1.226 at tt and 1.241 at ss with the wiring in place. Narrower nfets fail on the falling
edge instead (1.349 at tt for Wn = 0.52 um with Wp = 1.10 um). The next eligible point,
Wn = 0.84 um with Wp = 1.10 um, draws 1.57 fJ (4.1 %) more than the chosen point.

The chosen point and the kit's cell are compared in the following table.

=========================  =============  ======================
figure                     ag12t_inv_1    sky130_fd_sc_hd__inv_1
=========================  =============  ======================
Wn, Wp (um)                0.65, 1.10     0.65, 1.00
size (um)                  1.38 x 4.08    1.38 x 2.72
area (um2)                 5.63           3.75
tt tpr (ps)                65.00          61.92
tt tpf (ps)                43.05          36.84
tt mean delay (ps)         54.03          49.38
tt worst delay ratio       1.169          1.000
tt input slew (ps)         34.96          29.41
tt energy per cycle (fJ)   38.29          32.88
tt from VPWR, vdrv (fJ)    26.77, 11.53   23.40, 9.48
ss tpr (ps)                91.79          86.57
ss tpf (ps)                66.49          56.53
ss worst delay ratio       1.176          1.000
ss energy per cycle (fJ)   30.62          26.20
=========================  =============  ======================

5. Run
------

The figures come from the run given in the following table.

===============  ==========================================
item             value
===============  ==========================================
command          ``tclsh bench/sizing.tcl``
simulator        ngspice-45, one thread a corner
run folders      ``build/sizing/tt_025C_1v80``, ``build/sizing/ss_100C_1v60``
date             2026-12-19, table written at 21:15:07 UTC
wall time        40.6 s, both corners side by side
===============  ==========================================

6. Hand calculation
-------------------

6.1 Energy
^^^^^^^^^^

Each cycle charges node A once from ``vdrv`` and node Y once from VPWR, so the energy is
(C_A + C_Y) V^2 with V = 1.8 V. The capacitances are estimated from the parameters of the
kit's continuous models (``models_fet.spice``). The gate term is Cox W Leff, with Leff
from ``dlc``. The overlap term is (``cgso`` + ``cf``) W on each side, and an overlap
between two nodes that swing in opposite directions is counted twice. The junction terms
use ``cjs``, ``cjsws`` and ``cjswgs`` with the drain areas of the bench, averaged over
the swing. The wiring capacitors ``cwire`` are added to A and Y as they stand in the
bench. The pfet at 1.10 um falls in a different model bin from the one at 0.90 um, but
the two bins carry the same capacitance parameters.

The model values used are given in the following table.

=====================  ================  ====================
parameter              nfet_01v8         pfet_01v8_hvt
=====================  ================  ====================
Cox (fF/um2)           8.32              8.16
Leff for C (um)        0.130             0.155
overlap (fF/um)        0.246             0.071
drain junction (fF)    0.306             0.485
=====================  ================  ====================

The capacitances at the chosen point are added up in the following table. Each total is
taken before its terms are rounded.

==========================================================  ========
term                                                        C (fF)
==========================================================  ========
A, ag12t_inv_1 gate, Cox W Leff                             2.098
A, ag12t_inv_1 overlap to the rails                         0.239
A, ag12t_inv_1 overlap to Y, counted twice                  0.477
A, driver overlap to its input, counted twice               0.463
A, wiring (``cwire``)                                       0.480
**C_A**                                                     **3.756**
Y, load capacitor                                           4.000
Y, receiver input (gate 1.971, overlaps 0.231 and 0.463)    2.665
Y, ag12t_inv_1 drain junctions                              0.791
Y, ag12t_inv_1 overlap to A, counted twice                  0.477
Y, wiring (``cwire``)                                       0.480
**C_Y**                                                     **8.414**
==========================================================  ========

The estimate and the simulation are compared in the following table.

===========  ===========  ================  ============
supply       hand (fJ)    simulated (fJ)    hand / sim
===========  ===========  ================  ============
``vdrv``     12.17        11.53             1.06
VPWR         27.26        26.77             1.02
total        39.43        38.29             1.03
===========  ===========  ================  ============

The total agrees within 3.0 %. The agreement required is a factor of 1.3, which an
error of 2 in either figure would exceed.

6.2 Delay
^^^^^^^^^

The delay is estimated as 0.69 R C_Y with R = 0.75 V / Ion, where V is the 1.8 V supply.
Ion is the drain current of a lone device at the chosen width with Vgs and Vds of 1.8 V
in magnitude, which the bench prints for every point (296.2 uA for the nfet and 147.7 uA
for the pfet). The estimate assumes a step at A, while the bench applies a 35 ps ramp,
which adds to both simulated edges.

The estimates are compared with the simulation in the following table.

=======  ========  ===========  ================  ===============
edge     R (kΩ)    hand (ps)    simulated (ps)    sim / hand
=======  ========  ===========  ================  ===============
tpf      4.56      26.5         43.05             1.63
tpr      9.14      53.1         65.00             1.22
=======  ========  ===========  ================  ===============

Both edges agree within the required factor of 2. The falling edge is the further off
because the ramp at A is a larger share of the faster edge. With the edges swapped, tpr
would be 2.46 times its estimate.

7. Limits of the sweep
----------------------

The sweep judges the schematic with estimated drain areas and wiring against the kit's
bare schematic, and its grid is coarse.

7.1 Extracted cell
^^^^^^^^^^^^^^^^^^

The layout of ag12t_inv_1 is drawn at the chosen point. The bench
``bench/inv_extracted.sp`` runs three copies of the sizing bench side by side at
tt_025C_1v80, with the same driver, load and measures: the swept schematic fixed at the
chosen point with ``cwire``, the netlist extracted from the layout, and the kit's inv_1.
The extraction carries 0.42 fF from A and 0.45 fF from Y to the other nodes, 0.066 fF of
it between A and Y. With that capacitance counted twice, A carries 0.49 fF and Y 0.51 fF,
against 0.48 fF each in the bench. The extracted drain diffusion reaches 0.265 um beyond
the gate.

The three netlists are compared in the following table. The last column is the ratio of
the extracted cell to the kit's cell.

==========================  ============  ============  ============  ==========
figure                      schematic     extracted     kit inv_1     ext / kit
==========================  ============  ============  ============  ==========
tpr (ps)                    65.00         65.51         61.92         1.058
tpf (ps)                    43.05         43.32         36.84         1.176
mean delay (ps)             54.03         54.41         49.38         1.102
input slew (ps)             34.96         34.65         29.41
energy per cycle (fJ)       38.294        38.387        32.884        1.167
from VPWR (fJ)              26.768        26.857        23.402
from ``vdrv`` (fJ)          11.526        11.530        9.482
==========================  ============  ============  ============  ==========

The schematic figures repeat those of the sweep at the precision of the table. The
extracted cell is at most 0.8 % slower than the schematic on either edge, and its energy
is 0.09 fJ (0.24 %) higher, so the schematic with ``cwire`` agrees with the extraction in
energy. The extracted cell meets the bound at tt with its falling edge at 1.176. The
committed bench runs at tt_025C_1v80 only, so the extracted cell has no figures at
ss_100C_1v60, where the schematic reaches 1.176.

The run is given in the following table.

===============  ==========================================================
item             value
===============  ==========================================================
extraction       ``signoff extract signoff/ag12t.toml ag12t_inv_1``
netlist          ``build/extracted/ag12t_inv_1.spice``
command          ``OMP_NUM_THREADS=1 ngspice -b bench/inv_extracted.sp``, from the project root
simulator        ngspice-45, one thread
date             2026-12-19, 21:16 UTC
===============  ==========================================================

7.2 Kit reference
^^^^^^^^^^^^^^^^^

The kit's cell is simulated from its schematic, without diffusion areas or wiring, so it
is not compared with ag12t_inv_1 on equal terms. The extracted cell draws 5.50 fJ
(16.7 %) more than the kit's cell. The method of section 6.1 gives 33.23 fJ for the
kit's bench (C_A = 3.128 fF, C_Y = 7.128 fF, 1.01 times the simulated figure), which is
6.20 fJ below ag12t_inv_1. Of this, 3.11 fJ comes from the 0.96 fF of wiring and 2.56 fJ
from the 0.791 fF of drain junctions, both of which the kit's schematic leaves out. The
remaining 0.53 fJ is due to the pfet being 0.10 um wider. The bench therefore accounts for
about 91 % of the gap, or about 5.0 fJ (15 % of the kit's energy), and the cell itself
for about 0.5 fJ (1.4 %).

The delay ratios carry the same bias. By the estimate of section 6.2, the falling edge,
whose nfet has the kit's width, is slower than the kit's by the ratio of the loads on Y
(8.41 to 7.13 fF, or 1.18), against 1.169 simulated. Without the wiring and junctions
the load on Y would be 7.14 fF, so nearly all of the falling-edge ratio that sets the
chosen point comes from the bench.

7.3 Grid
^^^^^^^^

At Wn = 0.65 um the rising edge rules out Wp = 0.90 um (1.241 at ss), and the falling
edge rules out Wp = 1.30 um (1.218 at ss). At Wp = 1.10 um the falling edge rules out
Wn = 0.52 um (1.380 at ss). A point with Wp between 0.90 and 1.10 um could save up to
1.2 fJ. Wn above 1.00 um and Wp above 1.50 um are not swept, because the energy rises
with either width over the whole grid.
