"""LEF of every cell: the committed library LEF equals the regenerated one, the check passes on it,
and damaged LEFs (a pin moved off its shape, a wrong SIZE, a rail on li1, ...) fail."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from asyield.errors import InputError, ToolError
from asyield.lef import (HEADER, assemble, cell_lef, lef_check, lef_consistency, library_lef_path, macro_blocks,
                         parse_lef, regenerate_lef, write_lef)
from asyield.paths import hd, run_dir
from asyield.spec import load_spec
from asyield.topology import cell_names

CELL = "inv_1"


@pytest.fixture(scope="module")
def fresh() -> tuple[Path, Path]:
    return cell_lef(CELL)


def test_committed_lef_equals_regenerated():
    r = lef_consistency()
    assert r.passed, r.why


def test_library_lef_shape():
    text = library_lef_path().read_text()
    assert text.startswith(HEADER) and text.count("VERSION") == 1
    assert text.rstrip().endswith("END LIBRARY") and text.count("END LIBRARY") == 1
    lib = parse_lef(text)
    names = [load_spec().cell_name(c) for c in cell_names()]
    assert list(lib.macros) == sorted(names)
    assert not lib.sites                        # sites come from the kit's tech LEF


def test_regeneration_is_deterministic():
    assert regenerate_lef() == regenerate_lef()


def _lef_check(cell: str):
    lef, gds = cell_lef(cell)
    return lef_check(lef, gds), lef_check(library_lef_path(), gds)


@pytest.mark.parametrize("cell", cell_names())
def test_cell_lef_check_passes(signoff, cell):
    """Every cell: its fresh LEF and the committed library LEF against its fresh layout."""
    signoff.register("lef", _lef_check)
    for r in signoff.get("lef", cell):
        assert r.passed, r.why


def test_lef_check_passes(fresh):
    lef, gds = fresh
    r = lef_check(lef, gds)
    assert r.passed, r.why
    r = lef_check(library_lef_path(), gds)       # the committed library LEF against the fresh layout
    assert r.passed, r.why


def test_pins_match_the_kit_inv_1(fresh):
    """Same pin names, directions, uses and layers as sky130_fd_sc_hd__inv_1 in the kit's LEF."""
    kit = parse_lef(hd("lef", "sky130_fd_sc_hd.lef").read_text()).macros["sky130_fd_sc_hd__inv_1"]
    ours = parse_lef(fresh[0].read_text()).macros[load_spec().cell_name(CELL)]

    def view(m):
        return {n: (p.direction, p.use, p.shape, sorted({l for l, _ in p.rects})) for n, p in m.pins.items()}

    assert view(ours) == view(kit)
    assert (ours.cls, ours.site, ours.origin, ours.symmetry) == (kit.cls, kit.site, kit.origin, kit.symmetry)
    assert {l for l, _ in ours.obs} == {l for l, _ in kit.obs} == {"li1"}


def _damaged(lef: Path, case: str, old: str, new: str) -> Path:
    text = lef.read_text()
    assert text.count(old) == 1, f"{old!r} must occur once in {lef}"
    out = run_dir(CELL, "lef", case) / lef.name
    out.write_text(text.replace(old, new))
    return out


def _pin_rect(lef: Path, pin: str) -> str:
    block = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", lef.read_text(), re.M | re.S).group(0)
    rects = re.findall(r"^\s+RECT .*;$", block, re.M)
    assert len(rects) == 1, rects
    return rects[0]


def _shift(rect_line: str, dx: float, dy: float) -> str:
    x0, y0, x1, y1 = (float(v) for v in rect_line.split()[1:5])
    return re.sub(r"RECT .*;", f"RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;", rect_line)


@pytest.mark.parametrize("pin", ["A", "Y", "VGND"])
@pytest.mark.parametrize("dx,dy", [(0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)])
def test_pin_moved_one_grid_step_off_its_shape_fails(fresh, pin, dx, dy):
    lef, gds = fresh
    line = _pin_rect(lef, pin)
    bad = _damaged(lef, f"case-move-{pin}-{dx}-{dy}", line, _shift(line, dx, dy))
    r = lef_check(bad, gds)
    assert not r.passed and f"PIN {pin}" in r.why, r.why


def test_pin_moved_onto_another_net_fails(fresh):
    """A's rectangle moved onto Y's li1: on drawn li1, but not on the shapes of label A."""
    lef, gds = fresh
    a, y = _pin_rect(lef, "A"), _pin_rect(lef, "Y")
    ax0, ay0, ax1, ay1 = (float(v) for v in a.split()[1:5])
    yx0, yy0 = (float(v) for v in y.split()[1:3])
    bad = _damaged(lef, "case-move-onto-Y", a, _shift(a, yx0 - ax0, yy0 - ay0))
    r = lef_check(bad, gds)
    assert not r.passed and "off the li1 shapes of label A" in r.why, r.why


