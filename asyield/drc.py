"""DRC sign-off: Magic full DRC, the kit's KLayout deck, and our own KLayout rule script.

Each runner works in its own clean folder, keeps the tool's script and output there, and returns a
StepResult whose data holds the error count by rule id. The CI gate (run_drc) passes only when all
three report zero errors.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from collections import Counter
from collections.abc import Callable, Mapping, Sequence
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import arrays
from .errors import AsyError, ToolError
from . import paths
from .paths import workers, kit, write_atomic
from .tools import run_tool
from .result import StepResult
from .tech import TECH_DIR, Tech, load_tech
from .topology import Cell

TEMPLATES = Path(__file__).resolve().parent / "templates"
OWN_RULES = TECH_DIR / "asyield_rules.drc"
# The kit deck checks nothing unless these are on (tool-facts); we also check its log for both sections.
KIT_SWITCHES = {"feol": "true", "beol": "true", "offgrid": "true"}
# Rule ids our script checks; each must appear as a category of its report, or the run is not trusted.
OWN_RULE_IDS = ("licon.15", "npc.4", "lvtn.4b", "lvtn.3a", "lvtn.9", "hvtp.4", "hvtp.5", "nsd.5a", "psd.5a")


def _clean_dir(run_dir: Path) -> Path:
    """A run folder with nothing in it (Magic loads stale .mag files in preference to new cells)."""
    run_dir = Path(run_dir)
    if run_dir.exists() and any(run_dir.iterdir()):
        raise ToolError(f"run folder {run_dir} is not empty; each DRC run needs a clean folder (paths.run_dir)")
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir


def _run(cmd: list[str], cwd: Path, log: Path) -> subprocess.CompletedProcess:
    return run_tool(cmd, cwd, log)


def _rule_id(why: str) -> str:
    """The rule id Magic puts in parentheses at the end of its text, e.g. 'li.3' or 'licon.9 + psdm.5a'."""
    m = re.search(r"\(([^()]*)\)\s*$", why)
    return m.group(1).strip() if m else why


def _summary(tool: str, counts: Counter, texts: dict[str, str]) -> str:
    n = sum(counts.values())
    if not n:
        return f"{tool}: no errors"
    parts = [f"{rid} x{k} ({texts.get(rid, rid)})" for rid, k in counts.most_common()]
    return f"{tool}: {n} error(s): " + "; ".join(parts)


# ---------------------------------------------------------------------------------------------------
# Magic


def magic_drc(gds: Path, top: str, run_dir: Path) -> StepResult:
    """Magic full DRC (drc style drc(full)) of `top` in `gds`, in the clean folder `run_dir`."""
    d = _clean_dir(run_dir)
    shutil.copy(TEMPLATES / "magic" / "drc.tcl", d / "drc.tcl")
    report = d / "drc_report.txt"
    write_atomic(d / "config.tcl", "".join(
        f"set ::asy({k}) {{{v}}}\n" for k, v in (("gds", Path(gds).resolve()), ("top", top), ("report", report))))
    rc = kit() / "libs.tech/magic/sky130A.magicrc"
    p = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "drc.tcl"], d, d / "magic.log")
    if not report.exists() or not report.read_text().rstrip().endswith("end"):
        raise ToolError(f"Magic did not finish its DRC report (exit {p.returncode}); see {d / 'magic.log'}")
    if f'Reading "{top}"' not in p.stdout + p.stderr:
        raise ToolError(f"Magic did not read cell {top} from {gds}; see {d / 'magic.log'}")
    counts: Counter = Counter()
    texts: dict[str, str] = {}
    boxes = []
    magic_count = None
    for line in report.read_text().splitlines():
        f = line.split("\t")
        if f[0] == "count":
            magic_count = int(f[1])
        elif f[0] == "error":
            rid = _rule_id(f[1])
            counts[rid] += 1
            texts[rid] = f[1]
            boxes.append((rid, tuple(float(v) for v in f[2].split())))
    if magic_count is None:
        raise ToolError(f"Magic's DRC report has no count; see {report}")
    passed = magic_count == 0 and not boxes
    why = _summary("Magic drc(full)", counts, texts)
    if magic_count and not boxes:
        why = f"Magic drc(full): drc list count total = {magic_count} but drc listall why lists nothing"
    return StepResult("magic drc", passed, why,
                      {"count": magic_count, "errors": sum(counts.values()), "by_rule": dict(counts),
                       "boxes": boxes, "run_dir": str(d)})


# ---------------------------------------------------------------------------------------------------
# KLayout


def parse_lyrdb(path: Path) -> tuple[Counter, dict[str, str], list[str]]:
    """Items per category, each category's description, and every category declared."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, FileNotFoundError) as e:
        raise ToolError(f"cannot read KLayout report {path}: {e}") from None
    texts, declared = {}, []

    def walk(cats, prefix=""):
        for c in cats.findall("category"):
            name = prefix + (c.findtext("name") or "")
            declared.append(name)
            texts[name] = c.findtext("description") or name
            sub = c.find("categories")
            if sub is not None:
                walk(sub, name + ".")

    cats = root.find("categories")
    if cats is not None:
        walk(cats)
    counts: Counter = Counter()
    items = root.find("items")
    for it in (items.findall("item") if items is not None else []):
        counts[(it.findtext("category") or "").strip("'")] += 1
    return counts, texts, declared


