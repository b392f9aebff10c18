"""Layout: the static_cmos generator draws every cell on the hd template from the rule table, on the
grid, with pins on the kit's li1 tracks, with k equal fingers where a group is wider than one finger,
and refuses (naming the rule or the reason) a size it cannot draw legally. No tools here
(tests/test_21_generator_signoff.py runs DRC and LVS)."""
from __future__ import annotations

import math
import re
from collections import defaultdict

import gdstk
import pytest

from asyield.layout import LayoutError, draw, plan_cdl, plan_cell, rules_checked, rules_used
from asyield.layout.rules import half_down
from asyield.tech import load_tech
from asyield.topology import cell_names, load_cell

T = load_tech()
CELLS = ["inv_1", "nand2_1", "nor2_1", "nand3_1", "nor3_1", "aoi21_1"]
# Sites at floor widths (the kit: inv_1 3, nand2_1 3, nor2_1 3, nand3_1 4, nor3_1 4, a21oi_1 4).
FLOOR_SITES = {"inv_1": 3, "nand2_1": 4, "nor2_1": 4, "nand3_1": 5, "nor3_1": 5, "aoi21_1": 5}
# Multi-finger sizes (group -> width steps of 0.01 um) the generator must draw.
SIZES = [("inv_1", {"n": 84, "p": 84}), ("inv_1", {"n": 102, "p": 102}), ("inv_1", {"n": 252, "p": 252}),
         ("nand2_1", {"n": 84, "p": 84}), ("nand2_1", {"n": 252, "p": 252}),
         ("nand3_1", {"n": 94, "p": 94}), ("nand3_1", {"n": 141, "p": 141}),
         ("nor2_1", {"n": 84, "p": 84}), ("nor2_1", {"n": 84, "p": 134}), ("nor2_1", {"n": 252, "p": 252}),
         ("nor3_1", {"n": 84, "p": 134}), ("aoi21_1", {"n_a": 84, "p_a": 84}),
         ("aoi21_1", {"n_b": 84, "p_b": 134})]
# Partial columns: an input's nfet and pfet with different finger counts (the n/p ratio free).
PARTIAL = [("inv_1", {"n": 84, "p": 42}), ("inv_1", {"n": 42, "p": 84}),
           ("nand2_1", {"n": 84}), ("nand2_1", {"n": 102}), ("nor2_1", {"p": 100}),
           ("nand3_1", {"n": 94}), ("nand3_1", {"n": 102}), ("nor3_1", {"p": 134}), ("nor3_1", {"p": 201}),
           ("aoi21_1", {"n_a": 84}), ("aoi21_1", {"n_a": 102, "p_b": 84}),
           # 3 stack fingers per input against one pfet: a top-bar column rises where the p row is absent
           ("nand3_1", {"n": 141}), ("nand3_1", {"n": 153, "p": 50}), ("aoi21_1", {"n_a": 141})]


def _cell(name, widths=None):
    """The cell at its floors, the given groups at the given widths."""
    return load_cell(name).at_floors().with_widths(widths or {})


def _draw(tmp_path, name="inv_1", **widths):
    return draw(_cell(name, widths), T, tmp_path / f"{name}.gds")


def _shapes(gds, layer):
    lib = gdstk.read_gds(str(gds))
    (top,) = lib.top_level()
    return [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == layer], top


def test_six_cells_use_the_one_template():
    assert sorted(cell_names()) == sorted(CELLS)
    assert {load_cell(c).template for c in CELLS} == {"static_cmos"}


def test_template_footprint_and_markers(tmp_path):
    r = _draw(tmp_path)
    t = T.template
    assert r.height == t["height"] and r.width == pytest.approx(3 * t["site_width"]) and r.sites == 3
    for lay in ("areaid.standardc", "prBoundary.boundary"):
        (bb,), _ = _shapes(r.gds, T.layer(lay))
        assert bb[0] == pytest.approx((0, 0)) and bb[1] == pytest.approx((r.width, r.height))
    rails, _ = _shapes(r.gds, T.layer("met1.drawing"))
    assert sorted(round(b[0][1], 3) for b in rails) == [-0.24, 2.48]


