ag12t_dlxtp_1 and ag12t_dlclkp_1 drawn points, schematic and extraction against the kit
* ---------------------------------------------------------------------------
* latch_extracted.sp  drawn latch and clock gate after extraction, tt
* ---------------------------------------------------------------------------
* Figures as in dlxtp_sizing.sp and dlclkp_sizing.sp, for three benches of
* each cell side by side: dut (the sweep's schematic at the drawn point),
* ext (the netlist of signoff extract) and kit (the kit's cell). Run from
* the project root after
*   signoff extract signoff/ag12t.toml ag12t_dlxtp_1 ag12t_dlclkp_1
* Each line prints ok=1 when the output sat in its rail bands and every
* delay found its crossing.

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 25

* ---------------------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------------------
.param tper    = 10n
.param tdelay  = 1n
.param tedge   = 50p
.param tsettle = {tper/8}
.param cload   = 4f
.param sdext   = 0.26
.param kwire   = 1

* latch edges, measured from the ideal sources
.param tzero         = {tdelay + tedge/2}
.param tdrise_opaque = {tzero + 1.75*tper}
.param tgr_at        = {tzero + 2*tper}
.param tdf_at        = {tzero + 3.25*tper}
.param tdr_at        = {tzero + 5.25*tper}
.param tdfall_opaque = {tzero + 7.75*tper}
.param tgf_at        = {tzero + 8*tper}
.param latch_cycles  = 8
.param latch_start   = {tzero + 0.875*tper}
.param latch_end     = {latch_start + latch_cycles*tper}

* clock gate edges
.param tgate_off     = {tzero + 3.25*tper}
.param tgate_on      = {tzero + 6.25*tper}
.param gate_cycles   = 2
.param ton           = {tzero + 0.875*tper}
.param toff          = {tzero + 3.875*tper}
.param gate_end      = {tzero + 7.875*tper}

.csparam vsup         = {vsup}
.csparam tper         = {tper}
.csparam tsettle      = {tsettle}
.csparam tzero        = {tzero}
.csparam tgr_at       = {tgr_at}
.csparam tdf_at       = {tdf_at}
.csparam tdr_at       = {tdr_at}
.csparam tgf_at       = {tgf_at}
.csparam latch_cycles = {latch_cycles}
.csparam latch_start  = {latch_start}
.csparam latch_end    = {latch_end}
.csparam tgate_off    = {tgate_off}
.csparam tgate_on     = {tgate_on}
.csparam gate_cycles  = {gate_cycles}
.csparam ton          = {ton}
.csparam toff         = {toff}
.csparam gate_end     = {gate_end}

.option scale=1e-6
.option bypass=1

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/extracted/ag12t_dlxtp_1.spice
.include build/extracted/ag12t_dlclkp_1.spice

* The sweep subcircuits are copies from the sweep decks, which
* tests/sizing_latch.test compares. Each carries its drawn widths and half
* gaps on the .subckt line, because the two decks give different values
* to the same names.

.subckt ag12t_dlxtp_1_sweep D GATE Q VGND VNB VPB VPWR
+ params: wclk=0.42 wdata=0.80 wn_out=0.60 wp_out=0.42 wkeep=0.42 sdm=0.14 sdkn=0.14 sdkp=0.185
XMGN  GN GATE VGND VNB sky130_fd_pr__nfet_01v8     w={wclk} l=0.15
+ ad={wclk*sdext} as={wclk*sdext} pd={2*(wclk+sdext)} ps={2*(wclk+sdext)}
XMGP  GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wclk} l=0.15
+ ad={wclk*sdext} as={wclk*sdext} pd={2*(wclk+sdext)} ps={2*(wclk+sdext)}
XMDN  DN D VGND VNB sky130_fd_pr__nfet_01v8     w={wdata} l=0.15
+ ad={wdata*sdext} as={wdata*sdext} pd={2*(wdata+sdext)} ps={2*(wdata+sdext)}
XMDP  DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wdata} l=0.15
+ ad={wdata*sdext} as={wdata*sdext} pd={2*(wdata+sdext)} ps={2*(wdata+sdext)}
XMTN  DN GATE M VNB sky130_fd_pr__nfet_01v8     w={wclk} l=0.15
+ ad={wclk*sdext} as={wclk*sdm} pd={2*(wclk+sdext)} ps={wclk+2*sdm}
XMTP  DN GN   M VPB sky130_fd_pr__pfet_01v8_hvt w={wclk} l=0.15
+ ad={wclk*sdext} as={wclk*sdm} pd={2*(wclk+sdext)} ps={wclk+2*sdm}
XMSN  MB M VGND VNB sky130_fd_pr__nfet_01v8     w={wkeep} l=0.15
+ ad={wkeep*sdext} as={wkeep*sdext} pd={2*(wkeep+sdext)} ps={2*(wkeep+sdext)}
XMSP  MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
+ ad={wkeep*sdext} as={wkeep*sdext} pd={2*(wkeep+sdext)} ps={2*(wkeep+sdext)}
XMFN1 M  GN KN   VNB sky130_fd_pr__nfet_01v8     w={wkeep} l=0.15
+ ad={wkeep*sdm} as={wkeep*sdkn} pd={wkeep+2*sdm} ps={wkeep+2*sdkn}
XMFN2 KN MB VGND VNB sky130_fd_pr__nfet_01v8     w={wkeep} l=0.15
+ ad={wkeep*sdkn} as={wkeep*sdext} pd={wkeep+2*sdkn} ps={2*(wkeep+sdext)}
XMFP1 M  GATE KP VPB sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
+ ad={wkeep*sdm} as={wkeep*sdkp} pd={wkeep+2*sdm} ps={wkeep+2*sdkp}
XMFP2 KP MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
+ ad={wkeep*sdkp} as={wkeep*sdext} pd={wkeep+2*sdkp} ps={2*(wkeep+sdext)}
XMQN  Q M VGND VNB sky130_fd_pr__nfet_01v8     w={wn_out} l=0.15
+ ad={wn_out*sdext} as={wn_out*sdext} pd={2*(wn_out+sdext)} ps={2*(wn_out+sdext)}
XMQP  Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp_out} l=0.15
+ ad={wp_out*sdext} as={wp_out*sdext} pd={2*(wp_out+sdext)} ps={2*(wp_out+sdext)}

