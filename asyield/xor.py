"""Originality check (issue #2 k): a KLayout XOR of diff, poly, li1 and met1 between our cell and
every cell of sky130_fd_sc_hd, at the same origin and moved to the bounding box origin in each
orientation (R0, MX, MY, R180). A kit cell counts as equal when all four layers XOR to empty; the
check passes when no kit cell is equal. One KLayout process does every comparison."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

from .errors import ToolError
from .paths import hd, run_dir, write_atomic
from .tools import run_tool
from .result import StepResult
from .tech import load_tech

SCRIPT = Path(__file__).resolve().parent / "templates" / "klayout" / "xor.py"
LAYERS = ("diff", "poly", "li1", "met1")      # the drawing layers compared (tech layer names + .drawing)


def compare(gds: Path, top: str, out_dir: Path, library: Path | None = None) -> dict:
    """XOR `top` in `gds` against every cell of `library` (default: the kit's sky130_fd_sc_hd GDS).

    Returns the script's report: cells compared, the equal ones as [cell, variant], the cells whose
    bounding box agreed with their XOR area per layer, and the seconds taken."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    t = load_tech()
    lib = Path(library) if library else hd("gds", "sky130_fd_sc_hd.gds")
    report = out_dir / "xor.json"
    if report.exists():
        report.unlink()
    cfg = {"ours": str(Path(gds).resolve()), "top": top, "library": str(lib), "report": str(report),
           "layers": {name: list(t.layer(f"{name}.drawing")) for name in LAYERS}}
    config = write_atomic(out_dir / "config.json", json.dumps(cfg, indent=1))
    shutil.copy(SCRIPT, out_dir / "xor.py")
    cmd = ["klayout", "-b", "-r", "xor.py", "-rd", f"config={config.name}"]
    p = run_tool(cmd, out_dir, "xor.log")
    if p.returncode != 0 or not report.exists():
        raise ToolError(f"the KLayout XOR failed (exit {p.returncode}); see {out_dir / 'xor.log'}")
    return json.loads(report.read_text())


def result(rep: dict) -> StepResult:
    """Pass when no library cell is equal to ours on all four layers."""
    n, eq = len(rep["cells"]), rep["equal"]
    if eq:
        why = f"KLayout XOR ({', '.join(LAYERS)}): equal to {len(eq)} kit cell(s): " + \
              "; ".join(f"{c} ({v})" for c, v in eq)
    else:
        why = (f"KLayout XOR ({', '.join(LAYERS)}): equal to none of {n} kit cells "
               f"({rep['xor_runs']} XORs where the bounding box agreed")
        if rep.get("closest"):
            c, v, f = rep["closest"]
            why += f"; nearest {c} ({v}), XOR area {100 * f:.0f} % of our drawn area"
        why += ")"
    return StepResult("xor", not eq, why, rep)


def xor_step(cell_name: str) -> list[StepResult]:
    """For the command line and CI: the sized cell against every sky130_fd_sc_hd cell."""
    from .layout import build
    lay = build(cell_name)
    return [result(compare(lay.gds, lay.top, run_dir(cell_name, "xor")))]
