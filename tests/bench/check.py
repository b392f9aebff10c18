"""Comparisons of a Liberty cell (parsed) and a datasheet with the independent bench's results.
Each returns the list of differences, each naming the entry, so a test can assert on it."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from asyield import liberty as L

from . import logic
from .inverter import Levels, Result

REL = 0.05               # 5 % ...
ABS_NS = 0.002           # ... or 2 ps, whichever is larger (delays and transitions)
LEAK_FLOOR_W = 1e-15     # leakage below this is at the level of the operating point's gmin current (2e-15 A at 0.5 V)
ENERGY_FLOOR_J = 1e-19
LEVEL_FRACTION = 0.05    # a DC output further than this x VDD from the function's level: the cell does not function
ABS_LEVEL_V = 0.002      # a stated DC level within 5 % or 2 mV of the bench's, whichever is larger


def _near(x: float, ref: float, rel: float, floor: float) -> bool:
    return abs(x - ref) <= max(rel * abs(ref), floor)


def _sense(res: Result) -> str:
    if not res.rise_in.output_rises and res.fall_in.output_rises:
        return "negative_unate"
    if res.rise_in.output_rises and not res.fall_in.output_rises:
        return "positive_unate"
    return "non_unate"


def liberty_vs_bench(lib: L.Group, cell: str, res: Result, i: int, j: int) -> list[str]:
    """Every Liberty entry type of `cell` at table point (i, j) against the bench run there:
    timing_sense, cell_rise/fall, rise/fall_transition (5 % or 2 ps), rise/fall/pin capacitance,
    leakage per state and the cell's default, internal rise/fall power (5 %)."""
    u = L.units(lib)
    c = lib.one("cell", cell)
    bad: list[str] = []
    y = c.one("pin", "Y")
    t = y.one("timing")
    if t.get("timing_sense") != _sense(res):
        bad.append(f"timing_sense {t.get('timing_sense')}, bench {_sense(res)}")
    tab = {k: L.table(t.one(k)) for k in L.TIME_TABLES}
    s_ns = tab["cell_rise"].index_1[i] * u.time * 1e9
    l_pf = tab["cell_rise"].index_2[j] * u.cap * 1e12
    if abs(s_ns - res.case.slew_ns) > 1e-9 * s_ns or abs(l_pf - res.case.load_pf) > 1e-9 * l_pf:
        bad.append(f"bench point ({res.case.slew_ns} ns, {res.case.load_pf} pF) is not table point ({s_ns}, {l_pf})")
    want = {"cell_rise": res.output_rise().delay_ns, "cell_fall": res.output_fall().delay_ns,
            "rise_transition": res.output_rise().transition_ns, "fall_transition": res.output_fall().transition_ns}
    for k, b in want.items():
        v = float(tab[k].values[i, j]) * u.time * 1e9
        if not _near(v, b, REL, ABS_NS):
            bad.append(f"{k}[{i}][{j}] {v:.6g} ns, bench {b:.6g} ns")
    a = c.one("pin", "A")
    caps = {"rise_capacitance": res.rise_in.charge_c / res.case.vdd, "fall_capacitance": res.fall_in.charge_c / res.case.vdd}
    caps["capacitance"] = (caps["rise_capacitance"] + caps["fall_capacitance"]) / 2
    for k, b in caps.items():
        v = a.num(k) * u.cap
        if not _near(v, b, REL, 0.0):
            bad.append(f"pin A {k} {v * 1e15:.6g} fF, bench {b * 1e15:.6g} fF")
    leaks = {g.get("when"): g.num("value") * u.leakage for g in c.sub("leakage_power")}
    if set(leaks) != set(res.leak_w):
        bad.append(f"leakage_power states {sorted(leaks)}, bench {sorted(res.leak_w)}")
    for st, b in res.leak_w.items():
        if st in leaks and not _near(leaks[st], b, REL, LEAK_FLOOR_W):
            bad.append(f"leakage_power when {st} {leaks[st]:.6g} W, bench {b:.6g} W")
    mean = sum(res.leak_w.values()) / len(res.leak_w)
    if not _near(c.num("cell_leakage_power") * u.leakage, mean, REL, LEAK_FLOOR_W):
        bad.append(f"cell_leakage_power {c.num('cell_leakage_power') * u.leakage:.6g} W, bench mean {mean:.6g} W")
    p = y.one("internal_power")
    for k, e in (("rise_power", res.output_rise()), ("fall_power", res.output_fall())):
        v = float(L.table(p.one(k)).values[i, j]) * u.energy
        if not _near(v, e.internal_j, REL, ENERGY_FLOOR_J):
            bad.append(f"{k}[{i}][{j}] {v:.6g} J, bench {e.internal_j:.6g} J")
    return bad


