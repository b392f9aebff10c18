"""Magic extraction of a cell's layout: the LVS netlist (devices), the capacitance-only netlist
(devices and C per net) and the parasitic netlist (devices, R from extresist, and the capacitors of
the capacitance-only extraction), with the .subckt ports in the kit's order."""
from __future__ import annotations

import fcntl
import hashlib
import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template
from typing import Sequence

from .errors import InputError, ToolError
from .paths import BUILD, kit, run_dir as make_run_dir, write_atomic
from .tools import run_tool
from .simulate import logical_lines, spice_number
from .result import StepResult

TEMPLATES = Path(__file__).resolve().parent / "templates"
CACHE_VERSION = "3"            # bump when the way a netlist is written changes (2: C from the C-only run)

# What each kind of extraction runs and writes: "lvs" devices only, "cap" devices and C per net,
# "pex" devices and extresist's R with the "cap" run's capacitors attached (attach_capacitors).
_SCRIPTS = {"lvs": ("extract.tcl",), "cap": ("extract_cap.tcl",), "pex": ("extract_pex.tcl", "extract_cap.tcl")}
_SUFFIX = {"lvs": ".spice", "cap": ".cap.spice", "pex": ".pex.spice"}


class _TclTemplate(Template):
    delimiter = "@"


def render(tool: str, name: str, **values: str) -> str:
    """Fill templates/<tool>/<name> (placeholders @name or @{name}). Values go inside Tcl braces,
    so a brace or backslash in one (e.g. in a path) is refused."""
    for k, v in values.items():
        if any(c in str(v) for c in "{}\\"):
            raise InputError(str(v), k, "a brace or backslash cannot be passed to a Tcl script")
    text = (TEMPLATES / tool / name).read_text()
    try:
        return _TclTemplate(text).substitute(values)
    except KeyError as e:
        raise ToolError(f"template {tool}/{name} needs a value for {e}") from None


def run_magic(script: str, run_dir: Path, name: str) -> str:
    """Run one Tcl script in Magic (no graphics, the kit's rc file) in `run_dir`; return the log.
    Magic stops a script at its first Tcl error and still exits 0: the scripts end by printing
    ASYIELD-DONE, and its absence is a failure."""
    rc = kit() / "libs.tech/magic/sky130A.magicrc"
    path = write_atomic(run_dir / f"{name}.tcl", script)
    p = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), path.name], run_dir, f"{name}.log")
    log = p.stdout + "\n--- stderr ---\n" + p.stderr
    m = re.search(r"^ASYIELD-NO-CELL: (.*)$", p.stdout, re.M)
    if m:
        raise ToolError(f"magic: {m.group(1).strip()}; see {run_dir / (name + '.log')}")
    if p.returncode != 0 or "ASYIELD-DONE" not in p.stdout:
        err = [l for l in log.splitlines() if "Error" in l or "error" in l][:3]
        raise ToolError(f"magic failed on {path} (exit {p.returncode}): {' | '.join(err) or 'no ASYIELD-DONE'}; "
                        f"see {run_dir / (name + '.log')}")
    return log


