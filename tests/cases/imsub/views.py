"""Imsub pins and views case slices."""

import math
from dataclasses import dataclass, field

import gdstk

from layouts import BOUNDARY, DIFF, HEIGHT, LI1, LI1_LABEL, LICON, MET1, MET1_LABEL, MET2, MET2_LABEL
from layouts import NWELL, POLY, PSDM, TAP, label, library, rect

NWELL_LABEL = (64, 5)
PWELL_LABEL = (64, 59)
DRAWN = {"li1": LI1, "met1": MET1, "met2": MET2}
LABELS = {"li1": LI1_LABEL, "met1": MET1_LABEL, "met2": MET2_LABEL}

# kit rails and wells, as the hd cells draw them
RAIL = 240
NWELL_BOTTOM = 1305
NWELL_TOP = 2910
NWELL_OVERHANG = 190

# default slice: four 0.46 um sites, with two li1 inputs and a met1 output on the tracks
WIDTH = 1840
SITE_WIDTH = 460
PIN_A = (145, 680, 315, 1360)
PIN_B = (605, 680, 775, 1360)
# met1 around a via at the on-grid point (1.150, 1.190), enclosed by exactly 0.055 and 0.085 um
PIN_Y = (1020, 1030, 1280, 1350)
DEVICE = (1450, 300, 1750, 720)
TAP_AT = (1300, 500)


@dataclass
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"
    shapes: list = field(default_factory=list)  # (LEF layer, box in nm)


@dataclass
class Case:
    """One slice: what its GDS draws and what its LEF states, kept apart so either can be changed."""
    name: str = "case"
    width: int = WIDTH
    height: int = HEIGHT
    site: str | None = "slice"
    site_width: int = SITE_WIDTH
    macro_class: str = "CORE"
    symmetry: str = "X Y"
    origin: tuple = (0, 0)
    size: tuple | None = None  # LEF SIZE when it differs from the width and height
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)  # (LEF layer, box)
    shapes: list = field(default_factory=list)  # (GDS layer, box)
    labels: list = field(default_factory=list)  # (GDS layer, text, x, y)
    boundary: bool = True

    def pin(self, name):
        return next(pin for pin in self.pins if pin.name == name)

    def drop_pin(self, name):
        self.pins = [pin for pin in self.pins if pin.name != name]

    def drop_label(self, text):
        self.labels = [entry for entry in self.labels if entry[1] != text]

    def ports(self):
        return [pin.name for pin in self.pins]


