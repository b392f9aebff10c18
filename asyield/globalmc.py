"""Issue 6 item 5, its last sentence: `make mc` also counts, per cell and temperature, the failures
with global process variation sampled as well as local mismatch. Reported beside the corner table in
reports/<cell>/mc.md and NOT gated (the corners are the gate).

The stated model (spec/library.toml [yield.global]). At the kit section `center` (tt), each sample
draws z_n, z_p ~ N(0,1), independent, from a stream of its own ("global_<center>" / "die"); the pair is
the die's, so every nfet_01v8_lvt of the sample, in the cell AND in both references, takes z_n and
every pfet_01v8 z_p. A device's delvto then moves, on top of its local-mismatch offset (the kit's
*_mm term at the centre, montecarlo.party), by

    z / section_sigma * (its delvto in the section where it is slow - its delvto at the centre)  z >= 0
   -z / section_sigma * (its delvto in the section where it is fast - its delvto at the centre)  z < 0

so a skew section is taken as section_sigma (3) sd of its device's global shift. The skew sections
are those of the corner list's corners named n_slow ("sf": slow nfet, fast pfet; the kit's section
fs) and n_fast ("fs"; the kit's sf), for the pfet the other way round.

Measured at run time (measure_shifts), at every temperature of the run, for every device geometry
(model, w, l, mult) in the cell and the references, in every section of the corner list: the delvto
ngspice holds (the kit scales each section's sw_vth0 by a geometry law, about 4x at 0.42 x 0.15 um
and less for wider devices, so one shift per model would be wrong), and the drain current at
|Vgs| = |Vds| = each of BIAS_FRACTIONS x the supply. Two checks on the measurement: the section
named slow for a device must give it less current than the centre and the fast one more (else the
spec's letters are wrong: InputError); and the centre section with delvto set to a section's must
give that section's current (the second route: if the sections differed in more than delvto for a
DC curve, it would show there; the report states the largest difference).
"""
from __future__ import annotations

import math
import threading
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import montecarlo as mc
from .errors import InputError, ToolError
from .paths import run_dir, workers
from .simulate import OPTIONS, DeviceInstance, device_instances, kit_inner_device, model_lib, run_checked, template
from .spec import GlobalSpec, Spec, load_spec
from .tech import Corner, Tech, load_tech

# The current check's biases, as fractions of the supply: mid-rail (deep sub-threshold for these
# devices) and the supply (near threshold); the butterfly's curves pass through both.
BIAS_FRACTIONS = (0.5, 1.0)
# The skew sections must be pure delvto shifts for a DC curve (the model moves delvto only): the
# centre with a skew section's delvto must give that section's current to this relative difference
# (measured: 7e-12 at worst, sky130A, 0.50 V); the ss/ff sections are not (they also move oxide
# thickness, poly/active CD and LDD) and are reported, not checked.
SKEW_CHECK_REL = 1e-6
DIE = "die"                       # the global draw's stream key (one per die, not per party)


@dataclass(frozen=True, order=True)
class Geometry:
    """One device size of the run: the kit's corner shift depends on it (models_fet.spice)."""
    model: str
    w: float                      # um
    l: float                      # um
    mult: float

    @classmethod
    def of(cls, d: DeviceInstance) -> Geometry:
        return cls(d.model, d.w, d.l, d.mult)

    def __str__(self) -> str:
        return f"{self.model.split('__')[-1]} {self.w:g} x {self.l:g}" + (f" x{self.mult:g}" if self.mult != 1 else "")


@dataclass(frozen=True)
class Skews:
    """The kit sections of the corner list's skew corners, by what they do to our devices."""
    n_slow: str                   # nfet slow, pfet fast (corners named e.g. sf_125C)
    n_fast: str                   # nfet fast, pfet slow

    def slow(self, polarity: str) -> str:
        return self.n_slow if polarity == "n" else self.n_fast

    def fast(self, polarity: str) -> str:
        return self.n_fast if polarity == "n" else self.n_slow


