"""Sign-off of one drawing: the cell between two kit tap cells through Magic full DRC, the kit
KLayout deck and our own rule script, then Magic extraction and netgen LVS against the drawn
netlist (one device per finger, netlist.plan_cdl). Each run in its own clean folder."""
from __future__ import annotations

from pathlib import Path

from .. import arrays
from ..result import StepResult
from ..tech import Tech, load_tech
from ..topology import Cell
from . import LayoutResult, draw
from .netlist import plan_cdl


def between_taps(lay: LayoutResult) -> arrays.Arrangement:
    """TAP, cell, TAP in one row (arrays.LONE assumes a 3-site cell)."""
    return arrays.Arrangement(f"lone{lay.sites}", "the cell between two kit tap cells",
                              ((0, (arrays.Slot(arrays.TAP, 0), arrays.Slot(arrays.CELL, 1),
                                    arrays.Slot(arrays.TAP, 1 + lay.sites))),))


def signoff(cell: Cell, run_dir: Path, tech: Tech | None = None) -> dict[str, StepResult]:
    """{'drc': ..., 'lvs': ...} for `cell` at its widths, everything under `run_dir` (must be new)."""
    from ..drc import run_drc
    from ..extract import extract
    from ..lvs import lvs
    from ..paths import write_atomic
    t = tech or load_tech()
    run_dir = Path(run_dir)
    lay = draw(cell, t, run_dir / "cell" / f"{cell.name}.gds")
    arr = between_taps(lay)
    gds, top = arrays.build(arr, lay.gds, lay.top, run_dir / "lone" / "lone.gds")
    res = {"drc": run_drc(gds, top, run_dir / "drc")}
    net = extract(lay.gds, lay.top, run_dir / "extract", parasitics=False, ports=cell.pins)
    sch = write_atomic(run_dir / "lvs" / f"{lay.top}.sch.spice", plan_cdl(cell, lay.arrangement, t))
    res["lvs"] = lvs(net.spice, sch, lay.top, run_dir / "lvs")
    res["layout"] = lay
    return res
