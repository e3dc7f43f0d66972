# ---------------------------------------------------------------------------
# pending_check.test  cases of bin/pending-check
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set repo     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $repo tests cases pending]
set fixtures [file join $repo tests fixtures pending]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder pending_check]
file mkdir $scratch

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# A tree laid out as the repository is, from cases or from fixtures
proc tree {name {source cases}} {
    global scratch
    set from $::cases
    if {$source eq "fixtures"} {
        set from $::fixtures
    }
    set root [file join $scratch $name]
    file delete -force $root
    file mkdir [file join $root signoff] [file join $root build signoff ag12t spec]
    foreach file {pending ag12t.toml ag12t.limits.toml} {
        file copy [file join $from $file] [file join $root signoff $file]
    }
    file copy [file join $from report.json] [file join $root build signoff ag12t report.json]
    file copy [file join $from values.csv] [file join $root build signoff ag12t spec values.csv]
    return $root
}

proc put {root path {text ""}} {
    set file [file join $root $path]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc append_to {root path text} {
    set channel [open [file join $root $path] a]
    puts $channel $text
    close $channel
}

proc read_from {root path} {
    set channel [open [file join $root $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# Drops the pending row of this key
proc drop_row {root key} {
    set lines {}
    foreach line [split [read_from $root signoff/pending] \n] {
        if {[lindex [split [string trim $line]] 0] ne $key} {
            lappend lines $line
        }
    }
    put $root signoff/pending [join $lines \n]
}

# Exit code, then each line printed
proc check {root args} {
    set command [list [info nameofexecutable] [file join $::repo bin pending-check] --root $root {*}$args]
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code {*}[split $output \n]]
}

# Puts these items in place of the drc check's own
proc drc_items {root items} {
    set path build/signoff/ag12t/report.json
    set text [string map {"\n" ""} [read_from $root $path]]
    if {![regsub {"drc": \{.*?"notes": \[\]\s*\}} $text "\"drc\": {\"items\": \[$items\]}" text]} {
        error "the case report has no drc check"
    }
    put $root $path $text
}

# ---------------------------------------------------------------------------
# Whole lists
# ---------------------------------------------------------------------------

test pending-1.1 {every row holds on the bare tree} -body {
    check [tree bare]
} -result {0 {PENDING-CHECK PASS 11 rows}}

test pending-1.2 {the locked list holds against the sample run on a bare tree} -body {
    check [tree locked fixtures]
} -result {0 {PENDING-CHECK PASS 135 rows}}

test pending-1.3 {the locked list with inv_1 drawn gives its six layout rows} -body {
    set root [tree locked_inv_1 fixtures]
    put $root cells/ag12t_inv_1/ag12t_inv_1.mag "magic\n"
    set result [check $root]
    list [lindex $result 0] [llength [lsearch -all $result STALE*]] [lindex $result 1] [lindex $result end]
} -result {1 6 {STALE ag12t:drc:ag12t_inv_1*  not drawn yet: cells/ag12t_inv_1/ag12t_inv_1.mag exists} {PENDING-CHECK FAIL 6 stale}}

test pending-1.4 {two stale rows are both listed, in the order of the list} -body {
    set root [tree two_stale]
    put $root block/config.mk
    put $root gauge/grid.tcl
    check $root
} -result {1 {STALE ag12t:routed:*  no block routed yet: block/config.mk exists} {STALE brief:gauge:grid  not built yet: gauge/grid.tcl exists} {PENDING-CHECK FAIL 2 stale}}

# ---------------------------------------------------------------------------
# not drawn yet
# ---------------------------------------------------------------------------

test pending-2.1 {a cell folder without its .mag still holds} -body {
    set root [tree drawn_folder]
    put $root cells/ag12t_inv_1/ag12t_inv_1.tcl "box 0 0 0 0\n"
    put $root cells/ag12t_inv_10/ag12t_inv_10.mag "magic\n"
    check $root
} -result {0 {PENDING-CHECK PASS 11 rows}}

test pending-2.2 {a drawn cell no longer holds} -body {
    set root [tree drawn]
    put $root cells/ag12t_inv_1/ag12t_inv_1.mag "magic\n"
    check $root
} -result {1 {STALE ag12t:drc:ag12t_inv_1*  not drawn yet: cells/ag12t_inv_1/ag12t_inv_1.mag exists} {PENDING-CHECK FAIL 1 stale}}

test pending-2.3 {a row whose item names no cell can't be confirmed} -body {
    set root [tree drawn_nocell]
    drop_row $root ag12t:drc:ag12t_inv_1*
    append_to $root signoff/pending "ag12t:drc:*    not drawn yet"
    check $root
} -result {1 {STALE ag12t:drc:*  not drawn yet: the key names no cell} {PENDING-CHECK FAIL 1 stale}}

# ---------------------------------------------------------------------------
# not characterised yet
# ---------------------------------------------------------------------------

test pending-3.1 {Liberty with another cell and a comment still holds} -body {
    set root [tree char_other]
    drop_row $root ag12t:liberty:*
    put $root lib/ag12t_tt_025C_1v80.lib "library (ag12t) {\n  /* cell (ag12t_inv_1) comes later */\n  cell (ag12t_inv_10) {\n  }\n  test_cell (ag12t_inv_1) {\n  }\n}\n"
    check $root
} -result {0 {PENDING-CHECK PASS 10 rows}}

test pending-3.2 {a quoted cell group no longer holds} -body {
    set root [tree char_quoted]
    drop_row $root ag12t:liberty:*
    put $root lib/ag12t_tt_025C_1v80.lib "library (ag12t) {\n  cell (\"ag12t_inv_1\") {\n  }\n}\n"
    check $root
} -result {1 {STALE ag12t:logic:ag12t_inv_1/*  not characterised yet: lib/ag12t_tt_025C_1v80.lib holds cell (ag12t_inv_1)} {PENDING-CHECK FAIL 1 stale}}

test pending-3.3 {a bare cell group in the first of two files no longer holds} -body {
    set root [tree char_first]
    drop_row $root ag12t:liberty:*
    put $root lib/ag12t_ss_100C_1v60.lib "library (ag12t) {\n  cell(ag12t_inv_1) {\n  }\n}\n"
    put $root lib/ag12t_tt_025C_1v80.lib "library (ag12t) {\n}\n"
    check $root
} -result {1 {STALE ag12t:logic:ag12t_inv_1/*  not characterised yet: lib/ag12t_ss_100C_1v60.lib holds cell (ag12t_inv_1)} {PENDING-CHECK FAIL 1 stale}}

test pending-3.4 {a bare cell group in the second of two files no longer holds} -body {
    set root [tree char_second]
    drop_row $root ag12t:liberty:*
    put $root lib/ag12t_ss_100C_1v60.lib "library (ag12t) {\n}\n"
    put $root lib/ag12t_tt_025C_1v80.lib "library (ag12t) {\n  cell(ag12t_inv_1) {\n  }\n}\n"
    check $root
} -result {1 {STALE ag12t:logic:ag12t_inv_1/*  not characterised yet: lib/ag12t_tt_025C_1v80.lib holds cell (ag12t_inv_1)} {PENDING-CHECK FAIL 1 stale}}

# ---------------------------------------------------------------------------
# no Liberty written yet
# ---------------------------------------------------------------------------

test pending-4.1 {lib/ without a .lib file still holds} -body {
    set root [tree liberty_none]
    put $root lib/ag12t_tt_025C_1v80.lib.txt "notes\n"
    check $root
} -result {0 {PENDING-CHECK PASS 11 rows}}

test pending-4.2 {a .lib file no longer holds} -body {
    set root [tree liberty_one]
    put $root lib/ag12t_tt_025C_1v80.lib "library (ag12t) {\n}\n"
    check $root
} -result {1 {STALE ag12t:liberty:*  no Liberty written yet: lib/ag12t_tt_025C_1v80.lib exists} {PENDING-CHECK FAIL 1 stale}}

# ---------------------------------------------------------------------------
# no block routed yet
# ---------------------------------------------------------------------------

test pending-5.1 {block/ without config.mk still holds} -body {
    set root [tree block_partial]
    put $root block/bank.v "module bank; endmodule\n"
    check $root
} -result {0 {PENDING-CHECK PASS 11 rows}}

test pending-5.2 {block/config.mk no longer holds} -body {
    set root [tree block_routed]
    put $root block/config.mk "export DESIGN_NAME = bank\n"
    check $root
} -result {1 {STALE ag12t:routed:*  no block routed yet: block/config.mk exists} {PENDING-CHECK FAIL 1 stale}}

# ---------------------------------------------------------------------------
# bench not written yet
# ---------------------------------------------------------------------------

test pending-6.1 {another bench's deck still holds} -body {
    set root [tree bench_other]
    put $root bench/capture.sp "* capture\n.end\n"
    put $root bench/pulse_sweep.sp "* pulse sweep\n.end\n"
    check $root
} -result {0 {PENDING-CHECK PASS 11 rows}}

test pending-6.2 {the row's own deck no longer holds} -body {
    set root [tree bench_deck]
    put $root bench/pulse.sp "* pulse\n.end\n"
    check $root
} -result {1 {STALE ag12t:spec:pulse_width_boost  bench not written yet: bench/pulse.sp exists} {PENDING-CHECK FAIL 1 stale}}

test pending-6.3 {a [[bench]] entry of that name no longer holds} -body {
    set root [tree bench_entry]
    append_to $root signoff/ag12t.toml "\n\[\[bench\]\]\nname = \"pulse\"\ndeck = \"decks/pulse.sp\""
    check $root
} -result {1 {STALE ag12t:spec:pulse_width_boost  bench not written yet: the configuration has a [[bench]] named pulse} {PENDING-CHECK FAIL 1 stale}}

test pending-6.4 {a row that no [[spec]] names can't be confirmed} -body {
    set root [tree bench_unknown]
    append_to $root signoff/pending "ag12t:spec:pulse_widht_boost   bench not written yet"
    check $root
} -result {1 {STALE ag12t:spec:pulse_widht_boost  bench not written yet: no [[spec]] row is named pulse_widht_boost} {PENDING-CHECK FAIL 1 stale}}

# ---------------------------------------------------------------------------
# not measured yet
# ---------------------------------------------------------------------------

test pending-7.1 {a values file with the header alone still holds} -body {
    set root [tree measured_none]
    put $root build/signoff/ag12t/spec/values.csv "row,where,value,unit,netlist\n"
    check $root
} -result {0 {PENDING-CHECK PASS 11 rows}}

test pending-7.2 {a value in values.csv no longer holds} -body {
    set root [tree measured_value]
    append_to $root build/signoff/ag12t/spec/values.csv "pulse_width_plain,ss_100C_1v60,131.2,ps,layout"
    check $root
} -result {1 {STALE study:pulse_width_plain  not measured yet: spec/values.csv holds 131.2 for pulse_width_plain} {PENDING-CHECK FAIL 1 stale}}

test pending-7.3 {a figure in report.json no longer holds} -body {
    set root [tree measured_figure]
    set text [read_from $root build/signoff/ag12t/report.json]
    put $root build/signoff/ag12t/report.json [string map [list \
        {"spec.pulse_height_plain": 612.4} \
        {"spec.pulse_width_plain.schematic": 140.5, "spec.pulse_height_plain": 612.4}] $text]
    check $root
} -result {1 {STALE study:pulse_width_plain  not measured yet: report.json has the figure spec.pulse_width_plain.schematic} {PENDING-CHECK FAIL 1 stale}}

test pending-7.4 {a study row that no [[spec]] names can't be confirmed} -body {
    set root [tree measured_unknown]
    append_to $root signoff/pending "study:pulse_area    not measured yet"
    check $root
} -result {1 {STALE study:pulse_area  not measured yet: no [[spec]] row is named pulse_area} {PENDING-CHECK FAIL 1 stale}}

# ---------------------------------------------------------------------------
# not built yet
# ---------------------------------------------------------------------------

test pending-8.1 {another gauge check and a fault of a longer name still hold} -body {
    set root [tree built_none]
    put $root gauge/lef.tcl "# lef\n"
    put $root doc/gauge-sky130_fd_sc_hd.txt "draft\n"
    append_to $root signoff/ag12t.toml "\n\[\[fault\]\]\nname = \"clk_gate_swapped_lvs\""
    put $root cells/ag12t_sdlclkp_2/notes.txt "later\n"
    check $root
} -result {0 {PENDING-CHECK PASS 11 rows}}

test pending-8.2 {a gauge check file no longer holds} -body {
    set root [tree built_gauge]
    put $root gauge/grid.tcl "# grid\n"
    check $root
} -result {1 {STALE brief:gauge:grid  not built yet: gauge/grid.tcl exists} {PENDING-CHECK FAIL 1 stale}}

test pending-8.3 {the kit run's report no longer holds} -body {
    set root [tree built_kit]
    put $root doc/gauge-sky130_fd_sc_hd.rst "Gauge on the kit\n"
    check $root
} -result {1 {STALE brief:gauge:kit_run  not built yet: doc/gauge-sky130_fd_sc_hd.rst exists} {PENDING-CHECK FAIL 1 stale}}

test pending-8.4 {a [[fault]] of that name no longer holds} -body {
    set root [tree built_fault_name]
    append_to $root signoff/ag12t.toml "\n\[\[fault\]\]\nname = \"obs_missing\"\nfails = \"gauge\""
    check $root
} -result {1 {STALE brief:fault:obs_missing  not built yet: the configuration has a [[fault]] named obs_missing} {PENDING-CHECK FAIL 1 stale}}

test pending-8.5 {a [[fault]] with that patch no longer holds} -body {
    set root [tree built_fault_patch]
    append_to $root signoff/ag12t.toml "\n\[\[fault\]\]\npatch = \"tests/cases/faults/clk_gate_swapped.patch\""
    check $root
} -result {1 {STALE brief:fault:clk_gate_swapped  not built yet: the configuration has a [[fault]] named clk_gate_swapped} {PENDING-CHECK FAIL 1 stale}}

test pending-8.6 {a later cell's folder no longer holds} -body {
    set root [tree built_cell]
    file mkdir [file join $root cells ag12t_sdlclkp_1]
    check $root
} -result {1 {STALE brief:cell:sdlclkp_1  not built yet: cells/ag12t_sdlclkp_1/ exists} {PENDING-CHECK FAIL 1 stale}}

test pending-8.7 {a brief row of another kind can't be confirmed} -body {
    set root [tree built_kind]
    append_to $root signoff/pending "brief:block:bank    not built yet"
    check $root
} -result {1 {STALE brief:block:bank  not built yet: the key is not brief:gauge, brief:fault or brief:cell} {PENDING-CHECK FAIL 1 stale}}

# ---------------------------------------------------------------------------
# Agreement with the report
# ---------------------------------------------------------------------------

test pending-9.1 {the report marks the item under another reason} -body {
    set root [tree report_reason]
    set text [read_from $root build/signoff/ag12t/report.json]
    put $root build/signoff/ag12t/report.json [string map {{"pending": "not drawn yet"} {"pending": "tool: drc deck"}} $text]
    check $root
} -result {1 {STALE ag12t:drc:ag12t_inv_1*  not drawn yet: the report marks ag12t_inv_1 pending as "tool: drc deck"} {PENDING-CHECK FAIL 1 stale}}

test pending-9.2 {a row's check is absent from the report} -body {
    set root [tree report_check]
    append_to $root signoff/pending "ag12t:lvs:ag12t_inv_1*    not drawn yet"
    check $root
} -result {1 {STALE ag12t:lvs:ag12t_inv_1*  not drawn yet: the report has no check lvs} {PENDING-CHECK FAIL 1 stale}}

test pending-9.3 {a row under which the report marks nothing} -body {
    set root [tree report_nothing]
    append_to $root signoff/pending "ag12t:drc:ag12t_tap_1*    not drawn yet"
    check $root
} -result {1 {STALE ag12t:drc:ag12t_tap_1*  not drawn yet: the report marks nothing of drc pending under it} {PENDING-CHECK FAIL 1 stale}}

test pending-9.4 {a disagreeing item after an agreeing one} -body {
    set root [tree report_order_1]
    drc_items $root {{"name": "ag12t_inv_1", "pending": "not drawn yet"}, {"name": "ag12t_inv_1x", "pending": "tool: x"}}
    check $root
} -result {1 {STALE ag12t:drc:ag12t_inv_1*  not drawn yet: the report marks ag12t_inv_1x pending as "tool: x"} {PENDING-CHECK FAIL 1 stale}}

test pending-9.5 {a disagreeing item before an agreeing one} -body {
    set root [tree report_order_2]
    drc_items $root {{"name": "ag12t_inv_1x", "pending": "tool: x"}, {"name": "ag12t_inv_1", "pending": "not drawn yet"}}
    check $root
} -result {1 {STALE ag12t:drc:ag12t_inv_1*  not drawn yet: the report marks ag12t_inv_1x pending as "tool: x"} {PENDING-CHECK FAIL 1 stale}}

test pending-9.6 {a row under a name that is no configuration's} -body {
    set root [tree report_name]
    append_to $root signoff/pending "ag21t:drc:ag12t_inv_1*    not drawn yet"
    check $root
} -result {1 {STALE ag21t:drc:ag12t_inv_1*  not drawn yet: ag21t is neither the configuration ag12t nor a project name} {PENDING-CHECK FAIL 1 stale}}

test pending-9.7 {a report of another configuration is an error} -body {
    set root [tree report_other]
    set text [read_from $root build/signoff/ag12t/report.json]
    put $root build/signoff/ag12t/report.json [string map {{"name": "ag12t"} {"name": "nokit"}} $text]
    check $root
} -result {2 {PENDING-CHECK ERROR the report is of nokit, the configuration of ag12t}}

# ---------------------------------------------------------------------------
# Carried misses
# ---------------------------------------------------------------------------

test pending-10.1 {a row with another reason is printed apart and passes} -body {
    set root [tree carried]
    append_to $root signoff/pending "ag12t:drc:ag12t_tap_1*    tool: the deck flags the tap's nwell"
    check $root
} -result {0 {Carried misses, not judged (1)} {  ag12t:drc:ag12t_tap_1*                    tool: the deck flags the tap's nwell} {PENDING-CHECK PASS 11 rows}}

test pending-10.2 {a carried row beside a stale one} -body {
    set root [tree carried_stale]
    append_to $root signoff/pending "study:holdup    tool: the hold-up run times out"
    put $root block/config.mk
    check $root
} -result {1 {STALE ag12t:routed:*  no block routed yet: block/config.mk exists} {Carried misses, not judged (1)} {  study:holdup                              tool: the hold-up run times out} {PENDING-CHECK FAIL 1 stale}}

# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

test pending-11.1 {a missing report is an error} -body {
    set root [tree missing_report]
    file delete [file join $root build signoff ag12t report.json]
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR report */build/signoff/ag12t/report.json is missing}}

test pending-11.2 {a truncated report is an error} -body {
    set root [tree truncated_report]
    set text [read_from $root build/signoff/ag12t/report.json]
    put $root build/signoff/ag12t/report.json [string range $text 0 400]
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR report */report.json is not one JSON object}}

test pending-11.3 {a report followed by junk is an error} -body {
    set root [tree junk_report]
    append_to $root build/signoff/ag12t/report.json "SIGNOFF OPEN"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR report */report.json is not one JSON object}}

test pending-11.4 {a report without its checks map is an error} -body {
    set root [tree flat_report]
    put $root build/signoff/ag12t/report.json "\[\"ag12t\", \"OPEN\"\]\n"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR report */report.json has no name or no checks map}}

