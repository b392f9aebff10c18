"""Damage the static CMOS cells must be caught by: aoi21_1 with A1 and B1 swapped in the layout's
labels fails LVS and the function check; nand3_1 with the inner node of its nfet stack cut fails
LVS and the function check. Each damaged copy is built from the cell's own layout in build/."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from asyield import function as fn
from asyield.extract import extract
from asyield.layout import build
from asyield.lvs import lvs, schematic
from asyield.paths import run_dir
from asyield.spec import load_spec
from asyield.tech import load_tech

SPEC, TECH = load_spec(), load_tech()


def _judged(cell: str, gds: Path, d: Path):
    """(LVS result, function result) of a damaged copy of `cell`'s layout."""
    top = SPEC.cell_name(cell)
    lay = extract(gds, top, d / "lvs", parasitics=False)
    r_lvs = lvs(lay.spice, schematic(cell, d / "sch"), top, d / "netgen")
    pex = extract(gds, top, d / "pex", parasitics=True)
    runs, problem = fn.function_runs(pex.spice, cell, tag=f"test/{d.name}")
    return r_lvs, fn.judge(runs, fn.SWING_FRACTION, problem)


def _copy(cell: str, case: str) -> tuple[gdstk.Library, gdstk.Cell, Path]:
    lay = build(cell)
    lib = gdstk.read_gds(str(lay.gds))
    d = run_dir(cell, "damage", case)
    return lib, {c.name: c for c in lib.cells}[lay.top], d


def _swap_labels(c: gdstk.Cell, a: str, b: str) -> int:
    n = 0
    for lab in list(c.labels):
        if lab.text in (a, b):
            c.remove(lab)
            c.add(gdstk.Label(b if lab.text == a else a, lab.origin, layer=lab.layer, texttype=lab.texttype))
            n += 1
    return n


def test_aoi21_with_a1_and_b1_labels_swapped_fails_lvs_and_function():
    lib, c, d = _copy("aoi21_1", "labels_A1_B1")
    assert _swap_labels(c, "A1", "B1") >= 2
    lib.write_gds(str(d / "swapped.gds"))
    r_lvs, r_fn = _judged("aoi21_1", d / "swapped.gds", d)
    print(f"\n{r_lvs}\n{r_fn}")
    assert not r_lvs.passed and not r_fn.passed


def _inner_slots_x(cell: str) -> list[float]:
    """x (um) of every uncontacted slot of the n row whose net is an inner node of the stack: one
    per stack copy and rank when the stack is drawn in fingers."""
    pl = build(cell).arrangement
    t = TECH.template
    xs = [t["track_x0"] + k * t["track_x_pitch"] for k in pl.col_track]
    out = [(xs[i - 1] + xs[i]) / 2 for i, (net, contacted) in enumerate(zip(pl.slots["n"], pl.contacted["n"]))
           if net and net.startswith("sn") and not contacted and 0 < i < len(xs)]
    assert out, f"no uncontacted inner slot in {pl.slots['n']}"
    return out


def test_nand3_inner_stack_node_cut_fails_lvs_and_function():
    """The stack's inner node cut (in every finger of the stack, so no copy conducts)."""
    lib, c, d = _copy("nand3_1", "inner_node_cut")
    diff = TECH.layer("diff.drawing")
    hit = 0
    for x in _inner_slots_x("nand3_1"):
        cut = gdstk.rectangle((x - 0.03, 0.0), (x + 0.03, TECH.template["nwell_y0"]))
        for p in [p for p in c.polygons if (p.layer, p.datatype) == diff]:
            rest = gdstk.boolean(p, cut, "not", layer=p.layer, datatype=p.datatype)
            if len(rest) != 1 or abs(rest[0].area() - p.area()) > 1e-9:
                c.remove(p)
                c.add(*rest)
                hit += 1
    assert hit >= 1          # the diffusion may be drawn as several overlapping rectangles
    lib.write_gds(str(d / "cut.gds"))
    r_lvs, r_fn = _judged("nand3_1", d / "cut.gds", d)
    print(f"\n{r_lvs}\n{r_fn}")
    assert not r_lvs.passed and not r_fn.passed


@pytest.mark.parametrize("cell", ["aoi21_1", "nand3_1"])
def test_undamaged_copies_pass(cell):
    """The same route on an unedited copy passes both, so the failures above are the damage's."""
    lib, c, d = _copy(cell, "undamaged")
    lib.write_gds(str(d / "copy.gds"))
    r_lvs, r_fn = _judged(cell, d / "copy.gds", d)
    assert r_lvs.passed and r_fn.passed, (r_lvs.why, r_fn.why)
