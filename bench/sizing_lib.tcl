# ---------------------------------------------------------------------------
# sizing_lib.tcl  parsing and picking for the sizing sweeps
# ---------------------------------------------------------------------------

namespace eval ::sizing {
    variable bound      1.2

    # Printed values carry six digits, so a point that lands on the bound
    # is compared with this much slack to keep it on the accepted side.
    variable slack      1e-9

    # rail bands of a latch output, as fractions of vsup
    variable high_least 0.9
    variable low_most   0.1

    # Each cell names its deck, its swept widths with the number of devices
    # at each, and the fields of its output lines in printed order. A deck
    # that prints ok judges its points itself; otherwise vhigh and vlow
    # are judged here.
    variable cells {
        ag12t_inv_1 {
            deck     bench/inv_sizing.sp
            table    doc/sizing_inv_1.csv
            kit      sky130_fd_sc_hd__inv_1
            axes     {wn 1 wp 1}
            delays   {tpr tpf}
            mean     1
            slews    {slew}
            levels   {}
            energies {epwr edrv energy}
            currents {idn idp}
            deck_ok  1
        }
        ag12t_dlxtp_1 {
            deck     bench/dlxtp_sizing.sp
            table    doc/sizing_dlxtp_1.csv
            kit      sky130_fd_sc_hd__dlxtp_1
            axes     {wclk 4 wdata 2 wn_out 1 wp_out 1}
            delays   {tgr tgf tdr tdf}
            mean     0
            slews    {slew_gate slew_data}
            levels   {vhigh vlow}
            energies {epwr edrv energy}
            currents {}
            deck_ok  0
        }
        ag12t_dlclkp_1 {
            deck     bench/dlclkp_sizing.sp
            table    doc/sizing_dlclkp_1.csv
            kit      sky130_fd_sc_hd__dlclkp_1
            axes     {wclk 4 wnand 4 wn_out 1 wp_out 1}
            delays   {tcr tcf}
            mean     0
            slews    {slew_clock slew_gate}
            levels   {vhigh vlow}
            energies {epwr edrv energy epwr_low edrv_low energy_low}
            currents {}
            deck_ok  0
        }
    }
}

proc ::sizing::spec {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "unknown cell '$cell', expected one of: [join [dict keys $cells] {, }]"
    }
    dict get $cells $cell
}

proc ::sizing::axes {cell} {
    dict keys [dict get [spec $cell] axes]
}

proc ::sizing::point_keys {cell} {
    set spec [spec $cell]
    set keys [concat [axes $cell] [dict get $spec delays] [dict get $spec slews] \
        [dict get $spec levels] [dict get $spec energies] [dict get $spec currents]]
    if {[dict get $spec deck_ok]} {
        lappend keys ok
    }
    return $keys
}

proc ::sizing::kit_keys {cell} {
    set spec [spec $cell]
    set keys [concat cell [dict get $spec delays] [dict get $spec slews] \
        [dict get $spec levels] [dict get $spec energies]]
    if {[dict get $spec deck_ok]} {
        lappend keys ok
    }
    return $keys
}

proc ::sizing::point_key {values} {
    set parts {}
    foreach value $values {
        lappend parts [format %.4f $value]
    }
    join $parts /
}

# ---------------------------------------------------------------------------
# Deck handling
# ---------------------------------------------------------------------------

proc ::sizing::grid_of_deck {text source {cell ag12t_inv_1}} {
    set names {}
    foreach axis [axes $cell] {
        lappend names ${axis}list
    }

    set grid {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*set\s+(\w+)\s*=\s*\((.*)\)\s*$} $line -> name values]} {
            continue
        }
        if {$name ni $names} {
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

    set lists {}
    foreach name $names {
        if {![dict exists $grid $name]} {
            error "$source: no '$name' line"
        }
        lappend lists [dict get $grid $name]
    }
    return $lists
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

# Ports and devices of one subcircuit, with node names in upper case
proc ::sizing::devices {text subckt source} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            if {$found} {
                error "$source: subcircuit $subckt is defined twice"
            }
            set inside 1
            set found 1
            set ports [string toupper [lrange $words 2 end]]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        } elseif {[string match x* $first]} {
            if {[llength $words] < 6} {
                error "$source: short device line in $subckt: $line"
            }
            dict set devices [string toupper [lindex $words 0]] \
                [list [string toupper [lrange $words 1 4]] [lindex $words 5]]
        }
    }
    if {!$found} {
        error "$source: no subcircuit $subckt"
    }
    if {$inside} {
        error "$source: subcircuit $subckt has no .ends"
    }
    return [dict create ports $ports devices $devices]
}

