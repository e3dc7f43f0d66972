# ---------------------------------------------------------------------------
# ag12t_tap_1.tcl  well and substrate tap, Magic generator
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. magic frame.tcl]

frame::start ag12t_tap_1 1

# Substrate tap to VGND
frame::rect psubdiff     0.145 0.525 0.315 1.375
frame::stack psubdiffcont 0.145 0.315 0.645 1.255
frame::rect locali       0.085 0.00 0.375 1.335

# Well tap to VPWR
frame::rect nsubdiff     0.145 2.425 0.315 3.555
frame::stack nsubdiffcont 0.145 0.315 2.545 3.435
frame::rect locali       0.085 2.465 0.375 4.08

# Implants
# Each tap sits in an island of the opposite implant across the full width,
# with at least 0.38 um of the row's band above and below it. The bands then
# run unbroken through every join, and no two cells meet corner to corner.
set width 0.46
set height [frame::value height]
set middle [frame::value nsdm_top]
frame::hint NSDM 0 0 $width 0.40
frame::hint PSDM 0 0.40 $width 1.50
frame::hint NSDM 0 1.50 $width $middle
frame::hint PSDM 0 $middle $width 2.30
frame::hint NSDM 0 2.30 $width 3.68
frame::hint PSDM 0 3.68 $width $height
frame::hint HVTP 0 [frame::value hvtp_bottom] $width $height

frame::supplies 0
frame::finish "CORE WELLTAP" cells/ag12t_tap_1/ag12t_tap_1.tcl
quit -noprompt
