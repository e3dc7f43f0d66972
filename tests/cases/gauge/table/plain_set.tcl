# ---------------------------------------------------------------------------
# plain_set.tcl  template with a line that is not dict set template
# ---------------------------------------------------------------------------

dict set template tech             sky130A             ;# name
dict set template height           4.08                ;# um

set pitch 0.46
dict set template site_width       $pitch              ;# um
