"""Running bench cases: cached per case, several in a thread pool (one ngspice thread each)."""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

from .inverter import Case, Levels, Result, run, run_levels

WINDOW_DELAYS = 6.0      # window = ramp + this x (delay + transition) of the expected edge


def window(slew_ns: float, delay_ns: float, transition_ns: float, lo: float = 0.2, hi: float = 0.8) -> float:
    """A transient window (s) for an edge expected near delay + transition; the bench checks
    that the outputs settled, so a short window fails loudly rather than measuring wrong."""
    return (slew_ns / (hi - lo) + WINDOW_DELAYS * (delay_ns + transition_ns)) * 1e-9


@lru_cache(maxsize=None)
def cached(case: Case, folder: str, levels_only: bool = False) -> Result | Levels:
    return run_levels(case, Path(folder)) if levels_only else run(case, Path(folder))


def run_all(jobs: list[tuple[Case, Path]] | list[tuple[Case, Path, bool]]) -> list:
    """Each job (case, folder[, levels only]): a Result, or Levels where levels only is True."""
    n = max(1, min(len(jobs), int(os.environ.get("ASYIELD_JOBS") or len(os.sched_getaffinity(0)))))
    with ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(lambda j: cached(j[0], str(j[1]), *j[2:]), jobs))
