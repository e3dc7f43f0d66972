# ---------------------------------------------------------------------------
# ag12t_fill_1.tcl  one-site filler, Magic generator
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. magic frame.tcl]

frame::start ag12t_fill_1 1
frame::implants
frame::supplies
frame::finish "CORE SPACER" cells/ag12t_fill_1/ag12t_fill_1.tcl
quit -noprompt
