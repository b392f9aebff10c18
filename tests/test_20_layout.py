"""Layout: the generator draws on the hd template from the rule table, on the grid, with pins on
the kit's li1 tracks, and refuses (naming the rule) a size it cannot draw legally."""
from __future__ import annotations

import gdstk
import pytest

from asyield.layout import LayoutError, draw, rules_checked, rules_used
from asyield.tech import load_tech
from asyield.topology import load_cell


def _draw(tmp_path, **widths):
    cell = load_cell("inv_1").with_widths(widths) if widths else load_cell("inv_1")
    return draw(cell, load_tech(), tmp_path / "inv.gds")


def _shapes(gds, layer):
    lib = gdstk.read_gds(str(gds))
    (top,) = lib.top_level()
    return [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == layer], top


def test_template_footprint_and_markers(tmp_path):
    r = _draw(tmp_path)
    t = load_tech().template
    assert r.height == t["height"] and r.width == pytest.approx(3 * t["site_width"])
    for lay in ("areaid.standardc", "prBoundary.boundary"):
        (bb,), _ = _shapes(r.gds, load_tech().layer(lay))
        assert bb[0] == pytest.approx((0, 0)) and bb[1] == pytest.approx((r.width, r.height))
    rails, _ = _shapes(r.gds, load_tech().layer("met1.drawing"))
    assert sorted(round(b[0][1], 3) for b in rails) == [-0.24, 2.48]


def test_everything_on_the_5nm_grid(tmp_path):
    r = _draw(tmp_path, n=47, p=53)
    lib = gdstk.read_gds(str(r.gds))
    for p in lib.top_level()[0].polygons:
        for x, y in p.points:
            assert abs(round(x / 0.005) * 0.005 - x) < 1e-9 and abs(round(y / 0.005) * 0.005 - y) < 1e-9


def test_pins_on_kit_tracks(tmp_path):
    r = _draw(tmp_path)
    t = load_tech().template
    pins, top = _shapes(r.gds, load_tech().layer("li1.pin"))
    labels = {l.text: l.origin for l in top.labels if (l.layer, l.texttype) == load_tech().layer("li1.label")}
    assert set(labels) == {"A", "Y"}
    for name, (x, y) in labels.items():
        kx = (x - t["track_x0"]) / t["track_x_pitch"]
        ky = (y - t["track_y0"]) / t["track_y_pitch"]
        assert abs(kx - round(kx)) < 1e-6 and abs(ky - round(ky)) < 1e-6, name
        assert any(b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1] for b in pins), name


def test_widths_are_drawn(tmp_path):
    r = _draw(tmp_path, n=49, p=61)
    diffs, _ = _shapes(r.gds, load_tech().layer("diff.drawing"))
    heights = sorted(round(b[1][1] - b[0][1], 3) for b in diffs)
    assert heights == [0.49, 0.61]


@pytest.mark.parametrize("widths,rule", [({"p": 68}, "hvtp.4"), ({"n": 52}, "licon.14")])
def test_refuses_what_it_cannot_draw(tmp_path, widths, rule):
    """Just past the largest drawable width the generator names the rule; at it, it draws."""
    with pytest.raises(LayoutError, match=rule.replace(".", r"\.")):
        _draw(tmp_path, **widths)
    assert not (tmp_path / "inv.gds").exists()           # nothing half-written
    ok = {k: v - 1 for k, v in widths.items()}
    assert _draw(tmp_path, **ok).gds.exists()


def test_binding_and_checked_rules_partition_the_table():
    cell = load_cell("inv_1")
    used, checked = rules_used(cell), rules_checked(cell)
    assert not used & checked
    assert {"licon.11", "licon.5a", "poly.8", "lvtn.4b", "lvtn.9", "licon.15"} <= used
    assert used | checked <= set(load_tech().rules)


def test_edge_rules_halve_onto_the_grid():
    """Spacing rules split between two abutting cells halve exactly onto the grid at the kit value,
    so rounding the half down (layout.half_down) never draws short at the kit value."""
    t = load_tech()
    for rid in ("poly.2", "lvtn.2", "difftap.3", "li.3"):
        half = t.rule(rid) / 2
        assert abs(round(half / t.grid) * t.grid - half) < 1e-9, rid


def test_lvtn_clear_of_vgnd_edge_and_neighbour_hvtp(tmp_path):
    """lvtn stays lvtn.2/2 above VGND (mirrored rows) and lvtn.9 from a neighbour's hvtp corner."""
    import math
    t = load_tech()
    for n in (42, 51):
        r = _draw(tmp_path, n=n)
        (bb,), _ = _shapes(r.gds, t.layer("lvtn.drawing"))
        (x0, y0), (x1, y1) = bb
        assert y0 >= t.rule("lvtn.2") / 2 - 1e-9
        below = t.template["neighbour_hvtp_y0"] - y1
        d = math.hypot(x0, below) if below > 0 else x0
        assert d >= t.rule("lvtn.9") - 1e-9 and r.width - x1 == pytest.approx(x0)


@pytest.mark.parametrize("rid", sorted(rules_checked(load_cell("inv_1"))))
def test_each_checked_rule_can_stop_the_generator(tmp_path, rid):
    """Rules the drawing has slack against are verified, not assumed: made stricter than the
    drawing allows, each one makes the generator refuse, naming it."""
    t = load_tech()
    r = t.rules[rid]
    strict = t.with_rule(rid, r.value * 100 if r.kind == "area" else r.value + 2.0)
    with pytest.raises(LayoutError, match=rid.replace(".", r"\.")):
        draw(load_cell("inv_1"), strict, tmp_path / "inv.gds")
