.. ---------------------------------------------------------------------------
.. gauge-sky130_fd_sc_hd.rst  written by bin/gauge-kit-report, not by hand
.. ---------------------------------------------------------------------------

===============================
sky130_fd_sc_hd gauge datasheet
===============================

This datasheet is written by ``bin/gauge-kit-report`` from the run folder
``build/gauge/sky130_fd_sc_hd`` of ``make gauge-kit``, and every run of the target writes
it again.

1. Design
=========

The gauge is run in list mode on the high-density cells of the kit against
``template/sky130_fd_sc_hd.tcl``, which holds the kit's own frame, rails, wells and
keep-outs. Each finding is kept, and the cause of each class of finding is given in
section 3.

The run is described in the following table.

============  ================================
item          value
============  ================================
commit        bedc76be6444
run finished  2026-12-19 23:36 UTC
cells         437
checks        grid lef abut wells access
wall time     125.3 s, Magic start-up included
last line     ``GAUGE FINDINGS 753``
============  ================================

The run was made by the following command.

::

    tclsh bin/aglet-gauge --list --template template/sky130_fd_sc_hd.tcl --mag $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__*.mag --lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef --out build/gauge/sky130_fd_sc_hd

2. Counts
=========

The findings are counted by check and rule in the following table, with the number of
cells that they name.

======  ===============  ========  =====
check   rule             findings  cells
======  ===============  ========  =====
abut    shared_mismatch  160       57
abut    spacing_risk     320       27
access  no_access        162       97
grid    height           7         7
grid    pin_layer        58        49
grid    rail             2         1
lef     obs_phantom      3         1
lef     pin_label        14        2
lef     site             4         4
wells   nwell_edge       3         3
wells   nwell_notch      20        20
all                      753
======  ===============  ========  =====

3. Reading of the findings
==========================

Each class of finding is placed in one of three kinds. A fault of the kit breaks the kit's
own practice. A difference of template is a feature that the kit draws on purpose and the
template does not describe. A miss of the gauge is a false finding, which stays in the
table.

The classes of this run are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 8 62

   * - kind
     - rules
     - findings
     - reading
   * - fault of the kit
     - wells/nwell_edge
     - 3
     - The three _4 level shifters end their nwell 0.045 um past the right side, where every other kit cell, their own _1 and _2 versions included, keeps 0.19 um. It is harmless next to kit cells, because their nwell reaches 0.19 um past the facing side.
   * - difference of template
     - grid/height
     - 7
     - The level shifters with isolated wells are two rows tall (5.44 um) and the template has the single-height site only. The _1 and _2 cells name the kit's double-height site unithddbl, while the _4 cells name unithd at the same height, which the lef check does not compare.
   * - difference of template
     - grid/pin_layer
     - 56
     - These pins join their li1 pieces with metal1, and the kit's LEF declares each of them on met1 alone. Metal1 pins are part of the kit's own practice.
   * - difference of template
     - grid/pin_layer
     - 2
     - The probe cells bring their output up to met3 and met5 to be probed.
   * - difference of template
     - grid/rail
     - 2
     - probec_p_8 centres a power via stack (metal1 to metal5) on its right side at each rail, so its metal1 runs 0.32 um past the boundary. The stack carries VGND or VPWR and merges with the neighbour's rail.
   * - miss of the gauge
     - lef/obs_phantom, lef/pin_label
     - 17
     - The lef check reads li1, met1 and met2 only, and it reports shapes on met3 to met5 under pin_label and obs_phantom. Nothing is wrong with these PINs and OBS, so every such row is a false finding. A rule or note of its own is needed for a layer that is not judged.
   * - difference of template
     - lef/site
     - 4
     - The double-height tap level shifters name the kit's second site, unithddbl (0.46 x 5.44 um), and the template has one site.
   * - difference of template
     - abut/spacing_risk
     - 313
     - The kit draws its nitride cut (NPC) as one band across the whole cell width, which merges with the neighbour's band, so its poly contacts may lie 0.155 um from a side. The template keeps each nitride cut inside its own cell, as ag12t does, hence the 0.235 um keep-out.
   * - difference of template
     - abut/spacing_risk
     - 2
     - The middle rail of a double-height level shifter (li1 and metal1 on y = 2.72 um) runs to the side, where a single-height template expects no wire.
   * - difference of template
     - abut/spacing_risk
     - 5
     - The power via stack of probec_p_8 crosses its right side, so metal2 of the two cells overlaps at the joint. Both pieces are on the same supply.
   * - difference of template
     - abut/shared_mismatch
     - 160
     - A double-height level shifter has its rails on y = 0, 2.72 and 5.44 um and its nwell across the middle rail, so every join with a single-height cell differs. The template describes single-height rows only.
   * - difference of template
     - wells/nwell_notch
     - 7
     - The level shifters with isolated wells split the nwell on purpose, one well for each supply.
   * - difference of template
     - wells/nwell_notch
     - 13
     - The nwell edge of these cells steps up by 0.05 to 0.13 um over part of the width. The sides keep the band, so joins are unaffected, and the opening (1.6 to 2.4 um) is wider than the nwell spacing of 1.27 um.
   * - difference of template
     - access/no_access
     - 162
     - The kit draws its li1 pins without regard to the track grid of the site. At a blocked crossing the mcon misses the pin's li1 by 0.005 um or more, and some pins cross no track at all. A router reaches such a pin with an mcon on the pin itself, off the tracks, which the template does not allow.

