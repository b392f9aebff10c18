"""Test placements for DRC: our cell among the kit's tap and fill cells, as a placer puts them.

Kit cells are placed by reference, copied byte for byte from the kit GDS (never redrawn). Rows are
stacked as a placer stacks them: row r spans y = r*H .. (r+1)*H; even rows are N, odd rows FS
(mirrored about their own axis so neighbouring rows share a rail: row 1 shares VPWR with row 0,
row -1 shares VGND). A `mirrored` slot is the placer's flip within the row (FN in an N row, S in an
FS row): the cell mirrored about its vertical axis. GDS goes to build/ only.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import gdstk

from .errors import InputError
from .paths import hd

CELL = "cell"                                   # stands for the cell under test in a Slot
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FILL = {n: f"sky130_fd_sc_hd__fill_{n}" for n in (1, 2, 4, 8)}
OUTLINE = (81, 4)                               # areaid.standardc: the cell outline (kit and ours)
NM = 1000


def site_width() -> float:
    """The template's site width (um), tech/sky130A/template.toml."""
    from .tech import load_tech
    return float(load_tech().template["site_width"])


@dataclass(frozen=True)
class Slot:
    master: str                 # CELL or a kit cell name
    site: int                   # left edge, in sites
    mirrored: bool = False      # flipped about the vertical axis within its row


@dataclass(frozen=True)
class Arrangement:
    name: str
    what: str
    rows: tuple[tuple[int, tuple[Slot, ...]], ...]   # (row index, slots left to right)


def _nm(um: float) -> int:
    return int(round(um * NM))


@lru_cache(maxsize=None)
def _kit_raw() -> dict[str, gdstk.RawCell]:
    return gdstk.read_rawcells(str(hd("gds", "sky130_fd_sc_hd.gds")))


@lru_cache(maxsize=None)
def _kit_outlines() -> dict[str, tuple[int, int]]:
    """Width and height (nm) of every kit cell, from its areaid.standardc."""
    lib = gdstk.read_gds(str(hd("gds", "sky130_fd_sc_hd.gds")), filter={OUTLINE})
    out = {}
    for c in lib.cells:
        if c.polygons:
            (x0, y0), (x1, y1) = c.bounding_box()
            out[c.name] = (_nm(x1 - x0), _nm(y1 - y0))
    return out


def outline(gds: Path, top: str) -> tuple[int, int]:
    """Width and height (nm) of `top` in `gds`, from its areaid.standardc (origin at 0, 0)."""
    lib = gdstk.read_gds(str(gds), filter={OUTLINE})
    cells = {c.name: c for c in lib.cells}
    if top not in cells or not cells[top].polygons:
        raise InputError(gds, top, "no such cell with an areaid.standardc outline (81/4)")
    (x0, y0), (x1, y1) = cells[top].bounding_box()
    if _nm(x0) or _nm(y0):
        raise InputError(gds, top, f"areaid.standardc starts at ({x0}, {y0}), not at the origin")
    return _nm(x1), _nm(y1)


def _reference(cell, x: int, y: int, w: int, h: int, mirror_x: bool, mirror_y: bool) -> gdstk.Reference:
    """Place a cell of outline w x h with its outline's lower left at (x, y) (nm).

    mirror_y: mirrored about its vertical axis (FN); mirror_x: about its horizontal axis (FS)."""
    if mirror_x and mirror_y:      # S: rotate 180
        return gdstk.Reference(cell, ((x + w) / NM, (y + h) / NM), rotation=math.pi)
    if mirror_x:                   # FS
        return gdstk.Reference(cell, (x / NM, (y + h) / NM), x_reflection=True)
    if mirror_y:                   # FN: reflect about x, then rotate 180
        return gdstk.Reference(cell, ((x + w) / NM, y / NM), rotation=math.pi, x_reflection=True)
    return gdstk.Reference(cell, (x / NM, y / NM))


