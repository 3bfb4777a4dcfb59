"""Grid and abutment checks."""

from dataclasses import dataclass

import klayout.db as db

from imsub.checks import Finding
from imsub.errors import InputError
from imsub.graph import box_of, um_box
from imsub.index import GridIndex, touch

SHOWN_VERTICES = 3
NAMED = 4
IMPLANTS = ("nwell.drawing", "nsdm.drawing", "psdm.drawing", "hvtp.drawing")


@dataclass
class Placed:
    """One instance with its boundary in the top cell's coordinates."""
    number: int
    unit: str
    trans: db.Trans
    box: tuple
    where: str


def orientation(trans):
    """The DEF name of a placement's orientation."""
    names = {(False, 0): "N", (False, 90): "W", (False, 180): "S", (False, 270): "E",
             (True, 0): "FS", (True, 90): "FW", (True, 180): "FN", (True, 270): "FE"}
    return names[(trans.is_mirror(), trans.angle * 90)]


# the SYMMETRY that each orientation needs, as LEF defines it
NEEDS = {"N": set(), "FS": {"X"}, "FN": {"Y"}, "S": {"X", "Y"},
         "W": {"R90"}, "E": {"R90", "X", "Y"}, "FW": {"R90", "X"}, "FE": {"R90", "Y"}}


def boundary(unit, tech, path):
    """The one prBoundary box of a unit."""
    region = unit.regions.get(tech.gds("prBoundary.boundary"), db.Region()).merged()
    if region.count() != 1 or not next(region.each()).is_box():
        raise InputError(f"{path}: cell {unit.name} has {region.count()} prBoundary shapes where "
                         f"the grid and abutment checks need one box")
    return box_of(next(region.each()))


def is_wiring(unit, tech):
    """True for a cell of metal and cuts alone, such as a via array, which takes no site."""
    device_layers = {tech.gds(name) for name in ("nwell.drawing", "diff.drawing", "tap.drawing",
                                                 "poly.drawing", "prBoundary.boundary")}
    return not device_layers & set(unit.regions)


def placed(design, tech):
    """Every instance of a cell that takes a site, with its boundary."""
    boxes = {name: boundary(unit, tech, design.path) for name, unit in design.units.items()
             if not is_wiring(unit, tech)}
    found = []
    for number, instance in enumerate(design.instances):
        if instance.unit not in boxes:
            continue
        box = box_of(db.Box(*boxes[instance.unit]).transformed(instance.trans))
        found.append(Placed(number, instance.unit, instance.trans, box, instance.where()))
    return found


def site_of(nets, lef, design, path):
    """The placement site (width, height) in nm, from the nets file and the LEF, which must agree."""
    stated = nets.site
    named = set()
    if lef is not None:
        for unit in design.units:
            macro = lef.macros.get(unit)
            if macro is not None and macro.site is not None:
                named.add(macro.site)
        if len(lef.sites) == 1 and not named:
            named = set(lef.sites)
    sizes = set()
    for name in named:
        if name not in lef.sites:
            raise InputError(f"{', '.join(map(str, lef.files))}: macros name SITE {name}, which no "
                             f"LEF given defines")
        sizes.add((lef.sites[name].width, lef.sites[name].height))
    if len(sizes) > 1:
        raise InputError(f"{', '.join(map(str, lef.files))}: the macros of {path} name sites of "
                         f"different sizes")
    if sizes and stated is not None and sizes != {tuple(stated)}:
        width, height = sizes.pop()
        raise InputError(f"{nets.path}: site {stated[0] / 1000:g} by {stated[1] / 1000:g} um, and the "
                         f"LEF SITE is {width / 1000:g} by {height / 1000:g} um")
    if stated is None and not sizes:
        raise InputError(f"{nets.path}: the grid check needs a site, from [placement] in the nets "
                         f"file or a SITE in a LEF given with --lef")
    return tuple(stated) if stated is not None else sizes.pop()


def check_macros(lef, design, tech, path):
    """Refuse a LEF macro that the layout does not hold, and a placed cell with no macro."""
    held = set(design.units) | {design.top}
    missing = sorted(set(lef.macros) - held)
    if missing:
        raise InputError(f"{', '.join(map(str, lef.files))}: macro {', '.join(missing)} is not a "
                         f"cell placed in {path}")
    bare = sorted(name for name, unit in design.units.items()
                  if name not in lef.macros and not is_wiring(unit, tech))
    if bare:
        raise InputError(f"{path}: cell {', '.join(bare)} takes a site and no LEF given has its "
                         f"macro, so its orientation cannot be checked")