def skews(spec: Spec | None = None, tech: Tech | None = None) -> Skews:
    """The sections of the corners whose names start with [yield.global] n_slow / n_fast; InputError
    if no corner or corners with different sections carry those letters."""
    spec, tech = spec or load_spec(), tech or load_tech()
    gm = spec.global_model
    out = {}
    for key, letters in (("n_slow", gm.n_slow), ("n_fast", gm.n_fast)):
        secs = {k.section for k in tech.corners if k.name.startswith(f"{letters}_")}
        if len(secs) != 1:
            raise InputError(spec.path, f"yield.global.{key}", f"the corners named {letters}_* use section(s) "
                             f"{sorted(secs) or 'none'}; exactly one is needed")
        out[key] = secs.pop()
    return Skews(**out)


def polarity() -> dict[str, str]:
    """Kit model -> "n" | "p" (tech/sky130A/devices.toml)."""
    return {d.model: d.polarity for d in load_tech().devices.values()}


# ---------------------------------------------------------------------------------------------
# The measured section shifts.

@dataclass(frozen=True)
class CurrentCheck:
    """One geometry at one temperature and bias: the drain current at the centre, in a section, and
    at the centre with delvto set to the section's (A)."""
    geometry: Geometry
    temp: float
    bias: float                   # |Vgs| = |Vds| (V)
    section: str
    i_center: float
    i_section: float
    i_shifted: float

    @property
    def rel_diff(self) -> float:
        """|shifted / section - 1|: what the section does to a DC current beyond delvto."""
        return abs(self.i_shifted / self.i_section - 1.0)


@dataclass(frozen=True)
class Shift:
    """One geometry at one temperature: its delvto shift from the centre in each section (V)."""
    geometry: Geometry
    polarity: str
    temp: float
    by_section: tuple[tuple[str, float], ...]

    def of(self, section: str) -> float:
        return dict(self.by_section)[section]


@dataclass(frozen=True)
class Shifts:
    center: str
    skews: Skews
    section_sigma: float
    vdd: float
    shifts: tuple[Shift, ...]
    checks: tuple[CurrentCheck, ...]
    wall_s: float

    def at(self, temp: float) -> dict[Geometry, Shift]:
        out = {s.geometry: s for s in self.shifts if s.temp == temp}
        if not out:
            raise ToolError(f"no section shifts measured at {temp:g} C")
        return out

    def slow(self, s: Shift) -> float:
        return s.of(self.skews.slow(s.polarity))

    def fast(self, s: Shift) -> float:
        return s.of(self.skews.fast(s.polarity))

    def worst_check(self, skew: bool = True) -> CurrentCheck:
        """The largest current difference over the skew sections (skew=True) or the others."""
        mine = {self.skews.n_slow, self.skews.n_fast}
        return max((c for c in self.checks if (c.section in mine) == skew), key=lambda c: c.rel_diff)

    def equivalent_z(self, geometry: Geometry, temp: float, bias: float, section: str) -> float:
        """Where another section sits in this model for one device: the delvto at the centre that
        gives that section's current (log current interpolated between the skew sections' and the
        centre's), in sd of the global shift on its side; +-section_sigma at most (clipped)."""
        cs = {c.section: c for c in self.checks if c.geometry == geometry and c.temp == temp and c.bias == bias}
        s = self.at(temp)[geometry]
        slow, fast = self.slow(s), self.fast(s)
        pts = sorted([(fast, math.log(cs[self.skews.fast(s.polarity)].i_section)),
                      (0.0, math.log(cs[section].i_center)),
                      (slow, math.log(cs[self.skews.slow(s.polarity)].i_section))], key=lambda p: p[1])
        dv = float(np.interp(math.log(cs[section].i_section), [p[1] for p in pts], [p[0] for p in pts]))
        return self.section_sigma * (dv / slow if dv * slow > 0 else -dv / fast)


def _name(gi: int, bi: int) -> str:
    return f"g{gi}b{bi}"


