"""Committed inputs: the rule table, layer map, corners, spec and topology load with their schema,
and bad input gets a clear error naming the file and the entry."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from asyield.errors import InputError, NoKit
from asyield.paths import REPO, kit
from asyield.spec import load_spec
from asyield.tech import TECH_DIR, load_tech
from asyield import supply, topology
from asyield.topology import load_cell
from asyield.verilog import truth_table

CASES = REPO / "tests" / "cases" / "inputs"


def test_tech_loads_with_kit_rule_ids():
    t = load_tech()
    assert t.grid == 0.005
    for rid in ("poly.2", "licon.11", "li.3", "difftap.8", "lvtn.4b", "lvtn.9", "licon.15", "hvtp.1", "hvtp.4"):
        assert rid in t.rules
    assert t.layer("li1.drawing") == (67, 20) and t.layer("lvtn.drawing") == (125, 44)
    assert t.devices["nfet"].model == "sky130_fd_pr__nfet_01v8_lvt"
    assert t.devices["pfet"].model == "sky130_fd_pr__pfet_01v8"


MAGIC_ID = {"difftap": "diff/tap", "ct": "mcon", "m1": "met1"}


def _magic_statements() -> list[str]:
    """The DRC statements of the kit's Magic tech file, continuation lines joined."""
    text = (kit() / "libs.tech/magic/sky130A.tech").read_text().replace("\\\n", " ")
    return [" ".join(line.split()) for line in text.splitlines()]


@pytest.mark.parametrize("rid", ["poly.2", "poly.4", "poly.7", "poly.8", "difftap.1", "difftap.3", "difftap.8",
                                 "difftap.9", "licon.1", "licon.5a", "licon.5c", "licon.8", "licon.8a",
                                 "licon.11", "licon.14", "li.1", "li.3", "li.5", "ct.1", "ct.2", "m1.4", "m1.5"])
def test_rule_value_matches_the_kit_magic_deck(rid):
    """Each rule the table shares with Magic's tech file has one of the values Magic checks it at."""
    prefix, num = rid.split(".", 1)
    mid = f"({MAGIC_ID.get(prefix, prefix)}.{num}"
    values = set()
    for st in _magic_statements():
        if mid + ")" in st or mid + " " in st:
            head = st.split('"')[0].split()
            values |= {int(w) for w in head if w.isdigit()}
    assert values, f"{rid}: no Magic statement names {mid})"
    assert round(load_tech().rule(rid) * 1000) in values, f"{rid}: table {load_tech().rule(rid)} not in Magic's {values}"


def test_corner_list_pairs_rc_as_spec():
    t = load_tech()
    rc = {c.name: c.rc for c in t.corners}
    assert rc["tt_025C"] == "nom" and rc["ss_n40C"] == "max" and rc["ff_125C"] == "min"
    assert [c.name for c in t.corners if c.liberty] == ["tt_025C", "ss_n40C"]
    assert t.corner("tt_025C_0v50").section == "tt"


def test_spec_values():
    s = load_spec()
    assert s.library == "sky130_asy_sc_ulv"
    # the supply the sweep chose (reports/supply/sweep.toml; tests/test_91_supply.py checks the choice)
    assert s.vdd == supply.load_table()[0]["chosen"] and s.yield_target == 0.0013
    assert s.cell_name("inv_1") == "sky130_asy_sc_ulv__inv_1"


def test_topology_inv_1():
    c = load_cell("inv_1")
    assert c.pins == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert {g.name: g.floor_steps for g in c.groups} == {"n": 42, "p": 42}


def _copy_tech(tmp: Path) -> Path:
    d = tmp / "tech"
    shutil.copytree(TECH_DIR, d)
    return d


@pytest.mark.parametrize("edit,entry", [
    (lambda s: s.replace('id = "poly.4"', 'id = "poly.2"'), "poly.2"),           # duplicate id
    (lambda s: s.replace('kind = "spacing"', 'kind = "spaceing"', 1), "poly.2"),  # unknown kind
    (lambda s: s.replace("value = 0.210", "value = 0.2105"), "poly.2"),          # off the grid
    (lambda s: s.replace('what = "poly to poly', 'wat = "poly to poly'), "poly.2"),  # unknown key
    (lambda s: s.replace("value = 0.210", "value = -0.21"), "poly.2"),           # negative
    (lambda s: s.replace("[[rule]]", "[[rule]\n", 1), "syntax"),                 # broken TOML
])
def test_bad_rule_table_names_file_and_entry(tmp_path, edit, entry):
    d = _copy_tech(tmp_path)
    p = d / "rules.toml"
    p.write_text(edit(p.read_text()))
    with pytest.raises(InputError) as e:
        load_tech.__wrapped__(d)
    assert str(p) in str(e.value) and entry in str(e.value)


