# ---------------------------------------------------------------------------
# gauge_wells.test  cases of the wells check, run inside Magic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $repo tests cases gauge wells]
set launcher [file join $repo bin aglet-gauge]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder gauge_wells]
file delete -force $scratch
file mkdir $scratch

# Cells loaded here would otherwise lock out other runs
locking disable

foreach file {units table rects shapes report wells} {
    source [file join $repo gauge $file.tcl]
}
gauge::shapes::scratch [file join $scratch cells]

set templatePath [file join $repo template ag12t.tcl]
set template     [gauge::table::load $templatePath]
set tapPath      [file join $repo cells ag12t_tap_1 ag12t_tap_1.mag]
set serial       0
set records      [dict create]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name.mag]
}

# Each file is read through Magic once
proc record {path} {
    if {![dict exists $::records $path]} {
        dict set ::records $path [gauge::shapes::read $path]
    }
    return [dict get $::records $path]
}

proc cells {names} {
    set records [list [record $::tapPath]]
    foreach name $names {
        lappend records [record [case $name]]
    }
    return $records
}

proc failure {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Rows of findings.tsv after a run of the check
proc judge {records {changes {}} {rows {}}} {
    set folder [file join $::scratch run[incr ::serial]]
    gauge::report::open $folder 0
    set table [dict merge $::template $changes]
    set placements [lmap name $rows {gauge::check::wells::placement [case $name] $records}]
    gauge::check::wells::run [dict create template $table cells $records lef {} \
        rows $placements options {}]

    set channel [open [file join $folder findings.tsv] r]
    set lines [lrange [split [string trimright [read $channel] \n] \n] 1 end]
    close $channel
    return [lmap line $lines {split $line \t}]
}

# Rule, cells and location of each finding
proc where {args} {
    return [lmap row [judge {*}$args] {lrange $row 1 4}]
}

proc details {args} {
    return [lmap row [judge {*}$args] {lindex $row 5}]
}

# Exit code and the FINDING and GAUGE lines of a launcher run
proc verdict {args} {
    set prefix {}
    if {[lindex $args 0] eq "-env"} {
        set prefix [list env [lindex $args 1]]
        set args [lrange $args 2 end]
    }
    set code 0
    if {[catch {exec {*}$prefix $::launcher {*}$args < /dev/null 2>@1} output options]} {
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

test gauge_wells-1.1 {the five committed ag12t cells give no wells finding} -body {
    judge [lmap path [lsort [glob [file join $repo cells * *.mag]]] {record $path}]
} -result {}

test gauge_wells-1.2 {a one-site cell with the band and its overhang passes} -body {
    where [cells plain_1]
} -result {}

# ---------------------------------------------------------------------------
# Band, sides and joins
# ---------------------------------------------------------------------------

test gauge_wells-2.1 {an nwell notch one unit deep} -body {
    list [where [cells notch_one]] [details [cells notch_one]]
} -result {{{nwell_notch notch_one 0.2 1.9}} {{the nwell leaves 0.1 x 0.005 um of the band uncovered, x = 0.2 to 0.3 um, y = 1.9 to 1.905 um}}}

test gauge_wells-2.2 {the deeper of two pull-backs, the lower one, is reported at the edge and as the notch} -body {
    lsearch -all -inline -regexp [where [cells edge_deep_low]] {^nwell_(edge|notch)}
} -result {{nwell_edge edge_deep_low 0.92 2.25} {nwell_notch edge_deep_low 0.75 2.25}}

test gauge_wells-2.3 {the deeper of two pull-backs, the upper one, is reported at the edge and as the notch} -body {
    lsearch -all -inline -regexp [where [cells edge_deep_high]] {^nwell_(edge|notch)}
} -result {{nwell_edge edge_deep_high 0.92 3.25} {nwell_notch edge_deep_high 0.75 3.25}}

test gauge_wells-2.4 {the edge finding gives the depth and counts the stretches} -body {
    lsearch -all -inline -glob [details [cells edge_deep_low]] {the nwell stops*}
} -result {{the nwell stops 0.17 um inside the right side for y = 2.25 to 2.75 um, short of the band 1.9 to 4.27 um with its 0.19 um overhang, the shortest of 2 stretches}}

test gauge_wells-2.5 {an nwell flush with both sides meets its neighbour, so only the overhang is short} -body {
    where [cells join_flush]
} -result {{nwell_edge join_flush 0 2.5} {nwell_edge join_flush 0.46 2.5}}

test gauge_wells-2.6 {an nwell one unit short of the right side leaves a gap at each join on that side} -body {
    lsearch -all -inline -regexp [where [cells join_short]] {^nwell_join}
} -result {{nwell_join {join_short:N | join_short:N} 0.46 2.5} {nwell_join {join_short:N | join_short:FN} 0.46 2.5} {nwell_join {join_short:FN | join_short:FN} 0 2.5}}

test gauge_wells-2.7 {the join finding names the gap and the reach of each side} -body {
    lsearch -all -inline -glob [details [cells join_short]] {*gap*}
} -result {{the nwell leaves a 0.005 um gap across the joint for y = 2.5 to 3 um (join_short stops 0.005 um short of it, join_short runs 0 um past it)} {the nwell leaves a 0.01 um gap across the joint for y = 2.5 to 3 um (join_short stops 0.005 um short of it, join_short stops 0.005 um short of it)} {the nwell leaves a 0.005 um gap across the joint for y = 2.5 to 3 um (join_short runs 0 um past it, join_short stops 0.005 um short of it)}}

test gauge_wells-2.8 {the band comes from the template} -body {
    where [cells plain_1] {nwell_bottom 1.895}
} -result {{nwell_edge ag12t_tap_1 0 1.895} {nwell_edge ag12t_tap_1 0.46 1.895} {nwell_notch ag12t_tap_1 0 1.895} {nwell_edge plain_1 0 1.895} {nwell_edge plain_1 0.46 1.895} {nwell_notch plain_1 0 1.895} {nwell_join {ag12t_tap_1:N | ag12t_tap_1:N} 0.46 1.895}}

test gauge_wells-2.9 {the overhang comes from the template} -body {
    where [cells plain_1] {nwell_overhang 0.195}
} -result {{nwell_edge ag12t_tap_1 0 1.9} {nwell_edge ag12t_tap_1 0.46 1.9} {nwell_edge plain_1 0 1.9} {nwell_edge plain_1 0.46 1.9}}

test gauge_wells-2.10 {the deeper gap at a join of two short sides, the lower one, is reported} -body {
    lsearch -all -inline -regexp [where [cells edge_deep_low]] {^nwell_join}
} -result {{nwell_join {edge_deep_low:N | edge_deep_low:FN} 0.92 2.25}}

test gauge_wells-2.11 {the deeper gap at a join of two short sides, the upper one, is reported} -body {
    lsearch -all -inline -regexp [where [cells edge_deep_high]] {^nwell_join}
} -result {{nwell_join {edge_deep_high:N | edge_deep_high:FN} 0.92 3.25}}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

test gauge_wells-3.1 {a pfet partly outside nwell and a pfethvt wholly outside} -body {
    list [where [cells pfet_out]] [details [cells pfet_out]]
} -result {{{device_well pfet_out 0.15 1.5} {device_well pfet_out 0.15 0.5}} {{pmos (allpfets) at x = 0.15 to 0.3 um, y = 1.5 to 2.1 um lies partly outside nwell} {pmoshvt (allpfets) at x = 0.15 to 0.3 um, y = 0.5 to 1 um lies wholly outside nwell}}}

test gauge_wells-3.2 {an nfet inside nwell} -body {
    list [where [cells nfet_in]] [details [cells nfet_in]]
} -result {{{device_well nfet_in 0.15 2}} {{nmos (allnfets) at x = 0.15 to 0.3 um, y = 2 to 2.5 um lies wholly inside nwell}}}

# ---------------------------------------------------------------------------
# Tap reach in worst-case rows
# ---------------------------------------------------------------------------

# The strip runs through every copy at the height of a tap contact, so the
# farthest point is midway between the taps' contacts
test gauge_wells-4.1 {a tap pitch that puts the middle of the row exactly at the reach passes} -body {
    where [cells strip_2] {tap_pitch 30.17}
} -result {}

test gauge_wells-4.2 {a tap pitch one unit longer leaves the middle half a unit beyond} -body {
    list [where [cells strip_2] {tap_pitch 30.175}] [details [cells strip_2] {tap_pitch 30.175}]
} -result {{{tap_reach strip_2:N 0.1375 0.78}} {{n diffusion piece 1 of copy 17 lies 15.0025 um from the nearest psubdiffcont, beyond the 15 um reach of LU.2, in the worst-case row of ag12t_tap_1, 32 copies (N) shifted 0 um and ag12t_tap_1 at 30.175 um pitch, at row point (15.3175, 0.78) um, the worst of 2 pieces and orientations beyond reach}}}

test gauge_wells-4.3 {a tap pitch two units longer leaves the middle one unit beyond} -body {
    lmap detail [details [cells strip_2] {tap_pitch 30.18}] {lrange $detail 0 9}
} -result {{n diffusion piece 1 of copy 17 lies 15.005 um}}

test gauge_wells-4.4 {the committed cells at a pitch past twice the reach} -body {
    lmap row [where [lmap path [lsort [glob [file join $repo cells * *.mag]]] {record $path}] {tap_pitch 31.0}] {
        lrange $row 0 1
    }
} -result {{tap_reach ag12t_dlclkp_1:N} {tap_reach ag12t_dlclkp_1:N} {tap_reach ag12t_dlxtp_1:FN} {tap_reach ag12t_dlxtp_1:FN} {tap_reach ag12t_inv_1:N} {tap_reach ag12t_inv_1:N}}

test gauge_wells-4.5 {a cell exactly twice the reach wide passes} -body {
    where [cells wide_at]
} -result {}

test gauge_wells-4.6 {a cell one unit wider than twice the reach} -body {
    list [where [cells wide_past]] [details [cells wide_past]]
} -result {{{tap_reach wide_past 15.0025 0}} {{the cell is 30.005 um wide, more than twice the 15 um tap reach, so taps beside it leave its middle out of reach}}}

# ---------------------------------------------------------------------------
# Tap reach in rows files
# ---------------------------------------------------------------------------

test gauge_wells-5.1 {a diffusion exactly at the reach of the tap passes} -body {
    where [cells ndiff_far] {} at_reach
} -result {}

test gauge_wells-5.2 {the same diffusion one unit beyond} -body {
    list [where [cells ndiff_far] {} beyond_reach] [details [cells ndiff_far] {} beyond_reach]
} -result {{{tap_reach ndiff_far:N 0.595 0.78}} {{n diffusion piece 1 lies 15.005 um from the nearest psubdiffcont, beyond the 15 um reach of LU.2, in instance far of rows file beyond_reach, at row point (15.32, 0.78) um}}}

test gauge_wells-5.3 {a mirrored instance exactly at the reach passes} -body {
    where [cells ndiff_far] {} at_reach_mirrored
} -result {}

test gauge_wells-5.4 {a mirrored instance one unit beyond is located in its own frame} -body {
    where [cells ndiff_far] {} beyond_reach_mirrored
} -result {{tap_reach ndiff_far:FN 0.3 0.78}}

test gauge_wells-5.5 {of two instances beyond reach the farther is reported, near one first} -body {
    details [cells ndiff_far] {} near_far
} -result {{n diffusion piece 1 lies 15.93 um from the nearest psubdiffcont, beyond the 15 um reach of LU.2, in instance far of rows file near_far, at row point (16.245, 0.78) um, the worst of 2 instances beyond reach}}

test gauge_wells-5.6 {of two instances beyond reach the farther is reported, far one first} -body {
    details [cells ndiff_far] {} far_near
} -result {{n diffusion piece 1 lies 15.93 um from the nearest psubdiffcont, beyond the 15 um reach of LU.2, in instance far of rows file far_near, at row point (16.245, 0.78) um, the worst of 2 instances beyond reach}}

test gauge_wells-5.7 {the reach comes from the template} -body {
    where [cells ndiff_far] {tap_reach 15.005} beyond_reach
} -result {}

# ---------------------------------------------------------------------------
# Inputs it can't judge
# ---------------------------------------------------------------------------

test gauge_wells-6.1 {a rows file that places a cell not given} -body {
    failure gauge::check::wells::placement [case rows_unknown] [cells ndiff_far]
} -result [list {GAUGE INPUT} "rows file [case rows_unknown] places ag12t_nothing (stray), which is not given with --mag"]

test gauge_wells-6.2 {a garbled rows file} -body {
    failure gauge::check::wells::placement [case rows_garbled] [cells ndiff_far]
} -result [list {GAUGE INPUT} "rows file [case rows_garbled] line 7: malformed transform line"]

test gauge_wells-6.3 {a rows file that places nothing} -body {
    failure gauge::check::wells::placement [case rows_empty] [cells ndiff_far]
} -result [list {GAUGE INPUT} "rows file [case rows_empty] places no cell"]

test gauge_wells-6.4 {an array in a rows file is refused} -body {
    failure gauge::check::wells::placement [case rows_array] [cells ndiff_far]
} -result [list {GAUGE INPUT} "rows file [case rows_array] places taps as an array, which is not read (place each instance with its own use)"]

test gauge_wells-6.5 {a missing rows file} -body {
    lindex [failure gauge::check::wells::placement [case none] [cells ndiff_far]] 0
} -result {GAUGE INPUT}

test gauge_wells-6.6 {cells without the tap cell} -body {
    failure judge [list [record [case plain_1]]]
} -result {{GAUGE INPUT} {the wells check needs the tap cell ag12t_tap_1 among the cells (--mag), or leave wells out of --only}}

test gauge_wells-6.7 {a template without tap_pitch} -body {
    failure gauge::check::wells::run [dict create template [dict remove $template tap_pitch] \
        cells [cells plain_1] lef {} options {}]
} -result {{GAUGE INPUT} {template has no tap_pitch}}

test gauge_wells-6.8 {a cell record without rects} -body {
    set records [cells plain_1]
    lset records 1 [dict remove [lindex $records 1] rects]
    failure gauge::check::wells::run [dict create template $template cells $records lef {} options {}]
} -result {{GAUGE INPUT} {cell record plain_1 has no rects}}

test gauge_wells-6.9 {a garbled nwell rectangle} -body {
    set records [cells plain_1]
    lset records 1 [dict replace [lindex $records 1] rects {nwell {{-38 380 x 854}}}]
    failure gauge::check::wells::run [dict create template $template cells $records lef {} options {}]
} -result {{GAUGE INPUT} {plain_1: nwell is garbled (not an integer rectangle: {-38 380 x 854})}}

test gauge_wells-6.10 {a tap pitch no wider than the tap cell stops the check before any finding} -body {
    set folder [file join $scratch run[incr serial]]
    gauge::report::open $folder 0
    list [failure gauge::check::wells::run [dict create template [dict merge $template {tap_pitch 0.46}] \
        cells [cells notch_one] lef {} options {}]] [gauge::report::count]
} -result {{{GAUGE INPUT} {template tap_pitch 0.46 um leaves no room beside the 0.46 um wide tap cell ag12t_tap_1}} 0}

# ---------------------------------------------------------------------------
# Through the launcher
# ---------------------------------------------------------------------------

test gauge_wells-7.1 {a rows file one unit beyond reach is a finding} -body {
    verdict --template $templatePath --mag $tapPath [case ndiff_far] --rows [case beyond_reach] \
        --only wells --out [out beyond]
} -match glob -result {1 {{FINDING wells/tap_reach ndiff_far:N at (0.595, 0.78) um: *} {GAUGE FINDINGS 1}}}

test gauge_wells-7.2 {a missing rows file is named} -body {
    verdict --template $templatePath --mag $tapPath [case ndiff_far] --rows [case none] \
        --only wells --out [out no_rows]
} -result [list 2 [list "GAUGE ERROR rows file [case none] is missing"]]

test gauge_wells-7.3 {a garbled rows file is named with its line} -body {
    verdict --template $templatePath --mag $tapPath [case ndiff_far] --rows [case rows_garbled] \
        --only wells --out [out garbled]
} -result [list 2 [list "GAUGE ERROR rows file [case rows_garbled] line 7: malformed transform line"]]

test gauge_wells-7.4 {a rows file placing a cell not given with --mag is named} -body {
    verdict --template $templatePath --mag $tapPath [case ndiff_far] --rows [case rows_unknown] \
        --only wells --out [out unknown]
} -result [list 2 [list "GAUGE ERROR rows file [case rows_unknown] places ag12t_nothing (stray), which is not given with --mag"]]

# A kit of its own whose tech file has lost the latch-up rule text
test gauge_wells-7.5 {a tech file without the LU rules stops the run} -setup {
    set kit [file join $scratch kit sky130A libs.tech magic]
    file mkdir $kit
    set source [file join $env(PDK_ROOT) sky130A libs.tech magic]
    set channel [open [file join $source sky130A.tech] r]
    set text [read $channel]
    close $channel
    regsub -all {\n[^\n]*cifmaxwidth [a-z]*_missing[^\n]*\n[^\n]*\(LU\.[0-9.]+\)"} $text {} text
    set channel [open [file join $kit sky130A.tech] w]
    puts -nonewline $channel $text
    close $channel
    foreach file {sky130A.magicrc sky130A.tcl} {
        file link -symbolic [file join $kit $file] [file join $source $file]
    }
} -body {
    list [string first "(LU." $text] \
        [verdict -env PDK_ROOT=[file join $scratch kit] --template $templatePath --mag $tapPath \
            --only wells --out [out no_lu]]
} -match glob -result {-1 {2 {{GAUGE ERROR *no rule text "< N um (LU.2)"*}}}}

file delete -force $scratch
cleanupTests
