"""Magic extraction of a cell's layout: the LVS netlist (devices) and the parasitic netlist
(devices plus R from extresist and C to every node), with the .subckt ports in the kit's order."""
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
CACHE_VERSION = "1"            # bump when the way a netlist is written changes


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
    parasitics: bool
    resistors: int
    capacitors: int
    total_cap_f: float
    run_dir: Path
    seconds: float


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
    gds = Path(gds).resolve()
    if not gds.exists():
        raise InputError(gds, "file", "GDS does not exist")
    order = tuple(ports) if ports is not None else _cell_pins(top, gds)
    clean_for_magic(run_dir)
    spice = run_dir / (f"{top}.pex.spice" if parasitics else f"{top}.spice")
    spice.unlink(missing_ok=True)
    preamble = write_atomic(run_dir / "extract_read.tcl", render("magic", "extract_read.tcl", gds=str(gds), top=top))
    script = render("magic", "extract_pex.tcl" if parasitics else "extract.tcl",
                    preamble=preamble.name, spice=spice.name)
    t0 = time.monotonic()
    run_magic(script, run_dir, "extract_pex" if parasitics else "extract")
    seconds = time.monotonic() - t0
    if not spice.exists():
        raise ToolError(f"magic wrote no {spice}; see {run_dir}")
    reorder_ports(spice, top, order, gds)
    net = parse_netlist(spice, top)
    if not net.devices:
        raise ToolError(f"{spice}: Magic extracted no device from {gds}")
    if parasitics and (not net.resistors or not net.capacitors):
        raise ToolError(f"{spice}: the parasitic netlist carries {len(net.resistors)} R and "
                        f"{len(net.capacitors)} C elements; both must be present")
    return ExtractResult(spice=spice, top=top, ports=net.ports, devices=net.devices, parasitics=parasitics,
                         resistors=len(net.resistors), capacitors=len(net.capacitors),
                         total_cap_f=sum(c[3] for c in net.capacitors), run_dir=run_dir, seconds=seconds)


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


def _cache_key(gds: Path, top: str, parasitics: bool, order: Sequence[str]) -> str:
    h = hashlib.sha256()
    for part in (CACHE_VERSION, gds_digest(gds), top, str(parasitics), " ".join(order),
                 (TEMPLATES / "magic/extract_read.tcl").read_text(),
                 (TEMPLATES / "magic" / ("extract_pex.tcl" if parasitics else "extract.tcl")).read_text(),
                 str(kit())):
        h.update(part.encode() + b"\0")
    return h.hexdigest()


def extract_cached(gds: Path, top: str, cell_name: str, parasitics: bool,
                   ports: Sequence[str] | None = None, worker: str | None = None) -> Path:
    """Extraction of `gds` into build/<cell>/extract/[<worker>-]{lvs,pex}/, redone only when the
    layout (its content, not its timestamps) or the scripts changed. Safe to call from parallel
    workers: one lock per folder."""
    order = tuple(ports) if ports is not None else _cell_pins(top, Path(gds))
    name = ("pex" if parasitics else "lvs") if worker is None else f"{worker}-{'pex' if parasitics else 'lvs'}"
    base = BUILD / cell_name / "extract"
    base.mkdir(parents=True, exist_ok=True)
    with open(base / f".{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        key = _cache_key(Path(gds), top, parasitics, order)
        stamp = base / name / "cache.key"
        spice = base / name / (f"{top}.pex.spice" if parasitics else f"{top}.spice")
        if stamp.exists() and spice.exists() and stamp.read_text().strip() == key:
            return spice
        res = extract(Path(gds), top, make_run_dir(cell_name, "extract", name), parasitics, order)
        write_atomic(stamp, key + "\n")
        return res.spice


def extracted(cell_name: str, parasitics: bool = True) -> Path:
    """The sized cell's layout (asyield.layout.build) extracted by Magic: a SPICE file defining
    .subckt <library>__<cell> with ports in the kit's order. Cached by layout content."""
    from .layout import build
    base = BUILD / cell_name / "extract"
    base.mkdir(parents=True, exist_ok=True)
    # One drawing at a time per cell: parallel workers must not rewrite the GDS under each other.
    with open(base / ".build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        lay = build(cell_name)
        return extract_cached(Path(lay.gds), lay.top, cell_name, parasitics)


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
    return out
