# Test case: network_swapped (tests/test_10_inputs.py)
# aoi21_1: 2-input AND into 2-input NOR (the kit's a21oi_1), drive 1.
schema = "asyield.topology/2"
cell = "aoi21_1"
template = "static_cmos"
function = "Y = !((A1&A2)|B1)"
description = "2-input AND into first input of 2-input NOR, drive strength 1 (the kit's a21oi_1)."
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
pulldown = "(B1 & A2) | A1"    # series '&', parallel '|', from Y towards VGND; the pull-up is the dual

[[group]]
name = "n_a"
network = "pulldown"
inputs = ["A1", "A2"]          # the nfet stack
width_steps = 42
floor_steps = 42

[[group]]
name = "n_b"
network = "pulldown"
inputs = ["B1"]
width_steps = 42
floor_steps = 42

[[group]]
name = "p_a"
network = "pullup"
inputs = ["A1", "A2"]          # the parallel pfets
width_steps = 42
floor_steps = 42

[[group]]
name = "p_b"
network = "pullup"
inputs = ["B1"]                # in series with the pair
width_steps = 42
floor_steps = 42
