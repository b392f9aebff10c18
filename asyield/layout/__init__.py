"""Layout: gdstk draws a cell from the rule table on the hd template.

rules.py: the Rules recorder (bind / check), Box, Label, Drawing, nm helpers.
plan.py: fingers, column order, diffusion sharing, routing plan (pure, no geometry).
static_cmos.py: geometry from a plan (the "static_cmos" template, every cell of the library).
netlist.py: the drawn netlist (one device per finger) as CDL.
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
