"""The plan of a static CMOS cell: fingers, column order, diffusion sharing and routing. Pure: no
geometry and no rule numbers; the drawing (static_cmos.py) passes in what it needs (finger width
limits, the site count of a column count) and turns the plan into shapes.

Columns are vertical poly lines of one input each. Partial columns: a group of width W is drawn as
k equal fingers, k the fewest that fit the template's finger limits and the grid (each group its
own k); input x has F_n(x) nfet and F_p(x) pfet fingers (its groups' k) and occupies
max(F_n, F_p) columns. A full column carries a gate in both rows; in the others only one row
carries a gate, and the other row passes over the column: its slot nets on both sides are one
source/drain region (the diffusion runs under the column unbroken), or the column lies beyond
the row's last gate (the row's diffusion has ended; its slots there are None). Slot s (s = 0..C)
lies left of column s and right of column s-1 and holds one source/drain net in each row. Each
row is an Euler trail through its network's finger graph; the two rows share the column
sequence. A series chain is expanded either with shared internal nets (fingers in parallel between
the same nets) or as stack copies (k copies of the chain with their own internal nodes). Every input order, orientation and expansion is searched (by count,
deterministically) for the fewest sites that route, then the fewest met1 shapes.

Routing resources (met1 only where li1 cannot reach; pins stay on li1):
- rail slots: li1 strap to the rail (n row down, p row up, contact "high" in the p row);
- the output Y: a vertical li1 strap on the track x_Y right of the last column; a Y slot at the
  right end of a row reaches it by a stub;
- Y crossings: an li1 strap through the poly-contact band where both rows have Y at one slot
  (no input pad on either neighbouring column);
- row tracks: n row one met1 track ("m1"); p row a met1 track at contact level ("m1_low"), one
  under the VPWR rail ("m1_high") and an li1 route under the li1 rail ("li_top"); nets on one
  track have spans that do not overlap;
- inputs: a poly pad (poly contact in the npc band, li1 pad = the pin on the column's track) per
  contiguous run of an input's columns; runs of one input joined by met1 in the band
  ("band_met1", one input per cell), by a poly bar above the p row ("top_poly", one input per
  cell, p fingers no wider than the bar allows; the bar reaches a column with a p gate, or one
  where the p row is absent on both sides, its poly running up through the empty p-row region),
  by the n-row met1 track with li1 drops over uncontacted n slots ("n_m1") or by the met1 track
  under VPWR with li1 rising over uncontacted (or absent) p slots ("p_m1").
  With a stack in k fingers and the pfets at one, stack copies alternately mirrored put Y at the
  copies' shared boundaries and a row end, and the pfets take a few columns at one end: e.g.
  nand3_1 n 3 x 0.47, p 0.42 (stack Y-A-B-C-VGND): columns C B A A B C C B A, n slots
  G x y Y y x G x y Y (Y: a stub at the right end, a crossing at slot 3 to the p row's Y), p slots
  P Y P Y then absent (its Y on the p-row met1 track to the strap); B joined on the n-row met1
  track (its three columns have uncontacted n slots on both sides), C by the band met1, A by the
  top bar (its last column rises through the empty p-row region).

Extended search (plan(): only where every search above finds nothing, so a size that drew before
draws as before): a join kind serves several inputs with their spans apart; each Y slot (up to
EXT_Y_SLOTS per row) routes on its own, also on the band's met1 track ("band": the slot's li1 enters
the band where no pad sits beside it) or, from the n row, rising through the band onto a p-row met1
track where the p row is absent ("up_low", "up_high"); routes of one net may share a track; stack
copies are entered in index order (one trail per relabeling) and the row with fewer gates first
passes over no column. It stops EXT_MORE_TRAILS trails after one routes at the fewest sites possible
(so its met1 count is the least found, not proven least). E.g. nand3_1 n 6 x 0.42, p 0.42: columns
A B C C B A A B C C B A A B C C B A, A on the top bar, B on the n-row track, C on the band met1, Y
crossing at slot 0, rising at slots 6 and 12 onto the p row's Y track, a stub at slot 18.
"""
from __future__ import annotations

import itertools
import math
from collections import Counter
from dataclasses import dataclass, field
from typing import Callable

from ..topology import NETWORKS, Cell, Leaf, Network, Parallel, Series

# Search limits (by count, so the result is deterministic).
MAX_FINGERS = 8                 # fingers per input
MAX_TRAILS = 300               # complete joint trails evaluated per expansion
MAX_PAD_CHOICES = 24            # pad placements evaluated per trail
EXT_MORE_TRAILS = 40            # (extended search) trails tried after one routes at the fewest sites
EXT_Y_SLOTS = 4                 # (extended search) a row's Y slots routed one by one up to this many (not the stub's)
EXT_ROUTE_LEAVES = 3000         # (extended search) route combinations evaluated per arrangement
ROWS = ("n", "p")
# (extended search) route resources on another row's track: resource -> (track row, track)
TRACK_OF = {"band": ("b", "band"), "up_low": ("p", "m1_low"), "up_high": ("p", "m1_high")}
OWN_TRACK = {"n": ("m1",), "p": ("m1_low",)}     # a Y route on these reaches the strap by a drop when the strap cannot reach it
ROW_NETWORK = {"n": "pulldown", "p": "pullup"}


class PlanError(Exception):
    """No drawable or routable arrangement (the message says why)."""


@dataclass(frozen=True)
class FingerLimits:
    """Per-finger width limits (width steps) and the rule or reason behind each."""
    lo: dict[str, int]               # row -> smallest finger (the model's bin floor)
    hi: dict[str, int]               # row -> largest finger that fits the template
    hi_why: dict[str, str]           # row -> the rule that sets hi
    p_top_poly: int                  # largest p finger under a poly bar above the p row
    step_um: float                   # one width step (um)
    mixed_ok: bool = True            # neighbouring columns of one row may have different finger widths
    mixed_why: str = ""              # the rules that forbid it


@dataclass(frozen=True)
class Finger:
    """One drawn transistor: a finger of a group."""
    name: str
    row: str              # "n" | "p"
    column: int
    group: str
    d: str
    g: str
    s: str
    b: str
    w_steps: int


