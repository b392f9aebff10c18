# netgen (netgen -batch source netgen_lvs.tcl): the extracted block against the block's
# write_verilog -include_pwr_gnd netlist, with the cells' SPICE (ours and the kit's hd) read into
# the same circuit. netgen exits 0 whatever the result: asyield/block.py reads the report.
source config.tcl
set layout [readnet spice $::asy(layout_spice)]
set schematic [readnet spice $::asy(hd_spice)]
foreach f $::asy(cell_spice) { readnet spice $f $schematic }
readnet verilog $::asy(verilog_pwr) $schematic
lvs "$layout $::asy(top)" "$schematic $::asy(top)" $::asy(setup) $::asy(report)
