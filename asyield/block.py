"""A routed block of library cells (issue #2 item l): yosys, OpenROAD, OpenSTA, the merged GDS,
Magic and KLayout DRC, Magic extraction and netgen LVS, each step a StepResult.

The block is data (tests/cases/block/block.toml and its RTL); the tool scripts are files under
asyield/templates/block/ that read a config.tcl (or config.json) written into each run folder.
Run folders: build/block/<step>/.
"""
from __future__ import annotations

import json
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template
from typing import Any, Callable, Sequence

from .data import check_keys, load_toml, number
from .errors import InputError, ToolError
from .paths import REPO, hd, kit, run_dir, write_atomic
from .tools import run_tool
from .result import StepResult
from .spec import Spec, load_spec
from .tech import Corner, Tech, load_tech

BLOCK_DIR = REPO / "tests" / "cases" / "block"
BLOCK_TOML = BLOCK_DIR / "block.toml"
TEMPLATES = Path(__file__).resolve().parent / "templates" / "block"
VIEWS = REPO / "views"
CELL = "block"                          # build/block/<step>
TMPDIR = "/tmp"                         # abc and yosys hang on long TMPDIR paths (tool-facts)
KLAYOUT_DRC_THREADS = 2

UNIT_SDC = {"1ns": "ns", "1ps": "ps", "1pF": "pF", "1fF": "fF"}   # Liberty unit -> set_units spelling


# --------------------------------------------------------------------------------------- data

@dataclass(frozen=True)
class Block:
    top: str
    rtl: Path
    floorplan: dict[str, Any]
    pdn: dict[str, Any]
    route: dict[str, Any]
    path: Path


def load_block(path: Path = BLOCK_TOML) -> Block:
    doc = load_toml(path, "asyield.block/1")
    check_keys(path, "top", doc, {"schema", "top", "rtl", "floorplan", "pdn", "route"})
    fp, pdn, rt = doc["floorplan"], doc["pdn"], doc["route"]
    check_keys(path, "floorplan", fp, {"die_area", "core_area", "tap_distance", "tap_master", "fill_masters",
                                       "pin_layers", "place_density"})
    check_keys(path, "pdn", pdn, {"power", "ground", "rail_layer", "rail_width", "strap_layer", "strap_width",
                                  "strap_pitch", "strap_offset"})
    check_keys(path, "route", rt, {"bottom", "top", "threads", "seed"})
    for k in ("die_area", "core_area"):
        v = fp[k]
        if not (isinstance(v, list) and len(v) == 4):
            raise InputError(path, f"floorplan.{k}", f"must be [x0, y0, x1, y1] in um, found {v!r}")
        for x in v:
            number(path, f"floorplan.{k}", x, positive=False)
        if v[2] <= v[0] or v[3] <= v[1]:
            raise InputError(path, f"floorplan.{k}", f"is empty: {v!r}")
    for k in ("rail_width", "strap_width", "strap_pitch"):
        number(path, f"pdn.{k}", pdn[k])
    number(path, "floorplan.tap_distance", fp["tap_distance"])
    rtl = BLOCK_DIR / doc["rtl"] if not Path(doc["rtl"]).is_absolute() else Path(doc["rtl"])
    if not rtl.exists():
        raise InputError(path, "rtl", f"{rtl} does not exist")
    return Block(top=doc["top"], rtl=rtl, floorplan=fp, pdn=pdn, route=rt, path=path)


@dataclass(frozen=True)
class LibraryViews:
    """What the block flow reads of our library."""
    lef: Path
    liberty: dict[str, Path]        # Liberty corner name (e.g. tt_025C) -> Liberty file
    gds: tuple[Path, ...]           # the layout of every library cell the block uses
    cell_spice: tuple[Path, ...]    # LVS reference of every library cell (from the topology files)


def liberty_corners(tech: Tech | None = None) -> tuple[Corner, ...]:
    """The corners with a Liberty view (tech/sky130A/corners.toml, liberty = true)."""
    return tuple(c for c in (tech or load_tech()).corners if c.liberty)