def _klayout(script: Path, gds: Path, top: str | None, d: Path, variables: dict[str, str], log: str) -> tuple[Path, str]:
    report = d / f"{log}.lyrdb"
    cmd = ["klayout", "-b", "-r", str(script), "-rd", f"input={Path(gds).resolve()}", "-rd", f"report={report}"]
    if top:
        cmd += ["-rd", f"top_cell={top}"]
    for k, v in variables.items():
        cmd += ["-rd", f"{k}={v}"]
    p = _run(cmd, d, d / f"{log}.log")
    if p.returncode != 0 or not report.exists():
        raise ToolError(f"klayout failed on {script.name} (exit {p.returncode}); see {d / (log + '.log')}")
    return report, p.stdout + p.stderr


def kit_deck(gds: Path, run_dir: Path, top: str | None = None,
             switches: dict[str, str] | None = None, threads: int = 1) -> tuple[Counter, dict[str, str], str]:
    """Run the kit deck with the given switches; return items per category, texts, and the log."""
    d = _clean_dir(run_dir)
    deck = kit() / "libs.tech/klayout/drc/sky130A_mr.drc"
    report, log = _klayout(deck, gds, top, d, {**(switches or {}), "thr": str(threads)}, "kit_deck")
    counts, texts, _ = parse_lyrdb(report)
    return counts, texts, log


def klayout_drc(gds: Path, run_dir: Path, top: str | None = None, threads: int = 1) -> StepResult:
    """The kit's KLayout deck (sky130A_mr.drc) with feol, beol and offgrid checks on."""
    counts, texts, log = kit_deck(gds, run_dir, top, KIT_SWITCHES, threads)
    missing = [s for s in ("FEOL section", "BEOL section") if s not in log]
    if missing:
        raise ToolError(f"the kit deck did not run its {' and '.join(missing)}; see {Path(run_dir) / 'kit_deck.log'}")
    texts = {k: v.split(" : ", 1)[-1] for k, v in texts.items()}
    return StepResult("klayout drc", not counts, _summary("KLayout sky130A_mr.drc", counts, texts),
                      {"errors": sum(counts.values()), "by_rule": dict(counts), "run_dir": str(run_dir)})


def own_rule_variables(tech: Tech | None = None) -> dict[str, str]:
    """-rd variables for asyield_rules.drc: every rule value and every layer, from the committed table."""
    t = tech or load_tech()
    v = {"r_" + rid.replace(".", "_"): f"{r.value:g}" for rid, r in t.rules.items()}
    v.update({"l_" + name.replace(".", "_"): f"{ly}/{dt}" for name, (ly, dt) in t.layers.items()})
    return v


