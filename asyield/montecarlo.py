"""Monte Carlo yield (issue #2, step g): the butterfly static noise margin under the kit's local
mismatch, in ONE ngspice session per corner with the models loaded once.

Method. The kit's `*_mm` sections give nfet_01v8_lvt and pfet_01v8 one mismatch term, in delvto:
    sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)
(continuous/models_fet.spice; the coefficient in continuous/models_global.spice; mismatch_factor in
the `<section>_mm` block of sky130.lib.spice). We read those from the kit files, load the plain corner
section once, read each device's base delvto there (it carries the corner shift), and per sample
`alter` every delvto to base + sigma * z with z ~ N(0,1) drawn by numpy from a fixed seed, then rerun
one DC sweep (one source drives both copies' inputs; the copies are independent, so one sweep gives
both transfer curves). tests/test_52_montecarlo.py checks this against N copies in the kit's *_mm section.

Criterion (thesis 2.2.1, Seevinck's method). Two copies of the cell; the VTC of one and the mirrored
VTC of the other form the butterfly; the SNM is the side of the largest square inscribed in the
smaller lobe. A butterfly without two lobes is a failure (its SNM is reported as minus the gap the
missing lobe would have to close). Until NAND3 and NOR3 exist, a cell is judged against a second
copy of itself (for inv_1: inv_1 against inv_1), not against the NAND3/NOR3 references.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from .errors import InputError, ToolError
from .paths import workers, REPO, kit, run_dir, write_atomic
from .result import StepResult
from .simulate import (OPTIONS, device_instances, model_lib, run_checked, subckts,
                       template)
from .spec import Spec, load_spec
from .tech import Corner, load_tech, vdd_tag
from .topology import Cell, load_cell

STEP = "monte carlo yield"
# DC sweep of the common input: from 10 % below ground to 10 % above the supply, so that both stable
# points of the butterfly lie inside the swept range (the curves cross there, leaving a sliver beyond
# each that is not a lobe), in steps of VDD/SWEEP_POINTS_PER_VDD.
SWEEP_MARGIN = 0.10
SWEEP_POINTS_PER_VDD = 100      # 5 mV at 0.50 V: measured SNM within 0.05 mV of 0.5 mV steps, 1.4x faster than 2.5 mV
SNM_GRID = 2001                 # points along the 45-degree diagonal family used for the squares
REPORTS = REPO / "reports"


# ---------------------------------------------------------------------------------------------
# The kit's mismatch statistics, read from its files.

@dataclass(frozen=True)
class Mismatch:
    model: str
    coeff_name: str          # sw_mm_vth0_<model>
    coeff: float             # V*um
    factor: float            # mismatch_factor of the <section>_mm block
    agauss_sd: float         # AGAUSS(0, a, b): sd = a / b
    sources: tuple[str, ...]  # files the numbers came from

    def sigma(self, w: float, l: float, mult: float = 1.0) -> float:
        """Sigma of the delvto offset (V) for a device of w x l um (the kit's expression)."""
        return self.coeff * self.factor * self.agauss_sd / float(np.sqrt(l * w * mult))


_TERM = re.compile(r"(sw_mm_vth0_\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*"
                   r"AGAUSS\(\s*0\s*,\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*\)\s*/\s*"
                   r"sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)", re.I)


def _combined() -> Path:
    return kit() / "libs.tech/combined"


def kit_mismatch(model: str, section: str) -> Mismatch:
    """The mismatch term of `model` as the kit's `<section>_mm` applies it. InputError naming the
    file if the term, its coefficient or the mismatch factor is not found where expected."""
    return _kit_mismatch(model, section, str(kit()))


@lru_cache(maxsize=None)
def _kit_mismatch(model: str, section: str, kit_dir: str) -> Mismatch:
    from .simulate import kit_device_subckt, kit_models_file
    fet = kit_models_file()
    if not fet.exists():
        raise InputError(fet, model, "kit model file not found")
    sub = kit_device_subckt(model)
    text = " ".join(sub.body)
    delvto = re.search(r"\bdelvto\s*=\s*\{([^}]*)\}", text, re.I)
    if not delvto:
        raise InputError(fet, model, "no delvto expression in the device's subcircuit")
    terms = _TERM.findall(delvto.group(1))
    if len(terms) != 1 or terms[0][0].lower() != f"sw_mm_vth0_{model}".lower():
        raise InputError(fet, model, "delvto has not exactly one term sw_mm_vth0_<device>*mismatch_factor*"
                         f"MC_MM_SWITCH*AGAUSS(0,a,b)/sqrt(l*w*mult) (found {terms})")
    n_agauss = len(re.findall(r"agauss\s*\(", text, re.I))
    if n_agauss != 1:
        raise InputError(fet, model, f"{n_agauss} AGAUSS terms in the subcircuit; the delvto method "
                         "covers exactly one (the delvto term)")
    name, a, b = terms[0]
    glob = _combined() / "continuous/models_global.spice"
    if not glob.exists():
        raise InputError(glob, name, "kit file not found")
    m = re.search(rf"^\+?\s*{re.escape(name)}\s*=\s*([0-9.eE+-]+)", glob.read_text(), re.I | re.M)
    if not m:
        raise InputError(glob, name, "mismatch coefficient not found")
    lib = _combined() / "sky130.lib.spice"
    if not lib.exists():
        raise InputError(lib, f"{section}_mm", "kit file not found")
    blk = re.search(rf"^\.lib\s+{re.escape(section)}_mm\s*$(.*?)^\.endl", lib.read_text(), re.I | re.M | re.S)
    if not blk:
        raise InputError(lib, f"{section}_mm", "no such section")
    f = re.search(r"^\.param\s+mismatch_factor\s*=\s*([0-9.eE+-]+)", blk.group(1), re.I | re.M)
    sw = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*([0-9.eE+-]+)", blk.group(1), re.I | re.M)
    if not f or not sw or float(sw.group(1)) != 1.0:
        raise InputError(lib, f"{section}_mm", "mismatch_factor / MC_MM_SWITCH=1 not found in the section")
    return Mismatch(model, name, float(m.group(1)), float(f.group(1)), float(a) / float(b),
                    (str(fet), str(glob), str(lib)))


# ---------------------------------------------------------------------------------------------
# The butterfly and its inscribed square.

def butterfly_snm(vin: np.ndarray, y1: np.ndarray, y2: np.ndarray, n: int = SNM_GRID) -> tuple[float, bool]:
    """Seevinck's SNM of the butterfly made of curve 1 (vin, y1) and curve 2 mirrored (y2, vin).

    A square with sides parallel to the axes inscribed in a lobe bounded by two falling curves has
    two opposite corners on the curves, on one line y = x + c; its side is the x-distance between
    the curves along that line. d(c) = x1(c) - x2(c) changes sign at each crossing of the curves
    (two stable points and the metastable one); the runs of one sign between the first and last
    crossing are the lobes. SNM = the smaller lobe's largest |d|. Returns (snm, bistable). Without two
    lobes, snm = -(the smallest gap |d| at an interior dip of the merged run), i.e. how far the
    missing lobe is from reappearing, or 0.0 if there is no such dip.
    """
    c1 = y1 - vin                     # falls with vin (the VTC falls)
    c2 = vin - y2                     # rises with vin
    lo, hi = max(c1.min(), c2.min()), min(c1.max(), c2.max())
    if not hi > lo:
        return 0.0, False
    c = np.linspace(lo, hi, n)
    o1, o2 = np.argsort(c1, kind="stable"), np.argsort(c2, kind="stable")
    x1 = np.interp(c, c1[o1], vin[o1])
    x2 = np.interp(c, c2[o2], y2[o2])
    d = x1 - x2
    pos = d > 0
    edges = np.flatnonzero(pos[1:] != pos[:-1]) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [n]))
    runs = list(zip(starts, ends))
    inner = runs[1:-1]                # first and last runs lie beyond the stable points
    lobes_p = [np.max(d[a:b]) for a, b in inner if pos[a]]
    lobes_n = [np.max(-d[a:b]) for a, b in inner if not pos[a]]
    if lobes_p and lobes_n:
        return float(min(max(lobes_p), max(lobes_n))), True
    # one lobe only: the merged run is the longest; its interior dip in |d| is the missing lobe's gap
    a, b = max(runs, key=lambda r: r[1] - r[0])
    ad = np.abs(d[a:b])
    if ad.size < 3:
        return 0.0, False
    dips = np.flatnonzero((ad[1:-1] <= ad[:-2]) & (ad[1:-1] <= ad[2:])) + 1
    return (float(-ad[dips].min()) if dips.size else 0.0), False


