"""The chain bench (issue 6, item 1): an 11-stage FO4 chain of the library's inverter at any supply
and any inverter widths, for the minimum-energy supply sweep (thesis ch. 4, eq. 4.1).

The bench. Two shaping stages, then 11 counted stages; every stage (shaping ones too) drives the
next stage and 3 dummy copies, and the last counted stage drives 4 copies, so every stage sees
the same FO4 load and every counted stage an FO4 input edge. Every instance is the cell drawn at
the widths under test (asyield.layout) and extracted by Magic with parasitics (asyield.extract).
One ngspice session (asyield.simulate.run_checked) at tt, 25 C: the operating points of both
static states, a coarse transient for the chain's delay scale, then a fine one of two windows
(chain input rising, then falling) whose waveforms are measured here.

Wires. The cells are abutted in a row [stage k][3 dummies][stage k+1]: each stage's output is a
met1 wire of minimum width (m1.1) from its Y pin to the A pin of the next stage, passing the
dummies' A pins (length 4 cell widths - x(Y) + x(A), from the drawn cell's pin labels). Its
capacitance is a capacitance-only Magic extraction of that wire drawn alone (over field, no
neighbours: coupling to the cells' li1 under it is not counted), lumped on the driver's output;
its resistance (tens of ohms against the channel's megohms) and the mcon contacts at the pins
are left out. `Bench(wires=False)` joins the pins ideally (as asyield.delay's FO4 bench does).

Figures (units: ns, fJ, pW; pW x ns = 1e-6 fJ):
- T_chain: stage 1's input crossing VDD/2 to stage 11's output crossing VDD/2, mean of the
  chain input's rising and falling edge;
- E_dyn per edge: the energy the 11 counted stages draw from their own supplies (one source per
  stage; shaping stages and dummies are fed by a source that is not counted) from the edge's start
  to the window's end, less each stage's leakage: its static current in the state before the edge
  until its output crosses VDD/2, its static current in the state after the edge from then on;
- P_leak per static state (chain input low / high): VDD x the counted stages' supply current at
  the operating point of that state, in the same session and with the same options as the
  transients (so the simulator's gmin currents are the ones the transients carry; the static
  currents are not read from the transient, whose single readings carry the solver's noise);
- E_op(alpha) = alpha E_dyn + P_leak T_chain, with E_dyn and P_leak the means over the two edges
  and the two states (thesis eq. 4.1: a cycle of length T_chain, switching with probability alpha).

Windows and steps. Coarse window COARSE_NS per edge, max step window / COARSE_STEPS; if an edge
does not reach the chain's end it is re-run COARSE_GROWTH times longer (at most COARSE_TRIES
sessions). Fine window per edge K_WINDOW x the longer coarse chain delay; max step the mean stage
delay / K_STEP. A fine run is accepted only if settled: every node within SETTLE_V x VDD of its
operating-point level at each window's end, and the last fifth of each window drawing no more
than its static current's energy, within SETTLE_E of the edge's E_dyn (the window cuts off no
energy that counts); otherwise it is re-run with a window WINDOW_GROWTH times longer (at most
WINDOW_TRIES sessions). Limits by count, never by seconds. A chain whose operating points are
more than LEVEL_FRACTION x VDD off its logic levels is refused (it does not work at that supply).

Second routes (check_routes, with the tolerances and why above them; tests/test_90_chain.py):
T_chain per edge and every stage's delay against asyield.delay's FO4 bench on the same extracted
cell with the same wire (fo4_route: the stages' sum of tpHL and tpLH); E_dyn per edge, P_leak per
state and E_op against the committed Liberty of the cell at the same supply (liberty_route:
internal power + 1/2 C_L VDD^2 per stage at its NLDM slew and load, leakage per input state).
"""
from __future__ import annotations

import argparse
import fcntl
import math
import os
import platform
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

import numpy as np

from .errors import InputError, ToolError
from .paths import BUILD, REPO, workers, write_atomic
from .result import StepResult
from .simulate import OPTIONS, model_lib, run_checked, subckts, template
from .tech import Corner, Tech, load_tech, vdd_tag, volts
from .topology import Cell, load_cell

CELL = "inv_1"
CORNER = "tt_025C"              # the chain's corner (issue 6: tt, 25 C)
STAGES = 11                     # counted stages (thesis 2.1.1, ch. 4)
DUMMIES = 3                     # dummy copies on each stage's output besides the next stage: FO4
SHAPING = 2                     # stages in front that give stage 1 an FO4 input edge
ALPHAS = (0.1, 0.5, 1.0)
EDGE_NS = 1.0                   # the ideal source's 0-100 % edge into the first shaping stage
COARSE_NS = 1.0e5               # coarse window per edge (100 us: the chain at 0.30 V tt, ~100x its 0.50 V delay) ...
COARSE_GROWTH = 10              # ... 10x longer if an edge did not reach the chain's end ...
COARSE_TRIES = 3                # ... at most this many sessions
COARSE_STEPS = 2000             # coarse max step = window / this (only the delay scale is taken from it)
K_WINDOW = 3.0                  # fine window per edge = K_WINDOW x the longer coarse chain delay ...
WINDOW_GROWTH = 4               # ... 4x longer if the run did not settle ...
WINDOW_TRIES = 3                # ... at most this many sessions
K_STEP = 100                    # fine max step = mean stage delay / K_STEP (1 % of a stage delay; measured at
                                # 0.50 V, 42/42: K_STEP 200 moved T_chain by 0.0005 % and E_dyn by 0.0001 %)
SETTLE_V = 0.002                # every node within 0.2 % of VDD of its operating-point level at a window's end
SETTLE_E = 1e-3                 # the last fifth of a window draws at most 0.1 % of the edge's E_dyn beyond leakage
WIRE_LAYER = "met1"
WIRE_RULE = "m1.1"              # met1 minimum width: the wire between stages
PREPARE_VERSION = "1"           # bump when the drawn/extracted files of a width set change meaning


# ---------------------------------------------------------------------------------------------
# What is built

@dataclass(frozen=True)
class Bench:
    """The chain's structure. The defaults are the issue's bench; the others exist so the tests can
    build damaged chains that the second routes must catch."""
    stages: int = STAGES
    dummies: int = DUMMIES
    shaping: int = SHAPING
    wires: bool = True
    dummies_counted: bool = False   # damage only: the counted stages' dummies on the stage's own supply
    last_loaded: bool = True        # damage only when False: the last stage without its extra copy

    @property
    def fanout(self) -> int:
        return self.dummies + 1


