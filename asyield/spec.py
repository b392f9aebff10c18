"""The library specification (spec/library.toml): supply, yield target, delay limit, SDC, limits."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import Any

from .data import check_keys, load_toml, number
from .errors import InputError
from .paths import REPO

SPEC_PATH = REPO / "spec" / "library.toml"


ESTIMATORS = ("point", "bound")


@dataclass(frozen=True)
class BoundSpec:
    """[yield.bound]: the constants of the bounded estimator (asyield.estimate)."""
    confidence: float            # one-sided confidence of the bound on P(fail)
    tail_fraction: float         # the lowest fraction of the SNM samples the tail check fits
    tail_min_points: int         # fewer tail points than this: no tail check (the fallback)
    tail_alpha: float            # the tail check's rejection rate for a normal SNM
    tail_null_draws: int         # normal samples that set the tail check's limit
    tail_seed: int               # their stream
    tail_check_below: float      # lobes with mean/sd at or above this are not tail-checked
    fallback_samples: int        # samples of a corner whose tail check failed (the count bound)


@dataclass(frozen=True)
class SweepSpec:
    """[supply.sweep]: the minimum-energy sweep that chooses the supply (asyield.supply)."""
    lo: float                    # V
    hi: float
    step: float
    alphas: tuple[float, ...]    # activities reported
    alpha: float                 # the activity the supply is chosen at (one of alphas)


@dataclass(frozen=True)
class GlobalSpec:
    """[yield.global]: the stated global-variation model of `make mc` (asyield.globalmc; not gated)."""
    center: str                  # kit section the samples are centred on
    section_sigma: float         # a skew section's shift from the centre is this many sd
    n_slow: str                  # corner letters (ours, nfet first) of the slow-nfet skew corners
    n_fast: str                  # ... of the fast-nfet skew corners


@dataclass(frozen=True)
class Spec:
    library: str
    vdd: float
    vdd_provisional: bool
    yield_target: float
    estimator: str               # "point" (mean/sd >= snm_sigma) | "bound" (asyield.estimate)
    bound: BoundSpec
    global_model: GlobalSpec
    snm_sigma: float
    max_fail_fraction: float
    ci_samples: int
    full_samples: int
    seed: int
    sweep_temps: tuple[float, ...]
    reference_high: str          # the V_IH-side butterfly reference (nand3_1)
    reference_low: str           # the V_IL-side butterfly reference (nor3_1)
    delay_corner: str
    fo4_max_ns: float
    fo4_floor_ratio: float       # the rule behind fo4_max_ns: x inv_1's FO4 at its floors (asyield.supply)
    sweep: SweepSpec
    char: dict[str, Any]
    sdc: dict[str, float]
    path: Path
    kit_cells: dict[str, str] = field(default_factory=dict)   # [datasheet] kit: our cell -> kit cell (default: same name)

    def cell_name(self, cell: str) -> str:
        return f"{self.library}__{cell}"

    def fo4_limit_ns(self, cell) -> float:
        """The sizing's FO4 limit for a cell: fo4_max_ns per device on its longest series path (a
        3-stack switches through three devices; the inverter's limit is fo4_max_ns itself)."""
        from .topology import depth
        return self.fo4_max_ns * max(depth(cell.pulldown), depth(cell.pullup))


