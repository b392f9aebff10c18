"""Issue 6 item 5, last sentence: `make mc`'s global+local failure rate (asyield.globalmc; not gated).

The stated model: at tt, per sample z_n, z_p ~ N(0,1), independent, shared by every device of that type
in the cell AND both references; each device's delvto moves by z/3 times its own delvto shift in the
skew section where it is slow (z > 0) or fast (z < 0), on top of its local-mismatch offset.

Checked here on inv_1 against the library's nand3_1 / nor3_1, FEW samples at 25 C, from the delvto
ngspice held per device and sample (trace): the global part (held - base - the local offset,
recomputed from the local streams) is z/3 times the device's section shift with the SAME z for every
device of a type, cell and references alike, and z is the die stream's; its spread over the samples
is the section shift / 3 within sampling error. The section shifts themselves by a second route: the
kit's own delvto expression evaluated in Python, and the drain current at tt with that shift against
the section's. Damage: references given another die's draw, a slow/fast swap, and spec letters that
name the wrong section all fail.
"""
from __future__ import annotations

import dataclasses
import math
import re
import zlib
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from asyield import globalmc as gm
from asyield import montecarlo as mc
from asyield.errors import InputError
from asyield.paths import kit, run_dir
from asyield.simulate import OPTIONS, kit_device_subckt, kit_inner_device, model_lib, run_checked
from asyield.spec import load_spec
from asyield.topology import load_cell

CELL = "inv_1"
SPEC = load_spec()
FEW = 40
TEMP = 25.0
POL = gm.polarity()


@pytest.fixture(scope="module")
def refs() -> tuple[mc.Reference, mc.Reference]:
    return mc.references()


@pytest.fixture(scope="module")
def run(netlist, refs) -> gm.GlobalResult:
    return gm.global_mc(CELL, netlist, SPEC.vdd, FEW, (TEMP,), refs, label="test54", trace=True)


def _die_z(seed: int, n: int) -> np.ndarray:
    """The die's z, from the stated stream key without going through asyield.globalmc."""
    key = f"global_{SPEC.global_model.center}"
    return np.random.default_rng([seed, zlib.crc32(key.encode()), zlib.crc32(b"die")]).standard_normal((n, 2))


def _local(res: mc.McResult, refs, netlist: Path) -> dict[str, np.ndarray]:
    """Each traced device's local-mismatch offset per sample, recomputed from the parties' streams
    with no global draw (party() without glob: the path test_52 checks against the kit's *_mm)."""
    corner = gm.center_corner(res.temp)
    parties = {"cell": mc.party("cell", f"cell:{CELL}", load_cell(CELL), netlist, corner, res.samples, res.seed),
               **mc.ref_parties(refs, corner, res.samples, res.seed)}
    out = {}
    for p, owner in res.device_owner.items():
        top = p.split(".")[1]
        pa = parties[owner]
        cols = {d.ngspice_path(top): j for j, d in enumerate(pa.devices)}
        out[p] = pa.offsets[:, cols[p]]
    return out


def _geometry(res: mc.McResult, netlist: Path, refs) -> dict[str, gm.Geometry]:
    """ngspice path -> device size, from the netlists."""
    models = set(POL)
    out = {}
    for p, owner in res.device_owner.items():
        top = p.split(".")[1]
        net, name = (netlist, CELL) if owner == "cell" else next((r.netlist, r.cell.name) for r in refs if r.side == owner)
        for d in mc.device_instances(net, SPEC.cell_name(name), models):
            if d.ngspice_path(top) == p:
                out[p] = gm.Geometry.of(d)
    assert set(out) == set(res.device_owner), "every traced device found in its netlist"
    return out


def _z_held(res: mc.McResult, shifts: gm.Shifts, netlist: Path, refs) -> dict[str, np.ndarray]:
    """Per device: 3 x (held delvto - base - local offset) / its section shift on the side of the sign:
    the z this device's global shift says it was given, per sample."""
    loc, geo = _local(res, refs, netlist), _geometry(res, netlist, refs)
    at = shifts.at(res.temp)
    out = {}
    for p, tr in res.delvto_trace.items():
        g = tr - res.base_delvto[p] - loc[p]
        s = at[geo[p]]
        slow, fast = shifts.slow(s), shifts.fast(s)
        out[p] = np.where(g * slow >= 0, g / slow, -g / fast) * shifts.section_sigma
    return out


