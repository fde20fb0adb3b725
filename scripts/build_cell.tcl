set root $::env(DULVAR_ROOT)
set cell $::env(DULVAR_CELL)
set build $::env(DULVAR_BUILD)
set cell_dir [file join $root cells $cell]

source [file join $root tech template.tcl]
source [file join $root layout cdl.tcl]
source [file join $root layout widths.tcl]
source [file join $root layout layout.tcl]

# a width set gives its own schematic; the ranges stay the cell's own
set ::dulvar::layout::schematic_path [file join $cell_dir $cell.cdl]
if {[info exists ::env(DULVAR_CDL)]} {
    set ::dulvar::layout::schematic_path $::env(DULVAR_CDL)
}
set ::dulvar::layout::widths_path [file join $cell_dir $cell.widths]

foreach folder {mag gds lef/cells} {
    file mkdir [file join $build $folder]
}

# Magic would load an older file of the same name, so the cell is built in
# a folder that holds none
file delete [file join $build mag $cell.mag]
cd [file join $build mag]

drc off
snap internal
namespace eval ::dulvar::cell {
    namespace path ::dulvar::layout
}
if {[catch {namespace eval ::dulvar::cell [list source [file join $cell_dir $cell.tcl]]
            ::dulvar::layout::finish} message]} {
    puts stderr "error: $cell: $message"
    puts stderr $::errorInfo
    exit 1
}

select top cell
save $cell
gds write [file join $build gds $cell.gds]
lef write [file join $build lef cells $cell.lef] -pinonly
quit -noprompt
