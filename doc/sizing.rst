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
(5.06 x 4.08 um, 20.64 um2) and ag12t_dlclkp_1 in 12 sites (5.52 x 4.08 um, 22.52 um2).

Every device is a single finger of sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8_hvt
with L = 0.15 um. Widths run from 0.42 um up to 1.2 um for an nfet and 1.6 um for a
pfet. A point is eligible when the cell works at ss_100C_1v60 and each of its delays,
edge by edge, is at most 1.2 times that of the kit's cell in the same bench and run, at
tt_025C_1v80 and at ss_100C_1v60. Among eligible points the least energy per cycle at
tt_025C_1v80 is chosen, and a tie goes to the smaller total device width. The margin of
a point is 1.2 less its worst ratio over both corners and every edge.

The swept widths and the devices that carry them are given in the following table, with
the widths of the drawn cells in um. A swept width applies to the nfet and the pfet alike.

==========  ===========================  =====  =================================  =====
width       ag12t_dlxtp_1                drawn  ag12t_dlclkp_1                     drawn
==========  ===========================  =====  =================================  =====
wclk        XMGN, XMGP, XMTN, XMTP       0.42   XMCN, XMCP, XMTN, XMTP             0.42
wdata       XMDN, XMDP                   0.80
wnand                                           XMNN1, XMNN2, XMNP1, XMNP2         0.75
wn_out      XMQN                         0.60   XMQN                               0.50
wp_out      XMQP                         0.42   XMQP                               0.70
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
with a contact reaches 0.26 um beyond the gate, against 0.265 um in the extraction. A
terminal on a diffusion shared by two gates takes half the drawn gap between them and a
single gate edge. The half gaps are read from the areas of the extracted devices, and
the present drawings keep those of the previous ones. They are given in the following
table in um.

==============  ===============================================  ==========
cell            terminal                                         half gap
==============  ===============================================  ==========
ag12t_dlxtp_1   M (``sdm``), KN (``sdkn``)                       0.14
ag12t_dlxtp_1   KP (``sdkp``)                                    0.185
ag12t_dlclkp_1  GN (``sdgn``)                                    0.14
ag12t_dlclkp_1  M (``sdm``)                                      0.285
ag12t_dlclkp_1  KN and KP (``sdk``)                              0.105
ag12t_dlclkp_1  NK and the pfet side of NG (``sdnand``)          0.15
==============  ===============================================  ==========

The wiring capacitors are copied from the extraction of the drawn cells, less those
between two supply or bias nets, and are the same at every point of the sweep. They are
52 capacitors of 4.19 fF in all for ag12t_dlxtp_1 and 59 of 4.91 fF for ag12t_dlclkp_1.
The kit's schematic carries neither junctions nor wiring, so the comparison is
conservative for the ag12t cells.

The wiring on each switching net of ag12t_dlxtp_1 is given in the following table in fF,
for the previous drawing (wn_out = 0.65 um) and the present one. A capacitor between two
nets is counted in both, so the nets add up to more than the total.

=======  ================  ===============
net      previous drawing  present drawing
=======  ================  ===============
GATE     0.677             0.677
GN       0.703             0.703
D        0.560             0.560
DN       1.065             1.065
M        0.884             0.881
MB       1.146             1.145
Q        0.228             0.205
total    4.211             4.192
=======  ================  ===============

The same figures for ag12t_dlclkp_1 are given in the following table. Its previous
drawing had wnand = 0.90 um and wn_out = wp_out = 1.00 um.

=======  ================  ===============
net      previous drawing  present drawing
=======  ================  ===============
CLK      1.187             1.176
CN       1.183             1.182
GATE     0.278             0.278
GN       0.343             0.343
M        0.572             0.572
E        1.640             1.652
NG       0.663             0.637
GCLK     0.380             0.318
total    4.973             4.908
=======  ================  ===============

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

Device bypass moves the figures by about 0.1 %, and steps of at most 10 ps move a delay
by less than 1 % against steps of 1 ps, so the sweep does not tell apart two points whose
energies differ by less than 0.1 %. Near the least points, the runs of sections 10.2 and
11.2 with 1 ps steps and bypass off raised every energy by 0.04 to 0.16 fJ (at most
0.24 %) and lowered every margin by up to 0.004. The order of the points by energy was
kept, but one point of ag12t_dlclkp_1 with a margin of 0.000 in the sweep fell past the
bound.

10. ag12t_dlxtp_1
-----------------

10.1 Sweep
^^^^^^^^^^

