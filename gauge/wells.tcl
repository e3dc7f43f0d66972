# ---------------------------------------------------------------------------
# wells.tcl  nwell band, device well and tap reach check
# ---------------------------------------------------------------------------

namespace eval gauge::check::wells {

    # Latch-up rules on the layers the kit's own DRC grows them from. A star
    # takes in the contacts drawn on that type.
    variable latchup {
        LU.2 {
            diffusion {*ndiff *mvndiff}
            taps      {psubdiffcont mvpsubdiffcont}
            exclude   {dnwell}
            what      "n diffusion"
        }
        LU.3 {
            diffusion {*pdiff *mvpdiff}
            taps      {nsubdiffcont mvnsubdiffcont}
            exclude   {}
            what      "p diffusion"
        }
    }

    # Kit aliases of the transistors, and where each must sit
    variable devices {allpfets inside allnfets outside}

    variable well     nwell
    variable rowClass CORE

    # Side-by-side orientations, FN mirrored about the vertical axis
    variable flips {N FN}

}

proc gauge::check::wells::Fail {message} {
    return -code error -errorcode {GAUGE INPUT} $message
}

# ---------------------------------------------------------------------------
# Units and reports
# ---------------------------------------------------------------------------

proc gauge::check::wells::Units {template key scale owner} {
    set value [dict get $template $key]
    try {
        return [gauge::units $value $scale]
    } trap {GAUGE NOTGRID} {} {
        Fail "$owner: template $key $value um is not a whole number of its\
            [gauge::microns 1 $scale] um units"
    } trap {GAUGE INPUT} {} {
        Fail "template $key \"$value\" is not a length in um"
    }
}

# Microns of a fraction of units
proc gauge::check::wells::Um {value scale {denominator 1}} {
    lassign $scale numerator divisor
    return [gauge::microns $value [list $numerator [expr {$divisor * $denominator}]]]
}

# Microns of the root of a squared distance {numerator denominator}
proc gauge::check::wells::Root {square scale} {
    lassign $square numerator denominator
    lassign $scale top bottom
    set quadrupled [expr {($numerator * $top * $top * 400) / ($denominator * $bottom * $bottom)}]
    set tenths [expr {(isqrt($quadrupled) + 1) / 2}]
    return [gauge::microns $tenths {1 10}]
}

proc gauge::check::wells::Report {rule cells x y detail} {
    gauge::report::finding wells $rule $cells $x $y $detail
}

# Greatest common unit of several scales {nm per unit}
proc gauge::check::wells::Common {scales} {
    set common ""
    foreach scale $scales {
        if {[catch {gauge::CheckScale $scale} message]} {
            Fail $message
        }
        set scale $message
        if {$common eq ""} {
            set common $scale
            continue
        }
        lassign $scale numerator denominator
        lassign $common commonNumerator commonDenominator
        set top    [gauge::gcd [expr {$numerator * $commonDenominator}] [expr {$commonNumerator * $denominator}]]
        set bottom [expr {$denominator * $commonDenominator}]
        set divisor [gauge::gcd $top $bottom]
        set common [list [expr {$top / $divisor}] [expr {$bottom / $divisor}]]
    }
    return $common
}

# Common units in one unit of the given scale
proc gauge::check::wells::Factor {scale common} {
    lassign $scale numerator denominator
    lassign $common commonNumerator commonDenominator
    return [expr {($numerator * $commonDenominator) / ($denominator * $commonNumerator)}]
}

# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

proc gauge::check::wells::Limits {template} {
    gauge::table::require $template {
        nwell_bottom nwell_top nwell_overhang tap_cell tap_pitch tap_reach site_width
    }
    if {[gauge::decimal::compare [dict get $template nwell_bottom] [dict get $template nwell_top]] >= 0} {
        Fail "template nwell_bottom [dict get $template nwell_bottom] um is not below\
            nwell_top [dict get $template nwell_top] um"
    }
    foreach key {tap_pitch tap_reach site_width} {
        if {[catch {gauge::decimal::compare [dict get $template $key] 0} sign] || $sign <= 0} {
            Fail "template $key \"[dict get $template $key]\" is not a positive length"
        }
    }
}

# Cells that sit in rows, by LEF class or the LEFclass property
proc gauge::check::wells::RowCell {cell lef} {
    variable rowClass
    set name [dict get $cell name]
    if {[dict exists $lef macros $name class]} {
        set class [dict get $lef macros $name class]
    } elseif {[dict exists $cell properties LEFclass]} {
        set class [dict get $cell properties LEFclass]
    } else {
        return 0
    }
    return [expr {[lindex $class 0] eq $rowClass}]
}

# ---------------------------------------------------------------------------
# Band and sides
# ---------------------------------------------------------------------------

