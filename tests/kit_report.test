# ---------------------------------------------------------------------------
# kit_report.test  cases of the kit datasheet writer
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set repo    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $repo tests cases gauge kit_report]
set writer  [file join $repo bin gauge-kit-report]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder kit_report]
file delete -force $scratch
file mkdir $scratch

source $writer

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# The tree ignores *.log, so each case keeps its log as gauge.txt and is
# copied into a run folder of its own
proc case {name} {
    set run [file join $::scratch runs $name]
    if {![file isdirectory $run]} {
        file mkdir [file dirname $run]
        file copy [file join $::cases $name] $run
        if {[file exists [file join $run gauge.txt]]} {
            file rename [file join $run gauge.txt] [file join $run gauge.log]
        }
    }
    return $run
}

# Exit code and the last line of stderr, or of stdout when it passed
proc write {run args} {
    set out [file join $::scratch [file tail $run].rst]
    file delete -force $out
    set command [list [info nameofexecutable] $::writer --run $run --out $out --command "make gauge-kit" {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $code [lindex [split [string trim $output] \n] end] [file exists $out]]
    }
    return [list 0 [lindex [split [string trim $output] \n] end] [file exists $out]]
}

proc datasheet {run args} {
    set out [file join $::scratch [file tail $run].rst]
    lassign [write $run {*}$args] code message
    if {$code != 0} {
        error "writer failed: $message"
    }
    set channel [open $out r]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of one numbered section
proc section {text number} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "^$number\\. "]
    set end [lsearch -start [expr {$start + 1}] -regexp $lines {^[0-9]+\. }]
    if {$end < 0} {
        set end [llength $lines]
    }
    return [lrange $lines $start [expr {$end - 1}]]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list none $message]
}

# ---------------------------------------------------------------------------
# Counts and readings
# ---------------------------------------------------------------------------

test kit_report-1.1 {counts by check and rule, with the cells named} -body {
    kitreport::counts [kitreport::findings [file join [case small] findings.tsv]]
} -result {{abut spacing_risk 4 2} {grid offgrid 1 1} {grid pin_layer 2 2} {lef macro_missing 1 1} {lef pin_label 2 1} {wells nwell_edge 1 1}}

test kit_report-1.2 {a pass run has a header row and no finding} -body {
    list [kitreport::findings [file join [case pass] findings.tsv]] \
        [dict get [kitreport::log [file join [case pass] gauge.log]] last]
} -result {{} {GAUGE PASS}}

test kit_report-1.3 {every row falls in one kind or is left unread} -body {
    lassign [kitreport::readings [kitreport::findings [file join [case small] findings.tsv]]] groups unread
    set tally {}
    foreach group $groups {
        lappend tally [dict get $group class] [dict get $group rules] [llength [dict get $group rows]]
    }
    list $tally [lmap row $unread {dict get $row rule}]
} -result {{fault wells/nwell_edge 1 template grid/pin_layer 2 gauge lef/pin_label 2 template abut/spacing_risk 4} {offgrid macro_missing}}

test kit_report-1.4 {the log gives the verdict, time, cells and the cells outside rows} -body {
    set log [kitreport::log [file join [case small] gauge.log]]
    lmap key {verdict seconds cells checks outside} {dict get $log $key}
} -result {11 12.5 7 {grid lef abut wells} {sky130_fd_sc_hd__spare_1 none sky130_fd_sc_hd__pad_1 PAD}}

test kit_report-1.5 {cells not judged, in name order} -body {
    kitreport::unjudged [kitreport::load [case small]]
} -result {{sky130_fd_sc_hd__pad_1 abut {not a row cell (LEF class PAD)}} {sky130_fd_sc_hd__probe_p_8 lef {shapes on met3 and met5 are not judged}} {sky130_fd_sc_hd__spare_1 abut {not a row cell (LEF class none)}} {sky130_fd_sc_hd__spare_1 lef {no MACRO in the LEF given}}}

test kit_report-1.6 {layers not judged are listed in the same order whichever comes first} -body {
    set rows {}
    foreach layer {met3 met5} {
        lappend rows [dict create check lef rule pin_label cells p_8 x 0 y 0 \
            detail "PIN X has shapes on LAYER $layer, which the lef check does not judge"]
    }
    set run [dict create findings $rows log {outside {}}]
    set forward [kitreport::unjudged $run]
    dict set run findings [lreverse $rows]
    list $forward [kitreport::unjudged $run]
} -result {{{p_8 lef {shapes on met3 and met5 are not judged}}} {{p_8 lef {shapes on met3 and met5 are not judged}}}}

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

test kit_report-2.1 {the first lines say the datasheet is written by the writer} -body {
    join [lrange [split [datasheet [case small]] \n] 0 2] \n
} -result ".. [string repeat - 75]\n.. gauge-sky130_fd_sc_hd.rst  written by bin/gauge-kit-report, not by hand\n.. [string repeat - 75]"

test kit_report-2.2 {the counts table has a row for each rule and the total} -body {
    set lines [section [datasheet [case small]] 2]
    list [lsearch -all -inline -regexp $lines {^(abut|grid|lef|wells|all) }]
} -result {{{abut   spacing_risk   4         2} {grid   offgrid        1         1} {grid   pin_layer      2         2} {lef    macro_missing  1         1} {lef    pin_label      2         1} {wells  nwell_edge     1         1} {all                   11}}}

test kit_report-2.3 {four findings of a rule show the first three} -body {
    set lines [section [datasheet [case small]] 4]
    llength [lsearch -all $lines "   \* - abut/spacing\\_risk"]
} -result 3

test kit_report-2.4 {with --first 4 all four findings of the rule are shown} -body {
    set lines [section [datasheet [case small] --first 4] 4]
    llength [lsearch -all $lines "   \* - abut/spacing\\_risk"]
} -result 4

