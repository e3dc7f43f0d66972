# ---------------------------------------------------------------------------
# abut.tcl  joins of row cells judged from their side profiles
# ---------------------------------------------------------------------------

namespace eval gauge::check::abut {

    variable liLayer locali

    # Implants, the types or tech aliases Magic grows each one around, and
    # the template key of that growth
    variable implants {
        nsdm {sources {allnactive ndiffres mvndiffres}           enclosure implant_enclosure}
        psdm {sources {allpactive pdiffres mvpdiffres}           enclosure implant_enclosure}
        hvtp {sources {pfethvt scpfethvt ppu varhvt *pdiodehvt} enclosure hvtp_enclosure}
    }

    variable wires      {locali metal1 metal2}
    variable supplyUses {power ground}

    # Side by side: flip of each cell, and the face of each that meets the joint
    variable sideFlips {
        N  N  right left
        N  FN right right
        FN N  left  left
        FN FN left  right
    }

    # Across a rail: edge, flip of the second cell and the face it shows
    variable railFlips {
        bottom FS bottom
        bottom S  bottomMirror
        top    FS top
        top    S  topMirror
    }

    variable others [dict create]

    # Names of the first other joins given with a grouped finding
    variable othersNamed 3
}

proc gauge::check::abut::Fail {message} {
    return -code error -errorcode {GAUGE INPUT} $message
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

# Finest unit that every cell's unit is a whole multiple of, as a scale,
# and the factor of each cell
proc gauge::check::abut::CommonScale {cells} {
    set numerator   0
    set denominator 1
    foreach cell $cells {
        lassign [gauge::CheckScale [dict get $cell scale]] n d
        set top [gauge::gcd [expr {$numerator * $d}] [expr {$n * $denominator}]]
        set denominator [expr {$denominator * $d}]
        set divisor [gauge::gcd $top $denominator]
        set numerator   [expr {$top / $divisor}]
        set denominator [expr {$denominator / $divisor}]
    }
    set factors {}
    foreach cell $cells {
        lassign [gauge::CheckScale [dict get $cell scale]] n d
        lappend factors [expr {($n * $denominator) / ($d * $numerator)}]
    }
    return [list [list $numerator $denominator] $factors]
}

proc gauge::check::abut::Units {settings key {value ""}} {
    if {$value eq ""} {
        set value [dict get $settings template $key]
    }
    try {
        return [gauge::units $value [dict get $settings scale]]
    } trap {GAUGE NOTGRID} {} {
        set step [gauge::microns 1 [dict get $settings scale]]
        Fail "template $key $value um is not a whole number of the cells' $step um units"
    }
}

proc gauge::check::abut::Um {units settings} {
    return [gauge::microns $units [dict get $settings scale]]
}

proc gauge::check::abut::Span {axis spans settings} {
    if {![llength $spans]} {
        return "nothing"
    }
    set parts {}
    foreach span $spans {
        lassign $span low high
        lappend parts "[Um $low $settings] to [Um $high $settings]"
    }
    return "$axis = [join $parts {, }] um"
}

# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

proc gauge::check::abut::Validate {template cell} {
    gauge::table::require $template {
        edge_keepout rail_layer rail_width li_rail_width site_width
        implant_enclosure implant_width hvtp_enclosure
    }
    gauge::shapes::validate $cell {scale boundary rects labels properties techfile} \
        {text layer rect port use}
}

# LEF class, else the LEFclass property; a row cell is CORE in either
proc gauge::check::abut::RowCell {cell lef} {
    set classes {}
    set name [dict get $cell name]
    if {[dict exists $cell properties LEFclass]} {
        lappend classes [dict get $cell properties LEFclass]
    }
    if {$lef ne "" && [dict exists $lef macros $name class]} {
        lappend classes [dict get $lef macros $name class]
    }
    foreach class $classes {
        if {[lindex $class 0] eq "CORE"} {
            return 1
        }
    }
    return 0
}

proc gauge::check::abut::ClassOf {cell lef} {
    set name [dict get $cell name]
    if {$lef ne "" && [dict exists $lef macros $name class]} {
        return [dict get $lef macros $name class]
    }
    if {[dict exists $cell properties LEFclass]} {
        return [dict get $cell properties LEFclass]
    }
    return "none"
}

# ---------------------------------------------------------------------------
# Types of a layer
# ---------------------------------------------------------------------------

# Every type that carries the layer, contacts and devices included
proc gauge::check::abut::Carriers {techfile layer} {
    set layers [gauge::shapes::layers $techfile]
    set names  [dict get [gauge::shapes::technology $techfile] names]
    if {![dict exists $names $layer]} {
        Fail "tech file $techfile has no type $layer"
    }
    set layer [dict get $names $layer]
    set types {}
    dict for {type carried} $layers {
        if {$type eq $layer || $layer in $carried} {
            lappend types $type
        }
    }
    return $types
}

proc gauge::check::abut::KeepoutTypes {techfile key} {
    if {[dict exists [gauge::shapes::aliases $techfile] $key]} {
        return [gauge::shapes::expand $techfile [list $key]]
    }
    return [Carriers $techfile $key]
}

# ---------------------------------------------------------------------------
# Cell geometry in common units, boundary corner at the origin
# ---------------------------------------------------------------------------

proc gauge::check::abut::Move {rect factor dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 - $dx) * $factor}] [expr {($y1 - $dy) * $factor}] \
                 [expr {($x2 - $dx) * $factor}] [expr {($y2 - $dy) * $factor}]]
}