def rc_rules(rc: str) -> Path:
    """The kit's OpenRCX rule file for one RC corner (min, nom, max)."""
    p = kit() / "libs.tech/openlane" / f"rules.openrcx.sky130A.{rc}.calibre"
    if not p.exists():
        raise InputError(p, rc, "the kit has no OpenRCX rules for this RC corner")
    return p


def committed_views(cells: Sequence[str] = ("inv_1",), spec: Spec | None = None) -> LibraryViews:
    """The committed views (views/) and each cell's layout built by asyield.layout; the LVS
    reference is the CDL written from each cell's topology file (asyield.cdl), sized as committed."""
    from . import layout  # built on demand: GDS is never committed
    from .cdl import cdl
    from .size import sized_cell
    s = spec or load_spec()
    lef = VIEWS / f"{s.library}.lef"
    libs = {c.name: VIEWS / f"{s.library}__{c.full(s.vdd)}.lib" for c in liberty_corners()}
    for p in [lef, *libs.values()]:
        if not p.exists():
            raise InputError(p, "views", "committed view missing (build the library views first)")
    gds, spice = [], []
    for name in cells:
        gds.append(Path(layout.build(name).gds))
        spice.append(write_atomic(run_dir(CELL, "cells", fresh=False) / f"{s.cell_name(name)}.spice",
                                  cdl(sized_cell(name))))
    return LibraryViews(lef=lef, liberty=libs, gds=tuple(gds), cell_spice=tuple(spice))


# ---------------------------------------------------------------------------------- scripts

def sdc_text(spec: Spec | None = None) -> str:
    """The block SDC from spec/library.toml [sdc], in the Liberty units of spec [char]."""
    s = spec or load_spec()
    tu, cu = s.char["time_unit"], s.char["cap_unit"]
    for u in (tu, cu):
        if u not in UNIT_SDC:
            raise InputError(s.path, "char", f"unit {u!r} has no SDC spelling ({sorted(UNIT_SDC)})")
    sdc = s.sdc
    fmt = {k: _num(v) for k, v in sdc.items()}
    return Template((TEMPLATES / "block.sdc").read_text()).substitute(
        fmt, clock="vclk", time_unit=tu, cap_unit=cu, time_unit_sdc=UNIT_SDC[tu], cap_unit_sdc=UNIT_SDC[cu])


def _num(v: float) -> str:
    """A number for a tool script: exact to 1e-6 of its unit, no exponent, no trailing zeros."""
    t = f"{v:.6f}".rstrip("0").rstrip(".")
    return "0" if t in ("-0", "") else t


def tcl_config(values: dict[str, Any]) -> str:
    """config.tcl: one `set ::asy(key) {value}` a line; lists become Tcl lists."""
    def word(v: Any) -> str:
        if isinstance(v, (list, tuple)):
            return "{" + " ".join(word(x) for x in v) + "}"
        s = str(v)
        if any(ch in s for ch in "{}\\"):
            raise ValueError(f"value {s!r} cannot be quoted for Tcl")
        return "{" + s + "}" if (" " in s or not s) else s
    return "".join(f"set ::asy({k}) {word(v)}\n" for k, v in values.items())


