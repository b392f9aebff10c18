"""Issue 6 item 5: the per-gate failure probability, bounded with a stated confidence.

The thesis's criterion (2.2.2) is a failure rate of 0.13 % per gate, the one-sided 3-sigma tail of a
normal SNM. The point estimate mean/sd >= 3 over 300 samples has a spread of its own (about +-0.14),
so it says nothing about how sure we are; and the SNM is the minimum of four lobes (two butterflies,
against each reference, two lobes each), whose lower tail is longer than a normal one: at 0.50 V,
sf_125C, 10,000 samples, inv_1's SNM has mean/sd 3.32 (a normal tail of 0.046 %) and fails 0.13 %
of the time (reports/estimator.md). This module turns the samples of one (corner, input condition)
into an upper bound on P(fail) at `confidence` (spec/library.toml [yield.bound]):

1. The lobes. A sample fails when any lobe closes, so P(fail) <= sum over the lobes of P(lobe <= 0).
   Each lobe's square is a smooth function of the device offsets and much closer to normal than
   their minimum; each is bounded on its own at lobe_confidence (Bonferroni: all hold together at
   `confidence`), and the bound is the sum.
2. The tail check, per lobe. A bound from the mean and sd is only as good as the normal model in the
   lower tail. The lowest `tail_fraction` of a lobe's samples is fitted against normal quantiles (a
   QQ line); the check measures how much lower that line puts the target quantile (0.13 %) than the
   normal fit of all samples does, in units of the sd (`shift`). A normal sample of the same size
   exceeds the limit with probability `tail_alpha`: the limit is the (1 - tail_alpha) quantile of
   the shift over `tail_null_draws` standard-normal samples of that size from a fixed stream (the
   shift does not depend on the mean or the sd, so these are exact). Lobes whose mean/sd is at least
   `tail_check_below` are not checked (see the spec for why).
3. Where every checked tail passes: the normal bound per lobe. For n normal samples sqrt(n) *
   mean/sd follows the noncentral t with n-1 degrees of freedom and noncentrality sqrt(n) *
   mu/sigma; the lower bound on mu/sigma is the noncentrality at which the observed value is the
   upper quantile at that confidence, and P(lobe <= 0) <= Phi(-that bound).
4. Where a tail check fails: more samples. The estimate asks for `fallback_samples` (montecarlo
   reruns that corner), and a run of that many is judged by the exact binomial bound
   (Clopper-Pearson) on the counted failures, which needs no model of the tail (whatever the tail
   checks say: once the samples are paid for, counting is the bound with the fewest assumptions).
Importance sampling (draws shifted toward failure and reweighted) is not used: it needs the failure
direction in the space of every device's offset, the references' included.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy import optimize, stats

from .spec import BoundSpec

NULL_CHUNK = 200                 # null samples generated per block (memory: chunk x n doubles)


def pct(p: float) -> str:
    """A probability in percent, readable from 1e-12 to 1."""
    if p != p:
        return "n/a"
    return f"{p * 100:.3f}%" if p >= 1e-5 else f"{p * 100:.1e}%"


# ---------------------------------------------------------------------------------------------
# The tail check.

@dataclass(frozen=True)
class TailCheck:
    samples: int
    points: int                  # the lowest samples fitted (ceil(tail_fraction * samples))
    slope: float                 # QQ line of the tail: SNM = intercept + slope * z (V, V per unit z)
    intercept: float
    z_target: float              # Phi^-1(target): -3.01 for 0.13 %
    shift: float                 # (normal fit - tail line) at z_target, in sd: > 0 when the tail is heavier
    limit: float                 # the (1 - alpha) quantile of shift for normal samples of this size
    alpha: float
    passed: bool
    why: str


def blom(n: int) -> np.ndarray:
    """Normal quantiles of the order statistics of n samples (Blom's plotting positions)."""
    return stats.norm.ppf((np.arange(1, n + 1) - 0.375) / (n + 0.25))


def tail_points(n: int, cfg: BoundSpec) -> int:
    return int(math.ceil(cfg.tail_fraction * n))


def _shift(low: np.ndarray, mean: np.ndarray, sd: np.ndarray, q: np.ndarray, z_target: float
           ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Per row of `low` (the sorted lowest samples, rows x m): the QQ line's slope and intercept
    against q, and the shift (normal fit minus tail line at z_target) in sd."""
    qc = q - q.mean()
    slope = (low - low.mean(axis=-1, keepdims=True)) @ qc / (qc @ qc)
    intercept = low.mean(axis=-1) - slope * q.mean()
    shift = (mean + sd * z_target - (intercept + slope * z_target)) / sd
    return slope, intercept, shift


@lru_cache(maxsize=None)
def null_limit(n: int, m: int, z_target: float, alpha: float, draws: int, seed: int) -> float:
    """The (1 - alpha) quantile of the shift over `draws` standard-normal samples of size n, from a
    fixed stream: the tail check's limit, the same on every machine."""
    rng = np.random.default_rng([int(seed), n, m])
    q = blom(n)[:m]
    out = []
    for start in range(0, draws, NULL_CHUNK):
        x = rng.standard_normal((min(NULL_CHUNK, draws - start), n))
        low = np.sort(np.partition(x, m - 1, axis=1)[:, :m], axis=1)
        out.append(_shift(low, x.mean(axis=1), x.std(axis=1, ddof=1), q, z_target)[2])
    return float(np.quantile(np.concatenate(out), 1.0 - alpha))


def tail_check(snm: np.ndarray, target: float, cfg: BoundSpec) -> TailCheck:
    """The QQ fit of the lowest tail_fraction of the SNM against the normal (see the module doc)."""
    x = np.asarray(snm, dtype=float)
    n, m = x.size, tail_points(x.size, cfg)
    z_t = float(stats.norm.ppf(target))
    if m < cfg.tail_min_points:
        why = (f"tail check not possible: {m} of {n} samples in the lowest {cfg.tail_fraction:.0%} "
               f"(at least {cfg.tail_min_points} needed)")
        return TailCheck(n, m, math.nan, math.nan, z_t, math.nan, math.nan, cfg.tail_alpha, False, why)
    sd = float(x.std(ddof=1))
    if not sd > 0:
        why = f"tail check not possible: the {n} samples have no spread"
        return TailCheck(n, m, math.nan, math.nan, z_t, math.nan, math.nan, cfg.tail_alpha, False, why)
    low = np.sort(x)[:m]
    slope, icpt, shift = (float(v) for v in _shift(low, np.float64(x.mean()), np.float64(sd), blom(n)[:m], z_t))
    limit = null_limit(n, m, z_t, cfg.tail_alpha, cfg.tail_null_draws, cfg.tail_seed)
    ok = shift <= limit
    why = (f"tail check {'passed' if ok else 'FAILED'}: the QQ line of the lowest {m} of {n} samples puts the "
           f"{target:.2%} quantile {shift:+.2f} sd from the normal fit ({'<=' if ok else '>'} {limit:.2f}, "
           f"exceeded by {cfg.tail_alpha:.0%} of normal samples of this size)")
    return TailCheck(n, m, slope, icpt, z_t, shift, limit, cfg.tail_alpha, ok, why)


# ---------------------------------------------------------------------------------------------
# The bounds.

@dataclass(frozen=True)
class NormalBound:
    samples: int
    mean: float
    sd: float
    k_hat: float                 # mean / sd
    k_low: float                 # lower `confidence` bound on mu / sigma
    p_upper: float               # Phi(-k_low)
    confidence: float


def _nc_low(t: float, df: int, confidence: float) -> float:
    """The noncentrality at which t is the upper `confidence` quantile of the noncentral t (its cdf
    falls as the noncentrality rises, so one root)."""
    f = lambda nc: float(stats.nct.cdf(t, df, nc)) - confidence   # noqa: E731
    width = 10.0 * math.sqrt(1.0 + t * t / (2.0 * df))   # ~10 sd of the statistic around its noncentrality
    lo = t - width
    while f(lo) < 0:
        lo -= width
    return float(optimize.brentq(f, lo, t, xtol=1e-10))


def normal_bound(snm: np.ndarray, confidence: float) -> NormalBound:
    """The one-sided upper `confidence` bound on Phi(-mu/sigma) from n samples (noncentral t)."""
    x = np.asarray(snm, dtype=float)
    n = x.size
    if n < 3:
        raise ValueError(f"a normal bound needs at least 3 samples, got {n}")
    mean, sd = float(x.mean()), float(x.std(ddof=1))
    if not sd > 0:
        k = math.inf if mean > 0 else -math.inf
        return NormalBound(n, mean, sd, k, k, 0.0 if mean > 0 else 1.0, confidence)
    k_hat = mean / sd
    k_low = _nc_low(math.sqrt(n) * k_hat, n - 1, confidence) / math.sqrt(n)
    return NormalBound(n, mean, sd, k_hat, k_low, float(stats.norm.sf(k_low)), confidence)


@dataclass(frozen=True)
class CountBound:
    samples: int
    fails: int
    p_upper: float               # Clopper-Pearson upper `confidence` bound on the failure rate
    confidence: float


def count_bound(fails: int, samples: int, confidence: float) -> CountBound:
    """The exact binomial upper bound on the rate from `fails` in `samples` (no model of the SNM)."""
    p = 1.0 if fails >= samples else float(stats.beta.ppf(confidence, fails + 1, samples - fails))
    return CountBound(samples, fails, p, confidence)


def count_lower(fails: int, samples: int, confidence: float) -> float:
    """The exact binomial lower bound on the rate from `fails` in `samples` (Clopper-Pearson)."""
    return 0.0 if fails <= 0 else float(stats.beta.ppf(1.0 - confidence, fails, samples - fails + 1))


def zero_fail_samples(target: float, confidence: float) -> int:
    """The fewest samples whose count bound with no failure is at most `target`."""
    return int(math.ceil(math.log(1.0 - confidence) / math.log(1.0 - target)))


# ---------------------------------------------------------------------------------------------
# The decision.

@dataclass(frozen=True)
class Estimate:
    method: str                  # "normal bound" | "count bound" | "more samples"
    passed: bool                 # the bound is at most the target
    p_upper: float               # the bound (nan for "more samples": undecided)
    target: float
    samples: int
    fails: int
    tails: dict                  # lobe -> TailCheck (the lobes near enough to need one)
    bounds: dict                 # lobe -> NormalBound (at the per-lobe confidence), "normal bound" only
    count: CountBound | None
    needs_samples: int           # > 0: rerun with this many samples (a tail check failed)
    why: str

    @property
    def tail(self) -> TailCheck | None:
        """The tail check closest to (or furthest past) its limit; None if no lobe needed one."""
        if not self.tails:
            return None
        return max(self.tails.values(), key=lambda t: (not t.passed, t.shift - t.limit if t.shift == t.shift else 0))


def lobe_confidence(confidence: float, lobes: int) -> float:
    """Each lobe's confidence so that all of them hold together at `confidence` (Bonferroni)."""
    return 1.0 - (1.0 - confidence) / lobes


def estimate(lobes: dict[str, np.ndarray], failed: np.ndarray, target: float, cfg: BoundSpec) -> Estimate:
    """The bound on P(fail) of one (corner, condition) from the samples of each lobe of its
    butterflies (a sample fails when any lobe closes, so P(fail) <= the sum over the lobes of
    P(lobe <= 0)). With fallback_samples or more: the count bound. With fewer: where every lobe's
    tail check passes, the sum of the lobes' normal bounds, each at lobe_confidence so that all
    hold together at cfg.confidence; else, unless the failures counted already put the rate over
    the target at cfg.confidence (a fail, no rerun), a request for fallback_samples (the caller reruns).
    `failed` marks the samples that fail (SNM <= 0 or one lobe)."""
    xs = {k: np.asarray(v, dtype=float) for k, v in lobes.items()}
    n, k = next(iter(xs.values())).size, int(np.count_nonzero(failed))
    # far lobes (mean/sd >= tail_check_below) are not checked: no plausible tail brings them to the target
    far = {name for name, x in xs.items() if _ratio(x) >= cfg.tail_check_below}
    tails = {name: tail_check(x, target, cfg) for name, x in xs.items() if name not in far}
    bad = [name for name, t in tails.items() if not t.passed]
    tail_why = ((f"tail check passed on {len(tails)} lobe(s) (closest: {_closest(tails)})" if tails else
                 "no lobe near enough to need a tail check") if not bad else
                "; ".join(f"{name}: {tails[name].why}" for name in bad))
    if far:
        tail_why += (f"; not tail-checked (mean/sd >= {cfg.tail_check_below:g}): "
                     + ", ".join(f"{name} ({_ratio(xs[name]):.1f})" for name in sorted(far)))
    conf = f"{cfg.confidence:.0%} confidence"
    if n >= cfg.fallback_samples:
        # enough samples to count: the bound needs no model of the tail, whatever the tail checks say
        cb = count_bound(k, n, cfg.confidence)
        ok = cb.p_upper <= target
        why = (f"count bound (Clopper-Pearson): P(fail) <= {pct(cb.p_upper)} at {conf} from {k}/{n} failing, "
               f"{'within' if ok else 'over'} the target {target:.2%} (n >= {cfg.fallback_samples}: counted, "
               f"no normal model); {tail_why}")
        return Estimate("count bound", ok, cb.p_upper, target, n, k, tails, {}, cb, 0, why)
    if bad and count_lower(k, n, cfg.confidence) > target:
        # the failures counted already put the rate over the target at the confidence, with no model
        # of the tail: more samples cannot pass it (the search meets such candidates by the dozen)
        cb = count_bound(k, n, cfg.confidence)
        why = (f"count bound (Clopper-Pearson): {k}/{n} failing puts P(fail) >= "
               f"{pct(count_lower(k, n, cfg.confidence))} at {conf}, over the target {target:.2%} (no rerun: "
               f"more samples cannot pass it); {tail_why}")
        return Estimate("count bound", False, cb.p_upper, target, n, k, tails, {}, cb, 0, why)
    if bad:
        why = f"no bound from n={n}: {tail_why}; the count bound needs {cfg.fallback_samples} samples"
        return Estimate("more samples", False, math.nan, target, n, k, tails, {}, None, cfg.fallback_samples, why)
    c = lobe_confidence(cfg.confidence, len(xs))
    bounds = {name: normal_bound(x, c) for name, x in xs.items()}
    p = min(1.0, sum(b.p_upper for b in bounds.values()))
    ok = p <= target
    top = max(bounds, key=lambda name: bounds[name].p_upper)
    b = bounds[top]
    why = (f"normal bound (noncentral t, n={n}): P(fail) <= {pct(p)} at {conf}, {'within' if ok else 'over'} "
           f"the target {target:.2%}: the sum over {len(xs)} lobe(s), each bounded at {c:.2%} (largest: {top}, "
           f"mean/sd {b.k_hat:.3f}, its lower bound {b.k_low:.3f}, P <= {pct(b.p_upper)}); {tail_why}")
    return Estimate("normal bound", ok, p, target, n, k, tails, bounds, None, 0, why)


def _ratio(x: np.ndarray) -> float:
    sd = float(x.std(ddof=1))
    return float(x.mean()) / sd if sd > 0 else (math.inf if x.mean() > 0 else -math.inf)


def _closest(tails: dict[str, TailCheck]) -> str:
    name = max(tails, key=lambda k: tails[k].shift - tails[k].limit)
    t = tails[name]
    return (f"{name}, QQ line of the lowest {t.points} puts the {stats.norm.cdf(t.z_target):.2%} quantile "
            f"{t.shift:+.2f} sd from the normal fit <= {t.limit:.2f}")
