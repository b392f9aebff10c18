"""The technology as data: rule table, layer map, template, devices, corners (tech/sky130A/)."""
from __future__ import annotations

from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

from .data import check_keys, load_toml, number
from .errors import InputError
from .paths import REPO

TECH_DIR = REPO / "tech" / "sky130A"
RULE_KINDS = {"width", "spacing", "enclosure", "extension", "area", "size"}
LAYER_NAMES = {"poly", "diff", "tap", "licon1", "li1", "mcon", "met1", "nwell", "npc",
               "nsdm", "psdm", "lvtn", "hvtp"}


@dataclass(frozen=True)
class Rule:
    id: str
    kind: str
    layers: tuple[str, ...]
    value: float          # um (um2 for area)
    what: str


@dataclass(frozen=True)
class Device:
    key: str
    model: str
    polarity: str         # "n" | "p"
    length: float
    rule_floor: float
    bin_floor: float
    implant: str

    @property
    def floor(self) -> float:
        return max(self.rule_floor, self.bin_floor)


@dataclass(frozen=True)
class Corner:
    name: str             # e.g. tt_025C; the full corner adds the supply: tt_025C_0v50
    section: str          # the kit's model section
    temp: float
    rc: str               # min | nom | max
    liberty: bool

    def full(self, vdd: float) -> str:
        return f"{self.name}_{vdd_tag(vdd)}"


def volts(v: float) -> str:
    """A supply in words: 0.5 -> '0.50', 0.475 -> '0.475' (two decimals, more where the mV need them)."""
    s = f"{v:.3f}"
    return s[:-1] if s.endswith("0") else s


def vdd_tag(vdd: float) -> str:
    """0.5 -> '0v50', 0.425 -> '0v425' (the kit grammar: two decimals, more where the mV need them)."""
    return volts(vdd).replace(".", "v")


@dataclass(frozen=True)
class Tech:
    grid: float
    rules: dict[str, Rule]
    layers: dict[str, tuple[int, int]]
    template: dict[str, float | str]
    width_step: float
    devices: dict[str, Device]
    corners: tuple[Corner, ...]
    rules_path: Path

    def rule(self, rid: str) -> float:
        try:
            return self.rules[rid].value
        except KeyError:
            raise InputError(self.rules_path, rid, "rule not in the table") from None

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise InputError(TECH_DIR / "layers.toml", name, "unknown layer") from None

    def corner(self, name: str) -> Corner:
        for c in self.corners:
            if name in (c.name, ) or name.startswith(c.name + "_"):
                return c
        raise InputError(TECH_DIR / "corners.toml", name,
                         f"unknown corner (known: {', '.join(c.name for c in self.corners)})")

    def with_rule(self, rid: str, value: float) -> "Tech":
        """A copy with one rule changed (the rule-loosening tests use it)."""
        r = self.rules[rid]
        return replace(self, rules={**self.rules, rid: replace(r, value=value)})


def load_rules(path: Path) -> tuple[float, dict[str, Rule]]:
    doc = load_toml(path, "asyield.rules/1")
    check_keys(path, "top", doc, {"schema", "kit", "grid", "rule"})
    grid = number(path, "grid", doc["grid"])
    rules: dict[str, Rule] = {}
    for i, r in enumerate(doc["rule"]):
        entry = f"rule[{i}] {r.get('id', '?')}" if isinstance(r, dict) else f"rule[{i}]"
        check_keys(path, entry, r, {"id", "kind", "layers", "value", "what"})
        if r["id"] in rules:
            raise InputError(path, entry, "duplicate rule id")
        if r["kind"] not in RULE_KINDS:
            raise InputError(path, entry, f"kind {r['kind']!r} not one of {sorted(RULE_KINDS)}")
        bad = [l for l in r["layers"] if l not in LAYER_NAMES]
        if bad or not r["layers"]:
            raise InputError(path, entry, f"unknown layer(s) {bad}")
        v = number(path, entry + " value", r["value"])
        if r["kind"] != "area" and abs(round(v / grid) * grid - v) > 1e-9:
            raise InputError(path, entry, f"value {v} is off the {grid} um grid")
        rules[r["id"]] = Rule(r["id"], r["kind"], tuple(r["layers"]), v, r["what"])
    return grid, rules


def load_layers(path: Path) -> dict[str, tuple[int, int]]:
    doc = load_toml(path, "asyield.layers/1")
    check_keys(path, "top", doc, {"schema", "kit", "layer"})
    out = {}
    for name, ld in doc["layer"].items():
        if not (isinstance(ld, list) and len(ld) == 2 and all(isinstance(x, int) and 0 <= x < 256 for x in ld)):
            raise InputError(path, name, f"must be [layer, datatype], found {ld!r}")
        out[name] = (ld[0], ld[1])
    return out


def load_devices(path: Path) -> tuple[float, dict[str, Device]]:
    doc = load_toml(path, "asyield.devices/1")
    check_keys(path, "top", doc, {"schema", "kit", "width_step", "device"})
    devs = {}
    for key, d in doc["device"].items():
        check_keys(path, f"device.{key}", d, {"model", "polarity", "length", "rule_floor", "bin_floor", "implant"})
        if d["polarity"] not in ("n", "p"):
            raise InputError(path, f"device.{key}", "polarity must be 'n' or 'p'")
        devs[key] = Device(key, d["model"], d["polarity"], number(path, key, d["length"]),
                           number(path, key, d["rule_floor"]), number(path, key, d["bin_floor"]), d["implant"])
    return number(path, "width_step", doc["width_step"]), devs


def load_corners(path: Path) -> tuple[Corner, ...]:
    doc = load_toml(path, "asyield.corners/1")
    check_keys(path, "top", doc, {"schema", "kit", "corner"})
    out, seen = [], set()
    for i, c in enumerate(doc["corner"]):
        entry = f"corner[{i}] {c.get('name', '?')}" if isinstance(c, dict) else f"corner[{i}]"
        check_keys(path, entry, c, {"name", "section", "temp", "rc", "liberty"})
        if c["section"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise InputError(path, entry, f"section {c['section']!r} is not a kit corner section")
        if c["rc"] not in ("min", "nom", "max"):
            raise InputError(path, entry, f"rc {c['rc']!r} is not min, nom or max")
        if c["name"] in seen:
            raise InputError(path, entry, "duplicate corner name")
        seen.add(c["name"])
        out.append(Corner(c["name"], c["section"], number(path, entry, c["temp"], positive=False), c["rc"], bool(c["liberty"])))
    return tuple(out)


def load_template(path: Path) -> dict[str, float | str]:
    doc = load_toml(path, "asyield.template/1")
    return {k: v for k, v in doc.items() if k not in ("schema", "kit")}


@lru_cache(maxsize=None)
def load_tech(tech_dir: Path = TECH_DIR) -> Tech:
    grid, rules = load_rules(tech_dir / "rules.toml")
    step, devices = load_devices(tech_dir / "devices.toml")
    return Tech(grid=grid, rules=rules, layers=load_layers(tech_dir / "layers.toml"),
                template=load_template(tech_dir / "template.toml"), width_step=step,
                devices=devices, corners=load_corners(tech_dir / "corners.toml"),
                rules_path=tech_dir / "rules.toml")