def nearest(value, step):
    return int(round(value / step)) * step


def grid(design, nets, lef, tech):
    """Instances off the site grid or in orientations their macros forbid, and shapes off 5 nm."""
    if lef is not None:
        check_macros(lef, design, tech, design.path)
    width, height = site_of(nets, lef, design, design.path)
    findings = []
    for item in placed(design, tech):
        x0, y0 = item.box[0], item.box[1]
        if x0 % width or y0 % height:
            legal = (nearest(x0, width), nearest(y0, height))
            axes = " and ".join(axis for axis, off in (("x", x0 % width), ("y", y0 % height)) if off)
            findings.append(Finding("grid", "off grid", f"{item.where} has its boundary at "
                                    f"({x0 / 1000:.3f}, {y0 / 1000:.3f}), off the "
                                    f"{width / 1000:g} by {height / 1000:g} um site grid in {axes}; "
                                    f"the nearest legal place is ({legal[0] / 1000:.3f}, "
                                    f"{legal[1] / 1000:.3f})", item.box))
        if lef is not None and item.unit in lef.macros:
            symmetry = set(lef.macros[item.unit].symmetry)
            turn = orientation(item.trans)
            if not NEEDS[turn] <= symmetry:
                allowed = " ".join(sorted(symmetry)) or "none"
                findings.append(Finding("grid", "orientation", f"{item.where} is placed {turn}, "
                                        f"which its SYMMETRY ({allowed}) does not allow", item.box))


    # every instance offset on the manufacturing grid, wiring cells too
    for instance in design.instances:
        origin = instance.trans.disp
        if origin.x % tech.grid or origin.y % tech.grid:
            findings.append(Finding("grid", "manufacturing grid", f"{instance.where()} is placed "
                                    f"off the {tech.grid} nm grid"))

    # every vertex once for each cell
    for unit in [design.own, *design.units.values()]:
        findings += vertices(unit, tech)
    return findings


def vertices(unit, tech):
    """Vertices of a cell's shapes off the manufacturing grid, one finding for the cell."""
    step = tech.grid
    off = []
    for pair, region in sorted(unit.regions.items()):
        for polygon in region.each():
            for point in polygon.each_point_hull():
                if point.x % step or point.y % step:
                    off.append((pair, point))
    if not off:
        return []
    shown = ", ".join(f"({point.x / 1000:.4f}, {point.y / 1000:.4f}) on {pair[0]}/{pair[1]}"
                      for pair, point in off[:SHOWN_VERTICES])
    return [Finding("grid", "manufacturing grid", f"cell {unit.name} has {len(off)} vertices off "
                    f"the {step} nm grid, among them {shown}")]


# abutment

@dataclass
class Side:
    """The shapes of one instance that matter at its edges, in its own coordinates."""
    box: tuple
    met1: db.Region
    layers: dict
    strap: db.Region


def side_shapes(unit, tech, cut_net, path):
    """Rails, implant layers and gcfg strap of a unit."""
    box = boundary(unit, tech, path)
    met1 = unit.regions.get(tech.gds("met1.drawing"), db.Region()).merged()
    layers = {layer: unit.regions.get(tech.gds(layer), db.Region()).merged()
              for layer in IMPLANTS}
    strap = db.Region()
    if cut_net is not None:
        met2 = unit.regions.get(tech.gds("met2.drawing"), db.Region()).merged(True, 0)
        points = [db.Point(label.x, label.y) for label in unit.labels
                  if label.text == cut_net and label.layer in
                  {tech.gds(name) for name in ("met2.label", "met2.pin", "met2.drawing")}]
        for polygon in met2.each():
            if any(polygon.inside(point) for point in points):
                strap.insert(polygon)
    return Side(box, met1, layers, strap)


def intervals(region, axis):
    """The merged extents of a region along one axis (0 for x, 1 for y)."""
    spans = sorted((box[axis], box[axis + 2]) for box in (box_of(p) for p in region.each()))
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def section_x(region, x, inside_left, bottom, top):
    """The y extents of a region just inside a vertical edge, on the side given, within a span."""
    x0, x1 = (x - 1, x) if inside_left else (x, x + 1)
    return intervals(region & db.Region(db.Box(x0, bottom, x1, top)), 1)


