"""Monte Carlo yield (issue #2 step g, issue #5 item 4): the butterfly static noise margin under the
kit's local mismatch, judged against the library's references, in ONE ngspice session per corner
with the models loaded once.

Method. The kit's `*_mm` sections give nfet_01v8_lvt and pfet_01v8 one mismatch term, in delvto:
    sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)
(continuous/models_fet.spice; the coefficient in continuous/models_global.spice; mismatch_factor in
the `<section>_mm` block of sky130.lib.spice). We read those from the kit files, load the plain corner
section once, read each device's base delvto there (it carries the corner shift), and per sample
`alter` every delvto to base + sigma * z with z ~ N(0,1) drawn by numpy from a fixed stream, then rerun
one DC sweep: every copy in the deck sits on the one swept input, so one sweep gives every curve.
tests/test_52_montecarlo.py checks this against N copies in the kit's *_mm section.

Criterion (thesis 2.2.1, Seevinck's method). A cell's VTC and a reference's mirrored VTC form a
butterfly; its SNM is the side of the largest square inscribed in the smaller lobe (a butterfly
without two lobes is a failure, its SNM minus the gap the missing lobe would have to close). Each
cell is judged against two references, the library's nand3_1 (the V_IH side) and nor3_1 (the V_IL
side; spec/library.toml [yield] reference_high / reference_low), inputs of the references tied; per
sample the smaller SNM counts. The cell's VTC is taken with all inputs tied and, for a function not
symmetric in its inputs, with each input swept alone at each sensitising assignment of the others
(`conditions`); every condition copy carries the cell's one set of draws (it is one physical cell),
each reference its own, drawn from a stream keyed by the reference alone, so every cell judged at a
corner sees the same reference samples. The gate applies to the worst (corner, condition). The
references themselves are sized by `pair_mc`: nand3_1 against mirrored nor3_1, both passing.
"""
from __future__ import annotations

import argparse
import itertools
import math
import os
import re
import sys
import threading
import time
import zlib
from collections.abc import Callable
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import TYPE_CHECKING

import numpy as np

from .errors import InputError, ToolError
from .paths import workers, REPO, kit, run_dir, write_atomic
from .result import StepResult
from .simulate import (OPTIONS, DeviceInstance, device_instances, model_lib, run_checked,
                       subckts, template)
from .spec import Spec, load_spec
from .tech import Corner, load_tech, vdd_tag, volts
from .topology import Cell, load_cell
from .verilog import Function, parse_function

if TYPE_CHECKING:
    from .globalmc import GlobalDraw, GlobalResult

STEP = "monte carlo yield"
# DC sweep of the common input: from 10 % below ground to 10 % above the supply, so that both stable
# points of the butterfly lie inside the swept range (the curves cross there, leaving a sliver beyond
# each that is not a lobe), in steps of VDD/SWEEP_POINTS_PER_VDD.
SWEEP_MARGIN = 0.10
SWEEP_POINTS_PER_VDD = 100      # 5 mV at 0.50 V: measured SNM within 0.05 mV of 0.5 mV steps, 1.4x faster than 2.5 mV
SNM_GRID = 2001                 # points along the 45-degree diagonal family used for the squares
REPORTS = REPO / "reports"


# ---------------------------------------------------------------------------------------------
# The kit's mismatch statistics, read from its files.

@dataclass(frozen=True)
class Mismatch:
    model: str
    coeff_name: str          # sw_mm_vth0_<model>
    coeff: float             # V*um
    factor: float            # mismatch_factor of the <section>_mm block
    agauss_sd: float         # AGAUSS(0, a, b): sd = a / b
    sources: tuple[str, ...]  # files the numbers came from

    def sigma(self, w: float, l: float, mult: float = 1.0) -> float:
        """Sigma of the delvto offset (V) for a device of w x l um (the kit's expression)."""
        return self.coeff * self.factor * self.agauss_sd / float(np.sqrt(l * w * mult))


_TERM = re.compile(r"(sw_mm_vth0_\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*"
                   r"AGAUSS\(\s*0\s*,\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*\)\s*/\s*"
                   r"sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)", re.I)


def _combined() -> Path:
    return kit() / "libs.tech/combined"


def kit_mismatch(model: str, section: str) -> Mismatch:
    """The mismatch term of `model` as the kit's `<section>_mm` applies it. InputError naming the
    file if the term, its coefficient or the mismatch factor is not found where expected."""
    return _kit_mismatch(model, section, str(kit()))


@lru_cache(maxsize=None)
def _kit_mismatch(model: str, section: str, kit_dir: str) -> Mismatch:
    from .simulate import kit_device_subckt, kit_models_file
    fet = kit_models_file()
    if not fet.exists():
        raise InputError(fet, model, "kit model file not found")
    sub = kit_device_subckt(model)
    text = " ".join(sub.body)
    delvto = re.search(r"\bdelvto\s*=\s*\{([^}]*)\}", text, re.I)
    if not delvto:
        raise InputError(fet, model, "no delvto expression in the device's subcircuit")
    terms = _TERM.findall(delvto.group(1))
    if len(terms) != 1 or terms[0][0].lower() != f"sw_mm_vth0_{model}".lower():
        raise InputError(fet, model, "delvto has not exactly one term sw_mm_vth0_<device>*mismatch_factor*"
                         f"MC_MM_SWITCH*AGAUSS(0,a,b)/sqrt(l*w*mult) (found {terms})")
    n_agauss = len(re.findall(r"agauss\s*\(", text, re.I))
    if n_agauss != 1:
        raise InputError(fet, model, f"{n_agauss} AGAUSS terms in the subcircuit; the delvto method "
                         "covers exactly one (the delvto term)")
    name, a, b = terms[0]
    glob = _combined() / "continuous/models_global.spice"
    if not glob.exists():
        raise InputError(glob, name, "kit file not found")
    m = re.search(rf"^\+?\s*{re.escape(name)}\s*=\s*([0-9.eE+-]+)", glob.read_text(), re.I | re.M)
    if not m:
        raise InputError(glob, name, "mismatch coefficient not found")
    lib = _combined() / "sky130.lib.spice"
    if not lib.exists():
        raise InputError(lib, f"{section}_mm", "kit file not found")
    blk = re.search(rf"^\.lib\s+{re.escape(section)}_mm\s*$(.*?)^\.endl", lib.read_text(), re.I | re.M | re.S)
    if not blk:
        raise InputError(lib, f"{section}_mm", "no such section")
    f = re.search(r"^\.param\s+mismatch_factor\s*=\s*([0-9.eE+-]+)", blk.group(1), re.I | re.M)
    sw = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*([0-9.eE+-]+)", blk.group(1), re.I | re.M)
    if not f or not sw or float(sw.group(1)) != 1.0:
        raise InputError(lib, f"{section}_mm", "mismatch_factor / MC_MM_SWITCH=1 not found in the section")
    return Mismatch(model, name, float(m.group(1)), float(f.group(1)), float(a) / float(b),
                    (str(fet), str(glob), str(lib)))


# ---------------------------------------------------------------------------------------------
# The butterfly and its inscribed square.

def butterfly_snm(vin: np.ndarray, y1: np.ndarray, y2: np.ndarray, n: int = SNM_GRID) -> tuple[float, bool]:
    """Seevinck's SNM of the butterfly made of curve 1 (vin, y1) and curve 2 mirrored (y2, vin).

    A square with sides parallel to the axes inscribed in a lobe bounded by two falling curves has
    two opposite corners on the curves, on one line y = x + c; its side is the x-distance between
    the curves along that line. d(c) = x1(c) - x2(c) changes sign at each crossing of the curves
    (two stable points and the metastable one); the runs of one sign between the first and last
    crossing are the lobes. SNM = the smaller lobe's largest |d|. Returns (snm, bistable). Without two
    lobes, snm = -(the smallest gap |d| at an interior dip of the merged run), i.e. how far the
    missing lobe is from reappearing, or 0.0 if there is no such dip.
    """
    pos, neg, bist = butterfly_lobes(vin, y1, y2, n)
    return min(pos, neg), bist


