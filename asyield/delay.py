"""FO4 delay (the delay limit of the sizing loop, issue #2 step h): the cell as an inverter driving
four copies of itself, on the extracted netlist with parasitics, measured 50 %-50 % with .meas; the
input edge comes from two FO4 stages of copies ahead of it, so its slew is an FO4 slew.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError, ToolError
from .paths import run_dir as make_run_dir
from .result import StepResult
from .simulate import OPTIONS, model_lib, ngspice_errors, run_ngspice, subckts, template
from .spec import Spec, load_spec
from .tech import Corner, load_tech, volts
from .topology import Cell, load_cell

STEP = "fo4 delay"
EDGE_NS = 1.0             # the ideal source edge into the driver copy
COARSE_NS = 1.0e6         # coarse window per edge (1 ms: ss_n40C at 0.40 V takes ~0.15 ms) ...
COARSE_GROWTH = 10        # ... 10x longer if an edge did not cross VDD/2 in it ...
COARSE_TRIES = 3          # ... at most this many runs (limits by count)
COARSE_STEPS = 2000       # coarse max step = window / this (only the delay scale is taken from it)
K_WINDOW = 20             # fine window per edge = K_WINDOW x (tpLH + tpHL) of the coarse run
K_STEP = 200              # fine max step = (tpLH + tpHL) / K_STEP, about 1 % of a delay
                          # (measured at tt_025C: within 0.02 % of a 0.1 ns max step)
SETTLED = 0.10            # the DUT output must be within 10 % of VDD of its rail before the next edge
# Where the operating point does not converge (gmin and source stepping fail: seen at ss_n40C 0.475 V
# for aoi21_1 with its pfets in four fingers, 252/210/102/204 steps, at gmin up to 1e-13), ngspice
# starts the transient from a mid-rail state and the first output edge never crosses. The run is
# then repeated once with a 1e15 ohm shunt from every node to ground (0.5 fA at the supply): the same
# deck converges, and on aoi21_1 at 168/126/51/102, whose point converges either way, the shunt moved
# tpLH and tpHL by 0.13 % (the fine step is about 1 % of a delay; gmin 1e-12 instead moved tpLH 1.6 %).
SHUNT = ".options rshunt=1e15"


@dataclass(frozen=True)
class Fo4:
    tplh_ns: float            # input falling -> output rising, 50 %-50 %
    tphl_ns: float            # input rising -> output falling
    corner: str = ""
    vdd: float = float("nan")
    slew_in_ns: tuple[float, float] = (float("nan"), float("nan"))    # DUT input 10-90 % (rise, fall)
    slew_out_ns: tuple[float, float] = (float("nan"), float("nan"))   # DUT output 10-90 % (rise, fall)
    window_ns: float = float("nan")       # the fine window per edge
    netlist: str = ""
    shunted: bool = False                 # run with SHUNT (the operating point failed without it)

    @property
    def worst_ns(self) -> float:
        return max(self.tplh_ns, self.tphl_ns)


def _cell(cell: Cell | str) -> Cell:
    return cell if isinstance(cell, Cell) else load_cell(cell)


def _ports(netlist: Path, subckt: str, cell: Cell, a: str, y: str) -> str:
    """Nets of one copy by port name: its input(s) on `a`, its output on `y`, supplies and wells."""
    if len(cell.outputs) != 1:
        raise InputError(cell.path, "outputs", "an FO4 stage needs exactly one output")
    nets = {**{p: a for p in cell.inputs}, cell.outputs[0]: y,
            "VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}
    ports = subckts(netlist)[subckt.lower()].ports
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise InputError(netlist, f".subckt {subckt}", f"port(s) {unknown} are not pins of {cell.name}")
    return " ".join(nets[p] for p in ports)


def _run(netlist: Path, c: Cell, corner: Corner, vdd: float, run_dir: Path, coarse_ns: float,
         wire_f: float = 0.0, shunt: bool = False) -> dict[str, float] | None:
    """One session; None when the coarse window was too short for an edge to cross VDD/2.
    `shunt`: with SHUNT (where the operating point failed without it)."""
    subckt = load_spec().cell_name(c.name)
    if subckt.lower() not in subckts(netlist):
        raise InputError(netlist, subckt, "no such .subckt in the netlist")
    win, edge = coarse_ns * 1e-9, EDGE_NS * 1e-9
    t1, t2 = edge, edge + win
    p = {f"p_{k}": _ports(netlist, subckt, c, a, y) for k, a, y in
         [("sh", "in", "b"), ("t1", "b", "t1"), ("t2", "b", "t2"), ("t3", "b", "t3"),
          ("drv", "b", "a"), ("s1", "a", "s1"), ("s2", "a", "s2"), ("s3", "a", "s3"), ("dut", "a", "y"),
          ("l1", "y", "l1"), ("l2", "y", "l2"), ("l3", "y", "l3"), ("l4", "y", "l4")]}
    deck = template("fo4.spice").substitute(
        cell=subckt, corner=corner.name, section=corner.section, temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        edge_ns=f"{EDGE_NS:g}", coarse_ns=f"{coarse_ns:g}", k_window=K_WINDOW, k_step=K_STEP,
        lib=model_lib(corner.section), netlist=Path(netlist).resolve(),
        options=OPTIONS + ("\n" + SHUNT if shunt else ""),
        t1=f"{t1:.12g}", t1e=f"{t1 + edge:.12g}", t2=f"{t2:.12g}", t2e=f"{t2 + edge:.12g}", subckt=subckt,
        tstep=f"{win / COARSE_STEPS:.4g}", tstop=f"{t2 + win:.12g}", tmax=f"{win / COARSE_STEPS:.4g}",
        half=f"{vdd / 2:g}", v10=f"{0.1 * vdd:g}", v90=f"{0.9 * vdd:g}", wires=_wires(wire_f), **p)
    try:
        out = run_ngspice(deck, run_dir, "fo4")
    except ToolError:
        # ngspice exits 1 when a .control command failed (e.g. the coarse edge never crossed):
        # decide from the log below
        out = (run_dir / "fo4.out").read_text()
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    if "coarse_lh" not in vals or "coarse_hl" not in vals:
        return None
    bad = ngspice_errors(run_dir, "fo4")
    if bad:
        raise ToolError(f"ngspice reported {bad[0]!r}; see {run_dir / 'fo4.out'}")
    need = ("tplh", "tphl", "y_w1", "y_w2", "fine_t2")
    if any(k not in vals for k in need):
        missing = [k for k in need if k not in vals]
        raise ToolError(f"ngspice measured no {missing} (an output never crossed VDD/2?); "
                        f"see {run_dir / 'fo4.out'}")
    return vals


def op_failed(out: Path) -> bool:
    """The session's operating point did not converge (ngspice fell back to its transient op)."""
    return "source stepping failed" in out.read_text(errors="replace")