* wiring
CW1   D     Q     {kwire*0.01085f}
CW2   D     VGND  {kwire*0.01694f}
CW3   D     VNB   {kwire*0.11269f}
CW4   D     VPB   {kwire*0.21289f}
CW5   D     VPWR  {kwire*0.12516f}
CW6   D     DN    {kwire*0.03723f}
CW7   D     M     {kwire*0.03472f}
CW8   D     MB    {kwire*0.00964f}
CW9   GATE  VGND  {kwire*0.01531f}
CW10  GATE  VNB   {kwire*0.20904f}
CW11  GATE  VPB   {kwire*0.1548f}
CW12  GATE  VPWR  {kwire*0.07233f}
CW13  GATE  DN    {kwire*0.03746f}
CW14  GATE  GN    {kwire*0.11615f}
CW15  GATE  M     {kwire*0.01547f}
CW16  GATE  MB    {kwire*0.05628f}
CW17  Q     VGND  {kwire*0.03583f}
CW18  Q     VNB   {kwire*0.01373f}
CW19  Q     VPB   {kwire*0.01287f}
CW20  Q     VPWR  {kwire*0.02055f}
CW21  Q     DN    {kwire*0.03131f}
CW22  Q     M     {kwire*0.02935f}
CW23  Q     MB    {kwire*0.05033f}
CW24  VGND  DN    {kwire*0.11397f}
CW25  VGND  GN    {kwire*0.14219f}
CW26  VGND  KN    {kwire*0.00509f}
CW27  VGND  M     {kwire*0.05946f}
CW28  VGND  MB    {kwire*0.14118f}
CW29  VNB   DN    {kwire*0.1155f}
CW30  VNB   GN    {kwire*0.16521f}
CW31  VNB   M     {kwire*0.19911f}
CW32  VNB   MB    {kwire*0.19319f}
CW33  VPB   DN    {kwire*0.09346f}
CW34  VPB   GN    {kwire*0.05257f}
CW35  VPB   M     {kwire*0.16564f}
CW36  VPB   MB    {kwire*0.20931f}
CW37  VPWR  DN    {kwire*0.23877f}
CW38  VPWR  GN    {kwire*0.04214f}
CW39  VPWR  KP    {kwire*0.00234f}
CW40  VPWR  M     {kwire*0.01489f}
CW41  VPWR  MB    {kwire*0.16833f}
CW42  DN    GN    {kwire*0.07586f}
CW43  DN    KN    {kwire*0.0012f}
CW44  DN    KP    {kwire*0.00723f}
CW45  DN    M     {kwire*0.16766f}
CW46  DN    MB    {kwire*0.14524f}
CW47  GN    KN    {kwire*0.00111f}
CW48  GN    M     {kwire*0.06353f}
CW49  GN    MB    {kwire*0.04447f}
CW50  KN    M     {kwire*0.0059f}
CW51  KP    MB    {kwire*0.00122f}
CW52  M     MB    {kwire*0.12556f}
.ends

