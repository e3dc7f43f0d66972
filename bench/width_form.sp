Lone nfet_01v8 at ss_100C_1v60, widths as numbers and as expressions
* ---------------------------------------------------------------------------
* width_form.sp  drain current by the form of the width
* ---------------------------------------------------------------------------
*
* Each pair is one width, written as a number and as a braced expression,
* with Vgs = Vds = 1.6 V. The two forms part at some widths only when the
* .spiceinit sets ngbehavior=hsa, as signoff does for sky130 and the sizing
* runs copy.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.option scale=1e-6
.param w42 = 0.42
.param w55 = 0.55
.param w551 = 0.551
.param w60 = 0.60

VD  d 0 1.6
VG  g 0 1.6

X42n  d g s42n  0 sky130_fd_pr__nfet_01v8 w=0.42    l=0.15
X42e  d g s42e  0 sky130_fd_pr__nfet_01v8 w={w42}   l=0.15
X55n  d g s55n  0 sky130_fd_pr__nfet_01v8 w=0.55    l=0.15
X55e  d g s55e  0 sky130_fd_pr__nfet_01v8 w={w55}   l=0.15
X551n d g s551n 0 sky130_fd_pr__nfet_01v8 w=0.551   l=0.15
X551e d g s551e 0 sky130_fd_pr__nfet_01v8 w={w551}  l=0.15
X60n  d g s60n  0 sky130_fd_pr__nfet_01v8 w=0.60    l=0.15
X60e  d g s60e  0 sky130_fd_pr__nfet_01v8 w={w60}   l=0.15

V42n  s42n  0 0
V42e  s42e  0 0
V55n  s55n  0 0
V55e  s55e  0 0
V551n s551n 0 0
V551e s551e 0 0
V60n  s60n  0 0
V60e  s60e  0 0

.control
op
echo "w=0.42  number $&i(v42n)  expression $&i(v42e)"
echo "w=0.55  number $&i(v55n)  expression $&i(v55e)"
echo "w=0.551 number $&i(v551n)  expression $&i(v551e)"
echo "w=0.60  number $&i(v60n)  expression $&i(v60e)"
.endc
.end
