"""DRC sign-off (issue #2 a-d, issue #5 item 6): Magic full DRC, the kit's KLayout deck and our own
KLayout rule script.

The suite grows by cells, not by cells times rules:
- per cell, once: every cell under cells/ in one `combined` layout (between kit taps, abutted with
  mirrored copies, in rows flipped on shared rails with kit taps and fills), three tools; the runs
  of all cells submitted together to one pool of workers() threads (fixture `signoffs`);
- once for the library: every cell in mixed rows with the kit's inv_1, nand2_1 and nor2_1;
- once per rule, on one cell: every rule some cell's drawing binds to, loosened one grid step below
  its kit value on the first cell (cells/ order) that binds it, makes a run report an error the
  kit-value drawing does not have; each of our own checks, damaged on one cell, fails our script
  just past the rule and passes at it;
- once, on inv_1: a spacing cut fails Magic and the kit deck; the kit deck checks nothing without
  feol/beol; the flipped rows hold the hvtp corner and lvtn rail cases.
Tests that take a cell carry 'cell' in their name and the cell name in their id. A cell the
generator cannot draw fails its tests (the error is raised), it is never skipped.
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from asyield import arrays, drc, layout
from asyield.paths import hd, run_dir, workers
from asyield.size import sized_cell
from asyield.tech import load_tech
from asyield.topology import cell_names

CELLS = cell_names()
REF = "inv_1"                 # the once-only damage tests run on it
T = load_tech()
GRID = T.grid
SITE = T.template["site_width"]
KIT_GDS = hd("gds", "sky130_fd_sc_hd.gds")


def _raise_if_error(r):
    if isinstance(r, Exception):
        raise r
    return r


@pytest.fixture(scope="module")
def ref_lay() -> layout.LayoutResult:
    return layout.build(REF)


# ---------------------------------------------------------------------------------------------------
# Editing a copy of the drawing (all our shapes are rectangles).

def _bb(p) -> list[float]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return [round(v, 4) for v in (x0, y0, x1, y1)]


def _overlap(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _and(a, b) -> list[float]:
    return [max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])]


def _area(b) -> float:
    return (b[2] - b[0]) * (b[3] - b[1])


class Copy:
    """A copy of the cell's top cell whose rectangles can be moved, written to a run folder."""

    def __init__(self, lay: layout.LayoutResult):
        self.lib = gdstk.read_gds(str(lay.gds))
        self.top = lay.top
        self.cell = {c.name: c for c in self.lib.cells}[lay.top]

    def polys(self, layer: str):
        ld = T.layer(layer)
        return [p for p in self.cell.polygons if (p.layer, p.datatype) == ld]

    def one(self, layer: str, where=lambda b: True):
        ps = [p for p in self.polys(layer) if where(_bb(p))]
        assert len(ps) == 1, f"expected one {layer} shape, found {[_bb(p) for p in ps]}"
        return ps[0], _bb(ps[0])

    def largest(self, layer: str, where=lambda b: True):
        """The largest shape of `layer` (the band of a multi-device cell)."""
        ps = sorted((p for p in self.polys(layer) if where(_bb(p))), key=lambda p: (-_area(_bb(p)), _bb(p)))
        assert ps, f"no {layer} shape"
        return ps[0], _bb(ps[0])

    def set(self, p, box) -> None:
        self.cell.remove(p)
        self.cell.add(gdstk.rectangle(tuple(box[:2]), tuple(box[2:]), layer=p.layer, datatype=p.datatype))

    def add(self, layer: str, box) -> None:
        ly, dt = T.layer(layer)
        self.cell.add(gdstk.rectangle(tuple(box[:2]), tuple(box[2:]), layer=ly, datatype=dt))

    def gates(self, within=None) -> list[list[float]]:
        out = [_and(_bb(p), _bb(d)) for p in self.polys("poly.drawing") for d in self.polys("diff.drawing")
               if _overlap(_bb(p), _bb(d))]
        return [g for g in out if within is None or _overlap(g, within)]

    def pin_box(self, net: str):
        """The li1 drawing under the net's li1 label."""
        (x, y), = [l.origin for l in self.cell.labels if l.text == net and (l.layer, l.texttype) == T.layer("li1.label")]
        return self.one("li1.drawing", lambda b: b[0] <= x <= b[2] and b[1] <= y <= b[3])

    def write(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        self.lib.write_gds(str(path))
        return path


def _in_lone(lay: layout.LayoutResult, cell_gds: Path, d: Path) -> tuple[Path, str]:
    return arrays.build(arrays.lone(arrays.sites(lay.gds, lay.top)), cell_gds, lay.top, d / "lone.gds")


# ---------------------------------------------------------------------------------------------------
# The arrangements are as a placer builds them, for any width.

def _columns(arr: arrays.Arrangement, row: int, widths: dict[str, int]) -> dict[int, tuple[str, bool]]:
    """site -> ('cell' or 'kit', mirrored) for one row."""
    out = {}
    for r, slots in arr.rows:
        if r != row:
            continue
        for s in slots:
            ours = s.master in widths
            for k in range(s.site, s.site + (widths[s.master] if ours else arrays.kit_sites(s.master))):
                assert k not in out, f"row {row}: two cells on site {k}"
                out[k] = ("cell" if ours else "kit", s.mirrored)
    return out


def _check_placer_structure(w: int) -> None:
    widths = {arrays.CELL: w}
    # the cell between two taps
    (r, lone), = arrays.lone(w).rows
    assert [s.master for s in lone] == [arrays.TAP, arrays.CELL, arrays.TAP]
    assert lone[1].site == arrays.kit_sites(arrays.TAP) and lone[2].site == lone[1].site + w
    # >= 5 copies abutted, edges R|L, R|R and L|L among them, between taps (tap columns cut the row
    # where five copies pass TAP_RUN sites, each run at least one abutment)
    (_, ab), = arrays.abutment(w).rows
    assert ab[0].master == ab[-1].master == arrays.TAP
    assert {s.master for s in ab} == {arrays.TAP, arrays.CELL}
    cells = [s for s in ab if s.master == arrays.CELL]
    assert len(cells) >= 5
    assert all(b.site == a.site + (w if a.master == arrays.CELL else arrays.kit_sites(arrays.TAP))
               for a, b in zip(ab[:-1], ab[1:]))
    edges = {arrays.abutting_edges(a, b) for a, b in zip(ab, ab[1:]) if a.master == b.master == arrays.CELL}
    C = arrays.CELL
    assert {((C, "L"), (C, "R")), ((C, "R"), (C, "R")), ((C, "L"), (C, "L"))} <= edges
    taps = [s.site for s in ab if s.master == arrays.TAP]
    assert max(b - a for a, b in zip(taps, taps[1:])) <= max(arrays.TAP_RUN, 2 * w) + 1
    # flipped rows: 1 shares VPWR with 0, -1 shares VGND with 0; taps and fills
    fr = arrays.flipped_rows(w)
    rows = dict(fr.rows)
    assert set(rows) == {-1, 0, 1}
    masters = {s.master for slots in rows.values() for s in slots}
    assert arrays.TAP in masters and {arrays.FILL[1], arrays.FILL[2]} <= masters
    cols = {r: _columns(fr, r, widths) for r in rows}
    assert len({max(c) for c in cols.values()}) == 1 and all(len(c) == max(c) + 1 for c in cols.values()), \
        "every row filled from end to end"
    for r, slots in rows.items():
        assert slots[0].master == slots[-1].master == arrays.TAP
    # Across VPWR: kit hvtp diagonally next to the cell, in both diagonals, the cell plain and mirrored.
    r0, r1 = cols[0], cols[1]
    diag = {(r0[c][0], r1[c][0], r0[c + 1][0], r1[c + 1][0], r0[c][1] or r0[c + 1][1] or r1[c][1] or r1[c + 1][1])
            for c in r0 if c + 1 in r0}
    for mir in (False, True):
        assert ("kit", "cell", "cell", "kit", mir) in diag and ("cell", "kit", "kit", "cell", mir) in diag
    # Across VGND: the cell over the cell at every site offset 0..w, in all four mirror combinations.
    c0 = [s for s in rows[0] if s.master == C]
    cm = [s for s in rows[-1] if s.master == C]
    seen = {(b.site - a.site, a.mirrored, b.mirrored) for a in c0 for b in cm}
    need = {(d, a, b) for d in range(w + 1) for a in (False, True) for b in (False, True)}
    assert need <= seen, sorted(need - seen)
    # taps: no run of more than TAP_RUN sites (or one block) without a tap column
    for r, c in cols.items():
        taps = sorted(s.site for s in rows[r] if s.master == arrays.TAP)
        assert max(b - a for a, b in zip(taps, taps[1:])) <= max(arrays.TAP_RUN, 2 * w + 2) + 1


@pytest.mark.parametrize("w", [*range(1, 25), 41])
def test_arrangements_are_what_a_placer_builds(w):
    """For every width a cell of the library has or may soon have (nand3_1 at 0.475 V is 20 sites),
    and one wider than a run between taps (no drawing needed)."""
    _check_placer_structure(w)
    comb = arrays.combined(w)
    assert sum(len(s) for _, s in comb.rows) == sum(len(s) for a in arrays.arrangements(w) for _, s in a.rows)


def _kit_cells_byte_identical(gds: Path) -> set[str]:
    ours = {c.name: c for c in gdstk.read_gds(str(gds)).cells}
    theirs = {c.name: c for c in gdstk.read_gds(str(KIT_GDS)).cells}
    kit = set(ours) & set(theirs)
    for name in kit:
        assert drc.shapes_of(ours[name]) == drc.shapes_of(theirs[name]), name
    return kit


@pytest.mark.parametrize("cell", CELLS)
def test_cell_arrangements_are_what_a_placer_builds(cell):
    """The drawn cell: its width in sites from its outline, the arrangements for that width, kit cells
    placed by reference with their shapes as in the kit GDS."""
    lay = layout.build(cell)
    w = arrays.sites(lay.gds, lay.top)
    assert w * SITE == pytest.approx(lay.width)
    _check_placer_structure(w)
    d = run_dir(cell, "drc", "placer")
    gds, _ = drc.combined_gds(lay, d / "all.gds")
    assert {arrays.TAP, arrays.FILL[1], arrays.FILL[2]} <= _kit_cells_byte_identical(gds)


# ---------------------------------------------------------------------------------------------------
# Per-cell sign-off: one combined run per cell, the cells' runs in one pool.

@pytest.fixture(scope="module")
def signoffs() -> dict:
    t0 = time.monotonic()
    res = drc.signoff(CELLS)
    wall = time.monotonic() - t0
    ok = [c for c, r in res.items() if not isinstance(r, Exception)]
    print(f"\nDRC sign-off: {len(ok)} of {len(CELLS)} cells drawn, {workers(3 * len(ok))} workers, {wall:.1f} s wall; "
          + ", ".join(f"{c} {drc.tool_seconds(res[c]):.1f} s of tool time" for c in ok))
    return res


@pytest.mark.parametrize("cell", CELLS)
def test_cell_clean_in_magic_kit_deck_and_own_rules(signoffs, cell):
    r = _raise_if_error(signoffs[cell])
    for k, t in r.data.items():
        print(cell, k, t)
    assert r.passed, f"{cell} between kit taps, abutted and in flipped rows: {r.why} (runs in build/{cell}/drc/signoff)"


# ---------------------------------------------------------------------------------------------------
# The mixed rows: the library's cells abut each other and the kit's inv_1, nand2_1, nor2_1.

def _check_mixed(widths: dict[str, int]) -> None:
    arr = arrays.mixed(widths)
    rows = dict(arr.rows)
    assert len(rows) >= 3 and set(rows) == set(range(len(rows))), "rows flipped on both rails"
    seen = set()
    for r, slots in rows.items():
        cols = _columns(arr, r, widths)
        assert len(cols) == max(cols) + 1, f"row {r} has a gap"
        assert slots[0].master == arrays.TAP
        logic = [s for s in slots if s.master != arrays.TAP and s.master not in arrays.FILL.values()]
        for a, b in zip(slots, slots[1:]):
            if a in logic and b in logic:
                assert b.site == a.site + (widths.get(a.master) or arrays.kit_sites(a.master))
                seen.add(arrays.abutting_edges(a, b))
        taps = [s.site for s in slots if s.master == arrays.TAP]
        assert max(b - a for a, b in zip(taps, taps[1:])) <= arrays.TAP_RUN + 1
    need = arrays.mixed_pairs(widths)
    assert need <= seen, sorted(need - seen)[:5]
    # every one of our edges meets each kit neighbour's left and right edges, and every other edge of ours
    for c in widths:
        for k in arrays.KIT_NEIGHBOURS:
            for e in "LR":
                for f in "LR":
                    assert tuple(sorted(((c, e), (k, f)))) in seen
    mirrored = {(s.master, s.mirrored) for slots in rows.values() for s in slots}
    for c in (*widths, *arrays.KIT_NEIGHBOURS):
        assert (c, False) in mirrored and (c, True) in mirrored, c
    for c in (*widths, *arrays.KIT_NEIGHBOURS):       # in plain (N) and flipped (FS) rows
        assert {r % 2 for r, slots in rows.items() if any(s.master == c for s in slots)} == {0, 1}, c


@pytest.mark.parametrize("widths", [
    {"inv_1": 3},
    {"aoi21_1": 6, "inv_1": 3, "nand2_1": 4, "nand3_1": 5, "nor2_1": 4, "nor3_1": 5},
    {"aoi21_1": 10, "inv_1": 3, "nand2_1": 7, "nand3_1": 9, "nor2_1": 6, "nor3_1": 10},
], ids=["inv_only", "library_narrow", "library_wide"])
def test_mixed_rows_cover_every_edge_pair(widths):
    """Every pair of abutting edges (ours with ours, ours with the kit's on either side), plain and
    mirrored, in N and FS rows, for the library at plausible widths (no drawing needed)."""
    _check_mixed(widths)


def test_mixed_rows_of_every_library_cell_are_clean():
    t0 = time.monotonic()
    r = drc.mixed_rows(CELLS)
    print(f"\nmixed rows ({len(CELLS)} cells): {time.monotonic() - t0:.1f} s wall, {workers(3)} workers")
    gds = run_dir(drc.LIBRARY_RUNS, "drc", "mixed", fresh=False) / "mixed.gds"
    assert set(arrays.KIT_NEIGHBOURS) | {arrays.TAP} <= _kit_cells_byte_identical(gds)
    for k, t in r.data.items():
        print(k, t)
    assert r.passed, f"mixed rows: {r.why}"


# ---------------------------------------------------------------------------------------------------
# The flipped rows hold the cases they were made for (inv_1, once).

def test_flipped_rows_hold_the_hvtp_corner_case(ref_lay):
    """Without its hvtp band the cell leaves kit hvtp islands touching at corners across VPWR: the
    kit deck must see it in the flipped rows (so the arrangement really holds that case)."""
    c = Copy(ref_lay)
    band, _ = c.one("hvtp.drawing")
    c.cell.remove(band)
    d = run_dir(REF, "drc", "no_hvtp_band")
    arr = arrays.flipped_rows(arrays.sites(ref_lay.gds, ref_lay.top))
    gds, top = arrays.build(arr, c.write(d / "cell.gds"), ref_lay.top, d / "flipped_rows.gds")
    r = drc.klayout_drc(gds, d / "klayout", top)
    assert {"hvtp.1", "hvtp.2"} & set(r.data["by_rule"]), r.why


def test_flipped_rows_hold_the_lvtn_rail_case(ref_lay):
    """lvtn drawn down to the VGND edge meets the other row's lvtn across the shared rail at site
    offsets 1 and 2 (a neck, a gap): the kit deck must see it in the flipped rows."""
    c = Copy(ref_lay)
    lv, b = c.one("lvtn.drawing")
    c.set(lv, [b[0], 0.0, b[2], b[3]])
    d = run_dir(REF, "drc", "lvtn_to_vgnd")
    arr = arrays.flipped_rows(arrays.sites(ref_lay.gds, ref_lay.top))
    gds, top = arrays.build(arr, c.write(d / "cell.gds"), ref_lay.top, d / "flipped_rows.gds")
    r = drc.klayout_drc(gds, d / "klayout", top)
    assert {"lvtn.1a", "lvtn.2"} & set(r.data["by_rule"]), r.why


# ---------------------------------------------------------------------------------------------------
# Damage (inv_1, once): a spacing cut below its rule fails both tools; the kit deck sees nothing
# without feol/beol.

def _a_pad_near_y(lay, gap: float, d: Path) -> tuple[Path, str]:
    """A copy whose A li1 pad reaches to `gap` from the Y li1 (its right edge stretched)."""
    c = Copy(lay)
    a, ab = c.pin_box("A")
    _, yb = c.pin_box("Y")
    assert ab[2] < yb[0]
    c.set(a, [ab[0], ab[1], round(yb[0] - gap, 4), ab[3]])
    return _in_lone(lay, c.write(d / "cell.gds"), d)


@pytest.mark.parametrize("gap,clean", [(0.10, False), (T.rule("li.3") - GRID, False), (T.rule("li.3"), True)])
def test_spacing_cut_fails_magic_and_kit_deck(ref_lay, gap, clean):
    d = run_dir(REF, "drc", f"damage_li3_{gap:g}")
    gds, top = _a_pad_near_y(ref_lay, gap, d)
    m = drc.magic_drc(gds, top, d / "magic")
    k = drc.klayout_drc(gds, d / "klayout", top)
    print(m, k, sep="\n")
    assert m.passed == clean and k.passed == clean
    if not clean:
        assert "li.3" in m.data["by_rule"] and "li.3" in k.data["by_rule"]


def test_kit_deck_checks_nothing_without_feol_and_beol(ref_lay):
    """Why klayout_drc always passes feol/beol/offgrid (and checks its log for both sections)."""
    d = run_dir(REF, "drc", "damage_switches")
    gds, top = _a_pad_near_y(ref_lay, 0.10, d)
    bare, _, log = drc.kit_deck(gds, d / "bare", top, switches={})
    full = drc.klayout_drc(gds, d / "full", top)
    assert sum(bare.values()) == 0 and "FEOL section" not in log
    assert full.data["by_rule"].get("li.3", 0) > 0


# ---------------------------------------------------------------------------------------------------
# Damage to each of our own checks, once per rule on one cell: just past the rule fails, at the rule
# passes. The edits take the band (largest shape) of a layer, so they apply to multi-device cells.

def _poly_contacts(c: Copy) -> list[list[float]]:
    polys, diffs = [_bb(p) for p in c.polys("poly.drawing")], [_bb(p) for p in c.polys("diff.drawing")]
    return sorted(_bb(p) for p in c.polys("licon1.drawing")
                  if any(_overlap(_bb(p), q) for q in polys) and not any(_overlap(_bb(p), q) for q in diffs))


def _npc_enclosure(c: Copy, v: float) -> None:
    pl = _poly_contacts(c)[0]
    n, nb = c.largest("npc.drawing", lambda b: _overlap(b, pl))
    c.set(n, [nb[0], round(pl[1] - v, 4), nb[2], round(pl[3] + v, 4)])


def _npc_to_gate(c: Copy, v: float) -> None:
    n, nb = c.largest("npc.drawing")
    below = max(g[3] for g in c.gates() if g[3] <= nb[1] and g[0] < nb[2] and nb[0] < g[2])
    c.set(n, [nb[0], round(below + v, 4), nb[2], nb[3]])


def _lvtn_gate_enclosure(c: Copy, v: float) -> None:
    lv, b = c.largest("lvtn.drawing")
    top = max(g[3] for g in c.gates(within=b))
    c.set(lv, [b[0], b[1], b[2], round(top + v, 4)])


def _lvtn_to_other_gate(c: Copy, v: float) -> None:
    lv, b = c.largest("lvtn.drawing")
    above = min(g[1] for g in c.gates() if g[1] >= b[3])
    c.set(lv, [b[0], b[1], b[2], round(above - v, 4)])


def _lvtn_to_hvtp(c: Copy, v: float) -> None:
    _, b = c.largest("lvtn.drawing")
    w = T.rule("hvtp.1")
    c.add("hvtp.drawing", [round(b[2] + v, 4), b[1], round(b[2] + v + w, 4), round(b[1] + 2 * w, 4)])


def _hvtp_to_pfet(c: Copy, v: float) -> None:
    hv, b = c.largest("hvtp.drawing")
    below = max(g[3] for g in c.gates() if g[3] <= b[1])
    c.set(hv, [b[0], round(below + v, 4), b[2], b[3]])


def _hvtp_area(c: Copy, area: float) -> None:
    """The band cut to one hvtp.1-wide piece of `area` (rounded down to the grid)."""
    hv, b = c.largest("hvtp.drawing")
    h = b[3] - b[1]
    w = math.ceil(area / h / GRID - 1e-9) * GRID
    c.set(hv, [b[0], b[1], round(b[0] + w, 4), b[3]])


def _nsdm_enclosure(c: Copy, v: float) -> None:
    n, nb = c.largest("nsdm.drawing")
    top = max(_bb(p)[3] for p in c.polys("diff.drawing") if _overlap(_bb(p), nb))
    c.set(n, [nb[0], nb[1], nb[2], round(top + v, 4)])


def _psdm_enclosure(c: Copy, v: float) -> None:
    p, pb = c.largest("psdm.drawing")
    bottom = min(_bb(q)[1] for q in c.polys("diff.drawing") if _overlap(_bb(q), pb))
    c.set(p, [pb[0], round(bottom - v, 4), pb[2], pb[3]])


OWN_DAMAGE = {  # rule id -> (edit, values just past the rule and, for the brief's cases, further)
    "licon.15": (_npc_enclosure, [0.05]),
    "npc.4": (_npc_to_gate, []),
    "lvtn.4b": (_lvtn_gate_enclosure, [0.10]),
    "lvtn.3a": (_lvtn_to_other_gate, []),
    "lvtn.9": (_lvtn_to_hvtp, [0.25]),
    "hvtp.4": (_hvtp_to_pfet, []),
    "hvtp.5": (_hvtp_area, []),
    "nsd.5a": (_nsdm_enclosure, []),
    "psd.5a": (_psdm_enclosure, []),
}


def _rules_drawn(cell: str) -> frozenset[str]:
    return layout.rules_used(sized_cell(cell))


# rule -> the first cell that binds it; cells whose rules cannot be had (cannot be drawn) fail below.
LOOSEN_ON, RULE_ERRORS = drc.first_cells(CELLS, _rules_drawn)
DRAWABLE = [c for c in CELLS if c not in RULE_ERRORS]


def _own_damage_cell(rid: str) -> str:
    """The first cell binding an own-check rule; for a rule no cell binds (our drawings keep slack to
    it), the first cell that can be drawn."""
    return LOOSEN_ON.get(rid) or (DRAWABLE[0] if DRAWABLE else REF)


def _own_cases() -> list[tuple[str, str, float, bool]]:
    cases = []
    for rid, (_, extra) in OWN_DAMAGE.items():
        v = T.rule(rid)
        past = v - (0.002 if T.rules[rid].kind == "area" else GRID)
        cell = _own_damage_cell(rid)
        cases += [(cell, rid, x, False) for x in extra] + [(cell, rid, round(past, 4), False), (cell, rid, v, True)]
    return cases


@pytest.fixture(scope="module")
def own_damage_runs() -> dict:
    """Every damaged copy through our own rules, in one pool of workers() threads."""
    cases = _own_cases()
    lays = {c: layout.build(c) for c in sorted({case[0] for case in cases})}

    def one(case):
        cell, rid, v, _ = case
        lay = lays[cell]
        c = Copy(lay)
        OWN_DAMAGE[rid][0](c, v)
        d = run_dir(cell, "drc", "damage_own", fresh=False) / f"{rid}_{v:g}"
        return (cell, rid, v), drc.own_rules(c.write(d / "cell.gds"), d / "own", lay.top)

    for c in lays:
        run_dir(c, "drc", "damage_own")
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers(len(cases))) as ex:
        out = dict(ex.map(one, cases))
    print(f"own-rule damage: {len(cases)} runs in {time.monotonic() - t0:.1f} s")
    return out


