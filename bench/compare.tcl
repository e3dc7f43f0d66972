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
        set spec [sizing::spec $cell]
        set deck_name [dict get $spec deck]
        set table_name [dict get $spec table]
        set schematic_name cells/$cell/$cell.spice
        set deck [sizing::read_text [file join $root $deck_name]]
        set schematic [sizing::read_text [file join $root $schematic_name]]
        set chosen [sizing::chosen_of_table [sizing::read_text [file join $root $table_name]] \
            $table_name $cell]
        sizing::check_topology $deck $deck_name $schematic $schematic_name $cell
        sizing::check_widths $deck $deck_name $schematic $schematic_name $cell $chosen
        set text [sizing::compare_deck $deck $deck_name $cell $chosen $table_name]
        set out [regsub {_sizing\.sp$} $deck_name {_compare.sp}]
        set channel [open [file join $root $out] w]
        puts -nonewline $channel $text
        close $channel
        puts "wrote $out at $chosen"
    } message]} {
        puts stderr "compare: $cell: $message"
        set failed 1
    }
}
exit $failed
