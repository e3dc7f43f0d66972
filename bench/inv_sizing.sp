ag12t_inv_1 sizing sweep against sky130_fd_sc_hd__inv_1
* ---------------------------------------------------------------------------
* inv_sizing.sp  Wn and Wp sweep of ag12t_inv_1
* ---------------------------------------------------------------------------
*
* Definitions
*   tpr     A falling 50 % to Y rising 50 %, second cycle
*   tpf     A rising 50 % to Y falling 50 %, second cycle
*   slew    10-90 % transition time at A, mean of rise and fall
*   epwr    energy from the cell's VPWR per cycle, cycles 2 to ncyc+1
*   edrv    energy from vdrv per cycle, same window
*   energy  epwr + edrv
*   ok      1 when Y is within 10 % of each rail within tper/2 of the
*           A 50 % crossing that starts it, second cycle
*   idn     drain current of a lone nfet of width wn, Vgs = Vds = vsup
*   idp     drain current of a lone pfet of width wp, Vsg = Vsd = vsup
* A measure that finds no crossing prints -1.
*
* A toggles once per cycle (activity 1). The first cycle settles the
* bench and is left out of every figure.

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 25

* ---------------------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------------------
.param tper   = 10n
.param tdelay = 1n
.param tedge  = 50p
.param ncyc   = 4
.param cload  = 4f
.param wn     = 0.42
.param wp     = 0.42
.param sdext  = 0.26
.param cwire  = 0.48f

.param tstart = {tper}
.param tend   = {tper*(ncyc+1)}

* values for the control block
.csparam vsup   = {vsup}
.csparam tper   = {tper}
.csparam tstart = {tstart}
.csparam tend   = {tend}
.csparam ncyc   = {ncyc}

* Widths are in microns because the kit's device subcircuits expect it.
.option scale=1e-6

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The kit's schematic carries no diffusion areas or wiring. These drains are
* given theirs (sdext beyond the gate), and A and Y the wiring capacitance of
* the drawn cell (cwire, from its extraction), so the DUT is the slower.
.subckt ag12t_inv_1_sweep A Y VGND VNB VPB VPWR
CWA A VGND {cwire}
CWY Y VGND {cwire}
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*sdext} as={wn*sdext} pd={2*(wn+sdext)} ps={2*(wn+sdext)}
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={wp*sdext} as={wp*sdext} pd={2*(wp+sdext)} ps={2*(wp+sdext)}
.ends

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VGND     vgnd     0 0
VIN      in       0 pulse(0 {vsup} {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})
VRX      vrx      0 {vsup}
VPWR_DUT vpwr_dut 0 {vsup}
VDRV_DUT vdrv_dut 0 {vsup}
VPWR_KIT vpwr_kit 0 {vsup}
VDRV_KIT vdrv_kit 0 {vsup}

