"""The characteriser: index ranges from the spec, decks, arcs from the function, the window
retry, the pool size, and a netlist that does not do its function."""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import pytest

import asyield.characterise as C
from asyield import liberty as L
from asyield.errors import AsyError, InputError, ToolError
from asyield.extract import extracted
from asyield.spec import SPEC_PATH, load_spec
from asyield.tech import load_tech, vdd_tag
from asyield.topology import load_cell


def _spec_with(tmp_path: Path, old: str, new: str, name: str):
    text = SPEC_PATH.read_text()
    assert old in text
    p = tmp_path / name                      # load_spec caches by path: one name per variant
    p.write_text(text.replace(old, new))
    return load_spec(p)


def test_liberty_corners_follow_the_corner_list_and_spec():
    conds = C.liberty_corners()
    assert [c.corner.name for c in conds] == [c.name for c in load_tech().corners if c.liberty]
    for c in conds:
        assert c.slews_ns == tuple(load_spec().char["slews_ns"][c.corner.name])
        assert c.loads_pf == tuple(load_spec().char["loads_pf"])
        assert c.name == f"{c.corner.name}_{vdd_tag(load_spec().vdd)}" and c.vdd == load_spec().vdd


def test_bad_index_ranges_name_file_and_entry(tmp_path):
    line = next(l for l in SPEC_PATH.read_text().splitlines() if l.startswith("slews_ns"))
    s = _spec_with(tmp_path, line, line.replace("tt_025C", "tt_999C"), "a.toml")
    with pytest.raises(InputError) as e:
        C.liberty_corners(s)
    assert str(tmp_path / "a.toml") in str(e.value) and "char.slews_ns" in str(e.value) and "tt_025C" in str(e.value)
    loads = next(l for l in SPEC_PATH.read_text().splitlines() if l.startswith("loads_pf"))
    s = _spec_with(tmp_path, loads, "loads_pf = [0.005, 0.002]", "b.toml")
    with pytest.raises(InputError, match="char.loads_pf: must be at least two positive, increasing"):
        C.liberty_corners(s)


def test_workers_from_nproc_or_env(monkeypatch):
    import os
    nproc = len(os.sched_getaffinity(0))
    monkeypatch.delenv("ASYIELD_JOBS", raising=False)
    assert C.workers() == nproc and C.workers(1) == 1
    monkeypatch.setenv("ASYIELD_JOBS", "1")
    assert C.workers() == 1
    monkeypatch.setenv("ASYIELD_JOBS", "two")
    with pytest.raises(InputError, match="ASYIELD_JOBS"):
        C.workers()


def _dut() -> C.Dut:
    return C.Dut(load_cell("inv_1"), Path("/nonexistent/cell.spice"), "sky130_asy_sc_ulv__inv_1", "test")


def test_decks_are_complete():
    cond = C.liberty_corners()[1]
    dc = C.dc_deck(_dut(), cond, {"A": True}, "leak")
    assert "%{" not in dc and f" {cond.corner.section}\n" in dc.splitlines()[1] + "\n"
    assert f".temp {cond.corner.temp:g}" in dc and "gmin=1e-18" in dc
    assert re.findall(r'echo "STATE (\S+) (.*)"', dc) == [("A", "leak=$&leak out=$&out")]
    v = cond.vdd
    assert f"Vin_a a 0 dc {v:g}\n" in dc and "Xdut a 0 0 vpwr vpwr y sky130_asy_sc_ulv__inv_1" in dc
    drv = C.dc_deck(_dut(), cond, {"A": False}, "drive", C.DC_OPTIONS[-1])
    assert "Vin_a a 0 dc 0\n" in drv and "Xdrv a 0 0 vpwr vpwr yforce sky130_asy_sc_ulv__inv_1" in drv
    assert re.findall(r'echo "STATE (\S+) (.*)"', drv) == [("!A", "drive=$&drive")] and "gmin=1e-16" in drv
    pts = [C.Point(0, "rise", 1, 2, 1e-6, 1e-9), C.Point(0, "rise", 4, 0, 2e-6, 1e-9)]
    tr = C.tran_deck(_dut(), cond, "A", {}, "rise", pts)
    assert "%{" not in tr and tr.count("\ntran ") == 2 and tr.count("destroy all") == 2
    assert f"alter cload = {cond.loads_pf[2] * 1e-12:.9g}" in tr
    ramp = cond.slews_ns[1] * 1e-9 / 0.6
    td = ramp * 0.05 + 1e-10
    assert f"[ 0 0 {td:.9g} 0 {td + ramp:.9g} {v:g} {td + ramp * 1.001:.9g} {v:g}" in tr
    assert f"meas tran tout when v(y)={v / 2:g} fall=1" in tr and f"meas tran tin when v(a)={v / 2:g} rise=1" in tr
    assert f"meas tran tlo when v(y)={0.2 * v:g} fall=1" in tr and f"meas tran thi when v(y)={0.8 * v:g} fall=1" in tr


