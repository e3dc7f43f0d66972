# ---------------------------------------------------------------------------
# report.tcl  findings, notes and the verdict line of a run
# ---------------------------------------------------------------------------

namespace eval gauge::report {
    variable listMode 0
    variable count    0
    variable table    ""
    variable columns  {check rule cells x y detail}
}

proc gauge::report::Fail {message} {
    return -code error -errorcode {GAUGE INTERNAL} $message
}

# Keeps every report on one line of its own
proc gauge::report::Flat {text} {
    return [string map {\r\n " " \n " " \r " " \t " "} $text]
}

proc gauge::report::Say {line} {
    puts stdout $line
    flush stdout
}

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

proc gauge::report::open {folder listing} {
    variable listMode
    variable count
    variable table
    variable columns

    if {![string is boolean -strict $listing]} {
        Fail "list mode $listing is not a boolean"
    }
    if {[catch {
        file mkdir $folder
        set path [file join $folder findings.tsv]
        set channel [::open $path w]
        puts $channel [join $columns \t]
        close $channel
    } message]} {
        return -code error -errorcode {GAUGE INPUT} "run folder $folder can't be written: $message"
    }

    set listMode [expr {$listing ? 1 : 0}]
    set count    0
    set table    $path
    return $folder
}

# ---------------------------------------------------------------------------
# Findings and notes
# ---------------------------------------------------------------------------

proc gauge::report::finding {check rule cells x y detail} {
    variable count
    variable table

    if {$table eq ""} {
        Fail "report is not open"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $check] || ![regexp {^[a-z][a-z0-9_]*$} $rule]} {
        Fail "finding $check/$rule is not named as check/rule"
    }
    if {[llength $cells] < 1 || [llength $cells] > 2} {
        Fail "finding $check/$rule names [llength $cells] cells, not one or two"
    }
    foreach cell $cells {
        if {![regexp {^[^\s:|]+(:[A-Z]+)?$} $cell]} {
            Fail "finding $check/$rule has a garbled cell entry \"$cell\""
        }
    }
    foreach value [list $x $y] {
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            Fail "finding $check/$rule has a location \"$value\" that is not a decimal number"
        }
    }

    set where  [join $cells " | "]
    set detail [string trim [Flat $detail]]
    Say "FINDING $check/$rule $where at ($x, $y) um: $detail"

    set channel [::open $table a]
    puts $channel [join [list $check $rule $where $x $y $detail] \t]
    close $channel
    incr count
    return
}

proc gauge::report::note {text} {
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^(FINDING|GAUGE)} $line]} {
            Fail "a note must not start with FINDING or GAUGE: $line"
        }
    }
    foreach line [split [string trimright $text] \n] {
        Say $line
    }
    return
}

proc gauge::report::count {} {
    variable count
    return $count
}

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

proc gauge::report::finish {} {
    variable count
    variable listMode
    variable table

    if {$table eq ""} {
        Fail "report is not open"
    }
    if {$count == 0} {
        Say "GAUGE PASS"
        return 0
    }
    Say "GAUGE FINDINGS $count"
    return [expr {$listMode ? 0 : 1}]
}

# An error ends the run with exit 2 whatever the list mode
proc gauge::report::error {reason} {
    set reason [string trim [Flat $reason]]
    if {$reason eq ""} {
        set reason "unknown"
    }
    Say "GAUGE ERROR $reason"
    return 2
}
