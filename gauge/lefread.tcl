# ---------------------------------------------------------------------------
# lefread.tcl  LEF 5.8 reader for cell abstracts
# ---------------------------------------------------------------------------

namespace eval ::gauge::lefread {
    variable tokens   {}
    variable lines    {}
    variable count    0
    variable position 0
    variable line     0
    variable lastLine 0
    variable source   ""
    variable blocks   {}

    variable unitNames {
        TIME NANOSECONDS  CAPACITANCE PICOFARADS  RESISTANCE OHMS
        POWER MILLIWATTS  CURRENT MILLIAMPS  VOLTAGE VOLTS
        DATABASE MICRONS  FREQUENCY MEGAHERTZ
    }

    variable propertyObjects {LIBRARY LAYER VIA VIARULE NONDEFAULTRULE MACRO PIN}

    # Statements of the blocks that are read to their ';' and not kept
    variable passedWords
    array set passedWords {
        LAYER {
            TYPE MASK PITCH DIAGPITCH OFFSET WIDTH DIAGWIDTH DIAGSPACING
            DIAGMINEDGELENGTH AREA SPACING SPACINGTABLE WIREEXTENSION
            MINIMUMCUT MAXWIDTH MINWIDTH MINSTEP MINSIZE MINENCLOSEDAREA
            PROTRUSIONWIDTH DIRECTION RESISTANCE CAPACITANCE HEIGHT THICKNESS
            SHRINKAGE CAPMULTIPLIER EDGECAPACITANCE MINIMUMDENSITY
            MAXIMUMDENSITY DENSITYCHECKWINDOW DENSITYCHECKSTEP
            FILLACTIVESPACING ENCLOSURE PREFERENCLOSURE ARRAYSPACING
            ACCURRENTDENSITY DCCURRENTDENSITY FREQUENCY CUTAREA TABLEENTRIES
            ANTENNAMODEL ANTENNAAREARATIO ANTENNADIFFAREARATIO
            ANTENNACUMAREARATIO ANTENNACUMDIFFAREARATIO ANTENNAAREAFACTOR
            ANTENNASIDEAREARATIO ANTENNADIFFSIDEAREARATIO
            ANTENNACUMSIDEAREARATIO ANTENNACUMDIFFSIDEAREARATIO
            ANTENNASIDEAREAFACTOR ANTENNACUMROUTINGPLUSCUT ANTENNAGATEPLUSDIFF
            ANTENNAAREAMINUSDIFF ANTENNAAREADIFFREDUCEPWL PROPERTY
        }
        VIA {
            RESISTANCE LAYER RECT POLYGON PROPERTY FOREIGN VIARULE CUTSIZE
            LAYERS CUTSPACING ENCLOSURE ROWCOL ORIGIN OFFSET PATTERN
        }
        VIARULE {
            LAYER DIRECTION ENCLOSURE WIDTH RECT SPACING RESISTANCE OVERHANG
            METALOVERHANG VIA PROPERTY
        }
        NONDEFAULTRULE {HARDSPACING USEVIA USEVIARULE MINCUTS PROPERTY}
        RULELAYER      {WIDTH DIAGWIDTH SPACING WIREEXTENSION}
    }

    # Blocks that open inside a passed block, and the statements they hold
    variable nestedBlocks
    array set nestedBlocks {
        LAYER          {}
        VIA            {}
        VIARULE        {}
        NONDEFAULTRULE {LAYER RULELAYER VIA VIA}
        RULELAYER      {}
    }

    variable macroWords {
        CLASS FOREIGN ORIGIN EEQ SIZE SYMMETRY SITE PIN OBS DENSITY PROPERTY
        FIXEDMASK END
    }

    variable pinWords {
        TAPERRULE DIRECTION USE NETEXPR SUPPLYSENSITIVITY GROUNDSENSITIVITY
        SHAPE MUSTJOIN PORT PROPERTY ANTENNAPARTIALMETALAREA
        ANTENNAPARTIALMETALSIDEAREA ANTENNAPARTIALCUTAREA ANTENNADIFFAREA
        ANTENNAGATEAREA ANTENNAMODEL ANTENNAMAXAREACAR ANTENNAMAXSIDEAREACAR
        ANTENNAMAXCUTCAR END
    }