def test_arcs_and_sense_come_from_the_function():
    inv = load_cell("inv_1")
    assert C._arcs(inv) == [("A", "Y", "negative_unate", {})]
    buf = replace(inv, function="Y = A")
    assert C._arcs(buf) == [("A", "Y", "positive_unate", {})]
    tr = C.tran_deck(replace(_dut(), cell=buf), C.liberty_corners()[0], "A", {}, "rise",
                     [C.Point(0, "rise", 0, 0, 1e-6, 1e-9)])
    assert f"when v(y)={C.liberty_corners()[0].vdd / 2:g} rise=1" in tr      # a buffer's output follows its input
    nand = replace(inv, function="Y = !(A & B)", inputs=("A", "B"))
    assert C._arcs(nand) == [("A", "Y", "negative_unate", {"B": True}), ("B", "Y", "negative_unate", {"A": True})]
    xor = replace(inv, function="Y = A ^ B", inputs=("A", "B"))
    with pytest.raises(AsyError, match="non-unate"):
        C._arcs(xor)


def test_result_round_trips_through_json(tmp_path):
    a = C.ArcChar("A", "Y", "negative_unate", {}, *[[[1.0, 2.0]]] * 8)
    ch = C.CornerChar("inv_1", "x", "tt_025C", "tt_025C_0v50", "tt", 25.0, 0.5, [1.0], [0.001, 0.002], 300.0, 0.03,
                      "src", "net", [a], {"!A": 1.0, "A": 3.0}, {"!A": 1.0, "A": 2.0}, {"A": (0.001, 0.002)},
                      (1.0, 0.001), 0, 3.75)
    back = C.CornerChar.from_json(ch.to_json())
    assert back == ch and back.cell_leakage_pw == 2.0
    assert C.when_text({"A": True, "B": False}) == "A&!B" and C._state_of("A&!B", replace(load_cell("inv_1"), inputs=("A", "B"))) == {"A": True, "B": False}


@pytest.fixture(scope="module")
def point():
    """tt at one table point of the committed Liberty (the middle one)."""
    cond = C.liberty_corners()[0]
    lib = L.read(L.view_path(cond.name))
    t = L.table(lib.one("cell", "sky130_asy_sc_ulv__inv_1").one("pin", "Y").one("timing").one("cell_fall"))
    i, j = len(t.index_1) // 2, len(t.index_2) // 2
    return replace(cond, slews_ns=(t.index_1[i],), loads_pf=(t.index_2[j],)), float(t.values[i, j])