def own_rules(gds: Path, run_dir: Path, top: str | None = None, tech: Tech | None = None) -> StepResult:
    """Our own rule script (tech/sky130A/asyield_rules.drc), values from tech/sky130A/rules.toml.

    `tech` defaults to the committed table; the rule-loosening tests draw with a loosened copy but
    always check against the committed values."""
    d = _clean_dir(run_dir)
    report, log = _klayout(OWN_RULES, gds, top, d, {**own_rule_variables(tech), "thr": "1"}, "own_rules")
    counts, texts, declared = parse_lyrdb(report)
    absent = [r for r in OWN_RULE_IDS if r not in declared]
    if absent:
        raise ToolError(f"{OWN_RULES.name} did not check {', '.join(absent)}; see {report}")
    texts = {k: v.split(" : ", 1)[-1] for k, v in texts.items()}
    return StepResult("own rules", not counts, _summary(f"KLayout {OWN_RULES.name}", counts, texts),
                      {"errors": sum(counts.values()), "by_rule": dict(counts), "run_dir": str(d)})


# ---------------------------------------------------------------------------------------------------
# Many layouts in one KLayout run: KLayout's start-up and the decks' set-up are most of a small
# layout's run (measured: the kit deck 3.4 s and our rules 3.6 s on one cell between taps, the same
# on ten), so sign-off of many drawings runs both decks once on a panel of them and splits the report.

PANEL_GAP_UM = 10.0          # between two drawings' bands: far beyond any rule's reach
PANEL_SUFFIX = "__p"


