"""Constant-yield sizing (item h): the committed size is locally minimal, and at a supply low
enough that the floor fails the search grows to a passing, locally minimal design."""
from __future__ import annotations

import tomllib

import pytest

from asyield.size import evaluate, search, sized_cell, sizing_report_path
from asyield.spec import load_spec
from asyield.tech import load_tech
from asyield.topology import load_cell

LOW_VDD = 0.47      # measured: the 0.42/0.42 floor fails here at sf_125C (SNM mean/sd 2.58, 1/300 fail)
LOW_CORNER = "sf_125C"


@pytest.fixture(scope="module")
def report():
    return tomllib.loads(sizing_report_path("inv_1").read_text())


def test_report_is_for_the_spec(report):
    spec = load_spec()
    assert report["vdd"] == spec.vdd and report["samples"] >= spec.ci_samples and report["seed"] == spec.seed
    assert report["corners"] == [c.name for c in load_tech().corners]
    assert report["chosen"]["passed"] is True
    assert sized_cell("inv_1").widths() == report["chosen"]["widths"]


def test_committed_size_passes_and_is_locally_minimal(report):
    """Re-judge the committed size (passes) and every one-step shrink (below a floor, or fails)."""
    spec, tech = load_spec(), load_tech()
    cell = load_cell("inv_1")
    w = report["chosen"]["widths"]
    ev = evaluate(cell, w, spec.vdd, tech.corners, spec.ci_samples, spec.seed, spec, tech, "t_chosen")
    assert ev.passed, ev.why
    assert ev.snm_ratio == pytest.approx(report["chosen"]["snm_ratio"], rel=1e-3)
    for g in cell.groups:
        smaller = {**w, g.name: w[g.name] - 1}
        if smaller[g.name] < g.floor_steps:
            assert "below the floor" in report["minimality"][g.name]
            # where the floor binds, say which: the model's smallest bin (0.42 um) over difftap.2b (0.36 um)
            dev = tech.devices[g.device]
            assert g.floor_steps * tech.width_step == pytest.approx(max(dev.bin_floor, dev.rule_floor))
        else:
            e = evaluate(cell, smaller, spec.vdd, tech.corners, spec.ci_samples, spec.seed, spec, tech, f"t_{g.name}")
            assert not e.passed, e.why


def test_delay_limit_part_of_the_gate(report):
    """Just past the committed FO4 the sizing gate fails on delay; just inside it passes."""
    spec, tech = load_spec(), load_tech()
    cell, w = load_cell("inv_1"), report["chosen"]["widths"]
    fo4 = report["chosen"]["fo4_ns"]
    sf = (tech.corner("tt_025C"),)
    tight = evaluate(cell, w, spec.vdd, sf, 100, spec.seed, spec, tech, "t_tight", fo4_max_ns=fo4 * 0.99)
    loose = evaluate(cell, w, spec.vdd, sf, 100, spec.seed, spec, tech, "t_loose", fo4_max_ns=fo4 * 1.01)
    assert tight.yield_ok and not tight.delay_ok and not tight.passed
    assert loose.passed, loose.why


def test_search_grows_past_a_failing_floor():
    """At LOW_VDD, judged at the worst corner of the list there (sf_125C: slow nfet, fast pfet, hot)
    and with the delay limit lifted (it is specified at the library supply), the floor fails; the
    search grows to a passing design whose every one-step shrink fails the yield gate or hits a floor."""
    tech, spec = load_tech(), load_spec()
    floor_all = evaluate(load_cell("inv_1"), {"n": 42, "p": 42}, LOW_VDD, tech.corners, spec.ci_samples,
                         spec.seed, spec, tech, "t_floor_all", fo4_max_ns=float("inf"))
    assert floor_all.worst_corner == LOW_CORNER and not floor_all.passed, floor_all.why
    res = search("inv_1", vdd=LOW_VDD, corners=(tech.corner(LOW_CORNER),), fo4_max_ns=float("inf"))
    floor = res.history[0]
    assert floor.widths == {"n": 42, "p": 42} and not floor.passed, floor.why
    assert res.chosen.passed and res.chosen.widths != floor.widths
    assert res.chosen.widths["n"] > 42                     # slow nfet: the nfet grows
    evals = {tuple(sorted(e.widths.items())): e for e in res.history}
    cell = load_cell("inv_1")
    for g in cell.groups:
        smaller = {**res.chosen.widths, g.name: res.chosen.widths[g.name] - 1}
        if smaller[g.name] < g.floor_steps:
            assert "below the floor" in res.minimality[g.name]
        else:
            e = evals[tuple(sorted(smaller.items()))]
            assert not e.passed and not e.yield_ok, e.why   # forced below the yield size: the gate fails
