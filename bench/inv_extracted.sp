ag12t_inv_1 chosen point, schematic and extraction against the kit
* ---------------------------------------------------------------------------
* inv_extracted.sp  chosen inv_1 after extraction, tt
* ---------------------------------------------------------------------------
* Figures as in inv_sizing.sp, for three benches side by side: dut (the
* sweep's schematic at the chosen point), ext (the netlist of signoff
* extract) and kit (sky130_fd_sc_hd__inv_1). Run from the project root
* after signoff extract signoff/ag12t.toml ag12t_inv_1.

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
.param wn     = 0.65
.param wp     = 1.10
.param sdext  = 0.26
.param cwire  = 0.48f

.param tstart = {tper}
.param tend   = {tper*(ncyc+1)}

.csparam vsup   = {vsup}
.csparam tper   = {tper}
.csparam tstart = {tstart}
.csparam tend   = {tend}
.csparam ncyc   = {ncyc}

.option scale=1e-6

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/extracted/ag12t_inv_1.spice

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
VPWR_EXT vpwr_ext 0 {vsup}
VPWR_KIT vpwr_kit 0 {vsup}
VDRV_KIT vdrv_kit 0 {vsup}
VDRV_EXT vdrv_ext 0 {vsup}

* ---------------------------------------------------------------------------
* Schematic bench
* ---------------------------------------------------------------------------
XDRV_DUT in    vgnd vgnd vdrv_dut vdrv_dut a_dut sky130_fd_sc_hd__inv_1
XDUT     a_dut y_dut vgnd vgnd vpwr_dut vpwr_dut ag12t_inv_1_sweep
CL_DUT   y_dut 0 {cload}
XRX_DUT  y_dut vgnd vgnd vrx vrx z_dut sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Extracted bench
* ---------------------------------------------------------------------------
XDRV_EXT in    vgnd vgnd vdrv_ext vdrv_ext a_ext sky130_fd_sc_hd__inv_1
XEXT     a_ext y_ext vgnd vgnd vpwr_ext vpwr_ext ag12t_inv_1
CL_EXT   y_ext 0 {cload}
XRX_EXT  y_ext vgnd vgnd vrx vrx z_ext sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Kit bench
* ---------------------------------------------------------------------------
XDRV_KIT in    vgnd vgnd vdrv_kit vdrv_kit a_kit sky130_fd_sc_hd__inv_1
XKIT     a_kit vgnd vgnd vpwr_kit vpwr_kit y_kit sky130_fd_sc_hd__inv_1
CL_KIT   y_kit 0 {cload}
XRX_KIT  y_kit vgnd vgnd vrx vrx z_kit sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set num_threads=1
tran 0.5p $&tend 0 5p
let lo = 0.1*vsup
let mid = 0.5*vsup
let hi = 0.9*vsup

foreach side dut ext kit
  let tpr = -1
  let tpf = -1
  let tor = -1
  let tof = -1
  let sar = -1
  let saf = -1
  let qpwr = 0
  let qdrv = 0
  meas tran tpr TRIG v(a_$side) VAL=$&mid FALL=2 TARG v(y_$side) VAL=$&mid RISE=2
  meas tran tpf TRIG v(a_$side) VAL=$&mid RISE=2 TARG v(y_$side) VAL=$&mid FALL=2
  meas tran tor TRIG v(a_$side) VAL=$&mid FALL=2 TARG v(y_$side) VAL=$&hi RISE=2
  meas tran tof TRIG v(a_$side) VAL=$&mid RISE=2 TARG v(y_$side) VAL=$&lo FALL=2
  meas tran sar TRIG v(a_$side) VAL=$&lo RISE=2 TARG v(a_$side) VAL=$&hi RISE=2
  meas tran saf TRIG v(a_$side) VAL=$&hi FALL=2 TARG v(a_$side) VAL=$&lo FALL=2
  meas tran qpwr INTEG i(vpwr_$side) FROM=$&tstart TO=$&tend
  meas tran qdrv INTEG i(vdrv_$side) FROM=$&tstart TO=$&tend
  let epwr = -qpwr*vsup/ncyc
  let edrv = -qdrv*vsup/ncyc
  let energy = epwr + edrv
  let slew = (sar + saf)/2
  let ok = (tor gt 0) & (tof gt 0) & (tor le tper/2) & (tof le tper/2) & (sar gt 0) & (saf gt 0)
  echo "$side tpr=$&tpr tpf=$&tpf slew=$&slew epwr=$&epwr edrv=$&edrv energy=$&energy ok=$&ok"
end
echo "end"
quit
.endc

.end
