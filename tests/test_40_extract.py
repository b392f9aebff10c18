"""Magic extraction of inv_1: ports in the kit's order, real devices at the topology's widths, and
a parasitic netlist that carries R and C, each net's capacitance that of a capacitance-only run."""
from __future__ import annotations

import shutil
from pathlib import Path

import gdstk
import pytest

from asyield.errors import InputError, ToolError
from asyield.extract import (cap_totals, caps_agree, extract, extract_cached, extracted, extracted_capacitance,
                             gds_digest, net_of, parse_netlist, reorder_ports)
from asyield.layout import build
from asyield.paths import run_dir
from asyield.size import sized_cell
from asyield.spec import load_spec
from asyield.tech import load_tech
from asyield.topology import cell_names

CELL = "inv_1"


@pytest.fixture(scope="module")
def top() -> str:
    return load_spec().cell_name(CELL)


@pytest.fixture(scope="module")
def lvs_net(top):
    return parse_netlist(extracted(CELL, parasitics=False), top)


@pytest.fixture(scope="module")
def pex_net(top):
    return parse_netlist(extracted(CELL, parasitics=True), top)


def test_ports_in_kit_order(lvs_net, pex_net):
    kit_order = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")   # sky130_fd_sc_hd__inv_1 in the kit's CDL
    assert sized_cell(CELL).pins == kit_order
    assert lvs_net.ports == kit_order
    assert pex_net.ports == kit_order


def test_parasitic_netlist_carries_r_and_c(lvs_net, pex_net):
    assert not lvs_net.resistors and not lvs_net.capacitors
    assert len(pex_net.resistors) >= 4 and all(r[3] > 0 for r in pex_net.resistors)
    assert len(pex_net.capacitors) >= 6 and all(c[3] > 0 for c in pex_net.capacitors)
    # every signal pin sees capacitance, in the fF range a cell this size has
    for pin in ("A", "Y"):
        c = sum(v for _, a, b, v in pex_net.capacitors if pin in (a.split(".")[0], b.split(".")[0]))
        assert 1e-17 < c < 1e-14, (pin, c)


@pytest.mark.parametrize("which", ["lvs", "pex"])
def test_devices_are_the_topology_s(which, lvs_net, pex_net):
    net = lvs_net if which == "lvs" else pex_net
    cell, tech = sized_cell(CELL), load_tech()
    want = sorted((tech.devices[g.device].model, cell.width_um(g.name, tech), tech.devices[g.device].length,
                   frozenset((t.d, t.s)), t.g, t.b) for g in cell.groups for t in g.transistors)
    base = lambda n: n.split(".")[0]                                  # noqa: E731  Y.t0 -> Y
    got = sorted((d.model, d.w, d.l, frozenset((base(d.d), base(d.s))), base(d.g), base(d.b)) for d in net.devices)
    assert got == want
    assert {d.model for d in net.devices} == {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}
    for d in net.devices:   # real junction areas and perimeters, not the kit netlists' zeros
        assert all(d.params[k] > 0 for k in ("ad", "as", "pd", "ps")), d


def _without_label(src: Path, dst: Path, text: str) -> Path:
    lib = gdstk.read_gds(str(src))
    c = lib.top_level()[0]
    for lab in [l for l in c.labels if l.text == text]:
        c.remove(lab)
    lib.write_gds(str(dst))
    return dst


def test_missing_pin_is_an_error_naming_the_layout(top):
    lay = build(CELL)
    d = run_dir(CELL, "extract", "case-nolabel")
    gds = _without_label(Path(lay.gds), d / "nolabel.gds", "Y")
    with pytest.raises(InputError, match=r"nolabel\.gds: port Y"):
        extract(gds, top, d / "run", parasitics=False)