def _deck(geoms: tuple[Geometry, ...], section: str, temp: float, vdd: float,
          others: dict[str, dict[Geometry, float]]) -> str:
    """Every geometry at every bias; `others` (centre only): section -> geometry -> delvto to set."""
    inst, rb, cur, sh = [], [], [], []
    pol = polarity()
    for gi, g in enumerate(geoms):
        for bi, f in enumerate(BIAS_FRACTIONS):
            n, v = _name(gi, bi), f * vdd
            size = f"w={g.w:g} l={g.l:g} mult={g.mult:g}"
            if pol[g.model] == "n":     # drain and gate at v, source and bulk at ground
                inst += [f"VD{n} d{n} 0 {v:g}", f"VG{n} g{n} 0 {v:g}", f"X{n} d{n} g{n} 0 0 {g.model} {size}"]
            else:                       # source and bulk at v, gate and drain at ground
                inst += [f"VS{n} s{n} 0 {v:g}", f"VD{n} d{n} 0 0", f"X{n} d{n} 0 s{n} s{n} {g.model} {size}"]
            p = f"@m.x{n}.{kit_inner_device(g.model)}[delvto]"
            rb += [f"let dv{n} = {p}", f"print dv{n}"]
            cur += [f"let id{n} = abs(i(VD{n}))", f"print id{n}"]
    for k, (sec, dv) in enumerate(sorted(others.items())):
        sets = [f"alter @m.x{_name(gi, bi)}.{kit_inner_device(g.model)}[delvto] = {dv[g]:.12e}"
                for gi, g in enumerate(geoms) for bi in range(len(BIAS_FRACTIONS))]
        sh += [f"* as section {sec}", *sets, "op"]
        sh += [x for gi in range(len(geoms)) for bi in range(len(BIAS_FRACTIONS))
               for x in (f"let s{k}{_name(gi, bi)} = abs(i(VD{_name(gi, bi)}))", f"print s{k}{_name(gi, bi)}")]
    return template("global_shift.spice").substitute(
        section=section, temp=f"{temp:g}", lib=model_lib(section), options=OPTIONS, instances="\n".join(inst),
        readback="\n".join(rb), currents="\n".join(cur), shifted="\n".join(sh))


def _run(geoms: tuple[Geometry, ...], section: str, temp: float, vdd: float, out_dir: Path,
         others: dict[str, dict[Geometry, float]] | None = None) -> dict[str, float]:
    vals = mc._parse_prints(run_checked(_deck(geoms, section, temp, vdd, others or {}), out_dir, "shift"))
    need = [f"{p}{_name(gi, bi)}" for p in ("dv", "id") + tuple(f"s{k}" for k in range(len(others or {})))
            for gi in range(len(geoms)) for bi in range(len(BIAS_FRACTIONS))]
    missing = [k for k in need if k not in vals]
    if missing:
        raise ToolError(f"ngspice did not print {missing[0]}; see {out_dir / 'shift.out'}")
    return vals


_SHIFTS: dict[tuple, Shifts] = {}
_SHIFTS_LOCK = threading.Lock()


