"""The generator's drawings through the tools: each cell at its floor widths and at one multi-finger
size (and one partial-column size: an input's nfet and pfet with different finger counts; and the
nand3_1 stack in 3 fingers with its pfets at one), between
two kit tap cells, is clean in Magic full DRC, the kit KLayout deck and our own rule
script, and its Magic extraction matches the drawn netlist (one device per finger) in netgen. The
cases run by asyield.layout.signoff.signoff_many (the KLayout decks once on a panel of them); each in its own clean folder under build/.

Also: netgen's parallel merging lets a layout with shared-net fingers match the topology's CDL
(W totals), and a finger deleted from a multi-finger device fails LVS on the width property."""
from __future__ import annotations

import shutil
from pathlib import Path

import gdstk
import pytest

from asyield.cdl import cdl
from asyield.extract import extract
from asyield.layout import draw
from asyield.layout.signoff import signoff_many
from asyield.lvs import PROPERTY_ERRORS, lvs
from asyield.paths import BUILD, write_atomic
from asyield.size import sized_cell
from asyield.tech import load_tech
from asyield.topology import cell_names, load_cell

T = load_tech()
CASES = [("inv_1", {}), ("inv_1", {"n": 84, "p": 84}),
         ("nand2_1", {}), ("nand2_1", {"n": 84, "p": 84}),
         ("nor2_1", {}), ("nor2_1", {"n": 84, "p": 134}),
         ("nand3_1", {}), ("nand3_1", {"n": 141, "p": 141}),
         ("nor3_1", {}), ("nor3_1", {"n": 84, "p": 134}),
         ("aoi21_1", {}), ("aoi21_1", {"n_a": 42, "n_b": 84, "p_a": 42, "p_b": 134}),   # (aoi21_1's topology
         # starts above its floors, n_a 0.84 um in two fingers against p_a 0.51 in one: the A inputs at
         # their floors keep this multi-finger case in full columns)
         # partial columns (one size per cell: an input's n and p finger counts differ)
         ("inv_1", {"n": 84, "p": 42}), ("nand2_1", {"n": 84, "p": 42}), ("nor2_1", {"n": 42, "p": 100}),
         ("nand3_1", {"n": 94, "p": 42}), ("nor3_1", {"n": 42, "p": 134}), ("aoi21_1", {"n_a": 84, "p_a": 42}),
         # the nand3 stack in 3 fingers per input, its pfets at one (a top-bar column rises through
         # the empty p-row region)
         ("nand3_1", {"n": 141, "p": 42})]


def _tag(name, widths):
    return name + "".join(f"-{k}{v}" for k, v in sorted(widths.items()))


PARTIAL = {_tag(*c) for c in CASES[12:]}           # the cases with partial columns


def _fresh(*parts) -> Path:
    d = BUILD.joinpath("generator_signoff", *parts)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


@pytest.fixture(scope="module")
def results():
    cells = {_tag(n, w): load_cell(n).at_floors().with_widths(w) for n, w in CASES}
    return signoff_many(cells, _fresh("cases"), T)


@pytest.mark.parametrize("name,widths", CASES, ids=[_tag(*c) for c in CASES])
def test_drc_and_lvs_clean(results, name, widths):
    r = results[_tag(name, widths)]
    assert r["drc"].passed, r["drc"].why
    assert r["lvs"].passed, r["lvs"].why
    if widths:
        assert any(k > 1 for k in r["layout"].fingers.values())
        pl = r["layout"].arrangement
        one_row = any(pl.gates["n"][c] != pl.gates["p"][c] for c in range(pl.n_columns))
        assert one_row == (_tag(name, widths) in PARTIAL)


# Growth: every device group of every cell at 6x its 0.42 um floor (252 width steps), the other
# groups at their committed widths (reports/<cell>/sizing.toml) and at their floors; each distinct
# size once.
GROWTH_STEPS = 252


def _growth_cases():
    out = {}
    for name in cell_names():
        committed = {g.name: g.width_steps for g in sized_cell(name).groups}
        floors = {g.name: g.floor_steps for g in sized_cell(name).groups}
        for g in committed:
            for base in ("committed", "floor"):
                w = dict(committed) if base == "committed" else dict(floors)
                w[g] = GROWTH_STEPS
                out.setdefault(_tag(name, w), (name, g, w))
    return list(out.values())


GROWTH = _growth_cases()


@pytest.fixture(scope="module")
def growth():
    """Draw, DRC, LVS of every growth size; plain results back."""
    res = signoff_many({_tag(n, w): load_cell(n).with_widths(w) for n, _, w in GROWTH}, _fresh("growth"), T)
    return {k: {"drc": (r["drc"].passed, r["drc"].why), "lvs": (r["lvs"].passed, r["lvs"].why),
                "sites": r["layout"].sites, "fingers": dict(r["layout"].fingers),
                "widths": {g: round(v * 100) for g, v in r["layout"].widths.items()}} for k, r in res.items()}


