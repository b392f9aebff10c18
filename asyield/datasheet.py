"""The one-page datasheet views/datasheets/<cell>.md: our cell beside the kit's equivalent
(sky130_fd_sc_hd__<cell>) simulated at the same supply on the same bench.

The bench is the characteriser (asyield.characterise) at one stated point (the spec's SDC input
transition and output load) at every Liberty corner, run on both cells' Magic extractions with
parasitics: ours from asyield.extract, the kit's from its own GDS (the kit's SPICE netlists carry
no drain/source areas, AD/AS/PD/PS = 0, which would give each junction ngspice's fixed 1e-14 A;
extracting the kit layout gives it real areas and wiring, the same treatment as ours).
Monte Carlo figures are read from the committed reports (reports/<cell>/sizing.toml, mc.md).
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import liberty
from .characterise import Conditions, CornerChar, Dut, characterise, dut, liberty_corners
from .errors import InputError
from .extract import extract
from .paths import REPO, hd, run_dir, write_atomic
from .spec import load_spec
from .tech import load_tech
from .topology import load_cell

STEP = "datasheet"
KIT_LIB = "sky130_fd_sc_hd"
KIT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"    # only its cell area is read
REPORTS = REPO / "reports"
DATASHEETS = REPO / "views" / "datasheets"
# Below about 1e-16 W (2e-16 A at 0.5 V) the simulation does not resolve leakage: the kit inv_1
# at ss -40 C 0.5 V gives a negative supply current, -1.7e-17 A alone and -1.1e-16 A beside other
# copies in one deck, whatever gmin (1e-18 .. 1e-24) and abstol. Smaller figures are shown as a bound.
LEAK_FLOOR_PW = 1e-4


def kit_name(cell_name: str) -> str:
    return f"{KIT_LIB}__{cell_name}"


def kit_dut(cell_name: str) -> Dut:
    """The kit cell extracted by Magic with parasitics from its GDS (one-cell GDS written first)."""
    cell = load_cell(cell_name)
    top = kit_name(cell_name)
    d = run_dir(cell_name, STEP, "kit_extract")
    lib = gdstk.read_gds(str(hd("gds", f"{KIT_LIB}.gds")))
    found = [c for c in lib.cells if c.name == top]
    if not found:
        raise InputError(hd("gds", f"{KIT_LIB}.gds"), top, "no such cell in the kit GDS")
    one = gdstk.Library(name=top, unit=lib.unit, precision=lib.precision)
    for c in [found[0], *found[0].dependencies(True)]:
        one.add(c)
    gds = d / f"{top}.gds"
    one.write_gds(str(gds))
    res = extract(gds, top, d, parasitics=True, ports=cell.pins)
    return Dut(cell, res.spice, top, f"Magic extraction with parasitics of the kit's {top} layout")


def point_conditions(spec=None) -> list[Conditions]:
    """Every Liberty corner at one point: the spec's SDC input transition and output load."""
    s = spec or load_spec()
    slew, load = s.sdc["input_transition_ns"], s.sdc["output_load_pf"]
    return [Conditions(c.corner, c.vdd, (slew,), (load,), c.max_transition_ns, c.max_capacitance_pf)
            for c in liberty_corners(s)]


@dataclass(frozen=True)
class Figures:
    """One cell at one corner at the stated point."""
    tplh_ns: float
    tphl_ns: float
    rise_tr_ns: float
    fall_tr_ns: float
    cap_rise_ff: float
    cap_fall_ff: float
    leak_pw: dict[str, float]
    leak_mean_pw: float
    energy_fj: float             # per output cycle (rise + fall), cell plus load: rise_power + fall_power + C_L VDD^2


def figures(ch: CornerChar) -> Figures:
    a = ch.arcs[0]
    cl = ch.loads_pf[0] * 1e-12
    e = (a.rise_power[0][0] + a.fall_power[0][0]) * 1e-12 + cl * ch.vdd ** 2
    return Figures(a.cell_rise[0][0], a.cell_fall[0][0], a.rise_transition[0][0], a.fall_transition[0][0],
                   a.cap_in_rise[0][0] * 1e3, a.cap_in_fall[0][0] * 1e3, dict(ch.leakage_pw),
                   ch.cell_leakage_pw, e * 1e15)