@dataclass(frozen=True)
class Drawn:
    """The cell at one width set, drawn and extracted, and the wire between stages."""
    cell: str
    widths: dict[str, int]
    netlist: Path                   # Magic extraction with parasitics
    subckt: str
    cell_width_um: float
    wire_um: float                  # met1 wire from a stage's Y to the next stage's A (row rule above)
    wire_f: float                   # its capacitance (Magic, capacitance only)
    folder: Path


@dataclass(frozen=True)
class Chain:
    """One chain measured. Edges and states name the chain input (stage 1's input, VIN's level)."""
    cell: str
    widths: dict[str, int]
    vdd: float
    corner: str
    bench: Bench
    t_rise_ns: float                # chain input rising: stage 1 input to the last output, 50 %-50 %
    t_fall_ns: float
    e_rise_fj: float                # E_dyn of the counted stages for that edge, leakage removed
    e_fall_fj: float
    e_raw_rise_fj: float            # the same before the leakage is removed
    e_raw_fall_fj: float
    p_low_pw: float                 # P_leak of the counted stages, chain input low
    p_high_pw: float
    stage_delays_ns: tuple[tuple[float, float], ...]    # per stage: (input rising, input falling) edge
    stage_leak_pw: tuple[tuple[float, float], ...]      # per stage: (chain input low, high)
    wire_um: float
    wire_ff: float
    window_ns: float                # fine window per edge
    tmax_ns: float                  # fine max step
    sessions: int                   # ngspice sessions run (coarse or fine retries included)
    seconds: float
    run_dir: str

    @property
    def t_chain_ns(self) -> float:
        return 0.5 * (self.t_rise_ns + self.t_fall_ns)

    @property
    def e_dyn_fj(self) -> float:
        return 0.5 * (self.e_rise_fj + self.e_fall_fj)

    @property
    def p_leak_pw(self) -> float:
        return 0.5 * (self.p_low_pw + self.p_high_pw)

    def e_op_fj(self, alpha: float) -> float:
        return e_op(alpha, self.e_dyn_fj, self.p_leak_pw, self.t_chain_ns)


def e_op(alpha: float, e_dyn_fj: float, p_leak_pw: float, t_chain_ns: float) -> float:
    """Thesis eq. 4.1 per operation: alpha E_dyn + P_leak T_chain (fJ; pW x ns = 1e-6 fJ)."""
    return alpha * e_dyn_fj + p_leak_pw * t_chain_ns * 1e-6


# ---------------------------------------------------------------------------------------------
# Inputs

def check_widths(cell: Cell, widths: Mapping[str, object], tech: Tech | None = None) -> dict[str, int]:
    """`widths` (group -> grid steps) checked against the cell's topology file: every group given,
    none unknown, whole steps (a fraction is off the grid), at or above the group's floor."""
    t = tech or load_tech()
    names = [g.name for g in cell.groups]
    unknown = [k for k in widths if k not in names]
    if unknown:
        raise InputError(cell.path, f"group {unknown[0]}", f"no such device group (groups: {', '.join(names)})")
    out = {}
    for g in cell.groups:
        if g.name not in widths:
            raise InputError(cell.path, f"group {g.name} width_steps", "no width given for this group")
        v = widths[g.name]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise InputError(cell.path, f"group {g.name} width_steps", f"must be a whole number of steps, found {v!r}")
        if v != int(v):
            raise InputError(cell.path, f"group {g.name} width_steps",
                             f"{v} steps ({v * t.width_step:.4f} um) is off the {t.width_step} um grid")
        if int(v) < g.floor_steps:
            raise InputError(cell.path, f"group {g.name} floor_steps",
                             f"{int(v)} steps ({int(v) * t.width_step:.2f} um) is below the floor of "
                             f"{g.floor_steps} steps ({g.floor_steps * t.width_step:.2f} um)")
        out[g.name] = int(v)
    return out


def parse_widths(text: str, cell: Cell, tech: Tech | None = None) -> dict[str, int]:
    """'n=42,p=42' (grid steps) or 'n=0.42um,p=0.42um' -> {'n': 42, 'p': 42}, checked (check_widths)."""
    t = tech or load_tech()
    got: dict[str, object] = {}
    for part in filter(None, (p.strip() for p in text.split(","))):
        m = re.fullmatch(r"(\w+)\s*=\s*([0-9.eE+-]+)\s*(um)?", part)
        if not m:
            raise InputError(cell.path, f"widths {part!r}", "expected group=steps or group=<width>um")
        try:
            v = float(m.group(2))
        except ValueError:
            raise InputError(cell.path, f"widths {part!r}", "not a number") from None
        if m.group(3):
            steps = v / t.width_step
            v = round(steps) if abs(steps - round(steps)) < 1e-6 else steps
        got[m.group(1)] = v
    return check_widths(cell, got, t)


def chain_cell(name: str = CELL) -> Cell:
    """The chain's stage cell: one input, one output (an inverter)."""
    c = load_cell(name)
    if len(c.inputs) != 1 or len(c.outputs) != 1 or c.function.replace(" ", "") != f"{c.outputs[0]}=!{c.inputs[0]}":
        raise InputError(c.path, "function", f"{c.function!r}: the chain bench needs an inverter")
    return c


def check_vdd(vdd: float) -> float:
    if not isinstance(vdd, (int, float)) or not (0.05 <= vdd <= 1.95):
        raise InputError("--vdd", str(vdd), "the supply must be between 0.05 and 1.95 V (the 1.8 V core devices)")
    return float(vdd)


# ---------------------------------------------------------------------------------------------
# Drawing and extraction (one folder per width set, shared by every supply, made once)

def widths_tag(widths: Mapping[str, int]) -> str:
    return "_".join(f"{k}{v}" for k, v in sorted(widths.items()))


