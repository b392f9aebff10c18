"""The one-page datasheet views/datasheets/<cell>.md: our cell beside the kit's equivalent
(sky130_fd_sc_hd__<kit cell>; spec/library.toml [datasheet] kit maps names that differ, e.g. our
aoi21_1 is the kit's a21oi_1) simulated at the same supply on the same bench.

The bench is the characteriser (asyield.characterise) at one stated point (the spec's SDC input
transition and output load) at every Liberty corner, run on both cells' Magic extractions with
parasitics: ours from asyield.extract, the kit's from its own GDS (the kit's SPICE netlists carry
no drain/source areas, AD/AS/PD/PS = 0, which would give each junction ngspice's fixed 1e-14 A;
extracting the kit layout gives it real areas and wiring, the same treatment as ours).
Rows per input pin (its arc to the output, the other inputs at their sensitising values as in the
Liberty `when`), leakage per input state and its mean, area. A kit cell whose DC output misses its
logic level at a corner (by more than 5 % of VDD) is shown, not refused: its timing, capacitance and
energy cells there read `n/f` and a line under the table names the corner, the input states and the
levels; its leakage is still measured. Our cell has no such leniency (characterise refuses it).
Our Monte Carlo figures are read from the committed reports (reports/<cell>/sizing.toml, mc.md);
the kit cell's come from asyield.kitcells.kit_mc (cached in build/_kit/mc, independent of our cell).
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .characterise import (LEAKAGE_RESOLVED_PW, LEVEL_FRACTION, ArcChar, Conditions, CornerChar, Dut, _arcs,
                           _state_of, _states, characterise, dut, liberty_corners, when_text)
from .errors import AsyError, InputError
from .kitcells import COLD_BATCH, KIT_LIBERTY, KitMc, kit_cell, kit_full, kit_mc, kit_netlist
from .paths import REPO, hd, write_atomic
from .spec import load_spec
from .tech import load_tech, volts
from .topology import Cell, load_cell

STEP = "datasheet"
REPORTS = REPO / "reports"
DATASHEETS = REPO / "views" / "datasheets"
# Below 1e-15 W (2e-15 A at 0.5 V) a leakage figure is at the level of the operating point's own gmin
# current (asyield.characterise.LEAKAGE_RESOLVED_PW): smaller figures are shown as a bound.
LEAK_FLOOR_PW = LEAKAGE_RESOLVED_PW
# What a timing, capacitance or energy cell reads where the cell does not function at the corner (a
# DC output more than LEVEL_FRACTION x VDD from its level; the note under the table says where).
NOT_FUNCTIONING = "n/f"


def kit_name(cell_name: str) -> str:
    """The kit cell our cell is shown beside (spec [datasheet] kit mapping, default the same name)."""
    return kit_full(kit_cell(cell_name))


def kit_dut(cell_name: str) -> Dut:
    """The kit cell extracted by Magic with parasitics from its GDS (asyield.kitcells.kit_netlist),
    ports in our cell's pin order."""
    cell = load_cell(cell_name)
    top = kit_name(cell_name)
    net = kit_netlist(kit_cell(cell_name), cell.pins)
    return Dut(cell, net, top, f"Magic extraction with parasitics of the kit's {top} layout")


def point_conditions(spec=None) -> list[Conditions]:
    """Every Liberty corner at one point: the spec's SDC input transition and output load."""
    s = spec or load_spec()
    slew, load = s.sdc["input_transition_ns"], s.sdc["output_load_pf"]
    return [Conditions(c.corner, c.vdd, (slew,), (load,), c.max_transition_ns, c.max_capacitance_pf)
            for c in liberty_corners(s)]


def state_text(state: dict[str, bool]) -> str:
    """{'A': False, 'B': True} -> 'A = 0, B = 1'."""
    return ", ".join(f"{p} = {int(v)}" for p, v in state.items())


def arc_text(pin: str, out: str, when: dict[str, bool]) -> str:
    """'A1->Y (A2=1 B1=0)': the arc and the other inputs' sensitising values (its Liberty `when`)."""
    cond = " ".join(f"{p}={int(v)}" for p, v in when.items())
    return f"{pin}->{out}" + (f" ({cond})" if cond else "")