def butterfly_lobes(vin: np.ndarray, y1: np.ndarray, y2: np.ndarray, n: int = SNM_GRID) -> tuple[float, float, bool]:
    """Each lobe of the butterfly on its own: (the d > 0 lobe, the d < 0 lobe, bistable), as in
    butterfly_snm, whose SNM is the smaller of the two. A missing lobe's value is butterfly_snm's
    negative gap (0.0 without a dip); the lobe that remains then counts its largest |d|. The
    estimator (asyield.estimate) bounds each lobe's failure on its own: a lobe's square is a smooth
    function of the device offsets, their minimum is not."""
    c1 = y1 - vin                     # falls with vin (the VTC falls)
    c2 = vin - y2                     # rises with vin
    lo, hi = max(c1.min(), c2.min()), min(c1.max(), c2.max())
    if not hi > lo:
        return 0.0, 0.0, False
    c = np.linspace(lo, hi, n)
    o1, o2 = np.argsort(c1, kind="stable"), np.argsort(c2, kind="stable")
    x1 = np.interp(c, c1[o1], vin[o1])
    x2 = np.interp(c, c2[o2], y2[o2])
    d = x1 - x2
    pos = d > 0
    edges = np.flatnonzero(pos[1:] != pos[:-1]) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [n]))
    runs = list(zip(starts, ends))
    inner = runs[1:-1]                # first and last runs lie beyond the stable points
    lobes_p = [np.max(d[a:b]) for a, b in inner if pos[a]]
    lobes_n = [np.max(-d[a:b]) for a, b in inner if not pos[a]]
    if lobes_p and lobes_n:
        return float(max(lobes_p)), float(max(lobes_n)), True
    # one lobe only: the merged run is the longest; its interior dip in |d| is the missing lobe's gap
    a, b = max(runs, key=lambda r: r[1] - r[0])
    ad = np.abs(d[a:b])
    present = float(max(lobes_p or lobes_n or [ad.max()]))
    missing = 0.0
    if ad.size >= 3:
        dips = np.flatnonzero((ad[1:-1] <= ad[:-2]) & (ad[1:-1] <= ad[2:])) + 1
        missing = float(-ad[dips].min()) if dips.size else 0.0
    present = max(present, 0.0)
    # which lobe is missing: the sign with no inner run; with no inner run at all (one crossing), the
    # lobe of the merged run's sign is the one left (the missing one closed between its crossings)
    d_pos_left = bool(lobes_p) if (lobes_p or lobes_n) else bool(pos[a])
    return (present, missing, False) if d_pos_left else (missing, present, False)


# ---------------------------------------------------------------------------------------------
# Input conditions of the cell under test (from its boolean function).

@dataclass(frozen=True)
class Condition:
    """How the cell's inputs are driven while its VTC is taken: `swept` inputs ride the DC sweep,
    the others are held at VDD (True) or ground (False)."""
    name: str                                 # "tied", or e.g. "B1 (A1=1 A2=0)"
    swept: tuple[str, ...]
    fixed: tuple[tuple[str, bool], ...] = ()

    def net(self, pin: str) -> str:
        """The deck net an input pin connects to under this condition."""
        if pin in self.swept:
            return "in"
        held = dict(self.fixed)
        if pin not in held:
            raise KeyError(f"input {pin} is neither swept nor held in condition {self.name!r}")
        return "vpwr" if held[pin] else "vgnd"


def tied(cell: Cell) -> Condition:
    """Every input on the sweep: the thesis's worst case for a gate symmetric in its inputs."""
    return Condition("tied", tuple(cell.inputs))


def is_symmetric(f: Function, inputs: tuple[str, ...]) -> bool:
    """True if swapping any two inputs leaves the truth table unchanged (transpositions generate
    every permutation, so this is full symmetry)."""
    for a, b in itertools.combinations(inputs, 2):
        for bits in itertools.product((False, True), repeat=len(inputs)):
            v = dict(zip(inputs, bits))
            if f(v) != f({**v, a: v[b], b: v[a]}):
                return False
    return True


def _inverting(f: Function, cond: Condition, inputs: tuple[str, ...]) -> bool:
    """The output is high with the swept inputs low and low with them high (a falling VTC)."""
    held = dict(cond.fixed)
    lo = f({**held, **{p: False for p in cond.swept}})
    hi = f({**held, **{p: True for p in cond.swept}})
    return lo and not hi


def conditions(cell: Cell) -> list[Condition]:
    """The input conditions a cell's VTC is judged under: all inputs tied to the sweep; and, for a
    function not symmetric in its inputs, each input swept alone at every assignment of the others
    under which the output depends on it (its sensitising assignments). InputError if a condition
    does not give a falling VTC (no butterfly for a non-inverting stage)."""
    f = parse_function(cell)
    ins = tuple(cell.inputs)
    out = [tied(cell)]
    if not is_symmetric(f, ins):
        for pin in ins:
            others = tuple(p for p in ins if p != pin)
            for bits in itertools.product((False, True), repeat=len(others)):
                held = dict(zip(others, bits))
                if f({**held, pin: False}) != f({**held, pin: True}):
                    name = f"{pin} ({' '.join(f'{p}={int(v)}' for p, v in held.items())})"
                    out.append(Condition(name, (pin,), tuple(held.items())))
    for c in out:
        if not _inverting(f, c, ins):
            raise InputError(cell.path, "function", f"{cell.function!r} does not fall as the swept input(s) "
                             f"rise in condition {c.name!r}: no butterfly for a non-inverting stage")
    return out


# ---------------------------------------------------------------------------------------------
# The references: the library's NAND3 (V_IH side) and NOR3 (V_IL side).

SIDES = ("high", "low")
SIDE_WHAT = {"high": "V_IH side", "low": "V_IL side"}


@dataclass(frozen=True)
class Reference:
    """One butterfly reference: its cell (inputs tied to the sweep) and its parasitic netlist.
    mismatch_scale and delvto_shift (model -> V added to every sample) exist only so tests can
    weaken one reference and watch the binding side follow; the library's references use neither."""
    side: str                                    # "high" (nand3_1) | "low" (nor3_1)
    cell: Cell
    netlist: Path
    mismatch_scale: float = 1.0
    delvto_shift: tuple[tuple[str, float], ...] = ()

    @property
    def name(self) -> str:
        return self.cell.name

    @property
    def stream(self) -> str:
        """The draws' key: the reference alone, so every cell judged at a corner sees the same
        reference samples (the side is in the key so that two stand-ins of one cell differ)."""
        return f"ref:{self.side}:{self.cell.name}"


def reference_names(spec: Spec | None = None) -> dict[str, str]:
    spec = spec or load_spec()
    return {"high": spec.reference_high, "low": spec.reference_low}


def reference_cells(spec: Spec | None = None) -> dict[str, Cell]:
    """The committed reference cells, by side; InputError naming the spec key if one is missing."""
    spec = spec or load_spec()
    out = {}
    for side, name in reference_names(spec).items():
        try:
            out[side] = load_cell(name)
        except InputError as e:
            raise InputError(spec.path, f"yield.reference_{side}", f"reference cell {name!r} is not in the "
                             f"library ({e})") from None
    return out


def reference_netlists(spec: Spec | None = None) -> dict[str, Path]:
    """The references' extracted (parasitic) netlists, by side (asyield.extract.extracted)."""
    from .extract import extracted
    reference_cells(spec)                     # a clear error before any drawing
    return {side: extracted(name, parasitics=True) for side, name in reference_names(spec).items()}


def references(netlists: dict[str, Path] | None = None, cells: dict[str, Cell | str] | None = None,
               spec: Spec | None = None) -> tuple[Reference, Reference]:
    """(high, low) References; each argument defaults to the library's (spec yield.reference_*)."""
    cells = cells or reference_cells(spec)
    netlists = netlists or reference_netlists(spec)
    return tuple(Reference(s, _cell(cells[s]), Path(netlists[s]).resolve()) for s in SIDES)  # type: ignore[return-value]


