"""Constant-yield sizing: every cell's committed size is what its layout gives, passes, and is locally
minimal (the next smaller drawable width of each group fails the yield or delay limit, or there is no
drawable width below); the references are sized by their own rule; the search itself grows past a
failing floor."""
from __future__ import annotations

import tomllib

import pytest

from asyield import montecarlo as mc
from asyield.size import evaluate, evaluate_pair, next_smaller, sized_cell, sizing_report_path
from asyield.spec import load_spec
from asyield.tech import load_tech
from asyield.topology import cell_names, load_cell

SPEC, TECH = load_spec(), load_tech()
REFS = mc.reference_names()


def _report(cell: str) -> dict:
    return tomllib.loads(sizing_report_path(cell).read_text())


@pytest.mark.parametrize("cell", cell_names())
def test_cell_report_is_for_the_spec(cell, unmet):
    unmet(f"{cell} at the supply")
    r = _report(cell)
    assert r["vdd"] == SPEC.vdd and r["samples"] >= SPEC.ci_samples and r["seed"] == SPEC.seed
    assert r["corners"] == [c.name for c in TECH.corners]
    assert r["chosen"]["passed"] is True and r["chosen"]["yield_ok"] and r["chosen"]["delay_ok"]
    assert sized_cell(cell).widths() == r["chosen"]["widths"]
    # the search started where the topology file says (its width_steps; the floors unless stated)
    start = r.get("start", load_cell(cell).widths())
    if cell in REFS.values():           # the pair's search: its start holds both cells ("cell.group" keys)
        start = start[cell]
    assert start == load_cell(cell).widths()
    assert r["chosen"]["fo4_ns"] <= SPEC.fo4_limit_ns(load_cell(cell))
    if cell in REFS.values():
        assert r["chosen"]["binding_side"] == "pair"          # the references' rule: each against the other
    else:
        assert r["references"] == {"high": REFS["high"], "low": REFS["low"]}
        assert r["chosen"]["binding_side"] in ("high", "low")


@pytest.mark.parametrize("cell", cell_names())
def test_cell_committed_size_is_what_the_layout_gives(signoff, cell, unmet):
    """The committed figures are those of the committed layout: the CI gate re-run on it gives the
    same worst SNM mean/sd (same draws, same extraction)."""
    unmet(f"{cell} at the supply")
    signoff.register("mc gate", mc.library_gate)
    g = signoff.get("mc gate", cell)
    assert g.passed, g.why
    assert g.data["estimator"] == pytest.approx(_report(cell)["chosen"]["snm_ratio"], rel=1e-3)


def _shrink(cell: str) -> dict[str, tuple[dict, object]]:
    """Each group's next smaller drawable width judged at the corner where the sizing saw it fail
    (one corner proves a failure), with the delay limit; the groups side by side."""
    from concurrent.futures import ThreadPoolExecutor
    r = _report(cell)

    def one(item: tuple[str, dict]):
        key, m = item
        if not m["drawable"]:
            return None
        k = (TECH.corner(m["corner"]),)
        if cell in REFS.values():
            cells = {n: load_cell(n) for n in REFS.values()}
            both = {f"{n}.{g}": v for n in cells for g, v in _report(n)["chosen"]["widths"].items()}
            return evaluate_pair(cells, {**both, f"{cell}.{key}": m["width"]}, SPEC.vdd, k, SPEC.ci_samples,
                                 SPEC.seed, SPEC, TECH, f"t_min_{cell}_{key}")
        w = {**r["chosen"]["widths"], key: m["width"]}
        return evaluate(load_cell(cell), w, SPEC.vdd, k, SPEC.ci_samples, SPEC.seed, SPEC, TECH, f"t_min_{key}")

    items = list(r["minimality"].items())
    with ThreadPoolExecutor(max_workers=len(items)) as ex:
        return {key: (m, e) for (key, m), e in zip(items, ex.map(one, items))}


@pytest.mark.parametrize("cell", cell_names())
def test_cell_is_locally_minimal(signoff, cell, unmet):
    """Every group one drawable step smaller fails (a stack forced below its yield size fails the gate),
    or no drawable width lies below it (the floor, or the gap between finger counts)."""
    unmet(f"{cell} at the supply")
    unmet(f"{cell} locally minimal")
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


