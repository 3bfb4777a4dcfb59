"""Well and ground checks."""

from dataclasses import dataclass, field

import klayout.db as db

from imsub import graph
from imsub.errors import InputError
from imsub.index import GridIndex

SEARCH = 3


@dataclass
class Finding:
    check: str
    kind: str
    message: str
    box: tuple = None
    chain: list = field(default_factory=list)

    def line(self):
        return f"{self.check}: {self.kind}: {self.message}"

    def record(self):
        entry = {"check": self.check, "kind": self.kind, "message": self.message}
        if self.box is not None:
            entry["box_um"] = [value / 1000 for value in self.box]
        if self.chain:
            entry["chain"] = self.chain
        return entry


@dataclass
class Partition:
    """A well or substrate partition: its node, its region and what it holds."""
    node: tuple
    title: str
    declared: str
    region: db.Region
    taps: list = field(default_factory=list)
    devices: bool = False
    tied: list = field(default_factory=list)


@dataclass
class Tap:
    box: tuple
    key: tuple
    where: str
    nets: set = field(default_factory=set)


def polygons(region):
    return [polygon for polygon in region.each()]


def locator(items):
    index = GridIndex()
    for k, polygon in enumerate(items):
        index.insert(graph.box_of(polygon), k)
    return index


def containing(index, items, point):
    for k in index.query((point.x, point.y, point.x, point.y)):
        if items[k].inside(point):
            return k
    return None


@dataclass
class Substrate:
    """The partitions of a design and the flat regions that the well check measures."""
    found: dict
    nwell: db.Region
    marker: db.Region
    gates: db.Region
    diffusion: db.Region
    under: object
    misplaced: list


def partitions(design, nets):
    """Nwells, marked partitions and the common substrate, with their taps joined in the graph."""
    layout, tech = design.layout, design.tech
    if not layout.flat(tech.gds("dnwell.drawing")).is_empty():
        raise InputError(f"{layout.path}: {layout.top} has deep nwell, which Imsub does not model")
    nwell = layout.flat(tech.gds("nwell.drawing")).merged(True, 0)
    marker = layout.flat(tech.gds("areaid.substrateCut")).merged(True, 0)
    if not marker.is_empty() and nets.cut is None:
        raise InputError(f"{nets.path}: {layout.top} has a substrate-cut marker, and the nets "
                         f"file declares no cut net")
    wells = polygons(nwell)
    marks = polygons(marker)
    found = {("well", "substrate"): Partition(("well", "substrate"), "the substrate outside "
                                              "the markers", nets.substrate, db.Region())}
    for k, polygon in enumerate(wells):
        found[("well", "nwell", k)] = Partition(("well", "nwell", k), f"nwell {graph.um_box(graph.box_of(polygon))}",
                                                nets.nwell, db.Region(polygon))
    for k, polygon in enumerate(marks):
        found[("well", "cut", k)] = Partition(("well", "cut", k), f"marked substrate "
                                              f"{graph.um_box(graph.box_of(polygon))}",
                                              nets.cut, db.Region(polygon))

    # join each tap of the right implant to its partition
    well_index, mark_index = locator(wells), locator(marks)

    def under(box):
        """The partition under the centre of a box."""
        centre = db.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        k = containing(well_index, wells, centre)
        if k is not None:
            return ("well", "nwell", k)
        k = containing(mark_index, marks, centre)
        return ("well", "substrate") if k is None else ("well", "cut", k)

    misplaced = []
    for item in design.placed:
        for contact in item.graph.taps:
            box = item.global_box(contact.box)
            node = under(box)
            wanted = "n" if node[1] == "nwell" else "p"
            if contact.implant != wanted:
                misplaced.append((box, item.where, contact.implant, wanted))
                continue
            key = graph.key(item, contact.node)
            design.graph.add_edge(node, key, ends=None)
            found[node].taps.append(Tap(box, key, item.where))

    # mark partitions with devices
    diffusion = layout.flat(tech.gds("diff.drawing"))
    poly = layout.flat(tech.gds("poly.drawing"))
    gates = (diffusion & poly).merged()
    ngates = gates - nwell
    for node, partition in found.items():
        if node[1] == "nwell":
            partition.devices = not gates.overlapping(partition.region).is_empty()
        elif node[1] == "cut":
            partition.devices = not ngates.overlapping(partition.region).is_empty()
        else:
            partition.devices = not (ngates - marker).is_empty()
    return Substrate(found, nwell, marker, gates, diffusion - poly, under, misplaced)