# ---------------------------------------------------------------------------------------------
# Results and the gate.

@dataclass(frozen=True, eq=False)
class McResult:
    cell: str
    corner: str              # our corner name, e.g. "sf_025C"
    section: str             # the kit section simulated, e.g. "fs"
    temp: float
    vdd: float
    samples: int
    seed: int
    snm: np.ndarray          # V per sample (negative: no two-lobe butterfly)
    bistable: np.ndarray     # bool per sample
    netlist: str = ""
    sigma_vth: dict = field(default_factory=dict)   # device path -> sigma of its delvto offset (V)
    base_delvto: dict = field(default_factory=dict)  # device path -> delvto at the corner (V)
    device_models: dict = field(default_factory=dict)  # device path -> kit model
    wall_s: float = float("nan")

    @property
    def fails(self) -> int:
        """Samples with SNM <= 0 or without a bistable butterfly."""
        return int(np.count_nonzero((self.snm <= 0) | ~self.bistable))

    @property
    def mean(self) -> float:
        return float(np.mean(self.snm))

    @property
    def sd(self) -> float:
        return float(np.std(self.snm, ddof=1)) if self.samples > 1 else 0.0

    @property
    def estimator(self) -> float:
        """SNM mean / SNM sd: 3.0 is the one-sided 0.13 % tail of a normal SNM."""
        return self.mean / self.sd if self.sd > 0 else (float("inf") if self.mean > 0 else float("-inf"))

    @property
    def full_corner(self) -> str:
        return f"{self.corner}_{vdd_tag(self.vdd)}"

    def summary(self) -> str:
        return (f"{self.corner} (kit section {self.section}, {self.temp:g} C) at {self.vdd:.2f} V: SNM mean "
                f"{self.mean * 1e3:.1f} mV, sd {self.sd * 1e3:.1f} mV, mean/sd {self.estimator:.2f}; "
                f"{self.fails}/{self.samples} samples fail (SNM <= 0 or one lobe)")


