# netgen setup for blocks of sky130_asy_sc_ulv cells: the kit's setup, then what it leaves out.
# The kit's ignore rules for tap and fill cells are regexes on sky130_fd_sc_* and only apply when
# MAGIC_EXT_USE_GDS is set; a block extracted from GDS needs them whatever the environment.
source $::asy(kit_setup)

foreach {circuit cells} [list 1 [cells list -all -circuit1] 2 [cells list -all -circuit2]] {
    foreach cell $cells {
        # Kit tap and fill cells carry no devices: compare the block without them.
        if {[regexp {^sky130_fd_sc_[^_]+__(fill|tapvpwrvgnd)_[[:digit:]]+$} $cell]} {
            ignore class "-circuit$circuit $cell"
        }
        # Our library's cells: kept as subcircuits, matched by name on both sides.
        if {[regexp "^$::asy(library)__" $cell]} {
            puts stdout "asy: library cell $cell in circuit $circuit"
        }
    }
}