def check_die_draw(res: mc.McResult, shifts: gm.Shifts, netlist: Path, refs, z: np.ndarray) -> None:
    """The stated model: every nfet (cell and references) carries z[:, 0], every pfet z[:, 1]."""
    zh = _z_held(res, shifts, netlist, refs)
    owners = {res.device_owner[p] for p in zh}
    assert owners == {"cell", "high", "low"}, owners
    for p, v in zh.items():
        want = z[:, 0] if POL[res.device_models[p]] == "n" else z[:, 1]
        assert np.allclose(v, want, atol=1e-6, rtol=0), (p, res.device_owner[p], v[:4], want[:4])


def test_every_device_of_a_type_carries_the_same_die_draw(run, netlist, refs):
    (res,) = run.results                      # inv_1: one input condition
    assert res.samples == FEW and res.delvto_trace
    z = _die_z(SPEC.seed, FEW)
    assert np.array_equal(run.z, z), "the die's z comes from its own stated stream"
    check_die_draw(res, run.shifts, netlist, refs, z)
    # and the global part is not zero: the held delvto is NOT just base + local
    zh = _z_held(res, run.shifts, netlist, refs)
    assert all(np.std(v) > 0.5 for v in zh.values())


def test_global_shift_spread_is_the_section_shift_over_three(run, netlist, refs):
    """sd over the samples of each device's global shift against its section shift / 3: inside the
    two-sided 99.9 % chi-square interval for FEW samples; mean within 3.3 standard errors of 0; z_n
    and z_p uncorrelated within 3.3 / sqrt(FEW)."""
    (res,) = run.results
    loc, geo = _local(res, refs, netlist), _geometry(res, netlist, refs)
    at = run.shifts.at(res.temp)
    lo, hi = (math.sqrt(stats.chi2.ppf(q, FEW - 1) / (FEW - 1)) for q in (0.0005, 0.9995))
    for p, tr in res.delvto_trace.items():
        g = tr - res.base_delvto[p] - loc[p]
        s = at[geo[p]]
        unit = abs(run.shifts.slow(s)) / 3.0
        assert abs(run.shifts.fast(s)) == pytest.approx(abs(run.shifts.slow(s)), rel=1e-9)   # symmetric skews
        ratio = float(np.std(g, ddof=1)) / unit
        print(f"{p} ({res.device_owner[p]}, {geo[p]}): sd {np.std(g, ddof=1) * 1e3:.2f} mV, section/3 "
              f"{unit * 1e3:.2f} mV, ratio {ratio:.3f} (99.9 % interval {lo:.3f}..{hi:.3f})")
        assert lo < ratio < hi
        assert abs(np.mean(g)) < 3.3 * unit / math.sqrt(FEW)
    assert abs(np.corrcoef(run.z.T)[0, 1]) < 3.3 / math.sqrt(FEW)


# ------------------------------------------------------------------ the section shift, a second route

def _kit_vth0(model: str, section: str) -> float:
    """sw_vth0_<model> (+ its _mc term) in a section, read from the kit's parameter files."""
    comb = kit() / "libs.tech/combined/continuous"
    text = (comb / f"parameters_fet_{section}.spice").read_text()
    m = re.search(rf"^\.param\s+sw_vth0_{re.escape(model)}\s*=\s*\{{([^}}]*)\}}", text, re.M)
    assert m, (section, model)
    v = eval(m.group(1), {"__builtins__": {}}, {"corner_factor": 1.0})
    mcv = re.search(rf"sw_vth0_{re.escape(model)}_mc\s*=\s*([-+0-9.eE]+)", (comb / "models_global.spice").read_text())
    assert mcv, model
    return v + float(mcv.group(1))


def kit_shift(model: str, section: str, w: float, l: float) -> float:
    """The kit's own delvto expression (models_fet.spice) without its mismatch term, evaluated in
    Python for a section against tt: the shift the section gives a device of w x l um."""
    body = " ".join(kit_device_subckt(model).body)
    expr = re.search(r"\bdelvto\s*=\s*\{([^}]*)\}", body).group(1)
    geo = re.split(r"\+\s*sw_mm_vth0", expr)[0]
    geo = geo.replace(f"(sw_vth0_{model}+sw_vth0_{model}_mc)", "swx_vth")     # the pfet writes it inline

    def value(sec: str) -> float:
        return eval(geo, {"__builtins__": {}}, {"swx_vth": _kit_vth0(model, sec), "w": w, "l": l})
    assert "swx_vth" in geo, geo
    return value(section) - value("tt")