def _synthetic(need: dict[str, int], drawable: set[int] | None = None):
    """An evaluator that passes iff every variable reaches `need`, with an SNM ratio that grows with
    the widths; and drawable neighbours on a width grid (every step, or only `drawable`)."""
    from asyield.size import Evaluation
    calls = []

    def ev(w, tag, ks):
        calls.append((dict(w), tuple(k.name for k in ks)))
        ok = all(w[v] >= need[v] for v in need)
        ratio = 3.0 + sum(w[v] - need[v] for v in need) / 10
        return Evaluation(dict(w), ok, "synthetic", snm_ratio=ratio, fails=0 if ok else 1, samples=10,
                          worst_corner=ks[0].name, snm_mean=0.01 * ratio, snm_sd=0.01, yield_ok=ok, delay_ok=True)

    ok_w = (lambda x: True) if drawable is None else (lambda x: x in drawable)

    def grow(w, v, steps):            # as size.grow_step: at or past the target, else the widest short of it
        target = w[v] + max(steps, 1)
        for x in list(range(target, w[v] + 200)) + list(range(target - 1, w[v], -1)):
            if ok_w(x):
                return {**w, v: x}
        return None

    def smaller(w, v):
        for x in range(w[v] - 1, 41, -1):
            if ok_w(x):
                return {**w, v: x}, ""
        return None, f"one step smaller ({w[v] - 1} steps) is below the floor (42 steps)"

    return ev, grow, smaller, calls


@pytest.mark.parametrize("drawable", [None, set(range(42, 52)) | set(range(84, 103, 2))],
                         ids=["every width", "finger gaps"])
def test_search_grows_past_a_failing_floor_to_a_locally_minimal_size(drawable):
    """The search itself (asyield.size._search) on a synthetic judge: from a failing floor it grows,
    lands on the least passing drawable widths, and records for each variable that the next smaller
    drawable width fails (or that none exists); the screen corner is used until a candidate passes."""
    from asyield.size import _search
    need = {"n": 86, "p": 47}
    ev, grow, smaller, calls = _synthetic(need, drawable)
    cur, mini, hist = _search({"n": 42, "p": 42}, ev, lambda w: w["n"] + w["p"], grow, smaller, 80, "synthetic",
                              TECH.corners)
    assert cur.passed and cur.widths == need
    assert hist[0].widths == {"n": 42, "p": 42} and not hist[0].passed
    assert mini["n"]["drawable"] and not mini["n"]["passed"] and mini["n"]["width"] == (85 if drawable is None else 84)
    assert mini["p"]["drawable"] and not mini["p"]["passed"] and mini["p"]["width"] == 46
    assert len(calls[0][1]) == len(TECH.corners)                 # the floor at every corner
    assert any(len(k) == 1 for _, k in calls)                    # then the screen corner
    assert any(len(k) == len(TECH.corners) for w, k in calls if w == need)   # passing: at every corner


def test_search_stops_by_count():
    from asyield.errors import AsyError
    from asyield.size import _search
    ev, grow, smaller, _ = _synthetic({"n": 400})
    with pytest.raises(AsyError, match="within 5 evaluations"):
        _search({"n": 42}, ev, lambda w: w["n"], grow, smaller, 5, "synthetic", TECH.corners)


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


def test_search_gives_up_when_the_snm_stops_improving():
    """A judge whose SNM margin saturates (the low end of the supply sweep: a cell against references
    that only just pass each other) ends the search with 'stopped improving' after STALL_ROUNDS
    rounds, long before its evaluation limit. Just past the limit: a judge whose margin gains a little
    less than STALL_GAIN x its SNM sd over STALL_ROUNDS rounds gives up; a little more keeps growing (to the evaluation
    limit here, as nothing passes)."""
    from asyield.errors import AsyError
    from asyield.size import STALL_GAIN, STALL_ROUNDS, Evaluation, _search
    _, grow, smaller, _ = _synthetic({"n": 10 ** 6})

    def judge(per_round):
        seen = []                    # one variable: one new candidate per growth round

        def ev(w, tag, ks):
            seen.append(w["n"])
            ratio = 2.0 + per_round * len(seen)        # sd 10 mV: the margin gains per_round x sd a round
            return Evaluation(dict(w), False, "synthetic", snm_ratio=ratio, fails=1, samples=10,
                              worst_corner=ks[0].name, snm_mean=0.01 * ratio, snm_sd=0.01, yield_ok=False,
                              delay_ok=True)
        return ev

    with pytest.raises(AsyError, match="stopped improving"):
        _search({"n": 42}, judge(0.0), lambda w: w["n"], grow, smaller, 80, "saturated", TECH.corners)
    with pytest.raises(AsyError, match="stopped improving"):
        _search({"n": 42}, judge(0.99 * STALL_GAIN / STALL_ROUNDS), lambda w: w["n"], grow, smaller, 80, "slow",
                TECH.corners)
    with pytest.raises(AsyError, match="within 30 evaluations"):
        _search({"n": 42}, judge(1.01 * STALL_GAIN / STALL_ROUNDS), lambda w: w["n"], grow, smaller, 30,
                "gaining", TECH.corners)


