"""Issue 6 item 5: the bounded yield estimator (asyield.estimate) and the gate behind the spec.

No ngspice here: the samples are synthetic with known failure rates. Deterministic samples are
quantile samples (the distribution's quantiles at Blom's plotting positions), so their mean/sd and
tail are those of the distribution up to the sampling grid, and no test depends on a lucky draw;
the tests of the confidence and of the tail check's rejection rate draw from fixed streams.
reports/estimator.md holds the validation against 10,000-sample plain Monte Carlo of real cells.
"""
from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from asyield import estimate as E
from asyield import montecarlo as mc
from asyield.errors import InputError
from asyield.spec import load_spec
from asyield.tech import load_tech

SPEC = load_spec()
BOUND = dataclasses.replace(SPEC, estimator="bound")      # the gate with the bounded estimator
POINT = dataclasses.replace(SPEC, estimator="point")      # the point estimate it replaced
CFG = SPEC.bound
TARGET = SPEC.yield_target
N = SPEC.ci_samples
Z_T = -stats.norm.ppf(TARGET)                               # 3.01 for 0.13 %
TECH = load_tech()


def quantiles(dist, n: int, loc: float = 0.0, scale: float = 1.0) -> np.ndarray:
    """n samples at Blom's plotting positions of loc + scale * dist."""
    return loc + scale * dist.ppf((np.arange(1, n + 1) - 0.375) / (n + 0.25))


def tolerance_factor(n: int, confidence: float = CFG.confidence) -> float:
    """The least mean/sd of n normal samples whose bound is within the target, from the noncentral
    t's quantile (the textbook one-sided tolerance factor): an independent route to the same limit
    (the estimator solves for the noncentrality instead)."""
    return float(stats.nct.ppf(confidence, n - 1, math.sqrt(n) * Z_T) / math.sqrt(n))


def with_ratio(k: float, n: int = N, mean: float = 0.02) -> np.ndarray:
    """A normal quantile sample rescaled to mean/sd exactly k (SNM in V, mean 20 mV)."""
    z = quantiles(stats.norm, n)
    z = (z - z.mean()) / z.std(ddof=1)
    return mean + (mean / k) * z


def result(snm: np.ndarray, corner: str = "sf_125C", condition: str = "tied", side: str = "high") -> mc.McResult:
    k = TECH.corner(corner)
    ref = {"high": SPEC.reference_high, "low": SPEC.reference_low}[side]
    return mc.McResult("inv_1", k.name, k.section, k.temp, SPEC.vdd, snm.size, SPEC.seed, snm, snm > 0,
                       condition=condition, side=side, reference=ref,
                       references=(SPEC.reference_high, SPEC.reference_low))


def t5_with_rate(p: float) -> tuple[float, float]:
    """(loc, scale) of a Student-t (5 degrees of freedom) SNM with P(SNM <= 0) = p and sd 6 mV."""
    scale = 0.006 / math.sqrt(5 / 3)
    return -stats.t(5).ppf(p) * scale, scale


# ------------------------------------------------------------------ the normal bound

def test_normal_bound_matches_the_tolerance_factor():
    """At the tolerance factor the bound is the target exactly (two routes through the noncentral t)."""
    for n in (N, 1000, 5000):
        nb = E.normal_bound(with_ratio(tolerance_factor(n), n), CFG.confidence)
        assert nb.p_upper == pytest.approx(TARGET, rel=1e-6), n
        assert nb.k_low == pytest.approx(Z_T, rel=1e-7)


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("factor,passes", [(1.002, True), (0.998, False)])
def test_gate_just_past_the_bound_at_ci_samples(side, factor, passes):
    """300 normal SNM samples with mean/sd 0.2 % either side of the limit (3.25 at 300 samples, the
    price of 95 % confidence over the point estimate's 3.0): the bound lands just either side of
    0.13 %, and the gate follows, on either reference side."""
    k = tolerance_factor(N) * factor
    g = mc.yield_gate(result(with_ratio(k), side=side), BOUND)
    assert g.passed is passes, g.why
    assert g.data["method"] == "normal bound" and g.data["tail_passed"]
    assert (g.data["p_upper"] <= TARGET) is passes
    assert abs(g.data["p_upper"] / TARGET - 1) < 0.03         # 0.2 % in mean/sd is about 2 % in the bound
    # the why names the bound, its confidence, n and the tail check
    assert "noncentral t" in g.why and f"n={N}" in g.why and "95% confidence" in g.why
    assert "tail check passed" in g.why and mc.SIDE_WHAT[side] in g.why
    # the point estimate passes both: it cannot tell them apart
    assert mc.yield_gate(result(with_ratio(k), side=side), POINT).passed


