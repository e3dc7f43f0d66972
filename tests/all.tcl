# ---------------------------------------------------------------------------
# all.tcl  runs every test file and tallies misses
# ---------------------------------------------------------------------------

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

# ---------------------------------------------------------------------------
# One test file, in a child process
# ---------------------------------------------------------------------------

# Inside Magic the argument list is Magic's own, so the file comes by the
# environment instead
set one ""
if {[lindex $argv 0] eq "--one"} {
    set one [lindex $argv 1]
} elseif {[info exists env(AGLET_TEST_FILE)] && [namespace exists ::magic]} {
    set one $env(AGLET_TEST_FILE)
    unset env(AGLET_TEST_FILE)
}

if {$one ne ""} {
    package require tcltest
    set file $one
    set argv {}
    set argc 0
    ::tcltest::configure -verbose {pass skip body error} -testdir $here
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "SOURCE ERROR $::errorInfo"
        exit 3
    }
    exit 0
}

# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------

set problems {}
set misses [dict create]
set missesFile [file join $here misses]
if {![file isfile $missesFile]} {
    lappend problems "tests/misses is missing"
} else {
    set channel [open $missesFile r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            lappend problems "tests/misses line $number: $line has no reason"
            continue
        }
        dict set misses $name $reason
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Test files
# ---------------------------------------------------------------------------

# Files named gauge_*.test run in their own Magic with the kit's magicrc
proc magic_command {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set pdk sky130A
    if {[info exists env(PDK)] && $env(PDK) ne ""} {
        set pdk $env(PDK)
    }
    set magicrc [file join $env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    if {![file isfile $magicrc]} {
        error "PDK $pdk has no magicrc at $magicrc"
    }
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on PATH"
    }
    return [list {*}$magic -dnull -noconsole -rcfile $magicrc]
}

proc run_file {file} {
    global env here
    if {![string match gauge_*.test [file tail $file]]} {
        return [exec [info nameofexecutable] [file join $here all.tcl] --one $file 2>@1]
    }
    set env(AGLET_TEST_FILE) $file
    try {
        return [exec {*}[magic_command] [file join $here all.tcl] < /dev/null 2>@1]
    } finally {
        unset -nocomplain env(AGLET_TEST_FILE)
    }
}

set passed {}
set failed {}
set blocks [dict create]

foreach file [lsort [glob -nocomplain -type f -directory $here *.test]] {
    set tail [file tail $file]
    set code 0
    if {[catch {run_file $file} output options]} {
        lassign [dict get $options -errorcode] kind - status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }

    # Results of each test
    set filePassed {}
    set fileFailed {}
    set block ""
    set total ""
    foreach line [split $output \n] {
        if {$block ne ""} {
            dict append blocks $block "$line\n"
            if {$line eq "==== $block FAILED"} {
                set block ""
            }
        } elseif {[regexp {^==== (\S+) .* FAILED$} $line -> name]} {
            lappend fileFailed $name
            set block $name
            dict set blocks $name "$line\n"
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend filePassed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name constraint]} {
            lappend fileFailed $name
            dict set blocks $name "$name did not run (constraint $constraint)\n"
        } else {
            regexp {^\S+:\s+Total\s+(\d+)\s+Passed} $line -> total
        }
    }

    # A file that stops early or whose tally disagrees fails as a whole
    set trouble ""
    if {$code != 0} {
        set trouble "ended with code $code"
    } elseif {$total eq ""} {
        set trouble "printed no tcltest tally"
    } elseif {$total != [llength $filePassed] + [llength $fileFailed]} {
        set trouble "counted $total tests, of which [llength $filePassed] passed and [llength $fileFailed] failed"
    }
    if {$trouble ne ""} {
        set last [join [lrange [split $output \n] end-9 end] \n]
        lappend fileFailed $tail
        dict set blocks $tail "$tail $trouble\n$last\n"
    }
    puts [format "%-32s %3d passed, %d failed" $tail [llength $filePassed] [llength $fileFailed]]
    lappend passed {*}$filePassed
    lappend failed {*}$fileFailed
}

# ---------------------------------------------------------------------------
# Tally
# ---------------------------------------------------------------------------

set listed {}
set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}

foreach name $unlisted {
    puts ""
    puts -nonewline [dict get $blocks $name]
}
foreach name $listed {
    puts "listed miss $name: [dict get $misses $name]"
}
foreach name [dict keys $misses] {
    if {$name in $passed} {
        puts "listed miss $name passes, so its line in tests/misses can go"
    } elseif {$name ni $failed} {
        puts "listed miss $name did not run"
    }
}
if {[llength $passed] + [llength $failed] == 0} {
    lappend problems "no test ran"
}
foreach problem $problems {
    puts $problem
}

puts "[llength $listed] listed misses"
puts "[llength $passed] passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] || [llength $problems]}]
