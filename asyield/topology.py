"""A cell's topology (cells/<cell>/topology.toml): pins, function, the pull-down network as a
series/parallel expression of the inputs, and the device groups (one sizing variable each).

The pull-down is written `(A1 & A2) | B1` ('&' in series, '|' in parallel; a series chain is listed
from the output towards the rail). The pull-up is its dual, derived here, and both are checked
against the cell's function for every input vector: the pull-down conducts exactly when the output
is 0 and the pull-up exactly when it is 1.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Union

from .data import check_keys, load_toml
from .errors import InputError
from .paths import REPO
from .tech import Tech, load_tech

CELLS_DIR = REPO / "cells"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
SCHEMA = "asyield.topology/2"
# network name -> (device key in tech devices, rail, bulk, internal net prefix, device name prefix)
NETWORKS = {"pulldown": ("nfet", "VGND", "VNB", "sn", "MN"),
            "pullup": ("pfet", "VPWR", "VPB", "sp", "MP")}


# --------------------------------------------------------------------------- networks

@dataclass(frozen=True)
class Leaf:
    input: str


@dataclass(frozen=True)
class Series:
    parts: tuple["Network", ...]     # from the output towards the rail


@dataclass(frozen=True)
class Parallel:
    parts: tuple["Network", ...]


Network = Union[Leaf, Series, Parallel]


def parse_network(text: str, path: Path | str, entry: str) -> Network:
    """`(A1 & A2) | B1` -> Parallel((Series((Leaf A1, Leaf A2)), Leaf B1)). InputError names the entry."""
    toks = re.findall(r"[A-Za-z_]\w*|[&|()]|\S", text)
    pos = 0

    def peek() -> str | None:
        return toks[pos] if pos < len(toks) else None

    def take() -> str:
        nonlocal pos
        if pos >= len(toks):
            raise InputError(path, entry, f"expression {text!r} ends early")
        pos += 1
        return toks[pos - 1]

    def expr() -> Network:
        parts = [term()]
        while peek() == "|":
            take()
            parts.append(term())
        return parts[0] if len(parts) == 1 else Parallel(tuple(parts))

    def term() -> Network:
        parts = [factor()]
        while peek() == "&":
            take()
            parts.append(factor())
        return parts[0] if len(parts) == 1 else Series(tuple(parts))

    def factor() -> Network:
        t = take()
        if t == "(":
            e = expr()
            if take() != ")":
                raise InputError(path, entry, f"expression {text!r}: missing ')'")
            return e
        if re.fullmatch(r"[A-Za-z_]\w*", t):
            return Leaf(t)
        raise InputError(path, entry, f"expression {text!r}: unexpected {t!r}")

    net = expr()
    if pos != len(toks):
        raise InputError(path, entry, f"expression {text!r}: unexpected {toks[pos]!r}")
    return _flatten(net)


def _flatten(net: Network) -> Network:
    """Nested series in series (and parallel in parallel) become one chain."""
    if isinstance(net, Leaf):
        return net
    kind = type(net)
    parts: list[Network] = []
    for p in (_flatten(x) for x in net.parts):
        parts.extend(p.parts if isinstance(p, kind) else (p,))
    return kind(tuple(parts))


def dual(net: Network) -> Network:
    """Series <-> parallel: the complementary network of a static CMOS gate."""
    if isinstance(net, Leaf):
        return net
    return (Parallel if isinstance(net, Series) else Series)(tuple(dual(p) for p in net.parts))


def leaves(net: Network) -> list[str]:
    if isinstance(net, Leaf):
        return [net.input]
    return [x for p in net.parts for x in leaves(p)]


def conducts(net: Network, values: dict[str, bool], on_when: bool) -> bool:
    """Whether the network connects its two ends; a device is on when its input equals on_when."""
    if isinstance(net, Leaf):
        return values[net.input] == on_when
    if isinstance(net, Series):
        return all(conducts(p, values, on_when) for p in net.parts)
    return any(conducts(p, values, on_when) for p in net.parts)


def depth(net: Network) -> int:
    """The longest series path (number of devices in series)."""
    if isinstance(net, Leaf):
        return 1
    ds = [depth(p) for p in net.parts]
    return sum(ds) if isinstance(net, Series) else max(ds)


def text(net: Network) -> str:
    if isinstance(net, Leaf):
        return net.input
    op = " & " if isinstance(net, Series) else " | "
    return op.join(text(p) if isinstance(p, Leaf) else f"({text(p)})" for p in net.parts)


# --------------------------------------------------------------------------- cells

@dataclass(frozen=True)
class Transistor:
    name: str
    d: str
    g: str
    s: str
    b: str


@dataclass(frozen=True)
class Group:
    """Devices that share one width (one sizing variable): inputs of one network."""
    name: str
    network: str           # "pulldown" | "pullup"
    device: str            # key into tech devices ("nfet" | "pfet")
    inputs: tuple[str, ...]
    width_steps: int       # the width the file gives: where the sizing search starts (the floor unless stated)
    floor_steps: int
    transistors: tuple[Transistor, ...]


@dataclass(frozen=True)
class Cell:
    name: str              # e.g. inv_1
    template: str          # layout template, e.g. "static_cmos"
    function: str          # e.g. "Y = !A"
    description: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    pulldown: Network
    pullup: Network
    groups: tuple[Group, ...]
    path: Path

    @property
    def pins(self) -> tuple[str, ...]:
        """All ports in the kit's order (alphabetical, as sky130_fd_sc_hd CDL)."""
        return tuple(sorted(self.inputs + self.outputs + SUPPLY_PINS))

    def network(self, name: str) -> Network:
        return self.pulldown if name == "pulldown" else self.pullup

    def group(self, name: str) -> Group:
        for g in self.groups:
            if g.name == name:
                return g
        raise InputError(self.path, name, "no such device group")

    def group_of(self, network: str, inp: str) -> Group:
        """The group holding the device of input `inp` in `network`."""
        for g in self.groups:
            if g.network == network and inp in g.inputs:
                return g
        raise InputError(self.path, f"{network} {inp}", "no group holds this device")

    def widths(self) -> dict[str, int]:
        return {g.name: g.width_steps for g in self.groups}

    def at_floors(self) -> "Cell":
        """A copy with every group at its floor (the topology's width_steps may state a start above it)."""
        return self.with_widths({g.name: g.floor_steps for g in self.groups})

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


