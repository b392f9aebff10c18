"""Running the field's tools (Magic, netgen, KLayout, ngspice, Yosys, OpenROAD): one way, in a
run folder, output kept in a log there. No time limit: runs are bounded by what they are given.

Every tool run takes one slot of a process-wide pool of `paths.workers()` slots, so steps that run
cells, corners and arcs in nested thread pools never start more tool processes than there are
cores. Only the subprocess itself holds a slot (never a thread that waits on other jobs), so the
nesting cannot deadlock."""
from __future__ import annotations

import os
import subprocess
import threading
from contextlib import contextmanager
from functools import lru_cache
from pathlib import Path

from .errors import ToolError
from .paths import workers, write_atomic


@lru_cache(maxsize=None)
def _slots() -> threading.BoundedSemaphore:
    return threading.BoundedSemaphore(workers())


@contextmanager
def tool_slot():
    """Hold one of the process's tool slots while a tool process runs."""
    s = _slots()
    s.acquire()
    try:
        yield
    finally:
        s.release()


def run_process(cmd: list[str], cwd: Path, env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    """subprocess.run in a tool slot, no standard input, output captured as text."""
    with tool_slot():
        return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)


def run_tool(cmd: list[str], cwd: Path, log: Path | str, env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    """Run `cmd` in `cwd` with no standard input and one thread (OMP_NUM_THREADS=1); write
    `$ cmd`, stdout and stderr to `cwd/log`. ToolError when the tool is not on PATH."""
    e = dict(os.environ, OMP_NUM_THREADS="1")
    e.update(env or {})
    try:
        p = run_process(cmd, cwd, e)
    except FileNotFoundError:
        raise ToolError(f"{cmd[0]} is not on PATH") from None
    write_atomic(Path(cwd) / log, f"$ {' '.join(map(str, cmd))}\n{p.stdout}\n--- stderr ---\n{p.stderr}")
    return p
