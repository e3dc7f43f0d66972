* three wiring capacitors, one between two supplies
.subckt ag12t_inv_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
Cw1 VGND VNB 2.5602e-16
.ends ag12t_inv_1
