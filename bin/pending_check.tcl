# ---------------------------------------------------------------------------
# pending_check.tcl  confirms the open items after a signoff run
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require json
package require csv

namespace eval pending_check {
    variable usage "usage: pending-check \[--root DIR\] \[--report FILE\] \[--pending FILE\] \[--config FILE\]"

    # Standard reasons and their conditions
    variable conditions {
        "not drawn yet"          NotDrawn
        "not characterised yet"  NotCharacterised
        "no Liberty written yet" NoLiberty
        "no block routed yet"    NoBlock
        "bench not written yet"  NoBench
        "not measured yet"       NotMeasured
        "not built yet"          NotBuilt
    }

    # Rows under these names belong to the project, not to signoff
    variable projectNames {study brief}

    variable home [file dirname [file dirname [file normalize [info script]]]]
}

proc pending_check::Fail {message} {
    return -code error -errorcode {PENDING_CHECK INPUT} $message
}

proc pending_check::ReadFile {path what} {
    if {![file isfile $path]} {
        Fail "$what $path is missing"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        Fail "$what $path can't be read: $message"
    }
    return $text
}

proc pending_check::LineOf {text index} {
    return [expr {[regexp -all \n [string range $text 0 [expr {$index - 1}]]] + 1}]
}

# Only * is special in a row's NAME and ITEM, since item names hold brackets
proc pending_check::Matches {pattern name} {
    set parts {}
    foreach part [split $pattern *] {
        lappend parts [regsub -all {[][{}()*+?.\\^$|]} $part {\\&}]
    }
    return [regexp "^[join $parts .*]\$" $name]
}

# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

proc pending_check::ReadPending {path} {
    set text [ReadFile $path "pending list"]
    set rows {}
    set seen [dict create]
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        regexp {^(\S+)\s*(.*)$} $line -> key reason
        set reason [string trim $reason " \t\r|#"]
        if {![regexp {^([A-Za-z0-9_.*/-]+):([A-Za-z0-9_]+)(?::(\S+))?$} $key -> name check item]} {
            Fail "pending list $path line $number: $key is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        if {$reason eq ""} {
            Fail "pending list $path line $number: $key has no reason"
        }
        if {[dict exists $seen $key]} {
            Fail "pending list $path line $number: $key is listed again (line [dict get $seen $key])"
        }
        dict set seen $key $number

        set parts [expr {$item eq "" ? 2 : 3}]
        lappend rows [dict create line $number key $key name $name check $check \
            item $item parts $parts reason $reason]
    }
    return $rows
}

# ---------------------------------------------------------------------------
# TOML reader
# ---------------------------------------------------------------------------
# Reads the subset that the configuration uses: tables, arrays of tables,
# strings, numbers, booleans, arrays and inline tables. Anything else stops
# the run with its file and line. Values come back tagged (str, num, bool,
# arr, tab) so that a string can be told from a list.

proc pending_check::TomlError {path text index message} {
    Fail "configuration $path line [LineOf $text $index]: $message"
}

