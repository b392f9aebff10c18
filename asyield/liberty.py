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