@dataclass(frozen=True)
class Pad:
    input: str
    pos: int              # column index; -1 juts left of column 0; C juts right of the last column
    shift: int            # -1 / 0 / +1: moved away from an adjacent pad (a splayed pair)
    run: tuple[int, int]  # first and last column of the run it serves
    pin: bool             # carries the input's pin


@dataclass(frozen=True)
class Join:
    input: str
    kind: str             # "band_met1" | "top_poly" (columns: those rising to the bar) | "n_m1" (n-row met1 track, li1 drops over the gates)
                          # | "p_m1" (the met1 track under VPWR, li1 rises over the p row)
    columns: tuple[int, ...]
    pads: tuple[int, ...]  # pad positions joined (band_met1)


@dataclass(frozen=True)
class Route:
    row: str
    resource: str         # n: "m1"; p: "m1_low" | "m1_high" | "li_top"
    net: str
    slots: tuple[int, ...]
    to_y: bool            # ends on the Y strap (x_Y)
    drop: bool = False    # met1 reaches the Y strap by a vertical jog (the strap cannot reach the track)


@dataclass(frozen=True)
class Plan:
    cell: str
    columns: tuple[str, ...]                  # input per column
    slots: dict[str, tuple[str | None, ...]]  # row -> net per slot (None: beyond the row's last gate)
    gates: dict[str, tuple[bool, ...]]        # row -> the column carries a gate in this row
    contacted: dict[str, tuple[bool, ...]]    # row -> slot contacted
    level: dict[str, tuple[str, ...]]         # row -> "low" | "high" per slot (contact position)
    finger_w: dict[str, tuple[int, ...]]      # row -> diffusion width (steps) per column: the finger's
                                              # at a gate; a passed-over column the widest gate bounding
                                              # its region; 0 beyond the row's last gate
    fingers: dict[str, int]                   # group -> k
    inputs_f: dict[str, int]                  # input -> columns (max(F_n, F_p))
    expansion: dict[str, str]                 # row -> description of the expansion
    pads: tuple[Pad, ...]
    joins: tuple[Join, ...]
    routes: tuple[Route, ...]
    crossings: tuple[int, ...]
    stubs: tuple[str, ...]                    # rows whose last slot is Y (stub to the strap)
    col_track: tuple[int, ...]                # li1 track of each column (a skipped track where widths change)
    y_track: int                              # x_Y = track_x0 + y_track * pitch
    y_limit: dict[str, bool]                  # row -> the row's last slot (contacted, not Y) limits the strap
    sites: int
    met1: int
    transistors: tuple[Finger, ...]

    @property
    def n_columns(self) -> int:
        return len(self.columns)


# --------------------------------------------------------------------------- fingers

