"""Verilog view: one behavioural module per cell, its function taken from the topology file
(cell.function, Liberty syntax), with a specify block whose delays come from a Liberty file."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Union

from .errors import InputError
from .spec import load_spec
from .topology import SUPPLY_PINS, Cell

TIMESCALE = "`timescale 1ns / 1ps"
PS_NS = 1e-3                   # the specify block's resolution (1 ps) in ns

# ----------------------------------------------------------------------------------------------
# Boolean functions in Liberty syntax: ! or postfix ' (not), & * or juxtaposition (and), ^ (xor),
# | + (or), parentheses, 0 and 1. Precedence: not > and > xor > or.
# ----------------------------------------------------------------------------------------------


@dataclass(frozen=True)
class Var:
    name: str


@dataclass(frozen=True)
class Const:
    value: bool


@dataclass(frozen=True)
class Op:
    op: str                    # "!", "&", "^", "|"
    args: tuple["Expr", ...]


Expr = Union[Var, Const, Op]
_FTOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*^|+()]))")


class _FParser:
    def __init__(self, text: str, where: tuple[str, str]):
        self.toks: list[str] = []
        pos, text = 0, text.strip()
        while pos < len(text):
            m = _FTOK.match(text, pos)
            if not m or m.end() == pos:
                raise InputError(where[0], where[1], f"cannot read function {text!r} at {text[pos:]!r}")
            self.toks.append(m.group(m.lastindex))
            pos = m.end()
        self.i, self.text, self.where = 0, text, where

    def peek(self) -> str | None:
        return self.toks[self.i] if self.i < len(self.toks) else None

    def fail(self, msg: str) -> InputError:
        return InputError(self.where[0], self.where[1], f"function {self.text!r}: {msg}")

    def parse(self) -> Expr:
        e = self.or_()
        if self.peek() is not None:
            raise self.fail(f"unexpected {self.peek()!r}")
        return e

    def or_(self) -> Expr:
        args = [self.xor()]
        while self.peek() in ("|", "+"):
            self.i += 1
            args.append(self.xor())
        return args[0] if len(args) == 1 else Op("|", tuple(args))

    def xor(self) -> Expr:
        args = [self.and_()]
        while self.peek() == "^":
            self.i += 1
            args.append(self.and_())
        return args[0] if len(args) == 1 else Op("^", tuple(args))

    def and_(self) -> Expr:
        args = [self.unary()]
        while True:
            p = self.peek()
            if p in ("&", "*"):
                self.i += 1
                args.append(self.unary())
            elif p is not None and (p in ("(", "!") or re.fullmatch(r"[A-Za-z_01]\w*", p)):
                args.append(self.unary())          # juxtaposition is AND in Liberty
            else:
                break
        return args[0] if len(args) == 1 else Op("&", tuple(args))

    def unary(self) -> Expr:
        p = self.peek()
        if p is None:
            raise self.fail("ends early")
        self.i += 1
        if p == "!":
            e: Expr = Op("!", (self.unary(),))
        elif p == "(":
            e = self.or_()
            if self.peek() != ")":
                raise self.fail("missing ')'")
            self.i += 1
        elif p in ("0", "1"):
            e = Const(p == "1")
        elif re.fullmatch(r"[A-Za-z_]\w*", p):
            e = Var(p)
        else:
            raise self.fail(f"unexpected {p!r}")
        while self.peek() == "'":
            self.i += 1
            e = Op("!", (e,))
        return e


@dataclass(frozen=True)
class Function:
    output: str
    expr: Expr

    def inputs(self) -> tuple[str, ...]:
        return tuple(sorted(_vars(self.expr)))

    def __call__(self, values: dict[str, bool]) -> bool:
        return evaluate(self.expr, values)


def _vars(e: Expr) -> set[str]:
    if isinstance(e, Var):
        return {e.name}
    if isinstance(e, Const):
        return set()
    return set().union(*(_vars(a) for a in e.args))


def evaluate(e: Expr, values: dict[str, bool]) -> bool:
    if isinstance(e, Var):
        return bool(values[e.name])
    if isinstance(e, Const):
        return e.value
    a = [evaluate(x, values) for x in e.args]
    if e.op == "!":
        return not a[0]
    if e.op == "&":
        return all(a)
    if e.op == "|":
        return any(a)
    r = False
    for x in a:
        r ^= x
    return r


def parse_function(cell: Cell) -> Function:
    """`Y = !A` -> Function('Y', Op('!', (Var('A'),))); inputs and output checked against the pins."""
    where = (str(cell.path), "function")
    if cell.function.count("=") != 1:
        raise InputError(*where, f"expected '<output> = <expression>', found {cell.function!r}")
    lhs, rhs = (s.strip() for s in cell.function.split("="))
    if lhs not in cell.outputs:
        raise InputError(*where, f"output {lhs!r} is not one of the cell's outputs {list(cell.outputs)}")
    f = Function(lhs, _FParser(rhs, where).parse())
    unknown = set(f.inputs()) - set(cell.inputs)
    if unknown:
        raise InputError(*where, f"names {sorted(unknown)}, not inputs of the cell {list(cell.inputs)}")
    return f


def truth_table(cell: Cell) -> list[tuple[dict[str, bool], bool]]:
    """Every input vector (inputs in pin order, first input most significant) and the output."""
    f = parse_function(cell)
    rows = []
    for bits in itertools.product((False, True), repeat=len(cell.inputs)):
        v = dict(zip(cell.inputs, bits))
        rows.append((v, f(v)))
    return rows


def timing_sense(cell: Cell, pin: str) -> str:
    """Liberty timing_sense of the arc pin -> output, derived from the function by enumeration:
    positive_unate, negative_unate or non_unate (None when the output does not depend on pin)."""
    f = parse_function(cell)
    others = [p for p in cell.inputs if p != pin]
    rises = falls = False
    for bits in itertools.product((False, True), repeat=len(others)):
        v = dict(zip(others, bits))
        lo, hi = f({**v, pin: False}), f({**v, pin: True})
        rises |= (not lo) and hi
        falls |= lo and not hi
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    return "none"


def sensitizing(cell: Cell, pin: str) -> dict[str, bool]:
    """Values of the other inputs under which `pin` toggles the output (first such vector)."""
    f = parse_function(cell)
    others = [p for p in cell.inputs if p != pin]
    for bits in itertools.product((False, True), repeat=len(others)):
        v = dict(zip(others, bits))
        if f({**v, pin: False}) != f({**v, pin: True}):
            return v
    raise InputError(str(cell.path), "function", f"output does not depend on input {pin}")


def to_verilog(e: Expr) -> str:
    if isinstance(e, Var):
        return e.name
    if isinstance(e, Const):
        return "1'b1" if e.value else "1'b0"
    if e.op == "!":
        return f"~{to_verilog(e.args[0])}" if isinstance(e.args[0], (Var, Const)) else f"~({to_verilog(e.args[0])})"
    return "(" + f" {e.op} ".join(to_verilog(a) for a in e.args) + ")"


# ----------------------------------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------------------------------

Specify = dict[tuple[str, str], tuple[float, float]]     # (input, output) -> (rise ns, fall ns)
_SUPPLY_NET = {"VGND": "supply0", "VNB": "supply0", "VPB": "supply1", "VPWR": "supply1"}


def _ports(cell: Cell) -> list[str]:
    """Port list in the kit's order; supply ports only with USE_POWER_PINS (leading commas so the
    guard can drop them)."""
    pins = list(cell.pins)
    if pins[0] in SUPPLY_PINS:
        raise InputError(str(cell.path), "pins", f"first port {pins[0]} is a supply; cannot guard it")
    lines = [f"    {pins[0]}"]
    guarded = False
    for p in pins[1:]:
        sup = p in SUPPLY_PINS
        if sup and not guarded:
            lines.append("`ifdef USE_POWER_PINS")
            guarded = True
        if not sup and guarded:
            lines.append("`endif")
            guarded = False
        lines.append(f"  , {p}")
    if guarded:
        lines.append("`endif")
    return lines


def fmt_ns(x: float) -> str:
    """A delay in ns at the specify block's 1 ps resolution."""
    return f"{round(x / PS_NS) * PS_NS:.3f}"


