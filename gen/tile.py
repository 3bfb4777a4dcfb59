"""Tile arrays from built slices."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk

from gen import cells, lef, rules
from gen.antenna import CONDUCTORS, CUTS, pin_areas
from gen.antenna import reach as connected
from gen.draw import LABEL_LAYERS, Layout, write_gds
from gen.template import Stack

TABLE = Path(__file__).with_name("tiles.toml")
ORIENTATIONS = ("N", "FS")
CONFIG_TAP = "tap_cfg_1"
RAILS = ("VGND", "VPWR")
ARRAY_FILLER = "fill_3"
ARRAY_LATCH = "cfg_latch_1"


class TileError(ValueError):
    """A composition that cannot be tiled."""


@dataclass
class Composition:
    name: str
    column: tuple | None
    rows: list
    source: str = "gen/tiles.toml"


@dataclass
class Placed:
    instance: str
    cell: str
    row: int
    orientation: str
    x: int
    y: int

    def box(self, box, height):
        """A box of the slice in tile coordinates."""
        x0, y0, x1, y1 = box
        if self.orientation == "N":
            return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)
        return (self.x + x0, self.y + height - y1, self.x + x1, self.y + height - y0)

    def point(self, x, y, height):
        return (self.x + x, self.y + (y if self.orientation == "N" else height - y))


def load(path=TABLE):
    """Read the composition table."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TileError(f"{path}: {error}") from None
    return {name: parse(name, entry, path) for name, entry in table.items()}


def parse(name, entry, path="table"):
    """One composition from its table entry."""
    if not isinstance(entry, dict) or set(entry) - {"column", "rows"} or "rows" not in entry:
        raise TileError(f"{path}: {name} needs rows, and may have a column, and nothing else")
    column = entry.get("column")
    if column is not None:
        if (not isinstance(column, list) or len(column) != 2
                or not all(isinstance(site, int) for site in column)):
            raise TileError(f"{path}: {name}: column must be two whole site numbers")
        column = tuple(column)
    rows = []
    for index, row in enumerate(entry["rows"], 1):
        if not isinstance(row, dict) or set(row) != {"orientation", "slices"}:
            raise TileError(f"{path}: {name} row {index} needs exactly orientation and slices")
        slices = []
        for text in row["slices"]:
            words = text.split() if isinstance(text, str) else []
            if len(words) != 2:
                raise TileError(f"{path}: {name} row {index}: {text!r} is not 'INSTANCE CELL'")
            slices.append(tuple(words))
        if not slices:
            raise TileError(f"{path}: {name} row {index} has no slices")
        rows.append((row["orientation"], slices))
    if not rows:
        raise TileError(f"{path}: {name} has no rows")
    return Composition(name, column, rows)