@lru_cache(maxsize=None)
def load_spec(path: Path = SPEC_PATH) -> Spec:
    doc = load_toml(path, "asyield.spec/1")
    check_keys(path, "top", doc, {"schema", "library", "kit", "supply", "yield", "delay", "char", "sdc"},
               {"datasheet"})
    s, y, d = doc["supply"], doc["yield"], doc["delay"]
    check_keys(path, "supply", s, {"vdd", "provisional", "sweep"})
    check_keys(path, "yield", y, {"target", "estimator", "bound", "snm_sigma", "max_fail_fraction", "ci_samples",
                                  "full_samples", "seed", "sweep_temps", "reference_high", "reference_low", "global"})
    target = number(path, "yield.target", y["target"])
    if not target < 0.5:
        raise InputError(path, "yield.target", f"must be a failure probability below 0.5, found {target!r}")
    if y["estimator"] not in ESTIMATORS:
        raise InputError(path, "yield.estimator", f"must be one of {', '.join(map(repr, ESTIMATORS))}, "
                         f"found {y['estimator']!r}")
    for k in ("reference_high", "reference_low"):
        if not isinstance(y[k], str) or not re.fullmatch(r"[a-z][a-z0-9_]*", y[k]):
            raise InputError(path, f"yield.{k}", f"must be a cell name, found {y[k]!r}")
    if y["reference_high"] == y["reference_low"]:
        raise InputError(path, "yield.reference_low", "the two references must be different cells")
    check_keys(path, "delay", d, {"corner", "fo4_max_ns", "fo4_floor_ratio"})
    check_keys(path, "char", doc["char"], {"time_unit", "cap_unit", "slews_ns", "loads_pf",
                                           "max_transition_ns", "max_capacitance_pf"})
    check_keys(path, "sdc", doc["sdc"], {"clock_period_ns", "input_delay_ns", "output_delay_ns",
                                         "input_transition_ns", "output_load_pf", "derate_late", "derate_early"})
    kit_cells = _kit_cells(path, doc.get("datasheet", {"kit": {}}))
    return Spec(library=doc["library"], vdd=number(path, "supply.vdd", s["vdd"]),
                vdd_provisional=bool(s["provisional"]),
                yield_target=target, estimator=y["estimator"], bound=_bound(path, y["bound"], target),
                global_model=_global(path, y["global"]),
                snm_sigma=number(path, "yield.snm_sigma", y["snm_sigma"]),
                max_fail_fraction=number(path, "yield.max_fail_fraction", y["max_fail_fraction"], positive=False),
                ci_samples=int(y["ci_samples"]), full_samples=int(y["full_samples"]), seed=int(y["seed"]),
                sweep_temps=tuple(float(t) for t in y["sweep_temps"]),
                reference_high=y["reference_high"], reference_low=y["reference_low"],
                delay_corner=d["corner"], fo4_max_ns=number(path, "delay.fo4_max_ns", d["fo4_max_ns"]),
                fo4_floor_ratio=number(path, "delay.fo4_floor_ratio", d["fo4_floor_ratio"]),
                sweep=_sweep(path, s["sweep"]),
                char=doc["char"], sdc={k: float(v) for k, v in doc["sdc"].items()}, path=path,
                kit_cells=kit_cells)


def _sweep(path: Path, sw: Any) -> SweepSpec:
    """[supply.sweep], checked: a rising range on a positive step, and the chosen alpha among those
    reported."""
    check_keys(path, "supply.sweep", sw, {"lo", "hi", "step", "alphas", "alpha"})
    lo, hi, step = (number(path, f"supply.sweep.{k}", sw[k]) for k in ("lo", "hi", "step"))
    if not lo < hi or abs((hi - lo) / step - round((hi - lo) / step)) > 1e-6:
        raise InputError(path, "supply.sweep", f"lo {lo:g} V to hi {hi:g} V must rise by whole steps of {step:g} V")
    if not isinstance(sw["alphas"], list) or not sw["alphas"]:
        raise InputError(path, "supply.sweep.alphas", f"must be a list of activities, found {sw['alphas']!r}")
    alphas = tuple(_fraction(path, "supply.sweep.alphas", a, 0.0, 1.0 + 1e-9) for a in sw["alphas"])
    alpha = number(path, "supply.sweep.alpha", sw["alpha"])
    if alpha not in alphas:
        raise InputError(path, "supply.sweep.alpha", f"{alpha:g} is not one of the alphas {list(alphas)}")
    return SweepSpec(lo, hi, step, alphas, alpha)


def _integer(path: Path, entry: str, v: Any, least: int) -> int:
    if isinstance(v, bool) or not isinstance(v, int) or v < least:
        raise InputError(path, entry, f"must be an integer >= {least}, found {v!r}")
    return v


