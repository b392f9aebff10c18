# The chain bench: inv_1 x 11 FO4 stages at tt_025C

Measured by `python -m asyield chain --report` (asyield/chain.py; its docstring states the bench, the wires, the leakage removal, the windows and the step rule). Figures in ns, fJ, pW; E_op(alpha) = alpha E_dyn + P_leak T_chain with E_dyn the mean over both input edges and P_leak the mean over both static states.

The bench: two shaping stages, then 11 counted stages, each driving the next stage and 3 dummy copies (the last stage 4 copies); every instance the cell drawn at the widths and extracted by Magic with parasitics. Wires: the cells abutted in a row [stage][3 dummies][next stage], each stage's output a minimum-width met1 wire from its Y pin to the next stage's A pin (length from the drawn cell's pins), its capacitance from a capacitance-only Magic extraction of the wire alone (over field), lumped on the output; wire resistance and contacts left out. Only the 11 stages' supplies are counted. tt, 25 C. The committed inv_1 sizing is its floors (reports/inv_1/sizing.toml), so the committed and minimum width sets are one run; 2x minimum is shown beside them.

Machine: vm (AMD EPYC, 8 cores), this run on 2 core(s) 6,7, 2 chain(s) at a time. Wall time of the whole report: 98 s.

| widths (n/p steps) | VDD (V) | wire (um / fF) | T_chain (ns) rise / fall / mean | E_dyn (fJ) rise / fall / mean | P_leak (pW) low / high / mean | E_op(0.1) (fJ) | E_op(0.5) (fJ) | E_op(1) (fJ) | run (s) |
|---|---|---|---|---|---|---|---|---|---|
| committed = minimum 42/42 | 0.40 | 4.60 / 0.4012 | 6507.0 / 6471.1 / 6489.0 | 4.4908 / 5.3988 / 4.9448 | 5.5690 / 6.5045 / 6.0367 | 0.5337 | 2.5116 | 4.9840 | 14 |
| committed = minimum 42/42 | 0.50 | 4.60 / 0.4012 | 1343.4 / 1329.3 / 1336.4 | 7.1375 / 8.5796 / 7.8585 | 7.8698 / 9.1926 / 8.5312 | 0.7973 | 3.9407 | 7.8699 | 13 |
| committed = minimum 42/42 | 0.60 | 4.60 / 0.4012 | 325.7 / 321.9 / 323.8 | 10.4921 / 12.6128 / 11.5524 | 10.6338 / 12.4227 / 11.5282 | 1.1590 | 5.7800 | 11.5562 | 12 |
| 2x minimum 84/84 | 0.40 | 5.98 / 0.5182 | 5873.0 / 5843.8 / 5858.4 | 8.0871 / 9.7700 / 8.9286 | 11.1353 / 13.0063 / 12.0708 | 0.9636 | 4.5350 | 8.9993 | 31 |
| 2x minimum 84/84 | 0.50 | 5.98 / 0.5182 | 1216.7 / 1202.5 / 1209.6 | 12.8858 / 15.5609 / 14.2234 | 15.7367 / 18.3824 / 17.0596 | 1.4430 | 7.1323 | 14.2440 | 36 |
| 2x minimum 84/84 | 0.60 | 5.98 / 0.5182 | 296.3 / 292.2 / 294.2 | 18.9949 / 22.9340 / 20.9645 | 21.2646 / 24.8426 / 23.0536 | 2.1032 | 10.4890 | 20.9712 | 35 |

## Second routes

T_chain against 11 stages of asyield.delay's FO4 bench (same extracted cell and wire), at every point; tolerance 1%. Where the committed Liberty is at the supply (the committed widths only), E_dyn per edge (3%), P_leak per state (1%) and E_op (3%) against it (asyield.chain.liberty_route); the Liberty delays are shown, not checked (the module says why).

| widths | VDD (V) | check | chain | route | deviation | |
|---|---|---|---|---|---|---|
| 42/42 | 0.40 | T_chain, input rising | 6506.97 | 6503.93 | +0.047% | pass |
| 42/42 | 0.40 | T_chain, input falling | 6471.09 | 6468.05 | +0.047% | pass |
| 42/42 | 0.40 | stage delays (worst: stage 3, input rising) | 607.944 | 607.573 | +0.061% | pass |
| 42/42 | 0.50 | T_chain, input rising | 1343.37 | 1342.32 | +0.078% | pass |
| 42/42 | 0.50 | T_chain, input falling | 1329.35 | 1328.3 | +0.079% | pass |
| 42/42 | 0.50 | stage delays (worst: stage 4, input rising) | 114.496 | 114.378 | +0.103% | pass |
| 42/42 | 0.50 | E_dyn, input rising | 7.13751 | 7.07622 | +0.866% | pass |
| 42/42 | 0.50 | E_dyn, input falling | 8.57958 | 8.50841 | +0.836% | pass |
| 42/42 | 0.50 | P_leak, input low | 7.86982 | 7.86701 | +0.036% | pass |
| 42/42 | 0.50 | P_leak, input high | 9.19264 | 9.18985 | +0.030% | pass |
| 42/42 | 0.50 | E_op(alpha=0.1) | 0.797255 | 0.79062 | +0.839% | pass |
| 42/42 | 0.50 | E_op(alpha=0.5) | 3.94067 | 3.90755 | +0.848% | pass |
| 42/42 | 0.50 | E_op(alpha=1) | 7.86995 | 7.8037 | +0.849% | pass |
| 42/42 | 0.50 | T_chain rise / fall, Liberty delays (not a check) | 1343.4 / 1329.3 | 1220.2 / 1223.3 | -9.2% / -8.0% | |
| 42/42 | 0.60 | T_chain, input rising | 325.664 | 325.309 | +0.109% | pass |
| 42/42 | 0.60 | T_chain, input falling | 321.878 | 321.522 | +0.111% | pass |
| 42/42 | 0.60 | stage delays (worst: stage 4, input rising) | 27.5572 | 27.508 | +0.179% | pass |
| 84/84 | 0.40 | T_chain, input rising | 5873 | 5868.32 | +0.080% | pass |
| 84/84 | 0.40 | T_chain, input falling | 5843.81 | 5839.12 | +0.080% | pass |
| 84/84 | 0.40 | stage delays (worst: stage 10, input falling) | 547.341 | 546.756 | +0.107% | pass |
| 84/84 | 0.50 | T_chain, input rising | 1216.72 | 1215.13 | +0.131% | pass |
| 84/84 | 0.50 | T_chain, input falling | 1202.5 | 1200.91 | +0.133% | pass |
| 84/84 | 0.50 | stage delays (worst: stage 5, input falling) | 102.879 | 102.709 | +0.166% | pass |
| 84/84 | 0.60 | T_chain, input rising | 296.292 | 295.773 | +0.176% | pass |
| 84/84 | 0.60 | T_chain, input falling | 292.159 | 291.64 | +0.178% | pass |
| 84/84 | 0.60 | stage delays (worst: stage 7, input falling) | 24.7036 | 24.6341 | +0.282% | pass |

Every check passed.
