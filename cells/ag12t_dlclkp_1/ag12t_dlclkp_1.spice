* ---------------------------------------------------------------------------
* ag12t_dlclkp_1.spice  latch-based clock gate, schematic
* ---------------------------------------------------------------------------

.subckt ag12t_dlclkp_1 CLK GATE GCLK VGND VNB VPB VPWR

* Clock inverter
XMCN  CN CLK VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMCP  CN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Enable inverter
XMDN  GN GATE VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMDP  GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Pass gate, open while CLK is low
XMTN  GN CN  M VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMTP  GN CLK M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Latched enable, E = GATE as sampled
XMEN  E M VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMEP  E M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Feedback, drives M from E while CLK is high
XMFN1 M  CLK KN   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMFN2 KN E   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMFP1 M  CN  KP   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMFP2 KP E   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* NAND of CLK and E
XMNN1 NG CLK NK   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMNN2 NK E   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMNP1 NG CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNP2 NG E   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Output inverter
XMQN  GCLK NG VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.15
XMQP  GCLK NG VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15

.ends ag12t_dlclkp_1
