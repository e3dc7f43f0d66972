ag12t_dlxtp_1 sizing sweep against the extracted sky130_fd_sc_hd__dlxtp_1
* ---------------------------------------------------------------------------
* dlxtp_sizing.sp  clock path and output sweep of ag12t_dlxtp_1 at two loads
* ---------------------------------------------------------------------------
*
* Definitions, for each load
*   tgr     GATE rising 50 % to Q rising 50 %, D set while opaque
*   tgf     GATE rising 50 % to Q falling 50 %, D set while opaque
*   tdr     D rising 50 % to Q rising 50 %, latch transparent
*   tdf     D falling 50 % to Q falling 50 %, latch transparent
*   slew_gate, slew_data
*           10-90 % transition time at GATE and at D, mean of rise and fall
*   orise   10-90 % rise time of Q after the D rise of cycle 5
*   ofall   90-10 % fall time of Q after the D fall of cycle 3
*   cpin    capacitance of GATE with D low, the charge that an ideal source
*           gives on the rising edge and takes back on the falling edge of
*           cycle 2, over twice the swing, Q loaded by cload alone
*   vhigh   least v(Q)/vsup over the windows in which Q must be high
*   vlow    greatest v(Q)/vsup over the windows in which Q must be low
*   epwr    energy from the cell's VPWR per cycle over the window
*   edrv    energy from the drivers' supply per cycle, same window
*   energy  epwr + edrv
* A measure that finds no crossing prints -1.
*
* GATE is a 100 MHz clock, high for the first half of each cycle. D
* toggles every other cycle, in a pattern of 8 cycles that holds each of
* the four delays once:
*   cycle 1  D rises 3/4 into the cycle (opaque), Q must hold low
*   cycle 2  GATE rises, Q rises (tgr)
*   cycle 3  D falls 1/4 into the cycle (transparent), Q falls (tdf)
*   cycle 5  D rises 1/4 into the cycle (transparent), Q rises (tdr)
*   cycle 7  D falls 3/4 into the cycle (opaque), Q must hold high
*   cycle 8  GATE rises, Q falls (tgf)
* Cycle 0 settles the bench. The energy window starts 1/8 cycle before
* cycle 1 and spans the 8 cycles, so it begins and ends in the same state.
* Q must sit in its band from tsettle after each edge that moves it until
* the next such edge.
*
* Load 1 is cload and one receiver, load 4 is cload and four. Drivers and
* receivers are hdx_inv_1, the kit's inv_1 extracted from its own layout,
* on both benches. The kit benches are measured on the first point of the
* sweep.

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
.param ncyc    = 8
.param cload   = 4f
.param sdext   = 0.265
.param kwire   = 1

* A terminal on diffusion shared by two gates takes half the gap between
* them and one gate edge. These are the drawn half gaps.
.param sdm     = 0.1625
.param sdkn    = 0.14
.param sdkp    = 0.1625

* Swept widths, and the fixed storage and feedback width. The data and QN
* inverters are skewed: their pfets (wpullup) carry the D-fall path, which
* sets the bound, and their nfets stay at the least width because the D-rise
* path has time to spare.
.param wclk    = 0.42
.param wpullup = 0.42
.param wn_out  = 0.65
.param wp_out  = 0.90
.param wkeep   = 0.42
.param wnfix   = 0.42

* edges, measured from the ideal sources
.param tzero         = {tdelay + tedge/2}
.param tdrise_opaque = {tzero + 1.75*tper}
.param tgr_at        = {tzero + 2*tper}
.param tdf_at        = {tzero + 3.25*tper}
.param tdr_at        = {tzero + 5.25*tper}
.param tdfall_opaque = {tzero + 7.75*tper}
.param tgf_at        = {tzero + 8*tper}
.param tstart        = {tzero + 0.875*tper}
.param tend          = {tstart + ncyc*tper}

* values for the control block
.csparam vsup    = {vsup}
.csparam tper    = {tper}
.csparam tsettle = {tsettle}
.csparam tzero   = {tzero}
.csparam tgr_at  = {tgr_at}
.csparam tdf_at  = {tdf_at}
.csparam tdr_at  = {tdr_at}
.csparam tgf_at  = {tgf_at}
.csparam tstart  = {tstart}
.csparam tend    = {tend}
.csparam ncyc    = {ncyc}
.csparam tdelay  = {tdelay}

* Widths are in microns because the kit's device subcircuits expect it.
.option scale=1e-6

