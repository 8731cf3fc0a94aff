source build/block/settings.tcl
set out build/block
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

set step_start [clock milliseconds]
proc step_done {name} {
  global step_start
  set now [clock milliseconds]
  puts [format "flow: %s took %.2f s" $name [expr {($now - $step_start) / 1000.0}]]
  set step_start $now
}

# READ
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
  read_lef $lef
}
read_verilog $out/synth.v
link_design jv_shuttle
set block [ord::get_db_block]
set dbu [$block getDefUnits]

# FLOORPLAN
# The core margins are whole rows and whole sites, so every cell pin stays on the track grid.
initialize_floorplan -site $site -utilization 30 -aspect_ratio 0.3 \
  -core_space [list [expr {2 * $row_height}] [expr {2 * $row_height}] [expr {10 * $site_width}] [expr {10 * $site_width}]]
foreach track $tracks {
  lassign $track layer x_offset x_pitch y_offset y_pitch
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
foreach layer {met3 met4 met5} {
  make_tracks $layer
}
place_pins -hor_layers met3 -ver_layers met2
tapcell -distance $tap_distance -tapcell_master $tap_cell
step_done floorplan

# POWER GRID
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND

# Two strap pairs across the core where they fit, no farther apart than the kit's straps and no
# closer than one strap width between neighbours.
set strap_width 1.6
proc strap_pitch {span grid widest} {
  global strap_width
  set pitch [expr {floor($span / 2 / $grid) * $grid}]
  return [expr {min($widest, max(ceil(4 * $strap_width / $grid) * $grid, $pitch))}]
}
set core [$block getCoreArea]
set met4_pitch [strap_pitch [expr {double([$core dx]) / $dbu}] $site_width 27.6]
set met5_pitch [strap_pitch [expr {double([$core dy]) / $dbu}] $track_pitch 27.2]
define_pdn_grid -name core -voltage_domains CORE -pins met5
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $met4_pitch -offset [expr {$met4_pitch / 4}]
add_pdn_stripe -grid core -layer met5 -width $strap_width -pitch $met5_pitch -offset [expr {$met5_pitch / 4}]
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
pdngen
step_done "power grid"

# PLACEMENT
global_placement -density 0.5
detailed_placement
check_placement -verbose
step_done place

# ROUTING
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 0
set report [open $out/route_drc.rpt]
set violations [llength [regexp -all -inline {violation type} [read $report]]]
close $report
if {$violations > 0} {
  error "flow: detailed routing left $violations violations, see $out/route_drc.rpt"
}
step_done route

# FILL
filler_placement $fill_cells
check_placement -verbose
step_done fill

# OUTPUT
write_db $out/shuttle.odb
write_def $out/shuttle.def