def verilog_module(cell: Cell, specify: Specify | None = None) -> str:
    """The module `sky130_asy_sc_ulv__<cell>`: kit port order, behaviour from cell.function, and a
    specify block with (rise, fall) delays in ns per arc when `specify` is given."""
    name = load_spec().cell_name(cell.name)
    f = parse_function(cell)
    out = [f"// {name}: {cell.description} Function: {cell.function}",
           "`celldefine", f"module {name} (", *_ports(cell), ");"]
    for p in cell.inputs:
        out.append(f"    input  {p};")
    for p in cell.outputs:
        out.append(f"    output {p};")
    out.append("`ifdef USE_POWER_PINS")
    out += [f"    input  {p};" for p in SUPPLY_PINS]          # as the kit's power-pin models
    out.append("`else")
    out += [f"    {_SUPPLY_NET[p]} {p};" for p in SUPPLY_PINS]
    out.append("`endif")
    expr = to_verilog(f.expr)
    out.append("`ifdef USE_POWER_PINS")
    out.append(f"    assign {f.output} = (VPWR === 1'b1 && VGND === 1'b0) ? {expr} : 1'bx;")
    out.append("`else")
    out.append(f"    assign {f.output} = {expr};")
    out.append("`endif")
    if specify:
        out.append("    specify")
        for (pin, o), (rise, fall) in sorted(specify.items()):
            if o != f.output or pin not in cell.inputs:
                raise InputError(str(cell.path), f"specify {pin}->{o}", "no such arc in the cell")
            # Plain '=>': yosys (without -specify) refuses the polarity forms '-=>'/'+=>'.
            out.append(f"        ({pin} => {o}) = ({fmt_ns(rise)}, {fmt_ns(fall)});  "
                       f"// (rise, fall) ns, {timing_sense(cell, pin)}")
        out.append("    endspecify")
    out.append("endmodule")
    out.append("`endcelldefine")
    return "\n".join(out) + "\n"