def _run(cmd: list[str], cwd: Path, log: str, env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    return run_tool(cmd, cwd, log, {"TMPDIR": TMPDIR, **(env or {})})


def _tail(p: subprocess.CompletedProcess, n: int = 6) -> str:
    lines = [l for l in (p.stdout + "\n" + p.stderr).splitlines() if l.strip()]
    errs = [l for l in lines if re.search(r"\b(ERROR|Error|error)\b", l)]
    return " | ".join((errs or lines)[-n:])


# ------------------------------------------------------------------------------------ steps

@dataclass
class Flow:
    """Paths between the steps of one block run."""
    block: Block
    views: LibraryViews
    spec: Spec
    tech: Tech
    netlist: Path | None = None        # yosys output
    sdc: Path | None = None
    odb: Path | None = None
    def_: Path | None = None
    verilog: Path | None = None        # OpenROAD write_verilog (no supplies): for STA
    verilog_pwr: Path | None = None    # write_verilog -include_pwr_gnd: for LVS
    spefs: dict[str, Path] | None = None   # RC corner -> SPEF of the routed block
    gds: Path | None = None            # the merged block GDS
    layout_spice: Path | None = None   # Magic extraction of the merged GDS


def _timed(fn: Callable[..., StepResult]) -> Callable[..., StepResult]:
    def wrap(*a, **k) -> StepResult:
        t0 = time.monotonic()
        r = fn(*a, **k)
        r.data["seconds"] = round(time.monotonic() - t0, 2)
        return r
    wrap.__name__, wrap.__doc__ = fn.__name__, fn.__doc__
    return wrap


def _cell_masters(netlist_text: str, library: str) -> list[str]:
    return re.findall(rf"^\s*({re.escape(library)}__\w+)\s+\S+\s*\(", netlist_text, re.M)


@_timed
def synth(f: Flow) -> StepResult:
    """yosys: RTL -> netlist of library cells (every `~` of the RTL one inverter)."""
    d = run_dir(CELL, "synth")
    inv = f.spec.cell_name("inv_1")
    cfg = {"liberty": f.views.liberty[liberty_corners(f.tech)[0].name], "rtl": f.block.rtl, "top": f.block.top,
           "inv": inv, "not_map": TEMPLATES / "not_map.v", "netlist": d / f"{f.block.top}.v"}
    write_atomic(d / "config.tcl", tcl_config(cfg))
    p = _run(["yosys", "-q", "-l", "yosys.log", "-c", str(TEMPLATES / "synth.tcl")], d, "yosys.out")
    if p.returncode != 0 or not (d / f"{f.block.top}.v").exists():
        return StepResult("synth", False, f"yosys failed (exit {p.returncode}): {_tail(p)}", {"dir": str(d)})
    net = (d / f"{f.block.top}.v").read_text()
    cells = _cell_masters(net, f.spec.library)
    expect = len(re.findall(r"~", re.sub(r"//.*", "", f.block.rtl.read_text())))
    f.netlist = d / f"{f.block.top}.v"
    data = {"dir": str(d), "cells": len(cells), "expected": expect, "netlist": str(f.netlist)}
    if len(cells) != expect or set(cells) != {inv} or re.search(r"^\s*assign\b", net, re.M):
        return StepResult("synth", False, f"yosys mapped {len(cells)} cells {sorted(set(cells))} "
                          f"for {expect} inverters in {f.block.rtl.name}", data)
    return StepResult("synth", True, f"yosys mapped {len(cells)} x {inv}, no generic cell left", data)


@_timed
def place_route(f: Flow) -> StepResult:
    """OpenROAD: floorplan, taps, PDN, placement, routing, fill; DEF, Verilog, ODB."""
    d = run_dir(CELL, "pnr")
    f.sdc = write_atomic(d / f"{f.block.top}.sdc", sdc_text(f.spec))
    fp, pdn, rt = f.block.floorplan, f.block.pdn, f.block.route
    top = f.block.top
    cfg = {
        "tech_lef": hd("techlef", "sky130_fd_sc_hd__nom.tlef"), "hd_lef": hd("lef", "sky130_fd_sc_hd.lef"),
        "lef": f.views.lef, "liberty": f.views.liberty[liberty_corners(f.tech)[0].name],
        "netlist": f.netlist, "top": top, "sdc": f.sdc, "site": f.tech.template["site"],
        "die_area": fp["die_area"], "core_area": fp["core_area"], "tap_distance": fp["tap_distance"],
        "tap_master": fp["tap_master"], "fill_masters": fp["fill_masters"],
        "pin_h": fp["pin_layers"]["horizontal"], "pin_v": fp["pin_layers"]["vertical"],
        "density": fp["place_density"], "seed": rt["seed"],
        **{k: v for k, v in pdn.items()},
        "route_bottom": rt["bottom"], "route_top": rt["top"],
        "odb": d / f"{top}.odb", "def": d / f"{top}.def", "verilog_pwr": d / f"{top}.pwr.v",
        "verilog": d / f"{top}.v",
    }
    write_atomic(d / "config.tcl", tcl_config(cfg))
    p = _run(["openroad", "-no_init", "-no_splash", "-threads", str(rt["threads"]), "-exit",
              str(TEMPLATES / "pnr.tcl")], d, "openroad.log")
    log = p.stdout
    data: dict[str, Any] = {"dir": str(d)}
    m = re.search(r"asy: detailed_route violations (\d+)", log)
    if m:
        data["route_violations"] = int(m.group(1))
    if p.returncode != 0 or "asy: pnr done" not in log:
        return StepResult("place&route", False, f"openroad failed (exit {p.returncode}): {_tail(p)}", data)
    if data.get("route_violations", 1) != 0:
        return StepResult("place&route", False, f"detailed_route left {data.get('route_violations')} violations "
                          f"(see {d / 'route_drc.rpt'})", data)
    f.odb, f.def_, f.verilog, f.verilog_pwr = cfg["odb"], cfg["def"], cfg["verilog"], cfg["verilog_pwr"]
    defs = f.def_.read_text()
    comps = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", defs.split("COMPONENTS", 1)[1].split("END COMPONENTS")[0], re.M)
    masters = [m for _, m in comps]
    data.update(components=len(comps),
                cells=sum(m.startswith(f.spec.library + "__") for m in masters),
                taps=sum(m == fp["tap_master"] for m in masters),
                fills=sum(m in fp["fill_masters"] for m in masters))
    if data["taps"] == 0 or data["fills"] == 0:
        return StepResult("place&route", False, f"no tap or fill cell placed ({data})", data)
    return StepResult("place&route", True, f"routed with 0 DRC violations; {data['cells']} cells, "
                      f"{data['taps']} taps, {data['fills']} fills", data)


def sta_scenes(tech: Tech | None = None) -> list[tuple[str, str]]:
    """(Liberty corner, RC corner) pairs the STA uses, from tech/sky130A/corners.toml."""
    return [(c.name, c.rc) for c in liberty_corners(tech)]


_NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def parse_sta_report(text: str, where: str = "report") -> dict[str, Any]:
    """One report_checks -format full path (times in the Liberty time unit): start and end
    points, arrival, required, slack, and the port-to-port delay (arrival at the output port
    minus arrival at the input port, i.e. without the SDC input delay)."""
    def one(rx: str) -> str:
        m = re.search(rx, text, re.M)
        if not m:
            raise ToolError(f"no {rx!r} in STA {where}")
        return m.group(1)
    t_in = float(one(_NUM + r"\s+[v^]\s+\S+\s+\(in\)"))
    t_out = float(one(_NUM + r"\s+[v^]\s+\S+\s+\(out\)"))
    return {"startpoint": one(r"^Startpoint:\s+(\S+)"), "endpoint": one(r"^Endpoint:\s+(\S+)"),
            "arrival": float(one(_NUM + r"\s+data arrival time")),
            "required": float(one(_NUM + r"\s+data required time")),
            "slack": float(one(_NUM + r"\s+slack \((?:MET|VIOLATED)\)")),
            "path_delay": round(t_out - t_in, 6)}


def judge_slack(slacks: dict[str, float]) -> tuple[bool, str]:
    """The STA gate: every slack (check name -> slack in the Liberty time unit) >= 0."""
    bad = {k: v for k, v in slacks.items() if v < 0}
    if bad:
        return False, "slack VIOLATED: " + ", ".join(f"{k} {v:.4f}" for k, v in bad.items())
    return True, "slack MET: worst " + ", ".join(f"{k} {v:.4f}" for k, v in slacks.items())


@_timed
def parasitics(f: Flow) -> StepResult:
    """OpenROAD extract_parasitics of the routed block at every RC corner a Liberty corner pairs
    with (tech/sky130A/corners.toml), one SPEF each."""
    d = run_dir(CELL, "parasitics")
    rcs = sorted({rc for _, rc in sta_scenes(f.tech)})
    spefs = {rc: d / f"{f.block.top}.{rc}.spef" for rc in rcs}
    write_atomic(d / "config.tcl", tcl_config(
        {"odb": f.odb, "rc_corners": [x for rc in rcs for x in (rc, rc_rules(rc), spefs[rc])]}))
    p = _run(["openroad", "-no_init", "-no_splash", "-exit", str(TEMPLATES / "rcx.tcl")], d, "rcx.log")
    if p.returncode != 0 or not all(s.exists() and s.stat().st_size for s in spefs.values()):
        return StepResult("parasitics", False, f"extract_parasitics failed (exit {p.returncode}): {_tail(p)}",
                          {"dir": str(d)})
    f.spefs = spefs
    return StepResult("parasitics", True, "extract_parasitics wrote " + ", ".join(
        f"{rc} ({rc_rules(rc).name})" for rc in rcs), {"dir": str(d), "spefs": {k: str(v) for k, v in spefs.items()}})


@_timed
def sta(f: Flow, sdc: Path | None = None, step: str = "sta") -> StepResult:
    """OpenSTA per Liberty corner, each with the SPEF of its RC corner: worst setup (max) and
    hold (min) path; passes when every slack is >= 0 and no max slew/capacitance is violated."""
    d = run_dir(CELL, step)
    scenes = sta_scenes(f.tech)
    spefs = f.spefs or {}
    rcs = sorted({rc for _, rc in scenes})
    if set(rcs) - set(spefs):
        return StepResult("sta", False, f"no SPEF for RC corner(s) {sorted(set(rcs) - set(spefs))}", {"dir": str(d)})
    sdc = sdc or f.sdc
    libs = f.views.liberty
    write_atomic(d / "config.tcl", tcl_config({
        "libs": [libs[c] for c, _ in scenes], "netlist": f.verilog, "top": f.block.top,
        "spefs": [x for rc in rcs for x in (rc, spefs[rc])], "sdc": sdc,
        "scenes": [x for c, rc in scenes for x in (c, libs[c], rc)]}))
    p = _run(["sta", "-no_init", "-no_splash", "-exit", str(TEMPLATES / "sta.tcl")], d, "sta.log")
    data: dict[str, Any] = {"dir": str(d), "scenes": {}, "sdc": str(sdc)}
    if p.returncode != 0 or "asy: sta done" not in p.stdout:
        return StepResult("sta", False, f"OpenSTA failed (exit {p.returncode}): {_tail(p)}", data)
    unit_warn = [l for l in (p.stdout + p.stderr).splitlines() if "does not match library" in l]
    if unit_warn:
        return StepResult("sta", False, f"SDC units differ from the Liberty's: {unit_warn[0]}", data)
    slacks: dict[str, float] = {}
    for c, rc in scenes:
        sc: dict[str, Any] = {"rc": rc, "spef": str(spefs[rc]), "liberty": str(libs[c])}
        for kind, check in (("max", "setup"), ("min", "hold")):
            rpt = d / f"sta_{c}_{kind}.rpt"
            sc[check] = parse_sta_report(rpt.read_text(), str(rpt))
            slacks[f"{c} {check}"] = sc[check]["slack"]
        data["scenes"][c] = sc
    ok, why = judge_slack(slacks)
    data["slack_ok"], data["limits_ok"] = ok, True
    for c, _ in scenes:
        limits = (d / f"sta_{c}_limits.rpt").read_text().strip()
        data["scenes"][c]["limit_violations"] = limits
        if "VIOLATED" in limits:
            worst = re.search(r"^(\S+)\s+" + _NUM + r"\s+" + _NUM + r"\s+" + _NUM + r" \(VIOLATED\)", limits, re.M)
            what = (f"{worst.group(1)} {worst.group(3)} > limit {worst.group(2)}") if worst else limits.splitlines()[0]
            ok, data["limits_ok"] = False, False
            why += f"; {c} max slew/capacitance VIOLATED ({limits.splitlines()[0].strip()}: {what})"
    summary = "; ".join(f"{c} ({v['rc']} RC) {v['setup']['startpoint']}->{v['setup']['endpoint']} "
                        f"{v['setup']['path_delay']:.1f}" for c, v in data["scenes"].items())
    unit = f.spec.char["time_unit"]
    return StepResult("sta", ok, f"{why}; worst path: {summary} (times in {unit})", data)


@_timed
def merge_gds(f: Flow) -> StepResult:
    """KLayout: the routed DEF with every cell's own GDS; top pins copied to drawing."""
    d = run_dir(CELL, "gds")
    out = d / f"{f.block.top}.gds"
    cfg = {"def": str(f.def_), "top": f.block.top, "out": str(out),
           "map": str(kit() / "libs.tech/klayout/tech/sky130A.map"),
           "lefs": [str(hd("techlef", "sky130_fd_sc_hd__nom.tlef")), str(hd("lef", "sky130_fd_sc_hd.lef")),
                    str(f.views.lef)],
           "gds": [str(hd("gds", "sky130_fd_sc_hd.gds")), *map(str, f.views.gds)]}
    write_atomic(d / "config.json", json.dumps(cfg, indent=1))
    p = _run(["klayout", "-zz", "-r", str(TEMPLATES / "def2gds.py"), "-rd", f"config={d / 'config.json'}"],
             d, "klayout.log")
    if p.returncode != 0 or not out.exists():
        return StepResult("merge gds", False, f"klayout DEF to GDS failed (exit {p.returncode}): {_tail(p)}",
                          {"dir": str(d)})
    f.gds = out
    m = re.search(r"pins copied (\d+)", p.stdout)
    return StepResult("merge gds", True, f"wrote {out.name}; {m.group(1) if m else '?'} pin shapes copied "
                      "to drawing", {"dir": str(d), "gds": str(out)})


def _magic(script: str, d: Path, cfg: dict[str, Any], log: str) -> subprocess.CompletedProcess:
    write_atomic(d / "config.tcl", tcl_config(cfg))
    return _run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit() / "libs.tech/magic/sky130A.magicrc"),
                 str(TEMPLATES / script)], d, log)


