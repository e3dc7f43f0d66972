# ---------------------------------------------------------------------------
# rects.test  cases of the rectangle set operations
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo gauge rects.tcl]
namespace import gauge::rects::*

# Error code and message of a call that should fail
proc failure {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return "no error: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Groups as sorted sets, so that the order of input does not matter
proc grouped {groups} {
    set sets {}
    foreach group $groups {
        lappend sets [merge $group]
    }
    return [lsort $sets]
}

# ---------------------------------------------------------------------------
# merge
# ---------------------------------------------------------------------------

test rects-1.1 {overlapping rects become bands without overlap} -body {
    merge {{0 0 10 10} {5 5 15 15}}
} -result {{0 0 10 5} {0 5 15 10} {5 10 15 15}}

test rects-1.2 {the same rects in the other order give the same set} -body {
    merge {{5 5 15 15} {0 0 10 10}}
} -result {{0 0 10 5} {0 5 15 10} {5 10 15 15}}

test rects-1.3 {rects sharing a vertical edge join} -body {
    list [merge {{0 0 10 10} {10 0 20 10}}] [merge {{10 0 20 10} {0 0 10 10}}]
} -result {{{0 0 20 10}} {{0 0 20 10}}}

test rects-1.4 {rects sharing a horizontal edge join} -body {
    merge {{0 10 10 20} {0 0 10 10}}
} -result {{0 0 10 20}}

test rects-1.5 {rects touching at a corner stay apart} -body {
    merge {{10 10 20 20} {0 0 10 10}}
} -result {{0 0 10 10} {10 10 20 20}}

test rects-1.6 {a gap of one unit stays} -body {
    merge {{0 0 10 10} {11 0 20 10}}
} -result {{0 0 10 10} {11 0 20 10}}

test rects-1.7 {the same area cut two ways merges to one form} -body {
    set across [merge {{0 0 30 10} {0 10 10 20} {0 20 30 30}}]
    set down   [merge {{0 0 10 30} {10 0 30 10} {10 20 30 30}}]
    list [expr {$across eq $down}] $across
} -result {1 {{0 0 30 10} {0 10 10 20} {0 20 30 30}}}

test rects-1.8 {duplicates and an empty set} -body {
    list [merge {{0 0 5 5} {0 0 5 5}}] [merge {}]
} -result {{{0 0 5 5}} {}}

test rects-1.9 {large and negative coordinates stay exact} -body {
    merge {{-1000000000000 -3 1000000000001 7} {1000000000001 -3 1000000000002 7}}
} -result {{-1000000000000 -3 1000000000002 7}}

# ---------------------------------------------------------------------------
# union, intersect, subtract
# ---------------------------------------------------------------------------

test rects-2.1 {subtract leaves a hole} -body {
    set ring [subtract {{0 0 30 30}} {{10 10 20 20}}]
    list $ring [area $ring]
} -result {{{0 0 30 10} {0 10 10 20} {20 10 30 20} {0 20 30 30}} 800}

test rects-2.2 {subtract at the edge leaves nothing of a covered rect} -body {
    subtract {{10 10 20 20}} {{10 10 20 20}}
} -result {}

test rects-2.3 {subtract one unit short of cover leaves a sliver} -body {
    subtract {{10 10 20 20}} {{10 10 20 19}}
} -result {{10 19 20 20}}

test rects-2.4 {subtract of a disjoint set changes nothing} -body {
    subtract {{0 0 10 10}} {{10 0 20 10}}
} -result {{0 0 10 10}}

test rects-2.5 {intersect gives the same set in both orders} -body {
    set a {{0 0 20 10} {0 10 5 30}}
    set b {{3 5 8 40}}
    list [intersect $a $b] [intersect $b $a]
} -result {{{3 5 8 10} {3 10 5 30}} {{3 5 8 10} {3 10 5 30}}}

test rects-2.6 {intersect of rects meeting at an edge is empty} -body {
    intersect {{0 0 10 10}} {{10 0 20 10}}
} -result {}

test rects-2.7 {union in both orders} -body {
    list [union {{0 0 10 10}} {{5 0 15 10}}] [union {{5 0 15 10}} {{0 0 10 10}}]
} -result {{{0 0 15 10}} {{0 0 15 10}}}

# ---------------------------------------------------------------------------
# area, bbox, contains
# ---------------------------------------------------------------------------

test rects-3.1 {area counts an overlap once} -body {
    area {{0 0 10 10} {5 5 15 15}}
} -result 175

test rects-3.2 {bbox in both orders} -body {
    list [bbox {{5 -5 15 15} {-2 0 10 10}}] [bbox {{-2 0 10 10} {5 -5 15 15}}]
} -result {{-2 -5 15 15} {-2 -5 15 15}}

test rects-3.3 {bbox of nothing is empty} -body {
    bbox {}
} -result {}

test rects-3.4 {contains a rect that reaches its edge} -body {
    contains {{0 0 10 10}} {{0 0 10 10}}
} -result 1

test rects-3.5 {does not contain a rect one unit past its edge} -body {
    contains {{0 0 10 10}} {{0 0 11 10}}
} -result 0

test rects-3.6 {contains across the seam of two rects} -body {
    contains {{0 0 10 10} {10 0 20 10}} {{5 2 15 8}}
} -result 1

# ---------------------------------------------------------------------------
# touches, connected
# ---------------------------------------------------------------------------

test rects-4.1 {a shared edge touches, in both orders} -body {
    list [touches {{0 0 10 10}} {{10 5 20 30}}] [touches {{10 5 20 30}} {{0 0 10 10}}]
} -result {1 1}

test rects-4.2 {a shared corner does not touch, in both orders} -body {
    list [touches {{0 0 10 10}} {{10 10 20 20}}] [touches {{10 10 20 20}} {{0 0 10 10}}]
} -result {0 0}

test rects-4.3 {overlap touches, a gap of one unit does not} -body {
    list [touches {{0 0 10 10}} {{9 9 20 20}}] [touches {{0 0 10 10}} {{11 0 20 10}}]
} -result {1 0}

test rects-4.4 {corner contact leaves two groups} -body {
    grouped [connected {{0 0 10 10} {10 10 20 20}}]
} -result {{{0 0 10 10}} {{10 10 20 20}}}

test rects-4.5 {an edge neighbour joins the corner pair into one group} -body {
    list [llength [connected {{0 0 10 10} {10 10 20 20} {10 0 20 10}}]] \
         [llength [connected {{10 0 20 10} {10 10 20 20} {0 0 10 10}}]]
} -result {1 1}

test rects-4.6 {groups do not depend on the order of input} -body {
    set rects {{0 0 10 10} {30 0 40 10} {10 10 20 20} {20 0 30 5} {10 0 20 10}}
    set reversed [lreverse $rects]
    list [expr {[grouped [connected $rects]] eq [grouped [connected $reversed]]}] \
         [llength [connected $rects]]
} -result {1 1}

test rects-4.7 {a long rect joins a neighbour far down the sweep} -body {
    llength [connected {{0 0 100 2} {1 10 2 11} {50 2 60 8} {99 -5 120 0}}]
} -result 2

test rects-4.8 {groups keep their rects in input order} -body {
    connected {{20 0 30 10} {50 50 60 60} {0 0 20 10}}
} -result {{{20 0 30 10} {0 0 20 10}} {{50 50 60 60}}}

# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

test rects-5.1 {a rect of three numbers fails} -body {
    failure merge {{0 0 10}}
} -result {{GAUGE INPUT} {not a rectangle: {0 0 10}}}

test rects-5.2 {a rect without width fails} -body {
    failure area {{5 0 5 10}}
} -result {{GAUGE INPUT} {rectangle without area: {5 0 5 10}}}

test rects-5.3 {a rect upside down fails} -body {
    failure connected {{0 10 10 0}}
} -result {{GAUGE INPUT} {rectangle without area: {0 10 10 0}}}

test rects-5.4 {a rect in microns fails} -body {
    failure subtract {{0 0 0.46 2.72}} {}
} -result {{GAUGE INPUT} {not an integer rectangle: {0 0 0.46 2.72}}}

test rects-5.5 {a garbled second operand fails} -body {
    failure touches {{0 0 1 1}} {{0 0 1 x}}
} -result {{GAUGE INPUT} {not an integer rectangle: {0 0 1 x}}}

test rects-5.6 {text that is not a list fails} -body {
    lassign [failure bbox "\{0 0 1 1"] code message
    list $code [string match "not a list of rectangles: *" $message]
} -result {{GAUGE INPUT} 1}

cleanupTests
