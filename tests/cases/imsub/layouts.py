"""Imsub unit case layouts."""

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MARKER = (81, 53)
NSDM = (93, 44)
PSDM = (94, 20)


def rect(cell, layer, x0, y0, x1, y1):
    """Add a box given in nm."""
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))


def tap(cell, x, y, net=None, implant=PSDM):
    """A tap whose licon spans (x, y) to (x + 170, y + 170), under an li1 pad."""
    rect(cell, TAP, x - 85, y - 85, x + 255, y + 255)
    if implant:
        rect(cell, implant, x - 210, y - 210, x + 380, y + 380)
    rect(cell, LICON, x, y, x + 170, y + 170)
    rect(cell, LI1, x - 85, y - 85, x + 255, y + 255)
    if net:
        label(cell, LI1_LABEL, net, x + 85, y + 85)


def device(cell, x0, y0, x1, y1):
    """A transistor: diffusion from x0 to x1 with one poly gate across its middle."""
    rect(cell, DIFF, x0, y0, x1, y1)
    middle = (x0 + x1) // 2
    rect(cell, POLY, middle - 75, y0 - 130, middle + 75, y1 + 130)


def library(*cells):
    result = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        result.add(cell)
    return result


def column_across_nwell(upper_tap=True):
    """A marked column crossed by an nwell band, with a gcfg tap in each substrate strip."""
    top = gdstk.Cell("column")
    rect(top, MARKER, 0, 0, 6000, 9000)
    rect(top, NWELL, -20000, 3000, 40000, 6000)

    # configuration devices and gcfg taps, one strip below and one above the band
    device(top, 2000, 1000, 3000, 1420)
    device(top, 2000, 7500, 3000, 7920)
    tap(top, 500, 1000, "gcfg")
    if upper_tap:
        tap(top, 500, 7500, "gcfg")

    # logic devices and VGND taps outside the marker
    device(top, 12000, 1000, 13000, 1420)
    device(top, 12000, 7500, 13000, 7920)
    tap(top, 10000, 1000, "VGND")
    tap(top, 10000, 7500, "VGND")

    # a pfet in the band and its VPWR tap
    device(top, 12000, 4000, 13000, 4420)
    tap(top, 10000, 4000, "VPWR", NSDM)
    return library(top)


def reach(offset, well=False):
    """A tap and a device whose far edge lies offset nm from the tap contact's centre."""
    top = gdstk.Cell("reach")
    if well:
        rect(top, NWELL, -2000, -2000, 20000, 2000)
        tap(top, 0, 0, "VPWR", NSDM)
        rect(top, LI1, 5000, 3000, 5300, 3300)
        label(top, LI1_LABEL, "VGND", 5100, 3100)
    else:
        tap(top, 0, 0, "VGND")
        rect(top, LI1, 5000, 3000, 5300, 3300)
        label(top, LI1_LABEL, "VPWR", 5100, 3100)
    right = 85 + offset
    device(top, right - 1000, 0, right, 420)
    return library(top)


def nearest(order):
    """A device out of reach of two VGND taps, 16 and 18 um from it, listed in either order."""
    top = gdstk.Cell("nearest")
    rect(top, LI1, 40000, 3000, 40300, 3300)
    label(top, LI1_LABEL, "VPWR", 40100, 3100)
    device(top, 0, 0, 1000, 420)
    taps = {16000: (16000 - 85, 100), 18000: (1000 - 18000 - 85, 100)}
    for distance in order:
        x, y = taps[distance]
        tap(top, x, y, "VGND")
    return library(top)


def grounds_pair(bridge=None):
    """A gcfg tap under a marker and a VGND tap outside it, joined as asked."""
    top = gdstk.Cell("pair")
    rect(top, MARKER, 0, 0, 3000, 3000)
    tap(top, 1000, 1000, "gcfg")
    tap(top, 5000, 1000, "VGND")
    rect(top, LI1, 5000, 5000, 5300, 5300)
    label(top, LI1_LABEL, "VPWR", 5100, 5100)
    if bridge == "li1":
        rect(top, LI1, 1000, 1000, 5170, 1170)
    elif bridge == "diffusion":
        rect(top, DIFF, 900, 2000, 4970, 2420)
        rect(top, LICON, 1000, 2125, 1170, 2295)
        rect(top, LI1, 1000, 1000, 1170, 2300)
        rect(top, LICON, 4700, 2125, 4870, 2295)
        rect(top, LI1, 4700, 1000, 4870, 2300)
        rect(top, LI1, 4700, 1000, 5170, 1170)
    return library(top)


def strap_cell():
    """A configuration cell: a device, a gcfg p-tap and its stack up to a met2 strap."""
    cell = gdstk.Cell("cfgcell")
    device(cell, 2000, 500, 3000, 920)
    tap(cell, 500, 500)
    rect(cell, MCON, 500, 500, 670, 670)
    rect(cell, MET1, 400, 400, 770, 770)
    rect(cell, VIA, 510, 510, 660, 660)
    rect(cell, MET2, 440, 70, 740, 2650)
    return cell


