"""Layout: gdstk draws a cell from the rule table on the hd template.

rules.py: the Rules recorder (bind / check), Box, Label, Drawing, nm helpers.
plan.py: fingers, column order, diffusion sharing, routing plan (pure, no geometry).
static_cmos.py: geometry from a plan (the "static_cmos" template, every cell of the library).
netlist.py: the drawn netlist (one device per finger) as CDL.

Growth. A group is drawn as k <= 8 equal fingers of 0.42-0.51 um (n) or 0.42-0.67 um (p) on the
0.01 um grid, so its largest width is at most 4.08 um (n) or 5.36 um (p). Where the routing search
of plan.py finds no arrangement, an extended search runs (and only then, so every size that drew
before draws as before): a join kind may serve several inputs with their spans apart, each Y slot
routes on its own (on the band's met1 track, or rising through the band onto a p-row met1 track
where the p row is absent), stack copies are entered in order, and the row with fewer gates takes
them in adjacent columns first. Every group of every cell draws at 2.52 um (6x the 0.42 um floor)
with the other groups at their committed widths and at their floors (DRC- and LVS-clean:
tests/test_21_generator_signoff.py). The largest width each group draws at, other groups at their
committed widths / at their floors (um; tests/test_20_layout.py LARGEST):
    inv_1 n 4.08/4.08, inv_1 p 5.36/5.36
    nand2_1 n 4.08/4.08, nand2_1 p 5.12/5.36
    nor2_1 n 4.08/4.08, nor2_1 p 5.36/5.36
    nand3_1 n 4.08/4.08, nand3_1 p 5.12/5.36
    nor3_1 n 4.08/4.08, nor3_1 p 4.69/4.69
    aoi21_1 n_a 4.08/4.08, aoi21_1 n_b 4.08/4.08, aoi21_1 p_a 5.12/5.36, aoi21_1 p_b 5.36/5.36
5.12 um is 8 p fingers of 0.64 um: wider p fingers leave no room for the poly bar above the p row,
which those arrangements need; nor3_1's p stack routes in at most 7 fingers (4.69 um). Some wide
splits below a limit do not route (measured: nand3_1 p at its committed n 3.35, 4.02 and 4.69 um,
aoi21_1 p_a at its committed widths the same, nor3_1 p 4.02 um); the sizing search
(asyield.size.grow_to_drawable) steps over them.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..errors import InputError
from ..paths import run_dir
from ..spec import load_spec
from ..tech import Tech, load_tech
from ..topology import Cell
from .netlist import plan_cdl
from .plan import Finger, Plan
from .rules import NM, Box, Drawing, Label, LayoutError, Rules, half_down, nm, up
from .static_cmos import draw_static_cmos, finger_limits, plan_cell

__all__ = ["draw", "build", "rules_used", "rules_checked", "LayoutError", "LayoutResult", "nm", "Rules", "Box",
           "half_down", "TEMPLATES", "plan_cell", "plan_cdl", "finger_limits", "Plan", "Finger", "Drawing",
           "Label", "up"]


@dataclass(frozen=True)
class LayoutResult:
    gds: Path
    top: str
    width: float                  # um
    height: float                 # um
    widths: dict[str, float]      # device group -> W (um), the total of its fingers
    binds: frozenset[str]         # rules that set a dimension
    checks: frozenset[str]        # rules verified with slack
    plan: tuple[Finger, ...] = () # the drawn netlist: every finger with its nets, W (steps), L
    fingers: dict[str, int] = None  # group -> fingers
    sites: int = 0
    arrangement: Plan | None = None

    def cdl(self, cell: Cell, tech: Tech | None = None) -> str:
        """The drawn netlist as CDL (one device per finger)."""
        return plan_cdl(cell, self.arrangement, tech)


def _static_cmos(cell: Cell, tech: Tech, r: Rules):
    return draw_static_cmos(cell, tech, r)


TEMPLATES = {"static_cmos": _static_cmos}


def _template(cell: Cell):
    if cell.template not in TEMPLATES:
        raise InputError(cell.path, "template", f"unknown layout template {cell.template!r} (known: {sorted(TEMPLATES)})")
    return TEMPLATES[cell.template]


def draw(cell: Cell, tech: Tech, out_gds: Path) -> LayoutResult:
    """Draw `cell` at its widths into `out_gds` (atomic write; nothing is written on refusal)."""
    rec = Rules(tech)
    drawing, width, pl = _template(cell)(cell, tech, rec)
    top = load_spec().cell_name(cell.name)
    lib = gdstk.Library(name=load_spec().library, unit=1e-6, precision=1e-9)
    gc = lib.new_cell(top)
    grid = nm(tech.grid)
    for b in drawing.boxes:
        if any(v % grid for v in (b.x0, b.y0, b.x1, b.y1)):
            raise LayoutError(f"{b.layer} box {b} is off the {tech.grid} um grid")
        ly, dt = tech.layer(b.layer)
        gc.add(gdstk.rectangle((b.x0 / NM, b.y0 / NM), (b.x1 / NM, b.y1 / NM), layer=ly, datatype=dt))
    for lab in drawing.labels:
        ly, dt = tech.layer(lab.layer)
        gc.add(gdstk.Label(lab.text, (lab.x / NM, lab.y / NM), layer=ly, texttype=dt))
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_name(f".{out_gds.name}.{os.getpid()}.tmp")
    lib.write_gds(str(tmp))
    tmp.replace(out_gds)
    site = nm(tech.template["site_width"])
    return LayoutResult(gds=out_gds, top=top, width=width / NM, height=tech.template["height"],
                        widths={g.name: cell.width_um(g.name, tech) for g in cell.groups},
                        binds=frozenset(rec.binds), checks=frozenset(rec.checks), plan=pl.transistors,
                        fingers=dict(pl.fingers), sites=width // site, arrangement=pl)


def rules_used(cell: Cell, tech: Tech | None = None) -> frozenset[str]:
    """Rules that set a drawn dimension of `cell` (loosening one must make DRC fail)."""
    t = tech or load_tech()
    rec = Rules(t)
    _template(cell)(cell, t, rec)
    return frozenset(rec.binds)


def rules_checked(cell: Cell, tech: Tech | None = None) -> frozenset[str]:
    """Rules the drawing has slack against (verified by the generator, not drawn at)."""
    t = tech or load_tech()
    rec = Rules(t)
    _template(cell)(cell, t, rec)
    return frozenset(rec.checks - rec.binds)


def build(cell_name: str, cell: Cell | None = None) -> LayoutResult:
    """Draw the sized cell into build/<cell>/layout/<top>.gds (rebuilt on every call)."""
    if cell is None:
        from ..size import sized_cell
        cell = sized_cell(cell_name)
    d = run_dir(cell_name, "layout", fresh=False)
    return draw(cell, load_tech(), d / f"{load_spec().cell_name(cell_name)}.gds")
