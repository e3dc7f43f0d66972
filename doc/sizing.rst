.. ---------------------------------------------------------------------------
.. sizing.rst  device widths of the central cells against the kit
.. ---------------------------------------------------------------------------

=======================================================
ag12t_inv_1, ag12t_dlxtp_1 and ag12t_dlclkp_1 sizing
=======================================================

1. Design
=========

Each central cell is sized for the least energy per cycle at tt_025C_1v80 among the
points that work and meet the delay bound. The bound sets every point beside the kit's
cell of the same function and drive (sky130_fd_sc_hd__inv_1, __dlxtp_1 or __dlclkp_1) in
the same bench and the same simulation. Each delay, each output transition time, the
mean of the delays and the mean of the two transition times must be at most 1.2 times
the kit's, at tt_025C_1v80 and at ss_100C_1v60, and at both loads. The energy of the first load picks the point, and a
tie goes to the smaller total device width.

The kit's cells are taken as extracted from their own layouts. ``signoff extract`` reads
``signoff/hd_ref.toml``, a configuration of kind cells that names the kit's .mag files as
layout and the kit's CDL as schematic, matches each layout and writes its netlist under
``build/extracted/``. ``bench/kit_ref.tcl`` renames the three subcircuits ``hdx_inv_1``,
``hdx_dlxtp_1`` and ``hdx_dlclkp_1`` into ``build/kitref/hdx_cells.spice``, so that no
bench reads a name of the kit's library. Nothing of the kit is copied into the project.

