"""Connectivity graph."""

import sys
from dataclasses import dataclass, field

import klayout.db as db
import networkx as nx

from imsub.errors import InputError
from imsub.index import GridIndex, overlap, touch

PROGRESS = 300


def box_of(shape):
    box = shape.bbox()
    return (box.left, box.bottom, box.right, box.top)


def um(value):
    return f"{value / 1000:.3f}"


def um_box(box):
    return "({:.3f}, {:.3f})-({:.3f}, {:.3f})".format(*(value / 1000 for value in box))


@dataclass
class Node:
    """One merged polygon of a conductor, or one cut."""
    layer: str
    cut: bool
    polygon: db.Polygon
    box: tuple


@dataclass
class TapContact:
    box: tuple
    node: int
    implant: str


class UnitGraph:
    """The shapes of one unit as a graph: conductors and cuts are nodes, overlaps are edges."""

    def __init__(self, unit, tech):
        self.name = unit.name
        self.nodes = []
        self.index = {}
        self.graph = nx.Graph()
        region = {}
        for layer, pair in tech.layers.items():
            region[layer] = unit.regions.get(pair, db.Region())

        # conductors, with active split by poly; shapes meeting at a corner stay apart
        poly = region["poly.drawing"].merged(True, 0)
        for conductor in tech.conductors:
            merged = db.Region()
            for layer in conductor.drawing:
                merged += region[layer]
            merged = merged.merged(True, 0)
            if conductor.name == "active":
                merged = (merged - poly).merged(True, 0)
            for polygon in merged.each():
                self.add(conductor.name, False, polygon)

        # cuts and the conductors that each joins
        for cut in tech.cuts:
            for polygon in region[cut.drawing].each():
                node = self.add(cut.name, True, polygon)
                for layer in cut.joins:
                    for other in self.find(layer, self.nodes[node].box):
                        if overlaps(polygon, self.nodes[other].polygon):
                            self.graph.add_edge(node, other)

        # tap contacts: licon on tap, under li1, with the implant that sets their kind
        self.taps = []
        tap = region["tap.drawing"]
        li1 = region["li1.drawing"]
        contacts = region["licon1.drawing"].merged() & tap & li1
        for polygon in contacts.each():
            box = box_of(polygon)
            active = [k for k in self.find("active", box)
                      if overlaps(polygon, self.nodes[k].polygon)]
            single = db.Region(polygon)
            implants = {kind for kind, layer in (("n", "nsdm.drawing"), ("p", "psdm.drawing"))
                        if not region[layer].overlapping(single).is_empty()}
            implant = implants.pop() if len(implants) == 1 else None
            if active:
                self.taps.append(TapContact(box, active[0], implant))

        # gates and the active pieces on either side
        self.gates = []
        for polygon in (region["diff.drawing"] & poly).merged().each():
            box = box_of(polygon)
            sides = [k for k in self.find("active", box) if touches(polygon, self.nodes[k].polygon)]
            self.gates.append((box, sides))

        # local components
        self.component = [0] * len(self.nodes)
        self.components = 0
        for number, members in enumerate(nx.connected_components(self.graph)):
            for k in members:
                self.component[k] = number
            self.components = number + 1
        for k in range(len(self.nodes)):
            if k not in self.graph:
                self.graph.add_node(k)
                self.component[k] = self.components
                self.components += 1

        # labels on conductors
        self.labels = []
        for label in unit.labels:
            layer = tech.label_layers.get(label.layer)
            if layer is None:
                continue
            node = self.at(layer, label.x, label.y)
            self.labels.append((label, layer, node))

    def add(self, layer, cut, polygon):
        box = box_of(polygon)
        self.nodes.append(Node(layer, cut, polygon, box))
        self.index.setdefault(layer, GridIndex()).insert(box, len(self.nodes) - 1)
        self.graph.add_node(len(self.nodes) - 1)
        return len(self.nodes) - 1

    def find(self, layer, box):
        if layer not in self.index:
            return []
        return self.index[layer].query(box)

    def at(self, layer, x, y):
        """The node of a conductor under a point, or None."""
        point = db.Point(x, y)
        for k in self.find(layer, (x, y, x, y)):
            if self.nodes[k].polygon.inside(point):
                return k
        return None


