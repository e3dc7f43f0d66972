# ---------------------------------------------------------------------------
# sizing_latch.test  judging and picking of the latch sizing sweeps
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sizing_lib.tcl]
set cases [file join $root tests cases sizing]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case_text {name} {
    read_text [file join $::cases $name]
}

proc tree_text {name} {
    read_text [file join $::root $name]
}

# grids of the case files
set dlxtp_grid   {{0.42} {0.42 0.6} {0.84} {0.42}}
set levels_grid  {{0.42} {0.42 0.6} {0.84 1.0} {0.42}}
set bound_grid   {{0.42} {0.42 0.6 0.8} {0.84 1.0} {0.42}}
set dlclkp_grid  {{0.42} {0.6 0.75} {0.52} {0.8}}

proc dlxtp_case {name {grid ""}} {
    if {$grid eq ""} {
        set grid $::dlxtp_grid
    }
    sizing::parse_output [case_text $name] $name $grid ag12t_dlxtp_1
}

proc dlclkp_case {name} {
    sizing::parse_output [case_text $name] $name $::dlclkp_grid ag12t_dlclkp_1
}

proc dlxtp_point {run wpullup wn_out {load 1}} {
    dict get $run points [sizing::point_key [list 0.42 $wpullup $wn_out 0.42]] $load
}

proc dlclkp_point {run wnand {load 1}} {
    dict get $run points [sizing::point_key [list 0.42 $wnand 0.52 0.8]] $load
}

# ---------------------------------------------------------------------------
# Decks and schematics
# ---------------------------------------------------------------------------

test latch-1.1 {grids of both latch decks parse} -body {
    set lengths {}
    foreach {cell deck} {ag12t_dlxtp_1 dlxtp_sizing.sp ag12t_dlclkp_1 dlclkp_sizing.sp} {
        set grid [sizing::grid_of_deck [tree_text bench/$deck] $deck $cell]
        lappend lengths [llength $grid]
    }
    return $lengths
} -result {4 4}

test latch-1.3 {latch deck without a width list fails} -body {
    sizing::grid_of_deck [case_text grid.sp] grid.sp ag12t_dlxtp_1
} -returnCodes error -result {grid.sp: no 'wclklist' line}

test latch-1.4 {corner lines of both decks are replaced} -body {
    set found {}
    foreach deck {dlxtp_sizing.sp dlclkp_sizing.sp} {
        set text [sizing::corner_deck [tree_text bench/$deck] $deck ss 1.6 100]
        lappend found [regexp -line {^\.lib \S+sky130\.lib\.spice ss$} $text] \
            [regexp -line {^\.param vsup=1\.6$} $text] [regexp -line {^\.temp 100$} $text]
    }
    return $found
} -result {1 1 1 1 1 1}

test latch-1.5 {swept subcircuits match the schematics} -body {
    set counts {}
    foreach {cell deck} {ag12t_inv_1 inv_sizing.sp ag12t_dlxtp_1 dlxtp_sizing.sp
            ag12t_dlclkp_1 dlclkp_sizing.sp} {
        lappend counts [sizing::check_topology [tree_text bench/$deck] $deck \
            [tree_text cells/$cell/$cell.spice] $cell.spice $cell]
    }
    return $counts
} -result {2 16 18}

test latch-1.6 {pass gate on the wrong clock fails the topology check} -body {
    set deck [string map {"XMTN  DN GATE M" "XMTN  DN GN M"} [tree_text bench/dlxtp_sizing.sp]]
    sizing::check_topology $deck dlxtp_sizing.sp \
        [tree_text cells/ag12t_dlxtp_1/ag12t_dlxtp_1.spice] ag12t_dlxtp_1.spice ag12t_dlxtp_1
} -returnCodes error -match glob -result {dlxtp_sizing.sp: ag12t_dlxtp_1_sweep differs from ag12t_dlxtp_1.spice: XMTN is {DN GN M VNB}*}

