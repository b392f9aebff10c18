"""NLDM characterisation with ngspice on the extracted netlist (with parasitics).

Per Liberty corner (tech corners with liberty = true) at the spec's supply:
- one DC operating point per (input state, figure), one copy of the cell a deck, re-run down
  DC_OPTIONS where ngspice fell back to its transient op: leakage power per input state (current
  drawn from VPWR x VDD, with the output level checked against the function) and the drive current
  of a copy whose output is held at VDD/2 (it sizes the transient windows);
- one transient session per (arc, input edge): every (input slew x output load) point of the
  spec's index ranges, the models loaded once, the load and the input ramp changed with `alter`.
The sessions run in a thread pool sized from nproc (paths.workers; ASYIELD_JOBS caps it), one
thread per ngspice run. The split into sessions does not depend on the pool size, so the figures
do not either.

Definitions (written into the Liberty file's header and attributes):
- delay: input crossing 50 % of VDD to output crossing 50 % of VDD;
- transition: output between 20 % and 80 % of VDD (slew_lower/upper_threshold_pct 20/80); the
  input is a linear ramp whose 20-80 % time is the table's input transition (full ramp =
  slew / 0.6);
- pin capacitance: the charge the input source delivers over the whole edge (until the output
  has settled) / VDD, at the middle point of the table; rise_ and fall_capacitance per edge;
- internal power (energy per transition, Liberty unit = cap unit x voltage unit^2 = pJ): energy
  drawn from VPWR from the ramp's start until the output is within 1 % of VDD of its final rail,
  less the static energy over that time (each state's supply current at the transient's own
  operating point, so the simulator's gmin currents cancel, switched at the input's 50 %
  crossing), less the load's 1/2 C_L VDD^2 (the convention of the
  kit's sky130_fd_sc_hd Liberty: rise_power and fall_power each carry -1/2 C_L VDD^2, so a
  rise and a fall sum to the cell's own energy plus C_L VDD^2);
- timing_sense from the cell's function (asyield.verilog.timing_sense), never per cell.
Both edges of an arc at a table point get the longer of their two windows: an edge that turns a
series network off leaves that network's inner nodes to charge through its leakage on the time
scale of the network's own edge (measured, the kit's a21oi_1 at ss -40 C, A1 rising: the output
falls in 21 us, the supply draws 0.027 fJ in the edge's own 0.15 ms window and 0.145 fJ in the 72 ms
of the opposite edge's, 0.036 fJ of it static, of a 1.9 fJ cycle). A window is accepted only if
every measure exists and the output ended within 0.2 % of VDD of its rail; otherwise the point is
re-run with a window 4x longer (at most MAX_RETRIES times).
Every input state's DC output must be within 5 % of VDD of the level the function gives: a cell that
is not is refused, except a kit cell shown beside ours, whose failing states are recorded as faults.
"""
from __future__ import annotations

import json
import re
import string
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from .errors import AsyError, InputError, ToolError
from .paths import workers, REPO, run_dir, write_atomic
from .simulate import OPTIONS, model_lib, run_ngspice
from .spec import Spec, load_spec
from .tech import Corner, load_tech, volts
from .topology import Cell
from .verilog import parse_function, sensitizing, timing_sense

TEMPLATES = Path(__file__).resolve().parent / "templates" / "char"
STEP = "char"
DELAY_PCT = 50.0
SLEW_LO_PCT, SLEW_HI_PCT = 20.0, 80.0
SETTLE_FRACTION = 0.002          # output must end within 0.2 % of VDD of its rail
MAX_RETRIES = 3                  # window x4 each time
WINDOW_TAUS = 4.0                # window after the ramp, in units of C_tot VDD / I_drive
SELF_CAP_F = 1e-15               # a pad on the load for the window estimate only
POINTS_PER_WINDOW = 1000         # tmax = min(window / this, (ramp + tau) / STEPS_PER_EDGE)
STEPS_PER_EDGE = 200
SETTLE_AT = 0.999                # the settling check reads the output at this fraction of the window
# Internal energy is VPWR's from the start of the input ramp until the output is within this
# fraction of VDD of its final rail: after that, an inner node of a stack left floating by the edge
# (aoi21_1's pull-up node with B1 rising) drifts to its DC level through leakage for tens of us, and
# a fixed window would make the figure depend on the window (measured: -0.455, -0.426, -0.405,
# -0.391 fJ for windows of 0.33, 1, 3 and 10 us at tt).
ENERGY_END_FRACTION = 0.01
LEVEL_FRACTION = 0.05            # a DC output further than this x VDD from its function's level: a fault


