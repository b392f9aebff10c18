* asyield function check: ${cell} at ${corner} (kit section ${section}), ${temp} C, VDD ${vdd} V
* every input vector for ${period_ns} ns (edges ${edge_ns} ns), the first vector again at the end;
* each output loaded with ${load_ff} fF, sampled at the end of each vector
${lib}
.include "${netlist}"
${options}
.temp ${temp}
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0
${sources}
X1 ${ports} ${subckt}
${loads}
.control
set numdgt=12
tran ${tstep} ${tstop} 0 ${tmax}
${meas}
.endc
.end