@dataclass(frozen=True)
class Row:
    key: str
    label: str
    unit: str
    value: float | None                 # None: the cell does not function at this corner (NOT_FUNCTIONING)


def _arc_values(ch: CornerChar, a: ArcChar) -> list[float]:
    """Delay rise/fall, transition rise/fall (ns), input capacitance rise/fall (fF), energy per
    output cycle (fJ) of one arc at the stated point."""
    e = (a.rise_power[0][0] + a.fall_power[0][0]) * 1e-12 + ch.loads_pf[0] * 1e-12 * ch.vdd ** 2
    return [a.cell_rise[0][0], a.cell_fall[0][0], a.rise_transition[0][0], a.fall_transition[0][0],
            a.cap_in_rise[0][0] * 1e3, a.cap_in_fall[0][0] * 1e3, e * 1e15]


def rows(ch: CornerChar, cell: Cell) -> list[Row]:
    """The figures of one cell at one corner at the stated point: per input pin (its arc to the
    output with the other inputs at their sensitising values) delay rise/fall, output transitions,
    input capacitance rise/fall and energy per output cycle (cell + load: rise_power + fall_power +
    C_L VDD^2), None for each where the cell does not function (ch.faults); then leakage per input
    state and its mean."""
    out: list[Row] = []
    arcs = _arcs(cell)
    got = {a.pin: a for a in ch.arcs}
    missing = [p for p in cell.inputs if p not in ({a[0] for a in arcs} if ch.faults else got)]
    if missing:
        raise AsyError(f"{ch.subckt} at {ch.name}: no arc from input(s) {missing}")
    for pin, o, _, when in arcs:
        vals = [None] * 7 if ch.faults else _arc_values(ch, got[pin])
        arc = arc_text(pin, o, when)
        labels = [(f"tplh_{pin}", f"delay {arc}, output rising (cell_rise)", "ns"),
                  (f"tphl_{pin}", f"delay {arc}, output falling (cell_fall)", "ns"),
                  (f"rise_tr_{pin}", f"output rise transition {arc} (20-80 %)", "ns"),
                  (f"fall_tr_{pin}", f"output fall transition {arc} (20-80 %)", "ns"),
                  (f"cap_rise_{pin}", f"input capacitance {pin}, rising", "fF"),
                  (f"cap_fall_{pin}", f"input capacitance {pin}, falling", "fF"),
                  (f"energy_{pin}", f"energy per output cycle {arc} (cell + load)", "fJ")]
        out += [Row(k, label, u, v) for (k, label, u), v in zip(labels, vals)]
    for st in _states(cell):
        key = when_text(st)
        if key not in ch.leakage_pw:
            raise AsyError(f"{ch.subckt} at {ch.name}: no leakage for state {key}")
        out.append(Row(f"leak_{key}", f"leakage, {state_text(st)}", "pW", ch.leakage_pw[key]))
    out.append(Row("leak_mean", "leakage, mean of the states", "pW", ch.cell_leakage_pw))
    return out


def _gate_words(chosen: dict) -> str:
    """The yield gate the sizing passed, in the spec's terms (point: mean/sd and no failure; bound:
    the upper bound on P(fail) at the stated confidence against the target)."""
    spec = load_spec()
    if spec.estimator == "point" or "p_upper" not in chosen:
        return f"gate: mean/sd >= {spec.snm_sigma:g} and no failure"
    return (f"gate: P(fail) <= {chosen['p_upper'] * 100:.3f} % at {spec.bound.confidence:.0%} confidence "
            f"({chosen.get('method', 'bound')}), within the target {spec.yield_target * 100:g} %")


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
                   f"mean/sd {c['snm_mean'] / c['snm_sd']:.2f} ({_gate_words(c)}).")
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
    """The kit cell's area from its Liberty."""
    return liberty.read_cell(hd("lib", KIT_LIBERTY), kit_name(cell_name)).num("area")


def _g(x: float) -> str:
    return f"{x:.4g}"


def _cell_text(unit: str, x: float | None) -> str:
    if x is None:
        return NOT_FUNCTIONING
    if unit == "pW" and abs(x) < LEAK_FLOOR_PW:
        return f"< {LEAK_FLOOR_PW:g}"
    return _g(x)


