"""Test placements for DRC: our cells among the kit's tap, fill and logic cells, as a placer puts them.

Every arrangement is a function of the width of the cell(s) under test in sites (read from the
outline, `sites`), so one definition serves every cell of the library:

- `lone(w)`: the cell between two kit taps;
- `abutment(w)`: five copies in one row, mirrored copies among them (edges R|L, R|R, L|L), between taps;
- `flipped_rows(w)`: three rows flipped on shared VPWR and VGND with kit taps and fills; kit hvtp
  diagonally next to the cell across VPWR in both diagonals; the cell over the cell across VGND at
  every site offset 0..w, in all four mirror combinations;
- `mixed(widths)`: the library's cells abutting each other and the kit's inv_1, nand2_1 and nor2_1
  on either side, every pair of abutting edges once, in rows flipped on shared rails;
- `combined(w)`: lone, abutment and flipped rows side by side (one DRC run per tool covers a cell).

Kit cells are placed by reference, copied byte for byte from the kit GDS (never redrawn). Rows are
stacked as a placer stacks them: row r spans y = r*H .. (r+1)*H; even rows are N, odd rows FS
(mirrored about their own axis so neighbouring rows share a rail: row 1 shares VPWR with row 0,
row -1 shares VGND). A `mirrored` slot is the placer's flip within the row (FN in an N row, S in an
FS row): the cell mirrored about its vertical axis. GDS goes to build/ only.
"""
from __future__ import annotations

import math
from collections.abc import Mapping
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import gdstk

from .errors import InputError
from .paths import hd

CELL = "cell"                                   # stands for the cell under test in a Slot
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FILL = {n: f"sky130_fd_sc_hd__fill_{n}" for n in (1, 2, 4, 8)}
# The kit's own logic cells our cells must abut in the mixed rows.
KIT_NEIGHBOURS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1")
TAP_RUN = 40        # sites: at most this many sites of cells between tap columns (LU.2/LU.3: 15 um)
ROW_SITES = 120     # sites: the mixed rows are packed to about this length
OUTLINE = (81, 4)                               # areaid.standardc: the cell outline (kit and ours)
NM = 1000


def site_width() -> float:
    """The template's site width (um), tech/sky130A/template.toml."""
    from .tech import load_tech
    return float(load_tech().template["site_width"])


@dataclass(frozen=True)
class Slot:
    master: str                 # CELL, a name given to `build_many`, or a kit cell name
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


def sites(gds: Path, top: str, site: float | None = None) -> int:
    """The width of `top` in `gds` in sites, from its outline; InputError if not a whole number."""
    w, _ = outline(gds, top)
    site_nm = _nm(site_width() if site is None else site)
    if w % site_nm:
        raise InputError(gds, top, f"outline width {w} nm is not a whole number of {site_nm} nm sites")
    return w // site_nm


