# ---------------------------------------------------------------------------
# unbalanced.tcl  template whose list value never closes
# ---------------------------------------------------------------------------

dict set template tech             sky130A             ;# name
dict set template height           4.08                ;# um
dict set template access_x         {0.23 0.46          ;# um, offset and pitch
dict set template access_y         {0.17 0.34}         ;# um, offset and pitch