def overlaps(a, b):
    """True when two polygons share area."""
    if a.is_box() and b.is_box():
        return overlap(box_of(a), box_of(b))
    return not (db.Region(a) & db.Region(b)).is_empty()


def touches(a, b):
    """True when two polygons overlap or share a stretch of edge; a corner alone is no joint."""
    if a.is_box() and b.is_box():
        first, second = box_of(a), box_of(b)
        across = min(first[2], second[2]) - max(first[0], second[0])
        along = min(first[3], second[3]) - max(first[1], second[1])
        return across >= 0 and along >= 0 and (across > 0 or along > 0)
    return (db.Region(a) + db.Region(b)).merged(True, 0).count() == 1


def joined(node_a, polygon_a, node_b, polygon_b, tech_cuts):
    """True when two nodes of different units connect."""
    if {node_a.layer, node_b.layer} == {"active", "poly"}:
        # A gate drawn across two cells would need the devices split after joining.
        if overlaps(polygon_a, polygon_b):
            box = box_of(polygon_a if node_a.layer == "poly" else polygon_b)
            raise InputError(f"poly {um_box(box)} of one cell crosses the diffusion of another, "
                             f"and Imsub reads a transistor only within one cell")
        return False
    if not node_a.cut and not node_b.cut:
        return node_a.layer == node_b.layer and touches(polygon_a, polygon_b)
    if node_a.cut and node_b.cut:
        return False
    cut, other = (node_a, node_b) if node_a.cut else (node_b, node_a)
    if other.layer not in tech_cuts[cut.layer]:
        return False
    return overlaps(polygon_a, polygon_b)


@dataclass
class Placed:
    """A unit graph where it lies: an instance, or the top cell's own shapes (index -1)."""
    index: int
    graph: UnitGraph
    trans: db.Trans
    box: tuple
    where: str

    def global_box(self, box):
        return box_of(db.Box(*box).transformed(self.trans))


@dataclass
class Design:
    """The joined graph of a design."""
    layout: object
    tech: object
    placed: list
    graph: nx.Graph = field(default_factory=nx.Graph)
    names: dict = field(default_factory=dict)
    anchors: dict = field(default_factory=dict)
    stray: list = field(default_factory=list)


def progress(message, count):
    if count > PROGRESS:
        print(f"imsub: {message}", file=sys.stderr, flush=True)


def build(layout, tech, supplies):
    """Join the units of a design into one graph and name its components."""
    try:
        return join(layout, tech, supplies)
    except InputError as error:
        raise InputError(f"{layout.path}: {error}") from None


def join(layout, tech, supplies):
    cuts = {cut.name: cut.joins for cut in tech.cuts}
    graphs = {name: UnitGraph(unit, tech) for name, unit in layout.units.items()}
    own = UnitGraph(layout.own, tech)
    placed = [Placed(-1, own, db.Trans(), box_of(layout.own.bbox) if not layout.own.bbox.empty()
                     else (0, 0, 0, 0), "top cell")]
    for number, instance in enumerate(layout.instances):
        if instance.bbox.empty():
            continue
        placed.append(Placed(number, graphs[instance.unit], instance.trans, box_of(instance.bbox),
                             instance.where()))
    design = Design(layout, tech, placed)
    count = len(layout.instances)
    progress(f"read {count} instances of {len(graphs)} cells", count)

    # join neighbouring instances, once for each arrangement
    index = GridIndex()
    for k, item in enumerate(placed[1:], 1):
        index.insert(item.box, k)
    cache = {}
    for k, item in enumerate(placed[1:], 1):
        for m in index.query(item.box):
            if m <= k:
                continue
            other = placed[m]
            relative = item.trans.inverted() * other.trans
            key = (item.graph.name, other.graph.name, str(relative))
            if key not in cache:
                cache[key] = pairs(item, other, relative, cuts)
            for a, b in cache[key]:
                link(design, item, a, other, b)
    progress(f"joined instances in {len(cache)} arrangements", count)

    # join the top cell's shapes to every instance shape that they reach
    for a, node in enumerate(own.nodes):
        for m in index.query(node.box):
            other = placed[m]
            inverse = other.trans.inverted()
            polygon = node.polygon.transformed(inverse)
            local = box_of(polygon)
            for layer in candidates(node, cuts):
                for b in other.graph.find(layer, local):
                    if joined(node, polygon, other.graph.nodes[b], other.graph.nodes[b].polygon, cuts):
                        link(design, placed[0], a, other, b)

    # name components from labels: every top label, and supply labels of instances
    for label, layer, node in own.labels:
        target = (placed[0], node)
        if node is None:
            target = locate(design, index, layer, label.x, label.y)
        if target is None:
            design.stray.append((label.text, layer, label.x, label.y))
            continue
        name_node(design, target[0], target[1], label.text)
    for item in placed[1:]:
        for label, layer, node in item.graph.labels:
            if node is not None and label.text in supplies:
                name_node(design, item, node, label.text)
    return design


