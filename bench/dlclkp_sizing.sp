ag12t_dlclkp_1 sizing sweep against the extracted sky130_fd_sc_hd__dlclkp_1
* ---------------------------------------------------------------------------
* dlclkp_sizing.sp  clock path and output sweep of ag12t_dlclkp_1 at two loads
* ---------------------------------------------------------------------------
*
* Definitions, for each load
*   tcr     CLK rising 50 % to GCLK rising 50 %, cycle 2
*   tcf     CLK falling 50 % to GCLK falling 50 %, cycle 2
*   slew_clock
*           10-90 % transition time at CLK, mean of rise and fall, cycle 2
*   slew_gate
*           10-90 % transition time at GATE, mean of its fall and rise
*   orise   10-90 % rise time of GCLK, cycle 2
*   ofall   90-10 % fall time of GCLK, cycle 2
*   cpin    capacitance of CLK with GATE high, the charge that an ideal
*           source gives on the rising edge and takes back on the falling
*           edge of cycle 2, over twice the swing, GCLK loaded by cload alone
*   vhigh   least v(GCLK)/vsup over the windows in which GCLK must be high
*   vlow    greatest v(GCLK)/vsup over the windows in which GCLK must be low
*   epwr, edrv, energy
*           energy per cycle from the cell's VPWR, from the drivers'
*           supply and in all,
*           GATE held high (cycles 1 and 2)
*   epwr_low, edrv_low, energy_low
*           the same with GATE held low (cycles 4 and 5)
* A measure that finds no crossing prints -1.
*
* CLK is a 100 MHz clock, high for the first half of each cycle. GATE
* starts high and moves only while CLK is high, so the latch must hold:
*   cycles 0 to 3  GCLK pulses, cycle 0 settles the bench
*   cycle 3        GATE falls 1/4 into the cycle, GCLK must stay high
*   cycles 4 to 6  GCLK must stay low
*   cycle 6        GATE rises 1/4 into the cycle, GCLK must stay low
*   cycle 7        GCLK pulses
* GCLK must sit in its band from tsettle after each CLK edge until the
* next one. Each energy window starts 1/8 cycle before its first cycle.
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
.param ncyc    = 2
.param cload   = 4f
.param sdext   = 0.26
.param kwire   = 1

* A terminal on diffusion shared by two gates takes half the gap between
* them and one gate edge. These are the drawn half gaps (sdnand on NK and
* on the pfet side of NG).
.param sdgn    = 0.14
.param sdm     = 0.285
.param sdk     = 0.105
.param sdnand  = 0.15

* swept widths, and the fixed width of every other device
.param wclk    = 0.42
.param wnand   = 0.42
.param wn_out  = 0.65
.param wp_out  = 0.90
.param wkeep   = 0.42

* edges, measured from the ideal sources
.param tzero     = {tdelay + tedge/2}
.param tgate_off = {tzero + 3.25*tper}
.param tgate_on  = {tzero + 6.25*tper}
.param ton       = {tzero + 0.875*tper}
.param toff      = {tzero + 3.875*tper}
.param tend      = {tzero + 7.875*tper}

* values for the control block
.csparam vsup      = {vsup}
.csparam tper      = {tper}
.csparam tsettle   = {tsettle}
.csparam tzero     = {tzero}
.csparam tgate_off = {tgate_off}
.csparam tgate_on  = {tgate_on}
.csparam ton       = {ton}
.csparam toff      = {toff}
.csparam tend      = {tend}
.csparam ncyc      = {ncyc}
.csparam tdelay    = {tdelay}

* Widths are in microns because the kit's device subcircuits expect it.
.option scale=1e-6

* Bypass moves the figures by about 0.1 % and saves a fifth of the run
* time.
.option bypass=1

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
.include build/kitref/hdx_cells.spice