The sweep covers wdata from 0.70 to 1.00 um in steps of 0.05 um and wn_out at 0.42, 0.50,
0.55, 0.60, 0.65, 0.70, 0.75 and 0.84 um, with wclk and wp_out at 0.42 um, 56 points in
all. An earlier sweep on a coarser grid, with the wiring of an earlier drawing, found
that a wider clock path costs about 2.9 fJ a cycle and that a wider output pfet raises
the worst ratio, so both stay at the least width. Every point works at both corners,
with Q never further than 0.5 % of the supply from its rail, and 35 points meet the
delay bound.

The falling edge from D sets the worst ratio at every point, and ss_100C_1v60 is always
the stricter corner. Q falls when M is pulled up by the D inverter's pfet through the
transmission gate and the output nfet then discharges Q, so tdf needs both wdata and
wn_out. The worst ratio of the two corners is given in the following table, with the
energy per cycle at tt_025C_1v80 in fJ in parentheses. An asterisk marks an eligible
point.

=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
wdata    wn_out 0.42     0.50            0.55            0.60            0.65            0.70            0.75            0.84
=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
0.70     1.376 (36.41)   1.308 (36.57)   1.278 (36.66)   1.254 (36.76)   1.236 (36.85)   1.223 (36.95)   1.214 (37.04)   1.201 (37.21)
0.75     1.338 (36.58)   1.272 (36.74)   1.242 (36.84)   1.218 (36.94)   1.201 (37.03)   1.188 (37.12)*  1.178 (37.22)*  1.166 (37.39)*
0.80     1.307 (36.75)   1.241 (36.91)   1.212 (37.01)   1.188 (37.10)*  1.171 (37.20)*  1.158 (37.29)*  1.148 (37.38)*  1.136 (37.55)*
0.85     1.280 (36.92)   1.215 (37.08)   1.186 (37.18)*  1.163 (37.27)*  1.146 (37.36)*  1.133 (37.46)*  1.123 (37.55)*  1.111 (37.72)*
0.90     1.257 (37.09)   1.193 (37.25)*  1.164 (37.34)*  1.141 (37.44)*  1.124 (37.53)*  1.111 (37.63)*  1.102 (37.72)*  1.089 (37.89)*
0.95     1.237 (37.26)   1.173 (37.42)*  1.145 (37.51)*  1.122 (37.60)*  1.105 (37.70)*  1.093 (37.79)*  1.083 (37.89)*  1.071 (38.06)*
1.00     1.220 (37.42)   1.157 (37.58)*  1.129 (37.68)*  1.105 (37.77)*  1.089 (37.87)*  1.076 (37.96)*  1.067 (38.06)*  1.054 (38.22)*
=======  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============

Near the bound, a step of 0.05 um in wdata costs about 0.17 fJ and lowers the worst ratio
by 0.025 to 0.030, and a step in wn_out costs about 0.09 fJ and lowers it by 0.017 to
0.024. The cheapest eligible points therefore lie along a diagonal of the table.

10.2 Chosen point and drawn point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The chosen point is wclk = 0.42, wdata = 0.80, wn_out = 0.60 and wp_out = 0.42 um, at
37.100 fJ a cycle. Its worst ratio is 1.188 (tdf at ss_100C_1v60), a margin of 0.012.
The cell is drawn at this point.

The previous drawing had wn_out = 0.65 um, a point taken from a run with the wiring of
the drawing before it. With the wiring of its own extraction, the sweep chose
wn_out = 0.60 um instead, and the cell was redrawn there. The redraw takes 0.023 fF of
wiring from Q and less than 0.005 fF from each other net. Against the sweep with the
previous wiring, every worst ratio falls by at most 0.002 and every energy by 0.010 to
0.019 fJ, and the same 35 points are eligible. The previous widths now take 37.195 fJ,
0.095 fJ (0.26 %) more than the drawn point, with a margin of 0.029.

The next point, wdata = 0.75 um and wn_out = 0.70 um, is only 0.022 fJ (0.06 %) dearer
with the same margin at the precision of the table, which the sweep does not resolve. The
twelve points with wdata from 0.75 to 0.85 um and wn_out from 0.55 to 0.70 um were run
again at both corners with steps of at most 1 ps and bypass off. That run picks the
drawn point as well, at 37.152 fJ with a margin of 0.009, and places the next point
0.014 fJ (0.04 %) above it with a margin of 0.009. The margin of the drawn point is
about the 1 % by which the sweep's time step can move a delay.