@_timed
def drc_magic(gds: Path, top: str, step: str = "drc_magic") -> StepResult:
    """Magic full DRC of the merged GDS: zero errors."""
    d = run_dir(CELL, step)
    p = _magic("magic_drc.tcl", d, {"gds": gds, "top": top}, "magic.log")
    m = re.search(r"asy: magic drc count (\d+)", p.stdout)
    if not m:
        return StepResult("drc magic", False, f"magic did not report a count (exit {p.returncode}): {_tail(p)}",
                          {"dir": str(d)})
    n = int(m.group(1))
    why = (d / "drc_why.txt").read_text().strip() if (d / "drc_why.txt").exists() else ""
    data = {"dir": str(d), "errors": n, "why": why}
    if n:
        return StepResult("drc magic", False, f"{n} DRC errors (drc style full): "
                          + "; ".join(l for l in why.splitlines() if not l.startswith(" "))[:400], data)
    return StepResult("drc magic", True, "0 DRC errors (drc style full)", data)


def lyrdb_counts(path: Path) -> dict[str, int]:
    """Items per category in a KLayout report database."""
    import xml.etree.ElementTree as ET
    counts: dict[str, int] = {}
    for it in ET.parse(path).getroot().iter("item"):
        cat = (it.findtext("category") or "?").strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


