"""The kit's own cells beside ours: which kit cell a cell of ours is compared with, the kit cell's
Magic extraction from the kit GDS, and the kit cell's Monte Carlo failure count judged the way ours
is, but in its own library.

Kit name mapping: spec/library.toml [datasheet] kit = { aoi21_1 = "a21oi_1" }; a cell not listed
maps to the kit cell of its own name (sky130_fd_sc_hd__<name>). The kit cell must have our cell's
pins (checked by the extraction, which orders the ports by our pin list).

Kit Monte Carlo (`kit_mc`). The kit cell (nfet_01v8 / pfet_01v8_hvt) is judged against the kit's
sky130_fd_sc_hd__nand3_1 (the V_IH side) and sky130_fd_sc_hd__nor3_1 (the V_IL side), inputs of the
references tied; per sample SNM = min(butterfly vs nand3_1, butterfly vs nor3_1) (Seevinck's
inscribed square, asyield.montecarlo.butterfly_snm). These models carry mismatch terms the delvto
`alter` method cannot take (nfet_01v8's delvto term is scaled by geometry factors and has no
sw_mm_vth0 * ... / sqrt(l*w*mult) form alone), so the draws come from the kit itself: N copies per
deck in the `<section>_mm` model section, each instance drawing its own mismatch while the netlist
is parsed, `.options seed=N` fixing the draws (batches of BATCH samples a deck).
- The references have their own decks (BATCH nand3_1 and BATCH nor3_1 copies each), seeded from
  (seed, corner, batch) alone, so every kit cell judged at a corner sees the same reference samples;
  sample i of the cell is paired with sample i of each reference.
- The cell's VTC is taken with all inputs tied and, when its function is not symmetric in its inputs,
  with each input swept alone at every sensitising assignment of the others. One copy of the cell
  per sample serves every condition: each input pin is driven by a VCVS from the sweep (gain 1) or
  held (gain 0 plus a DC offset of 0 or VDD), altered between DC sweeps, so every condition sees
  the same draws (one physical cell). Per corner the worst condition counts; over corners the worst
  corner (most failures, then the lowest SNM mean/sd).
- A failure is SNM <= 0 or a butterfly without two lobes.
Results are cached in build/_kit/mc/ keyed by (kit cell, corners, samples, seed, supply, batch): they
do not depend on our cell.
"""
from __future__ import annotations

import fcntl
import shutil
import hashlib
import json
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import gdstk
import numpy as np

from .errors import InputError, ToolError
from .extract import extract_cached
from .montecarlo import butterfly_snm, sweep
from .paths import BUILD, hd, workers, write_atomic
from .simulate import OPTIONS, device_instances, model_lib, run_checked, subckts
from .spec import load_spec
from .tech import Corner, load_tech, volts
from .topology import Cell, load_cell

KIT_LIB = "sky130_fd_sc_hd"
KIT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")   # what the hd cells use
REFERENCES = (("high", "nand3_1"), ("low", "nor3_1"))   # kit references: side -> kit cell (tied inputs)
BATCH = 25                 # samples per deck (tool-facts: 25-50 copies a deck parse in seconds)
# Below 0 C (ss -40 C) the kit cells sit so deep in sub-threshold that Newton fails at most sweep
# points of a large deck and ngspice falls back to gmin stepping at each (measured, 0.5 V: 10 copies
# of the reference pair 37 s, 50 copies not done in 7 min); decks there hold COLD_BATCH copies.
COLD_BATCH = 5
CACHE_VERSION = "2"        # bump when the method or the stored fields change
KIT_BUILD = BUILD / "_kit"


# ---------------------------------------------------------------------------------------------
# Names and extraction

def kit_full(kit_cell: str) -> str:
    return f"{KIT_LIB}__{kit_cell}"


@lru_cache(maxsize=None)
def _kit_cell_names() -> frozenset[str]:
    lib = gdstk.read_rawcells(str(hd("gds", f"{KIT_LIB}.gds")))
    return frozenset(lib)