* Topology of cells/ag12t_dlclkp_1/ag12t_dlclkp_1.spice with swept widths.
* Junctions and wiring follow the drawn cell (12 sites) at its current
* widths. The capacitors are those of build/extracted/ag12t_dlclkp_1.spice
* from signoff extract, less the ones between two supply or bias nets.
.subckt ag12t_dlclkp_1_sweep CLK GATE GCLK VGND VNB VPB VPWR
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
CW2   CLK   VGND  {kwire*0.02525f}
CW3   CLK   VNB   {kwire*0.24184f}
CW4   CLK   VPB   {kwire*0.27955f}
CW5   CLK   VPWR  {kwire*0.07316f}
CW6   CLK   CN    {kwire*0.22593f}
CW7   CLK   E     {kwire*0.08801f}
CW8   CLK   GN    {kwire*0.05668f}
CW9   CLK   M     {kwire*0.02771f}
CW10  CLK   NG    {kwire*0.03666f}
CW11  GATE  VGND  {kwire*0.01392f}
CW12  GATE  VNB   {kwire*0.0498f}
CW13  GATE  VPB   {kwire*0.03684f}
CW14  GATE  VPWR  {kwire*0.01191f}
CW15  GATE  CN    {kwire*0.0414f}
CW16  GATE  GN    {kwire*0.02539f}
CW17  GCLK  VGND  {kwire*0.05394f}
CW18  GCLK  VNB   {kwire*0.10536f}
CW19  GCLK  VPB   {kwire*0.02073f}
CW20  GCLK  VPWR  {kwire*0.06125f}
CW21  GCLK  CN    {kwire*0.00521f}
CW22  GCLK  E     {kwire*0.00403f}
CW23  GCLK  NG    {kwire*0.06323f}
CW24  VGND  CN    {kwire*0.0862f}
CW25  VGND  E     {kwire*0.60184f}
CW26  VGND  GN    {kwire*0.03397f}
CW27  VGND  KN    {kwire*0.00497f}
CW28  VGND  M     {kwire*0.04674f}
CW29  VGND  NG    {kwire*0.04966f}
CW30  VGND  NK    {kwire*0.00696f}
CW31  VNB   CN    {kwire*0.13513f}
CW32  VNB   E     {kwire*0.51633f}
CW33  VNB   GN    {kwire*0.01103f}
CW34  VNB   M     {kwire*0.08852f}
CW35  VNB   NG    {kwire*0.10087f}
CW36  VPB   CN    {kwire*0.19179f}
CW37  VPB   E     {kwire*0.08268f}
CW38  VPB   GN    {kwire*0.00829f}
CW39  VPB   M     {kwire*0.06179f}
CW40  VPB   NG    {kwire*0.07467f}
CW41  VPWR  CN    {kwire*0.25937f}
CW42  VPWR  E     {kwire*0.05095f}
CW43  VPWR  GN    {kwire*0.0312f}
CW44  VPWR  KP    {kwire*0.00406f}
CW45  VPWR  M     {kwire*0.04552f}
CW46  VPWR  NG    {kwire*0.09942f}
CW47  CN    E     {kwire*0.10991f}
CW48  CN    GN    {kwire*0.05742f}
CW49  CN    M     {kwire*0.02592f}
CW50  CN    NG    {kwire*0.04116f}
CW51  E     GN    {kwire*0.00229f}
CW52  E     KN    {kwire*0.00168f}
CW53  E     M     {kwire*0.15024f}
CW54  E     NG    {kwire*0.07255f}
CW55  E     NK    {kwire*0.00194f}
CW56  GN    M     {kwire*0.1165f}
CW57  KN    M     {kwire*0.00445f}
CW58  KP    M     {kwire*0.0044f}
CW59  NG    NK    {kwire*0.00626f}
.ends

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
* Both sources are inverted by their drivers, so they carry the
* complement of CLK and GATE.
VGND      vgnd      0 0
VCLK      clk_in    0 pulse({vsup} 0 {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})
VGATE     gate_in   0 pwl(0 0
+ {tgate_off-tedge/2} 0      {tgate_off+tedge/2} {vsup}
+ {tgate_on-tedge/2}  {vsup} {tgate_on+tedge/2}  0)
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
VCAP_DUT  clkcap_dut 0 pulse(0 {vsup} {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})
VCAP_KIT  clkcap_kit 0 pulse(0 {vsup} {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})

* ---------------------------------------------------------------------------
* DUT benches
* ---------------------------------------------------------------------------
XCDRV_DUT1 clk_in  vgnd vgnd vdrv_dut1 vdrv_dut1 clk_dut1  hdx_inv_1
XGDRV_DUT1 gate_in vgnd vgnd vdrv_dut1 vdrv_dut1 gate_dut1 hdx_inv_1
XDUT1      clk_dut1 gate_dut1 gclk_dut1 vgnd vgnd vpwr_dut1 vpwr_dut1 ag12t_dlclkp_1_sweep
CL_DUT1    gclk_dut1 0 {cload}
XRX_DUT1   gclk_dut1 vgnd vgnd vrx vrx z_dut1 hdx_inv_1

XCDRV_DUT4 clk_in  vgnd vgnd vdrv_dut4 vdrv_dut4 clk_dut4  hdx_inv_1
XGDRV_DUT4 gate_in vgnd vgnd vdrv_dut4 vdrv_dut4 gate_dut4 hdx_inv_1
XDUT4      clk_dut4 gate_dut4 gclk_dut4 vgnd vgnd vpwr_dut4 vpwr_dut4 ag12t_dlclkp_1_sweep
CL_DUT4    gclk_dut4 0 {cload}
XRXA_DUT4  gclk_dut4 vgnd vgnd vrx vrx za_dut4 hdx_inv_1
XRXB_DUT4  gclk_dut4 vgnd vgnd vrx vrx zb_dut4 hdx_inv_1
XRXC_DUT4  gclk_dut4 vgnd vgnd vrx vrx zc_dut4 hdx_inv_1
XRXD_DUT4  gclk_dut4 vgnd vgnd vrx vrx zd_dut4 hdx_inv_1