@pytest.mark.parametrize("dw,dh,passes", [(0, 0, True), (0.005, 0, False), (-0.005, 0, False),
                                          (0, 0.005, False), (0, -0.005, False)])
def test_size_must_equal_the_prboundary(fresh, dw, dh, passes):
    lef, gds = fresh
    m = re.search(r"SIZE (\S+) BY (\S+) ;", lef.read_text())
    w, h = float(m.group(1)), float(m.group(2))
    bad = _damaged(lef, f"case-size-{dw}-{dh}", m.group(0), f"SIZE {w + dw:.3f} BY {h + dh:.3f} ;")
    r = lef_check(bad, gds)
    assert r.passed is passes, r.why
    if not passes:
        assert "SIZE" in r.why and "prBoundary" in r.why


FAULTS = {
    "class": ("CLASS CORE ;", "CLASS BLOCK ;", "CLASS"),
    "site": ("SITE unithd ;", "SITE unithddbl ;", "SITE"),
    "origin": ("ORIGIN 0.000 0.000 ;", "ORIGIN 0.000 0.005 ;", "ORIGIN"),
    "symmetry": ("SYMMETRY X Y R90 ;", "SYMMETRY X Y ;", "SYMMETRY"),
    "direction": ("    DIRECTION INPUT ;", "    DIRECTION OUTPUT ;", "PIN A"),
    "use": ("  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;", "  PIN VGND\n    DIRECTION INOUT ;\n    USE POWER ;",
            "PIN VGND"),
    "rail-on-li1": ("LAYER met1 ;\n        RECT 0.000 -0.240", "LAYER li1 ;\n        RECT 0.000 -0.240", "PIN VGND"),
}


@pytest.mark.parametrize("case", sorted(FAULTS))
def test_header_and_pin_faults_fail(fresh, case):
    old, new, why = FAULTS[case]
    lef, gds = fresh
    bad = _damaged(lef, f"case-{case}", old, new)
    r = lef_check(bad, gds)
    assert not r.passed and why in r.why, r.why


def test_pin_renamed_fails(fresh):
    lef, gds = fresh
    out = run_dir(CELL, "lef", "case-rename") / lef.name
    out.write_text(lef.read_text().replace("  PIN Y\n", "  PIN Z\n").replace("  END Y\n", "  END Z\n"))
    r = lef_check(out, gds)
    assert not r.passed and "PINs ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Z'] differ" in r.why, r.why
    out.write_text(lef.read_text().replace("  PIN Y\n", "  PIN Z\n"))
    with pytest.raises(InputError, match=r"case-rename/.*\.lef: PIN Z: ends with END Y"):
        lef_check(out, gds)


def test_site_definition_fails(fresh):
    lef, gds = fresh
    text = lef.read_text()
    site = "SITE unithd\n  CLASS CORE ;\n  SIZE 0.460 BY 2.720 ;\nEND unithd\n"
    out = run_dir(CELL, "lef", "case-sitedef") / lef.name
    out.write_text(text.replace("MACRO ", site + "MACRO ", 1))
    r = lef_check(out, gds)
    assert not r.passed and "defines SITE unithd" in r.why, r.why
    assert macro_blocks(out.read_text()) == macro_blocks(text)


def test_missing_pin_label_is_an_error_naming_the_layout(fresh):
    _, gds = fresh
    d = run_dir(CELL, "lef", "case-nolabel")
    lib = gdstk.read_gds(str(gds))
    c = lib.top_level()[0]
    c.remove(*[l for l in c.labels if l.text == "A"])
    bad = d / "nolabel.gds"
    lib.write_gds(str(bad))
    with pytest.raises(InputError, match=r"nolabel\.gds: port A"):
        write_lef(bad, c.name, d / "out.lef", d / "run")


def test_assemble_sorts_macros_under_one_header(fresh):
    text = fresh[0].read_text()
    name = load_spec().cell_name(CELL)
    other = text.replace(name, name.replace("inv_1", "aaa_1"))
    lib_text = assemble([text, other])
    assert lib_text.count("VERSION") == 1 and lib_text.count("END LIBRARY") == 1
    assert list(parse_lef(lib_text).macros) == sorted([name, name.replace("inv_1", "aaa_1")])
    with pytest.raises(ToolError, match="appears twice"):
        assemble([text, text])
