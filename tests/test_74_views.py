"""Views built from committed sources: the CDL equals the regenerated one and passes LVS against
the layout; every cell's views name it the same way."""
from __future__ import annotations

from asyield.cdl import library_cdl
from asyield.extract import extracted
from asyield.lvs import lvs
from asyield.paths import REPO, run_dir
from asyield.spec import load_spec
from asyield.topology import cell_names

VIEWS = REPO / "views"


def test_committed_cdl_equals_regenerated():
    spec = load_spec()
    assert (VIEWS / f"{spec.library}.cdl").read_text() == library_cdl(cell_names())


def test_committed_cdl_matches_the_layout():
    spec = load_spec()
    d = run_dir("inv_1", "views_cdl")
    sch = d / "lib.sch.spice"
    sch.write_text((VIEWS / f"{spec.library}.cdl").read_text())
    r = lvs(extracted("inv_1", parasitics=False), sch, spec.cell_name("inv_1"), d)
    assert r.passed, r.why


def test_a_wrong_cdl_fails_lvs():
    spec = load_spec()
    d = run_dir("inv_1", "views_cdl_bad")
    sch = d / "lib.sch.spice"
    sch.write_text((VIEWS / f"{spec.library}.cdl").read_text().replace("XMN Y A VGND", "XMN A Y VGND"))
    assert not lvs(extracted("inv_1", parasitics=False), sch, spec.cell_name("inv_1"), d).passed
