"""Layout primitives for the slice generator."""

import gdstk

PIN_LAYERS = {"li1": "li1_pin", "met1": "met1_pin", "met2": "met2_pin"}
LABEL_LAYERS = {"li1": "li1_label", "met1": "met1_label", "met2": "met2_label"}


class DrawError(ValueError):
    """A shape that the generator refuses to draw."""


class Layout:
    """Rectangles and labels of one cell, in integer nm."""

    def __init__(self, name, rules):
        self.name = name
        self.rules = rules
        self.grid = int(round(rules.grid * 1000))
        self.shapes = []
        self.labels = []
        self.pins = []
        self.extra_layers = {"pwell_pin": (122, 16), "nwell_pin": (64, 16)}

    def snap_check(self, *values):
        for value in values:
            if value % self.grid:
                raise DrawError(f"{self.name}: coordinate {value} nm is off the {self.grid} nm grid")

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if x0 == x1 or y0 == y1:
            raise DrawError(f"{self.name}: empty {layer} rectangle at ({x0}, {y0})")
        self.snap_check(x0, y0, x1, y1)
        self.shapes.append((layer, (x0, y0, x1, y1), net))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.snap_check(int(x), int(y))
        self.labels.append((layer, text, int(x), int(y)))

    def pin(self, layer, net, x0, y0, x1, y1, direction, use="SIGNAL"):
        """Draw a pin shape on its metal, with pin purpose and a label."""
        box = self.rect(layer, x0, y0, x1, y1, net)
        self.rect(PIN_LAYERS[layer], *box, net)
        x = (box[0] + box[2]) // 2
        y = (box[1] + box[3]) // 2
        self.label(LABEL_LAYERS[layer], net, x - x % self.grid, y - y % self.grid)
        self.pins.append((net, layer, box, direction, use))
        return box

    def layer_pair(self, layer):
        if layer in self.extra_layers:
            return self.extra_layers[layer]
        return self.rules.layer(layer)

    def to_cell(self):
        cell = gdstk.Cell(self.name)
        for layer, (x0, y0, x1, y1), _ in self.shapes:
            number, datatype = self.layer_pair(layer)
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
        for layer, text, x, y in self.labels:
            number, datatype = self.layer_pair(layer)
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        return cell

    def boxes(self, layer):
        return [box for name, box, _ in self.shapes if name == layer]


def write_gds(cells, path):
    """Write cells to a GDS file with fixed timestamps, so builds are byte-identical."""
    library = gdstk.Library("imsub", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path), timestamp=__import__("datetime").datetime(2000, 1, 1))
