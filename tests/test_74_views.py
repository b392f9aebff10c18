"""Views built from committed sources: the CDL equals the regenerated one and passes LVS against
the layout; every cell's views name it the same way."""
from __future__ import annotations

import pytest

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


def _cdl_lvs(cell: str):
    spec = load_spec()
    d = run_dir(cell, "views_cdl")
    sch = d / "lib.sch.spice"
    sch.write_text((VIEWS / f"{spec.library}.cdl").read_text())
    return lvs(extracted(cell, parasitics=False), sch, spec.cell_name(cell), d)


@pytest.mark.parametrize("cell", cell_names())
def test_cell_committed_cdl_matches_the_layout(signoff, cell):
    signoff.register("cdl view lvs", _cdl_lvs)
    r = signoff.get("cdl view lvs", cell)
    assert r.passed, r.why


def test_a_wrong_cdl_fails_lvs():
    """inv_1's first device card with its drain and gate swapped in a copy of the CDL view."""
    spec = load_spec()
    d = run_dir("inv_1", "views_cdl_bad")
    sch = d / "lib.sch.spice"
    text = (VIEWS / f"{spec.library}.cdl").read_text()
    body = text[text.index(f".SUBCKT {spec.cell_name('inv_1')} "):]
    card = next(l for l in body.splitlines() if l.startswith("X"))
    t = card.split()
    bad = " ".join([t[0], t[2], t[1]] + t[3:])
    sch.write_text(text.replace(card, bad, 1))
    assert not lvs(extracted("inv_1", parasitics=False), sch, spec.cell_name("inv_1"), d).passed
