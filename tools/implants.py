"""Implant rules of diffusion and taps."""

import argparse
import sys

import klayout.db as db

from gen import rules
from imsub.layout import InputError, read_hierarchy, read_stream

SHOWN = 3


def read(path, name=None, table=None):
    """The top cell's name and its flattened diff, tap, nsdm and psdm, in nm."""
    table = table or rules.load()
    layout, library = read_stream(path)
    top, _ = read_hierarchy(path, library, name)
    cell = layout.cell(top.name)
    regions = {}
    for layer in ("diff", "tap", "nsdm", "psdm"):
        index = layout.find_layer(*table.layer(layer))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[layer] = region.merged()
    return cell.name, regions


def markers(regions, table=None):
    """[(rule, x_um, y_um)] of every edge that breaks n/psd.5a, 5b, 7 or 9.

    A butting edge, where a diffusion or tap meets one of the opposite implant, is
    exempt from the enclosure and the spacing.
    """
    table = table or rules.load()
    enclosure = {"diff": table["nsd.5a"], "tap": table["nsd.5b"]}
    spacing = table["nsd.7"]
    implants = {"n": regions["nsdm"], "p": regions["psdm"]}
    doped = {(kind, layer): regions[layer] & implants[kind]
             for kind in implants for layer in ("diff", "tap")}
    both = {kind: (doped[kind, "diff"] + doped[kind, "tap"]).merged() for kind in implants}
    butting = both["n"].edges() & both["p"].edges()
    found = []

    # enclosure by the own implant
    for (kind, layer), region in doped.items():
        edges = region.edges() - butting
        rule = f"{kind}sd.{'5a' if layer == 'diff' else '5b'}"
        pairs = edges.enclosed_check(implants[kind].edges(), enclosure[layer])
        found += [(rule, *centre(pair)) for pair in pairs.each()]

    # spacing to the opposite diffusion and taps
    for kind, other in (("n", "p"), ("p", "n")):
        edges = both[other].edges() - butting
        pairs = implants[kind].edges().separation_check(edges, spacing)
        found += [(f"{kind}sd.7", *centre(pair)) for pair in pairs.each()]

    # diffusion and taps under no implant
    bare = (regions["diff"] + regions["tap"]) - implants["n"] - implants["p"]
    found += [("n/psd.9", *centre_box(polygon.bbox())) for polygon in bare.each()]
    return sorted(found)


def centre(pair):
    return centre_box(pair.bbox())


def centre_box(box):
    return round((box.left + box.right) / 2000, 4), round((box.bottom + box.top) / 2000, 4)


def report(name, found):
    """Lines that name each broken rule, its count and its first places."""
    if not found:
        return [f"implants: {name}: clean"]
    lines = []
    for rule in sorted({rule for rule, _, _ in found}):
        places = [(x, y) for item, x, y in found if item == rule]
        shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        lines.append(f"implants: {name}: {rule}: {len(places)} at {shown}{more}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check n/psd.5a, 5b, 7 and 9 on GDS files.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell, where a file has more than one")
    args = parser.parse_args(argv)
    try:
        table = rules.load()
    except rules.RuleError as error:
        print(f"implants: {error}", file=sys.stderr)
        return 2
    status = 0
    for path in args.gds:
        try:
            name, regions = read(path, args.top, table)
        except InputError as error:
            print(f"implants: {error}", file=sys.stderr)
            return 2
        if regions["diff"].is_empty() and regions["tap"].is_empty():
            print(f"implants: {name}: no diffusion or tap to judge")
            continue
        found = markers(regions, table)
        for line in report(name, found):
            print(line, flush=True)
        if found:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
