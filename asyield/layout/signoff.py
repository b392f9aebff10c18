"""Sign-off of drawings: each cell between two kit tap cells through Magic full DRC, the kit
KLayout deck and our own rule script, then Magic extraction and netgen LVS against the drawn
netlist (one device per finger, netlist.plan_cdl). Each run in its own clean folder; the two
KLayout decks run once on one panel of every drawing."""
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


def _draw_job(job: tuple[Cell, Path, Tech]) -> LayoutResult:
    cell, d, t = job
    return draw(cell, t, Path(d) / "cell" / f"{cell.name}.gds")


def signoff_many(cells: dict[str, Cell], run_dir: Path, tech: Tech | None = None) -> dict[str, dict[str, StepResult]]:
    """DRC ({'drc': ...}) and LVS ({'lvs': ...}) and the drawing ({'layout': ...}) of every cell of
    `cells` (key -> cell at its widths), each between kit taps, under run_dir/<key>/
    (must be new): the drawings in a process pool (the planner is pure Python), the kit deck and our
    own rules once on a panel of every drawing between its taps (drc.klayout_panel), Magic DRC,
    extraction and LVS per drawing in a thread pool. A drawing that fails raises its LayoutError."""
    from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

    from ..drc import _timed, gate, klayout_panel, magic_drc
    from ..extract import extract
    from ..lvs import lvs
    from ..paths import workers, write_atomic
    t = tech or load_tech()
    run_dir = Path(run_dir)
    keys = list(cells)
    with ProcessPoolExecutor(max_workers=workers(len(keys))) as ex:
        lays = dict(zip(keys, ex.map(_draw_job, [(cells[k], run_dir / k, t) for k in keys])))
    lone = {k: arrays.build(between_taps(lay), lay.gds, lay.top, run_dir / k / "lone" / "lone.gds")
            for k, lay in lays.items()}
    panel = klayout_panel(lone, run_dir / "_panel")

    def rest(k: str) -> dict[str, StepResult]:
        lay, (gds, top), cell = lays[k], lone[k], cells[k]
        res = {"drc": gate({"magic": _timed(lambda: magic_drc(gds, top, run_dir / k / "drc" / "magic"))(), **panel[k]})}
        net = extract(lay.gds, lay.top, run_dir / k / "extract", parasitics=False, ports=cell.pins)
        sch = write_atomic(run_dir / k / "lvs" / f"{lay.top}.sch.spice", plan_cdl(cell, lay.arrangement, t))
        res["lvs"] = lvs(net.spice, sch, lay.top, run_dir / k / "lvs")
        res["layout"] = lay
        return res

    with ThreadPoolExecutor(max_workers=workers(len(keys))) as ex:
        return dict(zip(keys, ex.map(rest, keys)))
