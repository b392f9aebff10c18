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
