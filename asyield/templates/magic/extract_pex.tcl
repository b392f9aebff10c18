# asyield.extract: the parasitic netlist (devices, R from extresist, C to every node) of one cell.
# Rendered per run into a clean folder.
source {@preamble}
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {@spice}
puts "ASYIELD-DONE"
quit -noprompt