def yield_gate(result: McResult, spec: Spec | None = None) -> StepResult:
    """Pass iff SNM mean/sd >= spec.snm_sigma AND fails/samples <= spec.max_fail_fraction."""
    spec = spec or load_spec()
    est, frac = result.estimator, result.fails / result.samples
    ok_est, ok_cnt = est >= spec.snm_sigma, frac <= spec.max_fail_fraction
    allowed = int(np.floor(spec.max_fail_fraction * result.samples + 1e-9))
    why = (f"{result.cell} at {result.corner} (kit section {result.section}, {result.temp:g} C), "
           f"{result.vdd:.2f} V, judged against itself: SNM mean/sd {est:.2f} "
           f"({'>=' if ok_est else '<'} {spec.snm_sigma:g}; mean {result.mean * 1e3:.1f} mV, "
           f"sd {result.sd * 1e3:.1f} mV); {result.fails}/{result.samples} samples fail "
           f"({'within' if ok_cnt else 'over'} the limit of {allowed}, "
           f"{spec.max_fail_fraction * 100:g} % of samples)")
    return StepResult(STEP, ok_est and ok_cnt, why,
                      {"corner": result.corner, "vdd": result.vdd, "samples": result.samples,
                       "seed": result.seed, "mean_v": result.mean, "sd_v": result.sd,
                       "estimator": est, "fails": result.fails})


def worst(results: list[McResult]) -> McResult:
    """The corner the gate is most likely to fail: most failures, then the lowest mean/sd."""
    if not results:
        raise ValueError("no Monte Carlo results")
    return min(results, key=lambda r: (-r.fails / r.samples, r.estimator))


# ---------------------------------------------------------------------------------------------
# The deck and the run.

def corner_rng(seed: int, corner: str) -> np.random.Generator:
    """The fixed stream of one corner: seeded from the spec's seed and the corner name (stable
    across runs and machines; the same draws at every temperature, width and supply)."""
    return np.random.default_rng([int(seed), zlib.crc32(corner.encode())])


def _cell(cell: Cell | str) -> Cell:
    return cell if isinstance(cell, Cell) else load_cell(cell)


