# ---------------------------------------------------------------------------
# report.test  cases of the gauge findings and verdict lines
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set repo    [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder gauge_report]
file delete -force $scratch
file mkdir $scratch

source [file join $repo gauge report.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc fresh {name {list_mode 0}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    gauge::report::open $folder $list_mode
    return $folder
}

proc rows {folder} {
    set channel [open [file join $folder findings.tsv] r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# Error code, then the message
proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list none $message]
}

# ---------------------------------------------------------------------------
# Finding lines
# ---------------------------------------------------------------------------

test report-1.1 {a finding on one cell} -body {
    fresh one
    gauge::report::finding grid offgrid ag12t_inv_1 0.0025 1.36 "edge of locali off the 0.005 um grid"
} -output "FINDING grid/offgrid ag12t_inv_1 at (0.0025, 1.36) um: edge of locali off the 0.005 um grid\n"

test report-1.2 {a finding on a join names both cells with their flips} -body {
    fresh join
    gauge::report::finding abut shared_mismatch {a:N b:FS} 1.38 -0.24 "nwell 1.90..4.32 meets 2.00..4.32"
} -output "FINDING abut/shared_mismatch a:N | b:FS at (1.38, -0.24) um: nwell 1.90..4.32 meets 2.00..4.32\n"

test report-1.3 {a finding with a flip on its one cell} -body {
    fresh flip
    gauge::report::finding wells nwell_edge ag12t_tap_1:FN 0 2.04 "nwell stops short of the band"
} -output "FINDING wells/nwell_edge ag12t_tap_1:FN at (0, 2.04) um: nwell stops short of the band\n"

test report-1.4 {line breaks and tabs in a detail become spaces} -body {
    fresh flat
    gauge::report::finding lef pin_label ag12t_inv_1 0.1 0.2 "first\nGAUGE PASS\tthird"
} -output "FINDING lef/pin_label ag12t_inv_1 at (0.1, 0.2) um: first GAUGE PASS third\n"

test report-1.5 {a note is printed as it is} -body {
    gauge::report::note "cells 5, checks grid lef"
} -output "cells 5, checks grid lef\n"

# ---------------------------------------------------------------------------
# Findings table
# ---------------------------------------------------------------------------

test report-2.1 {open writes the header row} -body {
    rows [fresh header]
} -result [list "check\trule\tcells\tx\ty\tdetail"]

test report-2.2 {one row for each finding, tabs in the detail replaced} -body {
    set folder [fresh rows]
    gauge::report::finding grid width ag12t_inv_1 1.38 0 "width\t1.38 is not whole sites"
    gauge::report::finding abut spacing_risk {a:N b:N} 1.38 2.1 "poly in keep-out"
    lrange [rows $folder] 1 end
} -output "*" -match glob -result [list \
    "grid\twidth\tag12t_inv_1\t1.38\t0\twidth 1.38 is not whole sites" \
    "abut\tspacing_risk\ta:N | b:N\t1.38\t2.1\tpoly in keep-out"]

test report-2.3 {a second open starts an empty table and count} -body {
    set folder [fresh again]
    gauge::report::finding grid height ag12t_inv_1 0 4.08 "height"
    gauge::report::open $folder 0
    list [rows $folder] [gauge::report::count]
} -output "*" -match glob -result [list [list "check\trule\tcells\tx\ty\tdetail"] 0]

test report-2.4 {a run folder that can't be made is an input error naming it} -body {
    set blocker [file join $scratch blocker]
    close [open $blocker w]
    failure {gauge::report::open [file join $blocker run] 0}
} -match glob -result [list {GAUGE INPUT} "run folder */blocker/run can't be written: *"]

# ---------------------------------------------------------------------------
# Verdict lines and exit codes
# ---------------------------------------------------------------------------

test report-3.1 {no finding gives PASS and 0} -body {
    fresh pass
    gauge::report::finish
} -output "GAUGE PASS\n" -result 0

test report-3.2 {one finding gives FINDINGS 1 and 1} -body {
    fresh findings_one
    gauge::report::finding grid origin ag12t_inv_1 0 0 "boundary at (0.005, 0)"
    gauge::report::finish
} -output "*\nGAUGE FINDINGS 1\n" -match glob -result 1

test report-3.3 {two findings are counted} -body {
    fresh findings_two
    gauge::report::finding grid origin ag12t_inv_1 0 0 "boundary at (0.005, 0)"
    gauge::report::finding grid rail ag12t_inv_1 0 4.08 "VPWR rail 0.47 um wide"
    gauge::report::finish
} -output "*\nGAUGE FINDINGS 2\n" -match glob -result 1

test report-3.4 {with --list findings give 0} -body {
    fresh listed 1
    gauge::report::finding lef macro_missing sky130_fd_sc_hd__a2bb2o_1 0 0 "no MACRO"
    gauge::report::finish
} -output "*\nGAUGE FINDINGS 1\n" -match glob -result 0

test report-3.5 {with --list no finding still gives PASS} -body {
    fresh listed_pass 1
    gauge::report::finish
} -output "GAUGE PASS\n" -result 0

test report-3.6 {an error gives 2} -body {
    fresh error
    gauge::report::error "layout cells/none.mag is missing"
} -output "GAUGE ERROR layout cells/none.mag is missing\n" -result 2

test report-3.7 {with --list an error still gives 2} -body {
    fresh error_listed 1
    gauge::report::finding grid offgrid ag12t_inv_1 0.0025 0 "edge"
    gauge::report::error "check grid: no rail layer"
} -output "*\nGAUGE ERROR check grid: no rail layer\n" -match glob -result 2

test report-3.8 {an error reason of several lines stays on one line} -body {
    gauge::report::error "first\nsecond"
} -output "GAUGE ERROR first second\n" -result 2

test report-3.9 {an empty error reason is still an error} -body {
    gauge::report::error ""
} -output "GAUGE ERROR unknown\n" -result 2

# ---------------------------------------------------------------------------
# Garbled calls
# ---------------------------------------------------------------------------

test report-4.1 {a finding before open fails} -setup {
    namespace eval gauge::report {set table ""}
} -body {
    failure {gauge::report::finding grid width ag12t_inv_1 0 0 "x"}
} -result {{GAUGE INTERNAL} {report is not open}}

test report-4.2 {finish before open fails} -setup {
    namespace eval gauge::report {set table ""}
} -body {
    failure {gauge::report::finish}
} -result {{GAUGE INTERNAL} {report is not open}}

test report-4.3 {three cells are one too many} -body {
    fresh three
    failure {gauge::report::finding abut shared_mismatch {a:N b:N c:N} 0 0 "x"}
} -result {{GAUGE INTERNAL} {finding abut/shared_mismatch names 3 cells, not one or two}}

test report-4.4 {no cell is one too few} -body {
    fresh none
    failure {gauge::report::finding abut shared_mismatch {} 0 0 "x"}
} -result {{GAUGE INTERNAL} {finding abut/shared_mismatch names 0 cells, not one or two}}

test report-4.5 {a location that is not a decimal number fails} -body {
    fresh location
    list [failure {gauge::report::finding grid width ag12t_inv_1 1e-3 0 "x"}] \
        [failure {gauge::report::finding grid width ag12t_inv_1 0 "" "x"}]
} -result {{{GAUGE INTERNAL} {finding grid/width has a location "1e-3" that is not a decimal number}} {{GAUGE INTERNAL} {finding grid/width has a location "" that is not a decimal number}}}

test report-4.6 {a rule without its check fails} -body {
    fresh rule
    failure {gauge::report::finding "" width ag12t_inv_1 0 0 "x"}
} -result {{GAUGE INTERNAL} {finding /width is not named as check/rule}}

test report-4.7 {a cell entry holding the join bar fails} -body {
    fresh bar
    failure {gauge::report::finding abut spacing_risk {a|b} 0 0 "x"}
} -result {{GAUGE INTERNAL} {finding abut/spacing_risk has a garbled cell entry "a|b"}}

test report-4.8 {a note that would pass for a verdict fails} -body {
    list [failure {gauge::report::note "GAUGE PASS"}] [failure {gauge::report::note "cells 1\nFINDING x"}]
} -result {{{GAUGE INTERNAL} {a note must not start with FINDING or GAUGE: GAUGE PASS}} {{GAUGE INTERNAL} {a note must not start with FINDING or GAUGE: FINDING x}}}

test report-4.9 {a list mode that is not a boolean fails} -body {
    failure {gauge::report::open [file join $scratch mode] maybe}
} -result {{GAUGE INTERNAL} {list mode maybe is not a boolean}}

test report-4.10 {a failed finding is neither printed, written nor counted} -body {
    set folder [fresh uncounted]
    catch {gauge::report::finding grid width ag12t_inv_1 x 0 "x"}
    list [llength [rows $folder]] [gauge::report::count]
} -output "" -result {1 0}

file delete -force $scratch
cleanupTests