@pytest.mark.parametrize("name", CELLS)
def test_sites_at_floor(tmp_path, name):
    r = _draw(tmp_path, name, **{g.name: g.floor_steps for g in load_cell(name).groups})
    assert r.sites == FLOOR_SITES[name] and r.width == pytest.approx(r.sites * T.template["site_width"])
    assert set(r.fingers.values()) == {1}


@pytest.mark.parametrize("name,widths", [(c, {}) for c in CELLS] + SIZES[:6])
def test_everything_on_the_5nm_grid_and_markers(tmp_path, name, widths):
    r = _draw(tmp_path, name, **widths)
    lib = gdstk.read_gds(str(r.gds))
    top = lib.top_level()[0]
    for p in top.polygons:
        for x, y in p.points:
            assert abs(round(x / 0.005) * 0.005 - x) < 1e-9 and abs(round(y / 0.005) * 0.005 - y) < 1e-9
    layers = {(p.layer, p.datatype) for p in top.polygons}
    for lay in ("areaid.standardc", "prBoundary.boundary", "nwell.drawing", "nsdm.drawing", "psdm.drawing",
                "npc.drawing", "lvtn.drawing", "hvtp.drawing"):
        assert T.layer(lay) in layers, lay


@pytest.mark.parametrize("name,widths", [(c, {}) for c in CELLS] + SIZES + PARTIAL)
def test_pins_on_kit_tracks(tmp_path, name, widths):
    cell = _cell(name, widths)
    r = draw(cell, T, tmp_path / "c.gds")
    t = T.template
    pins, top = _shapes(r.gds, T.layer("li1.pin"))
    labels = {l.text: l.origin for l in top.labels if (l.layer, l.texttype) == T.layer("li1.label")}
    assert set(labels) == set(cell.inputs + cell.outputs)
    for net, (x, y) in labels.items():
        kx = (x - t["track_x0"]) / t["track_x_pitch"]
        ky = (y - t["track_y0"]) / t["track_y_pitch"]
        assert abs(kx - round(kx)) < 1e-6 and abs(ky - round(ky)) < 1e-6, net
        assert 0 < x < r.width, net
        assert any(b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1] for b in pins), net


@pytest.mark.parametrize("name,widths", SIZES + PARTIAL)
def test_fingers_are_equal_and_sum_to_the_group_width(tmp_path, name, widths):
    """The drawn netlist: every finger >= the bin floor and on the 0.01 um grid, k equal fingers per
    group summing to the group's width (each group its own k); an input occupies max(F_n, F_p)
    columns; the drawn gates are exactly the plan's fingers."""
    cell = _cell(name, widths)
    r = draw(cell, T, tmp_path / "c.gds")
    pl = r.arrangement
    assert any(k > 1 for k in r.fingers.values())
    per = defaultdict(list)
    for f in r.plan:
        dev = T.devices["nfet" if f.row == "n" else "pfet"]
        assert f.w_steps * T.width_step >= dev.floor - 1e-9
        per[(f.group, f.g)].append(f.w_steps)
    for g in cell.groups:
        for x in g.inputs:
            ws = per[(g.name, x)]
            assert len(ws) == r.fingers[g.name] and len(set(ws)) == 1
            assert sum(ws) == g.width_steps
    for x in cell.inputs:
        assert pl.inputs_f[x] == max(r.fingers[g.name] for g in cell.groups if x in g.inputs)
        assert sum(1 for c in pl.columns if c == x) == pl.inputs_f[x]
    # every column carries at least one gate, of its own input; the plan's gate map is the fingers'
    cols = defaultdict(set)
    for f in r.plan:
        cols[f.column].add((f.row, f.g))
    assert sorted(cols) == list(range(pl.n_columns))
    assert all({x for _, x in v} == {pl.columns[c]} for c, v in cols.items())
    assert {(c, row) for c, v in cols.items() for row, _ in v} == \
        {(c, row) for row in ("n", "p") for c, gt in enumerate(pl.gates[row]) if gt}
    # the drawn gate widths: poly x diffusion per column
    diffs, top = _shapes(r.gds, T.layer("diff.drawing"))
    polys, _ = _shapes(r.gds, T.layer("poly.drawing"))
    gates = []
    for p in polys:
        for dd in diffs:
            x0, x1 = max(p[0][0], dd[0][0]), min(p[1][0], dd[1][0])
            y0, y1 = max(p[0][1], dd[0][1]), min(p[1][1], dd[1][1])
            if x1 - x0 > 1e-6 and y1 - y0 > 1e-6:
                gates.append(round(y1 - y0, 3))
    assert sorted(gates) == sorted(round(f.w_steps * T.width_step, 3) for f in r.plan)


