"""The imsub command."""

import argparse
import fnmatch
import json
import sys
import tempfile
import time
import traceback
from pathlib import Path

import gdstk

from imsub import __version__, cdl, checks, graph, layout, pins, placement, tech, views
from imsub.errors import InputError
from imsub.lef import read_lef
from imsub.nets import read_nets

CHECKS = ("wells", "grounds", "grid", "abutment", "pins", "views")
KIT_CHECKS = ("wells", "grounds")
KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_NETS = Path(__file__).with_name("tech") / "sky130_fd_sc_hd.nets.toml"
BETWEEN_TOP = "imsub_between"


def parse_checks(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    for name in names:
        if name not in CHECKS:
            raise InputError(f"unknown check {name!r} (Imsub has {', '.join(CHECKS)})")
    if not names:
        raise InputError("--checks names no check")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise InputError(f"--checks names {', '.join(twice)} more than once")
    return names


def boundary_size(cell, macros, technology):
    """Width and height of a cell in nm, from its prBoundary or else its LEF macro."""
    pair = technology.gds("prBoundary.boundary")
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == pair]
    if len(boxes) == 1:
        (x0, y0), (x1, y1) = boxes[0]
        return layout.nm(x1 - x0), layout.nm(y1 - y0), (layout.nm(x0), layout.nm(y0))
    if cell.name in macros:
        left, bottom, right, top = macros[cell.name].gds_box()
        return right - left, top - bottom, (left, bottom)
    raise InputError(f"cell {cell.name} has {len(boxes)} prBoundary shapes and no LEF macro, "
                     f"so its width is unknown (give its LEF with --lef)")


def between(middle, tap, macros, technology, folder):
    """Write a GDS that places a cell between two taps, with the cell's labels on top."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    for cell in [middle, *middle.dependencies(True), tap, *tap.dependencies(True)]:
        if cell.name not in seen:
            library.add(cell)
            seen.add(cell.name)
    tap_width, _, tap_origin = boundary_size(tap, macros, technology)
    width, _, origin = boundary_size(middle, macros, technology)
    top = gdstk.Cell(BETWEEN_TOP)
    top.add(gdstk.Reference(tap, ((-tap_width - tap_origin[0]) / 1000, -tap_origin[1] / 1000)))
    top.add(gdstk.Reference(middle, (-origin[0] / 1000, -origin[1] / 1000)))
    top.add(gdstk.Reference(tap, ((width - tap_origin[0]) / 1000, -tap_origin[1] / 1000)))
    for label in middle.get_labels(apply_repetitions=True, depth=None):
        x, y = label.origin
        top.add(gdstk.Label(label.text, (x - origin[0] / 1000, y - origin[1] / 1000),
                            layer=label.layer, texttype=label.texttype))
    library.add(top)
    path = Path(folder) / f"{middle.name}.between.gds"
    library.write_gds(str(path))
    return path


def find_cell(path, name):
    """One cell of a GDS file by name, or its only top cell."""
    _, library = layout.read_stream(path)
    cells = {cell.name: cell for cell in library.cells}
    if name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells; name one with --top")
        return tops[0], cells
    if name not in cells:
        raise InputError(f"{path}: no cell {name!r}")
    return cells[name], cells


def cell_views(design, names, lef, cdl_paths):
    """The top cell's LEF macro and .subckt, which the pins and views checks read."""
    path = design.path
    if lef is None:
        raise InputError(f"{path}: the {' and '.join(names)} check{'s read' if len(names) > 1 else ' reads'} "
                         f"the LEF of {design.top} (--lef)")
    for name, macro in lef.macros.items():
        foreign = macro.foreign[0] if macro.foreign else name
        if not design.kl_layout.has_cell(foreign) and not design.kl_layout.has_cell(name):
            raise InputError(f"{macro.where}: MACRO {name} has no cell in {path}")
    macro = lef.macros.get(design.top)
    if macro is None and "views" in names:
        files = ", ".join(str(file) for file in lef.files)
        raise InputError(f"{path}: no LEF MACRO {design.top} in {files}, and the views check "
                         f"reads the cell's LEF")
    if "views" in names and macro.site is None:
        raise InputError(f"{macro.where}: MACRO {design.top} has no SITE, and the views check reads a "
                         f"row cell alone (leave views out of --checks for an array)")
    if "views" in names and not cdl_paths:
        raise InputError(f"{path}: the views check reads the .subckt of {design.top} (--cdl)")
    subckt = cdl.read_subckt(cdl_paths, design.top) if "views" in names else None
    return macro, subckt


