# ---------------------------------------------------------------------------
# rects.tcl  exact set operations on integer rectangles
# ---------------------------------------------------------------------------

namespace eval gauge::rects {
    namespace export union subtract intersect merge area bbox contains \
        touches connected check
}

# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

# Every rect is {x1 y1 x2 y2} in integers with x1 < x2 and y1 < y2
proc gauge::rects::check {rects} {
    if {[catch {llength $rects}]} {
        return -code error -errorcode {GAUGE INPUT} "not a list of rectangles: $rects"
    }
    foreach rect $rects {
        if {[catch {llength $rect} count] || $count != 4} {
            return -code error -errorcode {GAUGE INPUT} "not a rectangle: {$rect}"
        }
        foreach value $rect {
            if {![string is entier -strict $value]} {
                return -code error -errorcode {GAUGE INPUT} "not an integer rectangle: {$rect}"
            }
        }
        lassign $rect x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} {
            return -code error -errorcode {GAUGE INPUT} "rectangle without area: {$rect}"
        }
    }
    return $rects
}

# ---------------------------------------------------------------------------
# Intervals within one band
# ---------------------------------------------------------------------------

# Sorted, disjoint intervals; abutting ones are joined
proc gauge::rects::Spans {intervals} {
    set spans {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $spans] && $low <= [lindex $spans end 1]} {
            if {$high > [lindex $spans end 1]} {
                lset spans end 1 $high
            }
        } else {
            lappend spans [list $low $high]
        }
    }
    return $spans
}

