* ---------------------------------------------------------------------------
* ag12t_fill_1.spice  one-site filler, schematic
* ---------------------------------------------------------------------------

.subckt ag12t_fill_1 VGND VNB VPB VPWR
.ends ag12t_fill_1
