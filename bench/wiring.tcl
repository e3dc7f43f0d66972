#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# wiring.tcl  copies extracted wiring into a sizing deck
# ---------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sizing_lib.tcl]

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh bench/wiring.tcl cell ..."
    exit 1
}

set failed 0
foreach cell $argv {
    if {[catch {
        set deck_name [dict get [sizing::spec $cell] deck]
        set netlist_name build/extracted/$cell.spice
        set deck [sizing::read_text [file join $root $deck_name]]
        set netlist [sizing::read_text [file join $root $netlist_name]]
        set text [sizing::replace_wiring $deck $deck_name \
            [sizing::wiring_lines $netlist $netlist_name $cell] $cell]
        sizing::write_text [file join $root $deck_name] $text
        puts "wrote the wiring of $netlist_name into $deck_name"
    } message]} {
        puts stderr "wiring: $cell: $message"
        set failed 1
    }
}
exit $failed
