# ---------------------------------------------------------------------------
# table.tcl  reads and validates a library template table
# ---------------------------------------------------------------------------

namespace eval ::gauge::table {

    # Schema, key and type
    variable schema {
        tech             kit
        height           size
        site_name        name
        site_width       size
        site_symmetry    symmetry
        site_class       {choice {CORE PAD}}
        rail_layer       layer
        rail_width       size
        li_rail_width    size
        rail_via_x       track
        pin_layer        layer
        access_x         track
        access_y         track
        via_size         size
        via_li_enclosure length
        via_m1_enclosure {lengths 2}
        m1_spacing       size
        nwell_bottom     length
        nwell_top        length
        nwell_overhang   length
        nsdm_top         length
        psdm_bottom      length
        hvtp_bottom      length
        implant_enclosure length
        implant_width    size
        hvtp_enclosure   length
        edge_keepout     keepout
        tap_cell         name
        tap_pitch        size
        tap_reach        {rules {LU.2 LU.3}}
        grid             gridlimit
    }

    # Every template length must be a whole number of these units (0.005 um)
    variable lengthScale {5 1}

    variable entries {}
    variable line    0
}

proc ::gauge::table::Fail {message} {
    return -code error -errorcode {GAUGE INPUT} $message
}

proc ::gauge::table::ReadText {path what} {
    if {![file isfile $path]} {
        Fail "$what $path is missing"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        Fail "$what $path cannot be read: $message"
    }
    return $text
}

# ---------------------------------------------------------------------------
# Template text
# ---------------------------------------------------------------------------

# The interpreter loses every command, the ensembles under ::tcl included,
# so that the alias below is the only thing a template line can call.
proc ::gauge::table::Strip {interpreter} {
    set commands   [$interpreter eval {info commands}]
    set namespaces [$interpreter eval {namespace children ::}]
    foreach command $commands {
        $interpreter hide $command
    }
    $interpreter invokehidden namespace delete {*}$namespaces
    $interpreter alias dict ::gauge::table::Record
}

proc ::gauge::table::Record {args} {
    variable entries
    variable line

    if {[llength $args] != 4 || [lindex $args 0] ne "set" || [lindex $args 1] ne "template"} {
        Fail "expected \"dict set template KEY VALUE\", found \"dict [join $args]\""
    }
    lassign $args - - key value
    if {[dict exists $entries $key]} {
        Fail "$key is set again, first on line [lindex [dict get $entries $key] 1]"
    }
    dict set entries $key [list $value $line]
    return
}

# Returns key -> {value line}
proc ::gauge::table::ReadTemplate {path} {
    variable entries
    variable line

    set text [ReadText $path template]
    set entries [dict create]
    set interpreter [interp create -safe]
    try {
        Strip $interpreter

        set chunk  ""
        set number 0
        foreach row [split $text \n] {
            incr number
            if {$chunk eq ""} {
                set line $number
            }
            append chunk $row \n
            if {![info complete $chunk]} {
                continue
            }
            try {
                $interpreter eval $chunk
            } trap {GAUGE INPUT} {message} {
                Fail "$path:$line: $message"
            } on error {message} {
                Fail "$path:$line: not a \"dict set template\" line ($message)"
            }
            set chunk ""
        }
        if {$chunk ne ""} {
            Fail "$path:$line: command does not end (unbalanced brace or quote)"
        }
    } finally {
        interp delete $interpreter
    }
    return $entries
}

# ---------------------------------------------------------------------------
# Magic tech file
# ---------------------------------------------------------------------------

proc ::gauge::table::TechFile {tech place} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        Fail "$place: tech: PDK_ROOT is not set, so $tech cannot be found"
    }
    set path [file join $env(PDK_ROOT) $tech libs.tech magic $tech.tech]
    if {![file isfile $path]} {
        Fail "$place: tech: $tech is not a kit on this machine (no $path)"
    }
    return $path
}

# Returns a dict of path, name, types (name -> first name), aliases,
# gridlimit (first one in cifoutput) and text (comments removed)
proc ::gauge::table::ReadTech {path} {
    set text [ReadText $path "tech file"]

    set section   ""
    set kept      {}
    set name      ""
    set types     [dict create]
    set aliases   {}
    set gridlimit ""
    foreach row [split $text \n] {
        set words [regexp -all -inline {\S+} $row]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        lappend kept $row

        if {$section eq ""} {
            set section [lindex $words 0]
            continue
        }
        if {$words eq "end"} {
            set section ""
            continue
        }
        switch -- $section {
            tech {
                if {[lindex $words 0] ne "format"} {
                    set name [lindex $words 0]
                }
            }
            types {
                set names [split [lindex $words 1] ,]
                foreach type $names {
                    dict set types $type [lindex $names 0]
                }
            }
            aliases {
                lappend aliases [lindex $words 0]
            }
            cifoutput {
                if {$gridlimit eq "" && [lindex $words 0] eq "gridlimit"} {
                    set gridlimit [lindex $words 1]
                }
            }
        }
    }

    if {$name eq ""} {
        Fail "tech file $path has no tech section naming its technology"
    }
    if {[dict size $types] == 0} {
        Fail "tech file $path has no types section"
    }
    return [dict create path $path name $name types $types aliases $aliases \
                gridlimit $gridlimit text [join $kept \n]]
}

proc ::gauge::table::Grid {kit} {
    set path  [dict get $kit path]
    set limit [dict get $kit gridlimit]
    if {$limit eq ""} {
        Fail "tech file $path has no gridlimit in its cifoutput section"
    }
    if {![regexp {^[0-9]+$} $limit] || [string trimleft $limit 0] eq ""} {
        Fail "tech file $path has gridlimit \"$limit\", not a whole number of nanometres"
    }
    return [::gauge::microns $limit {1 1}]
}

