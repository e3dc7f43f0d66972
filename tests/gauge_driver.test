# ---------------------------------------------------------------------------
# gauge_driver.test  cases of bin/aglet-gauge and the gauge driver
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set repo     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $repo tests cases gauge driver]
set launcher [file join $repo bin aglet-gauge]
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
set scratch [scratch_folder gauge_driver]
file delete -force $scratch
file mkdir $scratch
cd $repo

# Cells loaded here would otherwise lock out the other runs
locking disable

source [file join $repo gauge gauge.tcl]
source [file join $repo gauge report.tcl]
lappend auto_path [file join $repo gauge]

set inv      cells/ag12t_inv_1/ag12t_inv_1.mag
set invLef   cells/ag12t_inv_1/ag12t_inv_1.lef
set tap      cells/ag12t_tap_1/ag12t_tap_1.mag
set tapLef   cells/ag12t_tap_1/ag12t_tap_1.lef
set template template/ag12t.tcl

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Exit code, then each line the launcher printed
proc launch {args} {
    set prefix {}
    if {[lindex $args 0] eq "-env"} {
        set prefix [list env {*}[lindex $args 1]]
        set args [lrange $args 2 end]
    }
    set code 0
    if {[catch {exec {*}$prefix $::launcher {*}$args < /dev/null 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "$kind $output"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code {*}[split $output \n]]
}

# Exit code and the last line
proc verdict {args} {
    set result [launch {*}$args]
    return [list [lindex $result 0] [lindex $result end]]
}

proc out {name} {
    return [file join $::scratch runs $name]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A stand-in for magic, first on PATH, that prints what it was given
proc fake {name body} {
    set folder [file join $::scratch fake_$name]
    file mkdir $folder
    set script [file join $folder magic]
    set channel [open $script w]
    puts $channel "#!/usr/bin/env tclsh"
    puts $channel {puts "args [join $argv]"}
    puts $channel {puts "stdin at end [expr {[gets stdin line] < 0 && [eof stdin]}]"}
    puts $channel $body
    close $channel
    file attributes $script -permissions 0755
    return [list PATH=$folder:$::env(PATH)]
}

# A PATH that finds tclsh and nothing else
proc bare_path {} {
    set folder [file join $::scratch bare]
    file mkdir $folder
    set link [file join $folder tclsh]
    if {![file exists $link]} {
        file link -symbolic $link [file normalize [auto_execok tclsh]]
    }
    return [list PATH=$folder]
}

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

test driver-1.1 {no arguments is a usage error} -body {
    launch
} -match glob -result {2 {usage: aglet-gauge --template FILE --mag FILE...*} {GAUGE ERROR usage: --template is missing}}

test driver-1.2 {--mag without a file is a usage error} -body {
    verdict --template $template --mag --lef $invLef
} -result {2 {GAUGE ERROR usage: --mag needs at least one file}}

test driver-1.3 {an unknown argument is a usage error} -body {
    verdict --template $template --mag $inv --frob x.def
} -result {2 {GAUGE ERROR usage: unknown argument "--frob"}}

test driver-1.4 {an unknown check in --only is named} -body {
    verdict --template $template --mag $inv --only grid,frob
} -result {2 {GAUGE ERROR usage: unknown check "frob" in --only (known checks: grid, lef, abut, wells, access)}}

test driver-1.5 {--only with no name in it} -body {
    verdict --template $template --mag $inv --only " , "
} -result {2 {GAUGE ERROR usage: --only " , " names no check}}

test driver-1.6 {--template given twice} -body {
    verdict --template $template --template $template --mag $inv
} -result {2 {GAUGE ERROR usage: --template is given twice}}

test driver-1.7 {--only keeps the registry order, comma or space separated} -body {
    list [gauge::selected [gauge::arguments {--template t.tcl --mag a.mag --only lef,grid}]] \
        [gauge::selected [gauge::arguments {--template t.tcl --mag a.mag --only {lef grid lef}}]] \
        [gauge::selected [gauge::arguments {--template t.tcl --mag a.mag --only lef}]] \
        [gauge::selected [gauge::arguments {--template t.tcl --mag a.mag}]]
} -result {{grid lef} {grid lef} lef {grid lef abut wells access}}

test driver-1.8 {--mag and --lef take several files, and the run folder defaults to the template name} -body {
    set options [gauge::arguments {--mag a.mag b.mag --lef a.lef b.lef --template dir/ag12t.tcl --list}]
    list [dict get $options mag] [dict get $options lef] [dict get $options list] [dict get $options out]
} -result {{a.mag b.mag} {a.lef b.lef} 1 build/gauge/ag12t}

# ---------------------------------------------------------------------------
# Kit and magic
# ---------------------------------------------------------------------------

test driver-2.1 {PDK_ROOT unset} -body {
    verdict -env {-u PDK_ROOT} --template $template --mag $inv --out [out no_root]
} -result {2 {GAUGE ERROR PDK_ROOT is not set}}

test driver-2.2 {a PDK that is not on this machine is named} -body {
    verdict -env {PDK=nokit} --template $template --mag $inv --out [out nokit]
} -match glob -result {2 {GAUGE ERROR PDK nokit has no magicrc at */nokit/libs.tech/magic/nokit.magicrc}}

test driver-2.3 {magic not on PATH} -body {
    verdict -env [bare_path] --template $template --mag $inv --out [out no_magic]
} -result {2 {GAUGE ERROR magic is not on PATH}}

test driver-2.4 {magic gets the kit's magicrc, the driver and an empty stdin} -body {
    set result [launch -env [fake args {puts "GAUGE PASS"; exit 0}] --template $template --mag $inv --out [out args]]
    list [lindex $result 0] [lrange $result 1 end]
} -match glob -result [list 0 [list "args -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc [out args]/driver.tcl" "stdin at end 1" "GAUGE PASS"]]

test driver-2.5 {magic ending without a verdict is an error} -body {
    verdict -env [fake silent {puts "Loading driver"; exit 0}] --template $template --mag $inv --out [out silent]
} -result {2 {GAUGE ERROR magic ended without a verdict}}

test driver-2.6 {a line after the verdict leaves the run without one} -body {
    verdict -env [fake trailing {puts "GAUGE PASS"; puts "Goodbye"; exit 0}] --template $template --mag $inv --out [out trailing]
} -result {2 {GAUGE ERROR magic ended without a verdict}}

test driver-2.7 {an exit code that disagrees with PASS is an error} -body {
    verdict -env [fake disagrees {puts "GAUGE PASS"; exit 3}] --template $template --mag $inv --out [out disagrees]
} -result {2 {GAUGE ERROR magic returned 3 after "GAUGE PASS"}}

test driver-2.8 {a crash after PASS is an error} -body {
    verdict -env [fake crash {puts "GAUGE PASS"; flush stdout; exec kill -SEGV [pid]}] --template $template --mag $inv --out [out crash]
} -result {2 {GAUGE ERROR magic was killed by SIGSEGV}}

test driver-2.9 {FINDINGS with exit 1 is passed on} -body {
    verdict -env [fake findings {puts "GAUGE FINDINGS 2"; exit 1}] --template $template --mag $inv --out [out findings]
} -result {1 {GAUGE FINDINGS 2}}

test driver-2.10 {with --list FINDINGS must come with exit 0} -body {
    list [verdict -env [fake listed {puts "GAUGE FINDINGS 2"; exit 0}] --list --template $template --mag $inv --out [out listed]] \
        [verdict -env [fake findings {puts "GAUGE FINDINGS 2"; exit 1}] --list --template $template --mag $inv --out [out listed]]
} -result {{0 {GAUGE FINDINGS 2}} {2 {GAUGE ERROR magic returned 1 after "GAUGE FINDINGS 2"}}}

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

test driver-3.1 {a folder of an earlier run is emptied first} -body {
    set folder [out earlier]
    file mkdir $folder
    close [open [file join $folder driver.tcl] w]
    close [open [file join $folder stale.tsv] w]
    launch -env [fake args {puts "GAUGE PASS"; exit 0}] --template $template --mag $inv --out $folder
    lsort [glob -tails -directory $folder *]
} -result {driver.tcl gauge.log}

test driver-3.2 {a folder of other files is refused and left as it is} -body {
    set folder [out foreign]
    file mkdir $folder
    close [open [file join $folder notes.txt] w]
    list [verdict -env [fake args {puts "GAUGE PASS"; exit 0}] --template $template --mag $inv --out $folder] \
        [glob -tails -directory $folder *]
} -result [list [list 2 "GAUGE ERROR run folder [out foreign] holds files of no gauge run and is left as it is"] notes.txt]

test driver-3.3 {gauge.log holds what was printed} -body {
    set folder [out log]
    set result [launch -env [fake args {puts "GAUGE PASS"; exit 0}] --template $template --mag $inv --out $folder]
    expr {[join [lrange $result 1 end] \n] eq [string trimright [read_text [file join $folder gauge.log]] \n]}
} -result 1

# ---------------------------------------------------------------------------
# Driver in this Magic
# ---------------------------------------------------------------------------

test driver-4.1 {a registered check without its run proc is named} -setup {
    set saved $gauge::registry
    lappend gauge::registry nocheck
} -body {
    set code [gauge::main [dict create template $template mag [list $inv] lef {} only nocheck list 0 out [out nocheck]]]
    set code
} -cleanup {
    set gauge::registry $saved
} -match glob -output "time * s\nGAUGE ERROR check nocheck has no proc gauge::check::nocheck::run\n" -result 2

test driver-4.2 {options without a key are an error} -body {
    gauge::main [dict create template $template mag [list $inv]]
} -match glob -output "time * s\nGAUGE ERROR option lef is missing\n" -result 2

test driver-4.3 {a check that fails on its input ends the run with exit 2 naming it} -setup {
    package require aglet_gauge
    set saved $gauge::registry
    lappend gauge::registry broken
    namespace eval gauge::check::broken {}
    proc gauge::check::broken::run {context} {
        return -code error -errorcode {GAUGE INPUT} "no rail layer in [llength [dict get $context cells]] cell"
    }
} -body {
    gauge::main [dict create template $template mag [list $inv] lef [list $invLef] only broken list 0 out [out broken]]
} -cleanup {
    set gauge::registry $saved
    namespace delete gauge::check::broken
} -match glob -output "*time * s\nGAUGE ERROR check broken: no rail layer in 1 cell\n" -result 2

test driver-4.4 {a Tcl fault in a check is an internal error with its trace} -setup {
    package require aglet_gauge
    set saved $gauge::registry
    lappend gauge::registry faulty
    namespace eval gauge::check::faulty {}
    proc gauge::check::faulty::run {context} {
        dict get $context nothing
    }
} -body {
    gauge::main [dict create template $template mag [list $inv] lef [list $invLef] only faulty list 0 out [out faulty]]
} -cleanup {
    set gauge::registry $saved
    namespace delete gauge::check::faulty
} -match glob -output "*\n  key \"nothing\" not known in dictionary\n*\nGAUGE ERROR internal: check faulty: key \"nothing\" not known in dictionary\n" -result 2

test driver-4.5 {LEF files merge, each macro keeping its file} -setup {
    source [file join $repo gauge lefread.tcl]
} -body {
    set lef [gauge::ReadLef [list lef/ag12t_site.lef $invLef cells/ag12t_tap_1/ag12t_tap_1.lef]]
    list [dict keys [dict get $lef macros]] [dict get $lef macros ag12t_tap_1 file] \
        [dict keys [dict get $lef sites]] [dict get $lef files]
} -result {{ag12t_inv_1 ag12t_tap_1} cells/ag12t_tap_1/ag12t_tap_1.lef ag12t_site {lef/ag12t_site.lef cells/ag12t_inv_1/ag12t_inv_1.lef cells/ag12t_tap_1/ag12t_tap_1.lef}}

test driver-4.6 {the same SITE twice is taken once, and a different one fails in either order} -setup {
    source [file join $repo gauge lefread.tcl]
    set other [file join $scratch other_site.lef]
    set channel [open $other w]
    puts -nonewline $channel [string map {"SIZE 0.460 BY 4.080" "SIZE 0.480 BY 4.080"} [read_text lef/ag12t_site.lef]]
    close $channel
} -body {
    set same [dict get [gauge::ReadLef {lef/ag12t_site.lef lef/ag12t_site.lef}] sites ag12t_site file]
    list $same \
        [catch {gauge::ReadLef [list lef/ag12t_site.lef $other]} first] $first \
        [catch {gauge::ReadLef [list $other lef/ag12t_site.lef]} second] $second
} -result [list lef/ag12t_site.lef \
    1 "SITE ag12t_site differs between lef/ag12t_site.lef and [file join $scratch other_site.lef]" \
    1 "SITE ag12t_site differs between [file join $scratch other_site.lef] and lef/ag12t_site.lef"]

test driver-4.7 {no LEF gives an empty dict} -body {
    gauge::ReadLef {}
} -result {}

# ---------------------------------------------------------------------------
# Inputs, through Magic
# ---------------------------------------------------------------------------

test driver-5.1 {a missing .mag is named} -body {
    verdict --template $template --mag $inv cells/ag12t_none/ag12t_none.mag --lef $invLef --out [out no_mag]
} -result {2 {GAUGE ERROR layout cells/ag12t_none/ag12t_none.mag is missing}}

test driver-5.2 {a .mag without a boundary is named} -body {
    verdict --template $template --mag [file join $cases no_boundary.mag] --out [out no_boundary]
} -match glob -result [list 2 "GAUGE ERROR *[file join $cases no_boundary.mag]*boundary*"]

test driver-5.3 {a missing LEF is named} -body {
    verdict --template $template --mag $inv --lef $invLef lef/none.lef --out [out no_lef]
} -result {2 {GAUGE ERROR LEF lef/none.lef is missing}}

test driver-5.4 {a missing template is named} -body {
    verdict --template template/none.tcl --mag $inv --out [out no_template]
} -result {2 {GAUGE ERROR template template/none.tcl is missing}}

test driver-5.5 {a file that is no template is named} -body {
    verdict --template $invLef --mag $inv --out [out bad_template]
} -match glob -result [list 2 "GAUGE ERROR *$invLef*"]

test driver-5.6 {the same MACRO in two LEF files} -body {
    set copy [file join $scratch copy ag12t_inv_1.lef]
    file mkdir [file dirname $copy]
    file copy -force $invLef $copy
    verdict --template $template --mag $inv --lef $invLef $copy --out [out twice]
} -result [list 2 "GAUGE ERROR MACRO ag12t_inv_1 is in both $invLef:5 and [file join $scratch copy ag12t_inv_1.lef]:5"]

test driver-5.7 {the same cell given twice} -body {
    verdict --template $template --mag $inv $inv --out [out same_cell]
} -result [list 2 "GAUGE ERROR cell ag12t_inv_1 is given twice, in $inv and $inv"]

test driver-5.8 {a LEF with a token outside LEF 5.8 is named with its line} -body {
    set bad [file join [file dirname $cases] lef frobnicate.lef]
    verdict --template $template --mag $inv --lef $bad --out [out frobnicate]
} -match glob -result [list 2 "GAUGE ERROR *frobnicate.lef:*FROBNICATE*"]

# Template variants written from the committed table
proc template_variant {name pattern replacement} {
    set channel [open $::template r]
    set text [read $channel]
    close $channel
    set count [regsub -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "template_variant $name: pattern matched $count lines"
    }
    set path [file join $::scratch template_$name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test driver-5.9 {a template without a key names the key} -body {
    set path [template_variant no_height {^dict set template height .*$} {}]
    verdict --template $path --mag $inv --out [out no_key]
} -match glob -result [list 2 "GAUGE ERROR *height*"]

test driver-5.10 {a template naming a kit that is not on this machine names it} -body {
    set path [template_variant nokit {^dict set template tech .*$} {dict set template tech nokit}]
    verdict --template $path --mag $inv --out [out nokit]
} -match glob -result [list 2 "GAUGE ERROR *nokit*"]

# ---------------------------------------------------------------------------
# Whole runs
# ---------------------------------------------------------------------------

test driver-6.1 {inv_1 and the tap with their LEF pass every check} -body {
    set folder [out clean]
    set result [launch --template $template --mag $inv $tap --lef $invLef $tapLef --out $folder]
    list [lindex $result 0] [lsearch -all -inline -regexp $result {^(cells|time|FINDING|GAUGE)}] \
        [read_text [file join $folder findings.tsv]]
} -match glob -result [list 0 {{cells 2, checks grid lef abut wells access} {time * s} {GAUGE PASS}} "check\trule\tcells\tx\ty\tdetail\n"]

test driver-6.2 {a cell with no MACRO in the given LEF is a finding, not an error} -body {
    set result [launch --template $template --mag $inv $tap --lef $invLef --out [out macro_missing]]
    list [lindex $result 0] [lsearch -all -inline -regexp $result {^(FINDING|GAUGE)}]
} -match glob -result {1 {{FINDING lef/macro_missing ag12t_tap_1 at * um: *} {GAUGE FINDINGS 1}}}

test driver-6.3 {with --list that finding gives exit 0} -body {
    verdict --list --template $template --mag $inv $tap --lef $invLef --out [out macro_missing_listed]
} -result {0 {GAUGE FINDINGS 1}}

file delete -force $scratch
cleanupTests
