"""The drawn netlist of a plan as CDL: every finger one device with its nets, W and L (the LVS
reference for a layout with fingers; asyield/cdl.py writes the topology's, with W totals)."""
from __future__ import annotations

from ..spec import load_spec
from ..tech import Tech, load_tech
from ..topology import Cell
from .plan import Plan


def plan_cdl(cell: Cell, plan: Plan, tech: Tech | None = None, prefix: str = "X") -> str:
    """One .SUBCKT in the kit's port order with one card per drawn finger."""
    t = tech or load_tech()
    full = load_spec().cell_name(cell.name)
    pinfo = " ".join(f"{p}:{'O' if p in cell.outputs else 'I'}" for p in cell.pins)
    lines = [f".SUBCKT {full} {' '.join(cell.pins)}", f"*.PININFO {pinfo}"]
    for f in plan.transistors:
        dev = t.devices["nfet" if f.row == "n" else "pfet"]
        w = round(f.w_steps * t.width_step, 6)
        lines.append(f"{prefix}{f.name} {f.d} {f.g} {f.s} {f.b} {dev.model} w={w:g} l={dev.length:g} mult=1 m=1")
    lines.append(f".ENDS {full}")
    return "\n".join(lines) + "\n"