def test_section_shifts_match_the_kits_expression(run):
    for s in run.shifts.at(TEMP).values():
        g = s.geometry
        for sec, v in s.by_section:
            want = kit_shift(g.model, sec, g.w, g.l)
            assert v == pytest.approx(want, rel=1e-9, abs=1e-12), (g, sec, v, want)
    print("\n" + "\n".join(f"{s.geometry}: " + ", ".join(f"{k} {v * 1e3:+.2f} mV" for k, v in s.by_section)
                           for s in run.shifts.at(TEMP).values()))


def _currents(section: str, geoms, bias: float, temp: float, shift: dict | None, tag: str) -> list[float]:
    """|Id| of every geometry at |Vgs| = |Vds| = bias in `section`; with `shift`, each device's delvto is
    altered to the section's value plus shift[geometry] first (an own deck, not globalmc's)."""
    lines = [f"* test_54 currents {section} {temp:g} C", model_lib(section), OPTIONS, f".temp {temp:g}"]
    ctl = []
    for i, g in enumerate(geoms):
        if POL[g.model] == "n":
            lines += [f"VD{i} d{i} 0 {bias:g}", f"X{i} d{i} d{i} 0 0 {g.model} w={g.w:g} l={g.l:g}"]
        else:
            lines += [f"VS{i} s{i} 0 {bias:g}", f"VD{i} d{i} 0 0", f"X{i} d{i} d{i} s{i} s{i} {g.model} w={g.w:g} l={g.l:g}"]
        if shift is not None:
            p = f"@m.x{i}.{kit_inner_device(g.model)}"
            ctl += [f"let b{i} = {p}[delvto]", f"alter {p}[delvto] = b{i} + {shift[g]:.12e}"]
    ctl += ["op"] + [x for i in range(len(geoms)) for x in (f"let id{i} = abs(i(VD{i}))", f"print id{i}")]
    deck = "\n".join(lines + [".control", "set numdgt=12", *ctl, ".endc", ".end"]) + "\n"
    out = run_checked(deck, run_dir(CELL, "mc", f"test54/{tag}"), "id")
    vals = dict(re.findall(r"^\s*id(\d+)\s*=\s*([-+0-9.eE]+)", out, re.M))
    return [float(vals[str(i)]) for i in range(len(geoms))]


@pytest.mark.parametrize("bias_frac", [0.5, 1.0])
def test_tt_with_the_kits_shift_gives_the_skew_sections_current(run, bias_frac):
    """Gate tied to drain (|Vgs| = |Vds|): tt with the kit-expression shift against the section itself
    (relative 1e-6); and the section's direction: the slow one gives the device less current than tt."""
    geoms = sorted(run.shifts.at(TEMP))
    bias = bias_frac * SPEC.vdd
    tt = _currents("tt", geoms, bias, TEMP, None, f"tt_{bias_frac}")
    for sec in (run.shifts.skews.n_slow, run.shifts.skews.n_fast):
        own = _currents(sec, geoms, bias, TEMP, None, f"{sec}_{bias_frac}")
        moved = _currents("tt", geoms, bias, TEMP, {g: kit_shift(g.model, sec, g.w, g.l) for g in geoms},
                          f"tt_as_{sec}_{bias_frac}")
        for g, a, b, c in zip(geoms, own, moved, tt):
            print(f"{g} {sec} {bias:g} V: section {a:.6g} A, tt+shift {b:.6g} A, tt {c:.6g} A")
            assert b == pytest.approx(a, rel=1e-6)
            slow = run.shifts.skews.slow(POL[g.model]) == sec
            assert (a < c) == slow, f"section {sec} should make {g} {'slow' if slow else 'fast'}"


# ------------------------------------------------------------------ damage: each must fail

def test_damage_references_on_another_die_fail_the_check(run, netlist, refs, monkeypatch):
    """The references given another die's z (seed + 1): the cell still carries the stated draw, the
    references do not, and the check says so."""
    real = mc.reference_curves

    def other_die(*a, glob=None, **kw):
        if glob is not None:
            glob = dataclasses.replace(glob, seed=glob.seed + 1, z=_die_z(glob.seed + 1, glob.z.shape[0]))
        return real(*a, glob=glob, **kw)
    monkeypatch.setattr(mc, "reference_curves", other_die)
    (res,) = mc.run_corner(netlist, CELL, gm.center_corner(TEMP), SPEC.vdd, FEW, SPEC.seed,
                        run_dir(CELL, "mc", "test54/damage_refs"), refs=refs, trace=True,
                        glob=gm.draw(run.shifts, TEMP, FEW, SPEC.seed))
    with pytest.raises(AssertionError) as e:
        check_die_draw(res, run.shifts, netlist, refs, _die_z(SPEC.seed, FEW))
    assert "'high'" in str(e.value) or "'low'" in str(e.value), str(e.value)[:300]