@pytest.mark.parametrize("rate,passes", [(0.0012, True), (0.0014, False)])
def test_known_rates_either_side_of_the_target(rate, passes):
    """Normal SNM with true failure rates 0.12 % and 0.14 %. Resolved with enough samples (a 50,000
    quantile sample) the normal bound puts the one below the target within it and the one above
    over it, and both pass the tail check; the gate at the CI's 300 samples passes neither (the
    bound is about 0.25 %: 300 samples cannot show 0.12 %), nor does counting 50,000 (60 and 70
    failures: the exact bound of a count that size is still over 0.13 %)."""
    loc = -stats.norm.ppf(rate) * 0.006
    big = quantiles(stats.norm, 50_000, loc=loc, scale=0.006)
    assert np.count_nonzero(big <= 0) == round(rate * big.size)
    assert E.tail_check(big, TARGET, CFG).passed
    nb = E.normal_bound(big, CFG.confidence)
    assert (nb.p_upper <= TARGET) is passes and nb.p_upper >= rate, nb
    small = quantiles(stats.norm, N, loc=loc, scale=0.006)
    g = mc.yield_gate(result(small), BOUND)
    assert not g.passed and g.data["method"] == "normal bound" and g.data["p_upper"] > 1.5 * TARGET, g.why
    g_big = mc.yield_gate(result(big), BOUND)
    assert not g_big.passed and g_big.data["method"] == "count bound", g_big.why


def test_bound_covers_the_true_rate_at_the_stated_confidence():
    """2000 normal samples of 300 from a fixed stream at a true rate of exactly 0.13 %: the bound
    covers it in 95 % of them (within 4 standard errors of a binomial count)."""
    rng = np.random.default_rng(11)
    draws = 2000
    cover = sum(E.normal_bound(Z_T + rng.standard_normal(N), CFG.confidence).p_upper >= TARGET
                for _ in range(draws))
    se = math.sqrt(CFG.confidence * (1 - CFG.confidence) / draws)
    assert abs(cover / draws - CFG.confidence) < 4 * se, cover / draws


# ------------------------------------------------------------------ the tail check

def test_tail_check_rejects_normal_samples_at_its_stated_rate():
    """Normal samples of 300 from a fixed stream fail the tail check in tail_alpha of cases
    (within 4 binomial standard errors): the limit is calibrated, neither too loose nor too tight."""
    rng = np.random.default_rng(12)
    draws = 1500
    rejected = sum(not E.tail_check(3.3 + rng.standard_normal(N), TARGET, CFG).passed for _ in range(draws))
    se = math.sqrt(CFG.tail_alpha * (1 - CFG.tail_alpha) / draws)
    assert abs(rejected / draws - CFG.tail_alpha) < 4 * se, rejected / draws


def test_tail_check_passes_an_exactly_normal_sample():
    t = E.tail_check(with_ratio(3.3), TARGET, CFG)
    assert t.passed and t.points == math.ceil(CFG.tail_fraction * N) and abs(t.shift) < 0.1, t.why