def grow(seeds, tech, inside, keep=None, drop=None):
    """The region that taps reach, grown and clipped step by step as the kit's deck does."""
    remaining = tech.reach["distance"] - tech.reach["contact"] // 2
    step = tech.reach["ntap_step" if inside else "ptap_step"]
    region = seeds.dup()
    while remaining > 0:
        size = min(step, remaining)
        region = region.sized(size)
        if keep is not None:
            region = region & keep
        if drop is not None:
            region = region - drop
        remaining -= size
    return region


def need(diffusion, tap, half):
    """How far from a tap contact's centre a diffusion box reaches, as a square grow measures it."""
    return max(tap[0] - diffusion[0], diffusion[2] - tap[2],
               tap[1] - diffusion[1], diffusion[3] - tap[3], 0) + half


def nearest(box, taps, tech):
    """The tap nearest to a box and its distance, or None past the search window."""
    half = tech.reach["contact"] // 2
    window = SEARCH * tech.reach["distance"]
    best = None
    for tap in taps:
        if (tap.box[0] > box[2] + window or box[0] > tap.box[2] + window
                or tap.box[1] > box[3] + window or box[1] > tap.box[3] + window):
            continue
        distance = need(box, tap.box, half)
        if best is None or distance < best[0]:
            best = (distance, tap)
    return best


def owner(design, box):
    """The instance that a box lies in, smallest first."""
    centre = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    inside = [item for item in design.placed[1:]
              if item.box[0] <= centre[0] <= item.box[2] and item.box[1] <= centre[1] <= item.box[3]]
    if not inside:
        return "top cell"
    return min(inside, key=lambda item: (item.box[2] - item.box[0]) * (item.box[3] - item.box[1])).where


def wells(design, nets):
    """Floating wells, taps out of reach, and partitions tapped to the wrong net or two grounds."""
    substrate = partitions(design, nets)
    found, nwell, marker = substrate.found, substrate.nwell, substrate.marker
    member, names, _ = graph.components(design)
    findings = []
    tech = design.tech
    for node, partition in found.items():
        for tap in partition.taps:
            tap.nets = names[member[tap.key]] if tap.key in member else set()
        kind = "n-tap" if node[1] == "nwell" else "p-tap"
        tied = [tap for tap in partition.taps if partition.declared in tap.nets]
        if partition.devices and not partition.taps:
            findings.append(Finding("wells", "floating", f"{partition.title} holds devices and no "
                                    f"tap", graph.box_of(partition.region.bbox()) if node[1] != "substrate" else None))
        elif partition.devices and not tied:
            findings.append(Finding("wells", "untied", f"{partition.title} holds devices and no "
                                    f"{kind} to its declared net {partition.declared}"))

        # taps to other nets
        others = {}
        for tap in partition.taps:
            if partition.declared not in tap.nets:
                label = ", ".join(sorted(tap.nets)) or "no labelled net"
                others.setdefault(label, tap)
        for label, tap in sorted(others.items()):
            findings.append(Finding("wells", "wrong net", f"{partition.title} is declared "
                                    f"{partition.declared} and is tapped to {label} by the {kind} "
                                    f"{graph.um_box(tap.box)} in {tap.where}", tap.box))
        grounds = set()
        for tap in partition.taps:
            grounds |= tap.nets & set(nets.grounds)
        if len(grounds) > 1:
            findings.append(Finding("wells", "two grounds", f"{partition.title} is tapped to "
                                    f"{' and '.join(sorted(grounds))}"))
        partition.tied = tied

    # taps whose implant does not make them taps where they lie
    for box, where, implant, wanted in substrate.misplaced:
        drawn = {"n": "nsdm", "p": "psdm", None: "no single implant"}[implant]
        findings.append(Finding("wells", "tap implant", f"the tap contact {graph.um_box(box)} in "
                                f"{where} carries {drawn}, so it is no {wanted}-tap "
                                f"{'in its nwell' if wanted == 'n' else 'of the substrate'}", box))

    # reach, for partitions with a tap of their declared net
    findings += reach(design, found, nwell, marker, substrate.diffusion, tech)

    # devices whose source or drain is on another partition's supply
    supplies = set(nets.power) | set(nets.grounds)
    for item in design.placed:
        wrong = {}
        for box, sides in item.graph.gates:
            partition = found[substrate.under(item.global_box(box))]
            nets_on = set()
            for side in sides:
                key = graph.key(item, side)
                if key in member:
                    nets_on |= names[member[key]] & supplies
            for net in sorted(nets_on - {partition.declared}):
                kind = "power" if net in nets.power else "ground"
                declared_kind = "power" if partition.declared in nets.power else "ground"
                if kind == declared_kind:
                    wrong.setdefault((net, partition.title, partition.declared), []).append(box)
        for (net, title, declared), boxes in sorted(wrong.items()):
            box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                   max(b[2] for b in boxes), max(b[3] for b in boxes))
            findings.append(Finding("wells", "body", f"{len(boxes)} gate{'s' if len(boxes) > 1 else ''} "
                                    f"of {item.where} have a source or drain on {net}, and their "
                                    f"body lies in {title}, declared {declared}",
                                    item.global_box(box)))

    # devices across a marker edge
    ngates = substrate.gates - nwell
    straddling = ngates.overlapping(marker) - ngates.inside(marker)
    for polygon in straddling.merged().each():
        box = graph.box_of(polygon)
        findings.append(Finding("wells", "marker edge", f"the gate {graph.um_box(box)} in "
                                f"{owner(design, box)} lies across a substrate-cut edge", box))
    return findings