The drawn point, the next point and the kit's cell are compared in the following table.
The area applies to the drawn cell.

=============================  ================  ================  =========================
figure                         drawn point       next point        sky130_fd_sc_hd__dlxtp_1
=============================  ================  ================  =========================
wdata, wn_out (um)             0.80, 0.60        0.75, 0.70
area (um2)                     20.64                               15.01 (5.52 x 2.72)
tt tgr, tgf (ps)               203.82, 173.04    208.51, 170.10    237.03, 178.83
tt tdr, tdf (ps)               213.75, 194.79    218.60, 193.72    260.21, 165.92
ss tgr, tgf (ps)               334.38, 295.18    343.00, 291.91    376.32, 296.92
ss tdr, tdf (ps)               350.71, 323.69    359.69, 323.64    404.65, 272.49
worst ratio, tt and ss         1.174, 1.188      1.168, 1.188      1.000, 1.000
margin                         0.012             0.012
tt slew at GATE, D (ps)        41.21, 38.86      41.07, 37.16      23.98, 24.89
tt energy per cycle (fJ)       37.100            37.122            34.972
tt from VPWR, vdrv (fJ)        22.791, 14.309    22.923, 14.199    26.357, 8.615
ss energy per cycle (fJ)       29.600            29.611            27.469
tt energy, no wiring (fJ)      28.570
=============================  ================  ================  =========================

The last row comes from the sweep deck at the drawn point with the wiring capacitors
removed (``kwire`` = 0). The wiring of the drawn cell accounts for 8.53 fJ of the
37.10 fJ, about half of it on GATE and GN, which switch every cycle. The D and GATE
inputs also load the drivers more than the kit's cell does, so ``vdrv`` supplies 1.66
times the energy that it supplies to the kit's cell.

11. ag12t_dlclkp_1
------------------

11.1 Sweep
^^^^^^^^^^

The sweep covers wnand from 0.70 to 0.85 um and wp_out from 0.65 to 0.80 um, each in
steps of 0.05 um, and wn_out at 0.42, 0.45, 0.50 and 0.55 um, with wclk at 0.42 um, 64
points in all. Every point works at both corners, and GCLK stays within 0.1 % of the
supply from its rails. Of the 64 points, 20 meet the delay bound.

GCLK rises when NG is pulled down through the NAND's two series nfets and the output pfet
pulls GCLK up. It falls when NG is pulled up through the NAND's CLK pfet and the output
nfet pulls GCLK down. The worst ratio is set by tcf at ss_100C_1v60 at 44 points and by
tcr at tt_025C_1v80 at the other 20. A wider output pfet speeds tcr but loads NG, which
slows tcf, and each pair of wnand and wn_out therefore has a best wp_out. The worst ratio
of the two corners is given in the following table, with the energy per cycle with GATE
high at tt_025C_1v80 in fJ in parentheses. An asterisk marks an eligible point.

=====  ======  ==============  ==============  ==============  ==============
wnand  wn_out  wp_out 0.65     0.70            0.75            0.80
=====  ======  ==============  ==============  ==============  ==============
0.70   0.42    1.279 (64.27)   1.293 (64.59)   1.307 (64.91)   1.320 (65.20)
0.70   0.45    1.245 (64.51)   1.258 (64.84)   1.272 (65.15)   1.285 (65.45)
0.70   0.50    1.251 (64.94)   1.214 (65.25)   1.226 (65.56)   1.239 (65.88)
0.70   0.55    1.264 (65.36)   1.214 (65.68)   1.192 (65.97)*  1.205 (66.27)
0.75   0.42    1.252 (64.97)   1.265 (65.30)   1.278 (65.62)   1.291 (65.92)
0.75   0.45    1.224 (65.24)   1.230 (65.55)   1.243 (65.86)   1.255 (66.17)
0.75   0.50    1.236 (65.65)   1.188 (65.97)*  1.197 (66.29)*  1.209 (66.60)
0.75   0.55    1.249 (66.09)   1.200 (66.40)*  1.163 (66.70)*  1.174 (67.00)*
0.80   0.42    1.230 (65.69)   1.242 (66.02)   1.255 (66.34)   1.267 (66.64)
0.80   0.45    1.213 (65.96)   1.207 (66.26)   1.219 (66.57)   1.231 (66.90)
0.80   0.50    1.225 (66.38)   1.176 (66.69)*  1.173 (67.00)*  1.185 (67.32)*
0.80   0.55    1.237 (66.81)   1.187 (67.11)*  1.145 (67.43)*  1.150 (67.73)*
0.85   0.42    1.211 (66.40)   1.223 (66.72)   1.235 (67.03)   1.247 (67.34)
0.85   0.45    1.203 (66.65)   1.188 (66.97)*  1.199 (67.28)*  1.211 (67.60)
0.85   0.50    1.215 (67.08)   1.166 (67.40)*  1.153 (67.71)*  1.164 (68.03)*
0.85   0.55    1.227 (67.51)   1.177 (67.82)*  1.135 (68.14)*  1.129 (68.44)*
=====  ======  ==============  ==============  ==============  ==============

