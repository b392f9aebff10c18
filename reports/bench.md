# Step times for inv_1

Measured by `make bench` on vm (2 cores available to it, CPython 3.11.7), 2026-12-16.

| step | wall s | result |
|---|---|---|
| layout | 0.1 | pass |
| drc | 20.0 | pass |
| extract | 0.8 | pass |
| lvs | 0.0 | pass |
| function | 3.9 | pass |
| mcgate | 16.4 | pass |
| char | 12.5 | pass |
| lef | 0.4 | pass |
| block | 9.7 | pass |
| **spine total** | **63.8** | target 90 s on 2 cores |

Butterfly Monte Carlo: 300 samples at tt_025C in 5.7 s (52 samples/s, model load included; target 20 s).