def kit_cell(cell_name: str) -> str:
    """The kit cell (without the library prefix) our `cell_name` is compared with:
    spec [datasheet] kit mapping, else the same name. InputError naming spec/library.toml and the
    entry when the kit has no such cell."""
    spec = load_spec()
    load_cell(cell_name)                      # an unknown cell of ours names cells/<cell>
    mapped = cell_name in spec.kit_cells
    k = spec.kit_cells.get(cell_name, cell_name)
    if kit_full(k) not in _kit_cell_names():
        entry = f"datasheet.kit.{cell_name}" if mapped else "datasheet.kit"
        why = (f"maps {cell_name} to {k!r}, but the kit has no cell {kit_full(k)}" if mapped else
               f"has no entry for {cell_name} and the kit has no cell {kit_full(k)}: add "
               f"{cell_name} = \"<kit cell>\"")
        raise InputError(spec.path, entry, why)
    return k


def kit_netlist(kit_cell_name: str, pins: tuple[str, ...]) -> Path:
    """The kit cell Magic-extracted with parasitics from the kit GDS (a one-cell GDS written first),
    ports in `pins` order (the extraction refuses a pin the layout lacks). Cached by layout content
    in build/_kit/<kit cell>/."""
    top = kit_full(kit_cell_name)
    folder = f"_kit/{top}"
    base = BUILD / folder
    base.mkdir(parents=True, exist_ok=True)
    with open(base / ".gds.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        gds = base / f"{top}.gds"
        if not gds.exists():
            src = hd("gds", f"{KIT_LIB}.gds")
            lib = gdstk.read_gds(str(src))
            found = [c for c in lib.cells if c.name == top]
            if not found:
                raise InputError(src, top, "no such cell in the kit GDS")
            one = gdstk.Library(name=top, unit=lib.unit, precision=lib.precision)
            for c in [found[0], *found[0].dependencies(True)]:
                one.add(c)
            one.write_gds(str(base / f".{top}.gds.tmp"))
            (base / f".{top}.gds.tmp").replace(gds)
    return extract_cached(gds, top, folder, parasitics=True, ports=pins)


# ---------------------------------------------------------------------------------------------
# Input conditions

# The input conditions are the library judge's (asyield.montecarlo.conditions): the kit cell is
# judged the way ours is.
from .montecarlo import Condition, conditions  # noqa: E402


# ---------------------------------------------------------------------------------------------
# Decks

def deck_seed(seed: int, corner: str, who: str, batch: int) -> int:
    """The `.options seed` of one deck: fixed by (seed, corner, who, batch)."""
    return 1 + zlib.crc32(f"{int(seed)}|{corner}|{who}|{batch}".encode()) % (2 ** 31 - 2)


def _ports(netlist: Path, subckt: str, cell: Cell, inputs: dict[str, str], out: str) -> str:
    ports = subckts(netlist)[subckt.lower()].ports
    nets = []
    for p in ports:
        if p in inputs:
            nets.append(inputs[p])
        elif p in cell.outputs:
            nets.append(out)
        elif p in ("VGND", "VNB"):
            nets.append("vgnd")
        elif p in ("VPWR", "VPB"):
            nets.append("vpwr")
        else:
            raise InputError(netlist, f".subckt {subckt} port {p}", f"not a pin of {cell.name} ({', '.join(cell.pins)})")
    return " ".join(nets)


@dataclass(frozen=True)
class Party:
    """One cell in a deck: its cell (pins, function), its extracted kit netlist and subckt."""
    cell: Cell
    netlist: Path
    subckt: str


def _header(title: str, corner: Corner, vdd: float, dseed: int, netlists: list[Path]) -> list[str]:
    return [f"* {title}", f"* corner {corner.name}: kit section {corner.section}_mm, {corner.temp:g} C, VDD {vdd:g} V",
            model_lib(f"{corner.section}_mm"), *[f'.include "{n}"' for n in dict.fromkeys(netlists)],
            OPTIONS, f".options seed={dseed}", f".temp {corner.temp:g}",
            f"VPWR vpwr 0 {vdd:g}", "VGND vgnd 0 0", "VIN in 0 0"]


def _readback(tops: list[tuple[str, Party]]) -> tuple[list[str], list[tuple[str, str]]]:
    """`print` of every device's delvto as parsed (each instance's own draw); (name, model) per line."""
    lines, names = [], []
    for top, p in tops:
        for d in device_instances(p.netlist, p.subckt, set(KIT_MODELS)):
            i = len(names)
            names.append((top, d.model))
            lines += [f"let dv{i} = @{d.ngspice_path(top)}[delvto]", f"print dv{i}"]
    return lines, names


def _prints(out: str) -> dict[str, float]:
    import re
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(dv\d+)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M)}


