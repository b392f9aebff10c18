"""Constant-yield sizing: every cell's committed size is what its layout gives, passes, and is locally
minimal (the next smaller drawable width of each group fails the yield or delay limit, or there is no
drawable width below); the references are sized by their own rule; the search itself grows past a
failing floor."""
from __future__ import annotations

import tomllib

import pytest

from asyield import montecarlo as mc
from asyield.size import evaluate, evaluate_pair, next_smaller, search, sized_cell, sizing_report_path
from asyield.spec import load_spec
from asyield.tech import load_tech
from asyield.topology import cell_names, load_cell

SPEC, TECH = load_spec(), load_tech()
REFS = mc.reference_names()
LOW_VDD = 0.47      # measured: inv_1's 0.42/0.42 floor fails here against the references (sf_125C)


def _report(cell: str) -> dict:
    return tomllib.loads(sizing_report_path(cell).read_text())


@pytest.mark.parametrize("cell", cell_names())
def test_cell_report_is_for_the_spec(cell):
    r = _report(cell)
    assert r["vdd"] == SPEC.vdd and r["samples"] >= SPEC.ci_samples and r["seed"] == SPEC.seed
    assert r["corners"] == [c.name for c in TECH.corners]
    assert r["chosen"]["passed"] is True and r["chosen"]["yield_ok"] and r["chosen"]["delay_ok"]
    assert sized_cell(cell).widths() == r["chosen"]["widths"]
    assert r["chosen"]["fo4_ns"] <= SPEC.fo4_limit_ns(load_cell(cell))
    if cell in REFS.values():
        assert r["chosen"]["binding_side"] == "pair"          # the references' rule: each against the other
    else:
        assert r["references"] == {"high": REFS["high"], "low": REFS["low"]}
        assert r["chosen"]["binding_side"] in ("high", "low")


@pytest.mark.parametrize("cell", cell_names())
def test_cell_committed_size_is_what_the_layout_gives(signoff, cell):
    """The committed figures are those of the committed layout: the CI gate re-run on it gives the
    same worst SNM mean/sd (same draws, same extraction)."""
    signoff.register("mc gate", mc.library_gate)
    g = signoff.get("mc gate", cell)
    assert g.passed, g.why
    assert g.data["estimator"] == pytest.approx(_report(cell)["chosen"]["snm_ratio"], rel=1e-3)


def _shrink(cell: str) -> dict[str, tuple[dict, object]]:
    """Each group's next smaller drawable width judged at the corner where the sizing saw it fail
    (one corner proves a failure), with the delay limit."""
    r = _report(cell)
    out = {}
    for key, m in r["minimality"].items():
        if not m["drawable"]:
            out[key] = (m, None)
            continue
        k = (TECH.corner(m["corner"]),)
        if cell in REFS.values():
            cells = {n: load_cell(n) for n in REFS.values()}
            both = {f"{n}.{g}": v for n in cells for g, v in _report(n)["chosen"]["widths"].items()}
            e = evaluate_pair(cells, {**both, key: m["width"]}, SPEC.vdd, k, SPEC.ci_samples, SPEC.seed,
                              SPEC, TECH, f"t_min_{key}")
        else:
            w = {**r["chosen"]["widths"], key: m["width"]}
            e = evaluate(load_cell(cell), w, SPEC.vdd, k, SPEC.ci_samples, SPEC.seed, SPEC, TECH, f"t_min_{key}")
        out[key] = (m, e)
    return out


@pytest.mark.parametrize("cell", cell_names())
def test_cell_is_locally_minimal(signoff, cell):
    """Every group one drawable step smaller fails (a stack forced below its yield size fails the gate),
    or no drawable width lies below it (the floor, or the gap between finger counts)."""
    signoff.register("minimality", _shrink)
    r = _report(cell)
    for key, (m, e) in signoff.get("minimality", cell).items():
        name = key.split(".", 1)[-1]
        owner = load_cell(key.split(".")[0]) if "." in key else load_cell(cell)
        if e is None:
            # not drawable one step down: the floor (the model's smallest bin), or no finger split
            assert "below the floor" in m["why"] or "no drawable width" in m["why"], m
            if "below the floor" in m["why"]:
                dev = TECH.devices[owner.group(name).device]
                assert owner.group(name).floor_steps * TECH.width_step == pytest.approx(max(dev.bin_floor, dev.rule_floor))
            else:
                sized = sized_cell(owner.name)
                got, _ = next_smaller(sized, sized.widths(), name, owner.group(name).floor_steps)
                assert got is None, (key, got)
            continue
        print(f"\n{cell} {key} at {m['width']} steps, {m['corner']}: {e.why}")
        assert not m["passed"] and not e.passed, e.why


def test_search_grows_past_a_failing_floor():
    """Below the supply, against the library's references, at the corner that binds there and with the
    delay limit lifted (it is specified at the library supply), inv_1's floor fails; the search grows
    to a passing design whose every next smaller drawable width fails or is not drawable."""
    k = (TECH.corner("sf_125C"),)
    floor = {g.name: g.floor_steps for g in load_cell("inv_1").groups}
    res = search("inv_1", vdd=LOW_VDD, corners=k, fo4_max_ns=float("inf"), samples=SPEC.ci_samples)
    first = res.history[0]
    assert first.widths == floor and not first.passed, first.why
    assert res.chosen.passed and res.chosen.widths != floor
    assert res.chosen.widths["n"] > floor["n"]                   # slow nfet: the nfet grows
    for g, m in res.minimality.items():
        assert not m["passed"], (g, m)


@pytest.mark.parametrize("cell,depth", [("inv_1", 1), ("nand2_1", 2), ("nor3_1", 3), ("aoi21_1", 2)])
def test_delay_limit_scales_with_the_longest_series_path(cell, depth):
    assert SPEC.fo4_limit_ns(load_cell(cell)) == SPEC.fo4_max_ns * depth


def test_delay_limit_part_of_the_gate():
    """Just past inv_1's committed FO4 the sizing gate fails on delay; just inside it passes."""
    r = _report("inv_1")
    cell, w, fo4 = load_cell("inv_1"), r["chosen"]["widths"], r["chosen"]["fo4_ns"]
    tt = (TECH.corner("tt_025C"),)
    tight = evaluate(cell, w, SPEC.vdd, tt, 100, SPEC.seed, SPEC, TECH, "t_tight", fo4_max_ns=fo4 * 0.99)
    loose = evaluate(cell, w, SPEC.vdd, tt, 100, SPEC.seed, SPEC, TECH, "t_loose", fo4_max_ns=fo4 * 1.01)
    assert tight.yield_ok and not tight.delay_ok and not tight.passed
    assert loose.passed, loose.why
