"""ngspice runs: the kit's models, the options sub-threshold levels need, one thread per run."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from .errors import ToolError
from .paths import kit, write_atomic

# gmin 1e-15: the default 1e-12 corrupts sub-threshold levels (tool-facts: 0.405 V for a 0.5 V high).
OPTIONS = ".options gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-7 noinit"


def model_lib(section: str) -> str:
    """The kit's combined model library at one section (tt, ss, ff, sf, fs, or *_mm)."""
    return f'.lib "{kit() / "libs.tech/combined/sky130.lib.spice"}" {section}'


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
    p = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True, text=True,
                       env=env_one_thread())
    (run_dir / f"{name}.out").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or "Error" in p.stdout and "fatal" in p.stdout.lower():
        raise ToolError(f"ngspice failed on {path} (exit {p.returncode}); see {run_dir / (name + '.out')}")
    return p.stdout
