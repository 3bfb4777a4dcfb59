"""Pins check: access points on the kit's routing grid."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from imsub.checks import Finding
from imsub.errors import InputError
from imsub.graph import um
from imsub.placement import is_wiring, orientation

# placements the pins check reads: (mirror x, mirror y) of the cell in its row
FLIPS = {"N": (False, False), "FS": (False, True), "FN": (True, False), "S": (True, True)}
# each flip and the SYMMETRY that allows it, as LEF defines them
ALLOWED_BY = {"N": set(), "FS": {"X"}, "FN": {"Y"}, "S": {"X", "Y"}}


def boxes_of(points):
    """A LEF shape as boxes: itself when a rectangle, else its trapezoids' bounding boxes."""
    polygon = db.Polygon([db.Point(x, y) for x, y in points])
    if polygon.is_box():
        box = polygon.bbox()
        return [(box.left, box.bottom, box.right, box.top)]
    return [(part.bbox().left, part.bbox().bottom, part.bbox().right, part.bbox().top)
            for part in polygon.decompose_trapezoids()]


def too_close(first, second, spacing):
    """True when two boxes overlap, touch, or lie nearer than the spacing (euclidean)."""
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx * dx + dy * dy < spacing * spacing


@dataclass
class Abstract:
    """A LEF macro in its box frame (lower-left corner at 0, 0), by layer."""
    name: str
    width: int
    height: int
    symmetry: tuple
    pins: dict = field(default_factory=dict)        # signal pin -> layer -> merged region
    pin_layers: dict = field(default_factory=dict)  # signal pin -> LEF layers in order
    boxes: dict = field(default_factory=dict)       # layer -> [(box, pin or None)]

    @classmethod
    def of(cls, macro):
        ox, oy = macro.origin
        abstract = cls(macro.name, macro.size[0], macro.size[1], macro.symmetry)
        for name, pin in macro.pins.items():
            signal = not pin.supply
            if signal:
                abstract.pins[name] = {}
                abstract.pin_layers[name] = []
            for layer, points in pin.shapes:
                moved = [(x + ox, y + oy) for x, y in points]
                for box in boxes_of(moved):
                    abstract.boxes.setdefault(layer, []).append((box, name))
                if signal:
                    region = abstract.pins[name].setdefault(layer, db.Region())
                    region += db.Region(db.Polygon([db.Point(x, y) for x, y in moved]))
                    if layer not in abstract.pin_layers[name]:
                        abstract.pin_layers[name].append(layer)
        for layer, points in macro.obstructions:
            for box in boxes_of([(x + ox, y + oy) for x, y in points]):
                abstract.boxes.setdefault(layer, []).append((box, None))
        for regions in abstract.pins.values():
            for layer in regions:
                regions[layer] = regions[layer].merged()
        return abstract

    def flips(self):
        """The flips that the macro's SYMMETRY allows, N first."""
        return [flip for flip, needs in ALLOWED_BY.items() if needs <= set(self.symmetry)]


class Grid:
    """The kit's routing grid and vias, as the pins check uses them."""

    def __init__(self, tech):
        self.tech = tech
        self.tracks = tech.tracks
        self.vias = tech.vias
        for layer in ("met1", "met2"):
            if layer not in self.tracks:
                raise InputError(f"{tech.source}: no track for {layer}, which the pins check counts")
        vertical = [track.pitch for track in self.tracks.values() if track.vertical]
        self.period = math.lcm(*vertical)

    def axes(self, layer):
        """The vertical and the horizontal track of a via up from a layer."""
        via = self.vias[layer]
        below, above = self.tracks[via.below], self.tracks[via.above]
        return (below, above) if below.vertical else (above, below)

    def offsets(self, site_width):
        """Every offset of a site's placements against the vertical grid, in nm."""
        found, offset = [], 0
        while offset not in found:
            found.append(offset)
            offset = (offset + site_width) % self.period
        return sorted(found)


def positions(track, start, size, low, high, mirrored):
    """Track positions in a cell's box frame between low and high, for a cell placed at start."""
    found = []
    first = math.floor((start - track.offset) / track.pitch) - 1
    last = math.ceil((start + size - track.offset) / track.pitch) + 1
    for k in range(first, last + 1):
        world = track.offset + k * track.pitch
        local = start + size - world if mirrored else world - start
        if low <= local <= high:
            found.append(local)
    return found