@pytest.mark.parametrize("name,widths", PARTIAL)
def test_partial_columns_free_the_np_ratio(tmp_path, name, widths):
    """Partial columns: a column with a gate in one row only; there the other row passes over it
    (the same net on both sides: one diffusion region) or has ended (None beyond its last gate), the
    column's poly stops in the poly-contact band (poly.4 from the other row's diffusion), and the
    n and p finger counts of an input differ."""
    cell = _cell(name, widths)
    r = draw(cell, T, tmp_path / "c.gds")
    pl = r.arrangement
    one_row = [c for c in range(pl.n_columns) if pl.gates["n"][c] != pl.gates["p"][c]]
    assert one_row
    assert all(pl.gates["n"][c] or pl.gates["p"][c] for c in range(pl.n_columns))
    for c in one_row:
        other = "p" if pl.gates["n"][c] else "n"
        left, right = pl.slots[other][c], pl.slots[other][c + 1]
        assert right is None or left == right, (c, other, left, right)
    fr = {row: {x: r.fingers[g.name] for g in cell.groups for x in g.inputs
                if ("n" if g.network == "pulldown" else "p") == row} for row in ("n", "p")}
    assert any(fr["n"][x] != fr["p"][x] for x in cell.inputs)
    # the drawn poly: a one-row column's poly does not reach the other row's diffusion
    polys, _ = _shapes(r.gds, T.layer("poly.drawing"))
    diffs, _ = _shapes(r.gds, T.layer("diff.drawing"))
    x_of = lambda c: T.template["track_x0"] + T.template["track_x_pitch"] * pl.col_track[c]
    for c in one_row:
        other = "p" if pl.gates["n"][c] else "n"
        col = [p for p in polys if abs((p[0][0] + p[1][0]) / 2 - x_of(c)) < 1e-6 and p[1][0] - p[0][0] < 0.2]
        assert col
        row_diffs = [d for d in diffs if (d[0][1] > 1.3) == (other == "p")]
        for p in col:
            for d in row_diffs:
                ox = min(p[1][0], d[1][0]) - max(p[0][0], d[0][0])
                gap = max(d[0][1] - p[1][1], p[0][1] - d[1][1])
                assert ox <= 1e-6 or gap >= T.rule("poly.4") - 1e-9, (c, p, d)


@pytest.mark.parametrize("name,widths", [("nand3_1", {"n": 126, "p": 42}), ("nand3_1", {"n": 141, "p": 42}),
                                         ("nand3_1", {"n": 153, "p": 50}), ("aoi21_1", {"n_a": 141, "p_a": 42})])