def fault_note(column: str, ch: CornerChar, cell: Cell) -> str:
    """The line under the table for a column that reads NOT_FUNCTIONING: the cell, the corner, each
    failing input state with its DC output and the function's level, the criterion."""
    states = "; ".join(f"inputs {state_text(_state_of(f.state, cell))}: output {f.level_v:.4f} V, "
                       f"the function gives {volts(f.want_v)} V" for f in ch.faults)
    return (f"- `{NOT_FUNCTIONING}` in column {column}: {ch.subckt} does not function at {ch.name} (kit model "
            f"section {ch.section}, {ch.temp:g} C): its DC output is more than {LEVEL_FRACTION * 100:g} % of VDD "
            f"({LEVEL_FRACTION * ch.vdd * 1e3:g} mV) from the level its function gives at {states}. Its delays, "
            "output transitions, input capacitances and energies are not measured there (an output short of its "
            "rail need not cross 20 % and 80 % of VDD); its leakage per state is.")


def kit_mc_lines(r: KitMc) -> list[str]:
    """The kit cell's Monte Carlo line(s) for the Yield section."""
    w = r.worst
    corners = ", ".join(c.corner for c in r.corners)
    return [f"- Kit cell {r.kit_cell}, judged like ours in its own library (`asyield.kitcells.kit_mc`): against "
            f"{r.references[0]} (V_IH side) and {r.references[1]} (V_IL side), inputs "
            + ("tied" if r.conditions == ("tied",) else f"tied and each alone at each sensitising value of the others "
               f"({len(r.conditions)} conditions)")
            + f"; {r.samples} samples per corner (seed {r.seed}, the kit's `<section>_mm` copies, {r.batch} a deck, {COLD_BATCH} below 0 C) "
            f"at {corners}; worst corner {w.corner} (kit section {w.section}_mm, {w.temp:g} C), condition {w.condition}: "
            f"{w.fails} failures in {w.samples} samples, SNM mean {w.mean * 1e3:.1f} mV, sd {w.sd * 1e3:.2f} mV, "
            f"mean/sd {w.estimator:.2f}."]


