"""Sizing: the constant-yield search over a cell's device groups (filled in below)."""
from __future__ import annotations

import tomllib

from .paths import REPO
from .topology import Cell, load_cell

REPORTS = REPO / "reports"


def sizing_report_path(cell_name: str):
    return REPORTS / cell_name / "sizing.toml"


def sized_cell(cell_name: str) -> Cell:
    """The cell at the widths of its committed sizing report (the topology's widths before one exists)."""
    cell = load_cell(cell_name)
    p = sizing_report_path(cell_name)
    if p.exists():
        doc = tomllib.loads(p.read_text())
        return cell.with_widths({k: int(v) for k, v in doc["widths_steps"].items()})
    return cell
