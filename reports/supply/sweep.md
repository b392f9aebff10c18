# The supply: constant-yield minimum-energy sweep of the 11-stage FO4 inverter chain

Written by `make supply` (asyield.supply, asyield.supply_report); the same figures as data in `sweep.toml`, which the tests read. The plot is `build/supply/sweep.png` (rebuilt by the target).

- The chain: inv_1 x 11 FO4 stages, two shaping stages, the last stage loaded like the others, every instance the Magic-extracted cell with parasitics, met1 wires between stages from a capacitance-only extraction (asyield.chain; reports/supply/chain_check.md checks it by two other routes). tt, 25 C. E_op(alpha) = alpha E_dyn + P_leak T_chain (thesis eq. 4.1); fJ, ns, pW.
- Minimum: inv_1 at its floors (0.42/0.42 um, the model's smallest bin) at every supply.
- Constant yield: at each supply, nand3_1 and nor3_1 sized together by the references' rule, then inv_1 sized against them, by the library's own search (asyield.size): every gating corner of tech/sky130A/corners.toml, 300 samples per corner, seed 1, estimator "bound" (P(fail) <= 0.13 % at 95 % confidence, asyield.estimate), and the delay limit of that supply: 1.5 x the FO4 of inv_1 at its floors at ss_n40C, per series device.
- Run: 17 supplies, 134 min on 8 CPU(s) (vm); the points side by side, each its own process.

| VDD (V) | floor FO4 / limit (us) | nand3_1 n/p | nor3_1 n/p | inv_1 n/p | minimum: T (ns) | E_dyn | P_leak | E_op(0.1) | E_op(0.5) | E_op(1) | constant yield: T (ns) | E_dyn | P_leak | E_op(0.1) | E_op(0.5) | E_op(1) | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.300 | 2297.6 / 3446.5 | - | - | - | 40805.9 | 2.742 | 3.985 | 0.4368 | 1.5337 | 2.9048 | - | - | - | - | - | - | references: no size: the delay limit (the yield met where judged, the FO4 over the limit and not falling) |
| 0.325 | 1116.6 / 1674.9 | - | - | - | 25325.4 | 3.229 | 4.459 | 0.4358 | 1.7273 | 3.3418 | - | - | - | - | - | - | references: no size: the SNM margin stopped improving |
| 0.350 | 544.8 / 817.2 | - | - | - | 15858.2 | 3.758 | 4.959 | 0.4544 | 1.9575 | 3.8364 | - | - | - | - | - | - | references: no size: the SNM margin stopped improving |
| 0.375 | 268.5 / 402.7 | - | - | - | 10061.0 | 4.330 | 5.484 | 0.4881 | 2.2199 | 4.3847 | - | - | - | - | - | - | references: no size: the SNM margin stopped improving |
| 0.400 | 134.5 / 201.8 | - | - | - | 6489.0 | 4.945 | 6.037 | 0.5337 | 2.5116 | 4.9840 | - | - | - | - | - | - | references: no size: the SNM margin stopped improving |
| 0.425 | 69.1 / 103.6 | - | - | - | 4262.2 | 5.604 | 6.617 | 0.5886 | 2.8304 | 5.6326 | - | - | - | - | - | - | references: no size: no passing size within the evaluation limit |
| 0.450 | 37.8 / 56.6 | - | - | - | 2850.9 | 6.309 | 7.225 | 0.6515 | 3.1752 | 6.3298 | - | - | - | - | - | - | references: no size: the delay limit (the yield met where judged, the FO4 over the limit and not falling) |
| 0.475 | 22.1 / 33.2 | 264/51 | 42/42 | 51/42 | 1938.6 | 7.060 | 7.863 | 0.7213 | 3.5453 | 7.0754 | 1937.2 | 7.621 | 7.980 | 0.7776 | 3.8261 | 7.6368 |  |
| 0.500 | 13.4 / 20.1 | 144/42 | 42/49 | 43/42 | 1336.4 | 7.859 | 8.531 | 0.7973 | 3.9407 | 7.8699 | 1336.1 | 7.928 | 8.546 | 0.8042 | 3.9755 | 7.9395 |  |
| 0.525 | 8.3 / 12.5 | 100/42 | 42/44 | 42/42 | 930.7 | 8.706 | 9.231 | 0.8792 | 4.3614 | 8.7142 | 930.7 | 8.706 | 9.231 | 0.8792 | 4.3614 | 8.7142 |  |
| 0.550 | 5.3 / 7.9 | 84/42 | 42/44 | 42/42 | 652.5 | 9.603 | 9.963 | 0.9668 | 4.8079 | 9.6093 | 652.5 | 9.603 | 9.963 | 0.9668 | 4.8079 | 9.6093 |  |
| 0.575 | 3.4 / 5.0 | 50/42 | 42/45 | 42/42 | 459.2 | 10.551 | 10.728 | 1.0601 | 5.2806 | 10.5562 | 459.2 | 10.551 | 10.728 | 1.0601 | 5.2806 | 10.5562 |  |
| 0.600 | 2.2 / 3.2 | 43/42 | 42/46 | 42/42 | 323.8 | 11.552 | 11.528 | 1.1590 | 5.7800 | 11.5562 | 323.8 | 11.552 | 11.528 | 1.1590 | 5.7800 | 11.5562 |  |
| 0.625 | 1.4 / 2.1 | 42/42 | 42/48 | 42/42 | 228.5 | 12.607 | 12.364 | 1.2636 | 6.3065 | 12.6102 | 228.5 | 12.607 | 12.364 | 1.2636 | 6.3065 | 12.6102 |  |
| 0.650 | 0.9 / 1.4 | 42/42 | 42/49 | 42/42 | 161.6 | 13.717 | 13.236 | 1.3738 | 6.8607 | 13.7192 | 161.6 | 13.717 | 13.236 | 1.3738 | 6.8607 | 13.7192 |  |
| 0.675 | 0.6 / 0.9 | 42/42 | 42/51 | 42/42 | 114.8 | 14.882 | 14.147 | 1.4898 | 7.4427 | 14.8839 | 114.8 | 14.882 | 14.147 | 1.4898 | 7.4427 | 14.8839 |  |
| 0.700 | 0.4 / 0.6 | 42/42 | 42/53 | 42/42 | 82.2 | 16.103 | 15.096 | 1.6116 | 8.0529 | 16.1045 | 82.2 | 16.103 | 15.096 | 1.6116 | 8.0529 | 16.1045 |  |

## V_opt

| alpha | minimum devices: V_opt (V), E_op (fJ) | constant yield: V_opt (V), E_op (fJ) |
|---|---|---|
| 0.1 | 0.325, 0.4358 | 0.475, 0.7776 |
| 0.5 | 0.300 (the end of the sweep), 1.5337 | 0.475, 3.8261 |
| 1 | 0.300 (the end of the sweep), 2.9048 | 0.475, 7.6368 |

## The choice

The supply is V_opt of the constant-yield chain at alpha = 0.5: **0.475 V** (spec/library.toml [supply] vdd). inv_1 there: n/p 51/42; the references: nand3_1 264/51, nor3_1 42/42.

Why alpha = 0.5. The thesis (3.1, Table 3.1) bounds the activity a library must serve by a 90 nm processor core's node statistics: 98 % of its nodes switch with alpha below 0.5. V_opt falls as alpha rises (dynamic energy weighs more against leakage), so the bound gives the lowest supply the library should serve; the thesis then sets its minimum V_DD 30 mV below that V_opt as a design margin. We take the same bound, alpha = 0.5, and no margin in V: the library is sized to the yield at every gating corner with a 95 % confidence bound, which is its margin, and the table shows below which supply no size passes at all.

Where each sized point binds (corner / input condition / side: the bound on P(fail)), and what it took:

- 0.475 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.052 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.101 %; 37 + 11 evaluations, 70 min
- 0.500 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.129 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.122 %; 41 + 15 evaluations, 41 min
- 0.525 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.075 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.021 %; 36 + 1 evaluations, 36 min
- 0.550 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.056 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.013 %; 27 + 1 evaluations, 21 min
- 0.575 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.116 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.035 %; 29 + 1 evaluations, 21 min
- 0.600 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.064 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.020 %; 31 + 1 evaluations, 25 min
- 0.625 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.000 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.000 %; 15 + 1 evaluations, 13 min
- 0.650 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.000 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.000 %; 14 + 1 evaluations, 15 min
- 0.675 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.000 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.000 %; 13 + 1 evaluations, 15 min
- 0.700 V: references bind at sf_125C / tied / pair (nor3_1): P(fail) <= 0.000 %; inv_1 binds at sf_125C / tied / high (nand3_1): P(fail) <= 0.000 %; 22 + 1 evaluations, 18 min

## Where no size passes

- 0.300 V: the references (nand3_1/nor3_1): sizing the reference pair at 0.300 V: no passing design: the yield is met but the FO4 stopped falling (15110500 -> 15110490 -> 15110480 -> 15110480 ns over the last 3 growth rounds, less than 5%) at {'nand3_1.n': 168, 'nand3_1.p': 42, 'nor3_1.n': 84, 'nor3_1.p': 65}: nand3_1 at ff_125C (kit section ff, 125 C), 0.30 V, the reference pair nand3_1 (tied) against mirrored nor3_1 (tied): normal bound (noncentral t, n=300): P(fail) <= 0.009% at 95% confidence, within the target 0.13%: the sum over 2 lobe(s), each bounded at 97.50% (largest: pair-, mean/sd 4.084, its lower bound 3.737, P <= 0.009%); tail check passed on 1 lobe(s) (closest: pair-, QQ line of the lowest 15 puts the 0.13% quantile +0.35 sd from the normal fit <= 0.57); not tail-checked (mean/sd >= 6): pair+ (25.5); SNM mean 20.1 mV, sd 4.9 mV, mean/sd 4.08; 0/300 samples fail (within the limit of 0, 0 % of samples); nand3_1: FO4 at ss_n40C 0.30 V: tpLH 12316710.00 ns, tpHL 15110480.00 ns; worst 15110480.00 ns > limit 1.03394e+07 ns; nor3_1: FO4 at ss_n40C 0.30 V: tpLH 4516504.00 ns, tpHL 4418027.00 ns; worst 4516504.00 ns <= limit 1.03394e+07 ns
- 0.325 V: the references (nand3_1/nor3_1): sizing the reference pair at 0.325 V: no passing design: the binding SNM margin (mean - 3 sd) stopped improving (-inf -> -inf -> -inf -> -inf mV over the last 3 growth rounds, less than 0.05 sd = 0.00 mV) at {'nand3_1.n': 168, 'nand3_1.p': 42, 'nor3_1.n': 42, 'nor3_1.p': 42}: nand3_1 at sf_125C (kit section fs, 125 C), 0.33 V, the reference pair nand3_1 (tied) against mirrored nor3_1 (tied): count bound (Clopper-Pearson): 300/300 failing puts P(fail) >= 99.006% at 95% confidence, over the target 0.13% (no rerun: more samples cannot pass it); pair+: tail check FAILED: the QQ line of the lowest 15 of 300 samples puts the 0.13% quantile +5.29 sd from the normal fit (> 0.57, exceeded by 5% of normal samples of this size); SNM mean 0.0 mV, sd 0.0 mV, mean/sd -inf; 300/300 samples fail; FO4 not measured (the yield gate fails)
- 0.350 V: the references (nand3_1/nor3_1): sizing the reference pair at 0.350 V: no passing design: the binding SNM margin (mean - 3 sd) stopped improving (-11.98 -> -12.99 -> -13.23 -> -13.50 mV over the last 3 growth rounds, less than 0.05 sd = 0.34 mV) at {'nand3_1.n': 102, 'nand3_1.p': 65, 'nor3_1.n': 168, 'nor3_1.p': 42}: nand3_1 at sf_n40C (kit section fs, -40 C), 0.35 V, the reference pair nand3_1 (tied) against mirrored nor3_1 (tied): normal bound (noncentral t, n=300): P(fail) <= 19.035% at 95% confidence, over the target 0.13%: the sum over 2 lobe(s), each bounded at 97.50% (largest: pair-, mean/sd 1.017, its lower bound 0.877, P <= 19.035%); tail check passed on 1 lobe(s) (closest: pair-, QQ line of the lowest 15 puts the 0.13% quantile +0.21 sd from the normal fit <= 0.57); not tail-checked (mean/sd >= 6): pair+ (11.6); SNM mean 6.9 mV, sd 6.8 mV, mean/sd 1.02; 50/300 samples fail (over the limit of 0, 0 % of samples); FO4 not measured (the yield gate fails)
- 0.375 V: the references (nand3_1/nor3_1): sizing the reference pair at 0.375 V: no passing design: the binding SNM margin (mean - 3 sd) stopped improving (-11.65 -> -57.48 -> -141.22 -> -54.73 mV over the last 3 growth rounds, less than 0.05 sd = 0.84 mV) at {'nand3_1.n': 84, 'nand3_1.p': 65, 'nor3_1.n': 153, 'nor3_1.p': 165}: nand3_1 at sf_125C (kit section fs, 125 C), 0.38 V, the reference pair nand3_1 (tied) against mirrored nor3_1 (tied): count bound (Clopper-Pearson): 300/300 failing puts P(fail) >= 99.006% at 95% confidence, over the target 0.13% (no rerun: more samples cannot pass it); pair-: tail check FAILED: the QQ line of the lowest 15 of 300 samples puts the 0.13% quantile +1.35 sd from the normal fit (> 0.57, exceeded by 5% of normal samples of this size); not tail-checked (mean/sd >= 6): pair+ (22.9); SNM mean -4.4 mV, sd 16.8 mV, mean/sd -0.26; 300/300 samples fail; FO4 not measured (the yield gate fails)
- 0.400 V: the references (nand3_1/nor3_1): sizing the reference pair at 0.400 V: no passing design: the binding SNM margin (mean - 3 sd) stopped improving (-14.29 -> -76.23 -> -56.19 -> -45.94 mV over the last 3 growth rounds, less than 0.05 sd = 0.72 mV) at {'nand3_1.n': 42, 'nand3_1.p': 65, 'nor3_1.n': 84, 'nor3_1.p': 106}: nand3_1 at sf_125C (kit section fs, 125 C), 0.40 V, the reference pair nand3_1 (tied) against mirrored nor3_1 (tied): count bound (Clopper-Pearson): 300/300 failing puts P(fail) >= 99.006% at 95% confidence, over the target 0.13% (no rerun: more samples cannot pass it); pair-: tail check FAILED: the QQ line of the lowest 15 of 300 samples puts the 0.13% quantile +4.40 sd from the normal fit (> 0.57, exceeded by 5% of normal samples of this size); not tail-checked (mean/sd >= 6): pair+ (18.3); SNM mean -2.9 mV, sd 14.3 mV, mean/sd -0.20; 300/300 samples fail; FO4 not measured (the yield gate fails)
- 0.425 V: the references (nand3_1/nor3_1): the search did not finish: stopped by hand after 53 evaluations, when proposing its next growth round had taken the layout planner over 50 minutes; the yield was not met at its screen corner sf_125C (best SNM mean/sd 2.75 at nand3_1 408/42, nor3_1 42/208 steps, 2/300 samples failing; the bound needs about 3.3 and none)
- 0.450 V: the references (nand3_1/nor3_1): sizing the reference pair at 0.450 V: no passing design: the yield is met but the FO4 stopped falling (233322 -> 233322 -> 233322 -> 233322 ns over the last 3 growth rounds, less than 5%) at {'nand3_1.n': 336, 'nand3_1.p': 42, 'nor3_1.n': 84, 'nor3_1.p': 65}: nand3_1 at sf_125C (kit section fs, 125 C), 0.45 V, the reference pair nand3_1 (tied) against mirrored nor3_1 (tied): normal bound (noncentral t, n=300): P(fail) <= 0.103% at 95% confidence, within the target 0.13%: the sum over 2 lobe(s), each bounded at 97.50% (largest: pair-, mean/sd 3.374, its lower bound 3.081, P <= 0.103%); tail check passed on 1 lobe(s) (closest: pair-, QQ line of the lowest 15 puts the 0.13% quantile -0.77 sd from the normal fit <= 0.57); not tail-checked (mean/sd >= 6): pair+ (18.8); SNM mean 17.7 mV, sd 5.2 mV, mean/sd 3.37; 0/300 samples fail (within the limit of 0, 0 % of samples); nand3_1: FO4 at ss_n40C 0.45 V: tpLH 190303.90 ns, tpHL 233322.00 ns; worst 233322.00 ns > limit 169920 ns; nor3_1: FO4 at ss_n40C 0.45 V: tpLH 151516.30 ns, tpHL 153305.80 ns; worst 153305.80 ns <= limit 169920 ns

## The references' rule at the low end

At 0.475 V, the lowest supply where the references pass their rule (binding sf_125C / tied / pair (nor3_1): P(fail) <= 0.052 %), inv_1's search passed at n/p 51/42 steps after 11 evaluations (binding sf_125C / tied / high (nand3_1): P(fail) <= 0.101 %): its SNM against them did not stop improving, so the references' rule needs no margin at the sweep's low end. Below it the references were not sized (the previous section says why, point by point).