proc gauge::check::abut::Prepare {cell factor} {
    lassign [dict get $cell boundary] bx1 by1 bx2 by2
    set rects [dict create]
    dict for {type list} [dict get $cell rects] {
        dict set rects $type [lmap rect $list {Move $rect $factor $bx1 $by1}]
    }
    return [dict create name [dict get $cell name] cell $cell factor $factor rects $rects \
        width [expr {($bx2 - $bx1) * $factor}] height [expr {($by2 - $by1) * $factor}] \
        x0 [expr {$bx1 * $factor}] y0 [expr {$by1 * $factor}]]
}

proc gauge::check::abut::Grow {rects by} {
    return [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]
    }]
}

# Rectangles of a MASKHINTS property, in the cell's own units
proc gauge::check::abut::Hints {cell key} {
    if {![dict exists $cell properties $key]} {
        return {}
    }
    set value  [dict get $cell properties $key]
    set values [regexp -all -inline {\S+} $value]
    set name   [dict get $cell name]
    if {[llength $values] % 4 != 0} {
        Fail "$name: property $key \"$value\" is not a list of rectangles"
    }
    set rects {}
    foreach {x1 y1 x2 y2} $values {
        lappend rects [list $x1 $y1 $x2 $y2]
    }
    if {[catch {gauge::rects::check $rects} message]} {
        Fail "$name: property $key is garbled ($message)"
    }
    return $rects
}

proc gauge::check::abut::ImplantRects {prepared settings implant} {
    variable implants
    set cell [dict get $prepared cell]
    lassign [dict get $cell boundary] bx1 by1
    set factor [dict get $prepared factor]

    set rects [lmap rect [Hints $cell MASKHINTS_[string toupper $implant]] {Move $rect $factor $bx1 $by1}]
    set grown [gauge::shapes::gather $prepared [dict get $settings implantTypes $implant]]
    set key [dict get $implants $implant enclosure]
    lappend rects {*}[Grow $grown [dict get $settings $key]]
    return $rects
}

# Rail bands across the cell, each as a rect wider than any shape
proc gauge::check::abut::Bands {prepared rects half} {
    set height [dict get $prepared height]
    set left  -1
    set right [expr {[dict get $prepared width] + 1}]
    foreach rect $rects {
        lassign $rect x1 - x2
        set left  [expr {min($left, $x1 - 1)}]
        set right [expr {max($right, $x2 + 1)}]
    }
    return [list [list $left [expr {-$half}] $right $half] \
                 [list $left [expr {$height - $half}] $right [expr {$height + $half}]]]
}

# ---------------------------------------------------------------------------
# Faces
# ---------------------------------------------------------------------------

# Rects as {along1 along2 depth1 depth2}, depth measured into the cell
# from the face. Mirrored edges are the edges of the cell flipped about y.
proc gauge::check::abut::FaceRects {rects face width height} {
    set turned {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        switch -- $face {
            left         { lappend turned [list $y1 $y2 $x1 $x2] }
            right        { lappend turned [list $y1 $y2 [expr {$width - $x2}] [expr {$width - $x1}]] }
            bottom       { lappend turned [list $x1 $x2 $y1 $y2] }
            top          { lappend turned [list $x1 $x2 [expr {$height - $y2}] [expr {$height - $y1}]] }
            bottomMirror { lappend turned [list [expr {$width - $x2}] [expr {$width - $x1}] $y1 $y2] }
            topMirror    { lappend turned [list [expr {$width - $x2}] [expr {$width - $x1}] \
                                                [expr {$height - $y2}] [expr {$height - $y1}]] }
        }
    }
    return $turned
}