The edge at CLK takes 66 to 70 ps at tt_025C_1v80 against 37 ps for the kit's cell,
because CLK drives the clock inverter, the pass gate, the feedback and the NAND. The
energy with GATE low runs from 27.80 to 28.83 fJ.

11.2 Chosen point and drawn point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The chosen point is wclk = 0.42, wnand = 0.75, wn_out = 0.50 and wp_out = 0.70 um, at
65.966 fJ a cycle with GATE high. CLK rising at tt_025C_1v80 sets its worst ratio
(1.188), a margin of 0.012. The cell is drawn at this point, which was also the least
point with the wiring of the previous drawing (66.308 fJ, margin 0.003).

The next point, wnand = 0.70, wn_out = 0.55 and wp_out = 0.75 um, is only 0.007 fJ
(0.01 %) dearer with a margin of 0.008, which the sweep does not resolve. The eight points
with wnand 0.70 and 0.75 um, wn_out 0.50 and 0.55 um and wp_out 0.70 and 0.75 um were run
again at both corners with steps of at most 1 ps and bypass off. That run picks the drawn
point as well, at 66.112 fJ with a margin of 0.009, and places the next point 0.013 fJ
above it with a margin of 0.007.

The drawn point, the next point and the kit's cell are compared in the following table.
The area applies to the drawn cell.

=============================  ================  ================  =========================
figure                         drawn point       next point        sky130_fd_sc_hd__dlclkp_1
=============================  ================  ================  =========================
wnand, wn_out, wp_out (um)     0.75, 0.50, 0.70  0.70, 0.55, 0.75
area (um2)                     22.52                               17.52 (6.44 x 2.72)
tt tcr, tcf (ps)               138.61, 107.71    136.89, 109.38    116.71, 94.50
ss tcr, tcf (ps)               210.31, 168.71    207.88, 169.73    185.31, 142.38
worst ratio, tt and ss         1.188, 1.185      1.173, 1.192      1.000, 1.000
margin                         0.012             0.008
tt slew at CLK, GATE (ps)      67.53, 26.35      66.24, 26.35      36.83, 24.36
tt energy, GATE high (fJ)      65.966            65.973            58.563
tt from VPWR, vdrv (fJ)        45.858, 20.108    46.292, 19.682    47.150, 11.413
tt energy, GATE low (fJ)       28.141            27.853            24.301
ss energy, GATE high (fJ)      52.610            52.614            45.864
ss energy, GATE low (fJ)       22.669            22.400            19.040
tt energy, no wiring (fJ)      53.765, 19.108
=============================  ================  ================  =========================

The last row gives both energies from the sweep deck at the drawn point with the wiring
capacitors removed. The wiring of the drawn cell accounts for 12.20 fJ with GATE high and
9.03 fJ with GATE low, mostly on CLK and CN. The load of CLK also makes ``vdrv`` supply
1.76 times the energy that it supplies to the kit's cell.

12. Latch and clock gate run
----------------------------

The figures of sections 10 and 11 come from the runs given in the following table. The
script is the one that sweeps ag12t_inv_1, and the two corners of a cell run side by
side, one thread each.

=============  =======================================================  =======================================================
item           ag12t_dlxtp_1                                            ag12t_dlclkp_1
=============  =======================================================  =======================================================
extraction     ``signoff extract signoff/ag12t.toml ag12t_dlxtp_1``     ``signoff extract signoff/ag12t.toml ag12t_dlxtp_1 ag12t_dlclkp_1``
command        ``tclsh bench/sizing.tcl ag12t_dlxtp_1``                 ``tclsh bench/sizing.tcl ag12t_dlxtp_1 ag12t_dlclkp_1``
simulator      ngspice-45                                               ngspice-45
run folders    ``build/sizing/dlxtp_1/<corner>``                        ``build/sizing/dlclkp_1/<corner>``
sweep table    ``doc/sizing_dlxtp_1.csv``                               ``doc/sizing_dlclkp_1.csv``
written        2026-12-20, 00:02 UTC                                    2026-12-19, 23:43 UTC
wall time      164 s on 2 cores                                         213 s on 2 cores
=============  =======================================================  =======================================================

