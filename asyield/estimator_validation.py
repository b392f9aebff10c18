"""Issue 6 item 5: the yield estimator (asyield.estimate) against plain Monte Carlo.

At one corner and a supply where the counted failure rate is near the target (tens of failures in
10,000), each cell of a fixed population (POPULATION) is run once with `samples` (>= 10,000) plain
Monte Carlo draws against the population's references (montecarlo.run_corner: the kit's mismatch on
the cell and on both references). The counted rate, with its exact binomial (Clopper-Pearson) interval, is the truth
the estimator is held to. The estimator is then applied to disjoint subsets of ci_samples draws of
the same run (the stream gives sample s the same draws whatever the count, so subset 0 is the CI
gate's own 300 samples): the report counts, per cell, the subsets whose verdict is a bound, those
that fall back (tail check failed), and among the bounds how many cover the counted rate.

The SNM samples of each run are kept in build/<cell>/mc/validation_<corner>_<mV>mV_<n>/snm.npz, so the
report can be rewritten without re-simulating.
"""
from __future__ import annotations

import argparse
import os
import platform
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .paths import BUILD, REPO, run_dir, workers, write_atomic
from .spec import load_spec
from .tech import load_tech

CELLS = ("inv_1", "nand2_1", "nor2_1")
# The population validated: the cells and references at the sizes the point estimate gave them at
# 0.50 V (issue 5, head 24b14bf), where the counted rates are near the target (13 to 17 failures in
# 10,000 at sf_125C). The library's own cells, sized by this estimator, fail far less often at their
# supply; a fixed population keeps `make estimator` the same run whatever the library's sizes.
POPULATION_VDD = 0.50
POPULATION = {"inv_1": {"n": 42, "p": 42}, "nand2_1": {"n": 84, "p": 42}, "nor2_1": {"n": 42, "p": 42},
              "nand3_1": {"n": 141, "p": 42}, "nor3_1": {"n": 42, "p": 43}}
REPORT = REPO / "reports" / "estimator.md"
# How the supply was found: shorter runs either side of it, the counted rate rising as the supply
# falls (offsets from the validation supply, V).
PROBE_OFFSETS = (-0.02, -0.01, 0.01)
PROBE_SAMPLES = 1000


@dataclass(frozen=True)
class Plain:
    """One plain Monte Carlo run of a cell: SNM per sample of its worst input condition."""
    cell: str
    corner: str
    vdd: float
    seed: int
    snm: np.ndarray            # V per sample (the smaller of both references' butterflies)
    bistable: np.ndarray
    lobes: dict                # "<side><+|->" -> that lobe per sample (V); snm is their minimum
    condition: str
    side: str
    wall_s: float              # this run's wall time (the references' shared session included once)

    @property
    def samples(self) -> int:
        return int(self.snm.size)

    @property
    def fails(self) -> int:
        return int(np.count_nonzero((self.snm <= 0) | ~self.bistable))


def _cache(cell: str, corner: str, vdd: float, samples: int) -> Path:
    w = "_".join(f"{k}{v}" for k, v in sorted(POPULATION[cell].items()))
    return BUILD / cell / "mc" / f"validation_{corner}_{round(vdd * 1e3):d}mV_{samples}_{w}" / "snm.npz"


def population_netlist(cell: str) -> Path:
    """The cell drawn at its POPULATION widths and extracted with parasitics (build/<cell>/validation/)."""
    from .montecarlo import drawn_netlist
    return drawn_netlist(cell, POPULATION[cell], "validation")


def population_references():
    """nand3_1 and nor3_1 at their POPULATION widths, as montecarlo.Reference."""
    from .montecarlo import references_drawn
    return references_drawn(POPULATION, "validation")


