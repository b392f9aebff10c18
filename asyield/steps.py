"""The flow's steps as the command line knows them: step name -> (module, function(cell) -> results).
Modules are imported when their step runs, so a step's tools are only needed when it is used."""
from __future__ import annotations

import importlib

from .cli import register, register_library
from .errors import AsyError, InputError
from .result import StepResult

STEP_FUNCTIONS = {
    "extract": ("extract", "extract_step"),
    "lvs": ("lvs", "lvs_step"),
    "lef": ("lef", "lef_step"),
    "drc": ("drc", "drc_step"),
    "xor": ("xor", "xor_step"),
    "block": ("block", "block_step"),
    "mcgate": ("montecarlo", "mc_gate_step"),
    "mc": ("montecarlo", "mc_step"),
    "function": ("function", "function_step"),
    "delay": ("delay", "delay_step"),
    "bench": ("bench", "bench"),
}


def _lazy(module: str, function: str):
    def run(cell: str):
        return getattr(importlib.import_module(f"asyield.{module}"), function)(cell)
    return run


def _char(cell: str) -> list[StepResult]:
    """Liberty against a fresh characterisation, limits against the spec, specify against Liberty."""
    from .liberty import consistency_step, limits_step
    from .verilog import specify_step
    return [consistency_step([cell]), limits_step(), specify_step()]


def _views(cells: list[str]) -> list[StepResult]:
    """Every committed view of the library, rebuilt from committed sources (topologies, rules, sizing
    reports): LEF, Liberty and Verilog (every cell characterised, side by side), CDL, a datasheet per
    cell. Library files hold every cell, so this step takes the library, not one cell."""
    from concurrent.futures import ThreadPoolExecutor

    from .cdl import write_library_cdl
    from .characterise import build_views
    from .datasheet import write_datasheet
    from .lef import build_lef
    from .topology import cell_names
    if sorted(cells) != cell_names():
        raise InputError("views", " ".join(cells), "the views are library files: build them for every cell "
                         f"({' '.join(cell_names())})")
    paths = [build_lef(), *build_views(cells), write_library_cdl()]
    out = [StepResult("views", True, f"wrote {p}") for p in paths]

    def sheet(cell: str) -> StepResult:
        try:
            return StepResult("datasheet", True, f"wrote {write_datasheet(cell)}")
        except AsyError as e:      # one cell's datasheet failing does not stop the others (UNMET.md)
            return StepResult("datasheet", False, f"{cell}: {e}")

    with ThreadPoolExecutor(max_workers=len(cells)) as ex:
        out += list(ex.map(sheet, cells))
    return out


def _datasheet(cell: str) -> list[StepResult]:
    from .datasheet import write_datasheet
    return [StepResult("datasheet", True, f"wrote {write_datasheet(cell)}")]


for _name, (_module, _function) in STEP_FUNCTIONS.items():
    register(_name, _lazy(_module, _function))
register("char", _char)
register_library("views", _views)
register("datasheet", _datasheet)