def run_checks(design, nets, names, lef=None, joined=None, seconds=None, extra=None):
    """Run the named checks in order; returns the findings, and each check's time in seconds."""
    findings = []
    seconds = {} if seconds is None else seconds
    extra = {} if extra is None else extra
    for name in names:
        start = time.monotonic()
        if name == "wells":
            findings += checks.wells(joined, nets)
        elif name == "grounds":
            findings += checks.grounds(joined, nets)
        elif name == "grid":
            findings += placement.grid(design, nets, lef, design.tech)
        elif name == "abutment":
            findings += placement.abutment(design, nets, lef, design.tech)
        elif name == "pins":
            macro = extra.get("macro")
            if macro is not None and macro.site is not None:
                found, extra["pins"], extra["tracks"] = pins.alone(macro, nets, design.tech, lef.sites)
            else:
                found, extra["pins"] = pins.in_array(design, lef, design.tech)
            findings += found
        elif name == "views":
            findings += views.views(design, nets, extra["macro"], extra["subckt"], design.tech)
        seconds[name] = round(time.monotonic() - start, 3)
    return findings


def check_layout(path, top, nets, lef, technology, names, tap=None, seconds=None, cdl_paths=(),
                 extra=None):
    """Read one layout, build its graph where a check needs it and run the checks."""
    macros = lef.macros if lef is not None else {}
    extra = {} if extra is None else extra
    cell_checks = [name for name in names if name in ("pins", "views")]
    if cdl_paths and "views" not in names:
        raise InputError(f"{', '.join(str(path) for path in cdl_paths)}: --cdl is read by the views "
                         f"check only, and --checks leaves it out")
    if tap is not None and cell_checks:
        raise InputError(f"{path}: the {' and '.join(cell_checks)} "
                         f"check{'s read' if len(cell_checks) > 1 else ' reads'} the cell alone, "
                         f"so --between {tap} is refused")
    if tap is not None:
        with tempfile.TemporaryDirectory(prefix="imsub-") as folder:
            middle, cells = find_cell(path, top)
            if isinstance(tap, str):
                if tap.endswith(".gds"):
                    tap, _ = find_cell(tap, None)
                elif tap in cells:
                    tap = cells[tap]
                else:
                    raise InputError(f"--between {tap}: no such cell in {path}, and no such GDS file")
            placed = between(middle, tap, macros, technology, folder)
            design = layout.read(placed, technology, BETWEEN_TOP)
            design.path = str(path)
            design.top = f"{middle.name} between two {tap.name}"
    else:
        design = layout.read(path, technology, top)
    design.tech = technology
    if cell_checks:
        extra["macro"], extra["subckt"] = cell_views(design, cell_checks, lef, cdl_paths)
    joined = None
    if {"wells", "grounds"} & set(names):
        start = time.monotonic()
        joined = graph.build(design, technology, set(nets.power) | set(nets.grounds))
        graph.check_labels(joined, nets)
        for text, layer, x, y in joined.stray:
            print(f"imsub: note: label {text} on {layer} at ({x / 1000:.3f}, {y / 1000:.3f}) lies "
                  f"on no shape and names nothing", file=sys.stderr)
        if seconds is not None:
            seconds["graph"] = round(time.monotonic() - start, 3)
    return design, run_checks(design, nets, names, lef, joined, seconds, extra)


def write_json(path, record):
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(record, indent=1) + "\n")


def command_check(args):
    record = {"tool": f"imsub {__version__}", "command": "check", "layout": args.layout,
              "top": args.top, "checks": [], "findings": [], "status": 2}
    try:
        names = parse_checks(args.checks)
        record["checks"] = names
        technology = tech.load(args.tech)
        if args.nets is None:
            raise InputError(f"the {' and '.join(names)} check{'s' if len(names) > 1 else ''} "
                             f"need a nets file (--nets)")
        nets = read_nets(args.nets)
        lef = read_lef(*args.lef) if args.lef else None
        seconds, extra = {}, {}
        design, findings = check_layout(args.layout, args.top, nets, lef, technology, names,
                                        args.between, seconds, args.cdl, extra)
        record["seconds"] = seconds
    except InputError as error:
        record["error"] = str(error)
        write_json(args.json, record)
        print(f"imsub: {error}", file=sys.stderr)
        return 2

    # report
    record["top"] = design.top
    record["findings"] = [finding.record() for finding in findings]
    for finding in findings:
        print(finding.line())
    if "pins" in extra:
        record["pins"] = extra["pins"]
    if "tracks" in extra:
        record["tracks"] = extra["tracks"].record()
        print(f"imsub: tracks: {extra['tracks'].line()}")
    verdict = f"{len(findings)} finding{'' if len(findings) == 1 else 's'}"
    print(f"imsub: {args.layout} ({design.top}): {', '.join(names)}: {verdict}")
    record["status"] = 1 if findings else 0
    write_json(args.json, record)
    return record["status"]


