# ---------------------------------------------------------------------------
# grid.tcl  grid, frame, rail and pin layer check
# ---------------------------------------------------------------------------

namespace eval gauge::check::grid {

    # Rails in the order they are judged, each with the row edge it is centred on
    variable rails {VGND bottom VPWR top}

    # Port uses judged by pin_layer. A port without a use is passed over,
    # because the kit's .mag files give none even for their rails.
    variable signalUses {signal clock}
}

proc gauge::check::grid::Fail {message} {
    return -code error -errorcode {GAUGE INPUT} $message
}

# ---------------------------------------------------------------------------
# Units of one cell
# ---------------------------------------------------------------------------

proc gauge::check::grid::Units {template key cell} {
    set value [dict get $template $key]
    try {
        return [gauge::units $value [dict get $cell scale]]
    } trap {GAUGE NOTGRID} {} {
        set step [gauge::microns 1 [dict get $cell scale]]
        Fail "[dict get $cell name]: template $key $value um is not a whole number of the cell's $step um units"
    }
}

# Least number of units that is a whole number of grid steps. A grid finer
# than the cell's units gives 1, so every coordinate is on it.
proc gauge::check::grid::GridStep {grid scale} {
    if {[gauge::decimal::compare $grid 0] <= 0} {
        Fail "template grid $grid um is not a positive length"
    }
    try {
        return [gauge::units $grid $scale]
    } trap {GAUGE NOTGRID} {} {
        lassign [gauge::decimal::parse $grid] mantissa places
        lassign $scale numerator denominator
        set top    [expr {$mantissa * 1000 * $denominator}]
        set bottom [expr {10**$places * $numerator}]
        return [expr {$top / [gauge::gcd $top $bottom]}]
    }
}

proc gauge::check::grid::Um {units cell} {
    return [gauge::microns $units [dict get $cell scale]]
}

proc gauge::check::grid::Report {rule cell x y detail} {
    gauge::report::finding grid $rule [list [dict get $cell name]] \
        [Um $x $cell] [Um $y $cell] $detail
}

# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

proc gauge::check::grid::Validate {template cell} {
    gauge::table::require $template {grid height site_width rail_layer rail_width pin_layer}
    gauge::shapes::validate $cell {scale boundary rects labels techfile} {rect layer port use}
    set name [dict get $cell name]

    # A prBoundary that the tech does not know is the only type without layers
    set layers [gauge::shapes::layers [dict get $cell techfile]]
    foreach type [dict keys [dict get $cell rects]] {
        if {![dict exists $layers $type] && $type ne "prBoundary"} {
            Fail "$name: type $type has no layers in [dict get $cell techfile]"
        }
    }
    foreach label [dict get $cell labels] {
        if {[catch {
            lassign [dict get $label rect] x1 y1 x2 y2
            foreach value [list $x1 $y1 $x2 $y2] {
                if {![string is entier -strict $value]} {
                    error "not an integer"
                }
            }
            if {$x1 > $x2 || $y1 > $y2} {
                error "corners out of order"
            }
        } message]} {
            Fail "$name: a label is garbled ($message)"
        }
    }

    # Template lengths in this cell's units
    GridStep [dict get $template grid] [dict get $cell scale]
    foreach key {site_width height} {
        if {[Units $template $key $cell] <= 0} {
            Fail "template $key [dict get $template $key] um is not a positive length"
        }
    }
    HalfBand $template $cell
}

# ---------------------------------------------------------------------------
# Off-grid edges
# ---------------------------------------------------------------------------

