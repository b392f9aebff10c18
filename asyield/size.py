"""Sizing: the constant-yield search over a cell's device groups.

A candidate is a width (in grid steps) per device group. Each candidate is drawn, extracted with
parasitics and judged: the Monte Carlo butterfly gate against the references nand3_1 and nor3_1 at
every corner of the list and every input condition (the worst (corner, condition) decides; the report
names it and the binding reference side) and the FO4 delay limit at the spec's delay corner. The search starts at the floors, grows
the group that buys the most SNM margin per unit of gate area until the gate passes, then shrinks
each group one grid step at a time while it still passes. The result is locally minimal: every
one-step shrink either goes below a floor or fails the yield or delay limit, and the evidence for
each is written into the committed sizing report (reports/<cell>/sizing.toml).
"""
from __future__ import annotations

import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .errors import AsyError
from .paths import REPO, run_dir, write_atomic
from .spec import Spec, load_spec
from .tech import Corner, Tech, load_tech
from .topology import Cell, load_cell

REPORTS = REPO / "reports"
GROW_STEPS = 4          # grid steps per growth move; the shrink phase then refines by one step


@dataclass(frozen=True)
class Evaluation:
    widths: dict[str, int]          # group -> grid steps
    passed: bool
    why: str
    drawable: bool = True
    snm_ratio: float = float("nan")  # worst corner SNM mean / sd
    fails: int = -1                  # raw failures at the worst corner
    samples: int = 0
    worst_corner: str = ""
    worst_condition: str = ""        # the input condition that binds there (e.g. "tied")
    binding_side: str = ""           # "high" (V_IH, nand3_1) | "low" (V_IL, nor3_1) | "pair"
    binding_reference: str = ""      # the reference cell of that side
    snm_mean: float = float("nan")
    snm_sd: float = float("nan")
    fo4_ns: float = float("nan")     # max(tpLH, tpHL) at the delay corner
    yield_ok: bool = False
    delay_ok: bool = False


@dataclass
class SizingResult:
    cell: str
    vdd: float
    samples: int
    seed: int
    corners: list[str]
    chosen: Evaluation
    minimality: dict[str, str] = field(default_factory=dict)   # group -> why one step smaller fails
    history: list[Evaluation] = field(default_factory=list)
    references: dict[str, str] = field(default_factory=dict)     # side -> reference cell judged against


def sizing_report_path(cell_name: str) -> Path:
    return REPORTS / cell_name / "sizing.toml"


def sized_cell(cell_name: str) -> Cell:
    """The cell at the widths of its committed sizing report (the topology's widths before one exists)."""
    cell = load_cell(cell_name)
    p = sizing_report_path(cell_name)
    if p.exists():
        doc = tomllib.loads(p.read_text())
        return cell.with_widths({k: int(v) for k, v in doc["chosen"]["widths"].items()})
    return cell


def gate_area_steps(widths: dict[str, int], cell: Cell) -> int:
    """Total gate width (grid steps x devices): the area the search minimises.
    The cell footprint is a whole number of sites and rarely moves; gate area sets input
    capacitance and energy, so it breaks the ties."""
    return sum(widths[g.name] * len(g.transistors) for g in cell.groups)


def evaluate(cell: Cell, widths: dict[str, int], vdd: float, corners: tuple[Corner, ...], samples: int,
             seed: int, spec: Spec, tech: Tech, tag: str, fo4_max_ns: float | None = None,
             refs: tuple | None = None) -> Evaluation:
    """Draw, extract with parasitics, and judge one candidate: the butterfly yield gate at the worst
    (corner, input condition) of `corners` against the references (`refs`: montecarlo.Reference
    pair, default the library's nand3_1/nor3_1) and the FO4 limit at the spec's delay corner
    (`fo4_max_ns` None: the spec's limit; inf: no delay limit, for supplies other than the one the
    limit is specified at)."""
    from dataclasses import replace as dc_replace

    from .delay import delay_gate, fo4_delay
    from .extract import extract
    from .layout import LayoutError, draw
    from .montecarlo import yield_at, yield_gate

    c = cell.with_widths(widths)
    rd = run_dir(cell.name, "size", tag)
    try:
        lay = draw(c, tech, rd / f"{spec.cell_name(cell.name)}.gds")
    except LayoutError as e:
        return Evaluation(widths, False, f"not drawable: {e}", drawable=False)
    ext = extract(lay.gds, lay.top, rd / "extract", parasitics=True)
    mc = yield_at(ext.spice, c, vdd, corners, samples, seed, refs=refs)
    yg = yield_gate(mc, spec)
    limit = spec.fo4_max_ns if fo4_max_ns is None else fo4_max_ns
    if limit == float("inf"):
        fo4_ns, delay_ok, dwhy = float("nan"), True, "no delay limit at this supply"
    else:
        fo4 = fo4_delay(ext.spice, c, tech.corner(spec.delay_corner), vdd, rd / "delay")
        dg = delay_gate(fo4, dc_replace(spec, fo4_max_ns=limit))
        fo4_ns, delay_ok, dwhy = fo4.worst_ns, dg.passed, dg.why
    return Evaluation(widths, yg.passed and delay_ok, f"{yg.why}; {dwhy}", drawable=True, snm_ratio=mc.estimator,
                      fails=mc.fails, samples=samples, worst_corner=mc.corner, worst_condition=mc.condition,
                      binding_side=mc.side, binding_reference=mc.reference, snm_mean=mc.mean, snm_sd=mc.sd,
                      fo4_ns=fo4_ns, yield_ok=yg.passed, delay_ok=delay_ok)


