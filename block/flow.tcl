# openroad -exit -no_init block/flow.tcl, from the project's root
source tech/template.tcl
source block/masters.tcl

set top dulvar_block
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]
set rtl [expr {[info exists ::env(BLOCK_RTL)] ? $::env(BLOCK_RTL) : "block/rtl/dulvar_block.v"}]
set utilisation 50
set min_rows 2
set min_sites 8
set margin_sites 7
set tap_distance 14
set threads [expr {[info exists ::env(BLOCK_THREADS)] ? $::env(BLOCK_THREADS) : 2}]
file mkdir $out
set_thread_count $threads

# layers and vias from the kit, sites and cells from the library
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef tech/dulvar_site.lef
read_lef lef/dulvar.lef
read_verilog $rtl
link_design $top

# floorplan: a square core where the cells take the stated share of the
# sites left beside the end taps, never narrower than the power straps
# or the widest cell need
set site_width $::dulvar::template::site_width
set row_height $::dulvar::template::row_height
set cell_sites 0
set widest 0
foreach inst [[ord::get_db_block] getInsts] {
    set width [expr {round([ord::dbu_to_microns [[$inst getMaster] getWidth]] / $site_width)}]
    incr cell_sites $width
    set widest [expr {max($widest, $width)}]
}
set core [expr {$cell_sites * $site_width * $row_height * 100.0 / $utilisation}]
set rows [expr {max($min_rows, int(ceil(sqrt($core) / $row_height)))}]
set sites [expr {int(ceil($core / ($rows * $row_height) / $site_width)) + 2}]
set sites [expr {max($min_sites, $widest + 2, $sites)}]
puts [format "floorplan: %d rows of %d sites, cells in %.1f%% of the sites beside the end taps" \
    $rows $sites [expr {100.0 * $cell_sites / ($rows * ($sites - 2))}]]
set margin_x [expr {$margin_sites * $site_width}]
set margin_y $row_height
set core_x [expr {$margin_x + $sites * $site_width}]
set core_y [expr {$margin_y + $rows * $row_height}]
initialize_floorplan -site dulvar_site \
    -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]] \
    -core_area [list $margin_x $margin_y $core_x $core_y]
source tech/tracks.tcl
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 1 -min_distance 2
tapcell -distance $tap_distance -tapcell_master dulvar_tap_1 -endcap_master dulvar_tap_1

# power grid on the cell rails
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 0.8 -spacing 1.0 -pitch 6.72 -offset 1.0 -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# placement; sampler instances stay as written
foreach inst [[ord::get_db_block] getInsts] {
    set_dont_touch [$inst getName]
}
global_placement -density [expr {min(0.95, $utilisation / 100.0 + 0.25)}] -skip_io
detailed_placement
optimize_mirroring
check_placement -verbose

# fill before routing, so that the master check sees every row cell
set fillers {}
set fill_sites {}
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        if {[string match dulvar_fill_* [$master getName]]} {
            lappend fillers [$master getName]
            lappend fill_sites [expr {round([ord::dbu_to_microns [$master getWidth]] / $site_width)}]
        }
    }
}
set before {}
foreach inst [[ord::get_db_block] getInsts] {
    dict set before [$inst getName] 1
}
filler_placement $fillers
check_placement -verbose

# each gap takes the widest fill that fits first
set placed [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    set sites [expr {round([ord::dbu_to_microns [[$inst getMaster] getWidth]] / $site_width)}]
    lassign [$inst getLocation] x y
    dict lappend placed $y [list $x $sites [expr {![dict exists $before [$inst getName]]}]]
}
set rows {}
foreach y [lsort -integer [dict keys $placed]] {
    lappend rows [lmap item [lsort -integer -index 0 [dict get $placed $y]] {lrange $item 1 2}]
}
set misses [::dulvar::block::fill_misses $rows $fill_sites]
if {$misses ne ""} {
    puts "fill: [join $misses "\nfill: "]"
    exit 1
}
puts "fill: widest first in every gap"

# every row cell of the library must be in the block
set used {}
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {$master ni $used} {
        lappend used $master
    }
}
set missing [::dulvar::block::missing [::dulvar::block::library_cells signoff/dulvar.toml] $used]
if {$missing ne ""} {
    puts "masters: the block has no instance of [join $missing {, }]"
    exit 1
}
puts "masters: [llength $used] row cells placed: [join [lsort $used] {, }]"
write_db $out/3_place.odb
if {[info exists ::env(BLOCK_STOP)] && $::env(BLOCK_STOP) eq "masters"} {
    exit 0
}

# routing
set_routing_layers -signal met1-met5
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    puts "route: $violations violations left after detailed routing"
    exit 1
}

write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
puts "flow: done"