# Least depth of the layer along the face, kept where it is under the keep-out
proc gauge::check::abut::Envelope {faceRects keepout} {
    set inside {}
    set points {}
    foreach rect $faceRects {
        lassign $rect a1 a2 d1
        if {$d1 < $keepout} {
            lappend inside $rect
            lappend points $a1 $a2
        }
    }
    if {![llength $inside]} {
        return {}
    }
    set points [lsort -integer -unique $points]

    set segments {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        set least ""
        foreach rect $inside {
            lassign $rect a1 a2 d1
            if {$a1 <= $low && $a2 >= $high && ($least eq "" || $d1 < $least)} {
                set least $d1
            }
        }
        if {$least eq ""} {
            continue
        }
        if {[llength $segments] && [lindex $segments end 1] == $low && [lindex $segments end 2] == $least} {
            lset segments end 1 $high
        } else {
            lappend segments [list $low $high $least]
        }
    }
    return $segments
}

# Spans along the face where the layer covers the first unit inside it
proc gauge::check::abut::Coverage {faceRects} {
    set intervals {}
    foreach rect $faceRects {
        lassign $rect a1 a2 d1 d2
        if {$d1 <= 0 && $d2 >= 1} {
            lappend intervals [list $a1 $a2]
        }
    }
    return [gauge::rects::Spans $intervals]
}

proc gauge::check::abut::Clip {spans low high} {
    set clipped {}
    foreach span $spans {
        lassign $span a1 a2
        set a1 [expr {max($a1, $low)}]
        set a2 [expr {min($a2, $high)}]
        if {$a1 < $a2} {
            lappend clipped [list $a1 $a2]
        }
    }
    return $clipped
}

proc gauge::check::abut::Shift {spans offset} {
    return [lmap span $spans {list [expr {[lindex $span 0] + $offset}] [expr {[lindex $span 1] + $offset}]}]
}

# Spans that reach into a band
proc gauge::check::abut::Meeting {spans bands} {
    set kept {}
    foreach span $spans {
        lassign $span a1 a2
        foreach band $bands {
            lassign $band low high
            if {$a1 < $high && $a2 > $low} {
                lappend kept $span
                break
            }
        }
    }
    return $kept
}

# Every face profile of one cell: keep-out envelopes, shared layers and
# implants. A profile is a plain list, so equal profiles are equal strings.
proc gauge::check::abut::Profiles {prepared settings} {
    variable liLayer
    set width  [dict get $prepared width]
    set height [dict get $prepared height]
    set reach  [dict get $settings reach]

    # Layer rects near a face
    set near {}
    foreach {key keepout} [dict get $settings keepouts] {
        set rects {}
        foreach rect [gauge::shapes::gather $prepared [dict get $settings keepoutTypes $key]] {
            lassign $rect x1 y1 x2 y2
            if {$x1 < $reach || $x2 > $width - $reach || $y1 < $reach || $y2 > $height - $reach} {
                lappend rects $rect
            }
        }
        # Rails are shared, so their bands are cut from the keep-out layers
        if {$key eq [dict get $settings railLayer]} {
            set rects [gauge::rects::subtract $rects [Bands $prepared $rects [dict get $settings railHalf]]]
        } elseif {$key eq $liLayer} {
            set rects [gauge::rects::subtract $rects [Bands $prepared $rects [dict get $settings liHalf]]]
        }
        lappend near $key $keepout $rects
    }
    set shared [list \
        nwell [gauge::shapes::gather $prepared [dict get $settings nwellTypes]] \
        rail  [gauge::shapes::gather $prepared [dict get $settings railTypes]] \
        li    [gauge::shapes::gather $prepared [dict get $settings liTypes]]]
    set implantRects {}
    foreach implant [dict get $settings implantNames] {
        lappend implantRects $implant [ImplantRects $prepared $settings $implant]
    }

    set railBands [list [list [expr {-[dict get $settings railHalf]}] [dict get $settings railHalf]] \
        [list [expr {$height - [dict get $settings railHalf]}] [expr {$height + [dict get $settings railHalf]}]]]
    set liBands [list [list [expr {-[dict get $settings liHalf]}] [dict get $settings liHalf]] \
        [list [expr {$height - [dict get $settings liHalf]}] [expr {$height + [dict get $settings liHalf]}]]]

    set profiles [dict create]
    foreach face {left right bottom top bottomMirror topMirror} {
        set side [expr {$face in {left right}}]
        set length [expr {$side ? $height : $width}]

        set keep {}
        foreach {key keepout rects} $near {
            lappend keep [Envelope [FaceRects $rects $face $width $height] $keepout]
        }

        set layers {}
        foreach {layer rects} $shared {
            set spans [Coverage [FaceRects $rects $face $width $height]]
            if {$side} {
                switch -- $layer {
                    rail { set spans [Meeting $spans $railBands] }
                    li   { set spans [Meeting $spans $liBands] }
                }
            } else {
                set spans [Clip $spans 0 $width]
            }
            lappend layers $spans
        }

        set implanted {}
        foreach {implant rects} $implantRects {
            lappend implanted [Clip [Coverage [FaceRects $rects $face $width $height]] 0 $length]
        }

        dict set profiles $face [list $length $keep $layers $implanted]
    }
    return $profiles
}

