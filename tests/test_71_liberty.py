"""Liberty views (issue #2 i, j and "Also"): the committed files against a fresh characterisation
(1 % or 0.5 ps; in CI sampled: each arc's tables at a Latin square of points and the middle one, every
other figure in full; `python -m asyield char` compares every point), every entry type against the independent bench (tests/bench/, 5 % or 2 ps),
limits against the spec, and damaged copies that each check must reject."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from asyield import liberty as L
from asyield.characterise import STEP, liberty_corners
from asyield.extract import extracted
from asyield.errors import InputError
from asyield.paths import BUILD
from asyield.simulate import fet_library
from asyield.spec import load_spec
from asyield.topology import cell_names

from bench.check import LEAK_FLOOR_W, arc_vs_bench, limits_vs_bench, liberty_vs_bench
from bench.inverter import Case
from bench.runs import run_all, window

SPEC = load_spec()
CELL = SPEC.cell_name("inv_1")
CONDS = liberty_corners()
PINS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


@pytest.fixture(scope="module")
def committed() -> dict[str, tuple[Path, str, L.Group]]:
    out = {}
    for c in CONDS:
        p = L.view_path(c.name)
        assert p.exists(), f"{p} missing: run asyield.characterise.build_views"
        out[c.name] = (p, p.read_text(), L.read(p))
    return out


@pytest.fixture(scope="module")
def consistency(committed):
    """One fresh sampled characterisation of the library (both corners in parallel), compared."""
    return L.consistency_step(sampled=True)


@pytest.fixture(scope="module")
def fresh(consistency) -> dict[str, L.Group]:
    d = BUILD / cell_names()[0] / STEP / "fresh"
    return {c.name: L.read(d / L.view_path(c.name).name) for c in CONDS}


def _thresholds(lib: L.Group) -> tuple[float, float, float]:
    return (float(lib.get("slew_lower_threshold_pct_rise")) / 100, float(lib.get("slew_upper_threshold_pct_rise")) / 100,
            float(lib.get("input_threshold_pct_rise")) / 100)


def _mid(lib: L.Group) -> tuple[int, int, L.Table]:
    t = L.table(lib.one("cell", CELL).one("pin", "Y").one("timing").one("cell_rise"))
    return len(t.index_1) // 2, len(t.index_2) // 2, t


def _edge_time(lib: L.Group, slew: float, load: float) -> tuple[float, float]:
    t = lib.one("cell", CELL).one("pin", "Y").one("timing")
    d = max(L.table(t.one(k)).at(slew, load) for k in ("cell_rise", "cell_fall"))
    tr = max(L.table(t.one(k)).at(slew, load) for k in ("rise_transition", "fall_transition"))
    return d, tr


@pytest.fixture(scope="module")
def bench(committed):
    """Per corner: the bench at the middle table point and at (max_transition, max_capacitance)."""
    net = extracted("inv_1", parasitics=True).resolve()
    jobs, keys = [], []
    for c in CONDS:
        lib = committed[c.name][2]
        lo, hi, mid = _thresholds(lib)
        i, j, t = _mid(lib)
        for tag, slew, load in (("mid", t.index_1[i], t.index_2[j]),
                                ("max", c.max_transition_ns, c.max_capacitance_pf)):
            d, tr = _edge_time(lib, slew, load)
            case = Case(net, CELL, PINS, c.corner.section, c.corner.temp, c.vdd, slew, load,
                        window(slew, d, tr, lo, hi), lo, hi, mid, lib=str(fet_library()))
            jobs.append((case, BUILD / "inv_1" / STEP / f"bench_{c.name}_{tag}"))
            keys.append((c.name, tag))
    res = dict(zip(keys, run_all(jobs)))
    out = {}
    for c in CONDS:
        i, j, _ = _mid(committed[c.name][2])
        out[c.name] = (res[(c.name, "mid")], res[(c.name, "max")], i, j)
    return out


# --------------------------------------------------------------------------- the files

@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_committed_liberty_header(committed, cond):
    p, text, lib = committed[cond.name]
    assert lib.kind == "library" and lib.name == f"{SPEC.library}__{cond.name}"
    assert p.name == f"{SPEC.library}__{cond.name}.lib"
    oc = lib.one("operating_conditions", cond.name)
    assert float(oc.get("voltage")) == SPEC.vdd == float(lib.get("nom_voltage"))
    assert float(oc.get("temperature")) == cond.corner.temp == float(lib.get("nom_temperature"))
    assert lib.get("default_operating_conditions") == cond.name
    u = L.units(lib)
    assert (u.time, u.cap, u.voltage) == (1e-9, 1e-12, 1.0) and u.leakage == 1e-12
    assert _thresholds(lib) == (0.2, 0.8, 0.5)
    assert [c.name for c in lib.sub("cell")] == [SPEC.cell_name(n) for n in cell_names()]
    assert "tapvpwrvgnd" not in text and "fill" not in text
    assert L.parse(text).name == lib.name


# --------------------------------------------------------------------------- j: fresh characterisation

def test_every_committed_figure_matches_a_fresh_characterisation(consistency):
    assert consistency.passed, consistency.why
    assert "every sampled table point" in consistency.why


def test_sampled_points_cover_every_index_and_differ_between_arcs():
    from asyield.characterise import sampled_points
    for n in (5, 7):
        pts = [sampled_points(a, n, n) for a in range(3)]
        for p in pts:
            assert {i for i, _ in p} == set(range(n)) == {j for _, j in p} and (n // 2, n // 2) in p
            assert len(p) <= n + 1
        assert len(pts[0] | pts[1] | pts[2]) > 2 * n


def test_a_hole_is_a_difference_unless_sampled(committed, fresh):
    """The fresh sampled library has NaN where it did not simulate: skipped only when the comparison
    is told it is sampled; the committed file itself has no NaN."""
    for c in CONDS:
        lib = committed[c.name][2]
        assert not re.search(r"\bnan\b", committed[c.name][1], re.I)
        holes = L.diff_libraries(lib, fresh[c.name])
        assert holes and all("fresh nan" in d or "fresh 'nan'" in d for d in holes), holes[:3]
        assert L.diff_libraries(lib, fresh[c.name], sampled=True) == []


def _scale_table_in(text: str, kind: str, factor: float, at: tuple[int, int] | None = None) -> str:
    m = re.search(rf'(\b{kind} \("[^"]*"\) \{{.*?values\()(.*?)(\);)', text, re.S)
    assert m, kind
    rows = re.findall(r'"([^"]*)"', m.group(2))
    new = []
    for r, row in enumerate(rows):
        xs = [float(x) for x in row.split(",")]
        xs = [x * factor if at is None or (r, k) == at else x for k, x in enumerate(xs)]
        new.append('"' + ", ".join(f"{x:.6g}" for x in xs) + '"')
    return text[:m.start(2)] + ", \\\n    ".join(new) + text[m.end(2):]


def _swap_tables_in(text: str, a: str, b: str) -> str:
    def block(k):
        return re.search(rf'\b{k} \("[^"]*"\) \{{.*?values\((.*?)\);', text, re.S)
    ma, mb = block(a), block(b)
    va, vb = ma.group(1), mb.group(1)
    spans = sorted([(ma.start(1), ma.end(1), vb), (mb.start(1), mb.end(1), va)], reverse=True)
    for s, e, v in spans:
        text = text[:s] + v + text[e:]
    return text


def _inv_block(text: str) -> tuple[int, int]:
    """The span of inv_1's cell group in a library text (the damage edits inv_1, the bench's cell)."""
    a = text.index(f'cell ("{CELL}")')
    b = text.find("\n  cell (", a + 1)
    return a, (len(text) if b < 0 else b)


def _scale_table(text: str, kind: str, factor: float, at: tuple[int, int] | None = None) -> str:
    a, b = _inv_block(text)
    return text[:a] + _scale_table_in(text[a:b], kind, factor, at) + text[b:]


def _swap_tables(text: str, a_kind: str, b_kind: str) -> str:
    a, b = _inv_block(text)
    return text[:a] + _swap_tables_in(text[a:b], a_kind, b_kind) + text[b:]


def _write(tmp_path: Path, name: str, text: str) -> L.Group:
    p = tmp_path / name
    p.write_text(text)
    return L.read(p)


@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_damaged_copy_fails_the_fresh_comparison(committed, fresh, tmp_path, cond):
    p, text, lib = committed[cond.name]
    ref = fresh[cond.name]
    diff = lambda lib_: L.diff_libraries(lib_, ref, sampled=True)
    assert diff(lib) == []
    halved = diff(_write(tmp_path, "halved.lib", _scale_table(text, "cell_fall", 0.5)))
    assert halved and all("cell_fall" in d for d in halved)
    i, j, _ = _mid(lib)
    for f, ok in ((1.011, False), (0.989, False), (1.009, True), (0.991, True)):
        d = diff(_write(tmp_path, f"s{f}.lib", _scale_table(text, "rise_transition", f, (i, j))))
        assert (d == []) == ok, (f, d)
    # a sampled point off the middle and off the middle row: (0, 0) is on inv_1's one arc's diagonal
    assert diff(_write(tmp_path, "corner.lib", _scale_table(text, "fall_power", 1.5, (0, 0))))
    gone = _write(tmp_path, "sense.lib", text.replace('"negative_unate"', '"positive_unate"'))
    assert any("timing_sense" in d for d in diff(gone))


# --------------------------------------------------------------------------- j + Also: independent bench

@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_every_entry_type_matches_the_independent_bench(committed, bench, cond):
    lib = committed[cond.name][2]
    res, _, i, j = bench[cond.name]
    assert liberty_vs_bench(lib, CELL, res, i, j) == []


DAMAGE = {
    "delay halved": (lambda t: _scale_table(t, "cell_fall", 0.5), "cell_fall"),
    "rise/fall delay swapped": (lambda t: _swap_tables(t, "cell_rise", "cell_fall"), "cell_rise"),
    "rise/fall transition swapped": (lambda t: _swap_tables(t, "rise_transition", "fall_transition"), "rise_transition"),
    "transition doubled": (lambda t: _scale_table(t, "rise_transition", 2.0), "rise_transition"),
    "sense flipped": (lambda t: t.replace('"negative_unate"', '"positive_unate"'), "timing_sense"),
    "pin cap halved": (lambda t: re.sub(r"(\brise_capacitance : )([0-9.e+-]+)",
                                        lambda m: m.group(1) + f"{float(m.group(2)) / 2:.6g}", t), "rise_capacitance"),
    "leakage states swapped": (lambda t: t.replace('when : "A"', 'when : "X"').replace('when : "!A"', 'when : "A"')
                               .replace('when : "X"', 'when : "!A"'), "leakage_power when"),
    "cell leakage doubled": (lambda t: re.sub(r"(cell_leakage_power : )([0-9.e+-]+)",
                                              lambda m: m.group(1) + f"{float(m.group(2)) * 2:.6g}", t), "cell_leakage_power"),
    "internal power swapped": (lambda t: _swap_tables(t, "rise_power", "fall_power"), "rise_power"),
    "internal power doubled": (lambda t: _scale_table(t, "rise_power", 2.0), "rise_power"),
}


@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
@pytest.mark.parametrize("damage", list(DAMAGE))
def test_damaged_copy_fails_the_bench_comparison(committed, bench, tmp_path, cond, damage):
    text = committed[cond.name][1]
    res, _, i, j = bench[cond.name]
    hurt, entry = DAMAGE[damage]
    bad = liberty_vs_bench(_write(tmp_path, "damaged.lib", hurt(text)), CELL, res, i, j)
    if "leakage" in damage and max(res.leak_w.values()) < 10 * LEAK_FLOOR_W:
        # ss -40 C: the cell leaks less than ten times what the simulation resolves (2e-15 A), so
        # no simulation can tell these states apart; the check must then accept both copies.
        assert not any("leakage" in b for b in bad), bad
        assert all(abs(v) < 10 * LEAK_FLOOR_W for v in res.leak_w.values())
        return
    assert bad and any(entry in b for b in bad), bad


@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_bench_tolerance_edges(committed, bench, tmp_path, cond):
    """5 % (the 2 ps floor is far below these delays): just past either side fails, inside passes."""
    text = committed[cond.name][1]
    res, _, i, j = bench[cond.name]
    base = float(L.table(committed[cond.name][2].one("cell", CELL).one("pin", "Y").one("timing")
                         .one("cell_rise")).values[i, j])
    b = res.output_rise().delay_ns
    assert abs(base - b) < 0.005 * b          # the margin the edge cases below rely on
    for f in (1.06, 0.94, 1.04, 0.96):
        lib = _write(tmp_path, f"e{f}.lib", _scale_table(text, "cell_rise", f * b / base, (i, j)))
        bad = [x for x in liberty_vs_bench(lib, CELL, res, i, j) if x.startswith("cell_rise")]
        assert (bad == []) == (abs(f - 1) < 0.05), (f, bad)


# --------------------------------------------------------------------------- limits

@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_limits_equal_the_spec_and_are_realistic(committed, bench, cond):
    lib = committed[cond.name][2]
    _, res_max, _, _ = bench[cond.name]
    u = L.units(lib)
    assert L.check_limits(lib, cond.max_transition_ns * 1e-9 / u.time, cond.max_capacitance_pf * 1e-12 / u.cap) == []
    assert limits_vs_bench(lib, CELL, res_max, cond.max_transition_ns, cond.max_capacitance_pf) == []


def _weakest(lib: L.Group) -> tuple[str, float]:
    """The cell (topology name) whose output has the smallest max_capacitance, and that value (pF)."""
    u = L.units(lib)
    mc = {n: lib.one("cell", SPEC.cell_name(n)).one("pin", "Y").num("max_capacitance") * u.cap * 1e12
          for n in cell_names()}
    return min(mc.items(), key=lambda kv: kv[1])


@pytest.fixture(scope="module")
def weakest_bench(committed):
    """The weakest output of the library (a pin max_capacitance below the spec's default) on the
    independent bench: every input's arc, input at max_transition, into that max_capacitance."""
    from asyield.topology import load_cell
    from bench.logic import sensitising
    jobs, keys = [], []
    for c in CONDS:
        lib = committed[c.name][2]
        lo, hi, mid = _thresholds(lib)
        name, mc = _weakest(lib)
        cell = load_cell(name)
        net = extracted(name, parasitics=True).resolve()
        for pin in cell.inputs:
            held = tuple(sensitising(cell.function, cell.inputs, pin).items())
            d = max(L.table(g.one(k)).at(c.max_transition_ns, mc) for g in
                    lib.one("cell", SPEC.cell_name(name)).one("pin", "Y").sub("timing") for k in ("cell_rise", "cell_fall"))
            case = Case(net, SPEC.cell_name(name), cell.pins, c.corner.section, c.corner.temp, c.vdd,
                        c.max_transition_ns, mc, window(c.max_transition_ns, d, c.max_transition_ns, lo, hi),
                        lo, hi, mid, inputs=cell.inputs, pin=pin, held=held, lib=str(fet_library()))
            jobs.append((case, BUILD / name / STEP / f"bench_{c.name}_maxcap_{pin}"))
            keys.append((c.name, name, mc))
    out: dict = {}
    for k, r in zip(keys, run_all(jobs)):
        out.setdefault(k[0], (k[1], k[2], []))[2].append(r)
    return out


@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_a_reduced_max_capacitance_is_where_the_bench_reaches_max_transition(committed, weakest_bench, cond):
    """A cell's own max_capacitance (below the default) is the load where its slowest output edge,
    driven at max_transition, reaches max_transition on the bench: within 5 %, so a limit set at
    half (or twice) the load where the cell reaches max_transition fails."""
    name, mc, results = weakest_bench[cond.name]
    assert mc < cond.max_capacitance_pf, f"no output below the spec's {cond.max_capacitance_pf} pF: nothing to test"
    worst = max(e.transition_ns for r in results for e in (r.rise_in, r.fall_in))
    assert abs(worst - cond.max_transition_ns) <= 0.05 * cond.max_transition_ns, (name, mc, worst)


@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_min_for_max_fails(committed, bench, tmp_path, cond):
    text, lib = committed[cond.name][1], committed[cond.name][2]
    _, res_max, _, _ = bench[cond.name]
    _, _, t = _mid(lib)
    hurt = re.sub(r"(max_transition : )[0-9.e+-]+", lambda m: m.group(1) + f"{t.index_1[0]:g}", text)
    hurt = re.sub(r"(max_capacitance : )[0-9.e+-]+", lambda m: m.group(1) + f"{t.index_2[0]:g}", hurt)
    bad_lib = _write(tmp_path, "minmax.lib", hurt)
    u = L.units(bad_lib)
    spec_mt, spec_mc = cond.max_transition_ns * 1e-9 / u.time, cond.max_capacitance_pf * 1e-12 / u.cap
    assert any("max_transition" in b for b in L.check_limits(bad_lib, spec_mt, spec_mc))
    assert any("max_capacitance" in b for b in L.check_limits(bad_lib, spec_mt, spec_mc))
    vs = limits_vs_bench(bad_lib, CELL, res_max, cond.max_transition_ns, cond.max_capacitance_pf)
    assert any("exceeds max_transition" in b for b in vs) and any("max_capacitance" in b for b in vs)


@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_a_negative_leakage_fails(committed, tmp_path, cond):
    """A leakage negative by more than the simulation resolves (what a state whose operating point
    did not converge reads) fails, just past that bound; just inside it, it is noise and passes."""
    from asyield.characterise import LEAKAGE_RESOLVED_PW
    text, lib = committed[cond.name][1], committed[cond.name][2]
    u = L.units(lib)
    spec_mt, spec_mc = cond.max_transition_ns * 1e-9 / u.time, cond.max_capacitance_pf * 1e-12 / u.cap
    assert not any("negative" in b for b in L.check_limits(lib, spec_mt, spec_mc))
    m = next(re.finditer(r"(\n\s*value : )([0-9.e+-]+);(\s*when)", text))
    resolved = LEAKAGE_RESOLVED_PW * 1e-12 / u.leakage
    for f, fails in ((2.0, True), (0.5, False)):
        hurt = text[:m.start(2)] + f"{-f * resolved:g}" + text[m.end(2):]
        bad = L.check_limits(_write(tmp_path, f"negleak{f}.lib", hurt), spec_mt, spec_mc)
        assert any("negative" in b and "leakage_power when" in b for b in bad) == fails, (f, bad)


def test_limits_step_names_the_files(tmp_path, committed):
    for c in CONDS:
        (tmp_path / committed[c.name][0].name).write_text(committed[c.name][1])
    assert L.limits_step(tmp_path).passed == L.limits_step().passed
    c = CONDS[0]
    p = tmp_path / committed[c.name][0].name
    p.write_text(re.sub(r"(max_capacitance : )[0-9.e+-]+", r"\g<1>1e-05", committed[c.name][1]))
    r = L.limits_step(tmp_path)
    assert not r.passed and p.name in r.why and "max_capacitance" in r.why


# --------------------------------------------------------------------------- the kit's tables

def test_parser_reads_the_kit_liberty():
    from asyield.paths import hd
    c = L.read_cell(hd("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"), "sky130_fd_sc_hd__inv_1")
    t = c.one("pin", "Y").one("timing")
    assert t.get("timing_sense") == "negative_unate"
    tab = L.table(t.one("cell_rise"))
    assert tab.values.shape == (7, 7) and tab.at(tab.index_1[2], tab.index_2[3]) == tab.values[2, 3]
    assert c.num("area") == pytest.approx(3.7536)
    assert sorted(g.get("when") for g in c.sub("leakage_power")) == ["!A", "A"]


def test_unreadable_liberty_names_the_file(tmp_path):
    p = tmp_path / "broken.lib"
    p.write_text('library ("x") {\n  time_unit : "1ns";\n  cell ("y") {\n')
    with pytest.raises(InputError) as e:
        L.read(p)
    assert str(p) in str(e.value) and "end of file" in str(e.value)
    with pytest.raises(InputError, match="does not exist"):
        L.read(tmp_path / "missing.lib")
    with pytest.raises(InputError, match="no such cell"):
        L.read_cell(L.view_path(CONDS[0].name), "sky130_asy_sc_ulv__nand9_1")


def test_written_library_reads_back_and_is_atomic(consistency, tmp_path):
    from asyield.characterise import CornerChar
    c = CONDS[0]
    # every cell's fresh result at the corner, in library order, written as one file
    chs = [CornerChar.from_json((BUILD / n / STEP / c.name / "result.json").read_text()) for n in cell_names()]
    p = L.write_library(chs, tmp_path)
    assert p.read_text() == (BUILD / cell_names()[0] / STEP / "fresh" / p.name).read_text()
    assert L.read(p).one("cell", CELL).one("pin", "Y").one("timing").get("timing_sense") == "negative_unate"
    assert [x.name for x in tmp_path.iterdir()] == [p.name]       # no temporary left behind


# --------------------------------------------------------------------------- a multi-input cell's arcs

MULTI = "aoi21_1"          # not symmetric in its inputs: every arc has its own `when`


@pytest.fixture(scope="module")
def multi_bench(committed):
    """Every arc of MULTI at the middle table point, both Liberty corners, on the independent bench
    with the other inputs at the sensitising values the bench works out from the function itself."""
    from asyield.topology import load_cell
    from bench.logic import sensitising
    cell = load_cell(MULTI)
    net = extracted(MULTI, parasitics=True).resolve()
    pins = cell.pins
    jobs, keys = [], []
    for c in CONDS:
        lib = committed[c.name][2]
        lo, hi, mid = _thresholds(lib)
        name = SPEC.cell_name(MULTI)
        t = L.table(lib.one("cell", name).one("pin", "Y").sub("timing")[0].one("cell_rise"))
        i, j = len(t.index_1) // 2, len(t.index_2) // 2
        for pin in cell.inputs:
            held = tuple(sensitising(cell.function, cell.inputs, pin).items())
            tm = lib.one("cell", name).one("pin", "Y")
            d = max(L.table(g.one(k)).at(t.index_1[i], t.index_2[j]) for g in tm.sub("timing")
                    for k in ("cell_rise", "cell_fall"))
            tr = max(L.table(g.one(k)).at(t.index_1[i], t.index_2[j]) for g in tm.sub("timing")
                     for k in ("rise_transition", "fall_transition"))
            case = Case(net, name, pins, c.corner.section, c.corner.temp, c.vdd, t.index_1[i], t.index_2[j],
                        window(t.index_1[i], d, tr, lo, hi), lo, hi, mid, inputs=cell.inputs, pin=pin, held=held,
                        lib=str(fet_library()))
            jobs.append((case, BUILD / MULTI / STEP / f"bench_{c.name}_{pin}"))
            keys.append((c.name, pin, i, j))
    return dict(zip(keys, run_all(jobs)))


@pytest.mark.parametrize("cond", CONDS, ids=[c.name for c in CONDS])
def test_every_arc_of_a_multi_input_cell_matches_the_bench(committed, multi_bench, cond):
    lib = committed[cond.name][2]
    got = {k: r for k, r in multi_bench.items() if k[0] == cond.name}
    assert len(got) == 3
    for (_, pin, i, j), res in got.items():
        bad = arc_vs_bench(lib, SPEC.cell_name(MULTI), res, i, j)
        assert bad == [], (pin, bad)


def test_swapped_arcs_of_a_multi_input_cell_fail_the_bench(committed, multi_bench, tmp_path):
    """A copy of the Liberty with the A1 and B1 arcs' related pins swapped is caught."""
    cond = CONDS[0]
    p, text, _ = committed[cond.name]
    bad_text = (text.replace('related_pin : "A1"', 'related_pin : "@@"').replace('related_pin : "B1"', 'related_pin : "A1"')
                .replace('related_pin : "@@"', 'related_pin : "B1"'))
    assert bad_text != text
    lib = _write(tmp_path, "swapped_arcs.lib", bad_text)
    got = {k: r for k, r in multi_bench.items() if k[0] == cond.name}
    assert any(arc_vs_bench(lib, SPEC.cell_name(MULTI), r, i, j) for (_, _, i, j), r in got.items())