def port_map(netlist: Path, subckt: str, cell: Cell, out_net: str) -> str:
    """Nets for one copy, by port name: inputs -> in, ground/bulk -> vgnd, supply/well -> vpwr."""
    subs = subckts(netlist)
    ports = subs[subckt.lower()].ports
    nets = []
    for p in ports:
        if p in cell.inputs:
            nets.append("in")
        elif p in cell.outputs:
            nets.append(out_net)
        elif p in ("VGND", "VNB"):
            nets.append("vgnd")
        elif p in ("VPWR", "VPB"):
            nets.append("vpwr")
        else:
            raise InputError(netlist, f".subckt {subckt} port {p}", f"not a pin of {cell.name} "
                             f"({', '.join(cell.pins)})")
    missing = set(cell.pins) - set(ports)
    if missing:
        raise InputError(netlist, f".subckt {subckt}", f"missing port(s) {sorted(missing)}")
    if len(cell.outputs) != 1:
        raise InputError(cell.path, "outputs", "the butterfly needs exactly one output")
    return " ".join(nets)


def sweep(vdd: float) -> tuple[float, float, float]:
    step = vdd / SWEEP_POINTS_PER_VDD
    return -SWEEP_MARGIN * vdd, vdd * (1 + SWEEP_MARGIN) + step / 2, step


def _parse_prints(out: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*([\w.@\[\]]+)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M)}


def run_mc(netlist: Path, cell: Cell | str, corner: Corner, vdd: float, samples: int, seed: int,
           out_dir: Path, temp: float | None = None, sweep_step: float | None = None,
           mismatch_scale: float = 1.0) -> McResult:
    """One ngspice session: `samples` mismatch draws of the butterfly at one corner and temperature.
    mismatch_scale multiplies the kit's sigma (1.0 = the kit; other values only for sensitivity
    studies and for showing that the check against the kit's *_mm copies can fail)."""
    t0 = time.monotonic()
    if samples < 2:
        raise ValueError(f"a Monte Carlo run needs at least 2 samples, asked for {samples}")
    tech, spec = load_tech(), load_spec()
    c = _cell(cell)
    subckt = spec.cell_name(c.name)
    netlist = Path(netlist).resolve()
    temp = corner.temp if temp is None else temp
    models = {d.model for d in tech.devices.values()}
    devs = device_instances(netlist, subckt, models)
    # a stable order (copy, model, instance path): the same stream column drives the same device
    copies = [(top, d) for top in ("X1", "X2") for d in sorted(devs, key=lambda d: (d.model, d.path))]
    paths = [d.ngspice_path(top) for top, d in copies]
    mm = {m: kit_mismatch(m, corner.section) for m in models}
    sig = mismatch_scale * np.array([mm[d.model].sigma(d.w, d.l, d.mult) for _, d in copies])
    z = corner_rng(seed, corner.name).standard_normal((samples, len(copies)))
    off = z * sig
    lo, hi, step = sweep(vdd)
    if sweep_step:
        step = sweep_step
        hi = vdd * (1 + SWEEP_MARGIN) + step / 2
    readback = []
    for i, p in enumerate(paths):
        readback += [f"let b{i} = @{p}[delvto]", f"let w{i} = @{p}[w]", f"let l{i} = @{p}[l]",
                     f"print b{i}", f"print w{i}", f"print l{i}"]
    body = []
    for s in range(samples):
        body += [f"alter @{p}[delvto] = b{i} + {off[s, i]:.9e}" for i, p in enumerate(paths)]
        body += [f"dc VIN {lo:.6g} {hi:.6g} {step:.6g}", "wrdata mc.dat v(y1) v(y2)", "destroy all"]
    last = []
    for i, p in enumerate(paths):
        last += [f"let e{i} = @{p}[delvto]", f"print e{i}"]
    deck = template("butterfly.spice").substitute(
        cell=subckt, corner=corner.name, section=corner.section, temp=f"{temp:g}", vdd=f"{vdd:g}",
        samples=samples, seed=seed, lib=model_lib(corner.section), netlist=netlist, options=OPTIONS,
        ports1=port_map(netlist, subckt, c, "y1"), ports2=port_map(netlist, subckt, c, "y2"),
        subckt=subckt, readback="\n".join(readback), body="\n".join(body), lastcheck="\n".join(last))
    data = out_dir / "mc.dat"
    if data.exists():
        data.unlink()
    out = run_checked(deck, out_dir, "mc")
    vals = _parse_prints(out)
    base = {}
    for i, ((top, d), p) in enumerate(zip(copies, paths)):
        try:
            b, w, l, e = vals[f"b{i}"], vals[f"w{i}"], vals[f"l{i}"], vals[f"e{i}"]
        except KeyError as k:
            raise ToolError(f"ngspice did not print {k} for {p}; see {out_dir / 'mc.out'}") from None
        # ngspice holds w, l in metres (the kit sets scale=1u): they must be the card's um values.
        if abs(w - d.w * 1e-6) > 1e-12 or abs(l - d.l * 1e-6) > 1e-12:
            raise ToolError(f"{p}: ngspice has w={w:g} l={l:g} m, the netlist says w={d.w} l={d.l} um")
        if abs(e - (b + off[-1, i])) > 1e-9:
            raise ToolError(f"{p}: last delvto {e:.9g} V is not base {b:.9g} + offset {off[-1, i]:.9g}")
        base[p] = b
    raw = np.loadtxt(data)
    os.remove(data)               # ~samples x points rows; the deck and log stay in the run folder
    npts = raw.shape[0] // samples if samples else 0
    if raw.ndim != 2 or raw.shape[1] != 3 or npts * samples != raw.shape[0] or npts < 10:
        raise ToolError(f"ngspice wrote {raw.shape} rows for {samples} sweeps; see {out_dir / 'mc.out'}")
    raw = raw.reshape(samples, npts, 3)
    vin = raw[0, :, 0]
    if not np.allclose(raw[:, :, 0], vin):
        raise ToolError(f"sweeps of unequal length in {out_dir}; a DC sweep failed (see mc.out)")
    if np.median(raw[:, 0, 1]) <= np.median(raw[:, -1, 1]):
        raise InputError(netlist, subckt, "output does not fall as the (tied) inputs rise: "
                         "no butterfly for a non-inverting cell")
    snm = np.empty(samples)
    bist = np.empty(samples, dtype=bool)
    for s in range(samples):
        snm[s], bist[s] = butterfly_snm(vin, raw[s, :, 1], raw[s, :, 2])
    return McResult(c.name, corner.name, corner.section, float(temp), float(vdd), samples, int(seed), snm, bist,
                    str(netlist), {p: float(s) for p, s in zip(paths, sig)}, base,
                    {p: d.model for p, (_, d) in zip(paths, copies)}, time.monotonic() - t0)