def limits_vs_bench(lib: L.Group, cell: str, res_max: Result, max_transition_ns: float, max_capacitance_pf: float) -> list[str]:
    """max_transition / max_capacitance equal the spec, and are realistic: the bench's output
    transitions into max_capacitance with an input at max_transition stay within max_transition."""
    u = L.units(lib)
    bad = []
    c = lib.one("cell", cell)
    for pin in c.sub("pin"):
        mt = pin.num("max_transition") * u.time * 1e9
        if abs(mt - max_transition_ns) > 1e-6 * max_transition_ns:
            bad.append(f"pin {pin.name} max_transition {mt:g} ns, spec {max_transition_ns:g} ns")
        if pin.get("direction") == "output":
            mc = pin.num("max_capacitance") * u.cap * 1e12
            if abs(mc - max_capacitance_pf) > 1e-6 * max_capacitance_pf:
                bad.append(f"pin {pin.name} max_capacitance {mc:g} pF, spec {max_capacitance_pf:g} pF")
            for e in (res_max.rise_in, res_max.fall_in):
                if e.transition_ns > mt * (1 + 1e-9):
                    bad.append(f"pin {pin.name}: bench output {'rise' if e.output_rises else 'fall'} transition "
                               f"{e.transition_ns:.6g} ns into {res_max.case.load_pf:g} pF exceeds max_transition {mt:g} ns")
    return bad


def arc_label(pin: str, out: str, held: dict[str, bool]) -> str:
    cond = " ".join(f"{x}={int(v)}" for x, v in held.items())
    return f"{pin}->{out}" + (f" ({cond})" if cond else "")


def datasheet_rows(inputs: tuple[str, ...], out: str, held: dict[str, dict[str, bool]]) -> dict:
    """Row label -> (unit scale to the bench's SI value, how to read {pin: Result}) for a cell with
    these inputs, `held[pin]` the other inputs' values on pin's arc."""
    rows = {}
    for p in inputs:
        arc = arc_label(p, out, held[p])
        rows.update({
            f"delay {arc}, output rising (cell_rise)": (1.0, lambda r, p=p: r[p].output_rise().delay_ns),
            f"delay {arc}, output falling (cell_fall)": (1.0, lambda r, p=p: r[p].output_fall().delay_ns),
            f"output rise transition {arc} (20-80 %)": (1.0, lambda r, p=p: r[p].output_rise().transition_ns),
            f"output fall transition {arc} (20-80 %)": (1.0, lambda r, p=p: r[p].output_fall().transition_ns),
            f"input capacitance {p}, rising": (1e-15, lambda r, p=p: r[p].rise_in.charge_c / r[p].case.vdd),
            f"input capacitance {p}, falling": (1e-15, lambda r, p=p: r[p].fall_in.charge_c / r[p].case.vdd),
            f"energy per output cycle {arc} (cell + load)": (
                1e-15, lambda r, p=p: (r[p].rise_in.internal_j + r[p].fall_in.internal_j
                                       + r[p].case.load_pf * 1e-12 * r[p].case.vdd ** 2)),
        })
    first = inputs[0]
    for bits in itertools.product((False, True), repeat=len(inputs)):
        st = dict(zip(inputs, bits))
        name = "&".join(x if st[x] else f"!{x}" for x in inputs)
        label = "leakage, " + ", ".join(f"{x} = {int(v)}" for x, v in st.items())
        rows[label] = (1e-12, lambda r, name=name: r[first].leak_w[name])
    rows["leakage, mean of the states"] = (1e-12, lambda r: sum(r[first].leak_w.values()) / len(r[first].leak_w))
    return rows


def not_functioning(table: dict, column: str) -> bool:
    """The column reads n/f (None from read_datasheet) somewhere: the datasheet says the cell does not
    function at its corner."""
    return any(v is None for (_, h), (v, _) in table.items() if h == column)


