* asyield check of the alter method: ${copies} butterfly pairs of ${cell} in one deck with the
* kit's ${section} section (each instance draws its own delvto offset while parsing), seed ${seed}
${lib}
.include "${netlist}"
${options}
.options seed=${seed}
.temp ${temp}
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0
VIN in 0 0
${instances}
.control
set numdgt=12
set wr_singlescale
${readback}
dc VIN ${vlo} ${vhi} ${vstep}
wrdata ${datafile} ${outputs}
.endc
.end