# ---------------------------------------------------------------------------
# Judging a pair of faces
# ---------------------------------------------------------------------------

proc gauge::check::abut::Tally {count what} {
    return [expr {$count > 1 ? ", the deepest of $count $what" : ""}]
}

# First point where two span lists differ
proc gauge::check::abut::FirstDifference {spansA spansB} {
    set first ""
    foreach difference [list [gauge::rects::Combine minus $spansA $spansB] \
                             [gauge::rects::Combine minus $spansB $spansA]] {
        if {[llength $difference]} {
            set low [lindex $difference 0 0]
            if {$first eq "" || $low < $first} {
                set first $low
            }
        }
    }
    return $first
}

# Contacts of two span lists, closed, so that a shared end point counts
proc gauge::check::abut::Contacts {spansA spansB} {
    set contacts {}
    foreach a $spansA {
        lassign $a a1 a2
        foreach b $spansB {
            lassign $b b1 b2
            set low  [expr {max($a1, $b1)}]
            set high [expr {min($a2, $b2)}]
            if {$low <= $high} {
                lappend contacts [list $low $high]
            }
        }
    }
    return $contacts
}

# Contacts shorter than the least width, those reaching an end of the
# window left out because the implant goes on past it
proc gauge::check::abut::ShortContacts {spansA spansB low high width} {
    set short {}
    foreach contact [Contacts $spansA $spansB] {
        lassign $contact c1 c2
        if {$c1 <= $low || $c2 >= $high} {
            continue
        }
        if {$c2 - $c1 < $width} {
            lappend short $contact
        }
    }
    return [lsort -command {apply {{a b} {
        expr {([lindex $a 1] - [lindex $a 0]) - ([lindex $b 1] - [lindex $b 0])}
    }}} [lsort -integer -index 0 $short]]
}

proc gauge::check::abut::ImplantText {implant contact total settings} {
    lassign $contact c1 c2
    set width [dict get $settings template implant_width]
    if {$c1 == $c2} {
        set text "$implant meets $implant across the joint only at a corner, at [Um $c1 $settings] um"
    } else {
        set text "$implant meets $implant across the joint over [Um [expr {$c2 - $c1}] $settings] um\
            ([Um $c1 $settings] to [Um $c2 $settings] um), less than its $width um least width"
    }
    if {$total > 1} {
        append text ", the shortest of $total such contacts"
    }
    return $text
}

proc gauge::check::abut::SharedName {layer settings} {
    switch -- $layer {
        nwell   { return nwell }
        rail    { return "[dict get $settings railLayer] rail" }
        li      { return "[dict get $settings liLayer] rail" }
    }
}

