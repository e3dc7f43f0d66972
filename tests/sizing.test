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

proc point_of {run wn wp {load 1}} {
    dict get $run points [format %.4f/%.4f $wn $wp] $load
}

proc kit_of {run {load 1}} {
    dict get $run kit $load
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

test sizing-1.1 {grid of the bench deck} -body {
    set deck [case_text ../../../bench/inv_sizing.sp]
    lassign [sizing::grid_of_deck $deck inv_sizing.sp] wn_list wp_list
    expr {[llength $wn_list] > 1 && [llength $wp_list] > 1}
} -result 1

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

test sizing-2.3 {built netlists are taken from the project root} -setup {
    set root [file join [tcltest::temporaryDirectory] sizing_root]
    file mkdir $root/build/kitref
    close [open $root/build/kitref/hdx_cells.spice w]
} -body {
    set text [sizing::root_includes ".include build/kitref/hdx_cells.spice\n.include \$PDK_ROOT/x.spice" \
        inv_sizing.sp $root]
    list [expr {[lindex [split $text \n] 0] eq ".include $root/build/kitref/hdx_cells.spice"}] \
        [lindex [split $text \n] 1]
} -cleanup {
    file delete -force $root
} -result {1 {.include $PDK_ROOT/x.spice}}

test sizing-2.4 {a built netlist that is missing fails} -body {
    set root [file join [tcltest::temporaryDirectory] no_root]
    sizing::root_includes ".include build/kitref/none.spice" inv_sizing.sp $root
} -returnCodes error -match glob -result {inv_sizing.sp: *no_root/build/kitref/none.spice is missing*}

test sizing-2.5 {a deck without a built netlist fails} -body {
    sizing::root_includes ".include \$PDK_ROOT/x.spice" inv_sizing.sp [tcltest::temporaryDirectory]
} -returnCodes error -result {inv_sizing.sp: no .include of a built netlist}

test sizing-2.6 {the sweep deck takes the extracted kit cells} -body {
    set deck [case_text ../../../bench/inv_sizing.sp]
    list [regexp -line {^\.include build/kitref/hdx_cells\.spice$} $deck] \
        [regexp {sky130_fd_sc_hd\.spice} $deck] \
        [regexp -all -line {^X\S+\s.*\shdx_inv_1$} $deck]
} -result {1 0 17}

# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

test sizing-3.1 {good output parses at both loads} -body {
    set run [parse_case tt_bound.out]
    list [dict size [dict get $run points]] [dict get [kit_of $run] tpr] \
        [dict get [point_of $run 0.52 0.55] energy] [dict keys [dict get $run kit]] \
        [dict get [point_of $run 0.42 0.42 4] orise]
} -result {4 5E-11 3.5E-14 {1 4} 8E-11}

test sizing-3.2 {bad number fails at its line} -body {
    parse_case garbled_number.out
} -returnCodes error -match glob -result {garbled_number.out:8: garbled line, tpr is not a number:*}

test sizing-3.3 {missing field fails at its line} -body {
    parse_case garbled_field.out
} -returnCodes error -match glob -result {garbled_field.out:10: garbled line, 13 fields, 14 expected:*}

test sizing-3.4 {ok other than 0 or 1 fails} -body {
    parse_case garbled_ok.out
} -returnCodes error -match glob -result {garbled_ok.out:5: ok must be 0 or 1:*}

test sizing-3.5 {working point without a crossing fails} -body {
    parse_case no_crossing_ok.out
} -returnCodes error -match glob -result {no_crossing_ok.out:8: tpr has no crossing on a working point:*}

test sizing-3.6 {missing point fails} -body {
    parse_case missing.out
} -returnCodes error -result {missing.out: point wn=0.52 wp=0.42 missing at load 1, 3 of 4 printed}

test sizing-3.7 {empty output fails} -body {
    parse_case empty.out
} -returnCodes error -result {empty.out: empty output}

test sizing-3.8 {output without the end line fails} -body {
    parse_case no_end.out
} -returnCodes error -result {no_end.out: no end line, the run stopped early}

test sizing-3.9 {repeated point fails} -body {
    parse_case duplicate.out
} -returnCodes error -result {duplicate.out:10: point 0.4200/0.5500 printed twice at load 1}

test sizing-3.10 {point outside the grid fails} -body {
    parse_case tt_bound.out {0.42 0.52} {0.42}
} -returnCodes error -result {tt_bound.out: 4 points, 2 expected}

test sizing-3.11 {measure errors are counted} -body {
    sizing::check_errors [case_text stderr_measure.txt] stderr_measure.txt
} -result 2

test sizing-3.12 {any other ngspice error fails} -body {
    sizing::check_errors [case_text stderr_error.txt] stderr_error.txt
} -returnCodes error -match glob -result {stderr_error.txt:3: ngspice: Error: unknown subckt:*}

test sizing-3.13 {point missing at one load fails} -body {
    parse_case missing_load.out
} -returnCodes error -result {missing_load.out: point wn=0.52 wp=0.55 missing at load 4, 4 of 4 printed}

test sizing-3.14 {line of a load the deck lacks fails} -body {
    parse_case bad_load.out {0.42} {0.42 0.55}
} -returnCodes error -match glob -result {bad_load.out:4: load 2 is not one of 1, 4:*}

test sizing-3.15 {line without its load fails} -body {
    parse_case no_load.out {0.42} {0.42 0.55}
} -returnCodes error -match glob -result {no_load.out:2: garbled line, 'wn=0.42' where load= expected:*}

# ---------------------------------------------------------------------------
# Reference figures
# ---------------------------------------------------------------------------

test sizing-4.1 {kit line missing at one load fails} -body {
    parse_case kit_missing_load.out {0.42} {0.42 0.55}
} -returnCodes error -result {kit_missing_load.out: no kit line at load 4}

test sizing-4.2 {garbled kit slew fails at its line} -body {
    parse_case kit_garbled.out {0.42} {0.42 0.55}
} -returnCodes error -match glob -result {kit_garbled.out:6: garbled line, ofall is not a number:*}

test sizing-4.3 {kit line without its output slews fails} -body {
    parse_case kit_no_slew.out {0.42} {0.42 0.55}
} -returnCodes error -match glob -result {kit_no_slew.out:6: garbled line, 8 fields, 11 expected:*}

test sizing-4.4 {kit slew of zero fails} -body {
    parse_case kit_zero_slew.out {0.42} {0.42 0.55}
} -returnCodes error -match glob -result {kit_zero_slew.out:5: ofall is 0:*}

test sizing-4.6 {kit pin capacitance of zero fails} -body {
    parse_case kit_zero_cpin.out {0.42} {0.42 0.55}
} -returnCodes error -match glob -result {kit_zero_cpin.out:5: cpin is not positive:*}

test sizing-4.5 {a ratio to a kit figure that is not positive fails} -body {
    set run [parse_case tt_bound.out]
    set kit [kit_of $run]
    dict set kit tpf 0
    sizing::ratios [point_of $run 0.42 0.42] $kit
} -returnCodes error -result {the kit's tpf is 0}

# ---------------------------------------------------------------------------
# Delay bound
# ---------------------------------------------------------------------------

test sizing-5.1 {both edges exactly at 1.2 are accepted} -body {
    set run [parse_case tt_bound.out]
    sizing::meets_bound [point_of $run 0.42 0.42] [kit_of $run]
} -result 1

test sizing-5.2 {rising edge just past 1.2 is rejected} -body {
    set run [parse_case tt_bound.out]
    set point [point_of $run 0.42 0.55]
    list [sizing::meets_bound $point [kit_of $run]] \
        [format %.4f [dict get [sizing::ratios $point [kit_of $run]] tp]]
} -result {0 1.1112}

test sizing-5.3 {falling edge just past 1.2 is rejected} -body {
    set run [parse_case tt_bound.out]
    sizing::meets_bound [point_of $run 0.52 0.42] [kit_of $run]
} -result 0

test sizing-5.4 {point at the bound wins over cheaper points past it} -body {
    sizing::pick [parse_case tt_bound.out] [parse_case ss_ok.out]
} -result 0.4200/0.4200

test sizing-5.5 {a point past the bound at load 4 alone is rejected} -body {
    set tt [parse_case load4_past.out]
    set ss [parse_case ss_ok.out]
    set key 0.4200/0.4200
    list [sizing::meets_bound [point_of $tt 0.42 0.42 1] [kit_of $tt 1]] \
        [sizing::meets_bound [point_of $tt 0.42 0.42 4] [kit_of $tt 4]] \
        [sizing::eligible [dict get $tt points $key] [dict get $ss points $key] \
            [dict get $tt kit] [dict get $ss kit]]
} -result {1 0 0}

# ---------------------------------------------------------------------------
# Output slew bound
# ---------------------------------------------------------------------------

test sizing-6.1 {output slews exactly at 1.2 are accepted} -body {
    set run [parse_case slew_bound.out {0.42} {0.42 0.55}]
    list [sizing::meets_bound [point_of $run 0.42 0.42 1] [kit_of $run 1]] \
        [sizing::meets_bound [point_of $run 0.42 0.42 4] [kit_of $run 4]] \
        [format %.4f [sizing::worst_ratio [point_of $run 0.42 0.42 1] [kit_of $run 1]]]
} -result {1 1 1.2000}

test sizing-6.2 {fall time just past 1.2 at load 4 is refused} -body {
    set run [parse_case slew_bound.out {0.42} {0.42 0.55}]
    set ratios [sizing::ratios [point_of $run 0.42 0.55 4] [kit_of $run 4]]
    list [sizing::meets_bound [point_of $run 0.42 0.55 4] [kit_of $run 4]] \
        [format %.5f [dict get $ratios ofall]] [format %.4f [dict get $ratios to]]
} -result {0 1.20010 1.0667}

test sizing-6.3 {rise time just past 1.2 is refused} -body {
    set run [parse_case slew_rise_past.out {0.42} {0.42 0.55}]
    list [sizing::meets_bound [point_of $run 0.42 0.55 1] [kit_of $run 1]] \
        [format %.5f [dict get [sizing::ratios [point_of $run 0.42 0.55 1] [kit_of $run 1]] orise]]
} -result {0 1.20010}

test sizing-6.4 {the point on the slew bound wins over a cheaper one past it} -body {
    list [sizing::pick [parse_case slew_bound.out {0.42} {0.42 0.55}] \
            [parse_case order_ss.out {0.42} {0.42 0.55}]] \
        [sizing::pick [parse_case slew_rise_past.out {0.42} {0.42 0.55}] \
            [parse_case order_ss.out {0.42} {0.42 0.55}]]
} -result {0.4200/0.4200 0.4200/0.4200}

test sizing-6.5 {ratios carry each edge and both means} -body {
    set run [parse_case slew_bound.out {0.42} {0.42 0.55}]
    lsort [dict keys [sizing::ratios [point_of $run 0.42 0.42] [kit_of $run]]]
} -result {ofall orise to tp tpf tpr}

# ---------------------------------------------------------------------------
# Picking
# ---------------------------------------------------------------------------

test sizing-7.1 {least energy first} -body {
    sizing::pick [parse_case order_least_first.out {0.42} {0.42 0.55}] \
        [parse_case order_ss.out {0.42} {0.42 0.55}]
} -result 0.4200/0.4200

test sizing-7.2 {least energy last} -body {
    sizing::pick [parse_case order_least_last.out {0.42} {0.42 0.55}] \
        [parse_case order_ss.out {0.42} {0.42 0.55}]
} -result 0.4200/0.4200

test sizing-7.3 {least energy on the wider point} -body {
    sizing::pick [parse_case order_wider_least.out {0.42} {0.42 0.55}] \
        [parse_case order_ss.out {0.42} {0.42 0.55}]
} -result 0.4200/0.5500

test sizing-7.4 {the energy of load 1 picks, not that of load 4} -body {
    set run [parse_case load_energy.out {0.42} {0.42 0.55}]
    list [expr {[dict get [point_of $run 0.42 0.55 1] energy] < [dict get [point_of $run 0.42 0.42 1] energy]}] \
        [expr {[dict get [point_of $run 0.42 0.55 4] energy] > [dict get [point_of $run 0.42 0.42 4] energy]}] \
        [sizing::pick $run [parse_case order_ss.out {0.42} {0.42 0.55}]]
} -result {1 1 0.4200/0.5500}

test sizing-7.5 {runs of two cells fail} -body {
    set tt [parse_case order_least_first.out {0.42} {0.42 0.55}]
    set ss $tt
    dict set ss cell ag12t_dlxtp_1
    sizing::pick $tt $ss
} -returnCodes error -result {the tt run is of ag12t_inv_1, the ss run of ag12t_dlxtp_1}

test sizing-8.1 {point failing at ss is never picked} -body {
    set ss [parse_case ss_fail.out {0.42} {0.42 0.55}]
    list [dict get [point_of $ss 0.42 0.42] ok] \
        [sizing::pick [parse_case order_least_first.out {0.42} {0.42 0.55}] $ss]
} -result {0 0.4200/0.5500}

test sizing-8.2 {no working point fails} -body {
    sizing::pick [parse_case order_least_first.out {0.42} {0.42 0.55}] \
        [parse_case ss_all_fail.out {0.42} {0.42 0.55}]
} -returnCodes error -result {no point works and meets the bound at both corners and every load}

test sizing-8.3 {point just past the bound at ss is never picked} -body {
    set ss [parse_case ss_past.out {0.42} {0.42 0.55}]
    list [sizing::meets_bound [point_of $ss 0.42 0.42] [kit_of $ss]] \
        [sizing::meets_bound [point_of $ss 0.42 0.55] [kit_of $ss]] \
        [sizing::pick [parse_case order_least_first.out {0.42} {0.42 0.55}] $ss]
} -result {0 1 0.4200/0.5500}

# ---------------------------------------------------------------------------
# Sweep table
# ---------------------------------------------------------------------------

test sizing-9.1 {table marks the chosen point at both loads} -body {
    set tt [parse_case tt_bound.out]
    set rows [sizing::table_rows $tt [parse_case ss_ok.out] 0.4200/0.4200]
    set marked {}
    foreach row [lrange $rows 3 end] {
        if {[lindex $row end]} {
            lappend marked [lrange $row 0 3]
        }
    }
    list [llength $rows] [lindex $rows 1 0] [lindex $rows 2 3] $marked
} -result {11 sky130_fd_sc_hd__inv_1 4 {{ag12t_inv_1 0.42 0.42 1} {ag12t_inv_1 0.42 0.42 4}}}

test sizing-9.3 {table rows follow the grid, not the printed order} -body {
    set tt [parse_case order_least_last.out {0.42} {0.42 0.55}]
    set rows [sizing::table_rows $tt [parse_case order_ss.out {0.42} {0.42 0.55}] 0.4200/0.4200]
    lmap row [lrange $rows 3 end] {lrange $row 1 3}
} -result {{0.42 0.42 1} {0.42 0.42 4} {0.42 0.55 1} {0.42 0.55 4}}

test sizing-9.2 {failed point keeps its delays blank} -body {
    set ss [parse_case ss_fail.out {0.42} {0.42 0.55}]
    set fields [sizing::corner_fields [point_of $ss 0.42 0.42] [kit_of $ss]]
    lrange $fields 0 5
} -result {{} 70.00 {} 80.00 40.00 {}}

# ---------------------------------------------------------------------------
# Sweeps split across workers
# ---------------------------------------------------------------------------

test sizing-10.1 {a deck splits along its longest width list} -body {
    set deck [case_text ../../../bench/inv_sizing.sp]
    lassign [sizing::grid_of_deck $deck inv_sizing.sp] wn_list wp_list
    set shares [sizing::split_deck $deck inv_sizing.sp ag12t_inv_1 2]
    set lists {}
    foreach share $shares {
        lappend lists [sizing::grid_of_deck $share inv_sizing.sp]
    }
    set joined {}
    foreach list $lists {
        lappend joined {*}[lindex $list 1]
    }
    list [llength $shares] [expr {$joined eq $wp_list}] [lindex $lists 0 0] [lindex $lists 1 0]
} -result [list 2 1 [lindex [sizing::grid_of_deck [case_text ../../../bench/inv_sizing.sp] x] 0] \
    [lindex [sizing::grid_of_deck [case_text ../../../bench/inv_sizing.sp] x] 0]]

test sizing-10.2 {one worker keeps the deck whole} -body {
    set deck [case_text ../../../bench/inv_sizing.sp]
    expr {[sizing::split_deck $deck inv_sizing.sp ag12t_inv_1 1] eq [list $deck]}
} -result 1

test sizing-10.3 {no more shares than widths} -body {
    set deck [case_text grid.sp]
    llength [sizing::split_deck $deck grid.sp ag12t_inv_1 8]
} -result 2

test sizing-10.4 {merged shares parse as the whole run} -body {
    set merged [sizing::merge_outputs [list [case_text share_a.out] [case_text share_b.out]]]
    expr {[sizing::parse_output $merged merged {{0.42 0.52} {0.42 0.55}}]
        eq [parse_case tt_bound.out]}
} -result 1

test sizing-10.5 {the kit is kept from the first share alone} -body {
    set merged [sizing::merge_outputs [list [case_text share_a.out] [case_text share_b.out]]]
    list [regexp -all -line {^kit } $merged] [regexp -all -line {^end$} $merged]
} -result {2 1}

test sizing-10.6 {a share cut short leaves no end line} -body {
    set merged [sizing::merge_outputs [list [case_text share_a.out] [case_text share_b_cut.out]]]
    sizing::parse_output $merged merged {{0.42 0.52} {0.42 0.55}}
} -returnCodes error -result {merged: no end line, the run stopped early}

cleanupTests
