# ---------------------------------------------------------------------------
# kit_ref_lib.tcl  reading and renaming of extracted kit cells
# ---------------------------------------------------------------------------

namespace eval ::kitref {
    variable prefix sky130_fd_sc_hd__
}

# The cells list of a signoff configuration, on one or more lines
proc ::kitref::cells_of_config {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {(?n)^\s*cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "$path: no cells list"
    }
    set cells [regexp -all -inline {"[^"]*"} $body]
    set names {}
    foreach quoted $cells {
        lappend names [string trim $quoted {"}]
    }
    if {[llength $names] == 0} {
        error "$path: the cells list is empty"
    }
    return $names
}

proc ::kitref::short_name {cell} {
    variable prefix
    if {![string match ${prefix}* $cell]} {
        error "$cell is not a cell of the kit's hd library"
    }
    return hdx_[string range $cell [string length $prefix] end]
}

# The flat subcircuit of one extracted cell under its hdx_ name
proc ::kitref::rename {text cell source} {
    set short [short_name $cell]
    set opened 0
    set closed 0
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {
                error "$source:$number: subcircuit [lindex $words 1], $cell expected"
            }
            if {$opened} {
                error "$source:$number: second .subckt line"
            }
            set opened 1
            set line ".subckt $short [join [lrange $words 2 end]]"
        } elseif {$first eq ".ends"} {
            if {!$opened || $closed} {
                error "$source:$number: .ends without its .subckt"
            }
            if {[llength $words] > 1 && [lindex $words 1] ne $cell} {
                error "$source:$number: .ends names [lindex $words 1], $cell expected"
            }
            set closed 1
            set line ".ends $short"
        } elseif {$first ne "" && ![string match {\**} $first] && (!$opened || $closed)} {
            error "$source:$number: line outside the subcircuit: $line"
        }
        lappend lines $line
    }
    if {!$opened} {
        error "$source: no subcircuit $cell"
    }
    if {!$closed} {
        error "$source: subcircuit $cell has no .ends"
    }
    return [string trimright [join $lines \n]]
}
