"""The supply (issue 6, items 2-4): the constant-yield minimum-energy sweep of the 11-stage FO4 chain
(thesis chapter 4, Fig. 4-2) and the choice of the library's supply from it.

At each supply of spec [supply.sweep] the chain (asyield.chain) is measured twice:
- minimum: inv_1 at its floors (the model's smallest bin);
- constant yield: inv_1 sized at that supply by the library's own search (asyield.size.search)
  against nand3_1/nor3_1 sized at that supply by the references' rule (size.search_references),
  at every gating corner, with the library's estimator and samples and seed.
The delay limit of both searches at that supply follows the spec's rule ([delay] fo4_floor_ratio
times the FO4 of inv_1 at its floors, at the delay corner and that supply, per series device), so
the sweep's point at the chosen supply is the library's own sizing there.

Where no drawable size passes, the point says why (the search's words) and has no constant-yield
chain. The supply chosen is the constant-yield chain's minimum of E_op at spec [supply.sweep]
alpha; `make supply` writes reports/supply/sweep.toml (the table, data the tests read),
reports/supply/sweep.md and build/supply/sweep.png (the plot, not committed).

Each point runs in its own process (its own run folders: build/<cell>/size/<supply>/...), the
points side by side on the CPUs there are, each with its share of them for its Monte Carlo pool.
A point's result is kept in build/supply/points/<supply>.json, so an interrupted sweep resumes
where it stopped (`--fresh` starts again).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from .errors import AsyError, InputError
from .paths import BUILD, REPO, workers, write_atomic
from .result import StepResult
from .spec import Spec, load_spec
from .tech import load_tech, vdd_tag

REPORT_DIR = REPO / "reports" / "supply"
TABLE = REPORT_DIR / "sweep.toml"
POINTS = BUILD / "supply" / "points"
CELL = "inv_1"
STARTED = BUILD / "supply" / "started"     # when the sweep began (the wall time: to the last point's file)
MAX_EVALS = 80                 # per search (limits by count)


@dataclass(frozen=True)
class Figures:
    """One chain at one supply (asyield.chain.Chain, reduced to what the table keeps)."""
    widths: dict[str, int]
    t_chain_ns: float
    e_dyn_fj: float
    p_leak_pw: float
    e_op_fj: dict[str, float]       # alpha (as text, "0.1") -> E_op (fJ)
    seconds: float

    @classmethod
    def of(cls, ch, alphas: tuple[float, ...]) -> "Figures":
        return cls(dict(ch.widths), ch.t_chain_ns, ch.e_dyn_fj, ch.p_leak_pw,
                   {alpha_key(a): ch.e_op_fj(a) for a in alphas}, ch.seconds)


@dataclass
class Point:
    vdd: float
    fo4_floor_ns: float                 # inv_1 at its floors, FO4 at the delay corner
    fo4_limit_ns: float                 # the sizing's limit per series device at this supply
    minimum: Figures | None
    constant_yield: Figures | None = None
    references: dict[str, dict[str, int]] = field(default_factory=dict)   # cell -> widths ({} if none pass)
    inv: dict[str, int] = field(default_factory=dict)                      # inv_1's widths ({} if none pass)
    why: str = ""                       # '' where a size passed; else why not (the search's words)
    ref_binding: str = ""               # the references' binding (corner / condition / side), P bound
    inv_binding: str = ""
    ref_evaluations: int = 0
    inv_evaluations: int = 0
    seconds: float = 0.0
    minimum_why: str = ""               # why the minimum chain has no figures (it did not work), else ''


def alpha_key(a: float) -> str:
    return f"{a:g}"


def sweep_supplies(spec: Spec | None = None) -> list[float]:
    """The sweep's supplies, low to high, on the step (rounded to the mV)."""
    sw = (spec or load_spec()).sweep
    n = int(round((sw.hi - sw.lo) / sw.step))
    return [round(sw.lo + k * sw.step, 3) for k in range(n + 1)]


