"""Step g / issue 5 item 4: the Monte Carlo yield judge (butterfly SNM under the kit's local mismatch,
against the library's references nand3_1 (V_IH side) and nor3_1 (V_IL side)).

STAND-INS. The tests of the judge's mechanics pass explicit stand-in references, cheap and with
known properties: inv_1's extracted netlist and cell as both references (and, where the references
must themselves pass the pair rule, inv_1 with its nfet card widened). The figures these tests print
are stand-in figures, not the library's. test_cell_library_gate_at_the_supply runs every cell of the
library against the library's own nand3_1 and nor3_1.
Runs on the extracted netlist with parasitics (asyield.extract); each ngspice run loads the models once.
"""
from __future__ import annotations

import dataclasses
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from asyield import montecarlo as mc
from asyield.errors import InputError
from asyield.paths import kit, run_dir, write_atomic
from asyield.spec import load_spec
from asyield.tech import load_tech
from asyield.topology import cell_names, load_cell

CELL = "inv_1"
SPEC = load_spec()
# The point estimate (mean/sd >= snm_sigma, no failure): the gate these Monte Carlo mechanics tests
# were measured with (their stand-in sizes and limits); the library's gate is the bound
# (spec [yield] estimator, tests/test_53_estimator.py), which the library-gate tests below use.
POINT = dataclasses.replace(SPEC, estimator="point")
TECH = load_tech()
# A supply where the minimum pair fails at the corner with a slow nfet and a fast pfet
# (tool-facts: 16/300 failures at 0.40 V in the kit's fs section; our corners sf_n40C and sf_125C use it).
LOW_VDD = 0.40
FEW = 40                 # samples for the mechanics tests (CI cost); the gate tests use spec.ci_samples
NFET = TECH.devices["nfet"].model
PFET = TECH.devices["pfet"].model


def _rd(tag: str) -> Path:
    return run_dir(CELL, "mc", f"test/{tag}")


@pytest.fixture(scope="module")
def netlist() -> Path:
    """inv_1 at its floors (42/42 steps), drawn and extracted with parasitics: the size these mechanics
    tests and their stand-ins were measured with (the committed inv_1 was that size until issue 6
    re-sized it at 0.475 V)."""
    from asyield.chain import chain_cell, prepare
    c = chain_cell(CELL)
    return prepare(c, {g.name: g.floor_steps for g in c.groups}).netlist


@pytest.fixture(scope="module")
def standins(netlist) -> tuple[mc.Reference, mc.Reference]:
    """STAND-INS for nand3_1 / nor3_1 (not in the library yet): inv_1's extracted netlist and cell as
    both references, each with its own draws. They test the judge's mechanics, not the library."""
    inv = load_cell(CELL)
    return mc.references({"high": netlist, "low": netlist}, {"high": inv, "low": inv})


def with_width(src: Path, model: str, w_um: float, dst: Path) -> Path:
    """A copy of `src` with every `model` card's w forced to w_um (the damage of step g)."""
    out, n = [], 0
    for ln in src.read_text().splitlines():
        if re.match(r"\s*x", ln, re.I) and re.search(rf"\s{re.escape(model)}\s", ln + " "):
            ln, k = re.subn(r"\bw=[0-9.eE+-]+[a-z]*", f"w={w_um:g}", ln)
            n += k
        out.append(ln)
    assert n >= 1, f"no {model} card with w= in {src}"
    return write_atomic(dst, "\n".join(out) + "\n")


# ------------------------------------------------------------------ the inscribed square (no ngspice)

def _vtc(x: np.ndarray, vm: float, vdd: float = 0.5, s: float = 0.0002, hi: float = 1.0, lo: float = 0.0) -> np.ndarray:
    """A falling transfer curve from hi*vdd to lo*vdd switching at vm with width s."""
    return vdd * (lo + (hi - lo) * 0.5 * (1 - np.tanh((x - vm) / (2 * s))))


X = np.linspace(-0.05, 0.55, 6001)       # 0.1 mV steps


def test_snm_of_ideal_curves_is_half_the_supply():
    snm, bist = mc.butterfly_snm(X, _vtc(X, 0.25), _vtc(X, 0.25))
    assert bist and snm == pytest.approx(0.25, abs=0.003)      # the curves round their corners by a few s


