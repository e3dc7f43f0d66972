# ---------------------------------------------------------------------------
# gauge_shapes.test  cases of the shape reader, run inside Magic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $repo tests cases gauge shapes]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder gauge_shapes]
file delete -force $scratch
file mkdir $scratch

source [file join $repo gauge rects.tcl]
source [file join $repo gauge shapes.tcl]
gauge::shapes::scratch [file join $scratch cells]

set inv      [file join $repo cells ag12t_inv_1 ag12t_inv_1.mag]
set kitInv   [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__inv_1.mag]
set techfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc failure {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc case {name} {
    return [file join $::cases $name]
}

# Port fields of each label, in the order Magic wrote them
proc ports {cell} {
    set rows {}
    foreach label [dict get $cell labels] {
        lappend rows [list [dict get $label text] [dict get $label index] \
            [dict get $label class] [dict get $label use]]
    }
    return $rows
}

# The piece named by the first label of this text
proc piece {cell nets text} {
    set index 0
    foreach label [dict get $cell labels] {
        if {[dict get $label text] eq $text} {
            set named [lindex [dict get $nets labels] $index]
            if {[llength $named] != 1} {
                error "label $text names pieces {$named}"
            }
            return [lindex [dict get $nets pieces] $named]
        }
        incr index
    }
    error "no label $text"
}

proc rects_where {cell type index value} {
    set found {}
    foreach rect [dict get $cell rects $type] {
        if {[lindex $rect $index] == $value} {
            lappend found $rect
        }
    }
    return $found
}

proc layer_of {piece layer} {
    if {![dict exists $piece $layer]} {
        return {}
    }
    return [dict get $piece $layer]
}

# A cell record built in place, for nets without Magic
proc sketch {rects labels} {
    set list {}
    foreach {text layer rect} $labels {
        lappend list [dict create text $text layer $layer rect $rect port "" \
            index "" class "" use "" shape ""]
    }
    return [dict create name sketch path sketch.mag techfile $::techfile \
        rects $rects labels $list]
}

# Read once here; when this fails, each case below fails on its own
if {[catch {
    set invCell [gauge::shapes::read $inv]
    set invNets [gauge::shapes::nets $invCell]
} message]} {
    puts "reading $inv failed: $message"
    set invCell {}
    set invNets {}
}

# ---------------------------------------------------------------------------
# ag12t_inv_1
# ---------------------------------------------------------------------------

test gauge_shapes-1.1 {inv_1 scale, magscale and boundary} -body {
    list [dict get $invCell scale] [dict get $invCell magscale] [dict get $invCell boundary]
} -result {{5 1} {1 2} {0 0 276 816}}

test gauge_shapes-1.2 {inv_1 ports with index, class and use} -body {
    ports $invCell
} -result {{A 1 input signal} {Y 2 output signal} {VGND 3 bidirectional ground} {VNB 4 bidirectional ground} {VPB 5 bidirectional power} {VPWR 6 bidirectional power}}

test gauge_shapes-1.3 {inv_1 rail ports keep their abutment shape} -body {
    set shapes {}
    foreach label [dict get $invCell labels] {
        lappend shapes [dict get $label text] [dict get $label shape] [dict get $label port]
    }
    set shapes
} -result {A {} nsew Y {} nsew VGND abutment nsew VNB {} nsew VPB {} nsew VPWR abutment nsew}

test gauge_shapes-1.4 {inv_1 rects are Magic types in its own units} -body {
    list [lsort [dict keys [dict get $invCell rects]]] \
        [lindex [dict get $invCell rects nmos] 0] \
        [dict get $invCell properties LEFsite]
} -result {{locali metal1 ndiff ndiffc nmos nwell pdiff pdiffc pmoshvt poly polycont pwell viali} {123 70 153 190} ag12t_site}

test gauge_shapes-1.5 {Y's li1 joins both drain contacts} -body {
    set y [piece $invCell $invNets Y]
    set drains [concat [rects_where $invCell ndiffc 0 164] [rects_where $invCell pdiffc 0 164]]
    list [llength $drains] [gauge::rects::contains [layer_of $y locali] $drains] \
        [expr {[llength [layer_of $y ndiff]] > 0}] [expr {[llength [layer_of $y pdiff]] > 0}]
} -result {3 1 1 1}

test gauge_shapes-1.6 {Y's piece holds no source contact and no metal1} -body {
    set y [piece $invCell $invNets Y]
    set sources [concat [rects_where $invCell ndiffc 0 78] [rects_where $invCell pdiffc 0 78]]
    list [llength [gauge::rects::intersect [layer_of $y locali] $sources]] [layer_of $y metal1]
} -result {0 {}}

test gauge_shapes-1.7 {VGND's metal1 joins its li1 through the mcons} -body {
    set ground [piece $invCell $invNets VGND]
    set mcons [rects_where $invCell viali 1 -17]
    list [llength $mcons] \
        [gauge::rects::contains [layer_of $ground metal1] $mcons] \
        [gauge::rects::contains [layer_of $ground locali] $mcons] \
        [gauge::rects::contains [layer_of $ground locali] [rects_where $invCell ndiffc 0 78]]
} -result {3 1 1 1}

test gauge_shapes-1.8 {the rails, input and output are four pieces} -body {
    set named [dict get $invNets labels]
    list [llength [dict get $invNets pieces]] $named
} -result {4 {0 2 1 {} {} 3}}

test gauge_shapes-1.9 {A's piece is the gate poly and its polycont} -body {
    set a [piece $invCell $invNets A]
    list [lsort [dict keys $a]] \
        [gauge::rects::contains [layer_of $a poly] [dict get $invCell rects nmos]] \
        [gauge::rects::contains [layer_of $a locali] [dict get $invCell rects polycont]]
} -result {{locali poly} 1 1}

test gauge_shapes-1.10 {every label names a piece that exists, on a cell of many pieces} -body {
    set cell [gauge::shapes::read [file join $repo tests cases gauge lef_check dlclkp ag12t_dlclkp_1.mag]]
    set nets [gauge::shapes::nets $cell]
    set count [llength [dict get $nets pieces]]
    set outside {}
    foreach found [dict get $nets labels] {
        foreach index $found {
            if {$index >= $count} {
                lappend outside $index
            }
        }
    }
    list [expr {$count > 8}] $outside
} -result {1 {}}

# ---------------------------------------------------------------------------
# Grids
# ---------------------------------------------------------------------------

test gauge_shapes-2.1 {magscale 1 4 keeps the edge at 0.0025 um exact} -body {
    set cell [gauge::shapes::read [case quarter_grid.mag]]
    list [dict get $cell scale] [dict get $cell magscale] [dict get $cell boundary] \
        [dict get $cell rects locali] [dict get [lindex [dict get $cell labels] 0] rect]
} -result {{5 2} {1 4} {0 0 552 1632} {{100 200 301 400}} {100 200 301 400}}

test gauge_shapes-2.2 {magscale 1 4 with every edge even keeps its numbers} -body {
    set cell [gauge::shapes::read [case quarter_even.mag]]
    list [dict get $cell scale] [dict get $cell rects locali] [dict get $cell boundary]
} -result {{5 2} {{100 200 300 400}} {0 0 552 1632}}

test gauge_shapes-2.3 {magscale 1 2 with every edge even keeps its numbers} -body {
    set cell [gauge::shapes::read [case half_even.mag]]
    list [dict get $cell scale] [dict get $cell rects locali] \
        [dict get $cell properties MASKHINTS_NSDM]
} -result {{5 1} {{30 274 86 392}} {0 0 276 380}}

test gauge_shapes-2.4 {inv_1 reads the same after a magscale 1 4 cell} -body {
    gauge::shapes::read [case quarter_grid.mag]
    set again [gauge::shapes::read $inv]
    list [expr {[dict get $again rects] eq [dict get $invCell rects]}] \
        [expr {[dict get $again labels] eq [dict get $invCell labels]}] [dict get $again scale]
} -result {1 1 {5 1}}

test gauge_shapes-2.5 {a magscale 1 4 cell with subcells is an error} -body {
    failure gauge::shapes::read [case quarter_subcell.mag]
} -match glob -result {{GAUGE INPUT} {*quarter_subcell.mag: magscale 1 4 is finer than Magic's grid and the cell has subcells}}

# ---------------------------------------------------------------------------
# Boundaries
# ---------------------------------------------------------------------------

test gauge_shapes-3.1 {a cell without boundary is an error} -body {
    failure gauge::shapes::read [case no_boundary.mag]
} -match glob -result {{GAUGE INPUT} {*no_boundary.mag has no boundary*}}

test gauge_shapes-3.2 {prBoundary gives the boundary when FIXED_BBOX is absent} -body {
    set cell [gauge::shapes::read [case pr_boundary.mag]]
    dict get $cell boundary
} -result {0 0 276 816}

test gauge_shapes-3.3 {FIXED_BBOX is taken before a wider prBoundary} -body {
    set cell [gauge::shapes::read [case both_boundaries.mag]]
    dict get $cell boundary
} -result {0 0 276 816}

# ---------------------------------------------------------------------------
# Inputs that fail
# ---------------------------------------------------------------------------

test gauge_shapes-4.1 {a missing .mag is an error naming it} -body {
    failure gauge::shapes::read [case missing.mag]
} -match glob -result {{GAUGE INPUT} {*/shapes/missing.mag: no such .mag file}}

test gauge_shapes-4.2 {a file that is not a .mag is an error} -body {
    failure gauge::shapes::read [case not_magic.mag]
} -match glob -result {{GAUGE INPUT} {*not_magic.mag line 1: the first line of a .mag file must be magic}}

test gauge_shapes-4.3 {a rect of three numbers is an error} -body {
    failure gauge::shapes::read [case short_rect.mag]
} -match glob -result {{GAUGE INPUT} {*short_rect.mag line 6: misplaced or malformed rect line}}

test gauge_shapes-4.4 {a type unknown to the tech is an error} -body {
    failure gauge::shapes::read [case unknown_type.mag]
} -match glob -result {{GAUGE INPUT} {*unknown_type.mag: type metal9 is not a sky130A type}}

test gauge_shapes-4.5 {a .mag cut short is an error} -body {
    failure gauge::shapes::read [case truncated.mag]
} -match glob -result {{GAUGE INPUT} {*truncated.mag: no << end >> line}}

test gauge_shapes-4.6 {a .mag of another tech is an error} -body {
    failure gauge::shapes::read [case other_tech.mag]
} -match glob -result {{GAUGE INPUT} {*other_tech.mag: drawn in nokit, while Magic runs sky130A}}

test gauge_shapes-4.7 {a subcell that Magic cannot find is an error} -body {
    failure gauge::shapes::read [case missing_subcell.mag]
} -match glob -result {{GAUGE INPUT} {*missing_subcell.mag: Magic could not read its subcell no_such_cell}}

test gauge_shapes-4.8 {a failed read leaves no cell loaded} -body {
    catch {gauge::shapes::read [case no_boundary.mag]}
    catch {gauge::shapes::read [case quarter_subcell.mag]}
    catch {gauge::shapes::read [case missing_subcell.mag]}
    magic::cellname list allcells
} -result {(UNNAMED)}

test gauge_shapes-4.9 {a cell already loaded by others is refused} -body {
    magic::load [case no_boundary.mag]
    set result [failure gauge::shapes::read [case no_boundary.mag]]
    magic::load gauge_shapes_idle
    magic::cellname delete no_boundary -noprompt
    magic::cellname delete gauge_shapes_idle -noprompt
    set result
} -match glob -result {{GAUGE INPUT} {*no_boundary.mag: a cell named no_boundary is already loaded in Magic}}

test gauge_shapes-4.10 {no folder for the copies is an error} -body {
    set kept [gauge::shapes::scratch]
    set gauge::shapes::folder ""
    set result [failure gauge::shapes::read $inv]
    gauge::shapes::scratch $kept
    set result
} -result {{GAUGE INPUT} {no folder is set for Magic's copies of the cells (gauge::shapes::scratch)}}

# ---------------------------------------------------------------------------
# Kit cell
# ---------------------------------------------------------------------------

test gauge_shapes-5.1 {the kit's inv_1 is read in place} -body {
    set before [file mtime $kitInv]
    set cell [gauge::shapes::read $kitInv]
    list [dict get $cell path] [dict get $cell scale] [dict get $cell boundary] \
        [expr {[file mtime $kitInv] == $before}]
} -result [list $kitInv {5 1} {0 0 276 544} 1]

test gauge_shapes-5.2 {the kit's two Y labels name one piece} -body {
    set cell [gauge::shapes::read $kitInv]
    set nets [gauge::shapes::nets $cell]
    set pieces {}
    set index 0
    foreach label [dict get $cell labels] {
        if {[dict get $label text] eq "Y"} {
            lappend pieces [lindex [dict get $nets labels] $index]
        }
        incr index
    }
    list [llength $pieces] [llength [lsort -unique $pieces]] [llength [lindex $pieces 0]]
} -result {2 1 1}

# ---------------------------------------------------------------------------
# Layers of the tech
# ---------------------------------------------------------------------------

test gauge_shapes-6.1 {contacts join two layers, devices are poly over diffusion} -body {
    set layers [gauge::shapes::layers $techfile]
    set rows {}
    foreach type {viali ndiffc polycont via1 nmos pmoshvt scnmos metal1 nwell} {
        lappend rows $type [dict get $layers $type]
    }
    set rows
} -result {viali {locali metal1} ndiffc {ndiff locali} polycont {poly locali} via1 {metal1 metal2} nmos {poly ndiff} pmoshvt {poly pdiff} scnmos {poly ndiff} metal1 metal1 nwell nwell}

test gauge_shapes-6.2 {a contact naming an unknown type is an error} -body {
    set channel [open $techfile r]
    set text [read $channel]
    close $channel
    set copy [file join $::scratch bad_contact.tech]
    set channel [open $copy w]
    puts -nonewline $channel [string map {"mcon locali metal1" "mcon locali metal9"} $text]
    close $channel
    failure gauge::shapes::layers $copy
} -match glob -result {{GAUGE INPUT} {*bad_contact.tech line * unknown type metal9}}

test gauge_shapes-6.3 {a missing tech file is an error} -body {
    failure gauge::shapes::layers [file join $::scratch nokit.tech]
} -match glob -result {{GAUGE INPUT} {*nokit.tech: no such tech file}}

test gauge_shapes-6.4 {an alias stands for its types, a starred type takes its contacts} -body {
    list [gauge::shapes::expand $techfile allpfets] [gauge::shapes::expand $techfile {*mvpdiff psubdiffcont}]
} -result {{mvpmos mvpmosesd pmos pmoshvt pmoslvt pmosmvt ppu scpmos scpmoshvt} {mvpdiff mvpdiffc psubdiffcont}}

test gauge_shapes-6.5 {a name that is neither a type nor an alias is an error} -body {
    failure gauge::shapes::expand $techfile {allnfets frob}
} -match glob -result {{GAUGE INPUT} {tech file *sky130A.tech has no type or alias frob}}

test gauge_shapes-6.6 {an alias line of three words stops the aliases but not the layers} -body {
    set channel [open $techfile r]
    set text [read $channel]
    close $channel
    set copy [file join $::scratch bad_alias.tech]
    set channel [open $copy w]
    puts -nonewline $channel [regsub -line {^(\s*allwellplane\s+nwell)$} $text {\1 pwell}]
    close $channel
    list [dict exists [gauge::shapes::layers $copy] nwell] [failure gauge::shapes::aliases $copy]
} -match glob -result {1 {{GAUGE INPUT} {*bad_alias.tech line *: an alias is a name and a list of types}}}

test gauge_shapes-6.7 {rects of several types, a type that is not drawn adding none} -body {
    gauge::shapes::gather [dict create rects {metal1 {{0 0 1 1}} poly {{2 2 3 3} {4 4 5 5}}}] {poly frob metal1}
} -result {{2 2 3 3} {4 4 5 5} {0 0 1 1}}

# ---------------------------------------------------------------------------
# Nets on sketched cells
# ---------------------------------------------------------------------------

test gauge_shapes-7.1 {metal touching at a corner is two pieces} -body {
    set nets [gauge::shapes::nets [sketch {metal1 {{0 0 10 10} {10 10 20 20}}} {}]]
    llength [dict get $nets pieces]
} -result 2

test gauge_shapes-7.2 {a via1 joins metal1 and metal2} -body {
    set apart  [gauge::shapes::nets [sketch {metal1 {{0 0 10 10}} metal2 {{0 0 10 10}}} {}]]
    set joined [gauge::shapes::nets [sketch {metal1 {{0 0 10 2} {0 2 2 8} {8 2 10 8} {0 8 10 10}} metal2 {{0 0 10 10}} via1 {{2 2 8 8}}} {}]]
    list [llength [dict get $apart pieces]] [dict get $joined pieces]
} -result {2 {{metal1 {{0 0 10 10}} metal2 {{0 0 10 10}}}}}

test gauge_shapes-7.3 {a point label on an edge names the piece it touches} -body {
    set nets [gauge::shapes::nets [sketch {metal1 {{0 0 10 10} {20 0 30 10}}} {P metal1 {10 5 10 5}}]]
    dict get $nets labels
} -result {0}

test gauge_shapes-7.4 {an area label in the gap between pieces names none} -body {
    set nets [gauge::shapes::nets [sketch {metal1 {{0 0 10 10} {20 0 30 10}}} {Q metal1 {10 0 20 10}}]]
    dict get $nets labels
} -result {{}}

test gauge_shapes-7.5 {an area label across two pieces names both} -body {
    set nets [gauge::shapes::nets [sketch {metal1 {{20 0 30 10} {0 0 10 10}}} {R metal1 {5 0 25 10}}]]
    dict get $nets labels
} -result {{0 1}}

test gauge_shapes-7.6 {a transistor does not join its source and drain} -body {
    set nets [gauge::shapes::nets [sketch {ndiff {{0 0 10 10} {13 0 23 10}} nmos {{10 0 13 10}} poly {{10 10 13 20}}} {}]]
    lmap piece [dict get $nets pieces] {lsort [dict keys $piece]}
} -result {poly ndiff ndiff}

test gauge_shapes-7.7 {a type without layers is an error} -body {
    failure gauge::shapes::nets [sketch {metal9 {{0 0 10 10}}} {}]
} -match glob -result {{GAUGE INPUT} {sketch.mag: type metal9 has no layers in */sky130A.tech}}

# ---------------------------------------------------------------------------
# .mag text
# ---------------------------------------------------------------------------

test gauge_shapes-8.1 {flabel with a sticky flag and a port of three words} -body {
    set record [gauge::shapes::parse "magic\ntech sky130A\n<< labels >>\nflabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND\nport 2 nsew\n<< end >>\n" text]
    lindex [dict get $record labels] 0
} -result {text VGND layer metal1 rect {29 -17 63 17} port nsew index 2 class {} use {} shape {}}

test gauge_shapes-8.2 {a port line without its label is an error} -body {
    failure gauge::shapes::parse "magic\n<< labels >>\nport 1 nsew signal input\n<< end >>\n" text
} -result {{GAUGE INPUT} {text line 3: port line without a label of its own}}

test gauge_shapes-8.3 {a non-Manhattan shape is an error} -body {
    failure gauge::shapes::parse "magic\n<< metal1 >>\ntri 0 0 10 10 ne\n<< end >>\n" text
} -result {{GAUGE INPUT} {text line 3: non-Manhattan shapes (tri) cannot be read}}

test gauge_shapes-8.4 {text after the end line is an error} -body {
    failure gauge::shapes::parse "magic\n<< end >>\nrect 0 0 1 1\n" text
} -result {{GAUGE INPUT} {text line 3: text after << end >>}}

test gauge_shapes-8.5 {a rect in the labels section is an error} -body {
    failure gauge::shapes::parse "magic\n<< labels >>\nrect 0 0 1 1\n<< end >>\n" text
} -result {{GAUGE INPUT} {text line 3: misplaced or malformed rect line}}

test gauge_shapes-8.6 {subcell uses and their transforms are read} -body {
    set record [gauge::shapes::parse "magic\n<< metal1 >>\nrect 0 0 1 1\nuse inv inv_0 cells/inv\ntimestamp 0\ntransform 1 0 10 0 1 0\nbox 0 0 5 5\n<< end >>\n" text]
    dict get $record uses
} -result {{cell inv id inv_0 path cells/inv transform {1 0 10 0 1 0} box {0 0 5 5}}}

test gauge_shapes-8.7 {an empty text is an error} -body {
    failure gauge::shapes::parse "\n\n" text
} -result {{GAUGE INPUT} {text: empty file}}

# ---------------------------------------------------------------------------
# Clean-up
# ---------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
