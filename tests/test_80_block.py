"""Issue #2 item l: a routed block of inv_1 (yosys, OpenROAD, OpenSTA, merged GDS, Magic and
KLayout DRC, netgen LVS), and the "Also" check of the block's constraints against the spec:
SDC (virtual clock, I/O delays, transition, load), derates, Liberty limits, corner-RC pairs.

The flow runs once per module (about 15 s); the damage cases rerun single steps on copies.
"""
from __future__ import annotations

import dataclasses
import re
import tomllib
from pathlib import Path

import gdstk
import pytest

from asyield import block
from asyield.paths import REPO, run_dir, write_atomic
from asyield.spec import load_spec
from asyield.tech import load_tech

SPEC = REPO / "spec" / "library.toml"
CORNERS = REPO / "tech" / "sky130A" / "corners.toml"
STEPS = ("synth", "place&route", "parasitics", "sta", "merge gds", "drc magic", "drc klayout", "extract", "lvs")


@pytest.fixture(scope="module")
def flow():
    f = block.new_flow()
    results = {r.step: r for r in block.run_block(flow=f)}
    return f, results


def _spec_doc() -> dict:
    return tomllib.loads(SPEC.read_text())


def _liberty_corners() -> list[dict]:
    """Read independently of asyield.tech: the corners with a Liberty view."""
    return [c for c in tomllib.loads(CORNERS.read_text())["corner"] if c["liberty"]]


# ------------------------------------------------------------------------------- the flow

@pytest.mark.parametrize("step", STEPS)
def test_block_step_passes(flow, step):
    _, results = flow
    assert step in results, f"{step} did not run; ran: {[str(r) for r in results.values()]}"
    assert results[step].passed, str(results[step])


def test_block_has_taps_fills_and_every_inverter(flow):
    f, results = flow
    d = results["place&route"].data
    n_inv = len(re.findall(r"~", re.sub(r"//.*", "", f.block.rtl.read_text())))
    assert d["cells"] == n_inv == results["synth"].data["cells"]
    assert d["taps"] > 0 and d["fills"] > 0
    lvs_report = Path(results["lvs"].data["report"]).read_text()
    assert f"Number of devices: {n_inv}" in lvs_report       # the block level compared all inverters


def test_sta_reports_the_chain(flow):
    """The worst setup path is the four-inverter chain a -> y at every Liberty corner, and the slow
    corner is slower than the typical one."""
    _, results = flow
    sc = results["sta"].data["scenes"]
    for c in _liberty_corners():
        p = sc[c["name"]]["setup"]
        assert (p["startpoint"], p["endpoint"]) == ("a", "y"), p
        assert p["path_delay"] > 0
    delays = {c: v["setup"]["path_delay"] for c, v in sc.items()}
    assert delays["ss_n40C"] > delays["tt_025C"], delays


# ------------------------------------------------------------------- constraints vs the spec

def _sdc_values(text: str) -> dict[str, object]:
    def one(rx: str) -> str:
        m = re.findall(rx, text, re.M)
        assert len(m) == 1, f"{rx!r} occurs {len(m)} times in the SDC"
        return m[0]
    clock, period = one(r"^create_clock -name (\S+) -period (\S+)\s*$")
    return {
        "clock": clock,
        "clock_has_source": bool(re.search(r"^create_clock.*\[get_ports", text, re.M)),
        "clock_period_ns": float(period),
        "input_delay_ns": float(one(rf"^set_input_delay (\S+) -clock {clock} \[all_inputs\]\s*$")),
        "output_delay_ns": float(one(rf"^set_output_delay (\S+) -clock {clock} \[all_outputs\]\s*$")),
        "input_transition_ns": float(one(r"^set_input_transition (\S+) \[all_inputs\]\s*$")),
        "output_load_pf": float(one(r"^set_load (\S+) \[all_outputs\]\s*$")),
        "derate_late": float(one(r"^set_timing_derate -late (\S+)\s*$")),
        "derate_early": float(one(r"^set_timing_derate -early (\S+)\s*$")),
        "units": one(r"^set_units -time (\S+) -capacitance (\S+)\s*$"),
    }