The swept cell is a copy of its schematic with the widths as parameters, its drain and
source junctions as drawn, and the wiring capacitance of the drawn cell. For the latches
the wiring is copied by ``bench/wiring.tcl`` from the netlist that ``signoff extract``
writes for the drawn cell, less the capacitors between two supply or bias nets. The
inverter carries one capacitor of 0.48 fF on A and one on Y (``cwire``), within 0.012 fF
of the extracted wiring on each node with the A to Y coupling counted twice. Once the
cell is drawn at the chosen point, its extracted netlist takes the place of the swept
subcircuit in the same benches (``bench/*_compare.sp``, written by ``bench/compare.tcl``).

2. Benches
==========

The sweep decks are ``bench/inv_sizing.sp``, ``bench/dlxtp_sizing.sp`` and
``bench/dlclkp_sizing.sp``. Each holds five benches in one circuit: the swept cell and the
kit's cell at each of the two loads, and a copy of each for the pin capacitance. The
bench conditions are given in the following table.

=====================  ==============================================================
condition              value
=====================  ==============================================================
corners                tt_025C_1v80 (tt, 1.8 V, 25 C), ss_100C_1v60 (ss, 1.6 V, 100 C)
models                 ``libs.tech/combined/sky130.lib.spice``
clock                  100 MHz, ideal source edges of 50 ps
drivers                hdx_inv_1 on a supply of their own (``vdrv``), whose energy is
                       counted
load 1                 4 fF and the input of one hdx_inv_1
load 4                 4 fF and the inputs of four hdx_inv_1
thresholds             50 % for delays, 10 to 90 % for transition times
pin capacitance        an ideal 50 ps ramp on the pin, the charge given on the rise and
                       taken back on the fall over twice the swing, output on 4 fF
time step              at most 5 ps (inv_1) or 10 ps with bypass (latches)
``.spiceinit``         ``ngbehavior=hsa``, ``ng_nomodcheck``, one thread, the same at both
                       corners
=====================  ==============================================================

A point works when its output reaches 10 % of each rail within half a period of the edge
that moves it (inv_1), or stays within 10 % of the rail that it must hold from one eighth
of a period after each edge until the next (latches). A point that fails at either corner
or either load is not eligible. Each figure is defined in the header of its deck. The
kit's benches are measured on the first point of each share of the grid, in the same
transient as the swept cell.

3. Reference cells
==================

The kit's cells as extracted are described in the following table. The wiring leaves out
the capacitors between two supply or bias nets. The pin capacitance is the one measured
in the comparison runs of section 7 at tt_025C_1v80, set beside the value in the kit's
Liberty file of that corner.

==========================  =======  ===========  ==========  =====  ==========  ===========
kit cell                    devices  wiring (fF)  area (um2)  pin    pin C (fF)  Liberty (fF)
==========================  =======  ===========  ==========  =====  ==========  ===========
sky130_fd_sc_hd__inv_1            2         0.66        3.75  A           2.423        2.302
sky130_fd_sc_hd__dlxtp_1         18         5.51       15.01  GATE        1.992        1.751
sky130_fd_sc_hd__dlclkp_1        20         6.54       17.52  CLK         4.662        4.151
==========================  =======  ===========  ==========  =====  ==========  ===========

The measured pin capacitance holds the extracted wiring and the charge of the cell's own
output edges, so it lies above the Liberty figure, by 5 % for the inverter, 14 %
for the GATE of the latch with D low, and 12 % for the clock gate's CLK with GATE high.

4. ag12t_inv_1
==============

ag12t_inv_1 is a static inverter of one nfet_01v8 and one pfet_01v8_hvt, both single
fingers of 0.15 um, in 3 sites, the width of the kit's inv_1. The sweep covers Wn from
0.50 to 0.70 um and Wp from 0.75 to 1.00 um in steps of 0.05 um. A first pass of the same
deck over Wn 0.42 to 1.0 um and Wp 0.42 to 1.5 um placed the least eligible point inside
this grid. Its table was overwritten by the second pass and is not kept.

The energy per cycle at tt_025C_1v80 and load 1 is given in the following table, in fJ,
with Wn in rows and Wp in columns. The chosen point is marked with an asterisk.

================  =======  =======  =======  =======  =======  =======
wn / wp           0.75     0.80     0.85     0.90     0.95     1.00   
================  =======  =======  =======  =======  =======  =======
0.50              39.14    39.45    39.75    40.05    40.35    40.66  
0.55              39.57    39.88    40.18    40.48    40.78    41.08  
0.60              39.99    40.30    40.60*   40.90    41.20    41.50  
0.65              40.41    40.71    41.02    41.32    41.62    41.91  
0.70              40.82    41.13    41.43    41.73    42.03    42.33  
================  =======  =======  =======  =======  =======  =======

The worst ratio to the kit's cell over both corners and both loads is given in the
following table. The rise time of Y sets it in the columns up to Wp = 0.85 um, and the
fall time in the rows of Wn = 0.50 and 0.55 um.

================  =======  =======  =======  =======  =======  =======
wn / wp           0.75     0.80     0.85     0.90     0.95     1.00   
================  =======  =======  =======  =======  =======  =======
0.50              1.353    1.356    1.358    1.361    1.363    1.365  
0.55              1.336    1.248    1.228    1.230    1.232    1.234  
0.60              1.339    1.251    1.175*   1.113    1.116    1.118  
0.65              1.343    1.254    1.178    1.112    1.058    1.020  
0.70              1.346    1.257    1.181    1.117    1.062    1.016  
================  =======  =======  =======  =======  =======  =======

The chosen point is Wn = 0.60 um and Wp = 0.85 um. Its worst ratio is 1.175, set by the
rising transition of Y at ss_100C_1v60 and load 4. Both neighbours that draw less energy
fail the bound: Wn = 0.55 um by its falling transition at tt_025C_1v80 and load 4 (1.228),
and Wp = 0.80 um by its rising transition at ss_100C_1v60 and load 4 (1.251). The cell
draws 0.78 fJ (1.9 %) less than the kit's at load 1, in 1.5 times its area (5.63 um2
against 3.75 um2), the cost of the 12-track height.

The drawn cell, as extracted, is compared with the kit's cell in the following table.
The pin is A, and the slew is that of A, set by the driver.

======================  =======  =======  =======  =======  =======  =======  =======  =======
corner                  tt                                  ss                                
load                    1                 4                 1                 4               
netlist                 ag12t    kit      ag12t    kit      ag12t    kit      ag12t    kit    
======================  =======  =======  =======  =======  =======  =======  =======  =======
tpr (ps)                  83.06    73.49   145.10   126.14   119.32   105.42   199.74   173.12
tpf (ps)                  48.51    46.47    70.29    66.51    75.58    72.46   107.89   102.02
orise (ps)               143.36   124.21   274.35   236.12   199.90   172.19   377.78   322.72
ofall (ps)                59.48    55.27   112.06   101.79    91.35    84.63   174.46   157.38
worst ratio               1.154    1.000    1.162    1.000    1.161    1.000    1.171    1.000
energy (fJ)              40.536   41.317   64.285   65.107   32.533   33.177   50.864   51.538
pin C (fF)                2.308    2.423    2.308    2.423    2.256    2.368    2.256    2.368
A slew (ps)               39.99    41.19    39.33    40.47    55.28    56.97    54.62    56.17
======================  =======  =======  =======  =======  =======  =======  =======  =======

5. ag12t_dlxtp_1
================

5.1 Circuit
-----------

ag12t_dlxtp_1 is a positive latch of 16 devices in 13 sites. GATE drives an inverter (GN)
and, with GN, the pass gate from the data inverter (DN) to the storage node M. M drives
the storage inverter (MB), and MB returns to M through a clocked inverter that conducts
while GATE is low. Q is buffered from MB by two inverters, the first of which gives QN.
The sweep sets the widths in the following table, and every other device is 0.42 um.

============  ====================================================
width         devices
============  ====================================================
``wclk``      the GATE inverter and the pass gate (4 devices)
``wpullup``   the pfets of the data and QN inverters (2 devices)
``wn_out``    the output nfet
``wp_out``    the output pfet
============  ====================================================

The data and QN inverters are skewed. Their pfets lie on the path from D falling to Q
falling (tdf), which sets the bound, because the kit's latch is fast on that edge (243 ps
against 368 ps for D rising at tt_025C_1v80 and load 1). Their nfets lie only on the path
from D rising, which has time to spare, so they stay at the least width. The two pfets
take one width. In a pass with a width for each, whose table is not kept, the least
energies of the eligible points lay within 0.01 fJ of each other along a line on which
the two widths add to about 1.3 um, so a second axis bought nothing that the sweep could
resolve.

The output was first driven from M, as in the drawing that this section replaces. With
the output transition bounded, no point of that circuit was eligible. In a first pass of
the sweep deck with that circuit (pass gate 0.42 and 0.6 um, data inverter 0.55 to
1.05 um, output nfet 0.55 to 1.15 um, output pfet 0.75 to 1.25 um), the fall time of Q
stayed between 1.33 and 2.1 times the kit's at tt_025C_1v80 and load 1, because M is
charged through the pass gate and carried the output stage. That deck is not kept. With
Q buffered from MB, M carries only the storage inverter and the feedback, and the output
edge follows the QN inverter. The two extra devices cost two sites.

5.2 Sweep
---------

The sweep covers ``wclk`` 0.42 and 0.47 um and the other three widths in steps of
0.05 um around the chosen point, 54 points in all. Earlier passes of the
buffered circuit set the grid, and their tables are not kept. With both inverters
symmetric, tdf set the bound at nearly every point, and with the wiring of the first
buffered drawing only 3 of 162 points met it (at 1.193 to 1.198), all at an edge of that
grid. That led to the skew.

The energy per cycle at tt_025C_1v80 and load 1 is given in the following table for
``wclk`` = 0.42 um, in fJ. The chosen point is marked with an asterisk. Every point at
``wclk`` = 0.47 um draws more.

========================  =======  =======  =======
wpullup, wn_out / wp_out  0.80     0.85     0.90   
========================  =======  =======  =======
0.60, 0.60                43.80    43.87    43.94  
0.60, 0.65                43.89    43.97    44.04  
0.60, 0.70                43.99    44.06    44.13  
0.65, 0.60                43.95    44.01    44.09  
0.65, 0.65                44.04    44.11*   44.19  
0.65, 0.70                44.14    44.21    44.28  
0.70, 0.60                44.09    44.16    44.23  
0.70, 0.65                44.19    44.26    44.33  
0.70, 0.70                44.29    44.36    44.43  
========================  =======  =======  =======

The worst ratio over both corners and both loads at the same widths is given in the
following table.

========================  =======  =======  =======
wpullup, wn_out / wp_out  0.80     0.85     0.90   
========================  =======  =======  =======
0.60, 0.60                1.246    1.252    1.257  
0.60, 0.65                1.241    1.244    1.249  
0.60, 0.70                1.244    1.239    1.244  
0.65, 0.60                1.238    1.204    1.209  
0.65, 0.65                1.241    1.196*   1.201  
0.65, 0.70                1.244    1.190    1.195  
0.70, 0.60                1.238    1.164    1.169  
0.70, 0.65                1.241    1.167    1.161  
0.70, 0.70                1.244    1.170    1.155  
========================  =======  =======  =======

The chosen point is ``wclk`` = 0.42 um, ``wpullup`` = 0.65 um, ``wn_out`` = 0.65 um and
``wp_out`` = 0.85 um, with a worst ratio of 1.196, set by tdf at tt_025C_1v80 and load 1.
The neighbours that draw less energy fail the bound: ``wpullup`` = 0.60 um by tdf there
(1.244), ``wn_out`` = 0.60 um by tdf there (1.204), and ``wp_out`` = 0.80 um by the rise
time of Q at ss_100C_1v60 and load 4 (1.241). The cell draws 29 % less energy than the
kit's latch at load 1 (44.11 fJ against 62.25 fJ), in 1.63 times its area (24.40 um2
against 15.01 um2). Its GATE pin carries 1.35 times the kit's capacitance.

The drawn cell, as extracted, is compared with the kit's cell in the following table.
The pin is GATE with D low, and the slew is that of GATE, set by the driver.

======================  =======  =======  =======  =======  =======  =======  =======  =======
corner                  tt                                  ss                                
load                    1                 4                 1                 4               
netlist                 ag12t    kit      ag12t    kit      ag12t    kit      ag12t    kit    
======================  =======  =======  =======  =======  =======  =======  =======  =======
tgr (ps)                 305.14   343.37   367.51   396.27   508.22   563.49   589.56   632.06
tgf (ps)                 268.38   300.61   289.59   322.27   452.01   514.33   483.29   546.23
tdr (ps)                 326.80   368.31   389.24   421.30   546.33   591.24   627.67   659.81
tdf (ps)                 290.62   242.95   311.90   264.58   482.95   411.31   514.29   443.15
orise (ps)               145.15   127.30   275.16   237.35   203.68   177.90   379.78   325.56
ofall (ps)                60.69    61.70   105.88   106.85    91.47    93.37   163.12   164.63
worst ratio               1.196    1.000    1.179    1.000    1.174    1.000    1.167    1.000
energy (fJ)              44.118   62.255   50.082   68.226   35.459   49.807   40.071   54.427
pin C (fF)                2.694    1.992    2.694    1.992    2.624    1.942    2.624    1.942
GATE slew (ps)            50.85    38.15    50.85    38.15    67.31    50.05    67.31    50.05
======================  =======  =======  =======  =======  =======  =======  =======  =======

6. ag12t_dlclkp_1
=================

ag12t_dlclkp_1 is a latch-based clock gate of 18 devices in 12 sites. GATE is stored in
a latch (E) that is transparent while CLK is low, and a NAND of CLK and E drives the
output inverter to GCLK. The sweep sets ``wclk`` (the CLK inverter and the pass gate),
``wnand`` (the four NAND devices), ``wn_out`` and ``wp_out`` (the output inverter), and
every other device is 0.42 um. The grid covers ``wclk`` 0.42 and 0.47 um, ``wnand`` 0.42,
0.45 and 0.50 um, and the output widths in steps of 0.05 um around the chosen point, 54
points in all. Earlier passes over ``wnand`` from 0.45 to 0.9 um, with the wiring of the
previous drawing, set the grid, and their tables are not kept.

The energy per cycle at tt_025C_1v80 and load 1 with GATE high is given in the following
table for ``wclk`` = 0.42 um, in fJ. Every point at ``wclk`` = 0.47 um draws more.

======================  =======  =======  =======
wnand, wn_out / wp_out  0.80     0.85     0.90   
======================  =======  =======  =======
0.42, 0.55              65.88    66.15    66.43  
0.42, 0.60              66.25    66.53*   66.80  
0.42, 0.65              66.64    66.92    67.18  
0.45, 0.55              66.35    66.64    66.92  
0.45, 0.60              66.73    67.02    67.30  
0.45, 0.65              67.12    67.40    67.68  
0.50, 0.55              67.13    67.42    67.71  
0.50, 0.60              67.52    67.81    68.10  
0.50, 0.65              67.90    68.19    68.48  
======================  =======  =======  =======

The worst ratio over both corners and both loads at the same widths is given in the
following table.

======================  =======  =======  =======
wnand, wn_out / wp_out  0.80     0.85     0.90   
======================  =======  =======  =======
0.42, 0.55              1.223    1.227    1.230  
0.42, 0.60              1.217    1.146*   1.137  
0.42, 0.65              1.220    1.149    1.090  
0.45, 0.55              1.211    1.210    1.214  
0.45, 0.60              1.214    1.143    1.119  
0.45, 0.65              1.218    1.147    1.088  
0.50, 0.55              1.208    1.191    1.195  
0.50, 0.60              1.211    1.142    1.097  
0.50, 0.65              1.215    1.145    1.086  
======================  =======  =======  =======

The chosen point is ``wclk`` = 0.42 um, ``wnand`` = 0.42 um, ``wn_out`` = 0.60 um and
``wp_out`` = 0.85 um, with a worst ratio of 1.146, set by the rising transition of GCLK at
ss_100C_1v60 and load 4. The NAND and the clock path are at the least width. The
neighbours that draw less energy fail the bound: ``wn_out`` = 0.55 um by its falling
transition at ss_100C_1v60 and load 4 (1.227), and ``wp_out`` = 0.80 um by its rising
transition there (1.217). The cell draws 27 % less energy than the kit's with GATE high
and 39 % less with GATE low, in 1.29 times its area (22.52 um2 against 17.52 um2).

The drawn cell, as extracted, is compared with the kit's cell in the following table.
The pin is CLK with GATE high, and the slew is that of CLK, set by the driver.

======================  =======  =======  =======  =======  =======  =======  =======  =======
corner                  tt                                  ss                                
load                    1                 4                 1                 4               
netlist                 ag12t    kit      ag12t    kit      ag12t    kit      ag12t    kit    
======================  =======  =======  =======  =======  =======  =======  =======  =======
tcr (ps)                 151.26   160.47   213.79   213.98   241.92   264.97   323.61   334.90
tcf (ps)                 135.33   133.71   160.11   156.18   224.04   207.09   261.31   240.12
orise (ps)               147.01   131.85   276.02   241.17   208.33   187.91   382.78   333.85
ofall (ps)                72.00    65.55   123.64   111.21   112.09    99.02   194.34   171.23
worst ratio               1.115    1.000    1.145    1.000    1.132    1.000    1.147    1.000
energy (fJ)              66.584   90.703   90.442  114.644   53.159   72.390   71.591   90.901
energy GATE low (fJ)     28.852   47.022   28.832   47.021   23.373   37.726   23.369   37.727
pin C (fF)                4.334    4.662    4.334    4.662    4.215    4.560    4.215    4.560
CLK slew (ps)             64.77    67.15    64.77    67.15    86.92    89.94    86.91    89.93
======================  =======  =======  =======  =======  =======  =======  =======  =======

7. Extracted cells
==================

Each drawn cell is also run from its extracted netlist in the sweep's benches. The
comparison deck ``bench/<cell>_compare.sp`` is the sweep deck with the extracted netlist
in the swept subcircuit's place and the grid cut to the chosen point. ``bench/compare.tcl``
writes it, after it has checked that the schematic is drawn at the chosen widths of the
sweep table, and ``tests/sizing_compare.test`` holds each committed deck equal to the
generator's output. ``tclsh bench/sizing.tcl --compare`` runs, at both corners, the sweep
deck cut to the chosen point and the comparison deck, and writes
``doc/sizing_<cell>_extracted.csv``.

The largest difference between the extracted netlist and the swept schematic at the
chosen point, over both corners and both loads, is given in the following table.

==============  =================  ===================  ==================
cell            largest delay (%)  largest slew (%)     energy (%)
==============  =================  ===================  ==================
ag12t_inv_1                  0.34                 0.78                0.16
ag12t_dlxtp_1                0.12                 0.02                0.01
ag12t_dlclkp_1               0.08                 0.09                0.12
==============  =================  ===================  ==================

Every drawn cell meets the bound at both corners and both loads as extracted, and the
tables of sections 4 to 6 give its figures.

ag12t_dlxtp_1 was first drawn at the least-energy point of its sweep, with ``wn_out`` =
0.55 um. There the extracted netlist and the swept schematic part at ss_100C_1v60 only.
The fall time of Q at load 4 came out at 198.43 ps from the extraction against 195.10 ps
from the schematic, 1.205 and 1.185 times the kit's, while the two agree within 0.03 % at
tt_025C_1v80. That run is kept as ``doc/sizing_dlxtp_1_refused_extracted.csv``. The
cause is the form of the width. With ``ngbehavior=hsa``, which signoff sets for sky130
and the sizing runs copy, ngspice treats a width written as a number differently from
the same width written as an expression, as the sweep decks write every width. The
bench ``bench/width_form.sp``, run with ``ngspice -b`` on 2026-12-20 in a folder with that
``.spiceinit``, gives the drain current of a lone nfet_01v8 at ss_100C_1v60 in both forms,
as in the following table. Without ``hsa`` both forms give the expression's figure.

=========  ===============  ===================
W (um)     number (uA)      expression (uA)
=========  ===============  ===================
0.42       99.635           99.635
0.55       140.222          140.377
0.551      140.556          140.699
0.60       156.738          156.738
=========  ===============  ===================

The extracted netlist writes its widths as numbers, as signoff simulates them, so the
comparison run decides. The point is listed as refused in ``bench/sizing_lib.tcl`` with
its reason, the sweep passes over it, and the cell is drawn at the next eligible point.

8. Hand calculation
===================

ag12t_inv_1 is an inverter with one nfet_01v8 of 0.60 um and one pfet_01v8_hvt of
0.85 um, both 0.15 um long. Its energy, delays, output transition times and pin
capacitance are estimated here by hand at tt_025C_1v80 (tt models, 1.8 V, 25 C) and
load 1, and each estimate is compared with the extracted cell in the comparison run of
section 7. Those figures are the row ``extracted`` of
``doc/sizing_inv_1_extracted.csv``, written from ``bench/inv_compare.sp``, which places
``build/extracted/ag12t_inv_1.spice`` in the benches of ``bench/inv_sizing.sp``. In that
bench A is driven by hdx_inv_1 (the kit's sky130_fd_sc_hd__inv_1 extracted from its own
layout, with a 0.65 um nfet and a 1.00 um pfet) on its own supply ``vdrv``, and Y drives
4 fF (``cload``) and one hdx_inv_1 input. A toggles once per 10 ns cycle.

Every comparison is given as estimate / simulated. A factor of 2 in either figure is
caught when this ratio lies within a factor of 1.41 (the square root of 2) of 1, because
the factor would then move it outside that band.

The files read are listed in the following table. The PDK files are in
``$PDK_ROOT/sky130A/libs.tech/combined/continuous``.

=====================================  ====================================================
file                                   used for
=====================================  ====================================================
``bench/inv_sizing.sp``                definitions of the figures, ``cload``, the supplies
                                       of driver, cell and receiver
``bench/inv_compare.sp``               the comparison run with the extracted cell
``build/extracted/ag12t_inv_1.spice``  devices X0 and X1 (w, ad, pd), wiring Cw0 to Cw14
``build/kitref/hdx_cells.spice``       hdx_inv_1 devices X0 and X1 (w, ad, pd), wiring
                                       Cw0 to Cw14
``doc/sizing_inv_1_extracted.csv``     simulated figures, rows ``extracted`` and
                                       ``sky130_fd_sc_hd__inv_1`` at tt_025C_1v80, load 1
``models_fet.spice``                   bins ``nshort_model.40``, ``phighvt_model.40`` and
                                       ``phighvt_model.32``
``parameters_fet_tt.spice``            ``sw_tox_lv_corner``, ``sw_nsd_pw_cj``,
                                       ``sw_psd_nw_cj``
``models_global.spice``                ``sw_tox_lv_nom``, ``sw_func_tox_lv_ratio``,
                                       ``sw_func_nsd_pw_cj``, ``sw_func_psd_nw_cj``
=====================================  ====================================================

The benches set ``.option scale=1e-6``, so every width, area and perimeter is in microns.
The nfets of 0.60 um (ag12t_inv_1) and 0.65 um (hdx_inv_1) fall in bin
``nshort_model.40`` of ``sky130_fd_pr__nfet_01v8`` (L from 0.15 to below 0.18 um, W from
0.55 to below 1.0 um). The 0.85 um pfet falls in ``phighvt_model.40`` of
``sky130_fd_pr__pfet_01v8_hvt`` with the same ranges, and the 1.00 um pfet of hdx_inv_1
in ``phighvt_model.32`` (W from 1.0 to below 3.0 um). The two pfet bins carry the same
capacitance parameters. At tt ``sw_tox_lv`` (``sw_tox_lv_corner`` plus
``sw_tox_lv_mc``, which is 0) equals ``sw_tox_lv_nom`` (4.148E-9 m), so
``sw_func_tox_lv_ratio`` is 1. ``sw_nsd_pw_cj`` is 1.35E-3, so ``sw_func_nsd_pw_cj`` is 1,
and ``sw_psd_nw_cj`` is 7.408E-4, so ``sw_func_psd_nw_cj`` is 7.408E-4 / 7.3802E-4 =
1.00377. The last factor multiplies the three pfet junction coefficients.

The parameters used are given in the following table as written in the bins, before the
switch functions are applied.

=================  =====================  =====================================
parameter          nshort_model.40        phighvt_model.40 and phighvt_model.32
=================  =====================  =====================================
toxe (m)           4.148E-9               4.23E-9
epsrox             3.9                    3.9
dlc (m)            9.87908E-9             -2.56E-9
dwc (m)            0                      0
cgso, cgdo (F/m)   2.449068E-10           5.93202E-11
cf (F/m)           1.4067E-12             1.2E-11
cgsl, cgdl (F/m)   0                      7.513892E-12
cgbo (F/m)         1E-13                  0
cjs (F/m2)         1.35E-3                7.433E-4
mjs                0.44                   0.34629
pbs (V)            0.729                  0.6587
cjsws (F/m)        3.67354204E-11         9.2435E-11
mjsws              9E-4                   0.26859
pbsws (V)          0.2                    0.7418
cjswgs (F/m)       2.38232788E-10         2.4701E-10
mjswgs             0.8                    0.70393
pbswgs (V)         0.95578                1.3925
tcj, tcjsw (1/K)   7.92E-4, 1E-5          1.2407E-3, 0
tcjswg (1/K)       0                      2E-12
tpb, tpbsw (V/K)   1.2287E-3, 0           1.9551E-3, 1.4242E-4
tpbswg (V/K)       0                      0
tnom (C)           30                     30
capmod, permod     2, 1                   2, 1
=================  =====================  =====================================

The gate capacitance per area is Cox = epsrox eps0 / toxe, and the length for capacitance
is L - 2 dlc. With ``dwc`` = 0 the width for capacitance and for the junctions is the
drawn width. The overlap on each side is (cgso + cf) W, which is how BSIM4 forms it. The
derived values are given in the following table.

=====================================  =========  =============
quantity                               nfet_01v8  pfet_01v8_hvt
=====================================  =========  =============
Cox (fF/um2)                           8.325      8.163
length for capacitance (um)            0.13024    0.15512
overlap per side, cgso + cf (fF/um)    0.24631    0.07132
=====================================  =========  =============

The drain junction is taken from the area term (``cjs``, ``mjs``, ``pbs``), the sidewall
away from the gate (``cjsws``, ``mjsws``, ``pbsws``) and the gate-edge sidewall
(``cjswgs``, ``mjswgs``, ``pbswgs``). The drain has no parameters of its own, so it takes
the source values. With ``permod`` = 1 the perimeter pd includes the gate edge, so the
sidewall length is pd - W and the gate edge is W. Each term is the junction charge over a
reverse bias of 0 to V = 1.8 V divided by V, that is C0 pb ((1 + V/pb)^(1-m) - 1) /
((1 - m) V). Both drains of an inverter see exactly this swing, the nfet drain against
its p-well at ground and the pfet drain against its n-well at the supply. The
coefficients and potentials are moved from tnom = 30 C to 25 C with the ``tcj`` and
``tpb`` terms, which changes none of them by more than 1.5 %.

The averaged drain junctions of the four devices are given in the following table, in fF.

====================  =====  ========  =======  =====  ========  =========  =======  =======
device                W      ad (um2)  pd (um)  area   sidewall  gate edge  average  at 0 V
====================  =====  ========  =======  =====  ========  =========  =======  =======
ag12t_inv_1 X0 nfet   0.60   0.159     1.73     0.156  0.041     0.090      0.287    0.399
ag12t_inv_1 X1 pfet   0.85   0.22525   2.23     0.128  0.105     0.153      0.387    0.507
hdx_inv_1 X0 nfet     0.65   0.169     1.82     0.166  0.043     0.097      0.306    0.426
hdx_inv_1 X1 pfet     1.00   0.26      2.52     0.148  0.116     0.180      0.444    0.583
====================  =====  ========  =======  =====  ========  =========  =======  =======

8.1 Energy
----------

Each cycle charges Y once from VPWR and A once from ``vdrv``, so the energy per cycle is
C_Y V^2 from VPWR and C_A V^2 from ``vdrv``, with V = 1.8 V. A capacitor from a switching
node to a supply or to ground draws C V per cycle from the supply of the cell that drives
the node. A capacitor between two nodes that swing in opposite directions (the A and Y of
one cell) draws 2 C V, so it is counted twice. The gate term is Cox W Leff with the length
for capacitance, and the wiring is the capacitors Cw of the two extracted netlists. In
both cells Cw0 to Cw3 join A to VGND, VNB, VPB and VPWR, Cw4 joins A to Y, and Cw8, Cw11,
Cw13 and Cw14 join Y to VGND, VNB, VPB and VPWR.

C_Y holds the load, the input of the receiver and the output of ag12t_inv_1, as in the
following table.

==========================================================  ========
term on Y                                                   C (fF)
==========================================================  ========
``cload``                                                   4.000
receiver hdx_inv_1, nfet gate, Cox W Leff (W 0.65)          0.705
receiver hdx_inv_1, pfet gate, Cox W Leff (W 1.00)          1.266
receiver overlaps to its rails                              0.231
receiver overlaps to its output, counted twice              0.463
receiver wiring Cw0 to Cw3                                  0.272
receiver wiring Cw4, counted twice                          0.095
ag12t_inv_1 nfet drain junction                             0.287
ag12t_inv_1 pfet drain junction                             0.387
ag12t_inv_1 overlaps to A, counted twice                    0.417
ag12t_inv_1 wiring Cw8, Cw11, Cw13, Cw14                    0.345
ag12t_inv_1 wiring Cw4, counted twice                       0.128
**C_Y**                                                     **8.596**
==========================================================  ========

C_A holds the input of ag12t_inv_1 and the output of the driver, with its own drain
junctions and the wiring of its Y in hdx_inv_1, as in the following table.

==========================================================  ========
term on A                                                   C (fF)
==========================================================  ========
ag12t_inv_1 nfet gate, Cox W Leff (W 0.60)                  0.651
ag12t_inv_1 pfet gate, Cox W Leff (W 0.85)                  1.076
ag12t_inv_1 overlaps to the rails                           0.208
ag12t_inv_1 overlaps to Y, counted twice                    0.417
ag12t_inv_1 wiring Cw0 to Cw3                               0.357
ag12t_inv_1 wiring Cw4, counted twice                       0.128
driver hdx_inv_1 nfet drain junction                        0.306
driver hdx_inv_1 pfet drain junction                        0.444
driver overlaps to its input, counted twice                 0.463
driver wiring Cw8, Cw11, Cw13, Cw14                         0.341
driver wiring Cw4, counted twice                            0.095
**C_A**                                                     **4.486**
==========================================================  ========

The estimates are compared with the simulation in the following table.

=========  ======  =============  ==============  ===================
supply     C (fF)  estimate (fJ)  simulated (fJ)  estimate/simulated
=========  ======  =============  ==============  ===================
VPWR       8.596   27.851         27.102 (epwr)   1.028
``vdrv``   4.486   14.536         13.433 (edrv)   1.082
total      13.082  42.387         40.536          1.046
=========  ======  =============  ==============  ===================

Both supplies agree within 9 %, so a factor of 2 in either figure would be caught. The
energy per cycle is the same whichever edge comes first, so it cannot show an exchange
of the edges. An exchange of the two supplies would be caught, because the VPWR estimate
over the ``vdrv`` figure is 2.073 and the ``vdrv`` estimate over the VPWR figure is 0.536.

The short-circuit charge, which flows from a supply to ground while both devices of a
cell conduct, is not estimated, because it depends on the input ramp and on both device
currents through the transition. It adds to both simulated figures. The bias-dependent
pfet overlap (``cgdl``, at most 0.006 fF in ag12t_inv_1 and 0.008 fF in hdx_inv_1) and
the nfet gate-to-bulk overlap (``cgbo`` times the length, 1.3E-5 fF) are left out. The
gate term overstates an inverter input by about a quarter (8.4). With the simulated pin
capacitances in place of the hand terms for the two inputs (2.423 fF for hdx_inv_1 from
the kit row of the same file, 2.308 fF for ag12t_inv_1), C_Y is 7.987 fF and C_A is
3.957 fF, and both supplies come out at 0.95 of the simulation (25.878 fJ and 12.822 fJ).
The hand method does not resolve the remaining 4.5 %.

8.2 Delay
---------

The delay of each edge is estimated as 0.69 R C_Y with R = 0.75 V / Ion and V = 1.8 V,
and C_Y is the 8.596 fF of 8.1. Ion is the printed drain current of a lone device at the
width of the cell with Vgs and Vds of 1.8 V in magnitude, 114.0 uA for the pfet (``idp``)
on the rising edge and 269.4 uA for the nfet (``idn``) on the falling edge. The estimate
assumes a step at A, while the bench applies the output of the driver, a ramp of 39.99 ps
(10 to 90 %).

The estimates are compared with the simulation in the following table. The swapped
columns set the estimate of the other edge against the same simulated figure.

=====  ======  ======  =============  ==============  ==========  =============  ==========
edge   Ion     R       estimate (ps)  simulated (ps)  estimate/   swapped        swapped/
       (uA)    (kΩ)                                   simulated   estimate (ps)  simulated
=====  ======  ======  =============  ==============  ==========  =============  ==========
tpr    114.0   11.842  70.24          83.06           0.846       29.72          0.358
tpf    269.4   5.011   29.72          48.51           0.613       70.24          1.448
=====  ======  ======  =============  ==============  ==========  =============  ==========

Both estimates fall short of the simulation, by 12.82 ps on the rising and 18.79 ps on the
falling edge, which is 0.32 and 0.47 of the ramp at A. The falling edge is the further off
because the ramp is the larger share of the faster edge. The rising delay lies within the
1.41 band, so a factor of 2 in tpr would be caught. The falling delay does not, so tpf
alone catches a factor of 2 only when the simulated figure is too large (the ratio would
fall to 0.31) and not when it is too small (the ratio would rise to 1.23). An exchange of
the edges is caught. It gives ratios of 0.358 and 1.448, and the estimated tpr / tpf
(idn / idp = 2.363) would become 0.423 against the simulated 1.712.

8.3 Output transition
---------------------

The 10 to 90 % transition time of Y is estimated as 2.2 R C_Y with the R of 8.2 and the
C_Y of 8.1. A floor is given with it, the time in which a device that delivered its full
Ion over the whole swing would move Y by 80 % of 1.8 V (0.8 C_Y V / Ion). The device
delivers less than Ion over most of the swing, so the simulated figure should lie above
the floor.

The estimates are compared with the simulation in the following table, with the swapped
columns formed as in 8.2.

=====  ======  ==========  =============  ==============  ==========  =============  ==========
edge   R       floor (ps)  estimate (ps)  simulated (ps)  estimate/   swapped        swapped/
       (kΩ)                                               simulated   estimate (ps)  simulated
=====  ======  ==========  =============  ==============  ==========  =============  ==========
orise  11.842  108.58      223.95         143.36          1.562       94.77          0.661
ofall  5.011   45.95       94.77          59.48           1.593       223.95         3.765
=====  ======  ==========  =============  ==============  ==========  =============  ==========

Both estimates are high by about the same factor, so the ratio alone misses a factor of 2
when the simulated figure is too large (the ratio would fall to 0.78 and 0.80). The
simulated times lie between the floor and the estimate on both edges, at 1.32 and 1.29
times the floor. A factor of 2 in either direction would move them outside that range on
both edges (to 0.66 and 0.65 of the floor, or to 1.28 and 1.25 times the estimate), so
the pair of bounds catches it. A factor of 2 on one edge only would also move the
simulated orise / ofall from 2.410 to 4.82 or 1.21. An exchange of the edges is caught.
It gives ratios of 0.661 and 3.765, and the estimated orise / ofall, 2.363, which agrees
with the simulated 2.410 within 2 %, would become 0.423.

8.4 Pin capacitance
-------------------

The capacitance of A is estimated as the gate term of both devices, their overlaps to the
rails, their overlaps to Y counted twice and the wiring of the cell on A, in which Cw4
(A to Y) is also counted twice. In the ``cpin`` bench A is driven by an ideal 50 ps ramp
and Y carries 4 fF alone, so Y swings fully against A and the count of two holds. The
terms are given in the following table.

==========================================================  ========
term on A                                                   C (fF)
==========================================================  ========
nfet gate, Cox W Leff (W 0.60)                              0.651
pfet gate, Cox W Leff (W 0.85)                              1.076
overlaps to the rails                                       0.208
overlaps to Y, counted twice                                0.417
wiring Cw0 to Cw3                                           0.357
wiring Cw4, counted twice                                   0.128
**estimate**                                                **2.837**
simulated (``cpin``)                                        2.308
estimate/simulated                                          1.229
==========================================================  ========

The estimate is 23 % high and lies within the 1.41 band, so a factor of 2 would be caught
(the ratio would move to 0.61 or 2.46). ``cpin`` is defined over both edges together, so
it cannot show an exchange of the edges. The same terms give 3.032 fF for the input of
hdx_inv_1 against 2.423 fF simulated in the kit row of the same file (ratio 1.251), so
the method overstates an inverter input by about a quarter in both cells. The bias
dependence of the gate charge is not estimated, because no single model parameter gives
it. It covers depletion below threshold and the charge-centroid correction of
``capmod`` = 2 (``acde``, ``moin``), and both keep the gate charge below Cox W Leff V.
The bias-dependent pfet overlap (``cgdl``, at most 0.006 fF) is left out.

8.5 Summary
-----------

The four checks are summarised in the following table.

======================  ========  =========  ==================  ===========================
figure                  estimate  simulated  estimate/simulated  factor of 2 caught
======================  ========  =========  ==================  ===========================
energy, VPWR (fJ)       27.851    27.102     1.028               yes
energy, ``vdrv`` (fJ)   14.536    13.433     1.082               yes
energy, total (fJ)      42.387    40.536     1.046               yes
tpr (ps)                70.24     83.06      0.846               yes
tpf (ps)                29.72     48.51      0.613               only a simulated figure
                                                                 too large
orise (ps)              223.95    143.36     1.562               with the floor
ofall (ps)              94.77     59.48      1.593               with the floor
cpin (fF)               2.837     2.308      1.229               yes
======================  ========  =========  ==================  ===========================

An exchange of the rising and falling edges is caught on both the delays and the
transition times, and does not apply to the energy or to ``cpin``.

9. Runs
=======

The figures of this datasheet come from the runs given in the following table, all with
ngspice-45, one thread a process, on the netlists of ``tclsh bench/kit_ref.tcl`` and
``signoff extract signoff/ag12t.toml``.

===================  ===================================================  ===================  ========
run                  command                                              written (UTC)        wall (s)
===================  ===================================================  ===================  ========
kit reference cells  ``tclsh bench/kit_ref.tcl``                          2026-12-20 03:48:36
inv_1 sweep          ``tclsh bench/sizing.tcl --jobs 8 ag12t_inv_1``      2026-12-20 07:44:52  67.9
inv_1 comparison     ``tclsh bench/sizing.tcl --compare ag12t_inv_1``     2026-12-20 04:03:13  36.4
dlclkp_1 sweep       ``tclsh bench/sizing.tcl --jobs 8 ag12t_dlclkp_1``   2026-12-20 07:51:53  420.6
dlclkp_1 comparison  ``tclsh bench/sizing.tcl --compare ag12t_dlclkp_1``  2026-12-20 05:09:40  74.9
dlxtp_1 refused      ``tclsh bench/sizing.tcl --compare ag12t_dlxtp_1``   2026-12-20 06:30:30  49.5
dlxtp_1 sweep        ``tclsh bench/sizing.tcl --jobs 8 ag12t_dlxtp_1``    2026-12-20 07:59:50  476.4
dlxtp_1 comparison   ``tclsh bench/sizing.tcl --compare ag12t_dlxtp_1``   2026-12-20 07:07:42  50.7
===================  ===================================================  ===================  ========

Each sweep ran with eight workers, four shares of its longest width list a corner, on a
host with a 2.0 GHz Xeon. Earlier runs of the same decks with two and six workers, on the
same netlists, gave every figure of the three tables identical. The comparison runs came
before the last sweeps, and their sweep-deck rows repeat the sweep tables exactly. The
refused run is that of section 7, with the cell drawn at ``wn_out`` = 0.55 um.

The earlier passes quoted in sections 4 to 6 ran on 2026-12-20 with the same command on
earlier grids, and for ag12t_dlxtp_1 on earlier forms of its deck. Their tables were
overwritten and are not kept, so their figures stand as reported here and nowhere else.

The sweep tables (``doc/sizing_<cell>.csv``) hold every figure of every point at both
corners and both loads, marked eligible, refused or chosen. The comparison tables
(``doc/sizing_<cell>_extracted.csv``) hold the schematic, the extracted cell and the kit's
cell at each corner and load.

10. Limits
==========

The wiring and junctions of each sweep are those of the cell as drawn at its chosen
point, and they are applied unchanged at every point of the grid. A point far from the
drawn one would be drawn with other wiring.

Only the widths of sections 5.1 and 6 are swept. The storage and feedback devices stay at
0.42 um in both latches, and so do the GATE inverter of the clock gate and the nfets of
the skewed inverters of ag12t_dlxtp_1.

The latch decks take steps of at most 10 ps with bypass on. A ratio within 0.01 of the
bound is near the resolution of the sweep, and ag12t_dlxtp_1 meets it with 0.004 to
spare on tdf at tt_025C_1v80 and load 1, as swept and as extracted. ag12t_inv_1 and
ag12t_dlclkp_1 keep 0.025 and 0.054.

The hand calculation covers ag12t_inv_1 alone, one point for each kind of figure. The
latches' figures of the same kinds come from the same measures in the same decks.

ag12t_dlxtp_1 takes 13 sites (24.40 um2 against 15.01 um2 for the kit's latch). The three
inverters on its right side, with a step between the QN and output devices, set that
width. A floorplan that moves the data inverter into the latch strips might save sites,
and has not been tried.

Setup, hold and the least pulse width are not part of the sizing. They belong to the
characterisation of the cells.