@dataclass(frozen=True, eq=False)
class Batch:
    """One deck's curves: vin, and per label an array (copies, points)."""
    vin: np.ndarray
    curves: dict[str, np.ndarray]
    delvto: dict[str, np.ndarray]      # model -> delvto of every instance (V), as ngspice parsed it
    deck: Path


def _load(data: Path, n: int, log: Path) -> tuple[np.ndarray, np.ndarray]:
    raw = np.loadtxt(data)
    if raw.ndim != 2 or raw.shape[1] != 1 + n or raw.shape[0] < 10:
        raise ToolError(f"{data}: {raw.shape} values for {n} curves; see {log}")
    return raw[:, 0], raw[:, 1:].T


def ref_batch(refs: dict[str, Party], corner: Corner, vdd: float, n: int, dseed: int, out_dir: Path) -> Batch:
    """n copies of each reference (inputs tied to the sweep) in `<section>_mm`."""
    L = _header(f"asyield kit references {', '.join(p.subckt for p in refs.values())}: {n} copies each",
                corner, vdd, dseed, [p.netlist for p in refs.values()])
    tops = []
    for k in range(n):
        for side, p in refs.items():
            top = f"XR{side[0]}{k}"
            tops.append((top, p))
            L.append(f"{top} {_ports(p.netlist, p.subckt, p.cell, {x: 'in' for x in p.cell.inputs}, f'y{side[0]}{k}')} {p.subckt}")
    rb, names = _readback(tops)
    lo, hi, step = sweep(vdd)
    outs = " ".join(f"v(y{s[0]}{k})" for s in refs for k in range(n))
    L += [".control", "set numdgt=12", "set wr_singlescale", *rb, f"dc VIN {lo:.6g} {hi:.6g} {step:.6g}",
          f"wrdata refs.dat {outs}", ".endc", ".end"]
    out = run_checked("\n".join(L) + "\n", out_dir, "refs")
    vin, y = _load(out_dir / "refs.dat", n * len(refs), out_dir / "refs.out")
    curves = {s: y[i * n:(i + 1) * n] for i, s in enumerate(refs)}
    return Batch(vin, curves, _delvto(out, names, out_dir), out_dir / "refs.spice")


def _delvto(out: str, names: list[tuple[str, str]], out_dir: Path) -> dict[str, np.ndarray]:
    vals = _prints(out)
    dv: dict[str, list[float]] = {}
    for i, (_, model) in enumerate(names):
        if f"dv{i}" not in vals:
            raise ToolError(f"ngspice printed no delvto for device {i}; see {out_dir}")
        dv.setdefault(model, []).append(vals[f"dv{i}"])
    return {m: np.array(v) for m, v in dv.items()}


