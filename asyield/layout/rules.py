"""The rule recorder and the drawing primitives of the layout generator.

Every dimension comes from tech/sky130A/rules.toml (by kit rule id) or template.toml; no rule number
stands in the drawing code. Geometry is computed in integer nanometres (the 5 nm grid) and converted
to um only at the GDS boundary.

Rules are read through a `Rules` recorder that tells the two ways a rule is used apart:
- `bind`: the rule sets a drawn dimension (loosening it one grid step changes the drawing and
  must make DRC fail: tests/test_30_drc.py);
- `check`: the drawing has slack against the rule; the generator verifies the slack and refuses
  to draw (LayoutError naming the rule) when it is gone.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..errors import AsyError
from ..tech import Tech

NM = 1000  # nm per um


class LayoutError(AsyError):
    """The generator cannot draw the cell legally (names the rule, or the reason, that has no slack)."""


@dataclass
class Rules:
    """Reads rules (in nm) and records how each is used."""
    tech: Tech
    binds: set[str] = field(default_factory=set)
    checks: set[str] = field(default_factory=set)

    def bind(self, rid: str) -> int:
        self.binds.add(rid)
        return nm(self.tech.rule(rid))

    def peek(self, rid: str) -> int:
        """A rule value for planning (which choice fits), recorded as neither bound nor checked:
        the drawing records it where it draws or verifies it."""
        return nm(self.tech.rule(rid))

    def check(self, rid: str, have: float, need_rule_factor: float = 1.0, what: str = "") -> None:
        """Verify `have` (nm, or nm2 for area) >= the rule; record it as a checked rule."""
        self.checks.add(rid)
        r = self.tech.rules[rid]
        need = r.value * (NM * NM if r.kind == "area" else NM) * need_rule_factor
        if have + 1e-6 < need:
            unit = "um2" if r.kind == "area" else "um"
            div = NM * NM if r.kind == "area" else NM
            raise LayoutError(f"{rid} ({r.what}): {what} is {have / div:.3f} {unit}, "
                              f"rule {need / div:.3f} {unit}")


def nm(um: float) -> int:
    return int(round(um * NM))


def up(v: int | float, grid: int) -> int:
    """Round up to the grid."""
    return int(math.ceil(v / grid) * grid)


def down(v: int | float, grid: int) -> int:
    """Round down to the grid."""
    return int(math.floor(v / grid) * grid)


def half_down(v: int, grid: int) -> int:
    """Half a spacing rule, rounded down to the grid: each of two abutting cells keeps this much
    from the shared edge. The kit's values halve onto the grid (tests/test_20_layout.py); a
    loosened value that does not is drawn short, so DRC sees it."""
    return (v // 2) // grid * grid


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Drawing:
    boxes: list[Box] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Box:
        b = Box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.boxes.append(b)
        return b

    def pin(self, net: str, box: Box, pin_layer: str, label_layer: str, at: tuple[int, int]) -> None:
        self.add(pin_layer, box.x0, box.y0, box.x1, box.y1)
        self.labels.append(Label(label_layer, net, *at))
