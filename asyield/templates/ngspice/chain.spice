* asyield chain bench (asyield.chain): ${stages} counted stages of ${subckt}, each driving the next
* stage and ${dummies} dummy copies; ${shaping} shaping stages in front, loaded the same way; the last
* stage drives ${fanout} copies like the others. ${corner} (kit section ${section}), ${temp} C, VDD ${vdd} V.
* Widths ${widths}. Every instance is the Magic-extracted cell with parasitics (${netlist}).
* Wires: ${wire_note}
* Supplies: VS<k> feeds counted stage k alone (its current is that stage's); VX feeds the shaping
* stages and every dummy, and is not counted.
* One session: the operating points of both static states (the leakage: chain input high, then
* low), then two transients: a coarse one in a ${coarse_ns} ns window per edge finds the chain's
* delay (both edges); the fine one uses a window of ${k_window} x the longer of them per edge and a
* max step of the mean stage delay / ${k_step}, and writes the waveforms for asyield.chain to measure.
${lib}
.include "${netlist}"
${options}
.temp ${temp}
${supplies}
VIN in 0 PWL(0 0 ${t1} 0 ${t1e} ${vdd} ${t2} ${vdd} ${t2e} 0)
${instances}
${wires}
.control
set numdgt=12
* the static states' supply currents: operating points with the chain input held high, then low
alter @VIN[pwl] = [ 0 ${vdd} 1 ${vdd} ]
op
${let_high}
print ${print_high}
alter @VIN[pwl] = [ 0 0 1 0 ]
op
${let_low}
print ${print_low}
alter @VIN[pwl] = [ 0 0 ${t1} 0 ${t1e} ${vdd} ${t2} ${vdd} ${t2e} 0 ]
tran ${tstep} ${tstop} 0 ${tmax}
meas tran coarse_r trig v(${first}) val=${half} rise=1 targ v(${last}) val=${half} ${last_r}=1
meas tran coarse_f trig v(${first}) val=${half} fall=1 targ v(${last}) val=${half} ${last_f}=1
let d = coarse_r
if coarse_f > coarse_r
  let d = coarse_f
end
let w = ${k_window} * d
* PWL pairs (time, value): 0 0, t1 0, t1+edge vdd, t1+w vdd, t1+edge+w 0
let p = vector(10)
let p[1] = 0
let p[2] = ${t1}
let p[3] = 0
let p[4] = ${t1e}
let p[5] = ${vdd}
let p[6] = ${t1} + w
let p[7] = ${vdd}
let p[8] = ${t1e} + w
let p[9] = 0
alter @VIN[pwl] = p
let fine_step = (coarse_r + coarse_f) / (2 * ${stages} * ${k_step})
let fine_t2 = ${t1} + w
let fine_stop = ${t1} + 2 * w
print coarse_r coarse_f fine_step fine_t2 fine_stop
set tm = "$$&fine_step"
set ts = "$$&fine_stop"
tran $$tm $$ts 0 $$tm
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ${wave} ${vectors}
.endc
.end