def cell_batch(p: Party, conds: list[Condition], corner: Corner, vdd: float, n: int, dseed: int,
               out_dir: Path) -> Batch:
    """n copies of the cell in `<section>_mm`; one DC sweep per input condition (same draws)."""
    L = _header(f"asyield kit cell {p.subckt}: {n} copies, conditions {[c.name for c in conds]}",
                corner, vdd, dseed, [p.netlist])
    for x in p.cell.inputs:
        L += [f"VX_{x} x_{x} 0 0", f"E_{x} d_{x} x_{x} in 0 1"]
    tops = []
    for k in range(n):
        top = f"XC{k}"
        tops.append((top, p))
        L.append(f"{top} {_ports(p.netlist, p.subckt, p.cell, {x: f'd_{x}' for x in p.cell.inputs}, f'y{k}')} {p.subckt}")
    rb, names = _readback(tops)
    lo, hi, step = sweep(vdd)
    outs = " ".join(f"v(y{k})" for k in range(n))
    L += [".control", "set numdgt=12", "set wr_singlescale", *rb]
    for i, c in enumerate(conds):
        held = dict(c.fixed)
        for x in p.cell.inputs:
            sw = x in c.swept
            L += [f"alter e_{x} gain={1 if sw else 0}", f"alter vx_{x} dc={0 if sw else (vdd if held[x] else 0):g}"]
        L += [f"dc VIN {lo:.6g} {hi:.6g} {step:.6g}", f"wrdata cond{i}.dat {outs}", "destroy all"]
    L += [".endc", ".end"]
    out = run_checked("\n".join(L) + "\n", out_dir, "cell")
    curves, vin = {}, None
    for i, c in enumerate(conds):
        v, y = _load(out_dir / f"cond{i}.dat", n, out_dir / "cell.out")
        if vin is not None and not np.array_equal(v, vin):
            raise ToolError(f"sweeps of unequal length in {out_dir}")
        vin, curves[c.name] = v, y
    return Batch(vin, curves, _delvto(out, names, out_dir), out_dir / "cell.spice")


# ---------------------------------------------------------------------------------------------
# Results

@dataclass(frozen=True, eq=False)
class KitMcCorner:
    """One corner: per input condition and sample the SNM (min over the two references)."""
    corner: str
    section: str
    temp: float
    samples: int
    vin: np.ndarray                          # the sweep (V)
    cell: dict[str, np.ndarray]              # condition -> (samples, points) output of the kit cell
    refs: dict[str, np.ndarray]              # side -> (samples, points) output of the reference
    delvto: dict[str, np.ndarray]            # "cell:<model>" / "refs:<model>" -> parsed delvto (V)
    snm: dict[str, np.ndarray]               # condition -> SNM per sample (V)
    bistable: dict[str, np.ndarray]          # condition -> bool per sample
    decks: tuple[str, ...] = ()

    def fails_of(self, cond: str) -> int:
        return int(np.count_nonzero((self.snm[cond] <= 0) | ~self.bistable[cond]))

    def estimator_of(self, cond: str) -> float:
        s = self.snm[cond]
        sd = float(np.std(s, ddof=1))
        return float(np.mean(s)) / sd if sd > 0 else float("inf")

    @property
    def condition(self) -> str:
        """The worst condition: most failures, then the lowest SNM mean/sd."""
        return min(self.snm, key=lambda c: (-self.fails_of(c), self.estimator_of(c)))

    @property
    def fails(self) -> int:
        return self.fails_of(self.condition)

    @property
    def mean(self) -> float:
        return float(np.mean(self.snm[self.condition]))

    @property
    def sd(self) -> float:
        return float(np.std(self.snm[self.condition], ddof=1))

    @property
    def estimator(self) -> float:
        return self.estimator_of(self.condition)


@dataclass(frozen=True, eq=False)
class KitMc:
    cell: str                                # ours, e.g. aoi21_1
    kit_cell: str                            # e.g. sky130_fd_sc_hd__a21oi_1
    references: tuple[str, str]              # (V_IH side, V_IL side) kit cells
    vdd: float
    samples: int
    seed: int
    batch: int
    conditions: tuple[str, ...]
    corners: tuple[KitMcCorner, ...]
    wall_s: float                            # of the run that made it (cached results keep it)
    cached: bool = False

    @property
    def worst(self) -> KitMcCorner:
        return min(self.corners, key=lambda r: (-r.fails / r.samples, r.estimator))

    def summary(self) -> str:
        w = self.worst
        return (f"{self.kit_cell} against {self.references[0]} (V_IH side) and {self.references[1]} (V_IL side), "
                f"{volts(self.vdd)} V, worst corner {w.corner} (kit section {w.section}_mm, {w.temp:g} C), "
                f"condition {w.condition}: {w.fails}/{w.samples} failures, SNM mean {w.mean * 1e3:.1f} mV, "
                f"sd {w.sd * 1e3:.2f} mV, mean/sd {w.estimator:.2f}")