def test_a_panel_splits_its_report_by_drawing():
    """Two drawings in one KLayout run: inv_1 clean, and a copy with a 0.2 um lvtn square added in its
    p row (below lvtn's width and area); the square's errors are the copy's alone, in both decks, and
    the clean one has none."""
    from asyield.drc import klayout_panel
    cell = load_cell("inv_1")
    d = _fresh("panel_split")
    lay = draw(cell, T, d / "cell" / "inv_1.gds")
    from asyield import arrays
    from asyield.layout.signoff import between_taps
    ok = arrays.build(between_taps(lay), lay.gds, lay.top, d / "ok" / "lone.gds")
    lib = gdstk.read_gds(str(lay.gds))
    top = {c.name: c for c in lib.cells}[lay.top]
    ly, dt = T.layer("lvtn.drawing")
    top.add(gdstk.rectangle((0.60, 2.20), (0.80, 2.40), layer=ly, datatype=dt))
    (d / "bad").mkdir()
    lib.write_gds(str(d / "bad" / "inv_1.gds"))
    bad = arrays.build(between_taps(lay), d / "bad" / "inv_1.gds", lay.top, d / "bad" / "lone.gds")
    r = klayout_panel({"ok": ok, "bad": bad}, d / "panel")
    for tool in ("klayout", "own"):
        assert r["ok"][tool].passed, r["ok"][tool].why
        assert not r["bad"][tool].passed and "lvtn" in r["bad"][tool].why, r["bad"][tool].why


def test_growth_covers_every_group_of_every_cell():
    assert {(n, g) for n, g, _ in GROWTH} == {(n, g.name) for n in cell_names() for g in load_cell(n).groups}


@pytest.mark.parametrize("name,group,widths", GROWTH, ids=[_tag(n, w) for n, _, w in GROWTH])
def test_every_group_grows_to_six_times_its_floor(growth, name, group, widths):
    """Drawn at 2.52 um (fingers as the generator chooses them), clean in Magic full DRC, the kit
    KLayout deck and our own rules between kit taps, and LVS-clean against the drawn netlist."""
    r = growth[_tag(name, widths)]
    assert r["widths"][group] == GROWTH_STEPS and r["fingers"][group] > 1
    assert r["drc"][0], r["drc"][1]
    assert r["lvs"][0], r["lvs"][1]


def test_shared_net_fingers_match_the_topology_cdl():
    """nor2_1 with its p stack in two fingers sharing their internal net: the extraction has four
    pfets of 0.67, the topology's CDL two of 1.34; netgen merges the parallel fingers and matches."""
    cell = load_cell("nor2_1").with_widths({"n": 84, "p": 134})
    d = _fresh("merge")
    lay = draw(cell, T, d / "cell.gds")
    assert lay.arrangement.expansion["p"] == "shared"
    net = extract(lay.gds, lay.top, d / "extract", parasitics=False, ports=cell.pins)
    sch = write_atomic(d / "lvs" / f"{lay.top}.sch.spice", cdl(cell, T))
    r = lvs(net.spice, sch, lay.top, d / "lvs")
    assert r.passed, r.why


def test_a_deleted_finger_fails_lvs_on_width():
    """inv_1 with n and p in two fingers each: the last n finger's diffusion (its gate) removed from
    a copy; against the topology's CDL (W totals) netgen reports the width property."""
    cell = load_cell("inv_1").with_widths({"n": 84, "p": 84})
    d = _fresh("deleted_finger")
    lay = draw(cell, T, d / "cell.gds")
    lib = gdstk.read_gds(str(lay.gds))
    top = {c.name: c for c in lib.cells}[lay.top]
    diff = T.layer("diff.drawing")
    n_rects = [p for p in top.polygons if (p.layer, p.datatype) == diff and p.bounding_box()[1][1] < 1.3]
    assert len(n_rects) == 2
    top.remove(max(n_rects, key=lambda p: p.bounding_box()[0][0]))
    gds = d / "damaged" / "cell.gds"
    gds.parent.mkdir(parents=True)
    lib.write_gds(str(gds))
    net = extract(gds, lay.top, d / "damaged" / "extract", parasitics=False, ports=cell.pins)
    sch = write_atomic(d / "lvs" / f"{lay.top}.sch.spice", cdl(cell, T))
    r = lvs(net.spice, sch, lay.top, d / "lvs")
    assert not r.passed and PROPERTY_ERRORS in r.why, r.why
    # the undamaged drawing passes the same comparison
    ok = extract(lay.gds, lay.top, d / "extract", parasitics=False, ports=cell.pins)
    r2 = lvs(ok.spice, sch, lay.top, d / "lvs-ok")
    assert r2.passed, r2.why
