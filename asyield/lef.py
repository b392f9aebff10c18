"""LEF: each cell's abstract written by Magic from its GDS, the library LEF assembled from them
(views/sky130_asy_sc_ulv.lef), and a check of a LEF against the layout it describes."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

import gdstk

from .errors import InputError, ToolError
from .extract import clean_for_magic, magic_ports, render, run_magic
from .paths import REPO, hd, run_dir as make_run_dir, write_atomic
from .result import StepResult

VIEWS = REPO / "views"
HEADER = 'VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n'
SUPPLY_ROLES = {            # pin -> (class, use, shape), as the kit's sky130_fd_sc_hd LEF has them
    "VGND": ("inout", "ground", "abutment"),
    "VPWR": ("inout", "power", "abutment"),
    "VNB": ("inout", "ground", "-"),
    "VPB": ("inout", "power", "-"),
}
RAIL_PINS = ("VGND", "VPWR")
# LEF layer -> (drawing, label) keys of tech/sky130A/layers.toml
LEF_LAYERS = {"li1": ("li1.drawing", "li1.label"), "met1": ("met1.drawing", "met1.label"),
              "nwell": ("nwell.drawing", "nwell.label"), "pwell": (None, "pwell.label")}
EPS = 1e-6                 # um2: area below this is nothing (the GDS grid is 5 nm)


def library_lef_path() -> Path:
    from .spec import load_spec
    return VIEWS / f"{load_spec().library}.lef"


def pin_roles(cell) -> list[tuple[str, str, str, str]]:
    """(pin, class, use, shape) for every pin in the kit's order, from the topology."""
    out = []
    for p in cell.pins:
        if p in cell.inputs:
            out.append((p, "input", "signal", "-"))
        elif p in cell.outputs:
            out.append((p, "output", "signal", "-"))
        else:
            out.append((p, *SUPPLY_ROLES[p]))
    return out


def write_lef(gds: Path, top: str, out: Path, run_dir: Path, cell=None) -> Path:
    """Magic writes the LEF of `top` (read from `gds`) to `out`: CLASS CORE, SITE of the template,
    SYMMETRY X Y R90, port classes and uses from the topology (`cell`, default: named by `top`)."""
    from .tech import load_tech
    gds = Path(gds).resolve()
    if not gds.exists():
        raise InputError(gds, "file", "GDS does not exist")
    cell = cell or _cell_of(top, gds)
    clean_for_magic(run_dir)
    preamble = write_atomic(run_dir / "extract_read.tcl", render("magic", "extract_read.tcl", gds=str(gds), top=top))
    pins = " ".join(" ".join(r) for r in pin_roles(cell))
    lef_name = f"{top}.lef"
    script = render("magic", "lef.tcl", preamble=preamble.name, site=str(load_tech().template["site"]),
                    pins=pins, lef=lef_name)
    (run_dir / lef_name).unlink(missing_ok=True)
    log = run_magic(script, run_dir, "lef")
    found = magic_ports(log)
    missing = re.findall(r"^ASYIELD-MISSING-PORT: (\S+)", log, re.M)
    if missing:
        raise InputError(gds, f"port {missing[0]}",
                         f"the layout has no pin labelled {missing[0]} (Magic found {found})")
    extra = [p for p in found if p not in cell.pins]
    if extra:
        raise InputError(gds, f"port {extra[0]}", f"the layout has a pin {extra[0]} the cell does not declare")
    made = run_dir / lef_name
    if not made.exists():
        raise ToolError(f"magic wrote no {made}; see {run_dir / 'lef.log'}")
    write_atomic(Path(out), _obs_without_wells(made.read_text()))
    return Path(out)


