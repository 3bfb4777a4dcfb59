"""Pins and views of every slice beside the kit's cells."""

import argparse
import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

IMSUB = ".venv/bin/imsub"
SLICE_NETS = "cells/nets.toml"
SITE_LEF = "build/lef/slice_site.lef"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_NETS = "imsub/tech/sky130_fd_sc_hd.nets.toml"
ROW_KEY = "plan:layout:"
ROW_COUNTS = re.compile(r"^\[([^\]]*)\]")
ROW_PINS = re.compile(r"^pins: no access ((?:\S+ )+)(\d+)/(\d+)$")
ROW_ITEM = re.compile(r"^(\w+): (.+) x(\d+)$")
NO_ACCESS = ("pins", "no access")


class ViewsError(Exception):
    """An input that make views cannot read."""


def say(text):
    print(f"views: {text}", flush=True)


def slice_command(cell, out):
    return [IMSUB, "check", f"build/gds/{cell}.gds", "--nets", SLICE_NETS,
            "--lef", f"build/lef/{cell}.lef", "--lef", SITE_LEF,
            "--cdl", f"cells/{cell}/{cell}.cdl", "--checks", "pins,views",
            "--json", str(out / f"{cell}.json")]


def kit_command(cell, out):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ViewsError("PDK_ROOT is not set, so the kit's cells cannot be found")
    kit = Path(root) / KIT_LIBRARY
    return [IMSUB, "check", str(kit / "gds" / "sky130_fd_sc_hd.gds"), "--top", KIT_PREFIX + cell,
            "--nets", KIT_NETS, "--lef", str(kit / "techlef" / "sky130_fd_sc_hd__nom.tlef"),
            "--lef", str(kit / "lef" / "sky130_fd_sc_hd.lef"),
            "--cdl", str(kit / "cdl" / "sky130_fd_sc_hd.cdl"), "--checks", "pins,views",
            "--json", str(out / f"{KIT_PREFIX}{cell}.json")]


