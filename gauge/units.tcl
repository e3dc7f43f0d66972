# ---------------------------------------------------------------------------
# units.tcl  exact conversion between microns and layout units
# ---------------------------------------------------------------------------

namespace eval ::gauge {}
namespace eval ::gauge::decimal {}

# ---------------------------------------------------------------------------
# Decimal strings
# ---------------------------------------------------------------------------

# Returns {mantissa places}, the value being mantissa / 10^places
proc ::gauge::decimal::parse {text} {
    if {![regexp {^([+-]?)(?:([0-9]+)(?:\.([0-9]*))?|\.([0-9]+))$} $text -> sign whole fraction bare]} {
        return -code error -errorcode {GAUGE INPUT} "\"$text\" is not a decimal number"
    }
    if {$bare ne ""} {
        set fraction $bare
    }

    # Leading zeros would make expr read the digits as octal
    set digits [string trimleft "$whole$fraction" 0]
    if {$digits eq ""} {
        set digits 0
    }
    if {$sign eq "-"} {
        set digits [expr {-$digits}]
    }
    return [list $digits [string length $fraction]]
}

# Returns -1, 0 or 1 as first is less than, equal to or greater than second
proc ::gauge::decimal::compare {first second} {
    lassign [parse $first] firstMantissa firstPlaces
    lassign [parse $second] secondMantissa secondPlaces
    set left  [expr {$firstMantissa * 10**$secondPlaces}]
    set right [expr {$secondMantissa * 10**$firstPlaces}]
    return [expr {$left < $right ? -1 : $left > $right ? 1 : 0}]
}

# ---------------------------------------------------------------------------
# Scale
# ---------------------------------------------------------------------------

# A scale is {numerator denominator}, nanometres per unit
proc ::gauge::CheckScale {scale} {
    if {[llength $scale] != 2} {
        return -code error -errorcode {GAUGE INPUT} "scale \"$scale\" is not {numerator denominator}"
    }
    foreach part $scale {
        if {![regexp {^[0-9]+$} $part] || [string trimleft $part 0] eq ""} {
            return -code error -errorcode {GAUGE INPUT} "scale \"$scale\" is not two positive integers"
        }
    }
    return [lmap part $scale {string trimleft $part 0}]
}

proc ::gauge::gcd {a b} {
    set a [expr {abs($a)}]
    set b [expr {abs($b)}]
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# ---------------------------------------------------------------------------
# Conversions
# ---------------------------------------------------------------------------

proc ::gauge::units {um scale} {
    lassign [CheckScale $scale] numerator denominator
    lassign [decimal::parse $um] mantissa places

    # units = mantissa * 1000 * denominator / (10^places * numerator)
    set top    [expr {$mantissa * 1000 * $denominator}]
    set bottom [expr {10**$places * $numerator}]
    if {$top % $bottom != 0} {
        set step [microns 1 $scale]
        return -code error -errorcode {GAUGE NOTGRID} "$um um is not a whole number of $step um units"
    }
    return [expr {$top / $bottom}]
}

proc ::gauge::microns {units scale} {
    lassign [CheckScale $scale] numerator denominator
    if {![regexp {^(-?)([0-9]+)$} $units -> negative digits]} {
        return -code error -errorcode {GAUGE INPUT} "\"$units\" is not a whole number of units"
    }
    set digits [string trimleft $digits 0]
    if {$digits eq ""} {
        set digits 0
    }

    # Tenths of a nanometre, rounded half away from zero
    set top    [expr {$digits * $numerator * 10}]
    set tenths [expr {(2 * $top + $denominator) / (2 * $denominator)}]
    set sign   [expr {$negative ne "" && $tenths > 0 ? "-" : ""}]

    set whole    [expr {$tenths / 10000}]
    set fraction [string trimright [format %04d [expr {$tenths % 10000}]] 0]
    if {$fraction eq ""} {
        return $sign$whole
    }
    return $sign$whole.$fraction
}