# ---------------------------------------------------------------------------------------------
# The reference the alter method is checked against: N copies in the kit's *_mm section.

@dataclass(frozen=True, eq=False)
class MmReference:
    section: str
    seeds: tuple[int, ...]
    snm: np.ndarray
    bistable: np.ndarray
    delvto: dict          # model -> array of delvto of every instance of that model (V)
    wall_s: float


def mm_reference(netlist: Path, cell: Cell | str, section: str, vdd: float, copies: int, seeds: tuple[int, ...],
                 out_dir: Path, temp: float = 25.0) -> MmReference:
    """`copies` butterfly pairs per deck in the kit's `<section>_mm` (each instance draws its own
    delvto offset while the netlist is parsed; `.options seed=N` fixes the draws), one deck per seed."""
    t0 = time.monotonic()
    tech, spec = load_tech(), load_spec()
    c = _cell(cell)
    subckt = spec.cell_name(c.name)
    netlist = Path(netlist).resolve()
    models = {d.model for d in tech.devices.values()}
    devs = device_instances(netlist, subckt, models)
    lo, hi, step = sweep(vdd)
    snm, bist, dv = [], [], {m: [] for m in models}
    for seed in seeds:
        inst, outs, rb, names = [], [], [], []
        for k in range(copies):
            for half in ("a", "b"):
                top = f"X{k}{half}"
                inst.append(f"{top} {port_map(netlist, subckt, c, f'y{k}{half}')} {subckt}")
                for d in devs:
                    i = len(names)
                    names.append(d.model)
                    rb += [f"let d{i} = @{d.ngspice_path(top)}[delvto]", f"print d{i}"]
            outs.append(f"v(y{k}a) v(y{k}b)")
        deck = template("mm_copies.spice").substitute(
            copies=copies, cell=subckt, section=f"{section}_mm", seed=seed, lib=model_lib(f"{section}_mm"),
            netlist=netlist, options=OPTIONS, temp=f"{temp:g}", vdd=f"{vdd:g}", instances="\n".join(inst),
            readback="\n".join(rb), vlo=f"{lo:.6g}", vhi=f"{hi:.6g}", vstep=f"{step:.6g}", datafile="mm.dat",
            outputs=" ".join(outs))
        d = out_dir / f"seed{seed}"
        d.mkdir(parents=True, exist_ok=True)
        out = run_checked(deck, d, "mm")
        vals = _parse_prints(out)
        for i, m in enumerate(names):
            dv[m].append(vals[f"d{i}"])
        raw = np.loadtxt(d / "mm.dat")
        os.remove(d / "mm.dat")
        if raw.ndim != 2 or raw.shape[1] != 1 + 2 * copies:
            raise ToolError(f"unexpected mm data shape {raw.shape} in {d}")
        for k in range(copies):
            s, b = butterfly_snm(raw[:, 0], raw[:, 1 + 2 * k], raw[:, 2 + 2 * k])
            snm.append(s)
            bist.append(b)
    return MmReference(section, tuple(seeds), np.array(snm), np.array(bist, dtype=bool),
                       {m: np.array(v) for m, v in dv.items()}, time.monotonic() - t0)


