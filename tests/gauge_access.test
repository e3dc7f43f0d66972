# ---------------------------------------------------------------------------
# gauge_access.test  cases of the access check, run inside Magic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $repo tests cases gauge access]
set launcher [file join $repo bin aglet-gauge]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder gauge_access]
file delete -force $scratch
file mkdir $scratch

# Cells loaded here would otherwise lock out other runs
locking disable

foreach file {units table rects shapes report access} {
    source [file join $repo gauge $file.tcl]
}
gauge::shapes::scratch [file join $scratch cells]

set templatePath [file join $repo template ag12t.tcl]
set template     [gauge::table::load $templatePath]
set serial       0
set records      [dict create]
set notes        {}
set folder       ""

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

# Each file is read through Magic once
proc record {path} {
    if {![dict exists $::records $path]} {
        dict set ::records $path [gauge::shapes::read $path]
    }
    return [dict get $::records $path]
}

proc read_rows {path} {
    set channel [open $path r]
    set lines [lrange [split [string trimright [read $channel] \n] \n] 1 end]
    close $channel
    return [lmap line $lines {split $line \t}]
}

# Runs the check on cell records and returns the rows of findings.tsv
proc judge_records {cells {changes {}}} {
    set ::folder [file join $::scratch run[incr ::serial]]
    gauge::report::open $::folder 0
    set ::notes {}
    set table [dict merge $::template $changes]
    gauge::check::access::run [dict create template $table cells $cells lef {} options {}]
    return [read_rows [file join $::folder findings.tsv]]
}

proc judge {paths {changes {}}} {
    return [judge_records [lmap path $paths {record $path}] $changes]
}

# Rule, cell and location of each finding
proc where {paths {changes {}}} {
    return [lmap row [judge $paths $changes] {lrange $row 1 4}]
}

proc details {paths {changes {}}} {
    return [lmap row [judge $paths $changes] {lindex $row 5}]
}

# Rows of access.tsv after a run
proc crossings {paths {changes {}}} {
    judge $paths $changes
    return [read_rows [file join $::folder access.tsv]]
}

proc counts {paths {changes {}}} {
    return [lmap row [crossings $paths $changes] {lrange $row 0 2}]
}

# Copy of a case mirrored about its vertical axis, under a name of its own
proc mirrored {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    regexp -line {^string FIXED_BBOX 0 0 (\d+) \d+$} $text -> width

    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(rect|rlabel (\S+)) (-?\d+) (-?\d+) (-?\d+) (-?\d+)(.*)$} $line -> head - x1 y1 x2 y2 tail]} {
            set line "$head [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2$tail"
        }
        lappend lines $line
    }
    set path [file join $::scratch mirrored ${name}_mirrored.mag]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Exit code and the FINDING and GAUGE lines of a launcher run
proc verdict {args} {
    set code 0
    if {[catch {exec $::launcher {*}$args < /dev/null 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "$kind $output"}]
    }
    set lines [split [string trimright $output \n] \n]
    return [list $code [lsearch -all -inline -regexp $lines {^(FINDING|GAUGE)}]]
}

proc out {name} {
    return [file join $::scratch runs $name]
}

# ---------------------------------------------------------------------------
# Committed cells
# ---------------------------------------------------------------------------

test gauge_access-1.1 {the five committed ag12t cells give no access finding} -body {
    judge [lsort [glob [file join $repo cells * *.mag]]]
} -result {}

test gauge_access-1.2 {usable crossings of each pin of the committed cells} -body {
    counts [lsort [glob [file join $repo cells * *.mag]]]
} -result {{ag12t_dlclkp_1 CLK 2} {ag12t_dlclkp_1 GATE 1} {ag12t_dlclkp_1 GCLK 4} {ag12t_dlxtp_1 D 2} {ag12t_dlxtp_1 GATE 3} {ag12t_dlxtp_1 Q 4} {ag12t_inv_1 A 2} {ag12t_inv_1 Y 7}}

