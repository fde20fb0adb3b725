set root $::env(DULVAR_ROOT)
set cell $::env(DULVAR_CELL)
set build $::env(DULVAR_BUILD)

source [file join $root tech template.tcl]
source [file join $root layout cdl.tcl]
source [file join $root layout layout.tcl]

foreach folder {mag gds lef/cells} {
    file mkdir [file join $build $folder]
}

# Magic would load an older file of the same name, so the cell is built in
# a folder that holds none
file delete [file join $build mag $cell.mag]
cd [file join $build mag]

drc off
snap internal
set cell_dir [file join $root cells $cell]
namespace eval ::dulvar::cell {
    namespace path ::dulvar::layout
}
if {[catch {namespace eval ::dulvar::cell [list set cell_dir $cell_dir]
            namespace eval ::dulvar::cell [list source [file join $cell_dir $cell.tcl]]} message]} {
    puts stderr "error: $cell: $message"
    exit 1
}

select top cell
save $cell
gds write [file join $build gds $cell.gds]
lef write [file join $build lef cells $cell.lef] -pinonly
quit -noprompt
