"""Shared test set-up: the repository on sys.path, the kit checked once."""
from __future__ import annotations

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


import pytest  # noqa: E402


@pytest.fixture(scope="module")
def netlist() -> Path:
    """inv_1 at its committed size, drawn and extracted by Magic with parasitics (cached by layout)."""
    from asyield.extract import extracted
    return extracted("inv_1", parasitics=True)


# --------------------------------------------------------------------------- per-cell sign-off
# Every cell of the library goes through each sign-off step once. The first test that asks for a
# step starts it for every cell at once (one thread per cell; asyield.tools holds the number of
# running tool processes to the cores there are), so the suite grows by cells, not by cells x rules.

import threading  # noqa: E402
from concurrent.futures import Future, ThreadPoolExecutor  # noqa: E402


class Signoff:
    """step name -> callable(cell) -> result; results cached per (step, cell)."""

    def __init__(self, cells: list[str]):
        self.cells = cells
        self.steps: dict[str, object] = {}
        self.futures: dict[tuple[str, str], Future] = {}
        self.lock = threading.Lock()
        self.pool = ThreadPoolExecutor(max_workers=max(4, 2 * len(cells)))

    def register(self, step: str, fn) -> None:
        self.steps.setdefault(step, fn)

    def get(self, step: str, cell: str):
        with self.lock:
            if (step, cell) not in self.futures:
                for c in self.cells:
                    self.futures[(step, c)] = self.pool.submit(self.steps[step], c)
        return self.futures[(step, cell)].result()


@pytest.fixture(scope="session")
def signoff():
    from asyield.topology import cell_names
    s = Signoff(cell_names())
    yield s
    s.pool.shutdown(wait=True, cancel_futures=True)



# --------------------------------------------------------------------------- CPU per test
# With ASYIELD_CPU_LOG=<file>, each test's wall time and CPU time (this process and the tool runs it
# waited for) are appended to the file: the suite's time on N cores is about max(wall, CPU / N) per
# test, so one run on any machine tells where a 2-core CI spends its time.

import os  # noqa: E402
import resource  # noqa: E402
import time  # noqa: E402


def _cpu() -> float:
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    log = os.environ.get("ASYIELD_CPU_LOG")
    t0, c0 = time.monotonic(), _cpu()
    yield
    if log:
        with open(log, "a") as f:
            f.write(f"{item.nodeid}\t{time.monotonic() - t0:.1f}\t{_cpu() - c0:.1f}\n")


# --------------------------------------------------------------------------- UNMET.md
# The one list of figures not yet met (UNMET.md): a test may skip only what a row there names.

def unmet_rows() -> dict[str, str]:
    """UNMET.md's table: figure -> its whole row."""
    rows = {}
    for line in (REPO / "UNMET.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) >= 4 and cells[0] not in ("figure", "---"):
            rows[cells[0]] = line
    return rows


def skip_if_unmet(figure: str) -> None:
    """Skip, naming the UNMET.md row, when `figure` is a row there; otherwise do nothing (the test runs)."""
    row = unmet_rows().get(figure)
    if row is not None:
        pytest.skip(f"UNMET.md: {figure}")


@pytest.fixture
def unmet():
    """skip_if_unmet, for a test to call with the figure it measures."""
    return skip_if_unmet
