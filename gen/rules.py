"""Design-rule table reader."""

import math
import tomllib
from pathlib import Path

TABLE = Path(__file__).with_name("rules.toml")
KINDS = {"width", "space", "enclosure", "extension", "area", "distance"}
FIELDS = ("kit", "magic", "kind", "layers", "value", "source")
SOURCES = {"magic", "klayout", "manual"}
TEMPLATE_KEYS = ("site_width", "height", "met1_pitch", "max_width", "rail_width",
                 "li_rail_width", "nwell_overhang", "implant_overhang",
                 "gcfg_width", "gcfg_inset", "gcfg_x")


class RuleError(ValueError):
    """The rule table is missing, garbled or off the manufacturing grid."""


def nm(value):
    """Convert um to integer nm."""
    return int(round(value * 1000))


def on_grid(value, grid):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


class Rules:
    """Rule values by kit name, in nm (area rules in nm2)."""

    def __init__(self, table):
        self.grid = table["grid"]
        self.layers = {name: tuple(pair) for name, pair in table["layers"].items()}
        self.entries = {entry["kit"]: entry for entry in table["rule"]}
        self.template = table["template"]

    def __getitem__(self, kit_name):
        if kit_name not in self.entries:
            raise RuleError(f"rule table has no entry {kit_name!r}")
        entry = self.entries[kit_name]
        if entry["kind"] == "area":
            return int(round(entry["value"] * 1e6))
        return nm(entry["value"])

    def tpl(self, key):
        """A template value in nm."""
        if key not in self.template:
            raise RuleError(f"template has no value {key!r}")
        return nm(self.template[key])

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"rule table has no layer {name!r}")
        return self.layers[name]


def check(table):
    """Raise RuleError for the first fault in a parsed table."""
    for key in ("grid", "layers", "rule", "template"):
        if key not in table:
            raise RuleError(f"rule table has no {key!r} section")
    grid = table["grid"]
    if not isinstance(grid, (int, float)) or grid <= 0:
        raise RuleError(f"grid {grid!r} is not a positive number")
    for name, pair in table["layers"].items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, int) for v in pair)):
            raise RuleError(f"layer {name!r} is not a [layer, datatype] pair: {pair!r}")
    seen = set()
    for position, entry in enumerate(table["rule"], 1):
        label = entry.get("kit", f"rule #{position}")
        for field in FIELDS:
            if field not in entry:
                raise RuleError(f"rule {label!r} has no {field!r}")
        if label in seen:
            raise RuleError(f"rule {label!r} appears twice")
        seen.add(label)
        if entry["kind"] not in KINDS:
            raise RuleError(f"rule {label!r} has unknown kind {entry['kind']!r}")
        if entry["source"] not in SOURCES:
            raise RuleError(f"rule {label!r} has unknown source {entry['source']!r}")
        for layer in entry["layers"]:
            if layer not in table["layers"]:
                raise RuleError(f"rule {label!r} names unknown layer {layer!r}")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RuleError(f"rule {label!r} value {value!r} is not a positive number")
        if entry["kind"] != "area" and not on_grid(value, grid):
            raise RuleError(f"rule {label!r} value {value} um is off the {grid} um grid")
    template = table["template"]
    for key in TEMPLATE_KEYS:
        value = template.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RuleError(f"template value {key!r} is missing or not a positive number")
        if not on_grid(value, grid):
            raise RuleError(f"template value {key!r} = {value} um is off the {grid} um grid")
    pitch = template["met1_pitch"]
    for key in ("height", "site_width"):
        if not on_grid(template[key], pitch):
            raise RuleError(f"template {key} {template[key]} um is not a whole number of "
                            f"met1 pitches ({pitch} um)")


def load(path=TABLE):
    """Read, check and return the rule table."""
    path = Path(path)
    if not path.exists():
        raise RuleError(f"rule table {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {path} is not valid TOML: {error}") from error
    check(table)
    return Rules(table)