def array(rows, columns, table):
    """A scaling array, tile_ROWSxCOLUMNS: rows of latch, tap and mux units under one column.

    Each row holds its units' configuration slices side by side under the marker, a
    tap_cfg_1 or a fill_3 and a cfg_latch_1 each, followed by their tap_1 and mux2_tg
    pairs. Row 1, every FS row and the top row take tap_cfg_1, so every substrate strip
    and every nwell band under the marker has its own taps, and the other N rows take the
    filler, as row 3 of tile12 does.
    """
    if rows < 1 or columns < 1:
        raise TileError(f"an array needs at least one row and one column, not {rows} by {columns}")
    name = f"tile_{rows}x{columns}"
    composed = []
    for row in range(1, rows + 1):
        orientation = "N" if row % 2 else "FS"
        tapped = row in (1, rows) or orientation == "FS"
        config, logic = [], []
        for column in range(1, columns + 1):
            where = f"{row}_{column}"
            config.append((f"tapc_{where}", CONFIG_TAP) if tapped
                          else (f"fill_{where}", ARRAY_FILLER))
            config.append((f"latch_{where}", ARRAY_LATCH))
            logic += [(f"tap_{where}", "tap_1"), (f"mux_{where}", "mux2_tg")]
        composed.append((orientation, config + logic))

    # size the column from the slices' own widths
    site = table.tpl("site_width")
    unit = sum(cells.build(cell, table).width for cell in (CONFIG_TAP, ARRAY_LATCH))
    return Composition(name, (0, columns * unit // site), composed,
                       source=f"the array builder ({rows} rows, {columns} columns)")


def slice_views(composition, table, gds_dir):
    """Generator view and built GDS cell of every slice that the composition names."""
    views = {}
    for index, (_, slices) in enumerate(composition.rows, 1):
        for instance, name in slices:
            if name in views:
                continue
            path = Path(gds_dir) / f"{name}.gds"
            if not path.is_file():
                raise TileError(f"{composition.name} row {index}: slice {name} of {instance} is "
                                f"not built (no {path})")
            if name not in cells.CELLS:
                raise TileError(f"{composition.name}: {name} is not a slice of the generator")
            view = cells.build(name, table)
            built = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
            if name not in built:
                raise TileError(f"{path} holds no cell {name}")
            # refuse a stale slice
            boundary = [polygon for polygon in built[name].polygons
                        if (polygon.layer, polygon.datatype) == tuple(table.layer("boundary"))]
            size = None
            if len(boundary) == 1:
                (x0, y0), (x1, y1) = boundary[0].bounding_box()
                size = (round((x1 - x0) * 1000), round((y1 - y0) * 1000))
            if size != (view.width, view.stack.height):
                raise TileError(f"{path} is not what the generator draws now: its boundary is "
                                f"{size}, the generator's {view.width, view.stack.height} nm; "
                                f"run make gds")
            views[name] = (view, built[name])
    return views


def is_config(view):
    return any(net == "gcfg" for net, *_ in view.pins)


def is_filler(name):
    return cells.CLASSES.get(name) == "CORE SPACER"


def plan(composition, views, table):
    """Place every slice and check the composition; returns the placed slices."""
    name = composition.name
    site = table.tpl("site_width")
    height = table.tpl("height")
    placed = []
    seen = set()
    widths = []
    for index, (orientation, slices) in enumerate(composition.rows, 1):
        if orientation not in ORIENTATIONS:
            raise TileError(f"{name} row {index}: orientation {orientation!r} is not N or FS")
        if index > 1 and orientation == composition.rows[index - 2][0]:
            raise TileError(f"{name} rows {index - 1} and {index} are both {orientation}, so "
                            f"one's VPWR rail would lie on the other's VGND rail")
        x = 0
        for instance, cell in slices:
            if not instance.isidentifier() or instance in seen:
                raise TileError(f"{name} row {index}: instance name {instance!r} is "
                                f"{'used twice' if instance in seen else 'not an identifier'}")
            seen.add(instance)
            placed.append(Placed(instance, cell, index, orientation, x, (index - 1) * height))
            x += views[cell][0].width
        widths.append(x)
    if len(set(widths)) != 1:
        listed = ", ".join(f"row {index}: {width / 1000:.2f} um"
                           for index, width in enumerate(widths, 1))
        raise TileError(f"{name}: rows differ in width ({listed})")
    check_column(composition, placed, views, table, widths[0])
    return placed


def check_column(composition, placed, views, table, width):
    """The marked column: whole slices, configuration slices only, taps in reach in every strip."""
    name = composition.name
    site = table.tpl("site_width")
    if composition.column is None:
        for item in placed:
            if is_config(views[item.cell][0]):
                raise TileError(f"{name}: {item.instance} is a configuration slice, and the "
                                f"tile has no marked column")
        return
    first, last = (site * value for value in composition.column)
    if not 0 <= first < last <= width:
        raise TileError(f"{name}: column {composition.column} does not lie inside the "
                        f"{width // site} sites of a row")
    tapped = set()
    inner = []
    for item in placed:
        left, right = item.x, item.x + views[item.cell][0].width
        inside = first <= left and right <= last
        if not inside and left < last and right > first:
            raise TileError(f"{name}: {item.instance} crosses the edge of the marked column")
        config = is_config(views[item.cell][0])
        if inside and not (config or is_filler(item.cell)):
            raise TileError(f"{name}: {item.instance} ({item.cell}) lies under the marker, where "
                            f"only configuration slices and fillers may lie")
        if config and not inside:
            raise TileError(f"{name}: {item.instance} ({item.cell}) is a configuration slice "
                            f"outside the marked column")
        if inside and item.cell == CONFIG_TAP:
            tapped.add(strip(item))
        if inside:
            inner.append(item)

    # A strip is the substrate between two nwell bands, named by the row index of its VGND rail.
    strips = {}
    for index, (orientation, _) in enumerate(composition.rows, 1):
        strips.setdefault(strip_of(index, orientation), []).append(index)
    for key, rows in sorted(strips.items()):
        if key not in tapped:
            raise TileError(f"{name}: the substrate strip of rows {', '.join(map(str, rows))} "
                            f"has no {CONFIG_TAP} under the marker")
    check_reach(name, inner, views, table)


def check_reach(name, inner, views, table):
    """Refuse an n diffusion under the marker farther than LU.2 from every gcfg p-tap of its strip.

    An nwell band bounds the reach, as it bounds Magic's grown taps, so only the taps of the
    diffusion's own strip count.
    """
    height = table.tpl("height")
    middle = Stack(table).nwell_bottom
    diffusions, taps = {}, {}
    for item in inner:
        view = views[item.cell][0]
        for layer, box, _ in view.shapes:
            if box[3] > middle:
                continue
            if layer == "diff":
                diffusions.setdefault(strip(item), []).append(item.box(box, height))
            elif layer == "tap" and item.cell == CONFIG_TAP:
                taps.setdefault(strip(item), []).append(item.box(box, height))
    limit = table["LU.2"]
    for key, boxes in sorted(diffusions.items()):
        distance, box = farthest(boxes, taps[key])
        if distance > limit:
            where = ", ".join(f"{value / 1000:.3f}" for value in box)
            raise TileError(f"{name}: the n diffusion at ({where}) um lies {distance / 1000:.3f} um "
                            f"from the nearest {CONFIG_TAP} p-tap of its strip, past the "
                            f"{limit / 1000} um of LU.2")


def reach(diffusion, tap):
    """How far a tap must grow, as Magic grows it for LU.2, to cover a diffusion box (nm)."""
    across = max(tap[0] - diffusion[0], diffusion[2] - tap[2], 0)
    along = max(tap[1] - diffusion[1], diffusion[3] - tap[3], 0)
    return max(across, along)


def farthest(diffusions, taps):
    """The distance to its nearest tap of the worst-served diffusion box, and that box."""
    worst = None
    for box in diffusions:
        nearest = min(reach(box, tap) for tap in taps)
        if worst is None or nearest > worst[0]:
            worst = (nearest, box)
    return worst


def strip_of(row, orientation):
    return row - 1 if orientation == "N" else row


def strip(item):
    return strip_of(item.row, item.orientation)


class Tile:
    """A built tile: its top cell, LEF pins and obstructions."""

    def __init__(self, composition, table, gds_dir):
        self.composition = composition
        self.table = table
        self.views = slice_views(composition, table, gds_dir)
        self.placed = plan(composition, self.views, table)
        self.height = table.tpl("height")
        self.rows = len(composition.rows)
        self.width = sum(self.views[cell][0].width for _, cell in composition.rows[0][1])
        self.top = Layout(composition.name, table)
        self.gcfg = []
        self.draw()

    def draw(self):
        table = self.table
        height = self.height
        top = self.top
        stack = Stack(table)

        # gcfg straps, a row each
        straps = {}
        for item in self.placed:
            for net, layer, box, _, _ in self.views[item.cell][0].pins:
                if net == "gcfg" and layer == "met2":
                    straps.setdefault(item.row, []).append(item.box(box, height))
        self.gcfg = [box for row in straps.values() for box in row]

        # join the straps of a row along the gcfg bus
        half = table["m2.1"] // 2
        for row, boxes in straps.items():
            orientation = self.composition.rows[row - 1][0]
            bus = (row - 1) * height + (stack.n_mcon if orientation == "N"
                                        else height - stack.n_mcon)
            boxes.sort()
            for left, right in zip(boxes, boxes[1:]):
                self.gcfg.append(top.rect("met2", left[0], bus - half, right[2], bus + half,
                                          "gcfg"))

        # jump each row boundary where straps meet end to end
        overlap = 2 * table.tpl("gcfg_inset")
        for row in range(1, self.rows):
            boundary = row * height
            above = {(box[0], box[2]) for box in straps.get(row + 1, [])}
            for box in straps.get(row, []):
                if (box[0], box[2]) in above:
                    self.gcfg.append(top.rect("met2", box[0], boundary - overlap, box[2],
                                              boundary + overlap, "gcfg"))
        self.check_gcfg()

        # substrate-cut marker and boundary
        site = table.tpl("site_width")
        if self.composition.column is not None:
            first, last = self.composition.column
            top.rect("substrate_cut", first * site, 0, last * site, self.rows * height)
        top.rect("boundary", 0, 0, self.width, self.rows * height)

        # label every rail piece, the gcfg net and every signal pin
        for index in range(self.rows + 1):
            net = rail_net(index, self.composition.rows)
            top.label("met1_label", net, self.width // 2, index * height)
        gcfg_labelled = False
        for item in self.placed:
            view = self.views[item.cell][0]
            signals = {net for net, _, _, _, use in view.pins if use == "SIGNAL"}
            for layer, text, x, y in view.labels:
                if layer not in LABEL_LAYERS.values():
                    continue
                if text in signals:
                    top.label(layer, f"{item.instance}_{text}", *item.point(x, y, height))
                elif text == "gcfg" and not gcfg_labelled:
                    top.label(layer, "gcfg", *item.point(x, y, height))
                    gcfg_labelled = True

    def check_gcfg(self):
        """Refuse gcfg straps that the jumpers leave in more than one piece."""
        shapes = {layer: [] for layer in (*CONDUCTORS, *CUTS)}
        shapes["met2"] = self.gcfg
        left = {("met2", box) for box in self.gcfg}
        pieces = 0
        while left:
            left -= connected(shapes, [min(left)])
            pieces += 1
        if pieces > 1:
            raise TileError(f"{self.composition.name}: the gcfg straps fall into {pieces} "
                            f"pieces, because some meet no strap in the next row or their own")

    def cell(self):
        """The top cell, with a reference to every slice."""
        cell = self.top.to_cell()
        for item in self.placed:
            slice_cell = self.views[item.cell][1]
            if item.orientation == "N":
                origin = (item.x / 1000, item.y / 1000)
            else:
                origin = (item.x / 1000, (item.y + self.height) / 1000)
            cell.add(gdstk.Reference(slice_cell, origin, x_reflection=item.orientation == "FS"))
        return cell

    def library_cells(self):
        return [self.cell()] + [built for _, built in self.views.values()]

    def ports(self):
        """Port name, direction, use, pin shapes and antenna areas: inputs, outputs, supplies."""
        inputs, others = [], []
        areas_of = {}
        for item in self.placed:
            view = self.views[item.cell][0]
            pins = {}
            for net, layer, box, direction, use in view.pins:
                if use == "SIGNAL":
                    pins.setdefault(net, (direction, []))[1].append((layer, item.box(box, self.height)))
            if pins and item.cell not in areas_of:
                areas_of[item.cell] = pin_areas(view)
            areas = areas_of.get(item.cell, {})
            for net in [net for net in view.ports if net in pins]:
                direction, boxes = pins[net]
                entry = (f"{item.instance}_{net}", direction, "SIGNAL", boxes, areas[net])
                (inputs if direction == "INPUT" else others).append(entry)
        ports = inputs + others
        half = self.table.tpl("rail_width") // 2
        for net in RAILS:
            boxes = [("met1", (0, index * self.height - half, self.width, index * self.height + half))
                     for index in range(self.rows + 1)
                     if rail_net(index, self.composition.rows) == net]
            ports.append((net, "INOUT", "GROUND" if net == "VGND" else "POWER", boxes, None))
        if self.gcfg:
            ports.append(("gcfg", "INOUT", "GROUND", [("met2", box) for box in self.gcfg], None))
        return ports

    def lef(self):
        """LEF text: CLASS BLOCK, pins from the slices' pin shapes, OBS from all other metal."""
        name = self.composition.name
        um = lef.um
        lines = [f"# Generated by gen/tile.py from {self.composition.source} ({name}); do not edit.",
                 "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
                 f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} ;",
                 "  ORIGIN 0.000 0.000 ;",
                 f"  SIZE {um(self.width)} BY {um(self.rows * self.height)} ;",
                 "  SYMMETRY X Y ;"]
        for net, direction, use, boxes, areas in self.ports():
            lines.append(f"  PIN {net}")
            if areas is not None:
                lines += lef.antenna_lines(self.top, net, *areas)
            lines += [f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
            for layer in sorted({layer for layer, _ in boxes}):
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {lef.box_text(box)} ;"
                          for box in sorted(box for shape_layer, box in boxes if shape_layer == layer)]
            lines += ["    END", f"  END {net}"]
        obstruction = {}
        for item in self.placed:
            view = self.views[item.cell][0]
            pinned = {(layer, box) for _, layer, box, _, _ in view.pins}
            for layer, box, _ in view.shapes:
                if layer in lef.METALS and (layer, box) not in pinned:
                    obstruction.setdefault(layer, set()).add(item.box(box, self.height))
        lines.append("  OBS")
        for layer in lef.METALS:
            if layer in obstruction:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {lef.box_text(box)} ;" for box in sorted(obstruction[layer])]
        lines += ["  END", f"END {name}", "END LIBRARY", ""]
        return "\n".join(lines)


def rail_net(index, rows):
    """The net of the rail on row boundary index (0 is the bottom edge)."""
    if index < len(rows):
        orientation = rows[index][0]
        return "VGND" if orientation == "N" else "VPWR"
    return "VPWR" if rows[-1][0] == "N" else "VGND"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tile built slices into arrays.")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--table", default=str(TABLE), help="composition table")
    parser.add_argument("--array", nargs=2, type=int, metavar=("ROWS", "COLUMNS"),
                        help="build the array tile_ROWSxCOLUMNS instead of the table's tiles")
    parser.add_argument("--into", help="folder for the GDS and LEF of an array "
                        "(default: the build folder's gds and lef)")
    parser.add_argument("names", nargs="*", help="tiles to build (default: all)")
    args = parser.parse_args(argv)
    if args.array and args.names:
        parser.error("give either --array or tile names, not both")
    if args.into and not args.array:
        parser.error("--into goes with --array")
    try:
        table = rules.load()
        out = Path(args.out)
        if args.array:
            composition = array(*args.array, table)
            compositions = {composition.name: composition}
        else:
            compositions = load(args.table)
        for name in args.names or compositions:
            if name not in compositions:
                raise TileError(f"{args.table} has no tile {name}")
            tile = Tile(compositions[name], table, out / "gds")
            gds = Path(args.into) / f"{name}.gds" if args.into else out / "gds" / f"{name}.gds"
            lef_path = gds.with_suffix(".lef") if args.into else out / "lef" / f"{name}.lef"
            gds.parent.mkdir(parents=True, exist_ok=True)
            write_gds(tile.library_cells(), gds)
            lef_path.write_text(tile.lef())
            print(f"tiled {name}: {tile.rows} rows, {len(tile.placed)} slices, "
                  f"{tile.width / 1000:.2f} x {tile.rows * tile.height / 1000:.2f} um")
    except TileError as error:
        print(f"tile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