def test_snm_is_the_smaller_lobe():
    # step curves at 0.30 and 0.25 V: upper-left lobe min(0.30, 0.5-0.25)=0.25, lower-right min(0.20, 0.25)=0.20
    snm, bist = mc.butterfly_snm(X, _vtc(X, 0.30), _vtc(X, 0.25))
    assert bist and snm == pytest.approx(0.20, abs=0.003)
    # order of the copies does not matter
    assert mc.butterfly_snm(X, _vtc(X, 0.25), _vtc(X, 0.30))[0] == pytest.approx(snm, abs=1e-4)


def test_low_gain_butterfly_has_no_lobes():
    lin = 0.25 - 0.5 * (X - 0.25)           # gain 0.5: one crossing only
    snm, bist = mc.butterfly_snm(X, lin, lin)
    assert not bist and snm <= 0


def test_snm_goes_negative_continuously_as_a_lobe_closes():
    # copy 1's high level sags (its pull-down leaks): the upper-left lobe shrinks, then vanishes
    res = [mc.butterfly_snm(X, _vtc(X, 0.25, s=0.03, hi=h), _vtc(X, 0.25, s=0.03)) for h in np.linspace(0.9, 0.3, 25)]
    snm = np.array([r[0] for r in res])
    bist = np.array([r[1] for r in res])
    assert bist[0] and not bist[-1]
    assert np.all(np.diff(snm) < 0), "SNM must fall monotonically as the high level sags"
    assert np.all((snm > 0) == bist), "positive exactly where the butterfly has two lobes"
    i = int(np.argmax(~bist))
    assert abs(snm[i] - snm[i - 1]) < 3 * np.median(np.abs(np.diff(snm))), "no jump at the crossing"


# ------------------------------------------------------------------ the kit's statistics, read from its files

def test_mismatch_terms_read_from_the_kit():
    for model in (NFET, PFET):
        m = mc.kit_mismatch(model, "tt")
        assert m.coeff_name == f"sw_mm_vth0_{model}"
        assert m.coeff > 0 and m.factor > 0 and m.agauss_sd > 0
        assert any(s.endswith("models_global.spice") for s in m.sources)
        # the kit's 1/sqrt(area) law: four times the area halves sigma
        assert m.sigma(0.84, 0.30) == pytest.approx(m.sigma(0.42, 0.15) / 2)


def _fake_kit(tmp: Path, drop: str, where: str) -> Path:
    """A copy of the parts of the kit the flow checks for, with `drop` deleted from file `where`."""
    real = kit()
    fake = tmp / "sky130A"
    for rel in ("libs.tech/magic/sky130A.magicrc", "libs.tech/netgen/sky130A_setup.tcl",
                "libs.tech/klayout/drc/sky130A_mr.drc", "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"):
        (fake / rel).parent.mkdir(parents=True, exist_ok=True)
        (fake / rel).write_text("")
    for rel in ("libs.tech/combined/sky130.lib.spice", "libs.tech/combined/continuous/models_global.spice"):
        (fake / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / rel, fake / rel)
    fet = real / "libs.tech/combined/continuous/models_fet.spice"
    # only the two subcircuits we use, to keep the copy small
    text = fet.read_text()
    keep = []
    for model in (NFET, PFET):
        m = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.M | re.S | re.I)
        keep.append(m.group(0))
    (fake / "libs.tech/combined/continuous/models_fet.spice").write_text("\n".join(keep) + "\n")
    target = fake / where
    t = target.read_text()
    assert drop in t
    target.write_text(t.replace(drop, "0"))
    return tmp


@pytest.mark.parametrize("drop,where,names", [
    (f"sw_mm_vth0_{NFET}*mismatch_factor", "libs.tech/combined/continuous/models_fet.spice", "models_fet.spice"),
    (f"sw_mm_vth0_{NFET} = ", "libs.tech/combined/continuous/models_global.spice", "models_global.spice"),
])
def test_missing_mismatch_term_names_the_kit_file(tmp_path, monkeypatch, drop, where, names):
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path, drop, where)))
    with pytest.raises(InputError, match=re.escape(names)):
        mc.kit_mismatch(NFET, "tt")


# ------------------------------------------------------------------ (a) the alter method against the kit's *_mm copies

