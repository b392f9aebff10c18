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

import math
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .errors import AsyError
from .paths import REPO, run_dir, write_atomic
from .spec import Spec, load_spec
from .tech import Corner, Tech, load_tech, vdd_tag
from .topology import Cell, load_cell

REPORTS = REPO / "reports"
GROW_STEPS = 4          # grid steps per growth move; the shrink phase then refines by one step
# The search's measure of progress while the yield fails is the binding case's margin, SNM mean -
# MARGIN_SIGMA x SNM sd (V): it rises as the mean rises and as the spread falls. (SNM mean/sd does
# not serve where the mean is below zero: there a smaller spread makes it more negative, and a
# search led by it at 0.45 V grew the wrong group.) Once the yield is met and the delay is not, the
# measure is the FO4 (the margin says nothing of it). The search gives up (no passing design) when
# the margin has not risen by STALL_GAIN x the SNM sd (or the FO4 not fallen by STALL_GAIN of
# itself) over STALL_ROUNDS growth rounds: near the low end of the supply sweep a cell's SNM
# against references that only just pass each other stops improving however wide it grows.
MARGIN_SIGMA = 3.0
STALL_ROUNDS = 3
STALL_GAIN = 0.05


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
    p_upper: float = float("nan")    # the bound estimator's P(fail) bound at the binding case (nan: point)
    method: str = ""                 # how the binding case was judged ("point", "normal bound", ...)
    yield_ok: bool = False
    delay_ok: bool = False

    @property
    def margin(self) -> float:
        """SNM mean - MARGIN_SIGMA x SNM sd at the binding case (V): the search's measure of progress.
        -inf where no sample has even a dip where the missing lobe would be (every SNM is the 0.0 of
        montecarlo.butterfly_lobes): no measure of how far the design is from passing, the worst."""
        if self.snm_sd == 0 and self.snm_mean <= 0:
            return -math.inf
        return self.snm_mean - MARGIN_SIGMA * self.snm_sd