proc gauge::rects::Combine {operation spansA spansB} {
    set points {}
    foreach span [concat $spansA $spansB] {
        lappend points {*}$span
    }
    set points [lsort -integer -unique $points]

    set result {}
    set indexA 0
    set indexB 0
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        while {$indexA < [llength $spansA] && [lindex $spansA $indexA 1] <= $low} {
            incr indexA
        }
        while {$indexB < [llength $spansB] && [lindex $spansB $indexB 1] <= $low} {
            incr indexB
        }
        set inA [expr {$indexA < [llength $spansA] && [lindex $spansA $indexA 0] <= $low}]
        set inB [expr {$indexB < [llength $spansB] && [lindex $spansB $indexB 0] <= $low}]
        switch -- $operation {
            or    { set keep [expr {$inA || $inB}] }
            and   { set keep [expr {$inA && $inB}] }
            minus { set keep [expr {$inA && !$inB}] }
        }
        if {!$keep} {
            continue
        }
        if {[llength $result] && [lindex $result end 1] == $low} {
            lset result end 1 $high
        } else {
            lappend result [list $low $high]
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Band sweep
# ---------------------------------------------------------------------------

# Cuts both sets into horizontal bands at every y edge, combines the spans
# of each band and joins equal spans of adjacent bands into one rect. The
# result depends only on the covered area, so it is canonical.
proc gauge::rects::Boolean {operation rectsA rectsB} {
    check $rectsA
    check $rectsB

    set edges {}
    foreach rect [concat $rectsA $rectsB] {
        lassign $rect x1 y1 x2 y2
        lappend edges $y1 $y2
    }
    set edges [lsort -integer -unique $edges]

    set sortedA [lsort -integer -index 1 $rectsA]
    set sortedB [lsort -integer -index 1 $rectsB]
    set nextA 0
    set nextB 0
    set activeA {}
    set activeB {}
    set open [dict create]
    set result {}

    foreach bottom [lrange $edges 0 end-1] top [lrange $edges 1 end] {

        # Rects covering this band
        while {$nextA < [llength $sortedA] && [lindex $sortedA $nextA 1] <= $bottom} {
            lappend activeA [lindex $sortedA $nextA]
            incr nextA
        }
        while {$nextB < [llength $sortedB] && [lindex $sortedB $nextB 1] <= $bottom} {
            lappend activeB [lindex $sortedB $nextB]
            incr nextB
        }
        set activeA [Active $activeA $bottom]
        set activeB [Active $activeB $bottom]

        set intervalsA {}
        foreach rect $activeA {
            lappend intervalsA [list [lindex $rect 0] [lindex $rect 2]]
        }
        set intervalsB {}
        foreach rect $activeB {
            lappend intervalsB [list [lindex $rect 0] [lindex $rect 2]]
        }
        set spans [Combine $operation [Spans $intervalsA] [Spans $intervalsB]]

        # Extend, start and close rects
        set still [dict create]
        foreach span $spans {
            if {[dict exists $open $span]} {
                dict set still $span [dict get $open $span]
            } else {
                dict set still $span $bottom
            }
        }
        dict for {span start} $open {
            if {![dict exists $still $span]} {
                lappend result [list [lindex $span 0] $start [lindex $span 1] $bottom]
            }
        }
        set open $still
    }
    dict for {span start} $open {
        lappend result [list [lindex $span 0] $start [lindex $span 1] [lindex $edges end]]
    }

    return [Order $result]
}

# Drops the rects that end at or below this band
proc gauge::rects::Active {rects bottom} {
    set kept {}
    foreach rect $rects {
        if {[lindex $rect 3] > $bottom} {
            lappend kept $rect
        }
    }
    return $kept
}

# Bottom to top, then left to right
proc gauge::rects::Order {rects} {
    set rects [lsort -integer -index 2 $rects]
    set rects [lsort -integer -index 3 $rects]
    set rects [lsort -integer -index 0 $rects]
    return [lsort -integer -index 1 $rects]
}

# ---------------------------------------------------------------------------
# Set operations
# ---------------------------------------------------------------------------

proc gauge::rects::merge {rects} {
    return [Boolean or $rects {}]
}

proc gauge::rects::union {rectsA rectsB} {
    return [Boolean or $rectsA $rectsB]
}

proc gauge::rects::intersect {rectsA rectsB} {
    return [Boolean and $rectsA $rectsB]
}

proc gauge::rects::subtract {rectsA rectsB} {
    return [Boolean minus $rectsA $rectsB]
}

# Overlaps are counted once
proc gauge::rects::area {rects} {
    set total 0
    foreach rect [merge $rects] {
        lassign $rect x1 y1 x2 y2
        incr total [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

# Empty for an empty set
proc gauge::rects::bbox {rects} {
    check $rects
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left}   { set left $x1 }
        if {$y1 < $bottom} { set bottom $y1 }
        if {$x2 > $right}  { set right $x2 }
        if {$y2 > $top}    { set top $y2 }
    }
    return [list $left $bottom $right $top]
}

# True when the outer set covers every point of the inner set
proc gauge::rects::contains {outer inner} {
    return [expr {[llength [subtract $inner $outer]] == 0}]
}

# ---------------------------------------------------------------------------
# Contact between rects
# ---------------------------------------------------------------------------

# Overlap or a shared edge of positive length; a shared corner is no contact
proc gauge::rects::Meet {rectA rectB} {
    lassign $rectA ax1 ay1 ax2 ay2
    lassign $rectB bx1 by1 bx2 by2
    set overlapX [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set overlapY [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($overlapX > 0 && $overlapY >= 0) || ($overlapX >= 0 && $overlapY > 0)}]
}

proc gauge::rects::touches {rectsA rectsB} {
    check $rectsA
    check $rectsB
    foreach rectA $rectsA {
        foreach rectB $rectsB {
            if {[Meet $rectA $rectB]} {
                return 1
            }
        }
    }
    return 0
}

# Groups of the given rects, each group in input order, groups in order of
# their first rect
proc gauge::rects::connected {rects} {
    check $rects
    set count [llength $rects]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }

    # Sweep in x so that only rects whose x spans meet are compared
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        lappend order [list [lindex $rects $index 0] $index]
    }
    set order [lsort -integer -index 0 $order]
    for {set first 0} {$first < $count} {incr first} {
        set indexA [lindex $order $first 1]
        set rectA [lindex $rects $indexA]
        set right [lindex $rectA 2]
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $order $second] left indexB
            if {$left > $right} {
                break
            }
            if {[Meet $rectA [lindex $rects $indexB]]} {
                set rootA [Root parent $indexA]
                set rootB [Root parent $indexB]
                if {$rootA != $rootB} {
                    lset parent [expr {max($rootA, $rootB)}] [expr {min($rootA, $rootB)}]
                }
            }
        }
    }

    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [Root parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}

proc gauge::rects::Root {parentName index} {
    upvar 1 $parentName parent
    set root $index
    while {[lindex $parent $root] != $root} {
        set root [lindex $parent $root]
    }
    while {[lindex $parent $index] != $root} {
        set next [lindex $parent $index]
        lset parent $index $root
        set index $next
    }
    return $root
}