# Bands of y, each with the x spans of the rects across it
proc gauge::check::wells::Bands {rects} {
    set merged [gauge::rects::merge $rects]
    set edges {}
    foreach rect $merged {
        lappend edges [lindex $rect 1] [lindex $rect 3]
    }
    set edges [lsort -integer -unique $edges]

    set bands {}
    foreach bottom [lrange $edges 0 end-1] top [lrange $edges 1 end] {
        set spans {}
        foreach rect $merged {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $bottom && $y2 >= $top} {
                lappend spans [list $x1 $x2]
            }
        }
        lappend bands [list $bottom $top [lsort -integer -index 0 $spans]]
    }
    return $bands
}

proc gauge::check::wells::Extend {profileName y1 y2 reach} {
    upvar 1 $profileName profile
    if {[llength $profile] && [lindex $profile end 2] eq $reach && [lindex $profile end 1] == $y1} {
        lset profile end 1 $y2
    } else {
        lappend profile [list $y1 $y2 $reach]
    }
}

# Segments {y1 y2 reach} over the band, reach being how far the nwell runs
# past the side, negative when it stops short and empty where there is none
proc gauge::check::wells::Profile {bands bottom top side position} {
    set profile {}
    set y $bottom
    foreach band $bands {
        lassign $band y1 y2 spans
        if {$y2 <= $bottom || $y1 >= $top} {
            continue
        }
        set y1 [expr {max($y1, $bottom)}]
        set y2 [expr {min($y2, $top)}]
        if {$y1 > $y} {
            Extend profile $y $y1 ""
        }
        if {![llength $spans]} {
            set reach ""
        } elseif {$side eq "left"} {
            set reach [expr {$position - [lindex $spans 0 0]}]
        } else {
            set reach [expr {[lindex $spans end 1] - $position}]
        }
        Extend profile $y1 $y2 $reach
        set y $y2
    }
    if {$y < $top} {
        Extend profile $y $top ""
    }
    return $profile
}

# True when reach a is short of reach b, no nwell being shortest
proc gauge::check::wells::Shorter {a b} {
    if {$a eq ""} {
        return [expr {$b ne ""}]
    }
    return [expr {$b ne "" && $a < $b}]
}

proc gauge::check::wells::Sides {cell template} {
    variable well
    set name  [dict get $cell name]
    set scale [dict get $cell scale]
    lassign [dict get $cell boundary] x1 y1 x2 y2

    set bottom   [Units $template nwell_bottom $scale $name]
    set top      [Units $template nwell_top $scale $name]
    set overhang [Units $template nwell_overhang $scale $name]

    set bands [Bands [gauge::shapes::gather $cell [list $well]]]
    set left  [Profile $bands $bottom $top left $x1]
    set right [Profile $bands $bottom $top right $x2]
    return [dict create left $left right $right bottom $bottom top $top overhang $overhang]
}

proc gauge::check::wells::Edges {cell sides} {
    set name  [dict get $cell name]
    set scale [dict get $cell scale]
    lassign [dict get $cell boundary] x1 y1 x2 y2
    set overhang [dict get $sides overhang]

    foreach side {left right} position [list $x1 $x2] {
        set worst ""
        set count 0
        foreach segment [dict get $sides $side] {
            set reach [lindex $segment 2]
            if {![Shorter $reach $overhang]} {
                continue
            }
            incr count
            if {$worst eq "" || [Shorter $reach [lindex $worst 2]]} {
                set worst $segment
            }
        }
        if {$worst eq ""} {
            continue
        }

        lassign $worst low high reach
        set span "y = [Um $low $scale] to [Um $high $scale] um"
        if {$reach eq ""} {
            set text "there is no nwell at the $side side for $span"
        } elseif {$reach < 0} {
            set text "the nwell stops [Um [expr {-$reach}] $scale] um inside the $side side for $span"
        } else {
            set text "the nwell runs only [Um $reach $scale] um past the $side side for $span"
        }
        set tally [expr {$count == 1 ? "" : ", the shortest of $count stretches"}]
        Report nwell_edge [list $name] [Um $position $scale] [Um $low $scale] \
            "$text, short of the band [Um [dict get $sides bottom] $scale] to\
            [Um [dict get $sides top] $scale] um with its [Um $overhang $scale] um overhang$tally"
    }
}

proc gauge::check::wells::Notches {cell sides} {
    variable well
    set name  [dict get $cell name]
    set scale [dict get $cell scale]
    lassign [dict get $cell boundary] x1 y1 x2 y2

    set band [list $x1 [dict get $sides bottom] $x2 [dict get $sides top]]
    set open [gauge::rects::subtract [list $band] [gauge::shapes::gather $cell [list $well]]]
    if {![llength $open]} {
        return
    }

    # Largest uncovered piece, the first one on a tie
    set pieces [gauge::rects::connected $open]
    set worst ""
    set most 0
    foreach piece $pieces {
        set area [gauge::rects::area $piece]
        if {$area > $most} {
            set worst $piece
            set most $area
        }
    }
    lassign [gauge::rects::bbox $worst] left low right high
    set count [llength $pieces]
    set tally [expr {$count == 1 ? "" : ", the largest of $count pieces"}]
    Report nwell_notch [list $name] [Um $left $scale] [Um $low $scale] \
        "the nwell leaves [Um [expr {$right - $left}] $scale] x [Um [expr {$high - $low}] $scale] um\
        of the band uncovered, x = [Um $left $scale] to [Um $right $scale] um,\
        y = [Um $low $scale] to [Um $high $scale] um$tally"
}