def measure_shifts(geoms: tuple[Geometry, ...], temps: tuple[float, ...], vdd: float, cell: str,
                   label: str, spec: Spec | None = None) -> Shifts:
    """Every section of the corner list and the centre, at every temperature: each geometry's delvto
    and currents; then the centre with each section's delvto (run folders
    build/<cell>/mc/<label>/global/shifts/<section>_<temp>C). Cached per process by its arguments."""
    spec = spec or load_spec()
    gm = spec.global_model
    key = (geoms, temps, float(vdd), gm)
    with _SHIFTS_LOCK:
        if key in _SHIFTS:
            return _SHIFTS[key]
    t0 = time.monotonic()
    sk = skews(spec)
    sections = sorted({k.section for k in load_tech().corners} - {gm.center})
    jobs = [(s, t) for s in sections for t in temps]

    def one(job: tuple[str, float]) -> dict[str, float]:
        s, t = job
        return _run(geoms, s, t, vdd, run_dir(cell, "mc", f"{label}/global/shifts/{s}_{t:g}C"))

    def centre(t: float) -> dict[str, float]:
        others = {s: {g: got[(s, t)][f"dv{_name(gi, 0)}"] for gi, g in enumerate(geoms)} for s in sections}
        return _run(geoms, gm.center, t, vdd, run_dir(cell, "mc", f"{label}/global/shifts/{gm.center}_{t:g}C"), others)

    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as ex:
        got = dict(zip(jobs, ex.map(one, jobs)))
        cen = dict(zip(temps, ex.map(centre, temps)))
    pol = polarity()
    shifts, checks = [], []
    for t in temps:
        c = cen[t]
        for gi, g in enumerate(geoms):
            shifts.append(Shift(g, pol[g.model], float(t), tuple(
                (s, got[(s, t)][f"dv{_name(gi, 0)}"] - c[f"dv{_name(gi, 0)}"]) for s in sections)))
            for bi, f in enumerate(BIAS_FRACTIONS):
                n = _name(gi, bi)
                for k, s in enumerate(sections):
                    checks.append(CurrentCheck(g, float(t), f * vdd, s, c[f"id{n}"], got[(s, t)][f"id{n}"],
                                               c[f"s{k}{n}"]))
    out = Shifts(gm.center, sk, gm.section_sigma, float(vdd), tuple(shifts), tuple(checks), time.monotonic() - t0)
    _check_directions(out, spec)
    w = out.worst_check()
    if w.rel_diff > SKEW_CHECK_REL:
        raise ToolError(f"kit section {w.section} is not a delvto shift of {out.center} for {w.geometry} at "
                        f"{w.temp:g} C, {w.bias:g} V: {w.i_shifted:.6g} A with its delvto against {w.i_section:.6g} A "
                        f"in the section (relative {w.rel_diff:.2g} > {SKEW_CHECK_REL:g}); the stated model does not hold")
    with _SHIFTS_LOCK:
        _SHIFTS[key] = out
    return out


def _check_directions(sh: Shifts, spec: Spec) -> None:
    """The section the spec names slow for a device must give it less current than the centre, the
    fast one more, at every geometry, temperature and bias (measured, not assumed)."""
    pol = polarity()
    for c in sh.checks:
        p = pol[c.geometry.model]
        want = "slow" if c.section == sh.skews.slow(p) else "fast" if c.section == sh.skews.fast(p) else ""
        got = "slow" if c.i_section < c.i_center else "fast"
        if want and want != got:
            raise InputError(spec.path, "yield.global.n_slow", f"kit section {c.section} makes {c.geometry} {got} "
                             f"({c.i_section:.4g} A against {c.i_center:.4g} A at {sh.center}, {c.temp:g} C, "
                             f"|Vgs| = |Vds| = {c.bias:g} V), but the spec's letters make it {want}")


# ---------------------------------------------------------------------------------------------
# The draw.

@dataclass(frozen=True, eq=False)
class GlobalDraw:
    """The die's global draw for one run: z (samples x 2: z_n, z_p) and each geometry's shifts at the
    run's temperature. montecarlo.party adds offsets() to every device of every party."""
    seed: int
    stream: str                   # the stream's corner key, "global_<center>"
    z: np.ndarray
    shifts: Shifts
    temp: float

    def key_for(self, devs: tuple[DeviceInstance, ...]) -> str:
        """What makes two draws the same for these devices (the references' curves are cached by it):
        the stream, seed, sigma count and the shifts of their sizes (not of the other party's)."""
        at = self.shifts.at(self.temp)
        vals = ";".join(f"{g}:{self.shifts.slow(at[g]):.9e}:{self.shifts.fast(at[g]):.9e}"
                        for g in sorted({Geometry.of(d) for d in devs}))
        return f"{self.stream}|{self.seed}|{self.shifts.section_sigma:g}|{zlib.crc32(vals.encode()):08x}"

    def shift(self, d: DeviceInstance, samples: int) -> np.ndarray:
        """The global delvto shift of one device per sample (V)."""
        at = self.shifts.at(self.temp)
        g = Geometry.of(d)
        if g not in at:
            raise ToolError(f"no section shift measured for {g} ({d.path}): the run's geometries missed it")
        s = at[g]
        if samples > self.z.shape[0]:
            raise ValueError(f"the global draw has {self.z.shape[0]} samples, {samples} asked for")
        z = self.z[:samples, 0 if s.polarity == "n" else 1]
        return np.where(z >= 0, z * self.shifts.slow(s), -z * self.shifts.fast(s)) / self.shifts.section_sigma

    def offsets(self, devs: tuple[DeviceInstance, ...], samples: int) -> np.ndarray:
        """samples x devices: each device's global shift."""
        return np.column_stack([self.shift(d, samples) for d in devs]) if devs else np.zeros((samples, 0))


