"""The chain bench (asyield.chain, issue 6 item 1): inv_1 at its committed size at the supply, every figure
against a second route (T_chain and each stage's delay against asyield.delay's FO4 bench; E_dyn per
edge, P_leak per state and E_op against the committed Liberty), damaged chains the routes must
catch, the measurement on synthetic waveforms with known answers, the window retry, and bad input."""
from __future__ import annotations

import dataclasses
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from asyield import chain as ch
from asyield.errors import InputError, ToolError
from asyield.paths import workers
from asyield.size import sized_cell
from asyield.spec import load_spec
from asyield.tech import load_tech
from asyield.topology import load_cell

REPO = Path(__file__).resolve().parent.parent
CELL = "inv_1"
VDD = load_spec().vdd         # the library's supply: the committed Liberty is at it
WIDTHS = sized_cell(CELL).widths()

# Damaged benches, each with the checks (by name prefix) that must fail on it.
DAMAGE = {
    "ten_stages": (ch.Bench(stages=10), ["T_chain, input rising", "T_chain, input falling", "stage delays",
                                         "E_dyn, input falling", "P_leak, input high"]),
    "no_dummies": (ch.Bench(dummies=0), ["T_chain, input rising", "T_chain, input falling", "stage delays",
                                         "E_dyn, input rising", "E_dyn, input falling"]),
    "dummies_counted": (ch.Bench(dummies_counted=True), ["P_leak, input low", "P_leak, input high",
                                                         "E_dyn, input rising", "E_dyn, input falling"]),
    "no_wires": (ch.Bench(wires=False), ["T_chain, input rising", "T_chain, input falling",
                                         "E_dyn, input rising", "E_dyn, input falling"]),
    "last_unloaded": (ch.Bench(last_loaded=False), ["stage delays"]),
}


@pytest.fixture(scope="module")
def runs():
    """Every chain and route the tests judge, side by side (ASYIELD_JOBS caps the pool): the bench
    as specified, a wire-free one, the damaged ones, and the specified one with a 4x window."""
    jobs = {"good": lambda: ch.run_chain(WIDTHS, VDD),
            "long": lambda: ch.run_chain(WIDTHS, VDD, tag="long", k_window=4 * ch.K_WINDOW),
            "fo4": lambda: ch.fo4_route(WIDTHS, VDD, ch.Bench()),
            "fo4_nowire": lambda: ch.fo4_route(WIDTHS, VDD, ch.Bench(wires=False))}
    jobs |= {k: (lambda b=b, k=k: ch.run_chain(WIDTHS, VDD, b, tag=k)) for k, (b, _) in DAMAGE.items()}
    with ThreadPoolExecutor(workers(len(jobs))) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        out = {k: f.result() for k, f in futs.items()}
    out["lib"] = ch.liberty_route(VDD, ch.Bench(), out["good"].wire_ff)
    return out


def _failed(results) -> set[str]:
    return {r.step for r in results if not r.passed}


def test_the_chain_as_specified_passes_every_route(runs):
    c = runs["good"]
    print("\n" + "\n".join(ch.figures(c)))
    results = ch.check_routes(c, runs["fo4"], runs["lib"])
    for r in results:
        print(r)
    assert not _failed(results), [str(r) for r in results if not r.passed]
    # every figure is checked: 2 edges of T, the stage delays, 2 edges of E, 2 states of P, 3 alphas
    assert len(results) == 2 + 1 + 2 + 2 + len(ch.ALPHAS)
    assert len(c.stage_delays_ns) == ch.STAGES and len(c.stage_leak_pw) == ch.STAGES
    assert c.bench == ch.Bench() and c.corner == "tt_025C" and c.vdd == VDD
    # the wire: met1 from Y to the next stage's A past three abutted dummies, a fraction of a fF
    assert c.wire_um > 3 * 1.38 and 0.1 < c.wire_ff < 1.0
    # the figures the report gives follow from the per-edge and per-state ones
    assert c.t_chain_ns == pytest.approx((c.t_rise_ns + c.t_fall_ns) / 2)
    assert c.e_op_fj(1.0) == pytest.approx(c.e_dyn_fj + c.p_leak_pw * c.t_chain_ns * 1e-6)