    variable macroClasses {
        COVER          {BUMP}
        RING           {}
        BLOCK          {BLACKBOX SOFT}
        PAD            {INPUT OUTPUT INOUT POWER SPACER AREAIO}
        CORE           {FEEDTHRU TIEHIGH TIELOW SPACER ANTENNACELL WELLTAP}
        ENDCAP         {PRE POST TOPLEFT TOPRIGHT BOTTOMLEFT BOTTOMRIGHT}
    }

    variable orients {N S E W FN FS FE FW}
}

# ---------------------------------------------------------------------------
# Entry points
# ---------------------------------------------------------------------------

proc ::gauge::lefread::read {path} {
    if {[catch {open $path r} channel]} {
        return -code error -errorcode {GAUGE INPUT} "$path: cannot be read ($channel)"
    }
    fconfigure $channel -encoding iso8859-1
    set failed [catch {::read $channel} text]
    close $channel
    if {$failed} {
        return -code error -errorcode {GAUGE INPUT} "$path: cannot be read ($text)"
    }
    return [parse $text $path]
}

proc ::gauge::lefread::parse {text name} {
    variable tokens
    variable lines
    variable count
    variable position
    variable lastLine
    variable source
    variable blocks

    set source   $name
    set blocks   {}
    set position 0
    set lastLine [regexp -all \n $text]
    if {![string match *\n $text]} {
        incr lastLine
    }

    # A file without a statement is taken for a failed write. A LEF that has
    # statements but no MACRO is read, and each cell then meets macro_missing.
    catch {
        Tokenise $text
        set count [llength $tokens]
        if {$count == 0} {
            Fail 1 "no LEF statement in the file"
        }
        Library
    } result options

    set tokens {}
    set lines  {}
    return -options $options $result
}

# ---------------------------------------------------------------------------
# Tokens
# ---------------------------------------------------------------------------

proc ::gauge::lefread::Fail {at message} {
    variable source
    return -code error -errorcode {GAUGE INPUT} "$source:$at: $message"
}

# Quoted strings keep their quotes, so a string never passes for a keyword
proc ::gauge::lefread::Tokenise {text} {
    variable tokens
    variable lines

    set tokens {}
    set lines  {}
    set number 0
    set open   ""
    set openAt 0

    foreach row [split $text \n] {
        incr number

        # String running on from an earlier line
        if {$openAt} {
            set close [string first \" $row]
            if {$close < 0} {
                append open \n $row
                continue
            }
            lappend tokens "$open\n[string range $row 0 $close]"
            lappend lines $openAt
            set openAt 0
            set row [string range $row $close+1 end]
        }

        if {[string first \" $row] < 0 && [string first # $row] < 0} {
            set words [regexp -all -inline {\S+} $row]
        } else {
            set words [regexp -all -inline {"[^"]*"?|[^\s"]+} $row]
        }

        # Comments, strings and words
        foreach word $words {
            set first [string index $word 0]
            if {$first eq "#"} {
                break
            }
            if {$first eq "\"" && ([string length $word] == 1 || [string index $word end] ne "\"")} {
                set open   $word
                set openAt $number
                break
            }
            if {$first ne "\"" && [string length $word] > 1 && [string index $word end] eq ";"} {
                Fail $number "';' must be set apart by a space in \"$word\""
            }
            lappend tokens $word
            lappend lines $number
        }
    }

    if {$openAt} {
        Fail $openAt "string is never closed"
    }
}

