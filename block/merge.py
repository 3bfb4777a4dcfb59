"""Merge the routed block with the slice GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db


MARKER = (81, 53)
BOUNDARY = (235, 4)


def fail(message):
    print(f"merge: {message}", file=sys.stderr)
    return 1


def gcfg_masters(paths):
    """Names of the LEF macros that have a gcfg pin."""
    names = set()
    for path in paths:
        macro = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) > 1:
                macro = words[1]
            elif words[:2] == ["PIN", "gcfg"] and macro:
                names.add(macro)
            elif words[:1] == ["END"] and len(words) > 1 and words[1] == macro:
                macro = None
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the routed block's GDS from its DEF.")
    parser.add_argument("--def", dest="def_file", required=True, help="routed DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the slices")
    parser.add_argument("--gds", nargs="+", required=True, help="slice GDS files")
    parser.add_argument("--map", required=True, help="LEF/DEF layer map of the kit")
    parser.add_argument("--out", required=True, help="GDS to write")
    args = parser.parse_args(argv)

    # check inputs
    for path in [args.def_file, args.map, *args.lef, *args.gds]:
        if not Path(path).is_file():
            return fail(f"{path} does not exist")

    # read the slices
    slices = []
    for path in args.gds:
        layout = db.Layout()
        layout.read(path)
        slices.append(layout)

    # read the DEF, taking every macro from its slice GDS and none from LEF
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.read_lef_with_def = False
    config.lef_files = [str(Path(path).resolve()) for path in args.lef]
    config.map_file = str(Path(args.map).resolve())
    config.macro_resolution_mode = 2
    config.macro_layouts = slices
    layout = db.Layout()
    layout.read(args.def_file, options)
    top = layout.top_cell()

    # refuse an instance whose slice came out empty, as one with no GDS does
    children = [layout.cell(index) for index in top.each_child_cell()]
    missing = sorted(cell.name for cell in children if cell.is_empty())
    if missing:
        return fail(f"no slice GDS for {', '.join(missing)}")

    # Draw the substrate-cut marker over the configuration instances' prBoundary boxes,
    # never their bounding boxes, because the nwell reaches past the slice.
    configuration = gcfg_masters(args.lef)
    boundary = layout.layer(*BOUNDARY)
    marker = db.Region()
    marked = 0
    for instance in top.each_inst():
        cell = instance.cell
        if cell.name not in configuration:
            continue
        box = db.Region(cell.begin_shapes_rec(boundary))
        if box.is_empty():
            return fail(f"{cell.name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}) to mark")
        marker += box.transformed(instance.cplx_trans)
        marked += 1
    if not marked:
        return fail("no instance has a gcfg pin, so there is no configuration column to mark")
    marker.merge()
    top.shapes(layout.layer(*MARKER)).insert(marker)

    layout.write(args.out)
    print(f"merge: wrote {args.out}: {top.name}, {sum(1 for _ in top.each_inst())} instances "
          f"of {len(children)} cells")
    print(f"merge: substrate-cut marker ({MARKER[0]}/{MARKER[1]}) over {marked} configuration "
          f"instances, {marker.count()} polygons, {marker.area() * layout.dbu ** 2:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
