# asyield: netgen LVS setup for sky130_asy_sc_ulv. Sources the kit's setup unchanged, then adds
# what our library needs. Rendered per run (the kit path is filled in).
source {@kit_setup}

# The kit's width tolerance is 1 %: one sizing step (0.01 um) on a device wider than 1 um would
# pass. Our widths are exact multiples of the sizing step, so compare W and L to 0.1 %.
foreach dev {@devices} {
    if {[lsearch $cells1 $dev] >= 0} { property "-circuit1 $dev" tolerance {w 0.001} {l 0.001} }
    if {[lsearch $cells2 $dev] >= 0} { property "-circuit2 $dev" tolerance {w 0.001} {l 0.001} }
}

# The kit ignores its own fill and tap cells by regexes on sky130_fd_sc_*; ours likewise.
foreach cell $cells1 {
    if {[regexp {@{library}__(fill|tap[a-z]*)_[[:digit:]]+} $cell]} { ignore class "-circuit1 $cell" }
}
foreach cell $cells2 {
    if {[regexp {@{library}__(fill|tap[a-z]*)_[[:digit:]]+} $cell]} { ignore class "-circuit2 $cell" }
}