def test_heavy_tail_the_normal_fit_passes_and_the_gate_must_not():
    """A Student-t SNM (5 degrees of freedom) with a known failure rate of 0.18 %, above the target:
    its 300 quantile samples have no failing sample and a mean/sd (about 4) whose normal bound is
    well within the target, yet the tail check sees the long lower tail and the gate does not pass;
    at the fallback's sample count the counted failures fail it."""
    rate = 0.0018
    loc, scale = t5_with_rate(rate)
    x = quantiles(stats.t(5), N, loc, scale)
    assert np.count_nonzero(x <= 0) == 0
    nb = E.normal_bound(x, CFG.confidence)
    assert nb.p_upper < TARGET / 2, "the normal fit alone would pass it"
    assert mc.yield_gate(result(x), POINT).passed, "and so does the point estimate"
    g = mc.yield_gate(result(x), BOUND)
    assert not g.passed and not g.data["tail_passed"], g.why
    assert g.data["method"] == "more samples" and g.data["needs_samples"] == CFG.fallback_samples
    assert "tail check FAILED" in g.why and f"needs {CFG.fallback_samples} samples" in g.why
    more = quantiles(stats.t(5), CFG.fallback_samples, loc, scale)
    g2 = mc.yield_gate(result(more), BOUND)
    assert g2.data["method"] == "count bound" and not g2.passed, g2.why
    assert g2.data["fails"] == round(rate * CFG.fallback_samples)


def test_tail_check_catches_most_heavy_tails():
    """Its power, measured from a fixed stream: of 300-sample draws from the t(5) SNM above (true
    rate 0.18 %) whose normal bound passes, the tail check stops at least 60 % (measured 70 %; 300
    samples do not allow much more at a 5 % false-rejection rate)."""
    rng = np.random.default_rng(13)
    loc, scale = t5_with_rate(0.0018)
    stopped = judged = 0
    for _ in range(500):
        x = loc + scale * rng.standard_t(5, N)
        if E.normal_bound(x, CFG.confidence).p_upper <= TARGET:
            judged += 1
            stopped += not E.tail_check(x, TARGET, CFG).passed
    assert judged > 400 and stopped / judged >= 0.60, (stopped, judged)


@pytest.mark.parametrize("k,checked", [(CFG.tail_check_below * 0.99, True), (CFG.tail_check_below * 1.01, False)])
def test_far_lobes_are_not_tail_checked(k, checked):
    """A lobe with a long tail (a t(5) quantile sample) is tail-checked, and fails it, only while its
    mean/sd is below tail_check_below; above, the bound goes ahead and the why names the lobe left out."""
    x = quantiles(stats.t(5), N)
    x = (x - x.mean()) / x.std(ddof=1) * 0.005 + k * 0.005
    e = E.estimate({"near": with_ratio(4.5), "far": x}, np.zeros(N, dtype=bool), TARGET, CFG)
    assert ("far" in e.tails) is checked
    if checked:
        assert e.method == "more samples" and not e.tails["far"].passed, e.why
    else:
        assert e.method == "normal bound" and "not tail-checked" in e.why and "far (" in e.why, e.why


def test_too_few_samples_for_a_tail_check_fall_back():
    n = int(round((CFG.tail_min_points - 1) / CFG.tail_fraction))       # one tail point short
    e = E.estimate({"snm": with_ratio(4.0, n)}, np.zeros(n, dtype=bool), TARGET, CFG)
    assert not e.tail.passed and e.method == "more samples" and "not possible" in e.why


# ------------------------------------------------------------------ the fallback: the count bound

def heavy_with_fails(fails: int, n: int = CFG.fallback_samples) -> np.ndarray:
    """A normal sample (mean/sd 4) whose lowest `fails` samples are replaced by failures 1 to 3
    sd below zero: a tail no normal fit explains."""
    x = with_ratio(4.0, n)
    x[:fails] = -np.linspace(0.005, 0.015, fails) if fails else x[:0]
    return x


@pytest.mark.parametrize("fails,decided", [(2, False), (3, True)])
def test_counted_failures_decide_a_failing_tail_without_a_rerun(fails, decided):
    """At the CI's n a tail check that fails asks for more samples, unless the failures already
    counted put the rate over the target at the confidence (exact lower bound: 0.122 % at 2/300,
    0.227 % at 3/300): then the case fails with no rerun."""
    x = heavy_with_fails(fails, N)
    assert E.count_lower(2, N, CFG.confidence) < TARGET < E.count_lower(3, N, CFG.confidence)
    e = E.estimate({"snm": x}, x <= 0, TARGET, CFG)
    assert e.tail is not None and not e.tail.passed
    assert not e.passed
    if decided:
        assert e.method == "count bound" and e.needs_samples == 0 and "no rerun" in e.why, e.why
    else:
        assert e.method == "more samples" and e.needs_samples == CFG.fallback_samples, e.why


