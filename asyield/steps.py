"""Registers the flow's sign-off steps with the command line (one adapter per step)."""
from __future__ import annotations

from .cli import register


def _extract(cell: str):
    from .extract import extract_step
    return extract_step(cell)


def _lvs(cell: str):
    from .lvs import lvs_step
    return lvs_step(cell)


def _lef(cell: str):
    from .lef import lef_step
    return lef_step(cell)


register("extract", _extract)
register("lvs", _lvs)
register("lef", _lef)


def _drc(cell: str):
    from .drc import drc_step
    return drc_step(cell)


def _xor(cell: str):
    from .xor import xor_step
    return xor_step(cell)


register("drc", _drc)
register("xor", _xor)


def _block(cell: str):
    from .block import block_step
    return block_step(cell)


register("block", _block)


def _mcgate(cell: str):
    from .montecarlo import mc_gate_step
    return mc_gate_step(cell)


def _mc(cell: str):
    from .montecarlo import mc_step
    return mc_step(cell)


def _function(cell: str):
    from .function import function_step
    return function_step(cell)


def _delay(cell: str):
    from .delay import delay_step
    return delay_step(cell)


register("mcgate", _mcgate)
register("mc", _mc)
register("function", _function)
register("delay", _delay)


def _char(cell: str):
    from .liberty import consistency_step, limits_step
    from .verilog import specify_step
    return [consistency_step([cell]), limits_step(), specify_step()]


def _views(cell: str):
    """Every committed view of `cell`, rebuilt from committed sources (topology, rules, sizing)."""
    from .cdl import write_library_cdl
    from .characterise import build_views
    from .datasheet import write_datasheet
    from .lef import build_lef
    from .result import StepResult
    paths = [build_lef(), *build_views(cell), write_library_cdl(), write_datasheet(cell)]
    return [StepResult("views", True, f"wrote {p}") for p in paths]


def _datasheet(cell: str):
    from .datasheet import write_datasheet
    from .result import StepResult
    return [StepResult("datasheet", True, f"wrote {write_datasheet(cell)}")]


def _bench(cell: str):
    from .bench import bench
    return bench(cell)


register("char", _char)
register("views", _views)
register("datasheet", _datasheet)
register("bench", _bench)
