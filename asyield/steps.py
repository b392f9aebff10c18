"""Registers the flow's sign-off steps with the command line (one adapter per step)."""
from __future__ import annotations
