"""Errors the flow raises on bad input; each names the file and the entry."""
from __future__ import annotations

from pathlib import Path


class AsyError(Exception):
    """Base class: a clear, user-facing error."""


class NoKit(AsyError):
    """The process kit is missing or unknown. The message starts with 'nokit:'."""

    def __init__(self, msg: str):
        super().__init__(f"nokit: {msg}")


class InputError(AsyError):
    """A committed input (rule table, topology, corner list, spec) is malformed."""

    def __init__(self, path: Path | str, entry: str, msg: str):
        self.path, self.entry = str(path), entry
        super().__init__(f"{path}: {entry}: {msg}")


class ToolError(AsyError):
    """An external tool (magic, netgen, klayout, ngspice, ...) failed to run."""