test gauge_access-1.3 {dlclkp_1 GATE has one crossing and is named fragile in the summary} -body {
    judge [lsort [glob [file join $repo cells * *.mag]]]
    set notes
} -result {{access: 8 signal pins in 5 cells, fewest usable crossings 1 (ag12t_dlclkp_1 GATE), most 7, each pin's crossings in access.tsv} {access: fragile, a single usable crossing: ag12t_dlclkp_1 GATE at 2.53:1.87}}

test gauge_access-1.4 {inv_1 crossings lie on the site tracks x = 0.23 and 1.15 um} -body {
    lmap row [crossings [list [committed inv_1]]] {lindex $row 3}
} -result {{0.23:1.53 0.23:1.87} {1.15:0.51 1.15:0.85 1.15:1.19 1.15:1.53 1.15:1.87 1.15:2.21 1.15:2.55}}

# ---------------------------------------------------------------------------
# Metal1 spacing
# ---------------------------------------------------------------------------

test gauge_access-2.1 {metal1 one unit too close beside the only crossing} -body {
    list [where [list [case spacing_short]]] [details [list [case spacing_short]]]
} -result {{{no_access spacing_short 0.145 1.7}} {{signal port A has no usable crossing, the one on its locali is blocked: at (0.23, 1.87) um both metal1 pads come within 0.14 um of other metal1 (0.48 1.7 0.75 2.04 um)}}}

test gauge_access-2.2 {metal1 at exactly the spacing beside the crossing passes with the narrow pad} -body {
    list [where [list [case spacing_exact]]] [crossings [list [case spacing_exact]]]
} -result {{} {{spacing_exact A 1 0.23:1.87}}}

test gauge_access-2.3 {metal1 above, one unit too close for the flatter pad} -body {
    where [list [case above_short]]
} -result {{no_access above_short 0.145 1.7}}

test gauge_access-2.4 {metal1 above at exactly the spacing from the flatter pad passes} -body {
    list [where [list [case above_exact]]] [counts [list [case above_exact]]]
} -result {{} {{above_exact A 1}}}

test gauge_access-2.5 {at magscale 1 4, metal1 0.0025 um too close} -body {
    list [where [list [case quarter_short]]] [details [list [case quarter_short]]]
} -match glob -result {{{no_access quarter_short 0.145 1.7}} {{*(0.4825 1.7 0.75 2.04 um)}}}

test gauge_access-2.6 {at magscale 1 4, metal1 at exactly the spacing passes} -body {
    list [where [list [case quarter_exact]]] [counts [list [case quarter_exact]]]
} -result {{} {{quarter_exact A 1}}}

test gauge_access-2.7 {metal1 of the pin's own net over the crossing does not block it} -body {
    list [where [list [case own_metal]]] [counts [list [case own_metal]]]
} -result {{} {{own_metal A 1}}}

test gauge_access-2.8 {the same metal1 without its via belongs to no net of the pin and blocks} -body {
    where [list [case foreign_metal]]
} -result {{no_access foreign_metal 0.145 1.7}}

test gauge_access-2.9 {the VGND rail blocks once the spacing passes it by one unit} -body {
    list [counts [list [case rail_near]]] \
        [where [list [case rail_near]] {m1_spacing 0.155}] \
        [where [list [case rail_near]] {m1_spacing 0.16}]
} -result {{{rail_near A 1}} {} {{no_access rail_near 0.145 0.425}}}

test gauge_access-2.10 {of two blocking shapes the lower is named, in the plain and the mirrored copy} -body {
    list [details [list [case two_blockers]]] [details [list [mirrored two_blockers]]]
} -match glob -result {{{*at (0.23, 1.87) um both metal1 pads come within 0.14 um of other metal1 (0.48 1.7 0.75 2.04 um)}} {{*at (0.69, 1.87) um both metal1 pads come within 0.14 um of other metal1 (0.17 1.7 0.44 2.04 um)}}}

# ---------------------------------------------------------------------------
# Via on li1
# ---------------------------------------------------------------------------

test gauge_access-3.1 {li1 exactly the via passes} -body {
    list [where [list [case pad_exact]]] [crossings [list [case pad_exact]]]
} -result {{} {{pad_exact A 1 0.23:1.87}}}

test gauge_access-3.2 {li1 one unit short of the via} -body {
    list [where [list [case pad_short]]] [details [list [case pad_short]]]
} -result {{{no_access pad_short 0.145 1.785}} {{signal port A has no usable crossing, the one on its locali is blocked: at (0.23, 1.87) um the 0.17 um via does not lie on locali with 0 um enclosure}}}

test gauge_access-3.3 {an li1 enclosure of one unit fails on li1 exactly the via} -body {
    where [list [case pad_exact]] {via_li_enclosure 0.005}
} -result {{no_access pad_exact 0.145 1.785}}

test gauge_access-3.4 {a via of an odd number of units is judged on half units} -body {
    list [counts [list [case pad_exact]] {via_size 0.165}] \
        [where [list [case pad_exact]] {via_size 0.175}]
} -result {{{pad_exact A 1}} {{no_access pad_exact 0.145 1.785}}}

test gauge_access-3.5 {a pin label on li1 over no li1 is a finding} -body {
    list [where [list [case no_li]]] [details [list [case no_li]]] [counts [list [case no_li]]]
} -result {{{no_access no_li 0.145 1.785}} {{signal port A is labelled on locali over no locali shape}} {{no_li A 0}}}

# ---------------------------------------------------------------------------
# Mirror
# ---------------------------------------------------------------------------

test gauge_access-4.1 {a cell mirrored about its vertical axis keeps its crossing counts} -body {
    set plain [lmap row [counts [list [case mirror]]] {lrange $row 1 2}]
    set flipped [lmap row [counts [list [mirrored mirror]]] {lrange $row 1 2}]
    list $plain $flipped
} -result {{{A 4} {B 1}} {{A 4} {B 1}}}

test gauge_access-4.2 {the mirrored crossings are the plain ones at 0.92 um - x} -body {
    list [lmap row [crossings [list [case mirror]]] {lindex $row 3}] \
        [lmap row [crossings [list [mirrored mirror]]] {lindex $row 3}]
} -result {{{0.23:1.19 0.23:1.53 0.23:1.87 0.23:2.21} 0.69:1.87} {{0.69:1.19 0.69:1.53 0.69:1.87 0.69:2.21} 0.23:1.87}}

test gauge_access-4.3 {tracks off the site grid lose the mirror, so the case can tell} -body {
    list [counts [list [case mirror]] {access_x {0.17 0.34}}] \
        [counts [list [mirrored mirror]] {access_x {0.17 0.34}}]
} -result {{{mirror A 0} {mirror B 0}} {{mirror_mirrored A 4} {mirror_mirrored B 0}}}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

test gauge_access-5.1 {the fewer crossings on the first pin} -body {
    judge [list [case order_ab]]
    list [counts [list [case order_ab]]] [lindex $notes 0]
} -result {{{order_ab A 2} {order_ab B 3}} {access: 2 signal pins in 1 cell, fewest usable crossings 2 (order_ab A), most 3, each pin's crossings in access.tsv}}

test gauge_access-5.2 {the fewer crossings on the second pin} -body {
    judge [list [case order_ba]]
    list [counts [list [case order_ba]]] [lindex $notes 0]
} -result {{{order_ba A 3} {order_ba B 2}} {access: 2 signal pins in 1 cell, fewest usable crossings 2 (order_ba B), most 3, each pin's crossings in access.tsv}}

test gauge_access-5.3 {cells in both orders give the same summary} -body {
    judge [list [case order_ab] [case mirror] [case pad_exact]]
    set first $notes
    judge [list [case pad_exact] [case mirror] [case order_ab]]
    list [expr {$first eq $notes}] $notes
} -result {1 {{access: 5 signal pins in 3 cells, fewest usable crossings 1 (mirror B), most 4, each pin's crossings in access.tsv} {access: fragile, a single usable crossing: mirror B at 0.69:1.87, pad_exact A at 0.23:1.87}}}

test gauge_access-5.4 {a pin without a usable crossing is the fewest but not fragile} -body {
    judge [list [case mirror] [case pad_short]]
    set notes
} -result {{access: 3 signal pins in 2 cells, fewest usable crossings 0 (pad_short A), most 4, each pin's crossings in access.tsv} {access: fragile, a single usable crossing: mirror B at 0.69:1.87}}

test gauge_access-5.5 {cells without signal pins give a note and an empty table} -body {
    list [crossings [list [committed tap_1] [committed fill_1]]] $notes
} -result {{} {{access: no signal pin on locali in 2 cells}}}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

test gauge_access-6.1 {a template without access_y stops the check} -body {
    set folder [file join $scratch run[incr serial]]
    gauge::report::open $folder 0
    failure gauge::check::access::run [dict create template [dict remove $template access_y] \
        cells [list [record [case pad_exact]]]]
} -result {{GAUGE INPUT} {template has no access_y}}

test gauge_access-6.2 {a track without its pitch stops the check} -body {
    failure judge [list [case pad_exact]] {access_x 0.23}
} -result {{GAUGE INPUT} {template access_x "0.23" is not an offset and a pitch}}

test gauge_access-6.3 {a zero pitch stops the check} -body {
    failure judge [list [case pad_exact]] {access_y {0.17 0}}
} -result {{GAUGE INPUT} {template access_y pitch 0 um is not a positive length}}

test gauge_access-6.4 {a via size off the cell's units stops the check} -body {
    failure judge [list [case pad_exact]] {via_size 0.1725}
} -result {{GAUGE INPUT} {pad_exact: template via_size 0.1725 um is not a whole number of the cell's 0.005 um units}}

test gauge_access-6.5 {a garbled pad enclosure stops the check} -body {
    failure judge [list [case pad_exact]] {via_m1_enclosure {0.03 x}}
} -result {{GAUGE INPUT} {template via_m1_enclosure "x" is not a length in um}}

test gauge_access-6.6 {a pin layer with no contact to metal1 stops the check} -body {
    failure judge [list [case pad_exact]] {pin_layer poly}
} -match glob -result {{GAUGE INPUT} {template pin_layer poly has no contact to metal1 in *sky130A.tech}}

test gauge_access-6.7 {a cell record without labels stops the check before any finding} -body {
    set folder [file join $scratch run[incr serial]]
    gauge::report::open $folder 0
    list [failure gauge::check::access::run [dict create template $template \
        cells [list [record [case pad_short]] [dict remove [record [case pad_exact]] labels]]]] \
        [gauge::report::count]
} -result {{{GAUGE INPUT} {cell record pad_exact has no labels}} 0}

test gauge_access-6.8 {a garbled rectangle stops the check} -body {
    set cell [record [case pad_exact]]
    dict set cell rects locali {{63 357 29 391}}
    failure judge_records [list $cell]
} -result {{GAUGE INPUT} {pad_exact: locali is garbled (rectangle without area: {63 357 29 391})}}

test gauge_access-6.9 {a garbled scale stops the check before the template lengths} -body {
    set cell [record [case pad_exact]]
    dict set cell scale {5 x}
    failure judge_records [list $cell]
} -result {{GAUGE INPUT} {pad_exact: scale "5 x" is not two positive integers}}

# ---------------------------------------------------------------------------
# Through the launcher
# ---------------------------------------------------------------------------

test gauge_access-7.1 {a blocked pin fails the run and the run folder holds access.tsv} -body {
    set folder [out blocked]
    set result [verdict --template $templatePath --mag [case spacing_short] [case pad_exact] \
        --only access --out $folder]
    list $result [read_rows [file join $folder access.tsv]]
} -match glob -result {{1 {{FINDING access/no_access spacing_short at (0.145, 1.7) um: *} {GAUGE FINDINGS 1}}} {{spacing_short A 0 {}} {pad_exact A 1 0.23:1.87}}}

# The damaged copy is applied to copies of inv_1 and its LEF
test gauge_access-7.2 {the pin_track_blocked patch gives an access finding and nothing else} -setup {
    set tree [file join $scratch tree]
    file mkdir [file join $tree cells]
    file copy [file join $repo cells ag12t_inv_1] [file join $tree cells]
    exec patch -s -d $tree -p1 -i [file join $repo tests cases faults pin_track_blocked.patch]
} -body {
    set cell [file join $tree cells ag12t_inv_1]
    set tap  [file join $repo cells ag12t_tap_1]
    verdict --template $templatePath --mag [file join $cell ag12t_inv_1.mag] [file join $tap ag12t_tap_1.mag] \
        --lef [file join $repo lef ag12t_site.lef] [file join $cell ag12t_inv_1.lef] [file join $tap ag12t_tap_1.lef] \
        --out [out fault]
} -match glob -result {1 {{FINDING access/no_access ag12t_inv_1 at (0.145, 1.365) um: signal port A has no usable crossing, all 2 on its locali are blocked: *} {GAUGE FINDINGS 1}}}

file delete -force $scratch
cleanupTests
