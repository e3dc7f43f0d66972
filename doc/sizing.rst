ag12t_inv_1, ag12t_dlxtp_1 and ag12t_dlclkp_1 sizing
====================================================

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

8. Latch and clock gate design
------------------------------

ag12t_dlxtp_1 is a D latch that is transparent while GATE is high. Its 14 devices form
a GATE inverter, a D inverter, a transmission gate, a storage inverter, a clocked
feedback inverter and an output inverter. ag12t_dlclkp_1 is a latch-based clock gate.
Its 18 devices form a CLK inverter, a GATE inverter, a transmission gate that is open
while CLK is low, the E inverter, a clocked feedback inverter, a NAND of CLK and E, and an
output inverter, so GCLK is CLK AND E. The topology is fixed by the schematics in
``cells/``, and only the widths are chosen here. ag12t_dlxtp_1 is drawn in 11 sites
(5.06 x 4.08 um) and ag12t_dlclkp_1 in 12 sites (5.52 x 4.08 um).

Every device is a single finger of sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8_hvt
with L = 0.15 um. Widths run from 0.42 um up to 1.2 um for an nfet and 1.6 um for a
pfet. A point is eligible when the cell works at ss_100C_1v60 and each of its delays,
edge by edge, is at most 1.2 times that of the kit's cell in the same bench and run, at
tt_025C_1v80 and at ss_100C_1v60. Among eligible points the least energy per cycle at
tt_025C_1v80 is chosen, and a tie goes to the smaller total device width.

The swept widths and the devices that carry them are given in the following table, with
the widths of the drawn cells. A swept width applies to the nfet and the pfet alike.

==========  ===========================  =====  =================================  =====
width       ag12t_dlxtp_1                drawn  ag12t_dlclkp_1                     drawn
==========  ===========================  =====  =================================  =====
wclk        XMGN, XMGP, XMTN, XMTP       0.42   XMCN, XMCP, XMTN, XMTP             0.42
wdata       XMDN, XMDP                   1.20
wnand                                           XMNN1, XMNN2, XMNP1, XMNP2         0.90
wn_out      XMQN                         1.00   XMQN                               1.00
wp_out      XMQP                         0.42   XMQP                               1.00
wkeep       XMSN, XMSP, XMFN1, XMFN2,    0.42   XMDN, XMDP, XMEN, XMEP, XMFN1,     0.42
            XMFP1, XMFP2                        XMFN2, XMFP1, XMFP2
==========  ===========================  =====  =================================  =====

9. Latch and clock gate bench
-----------------------------

The benches are ``bench/dlxtp_sizing.sp`` and ``bench/dlclkp_sizing.sp``. Each input is
driven by a kit inv_1 on the supply ``vdrv``, whose energy is counted, from an ideal pulse
with 50 ps edges. The output drives 4 fF and the input of a kit inv_1 on a supply that is
not counted. The kit's cell runs in a copy of the bench inside the same simulation, and
its subcircuit is read from the kit's ``sky130_fd_sc_hd.spice`` at run time.

The swept cell carries the junctions and the wiring of the drawn cell. A diffusion end
with a contact reaches 0.26 um beyond the gate. A terminal on a diffusion shared by two
gates takes half the drawn gap between them and a single gate edge. This applies to M,
KN and KP of ag12t_dlxtp_1, and to GN, M, KN, KP, NK and the pfet side of NG of
ag12t_dlclkp_1. The wiring capacitors are copied from the extraction of the drawn cells,
less those between two supply or bias nets, and are the same at every point of the
sweep. They are 52 capacitors of 4.30 fF in all for ag12t_dlxtp_1 and 60 of 4.97 fF for
ag12t_dlclkp_1. The kit's schematic carries neither junctions nor wiring, so the
comparison is conservative for the ag12t cells.

The wiring on each switching net of ag12t_dlxtp_1, in the first drawing and in the
present one, is given in the following table in fF. A capacitor between two nets is
counted in both, so the nets add up to more than the total.

