# The chain bench: inv_1 x 11 FO4 stages at tt_025C

Measured by `python -m asyield chain --report` (asyield/chain.py; its docstring states the bench, the wires, the leakage removal, the windows and the step rule). Figures in ns, fJ, pW; E_op(alpha) = alpha E_dyn + P_leak T_chain with E_dyn the mean over both input edges and P_leak the mean over both static states.

The bench: two shaping stages, then 11 counted stages, each driving the next stage and 3 dummy copies (the last stage 4 copies); every instance the cell drawn at the widths and extracted by Magic with parasitics. Wires: the cells abutted in a row [stage][3 dummies][next stage], each stage's output a minimum-width met1 wire from its Y pin to the next stage's A pin (length from the drawn cell's pins), its capacitance from a capacitance-only Magic extraction of the wire alone (over field), lumped on the output; wire resistance and contacts left out. Only the 11 stages' supplies are counted. tt, 25 C. The committed inv_1 sizing is its floors (reports/inv_1/sizing.toml), so the committed and minimum width sets are one run; 2x minimum is shown beside them.

Machine: vm (AMD EPYC, 8 cores), this run on 3 core(s) 0,1,2, 3 chain(s) at a time. Wall time of the whole report: 75 s.

| widths (n/p steps) | VDD (V) | wire (um / fF) | T_chain (ns) rise / fall / mean | E_dyn (fJ) rise / fall / mean | P_leak (pW) low / high / mean | E_op(0.1) (fJ) | E_op(0.5) (fJ) | E_op(1) (fJ) | run (s) |
|---|---|---|---|---|---|---|---|---|---|
| committed 51/42 | 0.375 | 4.60 / 0.4012 | 9585.3 / 9532.7 / 9559.0 | 4.2435 / 5.1019 / 4.6727 | 5.1446 / 5.9802 / 5.5624 | 0.5204 | 2.3895 | 4.7259 | 14 |
| committed 51/42 | 0.475 | 4.60 / 0.4012 | 1947.2 / 1927.2 / 1937.2 | 6.9220 / 8.3206 / 7.6213 | 7.3816 / 8.5793 / 7.9804 | 0.7776 | 3.8261 | 7.6368 | 12 |
| committed 51/42 | 0.575 | 4.60 / 0.4012 | 476.7 / 471.1 / 473.9 | 10.3501 / 12.4416 / 11.3958 | 10.0793 / 11.7132 / 10.8962 | 1.1447 | 5.7031 | 11.4010 | 13 |
| minimum 42/42 | 0.375 | 4.60 / 0.4012 | 10093.6 / 10028.4 / 10061.0 | 3.9319 / 4.7271 / 4.3295 | 5.0595 / 5.9093 / 5.4844 | 0.4881 | 2.2199 | 4.3847 | 11 |
| minimum 42/42 | 0.475 | 4.60 / 0.4012 | 1947.5 / 1929.7 / 1938.6 | 6.4124 / 7.7079 / 7.0602 | 7.2535 / 8.4725 / 7.8630 | 0.7213 | 3.5453 | 7.0754 | 14 |
| minimum 42/42 | 0.575 | 4.60 / 0.4012 | 462.0 / 456.5 / 459.2 | 9.5830 / 11.5196 / 10.5513 | 9.8961 / 11.5605 / 10.7283 | 1.0601 | 5.2806 | 10.5562 | 14 |
| 2x minimum 84/84 | 0.375 | 5.98 / 0.5182 | 9104.4 / 9053.6 / 9079.0 | 7.0763 / 8.5500 / 7.8132 | 10.1166 / 11.8161 / 10.9663 | 0.8809 | 4.0061 | 7.9127 | 26 |
| 2x minimum 84/84 | 0.475 | 5.98 / 0.5182 | 1762.1 / 1744.5 / 1753.3 | 11.5692 / 13.9719 / 12.7705 | 14.5044 / 16.9424 / 15.7234 | 1.3046 | 6.4128 | 12.7981 | 27 |
| 2x minimum 84/84 | 0.575 | 5.98 / 0.5182 | 419.8 / 413.9 / 416.9 | 17.3364 / 20.9323 / 19.1344 | 19.7890 / 23.1179 / 21.4535 | 1.9224 | 9.5761 | 19.1433 | 30 |

## Second routes

T_chain against 11 stages of asyield.delay's FO4 bench (same extracted cell and wire), at every point; tolerance 1%. Where the committed Liberty is at the supply (the committed widths only), E_dyn per edge (3%), P_leak per state (1%) and E_op (3%) against it (asyield.chain.liberty_route); the Liberty delays are shown, not checked (the module says why).

| widths | VDD (V) | check | chain | route | deviation | |
|---|---|---|---|---|---|---|
| 51/42 | 0.375 | T_chain, input rising | 9585.28 | 9580.85 | +0.046% | pass |
| 51/42 | 0.375 | T_chain, input falling | 9532.71 | 9528.3 | +0.046% | pass |
| 51/42 | 0.375 | stage delays (worst: stage 10, input falling) | 895.412 | 894.874 | +0.060% | pass |
| 51/42 | 0.475 | T_chain, input rising | 1947.18 | 1945.59 | +0.082% | pass |
| 51/42 | 0.475 | T_chain, input falling | 1927.15 | 1925.56 | +0.083% | pass |
| 51/42 | 0.475 | stage delays (worst: stage 3, input falling) | 166.125 | 165.947 | +0.108% | pass |
| 51/42 | 0.475 | E_dyn, input rising | 6.92199 | 6.86527 | +0.826% | pass |
| 51/42 | 0.475 | E_dyn, input falling | 8.32065 | 8.25473 | +0.799% | pass |
| 51/42 | 0.475 | P_leak, input low | 7.38162 | 7.379 | +0.036% | pass |
| 51/42 | 0.475 | P_leak, input high | 8.57928 | 8.57668 | +0.030% | pass |
| 51/42 | 0.475 | E_op(alpha=0.1) | 0.777591 | 0.771442 | +0.797% | pass |
| 51/42 | 0.475 | E_op(alpha=0.5) | 3.82612 | 3.79544 | +0.808% | pass |
| 51/42 | 0.475 | E_op(alpha=1) | 7.63678 | 7.57544 | +0.810% | pass |
| 51/42 | 0.475 | T_chain rise / fall, Liberty delays (not a check) | 1947.2 / 1927.2 | 1771.2 / 1776.8 | -9.0% / -7.8% | |
| 51/42 | 0.575 | T_chain, input rising | 476.67 | 476.135 | +0.112% | pass |
| 51/42 | 0.575 | T_chain, input falling | 471.115 | 470.58 | +0.114% | pass |
| 51/42 | 0.575 | stage delays (worst: stage 5, input falling) | 40.3273 | 40.255 | +0.180% | pass |
| 42/42 | 0.375 | T_chain, input rising | 10093.6 | 10090.9 | +0.026% | pass |
| 42/42 | 0.375 | T_chain, input falling | 10028.4 | 10025.7 | +0.026% | pass |
| 42/42 | 0.375 | stage delays (worst: stage 11, input rising) | 947.617 | 946.986 | +0.067% | pass |
| 42/42 | 0.475 | T_chain, input rising | 1947.51 | 1946.13 | +0.071% | pass |
| 42/42 | 0.475 | T_chain, input falling | 1929.69 | 1928.32 | +0.071% | pass |
| 42/42 | 0.475 | stage delays (worst: stage 10, input rising) | 167.346 | 167.204 | +0.085% | pass |
| 42/42 | 0.575 | T_chain, input rising | 461.963 | 461.497 | +0.101% | pass |
| 42/42 | 0.575 | T_chain, input falling | 456.472 | 456.006 | +0.102% | pass |
| 42/42 | 0.575 | stage delays (worst: stage 3, input falling) | 39.0208 | 38.9593 | +0.158% | pass |
| 84/84 | 0.375 | T_chain, input rising | 9104.36 | 9099.62 | +0.052% | pass |
| 84/84 | 0.375 | T_chain, input falling | 9053.64 | 9048.91 | +0.052% | pass |
| 84/84 | 0.375 | stage delays (worst: stage 11, input rising) | 850.971 | 850.29 | +0.080% | pass |
| 84/84 | 0.475 | T_chain, input rising | 1762.06 | 1759.95 | +0.120% | pass |
| 84/84 | 0.475 | T_chain, input falling | 1744.5 | 1742.39 | +0.121% | pass |
| 84/84 | 0.475 | stage delays (worst: stage 9, input falling) | 150.623 | 150.416 | +0.138% | pass |
| 84/84 | 0.575 | T_chain, input rising | 419.821 | 419.137 | +0.163% | pass |
| 84/84 | 0.575 | T_chain, input falling | 413.935 | 413.25 | +0.166% | pass |
| 84/84 | 0.575 | stage delays (worst: stage 9, input falling) | 34.9807 | 34.8925 | +0.253% | pass |

Every check passed.