MM_COPIES = 50                    # pairs per deck (tool-facts: 25-50 a deck parse in seconds)
MM_SEEDS = (1, 2, 3, 4, 5, 6)     # 300 reference samples, 600 instances of each device
ALTER_SAMPLES = 300
# Tolerances, from the sampling error of 300 vs 300 samples: the sd of an sd estimate is about
# 1/sqrt(2n) (4 % at n=300, 2.9 % at n=600). A factor sqrt(2) in sigma moves the device sd by 41 %
# (or -29 %) and the SNM sd by about as much; a factor 2 by 100 % / -50 %.
SIGMA_TOL = 0.12                  # per-device offset sd vs the kit's sigma: 4 standard errors at n=600
SNM_SD_TOL = 0.20                 # SNM sd ratio: 3.4 standard errors of a ratio of two n=300 sds
SNM_MEAN_SE = 4.0                 # SNM means within 4 standard errors of their difference
FAIL_SE = 3.0                     # failure counts within 3 sd of their difference (Poisson)


def disagreements(alt: mc.McResult, ref: mc.MmReference) -> list[str]:
    out = []
    for model in (NFET, PFET):
        paths = [p for p, m in alt.device_models.items() if m == model]
        sig = {round(alt.sigma_vth[p], 12) for p in paths}
        base = {round(alt.base_delvto[p], 12) for p in paths}
        assert len(sig) == 1 and len(base) == 1, "one size and base per model in the inv_1 stand-ins"
        off = ref.delvto[model] - base.pop()
        ratio = off.std(ddof=1) / sig.pop()
        if abs(ratio - 1) > SIGMA_TOL:
            out.append(f"{model}: *_mm offset sd / alter sigma = {ratio:.3f}")
        if abs(off.mean()) > 4 * off.std(ddof=1) / math.sqrt(off.size):
            out.append(f"{model}: *_mm offsets have mean {off.mean() * 1e3:.2f} mV (base not the corner's?)")
    # Failures are rare at either corner (inv_1 at its floors, 0.475 V) and their SNM is signed (a
    # missing lobe's gap below zero), so they stay in the distributions compared above and below;
    # their counts must agree as two Poisson counts do (a method that breaks the butterfly fails many).
    fa, fr = alt.fails, int(np.count_nonzero((ref.snm <= 0) | ~ref.bistable))
    if abs(fa - fr) > FAIL_SE * math.sqrt(max(fa + fr, 1)):
        out.append(f"failures: alter {fa} vs *_mm {fr} of {ref.snm.size}")
    r = alt.sd / ref.snm.std(ddof=1)
    if abs(r - 1) > SNM_SD_TOL:
        out.append(f"SNM sd ratio alter/*_mm = {r:.3f}")
    se = math.sqrt(alt.sd ** 2 / alt.samples + ref.snm.var(ddof=1) / ref.snm.size)
    if abs(alt.mean - ref.snm.mean()) > SNM_MEAN_SE * se:
        out.append(f"SNM mean alter {alt.mean * 1e3:.2f} mV vs *_mm {ref.snm.mean() * 1e3:.2f} mV (se {se * 1e3:.2f})")
    return out


@pytest.fixture(scope="module", params=["tt_025C", "sf_125C"])
def alter_vs_mm(netlist, standins, request):
    """At the typical corner and at the gate's worst corner (the skewed section's delvto shift and
    the temperature must carry over to the alter method too). Like with like: the *_mm decks hold
    pairs of independent inv_1 copies, so the alter side is pair_mc on the two inv_1 stand-ins (two
    independently drawn copies in one butterfly, the judge's own session code)."""
    tt = TECH.corner(request.param)
    jobs = {f"alter x{s:.3f}": (lambda s=s: mc.pair_mc(*standins, tt, SPEC.vdd, ALTER_SAMPLES, SPEC.seed,
                                                          mismatch_scale=s))
            for s in (1.0, math.sqrt(2), 1 / math.sqrt(2))}
    for sd in MM_SEEDS:
        jobs[f"mm {sd}"] = (lambda sd=sd: mc.mm_reference(netlist, CELL, tt.section, SPEC.vdd, MM_COPIES, (sd,),
                                                          _rd(f"mm_{tt.name}_{sd}"), temp=tt.temp))
    with ThreadPoolExecutor(mc.workers(len(jobs))) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    parts = [res[f"mm {sd}"] for sd in MM_SEEDS]
    ref = mc.MmReference(tt.section, MM_SEEDS, np.concatenate([p.snm for p in parts]),
                         np.concatenate([p.bistable for p in parts]),
                         {m: np.concatenate([p.delvto[m] for p in parts]) for m in (NFET, PFET)},
                         sum(p.wall_s for p in parts))
    return res, ref