def stream_key(gm: GlobalSpec) -> str:
    return f"global_{gm.center}"


def draw(shifts: Shifts, temp: float, samples: int, seed: int, spec: Spec | None = None) -> GlobalDraw:
    """The die's z for `samples` samples from its own stream (row s is sample s whatever the count,
    the same z at every temperature)."""
    key = stream_key((spec or load_spec()).global_model)
    z = mc.stream(seed, key, DIE).standard_normal((samples, 2))
    return GlobalDraw(int(seed), key, z, shifts, float(temp))


def center_corner(temp: float, spec: Spec | None = None) -> Corner:
    """The pseudo-corner of the global runs: the centre section at `temp`; its name keys the local
    streams, so the local draws are independent of the corner table's."""
    gm = (spec or load_spec()).global_model
    return Corner(stream_key(gm), gm.center, float(temp), "nom", False)


# ---------------------------------------------------------------------------------------------
# The runs.

@dataclass(frozen=True, eq=False)
class GlobalResult:
    cell: str
    vdd: float
    samples: int
    seed: int
    shifts: Shifts
    results: tuple[mc.McResult, ...]       # every temperature x input condition
    z: np.ndarray                          # samples x 2, the die's draws
    wall_s: float

    @property
    def temps(self) -> tuple[float, ...]:
        return tuple(sorted({r.temp for r in self.results}))

    def at(self, temp: float) -> mc.McResult:
        """The worst input condition at one temperature."""
        return mc.worst([r for r in self.results if r.temp == temp])

    def data(self) -> dict:
        """For the step's StepResult: per temperature the count and rate, and the model's figures."""
        per = {}
        for t in self.temps:
            r = self.at(t)
            per[f"{t:g}"] = {"fails": r.fails, "samples": r.samples, "rate": r.fails / r.samples,
                             "mean_v": r.mean, "sd_v": r.sd, "condition": r.condition, "side": r.side}
        w = self.shifts.worst_check()
        return {"gated": False, "per_temp": per, "section_sigma": self.shifts.section_sigma,
                "center": self.shifts.center, "skews": {"n_slow": self.shifts.skews.n_slow,
                                                        "n_fast": self.shifts.skews.n_fast},
                "shifts_v": {str(s.geometry): dict(s.by_section) for s in self.shifts.at(self.temps[0]).values()},
                "current_check_max_rel": w.rel_diff, "wall_s": self.wall_s}


def run_geometries(netlist: Path, cell: str, refs: tuple[mc.Reference, ...]) -> tuple[Geometry, ...]:
    """Every device size of the cell and the references (the shifts are measured for exactly these)."""
    spec = load_spec()
    models = set(polarity())
    devs = [d for path, name in [(Path(netlist), cell)] + [(r.netlist, r.cell.name) for r in refs]
            for d in device_instances(Path(path), spec.cell_name(name), models)]
    return tuple(sorted({Geometry.of(d) for d in devs}))


def global_mc(cell: str, netlist: Path, vdd: float, samples: int, temps: tuple[float, ...],
              refs: tuple[mc.Reference, ...] | None = None, seed: int | None = None, label: str = "global",
              trace: bool = False) -> GlobalResult:
    """The global+local runs of one cell: the shifts measured at every temperature, then one run per
    temperature at the centre section (every input condition, against both references, all of them
    carrying the die's draw), in a worker pool (build/<cell>/mc/<label>/global/<temp>C)."""
    spec = load_spec()
    seed = spec.seed if seed is None else seed
    refs = refs or mc.references()
    temps = tuple(float(t) for t in temps)
    t0 = time.monotonic()
    sh = measure_shifts(run_geometries(netlist, cell, refs), temps, vdd, cell, label, spec)

    def one(t: float) -> list[mc.McResult]:
        return mc.run_corner(netlist, cell, center_corner(t, spec), vdd, samples, seed,
                             run_dir(cell, "mc", f"{label}/global/{t:g}C"), temp=t, refs=refs, trace=trace,
                             glob=draw(sh, t, samples, seed, spec))

    with ThreadPoolExecutor(max_workers=workers(len(temps))) as ex:
        res = [r for rs in ex.map(one, temps) for r in rs]
    z = draw(sh, temps[0], samples, seed, spec).z
    return GlobalResult(cell, float(vdd), samples, int(seed), sh, tuple(res), z, time.monotonic() - t0)


