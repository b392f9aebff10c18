"""Command line: `python -m asyield <step> [cell ...]`, one step of the flow per command.

Each step prints one line per sign-off result in the tool users' words and exits 1 on any FAIL,
2 on bad input (the message names the file and the entry), 3 when the kit is missing ('nokit:').
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from collections.abc import Callable, Iterable

from .errors import AsyError, InputError, NoKit
from .paths import kit
from .result import StepResult
from .topology import cell_names, load_cell


def _layout(cell: str) -> list[StepResult]:
    from .layout import build
    r = build(cell)
    return [StepResult("layout", True, f"{r.top}: {r.width:.2f} x {r.height:.2f} um, widths {r.widths}, GDS {r.gds}")]


_PAIR_DONE: dict[str, object] = {}


def _size(cell: str) -> list[StepResult]:
    """One cell's constant-yield search; the references nand3_1 and nor3_1 are sized together by
    their own rule (each against the other), once for both."""
    from .montecarlo import reference_names
    from .size import search, search_references, write_report
    if cell in reference_names().values():
        if not _PAIR_DONE:
            for r in search_references():
                _PAIR_DONE[r.cell] = r
                write_report(r)
        res = _PAIR_DONE[cell]
    else:
        res = search(cell)
    path = write_report(res)
    ok = res.chosen.passed and not any(m["passed"] for m in res.minimality.values())
    return [StepResult("size", ok, f"{res.chosen.widths} steps: {res.chosen.why}; report {path}")] + [
        StepResult(f"minimality {g}", not m["passed"], m["why"]) for g, m in res.minimality.items()]


STEPS: dict[str, Callable[[str], Iterable[StepResult]]] = {
    "layout": _layout,
    "size": _size,
}


LIBRARY_STEPS: dict[str, Callable[[list[str]], Iterable[StepResult]]] = {}


def register(name: str, fn: Callable[[str], Iterable[StepResult]]) -> None:
    STEPS[name] = fn


def register_library(name: str, fn: Callable[[list[str]], Iterable[StepResult]]) -> None:
    """A step over the whole library at once (its files hold every cell)."""
    LIBRARY_STEPS[name] = fn


def _load_step_modules() -> None:
    """Steps whose modules register themselves (import has no side effect beyond registering)."""
    from . import steps  # noqa: F401


PARALLEL_STEPS = {"size", "lvs", "function", "mcgate", "drc", "xor", "extract", "delay", "layout"}


def _batches(step: str, cells: list[str]) -> list[list[str]]:
    """The order cells run in: sizing takes the references (nand3_1, nor3_1) first, since every other
    cell is judged against them; steps in PARALLEL_STEPS run the remaining cells side by side."""
    if step not in PARALLEL_STEPS:
        return [[c] for c in cells]
    if step == "size":
        from .montecarlo import reference_names
        refs = [c for c in cells if c in reference_names().values()]
        rest = [c for c in cells if c not in refs]
        return [b for b in ([refs[:1]] + [refs[1:]] + [rest]) if b]
    return [cells]


def _timed(fn, cell: str):
    t0 = time.monotonic()
    return list(fn(cell)), time.monotonic() - t0


# Commands with arguments of their own (not a step over cells): name -> (module, function(argv) -> exit code).
COMMANDS = {"chain": ("chain", "main"), "supply": ("supply", "main")}


def guarded(run: Callable[[], int]) -> int:
    """A command's exit code, its errors said on stderr: no kit 3, bad input 2, a tool or step error 1."""
    try:
        return run()
    except NoKit as e:
        print(e, file=sys.stderr)
        return 3
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except AsyError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in COMMANDS:
        import importlib
        module, function = COMMANDS[argv[0]]
        return guarded(lambda: getattr(importlib.import_module(f"asyield.{module}"), function)(argv[1:]))
    _load_step_modules()
    ap = argparse.ArgumentParser(prog="asyield", description=__doc__)
    ap.add_argument("step", choices=sorted(STEPS | LIBRARY_STEPS | COMMANDS))
    ap.add_argument("cells", nargs="*", help="cells (default: every cell under cells/)")
    return guarded(lambda: _steps(ap.parse_args(argv)))


def _steps(a: argparse.Namespace) -> int:
    failed = False
    kit()
    cells = a.cells or cell_names()
    for cell in cells:
        load_cell(cell)
    if a.step in LIBRARY_STEPS:
        t0 = time.monotonic()
        for r in LIBRARY_STEPS[a.step](cells):
            print(f"library: {r}")
            failed |= not r.passed
        print(f"library: {a.step} took {time.monotonic() - t0:.1f} s")
        return 1 if failed else 0
    for batch in _batches(a.step, cells):
        # cells of one batch run side by side (asyield.tools keeps the tool processes to the cores)
        with ThreadPoolExecutor(max_workers=len(batch)) as ex:
            for cell, (results, took) in zip(batch, ex.map(lambda c: _timed(STEPS[a.step], c), batch)):
                for r in results:
                    print(f"{cell}: {r}")
                    failed |= not r.passed
                print(f"{cell}: {a.step} took {took:.1f} s")
    return 1 if failed else 0