def delay_limit_ns(vdd: float, spec: Spec | None = None) -> tuple[float, float]:
    """(floor FO4, limit per series device) at `vdd`: the rule [delay] fo4_floor_ratio x the FO4 of
    inv_1 at its floors at the delay corner, rounded up to 10 ns."""
    from .chain import chain_cell, prepare
    from .delay import fo4_delay
    from .paths import run_dir
    spec = spec or load_spec()
    tech = load_tech()
    cell = chain_cell(CELL)
    floors = {g.name: g.floor_steps for g in cell.groups}
    d = prepare(cell, floors, tech)
    f = fo4_delay(d.netlist, cell.with_widths(floors), tech.corner(spec.delay_corner), vdd,
                  run_dir(CELL, "supply", f"{vdd_tag(vdd)}/floor_fo4"))
    return f.worst_ns, math.ceil(spec.fo4_floor_ratio * f.worst_ns / 10.0) * 10.0


def _binding(e) -> str:
    p = f"P(fail) <= {e.p_upper * 100:.3f} %" if e.p_upper == e.p_upper else f"mean/sd {e.snm_ratio:.2f}"
    return f"{e.worst_corner} / {e.worst_condition} / {e.binding_side} ({e.binding_reference}): {p}"


def run_point(vdd: float) -> Point:
    """One supply: the delay limit, the references' sizing, inv_1's sizing against them, and both
    chains. Searches that find no passing size end the constant-yield half with their reason."""
    from .chain import chain_cell, run_chain
    from .montecarlo import references_drawn
    from .size import search, search_references, write_report_to
    t0 = time.monotonic()
    spec = load_spec()
    floor_ns, limit = delay_limit_ns(vdd, spec)
    sp = replace(spec, fo4_max_ns=limit)
    cell = chain_cell(CELL)
    floors = {g.name: g.floor_steps for g in cell.groups}
    alphas = spec.sweep.alphas
    try:
        pt = Point(vdd, floor_ns, limit, Figures.of(run_chain(floors, vdd, tag="sweep"), alphas))
    except AsyError as e:
        pt = Point(vdd, floor_ns, limit, None, minimum_why=str(e))
    out = POINTS.parent / "sizing" / vdd_tag(vdd)
    try:
        refs = search_references(vdd=vdd, max_evals=MAX_EVALS, spec=sp)
    except AsyError as e:
        pt.why = f"the references (nand3_1/nor3_1): {e}"
        pt.seconds = time.monotonic() - t0
        return pt
    for r in refs:
        write_report_to(r, out / f"{r.cell}.toml")
    pt.references = {r.cell: dict(r.chosen.widths) for r in refs}
    pt.ref_binding, pt.ref_evaluations = _binding(refs[0].chosen), len(refs[0].history)
    try:
        refs_here = references_drawn(pt.references, "supply", f"{vdd_tag(vdd)}/sized")
        inv = search(CELL, vdd=vdd, max_evals=MAX_EVALS, refs=refs_here, spec=sp)
    except AsyError as e:
        pt.why = f"inv_1 against the references sized here: {e}"
        pt.seconds = time.monotonic() - t0
        return pt
    write_report_to(inv, out / f"{CELL}.toml")
    pt.inv, pt.inv_binding, pt.inv_evaluations = dict(inv.chosen.widths), _binding(inv.chosen), len(inv.history)
    pt.constant_yield = (pt.minimum if pt.inv == floors else
                         Figures.of(run_chain(pt.inv, vdd, tag="sweep"), alphas))
    pt.seconds = time.monotonic() - t0
    return pt


def _point_path(vdd: float) -> Path:
    return POINTS / f"{vdd_tag(vdd)}.json"


def _figures(d: dict | None) -> Figures | None:
    return None if d is None else Figures(**d)


def load_point(path: Path) -> Point:
    d = json.loads(path.read_text())
    return Point(**{**d, "minimum": _figures(d["minimum"]), "constant_yield": _figures(d["constant_yield"])})


def _one(vdd: float, jobs: int) -> tuple[float, str]:
    """A worker process: one point, its result kept as JSON (the point's own file)."""
    os.environ["ASYIELD_JOBS"] = str(jobs)
    try:
        pt = run_point(vdd)
    except AsyError as e:            # kept with its reason: the table says so at that point
        pt = Point(vdd, math.nan, math.nan, None, why=f"{type(e).__name__}: {e}")
    write_atomic(_point_path(vdd), json.dumps(asdict(pt), indent=1))
    return vdd, pt.why


