"""The supply (issue 6, items 2-4): the committed sweep table (reports/supply/sweep.toml) against
the spec and the committed sizes, and the constant-yield chain re-simulated at the chosen point and
one step either side (E_op within 2 % of the table). The sweep itself is not rerun (`make supply`).
Each check has a damaged input just past its limit that must fail."""
from __future__ import annotations

import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from asyield import supply as sp
from asyield.chain import run_chain
from asyield.errors import InputError
from asyield.montecarlo import reference_names
from asyield.paths import workers
from asyield.size import sized_cell
from asyield.spec import load_spec

SPEC = load_spec()
HEAD, POINTS = sp.load_table()
BY_V = {round(p.vdd, 3): p for p in POINTS}


def _neighbours() -> list[float]:
    """The chosen point and one step either side (where the table has them)."""
    v, step = round(SPEC.vdd, 3), SPEC.sweep.step
    return [round(v + k * step, 3) for k in (-1, 0, 1) if round(v + k * step, 3) in BY_V]


def _row(v: float) -> sp.Figures:
    """The chain the CI re-simulates at v: the constant-yield one, or where no size passes there (the
    table says why) the minimum one."""
    p = BY_V[v]
    return p.constant_yield if p.constant_yield is not None else p.minimum


@pytest.fixture(scope="module")
def rerun() -> dict[float, sp.Figures]:
    """The chains of _row at the table's widths of the chosen point and its neighbours."""
    vs = _neighbours()

    def one(v: float) -> sp.Figures:
        return sp.Figures.of(run_chain(_row(v).widths, v, tag="ci"), SPEC.sweep.alphas)

    with ThreadPoolExecutor(max_workers=workers(len(vs))) as ex:
        return dict(zip(vs, ex.map(one, vs)))


def test_table_covers_the_sweep():
    """Every supply of the spec's sweep is a row, and every row has its minimum chain."""
    assert [round(p.vdd, 3) for p in POINTS] == sp.sweep_supplies(SPEC)
    assert all(p.minimum is not None for p in POINTS), [p.vdd for p in POINTS if p.minimum is None]
    assert HEAD["alphas"] == list(SPEC.sweep.alphas)


def test_chosen_point_has_both_neighbours():
    assert len(_neighbours()) == 3, _neighbours()


@pytest.mark.parametrize("k", [-1, 0, 1], ids=["below", "chosen", "above"])
def test_e_op_resimulated_within_2_percent(rerun, k):
    """The constant-yield chain at the table's widths (the minimum chain where no size passes, which
    the table must then say why) gives the table's E_op at every alpha within 2 %."""
    v = round(SPEC.vdd + k * SPEC.sweep.step, 3)
    assert BY_V[v].constant_yield is not None or BY_V[v].why, v
    r = sp.check_e_op(_row(v), rerun[v], v)
    assert r.passed, r.why


@pytest.mark.parametrize("factor,ok", [(1.021, False), (0.979, False), (1.019, True), (0.981, True)])
def test_e_op_check_just_past_its_limit(rerun, factor, ok):
    """A table entry 2.1 % off (either way) fails; 1.9 % passes (against the re-simulated chain)."""
    v = round(SPEC.vdd, 3)
    got = rerun[v]
    row = dataclasses.replace(got, e_op_fj={a: e * factor for a, e in got.e_op_fj.items()})
    assert sp.check_e_op(row, got, v).passed is ok


def test_e_op_check_catches_other_widths(rerun):
    v = round(SPEC.vdd, 3)
    got = rerun[v]
    row = dataclasses.replace(got, widths={k: w + 1 for k, w in got.widths.items()})
    assert not sp.check_e_op(row, got, v).passed


def test_chosen_supply_is_the_minimum():
    r = sp.check_choice(HEAD, POINTS, SPEC)
    assert r.passed, r.why


