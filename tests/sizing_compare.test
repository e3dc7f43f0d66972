# ---------------------------------------------------------------------------
# sizing_compare.test  comparison decks of the drawn cells
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sizing_lib.tcl]
set cases [file join $root tests cases sizing compare]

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

# ---------------------------------------------------------------------------
# Chosen point of a sweep table
# ---------------------------------------------------------------------------

test compare-1.1 {chosen widths as printed in the table} -body {
    sizing::chosen_of_table [case_text table_ok.csv] table_ok.csv ag12t_inv_1
} -result {wn 0.60 wp 0.85}

test compare-1.2 {two chosen points fail} -body {
    sizing::chosen_of_table [case_text table_two.csv] table_two.csv ag12t_inv_1
} -returnCodes error -result {table_two.csv:7: a second chosen point}

test compare-1.3 {a table with no chosen point fails} -body {
    sizing::chosen_of_table [case_text table_none.csv] table_none.csv ag12t_inv_1
} -returnCodes error -result {table_none.csv: no chosen point}

test compare-1.4 {a table without a width column fails} -body {
    sizing::chosen_of_table [case_text table_no_wp.csv] table_no_wp.csv ag12t_inv_1
} -returnCodes error -result {table_no_wp.csv: no column wp_um}

test compare-1.5 {a row short of a field fails} -body {
    sizing::chosen_of_table [case_text table_short.csv] table_short.csv ag12t_inv_1
} -returnCodes error -result {table_short.csv:5: 5 fields, 6 expected}

test compare-1.6 {an empty table fails} -body {
    sizing::chosen_of_table "" empty.csv ag12t_inv_1
} -returnCodes error -result {empty.csv: no header}

# ---------------------------------------------------------------------------
# Schematic at the chosen point
# ---------------------------------------------------------------------------

test compare-2.1 {every committed schematic is drawn at its chosen point} -body {
    set counts {}
    foreach cell [dict keys $sizing::cells] {
        set spec [sizing::spec $cell]
        set chosen [sizing::chosen_of_table [tree_text [dict get $spec table]] \
            [dict get $spec table] $cell]
        lappend counts [sizing::check_widths [tree_text [dict get $spec deck]] \
            [dict get $spec deck] [tree_text cells/$cell/$cell.spice] $cell.spice $cell $chosen]
    }
    return $counts
} -result {2 16 18}

test compare-2.2 {a schematic wider than the chosen point fails} -body {
    sizing::check_widths [tree_text bench/inv_sizing.sp] inv_sizing.sp \
        [case_text schematic_wide.spice] schematic_wide.spice ag12t_inv_1 {wn 0.60 wp 0.85}
} -returnCodes error -result {schematic_wide.spice differs from the chosen point of inv_sizing.sp: XMP is 0.9000 um, 0.8500 um at the chosen point}

test compare-2.3 {a chosen point one step off the schematic fails} -body {
    sizing::check_widths [tree_text bench/inv_sizing.sp] inv_sizing.sp \
        [tree_text cells/ag12t_inv_1/ag12t_inv_1.spice] ag12t_inv_1.spice ag12t_inv_1 {wn 0.55 wp 0.85}
} -returnCodes error -match glob -result {ag12t_inv_1.spice differs from the chosen point of inv_sizing.sp: XMN is 0.6000 um, 0.5500 um *}

test compare-2.4 {a width taken from an unknown parameter fails} -body {
    set deck [string map {w={wp} w={wq}} [tree_text bench/inv_sizing.sp]]
    sizing::check_widths $deck inv_sizing.sp [tree_text cells/ag12t_inv_1/ag12t_inv_1.spice] \
        ag12t_inv_1.spice ag12t_inv_1 {wn 0.60 wp 0.85}
} -returnCodes error -result {inv_sizing.sp: XMP of ag12t_inv_1_sweep takes w from wq, which has no value}

# ---------------------------------------------------------------------------
# Generated decks
# ---------------------------------------------------------------------------

test compare-3.1 {committed comparison decks equal the generator's output} -body {
    set stale {}
    foreach cell [dict keys $sizing::cells] {
        set spec [sizing::spec $cell]
        set deck_name [dict get $spec deck]
        set table_name [dict get $spec table]
        set chosen [sizing::chosen_of_table [tree_text $table_name] $table_name $cell]
        set name [sizing::compare_name $deck_name]
        if {[tree_text $name] ne [sizing::compare_deck [tree_text $deck_name] $deck_name \
                $cell $chosen $table_name]} {
            lappend stale $name
        }
    }
    return $stale
} -result {}

test compare-3.2 {the extracted cell stands in the swept subcircuit's place} -body {
    set text [sizing::compare_deck [tree_text bench/inv_sizing.sp] bench/inv_sizing.sp \
        ag12t_inv_1 {wn 0.60 wp 0.85} doc/sizing_inv_1.csv]
    list [regexp -line {^\.include build/extracted/ag12t_inv_1\.spice$} $text] \
        [regexp -line {^XINV_1 A Y VGND VNB VPB VPWR ag12t_inv_1$} $text] \
        [regexp {XMN|CWA} $text] \
        [regexp -line {^set wnlist = \( 0\.60 \)$} $text] \
        [lindex [split $text \n] 0]
} -result {1 1 0 1 {ag12t_inv_1 as extracted against the extracted sky130_fd_sc_hd__inv_1}}