def judge(vin: np.ndarray, cell: dict[str, np.ndarray], refs: dict[str, np.ndarray]) -> tuple[dict, dict]:
    """Per condition and sample: SNM = min over the references of butterfly_snm(cell, reference);
    bistable only if both butterflies have two lobes."""
    snm, bist = {}, {}
    for c, y in cell.items():
        s = np.empty(len(y))
        b = np.empty(len(y), dtype=bool)
        for i in range(len(y)):
            r = [butterfly_snm(vin, y[i], refs[side][i]) for side, _ in REFERENCES]
            s[i] = min(x[0] for x in r)
            b[i] = all(x[1] for x in r)
        snm[c], bist[c] = s, b
    return snm, bist


# ---------------------------------------------------------------------------------------------
# The run, with its cache

def _corner_key(corners) -> str:
    return ";".join(f"{c.name}:{c.section}:{c.temp:g}" for c in corners)


def _key(*parts) -> str:
    return hashlib.sha256("|".join(map(str, (CACHE_VERSION, *parts))).encode()).hexdigest()[:16]


def batch_size(corner: Corner, batch: int) -> int:
    """Copies per deck at a corner: `batch`, at most COLD_BATCH below 0 C."""
    return min(batch, COLD_BATCH) if corner.temp < 0 else batch


def _batches(samples: int, batch: int) -> list[int]:
    return [min(batch, samples - b) for b in range(0, samples, batch)]


def _save(path: Path, arrays: dict[str, np.ndarray]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.stem}.tmp.npz")
    np.savez(tmp, **arrays)
    tmp.replace(path)


def _party(cell_name: str, kit_cell_name: str) -> Party:
    c = load_cell(cell_name)
    return Party(c, kit_netlist(kit_cell_name, c.pins), kit_full(kit_cell_name))


def _reference_parties() -> dict[str, Party]:
    return {side: _party(name, name) for side, name in REFERENCES}


def _fresh(d: Path) -> Path:
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _batched(path: Path, work: Path, samples: int, batch: int, pool: ThreadPoolExecutor, submit,
             curves: list[tuple[str, str]]):
    """Run `samples` in batches (submit(pool, batch index, size, folder) -> a future of a batch
    result) unless `path` caches them; save the curves (npz key y_<k> for each (k, curve name)),
    the input sweep, the delvto draws and the decks. Returns the loaded npz."""
    if not path.exists():
        sizes = _batches(samples, batch)
        bs = [f.result() for f in [submit(pool, b, n, _fresh(work / f"b{b}")) for b, n in enumerate(sizes)]]
        arr = {f"y_{k}": np.concatenate([b.curves[name] for b in bs]) for k, name in curves}
        arr["vin"] = bs[0].vin
        for m in KIT_MODELS:
            arr[f"dv_{m}"] = np.concatenate([b.delvto.get(m, np.array([])) for b in bs])
        arr["decks"] = np.array([str(b.deck) for b in bs])
        _save(path, arr)
    return np.load(path)


def _run_refs(refs: dict[str, Party], corner: Corner, vdd: float, samples: int, seed: int, batch: int,
              pool: ThreadPoolExecutor, base: Path) -> tuple[dict[str, np.ndarray], np.ndarray, dict, list[str]]:
    """The references' curves at one corner, cached in build/_kit/mc/refs_<key>.npz."""
    batch = batch_size(corner, batch)
    key = _key("refs", *(p.subckt for p in refs.values()), corner.name, corner.section, corner.temp, vdd, samples,
               seed, batch)
    z = _batched(base / f"refs_{corner.name}_{key}.npz", base / f"refs_{key}", samples, batch, pool,
                 lambda ex, b, n, d: ex.submit(ref_batch, refs, corner, vdd, n,
                                               deck_seed(seed, corner.name, "references", b), d),
                 [(s, s) for s in refs])
    return ({s: z[f"y_{s}"] for s in refs}, z["vin"], {f"refs:{m}": z[f"dv_{m}"] for m in KIT_MODELS},
            list(z["decks"]))


