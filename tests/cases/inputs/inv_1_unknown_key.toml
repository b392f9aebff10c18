# Test case: unknown_key (tests/test_10_inputs.py)
# inv_1: static CMOS inverter, drive 1.
schema = "asyield.topology/2"
cell = "inv_1"
template = "static_cmos"
function = "Y = !A"
description = "Inverter, drive strength 1."
inputs = ["A"]
outputs = ["Y"]
colour = "blue"
pulldown = "A"                 # series '&', parallel '|', from Y towards VGND; the pull-up is the dual

[[group]]
name = "n"
network = "pulldown"
inputs = ["A"]
width_steps = 42
floor_steps = 42               # bin floor of nfet_01v8_lvt (0.42 um) binds, above difftap.2b (0.36 um)

[[group]]
name = "p"
network = "pullup"
inputs = ["A"]
width_steps = 42
floor_steps = 42               # bin floor of pfet_01v8 (0.42 um)
