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
    # at each, its loads (receivers beside cload) and the fields of its
    # output lines in printed order. Delays and output slews are bounded,
    # input slews are only reported. A deck that prints ok judges its points
    # itself; otherwise vhigh and vlow are judged here. The energy of the
    # first load picks the point. The pin capacitance of the clock or input
    # pin is reported beside the kit's. A point that was drawn and whose
    # extracted netlist then missed the bound is refused, with the reason.
    variable cells {
        ag12t_inv_1 {
            deck     bench/inv_sizing.sp
            table    doc/sizing_inv_1.csv
            kit      sky130_fd_sc_hd__inv_1
            axes     {wn 1 wp 1}
            loads    {1 4}
            delays   {tpr tpf}
            slews    {slew}
            outputs  {orise ofall}
            pins     {cpin}
            levels   {}
            energies {epwr edrv energy}
            currents {idn idp}
            deck_ok  1
            refused  {}
        }
        ag12t_dlxtp_1 {
            deck     bench/dlxtp_sizing.sp
            table    doc/sizing_dlxtp_1.csv
            kit      sky130_fd_sc_hd__dlxtp_1
            axes     {wclk 4 wpullup 2 wn_out 1 wp_out 1}
            loads    {1 4}
            delays   {tgr tgf tdr tdf}
            slews    {slew_gate slew_data}
            outputs  {orise ofall}
            pins     {cpin}
            levels   {vhigh vlow}
            energies {epwr edrv energy}
            currents {}
            deck_ok  0
            refused  {
                0.4200/0.7000/0.5500/0.8500
                "drawn, its extraction reaches 1.205 on the Q fall time at ss_100C_1v60 and load 4"
            }
        }
        ag12t_dlclkp_1 {
            deck     bench/dlclkp_sizing.sp
            table    doc/sizing_dlclkp_1.csv
            kit      sky130_fd_sc_hd__dlclkp_1
            axes     {wclk 4 wnand 4 wn_out 1 wp_out 1}
            loads    {1 4}
            delays   {tcr tcf}
            slews    {slew_clock slew_gate}
            outputs  {orise ofall}
            pins     {cpin}
            levels   {vhigh vlow}
            energies {epwr edrv energy epwr_low edrv_low energy_low}
            currents {}
            deck_ok  0
            refused  {}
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

# Points refused after extraction, key to reason
proc ::sizing::refused {cell} {
    dict get [spec $cell] refused
}

proc ::sizing::axes {cell} {
    dict keys [dict get [spec $cell] axes]
}

proc ::sizing::loads {cell} {
    dict get [spec $cell] loads
}

# Fields of a point line and of a kit line, after the load
proc ::sizing::point_keys {cell} {
    set spec [spec $cell]
    set keys [concat [axes $cell] [dict get $spec delays] [dict get $spec slews] \
        [dict get $spec outputs] [dict get $spec pins] [dict get $spec levels] \
        [dict get $spec energies] [dict get $spec currents]]
    if {[dict get $spec deck_ok]} {
        lappend keys ok
    }
    return $keys
}

proc ::sizing::kit_keys {cell} {
    set spec [spec $cell]
    set keys [concat cell [dict get $spec delays] [dict get $spec slews] \
        [dict get $spec outputs] [dict get $spec pins] [dict get $spec levels] \
        [dict get $spec energies]]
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

# The deck with one width list set to the given widths
proc ::sizing::set_widths {deck source axis widths} {
    set pattern "(?n)^(\\s*set\\s+${axis}list\\s*=\\s*)\\(.*\\)\\s*$"
    if {[regsub $pattern $deck "\\1( $widths )" deck] != 1} {
        error "$source: no '${axis}list' line"
    }
    return $deck
}

# The deck cut to one point, given as axis and width pairs
proc ::sizing::at_point {deck source point} {
    foreach {axis width} $point {
        set deck [set_widths $deck $source $axis $width]
    }
    return $deck
}

proc ::sizing::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::sizing::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Lines of a deck with each continuation joined to the line above
proc ::sizing::joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ports and devices of one subcircuit, with node names in upper case
proc ::sizing::devices {text subckt source} {
    set lines [joined_lines $text]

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


# Includes under build/ are taken from the project root, because each run
# starts in a folder of its own.
proc ::sizing::root_includes {text source root} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(build/\S+)\s*$} $line -> path]} {
            set path [file join $root $path]
            if {![file isfile $path]} {
                error "$source: $path is missing, run tclsh bench/kit_ref.tcl\
                    and signoff extract first"
            }
            set line ".include $path"
            incr found
        }
        lappend lines $line
    }
    if {$found == 0} {
        error "$source: no .include of a built netlist"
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
    foreach key [concat [dict get $spec delays] [dict get $spec outputs]] {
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
    foreach key [dict get $spec pins] {
        if {[dict get $record $key] <= 0} {
            error "$source:$number: $key is not positive: $line"
        }
    }

    # A measure that found no crossing prints -1, which only a failed
    # point may carry.
    foreach key [concat [dict get $spec delays] [dict get $spec slews] [dict get $spec outputs]] {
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

# The load comes first on every line, as load=N
proc ::sizing::line_load {tokens cell source number line} {
    set token [lindex $tokens 1]
    if {![regexp {^load=(\d+)$} $token -> load]} {
        error "$source:$number: garbled line, '$token' where load= expected: $line"
    }
    set load [expr {$load}]
    if {$load ni [loads $cell]} {
        error "$source:$number: load $load is not one of [join [loads $cell] {, }]: $line"
    }
    return $load
}

# A run holds, for each point and for the kit, one record a load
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
        set tokens [regexp -all -inline {\S+} $line]
        set first [lindex $tokens 0]
        switch -- $first {
            point {
                if {$ended} {
                    error "$source:$number: point after the end line"
                }
                set load [line_load $tokens $cell $source $number $line]
                set record [parse_fields [join [lreplace $tokens 1 1]] $point_keys $source $number]
                if {![dict get $spec deck_ok]} {
                    dict set record ok [capture_ok $record $cell]
                }
                check_record $record $source $number $line $cell
                set values {}
                foreach axis $axes {
                    lappend values [dict get $record $axis]
                }
                set key [point_key $values]
                if {[dict exists $points $key $load]} {
                    error "$source:$number: point $key printed twice at load $load"
                }
                dict set points $key $load $record
            }
            kit {
                set load [line_load $tokens $cell $source $number $line]
                if {[dict exists $kit $load]} {
                    error "$source:$number: second kit line at load $load"
                }
                set record [parse_fields [join [lreplace $tokens 1 1]] $kit_keys $source $number]
                if {[dict get $record cell] ne [dict get $spec kit]} {
                    error "$source:$number: kit line names [dict get $record cell],\
                        [dict get $spec kit] expected"
                }
                if {![dict get $spec deck_ok]} {
                    dict set record ok [capture_ok $record $cell]
                }
                check_record $record $source $number $line $cell

                # Every ratio divides by the kit's figures, so a kit cell
                # that fails leaves nothing to judge by.
                if {[dict get $record ok] != 1} {
                    error "$source:$number: the kit cell fails its own checks: $line"
                }
                dict set kit $load $record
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
    foreach load [loads $cell] {
        if {![dict exists $kit $load]} {
            error "$source: no kit line at load $load"
        }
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
        set key [point_key $values]
        foreach load [loads $cell] {
            if {![dict exists $points $key $load]} {
                set named {}
                foreach axis $axes value $values {
                    lappend named $axis=$value
                }
                error "$source: point [join $named { }] missing at load $load,\
                    [dict size $points] of [llength $keys] printed"
            }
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

# Ratios to the kit of each delay, of each output slew, and of the mean
# of each group (tp for the delays, to for the slews)
proc ::sizing::ratios {record kit {cell ag12t_inv_1}} {
    set spec [spec $cell]
    set result {}
    foreach {group mean} {delays tp outputs to} {
        set sum 0.0
        set kit_sum 0.0
        foreach key [dict get $spec $group] {
            set value [dict get $record $key]
            set reference [dict get $kit $key]
            if {$reference <= 0} {
                error "the kit's $key is $reference"
            }
            dict set result $key [expr {double($value) / $reference}]
            set sum [expr {$sum + $value}]
            set kit_sum [expr {$kit_sum + $reference}]
        }
        dict set result $mean [expr {$sum / $kit_sum}]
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

# A point takes its records by load. It must work and meet the bound at
# both corners and at every load.
proc ::sizing::eligible {tt ss tt_kit ss_kit {cell ag12t_inv_1}} {
    foreach load [loads $cell] {
        foreach record [list [dict get $tt $load] [dict get $ss $load]] \
                kit [list [dict get $tt_kit $load] [dict get $ss_kit $load]] {
            if {![meets_bound $record $kit $cell]} {
                return 0
            }
        }
    }
    return 1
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
    set cell [dict get $tt_run cell]
    if {[dict get $ss_run cell] ne $cell} {
        error "the tt run is of $cell, the ss run of [dict get $ss_run cell]"
    }
    set first [lindex [loads $cell] 0]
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
        if {[dict exists [refused $cell] $key]} {
            continue
        }
        if {$chosen eq ""} {
            set chosen $key
            continue
        }

        set energy [dict get $tt $first energy]
        set best_energy [dict get $tt_run points $chosen $first energy]
        if {$energy < $best_energy
                || ($energy == $best_energy && [narrower $key $chosen $cell])} {
            set chosen $key
        }
    }

    if {$chosen eq ""} {
        error "no point works and meets the bound at both corners and every load"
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
    lappend names tp_ps
    foreach key [dict get $spec outputs] {
        lappend names ${key}_ps
    }
    lappend names ratio
    foreach key [dict get $spec slews] {
        lappend names ${key}_ps
    }
    foreach key [dict get $spec pins] {
        lappend names ${key}_fF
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
    set sum 0.0
    foreach key $delays {
        set value [dict get $record $key]
        lappend fields [picoseconds $value]
        if {$value <= 0 || $sum eq ""} {
            set sum ""
        } else {
            set sum [expr {$sum + $value}]
        }
    }
    if {$sum eq ""} {
        lappend fields ""
    } else {
        lappend fields [picoseconds [expr {$sum / [llength $delays]}]]
    }
    foreach key [dict get $spec outputs] {
        lappend fields [picoseconds [dict get $record $key]]
    }
    if {[dict get $record ok] == 1} {
        lappend fields [format %.3f [worst_ratio $record $kit $cell]]
    } else {
        lappend fields ""
    }
    foreach key [dict get $spec slews] {
        lappend fields [picoseconds [dict get $record $key]]
    }
    foreach key [dict get $spec pins] {
        lappend fields [format %.3f [expr {[dict get $record $key] * 1e15}]]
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

# One row a point and load, the kit's rows first
proc ::sizing::table_rows {tt_run ss_run chosen} {
    set cell [dict get $tt_run cell]
    set axes [axes $cell]

    set header cell
    foreach axis $axes {
        lappend header ${axis}_um
    }
    lappend header load
    foreach corner {tt ss} {
        foreach name [field_names $cell] {
            lappend header ${corner}_$name
        }
    }
    lappend header eligible refused chosen
    set rows [list $header]

    set tt_kit [dict get $tt_run kit]
    set ss_kit [dict get $ss_run kit]
    set blanks [lrepeat [llength $axes] ""]
    foreach load [loads $cell] {
        set tt [dict get $tt_kit $load]
        set ss [dict get $ss_kit $load]
        lappend rows [concat [list [dict get $tt cell]] $blanks [list $load] \
            [corner_fields $tt $tt $cell] [corner_fields $ss $ss $cell] [list "" "" ""]]
    }

    # Points in grid order, whichever order the workers printed them
    foreach key [lsort -dictionary [dict keys [dict get $tt_run points]]] {
        set tt [dict get $tt_run points $key]
        set ss [dict get $ss_run points $key]
        set widths {}
        foreach width [split $key /] {
            lappend widths [format %.2f $width]
        }
        set eligible [eligible $tt $ss $tt_kit $ss_kit $cell]
        set refused [dict exists [refused $cell] $key]
        foreach load [loads $cell] {
            lappend rows [concat [list $cell] $widths [list $load] \
                [corner_fields [dict get $tt $load] [dict get $tt_kit $load] $cell] \
                [corner_fields [dict get $ss $load] [dict get $ss_kit $load] $cell] \
                [list $eligible $refused [expr {$key eq $chosen}]]]
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Comparison decks
# ---------------------------------------------------------------------------

proc ::sizing::short_name {cell} {
    regsub {^ag12t_} $cell {} name
    return $name
}

# The chosen widths of a sweep table, as printed there, by axis
proc ::sizing::chosen_of_table {text source cell} {
    package require csv
    set header ""
    set chosen ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [csv::split $line]
        if {$header eq ""} {
            set header $fields
            set columns {}
            foreach axis [axes $cell] {
                set column [lsearch -exact $header ${axis}_um]
                if {$column < 0} {
                    error "$source: no column ${axis}_um"
                }
                lappend columns $column
            }
            set mark [lsearch -exact $header chosen]
            if {$mark < 0} {
                error "$source: no column chosen"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$source:$number: [llength $fields] fields, [llength $header] expected"
        }
        if {[lindex $fields $mark] ne "1"} {
            continue
        }
        set widths {}
        foreach axis [axes $cell] column $columns {
            lappend widths $axis [lindex $fields $column]
        }
        if {$chosen ne "" && $chosen ne $widths} {
            error "$source:$number: a second chosen point"
        }
        set chosen $widths
    }
    if {$header eq ""} {
        error "$source: no header"
    }
    if {$chosen eq ""} {
        error "$source: no chosen point"
    }
    return $chosen
}

# Numeric .param values of a deck, by name
proc ::sizing::deck_params {text} {
    set params {}
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set params $name $value
        }
    }
    return $params
}

# Device widths of one subcircuit, each a number or a {name} of params
proc ::sizing::device_widths {text subckt source params} {
    set lines [joined_lines $text]

    set inside 0
    set widths {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {![string match x* $first]} {
            continue
        }
        if {![regexp {\sw=(\S+)} $line -> value]} {
            error "$source: [lindex $words 0] of $subckt has no w="
        }
        if {[regexp {^\{(\w+)\}$} $value -> name]} {
            if {![dict exists $params $name]} {
                error "$source: [lindex $words 0] of $subckt takes w from $name, which has no value"
            }
            set value [dict get $params $name]
        }
        if {![string is double -strict $value]} {
            error "$source: [lindex $words 0] of $subckt has w=$value"
        }
        dict set widths [string toupper [lindex $words 0]] [format %.4f $value]
    }
    return $widths
}

# The schematic must be drawn at the chosen point of the sweep
proc ::sizing::check_widths {deck deck_source schematic schematic_source cell chosen} {
    set params [dict merge [deck_params $deck] $chosen]
    set swept [device_widths $deck ${cell}_sweep $deck_source $params]
    set drawn [device_widths $schematic $cell $schematic_source {}]
    if {[dict size $drawn] == 0} {
        error "$schematic_source: no devices in $cell"
    }
    set differences {}
    foreach name [lsort [dict keys $drawn]] {
        if {![dict exists $swept $name]} {
            lappend differences "$name missing from the sweep"
        } elseif {[dict get $swept $name] != [dict get $drawn $name]} {
            lappend differences "$name is [dict get $drawn $name] um,\
                [dict get $swept $name] um at the chosen point"
        }
    }
    if {[llength $differences] > 0} {
        error "$schematic_source differs from the chosen point of $deck_source:\
            [join $differences {; }]"
    }
    return [dict size $drawn]
}

proc ::sizing::compare_name {deck_name} {
    regsub {_sizing\.sp$} $deck_name {_compare.sp}
}

# Sweep deck, chosen point and comparison deck of one cell, once the
# schematic is shown to be drawn at the chosen point
proc ::sizing::comparison {root cell} {
    set spec [spec $cell]
    set deck_name [dict get $spec deck]
    set table_name [dict get $spec table]
    set schematic_name cells/$cell/$cell.spice
    set deck [read_text [file join $root $deck_name]]
    set schematic [read_text [file join $root $schematic_name]]
    set chosen [chosen_of_table [read_text [file join $root $table_name]] $table_name $cell]
    check_topology $deck $deck_name $schematic $schematic_name $cell
    check_widths $deck $deck_name $schematic $schematic_name $cell $chosen
    dict create deck $deck deck_name $deck_name table_name $table_name chosen $chosen \
        name [compare_name $deck_name] \
        text [compare_deck $deck $deck_name $cell $chosen $table_name]
}

# The sweep deck with the extracted cell in place of the swept subcircuit,
# and its grid cut to the chosen point
proc ::sizing::compare_deck {deck deck_source cell chosen table_source} {
    set kit [dict get [spec $cell] kit]
    set short [short_name $cell]
    set lines [split $deck \n]

    # Swept subcircuit and the comment block above it
    set start [lsearch -regexp $lines "^\\.subckt\\s+${cell}_sweep\\s"]
    if {$start < 0} {
        error "$deck_source: no subcircuit ${cell}_sweep"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    if {$end < 0} {
        error "$deck_source: subcircuit ${cell}_sweep has no .ends"
    }
    set header [lindex $lines $start]
    set first $start
    while {$first > 0 && [string match {\**} [lindex $lines [expr {$first - 1}]]]} {
        incr first -1
    }
    set body [list \
        "* The netlist that signoff extract writes for the drawn cell stands in the" \
        "* place of the swept subcircuit, so that benches and measures stay those of" \
        "* the sweep." \
        $header \
        "X[string toupper $short] [lrange [regexp -all -inline {\S+} $header] 2 end] $cell" \
        ".ends"]
    set lines [lreplace $lines $first $end {*}$body]

    # Title, banner and include
    if {[lindex $lines 1] ne "* [string repeat - 75]" || [lindex $lines 3] ne [lindex $lines 1]} {
        error "$deck_source: no ruled banner under the title line"
    }
    set name [file tail [compare_name $deck_source]]
    lset lines 0 "$cell as extracted against the extracted $kit"
    lset lines 2 "* $name  extracted $short in the sizing benches"
    set lines [linsert $lines 4 "*" \
        "* Generated by bench/compare.tcl from $deck_source and the chosen point" \
        "* of $table_source. Edit those, never this file."]
    set include [lsearch -exact $lines ".include build/kitref/hdx_cells.spice"]
    if {$include < 0} {
        error "$deck_source: no .include of the extracted kit cells"
    }
    set lines [linsert $lines [expr {$include + 1}] ".include build/extracted/$cell.spice"]

    at_point [join $lines \n] $deck_source $chosen
}

# ---------------------------------------------------------------------------
# Drawn wiring
# ---------------------------------------------------------------------------

# Capacitor lines of the swept subcircuit from an extracted netlist, less
# the ones between two supply or bias nets, which no edge charges
proc ::sizing::wiring_lines {text source cell} {
    set quiet {VGND VNB VPB VPWR}
    set lines {}
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "$source:$number: garbled capacitor: $line"
        }
        lassign $words name first second value
        if {$first in $quiet && $second in $quiet} {
            continue
        }
        incr count
        lappend lines [format "CW%-3d %-5s %-5s {kwire*%sf}" $count \
            [string toupper $first] [string toupper $second] \
            [format %.5g [expr {$value * 1e15}]]]
    }
    if {$count == 0} {
        error "$source: no wiring capacitors of $cell"
    }
    return $lines
}

# The block between '* wiring' and .ends of the swept subcircuit
proc ::sizing::replace_wiring {deck source lines cell} {
    set all [split $deck \n]
    set start [lsearch -regexp $all "^\\.subckt\\s+${cell}_sweep\\s"]
    if {$start < 0} {
        error "$source: no subcircuit ${cell}_sweep"
    }
    set end [lsearch -start $start -regexp $all {^\.ends}]
    set mark [lsearch -start $start -exact $all "* wiring"]
    if {$mark < 0 || $end < 0 || $mark > $end} {
        error "$source: no '* wiring' block in ${cell}_sweep"
    }
    join [lreplace $all [expr {$mark + 1}] [expr {$end - 1}] {*}$lines] \n
}

# ---------------------------------------------------------------------------
# Grid around the chosen point
# ---------------------------------------------------------------------------

# Each chosen width needs its neighbours on the grid, at most step apart,
# below it unless it is the least width that the kit allows
proc ::sizing::grid_gaps {grid chosen {least 0.42} {step 0.05}} {
    set gaps {}
    foreach widths $grid {axis width} $chosen {
        set values [lsort -real $widths]
        set index [lsearch -exact -real $values $width]
        if {$index < 0} {
            lappend gaps "$axis $width is not on the grid"
            continue
        }
        if {$width > $least + 1e-9} {
            if {$index == 0} {
                lappend gaps "$axis $width has no width below it"
            } elseif {$width - [lindex $values [expr {$index - 1}]] > $step + 1e-9} {
                lappend gaps "$axis $width is more than $step um above the next width"
            }
        }
        if {$index == [llength $values] - 1} {
            lappend gaps "$axis $width has no width above it"
        } elseif {[lindex $values [expr {$index + 1}]] - $width > $step + 1e-9} {
            lappend gaps "$axis $width is more than $step um below the next width"
        }
    }
    return $gaps
}

# ---------------------------------------------------------------------------
# Sweeps split across workers
# ---------------------------------------------------------------------------

# Copies of a deck, each with one share of its longest width list, the
# first of equal ones
proc ::sizing::split_deck {deck source cell parts} {
    set grid [grid_of_deck $deck $source $cell]
    set axis ""
    set values {}
    foreach name [axes $cell] widths $grid {
        if {[llength $widths] > 1 && [llength $widths] > [llength $values]} {
            set axis $name
            set values $widths
        }
    }
    if {$axis eq "" || $parts <= 1} {
        return [list $deck]
    }
    set parts [expr {min($parts, [llength $values])}]
    set size [expr {([llength $values] + $parts - 1) / $parts}]
    set decks {}
    for {set first 0} {$first < [llength $values]} {incr first $size} {
        set share [lrange $values $first [expr {$first + $size - 1}]]
        lappend decks [set_widths $deck $source $axis $share]
    }
    return $decks
}

# One output from the outputs of the shares, in order. The kit is measured
# in every share and kept from the first, and the end line stands only if
# every share reached its own.
proc ::sizing::merge_outputs {texts} {
    set lines {}
    set ended 0
    set index 0
    foreach text $texts {
        set seen 0
        foreach line [split $text \n] {
            if {[string trim $line] eq "end"} {
                set seen 1
                continue
            }
            if {$index > 0 && [regexp {^kit\s} $line]} {
                continue
            }
            lappend lines $line
        }
        incr ended $seen
        incr index
    }
    if {$ended == [llength $texts]} {
        lappend lines end
    }
    join $lines \n
}