* Bypass moves the figures by about 0.1 % and saves a fifth of the run
* time.
.option bypass=1

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
.include build/kitref/hdx_cells.spice

* Topology of cells/ag12t_dlxtp_1/ag12t_dlxtp_1.spice with swept widths.
* Junctions and wiring follow the drawn cell (13 sites) at its current
* widths. The capacitors are those of build/extracted/ag12t_dlxtp_1.spice
* from signoff extract, less the ones between two supply or bias nets.
.subckt ag12t_dlxtp_1_sweep D GATE Q VGND VNB VPB VPWR
XMGN  GN GATE VGND VNB sky130_fd_pr__nfet_01v8     w={wclk} l=0.15
+ ad={wclk*sdext} as={wclk*sdext} pd={2*(wclk+sdext)} ps={2*(wclk+sdext)}
XMGP  GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wclk} l=0.15
+ ad={wclk*sdext} as={wclk*sdext} pd={2*(wclk+sdext)} ps={2*(wclk+sdext)}
XMDN  DN D VGND VNB sky130_fd_pr__nfet_01v8     w={wnfix} l=0.15
+ ad={wnfix*sdext} as={wnfix*sdext} pd={2*(wnfix+sdext)} ps={2*(wnfix+sdext)}
XMDP  DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpullup} l=0.15
+ ad={wpullup*sdext} as={wpullup*sdext} pd={2*(wpullup+sdext)} ps={2*(wpullup+sdext)}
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
XMXN  QN MB VGND VNB sky130_fd_pr__nfet_01v8     w={wnfix} l=0.15
+ ad={wnfix*sdext} as={wnfix*sdext} pd={2*(wnfix+sdext)} ps={2*(wnfix+sdext)}
XMXP  QN MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpullup} l=0.15
+ ad={wpullup*sdext} as={wpullup*sdext} pd={2*(wpullup+sdext)} ps={2*(wpullup+sdext)}
XMQN  Q QN VGND VNB sky130_fd_pr__nfet_01v8     w={wn_out} l=0.15
+ ad={wn_out*sdext} as={wn_out*sdext} pd={2*(wn_out+sdext)} ps={2*(wn_out+sdext)}
XMQP  Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp_out} l=0.15
+ ad={wp_out*sdext} as={wp_out*sdext} pd={2*(wp_out+sdext)} ps={2*(wp_out+sdext)}

