"""Independent bench for a single-output cell (inv_1 and the kit's inv_1; nand/nor/aoi and the
kit's equivalents): one arc at a time, the switching input `pin` ramped and the other inputs held
at the values the caller gives (`held`: the arc's sensitising values, as a Liberty `when`).

ngspice decks per (netlist, corner, arc), each copy of the cell with its own supply source: a
transient deck with one copy driven by a rising input ramp and one by a falling ramp (each with its
own load), and an operating-point deck per input state with one copy held at that state (its
leakage and output level). `wrdata` of every node and supply current, and all
figures measured here in numpy:
- crossings by linear interpolation of the waveforms;
- the input charge by an integrator in the circuit (a current-controlled current source copying
  the input current into a capacitor), so the simulator integrates it with the same formula as
  the device charges (no error at the ramp's breakpoints);
- supply energy by the trapezoid rule on the waveform until the output is within 1 % of VDD of
  its final rail (the Liberty's stated end), less each state's static supply current over that
  time, less 1/2 C_L VDD^2; the static current is the transient's own at t = 0 of the copy that
  starts in that state (the rise copy starts where the fall copy ends), so the gmin currents of
  the transient's options cancel (1e-15 A a copy at ss -40 C, against leakage of 1e-17 A: 5 % of a
  2 fJ cycle over a 0.14 s window).
The time step is a fixed fraction of the window; the window is given by the caller and the
run fails loudly when an output has not settled. `run_levels` runs the operating-point decks alone,
for a cell that does not reach its logic levels at a corner (its edges have nothing to time).
"""
from __future__ import annotations

import itertools
import os
import subprocess
import threading
from concurrent.futures import Future
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

STEPS = 40000                  # tmax = window / STEPS
INTEGRATOR_C = 1e-15           # F: the integrator node reads charge / 1 fF
INTEGRATOR_R = 1e18            # ohm: a DC path for the operating point; tau = 1000 s
ENERGY_END = 0.01              # the supply energy counts until the output is this close (x VDD) to its rail


@dataclass(frozen=True)
class Case:
    netlist: Path
    subckt: str
    pins: tuple[str, ...]      # port order, e.g. A VGND VNB VPB VPWR Y
    section: str               # kit model section
    temp: float
    vdd: float
    slew_ns: float             # input transition between lo and hi fractions of VDD
    load_pf: float
    window_s: float
    lo: float = 0.2            # slew thresholds (fractions of VDD), read from the Liberty under test
    hi: float = 0.8
    mid: float = 0.5           # delay threshold
    inputs: tuple[str, ...] = ("A",)           # input pins, in the order state names use
    pin: str = "A"                             # the input that switches
    held: tuple[tuple[str, bool], ...] = ()    # the other inputs' values during the arc
    lib: str = ""              # the model library file; "" = the kit's combined sky130.lib.spice


@dataclass(frozen=True)
class Edge:
    input_rises: bool
    output_rises: bool
    delay_ns: float
    transition_ns: float
    charge_c: float            # charge the input source delivered (C, positive)
    internal_j: float          # supply energy less leakage less 1/2 C_L VDD^2
    settled: bool


@dataclass(frozen=True)
class Result:
    case: Case
    rise_in: Edge              # the input rises
    fall_in: Edge
    leak_w: dict[str, float]   # state name ("!A", "A", "A&!B" ...) -> W
    level_v: dict[str, float] = field(default_factory=dict)   # state name -> output level at the operating point

    def output_rise(self) -> Edge:
        return self.rise_in if self.rise_in.output_rises else self.fall_in

    def output_fall(self) -> Edge:
        return self.fall_in if self.rise_in.output_rises else self.rise_in


def _pdk() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A"


def state_name(state: dict[str, bool], inputs: tuple[str, ...]) -> str:
    """{'A': True, 'B': False} -> 'A&!B' (inputs in the given order)."""
    return "&".join(x if state[x] else f"!{x}" for x in inputs)


def states(inputs: tuple[str, ...]) -> list[dict[str, bool]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]


def _inst(name: str, c: Case, inputs: dict[str, str], p: str, y: str) -> str:
    conn = {"VGND": "0", "VNB": "0", "VPB": p, "VPWR": p, **inputs}
    nets = [conn.get(x, y) for x in c.pins]
    return f"X{name} {' '.join(nets)} {c.subckt}"


def _check(c: Case) -> None:
    held = dict(c.held)
    if c.pin not in c.inputs or set(held) != set(c.inputs) - {c.pin}:
        raise ValueError(f"case: pin {c.pin} and held {sorted(held)} do not cover the inputs {c.inputs}")
    if any(x not in c.pins for x in c.inputs):
        raise ValueError(f"case: inputs {c.inputs} not all among the ports {c.pins}")