The run holds 3 faults of the kit, 733 differences of template, 17 misses of the gauge and
0 findings that are not read.

4. First findings of each rule
==============================

The first 3 findings of each rule, in the order of ``findings.tsv``, are given in the
following table. Locations are in microns in the frame of the first cell, and for a join x
is the joint.

.. list-table::
   :header-rows: 1
   :widths: 14 26 10 50

   * - rule
     - cells
     - location
     - detail
   * - grid/pin_layer
     - sky130_fd_sc_hd__a211oi_4
     - 3.83, 1.445
     - signal port B1 is labelled on metal1, not on locali, the first of 6 such labels
   * - grid/pin_layer
     - sky130_fd_sc_hd__clkinv_16
     - 9.285, 1.26
     - signal port A is labelled on metal1, not on locali, the first of 5 such labels
   * - grid/pin_layer
     - sky130_fd_sc_hd__dfbbn_1
     - 7.515, 0.92
     - signal port SET_B is labelled on metal1, not on locali, the first of 5 such labels
   * - grid/height
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
     - 0, 5.44
     - boundary height 5.44 um is not the template's 2.72 um
   * - grid/height
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
     - 0, 5.44
     - boundary height 5.44 um is not the template's 2.72 um
   * - grid/height
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4
     - 0, 5.44
     - boundary height 5.44 um is not the template's 2.72 um
   * - grid/rail
     - sky130_fd_sc_hd__probec_p_8
     - 5.84, -0.13
     - VGND rail (metal1 0.48 um wide on y = 0): metal1 runs 0.32 um past x = 5.52, the only fault
   * - grid/rail
     - sky130_fd_sc_hd__probec_p_8
     - 5.84, 2.59
     - VPWR rail (metal1 0.48 um wide on y = 2.72): metal1 runs 0.32 um past x = 5.52, the only fault
   * - lef/site
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
     - 0, 0
     - SITE unithddbl differs from the template's unithd
   * - lef/site
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
     - 0, 0
     - SITE unithddbl differs from the template's unithd
   * - lef/site
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
     - 0, 0
     - SITE unithddbl differs from the template's unithd
   * - lef/pin_label
     - sky130_fd_sc_hd__probe_p_8
     - 1.25, 1.95
     - PIN X has shapes on LAYER met5, which the lef check does not judge
   * - lef/pin_label
     - sky130_fd_sc_hd__probe_p_8
     - 1.25, 0.56
     - PIN X has shapes on LAYER met5, which the lef check does not judge
   * - lef/pin_label
     - sky130_fd_sc_hd__probe_p_8
     - 1.37, 0.68
     - PIN X has shapes on LAYER met4, which the lef check does not judge
   * - lef/obs_phantom
     - sky130_fd_sc_hd__probec_p_8
     - -0.715, 1.03
     - OBS has shapes on LAYER met3, which the lef check does not judge
   * - lef/obs_phantom
     - sky130_fd_sc_hd__probec_p_8
     - -1.14, 0.77
     - OBS has shapes on LAYER met4, which the lef check does not judge
   * - lef/obs_phantom
     - sky130_fd_sc_hd__probec_p_8
     - 4.36, 2.975
     - OBS has shapes on LAYER met5, which the lef check does not judge
   * - abut/shared_mismatch
     - sky130_fd_sc_hd__a2111o_1:N \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:N
     - 4.14, 2.91
     - nwell at the joint spans y = 1.305 to 2.91 um on the left and y = 1.305 to 4.135 um on the right, and in 16575 other joins of the same profiles (sky130_fd_sc_hd__a2111o_1:N \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:FN, sky130_fd_sc_hd__a2111o_1:FN \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:N, sky130_fd_sc_hd__a2111o_1:FN \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:FN, ...)
   * - abut/shared_mismatch
     - sky130_fd_sc_hd__a2111o_1:N \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:N
     - 4.14, 2.48
     - metal1 rail at the joint spans y = -0.24 to 0.24, 2.48 to 2.96 um on the left and y = -0.24 to 0.24, 5.2 to 5.68 um on the right, and in 16575 other joins of the same profiles (sky130_fd_sc_hd__a2111o_1:N \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:FN, sky130_fd_sc_hd__a2111o_1:FN \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:N, sky130_fd_sc_hd__a2111o_1:FN \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:FN, ...)
   * - abut/shared_mismatch
     - sky130_fd_sc_hd__a2111o_1:N \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:N
     - 4.14, 2.635
     - locali rail at the joint spans y = -0.085 to 0.085, 2.635 to 2.805 um on the left and y = -0.085 to 0.085, 5.355 to 5.525 um on the right, and in 16575 other joins of the same profiles (sky130_fd_sc_hd__a2111o_1:N \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:FN, sky130_fd_sc_hd__a2111o_1:FN \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:N, sky130_fd_sc_hd__a2111o_1:FN \| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1:FN, ...)
   * - abut/spacing_risk
     - sky130_fd_sc_hd__a2111o_4:FN \| sky130_fd_sc_hd__a2111o_4:N
     - 7.82, 1.075
     - polycont ends 0.185 um from the joint on the left and 0.185 um on the right, inside its 0.235 um keep-out on both sides, and in 1023 other joins of the same profiles (sky130_fd_sc_hd__a2111o_4:FN \| sky130_fd_sc_hd__a21oi_2:FN, sky130_fd_sc_hd__a2111o_4:FN \| sky130_fd_sc_hd__a41o_2:FN, sky130_fd_sc_hd__a2111o_4:FN \| sky130_fd_sc_hd__a41oi_2:FN, ...)
   * - abut/spacing_risk
     - sky130_fd_sc_hd__a2111o_4:FN \| sky130_fd_sc_hd__a2111oi_0:FN
     - 7.82, 1.075
     - polycont ends 0.185 um from the joint on the left and 0.155 um on the right, inside its 0.235 um keep-out on both sides, and in 63 other joins of the same profiles (sky130_fd_sc_hd__a2111oi_0:N \| sky130_fd_sc_hd__a2111o_4:N, sky130_fd_sc_hd__a2111oi_0:N \| sky130_fd_sc_hd__a21oi_2:FN, sky130_fd_sc_hd__a2111oi_0:N \| sky130_fd_sc_hd__a41o_2:FN, ...)
   * - abut/spacing_risk
     - sky130_fd_sc_hd__a2111o_4:FN \| sky130_fd_sc_hd__a2111oi_2:N
     - 7.82, 1.075
     - polycont ends 0.185 um from the joint on the left and 0.205 um on the right, inside its 0.235 um keep-out on both sides, and in 127 other joins of the same profiles (sky130_fd_sc_hd__a2111o_4:FN \| sky130_fd_sc_hd__o21ai_4:N, sky130_fd_sc_hd__a2111oi_2:FN \| sky130_fd_sc_hd__a2111o_4:N, sky130_fd_sc_hd__a2111oi_2:FN \| sky130_fd_sc_hd__a21oi_2:FN, ...)
   * - wells/nwell_notch
     - sky130_fd_sc_hd__dlclkp_1
     - 0.995, 1.305
     - the nwell leaves 1.625 x 0.05 um of the band uncovered, x = 0.995 to 2.62 um, y = 1.305 to 1.355 um
   * - wells/nwell_notch
     - sky130_fd_sc_hd__dlclkp_2
     - 0.995, 1.305
     - the nwell leaves 1.63 x 0.05 um of the band uncovered, x = 0.995 to 2.625 um, y = 1.305 to 1.355 um
   * - wells/nwell_notch
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
     - 0.65, 1.305
     - the nwell leaves 1.27 x 1.605 um of the band uncovered, x = 0.65 to 1.92 um, y = 1.305 to 2.91 um, the largest of 2 pieces
   * - wells/nwell_edge
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4
     - 7.36, 1.305
     - the nwell runs only 0.045 um past the right side for y = 1.305 to 2.91 um, short of the band 1.305 to 2.91 um with its 0.19 um overhang
   * - wells/nwell_edge
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
     - 7.36, 1.305
     - the nwell runs only 0.045 um past the right side for y = 1.305 to 2.91 um, short of the band 1.305 to 2.91 um with its 0.19 um overhang
   * - wells/nwell_edge
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4
     - 7.36, 1.305
     - the nwell runs only 0.045 um past the right side for y = 1.305 to 2.91 um, short of the band 1.305 to 2.91 um with its 0.19 um overhang
   * - access/no_access
     - sky130_fd_sc_hd__a211o_2
     - 2.9, 1.105
     - signal port B1 has no usable crossing, the one on its locali is blocked: at (2.99, 1.19) um the 0.17 um via does not lie on locali with 0 um enclosure
   * - access/no_access
     - sky130_fd_sc_hd__a21bo_2
     - 1.07, 1.105
     - signal port B1_N has no usable crossing, the one on its locali is blocked: at (1.15, 1.19) um the 0.17 um via does not lie on locali with 0 um enclosure
   * - access/no_access
     - sky130_fd_sc_hd__a21bo_4
     - 5.22, 1.445
     - signal port A2 has no usable crossing, all 4 on its locali are blocked: at (4.37, 1.19) um the 0.17 um via does not lie on locali with 0 um enclosure, at (5.29, 1.19) um the 0.17 um via does not lie on locali with 0 um enclosure, at (4.37, 1.53) um the 0.17 um via does not lie on locali with 0 um enclosure, and 1 more

5. Cells not judged
===================

The cells that a check could not judge in full are given in the following table.

===========================  =====  ============================================
cell                         check  reason
===========================  =====  ============================================
sky130_fd_sc_hd__probe_p_8   lef    shapes on met3, met4 and met5 are not judged
sky130_fd_sc_hd__probec_p_8  lef    shapes on met3, met4 and met5 are not judged
===========================  =====  ============================================

6. Pin access
=============

The usable track crossings of each signal pin, from ``access.tsv``, are counted in the
following table.

=============  ====
crossings      pins
=============  ====
none           162
one (fragile)  377
two or more    1223
all            1762
=============  ====

The first 3 fragile pins, in the order of ``access.tsv``, are given in the following
table.

==========================  ===  ==========
cell                        pin  crossing
==========================  ===  ==========
sky130_fd_sc_hd__a2111o_1   A2   3.91, 1.19
sky130_fd_sc_hd__a2111o_4   B1   2.99, 1.19
sky130_fd_sc_hd__a2111oi_1  A1   2.53, 1.19
==========================  ===  ==========
