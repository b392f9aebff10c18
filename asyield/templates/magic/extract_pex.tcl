# asyield.extract: the resistive netlist (devices, R from extresist) of one cell. Rendered per run
# into a clean folder. Its C cards are replaced by those of extract_cap.tcl (asyield.extract):
# extresist counts every coupling capacitor twice (once more to substrate).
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
