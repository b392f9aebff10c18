* asyield FO4 delay: ${cell} driving 4 copies of itself, at ${corner} (kit section ${section}), ${temp} C, VDD ${vdd} V
* An ideal ${edge_ns} ns edge drives a shaping copy (in -> b) loaded by the driver and 3 more copies;
* the driver (b -> a) drives the device under test and 3 more copies; the DUT (a -> y) drives 4
* copies (their gates are its load). Two FO4 stages ahead of the DUT give it an FO4 input slew.
* Delays 50 %-50 % from the DUT input (a) to its output (y); VIN rising makes a rise and y fall.
* Wires: a lumped capacitor on each driven net (b, a, y) when a bench asks for one (asyield.chain).
* Two transients in one session: a coarse one in a ${coarse_ns} ns window finds the delay scale d
* (tpLH + tpHL); the fine one uses a window of ${k_window} d per edge and a max step of d / ${k_step}.
${lib}
.include "${netlist}"
${options}
.temp ${temp}
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0
VIN in 0 PWL(0 0 ${t1} 0 ${t1e} ${vdd} ${t2} ${vdd} ${t2e} 0)
XSH ${p_sh} ${subckt}
XT1 ${p_t1} ${subckt}
XT2 ${p_t2} ${subckt}
XT3 ${p_t3} ${subckt}
XDRV ${p_drv} ${subckt}
XS1 ${p_s1} ${subckt}
XS2 ${p_s2} ${subckt}
XS3 ${p_s3} ${subckt}
XDUT ${p_dut} ${subckt}
XL1 ${p_l1} ${subckt}
XL2 ${p_l2} ${subckt}
XL3 ${p_l3} ${subckt}
XL4 ${p_l4} ${subckt}
${wires}
.control
set numdgt=12
tran ${tstep} ${tstop} 0 ${tmax}
meas tran coarse_lh trig v(a) val=${half} fall=1 targ v(y) val=${half} rise=1
meas tran coarse_hl trig v(a) val=${half} rise=1 targ v(y) val=${half} fall=1
let d = coarse_lh + coarse_hl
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
let fine_step = d / ${k_step}
let fine_t2 = ${t1} + w
let fine_stop = ${t1} + 2 * w
let fine_hi = ${t1} + 0.99 * w
let fine_lo = ${t1} + 1.99 * w
print fine_step fine_t2 fine_stop
set tm = "$$&fine_step"
set t2 = "$$&fine_t2"
set ts = "$$&fine_stop"
set th = "$$&fine_hi"
set tl = "$$&fine_lo"
tran $$tm $$ts 0 $$tm
meas tran tplh trig v(a) val=${half} fall=1 targ v(y) val=${half} rise=1
meas tran tphl trig v(a) val=${half} rise=1 targ v(y) val=${half} fall=1
meas tran slew_a_fall trig v(a) val=${v90} fall=1 targ v(a) val=${v10} fall=1
meas tran slew_a_rise trig v(a) val=${v10} rise=1 targ v(a) val=${v90} rise=1
meas tran slew_y_rise trig v(y) val=${v10} rise=1 targ v(y) val=${v90} rise=1
meas tran slew_y_fall trig v(y) val=${v90} fall=1 targ v(y) val=${v10} fall=1
meas tran y_w1 find v(y) at=$$th
meas tran y_w2 find v(y) at=$$tl
.endc
.end