.subckt ag12t_dlclkp_1_sweep CLK GATE GCLK VGND VNB VPB VPWR
+ params: wclk=0.42 wnand=0.75 wn_out=0.50 wp_out=0.70 wkeep=0.42 sdgn=0.14 sdm=0.285 sdk=0.105 sdnand=0.15
XMCN  CN CLK VGND VNB sky130_fd_pr__nfet_01v8     w={wclk} l=0.15
+ ad={wclk*sdext} as={wclk*sdext} pd={2*(wclk+sdext)} ps={2*(wclk+sdext)}
XMCP  CN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wclk} l=0.15
+ ad={wclk*sdext} as={wclk*sdext} pd={2*(wclk+sdext)} ps={2*(wclk+sdext)}
XMDN  GN GATE VGND VNB sky130_fd_pr__nfet_01v8     w={wkeep} l=0.15
+ ad={wkeep*sdgn} as={wkeep*sdext} pd={wkeep+2*sdgn} ps={2*(wkeep+sdext)}
XMDP  GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
+ ad={wkeep*sdgn} as={wkeep*sdext} pd={wkeep+2*sdgn} ps={2*(wkeep+sdext)}
XMTN  GN CN  M VNB sky130_fd_pr__nfet_01v8     w={wclk} l=0.15
+ ad={wclk*sdgn} as={wclk*sdm} pd={wclk+2*sdgn} ps={wclk+2*sdm}
XMTP  GN CLK M VPB sky130_fd_pr__pfet_01v8_hvt w={wclk} l=0.15
+ ad={wclk*sdgn} as={wclk*sdm} pd={wclk+2*sdgn} ps={wclk+2*sdm}
XMEN  E M VGND VNB sky130_fd_pr__nfet_01v8     w={wkeep} l=0.15
+ ad={wkeep*sdext} as={wkeep*sdext} pd={2*(wkeep+sdext)} ps={2*(wkeep+sdext)}
XMEP  E M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
+ ad={wkeep*sdext} as={wkeep*sdext} pd={2*(wkeep+sdext)} ps={2*(wkeep+sdext)}
XMFN1 M  CLK KN   VNB sky130_fd_pr__nfet_01v8     w={wkeep} l=0.15
+ ad={wkeep*sdm} as={wkeep*sdk} pd={wkeep+2*sdm} ps={wkeep+2*sdk}
XMFN2 KN E   VGND VNB sky130_fd_pr__nfet_01v8     w={wkeep} l=0.15
+ ad={wkeep*sdk} as={wkeep*sdext} pd={wkeep+2*sdk} ps={2*(wkeep+sdext)}
XMFP1 M  CN  KP   VPB sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
+ ad={wkeep*sdm} as={wkeep*sdk} pd={wkeep+2*sdm} ps={wkeep+2*sdk}
XMFP2 KP E   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
+ ad={wkeep*sdk} as={wkeep*sdext} pd={wkeep+2*sdk} ps={2*(wkeep+sdext)}
XMNN1 NG CLK NK   VNB sky130_fd_pr__nfet_01v8     w={wnand} l=0.15
+ ad={wnand*sdext} as={wnand*sdnand} pd={2*(wnand+sdext)} ps={wnand+2*sdnand}
XMNN2 NK E   VGND VNB sky130_fd_pr__nfet_01v8     w={wnand} l=0.15
+ ad={wnand*sdnand} as={wnand*sdext} pd={wnand+2*sdnand} ps={2*(wnand+sdext)}
XMNP1 NG CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wnand} l=0.15
+ ad={wnand*sdnand} as={wnand*sdext} pd={wnand+2*sdnand} ps={2*(wnand+sdext)}
XMNP2 NG E   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wnand} l=0.15
+ ad={wnand*sdnand} as={wnand*sdext} pd={wnand+2*sdnand} ps={2*(wnand+sdext)}
XMQN  GCLK NG VGND VNB sky130_fd_pr__nfet_01v8     w={wn_out} l=0.15
+ ad={wn_out*sdext} as={wn_out*sdext} pd={2*(wn_out+sdext)} ps={2*(wn_out+sdext)}
XMQP  GCLK NG VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp_out} l=0.15
+ ad={wp_out*sdext} as={wp_out*sdext} pd={2*(wp_out+sdext)} ps={2*(wp_out+sdext)}

