"""The datasheets (issue #5 item 6): every figure of views/datasheets/<cell>.md, ours and the kit
cell's (spec [datasheet] kit mapping), against the independent bench (tests/bench/, one run per
input pin with the other inputs at their sensitising values, found by the bench from the function
text) at the datasheet's stated point; the area against our layout and the kit's LEF; the yield
lines against the committed reports and the kit Monte Carlo's stated parameters. A column the
datasheet reads `n/f` (the kit cell does not function at that corner) is checked against the bench's
own operating points: the stated input states are off their level by more than 5 % of VDD there too,
at the stated levels; its leakage rows are compared, its transient rows are not (nor run).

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
from asyield.simulate import fet_library
from asyield.size import sized_cell
from asyield.spec import SPEC_PATH, load_spec
from asyield.tech import load_tech, volts
from asyield.topology import cell_names, load_cell

from bench import logic
from bench.check import (arc_label, datasheet_claims, datasheet_rows, datasheet_vs_bench, levels_vs_bench,
                         not_functioning)
from bench.inverter import Case
from bench.runs import run_all, window

SPEC = load_spec()
CONDS = liberty_corners()
CELLS = cell_names()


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


def claims_of(cell: str) -> dict:
    """Column -> the datasheet's note that the cell does not function there."""
    return datasheet_claims(_text(cell), load_cell(cell).inputs)


def bench_of(cell: str) -> dict:
    """Ours and the kit cell at the datasheet's point, every Liberty corner, one bench run per input pin;
    a column the datasheet reads n/f gets the operating points alone (bench.inverter.run_levels)."""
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
            nf = not_functioning(table, col)
            for p in c.inputs[:1] if nf else c.inputs:
                case = Case(net, sub, c.pins, cond.corner.section, cond.corner.temp, cond.vdd, slew, load,
                            _window(table, col, p, out, held[p], slew), inputs=c.inputs, pin=p,
                            held=tuple(held[p].items()), lib=str(fet_library()))
                jobs.append((case, BUILD / cell / "datasheet" / f"bench_{who}_{cond.name}_{p}", nf))
                keys.append((who, cond.name, p))
    res: dict = {}
    for (who, cn, p), r in zip(keys, run_all(jobs)):
        res.setdefault((who, cn), {})[p] = r
    _BENCH[cell] = res
    return res


def _window(table: dict, col: str, p: str, out: str, held: dict[str, bool], slew: float) -> float:
    """The transient window from the datasheet's own delay and transition on pin p's arc (none where
    the column reads n/f: no transient runs there)."""
    if not_functioning(table, col):
        return 0.0
    arc = arc_label(p, out, held)
    d = max(table[(f"delay {arc}, output {e} (cell_{k})", col)][0] for e, k in (("rising", "rise"), ("falling", "fall")))
    tr = max(table[(f"output {e} transition {arc} (20-80 %)", col)][0] for e in ("rise", "fall"))
    return window(slew, d, tr)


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


def _levels_check(table: dict, claims: dict, cell: str, who: str, cond) -> list[str]:
    col = _col(who, cell, cond)
    first = next(iter(bench_of(cell)[(who, cond.name)].values()))
    return levels_vs_bench(table, col, claims.get(col), first.level_v, load_cell(cell).function, cond.vdd)


@pytest.mark.parametrize("who", ["ours", "kit"])
@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
@pytest.mark.parametrize("cell", CELLS)
def test_where_the_cell_functions_is_the_benchs(cell, who, cond):
    """A column reads n/f exactly where the bench's operating points put the output more than 5 % of
    VDD off the function's level, with a note naming the cell, the corner and those states at the
    bench's levels; our cell functions everywhere (characterise refuses it otherwise)."""
    claims = claims_of(cell)
    assert set(claims) <= {_col(w, cell, c) for w in ("kit",) for c in CONDS}, "n/f only in kit columns"
    col = _col(who, cell, cond)
    if col in claims:
        k = claims[col]
        assert (k.subckt, k.corner, k.section, k.temp) == (kit_name(cell), cond.name, cond.corner.section,
                                                          cond.corner.temp)
    assert _levels_check(table_of(cell), claims, cell, who, cond) == []


