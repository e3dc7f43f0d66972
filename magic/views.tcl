# ---------------------------------------------------------------------------
# views.tcl  GDS, LEF, extraction and netlist of one cell
# ---------------------------------------------------------------------------

set root  [file normalize [file join [file dirname [info script]] ..]]
set cell  $env(CELL)
set build [file join $root build]
set source [file join $root cells $cell $cell.mag]

# Output folders
foreach folder {gds lef ext spice} {
    file mkdir [file join $build $folder]
}
set ext [file join $build ext $cell]
file mkdir $ext

if {[catch {
    load $source -silent
    select top cell

    gds write [file join $build gds $cell.gds]
    lef write [file join $build lef $cell.lef]

    # Extraction into its own folder, so that runs of other cells do not meet
    extract path $ext
    extract all
    ext2spice lvs
    ext2spice -p $ext -o [file join $build spice $cell.spice]
} message]} {
    puts stderr "views: $cell: $message"
    quit -noprompt
    exit 1
}
quit -noprompt