=======  ==============  ===========
net      first drawing   redrawn
=======  ==============  ===========
GATE     1.479           0.677
GN       1.470           0.703
D        0.761           0.522
DN       0.615           1.159
M        2.375           0.894
MB       1.593           1.148
Q        0.512           0.274
total    6.297           4.303
=======  ==============  ===========

The same figures for ag12t_dlclkp_1 are given in the following table.

=======  ==============  ===========
net      first drawing   redrawn
=======  ==============  ===========
CLK      2.755           1.187
CN       1.702           1.183
GATE     0.881           0.278
GN       0.607           0.343
M        1.276           0.572
E        1.982           1.640
NG       1.093           0.663
GCLK     0.507           0.380
total    7.607           4.973
=======  ==============  ===========

The bench conditions are given in the following table.

=====================  =============================================================
condition              value
=====================  =============================================================
corners                tt_025C_1v80 (tt, 1.8 V, 25 C), ss_100C_1v60 (ss, 1.6 V, 100 C)
clock                  100 MHz, high for the first half of each cycle
dlxtp_1 activity       GATE every cycle, D toggles every other cycle (one rise in 4)
dlclkp_1 activity      CLK every cycle, GATE held high, then held low
load                   4 fF plus one sky130_fd_sc_hd__inv_1
driver                 sky130_fd_sc_hd__inv_1 on ``vdrv``, ideal source edges 50 ps
dlxtp_1 energy window  cycles 1 to 8 (9.8 to 89.8 ns)
dlclkp_1 windows       cycles 1 and 2 with GATE high, 4 and 5 with GATE low
time step              at most 10 ps, device bypass on
=====================  =============================================================

The figures are defined as follows.

* Delays run from the 50 % crossing of the input to the 50 % crossing of the output. For
  ag12t_dlxtp_1, tgr and tgf are GATE rising to Q rising and falling after D changed
  while the latch was opaque, and tdr and tdf are D rising and falling to Q while it is
  transparent. For ag12t_dlclkp_1, tcr and tcf are CLK rising and falling to GCLK.
* The energy per cycle is the charge drawn from VPWR and ``vdrv`` over the window, times
  the supply voltage, divided by the number of cycles.
* A cell works when its output lies within 10 % of the expected rail from 1.25 ns after
  each edge that moves it until the next such edge, and every delay finds its crossing.
  The stimulus makes the latch hold. D of ag12t_dlxtp_1 changes twice while the latch is
  opaque, and GATE of ag12t_dlclkp_1 falls once and rises once while CLK is high. Three
  gated cycles follow the fall. The kit's cell must pass the same check, or the run
  fails.

10. ag12t_dlxtp_1
-----------------

10.1 Sweep
^^^^^^^^^^

The sweep covers wclk 0.42 and 0.55, wdata 0.42, 0.80, 1.00 and 1.20, wn_out 0.84, 1.00
and 1.20, and wp_out 0.42 and 0.60 um, 48 points in all. Every point works at both
corners, with Q never further than 0.6 % of the supply from its rail. The 36 points with
wdata of 0.80 um or more meet the delay bound, and none of the others does.

The falling edge from D sets the bound. Q falls when M is pulled up by the D inverter's
pfet through the transmission gate, so tdf needs a wide D inverter. The worst ratio of
the two corners at wclk = 0.42 um and wp_out = 0.42 um is given in the following table,
with the energy per cycle at tt_025C_1v80 in fJ in parentheses.

===============  ===============  ===============  ===============
wdata \\ wn_out  0.84             1.00             1.20
===============  ===============  ===============  ===============
0.42             1.636 (36.28)    1.627 (36.57)    1.612 (36.95)
0.80             1.148 (37.66)    1.137 (37.96)    1.122 (38.34)
1.00             1.064 (38.33)    1.053 (38.63)    1.038 (39.01)
1.20             1.011 (39.00)    0.999 (39.30)    0.984 (39.68)
===============  ===============  ===============  ===============

