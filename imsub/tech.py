"""Technology tables."""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from imsub.errors import InputError

TECH_DIR = Path(__file__).with_name("tech")
LAYER_NAME = re.compile(r"^(\S+)\s+-\s+(\d+)/(\d+)$")


@dataclass
class Conductor:
    name: str
    drawing: tuple
    labels: tuple


@dataclass
class Cut:
    name: str
    drawing: str
    joins: tuple


@dataclass
class Track:
    """Routing tracks of one layer, in nm."""
    layer: str
    vertical: bool
    pitch: int
    offset: int
    width: int
    spacing: int


@dataclass
class Via:
    """A via up from one layer: cut width and enclosures in nm."""
    name: str
    below: str
    above: str
    width: int
    enclosure_below: tuple
    enclosure_above: tuple


@dataclass
class Tech:
    name: str
    layers: dict
    conductors: list
    cuts: list
    known: set
    grid: int
    reach: dict
    source: str
    label_layers: dict = field(default_factory=dict)
    spacing: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    outline: tuple = ()

    def gds(self, name):
        return self.layers[name]


def expand(path_text, where):
    """Expand $PDK_ROOT in a path of the technology file."""
    if "$PDK_ROOT" in path_text and not os.environ.get("PDK_ROOT"):
        raise InputError(f"{where}: PDK_ROOT is not set, so {path_text} cannot be found")
    return Path(os.path.expandvars(path_text))


def kit_layers(path):
    """Every layer that the kit's KLayout layer properties define, by name, and every number."""
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read the kit's layer properties ({error.strerror})") from None
    layers, numbers = {}, set()
    for match in re.finditer(r"<name>(.*?)</name>", text):
        found = LAYER_NAME.match(match.group(1).strip())
        if found:
            number = (int(found.group(2)), int(found.group(3)))
            layers.setdefault(found.group(1), number)
            numbers.add(number)
    if not layers:
        raise InputError(f"{path}: no layer of the form 'NAME - L/D' found")
    return layers, numbers


def um_to_nm(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise InputError(f"{where}: {value!r} is not a positive length in um")
    return int(round(value * 1000))


def length_nm(value, where, zero=False):
    """A length in um as nm, zero allowed where an enclosure may be zero."""
    if zero and isinstance(value, (int, float)) and not isinstance(value, bool) and value == 0:
        return 0
    return um_to_nm(value, where)


def read_tracks(table, path, conductors):
    """Routing tracks by layer name."""
    tracks = {}
    for entry in table["track"]:
        layer = entry["layer"]
        where = f"{path}: track {layer}"
        if layer not in conductors:
            raise InputError(f"{where}: not a conductor")
        if layer in tracks:
            raise InputError(f"{where}: given twice")
        if entry["direction"] not in ("vertical", "horizontal"):
            raise InputError(f"{where}: direction must be vertical or horizontal")
        tracks[layer] = Track(layer, entry["direction"] == "vertical",
                              *(length_nm(entry[key], f"{where}.{key}", zero=key == "offset")
                                for key in ("pitch", "offset", "width", "spacing")))
    return tracks


def read_vias(table, path, tracks):
    """Vias by the layer below them."""
    vias = {}
    for entry in table["via"]:
        where = f"{path}: via {entry['name']}"
        below, above = entry["below"], entry["above"]
        if below not in tracks or above not in tracks:
            raise InputError(f"{where}: joins {below} and {above}, which need tracks")
        if tracks[below].vertical == tracks[above].vertical:
            raise InputError(f"{where}: {below} and {above} run the same way")
        enclosures = []
        for key in ("enclosure_below", "enclosure_above"):
            pair = entry[key]
            if not isinstance(pair, list) or len(pair) != 2:
                raise InputError(f"{where}: {key} must be two lengths in um")
            enclosures.append(tuple(length_nm(value, f"{where}.{key}", zero=True) for value in pair))
        vias[below] = Via(entry["name"], below, above, um_to_nm(entry["width"], f"{where}.width"),
                          *enclosures)
    return vias


def load(name="sky130", folder=TECH_DIR):
    """Load a technology by name from imsub/tech/NAME.toml."""
    path = Path(folder) / f"{name}.toml"
    if not path.is_file() or name.endswith(".nets"):
        known = ", ".join(sorted(p.stem for p in Path(folder).glob("*.toml")
                                 if not p.stem.endswith(".nets")))
        raise InputError(f"no technology {name!r} (Imsub knows {known})")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    try:
        layers = {key: tuple(value) for key, value in table["layers"].items()}
        conductors = [Conductor(c["name"], tuple(c["drawing"]), tuple(c["labels"]))
                      for c in table["conductor"]]
        cuts = [Cut(c["name"], c["drawing"], tuple(c["joins"])) for c in table["cut"]]
        reach = table["reach"]
        spacing = {layer: (entry["rule"], um_to_nm(entry["value"], f"{path}: spacing.{layer}"))
                   for layer, entry in table["spacing"].items()}
        grid = um_to_nm(table["manufacturing_grid"], f"{path}: manufacturing_grid")
        tracks = read_tracks(table, path, {c["name"] for c in table["conductor"]})
        vias = read_vias(table, path, tracks)
        outline = tuple(tuple(pair) for pair in table["outline"])
        properties = expand(table["layer_properties"], path)
    except (KeyError, TypeError) as error:
        raise InputError(f"{path}: missing or malformed entry {error}") from None

    # check every layer number against the kit
    kit, numbers = kit_layers(properties)
    for layer, number in layers.items():
        if kit.get(layer) != number:
            raise InputError(f"{path}: layer {layer} is {number[0]}/{number[1]}, and the kit's "
                             f"{properties.name} says {kit.get(layer, 'nothing')}")

    for pair in outline:
        if len(pair) != 2 or pair not in numbers:
            raise InputError(f"{path}: outline layer {pair} is not a layer of the kit's {properties.name}")

    # check the stack names
    names = {c.name for c in conductors}
    for conductor in conductors:
        for layer in conductor.drawing + conductor.labels:
            if layer not in layers:
                raise InputError(f"{path}: conductor {conductor.name} names unknown layer {layer}")
    for cut in cuts:
        if cut.drawing not in layers or not set(cut.joins) <= names:
            raise InputError(f"{path}: cut {cut.name} names an unknown layer or conductor")
    for layer in spacing:
        if layer not in layers:
            raise InputError(f"{path}: spacing names unknown layer {layer}")

    reach_nm = {key: um_to_nm(reach[key], f"{path}: reach.{key}")
                for key in ("distance", "contact", "ptap_step", "ntap_step")}
    tech = Tech(table.get("name", name), layers, conductors, cuts, numbers, grid,
                reach_nm, str(path), spacing=spacing, tracks=tracks, vias=vias, outline=outline)
    for conductor in conductors:
        for layer in conductor.labels:
            tech.label_layers.setdefault(layers[layer], conductor.name)
    return tech
