"""The corner list's names say what each kit section does to OUR devices (first letter nfet_01v8_lvt,
second pfet_01v8; tech/sky130A/corners.toml). Measured for every corner of the list at its own
temperature: drain current at W 0.42 L 0.15 um, |Vgs| = |Vds| = 0.3 V, against the tt section at
that same temperature (the skews sit at both temperature ends, so the naming is checked there)."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from asyield.montecarlo import workers
from asyield.paths import run_dir
from asyield.simulate import OPTIONS, model_lib, run_checked, template
from asyield.tech import load_tech

TECH = load_tech()
W, L, V = 0.42, 0.15, 0.3
# fast / slow: at least this factor from tt (the kit's sections differ by 3x to 20x at 0.3 V)
FACTOR = 1.5


def currents(job: tuple[str, float]) -> tuple[float, float]:
    section, temp = job
    deck = template("device_current.spice").substitute(
        nmodel=TECH.devices["nfet"].model, pmodel=TECH.devices["pfet"].model, w=W, l=L, v=V,
        section=section, temp=f"{temp:g}", lib=model_lib(section), options=OPTIONS)
    out = run_checked(deck, run_dir("inv_1", "mc", f"corners/{section}_{temp:g}C"), "idrain")
    vals = dict(re.findall(r"^\s*(id_[np])\s*=\s*([-+0-9.eE]+)", out, re.M))
    return float(vals["id_n"]), float(vals["id_p"])


@pytest.fixture(scope="module")
def measured() -> dict[tuple[str, float], tuple[float, float]]:
    """(section, temp) -> (nfet, pfet) current, for every corner and for tt at each corner's temperature."""
    jobs = sorted({(k.section, k.temp) for k in TECH.corners} | {("tt", k.temp) for k in TECH.corners})
    with ThreadPoolExecutor(workers(len(jobs))) as ex:
        return dict(zip(jobs, ex.map(currents, jobs)))


def speed(i: float, i_tt: float) -> str:
    if i > FACTOR * i_tt:
        return "f"
    if i < i_tt / FACTOR:
        return "s"
    return "t" if i == pytest.approx(i_tt, rel=1e-6) else "?"


def test_devices_conduct_in_every_section(measured):
    print("\nsection  temp (C)  nfet_01v8_lvt (nA)  pfet_01v8 (nA)   at |Vgs|=|Vds|=%g V" % V)
    for (s, temp), (n, p) in sorted(measured.items()):
        print(f"{s:>7}  {temp:8g}  {n * 1e9:18.4g}  {p * 1e9:14.4g}")
        assert n > 0 and p > 0


@pytest.mark.parametrize("corner", [k.name for k in TECH.corners])
def test_corner_name_matches_what_its_section_does(measured, corner):
    k = TECH.corner(corner)
    n_tt, p_tt = measured[("tt", k.temp)]
    n, p = measured[(k.section, k.temp)]
    letters = speed(n, n_tt) + speed(p, p_tt)
    assert k.name[:2] == letters, (f"{k.name} uses section {k.section}: nfet {n / n_tt:.3g}x tt, "
                                   f"pfet {p / p_tt:.3g}x tt at {k.temp:g} C, i.e. '{letters}'")


@pytest.mark.parametrize("corner", [k.name for k in TECH.corners])
def test_corner_name_carries_its_temperature(corner):
    k = TECH.corner(corner)
    m = re.fullmatch(r"[tsf]{2}_(n?)(\d+)C", k.name)
    assert m, k.name
    assert (-1 if m.group(1) else 1) * int(m.group(2)) == k.temp
