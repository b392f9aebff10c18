# OpenSTA (sta -exit sta.tcl): the routed block at each Liberty corner with its RC corner's SPEF.
# Values come from config.tcl, written by asyield/block.py next to this script; each scene pairs
# a corner's Liberty with the SPEF extracted at that corner's RC corner (tech/sky130A/corners.toml).
source config.tcl
foreach lib $::asy(libs) { read_liberty $lib }
read_verilog $::asy(netlist)
link_design $::asy(top)
foreach {rc spef} $::asy(spefs) { read_spef -name $rc $spef }
read_sdc -mode block $::asy(sdc)
foreach {scene lib rc} $::asy(scenes) {
    define_scene $scene -mode block -liberty $lib -spef $rc
}
foreach {scene lib rc} $::asy(scenes) {
    report_checks -scenes $scene -path_delay max -format full -fields {slew capacitance} -digits 4 > sta_${scene}_max.rpt
    report_checks -scenes $scene -path_delay min -format full -fields {slew capacitance} -digits 4 > sta_${scene}_min.rpt
    report_check_types -scenes $scene -max_slew -max_capacitance -violators > sta_${scene}_limits.rpt
}
puts "asy: sta done"
