* asyield Monte Carlo butterfly judge: ${title}
* corner ${corner} (kit section ${section}), ${temp} C, VDD ${vdd} V, ${samples} samples, seed ${seed}
* Mismatch: per sample, every device's delvto = its base at this corner + the kit's *_mm
* delvto term (sw_mm_vth0 * mismatch_factor * N(0,1) / sqrt(l*w*mult)), drawn in Python.
* Every copy below sits on the one swept input `in`, so one DC sweep per sample gives every curve.
${lib}
${includes}
${options}
.temp ${temp}
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0
VIN in 0 0
${instances}
.control
set numdgt=12
set wr_singlescale
set appendwrite
* read back each device's base delvto at this corner and its w, l (m) as ngspice holds them
${readback}
* the samples: alter every delvto, sweep the common input, append every output
${body}
* the last sample's values as ngspice holds them (checked against what was asked for)
${lastcheck}
.endc
.end