proc ::gauge::lefread::Next {} {
    variable tokens
    variable lines
    variable count
    variable position
    variable line

    if {$position >= $count} {
        EndOfFile
    }
    set line [lindex $lines $position]
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc ::gauge::lefread::EndOfFile {} {
    variable lastLine
    variable blocks
    if {[llength $blocks]} {
        Fail $lastLine "end of file inside [lindex $blocks end]"
    }
    Fail $lastLine "end of file inside a statement"
}

proc ::gauge::lefread::Peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc ::gauge::lefread::PeekLine {} {
    variable lines
    variable position
    return [lindex $lines $position]
}

# Closing ';'
proc ::gauge::lefread::Close {keyword keywordLine} {
    variable line
    set token [Next]
    if {$token ne ";"} {
        Fail $keywordLine "$keyword has no ';' (found \"$token\" on line $line)"
    }
}

proc ::gauge::lefread::Word {what} {
    variable line
    set token [Next]
    if {$token eq ";" || [string index $token 0] eq "\""} {
        Fail $line "$what is missing (found \"$token\")"
    }
    return $token
}

proc ::gauge::lefread::QuotedString {what} {
    variable line
    set token [Next]
    if {[string index $token 0] ne "\""} {
        Fail $line "$what must be a quoted string (found \"$token\")"
    }
    return $token
}

proc ::gauge::lefread::Choice {what choices} {
    variable line
    set token [Next]
    if {$token ni $choices} {
        Fail $line "\"$token\" is not a LEF 5.8 $what"
    }
    return $token
}

proc ::gauge::lefread::IsNumber {token} {
    return [string is double -strict $token]
}

proc ::gauge::lefread::Number {what} {
    variable line
    set token [Next]
    if {![IsNumber $token]} {
        Fail $line "$what \"$token\" is not a number"
    }
    return $token
}

# Coordinates stay decimal strings so that gauge::units can convert them
# exactly, and the pattern is the one that gauge::units accepts
proc ::gauge::lefread::Decimal {what} {
    variable line
    set token [Next]
    if {![regexp {^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)$} $token]} {
        Fail $line "$what \"$token\" is not a decimal number"
    }
    return $token
}

# Two decimal strings, least first. Doubles decide unless they tie, and a
# tie between different strings goes to the exact comparison.
proc ::gauge::lefread::Ordered {first second} {
    set difference [expr {[scan $first %f] - [scan $second %f]}]
    if {$difference == 0 && $first ne $second} {
        set difference [::gauge::decimal::compare $first $second]
    }
    if {$difference > 0} {
        return [list $second $first]
    }
    return [list $first $second]
}

proc ::gauge::lefread::Point {what} {
    variable line
    set bracketed [expr {[Peek] eq "("}]
    if {$bracketed} {
        Next
    }
    set point [list [Decimal $what] [Decimal $what]]
    if {$bracketed} {
        set token [Next]
        if {$token ne ")"} {
            Fail $line "$what has \"$token\" where ')' closes a point"
        }
    }
    return $point
}

proc ::gauge::lefread::Push {block} {
    variable blocks
    lappend blocks $block
}

proc ::gauge::lefread::Pop {} {
    variable blocks
    set blocks [lrange $blocks 0 end-1]
}

# END with the block's own name
proc ::gauge::lefread::EndName {kind name openedAt} {
    variable line
    set closing [Next]
    if {$closing ne $name} {
        Fail $line "END $closing does not close $kind $name (line $openedAt)"
    }
}

# A name after the END of a PORT, OBS or DENSITY means the block was left
# open and its parent's END has been taken for its own
proc ::gauge::lefread::EndBare {} {
    variable line
    variable position
    variable count
    variable blocks
    if {$position < $count && [PeekLine] == $line && [Peek] ne "END"} {
        Fail $line "[lindex $blocks end] has no bare END before END [Peek]"
    }
}

# Reads to the ';' of a statement that is not kept. A sentinel word met on
# the way means the ';' was left out and the next statement has begun.
proc ::gauge::lefread::Skip {keyword keywordLine {sentinels {}}} {
    variable line
    while 1 {
        set token [Next]
        if {$token eq ";"} {
            return
        }
        if {$token eq "END" || $token in $sentinels} {
            Fail $keywordLine "$keyword has no ';' before $token on line $line"
        }
    }
}

# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