def clean_for_magic(run_dir: Path) -> None:
    """Remove Magic's products of an earlier run (.mag, .ext): Magic prefers stale files to new cells."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for p in list(run_dir.glob("*.mag")) + list(run_dir.glob("*.ext")):
        p.unlink()


def magic_ports(log: str) -> list[str]:
    """The ports Magic found on the cell (printed by extract_read.tcl)."""
    m = re.search(r"^ASYIELD-PORTS: ?(.*)$", log, re.M)
    if not m:
        raise ToolError("magic log has no ASYIELD-PORTS line")
    return m.group(1).split()


# --------------------------------------------------------------------------- netlists

@dataclass(frozen=True)
class Device:
    """One X card Magic wrote: a kit device subcircuit call."""
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    params: dict[str, float] = field(default_factory=dict, compare=False, hash=False)

    @property
    def w(self) -> float:
        return self.params["w"]

    @property
    def l(self) -> float:
        return self.params["l"]


@dataclass(frozen=True)
class Netlist:
    top: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    resistors: tuple[tuple[str, str, str, float], ...]     # (name, node1, node2, ohm)
    capacitors: tuple[tuple[str, str, str, float], ...]    # (name, node1, node2, farad)


@dataclass(frozen=True)
class ExtractResult:
    spice: Path
    top: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    parasitics: bool               # the netlist carries R and C ("pex")
    resistors: int
    capacitors: int
    total_cap_f: float
    run_dir: Path
    seconds: float
    kind: str = "lvs"              # "lvs", "cap" or "pex"


def parse_netlist(path: Path, top: str) -> Netlist:
    """The .subckt `top` of a Magic (or CDL) netlist: ports, X device cards, R and C elements."""
    lines = logical_lines(Path(path).read_text())
    ports: tuple[str, ...] | None = None
    devs, res, caps = [], [], []
    inside = False
    for s in lines:
        tok = s.split()
        low = tok[0].lower()
        if low == ".subckt":
            inside = tok[1] == top
            if inside:
                ports = tuple(t for t in tok[2:] if "=" not in t)
            continue
        if low == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = low[0]
        if kind in "xm":
            pos = [t for t in tok[1:] if "=" not in t]
            params = {}
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    try:
                        params[k.lower()] = spice_number(v)
                    except ValueError:
                        pass
            if len(pos) != 5:
                raise ToolError(f"{path}: device card {tok[0]} has {len(pos)} positional fields, "
                                "expected 4 nodes and a model")
            devs.append(Device(tok[0], pos[4], pos[0], pos[1], pos[2], pos[3], params))
        elif kind == "r":
            res.append((tok[0], tok[1], tok[2], spice_number(tok[3])))
        elif kind == "c":
            caps.append((tok[0], tok[1], tok[2], spice_number(tok[3])))
    if ports is None:
        raise ToolError(f"{path}: no .subckt {top}")
    return Netlist(top, ports, tuple(devs), tuple(res), tuple(caps))


def reorder_ports(path: Path, top: str, order: Sequence[str], source: Path | str) -> tuple[str, ...]:
    """Rewrite the `.subckt top ...` header of `path` with the ports in `order`, body untouched.
    Every port in `order` must be one Magic wrote, and no other (InputError naming `source`,
    the layout the netlist came from)."""
    text = Path(path).read_text()
    lines = text.splitlines(keepends=True)
    start = next((i for i, l in enumerate(lines)
                  if l.split()[:1] and l.split()[0].lower() == ".subckt" and l.split()[1:2] == [top]), None)
    if start is None:
        raise ToolError(f"{path}: no .subckt {top}")
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    header = " ".join(l.strip().lstrip("+").strip() for l in lines[start:end]).split()
    found = [t for t in header[2:] if "=" not in t]
    missing = [p for p in order if p not in found]
    extra = [p for p in found if p not in order]
    if missing:
        raise InputError(source, f"port {missing[0]}",
                         f"the layout has no pin labelled {missing[0]} (Magic extracted ports {found})")
    if extra:
        raise InputError(source, f"port {extra[0]}",
                         f"the layout has a pin {extra[0]} the cell does not declare (expected {list(order)})")
    params = [t for t in header[2:] if "=" in t]
    new = " ".join([header[0], top, *order, *params]) + "\n"
    write_atomic(Path(path), "".join(lines[:start]) + new + "".join(lines[end:]))
    return tuple(order)


# --------------------------------------------------------------------------- extraction

def extract(gds: Path, top: str, run_dir: Path, parasitics: bool,
            ports: Sequence[str] | None = None) -> ExtractResult:
    """Extract `top` from `gds` with Magic in `run_dir` (which should be clean: Magic prefers stale
    files). Writes <top>.spice (LVS) or <top>.pex.spice (parasitics); ports in `ports` order
    (default: the cell's pins in the kit's order, from the topology named by `top`)."""
    return _extract(gds, top, run_dir, "pex" if parasitics else "lvs", ports)


def extract_capacitance(gds: Path, top: str, run_dir: Path,
                        ports: Sequence[str] | None = None) -> ExtractResult:
    """The capacitance-only netlist <top>.cap.spice (devices, C per net, no R) in `run_dir`."""
    return _extract(gds, top, run_dir, "cap", ports)


def wire_capacitance(gds: Path, top: str, run_dir: Path, ports: Sequence[str]) -> float:
    """Total capacitance (F) of a layout without devices (a drawn wire, for a bench's interconnect),
    from a capacitance-only Magic run in `run_dir`: every C card of its netlist summed."""
    gds = Path(gds).resolve()
    if not gds.exists():
        raise InputError(gds, "file", "GDS does not exist")
    spice = _magic_netlist(gds, top, run_dir, _SCRIPTS["cap"][0], _SUFFIX["cap"], tuple(ports))
    net = parse_netlist(spice, top)
    if net.devices or not net.capacitors:
        raise ToolError(f"{spice}: a wire extracts to C cards only; found {len(net.devices)} devices and "
                        f"{len(net.capacitors)} C cards")
    return sum(c[3] for c in net.capacitors)


def _extract(gds: Path, top: str, run_dir: Path, kind: str, ports: Sequence[str] | None) -> ExtractResult:
    gds = Path(gds).resolve()
    if not gds.exists():
        raise InputError(gds, "file", "GDS does not exist")
    order = tuple(ports) if ports is not None else _cell_pins(top, gds)
    t0 = time.monotonic()
    spice = _magic_netlist(gds, top, run_dir, _SCRIPTS[kind][0], _SUFFIX[kind], order)
    if kind == "pex":
        # extresist's C cards count every coupling twice: take the capacitors from a capacitance-only
        # run of Magic in a folder of its own (its .ext must not be the one extresist rewrote).
        cap = _magic_netlist(gds, top, run_dir / "conly", _SCRIPTS["cap"][0], _SUFFIX["cap"], order)
        attach_capacitors(spice, cap, top)
    seconds = time.monotonic() - t0
    net = parse_netlist(spice, top)
    _check_kind(net, spice, gds, kind)
    return ExtractResult(spice=spice, top=top, ports=net.ports, devices=net.devices, parasitics=kind == "pex",
                         resistors=len(net.resistors), capacitors=len(net.capacitors),
                         total_cap_f=sum(c[3] for c in net.capacitors), run_dir=run_dir, seconds=seconds,
                         kind=kind)


def _magic_netlist(gds: Path, top: str, run_dir: Path, script: str, suffix: str, order: tuple[str, ...]) -> Path:
    """One Magic run of templates/magic/<script> in a cleaned `run_dir`: <top><suffix>, ports in `order`."""
    clean_for_magic(run_dir)
    spice = run_dir / f"{top}{suffix}"
    spice.unlink(missing_ok=True)
    preamble = write_atomic(run_dir / "extract_read.tcl", render("magic", "extract_read.tcl", gds=str(gds), top=top))
    name = script.removesuffix(".tcl")
    run_magic(render("magic", script, preamble=preamble.name, spice=spice.name), run_dir, name)
    if not spice.exists():
        raise ToolError(f"magic wrote no {spice}; see {run_dir}")
    reorder_ports(spice, top, order, gds)
    return spice


def _check_kind(net: Netlist, spice: Path, gds: Path, kind: str) -> None:
    """A netlist carries what its kind promises: devices; R and C (pex); C and no R (cap)."""
    if not net.devices:
        raise ToolError(f"{spice}: Magic extracted no device from {gds}")
    want_r = {"lvs": False, "cap": False, "pex": True}[kind]
    if kind != "lvs" and (bool(net.resistors) != want_r or not net.capacitors):
        raise ToolError(f"{spice}: the {kind} netlist carries {len(net.resistors)} R and "
                        f"{len(net.capacitors)} C elements; it must carry C{' and R' if want_r else ' and no R'}")


# --------------------------------------------------------------------------- capacitors

def net_of(node: str) -> str:
    """The net a node of an extresist netlist belongs to: <net>.t<k> and <net>.n<k> are <net>. An
    unlabelled net is `a_153_74#` in ext2spice's plain netlists and `a_153_74.t0` in extresist's
    (the '#' dropped), so the '#' is not part of the net's name here."""
    m = re.fullmatch(r"(.+)\.[tn]\d+", node)
    return (m.group(1) if m else node).rstrip("#")


def _nodes(net: Netlist) -> list[str]:
    """Every node a netlist names, in a fixed order: ports, device terminals, R ends, C ends."""
    seen = list(net.ports) + [t for d in net.devices for t in (d.d, d.g, d.s, d.b)]
    seen += [n for r in net.resistors for n in r[1:3]] + [n for c in net.capacitors for n in c[1:3]]
    return list(dict.fromkeys(seen))


def _node_for(net_name: str, nodes: Sequence[str], source: Path) -> str:
    """The node of the R+C netlist a capacitor of net `net_name` is attached to. The capacitance-only
    netlist has one node per net, so the net's capacitance is lumped on one node: the node named
    like the net (the port node, where the pin label sits and a bench drives or loads the cell;
    or the net itself where extresist did not split it), else the first node of the net in
    `nodes` order. Lumping moves C across at most a few hundred ohms: sub-ps RC against ns delays."""
    if net_name in nodes:
        return net_name
    for n in nodes:
        if net_of(n) == net_of(net_name):
            return n
    raise ToolError(f"{source}: the capacitance-only netlist has a net {net_name} the R+C netlist does not")


def _replace_caps(text: str, top: str, cards: Sequence[str]) -> str:
    """`text` with the C cards (and their + continuations) of .subckt `top` replaced by `cards`."""
    out: list[str] = []
    inside = dropping = False
    for line in text.splitlines(keepends=True):
        tok = line.split()
        first = tok[0].lower() if tok else ""
        if first == ".subckt":
            inside = tok[1:2] == [top]
        if inside and first == ".ends":
            out += [c + "\n" for c in cards]
            inside = False
        if first.startswith("+") and dropping:
            continue
        dropping = inside and first.startswith("c")
        if not dropping:
            out.append(line)
    return "".join(out)


def attach_capacitors(rc_spice: Path, cap_spice: Path, top: str) -> int:
    """Rewrite `rc_spice` (extresist's, whose C cards count every coupling capacitor twice) with
    the capacitors of the capacitance-only netlist `cap_spice` instead, each end on one node of
    its net (_node_for). Returns the number of capacitors written."""
    rc, cap = parse_netlist(rc_spice, top), parse_netlist(cap_spice, top)
    nodes = _nodes(rc)
    cards = [f"C{i} {_node_for(a, nodes, rc_spice)} {_node_for(b, nodes, rc_spice)} {v:.7g}"
             for i, (_, a, b, v) in enumerate(cap.capacitors)]
    write_atomic(Path(rc_spice), _replace_caps(Path(rc_spice).read_text(), top, cards))
    return len(cards)


def cap_totals(net: Netlist) -> dict[str, float]:
    """Each net's total capacitance (F): every capacitor touching one of its nodes, a coupling
    capacitor counted on both of its nets (once if both ends are on the same net)."""
    out: dict[str, float] = {}
    for _, a, b, v in net.capacitors:
        for n in {net_of(a), net_of(b)}:
            out[n] = out.get(n, 0.0) + v
    return out


def caps_agree(pex_spice: Path, conly_spice: Path, top: str, rel: float = 0.01) -> StepResult:
    """Every net's total capacitance in the parasitic netlist is the capacitance-only extraction's
    within `rel` (a coupling counted again to substrate, or one lost, shows on its nets)."""
    got = cap_totals(parse_netlist(Path(pex_spice), top))
    want = cap_totals(parse_netlist(Path(conly_spice), top))
    rows = {n: (got.get(n, 0.0), want.get(n, 0.0)) for n in sorted(set(got) | set(want))}
    bad = [f"{n} {g * 1e15:.4f} fF vs {w * 1e15:.4f} fF" for n, (g, w) in rows.items() if abs(g - w) > rel * w]
    if bad:
        return StepResult("capacitance totals", False,
                          f"{len(bad)} net(s) differ from the capacitance-only extraction by more than "
                          f"{rel:.0%}: {'; '.join(bad)}", {"totals": rows})
    return StepResult("capacitance totals", True,
                      f"all {len(rows)} nets' total capacitance within {rel:.0%} of the capacitance-only "
                      "extraction", {"totals": rows})


def _cell_pins(top: str, source: Path) -> tuple[str, ...]:
    from .spec import load_spec
    from .topology import load_cell
    prefix = load_spec().library + "__"
    if not top.startswith(prefix):
        raise InputError(source, top, f"is not a {prefix}* cell: pass the port order explicitly")
    return load_cell(top[len(prefix):]).pins


def gds_digest(gds: Path) -> str:
    """sha256 of a GDS stream without its BGNLIB/BGNSTR timestamps (the same layout written twice
    hashes the same)."""
    data = Path(gds).read_bytes()
    h = hashlib.sha256()
    i = 0
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        rtype = data[i + 2]
        if n < 4:
            break
        h.update(data[i:i + 4])
        if rtype not in (0x01, 0x05):          # BGNLIB, BGNSTR carry modification/access dates
            h.update(data[i + 4:i + n])
        i += n
    return h.hexdigest()


def _cache_key(gds: Path, top: str, kind: str, order: Sequence[str]) -> str:
    h = hashlib.sha256()
    scripts = [(TEMPLATES / "magic" / s).read_text() for s in ("extract_read.tcl", *_SCRIPTS[kind])]
    for part in (CACHE_VERSION, gds_digest(gds), top, kind, " ".join(order), *scripts, str(kit())):
        h.update(part.encode() + b"\0")
    return h.hexdigest()


def extract_cached(gds: Path, top: str, cell_name: str, parasitics: bool,
                   ports: Sequence[str] | None = None, worker: str | None = None) -> Path:
    """Extraction of `gds` into build/<cell>/extract/[<worker>-]{lvs,pex}/, redone only when the
    layout (its content, not its timestamps) or the scripts changed. Safe to call from parallel
    workers: one lock per folder."""
    return _cached(gds, top, cell_name, "pex" if parasitics else "lvs", ports, worker)


def _cached(gds: Path, top: str, cell_name: str, kind: str,
            ports: Sequence[str] | None = None, worker: str | None = None) -> Path:
    order = tuple(ports) if ports is not None else _cell_pins(top, Path(gds))
    name = kind if worker is None else f"{worker}-{kind}"
    base = BUILD / cell_name / "extract"
    base.mkdir(parents=True, exist_ok=True)
    with open(base / f".{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        key = _cache_key(Path(gds), top, kind, order)
        stamp = base / name / "cache.key"
        spice = base / name / f"{top}{_SUFFIX[kind]}"
        if stamp.exists() and spice.exists() and stamp.read_text().strip() == key:
            return spice
        res = _extract(Path(gds), top, make_run_dir(cell_name, "extract", name), kind, order)
        write_atomic(stamp, key + "\n")
        return res.spice


def extracted(cell_name: str, parasitics: bool = True) -> Path:
    """The sized cell's layout (asyield.layout.build) extracted by Magic: a SPICE file defining
    .subckt <library>__<cell> with ports in the kit's order. Cached by layout content."""
    return _extracted(cell_name, "pex" if parasitics else "lvs")


def extracted_capacitance(cell_name: str) -> Path:
    """The sized cell's capacitance-only netlist, from a Magic run of its own (build/<cell>/extract/cap),
    not the one the parasitic netlist took its capacitors from."""
    return _extracted(cell_name, "cap")


def _extracted(cell_name: str, kind: str) -> Path:
    from .layout import build
    base = BUILD / cell_name / "extract"
    base.mkdir(parents=True, exist_ok=True)
    # One drawing at a time per cell: parallel workers must not rewrite the GDS under each other.
    with open(base / ".build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        lay = build(cell_name)
        return _cached(Path(lay.gds), lay.top, cell_name, kind)


def extract_step(cell_name: str) -> list[StepResult]:
    """For the command line: the sized cell's LVS and parasitic netlists, with what they carry."""
    out = []
    for pex in (False, True):
        t0 = time.monotonic()
        path = extracted(cell_name, parasitics=pex)
        net = parse_netlist(path, path.name.split(".")[0])
        out.append(StepResult("magic extract", True,
                              f"{'parasitic' if pex else 'LVS'} netlist {path}: ports {' '.join(net.ports)}, "
                              f"{len(net.devices)} devices, {len(net.resistors)} R, {len(net.capacitors)} C "
                              f"({time.monotonic() - t0:.2f} s)"))
    from .spec import load_spec
    top = load_spec().cell_name(cell_name)
    out.append(caps_agree(extracted(cell_name, parasitics=True), extracted_capacitance(cell_name), top))
    return out