proc gauge::check::grid::Offgrid {template cell} {
    set step [GridStep [dict get $template grid] [dict get $cell scale]]

    # Shapes by group, boundary first
    set groups [list boundary [list [dict get $cell boundary]]]
    dict for {type rects} [dict get $cell rects] {
        lappend groups $type $rects
    }
    set labelled [dict create]
    foreach label [dict get $cell labels] {
        dict lappend labelled "[dict get $label layer] label" [dict get $label rect]
    }
    lappend groups {*}$labelled

    # Each edge with the corner it starts from
    foreach {group rects} $groups {
        set count 0
        set first ""
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set edges [list x $x1 $x1 $y1  y $y1 $x1 $y1]
            if {$x2 != $x1} {
                lappend edges x $x2 $x2 $y1
            }
            if {$y2 != $y1} {
                lappend edges y $y2 $x1 $y2
            }
            foreach {axis value x y} $edges {
                if {$value % $step == 0} {
                    continue
                }
                incr count
                if {$first eq ""} {
                    set first [list $axis $value $x $y]
                }
            }
        }
        if {$count == 0} {
            continue
        }
        lassign $first axis value x y
        set tally [expr {$count == 1 ? "the only such edge" : "the first of $count such edges"}]
        Report offgrid $cell $x $y "$group edge $axis = [Um $value $cell] is off the\
            [dict get $template grid] um grid, $tally on $group (one finding for each group)"
    }
}

# ---------------------------------------------------------------------------
# Boundary
# ---------------------------------------------------------------------------

proc gauge::check::grid::Frame {template cell} {
    lassign [dict get $cell boundary] x1 y1 x2 y2
    set site   [Units $template site_width $cell]
    set height [Units $template height $cell]

    set width [expr {$x2 - $x1}]
    if {$width % $site != 0} {
        set sites [expr {$width / $site}]
        set over  [expr {$width % $site}]
        Report width $cell $x2 $y1 "boundary width [Um $width $cell] um is $sites sites of\
            [dict get $template site_width] um and [Um $over $cell] um over"
    }

    if {$y2 - $y1 != $height} {
        Report height $cell $x1 $y2 "boundary height [Um [expr {$y2 - $y1}] $cell] um is not the\
            template's [dict get $template height] um"
    }

    if {$x1 != 0 || $y1 != 0} {
        Report origin $cell $x1 $y1 "boundary lower-left corner is at\
            ([Um $x1 $cell], [Um $y1 $cell]) um, not at the origin"
    }
}

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

# Every Magic type that carries the layer, contacts included
proc gauge::check::grid::Carriers {cell layer} {
    set layers [gauge::shapes::layers [dict get $cell techfile]]
    set rects {}
    dict for {type list} [dict get $cell rects] {
        if {[dict exists $layers $type] && $layer in [dict get $layers $type]} {
            lappend rects {*}$list
        }
    }
    return [gauge::rects::merge $rects]
}

# Spans in y of the layer over the one-unit column right of x
proc gauge::check::grid::Column {rects x} {
    set spans {}
    foreach rect [lsort -integer -index 1 $rects] {
        lassign $rect x1 y1 x2 y2
        if {$x1 > $x || $x2 < $x + 1} {
            continue
        }
        if {[llength $spans] && $y1 <= [lindex $spans end 1]} {
            lset spans end 1 [expr {max($y2, [lindex $spans end 1])}]
        } else {
            lappend spans [list $y1 $y2]
        }
    }
    return $spans
}

# Returns every fault of one rail as {offset x y text}, offset in units
proc gauge::check::grid::RailFaults {cell layer metal width bottom top} {
    set faults {}

    # Band coverage
    foreach gap [gauge::rects::subtract [list [list 0 $bottom $width $top]] $metal] {
        lassign $gap x1 y1 x2 y2
        lappend faults [list [expr {min($x2 - $x1, $y2 - $y1)}] $x1 $y1 \
            "$layer leaves [Um [expr {$x2 - $x1}] $cell] x [Um [expr {$y2 - $y1}] $cell] um\
            of the band uncovered"]
    }

    # Past the sides
    set left  {0 0 0}
    set right {0 0 0}
    foreach rect $metal {
        lassign $rect x1 y1 x2 y2
        if {$y2 <= $bottom || $y1 >= $top} {
            continue
        }
        set y [expr {max($y1, $bottom)}]
        if {-$x1 > [lindex $left 0]} {
            set left [list [expr {-$x1}] $x1 $y]
        }
        if {$x2 - $width > [lindex $right 0]} {
            set right [list [expr {$x2 - $width}] $x2 $y]
        }
    }
    foreach {past side} [list $left 0 $right $width] {
        lassign $past offset x y
        if {$offset > 0} {
            lappend faults [list $offset $x $y \
                "$layer runs [Um $offset $cell] um past x = [Um $side $cell]"]
        }
    }

    # Extent at each end, over the spans that meet the band
    foreach {side column} [list 0 0 $width [expr {$width - 1}]] {
        set low  ""
        set high ""
        foreach span [Column $metal $column] {
            lassign $span y1 y2
            if {$y2 < $bottom || $y1 > $top} {
                continue
            }
            if {$low eq "" || $y1 < $low} {
                set low $y1
            }
            if {$high eq "" || $y2 > $high} {
                set high $y2
            }
        }
        if {$low eq ""} {
            continue
        }
        foreach {end expected} [list $low $bottom $high $top] {
            if {$end != $expected} {
                lappend faults [list [expr {abs($end - $expected)}] $side $end \
                    "at x = [Um $side $cell] $layer ends at y = [Um $end $cell]\
                    instead of [Um $expected $cell]"]
            }
        }
    }

    return $faults
}