def _obs_without_wells(text: str) -> str:
    """Drop nwell/pwell from OBS: `lef write -pinonly` (pins on their labelled li1 shapes only, the
    rest of a signal net, e.g. a met1 track, as obstruction) lists the wells there too, which no
    router obstructs on (the kit's cells obstruct li1 and met1 only)."""
    out, skip, in_obs = [], False, False
    for line in text.splitlines(keepends=True):
        t = line.split()
        if t[:1] == ["OBS"]:
            in_obs = True
        elif t[:1] == ["END"] and in_obs and len(t) == 1:
            in_obs = False
        if in_obs and t[:1] == ["LAYER"]:
            skip = t[1] in ("nwell", "pwell")
            if skip:
                continue
        elif in_obs and skip and t[:1] in (["RECT"], ["POLYGON"]):
            continue
        else:
            skip = False if t[:1] != ["RECT"] else skip
        out.append(line)
    return "".join(out)


def _cell_of(top: str, source: Path):
    from .spec import load_spec
    from .topology import load_cell
    prefix = load_spec().library + "__"
    if not top.startswith(prefix):
        raise InputError(source, top, f"is not a {prefix}* cell: pass the cell")
    return load_cell(top[len(prefix):])


# --------------------------------------------------------------------------- LEF parsing

Rect = tuple[float, float, float, float]


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    rects: list[tuple[str, Rect]] = field(default_factory=list)     # (layer, rect)
    polygons: int = 0


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    foreign: str = ""
    origin: tuple[float, float] | None = None
    size: tuple[float, float] | None = None
    symmetry: str = ""
    site: str = ""
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: list[tuple[str, Rect]] = field(default_factory=list)


@dataclass
class LefLibrary:
    version: str = ""
    macros: dict[str, LefMacro] = field(default_factory=dict)
    sites: list[str] = field(default_factory=list)       # SITE definitions (not SITE references in a MACRO)
    end_library: bool = False


def parse_lef(text: str, source: Path | str = "<lef>") -> LefLibrary:
    """The parts of a cell LEF the checks need (MACRO, PIN, PORT, OBS, SITE definitions)."""
    lib = LefLibrary()
    macro: LefMacro | None = None
    pin: LefPin | None = None
    in_obs = False
    in_port = False
    layer = ""
    in_site_def = ""
    stmts = [s.strip() for s in re.sub(r"#[^\n]*", "", text).replace("\n", " ").split(";")]
    # Blocks (MACRO x, PIN x, PORT, OBS, SITE x) open without ';': split them off the statement.
    for raw in stmts:
        toks = raw.split()
        while toks:
            head = toks[0].upper()
            if in_site_def:
                if head == "END" and len(toks) > 1 and toks[1] == in_site_def:
                    in_site_def = ""
                    toks = toks[2:]
                    continue
                toks = []
                continue
            if macro is None:
                if head == "MACRO":
                    macro = LefMacro(toks[1])
                    lib.macros[macro.name] = macro
                    toks = toks[2:]
                elif head == "SITE":
                    in_site_def = toks[1]
                    lib.sites.append(toks[1])
                    toks = toks[2:]
                elif head == "VERSION":
                    lib.version = toks[1] if len(toks) > 1 else ""
                    toks = []
                elif head == "END" and len(toks) > 1 and toks[1].upper() == "LIBRARY":
                    lib.end_library = True
                    toks = toks[2:]
                else:
                    toks = []
                continue
            if pin is not None:
                if head == "PORT":
                    in_port = True
                    toks = toks[1:]
                elif head == "END" and in_port:
                    in_port = False            # END of a PORT (no name follows)
                    toks = toks[1:]
                elif head == "END":
                    if len(toks) < 2 or toks[1] != pin.name:
                        raise InputError(source, f"PIN {pin.name}", f"ends with END {' '.join(toks[1:2])}")
                    pin = None
                    toks = toks[2:]
                elif head == "DIRECTION":
                    pin.direction = toks[1].upper()
                    toks = []
                elif head == "USE":
                    pin.use = toks[1].upper()
                    toks = []
                elif head == "SHAPE":
                    pin.shape = toks[1].upper()
                    toks = []
                elif head == "LAYER":
                    layer = toks[1]
                    toks = []
                elif head == "RECT":
                    pin.rects.append((layer, _rect(toks[1:], source, pin.name)))
                    toks = []
                elif head == "POLYGON":
                    pin.polygons += 1
                    toks = []
                else:
                    toks = []
                continue
            if in_obs:
                if head == "END":
                    in_obs = False
                    toks = toks[1:]
                elif head == "LAYER":
                    layer = toks[1]
                    toks = []
                elif head == "RECT":
                    macro.obs.append((layer, _rect(toks[1:], source, "OBS")))
                    toks = []
                else:
                    toks = []
                continue
            if head == "PIN":
                pin = LefPin(toks[1])
                macro.pins[pin.name] = pin
                toks = toks[2:]
            elif head == "OBS":
                in_obs = True
                toks = toks[1:]
            elif head == "END":
                if len(toks) < 2 or toks[1] != macro.name:
                    raise InputError(source, f"MACRO {macro.name}", f"ends with END {' '.join(toks[1:2])}")
                macro = None
                toks = toks[2:]
            elif head == "CLASS":
                macro.cls = " ".join(toks[1:]).upper()
                toks = []
            elif head == "FOREIGN":
                macro.foreign = toks[1]
                toks = []
            elif head == "ORIGIN":
                macro.origin = (float(toks[1]), float(toks[2]))
                toks = []
            elif head == "SIZE":
                macro.size = (float(toks[1]), float(toks[3]))
                toks = []
            elif head == "SYMMETRY":
                macro.symmetry = " ".join(toks[1:])
                toks = []
            elif head == "SITE":
                macro.site = toks[1]
                toks = []
            else:
                toks = []
    if macro is not None:
        raise InputError(source, f"MACRO {macro.name}", "has no END")
    return lib


