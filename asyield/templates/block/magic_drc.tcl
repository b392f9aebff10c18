# Magic (magic -dnull -noconsole -rcfile <kit magicrc> magic_drc.tcl): full DRC of the merged
# block GDS. Values come from config.tcl, written by asyield/block.py next to this script.
source config.tcl
gds read $::asy(gds)
load $::asy(top)
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
set f [open drc_why.txt w]
foreach {why boxes} [drc listall why] {
    puts $f "$why: [llength $boxes]"
    foreach b [lrange $boxes 0 9] { puts $f "    $b" }
}
close $f
puts "asy: magic drc count $count"
quit -noprompt
