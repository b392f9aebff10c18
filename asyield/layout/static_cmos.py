"""The "static_cmos" template: geometry from a plan (plan.py) on the hd template.

Rows: the nfets between the VGND rail and the poly-contact (npc) band, the pfets between the band
and the hvtp band along VPWR. Columns on the li1 tracks (x = track_x0 + pitch (c + 1)); slots on the
site boundaries between them. Template edges as the kit cells: rails with mcons on the site grid,
nwell, nsdm, psdm, the npc band, lvtn inset from the side edges by max(lvtn.2/2, the lvtn.9
corner distance to a neighbour's hvtp) and kept lvtn.2/2 above the VGND edge, an hvtp band of
width hvtp.1 along VPWR, areaid.standardc and prBoundary; input pins on li1 pads on tracks, the Y
pin on its li1 strap, rails on met1.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..errors import InputError
from ..tech import Tech
from ..topology import Cell
from .plan import FingerLimits, Plan, PlanError, plan as make_plan
from .rules import Drawing, LayoutError, Rules, half_down, nm, up, Box


@dataclass
class Geo:
    """Template dimensions (nm) the plan and the drawing share."""
    H: int
    site: int
    grid: int
    tx0: int          # track x0
    pitch: int        # track pitch = column pitch
    L: int
    lic: int
    li_w: int
    li_half: int
    nd_y0: int
    pd_y0: int
    n_top_max: int
    p_top_max: int
    p_top_bar: int
    pc_y0: int
    pc_y1: int
    n_top_rules: tuple[str, ...] = ()  # the rules that set the n finger's top
    cols: tuple[int, ...] = ()        # the plan's column tracks (empty: column c on track c + 1)

    def col(self, c: int) -> int:
        return self.tx0 + self.pitch * (self.cols[c] if self.cols else c + 1)

    def slot(self, s: int) -> int:
        if not self.cols:
            return self.col(s) - self.pitch // 2
        if s == 0:
            return self.col(0) - self.pitch // 2
        if s == len(self.cols):
            return self.col(s - 1) + self.pitch // 2
        return (self.col(s - 1) + self.col(s)) // 2

    def track(self, t: int) -> int:
        return self.tx0 + self.pitch * t


def geometry(tech: Tech, r: Rules) -> Geo:
    """The template's fixed dimensions: rows, band, finger limits (rules peeked, not recorded:
    the drawing records each where it draws or checks it)."""
    t = tech.template
    grid = nm(tech.grid)
    lengths = {nm(d.length) for d in tech.devices.values()}
    if len(lengths) != 1:
        raise LayoutError("static_cmos draws one gate length for both devices")
    L = lengths.pop()
    lic = r.peek("licon.1")
    npc_c = (nm(t["npc_y0"]) + nm(t["npc_y1"])) // 2
    pc_y0 = npc_c - up(lic / 2, grid)
    pc_y0 -= pc_y0 % grid
    pc_y1 = pc_y0 + lic
    half_p2p = half_down(r.peek("poly.2"), grid)
    nd_y0 = max(half_p2p + r.peek("poly.8"), half_down(r.peek("lvtn.2"), grid) + r.peek("lvtn.4b"))
    pad_y0 = pc_y0 - r.peek("licon.8a")
    n_tops = {"licon.14": pc_y0 - r.peek("licon.14"), "npc.4": nm(t["npc_y0"]) - r.peek("npc.4"),
              "poly.4": pad_y0 - r.peek("poly.4")}
    n_top = min(n_tops.values())
    pd_y0 = nm(t["nwell_y0"]) + r.peek("difftap.8")
    H = nm(t["height"])
    p_top = H - r.peek("hvtp.1") - r.peek("hvtp.4")
    bar_y0 = H - half_p2p - r.peek("poly.1a")
    p_bar = bar_y0 - r.peek("poly.2") - r.peek("poly.8")
    li_w = r.peek("li.1")
    return Geo(H=H, site=nm(t["site_width"]), grid=grid, tx0=nm(t["track_x0"]), pitch=nm(t["track_x_pitch"]),
               L=L, lic=lic, li_w=li_w, li_half=up(math.ceil(li_w / 2), grid), nd_y0=nd_y0, pd_y0=pd_y0,
               n_top_max=n_top, p_top_max=min(p_top, H), p_top_bar=p_bar, pc_y0=pc_y0, pc_y1=pc_y1,
               n_top_rules=tuple(k for k, v in n_tops.items() if v == n_top))


def finger_limits(tech: Tech, r: Rules) -> FingerLimits:
    g = geometry(tech, r)
    step = nm(tech.width_step)
    n_hi_rule = " / ".join(g.n_top_rules) + ": the n finger against the poly-contact row"
    return FingerLimits(
        lo={"n": math.ceil(nm(tech.devices["nfet"].floor) / step), "p": math.ceil(nm(tech.devices["pfet"].floor) / step)},
        hi={"n": (g.n_top_max - g.nd_y0) // step, "p": (g.p_top_max - g.pd_y0) // step},
        hi_why={"n": n_hi_rule, "p": "hvtp.4: the p finger against the hvtp band along VPWR"},
        p_top_poly=(g.p_top_bar - g.pd_y0) // step, step_um=tech.width_step,
        mixed_ok=g.pitch - g.L >= r.peek("poly.7") + r.peek("poly.4"),
        mixed_why=(f"poly.7 + poly.4: a taller finger's source/drain must reach {r.peek('poly.7') / 1000:.3f} um beyond "
                   f"its gate and stay {r.peek('poly.4') / 1000:.3f} um from the shorter neighbour's poly, "
                   f"which the column pitch ({(g.pitch - g.L) / 1000:.2f} um between gates) does not allow"))


def lvtn_inset(tech: Tech, r: Rules, g: Geo, n_top: int, record: bool) -> tuple[int, int, int]:
    """(inset, lvtn y0, lvtn y1): lvtn keeps lvtn.2/2 from a neighbour's lvtn and lvtn.9 (corner to
    corner) from a neighbour's hvtp, which kit taps and fills start at neighbour_hvtp_y0."""
    get = r.bind if record else r.peek
    half_lvtn = half_down(get("lvtn.2"), g.grid)
    lv_y1 = n_top + get("lvtn.4b")
    below = nm(tech.template["neighbour_hvtp_y0"]) - lv_y1
    l9 = get("lvtn.9")
    inset = max(half_lvtn, up(math.ceil(math.sqrt(max(l9 * l9 - max(below, 0) ** 2, 0))), g.grid))
    return inset, half_lvtn, lv_y1


