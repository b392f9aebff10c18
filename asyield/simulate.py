"""ngspice runs: the kit's models, the options sub-threshold levels need, one thread per run.

Also the shared netlist reading the simulation steps need: the device instances inside a cell's
subcircuit (found at run time from the netlist, never hard-coded) and their ngspice paths.
"""
from __future__ import annotations

import os
import re
import string
import threading
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import InputError, ToolError
from .paths import kit, write_atomic
from .tools import run_process

# gmin 1e-15: the default 1e-12 corrupts sub-threshold levels (tool-facts: 0.405 V for a 0.5 V high).
OPTIONS = ".options gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-7 noinit"

TEMPLATES = Path(__file__).resolve().parent / "templates" / "ngspice"


# The kit's combined library loads every device family in every deck: 5.5 s before a one-point
# operating point of nand2_1 that then takes 0.1 s (measured). Our decks use the 1.8 V core FETs
# only, so model_lib points them at fet_library(): each section of the kit's sky130.lib.spice with
# its parameters and models_global as the kit has them, models_fet.spice cut to the subcircuits of
# CORE_FETS (verbatim), and the bjt, diode, resistor, capacitor and legacy model files left out
# (0.7 s the same deck). CORE_FETS: ours (nfet_01v8_lvt, pfet_01v8) and those of the kit's
# sky130_fd_sc_hd cells shown beside them (nfet_01v8, pfet_01v8_hvt); a deck with any other device
# fails in ngspice ("unknown subckt"). tests/test_16_models.py checks every section against the
# kit's own file; the independent bench (tests/bench) loads the kit's file itself.
CORE_FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
             "sky130_fd_pr__pfet_01v8_hvt")
FET_LIB_KEEP = ("continuous/parameters_", "parameters/", "continuous/models_global.spice")


def kit_model_lib(section: str) -> str:
    """The kit's own combined model library at one section."""
    return f'.lib "{kit() / "libs.tech/combined/sky130.lib.spice"}" {section}'


def model_lib(section: str) -> str:
    """The model library at one section (tt, ss, ff, sf, fs, or *_mm): fet_library()."""
    return f'.lib "{fet_library()}" {section}'


def _core_fets(models_fet: str) -> str:
    """The .subckt ... .ends blocks of CORE_FETS, verbatim; ToolError if one is missing."""
    out, keep, found = [], False, set()
    for line in models_fet.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            keep = name in CORE_FETS
            found |= {name} if keep else set()
        if keep:
            out.append(line)
        if line.startswith(".ends"):
            keep = False
    if set(CORE_FETS) - found:
        raise ToolError(f"the kit's models_fet.spice has no subcircuit {sorted(set(CORE_FETS) - found)[0]}")
    return "\n".join(out) + "\n"


_FET_LIB_LOCK = threading.Lock()


@lru_cache(maxsize=None)
def fet_library() -> Path:
    with _FET_LIB_LOCK:               # (threads asking at once: one makes it, the others wait)
        return _fet_library()


def _fet_library() -> Path:
    """The FET-only copy of the kit's sky130.lib.spice (see CORE_FETS), made once per kit in a cache
    folder outside the repository (ASYIELD_CACHE, else ~/.cache/asyield); written atomically."""
    import hashlib
    comb = kit() / "libs.tech/combined"
    lib, fet = comb / "sky130.lib.spice", comb / "continuous/models_fet.spice"
    key = hashlib.sha256(repr([(str(p), p.stat().st_mtime_ns, p.stat().st_size) for p in (lib, fet)]
                              + [CORE_FETS, FET_LIB_KEEP]).encode()).hexdigest()[:16]
    d = Path(os.environ.get("ASYIELD_CACHE") or Path.home() / ".cache" / "asyield") / "models" / key
    out = d / "sky130_core_fets.lib.spice"
    if out.exists():
        return out
    fets = write_atomic(d / "models_fet_core.spice", "* the kit's models_fet.spice, only "
                        + ", ".join(CORE_FETS) + f" (from {fet})\n" + _core_fets(fet.read_text()))
    lines = [f"* {lib}, FET models only (asyield.simulate.fet_library)"]
    for line in lib.read_text().splitlines():
        m = re.match(r"\.include\s+(\S+)", line)
        if not m:
            lines.append(line)
        elif m.group(1) == "continuous/models_fet.spice":
            lines.append(f'.include "{fets}"')
        elif m.group(1).startswith(FET_LIB_KEEP):
            lines.append(f'.include "{comb / m.group(1)}"')
        else:
            lines.append(f"* (left out) {line}")
    return write_atomic(out, "\n".join(lines) + "\n")