def plain_mc(cells: tuple[str, ...], corner: str, vdd: float, samples: int, seed: int | None = None,
             fresh: bool = False) -> dict[str, Plain]:
    """`samples` plain Monte Carlo draws of each cell of the POPULATION at one corner and supply against
    the population's references (one reference session serves every cell), cached per (cell, corner,
    supply, samples, widths)."""
    from . import montecarlo as mc
    spec, tech = load_spec(), load_tech()
    seed = spec.seed if seed is None else seed
    k = tech.corner(corner)
    out: dict[str, Plain] = {}
    todo = []
    for c in cells:
        f = _cache(c, corner, vdd, samples)
        if f.exists() and not fresh:
            z = np.load(f)
            if int(z["seed"]) == seed:
                lobes = {k[len("lobe_"):]: z[k] for k in z.files if k.startswith("lobe_")}
                out[c] = Plain(c, corner, vdd, seed, z["snm"], z["bistable"], lobes, str(z["condition"]),
                               str(z["side"]), float(z["wall_s"]))
                continue
        todo.append(c)
    if not todo:
        return out
    refs = population_references()

    def one(c: str) -> Plain:
        t0 = time.monotonic()
        f = _cache(c, corner, vdd, samples)
        res = mc.run_corner(population_netlist(c), c, k, vdd, samples, seed, run_dir(c, "mc", f.parent.name),
                            refs=refs)
        r = mc.worst(res)
        p = Plain(c, corner, vdd, seed, r.snm, r.bistable, r.lobes, r.condition, r.side, time.monotonic() - t0)
        tmp = f.with_name(f".snm.{os.getpid()}.npz")
        np.savez(tmp, snm=p.snm, bistable=p.bistable, condition=p.condition, side=p.side, wall_s=p.wall_s, seed=seed,
                 **{f"lobe_{k}": v for k, v in p.lobes.items()})
        os.replace(tmp, f)            # atomically, like write_atomic
        return p

    with ThreadPoolExecutor(max_workers=workers(len(todo))) as ex:
        for p in ex.map(one, todo):
            out[p.cell] = p
    return out


# ---------------------------------------------------------------------------------------------
# The comparison.

@dataclass(frozen=True)
class Comparison:
    """One cell: the counted rate of the plain run and the estimator on its disjoint subsets."""
    plain: Plain
    rate: float                          # counted failures / samples
    counted_ci: tuple[float, float]      # two-sided 95 % Clopper-Pearson interval of the rate
    subsets: list                        # Estimate per disjoint subset of ci_samples (subset 0: the CI's)
    snm_only: list                       # the normal bound of the SNM itself (one lobe) per subset
    chunks: list                         # Estimate per disjoint subset of fallback_samples (count bound)

    def covers(self, e) -> bool:
        return e.p_upper >= self.rate