@pytest.mark.parametrize("cell", CELLS)
def test_rows_are_exactly_the_benchs(cell):
    """No row the bench does not check (besides area), none missing; columns are ours and the kit's."""
    table = table_of(cell)
    assert {r for r, _ in table} == set(_rows(cell)) | {"area"}
    assert {h for _, h in table} == {_col(w, cell, c) for w in ("ours", "kit") for c in CONDS}


@pytest.mark.parametrize("cell", CELLS)
def test_stated_point_supply_and_mapping(cell):
    text = _text(cell)
    assert f"Supply {volts(SPEC.vdd)} V" in text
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



def _set_column(text: str, col: str, value) -> str:
    """Every table row but area: the cell in column `col` becomes value(row label, its text)."""
    head = next(l for l in text.splitlines() if l.startswith("| figure |"))
    k = [h.strip() for h in head.strip("|").split("|")].index(col)
    lines = text.splitlines()
    for n, l in enumerate(lines):
        cells = l.strip("|").split("|")
        row = cells[0].strip()
        if l.startswith("| ") and row not in ("figure", "area"):
            cells[k] = f" {value(row, cells[k].strip())} "
            lines[n] = "|" + "|".join(cells) + "|"
    return "\n".join(lines) + "\n"



def _words(state: str) -> str:
    """'!A&B' -> 'A = 0, B = 1' (the datasheet's wording)."""
    return ", ".join(f"{t.lstrip('!')} = {0 if t.startswith('!') else 1}" for t in state.split("&"))


def _note(col: str, subckt: str, cond, states: dict[str, tuple[float, float]]) -> str:
    """A note under the table in the datasheet's wording: the cell does not function in `col`."""
    at = "; ".join(f"inputs {_words(st)}: output {y:.4f} V, the function gives {volts(w)} V" for st, (y, w) in states.items())
    return (f"- `n/f` in column {col}: {subckt} does not function at {cond.name} (kit model section "
            f"{cond.corner.section}, {cond.corner.temp:g} C): its DC output is more than 5 % of VDD "
            f"({cond.vdd * 50:g} mV) from the level its function gives at {at}. Its delays, output transitions, "
            "input capacitances and energies are not measured there (an output short of its rail need not cross "
            "20 % and 80 % of VDD); its leakage per state is.")


def test_fault_note_reads_back():
    """The builder's note under the table reads back as the claim it states (cell, corner, states, levels)."""
    from asyield.characterise import CornerChar, Fault
    from asyield.datasheet import fault_note
    cell = load_cell("nand2_1")
    ch = CornerChar("nand2_1", "sky130_fd_sc_hd__nand2_1", "ss_n40C", "ss_n40C_0v50", "ss", -40.0, 0.5, [100.0], [0.005],
                    700.0, 0.03, "src", "net", [], {}, {}, faults=[Fault("!A&B", 0.2619, 0.5), Fault("A&B", 0.0389, 0.0)])
    text = fault_note("sky130_fd_sc_hd__nand2_1 ss_n40C_0v50", ch, cell)
    k = datasheet_claims(text, cell.inputs)["sky130_fd_sc_hd__nand2_1 ss_n40C_0v50"]
    assert (k.subckt, k.corner, k.section, k.temp, k.threshold_v) == ("sky130_fd_sc_hd__nand2_1", "ss_n40C_0v50", "ss",
                                                                      -40.0, pytest.approx(0.025))
    assert k.states == {"!A&B": (0.2619, 0.5), "A&B": (0.0389, 0.0)}


