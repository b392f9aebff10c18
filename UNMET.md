# Figures not yet met

The one list of what the library does not meet yet. CI prints it on every run; no release is cut
while it holds a row. Nothing outside this list may be skipped.

| figure | goal | measured | why |
|---|---|---|---|
| leakage at ss_n40C | leakage_power per state resolved by simulation | -7e-5 to 4.6e-4 pW per state for the six cells at 0.475 V (4e-5 to 4e-4 at 0.50 V), below the 1e-3 pW (2e-15 A) that the simulation resolves: the DC operating point of a stack at ss -40 C converges only at gmin 1e-16 S (at 1e-18 ngspice's gmin and source stepping fail for states of nand3_1 and aoi21_1 and it returns its last iterate, which read -2.9 nW), and gmin's own current is of that order (leakage rises 1.1e-16 A with each input held high) | needs a leakage bench with a resolution below 1e-16 A (e.g. a converged 1e-16 solution as the start of a 1e-18 one); the Liberty carries the raw values, the datasheets show them as a bound |
| block timing cells | repair_design and CTS run in the routed block | skipped (no buffer, clock buffer, tie cell or flip-flop in the library) | those cells do not exist yet |
| cell width | the fewest sites (kit: inv_1 3, nand2_1 3, nor2_1 3, nand3_1 4, nor3_1 4, a21oi_1 4) | at floor widths one site more than the kit for every multi-input cell (inv_1 3, nand2_1 4, nor2_1 4, nand3_1 5, nor3_1 5, aoi21_1 5); the sized cells are wider (reports/<cell>/sizing.toml, the datasheets) | columns sit on the li1 tracks with the output strap on the track right of the last column, and the lvtn inset from both side edges costs the first and last column their half-pitch |
| CI time | `.ci/run` under 30 minutes on 2 cores with the six cells (issue 5's goal; the 60-minute limit is met) | not measured for the issue-6 head: the two clean-clone runs of head bd6d29a started at 20:42 (6 cores, taskset -c 2-7; 2 cores, taskset -c 0,1) shared their cores with other runs and the 6-core one took 3340 s of tests (55 min 40 s; 13 failed, all since fixed or held by a row here, 834 passed, 5 skipped); issue 5's runs: 28 min 17 s and 32 min 30 s on 2 cores | the re-sized cells are wider and slower at 0.475 V (the ss_n40C benches and the minimality evaluations of nand3_1 at 264/51 run longer), and the bound estimator's gates add the references' and cells' reruns where a tail check fails |
| supply sweep at 0.425 V | every point of the 0.30-0.70 V sweep sized to the yield (or shown to have no size) by the library's search | 16 of 17 points ended by the search (reports/supply/sweep.md); at 0.425 V the references' search was stopped by hand after 53 evaluations with the yield not met (best SNM mean/sd 2.75 at its screen corner sf_125C, nand3_1 408/42, nor3_1 42/208 steps, 2/300 failing) | proposing its next growth round took the layout planner (asyield.layout.plan, pure Python) over 50 minutes at those widths; the points either side: 0.45 V has no size (the delay limit), so 0.425 V with its still higher nfet-to-pfet ratio is expected to have none, but that is not shown |
| aoi21_1 at the supply | aoi21_1 re-sized at 0.475 V by the bound estimator against the references sized there (issue 6) | not re-sized: the committed aoi21_1 is its 0.50 V size from the point estimate (reports/aoi21_1/sizing.toml, n_a/n_b/p_a/p_b 86/49/51/102), whose gate at 0.475 V fails (bound 20.7 % at sf_125C, input A2 with A1=1 B1=0; reports/estimator.md); its search at 0.475 V ran 25 evaluations in 70 min without a passing design (yield met at 168/126/51/102 with FO4 89.7 us against the limit of 66.3 us; the candidates that widen the pfets lose the yield) and was stopped; its gate tests are skipped (tests/test_52, tests/test_60) | the search ran out of the session; whether a size meets both the yield and the delay limit at 0.475 V is not known |
