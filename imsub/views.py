"""Views check: a cell's LEF and CDL against its GDS."""

import klayout.db as db

from imsub import graph
from imsub.checks import Finding
from imsub.errors import InputError
from imsub.graph import um
from imsub.layout import Label, Unit

# LEF layers of the body pins, with the kit's label layer of each
BODY_LAYERS = {"nwell": ("nwell.drawing", "nwell.label"), "pwell": (None, "pwell.label")}
GROUP_DIRECTIONS = {"inputs": ("INPUT",), "outputs": ("OUTPUT", "OUTPUT TRISTATE"),
                    "inouts": ("INOUT", "FEEDTHRU")}


def box_text(box):
    return graph.um_box((box.left, box.bottom, box.right, box.top))


def area_text(region):
    return f"{region.area() / 1e6:.4f} um2"


def flat_labels(design):
    """Every label under the top cell, in the top cell's coordinates."""
    labels = []
    layout, top = design.kl_layout, design.kl_top
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * shape.text_pos
                labels.append(Label(shape.text_string, (info.layer, info.datatype), point.x, point.y))
            iterator.next()
    return labels


def flat_unit(design, tech):
    """The top cell flattened into one unit."""
    regions = {}
    for pair in set(tech.layers.values()) | set(tech.outline):
        region = design.flat(pair)
        if not region.is_empty():
            regions[pair] = region
    box = db.Box()
    for region in regions.values():
        box += region.bbox()
    return Unit(design.top, regions, flat_labels(design), box)


