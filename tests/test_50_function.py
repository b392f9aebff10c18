"""Step f: every input vector on the extracted netlist (with parasitics) at the typical and slow
Liberty corners gives the output Icarus Verilog computes from the cell's Verilog model, within the
stated swing of the rails; damaged copies of the netlist must fail."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from asyield import function as fn
from asyield.paths import run_dir, write_atomic
from asyield.spec import load_spec
from asyield.tech import load_tech
from asyield.topology import cell_names, load_cell

CELL = "inv_1"
SPEC = load_spec()
TECH = load_tech()


@pytest.fixture(scope="module")
def good(netlist):
    return fn.function_runs(netlist, CELL, tag="test/good")


def _copy(tag: str) -> Path:
    return run_dir(CELL, "function", f"test/{tag}") / f"{SPEC.cell_name(CELL)}.spice"


def test_icarus_gives_the_inverter_truth_table():
    vecs = fn.expected_vectors(load_cell(CELL), run_dir(CELL, "function", "test/iverilog"))
    assert [(v.inputs["A"], v.expected["Y"]) for v in vecs] == [(0, 1), (1, 0)]


def test_inv_1_passes_at_the_liberty_corners(good):
    runs, problem = good
    r = fn.judge(runs, fn.SWING_FRACTION, problem)
    print("\n" + str(r))
    assert r.passed, r.why
    assert sorted(x.corner for x in runs) == sorted(k.name for k in TECH.corners if k.liberty)
    assert all(x.settled for x in runs)
    assert all(len(x.vectors) == 3 for x in runs)          # A=0, A=1, and A=0 again after an edge


@pytest.mark.parametrize("cell", cell_names())
def test_cell_passes_at_the_liberty_corners(signoff, cell):
    """Every cell's extracted netlist does the function Icarus computes from its Verilog model."""
    signoff.register("function", fn.function_gate)
    r = signoff.get("function", cell)
    print("\n" + str(r))
    assert r.passed, r.why


@pytest.mark.parametrize("side", ["just past", "just inside"])
def test_measured_swing_limit_each_side(good, side):
    runs, problem = good
    worst = fn.judge(runs, fn.SWING_FRACTION, problem).data["worst_deviation"]
    assert 0 < worst < fn.SWING_FRACTION
    limit = worst * (0.999 if side == "just past" else 1.001)
    assert fn.judge(runs, limit).passed is (side == "just inside")


@pytest.mark.parametrize("level_factor,passes", [(1 - 1e-4, False), (1 + 1e-4, True)])
def test_stated_swing_limit_each_side(good, level_factor, passes):
    """A high output exactly at the stated limit (90 % of VDD) times (1 -/+ 1e-4)."""
    runs, _ = good
    r = runs[0]
    levels = tuple({o: (r.vdd * (1 - fn.SWING_FRACTION) * level_factor if v.expected[o] else lv[o])
                    for o in lv} for v, lv in zip(r.vectors, r.levels))
    assert fn.judge([dataclasses.replace(r, levels=levels)]).passed is passes


def test_a_wrong_verilog_model_is_caught(good, monkeypatch):
    """The expected values really come from Icarus: a buffer model makes the inverter fail."""
    runs, _ = good
    cell = load_cell(CELL)
    buffer = (f"module {SPEC.cell_name(CELL)} (A, VGND, VNB, VPB, VPWR, Y);\n  input A;\n  output Y;\n"
              "  inout VGND, VNB, VPB, VPWR;\n  assign Y = A;\nendmodule\n")
    monkeypatch.setattr(fn, "verilog_text", lambda c: buffer)
    vecs = fn.expected_vectors(cell, run_dir(CELL, "function", "test/iverilog_buffer"))
    assert [v.expected["Y"] for v in vecs] == [0, 1]
    seq = tuple(vecs) + (vecs[0],)
    r = fn.judge([dataclasses.replace(x, vectors=seq) for x in runs])
    assert not r.passed and "(Verilog " in r.why


def _swap_nodes(src: Path, a: str, b: str, dst: Path) -> Path:
    """Swap nets a and b (and their Magic sub-nodes a.*, b.*) in the body of every card."""
    out, inside = [], False
    for ln in src.read_text().splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            inside = True
            out.append(ln)
            continue
        if t and t[0].lower() == ".ends":
            inside = False
        if inside and t and t[0][0].lower() in "xrc":
            def sw(tok: str) -> str:
                head, dot, tail = tok.partition(".")
                return {a: b, b: a}.get(head, head) + dot + tail if "=" not in tok else tok
            ln = " ".join([t[0]] + [sw(x) for x in t[1:]])
        out.append(ln)
    return write_atomic(dst, "\n".join(out) + "\n")


def test_input_and_output_swapped_fails(netlist):
    bad = _swap_nodes(netlist, "A", "Y", _copy("swapped"))
    runs, problem = fn.function_runs(bad, CELL, tag="test/swapped")
    r = fn.judge(runs, fn.SWING_FRACTION, problem)
    print("\n" + str(r))
    assert problem is None and not r.passed


def test_ports_listed_out_of_order_fail(netlist):
    text = netlist.read_text()
    head = f".subckt {SPEC.cell_name(CELL)} A VGND VNB VPB VPWR Y"
    assert head in text
    bad = write_atomic(_copy("header_swapped"), text.replace(head, f".subckt {SPEC.cell_name(CELL)} Y VGND VNB VPB VPWR A"))
    assert "expected the kit's order" in fn.port_order_problem(bad, load_cell(CELL))
    r = fn.judge([], fn.SWING_FRACTION, fn.port_order_problem(bad, load_cell(CELL)))
    assert not r.passed


@pytest.mark.parametrize("model", [d.model for d in TECH.devices.values()])
def test_output_cut_from_a_device_fails(netlist, model):
    """The drain of one device moved to a net of its own (a copy of the netlist edited)."""
    lines, n = [], 0
    for ln in netlist.read_text().splitlines():
        t = ln.split()
        if t and t[0][0].lower() == "x" and model in t:
            t[1] = "cut_drain"
            ln, n = " ".join(t), n + 1
        lines.append(ln)
    assert n == 1
    bad = write_atomic(_copy(f"cut_{model}"), "\n".join(lines) + "\n")
    runs, problem = fn.function_runs(bad, CELL, tag=f"test/cut_{model}")
    r = fn.judge(runs, fn.SWING_FRACTION, problem)
    print("\n" + str(r))
    assert not r.passed
