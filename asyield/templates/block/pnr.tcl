# OpenROAD (openroad -exit pnr.tcl): floorplan, taps, power grid, placement, routing, fill.
# Values come from config.tcl, written by asyield/block.py next to this script.
#
# Not run, on purpose: repair_design and clock_tree_synthesis. The library has no buffer cell,
# so repair_design stops with RSZ-0022 and CTS with RSZ-0110 even without a clock (tool-facts);
# the block is combinational between ports and timed against a virtual clock.
source config.tcl

read_lef $::asy(tech_lef)
read_lef $::asy(hd_lef)
read_lef $::asy(lef)
# Only our Liberty: the kit's tap and fill cells are physical-only and need none, and the first
# Liberty read sets the SDC time unit.
read_liberty $::asy(liberty)
read_verilog $::asy(netlist)
link_design $::asy(top)
read_sdc $::asy(sdc)

initialize_floorplan -site $::asy(site) -die_area $::asy(die_area) -core_area $::asy(core_area)
# Track pitches and offsets from the kit tech LEF.
make_tracks
tapcell -distance $::asy(tap_distance) -tapcell_master $::asy(tap_master)

proc asy_global_connect {} {
    add_global_connection -net $::asy(power) -inst_pattern {.*} -pin_pattern {^VPWR$} -power
    add_global_connection -net $::asy(power) -inst_pattern {.*} -pin_pattern {^VPB$}
    add_global_connection -net $::asy(ground) -inst_pattern {.*} -pin_pattern {^VGND$} -ground
    add_global_connection -net $::asy(ground) -inst_pattern {.*} -pin_pattern {^VNB$}
    global_connect
}
asy_global_connect

set_voltage_domain -name CORE -power $::asy(power) -ground $::asy(ground)
define_pdn_grid -name grid -voltage_domains CORE -pins $::asy(strap_layer)
add_pdn_stripe -grid grid -layer $::asy(rail_layer) -width $::asy(rail_width) -followpins
add_pdn_stripe -grid grid -layer $::asy(strap_layer) -width $::asy(strap_width) \
    -pitch $::asy(strap_pitch) -offset $::asy(strap_offset)
add_pdn_connect -grid grid -layers [list $::asy(rail_layer) $::asy(strap_layer)]
pdngen

# Cells first without the ports, then the ports next to their cells, then legal rows.
global_placement -density $::asy(density) -skip_io
place_pins -hor_layers $::asy(pin_h) -ver_layers $::asy(pin_v)
detailed_placement
check_placement -verbose

set_routing_layers -signal $::asy(route_bottom)-$::asy(route_top)
global_route
detailed_route -or_seed $::asy(seed) -output_drc route_drc.rpt -verbose 0
set drv [detailed_route_num_drvs]
puts "asy: detailed_route violations $drv"

filler_placement $::asy(fill_masters)
check_placement
# The fill cells are new instances: connect their supply pins too, or LVS fails (tool-facts).
asy_global_connect

write_db $::asy(odb)
write_def $::asy(def)
write_verilog -include_pwr_gnd $::asy(verilog_pwr)
# For STA: the same netlist without the physical-only kit cells (they have no Liberty).
write_verilog -remove_cells [concat $::asy(tap_master) $::asy(fill_masters)] $::asy(verilog)
puts "asy: pnr done"