def env_one_thread() -> dict[str, str]:
    """One thread per ngspice run: the worker pool, not ngspice, uses the cores."""
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_ngspice(deck: str, run_dir: Path, name: str = "deck") -> str:
    """Run one deck in batch mode in its own folder; return stdout. Raise on a failed run."""
    run_dir.mkdir(parents=True, exist_ok=True)
    path = write_atomic(run_dir / f"{name}.spice", deck)
    # .spiceinit in the run folder keeps any user's ~/.spiceinit out and pins one thread.
    write_atomic(run_dir / ".spiceinit", "set num_threads=1\n")
    p = run_process(["ngspice", "-b", path.name], run_dir, env_one_thread())
    (run_dir / f"{name}.out").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or "Error" in p.stdout and "fatal" in p.stdout.lower():
        raise ToolError(f"ngspice failed on {path} (exit {p.returncode}); see {run_dir / (name + '.out')}")
    return p.stdout


def ngspice_errors(run_dir: Path, name: str = "deck") -> list[str]:
    """The 'Error' lines of a run's log (stdout and stderr)."""
    log = (run_dir / f"{name}.out").read_text()
    return [ln.strip() for ln in log.splitlines() if re.match(r"\s*(Error|error)\b", ln)]


def run_checked(deck: str, run_dir: Path, name: str = "deck") -> str:
    """run_ngspice, and also refuse any 'Error' line ngspice printed (a bad vector or device path in
    a .control block does not change ngspice's exit code)."""
    out = run_ngspice(deck, run_dir, name)
    bad = ngspice_errors(run_dir, name)
    if bad:
        raise ToolError(f"ngspice reported {bad[0]!r} on {run_dir / (name + '.spice')}; "
                        f"see {run_dir / (name + '.out')}")
    return out


def template(name: str) -> string.Template:
    """A deck template under asyield/templates/ngspice/ ($names are filled by the caller)."""
    p = TEMPLATES / name
    if not p.exists():
        raise InputError(p, name, "no such ngspice template")
    return string.Template(p.read_text())


# ---------------------------------------------------------------------------------------------
# Netlists: SPICE numbers, logical lines, subcircuits, device instances.

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text: str) -> float:
    """'0.42' -> 0.42, '420n' -> 4.2e-7, '1meg' -> 1e6 (SPICE suffixes, case-insensitive)."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def logical_lines(text: str) -> list[str]:
    """Join '+' continuations (across comment lines, as SPICE does); drop comments and blanks."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = re.sub(r"\s[;$].*$", "", s)          # trailing comments
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    body: tuple[str, ...]        # logical lines between .subckt and .ends


def subckts(path: Path) -> dict[str, Subckt]:
    """Every .subckt of a netlist file, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise InputError(path, "netlist", "does not exist")
    found: dict[str, Subckt] = {}
    cur: list | None = None
    for ln in logical_lines(path.read_text(errors="replace")):
        tok = ln.split()
        key = tok[0].lower()
        if key == ".subckt":
            if len(tok) < 2:
                raise InputError(path, ln, ".subckt without a name")
            ports = tuple(t for t in tok[2:] if "=" not in t)
            cur = [tok[1], ports, []]
        elif key == ".ends" and cur is not None:
            found[cur[0].lower()] = Subckt(cur[0], cur[1], tuple(cur[2]))
            cur = None
        elif cur is not None:
            cur[2].append(ln)
    return found


def _params(tokens: list[str]) -> dict[str, str]:
    """key=value pairs of an instance card (also 'key = value' with spaces)."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(tokens))
    return {k.lower(): v for k, v in (t.split("=", 1) for t in joined.split() if "=" in t)}