def test_own_rules_are_all_damaged():
    assert set(OWN_DAMAGE) == set(drc.OWN_RULE_IDS)


def test_own_rules_see_nothing_in_the_kit_library():
    """No false alarms: every sky130_fd_sc_hd cell, placed once in one layout, passes our own rules."""
    raw = gdstk.read_rawcells(str(KIT_GDS))
    outlines = {c.name: c.bounding_box() for c in gdstk.read_gds(str(KIT_GDS)).cells}
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell("asy_every_kit_cell")
    x = y = 0.0
    for name in sorted(raw):
        (x0, y0), (x1, y1) = outlines[name]
        top.add(gdstk.Reference(raw[name], (x - x0, y - y0)))
        x += x1 - x0 + 3.0
        if x > 200.0:
            x, y = 0.0, y + 10.0
        lib.add(raw[name])
    lib.add(top)
    d = run_dir(drc.LIBRARY_RUNS, "drc", "kit_library")
    lib.write_gds(str(d / "kit_library.gds"))
    r = drc.own_rules(d / "kit_library.gds", d / "own", top.name)
    assert r.passed, r.why


@pytest.mark.parametrize("cell,rid,value,clean", _own_cases(),
                         ids=lambda x: f"{x:g}" if isinstance(x, float) else ("passes" if x is True else
                                                                               "fails" if x is False else str(x)))