# The DC decks' first options: the shared ones with gmin and abstol at 1e-18 (a sub-threshold cell
# at ss -40 C leaks about 1e-17 to 1e-16 A, below gmin 1e-15 S x 0.5 V a junction); where that
# operating point does not converge, DC_OPTIONS below goes on to reltol 1e-3 and then gmin 1e-16,
# whose own current (up to about 5e-16 A a state) bounds what a figure resolves (LEAKAGE_RESOLVED_PW).
CHAR_OPTIONS = re.sub(r"abstol=\S+", "abstol=1e-18", re.sub(r"gmin=\S+", "gmin=1e-18", OPTIONS))
LEAKAGE_RESOLVED_PW = 1e-3       # below this (2e-15 A at 0.5 V) a leakage figure is at gmin's level


class DeckTemplate(string.Template):
    delimiter = "%"              # ngspice decks use $ and @ themselves


def template(name: str) -> DeckTemplate:
    return DeckTemplate((TEMPLATES / name).read_text())




# ----------------------------------------------------------------------------------------------
# What is simulated
# ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Dut:
    """A netlist to characterise: file, subckt, and the cell (pins in port order, function)."""
    cell: Cell
    netlist: Path
    subckt: str
    source: str                    # how the netlist was made, for the Liberty header

    def ports(self, supply: str = "vpwr", out: str | None = None) -> str:
        conn = {"VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply}
        names = []
        for p in self.cell.pins:
            if p in conn:
                names.append(conn[p])
            elif p in self.cell.outputs and out is not None:
                names.append(out)
            else:
                names.append(p.lower())
        return " ".join(names)


def dut(cell_name: str) -> Dut:
    """Our cell at its committed size: Magic extraction with parasitics."""
    from .extract import extracted
    from .size import sized_cell
    return Dut(sized_cell(cell_name), Path(extracted(cell_name, parasitics=True)), load_spec().cell_name(cell_name),
               "Magic extraction with parasitics (asyield.extract)")


@dataclass(frozen=True)
class Conditions:
    corner: Corner
    vdd: float
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    max_transition_ns: float
    max_capacitance_pf: float

    @property
    def name(self) -> str:
        return self.corner.full(self.vdd)


def liberty_corners(spec: Spec | None = None) -> list[Conditions]:
    """The tech corners marked liberty = true, with the spec's index ranges and limits."""
    s = spec or load_spec()
    ch = s.char
    out = []
    for c in load_tech().corners:
        if not c.liberty:
            continue
        for key in ("slews_ns", "max_transition_ns"):
            if c.name not in ch[key]:
                raise InputError(s.path, f"char.{key}", f"has no entry for Liberty corner {c.name}")
        slews = tuple(float(x) for x in ch["slews_ns"][c.name])
        loads = tuple(float(x) for x in ch["loads_pf"])
        for k, idx in (("slews_ns", slews), ("loads_pf", loads)):
            if len(idx) < 2 or any(b <= a for a, b in zip(idx, idx[1:])) or idx[0] <= 0:
                raise InputError(s.path, f"char.{k}", f"must be at least two positive, increasing values: {idx}")
        out.append(Conditions(c, s.vdd, slews, loads, float(ch["max_transition_ns"][c.name]),
                              float(ch["max_capacitance_pf"])))
    if not out:
        raise InputError("tech/sky130A/corners.toml", "corner", "no corner has liberty = true")
    return out


# ----------------------------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------------------------

@dataclass
class ArcChar:
    pin: str
    output: str
    sense: str
    when: dict[str, bool]               # the other inputs' values that sensitise the arc
    cell_rise: list[list[float]]        # ns, [slew][load]
    cell_fall: list[list[float]]
    rise_transition: list[list[float]]
    fall_transition: list[list[float]]
    rise_power: list[list[float]]       # pJ per output rise
    fall_power: list[list[float]]
    cap_in_rise: list[list[float]]      # pF: the pin's input charge / VDD at each point
    cap_in_fall: list[list[float]]


@dataclass(frozen=True)
class Fault:
    """An input state whose DC output is more than LEVEL_FRACTION x VDD from the level the function gives."""
    state: str                          # when text, e.g. A&!B
    level_v: float                      # the DC output
    want_v: float                       # the function's level (0 or VDD)


@dataclass
class CornerChar:
    cell: str                           # e.g. inv_1
    subckt: str
    corner: str                         # tt_025C
    name: str                           # tt_025C_0v50
    section: str
    temp: float
    vdd: float
    slews_ns: list[float]
    loads_pf: list[float]
    max_transition_ns: float
    max_capacitance_pf: float
    source: str
    netlist: str
    arcs: list[ArcChar]
    leakage_pw: dict[str, float]        # when -> pW
    drive_na: dict[str, float]          # when -> drive current at VDD/2 (nA)
    pin_cap_pf: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> (rise, fall)
    cap_point: tuple[float, float] = (0.0, 0.0)    # (slew ns, load pF) of the pin capacitance
    retries: int = 0
    area_um2: float = 0.0
    # the cell does not function here (characterise(..., faults_ok=True) only): no arcs, leakage kept
    faults: list[Fault] = field(default_factory=list)

    @property
    def cell_leakage_pw(self) -> float:
        """The cell's default leakage: the mean over the input states (all equally likely)."""
        return float(np.mean(list(self.leakage_pw.values())))

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @staticmethod
    def from_json(text: str) -> "CornerChar":
        d = json.loads(text)
        d["arcs"] = [ArcChar(**a) for a in d["arcs"]]
        d["pin_cap_pf"] = {k: tuple(v) for k, v in d["pin_cap_pf"].items()}
        d["cap_point"] = tuple(d["cap_point"])
        d["faults"] = [Fault(**f) for f in d.get("faults", [])]
        return CornerChar(**d)


def when_text(state: dict[str, bool], order: tuple[str, ...] | None = None) -> str:
    """{'A': True, 'B': False} -> 'A&!B' (Liberty `when` syntax); '' for no condition. With
    `order` (the cell's inputs), the pins in that order, so a state names one key whatever order
    its dict was built in."""
    items = [(p, state[p]) for p in order if p in state] if order is not None else list(state.items())
    return "&".join(p if v else f"!{p}" for p, v in items)


# ----------------------------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------------------------

def _fmt(x: float) -> str:
    return f"{x:.9g}"


def _header(d: Dut, cond: Conditions, options: str = CHAR_OPTIONS) -> dict[str, str]:
    return {"model_lib": model_lib(cond.corner.section), "options": options, "temp": _fmt(cond.corner.temp),
            "netlist": str(d.netlist), "subckt": d.subckt, "corner": cond.name, "vdd": _fmt(cond.vdd)}


def _input_sources(d: Dut, values: dict[str, bool], vdd: float) -> str:
    lines = []
    for p in d.cell.inputs:
        v = vdd if values.get(p, False) else 0.0
        lines.append(f"Vin_{p.lower()} {p.lower()} 0 dc {_fmt(v)} pwl(0 {_fmt(v)} 1 {_fmt(v)})")
    return "\n".join(lines)


# The operating points run one per deck, one copy of the cell per deck, inputs as plain DC sources.
# At ss -40 C and gmin 1e-18, Newton, gmin and source stepping fail for some states of stacked
# cells (more often with several copies or states in one deck), and ngspice then takes a transient
# from zero with the sources on for 10 us as the operating point, while sub-threshold nodes take
# seconds to charge: it gave outputs mid-rail and supply currents of +-nA (measured on the kit's
# nand3_1, nor2_1, nor3_1, a21oi_1 and our nand3_1), cells that seemed not to function. Such a
# deck (its log says "Transient op started") is run again with the next options of DC_OPTIONS,
# and refused when the last fails too. Measured at ss -40 C over every state of the six cells and
# their kit cells: reltol 1e-3 converges 16 of the 21 decks that fail at 1e-4, gmin 1e-16 the
# other 5; gmin 1e-16 adds up to ~5e-16 A to a state's supply current (ours nand3_1), so it comes last.
DC_OPTIONS = (CHAR_OPTIONS, CHAR_OPTIONS.replace("reltol=1e-4", "reltol=1e-3"),
              CHAR_OPTIONS.replace("gmin=1e-18", "gmin=1e-16"))
TRANSIENT_OP = "Transient op started"     # ngspice's log line when it fell back to a transient


def dc_deck(d: Dut, cond: Conditions, state: dict[str, bool], what: str, options: str = CHAR_OPTIONS) -> str:
    """One copy of the cell at one input state: `what` = "leak" (the current from its VPWR with the
    output free, and the output level) or "drive" (the current into its output held at VDD/2)."""
    out = d.cell.outputs[0].lower()
    if what == "leak":
        instance = f"Xdut {d.ports('vpwr')} {d.subckt}"
        measure, prints = f"let leak = -i(vvpwr)\nlet out = v({out})", "leak=$&leak out=$&out"
    else:
        instance = f"Vforce yforce 0 dc {_fmt(cond.vdd / 2)}\nXdrv {d.ports('vpwr', out='yforce')} {d.subckt}"
        measure, prints = "let drive = abs(i(vforce))", "drive=$&drive"
    inputs = "\n".join(f"Vin_{p.lower()} {p.lower()} 0 dc {_fmt(cond.vdd if state[p] else 0.0)}" for p in d.cell.inputs)
    return template("dc.spice").substitute(
        **_header(d, cond, options), inputs=inputs, instance=instance, measure=measure, prints=prints, what=what,
        state=when_text(state))


def run_dc(d: Dut, conds: list[Conditions], fc: str, step: str, pool: int | None) -> dict[str, dict[str, dict]]:
    """{corner: {state: {"leak", "out", "drive"}}}: every state's decks, each re-run down DC_OPTIONS
    while ngspice fell back to its transient operating point; ToolError if the last options do too."""
    sts = _states(d.cell)
    todo = [(c, what, k) for c in conds for what in ("leak", "drive") for k in range(len(sts))]
    per: dict[str, dict[str, dict]] = {c.name: {} for c in conds}
    for n, options in enumerate(DC_OPTIONS):
        folder = lambda c, what, k: (fc, step, f"{c.name}/dc/{what}{k}_{n}")
        outs = run_jobs([Job(folder(*j), "dc", dc_deck(d, j[0], sts[j[2]], j[1], options)) for j in todo], pool)
        again = []
        for j, out in zip(todo, outs):
            if TRANSIENT_OP in (run_dir(*folder(*j), fresh=False) / "dc.out").read_text():
                again.append(j)
                continue
            for st, vals in _parse_lines(out, "STATE").items():
                per[j[0].name].setdefault(st, {}).update(vals)
        todo = again
        if not todo:
            return per
    c, what, k = todo[0]
    raise ToolError(f"{d.subckt} at {c.name}, inputs {when_text(sts[k]) or 'none'}: no DC operating point "
                    f"({what}) with any of {len(DC_OPTIONS)} option sets; see "
                    f"{run_dir(fc, step, f'{c.name}/dc/{what}{k}_{len(DC_OPTIONS) - 1}', fresh=False)}")


def _states(cell: Cell) -> list[dict[str, bool]]:
    import itertools
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((False, True), repeat=len(cell.inputs))]