# ---------------------------------------------------------------------------
# Joins
# ---------------------------------------------------------------------------

proc gauge::check::wells::Scaled {profile factor} {
    return [lmap segment $profile {
        lassign $segment y1 y2 reach
        list [expr {$y1 * $factor}] [expr {$y2 * $factor}] \
            [expr {$reach eq "" ? "" : $reach * $factor}]
    }]
}

# The worst stretch where two facing profiles leave a gap, as
# {y1 y2 reachA reachB sum}, a missing nwell counting as the widest gap
proc gauge::check::wells::Gap {facingA facingB} {
    set worst ""
    foreach segmentA $facingA {
        lassign $segmentA lowA highA reachA
        foreach segmentB $facingB {
            lassign $segmentB lowB highB reachB
            set low  [expr {max($lowA, $lowB)}]
            set high [expr {min($highA, $highB)}]
            if {$low >= $high} {
                continue
            }
            # Sides that only touch merge into one well, so a sum of zero is no gap
            if {$reachA ne "" && $reachB ne "" && $reachA + $reachB >= 0} {
                continue
            }
            set sum [expr {$reachA eq "" || $reachB eq "" ? "" : $reachA + $reachB}]
            if {$worst eq "" || [Shorter $sum [lindex $worst 4]]} {
                set worst [list $low $high $reachA $reachB $sum]
            }
        }
    }
    return $worst
}