def test_reorder_ports_keeps_the_body(tmp_path):
    p = tmp_path / "n.spice"
    body = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n+ ad=0.1 as=0.1\nC0 A Y 0.1f\n.ends\n"
    p.write_text(f"* head\n.subckt c Y A\n+ VPB VNB VGND VPWR\n{body}")
    reorder_ports(p, "c", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "x.gds")
    assert p.read_text() == f"* head\n.subckt c A VGND VNB VPB VPWR Y\n{body}"
    with pytest.raises(InputError, match="port Z"):
        reorder_ports(p, "c", ("A", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"), "x.gds")
    with pytest.raises(InputError, match="port Y"):
        reorder_ports(p, "c", ("A", "VGND", "VNB", "VPB", "VPWR"), "x.gds")


def test_cache_follows_layout_content(top):
    lay = build(CELL)
    d = run_dir(CELL, "extract", "case-cache")
    gds = d / "a.gds"
    shutil.copy(lay.gds, gds)
    first = extract_cached(gds, top, CELL, parasitics=False, worker="case-cache")
    stamp = first.stat().st_mtime_ns
    # the same layout written again (new timestamps in the GDS header) is not extracted again
    lib = gdstk.read_gds(str(gds))
    lib.write_gds(str(gds))
    assert gds_digest(gds) == gds_digest(Path(lay.gds))
    assert extract_cached(gds, top, CELL, parasitics=False, worker="case-cache").stat().st_mtime_ns == stamp
    # a changed layout is: drop the Y label and the extraction must notice (it now fails)
    _without_label(gds, gds, "Y")
    with pytest.raises(InputError, match="port Y"):
        extract_cached(gds, top, CELL, parasitics=False, worker="case-cache")


def test_unknown_top_cell_is_an_error_naming_the_layout():
    lay = build(CELL)
    with pytest.raises(ToolError, match=r"inv_1\.gds: no cell sky130_asy_sc_ulv__nosuch"):
        extract(Path(lay.gds), "sky130_asy_sc_ulv__nosuch", run_dir(CELL, "extract", "case-notop"),
                parasitics=False, ports=("A",))


# --------------------------------------------------------------------------- capacitance per net
# extresist writes each net's coupling capacitance once more to substrate (tool-facts); the
# parasitic netlist must carry each net's capacitance once, as a capacitance-only Magic run has it.

@pytest.fixture(scope="module")
def conly() -> Path:
    return extracted_capacitance(CELL)


def test_capacitance_only_is_a_run_of_its_own(conly, top):
    pex = extracted(CELL, parasitics=True)
    assert conly.parent != pex.parent and conly.parent.parent == pex.parent.parent
    assert (conly.parent / "extract_cap.log").exists() and (conly.parent / f"{top}.ext").exists()
    net = parse_netlist(conly, top)
    assert net.capacitors and not net.resistors


def test_each_net_s_capacitance_is_the_capacitance_only_run_s(conly, top):
    pex = extracted(CELL, parasitics=True)
    r = caps_agree(pex, conly, top, rel=0.01)
    assert r.passed, r.why
    totals = r.data["totals"]
    for n in ("A", "Y", "VPWR", "VGND"):
        got, want = totals[n]
        assert want > 1e-17 and abs(got - want) <= 0.01 * want, (n, got, want)


def _couplings(spice: Path, top: str, net: str) -> list[tuple[str, str, str, float]]:
    """The capacitors between `net` and another net that is not the substrate (VNB)."""
    return [c for c in parse_netlist(spice, top).capacitors
            if net in {net_of(c[1]), net_of(c[2])} and "VNB" not in {net_of(c[1]), net_of(c[2])}
            and net_of(c[1]) != net_of(c[2])]


def _failing(r) -> set[str]:
    return {n for n, (got, want) in r.data["totals"].items() if abs(got - want) > 0.01 * want}


def _with_ends_line(spice: Path, dst: Path, extra: str = "", drop: str | None = None) -> Path:
    """A copy of `spice` with the card named `drop` removed and `extra` added before .ends."""
    lines = [l for l in spice.read_text().splitlines(keepends=True) if not (drop and l.split()[:1] == [drop])]
    i = max(k for k, l in enumerate(lines) if l.strip().lower() == ".ends")
    dst.write_text("".join(lines[:i]) + extra + "".join(lines[i:]))
    return dst


def test_coupling_added_back_to_substrate_is_caught(conly, top, tmp_path):
    pex = extracted(CELL, parasitics=True)
    cc = sum(c[3] for c in _couplings(pex, top, "A"))
    assert cc > 1e-16                                  # A's couplings: about 0.15 fF
    bad = _with_ends_line(pex, tmp_path / "double.spice", f"Cdouble A VNB {cc:.6g}\n")
    assert cap_totals(parse_netlist(bad, top))["A"] == pytest.approx(
        cap_totals(parse_netlist(pex, top))["A"] + cc)
    r = caps_agree(bad, conly, top)
    assert not r.passed and _failing(r) == {"A", "VNB"}, r.why


def test_coupling_removed_is_caught(conly, top, tmp_path):
    pex = extracted(CELL, parasitics=True)
    name, a, b, _ = max(_couplings(pex, top, "A"), key=lambda c: c[3])
    bad = _with_ends_line(pex, tmp_path / "lost.spice", drop=name)
    assert len(parse_netlist(bad, top).capacitors) == len(parse_netlist(pex, top).capacitors) - 1
    r = caps_agree(bad, conly, top)
    assert not r.passed and _failing(r) == {net_of(a), net_of(b)}, r.why


def _caps(cell: str):
    top = load_spec().cell_name(cell)
    return caps_agree(extracted(cell, parasitics=True), extracted_capacitance(cell), top, rel=0.01)


@pytest.mark.parametrize("cell", cell_names())
def test_cell_capacitance_agrees_by_a_second_route(signoff, cell):
    """Every cell: each net's capacitance in the R+C netlist is its capacitance-only extraction's."""
    signoff.register("caps", _caps)
    r = signoff.get("caps", cell)
    assert r.passed, r.why
