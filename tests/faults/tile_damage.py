"""Damage a built tile for the fault runs.

Deliberate test bug: this script breaks a copy of a built tile GDS on purpose, so that
signoff's faults check can show that the damage is caught. Signoff runs it in its own copy
of the project, so only that copy's build/gds/tile12.gds changes. Never run it on a source.
"""

import argparse
import sys

import gdstk

HEIGHT = 2.72
SUBSTRATE_CUT = (81, 53)
MET1 = (68, 20)
VIA = (68, 44)


def remove_tap(top, row, name="tap_1"):
    """Delete the tap reference of one row (1 is the bottom row); returns it."""
    def in_row(reference):
        # An FS row's references have their origin on the row's top edge.
        y = reference.origin[1] - (HEIGHT if reference.x_reflection else 0)
        return abs(y - (row - 1) * HEIGHT) < 1e-6

    found = [reference for reference in top.references
             if reference.cell.name == name and in_row(reference)]
    if len(found) != 1:
        raise SystemExit(f"tile_damage: row {row} holds {len(found)} {name} references, not one")
    top.remove(found[0])
    return found[0]


def fill_tap(library, top, row, filler):
    """Put a filler in place of one row's tap_1, so that rails and nwell stay whole."""
    cells = gdstk.read_gds(filler).cells
    if len(cells) != 1:
        raise SystemExit(f"tile_damage: {filler} holds {len(cells)} cells, not one filler")
    removed = remove_tap(top, row)
    library.add(cells[0])
    top.add(gdstk.Reference(cells[0], removed.origin, x_reflection=removed.x_reflection))
    return removed, cells[0].name


def delete_marker(top):
    """Delete every substrate-cut shape of the top cell; returns how many."""
    found = [polygon for polygon in top.polygons
             if (polygon.layer, polygon.datatype) == SUBSTRATE_CUT]
    if not found:
        raise SystemExit("tile_damage: the top cell has no substrate-cut marker")
    top.remove(*found)
    return len(found)


def trim_marker(top, rows):
    """Cut the substrate-cut marker back to the bottom rows, leaving the rows above unmarked."""
    found = [polygon for polygon in top.polygons
             if (polygon.layer, polygon.datatype) == SUBSTRATE_CUT]
    if len(found) != 1:
        raise SystemExit(f"tile_damage: the top cell has {len(found)} substrate-cut shapes, not one")
    (x0, y0), (x1, y1) = found[0].bounding_box()
    if y1 <= rows * HEIGHT:
        raise SystemExit(f"tile_damage: the marker ends at {y1} um, below row {rows}'s top")
    top.remove(found[0])
    top.add(gdstk.rectangle((x0, y0), (x1, rows * HEIGHT), layer=SUBSTRATE_CUT[0], datatype=SUBSTRATE_CUT[1]))
    return (x0, y0, x1, rows * HEIGHT)


def add_bridge(top, row):
    """Draw met1 from the gcfg pad of one row's first tap_cfg_1 down onto its VGND rail; returns the box."""
    found = [reference for reference in top.references
             if reference.cell.name == "tap_cfg_1" and not reference.x_reflection
             and abs(reference.origin[1] - (row - 1) * HEIGHT) < 1e-6]
    if not found:
        raise SystemExit(f"tile_damage: row {row} holds no tap_cfg_1 in N")
    first = min(found, key=lambda reference: reference.origin[0])
    cell = first.cell

    # find the met1 pad under the via to the gcfg strap
    vias = [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == VIA]
    pads = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != MET1:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if any(x0 <= v0[0] and v1[0] <= x1 and y0 <= v0[1] and v1[1] <= y1 for v0, v1 in vias):
            pads.append((x0, y0, x1, y1))
    if not pads:
        raise SystemExit("tile_damage: tap_cfg_1 has no met1 pad under a via")
    x0, y0, x1, _ = min(pads, key=lambda pad: (pad[1], pad[0]))

    # join the pad to the rail, which is centred on the row's bottom edge
    dx, dy = first.origin
    box = (dx + x0, dy, dx + x1, dy + y0 + 0.05)
    top.add(gdstk.rectangle(box[:2], box[2:], layer=MET1[0], datatype=MET1[1]))
    return box


def shift(top, name, dx):
    """Move the first reference of a cell, by position, dx um along x; returns its old origin."""
    found = sorted((reference for reference in top.references if reference.cell.name == name),
                   key=lambda reference: (reference.origin[1], reference.origin[0]))
    if not found:
        raise SystemExit(f"tile_damage: the top cell holds no {name}")
    old = tuple(found[0].origin)
    found[0].origin = (old[0] + dx, old[1])
    return old


def remove_filler(top):
    """Delete the first filler reference, by position; returns it."""
    found = sorted((reference for reference in top.references
                    if reference.cell.name.startswith("fill_")),
                   key=lambda reference: (reference.origin[1], reference.origin[0]))
    if not found:
        raise SystemExit("tile_damage: the top cell holds no filler")
    top.remove(found[0])
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Damage a copy of a built tile.")
    parser.add_argument("damage", choices=("remove-tap", "fill-tap", "delete-marker", "trim-marker",
                                                 "bridge", "shift", "remove-filler"))
    parser.add_argument("gds", help="built tile GDS, changed in place")
    parser.add_argument("--top", default="tile12", help="top cell of the tile")
    parser.add_argument("--row", type=int, default=3,
                        help="row of the tap to remove or bridge, or the last row that trim-marker "
                             "keeps marked")
    parser.add_argument("--filler", default="build/gds/fill_2.gds", help="filler GDS for fill-tap")
    parser.add_argument("--cell", default="tap_1", help="cell that remove-tap deletes or shift moves")
    parser.add_argument("--dx", type=float, default=0.005, help="shift along x, um")
    args = parser.parse_args(argv)

    # read the tile
    library = gdstk.read_gds(args.gds)
    tops = [cell for cell in library.cells if cell.name == args.top]
    if len(tops) != 1:
        raise SystemExit(f"tile_damage: {args.gds} has no cell {args.top}")

    # damage and write back
    if args.damage == "remove-tap":
        removed = remove_tap(tops[0], args.row, args.cell)
        done = f"removed {args.cell} at {tuple(removed.origin)} um"
    elif args.damage == "fill-tap":
        removed, name = fill_tap(library, tops[0], args.row, args.filler)
        done = f"put {name} in place of tap_1 at {tuple(removed.origin)} um"
    elif args.damage == "shift":
        old = shift(tops[0], args.cell, args.dx)
        done = f"moved {args.cell} at ({old[0]:.3f}, {old[1]:.3f}) um by {args.dx} um in x"
    elif args.damage == "remove-filler":
        removed = remove_filler(tops[0])
        done = f"removed {removed.cell.name} at {tuple(removed.origin)} um"
    elif args.damage == "bridge":
        box = add_bridge(tops[0], args.row)
        done = "drew a met1 bridge at ({:.3f}, {:.3f})-({:.3f}, {:.3f}) um".format(*box)
    elif args.damage == "trim-marker":
        done = f"cut the marker back to {trim_marker(tops[0], args.row)} um"
    else:
        done = f"deleted {delete_marker(tops[0])} substrate-cut shapes"
    library.write_gds(args.gds)
    print(f"tile_damage: {args.gds}: {done}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
