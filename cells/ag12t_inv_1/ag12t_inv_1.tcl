# ---------------------------------------------------------------------------
# ag12t_inv_1.tcl  inverter, drive 1, Magic generator
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. magic frame.tcl]

# Device widths from the sizing sweep
set wn 0.60
set wp 0.85

set nbottom 0.35
set ntop    [expr {$nbottom + $wn}]
set pbottom 2.08
set ptop    [expr {$pbottom + $wp}]

frame::start ag12t_inv_1 3

# Diffusion, source on the left, drain on the right
frame::rect ndiff 0.35 $nbottom 1.03 $ntop
frame::rect pdiff 0.35 $pbottom 1.03 $ptop
frame::rect nfet     0.615 $nbottom 0.765 $ntop
frame::rect pfethvt  0.615 $pbottom 0.765 $ptop

# Gate and input contact on track x = 0.23
frame::rect poly 0.615 [expr {$nbottom - 0.13}] 0.765 $nbottom
frame::rect poly 0.615 $ntop 0.765 $pbottom
frame::rect poly 0.615 $ptop 0.765 [expr {$ptop + 0.13}]
frame::rect poly 0.18 1.395 0.765 1.665
frame::rect polycont 0.26 1.445 0.43 1.615
frame::rect locali 0.145 1.365 0.43 1.955

# Sources to the rails
set count [frame::stack ndiffc 0.39 0.56 [expr {$nbottom + 0.06}] [expr {$ntop - 0.06}]]
frame::rect locali 0.39 0 0.56 [expr {$ntop - 0.06 + 0.08}]
frame::stack pdiffc 0.39 0.56 [expr {$pbottom + 0.06}] [expr {$ptop - 0.06}]
# Wide in x so that it can stop at the contact and clear the input pad
frame::rect locali 0.31 [expr {$pbottom + 0.06}] 0.64 4.08

# Drains joined on Y, wide enough for track x = 1.15
frame::stack ndiffc 0.82 0.99 [expr {$nbottom + 0.06}] [expr {$ntop - 0.06}]
frame::stack pdiffc 0.82 0.99 [expr {$pbottom + 0.06}] [expr {$ptop - 0.06}]
frame::rect locali 0.82 [expr {$nbottom - 0.02}] 1.235 [expr {$ptop + 0.02}]

frame::implants
frame::port A locali 0.145 1.365 0.43 1.955 input signal
frame::port Y locali 0.82 1.365 1.235 1.955 output signal
frame::supplies
frame::finish CORE cells/ag12t_inv_1/ag12t_inv_1.tcl
quit -noprompt