def _rect(nums: list[str], source, entry: str) -> Rect:
    try:
        x0, y0, x1, y1 = (float(v) for v in nums[:4])
    except ValueError:
        raise InputError(source, entry, f"bad RECT {' '.join(nums)}") from None
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def macro_blocks(text: str) -> dict[str, str]:
    """MACRO name -> its text from 'MACRO name' to 'END name' (inclusive)."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", text, re.M | re.S):
        out[m.group(1)] = m.group(0)
    return out


def assemble(cell_lefs: Sequence[str]) -> str:
    """One library LEF: one header, the MACROs sorted by name, END LIBRARY; no SITE definitions."""
    blocks: dict[str, str] = {}
    for text in cell_lefs:
        lib = parse_lef(text)
        if lib.sites:
            raise ToolError(f"a cell LEF defines SITE {lib.sites[0]}: sites come from the kit's tech LEF")
        found = macro_blocks(text)
        if len(found) != 1 or len(lib.macros) != 1:
            raise ToolError(f"a cell LEF must hold one MACRO, found {sorted(lib.macros)}")
        for name, block in found.items():
            if name in blocks:
                raise ToolError(f"MACRO {name} appears twice")
            blocks[name] = block
    return HEADER + "".join(blocks[n] for n in sorted(blocks)) + "END LIBRARY\n"


# --------------------------------------------------------------------------- the check

class _Layout:
    """The flattened top cell of a GDS, by (layer, datatype), with its labels."""

    def __init__(self, gds: Path, top: str | None):
        lib = gdstk.read_gds(str(gds))
        tops = lib.top_level()
        if top is None:
            if len(tops) != 1:
                raise InputError(gds, "top", f"{len(tops)} top cells; name one")
            cell = tops[0]
        else:
            cell = next((c for c in lib.cells if c.name == top), None)
            if cell is None:
                raise InputError(gds, top, "no such cell in the GDS")
        self.top = cell.name
        self.polys: dict[tuple[int, int], list[gdstk.Polygon]] = {}
        for p in cell.get_polygons():          # flattened, paths included
            self.polys.setdefault((p.layer, p.datatype), []).append(p)
        self.labels = [(l.text, (l.layer, l.texttype), tuple(l.origin)) for l in cell.get_labels()]

    def merged(self, ld: tuple[int, int]) -> list[gdstk.Polygon]:
        return gdstk.boolean(self.polys.get(ld, []), [], "or")


def _area(polys) -> float:
    return sum(p.area() for p in polys)


def _box(r: Rect) -> gdstk.Polygon:
    return gdstk.rectangle((r[0], r[1]), (r[2], r[3]))


def _touches(a: gdstk.Polygon, b: gdstk.Polygon) -> bool:
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    if ax1 < bx0 or bx1 < ax0 or ay1 < by0 or by1 < ay0:
        return False
    return _area(gdstk.boolean(a, b, "and")) > EPS


def _nets(lay: _Layout, tech) -> tuple[dict[str, list[gdstk.Polygon]], list[set[tuple[str, int]]]]:
    """Conducting components per LEF layer (merged drawn shapes) and the nets they form, li1 and
    met1 joined where an mcon overlaps both. A net is a set of (layer, component index)."""
    comps = {name: lay.merged(tech.layer(dl)) for name, (dl, _) in LEF_LAYERS.items() if dl}
    parent: dict[tuple[str, int], tuple[str, int]] = {(n, i): (n, i) for n, cs in comps.items() for i in range(len(cs))}

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for via in lay.polys.get(tech.layer("mcon.drawing"), []):
        lo = [("li1", i) for i, c in enumerate(comps["li1"]) if _touches(via, c)]
        hi = [("met1", i) for i, c in enumerate(comps["met1"]) if _touches(via, c)]
        for a in lo:
            for b in hi:
                parent[find(a)] = find(b)
    groups: dict[tuple[str, int], set[tuple[str, int]]] = {}
    for k in parent:
        groups.setdefault(find(k), set()).add(k)
    return comps, list(groups.values())


def lef_check(lef: Path, gds: Path, top: str | None = None, cell=None) -> StepResult:
    """The LEF MACRO of the GDS's cell against its layout: CLASS CORE, SITE of the template (defined
    in the kit's tech LEF, not redefined here), ORIGIN 0 0, SIZE equal to the prBoundary, the pins
    of the topology with their directions and uses, signal pins on li1 only, rails on met1 only and
    spanning the cell, and every pin rectangle on drawn shapes of its layer connected to that pin's
    label."""
    from .tech import load_tech
    tech = load_tech()
    lef, gds = Path(lef), Path(gds)
    lay = _Layout(gds, top)
    cell = cell or _cell_of(lay.top, gds)
    lib = parse_lef(lef.read_text(), lef)
    errs: list[str] = []
    if lib.sites:
        errs.append(f"the LEF defines SITE {', '.join(lib.sites)} (the kit's tech LEF defines the sites)")
    m = lib.macros.get(lay.top)
    if m is None:
        return StepResult("lef check", False, f"{lef}: no MACRO {lay.top}")
    site = str(tech.template["site"])
    if m.cls != "CORE":
        errs.append(f"CLASS is {m.cls or 'missing'}, not CORE")
    if m.site != site:
        errs.append(f"SITE is {m.site or 'missing'}, not {site}")
    if site not in _kit_sites():
        errs.append(f"SITE {site} is not defined in the kit's tech LEF")
    if m.origin != (0.0, 0.0):
        errs.append(f"ORIGIN is {m.origin}, not 0 0")
    if m.foreign != lay.top:
        errs.append(f"FOREIGN is {m.foreign or 'missing'}, not {lay.top}")
    if set(m.symmetry.split()) != {"X", "Y", "R90"}:
        errs.append(f"SYMMETRY is {m.symmetry or 'missing'}, not X Y R90")
    pr = lay.polys.get(tech.layer("prBoundary.boundary"), [])
    if len(pr) != 1:
        errs.append(f"the GDS has {len(pr)} prBoundary shapes, expected 1")
        bw = bh = None
    else:
        (x0, y0), (x1, y1) = pr[0].bounding_box()
        bw, bh = round(x1 - x0, 4), round(y1 - y0, 4)
        if (round(x0, 4), round(y0, 4)) != (0.0, 0.0):
            errs.append(f"the prBoundary starts at ({x0:.3f}, {y0:.3f}), not at the origin")
        if m.size is None or abs(m.size[0] - bw) > 5e-4 or abs(m.size[1] - bh) > 5e-4:
            errs.append(f"SIZE {m.size} differs from the prBoundary {bw} x {bh}")
    # pins of the topology, with direction and use
    roles = {p: (c, u, s) for p, c, u, s in pin_roles(cell)}
    if set(m.pins) != set(roles):
        errs.append(f"PINs {sorted(m.pins)} differ from the cell's pins {sorted(roles)}")
    lef_dir = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
    for name, (cls, use, shape) in roles.items():
        p = m.pins.get(name)
        if p is None:
            continue
        if p.direction != lef_dir[cls] or p.use != use.upper():
            errs.append(f"PIN {name} is DIRECTION {p.direction} USE {p.use}, not {lef_dir[cls]} {use.upper()}")
        if p.polygons:
            errs.append(f"PIN {name} has POLYGON shapes (only RECTs are checked)")
        if not p.rects:
            errs.append(f"PIN {name} has no shape")
            continue
        layers = {l for l, _ in p.rects}
        want = ("li1" if use == "signal" else "met1" if name in RAIL_PINS
                else "nwell" if name == "VPB" else "pwell")
        if layers != {want}:
            errs.append(f"PIN {name} is on {sorted(layers)}, not on {want} only")
        if name in RAIL_PINS and bw is not None:
            yc = 0.0 if name == "VGND" else bh
            if not any(r[0] <= 1e-4 and r[2] >= bw - 1e-4 and r[1] <= yc <= r[3] for l, r in p.rects if l == "met1"):
                errs.append(f"PIN {name} has no met1 rail across the cell at y = {yc:.3f}")
    errs += _pins_on_shapes(m, lay, tech)
    if errs:
        return StepResult("lef check", False, f"{lef.name} MACRO {lay.top}: " + "; ".join(errs),
                          {"lef": str(lef), "gds": str(gds)})
    return StepResult("lef check", True,
                      f"MACRO {lay.top}: CLASS CORE, SITE {site}, "
                      f"SIZE {m.size[0]:.3f} BY {m.size[1]:.3f} = prBoundary, "
                      f"{len(m.pins)} pins on their drawn shapes", {"lef": str(lef), "gds": str(gds)})


def _pins_on_shapes(m: LefMacro, lay: _Layout, tech) -> list[str]:
    """Every pin rectangle lies on drawn shapes of its layer that are connected to the pin's label."""
    comps, nets = _nets(lay, tech)
    nwell = lay.polys.get(tech.layer("nwell.drawing"), [])
    errs = []
    for name, pin in m.pins.items():
        labels = [(ld, xy) for text, ld, xy in lay.labels if text == name]
        if not labels:
            errs.append(f"PIN {name} has no label {name} in the GDS")
            continue
        # the components (any layer) each label of this pin sits on, and the nets they belong to
        mine: set[tuple[str, int]] = set()
        for ld, xy in labels:
            for lname, (_, label_key) in LEF_LAYERS.items():
                if lname in comps and tech.layer(label_key) == ld:
                    for i, c in enumerate(comps[lname]):
                        if gdstk.inside([xy], c)[0]:
                            mine |= next(n for n in nets if (lname, i) in n)
        for layer, r in pin.rects:
            box = _box(r)
            if layer == "pwell":
                # No drawn pwell: the substrate outside nwell. The shape must stay out of nwell and
                # reach the VNB label (its pin shape sits under the label).
                if _area(gdstk.boolean(box, nwell, "and")) > EPS:
                    errs.append(f"PIN {name} pwell RECT {r} overlaps nwell")
                continue
            if layer not in comps:
                errs.append(f"PIN {name} RECT {r} is on {layer}, which the check does not know")
                continue
            on = [comps[layer][i] for l, i in mine if l == layer]
            if not on:
                errs.append(f"PIN {name} RECT {r} on {layer}: no {layer} shape connected to label {name}")
                continue
            off = _area(gdstk.boolean(box, on, "not"))
            if off > EPS:
                errs.append(f"PIN {name} RECT {r} on {layer} lies {off:.4f} um2 off the {layer} shapes of label {name}")
        if any(l == "pwell" for l, _ in pin.rects):
            here = [xy for ld, xy in labels if ld == tech.layer("pwell.label")]
            if not any(gdstk.inside([xy], _box(r))[0] for xy in here for l, r in pin.rects if l == "pwell"):
                errs.append(f"PIN {name} pwell shapes do not reach the label {name}")
    return errs


