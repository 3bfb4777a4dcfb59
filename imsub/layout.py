"""GDS reader."""

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk
import klayout.db as db

from imsub.errors import InputError


@dataclass
class Label:
    text: str
    layer: tuple
    x: int
    y: int


@dataclass
class Unit:
    """A cell placed in the top cell, flattened, in its own coordinates (nm)."""
    name: str
    regions: dict
    labels: list
    bbox: db.Box


@dataclass
class Instance:
    unit: str
    trans: db.Trans
    bbox: db.Box

    def where(self):
        origin = self.trans.disp
        parts = (["MX"] if self.trans.is_mirror() else []) + \
            ([f"R{self.trans.angle * 90}"] if self.trans.angle else [])
        turn = "".join(f" {part}" for part in parts)
        return f"{self.unit}{turn} at ({origin.x / 1000:.3f}, {origin.y / 1000:.3f})"


@dataclass
class Design:
    path: str
    top: str
    units: dict
    instances: list
    own: Unit
    kl_layout: object = None
    kl_top: object = None
    tech: object = None

    def flat(self, pair):
        """Every shape of one layer under the top cell, flattened."""
        index = self.kl_layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(self.kl_top.begin_shapes_rec(index))


def nm(value):
    return int(round(value * 1000))


def read_stream(path):
    """Both readings of a GDS file: klayout.db's, and gdstk's library.

    klayout reads first, because it refuses a damaged stream with a message of its own,
    while gdstk also prints its complaint to the process's standard error.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    for cell in layout.each_cell():
        if cell.is_ghost_cell():
            raise InputError(f"{path}: cell {cell.name} is placed and is not defined in the file")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise InputError(f"{path}: not a readable GDS file ({error})") from None
    return layout, library


def read_hierarchy(path, library, top):
    """Top cell and every cell by name, through gdstk."""
    if not math.isclose(library.precision / library.unit, 1e-3, rel_tol=1e-9) or \
            not math.isclose(library.unit, 1e-6, rel_tol=1e-9):
        raise InputError(f"{path}: database unit {library.precision:g} m in user unit "
                         f"{library.unit:g} m; Imsub reads 1 nm in 1 um only")
    cells = {cell.name: cell for cell in library.cells}
    if top is None:
        tops = library.top_level()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise InputError(f"{path}: {len(tops)} top cells ({names}); name one with --top")
        return tops[0], cells
    if top not in cells:
        raise InputError(f"{path}: no cell {top!r}")
    return cells[top], cells


def trans_of(path, reference):
    """klayout transformations of one gdstk reference, one for each repetition."""
    name = reference.cell if isinstance(reference.cell, str) else reference.cell.name
    if reference.magnification != 1:
        raise InputError(f"{path}: reference to {name} is magnified by {reference.magnification}")
    quarter = reference.rotation / (math.pi / 2)
    if not math.isclose(quarter, round(quarter), abs_tol=1e-9):
        raise InputError(f"{path}: reference to {name} is rotated by "
                         f"{math.degrees(reference.rotation):g} degrees, not a multiple of 90")
    rotation = int(round(quarter)) % 4
    x, y = reference.origin
    offsets = [(0.0, 0.0)]
    if reference.repetition.size > 0:
        offsets = reference.repetition.get_offsets()
    return name, [db.Trans(rotation, bool(reference.x_reflection), nm(x + dx), nm(y + dy))
                  for dx, dy in offsets]


def labels_of(cell, recursive):
    found = []
    for label in cell.get_labels(apply_repetitions=True, depth=None if recursive else 0):
        x, y = label.origin
        found.append(Label(label.text, (label.layer, label.texttype), nm(x), nm(y)))
    return found


def regions_of(layout, cell, tech, recursive, path):
    """Regions of every technology layer, with any layer that the kit does not know refused."""
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        iterator = cell.begin_shapes_rec(index) if recursive else None
        if recursive:
            region = db.Region(iterator)
        else:
            region = db.Region(cell.shapes(index))
        if region.is_empty():
            continue
        if pair not in tech.known:
            box = region.bbox()
            raise InputError(f"{path}: cell {cell.name} has shapes on layer {pair[0]}/{pair[1]}, "
                             f"which the kit does not define (near {box.left / 1000:.3f}, "
                             f"{box.bottom / 1000:.3f} um)")
        regions[pair] = region
    return regions


def read(path, tech, top=None):
    """Read a GDS file into its top cell's own shapes and one unit for each placed cell."""
    path = Path(path)
    layout, library = read_stream(path)
    top_cell, cells = read_hierarchy(path, library, top)
    if layout.dbu != 0.001:
        raise InputError(f"{path}: database unit {layout.dbu} um; Imsub reads 0.001 um only")
    kl_top = layout.cell(top_cell.name)

    # refuse references that Imsub cannot place, at any depth
    for cell in [top_cell, *top_cell.dependencies(True)]:
        for reference in getattr(cell, "references", []):
            trans_of(path, reference)

    # top cell's own shapes
    own_regions = regions_of(layout, kl_top, tech, False, path)
    own_box = db.Box()
    for region in own_regions.values():
        own_box += region.bbox()
    for label in labels_of(top_cell, False):
        own_box += db.Point(label.x, label.y)
    own = Unit(top_cell.name, own_regions, labels_of(top_cell, False), own_box)

    # one unit for each placed cell
    units, instances = {}, []
    for reference in top_cell.references:
        name, placements = trans_of(path, reference)
        if name not in cells:
            raise InputError(f"{path}: {top_cell.name} places cell {name}, which the file does not hold")
        if name not in units:
            kl_cell = layout.cell(name)
            regions = regions_of(layout, kl_cell, tech, True, path)
            box = db.Box()
            for region in regions.values():
                box += region.bbox()
            labels = labels_of(cells[name], True)
            units[name] = Unit(name, regions, labels, box)
        box = units[name].bbox
        for trans in placements:
            instances.append(Instance(name, trans, box.transformed(trans) if not box.empty() else box))
    return Design(str(path), top_cell.name, units, instances, own, layout, kl_top)