def panel_gds(items: Mapping[str, tuple[Path, str]], out_gds: Path) -> tuple[Path, str, dict[str, tuple[float, float]]]:
    """Every (GDS, top) of `items` in one GDS, each in a band of its own (its cells renamed with
    PANEL_SUFFIX and its index; the kit's cells once, by name). Returns (path, top, key -> band (y0, y1))."""
    lib = gdstk.Library(name="asyield_panel", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("asy_panel")
    kit_cells: set[str] = set()
    bands: dict[str, tuple[float, float]] = {}
    y = 0.0
    for i, (key, (gds, name)) in enumerate(items.items()):
        cells = {c.name: c for c in gdstk.read_gds(str(gds)).cells}
        if name not in cells:
            raise ToolError(f"{gds}: no cell {name}")
        for c in cells.values():
            if c.name.startswith("sky130_fd_sc_hd__"):
                if c.name not in kit_cells:
                    kit_cells.add(c.name)
                    lib.add(c)
            else:
                c.name = f"{c.name}{PANEL_SUFFIX}{i}"
                lib.add(c)
        (x0, y0), (x1, y1) = cells[name].bounding_box()
        top.add(gdstk.Reference(cells[name], (-x0, y - y0)))
        bands[key] = (y, y + (y1 - y0))
        y += (y1 - y0) + PANEL_GAP_UM
    lib.add(top)
    return arrays.write_gds(lib, out_gds), top.name, bands


def _lyrdb_items(path: Path) -> list[tuple[str, str, list[float]]]:
    """(category, cell, the y coordinates of its values) of every item of a KLayout report."""
    root = ET.parse(path).getroot()
    out = []
    items = root.find("items")
    for it in (items.findall("item") if items is not None else []):
        ys = [float(m) for v in it.iter("value") for m in re.findall(r"[-0-9.e]+,([-0-9.e]+)", v.text or "")]
        out.append(((it.findtext("category") or "").strip("'"), it.findtext("cell") or "", ys))
    return out


def _owner(cell: str, ys: list[float], keys: list[str], bands: dict[str, tuple[float, float]]) -> str:
    """The drawing an item belongs to: by its cell's panel suffix, else (found in the panel's top
    cell, coordinates the panel's) by the band its coordinates lie in."""
    m = re.search(rf"{PANEL_SUFFIX}(\d+)$", cell)
    if m:
        return keys[int(m.group(1))]
    y = sum(ys) / len(ys) if ys else float("nan")
    for k, (a, b) in bands.items():
        if a - PANEL_GAP_UM / 2 <= y <= b + PANEL_GAP_UM / 2:
            return k
    raise ToolError(f"a KLayout item in {cell} at y={y:g} lies in no drawing's band")


def klayout_panel(items: Mapping[str, tuple[Path, str]], run_dir: Path) -> dict[str, dict[str, StepResult]]:
    """The kit deck and our own rules once on a panel of `items` (key -> (GDS, top)); each key's
    share of both reports as its own results {'klayout': ..., 'own': ...}, in the words of a single run."""
    d = Path(run_dir)
    gds, top, bands = panel_gds(items, d / "panel.gds")
    keys = list(items)
    runs = {"klayout": _timed(lambda: klayout_drc(gds, d / "klayout", top))(),
            "own": _timed(lambda: own_rules(gds, d / "own", top))()}
    reports = {"klayout": d / "klayout" / "kit_deck.lyrdb", "own": d / "own" / "own_rules.lyrdb"}
    tools = {"klayout": "KLayout sky130A_mr.drc", "own": f"KLayout {OWN_RULES.name}"}
    out: dict[str, dict[str, StepResult]] = {k: {} for k in keys}
    for tool, r in runs.items():
        _, texts, _ = parse_lyrdb(reports[tool])
        texts = {k: v.split(" : ", 1)[-1] for k, v in texts.items()}
        per: dict[str, Counter] = {k: Counter() for k in keys}
        for cat, cell, ys in _lyrdb_items(reports[tool]):
            per[_owner(cell, ys, keys, bands)][cat] += 1
        if sum(sum(c.values()) for c in per.values()) != r.data["errors"]:
            raise ToolError(f"the panel's {tool} report does not split into its drawings; see {reports[tool]}")
        for k in keys:
            out[k][tool] = StepResult(r.step, not per[k], _summary(tools[tool], per[k], texts),
                                      {"errors": sum(per[k].values()), "by_rule": dict(per[k]),
                                       "run_dir": str(d / tool), "panel": True,
                                       "seconds": round(r.data["seconds"] / len(keys), 2)})
    return out


# ---------------------------------------------------------------------------------------------------
# The gate


def drc_jobs(gds: Path, top: str, run_dir: Path) -> dict[str, Callable[[], StepResult]]:
    """The three DRC runs on `top` in `gds` as separate jobs (for a pool), each in its own folder
    under `run_dir`."""
    base = Path(run_dir)
    return {
        "magic": lambda: magic_drc(gds, top, base / "magic"),
        "klayout": lambda: klayout_drc(gds, base / "klayout", top),
        "own": lambda: own_rules(gds, base / "own", top),
    }


CATCH_ORDER = ("magic", "own", "klayout")   # fastest first (about 2 s, 6 s, 11 s on one cell's layouts)


def run_drc_until_caught(gds: Path, top: str, run_dir: Path) -> StepResult:
    """The three runs one after another, fastest first, stopping at the first that reports an
    error: enough to show that a loosened rule fails DRC (the drawing at the kit values is clean
    in all three, which the per-cell sign-off proves), at a third of the cost."""
    jobs = drc_jobs(gds, top, run_dir)
    done: dict[str, StepResult] = {}
    for k in CATCH_ORDER:
        done[k] = _timed(jobs[k])()
        if not done[k].passed:
            break
    return gate(done)


def gate(results: Mapping[str, StepResult]) -> StepResult:
    """One StepResult from the three runs: passes only when all three report zero errors. data holds
    each run's StepResult by tool (each with its own wall time in data['seconds'])."""
    passed = all(r.passed for r in results.values())
    why = " | ".join(r.why for r in results.values())
    return StepResult("drc", passed, why, dict(results))


def tool_seconds(r: StepResult) -> float:
    """The summed wall time of the tool runs behind a `gate` result (a cell's share of a pool)."""
    return sum(t.data.get("seconds", 0.0) for t in r.data.values())


def _timed(job: Callable[[], StepResult]) -> Callable[[], StepResult]:
    def run() -> StepResult:
        t0 = time.monotonic()
        r = job()
        r.data["seconds"] = round(time.monotonic() - t0, 2)
        return r
    return run


def run_drc(gds: Path, top: str, run_dir: Path, parallel: int = 1) -> StepResult:
    """All three DRC runs on `top` in `gds`, each in its own folder under `run_dir`.

    Passes only when Magic, the kit deck and our own rules all report zero errors."""
    jobs = {k: _timed(f) for k, f in drc_jobs(gds, top, run_dir).items()}
    if parallel > 1:
        with ThreadPoolExecutor(max_workers=parallel) as ex:
            futs = {k: ex.submit(f) for k, f in jobs.items()}
            done = {k: f.result() for k, f in futs.items()}
    else:
        done = {k: f() for k, f in jobs.items()}
    return gate(done)


def run_many(prepare: Mapping[str, Callable[[], tuple[Path, str, Path]]],
             jobs: int | None = None) -> dict[str, StepResult | Exception]:
    """For each key, prepare() -> (gds, top, run_dir), then the three DRC runs on it; every tool run
    of every key in one pool of `workers()` threads, all submitted together. A key whose preparation
    or a tool failed maps to that exception (not raised here: the caller reports it per key)."""
    out: dict[str, StepResult | Exception] = {}
    ready: dict[str, tuple[Path, str, Path]] = {}
    for key, prep in prepare.items():
        try:
            ready[key] = prep()
        except (AsyError, OSError, KeyError, ValueError) as e:
            out[key] = e
    n = 3 * len(ready)
    with ThreadPoolExecutor(max_workers=jobs or workers(max(n, 1))) as ex:
        futs = {key: {k: ex.submit(_timed(f)) for k, f in drc_jobs(*args).items()} for key, args in ready.items()}
        for key, tool_futs in futs.items():
            try:
                done = {k: f.result() for k, f in tool_futs.items()}
            except AsyError as e:
                out[key] = e
                continue
            out[key] = gate(done)
    return {key: out[key] for key in prepare}


def combined_gds(lay, out_gds: Path) -> tuple[Path, str]:
    """Every single-cell arrangement of the drawn cell `lay` (a LayoutResult) side by side in one
    GDS (arrays.combined at the cell's width in sites, read from its outline)."""
    return arrays.build(arrays.combined(arrays.sites(lay.gds, lay.top)), lay.gds, lay.top, out_gds)


def _signoff_prep(cell_name: str) -> Callable[[], tuple[Path, str, Path]]:
    def prep() -> tuple[Path, str, Path]:
        from .layout import build
        lay = build(cell_name)
        d = paths.run_dir(cell_name, "drc", "signoff")
        gds, top = combined_gds(lay, d / "all.gds")
        return gds, top, d / "runs"
    return prep


def signoff(cell_names: Sequence[str], jobs: int | None = None) -> dict[str, StepResult | Exception]:
    """Per-cell DRC sign-off: each cell drawn at its size, its `combined` arrangements in one GDS
    (build/<cell>/drc/signoff), Magic, the kit deck and our own rules on it; the runs of all cells
    in one pool (run_many). A cell that cannot be drawn maps to the exception."""
    return run_many({c: _signoff_prep(c) for c in cell_names}, jobs)


LIBRARY_RUNS = "library"       # build/library/drc/...: runs that take the whole library


def mixed_gds(cell_names: Sequence[str], out_gds: Path) -> tuple[Path, str]:
    """The library's cells in mixed rows with the kit's neighbours (arrays.mixed), each cell drawn
    at its size from its own GDS. Raises if any cell cannot be drawn."""
    from .layout import build
    lays = {c: build(c) for c in cell_names}
    arr = arrays.mixed({c: arrays.sites(l.gds, l.top) for c, l in lays.items()})
    return arrays.build_many(arr, {c: (l.gds, l.top) for c, l in lays.items()}, out_gds)


def mixed_rows(cell_names: Sequence[str], jobs: int | None = None) -> StepResult:
    """One DRC run (three tools, in parallel) of the whole library in mixed rows with the kit's
    inv_1, nand2_1 and nor2_1 (build/library/drc/mixed)."""
    d = paths.run_dir(LIBRARY_RUNS, "drc", "mixed")
    gds, top = mixed_gds(cell_names, d / "mixed.gds")
    return run_drc(gds, top, d / "runs", parallel=jobs or workers(3))


def drc_step(cell_name: str) -> list[StepResult]:
    """For the command line and CI: the sized cell between kit taps, abutted, and in flipped rows with
    kit taps and fills (asyield/arrays.py, all in one layout), through Magic full DRC, the kit deck
    and our own rules, the three runs in parallel. The gate passes when all three pass."""
    t0 = time.monotonic()
    r = signoff([cell_name])[cell_name]
    if isinstance(r, Exception):
        raise r
    d = paths.BUILD / cell_name / "drc" / "signoff"
    return [StepResult("drc all arrangements", r.passed, f"{r.why} ({time.monotonic() - t0:.1f} s; {d})", r.data)]


# ---------------------------------------------------------------------------------------------------
# Rule loosening (issue #2 d): each rule the drawing binds to, one grid step below its kit value.




def loosened_value(tech: Tech, rid: str) -> float:
    """One grid step below the kit value; for an area, the area of a square one grid step narrower."""
    r = tech.rules[rid]
    if r.kind == "area":
        side = math.sqrt(r.value)
        return round((side - tech.grid) ** 2, 6)
    return round(r.value - tech.grid, 6)


def shapes_of(cell: gdstk.Cell) -> frozenset:
    """Every shape of `cell` (flattened) as (layer, datatype, corner points in nm), and its labels."""
    out = set()
    for p in cell.get_polygons():
        pts = tuple(sorted((round(x * 1000), round(y * 1000)) for x, y in p.points))
        out.add((p.layer, p.datatype, pts))
    for lab in cell.get_labels():
        out.add((lab.layer, lab.texttype, lab.text, round(lab.origin[0] * 1000), round(lab.origin[1] * 1000)))
    return frozenset(out)


def shapes(gds: Path, top: str) -> frozenset:
    """shapes_of the cell `top` in `gds`, for telling whether two drawings differ."""
    return shapes_of({c.name: c for c in gdstk.read_gds(str(gds)).cells}[top])


@dataclass(frozen=True)
class Loosened:
    rule: str
    kit_value: float
    value: float
    changed: bool              # the drawing differs from the one at the kit value
    result: StepResult | None  # the three DRC runs on every arrangement (None when nothing changed)
    refused: str = ""          # the generator refused to draw (its own check named a rule)
    seconds: float = 0.0

    def new_errors(self, at_kit_value: StepResult) -> dict[str, int]:
        """Errors by '<tool>: <rule>' that the loosened drawing has beyond the drawing at the kit value."""
        if self.result is None:
            return {}
        out = {}
        for tool, r in self.result.data.items():
            base = at_kit_value.data[tool].data["by_rule"]   # data: tool -> StepResult (gate)
            for rule, k in r.data["by_rule"].items():
                if k > base.get(rule, 0):
                    out[f"{tool}: {rule}"] = k - base.get(rule, 0)
        return out

    def __str__(self) -> str:
        head = f"{self.rule} {self.kit_value:g} -> {self.value:g}"
        if self.refused:
            return f"{head}: the generator refused: {self.refused}"
        if not self.changed:
            return f"{head}: the drawing did not change (the rule does not bind)"
        return f"{head}: {'DRC FAILS' if not self.result.passed else 'DRC PASSES'}: {self.result.why}"


def loosen(cell: Cell, rid: str, base: Path, tech: Tech | None = None, baseline: frozenset | None = None) -> Loosened:
    """Draw `cell` with rule `rid` one grid step below its kit value into `base`/<rid>/ and run all
    three DRC runs (at the committed values) on every arrangement side by side."""
    from .layout import draw
    t0 = time.monotonic()
    t = tech or load_tech()
    kit_v, v = t.rules[rid].value, loosened_value(t, rid)
    d = Path(base) / rid
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    if baseline is None:
        ref = draw(cell, t, d / "kit_value" / "cell.gds")
        baseline = shapes(ref.gds, ref.top)
    try:
        lay = draw(cell, t.with_rule(rid, v), d / "cell.gds")
    except AsyError as e:
        return Loosened(rid, kit_v, v, False, None, refused=str(e), seconds=time.monotonic() - t0)
    if shapes(lay.gds, lay.top) == baseline:
        return Loosened(rid, kit_v, v, False, None, seconds=time.monotonic() - t0)
    gds, top = combined_gds(lay, d / "all.gds")
    return Loosened(rid, kit_v, v, True, run_drc_until_caught(gds, top, d / "runs"), seconds=time.monotonic() - t0)


def first_cells(cell_names: Sequence[str], rules_of: Callable[[str], frozenset[str]]
                ) -> tuple[dict[str, str], dict[str, Exception]]:
    """rule id -> the first cell (in `cell_names` order) whose `rules_of(cell)` holds it, over the
    union of all cells' rules; and cell -> the error for each cell whose rules could not be had
    (its rules are then not in the map: the caller must fail that cell)."""
    first: dict[str, str] = {}
    errors: dict[str, Exception] = {}
    for c in cell_names:
        try:
            rules = rules_of(c)
        except (AsyError, KeyError, ValueError) as e:
            errors[c] = e
            continue
        for rid in sorted(rules):
            first.setdefault(rid, c)
    return first, errors


def binding_cells(cell_names: Sequence[str]) -> tuple[dict[str, str], dict[str, Exception]]:
    """first_cells over layout.rules_used of each sized cell: the one cell each rule is loosened on."""
    from .layout import rules_used
    from .size import sized_cell
    return first_cells(cell_names, lambda c: rules_used(sized_cell(c)))


def loosen_library(rules_by_cell: Mapping[str, Sequence[str]], base: Path,
                   at_kit: Mapping[str, StepResult] | None = None,
                   jobs: int | None = None, cells: Mapping[str, Cell] | None = None
                   ) -> dict[str, tuple[StepResult, dict[str, Loosened]]]:
    """`loosen` for every (cell, rule) of `rules_by_cell` (cell name -> rule ids), into
    `base`/<cell>/<rule>/, all in one pool of `workers()` threads (each job runs its three tools in
    turn). `at_kit`: each cell's DRC result at the kit values (its `signoff`) where already run; the
    others are run in the same pool. `cells`: the Cell to draw for a name (default: size.sized_cell).
    Returns cell -> (result at the kit values, rule -> Loosened)."""
    from .layout import draw
    from .size import sized_cell
    t = load_tech()
    base = Path(base)
    at_kit = dict(at_kit or {})
    cells = {c: (cells or {}).get(c) or sized_cell(c) for c in rules_by_cell}
    baselines = {}
    for c, cell in cells.items():
        ref = draw(cell, t, base / c / "kit_value" / "cell.gds")
        baselines[c] = (ref, shapes(ref.gds, ref.top))

    def kit_run(c: str) -> StepResult:
        ref = baselines[c][0]
        gds, top = combined_gds(ref, base / c / "kit_value" / "all.gds")
        return run_drc(gds, top, base / c / "kit_value" / "runs")

    pairs = [(c, rid) for c, ids in rules_by_cell.items() for rid in sorted(ids)]
    missing = [c for c in cells if c not in at_kit]
    with ThreadPoolExecutor(max_workers=jobs or workers(len(pairs) + len(missing))) as ex:
        kit_jobs = {c: ex.submit(kit_run, c) for c in missing}
        futs = {(c, rid): ex.submit(loosen, cells[c], rid, base / c, t, baselines[c][1]) for c, rid in pairs}
        at_kit.update({c: f.result() for c, f in kit_jobs.items()})
        done = {k: f.result() for k, f in futs.items()}
    return {c: (at_kit[c], {rid: done[(c, rid)] for rid in sorted(rules_by_cell[c])}) for c in cells}


def loosen_all(cell: Cell, rule_ids, base: Path, jobs: int | None = None) -> tuple[StepResult, list[Loosened]]:
    """The three DRC runs at the kit values, then `loosen` for every rule id of one cell; all in one
    pool of `workers()` threads. Returns (result at the kit values, loosened)."""
    out = loosen_library({cell.name: list(rule_ids)}, base, jobs=jobs, cells={cell.name: cell})
    at_kit, runs = out[cell.name]
    return at_kit, [runs[rid] for rid in sorted(rule_ids)]