def test_alter_method_matches_the_kits_mm_copies(alter_vs_mm):
    res, ref = alter_vs_mm
    alt = res["alter x1.000"]
    assert ref.snm.size == MM_COPIES * len(MM_SEEDS) and np.isfinite(ref.snm).all()
    assert disagreements(alt, ref) == []
    print(f"\nalter: {alt.summary()}\n*_mm : SNM mean {ref.snm.mean() * 1e3:.1f} mV, sd "
          f"{ref.snm.std(ddof=1) * 1e3:.1f} mV over {ref.snm.size} copies; offset sd "
          + ", ".join(f"{m.split('__')[1]} {(ref.delvto[m] - np.mean(ref.delvto[m])).std(ddof=1) * 1e3:.2f} mV"
                      for m in (NFET, PFET)))


@pytest.mark.parametrize("scale", ["x1.414", "x0.707"])
def test_the_comparison_catches_a_sqrt2_error_in_sigma(alter_vs_mm, scale):
    res, ref = alter_vs_mm
    found = disagreements(res[f"alter {scale}"], ref)
    assert any("offset sd" in f for f in found) and any("SNM sd" in f for f in found), found


def test_the_comparison_catches_a_failure_count_just_past_its_limit(alter_vs_mm):
    """The failure counts' check at its edge: the alter side with its failures forced to the largest
    count within FAIL_SE sd of the *_mm count agrees, one more disagrees."""
    res, ref = alter_vs_mm
    alt = res["alter x1.000"]
    fr = int(np.count_nonzero((ref.snm <= 0) | ~ref.bistable))
    edge = next(n for n in range(fr, alt.samples + 1) if n - fr > FAIL_SE * math.sqrt(max(n + fr, 1)))

    def forced(n: int) -> mc.McResult:
        return dataclasses.replace(alt, bistable=np.arange(alt.samples) >= n, snm=np.abs(alt.snm))

    assert not any(f.startswith("failures") for f in disagreements(forced(edge - 1), ref))
    assert any(f.startswith("failures") for f in disagreements(forced(edge), ref))


# ------------------------------------------------------------------ input conditions (no ngspice)

def fake_cell(name: str, function: str, inputs: tuple[str, ...]):
    """A cell with another function and pins (only what the judge reads: name, pins, function)."""
    return dataclasses.replace(load_cell(CELL), name=name, function=function, inputs=inputs, groups=())


AOI21 = fake_cell("aoi21_standin", "Y = !((A1&A2)|B1)", ("A1", "A2", "B1"))
NAND2 = fake_cell("nand2_standin", "Y = !(A&B)", ("A", "B"))


def test_conditions_of_a_symmetric_gate_are_tied_only():
    for c in (NAND2, fake_cell("nor3_standin", "Y = !(A|B|C)", ("A", "B", "C")), load_cell(CELL)):
        conds = mc.conditions(c)
        assert [k.name for k in conds] == ["tied"]
        assert conds[0].swept == c.inputs and conds[0].fixed == ()


def test_conditions_of_aoi21_sweep_each_input_at_each_sensitising_assignment():
    conds = {k.name: k for k in mc.conditions(AOI21)}
    # A1 and A2 matter only with the other at 1 and B1 at 0; B1 whenever A1&A2 is 0 (three ways)
    assert list(conds) == ["tied", "A1 (A2=1 B1=0)", "A2 (A1=1 B1=0)",
                           "B1 (A1=0 A2=0)", "B1 (A1=0 A2=1)", "B1 (A1=1 A2=0)"]
    b = conds["B1 (A1=1 A2=0)"]
    assert b.swept == ("B1",) and dict(b.fixed) == {"A1": True, "A2": False}
    assert [b.net(p) for p in ("A1", "A2", "B1")] == ["vpwr", "vgnd", "in"]
    assert all(k.net(p) == "in" for k in [conds["tied"]] for p in AOI21.inputs)