def jumper(joined=True):
    """Two configuration cells, one above the other, with straps that a top-cell jumper joins."""
    cell = strap_cell()
    top = gdstk.Cell("jumper")
    top.add(gdstk.Reference(cell, (0, 0)))
    top.add(gdstk.Reference(cell, (0, 2.72)))
    rect(top, MARKER, 0, 0, 4000, 5440)
    label(top, MET2_LABEL, "gcfg", 590, 1000)
    if joined:
        rect(top, MET2, 440, 2580, 740, 2860)
    tap(top, 6000, 500, "VGND")
    rect(top, LI1, 6000, 4000, 6300, 4300)
    label(top, LI1_LABEL, "VPWR", 6100, 4100)
    return library(top, cell)


def inner_bridge(bridge=True):
    """A cell with a gcfg pad and a VGND rail inside it, bridged by met1 in the top cell."""
    cell = gdstk.Cell("railcell")
    rect(cell, MET1, 0, -240, 5000, 240)
    label(cell, MET1_LABEL, "VGND", 2500, 0)
    tap(cell, 4000, 300)
    rect(cell, MCON, 4000, 300, 4170, 470)
    rect(cell, MET1, 3900, 100, 4270, 570)
    tap(cell, 1000, 1300, "gcfg")
    rect(cell, MCON, 1000, 1300, 1170, 1470)
    rect(cell, MET1, 900, 1200, 1270, 1570)
    top = gdstk.Cell("inner")
    top.add(gdstk.Reference(cell, (0, 0)))
    rect(top, MARKER, 500, 800, 2000, 2000)
    label(top, LI1_LABEL, "gcfg", 1085, 1385)
    rect(top, LI1, 5500, 3000, 5800, 3300)
    label(top, LI1_LABEL, "VPWR", 5600, 3100)
    if bridge:
        rect(top, MET1, 1000, 200, 1170, 1300)
    return library(top, cell)


def implant(drawn):
    """A pfet in an nwell whose only tap carries the given implant."""
    top = gdstk.Cell("implant")
    rect(top, NWELL, -2000, -2000, 6000, 2000)
    tap(top, 0, 0, "VPWR", drawn)
    device(top, 2000, 0, 3000, 420)
    tap(top, 0, 4000, "VGND")
    return library(top)


def corner_wells():
    """Two nwells that meet only at a corner, each with a pfet, and an n-tap in one."""
    top = gdstk.Cell("corner")
    rect(top, NWELL, 0, 0, 3000, 3000)
    rect(top, NWELL, 3000, 3000, 6000, 6000)
    tap(top, 500, 500, "VPWR", NSDM)
    device(top, 1500, 1000, 2500, 1420)
    device(top, 4000, 4000, 5000, 4420)
    tap(top, 8000, 500, "VGND")
    return library(top)


def split_gate():
    """An nfet whose diffusion is in a placed cell and whose poly is in the top cell."""
    cell = gdstk.Cell("diffusion")
    rect(cell, DIFF, 0, 0, 1000, 420)
    top = gdstk.Cell("split")
    top.add(gdstk.Reference(cell, (0, 0)))
    rect(top, POLY, 425, -130, 575, 550)
    tap(top, 3000, 100, "VGND")
    return library(top, cell)


# placement cases: slices of one site height with rails, nwell and boundary

BOUNDARY = (235, 4)
HEIGHT = 2720


def slice_cell(name, width, rail_drop=0, nwell_from=0, strap=None):
    """A slice with rails on its edges, an nwell over its upper half and its boundary.

    rail_drop lowers the bottom rail, nwell_from starts the nwell that far from the left
    edge, and strap draws a gcfg met2 strap at that x, 0.07 um inside the top and bottom.
    """
    cell = gdstk.Cell(name)
    rect(cell, BOUNDARY, 0, 0, width, HEIGHT)
    rect(cell, MET1, 0, -240 - rail_drop, width, 240 - rail_drop)
    rect(cell, MET1, 0, HEIGHT - 240, width, HEIGHT + 240)
    rect(cell, NWELL, nwell_from, 1360, width, HEIGHT + 190)
    if strap is not None:
        rect(cell, MET2, strap, 70, strap + 280, HEIGHT - 70)
        label(cell, MET2_LABEL, "gcfg", strap + 140, HEIGHT // 2)
    return cell


def place(top, cell, x, y, mirror=False):
    """Place a cell in N, or in FS when mirrored, with its boundary's lower left at (x, y) nm."""
    origin_y = y + HEIGHT if mirror else y
    top.add(gdstk.Reference(cell, (x / 1000, origin_y / 1000), x_reflection=mirror))


def row(*placements, name="row"):
    """A top cell holding the given (cell, x, y[, mirror]) placements."""
    top = gdstk.Cell(name)
    cells = {}
    for cell, x, y, *mirror in placements:
        place(top, cell, x, y, *mirror)
        cells[cell.name] = cell
    return library(top, *cells.values())