def _kit_sites() -> set[str]:
    tlef = hd("techlef", "sky130_fd_sc_hd__nom.tlef")
    if not tlef.exists():
        raise ToolError(f"the kit's tech LEF {tlef} is missing")
    return set(re.findall(r"^SITE (\S+)", tlef.read_text(), re.M))


# --------------------------------------------------------------------------- flow

def cell_lef(cell_name: str) -> tuple[Path, Path]:
    """Draw the sized cell (asyield.layout.build) and write its LEF in build/<cell>/lef/.
    Returns (lef, gds)."""
    from .layout import build
    from .size import sized_cell
    lay = build(cell_name)
    d = make_run_dir(cell_name, "lef", "cell")
    out = write_lef(Path(lay.gds), lay.top, d / "out" / f"{lay.top}.lef", d, cell=sized_cell(cell_name))
    return out, Path(lay.gds)


def regenerate_lef(cells: Sequence[str] | None = None) -> str:
    """The library LEF text from every cell under cells/ (or `cells`), freshly drawn and written."""
    from .topology import cell_names
    return assemble([cell_lef(c)[0].read_text() for c in (cells or cell_names())])


def build_lef(cells: Sequence[str] | None = None) -> Path:
    """Write views/<library>.lef (atomic) from every cell under cells/."""
    return write_atomic(library_lef_path(), regenerate_lef(cells))


