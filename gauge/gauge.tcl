# ---------------------------------------------------------------------------
# gauge.tcl  options, run folder and the driver of a run
# ---------------------------------------------------------------------------

namespace eval gauge {
    # Checks in the order they run
    variable registry {grid lef abut wells access}

    variable synopsis "aglet-gauge --template FILE --mag FILE... \[--lef FILE...\] \[--rows FILE...\] \[--only LIST\] \[--list\] \[--out DIR\]"
}

proc gauge::Fail {message {kind INPUT}} {
    return -code error -errorcode [list GAUGE $kind] $message
}

proc gauge::Usage {message} {
    Fail "usage: $message" USAGE
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

proc gauge::arguments {argv} {
    set options [dict create template "" mag {} lef {} rows {} only {} list 0 out ""]

    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            --template - --out {
                set key [string range $word 2 end]
                set value [lindex $argv 0]
                if {[llength $argv] == 0 || [string match --* $value] || $value eq ""} {
                    Usage "$word needs a value"
                }
                if {[dict get $options $key] ne ""} {
                    Usage "$word is given twice"
                }
                dict set options $key $value
                set argv [lrange $argv 1 end]
            }
            --mag - --lef - --rows {
                set key [string range $word 2 end]
                set files {}
                while {[llength $argv] && ![string match --* [lindex $argv 0]]} {
                    set argv [lassign $argv file]
                    if {$file eq ""} {
                        Usage "$word has an empty file name"
                    }
                    lappend files $file
                }
                if {[llength $files] == 0} {
                    Usage "$word needs at least one file"
                }
                dict lappend options $key {*}$files
            }
            --only {
                if {[llength $argv] == 0 || [string match --* [lindex $argv 0]]} {
                    Usage "--only needs a list of checks"
                }
                set argv [lassign $argv value]
                dict lappend options only {*}[regexp -all -inline {[^,\s]+} $value]
                if {[llength [dict get $options only]] == 0} {
                    Usage "--only \"$value\" names no check"
                }
            }
            --list {
                dict set options list 1
            }
            default {
                Usage "unknown argument \"$word\""
            }
        }
    }

    if {[dict get $options template] eq ""} {
        Usage "--template is missing"
    }
    if {[llength [dict get $options mag]] == 0} {
        Usage "--mag is missing"
    }
    selected $options
    if {[dict get $options out] eq ""} {
        set name [file rootname [file tail [dict get $options template]]]
        dict set options out [file join build gauge $name]
    }
    return $options
}

# Checks to run, in registry order
proc gauge::selected {options} {
    variable registry
    set only [dict get $options only]
    foreach name $only {
        if {$name ni $registry} {
            Usage "unknown check \"$name\" in --only (known checks: [join $registry {, }])"
        }
    }
    if {[llength $only] == 0} {
        return $registry
    }
    set checks {}
    foreach name $registry {
        if {$name in $only} {
            lappend checks $name
        }
    }
    return $checks
}

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