@dataclass
class SizingResult:
    cell: str
    vdd: float
    samples: int
    seed: int
    corners: list[str]
    chosen: Evaluation
    minimality: dict[str, dict] = field(default_factory=dict)  # group -> the next smaller drawable width and its verdict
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
    (`fo4_max_ns`: the limit per series device, None: the spec's; inf: no delay limit). The yield
    verdict is montecarlo.judge's, by the spec's estimator (the bound one reruns a corner with more
    samples where a tail check fails)."""
    from .extract import extract
    from .layout import LayoutError, draw
    from .montecarlo import judge, rerun_once, run_corners

    c = cell.with_widths(widths)
    rd = run_dir(cell.name, "size", f"{vdd_tag(vdd)}/{tag}")
    try:
        lay = draw(c, tech, rd / f"{spec.cell_name(cell.name)}.gds")
    except LayoutError as e:
        return Evaluation(widths, False, f"not drawable: {e}", drawable=False)
    ext = extract(lay.gds, lay.top, rd / "extract", parasitics=True)

    def runs(ks: tuple[Corner, ...], n: int) -> list:
        return run_corners(ext.spice, c, vdd, ks, n, seed, refs=refs)

    yg, _ = judge(runs(corners, samples), spec, lambda k: rerun_once(("cell", str(ext.spice), k, vdd, seed, refs),
                                                                 lambda: runs((tech.corner(k),), spec.bound.fallback_samples)))
    return _judged(widths, yg, samples, [(c, ext.spice)], vdd, spec, tech, rd, fo4_max_ns)


def _judged(widths: dict[str, int], yg, samples: int, drawn: list, vdd: float, spec: Spec, tech: Tech,
            rd: Path, fo4_max_ns: float | None) -> Evaluation:
    """The Evaluation from the yield gate's verdict (montecarlo.judge) and, where it passes, the FO4
    delay limit of each drawn (cell, netlist) at the spec's delay corner."""
    from dataclasses import replace as dc_replace

    from .delay import delay_gate, fo4_delay
    d = yg.data
    whys, fo4s, delay_ok = [yg.why], [], True
    for c, net in drawn:
        limit = spec.fo4_limit_ns(c) if fo4_max_ns is None else fo4_max_ns * _depth(c)
        if limit == float("inf"):
            whys.append("no delay limit")
            continue
        if not yg.passed:
            # the candidate fails on yield already; its delay decides nothing (and the slow corner's
            # FO4 is the longest simulation of an evaluation)
            whys.append("FO4 not measured (the yield gate fails)")
            break
        fo4 = fo4_delay(net, c, tech.corner(spec.delay_corner), vdd, rd / f"delay_{c.name}")
        dg = delay_gate(fo4, dc_replace(spec, fo4_max_ns=limit))
        fo4s.append(fo4.worst_ns)
        delay_ok &= dg.passed
        whys.append(f"{c.name}: {dg.why}" if len(drawn) > 1 else dg.why)
    return Evaluation(widths, yg.passed and delay_ok, "; ".join(whys), drawable=True,
                      snm_ratio=d["estimator"], fails=d["fails"], samples=d["samples"], worst_corner=d["corner"],
                      worst_condition=d["condition"], binding_side=d["side"], binding_reference=d["reference"],
                      snm_mean=d["mean_v"], snm_sd=d["sd_v"], fo4_ns=max(fo4s) if fo4s else float("nan"),
                      p_upper=d.get("p_upper", float("nan")), method=d.get("method", "point"),
                      yield_ok=yg.passed, delay_ok=delay_ok)


def _depth(cell: Cell) -> int:
    from .topology import depth
    return max(depth(cell.pulldown), depth(cell.pullup))


# ---------------------------------------------------------------------------------------------
# Drawable widths. A group wider than one finger is drawn as k equal fingers (asyield.layout), so not
# every width is drawable (e.g. an nfet between one finger's 0.51 um and two fingers of 0.42 um).
# Partial columns give each group its own finger count, so growing one group leaves its partner
# (the other network's group of the same inputs) alone where the arrangement routes; where it does
# not, the partner may rise to the same finger count.

def drawable(cell: Cell, widths: dict[str, int]) -> str:
    """'' when the layout generator can draw `cell` at `widths`, else its reason."""
    from .layout import LayoutError, plan_cell
    try:
        plan_cell(cell.with_widths(widths), load_tech())
    except LayoutError as e:
        return str(e)
    return ""


def _limits():
    from .layout import Rules, finger_limits
    t = load_tech()
    return finger_limits(t, Rules(t))


def _row(g) -> str:
    return "n" if g.network == "pulldown" else "p"


def grow_to_drawable(cell: Cell, widths: dict[str, int], group: str, tries: int = 12) -> dict[str, int] | None:
    """The least-area drawable widths with `group` at least widths[group] and every other group at
    least its width: `group` goes to its next drawable finger widths, alone where that draws, else
    with partners sharing its inputs raised to the same finger count. None within `tries` candidates (limit by count)."""
    from .layout.plan import drawable_widths, finger_options
    lim = _limits()
    g0 = cell.group(group)
    cands = [w for w in drawable_widths(lim.lo[_row(g0)], lim.hi[_row(g0)]) if w >= widths[group]][:tries]
    for wg in cands:
        w = {**widths, group: wg}
        if not drawable(cell, w):
            return w
        f = finger_options(wg, lim.lo[_row(g0)], lim.hi[_row(g0)])[0]
        for g in cell.groups:
            if g.name != group and set(g.inputs) & set(g0.inputs):
                lo, hi = lim.lo[_row(g)], lim.hi[_row(g)]
                if not (w[g.name] % f == 0 and lo <= w[g.name] // f <= hi):
                    w[g.name] = max(w[g.name], lo * f)
                    w[g.name] += (-w[g.name]) % f
        if not drawable(cell, w):
            return w
    return None


def grow_step(cell: Cell, widths: dict[str, int], group: str, steps: int) -> dict[str, int] | None:
    """One growth move of `group` by about `steps`: the next drawable widths at or past the target,
    unless that needs other groups raised (or nothing draws there), when the widest width of the
    group alone short of the target is taken instead (e.g. the top of its current finger count)."""
    target = widths[group] + steps
    got = grow_to_drawable(cell, {**widths, group: target}, group)
    alone = got is not None and all(got[g] == widths[g] for g in widths if g != group)
    if alone:
        return got
    for w in range(target - 1, widths[group], -1):
        c = {**widths, group: w}
        if not drawable(cell, c):
            return c
    return got


def next_smaller(cell: Cell, widths: dict[str, int], group: str, floor: int) -> tuple[dict[str, int] | None, str]:
    """The largest drawable width of `group` below its current one (others unchanged), or None and why:
    the floor, or no drawable width between the floor and the current one (the finger gap)."""
    w0 = widths[group]
    if w0 - 1 < floor:
        return None, f"one step smaller ({w0 - 1} steps) is below the floor ({floor} steps)"
    first_why = ""
    for w in range(w0 - 1, floor - 1, -1):
        c = {**widths, group: w}
        why = drawable(cell, c)
        if not why:
            return c, ""
        first_why = first_why or why
    return None, (f"no drawable width from the floor ({floor} steps) to {w0 - 1} steps; one step smaller: "
                  f"{first_why}")


# ---------------------------------------------------------------------------------------------
# The search (one cell, or the reference pair: variables are "cell.group" there).

def _search(floors: dict[str, int], ev, area, grow, smaller, max_evals: int, who: str,
            corners: tuple[Corner, ...], start: dict[str, int] | None = None):
    """Grow from `start` (default the floors) until a candidate passes (each round tries every variable, side by side,
    and takes the least-area passing move, else the one buying the most SNM margin (Evaluation.margin)
    per unit of gate area; no passing design once the margin stops improving: STALL_ROUNDS), then bring each variable down to its smallest passing drawable width (k-ary search with the
    others held). ev(widths, tag, corners) -> Evaluation; grow(widths, var, steps) and
    smaller(widths, var) give drawable neighbours (or None, and why). Limits by count (max_evals).

    Screening: candidates are judged first at the corners that have bound so far (the floor's worst
    corner to start with) and only a candidate that passes there is judged at every corner; a corner
    that fails it joins the screen. A failure at one corner is a failure, so every 'fails' verdict is
    exact, and every 'passes' verdict is at every corner."""
    history: list[Evaluation] = []
    seen: dict[tuple, Evaluation | None] = {}
    lock = threading.Lock()
    screen: list[Corner] = []
    by_name = {c.name: c for c in corners}

    def run(w: dict[str, int], ks: tuple[Corner, ...]) -> Evaluation:
        key = (tuple(sorted(w.items())), tuple(c.name for c in ks))
        with lock:
            mine = key not in seen
            if mine:
                if len(history) >= max_evals:
                    raise AsyError(f"sizing {who}: no passing design within {max_evals} evaluations")
                seen[key] = None
                tag = f"e{len(history):03d}"
                history.append(None)
                idx = len(history) - 1
        if mine:
            e = ev(w, tag, ks)
            with lock:
                seen[key], history[idx] = e, e
            # progress on stderr: the search runs for minutes
            print(f"sizing {who} {tag} {w} at {len(ks)} corner(s): {'PASS' if e.passed else 'fail'} "
                  f"mean/sd {e.snm_ratio:.2f} fails {e.fails} at {e.worst_corner} {e.worst_condition} "
                  f"({e.binding_side}); fo4 {e.fo4_ns:.0f} ns", file=sys.stderr, flush=True)
        while seen[key] is None:          # another thread is evaluating it
            time.sleep(0.2)
        return seen[key]

    def judge(w: dict[str, int]) -> Evaluation:
        ks = tuple(screen) or corners
        e = run(w, ks)
        if e.passed and ks != corners:
            e = run(w, corners)
            if not e.passed and e.worst_corner in by_name and by_name[e.worst_corner] not in screen:
                with lock:
                    screen.append(by_name[e.worst_corner])
        return e

    def judge_all(ws: list[dict[str, int]]) -> list[Evaluation]:
        with ThreadPoolExecutor(max_workers=max(1, len(ws))) as ex:
            return list(ex.map(judge, ws))

    start = dict(start or floors)
    cur = run(start, corners)                       # the start at every corner: where it binds
    if cur.drawable and cur.worst_corner in by_name:
        screen.append(by_name[cur.worst_corner])
    if not cur.drawable:
        cands = [w for v in start if (w := grow(start, v, 0))]
        ok = [m for m in judge_all(cands) if m.drawable]
        if not ok:
            raise AsyError(f"sizing {who}: the floors are not drawable: {cur.why}")
        cur = min(ok, key=lambda m: area(m.widths))
    track: list[float] = []           # the measure of progress, since the phase began
    phase = ""
    while not cur.passed:
        # the phase: the yield (progress: the margin rises) or, once it is met, the delay (the FO4 falls)
        now = "delay" if cur.yield_ok else "yield"
        if now != phase:
            phase, track = now, []
        track.append(cur.margin if phase == "yield" else -cur.fo4_ns)
        _stalled(track, cur, phase, who)
        cands = [w for v in cur.widths if (w := grow(cur.widths, v, max(GROW_STEPS, cur.widths[v] // 4)))]
        moves = [m for m in judge_all(cands) if m.drawable]
        if not moves:
            raise AsyError(f"sizing {who}: no drawable growth from {cur.widths}: {cur.why}")
        passing = [m for m in moves if m.passed]
        base = area(cur.widths)
        fast = [m for m in moves if m.yield_ok and m.fo4_ns == m.fo4_ns] if phase == "delay" else []
        met = [m for m in moves if m.yield_ok] if phase == "yield" else []
        if passing:
            cur = min(passing, key=lambda m: area(m.widths))
        elif met:
            # the yield is met by some move: the least-area one, and the delay phase follows (a move
            # still failing the yield, however much margin it buys per area, is not nearer a size:
            # aoi21_1 at 0.475 V grew n_b past a move meeting the yield and stalled on the margin)
            cur = min(met, key=lambda m: area(m.widths))
        elif fast:
            # the yield is met and the delay is not: the move keeping the yield that cuts the FO4 most
            # per unit of area (the margin says nothing of the delay)
            cur = max(fast, key=lambda m: (cur.fo4_ns - m.fo4_ns) / max(area(m.widths) - base, 1))
        else:
            # the yield fails at every move: the one buying the most margin per unit of area
            cur = max(moves, key=lambda m: (m.margin - cur.margin) / max(area(m.widths) - base, 1))
    # shrink each variable in turn, and again while any moved: a group brought down can let another
    # go lower (nand2_1 at 0.475 V: its nfets bisected with the pfets at 52 stopped at 138; the pfets
    # then went to 42, where 137 passes). Each pass costs evaluations, so max_evals bounds it.
    while True:
        before = dict(cur.widths)
        for v in list(cur.widths):
            cur = _bisect_down(cur, v, judge, smaller, floors[v])
        if cur.widths == before:
            break
    minimality = {}
    for v in cur.widths:
        w, why = smaller(cur.widths, v)
        if w is None:
            minimality[v] = {"width": cur.widths[v] - 1, "drawable": False, "passed": False, "why": why}
        else:
            m = judge(w)
            minimality[v] = {"width": w[v], "drawable": True, "passed": m.passed, "corner": m.worst_corner,
                             "condition": m.worst_condition, "yield_ok": m.yield_ok, "delay_ok": m.delay_ok,
                             "snm_ratio": m.snm_ratio, "fails": m.fails,
                             "why": ("NOT MINIMAL: the next smaller drawable width passes: " if m.passed else
                                     "the next smaller drawable width fails: ") + m.why}
    return cur, minimality, [h for h in history if h is not None]


def _stalled(track: list[float], cur: Evaluation, phase: str, who: str) -> None:
    """No passing design (AsyError) when the phase's measure has not risen enough over the last
    STALL_ROUNDS growth rounds: the margin by STALL_GAIN x the SNM sd, or the FO4 by STALL_GAIN of
    itself."""
    if len(track) <= STALL_ROUNDS:
        return
    need = STALL_GAIN * (cur.snm_sd if phase == "yield" else cur.fo4_ns)
    best = max(track[-STALL_ROUNDS:])
    if best > -math.inf and best >= track[-STALL_ROUNDS - 1] + need:
        return
    if phase == "yield":
        seen = " -> ".join(f"{m * 1e3:.2f}" for m in track[-STALL_ROUNDS - 1:])
        raise AsyError(f"sizing {who}: no passing design: the binding SNM margin (mean - {MARGIN_SIGMA:g} sd) "
                       f"stopped improving ({seen} mV over the last {STALL_ROUNDS} growth rounds, less than "
                       f"{STALL_GAIN:g} sd = {need * 1e3:.2f} mV) at {cur.widths}: {cur.why}")
    seen = " -> ".join(f"{-f:.0f}" for f in track[-STALL_ROUNDS - 1:])
    raise AsyError(f"sizing {who}: no passing design: the yield gate passes where it was judged (at "
                   f"{cur.worst_corner}) but the FO4 stopped falling ({seen} ns "
                   f"over the last {STALL_ROUNDS} growth rounds, less than {STALL_GAIN:.0%}) at {cur.widths}: "
                   f"{cur.why}")


def _bisect_down(cur: Evaluation, v: str, run, smaller, floor: int, k: int = 4) -> Evaluation:
    """The smallest passing drawable width of `v` below cur (others held): a k-ary search over the
    widths from `floor` up, k candidates judged side by side per step (passing is taken as monotonic
    in width there). A probe at width x is the largest drawable width at or below x (smaller()), found
    when probed: the planner takes seconds per width at a wide cell, and walking every width from
    the top to the floor first took the aoi21_1 search minutes per variable."""
    best = cur
    lo, hi = floor - 1, cur.widths[v]     # widths <= lo fail or do not draw; hi passes
    while hi - lo > 1:
        xs = sorted({lo + (hi - lo) * (j + 1) // (k + 1) for j in range(k)} - {lo, hi}) if hi - lo > k + 1 else \
            list(range(lo + 1, hi))
        probes: dict[int, dict[str, int]] = {}
        for x in xs:
            w, _ = smaller({**cur.widths, v: x + 1}, v)
            if w is not None and w[v] > lo:
                probes[x] = w
        none_below = [x for x in xs if x not in probes]
        if none_below:                     # nothing drawable in (lo, x]
            lo = max(none_below)
        todo = sorted({p[v]: p for x, p in probes.items() if x > lo}.items())
        if not todo:
            continue
        with ThreadPoolExecutor(max_workers=len(todo)) as ex:
            res = dict(zip([w for w, _ in todo], ex.map(lambda t: run(t[1]), todo)))
        passing = [w for w in res if res[w].passed]
        if passing:
            hi = min(passing)
            best = res[hi]
        # a failing probe at drawable width d from x: (d, x] does not draw, so lo moves to x
        failed_x = [x for x, p in probes.items() if p[v] in res and not res[p[v]].passed and p[v] < hi]
        if failed_x:
            lo = max(lo, max(failed_x))
    return best


def search(cell_name: str, vdd: float | None = None, samples: int | None = None, seed: int | None = None,
           corners: tuple[Corner, ...] | None = None, max_evals: int = 80,
           fo4_max_ns: float | None = None, refs: tuple | None = None, spec: Spec | None = None) -> SizingResult:
    """Least gate-area drawable widths that pass, locally minimal. Limits by count (max_evals).
    `refs`: the butterfly references (montecarlo.Reference pair), default the library's; `spec`
    the library's unless given (the supply sweep passes its own delay limit)."""
    from .montecarlo import reference_names
    spec, tech = spec or load_spec(), load_tech()
    cell = load_cell(cell_name)
    vdd = spec.vdd if vdd is None else vdd
    samples = spec.ci_samples if samples is None else samples
    seed = spec.seed if seed is None else seed
    corners = tech.corners if corners is None else corners
    floors = {g.name: g.floor_steps for g in cell.groups}
    start = cell.widths()           # the topology's width_steps: the floors unless the file states a start

    def ev(w, tag, ks):
        return evaluate(cell, w, vdd, ks, samples, seed, spec, tech, tag, fo4_max_ns, refs)

    def grow(w, v, steps):
        return grow_step(cell, w, v, steps) if steps else grow_to_drawable(cell, w, v)

    cur, minimality, history = _search(floors, ev, lambda w: gate_area_steps(w, cell), grow,
                                       lambda w, v: next_smaller(cell, w, v, floors[v]), max_evals,
                                       f"{cell_name} at {vdd:.3f} V",
                                       tuple(corners), start)
    names = {r.side: r.name for r in refs} if refs else reference_names(spec)
    return SizingResult(cell_name, vdd, samples, seed, [c.name for c in corners], cur, minimality, history, names)


# ---------------------------------------------------------------------------------------------
# The references' rule: nand3_1 and nor3_1 are sized together, each judged against the other (the
# butterfly of nand3_1 against mirrored nor3_1, both with mismatch), least total gate area such that
# the pair passes the gate at every corner and both meet the delay limit; then they are held fixed.

def evaluate_pair(cells: dict[str, Cell], widths: dict[str, int], vdd: float, corners: tuple[Corner, ...],
                  samples: int, seed: int, spec: Spec, tech: Tech, tag: str,
                  fo4_max_ns: float | None = None) -> Evaluation:
    """Draw and extract both references at `widths` ("cell.group" keys) and judge the pair (each
    against the other, montecarlo.judge by the spec's estimator) and each one's FO4 limit."""
    from .extract import extract
    from .layout import LayoutError, draw
    from .montecarlo import judge, pair_corners, references

    names = reference_names_of(cells)
    nets, sized = {}, {}
    rd = run_dir(names["high"], "size", f"{vdd_tag(vdd)}/pair_{tag}")
    for side, name in names.items():
        c = cells[name].with_widths({k.split(".", 1)[1]: v for k, v in widths.items() if k.startswith(name + ".")})
        try:
            lay = draw(c, tech, rd / name / f"{spec.cell_name(name)}.gds")
        except LayoutError as e:
            return Evaluation(widths, False, f"not drawable: {e}", drawable=False)
        nets[side] = extract(lay.gds, lay.top, rd / name / "extract", parasitics=True).spice
        sized[side] = c
    refs = references(nets, sized)
    key = ("pair",) + tuple(str(n) for n in nets.values())
    yg, _ = judge(pair_corners(vdd, corners, samples, seed, refs), spec,
                  lambda k: rerun_once(key + (k, vdd, seed), lambda: pair_corners(vdd, (tech.corner(k),),
                                                                               spec.bound.fallback_samples, seed, refs)))
    return _judged(widths, yg, samples, [(sized[s], nets[s]) for s in names], vdd, spec, tech, rd, fo4_max_ns)


def reference_names_of(cells: dict[str, Cell]) -> dict[str, str]:
    from .montecarlo import reference_names
    names = reference_names()
    missing = set(names.values()) - set(cells)
    if missing:
        raise AsyError(f"the reference pair needs {sorted(missing)}")
    return names


def search_references(vdd: float | None = None, samples: int | None = None, seed: int | None = None,
                      corners: tuple[Corner, ...] | None = None, max_evals: int = 80,
                      fo4_max_ns: float | None = None, spec: Spec | None = None) -> tuple[SizingResult, SizingResult]:
    """Size nand3_1 and nor3_1 together by the references' rule; one SizingResult per cell (same
    evaluation, the widths split by cell)."""
    from .montecarlo import reference_names
    spec, tech = spec or load_spec(), load_tech()
    names = reference_names(spec)
    cells = {n: load_cell(n) for n in names.values()}
    vdd = spec.vdd if vdd is None else vdd
    samples = spec.ci_samples if samples is None else samples
    seed = spec.seed if seed is None else seed
    corners = tech.corners if corners is None else corners
    floors = {f"{n}.{g.name}": g.floor_steps for n, c in cells.items() for g in c.groups}

    def split(w):
        return {n: {k.split(".", 1)[1]: v for k, v in w.items() if k.startswith(n + ".")} for n in cells}

    def join(parts):
        return {f"{n}.{g}": v for n, ws in parts.items() for g, v in ws.items()}

    def grow(w, v, steps):
        n, g = v.split(".", 1)
        parts = split(w)
        got = (grow_step(cells[n], parts[n], g, steps) if steps else
               grow_to_drawable(cells[n], parts[n], g))
        return join({**parts, n: got}) if got else None

    def smaller(w, v):
        n, g = v.split(".", 1)
        parts = split(w)
        got, why = next_smaller(cells[n], parts[n], g, cells[n].group(g).floor_steps)
        return (join({**parts, n: got}) if got else None), why

    def area(w):
        return sum(gate_area_steps(ws, cells[n]) for n, ws in split(w).items())

    def ev(w, tag, ks):
        return evaluate_pair(cells, w, vdd, ks, samples, seed, spec, tech, tag, fo4_max_ns)

    cur, minimality, history = _search(floors, ev, area, grow, smaller, max_evals,
                                       f"the reference pair at {vdd:.3f} V",
                                       tuple(corners))
    out = []
    for n in cells:
        mine = {k.split(".", 1)[1]: v for k, v in minimality.items() if k.startswith(n + ".")}
        ch = dc_replace_widths(cur, split(cur.widths)[n])
        out.append(SizingResult(n, vdd, samples, seed, [c.name for c in corners], ch, mine, history,
                                {"pair": " vs ".join(names.values())}))
    return tuple(out)  # type: ignore[return-value]


def dc_replace_widths(ev: Evaluation, widths: dict[str, int]) -> Evaluation:
    from dataclasses import replace as dc_replace
    return dc_replace(ev, widths=widths)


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
             *([f"start = {_toml_value(res.history[0].widths)}"] if res.history else []),
             f"references = {_toml_value(res.references)}",
             f'binding = "{ch.worst_corner} / {ch.worst_condition} / {ch.binding_side} ({ch.binding_reference})"',
             "", "[chosen]"]
    for k, v in asdict(ch).items():
        if isinstance(v, float) and v != v:
            continue
        lines.append(f"{k} = {_toml_value(v)}")
    for g, m in res.minimality.items():
        lines += ["", f'[minimality."{g}"]'] + [f"{k} = {_toml_value(v)}" for k, v in m.items()
                                                if not (isinstance(v, float) and v != v)]
    return "\n".join(lines) + "\n"


def write_report(res: SizingResult) -> Path:
    return write_report_to(res, sizing_report_path(res.cell))


def write_report_to(res: SizingResult, path: Path) -> Path:
    return write_atomic(path, report_text(res))