test latch-1.7 {missing device fails the topology check} -body {
    regsub -line {^XMFN2 .*$} [tree_text bench/dlclkp_sizing.sp] {} deck
    sizing::check_topology $deck dlclkp_sizing.sp \
        [tree_text cells/ag12t_dlclkp_1/ag12t_dlclkp_1.spice] ag12t_dlclkp_1.spice ag12t_dlclkp_1
} -returnCodes error -match glob -result {*: XMFN2 missing}

test latch-1.8 {unknown cell fails} -body {
    sizing::spec ag12t_dlxtn_1
} -returnCodes error -match glob -result {unknown cell 'ag12t_dlxtn_1'*}

# ---------------------------------------------------------------------------
# Capture checks
# ---------------------------------------------------------------------------

test latch-2.1 {good output parses and both points work} -body {
    set run [dlxtp_case dlxtp_tt.out]
    list [dict size [dict get $run points]] [dict get $run cell] \
        [dict get [dlxtp_point $run 0.6 0.84] ok] [dict get $run kit 4 ok]
} -result {2 ag12t_dlxtp_1 1 1}

test latch-2.2 {rail bands at their limits pass and just past them fail} -body {
    set run [dlxtp_case dlxtp_levels.out $levels_grid]
    list [dict get [dlxtp_point $run 0.42 0.84] ok] [dict get [dlxtp_point $run 0.42 1.0] ok] \
        [dict get [dlxtp_point $run 0.6 0.84] ok] [dict get [dlxtp_point $run 0.6 1.0] ok]
} -result {1 0 1 0}

test latch-2.3 {delay without a crossing fails the point} -body {
    set run [dlxtp_case dlxtp_no_crossing.out]
    list [dict get [dlxtp_point $run 0.42 0.84] ok] [dict get [dlxtp_point $run 0.6 0.84] ok]
} -result {0 1}

test latch-2.4 {slew without a crossing on a working point fails} -body {
    dlxtp_case dlxtp_slew_missing.out
} -returnCodes error -match glob -result {dlxtp_slew_missing.out:5: slew_data has no crossing on a working point:*}

test latch-2.5 {capture check on records} -body {
    set record {tgr 1e-10 tgf 1e-10 tdr 1e-10 tdf 1e-10 orise 1e-10 ofall 1e-10 vhigh 0.95 vlow 0.05}
    set results {}
    foreach {key value} {vhigh 0.9 vhigh 0.89999 vlow 0.1 vlow 0.10001 tgf -1 tdr 0 ofall -1} {
        lappend results [sizing::capture_ok [dict replace $record $key $value] ag12t_dlxtp_1]
    }
    return $results
} -result {1 0 1 0 0 0 0}

test latch-2.6 {GCLK band check of the clock gate} -body {
    set record {tcr 1e-10 tcf 1e-10 orise 1e-10 ofall 1e-10 vhigh 1 vlow 0}
    list [sizing::capture_ok $record ag12t_dlclkp_1] \
        [sizing::capture_ok [dict replace $record vlow 0.6] ag12t_dlclkp_1] \
        [sizing::capture_ok [dict replace $record vhigh 0.3] ag12t_dlclkp_1]
} -result {1 0 0}

# ---------------------------------------------------------------------------
# Delay bound, each edge on its own
# ---------------------------------------------------------------------------

test latch-3.1 {every edge exactly at 1.2 is accepted} -body {
    set run [dlxtp_case dlxtp_bound.out $bound_grid]
    set point [dlxtp_point $run 0.42 0.84]
    list [sizing::meets_bound $point [dict get $run kit 1] ag12t_dlxtp_1] \
        [format %.4f [sizing::worst_ratio $point [dict get $run kit 1] ag12t_dlxtp_1]]
} -result {1 1.2000}

test latch-3.2 {each edge just past 1.2 is rejected on its own} -body {
    set run [dlxtp_case dlxtp_bound.out $bound_grid]
    set results {}
    foreach {wdata wn_out} {0.42 1.0 0.6 0.84 0.6 1.0 0.8 0.84} {
        set point [dlxtp_point $run $wdata $wn_out]
        set ratios [sizing::ratios $point [dict get $run kit 1] ag12t_dlxtp_1]
        set worst [lindex [lsort -stride 2 -index 1 -real -decreasing $ratios] 0]
        lappend results $worst [sizing::meets_bound $point [dict get $run kit 1] ag12t_dlxtp_1]
    }
    return $results
} -result {tgr 0 tgf 0 tdr 0 tdf 0}