test pending-11.5 {a report of a partial run is an error} -body {
    set root [tree partial_report]
    set text [read_from $root build/signoff/ag12t/report.json]
    put $root build/signoff/ag12t/report.json [string map {{"not_run": []} {"not_run": ["lvs", "pex"]}} $text]
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR report */report.json is of a partial or early run}}

test pending-11.6 {a missing values.csv is an error} -body {
    set root [tree missing_values]
    file delete [file join $root build signoff ag12t spec values.csv]
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR values */spec/values.csv is missing}}

test pending-11.7 {a values.csv with another header is an error} -body {
    set root [tree header_values]
    put $root build/signoff/ag12t/spec/values.csv "row,value\npulse_width_plain,131.2\n"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR values */values.csv: the header is not row,where,value,unit,netlist}}

test pending-11.8 {a values.csv line short of a field is an error} -body {
    set root [tree short_values]
    append_to $root build/signoff/ag12t/spec/values.csv "pulse_width_plain,ss_100C_1v60,131.2,ps"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR values */values.csv line 4: 4 fields where 5 are expected}}

test pending-11.9 {a values.csv line with an open quote is an error} -body {
    set root [tree quote_values]
    append_to $root build/signoff/ag12t/spec/values.csv "pulse_width_plain,\"ss_100C_1v60,131.2,ps,layout"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR values */values.csv line 4: a quote is not closed}}