def test_sdc_matches_spec(flow):
    """The SDC OpenROAD and OpenSTA read: a virtual clock (no source port) at the spec's period,
    the spec's I/O delays, input transition, load and derates, in the spec's units."""
    f, results = flow
    doc = _spec_doc()
    got = _sdc_values(f.sdc.read_text())
    assert not got["clock_has_source"]
    for key, want in doc["sdc"].items():
        assert got[key] == pytest.approx(want, rel=0, abs=1e-9), key
    assert got["units"] == (doc["char"]["time_unit"].removeprefix("1"), doc["char"]["cap_unit"].removeprefix("1"))
    assert Path(results["sta"].data["sdc"]) == f.sdc
    assert f"set ::asy(sdc) {f.sdc}" in (Path(results["place&route"].data["dir"]) / "config.tcl").read_text()


def test_sdc_text_follows_the_spec():
    """sdc_text writes what the spec says, not a copy of today's numbers."""
    s = load_spec()
    changed = dataclasses.replace(s, sdc={**s.sdc, "clock_period_ns": 1234.5678, "derate_late": 1.125,
                                          "input_delay_ns": 7.25})
    got = _sdc_values(block.sdc_text(changed))
    assert (got["clock_period_ns"], got["derate_late"], got["input_delay_ns"]) == (1234.5678, 1.125, 7.25)
    assert got["output_delay_ns"] == s.sdc["output_delay_ns"]


def _liberty_numbers(text: str, key: str) -> list[float]:
    return [float(v) for v in re.findall(rf"\b{key}\s*:\s*([-0-9.eE+]+)\s*;", text)]


@pytest.mark.parametrize("corner", [c["name"] for c in _liberty_corners()])
def test_liberty_limits_match_spec(corner):
    """Every max_transition of the committed Liberty (default and pins) and the default
    max_capacitance are the spec's, in the spec's units; an output's own max_capacitance is at most
    the spec's (smaller where the cell's transition reaches max_transition sooner: test_71 checks the
    value against the tables and the bench)."""
    doc = _spec_doc()
    mv = f"{doc['supply']['vdd']:.3f}"           # the kit grammar: two decimals, three where the mV need them
    vdd = (mv[:-1] if mv.endswith("0") else mv).replace(".", "v")
    lib = REPO / "views" / f"{doc['library']}__{corner}_{vdd}.lib"
    assert lib.exists(), f"{lib} missing"
    text = lib.read_text()
    assert re.search(rf'time_unit\s*:\s*"{doc["char"]["time_unit"]}"', text)
    m = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    assert m and f"{float(m.group(1)):g}{m.group(2).lower()}" == doc["char"]["cap_unit"].lower()
    tr, cap = _liberty_numbers(text, "max_transition"), _liberty_numbers(text, "max_capacitance")
    assert tr and cap
    assert set(tr) == {doc["char"]["max_transition_ns"][corner]}, tr
    spec_cap = doc["char"]["max_capacitance_pf"]
    assert all(0 < c <= spec_cap for c in cap) and spec_cap in cap, cap
    assert _liberty_numbers(text, "default_max_transition") == [doc["char"]["max_transition_ns"][corner]]
    assert _liberty_numbers(text, "default_max_capacitance") == [doc["char"]["max_capacitance_pf"]]


def test_sta_corner_rc_pairs_match_corners(flow):
    """Each STA scene reads the Liberty of its corner and the SPEF extracted with the kit's
    OpenRCX rules of the RC corner corners.toml pairs it with."""
    _, results = flow
    scenes = results["sta"].data["scenes"]
    want = {c["name"]: c["rc"] for c in _liberty_corners()}
    assert set(scenes) == set(want)
    rcx_cfg = (Path(results["parasitics"].data["dir"]) / "config.tcl").read_text()
    pairs = re.search(r"set ::asy\(rc_corners\) \{(.*)\}", rcx_cfg).group(1).split()
    rules_of = {pairs[i]: (pairs[i + 1], pairs[i + 2]) for i in range(0, len(pairs), 3)}
    sta_dir = Path(results["sta"].data["dir"])
    for name, rc in want.items():
        sc = scenes[name]
        assert sc["rc"] == rc
        rules, spef = rules_of[rc]
        assert Path(rules).name == f"rules.openrcx.sky130A.{rc}.calibre"
        assert sc["spef"] == spef
        assert Path(sc["liberty"]).name.startswith(f"{load_spec().library}__{name}_")
        rpt = (sta_dir / f"sta_{name}_max.rpt").read_text()
        assert re.search(rf"^(Corner|Scene): {name}$", rpt, re.M), "the report is not of this scene"
    # The RC corners really differ: the max corner's wiring capacitance exceeds the nom one's.
    totals = {rc: sum(float(x) for x in re.findall(r"^\*D_NET \S+ (\S+)", Path(s).read_text(), re.M))
              for rc, (_, s) in rules_of.items()}
    assert totals["max"] > totals["nom"], totals