def drawn_netlist(name: str, widths: dict[str, int], step: str, label: str | None = None) -> Path:
    """Cell `name` drawn at `widths` and extracted with parasitics, in build/<name>/<step>/<label>/
    (label default: the widths, e.g. n141_p42)."""
    from .extract import extract
    from .layout import draw
    spec, tech = load_spec(), load_tech()
    rd = run_dir(name, step, label or "_".join(f"{k}{v}" for k, v in sorted(widths.items())))
    lay = draw(_cell(name).with_widths(widths), tech, rd / f"{spec.cell_name(name)}.gds")
    return extract(lay.gds, lay.top, rd / "extract", parasitics=True).spice


def references_drawn(widths: dict[str, dict[str, int]], step: str, label: str | None = None,
                     spec: Spec | None = None) -> tuple[Reference, Reference]:
    """The references drawn at `widths` (reference name -> group widths) and extracted (drawn_netlist):
    the supply sweep's references at a point, the estimator validation's population."""
    names = reference_names(spec)
    return references({s: drawn_netlist(n, widths[n], step, label) for s, n in names.items()},
                      {s: _cell(n).with_widths(widths[n]) for s, n in names.items()}, spec)


# A corner rerun with the fallback samples (the bound estimator, where a tail check failed) is worth
# keeping per netlist: the sizing search judges a candidate at its screen corners and again at every
# corner, and a pair's rerun serves both cells' candidates.
_RERUNS: dict[tuple, Future] = {}
_RERUN_LOCK = threading.Lock()


def rerun_once(key: tuple, run: Callable[[], list]) -> list:
    """run() once per key (threads asking for a key being run wait for it); its result after."""
    with _RERUN_LOCK:
        mine = key not in _RERUNS
        if mine:
            _RERUNS[key] = Future()
    f = _RERUNS[key]
    if mine:
        try:
            f.set_result(run())
        except BaseException as e:      # the waiting threads see the error too
            f.set_exception(e)
    return f.result()


# ---------------------------------------------------------------------------------------------
# Results and the gate.

@dataclass(frozen=True, eq=False)
class McResult:
    """One input condition of one cell at one corner and temperature. snm is per sample the
    smaller of the two butterflies (against each reference); side names the reference side with
    the lower mean SNM ("pair" for the references' own rule)."""
    cell: str
    corner: str              # our corner name, e.g. "sf_125C"
    section: str             # the kit section simulated, e.g. "fs"
    temp: float
    vdd: float
    samples: int
    seed: int
    snm: np.ndarray          # V per sample (negative: no two-lobe butterfly)
    bistable: np.ndarray     # bool per sample
    condition: str = "tied"
    side: str = ""           # binding side: "high" | "low" | "pair"
    reference: str = ""      # the binding side's reference cell
    references: tuple[str, ...] = ()          # (high, low) reference names
    snm_sides: dict = field(default_factory=dict)    # side -> SNM per sample against that reference
    lobes: dict = field(default_factory=dict)        # "<side><+|->" -> that lobe per sample (SNM = their min)
    netlist: str = ""
    sigma_vth: dict = field(default_factory=dict)    # device path -> sigma of its delvto offset (V)
    base_delvto: dict = field(default_factory=dict)  # device path -> delvto at the corner (V)
    device_models: dict = field(default_factory=dict)  # device path -> kit model
    device_owner: dict = field(default_factory=dict)   # device path -> "cell" | "high" | "low"
    last_delvto: dict = field(default_factory=dict)    # device path -> delvto ngspice held at the last sample
    delvto_trace: dict = field(default_factory=dict)   # device path -> delvto per sample (trace=True)
    wall_s: float = float("nan")

    @property
    def fails(self) -> int:
        """Samples with SNM <= 0 or without a bistable butterfly."""
        return int(np.count_nonzero((self.snm <= 0) | ~self.bistable))

    @property
    def mean(self) -> float:
        return float(np.mean(self.snm))

    @property
    def sd(self) -> float:
        return float(np.std(self.snm, ddof=1)) if self.samples > 1 else 0.0

    @property
    def estimator(self) -> float:
        """SNM mean / SNM sd: 3.0 is the one-sided 0.13 % tail of a normal SNM."""
        return self.mean / self.sd if self.sd > 0 else (float("inf") if self.mean > 0 else float("-inf"))

    @property
    def full_corner(self) -> str:
        return f"{self.corner}_{vdd_tag(self.vdd)}"

    def judged(self) -> str:
        """What the SNM was measured against, in words."""
        if self.side == "pair":
            return f"the reference pair {self.cell} (tied) against mirrored {self.reference} (tied)"
        if self.side in SIDE_WHAT:
            refs = " and ".join(self.references) or "the references"
            return (f"input condition {self.condition}, judged against {refs}; binding: the "
                    f"{SIDE_WHAT[self.side]} ({self.reference})")
        return f"input condition {self.condition}"

    def summary(self) -> str:
        return (f"{self.corner} (kit section {self.section}, {self.temp:g} C) at {volts(self.vdd)} V, "
                f"{self.judged()}: SNM mean {self.mean * 1e3:.1f} mV, sd {self.sd * 1e3:.1f} mV, mean/sd "
                f"{self.estimator:.2f}; {self.fails}/{self.samples} samples fail (SNM <= 0 or one lobe)")


def yield_gate(result: McResult, spec: Spec | None = None) -> StepResult:
    """The gate of one (corner, condition), by spec.estimator: "point" passes iff SNM mean/sd >=
    spec.snm_sigma AND fails/samples <= spec.max_fail_fraction; "bound" passes iff the upper bound
    on P(fail) at spec.bound.confidence is within spec.yield_target (asyield.estimate) AND, where
    that bound is the normal one, fails/samples <= spec.max_fail_fraction (the count bound counts
    the failures itself)."""
    spec = spec or load_spec()
    est, frac = result.estimator, result.fails / result.samples
    ok_cnt = frac <= spec.max_fail_fraction
    allowed = int(np.floor(spec.max_fail_fraction * result.samples + 1e-9))
    where = (f"{result.cell} at {result.corner} (kit section {result.section}, {result.temp:g} C), "
             f"{volts(result.vdd)} V, {result.judged()}")
    data = {"corner": result.corner, "condition": result.condition, "side": result.side,
            "reference": result.reference, "vdd": result.vdd, "samples": result.samples,
            "seed": result.seed, "mean_v": result.mean, "sd_v": result.sd,
            "estimator": est, "fails": result.fails, "method": spec.estimator}
    count = (f"{result.fails}/{result.samples} samples fail ({'within' if ok_cnt else 'over'} the limit of "
             f"{allowed}, {spec.max_fail_fraction * 100:g} % of samples)")
    if spec.estimator == "bound":
        return _bound_gate(result, spec, where, count, ok_cnt, data)
    ok_est = est >= spec.snm_sigma
    why = (f"{where}: SNM mean/sd {est:.2f} ({'>=' if ok_est else '<'} {spec.snm_sigma:g}; mean "
           f"{result.mean * 1e3:.1f} mV, sd {result.sd * 1e3:.1f} mV); {count}")
    return StepResult(STEP, ok_est and ok_cnt, why, data)


def _bound_gate(result: McResult, spec: Spec, where: str, count: str, ok_cnt: bool, data: dict) -> StepResult:
    from .estimate import estimate
    # the lobes where the run kept them; a result without them (synthetic) is one lobe, its SNM
    e = estimate(result.lobes or {"snm": result.snm}, (result.snm <= 0) | ~result.bistable, spec.yield_target,
                 spec.bound)
    raw = e.method == "normal bound"          # the count bound judges the failures itself
    passed = e.passed and (ok_cnt or not raw)
    why = (f"{where}: {e.why}; SNM mean {result.mean * 1e3:.1f} mV, sd {result.sd * 1e3:.1f} mV, mean/sd "
           f"{result.estimator:.2f}; " + (count if raw else f"{result.fails}/{result.samples} samples fail"))
    return StepResult(STEP, passed, why, {
        **data, "method": e.method, "p_upper": e.p_upper, "target": e.target, "confidence": spec.bound.confidence,
        "needs_samples": e.needs_samples, "tail_passed": e.tail is None or e.tail.passed,
        "tail_shift": e.tail.shift if e.tail else math.nan, "tail_limit": e.tail.limit if e.tail else math.nan,
        "tail_points": e.tail.points if e.tail else 0,
        "lobes": {k: b.p_upper for k, b in e.bounds.items()}})