def datasheet_text(cell_name: str, ours: dict[str, CornerChar], kit: dict[str, CornerChar],
                   area_um2: float, kit_yield: KitMc) -> str:
    spec = load_spec()
    cell = load_cell(cell_name)
    corners = list(ours)
    s0 = next(iter(ours.values()))
    kn = kit_name(cell_name)
    mapping = (f"The kit's {kn} is our {cell_name} (spec/library.toml [datasheet] kit)."
               if kit_cell(cell_name) != cell_name else f"Beside the kit's {kn}.")
    lines = [f"# {spec.cell_name(cell_name)}", "",
             f"{cell.description} Function `{cell.function}`. {mapping} Generated by `asyield.datasheet` "
             "(`write_datasheet`); do not edit.", "",
             f"Supply {volts(s0.vdd)} V{' (provisional, see UNMET.md)' if spec.vdd_provisional else ''}. "
             f"Each figure at input transition {s0.slews_ns[0]:g} ns and load {s0.loads_pf[0] * 1e3:g} fF "
             "(the spec's SDC values), from the same ngspice bench (asyield.characterise) for both cells: "
             "delay 50 %-50 %, linear input ramp, one arc per input pin with the other inputs at their "
             "sensitising values (the Liberty `when`, shown in brackets), leakage = VPWR current x VDD per "
             "input state, energy per output cycle = rise_power + fall_power + C_L VDD^2 of the arc.", "",
             f"| figure | unit | " + " | ".join(f"ours {c} | {kn} {c}" for c in corners) + " |",
             "|---|---|" + "---|---|" * len(corners)]
    lines.append(f"| area | um2 | " + " | ".join(f"{_g(area_um2)} | {_g(kit_area(cell_name))}" for _ in corners) + " |")
    sized = _sized(cell_name)
    ro = {c: rows(ours[c], cell) for c in corners}
    rk = {c: rows(kit[c], cell) for c in corners}
    for i, r0 in enumerate(ro[corners[0]]):
        for c in corners:
            if ro[c][i].label != r0.label or rk[c][i].label != r0.label:
                raise AsyError(f"{cell_name}: rows differ between columns at {c}: {r0.label!r}")
        lines.append(f"| {r0.label} | {r0.unit} | " + " | ".join(
            f"{_cell_text(r0.unit, ro[c][i].value)} | {_cell_text(r0.unit, rk[c][i].value)}" for c in corners) + " |")
    notes = [fault_note(f"{who} {c}", ch[c], cell) for c in corners for who, ch in (("ours", ours), (kn, kit))
             if ch[c].faults]
    if notes:
        lines += [""] + notes
    lines += ["", "## Yield", "", "Ours:", ""] + mc_summary(cell_name)
    lines += ["", "The kit's:", ""] + kit_mc_lines(kit_yield)
    lines += ["", "## How", "",
              f"- Ours: {s0.source} (`{s0.netlist}`), devices "
              + ", ".join(f"{load_tech().devices[g.device].model} W {sized.width_um(g.name)} um ({g.name})"
                          for g in sized.groups) + ".",
              f"- Kit: {next(iter(kit.values())).source}. The kit's SPICE/CDL netlists carry AD/AS/PD/PS = 0 "
              "(ngspice would then give every junction a fixed 1e-14 A); the extraction gives the kit cell "
              "real junction areas and wiring parasitics, as ours has. Its area is the kit Liberty's.",
              "- Our Monte Carlo lines are the committed reports' (reports/<cell>/sizing.toml, mc.md), judged "
              "as those reports state; the kit cell's are computed here, against the kit's own references.",
              f"- Kit Monte Carlo: the kit cell and the references are the kit GDS extractions; the kit's models "
              "(nfet_01v8, pfet_01v8_hvt) carry mismatch the delvto-alter method cannot take, so each sample is "
              "its own instance in the kit's `<section>_mm` deck; failures are SNM <= 0 or a butterfly without "
              "two lobes; per sample the smaller SNM of the two butterflies counts, per corner the worst input "
              "condition, over corners the most failures then the lowest SNM mean/sd.",
              f"- Leakage below {LEAK_FLOOR_PW:g} pW (2e-15 A) is under what the simulation resolves: the DC "
              "operating point needs gmin 1e-16 S to converge at ss -40 C, and gmin's own current is of that order.",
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
    # the kit cell may not function at a corner (its DC output short of a rail): the datasheet states it
    kit = characterise(kit_dut(cell_name), conds, step=f"{STEP}/kit", folder_cell=cell_name, pool=pool,
                       faults_ok=True)
    return ours, kit


def write_datasheet(cell_name: str, pool: int | None = None, out_dir: Path | None = None) -> Path:
    """Simulate both cells, run (or read from build/ its cache) the kit cell's Monte Carlo, and
    write views/datasheets/<cell>.md (atomically); return its path."""
    from .characterise import cell_area
    area = cell_area(_sized(cell_name))        # our layout first: a cell that cannot be drawn fails here
    ours, kit = simulate(cell_name, pool)
    text = datasheet_text(cell_name, ours, kit, area, kit_mc(cell_name))
    return write_atomic((out_dir or DATASHEETS) / f"{cell_name}.md", text)


def read_datasheet(path: Path) -> dict[tuple[str, str], tuple[float | None, bool]]:
    """The table of a datasheet: {(row label, column header): (value, is an upper bound)}; value
    None where the cell reads NOT_FUNCTIONING."""
    path = Path(path)
    rows = [l for l in path.read_text().splitlines() if l.startswith("|")]
    if len(rows) < 3:
        raise InputError(path, "table", "no figure table")
    head = [h.strip() for h in rows[0].strip("|").split("|")]
    out = {}
    for r in rows[2:]:
        f = [x.strip() for x in r.strip("|").split("|")]
        for h, v in zip(head[2:], f[2:]):
            if v == NOT_FUNCTIONING:
                out[(f[0], h)] = (None, False)
                continue
            try:
                out[(f[0], h)] = (float(v[1:]), True) if v.startswith("<") else (float(v), False)
            except ValueError:
                raise InputError(path, f[0], f"{h}: not a number: {v!r}") from None
    return out