def test_a_wire_free_chain_matches_the_fo4_bench_without_wires(runs):
    """The FO4 route holds with the pins joined ideally too (asyield.delay's own bench)."""
    results = ch.check_routes(runs["no_wires"], runs["fo4_nowire"], runs["lib"])
    t_checks = [r for r in results if r.step.startswith(("T_chain", "stage delays"))]
    for r in t_checks:
        print(r)
    assert len(t_checks) == 3 and all(r.passed for r in t_checks)


@pytest.mark.parametrize("damage", sorted(DAMAGE))
def test_a_damaged_chain_fails_its_routes(runs, damage):
    """Each damaged chain, checked against the routes of the bench it claims to be (11 stages, FO4,
    wires, only the stages' supplies), fails the checks that see its damage."""
    _, must_fail = DAMAGE[damage]
    results = ch.check_routes(runs[damage], runs["fo4"], runs["lib"])
    failed = _failed(results)
    for r in results:
        print(r)
    missing = [m for m in must_fail if not any(f.startswith(m) for f in failed)]
    assert not missing, f"{damage}: these checks passed on the damaged chain: {missing}"


@pytest.mark.parametrize("figure", ["t_rise_ns", "t_fall_ns", "e_rise_fj", "e_fall_fj", "p_low_pw", "p_high_pw"])
@pytest.mark.parametrize("side", [-1, 1])
def test_each_check_fails_just_past_its_tolerance_and_passes_just_inside(runs, figure, side):
    """The chain's figure moved to just past its route's tolerance fails that check (and E_op where
    it moves it enough), just inside passes: no check is wider than it says."""
    c, fo4, lib = runs["good"], runs["fo4"], runs["lib"]
    kind, e = figure[0], (0 if figure.split("_")[1] in ("rise", "low") else 1)
    want = {"t": fo4.t_ns, "e": lib.e_fj, "p": lib.p_pw}[kind][e]
    tol = {"t": ch.TOL_FO4, "e": ch.TOL_LIB_E, "p": ch.TOL_LIB_P}[kind]
    name = {"t": "T_chain", "e": "E_dyn", "p": "P_leak"}[kind]
    for factor, passes in ((1.001, False), (0.999, True)):
        moved = dataclasses.replace(c, **{figure: want * (1 + side * tol * factor)})
        r = next(x for x in ch.check_routes(moved, fo4, lib) if x.step.startswith(name) and
                 x.step.endswith(("rising", "low") if e == 0 else ("falling", "high")))
        assert r.passed is passes, r


@pytest.mark.parametrize("alpha", ch.ALPHAS)
def test_e_op_check_fails_past_its_tolerance(runs, alpha):
    c, fo4, lib = runs["good"], runs["fo4"], runs["lib"]
    want = ch.e_op(alpha, sum(lib.e_fj) / 2, sum(lib.p_pw) / 2, sum(fo4.t_ns) / 2)
    # E_op moves with E_dyn: scale both edges so E_op lands just past / just inside the tolerance
    for factor, passes in ((1.001, False), (0.999, True)):
        target = want * (1 + ch.TOL_E_OP * factor)
        leak = c.p_leak_pw * c.t_chain_ns * 1e-6
        k = (target - leak) / (alpha * c.e_dyn_fj)
        moved = dataclasses.replace(c, e_rise_fj=c.e_rise_fj * k, e_fall_fj=c.e_fall_fj * k)
        r = next(x for x in ch.check_routes(moved, fo4, lib) if x.step == f"E_op(alpha={alpha:g})")
        assert r.passed is passes, r