# Empties the folder only when an earlier run left it. Any other folder is
# refused, since --out . or a cell folder would otherwise be wiped.
proc gauge::prepare {folder} {
    if {[file exists $folder] && ![file isdirectory $folder]} {
        Fail "run folder $folder is a file"
    }
    if {[file isdirectory $folder]} {
        set contents [glob -nocomplain -directory $folder * .*]
        set contents [lsearch -all -inline -not -regexp $contents {/\.\.?$}]
        set marked [expr {[file exists [file join $folder driver.tcl]] || [file exists [file join $folder gauge.log]]}]
        if {[llength $contents] && !$marked} {
            Fail "run folder $folder holds files of no gauge run and is left as it is"
        }
        if {[catch {file delete -force -- $folder} message]} {
            Fail "run folder $folder can't be emptied: $message"
        }
    }
    if {[catch {file mkdir $folder} message]} {
        Fail "run folder $folder can't be made: $message"
    }
    return $folder
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc gauge::Readable {what path} {
    if {![file exists $path]} {
        Fail "$what $path is missing"
    }
    if {![file isfile $path]} {
        Fail "$what $path is not a file"
    }
    if {![file readable $path]} {
        Fail "$what $path can't be read"
    }
}

# Runs a reader and makes sure its error names the input
proc gauge::Read {what path command} {
    Readable $what $path
    if {[catch {uplevel 1 $command} result info]} {
        if {[string first $path $result] < 0 && [string first [file tail $path] $result] < 0} {
            set result "$what $path: $result"
        }
        return -options $info $result
    }
    return $result
}

proc gauge::ReadCells {paths} {
    set cells {}
    set seen [dict create]
    foreach path $paths {
        set cell [Read layout $path [list gauge::shapes::read $path]]
        set name [dict get $cell name]
        if {[dict exists $seen $name]} {
            Fail "cell $name is given twice, in [dict get $seen $name] and $path"
        }
        dict set seen $name $path
        lappend cells $cell
    }
    return $cells
}

# Macros from several files go into one dict, each with its file
proc gauge::ReadLef {paths} {
    if {[llength $paths] == 0} {
        return {}
    }
    set merged [dict create macros {} files {}]
    foreach path $paths {
        set parsed [Read LEF $path [list gauge::lefread::read $path]]
        dict lappend merged files $path

        if {[dict exists $parsed macros]} {
            dict for {name macro} [dict get $parsed macros] {
                if {[dict exists $merged macros $name]} {
                    set first [dict get $merged macros $name]
                    Fail "MACRO $name is in both [dict get $first file]:[dict get $first line] and $path:[dict get $macro line]"
                }
                dict set macro file $path
                dict set merged macros $name $macro
            }
        }

        if {[dict exists $parsed sites]} {
            dict for {name site} [dict get $parsed sites] {
                dict set site file $path
                if {[dict exists $merged sites $name]} {
                    set first [dict get $merged sites $name]
                    if {[dict remove $first file line] ne [dict remove $site file line]} {
                        Fail "SITE $name differs between [dict get $first file] and $path"
                    }
                    continue
                }
                dict set merged sites $name $site
            }
        }

        dict for {key value} $parsed {
            if {$key ni {macros sites files} && ![dict exists $merged $key]} {
                dict set merged $key $value
            }
        }
    }
    return $merged
}

# Placed rows refer to the cells already read
proc gauge::ReadRows {paths cells} {
    set rows {}
    foreach path $paths {
        lappend rows [Read "rows file" $path [list gauge::check::wells::placement $path $cells]]
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------

proc gauge::Run {options} {
    set checks [selected $options]
    foreach check $checks {
        if {[info commands ::gauge::check::${check}::run] eq ""} {
            Fail "check $check has no proc gauge::check::${check}::run"
        }
    }

    set folder [report::open [dict get $options out] [dict get $options list]]
    shapes::scratch [file join $folder cells]

    set path [dict get $options template]
    set template [Read template $path [list gauge::table::load $path]]
    set cells [ReadCells [dict get $options mag]]
    set lef [ReadLef [dict get $options lef]]
    set rows [ReadRows [expr {[dict exists $options rows] ? [dict get $options rows] : {}}] $cells]

    set context [dict create template $template cells $cells lef $lef rows $rows options $options]
    foreach check $checks {
        if {[catch {::gauge::check::${check}::run $context} message info]} {
            return -options $info "check $check: $message"
        }
    }

    report::note "cells [llength $cells], checks [join $checks { }]"
}

# Magic renames the clock command to orig_clock, so the ensemble's own proc
# is called instead
proc gauge::Milliseconds {} {
    return [::tcl::clock::milliseconds]
}

# Returns the exit code and never raises, since Magic would end with 0 on an
# uncaught error
proc gauge::main {options} {
    set started [Milliseconds]
    if {[dict exists $options started]} {
        set started [dict get $options started]
    }

    set failed [catch {
        foreach key {template mag lef only list out} {
            if {![dict exists $options $key]} {
                Fail "option $key is missing" USAGE
            }
        }
        Run $options
    } result info]

    # Run time counts the start of Magic when the launcher gave its clock
    set seconds [expr {([Milliseconds] - $started) / 1000.0}]
    report::note [format "time %.1f s" $seconds]

    if {!$failed} {
        set failed [catch {report::finish} result info]
        if {!$failed} {
            return $result
        }
    }
    if {[lindex [dict get $info -errorcode] 0] ne "GAUGE"} {
        foreach line [split [dict get $info -errorinfo] \n] {
            puts "  $line"
        }
        set result "internal: $result"
    }
    return [report::error $result]
}