proc ::gauge::lefread::Library {} {
    variable position
    variable count
    variable line

    set library [dict create version "" units {} sites {} macros {}]

    while {$position < $count} {
        set keyword [Next]
        set at $line
        switch -exact -- $keyword {
            VERSION {
                dict set library version [Number VERSION]
                Close VERSION $at
            }
            BUSBITCHARS - DIVIDERCHAR {
                QuotedString $keyword
                Close $keyword $at
            }
            NOWIREEXTENSIONATPIN {
                Choice $keyword {ON OFF}
                Close $keyword $at
            }
            UNITS {
                dict set library units [Units $at]
            }
            MANUFACTURINGGRID {
                Number $keyword
                Close $keyword $at
            }
            USEMINSPACING {
                Choice $keyword OBS
                Choice $keyword {ON OFF}
                Close $keyword $at
            }
            CLEARANCEMEASURE {
                Choice $keyword {MAXXY EUCLIDEAN}
                Close $keyword $at
            }
            FIXEDMASK {
                Close $keyword $at
            }
            MAXVIASTACK {
                Number $keyword
                if {[Peek] eq "RANGE"} {
                    Next
                    Word "$keyword bottom layer"
                    Word "$keyword top layer"
                }
                Close $keyword $at
            }
            PROPERTYDEFINITIONS {
                PropertyDefinitions $at
            }
            LAYER {
                PassBlock LAYER [Word "LAYER name"] $at
            }
            VIA {
                set name [Word "VIA name"]
                if {[Peek] eq "DEFAULT"} {
                    Next
                }
                PassBlock VIA $name $at
            }
            VIARULE {
                set name [Word "VIARULE name"]
                if {[Peek] eq "GENERATE"} {
                    Next
                    if {[Peek] eq "DEFAULT"} {
                        Next
                    }
                }
                PassBlock VIARULE $name $at
            }
            NONDEFAULTRULE {
                PassBlock NONDEFAULTRULE [Word "NONDEFAULTRULE name"] $at
            }
            SITE {
                set name [Word "SITE name"]
                if {[dict exists $library sites $name]} {
                    Fail $at "SITE $name is defined twice"
                }
                dict set library sites $name [Site $name $at]
            }
            MACRO {
                set name [Word "MACRO name"]
                if {[dict exists $library macros $name]} {
                    set first [dict get $library macros $name line]
                    Fail $at "MACRO $name is defined twice (first on line $first)"
                }
                dict set library macros $name [Macro $name $at]
            }
            BEGINEXT {
                Extension $at
            }
            END {
                set closing [Next]
                if {$closing ne "LIBRARY"} {
                    Fail $line "END $closing at library level, where only END LIBRARY may stand"
                }

                # A second LEF pasted on after END LIBRARY would otherwise be lost
                if {$position < $count} {
                    Fail [PeekLine] "\"[Peek]\" follows END LIBRARY"
                }
            }
            default {
                Fail $at "\"$keyword\" is not a LEF 5.8 library statement"
            }
        }
    }
    return $library
}

proc ::gauge::lefread::Units {openedAt} {
    variable line
    variable unitNames

    Push "UNITS (line $openedAt)"
    set units [dict create]
    while 1 {
        set keyword [Next]
        set at $line
        if {$keyword eq "END"} {
            EndName UNITS UNITS $openedAt
            break
        }
        if {![dict exists $unitNames $keyword]} {
            Fail $at "\"$keyword\" is not a LEF 5.8 UNITS statement"
        }
        Choice "$keyword unit" [dict get $unitNames $keyword]
        dict set units $keyword [Number $keyword]
        Close $keyword $at
    }
    Pop
    return $units
}

proc ::gauge::lefread::PropertyDefinitions {openedAt} {
    variable line
    variable propertyObjects

    Push "PROPERTYDEFINITIONS (line $openedAt)"
    while 1 {
        set keyword [Next]
        set at $line
        if {$keyword eq "END"} {
            EndName PROPERTYDEFINITIONS PROPERTYDEFINITIONS $openedAt
            break
        }
        if {$keyword ni $propertyObjects} {
            Fail $at "\"$keyword\" is not a LEF 5.8 property object type"
        }
        Word "$keyword property name"
        Choice "property type" {INTEGER REAL STRING}
        Skip "$keyword property" $at $propertyObjects
    }
    Pop
}