# The decks, each with the options its figures need (measured at ss -40 C, 0.5 V, where a cell
# leaks 1e-17 to 1e-16 A): the leakage operating point needs gmin and abstol of 1e-18 (gmin 1e-15 S
# x 0.5 V is 5e-16 A a junction) and converges only with one copy of the cell in the circuit (with
# the transient copies, or with 8 held copies of nor3_1, gmin and source stepping fail); the
# transient keeps reltol 1e-5 and vntol 1e-8 at gmin and abstol 1e-15.
# Inputs held at 1 have their own source, apart from the copy's supply: the charge a held input's
# gate couples in belongs to the driver of that input, not to the cell's VPWR (Liberty's internal
# power and leakage are VPWR's).
# Even so, some states of stacked cells at ss -40 C fail every method and ngspice takes a 10 us
# transient from zero as the operating point, far from settled (measured: outputs mid-rail, supply
# currents of +-nA, on the kit's nand3_1, nor3_1, a21oi_1 and our nand3_1): such a state's deck is
# run again with the next options of LEAK_RETRY (reltol 1e-3, then gmin 1e-16, which adds up to
# ~5e-16 A to a supply current) and fails the run when the last falls back too.
LEAK_OPTIONS = ".options gmin=1e-18 abstol=1e-18 reltol=1e-4 vntol=1e-7"
LEAK_RETRY = (LEAK_OPTIONS, LEAK_OPTIONS.replace("reltol=1e-4", "reltol=1e-3"),
              LEAK_OPTIONS.replace("gmin=1e-18", "gmin=1e-16"))
TRAN_OPTIONS = ".options gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-8"
FALLBACK = "source stepping failed"     # every method failed: ngspice's transient operating point follows


def _head(c: Case, options: str) -> list[str]:
    return [f"* independent bench: {c.subckt}, section {c.section}, {c.temp} C, {c.vdd} V",
            f'.lib "{c.lib or _pdk() / "libs.tech/combined/sky130.lib.spice"}" {c.section}',
            options, f".temp {c.temp}", f'.include "{c.netlist}"']


def leak_deck(c: Case, state: dict[str, bool], out: str, options: str = LEAK_OPTIONS) -> str:
    """One copy held at one input state: the current it draws from its supply at the operating
    point, and its output level."""
    _check(c)
    v = c.vdd
    L = _head(c, options)
    L += [f"Vp p 0 {v}", f"Vh h 0 {v}", _inst("s", c, {x: ("h" if b else "0") for x, b in state.items()}, "p", "y"),
          ".control", "op", f"wrdata {out} i(vp) v(y)", ".endc", ".end"]
    return "\n".join(L) + "\n"


