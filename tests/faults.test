# ---------------------------------------------------------------------------
# faults.test  damaged copies still apply to the tree
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set patches [lsort [glob -directory [file join $root tests cases faults] *.patch]]

# Each patch must apply exactly, with no fuzz, to the committed files
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    test faults-$name "$name applies without fuzz and says it is a deliberate test bug" -body {
        set channel [open $patch r]
        set first [gets $channel]
        close $channel
        set status [catch {exec patch --dry-run --batch -s -p1 -F 0 -d $root -i $patch} output]
        list [string match "Deliberate test bug*" $first] $status $output
    } -result {1 0 {}}
}

test faults-count {the fixed list of damaged copies is all there} -body {
    llength $patches
} -result 7

cleanupTests
