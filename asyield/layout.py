"""Layout: gdstk draws a cell from the rule table on the hd template.

Every dimension comes from tech/sky130A/rules.toml (by kit rule id) or template.toml; no rule
number stands here. Geometry is computed in integer nanometres (the 5 nm grid) and converted to
um only at the GDS boundary.

Rules are read through a `Rules` recorder that tells the two ways a rule is used apart:
- `bind`: the rule sets a drawn dimension (loosening it one grid step changes the drawing and
  must make DRC fail: tests/test_30_drc.py);
- `check`: the drawing has slack against the rule; the generator verifies the slack and refuses
  to draw (LayoutError naming the rule) when it is gone.

The "inverter" template: one nfet and one pfet in series between the rails, input A on a poly
contact in the npc band, output Y on li1; lvtn inset from the side edges by lvtn.9 so it keeps
clear of a neighbour's hvtp (kit taps and fills draw hvtp 1.25..2.72), and an hvtp band of
width hvtp.1 along the VPWR rail so hvtp stays one strip along the rail in flipped rows.
"""
from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .errors import AsyError, InputError
from .paths import run_dir
from .spec import load_spec
from .tech import Tech, load_tech
from .topology import Cell

NM = 1000  # nm per um


class LayoutError(AsyError):
    """The generator cannot draw the cell legally (names the rule that has no slack)."""


@dataclass
class Rules:
    """Reads rules (in nm) and records how each is used."""
    tech: Tech
    binds: set[str] = field(default_factory=set)
    checks: set[str] = field(default_factory=set)

    def bind(self, rid: str) -> int:
        self.binds.add(rid)
        return nm(self.tech.rule(rid))

    def check(self, rid: str, have: float, need_rule_factor: float = 1.0, what: str = "") -> None:
        """Verify `have` (nm, or nm2 for area) >= the rule; record it as a checked rule."""
        self.checks.add(rid)
        r = self.tech.rules[rid]
        need = r.value * (NM * NM if r.kind == "area" else NM) * need_rule_factor
        if have + 1e-6 < need:
            unit = "um2" if r.kind == "area" else "um"
            div = NM * NM if r.kind == "area" else NM
            raise LayoutError(f"{rid} ({r.what}): {what} is {have / div:.3f} {unit}, "
                              f"rule {need / div:.3f} {unit}")


def nm(um: float) -> int:
    return int(round(um * NM))


def up(v: int, grid: int) -> int:
    """Round up to the grid."""
    return int(math.ceil(v / grid) * grid)


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass(frozen=True)
class LayoutResult:
    gds: Path
    top: str
    width: float                  # um
    height: float                 # um
    widths: dict[str, float]      # device group -> W (um)
    binds: frozenset[str]         # rules that set a dimension
    checks: frozenset[str]        # rules verified with slack


@dataclass
class Drawing:
    boxes: list[Box] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Box:
        b = Box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.boxes.append(b)
        return b

    def pin(self, net: str, box: Box, pin_layer: str, label_layer: str, at: tuple[int, int]) -> None:
        self.add(pin_layer, box.x0, box.y0, box.x1, box.y1)
        self.labels.append(Label(label_layer, net, *at))