def mc_summary(cell_name: str) -> list[str]:
    """Lines on Monte Carlo yield from the committed reports, or 'not yet measured'."""
    out = []
    sz = REPORTS / cell_name / "sizing.toml"
    if sz.exists():
        try:
            doc = tomllib.loads(sz.read_text())
        except tomllib.TOMLDecodeError as e:
            raise InputError(sz, "syntax", str(e)) from None
        c = doc.get("chosen", {})
        need = ("fails", "samples", "snm_mean", "snm_sd", "worst_corner")
        missing = [k for k in need if k not in c]
        if missing:
            raise InputError(sz, "chosen", f"missing {missing}")
        out.append(f"- Sizing ({sz.relative_to(REPO)}): widths {c.get('widths')}, worst corner {c['worst_corner']}: "
                   f"{c['fails']} failures in {c['samples']} samples (seed {doc.get('seed')}), "
                   f"SNM mean {c['snm_mean'] * 1e3:.1f} mV, sd {c['snm_sd'] * 1e3:.2f} mV, "
                   f"mean/sd {c['snm_mean'] / c['snm_sd']:.2f} (gate: >= {load_spec().snm_sigma:g} and no failure).")
    mc = REPORTS / cell_name / "mc.md"
    if mc.exists():
        rows = [r for r in mc.read_text().splitlines() if r.startswith("| ") and "| yes |" in r]
        for r in rows:
            f = [x.strip() for x in r.strip("|").split("|")]
            if len(f) >= 9:
                out.append(f"- Monte Carlo ({mc.relative_to(REPO)}), {f[0]} ({f[1]}) at {f[2]} C: failures {f[8]}, "
                           f"SNM mean {f[4]} mV, sd {f[5]} mV, mean/sd {f[6]}, min {f[7]} mV.")
        if not rows:
            raise InputError(mc, "table", "no row at a corner's own temperature ('| yes |')")
    if not out:
        out.append("- Monte Carlo failure count and SNM statistics: not yet measured "
                   f"(no reports/{cell_name}/sizing.toml or mc.md).")
    return out


def kit_area(cell_name: str) -> float:
    return liberty.read_cell(hd("lib", KIT_LIBERTY), kit_name(cell_name)).num("area")


ROWS = (  # key, label, unit, how to get it from Figures
    ("tplh", "delay A->Y, output rising (cell_rise)", "ns", lambda f: f.tplh_ns),
    ("tphl", "delay A->Y, output falling (cell_fall)", "ns", lambda f: f.tphl_ns),
    ("rise_tr", "output rise transition (20-80 %)", "ns", lambda f: f.rise_tr_ns),
    ("fall_tr", "output fall transition (20-80 %)", "ns", lambda f: f.fall_tr_ns),
    ("cap_rise", "input capacitance A, rising", "fF", lambda f: f.cap_rise_ff),
    ("cap_fall", "input capacitance A, falling", "fF", lambda f: f.cap_fall_ff),
    ("leak_a0", "leakage, A = 0", "pW", lambda f: f.leak_pw["!A"]),
    ("leak_a1", "leakage, A = 1", "pW", lambda f: f.leak_pw["A"]),
    ("leak_mean", "leakage, mean of the states", "pW", lambda f: f.leak_mean_pw),
    ("energy", "energy per output cycle (cell + load)", "fJ", lambda f: f.energy_fj),
)


def _g(x: float) -> str:
    return f"{x:.4g}"


def _cell_text(unit: str, x: float) -> str:
    if unit == "pW" and abs(x) < LEAK_FLOOR_PW:
        return f"< {LEAK_FLOOR_PW:g}"
    return _g(x)


