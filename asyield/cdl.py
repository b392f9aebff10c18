"""CDL written from the topology file (never from the layout): the LVS reference and a view."""
from __future__ import annotations

from .spec import load_spec
from .tech import Tech, load_tech
from .topology import Cell


def cdl(cell: Cell, tech: Tech | None = None, prefix: str = "X") -> str:
    """The LVS reference and the CDL view: the topology at its widths, expanded into the fingers the
    generator's finger rule gives it (asyield.layout.plan_cell: k equal fingers per group, stack
    copies or shared nets), one card per finger. It is computed from the topology, never read back
    from a layout; LVS then proves the drawing realises it."""
    from .layout import plan_cdl, plan_cell
    t = tech or load_tech()
    return plan_cdl(cell, plan_cell(cell, t), t, prefix)


def topology_cdl(cell: Cell, tech: Tech | None = None, prefix: str = "X") -> str:
    """The topology alone: one card per device at its group's total width, internal nets shared
    (netgen's parallel merging matches it to a layout whose fingers share their nets)."""
    t = tech or load_tech()
    full = load_spec().cell_name(cell.name)
    pinfo = " ".join(f"{p}:{'O' if p in cell.outputs else 'I'}" for p in cell.pins)
    lines = [f".SUBCKT {full} {' '.join(cell.pins)}", f"*.PININFO {pinfo}"]
    for g in cell.groups:
        dev = t.devices[g.device]
        w = cell.width_um(g.name, t)
        for tr in g.transistors:
            lines.append(f"{prefix}{tr.name} {tr.d} {tr.g} {tr.s} {tr.b} {dev.model} "
                         f"w={w:g} l={dev.length:g} mult=1 m=1")
    lines.append(f".ENDS {full}")
    return "\n".join(lines) + "\n"


def library_cdl(cell_names: list[str]) -> str:
    """views/<library>.cdl: every cell at its committed size (the sizing report)."""
    from .size import sized_cell
    spec = load_spec()
    head = (f"* {spec.library}: CDL written from the topology files at the sizes of reports/<cell>/sizing.toml.\n"
            "* Devices call the kit's sky130_fd_pr subcircuits (as Magic extracts them).\n")
    return head + "\n".join(cdl(sized_cell(n)) for n in cell_names)


def write_library_cdl(cell_names: list[str] | None = None):
    from .paths import REPO, write_atomic
    from .topology import cell_names as all_cells
    spec = load_spec()
    return write_atomic(REPO / "views" / f"{spec.library}.cdl", library_cdl(cell_names or all_cells()))
