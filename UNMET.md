# Figures not yet met

The one list of what the library does not meet yet. CI prints it on every run; no release is cut
while it holds a row. Nothing outside this list may be skipped.

| figure | goal | measured | why |
|---|---|---|---|
| supply | fixed by our own minimum-energy sweep of an 11-stage FO4 inverter chain | provisional 0.50 V (spec/library.toml) | the chain bench and the energy sweep are not built yet |
| butterfly references | each cell's output levels against V_IL of the library's NOR3 and V_IH of its NAND3 | the judge is built (asyield/montecarlo.py) but cannot run on the library: the committed inv_1 sizing report and mc.md are still from the old judge (inv_1 against a copy of itself, worst sf_125C: SNM mean/sd 3.90, 0/1000 fail; six corners) | nand3_1 and nor3_1 do not exist yet |
| leakage at ss_n40C | leakage_power per state resolved by simulation | below 1e-4 pW, under what ngspice resolves here (the kit inv_1 gives a negative supply current there) | needs a leakage bench with a resolution below 1e-16 A; the Liberty carries the raw values |
| block timing cells | repair_design and CTS run in the routed block | skipped (no buffer, clock buffer, tie cell or flip-flop in the library) | those cells do not exist yet |
