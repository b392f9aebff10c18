"""Originality (issue #2 k): a KLayout XOR of diff, poly, li1 and met1 against every sky130_fd_sc_hd
cell finds our cell equal to none, and finds a copied kit cell however it is renamed, mirrored or
moved. The copies are built in build/ from the kit GDS and never committed."""
from __future__ import annotations

import gdstk
import pytest

from asyield import layout, xor
from asyield.paths import hd, run_dir
from asyield.tech import load_tech
from asyield.topology import cell_names

CELL = "inv_1"
KIT_INV = "sky130_fd_sc_hd__inv_1"


def _kit_cells() -> dict[str, gdstk.Cell]:
    return {c.name: c for c in gdstk.read_gds(str(hd("gds", "sky130_fd_sc_hd.gds"))).cells}


def _xor(cell: str):
    lay = layout.build(cell)
    return xor.result(xor.compare(lay.gds, lay.top, run_dir(cell, "xor", "ours")))


@pytest.mark.parametrize("cell", cell_names())
def test_cell_equals_no_kit_cell(signoff, cell):
    signoff.register("xor", _xor)
    r = signoff.get("xor", cell)
    print(r)
    assert r.passed, r.why
    assert sorted(r.data["cells"]) == sorted(_kit_cells())      # every kit cell was compared


def test_some_bounding_boxes_agreed_so_xors_ran(signoff):
    """At least one of our cells has the outline of some kit cell, so the XOR itself was exercised."""
    signoff.register("xor", _xor)
    assert sum(signoff.get("xor", c).data["xor_runs"] for c in cell_names()) > 0


def _copy(name: str, tag: str, mirror: str = "", shift: tuple[float, float] = (0.0, 0.0),
          nudge_li1: float = 0.0) -> tuple:
    """The kit cell `name` renamed, flattened, mirrored ('MX', 'MY') and moved; optionally one li1
    shape moved right by `nudge_li1` um."""
    src = _kit_cells()[name]
    top = gdstk.Cell(f"copy_{tag}")
    ref = {"": gdstk.Reference(src, shift),
           "MX": gdstk.Reference(src, shift, x_reflection=True),
           "MY": gdstk.Reference(src, shift, rotation=3.141592653589793, x_reflection=True)}[mirror]
    top.add(ref)
    top.flatten()
    if nudge_li1:
        li = load_tech().layer("li1.drawing")
        p = max((p for p in top.polygons if (p.layer, p.datatype) == li), key=lambda p: p.area())
        p.translate(nudge_li1, 0)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top)
    d = run_dir(CELL, "xor", tag)
    lib.write_gds(str(d / "copy.gds"))
    return d / "copy.gds", top.name, d


@pytest.mark.parametrize("tag,mirror,shift,variant", [
    ("renamed", "", (0.0, 0.0), "same origin"),
    ("moved", "", (1.23, -4.56), "bbox origin R0"),
    ("mirrored_y", "MY", (0.0, 0.0), "bbox origin MY"),
    ("mirrored_x", "MX", (0.0, 0.0), "bbox origin MX"),
])
def test_copied_kit_cell_is_caught(tag, mirror, shift, variant):
    gds, top, d = _copy(KIT_INV, tag, mirror, shift)
    r = xor.result(xor.compare(gds, top, d / "run"))
    print(r)
    assert not r.passed
    assert [KIT_INV, variant] in r.data["equal"], r.why


def test_a_copy_off_by_one_grid_step_is_not_equal():
    """Equality is exact: one li1 shape moved by 5 nm is no longer equal (the XOR is not a tolerance test)."""
    gds, top, d = _copy(KIT_INV, "nudged", nudge_li1=load_tech().grid)
    r = xor.result(xor.compare(gds, top, d / "run"))
    assert r.passed and r.data["closest"][0] == KIT_INV and r.data["closest"][2] > 0, r.why