def cell_width(tech: Tech, r: Rules, g: Geo, n_columns: int, y_track: int, n_top: int) -> int:
    """The cell width (nm, whole sites) for `n_columns` columns and the Y strap on track `y_track`."""
    grid = g.grid
    inset, _, _ = lvtn_inset(tech, r, g, n_top, record=False)
    last_gate_x1 = g.col(n_columns - 1) + g.L // 2
    need = max(
        last_gate_x1 + r.peek("lvtn.4b") + inset,
        g.slot(n_columns) + up(g.lic / 2, grid) + r.peek("licon.5a") + half_down(r.peek("difftap.3"), grid),
        g.track(y_track) + g.li_half + half_down(r.peek("li.3"), grid),
        g.track(y_track) + r.peek("ct.1") // 2 + r.peek("m1.5") + half_down(r.peek("m1.2"), grid),
        last_gate_x1 + r.peek("hvtp.4"),
    )
    return g.site * math.ceil(need / g.site)


def plan_cell(cell: Cell, tech: Tech, r: Rules | None = None) -> Plan:
    r = r or Rules(tech)
    g = geometry(tech, r)
    lim = finger_limits(tech, r)
    step = nm(tech.width_step)
    try:
        return make_plan(cell, lim, lambda C, yt, n_max: cell_width(tech, r, g, C, yt, g.nd_y0 + n_max * step) // g.site)
    except PlanError as e:
        raise LayoutError(f"{cell.name}: {e}") from None


def draw_static_cmos(cell: Cell, tech: Tech, r: Rules) -> tuple[Drawing, int, Plan]:
    """Draw the cell; return the drawing, its width (nm) and the plan."""
    t = tech.template
    pl = plan_cell(cell, tech, r)
    g = geometry(tech, r)
    g.cols = pl.col_track
    grid, H, L, lic = g.grid, g.H, g.L, g.lic
    step = nm(tech.width_step)
    C = pl.n_columns
    out = cell.outputs[0]
    rails = {"n": "VGND", "p": "VPWR"}

    # --- rules that set drawn dimensions
    r.check("poly.1a", L, what="gate length")
    lic = r.bind("licon.1")
    e5a, e5c = r.bind("licon.5a"), r.bind("licon.5c")
    li_w, li_enc = r.bind("li.1"), r.bind("li.5")
    li_sp = r.peek("li.3")
    p2p = r.bind("poly.2")
    half_p2p = half_down(p2p, grid)
    endcap = r.bind("poly.8")
    ext = r.peek("poly.7")
    lvtn_enc = r.bind("lvtn.4b")
    pad8, pad8a = r.bind("licon.8"), r.bind("licon.8a")
    npc_enc = r.bind("licon.15")
    li_half = g.li_half
    n_w = [w * step for w in pl.finger_w["n"]]          # 0 beyond a row's last gate
    p_w = [w * step for w in pl.finger_w["p"]]
    gate = pl.gates
    for row, ws in (("n", n_w), ("p", p_w)):
        for c, w in enumerate(ws):
            if gate[row][c]:
                r.check("difftap.2b", w, what="transistor width")
            if w:
                r.check("difftap.1", w, what="diffusion width")
    r.check("licon.11", (g.pitch - L - lic) // 2, what="diffusion licon to gate on the column pitch")
    r.check("poly.2", g.pitch - L, what="gate to gate on the column pitch")

    # --- y: band, rows
    pc_y0, pc_y1 = g.pc_y0, g.pc_y1
    npc = (pc_y0 - npc_enc, pc_y1 + npc_enc)
    r.check("npc.1", npc[1] - npc[0], what="npc band height")
    pad_y0, pad_y1 = pc_y0 - pad8a, pc_y1 + pad8a            # poly pad: licon.8a in y, licon.8 in x
    lipad_y0, lipad_y1 = pc_y0 - li_enc, pc_y1 + li_enc
    nd_y0 = g.nd_y0
    n_top = nd_y0 + max(n_w)
    inset, lv_y0, lv_y1 = lvtn_inset(tech, r, g, n_top, record=True)
    r.check("licon.14", pc_y0 - n_top, what="input contact to n-diffusion")
    r.check("npc.4", npc[0] - n_top, what="npc to the nfet gate")
    r.check("poly.4", pad_y0 - n_top, what="input pad to n-diffusion")
    nwell_y0 = nm(t["nwell_y0"])
    r.check("difftap.9", nwell_y0 - n_top, what="n-diffusion to nwell")
    psdm_y0 = nm(t["psdm_y0"])
    pd_y0 = nwell_y0 + r.bind("difftap.8")
    p_top = [pd_y0 + w for w in p_w]
    r.check("licon.9", psdm_y0 - pc_y1, what="input contact to psdm")
    r.check("psd.5a", pd_y0 - psdm_y0, what="psdm enclosure of p-diffusion")
    r.check("npc.4", pd_y0 - npc[1], what="npc to the pfet gate")
    r.check("poly.4", pd_y0 - pad_y1, what="input pad to p-diffusion")
    r.check("lvtn.3a", pd_y0 - lv_y1, what="lvtn to the pfet gate")
    r.check("nsd.5a", nm(t["nsdm_y1"]) - n_top, what="nsdm enclosure of n-diffusion")
    hv_y1 = nm(t["hvtp_band_y1"])
    hv_y0 = hv_y1 - r.bind("hvtp.1")
    r.check("hvtp.4", hv_y0 - max(p_top), what="hvtp band to the pfet gate (pfet too wide)")

    # contact rows
    n_low = nd_y0 + e5c                                      # every n contact sits low
    p_low = max(pd_y0 + e5c, lipad_y1 + li_sp + li_enc)      # clear of the band's li1 pads
    pad_cols = {p.pos for p in pl.pads}
    if any(pl.contacted["p"][s] and pl.level["p"][s] == "low" and ({s - 1, s} & pad_cols) for s in range(C + 1)):
        r.bind("li.3")
    n_min, p_min = min(w for w in n_w if w), min(w for w in p_w if w)
    if n_low + lic + e5c > nd_y0 + n_min:
        raise LayoutError(f"licon.5c: n finger {n_min / 1000:.2f} um cannot enclose its contact")
    if p_low + lic + e5c > pd_y0 + p_min:
        raise LayoutError(f"licon.5c / li.3: p finger {p_min / 1000:.2f} um cannot hold its contact "
                          f"(licon.5c) clear of the band's li1 (li.3)")

    # met1 levels
    met1_joins = any(j.kind in ("band_met1", "n_m1", "p_m1") for j in pl.joins)
    ct = r.bind("ct.1") if (pl.routes or met1_joins) else r.peek("ct.1")
    ct_half = up(math.ceil(ct / 2), grid)
    m1_h = nm(t["rail_met1_half"])
    li_h = nm(t["rail_li1_half"])

    def mcon_at(yc0: int) -> tuple[int, int]:
        return yc0, yc0 + ct

    # --- x
    W = cell_width(tech, r, Geo(**{**g.__dict__, "cols": ()}), pl.col_track[-1], pl.y_track, n_top)
    if W // g.site != pl.sites:
        raise LayoutError(f"internal: plan sites {pl.sites} != drawn {W // g.site}")
    xY = g.track(pl.y_track)

    d = Drawing()
    # Rails (template): li1 and met1 along VGND (y = 0) and VPWR (y = H), mcon on the site grid.
    for yc in (0, H):
        d.add("li1.drawing", 0, yc - li_h, W, yc + li_h)
        d.add("met1.drawing", 0, yc - m1_h, W, yc + m1_h)
    rail_ct = r.bind("ct.1")
    rc_half = up(math.ceil(rail_ct / 2), grid)
    mx = nm(t["mcon_x0"])
    xs = list(range(mx, W, nm(t["mcon_pitch"])))
    r.check("ct.2", min(b - a for a, b in zip(xs, xs[1:])) - rail_ct if len(xs) > 1 else 10**9, what="rail mcon spacing")
    r.check("m1.4", m1_h - rc_half, what="met1 rail enclosure of mcon")
    r.check("m1.5", m1_h - rc_half, what="met1 rail enclosure of mcon")
    for x in xs:
        for yc in (0, H):
            d.add("mcon.drawing", x - rc_half, yc - rc_half, x - rc_half + rail_ct, yc - rc_half + rail_ct)

    # Wells, implants, marker layers.
    nx = nm(t["nwell_x_ext"])
    d.add("nwell.drawing", -nx, nwell_y0, W + nx, nm(t["nwell_y1"]))
    d.add("nsdm.drawing", 0, nm(t["nsdm_y0"]), W, nm(t["nsdm_y1"]))
    d.add("psdm.drawing", 0, psdm_y0, W, nm(t["psdm_y1"]))
    d.add("npc.drawing", 0, npc[0], W, npc[1])
    d.add("lvtn.drawing", inset, lv_y0, W - inset, lv_y1)
    d.add("hvtp.drawing", 0, hv_y0, W, hv_y1)
    d.add("areaid.standardc", 0, 0, W, H)
    d.add("prBoundary.boundary", 0, 0, W, H)

    gx0, gx1 = g.col(0) - L // 2, g.col(C - 1) + L // 2
    r.check("lvtn.4b", gx0 - inset, what="lvtn enclosure of the first gate (left inset)")
    r.check("lvtn.4b", W - inset - gx1, what="lvtn enclosure of the last gate (right inset)")
    r.check("lvtn.9", math.hypot(inset, max(nm(t["neighbour_hvtp_y0"]) - lv_y1, 0))
            if lv_y1 < nm(t["neighbour_hvtp_y0"]) else inset, what="lvtn to a neighbour's hvtp")
    r.check("hvtp.4", min(gx0, W - gx1), what="pfet gate to a neighbour's hvtp")
    r.check("hvtp.5", (hv_y1 - hv_y0) * W, what="hvtp band area")
    r.check("lvtn.1a", min(W - 2 * inset, lv_y1 - lv_y0), what="lvtn width")
    r.check("lvtn.13", (W - 2 * inset) * (lv_y1 - lv_y0), what="lvtn area")

    # --- diffusion: one rectangle per column and row; a taller finger's diffusion reaches poly.7
    # beyond its gate into a shorter neighbour's side, short of that neighbour's gate.
    rows_y0 = {"n": nd_y0, "p": pd_y0}
    widths = {"n": n_w, "p": p_w}
    lic_h = up(lic / 2, grid)                                # licon centred on a grid point, rounded up
    dend = lic_h + e5a
    r.check("poly.7", (g.pitch - L) // 2 + dend, what="diffusion beyond the end gates")
    # A row passing over a column (partial columns) continues its diffusion under it at the widest
    # gate bounding the region (no poly crosses the row there), or has ended before it.
    for row in ("n", "p"):
        ws = widths[row]
        last = max(c for c in range(C) if ws[c])
        for c in range(last + 1):
            x0, x1 = g.slot(c), g.slot(c + 1)
            if c == 0:
                x0 -= dend
            elif ws[c - 1] != ws[c]:
                if gate[row][c - 1] and gate[row][c]:
                    r.check("poly.7", g.slot(c) - g.col(c - 1) - L // 2, what="a taller finger's source/drain beyond its gate")
                    r.check("poly.4", g.slot(c) - g.col(c - 1) - L // 2, what="a taller finger's source/drain to the next poly")
                else:
                    # a passed-over column is the wider: its diffusion beside the neighbour's poly
                    gc, pc = (c - 1, c) if gate[row][c - 1] else (c, c - 1)
                    if ws[gc] > ws[pc]:
                        raise LayoutError(f"internal: a passed-over column narrower than its gate ({row} row, column {gc})")
                    r.check("poly.4", abs(g.slot(c) - g.col(gc)) - L // 2,
                            what="a passed-over region's diffusion to the next poly")
            if c == last:
                x1 += dend
            d.add("diff.drawing", x0, rows_y0[row], x1, rows_y0[row] + ws[c])

    # --- poly columns, pads, bars
    top_cols = {c for j in pl.joins if j.kind == "top_poly" for c in j.columns}
    bar_y1 = H - half_p2p
    bar_y0 = bar_y1 - r.bind("poly.1a") if top_cols else bar_y1
    # a column with a gate in one row only (partial columns): its poly runs through that row and
    # the band (pad_y0..pad_y1) and stops there, poly.4 from the other row's diffusion
    # A column of the bar's input without a p gate, where the p row is absent (no p diffusion on
    # either side), runs up through the empty p-row region to the bar: poly.4 from the p row's
    # diffusion, which ends dend beyond its last (first) contacted slot.
    p_x = [(g.slot(c) - (dend if c == 0 or not p_w[c - 1] else 0), g.slot(c + 1) + (dend if c == C - 1 or not p_w[c + 1] else 0))
           for c in range(C) if p_w[c]]
    for c in range(C):
        if not gate["p"][c]:
            if c in top_cols:
                if pl.slots["p"][c] is not None or pl.slots["p"][c + 1] is not None:
                    raise LayoutError(f"internal: column {c} has p diffusion beside it and no p gate to reach the poly bar")
                r.check("poly.4", min(max(x0 - (g.col(c) + L // 2), (g.col(c) - L // 2) - x1) for x0, x1 in p_x),
                        what="poly rising to the bar beside the p row's diffusion")
                y1 = bar_y1
            else:
                y1 = pad_y1
        else:
            y1 = bar_y1 if c in top_cols else p_top[c] + endcap
        y0 = nd_y0 - endcap if gate["n"][c] else pad_y0
        if c not in top_cols and top_cols:
            r.check("poly.2", bar_y0 - y1, what="poly end cap to the poly bar above the p row")
        d.add("poly.drawing", g.col(c) - L // 2, y0, g.col(c) + L // 2, y1)
    for j in pl.joins:
        if j.kind == "top_poly":
            d.add("poly.drawing", g.col(min(j.columns)) - L // 2, bar_y0, g.col(max(j.columns)) + L // 2, bar_y1)
    # runs: poly bar in the band joins adjacent columns of one input
    c = 0
    while c < C:
        e = c
        while e + 1 < C and pl.columns[e + 1] == pl.columns[c]:
            e += 1
        if e > c:
            d.add("poly.drawing", g.col(c) - L // 2, pad_y0, g.col(e) + L // 2, pad_y1)
        c = e + 1
    # pad splay: the smallest shift keeping poly.2 between the pads of a splayed pair
    h = lic_h + pad8
    delta = up(max((2 * h + p2p - g.pitch) / 2, 0), grid)
    r.check("poly.2", g.pitch - L // 2 - h - delta, what="splayed input pad to the neighbouring gate")
    r.check("poly.2", g.pitch - 2 * max(L // 2, h - delta), what="two splayed input pads")
    pin_y = _track_y(t, (pc_y0 + pc_y1) // 2)
    pad_boxes: dict[int, tuple[int, int, int, int]] = {}    # pos -> licon x0, x1, li x0, li x1
    li_boxes: list[tuple[str, Box]] = []
    for p in pl.pads:
        track = g.track(0 if p.pos == -1 else pl.col_track[-1] + 1 if p.pos == C else pl.col_track[p.pos])
        if p.pos == -1:
            lx0 = max(track - lic_h, half_p2p + pad8)
            px0, px1 = lx0 - pad8, g.col(0) + L // 2
            lix0 = min(track - li_half, lx0)
            lix1 = max(lx0 + lic, lix0 + li_w, lix0 + up(math.ceil(nm(T_area(tech, "li.6")) / (lic + 2 * li_enc)), grid))
        else:
            cx = track + p.shift * delta
            lx0 = cx - lic_h
            px0, px1 = lx0 - pad8, lx0 + lic + pad8
            if p.pos == C:
                px0 = g.col(C - 1) - L // 2
            pw = max(li_w, lic, 2 * up(math.ceil(nm(T_area(tech, "li.6")) / (lic + 2 * li_enc)) / 2, grid))
            lix0 = min(lx0 + lic_h - up(pw / 2, grid), cx - li_half)
            lix1 = max(lix0 + pw, lx0 + lic)
        d.add("poly.drawing", px0, pad_y0, px1, pad_y1)
        d.add("licon1.drawing", lx0, pc_y0, lx0 + lic, pc_y1)
        b = d.add("li1.drawing", lix0, lipad_y0, lix1, lipad_y1)
        li_boxes.append((p.input, b))
        r.check("li.6", b.w * b.h, what="input pad li1 area")
        pad_boxes[p.pos] = (lx0, lx0 + lic, lix0, lix1)
        if p.pin:
            d.pin(p.input, b, "li1.pin", "li1.label", (track, pin_y))
    r.check("li.3", min((v[2] for v in pad_boxes.values()), default=10**9), need_rule_factor=0.5,
            what="input pad li1 to the cell edge")

    # --- contacts in the slots
    def licon_y(row: str, s: int) -> int:
        if row == "n":
            return n_low
        if pl.level["p"][s] == "low":
            return p_low
        ws = [p_w[c] for c in (s - 1, s) if 0 <= c < C and p_w[c]]
        return pd_y0 + min(ws) - e5c - lic

    for row in ("n", "p"):
        for s in range(C + 1):
            if pl.contacted[row][s]:
                x = g.slot(s)
                y = licon_y(row, s)
                d.add("licon1.drawing", x - lic_h, y, x - lic_h + lic, y + lic)

    pad_w = max(li_w, lic, 2 * up(math.ceil(nm(T_area(tech, "li.6")) / (lic + 2 * li_enc)) / 2, grid))
    lix = lambda s: (g.slot(s) - pad_w // 2, g.slot(s) + pad_w // 2)      # li.6 holds on a bare pad
    li_extent: dict[tuple[str, int], list[int]] = {}   # (row, slot) -> [y0, y1] of its li1
    for row in ("n", "p"):
        for s in range(C + 1):
            if not pl.contacted[row][s]:
                continue
            y = licon_y(row, s)
            y0, y1 = y - li_enc, y + lic + li_enc
            net = pl.slots[row][s]
            if net == rails[row]:
                if row == "n":
                    y0 = 0
                else:
                    y1 = H
            li_extent[(row, s)] = [y0, y1]

    # routes
    route_of = {(rt.row, s): rt for rt in pl.routes for s in rt.slots}
    m1_y = {"m1": (n_low + ((lic - ct) // 2) // grid * grid,), "m1_low": (p_low + ((lic - ct) // 2) // grid * grid,)}
    m1_high_y1 = H - m1_h - r.peek("m1.2")
    lt_y1 = H - li_h - li_sp
    lt_y0 = lt_y1 - li_w
    m1_enc, m1_enc2 = (r.bind("m1.4"), r.bind("m1.5")) if (pl.routes or met1_joins) else (0, 0)
    if any(rt.resource in ("m1", "m1_low", "m1_high") for rt in pl.routes) or met1_joins:
        # m1.2 sets the track under VPWR (where a route or an input join uses it); elsewhere the
        # met1 shapes have slack to it, and every met1 shape (ct.1 plus two enclosures) to m1.1
        high = any(rt.resource in ("m1_high", "up_high") for rt in pl.routes) or any(j.kind == "p_m1" for j in pl.joins)
        m1_sp = r.bind("m1.2") if high else r.peek("m1.2")
        r.check("m1.1", ct + 2 * min(m1_enc, m1_enc2), what="met1 track and jog width")
        m1_high_y1 = H - m1_h - m1_sp
        r.check("m1.2", m1_y["m1"][0] - m1_enc - m1_h, what="n-row met1 track to the VGND rail")
    mcon_y = {"m1": m1_y["m1"][0], "m1_low": m1_y["m1_low"][0], "m1_high": m1_high_y1 - m1_enc - ct}
    # (extended routing) the band's met1 track at the poly contacts' level; an n-row slot rising
    # through the band onto a p-row track where the p row is absent
    mcon_y.update({"band": pc_y0 + ((lic - ct) // 2) // grid * grid, "up_low": mcon_y["m1_low"],
                   "up_high": mcon_y["m1_high"]})
    for rt in pl.routes:
        for s in rt.slots:
            ext = li_extent[(rt.row, s)]
            if rt.resource == "m1_high" or rt.resource in ("up_low", "up_high"):
                ext[1] = max(ext[1], mcon_y[rt.resource] + ct)
            if rt.resource == "li_top":
                ext[1] = lt_y1
            if rt.resource == "band":
                if rt.row == "n":
                    ext[1] = max(ext[1], mcon_y["band"] + ct)
                else:
                    ext[0] = min(ext[0], mcon_y["band"])

    # the Y strap: attachments and limits
    strap_lo = li_h + li_sp
    strap_hi = H - li_h - li_sp
    if pl.y_limit["n"]:
        strap_lo = li_extent[("n", C)][1] + li_sp
    if pl.y_limit["p"]:
        strap_hi = li_extent[("p", C)][0] - li_sp
    att: list[tuple[int, int]] = []
    for row in pl.stubs:
        att.append(tuple(li_extent[(row, C)]))
    drops = []
    for rt in pl.routes:
        if not rt.to_y:
            continue
        y0 = mcon_y[rt.resource] if rt.resource != "li_top" else lt_y0
        y1 = y0 + (ct if rt.resource != "li_top" else li_w)
        if rt.drop:
            if rt.row == "n":
                att.append((strap_lo, strap_lo + ct))
                drops.append((rt, strap_lo))
            else:
                att.append((strap_hi - ct, strap_hi))
                drops.append((rt, strap_hi - ct))
        else:
            att.append((y0, y1))
    sy0 = min(a for a, _ in att)
    sy1 = max(b for _, b in att)
    # the pin label sits on a track inside the strap (lengthened within its limits to reach one),
    # the track nearest the band's centre among those needing the least lengthening
    ty0, typ = nm(t["track_y0"]), nm(t["track_y_pitch"])
    cands = [ty0 + typ * k for k in range(0, H // typ + 1)]
    cands = [y for y in cands if strap_lo + li_half <= y <= strap_hi - li_half]
    if not cands:
        raise LayoutError("li.3: no li1 track row fits on the Y strap between its limits")
    ty = min(cands, key=lambda y: (max(sy0 - y, y - sy1, 0), abs(y - (pc_y0 + pc_y1) // 2)))
    if ty < sy0:
        sy0 = max(strap_lo, ty - li_half)
    if ty > sy1:
        sy1 = min(strap_hi, ty + li_half)
    need_h = up(nm(T_area(tech, "li.6")) / li_w, grid)
    if need_h > strap_hi - strap_lo:
        raise LayoutError(f"li.6 (li1 minimum area): the Y strap needs {need_h / 1000:.3f} um, "
                          f"its limits leave {(strap_hi - strap_lo) / 1000:.3f} um")
    if sy1 - sy0 < need_h:                  # li.6: lengthen the strap towards the free side
        sy0 = max(strap_lo, sy1 - need_h)
        sy1 = max(sy1, sy0 + need_h)
    if sy0 < strap_lo or sy1 > strap_hi:
        raise LayoutError(f"li.3: the Y strap ({sy0}..{sy1} nm) cannot reach its connections within "
                          f"{strap_lo}..{strap_hi} nm")
    ybox = d.add("li1.drawing", xY - li_half, sy0, xY - li_half + li_w, sy1)
    r.check("li.6", ybox.w * ybox.h, what="Y strap li1 area")
    r.check("li.3", ybox.x0 - max(v[3] for v in pad_boxes.values()), what="an input pad to the Y strap")
    d.pin(out, ybox, "li1.pin", "li1.label", (xY, ty))
    # stubs: the last slot's li1 widened to the strap
    for row in pl.stubs:
        y0, y1 = li_extent[(row, C)]
        d.add("li1.drawing", lix(C)[0], y0, ybox.x1, y1)

    # slot li1 (pads, rail straps, rises to the top routes)
    for (row, s), (y0, y1) in li_extent.items():
        d.add("li1.drawing", *lix(s)[:1], y0, lix(s)[1], y1)
        if (y1 - y0) * li_w < r.peek("li.6") * 1000 and pl.slots[row][s] not in rails.values():
            r.check("li.6", (y1 - y0) * (lix(s)[1] - lix(s)[0]), what="slot li1 area")
    # crossings
    for s in pl.crossings:
        d.add("li1.drawing", lix(s)[0], li_extent[("n", s)][0], lix(s)[1], li_extent[("p", s)][1])

    # met1 tracks and li1 top routes
    mcons: set[tuple[int, int]] = set()

    def mcon(x: int, y0: int) -> None:
        if (x, y0) not in mcons:             # (routes of one net on one track share their mcons)
            mcons.add((x, y0))
            d.add("mcon.drawing", x - ct_half, y0, x - ct_half + ct, y0 + ct)

    for rt in pl.routes:
        xs_ = [g.slot(s) for s in rt.slots]
        if rt.resource == "li_top":
            x1 = ybox.x1 if rt.to_y else max(xs_) - li_half + li_w
            d.add("li1.drawing", min(xs_) - li_half, lt_y0, x1, lt_y1)
            continue
        y0 = mcon_y[rt.resource]
        for x in xs_:
            mcon(x, y0)
        x1 = max(xs_) + ct_half + m1_enc2
        if rt.to_y and not (C in rt.slots and rt.row in pl.stubs):
            # (a track through the last slot reaches the strap by that slot's stub)
            x1 = xY + ct_half + m1_enc2
            if not rt.drop:
                mcon(xY, y0)
        b = d.add("met1.drawing", min(xs_) - ct_half - m1_enc2, y0 - m1_enc, x1, y0 + ct + m1_enc)
        r.check("m1.6", b.w * b.h, what="met1 track area")
    drop_boxes = []
    drops = list({(rt.row, rt.resource, my0): (rt, my0) for rt, my0 in drops}.values())
    for rt, my0 in drops:
        mcon(xY, my0)
        ty0 = mcon_y[rt.resource] - m1_enc
        ty1 = mcon_y[rt.resource] + ct + m1_enc
        drop_boxes.append(d.add("met1.drawing", xY - ct_half - m1_enc2, min(ty0, my0 - m1_enc), xY + ct_half + m1_enc2,
                                max(ty1, my0 + ct + m1_enc)))
    if len(drop_boxes) == 2:
        lo, hi = sorted(drop_boxes, key=lambda b: b.y0)
        r.check("m1.2", hi.y0 - lo.y1, what="the two met1 jogs onto the Y strap")
    for j in pl.joins:
        if j.kind != "band_met1":
            continue
        cxs = [(pad_boxes[p][0] + pad_boxes[p][1]) // 2 for p in j.pads]
        for x in cxs:
            mcon(x, pc_y0 + ((lic - ct) // 2) // grid * grid)
        y0 = pc_y0 + ((lic - ct) // 2) // grid * grid
        b = d.add("met1.drawing", min(cxs) - ct_half - m1_enc2, y0 - m1_enc, max(cxs) + ct_half + m1_enc2,
                  y0 + ct + m1_enc)
        r.check("m1.2", b.x0, need_rule_factor=0.5, what="band met1 to the cell edge")
        r.check("m1.2", min(mcon_y["m1_low"] - m1_enc - b.y1, b.y0 - mcon_y["m1"] - ct - m1_enc),
                what="band met1 to the row tracks")
        r.check("m1.6", b.w * b.h, what="band met1 area")

    for j in pl.joins:
        if j.kind != "n_m1":
            continue
        # li1 drops from the pads over their gates (both slots beside each are uncontacted) to the
        # n-row met1 track
        cxs = []
        for p in j.pads:
            lx0, lx1, lix0, lix1 = pad_boxes[p]
            d.add("li1.drawing", lix0, mcon_y["m1"] - (li_enc if lix1 - lix0 < lic + 2 * li_enc else 0), lix1, lipad_y1)
            cx = (lx0 + lx1) // 2
            mcon(cx, mcon_y["m1"])
            cxs.append(cx)
            for s_ in (p, p + 1):
                r.check("li.3", abs(g.slot(s_) - cx) - (lix1 - lix0) // 2 - max(li_w, lic) // 2 + 10**6 * (not pl.contacted["n"][s_]),
                        what="an li1 drop to a contacted slot")
        b = d.add("met1.drawing", min(cxs) - ct_half - m1_enc2, mcon_y["m1"] - m1_enc, max(cxs) + ct_half + m1_enc2,
                  mcon_y["m1"] + ct + m1_enc)
        r.check("m1.6", b.w * b.h, what="n-row input join met1 area")

    for j in pl.joins:
        if j.kind != "p_m1":
            continue
        # li1 rises from the pads over the p row (both slots beside each uncontacted) to the met1
        # track under the VPWR rail
        cxs = []
        for p in j.pads:
            lx0, lx1, lix0, lix1 = pad_boxes[p]
            d.add("li1.drawing", lix0, lipad_y0, lix1, mcon_y["m1_high"] + ct)
            cx = (lx0 + lx1) // 2
            mcon(cx, mcon_y["m1_high"])
            cxs.append(cx)
            for s_ in (p, p + 1):
                r.check("li.3", abs(g.slot(s_) - cx) - (lix1 - lix0) // 2 - max(li_w, lic) // 2 + 10**6 * (not pl.contacted["p"][s_]),
                        what="an li1 rise to a contacted slot")
        b = d.add("met1.drawing", min(cxs) - ct_half - m1_enc2, mcon_y["m1_high"] - m1_enc, max(cxs) + ct_half + m1_enc2,
                  mcon_y["m1_high"] + ct + m1_enc)
        r.check("m1.6", b.w * b.h, what="p-row input join met1 area")

    # Pins and labels, as the hd cells carry them.
    for net, yc in (("VGND", 0), ("VPWR", H)):
        d.pin(net, Box("met1.drawing", 0, yc - m1_h, W, yc + m1_h), "met1.pin", "met1.label", (mx, yc))
    pb = (mx - rc_half, mx - rc_half + rail_ct)
    d.pin("VPB", Box("", pb[0], H - rc_half, pb[1], H - rc_half + rail_ct), "nwell.pin", "nwell.label", (mx, H))
    d.pin("VNB", Box("", pb[0], -rc_half, pb[1], -rc_half + rail_ct), "pwell.pin", "pwell.label", (mx, 0))

    # edge checks
    diff_x0 = g.slot(0) - dend
    diff_x1 = g.slot(C) + dend
    r.check("difftap.3", 2 * min(diff_x0, W - diff_x1), what="diffusion to a neighbour's diffusion")
    r.check("li.3", 2 * (W - ybox.x1), what="Y li1 to a neighbour's li1")
    r.check("li.3", ybox.y0 - li_h, what="Y li1 to the VGND li1 rail")
    return d, W, pl


def T_area(tech: Tech, rid: str) -> float:
    """An area rule in um2 scaled to nm2 / 1000 (so nm() of it is nm2)."""
    return tech.rule(rid) * 1000


def _track_y(t, y: int) -> int:
    y0, py = nm(t["track_y0"]), nm(t["track_y_pitch"])
    return y0 + py * round((y - y0) / py)
