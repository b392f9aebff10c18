"""Liberty: a small parser (our files and the kit's sky130_fd_sc_hd tables) and the writer of
views/sky130_asy_sc_ulv__<corner>.lib from a characterisation (asyield.characterise)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator

import numpy as np

from .errors import InputError

# ----------------------------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------------------------

_TOKEN = re.compile(r'''
    (?P<ws>[ \t\r\n]+|\\\r?\n)          # blanks and line continuations
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
''', re.VERBOSE | re.DOTALL)


@dataclass
class Group:
    """One Liberty group: `kind (args) { attrs; groups }`."""
    kind: str
    args: tuple[str, ...]
    attrs: list[tuple[str, object]] = field(default_factory=list)   # simple: str; complex: tuple
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def get(self, key: str, default: object = None) -> object:
        for k, v in self.attrs:
            if k == key:
                return v
        return default

    def all(self, key: str) -> list[object]:
        return [v for k, v in self.attrs if k == key]

    def num(self, key: str) -> float:
        v = self.get(key)
        if v is None:
            raise KeyError(f"{self.kind}({self.name}) has no attribute {key!r}")
        return float(v)

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.sub(kind, name)
        if len(found) != 1:
            raise KeyError(f"{self.kind}({self.name}): expected one {kind}({name or ''}), found {len(found)}")
        return found[0]

    def walk(self) -> Iterator["Group"]:
        yield self
        for g in self.groups:
            yield from g.walk()


def _tokens(text: str, path: str) -> list[tuple[str, str]]:
    out, pos = [], 0
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            raise InputError(path, f"offset {pos}", f"cannot read Liberty text {text[pos:pos + 20]!r}")
        pos = m.end()
        kind = m.lastgroup
        if kind in ("ws", "comment"):
            continue
        v = m.group()
        if kind == "string":
            v = v[1:-1]
        out.append((kind, v))
    if pos != len(text):
        raise InputError(path, f"offset {pos}", "unreadable Liberty text")
    return out


class _Reader:
    def __init__(self, toks: list[tuple[str, str]], path: str):
        self.t, self.i, self.path = toks, 0, path

    def peek(self, k: int = 0) -> tuple[str, str]:
        return self.t[self.i + k] if self.i + k < len(self.t) else ("eof", "")

    def take(self, want: str | None = None) -> str:
        kind, v = self.peek()
        if kind == "eof" or (want is not None and v != want):
            raise InputError(self.path, f"token {self.i}", f"expected {want or 'a value'}, found {v or 'end of file'!r}")
        self.i += 1
        return v

    def statement(self, parent: Group) -> None:
        name = self.take()
        if self.peek()[1] == ":":
            self.take(":")
            words = []
            while self.peek()[1] not in (";", "}") and self.peek()[0] != "eof":
                words.append(self.take())
            if self.peek()[1] == ";":
                self.take(";")
            parent.attrs.append((name, " ".join(words)))
            return
        self.take("(")
        args: list[str] = []
        while self.peek()[1] != ")":
            if self.peek()[1] == ",":
                self.take(",")
                continue
            args.append(self.take())
        self.take(")")
        if self.peek()[1] == "{":
            self.take("{")
            g = Group(name, tuple(args))
            while self.peek()[1] != "}":
                self.statement(g)
            self.take("}")
            parent.groups.append(g)
        else:
            if self.peek()[1] == ";":
                self.take(";")
            parent.attrs.append((name, tuple(args)))


def parse(text: str, path: str | Path = "<liberty>") -> Group:
    """Parse Liberty text; return the top group (usually `library`)."""
    r = _Reader(_tokens(text, str(path)), str(path))
    top = Group("<top>", ())
    while r.peek()[0] != "eof":
        r.statement(top)
    if len(top.groups) == 1 and not top.attrs:
        return top.groups[0]
    return top


def read(path: Path) -> Group:
    path = Path(path)
    if not path.exists():
        raise InputError(path, "file", "does not exist")
    return parse(path.read_text(), path)


def read_cell(path: Path, cell: str) -> Group:
    """One cell group out of a large library (the kit's files are 13 MB): slice it, then parse."""
    path = Path(path)
    text = path.read_text()
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise InputError(path, cell, "no such cell in the Liberty file")
    depth, i = 0, m.end() - 1
    while True:
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                break
        i += 1
    return parse(text[m.start():i + 1], path)


def floats(s: str) -> list[float]:
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


@dataclass(frozen=True)
class Table:
    """An NLDM table: index_1 (input transition), index_2 (output load), values[i1][i2]."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: np.ndarray

    def at(self, x1: float, x2: float) -> float:
        """Bilinear interpolation (extrapolation at the edges), as static timing does."""
        return float(_interp2(self.index_1, self.index_2, self.values, x1, x2))


def _seg(idx: tuple[float, ...], x: float) -> tuple[int, float]:
    if len(idx) == 1:
        return 0, 0.0
    j = int(np.clip(np.searchsorted(idx, x) - 1, 0, len(idx) - 2))
    return j, (x - idx[j]) / (idx[j + 1] - idx[j])


def _interp2(i1, i2, v, x1, x2) -> float:
    v = np.asarray(v, float).reshape(len(i1), len(i2))
    a, fa = _seg(i1, x1)
    b, fb = _seg(i2, x2)
    if len(i2) == 1:
        return v[a, 0] + fa * (v[a + 1, 0] - v[a, 0]) if len(i1) > 1 else v[0, 0]
    if len(i1) == 1:
        return v[0, b] + fb * (v[0, b + 1] - v[0, b])
    return ((1 - fa) * (1 - fb) * v[a, b] + fa * (1 - fb) * v[a + 1, b]
            + (1 - fa) * fb * v[a, b + 1] + fa * fb * v[a + 1, b + 1])


def table(g: Group) -> Table:
    """A table group (cell_rise, rise_power, ...) as a Table; a template's index is used when absent."""
    rows = g.get("values")
    if rows is None:
        raise KeyError(f"{g.kind}({g.name}) has no values")
    vals = [floats(r) for r in rows]
    i1 = g.get("index_1")
    i2 = g.get("index_2")
    t1 = tuple(floats(i1[0])) if i1 else tuple(range(len(vals)))
    t2 = tuple(floats(i2[0])) if i2 else tuple(range(len(vals[0])))
    arr = np.array(vals, float).reshape(len(t1), len(t2))
    return Table(t1, t2, arr)


def unit_scale(text: str, base: str) -> float:
    """'1ns' with base 's' -> 1e-9; '1pf' with base 'f' -> 1e-12; '1nW' -> 1e-9."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]*)\s*", text)
    if not m:
        raise ValueError(f"unit {text!r}")
    num, u = float(m.group(1)), m.group(2)
    prefixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
    u_low = u.lower()
    if not u_low.endswith(base.lower()):
        raise ValueError(f"unit {text!r} is not in {base}")
    pre = u[: len(u) - len(base)]
    if pre not in prefixes:
        pre = pre.lower()
    return num * prefixes[pre]


@dataclass(frozen=True)
class Units:
    time: float        # seconds per Liberty time unit
    cap: float         # farads per capacitance unit
    leakage: float     # watts per leakage power unit
    voltage: float
    energy: float      # joules per internal_power unit (cap unit x voltage unit^2)


def units(lib: Group) -> Units:
    t = unit_scale(str(lib.get("time_unit", "1ns")), "s")
    cl = lib.get("capacitive_load_unit", ("1", "pf"))
    c = float(cl[0]) * unit_scale("1" + cl[1], "f")
    lk = unit_scale(str(lib.get("leakage_power_unit", "1nW")), "W")
    v = unit_scale(str(lib.get("voltage_unit", "1V")), "V")
    return Units(t, c, lk, v, c * v * v)


# ----------------------------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------------------------

TIME_UNIT = "1ns"
CAP_UNIT = (1, "pf")
LEAKAGE_UNIT = "1pW"                # a sub-threshold inverter leaks pW at 0.5 V
VOLTAGE_UNIT = "1V"
CURRENT_UNIT = "1uA"
RES_UNIT = "1kohm"
DELAY_TEMPLATE = "delay_{n1}x{n2}"
POWER_TEMPLATE = "power_{n1}x{n2}"


def _num(x: float) -> str:
    return f"{x:.6g}"


def _row(xs) -> str:
    return ", ".join(_num(float(x)) for x in xs)


def _q(s: str) -> str:
    return f'"{s}"'


def view_path(corner_full: str, views: Path | None = None) -> Path:
    from .paths import REPO
    from .spec import load_spec
    return (views or REPO / "views") / f"{load_spec().library}__{corner_full}.lib"


def _table(kind: str, tmpl: str, i1, i2, vals) -> Group:
    return Group(kind, (_q(tmpl),), [("index_1", (_q(_row(i1)),)), ("index_2", (_q(_row(i2)),)),
                                      ("values", tuple(_q(_row(r)) for r in vals))])


CAP_STEP_PF = 1e-4      # an output's max_capacitance is a multiple of 0.1 fF


def _worst_transition(tabs: list[Table], max_transition: float, load: float) -> float:
    """The largest output transition any of `tabs` gives into `load` at any tabulated input
    transition up to max_transition (interpolated along the load axis, as STA does)."""
    out = 0.0
    for tab in tabs:
        slews = [s for s in tab.index_1 if s <= max_transition * (1 + 1e-9)] or [tab.index_1[0]]
        out = max(out, max(tab.at(s, load) for s in slews))
    return out


def output_max_capacitance(tabs: list[Table], max_transition: float, default_cap: float) -> float:
    """An output pin's max_capacitance: the largest multiple of CAP_STEP_PF, not above the
    library's default_max_capacitance, into which no transition table of the pin exceeds
    max_transition (a weak pull-up stack reaches the limit sooner than an inverter, as the kit's
    per-pin limits do). Both in library units (ns, pF)."""
    n = int(round(default_cap / CAP_STEP_PF))
    if _worst_transition(tabs, max_transition, n * CAP_STEP_PF) <= max_transition:
        return n * CAP_STEP_PF
    lo, hi = 0, n                       # transition grows with load: bisect on the step count
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if _worst_transition(tabs, max_transition, mid * CAP_STEP_PF) <= max_transition:
            lo = mid
        else:
            hi = mid
    if lo == 0:
        raise ValueError(f"transition exceeds max_transition {max_transition:g} at every load")
    return lo * CAP_STEP_PF


def library_group(chars: list) -> Group:
    """The Liberty library group for one corner from CornerChar results (asyield.characterise),
    one per cell, all at the same corner and with the same index ranges."""
    from .spec import load_spec
    from .topology import load_cell
    from .verilog import parse_function
    c0 = chars[0]
    for c in chars[1:]:
        if (c.name, c.slews_ns, c.loads_pf) != (c0.name, c0.slews_ns, c0.loads_pf):
            raise ValueError(f"cells characterised at different corners or indices: {c.cell} vs {c0.cell}")
    spec = load_spec()
    n1, n2 = len(c0.slews_ns), len(c0.loads_pf)
    dt, pt = DELAY_TEMPLATE.format(n1=n1, n2=n2), POWER_TEMPLATE.format(n1=n1, n2=n2)
    vdd = c0.vdd
    a: list[tuple[str, object]] = [
        ("comment", _q(f"asyield: ngspice on {c0.source}; kit model section {c0.section}, "
                       f"{c0.temp:g} C, VDD {vdd:g} V. Delay 50 %-50 %, transition 20-80 %, linear input ramps. "
                       f"Pin capacitance at input transition {c0.cap_point[0]:g} ns, load {c0.cap_point[1]:g} pF. "
                       "Internal power: VPWR energy from the input ramp's start until the output is within 1 % of VDD of "
                       "its final rail, less leakage over that time, less 1/2 C_L VDD^2, per edge (pJ).")),
        ("technology", (_q("cmos"),)),
        ("delay_model", _q("table_lookup")),
        ("time_unit", _q(TIME_UNIT)),
        ("voltage_unit", _q(VOLTAGE_UNIT)),
        ("current_unit", _q(CURRENT_UNIT)),
        ("pulling_resistance_unit", _q(RES_UNIT)),
        ("leakage_power_unit", _q(LEAKAGE_UNIT)),
        ("capacitive_load_unit", (_num(CAP_UNIT[0]), _q(CAP_UNIT[1]))),
        ("nom_process", "1"),
        ("nom_temperature", _num(c0.temp)),
        ("nom_voltage", _num(vdd)),
        ("default_operating_conditions", _q(c0.name)),
        ("input_threshold_pct_rise", "50"), ("input_threshold_pct_fall", "50"),
        ("output_threshold_pct_rise", "50"), ("output_threshold_pct_fall", "50"),
        ("slew_lower_threshold_pct_rise", "20"), ("slew_lower_threshold_pct_fall", "20"),
        ("slew_upper_threshold_pct_rise", "80"), ("slew_upper_threshold_pct_fall", "80"),
        ("slew_derate_from_library", "1"),
        ("default_max_transition", _num(c0.max_transition_ns)),
        ("default_max_capacitance", _num(c0.max_capacitance_pf)),
        ("default_fanout_load", "1"),
        ("default_input_pin_cap", "0"), ("default_output_pin_cap", "0"), ("default_inout_pin_cap", "0"),
        ("default_cell_leakage_power", "0"), ("default_leakage_power_density", "0"),
        ("voltage_map", (_q("VPWR"), _num(vdd))), ("voltage_map", (_q("VPB"), _num(vdd))),
        ("voltage_map", (_q("VGND"), "0")), ("voltage_map", (_q("VNB"), "0")),
    ]
    lib = Group("library", (_q(f"{spec.library}__{c0.name}"),), a)
    lib.groups.append(Group("operating_conditions", (_q(c0.name),), [
        ("process", "1"), ("temperature", _num(c0.temp)), ("voltage", _num(vdd)),
        ("tree_type", _q("balanced_tree"))]))
    tvars = [("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance"),
             ("index_1", (_q(_row(c0.slews_ns)),)), ("index_2", (_q(_row(c0.loads_pf)),))]
    lib.groups.append(Group("lu_table_template", (_q(dt),), list(tvars)))
    lib.groups.append(Group("power_lut_template", (_q(pt),), [("variable_1", "input_transition_time")] + tvars[1:]))
    for ch in chars:
        cell = load_cell(ch.cell)
        f = parse_function(cell)
        cg = Group("cell", (_q(spec.cell_name(ch.cell)),), [
            ("area", _num(ch.area_um2)),
            ("cell_footprint", _q(re.sub(r"_\d+$", "", ch.cell))),
            ("cell_leakage_power", _num(ch.cell_leakage_pw))])
        for when, v in ch.leakage_pw.items():
            cg.groups.append(Group("leakage_power", (), [("value", _num(v)), ("when", _q(when))]))
        for p, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                              ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
            g = Group("pg_pin", (_q(p),), [("pg_type", _q(kind)), ("voltage_name", _q(p))])
            if bias:
                g.attrs.append(("related_bias_pin", _q(bias)))
            else:
                g.attrs.append(("physical_connection", _q("device_layer")))
            cg.groups.append(g)
        for p in cell.inputs:
            rc, fc = ch.pin_cap_pf.get(p, (0.0, 0.0))
            cg.groups.append(Group("pin", (_q(p),), [
                ("direction", _q("input")), ("capacitance", _num((rc + fc) / 2)),
                ("rise_capacitance", _num(rc)), ("fall_capacitance", _num(fc)),
                ("max_transition", _num(ch.max_transition_ns)),
                ("related_power_pin", _q("VPWR")), ("related_ground_pin", _q("VGND"))]))
        for o in cell.outputs:
            tabs = [Table(tuple(ch.slews_ns), tuple(ch.loads_pf), np.asarray(getattr(a, k), float))
                    for a in ch.arcs if a.output == o for k in ("rise_transition", "fall_transition")]
            # (a sampled characterisation's tables have holes: no limit to derive, NaN)
            mc = (output_max_capacitance(tabs, ch.max_transition_ns, ch.max_capacitance_pf)
                  if all(np.isfinite(t.values).all() for t in tabs) else float("nan"))
            og = Group("pin", (_q(o),), [
                ("direction", _q("output")), ("function", _q(f"({cell.function.split('=', 1)[1].strip()})")),
                ("max_capacitance", _num(mc)), ("max_transition", _num(ch.max_transition_ns)),
                ("power_down_function", _q("(!VPWR + VGND)")),
                ("related_power_pin", _q("VPWR")), ("related_ground_pin", _q("VGND"))])
            for arc in ch.arcs:
                if arc.output != o:
                    continue
                tg = Group("timing", (), [("related_pin", _q(arc.pin)), ("timing_sense", _q(arc.sense)),
                                          ("timing_type", _q("combinational"))])
                if any(True for _ in arc.when):
                    tg.attrs.append(("when", _q("&".join(p if v else f"!{p}" for p, v in arc.when.items()))))
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    tg.groups.append(_table(k, dt, ch.slews_ns, ch.loads_pf, getattr(arc, k)))
                og.groups.append(tg)
                pg = Group("internal_power", (), [("related_pin", _q(arc.pin))])
                for k in ("rise_power", "fall_power"):
                    pg.groups.append(_table(k, pt, ch.slews_ns, ch.loads_pf, getattr(arc, k)))
                og.groups.append(pg)
            cg.groups.append(og)
        lib.groups.append(cg)
    return lib


def _write_value(v: object) -> str:
    if isinstance(v, tuple):
        return "(" + ", ".join(v) + ")"
    return f" : {v}"


def format_group(g: Group, indent: int = 0) -> str:
    """Liberty text of a group (values given as they must appear: strings already quoted)."""
    pad = "  " * indent
    out = [f"{pad}{g.kind} ({', '.join(g.args)}) {{"]
    for k, v in g.attrs:
        if k == "values" and isinstance(v, tuple) and len(v) > 1:
            sep = ", \\\n" + pad + "    " + " " * len("values(")
            out.append(f"{pad}  values({sep.join(v)});")
        elif isinstance(v, tuple):
            out.append(f"{pad}  {k}({', '.join(v)});")
        else:
            out.append(f"{pad}  {k} : {v};")
    for sub in g.groups:
        out.append(format_group(sub, indent + 1))
    out.append(f"{pad}}}")
    return "\n".join(out)


def write_library(chars: list, views: Path | None = None) -> Path:
    """Write one corner's Liberty file (atomically); return its path."""
    from .paths import write_atomic
    path = view_path(chars[0].name, views)
    text = library_text(chars)
    parse(text, path)           # what we write must read back
    return write_atomic(path, text)


# ----------------------------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------------------------

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NUMERIC = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _is_num(s: object) -> bool:
    return isinstance(s, str) and bool(NUMERIC.match(s.strip()))


def _close(a: float, b: float, rel: float, abs_tol: float) -> bool:
    return abs(a - b) <= max(rel * abs(b), abs_tol)


def _nan(s: object) -> bool:
    return isinstance(s, str) and s.strip().lower() == "nan"


def diff_libraries(ours: Group, ref: Group, rel: float = 0.01, abs_time_s: float = 0.5e-12,
                   sampled: bool = False) -> list[str]:
    """Every difference between two Liberty groups: structure, text attributes, and numbers off
    by more than `rel` (or, in delay and transition tables, by more than `abs_time_s`, whichever
    is larger). `ref` is the fresh one; each difference names its place. `sampled`: `ref` is a
    sampled characterisation, its NaN entries were not simulated and are not compared (anywhere
    else a NaN is a difference)."""
    t_unit = units(ref).time if ref.kind == "library" else 1e-9
    out: list[str] = []

    def walk(a: Group, b: Group, where: str, in_time: bool) -> None:
        here = f"{where}/{b.kind}({','.join(b.args)})"
        if (a.kind, a.args) != (b.kind, b.args):
            out.append(f"{here}: found {a.kind}({','.join(a.args)})")
            return
        tt = in_time or b.kind in TIME_TABLES
        abs_tol = abs_time_s / t_unit if tt else 1e-15
        ka, kb = [k for k, _ in a.attrs], [k for k, _ in b.attrs]
        if ka != kb:
            out.append(f"{here}: attributes {ka} differ from {kb}")
        for (k, va), (_, vb) in zip(a.attrs, b.attrs):
            if isinstance(vb, tuple) and isinstance(va, tuple) and k in ("values", "index_1", "index_2"):
                xa = [x for r in va for x in floats(r)]
                xb = [x for r in vb for x in floats(r)]
                if len(xa) != len(xb):
                    out.append(f"{here}.{k}: {len(xa)} numbers, fresh has {len(xb)}")
                    continue
                for n, (x, y) in enumerate(zip(xa, xb)):
                    if sampled and y != y:
                        continue
                    if not _close(x, y, rel, abs_tol if k == "values" else 1e-15):
                        out.append(f"{here}.{k}[{n}]: {x:g}, fresh {y:g}")
            elif sampled and _nan(vb):
                continue
            elif _is_num(va) and _is_num(vb):
                if not _close(float(va), float(vb), rel, abs_tol):
                    out.append(f"{here}.{k}: {va}, fresh {vb}")
            elif va != vb:
                out.append(f"{here}.{k}: {va!r}, fresh {vb!r}")
        ga, gb = a.groups, b.groups
        if [(g.kind, g.args) for g in ga] != [(g.kind, g.args) for g in gb]:
            out.append(f"{here}: groups {[(g.kind, g.args) for g in ga]} differ from {[(g.kind, g.args) for g in gb]}")
        for x, y in zip(ga, gb):
            walk(x, y, here, tt)

    walk(ours, ref, "", False)
    return out


def check_limits(lib: Group, max_transition: float, max_capacitance: float) -> list[str]:
    """No leakage negative beyond what the simulation resolves; max_transition / max_capacitance of every pin against the spec's values (library units),
    and whether they are realistic for the tables: inside the index ranges, and the worst output
    transition a cell makes into max_capacitance (at any input transition up to max_transition)
    within max_transition."""
    from .characterise import LEAKAGE_RESOLVED_PW
    resolved = LEAKAGE_RESOLVED_PW * 1e-12 / units(lib).leakage
    bad = []
    for key, want in (("default_max_transition", max_transition), ("default_max_capacitance", max_capacitance)):
        v = lib.get(key)
        if v is None or not _close(float(v), want, 1e-6, 0.0):
            bad.append(f"library {key} {v}, spec {want:g}")
    for cell in lib.sub("cell"):
        # a leakage negative by more than the simulation resolves is an operating point that did not
        # converge (nand3_1 read -2895 pW so), not a figure; within it, it is the solver's noise
        leaks = [("cell_leakage_power", cell.get("cell_leakage_power"))] + [
            (f"leakage_power when {g.get('when')}", g.get("value")) for g in cell.sub("leakage_power")]
        bad += [f"{cell.name} {k} {v}: negative beyond the resolved {resolved:g}" for k, v in leaks
                if v is not None and float(v) < -resolved]
        for pin in cell.sub("pin"):
            where = f"{cell.name}/{pin.name}"
            mt = pin.get("max_transition")
            if mt is None or not _close(float(mt), max_transition, 1e-6, 0.0):
                bad.append(f"{where} max_transition {mt}, spec {max_transition:g}")
            if pin.get("direction") == "output":
                tabs = [table(t.one(k)) for t in pin.sub("timing") for k in ("rise_transition", "fall_transition")]
                mc = pin.get("max_capacitance")
                want = output_max_capacitance(tabs, max_transition, max_capacitance) if tabs else max_capacitance
                if mc is None or not _close(float(mc), want, 1e-6, 0.0):
                    bad.append(f"{where} max_capacitance {mc}, but the spec's {max_capacitance:g} or the load "
                               f"where a transition reaches max_transition {max_transition:g} gives {want:g}")
                    if mc is None:
                        continue
                mc = float(mc)
                for t in pin.sub("timing"):
                    for k in ("rise_transition", "fall_transition", "cell_rise", "cell_fall"):
                        tab = table(t.one(k))
                        if max_transition > tab.index_1[-1] * (1 + 1e-9):
                            bad.append(f"{where} {k}: max_transition {max_transition:g} beyond the last "
                                       f"input transition index {tab.index_1[-1]:g}")
                        if mc > tab.index_2[-1] * (1 + 1e-9):
                            bad.append(f"{where} {k}: max_capacitance {mc:g} beyond the last "
                                       f"load index {tab.index_2[-1]:g}")
                    for k in ("rise_transition", "fall_transition"):
                        worst = _worst_transition([table(t.one(k))], max_transition, mc)
                        if worst > max_transition * (1 + 1e-9):
                            bad.append(f"{where} {k} into max_capacitance {mc:g} reaches {worst:g}, "
                                       f"beyond max_transition {max_transition:g}")
    return bad


def library_text(chars: list) -> str:
    return ("/* Generated by asyield (asyield.characterise, asyield.liberty); do not edit. */\n"
            + format_group(library_group(chars)) + "\n")


def limits_step(views: Path | None = None) -> "StepResult":
    """Every committed Liberty's max_transition/max_capacitance against the spec, and realistic."""
    from .characterise import liberty_corners
    from .result import StepResult
    bad, data = [], {}
    for c in liberty_corners():
        path = view_path(c.name, views)
        lib = read(path)
        u = units(lib)
        b = check_limits(lib, c.max_transition_ns * 1e-9 / u.time, c.max_capacitance_pf * 1e-12 / u.cap)
        data[c.name] = b
        bad += [f"{path.name}: {x}" for x in b]
    return StepResult("liberty limits", not bad, "; ".join(bad[:5]) + (f" (+{len(bad) - 5} more)" if len(bad) > 5 else "")
                      if bad else "max_transition and max_capacitance equal the spec and fit the tables", data)


def consistency_step(cell_names: list[str] | None = None, views: Path | None = None,
                     pool: int | None = None, sampled: bool = False) -> "StepResult":
    """Re-characterise and compare every committed Liberty figure with the fresh one (1 % or
    0.5 ps). The fresh files are written to build/<first cell>/char/fresh/ for inspection.
    `sampled` (CI): the transients only at characterise.sampled_points of each arc's tables, a
    Latin square and the middle point (6 of 25 points; a stale view differs everywhere), and the
    derived max_capacitance not compared (limits_step recomputes it from the committed tables);
    the DC figures (leakage per state) and pin capacitances in full."""
    from .characterise import STEP, characterise_cell
    from .paths import run_dir, write_atomic
    from .result import StepResult
    from .topology import cell_names as all_cells
    from concurrent.futures import ThreadPoolExecutor
    names = list(cell_names or all_cells())
    per: dict[str, list] = {}
    # cells side by side (asyield.tools keeps the ngspice processes to the cores), results in cell order
    with ThreadPoolExecutor(max_workers=max(1, len(names))) as ex:
        for chars in ex.map(lambda n: characterise_cell(n, pool=pool, sampled=sampled), names):
            for cn, ch in chars.items():
                per.setdefault(cn, []).append(ch)
    bad, data = [], {}
    for cn, chs in per.items():
        text = library_text(chs)
        fresh_path = write_atomic(run_dir(names[0], STEP, "fresh", fresh=False) / view_path(cn).name, text)
        committed = view_path(cn, views)
        if not committed.exists():
            bad.append(f"{committed}: missing (run the views build)")
            continue
        lib, fresh = read(committed), parse(text, fresh_path)
        if sorted(names) == all_cells():
            d = diff_libraries(lib, fresh, sampled=sampled)
        else:                               # a subset: each fresh cell against its committed group
            have = {c.name: c for c in lib.sub("cell")}
            d = []
            for c in fresh.sub("cell"):
                if c.name not in have:
                    d.append(f"/cell({c.name}): not in the committed library")
                else:
                    d += diff_libraries(have[c.name], c, rel=0.01, sampled=sampled)
        data[cn] = d
        bad += [f"{committed.name}{x}" for x in d]
    what = "every sampled table point and every other figure" if sampled else "every figure"
    why = (f"{len(bad)} difference(s): " + "; ".join(bad[:5])) if bad else \
        f"{what} of {len(per)} Liberty file(s) within 1 % or 0.5 ps of a fresh characterisation"
    return StepResult("liberty consistency", not bad, why, data)
