# Magic: extract the merged block GDS to a SPICE netlist for LVS (hierarchical: each library and
# kit cell becomes a subcircuit). Values come from config.tcl.
source config.tcl
gds read $::asy(gds)
load $::asy(top)
select top cell
extract path extfiles
extract all
ext2spice lvs
ext2spice -p extfiles -o $::asy(spice)
puts "asy: magic extracted $::asy(spice)"
quit -noprompt