# The least distance of the rules, from text such as "must be < 15.0um (LU.2)"
proc ::gauge::table::Reach {kit rules} {
    set least ""
    foreach rule $rules {
        regsub -all {[][\\.*+?(){}^$|]} $rule {\\&} quoted
        set found [regexp -all -inline "<\\s*(\[0-9\]*\\.?\[0-9\]+)\\s*um\\s*\\($quoted\\)" [dict get $kit text]]
        if {[llength $found] == 0} {
            Fail "tech file [dict get $kit path] has no rule text \"< N um ($rule)\""
        }
        foreach {- distance} $found {
            if {$least eq "" || [::gauge::decimal::compare $distance $least] < 0} {
                set least $distance
            }
        }
    }
    return $least
}

# ---------------------------------------------------------------------------
# Value types
# ---------------------------------------------------------------------------

proc ::gauge::table::Length {key value place {least 0}} {
    variable lengthScale
    try {
        set units [::gauge::units $value $lengthScale]
    } trap {GAUGE NOTGRID} {} {
        Fail "$place: $key: $value um is not a whole number of [::gauge::microns 1 $lengthScale] um"
    } trap {GAUGE INPUT} {} {
        Fail "$place: $key: \"$value\" is not a decimal number of microns"
    }
    if {$units < $least} {
        Fail "$place: $key: $value um must be [expr {$least ? "above zero" : "zero or more"}]"
    }
}

proc ::gauge::table::List {key value place count} {
    if {[catch {llength $value} length] || $length != $count} {
        Fail "$place: $key: \"$value\" is not a list of $count values"
    }
}

# A keep-out may name a Magic alias of the tech file, which stands for a group of types
proc ::gauge::table::Layer {key value place kit {grouped 0}} {
    set types [dict get $kit types]

    if {$grouped && $value in [dict get $kit aliases]} {
        return
    }
    if {![dict exists $types $value]} {
        Fail "$place: $key: $value is not a Magic type of [dict get $kit name]"
    }
    set first [dict get $types $value]
    if {$first ne $value} {
        Fail "$place: $key: $value is another name of the Magic type $first, which must be used"
    }
}

proc ::gauge::table::Check {key spec value place kit} {
    lassign $spec type argument
    switch -- $type {
        kit - name {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_.-]*$} $value]} {
                Fail "$place: $key: \"$value\" is not a name"
            }
        }
        size {
            Length $key $value $place 1
        }
        length {
            Length $key $value $place
        }
        lengths {
            List $key $value $place $argument
            foreach item $value {
                Length $key $item $place
            }
        }
        track {
            List $key $value $place 2
            Length $key [lindex $value 0] $place
            Length $key [lindex $value 1] $place 1
        }
        choice {
            if {$value ni $argument} {
                Fail "$place: $key: \"$value\" is not one of [join $argument {, }]"
            }
        }
        symmetry {
            if {[catch {llength $value} length] || $length == 0} {
                Fail "$place: $key: \"$value\" is not a list of X, Y and R90"
            }
            foreach item $value {
                if {$item ni {X Y R90} || [llength [lsearch -all -exact $value $item]] > 1} {
                    Fail "$place: $key: \"$value\" is not a list of X, Y and R90"
                }
            }
        }
        layer {
            Layer $key $value $place $kit
        }
        keepout {
            if {[catch {dict size $value} size] || $size == 0 || 2 * $size != [llength $value]} {
                Fail "$place: $key: \"$value\" is not a list of Magic types and lengths, each type once"
            }
            dict for {layer length} $value {
                Layer $key $layer $place $kit 1
                Length "$key $layer" $length $place 1
            }
        }
        gridlimit - rules {
            set expected [list tech {*}[expr {$type eq "rules" ? $argument : "gridlimit"}]]
            if {$value ne $expected} {
                Fail "$place: $key: \"$value\" must be \"$expected\", the source in the tech file"
            }
        }
        default {
            error "schema type $type of $key is not known"
        }
    }
}

# ---------------------------------------------------------------------------
# Loader
# ---------------------------------------------------------------------------

# Checks may be handed a template that never came through load
proc ::gauge::table::require {template keys} {
    foreach key $keys {
        if {![dict exists $template $key]} {
            Fail "template has no $key"
        }
    }
}

proc ::gauge::table::load {path {techfile ""}} {
    variable schema

    # Keys
    set entries [ReadTemplate $path]
    dict for {key entry} $entries {
        if {![dict exists $schema $key]} {
            Fail "$path:[lindex $entry 1]: unknown key $key"
        }
    }
    dict for {key spec} $schema {
        if {![dict exists $entries $key]} {
            Fail "$path: key $key is missing"
        }
    }

    # Kit
    lassign [dict get $entries tech] tech line
    Check tech kit $tech $path:$line {}
    if {$techfile eq ""} {
        set techfile [TechFile $tech $path:$line]
    }
    set kit [ReadTech $techfile]
    if {[dict get $kit name] ne $tech} {
        Fail "$path:$line: tech: $techfile belongs to [dict get $kit name], not to $tech"
    }

    # Values
    set table [dict create]
    dict for {key spec} $schema {
        lassign [dict get $entries $key] value line
        Check $key $spec $value $path:$line $kit
        switch -- [lindex $spec 0] {
            gridlimit {
                set value [Grid $kit]
            }
            rules {
                set value [Reach $kit [lindex $spec 1]]
            }
        }
        dict set table $key $value
    }
    return $table
}
