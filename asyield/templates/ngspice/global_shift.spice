* asyield global-variation shifts: every device geometry of the run at |Vgs| = |Vds| = each bias,
* kit section ${section}, ${temp} C (source and bulk at their rail). Prints each device's delvto and
* drain current; in the centre section also the currents with delvto set to each other section's.
${lib}
${options}
.temp ${temp}
${instances}
.control
set numdgt=12
* each device's delvto as the section sets it (read before any analysis)
${readback}
op
${currents}
* the centre section with every delvto set to another section's (empty in the other sections)
${shifted}
.endc
.end