A wider clock path (wclk = 0.55 um) lowers the worst ratio by 0.045 to 0.083 and costs
2.9 fJ a cycle, because GATE and GN switch every cycle. Its cheapest eligible point
needs 40.58 fJ. A wider output pfet (wp_out = 0.60 um) makes Q rise about 40 ps sooner
at tt_025C_1v80 and costs 0.25 to 0.27 fJ, but it loads M and raises the worst ratio by 0.011 to
0.049.

10.2 Chosen point and drawn point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The chosen point is wclk = 0.42, wdata = 0.80, wn_out = 0.84 and wp_out = 0.42 um, which
is 37.66 fJ a cycle. Its falling edge from D at ss_100C_1v60 sets the worst ratio
(1.148). The cell is drawn at wdata = 1.20 um and wn_out = 1.00 um, the point that the
sweep chose with the wiring of the first drawing. The drawn point is eligible with a
worst ratio of 0.999 (tdf at ss_100C_1v60) and draws 1.64 fJ (4.3 %) more than the chosen
point. The two points and the kit's cell are compared in the following table. The area
applies to the drawn cell.

=============================  ================  ================  =========================
figure                         chosen point      drawn point       sky130_fd_sc_hd__dlxtp_1
=============================  ================  ================  =========================
wdata, wn_out (um)             0.80, 0.84        1.20, 1.00
area (um2)                                       20.64             15.01 (5.52 x 2.72)
tt tgr, tgf (ps)               213.59, 163.39    214.04, 147.32    237.03, 178.83
tt tdr, tdf (ps)               223.44, 186.59    222.10, 160.75    260.20, 165.92
ss tgr, tgf (ps)               351.32, 282.26    350.96, 256.26    376.32, 296.92
ss tdr, tdf (ps)               367.75, 312.82    365.65, 272.15    404.66, 272.48
worst ratio, tt and ss         1.125, 1.148      0.969, 0.999      1.000, 1.000
tt slew at GATE, D (ps)        41.02, 38.44      41.17, 49.06      23.98, 24.89
tt energy per cycle (fJ)       37.66             39.30             34.97
tt from VPWR, vdrv (fJ)        23.38, 14.29      24.14, 15.16      26.36, 8.62
ss energy per cycle (fJ)       30.04             31.40             27.47
tt energy, no wiring (fJ)                        30.69
=============================  ================  ================  =========================

The last row comes from the bench of section 13.3 with the wiring capacitors removed
(``kwire`` = 0). The wiring of the drawn cell accounts for 8.6 fJ of the 39.30 fJ, most
of it on GATE and GN.

11. ag12t_dlclkp_1
------------------

11.1 Sweep
^^^^^^^^^^

The sweep covers wclk 0.42 and 0.55, wnand 0.90, 1.05 and 1.20, wn_out 0.84 and 1.00, and
wp_out 0.80, 1.00 and 1.20 um, 36 points in all. Every point works at both corners, and
GCLK stays within 0.1 % of the supply from its rails. Every point meets the delay bound.

GCLK rises through the NAND's two series nfets and the output pfet, and it falls through
the NAND's CLK pfet and the output nfet. A wider NAND speeds both edges but loads CLK,
whose edge takes 72 ps at tt_025C_1v80 against 37 ps for the kit's cell. The worst ratio
of the two corners at wclk = 0.42 um is given in the following table, with the energy per
cycle with GATE high at tt_025C_1v80 in fJ in parentheses.

======  =====  ===============  ===============  ===============
wn_out  wnand  wp_out 0.80      wp_out 1.00      wp_out 1.20
======  =====  ===============  ===============  ===============
0.84    0.90   1.153 (71.83)    1.055 (73.02)    1.090 (74.16)
0.84    1.05   1.129 (73.95)    1.019 (75.18)    1.038 (76.35)
0.84    1.20   1.109 (76.03)    0.998 (77.27)    0.998 (78.47)
1.00    0.90   1.182 (73.08)    1.071 (74.28)    1.069 (75.41)
1.00    1.05   1.156 (75.21)    1.044 (76.43)    1.016 (77.61)
1.00    1.20   1.135 (77.28)    1.022 (78.51)    0.974 (79.72)
======  =====  ===============  ===============  ===============