# LAYER, VIA, VIARULE and NONDEFAULTRULE bodies, read and not kept
proc ::gauge::lefread::PassBlock {kind name openedAt} {
    variable line
    variable passedWords
    variable nestedBlocks

    set label [expr {$kind eq "RULELAYER" ? "LAYER" : $kind}]
    Push "$label $name (line $openedAt)"
    while 1 {
        set keyword [Next]
        set at $line
        if {$keyword eq "END"} {
            EndName $label $name $openedAt
            break
        }
        if {[dict exists $nestedBlocks($kind) $keyword]} {
            set inner [Word "$keyword name"]
            if {$keyword eq "VIA" && [Peek] eq "DEFAULT"} {
                Next
            }
            PassBlock [dict get $nestedBlocks($kind) $keyword] $inner $at
            continue
        }
        if {$keyword ni $passedWords($kind)} {
            Fail $at "\"$keyword\" is not a LEF 5.8 statement inside $label $name"
        }
        Skip $keyword $at
    }
    Pop
}

proc ::gauge::lefread::Site {name openedAt} {
    variable line

    Push "SITE $name (line $openedAt)"
    set site [dict create class "" symmetry {} size {} line $openedAt]
    while 1 {
        set keyword [Next]
        set at $line
        switch -exact -- $keyword {
            CLASS {
                dict set site class [Choice "SITE class" {PAD CORE}]
                Close CLASS $at
            }
            SYMMETRY {
                dict set site symmetry [Symmetry $at]
            }
            ROWPATTERN {
                Skip ROWPATTERN $at {CLASS SYMMETRY SIZE}
            }
            SIZE {
                dict set site size [Size $at]
            }
            END {
                EndName SITE $name $openedAt
                break
            }
            default {
                Fail $at "\"$keyword\" is not a LEF 5.8 statement inside SITE $name"
            }
        }
    }
    Pop
    return $site
}

proc ::gauge::lefread::Extension {openedAt} {
    Push "BEGINEXT (line $openedAt)"
    QuotedString "BEGINEXT tag"
    while {[Next] ne "ENDEXT"} {}
    Pop
}

# ---------------------------------------------------------------------------
# Statements shared by SITE, MACRO and PIN
# ---------------------------------------------------------------------------

proc ::gauge::lefread::Symmetry {at} {
    variable line
    set symmetry {}
    while {[Peek] in {X Y R90}} {
        set axis [Next]
        if {$axis in $symmetry} {
            Fail $line "SYMMETRY names $axis twice"
        }
        lappend symmetry $axis
    }
    if {![llength $symmetry]} {
        Fail $at "SYMMETRY names no axis"
    }
    Close SYMMETRY $at
    return $symmetry
}

proc ::gauge::lefread::Size {at} {
    variable line
    set width [Decimal "SIZE width"]
    set by [Next]
    if {$by ne "BY"} {
        Fail $line "SIZE has \"$by\" where BY belongs"
    }
    set height [Decimal "SIZE height"]
    Close SIZE $at
    return [list $width $height]
}

# PROPERTY name value [name value ...] ;
proc ::gauge::lefread::Property {at sentinels} {
    variable line
    set words 0
    while 1 {
        set token [Next]
        if {$token eq ";"} {
            break
        }
        if {$token eq "END" || $token in $sentinels} {
            Fail $at "PROPERTY has no ';' before $token on line $line"
        }
        incr words
    }
    if {$words == 0 || $words % 2} {
        Fail $at "PROPERTY must hold name and value pairs"
    }
}

# ---------------------------------------------------------------------------
# MACRO
# ---------------------------------------------------------------------------