# Every ordered pair and flip, judged once for each pair of profiles
proc gauge::check::wells::Joins {cells sides common} {
    variable flips

    set pairs [dict create]
    foreach cellA $cells {
        set nameA [dict get $cellA name]
        foreach flipA $flips {
            set facingA [dict get $sides $nameA [expr {$flipA eq "N" ? "right" : "left"}]]
            foreach cellB $cells {
                set nameB [dict get $cellB name]
                foreach flipB $flips {
                    set facingB [dict get $sides $nameB [expr {$flipB eq "N" ? "left" : "right"}]]
                    set key [list $facingA $facingB]
                    if {[dict exists $pairs $key]} {
                        dict set pairs $key count [expr {[dict get $pairs $key count] + 1}]
                    } else {
                        dict set pairs $key [dict create count 1 first [list $cellA $flipA $cellB $flipB]]
                    }
                }
            }
        }
    }

    dict for {key pair} $pairs {
        set worst [Gap {*}$key]
        if {$worst eq ""} {
            continue
        }
        lassign [dict get $pair first] cellA flipA cellB flipB
        lassign $worst low high reachA reachB sum
        set nameA [dict get $cellA name]
        set nameB [dict get $cellB name]
        set scaleA [dict get $cellA scale]
        lassign [dict get $cellA boundary] x1 y1 x2 y2
        set joint [expr {$flipA eq "N" ? $x2 : $x1}]

        set reaches {}
        foreach name [list $nameA $nameB] reach [list $reachA $reachB] {
            if {$reach eq ""} {
                lappend reaches "$name has no nwell there"
            } elseif {$reach < 0} {
                lappend reaches "$name stops [Um [expr {-$reach}] $common] um short of it"
            } else {
                lappend reaches "$name runs [Um $reach $common] um past it"
            }
        }
        set others [expr {[dict get $pair count] - 1}]
        set tally [expr {$others == 0 ? "" : ", and $others other joins have the same sides"}]
        set gap [expr {$sum eq "" ? "" : " [Um [expr {-$sum}] $common] um"}]
        Report nwell_join [list $nameA:$flipA $nameB:$flipB] [Um $joint $scaleA] [Um $low $common] \
            "the nwell leaves a${gap} gap across the joint for y = [Um $low $common] to\
            [Um $high $common] um ([join $reaches {, }])$tally"
    }
    return [dict size $pairs]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

proc gauge::check::wells::Devices {cell} {
    variable devices
    variable well
    set name     [dict get $cell name]
    set scale    [dict get $cell scale]
    set techfile [dict get $cell techfile]
    set nwell    [gauge::rects::merge [gauge::shapes::gather $cell [list $well]]]

    foreach {alias place} $devices {
        foreach type [gauge::shapes::expand $techfile [list $alias]] {
            if {![dict exists $cell rects $type]} {
                continue
            }
            foreach device [gauge::rects::connected [gauge::rects::merge [dict get $cell rects $type]]] {
                if {$place eq "inside"} {
                    set wrong [gauge::rects::subtract $device $nwell]
                    set where "outside"
                } else {
                    set wrong [gauge::rects::intersect $device $nwell]
                    set where "inside"
                }
                if {![llength $wrong]} {
                    continue
                }
                set extent [expr {[gauge::rects::area $wrong] == [gauge::rects::area $device] ? "wholly" : "partly"}]
                lassign [gauge::rects::bbox $device] left low right high
                lassign [gauge::rects::bbox $wrong] x y
                Report device_well [list $name] [Um $x $scale] [Um $y $scale] \
                    "$type ($alias) at x = [Um $left $scale] to [Um $right $scale] um,\
                    y = [Um $low $scale] to [Um $high $scale] um lies $extent $where nwell"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Distance to taps
# ---------------------------------------------------------------------------

# Squared distance from a point {x y} to a rect
proc gauge::check::wells::Distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {$dx * $dx + $dy * $dy}]
}

# a / b > c / d for positive denominators
proc gauge::check::wells::Greater {first second} {
    lassign $first a b
    lassign $second c d
    return [expr {$a * $d > $c * $b}]
}

# A fraction with its denominator made positive
proc gauge::check::wells::Positive {top bottom} {
    if {$bottom < 0} {
        return [list [expr {-$top}] [expr {-$bottom}]]
    }
    return [list $top $bottom]
}

# Within reach of one contact alone, because each grown contact is convex.
# The farthest corner of the box takes the larger offset on each axis.
proc gauge::check::wells::Near {box contacts reach2} {
    lassign $box x1 y1 x2 y2
    foreach contact $contacts {
        lassign $contact left bottom right top
        if {max($left - $x1, 0, $x2 - $right) ** 2 + max($bottom - $y1, 0, $y2 - $top) ** 2 <= $reach2} {
            return 1
        }
    }
    return 0
}

# Farthest point of a piece from a set of corners, as {square point}, the
# square a fraction {n d} and the point {X Y D} standing for (X/D, Y/D).
# Inside one nearest-corner cell the distance is convex, so the greatest
# lies on a corner of the piece, where a bisector crosses its edge, or at a
# point equidistant from three corners.
proc gauge::check::wells::Farthest {piece corners} {
    lassign $piece x1 y1 x2 y2

    # Corners that can be nearest somewhere in the piece
    set bound ""
    foreach corner $corners {
        lassign $corner cx cy
        set far 0
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            set far [expr {max($far, ($x - $cx) ** 2 + ($y - $cy) ** 2)}]
        }
        if {$bound eq "" || $far < $bound} {
            set bound $far
        }
    }
    set near {}
    foreach corner $corners {
        if {[Distance {*}$corner $piece] <= $bound} {
            lappend near $corner
        }
    }

    # Candidates
    set points [list [list $x1 $y1 1] [list $x2 $y1 1] [list $x1 $y2 1] [list $x2 $y2 1]]
    set count [llength $near]
    set bisectors [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $near $i] ax ay
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $near $j] bx by
            set a [expr {2 * ($bx - $ax)}]
            set b [expr {2 * ($by - $ay)}]
            set c [expr {$bx * $bx + $by * $by - $ax * $ax - $ay * $ay}]
            dict set bisectors $i,$j [list $a $b $c]
            if {$b != 0} {
                foreach x [list $x1 $x2] {
                    lassign [Positive [expr {$c - $a * $x}] $b] top bottom
                    if {$y1 * $bottom <= $top && $top <= $y2 * $bottom} {
                        lappend points [list [expr {$x * $bottom}] $top $bottom]
                    }
                }
            }
            if {$a != 0} {
                foreach y [list $y1 $y2] {
                    lassign [Positive [expr {$c - $b * $y}] $a] top bottom
                    if {$x1 * $bottom <= $top && $top <= $x2 * $bottom} {
                        lappend points [list $top [expr {$y * $bottom}] $bottom]
                    }
                }
            }
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [dict get $bisectors $i,$j] a1 b1 c1
            for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
                lassign [dict get $bisectors $i,$k] a2 b2 c2
                set determinant [expr {$a1 * $b2 - $a2 * $b1}]
                if {$determinant == 0} {
                    continue
                }
                set x [expr {$c1 * $b2 - $c2 * $b1}]
                set y [expr {$a1 * $c2 - $a2 * $c1}]
                if {$determinant < 0} {
                    lassign [list [expr {-$x}] [expr {-$y}] [expr {-$determinant}]] x y determinant
                }
                if {$x1 * $determinant <= $x && $x <= $x2 * $determinant
                        && $y1 * $determinant <= $y && $y <= $y2 * $determinant} {
                    lappend points [list $x $y $determinant]
                }
            }
        }
    }

    # Greatest of the least distances
    set best ""
    foreach point $points {
        lassign $point x y d
        set least ""
        foreach corner $near {
            lassign $corner cx cy
            set square [expr {($x - $cx * $d) ** 2 + ($y - $cy * $d) ** 2}]
            if {$least eq "" || $square < $least} {
                set least $square
            }
        }
        set square [list $least [expr {$d * $d}]]
        if {$best eq "" || [Greater $square [lindex $best 0]]} {
            set best [list $square $point]
        }
    }
    return $best
}

