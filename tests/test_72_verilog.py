"""Verilog view: function parsing, the module text, Icarus compile and simulation, and the gate
that its specify delays equal the Liberty's (j)."""
from __future__ import annotations

import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from asyield import liberty as L
from asyield.characterise import liberty_corners
from asyield.errors import InputError
from asyield.paths import REPO
from asyield.size import sized_cell
from asyield.topology import cell_names
from asyield.spec import load_spec
from asyield.topology import load_cell
from asyield.verilog import (parse_function, read_specify, specify_step, timing_sense, to_verilog,
                             truth_table, verilog_module, write_library_verilog)

VIEW = REPO / "views" / f"{load_spec().library}.v"


def _cell(function: str, inputs=("A",), outputs=("Y",)):
    return replace(load_cell("inv_1"), function=function, inputs=tuple(inputs), outputs=tuple(outputs))


def _typical_liberty() -> Path:
    conds = liberty_corners()
    return L.view_path(next(c for c in conds if c.corner.section == "tt").name)


# --------------------------------------------------------------------------- functions

def test_function_grammar_and_sense():
    inv = load_cell("inv_1")
    assert [out for _, out in truth_table(inv)] == [True, False]
    assert timing_sense(inv, "A") == "negative_unate"
    nand = _cell("Y = !(A & B)", ("A", "B"))
    assert [o for _, o in truth_table(nand)] == [True, True, True, False]
    assert timing_sense(nand, "B") == "negative_unate"
    assert timing_sense(_cell("Y = A B + C", ("A", "B", "C")), "C") == "positive_unate"  # juxtaposition is AND
    assert [o for _, o in truth_table(_cell("Y = A B + C", ("A", "B", "C")))] == \
        [False, True, False, True, False, True, True, True]
    assert timing_sense(_cell("Y = A ^ B", ("A", "B")), "A") == "non_unate"
    assert timing_sense(_cell("Y = A' * B", ("A", "B")), "A") == "negative_unate"
    assert to_verilog(parse_function(nand).expr) == "~((A & B))"


@pytest.mark.parametrize("function, msg", [
    ("Y = !B", "not inputs"), ("Z = !A", "not one of the cell's outputs"), ("Y = !(A", "missing ')'"),
    ("Y = A $ A", "cannot read"), ("Y !A", "expected '<output> = <expression>'")])
def test_bad_function_names_file_and_entry(function, msg):
    with pytest.raises(InputError) as e:
        parse_function(_cell(function))
    assert "topology.toml: function:" in str(e.value) and msg in str(e.value)


# --------------------------------------------------------------------------- module text in Icarus

def _iverilog(tmp: Path, *srcs: str, defines=()) -> str:
    files = []
    for i, s in enumerate(srcs):
        f = tmp / f"s{i}.v"
        f.write_text(s)
        files.append(str(f))
    subprocess.run(["iverilog", "-gspecify", *[f"-D{d}" for d in defines], "-o", str(tmp / "sim"), *files],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(tmp / "sim")], check=True, capture_output=True, text=True).stdout


TB = """`timescale 1ns/1ps
module tb; reg a; wire y; %s
sky130_asy_sc_ulv__inv_1 u(.A(a), %s .Y(y));
initial begin a = 0; #10000 a = 1; #10000 a = 0; #10000 $display("END %%b", y); $finish; end
always @(y) $display("T %%0.3f %%b", $realtime, y);
endmodule
"""


def test_library_verilog_compiles_and_follows_the_specify_block(tmp_path):
    text = VIEW.read_text()
    spec = read_specify(text, "sky130_asy_sc_ulv__inv_1")
    rise, fall = spec[("A", "Y")]
    out = _iverilog(tmp_path, TB % ("", ""), text)
    ev = [(float(t), v) for t, v in re.findall(r"T ([0-9.]+) (\S)", out)]
    # a rises at 10000 ns -> y falls after the fall delay; a falls at 20000 ns -> y rises
    t_fall = [t for t, v in ev if v == "0"][0]
    t_rise = [t for t, v in ev if v == "1" and t > 20000][0]
    assert abs(t_fall - (10000 + fall)) < 0.0005 and abs(t_rise - (20000 + rise)) < 0.0005, ev
    # with power pins: good supplies give the function, a missing VPWR gives x
    pp = TB % ("reg vp;", ".VPWR(vp), .VGND(1'b0), .VPB(vp), .VNB(1'b0),")
    good = _iverilog(tmp_path, pp.replace("a = 0;", "vp = 1; a = 0;"), text, defines=("USE_POWER_PINS",))
    assert "END 1" in good and " x" not in good
    bad = _iverilog(tmp_path, pp.replace("a = 0;", "vp = 0; a = 0;"), text, defines=("USE_POWER_PINS",))
    assert "END x" in bad