def holds(region, point):
    """True when a point lies in a region or on its edge."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not (region & probe).is_empty()


def shape_region(points, shift):
    dx, dy = shift
    return db.Region(db.Polygon([db.Point(x + dx, y + dy) for x, y in points]))


def layer_regions(shapes, shift):
    """Shapes of a PIN or OBS by LEF layer, as merged regions in GDS coordinates."""
    regions = {}
    for layer, points in shapes:
        regions.setdefault(layer, db.Region())
        regions[layer] += shape_region(points, shift)
    return {layer: region.merged() for layer, region in regions.items()}


class Views:
    """The views check of one cell."""

    def __init__(self, design, nets, macro, subckt, tech):
        if nets.template is None:
            raise InputError(f"{nets.path}: no [views] section, which the views check reads "
                             f"(site, ports, body)")
        self.design, self.nets, self.macro, self.subckt, self.tech = design, nets, macro, subckt, tech
        self.template = nets.template
        self.cell = design.top
        self.unit = flat_unit(design, tech)
        self.graph = graph.UnitGraph(self.unit, tech)
        # LEF coordinates less the FOREIGN offset are the GDS cell's
        self.shift = (-macro.foreign[1], -macro.foreign[2]) if macro.foreign else (0, 0)
        self.findings = []
        self.pwell_labels = {}
        self.outline = None
        self.drawing = {conductor.name: conductor.drawing[0] for conductor in tech.conductors
                        if conductor.name != "active"}
        self.cuts = {cut.name for cut in tech.cuts}
        for _, shapes in self.lef_shapes():
            for layer, _ in shapes:
                if layer not in self.drawing and layer not in self.cuts and layer not in BODY_LAYERS:
                    raise InputError(f"{self.lef_file()}: MACRO {macro.name} has a shape on LEF layer "
                                     f"{layer}, which Imsub does not know")
        self.metals = [layer for layer in self.drawing if layer != "poly"]

    def lef_file(self):
        return self.macro.where or "LEF"

    def lef_shapes(self):
        for name, pin in self.macro.pins.items():
            yield name, pin.shapes
        yield None, self.macro.obstructions

    def drawn(self, layer):
        return self.unit.regions.get(self.tech.gds(layer), db.Region()).merged()

    def add(self, kind, message, box=None):
        box = None if box is None else (box.left, box.bottom, box.right, box.top)
        self.findings.append(Finding("views", kind, f"{self.cell}: {message}", box))

    def run(self):
        self.size()
        self.site_and_class()
        self.pins_on_metal()
        self.labels_with_pins()
        self.covered()
        self.ports()
        return self.findings

    # LEF SIZE and ORIGIN against the prBoundary
    def size(self):
        pair, region = self.tech.outline[0], db.Region()
        for pair in self.tech.outline:
            region = self.unit.regions.get(pair, db.Region()).merged()
            if not region.is_empty():
                break
        name = "prBoundary" if pair == self.tech.gds("prBoundary.boundary") else f"outline {pair[0]}/{pair[1]}"
        width, height = self.macro.size
        expected = db.Box(*self.macro.gds_box())
        if region.count() != 1 or not next(region.each()).is_box():
            drawn = "no prBoundary or outline" if region.is_empty() else \
                f"a {name} of {region.count()} polygon{'' if region.count() == 1 else 's'} and not one box"
            self.add("size", f"{drawn}, so LEF SIZE {um(width)} BY {um(height)} has no boundary to match")
            return
        drawn = next(region.each()).bbox()
        self.outline = drawn
        if drawn != expected:
            self.add("size", f"LEF SIZE {um(width)} BY {um(height)} with ORIGIN "
                             f"{um(self.macro.origin[0])} {um(self.macro.origin[1])} gives "
                             f"{box_text(expected)}, and the {name} is {box_text(drawn)}", drawn)

    # SITE against the template, CLASS against what the cell holds
    def site_and_class(self):
        if self.macro.site != self.template.site:
            self.add("site", f"LEF SITE {self.macro.site or 'none'}, and the template's site is "
                             f"{self.template.site}")
        declared = (self.macro.macro_class or "none").split()
        wanted = self.template.macro_class
        if declared[0] != wanted:
            self.add("class", f"LEF CLASS {' '.join(declared)}, and the template's class is {wanted}")
            return
        subclass = declared[1] if len(declared) > 1 else None
        if self.graph.gates:
            if subclass == "WELLTAP":
                self.add("class", f"LEF CLASS {' '.join(declared)}, and a cell with devices is no WELLTAP")
        else:
            expected = "WELLTAP" if self.graph.taps else "SPACER"
            held = "taps and no devices" if self.graph.taps else "no devices and no taps"
            if subclass != expected:
                self.add("class", f"LEF CLASS {' '.join(declared)}, and a cell with {held} is "
                                  f"CLASS {wanted} {expected}")

    # each PIN shape on drawn material of its own net
    def pins_on_metal(self):
        labelled = {}
        for label, layer, node in self.graph.labels:
            if node is not None:
                labelled.setdefault(label.text, set()).add(self.graph.component[node])
        for name, pin in self.macro.pins.items():
            if not pin.shapes:
                self.add("pin without shape", f"pin {name} has no PORT shape")
            for layer, points in pin.shapes:
                shape = shape_region(points, self.shift)
                box = shape.bbox()
                if layer in BODY_LAYERS:
                    self.body_shape(name, layer, shape)
                    continue
                if layer in self.cuts:
                    continue
                outside = shape - self.drawn(self.drawing[layer])
                if not outside.is_empty():
                    self.add("pin off metal", f"pin {name}: {layer} shape {box_text(box)} has "
                                              f"{area_text(outside)} outside drawn {layer}, within "
                                              f"{box_text(outside.bbox())}", outside.bbox())
                    continue
                under = {self.graph.component[k] for k in self.graph.find(layer, graph.box_of(box))
                         if graph.overlaps(next(shape.each()), self.graph.nodes[k].polygon)}
                if not under & labelled.get(name, set()):
                    others = sorted(text for text, parts in labelled.items() if parts & under and text != name)
                    if others:
                        self.add("pin on other net", f"pin {name}: {layer} shape {box_text(box)} lies on "
                                                     f"drawn {layer} of {', '.join(others)}", box)
                    else:
                        self.add("pin not joined", f"pin {name}: {layer} shape {box_text(box)} lies on "
                                                   f"drawn {layer} that no label {name} joins", box)

    def body_shape(self, name, layer, shape):
        """A PIN on nwell lies on drawn nwell that its label names; one on pwell has no drawn layer."""
        drawing, label_layer = BODY_LAYERS[layer]
        box = shape.bbox()
        label_pair = self.tech.gds(label_layer)
        points = [db.Point(label.x, label.y) for label in self.unit.labels
                  if label.layer == label_pair and label.text == name]
        nwell = self.drawn("nwell.drawing")
        if drawing is not None:
            outside = shape - nwell
            if not outside.is_empty():
                self.add("pin off metal", f"pin {name}: nwell shape {box_text(box)} has "
                                          f"{area_text(outside)} outside drawn nwell, within "
                                          f"{box_text(outside.bbox())}", outside.bbox())
                return
            pieces = [polygon for polygon in nwell.each() if not (db.Region(polygon) & shape).is_empty()]
            if not any(holds(db.Region(polygon), point) for polygon in pieces for point in points):
                self.add("pin not joined", f"pin {name}: nwell shape {box_text(box)} lies on drawn nwell "
                                           f"that no {label_layer} text {name} names", box)
            return
        # pwell: no drawn pwell, so the shape keeps off nwell and holds its net's pwell label
        over = shape & nwell
        if not over.is_empty():
            self.add("pin off metal", f"pin {name}: pwell shape {box_text(box)} has {area_text(over)} "
                                      f"over drawn nwell, within {box_text(over.bbox())}", over.bbox())
        elif self.outline is not None and (shape & db.Region(self.outline)).is_empty():
            self.add("pin off metal", f"pin {name}: pwell shape {box_text(box)} lies outside the cell's "
                                      f"outline {box_text(self.outline)}", box)
        self.pwell_labels.setdefault(name, []).append(shape)

    # every labelled net has a PIN
    def labels_with_pins(self):
        named = {}
        layers = dict(self.tech.label_layers)
        for body, (_, label_layer) in BODY_LAYERS.items():
            layers[self.tech.gds(label_layer)] = body
        for label in self.unit.labels:
            layer = layers.get(label.layer)
            if layer is not None:
                named.setdefault(label.text, (layer, label))
        for text, (layer, label) in sorted(named.items()):
            if text not in self.macro.pins:
                self.add("no pin", f"net {text} is labelled on {layer} at ({um(label.x)}, {um(label.y)}) "
                                   f"and the LEF has no PIN {text}",
                         db.Box(label.x, label.y, label.x, label.y))
        # a pwell PIN holds its own pwell label
        pair = self.tech.gds("pwell.label")
        for name, shapes in self.pwell_labels.items():
            points = [db.Point(label.x, label.y) for label in self.unit.labels
                      if label.layer == pair and label.text == name]
            region = db.Region()
            for shape in shapes:
                region += shape
            region = region.merged()
            if not any(holds(region, point) for point in points):
                self.add("pin not joined", f"pin {name}: its pwell shapes {box_text(region.bbox())} hold "
                                           f"no pwell.label {name}", region.bbox())

    # drawn metal under no PIN or OBS
    def covered(self):
        cover = {}
        for _, shapes in self.lef_shapes():
            for layer, region in layer_regions(shapes, self.shift).items():
                cover.setdefault(layer, db.Region())
                cover[layer] += region
        for layer in self.metals:
            bare = (self.drawn(self.drawing[layer]) - cover.get(layer, db.Region()).merged()).merged()
            if not bare.is_empty():
                first = min(bare.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
                self.add("uncovered metal", f"{layer}: {area_text(bare)} in {bare.count()} "
                                            f"piece{'' if bare.count() == 1 else 's'} under no PIN or OBS, "
                                            f"the first at {box_text(first.bbox())}", first.bbox())

    def expected_order(self):
        """The LEF's pins in the template's port order."""
        order, placed = [], set()
        for word in self.template.ports:
            if word in GROUP_DIRECTIONS:
                for name, pin in self.macro.pins.items():
                    if (not pin.supply and pin.direction in GROUP_DIRECTIONS[word]
                            and name not in placed):
                        order.append(name)
                        placed.add(name)
            elif word in self.macro.pins and word not in placed:
                order.append(word)
                placed.add(word)
        left = [name for name in self.macro.pins if name not in placed]
        return order, left

    # the .subckt line against the LEF's pins and the template
    def ports(self):
        line = list(self.subckt.ports)
        where = f".subckt line ({self.subckt.path}:{self.subckt.line})"
        for name in self.macro.pins:
            if name not in line:
                self.add("ports", f"{where} lacks {name}, which the LEF has")
        for name in line:
            if name not in self.macro.pins:
                self.add("ports", f"{where} has {name}, which the LEF lacks")
        if self.graph.gates:
            for name in self.template.body:
                if name not in self.macro.pins and name not in line:
                    self.add("body", f"the cell has devices, and neither the LEF nor the {where} "
                                     f"has the body pin {name}")
        order, left = self.expected_order()
        if left:
            self.add("port order", f"the template's port order places no {', '.join(left)}")
        common = [name for name in line if name in order]
        wanted = [name for name in order if name in line]
        if common != wanted:
            self.add("port order", f"{where} reads {' '.join(common)}, and the template's order is "
                                   f"{' '.join(wanted)}")


def views(design, nets, macro, subckt, tech):
    """Run the views check on the top cell of a design."""
    return Views(design, nets, macro, subckt, tech).run()