def sweep(supplies: list[float], fresh: bool = False, parallel: int | None = None) -> list[Point]:
    """Every point not yet kept (all with `fresh`), `parallel` at a time (default: half the CPUs),
    two Monte Carlo workers each (a point's search also judges its candidates side by side), in the
    order given."""
    cpus = workers()
    par = parallel or max(1, cpus // 2)
    jobs = 2 if cpus >= 2 else 1
    order = [v for v in supplies if fresh or not _point_path(v).exists()]
    t0 = time.monotonic()
    if order and (fresh or not STARTED.exists()):
        write_atomic(STARTED, f"{time.time():.0f}\n")
    if order:
        with ProcessPoolExecutor(max_workers=min(par, len(order))) as ex:
            for vdd, why in ex.map(_one, order, [jobs] * len(order)):
                print(f"supply {vdd:.3f} V done at {time.monotonic() - t0:.0f} s" + (f": {why}" if why else ""),
                      file=sys.stderr, flush=True)
    return [load_point(_point_path(v)) for v in supplies]


# ---------------------------------------------------------------------------------------------
# The choice and the table

def e_op_of(f: Figures | None, alpha: float) -> float:
    return f.e_op_fj[alpha_key(alpha)] if f is not None else math.inf


def v_opt(points: list[Point], alpha: float, chain: str) -> Point:
    """The point of least E_op at `alpha` for `chain` ("minimum" | "constant_yield")."""
    return min(points, key=lambda p: e_op_of(getattr(p, chain), alpha))


def table_toml(points: list[Point], spec: Spec, wall_s: float, cpus: int) -> str:
    sw = spec.sweep
    chosen = v_opt(points, sw.alpha, "constant_yield")
    lines = ["# The supply sweep (asyield.supply, `make supply`): data the tests read. Do not edit.",
             'schema = "asyield.supply/1"', f'cell = "{CELL}"', 'corner = "tt_025C"',
             f"alphas = [{', '.join(alpha_key(a) for a in sw.alphas)}]", f"alpha = {sw.alpha:g}",
             f"chosen = {chosen.vdd:g}", f"wall_s = {wall_s:.0f}", f"cpus = {cpus}", ""]
    for p in points:
        lines += ["[[point]]", f"vdd = {p.vdd:g}", f"fo4_floor_ns = {p.fo4_floor_ns:.2f}",
                  f"fo4_limit_ns = {p.fo4_limit_ns:g}", f'why = {json.dumps(p.why)}',
                  f"references = {_inline({k: _inline(v) for k, v in p.references.items()})}",
                  f"inv = {_inline(p.inv)}", f"ref_binding = {json.dumps(p.ref_binding)}",
                  f"inv_binding = {json.dumps(p.inv_binding)}", f"ref_evaluations = {p.ref_evaluations}",
                  f"inv_evaluations = {p.inv_evaluations}", f"seconds = {p.seconds:.0f}"]
        for name in ("minimum", "constant_yield"):
            f = getattr(p, name)
            if f is None:
                continue
            lines += [f"[point.{name}]", f"widths = {_inline(f.widths)}", f"t_chain_ns = {f.t_chain_ns:.6g}",
                      f"e_dyn_fj = {f.e_dyn_fj:.6g}", f"p_leak_pw = {f.p_leak_pw:.6g}",
                      "e_op_fj = " + _inline({f'"{k}"': f"{v:.6g}" for k, v in f.e_op_fj.items()})]
        lines.append("")
    return "\n".join(lines)


def load_table(path: Path = TABLE) -> tuple[dict, list[Point]]:
    """The committed sweep table: its header and its points."""
    from .data import load_toml
    doc = load_toml(path, "asyield.supply/1")
    pts = []
    for d in doc["point"]:
        figs = {k: Figures(**{**d[k], "seconds": 0.0}) if k in d else None for k in ("minimum", "constant_yield")}
        pts.append(Point(d["vdd"], d["fo4_floor_ns"], d["fo4_limit_ns"], figs["minimum"], figs["constant_yield"],
                         {k: dict(v) for k, v in d["references"].items()}, dict(d["inv"]), d["why"],
                         d["ref_binding"], d["inv_binding"], d["ref_evaluations"], d["inv_evaluations"],
                         d["seconds"]))
    head = {k: v for k, v in doc.items() if k != "point"}
    return head, pts


STEP = "supply"
E_OP_REL = 0.02                 # the tolerance on E_op, re-simulated against the table


def check_e_op(row: Figures, got: Figures, vdd: float, rel: float = E_OP_REL) -> StepResult:
    """E_op at every alpha of a re-simulated chain against the committed row, within `rel`."""
    dev = {a: got.e_op_fj[a] / row.e_op_fj[a] - 1.0 for a in row.e_op_fj}
    worst = max(dev, key=lambda a: abs(dev[a]))
    ok = all(abs(d) <= rel for d in dev.values()) and got.widths == row.widths
    return StepResult(STEP, ok, f"chain at {vdd:.3f} V, widths {got.widths} (table {row.widths}): "
                      + ", ".join(f"E_op({a}) {got.e_op_fj[a]:.4f} fJ vs {row.e_op_fj[a]:.4f} ({dev[a]:+.2%})"
                                  for a in row.e_op_fj)
                      + f"; worst {dev[worst]:+.2%} {'within' if ok else 'NOT within'} {rel:.0%}",
                      {"deviation": dev})


def check_choice(head: dict, points: list[Point], spec: Spec) -> StepResult:
    """The spec's supply is the table's chosen point, and that point is the constant-yield chain's
    least E_op at the spec's alpha (the table's alpha too)."""
    best = v_opt(points, spec.sweep.alpha, "constant_yield")
    e = {p.vdd: e_op_of(p.constant_yield, spec.sweep.alpha) for p in points}
    ok = (math.isfinite(e[best.vdd]) and abs(head["chosen"] - best.vdd) < 1e-9 and abs(spec.vdd - best.vdd) < 1e-9
          and abs(head["alpha"] - spec.sweep.alpha) < 1e-12)
    return StepResult(STEP, ok, f"alpha {spec.sweep.alpha:g} (table {head['alpha']:g}): least constant-yield "
                      f"E_op {e[best.vdd]:.4f} fJ at {best.vdd:.3f} V; the table chose {head['chosen']:g} V, "
                      f"the spec's supply is {spec.vdd:g} V", {"best": best.vdd})


def check_inv(points: list[Point], spec: Spec, committed: dict[str, dict[str, int]]) -> StepResult:
    """The chosen point's widths (inv_1 and the references) are the library's committed sizes."""
    p = next((p for p in points if abs(p.vdd - spec.vdd) < 1e-9), None)
    if p is None:
        return StepResult(STEP, False, f"the table has no point at the spec's supply {spec.vdd:g} V")
    want = {CELL: p.inv, **p.references}
    bad = {c: (w, committed.get(c)) for c, w in want.items() if committed.get(c) != w}
    return StepResult(STEP, not bad, f"at {p.vdd:.3f} V the sweep sized " + ", ".join(
        f"{c} {w}" for c, w in want.items()) + ("; the committed sizes agree" if not bad else
                                                 f"; the committed sizes differ: {bad}"))


def _inline(d: dict) -> str:
    return "{ " + ", ".join(f"{k} = {v}" for k, v in d.items()) + " }" if d else "{}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m asyield supply", description=__doc__.splitlines()[0])
    ap.add_argument("--vdd", type=float, nargs="*", help="these supplies only (default: the spec's sweep)")
    ap.add_argument("--fresh", action="store_true", help="rerun points already kept in build/supply/points")
    ap.add_argument("--parallel", type=int, help="points side by side (default: half the CPUs)")
    ap.add_argument("--report", action="store_true", help="write reports/supply/ from the kept points")
    a = ap.parse_args(argv)
    spec = load_spec()
    supplies = a.vdd or sweep_supplies(spec)
    points = sweep(supplies, a.fresh, a.parallel)
    points.sort(key=lambda p: p.vdd)
    supplies = sorted(supplies)
    wall = max(_point_path(v).stat().st_mtime for v in supplies) - float(STARTED.read_text())
    for p in points:
        print(f"{p.vdd:.3f} V: " + (p.why or f"refs {p.references} inv {p.inv}"))
    if a.report:
        from .supply_report import write_report
        for path in write_report(points, spec, wall, workers()):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