* wiring
CW1   D     Q     {kwire*0.00422f}
CW2   D     VGND  {kwire*0.01074f}
CW3   D     VNB   {kwire*0.09769f}
CW4   D     VPB   {kwire*0.14684f}
CW5   D     VPWR  {kwire*0.09369f}
CW6   D     DN    {kwire*0.03526f}
CW7   D     MB    {kwire*0.00469f}
CW8   D     QN    {kwire*0.01438f}
CW9   GATE  VGND  {kwire*0.01535f}
CW10  GATE  VNB   {kwire*0.22136f}
CW11  GATE  VPB   {kwire*0.16653f}
CW12  GATE  VPWR  {kwire*0.10643f}
CW13  GATE  DN    {kwire*0.03731f}
CW14  GATE  GN    {kwire*0.10537f}
CW15  GATE  M     {kwire*0.01565f}
CW16  GATE  MB    {kwire*0.06755f}
CW17  Q     VGND  {kwire*0.06203f}
CW18  Q     VNB   {kwire*0.01772f}
CW19  Q     VPB   {kwire*0.01855f}
CW20  Q     VPWR  {kwire*0.0584f}
CW21  Q     DN    {kwire*0.14099f}
CW22  Q     MB    {kwire*0.00236f}
CW23  Q     QN    {kwire*0.04976f}
CW24  VGND  DN    {kwire*0.09321f}
CW25  VGND  GN    {kwire*0.17467f}
CW26  VGND  KN    {kwire*0.00509f}
CW27  VGND  M     {kwire*0.04507f}
CW28  VGND  MB    {kwire*0.26196f}
CW29  VGND  QN    {kwire*0.05845f}
CW30  VNB   DN    {kwire*0.06211f}
CW31  VNB   GN    {kwire*0.18833f}
CW32  VNB   M     {kwire*0.0763f}
CW33  VNB   MB    {kwire*0.34698f}
CW34  VNB   QN    {kwire*0.08756f}
CW35  VPB   DN    {kwire*0.10365f}
CW36  VPB   GN    {kwire*0.05313f}
CW37  VPB   M     {kwire*0.07942f}
CW38  VPB   MB    {kwire*0.23379f}
CW39  VPB   QN    {kwire*0.07979f}
CW40  VPWR  DN    {kwire*0.26715f}
CW41  VPWR  GN    {kwire*0.04054f}
CW42  VPWR  KP    {kwire*0.00107f}
CW43  VPWR  M     {kwire*0.02747f}
CW44  VPWR  MB    {kwire*0.31442f}
CW45  VPWR  QN    {kwire*0.07892f}
CW46  DN    GN    {kwire*0.07245f}
CW47  DN    KN    {kwire*0.0012f}
CW48  DN    KP    {kwire*0.00665f}
CW49  DN    M     {kwire*0.15465f}
CW50  DN    MB    {kwire*0.1728f}
CW51  DN    QN    {kwire*0.02754f}
CW52  GN    KN    {kwire*0.00101f}
CW53  GN    M     {kwire*0.06089f}
CW54  GN    MB    {kwire*0.05151f}
CW55  KN    M     {kwire*0.0058f}
CW56  KP    MB    {kwire*0.00176f}
CW57  M     MB    {kwire*0.11143f}
CW58  M     QN    {kwire*0.00159f}
CW59  MB    QN    {kwire*0.16955f}
.ends

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
* Both sources are inverted by their drivers, so they carry the
* complement of GATE and D.
VGND      vgnd      0 0
VGATE     gate_in   0 pulse({vsup} 0 {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})
VDATA     data_in   0 pwl(0 {vsup}
+ {tdrise_opaque-tedge/2} {vsup} {tdrise_opaque+tedge/2} 0
+ {tdf_at-tedge/2}        0      {tdf_at+tedge/2}        {vsup}
+ {tdr_at-tedge/2}        {vsup} {tdr_at+tedge/2}        0
+ {tdfall_opaque-tedge/2} 0      {tdfall_opaque+tedge/2} {vsup})
VRX       vrx       0 {vsup}
VPWR_DUT1 vpwr_dut1 0 {vsup}
VDRV_DUT1 vdrv_dut1 0 {vsup}
VPWR_DUT4 vpwr_dut4 0 {vsup}
VDRV_DUT4 vdrv_dut4 0 {vsup}
VPWR_KIT1 vpwr_kit1 0 {vsup}
VDRV_KIT1 vdrv_kit1 0 {vsup}
VPWR_KIT4 vpwr_kit4 0 {vsup}
VDRV_KIT4 vdrv_kit4 0 {vsup}
VPWR_CAP  vpwr_cap  0 {vsup}
VCAP_DUT  gatecap_dut 0 pulse(0 {vsup} {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})
VCAP_KIT  gatecap_kit 0 pulse(0 {vsup} {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})

* ---------------------------------------------------------------------------
* DUT benches
* ---------------------------------------------------------------------------
XGDRV_DUT1 gate_in vgnd vgnd vdrv_dut1 vdrv_dut1 gate_dut1 hdx_inv_1
XDDRV_DUT1 data_in vgnd vgnd vdrv_dut1 vdrv_dut1 d_dut1    hdx_inv_1
XDUT1      d_dut1 gate_dut1 q_dut1 vgnd vgnd vpwr_dut1 vpwr_dut1 ag12t_dlxtp_1_sweep
CL_DUT1    q_dut1 0 {cload}
XRX_DUT1   q_dut1 vgnd vgnd vrx vrx z_dut1 hdx_inv_1

XGDRV_DUT4 gate_in vgnd vgnd vdrv_dut4 vdrv_dut4 gate_dut4 hdx_inv_1
XDDRV_DUT4 data_in vgnd vgnd vdrv_dut4 vdrv_dut4 d_dut4    hdx_inv_1
XDUT4      d_dut4 gate_dut4 q_dut4 vgnd vgnd vpwr_dut4 vpwr_dut4 ag12t_dlxtp_1_sweep
CL_DUT4    q_dut4 0 {cload}
XRXA_DUT4  q_dut4 vgnd vgnd vrx vrx za_dut4 hdx_inv_1
XRXB_DUT4  q_dut4 vgnd vgnd vrx vrx zb_dut4 hdx_inv_1
XRXC_DUT4  q_dut4 vgnd vgnd vrx vrx zc_dut4 hdx_inv_1
XRXD_DUT4  q_dut4 vgnd vgnd vrx vrx zd_dut4 hdx_inv_1