def compare(p: Plain) -> Comparison:
    from .estimate import estimate, normal_bound
    spec = load_spec()
    cfg, target, n = spec.bound, spec.yield_target, spec.ci_samples
    failed = (p.snm <= 0) | ~p.bistable

    def est(sl: slice):
        return estimate({k: v[sl] for k, v in p.lobes.items()}, failed[sl], target, cfg)

    subs = [slice(j * n, (j + 1) * n) for j in range(p.samples // n)]
    m = cfg.fallback_samples
    big = [slice(j * m, (j + 1) * m) for j in range(p.samples // m)]
    from scipy import stats
    lo = float(stats.beta.ppf(0.025, p.fails, p.samples - p.fails + 1)) if p.fails else 0.0
    hi = float(stats.beta.ppf(0.975, p.fails + 1, p.samples - p.fails))
    return Comparison(p, p.fails / p.samples, (lo, hi), [est(sl) for sl in subs],
                      [normal_bound(p.snm[sl], cfg.confidence) for sl in subs], [est(sl) for sl in big])


def _machine() -> str:
    cpu = "unknown CPU"
    try:
        for ln in Path("/proc/cpuinfo").read_text().splitlines():
            if ln.startswith("model name"):
                cpu = ln.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return (f"{platform.node()} ({cpu}, {os.cpu_count()} cores, {cores} available to this run, shared with "
            f"other work), CPython {platform.python_version()}")


@dataclass(frozen=True)
class Gate:
    """One committed cell's CI gate (montecarlo.library_gate) under each estimator."""
    cell: str
    point: object                # StepResult, spec estimator "point"
    bound: object                # StepResult, estimator "bound"
    wall_s: float                # both gates


def library_gates() -> list[Gate]:
    """Every committed cell's CI gate at its committed size and the spec's supply, with the point
    estimate and with the bound (the same 300-sample draws; the bound's reruns on top)."""
    import dataclasses
    from . import montecarlo as mc
    from .topology import cell_names
    spec = load_spec()
    out = []
    for c in cell_names():
        t0 = time.monotonic()
        pt = mc.library_gate(c, dataclasses.replace(spec, estimator="point"))
        bd = mc.library_gate(c, dataclasses.replace(spec, estimator="bound"))
        out.append(Gate(c, pt, bd, time.monotonic() - t0))
    return out


def _gates_lines(gates: list[Gate]) -> list[str]:
    from .estimate import pct
    lines = ["", "## The committed cells' CI gate under each estimator", "",
             "`montecarlo.library_gate` of every cell at its committed size (reports/<cell>/sizing.toml), at the "
             "spec's supply, 300 samples per corner; the bound reruns a corner with the fallback's samples where a "
             f"tail check failed. The spec's gate is `estimator = \"{load_spec().estimator}\"`, at which every cell was "
             "sized.", "",
             "| cell | point: verdict, worst mean/sd | bound: verdict | binding (corner / condition) | method | "
             "bound | corners rerun | wall s (both) |", "|---|---|---|---|---|---|---|---|"]
    for g in gates:
        p, b = g.point.data, g.bound.data
        lines.append(f"| {g.cell} | {'pass' if g.point.passed else 'FAIL'}, {p['estimator']:.2f} at {p['corner']} | "
                     f"{'pass' if g.bound.passed else 'FAIL'} | {b['corner']} / {b['condition']} | {b['method']} | "
                     f"{pct(b['p_upper'])} from n={b['samples']} | {', '.join(b.get('reruns', [])) or 'none'} | "
                     f"{g.wall_s:.0f} |")
    return lines


def _probe_lines(probes: dict[float, dict[str, Plain]], main: dict[str, Plain]) -> list[str]:
    lines = ["", "## Finding the supply", "",
             "Counted failures of the same plain runs at supplies either side (the first samples of each stream):", "",
             "| supply | samples | " + " | ".join(main) + " |", "|---|---|" + "---|" * len(main)]
    for v, res in sorted([*probes.items(), (next(iter(main.values())).vdd, main)], key=lambda x: x[0]):
        n = next(iter(res.values())).samples
        lines.append(f"| {v:.3f} V | {n} | " + " | ".join(f"{res[c].fails}" for c in main) + " |")
    return lines


def _summary(comps: list[Comparison]) -> str:
    """The validation in one sentence, from the figures below."""
    nb = [(c, e) for c in comps for e in c.subsets if e.method == "normal bound"]
    fb = sum(e.method != "normal bound" for c in comps for e in c.subsets)
    one = [(c, b) for c in comps for b in c.snm_only]
    s0 = [c for c in comps if c.subsets[0].method != "more samples" and c.covers(c.subsets[0])]
    ch = [(c, e) for c in comps for e in c.chunks]
    return (f"Over the {len(comps)} cells, {sum(c.covers(e) for c, e in nb)} of {len(nb)} bounds from disjoint "
            f"{comps[0].subsets[0].samples}-sample subsets cover the counted rate ({fb} more subsets fell back: a "
            f"tail check failed); the CI's own subset (subset 0) covers for {len(s0)} of {len(comps)} cells; "
            f"{sum(c.covers(e) for c, e in ch)} of {len(ch)} count bounds from the fallback's sample count cover. "
            f"A normal bound on the SNM itself (no lobes) covers in {sum(b.p_upper >= c.rate for c, b in one)} "
            f"of {len(one)}.")


def report(comps: list[Comparison], wall_s: float, probes: dict | None = None, gates: list | None = None) -> str:
    from .estimate import lobe_confidence, pct, tail_check
    spec = load_spec()
    cfg, n = spec.bound, spec.ci_samples
    p0 = comps[0].plain
    lines = [
        "# The yield estimator against plain Monte Carlo",
        "",
        "Generated by `make estimator` (`asyield.estimator_validation`); do not edit. Issue 6 item 5.",
        "",
        f"- Machine: {_machine()}. Simulation wall time per cell below (the references' {p0.samples}-sample session "
        f"is shared and counted in the first cells' times); this report's own run {wall_s:.0f} s (plain runs already "
        "in build/ are read back, not re-simulated).",
        f"- Plain Monte Carlo: {p0.samples} samples per cell at {p0.corner} (the corner that binds every cell) "
        f"against the references {spec.reference_high} (V_IH side) and {spec.reference_low} (V_IL side), seed {p0.seed}. "
        "The population (asyield.estimator_validation.POPULATION): "
        + ", ".join(f"{c} {'/'.join(str(w[g]) for g in sorted(w))}" for c, w in POPULATION.items())
        + " (n/p steps of 0.01 um), the sizes the point estimate gave them at 0.50 V, where their counted rates "
        "are near the target; the library's cells, sized by the bound, fail far less often at their supply. The "
        "kit's mismatch on the cell and both references (montecarlo.run_corner, the worst input condition). A sample fails when its SNM is <= 0 or a lobe is "
        "missing.",
        f"- The estimator (asyield.estimate, spec/library.toml [yield.bound]): P(fail) <= the sum over the "
        f"butterflies' lobes (two per reference) of each lobe's one-sided normal bound (noncentral t) at "
        f"{lobe_confidence(cfg.confidence, 4):.2%} each, so that the four hold together at {cfg.confidence:.0%}; "
        f"used only where every lobe's tail check passes (QQ line of its lowest {cfg.tail_fraction:.0%}, "
        f"limit exceeded by {cfg.tail_alpha:.0%} of normal samples); otherwise {cfg.fallback_samples} samples "
        "and the exact (Clopper-Pearson) bound on the counted failures.",
        f"- Subsets: the run cut into disjoint runs of {n} samples (the CI's count; subset 0 is the CI gate's own "
        f"draws) and of {cfg.fallback_samples} (the fallback's). \"Covers\": the bound is at least the counted rate.",
        "",
        "## Bound against counted rate",
        "",
        _summary(comps),
        "",
        f"| cell | corner | supply | counted failures | counted rate (95 % interval) "
        f"| CI subset 0: method, bound, covers "
        f"| {n}-sample subsets: bound / fallback | bounds covering | bound range (median) | bound within target "
        f"| {cfg.fallback_samples}-sample count bounds | wall s |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in comps:
        p, s0 = c.plain, c.subsets[0]
        nb = [e for e in c.subsets if e.method == "normal bound"]
        ps = sorted(e.p_upper for e in nb)
        rng = f"{pct(ps[0])} to {pct(ps[-1])} ({pct(float(np.median(ps)))})" if ps else "n/a"
        s0txt = (f"{s0.method}, {pct(s0.p_upper)}, {'yes' if c.covers(s0) else 'NO'}" if s0.method != "more samples"
                 else "tail check failed: fallback")
        ch = ", ".join(f"{e.fails}/{e.samples}: {pct(e.p_upper)} {'covers' if c.covers(e) else 'DOES NOT cover'}"
                       for e in c.chunks)
        lines.append(
            f"| {p.cell} | {p.corner} | {p.vdd:.3f} V | {p.fails}/{p.samples} | {pct(c.rate)} ({pct(c.counted_ci[0])} "
            f"to {pct(c.counted_ci[1])}) | {s0txt} | {len(nb)} / {len(c.subsets) - len(nb)} "
            f"| {sum(c.covers(e) for e in nb)} of {len(nb)} | {rng} | {sum(e.passed for e in c.subsets)} of "
            f"{len(c.subsets)} | {ch} | {p.wall_s:.0f} |")
    lines += [
        "",
        "## Why the lobes: the SNM itself is not normal in its tail",
        "",
        f"The same subsets with the normal bound taken on the SNM (the minimum of the lobes) at {cfg.confidence:.0%} "
        "instead, and the tail check on the whole run:",
        "",
        f"| cell | SNM mean/sd ({p0.samples}) | normal prediction Phi(-mean/sd) | counted | tail check on all "
        f"{p0.samples} | {n}-sample bounds covering |",
        "|---|---|---|---|---|---|",
    ]
    from scipy import stats
    for c in comps:
        p = c.plain
        k = float(p.snm.mean() / p.snm.std(ddof=1))
        t = tail_check(p.snm, spec.yield_target, cfg)
        lines.append(f"| {p.cell} | {k:.3f} | {pct(float(stats.norm.sf(k)))} | {pct(c.rate)} | shift {t.shift:+.3f} sd "
                     f"(limit {t.limit:.3f}): {'passes' if t.passed else 'fails'} | "
                     f"{sum(b.p_upper >= c.rate for b in c.snm_only)} of {len(c.snm_only)} |")
    lines += ["", "## The lobes", "",
              f"Each lobe over all {p0.samples} samples (`high+`: the d > 0 lobe of the butterfly against "
              f"{spec.reference_high}; `low-`: the d < 0 lobe against {spec.reference_low}; asyield.montecarlo."
              "butterfly_lobes).", "",
              "| cell | lobe | mean (mV) | sd (mV) | mean/sd | normal prediction | counted <= 0 | tail check on all |",
              "|---|---|---|---|---|---|---|---|"]
    for c in comps:
        p = c.plain
        for name, v in p.lobes.items():
            k = float(v.mean() / v.std(ddof=1))
            t = tail_check(v, spec.yield_target, cfg)
            lines.append(f"| {p.cell} | {name} | {v.mean() * 1e3:.2f} | {v.std(ddof=1) * 1e3:.2f} | {k:.3f} | "
                         f"{pct(float(stats.norm.sf(k)))} | {int(np.count_nonzero(v <= 0))} | shift {t.shift:+.3f} "
                         f"(limit {t.limit:.3f}) {'passes' if t.passed else 'fails'} |")
    if probes:
        lines += _probe_lines(probes, {c.plain.cell: c.plain for c in comps})
    if gates:
        lines += _gates_lines(gates)
    return "\n".join(lines) + "\n"


def run(cells: tuple[str, ...] = CELLS, corner: str = "sf_125C", vdd: float | None = None,
        samples: int = 10000, gates: bool = True) -> Path:
    """`make estimator`: the plain runs (cached), the probes either side of the supply, the committed cells'
    gates under both estimators, and reports/estimator.md (written atomically)."""
    t0 = time.monotonic()
    vdd = POPULATION_VDD if vdd is None else vdd
    if samples < 10000:
        raise ValueError(f"the validation needs at least 10,000 plain samples, asked for {samples}")
    res = plain_mc(cells, corner, vdd, samples)
    probes = {round(vdd + d, 3): plain_mc(cells, corner, round(vdd + d, 3), PROBE_SAMPLES) for d in PROBE_OFFSETS}
    comps = [compare(res[c]) for c in cells]
    g = library_gates() if gates else None
    return write_atomic(REPORT, report(comps, time.monotonic() - t0, probes, g))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m asyield.estimator_validation", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="sf_125C")
    ap.add_argument("--vdd", type=float, help=f"default: the population's supply, {POPULATION_VDD} V")
    ap.add_argument("--report", action="store_true", help="write reports/estimator.md")
    ap.add_argument("--no-gates", action="store_true", help="leave out the committed cells' gates")
    ap.add_argument("--samples", type=int, default=10000)
    ap.add_argument("--fresh", action="store_true", help="re-simulate even where a cached run exists")
    ap.add_argument("cells", nargs="*", default=list(CELLS))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    if a.report:
        print(run(tuple(a.cells), a.corner, a.vdd, a.samples, gates=not a.no_gates).read_text())
        return 0
    res = plain_mc(tuple(a.cells), a.corner, POPULATION_VDD if a.vdd is None else a.vdd, a.samples, fresh=a.fresh)
    for c, p in res.items():
        print(f"{c} {a.corner} {p.vdd:.3f} V: {p.fails}/{p.samples} fail; mean {p.snm.mean() * 1e3:.2f} mV "
              f"sd {p.snm.std(ddof=1) * 1e3:.2f} mV; {p.condition} / {p.side}; {p.wall_s:.0f} s")
    print(f"wall {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
