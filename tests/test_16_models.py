"""The FET-only model library (asyield.simulate.fet_library) against the kit's own sky130.lib.spice:
every section the flow loads (the corner list's and their *_mm twins) gives every 1.8 V core FET the
same drain currents, to ngspice's 12 printed digits, at two sizes and two bias points (sub-threshold
and the supply); and a comparison of two different sections differs (the check can fail)."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from asyield.paths import run_dir, workers
from asyield.simulate import CORE_FETS, OPTIONS, fet_library, kit_model_lib, model_lib, run_checked
from asyield.tech import load_tech

TECH = load_tech()
SIZES = ((0.42, 0.15), (1.0, 0.15))
BIASES = (0.3, 0.5)
SECTIONS = sorted({k.section for k in TECH.corners} | {f"{k.section}_mm" for k in TECH.corners})


def _deck(lib: str, temp: float) -> str:
    """Every core FET at every size and bias, its drain at |Vds| = |Vgs| = bias, source and bulk at
    their rail; the *_mm sections draw their mismatch from a fixed seed."""
    lines = [f"* asyield model check: core FETs at {temp:g} C", lib, OPTIONS, ".options seed=7", f".temp {temp:g}"]
    prints = []
    for d, dev in enumerate(CORE_FETS):
        p = "pfet" in dev
        for s, (w, l) in enumerate(SIZES):
            for b, v in enumerate(BIASES):
                n = f"{d}_{s}_{b}"
                if p:       # source and bulk at v, gate and drain at 0
                    lines += [f"VS{n} s{n} 0 {v}", f"VD{n} d{n} 0 0", f"X{n} d{n} 0 s{n} s{n} {dev} w={w} l={l}"]
                else:
                    lines += [f"VD{n} d{n} 0 {v}", f"VG{n} g{n} 0 {v}", f"X{n} d{n} g{n} 0 0 {dev} w={w} l={l}"]
                prints.append(f"let id{n} = abs(i(VD{n}))")
                prints.append(f"print id{n}")
    return "\n".join(lines + [".control", "set numdgt=12", "op", *prints, ".endc", ".end"]) + "\n"


def _currents(job: tuple[str, str, float]) -> dict[str, float]:
    which, section, temp = job
    lib = (kit_model_lib if which == "kit" else model_lib)(section)
    out = run_checked(_deck(lib, temp), run_dir("_models", "check", f"{which}_{section}_{temp:g}"), "fets")
    vals = {k: float(v) for k, v in re.findall(r"^\s*(id\d+_\d+_\d+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    assert len(vals) == len(CORE_FETS) * len(SIZES) * len(BIASES), out[-2000:]
    return vals


@pytest.fixture(scope="module")
def currents() -> dict[tuple[str, str, float], dict[str, float]]:
    jobs = [(w, s, t) for s in SECTIONS for t in sorted({k.temp for k in TECH.corners if s.startswith(k.section)})
            for w in ("kit", "fets")]
    with ThreadPoolExecutor(workers(len(jobs))) as ex:
        return dict(zip(jobs, ex.map(_currents, jobs)))


def test_the_library_holds_only_the_core_fets():
    text = fet_library().read_text()
    assert "models_fet.spice\"" not in text and "models_bjt" not in re.sub(r"(?m)^\*.*$", "", text)
    fets = (fet_library().parent / "models_fet_core.spice").read_text()
    assert sorted(set(re.findall(r"(?m)^\.subckt\s+(\S+)", fets))) == sorted(CORE_FETS)


@pytest.mark.parametrize("section", SECTIONS)
def test_every_section_gives_the_kits_currents(currents, section):
    for (w, s, t), vals in currents.items():
        if s == section and w == "kit":
            assert currents[("fets", s, t)] == vals, (s, t)


def test_two_sections_differ():
    """The comparison can fail: tt against ss differs for every device."""
    a, b = _currents(("kit", "tt", 25.0)), _currents(("fets", "ss", 25.0))
    assert all(a[k] != b[k] for k in a)