def deck(c: Case, out: str) -> str:
    _check(c)
    held = dict(c.held)
    ramp = c.slew_ns * 1e-9 / (c.hi - c.lo)
    td = 0.02 * c.window_s
    v = c.vdd
    L = _head(c, TRAN_OPTIONS)
    for tag, v0, v1 in (("r", 0.0, v), ("f", v, 0.0)):
        L += [f"Vp{tag} p{tag} 0 {v}",
              f"Vs{tag} s{tag} 0 pwl(0 {v0} {td} {v0} {td + ramp} {v1})",
              f"Vi{tag} s{tag} a{tag} 0",                      # senses the input current
              f"F{tag} 0 q{tag} Vi{tag} 1",
              f"Cq{tag} q{tag} 0 {INTEGRATOR_C}",
              f"Rq{tag} q{tag} 0 {INTEGRATOR_R}",
              f"Vh{tag} h{tag} 0 {v}",
              _inst(tag, c, {c.pin: f"a{tag}", **{x: (f"h{tag}" if b else "0") for x, b in held.items()}},
                    f"p{tag}", f"y{tag}"),
              f"Cl{tag} y{tag} 0 {c.load_pf}p"]
    L += [".control",
          f"tran {c.window_s / STEPS} {c.window_s} 0 {c.window_s / STEPS}",
          f"wrdata {out} v(ar) v(yr) v(qr) i(vpr) v(af) v(yf) v(qf) i(vpf)",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def _cross(t: np.ndarray, y: np.ndarray, level: float) -> float:
    s = np.sign(y - level)
    idx = np.nonzero(s[:-1] * s[1:] <= 0)[0]
    idx = [i for i in idx if y[i] != y[i + 1]]
    if not idx:
        raise AssertionError(f"no crossing of {level} V")
    i = idx[0]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def _integral_to(t: np.ndarray, f: np.ndarray, t_end: float) -> float:
    """Trapezoid integral of f from t[0] to t_end (f linear between samples)."""
    k = int(np.searchsorted(t, t_end))
    f_end = float(np.interp(t_end, t, f))
    return float(np.trapezoid(f[:k], t[:k])) + 0.5 * (f[k - 1] + f_end) * (t_end - t[k - 1])


def _edge(c: Case, t, a, y, q, ip, leak_before: float, leak_after: float, input_rises: bool) -> Edge:
    v = c.vdd
    out_rises = y[-1] > y[0]
    t_in = _cross(t, a, c.mid * v)
    t_out = _cross(t, y, c.mid * v)
    t_lo, t_hi = _cross(t, y, c.lo * v), _cross(t, y, c.hi * v)
    charge = abs(q[-1] - q[0]) * INTEGRATOR_C
    # energy until the output is within ENERGY_END of its final rail (the Liberty's stated end: an
    # inner node left floating by the edge drifts for tens of us after the output has settled)
    t_end = _cross(t, y, (1 - ENERGY_END) * v if out_rises else ENERGY_END * v)
    e_supply = v * _integral_to(t, -ip, t_end)
    e_leak = leak_before * (t_in - t[0]) + leak_after * (t_end - t_in)
    internal = e_supply - e_leak - 0.5 * c.load_pf * 1e-12 * v * v
    final = v if out_rises else 0.0
    return Edge(input_rises, bool(out_rises), (t_out - t_in) * 1e9, abs(t_hi - t_lo) * 1e9, charge, internal,
                abs(y[-1] - final) < 0.002 * v)


@dataclass(frozen=True)
class Levels:
    """The operating-point decks alone: per input state the supply leakage and the output level."""
    case: Case
    leak_w: dict[str, float]
    level_v: dict[str, float]


def _ngspice(folder: Path, name: str, text: str, data: str) -> bool:
    """Run one deck; False when its operating point fell back to ngspice's transient (FALLBACK)."""
    (folder / data).unlink(missing_ok=True)
    (folder / f"{name}.spice").write_text(text)
    p = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not (folder / data).exists():
        raise RuntimeError(f"bench ngspice failed in {folder} ({name}.spice)")
    return FALLBACK not in p.stdout + p.stderr


def _converged(folder: Path, name: str, decks: list[str], data: str) -> None:
    """Run the first deck whose operating point converges; fail when none does."""
    if not any(_ngspice(folder, name, text, data) for text in decks):
        raise RuntimeError(f"bench ngspice: the operating point did not converge in {folder} ({name}.log)")


def _folder(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


# The operating points depend on the netlist, the corner and the supply, not on the arc: every case
# of one cell at one corner shares them (one set of decks, in the first case's folder).
_LEVELS: dict[tuple, Future] = {}
_LEVELS_LOCK = threading.Lock()


def run_levels(c: Case, folder: Path) -> Levels:
    """Leakage and output level per input state, no transient: for a cell whose output may not reach
    its rails at this corner (its edges need not cross the delay and slew thresholds)."""
    st = Path(c.netlist).stat()
    key = (str(c.netlist), st.st_mtime_ns, st.st_size, c.subckt, c.pins, c.section, c.temp, c.vdd, c.inputs, c.lib)
    with _LEVELS_LOCK:
        fut = _LEVELS.get(key)
        mine = fut is None
        if mine:
            fut = _LEVELS[key] = Future()
    if mine:
        try:
            lv = _levels(c, folder)
            fut.set_result((lv.leak_w, lv.level_v))
        except BaseException as e:
            fut.set_exception(e)
            with _LEVELS_LOCK:
                _LEVELS.pop(key, None)
            raise
    leak, level = fut.result()
    _folder(folder)
    return Levels(c, dict(leak), dict(level))


def _levels(c: Case, folder: Path) -> Levels:
    _folder(folder)
    sts = states(c.inputs)
    for k, st in enumerate(sts):
        _converged(folder, f"leak{k}", [leak_deck(c, st, f"leak{k}.dat", o) for o in LEAK_RETRY], f"leak{k}.dat")
    lk = [np.loadtxt(folder / f"leak{k}.dat").ravel() for k in range(len(sts))]   # (index, i(vp), index, v(y))
    return Levels(c, {state_name(st, c.inputs): -float(lk[k][1]) * c.vdd for k, st in enumerate(sts)},
                  {state_name(st, c.inputs): float(lk[k][3]) for k, st in enumerate(sts)})


def run(c: Case, folder: Path) -> Result:
    lv = run_levels(c, folder)
    _converged(folder, "bench", [deck(c, "bench.dat")], "bench.dat")
    d = np.loadtxt(folder / "bench.dat")
    t = d[:, 0]
    col = lambda k: d[:, 2 * k + 1]         # wrdata writes (time, value) pairs
    ar, yr, qr, ipr, af, yf, qf, ipf = (col(k) for k in range(8))
    lo, hi = -ipr[0] * c.vdd, -ipf[0] * c.vdd     # static power: pin low (rise copy), pin high (fall copy)
    rise = _edge(c, t, ar, yr, qr, ipr, lo, hi, True)
    fall = _edge(c, t, af, yf, qf, ipf, hi, lo, False)
    if not (rise.settled and fall.settled):
        raise AssertionError(f"bench window {c.window_s} s too short for {c.subckt} at {c.section} {c.temp} C: "
                             f"outputs end at {yr[-1]:.4f} / {yf[-1]:.4f} V; see {folder}")
    return Result(c, rise, fall, lv.leak_w, lv.level_v)