proc pending_check::TomlSkip {text index newlines} {
    set pattern [expr {$newlines ? {\A(?:[ \t\r\n]|#[^\n]*)*} : {\A[ \t]*}}]
    regexp -start $index -indices $pattern $text span
    return [expr {[lindex $span 1] + 1}]
}

proc pending_check::TomlKey {path text index} {
    if {[regexp -start $index -indices {\A[A-Za-z0-9_-]+(?:[ \t]*\.[ \t]*[A-Za-z0-9_-]+)*} $text span]} {
        set key [regsub -all {[ \t]} [string range $text {*}$span] {}]
        return [list $key [expr {[lindex $span 1] + 1}]]
    }
    if {[regexp -start $index -indices {\A"((?:[^"\\\n]|\\.)*)"} $text span]} {
        set key [string range $text [expr {[lindex $span 0] + 1}] [expr {[lindex $span 1] - 1}]]
        return [list $key [expr {[lindex $span 1] + 1}]]
    }
    TomlError $path $text $index "a key was expected"
}

proc pending_check::TomlValue {path text index} {
    set first [string index $text $index]

    # Strings
    if {[string range $text $index [expr {$index + 2}]] in {{"""} {'''}}} {
        TomlError $path $text $index "multi-line strings are not read"
    }
    if {$first eq "\""} {
        if {![regexp -start $index -indices {\A"((?:[^"\\\n]|\\.)*)"} $text span inner]} {
            TomlError $path $text $index "a string is not closed"
        }
        set raw [string range $text {*}$inner]
        foreach escape [regexp -all -inline {\\.} $raw] {
            if {[string index $escape 1] ni {b t n f r \" \\ u U}} {
                TomlError $path $text $index "a string holds the unknown escape $escape"
            }
        }
        set value [subst -nocommands -novariables $raw]
        return [list [list str $value] [expr {[lindex $span 1] + 1}]]
    }
    if {$first eq "'"} {
        if {![regexp -start $index -indices {\A'([^'\n]*)'} $text span inner]} {
            TomlError $path $text $index "a string is not closed"
        }
        return [list [list str [string range $text {*}$inner]] [expr {[lindex $span 1] + 1}]]
    }

    # Arrays
    if {$first eq "\["} {
        set values {}
        set start $index
        set index [TomlSkip $text [expr {$index + 1}] 1]
        while {[string index $text $index] ne "\]"} {
            if {$index >= [string length $text]} {
                TomlError $path $text $start "an array is not closed"
            }
            lassign [TomlValue $path $text $index] value index
            lappend values $value
            set index [TomlSkip $text $index 1]
            switch -- [string index $text $index] {
                ,       { set index [TomlSkip $text [expr {$index + 1}] 1] }
                "\]"    {}
                default { TomlError $path $text $index "an array is not closed" }
            }
        }
        return [list [list arr $values] [expr {$index + 1}]]
    }

    # Inline tables
    if {$first eq "\{"} {
        set table [dict create]
        set index [TomlSkip $text [expr {$index + 1}] 0]
        while {[string index $text $index] ne "\}"} {
            lassign [TomlKey $path $text $index] key index
            set index [TomlSkip $text $index 0]
            if {[string index $text $index] ne "="} {
                TomlError $path $text $index "= was expected after $key"
            }
            lassign [TomlValue $path $text [TomlSkip $text [expr {$index + 1}] 0]] value index
            if {[dict exists $table $key]} {
                TomlError $path $text $index "$key is given twice"
            }
            dict set table $key $value
            set index [TomlSkip $text $index 0]
            switch -- [string index $text $index] {
                ,       { set index [TomlSkip $text [expr {$index + 1}] 0] }
                "\}"    {}
                default { TomlError $path $text $index "an inline table is not closed" }
            }
        }
        return [list [list tab $table] [expr {$index + 1}]]
    }

    # Numbers and booleans
    regexp -start $index -indices {\A[A-Za-z0-9_.+-]*} $text span
    set word [string range $text {*}$span]
    set next [expr {[lindex $span 1] + 1}]
    if {$word in {true false}} {
        return [list [list bool $word] $next]
    }
    if {[regexp {^[+-]?(?:0|[1-9](?:_?[0-9])*)(?:\.[0-9](?:_?[0-9])*)?(?:[eE][+-]?[0-9]+)?$} $word]} {
        return [list [list num [string map {_ {}} $word]] $next]
    }
    TomlError $path $text $index "a value was expected"
}

proc pending_check::ReadToml {path} {
    set text [ReadFile $path "configuration"]
    set tables [list [dict create kind top name "" keys {}]]
    set named [dict create]
    set index 0

    while {1} {
        set index [TomlSkip $text $index 1]
        if {$index >= [string length $text]} {
            break
        }

        # Table headers
        if {[regexp -start $index -indices {\A\[\[[ \t]*([A-Za-z0-9_.-]+)[ \t]*\]\]} $text span name]} {
            lappend tables [dict create kind array name [string range $text {*}$name] keys {}]
            set index [expr {[lindex $span 1] + 1}]
        } elseif {[regexp -start $index -indices {\A\[[ \t]*([A-Za-z0-9_.-]+)[ \t]*\]} $text span name]} {
            set name [string range $text {*}$name]
            if {[dict exists $named $name]} {
                TomlError $path $text $index "the table \[$name\] is given twice"
            }
            dict set named $name 1
            lappend tables [dict create kind table name $name keys {}]
            set index [expr {[lindex $span 1] + 1}]
        } elseif {[string index $text $index] eq "\["} {
            TomlError $path $text $index "a table header is garbled"
        } else {
            lassign [TomlKey $path $text $index] key index
            set index [TomlSkip $text $index 0]
            if {[string index $text $index] ne "="} {
                TomlError $path $text $index "= was expected after $key"
            }
            lassign [TomlValue $path $text [TomlSkip $text [expr {$index + 1}] 0]] value index
            set table [lindex $tables end]
            if {[dict exists $table keys $key]} {
                TomlError $path $text $index "$key is given twice"
            }
            dict set table keys $key $value
            lset tables end $table
        }

        # Rest of the line
        set index [TomlSkip $text $index 0]
        if {[regexp -start $index -indices {\A#[^\n]*} $text span]} {
            set index [expr {[lindex $span 1] + 1}]
        }
        if {$index < [string length $text] && [string index $text $index] ni {"\n" "\r"}} {
            TomlError $path $text $index "the line goes on after its value"
        }
    }
    return $tables
}

proc pending_check::TomlString {path table key} {
    if {![dict exists $table keys $key]} {
        return ""
    }
    lassign [dict get $table keys $key] type value
    if {$type ne "str" || $value eq ""} {
        Fail "configuration $path: $key of \[\[[dict get $table name]\]\] is not a string"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

proc pending_check::ReadConfig {root path} {
    set config [dict create name [file rootname [file tail $path]] \
        specs {} faults {} benches {}]
    set queue [list $path]
    set read {}

    while {[llength $queue]} {
        set queue [lassign $queue file]
        set normal [file normalize $file]
        if {$normal in $read} {
            Fail "configuration $file is included twice"
        }
        lappend read $normal
        set tables [ReadToml $file]

        # Includes and name
        set top [lindex $tables 0]
        if {[dict exists $top keys include]} {
            lassign [dict get $top keys include] type value
            set names [expr {$type eq "str" ? [list [list str $value]] : $value}]
            if {$type ni {str arr}} {
                Fail "configuration $file: include is neither a string nor an array"
            }
            foreach name $names {
                lassign $name type value
                if {$type ne "str"} {
                    Fail "configuration $file: include holds something other than a path"
                }
                lappend queue [file join $root $value]
            }
        }
        if {$file eq $path && [dict exists $top keys name]} {
            dict set config name [TomlString $file $top name]
        }

        # Spec rows, benches and faults
        foreach table [lrange $tables 1 end] {
            if {[dict get $table kind] ne "array"} {
                continue
            }
            switch -- [dict get $table name] {
                spec {
                    set row [TomlString $file $table name]
                    set figure [TomlString $file $table figure]
                    if {$row eq "" || $figure eq ""} {
                        Fail "configuration $file: a \[\[spec\]\] entry lacks its name or figure"
                    }
                    dict set config specs $row $figure
                }
                bench {
                    set bench [TomlString $file $table name]
                    if {$bench eq ""} {
                        Fail "configuration $file: a \[\[bench\]\] entry has no name"
                    }
                    dict lappend config benches $bench
                }
                fault {
                    set fault [TomlString $file $table name]
                    set patch [TomlString $file $table patch]
                    if {$fault eq "" && $patch eq ""} {
                        Fail "configuration $file: a \[\[fault\]\] entry has neither name nor patch"
                    }
                    if {$fault ne ""} {
                        dict lappend config faults $fault
                    }
                    if {$patch ne ""} {
                        dict lappend config faults [file rootname [file tail $patch]]
                    }
                }
            }
        }
    }
    return $config
}

# ---------------------------------------------------------------------------
# Report and values
# ---------------------------------------------------------------------------

proc pending_check::IsDict {value} {
    return [expr {![catch {dict size $value}]}]
}

proc pending_check::ReadReport {path} {
    set text [ReadFile $path "report"]
    if {[catch {json::many-json2dict $text} values] || [llength $values] != 1 \
            || ![json::validate $text]} {
        Fail "report $path is not one JSON object"
    }
    set report [lindex $values 0]

    if {![IsDict $report] || ![dict exists $report name] || ![dict exists $report checks] \
            || ![IsDict [dict get $report checks]]} {
        Fail "report $path has no name or no checks map"
    }
    if {[dict exists $report early] || ([dict exists $report not_run] && [llength [dict get $report not_run]])} {
        Fail "report $path is of a partial or early run"
    }
    dict for {check result} [dict get $report checks] {
        if {![IsDict $result] || ![dict exists $result items]} {
            Fail "report $path: check $check has no items"
        }
        foreach item [dict get $result items] {
            if {![IsDict $item] || ![dict exists $item name]} {
                Fail "report $path: an item of check $check has no name"
            }
        }
    }
    return $report
}

proc pending_check::ReportFigures {report} {
    set figures {}
    if {[dict exists $report figures]} {
        lappend figures {*}[dict keys [dict get $report figures]]
    }
    dict for {check result} [dict get $report checks] {
        if {[dict exists $result figures] && [IsDict [dict get $result figures]]} {
            lappend figures {*}[dict keys [dict get $result figures]]
        }
    }
    return [lsort -unique $figures]
}

proc pending_check::ReadValues {path} {
    set text [ReadFile $path "values"]
    set lines [split [string trimright $text \r\n] \n]
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    if {$header ne {row where value unit netlist}} {
        Fail "values $path: the header is not row,where,value,unit,netlist"
    }

    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number

        # csv::split takes an unclosed quote without complaint
        if {[regexp -all {"} $line] % 2} {
            Fail "values $path line $number: a quote is not closed"
        }
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} {
            Fail "values $path line $number: [llength $fields] fields where 5 are expected"
        }
        lassign $fields row where value
        if {$row eq ""} {
            Fail "values $path line $number: the row is empty"
        }
        if {[string trim $value] ne ""} {
            dict lappend values $row $value
        }
    }
    return $values
}

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
# Each returns an empty string while its row holds, or why it does not.

proc pending_check::CellOf {row} {
    if {[dict get $row parts] != 3} {
        return ""
    }
    regsub {/?\*$} [dict get $row item] {} cell
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        return ""
    }
    return $cell
}

proc pending_check::SpecRowOf {row} {
    if {[dict get $row name] eq "study" && [dict get $row parts] == 2} {
        return [dict get $row check]
    }
    if {[dict get $row check] eq "spec" && [dict get $row parts] == 3 \
            && [string first * [dict get $row item]] < 0} {
        return [dict get $row item]
    }
    return ""
}

proc pending_check::NotDrawn {context row} {
    set cell [CellOf $row]
    if {$cell eq ""} {
        return "the key names no cell"
    }
    set layout [file join cells $cell $cell.mag]
    if {[file exists [file join [dict get $context root] $layout]]} {
        return "$layout exists"
    }
    return ""
}

proc pending_check::NotCharacterised {context row} {
    set cell [CellOf $row]
    if {$cell eq ""} {
        return "the key names no cell"
    }
    set root [dict get $context root]
    foreach path [lsort [glob -nocomplain -type f -directory [file join $root lib] *.lib]] {
        regsub -all {/\*.*?\*/} [ReadFile $path "Liberty file"] {} text
        if {[regexp "(?:^|\[^A-Za-z0-9_\])cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text]} {
            return "lib/[file tail $path] holds cell ($cell)"
        }
    }
    return ""
}

proc pending_check::NoLiberty {context row} {
    set files [glob -nocomplain -type f -directory [file join [dict get $context root] lib] *.lib]
    if {[llength $files]} {
        return "lib/[file tail [lindex [lsort $files] 0]] exists"
    }
    return ""
}

proc pending_check::NoBlock {context row} {
    if {[file exists [file join [dict get $context root] block config.mk]]} {
        return "block/config.mk exists"
    }
    return ""
}

proc pending_check::NoBench {context row} {
    set name [SpecRowOf $row]
    if {$name eq ""} {
        return "the key names no spec row"
    }
    set specs [dict get $context config specs]
    if {![dict exists $specs $name]} {
        return "no \[\[spec\]\] row is named $name"
    }
    set figure [dict get $specs $name]
    set bench [lindex [split $figure .] 0]
    if {[string first . $figure] < 0 || $bench eq ""} {
        return "the figure $figure names no bench"
    }
    if {[file exists [file join [dict get $context root] bench $bench.sp]]} {
        return "bench/$bench.sp exists"
    }
    if {$bench in [dict get $context config benches]} {
        return "the configuration has a \[\[bench\]\] named $bench"
    }
    return ""
}

proc pending_check::NotMeasured {context row} {
    set name [SpecRowOf $row]
    if {$name eq ""} {
        return "the key names no spec row"
    }
    set specs [dict get $context config specs]
    if {![dict exists $specs $name]} {
        return "no \[\[spec\]\] row is named $name"
    }
    set values [dict get $context values]
    if {[dict exists $values $name]} {
        return "spec/values.csv holds [lindex [dict get $values $name] 0] for $name"
    }
    foreach figure [list spec.$name spec.$name.schematic [dict get $specs $name]] {
        if {$figure in [dict get $context figures]} {
            return "report.json has the figure $figure"
        }
    }
    return ""
}

proc pending_check::NotBuilt {context row} {
    set root [dict get $context root]
    if {[dict get $row name] ne "brief" || [dict get $row parts] != 3} {
        return "the key is not brief:gauge, brief:fault or brief:cell"
    }
    set name [dict get $row item]

    switch -- [dict get $row check] {
        gauge {
            set path [expr {$name eq "kit_run" ? "doc/gauge-sky130_fd_sc_hd.rst" : "gauge/$name.tcl"}]
            if {[file exists [file join $root $path]]} {
                return "$path exists"
            }
        }
        fault {
            if {$name in [dict get $context config faults]} {
                return "the configuration has a \[\[fault\]\] named $name"
            }
        }
        cell {
            if {[file isdirectory [file join $root cells ag12t_$name]]} {
                return "cells/ag12t_$name/ exists"
            }
        }
        default {
            return "the key is not brief:gauge, brief:fault or brief:cell"
        }
    }
    return ""
}

# A signoff row must mark in the report what it covers, with its own reason
proc pending_check::ReportAgrees {context row} {
    set checks [dict get $context report checks]
    set check [dict get $row check]
    if {![dict exists $checks $check]} {
        return "the report has no check $check"
    }

    set pattern [expr {[dict get $row parts] == 3 ? [dict get $row item] : "*"}]
    set covered 0
    foreach item [dict get $checks $check items] {
        if {![Matches $pattern [dict get $item name]] || ![dict exists $item pending]} {
            continue
        }
        if {[dict get $item pending] ne [dict get $row reason]} {
            return "the report marks [dict get $item name] pending as \"[dict get $item pending]\""
        }
        set covered 1
    }
    if {!$covered} {
        return "the report marks nothing of $check pending under it"
    }
    return ""
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc pending_check::ParseArguments {arguments} {
    variable usage
    variable home
    set root $home
    set options [dict create]

    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni {--root --report --pending --config} || ![llength $arguments]} {
            Fail "$option is not understood ($usage)"
        }
        set arguments [lassign $arguments value]
        dict set options [string range $option 2 end] $value
    }

    if {[dict exists $options root]} {
        set root [file normalize [dict get $options root]]
    }
    foreach {key default} {
        report  build/signoff/ag12t/report.json
        pending signoff/pending
        config  signoff/ag12t.toml
    } {
        if {![dict exists $options $key]} {
            dict set options $key [file join $root $default]
        }
    }
    dict set options root $root
    return $options
}

proc pending_check::Run {arguments} {
    variable conditions
    variable projectNames

    set options [ParseArguments $arguments]
    set root [dict get $options root]
    set rows [ReadPending [dict get $options pending]]
    set config [ReadConfig $root [dict get $options config]]
    set report [ReadReport [dict get $options report]]
    set values [ReadValues [file join [file dirname [dict get $options report]] spec values.csv]]

    if {[dict get $report name] ne [dict get $config name]} {
        Fail "the report is of [dict get $report name], the configuration of [dict get $config name]"
    }
    set context [dict create root $root config $config report $report values $values \
        figures [ReportFigures $report]]

    # Rows
    set stale {}
    set carried {}
    set confirmed 0
    foreach row $rows {
        set reason [dict get $row reason]
        if {![dict exists $conditions $reason]} {
            lappend carried $row
            continue
        }

        set why [[dict get $conditions $reason] $context $row]
        set name [dict get $row name]
        if {$why eq "" && $name ni $projectNames} {
            if {[Matches $name [dict get $config name]]} {
                set why [ReportAgrees $context $row]
            } else {
                set why "$name is neither the configuration [dict get $config name] nor a project name"
            }
        }
        if {$why ne ""} {
            lappend stale "STALE [dict get $row key]  $reason: $why"
        } else {
            incr confirmed
        }
    }

    # Summary
    foreach line $stale {
        puts $line
    }
    if {[llength $carried]} {
        puts "Carried misses, not judged ([llength $carried])"
        foreach row $carried {
            puts [format "  %-40s  %s" [dict get $row key] [dict get $row reason]]
        }
    }
    if {[llength $stale]} {
        puts "PENDING-CHECK FAIL [llength $stale] stale"
        return 1
    }
    puts "PENDING-CHECK PASS $confirmed rows"
    return 0
}

proc pending_check::main {arguments} {
    if {[catch {Run $arguments} result options]} {
        if {[dict get $options -errorcode] ne {PENDING_CHECK INPUT}} {
            set result "internal fault: $result"
        }
        puts "PENDING-CHECK ERROR $result"
        return 2
    }
    return $result
}