# ---------------------------------------------------------------------------------------------
# Corners in parallel, the sizing loop's entry, the CI gate and `make mc`.



def _label(netlist: Path, vdd: float, samples: int, seed: int, extra: str = "") -> str:
    key = f"{Path(netlist).resolve()}|{vdd}|{samples}|{seed}|{extra}"
    return f"{vdd_tag(vdd)}_{samples}_{zlib.crc32(key.encode()):08x}"


def run_corners(netlist: Path, cell: Cell | str, vdd: float, corners: tuple[Corner, ...], samples: int,
                seed: int, temps: tuple[float | None, ...] = (None,), label: str | None = None) -> list[McResult]:
    """Every corner (x temperature; None = the corner's own) in a worker pool, one run folder each:
    build/<cell>/mc/<label>/<corner>[_<temp>C]."""
    c = _cell(cell)
    label = label or _label(netlist, vdd, samples, seed, ",".join(map(str, temps)))
    jobs = [(k, t) for k in corners for t in temps]

    def one(job: tuple[Corner, float | None]) -> McResult:
        k, t = job
        tag = k.name if t is None else f"{k.name}_{t:g}C"
        d = run_dir(c.name, "mc", f"{label}/{tag}")
        return run_mc(netlist, c, k, vdd, samples, seed, d, temp=t)

    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as ex:
        return list(ex.map(one, jobs))


def yield_at(netlist_path: Path, cell: Cell | str, vdd: float, corners: tuple[Corner, ...] | None = None,
             samples: int | None = None, seed: int | None = None) -> McResult:
    """The sizing loop's judge: run every corner, return the worst McResult (gate it with yield_gate)."""
    spec, tech = load_spec(), load_tech()
    return worst(run_corners(netlist_path, cell, vdd, tuple(corners or tech.corners),
                             spec.ci_samples if samples is None else samples,
                             spec.seed if seed is None else seed))


def cell_netlist(cell_name: str) -> Path:
    """The sized cell's netlist extracted by Magic with parasitics (asyield.extract)."""
    from .extract import extracted
    return extracted(cell_name, parasitics=True)


def mc_gate(cell_name: str, netlist: Path | None = None, vdd: float | None = None,
            samples: int | None = None) -> StepResult:
    """CI gate: spec.ci_samples at every corner of the list at the supply, gated on the worst."""
    spec, tech = load_spec(), load_tech()
    netlist = netlist or cell_netlist(cell_name)
    res = run_corners(netlist, cell_name, spec.vdd if vdd is None else vdd, tech.corners,
                      spec.ci_samples if samples is None else samples, spec.seed)
    g = yield_gate(worst(res), spec)
    return StepResult(g.step, g.passed, f"worst of {len(res)} corners: {g.why}",
                      {**g.data, "corners": {r.corner: r.summary() for r in res}})


def mc_report(cell: str, samples: int | None = None, temps: tuple[float, ...] | None = None,
              netlist: Path | None = None, vdd: float | None = None) -> Path:
    """`make mc`: `samples` (>= 1000) at every corner of the list over the temperature sweep (each
    corner's own temperature included), into reports/<cell>/mc.md (written atomically)."""
    return full_mc(cell, samples, temps, netlist, vdd)[0]


