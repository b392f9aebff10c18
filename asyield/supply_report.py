"""The supply sweep's committed evidence: reports/supply/sweep.toml (the table as data),
reports/supply/sweep.md (the table in words, V_opt per alpha, the choice) and build/supply/sweep.png
(E_op against the supply, both chains, each alpha; built by `make supply`, not committed)."""
from __future__ import annotations

import math
import platform
from pathlib import Path

from .paths import BUILD, write_atomic
from .spec import Spec
from .supply import CELL, REPORT_DIR, TABLE, Point, alpha_key, e_op_of, table_toml, v_opt

PLOT = BUILD / "supply" / "sweep.png"
CHAINS = (("minimum", "minimum devices"), ("constant_yield", "constant yield"))


def _w(w: dict[str, int]) -> str:
    return "/".join(str(w[k]) for k in sorted(w)) if w else "-"


def _fig(p: Point, chain: str, alphas: tuple[float, ...]) -> list[str]:
    f = getattr(p, chain)
    if f is None:
        return ["-"] * (3 + len(alphas))
    return [f"{f.t_chain_ns:.1f}", f"{f.e_dyn_fj:.3f}", f"{f.p_leak_pw:.3f}"] + \
           [f"{f.e_op_fj[alpha_key(a)]:.4f}" for a in alphas]


def markdown(points: list[Point], spec: Spec, wall_s: float, cpus: int) -> str:
    sw = spec.sweep
    al = sw.alphas
    ea = " | ".join(f"E_op({a:g})" for a in al)
    chosen = v_opt(points, sw.alpha, "constant_yield")
    lines = [
        "# The supply: constant-yield minimum-energy sweep of the 11-stage FO4 inverter chain", "",
        "Written by `make supply` (asyield.supply, asyield.supply_report); the same figures as data in "
        "`sweep.toml`, which the tests read. The plot is `build/supply/sweep.png` (rebuilt by the target).", "",
        f"- The chain: {CELL} x 11 FO4 stages, two shaping stages, the last stage loaded like the others, every "
        "instance the Magic-extracted cell with parasitics, met1 wires between stages from a capacitance-only "
        "extraction (asyield.chain; reports/supply/chain_check.md checks it by two other routes). tt, 25 C. "
        "E_op(alpha) = alpha E_dyn + P_leak T_chain (thesis eq. 4.1); fJ, ns, pW.",
        f"- Minimum: {CELL} at its floors (0.42/0.42 um, the model's smallest bin) at every supply.",
        f"- Constant yield: at each supply, nand3_1 and nor3_1 sized together by the references' rule, then {CELL} "
        "sized against them, by the library's own search (asyield.size): every gating corner of "
        f"tech/sky130A/corners.toml, {spec.ci_samples} samples per corner, seed {spec.seed}, estimator "
        f"\"{spec.estimator}\" (P(fail) <= {spec.yield_target * 100:g} % at {spec.bound.confidence * 100:g} % "
        "confidence, asyield.estimate), and the delay limit of that supply: "
        f"{spec.fo4_floor_ratio:g} x the FO4 of {CELL} at its floors at {spec.delay_corner}, per series device.",
        f"- Run: {len(points)} supplies, {wall_s / 60:.0f} min on {cpus} CPU(s) ({platform.node()}); the points "
        "side by side, each its own process.", "",
        f"| VDD (V) | floor FO4 / limit (us) | nand3_1 n/p | nor3_1 n/p | {CELL} n/p | minimum: T (ns) | E_dyn | "
        f"P_leak | {ea} | constant yield: T (ns) | E_dyn | P_leak | {ea} | note |",
        "|---" * (11 + 2 * len(al)) + "|"]
    for p in points:
        refs = p.references
        note = short(p.why or p.minimum_why)
        lines.append(" | ".join(
            [f"| {p.vdd:.3f}", f"{p.fo4_floor_ns / 1e3:.1f} / {p.fo4_limit_ns / 1e3:.1f}" if p.fo4_floor_ns == p.fo4_floor_ns
             else "-", _w(refs.get("nand3_1", {})), _w(refs.get("nor3_1", {})), _w(p.inv)]
            + _fig(p, "minimum", al) + _fig(p, "constant_yield", al) + [note.replace("|", "/")]) + " |")
    lines += ["", "## V_opt", "", "| alpha | minimum devices: V_opt (V), E_op (fJ) | constant yield: V_opt (V), E_op (fJ) |",
              "|---|---|---|"]
    for a in al:
        cells = []
        for chain, _ in CHAINS:
            p = v_opt(points, a, chain)
            e = e_op_of(getattr(p, chain), a)
            end = " (the end of the sweep)" if p.vdd in (points[0].vdd, points[-1].vdd) else ""
            cells.append(f"{p.vdd:.3f}{end}, {e:.4f}" if math.isfinite(e) else "none")
        lines.append(f"| {a:g} | " + " | ".join(cells) + " |")
    lines += ["", "## The choice", "",
              f"The supply is V_opt of the constant-yield chain at alpha = {sw.alpha:g}: **{chosen.vdd:.3f} V** "
              f"(spec/library.toml [supply] vdd). {CELL} there: n/p {_w(chosen.inv)}; the references: nand3_1 "
              f"{_w(chosen.references.get('nand3_1', {}))}, nor3_1 {_w(chosen.references.get('nor3_1', {}))}.", ""]
    lines += [ALPHA_WHY, "", "Where each sized point binds (corner / input condition / side: the bound on "
              "P(fail)), and what it took:", ""]
    lines += [f"- {p.vdd:.3f} V: references bind at {p.ref_binding}; {CELL} binds at {p.inv_binding}; "
              f"{p.ref_evaluations} + {p.inv_evaluations} evaluations, {p.seconds / 60:.0f} min"
              for p in points if p.inv]
    lines += ["", "## Where no size passes", ""]
    lines += [f"- {p.vdd:.3f} V: {p.why or p.minimum_why}" for p in points if not p.inv]
    lines += ["", "## The references' rule at the low end", "", low_end(points)]
    return "\n".join(lines) + "\n"