def datasheet_vs_bench(table: dict, column: str, res: dict[str, Result | Levels], rows: dict) -> list[str]:
    """One column of a datasheet (read by asyield.datasheet.read_datasheet) against the bench runs
    (one per input pin), row by row (datasheet_rows): 5 % (or 2 ps); leakage shown as an upper bound
    must be below it on the bench too; every leakage state agrees between the arcs' runs. A column that
    reads n/f (not_functioning) must read it in every row but leakage, and only leakage is compared
    (levels_vs_bench checks the claim itself)."""
    bad = []
    nf = not_functioning(table, column)
    if not nf and any(isinstance(r, Levels) for r in res.values()):
        return [f"{column}: the column gives figures, the bench ran no transient for it"]
    first = next(iter(res.values()))
    for p, r in res.items():
        for st, w in r.leak_w.items():
            if not _near(w, first.leak_w[st], REL, LEAK_FLOOR_W):
                bad.append(f"bench leakage {st}: {w:.4g} W on arc {p}, {first.leak_w[st]:.4g} W on the first")
    for row, (scale, get) in rows.items():
        if (row, column) not in table:
            bad.append(f"{row} / {column}: missing")
            continue
        v, bound = table[(row, column)]
        leak = row.startswith("leakage")
        if leak and v is None:
            bad.append(f"{row} / {column}: n/f in a leakage row")
        elif not leak and nf and v is not None:
            bad.append(f"{row} / {column}: {v:g} where the rest of the column reads n/f")
        if v is None or (nf and not leak):
            continue
        b = get(res)
        if bound:
            if abs(b) >= v * scale:
                bad.append(f"{row} / {column}: < {v:g}, bench {b / scale:.4g}")
            continue
        floor = ABS_NS if scale == 1.0 else (LEAK_FLOOR_W if "leakage" in row else 0.0)
        # the datasheet prints 4 significant digits: allow that rounding on top of the 5 %
        if not _near(v * scale, b, REL + 5e-4, floor):
            bad.append(f"{row} / {column}: {v:g}, bench {b / scale:.4g}")
    return bad


def arc_vs_bench(lib: L.Group, cell: str, res: Result, i: int, j: int) -> list[str]:
    """One arc of a multi-input cell (related_pin = the bench's switching pin, its `when` the bench's
    held values) at table point (i, j): timing_sense, delays, transitions, the pin's capacitances and
    the arc's internal power (5 % or 2 ps)."""
    u = L.units(lib)
    c = lib.one("cell", cell)
    pin, held = res.case.pin, dict(res.case.held)
    y = c.one("pin", "Y")
    arcs = [t for t in y.sub("timing") if t.get("related_pin") == pin]
    if len(arcs) != 1:
        return [f"{len(arcs)} timing groups with related_pin {pin}"]
    t, bad = arcs[0], []
    if t.get("timing_sense") != _sense(res):
        bad.append(f"{pin}: timing_sense {t.get('timing_sense')}, bench {_sense(res)}")
    tab = {k: L.table(t.one(k)) for k in L.TIME_TABLES}
    want = {"cell_rise": res.output_rise().delay_ns, "cell_fall": res.output_fall().delay_ns,
            "rise_transition": res.output_rise().transition_ns, "fall_transition": res.output_fall().transition_ns}
    for k, b in want.items():
        v = float(tab[k].values[i, j]) * u.time * 1e9
        if not _near(v, b, REL, ABS_NS):
            bad.append(f"{pin}: {k}[{i}][{j}] {v:.6g} ns, bench {b:.6g} ns")
    a = c.one("pin", pin)
    caps = {"rise_capacitance": res.rise_in.charge_c / res.case.vdd, "fall_capacitance": res.fall_in.charge_c / res.case.vdd}
    for k, b in caps.items():
        v = a.num(k) * u.cap
        if not _near(v, b, REL, 0.0):
            bad.append(f"pin {pin} {k} {v * 1e15:.6g} fF, bench {b * 1e15:.6g} fF")
    powers = [g for g in y.sub("internal_power") if g.get("related_pin") == pin]
    if len(powers) != 1:
        return bad + [f"{len(powers)} internal_power groups with related_pin {pin}"]
    for k, e in (("rise_power", res.output_rise()), ("fall_power", res.output_fall())):
        v = float(L.table(powers[0].one(k)).values[i, j]) * u.energy
        if not _near(v, e.internal_j, REL, ENERGY_FLOOR_J):
            bad.append(f"{pin}: {k}[{i}][{j}] {v:.6g} J, bench {e.internal_j:.6g} J")
    want_when = "&".join(p if v else f"!{p}" for p, v in held.items())
    if held and t.get("when") not in (None, want_when) and set(t.get("when", "").split("&")) != set(want_when.split("&")):
        bad.append(f"{pin}: when {t.get('when')!r}, bench held {want_when!r}")
    return bad


