* ---------------------------------------------------------------------------
* ag12t_tap_1.spice  well and substrate tap, schematic
* ---------------------------------------------------------------------------

* The well is tied to VPWR and the substrate to VGND inside the cell, so
* VPB and VNB are no ports.
.subckt ag12t_tap_1 VGND VPWR
.ends ag12t_tap_1