def network_transistors(net: Network, network: str, out: str) -> list[Transistor]:
    """The devices of one network between `out` and its rail, internal nets numbered in order
    (sn1, sn2 ... in the pull-down; sp1 ... in the pull-up), a chain listed from `out`."""
    _, rail, bulk, prefix, dname = NETWORKS[network]
    count = itertools.count(1)
    found: list[Transistor] = []

    def walk(n: Network, top: str, bot: str) -> None:
        if isinstance(n, Leaf):
            found.append(Transistor(f"{dname}_{n.input}", top, n.input, bot, bulk))
        elif isinstance(n, Parallel):
            for p in n.parts:
                walk(p, top, bot)
        else:
            nodes = [top] + [f"{prefix}{next(count)}" for _ in n.parts[1:]] + [bot]
            for p, a, b in zip(n.parts, nodes, nodes[1:]):
                walk(p, a, b)

    walk(net, out, rail)
    return found


def load_cell(name: str, path: Path | None = None, tech: Tech | None = None) -> Cell:
    path = path or CELLS_DIR / name / "topology.toml"
    if not path.exists():
        raise InputError(path, name, f"unknown cell (known: {', '.join(cell_names())})")
    t = tech or load_tech()
    doc = load_toml(path, SCHEMA)
    check_keys(path, "top", doc, {"schema", "cell", "template", "function", "description", "inputs", "outputs",
                                  "pulldown", "group"})
    if doc["cell"] != name:
        raise InputError(path, "cell", f"names {doc['cell']!r}, expected {name!r}")
    inputs, outputs = tuple(doc["inputs"]), tuple(doc["outputs"])
    if len(outputs) != 1:
        raise InputError(path, "outputs", "a single-stage static CMOS gate has exactly one output")
    pd = parse_network(doc["pulldown"], path, "pulldown")
    nets = {"pulldown": pd, "pullup": dual(pd)}
    for nname, net in nets.items():
        used = leaves(net)
        if sorted(used) != sorted(inputs):
            raise InputError(path, "pulldown", f"must use every input exactly once (inputs {list(inputs)}, "
                             f"the expression uses {used})")
    trs = {n: {tr.g: tr for tr in network_transistors(net, n, outputs[0])} for n, net in nets.items()}
    groups, seen, owned = [], set(), set()
    for i, g in enumerate(doc["group"]):
        entry = f"group[{i}] {g.get('name', '?')}" if isinstance(g, dict) else f"group[{i}]"
        check_keys(path, entry, g, {"name", "network", "inputs", "width_steps", "floor_steps"})
        if g["name"] in seen:
            raise InputError(path, entry, "duplicate group name")
        seen.add(g["name"])
        if g["network"] not in NETWORKS:
            raise InputError(path, f"{entry} network", f"{g['network']!r} is not one of {sorted(NETWORKS)}")
        device = NETWORKS[g["network"]][0]
        if device not in t.devices:
            raise InputError(path, entry, f"device {device!r} not in tech devices {sorted(t.devices)}")
        dev = t.devices[device]
        for k in ("width_steps", "floor_steps"):
            if not isinstance(g[k], int) or isinstance(g[k], bool) or g[k] <= 0:
                raise InputError(path, f"{entry} {k}", f"must be a positive whole number of steps, found {g[k]!r}")
        if g["floor_steps"] * t.width_step < dev.floor - 1e-9:
            raise InputError(path, f"{entry} floor_steps", f"{g['floor_steps'] * t.width_step:.3f} um is below "
                             f"the {dev.model} floor {dev.floor:.3f} um")
        if g["width_steps"] < g["floor_steps"]:
            raise InputError(path, f"{entry} width_steps", "is below floor_steps")
        ginputs = tuple(g["inputs"])
        for x in ginputs:
            if x not in inputs:
                raise InputError(path, f"{entry} inputs", f"{x!r} is not an input of the cell {list(inputs)}")
            if (g["network"], x) in owned:
                raise InputError(path, f"{entry} inputs", f"the {g['network']} device of {x} is in two groups")
            owned.add((g["network"], x))
        groups.append(Group(g["name"], g["network"], device, ginputs, g["width_steps"], g["floor_steps"],
                            tuple(trs[g["network"]][x] for x in ginputs)))
    missing = [f"{n} {x}" for n in NETWORKS for x in inputs if (n, x) not in owned]
    if missing:
        raise InputError(path, "group", f"no group holds the device(s) {missing}")
    cell = Cell(name=name, template=doc["template"], function=doc["function"], description=doc["description"],
                inputs=inputs, outputs=outputs, pulldown=pd, pullup=nets["pullup"], groups=tuple(groups), path=path)
    check_networks(cell)
    return cell


def check_networks(cell: Cell) -> None:
    """The pull-down conducts exactly when the function is 0 and the pull-up exactly when it is 1,
    for every input vector (InputError naming the first vector that disagrees)."""
    from .verilog import parse_function
    f = parse_function(cell)
    for bits in itertools.product((False, True), repeat=len(cell.inputs)):
        v = dict(zip(cell.inputs, bits))
        y = f(v)
        down, up = conducts(cell.pulldown, v, True), conducts(cell.pullup, v, False)
        if down == y or up != y:
            vec = " ".join(f"{k}={int(b)}" for k, b in v.items())
            raise InputError(cell.path, "pulldown", f"network {text(cell.pulldown)!r} (pull-up {text(cell.pullup)!r}) "
                             f"disagrees with function {cell.function!r} at {vec}: function gives {int(y)}, "
                             f"pull-down {'on' if down else 'off'}, pull-up {'on' if up else 'off'}")