def run(command, json_path):
    """Run imsub check and read its record; exit 2 or a missing record is an error."""
    result = subprocess.run(command, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        print(f"  {line}")
    if result.returncode not in (0, 1):
        raise ViewsError(f"{' '.join(command)} exited {result.returncode}: {result.stderr.strip()}")
    try:
        record = json.loads(Path(json_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ViewsError(f"{json_path}: no readable record ({error})") from None
    if record.get("status") != result.returncode or "tracks" not in record or "pins" not in record:
        raise ViewsError(f"{json_path}: the record lacks its status, pins or tracks")
    return record


def summary(cell, record):
    """One table row of a cell's record."""
    findings = record["findings"]
    pins = record["pins"]
    tracks = record["tracks"]
    blocked = tracks["met2_blocked"]
    least = min(item["blocked"] for item in blocked)
    most = max(item["blocked"] for item in blocked)
    at_zero = blocked[0]
    spread = "" if least == most else f" ({least} to {most})"
    offsets = len(blocked)
    counts = Counter(f"{finding['check']}: {finding['kind']}" for finding in findings
                     if (finding["check"], finding["kind"]) != NO_ACCESS)
    without = 0
    for pin in pins:
        missed = sum(len(gaps) for gaps in pin["missing_um"].values())
        if missed:
            without += 1
            counts[pin_key(pin["pin"], missed, offsets * len(pin["missing_um"]))] += 1
    reported = sum(1 for finding in findings if (finding["check"], finding["kind"]) == NO_ACCESS)
    if reported != without:
        raise ViewsError(f"{cell}: {reported} no-access findings and {without} pins without access "
                         f"in the record's pins")
    return {"cell": cell, "offsets": offsets, "pins": len(pins), "without": without,
            "met1": f"{tracks['met1_free']} of {tracks['met1_tracks']}",
            "met2": f"{at_zero['blocked']} of {at_zero['tracks']}{spread}",
            "views": sum(1 for finding in findings if finding["check"] == "views"),
            "counts": counts}


def pin_key(pin, missed, tried):
    """The key of one pin without access: how many of its placements (offset and flip) miss."""
    return f"pins: no access {pin} {missed}/{tried}"


def table(rows):
    heads = ("cell", "offsets", "signal pins", "pins without access", "met1 tracks free",
             "met2 tracks blocked at offset 0", "views findings")
    keys = ("cell", "offsets", "pins", "without", "met1", "met2", "views")
    cells = [heads] + [tuple(str(row[key]) for key in keys) for row in rows]
    widths = [max(len(line[column]) for line in cells) for column in range(len(heads))]
    lines = []
    for number, line in enumerate(cells):
        lines.append("| " + " | ".join(text.ljust(width) for text, width in zip(line, widths)) + " |")
        if number == 0:
            lines.append("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def pending_rows(path):
    """Findings that each plan:layout: row names, by slice."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ViewsError(f"{path}: cannot read ({error.strerror})") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(ROW_KEY):
            continue
        key, _, reason = line.partition(" ")
        cell = key[len(ROW_KEY):]
        match = ROW_COUNTS.match(reason.strip())
        if not cell or not match:
            raise ViewsError(f"{path}:{number}: a {ROW_KEY} row must read '{ROW_KEY}CELL  "
                             f"[ITEM, ...] reason'")
        counts = Counter()
        for item in match.group(1).split(", "):
            pins = ROW_PINS.match(item.strip())
            found = ROW_ITEM.match(item.strip())
            if pins:
                for pin in pins.group(1).split():
                    counts[pin_key(pin, int(pins.group(2)), int(pins.group(3)))] += 1
            elif found and (found.group(1), found.group(2)) != NO_ACCESS:
                counts[f"{found.group(1)}: {found.group(2)}"] += int(found.group(3))
            else:
                raise ViewsError(f"{path}:{number}: cannot read {item!r} as 'pins: no access PIN ... "
                                 f"MISSED/TRIED' or 'CHECK: KIND xN'")
        if cell in rows:
            raise ViewsError(f"{path}:{number}: a second row for {cell}")
        rows[cell] = counts
    return rows


def unnamed(slices, rows):
    """Every mismatch between the slices' findings and the pending rows, as lines."""
    problems = []
    for cell, counts in slices.items():
        named = rows.get(cell, Counter())
        for kind in sorted(set(counts) | set(named)):
            if counts[kind] > named[kind]:
                problems.append(f"{cell}: {counts[kind]} finding(s) {kind}, and its pending row "
                                f"names {named[kind]}")
            elif counts[kind] < named[kind]:
                problems.append(f"{cell}: its pending row names {named[kind]} {kind}, and "
                                f"{counts[kind]} are found; update or remove the row")
    for cell in sorted(set(rows) - set(slices)):
        problems.append(f"{cell}: a pending row names a slice that make views did not check")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools.views")
    parser.add_argument("--slices", nargs="+", required=True)
    parser.add_argument("--kit", nargs="+", required=True, help="kit cells, without the library prefix")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--out", default="build/views")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        # check every slice, then the kit's cells
        rows, counts = [], {}
        for cell in args.slices:
            say(f"slice {cell}")
            record = run(slice_command(cell, out), out / f"{cell}.json")
            row = summary(cell, record)
            rows.append(row)
            counts[cell] = row["counts"]
        for cell in args.kit:
            say(f"kit cell {KIT_PREFIX}{cell}")
            record = run(kit_command(cell, out), out / f"{KIT_PREFIX}{cell}.json")
            rows.append(summary(KIT_PREFIX + cell, record))

        # compare the slices' findings with the pending rows
        problems = unnamed(counts, pending_rows(args.pending))
    except ViewsError as error:
        print(f"views: {error}", file=sys.stderr)
        return 2

    text = table(rows)
    (out / "views.txt").write_text(text + "\n")
    print(text)
    found = sum(sum(count.values()) for count in counts.values())
    say(f"{len(args.slices)} slices with {found} findings, {len(args.kit)} kit cells reported")
    for problem in problems:
        print(f"views: not named by a pending row: {problem}", file=sys.stderr)
    if problems:
        return 1
    say(f"every slice finding is named by a {ROW_KEY} row of {args.pending}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
