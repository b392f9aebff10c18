"""DRC sign-off (issue #2 a-d): Magic full DRC, the kit's KLayout deck and our own KLayout rule script.

- a/b/c: the cell between kit taps, abutted (mirrored copies included) and in rows flipped on shared
  rails with kit taps and fills is clean in all three.
- d: every rule the drawing binds to, loosened one grid step below its kit value, makes at least one
  of the three runs report errors the kit-value drawing does not have; a rule whose loosening leaves
  the drawing unchanged is reported, not passed.
- damage: a spacing cut below its rule fails Magic and the kit deck; a copy breaking each of our own
  checks fails our script just past the rule and passes at it.
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from asyield import arrays, drc, layout
from asyield.paths import hd, run_dir
from asyield.size import sized_cell
from asyield.tech import load_tech

CELL = "inv_1"
T = load_tech()
GRID = T.grid


@pytest.fixture(scope="module")
def lay() -> layout.LayoutResult:
    return layout.build(CELL)


# ---------------------------------------------------------------------------------------------------
# Editing a copy of the drawing (all our shapes are rectangles).

def _bb(p) -> list[float]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return [round(v, 4) for v in (x0, y0, x1, y1)]


def _overlap(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _and(a, b) -> list[float]:
    return [max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])]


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


def _in_lone(cell_gds: Path, top: str, d: Path) -> tuple[Path, str]:
    return arrays.build(arrays.LONE, cell_gds, top, d / "lone.gds")


# ---------------------------------------------------------------------------------------------------
# a, b, c: the arrangements are as a placer builds them, and clean.

def _columns(arr: arrays.Arrangement, row: int, cell_sites: int) -> dict[int, str]:
    """site -> 'cell' or 'kit' (hvtp over the upper half) for one row."""
    kit = arrays._kit_outlines()
    out = {}
    for r, slots in arr.rows:
        if r != row:
            continue
        for s in slots:
            w = cell_sites if s.master == arrays.CELL else kit[s.master][0] // round(T.template["site_width"] * 1000)
            for k in range(s.site, s.site + w):
                out[k] = "cell" if s.master == arrays.CELL else "kit"
    return out


def test_arrangements_are_what_a_placer_builds(lay):
    sites = round(lay.width / T.template["site_width"])
    ab = [s for _, slots in arrays.ABUTMENT.rows for s in slots if s.master == arrays.CELL]
    assert len(ab) >= 4 and any(s.mirrored for s in ab) and any(not s.mirrored for s in ab)
    rows = dict(arrays.FLIPPED_ROWS.rows)
    assert set(rows) == {-1, 0, 1}
    masters = {s.master for slots in rows.values() for s in slots}
    assert arrays.TAP in masters and {arrays.FILL[1], arrays.FILL[2]} <= masters
    # Across VPWR (rows 0 and 1): kit hvtp diagonally next to the cell, in both diagonals.
    r0, r1 = _columns(arrays.FLIPPED_ROWS, 0, sites), _columns(arrays.FLIPPED_ROWS, 1, sites)
    diag = {(r0.get(c), r1.get(c), r0.get(c + 1), r1.get(c + 1)) for c in r0}
    assert ("kit", "cell", "cell", "kit") in diag and ("cell", "kit", "kit", "cell") in diag
    # Across VGND (rows 0 and -1): the cell over the cell at every site offset below its width.
    c0 = [s.site for s in rows[0] if s.master == arrays.CELL]
    cm = [s.site for s in rows[-1] if s.master == arrays.CELL]
    assert {abs(a - b) for a in c0 for b in cm} >= set(range(sites + 1))
    # Kit cells are placed by reference, their shapes as in the kit GDS.
    d = run_dir(CELL, "drc", "placer")
    gds, top = arrays.build(arrays.FLIPPED_ROWS, lay.gds, lay.top, d / "flipped_rows.gds")
    ours = {c.name: c for c in gdstk.read_gds(str(gds)).cells}
    theirs = {c.name: c for c in gdstk.read_gds(str(hd("gds", "sky130_fd_sc_hd.gds"))).cells}
    for name in (arrays.TAP, arrays.FILL[1], arrays.FILL[2]):
        assert drc.shapes_of(ours[name]) == drc.shapes_of(theirs[name]), name


@pytest.mark.parametrize("arr", arrays.ARRANGEMENTS, ids=lambda a: a.name)
def test_clean_in_magic_kit_deck_and_own_rules(lay, arr):
    d = run_dir(CELL, "drc", arr.name)
    gds, top = arrays.build(arr, lay.gds, lay.top, d / f"{arr.name}.gds")
    res = drc.run_drc(gds, top, d / "runs")
    for k, r in res.data.items():
        print(arr.name, r)
    assert res.passed, f"{arr.what}: {res.why} (runs in {d})"


def test_flipped_rows_hold_the_hvtp_corner_case(lay):
    """Without its hvtp band the cell leaves kit hvtp islands touching at corners across VPWR: the
    kit deck must see it in the flipped rows (so the arrangement really holds that case)."""
    c = Copy(lay)
    band, _ = c.one("hvtp.drawing")
    c.cell.remove(band)
    d = run_dir(CELL, "drc", "no_hvtp_band")
    gds, top = arrays.build(arrays.FLIPPED_ROWS, c.write(d / "cell.gds"), lay.top, d / "flipped_rows.gds")
    r = drc.klayout_drc(gds, d / "klayout", top)
    assert {"hvtp.1", "hvtp.2"} & set(r.data["by_rule"]), r.why


def test_flipped_rows_hold_the_lvtn_rail_case(lay):
    """lvtn drawn down to the VGND edge meets the other row's lvtn across the shared rail at site
    offsets 1 and 2 (a neck, a gap): the kit deck must see it in the flipped rows."""
    c = Copy(lay)
    lv, b = c.one("lvtn.drawing")
    c.set(lv, [b[0], 0.0, b[2], b[3]])
    d = run_dir(CELL, "drc", "lvtn_to_vgnd")
    gds, top = arrays.build(arrays.FLIPPED_ROWS, c.write(d / "cell.gds"), lay.top, d / "flipped_rows.gds")
    r = drc.klayout_drc(gds, d / "klayout", top)
    assert {"lvtn.1a", "lvtn.2"} & set(r.data["by_rule"]), r.why


# ---------------------------------------------------------------------------------------------------
# Damage: a spacing cut below its rule fails both tools; the kit deck sees nothing without feol/beol.

def _a_pad_near_y(lay, gap: float, d: Path) -> tuple[Path, str]:
    """A copy whose A li1 pad reaches to `gap` from the Y li1 (its right edge stretched)."""
    c = Copy(lay)
    a, ab = c.pin_box("A")
    _, yb = c.pin_box("Y")
    assert ab[2] < yb[0]
    c.set(a, [ab[0], ab[1], round(yb[0] - gap, 4), ab[3]])
    return _in_lone(c.write(d / "cell.gds"), lay.top, d)


@pytest.mark.parametrize("gap,clean", [(0.10, False), (T.rule("li.3") - GRID, False), (T.rule("li.3"), True)])
def test_spacing_cut_fails_magic_and_kit_deck(lay, gap, clean):
    d = run_dir(CELL, "drc", f"damage_li3_{gap:g}")
    gds, top = _a_pad_near_y(lay, gap, d)
    m = drc.magic_drc(gds, top, d / "magic")
    k = drc.klayout_drc(gds, d / "klayout", top)
    print(m, k, sep="\n")
    assert m.passed == clean and k.passed == clean
    if not clean:
        assert "li.3" in m.data["by_rule"] and "li.3" in k.data["by_rule"]


def test_kit_deck_checks_nothing_without_feol_and_beol(lay):
    """Why klayout_drc always passes feol/beol/offgrid (and checks its log for both sections)."""
    d = run_dir(CELL, "drc", "damage_switches")
    gds, top = _a_pad_near_y(lay, 0.10, d)
    bare, _, log = drc.kit_deck(gds, d / "bare", top, switches={})
    full = drc.klayout_drc(gds, d / "full", top)
    assert sum(bare.values()) == 0 and "FEOL section" not in log
    assert full.data["by_rule"].get("li.3", 0) > 0


# ---------------------------------------------------------------------------------------------------
# Damage to each of our own checks: just past the rule fails, at the rule passes.

def _npc_enclosure(c: Copy, v: float) -> None:
    polys, diffs = [_bb(p) for p in c.polys("poly.drawing")], [_bb(p) for p in c.polys("diff.drawing")]
    (pl,) = [_bb(p) for p in c.polys("licon1.drawing")
             if any(_overlap(_bb(p), q) for q in polys) and not any(_overlap(_bb(p), q) for q in diffs)]
    n, nb = c.one("npc.drawing")
    c.set(n, [nb[0], round(pl[1] - v, 4), nb[2], round(pl[3] + v, 4)])


def _npc_to_gate(c: Copy, v: float) -> None:
    n, nb = c.one("npc.drawing")
    below = max(g[3] for g in c.gates() if g[3] <= nb[1])
    c.set(n, [nb[0], round(below + v, 4), nb[2], nb[3]])


def _lvtn_gate_enclosure(c: Copy, v: float) -> None:
    lv, b = c.one("lvtn.drawing")
    (g,) = c.gates(within=b)
    c.set(lv, [b[0], b[1], b[2], round(g[3] + v, 4)])


def _lvtn_to_other_gate(c: Copy, v: float) -> None:
    lv, b = c.one("lvtn.drawing")
    above = min(g[1] for g in c.gates() if g[1] >= b[3])
    c.set(lv, [b[0], b[1], b[2], round(above - v, 4)])


def _lvtn_to_hvtp(c: Copy, v: float) -> None:
    _, b = c.one("lvtn.drawing")
    w = T.rule("hvtp.1")
    c.add("hvtp.drawing", [round(b[2] + v, 4), b[1], round(b[2] + v + w, 4), round(b[1] + 2 * w, 4)])


def _hvtp_to_pfet(c: Copy, v: float) -> None:
    hv, b = c.one("hvtp.drawing")
    below = max(g[3] for g in c.gates() if g[3] <= b[1])
    c.set(hv, [b[0], round(below + v, 4), b[2], b[3]])


def _hvtp_area(c: Copy, area: float) -> None:
    """The band cut to one hvtp.1-wide piece of `area` (rounded down to the grid)."""
    hv, b = c.one("hvtp.drawing")
    h = b[3] - b[1]
    w = math.ceil(area / h / GRID - 1e-9) * GRID
    c.set(hv, [b[0], b[1], round(b[0] + w, 4), b[3]])


def _nsdm_enclosure(c: Copy, v: float) -> None:
    n, nb = c.one("nsdm.drawing")
    top = max(_bb(p)[3] for p in c.polys("diff.drawing") if _overlap(_bb(p), nb))
    c.set(n, [nb[0], nb[1], nb[2], round(top + v, 4)])


def _psdm_enclosure(c: Copy, v: float) -> None:
    p, pb = c.one("psdm.drawing")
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


def _own_cases() -> list[tuple[str, float, bool]]:
    cases = []
    for rid, (_, extra) in OWN_DAMAGE.items():
        v = T.rule(rid)
        past = v - (0.002 if T.rules[rid].kind == "area" else GRID)
        cases += [(rid, x, False) for x in extra] + [(rid, round(past, 4), False), (rid, v, True)]
    return cases


@pytest.fixture(scope="module")
def own_damage_runs(lay) -> dict[tuple[str, float], drc.StepResult]:
    """Every damaged copy through our own rules, in a pool of drc.workers() threads."""
    base = run_dir(CELL, "drc", "damage_own")

    def one(case):
        rid, v, _ = case
        c = Copy(lay)
        OWN_DAMAGE[rid][0](c, v)
        d = base / f"{rid}_{v:g}"
        return (rid, v), drc.own_rules(c.write(d / "cell.gds"), d / "own", lay.top)

    cases = _own_cases()
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=drc.workers(len(cases))) as ex:
        out = dict(ex.map(one, cases))
    print(f"own-rule damage: {len(cases)} runs in {time.monotonic() - t0:.1f} s")
    return out


def test_own_rules_are_all_damaged():
    assert set(OWN_DAMAGE) == set(drc.OWN_RULE_IDS)


def test_own_rules_see_nothing_in_the_kit_cells():
    """No false alarms: every sky130_fd_sc_hd cell, placed once in one layout, passes our own rules."""
    src = hd("gds", "sky130_fd_sc_hd.gds")
    raw = gdstk.read_rawcells(str(src))
    outlines = {c.name: c.bounding_box() for c in gdstk.read_gds(str(src)).cells}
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
    d = run_dir(CELL, "drc", "kit_cells")
    lib.write_gds(str(d / "kit_cells.gds"))
    r = drc.own_rules(d / "kit_cells.gds", d / "own", top.name)
    assert r.passed, r.why


@pytest.mark.parametrize("rid,value,clean", _own_cases(), ids=lambda x: f"{x:g}" if isinstance(x, float) else str(x))
def test_own_rule_damage(own_damage_runs, rid, value, clean):
    r = own_damage_runs[(rid, value)]
    assert r.passed == clean, f"{rid} at {value:g}: {r.why}"
    if not clean:
        assert rid in r.data["by_rule"], r.why


# ---------------------------------------------------------------------------------------------------
# d: every rule the drawing binds to, loosened one grid step, fails a DRC run.

RULES_USED = sorted(layout.rules_used(sized_cell(CELL)))


@pytest.fixture(scope="module")
def loosened():
    t0 = time.monotonic()
    at_kit, runs = drc.loosen_all(sized_cell(CELL), RULES_USED, run_dir(CELL, "drc", "loosen"))
    wall = time.monotonic() - t0
    print(f"rule loosening: {len(runs)} rules, {drc.workers(len(runs) + 1)} workers, {wall:.1f} s")
    return at_kit, {r.rule: r for r in runs}


def test_rules_used_are_in_the_table():
    assert RULES_USED and set(RULES_USED) <= set(T.rules)


def test_at_kit_values_all_pass(loosened):
    at_kit, _ = loosened
    assert at_kit.passed, at_kit.why


@pytest.mark.parametrize("rid", RULES_USED)
def test_loosened_rule_fails_drc(loosened, rid):
    at_kit, runs = loosened
    r = runs[rid]
    print(r)
    assert not r.refused, f"{rid}: the generator cannot draw one grid step below the rule: {r.refused}"
    assert r.changed, (f"{rid}: loosened {r.kit_value:g} -> {r.value:g}, the drawing did not change: "
                       f"the rule does not bind (draw at the rule where it binds, or take it out of rules_used)")
    new = r.new_errors(at_kit)
    assert new, f"{rid}: loosened {r.kit_value:g} -> {r.value:g}, no DRC run reports a new error: {r.result.why}"
