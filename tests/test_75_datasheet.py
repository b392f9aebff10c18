"""The datasheets (issue #5 item 6): every figure of views/datasheets/<cell>.md, ours and the kit
cell's (spec [datasheet] kit mapping), against the independent bench (tests/bench/, one run per
input pin with the other inputs at their sensitising values, found by the bench from the function
text) at the datasheet's stated point; the area against our layout and the kit's LEF; the yield
lines against the committed reports and the kit Monte Carlo's stated parameters.

Parametrized over every cell of the library: a cell whose layout cannot be drawn yet (or whose
datasheet is not written) fails here, it is not skipped."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from asyield.characterise import liberty_corners
from asyield.data import load_toml
from asyield.datasheet import DATASHEETS, kit_dut, kit_name, mc_summary, read_datasheet
from asyield.errors import InputError
from asyield.extract import extracted
from asyield.kitcells import REFERENCES, conditions, kit_cell, kit_full
from asyield.layout import draw
from asyield.paths import BUILD, hd
from asyield.size import sized_cell
from asyield.spec import SPEC_PATH, load_spec
from asyield.tech import load_tech
from asyield.topology import cell_names, load_cell

from bench import logic
from bench.check import arc_label, datasheet_rows, datasheet_vs_bench
from bench.inverter import Case
from bench.runs import run_all, window

SPEC = load_spec()
CONDS = liberty_corners()
# Cells whose datasheet is listed in UNMET.md (the kit cell beside it does not reach its logic levels
# at ss_n40C at 0.50 V, which the datasheet builder refuses): their datasheet tests are expected to
# fail (strict: one that starts passing must leave UNMET.md and this table).
UNMET_DATASHEET = {c: "UNMET.md row 'datasheets beside kit cells that fail at ss_n40C'"
                   for c in ("nor2_1", "nand3_1", "nor3_1", "aoi21_1")}
CELLS = [pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=UNMET_DATASHEET[c])) if c in UNMET_DATASHEET
         else c for c in cell_names()]


def _page(cell: str) -> Path:
    return DATASHEETS / f"{cell}.md"


def _text(cell: str) -> str:
    p = _page(cell)
    assert p.exists(), f"{p} missing: run `python -m asyield datasheet {cell}` (needs the cell's layout)"
    return p.read_text()


def _col(who: str, cell: str, cond) -> str:
    return f"ours {cond.name}" if who == "ours" else f"{kit_name(cell)} {cond.name}"


def _held(cell: str) -> dict[str, dict[str, bool]]:
    c = load_cell(cell)
    return {p: logic.sensitising(c.function, c.inputs, p) for p in c.inputs}


def _rows(cell: str) -> dict:
    c = load_cell(cell)
    return datasheet_rows(c.inputs, logic.output(c.function), _held(cell))


_TABLES: dict[str, dict] = {}
_BENCH: dict[str, dict] = {}


def table_of(cell: str) -> dict:
    if cell not in _TABLES:
        p = _page(cell)
        assert p.exists(), f"{p} missing: run `python -m asyield datasheet {cell}` (needs the cell's layout)"
        _TABLES[cell] = read_datasheet(p)
    return _TABLES[cell]


def bench_of(cell: str) -> dict:
    """Ours and the kit cell at the datasheet's point, every Liberty corner, one bench run per input pin."""
    if cell in _BENCH:
        return _BENCH[cell]
    table = table_of(cell)
    c = load_cell(cell)
    out = logic.output(c.function)
    held = _held(cell)
    slew, load = SPEC.sdc["input_transition_ns"], SPEC.sdc["output_load_pf"]
    nets = {"ours": (extracted(cell, parasitics=True).resolve(), SPEC.cell_name(cell)),
            "kit": (Path(kit_dut(cell).netlist).resolve(), kit_name(cell))}
    jobs, keys = [], []
    for cond in CONDS:
        for who, (net, sub) in nets.items():
            col = _col(who, cell, cond)
            for p in c.inputs:
                arc = arc_label(p, out, held[p])
                d = max(table[(f"delay {arc}, output {e} (cell_{k})", col)][0]
                        for e, k in (("rising", "rise"), ("falling", "fall")))
                tr = max(table[(f"output {e} transition {arc} (20-80 %)", col)][0] for e in ("rise", "fall"))
                case = Case(net, sub, c.pins, cond.corner.section, cond.corner.temp, cond.vdd, slew, load,
                            window(slew, d, tr), inputs=c.inputs, pin=p, held=tuple(held[p].items()))
                jobs.append((case, BUILD / cell / "datasheet" / f"bench_{who}_{cond.name}_{p}"))
                keys.append((who, cond.name, p))
    res: dict = {}
    for (who, cn, p), r in zip(keys, run_all(jobs)):
        res.setdefault((who, cn), {})[p] = r
    _BENCH[cell] = res
    return res


