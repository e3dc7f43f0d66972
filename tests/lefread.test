# ---------------------------------------------------------------------------
# lefread.test  cases of the gauge LEF reader
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set repo     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $repo tests cases gauge lef]
set fixtures [file join $repo tests fixtures gauge]

source [file join $repo gauge units.tcl]
source [file join $repo gauge lefread.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc case {name} {
    return [gauge::lefread::read [file join $::cases $name]]
}

proc fixture {name} {
    return [gauge::lefread::read [file join $::fixtures $name]]
}

# Error code and message of a read that must stop, the folder cut from the path
proc stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    set message [string map [list $::cases/ "" $::fixtures/ ""] $message]
    return [list [dict get $options -errorcode] $message]
}

proc stopped {name} {
    return [stop [list case $name]]
}

proc text {body} {
    return [stop [list gauge::lefread::parse $body case.lef]]
}

# Smallest LEF around a body of PIN statements, which start on line 5
proc pin_lef {body} {
    return "VERSION 5.7 ;\nMACRO case_cell\n  SIZE 0.46 BY 4.08 ;\n  PIN A\n$body\n  END A\nEND case_cell\n"
}

# Smallest LEF around the shapes of one PORT, which start on line 6
proc port_lef {body} {
    return [pin_lef "    DIRECTION INPUT ;\n    PORT\n$body\n    END"]
}

proc port_of {text} {
    set library [gauge::lefread::parse $text case.lef]
    return [lindex [dict get $library macros case_cell pins A ports] 0]
}

# Per pin: direction, use, shape and the rect count of each layer of each port
proc pin_summary {macro} {
    set summary {}
    dict for {name pin} [dict get $macro pins] {
        set counts {}
        foreach port [dict get $pin ports] {
            dict for {layer rects} $port {
                lappend counts $layer [llength $rects]
            }
        }
        lappend summary [list $name [dict get $pin direction] [dict get $pin use] [dict get $pin shape] $counts]
    }
    return [join $summary \n]
}

proc macro_summary {macro} {
    return [list [dict get $macro class] [dict get $macro foreign] [dict get $macro origin] \
        [dict get $macro size] [dict get $macro symmetry] [dict get $macro site]]
}

proc without_lines {macro} {
    dict unset macro line
    foreach name [dict keys [dict get $macro pins]] {
        dict unset macro pins $name line
    }
    return $macro
}

# ---------------------------------------------------------------------------
# LEF written by Magic 8.3
# ---------------------------------------------------------------------------

