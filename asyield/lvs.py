"""netgen LVS of the extracted layout against the CDL written from the topology (never from the
layout). netgen exits 0 whatever the result: the report is parsed, and only
"Final result: Circuits match uniquely." without "Property errors were found" passes."""
from __future__ import annotations

import re
import time
from collections import Counter
from pathlib import Path
from typing import Sequence

from .errors import InputError, ToolError
from .extract import Netlist, net_of, parse_netlist, render
from .paths import kit, run_dir as make_run_dir, write_atomic
from .tools import run_tool
from .result import StepResult

MATCH = "Final result: Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found"


def write_setup(run_dir: Path, devices: Sequence[str]) -> Path:
    """Our netgen setup (templates/netgen/setup.tcl): the kit's sky130A_setup.tcl plus our own lines."""
    from .spec import load_spec
    text = render("netgen", "setup.tcl", kit_setup=str(kit() / "libs.tech/netgen/sky130A_setup.tcl"),
                  devices=" ".join(sorted(set(devices))), library=load_spec().library)
    return write_atomic(run_dir / "setup.tcl", text)


def parse_report(text: str) -> tuple[bool, str]:
    """(passed, why) from a netgen LVS report. The final verdict is the last 'Final result:' line."""
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not finals:
        return False, "netgen wrote no 'Final result' (the comparison did not run)"
    final = "Final result: " + finals[-1].strip()
    if final != MATCH:
        detail = _first_mismatch(text)
        return False, final + (f" ({detail})" if detail else "")
    if PROPERTY_ERRORS in text:
        props = _property_errors(text)
        return False, f"{MATCH} {PROPERTY_ERRORS}: {props or 'see the report'}"
    return True, MATCH


def _first_mismatch(text: str) -> str:
    """Pins netgen paired wrongly (layout | schematic), or the count of its mismatch lines."""
    pins = [" | ".join(p.replace("**Mismatch**", "").strip() for p in l.split("|"))
            for l in text.splitlines() if "**Mismatch**" in l]
    if pins:
        return "pins paired layout | schematic: " + "; ".join(pins)
    n = sum(1 for l in text.splitlines() if re.search(r"mismatch", l, re.I))
    return f"{n} mismatch lines in the report" if n else ""


def _property_errors(text: str) -> str:
    """netgen's property lines ('w circuit1: 0.42 circuit2: 0.43 (delta=2.35%, cutoff=0.1%)'), joined."""
    lines = [" ".join(l.split()) for l in text.splitlines() if "delta=" in l or re.search(r"does not match", l)]
    return "; ".join(dict.fromkeys(lines))[:400]


def lvs(layout_spice: Path, schematic_cdl: Path, top: str, run_dir: Path) -> StepResult:
    """Compare `top` in the layout netlist with `top` in the schematic netlist, in `run_dir`."""
    for p, what in ((layout_spice, "layout netlist"), (schematic_cdl, "schematic netlist")):
        if not Path(p).exists():
            raise InputError(p, what, "does not exist")
    run_dir.mkdir(parents=True, exist_ok=True)
    lay, sch = parse_netlist(Path(layout_spice), top), parse_netlist(Path(schematic_cdl), top)
    setup = write_setup(run_dir, [d.model for d in lay.devices + sch.devices])
    report = run_dir / "lvs.report"
    report.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
           f"{Path(schematic_cdl).resolve()} {top}", setup.name, report.name]
    t0 = time.monotonic()
    p = run_tool(cmd, run_dir, "netgen.log")
    seconds = time.monotonic() - t0
    if not report.exists():
        raise ToolError(f"netgen wrote no report (exit {p.returncode}); see {run_dir / 'netgen.log'}")
    passed, why = parse_report(report.read_text())
    return StepResult("netgen lvs", passed, why,
                      {"report": str(run_dir / report.name), "layout": str(layout_spice),
                       "schematic": str(schematic_cdl), "devices": len(lay.devices), "seconds": seconds,
                       "returncode": p.returncode})


def _reduce(net: Netlist) -> Counter:
    """Devices of a netlist with every R shorted and every C dropped, each node named by the net it
    belongs to: (model, w, l, {d, s}, g, b) as a multiset (source and drain may swap)."""
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for _, a, b, _ in net.resistors:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    names: dict[str, set[str]] = {}
    for n in list(parent) + [t for d in net.devices for t in (d.d, d.g, d.s, d.b)] + list(net.ports):
        names.setdefault(find(n), set()).add(net_of(n))
    label = {}
    for root, bases in names.items():
        # one net, one name: a parasitic node is <net>.t<k> or <net>.n<k>
        label[root] = "|".join(sorted(bases))
    out: Counter = Counter()
    for d in net.devices:
        sd = tuple(sorted((label[find(d.d)], label[find(d.s)])))
        out[(d.model, round(d.w, 4), round(d.l, 4), sd, label[find(d.g)], label[find(d.b)])] += 1
    return out


def same_devices(lvs_spice: Path, pex_spice: Path, top: str) -> StepResult:
    """The parasitic netlist, with its resistors shorted and capacitors dropped, has the same
    devices on the same nets (same model, W, L) as the LVS netlist."""
    a, b = _reduce(parse_netlist(Path(lvs_spice), top)), _reduce(parse_netlist(Path(pex_spice), top))
    if a == b:
        return StepResult("parasitic reduction", True,
                          f"the parasitic netlist reduces to the {sum(a.values())} devices of the LVS netlist")
    only_lvs, only_pex = a - b, b - a
    return StepResult("parasitic reduction", False,
                      f"devices differ: only in the LVS netlist {sorted(only_lvs.elements())[:3]}, "
                      f"only in the parasitic netlist {sorted(only_pex.elements())[:3]}")


def schematic(cell_name: str, run_dir: Path) -> Path:
    """The CDL of the sized cell, written from its topology (asyield.cdl), never from the layout."""
    from .cdl import cdl
    from .spec import load_spec
    from .size import sized_cell
    cell = sized_cell(cell_name)      # the widths asyield.layout.build draws
    # netgen reads a netlist by its extension: .cdl is not one it knows, .spice is (X cards only).
    return write_atomic(run_dir / f"{load_spec().cell_name(cell_name)}.sch.spice", cdl(cell))


def lvs_cell(cell_name: str) -> StepResult:
    """Sign-off: the sized cell's LVS extraction against its CDL from the topology, and the
    parasitic extraction reducing to the same devices. Run folder build/<cell>/lvs/signoff/."""
    from .extract import extracted
    from .spec import load_spec
    top = load_spec().cell_name(cell_name)
    d = make_run_dir(cell_name, "lvs", "signoff")
    lay = extracted(cell_name, parasitics=False)
    res = lvs(lay, schematic(cell_name, d), top, d)
    if not res.passed:
        return res
    red = same_devices(lay, extracted(cell_name, parasitics=True), top)
    if not red.passed:
        return StepResult("netgen lvs", False, red.why, res.data)
    return StepResult("netgen lvs", True, f"{res.why} And {red.why}.", res.data)


def lvs_step(cell_name: str) -> list[StepResult]:
    """For the command line."""
    return [lvs_cell(cell_name)]