def candidates(node, cuts):
    """Layers of another unit that a node can join, or form a gate with."""
    if node.cut:
        return cuts[node.layer]
    gate = {"active": ["poly"], "poly": ["active"]}.get(node.layer, [])
    return [node.layer] + gate + [cut for cut, joins in cuts.items() if node.layer in joins]


def pairs(item, other, relative, cuts):
    """Node pairs that join two placed units, in their own numbering."""
    a_box, b_box = item.box, other.box
    window = (max(a_box[0], b_box[0]), max(a_box[1], b_box[1]),
              min(a_box[2], b_box[2]), min(a_box[3], b_box[3]))
    inverse = item.trans.inverted()
    local = box_of(db.Box(*window).transformed(inverse))
    found = []
    for a, node in enumerate(item.graph.nodes):
        if not touch(node.box, local):
            continue
        for layer in candidates(node, cuts):
            for b in other.graph.find(layer, box_of(db.Box(*node.box).transformed(relative.inverted()))):
                other_node = other.graph.nodes[b]
                polygon = other_node.polygon.transformed(relative)
                if joined(node, node.polygon, other_node, polygon, cuts):
                    found.append((a, b))
    return found


def key(item, node):
    return (item.index, item.graph.component[node])


def link(design, item, a, other, b):
    first, second = key(item, a), key(other, b)
    if first == second or design.graph.has_edge(first, second):
        return
    design.graph.add_edge(first, second, ends={first: (item.index, a), second: (other.index, b)})


def locate(design, index, layer, x, y):
    """The instance node under a point of the top cell."""
    for m in index.query((x, y, x, y)):
        item = design.placed[m]
        point = item.trans.inverted() * db.Point(x, y)
        node = item.graph.at(layer, point.x, point.y)
        if node is not None:
            return item, node
    return None


def name_node(design, item, node, text):
    target = key(item, node)
    design.graph.add_node(target)
    design.names.setdefault(target, set()).add(text)
    design.anchors.setdefault((target, text), (item.index, node))


def placed_by_index(design):
    return {item.index: item for item in design.placed}


def components(design, exclude=()):
    """Conductor components of the graph, and the supply names of each."""
    view = design.graph.subgraph(n for n in design.graph if n not in exclude and n[0] != "well")
    member = {}
    names = []
    for number, nodes in enumerate(nx.connected_components(view)):
        found = set()
        for n in nodes:
            member[n] = number
            found |= design.names.get(n, set())
        names.append(found)
    return member, names, view


def describe(design, placed, end):
    """One shape of a chain as text: layer, box in um and where it lies."""
    index, node = end
    item = placed[index]
    shape = item.graph.nodes[node]
    return f"{shape.layer} {um_box(item.global_box(shape.box))} in {item.where}"


def chain(design, view, start, stop):
    """The shapes from one anchor to another, through the graph."""
    placed = placed_by_index(design)
    path = nx.shortest_path(view, key(placed[start[0]], start[1]), key(placed[stop[0]], stop[1]))
    ends = [start]
    for first, second in zip(path, path[1:]):
        data = view.edges[first, second]["ends"]
        ends += [data[first], data[second]]
    ends.append(stop)
    shapes = []
    for entry, leave in zip(ends[::2], ends[1::2]):
        item = placed[entry[0]]
        local = nx.shortest_path(item.graph.graph, entry[1], leave[1])
        shapes += [describe(design, placed, (entry[0], k)) for k in local]
    return shapes


def check_labels(design, nets):
    """Refuse a nets file that names a net which labels no shape."""
    labelled = set()
    for texts in design.names.values():
        labelled |= texts
    missing = sorted(nets.names() - labelled)
    if missing:
        raise InputError(f"{nets.path}: net {', '.join(missing)} labels no shape of "
                         f"{design.layout.top} in {design.layout.path}")
