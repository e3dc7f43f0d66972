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

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

set mode sweep
set workers 2
set cells {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --compare {
            set mode compare
        }
        --jobs {
            incr index
            set workers [lindex $argv $index]
            if {![string is integer -strict $workers] || $workers < 1} {
                fail "--jobs takes a count of workers, not '$workers'"
            }
        }
        default {
            lappend cells $word
        }
    }
}
if {[llength $cells] == 0} {
    set cells [dict keys $sizing::cells]
}
foreach cell $cells {
    if {[catch {sizing::spec $cell} message]} {
        puts stderr "usage: tclsh bench/sizing.tcl ?--compare? ?--jobs N? ?cell ...?"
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
# Runs of one deck, both corners side by side
# ---------------------------------------------------------------------------

# Every run folder gets the same .spiceinit, at both corners. A deck is
# split into shares of its grid for the workers of each corner, and their
# outputs are merged into the corner's folder.
proc run_corners {deck deck_name folder cell} {
    global root corners workers
    set deck_file [file tail $deck_name]
    set home [pwd]
    set shares [expr {max(1, $workers / [dict size $corners])}]
    set runs {}

    dict for {corner setting} $corners {
        set text [sizing::corner_deck $deck $deck_name \
            [dict get $setting lib] [dict get $setting vsup] [dict get $setting temp]]
        set path [file join $root $folder $corner]
        file delete -force $path
        set index 0
        foreach share [sizing::split_deck $text $deck_name $cell $shares] {
            incr index
            set part [file join $path part$index]
            file mkdir $part
            sizing::write_text [file join $part $deck_file] [sizing::root_includes $share $deck_name $root]\n
            sizing::write_text [file join $part .spiceinit] \
                "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

            # The child takes the working folder at start, which is where
            # ngspice looks for .spiceinit.
            cd $part
            set channel [open "|ngspice -b $deck_file >stdout.txt 2>stderr.txt" w]
            cd $home
            dict set runs $corner part$index $channel
        }
    }

    set problems {}
    dict for {corner parts} $runs {
        set outputs {}
        set errors {}
        dict for {part channel} $parts {
            set name $folder/$corner/$part
            set failed [catch {close $channel} message]
            set error_text ""
            catch {set error_text [sizing::read_text [file join $root $name stderr.txt]]}
            append errors $error_text
            lappend outputs [sizing::read_text [file join $root $name stdout.txt]]
            if {!$failed} {
                continue
            }
            if {[catch {sizing::check_errors $error_text $name/stderr.txt} located]} {
                lappend problems $located
            } else {
                lappend problems "$name: ngspice failed: $message"
            }
        }
        sizing::write_text [file join $root $folder $corner stdout.txt] [sizing::merge_outputs $outputs]\n
        sizing::write_text [file join $root $folder $corner stderr.txt] $errors
    }
    if {[llength $problems] > 0} {
        error [join $problems "\nsizing: "]
    }
}

# Results of both corners, by corner, with the count of failed measures
proc parse_corners {cell folder grid} {
    global root corners
    set results {}
    foreach corner [dict keys $corners] {
        set errors [sizing::read_text [file join $root $folder $corner stderr.txt]]
        set failed [sizing::check_errors $errors $folder/$corner/stderr.txt]
        if {$failed > 0} {
            puts "$corner: $failed measures found no crossing"
        }
        set output [sizing::read_text [file join $root $folder $corner stdout.txt]]
        dict set results $corner [sizing::parse_output $output $folder/$corner/stdout.txt $grid $cell]
    }
    return $results
}

# ---------------------------------------------------------------------------
# Summary lines
# ---------------------------------------------------------------------------

proc summary {label record kit cell} {
    set spec [sizing::spec $cell]
    set text [format "  %-26s" $label]
    foreach key [concat [dict get $spec delays] [dict get $spec outputs]] {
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

proc stamp {} {
    clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M:%S UTC"
}

# ---------------------------------------------------------------------------
# Sweep of one cell
# ---------------------------------------------------------------------------

proc sweep {cell} {
    global root corners version
    set spec [sizing::spec $cell]
    set deck_name [dict get $spec deck]
    set table_name [dict get $spec table]
    set short [sizing::short_name $cell]

    set deck [sizing::read_text [file join $root $deck_name]]
    set grid [sizing::grid_of_deck $deck $deck_name $cell]
    set schematic_name cells/$cell/$cell.spice
    set schematic [sizing::read_text [file join $root $schematic_name]]
    sizing::check_topology $deck $deck_name $schematic $schematic_name $cell

    set start [clock milliseconds]
    run_corners $deck $deck_name build/sizing/$short $cell
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set results [parse_corners $cell build/sizing/$short $grid]
    set tt_run [dict get $results tt_025C_1v80]
    set ss_run [dict get $results ss_100C_1v60]
    set chosen [sizing::pick $tt_run $ss_run]

    # Sweep table
    set lines [list "# generated by bench/sizing.tcl from $deck_name, $version, [stamp]"]
    foreach row [sizing::table_rows $tt_run $ss_run $chosen] {
        lappend lines [csv::join $row]
    }
    file mkdir [file join $root doc]
    sizing::write_text [file join $root $table_name] [join $lines \n]\n

    # Summary
    set named {}
    foreach axis [sizing::axes $cell] width [split $chosen /] {
        lappend named [format %s=%.2f $axis $width]
    }
    puts "$cell chosen [join $named { }]"
    foreach corner [dict keys $corners] {
        set run [dict get $results $corner]
        foreach load [sizing::loads $cell] {
            set kit [dict get $run kit $load]
            puts "$corner, load $load"
            puts [summary $cell [dict get $run points $chosen $load] $kit $cell]
            puts [summary [dict get $kit cell] $kit $kit $cell]
        }
    }
    set eligible 0
    dict for {key tt} [dict get $tt_run points] {
        incr eligible [sizing::eligible $tt [dict get $ss_run points $key] \
            [dict get $tt_run kit] [dict get $ss_run kit] $cell]
    }
    puts "points [dict size [dict get $tt_run points]], eligible $eligible"
    puts "wrote $table_name"
    puts "$version, $cell sweep took [format %.1f $seconds] s"
}

# ---------------------------------------------------------------------------
# Comparison of one drawn cell
# ---------------------------------------------------------------------------

# The sweep deck cut to the chosen point, and the committed comparison
# deck with the extracted cell, both against the extracted kit cell
proc compare {cell} {
    global root corners version
    set short [sizing::short_name $cell]
    set comparison [sizing::comparison $root $cell]
    dict with comparison {}

    # The committed deck must be the generator's output
    if {[sizing::read_text [file join $root $name]] ne $text} {
        error "$name is stale, run tclsh bench/compare.tcl $cell"
    }

    set grid {}
    foreach {axis width} $chosen {
        lappend grid [list $width]
    }
    set schematic_deck [sizing::at_point $deck $deck_name $chosen]

    set start [clock milliseconds]
    run_corners $schematic_deck $deck_name build/compare/$short/schematic $cell
    run_corners $text $name build/compare/$short/extracted $cell
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set runs [dict create \
        schematic [parse_corners $cell build/compare/$short/schematic $grid] \
        extracted [parse_corners $cell build/compare/$short/extracted $grid]]

    # One row a netlist, corner and load
    set names [sizing::field_names $cell]
    set lines [list "# generated by bench/sizing.tcl --compare from $name and $deck_name,\
        $version, [stamp]"]
    lappend lines [csv::join [concat netlist corner load $names]]
    foreach corner [dict keys $corners] {
        foreach load [sizing::loads $cell] {
            set kit [dict get $runs extracted $corner kit $load]
            foreach netlist {schematic extracted} {
                set run [dict get $runs $netlist $corner]
                set record [lindex [dict values [dict get $run points]] 0]
                lappend lines [csv::join [concat [list $netlist $corner $load] \
                    [sizing::corner_fields [dict get $record $load] $kit $cell]]]
            }
            lappend lines [csv::join [concat [list [dict get $kit cell] $corner $load] \
                [sizing::corner_fields $kit $kit $cell]]]
        }
    }
    set out [regsub {\.csv$} $table_name {_extracted.csv}]
    sizing::write_text [file join $root $out] [join $lines \n]\n

    puts "$cell as drawn, [join $chosen { }]"
    foreach corner [dict keys $corners] {
        foreach load [sizing::loads $cell] {
            set kit [dict get $runs extracted $corner kit $load]
            puts "$corner, load $load"
            foreach netlist {schematic extracted} {
                set record [lindex [dict values [dict get $runs $netlist $corner points]] 0]
                puts [summary "$cell $netlist" [dict get $record $load] $kit $cell]
            }
            puts [summary [dict get $kit cell] $kit $kit $cell]
        }
    }
    puts "wrote $out"
    puts "$version, $cell comparison took [format %.1f $seconds] s"
}

# ---------------------------------------------------------------------------
# Cells in turn
# ---------------------------------------------------------------------------

set failed 0
foreach cell $cells {
    if {[catch {$mode $cell} message]} {
        puts stderr "sizing: $cell: $message"
        set failed 1
    }
}
exit $failed
