"""Where things are: the repository, the kit, the build tree. Nothing is read at import time."""
from __future__ import annotations

import os
import shutil
import threading
from pathlib import Path

from .errors import NoKit

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
KIT_NAME = "sky130A"


def kit() -> Path:
    """$PDK_ROOT/sky130A, checked for the parts the flow uses; NoKit otherwise."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("PDK_ROOT is not set")
    k = Path(root) / KIT_NAME
    need = [
        k / "libs.tech/combined/sky130.lib.spice",
        k / "libs.tech/magic/sky130A.magicrc",
        k / "libs.tech/netgen/sky130A_setup.tcl",
        k / "libs.tech/klayout/drc/sky130A_mr.drc",
        k / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    ]
    missing = [str(p) for p in need if not p.exists()]
    if missing:
        raise NoKit(f"PDK_ROOT={root} has no usable {KIT_NAME} (missing {missing[0]})")
    return k


def hd(*parts: str) -> Path:
    """A file of the kit's sky130_fd_sc_hd library."""
    return kit() / "libs.ref/sky130_fd_sc_hd" / Path(*parts)


def run_dir(cell: str, step: str, worker: str | None = None, fresh: bool = True) -> Path:
    """build/<cell>/<step>[/<worker>]: one clean folder per run (Magic prefers stale files)."""
    d = BUILD / cell / step
    if worker is not None:
        d = d / worker
    if fresh and d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True, exist_ok=True)
    return d


def write_atomic(path: Path, text: str) -> Path:
    """Write via a temporary file and rename, so nothing half-written is left behind (the temporary
    file's name is the process's and the thread's: threads of one process may write one path)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}_{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def workers(jobs: int | None = None) -> int:
    """Worker-pool size: the CPUs this process may use (as `nproc` counts them), capped by
    $ASYIELD_JOBS if set, never more than `jobs`. One tool run (one thread) per worker."""
    try:
        cpus = len(os.sched_getaffinity(0))
    except AttributeError:
        cpus = os.cpu_count() or 1
    cap = os.environ.get("ASYIELD_JOBS")
    if cap:
        if not cap.isdigit() or int(cap) < 1:
            from .errors import InputError
            raise InputError("$ASYIELD_JOBS", cap, "must be a positive whole number")
        cpus = min(cpus, int(cap))
    return max(1, cpus if jobs is None else min(jobs, cpus))