def _gate_rank(g: StepResult) -> tuple:
    """Order of the gates of one cell, the binding one first: failing before passing, then by
    method (no bound at all, then the highest bound; the point estimate: most failures, lowest
    mean/sd)."""
    d = g.data
    if d.get("method", "point") == "point":
        return (g.passed, -d["fails"] / d["samples"], d["estimator"])
    p = d["p_upper"]
    return (g.passed, 0 if d["needs_samples"] else 1, -p if p == p else 0.0)


def judge(results: list[McResult], spec: Spec | None = None,
          rerun: Callable[[str], list[McResult]] | None = None) -> tuple[StepResult, list[McResult]]:
    """The gate of a cell over every (corner, condition) result. "point": the gate of the worst
    result (worst()). "bound": every result's own gate; where a tail check failed and the run has
    fewer than spec.bound.fallback_samples, rerun(corner) runs that corner again with that many
    (all its conditions, the same stream: the first samples are the same draws) and the rerun's
    results replace the corner's. The binding gate and the results it was taken over."""
    spec = spec or load_spec()
    if spec.estimator != "bound":
        return yield_gate(worst(results), spec), results
    gates = [yield_gate(r, spec) for r in results]
    again = sorted({r.corner for r, g in zip(results, gates) if g.data["needs_samples"]})
    # a (corner, condition) that fails on its own bound fails the cell whatever a rerun shows: the
    # reruns (fallback_samples each) are paid only where they can change the verdict
    decided = any(not g.passed and not g.data["needs_samples"] for g in gates)
    if again and rerun is not None and not decided:
        more = {c: rerun(c) for c in again}
        results = [r for r in results if r.corner not in more] + [r for c in again for r in more[c]]
        gates = [yield_gate(r, spec) for r in results]
    return min(gates, key=_gate_rank), results


def worst(results: list[McResult]) -> McResult:
    """The (corner, condition) the gate is most likely to fail: most failures, then the lowest mean/sd."""
    if not results:
        raise ValueError("no Monte Carlo results")
    return min(results, key=lambda r: (-r.fails / r.samples, r.estimator))


# ---------------------------------------------------------------------------------------------
# The deck and the run.

def stream(seed: int, corner: str, who: str) -> np.random.Generator:
    """The fixed stream of one party at one corner, seeded from the spec's seed, the corner name and
    `who` ("cell:<name>" or a Reference.stream): stable across runs and machines, the same draws at
    every temperature, width and supply, and row s is sample s whatever the sample count."""
    return np.random.default_rng([int(seed), zlib.crc32(corner.encode()), zlib.crc32(who.encode())])


def _cell(cell: Cell | str) -> Cell:
    return cell if isinstance(cell, Cell) else load_cell(cell)


def port_map(netlist: Path, subckt: str, cell: Cell, out_net: str, cond: Condition | None = None) -> str:
    """Nets for one copy, by port name: inputs -> the condition's net (default: all on `in`),
    ground/bulk -> vgnd, supply/well -> vpwr, the output -> out_net."""
    cond = cond or tied(cell)
    ports = subckts(netlist)[subckt.lower()].ports
    nets = []
    for p in ports:
        if p in cell.inputs:
            nets.append(cond.net(p))
        elif p in cell.outputs:
            nets.append(out_net)
        elif p in ("VGND", "VNB"):
            nets.append("vgnd")
        elif p in ("VPWR", "VPB"):
            nets.append("vpwr")
        else:
            raise InputError(netlist, f".subckt {subckt} port {p}", f"not a pin of {cell.name} "
                             f"({', '.join(cell.pins)})")
    missing = set(cell.pins) - set(ports)
    if missing:
        raise InputError(netlist, f".subckt {subckt}", f"missing port(s) {sorted(missing)}")
    if len(cell.outputs) != 1:
        raise InputError(cell.path, "outputs", "the butterfly needs exactly one output")
    return " ".join(nets)


def sweep(vdd: float) -> tuple[float, float, float]:
    step = vdd / SWEEP_POINTS_PER_VDD
    return -SWEEP_MARGIN * vdd, vdd * (1 + SWEEP_MARGIN) + step / 2, step


def _parse_prints(out: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*([\w.@\[\]]+)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M)}


@dataclass(frozen=True)
class Party:
    """Whose draws drive a set of copies: the cell under test (all its condition copies share the
    draws: it is one physical cell) or one reference."""
    owner: str                        # "cell" | "high" | "low"
    who: str                          # the stream key
    cell: Cell
    netlist: Path
    subckt: str
    devices: tuple[DeviceInstance, ...]
    sigma: np.ndarray                 # per device (V)
    offsets: np.ndarray               # samples x devices (V)


@dataclass(frozen=True)
class Copy:
    inst: str                         # top-level instance, e.g. "XC0"
    party: Party
    cond: Condition
    out: str                          # its output net


@dataclass(frozen=True)
class Curves:
    """One session's transfer curves and what ngspice held for every device."""
    vin: np.ndarray
    out: dict                         # output net -> samples x points
    sigma: dict                       # device path -> V
    base: dict
    models: dict
    owner: dict
    last: dict
    trace: dict


def party(owner: str, who: str, cell: Cell, netlist: Path, corner: Corner, samples: int, seed: int,
          scale: float = 1.0, shift: tuple[tuple[str, float], ...] = (), glob: GlobalDraw | None = None) -> Party:
    """The devices of one party, their kit sigma at the corner's section and their fixed draws; with
    `glob` (asyield.globalmc, `make mc` only) each sample's global shift is added to every device."""
    netlist = Path(netlist).resolve()
    subckt = load_spec().cell_name(cell.name)
    models = {d.model for d in load_tech().devices.values()}
    # a stable order (model, instance path): the same stream column drives the same device
    devs = tuple(sorted(device_instances(netlist, subckt, models), key=lambda d: (d.model, d.path)))
    sig = scale * np.array([kit_mismatch(d.model, corner.section).sigma(d.w, d.l, d.mult) for d in devs])
    off = stream(seed, corner.name, who).standard_normal((samples, len(devs))) * sig
    sh = dict(shift)
    off = off + np.array([sh.get(d.model, 0.0) for d in devs])
    if glob is not None:
        off = off + glob.offsets(devs, samples)
    return Party(owner, who, cell, netlist, subckt, devs, sig, off)


def _includes(copies: list[Copy], out_dir: Path) -> tuple[list[str], dict[Path, str]]:
    """Each distinct netlist file once; a file whose subckt names clash with an earlier file's (a
    candidate of a reference cell against the committed reference) is included as a renamed copy.
    Returns the .include lines and the subckt name to call per file."""
    lines, call, seen = [], {}, set()
    for k, c in enumerate(copies):
        src = c.party.netlist
        if src in call:
            continue
        names = set(subckts(src))
        path, top = src, c.party.subckt
        if names & seen:
            text = src.read_text(errors="replace")
            for n in names:
                text = re.sub(rf"(?<![\w.]){re.escape(n)}(?![\w.])", f"{n}__v{k}", text, flags=re.I)
            path = write_atomic(out_dir / f"{src.stem}__v{k}.spice", text)
            top = f"{top}__v{k}"
            names = {f"{n}__v{k}" for n in names}
        seen |= names
        call[src] = top
        lines.append(f'.include "{path}"')
    return lines, call


