# ---------------------------------------------------------------------------
# lef.tcl  compares each cell's LEF macro with its layout
# ---------------------------------------------------------------------------

namespace eval gauge::check::lef {

    # LEF layer and Magic layer
    variable routing {li1 locali met1 metal1 met2 metal2}
    variable wells   {nwell nwell pwell pwell}

    # Cut layers inside a PORT or OBS are passed over
    variable cuts {mcon via via2 via3 via4}

    # Tap diffusions join a well to the net of their contact
    variable taps {nwell {nsubdiff mvnsubdiff} pwell {psubdiff mvpsubdiff}}

    # Magic port class, and the DIRECTION values it allows
    variable directions {
        input         {INPUT}
        output        {OUTPUT}
        tristate      {{OUTPUT TRISTATE}}
        bidirectional {INOUT}
        inout         {INOUT}
        feedthrough   {FEEDTHRU}
        feedthru      {FEEDTHRU}
        default       {{}}
        {}            {{}}
    }

    # Magic port use, and the USE values it allows
    variable uses {
        signal  {SIGNAL}
        digital {SIGNAL}
        analog  {ANALOG}
        clock   {CLOCK}
        power   {POWER}
        ground  {GROUND}
        default {{} SIGNAL}
        {}      {{} SIGNAL}
    }
}

proc gauge::check::lef::Fail {message} {
    return -code error -errorcode {GAUGE INPUT} $message
}

# ---------------------------------------------------------------------------
# Units and reports
# ---------------------------------------------------------------------------

proc gauge::check::lef::Um {units cell} {
    return [gauge::microns $units [dict get $cell scale]]
}

proc gauge::check::lef::Box {rect cell} {
    return [join [lmap value $rect {Um $value $cell}]]
}

# A LEF decimal string written the way gauge::microns writes one
proc gauge::check::lef::Plain {decimal} {
    lassign [gauge::decimal::parse $decimal] mantissa places
    set sign [expr {$mantissa < 0 ? "-" : ""}]
    set digits [expr {abs($mantissa)}]
    while {[string length $digits] <= $places} {
        set digits 0$digits
    }
    set whole $digits
    set fraction ""
    if {$places > 0} {
        set whole [string range $digits 0 end-$places]
        set fraction [string trimright [string range $digits end-[expr {$places - 1}] end] 0]
    }
    if {$fraction ne ""} {
        set fraction .$fraction
    }
    if {$whole eq "0" && $fraction eq ""} {
        set sign ""
    }
    return $sign$whole$fraction
}

proc gauge::check::lef::Report {rule cell x y detail} {
    gauge::report::finding lef $rule [list [dict get $cell name]] [Um $x $cell] [Um $y $cell] $detail
}

# Location given as LEF decimals, for shapes that do not convert to units
proc gauge::check::lef::ReportAt {rule cell x y detail} {
    gauge::report::finding lef $rule [list [dict get $cell name]] [Plain $x] [Plain $y] $detail
}

proc gauge::check::lef::Nonzero {decimal} {
    return [expr {[gauge::decimal::compare $decimal 0] != 0}]
}

# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

