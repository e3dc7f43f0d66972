# ---------------------------------------------------------------------------
# gauge_grid.test  cases of the grid check, run inside Magic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $repo tests cases gauge grid]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder gauge_grid]
file delete -force $scratch
file mkdir $scratch

# Cells loaded here would otherwise lock out other runs
locking disable

foreach file {units table rects shapes report grid} {
    source [file join $repo gauge $file.tcl]
}
gauge::shapes::scratch [file join $scratch cells]

set template [gauge::table::load [file join $repo template ag12t.tcl]]
set serial   0

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name.mag]
}

proc failure {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Runs the check on cell records and returns the rows of findings.tsv
proc judge_records {cells {changes {}}} {
    set folder [file join $::scratch run[incr ::serial]]
    gauge::report::open $folder 0
    set table [dict merge $::template $changes]
    gauge::check::grid::run [dict create template $table cells $cells lef {} options {}]

    set channel [open [file join $folder findings.tsv] r]
    set lines [lrange [split [string trimright [read $channel] \n] \n] 1 end]
    close $channel
    return [lmap line $lines {split $line \t}]
}

proc judge_files {files {changes {}}} {
    set cells [lmap file $files {gauge::shapes::read $file}]
    return [judge_records $cells $changes]
}

# Check, rule, cell and location of each finding
proc where {args} {
    return [lmap row [judge_files {*}$args] {lrange $row 1 4}]
}

# Detail of each finding
proc details {args} {
    return [lmap row [judge_files {*}$args] {lindex $row 5}]
}

# ---------------------------------------------------------------------------
# Cells at the limits
# ---------------------------------------------------------------------------

test gauge_grid-1.1 {the five committed ag12t cells give no grid finding} -body {
    judge_files [lsort [glob [file join $repo cells * *.mag]]]
} -result {}

test gauge_grid-1.2 {inv_1 is 1.38 um wide and has an edge at 0.35 um, both on their limits} -body {
    set cell [gauge::shapes::read [file join $repo cells ag12t_inv_1 ag12t_inv_1.mag]]
    list [gauge::microns [lindex [dict get $cell boundary] 2] [dict get $cell scale]] \
        [gauge::microns [lindex [dict get $cell rects nmos] 0 1] [dict get $cell scale]] \
        [judge_records [list $cell]]
} -result {1.38 0.35 {}}

test gauge_grid-1.3 {a three-site cell with rails exactly in place passes} -body {
    where [list [case plain]]
} -result {}

test gauge_grid-1.4 {the same cell at magscale 1 4 passes} -body {
    where [list [case quarter_plain]]
} -result {}

test gauge_grid-1.5 {inv_1 with every coordinate doubled at magscale 1 4 passes} -body {
    set cell [gauge::shapes::read [case inv_quarter]]
    list [dict get $cell scale] [judge_records [list $cell]]
} -result {{5 2} {}}

# ---------------------------------------------------------------------------
# Off-grid edges
# ---------------------------------------------------------------------------

test gauge_grid-2.1 {an edge 0.0025 um off grid at magscale 1 4} -body {
    where [list [case quarter_offgrid]]
} -result {{offgrid quarter_offgrid 0.4325 0.35}}

test gauge_grid-2.2 {the finding names the edge and says it stands for its group} -body {
    details [list [case quarter_offgrid]]
} -result {{locali edge x = 0.4325 is off the 0.005 um grid, the only such edge on locali (one finding for each group)}}

test gauge_grid-2.3 {a label edge off grid is its own group} -body {
    list [where [list [case quarter_label]]] [details [list [case quarter_label]]]
} -match glob -result {{{offgrid quarter_label 0.4275 0.35}} {{locali label edge x = 0.4275 is off*}}}

test gauge_grid-2.4 {several edges give one finding for each type, with the first and the count} -body {
    list [where [list [case quarter_many]]] [details [list [case quarter_many]]]
} -match glob -result {{{offgrid quarter_many 0.4325 0.35} {offgrid quarter_many 0.7525 1}} {{locali edge x = 0.4325 * the first of 2 such edges on locali *} {metal1 edge x = 0.7525 * the first of 2 such edges on metal1 *}}}

test gauge_grid-2.5 {the grid comes from the template, so a 0.01 um grid finds odd edges at magscale 1 2} -body {
    where [list [case plain]] {grid 0.01}
} -result {{offgrid plain 0.145 0.35} {offgrid plain 0.145 0.35}}

test gauge_grid-2.6 {a grid finer than the cell's units puts every edge on it} -body {
    where [list [case plain]] {grid 0.001}
} -result {}

# ---------------------------------------------------------------------------
# Boundary
# ---------------------------------------------------------------------------

test gauge_grid-3.1 {a width one unit short of whole sites} -body {
    list [where [list [case width_short]]] [details [list [case width_short]]]
} -result {{{width width_short 1.375 0}} {{boundary width 1.375 um is 2 sites of 0.46 um and 0.455 um over}}}

test gauge_grid-3.2 {a height one unit short} -body {
    list [where [list [case height_short]]] [details [list [case height_short]]]
} -result {{{height height_short 0 4.075}} {{boundary height 4.075 um is not the template's 4.08 um}}}

test gauge_grid-3.3 {a copy shifted one unit in x is caught by origin and both rails} -body {
    where [list [case origin_x]]
} -result {{origin origin_x 0.005 0} {rail origin_x 0 -0.24} {rail origin_x 0 3.84}}

test gauge_grid-3.4 {a copy shifted one unit in y is caught by origin and both rails} -body {
    where [list [case origin_y]]
} -result {{origin origin_y 0 0.005} {rail origin_y 0 -0.24} {rail origin_y 0 3.84}}

test gauge_grid-3.5 {the site width comes from the template} -body {
    list [where [list [case plain]] {site_width 0.69}] [where [list [case plain]] {site_width 0.47}]
} -result {{} {{width plain 1.38 0}}}

test gauge_grid-3.6 {the height comes from the template, and the VPWR rail follows it} -body {
    where [list [case plain]] {height 4.075}
} -result {{height plain 0 4.08} {rail plain 0 3.835}}

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

test gauge_grid-4.1 {a rail one unit off its y} -body {
    list [where [list [case rail_up]]] [details [list [case rail_up]]]
} -result {{{rail rail_up 0 -0.24}} {{VGND rail (metal1 0.48 um wide on y = 0): metal1 leaves 1.38 x 0.005 um of the band uncovered, the largest of 5 faults}}}

test gauge_grid-4.2 {a rail one unit short of the boundary width} -body {
    list [where [list [case rail_short]]] [details [list [case rail_short]]]
} -result {{{rail rail_short 1.375 -0.24}} {{VGND rail (metal1 0.48 um wide on y = 0): metal1 leaves 0.005 x 0.48 um of the band uncovered, the only fault}}}

test gauge_grid-4.3 {a rail one unit past the boundary width} -body {
    list [where [list [case rail_past]]] [details [list [case rail_past]]]
} -result {{{rail rail_past 1.385 -0.24}} {{VGND rail (metal1 0.48 um wide on y = 0): metal1 runs 0.005 um past x = 1.38, the only fault}}}

test gauge_grid-4.4 {a rail one unit wider than the band at both ends} -body {
    list [where [list [case rail_wide]]] [details [list [case rail_wide]]]
} -result {{{rail rail_wide 0 4.325}} {{VPWR rail (metal1 0.48 um wide on y = 4.08): at x = 0 metal1 ends at y = 4.325 instead of 4.32, the largest of 2 faults}}}

test gauge_grid-4.5 {offsets of one and two units, the larger at the right end, is reported} -body {
    list [where [list [case rail_steps_12]]] [details [list [case rail_steps_12]]]
} -result {{{rail rail_steps_12 1.38 -0.23}} {{VGND rail (metal1 0.48 um wide on y = 0): at x = 1.38 metal1 ends at y = -0.23 instead of -0.24, the largest of 6 faults}}}

test gauge_grid-4.6 {offsets of two and one units, the larger at the left end, is reported} -body {
    list [where [list [case rail_steps_21]]] [details [list [case rail_steps_21]]]
} -result {{{rail rail_steps_21 0 -0.23}} {{VGND rail (metal1 0.48 um wide on y = 0): at x = 0 metal1 ends at y = -0.23 instead of -0.24, the largest of 6 faults}}}

test gauge_grid-4.7 {a notch at the rail's end is measured at the end, not by the gap's width} -body {
    list [where [list [case rail_notch]]] [details [list [case rail_notch]]]
} -result {{{rail rail_notch 1.38 0.2}} {{VGND rail (metal1 0.48 um wide on y = 0): at x = 1.38 metal1 ends at y = 0.2 instead of 0.24, the largest of 2 faults}}}

test gauge_grid-4.8 {the rail layer and width come from the template} -body {
    list [lsort -unique [lmap row [where [list [case plain]] {rail_layer metal2}] {lindex $row 0}]] \
        [llength [where [list [case plain]] {rail_width 0.47}]]
} -result {rail 2}

# ---------------------------------------------------------------------------
# Pin layer
# ---------------------------------------------------------------------------

test gauge_grid-5.1 {a signal label on metal1} -body {
    list [where [list [case pin_metal1]]] [details [list [case pin_metal1]]]
} -result {{{pin_layer pin_metal1 0.145 1.365}} {{signal port A is labelled on metal1, not on locali}}}

test gauge_grid-5.2 {the pin layer comes from the template} -body {
    where [list [case pin_metal1]] {pin_layer metal1}
} -result {}

test gauge_grid-5.3 {a clock label on metal1} -body {
    where [list [case pin_clock]]
} -result {{pin_layer pin_clock 0.145 1.365}}

test gauge_grid-5.4 {a port labelled twice off the layer gives one finding at the first label} -body {
    list [where [list [case pin_twice]]] [details [list [case pin_twice]]]
} -result {{{pin_layer pin_twice 0.145 1.5}} {{signal port A is labelled on metal1, not on locali, the first of 2 such labels}}}

test gauge_grid-5.5 {a port without a use is passed over, as the kit's rails have none} -body {
    where [list [case pin_no_use]]
} -result {}

# ---------------------------------------------------------------------------
# Inputs it can't judge
# ---------------------------------------------------------------------------

# Read once; when this fails, each case below fails on its own
if {[catch {gauge::shapes::read [case plain]} plainCell]} {
    puts "reading plain.mag failed: $plainCell"
    set plainCell {}
}

test gauge_grid-6.1 {a context without cells} -body {
    failure gauge::check::grid::run [dict create template $template]
} -result {{GAUGE INPUT} {context has no cells}}

test gauge_grid-6.2 {a garbled boundary} -body {
    set cell $plainCell
    dict set cell boundary {0 0 x 816}
    failure judge_records [list $cell]
} -match glob -result {{GAUGE INPUT} {plain: boundary is garbled*}}

test gauge_grid-6.3 {a cell record without rects} -body {
    failure judge_records [list [dict remove $plainCell rects]]
} -result {{GAUGE INPUT} {cell record plain has no rects}}

test gauge_grid-6.4 {a template without grid} -body {
    failure gauge::check::grid::run [dict create template [dict remove $template grid] cells [list $plainCell]]
} -result {{GAUGE INPUT} {template has no grid}}

test gauge_grid-6.5 {a zero grid} -body {
    failure judge_records [list $plainCell] {grid 0}
} -result {{GAUGE INPUT} {template grid 0 um is not a positive length}}

test gauge_grid-6.6 {a rail width of odd units fails before any finding of the cell before it} -body {
    set shifted [gauge::shapes::read [case origin_x]]
    list [failure judge_records [list $shifted $plainCell] {rail_width 0.485}] [gauge::report::count]
} -match glob -result {{{GAUGE INPUT} {origin_x: template rail_width 0.485 um is an odd number of the cell's units*}} 0}

test gauge_grid-6.7 {a type the tech file cannot place} -body {
    set cell $plainCell
    dict set cell rects frobnicate {{0 0 10 10}}
    failure judge_records [list $cell]
} -match glob -result {{GAUGE INPUT} {plain: type frobnicate has no layers in *sky130A.tech}}

test gauge_grid-6.8 {a missing .mag never reaches the check} -body {
    failure judge_files [list [case no_such_cell]]
} -match glob -result {{GAUGE INPUT} {*no_such_cell.mag: no such .mag file}}

test gauge_grid-6.9 {a label without its port field} -body {
    set cell $plainCell
    dict set cell labels [list [dict remove [lindex [dict get $cell labels] 0] port]]
    failure judge_records [list $cell]
} -result {{GAUGE INPUT} {plain: a label has no port}}

test gauge_grid-6.10 {a label with its corners out of order} -body {
    set cell $plainCell
    dict set cell labels [list [dict replace [lindex [dict get $cell labels] 0] rect {10 10 0 0}]]
    failure judge_records [list $cell]
} -result {{GAUGE INPUT} {plain: a label is garbled (corners out of order)}}

# ---------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
