# ---------------------------------------------------------------------------
# shapes.tcl  reads cell layout through Magic into records
# ---------------------------------------------------------------------------

namespace eval gauge::shapes {
    namespace export read parse layers nets scratch technology aliases expand \
        contents under validate gather

    variable folder ""
    variable serial 0
    variable techs  [dict create]

    # Magic keeps these for DRC and writes them like layers
    variable bookkeeping {checkpaint error_p error_s error_ps}

    variable routing {poly locali metal1 metal2}
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc gauge::shapes::Fail {message} {
    return -code error -errorcode {GAUGE INPUT} $message
}

# Magic commands are run at global level because some of them (port) fail
# when called from inside a namespace proc.
proc gauge::shapes::Magic {args} {
    return [uplevel #0 $args]
}

proc gauge::shapes::contents {path what} {
    if {![file isfile $path]} {
        Fail "$path: no such $what"
    }
    if {[catch {open $path r} channel]} {
        Fail "$path: $what cannot be read ($channel)"
    }
    try {
        return [::read $channel]
    } finally {
        close $channel
    }
}

proc gauge::shapes::Gcd {a b} {
    set a [expr {abs($a)}]
    set b [expr {abs($b)}]
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc gauge::shapes::Ratio {numerator denominator} {
    set divisor [Gcd $numerator $denominator]
    return [list [expr {$numerator / $divisor}] [expr {$denominator / $divisor}]]
}

# a / b for ratios {n d}
proc gauge::shapes::Divide {a b} {
    lassign $a an ad
    lassign $b bn bd
    return [Ratio [expr {$an * $bd}] [expr {$ad * $bn}]]
}

proc gauge::shapes::Multiply {a b} {
    lassign $a an ad
    lassign $b bn bd
    return [Ratio [expr {$an * $bn}] [expr {$ad * $bd}]]
}

# Units per lambda of a .mag written at magscale m n
proc gauge::shapes::PerLambda {magscale} {
    lassign $magscale m n
    return [Ratio $n $m]
}

proc gauge::shapes::ScaleRect {rect factor} {
    if {$factor == 1} {
        return $rect
    }
    set scaled {}
    foreach value $rect {
        lappend scaled [expr {$value * $factor}]
    }
    return $scaled
}

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

proc gauge::shapes::scratch {{path ""}} {
    variable folder
    if {$path ne ""} {
        set folder [file normalize $path]
    }
    return $folder
}

proc gauge::shapes::Folder {} {
    variable folder
    if {$folder eq ""} {
        Fail "no folder is set for Magic's copies of the cells (gauge::shapes::scratch)"
    }
    file mkdir $folder
    return $folder
}

# ---------------------------------------------------------------------------
# Tech file
# ---------------------------------------------------------------------------

proc gauge::shapes::technology {techfile} {
    variable techs
    set techfile [file normalize $techfile]
    if {[dict exists $techs $techfile]} {
        return [dict get $techs $techfile]
    }
    set text [contents $techfile "tech file"]

    # Top-level sections
    set sections [dict create]
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {$section eq ""} {
            if {[llength $words] != 1} {
                Fail "$techfile line $number: a section name was expected"
            }
            set section [lindex $words 0]
        } elseif {$words eq "end"} {
            set section ""
        } else {
            dict lappend sections $section [list $number $words]
        }
    }
    foreach needed {types contact compose cifoutput} {
        if {![dict exists $sections $needed]} {
            Fail "$techfile: no $needed section"
        }
    }

    # Types and their other names
    set names [dict create]
    set planes [dict create]
    set types {}
    foreach entry [dict get $sections types] {
        lassign $entry number words
        if {[llength $words] != 2} {
            Fail "$techfile line $number: a types line is plane and names"
        }
        set aliases [split [lindex $words 1] ,]
        set type [lindex $aliases 0]
        lappend types $type
        dict set planes $type [string trimleft [lindex $words 0] -]
        foreach alias $aliases {
            dict set names $alias $type
        }
    }

    # Contacts and their residues
    set contacts [dict create]
    foreach entry [dict get $sections contact] {
        lassign $entry number words
        if {[lindex $words 0] in {stackable lockable}} {
            continue
        }
        if {[llength $words] < 3} {
            Fail "$techfile line $number: a contact needs two residues"
        }
        set resolved {}
        foreach word $words {
            if {![dict exists $names $word]} {
                Fail "$techfile line $number: unknown type $word"
            }
            lappend resolved [dict get $names $word]
        }
        dict set contacts [lindex $resolved 0] [lrange $resolved 1 end]
    }

    # Devices from compose rules
    set devices [dict create]
    foreach entry [dict get $sections compose] {
        lassign $entry number words
        set keyword [lindex $words 0]
        if {$keyword in {paint erase}} {
            continue
        }
        if {$keyword ni {compose decompose} || [llength $words] < 4} {
            Fail "$techfile line $number: a compose rule was expected"
        }
        set resolved {}
        foreach word [lrange $words 1 end] {
            if {![dict exists $names $word]} {
                Fail "$techfile line $number: unknown type $word"
            }
            lappend resolved [dict get $names $word]
        }
        dict set devices [lindex $resolved 0] [lrange $resolved 1 end]
    }

    # Lambda from the first output style
    set lambda ""
    foreach entry [dict get $sections cifoutput] {
        lassign $entry number words
        if {[lindex $words 0] ne "scalefactor"} {
            continue
        }
        set factor [lindex $words 1]
        set unit [lindex $words 2]
        if {![string is entier -strict $factor] || $factor <= 0} {
            Fail "$techfile line $number: scalefactor is not a whole number"
        }
        switch -- $unit {
            nanometers { set lambda [list $factor 1] }
            angstroms  { set lambda [Ratio $factor 10] }
            ""         { set lambda [list [expr {$factor * 10}] 1] }
            default {
                Fail "$techfile line $number: scalefactor unit $unit is not known"
            }
        }
        break
    }
    if {$lambda eq ""} {
        Fail "$techfile: no scalefactor in the cifoutput section"
    }

    # Layers of each type
    set layers [dict create]
    set kinds [dict create]
    foreach type $types {
        if {[dict exists $contacts $type]} {
            dict set layers $type [dict get $contacts $type]
            dict set kinds $type contact
        } elseif {[dict exists $devices $type]} {
            dict set layers $type [dict get $devices $type]
            dict set kinds $type device
        } else {
            dict set layers $type [list $type]
            dict set kinds $type plain
        }
    }

    # The aliases section is split only when a check asks for it, so that a
    # garbled alias stops only the checks that use aliases
    set aliasLines {}
    if {[dict exists $sections aliases]} {
        set aliasLines [dict get $sections aliases]
    }

    set tech [dict create path $techfile names $names planes $planes \
        contacts $contacts devices $devices layers $layers kinds $kinds lambda $lambda \
        aliasLines $aliasLines]
    dict set techs $techfile $tech
    return $tech
}

proc gauge::shapes::layers {techfile} {
    return [dict get [technology $techfile] layers]
}

proc gauge::shapes::aliases {techfile} {
    variable techs
    set tech [technology $techfile]
    if {[dict exists $tech aliases]} {
        return [dict get $tech aliases]
    }
    set found [dict create]
    foreach entry [dict get $tech aliasLines] {
        lassign $entry number words
        if {[llength $words] != 2} {
            Fail "[dict get $tech path] line $number: an alias is a name and a list of types"
        }
        dict set found [lindex $words 0] [split [lindex $words 1] ,]
    }
    dict set techs [dict get $tech path] aliases $found
    return $found
}

# Types named by aliases, type names and starred types. A star adds the
# contacts that carry the type, as Magic reads it.
proc gauge::shapes::expand {techfile items} {
    set tech     [technology $techfile]
    set names    [dict get $tech names]
    set contacts [dict get $tech contacts]
    set table    [aliases $techfile]

    set types {}
    set seen {}
    while {[llength $items]} {
        set items [lassign $items item]
        if {$item in $seen} {
            continue
        }
        lappend seen $item
        set starred [expr {[string index $item 0] eq "*"}]
        set name [string range $item $starred end]

        if {!$starred && [dict exists $table $name]} {
            lappend items {*}[dict get $table $name]
            continue
        }
        if {![dict exists $names $name]} {
            Fail "tech file $techfile has no type or alias $item"
        }
        set type [dict get $names $name]
        lappend types $type
        if {$starred} {
            dict for {contact residues} $contacts {
                if {$type in $residues} {
                    lappend types $contact
                }
            }
        }
    }
    return [lsort -unique $types]
}

# ---------------------------------------------------------------------------
# .mag text
# ---------------------------------------------------------------------------

proc gauge::shapes::parse {text source} {
    variable bookkeeping
    set integer {(-?\d+)}
    set rectPattern "^rect\\s+$integer\\s+$integer\\s+$integer\\s+$integer\\s*\$"
    set rlabelPattern "^rlabel\\s+(\\S+)\\s+(?:s\\s+)?$integer\\s+$integer\\s+$integer\\s+$integer\\s+$integer\\s+(.*\\S)\\s*\$"
    set flabelPattern "^flabel\\s+(\\S+)\\s+(?:s\\s+)?$integer\\s+$integer\\s+$integer\\s+$integer\\s+$integer\\s+\\S+\\s+$integer\\s+$integer\\s+$integer\\s+$integer\\s+(.*\\S)\\s*\$"
    set labelPattern "^label\\s+(\\S+)\\s+$integer\\s+$integer\\s+$integer\\s+(.*\\S)\\s*\$"
    set portPattern {^port\s+(\d+)\s+([nsew]{1,4})(?:\s+(\S+)\s+(\S+)(?:\s+(\S+))?)?\s*$}

    set tech ""
    set magscale {1 1}
    set rects [dict create]
    set labels {}
    set properties [dict create]
    set uses {}
    set section header
    set seenMagic 0
    set ended 0
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r"]
        set where "$source line $number"
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$ended} {
            Fail "$where: text after << end >>"
        }
        if {!$seenMagic} {
            if {[string trim $line] ne "magic"} {
                Fail "$where: the first line of a .mag file must be magic"
            }
            set seenMagic 1
            continue
        }

        # Section headers
        if {[regexp {^<<\s*(\S+)\s*>>\s*$} $line -> name]} {
            switch -- $name {
                labels - properties - elements {
                    set section $name
                }
                end {
                    set ended 1
                }
                default {
                    set section [list paint $name]
                    if {$name ni $bookkeeping && ![dict exists $rects $name]} {
                        dict set rects $name {}
                    }
                }
            }
            continue
        }

        set keyword [lindex [regexp -inline {^\S+} $line] 0]
        switch -- $keyword {
            tech {
                if {$section ne "header" || ![regexp {^tech\s+(\S+)\s*$} $line -> name]} {
                    Fail "$where: misplaced or malformed tech line"
                }
                set tech $name
            }
            magscale {
                if {$section ne "header" || ![regexp {^magscale\s+(\d+)\s+(\d+)\s*$} $line -> m n]
                        || $m == 0 || $n == 0} {
                    Fail "$where: misplaced or malformed magscale line"
                }
                set magscale [list $m $n]
            }
            timestamp {
                if {$section ni {header use} || ![regexp {^timestamp\s+-?\d+\s*$} $line]} {
                    Fail "$where: misplaced or malformed timestamp line"
                }
            }
            rect {
                if {[lindex $section 0] ne "paint" || ![regexp $rectPattern $line -> x1 y1 x2 y2]} {
                    Fail "$where: misplaced or malformed rect line"
                }
                if {$x1 >= $x2 || $y1 >= $y2} {
                    Fail "$where: rect without area"
                }
                set type [lindex $section 1]
                if {$type ni $bookkeeping} {
                    dict lappend rects $type [list $x1 $y1 $x2 $y2]
                }
            }
            tri {
                Fail "$where: non-Manhattan shapes (tri) cannot be read"
            }
            use {
                if {$section ni {header use} && [lindex $section 0] ne "paint"} {
                    Fail "$where: misplaced use line"
                }
                if {![regexp {^use\s+(\S+)(?:\s+(\S+))?(?:\s+(\S+))?\s*$} $line -> cell id path]} {
                    Fail "$where: malformed use line"
                }
                lappend uses [dict create cell $cell id $id path $path]
                set section use
            }
            array - transform - box {
                if {$section ne "use"} {
                    Fail "$where: $keyword line outside a use"
                }
                set values [lrange [regexp -all -inline {\S+} $line] 1 end]
                foreach value $values {
                    if {![string is entier -strict $value]} {
                        Fail "$where: malformed $keyword line"
                    }
                }
                lset uses end [dict replace [lindex $uses end] $keyword $values]
            }
            rlabel - flabel - label {
                if {$section ne "labels"} {
                    Fail "$where: label outside the labels section"
                }
                switch -- $keyword {
                    rlabel {
                        set matched [regexp $rlabelPattern $line -> layer x1 y1 x2 y2 - text]
                    }
                    flabel {
                        set matched [regexp $flabelPattern $line -> layer x1 y1 x2 y2 - - - - - text]
                    }
                    label {
                        set matched [regexp $labelPattern $line -> layer x1 y1 - text]
                        set x2 $x1
                        set y2 $y1
                    }
                }
                if {!$matched} {
                    Fail "$where: malformed $keyword line"
                }
                if {$x1 > $x2 || $y1 > $y2} {
                    Fail "$where: label corners out of order"
                }
                lappend labels [dict create text $text layer $layer \
                    rect [list $x1 $y1 $x2 $y2] port "" index "" class "" use "" shape ""]
            }
            port {
                if {$section ne "labels" || ![regexp $portPattern $line -> index directions use class shape]} {
                    Fail "$where: misplaced or malformed port line"
                }
                if {![llength $labels] || [dict get [lindex $labels end] port] ne ""} {
                    Fail "$where: port line without a label of its own"
                }
                lset labels end [dict replace [lindex $labels end] port $directions \
                    index $index use $use class $class shape $shape]
            }
            string {
                if {$section ne "properties" || ![regexp {^string\s+(\S+)\s+(.*\S)\s*$} $line -> key value]} {
                    Fail "$where: misplaced or malformed property line"
                }
                dict set properties $key $value
            }
            rectangle - line - text {
                if {$section ne "elements"} {
                    Fail "$where: element outside the elements section"
                }
            }
            default {
                Fail "$where: cannot be read: $line"
            }
        }
    }

