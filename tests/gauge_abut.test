# ---------------------------------------------------------------------------
# gauge_abut.test  cases of the abut check, run inside Magic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $repo tests cases gauge abut]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder gauge_abut]
file delete -force $scratch
file mkdir $scratch

# Cells loaded here would otherwise lock out other runs
locking disable

foreach file {units table rects shapes report abut} {
    source [file join $repo gauge $file.tcl]
}
gauge::shapes::scratch [file join $scratch cells]

set template [gauge::table::load [file join $repo template ag12t.tcl]]
set serial   0
set notes    {}

# Notes are kept as well as printed
rename gauge::report::note gauge::report::PrintNote
proc gauge::report::note {text} {
    lappend ::notes $text
    PrintNote $text
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name.mag]
}

proc committed {name} {
    return [file join $::repo cells ag12t_$name ag12t_$name.mag]
}

proc failure {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Records are read once, so each case loads its cells a single time
proc record {path} {
    if {![dict exists $::records $path]} {
        dict set ::records $path [gauge::shapes::read $path]
    }
    return [dict get $::records $path]
}
set records [dict create]

# Runs the check on cell records and returns the rows of findings.tsv
proc judge_records {cells {changes {}} {lef {}}} {
    set folder [file join $::scratch run[incr ::serial]]
    gauge::report::open $folder 0
    set ::notes {}
    set table [dict merge $::template $changes]
    gauge::check::abut::run [dict create template $table cells $cells lef $lef options {}]

    set channel [open [file join $folder findings.tsv] r]
    set lines [lrange [split [string trimright [read $channel] \n] \n] 1 end]
    close $channel
    return [lmap line $lines {split $line \t}]
}

proc judge {paths {changes {}}} {
    return [judge_records [lmap path $paths {record $path}] $changes]
}

# Rule, cells and location of each finding
proc where {paths {changes {}}} {
    return [lmap row [judge $paths $changes] {lrange $row 1 4}]
}

# Findings of one rule, or of one join, as rule, cells and location
proc only {rows pattern} {
    set kept {}
    foreach row $rows {
        if {[string match $pattern [lindex $row 1]] || [string match $pattern [lindex $row 2]]} {
            lappend kept $row
        }
    }
    return $kept
}

proc places {rows} {
    return [lmap row $rows {lrange $row 1 4}]
}

proc details {rows} {
    return [lmap row $rows {lindex $row 5}]
}

# ---------------------------------------------------------------------------
# Committed cells
# ---------------------------------------------------------------------------

test gauge_abut-1.1 {the five committed ag12t cells give no abut finding} -body {
    judge [lsort [glob [file join $repo cells * *.mag]]]
} -result {}

test gauge_abut-1.2 {the note counts the joins, the profile classes and the pairs judged} -body {
    judge [lsort [glob [file join $repo cells * *.mag]]]
    set ::notes
} -result {{abut: 200 joins of 5 row cells (100 side by side, 100 across a rail), 2 side and 8 edge profile classes, 23 pairs of classes judged}}

test gauge_abut-1.3 {the tap against inv_1 gives no finding, its implant islands included} -body {
    list [judge [list [committed tap_1] [committed inv_1]]] \
         [judge [list [committed inv_1] [committed tap_1]]]
} -result {{} {}}

test gauge_abut-1.4 {inv_1 at magscale 1 4 shares every profile class with inv_1} -body {
    set rows [judge [list [committed inv_1] [file join $repo tests cases gauge grid inv_quarter.mag]]]
    list $rows $::notes
} -result {{} {{abut: 32 joins of 2 row cells (16 side by side, 16 across a rail), 1 side and 2 edge profile classes, 3 pairs of classes judged}}}

# ---------------------------------------------------------------------------
# Keep-outs
# ---------------------------------------------------------------------------

test gauge_abut-2.1 {poly one unit inside its keep-out on both sides} -body {
    set rows [judge [list [case keep_short]]]
    list [places $rows] [details $rows]
} -result {{{spacing_risk {keep_short:N | keep_short:N} 0.92 1}} {{poly ends 0.1 um from the joint on the left and 0.1 um on the right, inside its 0.105 um keep-out on both sides, and in 3 other joins of the same profiles (keep_short:N | keep_short:FN, keep_short:FN | keep_short:N, keep_short:FN | keep_short:FN)}}}

test gauge_abut-2.2 {poly exactly at its keep-out} -body {
    judge [list [case keep_exact]]
} -result {}

test gauge_abut-2.3 {a poly contact 0.19 um from the side meets its mirrored copy, as in dlxtp_1 before the npc.2 keep-out} -body {
    set rows [judge [list [case polycont_side]]]
    list [places $rows] [details $rows]
} -result {{{spacing_risk {polycont_side:N | polycont_side:FN} 0.92 2.825}} {{polycont ends 0.19 um from the joint on the left and 0.19 um on the right, inside its 0.235 um keep-out on both sides}}}

test gauge_abut-2.4 {the same contact 0.235 um from the side} -body {
    judge [list [case polycont_kept]]
} -result {}

test gauge_abut-2.5 {the polycont keep-out comes from the template} -body {
    set keepout [dict get $template edge_keepout]
    dict set keepout polycont 0.19
    judge [list [case polycont_side]] [list edge_keepout $keepout]
} -result {}

test gauge_abut-2.6 {unequal intrusions: the deepest is reported in each flip} -body {
    places [only [judge [list [case uneven] [case ramp]]] *ramp*]
} -result {{spacing_risk {uneven:N | ramp:N} 0.92 2} {spacing_risk {uneven:N | ramp:FN} 0.92 2} {spacing_risk {uneven:FN | ramp:N} 0.92 1} {spacing_risk {uneven:FN | ramp:FN} 0.92 1} {spacing_risk {ramp:N | ramp:N} 0.92 0.25} {spacing_risk {ramp:N | ramp:FN} 0.92 0.25} {spacing_risk {ramp:FN | ramp:N} 0.92 0.25}}

test gauge_abut-2.7 {the depths of the deepest overlap are given in each flip} -body {
    details [only [judge [list [case uneven] [case ramp]]] {uneven:* | ramp:*}]
} -result {{poly ends 0.09 um from the joint on the left and 0.1 um on the right, inside its 0.105 um keep-out on both sides, the deepest of 2 overlaps, and in 1 other join of the same profiles (ramp:FN | uneven:FN)} {poly ends 0.09 um from the joint on the left and 0.095 um on the right, inside its 0.105 um keep-out on both sides, the deepest of 2 overlaps, and in 1 other join of the same profiles (ramp:N | uneven:FN)} {poly ends 0.095 um from the joint on the left and 0.1 um on the right, inside its 0.105 um keep-out on both sides, the deepest of 2 overlaps, and in 1 other join of the same profiles (ramp:FN | uneven:N)} {poly ends 0.095 um from the joint on the left and 0.095 um on the right, inside its 0.105 um keep-out on both sides, the deepest of 2 overlaps, and in 1 other join of the same profiles (ramp:N | uneven:N)}}

test gauge_abut-2.8 {with ramp first, ramp | uneven is reported in the frame of ramp} -body {
    places [only [judge [list [case ramp] [case uneven]]] {ramp:* | uneven:*}]
} -result {{spacing_risk {ramp:N | uneven:N} 0.92 1} {spacing_risk {ramp:N | uneven:FN} 0.92 2} {spacing_risk {ramp:FN | uneven:N} 0.92 1} {spacing_risk {ramp:FN | uneven:FN} 0.92 2}}

test gauge_abut-2.9 {uneven against itself: the deeper of two overlaps in each flip, none where the intrusions miss in y} -body {
    places [judge [list [case uneven]]]
} -result {{spacing_risk {uneven:N | uneven:FN} 0.92 2} {spacing_risk {uneven:FN | uneven:N} 0.92 1}}

test gauge_abut-2.10 {poly near the bottom edge meets its copy across the rail, plain and mirrored} -body {
    set rows [only [judge [list [case edge_poly]]] spacing_risk]
    list [places $rows] [details $rows]
} -result {{{spacing_risk {edge_poly:N | edge_poly:FS} 0.2 0} {spacing_risk {edge_poly:N | edge_poly:S} 0.2 0}} {{across the bottom rail, poly ends 0.1 um from the joint in the first cell and 0.1 um in the second, inside its 0.105 um keep-out on both sides} {across the bottom rail, poly ends 0.1 um from the joint in the first cell and 0.1 um in the second, inside its 0.105 um keep-out on both sides, with the second cell 0.46 um to the left}}}

# ---------------------------------------------------------------------------
# Shared layers
# ---------------------------------------------------------------------------

test gauge_abut-3.1 {an nwell bottom one unit higher than inv_1's} -body {
    set rows [judge [list [committed inv_1] [case nwell_up]]]
    list [places $rows] [details $rows]
} -result {{{shared_mismatch {ag12t_inv_1:N | nwell_up:N} 1.38 1.9}} {{nwell at the joint spans y = 1.9 to 4.27 um on the left and y = 1.905 to 4.27 um on the right, and in 7 other joins of the same profiles (ag12t_inv_1:N | nwell_up:FN, ag12t_inv_1:FN | nwell_up:N, ag12t_inv_1:FN | nwell_up:FN, ...)}}}

test gauge_abut-3.2 {nwell short of the top edge, at the side and across the top rail} -body {
    places [only [judge [list [committed inv_1] [case nwell_low_top]]] {ag12t_inv_1:N | nwell_low_top:*}]
} -result {{shared_mismatch {ag12t_inv_1:N | nwell_low_top:N} 1.38 4.05} {shared_mismatch {ag12t_inv_1:N | nwell_low_top:FS} 0 4.08}}

test gauge_abut-3.3 {the mismatch across the rail names the stretch where the cells meet} -body {
    details [only [judge [list [committed inv_1] [case nwell_low_top]]] {ag12t_inv_1:N | nwell_low_top:FS}]
} -result {{across the top rail, nwell at the joint spans x = 0 to 0.92 um in the first cell and nothing in the second, where the cells meet from x = 0 to 0.92 um, and in 3 other joins of the same profiles (ag12t_inv_1:N | nwell_low_top:S, nwell_low_top:N | ag12t_inv_1:FS, nwell_low_top:N | ag12t_inv_1:S)}}

test gauge_abut-3.4 {nsdm of a neighbour that starts where inv_1's ends meets it at a corner} -body {
    set rows [judge [list [committed inv_1] [case implant_corner]]]
    list [places $rows] [details $rows]
} -match glob -result {{{shared_mismatch {ag12t_inv_1:N | implant_corner:N} 1.38 1.9}} {{nsdm meets nsdm across the joint only at a corner, at 1.9 um, and in 7 other joins*}}}

test gauge_abut-3.5 {an nsdm contact one unit shorter than the least width} -body {
    set rows [judge [list [committed inv_1] [case implant_short]]]
    list [places $rows] [details $rows]
} -match glob -result {{{shared_mismatch {ag12t_inv_1:N | implant_short:N} 1.38 1.525}} {{nsdm meets nsdm across the joint over 0.375 um (1.525 to 1.9 um), less than its 0.38 um least width, and in 7 other joins*}}}

test gauge_abut-3.6 {an nsdm contact exactly the least width} -body {
    judge [list [committed inv_1] [case implant_width]]
} -result {}

test gauge_abut-3.7 {the least implant width comes from the template} -body {
    places [judge [list [committed inv_1] [case implant_width]] {implant_width 0.385}]
} -result {{shared_mismatch {ag12t_inv_1:N | implant_width:N} 1.38 1.52}}

test gauge_abut-3.8 {two short nsdm contacts, the shorter below} -body {
    set rows [only [judge [list [committed inv_1] [case implant_two_low]]] *ag12t_inv_1*]
    list [places $rows] [details $rows]
} -match glob -result {{{shared_mismatch {ag12t_inv_1:N | implant_two_low:N} 1.38 0.5}} {{nsdm meets nsdm across the joint over 0.25 um (0.5 to 0.75 um), less than its 0.38 um least width, the shortest of 2 such contacts, and in 7 other joins*}}}

test gauge_abut-3.9 {two short nsdm contacts, the shorter above} -body {
    set rows [only [judge [list [committed inv_1] [case implant_two_high]]] *ag12t_inv_1*]
    list [places $rows] [details $rows]
} -match glob -result {{{shared_mismatch {ag12t_inv_1:N | implant_two_high:N} 1.38 1}} {{nsdm meets nsdm across the joint over 0.25 um (1 to 1.25 um), less than its 0.38 um least width, the shortest of 2 such contacts, and in 7 other joins*}}}

test gauge_abut-3.10 {psdm islands at the top edge meet over less than the width when the copy is mirrored} -body {
    set rows [judge [list [case edge_island]]]
    list [places $rows] [details $rows]
} -result {{{shared_mismatch {edge_island:N | edge_island:S} 0.16 4.08} {shared_mismatch {edge_island:N | edge_island:S} 0.3 4.08}} {{across the top rail, nsdm meets nsdm across the joint over 0.14 um (0.16 to 0.3 um), less than its 0.38 um least width, with the second cell 0.46 um to the left} {across the top rail, psdm meets psdm across the joint over 0.32 um (0.3 to 0.62 um), less than its 0.38 um least width}}}

test gauge_abut-3.11 {the same cell against inv_1, whose psdm covers the whole edge} -body {
    only [judge [list [committed inv_1] [case edge_island]]] *ag12t_inv_1*
} -result {}

# ---------------------------------------------------------------------------
# Inner wires
# ---------------------------------------------------------------------------

test gauge_abut-4.1 {inner li1 wires touching each side, one labelled} -body {
    set rows [only [judge [list [case inner_li]]] inner_on_side]
    list [places $rows] [details $rows]
} -result {{{inner_on_side inner_li 0 1.5} {inner_on_side inner_li 0.92 2.5}} {{locali of an inner net (A) ends on the left side at y = 1.5 to 2 um} {locali of an inner net ends on the right side at y = 2.5 to 2.7 um}}}

test gauge_abut-4.2 {the rails touch both sides and are no inner net} -body {
    only [judge [list [case keep_exact] [committed dlclkp_1]]] inner_on_side
} -result {}

# ---------------------------------------------------------------------------
# Inputs it can't judge
# ---------------------------------------------------------------------------

test gauge_abut-5.1 {a context without cells} -body {
    failure gauge::check::abut::run [dict create template $template]
} -result {{GAUGE INPUT} {context has no cells}}

test gauge_abut-5.2 {a template without edge_keepout} -body {
    failure gauge::check::abut::run [dict create template [dict remove $template edge_keepout] \
        cells [list [record [committed inv_1]]]]
} -result {{GAUGE INPUT} {template has no edge_keepout}}

test gauge_abut-5.3 {a keep-out on a layer the tech file does not know} -body {
    failure judge [list [committed inv_1]] {edge_keepout {allfrob 0.1}}
} -match glob -result {{GAUGE INPUT} {tech file *sky130A.tech has no type allfrob}}

test gauge_abut-5.4 {a MASKHINTS property of three numbers} -body {
    failure judge [list [committed inv_1] [case hints_garbled]]
} -match glob -result {{GAUGE INPUT} {hints_garbled: property MASKHINTS_NSDM "0 0 184" is not a list of rectangles}}

test gauge_abut-5.5 {no row cell among the cells} -body {
    failure judge [list [case block]]
} -result {{GAUGE INPUT} {no row cell to join: no cell has the LEF class CORE (block (BLOCK))}}

test gauge_abut-5.6 {a cell outside rows is left out and named in a note} -body {
    list [judge [list [committed inv_1] [case block]]] [lindex $::notes end]
} -result {{} {abut: cells outside rows, not joined: block (BLOCK)}}

test gauge_abut-5.7 {a keep-out that is not a whole number of units} -body {
    failure judge [list [committed inv_1]] {edge_keepout {poly 0.1025}}
} -match glob -result {{GAUGE INPUT} {template edge_keepout poly 0.1025 um is not a whole number*}}

test gauge_abut-5.8 {a garbled boundary} -body {
    set cell [record [committed inv_1]]
    dict set cell boundary {0 0 x 816}
    failure judge_records [list $cell]
} -match glob -result {{GAUGE INPUT} {ag12t_inv_1: boundary is garbled*}}

test gauge_abut-5.9 {a missing .mag never reaches the check} -body {
    failure judge [list [case no_such_cell]]
} -match glob -result {{GAUGE INPUT} {*no_such_cell.mag: no such .mag file}}

# ---------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
