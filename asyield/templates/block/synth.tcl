# Yosys (yosys -c synth.tcl): the block RTL to a netlist of the library's inv_1.
# Values come from config.tcl, written by asyield/block.py next to this script.
source config.tcl
yosys read_liberty -lib $::asy(liberty)
yosys read_verilog $::asy(rtl)
yosys hierarchy -check -top $::asy(top)
yosys synth -top $::asy(top) -flatten -noabc
yosys techmap -D ASY_INV=$::asy(inv) -map $::asy(not_map)
yosys opt_clean -purge
yosys check -assert
# Nothing generic may be left: every cell is a library cell.
yosys select -assert-none t:\$_*
yosys select -assert-min 1 t:$::asy(inv)
yosys tee -o synth_stat.txt stat
yosys write_verilog -noattr -noexpr -nohex -nodec $::asy(netlist)
