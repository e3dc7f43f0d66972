# ---------------------------------------------------------------------------
# gauge_lef.test  cases of the lef check, run inside Magic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $repo tests cases gauge lef_check]
set fixtures [file join $repo tests fixtures gauge]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder gauge_lef]
file delete -force $scratch
file mkdir $scratch

# Other engineers may hold the cells open in their own Magic
locking disable

foreach file {units table rects shapes lefread report gauge lef} {
    source [file join $repo gauge $file.tcl]
}
gauge::shapes::scratch [file join $scratch cells]
set template [gauge::table::load [file join $repo template ag12t.tcl]]

set inv    [file join $cases inv ag12t_inv_1.mag]
set invLef [file join $cases inv ag12t_inv_1.lef]
set tap    [file join $cases tap ag12t_tap_1.mag]
set tapLef [file join $cases tap ag12t_tap_1.lef]
set clk    [file join $cases dlclkp ag12t_dlclkp_1.mag]
set clkLef [file join $cases dlclkp ag12t_dlclkp_1.lef]
set kit    [file join $fixtures sky130_fd_sc_hd__dlclkp_1.mag]
set kitLef [file join $fixtures sky130_fd_sc_hd__dlclkp_1.lef]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc failure {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc case {args} {
    return [file join $::cases {*}$args]
}

# Each .mag is read once
proc cell {path} {
    global records
    if {![info exists records($path)]} {
        set records($path) [gauge::shapes::read $path]
    }
    return $records($path)
}

proc context {mags lef {site ""}} {
    set template $::template
    if {$site ne ""} {
        dict set template site_name $site
    }
    set cells [lmap path $mags {cell $path}]
    return [dict create template $template cells $cells lef $lef options {}]
}

# Runs the check in a fresh report and returns {check/rule cell x y} of each
# finding; the details of the last run are kept in ::details
proc check {mags lefs {site ""}} {
    global details serial
    incr serial
    set folder [file join $::scratch runs $serial]
    gauge::report::open $folder 0
    gauge::check::lef::run [context $mags [gauge::ReadLef $lefs] $site]

    set channel [open [file join $folder findings.tsv] r]
    set rows [lrange [split [string trimright [read $channel] \n] \n] 1 end]
    close $channel
    set found {}
    set details {}
    foreach row $rows {
        lassign [split $row \t] check rule cells x y detail
        lappend found [list $check/$rule $cells $x $y]
        lappend details $detail
    }
    return $found
}

# ---------------------------------------------------------------------------
# Clean cells
# ---------------------------------------------------------------------------

test gauge_lef-1.1 {every committed ag12t cell with its committed LEF gives no finding} -body {
    set mags [lsort [glob -directory [file join $repo cells] */*.mag]]
    set lefs [lmap path $mags {string cat [file rootname $path] .lef}]
    list [llength $mags] [check $mags $lefs]
} -result {5 {}}

test gauge_lef-1.2 {the Magic LEF of inv_1 with ANTENNAGATEAREA and SHAPE ABUTMENT reads clean} -body {
    check [list [file join $repo cells ag12t_inv_1 ag12t_inv_1.mag]] [list [file join $fixtures ag12t_inv_1.lef]]
} -result {}

test gauge_lef-1.3 {a rail PIN with li1 and mcon under a metal1 label passes} -body {
    check [list $inv] [list [case inv rail_mcon.lef]]
} -result {}

test gauge_lef-1.4 {the tap's pwell belongs to VGND through its tap diffusion} -body {
    check [list $tap] [list $tapLef]
} -result {}

test gauge_lef-1.5 {a PIN POLYGON that traces its metal passes} -body {
    check [list $inv] [list [case inv polygon.lef]]
} -result {}

test gauge_lef-1.6 {FOREIGN with a zero offset and orientation N passes} -body {
    check [list $inv] [list [case inv foreign_zero.lef]]
} -result {}

test gauge_lef-1.7 {an OBS that overlaps metal by one unit passes} -body {
    check [list $inv] [list [case inv obs_overlap.lef]]
} -result {}

test gauge_lef-1.8 {an OBS on the mcon cut layer is passed over} -body {
    check [list $inv] [list [case inv obs_cut.lef]]
} -result {}

test gauge_lef-1.9 {the copied dlclkp_1 passes with its copied LEF} -body {
    check [list $clk] [list $clkLef]
} -result {}

# ---------------------------------------------------------------------------
# SIZE, ORIGIN, SITE and FOREIGN
# ---------------------------------------------------------------------------

test gauge_lef-2.1 {SIZE one unit wider than the boundary} -body {
    list [check [list $inv] [list [case inv size_wide.lef]]] $details
} -result {{{lef/size ag12t_inv_1 1.38 4.08}} {{SIZE 1.385 BY 4.080 differs from the boundary, 1.38 by 4.08 um}}}

test gauge_lef-2.2 {SIZE one unit lower than the boundary} -body {
    check [list $inv] [list [case inv size_low.lef]]
} -result {{lef/size ag12t_inv_1 1.38 4.08}}

test gauge_lef-2.3 {a SIZE off the cell's units is a finding, not an error} -body {
    list [check [list $inv] [list [case inv size_offgrid.lef]]] $details
} -result {{{lef/size ag12t_inv_1 1.38 4.08}} {{SIZE 1.3825 BY 4.080 is not a whole number of the cell's 0.005 um units}}}

test gauge_lef-2.4 {ORIGIN one unit off 0 0} -body {
    list [check [list $inv] [list [case inv origin.lef]]] $details
} -result {{{lef/size ag12t_inv_1 0 0}} {{ORIGIN 0.005 0.000 is not 0 0}}}

test gauge_lef-2.5 {SITE other than the template's, and no SITE} -body {
    list [check [list $inv] [list [case inv site.lef]]] \
        [check [list $inv] [list [case inv no_site.lef]]]
} -result {{{lef/site ag12t_inv_1 0 0}} {{lef/site ag12t_inv_1 0 0}}}

test gauge_lef-2.6 {FOREIGN naming another cell} -body {
    list [check [list $inv] [list [case inv foreign_name.lef]]] $details
} -result {{{lef/foreign ag12t_inv_1 0 0}} {{FOREIGN names ag12t_inv_2, not ag12t_inv_1}}}

test gauge_lef-2.7 {FOREIGN with an offset of one unit} -body {
    list [check [list $inv] [list [case inv foreign_offset.lef]]] $details
} -result {{{lef/foreign ag12t_inv_1 0 0}} {{FOREIGN ag12t_inv_1 has the offset 0.005 0.000, not 0 0}}}

# ---------------------------------------------------------------------------
# PIN shapes and labels
# ---------------------------------------------------------------------------

test gauge_lef-3.1 {a PIN shape one unit past its metal} -body {
    check [list $inv] [list [case inv pin_wide.lef]]
} -result {{lef/pin_label ag12t_inv_1 0.43 1.365}}

test gauge_lef-3.2 {a PIN coordinate off the cell's units is one finding, not an error} -body {
    list [check [list $inv] [list [case inv pin_offgrid.lef]]] $details
} -result {{{lef/pin_label ag12t_inv_1 0.145 1.365}} {{PIN A RECT 0.145 1.365 0.4325 1.955 on li1 is not a whole number of the cell's 0.005 um units}}}

test gauge_lef-3.3 {CLK and GATE labels exchanged in dlclkp_1} -body {
    check [list [case swapped ag12t_dlclkp_1.mag]] [list $clkLef]
} -result {{lef/pin_label ag12t_dlclkp_1 0.605 1.105} {lef/pin_label ag12t_dlclkp_1 2.425 1.62} {lef/pin_label ag12t_dlclkp_1 4.235 1.62} {lef/pin_label ag12t_dlclkp_1 0.575 1.67} {lef/pin_label ag12t_dlclkp_1 0.605 1.87} {lef/pin_label ag12t_dlclkp_1 1.065 1.105} {lef/pin_label ag12t_dlclkp_1 1.065 1.105}}

test gauge_lef-3.4 {a port with no PIN leaves its metal bare too} -body {
    list [check [list $inv] [list [case inv no_pin_y.lef]]] $details
} -result {{{lef/pin_missing ag12t_inv_1 0.82 1.365} {lef/obs_missing ag12t_inv_1 0.82 0.33}} {{port Y has no PIN} {li1 within 0.82 0.33 1.235 3.2 lies outside every PIN and no OBS covers it}}}

test gauge_lef-3.5 {a PIN with no port label} -body {
    list [check [list $inv] [list [case inv extra_pin.lef]]] $details
} -result {{{lef/pin_missing ag12t_inv_1 0 0}} {{PIN Z has no port label}}}

test gauge_lef-3.6 {DIRECTION against the port class} -body {
    list [check [list $inv] [list [case inv direction.lef]]] $details
} -result {{{lef/pin_use ag12t_inv_1 0.145 1.365}} {{PIN A has DIRECTION OUTPUT, while port A is of class input}}}

test gauge_lef-3.7 {USE against the port use} -body {
    list [check [list $inv] [list [case inv use.lef]]] $details
} -result {{{lef/pin_use ag12t_inv_1 0 -0.24}} {{PIN VGND has USE POWER, while port VGND has the use ground}}}

test gauge_lef-3.8 {another port's label inside a PIN shape} -body {
    list [check [list $inv] [list [case inv label_inside.lef]]] $details
} -result {{{lef/pin_label ag12t_inv_1 0.145 1.365} {lef/pin_label ag12t_inv_1 0.145 1.365}} {{PIN Y shape 0.145 1.365 0.43 1.955 on li1 is not on the li1 connected to label Y} {label A of another port lies inside PIN Y shape 0.145 1.365 0.43 1.955 on li1}}}

test gauge_lef-3.9 {a body PIN on the other well} -body {
    check [list $inv] [list [case inv wrong_well.lef]]
} -result {{lef/pin_label ag12t_inv_1 -0.19 1.9}}

test gauge_lef-3.10 {the tap's pwell moved to VPWR} -body {
    list [check [list $tap] [list [case tap well_swapped.lef]]] $details
} -result {{{lef/pin_label ag12t_tap_1 0 0}} {{PIN VPWR shape 0 0 0.46 1.9 on pwell is not on the pwell connected to label VPWR}}}

test gauge_lef-3.11 {a pwell island with no tap diffusion is not on VGND} -body {
    list [check [list [case split_well ag12t_tap_1.mag]] [list [case split_well ag12t_tap_1.lef]]] $details
} -result {{{lef/pin_label ag12t_tap_1 0 0}} {{PIN VGND shape 0 0 0.46 0.3 on pwell is not on the pwell connected to label VGND}}}

test gauge_lef-3.12 {a PIN POLYGON with a notch one unit past its metal} -body {
    check [list $inv] [list [case inv polygon_past.lef]]
} -result {{lef/pin_label ag12t_inv_1 0.43 1.6}}

test gauge_lef-3.13 {a slanted PIN POLYGON is a finding, and its metal stays bare} -body {
    list [check [list $inv] [list [case inv polygon_slanted.lef]]] [lindex $details 0]
} -result {{{lef/pin_label ag12t_inv_1 0.145 1.365} {lef/obs_missing ag12t_inv_1 0.145 1.365}} {PIN A POLYGON 0.145 1.365 0.430 1.365 0.430 1.955 0.200 1.955 0.145 1.900 on li1 has a slanted edge}}

test gauge_lef-3.14 {a PIN on a layer the check does not judge} -body {
    list [check [list $inv] [list [case inv unknown_layer.lef]]] [lindex $details 0]
} -result {{{lef/pin_label ag12t_inv_1 0.145 1.365} {lef/obs_missing ag12t_inv_1 0.145 1.365}} {PIN A has shapes on LAYER met3, which the lef check does not judge}}

# ---------------------------------------------------------------------------
# OBS
# ---------------------------------------------------------------------------

test gauge_lef-4.1 {one OBS rectangle removed} -body {
    list [check [list $clk] [list [case dlclkp obs_removed.lef]]] $details
} -result {{{lef/obs_missing ag12t_dlclkp_1 1.405 0.395}} {{li1 within 1.405 0.395 1.575 3.755 lies outside every PIN and no OBS covers it}}}

test gauge_lef-4.2 {an OBS one unit short of its metal} -body {
    list [check [list $clk] [list [case dlclkp obs_short.lef]]] $details
} -result {{{lef/obs_missing ag12t_dlclkp_1 1.405 3.75}} {{li1 within 1.405 3.75 1.575 3.755 lies outside every PIN and no OBS covers it}}}

test gauge_lef-4.3 {an OBS that only abuts metal covers none} -body {
    list [check [list $inv] [list [case inv obs_phantom.lef]]] $details
} -result {{{lef/obs_phantom ag12t_inv_1 0.43 1.365}} {{OBS 0.43 1.365 0.5 1.955 on li1 covers no li1 of the cell}}}

test gauge_lef-4.4 {a well OBS is judged on its well, one unit in and at the edge} -body {
    list [check [list $inv] [list [case inv obs_well.lef]]] $details
} -result {{{lef/obs_phantom ag12t_inv_1 0.2 1.9}} {{OBS 0.2 1.9 0.4 2 on pwell covers no pwell of the cell}}}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

test gauge_lef-5.1 {a cell with no MACRO is a finding and the next cell is still judged} -body {
    check [list $tap $inv] [list [case inv pin_wide.lef]]
} -result {{lef/macro_missing ag12t_tap_1 0 0} {lef/pin_label ag12t_inv_1 0.43 1.365}}

test gauge_lef-5.2 {the kit macro with the ag12t template differs only in its site} -body {
    list [check [list $kit] [list $kitLef]] $details
} -result {{{lef/site sky130_fd_sc_hd__dlclkp_1 0 0}} {{SITE unithd differs from the template's ag12t_site}}}

test gauge_lef-5.3 {the kit macro with its own site name gives no finding} -body {
    check [list $kit] [list $kitLef] unithd
} -result {}

test gauge_lef-5.4 {no LEF is an error} -body {
    failure gauge::check::lef::run [context [list $inv] {}]
} -result {{GAUGE INPUT} {the lef check needs a LEF (--lef), or leave lef out of --only}}

test gauge_lef-5.5 {a LEF dict without macros is an error} -body {
    failure gauge::check::lef::run [context [list $inv] {files x.lef}]
} -result {{GAUGE INPUT} {the LEF given to the lef check has no macros entry}}

test gauge_lef-5.6 {a macro without the reader's FOREIGN list is an error} -body {
    set lef [gauge::lefread::read $invLef]
    dict unset lef macros ag12t_inv_1 foreigns
    failure gauge::check::lef::run [context [list $inv] $lef]
} -result {{GAUGE INPUT} {MACRO ag12t_inv_1 has no FOREIGN list from the LEF reader}}

test gauge_lef-5.7 {a garbled cell record is an error} -body {
    set context [context [list $inv] [gauge::ReadLef [list $invLef]]]
    dict set context cells [list [dict remove [cell $inv] scale]]
    failure gauge::check::lef::run $context
} -result {{GAUGE INPUT} {cell record ag12t_inv_1 has no scale}}

test gauge_lef-5.8 {a template without site_name is an error} -body {
    set context [context [list $inv] [gauge::ReadLef [list $invLef]]]
    dict set context template [dict remove $template site_name]
    failure gauge::check::lef::run $context
} -result {{GAUGE INPUT} {template has no site_name}}

# ---------------------------------------------------------------------------
# Helpers of the check
# ---------------------------------------------------------------------------

test gauge_lef-6.1 {LEF decimals are written plainly for locations} -body {
    lmap value {1.3825 -0.000 +.5 4.080 -0.085 12} {gauge::check::lef::Plain $value}
} -result {1.3825 0 0.5 4.08 -0.085 12}

test gauge_lef-6.2 {off-unit values are bracketed, negative ones too} -body {
    list [gauge::check::lef::Bracket 0.4325 {5 1}] [gauge::check::lef::Bracket -0.0025 {5 1}] \
        [gauge::check::lef::Bracket 0.43 {5 1}]
} -result {{86 87} {-1 0} {86 86}}

test gauge_lef-6.3 {an L-shaped polygon becomes two rects; a slanted one is refused} -body {
    list [gauge::check::lef::PolygonRects {0 0 20 0 20 10 10 10 10 30 0 30}] \
        [failure gauge::check::lef::PolygonRects {0 0 20 0 10 10}]
} -result {{{0 0 20 10} {0 10 10 30}} {{GAUGE SLANTED} {slanted edge}}}

# ---------------------------------------------------------------------------
# Clean-up
# ---------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