def test_short_windows_are_retried_to_the_same_figure(monkeypatch, point):
    """Windows 8x too short: every point is re-run with longer windows until settled, and the
    figure equals the committed table's (1 %); with no retry allowed, the run fails."""
    cond, want = point
    monkeypatch.setattr(C, "WINDOW_TAUS", C.WINDOW_TAUS / 8)
    d = C.dut("inv_1")
    ch = C.characterise(d, [cond], step="char/test_retry", pool=2)[cond.name]
    assert ch.retries >= 1
    assert ch.arcs[0].cell_fall[0][0] == pytest.approx(want, rel=0.01)
    monkeypatch.setattr(C, "MAX_RETRIES", 0)
    with pytest.raises(ToolError, match="did not settle after 0 window increases"):
        C.characterise(d, [cond], step="char/test_retry", pool=2)


def test_a_netlist_that_does_not_do_its_function_is_refused(point):
    """The DC states are checked against the function: an inverter netlist under a buffer's
    function is refused, and so is the inverter with input and output swapped in its ports."""
    cond, _ = point
    net = extracted("inv_1", parasitics=True)
    sub = "sky130_asy_sc_ulv__inv_1"
    buf = C.Dut(replace(load_cell("inv_1"), function="Y = A"), net, sub, "wrong function")
    with pytest.raises(ToolError, match="the function gives"):
        C.characterise(buf, [cond], step="char/test_function", pool=1)
    text = net.read_text()
    swapped = text.replace(f".subckt {sub} A VGND VNB VPB VPWR Y", f".subckt {sub} Y VGND VNB VPB VPWR A")
    assert swapped != text
    d = C.run_dir("inv_1", C.STEP, "test_swapped")
    p = d / "swapped.spice"
    p.write_text(swapped)
    with pytest.raises(ToolError):
        C.characterise(C.Dut(load_cell("inv_1"), p, sub, "swapped"), [cond], step="char/test_swapped", pool=1)


def test_a_kit_cell_that_does_not_function_is_recorded_with_faults_ok(point):
    """With faults_ok (the datasheet's kit column) the inverter under a buffer's function is not
    refused: each state is a fault at the inverter's own level, leakage is measured, no arc is run."""
    cond, _ = point
    net = extracted("inv_1", parasitics=True)
    buf = C.Dut(replace(load_cell("inv_1"), function="Y = A"), net, "sky130_asy_sc_ulv__inv_1", "wrong function")
    ch = C.characterise(buf, [cond], step="char/test_faults", pool=1, faults_ok=True)[cond.name]
    got = {f.state: (f.level_v, f.want_v) for f in ch.faults}
    assert set(got) == {"!A", "A"} and ch.arcs == []
    assert got["!A"][0] == pytest.approx(cond.vdd, abs=1e-3) and got["!A"][1] == 0.0
    assert got["A"][0] == pytest.approx(0.0, abs=1e-3) and got["A"][1] == cond.vdd
    assert set(ch.leakage_pw) == {"!A", "A"} and all(v > 0 for v in ch.leakage_pw.values())
    assert C.CornerChar.from_json(ch.to_json()) == ch


def test_an_operating_point_that_did_not_converge_is_refused(monkeypatch, point):
    """When every method fails ngspice takes a short transient from zero as the operating point
    and says so only in its log: such a deck is run down DC_OPTIONS and refused after the last,
    though its figures look complete."""
    cond, _ = point
    d = C.dut("inv_1")

    calls = []

    def fake(jobs, pool=None):
        out = []
        for j in jobs:
            folder = C.run_dir(*j.folder)
            (folder / f"{j.name}.out").write_text(f"Warning: source stepping failed\n{C.TRANSIENT_OP}\n")
            out.append("STATE !A leak=1e-13 out=0.5 drive=1e-9\n")
            calls.append(j.folder)
        return out

    monkeypatch.setattr(C, "run_jobs", fake)
    with pytest.raises(ToolError, match=f"with any of {len(C.DC_OPTIONS)} option sets"):
        C.characterise(d, [cond], step="char/test_converge", pool=1)
    assert len(calls) == 2 * 2 * len(C.DC_OPTIONS)       # (leak, drive) x 2 states, each down the ladder
