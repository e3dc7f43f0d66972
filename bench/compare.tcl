#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# compare.tcl  writes the comparison decks of the drawn cells
# ---------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sizing_lib.tcl]

set cells $argv
if {[llength $cells] == 0} {
    set cells [dict keys $sizing::cells]
}

set failed 0
foreach cell $cells {
    if {[catch {
        set comparison [sizing::comparison $root $cell]
        sizing::write_text [file join $root [dict get $comparison name]] \
            [dict get $comparison text]
        puts "wrote [dict get $comparison name] at [dict get $comparison chosen]"
    } message]} {
        puts stderr "compare: $cell: $message"
        set failed 1
    }
}
exit $failed