The further runs of sections 10.2, 11.2 and 13 were made with the same simulator, one
thread each and at most two at a time, on the day of the sweep of each cell. They use
copies of the sweep decks with the grid, the ``tran`` line, the bypass option or
``kwire`` changed, a single-edge bench that holds the swept subcircuit of each deck, and
a copy of ``bench/latch_extracted.sp`` with the corner lines of ss_100C_1v60. These decks
are not committed.

13. Latch and clock gate checks
-------------------------------

13.1 Energy
^^^^^^^^^^^

The energy per cycle at tt_025C_1v80 of each drawn point is estimated as the sum of
a C V^2 over the switching nodes, where a is the number of rises per cycle. Gate and
overlap terms use the model values of section 6.1. Junctions use the area, isolated
sidewall and gate-edge sidewall terms of the model, each averaged over a 0 to 1.8 V
swing, on the drain and source areas and perimeters of the bench, half gaps included.
The wiring capacitors are taken from the bench. A capacitor between the input and
output of an inverter is counted twice, and every other capacitor once at each end. The
inner nodes of the feedback stacks and short-circuit current are left out.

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
GATE and D include the overlap of the kit driver (0.46 fF), and Q includes the 4 fF load
and the receiver (2.67 fF).

=======  ========  ========  ==========
node     C (fF)    a         E (fJ)
=======  ========  ========  ==========
GATE     3.90      1         12.63
GN       2.75      1         8.93
D        3.70      0.25      3.00
DN       2.89      0.25      2.34
M        4.93      0.25      3.99
MB       3.21      0.25      2.60
Q        7.75      0.25      6.28
=======  ========  ========  ==========

The node terms of ag12t_dlclkp_1 at its drawn point with GATE high are given in the
following table. The latch nodes do not switch while GATE is held.

=======  ========  ========  ==========
node     C (fF)    a         E (fJ)
=======  ========  ========  ==========
CLK      7.03      1         22.78
CN       3.34      1         10.84
NG       4.02      1         13.02
GCLK     7.96      1         25.78
=======  ========  ========  ==========

The estimates and the simulation are compared in the following table. The terms of the
input pins are drawn from ``vdrv`` and the rest from VPWR.

=======================  ===========  ================  ==========
figure                   hand (fJ)    simulated (fJ)    ratio
=======================  ===========  ================  ==========
dlxtp_1 from ``vdrv``    15.63        14.31             1.09
dlxtp_1 from VPWR        24.13        22.79             1.06
dlxtp_1 total            39.76        37.10             1.07
dlclkp_1 from ``vdrv``   22.78        20.11             1.13
dlclkp_1 from VPWR       49.64        45.86             1.08
dlclkp_1 total           72.41        65.97             1.10
=======================  ===========  ================  ==========

The estimates lie 6 to 13 % above the simulation. An error of 2 in the window, the
cycle count or a supply would show as a ratio near 0.5 or 2.

13.2 Delay
^^^^^^^^^^

One delay of each drawn point is simulated again in a second bench with a single edge.
It holds the swept subcircuit with the same drivers, load, junctions and wiring, runs
with steps of at most 1 ps and no bypass, and finds the 50 % crossings by linear
interpolation of the written waveforms instead of an ngspice measure. For
ag12t_dlxtp_1, GATE is held high and D falls once (tdf). For ag12t_dlclkp_1, GATE is
held high and CLK rises once (tcr). These are the edges that set the bound at
tt_025C_1v80.

The second simulation and the sweep are compared in the following table. The last
column shows the ratio that a swapped edge would give.

==========  ===========  ===============  ========  ==================
delay       sweep (ps)   second (ps)      ratio     against other edge
==========  ===========  ===============  ========  ==================
tdf         194.79       194.52           0.999     0.910 (tdr)
tcr         138.61       138.52           0.999     1.286 (tcf)
==========  ===========  ===============  ========  ==================

