"""Function (issue #2, step f): ngspice on the extracted netlist with parasitics, at a typical and a
slow corner (the Liberty corners) and the supply, applies every input vector and compares each
output with what the cell's Verilog model gives in Icarus Verilog; each output must also settle
within SWING_FRACTION of the rail it should reach.
"""
from __future__ import annotations

import re
import shutil
import string
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError, ToolError
from .paths import run_dir, workers, write_atomic
from .result import StepResult
from .simulate import OPTIONS, model_lib, run_checked, subckts, template
from .spec import load_spec
from .tech import Corner, load_tech
from .topology import Cell, load_cell

STEP = "function"
# The swing an output must reach: within 10 % of VDD of the rail its logic value names (at 0.50 V,
# above 0.45 V for a 1 and below 0.05 V for a 0). A level between is a fail, not a rounding.
SWING_FRACTION = 0.10
PERIOD_NS = 100000.0     # first try per vector: inv_1 at ss_n40C 0.50 V (2 fF) moved >1 % in the 2nd half of 20 us
SETTLE_FRACTION = 0.01   # settled: the level moved less than 1 % of VDD over the second half of the vector
PERIOD_GROWTH = 5        # an unsettled run is repeated with a 5x longer period ...
MAX_TRIES = 3            # ... at most this many runs per corner (limits by count)
EDGE_NS = 1.0            # input edges (ideal sources; the delay step uses a driver copy instead)
LOAD_FF = 2.0            # output load (fF), about one inv_1 input
TEMPLATES = Path(__file__).resolve().parent / "templates"


@dataclass(frozen=True)
class Vector:
    inputs: dict[str, int]
    expected: dict[str, int]


@dataclass(frozen=True)
class FunctionRun:
    """One corner's transient: the output level at the end of every applied vector."""
    corner: str
    vdd: float
    vectors: tuple[Vector, ...]                 # in the order applied (the first again at the end)
    levels: tuple[dict[str, float], ...]        # output -> V at the end of each vector
    period_ns: float = PERIOD_NS
    settled: bool = True                        # no output moved > SETTLE_FRACTION in a vector's 2nd half


def _cell(cell: Cell | str) -> Cell:
    return cell if isinstance(cell, Cell) else load_cell(cell)


def verilog_text(cell: Cell) -> str:
    """The cell's Verilog model (asyield.verilog, the view the library ships)."""
    from .verilog import verilog_module
    return verilog_module(cell)


def expected_vectors(cell: Cell | str, out_dir: Path) -> tuple[Vector, ...]:
    """Every input vector (first input most significant) and the outputs Icarus Verilog computes from
    the cell's Verilog model."""
    c = _cell(cell)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ToolError(f"{tool} (Icarus Verilog) is not on PATH")
    module = load_spec().cell_name(c.name)
    n = len(c.inputs)
    conns = [f".{p}(v[{n - 1 - k}])" for k, p in enumerate(c.inputs)] + [f".{o}(y_{o})" for o in c.outputs]
    tb = string.Template((TEMPLATES / "iverilog/truth_tb.v").read_text()).substitute(
        module=module, nin_m1=n - 1, nvec=2 ** n, connections=", ".join(conns),
        wires="\n".join(f"    wire y_{o};" for o in c.outputs),
        fmt="".join(" %b" for _ in c.outputs), outs="".join(f", y_{o}" for o in c.outputs))
    out_dir.mkdir(parents=True, exist_ok=True)
    write_atomic(out_dir / "cell.v", verilog_text(c))
    write_atomic(out_dir / "tb.v", tb)
    p = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "cell.v", "tb.v"], cwd=out_dir,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise ToolError(f"iverilog failed in {out_dir}: {p.stderr.strip()[:400]}")
    p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=out_dir, capture_output=True, text=True)
    (out_dir / "vvp.log").write_text(p.stdout + p.stderr)
    rows = re.findall(r"^ASYIELD-VECTOR (\d+) (.*)$", p.stdout, re.M)
    if p.returncode != 0 or len(rows) != 2 ** n:
        raise ToolError(f"vvp gave {len(rows)} of {2 ** n} vectors; see {out_dir / 'vvp.log'}")
    vecs = []
    for idx, vals in rows:
        i, bits = int(idx), vals.split()
        if any(b not in ("0", "1") for b in bits):
            raise ToolError(f"the Verilog model of {module} gives {bits} for vector {i} (x or z)")
        vecs.append(Vector({p: (i >> (n - 1 - k)) & 1 for k, p in enumerate(c.inputs)},
                           {o: int(b) for o, b in zip(c.outputs, bits)}))
    return tuple(vecs)