test pending-11.10 {a pending key without its check is an error} -body {
    set root [tree garbled_key]
    append_to $root signoff/pending "ag12t_inv_4    not drawn yet"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR pending list */signoff/pending line 19: ag12t_inv_4 is not NAME:CHECK or NAME:CHECK:ITEM}}

test pending-11.11 {a pending key with an empty item is an error} -body {
    set root [tree empty_item]
    append_to $root signoff/pending "ag12t:drc:    not drawn yet"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR pending list * line 19: ag12t:drc: is not NAME:CHECK or NAME:CHECK:ITEM}}

test pending-11.12 {a pending key without a reason is an error} -body {
    set root [tree no_reason]
    append_to $root signoff/pending "ag12t:drc:ag12t_inv_4*"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR pending list * line 19: ag12t:drc:ag12t_inv_4* has no reason}}

test pending-11.13 {a pending key listed twice is an error} -body {
    set root [tree twice]
    append_to $root signoff/pending "ag12t:liberty:*    tool: another reason"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR pending list * line 19: ag12t:liberty:* is listed again (line 8)}}

test pending-11.14 {a missing pending list is an error} -body {
    set root [tree missing_pending]
    file delete [file join $root signoff pending]
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR pending list */signoff/pending is missing}}

test pending-11.15 {a missing configuration is an error} -body {
    set root [tree missing_config]
    check $root --config [file join $root signoff nokit.toml]
} -match glob -result {2 {PENDING-CHECK ERROR configuration */signoff/nokit.toml is missing}}