test latch-3.3 {point at the bound wins over cheaper points past it} -body {
    sizing::pick [dlxtp_case dlxtp_bound.out $bound_grid] [dlxtp_case dlxtp_bound_ss.out $bound_grid]
} -result 0.4200/0.4200/0.8400/0.4200

test latch-3.4 {latch ratios carry each edge, the output slews and both means} -body {
    set run [dlxtp_case dlxtp_tt.out]
    dict keys [sizing::ratios [dlxtp_point $run 0.42 0.84] [dict get $run kit 1] ag12t_dlxtp_1]
} -result {tgr tgf tdr tdf tp orise ofall to}

test latch-3.8 {Q fall time just past 1.2 at load 4 is rejected} -body {
    set run [dlxtp_case dlxtp_tt.out]
    set key [sizing::point_key {0.42 0.42 0.84 0.42}]
    dict set run points $key 4 ofall 6.0003E-11
    set ss [dlxtp_case dlxtp_ss.out]
    list [sizing::meets_bound [dlxtp_point $run 0.42 0.84 4] [dict get $run kit 4] ag12t_dlxtp_1] \
        [sizing::pick $run $ss]
} -result {0 0.4200/0.6000/0.8400/0.4200}

test latch-3.5 {clock gate at the bound at both corners is picked} -body {
    sizing::pick [dlclkp_case dlclkp_tt.out] [dlclkp_case dlclkp_ss.out]
} -result 0.4200/0.6000/0.5200/0.8000

test latch-3.6 {CLK rising just past 1.2 at tt is rejected} -body {
    sizing::pick [dlclkp_case dlclkp_tt_past.out] [dlclkp_case dlclkp_ss.out]
} -result 0.4200/0.7500/0.5200/0.8000

test latch-3.7 {CLK falling just past 1.2 at ss is rejected} -body {
    sizing::pick [dlclkp_case dlclkp_tt.out] [dlclkp_case dlclkp_ss_past.out]
} -result 0.4200/0.7500/0.5200/0.8000

# ---------------------------------------------------------------------------
# Picking
# ---------------------------------------------------------------------------

test latch-4.1 {least energy first} -body {
    sizing::pick [dlxtp_case dlxtp_tt.out] [dlxtp_case dlxtp_ss.out]
} -result 0.4200/0.4200/0.8400/0.4200

test latch-4.2 {least energy last} -body {
    sizing::pick [dlxtp_case dlxtp_tt_reversed.out] [dlxtp_case dlxtp_ss.out]
} -result 0.4200/0.6000/0.8400/0.4200

test latch-4.3 {latch that fails to hold at ss is never picked} -body {
    set ss [dlxtp_case dlxtp_ss_hold.out]
    list [dict get [dlxtp_point $ss 0.42 0.84] ok] \
        [sizing::pick [dlxtp_case dlxtp_tt.out] $ss]
} -result {0 0.4200/0.6000/0.8400/0.4200}

test latch-4.4 {clock gate that pulses while gated at ss is never picked} -body {
    set ss [dlclkp_case dlclkp_ss_gated.out]
    list [dict get [dlclkp_point $ss 0.6] ok] [sizing::pick [dlclkp_case dlclkp_tt.out] $ss]
} -result {0 0.4200/0.7500/0.5200/0.8000}

test latch-4.5 {equal energy goes to the smaller total width} -body {
    set tt [dlxtp_case dlxtp_tt.out]
    dict set tt points [sizing::point_key {0.42 0.6 0.84 0.42}] 1 energy 4.6E-14
    list [sizing::pick $tt [dlxtp_case dlxtp_ss.out]] \
        [format %.2f [sizing::total_width 0.4200/0.6000/0.8400/0.4200 ag12t_dlxtp_1]]
} -result {0.4200/0.4200/0.8400/0.4200 4.14}