def test_choice_check_fails_off_the_minimum():
    """The spec's supply one step off the minimum, or the table's E_op nudged so that a neighbour
    is lower by the least amount, must fail."""
    best = r0 = sp.check_choice(HEAD, POINTS, SPEC).data["best"]
    for k in (-1, 1):
        v = round(best + k * SPEC.sweep.step, 3)
        if v in BY_V:
            assert not sp.check_choice({**HEAD, "chosen": v}, POINTS, dataclasses.replace(SPEC, vdd=v)).passed
    a = sp.alpha_key(SPEC.sweep.alpha)
    for k in (-1, 1):
        v = round(r0 + k * SPEC.sweep.step, 3)
        if v not in BY_V or BY_V[v].constant_yield is None:
            continue
        lower = BY_V[best].constant_yield.e_op_fj[a] * (1 - 1e-6)
        pts = [dataclasses.replace(p, constant_yield=dataclasses.replace(
            p.constant_yield, e_op_fj={**p.constant_yield.e_op_fj, a: lower})) if round(p.vdd, 3) == v else p
               for p in POINTS]
        assert not sp.check_choice(HEAD, pts, SPEC).passed


def test_choice_check_fails_at_another_alpha():
    other = next(a for a in SPEC.sweep.alphas if a != SPEC.sweep.alpha)
    assert not sp.check_choice({**HEAD, "alpha": other}, POINTS, SPEC).passed


def test_inverter_widths_are_the_committed_inv_1():
    committed = {c: sized_cell(c).widths() for c in ("inv_1", *reference_names(SPEC).values())}
    r = sp.check_inv(POINTS, SPEC, committed)
    assert r.passed, r.why
    bad = {**committed, "inv_1": {k: w + 1 for k, w in committed["inv_1"].items()}}
    assert not sp.check_inv(POINTS, SPEC, bad).passed


def test_delay_limit_follows_its_rule():
    """spec [delay] fo4_max_ns is the rule at the chosen supply: fo4_floor_ratio x inv_1's FO4 at
    its floors (measured now), rounded up to 10 ns; the table's floor FO4 there agrees within 1 %."""
    floor_ns, limit = sp.delay_limit_ns(SPEC.vdd, SPEC)
    assert SPEC.fo4_max_ns == limit, (SPEC.fo4_max_ns, limit, floor_ns)
    assert abs(BY_V[round(SPEC.vdd, 3)].fo4_floor_ns / floor_ns - 1) < 0.01


def test_spec_supply_is_not_provisional():
    assert not SPEC.vdd_provisional


@pytest.mark.parametrize("damage,entry", [
    ({"lo": 0.7, "hi": 0.3}, "supply.sweep"),
    ({"step": 0.03}, "supply.sweep"),
    ({"alpha": 0.2}, "supply.sweep.alpha"),
    ({"alphas": []}, "supply.sweep.alphas"),
    ({"alphas": [0.1, 1.5], "alpha": 0.1}, "supply.sweep.alphas"),
])
def test_malformed_sweep_is_refused(tmp_path, damage, entry):
    text = SPEC.path.read_text()
    start = text.index("\n[supply.sweep]\n") + 1
    end = text.index("\n[", start + 1)
    sw = dict(lo=0.30, hi=0.70, step=0.025, alphas=[0.1, 0.5, 1.0], alpha=0.5) | damage
    body = "[supply.sweep]\n" + "\n".join(f"{k} = {v}" for k, v in sw.items()) + "\n"
    p = tmp_path / "library.toml"
    p.write_text(text[:start] + body + text[end:])
    from asyield.spec import load_spec as load
    with pytest.raises(InputError, match=entry.replace(".", r"\.")):
        load(p)


def test_table_is_finite_where_sized():
    for p in POINTS:
        if p.constant_yield is not None:
            assert p.inv and p.references and all(math.isfinite(e) for e in p.constant_yield.e_op_fj.values())
        else:
            assert p.why, p.vdd