# ---------------------------------------------------------------------------------------------
# The report's section.

def _mv(v: float) -> str:
    return f"{v * 1e3:+.1f}"


def report_lines(g: GlobalResult, corners: list[mc.McResult]) -> list[str]:
    """mc.md's global+local section: the model, the measured shifts, the check, what is left out, and
    per temperature the count beside the corner table's worst at that temperature."""
    sh, sk = g.shifts, g.shifts.skews
    sig = sh.section_sigma
    t0 = g.temps[0]
    at0 = sh.at(t0)
    same_t = all(abs(sh.at(t)[k].of(s) - at0[k].of(s)) < 1e-9 for t in g.temps for k in at0
                 for s, _ in at0[k].by_section)
    w = sh.worst_check()
    others = sorted({s for x in at0.values() for s, _ in x.by_section} - {sk.n_slow, sk.n_fast})
    wo = sh.worst_check(skew=False) if others else None
    tz = 25.0 if 25.0 in g.temps else t0
    biases = [f * g.vdd for f in BIAS_FRACTIONS]
    lines = ["", "## Global + local variation (not gated)", "",
             "Reported beside the corner result above; it does not enter the gate.", "",
             f"- Model (spec/library.toml [yield.global], asyield.globalmc): at kit section {sh.center}, each sample "
             "draws z_n, z_p ~ N(0,1), independent, one pair per sample for the whole die: the cell and both "
             f"references carry the same pair. Every nfet's delvto moves by z_n/{sig:g} times its own delvto shift "
             f"in the section where it is slow (z_n > 0: kit section {sk.n_slow}, the corners named "
             f"{load_spec().global_model.n_slow}_*) or |z_n|/{sig:g} times its shift where it is fast "
             f"(z_n < 0: section {sk.n_fast}); every pfet the same with z_p (slow: section {sk.n_fast}, fast: "
             f"section {sk.n_slow}). That is on top of its local-mismatch offset (the kit's *_mm delvto term at "
             f"{sh.center}, streams keyed `global_{sh.center}`, independent of the corner table's draws).",
             f"- {g.samples} samples per temperature; seed {g.seed}; the die's z from its own stream "
             f"(`global_{sh.center}` / `{DIE}`), the same z at every temperature. Drawn here: z_n mean "
             f"{g.z[:, 0].mean():+.3f}, sd {g.z[:, 0].std(ddof=1):.3f}; z_p mean {g.z[:, 1].mean():+.3f}, "
             f"sd {g.z[:, 1].std(ddof=1):.3f}; correlation {np.corrcoef(g.z.T)[0, 1]:+.3f}.",
             f"- Measured section shifts (ngspice at run time: the delvto each section sets minus {sh.center}'s, per "
             f"device size; {'the same at every temperature of the run' if same_t else 'at ' + f'{t0:g} C'}). "
             f"1 sd = the skew shift / {sig:g}."
             + (f" The kit's other sections ({', '.join(others)}) are not delvto shifts (below); where they sit in "
                f"this model: z_eq, the delvto at {sh.center} that gives the section's drain current (log current "
                f"interpolated between the skew sections' and {sh.center}'s; clipped at +-{sig:g}), in sd on its "
                f"side (> 0: slow), at {tz:g} C, |Vgs| = |Vds| = " + " / ".join(f"{b:g}" for b in biases) + " V."
                if others else ""), "",
             "| device (W x L um) | slow section | shift (mV) | 1 sd (mV) | fast section | shift (mV) | 1 sd (mV) |"
             + "".join(f" {s}: z_eq |" for s in others),
             "|---|---|---|---|---|---|---|" + "---|" * len(others)]
    for k in sorted(at0):
        s = at0[k]
        slow, fast = sh.slow(s), sh.fast(s)
        zs = [" / ".join(f"{sh.equivalent_z(k, tz, b, o):+.2f}" for b in biases) for o in others]
        lines.append(f"| {k} | {sk.slow(s.polarity)} | {_mv(slow)} | {abs(slow) / sig * 1e3:.1f} | "
                     f"{sk.fast(s.polarity)} | {_mv(fast)} | {abs(fast) / sig * 1e3:.1f} |"
                     + "".join(f" {z} |" for z in zs))
    ratio = [c.i_section / c.i_center for c in sh.checks if c.section in (sk.n_slow, sk.n_fast)]
    lines += ["",
              f"- Second route (drain current): at every temperature ({', '.join(f'{t:g}' for t in g.temps)} C), "
              "every device size and |Vgs| = |Vds| = " + " and ".join(f"{b:g}" for b in biases)
              + f" V, the {sh.center} section with delvto set to a skew section's gives that section's own current "
              f"within a relative {w.rel_diff:.2g} (largest: {w.geometry}, section {w.section}, {w.temp:g} C, "
              f"{w.bias:g} V; the run refuses more than {SKEW_CHECK_REL:g}), while the skew sections move these "
              f"currents by {min(ratio):.3g}x to {max(ratio):.3g}x of {sh.center}'s: for a DC transfer curve the "
              "skew sections are exactly their delvto shifts."
              + (f" The same check misses the other sections' currents by up to a relative {wo.rel_diff:.2g} "
                 f"({wo.geometry}, section {wo.section}, {wo.temp:g} C, {wo.bias:g} V: {wo.i_shifted:.3g} A with its "
                 f"delvto against {wo.i_section:.3g} A): they also move oxide thickness, poly and active CD and "
                 "LDD (the kit's parameters_fet_<section>.spice), together for n and p." if wo else ""),
              "- Left out: the oxide, CD and LDD variation the kit's ss/ff sections carry, shared by n and p, "
              "and any correlation between the n and p shifts (independent draws); the skew sections' sw_u0 and "
              "sw_vsat (set per section, but the lines that would apply them, mulu0 and mulvsat, are comments in "
              "the kit's models_fet.spice: the current check above sees no effect) and their junction "
              "capacitances and sheet resistances, which a DC curve does not see; the kit's process Monte "
              "Carlo (its `mc` section leaves sw_vth0 of these devices at 0 and varies CD, oxide, LDD, junctions); supply and temperature spread; a non-Gaussian spread of "
              f"the die. The {sig:g}-sigma reading of the skew sections is this project's statement: the kit "
              "gives no sigma for its corners.", "",
              "| temp (C) | global+local fails | rate | SNM mean (mV) | SNM sd (mV) | mean/sd | min (mV) | "
              "condition | binding side | corner table at this temp: worst (fails, mean/sd) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for t in g.temps:
        r = g.at(t)
        here = [x for x in corners if x.temp == t]
        cw = mc.worst(here) if here else None
        beside = (f"{cw.corner} (kit section {cw.section}, run at {t:g} C): {cw.fails}/{cw.samples}, mean/sd "
                  f"{cw.estimator:.2f}" if cw else "(no corner run)")
        lines.append(f"| {t:g} | {r.fails}/{r.samples} | {r.fails / r.samples * 100:.2f} % | {r.mean * 1e3:.1f} | "
                     f"{r.sd * 1e3:.2f} | {r.estimator:.2f} | {r.snm.min() * 1e3:.1f} | {r.condition} | "
                     f"{r.side} ({r.reference}) | {beside} |")
    lines += ["", f"Global runs: shifts measured in {sh.wall_s:.0f} s, all runs {g.wall_s:.0f} s."]
    return lines


def summary(data: dict) -> str:
    """One line for the step's why, from GlobalResult.data()."""
    return "global+local (not gated): " + ", ".join(
        f"{v['fails']}/{v['samples']} at {t} C" for t, v in data["per_temp"].items())
