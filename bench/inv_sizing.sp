ag12t_inv_1 sizing sweep against the extracted sky130_fd_sc_hd__inv_1
* ---------------------------------------------------------------------------
* inv_sizing.sp  Wn and Wp sweep of ag12t_inv_1 at two loads
* ---------------------------------------------------------------------------
*
* Definitions, for each load
*   tpr     A falling 50 % to Y rising 50 %, second cycle
*   tpf     A rising 50 % to Y falling 50 %, second cycle
*   slew    10-90 % transition time at A, mean of rise and fall
*   orise   10-90 % rise time of Y, second cycle
*   ofall   90-10 % fall time of Y, second cycle
*   cpin    capacitance of A, the charge that an ideal source gives on the
*           rising edge and takes back on the falling edge of cycle 2, over
*           twice the swing, Y loaded by cload alone
*   epwr    energy from the cell's VPWR per cycle, cycles 2 to ncyc+1
*   edrv    energy from the driver's supply per cycle, same window
*   energy  epwr + edrv
*   ok      1 when Y is within 10 % of each rail within tper/2 of the
*           A 50 % crossing that starts it, second cycle
*   idn     drain current of a lone nfet of width wn, Vgs = Vds = vsup
*   idp     drain current of a lone pfet of width wp, Vsg = Vsd = vsup
* A measure that finds no crossing prints -1.
*
* Load 1 is cload and one receiver, load 4 is cload and four. Driver and
* receivers are hdx_inv_1, the kit's inv_1 extracted from its own layout,
* on both benches. A toggles once per cycle (activity 1). The first cycle
* settles the bench and is left out of every figure. The kit benches are
* measured on the first point of the sweep.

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
.param sdext  = 0.265
.param cwire  = 0.48f

.param tstart = {tper}
.param tend   = {tper*(ncyc+1)}

* values for the control block
.csparam vsup   = {vsup}
.csparam tper   = {tper}
.csparam tstart = {tstart}
.csparam tend   = {tend}
.csparam ncyc   = {ncyc}
.csparam tdelay = {tdelay}

* Widths are in microns because the kit's device subcircuits expect it.
.option scale=1e-6

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
.include build/kitref/hdx_cells.spice

* Drains and sources reach sdext beyond the gate, and A and Y carry the
* wiring capacitance of the drawn cell (cwire, from its extraction).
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
VGND      vgnd      0 0
VIN       in        0 pulse(0 {vsup} {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})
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
VCAP_DUT  acap_dut  0 pulse(0 {vsup} {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})
VCAP_KIT  acap_kit  0 pulse(0 {vsup} {tdelay} {tedge} {tedge} {tper/2-tedge} {tper})

* ---------------------------------------------------------------------------
* DUT benches
* ---------------------------------------------------------------------------
XDRV_DUT1 in     vgnd vgnd vdrv_dut1 vdrv_dut1 a_dut1 hdx_inv_1
XDUT1     a_dut1 y_dut1 vgnd vgnd vpwr_dut1 vpwr_dut1 ag12t_inv_1_sweep
CL_DUT1   y_dut1 0 {cload}
XRX_DUT1  y_dut1 vgnd vgnd vrx vrx z_dut1 hdx_inv_1

XDRV_DUT4 in     vgnd vgnd vdrv_dut4 vdrv_dut4 a_dut4 hdx_inv_1
XDUT4     a_dut4 y_dut4 vgnd vgnd vpwr_dut4 vpwr_dut4 ag12t_inv_1_sweep
CL_DUT4   y_dut4 0 {cload}
XRXA_DUT4 y_dut4 vgnd vgnd vrx vrx za_dut4 hdx_inv_1
XRXB_DUT4 y_dut4 vgnd vgnd vrx vrx zb_dut4 hdx_inv_1
XRXC_DUT4 y_dut4 vgnd vgnd vrx vrx zc_dut4 hdx_inv_1
XRXD_DUT4 y_dut4 vgnd vgnd vrx vrx zd_dut4 hdx_inv_1

XCAP_DUT  acap_dut ycap_dut vgnd vgnd vpwr_cap vpwr_cap ag12t_inv_1_sweep
CL_CAP_DUT ycap_dut 0 {cload}

* ---------------------------------------------------------------------------
* Kit benches
* ---------------------------------------------------------------------------
XDRV_KIT1 in     vgnd vgnd vdrv_kit1 vdrv_kit1 a_kit1 hdx_inv_1
XKIT1     a_kit1 vgnd vgnd vpwr_kit1 vpwr_kit1 y_kit1 hdx_inv_1
CL_KIT1   y_kit1 0 {cload}
XRX_KIT1  y_kit1 vgnd vgnd vrx vrx z_kit1 hdx_inv_1

