"""asyield: constant-yield sub-threshold standard cells for sky130A.

The flow, one module per step: topology -> layout -> drc/extract/lvs -> simulate/montecarlo
-> size -> characterise -> views -> block.
"""