XCAP_DUT   clkcap_dut vpwr_cap gclkcap_dut vgnd vgnd vpwr_cap vpwr_cap ag12t_dlclkp_1_sweep
CL_CAP_DUT gclkcap_dut 0 {cload}

* ---------------------------------------------------------------------------
* Kit benches
* ---------------------------------------------------------------------------
* hdx_dlclkp_1 takes the kit's port order: CLK GATE VGND VNB VPB VPWR GCLK
XCDRV_KIT1 clk_in  vgnd vgnd vdrv_kit1 vdrv_kit1 clk_kit1  hdx_inv_1
XGDRV_KIT1 gate_in vgnd vgnd vdrv_kit1 vdrv_kit1 gate_kit1 hdx_inv_1
XKIT1      clk_kit1 gate_kit1 vgnd vgnd vpwr_kit1 vpwr_kit1 gclk_kit1 hdx_dlclkp_1
CL_KIT1    gclk_kit1 0 {cload}
XRX_KIT1   gclk_kit1 vgnd vgnd vrx vrx z_kit1 hdx_inv_1

XCDRV_KIT4 clk_in  vgnd vgnd vdrv_kit4 vdrv_kit4 clk_kit4  hdx_inv_1
XGDRV_KIT4 gate_in vgnd vgnd vdrv_kit4 vdrv_kit4 gate_kit4 hdx_inv_1
XKIT4      clk_kit4 gate_kit4 vgnd vgnd vpwr_kit4 vpwr_kit4 gclk_kit4 hdx_dlclkp_1
CL_KIT4    gclk_kit4 0 {cload}
XRXA_KIT4  gclk_kit4 vgnd vgnd vrx vrx za_kit4 hdx_inv_1
XRXB_KIT4  gclk_kit4 vgnd vgnd vrx vrx zb_kit4 hdx_inv_1
XRXC_KIT4  gclk_kit4 vgnd vgnd vrx vrx zc_kit4 hdx_inv_1
XRXD_KIT4  gclk_kit4 vgnd vgnd vrx vrx zd_kit4 hdx_inv_1