# ------------------------------------------------------------------------ gates, both sides

@pytest.mark.parametrize("sign", [+1, -1])
def test_sta_gate_just_past_zero_slack(flow, sign):
    """Rerun OpenSTA with the clock period moved so the worst setup slack is just above (must pass)
    or just below zero (must fail): 0.01 ns, or a few float32 steps of the arrival time if larger."""
    f, results = flow
    sc = results["sta"].data["scenes"]
    worst = min(v["setup"]["slack"] for v in sc.values())
    arrival = max(v["setup"]["arrival"] for v in sc.values())
    delta = sign * max(0.01, 2e-6 * arrival)
    s = load_spec()
    spec2 = dataclasses.replace(s, sdc={**s.sdc, "clock_period_ns": s.sdc["clock_period_ns"] - worst + delta})
    tag = "plus" if sign > 0 else "minus"
    d = run_dir(block.CELL, f"sta_edge_{tag}_sdc")
    sdc = write_atomic(d / "edge.sdc", block.sdc_text(spec2))
    r = block.sta(f, sdc=sdc, step=f"sta_edge_{tag}")
    got = min(v["setup"]["slack"] for v in r.data["scenes"].values())
    assert got == pytest.approx(delta, abs=abs(delta) / 2), r
    assert r.data["slack_ok"] is (sign > 0), str(r)
    assert r.passed is (sign > 0 and r.data["limits_ok"]), str(r)


def test_lvs_catches_one_changed_connection(flow):
    """The power-pin netlist with one inverter input moved to another net must not match."""
    f, results = flow
    text = f.verilog_pwr.read_text()
    inputs = re.findall(r"^\s*input (\w+);", text, re.M)
    internal = [n for n in re.findall(r"\.A\((\w+)\)", text) if n not in inputs]
    assert internal, "no inverter is driven by another"
    damaged, n = re.subn(rf"\.A\({internal[0]}\)", f".A({inputs[0]})", text, count=1)
    assert n == 1
    d = run_dir(block.CELL, "lvs_damage_src")
    bad = write_atomic(d / f.verilog_pwr.name, damaged)
    r = block.lvs(f.layout_spice, bad, f.block.top, f.views, step="lvs_damage")
    assert not r.passed, str(r)
    assert "match uniquely" not in r.why or "not" in r.why.lower()


def _with_li1_pair(src: Path, out: Path, gap: float) -> Path:
    """A copy of the block GDS with two li1 bars `gap` um apart in the empty die corner."""
    t = load_tech()
    w, length, x0, y0 = t.rule("li.1"), 1.0, 0.5, 0.5
    lib = gdstk.read_gds(str(src))
    top = {c.name: c for c in lib.cells}[block.load_block().top]
    layer, dt = t.layer("li1.drawing")
    for x in (x0, x0 + w + gap):
        top.add(gdstk.rectangle((x, y0), (x + w, y0 + length), layer=layer, datatype=dt))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


@pytest.mark.parametrize("steps_below, passes", [(0, True), (1, False)])
def test_block_drc_catches_a_spacing_cut(flow, steps_below, passes):
    """li1 bars at li.3 pass both DRC tools; one grid step closer, both fail."""
    f, _ = flow
    t = load_tech()
    gap = round(t.rule("li.3") - steps_below * t.grid, 6)
    tag = f"li3_minus{steps_below}"
    gds = _with_li1_pair(f.gds, run_dir(block.CELL, f"drc_damage_{tag}") / f"{f.block.top}.gds", gap)
    rm = block.drc_magic(gds, f.block.top, step=f"drc_magic_{tag}")
    rk = block.drc_klayout(gds, f.block.top, step=f"drc_klayout_{tag}")
    assert rm.passed is passes, str(rm)
    assert rk.passed is passes, str(rk)