def add_pin(case, name, direction, layer, box, labelled=True, use="SIGNAL"):
    """Draw a pin shape, label it at its centre and state it in the LEF."""
    found = [pin for pin in case.pins if pin.name == name]
    pin = found[0] if found else Pin(name, direction, use)
    if not found:
        case.pins.append(pin)
    pin.shapes.append((layer, box))
    case.shapes.append((DRAWN[layer], box))
    if labelled:
        case.labels.append((LABELS[layer], name, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
    return pin


def frame(width=WIDTH, site_width=SITE_WIDTH, name="case"):
    """Boundary, met1 rails, nwell and the two body pins, with no signal pin."""
    case = Case(name=name, width=width, site_width=site_width)
    add_pin(case, "VGND", "INOUT", "met1", (0, -RAIL, width, RAIL), use="GROUND")
    add_pin(case, "VPWR", "INOUT", "met1", (0, HEIGHT - RAIL, width, HEIGHT + RAIL), use="POWER")

    # nwell, and its PIN on LEF layer nwell
    nwell = (-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP)
    case.shapes.append((NWELL, nwell))
    case.labels.append((NWELL_LABEL, "VPB", width // 2, 2000))
    vpb = Pin("VPB", "INOUT", "POWER", [("nwell", nwell)])

    # pwell has no drawn layer, only its label
    vnb = Pin("VNB", "INOUT", "GROUND", [("pwell", (0, 0, width, NWELL_BOTTOM))])
    case.labels.append((PWELL_LABEL, "VNB", width // 2, 600))

    # supplies in the template's order, after the signal pins added later
    vgnd, vpwr = case.pins
    case.pins = [vgnd, vnb, vpb, vpwr]
    return case


def add_signal(case, name, direction, layer, box, labelled=True):
    """A signal pin placed ahead of the supply pins in the LEF."""
    pin = add_pin(case, name, direction, layer, box, labelled)
    case.pins.remove(pin)
    signals = [entry for entry in case.pins if entry.use == "SIGNAL"]
    case.pins.insert(len(signals), pin)
    return pin


def add_device(case, box=DEVICE):
    """A transistor: diffusion with one poly gate across its middle."""
    x0, y0, x1, y1 = box
    middle = (x0 + x1) // 2
    case.shapes.append((DIFF, box))
    case.shapes.append((POLY, (middle - 75, y0 - 130, middle + 75, y1 + 130)))


def add_tap(case, at=TAP_AT):
    """A p-tap whose li1 pad the LEF covers with an OBS."""
    x, y = at
    pad = (x - 85, y - 85, x + 255, y + 255)
    case.shapes += [(TAP, pad), (PSDM, (x - 210, y - 210, x + 380, y + 380)),
                    (LICON, (x, y, x + 170, y + 170)), (LI1, pad)]
    case.obstructions.append(("li1", pad))


def basic(device=True):
    """The default slice: inputs A and B on li1, output Y on met1, and one device."""
    case = frame()
    add_signal(case, "A", "INPUT", "li1", PIN_A)
    add_signal(case, "B", "INPUT", "li1", PIN_B)
    add_signal(case, "Y", "OUTPUT", "met1", PIN_Y)
    if device:
        add_device(case)
    return case


# writers

def draw(case, cell):
    """Add a case's drawn shapes and labels to a gdstk cell."""
    if case.boundary:
        rect(cell, BOUNDARY, 0, 0, case.width, case.height)
    for layer, box in case.shapes:
        rect(cell, layer, *box)
    for layer, text, x, y in case.labels:
        label(cell, layer, text, x, y)


def write_gds(case, path):
    cell = gdstk.Cell(case.name)
    draw(case, cell)
    library(cell).write_gds(str(path))
    return path


# placements of the array top cell: rotation in quarter turns, x reflection, origin corner
TURNS = {"N": (0, False, (0, 0)), "FS": (0, True, (0, 1)), "FN": (2, True, (1, 0)),
         "S": (2, False, (1, 1)), "R90": (1, False, (1, 0))}


def write_array(case, placements, path, top="array"):
    """A top cell placing the case slice at (x, y, orientation), the box's lower left at (x, y) nm."""
    cell = gdstk.Cell(case.name)
    draw(case, cell)
    holder = gdstk.Cell(top)
    for x, y, orientation in placements:
        turns, mirror, (right, up) = TURNS[orientation]
        across = case.height if turns == 1 else case.width
        origin = (x + right * across, y + up * case.height)
        holder.add(gdstk.Reference(cell, (origin[0] / 1000, origin[1] / 1000),
                                   rotation=turns * math.pi / 2, x_reflection=mirror))
    library(holder, cell).write_gds(str(path))
    return path


def um(value):
    return f"{value / 1000:.3f}"


def rect_line(box):
    return "RECT " + " ".join(um(value) for value in box) + " ;"


def geometry(shapes, indent):
    """LAYER and RECT lines, one LAYER line for each run of shapes on one layer."""
    lines, layer = [], None
    for name, box in shapes:
        if name != layer:
            lines.append(f"{indent}LAYER {name} ;")
            layer = name
        lines.append(f"{indent}  {rect_line(box)}")
    return lines


def lef(case, extra=""):
    """LEF text of the case's SITE and macro, and any extra text before END LIBRARY."""
    width, height = case.size or (case.width, case.height)
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    if case.site:
        lines += [f"SITE {case.site}", "  CLASS CORE ;", "  SYMMETRY Y ;",
                  f"  SIZE {um(case.site_width)} BY {um(case.height)} ;", f"END {case.site}"]
    lines += [f"MACRO {case.name}", f"  CLASS {case.macro_class} ;", f"  FOREIGN {case.name} ;",
              f"  ORIGIN {um(case.origin[0])} {um(case.origin[1])} ;",
              f"  SIZE {um(width)} BY {um(height)} ;", f"  SYMMETRY {case.symmetry} ;"]
    if case.site:
        lines.append(f"  SITE {case.site} ;")
    for pin in case.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;",
                  "    PORT", *geometry(pin.shapes, "      "), "    END", f"  END {pin.name}"]
    if case.obstructions:
        lines += ["  OBS", *geometry(case.obstructions, "    "), "  END"]
    lines.append(f"END {case.name}")
    return "\n".join(lines) + "\n" + extra + "END LIBRARY\n"


def write_lef(case, path, **options):
    path.write_text(lef(case, **options))
    return path


def cdl(name, ports):
    """A .subckt with the given port order around one transistor."""
    inputs = [port for port in ports if port not in ("VGND", "VNB", "VPB", "VPWR")]
    gate = inputs[0] if inputs else "VGND"
    return (f"* {name}: case slice\n"
            f".subckt {name} {' '.join(ports)}\n"
            f"XMN0 net1 {gate} VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            f".ends {name}\n")


TEMPLATE = '''
[views]
site = "slice"
class = "CORE"
ports = ["inputs", "outputs", "VGND", "VNB", "VPB", "VPWR"]
body = ["VPB", "VNB"]
'''


def nets(site_width=SITE_WIDTH, placement=True, views=True, template=TEMPLATE):
    """Nets file text: supplies, wells, the site and the slice template."""
    text = '[supplies]\npower = ["VPWR"]\ngrounds = ["VGND"]\n\n[wells]\nnwell = "VPWR"\nsubstrate = "VGND"\n'
    if placement:
        text += f"\n[placement]\nsite = [{um(site_width)}, {um(HEIGHT)}]\n"
    if views:
        text += template
    return text