class Access:
    """Access points of one abstract's signal pins."""

    def __init__(self, abstract, grid):
        self.abstract = abstract
        self.grid = grid
        self.cache = {}

    def fits(self, name, layer, x, y):
        """True when a via up from the pin's layer at (x, y) fits the pin and lands clear."""
        key = (name, layer, x, y)
        if key not in self.cache:
            self.cache[key] = self.compute(name, layer, x, y)
        return self.cache[key]

    def compute(self, name, layer, x, y):
        via = self.grid.vias[layer]
        half = via.width // 2
        cut = (x - half, y - half, x + via.width - half, y + via.width - half)
        region = self.abstract.pins[name][layer]
        inside = False
        for ex, ey in {via.enclosure_below, via.enclosure_below[::-1]}:
            grown = db.Region(db.Box(cut[0] - ex, cut[1] - ey, cut[2] + ex, cut[3] + ey))
            if (grown - region).is_empty():
                inside = True
                break
        if not inside:
            return False
        spacing = self.grid.tracks[via.above].spacing
        blockers = [box for box, owner in self.abstract.boxes.get(via.above, []) if owner != name]
        for ex, ey in {via.enclosure_above, via.enclosure_above[::-1]}:
            pad = (cut[0] - ex, cut[1] - ey, cut[2] + ex, cut[3] + ey)
            if not any(too_close(pad, box, spacing) for box in blockers):
                return True
        return False

    def placed(self, name, x0, y0, flip):
        """True when a pin has an access point with the cell's box at (x0, y0) in a flip."""
        mirror_x, mirror_y = FLIPS[flip]
        abstract = self.abstract
        for layer in abstract.pin_layers[name]:
            if layer not in self.grid.vias:
                continue
            box = abstract.pins[name][layer].bbox()
            vertical, horizontal = self.grid.axes(layer)
            for x in positions(vertical, x0, abstract.width, box.left, box.right, mirror_x):
                for y in positions(horizontal, y0, abstract.height, box.bottom, box.top, mirror_y):
                    if self.fits(name, layer, x, y):
                        return True
        return False


@dataclass
class Tracks:
    """Free met1 tracks across a cell and met2 tracks that its metal blocks, by offset."""
    cell: str
    met1_free: int
    met1_total: int
    met2: list  # (offset nm, blocked, total)

    def line(self):
        at_zero = self.met2[0]
        least = min(self.met2, key=lambda item: (item[1], item[0]))
        most = max(self.met2, key=lambda item: (item[1], -item[0]))
        return (f"{self.cell}: met1 tracks free {self.met1_free} of {self.met1_total}; met2 tracks "
                f"blocked {at_zero[1]} of {at_zero[2]} at offset {um(at_zero[0])} um, least "
                f"{least[1]} of {least[2]} (offset {um(least[0])} um), most {most[1]} of {most[2]} "
                f"(offset {um(most[0])} um) over {len(self.met2)} offsets")

    def record(self):
        return {"cell": self.cell, "met1_free": self.met1_free, "met1_tracks": self.met1_total,
                "met2_blocked": [{"offset_um": offset / 1000, "blocked": blocked, "tracks": total}
                                 for offset, blocked, total in self.met2]}


def crossing(abstract, track, start, size, span, vertical):
    """Tracks across a cell, and how many of them its metal on the track's layer blocks."""
    boxes = [box for box, _ in abstract.boxes.get(track.layer, [])]
    half = track.width // 2
    total = blocked = 0
    for local in positions(track, start, size, 0, size - 1, False):
        total += 1
        if vertical:
            wire = (local - half, -span, local + track.width - half, 2 * span)
        else:
            wire = (-span, local - half, 2 * span, local + track.width - half)
        if any(too_close(wire, box, track.spacing) for box in boxes):
            blocked += 1
    return total, blocked


def tracks(abstract, grid, offsets):
    """The met1 and met2 track counts of a cell alone, at each offset, unflipped."""
    span = 10 * max(abstract.width, abstract.height)
    met1 = grid.tracks["met1"]
    total, blocked = crossing(abstract, met1, 0, abstract.height, span, False)
    met2 = grid.tracks["met2"]
    counts = []
    for offset in offsets:
        met2_total, met2_blocked = crossing(abstract, met2, offset, abstract.width, span, True)
        counts.append((offset, met2_blocked, met2_total))
    return Tracks(abstract.name, total - blocked, total, counts)