    if {!$seenMagic} {
        Fail "$source: empty file"
    }
    if {!$ended} {
        Fail "$source: no << end >> line"
    }
    return [dict create tech $tech magscale $magscale rects $rects labels $labels \
        properties $properties uses $uses]
}

# ---------------------------------------------------------------------------
# Cell records
# ---------------------------------------------------------------------------

proc gauge::shapes::read {path} {
    variable serial

    # Source text
    if {![file isfile $path]} {
        Fail "$path: no such .mag file"
    }
    set path [file normalize $path]
    if {[file extension $path] ne ".mag"} {
        Fail "$path: not a .mag file"
    }
    set name [file rootname [file tail $path]]
    set source [parse [contents $path ".mag file"] $path]

    # Types must be known to the tech Magic runs
    set techName [Magic tech name]
    if {[dict get $source tech] ni [list "" $techName]} {
        Fail "$path: drawn in [dict get $source tech], while Magic runs $techName"
    }
    set tech [technology [Magic tech filename]]
    set names [dict get $tech names]
    set looseBoundary [expr {![dict exists $names prBoundary]}]
    foreach type [dict keys [dict get $source rects]] {
        if {!($type eq "prBoundary" && $looseBoundary) && ![dict exists $names $type]} {
            Fail "$path: type $type is not a $techName type"
        }
    }
    foreach label [dict get $source labels] {
        if {[dict get $label layer] ne "space" && ![dict exists $names [dict get $label layer]]} {
            Fail "$path: label [dict get $label text] is on [dict get $label layer], not a $techName type"
        }
    }

    set folder [Folder]
    set before [Magic cellname list allcells]
    if {$name in $before} {
        Fail "$path: a cell named $name is already loaded in Magic"
    }
    incr serial
    set flat gauge_flat_$serial
    set saved [file join $folder $flat.mag]
    file delete $saved

    try {
        Load $path $name
        set declared [dict get $source magscale]

        # Magic keeps one grid for all cells and rounds a finer .mag onto
        # it, because the tech's gridlimit (0.005 um in sky130A) stops it
        # from refining. A flat cell at a finer magscale is loaded instead
        # from a copy that declares Magic's own grid with the numbers
        # unchanged, which magnifies it uniformly. Subcells would be rounded
        # on their own load, so a hierarchical cell is refused.
        if {![Exact $declared]} {
            if {[llength [dict get $source uses]]} {
                Fail "$path: magscale $declared is finer than Magic's grid and the cell has subcells"
            }
            Forget $before
            set declared [Magic tech lambda]
            set magnified [file join $folder magnified $name.mag]
            file mkdir [file dirname $magnified]
            set text [contents $path ".mag file"]
            if {![regsub -line {^magscale\s+\d+\s+\d+\s*$} $text "magscale $declared" text]} {
                Fail "$path: no magscale line to replace"
            }
            set channel [open $magnified w]
            puts -nonewline $channel $text
            close $channel
            Load $magnified $name
            if {![Exact $declared]} {
                Fail "$path: Magic rounded its copy at magscale $declared"
            }
        }

        # Flatten and save
        Magic flatten $flat
        set loaded [Magic cellname list allcells]
        if {$flat ni $loaded} {
            Fail "$path: Magic did not flatten the cell"
        }
        foreach cell $loaded {
            if {$cell ni $before && "not-found" in [Magic cellname flags $cell]} {
                Fail "$path: Magic could not read its subcell $cell"
            }
        }
        Magic load $flat
        Magic cellname filepath $flat $folder
        Magic save
    } finally {
        Forget $before
    }
    if {![file isfile $saved]} {
        Fail "$path: Magic did not save its copy $saved"
    }
    if {[catch {parse [contents $saved "copy"] $saved} copy]} {
        Fail "$path: Magic's copy cannot be read: $copy"
    }

    # Common units
    set fileUnits  [PerLambda $declared]
    set savedUnits [PerLambda [dict get $copy magscale]]
    set realUnits  [PerLambda [dict get $source magscale]]
    if {[lindex [Divide $fileUnits $savedUnits] 1] == 1} {
        set units $fileUnits
    } elseif {[lindex [Divide $savedUnits $fileUnits] 1] == 1} {
        set units $savedUnits
    } else {
        Fail "$path: Magic saved it at magscale [dict get $copy magscale], which shares no grid with the file"
    }
    set geometryFactor [lindex [Divide $units $savedUnits] 0]
    set propertyFactor [lindex [Divide $units $fileUnits] 0]
    set units [Multiply $units [Divide $realUnits $fileUnits]]
    set scale [Divide [dict get $tech lambda] $units]

    # Geometry and labels
    set rects [dict create]
    dict for {type list} [dict get $copy rects] {
        set scaled {}
        foreach rect $list {
            lappend scaled [ScaleRect $rect $geometryFactor]
        }
        dict set rects $type $scaled
    }
    # Magic drops a prBoundary that its tech does not know, so it is taken
    # from the file itself
    if {$looseBoundary && [dict exists $source rects prBoundary]} {
        set scaled {}
        foreach rect [dict get $source rects prBoundary] {
            lappend scaled [ScaleRect $rect $propertyFactor]
        }
        dict set rects prBoundary $scaled
    }
    set labels {}
    foreach label [dict get $copy labels] {
        dict set label rect [ScaleRect [dict get $label rect] $geometryFactor]
        lappend labels $label
    }

    # Properties, with their coordinates in the same units
    set properties [dict get $source properties]
    dict for {key value} $properties {
        if {$propertyFactor == 1 || !($key eq "FIXED_BBOX" || [string match MASKHINTS_* $key])} {
            continue
        }
        set values [regexp -all -inline {\S+} $value]
        foreach number $values {
            if {![string is entier -strict $number]} {
                Fail "$path: property $key holds $number, not a coordinate"
            }
        }
        dict set properties $key [join [ScaleRect $values $propertyFactor]]
    }

    # Boundary
    if {[dict exists $properties FIXED_BBOX]} {
        set boundary [regexp -all -inline {\S+} [dict get $properties FIXED_BBOX]]
        if {[catch {gauge::rects::check [list $boundary]}]} {
            Fail "$path: FIXED_BBOX [dict get $properties FIXED_BBOX] is not a box"
        }
    } elseif {[dict exists $rects prBoundary] && [llength [dict get $rects prBoundary]]} {
        set boundary [gauge::rects::bbox [dict get $rects prBoundary]]
    } else {
        Fail "$path has no boundary (no FIXED_BBOX property and no prBoundary layer)"
    }

    return [dict create name $name path $path tech $techName techfile [dict get $tech path] \
        magscale [dict get $source magscale] scale $scale boundary $boundary \
        rects $rects labels $labels properties $properties]
}