def test_leakage_removal_makes_e_dyn_independent_of_the_window(runs):
    """A 4x longer window draws P_leak x the extra time more (the raw energy grows by it within 5 %),
    while E_dyn, leakage removed, stays within 0.1 %: the removal takes out the leakage and only it."""
    a, b = runs["good"], runs["long"]
    assert b.window_ns > 3.5 * a.window_ns
    extra = (b.window_ns - a.window_ns)
    for raw_a, raw_b, dyn_a, dyn_b, p_after in ((a.e_raw_rise_fj, b.e_raw_rise_fj, a.e_rise_fj, b.e_rise_fj, a.p_high_pw),
                                                (a.e_raw_fall_fj, b.e_raw_fall_fj, a.e_fall_fj, b.e_fall_fj, a.p_low_pw)):
        grown = raw_b - raw_a
        print(f"\nraw {raw_a:.5f} -> {raw_b:.5f} fJ (+{grown:.5f}, P_leak x extra {p_after * extra * 1e-6:.5f}); "
              f"E_dyn {dyn_a:.5f} -> {dyn_b:.5f} fJ")
        assert grown == pytest.approx(p_after * extra * 1e-6, rel=0.05)
        assert grown > 10 * abs(dyn_b - dyn_a)
        assert dyn_b == pytest.approx(dyn_a, rel=1e-3)
    assert b.t_chain_ns == pytest.approx(a.t_chain_ns, rel=1e-3)
    assert (b.p_low_pw, b.p_high_pw) == (a.p_low_pw, a.p_high_pw)


def test_leakage_matches_the_liberty_state_by_state(runs):
    """Each stage leaks what the Liberty gives for its input state (stage 1's input is the chain's)."""
    from asyield import liberty
    from asyield.spec import load_spec
    g = liberty.read_cell(liberty.view_path(load_tech().corner("tt_025C").full(VDD)), load_spec().cell_name(CELL))
    leak = {str(x.get("when")).strip('"'): x.num("value") for x in g.sub("leakage_power")}
    for k, (low, high) in enumerate(runs["good"].stage_leak_pw, 1):
        a_low = "!A" if k % 2 else "A"
        a_high = "A" if k % 2 else "!A"
        assert low == pytest.approx(leak[a_low], rel=ch.TOL_LIB_P)
        assert high == pytest.approx(leak[a_high], rel=ch.TOL_LIB_P)


# ---------------------------------------------------------------------------------------------
# The measurement on synthetic waveforms with known answers (no simulator)

def _synthetic(stages=3, vdd=0.5, t1=1e-9, window=200e-9, q=(1e-15, 2e-15, 3e-15), tail=0.0, short_by=0.0):
    """Nodes n0..nN switching 10 ns apart (n0 at 5 ns after each edge, 2 ns ramps); each stage's
    current: its static current (low state 1 nA x k, high 2 nA x k) switching at its output's
    crossing, plus a 2 ns triangle of charge q[k] there; `tail` adds a constant current over the
    last fifth of each window; `short_by` leaves the last node that far from its rail."""
    t = np.linspace(0, t1 + 2 * window, 400001)
    i_low = np.array([1e-9 * (k + 1) for k in range(stages)])
    i_high = np.array([2e-9 * (k + 1) for k in range(stages)])
    v = np.zeros((stages + 1, len(t)))
    i = np.zeros((stages, len(t)))
    for k in range(stages + 1):
        lvl0 = 0.0 if k % 2 == 0 else vdd
        wave = np.full_like(t, lvl0)
        for e, a in enumerate((t1, t1 + window)):
            tc = a + 5e-9 + 10e-9 * k
            frm, to = (lvl0, vdd - lvl0) if e == 0 else (vdd - lvl0, lvl0)
            ramp = np.clip((t - (tc - 1e-9)) / 2e-9, 0, 1)
            wave = np.where(t >= a, frm + (to - frm) * ramp, wave)
        if k == stages:
            wave = np.where(t > t1 + window - 20e-9, wave - short_by, wave)
        v[k] = wave
        if k:
            cur = np.where(t < t1 + 5e-9 + 10e-9 * k, i_low[k - 1], i_high[k - 1])
            cur = np.where(t < t1 + window + 5e-9 + 10e-9 * k, cur, i_low[k - 1])
            for a in (t1, t1 + window):
                tc = a + 5e-9 + 10e-9 * k
                cur = cur + q[k - 1] / 1e-9 * np.clip(1 - np.abs(t - tc) / 1e-9, 0, None)
                cur = cur + np.where((t > a + window * 0.8) & (t <= a + window), tail, 0.0)
            i[k - 1] = cur
    return ch.Waves(t, v, i), i_low, i_high


