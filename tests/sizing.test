# ---------------------------------------------------------------------------
# sizing.test  parsing and picking of the inv_1 sizing sweep
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sizing_lib.tcl]
set cases [file join $root tests cases sizing]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc parse_case {name {wn_list {0.42 0.52}} {wp_list {0.42 0.55}}} {
    sizing::parse_output [case_text $name] $name [list $wn_list $wp_list]
}

proc point_of {run wn wp} {
    dict get $run points [format %.4f/%.4f $wn $wp]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

test sizing-1.1 {grid of the bench deck} -body {
    set deck [case_text ../../../bench/inv_sizing.sp]
    lassign [sizing::grid_of_deck $deck inv_sizing.sp] wn_list wp_list
    list [llength $wn_list] [llength $wp_list] [lindex $wn_list 0] [lindex $wp_list end]
} -result {5 7 0.4200 1.5000}

test sizing-1.2 {grid of a small deck} -body {
    sizing::grid_of_deck [case_text grid.sp] grid.sp
} -result {{0.4200 0.5200} {0.4200 0.5500}}

test sizing-1.3 {deck without wplist fails} -body {
    sizing::grid_of_deck [case_text grid_no_wplist.sp] grid_no_wplist.sp
} -returnCodes error -result {grid_no_wplist.sp: no 'wplist' line}

test sizing-2.1 {corner lines are replaced} -body {
    set deck [case_text ../../../bench/inv_sizing.sp]
    set text [sizing::corner_deck $deck inv_sizing.sp ss 1.6 100]
    list [regexp -line {^\.lib \S+sky130\.lib\.spice ss$} $text] \
        [regexp -line {^\.param vsup=1\.6$} $text] \
        [regexp -line {^\.temp 100$} $text] \
        [regexp -line {^\.lib \S+ tt$} $text]
} -result {1 1 1 0}

test sizing-2.2 {deck without a .temp line fails} -body {
    set deck [case_text ../../../bench/inv_sizing.sp]
    regsub -all -line {^\.temp.*$} $deck {} deck
    sizing::corner_deck $deck inv_sizing.sp ss 1.6 100
} -returnCodes error -result {inv_sizing.sp: 0 'temp' corner lines, 1 expected}

# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

test sizing-3.1 {good output parses} -body {
    set run [parse_case tt_bound.out]
    list [dict size [dict get $run points]] [dict get $run kit tpr] \
        [dict get [point_of $run 0.52 0.55] energy]
} -result {4 5E-11 3.5E-14}

test sizing-3.2 {bad number fails at its line} -body {
    parse_case garbled_number.out
} -returnCodes error -match glob -result {garbled_number.out:7: garbled line, tpr is not a number:*}

test sizing-3.3 {missing field fails at its line} -body {
    parse_case garbled_field.out
} -returnCodes error -match glob -result {garbled_field.out:8: garbled line, 10 fields, 11 expected:*}

test sizing-3.4 {ok other than 0 or 1 fails} -body {
    parse_case garbled_ok.out
} -returnCodes error -match glob -result {garbled_ok.out:5: ok must be 0 or 1:*}

test sizing-3.5 {working point without a crossing fails} -body {
    parse_case no_crossing_ok.out
} -returnCodes error -match glob -result {no_crossing_ok.out:7: tpr has no crossing on a working point:*}

test sizing-3.6 {missing point fails} -body {
    parse_case missing.out
} -returnCodes error -result {missing.out: point wn=0.52 wp=0.42 missing, 3 of 4 printed}

test sizing-3.7 {empty output fails} -body {
    parse_case empty.out
} -returnCodes error -result {empty.out: empty output}

test sizing-3.8 {output without the end line fails} -body {
    parse_case no_end.out
} -returnCodes error -result {no_end.out: no end line, the run stopped early}

test sizing-3.9 {repeated point fails} -body {
    parse_case duplicate.out
} -returnCodes error -result {duplicate.out:8: point 0.4200/0.5500 printed twice}

test sizing-3.10 {point outside the grid fails} -body {
    parse_case tt_bound.out {0.42 0.52} {0.42}
} -returnCodes error -result {tt_bound.out: 4 points, 2 expected}

test sizing-3.11 {measure errors are counted} -body {
    sizing::check_errors [case_text stderr_measure.txt] stderr_measure.txt
} -result 2

test sizing-3.12 {any other ngspice error fails} -body {
    sizing::check_errors [case_text stderr_error.txt] stderr_error.txt
} -returnCodes error -match glob -result {stderr_error.txt:3: ngspice: Error: unknown subckt:*}

# ---------------------------------------------------------------------------
# Delay bound
# ---------------------------------------------------------------------------

test sizing-4.1 {both edges exactly at 1.2 are accepted} -body {
    set run [parse_case tt_bound.out]
    sizing::meets_bound [point_of $run 0.42 0.42] [dict get $run kit]
} -result 1

test sizing-4.2 {rising edge just past 1.2 is rejected} -body {
    set run [parse_case tt_bound.out]
    set point [point_of $run 0.42 0.55]
    list [sizing::meets_bound $point [dict get $run kit]] \
        [format %.4f [dict get [sizing::ratios $point [dict get $run kit]] tp]]
} -result {0 1.1112}

test sizing-4.3 {falling edge just past 1.2 is rejected} -body {
    set run [parse_case tt_bound.out]
    sizing::meets_bound [point_of $run 0.52 0.42] [dict get $run kit]
} -result 0

test sizing-4.4 {point at the bound wins over cheaper points past it} -body {
    sizing::pick [parse_case tt_bound.out] [parse_case ss_ok.out]
} -result 0.4200/0.4200

# ---------------------------------------------------------------------------
# Picking
# ---------------------------------------------------------------------------

test sizing-5.1 {least energy first} -body {
    sizing::pick [parse_case order_least_first.out {0.42} {0.42 0.55}] \
        [parse_case order_ss.out {0.42} {0.42 0.55}]
} -result 0.4200/0.4200

test sizing-5.2 {least energy last} -body {
    sizing::pick [parse_case order_least_last.out {0.42} {0.42 0.55}] \
        [parse_case order_ss.out {0.42} {0.42 0.55}]
} -result 0.4200/0.4200

test sizing-5.3 {least energy on the wider point} -body {
    sizing::pick [parse_case order_wider_least.out {0.42} {0.42 0.55}] \
        [parse_case order_ss.out {0.42} {0.42 0.55}]
} -result 0.4200/0.5500

test sizing-6.1 {point failing at ss is never picked} -body {
    set ss [parse_case ss_fail.out {0.42} {0.42 0.55}]
    list [dict get [point_of $ss 0.42 0.42] ok] \
        [sizing::pick [parse_case order_least_first.out {0.42} {0.42 0.55}] $ss]
} -result {0 0.4200/0.5500}

test sizing-6.2 {no working point fails} -body {
    sizing::pick [parse_case order_least_first.out {0.42} {0.42 0.55}] \
        [parse_case ss_all_fail.out {0.42} {0.42 0.55}]
} -returnCodes error -result {no point works at ss and meets the bound at both corners}

test sizing-6.3 {point just past the bound at ss is never picked} -body {
    set ss [parse_case ss_past.out {0.42} {0.42 0.55}]
    list [sizing::meets_bound [point_of $ss 0.42 0.42] [dict get $ss kit]] \
        [sizing::meets_bound [point_of $ss 0.42 0.55] [dict get $ss kit]] \
        [sizing::pick [parse_case order_least_first.out {0.42} {0.42 0.55}] $ss]
} -result {0 1 0.4200/0.5500}

# ---------------------------------------------------------------------------
# Sweep table
# ---------------------------------------------------------------------------

test sizing-7.1 {table marks the chosen point} -body {
    set tt [parse_case tt_bound.out]
    set rows [sizing::table_rows $tt [parse_case ss_ok.out] 0.4200/0.4200]
    set marked {}
    foreach row [lrange $rows 2 end] {
        if {[lindex $row end]} {
            lappend marked [lrange $row 0 2]
        }
    }
    list [llength $rows] [lindex $rows 1 0] $marked
} -result {6 sky130_fd_sc_hd__inv_1 {{ag12t_inv_1 0.42 0.42}}}

test sizing-7.2 {failed point keeps its delays blank} -body {
    set ss [parse_case ss_fail.out {0.42} {0.42 0.55}]
    set fields [sizing::corner_fields [point_of $ss 0.42 0.42] [dict get $ss kit]]
    lrange $fields 0 3
} -result {{} 70.00 {} {}}

cleanupTests