proc gauge::shapes::Load {path name} {
    Magic load $path
    if {[Magic cellname list self] ne $name} {
        Fail "$path: Magic could not load it"
    }
}

# True when Magic's grid holds a .mag of this magscale without rounding
proc gauge::shapes::Exact {magscale} {
    lassign [Magic tech lambda] lambdaA lambdaB
    set ratio [Divide [list $lambdaB $lambdaA] [PerLambda $magscale]]
    return [expr {[lindex $ratio 1] == 1}]
}

# Deletes the cells loaded since, parents before their children
proc gauge::shapes::Forget {before} {
    for {set pass 0} {$pass < 32} {incr pass} {
        set left {}
        foreach cell [Magic cellname list allcells] {
            if {$cell ne "(UNNAMED)" && $cell ni $before} {
                lappend left $cell
            }
        }
        if {![llength $left]} {
            return
        }
        foreach cell $left {
            if {![llength [Magic cellname list parents $cell]]} {
                Magic cellname delete $cell -noprompt
            }
        }
    }
}

# Checks a record before a check reads it. Scale, boundary and rects are
# always needed, the other keys are those the check names.
proc gauge::shapes::validate {cell keys {labelKeys {}}} {
    if {![dict exists $cell name]} {
        Fail "a cell record has no name"
    }
    set name [dict get $cell name]
    set keys [concat $keys {scale boundary rects}]
    foreach key $keys {
        if {![dict exists $cell $key]} {
            Fail "cell record $name has no $key"
        }
    }

    if {[catch {gauge::CheckScale [dict get $cell scale]} message]} {
        Fail "$name: $message"
    }
    if {[catch {gauge::rects::check [list [dict get $cell boundary]]} message]} {
        Fail "$name: boundary is garbled ($message)"
    }
    foreach key {rects properties} {
        if {$key in $keys && [catch {dict size [dict get $cell $key]}]} {
            Fail "$name: $key is not a dict"
        }
    }
    dict for {type rects} [dict get $cell rects] {
        if {[catch {gauge::rects::check $rects} message]} {
            Fail "$name: $type is garbled ($message)"
        }
    }

    if {![llength $labelKeys]} {
        return
    }
    if {![dict exists $cell labels]} {
        Fail "cell record $name has no labels"
    }
    foreach label [dict get $cell labels] {
        foreach key $labelKeys {
            if {[catch {dict exists $label $key} found] || !$found} {
                Fail "$name: a label has no $key"
            }
        }
    }
}