def test_three_stack_fingers_with_pfets_at_one(tmp_path, name, widths):
    """A stack in 3 fingers per input with its pfets at one finger (nand3_1 n 1.26-1.53, p 0.42/0.50;
    aoi21_1 n_a 1.41): stack copies alternately mirrored (Y at a shared boundary and a row end,
    inner nodes uncontacted), the pfets in adjacent columns at one end with the p row absent beyond,
    every split input joined (one on the top poly bar, whose columns include one without a p gate:
    its poly rises through the empty p-row region, poly.4 from the p row's diffusion)."""
    cell = _cell(name, widths)
    r = draw(cell, T, tmp_path / "c.gds")
    pl = r.arrangement
    assert pl.expansion["n"] == "copies x3"
    n_in_stack = [x for g in cell.groups if g.network == "pulldown" and len(g.inputs) > 1 for x in g.inputs]
    assert all(pl.inputs_f[x] == 3 for x in n_in_stack)
    if name == "nand3_1":
        assert pl.n_columns == 9 and pl.sites == 11        # the fewest for 9 columns (the Y strap on track 10)
        # the p row: three gates in adjacent columns at one end, absent beyond
        pg = [c for c in range(9) if pl.gates["p"][c]]
        assert pg == [0, 1, 2] and all(s is None for s in pl.slots["p"][4:])
        # Y at the copies' shared boundary and the row end; VGND at the other boundaries
        assert [i for i, s in enumerate(pl.slots["n"]) if s == "Y"] == [3, 9]
        assert [i for i, s in enumerate(pl.slots["n"]) if s == "VGND"] == [0, 6]
    runs = [x for c, x in enumerate(pl.columns) if c == 0 or pl.columns[c - 1] != x]
    split = {x for x in cell.inputs if runs.count(x) > 1}
    assert split == set(n_in_stack)
    assert {j.input for j in pl.joins} == split and len({j.kind for j in pl.joins}) == len(pl.joins)
    (bar,) = [j for j in pl.joins if j.kind == "top_poly"]
    up_cols = [c for c in bar.columns if not pl.gates["p"][c]]
    assert up_cols and all(pl.slots["p"][c] is None and pl.slots["p"][c + 1] is None for c in up_cols)
    # the drawn poly of a rising column reaches the bar above the p row and keeps poly.4 from p diffusion
    polys, _ = _shapes(r.gds, T.layer("poly.drawing"))
    diffs, _ = _shapes(r.gds, T.layer("diff.drawing"))
    p_diffs = [d for d in diffs if d[0][1] > 1.3]
    x_of = lambda c: T.template["track_x0"] + T.template["track_x_pitch"] * pl.col_track[c]
    for c in up_cols:
        col = [p for p in polys if abs((p[0][0] + p[1][0]) / 2 - x_of(c)) < 1e-6 and p[1][0] - p[0][0] < 0.2]
        assert max(p[1][1] for p in col) > max(d[1][1] for d in p_diffs)
        for p in col:
            for d in p_diffs:
                assert max(d[0][0] - p[1][0], p[0][0] - d[1][0]) >= T.rule("poly.4") - 1e-9


def test_plan_cdl_has_one_device_per_finger():
    cell = _cell("nor2_1", {"n": 84, "p": 134})
    pl = plan_cell(cell, T)
    text = plan_cdl(cell, pl, T)
    cards = [l for l in text.splitlines() if l.startswith("X")]
    assert len(cards) == len(pl.transistors) == 8
    assert sum(1 for l in cards if "w=0.67" in l) == 4 and sum(1 for l in cards if "w=0.42" in l) == 4


def test_search_is_deterministic():
    cell = _cell("aoi21_1", {"n_a": 84, "p_a": 84})
    assert plan_cell(cell, T) == plan_cell(cell, T)


# Refusals: one case just past each limit, and the size at the limit draws.
REFUSALS = [
    # (cell, widths past the limit, what the message names, widths at the limit)
    ("inv_1", {"n": 52, "p": 52}, r"licon\.14", {"n": 51, "p": 52}),          # one n finger too tall, two too narrow
    ("inv_1", {"n": 42, "p": 68}, r"hvtp\.4", {"n": 42, "p": 67}),            # one p finger too tall
    ("inv_1", {"n": 85, "p": 85}, r"equal fingers on the", {"n": 84, "p": 84}),  # 2 x 0.425 is off the grid
    ("nor2_1", {"n": 42, "p": 137}, r"equal fingers on the", {"n": 42, "p": 138}),  # p: 1.37 um has no k x 0.01 split
    ("inv_1", {"n": 42, "p": 537}, r"exceeds 8 fingers", {"n": 42, "p": 536}),    # p: 8 x 0.67 at most
    # the nand3 stack grows to the generator's finger limit with its pfets at one finger (8 stack
    # copies: Y rises through the band where the p row is absent)
    ("nand3_1", {"n": 409, "p": 42}, r"exceeds 8 fingers", {"n": 408, "p": 42}),
    # 8 p fingers wider than 0.64 um leave no room for the poly bar above the p row: nand2_1 at its
    # committed n (2 fingers) routes 8 x 0.64 um, not 8 x 0.65
    ("nand2_1", {"n": 84, "p": 520}, r"no routable arrangement of 16 columns", {"n": 84, "p": 512}),
    # the nor3 p stack: 7 fingers of 0.67 um route, 8 fingers do not (the narrowest 8-finger width
    # above 4.69 um is 8 x 0.59)
    ("nor3_1", {"n": 42, "p": 472}, r"no routable arrangement of 24 columns", {"n": 42, "p": 469}),
    ("inv_1", {"n": 41, "p": 42}, r"below the nfet bin floor", {"n": 42, "p": 42}),
    ("inv_1", {"n": 409, "p": 409}, r"exceeds 8 fingers", {"n": 408, "p": 408}),
    ("nand3_1", {"n": 141, "p": 520}, r"no routable arrangement of 24 columns", {"n": 141, "p": 512}),
]