proc gauge::check::lef::ValidateMacro {name macro} {
    foreach key {foreign origin size site pins obs} {
        if {![dict exists $macro $key]} {
            Fail "MACRO $name has no $key entry"
        }
    }
    dict for {pin record} [dict get $macro pins] {
        foreach key {direction use ports} {
            if {![dict exists $record $key]} {
                Fail "PIN $pin of MACRO $name has no $key entry"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# FOREIGN statements
# ---------------------------------------------------------------------------

# Every FOREIGN statement of the macro, as name, x, y and orientation
proc gauge::check::lef::Foreigns {name macro} {
    if {![dict exists $macro foreigns]} {
        Fail "MACRO $name has no FOREIGN list from the LEF reader"
    }
    return [dict get $macro foreigns]
}

# ---------------------------------------------------------------------------
# Frame: SIZE, ORIGIN, SITE and FOREIGN
# ---------------------------------------------------------------------------

proc gauge::check::lef::Frame {cell macro site} {
    set name  [dict get $cell name]
    set scale [dict get $cell scale]
    lassign [dict get $cell boundary] x1 y1 x2 y2

    # Size
    set size [dict get $macro size]
    if {[llength $size] != 2} {
        Report size $cell $x2 $y2 "MACRO $name has no SIZE"
    } else {
        lassign $size width height
        try {
            set sizeUnits [list [gauge::units $width $scale] [gauge::units $height $scale]]
            set boundaryUnits [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
            if {$sizeUnits ne $boundaryUnits} {
                Report size $cell $x2 $y2 "SIZE $width BY $height differs from the boundary,\
                    [Um [lindex $boundaryUnits 0] $cell] by [Um [lindex $boundaryUnits 1] $cell] um"
            }
        } trap {GAUGE NOTGRID} {} {
            Report size $cell $x2 $y2 "SIZE $width BY $height is not a whole number of the cell's\
                [Um 1 $cell] um units"
        }
    }

    # Shapes are judged in the cell's frame as written, so a non-zero ORIGIN
    # is reported and not applied
    set origin [dict get $macro origin]
    if {[llength $origin] == 2 && ([Nonzero [lindex $origin 0]] || [Nonzero [lindex $origin 1]])} {
        Report size $cell $x1 $y1 "ORIGIN [join $origin] is not 0 0"
    }

    # Site
    set macroSite [dict get $macro site]
    if {$macroSite eq ""} {
        Report site $cell $x1 $y1 "MACRO $name has no SITE, the template's is $site"
    } elseif {$macroSite ne $site} {
        Report site $cell $x1 $y1 "SITE $macroSite differs from the template's $site"
    }

    # Foreign
    set foreigns [Foreigns $name $macro]
    if {![llength $foreigns]} {
        Report foreign $cell $x1 $y1 "MACRO $name has no FOREIGN"
    }
    foreach entry $foreigns {
        lassign $entry foreign x y orient
        if {$foreign ne $name} {
            Report foreign $cell $x1 $y1 "FOREIGN names $foreign, not $name"
        }
        if {[Nonzero $x] || [Nonzero $y]} {
            Report foreign $cell $x1 $y1 "FOREIGN $foreign has the offset $x $y, not 0 0"
        }
        if {$orient ni {"" N}} {
            Report foreign $cell $x1 $y1 "FOREIGN $foreign has the orientation $orient, not N"
        }
    }
}

# ---------------------------------------------------------------------------
# Shapes of a PORT or OBS in cell units
# ---------------------------------------------------------------------------

# Rectilinear polygon to rects by the even-odd rule; errors on a slanted edge
proc gauge::check::lef::PolygonRects {points} {
    set count [expr {[llength $points] / 2}]
    set edges {}
    set levels {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {$xa != $xb && $ya != $yb} {
            return -code error -errorcode {GAUGE SLANTED} "slanted edge"
        }
        if {$ya != $yb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend levels $ya
    }
    set levels [lsort -integer -unique $levels]

    set rects {}
    foreach bottom [lrange $levels 0 end-1] top [lrange $levels 1 end] {
        set crossings {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low <= $bottom && $high >= $top} {
                lappend crossings $x
            }
        }
        foreach {left right} [lsort -integer $crossings] {
            if {$left < $right} {
                lappend rects [list $left $bottom $right $top]
            }
        }
    }
    return [gauge::rects::merge $rects]
}

# Units below and above a micron value that is off the cell's units
proc gauge::check::lef::Bracket {um scale} {
    lassign $scale numerator denominator
    lassign [gauge::decimal::parse $um] mantissa places
    set top    [expr {$mantissa * 1000 * $denominator}]
    set bottom [expr {10**$places * $numerator}]
    return [list [expr {$top / $bottom}] [expr {-(-$top / $bottom)}]]
}

# Returns {lefLayer magicLayer rect judged} for every shape in the map.
# Shapes that cannot be judged (a layer outside the map, a coordinate off
# the cell's units, no area, a slanted edge) are reported under the given
# rule. An off-unit RECT is still returned, rounded outwards and not to be
# judged, so that the metal it covers does not turn up again as obs_missing.
proc gauge::check::lef::Shapes {cell geometry map rule what} {
    variable cuts
    set step [Um 1 $cell]
    set scale [dict get $cell scale]
    set shapes {}

    # Rects and polygons alike, as point lists
    set entries {}
    dict for {layer rects} $geometry {
        if {$layer eq "polygons"} {
            continue
        }
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend entries $layer RECT [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2] $rect
        }
    }
    if {[dict exists $geometry polygons]} {
        dict for {layer polygons} [dict get $geometry polygons] {
            foreach points $polygons {
                lappend entries $layer POLYGON $points $points
            }
        }
    }

    set unjudged {}
    foreach {layer kind points written} $entries {
        if {$layer in $cuts} {
            continue
        }
        lassign $points x y
        if {![dict exists $map $layer]} {
            if {$layer ni $unjudged} {
                lappend unjudged $layer
                ReportAt $rule $cell $x $y "$what has shapes on LAYER $layer, which the lef check does not judge"
            }
            continue
        }
        set magic [dict get $map $layer]

        try {
            set converted [lmap value $points {gauge::units $value $scale}]
        } trap {GAUGE NOTGRID} {} {
            ReportAt $rule $cell $x $y "$what $kind [join $written] on $layer is not a whole number of\
                the cell's $step um units"
            if {$kind eq "RECT"} {
                lassign $written x1 y1 x2 y2
                set rounded [list [lindex [Bracket $x1 $scale] 0] [lindex [Bracket $y1 $scale] 0] \
                    [lindex [Bracket $x2 $scale] 1] [lindex [Bracket $y2 $scale] 1]]
                lappend shapes [list $layer $magic $rounded 0]
            }
            continue
        }

        try {
            set rects [PolygonRects $converted]
        } trap {GAUGE SLANTED} {} {
            ReportAt $rule $cell $x $y "$what POLYGON [join $written] on $layer has a slanted edge"
            continue
        }
        if {![llength $rects]} {
            ReportAt $rule $cell $x $y "$what $kind [join $written] on $layer has no area"
            continue
        }
        foreach rect $rects {
            lappend shapes [list $layer $magic $rect 1]
        }
    }
    return $shapes
}

# ---------------------------------------------------------------------------
# Connection
# ---------------------------------------------------------------------------

proc gauge::check::lef::Root {parentName node} {
    upvar 1 $parentName parent
    while {[lindex $parent $node] != $node} {
        set node [lindex $parent $node]
    }
    return $node
}

# Rects of the set that share area with the rect
proc gauge::check::lef::Overlapping {rect rects} {
    lassign $rect x1 y1 x2 y2
    set found {}
    foreach other $rects {
        lassign $other ox1 oy1 ox2 oy2
        if {min($x2, $ox2) > max($x1, $ox1) && min($y2, $oy2) > max($y1, $oy1)} {
            lappend found $other
        }
    }
    return $found
}

proc gauge::check::lef::TypeLayers {layers type} {
    if {[dict exists $layers $type]} {
        return [dict get $layers $type]
    }
    return {}
}

# Rects of every type that lies on the Magic layer, contacts included
proc gauge::check::lef::Metal {cell layers layer} {
    set rects {}
    dict for {type list} [dict get $cell rects] {
        if {$layer in [TypeLayers $layers $type]} {
            lappend rects {*}$list
        }
    }
    return [gauge::rects::merge $rects]
}

# Nodes are the pieces of gauge::shapes::nets and the connected groups of
# each well. A well group joins a piece through a tap diffusion inside it,
# as Magic's connect section does, so a tap cell's rail net holds its well.
# Returns nodes (layer -> rects), the net root of each node, and the roots
# that each label names.
proc gauge::check::lef::Connect {cell layers} {
    variable wells
    variable taps

    set nodes  [dict get [gauge::shapes::nets $cell] pieces]
    set pieces [llength $nodes]

    # Well groups
    foreach well [dict values $wells] {
        foreach group [gauge::rects::connected [Metal $cell $layers $well]] {
            lappend nodes [dict create $well [gauge::rects::merge $group]]
        }
    }

    set parent {}
    for {set node 0} {$node < [llength $nodes]} {incr node} {
        lappend parent $node
    }

    # Wells to pieces through taps
    for {set node $pieces} {$node < [llength $nodes]} {incr node} {
        set well [lindex [dict keys [lindex $nodes $node]] 0]
        set group [dict get [lindex $nodes $node] $well]
        for {set piece 0} {$piece < $pieces} {incr piece} {
            foreach tap [dict get $taps $well] {
                if {![dict exists [lindex $nodes $piece] $tap]} {
                    continue
                }
                foreach rect [dict get [lindex $nodes $piece] $tap] {
                    if {[llength [Overlapping $rect $group]]} {
                        set rootA [Root parent $node]
                        set rootB [Root parent $piece]
                        lset parent [expr {max($rootA, $rootB)}] [expr {min($rootA, $rootB)}]
                        break
                    }
                }
            }
        }
    }

    # Nodes under each label, found here rather than taken from the nets
    # result so that wells and pieces are named the same way
    set named {}
    foreach label [dict get $cell labels] {
        set onLayers [TypeLayers $layers [dict get $label layer]]
        set found {}
        set node 0
        foreach shapes $nodes {
            foreach layer $onLayers {
                if {[dict exists $shapes $layer]
                        && [gauge::shapes::under [dict get $label rect] [dict get $shapes $layer]]} {
                    lappend found [Root parent $node]
                    break
                }
            }
            incr node
        }
        lappend named [lsort -integer -unique $found]
    }

    set roots {}
    for {set node 0} {$node < [llength $nodes]} {incr node} {
        lappend roots [Root parent $node]
    }
    return [dict create nodes $nodes roots $roots labels $named]
}

# Rects on the Magic layer of every net that the roots name
proc gauge::check::lef::NetLayer {connection roots layer} {
    set rects {}
    foreach node [dict get $connection nodes] root [dict get $connection roots] {
        if {$root in $roots && [dict exists $node $layer]} {
            lappend rects {*}[dict get $node $layer]
        }
    }
    return [gauge::rects::merge $rects]
}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

# Judges the PINs and returns the shapes of all of them as Magic layer ->
# rects, for the OBS rules
proc gauge::check::lef::Pins {cell macro layers} {
    variable routing
    variable wells
    variable directions
    variable uses

    set labels [dict get $cell labels]
    set pins   [dict get $macro pins]
    lassign [dict get $cell boundary] bx1 by1

    # Port labels by name
    set ports [dict create]
    set index 0
    foreach label $labels {
        if {[dict get $label port] ne ""} {
            dict lappend ports [dict get $label text] $index
        }
        incr index
    }

    # Ports without a PIN
    dict for {port members} $ports {
        if {![dict exists $pins $port]} {
            lassign [dict get [lindex $labels [lindex $members 0]] rect] x y
            Report pin_missing $cell $x $y "port $port has no PIN"
        }
    }

    # Direction and use
    dict for {port members} $ports {
        if {![dict exists $pins $port]} {
            continue
        }
        set first [lindex $labels [lindex $members 0]]
        lassign [dict get $first rect] x y
        set class [dict get $first class]
        set use   [dict get $first use]
        foreach member [lrange $members 1 end] {
            set other [lindex $labels $member]
            if {[dict get $other class] ne $class || [dict get $other use] ne $use} {
                lassign [dict get $other rect] ox oy
                Report pin_use $cell $ox $oy "labels of port $port disagree, $class $use against\
                    [dict get $other class] [dict get $other use]"
            }
        }

        set direction [dict get $pins $port direction]
        if {![dict exists $directions $class]} {
            Report pin_use $cell $x $y "port $port has the class $class, which is no Magic port class"
        } elseif {$direction ni [dict get $directions $class]} {
            set shown [expr {$direction eq "" ? "no DIRECTION" : "DIRECTION $direction"}]
            Report pin_use $cell $x $y "PIN $port has $shown, while port $port is of class [expr {$class eq "" ? "default" : $class}]"
        }

        set pinUse [dict get $pins $port use]
        if {![dict exists $uses $use]} {
            Report pin_use $cell $x $y "port $port has the use $use, which is no Magic port use"
        } elseif {$pinUse ni [dict get $uses $use]} {
            set shown [expr {$pinUse eq "" ? "no USE" : "USE $pinUse"}]
            Report pin_use $cell $x $y "PIN $port has $shown, while port $port has the use [expr {$use eq "" ? "default" : $use}]"
        }
    }

    # Shapes of each PIN
    set map [dict merge $routing $wells]
    set connection [Connect $cell $layers]
    set covered [dict create]
    dict for {pin record} $pins {
        set shapes {}
        foreach port [dict get $record ports] {
            lappend shapes {*}[Shapes $cell $port $map pin_label "PIN $pin"]
        }
        foreach shape $shapes {
            lassign $shape lef magic rect
            dict lappend covered $magic $rect
        }

        if {![dict exists $ports $pin]} {
            if {[llength $shapes]} {
                lassign [lindex $shapes 0 2] x y
            } else {
                lassign [list $bx1 $by1] x y
            }
            Report pin_missing $cell $x $y "PIN $pin has no port label"
        } else {
            # Shapes on the net of the port's labels
            set roots {}
            foreach member [dict get $ports $pin] {
                lappend roots {*}[lindex [dict get $connection labels] $member]
            }
            set onNet [dict create]
            foreach shape $shapes {
                lassign $shape lef magic rect judged
                if {!$judged} {
                    continue
                }
                if {![dict exists $onNet $magic]} {
                    dict set onNet $magic [NetLayer $connection $roots $magic]
                }
                set outside [gauge::rects::subtract [list $rect] [Overlapping $rect [dict get $onNet $magic]]]
                if {[llength $outside]} {
                    lassign [gauge::rects::bbox $outside] x y
                    Report pin_label $cell $x $y "PIN $pin shape [Box $rect $cell] on $lef is not on\
                        the $lef connected to label $pin"
                }
            }
        }

        # Labels of other ports inside the shapes
        foreach label $labels {
            set text [dict get $label text]
            if {[dict get $label port] ne "" && $text ne $pin} {
                set onLayers [TypeLayers $layers [dict get $label layer]]
                foreach shape $shapes {
                    lassign $shape lef magic rect judged
                    if {$judged && $magic in $onLayers
                            && [gauge::shapes::under [dict get $label rect] [list $rect]]} {
                        lassign [dict get $label rect] x y
                        Report pin_label $cell $x $y "label $text of another port lies inside\
                            PIN $pin shape [Box $rect $cell] on $lef"
                        break
                    }
                }
            }
        }
    }
    return $covered
}

# ---------------------------------------------------------------------------
# Obstructions
# ---------------------------------------------------------------------------

proc gauge::check::lef::Obstructions {cell macro layers covered} {
    variable routing
    variable wells

    set metal [dict create]
    foreach layer [dict values [dict merge $routing $wells]] {
        dict set metal $layer [Metal $cell $layers $layer]
    }

    # OBS over nothing of its layer; a well OBS is judged on the well
    foreach shape [Shapes $cell [dict get $macro obs] [dict merge $routing $wells] obs_phantom OBS] {
        lassign $shape lef magic rect judged
        dict lappend covered $magic $rect
        if {$judged && ![llength [Overlapping $rect [dict get $metal $magic]]]} {
            lassign $rect x y
            Report obs_phantom $cell $x $y "OBS [Box $rect $cell] on $lef covers no $lef of the cell"
        }
    }

    # Metal in no PIN and no OBS
    foreach {lef magic} $routing {
        set shapes {}
        if {[dict exists $covered $magic]} {
            set shapes [dict get $covered $magic]
        }
        set bare [gauge::rects::subtract [dict get $metal $magic] $shapes]
        foreach group [gauge::rects::connected $bare] {
            set box [gauge::rects::bbox $group]
            lassign $box x y
            Report obs_missing $cell $x $y "$lef within [Box $box $cell] lies outside every PIN\
                and no OBS covers it"
        }
    }
}

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

proc gauge::check::lef::run {context} {
    foreach key {template cells lef} {
        if {![dict exists $context $key]} {
            Fail "lef check: the run context has no $key"
        }
    }
    set lef [dict get $context lef]
    if {[catch {dict size $lef} size] || $size == 0} {
        Fail "the lef check needs a LEF (--lef), or leave lef out of --only"
    }
    if {![dict exists $lef macros]} {
        Fail "the LEF given to the lef check has no macros entry"
    }
    set template [dict get $context template]
    gauge::table::require $template site_name
    set site [dict get $template site_name]
    set files "the LEF"
    if {[dict exists $lef files]} {
        set files [join [dict get $lef files] ", "]
    }

    foreach cell [dict get $context cells] {
        gauge::shapes::validate $cell {path scale boundary rects labels techfile} \
            {text layer rect port class use}
        set name [dict get $cell name]
        if {![dict exists $lef macros $name]} {
            lassign [dict get $cell boundary] x y
            Report macro_missing $cell $x $y "no MACRO $name in $files"
            continue
        }
        set macro [dict get $lef macros $name]
        ValidateMacro $name $macro

        set layers [gauge::shapes::layers [dict get $cell techfile]]
        Frame $cell $macro $site
        set covered [Pins $cell $macro $layers]
        Obstructions $cell $macro $layers $covered
    }
    return
}
