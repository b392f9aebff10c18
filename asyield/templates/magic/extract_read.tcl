# asyield: shared Magic preamble, read one cell from GDS and list its ports (sourced by the
# extract*.tcl and lef*.tcl templates). `gds readonly true` keeps Magic from regenerating
# nsdm/psdm/npc/lvtn on any write (tool-facts).
set asy_gds {@gds}
set asy_top {@top}
gds readonly true
gds read $asy_gds
if {[lsearch -exact [cellname list allcells] $asy_top] < 0} {
    puts "ASYIELD-NO-CELL: $asy_gds: no cell $asy_top (cells read: [cellname list allcells])"
    quit -noprompt
}
load $asy_top
select top cell
set asy_ports {}
set i [port first]
while {$i >= 0} {
    lappend asy_ports [port $i name]
    set i [port $i next]
}
puts "ASYIELD-PORTS: $asy_ports"