# Side by side, A left of the joint. Returns {rule along detail} triples.
proc gauge::check::abut::JudgeSide {profileA profileB settings} {
    lassign $profileA height keepA sharedA implantsA
    lassign $profileB -      keepB sharedB implantsB
    set results {}

    # Keep-outs
    foreach {key keepout} [dict get $settings keepouts] envelopeA $keepA envelopeB $keepB {
        set best ""
        set count 0
        foreach a $envelopeA {
            lassign $a a1 a2 depthA
            foreach b $envelopeB {
                lassign $b b1 b2 depthB
                if {$a1 > $b2 || $b1 > $a2} {
                    continue
                }
                incr count
                set intrusion [expr {2 * $keepout - $depthA - $depthB}]
                set along [expr {max($a1, $b1)}]
                if {$best eq "" || $intrusion > [lindex $best 0]
                        || ($intrusion == [lindex $best 0] && $along < [lindex $best 1])} {
                    set best [list $intrusion $along $depthA $depthB]
                }
            }
        }
        if {$best ne ""} {
            lassign $best - along depthA depthB
            lappend results spacing_risk $along "$key ends [Um $depthA $settings] um from the joint on the\
                left and [Um $depthB $settings] um on the right, inside its\
                [dict get $settings template edge_keepout $key] um keep-out on both sides[Tally $count overlaps]"
        }
    }

    # Shared layers
    foreach layer {nwell rail li} spansA $sharedA spansB $sharedB {
        if {$spansA eq $spansB} {
            continue
        }
        lappend results shared_mismatch [FirstDifference $spansA $spansB] \
            "[SharedName $layer $settings] at the joint spans [Span y $spansA $settings] on the\
            left and [Span y $spansB $settings] on the right"
    }

    # Implants, whose contacts at y = 0 and at the height go on into the next rows
    foreach implant [dict get $settings implantNames] spansA $implantsA spansB $implantsB {
        set short [ShortContacts $spansA $spansB 0 $height [dict get $settings implantWidth]]
        if {[llength $short]} {
            set contact [lindex $short 0]
            lappend results shared_mismatch [lindex $contact 0] \
                [ImplantText $implant $contact [llength $short] $settings]
        }
    }
    return $results
}

# Offsets of the second cell in whole sites, nearest first, while the
# cells overlap
proc gauge::check::abut::Offsets {widthA widthB step} {
    set offsets {}
    set limit [expr {($widthA + $widthB) / $step + 1}]
    for {set count 0} {$count <= $limit} {incr count} {
        foreach sign [expr {$count ? {1 -1} : {1}}] {
            set offset [expr {$sign * $count * $step}]
            if {$offset > -$widthB && $offset < $widthA} {
                lappend offsets $offset
            }
        }
    }
    return $offsets
}

proc gauge::check::abut::Shifted {offset settings} {
    if {$offset == 0} {
        return ""
    }
    return ", with the second cell [Um [expr {abs($offset)}] $settings] um to the\
        [expr {$offset > 0 ? "right" : "left"}]"
}