* ---------------------------------------------------------------------------
* DUT bench
* ---------------------------------------------------------------------------
XDRV_DUT in    vgnd vgnd vdrv_dut vdrv_dut a_dut sky130_fd_sc_hd__inv_1
XDUT     a_dut y_dut vgnd vgnd vpwr_dut vpwr_dut ag12t_inv_1_sweep
CL_DUT   y_dut 0 {cload}
XRX_DUT  y_dut vgnd vgnd vrx vrx z_dut sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Kit bench
* ---------------------------------------------------------------------------
XDRV_KIT in    vgnd vgnd vdrv_kit vdrv_kit a_kit sky130_fd_sc_hd__inv_1
XKIT     a_kit vgnd vgnd vpwr_kit vpwr_kit y_kit sky130_fd_sc_hd__inv_1
CL_KIT   y_kit 0 {cload}
XRX_KIT  y_kit vgnd vgnd vrx vrx z_kit sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* On-current devices
* ---------------------------------------------------------------------------
VDN  dn  0 {vsup}
VDP  dp  0 0
VGON gon 0 {vsup}
XION_N dn gon vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XION_P dp vgnd vsrc vsrc sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
VSRC vsrc 0 {vsup}

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wnlist = ( 0.42 0.52 0.65 0.84 1.0 )
set wplist = ( 0.42 0.55 0.74 0.9 1.1 1.3 1.5 )
foreach wn $wnlist
  foreach wp $wplist
    alterparam wn=$wn
    alterparam wp=$wp
    reset
    tran 0.5p $&tend 0 5p

    * measures
    let lo = 0.1*vsup
    let mid = 0.5*vsup
    let hi = 0.9*vsup
    let tpr = -1
    let tpf = -1
    let tor = -1
    let tof = -1
    let sar = -1
    let saf = -1
    let qpwr = 0
    let qdrv = 0
    meas tran tpr TRIG v(a_dut) VAL=$&mid FALL=2 TARG v(y_dut) VAL=$&mid RISE=2
    meas tran tpf TRIG v(a_dut) VAL=$&mid RISE=2 TARG v(y_dut) VAL=$&mid FALL=2
    meas tran tor TRIG v(a_dut) VAL=$&mid FALL=2 TARG v(y_dut) VAL=$&hi RISE=2
    meas tran tof TRIG v(a_dut) VAL=$&mid RISE=2 TARG v(y_dut) VAL=$&lo FALL=2
    meas tran sar TRIG v(a_dut) VAL=$&lo RISE=2 TARG v(a_dut) VAL=$&hi RISE=2
    meas tran saf TRIG v(a_dut) VAL=$&hi FALL=2 TARG v(a_dut) VAL=$&lo FALL=2
    meas tran qpwr INTEG i(vpwr_dut) FROM=$&tstart TO=$&tend
    meas tran qdrv INTEG i(vdrv_dut) FROM=$&tstart TO=$&tend

    * figures
    let epwr = -qpwr*vsup/ncyc
    let edrv = -qdrv*vsup/ncyc
    let energy = epwr + edrv
    let slew = (sar + saf)/2
    let ok = (tor gt 0) & (tof gt 0) & (tor le tper/2) & (tof le tper/2) & (sar gt 0) & (saf gt 0)
    let idn = -i(vdn)[0]
    let idp = i(vdp)[0]
    echo "point wn=$wn wp=$wp tpr=$&tpr tpf=$&tpf slew=$&slew epwr=$&epwr edrv=$&edrv energy=$&energy idn=$&idn idp=$&idp ok=$&ok"
  end
end

* kit bench, taken from the last run
let lo = 0.1*vsup
let mid = 0.5*vsup
let hi = 0.9*vsup
let tpr = -1
let tpf = -1
let tor = -1
let tof = -1
let sar = -1
let saf = -1
let qpwr = 0
let qdrv = 0
meas tran tpr TRIG v(a_kit) VAL=$&mid FALL=2 TARG v(y_kit) VAL=$&mid RISE=2
meas tran tpf TRIG v(a_kit) VAL=$&mid RISE=2 TARG v(y_kit) VAL=$&mid FALL=2
meas tran tor TRIG v(a_kit) VAL=$&mid FALL=2 TARG v(y_kit) VAL=$&hi RISE=2
meas tran tof TRIG v(a_kit) VAL=$&mid RISE=2 TARG v(y_kit) VAL=$&lo FALL=2
meas tran sar TRIG v(a_kit) VAL=$&lo RISE=2 TARG v(a_kit) VAL=$&hi RISE=2
meas tran saf TRIG v(a_kit) VAL=$&hi FALL=2 TARG v(a_kit) VAL=$&lo FALL=2
meas tran qpwr INTEG i(vpwr_kit) FROM=$&tstart TO=$&tend
meas tran qdrv INTEG i(vdrv_kit) FROM=$&tstart TO=$&tend

let epwr = -qpwr*vsup/ncyc
let edrv = -qdrv*vsup/ncyc
let energy = epwr + edrv
let slew = (sar + saf)/2
let ok = (tor gt 0) & (tof gt 0) & (tor le tper/2) & (tof le tper/2) & (sar gt 0) & (saf gt 0)
echo "kit cell=sky130_fd_sc_hd__inv_1 tpr=$&tpr tpf=$&tpf slew=$&slew epwr=$&epwr edrv=$&edrv energy=$&energy ok=$&ok"
echo "end"
quit
.endc

.end
