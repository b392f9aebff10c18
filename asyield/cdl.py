"""CDL written from the topology file (never from the layout): the LVS reference and a view."""
from __future__ import annotations

from .spec import load_spec
from .tech import Tech, load_tech
from .topology import Cell


def cdl(cell: Cell, tech: Tech | None = None, prefix: str = "X") -> str:
    """One .SUBCKT with the kit's port order. prefix 'X' calls the kit's device subcircuits
    (what Magic extracts and netgen compares); 'M' writes kit-CDL style MOS cards."""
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
