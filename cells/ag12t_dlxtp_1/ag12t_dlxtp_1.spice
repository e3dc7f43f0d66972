* ---------------------------------------------------------------------------
* ag12t_dlxtp_1.spice  D latch, transparent while GATE is high, schematic
* ---------------------------------------------------------------------------

.subckt ag12t_dlxtp_1 D GATE Q VGND VNB VPB VPWR

* Gate inverter
XMGN  GN GATE VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMGP  GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Data inverter
XMDN  DN D VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMDP  DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15

* Pass gate, open while GATE is high
XMTN  DN GATE M VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMTP  DN GN   M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Storage inverter
XMSN  MB M VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMSP  MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Feedback, drives M from MB while GATE is low
XMFN1 M  GN KN   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMFN2 KN MB VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMFP1 M  GATE KP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMFP2 KP MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Output buffer, from MB so that Q never loads the storage node
XMXN  QN MB VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMXP  QN MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMQN  Q QN VGND VNB sky130_fd_pr__nfet_01v8      w=0.65 l=0.15
XMQP  Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w=0.85 l=0.15

.ends ag12t_dlxtp_1
