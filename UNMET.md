# Figures not yet met

The one list of what the library does not meet yet. CI prints it on every run; no release is cut
while it holds a row. Nothing outside this list may be skipped.

| figure | goal | measured | why |
|---|---|---|---|
| supply | fixed by our own minimum-energy sweep of an 11-stage FO4 inverter chain | provisional 0.50 V (spec/library.toml) | the sweep needs the chain bench and the energy model; not built yet |
| butterfly references | each cell's output levels against V_IL of the library's NOR3 and V_IH of its NAND3 | inv_1 judged against itself | NAND3 and NOR3 do not exist yet |