def half_down(v: int, grid: int) -> int:
    """Half a spacing rule, rounded down to the grid: each of two abutting cells keeps this much
    from the shared edge. The kit's values halve onto the grid (tests/test_20_layout.py); a
    loosened value that does not is drawn short, so DRC sees it."""
    return (v // 2) // grid * grid


def _inverter(cell: Cell, tech: Tech, r: Rules) -> tuple[Drawing, int]:
    """Draw the inverter template; return the drawing and the cell width (nm)."""
    t = tech.template
    grid = nm(tech.grid)
    n_grp = [g for g in cell.groups if tech.devices[g.device].polarity == "n"]
    p_grp = [g for g in cell.groups if tech.devices[g.device].polarity == "p"]
    if len(n_grp) != 1 or len(p_grp) != 1 or any(len(g.transistors) != 1 for g in cell.groups):
        raise InputError(cell.path, "group", "the inverter template takes one nfet and one pfet group of one device")
    ndev, pdev = tech.devices[n_grp[0].device], tech.devices[p_grp[0].device]
    wn, wp = nm(cell.width_um(n_grp[0].name, tech)), nm(cell.width_um(p_grp[0].name, tech))
    if nm(ndev.length) != nm(pdev.length):
        raise InputError(cell.path, "group", "the inverter template draws one gate length")
    gate_l = nm(ndev.length)
    r.check("poly.1a", gate_l, what="gate length")
    r.check("difftap.2b", min(wn, wp), what="transistor width")
    r.check("difftap.1", min(wn, wp), what="diffusion width")

    H, site = nm(t["height"]), nm(t["site_width"])
    lic = r.bind("licon.1")
    e5a, e5c = r.bind("licon.5a"), r.bind("licon.5c")
    c2g = r.bind("licon.11")
    li_w, li_enc = r.bind("li.1"), r.bind("li.5")
    half_p2p = half_down(r.bind("poly.2"), grid)
    endcap = r.bind("poly.8")
    lvtn_enc = r.bind("lvtn.4b")
    half_lvtn = half_down(r.bind("lvtn.2"), grid)

    # --- y: npc band (template) holds the input poly contact; licon.15 sets the npc drawn.
    npc_y0, npc_y1 = nm(t["npc_y0"]), nm(t["npc_y1"])
    npc_enc = r.bind("licon.15")
    pc_y0 = (npc_y0 + npc_y1) // 2 - lic // 2
    pc_y0 = pc_y0 - pc_y0 % grid
    pc_y1 = pc_y0 + lic
    npc = (pc_y0 - npc_enc, pc_y1 + npc_enc)
    r.check("npc.1", npc[1] - npc[0], what="npc band height")
    pad_y0, pad_y1 = pc_y0 - r.bind("licon.8"), pc_y1 + r.bind("licon.8")

    # lvtn keeps lvtn.2/2 from the VGND edge: a mirrored row placed a site or two off would
    # otherwise meet it across the rail in a neck or a narrow gap.
    lv_y0 = half_lvtn
    nd_y0 = max(half_p2p + endcap, lv_y0 + lvtn_enc)   # poly endcap keeps poly.2/2 from the edge
    nd_y1 = nd_y0 + wn
    lv_y1 = nd_y1 + lvtn_enc
    r.check("licon.14", pc_y0 - nd_y1, what="input contact to n-diffusion")
    r.check("npc.4", npc[0] - nd_y1, what="npc to the nfet gate")
    r.check("poly.4", pad_y0 - nd_y1, what="input pad to n-diffusion")
    nwell_y0 = nm(t["nwell_y0"])
    r.check("difftap.9", nwell_y0 - nd_y1, what="n-diffusion to nwell")
    psdm_y0 = nm(t["psdm_y0"])
    pd_y0 = nwell_y0 + r.bind("difftap.8")
    pd_y1 = pd_y0 + wp
    r.check("licon.9", psdm_y0 - pc_y1, what="input contact to psdm")
    r.check("psd.5a", pd_y0 - psdm_y0, what="psdm enclosure of p-diffusion")
    r.check("npc.4", pd_y0 - npc[1], what="npc to the pfet gate")
    r.check("poly.4", pd_y0 - pad_y1, what="input pad to p-diffusion")
    r.check("lvtn.3a", pd_y0 - lv_y1, what="lvtn to the pfet gate")
    r.check("nsd.5a", nm(t["nsdm_y1"]) - nd_y1, what="nsdm enclosure of n-diffusion")
    hv_y1 = nm(t["hvtp_band_y1"])
    hv_y0 = hv_y1 - r.bind("hvtp.1")
    r.check("hvtp.4", hv_y0 - pd_y1, what="hvtp band to the pfet gate (pfet too wide)")

    # --- x: lvtn inset from both side edges: lvtn.2/2 from a neighbour's lvtn, and lvtn.9 (corner
    # to corner) from a neighbour's hvtp, which kit taps and fills start at neighbour_hvtp_y0.
    below = nm(t["neighbour_hvtp_y0"]) - lv_y1
    l9 = r.bind("lvtn.9")
    inset = max(half_lvtn, up(math.ceil(math.sqrt(max(l9 * l9 - max(below, 0) ** 2, 0))), grid))
    r.check("lvtn.9", math.hypot(inset, max(below, 0)) if below > 0 else inset, what="lvtn to a neighbour's hvtp")
    gx0 = inset + lvtn_enc                      # gate left edge
    gx1 = gx0 + gate_l
    ext = lic + e5a + c2g                       # diffusion beyond the gate, set by its contact
    r.check("poly.7", ext, what="diffusion extension beyond the gate")
    dx0, dx1 = gx0 - ext, gx1 + ext
    src_x0 = dx0 + e5a                          # source licon column (left)
    drn_x0 = gx1 + c2g                          # drain licon column (right)
    track_x0, track_px = nm(t["track_x0"]), nm(t["track_x_pitch"])
    li_half = up(math.ceil(li_w / 2), grid)
    # Output pin reaches the first li1 track right of the drain contact.
    y_track_x = track_x0 + track_px * math.ceil((drn_x0 + lic - track_x0) / track_px)
    y_li_x1 = y_track_x - li_half + li_w
    width = site * math.ceil(max(gx1 + lvtn_enc + inset, y_li_x1) / site)
    r.check("difftap.3", 2 * min(dx0, width - dx1), what="diffusion to a neighbour's diffusion")
    r.check("li.3", 2 * (width - y_li_x1), what="Y li1 to a neighbour's li1")
    r.check("hvtp.4", min(gx0, width - gx1), what="pfet gate to a neighbour's hvtp")
    r.check("hvtp.5", (hv_y1 - hv_y0) * width, what="hvtp band area")
    r.check("lvtn.1a", min(width - 2 * inset, lv_y1 - lv_y0), what="lvtn width")
    r.check("lvtn.13", (width - 2 * inset) * (lv_y1 - lv_y0), what="lvtn area")
    pc_x0 = half_p2p + r.bind("licon.8a")       # poly pad keeps poly.2/2 from the cell edge
    pc_x1 = pc_x0 + lic

    d = Drawing()
    # Rails (template): li1 and met1 along VGND (y = 0) and VPWR (y = H), mcon on the site grid.
    li_h, m1_h = nm(t["rail_li1_half"]), nm(t["rail_met1_half"])
    for yc in (0, H):
        d.add("li1.drawing", 0, yc - li_h, width, yc + li_h)
        d.add("met1.drawing", 0, yc - m1_h, width, yc + m1_h)
    ct = r.bind("ct.1")
    ct_half = up(math.ceil(ct / 2), grid)
    mx = nm(t["mcon_x0"])
    xs = list(range(mx, width, nm(t["mcon_pitch"])))
    r.check("ct.2", min(b - a for a, b in zip(xs, xs[1:])) - ct if len(xs) > 1 else 10**9, what="rail mcon spacing")
    r.check("m1.4", m1_h - ct_half, what="met1 rail enclosure of mcon")
    r.check("m1.5", m1_h - ct_half, what="met1 rail enclosure of mcon")
    for x in xs:
        for yc in (0, H):
            d.add("mcon.drawing", x - ct_half, yc - ct_half, x - ct_half + ct, yc - ct_half + ct)

    # Wells, implants, marker layers.
    nx = nm(t["nwell_x_ext"])
    d.add("nwell.drawing", -nx, nwell_y0, width + nx, nm(t["nwell_y1"]))
    d.add("nsdm.drawing", 0, nm(t["nsdm_y0"]), width, nm(t["nsdm_y1"]))
    d.add("psdm.drawing", 0, psdm_y0, width, nm(t["psdm_y1"]))
    d.add("npc.drawing", 0, npc[0], width, npc[1])
    d.add("lvtn.drawing", inset, lv_y0, width - inset, lv_y1)
    d.add("hvtp.drawing", 0, hv_y0, width, hv_y1)
    d.add("areaid.standardc", 0, 0, width, H)
    d.add("prBoundary.boundary", 0, 0, width, H)

    # Devices: diffusion, gate poly with the input pad, contacts at the outer ends of each diffusion
    # (source next to its rail, drain next to the middle) so li1 straps never meet.
    d.add("diff.drawing", dx0, nd_y0, dx1, nd_y1)
    d.add("diff.drawing", dx0, pd_y0, dx1, pd_y1)
    d.add("poly.drawing", gx0, nd_y0 - endcap, gx1, pd_y1 + endcap)
    d.add("poly.drawing", pc_x0 - r.bind("licon.8a"), pad_y0, gx1, pad_y1)
    d.add("licon1.drawing", pc_x0, pc_y0, pc_x1, pc_y1)
    ns = (src_x0, nd_y0 + e5c)                  # nfet source licon (bottom left)
    nd = (drn_x0, nd_y1 - e5c - lic)            # nfet drain licon (top right)
    pdn = (drn_x0, pd_y0 + e5c)                 # pfet drain licon (bottom right)
    ps = (src_x0, pd_y1 - e5c - lic)            # pfet source licon (top left)
    for x, y in (ns, nd, pdn, ps):
        d.add("licon1.drawing", x, y, x + lic, y + lic)

    # li1: source straps to the rails, the Y strap from drain to drain out to a track, the A pad.
    sx0 = src_x0 + ((lic - li_w) // 2) // grid * grid   # strap centred on the contact, on the grid
    vgnd = d.add("li1.drawing", sx0, 0, sx0 + li_w, ns[1] + lic + li_enc)
    vpwr = d.add("li1.drawing", sx0, ps[1] - li_enc, sx0 + li_w, H)
    ybox = d.add("li1.drawing", drn_x0, nd[1] - li_enc, y_li_x1, pdn[1] + lic + li_enc)
    a_x0 = min(track_x0 - li_half, pc_x0)
    abox = d.add("li1.drawing", a_x0, pc_y0 - li_enc, max(pc_x1, a_x0 + li_w), pc_y1 + li_enc)
    r.check("li.3", ybox.y0 - li_h, what="Y li1 to the VGND li1 rail")
    r.check("li.3", vpwr.y0 - abox.y1, what="VPWR strap to the A pad")
    r.check("li.3", abox.y0 - vgnd.y1 if vgnd.x1 > abox.x0 else 10**9, what="VGND strap to the A pad")
    r.check("li.3", ybox.x0 - abox.x1, what="A pad to the Y strap")
    for b in (vgnd, ybox, abox):
        r.check("li.6", b.w * b.h, what="li1 area")
    r.check("li.6", vpwr.w * (H - li_h - vpwr.y0), what="li1 area")

    # Pins and labels, as the hd cells carry them.
    ty = nm(t["track_y0"]) + nm(t["track_y_pitch"]) * round((pc_y0 + lic / 2 - nm(t["track_y0"])) / nm(t["track_y_pitch"]))
    a_in, y_in = cell.inputs[0], cell.outputs[0]
    d.pin(a_in, abox, "li1.pin", "li1.label", (track_x0, ty))
    d.pin(y_in, ybox, "li1.pin", "li1.label", (y_track_x, ty))
    for net, yc in (("VGND", 0), ("VPWR", H)):
        d.pin(net, Box("met1.drawing", 0, yc - m1_h, width, yc + m1_h), "met1.pin", "met1.label", (mx, yc))
    pb = (mx - ct_half, mx - ct_half + ct)
    d.pin("VPB", Box("", pb[0], H - ct_half, pb[1], H - ct_half + ct), "nwell.pin", "nwell.label", (mx, H))
    d.pin("VNB", Box("", pb[0], -ct_half, pb[1], -ct_half + ct), "pwell.pin", "pwell.label", (mx, 0))
    return d, width


TEMPLATES = {"inverter": _inverter, "static_cmos": _inverter}   # static_cmos: the general generator replaces this


def draw(cell: Cell, tech: Tech, out_gds: Path) -> LayoutResult:
    """Draw `cell` at its widths into `out_gds` (atomic write)."""
    if cell.template not in TEMPLATES:
        raise InputError(cell.path, "template", f"unknown layout template {cell.template!r} (known: {sorted(TEMPLATES)})")
    rec = Rules(tech)
    drawing, width = TEMPLATES[cell.template](cell, tech, rec)
    top = load_spec().cell_name(cell.name)
    lib = gdstk.Library(name=load_spec().library, unit=1e-6, precision=1e-9)
    gc = lib.new_cell(top)
    grid = nm(tech.grid)
    for b in drawing.boxes:
        if any(v % grid for v in (b.x0, b.y0, b.x1, b.y1)):
            raise LayoutError(f"{b.layer} box {b} is off the {tech.grid} um grid")
        ly, dt = tech.layer(b.layer)
        gc.add(gdstk.rectangle((b.x0 / NM, b.y0 / NM), (b.x1 / NM, b.y1 / NM), layer=ly, datatype=dt))
    for lab in drawing.labels:
        ly, dt = tech.layer(lab.layer)
        gc.add(gdstk.Label(lab.text, (lab.x / NM, lab.y / NM), layer=ly, texttype=dt))
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_name(f".{out_gds.name}.{os.getpid()}.tmp")
    lib.write_gds(str(tmp))
    tmp.replace(out_gds)
    return LayoutResult(gds=out_gds, top=top, width=width / NM, height=tech.template["height"],
                        widths={g.name: cell.width_um(g.name, tech) for g in cell.groups},
                        binds=frozenset(rec.binds), checks=frozenset(rec.checks))


def rules_used(cell: Cell, tech: Tech | None = None) -> frozenset[str]:
    """Rules that set a drawn dimension of `cell` (loosening one must make DRC fail)."""
    t = tech or load_tech()
    rec = Rules(t)
    TEMPLATES[cell.template](cell, t, rec)
    return frozenset(rec.binds)


def rules_checked(cell: Cell, tech: Tech | None = None) -> frozenset[str]:
    """Rules the drawing has slack against (verified by the generator, not drawn at)."""
    t = tech or load_tech()
    rec = Rules(t)
    TEMPLATES[cell.template](cell, t, rec)
    return frozenset(rec.checks - rec.binds)


def build(cell_name: str, cell: Cell | None = None) -> LayoutResult:
    """Draw the sized cell into build/<cell>/layout/<top>.gds (rebuilt on every call)."""
    if cell is None:
        from .size import sized_cell
        cell = sized_cell(cell_name)
    d = run_dir(cell_name, "layout", fresh=False)
    return draw(cell, load_tech(), d / f"{load_spec().cell_name(cell_name)}.gds")