@_timed
def drc_klayout(gds: Path, top: str, step: str = "drc_klayout") -> StepResult:
    """The kit's KLayout deck (sky130A_mr.drc) with feol, beol and offgrid on: zero items."""
    d = run_dir(CELL, step)
    rdb = d / f"{top}.lyrdb"
    deck = kit() / "libs.tech/klayout/drc/sky130A_mr.drc"
    p = _run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}",
              "-rd", f"report={rdb}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
              "-rd", f"thr={KLAYOUT_DRC_THREADS}"], d, "klayout.log")
    if p.returncode != 0 or not rdb.exists():
        return StepResult("drc klayout", False, f"kit KLayout deck failed (exit {p.returncode}): {_tail(p)}",
                          {"dir": str(d)})
    counts = lyrdb_counts(rdb)
    n = sum(counts.values())
    data = {"dir": str(d), "errors": n, "by_rule": counts}
    if n:
        return StepResult("drc klayout", False, f"{n} items in {rdb.name}: "
                          + ", ".join(f"{k} {v}" for k, v in sorted(counts.items())), data)
    return StepResult("drc klayout", True, f"0 items in {rdb.name} (sky130A_mr.drc, feol beol offgrid)", data)


@_timed
def extract(f: Flow) -> StepResult:
    """Magic extraction of the merged block GDS (hierarchical SPICE for LVS)."""
    d = run_dir(CELL, "extract")
    out = d / f"{f.block.top}.spice"
    p = _magic("magic_extract.tcl", d, {"gds": f.gds, "top": f.block.top, "spice": out}, "magic.log")
    if p.returncode != 0 or not out.exists():
        return StepResult("extract", False, f"magic extraction failed (exit {p.returncode}): {_tail(p)}",
                          {"dir": str(d)})
    f.layout_spice = out
    return StepResult("extract", True, f"extracted {out.name}", {"dir": str(d), "spice": str(out)})


