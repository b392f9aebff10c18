"""The datasheet (issue #2 i and "Also"): every figure of views/datasheets/inv_1.md, ours and the
kit's inv_1, against the independent bench (tests/bench/) at the datasheet's stated point; the
area against the layout and the kit's LEF; the yield lines against the committed reports."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from asyield.characterise import liberty_corners
from asyield.datasheet import DATASHEETS, kit_dut, kit_name, mc_summary, read_datasheet
from asyield.extract import extracted
from asyield.layout import draw
from asyield.paths import BUILD, hd
from asyield.size import sized_cell
from asyield.spec import load_spec
from asyield.tech import load_tech

from bench.check import datasheet_vs_bench
from bench.inverter import Case
from bench.runs import run_all, window

SPEC = load_spec()
CONDS = liberty_corners()
PINS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
PAGE = DATASHEETS / "inv_1.md"
ROW_D = ("delay A->Y, output rising (cell_rise)", "delay A->Y, output falling (cell_fall)")
ROW_T = ("output rise transition (20-80 %)", "output fall transition (20-80 %)")


@pytest.fixture(scope="module")
def table():
    assert PAGE.exists(), f"{PAGE} missing: run asyield.datasheet.write_datasheet('inv_1')"
    return read_datasheet(PAGE)


def _col(who: str, cond) -> str:
    return f"ours {cond.name}" if who == "ours" else f"{kit_name('inv_1')} {cond.name}"


@pytest.fixture(scope="module")
def bench(table):
    """Ours and the kit's inv_1 at the datasheet's point, every Liberty corner, one bench each."""
    slew, load = SPEC.sdc["input_transition_ns"], SPEC.sdc["output_load_pf"]
    nets = {"ours": (extracted("inv_1", parasitics=True).resolve(), SPEC.cell_name("inv_1")),
            "kit": (Path(kit_dut("inv_1").netlist).resolve(), kit_name("inv_1"))}
    jobs, keys = [], []
    for c in CONDS:
        for who, (net, sub) in nets.items():
            col = _col(who, c)
            d = max(table[(r, col)][0] for r in ROW_D)
            tr = max(table[(r, col)][0] for r in ROW_T)
            case = Case(net, sub, PINS, c.corner.section, c.corner.temp, c.vdd, slew, load, window(slew, d, tr))
            jobs.append((case, BUILD / "inv_1" / "datasheet" / f"bench_{who}_{c.name}"))
            keys.append((who, c.name))
    return dict(zip(keys, run_all(jobs)))


@pytest.mark.parametrize("who", ["ours", "kit"])
@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_datasheet_figures_match_the_independent_bench(table, bench, who, cond):
    assert datasheet_vs_bench(table, _col(who, cond), bench[(who, cond.name)]) == []


def test_stated_point_and_supply(table):
    text = PAGE.read_text()
    assert f"Supply {SPEC.vdd:.2f} V" in text
    assert f"input transition {SPEC.sdc['input_transition_ns']:g} ns and load {SPEC.sdc['output_load_pf'] * 1e3:g} fF" in text
    assert {h for _, h in table} == {_col(w, c) for w in ("ours", "kit") for c in CONDS}


def test_area_against_layout_and_kit_lef(table, tmp_path):
    cell = sized_cell("inv_1")
    gds = tmp_path / "inv_1.gds"
    draw(cell, load_tech(), gds)
    lib = gdstk.read_gds(str(gds))
    ly, dt = load_tech().layer("prBoundary.boundary")
    boxes = [p.bounding_box() for c in lib.top_level() for p in c.polygons if (p.layer, p.datatype) == (ly, dt)]
    assert len(boxes) == 1
    (x0, y0), (x1, y1) = boxes[0]
    ours = (x1 - x0) * (y1 - y0)
    lef = hd("lef", "sky130_fd_sc_hd.lef").read_text()
    m = re.search(r"MACRO sky130_fd_sc_hd__inv_1\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", lef, re.S)
    kit = float(m.group(1)) * float(m.group(2))
    for c in CONDS:
        assert table[("area", _col("ours", c))][0] == pytest.approx(ours, rel=5e-4)
        assert table[("area", _col("kit", c))][0] == pytest.approx(kit, rel=5e-4)


def test_yield_lines_follow_the_committed_reports():
    text = PAGE.read_text()
    for line in mc_summary("inv_1"):
        assert line in text, f"datasheet out of date with reports/inv_1: {line}"


def _damaged(tmp_path: Path, text: str) -> dict:
    p = tmp_path / "damaged.md"
    p.write_text(text)
    return read_datasheet(p)


def _edit_cell(text: str, row: str, col_index: int, f) -> str:
    lines = text.splitlines()
    for n, l in enumerate(lines):
        if l.startswith(f"| {row} |"):
            cells = l.strip("|").split("|")
            cells[col_index] = f" {f(float(cells[col_index])):.4g} "
            lines[n] = "|" + "|".join(cells) + "|"
    return "\n".join(lines) + "\n"


def test_damaged_datasheets_fail(table, bench, tmp_path):
    text = PAGE.read_text()
    c = CONDS[0]
    col = _col("ours", c)
    res = bench[("ours", c.name)]
    # a delay halved (ours is column 2)
    bad = datasheet_vs_bench(_damaged(tmp_path, _edit_cell(text, ROW_D[0], 2, lambda v: v / 2)), col, res)
    assert any(ROW_D[0] in b for b in bad)
    # rise and fall rows swapped
    lines = text.splitlines()
    i, j = (next(n for n, l in enumerate(lines) if l.startswith(f"| {r} |")) for r in ROW_D)
    a, b = lines[i].split("|", 2), lines[j].split("|", 2)
    lines[i], lines[j] = "|".join([a[0], a[1], b[2]]), "|".join([b[0], b[1], a[2]])
    bad = datasheet_vs_bench(_damaged(tmp_path, "\n".join(lines) + "\n"), col, res)
    assert any(ROW_D[0] in x for x in bad) and any(ROW_D[1] in x for x in bad)
    # ours and the kit's columns swapped
    head = next(l for l in text.splitlines() if l.startswith("| figure |"))
    h = head.strip("|").split("|")
    h[2], h[3] = h[3], h[2]
    bad = datasheet_vs_bench(_damaged(tmp_path, text.replace(head, "|" + "|".join(h) + "|")), col, res)
    assert len(bad) >= 4
    # just past 5 % on either side fails, inside passes
    v = res.output_rise().delay_ns
    for f, ok in ((1.06, False), (0.94, False), (1.04, True), (0.96, True)):
        bad = [x for x in datasheet_vs_bench(_damaged(tmp_path, _edit_cell(text, ROW_D[0], 2, lambda _: v * f)), col, res)
               if ROW_D[0] in x]
        assert (bad == []) == ok, (f, bad)
    # a leakage bound the bench exceeds fails
    bad = datasheet_vs_bench(_damaged(tmp_path, _edit_cell(text, "leakage, A = 1", 2, lambda x: x / 1e6)
                                      .replace(f"| {table[('leakage, A = 1', col)][0] / 1e6:.4g} ", "| < 1e-05 ")), col, res)
    assert any("leakage, A = 1" in x for x in bad)