* wiring
CW1   CLK   GATE  {kwire*0.09832f}
CW2   CLK   VGND  {kwire*0.02839f}
CW3   CLK   VNB   {kwire*0.24508f}
CW4   CLK   VPB   {kwire*0.27893f}
CW5   CLK   VPWR  {kwire*0.07846f}
CW6   CLK   CN    {kwire*0.22658f}
CW7   CLK   E     {kwire*0.0903f}
CW8   CLK   GN    {kwire*0.05668f}
CW9   CLK   M     {kwire*0.02771f}
CW10  CLK   NG    {kwire*0.04547f}
CW11  GATE  VGND  {kwire*0.01392f}
CW12  GATE  VNB   {kwire*0.0498f}
CW13  GATE  VPB   {kwire*0.03684f}
CW14  GATE  VPWR  {kwire*0.01191f}
CW15  GATE  CN    {kwire*0.0414f}
CW16  GATE  GN    {kwire*0.02539f}
CW17  GCLK  VGND  {kwire*0.06753f}
CW18  GCLK  VNB   {kwire*0.10185f}
CW19  GCLK  VPB   {kwire*0.02211f}
CW20  GCLK  VPWR  {kwire*0.06128f}
CW21  GCLK  E     {kwire*0.00151f}
CW22  GCLK  NG    {kwire*0.06383f}
CW23  VGND  CN    {kwire*0.08482f}
CW24  VGND  E     {kwire*0.60337f}
CW25  VGND  GN    {kwire*0.03397f}
CW26  VGND  KN    {kwire*0.00497f}
CW27  VGND  M     {kwire*0.04674f}
CW28  VGND  NG    {kwire*0.06269f}
CW29  VGND  NK    {kwire*0.01203f}
CW30  VNB   CN    {kwire*0.13219f}
CW31  VNB   E     {kwire*0.47567f}
CW32  VNB   GN    {kwire*0.01103f}
CW33  VNB   M     {kwire*0.08852f}
CW34  VNB   NG    {kwire*0.10258f}
CW35  VPB   CN    {kwire*0.19162f}
CW36  VPB   E     {kwire*0.08095f}
CW37  VPB   GN    {kwire*0.00829f}
CW38  VPB   M     {kwire*0.06179f}
CW39  VPB   NG    {kwire*0.07223f}
CW40  VPWR  CN    {kwire*0.25995f}
CW41  VPWR  E     {kwire*0.05574f}
CW42  VPWR  GN    {kwire*0.0312f}
CW43  VPWR  KP    {kwire*0.00406f}
CW44  VPWR  M     {kwire*0.04552f}
CW45  VPWR  NG    {kwire*0.14444f}
CW46  VPWR  NK    {kwire*0.001f}
CW47  CN    E     {kwire*0.1065f}
CW48  CN    GN    {kwire*0.05742f}
CW49  CN    M     {kwire*0.02592f}
CW50  CN    NG    {kwire*0.05594f}
CW51  E     GN    {kwire*0.00229f}
CW52  E     KN    {kwire*0.00168f}
CW53  E     M     {kwire*0.15024f}
CW54  E     NG    {kwire*0.07943f}
CW55  E     NK    {kwire*0.00419f}
CW56  GN    M     {kwire*0.1165f}
CW57  KN    M     {kwire*0.00445f}
CW58  KP    M     {kwire*0.0044f}
CW59  NG    NK    {kwire*0.01072f}
.ends

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
* Every source is inverted by its driver. clk_in clocks GATE of the latch
* and CLK of the clock gate, and en_in drives GATE of the clock gate.
VGND            vgnd            0 0
VCLK            clk_in          0 pulse({vsup} 0 {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})
VDATA           data_in         0 pwl(0 {vsup}
+ {tdrise_opaque-tedge/2} {vsup} {tdrise_opaque+tedge/2} 0
+ {tdf_at-tedge/2}        0      {tdf_at+tedge/2}        {vsup}
+ {tdr_at-tedge/2}        {vsup} {tdr_at+tedge/2}        0
+ {tdfall_opaque-tedge/2} 0      {tdfall_opaque+tedge/2} {vsup})
VEN             en_in           0 pwl(0 0
+ {tgate_off-tedge/2} 0      {tgate_off+tedge/2} {vsup}
+ {tgate_on-tedge/2}  {vsup} {tgate_on+tedge/2}  0)
VRX             vrx             0 {vsup}
VPWR_DLXTP_DUT  vpwr_dlxtp_dut  0 {vsup}
VDRV_DLXTP_DUT  vdrv_dlxtp_dut  0 {vsup}
VPWR_DLXTP_EXT  vpwr_dlxtp_ext  0 {vsup}
VDRV_DLXTP_EXT  vdrv_dlxtp_ext  0 {vsup}
VPWR_DLXTP_KIT  vpwr_dlxtp_kit  0 {vsup}
VDRV_DLXTP_KIT  vdrv_dlxtp_kit  0 {vsup}
VPWR_DLCLKP_DUT vpwr_dlclkp_dut 0 {vsup}
VDRV_DLCLKP_DUT vdrv_dlclkp_dut 0 {vsup}
VPWR_DLCLKP_EXT vpwr_dlclkp_ext 0 {vsup}
VDRV_DLCLKP_EXT vdrv_dlclkp_ext 0 {vsup}
VPWR_DLCLKP_KIT vpwr_dlclkp_kit 0 {vsup}
VDRV_DLCLKP_KIT vdrv_dlclkp_kit 0 {vsup}

