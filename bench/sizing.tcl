#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sizing.tcl  runs the sizing sweeps and picks each cell's point
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sizing_lib.tcl]

set corners {
    tt_025C_1v80 {lib tt vsup 1.8 temp 25}
    ss_100C_1v60 {lib ss vsup 1.6 temp 100}
}

proc fail {message} {
    puts stderr "sizing: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc short_name {cell} {
    regsub {^ag12t_} $cell {} name
    return $name
}

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

set cells $argv
if {[llength $cells] == 0} {
    set cells [dict keys $sizing::cells]
}
foreach cell $cells {
    if {[catch {sizing::spec $cell} message]} {
        puts stderr "usage: tclsh bench/sizing.tcl ?cell ...?"
        fail $message
    }
}

if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
    fail "PDK_ROOT does not hold sky130A"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
if {[catch {exec ngspice --version} banner]} {
    fail "ngspice --version: $banner"
}
if {![regexp {ngspice-\S+} $banner version]} {
    fail "no version in the output of ngspice --version"
}
set env(OMP_NUM_THREADS) 1

# ---------------------------------------------------------------------------
# Runs of one cell, both corners side by side
# ---------------------------------------------------------------------------

proc run_corners {cell deck deck_name} {
    global root corners
    set short [short_name $cell]
    set deck_file [file tail $deck_name]
    set home [pwd]
    set runs {}

    dict for {corner setting} $corners {
        set folder [file join $root build sizing $short $corner]
        file mkdir $folder
        set text [sizing::corner_deck $deck $deck_name \
            [dict get $setting lib] [dict get $setting vsup] [dict get $setting temp]]
        write_text [file join $folder $deck_file] $text\n
        write_text [file join $folder .spiceinit] \
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        file delete [file join $folder stdout.txt] [file join $folder stderr.txt]

        # The child takes the working folder at start, which is where ngspice
        # looks for .spiceinit.
        cd $folder
        set channel [open "|ngspice -b $deck_file >stdout.txt 2>stderr.txt" w]
        cd $home
        dict set runs $corner $channel
    }

    set problems {}
    dict for {corner channel} $runs {
        if {![catch {close $channel} message]} {
            continue
        }
        set name build/sizing/$short/$corner/stderr.txt
        set errors ""
        catch {set errors [read_text [file join $root $name]]}
        if {[catch {sizing::check_errors $errors $name} located]} {
            lappend problems $located
        } else {
            lappend problems "build/sizing/$short/$corner: ngspice failed: $message"
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems "\nsizing: "]
    }
}

# ---------------------------------------------------------------------------
# Summary lines
# ---------------------------------------------------------------------------

proc summary {label record kit cell} {
    set delays [dict get [sizing::spec $cell] delays]
    set text [format "  %-26s" $label]
    foreach key $delays {
        append text [format " %s %7.2f ps" $key [expr {[dict get $record $key] * 1e12}]]
    }
    append text [format "  worst ratio %5.3f  energy %7.3f fJ  ok %s" \
        [sizing::worst_ratio $record $kit $cell] \
        [expr {[dict get $record energy] * 1e15}] [dict get $record ok]]
    if {[dict exists $record energy_low]} {
        append text [format "  GATE low %7.3f fJ" [expr {[dict get $record energy_low] * 1e15}]]
    }
    return $text
}

# ---------------------------------------------------------------------------
# Sweep of one cell
# ---------------------------------------------------------------------------

proc sweep {cell} {
    global root corners version
    set spec [sizing::spec $cell]
    set deck_name [dict get $spec deck]
    set table_name [dict get $spec table]
    set short [short_name $cell]

    set deck [read_text [file join $root $deck_name]]
    set grid [sizing::grid_of_deck $deck $deck_name $cell]
    set schematic_name cells/$cell/$cell.spice
    set schematic [read_text [file join $root $schematic_name]]
    sizing::check_topology $deck $deck_name $schematic $schematic_name $cell

    set start [clock milliseconds]
    run_corners $cell $deck $deck_name
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Parsing
    set results {}
    set measure_errors {}
    foreach corner [dict keys $corners] {
        set folder build/sizing/$short/$corner
        set errors [read_text [file join $root $folder stderr.txt]]
        dict set measure_errors $corner [sizing::check_errors $errors $folder/stderr.txt]
        set output [read_text [file join $root $folder stdout.txt]]
        dict set results $corner [sizing::parse_output $output $folder/stdout.txt $grid $cell]
    }
    set tt_run [dict get $results tt_025C_1v80]
    set ss_run [dict get $results ss_100C_1v60]
    set chosen [sizing::pick $tt_run $ss_run]

    # Sweep table
    set date [clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M:%S UTC"]
    set lines [list "# generated by bench/sizing.tcl from $deck_name, $version, $date"]
    foreach row [sizing::table_rows $tt_run $ss_run $chosen] {
        lappend lines [csv::join $row]
    }
    file mkdir [file join $root doc]
    write_text [file join $root $table_name] [join $lines \n]\n

    # Summary
    set named {}
    foreach axis [sizing::axes $cell] width [split $chosen /] {
        lappend named [format %s=%.2f $axis $width]
    }
    puts "$cell chosen [join $named { }]"
    foreach corner [dict keys $corners] {
        set run [dict get $results $corner]
        set kit [dict get $run kit]
        puts $corner
        puts [summary $cell [dict get $run points $chosen] $kit $cell]
        puts [summary [dict get $kit cell] $kit $kit $cell]
    }
    set eligible 0
    dict for {key tt} [dict get $tt_run points] {
        incr eligible [sizing::eligible $tt [dict get $ss_run points $key] \
            [dict get $tt_run kit] [dict get $ss_run kit] $cell]
    }
    puts "points [dict size [dict get $tt_run points]], eligible $eligible"
    dict for {corner count} $measure_errors {
        if {$count > 0} {
            puts "$corner: $count measures found no crossing"
        }
    }
    puts "wrote $table_name"
    puts "$version, $cell sweep took [format %.1f $seconds] s"
}

# ---------------------------------------------------------------------------
# Cells in turn
# ---------------------------------------------------------------------------

set failed 0
foreach cell $cells {
    if {[catch {sweep $cell} message]} {
        puts stderr "sizing: $cell: $message"
        set failed 1
    }
}
exit $failed