proc ::gauge::lefread::Macro {name openedAt} {
    variable line
    variable macroWords
    variable macroClasses
    variable orients

    Push "MACRO $name (line $openedAt)"
    set macro [dict create class {} foreign "" foreigns {} origin {} size {} symmetry {} \
        site "" pins {} obs {} line $openedAt]

    while 1 {
        set keyword [Next]
        set at $line
        switch -exact -- $keyword {
            CLASS {
                set class [Choice "MACRO class" [dict keys $macroClasses]]
                set subclasses [dict get $macroClasses $class]
                if {[Peek] in $subclasses} {
                    lappend class [Next]
                } elseif {$class eq "ENDCAP"} {
                    Choice "ENDCAP subclass" $subclasses
                }
                dict set macro class $class
                Close CLASS $at
            }
            FOREIGN {
                set foreign [Word "FOREIGN name"]
                set point {0 0}
                set orient ""
                if {[Peek] eq "(" || [IsNumber [Peek]]} {
                    set point [Point "FOREIGN point"]
                    if {[Peek] in $orients} {
                        set orient [Next]
                    }
                }
                Close FOREIGN $at

                # Every FOREIGN is kept with its offset and orientation, and the
                # first one names the macro's cell
                dict lappend macro foreigns [list $foreign {*}$point $orient]
                if {[dict get $macro foreign] eq ""} {
                    dict set macro foreign $foreign
                }
            }
            ORIGIN {
                dict set macro origin [Point ORIGIN]
                Close ORIGIN $at
            }
            EEQ {
                Word "EEQ macro name"
                Close EEQ $at
            }
            SIZE {
                dict set macro size [Size $at]
            }
            SYMMETRY {
                dict set macro symmetry [Symmetry $at]
            }
            SITE {
                set site [Word "SITE name"]
                if {[Peek] ne ";"} {
                    Skip "SITE pattern" $at [lrange $macroWords 0 end-1]
                } else {
                    Close SITE $at
                }
                if {[dict get $macro site] eq ""} {
                    dict set macro site $site
                }
            }
            PIN {
                set pin [Word "PIN name"]
                if {[dict exists $macro pins $pin]} {
                    set first [dict get $macro pins $pin line]
                    Fail $at "PIN $pin of MACRO $name is defined twice (first on line $first)"
                }
                dict set macro pins $pin [Pin $pin $at]
            }
            OBS {
                Push "OBS of MACRO $name (line $at)"
                dict set macro obs [Geometry OBS [dict get $macro obs]]
                Pop
            }
            DENSITY {
                Density $at
            }
            PROPERTY {
                Property $at $macroWords
            }
            FIXEDMASK {
                Close FIXEDMASK $at
            }
            END {
                EndName MACRO $name $openedAt
                break
            }
            default {
                Fail $at "\"$keyword\" is not a LEF 5.8 statement inside MACRO $name"
            }
        }
    }
    Pop
    return $macro
}

proc ::gauge::lefread::Density {openedAt} {
    variable line
    Push "DENSITY (line $openedAt)"
    set layer ""
    while 1 {
        set keyword [Next]
        set at $line
        switch -exact -- $keyword {
            LAYER {
                set layer [Word "LAYER name"]
                Close LAYER $at
            }
            RECT {
                if {$layer eq ""} {
                    Fail $at "RECT comes before any LAYER in DENSITY"
                }
                Point "DENSITY RECT"
                Point "DENSITY RECT"
                Number "DENSITY value"
                Close RECT $at
            }
            END {
                EndBare
                break
            }
            default {
                Fail $at "\"$keyword\" is not a LEF 5.8 statement inside DENSITY"
            }
        }
    }
    Pop
}

# ---------------------------------------------------------------------------
# PIN
# ---------------------------------------------------------------------------

proc ::gauge::lefread::Pin {name openedAt} {
    variable line
    variable pinWords

    Push "PIN $name (line $openedAt)"
    set pin [dict create direction "" use "" shape "" ports {} line $openedAt]
    set sentinels [lrange $pinWords 0 end-1]

    while 1 {
        set keyword [Next]
        set at $line
        switch -exact -- $keyword {
            DIRECTION {
                set direction [Choice DIRECTION {INPUT OUTPUT INOUT FEEDTHRU}]
                if {$direction eq "OUTPUT" && [Peek] eq "TRISTATE"} {
                    lappend direction [Next]
                }
                dict set pin direction $direction
                Close DIRECTION $at
            }
            USE {
                dict set pin use [Choice USE {SIGNAL ANALOG POWER GROUND CLOCK}]
                Close USE $at
            }
            SHAPE {
                dict set pin shape [Choice SHAPE {ABUTMENT RING FEEDTHRU}]
                Close SHAPE $at
            }
            TAPERRULE - SUPPLYSENSITIVITY - GROUNDSENSITIVITY - MUSTJOIN {
                Word "$keyword name"
                Close $keyword $at
            }
            NETEXPR {
                QuotedString NETEXPR
                Close NETEXPR $at
            }
            PORT {
                Push "PORT of PIN $name (line $at)"
                dict lappend pin ports [Geometry PORT {}]
                Pop
            }
            PROPERTY {
                Property $at $sentinels
            }
            ANTENNAPARTIALMETALAREA - ANTENNAPARTIALMETALSIDEAREA -
            ANTENNAPARTIALCUTAREA - ANTENNADIFFAREA - ANTENNAGATEAREA {
                Number $keyword
                if {[Peek] eq "LAYER"} {
                    Next
                    Word "$keyword layer"
                }
                Close $keyword $at
            }
            ANTENNAMAXAREACAR - ANTENNAMAXSIDEAREACAR - ANTENNAMAXCUTCAR {
                Number $keyword
                Choice "$keyword keyword" LAYER
                Word "$keyword layer"
                Close $keyword $at
            }
            ANTENNAMODEL {
                Choice ANTENNAMODEL {OXIDE1 OXIDE2 OXIDE3 OXIDE4}
                Close ANTENNAMODEL $at
            }
            END {
                EndName PIN $name $openedAt
                break
            }
            default {
                Fail $at "\"$keyword\" is not a LEF 5.8 statement inside PIN $name"
            }
        }
    }
    Pop
    return $pin
}