# Across a rail. The rows may be placed at any whole site apart, so each
# layer is judged at the offsets where it meets, nearest first.
proc gauge::check::abut::JudgeEdge {profileA profileB settings} {
    lassign $profileA widthA keepA sharedA implantsA
    lassign $profileB widthB keepB sharedB implantsB
    set step [dict get $settings siteWidth]
    set results {}

    # Keep-outs
    foreach {key keepout} [dict get $settings keepouts] envelopeA $keepA envelopeB $keepB {
        set best ""
        set count 0
        foreach a $envelopeA {
            lassign $a a1 a2 depthA
            foreach b $envelopeB {
                lassign $b b1 b2 depthB
                set low  [expr {max($a1 - $b2, -$widthB)}]
                set high [expr {min($a2 - $b1, $widthA)}]
                set first [expr {-((-$low) / $step)}]
                set last  [expr {$high / $step}]
                if {$first > $last} {
                    continue
                }
                set sites [expr {$first > 0 ? $first : ($last < 0 ? $last : 0)}]
                set offset [expr {$sites * $step}]
                incr count
                set intrusion [expr {2 * $keepout - $depthA - $depthB}]
                set along [expr {max($a1, $b1 + $offset)}]
                set candidate [list $intrusion [expr {abs($offset)}] $along $offset $depthA $depthB]
                if {$best eq "" || $intrusion > [lindex $best 0]
                        || ($intrusion == [lindex $best 0] && [lindex $candidate 1] < [lindex $best 1])
                        || ($intrusion == [lindex $best 0] && [lindex $candidate 1] == [lindex $best 1]
                            && $along < [lindex $best 2])} {
                    set best $candidate
                }
            }
        }
        if {$best ne ""} {
            lassign $best - - along offset depthA depthB
            lappend results spacing_risk $along "$key ends [Um $depthA $settings] um from the joint in the\
                first cell and [Um $depthB $settings] um in the second, inside its\
                [dict get $settings template edge_keepout $key] um keep-out on both\
                sides[Shifted $offset $settings][Tally $count overlaps]"
        }
    }

    # Shared layers
    foreach layer {nwell rail li} spansA $sharedA spansB $sharedB {
        set fullA [expr {$spansA eq [list [list 0 $widthA]]}]
        set fullB [expr {$spansB eq [list [list 0 $widthB]]}]
        if {($fullA && $fullB) || ($spansA eq "" && $spansB eq "")} {
            continue
        }
        foreach offset [Offsets $widthA $widthB $step] {
            set low  [expr {max(0, $offset)}]
            set high [expr {min($widthA, $offset + $widthB)}]
            set clipA [Clip $spansA $low $high]
            set clipB [Clip [Shift $spansB $offset] $low $high]
            if {$clipA ne $clipB} {
                lappend results shared_mismatch [FirstDifference $clipA $clipB] \
                    "[SharedName $layer $settings] at the joint spans [Span x $clipA $settings] in the\
                    first cell and [Span x $clipB $settings] in the second, where the cells\
                    meet from x = [Um $low $settings] to [Um $high $settings] um[Shifted $offset $settings]"
                break
            }
        }
    }

    # Implants
    foreach implant [dict get $settings implantNames] spansA $implantsA spansB $implantsB {
        set fullA [expr {$spansA eq [list [list 0 $widthA]]}]
        set fullB [expr {$spansB eq [list [list 0 $widthB]]}]
        if {$spansA eq "" || $spansB eq "" || ($fullA && $fullB)} {
            continue
        }
        set worst ""
        set total 0
        foreach offset [Offsets $widthA $widthB $step] {
            set low  [expr {max(0, $offset)}]
            set high [expr {min($widthA, $offset + $widthB)}]
            set short [ShortContacts [Clip $spansA $low $high] [Clip [Shift $spansB $offset] $low $high] \
                $low $high [dict get $settings implantWidth]]
            incr total [llength $short]
            if {![llength $short]} {
                continue
            }
            lassign [lindex $short 0] c1 c2
            if {$worst eq "" || $c2 - $c1 < [lindex $worst 0 1] - [lindex $worst 0 0]} {
                set worst [list [list $c1 $c2] $offset]
            }
        }
        if {$worst ne ""} {
            lassign $worst contact offset
            lappend results shared_mismatch [lindex $contact 0] \
                "[ImplantText $implant $contact $total $settings][Shifted $offset $settings]"
        }
    }
    return $results
}

# ---------------------------------------------------------------------------
# Inner wires on a side
# ---------------------------------------------------------------------------

proc gauge::check::abut::InnerOnSide {cell settings} {
    variable wires
    variable supplyUses

    set name  [dict get $cell name]
    set scale [dict get $cell scale]
    lassign [dict get $cell boundary] bx1 by1 bx2 by2
    set nets   [gauge::shapes::nets $cell]
    set pieces [dict get $nets pieces]

    # Supply pieces: labelled power or ground, or holding a whole rail
    set supply {}
    set names [dict create]
    foreach label [dict get $cell labels] found [dict get $nets labels] {
        foreach piece $found {
            if {[dict get $label port] ne "" && [dict get $label use] in $supplyUses} {
                lappend supply $piece
            }
            dict lappend names $piece [dict get $label text]
        }
    }
    set railLayer [dict get $settings railLayer]
    set width [dict get $settings template rail_width]
    try {
        set half [expr {[gauge::units $width $scale] / 2}]
    } trap {GAUGE NOTGRID} {} {
        Fail "$name: template rail_width $width um is not a whole number of the cell's units"
    }
    set index 0
    foreach piece $pieces {
        if {[dict exists $piece $railLayer]} {
            foreach rect [dict get $piece $railLayer] {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $bx1 && $x2 >= $bx2
                        && (($y1 < $by1 + $half && $y2 > $by1 - $half) || ($y1 < $by2 + $half && $y2 > $by2 - $half))} {
                    lappend supply $index
                    break
                }
            }
        }
        incr index
    }

    set found {}
    set index -1
    foreach piece $pieces {
        incr index
        if {$index in $supply} {
            continue
        }
        foreach {side x} [list left $bx1 right $bx2] {
            set touching ""
            foreach layer $wires {
                if {![dict exists $piece $layer]} {
                    continue
                }
                foreach rect [dict get $piece $layer] {
                    lassign $rect x1 y1 x2 y2
                    if {($side eq "left" && $x1 <= $bx1) || ($side eq "right" && $x2 >= $bx2)} {
                        if {$touching eq "" || $y1 < [lindex $touching 1]} {
                            set touching [list $layer $y1 $y2]
                        }
                    }
                }
                if {$touching ne ""} {
                    break
                }
            }
            if {$touching eq ""} {
                continue
            }
            lassign $touching layer y1 y2
            set labelled [expr {[dict exists $names $index]
                ? " ([join [lsort -unique [dict get $names $index]] {, }])" : ""}]
            lappend found [list $x $y1 "$layer of an inner net$labelled ends on the $side side\
                at y = [gauge::microns $y1 $scale] to [gauge::microns $y2 $scale] um"]
        }
    }

    # Left side first, then bottom to top
    foreach wire [lsort -integer -index 0 [lsort -integer -index 1 $found]] {
        lassign $wire x y detail
        gauge::report::finding abut inner_on_side [list $name] [gauge::microns $x $scale] \
            [gauge::microns $y $scale] $detail
    }
}