XCAP_DUT   vgnd gatecap_dut qcap_dut vgnd vgnd vpwr_cap vpwr_cap ag12t_dlxtp_1_sweep
CL_CAP_DUT qcap_dut 0 {cload}

* ---------------------------------------------------------------------------
* Kit benches
* ---------------------------------------------------------------------------
* hdx_dlxtp_1 takes the kit's port order: D GATE VGND VNB VPB VPWR Q
XGDRV_KIT1 gate_in vgnd vgnd vdrv_kit1 vdrv_kit1 gate_kit1 hdx_inv_1
XDDRV_KIT1 data_in vgnd vgnd vdrv_kit1 vdrv_kit1 d_kit1    hdx_inv_1
XKIT1      d_kit1 gate_kit1 vgnd vgnd vpwr_kit1 vpwr_kit1 q_kit1 hdx_dlxtp_1
CL_KIT1    q_kit1 0 {cload}
XRX_KIT1   q_kit1 vgnd vgnd vrx vrx z_kit1 hdx_inv_1

XGDRV_KIT4 gate_in vgnd vgnd vdrv_kit4 vdrv_kit4 gate_kit4 hdx_inv_1
XDDRV_KIT4 data_in vgnd vgnd vdrv_kit4 vdrv_kit4 d_kit4    hdx_inv_1
XKIT4      d_kit4 gate_kit4 vgnd vgnd vpwr_kit4 vpwr_kit4 q_kit4 hdx_dlxtp_1
CL_KIT4    q_kit4 0 {cload}
XRXA_KIT4  q_kit4 vgnd vgnd vrx vrx za_kit4 hdx_inv_1
XRXB_KIT4  q_kit4 vgnd vgnd vrx vrx zb_kit4 hdx_inv_1
XRXC_KIT4  q_kit4 vgnd vgnd vrx vrx zc_kit4 hdx_inv_1
XRXD_KIT4  q_kit4 vgnd vgnd vrx vrx zd_kit4 hdx_inv_1

