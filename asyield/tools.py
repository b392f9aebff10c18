"""Running the field's tools (Magic, netgen, KLayout, ngspice, Yosys, OpenROAD): one way, in a
run folder, output kept in a log there. No time limit: runs are bounded by what they are given."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from .errors import ToolError
from .paths import write_atomic


def run_tool(cmd: list[str], cwd: Path, log: Path | str, env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    """Run `cmd` in `cwd` with no standard input and one thread (OMP_NUM_THREADS=1); write
    `$ cmd`, stdout and stderr to `cwd/log`. ToolError when the tool is not on PATH."""
    e = dict(os.environ, OMP_NUM_THREADS="1")
    e.update(env or {})
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, env=e, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ToolError(f"{cmd[0]} is not on PATH") from None
    write_atomic(Path(cwd) / log, f"$ {' '.join(map(str, cmd))}\n{p.stdout}\n--- stderr ---\n{p.stderr}")
    return p