# Why the supply is chosen at this alpha (spec [supply.sweep] alpha; the table's other alphas beside it).
ALPHA_WHY = (
    "Why alpha = 0.5. The thesis (3.1, Table 3.1) bounds the activity a library must serve by a 90 nm "
    "processor core's node statistics: 98 % of its nodes switch with alpha below 0.5. V_opt falls as alpha "
    "rises (dynamic energy weighs more against leakage), so the bound gives the lowest supply the library "
    "should serve; the thesis then sets its minimum V_DD 30 mV below that V_opt as a design margin. We take "
    "the same bound, alpha = 0.5, and no margin in V: the library is sized to the yield at every gating "
    "corner with a 95 % confidence bound, which is its margin, and the table shows below which supply no "
    "size passes at all.")


def low_end(points: list[Point]) -> str:
    """Whether the inverter's search stalled against references that only just pass each other at the
    lowest supply where the references were sized, in words, from the table."""
    sized = [p for p in points if p.references]
    if not sized:
        return "No supply of the sweep has sized references."
    p = min(sized, key=lambda p: p.vdd)
    if not p.inv:
        return (f"At {p.vdd:.3f} V, the lowest supply where the references pass their rule, {CELL}'s search found "
                f"no passing size: {p.why}. The references' rule would need a margin there.")
    return (f"At {p.vdd:.3f} V, the lowest supply where the references pass their rule (binding {p.ref_binding}), "
            f"{CELL}'s search passed at n/p {_w(p.inv)} steps after {p.inv_evaluations} evaluations (binding "
            f"{p.inv_binding}): its SNM against them did not stop improving, so the references' rule needs no "
            "margin at the sweep's low end. Below it the references were not sized (the previous section says why, point by point).")


def short(why: str) -> str:
    """A table cell's note from a point's reason (the whole reason is in the section below the table)."""
    if not why:
        return ""
    who = "references" if why.startswith("the references") else CELL if why.startswith(CELL) else "chain"
    for words, what in (("FO4 stopped falling", "the delay limit (the yield met where judged, the FO4 over the "
                                                "limit and not falling)"),
                        ("stopped improving", "the SNM margin stopped improving"),
                        ("evaluations", "no passing size within the evaluation limit"),
                        ("no drawable growth", "no drawable growth")):
        if words in why:
            return f"{who}: no size: {what}"
    return f"{who}: {why[:80]}"


def plot(points: list[Point], spec: Spec, path: Path = PLOT) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(spec.sweep.alphas), figsize=(4.2 * len(spec.sweep.alphas), 3.6))
    for ax, a in zip(axes, spec.sweep.alphas):
        for chain, label in CHAINS:
            pts = [(p.vdd, e_op_of(getattr(p, chain), a)) for p in points]
            pts = [(v, e) for v, e in pts if math.isfinite(e)]
            ax.plot([v for v, _ in pts], [e for _, e in pts], "o-" if chain == "constant_yield" else "s--",
                    label=label, ms=3)
        ax.set_title(f"alpha = {a:g}")
        ax.set_xlabel("VDD (V)")
        ax.set_ylabel("E_op (fJ)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    fig.suptitle(f"11-stage FO4 chain of {CELL}, tt 25 C: E_op = alpha E_dyn + P_leak T_chain")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp.png")
    fig.savefig(tmp, dpi=110)
    plt.close(fig)
    tmp.replace(path)
    return path


def write_report(points: list[Point], spec: Spec, wall_s: float, cpus: int) -> list[Path]:
    return [write_atomic(TABLE, table_toml(points, spec, wall_s, cpus)),
            write_atomic(REPORT_DIR / "sweep.md", markdown(points, spec, wall_s, cpus)),
            plot(points, spec)]