# Rects of the given types, for any dict with a rects key
proc gauge::shapes::gather {record types} {
    set found {}
    foreach type $types {
        if {[dict exists $record rects $type]} {
            lappend found {*}[dict get $record rects $type]
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

proc gauge::shapes::nets {cell {techfile ""}} {
    variable routing
    if {$techfile eq ""} {
        set techfile [dict get $cell techfile]
    }
    set tech [technology $techfile]
    set layers [dict get $tech layers]
    set kinds [dict get $tech kinds]
    set path [dict get $cell path]

    # Carriers are poly, the metals and the diffusions that contacts join
    # to locali (on the plane of poly)
    foreach layer $routing {
        if {![dict exists $layers $layer]} {
            Fail "$techfile: no type $layer"
        }
    }
    set planes [dict get $tech planes]
    set diffusions {}
    dict for {contact residues} [dict get $tech contacts] {
        if {"locali" ni $residues} {
            continue
        }
        foreach residue $residues {
            if {$residue ni [list locali poly $contact]
                    && [dict get $planes $residue] eq [dict get $planes poly]} {
                lappend diffusions $residue
            }
        }
    }
    set diffusions [lsort -unique $diffusions]
    set carriers [list poly {*}$diffusions locali metal1 metal2]

    # Rects of each carrier, and the contacts joining them
    set onLayer [dict create]
    set joins {}
    dict for {type rects} [dict get $cell rects] {
        if {$type eq "prBoundary" && ![dict exists $layers $type]} {
            continue
        }
        if {![dict exists $layers $type]} {
            Fail "$path: type $type has no layers in $techfile"
        }
        set targets {}
        foreach layer [dict get $layers $type] {
            if {$layer ni $carriers} {
                continue
            }
            # A device joins its gate only, so source and drain stay apart
            if {[dict get $kinds $type] eq "device" && $layer in $diffusions} {
                continue
            }
            lappend targets $layer
        }
        foreach layer $targets {
            dict lappend onLayer $layer {*}$rects
        }
        if {[dict get $kinds $type] eq "contact" && [llength $targets] > 1} {
            foreach rect $rects {
                lappend joins [list $rect $targets]
            }
        }
    }

    # Connected groups of each carrier are the nodes
    set nodes {}
    set nodeOf [dict create]
    foreach layer $carriers {
        if {![dict exists $onLayer $layer]} {
            continue
        }
        foreach group [gauge::rects::connected [dict get $onLayer $layer]] {
            set node [llength $nodes]
            lappend nodes [list $layer $group]
            foreach rect $group {
                dict set nodeOf [list $layer $rect] $node
            }
        }
    }

    # Contacts join nodes across layers
    set parent {}
    for {set node 0} {$node < [llength $nodes]} {incr node} {
        lappend parent $node
    }
    foreach join $joins {
        lassign $join rect targets
        set roots {}
        foreach layer $targets {
            lappend roots [gauge::rects::Root parent [dict get $nodeOf [list $layer $rect]]]
        }
        set least [tcl::mathfunc::min {*}$roots]
        foreach root $roots {
            lset parent $root $least
        }
    }

    # Pieces in order of their first node
    set pieceOfRoot [dict create]
    set pieceOf [dict create]
    set gathered [dict create]
    for {set node 0} {$node < [llength $nodes]} {incr node} {
        set root [gauge::rects::Root parent $node]
        if {![dict exists $pieceOfRoot $root]} {
            dict set pieceOfRoot $root [dict size $pieceOfRoot]
        }
        set piece [dict get $pieceOfRoot $root]
        dict set pieceOf $node $piece
        lassign [lindex $nodes $node] layer group
        if {![dict exists $gathered $piece $layer]} {
            dict set gathered $piece $layer {}
        }
        dict set gathered $piece $layer [concat [dict get $gathered $piece $layer] $group]
    }
    set pieces {}
    dict for {piece byLayer} $gathered {
        set merged [dict create]
        dict for {layer rects} $byLayer {
            dict set merged $layer [gauge::rects::merge $rects]
        }
        lappend pieces $merged
    }

    # The pieces each label lies on
    set named {}
    foreach label [dict get $cell labels] {
        set layer [dict get $label layer]
        set found {}
        if {[dict exists $layers $layer]} {
            foreach target [dict get $layers $layer] {
                if {$target ni $carriers} {
                    continue
                }
                for {set node 0} {$node < [llength $nodes]} {incr node} {
                    lassign [lindex $nodes $node] nodeLayer group
                    if {$nodeLayer eq $target && [under [dict get $label rect] $group]} {
                        lappend found [dict get $pieceOf $node]
                    }
                }
            }
        }
        lappend named [lsort -integer -unique $found]
    }

    return [dict create pieces $pieces labels $named]
}

# An area label needs overlap, a point or line label only contact
proc gauge::shapes::under {labelRect rects} {
    lassign $labelRect lx1 ly1 lx2 ly2
    set area [expr {$lx2 > $lx1 && $ly2 > $ly1}]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set overlapX [expr {min($lx2, $x2) - max($lx1, $x1)}]
        set overlapY [expr {min($ly2, $y2) - max($ly1, $y1)}]
        if {$area ? ($overlapX > 0 && $overlapY > 0) : ($overlapX >= 0 && $overlapY >= 0)} {
            return 1
        }
    }
    return 0
}