@dataclass(frozen=True)
class Point:
    arc: int
    edge: str            # input edge: "rise" | "fall"
    i: int               # slew index
    j: int               # load index
    window: float        # s, after the ramp's start
    tmax: float = 0.0    # s, the largest time step

    @property
    def key(self) -> str:
        return f"a{self.arc}_{self.edge}_{self.i}_{self.j}"


def _ramp(slew_ns: float) -> float:
    """Full 0-100 % ramp time (s) of a linear input whose 20-80 % time is slew_ns."""
    return slew_ns * 1e-9 / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100.0)


def tran_deck(d: Dut, cond: Conditions, arc_pin: str, when: dict[str, bool], edge: str,
              points: list[Point]) -> str:
    cell = d.cell
    out = cell.outputs[0]
    sense = timing_sense(cell, arc_pin)
    out_rises = (edge == "rise") == (sense == "positive_unate")
    v0, v1 = (0.0, cond.vdd) if edge == "rise" else (cond.vdd, 0.0)
    pt = template("tran_point.spice")
    blocks = []
    for p in points:
        slew, load = cond.slews_ns[p.i], cond.loads_pf[p.j]
        ramp = _ramp(slew)
        td = ramp * 0.05 + 1e-10
        tstop = td + p.window
        blocks.append(pt.substitute(
            key=p.key, slew_ns=_fmt(slew), load_pf=_fmt(load), lo_pct=_fmt(SLEW_LO_PCT), hi_pct=_fmt(SLEW_HI_PCT),
            load=_fmt(load * 1e-12), src=f"vin_{arc_pin.lower()}", v0=_fmt(v0), v1=_fmt(v1), td=_fmt(td),
            t1=_fmt(td + ramp), t1a=_fmt(td + ramp * 1.001), t1b=_fmt(td + ramp * 1.01),
            t1c=_fmt(td + ramp * 1.1), tstep=_fmt(tstop / 1000), tstop=_fmt(tstop), tmax=_fmt(min(tstop / POINTS_PER_WINDOW, p.tmax)), tend=_fmt(tstop * SETTLE_AT),
            pin=arc_pin.lower(), out=out.lower(), vmid=_fmt(cond.vdd * DELAY_PCT / 100),
            vset=_fmt(cond.vdd * ((1 - ENERGY_END_FRACTION) if out_rises else ENERGY_END_FRACTION)),
            vlo=_fmt(cond.vdd * SLEW_LO_PCT / 100), vhi=_fmt(cond.vdd * SLEW_HI_PCT / 100),
            in_dir=edge, out_dir="rise" if out_rises else "fall"))
    # the output's level before the edge, as a nodeset: at ss -40 C the operating point of a wide
    # stack in fingers (inner nodes between off devices) does not converge from zero (gmin and source
    # stepping fail) and the run starts from a wrong level
    before = _fmt(0.0 if out_rises else cond.vdd)
    return template("tran.spice").substitute(
        # transients with the simulator's usual gmin/abstol (OPTIONS): the leakage-grade 1e-18 of the
        # DC deck stops the operating point of a wide stack in fingers from converging at ss -40 C
        # (gmin and source stepping fail, the run starts from a wrong level); 1e-15 A is far below
        # the switching currents the delays and energies come from
        **_header(d, cond, OPTIONS), inputs=_input_sources(d, when, cond.vdd) + f"\n.nodeset v({out.lower()})={before}",
        dut_ports=d.ports("vpwr"),
        pin=arc_pin, out=out.lower(), edge=edge, points="\n".join(blocks))