XDRV_KIT4 in     vgnd vgnd vdrv_kit4 vdrv_kit4 a_kit4 hdx_inv_1
XKIT4     a_kit4 vgnd vgnd vpwr_kit4 vpwr_kit4 y_kit4 hdx_inv_1
CL_KIT4   y_kit4 0 {cload}
XRXA_KIT4 y_kit4 vgnd vgnd vrx vrx za_kit4 hdx_inv_1
XRXB_KIT4 y_kit4 vgnd vgnd vrx vrx zb_kit4 hdx_inv_1
XRXC_KIT4 y_kit4 vgnd vgnd vrx vrx zc_kit4 hdx_inv_1
XRXD_KIT4 y_kit4 vgnd vgnd vrx vrx zd_kit4 hdx_inv_1

XCAP_KIT  acap_kit vgnd vgnd vpwr_cap vpwr_cap ycap_kit hdx_inv_1
CL_CAP_KIT ycap_kit 0 {cload}

* ---------------------------------------------------------------------------
* On-current devices
* ---------------------------------------------------------------------------
VDN    dn   0 {vsup}
VDP    dp   0 0
VGON   gon  0 {vsup}
VSRC   vsrc 0 {vsup}
XION_N dn gon vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XION_P dp vgnd vsrc vsrc sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wnlist = ( 0.5 0.55 0.6 0.65 0.7 )
set wplist = ( 0.75 0.8 0.85 0.9 0.95 1.0 )
let npoint = 0
foreach wn $wnlist
  foreach wp $wplist
    alterparam wn=$wn
    alterparam wp=$wp
    reset
    tran 0.5p $&tend 0 5p
    let npoint = npoint + 1
    let idn = -i(vdn)[0]
    let idp = i(vdp)[0]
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
          let lo = 0.1*vsup
          let mid = 0.5*vsup
          let hi = 0.9*vsup
          let tpr = -1
          let tpf = -1
          let tor = -1
          let tof = -1
          let sar = -1
          let saf = -1
          let orise = -1
          let ofall = -1
          let qpwr = 0
          let qdrv = 0
          meas tran tpr TRIG v(a_$tag$load) VAL=$&mid FALL=2 TARG v(y_$tag$load) VAL=$&mid RISE=2
          meas tran tpf TRIG v(a_$tag$load) VAL=$&mid RISE=2 TARG v(y_$tag$load) VAL=$&mid FALL=2
          meas tran tor TRIG v(a_$tag$load) VAL=$&mid FALL=2 TARG v(y_$tag$load) VAL=$&hi RISE=2
          meas tran tof TRIG v(a_$tag$load) VAL=$&mid RISE=2 TARG v(y_$tag$load) VAL=$&lo FALL=2
          meas tran sar TRIG v(a_$tag$load) VAL=$&lo RISE=2 TARG v(a_$tag$load) VAL=$&hi RISE=2
          meas tran saf TRIG v(a_$tag$load) VAL=$&hi FALL=2 TARG v(a_$tag$load) VAL=$&lo FALL=2
          meas tran orise TRIG v(y_$tag$load) VAL=$&lo RISE=2 TARG v(y_$tag$load) VAL=$&hi RISE=2
          meas tran ofall TRIG v(y_$tag$load) VAL=$&hi FALL=2 TARG v(y_$tag$load) VAL=$&lo FALL=2
          meas tran qpwr INTEG i(vpwr_$tag$load) FROM=$&tstart TO=$&tend
          meas tran qdrv INTEG i(vdrv_$tag$load) FROM=$&tstart TO=$&tend
          let qrise = 0
          let qfall = 0
          meas tran qrise INTEG i(vcap_$tag) FROM=$&crise_from TO=$&crise_to
          meas tran qfall INTEG i(vcap_$tag) FROM=$&cfall_from TO=$&cfall_to

          let epwr = -qpwr*vsup/ncyc
          let edrv = -qdrv*vsup/ncyc
          let energy = epwr + edrv
          let cpin = (qfall - qrise)/(2*vsup)
          let slew = (sar + saf)/2
          if (sar le 0) | (saf le 0)
            let slew = -1
          end
          let ok = (tor gt 0) & (tof gt 0) & (tor le tper/2) & (tof le tper/2) & (sar gt 0) & (saf gt 0)
          if $side = 0
            echo "point load=$load wn=$wn wp=$wp tpr=$&tpr tpf=$&tpf slew=$&slew orise=$&orise ofall=$&ofall cpin=$&cpin epwr=$&epwr edrv=$&edrv energy=$&energy idn=$&idn idp=$&idp ok=$&ok"
          else
            echo "kit load=$load cell=sky130_fd_sc_hd__inv_1 tpr=$&tpr tpf=$&tpf slew=$&slew orise=$&orise ofall=$&ofall cpin=$&cpin epwr=$&epwr edrv=$&edrv energy=$&energy ok=$&ok"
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