XCAP_KIT   clkcap_kit vpwr_cap vgnd vgnd vpwr_cap vpwr_cap gclkcap_kit hdx_dlclkp_1
CL_CAP_KIT gclkcap_kit 0 {cload}

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wclklist   = ( 0.42 0.47 )
set wnandlist  = ( 0.42 0.45 0.5 )
set wn_outlist = ( 0.55 0.6 0.65 )
set wp_outlist = ( 0.8 0.85 0.9 )
let npoint = 0
foreach wclk $wclklist
  foreach wnand $wnandlist
    foreach wn_out $wn_outlist
      foreach wp_out $wp_outlist
        alterparam wclk=$wclk
        alterparam wnand=$wnand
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

        foreach side 0 1
          if $side = 0
            set tag = dut
          else
            set tag = kit
          end
          if ($side = 0) | (npoint = 1)
            foreach load 1 4
              * window edges
              let lo = 0.1*vsup
              let mid = 0.5*vsup
              let hi = 0.9*vsup
              let tcr_from = tzero + 2*tper - tsettle
              let tcf_from = tzero + 2.5*tper - tsettle
              let gate_fall_from = tgate_off - tsettle
              let gate_rise_from = tgate_on - tsettle
              let ton_end = ton + ncyc*tper
              let toff_end = toff + ncyc*tper

              * delays and slews
              let tcr = -1
              let tcf = -1
              let clock_rise = -1
              let clock_fall = -1
              let gate_rise = -1
              let gate_fall = -1
              let orise = -1
              let ofall = -1
              meas tran tcr TRIG v(clk_$tag$load) VAL=$&mid RISE=1 TD=$&tcr_from TARG v(gclk_$tag$load) VAL=$&mid RISE=1 TD=$&tcr_from
              meas tran tcf TRIG v(clk_$tag$load) VAL=$&mid FALL=1 TD=$&tcf_from TARG v(gclk_$tag$load) VAL=$&mid FALL=1 TD=$&tcf_from
              meas tran clock_rise TRIG v(clk_$tag$load) VAL=$&lo RISE=1 TD=$&tcr_from TARG v(clk_$tag$load) VAL=$&hi RISE=1 TD=$&tcr_from
              meas tran clock_fall TRIG v(clk_$tag$load) VAL=$&hi FALL=1 TD=$&tcf_from TARG v(clk_$tag$load) VAL=$&lo FALL=1 TD=$&tcf_from
              meas tran gate_rise TRIG v(gate_$tag$load) VAL=$&lo RISE=1 TD=$&gate_rise_from TARG v(gate_$tag$load) VAL=$&hi RISE=1 TD=$&gate_rise_from
              meas tran orise TRIG v(gclk_$tag$load) VAL=$&lo RISE=1 TD=$&tcr_from TARG v(gclk_$tag$load) VAL=$&hi RISE=1 TD=$&tcr_from
              meas tran ofall TRIG v(gclk_$tag$load) VAL=$&hi FALL=1 TD=$&tcf_from TARG v(gclk_$tag$load) VAL=$&lo FALL=1 TD=$&tcf_from
              meas tran gate_fall TRIG v(gate_$tag$load) VAL=$&hi FALL=1 TD=$&gate_fall_from TARG v(gate_$tag$load) VAL=$&lo FALL=1 TD=$&gate_fall_from

              * levels of GCLK cycle by cycle, a failed measure leaving the worst value
              let vhigh = 1
              let vlow = 0
              let cycle = 1
              while cycle le 7
                let rise_at = tzero + cycle*tper
                let fall_at = rise_at + tper/2
                let low_from = fall_at - tper + tsettle
                let level = vsup
                meas tran level MAX v(gclk_$tag$load) FROM=$&low_from TO=$&rise_at
                if level/vsup gt vlow
                  let vlow = level/vsup
                end
                let high_from = rise_at + tsettle
                if (cycle le 3) | (cycle eq 7)
                  let level = 0
                  meas tran level MIN v(gclk_$tag$load) FROM=$&high_from TO=$&fall_at
                  if level/vsup lt vhigh
                    let vhigh = level/vsup
                  end
                else
                  let level = vsup
                  meas tran level MAX v(gclk_$tag$load) FROM=$&high_from TO=$&fall_at
                  if level/vsup gt vlow
                    let vlow = level/vsup
                  end
                end
                let cycle = cycle + 1
              end
              let low_from = tzero + 7.5*tper + tsettle
              let level = vsup
              meas tran level MAX v(gclk_$tag$load) FROM=$&low_from TO=$&tend
              if level/vsup gt vlow
                let vlow = level/vsup
              end

              * energy
              let qpwr = 0
              let qdrv = 0
              let qpwr_low = 0
              let qdrv_low = 0
              meas tran qpwr INTEG i(vpwr_$tag$load) FROM=$&ton TO=$&ton_end
              meas tran qdrv INTEG i(vdrv_$tag$load) FROM=$&ton TO=$&ton_end
              meas tran qpwr_low INTEG i(vpwr_$tag$load) FROM=$&toff TO=$&toff_end
              meas tran qdrv_low INTEG i(vdrv_$tag$load) FROM=$&toff TO=$&toff_end
              let qrise = 0
              let qfall = 0
              meas tran qrise INTEG i(vcap_$tag) FROM=$&crise_from TO=$&crise_to
              meas tran qfall INTEG i(vcap_$tag) FROM=$&cfall_from TO=$&cfall_to

              * figures
              let epwr = -qpwr*vsup/ncyc
              let edrv = -qdrv*vsup/ncyc
              let energy = epwr + edrv
              let epwr_low = -qpwr_low*vsup/ncyc
              let edrv_low = -qdrv_low*vsup/ncyc
              let energy_low = epwr_low + edrv_low
              let cpin = (qfall - qrise)/(2*vsup)
              let slew_clock = (clock_rise + clock_fall)/2
              if (clock_rise le 0) | (clock_fall le 0)
                let slew_clock = -1
              end
              let slew_gate = (gate_rise + gate_fall)/2
              if (gate_rise le 0) | (gate_fall le 0)
                let slew_gate = -1
              end
              if $side = 0
                echo "point load=$load wclk=$wclk wnand=$wnand wn_out=$wn_out wp_out=$wp_out tcr=$&tcr tcf=$&tcf slew_clock=$&slew_clock slew_gate=$&slew_gate orise=$&orise ofall=$&ofall cpin=$&cpin vhigh=$&vhigh vlow=$&vlow epwr=$&epwr edrv=$&edrv energy=$&energy epwr_low=$&epwr_low edrv_low=$&edrv_low energy_low=$&energy_low"
              else
                echo "kit load=$load cell=sky130_fd_sc_hd__dlclkp_1 tcr=$&tcr tcf=$&tcf slew_clock=$&slew_clock slew_gate=$&slew_gate orise=$&orise ofall=$&ofall cpin=$&cpin vhigh=$&vhigh vlow=$&vlow epwr=$&epwr edrv=$&edrv energy=$&energy epwr_low=$&epwr_low edrv_low=$&edrv_low energy_low=$&energy_low"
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