test compare-3.3 {a deck without the swept subcircuit fails} -body {
    set deck [string map {ag12t_inv_1_sweep other} [tree_text bench/inv_sizing.sp]]
    sizing::compare_deck $deck inv_sizing.sp ag12t_inv_1 {wn 0.60 wp 0.85} table.csv
} -returnCodes error -result {inv_sizing.sp: no subcircuit ag12t_inv_1_sweep}

test compare-3.4 {a deck without a width list fails} -body {
    regsub -line {^set wplist.*$} [tree_text bench/inv_sizing.sp] {} deck
    sizing::compare_deck $deck inv_sizing.sp ag12t_inv_1 {wn 0.60 wp 0.85} table.csv
} -returnCodes error -result {inv_sizing.sp: no 'wplist' line}

test compare-3.5 {a deck without the extracted kit cells fails} -body {
    regsub -line {^\.include build/kitref.*$} [tree_text bench/inv_sizing.sp] {} deck
    sizing::compare_deck $deck inv_sizing.sp ag12t_inv_1 {wn 0.60 wp 0.85} table.csv
} -returnCodes error -result {inv_sizing.sp: no .include of the extracted kit cells}

# ---------------------------------------------------------------------------
# Grid around the chosen point
# ---------------------------------------------------------------------------

test compare-5.1 {every committed sweep has the neighbours of its chosen point} -body {
    set gaps {}
    foreach cell [dict keys $sizing::cells] {
        set spec [sizing::spec $cell]
        set deck_name [dict get $spec deck]
        set grid [sizing::grid_of_deck [tree_text $deck_name] $deck_name $cell]
        set chosen [sizing::chosen_of_table [tree_text [dict get $spec table]] \
            [dict get $spec table] $cell]
        lappend gaps {*}[sizing::grid_gaps $grid $chosen]
    }
    return $gaps
} -result {}

test compare-5.2 {a chosen width at the top of its list is reported} -body {
    sizing::grid_gaps {{0.5 0.55 0.6} {0.8 0.85}} {wn 0.60 wp 0.85}
} -result {{wn 0.60 has no width above it} {wp 0.85 has no width above it}}

test compare-5.3 {a chosen width at the bottom of its list is reported above the least} -body {
    sizing::grid_gaps {{0.42 0.47} {0.6 0.65}} {wclk 0.42 wnand 0.60}
} -result {{wnand 0.60 has no width below it}}

test compare-5.4 {a step wider than 0.05 um is reported on either side} -body {
    sizing::grid_gaps {{0.5 0.6 0.65} {0.8 0.85 0.95}} {wn 0.60 wp 0.85}
} -result {{wn 0.60 is more than 0.05 um above the next width} {wp 0.85 is more than 0.05 um below the next width}}

test compare-5.5 {a chosen width off the grid is reported} -body {
    sizing::grid_gaps {{0.5 0.55 0.6}} {wn 0.57}
} -result {{wn 0.57 is not on the grid}}

# ---------------------------------------------------------------------------
# Drawn wiring
# ---------------------------------------------------------------------------

test compare-4.1 {wiring lines leave out capacitors between two supplies} -body {
    sizing::wiring_lines [case_text extracted_small.spice] extracted_small.spice ag12t_inv_1
} -result {{CW1   A     VGND  {kwire*0.03156f}} {CW2   A     Y     {kwire*0.06421f}}}

test compare-4.2 {a garbled capacitor fails at its line} -body {
    sizing::wiring_lines [case_text extracted_garbled.spice] extracted_garbled.spice ag12t_inv_1
} -returnCodes error -result {extracted_garbled.spice:7: garbled capacitor: Cw2 a y 6.4x1e-17}

test compare-4.3 {a netlist with no wiring of its own fails} -body {
    sizing::wiring_lines [case_text extracted_supplies.spice] extracted_supplies.spice ag12t_inv_1
} -returnCodes error -result {extracted_supplies.spice: no wiring capacitors of ag12t_inv_1}

test compare-4.4 {the wiring block of a latch deck is replaced whole} -body {
    set deck [tree_text bench/dlclkp_sizing.sp]
    set text [sizing::replace_wiring $deck dlclkp_sizing.sp {{CW1 CLK GATE {kwire*1f}}} ag12t_dlclkp_1]
    list [regexp -all -line {^CW} $text] [regexp -line {^CW1 CLK GATE \{kwire\*1f\}$} $text] \
        [expr {[llength [split $deck \n]] - [llength [split $text \n]]}] \
        [regexp {\.ends} $text]
} -result [list 1 1 [expr {[regexp -all -line {^CW} [tree_text bench/dlclkp_sizing.sp]] - 1}] 1]

test compare-4.5 {a deck without a wiring block fails} -body {
    sizing::replace_wiring [tree_text bench/inv_sizing.sp] inv_sizing.sp {} ag12t_inv_1
} -returnCodes error -result {inv_sizing.sp: no '* wiring' block in ag12t_inv_1_sweep}

cleanupTests