XCAP_KIT   vgnd gatecap_kit vgnd vgnd vpwr_cap vpwr_cap qcap_kit hdx_dlxtp_1
CL_CAP_KIT qcap_kit 0 {cload}

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wclklist    = ( 0.42 0.47 )
set wpulluplist = ( 0.6 0.65 0.7 )
set wn_outlist  = ( 0.6 0.65 0.7 )
set wp_outlist  = ( 0.8 0.85 0.9 )
let npoint = 0
foreach wclk $wclklist
  foreach wpullup $wpulluplist
    foreach wn_out $wn_outlist
      foreach wp_out $wp_outlist
        alterparam wclk=$wclk
        alterparam wpullup=$wpullup
        alterparam wn_out=$wn_out
        alterparam wp_out=$wp_out
        reset

        * Steps of at most 10 ps move the delays by less than 1 % against
        * 1 ps steps and take half the time.
        tran 0.5p $&tend 0 10p
        let npoint = npoint + 1
        let crise_from = tdelay + 2*tper - tper/8
        let crise_to = tdelay + 2*tper + tper/4
        let cfall_from = crise_from + tper/2
        let cfall_to = crise_to + tper/2

        * window edges
        let lo = 0.1*vsup
        let mid = 0.5*vsup
        let hi = 0.9*vsup
        let tgr_from = tgr_at - tsettle
        let tdf_from = tdf_at - tsettle
        let tdr_from = tdr_at - tsettle
        let tgf_from = tgf_at - tsettle
        let low1_from = tzero + tsettle
        let high1_from = tgr_at + tsettle
        let low2_from = tdf_at + tsettle
        let high2_from = tdr_at + tsettle
        let low3_from = tgf_at + tsettle

        foreach side 0 1
          if $side = 0
            set tag = dut
          else
            set tag = kit
          end
          if ($side = 0) | (npoint = 1)
            foreach load 1 4
              * delays and slews
              let tgr = -1
              let tgf = -1
              let tdr = -1
              let tdf = -1
              let gate_rise = -1
              let gate_fall = -1
              let data_rise = -1
              let data_fall = -1
              let orise = -1
              let ofall = -1
              meas tran tgr TRIG v(gate_$tag$load) VAL=$&mid RISE=1 TD=$&tgr_from TARG v(q_$tag$load) VAL=$&mid RISE=1 TD=$&tgr_from
              meas tran tgf TRIG v(gate_$tag$load) VAL=$&mid RISE=1 TD=$&tgf_from TARG v(q_$tag$load) VAL=$&mid FALL=1 TD=$&tgf_from
              meas tran tdr TRIG v(d_$tag$load) VAL=$&mid RISE=1 TD=$&tdr_from TARG v(q_$tag$load) VAL=$&mid RISE=1 TD=$&tdr_from
              meas tran tdf TRIG v(d_$tag$load) VAL=$&mid FALL=1 TD=$&tdf_from TARG v(q_$tag$load) VAL=$&mid FALL=1 TD=$&tdf_from
              meas tran gate_rise TRIG v(gate_$tag$load) VAL=$&lo RISE=1 TD=$&tgr_from TARG v(gate_$tag$load) VAL=$&hi RISE=1 TD=$&tgr_from
              meas tran gate_fall TRIG v(gate_$tag$load) VAL=$&hi FALL=1 TD=$&tgr_from TARG v(gate_$tag$load) VAL=$&lo FALL=1 TD=$&tgr_from
              meas tran data_rise TRIG v(d_$tag$load) VAL=$&lo RISE=1 TD=$&tdr_from TARG v(d_$tag$load) VAL=$&hi RISE=1 TD=$&tdr_from
              meas tran data_fall TRIG v(d_$tag$load) VAL=$&hi FALL=1 TD=$&tdf_from TARG v(d_$tag$load) VAL=$&lo FALL=1 TD=$&tdf_from
              meas tran orise TRIG v(q_$tag$load) VAL=$&lo RISE=1 TD=$&tdr_from TARG v(q_$tag$load) VAL=$&hi RISE=1 TD=$&tdr_from
              meas tran ofall TRIG v(q_$tag$load) VAL=$&hi FALL=1 TD=$&tdf_from TARG v(q_$tag$load) VAL=$&lo FALL=1 TD=$&tdf_from

              * levels of Q, a failed measure leaving the worst value
              let low1 = vsup
              let high1 = 0
              let low2 = vsup
              let high2 = 0
              let low3 = vsup
              meas tran low1 MAX v(q_$tag$load) FROM=$&low1_from TO=$&tgr_at
              meas tran high1 MIN v(q_$tag$load) FROM=$&high1_from TO=$&tdf_at
              meas tran low2 MAX v(q_$tag$load) FROM=$&low2_from TO=$&tdr_at
              meas tran high2 MIN v(q_$tag$load) FROM=$&high2_from TO=$&tgf_at
              meas tran low3 MAX v(q_$tag$load) FROM=$&low3_from TO=$&tend

              * energy
              let qpwr = 0
              let qdrv = 0
              meas tran qpwr INTEG i(vpwr_$tag$load) FROM=$&tstart TO=$&tend
              meas tran qdrv INTEG i(vdrv_$tag$load) FROM=$&tstart TO=$&tend
              let qrise = 0
              let qfall = 0
              meas tran qrise INTEG i(vcap_$tag) FROM=$&crise_from TO=$&crise_to
              meas tran qfall INTEG i(vcap_$tag) FROM=$&cfall_from TO=$&cfall_to

              * figures
              let epwr = -qpwr*vsup/ncyc
              let edrv = -qdrv*vsup/ncyc
              let energy = epwr + edrv
              let cpin = (qfall - qrise)/(2*vsup)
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
              if $side = 0
                echo "point load=$load wclk=$wclk wpullup=$wpullup wn_out=$wn_out wp_out=$wp_out tgr=$&tgr tgf=$&tgf tdr=$&tdr tdf=$&tdf slew_gate=$&slew_gate slew_data=$&slew_data orise=$&orise ofall=$&ofall cpin=$&cpin vhigh=$&vhigh vlow=$&vlow epwr=$&epwr edrv=$&edrv energy=$&energy"
              else
                echo "kit load=$load cell=sky130_fd_sc_hd__dlxtp_1 tgr=$&tgr tgf=$&tgf tdr=$&tdr tdf=$&tdf slew_gate=$&slew_gate slew_data=$&slew_data orise=$&orise ofall=$&ofall cpin=$&cpin vhigh=$&vhigh vlow=$&vlow epwr=$&epwr edrv=$&edrv energy=$&energy"
              end
            end
          end
        end
      end
    end
  end
end
echo "end"
quit
.endc

.end
