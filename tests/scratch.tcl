# ---------------------------------------------------------------------------
# scratch.tcl  per-run scratch folder for test files
# ---------------------------------------------------------------------------

proc scratch_folder {name} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    return [file join $base $name.[pid]]
}
