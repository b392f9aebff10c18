* asyield corner check: drain current of ${nmodel} and ${pmodel} (W ${w} L ${l} um) at
* |Vgs| = |Vds| = ${v} V, kit section ${section}, ${temp} C (source and bulk at their rail)
${lib}
${options}
.temp ${temp}
VDN dn 0 ${v}
VGN gn 0 ${v}
XN dn gn 0 0 ${nmodel} w=${w} l=${l}
VSP sp 0 ${v}
VGP gp 0 0
VDP dp 0 0
XP dp gp sp sp ${pmodel} w=${w} l=${l}
.control
set numdgt=12
op
let id_n = -i(VDN)
let id_p = i(VDP)
print id_n
print id_p
.endc
.end