def port_order_problem(netlist: Path, cell: Cell) -> str | None:
    """None if the netlist's .subckt lists the cell's pins in the kit's order, else what differs."""
    name = load_spec().cell_name(cell.name)
    subs = subckts(netlist)
    if name.lower() not in subs:
        raise InputError(netlist, name, "no such .subckt in the netlist")
    ports = subs[name.lower()].ports
    if tuple(ports) != tuple(cell.pins):
        return f".subckt {name} ports are {' '.join(ports)}, expected the kit's order {' '.join(cell.pins)}"
    return None


def simulate_vectors(netlist: Path, cell: Cell | str, corner: Corner, vdd: float, vectors: tuple[Vector, ...],
                     out_dir: Path, period_ns: float = PERIOD_NS) -> FunctionRun:
    """One transient: the vectors in order, then the first again; outputs sampled at each vector's end."""
    c = _cell(cell)
    subckt = load_spec().cell_name(c.name)
    seq = tuple(vectors) + (vectors[0],)
    per, edge = period_ns * 1e-9, EDGE_NS * 1e-9
    sources = []
    for p in c.inputs:
        pts = []
        for k, v in enumerate(seq):
            t0 = k * per
            pts.append(f"{t0 + (edge if k else 0):.12g} {vdd * v.inputs[p]:g}")
            pts.append(f"{t0 + per:.12g} {vdd * v.inputs[p]:g}")
        sources.append(f"V{p} in_{p} 0 PWL({' '.join(pts)})")
    nets = {**{p: f"in_{p}" for p in c.inputs}, **{o: f"out_{o}" for o in c.outputs},
            "VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}
    ports = subckts(netlist)[subckt.lower()].ports
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise InputError(netlist, f".subckt {subckt}", f"port(s) {unknown} are not pins of {c.name}")
    meas = []
    for k in range(len(seq)):
        for o in c.outputs:
            meas.append(f"meas tran v_{o}_{k} find v(out_{o}) at={(k + 1) * per - 0.01 * per:.12g}")
            meas.append(f"meas tran h_{o}_{k} find v(out_{o}) at={(k + 0.5) * per:.12g}")
    deck = template("function.spice").substitute(
        cell=subckt, corner=corner.name, section=corner.section, temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        period_ns=f"{period_ns:g}", edge_ns=f"{EDGE_NS:g}", load_ff=f"{LOAD_FF:g}", lib=model_lib(corner.section),
        netlist=Path(netlist).resolve(), options=OPTIONS, sources="\n".join(sources),
        ports=" ".join(nets[p] for p in ports), subckt=subckt,
        loads="\n".join(f"CL_{o} out_{o} 0 {LOAD_FF:g}f" for o in c.outputs),
        tstep=f"{per / 200:.4g}", tstop=f"{len(seq) * per:.12g}", tmax=f"{per / 50:.4g}", meas="\n".join(meas))
    out = run_checked(deck, out_dir, "function")
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*([vh]_\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    levels, settled = [], True
    for k in range(len(seq)):
        try:
            levels.append({o: vals[f"v_{o}_{k}".lower()] for o in c.outputs})
            settled &= all(abs(vals[f"v_{o}_{k}".lower()] - vals[f"h_{o}_{k}".lower()]) < SETTLE_FRACTION * vdd
                           for o in c.outputs)
        except KeyError as e:
            raise ToolError(f"ngspice gave no {e} in {out_dir / 'function.out'}") from None
    return FunctionRun(corner.name, vdd, seq, tuple(levels), period_ns, settled)


def settled_run(netlist: Path, cell: Cell | str, corner: Corner, vdd: float, vectors: tuple[Vector, ...],
                out_dir: Path) -> FunctionRun:
    """simulate_vectors, repeated with a longer period while an output is still moving (at most
    MAX_TRIES runs; the last run is returned, settled or not)."""
    per = PERIOD_NS
    for _ in range(MAX_TRIES):
        r = simulate_vectors(netlist, cell, corner, vdd, vectors, out_dir, per)
        if r.settled:
            break
        per *= PERIOD_GROWTH
    return r


def deviation(level: float, expected: int, vdd: float) -> float:
    """How far (fraction of VDD) a level is from the rail its expected value names."""
    return (vdd - level) / vdd if expected else level / vdd


def judge(runs: list[FunctionRun], swing: float = SWING_FRACTION, order_problem: str | None = None) -> StepResult:
    """Pass iff every output at every vector and corner lies within `swing` x VDD of the expected rail."""
    bad, worst = [], (0.0, "")
    for r in runs:
        for v, lv in zip(r.vectors, r.levels):
            for o, x in lv.items():
                dev = deviation(x, v.expected[o], r.vdd)
                where = (f"{r.corner} {''.join(f'{p}={b}' for p, b in v.inputs.items())}: {o}={x:.4f} V "
                         f"(Verilog {v.expected[o]})")
                if dev > worst[0]:
                    worst = (dev, where)
                if dev > swing:
                    bad.append(where)
    n = sum(len(r.vectors) for r in runs)
    data = {"worst_deviation": worst[0], "worst": worst[1], "swing": swing, "corners": [r.corner for r in runs],
            "period_ns": {r.corner: r.period_ns for r in runs},
            "unsettled": [r.corner for r in runs if not r.settled]}
    if order_problem:
        return StepResult(STEP, False, order_problem, data)
    if bad:
        still = f" (still moving after {MAX_TRIES} runs at {', '.join(data['unsettled'])})" if data["unsettled"] else ""
        return StepResult(STEP, False, f"{len(bad)} of {n} vector outputs miss the Verilog value within "
                          f"{swing * 100:g} % of the rail, e.g. {bad[0]}{still}", data)
    return StepResult(STEP, True, f"all {n} vectors at {', '.join(r.corner for r in runs)} match the Verilog model; "
                      f"worst output {worst[0] * 100:.3g} % of VDD from its rail ({worst[1]}), limit {swing * 100:g} %",
                      data)


def function_runs(netlist: Path, cell: Cell | str, vdd: float | None = None,
                  corners: tuple[Corner, ...] | None = None, tag: str = "gate") -> tuple[list[FunctionRun], str | None]:
    """Icarus expectations, then one transient per corner (the Liberty corners by default) in parallel."""
    c = _cell(cell)
    vdd = load_spec().vdd if vdd is None else vdd
    corners = corners or tuple(k for k in load_tech().corners if k.liberty)
    vecs = expected_vectors(c, run_dir(c.name, "function", f"{tag}/iverilog"))
    problem = port_order_problem(Path(netlist), c)

    def one(k: Corner) -> FunctionRun:
        return settled_run(netlist, c, k, vdd, vecs, run_dir(c.name, "function", f"{tag}/{k.name}"))

    with ThreadPoolExecutor(workers(len(corners))) as ex:
        return list(ex.map(one, corners)), problem


def function_gate(cell_name: str, netlist: Path | None = None, swing: float = SWING_FRACTION) -> StepResult:
    """Step f on the extracted netlist with parasitics at the Liberty corners and the supply."""
    if netlist is None:
        from .extract import extracted
        netlist = extracted(cell_name, parasitics=True)
    runs, problem = function_runs(netlist, cell_name)
    return judge(runs, swing, problem)


def function_step(cell: str) -> list[StepResult]:
    """For the command line: step f on the extracted netlist."""
    return [function_gate(cell)]


def main(argv: list[str] | None = None) -> int:
    import sys
    cells = (argv if argv is not None else sys.argv[1:]) or ["inv_1"]
    rc = 0
    for c in cells:
        r = function_gate(c)
        print(f"{c}: {r}")
        rc |= not r.passed
    return rc


if __name__ == "__main__":
    raise SystemExit(main())