def search(cell_name: str, vdd: float | None = None, samples: int | None = None, seed: int | None = None,
           corners: tuple[Corner, ...] | None = None, max_evals: int = 40,
           fo4_max_ns: float | None = None, refs: tuple | None = None) -> SizingResult:
    """Least gate-area widths that pass, locally minimal. Limits by count (max_evals). `refs`: the
    butterfly references (montecarlo.Reference pair), default the library's."""
    from .montecarlo import reference_names
    spec, tech = load_spec(), load_tech()
    cell = load_cell(cell_name)
    vdd = spec.vdd if vdd is None else vdd
    samples = spec.ci_samples if samples is None else samples
    seed = spec.seed if seed is None else seed
    corners = tech.corners if corners is None else corners
    floors = {g.name: g.floor_steps for g in cell.groups}
    history: list[Evaluation] = []
    seen: dict[tuple, Evaluation] = {}

    def ev(w: dict[str, int]) -> Evaluation:
        key = tuple(sorted(w.items()))
        if key not in seen:
            if len(history) >= max_evals:
                raise AsyError(f"sizing {cell_name}: no passing design within {max_evals} evaluations")
            seen[key] = evaluate(cell, w, vdd, corners, samples, seed, spec, tech, f"e{len(history):03d}",
                                     fo4_max_ns, refs)
            history.append(seen[key])
        return seen[key]

    cur = ev(dict(floors))
    while not cur.passed:
        moves = [ev({**cur.widths, g: cur.widths[g] + GROW_STEPS}) for g in cur.widths]
        moves = [m for m in moves if m.drawable]
        if not moves:
            raise AsyError(f"sizing {cell_name}: no drawable growth from {cur.widths}: {cur.why}")
        passing = [m for m in moves if m.passed]
        if passing:
            cur = min(passing, key=lambda m: gate_area_steps(m.widths, cell))
        else:
            base = gate_area_steps(cur.widths, cell)
            cur = max(moves, key=lambda m: (m.snm_ratio - cur.snm_ratio) / max(gate_area_steps(m.widths, cell) - base, 1)
                      if m.delay_ok or not cur.delay_ok else -1e9)
    shrunk = True
    while shrunk:
        shrunk = False
        for g in cur.widths:
            w = {**cur.widths, g: cur.widths[g] - 1}
            if w[g] >= floors[g] and (m := ev(w)).passed:
                cur, shrunk = m, True
    minimality = {}
    for g in cur.widths:
        w = {**cur.widths, g: cur.widths[g] - 1}
        if w[g] < floors[g]:
            minimality[g] = f"one step smaller ({w[g]} steps) is below the floor ({floors[g]} steps)"
        else:
            m = ev(w)
            minimality[g] = f"one step smaller fails: {m.why}"
    names = {r.side: r.name for r in refs} if refs else reference_names(spec)
    return SizingResult(cell_name, vdd, samples, seed, [c.name for c in corners], cur, minimality, history, names)


def _toml_value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, dict):
        return "{ " + ", ".join(f"{k} = {_toml_value(x)}" for k, x in v.items()) + " }"
    if isinstance(v, list):
        return "[" + ", ".join(_toml_value(x) for x in v) + "]"
    return '"' + str(v).replace("\\", "\\\\").replace('"', '\\"') + '"'


def report_text(res: SizingResult) -> str:
    """The short committed sizing report (TOML) from which the views are built."""
    tech = load_tech()
    ch = res.chosen
    lines = ["# Sizing evidence written by `make size` (asyield.size); the views are built from `chosen.widths`.",
             'schema = "asyield.sizing/1"', f'cell = "{res.cell}"', f"vdd = {res.vdd}",
             f"samples = {res.samples}", f"seed = {res.seed}", f"corners = {_toml_value(res.corners)}",
             f"width_step_um = {tech.width_step}", f"evaluations = {len(res.history)}",
             f"references = {_toml_value(res.references)}",
             f'binding = "{ch.worst_corner} / {ch.worst_condition} / {ch.binding_side} ({ch.binding_reference})"',
             "", "[chosen]"]
    for k, v in asdict(ch).items():
        if isinstance(v, float) and v != v:
            continue
        lines.append(f"{k} = {_toml_value(v)}")
    lines += ["", "[minimality]"] + [f"{g} = {_toml_value(w)}" for g, w in res.minimality.items()]
    return "\n".join(lines) + "\n"


def write_report(res: SizingResult) -> Path:
    return write_atomic(sizing_report_path(res.cell), report_text(res))