def _deck_lines(copies: list[Copy], samples: int, vdd: float, trace: bool) -> dict[str, str]:
    """The readback, per-sample and last-check blocks of the deck."""
    paths = [(c, d, d.ngspice_path(c.inst), j) for c in copies for j, d in enumerate(c.party.devices)]
    rb, body, last = [], [], []
    for i, (_, _, p, _) in enumerate(paths):
        rb += [f"let b{i} = @{p}[delvto]", f"let w{i} = @{p}[w]", f"let l{i} = @{p}[l]",
               f"print b{i}", f"print w{i}", f"print l{i}"]
        last += [f"let e{i} = @{p}[delvto]", f"print e{i}"]
    lo, hi, step = sweep(vdd)
    outs = " ".join(f"v({c.out})" for c in copies)
    for s in range(samples):
        body += [f"alter @{p}[delvto] = b{i} + {c.party.offsets[s, j]:.9e}" for i, (c, _, p, j) in enumerate(paths)]
        if trace:
            body += [x for i, (_, _, p, _) in enumerate(paths) for x in (f"let t{s}_{i} = @{p}[delvto]", f"print t{s}_{i}")]
        body += [f"dc VIN {lo:.6g} {hi:.6g} {step:.6g}", f"wrdata mc.dat {outs}", "destroy all"]
    return {"readback": "\n".join(rb), "body": "\n".join(body), "lastcheck": "\n".join(last)}


def _readback(copies: list[Copy], vals: dict[str, float], samples: int, trace: bool, log: Path) -> dict[str, dict]:
    """What ngspice held per device: base, sigma, model, owner, last and traced delvto; checked
    against the card's w, l and the last offset asked for."""
    r = {k: {} for k in ("sigma", "base", "models", "owner", "last", "trace")}
    i = 0
    for c in copies:
        for j, d in enumerate(c.party.devices):
            p = d.ngspice_path(c.inst)
            try:
                b, w, l, e = vals[f"b{i}"], vals[f"w{i}"], vals[f"l{i}"], vals[f"e{i}"]
                tr = np.array([vals[f"t{s}_{i}"] for s in range(samples)]) if trace else None
            except KeyError as k:
                raise ToolError(f"ngspice did not print {k} for {p}; see {log}") from None
            # ngspice holds w, l in metres (the kit sets scale=1u): they must be the card's um values.
            if abs(w - d.w * 1e-6) > 1e-12 or abs(l - d.l * 1e-6) > 1e-12:
                raise ToolError(f"{p}: ngspice has w={w:g} l={l:g} m, the netlist says w={d.w} l={d.l} um")
            want = b + c.party.offsets[-1, j]
            if abs(e - want) > 1e-9:
                raise ToolError(f"{p}: last delvto {e:.9g} V is not base {b:.9g} + offset {c.party.offsets[-1, j]:.9g}")
            r["sigma"][p], r["base"][p], r["models"][p] = float(c.party.sigma[j]), b, d.model
            r["owner"][p], r["last"][p] = c.party.owner, e
            if trace:
                r["trace"][p] = tr
            i += 1
    return r