_KV = re.compile(r"(\w+)=(\S*)")


def _parse_lines(stdout: str, tag: str) -> dict[str, dict[str, float | None]]:
    out = {}
    for line in stdout.splitlines():
        if line.startswith(tag + " "):
            _, key, rest = line.split(" ", 2)
            vals: dict[str, float | None] = {}
            for k, v in _KV.findall(rest):
                try:
                    vals[k] = float(v)
                except ValueError:
                    vals[k] = None
            out[key] = vals
    return out


# ----------------------------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    folder: tuple[str, str, str]     # run_dir(cell, step, worker)
    name: str
    deck: str


def run_jobs(jobs: list[Job], pool: int | None = None) -> list[str]:
    """Run decks in a thread pool, one ngspice (one thread) per job; results in job order."""
    n = max(1, min(len(jobs), pool or workers()))

    def one(j: Job) -> str:
        return run_ngspice(j.deck, run_dir(*j.folder), j.name)

    with ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(one, jobs))


def _arcs(cell: Cell) -> list[tuple[str, str, str, dict[str, bool]]]:
    f = parse_function(cell)
    arcs = []
    for pin in cell.inputs:
        sense = timing_sense(cell, pin)
        if sense == "none":
            continue
        if sense == "non_unate":
            raise AsyError(f"{cell.path}: function {cell.function!r}: arc {pin}->{f.output} is non-unate; "
                           "characterise.py handles unate arcs only")
        arcs.append((pin, f.output, sense, sensitizing(cell, pin)))
    return arcs