* ---------------------------------------------------------------------------
* Latch benches
* ---------------------------------------------------------------------------
XGDRV_DUT  clk_in  vgnd vgnd vdrv_dlxtp_dut vdrv_dlxtp_dut gate_dut sky130_fd_sc_hd__inv_1
XDDRV_DUT  data_in vgnd vgnd vdrv_dlxtp_dut vdrv_dlxtp_dut d_dut    sky130_fd_sc_hd__inv_1
XLATCH_DUT d_dut gate_dut q_dut vgnd vgnd vpwr_dlxtp_dut vpwr_dlxtp_dut ag12t_dlxtp_1_sweep
CQ_DUT     q_dut 0 {cload}
XQRX_DUT   q_dut vgnd vgnd vrx vrx qz_dut sky130_fd_sc_hd__inv_1

XGDRV_EXT  clk_in  vgnd vgnd vdrv_dlxtp_ext vdrv_dlxtp_ext gate_ext sky130_fd_sc_hd__inv_1
XDDRV_EXT  data_in vgnd vgnd vdrv_dlxtp_ext vdrv_dlxtp_ext d_ext    sky130_fd_sc_hd__inv_1
XLATCH_EXT d_ext gate_ext q_ext vgnd vgnd vpwr_dlxtp_ext vpwr_dlxtp_ext ag12t_dlxtp_1
CQ_EXT     q_ext 0 {cload}
XQRX_EXT   q_ext vgnd vgnd vrx vrx qz_ext sky130_fd_sc_hd__inv_1