Both delays agree within 0.2 %, well inside the distance to the other edge and to a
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
tgr (ps)                    203.82        203.93        237.03        0.860
tgf (ps)                    173.04        173.09        178.83        0.968
tdr (ps)                    213.75        213.91        260.21        0.822
tdf (ps)                    194.79        195.01        165.92        1.175
slew at GATE, D (ps)        41.21, 38.86  41.20, 38.86  23.98, 24.89
energy per cycle (fJ)       37.103        37.141        34.972        1.062
from VPWR (fJ)              22.794        22.831        26.357
from ``vdrv`` (fJ)          14.310        14.310        8.615
==========================  ============  ============  ============  ==========

The three netlists of ag12t_dlclkp_1 are compared in the following table.

==========================  ============  ============  ============  ==========
figure                      schematic     extracted     kit           ext / kit
==========================  ============  ============  ============  ==========
tcr (ps)                    138.61        138.71        116.68        1.189
tcf (ps)                    107.71        107.80        94.50         1.141
slew at CLK, GATE (ps)      67.53, 26.35  67.54, 26.35  36.82, 24.36
energy, GATE high (fJ)      65.963        66.021        58.558        1.127
from VPWR (fJ)              45.855        45.913        47.146
from ``vdrv`` (fJ)          20.108        20.108        11.412
energy, GATE low (fJ)       28.133        28.198        24.299        1.160
==========================  ============  ============  ============  ==========

Every bench works, with the outputs within 0.5 % of the supply from their rails. The
schematic figures repeat those of the sweep at the drawn points within 0.01 ps and
0.01 fJ. The extracted cells are at most 0.12 % slower than the schematic on any edge and
draw at most 0.23 % more energy, so the decks agree with the drawn cells. Every delay of
the extracted cells is within the bound at tt_025C_1v80, the worst being tcr of
ag12t_dlclkp_1 at 1.189.

A copy of the bench with the corner lines set to ss_100C_1v60 gives a worst ratio of
1.189 for ag12t_dlxtp_1 (tdf) and 1.186 for ag12t_dlclkp_1 (tcf) on the extracted cells,
again at most 0.12 % slower than the schematic.

The runs are given in the following table. Both are made with
``OMP_NUM_THREADS=1 ngspice -b bench/latch_extracted.sp`` from the project root, with
ngspice-45 on one thread.

=============  =======================================================  =======================================================
item           ag12t_dlxtp_1                                            ag12t_dlclkp_1
=============  =======================================================  =======================================================
extraction     ``signoff extract signoff/ag12t.toml ag12t_dlxtp_1``     ``signoff extract signoff/ag12t.toml ag12t_dlxtp_1 ag12t_dlclkp_1``
netlist        ``build/extracted/ag12t_dlxtp_1.spice``                  ``build/extracted/ag12t_dlclkp_1.spice``
date           2026-12-20, 00:03 UTC                                    2026-12-19, 23:44 UTC
=============  =======================================================  =======================================================

The figures of ag12t_dlclkp_1 come from the run made before the width and wiring of
ag12t_dlxtp_1 were changed in the bench. The present bench repeats them within 0.01 ps
and 0.05 fJ, the largest change being the schematic with GATE low at 28.176 fJ. Because
the two cells share the time steps of one simulation, a change to one cell moves the
bypassed figures of the other. With bypass off, both versions of the bench give the
figures of ag12t_dlclkp_1 within 0.001 fJ of each other.

14. Limits of the latch and clock gate sweeps
---------------------------------------------

The junctions and wiring of the decks are those of the cells as drawn, and they stay the
same at every point of the sweep. Both cells are drawn at their chosen points, and the
figures of every other point hold only as far as its wiring would match that of the
drawn widths. The committed extracted bench runs at tt_025C_1v80 only.

Both drawn cells sit close to the bound. Each has a margin of 0.012 in the sweep, which
falls to 0.009 with 1 ps steps, and the extraction takes about 0.001 more. Added wiring
on the nets that set tdf or tcr and tcf will narrow the margins further.

The chosen points lie inside the grid in wdata, wnand, wn_out and wp_out. wclk of both
cells and wp_out of ag12t_dlxtp_1 are held at 0.42 um, the least width. wdata of
ag12t_dlxtp_1 gives the D inverter's nfet and pfet the same width, although only the
pfet sets tdf.

The kit's cells are simulated from their schematics, without junctions or wiring.
Without wiring, the drawn ag12t_dlxtp_1 draws 18 % less energy than the kit's cell, and
the drawn ag12t_dlclkp_1 draws 8 % less with GATE high and 21 % less with GATE low. Most
of the difference in sections 10.2 and 11.2 is therefore the wiring of the 12-track
layouts.
