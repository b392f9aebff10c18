# Magic full DRC of one GDS top cell: asyield/drc.py copies this script into a clean run folder
# and writes config.tcl beside it (asy(gds), asy(top), asy(report)).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc drc.tcl
# No `gds readonly` / `gds maskhints`: DRC checks what Magic reads, nothing is written back.
source config.tcl
gds read $::asy(gds)
load $::asy(top)
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
set scale [cif scale out]
set fd [open $::asy(report) w]
puts $fd "count\t$count"
puts $fd "scale\t$scale"
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        puts $fd [format "error\t%s\t%.4f %.4f %.4f %.4f" $why \
            [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
    }
}
puts $fd "end"
close $fd
quit -noprompt