A wider clock path (wclk = 0.55 um) costs 2.4 to 2.5 fJ and raises the worst ratio by
0.010 to 0.016. The energy with GATE low runs from 29.19 to 33.74 fJ and is set almost
entirely by wnand and wclk.

11.2 Chosen point and drawn point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The chosen point is wclk = 0.42, wnand = 0.90, wn_out = 0.84 and wp_out = 0.80 um, which
is 71.83 fJ a cycle with GATE high. CLK rising at tt_025C_1v80 sets its worst ratio
(1.153). Each of its widths is the least of its sweep. The cell is drawn at
wn_out = wp_out = 1.00 um, the point that the sweep chose with the wiring of the first
drawing. The drawn point is eligible with a worst ratio of 1.071 (tcr at tt_025C_1v80)
and draws 2.45 fJ (3.4 %) more than the chosen point with GATE high. With GATE low the
two points differ by 0.01 fJ. The two points and the kit's cell are compared in the
following table. The area applies to the drawn cell.

=============================  ================  ================  =========================
figure                         chosen point      drawn point       sky130_fd_sc_hd__dlclkp_1
=============================  ================  ================  =========================
wn_out, wp_out (um)            0.84, 0.80        1.00, 1.00
area (um2)                                       22.52             17.52 (6.44 x 2.72)
tt tcr, tcf (ps)               134.51, 94.67     125.00, 96.32     116.71, 94.50
ss tcr, tcf (ps)               203.65, 145.14    189.71, 147.47    185.31, 142.38
worst ratio, tt and ss         1.153, 1.099      1.071, 1.036      1.000, 1.000
tt slew at CLK, GATE (ps)      71.78, 26.35      71.79, 26.35      36.83, 24.36
tt energy, GATE high (fJ)      71.83             74.28             58.57
tt from VPWR, vdrv (fJ)        50.41, 21.42      52.86, 21.42      47.15, 11.41
tt energy, GATE low (fJ)       29.22             29.23             24.30
ss energy, GATE high (fJ)      57.23             59.18             45.86
ss energy, GATE low (fJ)       23.48             23.49             19.04
tt energy, no wiring (fJ)                        61.62, 20.07
=============================  ================  ================  =========================

The last row gives both energies from the bench of section 13.3 with the wiring
capacitors removed. The wiring of the drawn cell accounts for 12.7 fJ with GATE high and
9.2 fJ with GATE low, mostly on CLK and CN. CLK also loads the driver with the clock
inverter, the pass gate, the feedback and the NAND, so ``vdrv`` supplies 1.9 times the
energy that it supplies to the kit's cell.

12. Latch and clock gate run
----------------------------

The figures of sections 10 and 11 come from the run given in the following table. The
script is the one that sweeps ag12t_inv_1, and the two corners of a cell run side by
side, one thread each.

===============  =================================================================
item             value
===============  =================================================================
command          ``tclsh bench/sizing.tcl ag12t_dlxtp_1 ag12t_dlclkp_1``
simulator        ngspice-45
run folders      ``build/sizing/dlxtp_1/<corner>``, ``build/sizing/dlclkp_1/<corner>``
date             2026-12-19, tables written at 22:55 UTC (ag12t_dlxtp_1) and 22:56 UTC
                 (ag12t_dlclkp_1)
wall time        119 s (ag12t_dlxtp_1), 91 s (ag12t_dlclkp_1), on 2 cores
sweep tables     ``doc/sizing_dlxtp_1.csv``, ``doc/sizing_dlclkp_1.csv``
===============  =================================================================

13. Latch and clock gate checks
-------------------------------

13.1 Energy
^^^^^^^^^^^