def prepare(cell: Cell, widths: Mapping[str, int], tech: Tech | None = None) -> Drawn:
    """Draw the cell at `widths`, extract it with parasitics, and extract the wire between stages,
    in build/<cell>/chain/<widths>/; a later call with the same layout reuses the files (a lock per
    folder: sweeps run many supplies of one width set side by side)."""
    from .extract import extract, gds_digest, wire_capacitance
    from .layout import LayoutError, draw
    from .spec import load_spec
    t = tech or load_tech()
    w = check_widths(cell, widths, t)
    c = cell.with_widths(w)
    folder = BUILD / cell.name / "chain" / widths_tag(w)
    folder.mkdir(parents=True, exist_ok=True)
    top = load_spec().cell_name(cell.name)
    with open(folder / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            lay = draw(c, t, folder / f"{top}.gds")
        except LayoutError as e:
            raise InputError(cell.path, f"widths {widths_tag(w)}", f"not drawable: {e}") from None
        pins = _pin_x(lay.gds, top)
        # the FO4 row [stage][DUMMIES dummies][next stage]: Y of the stage to A of the next
        length = (DUMMIES + 1) * lay.width - pins["Y"] + pins["A"]
        key = f"{PREPARE_VERSION} {gds_digest(lay.gds)} {length:.4f}\n"
        stamp, spice, wire_file = folder / "prepare.key", folder / "extract" / f"{top}.pex.spice", folder / "wire_f"
        if not (stamp.exists() and stamp.read_text() == key and spice.exists() and wire_file.exists()):
            spice = extract(lay.gds, top, folder / "extract", parasitics=True).spice
            wire_gds = _draw_wire(folder / "wire" / "wire.gds", length, t)
            write_atomic(wire_file, f"{wire_capacitance(wire_gds, 'wire', folder / 'wire', ('W',)):.6e}\n")
            write_atomic(stamp, key)
        wire_f = float(wire_file.read_text())
    return Drawn(cell.name, w, spice, top, lay.width, length, wire_f, folder)


def _pin_x(gds: Path, top: str) -> dict[str, float]:
    """x (um) of each pin label of the drawn cell."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    cell = next((c for c in lib.cells if c.name == top), None)
    if cell is None:
        raise ToolError(f"{gds}: no cell {top}")
    return {lab.text: float(lab.origin[0]) for lab in cell.labels}


def _draw_wire(gds: Path, length_um: float, tech: Tech) -> Path:
    """A met1 wire of minimum width and `length_um`, pin W at its start (for Magic to extract)."""
    import gdstk
    w = tech.rule(WIRE_RULE)
    grid = tech.grid
    length = round(length_um / grid) * grid
    lib = gdstk.Library(name="chain_wire", unit=1e-6, precision=1e-9)
    c = lib.new_cell("wire")
    for layer, (x1, y1) in ((f"{WIRE_LAYER}.drawing", (length, w)), (f"{WIRE_LAYER}.pin", (w, w))):
        ly, dt = tech.layer(layer)
        c.add(gdstk.rectangle((0, 0), (x1, y1), layer=ly, datatype=dt))
    ly, dt = tech.layer(f"{WIRE_LAYER}.label")
    c.add(gdstk.Label("W", (w / 2, w / 2), layer=ly, texttype=dt))
    gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = gds.with_name(f".{gds.name}.{os.getpid()}.tmp")
    lib.write_gds(str(tmp))
    tmp.replace(gds)
    return gds


# ---------------------------------------------------------------------------------------------
# The deck

def _nets(bench: Bench) -> tuple[list[str], list[str]]:
    """(the shaping stages' outputs, the chain nodes n0..nN): n0 is stage 1's input."""
    shaping = [f"h{j}" for j in range(1, bench.shaping + 1)]
    first = shaping[-1] if shaping else "in"
    return shaping, [first] + [f"n{k}" for k in range(1, bench.stages + 1)]


def _ports(d: Drawn, a: str, y: str, supply: str) -> str:
    cell = load_cell(d.cell)
    nets = {cell.inputs[0]: a, cell.outputs[0]: y, "VGND": "0", "VNB": "0", "VPWR": supply, "VPB": supply}
    ports = subckts(d.netlist)[d.subckt.lower()].ports
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise InputError(d.netlist, f".subckt {d.subckt}", f"port(s) {unknown} are not pins of {d.cell}")
    return " ".join(nets[p] for p in ports)


def netlist_body(d: Drawn, vdd: float, bench: Bench) -> tuple[str, str, str]:
    """(supplies, instances, wires) of the bench as SPICE text."""
    shaping, nodes = _nets(bench)
    sup = [f"VS{k} vs{k} 0 {vdd:.9g}" for k in range(1, bench.stages + 1)] + [f"VX vx 0 {vdd:.9g}"]
    inst, driven = [], []
    prev = "in"
    for j, h in enumerate(shaping, 1):
        inst.append(f"XH{j} {_ports(d, prev, h, 'vx')} {d.subckt}")
        inst += [f"XH{j}D{m} {_ports(d, h, f'{h}d{m}', 'vx')} {d.subckt}" for m in range(1, bench.dummies + 1)]
        driven.append(h)
        prev = h
    for k in range(1, bench.stages + 1):
        n = nodes[k]
        inst.append(f"XS{k} {_ports(d, nodes[k - 1], n, f'vs{k}')} {d.subckt}")
        # the last stage: one more copy in place of a next stage, so it is loaded like the others
        extra = 1 if k == bench.stages and bench.last_loaded else 0
        dsup = f"vs{k}" if bench.dummies_counted else "vx"
        inst += [f"XS{k}D{m} {_ports(d, n, f'{n}d{m}', dsup)} {d.subckt}" for m in range(1, bench.dummies + 1 + extra)]
        driven.append(n)
    wires = [f"CW{n} {n} 0 {d.wire_f:.6e}" for n in driven] if bench.wires else ["* no wires: pins joined ideally"]
    return "\n".join(sup), "\n".join(inst), "\n".join(wires)


def chain_deck(d: Drawn, vdd: float, corner: Corner, bench: Bench, coarse_ns: float, k_window: float,
               wave: str) -> str:
    _, nodes = _nets(bench)
    sup, inst, wires = netlist_body(d, vdd, bench)
    win, edge = coarse_ns * 1e-9, EDGE_NS * 1e-9
    t1, t2 = edge, edge + win
    n = bench.stages
    vectors = " ".join([f"v({x})" for x in nodes] + [f"i(vs{k})" for k in range(1, n + 1)])
    note = (f"met1 {d.wire_um:.3f} um x {load_tech().rule(WIRE_RULE):g} um, {d.wire_f * 1e15:.4f} fF (Magic, "
            "capacitance only) lumped on each stage's output" if bench.wires else "none (pins joined ideally)")
    return template("chain.spice").substitute(
        stages=n, dummies=bench.dummies, shaping=bench.shaping, fanout=bench.fanout, subckt=d.subckt,
        corner=corner.name, section=corner.section, temp=f"{corner.temp:g}", vdd=f"{vdd:.9g}",
        widths=widths_tag(d.widths), netlist=Path(d.netlist).resolve(), wire_note=note,
        coarse_ns=f"{coarse_ns:g}", k_window=f"{k_window:g}", k_step=K_STEP, lib=model_lib(corner.section),
        options=OPTIONS, supplies=sup, instances=inst, wires=wires,
        t1=f"{t1:.12g}", t1e=f"{t1 + edge:.12g}", t2=f"{t2:.12g}", t2e=f"{t2 + edge:.12g}",
        tstep=f"{win / COARSE_STEPS:.6g}", tstop=f"{t2 + win:.12g}", tmax=f"{win / COARSE_STEPS:.6g}",
        first=nodes[0], last=nodes[-1], half=f"{vdd / 2:.9g}",
        last_r="fall" if n % 2 else "rise", last_f="rise" if n % 2 else "fall",
        wave=wave, vectors=vectors,
        let_high=_op_lets("high", nodes, n), print_high=_op_names("high", n),
        let_low=_op_lets("low", nodes, n), print_low=_op_names("low", n))


def _op_lets(state: str, nodes: list[str], n: int) -> str:
    """ngspice `let`s that keep an operating point's stage currents and node levels by name."""
    return "\n".join([f"let i{state}{k} = vs{k}#branch" for k in range(1, n + 1)]
                     + [f"let v{state}{k} = v({x})" for k, x in enumerate(nodes)])


def _op_names(state: str, n: int) -> str:
    return " ".join([f"i{state}{k}" for k in range(1, n + 1)] + [f"v{state}{k}" for k in range(n + 1)])


# ---------------------------------------------------------------------------------------------
# Measuring the waveforms

@dataclass(frozen=True)
class Waves:
    t: np.ndarray                  # s
    v: np.ndarray                  # [node, time]: n0..nN
    i: np.ndarray                  # [stage, time]: current drawn from each counted stage's supply (A)


def read_waves(path: Path, stages: int) -> Waves:
    """The wrdata file (one time column, vector names on the first line)."""
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(head) or len(head) != 1 + (stages + 1) + stages:
        raise ToolError(f"{path}: {data.shape[1]} columns under {len(head)} names; expected "
                        f"{1 + 2 * stages + 1}")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise ToolError(f"{path}: time does not increase")
    return Waves(t, data[:, 1:stages + 2].T, -data[:, stages + 2:].T)


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float:
    """The first time after `after` at which v crosses `level` going up (rising) or down; NaN if none."""
    s = (v - level) if rising else (level - v)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))[0]
    if not len(idx):
        return float("nan")
    k = idx[0]
    return float(t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k]))


def integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoidal integral of y over [a, b] on the simulator's own time points (ends interpolated)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


@dataclass(frozen=True)
class Measured:
    settled: bool
    why: str
    t_ns: tuple[float, float] = (math.nan, math.nan)          # input rising, falling
    e_fj: tuple[float, float] = (math.nan, math.nan)
    e_raw_fj: tuple[float, float] = (math.nan, math.nan)
    p_pw: tuple[float, float] = (math.nan, math.nan)          # input low, high
    stage_delays_ns: tuple = ()
    stage_leak_pw: tuple = ()


def measure(w: Waves, vdd: float, t1: float, window: float, i_low: np.ndarray, i_high: np.ndarray,
            v_low: np.ndarray, v_high: np.ndarray) -> Measured:
    """The figures from one fine run: edges at t1 (rising) and t1 + window (falling); i_low and
    i_high: each counted stage's supply current (A, drawn) at the operating point of each state;
    v_low and v_high: each node's level (n0..nN) there."""
    stages = w.i.shape[0]
    t2, t3 = t1 + window, t1 + 2 * window
    half = vdd / 2
    # settled (1): every node at its operating-point level of the state at each window's end (the
    # level, not the rail: a sub-threshold output stops short of its rail by the leakage divider,
    # 1.2 mV at 0.25 V measured)
    for end, want_v in ((t2, v_high), (t3, v_low)):
        for k in range(stages + 1):
            want, got = float(want_v[k]), float(np.interp(end, w.t, w.v[k]))
            if abs(got - want) > SETTLE_V * vdd:
                return Measured(False, f"node n{k} at {got:.5f} V at t = {end * 1e9:.6g} ns, not within "
                                f"{SETTLE_V:.1%} of VDD of its operating-point level {want:.5f} V")
    cross = {}
    for e, (a, rising0) in enumerate(((t1, True), (t2, False))):
        for k in range(stages + 1):
            rising = rising0 == (k % 2 == 0)
            cross[e, k] = crossing(w.t, w.v[k], half, rising, a)
            if not (a < cross[e, k] < a + window):
                return Measured(False, f"node n{k} did not cross VDD/2 within the window of edge {e + 1}")
    t_edge = tuple((cross[e, stages] - cross[e, 0]) * 1e9 for e in (0, 1))
    delays = tuple(tuple((cross[e, k] - cross[e, k - 1]) * 1e9 for e in (0, 1)) for k in range(1, stages + 1))
    # energy per edge, leakage removed stage by stage with the operating points' currents (module
    # docstring). The transient's own static currents are not used: they carry the solver's noise,
    # C x vntol / step (measured: +-10 % of a 0.2 pA stage current at 0.50 V), which integrates to
    # nothing over a window but makes any single reading unreliable.
    before, after = {0: i_low, 1: i_high}, {0: i_high, 1: i_low}
    e_raw, e_dyn = [], []
    for e, a in ((0, t1), (1, t2)):
        b = a + window
        raw = sum(vdd * integral(w.t, w.i[k], a, b) for k in range(stages))
        leak = sum(vdd * (before[e][k] * (cross[e, k + 1] - a) + after[e][k] * (b - cross[e, k + 1]))
                   for k in range(stages))
        # settled (2): the window's last fifth draws what the static state does, within SETTLE_E of E_dyn
        c = b - window / 5
        tail = sum(vdd * (integral(w.t, w.i[k], c, b) - after[e][k] * (b - c)) for k in range(stages))
        if abs(tail) > SETTLE_E * (raw - leak):
            return Measured(False, f"edge {e + 1}: the window's last fifth drew {tail * 1e15:.4g} fJ beyond leakage, "
                            f"more than {SETTLE_E:.1%} of the edge's {(raw - leak) * 1e15:.4g} fJ")
        e_raw.append(raw * 1e15)
        e_dyn.append((raw - leak) * 1e15)
    p = (float(np.sum(i_low)) * vdd * 1e12, float(np.sum(i_high)) * vdd * 1e12)
    leak_stages = tuple((float(lo) * vdd * 1e12, float(hi) * vdd * 1e12) for lo, hi in zip(i_low, i_high))
    return Measured(True, "settled", t_edge, tuple(e_dyn), tuple(e_raw), p, delays, leak_stages)