# The swept subcircuit must hold the schematic's devices on the same nodes
proc ::sizing::check_topology {deck deck_source schematic schematic_source cell} {
    set swept [devices $deck ${cell}_sweep $deck_source]
    set drawn [devices $schematic $cell $schematic_source]

    set differences {}
    if {[dict get $swept ports] ne [dict get $drawn ports]} {
        lappend differences "ports [dict get $swept ports] against [dict get $drawn ports]"
    }
    set swept_devices [dict get $swept devices]
    set drawn_devices [dict get $drawn devices]
    foreach name [lsort [dict keys $drawn_devices]] {
        if {![dict exists $swept_devices $name]} {
            lappend differences "$name missing"
        } elseif {[dict get $swept_devices $name] ne [dict get $drawn_devices $name]} {
            lappend differences "$name is [dict get $swept_devices $name],\
                [dict get $drawn_devices $name] in the schematic"
        }
    }
    foreach name [lsort [dict keys $swept_devices]] {
        if {![dict exists $drawn_devices $name]} {
            lappend differences "$name is not in the schematic"
        }
    }
    if {[llength $differences] > 0} {
        error "$deck_source: ${cell}_sweep differs from $schematic_source:\
            [join $differences {; }]"
    }
    return [dict size $drawn_devices]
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
        if {![regexp {^([a-z_]+)=(.*)$} $token -> name value] || $name ne $key} {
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

# A latch works when its output sat in both rail bands and every delay
# found its crossing. The level windows start tsettle after each edge, so
# a late output fails here as well.
proc ::sizing::capture_ok {record {cell ag12t_inv_1}} {
    variable high_least
    variable low_most
    set spec [spec $cell]
    if {[dict get $spec levels] eq ""} {
        return [dict get $record ok]
    }
    if {[dict get $record vhigh] < $high_least || [dict get $record vlow] > $low_most} {
        return 0
    }
    foreach key [dict get $spec delays] {
        if {[dict get $record $key] <= 0} {
            return 0
        }
    }
    return 1
}

proc ::sizing::check_record {record source number line {cell ag12t_inv_1}} {
    set spec [spec $cell]
    set ok [dict get $record ok]
    if {$ok != 0 && $ok != 1} {
        error "$source:$number: ok must be 0 or 1: $line"
    }
    foreach key [dict get $spec energies] {
        if {[string match energy* $key] && [dict get $record $key] <= 0} {
            error "$source:$number: $key is not positive: $line"
        }
    }

    # A measure that found no crossing prints -1, which only a failed
    # point may carry.
    foreach key [concat [dict get $spec delays] [dict get $spec slews]] {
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

proc ::sizing::parse_output {text source grid {cell ag12t_inv_1}} {
    set spec [spec $cell]
    set point_keys [point_keys $cell]
    set kit_keys [kit_keys $cell]
    set axes [axes $cell]
    if {[llength $grid] != [llength $axes]} {
        error "$source: [llength $grid] width lists, [llength $axes] expected"
    }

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
                if {![dict get $spec deck_ok]} {
                    dict set record ok [capture_ok $record $cell]
                }
                check_record $record $source $number $line $cell
                set values {}
                foreach axis $axes {
                    lappend values [dict get $record $axis]
                }
                set key [point_key $values]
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
                if {[dict get $kit cell] ne [dict get $spec kit]} {
                    error "$source:$number: kit line names [dict get $kit cell],\
                        [dict get $spec kit] expected"
                }
                if {![dict get $spec deck_ok]} {
                    dict set kit ok [capture_ok $kit $cell]
                }
                check_record $kit $source $number $line $cell

                # Every ratio divides by the kit's delays, so a kit cell
                # that fails leaves nothing to judge by.
                if {[dict get $kit ok] != 1} {
                    error "$source:$number: the kit cell fails its own checks: $line"
                }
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
    set keys {{}}
    foreach widths $grid {
        set longer {}
        foreach prefix $keys {
            foreach width $widths {
                lappend longer [concat $prefix [list $width]]
            }
        }
        set keys $longer
    }
    foreach values $keys {
        if {![dict exists $points [point_key $values]]} {
            set named {}
            foreach axis $axes value $values {
                lappend named $axis=$value
            }
            error "$source: point [join $named { }] missing,\
                [dict size $points] of [llength $keys] printed"
        }
    }
    if {[dict size $points] != [llength $keys]} {
        error "$source: [dict size $points] points, [llength $keys] expected"
    }
    return [dict create cell $cell points $points kit $kit]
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

proc ::sizing::ratios {record kit {cell ag12t_inv_1}} {
    set spec [spec $cell]
    set result {}
    set sum 0.0
    set kit_sum 0.0
    foreach key [dict get $spec delays] {
        dict set result $key [expr {double([dict get $record $key]) / [dict get $kit $key]}]
        set sum [expr {$sum + [dict get $record $key]}]
        set kit_sum [expr {$kit_sum + [dict get $kit $key]}]
    }
    if {[dict get $spec mean]} {
        dict set result tp [expr {$sum / $kit_sum}]
    }
    return $result
}

proc ::sizing::worst_ratio {record kit {cell ag12t_inv_1}} {
    set worst 0.0
    foreach value [dict values [ratios $record $kit $cell]] {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc ::sizing::meets_bound {record kit {cell ag12t_inv_1}} {
    variable bound
    variable slack
    if {[dict get $record ok] != 1} {
        return 0
    }
    return [expr {[worst_ratio $record $kit $cell] <= $bound * (1.0 + $slack)}]
}

# The delay bound holds at both corners, and ss must also work
proc ::sizing::eligible {tt ss tt_kit ss_kit {cell ag12t_inv_1}} {
    expr {[dict get $ss ok] == 1
        && [meets_bound $tt $tt_kit $cell] && [meets_bound $ss $ss_kit $cell]}
}

proc ::sizing::total_width {key cell} {
    set total 0.0
    foreach count [dict values [dict get [spec $cell] axes]] width [split $key /] {
        set total [expr {$total + $count * $width}]
    }
    return $total
}

# Ties go to the smaller total device width, then to the narrower first
# width in the deck's order.
proc ::sizing::narrower {key other cell} {
    set width [total_width $key $cell]
    set other_width [total_width $other $cell]
    if {$width != $other_width} {
        return [expr {$width < $other_width}]
    }
    expr {[lsort -dictionary [list $key $other]] eq [list $key $other]}
}

proc ::sizing::pick {tt_run ss_run} {
    set cell ag12t_inv_1
    if {[dict exists $tt_run cell]} {
        set cell [dict get $tt_run cell]
    }
    set tt_kit [dict get $tt_run kit]
    set ss_kit [dict get $ss_run kit]
    set ss_points [dict get $ss_run points]

    set chosen ""
    dict for {key tt} [dict get $tt_run points] {
        if {![dict exists $ss_points $key]} {
            error "point $key is missing at ss"
        }
        if {![eligible $tt [dict get $ss_points $key] $tt_kit $ss_kit $cell]} {
            continue
        }
        if {$chosen eq ""} {
            set chosen $key
            continue
        }

        set best [dict get $tt_run points $chosen]
        set energy [dict get $tt energy]
        set best_energy [dict get $best energy]
        if {$energy < $best_energy
                || ($energy == $best_energy && [narrower $key $chosen $cell])} {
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

proc ::sizing::field_names {cell} {
    set spec [spec $cell]
    set names {}
    foreach key [dict get $spec delays] {
        lappend names ${key}_ps
    }
    if {[dict get $spec mean]} {
        lappend names tp_ps
    }
    lappend names ratio
    foreach key [dict get $spec slews] {
        lappend names ${key}_ps
    }
    foreach key [dict get $spec levels] {
        lappend names $key
    }
    foreach key [dict get $spec energies] {
        lappend names ${key}_fJ
    }
    foreach key [dict get $spec currents] {
        lappend names ${key}_uA
    }
    lappend names ok
}

proc ::sizing::corner_fields {record kit {cell ag12t_inv_1}} {
    set spec [spec $cell]
    set delays [dict get $spec delays]

    set fields {}
    foreach key $delays {
        lappend fields [picoseconds [dict get $record $key]]
    }
    if {[dict get $spec mean]} {
        set mean ""
        set sum 0.0
        foreach key $delays {
            set value [dict get $record $key]
            if {$value <= 0} {
                set sum ""
                break
            }
            set sum [expr {$sum + $value}]
        }
        if {$sum ne ""} {
            set mean [picoseconds [expr {$sum / [llength $delays]}]]
        }
        lappend fields $mean
    }
    if {[dict get $record ok] == 1} {
        lappend fields [format %.3f [worst_ratio $record $kit $cell]]
    } else {
        lappend fields ""
    }
    foreach key [dict get $spec slews] {
        lappend fields [picoseconds [dict get $record $key]]
    }
    foreach key [dict get $spec levels] {
        lappend fields [format %.3f [dict get $record $key]]
    }
    foreach key [dict get $spec energies] {
        lappend fields [format %.3f [expr {[dict get $record $key] * 1e15}]]
    }
    foreach key [dict get $spec currents] {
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
    set cell ag12t_inv_1
    if {[dict exists $tt_run cell]} {
        set cell [dict get $tt_run cell]
    }
    set axes [axes $cell]

    set header cell
    foreach axis $axes {
        lappend header ${axis}_um
    }
    foreach corner {tt ss} {
        foreach name [field_names $cell] {
            lappend header ${corner}_$name
        }
    }
    lappend header eligible chosen
    set rows [list $header]

    set tt_kit [dict get $tt_run kit]
    set ss_kit [dict get $ss_run kit]
    set blanks [lrepeat [llength $axes] ""]
    lappend rows [concat [list [dict get $tt_kit cell]] $blanks \
        [corner_fields $tt_kit $tt_kit $cell] [corner_fields $ss_kit $ss_kit $cell] [list "" ""]]

    dict for {key tt} [dict get $tt_run points] {
        set ss [dict get $ss_run points $key]
        set widths {}
        foreach width [split $key /] {
            lappend widths [format %.2f $width]
        }
        lappend rows [concat [list $cell] $widths \
            [corner_fields $tt $tt_kit $cell] [corner_fields $ss $ss_kit $cell] \
            [list [eligible $tt $ss $tt_kit $ss_kit $cell] [expr {$key eq $chosen}]]]
    }
    return $rows
}
