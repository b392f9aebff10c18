# asyield.extract: the LVS netlist (devices only) of one cell. Rendered per run into a clean folder.
source {@preamble}
extract all
ext2spice lvs
ext2spice -o {@spice}
puts "ASYIELD-DONE"
quit -noprompt
