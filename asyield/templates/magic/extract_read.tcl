# asyield: shared Magic preamble, read one cell from GDS and list its ports (sourced by the
# extract*.tcl and lef*.tcl templates). `gds readonly true` keeps Magic from regenerating
# nsdm/psdm/npc/lvtn on any write (tool-facts).
gds readonly true
gds read {@gds}
load {@top}
select top cell
set asy_ports {}
set i [port first]
while {$i >= 0} {
    lappend asy_ports [port $i name]
    set i [port $i next]
}
puts "ASYIELD-PORTS: $asy_ports"