XGDRV_KIT  clk_in  vgnd vgnd vdrv_dlxtp_kit vdrv_dlxtp_kit gate_kit sky130_fd_sc_hd__inv_1
XDDRV_KIT  data_in vgnd vgnd vdrv_dlxtp_kit vdrv_dlxtp_kit d_kit    sky130_fd_sc_hd__inv_1
XLATCH_KIT d_kit gate_kit vgnd vgnd vpwr_dlxtp_kit vpwr_dlxtp_kit q_kit sky130_fd_sc_hd__dlxtp_1
CQ_KIT     q_kit 0 {cload}
XQRX_KIT   q_kit vgnd vgnd vrx vrx qz_kit sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Clock gate benches
* ---------------------------------------------------------------------------
XCDRV_DUT  clk_in vgnd vgnd vdrv_dlclkp_dut vdrv_dlclkp_dut clk_dut sky130_fd_sc_hd__inv_1
XEDRV_DUT  en_in  vgnd vgnd vdrv_dlclkp_dut vdrv_dlclkp_dut en_dut  sky130_fd_sc_hd__inv_1
XGATE_DUT  clk_dut en_dut gclk_dut vgnd vgnd vpwr_dlclkp_dut vpwr_dlclkp_dut ag12t_dlclkp_1_sweep
CG_DUT     gclk_dut 0 {cload}
XGRX_DUT   gclk_dut vgnd vgnd vrx vrx gz_dut sky130_fd_sc_hd__inv_1

XCDRV_EXT  clk_in vgnd vgnd vdrv_dlclkp_ext vdrv_dlclkp_ext clk_ext sky130_fd_sc_hd__inv_1
XEDRV_EXT  en_in  vgnd vgnd vdrv_dlclkp_ext vdrv_dlclkp_ext en_ext  sky130_fd_sc_hd__inv_1
XGATE_EXT  clk_ext en_ext gclk_ext vgnd vgnd vpwr_dlclkp_ext vpwr_dlclkp_ext ag12t_dlclkp_1
CG_EXT     gclk_ext 0 {cload}
XGRX_EXT   gclk_ext vgnd vgnd vrx vrx gz_ext sky130_fd_sc_hd__inv_1

XCDRV_KIT  clk_in vgnd vgnd vdrv_dlclkp_kit vdrv_dlclkp_kit clk_kit sky130_fd_sc_hd__inv_1
XEDRV_KIT  en_in  vgnd vgnd vdrv_dlclkp_kit vdrv_dlclkp_kit en_kit  sky130_fd_sc_hd__inv_1
XGATE_KIT  clk_kit en_kit vgnd vgnd vpwr_dlclkp_kit vpwr_dlclkp_kit gclk_kit sky130_fd_sc_hd__dlclkp_1
CG_KIT     gclk_kit 0 {cload}
XGRX_KIT   gclk_kit vgnd vgnd vrx vrx gz_kit sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set num_threads=1
tran 0.5p $&latch_end 0 10p
let lo = 0.1*vsup
let mid = 0.5*vsup
let hi = 0.9*vsup

* latch windows
let tgr_from = tgr_at - tsettle
let tdf_from = tdf_at - tsettle
let tdr_from = tdr_at - tsettle
let tgf_from = tgf_at - tsettle
let low1_from = tzero + tsettle
let high1_from = tgr_at + tsettle
let low2_from = tdf_at + tsettle
let high2_from = tdr_at + tsettle
let low3_from = tgf_at + tsettle

