# Figures not yet met

The one list of what the library does not meet yet. CI prints it on every run; no release is cut
while it holds a row. Nothing outside this list may be skipped.

| figure | goal | measured | why |
|---|---|---|---|
| supply | fixed by our own minimum-energy sweep of an 11-stage FO4 inverter chain | provisional 0.50 V (spec/library.toml) | the chain bench is built (asyield/chain.py, reports/supply/chain_check.md); the sweep and the choice are not (issue 6) |
| leakage at ss_n40C | leakage_power per state resolved by simulation | 4e-5 to 4e-4 pW per state for the six cells, below the 1e-3 pW (2e-15 A) that the simulation resolves: the DC operating point of a stack at ss -40 C converges only at gmin 1e-16 S (at 1e-18 ngspice's gmin and source stepping fail for states of nand3_1 and aoi21_1 and it returns its last iterate, which read -2.9 nW), and gmin's own current is of that order (leakage rises 1.1e-16 A with each input held high) | needs a leakage bench with a resolution below 1e-16 A (e.g. a converged 1e-16 solution as the start of a 1e-18 one); the Liberty carries the raw values, the datasheets show them as a bound |
| yield per gate with confidence | P(fail) <= 0.13 % per gate at 95 % confidence (spec [yield] target) | the gate still uses the point estimate (SNM mean/sd >= 3 over 300 samples, every cell passes); the bound estimator (asyield.estimate, reports/estimator.md) gives 0.18 % (nor2_1) to 1.65 % (aoi21_1) from the same samples at sf_125C, 0.50 V, and 10,000-sample counts there are 0.130 % inv_1, 0.170 % nand2_1, 0.170 % nor2_1 | the cells were sized against the point estimate; switching the gate (spec [yield] estimator = "bound") needs every cell re-sized (issue 6) |
| block timing cells | repair_design and CTS run in the routed block | skipped (no buffer, clock buffer, tie cell or flip-flop in the library) | those cells do not exist yet |
| cell width | the fewest sites (kit: inv_1 3, nand2_1 3, nor2_1 3, nand3_1 4, nor3_1 4, a21oi_1 4) | at floor widths one site more than the kit for every multi-input cell (inv_1 3, nand2_1 4, nor2_1 4, nand3_1 5, nor3_1 5, aoi21_1 5); the sized cells are wider (reports/<cell>/sizing.toml, the datasheets) | columns sit on the li1 tracks with the output strap on the track right of the last column, and the lvtn inset from both side edges costs the first and last column their half-pitch |
| CI time | `.ci/run` under 30 minutes on 2 cores with the six cells (issue 5's goal; the 60-minute limit is met) | two clean-clone runs on 2 cores of this 8-core VM (`taskset -c 0,1`, empty HOME, 807 tests): 28 min 17 s (head 3422eda) and 32 min 30 s (head 608bf1a, the same tests); 1 h 52 min before this issue's CI work (head 16cd34f) | the slowest files: tests/test_52 (the library's Monte Carlo gate, about 4.5 min), tests/test_20 (the planner's widest and refused sizes, about 4.3 min, one refusal exhausting its search for 3 min), tests/test_75 (the datasheet benches, about 3.5 min), tests/test_71 (about 3 min) |
