"""A cell's topology (cells/<cell>/topology.toml): pins, function, device groups, widths, floors."""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from .data import check_keys, load_toml
from .errors import InputError
from .paths import REPO
from .tech import Tech, load_tech

CELLS_DIR = REPO / "cells"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Transistor:
    name: str
    d: str
    g: str
    s: str
    b: str


@dataclass(frozen=True)
class Group:
    """Devices that share one width (one sizing variable)."""
    name: str
    device: str            # key into tech devices ("nfet" | "pfet")
    width_steps: int
    floor_steps: int
    transistors: tuple[Transistor, ...]


@dataclass(frozen=True)
class Cell:
    name: str              # e.g. inv_1
    template: str          # layout template, e.g. "inverter"
    function: str          # e.g. "Y = !A"
    description: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    groups: tuple[Group, ...]
    path: Path

    @property
    def pins(self) -> tuple[str, ...]:
        """All ports in the kit's order (alphabetical, as sky130_fd_sc_hd CDL)."""
        return tuple(sorted(self.inputs + self.outputs + SUPPLY_PINS))

    def group(self, name: str) -> Group:
        for g in self.groups:
            if g.name == name:
                return g
        raise InputError(self.path, name, "no such device group")

    def widths(self) -> dict[str, int]:
        return {g.name: g.width_steps for g in self.groups}

    def with_widths(self, steps: dict[str, int]) -> "Cell":
        """A copy sized to `steps` (group name -> width in grid steps)."""
        unknown = set(steps) - {g.name for g in self.groups}
        if unknown:
            raise InputError(self.path, ",".join(sorted(unknown)), "no such device group")
        return replace(self, groups=tuple(replace(g, width_steps=int(steps.get(g.name, g.width_steps)))
                                          for g in self.groups))

    def width_um(self, group: str, tech: Tech | None = None) -> float:
        t = tech or load_tech()
        return round(self.group(group).width_steps * t.width_step, 6)


def cell_names() -> list[str]:
    """Every cell under cells/ (each folder with a topology.toml)."""
    return sorted(p.parent.name for p in CELLS_DIR.glob("*/topology.toml"))


def load_cell(name: str, path: Path | None = None, tech: Tech | None = None) -> Cell:
    path = path or CELLS_DIR / name / "topology.toml"
    if not path.exists():
        raise InputError(path, name, f"unknown cell (known: {', '.join(cell_names())})")
    t = tech or load_tech()
    doc = load_toml(path, "asyield.topology/1")
    check_keys(path, "top", doc, {"schema", "cell", "template", "function", "description", "inputs", "outputs", "group"})
    if doc["cell"] != name:
        raise InputError(path, "cell", f"names {doc['cell']!r}, expected {name!r}")
    nets = set(doc["inputs"]) | set(doc["outputs"]) | set(SUPPLY_PINS)
    groups, seen = [], set()
    for i, g in enumerate(doc["group"]):
        entry = f"group[{i}] {g.get('name', '?')}" if isinstance(g, dict) else f"group[{i}]"
        check_keys(path, entry, g, {"name", "device", "width_steps", "floor_steps", "devices"})
        if g["name"] in seen:
            raise InputError(path, entry, "duplicate group name")
        seen.add(g["name"])
        if g["device"] not in t.devices:
            raise InputError(path, entry, f"device {g['device']!r} not in tech devices {sorted(t.devices)}")
        dev = t.devices[g["device"]]
        for k in ("width_steps", "floor_steps"):
            if not isinstance(g[k], int) or isinstance(g[k], bool) or g[k] <= 0:
                raise InputError(path, f"{entry} {k}", f"must be a positive whole number of steps, found {g[k]!r}")
        floor_um = g["floor_steps"] * t.width_step
        if floor_um < dev.floor - 1e-9:
            raise InputError(path, f"{entry} floor_steps",
                             f"{floor_um:.3f} um is below the {dev.model} floor {dev.floor:.3f} um")
        if g["width_steps"] < g["floor_steps"]:
            raise InputError(path, f"{entry} width_steps", "is below floor_steps")
        trs = []
        for j, d in enumerate(g["devices"]):
            check_keys(path, f"{entry} devices[{j}]", d, {"name", "d", "g", "s", "b"})
            internal = {d[k] for k in "dgsb"} - nets
            if any(not n.startswith("n_") for n in internal):
                raise InputError(path, f"{entry} devices[{j}]",
                                 f"net(s) {sorted(internal)} are not pins (internal nets start with 'n_')")
            trs.append(Transistor(d["name"], d["d"], d["g"], d["s"], d["b"]))
        groups.append(Group(g["name"], g["device"], g["width_steps"], g["floor_steps"], tuple(trs)))
    return Cell(name=name, template=doc["template"], function=doc["function"], description=doc["description"],
                inputs=tuple(doc["inputs"]), outputs=tuple(doc["outputs"]), groups=tuple(groups), path=path)