test pending-11.16 {a configuration with an open array is an error} -body {
    set root [tree open_array]
    append_to $root signoff/ag12t.toml "\n\[\[corner\]\]\nname = \"ss_100C_1v60\"\nlib = \[\"lib/ag12t_ss_100C_1v60.lib\",\n"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR configuration */ag12t.toml line 28: an array is not closed}}

test pending-11.17 {a missing included file is an error} -body {
    set root [tree missing_include]
    file delete [file join $root signoff ag12t.limits.toml]
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR configuration */signoff/ag12t.limits.toml is missing}}

test pending-11.18 {a [[fault]] with neither name nor patch is an error} -body {
    set root [tree faceless_fault]
    append_to $root signoff/ag12t.toml "\n\[\[fault\]\]\nfails = \"gauge\""
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR configuration */ag12t.toml: a \[\[fault\]\] entry has neither name nor patch}}

test pending-11.19 {a value the reader does not know is an error} -body {
    set root [tree odd_value]
    append_to $root signoff/ag12t.toml "\n\[\[fault\]\]\nname = obs_missing"
    check $root
} -match glob -result {2 {PENDING-CHECK ERROR configuration */ag12t.toml line 27: a value was expected}}

test pending-11.20 {an option that is not known is an error} -body {
    check [tree odd_option] --reports x.json
} -match glob -result {2 {PENDING-CHECK ERROR --reports is not understood (usage: *)}}

# ---------------------------------------------------------------------------
# Clean-up
# ---------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