@dataclass(frozen=True)
class DeviceInstance:
    """A kit transistor inside a cell: the X-instance path from the cell down to it, and its size
    as written on the card (um, as the kit's subcircuits read w and l)."""
    path: tuple[str, ...]        # lower-case X-instance names, e.g. ("x0",) or ("xmn",)
    model: str                   # e.g. sky130_fd_pr__nfet_01v8_lvt
    w: float
    l: float
    mult: float                  # the kit subcircuit's 'mult' parameter (default 1)
    nodes: tuple[str, ...]       # d g s b as written

    def ngspice_path(self, top: str) -> str:
        """The BSIM instance ngspice makes of it under top-level instance `top`, for @...[param]:
        m.<top>.<path...>.<the M element inside the kit's subcircuit>."""
        return "m." + ".".join((top.lower(),) + self.path + (kit_inner_device(self.model),))


def device_instances(netlist: Path, cell: str, models: set[str] | frozenset[str]) -> tuple[DeviceInstance, ...]:
    """The kit devices (X calls to one of `models`) inside subcircuit `cell` of `netlist`,
    through any nested subcircuits the file defines. Raises InputError naming the file and card
    for a call to an unknown subcircuit, a raw M card, or a device without w or l."""
    netlist = Path(netlist)
    subs = subckts(netlist)
    if cell.lower() not in subs:
        raise InputError(netlist, cell, f"no .subckt {cell} in the netlist (found: {', '.join(sorted(subs)) or 'none'})")
    lmodels = {m.lower() for m in models}
    out: list[DeviceInstance] = []

    def walk(sub: Subckt, prefix: tuple[str, ...], depth: int) -> None:
        if depth > 20:
            raise InputError(netlist, sub.name, "subcircuit nesting deeper than 20 (recursive?)")
        for ln in sub.body:
            tok = ln.split()
            letter = tok[0][0].lower()
            if letter == "m":
                raise InputError(netlist, tok[0], "raw MOS card; expected X calls to the kit's device subcircuits")
            if letter != "x":
                continue
            pos = [t for t in re.sub(r"\s*=\s*", "=", ln).split()[1:] if "=" not in t]
            model = pos[-1]
            prm = _params(tok[1:])
            if model.lower() in lmodels:
                try:
                    w, l = spice_number(prm["w"]), spice_number(prm["l"])
                    mult = spice_number(prm.get("mult", "1"))
                except (KeyError, ValueError) as e:
                    raise InputError(netlist, tok[0], f"device card without a usable w/l/mult ({e})") from None
                out.append(DeviceInstance(prefix + (tok[0].lower(),), model, w, l, mult, tuple(pos[:-1])))
            elif model.lower() in subs:
                walk(subs[model.lower()], prefix + (tok[0].lower(),), depth + 1)
            else:
                raise InputError(netlist, tok[0], f"calls {model!r}, neither a device of ours "
                                 f"({', '.join(sorted(models))}) nor a subcircuit in the file")

    walk(subs[cell.lower()], (), 0)
    if not out:
        raise InputError(netlist, cell, "no device instances found")
    return tuple(out)


def kit_models_file() -> Path:
    return kit() / "libs.tech/combined/continuous/models_fet.spice"


@lru_cache(maxsize=4)
def _subckts_cached(path: str, mtime: float) -> dict[str, Subckt]:
    return subckts(Path(path))


def kit_device_subckt(model: str) -> Subckt:
    """The kit's subcircuit for a transistor model (continuous/models_fet.spice)."""
    p = kit_models_file()
    if not p.exists():
        raise InputError(p, model, "kit model file not found")
    subs = _subckts_cached(str(p), p.stat().st_mtime)
    if model.lower() not in subs:
        raise InputError(p, model, "no such subcircuit in the kit's model file")
    return subs[model.lower()]


def kit_inner_device(model: str) -> str:
    """The name (lower case) of the M element inside the kit's subcircuit for `model`."""
    sub = kit_device_subckt(model)
    ms = [ln.split()[0].lower() for ln in sub.body if ln[0].lower() == "m"]
    if len(ms) != 1:
        raise InputError(kit_models_file(), model, f"expected one M element in the subcircuit, found {ms}")
    return ms[0]
