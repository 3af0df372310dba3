# Modulator core layout, run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# CORE_CELLS in the environment draws only the cells it names.

set root [pwd]
set cells {integrator ota comparator fbsw modulator}
if {[info exists env(CORE_CELLS)]} {
    set cells $env(CORE_CELLS)
}

file mkdir build/layout
cd build/layout
source $root/layout/place.tcl

# each cell keeps its generated devices in a folder of its own
set failed 0
foreach cell $cells {
    file mkdir $cell
    cd $cell
    if {[catch {
        source $root/layout/$cell.tcl
        draw_$cell
        save $cell
        gds write ../$cell.gds
    } message]} {
        puts stderr "core.tcl: $cell: $message\n$::errorInfo"
        set failed 1
    }
    cd ..
}
if {$failed} {
    exit 1
}
quit -noprompt
