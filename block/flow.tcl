# Block place and route

# Cells of the library
# make block sets AHV_CELLS from the Makefile's CELLS, the one list of the cells.
if {![info exists ::env(AHV_CELLS)] || [llength $::env(AHV_CELLS)] == 0} {
    error "flow: no cell list; run the flow through make block, which sets AHV_CELLS from the Makefile's CELLS"
}
set cells $::env(AHV_CELLS)

# Row numbers and the block of the plan
# block/tech_tcl.py writes the row numbers from ahv.tech, and python -m ahv.block.floorplan writes the plan's
# module, netlist, output prefix and core size, so no name or number is typed here.
foreach variable {AHV_TECH AHV_BLOCK} {
    if {![info exists ::env($variable)] || ![file isfile $::env($variable)]} {
        error "flow: $variable names no file; run the flow through make block"
    }
    source $::env($variable)
}
set out $block_prefix

# Core size in sites and rows
set core_sites $block_core_sites
set core_rows $block_core_rows
set margin_x [expr {4 * $tech_site_width}]
# The floorplan snaps the core's lower edge to a whole row, so the margin is one row.
set margin_y $tech_row_height

proc step {text} {
    puts "flow: $text"
}

# Libraries
step "reading LEF"
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef lef/ahv_site.lef
foreach cell $cells {
    read_lef lef/$cell.lef
}

# Netlist
step "reading $block_netlist, module $block_module, $core_sites sites x $core_rows rows"
read_verilog $block_netlist
link_design $block_module

# Floorplan
step "floorplan"
set core_width [expr {$core_sites * $tech_site_width}]
set core_height [expr {$core_rows * $tech_row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site $tech_site \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# Tracks
# Each layer's pitch across its direction is that of the layer that crosses it.
step "tracks"
make_tracks li1 -x_offset $tech_li1_offset -x_pitch $tech_li1_pitch -y_offset $tech_met1_offset -y_pitch $tech_met1_pitch
make_tracks met1 -x_offset $tech_met2_offset -x_pitch $tech_met2_pitch -y_offset $tech_met1_offset -y_pitch $tech_met1_pitch
make_tracks met2 -x_offset $tech_met2_offset -x_pitch $tech_met2_pitch -y_offset $tech_met1_offset -y_pitch $tech_met1_pitch
make_tracks met3 -x_offset $tech_met4_offset -x_pitch $tech_met4_pitch -y_offset $tech_met3_offset -y_pitch $tech_met3_pitch
make_tracks met4 -x_offset $tech_met4_offset -x_pitch $tech_met4_pitch -y_offset $tech_met3_offset -y_pitch $tech_met3_pitch

# Taps
step "taps every $tech_tap_distance um"
tapcell -distance $tech_tap_distance -tapcell_master $tech_tap_cell

# Supply nets
step "supply network"
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name rows -pins $tech_strap_layer
add_pdn_stripe -grid rows -layer met1 -width $tech_rail_width -followpins
# Each net gets one strap in every pitch, half a pitch from the other net's; the offset keeps the first strap clear of the core's edge.
add_pdn_stripe -grid rows -layer $tech_strap_layer -width $tech_strap_width -pitch $tech_strap_pitch \
    -offset $tech_strap_offset -spacing [expr {$tech_strap_pitch / 2 - $tech_strap_width}] -extend_to_boundary
add_pdn_connect -grid rows -layers [list met1 $tech_strap_layer]
pdngen

# Block pins
step "placing pins"
place_pins -hor_layers met3 -ver_layers met2

# Placement
step "placement"
global_placement
detailed_placement
filler_placement ahv_fill_1
check_placement -verbose

# Routing
step "routing"
set_routing_layers -signal met1-met3
global_route
detailed_route -output_drc ${out}_drc.rpt

# Results
step "writing $out.odb, $out.def and $out.v"
write_db $out.odb
write_def $out.def
write_verilog -include_pwr_gnd $out.v
report_design_area

# Block report, one line a figure, for the library guide
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set counts [dict create]
set widths [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    dict set widths [$master getName] [expr {double([$master getWidth]) / $micron}]
}
set core [$block getCoreArea]
set report [open $out.report w]
puts $report "plan $block_plan"
puts $report "module $block_module"
puts $report "openroad [ord::openroad_version]"
puts $report "core [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}]"
puts $report "row_height $tech_row_height"
puts $report "utilisation_bound $block_utilisation"
foreach name [lsort [dict keys $counts]] {
    puts $report "cell $name [dict get $counts $name] [dict get $widths $name]"
}
close $report
step "wrote $out.report"
step "done"