test latch-4.6 {a point refused after extraction is passed over, and marked so} -setup {
    set saved $sizing::cells
    dict set sizing::cells ag12t_dlxtp_1 refused {0.4200/0.4200/0.8400/0.4200 "a test reason"}
} -body {
    set tt [dlxtp_case dlxtp_tt.out]
    set ss [dlxtp_case dlxtp_ss.out]
    set chosen [sizing::pick $tt $ss]
    set rows [sizing::table_rows $tt $ss $chosen]
    set header [lindex $rows 0]
    set marks {}
    foreach row [lrange $rows 3 end] {
        lappend marks [lindex $row [lsearch $header refused]]
    }
    list $chosen $marks
} -cleanup {
    set sizing::cells $saved
} -result {0.4200/0.6000/0.8400/0.4200 {1 1 0 0}}

# ---------------------------------------------------------------------------
# Missing and garbled output
# ---------------------------------------------------------------------------

test latch-5.1 {garbled number fails at its line} -body {
    dlxtp_case dlxtp_garbled.out
} -returnCodes error -match glob -result {dlxtp_garbled.out:8: garbled line, tdf is not a number:*}

test latch-5.2 {line short of a field fails} -body {
    dlxtp_case dlxtp_short.out
} -returnCodes error -match glob -result {dlxtp_short.out:8: garbled line, 17 fields, 18 expected:*}

test latch-5.3 {inverter line in a latch run fails} -body {
    sizing::parse_output [case_text tt_bound.out] tt_bound.out $dlxtp_grid ag12t_dlxtp_1
} -returnCodes error -match glob -result {tt_bound.out:5: garbled line, 14 fields, 18 expected:*}

test latch-5.4 {missing point fails} -body {
    dlxtp_case dlxtp_missing.out
} -returnCodes error -result {dlxtp_missing.out: point wclk=0.42 wpullup=0.6 wn_out=0.84 wp_out=0.42 missing at load 1, 1 of 2 printed}

test latch-5.5 {missing kit line fails} -body {
    dlxtp_case dlxtp_no_kit.out
} -returnCodes error -result {dlxtp_no_kit.out: no kit line at load 1}

test latch-5.6 {empty output fails} -body {
    dlxtp_case empty.out
} -returnCodes error -result {empty.out: empty output}

test latch-5.7 {output cut short fails} -body {
    dlxtp_case dlxtp_no_end.out
} -returnCodes error -result {dlxtp_no_end.out: no end line, the run stopped early}

test latch-5.8 {kit line of another cell fails} -body {
    dlxtp_case dlxtp_wrong_kit.out
} -returnCodes error -match glob -result {dlxtp_wrong_kit.out:10: kit line names sky130_fd_sc_hd__dlxtn_1, sky130_fd_sc_hd__dlxtp_1 expected}

test latch-5.9 {kit cell that fails its own checks fails the run} -body {
    dlxtp_case dlxtp_kit_fails.out
} -returnCodes error -match glob -result {dlxtp_kit_fails.out:10: the kit cell fails its own checks:*}

test latch-5.10 {GATE-low energy that is not positive fails} -body {
    dlclkp_case dlclkp_low_energy.out
} -returnCodes error -match glob -result {dlclkp_low_energy.out:8: energy_low is not positive:*}

test latch-5.11 {wrong number of width lists fails} -body {
    sizing::parse_output [case_text dlxtp_tt.out] dlxtp_tt.out {{0.42} {0.42 0.6}} ag12t_dlxtp_1
} -returnCodes error -result {dlxtp_tt.out: 2 width lists, 4 expected}

# ---------------------------------------------------------------------------
# Sweep table
# ---------------------------------------------------------------------------

test latch-6.1 {table of a latch names its widths and marks the chosen point} -body {
    set tt [dlxtp_case dlxtp_tt.out]
    set rows [sizing::table_rows $tt [dlxtp_case dlxtp_ss.out] 0.4200/0.4200/0.8400/0.4200]
    set header [lindex $rows 0]
    set marked {}
    foreach row [lrange $rows 3 end] {
        if {[lindex $row end]} {
            lappend marked [lrange $row 0 5]
        }
    }
    list [lrange $header 0 13] [llength $header] [llength [lindex $rows 1]] $marked
} -result {{cell wclk_um wpullup_um wn_out_um wp_out_um load tt_tgr_ps tt_tgf_ps tt_tdr_ps tt_tdf_ps tt_tp_ps tt_orise_ps tt_ofall_ps tt_ratio} 43 43 {{ag12t_dlxtp_1 0.42 0.42 0.84 0.42 1} {ag12t_dlxtp_1 0.42 0.42 0.84 0.42 4}}}