def _faults(d: Dut, c: Conditions, rows: dict[str, dict[str, float | None]]) -> list[Fault]:
    """The input states whose DC output is off the function's level by more than LEVEL_FRACTION x VDD."""
    f = parse_function(d.cell)
    out = []
    for st, r in rows.items():
        want = c.vdd if f(_state_of(st, d.cell)) else 0.0
        if abs(r["out"] - want) > LEVEL_FRACTION * c.vdd:
            out.append(Fault(st, float(r["out"]), want))
    return out


def sampled_points(arc: int, n1: int, n2: int) -> frozenset[tuple[int, int]]:
    """The table points a sampled characterisation simulates for arc number `arc`: a Latin square
    (every input transition and every load once; the arcs of a cell on different diagonals) and the
    middle point, where pin capacitance is taken."""
    return frozenset({(i, (i + arc) % n2) for i in range(n1)} | {(n1 // 2, n2 // 2)})


def characterise(d: Dut, conds: list[Conditions], step: str = STEP, folder_cell: str | None = None,
                 pool: int | None = None, faults_ok: bool = False, sampled: bool = False) -> dict[str, CornerChar]:
    """Characterise `d` at every condition; return {full corner name: CornerChar}. Run folders
    build/<folder_cell>/<step>/<corner>/<session>/. A DC output off its function's level is a
    ToolError; with `faults_ok` (a kit cell shown beside ours) it is recorded in CornerChar.faults
    instead, and that corner keeps its leakage but gets no arcs (an output short of its rail may
    have no 20-80 % crossing to time). `sampled`: each arc's transients only at sampled_points (the
    other table entries NaN: a check of committed tables, never a view)."""
    fc = folder_cell or d.cell.name
    arcs = _arcs(d.cell)
    vdd_of = {c.name: c.vdd for c in conds}
    # 1. DC: leakage, output level and drive current per state, each in its own deck.
    per = run_dc(d, conds, fc, step, pool)
    sts = _states(d.cell)
    leak: dict[str, dict[str, float]] = {}
    drive: dict[str, dict[str, float]] = {}
    faults: dict[str, list[Fault]] = {}
    for c in conds:
        rows = per[c.name]
        if (len(rows) != len(sts) or any(set(r) != {"leak", "out", "drive"} for r in rows.values())
                or any(v is None for r in rows.values() for v in r.values())):
            raise ToolError(f"ngspice DC at {c.name} gave {len(rows)} input states, not all complete; "
                            f"see {run_dir(fc, step, c.name + '/dc', fresh=False)}")
        faults[c.name] = _faults(d, c, rows)
        if faults[c.name] and not faults_ok:
            x = faults[c.name][0]
            raise ToolError(f"{d.subckt} at {c.name}, inputs {x.state or 'none'}: output {x.level_v:.4f} V, "
                            f"the function gives {volts(x.want_v)} V")
        leak[c.name] = {st: r["leak"] * c.vdd * 1e12 for st, r in rows.items()}
        drive[c.name] = {st: r["drive"] * 1e9 for st, r in rows.items()}

    # 2. Transients: one session per (corner, arc, input edge); retries for unsettled points.
    results: dict[tuple[str, str], dict[str, float]] = {}
    todo: dict[tuple[str, int, str], list[Point]] = {}
    for c in conds:
        if faults[c.name]:
            continue
        for a, (pin, _, _, when) in enumerate(arcs):
            pts: dict[str, list[Point]] = {}
            for edge in ("rise", "fall"):
                # the edge is driven by the network that is on in the final state
                i_on = drive[c.name][when_text({**when, pin: edge == "rise"}, d.cell.inputs)] * 1e-9
                pts[edge] = []
                keep = sampled_points(a, len(c.slews_ns), len(c.loads_pf)) if sampled else None
                for i, s in enumerate(c.slews_ns):
                    for j, l in enumerate(c.loads_pf):
                        if keep is not None and (i, j) not in keep:
                            continue
                        tau = (l * 1e-12 + SELF_CAP_F) * c.vdd / max(i_on, 1e-18)
                        pts[edge].append(Point(a, edge, i, j, _ramp(s) * 1.1 + WINDOW_TAUS * tau,
                                               (_ramp(s) + tau) / STEPS_PER_EDGE))
            for edge, other in (("rise", "fall"), ("fall", "rise")):     # the longer window of the two
                todo[(c.name, a, edge)] = [replace(p, window=max(p.window, q.window))
                                           for p, q in zip(pts[edge], pts[other])]
    retries = 0
    for attempt in range(MAX_RETRIES + 1):
        keys = [k for k, v in todo.items() if v]
        if not keys:
            break
        cmap = {c.name: c for c in conds}
        jobs, owners = [], []
        for (cn, a, edge) in keys:
            pin, _, _, when = arcs[a]
            # a retry runs each point in a session of its own: a point after another in one session
            # starts its operating point from the last one's end, and at ss -40 C the supply currents
            # are small enough for that to stick (measured: nand3_1's falling output never rising first)
            groups = [todo[(cn, a, edge)]] if attempt == 0 else [[p] for p in todo[(cn, a, edge)]]
            for g in groups:
                tag = f"{cn}/{pin}_{edge}_{attempt}" + ("" if attempt == 0 else f"_{g[0].i}_{g[0].j}")
                jobs.append(Job((fc, step, tag), "tran", tran_deck(d, cmap[cn], pin, when, edge, g)))
                owners.append((cn, a, edge))
        outs = run_jobs(jobs, pool)
        merged: dict[tuple[str, int, str], str] = {}
        for key, out in zip(owners, outs):
            merged[key] = merged.get(key, "") + out
        new_todo: dict[tuple[str, int, str], list[Point]] = {}
        for (cn, a, edge), out in merged.items():
            rows = _parse_lines(out, "POINT")
            pin, o, sense, _ = arcs[a]
            out_rises = (edge == "rise") == (sense == "positive_unate")
            final = vdd_of[cn] if out_rises else 0.0
            for p in todo[(cn, a, edge)]:
                r = rows.get(p.key)
                ok = (r is not None and all(v is not None for v in r.values())
                      and abs(r["vend"] - final) <= SETTLE_FRACTION * vdd_of[cn])
                if ok:
                    results[(cn, p.key)] = r  # type: ignore[assignment]
                else:
                    new_todo.setdefault((cn, a, edge), []).append(
                        Point(p.arc, p.edge, p.i, p.j, p.window * 4, p.tmax))
        if new_todo:
            retries += 1
        todo = new_todo
    if todo:
        left = [f"{cn} {p.key}" for (cn, _, _), ps in todo.items() for p in ps]
        raise ToolError(f"{d.subckt}: {len(left)} table point(s) did not settle after {MAX_RETRIES} window "
                        f"increases (first: {left[0]}); see build/{fc}/{step}/")

    # 3. Tables.
    chars = {}
    for c in conds:
        arc_chars = []
        for a, (pin, o, sense, when) in enumerate([] if faults[c.name] else arcs):
            n1, n2 = len(c.slews_ns), len(c.loads_pf)
            t = {k: [[float("nan")] * n2 for _ in range(n1)] for k in
                 ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                  "cap_in_rise", "cap_in_fall")}
            for edge in ("rise", "fall"):
                out_rises = (edge == "rise") == (sense == "positive_unate")
                oe = "rise" if out_rises else "fall"
                other = "fall" if edge == "rise" else "rise"
                for i in range(n1):
                    for j in range(n2):
                        key = Point(a, edge, i, j, 0).key
                        if (c.name, key) not in results:
                            continue            # (sampled: not simulated)
                        r = results[(c.name, key)]
                        # static power before and after the edge: this session's and the opposite
                        # edge's (which starts in this edge's final state) operating point
                        p_before = -r["istatic"] * c.vdd
                        p_after = -results[(c.name, Point(a, other, i, j, 0).key)]["istatic"] * c.vdd
                        e_dd = -c.vdd * r["qdd"]
                        e_leak = p_before * r["tin"] + p_after * (r["tset"] - r["tin"])
                        cl = c.loads_pf[j] * 1e-12
                        e_int = e_dd - e_leak - 0.5 * cl * c.vdd ** 2
                        t[f"cell_{oe}"][i][j] = (r["tout"] - r["tin"]) * 1e9
                        t[f"{oe}_transition"][i][j] = abs(r["tlo"] - r["thi"]) * 1e9
                        t[f"{oe}_power"][i][j] = e_int * 1e12
                        t[f"cap_in_{edge}"][i][j] = abs(r["qin"]) / c.vdd * 1e12
            arc_chars.append(ArcChar(pin, o, sense, when, **t))
        mi, mj = len(c.slews_ns) // 2, len(c.loads_pf) // 2
        caps: dict[str, tuple[float, float]] = {}
        for ac in arc_chars:
            caps.setdefault(ac.pin, (ac.cap_in_rise[mi][mj], ac.cap_in_fall[mi][mj]))
        chars[c.name] = CornerChar(
            cell=d.cell.name, subckt=d.subckt, corner=c.corner.name, name=c.name, section=c.corner.section,
            temp=c.corner.temp, vdd=c.vdd, slews_ns=list(c.slews_ns), loads_pf=list(c.loads_pf),
            max_transition_ns=c.max_transition_ns, max_capacitance_pf=c.max_capacitance_pf,
            source=d.source, netlist=_rel(d.netlist), arcs=arc_chars, leakage_pw=leak[c.name],
            drive_na=drive[c.name], pin_cap_pf=caps, cap_point=(c.slews_ns[mi], c.loads_pf[mj]), retries=retries,
            faults=faults[c.name])
    return chars


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(REPO))
    except ValueError:
        return str(p)


def _state_of(text: str, cell: Cell) -> dict[str, bool]:
    vals = {}
    for t in filter(None, text.split("&")):
        vals[t.lstrip("!")] = not t.startswith("!")
    return {p: vals.get(p, False) for p in cell.inputs}


# ----------------------------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------------------------

def cell_area(cell: Cell) -> float:
    """Footprint (um2) of our drawn cell: width x template height (drawn into build/<cell>/char/)."""
    from .layout import draw
    r = draw(cell, load_tech(), run_dir(cell.name, STEP, "layout") / f"{load_spec().cell_name(cell.name)}.gds")
    return round(r.width * r.height, 6)


def characterise_cell(cell_name: str, pool: int | None = None, sampled: bool = False) -> dict[str, CornerChar]:
    """Our cell at every Liberty corner; each corner's result saved as
    build/<cell>/char/<corner>/result.json (`sampled`: see characterise)."""
    d = dut(cell_name)
    chars = characterise(d, liberty_corners(), pool=pool, sampled=sampled)
    area = cell_area(d.cell)
    for name, ch in chars.items():
        ch.area_um2 = area
        write_atomic(run_dir(cell_name, STEP, name, fresh=False) / "result.json", ch.to_json())
    return chars


def build_views(cell_names: str | list[str] | None = None, pool: int | None = None) -> list[Path]:
    """Characterise the cells (default: every cell under cells/) and write
    views/sky130_asy_sc_ulv__<corner>.lib per Liberty corner and views/sky130_asy_sc_ulv.v
    (specify delays from the typical corner's Liberty). Returns the files written."""
    from . import liberty, verilog
    from .topology import cell_names as all_cells
    names = [cell_names] if isinstance(cell_names, str) else list(cell_names or all_cells())
    per_corner: dict[str, list[CornerChar]] = {}
    with ThreadPoolExecutor(max_workers=max(1, len(names))) as ex:      # cells side by side
        for chars in ex.map(lambda n: characterise_cell(n, pool=pool), names):
            for cn, ch in chars.items():
                per_corner.setdefault(cn, []).append(ch)
    written = [liberty.write_library(chs) for chs in per_corner.values()]
    from .size import sized_cell
    conds = liberty_corners()
    typical = liberty.view_path(next((c for c in conds if c.corner.section == "tt"), conds[0]).name)
    v = write_atomic(REPO / "views" / f"{load_spec().library}.v",
                     verilog.write_library_verilog([sized_cell(n) for n in names], typical))
    return written + [v]