def test_conditions_refuse_a_non_inverting_function():
    with pytest.raises(InputError, match="non-inverting"):
        mc.conditions(fake_cell("and2_standin", "Y = A&B", ("A", "B")))


# ------------------------------------------------------------------ the judge's mechanics (stand-in references)

AOI21_NETLIST = """* hand-written aoi21 stand-in (minimum devices), for the judge's mechanics only
.subckt sky130_asy_sc_ulv__aoi21_standin A1 A2 B1 VGND VNB VPB VPWR Y
X0 Y A1 n0 VNB {n} w=0.42 l=0.15
X1 n0 A2 VGND VNB {n} w=0.42 l=0.15
X2 Y B1 VGND VNB {n} w=0.42 l=0.15
X3 n1 A1 VPWR VPB {p} w=0.42 l=0.15
X4 n1 A2 VPWR VPB {p} w=0.42 l=0.15
X5 Y B1 n1 VPB {p} w=0.42 l=0.15
.ends
"""


@pytest.fixture(scope="module")
def two_cells(netlist, standins):
    """inv_1 and the aoi21 stand-in judged at one corner against the same stand-in references,
    with every device's delvto read back from ngspice at every sample."""
    k = TECH.corner("tt_025C")
    aoi = write_atomic(_rd("aoi_net") / "aoi21.spice", AOI21_NETLIST.format(n=NFET, p=PFET))
    jobs = [(netlist, load_cell(CELL), "two_inv"), (aoi, AOI21, "two_aoi")]
    with ThreadPoolExecutor(mc.workers(len(jobs))) as ex:
        return list(ex.map(lambda j: mc.run_corner(j[0], j[1], k, SPEC.vdd, FEW, SPEC.seed, _rd(j[2]),
                                                   refs=standins, trace=True), jobs))


def _owned(r: mc.McResult, owner: str) -> dict[str, np.ndarray]:
    return {p: v for p, v in r.delvto_trace.items() if r.device_owner[p] == owner}


def test_reference_draws_are_the_same_for_every_cell_judged(two_cells):
    inv, aoi = two_cells[0][0], two_cells[1][0]
    for side in mc.SIDES:
        a, b = _owned(inv, side), _owned(aoi, side)
        assert a and a.keys() == b.keys()
        for p in a:
            assert a[p].shape == (FEW,) and np.array_equal(a[p], b[p]), p
            assert a[p].std() > 0
    # and the two stand-ins (the same cell in both roles) do not share draws
    hi, lo = _owned(inv, "high"), _owned(inv, "low")
    assert not np.array_equal(np.stack(list(hi.values())), np.stack(list(lo.values())))


def test_condition_copies_of_the_cell_share_their_offsets(two_cells):
    aoi = two_cells[1]
    assert [r.condition for r in aoi] == [k.name for k in mc.conditions(AOI21)]
    r = aoi[0]
    cell = _owned(r, "cell")
    by_copy: dict[str, dict[str, np.ndarray]] = {}
    for p, v in cell.items():
        top, dev = p.split(".", 2)[1], p.split(".", 2)[2]
        by_copy.setdefault(top, {})[dev] = v - r.base_delvto[p]
    assert len(by_copy) == 6 and all(len(d) == 6 for d in by_copy.values())
    first = by_copy["xc0"]
    for top, offs in by_copy.items():
        for dev in first:
            np.testing.assert_allclose(offs[dev], first[dev], atol=1e-12, err_msg=f"{top} {dev}")
    # the cell's own draws differ from the references' and from inv_1's (another cell's stream)
    ref = _owned(r, "high")
    assert not any(np.allclose(v - r.base_delvto[p], first[d]) for p, v in ref.items() for d in first)
    inv = _owned(two_cells[0][0], "cell")
    assert not any(np.allclose(v - two_cells[0][0].base_delvto[p], first[d]) for p, v in inv.items() for d in first)


