"""The typed result every sign-off step returns: pass or fail, and why."""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Any


@dataclass(frozen=True)
class StepResult:
    step: str                      # e.g. "magic drc", "netgen lvs"
    passed: bool
    why: str                       # in the tool users' words, e.g. "Circuits match uniquely."
    data: dict[str, Any] = field(default_factory=dict)

    def __str__(self) -> str:
        return f"{self.step}: {'PASS' if self.passed else 'FAIL'}: {self.why}"
