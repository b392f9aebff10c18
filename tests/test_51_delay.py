"""FO4 delay (the sizing loop's delay limit): inv_1 driving four copies of itself on the extracted
netlist, 50 %-50 %, input slew from a driver copy; the gate against spec.fo4_max_ns at spec.delay_corner."""
from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor

import pytest

from asyield import delay as dl
from asyield.montecarlo import workers
from asyield.paths import run_dir
from asyield.spec import load_spec
from asyield.tech import load_tech

CELL = "inv_1"
SPEC = load_spec()
TECH = load_tech()


@pytest.fixture(scope="module")
def measured(netlist):
    """FO4 at every Liberty corner (the delay corner among them) and at the two skewed corners."""
    names = {k.name for k in TECH.corners if k.liberty} | {SPEC.delay_corner, "sf_n40C", "fs_n40C"}
    jobs = {n: (netlist, TECH.corner(n)) for n in sorted(names)}
    with ThreadPoolExecutor(workers(len(jobs))) as ex:
        futs = {name: ex.submit(dl.fo4_delay, n, CELL, k, SPEC.vdd, run_dir(CELL, "delay", f"test/{name.replace(' ', '_')}"))
                for name, (n, k) in jobs.items()}
        return {name: f.result() for name, f in futs.items()}


def test_fo4_measured_at_the_liberty_corners(measured):
    for name, f in measured.items():
        print(f"\n{name}: tpLH {f.tplh_ns:.2f} ns, tpHL {f.tphl_ns:.2f} ns, 10-90 % slews in (rise, fall) "
              f"{f.slew_in_ns[0]:.1f}, {f.slew_in_ns[1]:.1f} ns, out {f.slew_out_ns[0]:.1f}, "
              f"{f.slew_out_ns[1]:.1f} ns, window {f.window_ns:.0f} ns")
        assert f.tplh_ns > 0 and f.tphl_ns > 0
        # two FO4 stages ahead of the DUT: its input edges are FO4 edges, i.e. like its own output's
        for s_in, s_out in zip(f.slew_in_ns, f.slew_out_ns):
            assert s_in == pytest.approx(s_out, rel=0.10)
        # the fine window holds many delays (the output settles between edges, checked in fo4_delay)
        assert f.window_ns > 5 * f.worst_ns
    assert measured[SPEC.delay_corner].worst_ns > measured["tt_025C"].worst_ns


def test_rise_and_fall_are_not_swapped(measured):
    """With a slow nfet and a fast pfet (sf_n40C) the output falls slower than it rises; with a fast
    nfet and a slow pfet (fs_n40C) the other way round (test_15_corners.py proves the corner names)."""
    sf, fs = measured["sf_n40C"], measured["fs_n40C"]
    assert sf.tphl_ns > sf.tplh_ns
    assert fs.tplh_ns > fs.tphl_ns


@pytest.mark.parametrize("factor,passes", [(0.999, False), (1.001, True)])
def test_gate_on_the_measured_delay_each_side(measured, factor, passes):
    f = measured[SPEC.delay_corner]
    spec = dataclasses.replace(SPEC, fo4_max_ns=f.worst_ns * factor)
    g = dl.delay_gate(f, spec)
    assert g.passed is passes, g.why


def test_spec_gate_reports_both_numbers(measured):
    g = dl.delay_gate(measured[SPEC.delay_corner], SPEC)
    print("\n" + str(g))
    assert f"{SPEC.fo4_max_ns:g} ns" in g.why and "tpLH" in g.why and "tpHL" in g.why


@pytest.mark.parametrize("tplh,tphl,passes", [
    (1.0, 1.000001, False),   # tpHL just past the limit
    (1.000001, 1.0, False),   # tpLH just past the limit
    (1.0, 0.999999, True),    # both just inside
    (0.5, 1.0, True),         # at the limit
])
def test_gate_limits_synthetic(tplh, tphl, passes):
    f = dl.Fo4(tplh * SPEC.fo4_max_ns, tphl * SPEC.fo4_max_ns, SPEC.delay_corner, SPEC.vdd)
    assert dl.delay_gate(f, SPEC).passed is passes


def test_gate_refuses_another_corner():
    other = next(k.name for k in TECH.corners if k.name != SPEC.delay_corner)
    g = dl.delay_gate(dl.Fo4(1.0, 1.0, other, SPEC.vdd), SPEC)
    assert not g.passed and SPEC.delay_corner in g.why


def test_a_failed_operating_point_is_rerun_once_with_the_shunt(netlist, monkeypatch, measured):
    """Where ngspice's operating point fails (gmin and source stepping), fo4_delay repeats the run once
    with delay.SHUNT and says so in the result; the shunt itself moves the delays by less than 0.5 %
    (half the fine step; inv_1 at tt, whose point converges either way). A run that converged is not
    repeated."""
    k = TECH.corner("tt_025C")
    plain = measured["tt_025C"]
    assert not plain.shunted
    seen = []
    real = dl.op_failed

    def first_fails(out):
        seen.append(real(out))
        return len(seen) == 1          # the first session's point "failed"

    monkeypatch.setattr(dl, "op_failed", first_fails)
    f = dl.fo4_delay(netlist, CELL, k, SPEC.vdd, run_dir(CELL, "delay", "test/shunted"))
    assert f.shunted and len(seen) == 1 and not seen[0]      # asked once; the real point had converged
    deck = (run_dir(CELL, "delay", "test/shunted", fresh=False) / "fo4.spice").read_text()
    assert dl.SHUNT in deck
    assert f.tplh_ns == pytest.approx(plain.tplh_ns, rel=0.005) and f.tphl_ns == pytest.approx(plain.tphl_ns, rel=0.005)


def test_op_failure_is_read_from_ngspice_words(tmp_path):
    out = tmp_path / "fo4.out"
    out.write_text("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n")
    assert dl.op_failed(out)
    out.write_text("Note: Starting source stepping\nNote: Transient op finished successfully\n")
    assert not dl.op_failed(out)