def test_damage_slow_fast_swap_fails_the_check(run, netlist, refs):
    """A draw whose slow and fast sections are swapped (a sign error) is caught by the same check."""
    sk = run.shifts.skews
    swapped = dataclasses.replace(run.shifts, skews=gm.Skews(n_slow=sk.n_fast, n_fast=sk.n_slow))
    (res,) = mc.run_corner(netlist, CELL, gm.center_corner(TEMP), SPEC.vdd, FEW, SPEC.seed,
                        run_dir(CELL, "mc", "test54/damage_swap"), refs=refs, trace=True,
                        glob=gm.draw(swapped, TEMP, FEW, SPEC.seed))
    with pytest.raises(AssertionError):
        check_die_draw(res, run.shifts, netlist, refs, _die_z(SPEC.seed, FEW))


def test_damage_spec_letters_naming_the_wrong_section_are_refused(run, netlist, refs, tmp_path):
    """n_slow / n_fast swapped in the spec: the measured currents contradict them, and the run stops."""
    text = SPEC.path.read_text()
    for old, new in (('n_slow = "sf"', 'n_slow = "@@"'), ('n_fast = "fs"', 'n_fast = "sf"'), ('n_slow = "@@"', 'n_slow = "fs"')):
        assert old in text, old
        text = text.replace(old, new, 1)
    p = tmp_path / "library.toml"
    p.write_text(text)
    bad = load_spec(p)
    assert (bad.global_model.n_slow, bad.global_model.n_fast) == ("fs", "sf")
    with pytest.raises(InputError, match="yield.global.n_slow"):
        gm.measure_shifts(gm.run_geometries(netlist, CELL, refs), (TEMP,), SPEC.vdd, CELL, "test54_bad", bad)


# ------------------------------------------------------------------ the report's section and the step's data

def test_report_section_states_the_model_and_is_not_gated(run):
    # a corner-table result at the same temperature (synthetic: 1 of 10 samples fails), shown beside
    snm = np.linspace(-0.001, 0.05, 10)
    corner = mc.McResult(CELL, "sf_125C", "fs", TEMP, SPEC.vdd, 10, SPEC.seed, snm=snm, bistable=snm > 0)
    lines = gm.report_lines(run, [corner])
    text = "\n".join(lines)
    assert "## Global + local variation (not gated)" in text and "does not enter the gate" in text
    for s in run.shifts.at(TEMP).values():          # every measured shift is stated
        assert f"{run.shifts.slow(s) * 1e3:+.1f}" in text
    r = run.at(TEMP)
    row = [ln for ln in lines if ln.startswith(f"| {TEMP:g} |")]
    assert row == [row[0]] and f"| {r.fails}/{r.samples} |" in row[0]
    assert row[0].endswith(f"| sf_125C (kit section fs, run at {TEMP:g} C): 1/10, mean/sd {corner.estimator:.2f} |")
    d = run.data()
    assert d["gated"] is False and d["per_temp"][f"{TEMP:g}"]["fails"] == r.fails
    assert d["per_temp"][f"{TEMP:g}"]["rate"] == r.fails / r.samples
    assert d["current_check_max_rel"] <= gm.SKEW_CHECK_REL
    assert gm.summary(d) == f"global+local (not gated): {r.fails}/{FEW} at {TEMP:g} C"


@pytest.mark.parametrize("old,new,entry", [
    ("section_sigma = 3.0", "section_sigma = -3.0", "yield.global.section_sigma"),
    ('n_fast = "fs"', 'n_fast = "sf"', "yield.global.n_fast"),
    ('center = "tt"', 'center = "typical"', "yield.global.center"),
    ('center = "tt"', 'center = "tt"\ncentre = "tt"', "yield.global"),
])
def test_spec_global_table_is_checked(tmp_path, old, new, entry):
    text = SPEC.path.read_text()
    assert old in text, old
    p = tmp_path / "library.toml"
    p.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match=re.escape(entry)):
        load_spec(p)
