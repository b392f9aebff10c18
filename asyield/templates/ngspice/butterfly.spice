* asyield Monte Carlo butterfly: ${cell} judged against a second copy of itself
* corner ${corner} (kit section ${section}), ${temp} C, VDD ${vdd} V, ${samples} samples, seed ${seed}
* Mismatch: per sample, every device's delvto = its base at this corner + the kit's *_mm
* delvto term (sw_mm_vth0 * mismatch_factor * N(0,1) / sqrt(l*w*mult)), drawn in Python.
${lib}
.include "${netlist}"
${options}
.temp ${temp}
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0
VIN in 0 0
X1 ${ports1} ${subckt}
X2 ${ports2} ${subckt}
.control
set numdgt=12
set wr_singlescale
set appendwrite
* read back each device's base delvto at this corner and its w, l (m) as ngspice holds them
${readback}
* the samples: alter every delvto, sweep both copies' common input, append both outputs
${body}
* the last sample's values as ngspice holds them (checked against what was asked for)
${lastcheck}
.endc
.end