def _measure(w, lo, hi, vdd=0.5):
    """measure() with the synthetic nodes' ideal levels as the operating points."""
    v_low = np.array([0.0 if k % 2 == 0 else vdd for k in range(w.v.shape[0])])
    return ch.measure(w, vdd, 1e-9, 200e-9, lo, hi, v_low, vdd - v_low)


def test_measure_recovers_known_figures():
    w, lo, hi = _synthetic()
    m = _measure(w, lo, hi)
    assert m.settled, m.why
    assert m.t_ns == pytest.approx((30.0, 30.0), rel=1e-6)
    for k in range(3):
        assert m.stage_delays_ns[k] == pytest.approx((10.0, 10.0), rel=1e-6)
    # E_dyn: the triangles only (0.5 V x 6e-15 C = 3 fJ per edge); raw adds the static currents
    assert m.e_fj == pytest.approx((3.0, 3.0), rel=1e-4)
    assert m.e_raw_fj[0] > 3.0 * 1.01
    assert m.p_pw == pytest.approx((0.5 * 6e-9 * 1e12, 0.5 * 12e-9 * 1e12))


def test_measure_refuses_an_unsettled_output():
    w, lo, hi = _synthetic(short_by=0.002)         # 0.4 % of VDD off the rail at the windows' ends
    m = _measure(w, lo, hi)
    assert not m.settled and "n3" in m.why


def test_measure_refuses_energy_drawn_at_the_windows_end():
    # 40 ns x I x 0.5 V x 3 stages beyond leakage, against E_dyn 3 fJ (and the tail itself in it)
    w, lo, hi = _synthetic(tail=4e-11)              # 2.4 aJ: 0.08 % of E_dyn, within SETTLE_E (0.1 %)
    m = _measure(w, lo, hi)
    assert m.settled, m.why
    w, lo, hi = _synthetic(tail=6e-11)              # 3.6 aJ: 0.12 %
    m = _measure(w, lo, hi)
    assert not m.settled and "last fifth" in m.why


@pytest.mark.parametrize("off,fails", [(0.099, False), (0.101, True)])
def test_a_chain_that_does_not_hold_its_levels_is_refused(tmp_path, off, fails):
    """Operating-point levels more than 10 % of VDD from the logic level (node k low with the input
    low when k is even) mean the chain does not work at that supply: refused, naming the node."""
    vdd = 0.3
    v_low = np.array([0.0 if k % 2 == 0 else vdd for k in range(12)])
    v_bad = v_low.copy()
    v_bad[5] = vdd * (1 - off)                      # n5 is high with the input low
    if fails:
        with pytest.raises(ToolError, match="node n5"):
            ch.check_levels(v_bad, vdd - v_low, vdd, tmp_path)
        with pytest.raises(ToolError, match="input high, node n5"):
            ch.check_levels(v_low, vdd - v_bad, vdd, tmp_path)
    else:
        ch.check_levels(v_bad, vdd - v_bad, vdd, tmp_path)


def test_a_window_too_short_is_retried_longer_by_count(runs, monkeypatch):
    """A first fine window of half the chain's delay does not hold the edge: the run is repeated
    with a window WINDOW_GROWTH times longer (by count), and its figures are those of the settled
    run; with no retry left, the run fails naming why."""
    good = runs["good"]
    c = ch.run_chain(WIDTHS, VDD, tag="retry", k_window=0.5)
    assert c.sessions >= 2
    assert c.window_ns == pytest.approx(0.5 * ch.WINDOW_GROWTH ** (c.sessions - 1) / ch.K_WINDOW * good.window_ns,
                                        rel=1e-6)
    assert c.t_chain_ns == pytest.approx(good.t_chain_ns, rel=1e-3)
    assert c.e_dyn_fj == pytest.approx(good.e_dyn_fj, rel=2e-3)
    monkeypatch.setattr(ch, "WINDOW_TRIES", 1)
    with pytest.raises(ToolError, match="did not settle in 1 session"):
        ch.run_chain(WIDTHS, VDD, tag="retry_fail", k_window=0.5)


