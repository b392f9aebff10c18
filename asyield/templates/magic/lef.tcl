# asyield.lef: the LEF abstract of one cell, written by Magic from its GDS.
# Port classes and uses come from the topology; ports are indexed in the kit's order so the
# PINs come out in that order. `-toplayer` writes each pin on its top layer only (signal pins
# on li1, rails on met1) and the rest of the material as obstruction, as the kit's LEF does.
source {@preamble}
property LEFclass CORE
property LEFsite {@site}
property LEFsymmetry {X Y R90}
set asy_index 1
foreach {name class use shape} {@pins} {
    if {[lsearch -exact $asy_ports $name] < 0} {
        puts "ASYIELD-MISSING-PORT: $name"
        continue
    }
    port $name index $asy_index
    port $name class $class
    port $name use $use
    if {$shape ne "-"} { port $name shape $shape }
    incr asy_index
}
lef write {@lef} -toplayer -pinonly
puts "ASYIELD-DONE"
quit -noprompt