def specify_from_liberty(lib, cell: Cell, slew_ns: float | None = None, load_pf: float | None = None) -> Specify:
    """Per arc, cell_rise and cell_fall of the Liberty cell at one input transition and output load
    (default: the spec's SDC input transition and output load), by the tables' bilinear
    interpolation. `lib` is a parsed library group (asyield.liberty.parse/read)."""
    from . import liberty as L
    sdc = load_spec().sdc
    slew = sdc["input_transition_ns"] if slew_ns is None else slew_ns
    load = sdc["output_load_pf"] if load_pf is None else load_pf
    u = L.units(lib)
    k_t, k_c = 1e-9 / u.time, 1e-12 / u.cap            # ns -> lib time unit, pF -> lib cap unit
    name = load_spec().cell_name(cell.name)
    cg = lib.one("cell", name)
    spec: Specify = {}
    for o in cell.outputs:
        for t in cg.one("pin", o).sub("timing"):
            pin = str(t.get("related_pin"))
            rise = L.table(t.one("cell_rise")).at(slew * k_t, load * k_c) / k_t
            fall = L.table(t.one("cell_fall")).at(slew * k_t, load * k_c) / k_t
            spec[(pin, o)] = (rise, fall)
    return spec


SPECIFY_LINE = re.compile(r"\(\s*(\w+)\s*[-+]?=>\s*(\w+)\s*\)\s*=\s*\(\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*\)")


def read_specify(text: str, module: str) -> Specify:
    """The (rise, fall) ns per arc of one module's specify block in a Verilog text."""
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(module), text, re.S)
    if not m:
        raise InputError("<verilog>", module, "no such module")
    return {(a, b): (float(r), float(f)) for a, b, r, f in SPECIFY_LINE.findall(m.group(1))}


def write_library_verilog(cells: Iterable[Cell], liberty_path: Path | None) -> str:
    """The text of views/sky130_asy_sc_ulv.v: every cell's module, specify delays from the
    Liberty file at `liberty_path` (None: no specify blocks)."""
    from . import liberty as L
    lib = L.read(Path(liberty_path)) if liberty_path is not None else None
    spec = load_spec()
    head = [f"// {spec.library}: behavioural models with specify delays",
            f"// from {Path(liberty_path).name if liberty_path else '(no Liberty)'} at input transition "
            f"{spec.sdc['input_transition_ns']:g} ns, output load {spec.sdc['output_load_pf']:g} pF "
            "(bilinear in the NLDM tables).",
            "// Generated by asyield.verilog; do not edit.", TIMESCALE, "`default_nettype none", ""]
    body = []
    for c in cells:
        body.append(verilog_module(c, specify_from_liberty(lib, c) if lib is not None else None))
    return "\n".join(head) + "\n".join(body) + "`default_nettype wire\n"


def specify_step(verilog_path: Path | None = None, liberty_path: Path | None = None,
                 tol_ns: float = PS_NS / 2) -> "StepResult":
    """The committed Verilog's specify delays against the Liberty's (at the spec's SDC point):
    equal to the specify block's 1 ps resolution (`tol_ns` = 0.5 ps)."""
    from . import liberty as L
    from .characterise import liberty_corners
    from .result import StepResult
    from .size import sized_cell
    from .topology import cell_names
    from .paths import REPO
    spec = load_spec()
    vp = Path(verilog_path or REPO / "views" / f"{spec.library}.v")
    if liberty_path is None:
        conds = liberty_corners()
        liberty_path = L.view_path(next((c for c in conds if c.corner.section == "tt"), conds[0]).name)
    text = vp.read_text() if vp.exists() else ""
    if not text:
        return StepResult("verilog specify", False, f"{vp}: missing or empty")
    lib = L.read(Path(liberty_path))
    bad, data = [], {}
    for name in cell_names():
        cell = sized_cell(name)
        want = specify_from_liberty(lib, cell)
        try:
            got = read_specify(text, spec.cell_name(name))
        except InputError as e:
            bad.append(str(e))
            continue
        data[name] = {"verilog": got, "liberty": want}
        if set(got) != set(want):
            bad.append(f"{spec.cell_name(name)}: specify arcs {sorted(got)}, Liberty arcs {sorted(want)}")
            continue
        for arc, (r, f) in want.items():
            gr, gf = got[arc]
            for what, g, w in (("rise", gr, r), ("fall", gf, f)):
                if abs(g - w) > tol_ns + 1e-12:
                    bad.append(f"{spec.cell_name(name)} {arc[0]}->{arc[1]} {what}: specify {g:.3f} ns, "
                               f"Liberty {w:.4f} ns")
    why = "; ".join(bad) if bad else f"specify delays equal {Path(liberty_path).name} within {tol_ns * 1e3:g} ps"
    return StepResult("verilog specify", not bad, why, data)