# ---------------------------------------------------------------------------
# Shapes of PORT and OBS
# ---------------------------------------------------------------------------

# Returns layer -> rects, with polygons under the key "polygons" as
# layer -> point lists. Every layer is kept under its own LEF name, cut
# layers such as mcon included, because only the tech LEF could tell a cut
# from a routing layer.
proc ::gauge::lefread::Geometry {kind shapes} {
    variable line

    set layer ""
    set first 1
    while 1 {
        set keyword [Next]
        set at $line
        switch -exact -- $keyword {
            CLASS {
                if {$kind ne "PORT" || !$first} {
                    Fail $at "CLASS may stand only first in a PORT"
                }
                Choice "PORT class" {NONE CORE BUMP}
                Close CLASS $at
            }
            LAYER {
                set layer [Word "LAYER name"]
                if {$layer eq "polygons"} {
                    Fail $at "layer name \"polygons\" would clash with the polygon list"
                }
                if {[Peek] eq "EXCEPTPGNET"} {
                    Next
                }
                if {[Peek] in {SPACING DESIGNRULEWIDTH}} {
                    Number [Next]
                }
                Close LAYER $at
                if {![dict exists $shapes $layer]} {
                    dict set shapes $layer {}
                }
            }
            WIDTH {
                Number WIDTH
                Close WIDTH $at
            }
            RECT {
                if {$layer eq ""} {
                    Fail $at "RECT comes before any LAYER in $kind"
                }
                Mask
                lassign [Point RECT] x1 y1
                lassign [Point RECT] x2 y2
                Close RECT $at

                # Lower corner first
                lassign [Ordered $x1 $x2] x1 x2
                lassign [Ordered $y1 $y2] y1 y2
                dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
            }
            POLYGON {
                if {$layer eq ""} {
                    Fail $at "POLYGON comes before any LAYER in $kind"
                }
                Mask
                set points {}
                while {[Peek] eq "(" || [IsNumber [Peek]]} {
                    lappend points {*}[Point POLYGON]
                }
                Close POLYGON $at
                if {[llength $points] < 6} {
                    Fail $at "POLYGON has fewer than three points"
                }
                dict update shapes polygons polygons {
                    dict lappend polygons $layer $points
                }
            }
            PATH - VIA {
                Fail $at "$keyword is LEF 5.8 but the gauge reads only RECT and POLYGON shapes"
            }
            END {
                EndBare
                break
            }
            default {
                Fail $at "\"$keyword\" is not a LEF 5.8 statement inside $kind"
            }
        }
        set first 0
    }
    return $shapes
}

# MASK n ahead of a shape is read and not kept. ITERATE repeats the shape
# over a step pattern, and such a shape would be kept only once.
proc ::gauge::lefread::Mask {} {
    variable line
    if {[Peek] eq "MASK"} {
        Next
        Number MASK
    }
    if {[Peek] eq "ITERATE"} {
        Next
        Fail $line "ITERATE is LEF 5.8 but the gauge reads only single shapes"
    }
}