def _curves(data: Path, copies: list[Copy], samples: int, log: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """vin and every copy's output (samples x points) from the appended wrdata file."""
    raw = np.loadtxt(data)
    os.remove(data)               # ~samples x points rows; the deck and log stay in the run folder
    npts = raw.shape[0] // samples if raw.ndim == 2 else 0
    if raw.ndim != 2 or raw.shape[1] != 1 + len(copies) or npts * samples != raw.shape[0] or npts < 10:
        raise ToolError(f"ngspice wrote {raw.shape} rows for {samples} sweeps of {len(copies)} outputs; see {log}")
    raw = raw.reshape(samples, npts, 1 + len(copies))
    vin = raw[0, :, 0]
    if not np.allclose(raw[:, :, 0], vin):
        raise ToolError(f"sweeps of unequal length; a DC sweep failed (see {log})")
    out = {}
    for k, c in enumerate(copies):
        y = raw[:, :, 1 + k]
        if np.median(y[:, 0]) <= np.median(y[:, -1]):
            raise InputError(c.party.netlist, c.party.subckt, f"output does not fall as the swept input(s) "
                             f"rise in condition {c.cond.name!r}: no butterfly for a non-inverting cell")
        out[c.out] = y
    return vin, out


def session(copies: list[Copy], corner: Corner, vdd: float, samples: int, seed: int, out_dir: Path,
            temp: float, title: str, trace: bool = False) -> Curves:
    """One ngspice session, models loaded once: every copy on the common swept input, `samples`
    DC sweeps, each after altering every device's delvto to its base plus its party's offset."""
    inc, call = _includes(copies, out_dir)
    inst = [f"{c.inst} {port_map(c.party.netlist, c.party.subckt, c.party.cell, c.out, c.cond)} "
            f"{call[c.party.netlist]}" for c in copies]
    deck = template("butterfly.spice").substitute(
        title=title, corner=corner.name, section=corner.section, temp=f"{temp:g}", vdd=f"{vdd:g}",
        samples=samples, seed=seed, lib=model_lib(corner.section), includes="\n".join(inc), options=OPTIONS,
        instances="\n".join(inst), **_deck_lines(copies, samples, vdd, trace))
    data = out_dir / "mc.dat"
    if data.exists():
        data.unlink()
    log = out_dir / "mc.out"
    vals = _parse_prints(run_checked(deck, out_dir, "mc"))
    rb = _readback(copies, vals, samples, trace, log)
    vin, out = _curves(data, copies, samples, log)
    return Curves(vin, out, rb["sigma"], rb["base"], rb["models"], rb["owner"], rb["last"], rb["trace"])


def _check_samples(samples: int) -> None:
    if samples < 2:
        raise ValueError(f"a Monte Carlo run needs at least 2 samples, asked for {samples}")


def ref_parties(refs: tuple[Reference, ...], corner: Corner, samples: int, seed: int,
                mismatch_scale: float = 1.0, glob: GlobalDraw | None = None) -> dict[str, Party]:
    """Each reference's draws: from its own stream, the same whatever cell is judged (and the die's
    global draw, shared with the cell, where there is one)."""
    return {r.side: party(r.side, r.stream, r.cell, r.netlist, corner, samples, seed,
                          mismatch_scale * r.mismatch_scale, r.delvto_shift, glob) for r in refs}


def _snm(vin: np.ndarray, y1: np.ndarray, y2: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Per sample: the butterfly SNM of curve 1 against mirrored curve 2, bistability, and the two
    lobes (samples x 2: the d > 0 lobe, the d < 0 lobe; the SNM is their minimum)."""
    res = [butterfly_lobes(vin, a, b) for a, b in zip(y1, y2)]
    lobes = np.array([(r[0], r[1]) for r in res]).reshape(len(res), 2)
    return lobes.min(axis=1), np.array([r[2] for r in res], dtype=bool), lobes


def _lobes(sides: dict[str, tuple]) -> dict[str, np.ndarray]:
    """Every lobe of every butterfly by name ("high+", "high-", ...): the SNM is their minimum."""
    return {f"{s}{sign}": v[2][:, k] for s, v in sides.items() for k, sign in enumerate("+-")}


def _result(name: str, corner: Corner, temp: float, vdd: float, samples: int, seed: int, cv: Curves,
            netlist: Path, t0: float, **kw) -> McResult:
    return McResult(name, corner.name, corner.section, float(temp), float(vdd), samples, int(seed), netlist=str(netlist),
                    sigma_vth=cv.sigma, base_delvto=cv.base, device_models=cv.models, device_owner=cv.owner,
                    last_delvto=cv.last, delvto_trace=cv.trace, wall_s=time.monotonic() - t0, **kw)


# The references' curves at a corner do not depend on the cell judged against them (their own draws,
# their own stream): one session per (references, corner, supply, samples, seed) serves every cell and
# candidate judged in this process, and the references' own pair rule. Each copy in a deck is its own
# circuit on the common swept input, so a curve does not depend on what else shares the session.
_REF_CURVES: dict[tuple, Future] = {}
_REF_LOCK = threading.Lock()


def _file_key(p: Path) -> tuple:
    st = Path(p).stat()
    return str(Path(p).resolve()), st.st_mtime_ns, st.st_size


def reference_curves(refs: tuple[Reference, ...], corner: Corner, vdd: float, samples: int, seed: int,
                     temp: float, mismatch_scale: float = 1.0, trace: bool = False,
                     glob: GlobalDraw | None = None) -> tuple[dict[str, Party], Curves]:
    """Both references (inputs tied, each with its own draws) in one session: their parties and curves,
    computed once per process for each set of arguments (run folder build/<high>/mc/refs_<label>/<corner>_p<pid>).
    `glob`: the die's global draw, keyed by what it does to the references' own devices, so every cell
    judged with the same draw shares the session."""
    gkey = glob.key_for(_ref_devices(refs)) if glob is not None else ""
    key = (tuple((r.side, r.name, tuple(sorted(r.cell.widths().items())), _file_key(r.netlist), r.mismatch_scale,
                  r.delvto_shift) for r in refs),
           corner.name, corner.section, float(temp), float(vdd), samples, seed, mismatch_scale, trace,
           gkey)
    with _REF_LOCK:
        fut = _REF_CURVES.get(key)
        mine = fut is None
        if mine:
            fut = _REF_CURVES[key] = Future()
    if not mine:
        return fut.result()
    try:
        rp = ref_parties(refs, corner, samples, seed, mismatch_scale, glob)
        copies = [Copy(f"XR{s[0].upper()}", rp[s], tied(rp[s].cell), f"yr{s[0]}") for s in SIDES]
        label = _label(refs[0].netlist, vdd, samples, seed, f"{_refs_key(refs)}|{temp:g}|{mismatch_scale}|{trace}"
                       + (f"|{gkey}" if gkey else ""))
        # the process id in the folder: processes judging cells against the same references at once
        # (a sizing beside a test run) would otherwise share one session's folder
        out_dir = run_dir(refs[0].name, "mc", f"refs_{label}/{corner.name}_p{os.getpid()}")
        cv = session(copies, corner, vdd, samples, seed, out_dir, temp,
                     f"references {refs[0].name} / {refs[1].name}", trace)
        fut.set_result((rp, cv))
    except BaseException as e:
        fut.set_exception(e)
        with _REF_LOCK:                 # a failure is not cached: the next caller tries again
            _REF_CURVES.pop(key, None)
        raise
    return rp, cv


def _ref_devices(refs: tuple[Reference, ...]) -> tuple[DeviceInstance, ...]:
    models = {d.model for d in load_tech().devices.values()}
    return tuple(d for r in refs for d in device_instances(r.netlist, load_spec().cell_name(r.cell.name), models))


def _merged(a: Curves, b: Curves) -> Curves:
    """Two sessions' curves on the same sweep as one (the cell's copies and the references')."""
    if a.vin.shape != b.vin.shape or not np.allclose(a.vin, b.vin):
        raise ToolError("the cell's and the references' sessions swept different inputs")
    return Curves(a.vin, {**a.out, **b.out}, {**a.sigma, **b.sigma}, {**a.base, **b.base}, {**a.models, **b.models},
                  {**a.owner, **b.owner}, {**a.last, **b.last}, {**a.trace, **b.trace})


def run_corner(netlist: Path, cell: Cell | str, corner: Corner, vdd: float, samples: int, seed: int,
               out_dir: Path, temp: float | None = None, refs: tuple[Reference, ...] | None = None,
               conds: list[Condition] | None = None, mismatch_scale: float = 1.0,
               trace: bool = False, glob: GlobalDraw | None = None) -> list[McResult]:
    """One ngspice session at one corner: a copy of the cell per input condition (all with the
    cell's one set of draws), judged against each reference's curves (reference_curves: with its own
    draws, one session shared by every cell at the corner); per sample and condition SNM =
    min(butterfly vs the high reference, butterfly vs the low reference). One McResult per
    condition. mismatch_scale multiplies every sigma (1.0 = the kit). `glob`: the die's global draw
    (asyield.globalmc), one per sample, applied to the cell and to both references alike."""
    t0 = time.monotonic()
    _check_samples(samples)
    c = _cell(cell)
    refs = refs or references()
    conds = conds or conditions(c)
    temp = corner.temp if temp is None else temp
    me = party("cell", f"cell:{c.name}", c, netlist, corner, samples, seed, mismatch_scale, glob=glob)
    _, rcv = reference_curves(refs, corner, vdd, samples, seed, temp, mismatch_scale, trace, glob=glob)
    copies = [Copy(f"XC{k}", me, k_, f"yc{k}") for k, k_ in enumerate(conds)]
    cv = _merged(session(copies, corner, vdd, samples, seed, out_dir, temp, f"{c.name} against {refs[0].name} and "
                         f"{refs[1].name}, {len(conds)} input condition(s)", trace), rcv)
    out = []
    for k, cond in enumerate(conds):
        sides = {s: _snm(cv.vin, cv.out[f"yc{k}"], cv.out[f"yr{s[0]}"]) for s in SIDES}
        snm = np.minimum(sides["high"][0], sides["low"][0])
        bist = sides["high"][1] & sides["low"][1]
        side = min(SIDES, key=lambda s: float(np.mean(sides[s][0])))
        ref = {r.side: r.name for r in refs}
        out.append(_result(c.name, corner, temp, vdd, samples, seed, cv, me.netlist, t0, snm=snm, bistable=bist,
                           condition=cond.name, side=side, reference=ref[side],
                           references=(ref["high"], ref["low"]), snm_sides={s: v[0] for s, v in sides.items()},
                           lobes=_lobes(sides)))
    return out


def run_mc(netlist: Path, cell: Cell | str, corner: Corner, vdd: float, samples: int, seed: int,
           out_dir: Path, temp: float | None = None, refs: tuple[Reference, ...] | None = None,
           mismatch_scale: float = 1.0, trace: bool = False) -> McResult:
    """run_corner's worst input condition."""
    return worst(run_corner(netlist, cell, corner, vdd, samples, seed, out_dir, temp, refs,
                            mismatch_scale=mismatch_scale, trace=trace))


def pair_mc(high: Reference, low: Reference, corner: Corner, vdd: float, samples: int, seed: int,
            temp: float | None = None, mismatch_scale: float = 1.0, trace: bool = False) -> McResult:
    """The references' own rule: the butterfly of the high reference (nand3_1, inputs tied) against
    the mirrored low reference (nor3_1, tied), both with their own draws (the same streams every
    cell is judged against, the same session: reference_curves); one SNM per sample."""
    t0 = time.monotonic()
    _check_samples(samples)
    temp = corner.temp if temp is None else temp
    _, cv = reference_curves((high, low), corner, vdd, samples, seed, temp, mismatch_scale, trace)
    pair = _snm(cv.vin, cv.out["yrh"], cv.out["yrl"])
    snm, bist = pair[0], pair[1]
    return _result(high.name, corner, temp, vdd, samples, seed, cv, high.netlist, t0, snm=snm, bistable=bist,
                   condition="tied", side="pair", reference=low.name, references=(high.name, low.name),
                   snm_sides={"pair": snm}, lobes=_lobes({"pair": pair}))


# ---------------------------------------------------------------------------------------------
# The reference the alter method is checked against: N copies in the kit's *_mm section.

@dataclass(frozen=True, eq=False)
class MmReference:
    section: str
    seeds: tuple[int, ...]
    snm: np.ndarray
    bistable: np.ndarray
    delvto: dict          # model -> array of delvto of every instance of that model (V)
    wall_s: float


def mm_reference(netlist: Path, cell: Cell | str, section: str, vdd: float, copies: int, seeds: tuple[int, ...],
                 out_dir: Path, temp: float = 25.0) -> MmReference:
    """`copies` butterfly pairs per deck in the kit's `<section>_mm` (each instance draws its own
    delvto offset while the netlist is parsed; `.options seed=N` fixes the draws), one deck per seed."""
    t0 = time.monotonic()
    tech, spec = load_tech(), load_spec()
    c = _cell(cell)
    subckt = spec.cell_name(c.name)
    netlist = Path(netlist).resolve()
    models = {d.model for d in tech.devices.values()}
    devs = device_instances(netlist, subckt, models)
    lo, hi, step = sweep(vdd)
    snm, bist, dv = [], [], {m: [] for m in models}
    for seed in seeds:
        inst, outs, rb, names = [], [], [], []
        for k in range(copies):
            for half in ("a", "b"):
                top = f"X{k}{half}"
                inst.append(f"{top} {port_map(netlist, subckt, c, f'y{k}{half}')} {subckt}")
                for d in devs:
                    i = len(names)
                    names.append(d.model)
                    rb += [f"let d{i} = @{d.ngspice_path(top)}[delvto]", f"print d{i}"]
            outs.append(f"v(y{k}a) v(y{k}b)")
        deck = template("mm_copies.spice").substitute(
            copies=copies, cell=subckt, section=f"{section}_mm", seed=seed, lib=model_lib(f"{section}_mm"),
            netlist=netlist, options=OPTIONS, temp=f"{temp:g}", vdd=f"{vdd:g}", instances="\n".join(inst),
            readback="\n".join(rb), vlo=f"{lo:.6g}", vhi=f"{hi:.6g}", vstep=f"{step:.6g}", datafile="mm.dat",
            outputs=" ".join(outs))
        d = out_dir / f"seed{seed}"
        d.mkdir(parents=True, exist_ok=True)
        out = run_checked(deck, d, "mm")
        vals = _parse_prints(out)
        for i, m in enumerate(names):
            dv[m].append(vals[f"d{i}"])
        raw = np.loadtxt(d / "mm.dat")
        os.remove(d / "mm.dat")
        if raw.ndim != 2 or raw.shape[1] != 1 + 2 * copies:
            raise ToolError(f"unexpected mm data shape {raw.shape} in {d}")
        for k in range(copies):
            s, b = butterfly_snm(raw[:, 0], raw[:, 1 + 2 * k], raw[:, 2 + 2 * k])
            snm.append(s)
            bist.append(b)
    return MmReference(section, tuple(seeds), np.array(snm), np.array(bist, dtype=bool),
                       {m: np.array(v) for m, v in dv.items()}, time.monotonic() - t0)


# ---------------------------------------------------------------------------------------------
# Corners in parallel, the sizing loop's entries, the CI gate and `make mc`.

def _label(netlist: Path, vdd: float, samples: int, seed: int, extra: str = "") -> str:
    key = f"{Path(netlist).resolve()}|{vdd}|{samples}|{seed}|{extra}"
    return f"{vdd_tag(vdd)}_{samples}_{zlib.crc32(key.encode()):08x}"


def _refs_key(refs: tuple[Reference, ...]) -> str:
    return ",".join(f"{r.side}={r.name}@{r.netlist}*{r.mismatch_scale}+{r.delvto_shift}" for r in refs)


def _jobs(corners: tuple[Corner, ...], temps: tuple[float | None, ...]) -> list[tuple[Corner, float | None, str]]:
    """(corner, temperature, run-folder tag) for every corner x temperature (None = the corner's own)."""
    return [(k, t, k.name if t is None else f"{k.name}_{t:g}C") for k in corners for t in temps]


def run_corners(netlist: Path, cell: Cell | str, vdd: float, corners: tuple[Corner, ...], samples: int,
                seed: int, temps: tuple[float | None, ...] = (None,), label: str | None = None,
                refs: tuple[Reference, ...] | None = None) -> list[McResult]:
    """Every corner (x temperature) in a worker pool, one session and run folder each
    (build/<cell>/mc/<label>/<corner>[_<temp>C]); every input condition of each, flattened."""
    c = _cell(cell)
    refs = refs or references()
    label = label or _label(netlist, vdd, samples, seed, ",".join(map(str, temps)) + "|" + _refs_key(refs))
    jobs = _jobs(corners, temps)

    def one(job: tuple[Corner, float | None, str]) -> list[McResult]:
        k, t, tag = job
        return run_corner(netlist, c, k, vdd, samples, seed, run_dir(c.name, "mc", f"{label}/{tag}"), temp=t, refs=refs)

    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as ex:
        return [r for rs in ex.map(one, jobs) for r in rs]


def yield_at(netlist_path: Path, cell: Cell | str, vdd: float, corners: tuple[Corner, ...] | None = None,
             samples: int | None = None, seed: int | None = None,
             refs: tuple[Reference, ...] | None = None) -> McResult:
    """The sizing loop's judge: every corner and input condition against the references; the worst
    McResult (gate it with yield_gate; it names the corner, the condition and the binding side)."""
    spec, tech = load_spec(), load_tech()
    return worst(run_corners(netlist_path, cell, vdd, tuple(corners or tech.corners),
                             spec.ci_samples if samples is None else samples,
                             spec.seed if seed is None else seed, refs=refs))


def pair_corners(vdd: float, corners: tuple[Corner, ...], samples: int, seed: int,
                 refs: tuple[Reference, ...] | None = None) -> list[McResult]:
    """pair_mc at every corner in a worker pool (run folders under build/<high>/mc/refs_<label>/)."""
    high, low = refs or references()
    jobs = _jobs(corners, (None,))

    def one(job: tuple[Corner, float | None, str]) -> McResult:
        return pair_mc(high, low, job[0], vdd, samples, seed)

    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as ex:
        return list(ex.map(one, jobs))


def pair_at(vdd: float, corners: tuple[Corner, ...] | None = None, samples: int | None = None,
            seed: int | None = None, refs: tuple[Reference, ...] | None = None) -> McResult:
    """The references' sizing judge (each against the other): the worst corner of pair_mc; gate it
    with yield_gate like any cell's."""
    spec, tech = load_spec(), load_tech()
    return worst(pair_corners(vdd, tuple(corners or tech.corners), spec.ci_samples if samples is None else samples,
                              spec.seed if seed is None else seed, refs))


def cell_netlist(cell_name: str) -> Path:
    """The sized cell's netlist extracted by Magic with parasitics (asyield.extract)."""
    from .extract import extracted
    return extracted(cell_name, parasitics=True)


def per_corner(results: list[McResult]) -> dict[str, McResult]:
    """The worst input condition at each corner (and temperature), by corner label."""
    out: dict[str, list[McResult]] = {}
    for r in results:
        out.setdefault(r.corner if r.temp == load_tech().corner(r.corner).temp else f"{r.corner} at {r.temp:g} C",
                       []).append(r)
    return {k: worst(v) for k, v in out.items()}


def mc_gate(cell_name: str, netlist: Path | None = None, vdd: float | None = None,
            samples: int | None = None, refs: tuple[Reference, ...] | None = None,
            spec: Spec | None = None) -> StepResult:
    """CI gate: spec.ci_samples at every corner of the list and every input condition at the
    supply, against the references; gated by judge() (spec defaults to the library's)."""
    spec, tech = spec or load_spec(), load_tech()
    netlist = netlist or cell_netlist(cell_name)
    vdd = spec.vdd if vdd is None else vdd
    res = run_corners(netlist, cell_name, vdd, tech.corners, spec.ci_samples if samples is None else samples,
                      spec.seed, refs=refs)
    g, res = judge(res, spec, lambda corner: run_corners(netlist, cell_name, vdd, (tech.corner(corner),),
                                                         spec.bound.fallback_samples, spec.seed, refs=refs))
    return StepResult(g.step, g.passed, f"{_binding(spec)} of {len(tech.corners)} corners x "
                      f"{len(res) // len(tech.corners)} input condition(s): {g.why}",
                      {**g.data, "corners": {k: r.summary() for k, r in per_corner(res).items()},
                       "conditions": {f"{r.corner} / {r.condition}": r.summary() for r in res},
                       **_bounds(res, spec)})


def _bounds(res: list[McResult], spec: Spec) -> dict:
    """For the bounded estimator: each (corner, condition)'s verdict, and the corners rerun with
    fallback_samples because a tail check failed."""
    from .estimate import pct
    if spec.estimator != "bound":
        return {}
    out = {}
    for r in res:
        d = yield_gate(r, spec).data
        out[f"{r.corner} / {r.condition}"] = (f"{d['method']}: P(fail) <= {pct(d['p_upper'])} from n={r.samples}"
                                               if d["p_upper"] == d["p_upper"] else f"{d['method']}: no bound")
    return {"bounds": out, "reruns": sorted({r.corner for r in res if r.samples >= spec.bound.fallback_samples})}


def _binding(spec: Spec) -> str:
    """How the gate's verdict was taken, in words."""
    return "worst" if spec.estimator != "bound" else "every (corner, condition) gated; binding"


_PAIR_GATE: dict[tuple, StepResult] = {}
_PAIR_LOCK = threading.Lock()


def library_gate(cell_name: str, spec: Spec | None = None) -> StepResult:
    """The CI gate of any library cell at its committed size: a reference (nand3_1, nor3_1) by the
    references' rule (the pair, each against the other: one run serves both), any other cell
    against them. `spec` defaults to the library's (reports/estimator.md passes another estimator)."""
    spec = spec or load_spec()
    if cell_name in reference_names().values():
        tech = load_tech()
        refs = references()
        key = tuple(str(r.netlist) for r in refs) + (spec.vdd, spec.ci_samples, spec.seed, spec.estimator, spec.bound)
        with _PAIR_LOCK:              # both references ask for the same runs: one at a time, once
            if key not in _PAIR_GATE:
                res = pair_corners(spec.vdd, tech.corners, spec.ci_samples, spec.seed, refs)
                g, res = judge(res, spec, lambda corner: pair_corners(spec.vdd, (tech.corner(corner),),
                                                                      spec.bound.fallback_samples, spec.seed, refs))
                _PAIR_GATE[key] = StepResult(g.step, g.passed, f"{_binding(spec)} of {len(res)} corners: {g.why}",
                                             {**g.data, "corners": {r.corner: r.summary() for r in res},
                                              **_bounds(res, spec)})
            return _PAIR_GATE[key]
    return mc_gate(cell_name, spec=spec)


def mc_report(cell: str, samples: int | None = None, temps: tuple[float, ...] | None = None,
              netlist: Path | None = None, vdd: float | None = None,
              refs: tuple[Reference, ...] | None = None) -> Path:
    """`make mc`: `samples` (>= 1000) at every corner of the list over the temperature sweep (each
    corner's own temperature included), into reports/<cell>/mc.md (written atomically)."""
    return full_mc(cell, samples, temps, netlist, vdd, refs)[0]


def _report_lines(cell: str, netlist: Path, vdd: float, samples: int, gate: StepResult,
                  res: list[McResult], own: list[McResult], glob: GlobalResult | None = None) -> list[str]:
    spec = load_spec()
    refs = res[0].references
    lines = [f"# Monte Carlo yield: {spec.cell_name(cell)}", "",
             "Generated by `asyield.montecarlo.mc_report` (`make mc`); do not edit.", "",
             f"- Netlist: `{Path(netlist).relative_to(REPO) if Path(netlist).is_relative_to(REPO) else netlist}`",
             f"- Supply {volts(vdd)} V; {samples} samples per corner and temperature; seed {spec.seed} "
             "(numpy stream per corner name and party; the same draws at every temperature; the "
             "references' draws are the same for every cell judged).",
             "- Mismatch: the kit's `*_mm` delvto term applied by `alter` in one ngspice session per run "
             "(coefficients read from the kit files), to the cell and to both references.",
             f"- Criterion (thesis 2.2.1): butterfly SNM (Seevinck inscribed square) of {cell}'s VTC against the "
             f"mirrored VTC of {refs[0]} (V_IH side) and of {refs[1]} (V_IL side), inputs of the references "
             "tied; the smaller SNM counts. Input conditions of the cell: "
             + ", ".join(sorted({r.condition for r in res}, key=lambda n: (n != "tied", n))) + ".",
             f"- Gate at each corner's own temperature: {gate}",
             f"- Worst over the temperature sweep: {worst(res).summary()}", "",
             "| corner | section | temp (C) | own temp | SNM mean (mV) | SNM sd (mV) | mean/sd | min (mV) | fails "
             "| condition | binding side |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(res, key=lambda r: (r.corner, r.temp, r.condition != "tied", r.condition)):
        lines.append(f"| {r.corner} | {r.section} | {r.temp:g} | {'yes' if r in own else ''} | "
                     f"{r.mean * 1e3:.1f} | {r.sd * 1e3:.2f} | {r.estimator:.2f} | "
                     f"{r.snm.min() * 1e3:.1f} | {r.fails}/{r.samples} | {r.condition} | "
                     f"{r.side} ({r.reference}) |")
    if glob is not None:
        from .globalmc import report_lines
        lines += report_lines(glob, res)
    return lines


def full_mc(cell: str, samples: int | None = None, temps: tuple[float, ...] | None = None,
            netlist: Path | None = None, vdd: float | None = None,
            refs: tuple[Reference, ...] | None = None) -> tuple[Path, StepResult, list[McResult]]:
    """mc_report's runs: the report path, the gate at each corner's own temperature (its data also
    carry, under "global", the not-gated global+local counts of asyield.globalmc), every result."""
    from .globalmc import global_mc
    spec, tech = load_spec(), load_tech()
    samples = spec.full_samples if samples is None else samples
    temps = tuple(spec.sweep_temps if temps is None else temps)
    vdd = spec.vdd if vdd is None else vdd
    netlist = Path(netlist or cell_netlist(cell))
    all_t = tuple(sorted(set(temps) | {k.temp for k in tech.corners}))
    t0 = time.monotonic()
    res = run_corners(netlist, cell, vdd, tech.corners, samples, spec.seed, temps=all_t,
                      label=f"report_{vdd_tag(vdd)}", refs=refs)
    wall = time.monotonic() - t0
    # beside the corners, not gated: global variation sampled with local mismatch, every sweep temperature
    glob = global_mc(cell, netlist, vdd, samples, temps, refs, label=f"report_{vdd_tag(vdd)}")
    own = [r for r in res if r.temp == tech.corner(r.corner).temp]
    g = judge(own, spec)[0]
    n = len(res) * samples
    runs = len(tech.corners) * len(all_t)
    gate = StepResult(g.step, g.passed, g.why, {**g.data, "wall_s": wall, "runs": runs,
                                                "samples_per_s": runs * samples / wall, "curves": n,
                                                "workers": workers(runs), "global": glob.data()})
    path = REPORTS / cell / "mc.md"
    write_atomic(path, "\n".join(_report_lines(cell, netlist, vdd, samples, gate, res, own, glob)) + "\n")
    return path, gate, res


def mc_gate_step(cell: str) -> list[StepResult]:
    """For the command line (CI gate): ci_samples at every corner, gated on the worst."""
    return [library_gate(cell)]


def mc_step(cell: str) -> list[StepResult]:
    """For `make mc`: the full report (full_samples, every corner x the temperature sweep), and the
    gate at each corner's own temperature from the same runs."""
    from .globalmc import summary
    path, gate, _ = full_mc(cell)
    d = gate.data
    return [StepResult(f"{STEP} (full)", gate.passed,
                       f"{gate.why}; {d['runs']} runs x {d['samples']} samples in {d['wall_s']:.0f} s on "
                       f"{d['workers']} workers ({d['samples_per_s']:.0f} samples/s); {summary(d['global'])}; "
                       f"report {path}", d)]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m asyield.montecarlo", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--report", action="store_true", help="full samples and the temperature sweep (make mc)")
    ap.add_argument("--samples", type=int)
    ap.add_argument("--vdd", type=float)
    a = ap.parse_args(argv)
    if a.report:
        path, gate, _ = full_mc(a.cell, samples=a.samples, vdd=a.vdd)
        print(path.read_text())
        print(f"{gate}\n{gate.data['wall_s']:.1f} s, {gate.data['samples_per_s']:.0f} samples/s")
        return 0 if gate.passed else 1
    r = mc_gate(a.cell, vdd=a.vdd, samples=a.samples)
    print(r)
    for v in r.data["conditions"].values():
        print(f"  {v}")
    return 0 if r.passed else 1


if __name__ == "__main__":
    sys.exit(main())