def test_bad_corner_list(tmp_path):
    d = _copy_tech(tmp_path)
    p = d / "corners.toml"
    p.write_text(p.read_text().replace('section = "ss"', 'section = "xx"'))
    with pytest.raises(InputError, match=r"corners.toml: corner\[1\] ss_n40C"):
        load_tech.__wrapped__(d)


def test_unknown_corner_and_cell():
    with pytest.raises(InputError, match="zz_025C.*unknown corner"):
        load_tech().corner("zz_025C")
    with pytest.raises(InputError, match="nand9_1.*unknown cell"):
        load_cell("nand9_1")


@pytest.mark.parametrize("case,entry", [
    ("inv_1_floor_below_bin.toml", "floor_steps"),
    ("inv_1_unknown_network.toml", "network"),
    ("inv_1_unknown_key.toml", "top"),
    ("inv_1_bad_expression.toml", "pulldown"),
    ("inv_1_expression_unknown_input.toml", "pulldown"),
    ("inv_1_device_in_no_group.toml", "group"),
    ("aoi21_1_device_in_two_groups.toml", "inputs"),
    # the damage: A1 and B1 swapped in the network, the function line unchanged
    ("aoi21_1_network_swapped.toml", "pulldown"),
])
def test_bad_topology_names_file_and_entry(case, entry):
    p = CASES / case
    with pytest.raises(InputError) as e:
        load_cell(case.split("_", 2)[0] + "_" + case.split("_", 2)[1], path=p)
    assert str(p) in str(e.value) and entry in str(e.value)


def test_swapped_network_names_the_vector_that_disagrees():
    with pytest.raises(InputError, match=r"disagrees with function .*A1=\d A2=\d B1=\d"):
        load_cell("aoi21_1", path=CASES / "aoi21_1_network_swapped.toml")


@pytest.mark.parametrize("cell,pulldown,pullup,depth", [
    ("inv_1", "A", "A", 1), ("nand2_1", "A & B", "A | B", 2), ("nor3_1", "A | B | C", "A & B & C", 1),
    ("aoi21_1", "(A1 & A2) | B1", "(A1 | A2) & B1", 2),
])
def test_pullup_is_the_dual_and_matches_the_function(cell, pulldown, pullup, depth):
    c = load_cell(cell)
    assert topology.text(c.pulldown) == pulldown and topology.text(c.pullup) == pullup
    assert topology.depth(c.pulldown) == depth
    for v, y in truth_table(c):
        assert topology.conducts(c.pulldown, v, True) == (not y)
        assert topology.conducts(c.pullup, v, False) == y


def test_groups_share_sizes_and_chains_run_from_the_output():
    c = load_cell("aoi21_1")
    assert {g.name: (g.network, g.inputs) for g in c.groups} == {
        "n_a": ("pulldown", ("A1", "A2")), "n_b": ("pulldown", ("B1",)),
        "p_a": ("pullup", ("A1", "A2")), "p_b": ("pullup", ("B1",))}
    nets = {t.g: (t.d, t.s) for g in c.groups if g.network == "pulldown" for t in g.transistors}
    assert nets == {"A1": ("Y", "sn1"), "A2": ("sn1", "VGND"), "B1": ("Y", "VGND")}
    pnets = {t.g: (t.d, t.s) for g in c.groups if g.network == "pullup" for t in g.transistors}
    assert pnets == {"A1": ("Y", "sp1"), "A2": ("Y", "sp1"), "B1": ("sp1", "VPWR")}


def _run_cli(args: list[str], env: dict[str, str]) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "asyield", *args], cwd=REPO, env=env,
                          capture_output=True, text=True)


def test_nokit(tmp_path, monkeypatch):
    """A PDK_ROOT without sky130A exits non-zero with a message that starts 'nokit:'."""
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "PDK_ROOT": str(tmp_path)}
    p = _run_cli(["layout", "inv_1"], env)
    assert p.returncode == 3 and p.stderr.startswith("nokit:"), p.stderr
    env.pop("PDK_ROOT")
    p = _run_cli(["layout", "inv_1"], env)
    assert p.returncode == 3 and p.stderr.startswith("nokit:"), p.stderr
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit, match="^nokit: "):
        kit()


def test_cli_unknown_cell_names_it(tmp_path):
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "PDK_ROOT": os.environ["PDK_ROOT"]}
    p = _run_cli(["layout", "nand9_1"], env)
    assert p.returncode == 2 and "nand9_1" in p.stderr and "unknown cell" in p.stderr