def lef_consistency(cells: Sequence[str] | None = None) -> StepResult:
    """The committed library LEF equals the regenerated one."""
    path = library_lef_path()
    if not path.exists():
        return StepResult("lef consistency", False, f"{path} does not exist (run build_lef)")
    fresh = regenerate_lef(cells)
    old = path.read_text()
    if old == fresh:
        return StepResult("lef consistency", True, f"{path.name} equals the regenerated LEF")
    import difflib
    diff = list(difflib.unified_diff(old.splitlines(), fresh.splitlines(), "committed", "regenerated",
                                     n=0, lineterm=""))
    return StepResult("lef consistency", False,
                      f"{path.name} differs from the regenerated LEF: {' | '.join(diff[2:6])}")


def lef_step(cell_name: str) -> list[StepResult]:
    """Sign-off for one cell: its fresh LEF checked against its layout, and its MACRO in the
    committed library LEF equal to the fresh one."""
    lef, gds = cell_lef(cell_name)
    res = [lef_check(lef, gds)]
    path = library_lef_path()
    fresh = macro_blocks(lef.read_text())
    committed = macro_blocks(path.read_text()) if path.exists() else {}
    for name, block in fresh.items():
        same = committed.get(name) == block
        res.append(StepResult("lef consistency", same,
                              f"MACRO {name} in {path.name} {'equals' if same else 'differs from'} the regenerated one"
                              + ("" if same or path.exists() else f" ({path} does not exist)")))
    return res