def _fraction(path: Path, entry: str, v: Any, lo: float, hi: float) -> float:
    x = number(path, entry, v)
    if not lo < x < hi:
        raise InputError(path, entry, f"must lie strictly between {lo:g} and {hi:g}, found {v!r}")
    return x


def _bound(path: Path, b: Any, target: float) -> BoundSpec:
    """[yield.bound], checked: fractions in range, counts integers, and enough fallback samples that
    a corner with no failure can pass the count bound at all."""
    keys = {"confidence", "tail_fraction", "tail_min_points", "tail_alpha", "tail_null_draws", "tail_seed",
            "tail_check_below", "fallback_samples"}
    check_keys(path, "yield.bound", b, keys)
    out = BoundSpec(confidence=_fraction(path, "yield.bound.confidence", b["confidence"], 0.5, 1.0),
                    tail_fraction=_fraction(path, "yield.bound.tail_fraction", b["tail_fraction"], 0.0, 0.5),
                    tail_min_points=_integer(path, "yield.bound.tail_min_points", b["tail_min_points"], 3),
                    tail_alpha=_fraction(path, "yield.bound.tail_alpha", b["tail_alpha"], 0.0, 0.5),
                    tail_null_draws=_integer(path, "yield.bound.tail_null_draws", b["tail_null_draws"], 100),
                    tail_seed=_integer(path, "yield.bound.tail_seed", b["tail_seed"], 0),
                    tail_check_below=number(path, "yield.bound.tail_check_below", b["tail_check_below"]),
                    fallback_samples=_integer(path, "yield.bound.fallback_samples", b["fallback_samples"], 2))
    # the fewest samples whose exact bound with no failure is within the target (asyield.estimate)
    need = math.ceil(math.log(1.0 - out.confidence) / math.log(1.0 - target))
    if out.fallback_samples < need:
        raise InputError(path, "yield.bound.fallback_samples", f"{out.fallback_samples} samples cannot show "
                         f"P(fail) <= {target:g} at {out.confidence:g} confidence even with no failure "
                         f"(at least {need} needed)")
    return out


def _global(path: Path, g: Any) -> GlobalSpec:
    """[yield.global], checked: a section name, a positive sigma count, two different skew letters."""
    check_keys(path, "yield.global", g, {"center", "section_sigma", "n_slow", "n_fast"})
    for k in ("center", "n_slow", "n_fast"):
        if not isinstance(g[k], str) or not re.fullmatch(r"[a-z]{2}", g[k]):
            raise InputError(path, f"yield.global.{k}", f"must be two letters such as \"tt\" or \"sf\", found {g[k]!r}")
    if g["n_slow"] == g["n_fast"]:
        raise InputError(path, "yield.global.n_fast", "must differ from n_slow")
    return GlobalSpec(g["center"], number(path, "yield.global.section_sigma", g["section_sigma"]), g["n_slow"], g["n_fast"])


def _kit_cells(path: Path, ds) -> dict[str, str]:
    """[datasheet] kit = { <our cell> = "<kit cell without the sky130_fd_sc_hd__ prefix>" }: the kit
    cell each datasheet (and its kit Monte Carlo) sits beside; a cell not listed maps to its own name.
    Keys must be cells of the library (cells/<cell>/topology.toml); whether the kit has the named
    cell is checked where the kit is read (asyield.kitcells.kit_cell)."""
    from .topology import cell_names
    check_keys(path, "datasheet", ds, {"kit"})
    kc = ds["kit"]
    if not isinstance(kc, dict):
        raise InputError(path, "datasheet.kit", f"must be a table of cell = \"kit cell\", found {kc!r}")
    known = set(cell_names())
    for k, v in kc.items():
        if k not in known:
            raise InputError(path, f"datasheet.kit.{k}", f"{k!r} is not a cell of the library "
                             f"(cells: {', '.join(sorted(known))})")
        if not isinstance(v, str) or not re.fullmatch(r"[a-z0-9_]+", v):
            raise InputError(path, f"datasheet.kit.{k}", f"must be a kit cell name such as \"a21oi_1\", found {v!r}")
    return dict(kc)
