"""Command line: `python -m asyield <step> [cell ...]`, one step of the flow per command.

Each step prints one line per sign-off result in the tool users' words and exits 1 on any FAIL,
2 on bad input (the message names the file and the entry), 3 when the kit is missing ('nokit:').
"""
from __future__ import annotations

import argparse
import sys
import time
from collections.abc import Callable, Iterable

from .errors import AsyError, InputError, NoKit
from .paths import kit
from .result import StepResult
from .topology import cell_names, load_cell


def _layout(cell: str) -> list[StepResult]:
    from .layout import build
    r = build(cell)
    return [StepResult("layout", True, f"{r.top}: {r.width:.2f} x {r.height:.2f} um, widths {r.widths}, GDS {r.gds}")]


def _size(cell: str) -> list[StepResult]:
    from .size import search, write_report
    res = search(cell)
    path = write_report(res)
    ok = res.chosen.passed
    return [StepResult("size", ok, f"{res.chosen.widths} steps: {res.chosen.why}; report {path}")] + [
        StepResult(f"minimality {g}", True, why) for g, why in res.minimality.items()]


STEPS: dict[str, Callable[[str], Iterable[StepResult]]] = {
    "layout": _layout,
    "size": _size,
}


def register(name: str, fn: Callable[[str], Iterable[StepResult]]) -> None:
    STEPS[name] = fn


def _load_step_modules() -> None:
    """Steps whose modules register themselves (import has no side effect beyond registering)."""
    from . import steps  # noqa: F401


def main(argv: list[str] | None = None) -> int:
    _load_step_modules()
    ap = argparse.ArgumentParser(prog="asyield", description=__doc__)
    ap.add_argument("step", choices=sorted(STEPS))
    ap.add_argument("cells", nargs="*", help="cells (default: every cell under cells/)")
    a = ap.parse_args(argv)
    failed = False
    try:
        kit()
        for cell in a.cells or cell_names():
            load_cell(cell)
            t0 = time.monotonic()
            for r in STEPS[a.step](cell):
                print(f"{cell}: {r}")
                failed |= not r.passed
            print(f"{cell}: {a.step} took {time.monotonic() - t0:.1f} s")
    except NoKit as e:
        print(e, file=sys.stderr)
        return 3
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except AsyError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 1 if failed else 0
