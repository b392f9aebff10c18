"""`make bench`: the wall time of each step of a cell's spine (its share of the suite's per-cell
sign-off) and the Monte Carlo throughput on this machine, one section per cell in reports/bench.md
(targets: inv_1's spine under 90 s and a combinational cell's under 120 s on 2 cores, a 300-sample
butterfly under 20 s)."""
from __future__ import annotations

import platform
import re
import shutil
import time
from dataclasses import dataclass

from .paths import BUILD, REPO, workers, write_atomic
from .result import StepResult

SPINE = ("layout", "drc", "extract", "lvs", "function", "mcgate", "char", "lef")
BLOCK_CELL = "inv_1"             # the routed block is built from it
SPINE_TARGET_S = 120.0           # a combinational cell's share of CI on 2 cores (issue 5)
BUTTERFLY_TARGET_S = 20.0
BUTTERFLY_SAMPLES = 300


@dataclass(frozen=True)
class Timing:
    step: str
    seconds: float
    passed: bool


def time_steps(cell: str) -> list[Timing]:
    """Each spine step from a clean build/<cell>/ (no cached layout or extraction)."""
    from .cli import STEPS
    shutil.rmtree(BUILD / cell, ignore_errors=True)
    out = []
    for step in SPINE + (("block",) if cell == BLOCK_CELL else ()):
        t0 = time.monotonic()
        ok = all(r.passed for r in STEPS[step](cell))
        out.append(Timing(step, time.monotonic() - t0, ok))
    return out


def butterfly_throughput(cell: str) -> tuple[float, str]:
    """Seconds for one 300-sample butterfly at one corner (models loaded once), and the corner."""
    from .extract import extracted
    from .montecarlo import run_mc
    from .spec import load_spec
    from .tech import load_tech
    from .paths import run_dir
    from .size import sized_cell
    spec, tech = load_spec(), load_tech()
    net = extracted(cell, parasitics=True)
    corner = tech.corners[0]
    t0 = time.monotonic()
    run_mc(net, sized_cell(cell), corner, spec.vdd, BUTTERFLY_SAMPLES, spec.seed, run_dir(cell, "bench", "mc"))
    return time.monotonic() - t0, corner.name


BENCH = REPO / "reports" / "bench.md"
HEAD = "# Step times (`make bench`)\n\nOne section per cell, each written by its own run.\n"


def _with_section(old: str, cell: str, section: str) -> str:
    """`old` with the cell's section replaced (or added), sections in cell order."""
    parts = dict(re.findall(r"(?ms)^## Step times for (\S+)\n(.*?)(?=^## Step times for |\Z)", old))
    parts[cell] = section.split("\n", 1)[1]
    return HEAD + "\n" + "\n".join(f"## Step times for {c}\n{parts[c].rstrip()}\n" for c in sorted(parts))


def bench(cell: str) -> list[StepResult]:
    timings = time_steps(cell)
    mc_s, corner = butterfly_throughput(cell)
    total = sum(t.seconds for t in timings)
    rows = [f"| {t.step} | {t.seconds:.1f} | {'pass' if t.passed else 'FAIL'} |" for t in timings]
    text = "\n".join([
        f"## Step times for {cell}", "",
        f"Measured by `make bench` on {platform.node() or 'this machine'} ({workers()} cores available to it, "
        f"{platform.python_implementation()} {platform.python_version()}), {time.strftime('%Y-%m-%d')}.", "",
        "| step | wall s | result |", "|---|---|---|", *rows,
        f"| **spine total** | **{total:.1f}** | target {SPINE_TARGET_S:.0f} s on 2 cores |", "",
        f"Butterfly Monte Carlo: {BUTTERFLY_SAMPLES} samples at {corner} in {mc_s:.1f} s "
        f"({BUTTERFLY_SAMPLES / mc_s:.0f} samples/s, model load included; target {BUTTERFLY_TARGET_S:.0f} s).", ""])
    write_atomic(BENCH, _with_section(BENCH.read_text() if BENCH.exists() else "", cell, text))
    return [StepResult(f"bench {t.step}", t.passed, f"{t.seconds:.1f} s") for t in timings] + [
        StepResult("bench spine", total <= SPINE_TARGET_S, f"{total:.1f} s (target {SPINE_TARGET_S:.0f} s)"),
        StepResult("bench butterfly", mc_s <= BUTTERFLY_TARGET_S,
                   f"{BUTTERFLY_SAMPLES} samples in {mc_s:.1f} s, {BUTTERFLY_SAMPLES / mc_s:.0f} samples/s")]