def _wires(wire_f: float) -> str:
    """A lumped wire capacitor on each driven net (b, a, y), or none: pins joined ideally."""
    if wire_f < 0 or not wire_f < 1e-9:
        raise InputError("fo4_delay", f"wire_f {wire_f!r}", "must be a capacitance in F, at least 0 and below 1 nF")
    if wire_f == 0:
        return "* no wires: pins joined ideally"
    return "\n".join(f"CW{n} {n} 0 {wire_f:.6e}" for n in ("b", "a", "y"))


def fo4_delay(netlist: Path, cell: Cell | str, corner: Corner | str, vdd: float, run_dir: Path | None = None,
              wire_f: float = 0.0) -> Fo4:
    """tpLH and tpHL (ns) of the cell driving four copies of itself at one corner and supply (one
    ngspice session: a coarse transient for the delay scale, then a fine one). `wire_f`: a wire
    capacitor (F) on each driven net (asyield.chain's wire between stages); 0 joins pins ideally."""
    c = _cell(cell)
    k = corner if isinstance(corner, Corner) else load_tech().corner(corner)
    run_dir = run_dir or make_run_dir(c.name, "delay", k.full(vdd))
    coarse, shunt, tries = COARSE_NS, False, 0
    while tries < COARSE_TRIES:
        v = _run(Path(netlist), c, k, vdd, run_dir, coarse, wire_f, shunt)
        if not shunt and op_failed(run_dir / "fo4.out"):
            shunt = True            # the same window again, with the shunt (once)
            continue
        tries += 1
        if v is not None:
            break
        coarse *= COARSE_GROWTH
    else:
        raise ToolError(f"FO4 of {c.name} at {k.name} {vdd:g} V: no output edge crossed VDD/2 within "
                        f"{coarse / COARSE_GROWTH:g} ns; see {run_dir / 'fo4.out'}")
    # VIN rises first: y is low at the end of the first window, high at the end of the second
    if not (v["y_w1"] <= SETTLED * vdd and v["y_w2"] >= (1 - SETTLED) * vdd):
        raise ToolError(f"FO4 output of {c.name} at {k.name} did not settle within {SETTLED * 100:g} % of the "
                        f"rails between edges (low {v['y_w1']:.3f} V, high {v['y_w2']:.3f} V); "
                        f"see {run_dir / 'fo4.out'}")
    ns = 1e9
    return Fo4(v["tplh"] * ns, v["tphl"] * ns, k.name, vdd,
               (v.get("slew_a_rise", float("nan")) * ns, v.get("slew_a_fall", float("nan")) * ns),
               (v.get("slew_y_rise", float("nan")) * ns, v.get("slew_y_fall", float("nan")) * ns),
               v["fine_t2"] * ns, str(netlist), shunt)