def test_growth_follows_the_margin_not_mean_over_sd():
    """Below zero a smaller spread makes SNM mean/sd more negative although the case is nearer to
    passing (seen on the reference pair at 0.475 V: widening nand3_1's nfets raised the mean and cut
    the spread, and mean/sd fell from -0.4 to -2.6). Here growing "a" does that (mean -4.0 -> -3.8 mV,
    sd 4.0 -> 2.0 mV: mean/sd -1.0 -> -1.9, margin -16.0 -> -9.8 mV) and growing "b" raises the mean
    a little (-4.0 -> -3.5 mV, sd 4 mV: mean/sd -0.88, margin -15.5 mV): the search must take "a"."""
    from asyield.errors import AsyError
    from asyield.size import Evaluation, _search
    _, grow, smaller, _ = _synthetic({"a": 10 ** 6, "b": 10 ** 6})
    seen = []

    def ev(w, tag, ks):
        seen.append(dict(w))
        mean = -0.004 + 0.00002 * (w["a"] - 42) + 0.00005 * (w["b"] - 42)
        sd = 0.004 * 42 / (42 + 4.2 * (w["a"] - 42))
        return Evaluation(dict(w), False, "synthetic", snm_ratio=mean / sd, fails=300, samples=300,
                          worst_corner=ks[0].name, snm_mean=mean, snm_sd=sd, yield_ok=False, delay_ok=True)

    with pytest.raises(AsyError, match="within 5 evaluations"):
        _search({"a": 42, "b": 42}, ev, lambda w: w["a"] + w["b"], grow, smaller, 5, "margin", TECH.corners)
    first = {"a": {"a": 52, "b": 42}, "b": {"a": 42, "b": 52}}
    assert first["a"] in seen[1:3] and first["b"] in seen[1:3]
    e_a, e_b = ev(first["a"], "", TECH.corners), ev(first["b"], "", TECH.corners)
    assert e_a.snm_ratio < e_b.snm_ratio and e_a.margin > e_b.margin      # the two measures disagree
    assert all(w["a"] > 42 for w in seen[3:5]), seen                       # round 2 grows from "a"


def test_once_the_yield_is_met_growth_follows_the_delay():
    """A judge where "a" buys the yield and "b" the delay (a wide "a" loads the output: FO4 rises
    with "a", falls with "b"): once the yield passes and the delay fails, the search grows "b" (the
    move keeping the yield that cuts the FO4 most) and lands on a passing design; with a "b" that
    cannot cut the FO4 it gives up with 'FO4 stopped falling'."""
    from asyield.errors import AsyError
    from asyield.size import Evaluation, _search
    _, grow, smaller, _ = _synthetic({"a": 10 ** 6, "b": 10 ** 6})

    def judge(b_helps: bool):
        def ev(w, tag, ks):
            mean, sd = 0.0005 * (w["a"] - 42), 0.004
            y_ok = mean >= 3.3 * sd                               # a >= 69
            fo4 = 1000.0 * w["a"] / (w["b"] if b_helps else 42)
            d_ok = fo4 <= 1200.0
            return Evaluation(dict(w), y_ok and d_ok, "synthetic", snm_ratio=mean / sd, fails=0 if y_ok else 9,
                              samples=300, worst_corner=ks[0].name, snm_mean=mean, snm_sd=sd,
                              fo4_ns=fo4 if y_ok else float("nan"), yield_ok=y_ok, delay_ok=d_ok or not y_ok)
        return ev

    cur, _, _ = _search({"a": 42, "b": 42}, judge(True), lambda w: w["a"] + w["b"], grow, smaller, 80, "delay",
                        TECH.corners)
    assert cur.passed and cur.widths["a"] == 69 and cur.widths["b"] * 1.2 >= cur.widths["a"], cur.widths
    with pytest.raises(AsyError, match="FO4 stopped falling"):
        _search({"a": 42, "b": 42}, judge(False), lambda w: w["a"] + w["b"], grow, smaller, 80, "no help",
                TECH.corners)