def build(arr: Arrangement, cell_gds: Path, cell_top: str, out_gds: Path, site: float | None = None) -> tuple[Path, str]:
    """Write `arr` with `cell_top` (from `cell_gds`) as CELL into `out_gds`; return (path, top name)."""
    cell_gds = Path(cell_gds)
    ours = gdstk.read_gds(str(cell_gds))
    ours_by_name = {c.name: c for c in ours.cells}
    if cell_top not in ours_by_name:
        raise InputError(cell_gds, cell_top, "cell not in the GDS")
    raw = _kit_raw()
    clash = set(ours_by_name) & set(raw)
    if clash:
        raise InputError(cell_gds, sorted(clash)[0], "has the name of a kit cell; rename it")
    cw, ch = outline(cell_gds, cell_top)
    kit_dims = _kit_outlines()
    site_nm = _nm(site_width() if site is None else site)

    lib = gdstk.Library(name="asyield_arrays", unit=1e-6, precision=1e-9)
    for c in ours.cells:
        lib.add(c)
    top = gdstk.Cell(f"asy_{arr.name}")
    used_kit: set[str] = set()
    for r, slots in arr.rows:
        flipped = r % 2 != 0
        taken: list[tuple[int, int, str]] = []
        for s in slots:
            if s.master == CELL:
                master, (w, h) = ours_by_name[cell_top], (cw, ch)
            elif s.master in raw:
                master, (w, h) = raw[s.master], kit_dims[s.master]
                used_kit.add(s.master)
            else:
                raise InputError(arr.name, s.master, "is neither the cell under test nor a kit hd cell")
            if h != ch:
                raise InputError(arr.name, s.master, f"height {h} nm differs from the cell's {ch} nm")
            x0 = s.site * site_nm
            for a, b, other in taken:
                if x0 < b and a < x0 + w:
                    raise InputError(arr.name, f"row {r} site {s.site}", f"{s.master} overlaps {other}")
            taken.append((x0, x0 + w, s.master))
            top.add(_reference(master, x0, r * ch, w, h, flipped, s.mirrored))
    for name in sorted(used_kit):
        lib.add(raw[name])
        for dep in raw[name].dependencies(True):
            lib.add(dep)
    lib.add(top)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_name(f".{out_gds.name}.tmp")
    lib.write_gds(str(tmp))
    tmp.replace(out_gds)
    return out_gds, top.name


def _slots(*items: tuple) -> tuple[Slot, ...]:
    """Slots from (master, site) or (master, site, mirrored) tuples."""
    return tuple(Slot(*it) for it in items)


C, F1, F2 = CELL, FILL[1], FILL[2]

LONE = Arrangement(
    "lone", "the cell between two kit tap cells",
    ((0, _slots((TAP, 0), (C, 1), (TAP, 4))),))

ABUTMENT = Arrangement(
    "abutment", "five copies abutted in one row, mirrored copies included (edges R|L, R|R, L|L), "
                "between kit taps",
    ((0, _slots((TAP, 0), (C, 1), (C, 4), (C, 7, True), (C, 10, True), (C, 13), (TAP, 16))),))

# Rows flipped on shared rails. Row 1 (FS) shares VPWR with row 0, row -1 (FS) shares VGND.
# Across VPWR: kit hvtp (taps, fills: y 1.25..2.72 of their own rows) diagonally next to our cell
# in the other row, both diagonals (sites 3|4, 6|7 and 10|11): without hvtp at the cell's VPWR
# edge these islands touch at corners. Across VGND: our cell on our cell at site offsets 0, 1, 2
# and 3 (its lvtn meets the other row's lvtn at the shared rail), mirrored and not.
FLIPPED_ROWS = Arrangement(
    "flipped_rows", "three rows flipped on shared VPWR and VGND rails with kit taps and fills; "
                    "kit hvtp diagonally next to the cell across VPWR, the cell at site offsets 0-3 across VGND",
    ((1, _slots((TAP, 0), (C, 1), (TAP, 4), (F2, 5), (C, 7, True), (F1, 10), (C, 11), (C, 14, True),
                (TAP, 17), (F2, 18))),
     (0, _slots((TAP, 0), (F2, 1), (F1, 3), (C, 4), (F1, 7), (C, 8, True), (TAP, 11), (C, 12),
                (C, 15, True), (F1, 18), (TAP, 19))),
     (-1, _slots((TAP, 0), (F1, 1), (C, 2, True), (C, 5), (C, 8), (TAP, 11), (C, 12, True), (F2, 15),
                 (C, 17), (TAP, 20))),
     ))

ARRANGEMENTS = (LONE, ABUTMENT, FLIPPED_ROWS)


def combined(cell_sites: int, site: float | None = None, gap_sites: int = 12) -> Arrangement:
    """All arrangements side by side in one layout, `gap_sites` apart (one DRC run covers them all).

    cell_sites: the width of the cell under test in sites."""
    kit = _kit_outlines()
    site_nm = _nm(site_width() if site is None else site)
    rows: dict[int, list[Slot]] = {}
    x = 0
    for arr in ARRANGEMENTS:
        end = 0
        for r, slots in arr.rows:
            for s in slots:
                rows.setdefault(r, []).append(Slot(s.master, s.site + x, s.mirrored))
                w = cell_sites if s.master == CELL else -(-kit[s.master][0] // site_nm)
                end = max(end, s.site + w)
        x += end + gap_sites
    return Arrangement("all", "every arrangement side by side",
                       tuple((r, tuple(v)) for r, v in sorted(rows.items(), reverse=True)))
