# The routed block of issue #2 item l: design data for asyield/block.py (floorplan, power grid,
# routing). Technology numbers (tracks, site) come from the kit's tech LEF, not from here.
schema = "asyield.block/1"
top = "inv_block"
rtl = "inv_block.v"

[floorplan]
die_area = [0.0, 0.0, 34.96, 32.64]     # um
core_area = [5.52, 5.44, 29.44, 27.2]   # um; rows of unithd fill it
tap_distance = 14.0                     # um between kit taps in a row (the hd platform's value)
tap_master = "sky130_fd_sc_hd__tapvpwrvgnd_1"
fill_masters = ["sky130_fd_sc_hd__fill_8", "sky130_fd_sc_hd__fill_4",
                "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__fill_1"]
pin_layers = { horizontal = "met3", vertical = "met2" }
place_density = 0.6

[pdn]
# met1 follow-pins on the cell rails, met4 straps, block supply pins on met4.
power = "VPWR"
ground = "VGND"
rail_layer = "met1"
rail_width = 0.48
strap_layer = "met4"
strap_width = 1.6
strap_pitch = 13.6
strap_offset = 4.0

[route]
bottom = "met1"
top = "met3"
threads = 2
seed = 1