The energy per cycle at tt_025C_1v80 of each drawn point is estimated as the sum of
a C V^2 over the switching nodes, where a is the number of rises per cycle. Gate and
overlap terms use the model values of section 6.1. Junctions use the area, isolated
sidewall and gate-edge sidewall terms of the model, each averaged over a 0 to 1.8 V
swing, on the drain and source areas and perimeters of the bench. The wiring capacitors
are taken from the bench. A capacitor between the input and output of an inverter is
counted twice, and every other capacitor once at each end. Short-circuit current is left
out.

The junction values used are given in the following table.

=================================  ============  ==============
parameter                          nfet_01v8     pfet_01v8_hvt
=================================  ============  ==============
area, ``cjs`` (fF/um2)             1.350         0.746
isolated sidewall, ``cjsws``       0.037         0.093
(fF/um)
gate edge, ``cjswgs`` (fF/um)      0.238         0.248
=================================  ============  ==============

The node terms of ag12t_dlxtp_1 at its drawn point are given in the following table.
GATE and D include the overlap of the kit driver, and Q includes the 4 fF load and the
receiver (2.67 fF).

=======  ========  ========  ==========
node     C (fF)    a         E (fJ)
=======  ========  ========  ==========
GATE     3.90      1         12.62
GN       2.75      1         8.92
D        4.99      0.25      4.04
DN       3.59      0.25      2.91
M        5.67      0.25      4.60
MB       3.21      0.25      2.60
Q        8.20      0.25      6.64
=======  ========  ========  ==========

The node terms of ag12t_dlclkp_1 at its drawn point with GATE high are given in the
following table. The latch nodes do not switch while GATE is held.

=======  ========  ========  ==========
node     C (fF)    a         E (fJ)
=======  ========  ========  ==========
CLK      7.54      1         24.41
CN       3.34      1         10.83
NG       5.66      1         18.34
GCLK     8.66      1         28.05
=======  ========  ========  ==========

The estimates and the simulation are compared in the following table. The terms of the
input pins are drawn from ``vdrv`` and the rest from VPWR.

=======================  ===========  ================  ==========
figure                   hand (fJ)    simulated (fJ)    ratio
=======================  ===========  ================  ==========
dlxtp_1 from ``vdrv``    16.67        15.16             1.10
dlxtp_1 from VPWR        25.66        24.14             1.06
dlxtp_1 total            42.33        39.30             1.08
dlclkp_1 from ``vdrv``   24.41        21.42             1.14
dlclkp_1 from VPWR       57.21        52.86             1.08
dlclkp_1 total           81.63        74.28             1.10
=======================  ===========  ================  ==========

The estimates lie 6 to 14 % above the simulation. An error of 2 in the window, the
cycle count or a supply would show as a ratio near 0.5 or 2.

13.2 Delay
^^^^^^^^^^

One delay of each drawn point is simulated again in a second bench with a single edge.
It holds the swept subcircuit with the same drivers, load, junctions and wiring, runs
with steps of at most 1 ps and no bypass, and finds the 50 % crossings by linear
interpolation of the written waveforms instead of an ngspice measure. For
ag12t_dlxtp_1, GATE is held high and D falls once (tdf). For ag12t_dlclkp_1, GATE is
held high and CLK rises once (tcr).

The second simulation and the sweep are compared in the following table. The last
column shows the ratio that a swapped edge would give.

==========  ===========  ===============  ========  ==================
delay       sweep (ps)   second (ps)      ratio     against other edge
==========  ===========  ===============  ========  ==================
tdf         160.75       160.62           0.999     0.723 (tdr)
tcr         125.00       124.96           1.000     1.297 (tcf)
==========  ===========  ===============  ========  ==================

Both delays agree within 0.1 %, well inside the distance to the other edge and to a
factor of 2.

13.3 Extracted cells
^^^^^^^^^^^^^^^^^^^^

The bench ``bench/latch_extracted.sp`` runs, at tt_025C_1v80, three copies of each
sizing bench side by side with the same drivers, load, stimulus and measures: the swept
schematic fixed at the drawn point, the netlist extracted from the layout, and the kit's
cell. The time step and bypass are those of the sweep. The extracted netlists hold the
same wiring capacitors as the decks, together with the supply and bias capacitors that
the decks leave out.