def kit_sites(name: str, site: float | None = None) -> int:
    """The width of a kit hd cell in sites."""
    return -(-_kit_outlines()[name][0] // _nm(site_width() if site is None else site))


def build(arr: Arrangement, cell_gds: Path, cell_top: str, out_gds: Path, site: float | None = None) -> tuple[Path, str]:
    """Write `arr` with `cell_top` (from `cell_gds`) as CELL into `out_gds`; return (path, top name)."""
    return build_many(arr, {CELL: (cell_gds, cell_top)}, out_gds, site)


def build_many(arr: Arrangement, ours: Mapping[str, tuple[Path, str]], out_gds: Path,
               site: float | None = None) -> tuple[Path, str]:
    """Write `arr` into `out_gds`; return (path, top name).

    `ours` maps each slot master that is not a kit cell to the (GDS file, top cell) drawing it; all
    of them must have the same height as the kit cells. Cells read from several files must not
    share a name unless their shapes are the same."""
    raw = _kit_raw()
    kit_dims = _kit_outlines()
    site_nm = _nm(site_width() if site is None else site)
    lib = gdstk.Library(name="asyield_arrays", unit=1e-6, precision=1e-9)
    added: dict[str, tuple[gdstk.Cell, Path]] = {}
    masters: dict[str, tuple[gdstk.Cell, tuple[int, int]]] = {}
    for key, (gds, top) in ours.items():
        gds = Path(gds)
        cells = {c.name: c for c in gdstk.read_gds(str(gds)).cells}
        if top not in cells:
            raise InputError(gds, top, "cell not in the GDS")
        clash = set(cells) & set(raw)
        if clash:
            raise InputError(gds, sorted(clash)[0], "has the name of a kit cell; rename it")
        for name, c in cells.items():
            if name in added:
                if _shapes(added[name][0]) != _shapes(c):
                    raise InputError(gds, name, f"differs from the cell of that name in {added[name][1]}")
                continue
            added[name] = (c, gds)
            lib.add(c)
        masters[key] = (added[top][0], outline(gds, top))
    heights = {h for _, (_, h) in masters.values()}
    if len(heights) > 1:
        raise InputError(arr.name, "height", f"our cells differ in height: {sorted(heights)} nm")

    top = gdstk.Cell(f"asy_{arr.name}")
    used_kit: set[str] = set()
    for r, slots in arr.rows:
        flipped = r % 2 != 0
        taken: list[tuple[int, int, str]] = []
        for s in slots:
            if s.master in masters:
                master, (w, h) = masters[s.master]
            elif s.master in raw:
                master, (w, h) = raw[s.master], kit_dims[s.master]
                used_kit.add(s.master)
            else:
                raise InputError(arr.name, s.master, "is neither one of our cells given to build nor a kit hd cell")
            if h != kit_dims[TAP][1]:
                raise InputError(arr.name, s.master, f"height {h} nm differs from the kit's {kit_dims[TAP][1]} nm")
            x0 = s.site * site_nm
            for a, b, other in taken:
                if x0 < b and a < x0 + w:
                    raise InputError(arr.name, f"row {r} site {s.site}", f"{s.master} overlaps {other}")
            taken.append((x0, x0 + w, s.master))
            top.add(_reference(master, x0, r * h, w, h, flipped, s.mirrored))
    for name in sorted(used_kit):
        lib.add(raw[name])
        for dep in raw[name].dependencies(True):
            lib.add(dep)
    lib.add(top)
    return write_gds(lib, out_gds), top.name


def write_gds(lib: gdstk.Library, out_gds: Path) -> Path:
    """Write `lib` via a temporary file and rename (nothing half-written is left behind)."""
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_name(f".{out_gds.name}.tmp")
    lib.write_gds(str(tmp))
    tmp.replace(out_gds)
    return out_gds


def _shapes(cell: gdstk.Cell) -> frozenset:
    out = {(p.layer, p.datatype, tuple(sorted((_nm(x), _nm(y)) for x, y in p.points))) for p in cell.polygons}
    out |= {(lab.layer, lab.texttype, lab.text, _nm(lab.origin[0]), _nm(lab.origin[1])) for lab in cell.labels}
    out |= {(ref.cell.name if isinstance(ref.cell, gdstk.Cell) else str(ref.cell), _nm(ref.origin[0]),
             _nm(ref.origin[1]), ref.rotation, ref.x_reflection) for ref in cell.references}
    return frozenset(out)


# ---------------------------------------------------------------------------------------------------
# Arrangements. A row is written as a list of pieces: (master, mirrored) or an int n (n sites of
# kit fill, widest first). Rows of one block are padded with fill to the block's width.


def _fills(n: int) -> list[tuple[str, bool]]:
    out = []
    for k in (8, 4, 2, 1):
        while n >= k:
            out.append((FILL[k], False))
            n -= k
    return out


def _width(master: str, widths: Mapping[str, int]) -> int:
    return widths[master] if master in widths else kit_sites(master)


def _expand(pieces, widths: Mapping[str, int]) -> list[tuple[str, bool, int]]:
    out = []
    for p in pieces:
        for m, mir in (_fills(p) if isinstance(p, int) else [p]):
            out.append((m, mir, _width(m, widths)))
    return out


def _blocks_to_rows(blocks: list[dict[int, list]], rows: tuple[int, ...], widths: Mapping[str, int],
                    tap_run: int = TAP_RUN) -> tuple[tuple[int, tuple[Slot, ...]], ...]:
    """Lay blocks left to right in every row, each row of a block padded with fill to the block's
    width, a tap column at both ends and between blocks so that no run between taps exceeds
    `tap_run` sites (a block wider than that stands alone between two tap columns)."""
    out: dict[int, list[Slot]] = {r: [] for r in rows}
    x = 0
    tap_w = kit_sites(TAP)

    def tap_column() -> None:
        nonlocal x
        for r in rows:
            out[r].append(Slot(TAP, x))
        x += tap_w

    tap_column()
    run = 0
    for blk in blocks:
        exp = {r: _expand(blk.get(r, []), widths) for r in rows}
        bw = max(sum(w for *_, w in e) for e in exp.values())
        if run and run + bw > tap_run:
            tap_column()
            run = 0
        for r in rows:
            at = x
            for m, mir, w in exp[r] + _expand([bw - sum(w for *_, w in exp[r])], widths):
                out[r].append(Slot(m, at, mir))
                at += w
        x += bw
        run += bw
    tap_column()
    return tuple((r, tuple(out[r])) for r in sorted(rows, reverse=True))


def lone(w: int) -> Arrangement:
    """The cell (w sites) between two kit tap cells."""
    return Arrangement("lone", "the cell between two kit tap cells",
                       ((0, (Slot(TAP, 0), Slot(CELL, 1), Slot(TAP, 1 + w))),))


def abutment(w: int) -> Arrangement:
    """Five copies in one row: N N M M N (edges R|L, R|R, R|L of the mirrored pair, L|L), between taps.
    Where five copies pass TAP_RUN sites (a placer puts a tap column at least that often), the row is
    cut into runs between tap columns, each run starting with the copy that ended the one before, so
    every abutting pair of the five is still abutted once."""
    row, x, tap_w = [], 0, kit_sites(TAP)
    for run in _abutment_runs((False, False, True, True, False), w):
        row.append(Slot(TAP, x))
        x += tap_w
        for m in run:
            row.append(Slot(CELL, x, m))
            x += w
    row.append(Slot(TAP, x))
    return Arrangement("abutment", "five copies abutted in one row, mirrored copies included (edges R|L, R|R, "
                                   "L|L), between kit taps", ((0, tuple(row)),))


def _abutment_runs(orient: tuple[bool, ...], w: int, tap_run: int = TAP_RUN) -> list[list[bool]]:
    """`orient` cut into runs of at most tap_run sites (at least two copies each: one abutment),
    consecutive runs sharing their boundary copy."""
    runs = [[orient[0]]]
    for m in orient[1:]:
        if len(runs[-1]) >= 2 and (len(runs[-1]) + 1) * w > tap_run:
            runs.append([runs[-1][-1]])
        runs[-1].append(m)
    return runs


def flipped_rows(w: int) -> Arrangement:
    """Rows 1 (FS), 0 (N), -1 (FS): row 1 shares VPWR with row 0, row -1 shares VGND with it.

    Across VPWR: kit hvtp (a tap or fill_1) diagonally next to the cell in the other row, in both
    diagonals, the cell plain and mirrored. Across VGND: the cell in row 0 over the cell in row -1
    shifted by d = 0..w sites, for each of the four mirror combinations. Everything else is kit
    fill; tap columns at least every TAP_RUN sites."""
    C = CELL
    blocks: list[dict[int, list]] = []
    for kit, m in ((TAP, False), (FILL[1], True)):
        # kit at column w-1 in row 0 and w in row 1, the cell at w.. in row 0 and ..w-1 in row 1
        blocks.append({1: [(C, m), (kit, False)], 0: [w - 1, (kit, False), (C, m)]})
        # the other diagonal: cell then kit in row 0, kit then cell in row 1
        blocks.append({0: [(C, m), (kit, False)], 1: [w - 1, (kit, False), (C, m)]})
    for d in range(w + 1):
        for a, b in ((False, False), (False, True), (True, False), (True, True)):
            blocks.append({0: [(C, a)], -1: [d, (C, b)]})
    return Arrangement("flipped_rows", "three rows flipped on shared VPWR and VGND rails with kit taps and fills; "
                                       "kit hvtp diagonally next to the cell across VPWR, the cell over the cell "
                                       f"across VGND at site offsets 0-{w}, mirrored and not",
                       _blocks_to_rows(blocks, (1, 0, -1), {C: w}))


ARRANGEMENT_FUNCTIONS = (lone, abutment, flipped_rows)


def arrangements(w: int) -> tuple[Arrangement, ...]:
    """Every single-cell arrangement for a cell w sites wide."""
    return tuple(f(w) for f in ARRANGEMENT_FUNCTIONS)


def combined(cell_sites: int, site: float | None = None, gap_sites: int = 12) -> Arrangement:
    """All single-cell arrangements side by side in one layout, `gap_sites` apart (one DRC run
    covers them all). cell_sites: the width of the cell under test in sites."""
    site_nm = _nm(site_width() if site is None else site)
    rows: dict[int, list[Slot]] = {}
    x = 0
    for arr in arrangements(cell_sites):
        end = 0
        for r, slots in arr.rows:
            for s in slots:
                rows.setdefault(r, []).append(Slot(s.master, s.site + x, s.mirrored))
                w = cell_sites if s.master == CELL else -(-_kit_outlines()[s.master][0] // site_nm)
                end = max(end, s.site + w)
        x += end + gap_sites
    return Arrangement("all", "every arrangement side by side",
                       tuple((r, tuple(v)) for r, v in sorted(rows.items(), reverse=True)))


# ---------------------------------------------------------------------------------------------------
# The mixed rows.

Edge = tuple[str, str]          # (master, "L" or "R"): a cell's edge as drawn (unmirrored)


def _other(e: Edge) -> Edge:
    return (e[0], "R" if e[1] == "L" else "L")


def abutting_edges(left: Slot, right: Slot) -> tuple[Edge, Edge]:
    """The drawn edges that meet where `left` abuts `right`, as a sorted pair (the same pair mirrored
    as a whole is the same geometry mirrored)."""
    a = (left.master, "L" if left.mirrored else "R")
    b = (right.master, "R" if right.mirrored else "L")
    return tuple(sorted((a, b)))


def mixed_pairs(ours, kit=KIT_NEIGHBOURS) -> set[tuple[Edge, Edge]]:
    """Every pair of edges the mixed rows must abut: each edge of our cells against each edge of our
    cells (itself included) and of the kit's neighbours."""
    mine = [(c, s) for c in ours for s in "LR"]
    theirs = [(c, s) for c in kit for s in "LR"]
    out = {tuple(sorted((a, b))) for i, a in enumerate(mine) for b in mine[i:]}
    out |= {tuple(sorted((a, b))) for a in mine for b in theirs}
    return out


def mixed(widths: Mapping[str, int], kit=KIT_NEIGHBOURS, row_sites: int = ROW_SITES,
          tap_run: int = TAP_RUN, min_rows: int = 3) -> Arrangement:
    """The library's cells (name -> width in sites) abutting each other and the kit's `kit` cells,
    every pair of edges of `mixed_pairs` at least once, plain and mirrored, in rows 0, 1, 2 ... flipped
    on shared rails (odd rows FS; at least `min_rows` rows), each run of cells between kit tap columns,
    rows padded with fill.

    Built as walks: after a cell whose right-facing edge is e, the next cell is placed so that its
    left-facing edge makes a pair with e not yet covered; a walk ends when no such pair is left or
    the run would pass `tap_run` sites; the next walk starts after a tap."""
    remaining = mixed_pairs(widths, kit)
    all_w = {**{k: kit_sites(k) for k in kit}, **widths}

    # short enough runs that a small library still fills `min_rows` rows
    est = sum(all_w[b[0]] for _, b in remaining) + 2 * max(all_w.values())
    tap_run = max(2 * max(all_w.values()), min(tap_run, -(-est // min_rows)))

    def degree(e: Edge) -> int:
        return sum(e in p for p in remaining)

    walks: list[list[Slot]] = []
    while remaining:
        a, b = min(remaining, key=lambda p: (-degree(p[0]) - degree(p[1]), p))
        remaining.discard((a, b))
        walk = [Slot(a[0], 0, a[1] == "L"), Slot(b[0], 0, b[1] == "R")]
        run = all_w[a[0]] + all_w[b[0]]
        cur = _other(b)
        while True:
            cands = sorted(p for p in remaining if cur in p)
            cands = [p for p in cands if run + all_w[(p[1] if p[0] == cur else p[0])[0]] <= tap_run]
            if not cands:
                break
            p = max(cands, key=lambda p: (degree(_other(p[1] if p[0] == cur else p[0])), p))
            f = p[1] if p[0] == cur else p[0]
            remaining.discard(p)
            walk.append(Slot(f[0], 0, f[1] == "R"))
            run += all_w[f[0]]
            cur = _other(f)
        walks.append(walk)

    # every cell also plain and mirrored (a walk of one cell between taps where the pairs did not)
    placed = {(s.master, s.mirrored) for walk in walks for s in walk}
    walks += [[Slot(m, 0, mir)] for m in all_w for mir in (False, True) if (m, mir) not in placed]

    tap_w = kit_sites(TAP)
    lengths = [sum(all_w[s.master] for s in walk) + tap_w for walk in walks]
    # at least `min_rows` rows (so that rows are flipped on both rails), no row shorter than a walk
    row_sites = max(min(row_sites, -(-(sum(lengths) + tap_w) // min_rows)), max(lengths) + tap_w)
    rows: list[list[Slot]] = []
    x = row_sites + 1
    for walk in walks:
        wlen = sum(all_w[s.master] for s in walk)
        if not rows or x + wlen + tap_w > row_sites:
            rows.append([Slot(TAP, 0)])
            x = tap_w
        for s in walk:
            rows[-1].append(Slot(s.master, x, s.mirrored))
            x += all_w[s.master]
        rows[-1].append(Slot(TAP, x))
        x += tap_w
    # every cell in a plain (N, even) and a flipped (FS, odd) row
    for m in all_w:
        for parity in (0, 1):
            if not any(s.master == m for i, r in enumerate(rows) if i % 2 == parity for s in r):
                r = next(r for i, r in reversed(list(enumerate(rows))) if i % 2 == parity)
                x = r[-1].site + tap_w
                r += [Slot(m, x), Slot(TAP, x + all_w[m])]
    end = max(s.site + all_w.get(s.master, tap_w) for r in rows for s in r)
    out = []
    for i, r in enumerate(rows):
        last = r[-1].site + tap_w
        for m, mir in _fills(end - last):
            r.append(Slot(m, last, mir))
            last += kit_sites(m)
        out.append((i, tuple(r)))
    return Arrangement("mixed", "the library's cells abutting each other and the kit's "
                                f"{', '.join(k.split('__')[-1] for k in kit)} on either side, plain and mirrored, "
                                "in rows flipped on shared rails", tuple(reversed(out)))