LEVEL_FRACTION = 0.10            # a static node further than this x VDD from its logic rail: the chain fails


def check_levels(v_low: np.ndarray, v_high: np.ndarray, vdd: float, where: Path) -> None:
    """ToolError unless every node of both operating points is within LEVEL_FRACTION x VDD of its
    logic level (node k is low with the chain input low when k is even): a chain that does not
    hold its levels has no delay or energy to report."""
    for state, vs, low_even in (("low", v_low, True), ("high", v_high, False)):
        for k, x in enumerate(vs):
            want = 0.0 if (k % 2 == 0) == low_even else vdd
            if abs(x - want) > LEVEL_FRACTION * vdd:
                raise ToolError(f"the chain does not hold its levels at {vdd:g} V: with its input {state}, node n{k} "
                                f"is at {x:.4f} V, not within {LEVEL_FRACTION:.0%} of VDD of {want:g} V; see {where}")


# ---------------------------------------------------------------------------------------------
# Running

def _values(out: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}


def run_chain(widths: Mapping[str, int] | None = None, vdd: float = 0.5, bench: Bench = Bench(),
              cell: str = CELL, tag: str = "", k_window: float = K_WINDOW) -> Chain:
    """The chain at `widths` (group -> grid steps; default the committed sizing) and `vdd`: draw and
    extract (prepare), then one ngspice session per attempt (module docstring: retries by count).
    `tag` names the run folder beside the supply's; `k_window` the first fine window (K_WINDOW)."""
    from .size import sized_cell
    t0 = time.monotonic()
    c = chain_cell(cell)
    vdd = check_vdd(vdd)
    if bench.stages < 1 or bench.dummies < 0 or bench.shaping < 0:
        raise InputError("chain bench", str(bench), "needs at least one stage and no negative counts")
    w = check_widths(c, dict(widths) if widths is not None else sized_cell(cell).widths())
    tech = load_tech()
    corner = tech.corner(CORNER)
    d = prepare(c, w, tech)
    name = f"{corner.full(vdd)}" + (f"_{tag}" if tag else "")
    rd = d.folder / name
    rd.mkdir(parents=True, exist_ok=True)
    if not k_window > 0:
        raise InputError("chain bench", f"k_window {k_window!r}", "must be positive")
    coarse, sessions = COARSE_NS, 0
    coarse_left, window_left = COARSE_TRIES, WINDOW_TRIES
    while True:
        sessions += 1
        wave = rd / "wave.txt"
        wave.unlink(missing_ok=True)
        deck = chain_deck(d, vdd, corner, bench, coarse, k_window, wave.name)
        try:
            out, failed = run_checked(deck, rd, "chain"), None
        except ToolError as e:
            out, failed = (rd / "chain.out").read_text(), e
        v = _values(out)
        try:
            i_low = -np.array([v[f"ilow{k}"] for k in range(1, bench.stages + 1)])
            i_high = -np.array([v[f"ihigh{k}"] for k in range(1, bench.stages + 1)])
            v_low = np.array([v[f"vlow{k}"] for k in range(bench.stages + 1)])
            v_high = np.array([v[f"vhigh{k}"] for k in range(bench.stages + 1)])
        except KeyError as e:
            raise ToolError(f"ngspice printed no operating-point value {e}; see {rd / 'chain.out'}") from failed
        # a chain that does not hold its levels is refused before any window is grown for it
        check_levels(v_low, v_high, vdd, rd)
        if failed is not None:
            if "coarse_r" in v and "coarse_f" in v:
                raise failed
            coarse_left -= 1                       # an edge did not reach the chain's end: longer coarse window
            if not coarse_left:
                raise ToolError(f"chain at {vdd:g} V: no edge reached stage {bench.stages}'s output within "
                                f"{coarse:g} ns after {COARSE_TRIES} sessions; see {rd / 'chain.out'}") from None
            coarse *= COARSE_GROWTH
            continue
        window = v["fine_t2"] - EDGE_NS * 1e-9
        m = measure(read_waves(wave, bench.stages), vdd, EDGE_NS * 1e-9, window, i_low, i_high, v_low, v_high)
        if m.settled:
            break
        window_left -= 1
        if not window_left:
            raise ToolError(f"chain at {vdd:g} V did not settle in {WINDOW_TRIES} session(s), the window "
                            f"{WINDOW_GROWTH}x longer each time: {m.why}; see {rd}")
        k_window *= WINDOW_GROWTH
    return Chain(c.name, w, vdd, corner.name, bench, m.t_ns[0], m.t_ns[1], m.e_fj[0], m.e_fj[1],
                 m.e_raw_fj[0], m.e_raw_fj[1], m.p_pw[0], m.p_pw[1], m.stage_delays_ns, m.stage_leak_pw,
                 d.wire_um if bench.wires else 0.0, d.wire_f * 1e15 if bench.wires else 0.0,
                 window * 1e9, v["fine_step"] * 1e9, sessions, time.monotonic() - t0, str(rd))


# ---------------------------------------------------------------------------------------------
# Second routes: the same figures by another way, for the claimed bench

@dataclass(frozen=True)
class Route:
    """A second route's figures (NaN where the route gives none): edges and states as in Chain."""
    name: str
    t_ns: tuple[float, float] = (math.nan, math.nan)
    e_fj: tuple[float, float] = (math.nan, math.nan)
    p_pw: tuple[float, float] = (math.nan, math.nan)
    stage_ns: tuple[tuple[float, float], ...] = ()     # per stage: (input rising, input falling) edge