test lefread-foreign-1 {every FOREIGN is kept with its offset and orientation} -body {
    set library [gauge::lefread::parse "VERSION 5.8 ;
MACRO cell_a
  FOREIGN cell_a ;
  FOREIGN cell_b 0.005 -0.010 FS ;
  FOREIGN cell_c ( 1.000 2.000 ) ;
  SIZE 0.460 BY 4.080 ;
END cell_a
END LIBRARY
" foreign.lef]
    set macro [dict get $library macros cell_a]
    list [dict get $macro foreign] [dict get $macro foreigns]
} -result {cell_a {{cell_a 0 0 {}} {cell_b 0.005 -0.010 FS} {cell_c 1.000 2.000 {}}}}

test lefread-magic-1 {the Magic LEF of inv_1 gives its macro} -body {
    set library [fixture ag12t_inv_1.lef]
    list [dict get $library version] [dict keys [dict get $library macros]] \
        [macro_summary [dict get $library macros ag12t_inv_1]]
} -result {5.7 ag12t_inv_1 {CORE ag12t_inv_1 {0.000 0.000} {1.380 4.080} {X Y} ag12t_site}}

test lefread-magic-2 {pins, uses, directions and rect counts of inv_1} -body {
    pin_summary [dict get [fixture ag12t_inv_1.lef] macros ag12t_inv_1]
} -result {A INPUT SIGNAL {} {li1 1}
Y OUTPUT SIGNAL {} {li1 1}
VGND INOUT GROUND ABUTMENT {li1 2 met1 1}
VNB INOUT GROUND {} {pwell 1}
VPB INOUT POWER {} {nwell 1}
VPWR INOUT POWER ABUTMENT {li1 2 met1 1}}

test lefread-magic-3 {rects stay decimal strings as written} -body {
    set macro [dict get [fixture ag12t_inv_1.lef] macros ag12t_inv_1]
    list [dict get $macro pins A ports] [dict get $macro pins VPB ports] [dict get $macro obs]
} -result {{{li1 {{0.145 1.365 0.430 1.955}}}} {{nwell {{-0.190 1.900 1.570 4.270}}}} {}}

test lefread-magic-4 {line numbers of the macro and its pins} -body {
    set macro [dict get [fixture ag12t_inv_1.lef] macros ag12t_inv_1]
    list [dict get $macro line] [dict get $macro pins A line] [dict get $macro pins VPWR line]
} -result {5 12 58}

# ---------------------------------------------------------------------------
# Kit macro
# ---------------------------------------------------------------------------

test lefread-kit-1 {the kit macro dlclkp_1 gives its macro} -body {
    set library [fixture sky130_fd_sc_hd__dlclkp_1.lef]
    list [dict keys [dict get $library macros]] \
        [macro_summary [dict get $library macros sky130_fd_sc_hd__dlclkp_1]]
} -result {sky130_fd_sc_hd__dlclkp_1 {CORE sky130_fd_sc_hd__dlclkp_1 {0.000 0.000} {6.440 2.720} {X Y R90} unithd}}

test lefread-kit-2 {pins, uses, directions and rect counts of dlclkp_1} -body {
    pin_summary [dict get [fixture sky130_fd_sc_hd__dlclkp_1.lef] macros sky130_fd_sc_hd__dlclkp_1]
} -result {CLK INPUT CLOCK {} {met1 5}
GATE INPUT SIGNAL {} {li1 2}
VGND INOUT GROUND ABUTMENT {met1 1}
VNB INOUT GROUND {} {pwell 8}
VPB INOUT POWER {} {nwell 3}
VPWR INOUT POWER ABUTMENT {met1 1}
GCLK OUTPUT SIGNAL {} {li1 3}}

test lefread-kit-3 {OBS of dlclkp_1} -body {
    set obs [dict get [fixture sky130_fd_sc_hd__dlclkp_1.lef] macros sky130_fd_sc_hd__dlclkp_1 obs]
    list [dict keys $obs] [llength [dict get $obs li1]] [lindex [dict get $obs li1] end]
} -result {li1 45 {0.000 -0.085 6.440 0.085}}

test lefread-kit-4 {the kit's whole LEF reads, and its dlclkp_1 equals the fixture} -body {
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set whole [dict get [gauge::lefread::read $path] macros]
    set excerpt [dict get [fixture sky130_fd_sc_hd__dlclkp_1.lef] macros]
    list [dict size $whole] \
        [expr {[without_lines [dict get $whole sky130_fd_sc_hd__dlclkp_1]] eq
               [without_lines [dict get $excerpt sky130_fd_sc_hd__dlclkp_1]]}]
} -result {437 1}

test lefread-kit-5 {the kit's tech LEF reads with its sites and units} -body {
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set library [gauge::lefread::read $path]
    list [dict get $library units DATABASE] [dict get $library sites unithd size] \
        [dict keys [dict get $library sites]] [dict get $library macros]
} -result {1000 {0.46 2.72} {unithd unithddbl} {}}

# ---------------------------------------------------------------------------
# Library statements
# ---------------------------------------------------------------------------

test lefread-library-1 {library statements of LEF 5.8 are read and passed over} -body {
    set library [case library.lef]
    list [dict get $library version] [dict get $library units] [dict get $library sites]
} -result {5.8 {TIME 1 CAPACITANCE 1 RESISTANCE 1 POWER 1 CURRENT 1 VOLTAGE 1 DATABASE 1000 FREQUENCY 1} {ag12t_site {class CORE symmetry Y size {0.46 4.08} line 93}}}

test lefread-library-2 {the macro after them, with PROPERTY and ANTENNA statements} -body {
    set macro [dict get [case library.lef] macros case_tap]
    list [macro_summary $macro] [pin_summary $macro]
} -result {{{CORE WELLTAP} case_tap {0 0} {0.46 4.08} {X Y} ag12t_site} {VPWR INOUT POWER ABUTMENT {met1 1}}}

test lefread-library-3 {a LEF with no MACRO reads, with no macros} -body {
    set library [case no_macro.lef]
    list [dict get $library macros] [dict keys [dict get $library sites]]
} -result {{} ag12t_site}

test lefread-library-4 {NAMESCASESENSITIVE, obsolete before LEF 5.8, stops} -body {
    text "VERSION 5.4 ;\nNAMESCASESENSITIVE ON ;\n"
} -result {{GAUGE INPUT} {case.lef:2: "NAMESCASESENSITIVE" is not a LEF 5.8 library statement}}

test lefread-library-5 {a LAYER block missing a ';' before its END stops} -body {
    text "LAYER li1\n  TYPE ROUTING ;\n  WIDTH 0.17\nEND li1\n"
} -result {{GAUGE INPUT} {case.lef:3: WIDTH has no ';' before END on line 4}}

test lefread-library-6 {a LAYER block left open stops at the next LAYER} -body {
    text "LAYER li1\n  TYPE ROUTING ;\nLAYER met1\n  TYPE ROUTING ;\nEND met1\n"
} -result {{GAUGE INPUT} {case.lef:3: "LAYER" is not a LEF 5.8 statement inside LAYER li1}}

# ---------------------------------------------------------------------------
# Empty input
# ---------------------------------------------------------------------------

test lefread-empty-1 {an empty file stops} -body {
    stopped empty.lef
} -result {{GAUGE INPUT} {empty.lef:1: no LEF statement in the file}}

test lefread-empty-2 {a file of comments only stops} -body {
    stopped comments_only.lef
} -result {{GAUGE INPUT} {comments_only.lef:1: no LEF statement in the file}}

test lefread-empty-3 {a missing file stops with its name} -body {
    stop {gauge::lefread::read [file join $cases no_such.lef]}
} -match glob -result {{GAUGE INPUT} {no_such.lef: cannot be read (*}}

test lefread-empty-4 {a folder given for a LEF stops with its name} -body {
    stop {gauge::lefread::read $cases}
} -match glob -result {{GAUGE INPUT} {*/lef: cannot be read (*}}

# ---------------------------------------------------------------------------
# Tokens outside LEF 5.8
# ---------------------------------------------------------------------------

test lefread-token-1 {FROBNICATE inside a PIN stops at its line} -body {
    stopped frobnicate.lef
} -result {{GAUGE INPUT} {frobnicate.lef:16: "FROBNICATE" is not a LEF 5.8 statement inside PIN A}}

test lefread-token-2 {a DIRECTION outside LEF 5.8 stops} -body {
    text [pin_lef "    DIRECTION SIDEWAYS ;"]
} -result {{GAUGE INPUT} {case.lef:5: "SIDEWAYS" is not a LEF 5.8 DIRECTION}}

test lefread-token-3 {a statement outside LEF 5.8 inside a PORT stops} -body {
    text [port_lef "      LAYER li1 ;\n        FROBNICATE 1 ;"]
} -result {{GAUGE INPUT} {case.lef:8: "FROBNICATE" is not a LEF 5.8 statement inside PORT}}

test lefread-token-4 {a SYMMETRY axis given twice stops} -body {
    text "MACRO case_cell\n  SYMMETRY X Y X ;\nEND case_cell\n"
} -result {{GAUGE INPUT} {case.lef:2: SYMMETRY names X twice}}

test lefread-token-5 {all three SYMMETRY axes are taken} -body {
    dict get [gauge::lefread::parse "MACRO case_cell\n  SYMMETRY R90 Y X ;\nEND case_cell\n" case.lef] \
        macros case_cell symmetry
} -result {R90 Y X}

# ---------------------------------------------------------------------------
# Missing ';'
# ---------------------------------------------------------------------------

test lefread-semicolon-1 {DIRECTION without its ';' stops} -body {
    stopped missing_semicolon.lef
} -result {{GAUGE INPUT} {missing_semicolon.lef:13: DIRECTION has no ';' (found "USE" on line 14)}}

test lefread-semicolon-2 {a passed-over ANTENNAGATEAREA without its ';' stops} -body {
    stopped missing_semicolon_passed.lef
} -result {{GAUGE INPUT} {missing_semicolon_passed.lef:15: ANTENNAGATEAREA has no ';' (found "PORT" on line 16)}}

test lefread-semicolon-3 {a ';' joined to a number stops} -body {
    text [port_lef "      LAYER li1 ;\n        RECT 0 0 1 1;"]
} -result {{GAUGE INPUT} {case.lef:8: ';' must be set apart by a space in "1;"}}

test lefread-semicolon-4 {a PROPERTY without its ';' stops at the next statement} -body {
    text [pin_lef "    PROPERTY weight 3\n    DIRECTION INPUT ;"]
} -result {{GAUGE INPUT} {case.lef:5: PROPERTY has no ';' before DIRECTION on line 6}}

# ---------------------------------------------------------------------------
# END with the wrong name, and blocks left open
# ---------------------------------------------------------------------------

test lefread-end-1 {END B closing PIN A stops} -body {
    stopped wrong_end_pin.lef
} -result {{GAUGE INPUT} {wrong_end_pin.lef:20: END B does not close PIN A (line 12)}}

test lefread-end-2 {a MACRO closed with another name stops} -body {
    stopped wrong_end_macro.lef
} -result {{GAUGE INPUT} {wrong_end_macro.lef:70: END ag12t_inv_2 does not close MACRO ag12t_inv_1 (line 5)}}

test lefread-end-3 {a PORT without its END stops at the END of the pin} -body {
    stopped port_without_end.lef
} -result {{GAUGE INPUT} {port_without_end.lef:28: PORT of PIN Y (line 25) has no bare END before END Y}}

test lefread-end-4 {END LIBRARY inside a macro stops} -body {
    text "MACRO case_cell\n  SIZE 0.46 BY 4.08 ;\nEND LIBRARY\n"
} -result {{GAUGE INPUT} {case.lef:3: END LIBRARY does not close MACRO case_cell (line 1)}}

test lefread-end-5 {a LEF pasted after END LIBRARY stops} -body {
    stopped after_end_library.lef
} -result {{GAUGE INPUT} {after_end_library.lef:73: "VERSION" follows END LIBRARY}}

test lefread-end-6 {END LIBRARY may be left out} -body {
    dict keys [dict get [gauge::lefread::parse "MACRO case_cell\nEND case_cell\n" case.lef] macros]
} -result {case_cell}

# ---------------------------------------------------------------------------
# End of file inside a block
# ---------------------------------------------------------------------------

test lefread-truncated-1 {a file cut inside a PORT stops at its last line} -body {
    stopped truncated.lef
} -result {{GAUGE INPUT} {truncated.lef:26: end of file inside PORT of PIN Y (line 25)}}

test lefread-truncated-2 {a file cut inside a statement of the library stops} -body {
    text "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\""
} -result {{GAUGE INPUT} {case.lef:2: end of file inside a statement}}

test lefread-truncated-3 {a string that never closes stops at its opening line} -body {
    text "VERSION 5.7 ;\nBEGINEXT \"tag\n\nENDEXT\n"
} -result {{GAUGE INPUT} {case.lef:2: string is never closed}}

test lefread-truncated-4 {a file cut inside BEGINEXT stops} -body {
    text "VERSION 5.7 ;\nBEGINEXT \"tag\"\n  anything ;\n"
} -result {{GAUGE INPUT} {case.lef:3: end of file inside BEGINEXT (line 2)}}

# ---------------------------------------------------------------------------
# Comments and strings
# ---------------------------------------------------------------------------

test lefread-comment-1 {a comment ends a line, and # inside a string is kept} -body {
    set library [gauge::lefread::parse "VERSION 5.7 ; # MACRO hidden\nMACRO case_cell # SIZE 9 BY 9 ;\n  PROPERTY note \"a # b\" ;\nEND case_cell\n" case.lef]
    list [dict keys [dict get $library macros]] [dict get $library macros case_cell size]
} -result {case_cell {}}

test lefread-comment-2 {a ';' inside a string spanning lines does not end the statement} -body {
    set body "    PROPERTY note \"first ;\n END A\n\" ;\n    DIRECTION OUTPUT ;"
    dict get [gauge::lefread::parse [pin_lef $body] case.lef] macros case_cell pins A direction
} -result {OUTPUT}

# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------

test lefread-polygon-1 {a POLYGON in a PORT is kept beside the rects} -body {
    dict get [case polygon.lef] macros case_polygon pins Y ports
} -result {{li1 {{0.500 0.500 0.700 0.800}} polygons {li1 {{0.100 0.500 0.400 0.500 0.400 1.000 0.250 1.000 0.250 2.000 0.100 2.000}}}}}

test lefread-polygon-2 {a POLYGON in OBS with bracketed points is kept} -body {
    dict get [case polygon.lef] macros case_polygon obs
} -result {met1 {} polygons {met1 {{0.100 3.000 0.800 3.000 0.800 3.500}}}}

test lefread-polygon-3 {a POLYGON of three points is taken} -body {
    dict get [port_of [port_lef "      LAYER li1 ;\n        POLYGON 0 0 1 0 1 1 ;"]] polygons
} -result {li1 {{0 0 1 0 1 1}}}

test lefread-polygon-4 {a POLYGON of two points stops} -body {
    text [port_lef "      LAYER li1 ;\n        POLYGON 0 0 1 0 ;"]
} -result {{GAUGE INPUT} {case.lef:8: POLYGON has fewer than three points}}

test lefread-obs-1 {an OBS with two layers keeps both, the later li1 rect included} -body {
    set obs [dict get [case obs_two_layers.lef] macros case_obs obs]
    list [dict keys $obs] [llength [dict get $obs li1]] [llength [dict get $obs met1]]
} -result {{li1 met1} 3 1}

test lefread-obs-2 {a rect given upper corner first is put lower corner first} -body {
    lindex [dict get [case obs_two_layers.lef] macros case_obs obs li1] end
} -result {0.500 1.500 0.700 2.000}

test lefread-cut-1 {a cut layer in a PORT is kept under its own name} -body {
    set port [lindex [dict get [case cut_port.lef] macros case_rail pins VGND ports] 0]
    list [dict keys $port] [dict get $port mcon] [dict get $port met1]
} -result {{li1 mcon met1} {{0.145 -0.085 0.315 0.085}} {{0.000 -0.240 0.460 0.240}}}

test lefread-order-1 {corners in order are kept} -body {
    dict get [port_of [port_lef "      LAYER li1 ;\n        RECT 0.5 1.5 0.7 2.0 ;"]] li1
} -result {{0.5 1.5 0.7 2.0}}

test lefread-order-2 {corners in the other order are swapped} -body {
    dict get [port_of [port_lef "      LAYER li1 ;\n        RECT 0.7 2.0 0.5 1.5 ;"]] li1
} -result {{0.5 1.5 0.7 2.0}}

test lefread-order-3 {equal values written apart keep their order} -body {
    dict get [port_of [port_lef "      LAYER li1 ;\n        RECT 0.50 1.5 0.5 1.50 ;"]] li1
} -result {{0.50 1.5 0.5 1.50}}

test lefread-order-4 {values equal as doubles are ordered exactly} -body {
    dict get [port_of [port_lef "      LAYER li1 ;\n        RECT 0.10000000000000000001 0 0.1 1 ;"]] li1
} -result {{0.1 0 0.10000000000000000001 1}}

test lefread-order-5 {the same values the other way round are kept} -body {
    dict get [port_of [port_lef "      LAYER li1 ;\n        RECT 0.1 0 0.10000000000000000001 1 ;"]] li1
} -result {{0.1 0 0.10000000000000000001 1}}

test lefread-shape-1 {a coordinate in exponent form stops} -body {
    text [port_lef "      LAYER li1 ;\n        RECT 0 0 1e-3 1 ;"]
} -result {{GAUGE INPUT} {case.lef:8: RECT "1e-3" is not a decimal number}}

test lefread-shape-2 {a RECT before any LAYER stops} -body {
    text [port_lef "        RECT 0 0 1 1 ;"]
} -result {{GAUGE INPUT} {case.lef:7: RECT comes before any LAYER in PORT}}

test lefread-shape-3 {a PATH stops, since its shape would be lost} -body {
    text [port_lef "      LAYER li1 ;\n        PATH 0 0 1 0 ;"]
} -result {{GAUGE INPUT} {case.lef:8: PATH is LEF 5.8 but the gauge reads only RECT and POLYGON shapes}}

test lefread-shape-4 {MASK ahead of a RECT is passed over} -body {
    dict get [port_of [port_lef "      LAYER met1 ;\n        RECT MASK 2 0 0 1 1 ;"]] met1
} -result {{0 0 1 1}}

test lefread-shape-5 {a RECT with three coordinates stops} -body {
    text [port_lef "      LAYER li1 ;\n        RECT 0 0 1 ;"]
} -result {{GAUGE INPUT} {case.lef:8: RECT ";" is not a decimal number}}

# ---------------------------------------------------------------------------
# Names given twice
# ---------------------------------------------------------------------------

test lefread-twice-1 {a PIN given twice in a macro stops} -body {
    text "MACRO case_cell\n  PIN A\n  END A\n  PIN A\n  END A\nEND case_cell\n"
} -result {{GAUGE INPUT} {case.lef:4: PIN A of MACRO case_cell is defined twice (first on line 2)}}

test lefread-twice-2 {a MACRO given twice stops} -body {
    text "MACRO case_cell\nEND case_cell\nMACRO case_cell\nEND case_cell\n"
} -result {{GAUGE INPUT} {case.lef:3: MACRO case_cell is defined twice (first on line 1)}}

cleanupTests