def test_every_condition_is_judged_on_both_sides(two_cells):
    for r in two_cells[1]:
        assert set(r.snm_sides) == set(mc.SIDES)
        np.testing.assert_array_equal(r.snm, np.minimum(r.snm_sides["high"], r.snm_sides["low"]))
        assert r.side in mc.SIDES and r.reference == CELL and r.references == (CELL, CELL)
        assert r.bistable.all() and r.mean > 0
        print(f"\n{r.summary()}")


# A deliberately weak reference: its nfet delvto raised by WEAK_SHIFT at every sample (a weaker
# pull-down, like a NAND3's stack: its low level rises and its switching point moves up); the
# butterfly against it shrinks, so that side must bind, whichever side it is.
WEAK_SHIFT = 0.04


@pytest.mark.parametrize("weak", mc.SIDES)
def test_a_weakened_reference_binds(netlist, standins, weak):
    refs = tuple(dataclasses.replace(r, delvto_shift=((NFET, WEAK_SHIFT),)) if r.side == weak else r
                 for r in standins)
    r = mc.run_mc(netlist, CELL, TECH.corner("tt_025C"), SPEC.vdd, FEW, SPEC.seed, _rd(f"weak_{weak}"), refs=refs)
    other = next(s for s in mc.SIDES if s != weak)
    print(f"\n{weak} weakened: {r.summary()}; mean SNM high {r.snm_sides['high'].mean() * 1e3:.1f} mV, "
          f"low {r.snm_sides['low'].mean() * 1e3:.1f} mV")
    assert r.side == weak
    assert r.snm_sides[weak].mean() < r.snm_sides[other].mean() - 0.01
    assert mc.SIDE_WHAT[weak] in mc.yield_gate(r, POINT).why


def test_a_mismatch_scaled_reference_binds(netlist, standins):
    """The other way to weaken one reference: three times the kit's sigma on the low one widens its spread
    and lowers the mean of the smaller lobe against it."""
    refs = (standins[0], dataclasses.replace(standins[1], mismatch_scale=3.0))
    r = mc.run_mc(netlist, CELL, TECH.corner("sf_125C"), SPEC.vdd, FEW, SPEC.seed, _rd("weak_scale"), refs=refs)
    assert r.side == "low", r.summary()
    assert r.snm_sides["low"].std() > r.snm_sides["high"].std()


# ------------------------------------------------------------------ the gate's limits on each side (synthetic)

def synthetic(estimator: float, fails: int = 0, n: int = SPEC.ci_samples, mean: float = 0.08,
              corner: str = "sf_125C", condition: str = "tied", side: str = "low") -> mc.McResult:
    """n samples with exactly this mean/sd, no sample <= 0, then `fails` samples replaced by a
    failing one (SNM -1 mV, one lobe)."""
    z = np.where(np.arange(n) % 2 == 0, 1.0, -1.0)
    z = z / z.std(ddof=1)
    snm = mean + (mean / estimator) * z
    bist = np.ones(n, dtype=bool)
    if fails:
        snm[:fails] = -0.001
        bist[:fails] = False
    k = TECH.corner(corner)
    ref = {"high": SPEC.reference_high, "low": SPEC.reference_low}.get(side, "")
    return mc.McResult(CELL, k.name, k.section, k.temp, SPEC.vdd, n, SPEC.seed, snm, bist, condition=condition,
                       side=side, reference=ref, references=(SPEC.reference_high, SPEC.reference_low))


def test_synthetic_estimator_construction():
    assert synthetic(3.0).estimator == pytest.approx(3.0, rel=1e-12)
    assert synthetic(2.99).fails == 0 and synthetic(2.99).snm.min() > 0


@pytest.mark.parametrize("est,fails,passes", [
    (SPEC.snm_sigma * 0.997, 0, False),     # estimator just below 3.0
    (SPEC.snm_sigma * 1.003, 0, True),      # just above
    (50.0, 1, False),                       # one raw failure, estimator far above
    (50.0, 0, True),
])
def test_gate_limits(est, fails, passes):
    s = synthetic(est, fails)
    assert s.samples == SPEC.ci_samples
    g = mc.yield_gate(s, POINT)
    assert g.passed is passes, g.why
    assert f"{s.estimator:.2f}" in g.why and f"{s.fails}/{s.samples}" in g.why
    assert "sf_125C" in g.why and "input condition tied" in g.why and f"V_IL side ({SPEC.reference_low})" in g.why
    assert g.data["condition"] == "tied" and g.data["side"] == "low" and g.data["reference"] == SPEC.reference_low