The three netlists of ag12t_dlxtp_1 are compared in the following table. The last column
is the ratio of the extracted cell to the kit's cell.

==========================  ============  ============  ============  ==========
figure                      schematic     extracted     kit           ext / kit
==========================  ============  ============  ============  ==========
tgr (ps)                    214.04        214.20        237.03        0.904
tgf (ps)                    147.32        147.38        178.83        0.824
tdr (ps)                    222.10        222.28        260.20        0.854
tdf (ps)                    160.75        160.94        165.92        0.970
slew at GATE, D (ps)        41.17, 49.06  41.17, 49.07  23.98, 24.89
energy per cycle (fJ)       39.298        39.341        34.973        1.125
from VPWR (fJ)              24.136        24.177        26.358
from ``vdrv`` (fJ)          15.162        15.163        8.615
==========================  ============  ============  ============  ==========

The three netlists of ag12t_dlclkp_1 are compared in the following table.

==========================  ============  ============  ============  ==========
figure                      schematic     extracted     kit           ext / kit
==========================  ============  ============  ============  ==========
tcr (ps)                    125.00        125.11        116.68        1.072
tcf (ps)                    96.32         96.41         94.50         1.020
slew at CLK, GATE (ps)      71.79, 26.35  71.79, 26.35  36.82, 24.37
energy, GATE high (fJ)      74.282        74.340        58.560        1.269
from VPWR (fJ)              52.861        52.919        47.148
from ``vdrv`` (fJ)          21.421        21.421        11.412
energy, GATE low (fJ)       29.232        29.256        24.301        1.204
==========================  ============  ============  ============  ==========

Every bench works, with the outputs within 0.5 % of the supply from their rails. The
schematic figures repeat those of the sweep at the drawn points. The extracted cells are
at most 0.12 % slower than the schematic on any edge and draw at most 0.11 % more
energy, so the decks agree with the drawn cells. Every delay of the extracted cells is
within the bound, the worst being tcr of ag12t_dlclkp_1 at 1.072. The bound applies to
delays only. The energy ratios above 1.2 of ag12t_dlclkp_1 come from the wiring and the
clock input load of section 11.2.

The run is given in the following table.

===============  ==========================================================
item             value
===============  ==========================================================
extraction       ``signoff extract signoff/ag12t.toml ag12t_dlxtp_1 ag12t_dlclkp_1``
netlists         ``build/extracted/ag12t_dlxtp_1.spice``,
                 ``build/extracted/ag12t_dlclkp_1.spice``
command          ``OMP_NUM_THREADS=1 ngspice -b bench/latch_extracted.sp``, from the
                 project root
simulator        ngspice-45, one thread
date             2026-12-19, 23:04 UTC
===============  ==========================================================

14. Limits of the latch and clock gate sweeps
---------------------------------------------

The junctions and wiring of the decks are those of the cells as drawn, and they stay the
same at every point of the sweep. The chosen points were not drawn or extracted, so
their figures hold only as far as their wiring matches that of the drawn widths. The
extracted bench runs at tt_025C_1v80 only. At ss_100C_1v60 the drawn points are judged
on the schematic, which reaches 0.999 (ag12t_dlxtp_1) and 1.036 (ag12t_dlclkp_1).

The grid is coarse, and both chosen points lie at its lower edge. Every width of the
chosen ag12t_dlclkp_1 is the least that its sweep holds, and wclk, wn_out and wp_out of
the chosen ag12t_dlxtp_1 likewise, so narrower points with less energy may be eligible.
wdata of ag12t_dlxtp_1 gives the D inverter's nfet and pfet the same width, although only
the pfet sets tdf.

The kit's cells are simulated from their schematics, without junctions or wiring.
Without wiring, the drawn ag12t_dlxtp_1 draws 12 % less energy than the kit's cell, and
the drawn ag12t_dlclkp_1 draws 5 % more with GATE high and 17 % less with GATE low. Most
of the difference in sections 10.2 and 11.2 is therefore the wiring of the 12-track
layouts.
