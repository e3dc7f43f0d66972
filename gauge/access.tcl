# ---------------------------------------------------------------------------
# access.tcl  via access to each signal pin on the tracks
# ---------------------------------------------------------------------------

namespace eval gauge::check::access {

    # Port uses judged, as in the grid check
    variable signalUses {signal clock}

    # Layer of the via pads and of the horizontal tracks
    variable padLayer metal1

    # Fill and obstruction types on this plane count as pad metal as well
    variable padPlane metal1

    variable columns {cell pin usable crossings}

    # Crossings named in a finding, and fragile pins named in the summary,
    # before the rest are counted
    variable named   3
    variable listed 10
}

proc gauge::check::access::Fail {message} {
    return -code error -errorcode {GAUGE INPUT} $message
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

# Coordinates are doubled inside the check, so that a via of an odd number of
# units still has its edges on whole numbers around a track.
proc gauge::check::access::Units {template key cell {value ""}} {
    if {$value eq ""} {
        set value [dict get $template $key]
    }
    try {
        return [expr {2 * [gauge::units $value [dict get $cell scale]]}]
    } trap {GAUGE NOTGRID} {} {
        Fail "[dict get $cell name]: template $key $value um is not a whole number of the\
            cell's [gauge::microns 1 [dict get $cell scale]] um units"
    } trap {GAUGE INPUT} {} {
        Fail "template $key \"$value\" is not a length in um"
    }
}

proc gauge::check::access::Um {doubled cell} {
    lassign [dict get $cell scale] numerator denominator
    return [gauge::microns $doubled [list $numerator [expr {2 * $denominator}]]]
}

proc gauge::check::access::Box {rect cell} {
    return [join [lmap value $rect {Um $value $cell}]]
}

proc gauge::check::access::Point {point cell} {
    lassign $point x y
    return "([Um $x $cell], [Um $y $cell])"
}

proc gauge::check::access::Double {rects} {
    return [lmap rect $rects {lmap value $rect {expr {2 * $value}}}]
}

# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

proc gauge::check::access::Validate {template cell} {
    variable padLayer

    gauge::table::require $template {
        pin_layer access_x access_y via_size via_li_enclosure via_m1_enclosure m1_spacing
    }
    gauge::shapes::validate $cell {scale boundary rects labels techfile path}

    # A pin is reached through a contact from its layer to the pads
    set pinLayer [dict get $template pin_layer]
    set joined 0
    dict for {type layers} [gauge::shapes::layers [dict get $cell techfile]] {
        if {[lsort $layers] eq [lsort [list $pinLayer $padLayer]]} {
            set joined 1
            break
        }
    }
    if {!$joined} {
        Fail "template pin_layer $pinLayer has no contact to $padLayer in [dict get $cell techfile]"
    }
}

# Template limits in the cell's doubled units
proc gauge::check::access::Limits {template cell} {
    set limits [dict create]
    foreach key {access_x access_y} {
        set value [dict get $template $key]
        if {[catch {llength $value} count] || $count != 2} {
            Fail "template $key \"$value\" is not an offset and a pitch"
        }
        lassign $value offset pitch
        set offset [Units $template "$key offset" $cell $offset]
        set pitch  [Units $template "$key pitch" $cell $pitch]
        if {$pitch <= 0} {
            Fail "template $key pitch [lindex $value 1] um is not a positive length"
        }
        dict set limits $key [list $offset $pitch]
    }

    set enclosure [dict get $template via_m1_enclosure]
    if {[catch {llength $enclosure} count] || $count != 2} {
        Fail "template via_m1_enclosure \"$enclosure\" is not two lengths"
    }
    lassign $enclosure short long
    set short [Units $template via_m1_enclosure $cell $short]
    set long  [Units $template via_m1_enclosure $cell $long]
    dict set limits pads [list [list $short $long] [list $long $short]]

    dict set limits size     [Units $template via_size $cell]
    dict set limits liMargin [Units $template via_li_enclosure $cell]
    dict set limits spacing  [Units $template m1_spacing $cell]
    if {[dict get $limits size] <= 0} {
        Fail "template via_size [dict get $template via_size] um is not a positive length"
    }
    foreach key {liMargin spacing} {
        if {[dict get $limits $key] < 0} {
            Fail "[dict get $cell name]: a template enclosure or spacing is negative"
        }
    }
    if {$short < 0 || $long < 0} {
        Fail "template via_m1_enclosure \"$enclosure\" holds a negative length"
    }
    return $limits
}

# ---------------------------------------------------------------------------
# Pins and metal
# ---------------------------------------------------------------------------

# Signal ports on the pin layer, each with its labels and pieces, in the
# order of their first label
proc gauge::check::access::Pins {cell nets pinLayer} {
    variable signalUses

    set pins [dict create]
    foreach label [dict get $cell labels] found [dict get $nets labels] {
        if {[dict get $label port] eq "" || [dict get $label use] ni $signalUses
                || [dict get $label layer] ne $pinLayer} {
            continue
        }
        set name [dict get $label text]
        if {![dict exists $pins $name]} {
            dict set pins $name [dict create use [dict get $label use] labels {} pieces {}]
        }
        dict set pins $name labels [linsert [dict get $pins $name labels] end $label]
        dict set pins $name pieces [lsort -integer -unique [concat [dict get $pins $name pieces] $found]]
    }
    return $pins
}

proc gauge::check::access::Layer {pieces indices layer} {
    set rects {}
    foreach index $indices {
        set piece [lindex $pieces $index]
        if {[dict exists $piece $layer]} {
            lappend rects {*}[dict get $piece $layer]
        }
    }
    return [gauge::rects::merge $rects]
}

# Every shape on the pad layer, nets and fill alike
proc gauge::check::access::PadMetal {cell} {
    variable padLayer
    variable padPlane

    set tech   [gauge::shapes::technology [dict get $cell techfile]]
    set layers [dict get $tech layers]
    set planes [dict get $tech planes]
    set rects {}
    dict for {type list} [dict get $cell rects] {
        set carries [expr {[dict exists $layers $type] && $padLayer in [dict get $layers $type]}]
        set onPlane [expr {[dict exists $planes $type] && [dict get $planes $type] eq $padPlane}]
        if {$carries || $onPlane} {
            lappend rects {*}$list
        }
    }
    return [gauge::rects::merge $rects]
}

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

# Track positions from low to high, both inclusive. The first index is a
# ceiling, taken as the negated floor because Tcl rounds quotients down.
proc gauge::check::access::Tracks {low high origin offset pitch} {
    set first [expr {-((-($low - $origin - $offset)) / $pitch)}]
    set positions {}
    for {set k $first} {$origin + $offset + $k * $pitch <= $high} {incr k} {
        lappend positions [expr {$origin + $offset + $k * $pitch}]
    }
    return $positions
}

# Crossings on the pin's shapes, bottom to top, then left to right
proc gauge::check::access::Crossings {li origin limits} {
    if {![llength $li]} {
        return {}
    }
    lassign [gauge::rects::bbox $li] x1 y1 x2 y2
    lassign $origin ox oy
    lassign [dict get $limits access_x] xOffset xPitch
    lassign [dict get $limits access_y] yOffset yPitch

    set crossings {}
    foreach y [Tracks $y1 $y2 $oy $yOffset $yPitch] {
        foreach x [Tracks $x1 $x2 $ox $xOffset $xPitch] {
            foreach rect $li {
                lassign $rect rx1 ry1 rx2 ry2
                if {$x >= $rx1 && $x <= $rx2 && $y >= $ry1 && $y <= $ry2} {
                    lappend crossings [list $x $y]
                    break
                }
            }
        }
    }
    return $crossings
}

proc gauge::check::access::Grow {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc gauge::check::access::Overlap {rectA rectB} {
    lassign $rectA ax1 ay1 ax2 ay2
    lassign $rectB bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# Returns {} for a usable crossing, else li, or metal with the lowest, then
# leftmost, metal in the way of the first pad. Spacing is judged on the pad grown square,
# which is stricter than a Euclidean rule at the corners.
proc gauge::check::access::Judge {crossing li blockers limits} {
    lassign $crossing x y
    set half [expr {[dict get $limits size] / 2}]
    set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]

    set margin [dict get $limits liMargin]
    if {![gauge::rects::contains $li [list [Grow $cut $margin $margin]]]} {
        return li
    }

    set spacing [dict get $limits spacing]
    set first ""
    foreach pad [dict get $limits pads] {
        lassign $pad dx dy
        set halo [Grow [Grow $cut $dx $dy] $spacing $spacing]
        set near {}
        foreach rect $blockers {
            if {[Overlap $halo $rect]} {
                lappend near $rect
            }
        }
        if {![llength $near]} {
            return {}
        }
        if {$first eq ""} {
            set first [lindex [lsort -integer -index 1 [lsort -integer -index 0 $near]] 0]
        }
    }
    return [list metal $first]
}

# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------

proc gauge::check::access::Cell {template cell channel} {
    variable padLayer
    variable named

    set name     [dict get $cell name]
    set pinLayer [dict get $template pin_layer]
    set limits   [Limits $template $cell]
    set nets     [gauge::shapes::nets $cell]
    set pieces   [dict get $nets pieces]
    set metal    [Double [PadMetal $cell]]
    lassign [Double [list [dict get $cell boundary]]] boundary
    set origin   [lrange $boundary 0 1]

    set counts {}
    dict for {pin entry} [Pins $cell $nets $pinLayer] {
        set use    [dict get $entry use]
        set first  [lindex [dict get $entry labels] 0]
        lassign [dict get $first rect] labelX labelY
        set where  [lmap value [list $labelX $labelY] {gauge::microns $value [dict get $cell scale]}]
        set li     [Double [Layer $pieces [dict get $entry pieces] $pinLayer]]
        set own    [Double [Layer $pieces [dict get $entry pieces] $padLayer]]
        set others [gauge::rects::subtract $metal $own]

        set crossings [Crossings $li $origin $limits]
        set usable {}
        set blocked {}
        foreach crossing $crossings {
            set reason [Judge $crossing $li $others $limits]
            if {$reason eq ""} {
                lappend usable $crossing
            } else {
                lappend blocked $crossing $reason
            }
        }

        set points [lmap point $usable {
            lassign $point x y
            string cat [Um $x $cell] : [Um $y $cell]
        }]
        puts $channel [join [list $name $pin [llength $usable] [join $points]] \t]
        lappend counts [list [llength $usable] $name $pin [lindex $points 0]]

        if {[llength $usable]} {
            continue
        }

        # No usable crossing
        set subject "$use port $pin"
        if {![llength $li]} {
            set detail "$subject is labelled on $pinLayer over no $pinLayer shape"
        } elseif {![llength $crossings]} {
            set detail "$subject has no crossing of the access tracks (x = [join [dict get $template access_x] { + k * }],\
                y = [join [dict get $template access_y] { + k * }] um) on its $pinLayer"
        } else {
            set reasons {}
            foreach {crossing reason} [lrange $blocked 0 [expr {2 * $named - 1}]] {
                if {[lindex $reason 0] eq "li"} {
                    lappend reasons "at [Point $crossing $cell] um the [dict get $template via_size] um via\
                        does not lie on $pinLayer with [dict get $template via_li_enclosure] um enclosure"
                } else {
                    lappend reasons "at [Point $crossing $cell] um both $padLayer pads come within\
                        [dict get $template m1_spacing] um of other $padLayer ([Box [lindex $reason 1] $cell] um)"
                }
            }
            set count [llength $crossings]
            set more [expr {$count > $named ? ", and [expr {$count - $named}] more" : ""}]
            set tally [expr {$count == 1 ? "the one on its $pinLayer is" : "all $count on its $pinLayer are"}]
            set detail "$subject has no usable crossing, $tally blocked: [join $reasons {, }]$more"
        }
        gauge::report::finding access no_access [list $name] {*}$where $detail
    }
    return $counts
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc gauge::check::access::Count {count noun} {
    return [expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}]
}

proc gauge::check::access::Folder {} {
    set table $::gauge::report::table
    if {$table eq ""} {
        Fail "the report is not open, so access.tsv has no run folder"
    }
    return [file dirname $table]
}

proc gauge::check::access::run {context} {
    variable columns
    variable listed

    foreach key {template cells} {
        if {![dict exists $context $key]} {
            Fail "access check: the run context has no $key"
        }
    }
    set template [dict get $context template]
    set cells    [dict get $context cells]

    # Every input is judged readable before the first finding
    foreach cell $cells {
        Validate $template $cell
        Limits $template $cell
    }

    set path [file join [Folder] access.tsv]
    if {[catch {open $path w} channel]} {
        Fail "$path can't be written: $channel"
    }
    set counts {}
    try {
        puts $channel [join $columns \t]
        foreach cell $cells {
            lappend counts {*}[Cell $template $cell $channel]
        }
    } finally {
        close $channel
    }

    # Summary, the same whatever the order of cells and labels
    set counts [lsort -index 2 -dictionary $counts]
    set counts [lsort -index 1 -dictionary $counts]
    set counts [lsort -index 0 -integer $counts]
    if {![llength $counts]} {
        gauge::report::note "access: no signal pin on [dict get $template pin_layer] in [Count [llength $cells] cell]"
        return
    }
    lassign [lindex $counts 0] fewest cell pin
    set most [lindex $counts end 0]
    gauge::report::note "access: [Count [llength $counts] {signal pin}] in [Count [llength $cells] cell],\
        fewest usable crossings $fewest ($cell $pin), most $most, each pin's crossings in access.tsv"
    set fragile {}
    foreach entry $counts {
        lassign $entry count cell pin point
        if {$count == 1} {
            lappend fragile "$cell $pin at $point"
        }
    }
    if {[llength $fragile]} {
        set more [expr {[llength $fragile] > $listed ? ", and [expr {[llength $fragile] - $listed}] more" : ""}]
        gauge::report::note "access: fragile, a single usable crossing: [join [lrange $fragile 0 $listed-1] {, }]$more"
    }
    return
}