def _run_cell(p: Party, conds: list[Condition], corner: Corner, vdd: float, samples: int, seed: int, batch: int,
              pool: ThreadPoolExecutor, base: Path) -> tuple[dict[str, np.ndarray], np.ndarray, dict, list[str]]:
    batch = batch_size(corner, batch)
    key = _key("cell", p.subckt, [c.name for c in conds], corner.name, corner.section, corner.temp, vdd, samples,
               seed, batch)
    z = _batched(base / f"{p.subckt}_{corner.name}_{key}.npz", base / f"{p.subckt}_{key}", samples, batch, pool,
                 lambda ex, b, n, d: ex.submit(cell_batch, p, conds, corner, vdd, n,
                                               deck_seed(seed, corner.name, p.subckt, b), d),
                 [(str(i), c.name) for i, c in enumerate(conds)])
    return ({c.name: z[f"y_{i}"] for i, c in enumerate(conds)}, z["vin"],
            {f"cell:{m}": z[f"dv_{m}"] for m in KIT_MODELS}, list(z["decks"]))


def kit_mc(cell_name: str, vdd: float | None = None, samples: int | None = None, seed: int | None = None,
           corners: tuple[Corner, ...] | None = None, batch: int = BATCH, cache: Path | None = None) -> KitMc:
    """The kit cell our `cell_name` maps to, judged against the kit's nand3_1 / nor3_1 at every
    corner (default: load_tech().corners, spec supply, spec.ci_samples, spec.seed). Decks run in a
    pool of paths.workers(); curves are cached under build/_kit/mc/, so a second call with the same
    (kit cell, corners, samples, seed, supply, batch) runs nothing. `cache`: another folder for the
    cache and the decks (tests), default build/_kit/mc."""
    t0 = time.monotonic()
    spec, tech = load_spec(), load_tech()
    vdd = spec.vdd if vdd is None else vdd
    samples = spec.ci_samples if samples is None else samples
    seed = spec.seed if seed is None else seed
    corners = tuple(corners or tech.corners)
    if samples < 2:
        raise ValueError(f"a Monte Carlo run needs at least 2 samples, asked for {samples}")
    cell = load_cell(cell_name)
    kc = kit_cell(cell_name)
    dut = _party(cell_name, kc)
    refs = _reference_parties()
    conds = conditions(cell)
    key = _key("kitmc", dut.subckt, [c.name for c in conds], _corner_key(corners), vdd, samples, seed, batch,
               *(p.subckt for p in refs.values()))
    base = Path(cache) if cache is not None else KIT_BUILD / "mc"
    base.mkdir(parents=True, exist_ok=True)
    summary = base / f"{dut.subckt}_{key}.json"
    was_cached = summary.exists()
    n_jobs = sum(len(_batches(samples, batch_size(c, batch))) for c in corners) * 2
    with ThreadPoolExecutor(max_workers=workers(n_jobs)) as pool:
        def one(corner: Corner) -> KitMcCorner:
            ry, rvin, rdv, rdecks = _run_refs(refs, corner, vdd, samples, seed, batch, pool, base)
            cy, cvin, cdv, cdecks = _run_cell(dut, conds, corner, vdd, samples, seed, batch, pool, base)
            if not np.allclose(rvin, cvin):
                raise ToolError(f"reference and cell sweeps differ at {corner.name}")
            for side, y in ry.items():
                if np.median(y[:, 0]) <= np.median(y[:, -1]):
                    raise ToolError(f"kit reference {side} does not fall at {corner.name}")
            snm, bist = judge(cvin, cy, ry)
            return KitMcCorner(corner.name, corner.section, corner.temp, samples, cvin, cy, ry, {**rdv, **cdv},
                               snm, bist, tuple(rdecks + cdecks))
        with ThreadPoolExecutor(max_workers=len(corners)) as outer:
            res = tuple(outer.map(one, corners))
    out = KitMc(cell_name, dut.subckt, tuple(p.subckt for p in refs.values()), vdd, samples, seed, batch,
                tuple(c.name for c in conds), res, time.monotonic() - t0, was_cached)
    if not was_cached:
        write_atomic(summary, json.dumps({"summary": out.summary(), "wall_s": out.wall_s}, indent=1) + "\n")
    else:
        out = KitMc(**{**out.__dict__, "wall_s": json.loads(summary.read_text())["wall_s"]})
    return out