@pytest.mark.parametrize("fails,passes", [(3, True), (4, False)])
def test_gate_count_limit_with_a_nonzero_allowance(fails, passes):
    spec = dataclasses.replace(POINT, max_fail_fraction=0.01)       # 3 of 300 allowed
    assert mc.yield_gate(synthetic(50.0, fails), spec).passed is passes


def test_gate_judges_the_worst_condition_at_the_worst_corner():
    """Of several (corner, condition) results the gate takes the one with the most failures, then the
    lowest estimator, and names its corner, condition and side."""
    ok = [synthetic(8.0, corner=k, condition=c) for k in ("tt_025C", "fs_n40C") for c in ("tied", "A1 (A2=1 B1=0)")]
    low_est = synthetic(SPEC.snm_sigma * 0.997, corner="sf_125C", condition="B1 (A1=0 A2=1)", side="high")
    one_fail = synthetic(40.0, fails=1, corner="sf_n40C", condition="A2 (A1=1 B1=0)", side="low")
    w = mc.worst(ok + [low_est])
    assert w is low_est
    g = mc.yield_gate(w, POINT)
    assert not g.passed and "B1 (A1=0 A2=1)" in g.why and f"V_IH side ({SPEC.reference_high})" in g.why
    assert mc.worst(ok + [low_est, one_fail]) is one_fail
    assert mc.yield_gate(mc.worst(ok), POINT).passed


# ------------------------------------------------------------------ the references' own rule (pair_mc)

# STAND-INS sized by the pair rule: inv_1 with its nfet card widened to SIZED_N_UM (measured with
# these stand-ins at YIELD_VDD, sf_125C, 300 samples: the minimum pair fails, this one passes).
YIELD_VDD = 0.47
SIZED_N_UM = 0.64


@pytest.fixture(scope="module")
def sized_standins(netlist) -> tuple[mc.Reference, mc.Reference]:
    inv = load_cell(CELL)
    wide = with_width(netlist, NFET, SIZED_N_UM, _rd("sized_standin") / "inv_1_wide.spice")
    return mc.references({"high": wide, "low": wide}, {"high": inv, "low": inv})


def test_pair_rule_refuses_minimum_references_and_passes_sized_ones(standins, sized_standins):
    k = TECH.corner("sf_125C")
    with ThreadPoolExecutor(2) as ex:
        lo, hi = ex.map(lambda j: mc.pair_mc(*j, k, YIELD_VDD, SPEC.ci_samples, SPEC.seed),
                        [standins, sized_standins])
    g_lo, g_hi = mc.yield_gate(lo, POINT), mc.yield_gate(hi, POINT)
    print(f"\nminimum stand-ins: {g_lo}\nsized stand-ins: {g_hi}")
    assert lo.side == "pair" and "reference pair" in g_lo.why
    assert not g_lo.passed and g_hi.passed


# ------------------------------------------------------------------ real gates on stand-in references

def test_real_gate_fails_at_a_low_supply(netlist, standins):
    k = TECH.corner("sf_125C")
    r = mc.run_mc(netlist, CELL, k, LOW_VDD, SPEC.ci_samples, SPEC.seed, _rd("low_vdd"), refs=standins)
    g = mc.yield_gate(r, POINT)
    print("\n" + str(g))
    assert not g.passed
    assert r.fails > 0 and r.estimator < SPEC.snm_sigma


YIELD_N_UM = 0.50        # an nfet width that passes every corner at YIELD_VDD against the sized stand-ins
DAMAGED_N_UM = 0.42      # below it (the floor): fails at the worst corner