def delay_gate(fo4: Fo4, spec: Spec | None = None) -> StepResult:
    """Pass iff the worse of tpLH and tpHL <= spec.fo4_max_ns, measured at spec.delay_corner."""
    spec = spec or load_spec()
    data = {"tplh_ns": fo4.tplh_ns, "tphl_ns": fo4.tphl_ns, "limit_ns": spec.fo4_max_ns, "corner": fo4.corner}
    if fo4.corner and fo4.corner != spec.delay_corner:
        return StepResult(STEP, False, f"measured at {fo4.corner}; the limit applies at {spec.delay_corner}", data)
    ok = fo4.worst_ns <= spec.fo4_max_ns
    return StepResult(STEP, ok, f"FO4 at {fo4.corner or spec.delay_corner} {volts(fo4.vdd)} V: tpLH {fo4.tplh_ns:.2f} ns, "
                      f"tpHL {fo4.tphl_ns:.2f} ns; worst {fo4.worst_ns:.2f} ns "
                      f"{'<=' if ok else '>'} limit {spec.fo4_max_ns:g} ns", data)


def delay_step(cell_name: str, netlist: Path | None = None) -> list[StepResult]:
    """For the command line: the FO4 gate at the spec's delay corner, and the typical FO4 for reference."""
    spec, tech = load_spec(), load_tech()
    if netlist is None:
        from .extract import extracted
        netlist = extracted(cell_name, parasitics=True)
    import dataclasses
    cell_spec = dataclasses.replace(spec, fo4_max_ns=spec.fo4_limit_ns(load_cell(cell_name)))
    out = [delay_gate(fo4_delay(netlist, cell_name, spec.delay_corner, spec.vdd), cell_spec)]
    for k in tech.corners:
        if k.liberty and k.name != spec.delay_corner:
            f = fo4_delay(netlist, cell_name, k, spec.vdd)
            out.append(StepResult(f"{STEP} ({k.name}, no limit)", True,
                                  f"tpLH {f.tplh_ns:.2f} ns, tpHL {f.tphl_ns:.2f} ns at {volts(spec.vdd)} V"))
    return out


if __name__ == "__main__":
    import sys
    rc = 0
    for c in sys.argv[1:] or ["inv_1"]:
        for r in delay_step(c):
            print(f"{c}: {r}")
            rc |= not r.passed
    raise SystemExit(rc)