test latch-6.2 {clock gate table carries both energies} -body {
    set rows [sizing::table_rows [dlclkp_case dlclkp_tt.out] [dlclkp_case dlclkp_ss.out] \
        0.4200/0.6000/0.5200/0.8000]
    set header [lindex $rows 0]
    set chosen [lindex $rows 3]
    list [lindex $chosen [lsearch $header tt_energy_fJ]] \
        [lindex $chosen [lsearch $header tt_energy_low_fJ]] \
        [lindex $chosen [lsearch $header ss_ratio]]
} -result {53.000 18.000 1.200}

# ---------------------------------------------------------------------------
# Benches under ngspice
# ---------------------------------------------------------------------------

# One point of the deck at tt, with the swept cell altered by a map, run
# in its own folder under build/tests. The kit cell in the same run must
# still work, so one run shows both verdicts of the capture check.
proc bench_run {cell deck_name changes} {
    set deck [tree_text bench/$deck_name]
    set grid {}
    set point {}
    foreach axis [sizing::axes $cell] widths [sizing::grid_of_deck $deck $deck_name $cell] {
        lappend point $axis [lindex $widths 0]
        lappend grid [list [lindex $widths 0]]
    }
    set deck [sizing::at_point $deck $deck_name $point]
    set altered [string map $changes $deck]
    if {$altered eq $deck} {
        error "the changes left $deck_name as it was"
    }

    # Only the verdicts are judged here, so steps of up to 40 ps serve and
    # keep the two runs short.
    set coarse [string map {{tran 0.5p $&tend 0 10p} {tran 5p $&tend 0 40p}} $altered]
    if {$coarse eq $altered} {
        error "$deck_name has no tran line to coarsen"
    }
    set text [sizing::corner_deck $coarse $deck_name tt 1.8 25]
    set text [sizing::root_includes $text $deck_name $::root]

    set folder [file join $::root build tests sizing_latch [file rootname $deck_name]]
    file mkdir $folder
    set channel [open [file join $folder $deck_name] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set ::env(OMP_NUM_THREADS) 1
    set home [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck_name >stdout.txt 2>stderr.txt} message]
    cd $home
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
    sizing::check_errors [read_text [file join $folder stderr.txt]] stderr.txt
    sizing::parse_output [read_text [file join $folder stdout.txt]] stdout.txt $grid $cell
}

proc verdicts {run} {
    set point [lindex [dict values [dict get $run points]] 0]
    list [dict get $point 1 ok] [dict get $point 4 ok] [dict get $run kit 1 ok] [dict get $run kit 4 ok]
}

test latch-7.1 {dlxtp bench fails a latch that is transparent while GATE is low} -body {
    verdicts [bench_run ag12t_dlxtp_1 dlxtp_sizing.sp {
        "XMTN  DN GATE M" "XMTN  DN GN M"
        "XMTP  DN GN   M" "XMTP  DN GATE M"
        "XMFN1 M  GN KN" "XMFN1 M  GATE KN"
        "XMFP1 M  GATE KP" "XMFP1 M  GN KP"
    }]
} -result {0 0 1 1}

test latch-7.2 {dlclkp bench fails a clock gate that is transparent while CLK is high} -body {
    verdicts [bench_run ag12t_dlclkp_1 dlclkp_sizing.sp {
        "XMTN  GN CN  M" "XMTN  GN CLK M"
        "XMTP  GN CLK M" "XMTP  GN CN  M"
        "XMFN1 M  CLK KN" "XMFN1 M  CN KN"
        "XMFP1 M  CN  KP" "XMFP1 M  CLK KP"
    }]
} -result {0 0 1 1}

cleanupTests