def test_verilog_reads_in_yosys(tmp_path):
    f = tmp_path / "lib.v"
    f.write_text(VIEW.read_text())
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {f}; hierarchy -top sky130_asy_sc_ulv__inv_1; proc; stat"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_module_without_liberty_has_no_specify():
    t = verilog_module(load_cell("inv_1"))
    assert "specify" not in t and "assign Y = ~A;" in t


# --------------------------------------------------------------------------- j: specify equals Liberty

def _independent_delays(lib_path: Path) -> tuple[float, float]:
    """cell_rise/cell_fall of the Liberty at the spec's SDC point by scipy's linear grid
    interpolation (not asyield's)."""
    lib = L.read(lib_path)
    t = lib.one("cell", "sky130_asy_sc_ulv__inv_1").one("pin", "Y").one("timing")
    sdc = load_spec().sdc
    out = []
    for k in ("cell_rise", "cell_fall"):
        g = t.one(k)
        i1 = [float(x) for x in g.get("index_1")[0].split(",")]
        i2 = [float(x) for x in g.get("index_2")[0].split(",")]
        v = np.array([[float(x) for x in r.split(",")] for r in g.get("values")])
        out.append(float(RegularGridInterpolator((i1, i2), v)((sdc["input_transition_ns"], sdc["output_load_pf"]))))
    return out[0], out[1]


def test_specify_equals_liberty():
    assert VIEW.exists(), f"{VIEW} missing: run asyield.characterise.build_views"
    assert _typical_liberty().name in VIEW.read_text().splitlines()[1]
    rise, fall = _independent_delays(_typical_liberty())
    got = read_specify(VIEW.read_text(), "sky130_asy_sc_ulv__inv_1")[("A", "Y")]
    assert abs(got[0] - rise) <= 0.0005 and abs(got[1] - fall) <= 0.0005
    r = specify_step()
    assert r.passed, r.why
    # the view is what the writer makes of the committed Liberty, exactly
    assert VIEW.read_text() == write_library_verilog([sized_cell(n) for n in cell_names()], _typical_liberty())


def _damage(tmp_path: Path, which: int, delta_ns: float) -> Path:
    text = VIEW.read_text()
    m = re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\)", text)
    vals = [float(m.group(1)), float(m.group(2))]
    vals[which] += delta_ns
    bad = text[:m.start()] + f"(A => Y) = ({vals[0]:.3f}, {vals[1]:.3f})" + text[m.end():]
    p = tmp_path / "damaged.v"
    p.write_text(bad)
    return p


@pytest.mark.parametrize("which", [0, 1])
def test_damaged_specify_fails(tmp_path, which):
    rise, fall = _independent_delays(_typical_liberty())
    want = (rise, fall)[which]
    got = read_specify(VIEW.read_text(), "sky130_asy_sc_ulv__inv_1")[("A", "Y")][which]
    for d in (+0.001, -0.001):          # one step of the 1 ps resolution either way
        off = abs(got + d - want)
        r = specify_step(_damage(tmp_path, which, d))
        assert r.passed == (off <= 0.0005), (d, off, r.why)
    assert not specify_step(_damage(tmp_path, which, 0.002)).passed
    assert not specify_step(_damage(tmp_path, which, -0.002)).passed
    assert specify_step(_damage(tmp_path, which, 0.0)).passed        # inside: the value itself


def test_swapped_specify_fails(tmp_path):
    text = VIEW.read_text()
    swapped = re.sub(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\)", r"(A => Y) = (\2, \1)", text)
    p = tmp_path / "swapped.v"
    p.write_text(swapped)
    r = specify_step(p)
    assert not r.passed and "rise" in r.why and "fall" in r.why