def test_nfet_below_its_yield_size_fails(netlist, sized_standins):
    """At YIELD_VDD, against stand-in references that pass the pair rule, the floor fails and a yield
    size exists: the extracted cell with its nfet card at YIELD_N_UM passes every corner; forced below
    it, it fails. (Widths are forced on the card of the extracted netlist; its drain/source areas stay
    those of the drawn floor device. The cell and the references then define the same subckt name in
    two files: the judge includes one of them renamed.)"""
    d = _rd("yield_size")
    good_net = with_width(netlist, NFET, YIELD_N_UM, d / "yield_size.spice")
    good = mc.yield_at(good_net, CELL, YIELD_VDD, TECH.corners, SPEC.ci_samples, SPEC.seed, refs=sized_standins)
    g = mc.yield_gate(good, POINT)
    print("\nnfet at %.2f um: %s" % (YIELD_N_UM, g))
    assert g.passed, g.why
    bad_net = with_width(netlist, NFET, DAMAGED_N_UM, d / "damaged.spice")
    bad = mc.yield_at(bad_net, CELL, YIELD_VDD, (TECH.corner(good.corner),), SPEC.ci_samples, SPEC.seed,
                      refs=sized_standins)
    b = mc.yield_gate(bad, POINT)
    print("nfet forced to %.2f um: %s" % (DAMAGED_N_UM, b))
    assert not b.passed


def test_gate_over_every_corner_names_the_binding_case(netlist, standins):
    """mc_gate at the supply on the minimum stand-ins: every corner of the list is run and the verdict
    is the gate of the worst (corner, condition). (Stand-in figure: inv_1 against two minimum inv_1
    copies fails 1/300 at sf_125C at 0.50 V; widening inv_1 does not help there, the failing
    lobe is the minimum reference's own: the reason references are sized first.)"""
    r = mc.mc_gate(CELL, netlist=netlist, refs=standins)
    print("\n" + str(r) + "\n  " + "\n  ".join(r.data["corners"].values()))
    assert set(r.data["corners"]) == {k.name for k in TECH.corners}
    assert r.data["samples"] == SPEC.ci_samples and r.data["condition"] == "tied" and r.data["side"] in mc.SIDES
    assert r.data["corner"] in r.data["corners"] and r.data["corner"] in r.why
    if SPEC.estimator == "bound":         # asyield.estimate; tests/test_53_estimator.py
        assert r.passed is (r.data["p_upper"] <= SPEC.yield_target and (r.data["method"] == "count bound"
                                                                         or r.data["fails"] == 0))
    else:
        assert r.passed is (r.data["fails"] == 0 and r.data["estimator"] >= SPEC.snm_sigma)


# ------------------------------------------------------------------ determinism

def test_same_seed_same_snm(netlist, standins):
    k = TECH.corner("ff_125C")
    runs = [("det_a", SPEC.seed), ("det_b", SPEC.seed), ("det_c", SPEC.seed + 1)]
    with ThreadPoolExecutor(mc.workers(len(runs))) as ex:
        a, b, c = ex.map(lambda r: mc.run_mc(netlist, CELL, k, SPEC.vdd, FEW, r[1], _rd(r[0]), refs=standins), runs)
    assert np.array_equal(a.snm, b.snm)
    assert not np.array_equal(a.snm, c.snm)


def test_device_paths_found_in_the_netlist(netlist):
    from asyield.simulate import device_instances
    devs = device_instances(netlist, SPEC.cell_name(CELL), {NFET, PFET})
    assert sorted(d.model for d in devs) == sorted([NFET, PFET])
    assert all(d.ngspice_path("X1").startswith("m.x1.") for d in devs)


# ------------------------------------------------------------------ the library's gate (its own references)

@pytest.mark.parametrize("cell", cell_names())
def test_cell_library_gate_at_the_supply(signoff, cell, unmet):
    """The CI gate as the library runs it, for every cell at its committed size: against the
    library's nand3_1 and nor3_1 at every corner (the references: each against the other)."""
    unmet(f"{cell} at the supply")
    signoff.register("mc gate", mc.library_gate)
    r = signoff.get("mc gate", cell)
    print("\n" + str(r) + "\n  " + "\n  ".join(r.data["corners"].values()))
    assert len(r.data["corners"]) == len(TECH.corners)
    assert r.passed, r.why
    if SPEC.estimator == "bound":         # asyield.estimate: the bound within the target at its confidence
        assert r.data["p_upper"] <= SPEC.yield_target
        assert r.data["samples"] in (SPEC.ci_samples, SPEC.bound.fallback_samples)
    else:
        assert r.data["samples"] == SPEC.ci_samples and r.data["fails"] == 0
        assert r.data["estimator"] >= SPEC.snm_sigma