foreach side dut ext kit
  let tgr = -1
  let tgf = -1
  let tdr = -1
  let tdf = -1
  let gate_rise = -1
  let gate_fall = -1
  let data_rise = -1
  let data_fall = -1
  meas tran tgr TRIG v(gate_$side) VAL=$&mid RISE=1 TD=$&tgr_from TARG v(q_$side) VAL=$&mid RISE=1 TD=$&tgr_from
  meas tran tgf TRIG v(gate_$side) VAL=$&mid RISE=1 TD=$&tgf_from TARG v(q_$side) VAL=$&mid FALL=1 TD=$&tgf_from
  meas tran tdr TRIG v(d_$side) VAL=$&mid RISE=1 TD=$&tdr_from TARG v(q_$side) VAL=$&mid RISE=1 TD=$&tdr_from
  meas tran tdf TRIG v(d_$side) VAL=$&mid FALL=1 TD=$&tdf_from TARG v(q_$side) VAL=$&mid FALL=1 TD=$&tdf_from
  meas tran gate_rise TRIG v(gate_$side) VAL=$&lo RISE=1 TD=$&tgr_from TARG v(gate_$side) VAL=$&hi RISE=1 TD=$&tgr_from
  meas tran gate_fall TRIG v(gate_$side) VAL=$&hi FALL=1 TD=$&tgr_from TARG v(gate_$side) VAL=$&lo FALL=1 TD=$&tgr_from
  meas tran data_rise TRIG v(d_$side) VAL=$&lo RISE=1 TD=$&tdr_from TARG v(d_$side) VAL=$&hi RISE=1 TD=$&tdr_from
  meas tran data_fall TRIG v(d_$side) VAL=$&hi FALL=1 TD=$&tdf_from TARG v(d_$side) VAL=$&lo FALL=1 TD=$&tdf_from

  let low1 = vsup
  let high1 = 0
  let low2 = vsup
  let high2 = 0
  let low3 = vsup
  meas tran low1 MAX v(q_$side) FROM=$&low1_from TO=$&tgr_at
  meas tran high1 MIN v(q_$side) FROM=$&high1_from TO=$&tdf_at
  meas tran low2 MAX v(q_$side) FROM=$&low2_from TO=$&tdr_at
  meas tran high2 MIN v(q_$side) FROM=$&high2_from TO=$&tgf_at
  meas tran low3 MAX v(q_$side) FROM=$&low3_from TO=$&latch_end

  let qpwr = 0
  let qdrv = 0
  meas tran qpwr INTEG i(vpwr_dlxtp_$side) FROM=$&latch_start TO=$&latch_end
  meas tran qdrv INTEG i(vdrv_dlxtp_$side) FROM=$&latch_start TO=$&latch_end

  let epwr = -qpwr*vsup/latch_cycles
  let edrv = -qdrv*vsup/latch_cycles
  let energy = epwr + edrv
  let slew_gate = (gate_rise + gate_fall)/2
  if (gate_rise le 0) | (gate_fall le 0)
    let slew_gate = -1
  end
  let slew_data = (data_rise + data_fall)/2
  if (data_rise le 0) | (data_fall le 0)
    let slew_data = -1
  end
  let vhigh = high1/vsup
  if high2 lt high1
    let vhigh = high2/vsup
  end
  let vlow = low1/vsup
  if low2/vsup gt vlow
    let vlow = low2/vsup
  end
  if low3/vsup gt vlow
    let vlow = low3/vsup
  end
  let ok = (vhigh ge 0.9) & (vlow le 0.1) & (tgr gt 0) & (tgf gt 0) & (tdr gt 0) & (tdf gt 0)
  echo "dlxtp_1 $side tgr=$&tgr tgf=$&tgf tdr=$&tdr tdf=$&tdf slew_gate=$&slew_gate slew_data=$&slew_data vhigh=$&vhigh vlow=$&vlow epwr=$&epwr edrv=$&edrv energy=$&energy ok=$&ok"
end

* clock gate windows
let tcr_from = tzero + 2*tper - tsettle
let tcf_from = tzero + 2.5*tper - tsettle
let gate_fall_from = tgate_off - tsettle
let gate_rise_from = tgate_on - tsettle
let ton_end = ton + gate_cycles*tper
let toff_end = toff + gate_cycles*tper

