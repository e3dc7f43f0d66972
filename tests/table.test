# ---------------------------------------------------------------------------
# table.test  gauge units and template table loader
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set repo     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $repo tests cases gauge table]
set template [file join $repo template ag12t.tcl]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder table_test]
file mkdir $scratch

source [file join $repo gauge units.tcl]
source [file join $repo gauge table.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Error code and message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, result $message"
    }
    return "[dict get $options -errorcode]: $message"
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The ag12t template with some keys given new values, an empty value
# dropping the key's line
proc variant {name changes {extra ""}} {
    set lines {}
    foreach line [split [read_text $::template] \n] {
        if {[regexp {^dict set template (\S+)} $line -> key] && [dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value eq ""} {
                continue
            }
            set line "dict set template $key [list $value]"
        }
        lappend lines $line
    }
    lappend lines {*}$extra
    return [write_text [file join $::scratch $name.tcl] [join $lines \n]]
}

proc line_of {key} {
    set number 0
    foreach line [split [read_text $::template] \n] {
        incr number
        if {[regexp "^dict set template $key\\s" $line]} {
            return $number
        }
    }
    error "$key is not in $::template"
}

proc load_variant {name changes {extra ""}} {
    gauge::table::load [variant $name $changes $extra]
}

# A copy of the kit's tech file, edited by a command prefix given its text
proc tech_copy {name edit} {
    set text [read_text [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    set edited [{*}$edit $text]
    if {$edited eq $text} {
        error "tech copy $name is unchanged by its edit"
    }
    return [write_text [file join $::scratch $name.tech] $edited]
}

proc load_with_tech {name edit} {
    gauge::table::load $::template [tech_copy $name $edit]
}

proc replace {map text} {
    string map $map $text
}

proc rule_distance {rule distance text} {
    regsub "< 15.0um \\($rule\\)" $text "< ${distance}um ($rule)" text
    return $text
}

proc rule_distances {first second text} {
    rule_distance LU.3 $second [rule_distance LU.2 $first $text]
}

# Drops every gridlimit line ahead of the cifinput section
proc drop_output_gridlimits {text} {
    set start [string first "\ncifinput" $text]
    set head  [string range $text 0 $start-1]
    regsub -all -line {^\s*gridlimit\s.*$} $head {} head
    return $head[string range $text $start end]
}

# Gives the gridlimit at this place in cifoutput a new value
proc set_gridlimit {position limit text} {
    set found [regexp -all -inline -indices -line {^\s*gridlimit\s+\d+} $text]
    lassign [lindex $found $position] from to
    return [string replace $text $from $to " gridlimit $limit"]
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

test table-1.1 {microns to units at 0.005 um} -body {
    lmap value {4.08 0.46 -0.24 0 0.005 28.0 .5 007.10} {gauge::units $value {5 1}}
} -result {816 92 -48 0 1 5600 100 1420}

test table-1.2 {microns to units at 0.0025 um} -body {
    lmap value {0.0025 0.0075 4.08 -0.0025} {gauge::units $value {5 2}}
} -result {1 3 1632 -1}

test table-1.3 {large value stays exact} -body {
    gauge::units 1000000.005 {5 1}
} -result 200000001

test table-1.4 {half a unit is off the grid} -body {
    failure {gauge::units 0.0025 {5 1}}
} -result {GAUGE NOTGRID: 0.0025 um is not a whole number of 0.005 um units}

test table-1.5 {a negative value off the grid} -body {
    failure {gauge::units -0.2425 {5 1}}
} -result {GAUGE NOTGRID: -0.2425 um is not a whole number of 0.005 um units}

test table-1.6 {a value past the finer grid} -body {
    failure {gauge::units 0.00125 {5 2}}
} -result {GAUGE NOTGRID: 0.00125 um is not a whole number of 0.0025 um units}

test table-1.7 {exponent form is not decimal} -body {
    failure {gauge::units 1e-3 {5 1}}
} -result {GAUGE INPUT: "1e-3" is not a decimal number}

test table-1.8 {garbled numbers are not decimal} -body {
    lmap value {"" - . 4.08.1 " 4.08" 4.08um 0x10 +-1} {failure {gauge::units $value {5 1}}}
} -match glob -result [lrepeat 8 {GAUGE INPUT: * is not a decimal number}]

test table-1.9 {a scale must be two positive integers} -body {
    lmap scale {5 {0 1} {5 0} {5.0 1} {5 1 1} {a 1}} {failure {gauge::units 0.46 $scale}}
} -match glob -result [lrepeat 6 {GAUGE INPUT: scale *}]

test table-1.10 {units to microns} -body {
    list [gauge::microns 816 {5 1}] [gauge::microns -48 {5 1}] [gauge::microns 0 {5 1}] \
         [gauge::microns 1 {5 2}] [gauge::microns 3 {5 2}] [gauge::microns 5600 {5 1}]
} -result {4.08 -0.24 0 0.0025 0.0075 28}

test table-1.11 {microns are rounded at four decimals} -body {
    list [gauge::microns 1 {1 3}] [gauge::microns 2 {1 3}] [gauge::microns -2 {1 3}] [gauge::microns -1 {1 30}]
} -result {0.0003 0.0007 -0.0007 0}

test table-1.12 {units must be whole} -body {
    lmap units {1.5 "" 1e3 +5} {failure {gauge::microns $units {5 1}}}
} -match glob -result [lrepeat 4 {GAUGE INPUT: * is not a whole number of units}]

test table-1.13 {units and microns agree both ways} -body {
    set wrong {}
    foreach scale {{5 1} {5 2}} {
        for {set units -2000} {$units <= 2000} {incr units 7} {
            if {[gauge::units [gauge::microns $units $scale] $scale] != $units} {
                lappend wrong $units $scale
            }
        }
    }
    set wrong
} -result {}

test table-1.14 {decimal compare in both orders} -body {
    list [gauge::decimal::compare 9.95 10.0] [gauge::decimal::compare 10.0 9.95] \
         [gauge::decimal::compare 15 15.00] [gauge::decimal::compare -0.5 -1]
} -result {-1 1 0 1}

# ---------------------------------------------------------------------------
# The ag12t template
# ---------------------------------------------------------------------------

test table-2.1 {ag12t loads with values from the tech file} -body {
    set table [gauge::table::load $template]
    list [dict get $table grid] [dict get $table tap_reach] [dict get $table height] \
         [dict get $table tech] [dict get $table via_m1_enclosure]
} -result {0.005 15.0 4.08 sky130A {0.03 0.06}}

test table-2.2 {every schema key is returned} -body {
    lsort [dict keys [gauge::table::load $template]]
} -result [lsort [dict keys $gauge::table::schema]]

test table-2.3 {an explicit tech file gives the same table} -body {
    set path [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    expr {[gauge::table::load $template $path] eq [gauge::table::load $template]}
} -result 1

# ---------------------------------------------------------------------------
# Keys
# ---------------------------------------------------------------------------

test table-3.1 {a missing key is named} -body {
    failure {load_variant no_tap_pitch {tap_pitch ""}}
} -match glob -result {GAUGE INPUT: */no_tap_pitch.tcl: key tap_pitch is missing}

test table-3.2 {a missing source key is named} -body {
    failure {load_variant no_grid {grid ""}}
} -match glob -result {GAUGE INPUT: */no_grid.tcl: key grid is missing}

test table-3.3 {an unknown key is named with its line} -body {
    failure {load_variant unknown {} {{dict set template tap_spacing 28.0}}}
} -match glob -result "GAUGE INPUT: */unknown.tcl:[expr {[llength [split [read_text $template] \n]] + 1}]: unknown key tap_spacing"

test table-3.4 {a key set twice is named} -body {
    failure {gauge::table::load [file join $cases twice.tcl]}
} -match glob -result {GAUGE INPUT: */twice.tcl:8: height is set again, first on line 6}

# ---------------------------------------------------------------------------
# Lengths
# ---------------------------------------------------------------------------

test table-4.1 {a length half a unit off the grid} -body {
    failure {load_variant quarter {m1_spacing 0.0025}}
} -match glob -result {GAUGE INPUT: */quarter.tcl:*: m1_spacing: 0.0025 um is not a whole number of 0.005 um}

test table-4.2 {a length of exactly one unit} -body {
    dict get [load_variant one_unit {m1_spacing 0.005}] m1_spacing
} -result 0.005

test table-4.3 {a length one unit past a grid point} -body {
    failure {load_variant off_grid {height 4.0825}}
} -match glob -result {GAUGE INPUT: *: height: 4.0825 um is not a whole number of 0.005 um}

test table-4.4 {a length that is not decimal} -body {
    list [failure {load_variant exponent {height 4.08e0}}] [failure {load_variant suffix {height 4.08um}}]
} -match glob -result {{GAUGE INPUT: *: height: "4.08e0" is not a decimal number of microns} {GAUGE INPUT: *: height: "4.08um" is not a decimal number of microns}}

test table-4.5 {a size of zero fails} -body {
    failure {load_variant zero_rail {rail_width 0}}
} -match glob -result {GAUGE INPUT: *: rail_width: 0 um must be above zero}

test table-4.6 {a size of one unit passes} -body {
    dict get [load_variant unit_rail {rail_width 0.005}] rail_width
} -result 0.005

test table-4.7 {a length below zero fails} -body {
    failure {load_variant negative {via_li_enclosure -0.005}}
} -match glob -result {GAUGE INPUT: *: via_li_enclosure: -0.005 um must be zero or more}

test table-4.8 {a length of zero passes} -body {
    dict get [load_variant zero_overhang {nwell_overhang 0}] nwell_overhang
} -result 0

test table-4.9 {a pair with too few or too many lengths} -body {
    list [failure {load_variant short_pair {via_m1_enclosure 0.03}}] \
         [failure {load_variant long_pair {via_m1_enclosure {0.03 0.06 0.09}}}]
} -match glob -result {{GAUGE INPUT: *: via_m1_enclosure: "0.03" is not a list of 2 values} {GAUGE INPUT: *: via_m1_enclosure: "0.03 0.06 0.09" is not a list of 2 values}}

test table-4.10 {a pair member off the grid} -body {
    failure {load_variant pair_off {via_m1_enclosure {0.03 0.0625}}}
} -match glob -result {GAUGE INPUT: *: via_m1_enclosure: 0.0625 um is not a whole number of 0.005 um}

test table-4.11 {a track pitch of zero fails and an offset of zero passes} -body {
    list [failure {load_variant zero_pitch {access_x {0.23 0}}}] \
         [dict get [load_variant zero_offset {access_x {0 0.46}}] access_x]
} -match glob -result {{GAUGE INPUT: *: access_x: 0 um must be above zero} {0 0.46}}

test table-4.12 {a keep-out length off the grid names its layer} -body {
    failure {load_variant keepout_off {edge_keepout {alldifflv 0.135 poly 0.1025}}}
} -match glob -result {GAUGE INPUT: *: edge_keepout poly: 0.1025 um is not a whole number of 0.005 um}

# ---------------------------------------------------------------------------
# Names and layers
# ---------------------------------------------------------------------------

test table-5.1 {a layer that is not a Magic type} -body {
    failure {load_variant metal9 {rail_layer metal9}}
} -match glob -result {GAUGE INPUT: *: rail_layer: metal9 is not a Magic type of sky130A}

test table-5.2 {a layer given by another name of its type} -body {
    failure {load_variant li1 {pin_layer li1}}
} -match glob -result {GAUGE INPUT: *: pin_layer: li1 is another name of the Magic type locali, which must be used}

test table-5.3 {another Magic type passes} -body {
    dict get [load_variant metal2 {rail_layer metal2}] rail_layer
} -result metal2

test table-5.4 {a keep-out type that is not a Magic type} -body {
    failure {load_variant keepout_type {edge_keepout {alldifflv 0.135 metal9 0.07}}}
} -match glob -result {GAUGE INPUT: *: edge_keepout: metal9 is not a Magic type of sky130A}

test table-5.5 {a keep-out list that is odd or repeats a type} -body {
    list [failure {load_variant keepout_odd {edge_keepout {alldifflv 0.135 poly}}}] \
         [failure {load_variant keepout_twice {edge_keepout {poly 0.105 poly 0.1}}}]
} -match glob -result [lrepeat 2 {GAUGE INPUT: *: edge_keepout: "*" is not a list of Magic types and lengths, each type once}]

test table-5.6 {a keep-out group needs its tech alias} -body {
    failure {gauge::table::load $template [tech_copy no_alldiff {replace {"\n  alldifflv " "\n  alldifflvs "}}]}
} -match glob -result {GAUGE INPUT: *: edge_keepout: alldifflv is not a Magic type of sky130A}

test table-5.7 {a site class or symmetry outside LEF} -body {
    list [failure {load_variant class {site_class CORES}}] \
         [failure {load_variant symmetry_z {site_symmetry Z}}] \
         [failure {load_variant symmetry_twice {site_symmetry {Y Y}}}]
} -match glob -result {{GAUGE INPUT: *: site_class: "CORES" is not one of CORE, PAD} {GAUGE INPUT: *: site_symmetry: "Z" is not a list of X, Y and R90} {GAUGE INPUT: *: site_symmetry: "Y Y" is not a list of X, Y and R90}}

test table-5.8 {every symmetry together passes} -body {
    dict get [load_variant symmetry_all {site_symmetry {X Y R90}}] site_symmetry
} -result {X Y R90}

test table-5.9 {a name with a space} -body {
    failure {load_variant spaced {site_name {ag12t site}}}
} -match glob -result {GAUGE INPUT: *: site_name: "ag12t site" is not a name}

test table-5.10 {a tech source other than the schema's} -body {
    list [failure {load_variant grid_source {grid {tech gridlim}}}] \
         [failure {load_variant reach_source {tap_reach {tech LU.2}}}]
} -match glob -result {{GAUGE INPUT: *: grid: "tech gridlim" must be "tech gridlimit", the source in the tech file} {GAUGE INPUT: *: tap_reach: "tech LU.2" must be "tech LU.2 LU.3", the source in the tech file}}

# ---------------------------------------------------------------------------
# Kit and tech file
# ---------------------------------------------------------------------------

test table-6.1 {a kit that is not on this machine} -body {
    failure {load_variant nokit {tech nokit}}
} -match glob -result "GAUGE INPUT: */nokit.tcl:[line_of tech]: tech: nokit is not a kit on this machine (no */nokit/libs.tech/magic/nokit.tech)"

test table-6.2 {PDK_ROOT unset} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    failure {gauge::table::load $template}
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {GAUGE INPUT: *: tech: PDK_ROOT is not set, so sky130A cannot be found}

test table-6.3 {a missing tech file} -body {
    failure {gauge::table::load $template [file join $scratch absent.tech]}
} -match glob -result {GAUGE INPUT: tech file */absent.tech is missing}

test table-6.4 {a tech file of another technology} -body {
    failure {load_with_tech renamed {replace {"format 35\n  sky130A" "format 35\n  nokit"}}}
} -match glob -result {GAUGE INPUT: *: tech: */renamed.tech belongs to nokit, not to sky130A}

test table-6.5 {no gridlimit in cifoutput} -body {
    failure {load_with_tech no_gridlimit drop_output_gridlimits}
} -match glob -result {GAUGE INPUT: tech file */no_gridlimit.tech has no gridlimit in its cifoutput section}

test table-6.6 {the first gridlimit is taken} -body {
    list [dict get [load_with_tech first_10 {set_gridlimit 0 10}] grid] \
         [dict get [load_with_tech second_10 {set_gridlimit 1 10}] grid]
} -result {0.01 0.005}

test table-6.7 {a gridlimit that is not whole nanometres} -body {
    list [failure {load_with_tech gridlimit_zero {set_gridlimit 0 0}}] \
         [failure {load_with_tech gridlimit_half {replace {"gridlimit 5" "gridlimit 2.5"}}}]
} -match glob -result {{GAUGE INPUT: tech file * has gridlimit "0", not a whole number of nanometres} {GAUGE INPUT: tech file * has gridlimit "2.5", not a whole number of nanometres}}

test table-6.8 {no LU.3 rule text} -body {
    failure {load_with_tech no_lu3 {replace {"(LU.3)" ""}}}
} -match glob -result {GAUGE INPUT: tech file */no_lu3.tech has no rule text "< N um (LU.3)"}

test table-6.9 {no LU.2 rule text, LU.2.1 being another rule} -body {
    failure {load_with_tech no_lu2 {replace {"(LU.2)" ""}}}
} -match glob -result {GAUGE INPUT: tech file */no_lu2.tech has no rule text "< N um (LU.2)"}

test table-6.10 {rule text in a comment does not count} -body {
    failure {load_with_tech lu3_comment {replace {"\t\"P-diff distance to N-tap" "# \"P-diff distance to N-tap"}}}
} -match glob -result {GAUGE INPUT: tech file */lu3_comment.tech has no rule text "< N um (LU.3)"}

test table-6.11 {LU.2 less than LU.3} -body {
    dict get [load_with_tech lu2_less {rule_distances 9.95 10.0}] tap_reach
} -result 9.95

test table-6.12 {LU.3 less than LU.2} -body {
    dict get [load_with_tech lu3_less {rule_distances 10.0 9.95}] tap_reach
} -result 9.95

test table-6.13 {LU.2.1 is not LU.2} -body {
    dict get [load_with_tech lu21_less {replace {"< 15.0um (LU.2.1)" "< 5.0um (LU.2.1)"}}] tap_reach
} -result 15.0

# ---------------------------------------------------------------------------
# Garbled template text
# ---------------------------------------------------------------------------

test table-7.1 {a brace that never closes} -body {
    failure {gauge::table::load [file join $cases unbalanced.tcl]}
} -match glob -result {GAUGE INPUT: */unbalanced.tcl:7: command does not end (unbalanced brace or quote)}

test table-7.2 {text after a closing brace} -body {
    failure {gauge::table::load [file join $cases trailing.tcl]}
} -match glob -result {GAUGE INPUT: */trailing.tcl:6: not a "dict set template" line (extra characters after close-brace)}

test table-7.3 {a plain set line} -body {
    failure {gauge::table::load [file join $cases plain_set.tcl]}
} -match glob -result {GAUGE INPUT: */plain_set.tcl:8: not a "dict set template" line (invalid command name "set")}

test table-7.4 {a nested dict key} -body {
    failure {gauge::table::load [file join $cases other_dict.tcl]}
} -match glob -result {GAUGE INPUT: */other_dict.tcl:6: expected "dict set template KEY VALUE", found "dict set template site width 0.46"}

test table-7.5 {a template line cannot reach the file system} -body {
    failure {load_variant reach_out {} {{dict set template note [open /dev/null]}}}
} -match glob -result {GAUGE INPUT: */reach_out.tcl:*: not a "dict set template" line (invalid command name "open")}

test table-7.6 {a missing template} -body {
    failure {gauge::table::load [file join $cases absent.tcl]}
} -match glob -result {GAUGE INPUT: template */absent.tcl is missing}

# ---------------------------------------------------------------------------
# Clean-up
# ---------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
