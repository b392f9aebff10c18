# Figures not yet met

The one list of what the library does not meet yet. CI prints it on every run; no release is cut
while it holds a row. Nothing outside this list may be skipped.

| figure | goal | measured | why |
|---|---|---|---|
| leakage at ss_n40C | leakage_power per state resolved by simulation | -7e-5 to 4.6e-4 pW per state for the six cells at 0.475 V (4e-5 to 4e-4 at 0.50 V), below the 1e-3 pW (2e-15 A) that the simulation resolves: the DC operating point of a stack at ss -40 C converges only at gmin 1e-16 S (at 1e-18 ngspice's gmin and source stepping fail for states of nand3_1 and aoi21_1 and it returns its last iterate, which read -2.9 nW), and gmin's own current is of that order (leakage rises 1.1e-16 A with each input held high) | needs a leakage bench with a resolution below 1e-16 A (e.g. a converged 1e-16 solution as the start of a 1e-18 one); the Liberty carries the raw values, the datasheets show them as a bound |
| block timing cells | repair_design and CTS run in the routed block | skipped (no buffer, clock buffer, tie cell or flip-flop in the library) | those cells do not exist yet |
| cell width | the fewest sites (kit: inv_1 3, nand2_1 3, nor2_1 3, nand3_1 4, nor3_1 4, a21oi_1 4) | at floor widths one site more than the kit for every multi-input cell (inv_1 3, nand2_1 4, nor2_1 4, nand3_1 5, nor3_1 5, aoi21_1 5); the sized cells are wider (reports/<cell>/sizing.toml, the datasheets) | columns sit on the li1 tracks with the output strap on the track right of the last column, and the lvtn inset from both side edges costs the first and last column their half-pitch |
| CI time | `.ci/run` under 30 minutes on 2 cores with the six cells (issue 5's goal; the 60-minute limit is met) | the clean-clone `.ci/run` of e4aa114 (env -i, empty HOME, taskset -c 0,1, beside a sizing run on the other 6 cores for its first 27 minutes): 44 min 10 s of tests (867 passed, 4 skipped), 44 min 26 s in all; the project's landing CI of ab60f4f: 2581 s of tests, 2622 s in all; issue 5's runs: 28 min 17 s and 32 min 30 s on 2 cores | the re-sized cells are wider and slower at 0.475 V: the planner's widest refusals (test_20, 245 s), nand2_1's and inv_1's minimality evaluations (171 s, 105 s), the library gate's reference sessions at 7 corners (155 s) and nand3_1's LVS and benches |
| supply sweep at 0.425 V | every point of the 0.30-0.70 V sweep sized to the yield (or shown to have no size) by the library's search | 16 of 17 points ended by the search (reports/supply/sweep.md); at 0.425 V the references' search was stopped by hand after 53 evaluations with the yield not met (best SNM mean/sd 2.75 at its screen corner sf_125C, nand3_1 408/42, nor3_1 42/208 steps, 2/300 failing) | proposing its next growth round took the layout planner (asyield.layout.plan, pure Python) over 50 minutes at those widths; the points either side: 0.45 V has no size (the delay limit), so 0.425 V with its still higher nfet-to-pfet ratio is expected to have none, but that is not shown |
| aoi21_1 at the supply | aoi21_1 re-sized at 0.475 V by the bound estimator against the references sized there (issue 6) | not re-sized: `make size CELLS=aoi21_1` at 0.475 V ends "no passing design: ... the FO4 stopped falling" after 41 evaluations (98 min on 6 cores), its fastest yield-met candidate 168/126/63/162 steps (n_a/n_b/p_a/p_b) at FO4 68.7 us against the limit of 66.3 us; yet `size.evaluate` of 147/126/63/162, found by hand after it, PASSES at all 7 corners (binding sf_125C / tied / V_IH: P(fail) <= 0.060 %, 0/5000 after the tail check's rerun; FO4 63.2 us at ss_n40C). The committed aoi21_1 is still its 0.50 V size from the point estimate (86/49/51/102), whose gate at 0.475 V fails (bound 20.7 % at sf_125C, A2 with A1=1 B1=0); its gate tests are skipped (tests/test_52, tests/test_60) | the search never shrinks a group before a candidate passes: in the delay phase it only grows, and growing n_a is what slowed aoi21_1 (at 0.50 V, where 126/126/63/162 passed, its shrink took n_a to 94); it needs shrinking moves in the delay phase (or a bisection down from the fastest yield-met point), then a re-size, views and CI |