def finger_options(w: int, lo: int, hi: int) -> list[int]:
    return [k for k in range(1, MAX_FINGERS + 1) if w % k == 0 and lo <= w // k <= hi]


def drawable_widths(lo: int, hi: int, k_max: int = MAX_FINGERS) -> list[int]:
    """Every width (steps) drawable as k <= k_max equal fingers in [lo, hi]."""
    return sorted({k * f for k in range(1, k_max + 1) for f in range(lo, hi + 1)})


def plan_fingers(cell: Cell, lim: FingerLimits, top_poly_ok: bool = False) -> dict[str, int]:
    """Fingers per group: the fewest k with the group drawable as k equal fingers (each group its own
    k: partial columns let an input's nfet and pfet have different finger counts)."""
    step = lim.step_um
    out: dict[str, int] = {}
    for g in cell.groups:
        row = _row(g)
        lo, hi = lim.lo[row], lim.hi[row]
        w = g.width_steps
        if w < lo:
            raise PlanError(f"group {g.name}: {w * step:.2f} um is below the {row}fet bin floor {lo * step:.2f} um")
        if hi < lo:
            raise PlanError(f"group {g.name} ({row}fet): not drawable: the largest finger the template holds is "
                            f"{hi * step:.2f} um ({lim.hi_why[row]}), below the bin floor {lo * step:.2f} um")
        opts = finger_options(w, lo, hi)
        if not opts:
            ks = [k for k in range(1, MAX_FINGERS + 1) if lo * k <= w <= hi * k]
            if ks:
                why = (f"{w * step:.2f} um does not split into {ks[0]} equal fingers on the "
                       f"{step:.2f} um grid (k fingers need a multiple of k x {step:.2f} um)")
            elif w > hi * MAX_FINGERS:
                why = f"{w * step:.2f} um exceeds {MAX_FINGERS} fingers of {hi * step:.2f} um (the generator's finger limit)"
            else:
                k = math.ceil(w / hi)
                why = (f"one finger is at most {hi * step:.2f} um ({lim.hi_why[row]}) and {k} fingers would be "
                       f"{w / k * step:.3f} um, below the bin floor {lo * step:.2f} um")
            raise PlanError(f"group {g.name} ({row}fet): not drawable: {why}")
        out[g.name] = opts[0]
    return out


def row_fingers(cell: Cell, K: dict[str, int]) -> dict[str, dict[str, int]]:
    """row -> input -> fingers of that input in the row (its group's k)."""
    out: dict[str, dict[str, int]] = {r: {} for r in ROWS}
    for g in cell.groups:
        for x in g.inputs:
            out[_row(g)][x] = K[g.name]
    return out


def input_columns(cell: Cell, K: dict[str, int]) -> dict[str, int]:
    """input -> columns: max(F_n, F_p)."""
    fr = row_fingers(cell, K)
    return {x: max(fr["n"].get(x, 0), fr["p"].get(x, 0)) for x in cell.inputs}


def _row(g) -> str:
    return "n" if g.network == "pulldown" else "p"


# --------------------------------------------------------------------------- finger graphs

def _series_nodes(net: Network, path=()) -> list[tuple]:
    if isinstance(net, Leaf):
        return []
    out = [path] if isinstance(net, Series) else []
    for i, p in enumerate(net.parts):
        out += _series_nodes(p, path + (i,))
    return out


def _leaves_f(net: Network, F: dict[str, int]) -> list[int]:
    if isinstance(net, Leaf):
        return [F[net.input]]
    return [v for p in net.parts for v in _leaves_f(p, F)]


def _node_at(net: Network, path: tuple) -> Network:
    for i in path:
        net = net.parts[i]
    return net


def expansions(net: Network, network: str, out: str, F: dict[str, int]) -> list[tuple[str, list[tuple[str, str, str]]]]:
    """Finger graphs of one network: (description, edges (input, net a, net b)). Each series chain is
    either shared (fingers in parallel between the same nets) or split into k stack copies."""
    _, rail, _, prefix, _ = NETWORKS[network]
    snodes = _series_nodes(net)
    choices = []
    for p in snodes:
        g = math.gcd(*_leaves_f(_node_at(net, p), F))
        choices.append([1] + [k for k in range(2, g + 1) if g % k == 0])
    result = []
    for combo in itertools.product(*choices):
        modes = dict(zip(snodes, combo))
        count = itertools.count(1)
        edges = Edges()

        def walk(n: Network, top: str, bot: str, path: tuple, div: int) -> None:
            if isinstance(n, Leaf):
                edges.extend((n.input, top, bot) for _ in range(F[n.input] // div))
            elif isinstance(n, Parallel):
                for i, p in enumerate(n.parts):
                    walk(p, top, bot, path + (i,), div)
            else:
                k = modes[path]
                for ci in range(k):
                    nodes = [top] + [f"{prefix}{next(count)}" for _ in n.parts[1:]] + [bot]
                    if k > 1:
                        for v in nodes[1:-1]:
                            edges.copy_of[v] = ((path, top, bot), ci)
                    for i, (p, a, b) in enumerate(zip(n.parts, nodes, nodes[1:])):
                        walk(p, a, b, path + (i,), div * k)

        walk(net, out, rail, (), 1)
        desc = ", ".join(f"{'copies x' + str(k) if k > 1 else 'shared'}" for k in combo) or "parallel"
        result.append((desc, edges))
    return result


class Edges(list):
    """A finger graph's edges (input, net a, net b); copy_of: an internal node of a stack copy ->
    (the copied chain, copy index). Copies of one chain are interchangeable."""
    def __init__(self, *a):
        super().__init__(*a)
        self.copy_of: dict[str, tuple] = {}


# --------------------------------------------------------------------------- joint Euler trails

def _key(e):
    x, a, b = e
    return (x, a, b) if a <= b else (x, b, a)


def _trail_possible(cnt: Counter, cur: str) -> bool:
    """The remaining edges form one trail starting at `cur` (connected, parity)."""
    deg: Counter = Counter()
    adj: dict[str, set] = {}
    for (x, a, b), k in cnt.items():
        if k <= 0:
            continue
        deg[a] += k
        deg[b] += k
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    if not deg:
        return True
    if cur not in adj:
        return False
    odd = [v for v, d in deg.items() if d % 2]
    if len(odd) > 2 or (len(odd) == 2 and cur not in odd):
        return False
    seen, todo = {cur}, [cur]
    while todo:
        v = todo.pop()
        for w in adj.get(v, ()):
            if w not in seen:
                seen.add(w)
                todo.append(w)
    return len(seen) == len(adj)


def joint_trails(n_edges, p_edges, order: list[str], starts: dict[str, list[str]], limit: int,
                 columns: dict[str, int] | None = None, no_pass: tuple[str, ...] = (), canonical: bool = False):
    """Column sequences that are an Euler trail in both rows: yields (columns, n slots, p slots,
    gates). `columns`: input -> its columns (max of its finger counts in the two rows; default the
    n row's count). In a column of x a row either takes one of its x edges (a gate) or, when it has
    fewer x fingers left than x has columns left, passes over: the slot on the far side keeps the
    same net (one diffusion region under the column), or, once the row has no edges left and its
    previous column was a gate, the row ends (slot None, nothing drawn beyond)."""
    ncnt0, pcnt0 = Counter(_key(e) for e in n_edges), Counter(_key(e) for e in p_edges)
    if columns is None:
        columns = dict(Counter(e[0] for e in n_edges))
    total = sum(columns.values())
    found = 0
    rank = {x: i for i, x in enumerate(order)}

    # canonical: the copies of a stack chain are interchangeable, so only trails that enter them in
    # index order (one of each set of relabelings)
    copy_of = {**getattr(n_edges, "copy_of", {}), **getattr(p_edges, "copy_of", {})} if canonical else {}
    touched: Counter = Counter()

    def fresh_ok(v):
        if v not in copy_of:
            return True
        key, i = copy_of[v]
        return touched[(key, i)] > 0 or all(touched[(key, j)] > 0 for j in range(i))

    def touch(v, d):
        if v in copy_of:
            touched[copy_of[v]] += d

    def nexts(cnt, cur, x):
        out = []
        if cur is None:
            return out
        for (y, a, b), k in cnt.items():
            if y == x and k > 0 and cur in (a, b):
                nn = b if a == cur else a
                if fresh_ok(nn):
                    out.append(((y, a, b), nn))
        return sorted(out)

    def rem(cnt, x=None):
        return sum(k for (y, _, _), k in cnt.items() if k > 0 and (x is None or y == x))

    def options(cnt, cur, x, left, last_gate, row):
        opts = [(k, nn) for k, nn in nexts(cnt, cur, x)]
        if rem(cnt, x) < left:
            if cur is not None:
                if row not in no_pass:
                    opts.append((None, cur))                 # pass over: the same region
                if rem(cnt) == 0 and last_gate:
                    opts.append((None, None))                # beyond the row's last gate
            else:
                opts.append((None, None))
        return opts

    def dfs(cols, ns, ps, gn, gp, ncnt, pcnt, left):
        nonlocal found
        if found >= limit:
            return
        if len(cols) == total:
            found += 1
            yield tuple(cols), tuple(ns), tuple(ps), {"n": tuple(gn), "p": tuple(gp)}
            return
        prev = cols[-1] if cols else None
        inputs = sorted((x for x, v in left.items() if v > 0), key=lambda x: (x != prev, rank[x]))
        for x in inputs:
            nopts = options(ncnt, ns[-1], x, left[x], bool(gn) and gn[-1], "n")
            popts = options(pcnt, ps[-1], x, left[x], bool(gp) and gp[-1], "p")
            for nk, nn in nopts:
                for pk, pn in popts:
                    if nk is None and pk is None:
                        continue
                    if nk is not None:
                        ncnt[nk] -= 1
                    if pk is not None:
                        pcnt[pk] -= 1
                    if ((nn is None or _trail_possible(ncnt, nn)) and (pn is None or _trail_possible(pcnt, pn))):
                        touch(nn, 1)
                        touch(pn, 1)
                        cols.append(x)
                        ns.append(nn)
                        ps.append(pn)
                        gn.append(nk is not None)
                        gp.append(pk is not None)
                        left[x] -= 1
                        yield from dfs(cols, ns, ps, gn, gp, ncnt, pcnt, left)
                        left[x] += 1
                        for v in (cols, ns, ps, gn, gp):
                            v.pop()
                        touch(nn, -1)
                        touch(pn, -1)
                    if nk is not None:
                        ncnt[nk] += 1
                    if pk is not None:
                        pcnt[pk] += 1
                    if found >= limit:
                        return

    for sn in starts["n"]:
        if not _trail_possible(ncnt0, sn) or not fresh_ok(sn):
            continue
        touch(sn, 1)
        for sp in starts["p"]:
            if not _trail_possible(pcnt0, sp) or not fresh_ok(sp):
                continue
            touch(sp, 1)
            yield from dfs([], [sn], [sp], [], [], Counter(ncnt0), Counter(pcnt0), Counter(columns))
            touch(sp, -1)
        touch(sn, -1)


# --------------------------------------------------------------------------- pads and routing

def _runs(columns: tuple[str, ...]) -> list[tuple[str, int, int]]:
    runs = []
    for c, x in enumerate(columns):
        if runs and runs[-1][0] == x and runs[-1][2] == c - 1:
            runs[-1] = (x, runs[-1][1], c)
        else:
            runs.append((x, c, c))
    return runs


def pad_choices(columns, p_top_poly_ok: bool, limit: int, track_of=None, p_gate=None, p_free=None,
                extended: bool = False):
    """Pad placements: yields (pads, joins). Pads sit on a column of their run (or jut out at the
    ends); two pads on adjacent positions form a splayed pair; no pad has pad neighbours on both
    sides. Inputs in more than one run are joined by band met1 or a top poly bar (one input each).
    p_gate: per column, a p gate there (partial columns; None: all). p_free: per column, the p row
    is absent on both sides of it (its slots there are None: no p diffusion within the column
    pitch). The top poly bar reaches columns with a p gate, and columns where the p row is absent
    (the poly runs up through the empty p-row region); each run of its input needs one such column
    (the run's band poly joins the rest)."""
    C = len(columns)
    runs = _runs(columns)
    by_input: dict[str, list[int]] = {}
    for i, (x, a, b) in enumerate(runs):
        by_input.setdefault(x, []).append(i)
    split = [x for x, r in by_input.items() if len(r) > 1]
    kinds = ["band_met1", "n_m1"] + (["top_poly"] if p_top_poly_ok else [])
    # the p-row met1 join (li1 rises from the pads over the p row to the track under VPWR) is tried
    # after the others, with its own budget, so the arrangements without it are searched as before;
    # then (own budget again) the top poly bar reaching columns where the p row is absent
    phases = [[dict(zip(split, ks)) for ks in itertools.permutations(kinds, len(split))],
              [k for ks in itertools.permutations(kinds + ["p_m1"], len(split)) if "p_m1" in ks
               for k in [dict(zip(split, ks))]]]
    gate_only = p_gate
    if extended:
        # the extended search (only where the one below finds nothing): a join kind may serve more
        # than one input (their spans apart); the bar reaches columns with a p gate or an absent p row
        reach = None if p_gate is None else tuple(a or b for a, b in zip(p_gate, p_free or [False] * C))
        allk = kinds + ["p_m1"]
        opts = sorted((dict(zip(split, ks)) for ks in itertools.product(allk, repeat=len(split))),
                      key=lambda k: (len(set(k.values())) != len(k), sum(v == "p_m1" for v in k.values())))
        yield from _pad_phase(columns, runs, by_input, C, opts, limit * 8, track_of, reach, per_kinds=max(2, limit // 4))
        return
    for kinds_options in phases:
        yield from _pad_phase(columns, runs, by_input, C, kinds_options, limit, track_of, gate_only)
    if p_gate is not None and p_free is not None and p_top_poly_ok and any(p_free):
        reach = tuple(a or b for a, b in zip(p_gate, p_free))
        ext = [k for ks in itertools.permutations(kinds + ["p_m1"], len(split)) if "top_poly" in ks
               for k in [dict(zip(split, ks))]
               if not _bar_reaches(runs, by_input[_tp(k)], gate_only) and _bar_reaches(runs, by_input[_tp(k)], reach)]
        yield from _pad_phase(columns, runs, by_input, C, ext, limit, track_of, reach)


def _tp(kinds: dict[str, str]) -> str:
    return next(x for x, k in kinds.items() if k == "top_poly")


def _bar_reaches(runs, run_ids, reach) -> bool:
    return reach is None or all(any(reach[c] for c in range(runs[i][1], runs[i][2] + 1)) for i in run_ids)


def _pad_phase(columns, runs, by_input, C, kinds_options, limit, track_of, p_gate, per_kinds=None):
    count = 0
    for kinds in kinds_options:
        # top_poly inputs: only one run carries a pad (try each)
        padless_sets = [()]
        tp = [x for x, k in kinds.items() if k == "top_poly"]
        if any(not _bar_reaches(runs, by_input[x], p_gate) for x in tp):
            continue                # the bar must reach every run of its input
        if len(tp) > 1:             # bars side by side: their column spans apart
            spans = sorted((min(c for c in range(C) if columns[c] == x), max(c for c in range(C) if columns[c] == x))
                           for x in tp)
            if any(b[0] <= a[1] for a, b in zip(spans, spans[1:])):
                continue
        if per_kinds is not None:
            # inputs sharing a met1 join kind: a pad on every run, so each input's pads span at
            # least from its first run's end to its last run's start; those must lie apart
            need = {}
            for x, k in kinds.items():
                if k in ("band_met1", "n_m1", "p_m1"):
                    rs = by_input[x]
                    need.setdefault(k, []).append((runs[rs[0]][2], runs[rs[-1]][1]))
            if any(b[0] <= a[1] for v in need.values() for a, b in zip(sorted(v), sorted(v)[1:])):
                continue
        if tp:
            padless_sets = [tuple(r for x, keep in zip(tp, keeps) for r in by_input[x] if r != keep)
                            for keeps in itertools.product(*(by_input[x] for x in tp))]
        for padless in padless_sets:
            n_kinds = 0
            seen = 0
            for pads in _place(runs, C, set(padless), track_of or (lambda q: q + 1)):
                seen += 1
                if per_kinds is not None and seen > 16 * per_kinds:
                    break           # (a bounded look at each set's placements)
                if per_kinds is not None:
                    # inputs sharing a met1 join kind: their pad spans apart
                    sp = {}
                    for x, k in kinds.items():
                        if k in ("band_met1", "n_m1", "p_m1"):
                            q = [p.pos for p in pads if p.input == x]
                            sp.setdefault(k, []).append((min(q), max(q)))
                    if any(b[0] <= a[1] for v in sp.values() for a, b in zip(sorted(v), sorted(v)[1:])):
                        continue
                joins = []
                bad = False
                for x, k in kinds.items():
                    cols = tuple(c for c in range(C) if columns[c] == x
                                 and (k != "top_poly" or p_gate is None or p_gate[c]))
                    jp = tuple(p.pos for p in pads if p.input == x) if k != "top_poly" else ()
                    if k in ("n_m1", "p_m1") and any(q in (-1, C) for q in jp):
                        bad = True          # a jutting pad has no column to drop (raise) its li1 over
                    joins.append(Join(x, k, cols, jp))
                if bad:
                    continue
                yield pads, tuple(joins)
                count += 1
                n_kinds += 1
                if count >= limit:
                    return
                if per_kinds is not None and n_kinds >= per_kinds:
                    break


def _place(runs, C, padless: set[int], track_of):
    """Pad positions by DFS over runs left to right."""
    def options(i):
        x, a, b = runs[i]
        if i in padless:
            return [None]
        opts = list(range(a, b + 1))
        if a == 0:
            opts = [-1] + opts
        if b == C - 1:
            opts = opts + [C]
        return opts

    def dfs(i, placed):
        if i == len(runs):
            yield tuple(placed)
            return
        for pos in options(i):
            if pos is None:
                yield from dfs(i + 1, placed)
                continue
            if placed:
                last = placed[-1]
                if pos <= last.pos:
                    continue
                if track_of(pos) - track_of(last.pos) == 1:
                    # splayed pair: the left one moves left; it must not already be moved right,
                    # and jutting pads are not splayed
                    if last.shift == 1 or last.pos in (-1, C) or pos in (-1, C):
                        continue
                    placed2 = placed[:-1] + [Pad(last.input, last.pos, -1, last.run, last.pin)]
                    x, a, b = runs[i]
                    yield from dfs(i + 1, placed2 + [Pad(x, pos, 1, (a, b), True)])
                    continue
            x, a, b = runs[i]
            yield from dfs(i + 1, placed + [Pad(x, pos, 0, (a, b), True)])

    for pads in dfs(0, []):
        seen: set[str] = set()
        out = []
        for p in pads:
            out.append(Pad(p.input, p.pos, p.shift, p.run, p.input not in seen))
            seen.add(p.input)
        yield tuple(out)


@dataclass
class _Routing:
    routes: list[Route]
    crossings: list[int]
    stubs: list[str]
    met1: int
    levels: dict[str, list[str]]
    contacted: dict[str, list[bool]]
    y_limit: dict[str, bool]


def regions(slots: tuple[str | None, ...], gates: tuple[bool, ...] | None) -> list[int]:
    """Diffusion region id per slot: slots s and s+1 are one region where the row passes over
    column s (no gate there) with the same net on both sides."""
    reg, rid = [], 0
    for i, net in enumerate(slots):
        if i and not (gates is not None and not gates[i - 1] and net is not None and net == slots[i - 1]):
            rid += 1
        reg.append(rid)
    return reg


def route(slots: dict[str, tuple[str, ...]], pads: tuple[Pad, ...], out: str, rails: dict[str, str],
          n_joins: tuple[tuple[int, ...], ...] = (), gates: dict[str, tuple[bool, ...]] | None = None,
          p_joins: tuple[tuple[int, ...], ...] = (), band_joins: tuple[tuple[int, ...], ...] | None = None) -> _Routing | None:
    """Connect every net that appears in more than one diffusion region of a row, and Y everywhere,
    with the fewest met1 shapes; None when the resources cannot. n_joins: pad columns of inputs
    joined on the n-row met1 track (li1 drops from the pads over their gates). gates: row -> gate
    per column (partial columns; None: every column a gate in both rows)."""
    C = len(slots["n"]) - 1
    pad_pos = {p.pos for p in pads}
    reg = {r: regions(slots[r], gates[r] if gates else None) for r in ROWS}
    count = {r: Counter(net for net, _ in {(s, reg[r][i]) for i, s in enumerate(slots[r]) if s is not None})
             for r in ROWS}
    # one contact per region that needs one (a rail, Y, or a net in more than one region of the row),
    # on its last slot (a region of one slot: that slot, as with full columns)
    contacted = {r: [False] * (C + 1) for r in ROWS}
    for r in ROWS:
        for i, net in enumerate(slots[r]):
            last = i == C or reg[r][i + 1] != reg[r][i]
            if net is not None and last and (net in (rails[r], out) or count[r][net] > 1):
                contacted[r][i] = True
    y_slots = {r: [i for i, s in enumerate(slots[r]) if s == out and contacted[r][i]] for r in ROWS}
    y_limit = {r: contacted[r][C] and slots[r][C] != out for r in ROWS}
    internal = [(r, net, tuple(i for i, s in enumerate(slots[r]) if s == net and contacted[r][i]))
                for r in ROWS for net in sorted(count[r]) if net not in (rails[r], out) and count[r][net] > 1]
    crossable = [s for s in range(C + 1) if slots["n"][s] == out and slots["p"][s] == out
                 and contacted["n"][s] and contacted["p"][s]
                 and (s - 1) not in pad_pos and s not in pad_pos]
    XY = C + 1                            # the Y strap's position, right of every slot

    extended = band_joins is not None
    # (extended search) a slot's li1 reaches the band's met1 track where no pad sits beside it
    band_ok = lambda sl: extended and all((s - 1) not in pad_pos and s not in pad_pos for s in sl)
    # (extended search) an n-row slot's li1 rises through the band into the p-row region where the
    # p row is absent at that slot, onto a p-row met1 track
    up_ok = lambda sl: band_ok(sl) and all(slots["p"][s] is None for s in sl)

    def more(r, sl):
        return (["band"] if band_ok(sl) else []) + (["up_low", "up_high"] if r == "n" and up_ok(sl) else [])

    items = []                            # (row, net, slots, options)
    for r, net, sl in internal:
        items.append((r, net, sl, (["m1"] if r == "n" else ["li_top", "m1_low", "m1_high"]) + more(r, sl)))
    for r in ROWS:
        # (extended search: each Y slot on its own route)
        per_slot = extended and sum(1 for s in y_slots[r] if s != C) <= EXT_Y_SLOTS
        for ys in ([(s,) for s in y_slots[r] if s != C] if per_slot else [tuple(y_slots[r])] if y_slots[r] else []):
            opts = [None, "m1"] if r == "n" else [None, "m1_low", "li_top", "m1_high"]
            if r == "p" and y_limit["p"]:
                opts = [None, "m1_low"]
            opts = opts + [o for o in more(r, ys) if not (y_limit["p"] and o in ("up_low", "up_high"))]
            items.append((r, out, ys, opts))
    for cols in n_joins:
        if any(contacted["n"][s] for c in cols for s in (c, c + 1)):
            return None
    for cols in p_joins:                  # li1 rises over the p row: both slots beside uncontacted
        if any(contacted["p"][s] for c in cols for s in (c, c + 1)):
            return None
    best = None

    def pruned():
        """(extended search) the combinations in product order, leaving out those whose spans
        conflict or whose met1 count exceeds the best found so far (they cannot win)."""
        base = [("n", "m1", 2 * min(cols) + 1, 2 * max(cols) + 1, "") for cols in n_joins]
        base += [("p", "m1_high", 2 * min(cols) + 1, 2 * max(cols) + 1, "") for cols in p_joins]
        base += [("b", "band", 2 * min(cols) + 1, 2 * max(cols) + 1, "") for cols in band_joins or ()]

        leaves = [0]

        def rec(i, combo, spans, band_use, met1):
            if best is not None and met1 > best[0][0] or leaves[0] >= EXT_ROUTE_LEAVES:
                return
            if i == len(items):
                leaves[0] += 1
                yield tuple(combo)
                return
            r, net, sl, opts = items[i]
            for res in opts:
                if res is None:
                    yield from rec(i + 1, combo + [res], spans, band_use, met1)
                    continue
                lo, hi = 2 * min(sl), 2 * (XY if net == out else max(sl))
                rk, rs = TRACK_OF.get(res, (r, res))
                if any(r2 == rk and res2 == rs and not (hi < lo2 or hi2 < lo) and not (net and net == net2)
                       for r2, res2, lo2, hi2, net2 in spans):
                    continue
                bu = band_use
                if res == "band":
                    if any(band_use.get(q, net) != net for q in sl):
                        continue
                    bu = {**band_use, **{q: net for q in sl}}
                yield from rec(i + 1, combo + [res], spans + [(rk, rs, lo, hi, net)], bu,
                               met1 + (res in ("m1", "m1_low", "m1_high", "band", "up_low", "up_high")))

        yield from rec(0, [], base, {}, 0)

    for combo in (pruned() if extended else itertools.product(*(it[3] for it in items))):
        # spans in half slots: slot s -> 2s, column c -> 2c + 1, the Y strap -> 2 XY
        spans = [("n", "m1", 2 * min(cols) + 1, 2 * max(cols) + 1, "") for cols in n_joins]
        spans += [("p", "m1_high", 2 * min(cols) + 1, 2 * max(cols) + 1, "") for cols in p_joins]
        spans += [("b", "band", 2 * min(cols) + 1, 2 * max(cols) + 1, "") for cols in band_joins or ()]
        ok = True
        band_use: dict[int, str] = {}
        for (r, net, sl, _), res in zip(items, combo):
            if res is None:
                continue
            lo, hi = 2 * min(sl), 2 * (XY if net == out else max(sl))
            rk, rs = TRACK_OF.get(res, (r, res))
            for r2, res2, lo2, hi2, net2 in spans:
                if r2 == rk and res2 == rs and not (hi < lo2 or hi2 < lo) and not (net and net == net2):
                    ok = False
            spans.append((rk, rs, lo, hi, net))
            if res == "band":
                for i in sl:
                    if band_use.setdefault(i, net) != net:
                        ok = False
        if not ok:
            continue
        # li_top spans must not pass a slot whose li1 rises to the top (VPWR straps, m1_high nets)
        high_slots = {i for i, s in enumerate(slots["p"]) if s == rails["p"] and contacted["p"][i]}
        for (r, net, sl, _), res in zip(items, combo):
            if res == "m1_high" and r == "p" or res == "up_high":
                high_slots |= set(sl)
        rises = {2 * c + 1 for cols in p_joins for c in cols}
        for r, res, lo, hi, net in spans:
            if r == "p" and res == "li_top":
                own = {i for i, s in enumerate(slots["p"]) if s == net and net}
                if any(lo <= 2 * i <= hi and i not in own for i in high_slots) or any(lo <= q <= hi for q in rises):
                    ok = False
        if not ok:
            continue
        # Y connectivity: stubs, row tracks, then the crossings needed
        parent: dict = {}

        def find(a):
            parent.setdefault(a, a)
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a

        def union(a, b):
            parent[find(a)] = find(b)

        nodes = [(r, i) for r in ROWS for i in y_slots[r]] + ["S"]
        for nd in nodes:
            find(nd)
        for r in ROWS:                    # one region: joined by its diffusion
            for i, j in zip(y_slots[r], y_slots[r][1:]):
                if reg[r][i] == reg[r][j]:
                    union((r, i), (r, j))
        stubs = [r for r in ROWS if slots[r][C] == out]
        for r in stubs:
            union((r, C), "S")
        for (r, net, sl, _), res in zip(items, combo):
            if net == out and res is not None:
                for i in sl:
                    union((r, i), "S")
        used_x = []
        for s in [s for s in crossable if band_use.get(s, out) == out]:
            if find(("n", s)) != find(("p", s)):
                union(("n", s), ("p", s))
                used_x.append(s)
        if len({find(nd) for nd in nodes}) != 1:
            continue
        met1 = sum(1 for res in combo if res in ("m1", "m1_low", "m1_high", "band", "up_low", "up_high"))
        drops = sum(1 for (r, net, sl, _), res in zip(items, combo) if net == out and y_limit[r] and res in OWN_TRACK[r])
        key = (met1, drops, len(used_x), sum(1 for res in combo if res == "li_top"))
        if best is None or key < best[0]:
            best = (key, combo, used_x, stubs)
    if best is None:
        return None
    _, combo, used_x, stubs = best
    routes = []
    levels = {"n": ["low"] * (C + 1), "p": ["low"] * (C + 1)}
    for i, s in enumerate(slots["p"]):
        if s == rails["p"]:
            levels["p"][i] = "high"
    for (r, net, sl, _), res in zip(items, combo):
        if res is None:
            continue
        drop = net == out and y_limit[r] and res in OWN_TRACK[r]
        routes.append(Route(r, res, net, sl, net == out, drop))
        if r == "p" and res in ("li_top", "m1_high"):
            for i in sl:
                levels["p"][i] = "high"
    return _Routing(routes, used_x, stubs, best[0][0], levels, contacted, y_limit)


# --------------------------------------------------------------------------- the search

def full_column_fingers(cell: Cell, lim: FingerLimits, K: dict[str, int]) -> dict[str, int] | None:
    """Finger counts with both devices of every input at one count (full columns): per input the
    fewest F >= its groups' own counts that draws every group of it; None when there is none."""
    F: dict[str, int] = {}
    for x in cell.inputs:
        groups = [g for g in cell.groups if x in g.inputs]
        f = max(K[g.name] for g in groups)
        while f <= MAX_FINGERS and not all(g.width_steps % f == 0 and lim.lo[_row(g)] <= g.width_steps // f <= lim.hi[_row(g)]
                                           for g in groups):
            f += 1
        if f > MAX_FINGERS:
            return None
        F[x] = f
    out = {g.name: F[g.inputs[0]] for g in cell.groups}
    if any(F[x] != out[g.name] for g in cell.groups for x in g.inputs):
        return None
    return out


def plan(cell: Cell, lim: FingerLimits, sites_of: Callable[[int, int, int], int]) -> Plan:
    """The arrangement with the fewest sites that routes, then the fewest met1 shapes: each group at
    its own fewest fingers (partial columns); where no arrangement of those routes, every input's
    devices at one finger count (full columns, the older form), when that draws.
    sites_of(columns, y_track, widest n finger in steps) -> sites (from the drawing's geometry)."""
    K = plan_fingers(cell, lim)
    K2 = full_column_fingers(cell, lim, K)
    try:
        pl = _plan(cell, lim, sites_of, K)
    except PlanError as first:
        try:
            if K2 is None or K2 == K:
                raise
            return _plan(cell, lim, sites_of, K2)
        except PlanError:
            pass
        # only where the searches above find nothing: the extended routing resources
        for k in [K] + ([K2] if K2 is not None and K2 != K else []):
            try:
                return _plan(cell, lim, sites_of, k, extended=True)
            except PlanError:
                pass
        raise first from None
    if K2 is not None and K2 != K and bar_rises(pl):
        # the partial-column plan needs a bar column rising through the empty p-row region, which the
        # older search did not have: where the full-column form draws as well, it is kept (the
        # partial plan only where it is strictly better)
        try:
            full = _plan(cell, lim, sites_of, K2)
        except PlanError:
            return pl
        if _rank(full) <= _rank(pl):
            return full
    return pl


def bar_rises(pl: Plan) -> bool:
    """A top poly bar column without a p gate (its poly rises through the empty p-row region)."""
    return any(j.kind == "top_poly" and not all(pl.gates["p"][c] for c in j.columns) for j in pl.joins)


def _rank(pl: Plan) -> tuple:
    return (pl.sites, pl.met1, len(pl.crossings), sum(1 for j in pl.joins if j.kind == "top_poly"))


def _plan(cell: Cell, lim: FingerLimits, sites_of: Callable[[int, int, int], int], K: dict[str, int],
          extended: bool = False) -> Plan:
    out = cell.outputs[0]
    Fr = row_fingers(cell, K)
    F = input_columns(cell, K)
    C = sum(F.values())
    rails = {r: NETWORKS[ROW_NETWORK[r]][1] for r in ROWS}
    per_w = {}
    for g in cell.groups:
        for x in g.inputs:
            per_w[(_row(g), x)] = (g.width_steps // K[g.name], g.name)
    p_top_ok = all(per_w[("p", x)][0] <= lim.p_top_poly for x in cell.inputs)
    exps = {r: expansions(cell.network(ROW_NETWORK[r]), ROW_NETWORK[r], out, Fr[r]) for r in ROWS}
    best = None
    cache: dict = {}
    pad_cache: dict = {}
    n_max = max(w for (r_, _), (w, _) in per_w.items() if r_ == "n")
    lower = sites_of(C, C + 1, n_max)      # (no skipped track, no jutting pad on the right)
    order = list(cell.inputs)
    done = lambda b: b is not None and b[0][:2] == (lower, 0) and not b[0][4]
    if extended:
        # (extended search) at the fewest sites possible, a bounded number of further trails for
        # fewer met1 shapes
        since = [0]

        def done(b):
            if b is None or b[0][0] > lower:
                return False
            since[0] += 1
            return since[0] > EXT_MORE_TRAILS
    stop = False
    for (nd, ne), (pdsc, pe) in itertools.product(exps["n"], exps["p"]):
        starts = {r: sorted({v for e in (ne if r == "n" else pe) for v in e[1:]},
                            key=lambda v: (v != rails[r], v != out, v)) for r in ROWS}
        trails = joint_trails(ne, pe, order, starts, MAX_TRAILS, F)
        if extended:
            # first the trails where the row with fewer gates passes over no column (it takes its
            # gates in adjacent columns at one end and is absent beyond: room for the other row's
            # nets to rise through the band); stack copies entered in order (one of each relabeling)
            minority = min(ROWS, key=lambda r: (len(ne if r == "n" else pe), r))
            trails = itertools.chain(joint_trails(ne, pe, order, starts, MAX_TRAILS, F, no_pass=(minority,), canonical=True),
                                     joint_trails(ne, pe, order, starts, MAX_TRAILS, F, canonical=True))
        for cols, ns, ps, gates in trails:
            sl = {"n": ns, "p": ps}
            # where one row's finger width changes between two gates in neighbouring columns, a taller
            # finger's source/drain needs more room than the pitch gives (lim.mixed_why): skip one
            # track there (a row passing over a column has no gate there: its region is two pitches)
            col_track, t_ = [], 0
            for c in range(C):
                t_ += 1
                if c and not lim.mixed_ok and any(gates[r][c - 1] and gates[r][c] and
                                                  per_w[(r, cols[c - 1])][0] != per_w[(r, cols[c])][0] for r in ROWS):
                    t_ += 1
                col_track.append(t_)
            track_of = lambda q, ct=col_track: 0 if q == -1 else (ct[-1] + 1 if q == C else ct[q])
            p_free = tuple(ps[c] is None and ps[c + 1] is None for c in range(C))
            if extended:
                pk = (cols, gates["p"], p_free, tuple(col_track))
                if pk not in pad_cache:
                    pad_cache[pk] = list(pad_choices(cols, p_top_ok, MAX_PAD_CHOICES, track_of, gates["p"], p_free, True))
                choices = pad_cache[pk]
            else:
                choices = pad_choices(cols, p_top_ok, MAX_PAD_CHOICES, track_of, gates["p"], p_free)
            for pads, joins in choices:
                jut_right = any(p.pos == C for p in pads)
                y_track = col_track[-1] + 1 + (1 if jut_right else 0)
                sites = sites_of(col_track[-1], y_track, n_max)
                if best is not None and sites > best[0][0]:
                    continue
                nj = tuple(j.pads for j in joins if j.kind == "n_m1")
                pj = tuple(j.pads for j in joins if j.kind == "p_m1")
                bj = tuple(j.pads for j in joins if j.kind == "band_met1") if extended else ()
                ck = (cols, ns, ps, gates["n"], gates["p"], frozenset(p.pos for p in pads), nj, pj, bj)
                if ck not in cache:
                    cache[ck] = route(sl, pads, out, rails, nj, gates, pj, bj if extended else None)
                rt = cache[ck]
                if rt is None:
                    continue
                met1 = rt.met1 + sum(1 for j in joins if j.kind in ("band_met1", "n_m1", "p_m1"))
                # (last: a top poly bar reaching a column without a p gate, taken only where it is
                # strictly better than every arrangement without it)
                bar_up = any(j.kind == "top_poly" and not all(gates["p"][c] for c in j.columns) for j in joins)
                key = (sites, met1, len(rt.crossings), sum(1 for j in joins if j.kind == "top_poly"), int(bar_up))
                if best is None or key < best[0]:
                    best = (key, cols, sl, pads, joins, rt, y_track, {"n": nd, "p": pdsc}, tuple(col_track), gates)
                if not extended and done(best):
                    break
            if done(best):
                stop = True
                break
        if stop:
            break
    if best is None:
        raise PlanError(f"{cell.name}: no routable arrangement of {C} columns "
                        f"({', '.join(_cols_desc(x, Fr, F) for x in cell.inputs)}) with the template's routing resources")
    key, cols, sl, pads, joins, rt, y_track, desc, col_track, gates = best
    trs = []
    k_of: Counter = Counter()
    for c, x in enumerate(cols):
        for r in ROWS:
            if not gates[r][c]:
                continue
            w, gname = per_w[(r, x)]
            k_of[(r, x)] += 1
            _, _, bulk, _, dname = NETWORKS[ROW_NETWORK[r]]
            trs.append(Finger(f"{dname}_{x}_{k_of[(r, x)]}", r, c, gname, sl[r][c], x, sl[r][c + 1], bulk, w))
    return Plan(cell=cell.name, columns=tuple(cols), slots=sl, gates=dict(gates),
                contacted={r: tuple(v) for r, v in rt.contacted.items()},
                level={r: tuple(v) for r, v in rt.levels.items()},
                finger_w={r: diffusion_widths(cols, sl[r], gates[r], lambda x, r=r: per_w[(r, x)][0]) for r in ROWS},
                fingers=dict(K), inputs_f=dict(F), expansion=desc, pads=tuple(pads), joins=tuple(joins),
                routes=tuple(rt.routes), crossings=tuple(rt.crossings), stubs=tuple(rt.stubs),
                col_track=col_track, y_track=y_track, y_limit=dict(rt.y_limit), sites=key[0], met1=key[1],
                transistors=tuple(trs))


def _cols_desc(x: str, Fr, F) -> str:
    return f"{x} x{F[x]}" if Fr["n"][x] == Fr["p"][x] else f"{x} x{F[x]} (n {Fr['n'][x]}, p {Fr['p'][x]})"


def diffusion_widths(cols, slots, gates, width_of) -> tuple[int, ...]:
    """Diffusion width per column of one row: a gate's finger width; a passed-over column the widest
    gate bounding its region (so every gate's source/drain continues at least its own width through
    the column); 0 beyond the row's last gate."""
    C = len(cols)
    w = [width_of(cols[c]) if gates[c] else 0 for c in range(C)]
    c = 0
    while c < C:
        if gates[c] or slots[c + 1] is None:
            c += 1
            continue
        e = c
        while e + 1 < C and not gates[e + 1] and slots[e + 2] is not None:
            e += 1
        bound = [w[i] for i in (c - 1, e + 1) if 0 <= i < C and gates[i]]
        for i in range(c, e + 1):
            w[i] = max(bound)
        c = e + 1
    return tuple(w)