def test_count_lower_bound_is_the_binomial_one():
    """A second route: the lower bound p_lo at 95 % is where P(X >= k | n, p_lo) = 5 %."""
    for k in (1, 3, 10):
        lo = E.count_lower(k, N, CFG.confidence)
        assert stats.binom.sf(k - 1, N, lo) == pytest.approx(1 - CFG.confidence, rel=1e-6)


@pytest.mark.parametrize("fails,passes", [(2, True), (3, False)])
def test_count_bound_just_past_the_limit(fails, passes):
    """With fallback_samples samples the exact bound is 0.126 % at 2 failures and 0.155 % at 3."""
    x = heavy_with_fails(fails)
    g = mc.yield_gate(result(x), BOUND)
    assert g.data["method"] == "count bound" and not g.data["tail_passed"], g.why
    assert g.passed is passes, g.why
    assert g.data["p_upper"] == pytest.approx(stats.beta.ppf(CFG.confidence, fails + 1, x.size - fails), rel=1e-9)
    assert "Clopper-Pearson" in g.why and f"{fails}/{x.size} failing" in g.why


def test_judge_reruns_the_corner_whose_tail_check_failed():
    """The gate over a cell's results: a corner with a heavy tail at 300 samples is run again with
    fallback_samples (every condition of it) and judged by the count bound; other corners keep their
    normal bound; the binding gate is the rerun corner's if it fails."""
    ok = [result(with_ratio(4.5), corner=k, condition=c) for k in ("tt_025C", "ss_n40C") for c in ("tied", "A (B=1)")]
    loc, scale = t5_with_rate(0.0018)
    heavy = [result(quantiles(stats.t(5), N, loc, scale), corner="fs_125C", condition=c) for c in ("tied", "A (B=1)")]
    asked = []

    def rerun(corner: str) -> list[mc.McResult]:
        asked.append(corner)
        x = quantiles(stats.t(5), CFG.fallback_samples, loc, scale)
        return [result(x, corner=corner, condition=c) for c in ("tied", "A (B=1)")]

    g, res = mc.judge(ok + heavy, BOUND, rerun)
    assert asked == ["fs_125C"]
    assert not g.passed and g.data["corner"] == "fs_125C" and g.data["method"] == "count bound", g.why
    assert {r.samples for r in res if r.corner == "fs_125C"} == {CFG.fallback_samples}
    assert {r.samples for r in res if r.corner != "fs_125C"} == {N} and len(res) == 6
    # with few failures at the rerun the corner passes by its count bound, and the cell with it
    g2, res2 = mc.judge(ok + heavy, BOUND, lambda corner: [result(heavy_with_fails(1), corner=corner)])
    assert g2.passed and g2.data["method"] == "count bound" and g2.data["corner"] == "fs_125C", g2.why
    assert g2.data["p_upper"] == pytest.approx(E.count_bound(1, CFG.fallback_samples, CFG.confidence).p_upper)
    # without a rerun the corner stays undecided: the gate fails
    g3, _ = mc.judge(ok + heavy, BOUND)
    assert not g3.passed and g3.data["method"] == "more samples"


def test_judge_reruns_nothing_when_another_case_fails_on_its_own_bound():
    """A corner that fails on its normal bound decides the cell: the heavy-tailed corner is not
    rerun (its fallback samples could not change the verdict), and the binding gate is a failure."""
    def rerun(corner: str):
        raise AssertionError(f"asked to rerun {corner}")
    loc, scale = t5_with_rate(0.0018)
    heavy = result(quantiles(stats.t(5), N, loc, scale), corner="fs_125C")
    failing = result(with_ratio(3.1), corner="sf_125C")
    g, _ = mc.judge([result(with_ratio(4.5), corner="tt_025C"), heavy, failing], BOUND, rerun)
    assert not g.passed, g.why
    # without the failing corner the heavy one is rerun
    asked = []
    mc.judge([result(with_ratio(4.5), corner="tt_025C"), heavy], BOUND,
             lambda c: asked.append(c) or [result(heavy_with_fails(1), corner=c)])
    assert asked == ["fs_125C"]