# Farthest point of a diffusion beyond reach, or empty when it is all within
# reach. Contacts grown straight out cover all but the corner regions, and
# there the distance to a contact is the distance to its nearest corner.
proc gauge::check::wells::Beyond {region contacts reach} {
    # A point exactly at the reach passes, although the rule text reads "<"
    set reach2 [expr {$reach * $reach}]
    if {![llength $contacts]} {
        lassign [gauge::rects::bbox $region] x y
        return [list "" [list $x $y 1]]
    }

    set grown {}
    set corners {}
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        lappend grown [list [expr {$x1 - $reach}] $y1 [expr {$x2 + $reach}] $y2] \
            [list $x1 [expr {$y1 - $reach}] $x2 [expr {$y2 + $reach}]]
        lappend corners [list $x1 $y1] [list $x2 $y1] [list $x1 $y2] [list $x2 $y2]
    }
    set corners [lsort -unique $corners]

    set worst ""
    foreach piece [gauge::rects::subtract $region $grown] {
        if {[Near $piece $contacts $reach2]} {
            continue
        }
        set found [Farthest $piece $corners]
        if {$worst eq "" || [Greater [lindex $found 0] [lindex $worst 0]]} {
            set worst $found
        }
    }
    if {$worst eq "" || ![Greater [lindex $worst 0] [list $reach2 1]]} {
        return ""
    }

    # On the edge of a grown contact the corner distance overstates, so the
    # distance to the contacts themselves is reported where it is beyond
    lassign [lindex $worst 1] x y d
    set least ""
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        set square [Distance $x $y [list [expr {$x1 * $d}] [expr {$y1 * $d}] [expr {$x2 * $d}] [expr {$y2 * $d}]]]
        if {$least eq "" || $square < $least} {
            set least $square
        }
    }
    set true [list $least [expr {$d * $d}]]
    if {[Greater $true [list $reach2 1]]} {
        lset worst 0 $true
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Placed cells
# ---------------------------------------------------------------------------

# Diffusion pieces and tap contacts of each rule, in the cell's units
proc gauge::check::wells::Latchup {cell} {
    variable latchup
    set techfile [dict get $cell techfile]
    set layers [dict create]
    dict for {rule spec} $latchup {
        foreach key {diffusion exclude taps} {
            dict set types $key [gauge::shapes::expand $techfile [dict get $spec $key]]
        }
        set diffusion [gauge::shapes::gather $cell [dict get $types diffusion]]
        set excluded  [gauge::shapes::gather $cell [dict get $types exclude]]
        set diffusion [gauge::rects::subtract $diffusion $excluded]
        set pieces [gauge::rects::connected $diffusion]
        dict set layers $rule pieces $pieces
        dict set layers $rule boxes [lmap piece $pieces {gauge::rects::bbox $piece}]
        dict set layers $rule taps [gauge::shapes::gather $cell [dict get $types taps]]
    }
    return $layers
}

proc gauge::check::wells::Place {rect factor transform} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    if {$b == 0} {
        set u1 [expr {$a * $x1 * $factor + $c}]
        set u2 [expr {$a * $x2 * $factor + $c}]
        set v1 [expr {$e * $y1 * $factor + $f}]
        set v2 [expr {$e * $y2 * $factor + $f}]
    } else {
        set u1 [expr {$b * $y1 * $factor + $c}]
        set u2 [expr {$b * $y2 * $factor + $c}]
        set v1 [expr {$d * $x1 * $factor + $f}]
        set v2 [expr {$d * $x2 * $factor + $f}]
    }
    return [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
}

# A point {X Y D} of the row in the instance's own units
proc gauge::check::wells::Unplace {point factor transform} {
    lassign $transform a b c d e f
    lassign $point x y denominator
    set u [expr {$x - $c * $denominator}]
    set v [expr {$y - $f * $denominator}]
    return [list [expr {$a * $u + $d * $v}] [expr {$b * $u + $e * $v}] [expr {$denominator * $factor}]]
}

proc gauge::check::wells::Orientation {transform} {
    set matrix [lmap index {0 1 3 4} {lindex $transform $index}]
    set names {
        {1 0 0 1} N  {-1 0 0 1} FN  {-1 0 0 -1} S  {1 0 0 -1} FS
        {0 -1 1 0} W  {0 1 -1 0} E  {0 1 1 0} FE  {0 -1 -1 0} FW
    }
    if {![dict exists $names $matrix]} {
        return ""
    }
    return [dict get $names $matrix]
}

# Worst diffusion of a placement beyond reach, for one rule. Instances are
# dicts of cell, layers, factor and transform in the placement's units.
proc gauge::check::wells::Judge {instances rule reach} {
    set reach2 [expr {$reach * $reach}]

    set contacts {}
    foreach instance $instances {
        foreach rect [dict get $instance layers $rule taps] {
            lappend contacts [Place $rect [dict get $instance factor] [dict get $instance transform]]
        }
    }

    set worst ""
    set beyond {}
    foreach instance $instances {
        set factor    [dict get $instance factor]
        set transform [dict get $instance transform]
        set index 0
        foreach piece [dict get $instance layers $rule pieces] box [dict get $instance layers $rule boxes] {
            incr index
            if {[Near [Place $box $factor $transform] $contacts $reach2]} {
                continue
            }
            set placed [lmap rect $piece {Place $rect $factor $transform}]
            set found [Beyond $placed $contacts $reach]
            if {$found eq ""} {
                continue
            }
            lappend beyond [list $instance $index]
            if {$worst eq "" || ([lindex $worst 0] ne "" && ([lindex $found 0] eq ""
                    || [Greater [lindex $found 0] [lindex $worst 0]]))} {
                set worst [list {*}$found $instance $index]
            }
        }
    }
    return [list $worst $beyond]
}

# ---------------------------------------------------------------------------
# Worst-case rows
# ---------------------------------------------------------------------------

proc gauge::check::wells::Tapless {layers} {
    dict for {rule entry} $layers {
        if {![llength [dict get $entry taps]]} {
            return 1
        }
    }
    return 0
}

# The rows are built in units no coarser than the tap's, so lengths that
# fit the tap fit every row
proc gauge::check::wells::Pitch {tap template} {
    set name  [dict get $tap name]
    set scale [dict get $tap scale]
    Units $template tap_reach $scale $name
    Units $template site_width $scale $name
    set pitch [Units $template tap_pitch $scale $name]
    lassign [dict get $tap boundary] x1 y1 x2 y2
    if {$pitch <= $x2 - $x1} {
        Fail "template tap_pitch [dict get $template tap_pitch] um leaves no room beside the\
            [Um [expr {$x2 - $x1}] $scale] um wide tap cell $name"
    }
}

# Rows of the tap, copies out to the pitch and the tap again, every copy
# orientation and every site shift of the copies between the taps
proc gauge::check::wells::WorstRows {cell tap template layers} {
    variable latchup
    variable flips
    set name    [dict get $cell name]
    set tapName [dict get $tap name]
    set common  [Common [list [dict get $cell scale] [dict get $tap scale]]]
    set factor    [Factor [dict get $cell scale] $common]
    set tapFactor [Factor [dict get $tap scale] $common]

    set reach [Units $template tap_reach $common "the rows of $name"]
    set pitch [Units $template tap_pitch $common "the rows of $name"]
    set site  [Units $template site_width $common "the rows of $name"]

    lassign [dict get $cell boundary] x1 y1 x2 y2
    lassign [dict get $tap boundary] tx1 ty1 tx2 ty2
    set width    [expr {($x2 - $x1) * $factor}]
    set tapWidth [expr {($tx2 - $tx1) * $tapFactor}]

    set copies [expr {($pitch - $tapWidth) / $width}]
    if {$copies >= 1} {
        set slack [expr {$pitch - $tapWidth - $copies * $width}]
        set far $pitch
    } else {
        set copies 1
        set slack 0
        set far [expr {$tapWidth + $width}]
    }

    set tapLayers [dict get $layers $tapName]
    set cellLayers [dict get $layers $name]
    set left  [dict create cell $tap layers $tapLayers factor $tapFactor flip N \
        transform [list 1 0 [expr {-$tx1 * $tapFactor}] 0 1 [expr {-$ty1 * $tapFactor}]]]
    set right [dict replace $left transform \
        [list 1 0 [expr {$far - $tx1 * $tapFactor}] 0 1 [expr {-$ty1 * $tapFactor}]]]

    set results [dict create]
    foreach rule [dict keys $latchup] {
        dict set results $rule [dict create worst "" beyond {} row ""]
    }
    foreach flip $flips {
        for {set shift 0} {$shift <= $slack} {incr shift $site} {
            set instances [list $left $right]
            for {set copy 0} {$copy < $copies} {incr copy} {
                set x [expr {$tapWidth + $shift + $copy * $width}]
                if {$flip eq "N"} {
                    set transform [list 1 0 [expr {$x - $x1 * $factor}] 0 1 [expr {-$y1 * $factor}]]
                } else {
                    set transform [list -1 0 [expr {$x + $x2 * $factor}] 0 1 [expr {-$y1 * $factor}]]
                }
                lappend instances [dict create cell $cell layers $cellLayers factor $factor \
                    flip $flip transform $transform copy [expr {$copy + 1}]]
            }

            foreach rule [dict keys $latchup] {
                lassign [Judge $instances $rule $reach] worst beyond
                foreach entry $beyond {
                    lassign $entry instance index
                    dict set results $rule beyond [lsort -unique \
                        [concat [dict get $results $rule beyond] [list "$flip $index"]]]
                }
                set kept [dict get $results $rule worst]
                if {$worst ne "" && ($kept eq "" || ([lindex $kept 0] ne ""
                        && ([lindex $worst 0] eq "" || [Greater [lindex $worst 0] [lindex $kept 0]])))} {
                    dict set results $rule worst $worst
                    dict set results $rule row [list $flip $shift]
                }
            }
        }
    }

    dict for {rule result} $results {
        set worst [dict get $result worst]
        if {$worst eq ""} {
            continue
        }
        lassign $worst square point instance index
        lassign [dict get $result row] flip shift
        set row "in the worst-case row of $tapName, $copies copies ($flip) shifted\
            [Um $shift $common] um and $tapName at [dict get $template tap_pitch] um pitch"
        set count [llength [dict get $result beyond]]
        set tally [expr {$count == 1 ? "" : ", the worst of $count pieces and orientations beyond reach"}]
        ReportReach $rule $instance $index $square $point $reach $common $row $tally
    }
}

proc gauge::check::wells::ReportReach {rule instance index square point reach common where tally} {
    variable latchup
    set spec  [dict get $latchup $rule]
    set cell  [dict get $instance cell]
    set scale [dict get $cell scale]
    set taps  [lindex [dict get $spec taps] 0]

    lassign [Unplace $point [dict get $instance factor] [dict get $instance transform]] x y denominator
    lassign $point rowX rowY rowDenominator
    set at "row point ([Um $rowX $common $rowDenominator], [Um $rowY $common $rowDenominator]) um"
    if {$square eq ""} {
        set distance "has no $taps in reach at all"
    } else {
        set distance "lies [Root $square $common] um from the nearest $taps, beyond the\
            [Um $reach $common] um reach of $rule,"
    }
    set label [dict get $cell name]
    if {[dict exists $instance flip] && [dict get $instance flip] ne ""} {
        append label :[dict get $instance flip]
    }
    set copy [expr {[dict exists $instance copy] ? " of copy [dict get $instance copy]" : ""}]
    Report tap_reach [list $label] [Um $x $scale $denominator] [Um $y $scale $denominator] \
        "[dict get $spec what] piece $index$copy $distance $where, at $at$tally"
}

# A cell that holds taps of both kinds is judged on its own taps
proc gauge::check::wells::Alone {cell template layers} {
    variable latchup
    set name  [dict get $cell name]
    set scale [dict get $cell scale]
    set reach [Units $template tap_reach $scale $name]
    set instance [dict create cell $cell layers [dict get $layers $name] factor 1 \
        transform {1 0 0 0 1 0} flip ""]
    foreach rule [dict keys $latchup] {
        lassign [Judge [list $instance] $rule $reach] worst beyond
        if {$worst eq ""} {
            continue
        }
        lassign $worst square point instance index
        set count [llength $beyond]
        set tally [expr {$count == 1 ? "" : ", the worst of $count pieces beyond reach"}]
        ReportReach $rule $instance $index $square $point $reach $scale "in the cell on its own taps" $tally
    }
}

proc gauge::check::wells::Widths {cell template} {
    set name  [dict get $cell name]
    set scale [dict get $cell scale]
    set reach [Units $template tap_reach $scale $name]
    lassign [dict get $cell boundary] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    if {$width <= 2 * $reach} {
        return
    }
    Report tap_reach [list $name] [Um [expr {$x1 + $x2}] $scale 2] [Um $y1 $scale] \
        "the cell is [Um $width $scale] um wide, more than twice the [Um $reach $scale] um tap\
        reach, so taps beside it leave its middle out of reach"
}

# ---------------------------------------------------------------------------
# Rows files
# ---------------------------------------------------------------------------

# Reads the placement in a .mag of cell uses, the cells given as records
proc gauge::check::wells::placement {path cells} {
    if {![llength $cells]} {
        Fail "rows file $path: no cells are given to place"
    }
    set text [gauge::shapes::contents $path "rows file"]
    if {[catch {gauge::shapes::parse $text $path} source]} {
        Fail "rows file $source"
    }

    set known [dict create]
    foreach cell $cells {
        dict set known [dict get $cell name] $cell
    }
    set first [lindex $cells 0]
    set tech [dict get $first tech]
    if {[dict get $source tech] ni [list "" $tech]} {
        Fail "rows file $path is drawn in [dict get $source tech], while the cells are in $tech"
    }
    if {![llength [dict get $source uses]]} {
        Fail "rows file $path places no cell"
    }

    set instances {}
    foreach use [dict get $source uses] {
        set name [dict get $use cell]
        set id [expr {[dict get $use id] eq "" ? $name : [dict get $use id]}]
        if {![dict exists $known $name]} {
            Fail "rows file $path places $name ($id), which is not given with --mag"
        }
        if {[dict exists $use array]} {
            Fail "rows file $path places $id as an array, which is not read (place each instance with its own use)"
        }
        if {![dict exists $use transform] || [llength [dict get $use transform]] != 6} {
            Fail "rows file $path places $id without a transform of six numbers"
        }
        set transform [dict get $use transform]
        if {[Orientation $transform] eq ""} {
            Fail "rows file $path places $id with the transform $transform, which is no orientation"
        }
        lappend instances [dict create cell $name id $id transform $transform]
    }

    # Units of the file from the kit's lambda
    lassign [dict get [gauge::shapes::technology [dict get $first techfile]] lambda] lambdaTop lambdaBottom
    lassign [dict get $source magscale] multiplier divisor
    set top    [expr {$lambdaTop * $multiplier}]
    set bottom [expr {$lambdaBottom * $divisor}]
    set divisorCommon [gauge::gcd $top $bottom]
    set scale [list [expr {$top / $divisorCommon}] [expr {$bottom / $divisorCommon}]]

    return [dict create name [file rootname [file tail $path]] path $path scale $scale \
        instances $instances rects [dict get $source rects]]
}

# Instances of a rows record in common units, the file's own paint first
proc gauge::check::wells::Arrange {placement cells template layers} {
    foreach key {name path scale instances rects} {
        if {![dict exists $placement $key]} {
            Fail "a rows record has no $key"
        }
    }
    set name [dict get $placement name]
    set known [dict create]
    foreach cell $cells {
        dict set known [dict get $cell name] $cell
    }

    set scales [list [dict get $placement scale]]
    foreach use [dict get $placement instances] {
        if {![dict exists $known [dict get $use cell]]} {
            Fail "rows file [dict get $placement path] places [dict get $use cell], which is not given with --mag"
        }
        lappend scales [dict get $known [dict get $use cell] scale]
    }
    set common [Common $scales]
    set rowFactor [Factor [dict get $placement scale] $common]
    set reach [Units $template tap_reach $common "rows file $name"]

    set own [dict create name $name scale [dict get $placement scale] rects [dict get $placement rects] \
        techfile [dict get [lindex $cells 0] techfile]]
    set instances [list [dict create cell $own layers [Latchup $own] factor $rowFactor \
        transform {1 0 0 0 1 0} flip "" id $name]]
    foreach use [dict get $placement instances] {
        set cell [dict get $known [dict get $use cell]]
        lassign [dict get $use transform] a b c d e f
        lappend instances [dict create cell $cell layers [dict get $layers [dict get $cell name]] \
            factor [Factor [dict get $cell scale] $common] \
            transform [list $a $b [expr {$c * $rowFactor}] $d $e [expr {$f * $rowFactor}]] \
            flip [Orientation [dict get $use transform]] id [dict get $use id]]
    }
    return [dict create name $name common $common reach $reach instances $instances]
}

proc gauge::check::wells::Rows {arranged} {
    variable latchup
    dict with arranged {}
    foreach rule [dict keys $latchup] {
        lassign [Judge $instances $rule $reach] worst beyond
        if {$worst eq ""} {
            continue
        }
        lassign $worst square point instance index
        set ids [lsort -unique [lmap entry $beyond {dict get [lindex $entry 0] id}]]
        set count [llength $ids]
        set tally [expr {$count == 1 ? "" : ", the worst of $count instances beyond reach"}]
        ReportReach $rule $instance $index $square $point $reach $common \
            "in instance [dict get $instance id] of rows file $name" $tally
    }
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc gauge::check::wells::run {context} {
    foreach key {template cells} {
        if {![dict exists $context $key]} {
            Fail "wells check: the run context has no $key"
        }
    }
    set template [dict get $context template]
    set cells    [dict get $context cells]
    set lef      [expr {[dict exists $context lef] ? [dict get $context lef] : {}}]
    set rows     [expr {[dict exists $context rows] ? [dict get $context rows] : {}}]
    Limits $template

    # Every input is judged readable before the first finding
    set layers [dict create]
    set rowCells {}
    set tap ""
    foreach cell $cells {
        gauge::shapes::validate $cell {scale boundary rects properties techfile}
        set name [dict get $cell name]
        dict set layers $name [Latchup $cell]
        if {[RowCell $cell $lef]} {
            lappend rowCells $cell
        }
        if {$name eq [dict get $template tap_cell]} {
            set tap $cell
        }
    }
    if {$tap eq "" && [llength $rowCells]} {
        Fail "the wells check needs the tap cell [dict get $template tap_cell] among the cells\
            (--mag), or leave wells out of --only"
    }
    set sides [dict create]
    foreach cell $rowCells {
        dict set sides [dict get $cell name] [Sides $cell $template]
    }
    if {$tap ne ""} {
        Pitch $tap $template
    }
    set arranged [lmap placement $rows {Arrange $placement $cells $template $layers}]

    # Band, sides and devices of each cell
    set facing [dict create]
    set common [Common [lmap cell $rowCells {dict get $cell scale}]]
    foreach cell $rowCells {
        set name [dict get $cell name]
        Edges $cell [dict get $sides $name]
        Notches $cell [dict get $sides $name]
        set factor [Factor [dict get $cell scale] $common]
        foreach side {left right} {
            dict set facing $name $side [Scaled [dict get $sides $name $side] $factor]
        }
    }
    foreach cell $cells {
        Devices $cell
    }
    set classes 0
    if {[llength $rowCells]} {
        set classes [Joins $rowCells $facing $common]
    }

    # Tap reach
    foreach cell $rowCells {
        if {[Tapless [dict get $layers [dict get $cell name]]]} {
            Widths $cell $template
            WorstRows $cell $tap $template $layers
        } else {
            Alone $cell $template $layers
        }
    }
    foreach placement $arranged {
        Rows $placement
    }

    set count [llength $rowCells]
    gauge::report::note "wells: joins [expr {4 * $count * $count}], distinct side pairs $classes,\
        rows files [llength $rows]"
    return
}
