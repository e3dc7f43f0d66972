# ---------------------------------------------------------------------------
# pkgIndex.tcl  loads every file of the aglet_gauge package
# ---------------------------------------------------------------------------

package ifneeded aglet_gauge 0.1 [list apply {{dir} {
    foreach file {
        gauge.tcl
        report.tcl
        units.tcl
        table.tcl
        shapes.tcl
        rects.tcl
        lefread.tcl
        grid.tcl
        lef.tcl
        abut.tcl
        wells.tcl
        access.tcl
    } {
        uplevel #0 [list source [file join $dir $file]]
    }
    package provide aglet_gauge 0.1
}} $dir]
