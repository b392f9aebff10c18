"""The kit cell's Monte Carlo (asyield.kitcells.kit_mc), its mechanics with few samples: the
references are the kit's nand3_1 / nor3_1 from the kit GDS, each copy draws its own mismatch in the
kit's <section>_mm, the failure count is butterfly_snm's on the same curves, the same seed gives the
same counts (and another seed other draws), the cache returns what was computed.
The figures themselves (300 samples at every corner) are in the datasheets."""
from __future__ import annotations

import re

import numpy as np
import pytest

from asyield import kitcells as kc
from asyield.montecarlo import butterfly_snm
from asyield.simulate import device_instances, model_lib
from asyield.tech import load_tech
from asyield.topology import load_cell

CELL = "aoi21_1"                  # maps to the kit's a21oi_1; not symmetric, so 6 input conditions
SAMPLES = 20
BATCH = 10
CORNER = load_tech().corners[-1]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    a, b, c = (tmp_path_factory.mktemp(n) for n in ("a", "b", "c"))
    kw = dict(samples=SAMPLES, corners=(CORNER,), batch=BATCH)
    return {"a": (kc.kit_mc(CELL, cache=a, **kw), a), "b": (kc.kit_mc(CELL, cache=b, **kw), b),
            "again": (kc.kit_mc(CELL, cache=a, **kw), a), "seed2": (kc.kit_mc(CELL, cache=c, seed=2, **kw), c)}


def test_conditions_of_a_cell_not_symmetric():
    names = [c.name for c in kc.conditions(load_cell(CELL))]
    assert names == ["tied", "A1 (A2=1 B1=0)", "A2 (A1=1 B1=0)", "B1 (A1=0 A2=0)", "B1 (A1=0 A2=1)", "B1 (A1=1 A2=0)"]
    assert [c.name for c in kc.conditions(load_cell("nand3_1"))] == ["tied"]


def test_reference_and_cell_copies_are_the_kits(runs):
    r, base = runs["a"]
    assert r.kit_cell == "sky130_fd_sc_hd__a21oi_1"
    assert r.references == ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor3_1")
    w = r.corners[0]
    ref_decks = [d for d in w.decks if d.endswith("refs.spice")]
    cell_decks = [d for d in w.decks if d.endswith("cell.spice")]
    assert len(ref_decks) == len(cell_decks) == SAMPLES // BATCH
    for d in ref_decks + cell_decks:
        text = open(d).read()
        assert model_lib(f"{CORNER.section}_mm") in text.splitlines()      # the kit's *_mm section (FET copy)
        assert re.search(r"^\.options seed=\d+$", text, re.M)
        for inc in re.findall(r'^\.include "(.*)"$', text, re.M):
            assert "/_kit/sky130_fd_sc_hd__" in inc and inc.endswith(".pex.spice"), inc
    text = open(ref_decks[0]).read()
    calls = re.findall(r"^(X\S+) .* (\S+)$", text, re.M)
    assert {s for _, s in calls} == {"sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor3_1"}
    assert sum(s.endswith("nand3_1") for _, s in calls) == sum(s.endswith("nor3_1") for _, s in calls) == BATCH
    # the reference netlists are Magic extractions of the kit GDS with the kit's device models
    for inc in re.findall(r'^\.include "(.*)"$', text, re.M):
        sub = re.search(r"(sky130_fd_sc_hd__\w+)\.pex\.spice$", inc).group(1)
        devs = device_instances(inc, sub, set(kc.KIT_MODELS))
        assert {d.model for d in devs} == set(kc.KIT_MODELS)
        assert any(d.w > 0 for d in devs)
    # each copy drew its own mismatch: every parsed delvto differs (6 devices per reference copy)
    for who, n in (("refs", 2 * 6 * SAMPLES), ("cell", 6 * SAMPLES)):
        v = np.concatenate([w.delvto[f"{who}:{m}"] for m in kc.KIT_MODELS])
        assert v.size == n and np.unique(v).size == n


def test_failure_count_is_butterfly_snm_on_the_same_curves(runs):
    r, _ = runs["a"]
    w = r.corners[0]
    assert set(w.cell) == set(r.conditions) and set(w.refs) == {"high", "low"}
    for cond, y in w.cell.items():
        assert y.shape == (SAMPLES, w.vin.size) and w.refs["high"].shape == y.shape
        snm, bist = [], []
        for i in range(SAMPLES):
            a = butterfly_snm(w.vin, y[i], w.refs["high"][i])
            b = butterfly_snm(w.vin, y[i], w.refs["low"][i])
            snm.append(min(a[0], b[0]))
            bist.append(a[1] and b[1])
        snm, bist = np.array(snm), np.array(bist)
        assert np.array_equal(w.snm[cond], snm)
        assert w.fails_of(cond) == int(np.sum((snm <= 0) | ~bist))
    # the worst condition and corner are the ones with most failures, then the lowest mean/sd
    key = lambda c: (-w.fails_of(c), w.estimator_of(c))
    assert w.condition == min(w.snm, key=key)
    assert r.worst is w and w.fails == w.fails_of(w.condition)
    # a damaged reference (flat output) makes every sample fail, and the count says so
    flat = {"high": np.full_like(w.refs["high"], 0.25), "low": w.refs["low"]}
    snm, bist = kc.judge(w.vin, {"tied": w.cell["tied"]}, flat)
    assert np.all((snm["tied"] <= 0) | ~bist["tied"])


def test_same_seed_same_counts_other_seed_other_draws(runs):
    a, b, s2 = runs["a"][0].corners[0], runs["b"][0].corners[0], runs["seed2"][0].corners[0]
    assert not runs["a"][0].cached and not runs["b"][0].cached
    for k in a.delvto:
        assert np.array_equal(a.delvto[k], b.delvto[k])
        assert not np.array_equal(a.delvto[k], s2.delvto[k])
    for c in a.snm:
        assert np.array_equal(a.snm[c], b.snm[c]) and a.fails_of(c) == b.fails_of(c)


def test_the_cache_returns_the_run(runs):
    first, again = runs["a"][0], runs["again"][0]
    assert again.cached and not first.cached
    assert again.summary() == first.summary()
    for c in first.corners[0].snm:
        assert np.array_equal(first.corners[0].snm[c], again.corners[0].snm[c])


def test_unknown_kit_cell_is_refused_before_any_run(monkeypatch, tmp_path):
    from asyield.errors import InputError
    from asyield.spec import load_spec
    spec = load_spec()
    monkeypatch.setattr(kc, "load_spec", lambda: type(spec)(**{**spec.__dict__, "kit_cells": {CELL: "a21oi_7"}}))
    with pytest.raises(InputError, match=r"datasheet\.kit\.aoi21_1"):
        kc.kit_mc(CELL, samples=SAMPLES, corners=(CORNER,), batch=BATCH, cache=tmp_path)
    assert not list(tmp_path.glob("*.npz"))