def command_kit(args):
    record = {"tool": f"imsub {__version__}", "command": "kit", "cells": [], "status": 2}
    try:
        technology = tech.load(args.tech)
        folder = tech.expand(KIT_LIBRARY, "imsub kit")
        gds = folder / "gds" / "sky130_fd_sc_hd.gds"
        macros = read_lef(folder / "lef" / "sky130_fd_sc_hd.lef").macros
        nets = read_nets(KIT_NETS)
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        print(f"imsub: kit library: {error}", file=sys.stderr)
        return 2
    except InputError as error:
        print(f"imsub: {error}", file=sys.stderr)
        return 2
    cells = {cell.name: cell for cell in library.cells}
    if KIT_TAP not in cells:
        print(f"imsub: {gds}: no cell {KIT_TAP}", file=sys.stderr)
        return 2
    chosen = sorted(name for name in cells if fnmatch.fnmatch(name, args.cells))
    if not chosen:
        print(f"imsub: no kit cell matches {args.cells!r}", file=sys.stderr)
        return 2

    # check each cell between two kit taps
    failed = 0
    with tempfile.TemporaryDirectory(prefix="imsub-kit-") as temporary:
        for count, name in enumerate(chosen, 1):
            entry = {"cell": name}
            try:
                placed = between(cells[name], cells[KIT_TAP], macros, technology, temporary)
                design = layout.read(placed, technology, BETWEEN_TOP)
                joined = graph.build(design, technology, set(nets.power) | set(nets.grounds))
                findings = run_checks(design, nets, KIT_CHECKS, joined=joined)
                entry["findings"] = [finding.record() for finding in findings]
                print(f"imsub kit [{count}/{len(chosen)}] {name}: {len(findings)} "
                      f"finding{'' if len(findings) == 1 else 's'}")
                for finding in findings:
                    print(f"  {finding.line()}")
            except InputError as error:
                failed += 1
                entry["error"] = str(error)
                print(f"imsub kit [{count}/{len(chosen)}] {name}: not checked: {error}")
            record["cells"].append(entry)
    record["status"] = 2 if failed else 0
    print(f"imsub kit: {len(chosen)} cells, {failed} not checked")
    write_json(args.json, record)
    return record["status"]


def parser():
    main = argparse.ArgumentParser(prog="imsub", description="Layout QA for SKY130 slices.")
    main.add_argument("--version", action="version", version=f"imsub {__version__}")
    commands = main.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="check one layout")
    check.add_argument("layout", help="GDS file")
    check.add_argument("--top", help="top cell (default: the file's only top cell)")
    check.add_argument("--lef", action="append", default=[], help="LEF file (repeat for more)")
    check.add_argument("--cdl", action="append", default=[],
                       help="CDL file with the cell's .subckt, for the views check (repeat for more)")
    check.add_argument("--nets", help="nets file (TOML)")
    check.add_argument("--between", metavar="TAP",
                       help="place the cell between two of this tap cell (a cell name or a GDS file)")
    check.add_argument("--checks", default=",".join(CHECKS), help="checks to run, comma-separated")
    check.add_argument("--tech", default="sky130", help="technology (default sky130)")
    check.add_argument("--json", help="write the findings to this file")
    check.set_defaults(run=command_check)

    kit = commands.add_parser("kit", help="check the kit's hd cells, each between two kit taps")
    kit.add_argument("--cells", default="sky130_fd_sc_hd__*",
                     help="cell name pattern (default every sky130_fd_sc_hd__ cell)")
    kit.add_argument("--tech", default="sky130", help="technology (default sky130)")
    kit.add_argument("--json", help="write the findings to this file")
    kit.set_defaults(run=command_kit)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except Exception:
        # A crash is never a clean report.
        traceback.print_exc()
        print("imsub: internal error; nothing was checked", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
