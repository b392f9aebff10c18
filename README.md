# asyield: sky130_asy_sc_ulv

SKY130 standard cells that work near 0.5 V and below, sized by the constant-yield method
(Kwong 2006, sections 2.2, 3.3, 3.5): a search proposes device widths; gdstk draws the cell from
the sky130A rule table; Magic extracts it with parasitics; one ngspice session per corner applies
the kit's mismatch statistics and counts butterfly failures; the least-area passing design is kept.

## On a fresh machine
With the kit in `$PDK_ROOT/sky130A` and Magic, netgen, KLayout, ngspice, Yosys, OpenROAD and
Icarus Verilog on `PATH`:

    make lib      # build the library with its defaults: layouts and every view in views/
    make test     # run the tests (what CI runs)

## The flow
| step | module | make target |
|---|---|---|
| committed inputs: rules, layers, template, devices, corners (`tech/sky130A/`), spec (`spec/`), topologies (`cells/`) | `tech`, `spec`, `topology` | |
| layout (gdstk, from the rule table) | `layout` | `make layout` |
| DRC: Magic full, the kit KLayout deck, our own rule script; each cell between kit taps, abutted and in flipped rows (one layout), the library in mixed rows with kit cells (`arrays`) | `drc`, `arrays` | `make drc` |
| extraction with parasitics (Magic), LVS (netgen) against the topology's CDL | `extract`, `lvs` | `make extract lvs` |
| function (ngspice vs the Verilog model in Icarus) | `function` | `make function` |
| Monte Carlo butterfly yield, FO4 delay; beside the corners (not gated), the failure rate with global variation sampled as well as local mismatch | `montecarlo`, `globalmc`, `delay` | `make mc` |
| the yield estimator (a bound at a stated confidence) and its validation | `estimate`, `estimator_validation` | `make estimator` |
| constant-yield sizing (writes `reports/<cell>/sizing.toml`) | `size` | `make size` |
| characterisation and views (LEF, Liberty, Verilog, CDL, datasheet) | `characterise`, `liberty`, `lef`, `verilog`, `datasheet` | `make views` |
| the kit cell beside each of ours (name mapping `spec/library.toml [datasheet] kit`), its GDS extraction and its Monte Carlo against the kit's nand3_1/nor3_1 (`*_mm` copies, cached in `build/_kit/`) | `kitcells` | `make views`, `make datasheet` |
| routed block (Yosys, OpenROAD, OpenSTA; Magic/KLayout DRC, netgen LVS) | `block` | `make block` |
| kit XOR | `xor` | `make xor` |
| step times | `bench` | `make bench` |
| the 11-stage FO4 chain of inv_1 at any supply and widths: T_chain, E_dyn, P_leak, E_op(alpha) (issue 6; checked against the FO4 bench and the Liberty) | `chain` | `make chain`, `make chain-report` |
| the supply: the constant-yield minimum-energy sweep of the chain (0.30-0.70 V, every point sized by the library's own search; `reports/supply/sweep.{toml,md}`, plot `build/supply/sweep.png`) | `supply`, `supply_report` | `make supply` |

Everything generated goes under `build/` (never committed). `UNMET.md` lists the figures not yet met.

## Conventions
- Names follow the kit's grammar: `sky130_asy_sc_ulv__<cell>_<drive>`, corners `<process>_<temp>_<supply>`
  (`tt_025C_0v475`: the supply keeps its mV where two decimals would drop them). The process letters say what a corner does to *our* devices, nfet first:
  `sf_125C` is slow nfet_01v8_lvt, fast pfet_01v8, at 125 C, which is the kit's model section `fs`
  (`tech/sky130A/corners.toml`; `tests/test_15_corners.py` measures it).
- Devices: `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8` only, widths on a 0.01 um
  grid; the floor that binds is the model's smallest bin (W = 0.42 um), above difftap.2b (0.36 um).
- The yield gate: butterfly (inscribed-square) SNM with the kit's per-instance `delvto` mismatch,
  each cell's VTC against the mirrored VTC of the library's `nand3_1` (V_IH side) and `nor3_1` (V_IL
  side), the smaller SNM counting; inputs tied and, for a cell not symmetric in its inputs, each input
  swept alone at each sensitising assignment of the others; at every corner of the list (both skews
  at -40 C and 125 C, tt, ss, ff), every (corner, condition) must pass `spec/library.toml [yield]`'s
  estimator, `"bound"` (`asyield.estimate`): an upper bound on P(fail) at 95 % confidence within the
  0.13 % target, from each butterfly lobe's noncentral-t bound where its QQ tail check passes, else
  5000 samples and the exact bound on the counted failures (a case whose 300 samples already count
  enough failures to exceed the target at that confidence fails without the rerun). The references
  are sized first so that nand3_1 against nor3_1 passes the same gate (`montecarlo.pair_mc`).
  `"point"` (SNM mean / sd >= 3.0 with no sample failing) is the estimate it replaced, kept for the
  comparison. `make estimator` validates the bound against 10,000-sample plain Monte Carlo and
  measures every cell's gate under both (`reports/estimator.md`). `make mc` also counts, per cell
  and sweep temperature and not gated, the failures with global process variation sampled with the
  local mismatch (`asyield.globalmc`, `spec/library.toml [yield.global]`): at tt, per sample one
  z_n and one z_p ~ N(0,1) for the whole die (cell and references alike), each device's delvto moved
  by z/3 of its own shift in the skew section where it is slow (z > 0) or fast (z < 0), the shifts
  measured with ngspice at run time and stated in `reports/<cell>/mc.md` with what the model leaves out.
- Committed evidence: `reports/<cell>/sizing.toml` (the chosen widths, the binding corner, input
  condition and reference side, and each group's next smaller drawable width with why it fails),
  `reports/<cell>/mc.md` (`make mc`), `reports/bench.md` (`make bench`). `make size` sizes the
  references first (together, by their rule), then every other cell against them, side by side. The
  search starts from each group's `width_steps` in the topology file (the floor unless the file states
  a start and why, as aoi21_1's does) and the report records that start.
- Topologies (`cells/<cell>/topology.toml`, schema `asyield.topology/2`): the pull-down as a
  series/parallel expression of the inputs (`(A1 & A2) | B1`: `&` in series, listed from the output
  towards the rail; `|` in parallel); the pull-up is its dual, derived and checked against the
  function for every input vector; device groups (one sizing variable each) name a network and its
  inputs. Adding a cell is adding its topology; `make size` then `make views` rebuild its evidence
  and views.
- Layout (`asyield/layout/`): one `static_cmos` template for single-stage gates: poly columns on the
  li1 track pitch, every column an n and a p gate of one input, rows ordered along Euler trails of the
  two networks (diffusion shared where the nets allow), fingers (a group wider than one finger is k
  equal fingers, each on the 0.01 um grid and >= 0.42 um; series chains as stack copies or on shared
  nets), li1 first and met1 only where li1 cannot reach, pins on li1 on the kit's tracks. Every
  group of every cell draws at 2.52 um (6x its floor) with the others at their committed widths or
  floors; the largest width per group (4.08 um n, 5.36 um p at the 8-finger limit; 5.12 um for a p
  group whose arrangement needs the poly bar above the p row; nor3_1's p stack 4.69 um) is stated in
  `asyield/layout/__init__.py` and `tests/test_20_layout.py` (LARGEST). The CDL
  (LVS reference and view) is the topology expanded by the same finger rule, never read from a layout. Worker pools size themselves from `nproc` (`ASYIELD_JOBS` caps them).
- Models: every ngspice deck loads `asyield.simulate.fet_library()`, the kit's `sky130.lib.spice`
  with each section's parameters as the kit has them and `models_fet.spice` cut to the four FETs the
  decks use (ours and the kit hd cells'), made at run time in a cache folder outside the repository
  (`ASYIELD_CACHE`, else `~/.cache/asyield`): 0.7 s to load a deck against the kit file's 5.5 s.
  `tests/test_16_models.py` checks every section the flow uses against the kit's own file (equal
  drain currents to 12 digits).
- Tests: `make test` runs them serially, each heavy step inside a test spread over the cores
  (per-cell sign-off once per cell, all cells at once; many drawings' KLayout runs on one panel).
  `ASYIELD_CPU_LOG=<file> make test` appends each test's wall and CPU seconds to the file (a 2-core
  machine takes about max(wall, CPU / 2) per test).
