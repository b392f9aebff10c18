"""Loading committed TOML inputs with a schema: unknown, missing or duplicate keys fail on load."""
from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Any

from .errors import InputError


def load_toml(path: Path, schema: str) -> dict[str, Any]:
    """Parse `path` and check its `schema` line; duplicate keys are a parse error in TOML."""
    path = Path(path)
    if not path.exists():
        raise InputError(path, "file", "does not exist")
    try:
        doc = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise InputError(path, "syntax", str(e)) from None
    if doc.get("schema") != schema:
        raise InputError(path, "schema", f"expected {schema!r}, found {doc.get('schema')!r}")
    return doc


def check_keys(path: Path, entry: str, d: Any, required: set[str], optional: set[str] = frozenset()) -> None:
    """Refuse a table with a missing or an unknown key, naming the entry."""
    if not isinstance(d, dict):
        raise InputError(path, entry, f"must be a table, found {type(d).__name__}")
    missing = required - d.keys()
    unknown = d.keys() - required - set(optional)
    if missing:
        raise InputError(path, entry, f"missing key(s) {sorted(missing)}")
    if unknown:
        raise InputError(path, entry, f"unknown key(s) {sorted(unknown)}")


def number(path: Path, entry: str, v: Any, positive: bool = True) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise InputError(path, entry, f"must be a number, found {v!r}")
    if positive and v <= 0:
        raise InputError(path, entry, f"must be positive, found {v!r}")
    return float(v)