def test_a_move_meeting_the_yield_is_taken_over_more_margin_per_area():
    """aoi21_1 at 0.475 V: from a size failing the yield, growing "a" met the yield (the delay not)
    while growing "b" bought more margin per area and still failed; the search took "b" and stalled on
    the margin. Here "a" meets the yield at 52 and "b" buys more margin per step (10 mV vs 6) without
    ever meeting it: round 1 must take "a" (then the delay phase grows "c", which cuts the FO4)."""
    from asyield.size import Evaluation, _search
    _, grow, smaller, _ = _synthetic({"a": 10 ** 6, "b": 10 ** 6, "c": 10 ** 6})
    seen = []

    def ev(w, tag, ks):
        seen.append(dict(w))
        sd = 0.004
        y_ok = w["a"] >= 52
        mean = (3.5 * sd if y_ok else 2.0 * sd) + 0.001 * (w["b"] - 42)
        # "b" alone never meets it (as where the counted failures decide)
        fo4 = 1000.0 * 42 / w["c"]
        d_ok = fo4 <= 800.0                                       # c >= 53
        return Evaluation(dict(w), y_ok and d_ok, "synthetic", snm_ratio=mean / sd, fails=0 if y_ok else 9,
                          samples=300, worst_corner=ks[0].name, snm_mean=mean, snm_sd=sd,
                          fo4_ns=fo4 if y_ok else float("nan"), yield_ok=y_ok, delay_ok=d_ok or not y_ok)

    cur, _, _ = _search({"a": 42, "b": 42, "c": 42}, ev, lambda w: w["a"] + w["b"] + w["c"], grow, smaller, 80,
                        "yield met", TECH.corners)
    assert cur.passed and cur.widths == {"a": 52, "b": 42, "c": 53}, cur.widths
    round1 = seen[1:4]
    assert {"a": 52, "b": 42, "c": 42} in round1 and {"a": 42, "b": 52, "c": 42} in round1
    assert all(w["a"] >= 52 for w in seen[4:7]), seen               # round 2 grows from "a"


def test_no_dip_anywhere_is_the_worst_margin():
    """A case whose every sample has SNM exactly 0.0 (no dip where the missing lobe would be: the
    curves far from bistable) must rank below any measured failing case, not at 0 (above them);
    and a search that sees nothing else gives up after STALL_ROUNDS rounds."""
    from asyield.errors import AsyError
    from asyield.size import Evaluation, _search
    flat = Evaluation({"n": 42}, False, "", snm_ratio=float("-inf"), snm_mean=0.0, snm_sd=0.0)
    near = Evaluation({"n": 42}, False, "", snm_ratio=-0.5, snm_mean=-0.002, snm_sd=0.004)
    assert flat.margin < near.margin
    _, grow, smaller, _ = _synthetic({"n": 10 ** 6})

    def ev(w, tag, ks):
        return Evaluation(dict(w), False, "synthetic", snm_ratio=float("-inf"), fails=300, samples=300,
                          worst_corner=ks[0].name, snm_mean=0.0, snm_sd=0.0, yield_ok=False, delay_ok=True)

    with pytest.raises(AsyError, match="stopped improving"):
        _search({"n": 42}, ev, lambda w: w["n"], grow, smaller, 80, "no dip", TECH.corners)


def test_shrinking_repeats_until_no_group_moves():
    """A judge where "a" may go lower only once "b" is down (a >= 60 + (b - 42)): one pass of
    shrinking from (80, 60) leaves "a" at 78; the repeated pass lands on (60, 42), which is locally
    minimal (59 and 41 fail or are below the floor)."""
    from asyield.size import Evaluation, _search
    _, grow, smaller, _ = _synthetic({"a": 10 ** 6, "b": 10 ** 6})

    def ev(w, tag, ks):
        ok = w["a"] >= 60 + (w["b"] - 42) and w["b"] >= 42
        return Evaluation(dict(w), ok, "synthetic", snm_ratio=4.0 if ok else 2.0, fails=0 if ok else 9, samples=300,
                          worst_corner=ks[0].name, snm_mean=0.01, snm_sd=0.0025 if ok else 0.005, yield_ok=ok,
                          delay_ok=True)

    cur, mini, _ = _search({"a": 42, "b": 42}, ev, lambda w: w["a"] + w["b"], grow, smaller, 200, "two-pass",
                           TECH.corners, start={"a": 80, "b": 60})
    assert cur.widths == {"a": 60, "b": 42}, cur.widths
    assert not mini["a"]["passed"] and not mini["b"]["drawable"]


def test_shrinking_asks_the_planner_only_for_the_widths_it_probes():
    """The k-ary shrink finds the least passing width from a wide start with a few calls of smaller()
    (each one the layout planner: seconds at a wide cell), not one per width down to the floor; a
    finger gap below the answer still lands on the least passing drawable width."""
    from asyield.size import _search
    for drawable, expect in ((None, 86), (set(range(42, 52)) | set(range(84, 401, 2)), 86),
                             (set(range(42, 52)) | set(range(90, 401)), 90)):
        ev, grow, smaller0, _ = _synthetic({"n": 86}, drawable)
        asked = []

        def smaller(w, v, s0=smaller0):
            asked.append(w[v])
            return s0(w, v)

        cur, mini, _ = _search({"n": 42}, ev, lambda w: w["n"], grow, smaller, 80, "lazy", TECH.corners,
                               start={"n": 400})
        assert cur.widths == {"n": expect}, (drawable is None, cur.widths)
        assert len(asked) < 40, len(asked)
        assert not mini["n"]["passed"]
