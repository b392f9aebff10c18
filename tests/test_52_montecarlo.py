"""Step g: the Monte Carlo yield gate (butterfly SNM under the kit's local mismatch).

inv_1 is judged against a second copy of itself (NAND3/NOR3 do not exist yet). Runs on the extracted
netlist with parasitics (asyield.extract); each ngspice run loads the models once.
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

CELL = "inv_1"
SPEC = load_spec()
TECH = load_tech()
# A supply where the minimum pair fails at the corner with a slow nfet and a fast pfet
# (tool-facts: 16/300 failures at 0.40 V in the kit's fs section; our corner sf_025C uses it).
LOW_VDD = 0.40
NFET = TECH.devices["nfet"].model
PFET = TECH.devices["pfet"].model


def _rd(tag: str) -> Path:
    return run_dir(CELL, "mc", f"test/{tag}")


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


def disagreements(alt: mc.McResult, ref: mc.MmReference) -> list[str]:
    out = []
    for model in (NFET, PFET):
        paths = [p for p, m in alt.device_models.items() if m == model]
        sig = {round(alt.sigma_vth[p], 12) for p in paths}
        base = {round(alt.base_delvto[p], 12) for p in paths}
        assert len(sig) == 1 and len(base) == 1, "one size and base per model in inv_1"
        off = ref.delvto[model] - base.pop()
        ratio = off.std(ddof=1) / sig.pop()
        if abs(ratio - 1) > SIGMA_TOL:
            out.append(f"{model}: *_mm offset sd / alter sigma = {ratio:.3f}")
        if abs(off.mean()) > 4 * off.std(ddof=1) / math.sqrt(off.size):
            out.append(f"{model}: *_mm offsets have mean {off.mean() * 1e3:.2f} mV (base not the corner's?)")
    r = alt.sd / ref.snm.std(ddof=1)
    if abs(r - 1) > SNM_SD_TOL:
        out.append(f"SNM sd ratio alter/*_mm = {r:.3f}")
    se = math.sqrt(alt.sd ** 2 / alt.samples + ref.snm.var(ddof=1) / ref.snm.size)
    if abs(alt.mean - ref.snm.mean()) > SNM_MEAN_SE * se:
        out.append(f"SNM mean alter {alt.mean * 1e3:.2f} mV vs *_mm {ref.snm.mean() * 1e3:.2f} mV (se {se * 1e3:.2f})")
    return out


@pytest.fixture(scope="module", params=["tt_025C", "sf_125C"])
def alter_vs_mm(netlist, request):
    """At the typical corner and at the gate's worst corner (the skewed section's delvto shift and
    the temperature must carry over to the alter method too)."""
    tt = TECH.corner(request.param)
    jobs = {f"alter x{s:.3f}": (lambda s=s: mc.run_mc(netlist, CELL, tt, SPEC.vdd, ALTER_SAMPLES, SPEC.seed,
                                                         _rd(f"alter_{tt.name}_{s:.3f}"), mismatch_scale=s))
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
    assert ref.snm.size == MM_COPIES * len(MM_SEEDS) and ref.bistable.all()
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


# ------------------------------------------------------------------ (b) the CI gate passes for inv_1 at the supply

def test_gate_passes_at_the_worst_corner_at_the_supply(netlist):
    r = mc.mc_gate(CELL, netlist=netlist)
    print("\n" + str(r) + "\n  " + "\n  ".join(r.data["corners"].values()))
    assert len(r.data["corners"]) == len(TECH.corners)
    assert r.passed, r.why
    assert r.data["samples"] == SPEC.ci_samples and r.data["fails"] == 0
    assert r.data["estimator"] >= SPEC.snm_sigma


# ------------------------------------------------------------------ (c) the gate's limits on each side

def synthetic(estimator: float, fails: int = 0, n: int = 300, mean: float = 0.08) -> mc.McResult:
    """n samples with exactly this mean/sd, no sample <= 0, then `fails` samples replaced by a
    failing one (SNM -1 mV, one lobe)."""
    z = np.where(np.arange(n) % 2 == 0, 1.0, -1.0)
    z = z / z.std(ddof=1)
    snm = mean + (mean / estimator) * z
    bist = np.ones(n, dtype=bool)
    if fails:
        snm[:fails] = -0.001
        bist[:fails] = False
    return mc.McResult(CELL, "sf_025C", "fs", 25.0, SPEC.vdd, n, SPEC.seed, snm, bist)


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
    g = mc.yield_gate(s, SPEC)
    assert g.passed is passes, g.why
    assert f"{s.estimator:.2f}" in g.why and f"{s.fails}/{s.samples}" in g.why


@pytest.mark.parametrize("fails,passes", [(3, True), (4, False)])
def test_gate_count_limit_with_a_nonzero_allowance(fails, passes):
    spec = dataclasses.replace(SPEC, max_fail_fraction=0.01)       # 3 of 300 allowed
    assert mc.yield_gate(synthetic(50.0, fails), spec).passed is passes


def test_real_gate_fails_at_a_low_supply(netlist):
    k = TECH.corner("sf_025C")
    r = mc.run_mc(netlist, CELL, k, LOW_VDD, SPEC.ci_samples, SPEC.seed, _rd("low_vdd"))
    g = mc.yield_gate(r, SPEC)
    print("\n" + str(g))
    assert not g.passed
    assert r.fails > 0 and r.estimator < SPEC.snm_sigma


# ------------------------------------------------------------------ (d) a device width forced below its yield size

YIELD_VDD = 0.47         # the floor fails here at sf_125C (measured: mean/sd 2.58, 1/300)
YIELD_N_UM = 0.50        # an nfet width that passes every corner at YIELD_VDD
DAMAGED_N_UM = 0.42      # below it (the floor): fails at the worst corner


def test_nfet_below_its_yield_size_fails(netlist):
    """At YIELD_VDD the floor fails and a yield size exists: the extracted cell with its nfet card at
    YIELD_N_UM passes every corner; forced below it, it fails. (Widths are forced on the card of the
    extracted netlist; its drain/source areas stay those of the drawn floor device.)"""
    d = _rd("yield_size")
    good_net = with_width(netlist, NFET, YIELD_N_UM, d / "yield_size.spice")
    good = mc.yield_at(good_net, CELL, YIELD_VDD, TECH.corners, SPEC.ci_samples, SPEC.seed)
    g = mc.yield_gate(good, SPEC)
    print("\nnfet at %.2f um: %s" % (YIELD_N_UM, g))
    assert g.passed, g.why
    # forced below that width: failing one corner (the worst above) fails the gate
    bad_net = with_width(netlist, NFET, DAMAGED_N_UM, d / "damaged.spice")
    bad = mc.yield_at(bad_net, CELL, YIELD_VDD, (TECH.corner(good.corner),), SPEC.ci_samples, SPEC.seed)
    b = mc.yield_gate(bad, SPEC)
    print("nfet forced to %.2f um: %s" % (DAMAGED_N_UM, b))
    assert not b.passed


# ------------------------------------------------------------------ (e) determinism

def test_same_seed_same_snm(netlist):
    k = TECH.corner("ff_125C")
    runs = [("det_a", SPEC.seed), ("det_b", SPEC.seed), ("det_c", SPEC.seed + 1)]
    with ThreadPoolExecutor(mc.workers(len(runs))) as ex:
        a, b, c = ex.map(lambda r: mc.run_mc(netlist, CELL, k, SPEC.vdd, 40, r[1], _rd(r[0])), runs)
    assert np.array_equal(a.snm, b.snm)
    assert not np.array_equal(a.snm, c.snm)


def test_device_paths_found_in_the_netlist(netlist):
    from asyield.simulate import device_instances
    devs = device_instances(netlist, SPEC.cell_name(CELL), {NFET, PFET})
    assert sorted(d.model for d in devs) == sorted([NFET, PFET])
    assert all(d.ngspice_path("X1").startswith("m.x1.") for d in devs)