def full_mc(cell: str, samples: int | None = None, temps: tuple[float, ...] | None = None,
            netlist: Path | None = None, vdd: float | None = None) -> tuple[Path, StepResult, list[McResult]]:
    """mc_report's runs: the report path, the gate at each corner's own temperature, every result."""
    spec, tech = load_spec(), load_tech()
    samples = spec.full_samples if samples is None else samples
    temps = tuple(spec.sweep_temps if temps is None else temps)
    vdd = spec.vdd if vdd is None else vdd
    netlist = Path(netlist or cell_netlist(cell))
    all_t = tuple(sorted(set(temps) | {k.temp for k in tech.corners}))
    t0 = time.monotonic()
    res = run_corners(netlist, cell, vdd, tech.corners, samples, spec.seed, temps=all_t, label=f"report_{vdd_tag(vdd)}")
    wall = time.monotonic() - t0
    own = [r for r in res if r.temp == tech.corner(r.corner).temp]
    g = yield_gate(worst(own), spec)
    n = len(res) * samples
    gate = StepResult(g.step, g.passed, g.why, {**g.data, "wall_s": wall, "runs": len(res),
                                                "samples_per_s": n / wall, "workers": workers(len(res))})
    sweep_worst = worst(res)
    lines = [f"# Monte Carlo yield: {spec.cell_name(cell)}", "",
             f"Generated by `asyield.montecarlo.mc_report` (`make mc`); do not edit.", "",
             f"- Netlist: `{Path(netlist).relative_to(REPO) if Path(netlist).is_relative_to(REPO) else netlist}`",
             f"- Supply {vdd:.2f} V; {samples} samples per corner and temperature; seed {spec.seed} "
             f"(numpy stream per corner name; the same draws at every temperature).",
             "- Mismatch: the kit's `*_mm` delvto term applied by `alter` in one ngspice session per run "
             "(coefficients read from the kit files).",
             f"- Criterion: butterfly SNM (Seevinck inscribed square). {cell} is judged against a second copy "
             "of itself until NAND3/NOR3 exist (UNMET).",
             f"- Gate at each corner's own temperature: {gate}", 
             f"- Worst over the temperature sweep: {sweep_worst.summary()}", "",
             "| corner | section | temp (C) | own temp | SNM mean (mV) | SNM sd (mV) | mean/sd | min (mV) | fails |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(res, key=lambda r: (r.corner, r.temp)):
        lines.append(f"| {r.corner} | {r.section} | {r.temp:g} | {'yes' if r in own else ''} | "
                     f"{r.mean * 1e3:.1f} | {r.sd * 1e3:.2f} | {r.estimator:.2f} | "
                     f"{r.snm.min() * 1e3:.1f} | {r.fails}/{r.samples} |")
    path = REPORTS / cell / "mc.md"
    write_atomic(path, "\n".join(lines) + "\n")
    return path, gate, res


def mc_gate_step(cell: str) -> list[StepResult]:
    """For the command line (CI gate): ci_samples at every corner, gated on the worst."""
    return [mc_gate(cell)]


def mc_step(cell: str) -> list[StepResult]:
    """For `make mc`: the full report (full_samples, every corner x the temperature sweep), and the
    gate at each corner's own temperature from the same runs."""
    path, gate, _ = full_mc(cell)
    d = gate.data
    return [StepResult(f"{STEP} (full)", gate.passed,
                       f"{gate.why}; {d['runs']} runs x {d['samples']} samples in {d['wall_s']:.0f} s on "
                       f"{d['workers']} workers ({d['samples_per_s']:.0f} samples/s); report {path}", d)]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m asyield.montecarlo", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--report", action="store_true", help="full samples and the temperature sweep (make mc)")
    ap.add_argument("--samples", type=int)
    ap.add_argument("--vdd", type=float)
    a = ap.parse_args(argv)
    if a.report:
        path, gate, _ = full_mc(a.cell, samples=a.samples, vdd=a.vdd)
        print(path.read_text())
        print(f"{gate}\n{gate.data['wall_s']:.1f} s, {gate.data['samples_per_s']:.0f} samples/s")
        return 0 if gate.passed else 1
    r = mc_gate(a.cell, vdd=a.vdd, samples=a.samples)
    print(r)
    for k, v in r.data["corners"].items():
        print(f"  {v}")
    return 0 if r.passed else 1


if __name__ == "__main__":
    sys.exit(main())
