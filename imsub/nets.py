"""Nets file reader."""

import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from imsub.errors import InputError

SECTIONS = {
    "supplies": ("power", "grounds"),
    "wells": ("nwell", "substrate", "cut"),
    "placement": ("site",),
    "views": ("site", "class", "ports", "body"),
}

# Words of [views] ports that stand for a group of signal pins, in LEF order
PORT_GROUPS = ("inputs", "outputs", "inouts")

SITE_GRID_NM = 5


@dataclass(frozen=True)
class Nets:
    power: tuple
    grounds: tuple
    nwell: str
    substrate: str
    cut: str | None
    site: tuple | None
    path: Path
    template: "Template | None" = None

    def names(self):
        """Every net the file names."""
        named = set(self.power) | set(self.grounds) | {self.nwell, self.substrate}
        if self.cut is not None:
            named.add(self.cut)
        return named


@dataclass(frozen=True)
class Template:
    """What the views check holds a cell's LEF and CDL to."""
    site: str
    macro_class: str
    ports: tuple
    body: tuple


def is_net(value):
    return isinstance(value, str) and value != "" and not any(char.isspace() for char in value)


def net_list(path, supplies, key):
    values = supplies.get(key)
    if values is None:
        raise InputError(f"{path}: [supplies] has no {key}")
    if not isinstance(values, list) or not values or not all(is_net(value) for value in values):
        raise InputError(f"{path}: [supplies] {key} must be a non-empty list of net names")
    return tuple(values)


def well_net(path, wells, key, required):
    value = wells.get(key)
    if value is None and required:
        raise InputError(f"{path}: [wells] has no {key}")
    if value is not None and not is_net(value):
        raise InputError(f"{path}: [wells] {key} must be a net name")
    return value


def site_nm(path, value):
    """The site (width, height) in nm, each a positive multiple of the site grid."""
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(number, int | float) and not isinstance(number, bool) for number in value)):
        raise InputError(f"{path}: [placement] site must be two numbers in um")
    size = []
    for number in value:
        nm = Decimal(repr(number)) * 1000
        if not nm.is_finite() or nm <= 0 or nm % SITE_GRID_NM:
            raise InputError(f"{path}: [placement] site {number} is not a positive multiple "
                             f"of {SITE_GRID_NM} nm")
        size.append(int(nm))
    return tuple(size)


def read_nets(path):
    """Read a design's nets file."""
    path = Path(path)

    # Parse the TOML
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML: {error}") from None
    if not data:
        raise InputError(f"{path}: empty file")

    # Check sections and keys
    for section, body in data.items():
        if section not in SECTIONS:
            raise InputError(f"{path}: unknown section [{section}], known: {', '.join(SECTIONS)}")
        if not isinstance(body, dict):
            raise InputError(f"{path}: {section} must be a [{section}] section")
        for key in body:
            if key not in SECTIONS[section]:
                known = ", ".join(SECTIONS[section])
                raise InputError(f"{path}: unknown key {key} in [{section}], known: {known}")

    # Read supplies
    if "supplies" not in data:
        raise InputError(f"{path}: no [supplies] section")
    power = net_list(path, data["supplies"], "power")
    grounds = net_list(path, data["supplies"], "grounds")
    seen = set()
    for net in power + grounds:
        if net in seen:
            raise InputError(f"{path}: net {net} is named twice in [supplies]")
        seen.add(net)

    # Read wells
    if "wells" not in data:
        raise InputError(f"{path}: no [wells] section")
    wells = data["wells"]
    nwell = well_net(path, wells, "nwell", True)
    substrate = well_net(path, wells, "substrate", True)
    cut = well_net(path, wells, "cut", False)
    if nwell not in power:
        raise InputError(f"{path}: nwell {nwell} is not a power net")
    for key, net in (("substrate", substrate), ("cut", cut)):
        if net is not None and net not in grounds:
            raise InputError(f"{path}: {key} {net} is not a ground net")
    if cut == substrate:
        raise InputError(f"{path}: cut {cut} is the substrate net, it must be a separate ground")

    # Read placement
    site = data.get("placement", {}).get("site")
    if site is not None:
        site = site_nm(path, site)

    template = read_template(path, data["views"]) if "views" in data else None
    return Nets(power, grounds, nwell, substrate, cut, site, path, template)


def read_template(path, views):
    """The [views] section: site name, port order and body pins."""
    site = views.get("site")
    if not is_net(site):
        raise InputError(f"{path}: [views] site must be a site name")
    macro_class = views.get("class")
    if not is_net(macro_class):
        raise InputError(f"{path}: [views] class must be one LEF macro class, such as CORE")
    ports = views.get("ports")
    if not isinstance(ports, list) or not ports or not all(is_net(port) for port in ports):
        raise InputError(f"{path}: [views] ports must be a non-empty list of pin names and groups "
                         f"({', '.join(PORT_GROUPS)})")
    body = views.get("body", [])
    if not isinstance(body, list) or not all(is_net(name) for name in body):
        raise InputError(f"{path}: [views] body must be a list of pin names")
    for names, key in ((ports, "ports"), (body, "body")):
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise InputError(f"{path}: [views] {key} names {', '.join(twice)} more than once")
    missing = [name for name in body if name not in ports]
    if missing:
        raise InputError(f"{path}: [views] body pin {missing[0]} is not in ports")
    return Template(site, macro_class, tuple(ports), tuple(body))