test kit_report-2.5 {the tally of kinds closes the reading section} -body {
    set text [join [section [datasheet [case small]] 3] " "]
    regexp -inline {The run holds [^.]*\.} $text
} -result {{The run holds 1 fault of the kit, 6 differences of template, 2 misses of the gauge and 2 findings that are not read.}}

test kit_report-2.6 {a pass run says there is no finding} -body {
    set text [datasheet [case pass]]
    list [lsearch -inline [section $text 2] "The run*"] [lsearch -inline [section $text 5] "Every*"]
} -result {{The run has no finding.} {Every cell was judged by every check of the run.}}

test kit_report-2.7 {wall time, cells and the last line of the run} -body {
    set lines [section [datasheet [case small]] 1]
    lsearch -all -inline -regexp $lines {^(cells|wall time|last line) }
} -result {{cells         7} {wall time     12.5 s, Magic start-up included} {last line     ``GAUGE FINDINGS 11``}}

test kit_report-2.8 {the kit's own path is written as $PDK_ROOT} -body {
    set run [file join $scratch pdk_path]
    file delete -force $run
    file copy [case pass] $run
    set command "tclsh bin/aglet-gauge --mag $env(PDK_ROOT)/sky130A/x.mag"
    set text [kitreport::render [kitreport::load $run] $command]
    list [string first $env(PDK_ROOT) $text] [regexp -- {--mag \$PDK_ROOT/sky130A/x.mag} $text]
} -result {-1 1}

test kit_report-2.9 {a name ending in an underscore is escaped} -body {
    kitreport::Escape "cell_ a_b *x* `y` p | q"
} -result {cell\_ a_b \*x\* \`y\` p \| q}

test kit_report-2.10 {access counts pins by usable crossings} -body {
    set lines [section [datasheet [case access]] 6]
    lsearch -all -inline -regexp $lines {^(none|one|two|all|sky130\S*) }
} -result {{none           1} {one (fragile)  2} {two or more    1} {all            4} {sky130_fd_sc_hd__a_1  B    1.15, 1.53} {sky130_fd_sc_hd__b_1  B    0.23, 0.85}}

test kit_report-2.11 {a run without the access check says so} -body {
    lsearch -inline [section [datasheet [case small]] 6] "The access*"
} -result {The access check was not part of this run, so the run folder holds no ``access.tsv``.}

test kit_report-2.12 {the writer prints the datasheet and the verdict it came from} -body {
    lrange [write [case small]] 0 1
} -match glob -result {0 {gauge-kit-report: */small.rst from GAUGE FINDINGS 11 (7 cells, 12.5 s)}}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

test kit_report-3.1 {a missing run folder fails} -body {
    write [file join $cases nothing_here]
} -match glob -result {2 {gauge-kit-report: run folder */nothing_here is missing} 0}

test kit_report-3.2 {a missing findings.tsv fails} -body {
    write [case no_table]
} -match glob -result {2 {gauge-kit-report: findings table */no_table/findings.tsv is missing} 0}

test kit_report-3.3 {a row with five fields fails} -body {
    write [case garbled_fields]
} -match glob -result {2 {gauge-kit-report: */garbled_fields/findings.tsv:3: 5 fields, not 6} 0}

test kit_report-3.4 {a location that is not a number fails} -body {
    write [case garbled_location]
} -match glob -result {2 {gauge-kit-report: */garbled_location/findings.tsv:3: location "1.2.3" is not a decimal number} 0}

test kit_report-3.5 {a header without tabs fails} -body {
    write [case garbled_header]
} -match glob -result {2 {gauge-kit-report: */garbled_header/findings.tsv:1: header is not *} 0}

test kit_report-3.6 {a log that ends in GAUGE ERROR fails} -body {
    write [case error]
} -match glob -result {2 {gauge-kit-report: */error/gauge.log ends in GAUGE ERROR: layout cells/x.mag is missing} 0}

test kit_report-3.7 {a log whose verdict disagrees with its FINDING lines fails} -body {
    write [case miscount]
} -match glob -result {2 {gauge-kit-report: */miscount/findings.tsv holds 2 rows, but the log ends in "GAUGE FINDINGS 3"} 0}

test kit_report-3.8 {a log without its time line fails} -body {
    write [case no_time]
} -match glob -result {2 {gauge-kit-report: */no_time/gauge.log has no time line, so the run did not finish} 0}

test kit_report-3.9 {a run of the access check without access.tsv fails} -body {
    write [case access_missing]
} -match glob -result {2 {gauge-kit-report: access table */access_missing/access.tsv is missing} 0}

test kit_report-3.10 {a crossing count that is not a number fails} -body {
    write [case access_garbled]
} -match glob -result {2 {gauge-kit-report: */access_garbled/access.tsv:3: not a row of cell, pin and crossing count} 0}

test kit_report-3.11 {a failed run leaves the earlier datasheet as it was} -body {
    set out [file join $scratch kept.rst]
    set channel [open $out w]
    puts $channel "earlier"
    close $channel
    catch {exec [info nameofexecutable] $writer --run [case error] --out $out --command x 2>@1}
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list $text [file exists $out.partial]
} -result [list "earlier\n" 0]

test kit_report-3.12 {a missing --command fails} -body {
    failure {kitreport::arguments [list --run [case small] --out x.rst]}
} -match glob -result {{KITREPORT INPUT} {--command is missing (usage: *)}}

test kit_report-3.13 {--first of zero fails} -body {
    failure {kitreport::arguments [list --run r --out x.rst --command c --first 0]}
} -result {{KITREPORT INPUT} {--first 0 is not a whole number above zero}}

file delete -force $scratch
cleanupTests