def _key(name: str, widths: dict) -> tuple:
    return name, tuple(sorted(_cell(name, widths).widths().items()))


def _attempt(job: tuple[str, dict, str]) -> dict:
    """In a worker process (the planner is pure Python): draw one size into its own clean folder;
    what it gave, or the LayoutError's message, and whether a GDS file was left there."""
    import shutil
    from pathlib import Path
    name, widths, folder = job
    d = Path(folder)
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    try:
        lay = draw(_cell(name, widths), T, d / f"{name}.gds")
        return {"error": None, "gds": lay.gds.exists(), "sites": lay.sites, "fingers": dict(lay.fingers)}
    except LayoutError as e:
        return {"error": str(e), "gds": any(d.iterdir()), "sites": None, "fingers": None}


@pytest.fixture(scope="module")
def attempts(tmp_path_factory) -> dict[tuple, dict]:
    """Every refused size, the size at each refusal's limit and every largest-width case, each
    distinct size once, in a process pool (the widest searches first)."""
    from concurrent.futures import ProcessPoolExecutor
    from asyield.paths import workers
    sizes = [(c, b) for c, b, _, _ in REFUSALS] + [(c, ok) for c, _, _, ok in REFUSALS]
    sizes += [(name, widths) for name, _, widths in _largest_cases()]
    jobs = {}
    for name, widths in sizes:
        jobs.setdefault(_key(name, widths), (name, widths))
    order = sorted(jobs, key=lambda k: -sum(w for _, w in k[1]))
    root = tmp_path_factory.mktemp("attempts")
    with ProcessPoolExecutor(max_workers=workers(len(order))) as ex:
        res = ex.map(_attempt, [(*jobs[k], str(root / f"{n}")) for n, k in enumerate(order)])
        return dict(zip(order, res))


@pytest.mark.parametrize("name,bad,match,ok", REFUSALS, ids=[f"{c}-{'-'.join(f'{k}{v}' for k, v in b.items())}" for c, b, _, _ in REFUSALS])
def test_refuses_what_it_cannot_draw(attempts, name, bad, match, ok):
    """Just past each limit the generator names the rule or the reason; at it, it draws."""
    r = attempts[_key(name, bad)]
    assert r["error"] is not None and re.search(match, r["error"]), r
    assert not r["gds"]                                     # nothing half-written
    assert attempts[_key(name, ok)]["error"] is None and attempts[_key(name, ok)]["gds"]


def test_binding_and_checked_rules_partition_the_table():
    cell = load_cell("inv_1")
    used, checked = rules_used(cell), rules_checked(cell)
    assert not used & checked
    assert {"licon.5a", "poly.8", "lvtn.4b", "lvtn.9", "licon.15"} <= used
    assert "licon.11" in checked           # the column pitch is the track pitch, with slack to licon.11
    assert used | checked <= set(T.rules)
    # a cell routed on met1 binds the met1 enclosures and checks met1 width and spacing; the track
    # under VPWR (a p-row input join) sits at m1.2 from the rail
    nand2 = load_cell("nand2_1")
    assert {"m1.4", "m1.5", "ct.1"} <= rules_used(nand2)
    assert {"m1.1", "m1.2"} <= rules_checked(nand2)
    assert "m1.2" in rules_used(load_cell("aoi21_1").at_floors().with_widths({"p_b": 134}))


def test_edge_rules_halve_onto_the_grid():
    """Spacing rules split between two abutting cells halve exactly onto the grid at the kit value,
    so rounding the half down (layout.half_down) never draws short at the kit value."""
    for rid in ("poly.2", "lvtn.2", "difftap.3", "li.3", "m1.2"):
        half = T.rule(rid) / 2
        assert abs(round(half / T.grid) * T.grid - half) < 1e-9, rid
        assert half_down(round(T.rule(rid) * 1000), round(T.grid * 1000)) == round(half * 1000)


