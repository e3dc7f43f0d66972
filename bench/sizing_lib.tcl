# ---------------------------------------------------------------------------
# sizing_lib.tcl  parsing and picking for the inv_1 sizing sweep
# ---------------------------------------------------------------------------

namespace eval ::sizing {
    variable point_keys {wn wp tpr tpf slew epwr edrv energy idn idp ok}
    variable kit_keys   {cell tpr tpf slew epwr edrv energy ok}
    variable bound      1.2

    # Printed values carry six digits, so a point that lands on the bound
    # is compared with this much slack to keep it on the accepted side.
    variable slack      1e-9
}

# ---------------------------------------------------------------------------
# Deck handling
# ---------------------------------------------------------------------------

proc ::sizing::grid_of_deck {text source} {
    set grid {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*set\s+(wnlist|wplist)\s*=\s*\((.*)\)\s*$} $line -> name values]} {
            continue
        }
        if {[dict exists $grid $name]} {
            error "$source:$number: $name is set twice"
        }
        set widths {}
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                error "$source:$number: bad width '$value' in $name"
            }
            lappend widths [format %.4f $value]
        }
        if {[llength $widths] == 0} {
            error "$source:$number: $name is empty"
        }
        dict set grid $name $widths
    }

    foreach name {wnlist wplist} {
        if {![dict exists $grid $name]} {
            error "$source: no '$name' line"
        }
    }
    return [list [dict get $grid wnlist] [dict get $grid wplist]]
}

proc ::sizing::corner_deck {text source lib vsup temp} {
    set patterns [dict create \
        lib  {^\.lib\s+\S*sky130\.lib\.spice\s+\S+\s*$} \
        vsup {^\.param\s+vsup\s*=} \
        temp {^\.temp\s}]
    set found [dict create lib 0 vsup 0 temp 0]

    set lines {}
    foreach line [split $text \n] {
        foreach {name pattern} $patterns {
            if {[regexp $pattern $line]} {
                dict incr found $name
                switch $name {
                    lib  { regsub {\S+\s*$} $line $lib line }
                    vsup { set line ".param vsup=$vsup" }
                    temp { set line ".temp $temp" }
                }
            }
        }
        lappend lines $line
    }

    dict for {name count} $found {
        if {$count != 1} {
            error "$source: $count '$name' corner lines, 1 expected"
        }
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

proc ::sizing::parse_fields {line keys source number} {
    set tokens [regexp -all -inline {\S+} $line]
    set tokens [lrange $tokens 1 end]
    if {[llength $tokens] != [llength $keys]} {
        error "$source:$number: garbled line, [llength $tokens] fields,\
            [llength $keys] expected: $line"
    }

    set record {}
    foreach token $tokens key $keys {
        if {![regexp {^([a-z]+)=(.*)$} $token -> name value] || $name ne $key} {
            error "$source:$number: garbled line, '$token' where $key= expected: $line"
        }
        if {$key ne "cell"} {
            if {![string is double -strict $value]
                    || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$source:$number: garbled line, $key is not a number: $line"
            }
        }
        dict set record $key $value
    }
    return $record
}

proc ::sizing::check_record {record source number line} {
    set ok [dict get $record ok]
    if {$ok != 0 && $ok != 1} {
        error "$source:$number: ok must be 0 or 1: $line"
    }
    if {[dict get $record energy] <= 0} {
        error "$source:$number: energy is not positive: $line"
    }

    # A measure that found no crossing prints -1, which only a failed
    # point may carry.
    foreach key {tpr tpf slew} {
        set value [dict get $record $key]
        if {$value > 0} {
            continue
        }
        if {$value != -1} {
            error "$source:$number: $key is $value: $line"
        }
        if {$ok == 1} {
            error "$source:$number: $key has no crossing on a working point: $line"
        }
    }
}

proc ::sizing::parse_output {text source wn_list wp_list} {
    variable point_keys
    variable kit_keys

    if {[string trim $text] eq ""} {
        error "$source: empty output"
    }

    set points {}
    set kit {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set first [lindex [regexp -inline {^\S+} $line] 0]
        switch -- $first {
            point {
                if {$ended} {
                    error "$source:$number: point after the end line"
                }
                set record [parse_fields $line $point_keys $source $number]
                check_record $record $source $number $line
                set key [format %.4f/%.4f [dict get $record wn] [dict get $record wp]]
                if {[dict exists $points $key]} {
                    error "$source:$number: point $key printed twice"
                }
                dict set points $key $record
            }
            kit {
                if {$kit ne ""} {
                    error "$source:$number: second kit line"
                }
                set kit [parse_fields $line $kit_keys $source $number]
                check_record $kit $source $number $line
            }
            end {
                if {[string trim $line] ne "end"} {
                    error "$source:$number: garbled end line: $line"
                }
                set ended 1
            }
        }
    }

    # Completeness
    if {!$ended} {
        error "$source: no end line, the run stopped early"
    }
    if {$kit eq ""} {
        error "$source: no kit line"
    }
    set expected [expr {[llength $wn_list] * [llength $wp_list]}]
    foreach wn $wn_list {
        foreach wp $wp_list {
            set key [format %.4f/%.4f $wn $wp]
            if {![dict exists $points $key]} {
                error "$source: point wn=$wn wp=$wp missing,\
                    [dict size $points] of $expected printed"
            }
        }
    }
    if {[dict size $points] != $expected} {
        error "$source: [dict size $points] points, $expected expected"
    }
    return [dict create points $points kit $kit]
}

proc ::sizing::check_errors {text source} {
    set failed 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Error: measure\s} $line]} {
            incr failed
            continue
        }
        error "$source:$number: ngspice: $line"
    }
    return $failed
}