def test_judge_reruns_nothing_when_every_tail_passes():
    def rerun(corner: str):
        raise AssertionError(f"asked to rerun {corner}")
    res = [result(with_ratio(k), corner=c) for k, c in ((4.5, "tt_025C"), (3.3, "sf_125C"), (5.0, "ff_125C"))]
    g, _ = mc.judge(res, BOUND, rerun)
    assert g.passed and g.data["corner"] == "sf_125C", g.why       # the highest bound binds
    g_fail, _ = mc.judge(res + [result(with_ratio(3.1), corner="fs_n40C")], BOUND, rerun)
    assert not g_fail.passed and g_fail.data["corner"] == "fs_n40C"


def test_point_estimator_is_unchanged_behind_the_spec():
    """estimator = "point": the gate of the worst result, mean/sd >= snm_sigma, as before."""
    res = [result(with_ratio(3.1), corner="sf_125C"), result(with_ratio(2.99), corner="fs_125C")]
    g, _ = mc.judge(res, dataclasses.replace(SPEC, estimator="point"))
    assert not g.passed and g.data["corner"] == "fs_125C" and g.data["method"] == "point"
    assert mc.judge(res[:1], dataclasses.replace(SPEC, estimator="point"))[0].passed


# ------------------------------------------------------------------ the spec's [yield.bound]

def _spec_with(tmp_path: Path, old: str, new: str) -> Path:
    text = SPEC.path.read_text()
    assert old in text, old
    p = tmp_path / "library.toml"
    p.write_text(text.replace(old, new, 1))
    return p


@pytest.mark.parametrize("old,new,entry", [
    ('estimator = "bound"', 'estimator = "mean"', "yield.estimator"),
    ("confidence = 0.95", "confidence = 1.5", "yield.bound.confidence"),
    ("confidence = 0.95", "", "yield.bound"),
    ("tail_fraction = 0.05", "tail_fraction = 0.05\ntail_fractoin = 0.1", "yield.bound"),
    ("tail_min_points = 10", "tail_min_points = 2.5", "yield.bound.tail_min_points"),
    ("tail_alpha = 0.05", "tail_alpha = 0", "yield.bound.tail_alpha"),
    ("tail_check_below = 6.0", 'tail_check_below = "six"', "yield.bound.tail_check_below"),
    ("fallback_samples = 5000", "fallback_samples = 2000", "yield.bound.fallback_samples"),
])
def test_malformed_bound_entries_name_the_file_and_entry(tmp_path, old, new, entry):
    from asyield.spec import load_spec as load
    p = _spec_with(tmp_path, old, new)
    with pytest.raises(InputError, match=re.escape(f"{p}: {entry}:")):
        load(p)


def test_fallback_samples_floor_is_where_no_failure_first_passes():
    need = E.zero_fail_samples(TARGET, CFG.confidence)
    assert E.count_bound(0, need, CFG.confidence).p_upper <= TARGET < E.count_bound(0, need - 1, CFG.confidence).p_upper


# ------------------------------------------------------------------ the lobes the bound is taken over (no ngspice)

X = np.linspace(-0.05, 0.55, 6001)


def _vtc(x: np.ndarray, vm: float, s: float = 0.03, hi: float = 1.0, vdd: float = 0.5) -> np.ndarray:
    return vdd * hi * 0.5 * (1 - np.tanh((x - vm) / (2 * s)))


def test_lobes_of_a_butterfly_are_its_snm_when_minimised():
    """butterfly_lobes gives each lobe; their minimum is butterfly_snm's SNM, bistable or not (the
    same computation: the gate's SNM did not change). As copy 1's high level sags, one lobe shrinks
    through zero while the other does not."""
    rows = []
    for h in np.linspace(0.9, 0.3, 25):
        y1, y2 = _vtc(X, 0.25, hi=h), _vtc(X, 0.25)
        pos, neg, bist = mc.butterfly_lobes(X, y1, y2)
        snm, bist2 = mc.butterfly_snm(X, y1, y2)
        assert min(pos, neg) == snm and bist == bist2
        rows.append((pos, neg, bist))
    pos, neg, bist = (np.array(v) for v in zip(*rows))
    assert bist[0] and not bist[-1]
    shrinking = pos if pos[-1] < neg[-1] else neg
    other = neg if shrinking is pos else pos
    assert np.all(np.diff(shrinking) < 0) and shrinking[0] > 0 > shrinking[-1]
    assert other.min() > 0.5 * other.max(), "the other lobe stays open"