@pytest.mark.parametrize("cell", cell_names())
def test_layout_draws(cell, tmp_path):
    """The datasheet's area is our drawn layout's: a cell that cannot be drawn yet fails here."""
    r = draw(sized_cell(cell), load_tech(), tmp_path / f"{cell}.gds")
    assert r.width > 0 and r.height > 0


@pytest.mark.parametrize("who", ["ours", "kit"])
@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
@pytest.mark.parametrize("cell", CELLS)
def test_datasheet_figures_match_the_independent_bench(cell, who, cond):
    bad = datasheet_vs_bench(table_of(cell), _col(who, cell, cond), bench_of(cell)[(who, cond.name)], _rows(cell))
    assert bad == []


@pytest.mark.parametrize("cell", CELLS)
def test_rows_are_exactly_the_benchs(cell):
    """No row the bench does not check (besides area), none missing; columns are ours and the kit's."""
    table = table_of(cell)
    assert {r for r, _ in table} == set(_rows(cell)) | {"area"}
    assert {h for _, h in table} == {_col(w, cell, c) for w in ("ours", "kit") for c in CONDS}


@pytest.mark.parametrize("cell", CELLS)
def test_stated_point_supply_and_mapping(cell):
    text = _text(cell)
    assert f"Supply {SPEC.vdd:.2f} V" in text
    assert f"input transition {SPEC.sdc['input_transition_ns']:g} ns and load {SPEC.sdc['output_load_pf'] * 1e3:g} fF" in text
    doc = load_toml(SPEC_PATH, "asyield.spec/1")
    want = doc.get("datasheet", {}).get("kit", {}).get(cell, cell)
    assert kit_name(cell) == f"sky130_fd_sc_hd__{want}"
    if want != cell:
        assert f"The kit's sky130_fd_sc_hd__{want} is our {cell}" in text


@pytest.mark.parametrize("cell", CELLS)
def test_area_against_layout_and_kit_lef(cell, tmp_path):
    table = table_of(cell)
    gds = tmp_path / f"{cell}.gds"
    draw(sized_cell(cell), load_tech(), gds)
    lib = gdstk.read_gds(str(gds))
    ly, dt = load_tech().layer("prBoundary.boundary")
    boxes = [p.bounding_box() for c in lib.top_level() for p in c.polygons if (p.layer, p.datatype) == (ly, dt)]
    assert len(boxes) == 1
    (x0, y0), (x1, y1) = boxes[0]
    ours = (x1 - x0) * (y1 - y0)
    lef = hd("lef", "sky130_fd_sc_hd.lef").read_text()
    m = re.search(rf"MACRO {re.escape(kit_name(cell))}\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", lef, re.S)
    assert m, f"no MACRO {kit_name(cell)} in the kit LEF"
    kit = float(m.group(1)) * float(m.group(2))
    for c in CONDS:
        assert table[("area", _col("ours", cell, c))][0] == pytest.approx(ours, rel=5e-4)
        assert table[("area", _col("kit", cell, c))][0] == pytest.approx(kit, rel=5e-4)


@pytest.mark.parametrize("cell", CELLS)
def test_yield_lines_follow_the_reports_and_the_kit_mc_parameters(cell):
    text = _text(cell)
    for line in mc_summary(cell):
        assert line in text, f"datasheet out of date with reports/{cell}: {line}"
    kit_lines = [l for l in text.splitlines() if l.startswith(f"- Kit cell {kit_name(cell)},")]
    assert len(kit_lines) == 1, "one kit Monte Carlo line naming the kit cell"
    k = kit_lines[0]
    refs = dict(REFERENCES)
    assert f"against {kit_full(refs['high'])} (V_IH side) and {kit_full(refs['low'])} (V_IL side)" in k
    assert f"; {SPEC.ci_samples} samples per corner (seed {SPEC.seed}," in k
    assert f" at {', '.join(c.name for c in load_tech().corners)}; worst corner " in k
    m = re.search(r"worst corner (\S+) \(kit section (\w+)_mm, (-?[0-9.]+) C\), condition (.+?): (\d+) failures in (\d+) "
                  r"samples, SNM mean (-?[0-9.]+) mV, sd ([0-9.]+) mV, mean/sd (-?[0-9.]+|inf)\.", k)
    assert m, k
    corner = load_tech().corner(m.group(1))
    assert (m.group(2), float(m.group(3))) == (corner.section, corner.temp)
    assert m.group(4) in {c.name for c in conditions(load_cell(cell))}
    assert 0 <= int(m.group(5)) <= int(m.group(6)) == SPEC.ci_samples
    if float(m.group(8)) > 0:
        assert float(m.group(9)) == pytest.approx(float(m.group(7)) / float(m.group(8)), abs=0.02)