foreach side dut ext kit
  let tcr = -1
  let tcf = -1
  let clock_rise = -1
  let clock_fall = -1
  let gate_rise = -1
  let gate_fall = -1
  meas tran tcr TRIG v(clk_$side) VAL=$&mid RISE=1 TD=$&tcr_from TARG v(gclk_$side) VAL=$&mid RISE=1 TD=$&tcr_from
  meas tran tcf TRIG v(clk_$side) VAL=$&mid FALL=1 TD=$&tcf_from TARG v(gclk_$side) VAL=$&mid FALL=1 TD=$&tcf_from
  meas tran clock_rise TRIG v(clk_$side) VAL=$&lo RISE=1 TD=$&tcr_from TARG v(clk_$side) VAL=$&hi RISE=1 TD=$&tcr_from
  meas tran clock_fall TRIG v(clk_$side) VAL=$&hi FALL=1 TD=$&tcf_from TARG v(clk_$side) VAL=$&lo FALL=1 TD=$&tcf_from
  meas tran gate_rise TRIG v(en_$side) VAL=$&lo RISE=1 TD=$&gate_rise_from TARG v(en_$side) VAL=$&hi RISE=1 TD=$&gate_rise_from
  meas tran gate_fall TRIG v(en_$side) VAL=$&hi FALL=1 TD=$&gate_fall_from TARG v(en_$side) VAL=$&lo FALL=1 TD=$&gate_fall_from

  * GCLK pulses in cycles 1 to 3 and 7 only
  let vhigh = 1
  let vlow = 0
  let cycle = 1
  while cycle le 7
    let rise_at = tzero + cycle*tper
    let fall_at = rise_at + tper/2
    let low_from = fall_at - tper + tsettle
    let level = vsup
    meas tran level MAX v(gclk_$side) FROM=$&low_from TO=$&rise_at
    if level/vsup gt vlow
      let vlow = level/vsup
    end
    let high_from = rise_at + tsettle
    if (cycle le 3) | (cycle eq 7)
      let level = 0
      meas tran level MIN v(gclk_$side) FROM=$&high_from TO=$&fall_at
      if level/vsup lt vhigh
        let vhigh = level/vsup
      end
    else
      let level = vsup
      meas tran level MAX v(gclk_$side) FROM=$&high_from TO=$&fall_at
      if level/vsup gt vlow
        let vlow = level/vsup
      end
    end
    let cycle = cycle + 1
  end
  let low_from = tzero + 7.5*tper + tsettle
  let level = vsup
  meas tran level MAX v(gclk_$side) FROM=$&low_from TO=$&gate_end
  if level/vsup gt vlow
    let vlow = level/vsup
  end

  let qpwr = 0
  let qdrv = 0
  let qpwr_low = 0
  let qdrv_low = 0
  meas tran qpwr INTEG i(vpwr_dlclkp_$side) FROM=$&ton TO=$&ton_end
  meas tran qdrv INTEG i(vdrv_dlclkp_$side) FROM=$&ton TO=$&ton_end
  meas tran qpwr_low INTEG i(vpwr_dlclkp_$side) FROM=$&toff TO=$&toff_end
  meas tran qdrv_low INTEG i(vdrv_dlclkp_$side) FROM=$&toff TO=$&toff_end

  let epwr = -qpwr*vsup/gate_cycles
  let edrv = -qdrv*vsup/gate_cycles
  let energy = epwr + edrv
  let epwr_low = -qpwr_low*vsup/gate_cycles
  let edrv_low = -qdrv_low*vsup/gate_cycles
  let energy_low = epwr_low + edrv_low
  let slew_clock = (clock_rise + clock_fall)/2
  if (clock_rise le 0) | (clock_fall le 0)
    let slew_clock = -1
  end
  let slew_gate = (gate_rise + gate_fall)/2
  if (gate_rise le 0) | (gate_fall le 0)
    let slew_gate = -1
  end
  let ok = (vhigh ge 0.9) & (vlow le 0.1) & (tcr gt 0) & (tcf gt 0)
  echo "dlclkp_1 $side tcr=$&tcr tcf=$&tcf slew_clock=$&slew_clock slew_gate=$&slew_gate vhigh=$&vhigh vlow=$&vlow epwr=$&epwr edrv=$&edrv energy=$&energy epwr_low=$&epwr_low edrv_low=$&edrv_low energy_low=$&energy_low ok=$&ok"
end
echo "end"
quit
.endc

.end