def datasheet_text(cell_name: str, ours: dict[str, CornerChar], kit: dict[str, CornerChar],
                   area_um2: float) -> str:
    spec = load_spec()
    cell = load_cell(cell_name)
    corners = list(ours)
    s0 = next(iter(ours.values()))
    lines = [f"# {spec.cell_name(cell_name)}", "",
             f"{cell.description} Function `{cell.function}`. Generated by `asyield.datasheet` "
             "(`write_datasheet`); do not edit.", "",
             f"Supply {s0.vdd:.2f} V{' (provisional, see UNMET.md)' if spec.vdd_provisional else ''}. "
             f"Each figure at input transition {s0.slews_ns[0]:g} ns and load {s0.loads_pf[0] * 1e3:g} fF "
             "(the spec's SDC values), from the same ngspice bench (asyield.characterise) for both cells: "
             "delay 50 %-50 %, linear input ramp, leakage = VPWR current x VDD per input state.", "",
             f"| figure | unit | " + " | ".join(f"ours {c} | {kit_name(cell_name)} {c}" for c in corners) + " |",
             "|---|---|" + "---|---|" * len(corners)]
    lines.append(f"| area | um2 | " + " | ".join(f"{_g(area_um2)} | {_g(kit_area(cell_name))}" for _ in corners) + " |")
    sized = _sized(cell_name)
    fo = {c: figures(ours[c]) for c in corners}
    fk = {c: figures(kit[c]) for c in corners}
    for key, label, unit, get in ROWS:
        lines.append(f"| {label} | {unit} | " + " | ".join(f"{_cell_text(unit, get(fo[c]))} | {_cell_text(unit, get(fk[c]))}"
                                                           for c in corners) + " |")
    lines += ["", "## Yield", ""] + mc_summary(cell_name)
    lines += ["", "## How", "",
              f"- Ours: {s0.source} (`{s0.netlist}`), devices "
              + ", ".join(f"{load_tech().devices[g.device].model} W {sized.width_um(g.name)} um"
                          for g in sized.groups) + ".",
              f"- Kit: {next(iter(kit.values())).source}. The kit's SPICE/CDL netlists carry AD/AS/PD/PS = 0 "
              "(ngspice would then give every junction a fixed 1e-14 A); the extraction gives the kit cell "
              "real junction areas and wiring parasitics, as ours has.",
              f"- Leakage below {LEAK_FLOOR_PW:g} pW (2e-16 A) is under what the simulation resolves (the kit "
              "inv_1 at ss -40 C gives a negative supply current there, whatever gmin and abstol).",
              "- Corners: " + "; ".join(f"{c}: kit model section {ours[c].section}, {ours[c].temp:g} C" for c in corners) + ".",
              f"- Full tables: views/{spec.library}__<corner>.lib.", ""]
    return "\n".join(lines)


def _sized(cell_name: str):
    from .size import sized_cell
    return sized_cell(cell_name)


def simulate(cell_name: str, pool: int | None = None) -> tuple[dict[str, CornerChar], dict[str, CornerChar]]:
    """Our cell and the kit's at the stated point at every Liberty corner (same bench)."""
    conds = point_conditions()
    ours = characterise(dut(cell_name), conds, step=f"{STEP}/ours", folder_cell=cell_name, pool=pool)
    kit = characterise(kit_dut(cell_name), conds, step=f"{STEP}/kit", folder_cell=cell_name, pool=pool)
    return ours, kit


def write_datasheet(cell_name: str, pool: int | None = None, out_dir: Path | None = None) -> Path:
    """Simulate both cells and write views/datasheets/<cell>.md (atomically); return its path."""
    from .characterise import cell_area
    ours, kit = simulate(cell_name, pool)
    text = datasheet_text(cell_name, ours, kit, cell_area(_sized(cell_name)))
    return write_atomic((out_dir or DATASHEETS) / f"{cell_name}.md", text)


def read_datasheet(path: Path) -> dict[tuple[str, str], tuple[float, bool]]:
    """The table of a datasheet: {(row label, column header): (value, is an upper bound)}."""
    path = Path(path)
    rows = [l for l in path.read_text().splitlines() if l.startswith("|")]
    if len(rows) < 3:
        raise InputError(path, "table", "no figure table")
    head = [h.strip() for h in rows[0].strip("|").split("|")]
    out = {}
    for r in rows[2:]:
        f = [x.strip() for x in r.strip("|").split("|")]
        for h, v in zip(head[2:], f[2:]):
            try:
                out[(f[0], h)] = (float(v[1:]), True) if v.startswith("<") else (float(v), False)
            except ValueError:
                raise InputError(path, f[0], f"{h}: not a number: {v!r}") from None
    return out
