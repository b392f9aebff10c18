# asyield.extract: the capacitance-only netlist (devices, C to substrate and coupling C per net, no R)
# of one cell. Rendered per run into a clean folder of its own. The parasitic netlist takes its
# capacitors from here: extresist adds each net's coupling capacitance to its substrate
# capacitance while keeping the couplings (tool-facts), so its C cards count couplings twice.
# `extract no resistance`: Magic's in-extractor resistance option changes the substrate values.
source {@preamble}
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {@spice}
puts "ASYIELD-DONE"
quit -noprompt
