# Yosys (yosys -c synth.tcl): the block RTL to a netlist of the library's inv_1.
# Values come from config.tcl, written by asyield/block.py next to this script.
# No `synth`/`opt_expr`: they fold an even inverter chain to a wire whatever `keep` says
# (measured with yosys 0.69), and the block exists to place and route those inverters.
# No abc: it refuses a library with one function class, so $_NOT_ is mapped by techmap.
source config.tcl
yosys read_liberty -lib $::asy(liberty)
yosys read_verilog $::asy(rtl)
yosys hierarchy -check -top $::asy(top)
yosys proc -noopt
yosys flatten
yosys techmap
yosys techmap -D ASY_INV=$::asy(inv) -map $::asy(not_map)
yosys opt_clean -purge
yosys check -assert
# Nothing generic may be left: every cell is a library cell.
yosys select -assert-none t:\$*
yosys select -assert-min 1 t:$::asy(inv)
yosys tee -o synth_stat.txt stat
yosys write_verilog -noattr -noexpr -nohex -nodec $::asy(netlist)