def liberty_route(vdd: float, bench: Bench = Bench(), wire_ff: float = 0.0, cell: str = CELL,
                  lib_path: Path | None = None) -> Route:
    """The chain from the committed Liberty view at `vdd` (tt_025C): each stage's delay, output
    slew and energy from its NLDM tables at its input slew (carried stage to stage from the ideal
    source's edge, as static timing does) and its load (fanout x the pin's rise or fall
    capacitance + the wire); energy per stage = internal power + 1/2 C_L VDD^2 (the Liberty's
    convention: asyield.characterise); leakage per stage from its input state's leakage_power."""
    from . import liberty
    from .spec import load_spec
    corner = load_tech().corner(CORNER)
    path = Path(lib_path) if lib_path else liberty.view_path(corner.full(vdd))
    lib = liberty.read(path)
    if abs(float(lib.get("nom_voltage", "nan")) - vdd) > 1e-9:
        raise InputError(path, "nom_voltage", f"{lib.get('nom_voltage')} V, not the chain's {vdd:g} V")
    u = liberty.units(lib)
    c = chain_cell(cell)
    g = lib.one("cell", load_spec().cell_name(cell))
    a, y = c.inputs[0], c.outputs[0]
    pin_a, pin_y = g.one("pin", a), g.one("pin", y)
    cap = {True: pin_a.num("rise_capacitance") * u.cap, False: pin_a.num("fall_capacitance") * u.cap}
    timing, power = pin_y.one("timing"), pin_y.one("internal_power")
    tab = {k: liberty.table(timing.one(k)) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    tab |= {k: liberty.table(power.one(k)) for k in ("rise_power", "fall_power")}
    leak = {str(lp.get("when")).strip('"'): lp.num("value") * u.leakage for lp in g.sub("leakage_power")}
    for when in (f"!{a}", a):
        if when not in leak:
            raise InputError(path, f"cell {g.name} leakage_power when {when}", "missing")
    ts, es = [], []
    for in_rise in (True, False):
        # 20-80 % time of the ideal source's linear 0-100 % edge (the tables' slew thresholds)
        slew, t_sum, e_sum = 0.6 * EDGE_NS * 1e-9 / u.time, 0.0, 0.0
        for j in range(bench.shaping + bench.stages):
            out_rise = not in_rise
            cl = bench.fanout * cap[out_rise] + wire_ff * 1e-15
            oe = "rise" if out_rise else "fall"
            delay = tab[f"cell_{oe}"].at(slew, cl / u.cap) * u.time
            if j >= bench.shaping:
                t_sum += delay
                e_sum += tab[f"{oe}_power"].at(slew, cl / u.cap) * u.energy + 0.5 * cl * vdd ** 2
            slew = tab[f"{oe}_transition"].at(slew, cl / u.cap)
            in_rise = out_rise
        ts.append(t_sum * 1e9)
        es.append(e_sum * 1e15)
    # stage k (1-based) has its input at the chain input's level when k is odd
    p_low = sum(leak[f"!{a}"] if k % 2 else leak[a] for k in range(1, bench.stages + 1)) * 1e12
    p_high = sum(leak[a] if k % 2 else leak[f"!{a}"] for k in range(1, bench.stages + 1)) * 1e12
    return Route(f"Liberty {path.name}", (ts[0], ts[1]), (es[0], es[1]), (p_low, p_high))


def fo4_route(widths: Mapping[str, int], vdd: float, bench: Bench = Bench(), cell: str = CELL) -> Route:
    """T_chain from asyield.delay's FO4 bench on the same extracted cell at tt_025C, with the same
    wire capacitor on its driven nets when the bench has wires: the stages' sum, stage k's output
    falling on the chain input's rising edge when k is odd (tpHL), rising when k is even (tpLH)."""
    from .delay import fo4_delay
    c = chain_cell(cell)
    d = prepare(c, widths)
    corner = load_tech().corner(CORNER)
    rd = d.folder / f"fo4_{corner.full(vdd)}{'' if bench.wires else '_nowire'}"
    rd.mkdir(parents=True, exist_ok=True)
    f = fo4_delay(d.netlist, c.with_widths(d.widths), corner, vdd, rd, d.wire_f if bench.wires else 0.0)
    n = bench.stages
    t_rise = sum(f.tphl_ns if k % 2 else f.tplh_ns for k in range(1, n + 1))
    t_fall = sum(f.tplh_ns if k % 2 else f.tphl_ns for k in range(1, n + 1))
    stage = tuple((f.tphl_ns, f.tplh_ns) if k % 2 else (f.tplh_ns, f.tphl_ns) for k in range(1, n + 1))
    return Route(f"FO4 (asyield.delay: tpLH {f.tplh_ns:.4g} ns, tpHL {f.tphl_ns:.4g} ns)", (t_rise, t_fall),
                 stage_ns=stage)


# Tolerances of the second routes (measured at 0.50 V, committed inv_1 size, tests/test_90_chain.py):
# - FO4: the chain's stages are the FO4 bench's DUT (same cell, load, wire, input edge from an FO4
#   stage), so only the solver separates them: T_chain and every stage's delay within 0.1 % measured;
#   1 % allowed. A chain one stage short is 9 % short; the last stage without its extra copy 10 %+.
# - Liberty energy: the tables' internal power ends when the output is within 1 % of its rail,
#   so a rising output's last 1 % of C_L VDD^2 is not in it (0.8-0.9 % low measured); 3 % allowed.
#   A chain one stage short lacks a sixth of the rising outputs of one edge (16 %).
# - Liberty leakage: the same operating points at gmin 1e-18 (Liberty) and 1e-15 (here): 0.04 %
#   measured; 1 % allowed. One stage short is 1.4 % low in one state and 16 % in the other.
# - E_op: alpha E_dyn (Liberty) + P_leak (Liberty) T_chain (FO4); the energy dominates: 3 %.
# Liberty delays are not a route here: carried stage to stage they come out 8-9 % short of the
# chain at 0.50 V (linear-ramp tables against sub-threshold edges), too coarse to tell 10 stages
# from 11; the report shows them beside the chain.
TOL_FO4 = 0.01
TOL_LIB_E = 0.03
TOL_LIB_P = 0.01
TOL_E_OP = 0.03


def _close(step: str, got: float, want: float, rel: float, unit: str, route: str) -> StepResult:
    got, want = float(got), float(want)
    ok = bool(math.isfinite(got) and math.isfinite(want) and abs(got - want) <= rel * abs(want))
    dev = (got - want) / want if want else math.inf
    return StepResult(step, ok, f"chain {got:.6g} {unit}, {route} {want:.6g} {unit}: {dev:+.3%} "
                      f"({'within' if ok else 'outside'} {rel:.0%})", {"got": got, "want": want, "rel": rel})


def check_routes(ch: Chain, fo4: Route, lib: Route) -> list[StepResult]:
    """Every figure of `ch` against its second route (tolerances above): T_chain per edge and each
    stage's delay against the FO4 route, E_dyn per edge and P_leak per state against the Liberty
    route, E_op at ALPHAS against alpha E (Liberty) + P (Liberty) T (FO4). The routes are computed
    for the bench the chain claims to be, so a damaged chain fails them."""
    out = []
    for e, edge in enumerate(("rising", "falling")):
        out.append(_close(f"T_chain, input {edge}", (ch.t_rise_ns, ch.t_fall_ns)[e], fo4.t_ns[e], TOL_FO4, "ns", fo4.name))
    if len(fo4.stage_ns) != len(ch.stage_delays_ns):
        out.append(StepResult("stage delays", False, f"the chain has {len(ch.stage_delays_ns)} stages, the route "
                              f"{len(fo4.stage_ns)}"))
    else:
        worst = max(((abs(g - w) / w, k, e, g, w) for k, (gs, ws) in enumerate(zip(ch.stage_delays_ns, fo4.stage_ns))
                     for e, (g, w) in enumerate(zip(gs, ws))))
        dev, k, e, g, w = worst
        out.append(StepResult(f"stage delays (worst: stage {k + 1}, input {('rising', 'falling')[e]})",
                              bool(dev <= TOL_FO4),
                              f"chain {g:.6g} ns, {fo4.name} {w:.6g} ns: {(g - w) / w:+.3%} "
                              f"({'within' if dev <= TOL_FO4 else 'outside'} {TOL_FO4:.0%})",
                              {"got": g, "want": w, "rel": TOL_FO4}))
    for e, edge in enumerate(("rising", "falling")):
        out.append(_close(f"E_dyn, input {edge}", (ch.e_rise_fj, ch.e_fall_fj)[e], lib.e_fj[e], TOL_LIB_E, "fJ", lib.name))
    for s_, state in enumerate(("low", "high")):
        out.append(_close(f"P_leak, input {state}", (ch.p_low_pw, ch.p_high_pw)[s_], lib.p_pw[s_], TOL_LIB_P, "pW",
                          lib.name))
    t_route = 0.5 * (fo4.t_ns[0] + fo4.t_ns[1])
    for a in ALPHAS:
        want = e_op(a, 0.5 * (lib.e_fj[0] + lib.e_fj[1]), 0.5 * (lib.p_pw[0] + lib.p_pw[1]), t_route)
        out.append(_close(f"E_op(alpha={a:g})", ch.e_op_fj(a), want, TOL_E_OP, "fJ", "Liberty E, P and FO4 T"))
    return out


# ---------------------------------------------------------------------------------------------
# Command line and report

REPORT = REPO / "reports" / "supply" / "chain_check.md"
REPORT_STEP = 0.10              # the report's supplies: the library's and this far either side


def report_supplies() -> tuple[float, ...]:
    from .spec import load_spec
    v = load_spec().vdd
    return (round(v - REPORT_STEP, 3), v, round(v + REPORT_STEP, 3))


def figures(ch: Chain) -> list[str]:
    """The chain's figures, one per line, in the tool users' words."""
    tech = load_tech()
    w = ", ".join(f"{k} {v} steps ({v * tech.width_step:.2f} um)" for k, v in ch.widths.items())
    b = ch.bench
    return [f"{ch.cell} x {b.stages} stages (FO{b.fanout}, {b.shaping} shaping stages) at {ch.corner} "
            f"{volts(ch.vdd)} V, widths {w}; wires: "
            + (f"met1 {ch.wire_um:.2f} um, {ch.wire_ff:.4f} fF per stage" if b.wires else "none"),
            f"T_chain {ch.t_chain_ns:.6g} ns (input rising {ch.t_rise_ns:.6g} ns, falling {ch.t_fall_ns:.6g} ns)",
            f"E_dyn {ch.e_dyn_fj:.6g} fJ per edge (input rising {ch.e_rise_fj:.6g} fJ, falling {ch.e_fall_fj:.6g} fJ; "
            f"before leakage removal {ch.e_raw_rise_fj:.6g}, {ch.e_raw_fall_fj:.6g} fJ)",
            f"P_leak {ch.p_leak_pw:.6g} pW (input low {ch.p_low_pw:.6g} pW, high {ch.p_high_pw:.6g} pW)",
            "E_op " + ", ".join(f"alpha {a:g}: {ch.e_op_fj(a):.6g} fJ" for a in ALPHAS),
            f"window {ch.window_ns:.6g} ns per edge, max step {ch.tmax_ns:.4g} ns, {ch.sessions} ngspice session(s), "
            f"{ch.seconds:.1f} s; run folder {ch.run_dir}"]


def width_sets(cell: str = CELL) -> list[tuple[str, dict[str, int]]]:
    """The report's width sets: the committed sizing, the floors, and twice the floors; a set equal
    to an earlier one joins its label instead of running again."""
    from .size import sized_cell
    c = chain_cell(cell)
    sets = [("committed", sized_cell(cell).widths()), ("minimum", {g.name: g.floor_steps for g in c.groups}),
            ("2x minimum", {g.name: 2 * g.floor_steps for g in c.groups})]
    out: list[tuple[str, dict[str, int]]] = []
    for label, w in sets:
        same = next((i for i, (_, x) in enumerate(out) if x == w), None)
        if same is None:
            out.append((label, w))
        else:
            out[same] = (f"{out[same][0]} = {label}", w)
    return out


def _machine() -> str:
    model = ""
    try:
        model = next((ln.split(":", 1)[1].strip() for ln in Path("/proc/cpuinfo").read_text().splitlines()
                      if ln.startswith("model name")), "")
    except OSError:
        pass
    cpus = sorted(os.sched_getaffinity(0))
    return (f"{platform.node()} ({model or platform.processor()}, {os.cpu_count()} cores), this run on "
            f"{len(cpus)} core(s) {','.join(map(str, cpus))}, {workers()} chain(s) at a time")


def write_report(cell: str = CELL, supplies: tuple[float, ...] | None = None) -> Path:
    """Run the chain at `supplies` for every width set (width_sets), check each against the FO4
    route and, where the committed Liberty is at that supply, the Liberty route; write REPORT."""
    from .liberty import view_path
    t0 = time.monotonic()
    supplies = supplies or report_supplies()
    sets = width_sets(cell)
    jobs = [(label, w, v) for label, w in sets for v in supplies]
    corner = load_tech().corner(CORNER)

    def one(job):
        label, w, v = job
        ch = run_chain(w, v, cell=cell)
        fo4 = fo4_route(w, v, Bench(), cell)
        lib = None
        if view_path(corner.full(v)).exists() and w == sets[0][1]:
            lib = liberty_route(v, Bench(), ch.wire_ff, cell)
        return label, ch, fo4, lib

    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as ex:
        results = list(ex.map(one, jobs))
    took = time.monotonic() - t0
    tech = load_tech()
    lines = [f"# The chain bench: {cell} x {STAGES} FO4 stages at {CORNER}", "",
             f"Measured by `python -m asyield chain --report` (asyield/chain.py; its docstring states the bench, "
             "the wires, the leakage removal, the windows and the step rule). Figures in ns, fJ, pW; E_op(alpha) = "
             "alpha E_dyn + P_leak T_chain with E_dyn the mean over both input edges and P_leak the mean over both "
             "static states.", "",
             "The bench: two shaping stages, then 11 counted stages, each driving the next stage and 3 dummy "
             "copies (the last stage 4 copies); every instance the cell drawn at the widths and extracted by Magic "
             "with parasitics. Wires: the cells abutted in a row [stage][3 dummies][next stage], each stage's "
             "output a minimum-width met1 wire from its Y pin to the next stage's A pin (length from the drawn "
             "cell's pins), its capacitance from a capacitance-only Magic extraction of the wire alone (over "
             "field), lumped on the output; wire resistance and contacts left out. Only the 11 stages' supplies "
             "are counted. tt, 25 C. The committed inv_1 sizing is its floors (reports/inv_1/sizing.toml), so "
             "the committed and minimum width sets are one run; 2x minimum is shown beside them.", "",
             f"Machine: {_machine()}. Wall time of the whole report: {took:.0f} s.", ""]
    lines += ["| widths (n/p steps) | VDD (V) | wire (um / fF) | T_chain (ns) rise / fall / mean | "
              "E_dyn (fJ) rise / fall / mean | P_leak (pW) low / high / mean | "
              + " | ".join(f"E_op({a:g}) (fJ)" for a in ALPHAS) + " | run (s) |",
              "|---|---|---|---|---|---|" + "---|" * len(ALPHAS) + "---|"]
    for label, ch, _, _ in results:
        ws = "/".join(str(ch.widths[g]) for g in sorted(ch.widths))
        lines.append(f"| {label} {ws} | {volts(ch.vdd)} | {ch.wire_um:.2f} / {ch.wire_ff:.4f} | "
                     f"{ch.t_rise_ns:.1f} / {ch.t_fall_ns:.1f} / {ch.t_chain_ns:.1f} | "
                     f"{ch.e_rise_fj:.4f} / {ch.e_fall_fj:.4f} / {ch.e_dyn_fj:.4f} | "
                     f"{ch.p_low_pw:.4f} / {ch.p_high_pw:.4f} / {ch.p_leak_pw:.4f} | "
                     + " | ".join(f"{ch.e_op_fj(a):.4f}" for a in ALPHAS) + f" | {ch.seconds:.0f} |")
    lines += ["", "## Second routes", "",
              f"T_chain against {STAGES} stages of asyield.delay's FO4 bench (same extracted cell and wire), at every "
              f"point; tolerance {TOL_FO4:.0%}. Where the committed Liberty is at the supply (the committed widths "
              f"only), E_dyn per edge ({TOL_LIB_E:.0%}), P_leak per state ({TOL_LIB_P:.0%}) and E_op "
              f"({TOL_E_OP:.0%}) against it (asyield.chain.liberty_route); the Liberty delays are shown, not checked "
              "(the module says why).", "",
              "| widths | VDD (V) | check | chain | route | deviation | |", "|---|---|---|---|---|---|---|"]
    failed = 0
    for label, ch, fo4, lib in results:
        ws = "/".join(str(ch.widths[g]) for g in sorted(ch.widths))
        checks = check_routes(ch, fo4, lib) if lib else check_routes(ch, fo4, Route("none"))[:3]
        for r in checks:
            failed += not r.passed
            got, want = r.data.get("got"), r.data.get("want")
            dev = f"{(got - want) / want:+.3%}" if got is not None else r.why
            lines.append(f"| {ws} | {volts(ch.vdd)} | {r.step} | {'' if got is None else f'{got:.6g}'} | "
                         f"{'' if want is None else f'{want:.6g}'} | {dev} | {'pass' if r.passed else 'FAIL'} |")
        if lib:
            lines.append(f"| {ws} | {volts(ch.vdd)} | T_chain rise / fall, Liberty delays (not a check) | "
                         f"{ch.t_rise_ns:.1f} / {ch.t_fall_ns:.1f} | {lib.t_ns[0]:.1f} / {lib.t_ns[1]:.1f} | "
                         f"{(lib.t_ns[0] - ch.t_rise_ns) / ch.t_rise_ns:+.1%} / "
                         f"{(lib.t_ns[1] - ch.t_fall_ns) / ch.t_fall_ns:+.1%} | |")
    lines += ["", f"{failed} check(s) failed." if failed else "Every check passed.", ""]
    path = write_atomic(REPORT, "\n".join(lines))
    for label, ch, _, _ in results:
        print("\n".join(f"{label}: {x}" for x in figures(ch)))
    return path


def main(argv: list[str] | None = None) -> int:
    """`python -m asyield chain [--vdd V ...] [--widths n=42,p=42 ...] [--no-wires] [--report]`
    (asyield.cli.guarded turns its errors into exit codes)."""
    from .paths import kit
    ap = argparse.ArgumentParser(prog="python -m asyield chain", description=(__doc__ or "").split("\n\n")[0])
    ap.add_argument("--cell", default=CELL, help=f"the stage cell (an inverter; default {CELL})")
    ap.add_argument("--vdd", type=float, action="append", help="supply (V); repeat for several (default: the library's)")
    ap.add_argument("--widths", action="append",
                    help="group=steps list, e.g. n=42,p=42, or n=0.42um,p=0.42um; repeat for several "
                         "(default: the committed sizing)")
    ap.add_argument("--no-wires", action="store_true", help="join the pins ideally (no wire between stages)")
    ap.add_argument("--report", action="store_true",
                    help=f"write {REPORT.relative_to(REPO)}: the supply and 0.1 V either side at the "
                         "committed, minimum and 2x minimum widths")
    a = ap.parse_args(argv)
    kit()
    if a.report:
        print(f"wrote {write_report(a.cell)}")
        return 0
    c = chain_cell(a.cell)
    sets = [parse_widths(x, c) for x in a.widths] if a.widths else [None]
    from .spec import load_spec
    vdds = [check_vdd(v) for v in (a.vdd or [load_spec().vdd])]
    bench = Bench(wires=not a.no_wires)
    jobs = [(w, v) for w in sets for v in vdds]
    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as ex:
        for ch in ex.map(lambda j: run_chain(j[0], j[1], bench, a.cell), jobs):
            print("\n".join(figures(ch)))
    return 0