proc gauge::check::grid::HalfBand {template cell} {
    set band [Units $template rail_width $cell]
    if {$band % 2 != 0} {
        Fail "[dict get $cell name]: template rail_width [dict get $template rail_width] um is an odd\
            number of the cell's units, so the rail band has no edge on its grid"
    }
    return [expr {$band / 2}]
}

proc gauge::check::grid::Rails {template cell} {
    variable rails

    set layer [dict get $template rail_layer]
    set half  [HalfBand $template $cell]

    lassign [dict get $cell boundary] x1 y1 x2 y2
    set width  [expr {$x2 - $x1}]
    set centre [dict create bottom 0 top [Units $template height $cell]]
    set metal  [Carriers $cell $layer]

    foreach {rail edge} $rails {
        set y [dict get $centre $edge]
        set faults [RailFaults $cell $layer $metal $width [expr {$y - $half}] [expr {$y + $half}]]
        if {![llength $faults]} {
            continue
        }

        # Ties go to the first fault found
        set worst [lindex $faults 0]
        foreach fault $faults {
            if {[lindex $fault 0] > [lindex $worst 0]} {
                set worst $fault
            }
        }
        lassign $worst offset x y text
        set count [llength $faults]
        set summary [expr {$count == 1 ? "the only fault" : "the largest of $count faults"}]
        Report rail $cell $x $y "$rail rail ($layer [dict get $template rail_width] um wide\
            on y = [Um [dict get $centre $edge] $cell]): $text, $summary"
    }
}

# ---------------------------------------------------------------------------
# Pin layer
# ---------------------------------------------------------------------------

# A port drawn with several labels gives one finding, at its first label off the layer
proc gauge::check::grid::PinLayer {template cell} {
    variable signalUses
    set pinLayer [dict get $template pin_layer]

    set offending [dict create]
    foreach label [dict get $cell labels] {
        if {[dict get $label port] eq "" || [dict get $label use] ni $signalUses} {
            continue
        }
        if {[dict get $label layer] ne $pinLayer} {
            dict lappend offending [dict get $label text] $label
        }
    }

    dict for {port labels} $offending {
        set first [lindex $labels 0]
        set count [llength $labels]
        lassign [dict get $first rect] x y
        set tally [expr {$count == 1 ? "" : ", the first of $count such labels"}]
        Report pin_layer $cell $x $y "[dict get $first use] port $port is labelled on\
            [dict get $first layer], not on $pinLayer$tally"
    }
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc gauge::check::grid::run {context} {
    foreach key {template cells} {
        if {![dict exists $context $key]} {
            Fail "context has no $key"
        }
    }
    set template [dict get $context template]

    # Every input is judged readable before the first finding
    foreach cell [dict get $context cells] {
        Validate $template $cell
    }

    foreach cell [dict get $context cells] {
        Offgrid  $template $cell
        Frame    $template $cell
        Rails    $template $cell
        PinLayer $template $cell
    }
    return
}
