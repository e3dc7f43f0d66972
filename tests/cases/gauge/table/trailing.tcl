# ---------------------------------------------------------------------------
# trailing.tcl  template with text after a closing brace
# ---------------------------------------------------------------------------

dict set template tech             sky130A             ;# name
dict set template height           {4.08}um            ;# um