# ---------------------------------------------------------------------------
# Settings of a run
# ---------------------------------------------------------------------------

proc gauge::check::abut::Settings {template cells} {
    variable implants
    variable liLayer

    lassign [CommonScale $cells] scale factors
    set settings [dict create template $template scale $scale liLayer $liLayer]
    set techfile [dict get [lindex $cells 0] techfile]
    foreach cell $cells {
        if {[dict get $cell techfile] ne $techfile} {
            Fail "[dict get $cell name] was read with [dict get $cell techfile], not $techfile"
        }
    }

    # Keep-outs in order, each with its types
    set keepout [dict get $template edge_keepout]
    if {[catch {dict size $keepout} size] || $size == 0} {
        Fail "template edge_keepout \"$keepout\" is not a list of layers and lengths"
    }
    set keepouts {}
    set reach 1
    dict for {key length} $keepout {
        set units [Units $settings "edge_keepout $key" $length]
        if {$units <= 0} {
            Fail "template edge_keepout $key $length um is not a positive length"
        }
        lappend keepouts $key $units
        dict set settings keepoutTypes $key [KeepoutTypes $techfile $key]
        set reach [expr {max($reach, $units)}]
    }
    dict set settings keepouts $keepouts
    dict set settings reach $reach

    # Shared layers
    set railLayer [dict get $template rail_layer]
    dict set settings railLayer  $railLayer
    dict set settings railTypes  [Carriers $techfile $railLayer]
    dict set settings liTypes    [Carriers $techfile $liLayer]
    dict set settings nwellTypes [Carriers $techfile nwell]
    foreach {key name} {rail_width railHalf li_rail_width liHalf} {
        set units [Units $settings $key]
        if {$units % 2 != 0} {
            Fail "template $key [dict get $template $key] um is an odd number of units, so its band has no edge on the grid"
        }
        dict set settings $name [expr {$units / 2}]
    }

    # Implants
    dict set settings implantNames [dict keys $implants]
    dict for {implant entry} $implants {
        dict set settings implantTypes $implant [gauge::shapes::expand $techfile [dict get $entry sources]]
    }
    foreach key {implant_enclosure hvtp_enclosure} {
        dict set settings $key [Units $settings $key]
    }
    dict set settings implantWidth [Units $settings implant_width]
    dict set settings siteWidth    [Units $settings site_width]
    if {[dict get $settings siteWidth] <= 0} {
        Fail "template site_width [dict get $template site_width] um is not a positive length"
    }

    return [list $settings $factors]
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc gauge::check::abut::PairKey {kind first second} {
    return [list $kind {*}[lsort [list $first $second]]]
}

proc gauge::check::abut::Join {nameA flipA nameB flipB} {
    return [list $nameA:$flipA $nameB:$flipB]
}

# Counts a join whose pair of classes was judged already
proc gauge::check::abut::Another {key join} {
    variable others
    variable othersNamed
    if {![dict exists $others $key]} {
        dict set others $key [list 0 {}]
    }
    lassign [dict get $others $key] count named
    if {[llength $named] < $othersNamed} {
        lappend named $join
    }
    dict set others $key [list [incr count] $named]
}

proc gauge::check::abut::run {context} {
    variable sideFlips
    variable railFlips
    variable others

    foreach key {template cells} {
        if {![dict exists $context $key]} {
            Fail "context has no $key"
        }
    }
    set template [dict get $context template]
    set lef [expr {[dict exists $context lef] ? [dict get $context lef] : ""}]

    # Row cells
    set rows {}
    set outside {}
    foreach cell [dict get $context cells] {
        Validate $template $cell
        if {[RowCell $cell $lef]} {
            lappend rows $cell
        } else {
            lappend outside "[dict get $cell name] ([ClassOf $cell $lef])"
        }
    }
    if {![llength $rows]} {
        Fail "no row cell to join: no cell has the LEF class CORE ([join $outside {, }])"
    }
    lassign [Settings $template $rows] settings factors

    # Profiles of each face
    set prepared {}
    set profiles {}
    foreach cell $rows factor $factors {
        set entry [Prepare $cell $factor]
        lappend prepared $entry
        lappend profiles [Profiles $entry $settings]
    }

    foreach cell $rows {
        InnerOnSide $cell $settings
    }

    # Joins, each pair of profile classes judged once
    set judged [dict create]
    set others [dict create]
    set sideJoins 0
    set railJoins 0
    foreach entryA $prepared profilesA $profiles {
        set nameA [dict get $entryA name]
        foreach entryB $prepared profilesB $profiles {
            set nameB [dict get $entryB name]

            foreach {flipA flipB faceA faceB} $sideFlips {
                incr sideJoins
                set profileA [dict get $profilesA $faceA]
                set profileB [dict get $profilesB $faceB]
                set key [PairKey side $profileA $profileB]
                if {[dict exists $judged $key]} {
                    Another $key [Join $nameA $flipA $nameB $flipB]
                    continue
                }
                set results {}
                foreach {rule along detail} [JudgeSide $profileA $profileB $settings] {
                    set x [expr {[dict get $entryA x0] + [dict get $entryA width]}]
                    set y [expr {[dict get $entryA y0] + $along}]
                    lappend results $rule $x $y $detail
                }
                dict set judged $key [list [Join $nameA $flipA $nameB $flipB] $results]
            }
        }
    }

    set mirror {bottom bottomMirror top topMirror bottomMirror bottom topMirror top}
    foreach entryA $prepared profilesA $profiles {
        set nameA [dict get $entryA name]
        foreach entryB $prepared profilesB $profiles {
            set nameB [dict get $entryB name]

            foreach {edge flipB faceB} $railFlips {
                incr railJoins
                set profileA [dict get $profilesA $edge]
                set profileB [dict get $profilesB $faceB]

                # The whole picture mirrored about y is the same join
                set key [lindex [lsort [list \
                    [PairKey rail $profileA $profileB] \
                    [PairKey rail [dict get $profilesA [dict get $mirror $edge]] \
                                  [dict get $profilesB [dict get $mirror $faceB]]]]] 0]
                if {[dict exists $judged $key]} {
                    Another $key [Join $nameA N $nameB $flipB]
                    continue
                }
                set results {}
                set y [expr {[dict get $entryA y0] + ($edge eq "top" ? [dict get $entryA height] : 0)}]
                foreach {rule along detail} [JudgeEdge $profileA $profileB $settings] {
                    set x [expr {[dict get $entryA x0] + $along}]
                    lappend results $rule $x $y "across the $edge rail, $detail"
                }
                dict set judged $key [list [Join $nameA N $nameB $flipB] $results]
            }
        }
    }

    # Findings, one for each pair of classes
    dict for {key entry} $judged {
        lassign $entry cells results
        set suffix ""
        if {[dict exists $others $key]} {
            lassign [dict get $others $key] count named
            set shown [join [lmap other $named {join $other " | "}] ", "]
            set more [expr {$count > [llength $named] ? ", ..." : ""}]
            set joins [expr {$count == 1 ? "join" : "joins"}]
            set suffix ", and in $count other $joins of the same profiles ($shown$more)"
        }
        foreach {rule x y detail} $results {
            gauge::report::finding abut $rule $cells [Um $x $settings] [Um $y $settings] "$detail$suffix"
        }
    }

    # Summary
    set sideClasses [dict create]
    set edgeClasses [dict create]
    foreach faces $profiles {
        foreach face {left right} {
            dict set sideClasses [dict get $faces $face] 1
        }
        foreach face {bottom top} {
            dict set edgeClasses [dict get $faces $face] 1
        }
    }
    set note "abut: [expr {$sideJoins + $railJoins}] joins of [llength $rows] row cells\
        ($sideJoins side by side, $railJoins across a rail), [dict size $sideClasses] side and\
        [dict size $edgeClasses] edge profile classes, [dict size $judged] pairs of classes judged"
    gauge::report::note $note
    if {[llength $outside]} {
        gauge::report::note "abut: cells outside rows, not joined: [join $outside {, }]"
    }
    return
}