# ------------------------------------------------------------------ the kit name mapping

def _spec_with(tmp_path: Path, mapping: str) -> Path:
    text = SPEC_PATH.read_text()
    text = re.sub(r"^kit = \{.*\}$", f"kit = {{ {mapping} }}", text, count=1, flags=re.M)
    assert mapping in text
    p = tmp_path / "library.toml"
    p.write_text(text)
    return p


def test_kit_mapping_default_and_stated():
    assert kit_cell("aoi21_1") == "a21oi_1"
    assert kit_cell("inv_1") == "inv_1"
    assert SPEC.kit_cells == {"aoi21_1": "a21oi_1"}


def test_unknown_kit_cell_names_the_file_and_entry(tmp_path, monkeypatch):
    import asyield.kitcells as kc
    p = _spec_with(tmp_path, 'aoi21_1 = "a21oi_9"')
    monkeypatch.setattr(kc, "load_spec", lambda: load_spec(p))
    with pytest.raises(InputError, match=r"library\.toml.*datasheet\.kit\.aoi21_1.*sky130_fd_sc_hd__a21oi_9"):
        kc.kit_cell("aoi21_1")
    # a cell of ours without a mapping whose name the kit lacks
    p2 = _spec_with(tmp_path, "")
    monkeypatch.setattr(kc, "load_spec", lambda: load_spec(p2))
    with pytest.raises(InputError, match=r"datasheet\.kit.*aoi21_1"):
        kc.kit_cell("aoi21_1")


def test_mapping_of_a_cell_we_do_not_have_is_refused(tmp_path):
    p = _spec_with(tmp_path, 'xor9_1 = "xor2_1"')
    with pytest.raises(InputError, match=r"datasheet\.kit\.xor9_1"):
        load_spec(p)
    p = _spec_with(tmp_path, 'aoi21_1 = 7')
    with pytest.raises(InputError, match=r"datasheet\.kit\.aoi21_1"):
        load_spec(p)


# ------------------------------------------------------------------ damage the checks must catch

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


@pytest.mark.parametrize("cell", CELLS)
def test_damaged_datasheets_fail(cell, tmp_path):
    text = _text(cell)
    table = table_of(cell)
    rows = _rows(cell)
    c = CONDS[0]
    col = _col("ours", cell, c)
    res = bench_of(cell)[("ours", c.name)]
    lc = load_cell(cell)
    first = lc.inputs[0]
    arc = arc_label(first, logic.output(lc.function), _held(cell)[first])
    rd = (f"delay {arc}, output rising (cell_rise)", f"delay {arc}, output falling (cell_fall)")
    check = lambda t: datasheet_vs_bench(_damaged(tmp_path, t), col, res, rows)
    # a delay halved (ours is column 2)
    assert any(rd[0] in b for b in check(_edit_cell(text, rd[0], 2, lambda v: v / 2)))
    # rise and fall rows swapped
    lines = text.splitlines()
    i, j = (next(n for n, l in enumerate(lines) if l.startswith(f"| {r} |")) for r in rd)
    a, b = lines[i].split("|", 2), lines[j].split("|", 2)
    lines[i], lines[j] = "|".join([a[0], a[1], b[2]]), "|".join([b[0], b[1], a[2]])
    bad = check("\n".join(lines) + "\n")
    assert any(rd[0] in x for x in bad) and any(rd[1] in x for x in bad)
    # ours and the kit's columns swapped
    head = next(l for l in text.splitlines() if l.startswith("| figure |"))
    h = head.strip("|").split("|")
    h[2], h[3] = h[3], h[2]
    assert len(check(text.replace(head, "|" + "|".join(h) + "|"))) >= 4
    # just past 5 % on either side fails, inside passes
    v = res[first].output_rise().delay_ns
    for f, ok in ((1.06, False), (0.94, False), (1.04, True), (0.96, True)):
        bad = [x for x in check(_edit_cell(text, rd[0], 2, lambda _: v * f)) if rd[0] in x]
        assert (bad == []) == ok, (f, bad)
    # a leakage bound the bench exceeds fails
    leak = "leakage, " + ", ".join(f"{x} = 1" for x in lc.inputs)
    val = table[(leak, col)][0]
    assert not table[(leak, col)][1], "the all-ones leakage at the first corner is resolved"
    bad = check(_edit_cell(text, leak, 2, lambda x: x / 1e6).replace(f"| {val / 1e6:.4g} ", "| < 1e-05 "))
    assert any(leak in x for x in bad)
    # a row dropped
    assert any("missing" in x for x in check("\n".join(l for l in text.splitlines() if not l.startswith(f"| {rd[1]} |"))))
