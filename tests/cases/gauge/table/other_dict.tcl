# ---------------------------------------------------------------------------
# other_dict.tcl  template that sets a nested key
# ---------------------------------------------------------------------------

dict set template tech             sky130A             ;# name
dict set template site width       0.46                ;# um