def band(first, second, y, left, right):
    """Shapes of two stacked instances that differ within the band that their rails share."""
    over = (first & db.Region(db.Box(left, y, right, y + 10 ** 7))).bbox()
    under = (second & db.Region(db.Box(left, y - 10 ** 7, right, y))).bbox()
    reach = max(0 if over.empty() else over.top - y, 0 if under.empty() else y - under.bottom)
    if reach == 0:
        return db.Region()
    window = db.Region(db.Box(left, y - reach, right, y + reach))
    return (first & window) ^ (second & window)


def spacing(first, second, rules):
    """Spacing and notch errors of two instances' layers together that neither has alone."""
    found = []
    for layer, (rule, value) in rules.items():
        alone = set()
        for region in (first[layer], second[layer]):
            for check in (region.space_check(value), region.notch_check(value)):
                alone |= {str(pair) for pair in check.each()}
        joined = (first[layer] + second[layer]).merged()
        for check in (joined.space_check(value), joined.notch_check(value)):
            for pair in check.each():
                if str(pair) not in alone:
                    found.append((layer, rule, value, pair))
    return found


class Abutment:
    """Pairs of touching instances, judged once for each arrangement."""

    def __init__(self, design, tech, nets):
        self.design = design
        self.tech = tech
        self.sides = {name: side_shapes(unit, tech, nets.cut, design.path)
                      for name, unit in design.units.items() if not is_wiring(unit, tech)}
        self.items = placed(design, tech)
        self.rules = {layer: (rule, value) for layer, (rule, value) in tech.spacing.items()}
        self.cache = {}
        self.jumpers = GridIndex()
        for polygon in design.own.regions.get(tech.gds("met2.drawing"), db.Region()).merged().each():
            self.jumpers.insert(box_of(polygon), polygon)

    def notches(self, first, second):
        relative = first.trans.inverted() * second.trans
        key = (first.unit, second.unit, str(relative))
        if key not in self.cache:
            mine = self.sides[first.unit].layers
            theirs = {layer: region.transformed(relative)
                      for layer, region in self.sides[second.unit].layers.items()}
            self.cache[key] = spacing(mine, theirs, self.rules)
        return [(layer, rule, value, pair.transformed(first.trans))
                for layer, rule, value, pair in self.cache[key]]

    def run(self):
        findings = self.coverage()
        index = self.index = GridIndex()
        for k, item in enumerate(self.items):
            index.insert(item.box, k)
        reach = max([value for _, value in self.rules.values()], default=0)

        for k, first in enumerate(self.items):
            grown = (first.box[0] - reach, first.box[1] - reach, first.box[2] + reach,
                     first.box[3] + reach)
            for m in index.query(grown):
                if m <= k:
                    continue
                second = self.items[m]
                left, right = max(first.box[0], second.box[0]), min(first.box[2], second.box[2])
                low, high = max(first.box[1], second.box[1]), min(first.box[3], second.box[3])

                # boundaries that share area
                if left < right and low < high:
                    findings.append(Finding("abutment", "overlap", f"{first.where} and "
                                            f"{second.where} overlap by {(right - left) / 1000:.3f} "
                                            f"by {(high - low) / 1000:.3f} um", (left, low, right, high)))
                    continue

                # neighbours side by side in a row
                if low < high and left == right:
                    one, other = (first, second) if first.box[2] == left else (second, first)
                    findings += self.rails_beside(one, other, left, low, high)

                # neighbours stacked across a row boundary
                if left < right and low == high:
                    lower, upper = (first, second) if first.box[3] == low else (second, first)
                    findings += self.rails_stacked(lower, upper, low, left, right)
                    findings += self.straps(lower, upper)

                # well and implant spacing within reach of each other
                findings += self.spaced(first, second)
        return findings

    def coverage(self):
        """Parts of the array's outline that no instance covers."""
        boxes = db.Region()
        for item in self.items:
            boxes.insert(db.Box(*item.box))
        if boxes.is_empty():
            return []
        outline = box_of(boxes.bbox())
        found = []
        index = GridIndex()
        for k, item in enumerate(self.items):
            index.insert(item.box, k)
        for polygon in (db.Region(db.Box(*outline)) - boxes).merged().each():
            box = box_of(polygon)
            sites = round((box[2] - box[0]) / self.site[0], 3)
            beside = [self.items[k].where for k in index.query(box)]
            between = f", beside {', '.join(beside[:NAMED])}" if beside else ""
            if len(beside) > NAMED:
                between += f" and {len(beside) - NAMED} more"
            found.append(Finding("abutment", "gap", f"{um_box(box)} ({sites:g} site"
                                 f"{'' if sites == 1 else 's'} wide) lies inside the array and no "
                                 f"instance covers it{between}", box))
        return found

    def rails_beside(self, first, second, edge, bottom, top):
        """The met1 of two row neighbours must cross their shared edge at the same heights."""
        mine = section_x(self.met1(first), edge, True, bottom, top)
        theirs = section_x(self.met1(second), edge, False, bottom, top)
        if mine == theirs:
            return []
        return [Finding("abutment", "rails", f"the met1 of {first.where} (y {spans(mine)}) and "
                        f"{second.where} (y {spans(theirs)}) do not line up across x "
                        f"{edge / 1000:.3f} um", (edge, bottom, edge, top))]

    def rails_stacked(self, lower, upper, edge, left, right):
        """The met1 of stacked instances must be the same within the band their rails share."""
        differ = band(self.met1(lower), self.met1(upper), edge, left, right)
        if differ.is_empty():
            return []
        box = box_of(differ.bbox())
        return [Finding("abutment", "rails", f"the met1 rails of {lower.where} and {upper.where} "
                        f"above it do not line up across y {edge / 1000:.3f} um: they differ at "
                        f"{um_box(box)}", box)]

    def spaced(self, first, second):
        found = []
        for layer, rule, value, pair in self.notches(first, second):
            box = box_of(pair.bbox())
            if not self.confirmed(layer, value, box):
                continue
            found.append(Finding("abutment", "notch", f"{layer.split('.')[0]} of {first.where} and "
                                 f"{second.where} leaves {pair.distance() / 1000:.3f} um at "
                                 f"{um_box(box)}, under {rule}'s {value / 1000:g} um", box))
        return found

    def confirmed(self, layer, value, box):
        """True when the layer of every instance near a pair's space still breaks the rule there.

        A pair alone can show a space that a third instance fills, so the candidate is kept
        only if the merged shapes of all instances around it give an error at the same place.
        """
        grown = (box[0] - value, box[1] - value, box[2] + value, box[3] + value)
        local = db.Region()
        for k in self.index.query(grown):
            item = self.items[k]
            local += self.sides[item.unit].layers[layer].transformed(item.trans)
        local = local.merged()
        for check in (local.space_check(value), local.notch_check(value)):
            for pair in check.each():
                if touch(box_of(pair.bbox()), box):
                    return True
        return False

    def met1(self, item):
        return self.sides[item.unit].met1.transformed(item.trans)

    def straps(self, lower, upper):
        """Stacked gcfg straps must line up, and a top-cell jumper must join them at full width."""
        below = self.sides[lower.unit].strap.transformed(lower.trans)
        above = self.sides[upper.unit].strap.transformed(upper.trans)
        if below.is_empty() or above.is_empty():
            return []

        # compare the straps' ends that face each other
        end_below = below.bbox().top
        end_above = above.bbox().bottom
        left, right = min(lower.box[0], upper.box[0]), max(lower.box[2], upper.box[2])
        mine = intervals(below & db.Region(db.Box(left, end_below - 1, right, end_below)), 0)
        theirs = intervals(above & db.Region(db.Box(left, end_above, right, end_above + 1)), 0)
        if mine != theirs:
            return [Finding("abutment", "gcfg strap", f"the gcfg straps of {lower.where} (x "
                            f"{spans(mine)}) and {upper.where} (x {spans(theirs)}) do not line up")]
        found = []
        for x0, x1 in mine:
            gap = db.Region(db.Box(x0, end_below, x1, end_above))
            near = db.Region()
            for polygon in self.jumpers.query((x0, end_below, x1, end_above)):
                near.insert(polygon)
            if end_above > end_below and not (gap - near).is_empty():
                found.append(Finding("abutment", "gcfg strap", f"no top-cell met2 joins the gcfg "
                                     f"straps of {lower.where} and {upper.where} across "
                                     f"{um_box((x0, end_below, x1, end_above))} at their full width",
                                     (x0, end_below, x1, end_above)))
        return found


def spans(extents):
    return ", ".join(f"{low / 1000:.3f} to {high / 1000:.3f}" for low, high in extents) or "none"


def abutment(design, nets, lef, tech):
    """Gaps, overlaps, rails, straps and implant notches between neighbouring instances."""
    if lef is not None:
        check_macros(lef, design, tech, design.path)
    checker = Abutment(design, tech, nets)
    checker.site = site_of(nets, lef, design, design.path)
    return checker.run()
