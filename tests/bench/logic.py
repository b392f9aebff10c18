"""The cell's function, evaluated here from its text (no asyield code): which values of the other
inputs sensitise an arc (the first assignment, inputs in pin order, 0 before 1: the Liberty `when`)."""
from __future__ import annotations

import itertools
import re


def _python(function: str) -> tuple[str, str]:
    out, expr = (x.strip() for x in function.split("=", 1))
    py = re.sub(r"!", " not ", expr).replace("&", " and ").replace("|", " or ")
    return out, py


def output(function: str) -> str:
    return _python(function)[0]


def evaluate(function: str, values: dict[str, bool]) -> bool:
    _, py = _python(function)
    return bool(eval(py, {"__builtins__": {}}, dict(values)))


def sensitising(function: str, inputs: tuple[str, ...], pin: str) -> dict[str, bool]:
    others = [x for x in inputs if x != pin]
    for bits in itertools.product((False, True), repeat=len(others)):
        v = dict(zip(others, bits))
        if evaluate(function, {**v, pin: False}) != evaluate(function, {**v, pin: True}):
            return v
    raise ValueError(f"{function}: the output does not depend on {pin}")