def test_the_bound_is_the_sum_over_the_lobes_each_at_the_joint_confidence():
    """Two lobes: each bounded at 97.5 % (so both hold at 95 %), the bound is their sum."""
    a, b = with_ratio(4.0), with_ratio(3.6)
    e = E.estimate({"high+": a, "low-": b}, np.zeros(N, dtype=bool), TARGET, CFG)
    assert e.method == "normal bound" and set(e.bounds) == {"high+", "low-"}
    c = 1 - (1 - CFG.confidence) / 2
    want = E.normal_bound(a, c).p_upper + E.normal_bound(b, c).p_upper
    assert e.p_upper == pytest.approx(want, rel=1e-12)
    assert e.p_upper > E.normal_bound(b, CFG.confidence).p_upper      # the price of two lobes
    assert "low-" in e.why and "97.50%" in e.why


def test_union_of_lobes_covers_what_the_minimum_fit_misses():
    """Two independent normal lobes, each failing 0.08 % of the time: the SNM (their minimum) fails
    0.16 %, above the target. 4000 samples (a fixed stream): a normal fit of the minimum puts its
    bound under the true rate; the sum over the lobes covers it, and the gate does not pass."""
    rng = np.random.default_rng(14)
    k = -stats.norm.ppf(0.0008)
    true = 1 - (1 - 0.0008) ** 2
    a, b = (k + rng.standard_normal(4000)) * 0.006, (k + rng.standard_normal(4000)) * 0.006
    snm = np.minimum(a, b)
    assert E.normal_bound(snm, CFG.confidence).p_upper < true
    e = E.estimate({"a": a, "b": b}, snm <= 0, TARGET, CFG)
    assert e.method == "normal bound" and e.p_upper >= true and not e.passed, e.why
    r = dataclasses.replace(result(snm), lobes={"a": a, "b": b})
    g = mc.yield_gate(r, BOUND)
    assert not g.passed and g.data["p_upper"] == pytest.approx(e.p_upper) and set(g.data["lobes"]) == {"a", "b"}


def test_validation_counts_coverage_on_disjoint_subsets():
    """estimator_validation.compare on a synthetic plain run of 10,000 (fixed stream, two normal
    lobes): disjoint 300-sample subsets (33) and fallback-sized ones (2); the counted rate and the
    coverage as the report states them."""
    from asyield import estimator_validation as V
    rng = np.random.default_rng(15)
    a, b = (3.2 + rng.standard_normal(10_000)) * 0.006, (3.4 + rng.standard_normal(10_000)) * 0.006
    snm = np.minimum(a, b)
    p = V.Plain("inv_1", "sf_125C", 0.5, 1, snm, snm > 0, {"high+": a, "low-": b}, "tied", "high", 0.0)
    c = V.compare(p)
    assert c.rate == np.count_nonzero(snm <= 0) / 10_000 and c.rate > 0
    assert len(c.subsets) == 10_000 // N and len(c.chunks) == 10_000 // CFG.fallback_samples
    assert all(e.samples == N for e in c.subsets) and all(e.method == "count bound" for e in c.chunks)
    first = E.estimate({"high+": a[:N], "low-": b[:N]}, snm[:N] <= 0, TARGET, CFG)
    assert c.subsets[0].p_upper == first.p_upper or (math.isnan(first.p_upper) and math.isnan(c.subsets[0].p_upper))
    bounded = [e for e in c.subsets if e.method == "normal bound"]
    assert sum(c.covers(e) for e in bounded) >= 0.9 * len(bounded)      # 95 % bounds, two normal lobes
    assert c.counted_ci[0] < c.rate < c.counted_ci[1]
    text = V.report([c], 1.0)
    assert f"{np.count_nonzero(snm <= 0)}/10000" in text and "| inv_1 | sf_125C |" in text