@pytest.mark.parametrize("cell", CELLS)
def test_damaged_function_claims_fail(cell, tmp_path):
    """Where the cell functions on the bench, n/f fails (with a note naming a state, and without a note).
    Where the bench shows a fault (the bench's own levels judged against the cell's function negated:
    no kit cell fails at the committed corners), figures fail and a true note passes; a stated level
    halved, a failing state left out, and a leakage doubled in that column each fail."""
    text = _text(cell)
    lc = load_cell(cell)
    table = table_of(cell)
    read = lambda t: (_damaged(tmp_path, t), datasheet_claims(t, lc.inputs))
    leak_only = lambda f: (lambda r, v: v if r.startswith("leakage") else f(r, v))
    with_note = lambda t, note: t.replace("\n## Yield", f"\n{note}\n\n## Yield")

    # our column at the first corner marked n/f, with a note claiming all inputs at 0
    c = CONDS[0]
    col = _col("ours", cell, c)
    zero = "&".join(f"!{x}" for x in lc.inputs)
    want = c.vdd if logic.evaluate(lc.function, dict.fromkeys(lc.inputs, False)) else 0.0
    nf = _set_column(text, col, leak_only(lambda r, v: "n/f"))
    bad = _levels_check(*read(with_note(nf, _note(col, SPEC.cell_name(cell), c, {zero: (c.vdd / 2, want)}))), cell, "ours", c)
    assert any(f"stated fault at {zero}" in b and "within 5 % of VDD" in b for b in bad), bad
    assert any("no note" in b for b in _levels_check(*read(nf), cell, "ours", c))

    # the kit column at the first corner against a function the cell does not compute
    col = _col("kit", cell, c)
    out, expr = (x.strip() for x in lc.function.split("=", 1))
    wrong = f"{out} = !({expr})"
    res = bench_of(cell)[("kit", c.name)]
    level = next(iter(res.values())).level_v
    off = {st: (y, 0.0 if logic.evaluate(lc.function, {t.lstrip("!"): not t.startswith("!") for t in st.split("&")})
                else c.vdd) for st, y in level.items()}

    def check(t: str) -> list[str]:
        table, claims = read(t)
        return levels_vs_bench(table, col, claims.get(col), level, wrong, c.vdd)

    assert check(text) and all("gives figures, but on the bench" in b for b in check(text)), check(text)
    nf = _set_column(text, col, leak_only(lambda r, v: "n/f"))
    assert check(with_note(nf, _note(col, kit_name(cell), c, off))) == []
    st0, (y0, w0) = next((st, v) for st, v in off.items() if v[0] > c.vdd / 2)       # a high output, halved
    bad = check(with_note(nf, _note(col, kit_name(cell), c, {**off, st0: (y0 / 2, w0)})))
    assert any(f"at {st0} stated output" in b for b in bad), bad
    bad = check(with_note(nf, _note(col, kit_name(cell), c, {k: v for k, v in off.items() if k != st0})))
    assert any(st0 in b and "not in the note" in b for b in bad), bad
    # the leakage rows of an n/f column are still compared
    leak = next(r for (r, h), (v, bound) in table.items()
                if h == col and r.startswith("leakage, ") and v is not None and not bound)
    doubled = _set_column(nf, col, lambda r, v: f"{float(v) * 2:.4g}" if r == leak else v)
    bad = datasheet_vs_bench(_damaged(tmp_path, doubled), col, res, _rows(cell))
    assert [b for b in bad if leak in b] and all(leak in b for b in bad), bad
    assert datasheet_vs_bench(_damaged(tmp_path, nf), col, res, _rows(cell)) == []


def test_read_datasheet_takes_the_marker_and_refuses_other_words(tmp_path):
    """n/f reads as None; any other word in a figure cell is refused, naming the file and the row."""
    head = "| figure | unit | ours tt_025C_0v50 | kit tt_025C_0v50 |\n|---|---|---|---|\n"
    p = tmp_path / "sheet.md"
    p.write_text(head + "| delay A->Y | ns | 1.5 | n/f |\n| leakage, A = 0 | pW | < 0.0001 | 0.002 |\n")
    assert read_datasheet(p) == {("delay A->Y", "ours tt_025C_0v50"): (1.5, False),
                                 ("delay A->Y", "kit tt_025C_0v50"): (None, False),
                                 ("leakage, A = 0", "ours tt_025C_0v50"): (0.0001, True),
                                 ("leakage, A = 0", "kit tt_025C_0v50"): (0.002, False)}
    p.write_text(head + "| delay A->Y | ns | 1.5 | n/a |\n")
    with pytest.raises(InputError, match=r"sheet\.md.*delay A->Y.*kit tt_025C_0v50.*'n/a'"):
        read_datasheet(p)