LVS_MATCH = "Final result: Circuits match uniquely."
LVS_PROPERTY = "Property errors were found"


def judge_lvs(report: str) -> tuple[bool, str]:
    """netgen exits 0 whatever the result: pass only on a unique match with no property error."""
    finals = [l.strip() for l in report.splitlines() if l.startswith("Final result")]
    if not finals:
        return False, "netgen gave no final result"
    if LVS_PROPERTY in report:
        return False, f"{LVS_PROPERTY} ({finals[-1]})"
    return finals[-1] == LVS_MATCH, finals[-1]


@_timed
def lvs(layout_spice: Path, verilog_pwr: Path, top: str, views: LibraryViews, spec: Spec | None = None,
        step: str = "lvs") -> StepResult:
    """netgen: the extracted block against its power-pin Verilog (ours and the kit's cell SPICE)."""
    s = spec or load_spec()
    d = run_dir(CELL, step)
    report = d / "lvs.report"
    cfg = {"layout_spice": layout_spice, "hd_spice": hd("spice", "sky130_fd_sc_hd.spice"),
           "cell_spice": list(views.cell_spice), "verilog_pwr": verilog_pwr, "top": top,
           "setup": TEMPLATES / "netgen_setup.tcl", "report": report,
           "kit_setup": kit() / "libs.tech/netgen/sky130A_setup.tcl", "library": s.library}
    write_atomic(d / "config.tcl", tcl_config(cfg))
    p = _run(["netgen", "-batch", "source", str(TEMPLATES / "netgen_lvs.tcl")], d, "netgen.log")
    if not report.exists():
        return StepResult("lvs", False, f"netgen wrote no report (exit {p.returncode}): {_tail(p)}", {"dir": str(d)})
    ok, why = judge_lvs(report.read_text())
    return StepResult("lvs", ok, why, {"dir": str(d), "report": str(report)})


