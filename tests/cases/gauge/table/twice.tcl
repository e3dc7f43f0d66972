# ---------------------------------------------------------------------------
# twice.tcl  template that sets one key on two lines
# ---------------------------------------------------------------------------

dict set template tech             sky130A             ;# name
dict set template height           4.08                ;# um
dict set template site_width       0.46                ;# um
dict set template height           2.72                ;# um
