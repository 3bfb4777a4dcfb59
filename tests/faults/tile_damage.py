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


def remove_tap(top, row):
    """Delete the tap_1 reference of one row (1 is the bottom row)."""
    def in_row(reference):
        # An FS row's references have their origin on the row's top edge.
        y = reference.origin[1] - (HEIGHT if reference.x_reflection else 0)
        return abs(y - (row - 1) * HEIGHT) < 1e-6

    found = [reference for reference in top.references
             if reference.cell.name == "tap_1" and in_row(reference)]
    if len(found) != 1:
        raise SystemExit(f"tile_damage: row {row} holds {len(found)} tap_1 references, not one")
    top.remove(found[0])
    return f"removed tap_1 at ({found[0].origin[0]:.3f}, {found[0].origin[1]:.3f}) um"


def delete_marker(top):
    """Delete every substrate-cut shape of the top cell."""
    found = [polygon for polygon in top.polygons
             if (polygon.layer, polygon.datatype) == SUBSTRATE_CUT]
    if not found:
        raise SystemExit("tile_damage: the top cell has no substrate-cut marker")
    top.remove(*found)
    return f"deleted {len(found)} substrate-cut shapes"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Damage a copy of a built tile.")
    parser.add_argument("damage", choices=("remove-tap", "delete-marker"))
    parser.add_argument("gds", help="built tile GDS, changed in place")
    parser.add_argument("--top", default="tile12")
    parser.add_argument("--row", type=int, default=3, help="row of the tap to remove")
    args = parser.parse_args(argv)

    # read the tile
    library = gdstk.read_gds(args.gds)
    tops = [cell for cell in library.cells if cell.name == args.top]
    if len(tops) != 1:
        raise SystemExit(f"tile_damage: {args.gds} has no cell {args.top}")

    # damage and write back
    if args.damage == "remove-tap":
        done = remove_tap(tops[0], args.row)
    else:
        done = delete_marker(tops[0])
    library.write_gds(args.gds)
    print(f"tile_damage: {args.gds}: {done}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
