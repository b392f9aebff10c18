# inv_1: static CMOS inverter, drive 1.
schema = "asyield.topology/1"
cell = "inv_1"
template = "inverter"
function = "Y = !A"
description = "Inverter, drive strength 1."
inputs = ["A"]
outputs = ["Y"]

[[group]]
name = "n"
device = "nfet"
width_steps = 42
floor_steps = 42               # bin floor of nfet_01v8_lvt (0.42 um) binds, above difftap.2 (0.36 um)
devices = [{ name = "MN", d = "Z", g = "A", s = "VGND", b = "VNB" }]

[[group]]
name = "p"
device = "pfet"
width_steps = 42
floor_steps = 42               # bin floor of pfet_01v8 (0.42 um)
devices = [{ name = "MP", d = "Y", g = "A", s = "VPWR", b = "VPB" }]