# -------------------------------------------------------------------------------------- flow

def new_flow(views: LibraryViews | None = None, block: Block | None = None) -> Flow:
    return Flow(block=block or load_block(), views=views or committed_views(), spec=load_spec(), tech=load_tech())


def run_block(views: LibraryViews | None = None, flow: Flow | None = None) -> list[StepResult]:
    """The whole block flow; stops at the first step whose outputs the next one needs."""
    f = flow or new_flow(views)
    t0 = time.monotonic()
    out: list[StepResult] = []
    for step in (synth, place_route, parasitics, sta, merge_gds):
        r = step(f)
        out.append(r)
        if not r.passed and step is not sta:
            return out
    out.append(drc_magic(f.gds, f.block.top))
    out.append(drc_klayout(f.gds, f.block.top))
    r = extract(f)
    out.append(r)
    if r.passed:
        out.append(lvs(f.layout_spice, f.verilog_pwr, f.block.top, f.views, f.spec))
    write_atomic(run_dir(CELL, "summary", fresh=False) / "results.json", json.dumps(
        {"wall_s": round(time.monotonic() - t0, 2),
         "steps": [{"step": r.step, "passed": r.passed, "why": r.why, "data": r.data} for r in out]},
        indent=1, default=str))
    return out


def block_step(cell: str = "inv_1") -> list[StepResult]:
    """`python -m asyield block inv_1`: the block built from `cell` (the block maps to inv_1, the
    only cell it uses today)."""
    if cell != "inv_1":
        raise InputError(BLOCK_TOML, cell, "the block uses inv_1 only")
    return run_block(committed_views((cell,)))


def main() -> int:
    rs = run_block()
    for r in rs:
        print(f"{r}  [{r.data.get('seconds', 0)} s]")
    return 0 if all(r.passed for r in rs) else 1


if __name__ == "__main__":
    raise SystemExit(main())
