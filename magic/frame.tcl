# ---------------------------------------------------------------------------
# frame.tcl  ag12t template frame for cell generators
# ---------------------------------------------------------------------------

namespace eval frame {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable template
    variable cell
    variable width
    variable index 0
    variable hints {}
}

# Template values
proc frame::value {key} {
    variable template
    return [dict get $template $key]
}

proc frame::load_template {} {
    variable root
    variable template
    set template [dict create]
    set source [open [file join $root template ag12t.tcl]]
    set text [read $source]
    close $source
    eval $text
}

# Width checks of a generator. Magic exits with 0 after a script error, so
# a width that does not fit exits with 1 and removes the old layout to keep
# make from passing on it.
proc frame::need {condition message} {
    variable root
    if {![uplevel 1 [list expr $condition]]} {
        set name [file rootname [file tail [info script]]]
        puts stderr "$name: $message"
        file delete [file join $root build mag $name.mag]
        exit 1
    }
}

# Comparison of lengths with a margin for rounding
proc frame::fits {length limit} {
    return [expr {$length <= $limit + 1e-6}]
}

# Drawing
proc frame::um {value} {
    return [format %.3fum $value]
}

proc frame::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc frame::mcon_row {y} {
    variable width
    lassign [value rail_via_x] offset pitch
    set half [expr {[value via_size] / 2.0}]
    for {set x $offset} {$x < $width} {set x [expr {$x + $pitch}]} {
        rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Contacts of 0.17 um at 0.34 um pitch, centred in a span
proc frame::stack {type x1 x2 y1 y2} {
    set count [expr {int(floor(($y2 - $y1 + 0.17) / 0.34 + 1e-6))}]
    set first [expr {($y1 + $y2) / 2.0 - ($count * 0.34 - 0.17) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$first + $k * 0.34}]
        rect $type $x1 $y $x2 [expr {$y + 0.17}]
    }
    return $count
}

proc frame::port {name layer x1 y1 x2 y2 class use {shape ""}} {
    variable index
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    incr index
    # Magic's port command fails when called from inside a namespace
    uplevel #0 [list port make $index]
    uplevel #0 [list port class $class]
    uplevel #0 [list port use $use]
    if {$shape ne ""} {
        uplevel #0 [list port shape $shape]
    }
}

# Rails, wells and implants
proc frame::start {name sites} {
    variable cell
    variable width
    variable index
    variable hints
    load_template
    set hints {}
    set cell $name
    set index 0
    set width [expr {$sites * [value site_width]}]
    set height [value height]
    set rail [expr {[value rail_width] / 2.0}]
    set li [expr {[value li_rail_width] / 2.0}]

    load $name -silent
    select top cell
    erase *

    rect metal1 0 [expr {-$rail}] $width $rail
    rect metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]
    rect locali 0 [expr {-$li}] $width $li
    rect locali 0 [expr {$height - $li}] $width [expr {$height + $li}]
    mcon_row 0
    mcon_row $height

    set overhang [value nwell_overhang]
    rect nwell [expr {-$overhang}] [value nwell_bottom] [expr {$width + $overhang}] [value nwell_top]
    rect pwell 0 0 $width [value nwell_bottom]
}

# Implant bands as mask hints
# Magic 8.3.629 drops MASKHINTS values given to the property command, so they
# are written into the saved .mag, in internal units (0.005 um).
proc frame::hint {layer x1 y1 x2 y2} {
    variable hints
    set units {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend units [expr {round($value * 200)}]
    }
    dict lappend hints $layer {*}$units
}

proc frame::implants {} {
    variable width
    set height [value height]
    hint NSDM 0 0 $width [value nsdm_top]
    hint PSDM 0 [value psdm_bottom] $width $height
    hint HVTP 0 [value hvtp_bottom] $width $height
}

# Signal ports come first, then the supplies in the kit's order
proc frame::supplies {{bodies 1}} {
    variable width
    set height [value height]
    set rail [expr {[value rail_width] / 2.0}]
    port VGND metal1 0 [expr {-$rail}] $width $rail inout ground abutment
    if {$bodies} {
        port VNB pwell 0 0.30 0.10 0.40 inout ground
        port VPB nwell 0 3.60 0.10 3.70 inout power
    }
    port VPWR metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] inout power abutment
}

proc frame::finish {class generator} {
    variable root
    variable cell
    variable width
    variable hints
    set height [value height]
    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
    property LEFclass $class
    property LEFsite [value site_name]
    property LEFsymmetry "X Y"
    property generator $generator
    select top cell
    file mkdir [file join $root build mag]
    set path [file join $root build mag $cell.mag]
    save $path

    # Mask hints go in as text, and the timestamp is fixed so that a rebuilt
    # layout equals the committed one
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    dict for {layer units} $hints {
        lappend lines "string MASKHINTS_$layer $units"
    }
    set text [string map [list "<< end >>" "[join $lines \n]\n<< end >>"] $text]
    regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set hints {}
}