def describe(missing, offsets):
    """Offsets without access, grouped by the flips that share them."""
    groups = {}
    for flip, gaps in missing.items():
        groups.setdefault(tuple(gaps), []).append(flip)
    parts = []
    for gaps, flips in groups.items():
        if not gaps:
            continue
        where = "all" if len(gaps) == len(offsets) else ", ".join(um(offset) for offset in gaps) + " um"
        names = flips[0] if len(flips) == 1 else f"{', '.join(flips[:-1])} and {flips[-1]}"
        parts.append(f"{len(gaps)} of {len(offsets)} offsets in {names} ({where})")
    return "; ".join(parts)


def site_width(macro, nets, sites):
    """The width of a macro's SITE, as a LEF file given defines it and the nets file agrees."""
    site = (sites or {}).get(macro.site)
    if site is None:
        raise InputError(f"{macro.where}: MACRO {macro.name} names SITE {macro.site}, which no LEF file "
                         f"given defines, and the pins check takes its offsets from it (--lef)")
    if nets.site is not None and nets.site != (site.width, site.height):
        raise InputError(f"{nets.path}: [placement] site {um(nets.site[0])} by {um(nets.site[1])} um, "
                         f"and SITE {site.name} of the LEF is {um(site.width)} by {um(site.height)} um")
    return site.width


def alone(macro, nets, tech, sites):
    """Pins of one cell tried at every offset of its site and in every flip it allows."""
    grid = Grid(tech)
    abstract = Abstract.of(macro)
    offsets = grid.offsets(site_width(macro, nets, sites))
    access = Access(abstract, grid)
    findings, results = [], []
    for name in abstract.pins:
        missing = {}
        for flip in abstract.flips():
            missing[flip] = [offset for offset in offsets if not access.placed(name, offset, 0, flip)]
        results.append({"pin": name, "layers": abstract.pin_layers[name],
                         "missing_um": {flip: [offset / 1000 for offset in gaps]
                                        for flip, gaps in missing.items()}})
        if any(missing.values()):
            layers = ", ".join(abstract.pin_layers[name]) or "no layer"
            findings.append(Finding("pins", "no access",
                                    f"{macro.name} pin {name} ({layers}) has no access point at "
                                    f"{describe(missing, offsets)}"))
    return findings, results, tracks(abstract, grid, offsets)


def in_array(design, lef, tech):
    """Pins of every placed cell that has a LEF macro with a SITE, at its own offset."""
    grid = Grid(tech)
    findings, results, seen = [], [], {}
    macros = lef.macros if lef is not None else {}
    untried = sorted({instance.unit for instance in design.instances
                      if (instance.unit not in macros or macros[instance.unit].site is None)
                      and not is_wiring(design.units[instance.unit], tech)})
    if untried:
        raise InputError(f"{design.path}: {', '.join(untried)} placed in {design.top} "
                         f"ha{'ve' if len(untried) > 1 else 's'} no LEF macro with a SITE, so the pins "
                         f"check cannot try {'their' if len(untried) > 1 else 'its'} pins (--lef)")
    for instance in design.instances:
        macro = macros.get(instance.unit)
        if macro is None:
            continue
        if instance.unit not in seen:
            seen[instance.unit] = Access(Abstract.of(macro), grid)
        access = seen[instance.unit]
        flip = orientation(instance.trans)
        if flip not in FLIPS:
            raise InputError(f"{design.path}: {instance.where()} is turned {flip}; the pins check reads "
                             f"N, S, FN and FS placements")
        placed_box = db.Box(*macro.gds_box()).transformed(instance.trans)
        x0, y0 = placed_box.left, placed_box.bottom
        offset = x0 % grid.period
        for name in access.abstract.pins:
            reached = access.placed(name, x0, y0, flip)
            results.append({"instance": instance.where(), "pin": name, "offset_um": offset / 1000,
                            "access": reached})
            if not reached:
                layers = ", ".join(access.abstract.pin_layers[name]) or "no layer"
                findings.append(Finding("pins", "no access",
                                        f"{instance.where()} pin {name} ({layers}) has no access "
                                        f"point at its offset {um(offset)} um ({flip})",
                                        (placed_box.left, placed_box.bottom, placed_box.right,
                                         placed_box.top)))
    if not seen:
        raise InputError(f"{design.path}: no placed cell of {design.top} has a LEF macro with a SITE, "
                         f"so the pins check has nothing to try (give the cells' LEF with --lef)")
    return findings, results