# ---------------------------------------------------------------------------
# Judging and picking
# ---------------------------------------------------------------------------

proc ::sizing::ratios {record kit} {
    set result {}
    foreach key {tpr tpf} {
        dict set result $key [expr {double([dict get $record $key]) / [dict get $kit $key]}]
    }
    set mean [expr {([dict get $record tpr] + [dict get $record tpf]) / 2.0}]
    set kit_mean [expr {([dict get $kit tpr] + [dict get $kit tpf]) / 2.0}]
    dict set result tp [expr {$mean / $kit_mean}]
    return $result
}

proc ::sizing::worst_ratio {record kit} {
    set worst 0.0
    foreach value [dict values [ratios $record $kit]] {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc ::sizing::meets_bound {record kit} {
    variable bound
    variable slack
    if {[dict get $record ok] != 1} {
        return 0
    }
    return [expr {[worst_ratio $record $kit] <= $bound * (1.0 + $slack)}]
}

# The delay bound holds at both corners, and ss must also work
proc ::sizing::eligible {tt ss tt_kit ss_kit} {
    expr {[dict get $ss ok] == 1 && [meets_bound $tt $tt_kit] && [meets_bound $ss $ss_kit]}
}

proc ::sizing::pick {tt_run ss_run} {
    set tt_kit [dict get $tt_run kit]
    set ss_kit [dict get $ss_run kit]
    set ss_points [dict get $ss_run points]

    set chosen ""
    dict for {key tt} [dict get $tt_run points] {
        if {![dict exists $ss_points $key]} {
            error "point $key is missing at ss"
        }
        if {![eligible $tt [dict get $ss_points $key] $tt_kit $ss_kit]} {
            continue
        }
        if {$chosen eq ""} {
            set chosen $key
            continue
        }

        # Ties go to the narrower devices.
        set best [dict get $tt_run points $chosen]
        set energy [dict get $tt energy]
        set best_energy [dict get $best energy]
        if {$energy < $best_energy
                || ($energy == $best_energy && [lsort -dictionary [list $key $chosen]] eq [list $key $chosen])} {
            set chosen $key
        }
    }

    if {$chosen eq ""} {
        error "no point works at ss and meets the bound at both corners"
    }
    return $chosen
}

# ---------------------------------------------------------------------------
# Sweep table
# ---------------------------------------------------------------------------

proc ::sizing::picoseconds {value} {
    if {$value <= 0} {
        return ""
    }
    format %.2f [expr {$value * 1e12}]
}

proc ::sizing::corner_fields {record kit} {
    set mean ""
    set ratio ""
    if {[dict get $record tpr] > 0 && [dict get $record tpf] > 0} {
        set mean [picoseconds [expr {([dict get $record tpr] + [dict get $record tpf]) / 2.0}]]
    }
    if {[dict get $record ok] == 1} {
        set ratio [format %.3f [worst_ratio $record $kit]]
    }
    set fields [list \
        [picoseconds [dict get $record tpr]] \
        [picoseconds [dict get $record tpf]] \
        $mean \
        $ratio \
        [picoseconds [dict get $record slew]] \
        [format %.3f [expr {[dict get $record epwr] * 1e15}]] \
        [format %.3f [expr {[dict get $record edrv] * 1e15}]] \
        [format %.3f [expr {[dict get $record energy] * 1e15}]]]
    foreach key {idn idp} {
        if {[dict exists $record $key]} {
            lappend fields [format %.1f [expr {[dict get $record $key] * 1e6}]]
        } else {
            lappend fields ""
        }
    }
    lappend fields [dict get $record ok]
    return $fields
}

proc ::sizing::table_rows {tt_run ss_run chosen} {
    set names {tpr_ps tpf_ps tp_ps ratio slew_ps epwr_fJ edrv_fJ energy_fJ idn_uA idp_uA ok}
    set header {cell wn_um wp_um}
    foreach corner {tt ss} {
        foreach name $names {
            lappend header ${corner}_$name
        }
    }
    lappend header eligible chosen
    set rows [list $header]

    set tt_kit [dict get $tt_run kit]
    set ss_kit [dict get $ss_run kit]
    lappend rows [concat [list [dict get $tt_kit cell] "" ""] \
        [corner_fields $tt_kit $tt_kit] [corner_fields $ss_kit $ss_kit] [list "" ""]]

    dict for {key tt} [dict get $tt_run points] {
        set ss [dict get $ss_run points $key]
        lassign [split $key /] wn wp
        lappend rows [concat \
            [list ag12t_inv_1 [format %.2f $wn] [format %.2f $wp]] \
            [corner_fields $tt $tt_kit] [corner_fields $ss $ss_kit] \
            [list [eligible $tt $ss $tt_kit $ss_kit] [expr {$key eq $chosen}]]]
    }
    return $rows
}