def test_cell_own_rule_damage(own_damage_runs, cell, rid, value, clean):
    r = own_damage_runs[(cell, rid, value)]
    assert r.passed == clean, f"{cell}: {rid} at {value:g}: {r.why}"
    if not clean:
        assert rid in r.data["by_rule"], r.why


# ---------------------------------------------------------------------------------------------------
# d: every rule some drawing binds, loosened one grid step on the first cell that binds it, fails a
# DRC run (the kit-value run is that cell's sign-off).

LOOSEN_CASES = sorted(((c, rid) for rid, c in LOOSEN_ON.items()), key=lambda p: (CELLS.index(p[0]), p[1]))
NO_CELL = "no_drawable_cell"   # stands in when no cell can be drawn, so the test fails instead of vanishing


@pytest.mark.parametrize("cell", CELLS)
def test_cell_rules_used_are_in_the_table(cell):
    """Every cell's bound rules are known (a cell that cannot be drawn fails here, naming why)."""
    if cell in RULE_ERRORS:
        raise RULE_ERRORS[cell]
    used = _rules_drawn(cell)
    assert used and set(used) <= set(T.rules)


@pytest.fixture(scope="module")
def loosened(signoffs) -> dict:
    by_cell: dict[str, list[str]] = {}
    for c, rid in LOOSEN_CASES:
        by_cell.setdefault(c, []).append(rid)
    at_kit = {c: r for c, r in signoffs.items() if c in by_cell and not isinstance(r, Exception)}
    t0 = time.monotonic()
    out = drc.loosen_library(by_cell, run_dir(drc.LIBRARY_RUNS, "drc", "loosen"), at_kit)
    n = sum(len(v) for v in by_cell.values())
    print(f"\nrule loosening: {n} rules on {len(by_cell)} cell(s), {workers(n)} workers, "
          f"{time.monotonic() - t0:.1f} s")
    return out


@pytest.mark.parametrize("cell,rid", LOOSEN_CASES or [(NO_CELL, "any")],
                         ids=[f"{c}-{r}" for c, r in LOOSEN_CASES or [(NO_CELL, "any")]])
def test_cell_loosened_rule_fails_drc(loosened, cell, rid):
    if cell == NO_CELL:
        pytest.fail(f"no cell could be drawn, so no rule is loosened: {RULE_ERRORS}")
    at_kit, runs = loosened[cell]
    assert at_kit.passed, f"{cell} at the kit values: {at_kit.why}"
    r = runs[rid]
    print(r)
    assert not r.refused, f"{cell}: {rid}: the generator cannot draw one grid step below the rule: {r.refused}"
    assert r.changed, (f"{cell}: {rid}: loosened {r.kit_value:g} -> {r.value:g}, the drawing did not change: "
                       f"the rule does not bind (draw at the rule where it binds, or take it out of rules_used)")
    new = r.new_errors(at_kit)
    assert new, f"{cell}: {rid}: loosened {r.kit_value:g} -> {r.value:g}, no DRC run reports a new error: {r.result.why}"