def reach(design, found, nwell, marker, diffusion, tech):
    """Device diffusion that no tap of its partition's declared net reaches."""
    whole = design.layout.flat(tech.gds("diff.drawing")).merged()
    findings = []
    for node, partition in found.items():
        if not partition.tied or not partition.devices:
            continue
        inside = node[1] == "nwell"
        seeds = db.Region()
        for tap in partition.tied:
            seeds.insert(db.Box(*tap.box))
        # keep the grow inside the partition, as well as out of the nwell for a p-tap
        if inside:
            region = grow(seeds, tech, True, keep=partition.region)
            pieces = diffusion & partition.region
        elif node[1] == "cut":
            region = grow(seeds, tech, False, keep=partition.region, drop=nwell)
            pieces = (diffusion - nwell) & partition.region
        else:
            region = grow(seeds, tech, False, drop=nwell + marker)
            pieces = (diffusion - nwell) - marker
        rule = "LU.3" if inside else "LU.2"
        uncovered = pieces - region
        if uncovered.is_empty():
            continue

        # report each diffusion shape once, measured to its far corner
        for polygon in whole.interacting(uncovered).each():
            box = graph.box_of(polygon)
            best = nearest(box, partition.tied, tech)
            if best is None:
                distance = f"no {partition.declared} tap lies within " \
                           f"{SEARCH * tech.reach['distance'] / 1000:g} um"
            else:
                distance = (f"the nearest {partition.declared} tap {graph.um_box(best[1].box)} in "
                            f"{best[1].where} is {best[0] / 1000:.3f} um away")
                if best[0] <= tech.reach["distance"]:
                    distance += ", and an nwell or the partition's edge stops the grow"
            findings.append(Finding("wells", "out of reach", f"diffusion {graph.um_box(box)} in "
                                    f"{owner(design, box)} ({partition.title}) lies beyond "
                                    f"{rule}'s {tech.reach['distance'] / 1000:g} um: {distance}", box))
    return findings


def grounds(design, nets):
    """Metal, contact and diffusion paths that join two declared supplies."""
    member, names, view = graph.components(design)
    supplies = set(nets.power) | set(nets.grounds)
    anchors = {}
    for (key, text), end in design.anchors.items():
        if key in member:
            anchors.setdefault((member[key], text), end)
    findings = []
    for number, texts in enumerate(names):
        joined = sorted(texts & supplies)
        for i, first in enumerate(joined):
            for second in joined[i + 1:]:
                both = {first, second} <= set(nets.grounds)
                kind = "bridge" if both else "short"
                shapes = graph.chain(design, view, anchors[(number, first)], anchors[(number, second)])
                count = f"{len(shapes)} shape{'' if len(shapes) == 1 else 's'}"
                findings.append(Finding("grounds", kind, f"{first} and {second} are joined by "
                                        f"{count}: " + "; ".join(shapes), chain=shapes))
    return findings