@pytest.mark.parametrize("n", [42, 51])
def test_lvtn_clear_of_vgnd_edge_and_neighbour_hvtp(tmp_path, n):
    """lvtn stays lvtn.2/2 above VGND (mirrored rows) and lvtn.9 from a neighbour's hvtp corner."""
    r = _draw(tmp_path, n=n)
    (bb,), _ = _shapes(r.gds, T.layer("lvtn.drawing"))
    (x0, y0), (x1, y1) = bb
    assert y0 >= T.rule("lvtn.2") / 2 - 1e-9
    below = T.template["neighbour_hvtp_y0"] - y1
    d = math.hypot(x0, below) if below > 0 else x0
    assert d >= T.rule("lvtn.9") - 1e-9 and r.width - x1 == pytest.approx(x0)


@pytest.mark.parametrize("rid", sorted(rules_checked(load_cell("inv_1"))))
def test_each_checked_rule_can_stop_the_generator(tmp_path, rid):
    """Rules the drawing has slack against are verified, not assumed: made stricter than the
    drawing allows, each one makes the generator refuse, naming it."""
    r = T.rules[rid]
    strict = T.with_rule(rid, r.value * 100 if r.kind == "area" else r.value + 2.0)
    with pytest.raises(LayoutError, match=rid.replace(".", r"\.")):
        draw(load_cell("inv_1"), strict, tmp_path / "inv.gds")


# The largest width (steps) each group draws at in the static_cmos template, with the other groups
# at their committed widths (reports/<cell>/sizing.toml) and at their floors (0.42 um): (committed,
# floor). 408 = 8 x 0.51 um (n) and 536 = 8 x 0.67 um (p) are the generator's finger limit; below
# it the limit is routing: 8 p fingers route only at <= 0.64 um (the poly bar above the p row), and
# nor3_1's p stack routes in at most 7 fingers. Stated in asyield/layout/__init__.py. Some wide
# splits below a limit do not route (measured: nand3_1 p at its committed n 3.35, 4.02, 4.69 um;
# aoi21_1 p_a at its committed widths the same; nor3_1 p 4.02 um); every group draws at 2.52 um and
# above (tests/test_21_generator_signoff.py signs each off at 2.52 um).
LARGEST = {
    "inv_1": {"n": (408, 408), "p": (536, 536)},
    "nand2_1": {"n": (408, 408), "p": (512, 536)},
    "nor2_1": {"n": (408, 408), "p": (536, 536)},
    "nand3_1": {"n": (408, 408), "p": (512, 536)},
    "nor3_1": {"n": (408, 408), "p": (469, 469)},
    "aoi21_1": {"n_a": (408, 408), "n_b": (408, 408), "p_a": (512, 536), "p_b": (536, 536)},
}


def _largest_cases():
    from asyield.size import sized_cell
    out = {}
    for name, groups in LARGEST.items():
        committed = {g.name: g.width_steps for g in sized_cell(name).groups}
        for g, (wc, wf) in groups.items():
            for w, base in ((wc, dict(committed)), (wf, {k: 42 for k in committed})):
                base[g] = w
                out.setdefault((name, tuple(sorted(base.items()))), (name, g, base))
    return list(out.values())


def test_largest_widths_are_stated_and_draw(attempts):
    """Every group's largest width is at least 6x its floor, is stated in the layout package's
    docstring, and draws (the other groups at committed widths and at floors)."""
    import asyield.layout as L
    doc = " ".join(L.__doc__.split())
    for name, groups in LARGEST.items():
        assert {g.name for g in load_cell(name).groups} == set(groups), name
        for g, ws in groups.items():
            assert min(ws) >= 252, (name, g)
            stated = f"{name} {g} {ws[0] / 100:.2f}/{ws[1] / 100:.2f}"
            assert stated in doc, stated
    for name, group, widths in _largest_cases():
        r = attempts[_key(name, widths)]
        assert r["error"] is None, (name, widths, r["error"])
        assert r["fingers"][group] == 8 or (name, group) == ("nor3_1", "p"), (name, widths, r["fingers"])