@dataclass(frozen=True)
class Claim:
    """A datasheet's line under the table for a column that reads n/f."""
    subckt: str
    corner: str                               # full corner name, e.g. ss_n40C_0v50
    section: str
    temp: float
    threshold_v: float                        # the stated criterion (5 % of VDD) in volts
    states: dict[str, tuple[float, float]]    # state name -> (DC output V, the function's level V)


_NOTE = re.compile(r"^- `n/f` in column (.+?): (\S+) does not function at (\S+) \(kit model section (\w+), "
                   r"(-?[0-9.]+) C\): its DC output is more than 5 % of VDD \(([0-9.]+) mV\) from the level its "
                   r"function gives at (.+?)\. Its delays, output transitions, input capacitances and energies are "
                   r"not measured there", re.M)
_STATE = re.compile(r"^inputs ((?:\w+ = [01](?:, )?)+): output (-?[0-9.]+) V, the function gives ([0-9.]+) V$")


def datasheet_claims(text: str, inputs: tuple[str, ...]) -> dict[str, Claim]:
    """Column -> the datasheet's statement that the cell does not function there (its n/f note)."""
    out = {}
    for m in _NOTE.finditer(text):
        states = {}
        for part in m.group(7).split("; "):
            s = _STATE.match(part)
            if not s:
                raise AssertionError(f"n/f note for {m.group(1)}: cannot read {part!r}")
            vals = dict((k, v == "1") for k, v in (x.split(" = ") for x in s.group(1).split(", ")))
            if set(vals) != set(inputs):
                raise AssertionError(f"n/f note for {m.group(1)}: state {s.group(1)!r} does not give inputs {inputs}")
            states["&".join(x if vals[x] else f"!{x}" for x in inputs)] = (float(s.group(2)), float(s.group(3)))
        out[m.group(1)] = Claim(m.group(2), m.group(3), m.group(4), float(m.group(5)), float(m.group(6)) * 1e-3, states)
    return out


def levels_vs_bench(table: dict, column: str, claim: Claim | None, level_v: dict[str, float], function: str,
                    vdd: float) -> list[str]:
    """Whether the cell functions in a column, against the bench's operating points (level per state):
    a column that reads n/f needs a claim (its note) and the reverse; each claimed state is off the
    function's level by more than 5 % of VDD on the bench too, at the stated level (5 % or 2 mV) and
    the function's; the claim names every state the bench finds off; a column with figures has none."""
    off = {}
    for st, y in level_v.items():
        want = vdd if logic.evaluate(function, {t.lstrip("!"): not t.startswith("!") for t in st.split("&")}) else 0.0
        if abs(y - want) > LEVEL_FRACTION * vdd:
            off[st] = (y, want)
    nf = not_functioning(table, column)
    if claim is None:
        if nf:
            return [f"{column} reads n/f with no note saying where the cell does not function"]
        return [f"{column} gives figures, but on the bench the output at {st} is {y:.4f} V, more than 5 % of VDD "
                f"from the function's {w:.2f} V" for st, (y, w) in off.items()]
    bad = [] if nf else [f"{column}: a note says the cell does not function, but the column gives figures"]
    if abs(claim.threshold_v - LEVEL_FRACTION * vdd) > 1e-9:
        bad.append(f"{column}: criterion {claim.threshold_v * 1e3:g} mV, 5 % of VDD is {LEVEL_FRACTION * vdd * 1e3:g} mV")
    for st, (y, w) in claim.states.items():
        if st not in off:
            bad.append(f"{column}: stated fault at {st} ({y:.4f} V), bench output {level_v.get(st, float('nan')):.4f} V "
                       "is within 5 % of VDD of the function's level")
            continue
        if abs(w - off[st][1]) > 1e-9:
            bad.append(f"{column}: at {st} the function gives {off[st][1]:.2f} V, stated {w:.2f} V")
        if not _near(y, off[st][0], REL, ABS_LEVEL_V):
            bad.append(f"{column}: at {st} stated output {y:.4f} V, bench {off[st][0]:.4f} V")
    bad += [f"{column}: bench output at {st} is {y:.4f} V (function {w:.2f} V), not in the note"
            for st, (y, w) in off.items() if st not in claim.states]
    return bad