def test_the_wire_capacitance_is_magics_and_grows_with_length(tmp_path):
    """The wire between stages: Magic's capacitance-only extraction of a drawn met1 wire, twice as
    long giving about twice the capacitance (the ends' fringe aside: within 5 %)."""
    from asyield.extract import wire_capacitance
    from asyield.tech import load_tech
    t = load_tech()
    c = [wire_capacitance(ch._draw_wire(tmp_path / f"w{n}" / "wire.gds", n * 4.6, t), "wire", tmp_path / f"w{n}",
                          ("W",)) for n in (1, 2)]
    print(f"\nmet1 4.6 um: {c[0] * 1e15:.4f} fF, 9.2 um: {c[1] * 1e15:.4f} fF")
    assert 0.05e-15 < c[0] < 1e-15
    assert c[1] == pytest.approx(2 * c[0], rel=0.05)


# ---------------------------------------------------------------------------------------------
# Bad input

TOPO = "cells/inv_1/topology.toml"


@pytest.mark.parametrize("widths,entry,text", [
    ({"n": 42.5, "p": 42}, "group n width_steps", "off the 0.01 um grid"),
    ({"n": 42, "p": 41}, "group p floor_steps", "below the floor"),
    ({"n": 42, "p": 42, "q": 42}, "group q", "no such device group"),
    ({"n": 42}, "group p width_steps", "no width given"),
    ({"n": True, "p": 42}, "group n width_steps", "whole number"),
    ({"n": 52, "p": 42}, "widths n52_p42", "not drawable"),
])
def test_bad_widths_name_the_file_and_entry(widths, entry, text):
    with pytest.raises(InputError) as e:
        ch.run_chain(widths, VDD)
    assert e.value.path.endswith(TOPO) and e.value.entry == entry and text in str(e.value)


@pytest.mark.parametrize("text,ok", [("n=42,p=42", {"n": 42, "p": 42}), ("n=0.42um,p=0.84um", {"n": 42, "p": 84}),
                                     ("n=0.425um,p=42", None), ("n=0.41um,p=42", None), ("n=x,p=42", None)])
def test_parse_widths(text, ok):
    cell = load_cell(CELL)
    if ok is None:
        with pytest.raises(InputError) as e:
            ch.parse_widths(text, cell)
        assert e.value.path.endswith(TOPO)
    else:
        assert ch.parse_widths(text, cell) == ok


def test_unknown_or_unfit_cell_and_bad_supply():
    from asyield import liberty
    with pytest.raises(InputError, match=r"cells/nand9_1/topology.toml: nand9_1: unknown cell"):
        ch.run_chain(None, VDD, cell="nand9_1")
    with pytest.raises(InputError, match=r"cells/nand2_1/topology.toml: function: .*needs an inverter"):
        ch.run_chain(None, VDD, cell="nand2_1")
    for v in (0.0, -0.5, 2.5, math.nan):
        with pytest.raises(InputError, match="--vdd"):
            ch.run_chain(WIDTHS, v)
    with pytest.raises(InputError, match="nom_voltage"):
        ch.liberty_route(round(VDD + 0.1, 3), lib_path=liberty.view_path(load_tech().corner("tt_025C").full(VDD)))
    with pytest.raises(InputError, match="does not exist"):
        ch.liberty_route(round(VDD + 0.013, 3))


def test_cli_refuses_bad_widths_with_exit_2(tmp_path):
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "PDK_ROOT": os.environ["PDK_ROOT"]}
    p = subprocess.run([sys.executable, "-m", "asyield", "chain", "--widths", "n=41,p=42"], cwd=REPO, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 2 and TOPO in p.stderr and "group n floor_steps" in p.stderr, p.stderr
