"""netgen LVS of inv_1 against the CDL from its topology; damage on copies of the layout must fail.
netgen exits 0 whatever the result, so each failure here is our report parser's verdict."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from asyield.cdl import cdl
from asyield.extract import extract, extracted, parse_netlist
from asyield.layout import build
from asyield.lvs import MATCH, lvs, lvs_cell, same_devices, schematic
from asyield.paths import run_dir
from asyield.size import sized_cell
from asyield.spec import load_spec
from asyield.tech import load_tech
from asyield.topology import cell_names

CELL = "inv_1"


@pytest.fixture(scope="module")
def top() -> str:
    return load_spec().cell_name(CELL)


@pytest.fixture(scope="module")
def sch(top) -> Path:
    return schematic(CELL, run_dir(CELL, "lvs", "case-schematic"))


def _lvs_of(gds: Path, top: str, sch: Path):
    """Extract the damaged copy and compare it, in the folder that holds the copy."""
    d = gds.parent
    net = extract(gds, top, d / "extract", parasitics=False)
    return lvs(net.spice, sch, top, d / "netgen")


# --------------------------------------------------------------------------- layout edits (gdstk)

def _ld(name: str) -> tuple[int, int]:
    return load_tech().layer(name)


def _copy(case: str) -> tuple[gdstk.Library, gdstk.Cell, Path]:
    lay = build(CELL)
    lib = gdstk.read_gds(str(lay.gds))
    return lib, lib.top_level()[0], run_dir(CELL, "lvs", case) / f"{case}.gds"


def _polys(c: gdstk.Cell, name: str) -> list[gdstk.Polygon]:
    return [p for p in c.polygons if (p.layer, p.datatype) == _ld(name)]


def _overlaps(a: gdstk.Polygon, b: list[gdstk.Polygon]) -> bool:
    return any(p.area() > 1e-9 for p in gdstk.boolean(a, b, "and"))


def only_contacts(c: gdstk.Cell) -> list[tuple[str, gdstk.Polygon]]:
    """Each licon that is the only contact of its node: the only licon on a poly component, or the
    only licon on a source/drain region (diffusion minus gate poly)."""
    poly, diff = _polys(c, "poly.drawing"), _polys(c, "diff.drawing")
    licons = _polys(c, "licon1.drawing")
    nodes = [("poly", p) for p in gdstk.boolean(poly, diff, "not")] + \
            [("diff", p) for p in gdstk.boolean(diff, poly, "not")]
    out = []
    for kind, region in nodes:
        on = [l for l in licons if _overlaps(l, [region])]
        if len(on) == 1:
            out.append((kind, on[0]))
    return out


@pytest.mark.parametrize("cell", cell_names())
def test_cell_matches_uniquely(signoff, cell):
    signoff.register("lvs", lvs_cell)
    r = signoff.get("lvs", cell)
    assert r.passed, r.why
    n = len(parse_netlist(extracted(cell, parasitics=False), load_spec().cell_name(cell)).devices)
    assert r.why.startswith(MATCH) and f"reduces to the {n} devices" in r.why


def test_inv_1_has_two_devices():
    assert len(parse_netlist(extracted(CELL, parasitics=False), load_spec().cell_name(CELL)).devices) == 2


def test_schematic_comes_from_the_topology(sch, top):
    assert sch.read_text() == cdl(sized_cell(CELL))
    assert f".SUBCKT {top} A VGND VNB VPB VPWR Y" in sch.read_text()


def test_only_contact_of_a_node_removed_fails(sch, top):
    lib, c, _ = _copy("case-contact")
    contacts = only_contacts(c)
    kinds = sorted(k for k, _ in contacts)
    # inv_1 at its width has one licon on the gate and one on each of its four source/drain regions
    assert kinds.count("poly") == 1 and kinds.count("diff") == 4, kinds
    for i, (kind, licon) in enumerate(contacts):
        lib, c, gds = _copy(f"case-contact-{i}")
        target = next(p for p in _polys(c, "licon1.drawing") if p.bounding_box() == licon.bounding_box())
        c.remove(target)
        lib.write_gds(str(gds))
        r = _lvs_of(gds, top, sch)
        assert not r.passed, (kind, licon.bounding_box(), r.why)
        assert r.data["returncode"] == 0          # netgen itself does not fail
        assert MATCH not in r.why


def test_input_and_output_labels_swapped_fail(sch, top):
    lib, c, gds = _copy("case-swap")
    li_label = _ld("li1.label")
    labs = {l.text: l for l in c.labels if (l.layer, l.texttype) == li_label}
    a, y = labs["A"], labs["Y"]
    c.remove(a, y)
    c.add(gdstk.Label("Y", a.origin, layer=a.layer, texttype=a.texttype),
          gdstk.Label("A", y.origin, layer=y.layer, texttype=y.texttype))
    lib.write_gds(str(gds))
    r = _lvs_of(gds, top, sch)
    assert not r.passed, r.why
    assert r.data["returncode"] == 0


def test_output_cut_from_a_device_fails(sch, top):
    """Cut the Y li1 strap (drawing and pin shapes) between the nfet drain contact and the label."""
    lib, c, gds = _copy("case-cut")
    y = next(l for l in c.labels if l.text == "Y" and (l.layer, l.texttype) == _ld("li1.label"))
    strap = next(p for p in _polys(c, "li1.drawing") if gdstk.inside([y.origin], p)[0])
    (x0, y0), (x1, y1) = strap.bounding_box()
    # the li1 that joins the nfet drain to the strap (a stub on the Y track), below the label
    under = sorted(p.bounding_box() for p in _polys(c, "li1.drawing")
                   if p is not strap and _overlaps(p, [strap]) and p.bounding_box()[1][1] < y.origin[1])
    low_top = under[0][1][1]                                # top of the lowest drain's li1
    gap = load_tech().rule("li.3")
    cut = gdstk.rectangle((x0 - 0.01, low_top + 0.05), (x1 + 0.01, low_top + 0.05 + gap))
    assert cut.bounding_box()[1][1] < y.origin[1], "the cut must lie between the contact and the label"
    for name in ("li1.drawing", "li1.pin"):
        for p in _polys(c, name):
            if _overlaps(p, [cut]):
                c.remove(p)
                c.add(*gdstk.boolean(p, cut, "not", layer=p.layer, datatype=p.datatype))
    lib.write_gds(str(gds))
    r = _lvs_of(gds, top, sch)
    assert not r.passed, r.why


def _scaled_schematic(sch: Path, device: str, factor: float, d: Path) -> Path:
    text = sch.read_text()
    line = next(l for l in text.splitlines() if l.split()[0].startswith(device))
    w = float(re.search(r"\bw=([0-9.eE+-]+)", line).group(1))
    new = re.sub(r"\bw=[0-9.eE+-]+", f"w={w * factor:.6f}", line)
    out = d / sch.name
    out.write_text(text.replace(line, new))
    return out


@pytest.mark.parametrize("factor,passes", [
    (1.0, True),
    (1.0009, True),        # inside our 0.1 % width tolerance
    (1.0012, False),       # just past it, either side
    (0.9988, False),
    (1.005, False),        # 0.5 %: the kit's own 1 % tolerance would let this pass
    (None, False),         # one sizing step wider
])
def test_width_property_error_fails(sch, top, factor, passes):
    case = f"case-width-{factor}"
    cell, tech = sized_cell(CELL), load_tech()
    if factor is None:
        wn = cell.width_um("n", tech)
        factor = (wn + tech.width_step) / wn
    lay = extracted(CELL, parasitics=False)
    d = run_dir(CELL, "lvs", case)
    bad = _scaled_schematic(sch, "XMN_A", factor, d)
    r = lvs(lay, bad, top, d)
    assert r.passed is passes, r.why
    if not passes:
        assert "Property errors were found" in r.why and r.data["returncode"] == 0


def test_parasitic_reduction_sees_a_moved_terminal(top):
    lvs_sp, pex_sp = extracted(CELL, parasitics=False), extracted(CELL, parasitics=True)
    assert same_devices(lvs_sp, pex_sp, top).passed
    d = run_dir(CELL, "lvs", "case-reduce")
    text = pex_sp.read_text()
    nfet = next(l for l in text.splitlines() if "nfet_01v8_lvt" in l)
    gate = nfet.split()[2]                                  # A.t<k>
    moved = d / "moved.pex.spice"
    moved.write_text(text.replace(nfet, nfet.replace(f" {gate} ", " VGND.t0 ", 1)))
    r = same_devices(lvs_sp, moved, top)
    assert not r.passed and "differ" in r.why
    wider = d / "wider.pex.spice"
    wider.write_text(text.replace(nfet, re.sub(r"\bw=\S+", "w=0.43", nfet)))
    assert not same_devices(lvs_sp, wider, top).passed
