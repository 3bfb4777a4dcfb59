"""Slice table for the README."""

import argparse
import re
import sys
from pathlib import Path

# slice, its arc, kit counterpart
ROWS = (
    ("cfg_latch_1", "D", "Q", "sky130_fd_sc_hd__dlxtp_1"),
    ("mux2_tg", "A0", "Y", "sky130_fd_sc_hd__mux2_1"),
)
SLEW = 0.1
LOAD = 0.004


class TableError(Exception):
    pass


def group(text, header, start=0):
    """Body of the first group that opens with header at or after start."""
    match = re.compile(re.escape(header) + r"\s*\{").search(text, start)
    if not match:
        raise TableError(f"no group {header}")
    depth, index = 1, match.end()
    while depth:
        if index >= len(text):
            raise TableError(f"group {header} is not closed")
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return text[match.end():index - 1]


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def templates(text):
    out = {}
    for match in re.finditer(r"lu_table_template\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        body = group(text, match.group(0)[:-1].rstrip(), match.start())
        out[match.group(1)] = {axis: numbers(found.group(1)) for axis, found in
                               ((axis, re.search(axis + r'\s*\(\s*"([^"]*)"', body))
                                for axis in ("index_1", "index_2")) if found}
    return out


def table(text, cell, pin, related, name):
    """Index and values of one delay table of a cell's arc."""
    body = group(text, f'cell ("{cell}")') if f'cell ("{cell}")' in text else group(text, f"cell ({cell})")
    pin_header = f'pin ("{pin}")' if f'pin ("{pin}")' in body else f"pin ({pin})"
    pin_body = group(body, pin_header)
    for match in re.finditer(r"timing\s*\(\s*\)\s*\{", pin_body):
        timing = group(pin_body, match.group(0)[:-1].rstrip(), match.start())
        if not re.search(r'related_pin\s*:\s*"' + re.escape(related) + '"', timing):
            continue
        found = re.search(name + r'\s*\(\s*"?(\w+)"?\s*\)\s*\{', timing)
        if not found:
            raise TableError(f"{cell} {related}->{pin} has no {name}")
        values = group(timing, found.group(0)[:-1].rstrip(), found.start())
        axes = dict(templates(text).get(found.group(1), {}))
        for axis in ("index_1", "index_2"):
            own = re.search(axis + r'\s*\(\s*"([^"]*)"', values)
            if own:
                axes[axis] = numbers(own.group(1))
        rows = [numbers(row) for row in re.findall(r'"([^"]*)"', values.split("values", 1)[1])]
        if "index_1" not in axes or "index_2" not in axes:
            raise TableError(f"{cell} {related}->{pin} {name} has no index")
        if len(rows) != len(axes["index_1"]) or any(len(row) != len(axes["index_2"]) for row in rows):
            raise TableError(f"{cell} {related}->{pin} {name}: values do not fit the index")
        return axes["index_1"], axes["index_2"], rows
    raise TableError(f"{cell} has no arc {related}->{pin}")


def interpolate(index_1, index_2, rows, first, second):
    """Bilinear value inside the table; a point outside it fails."""
    def span(axis, value):
        if not axis[0] <= value <= axis[-1]:
            raise TableError(f"{value} lies outside {axis[0]} to {axis[-1]}")
        for place in range(len(axis) - 1):
            if axis[place] <= value <= axis[place + 1]:
                return place, (value - axis[place]) / (axis[place + 1] - axis[place])
        return len(axis) - 2, 1.0
    row, share_1 = span(index_1, first)
    column, share_2 = span(index_2, second)
    low = rows[row][column] + share_2 * (rows[row][column + 1] - rows[row][column])
    high = rows[row + 1][column] + share_2 * (rows[row + 1][column + 1] - rows[row + 1][column])
    return low + share_1 * (high - low)


def leakage(text, cell):
    body = group(text, f'cell ("{cell}")') if f'cell ("{cell}")' in text else group(text, f"cell ({cell})")
    match = re.search(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)", body)
    if not match:
        raise TableError(f"{cell} has no cell_leakage_power")
    return float(match.group(1))


def figures(text, cell, related, pin):
    out = {}
    for name in ("cell_rise", "cell_fall"):
        out[name] = interpolate(*table(text, cell, pin, related, name), SLEW, LOAD)
    out["leakage"] = leakage(text, cell)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", default="lib/imsub__tt_027C_1v80.lib")
    args = parser.parse_args(argv)
    try:
        if not Path(args.lib).is_file():
            raise TableError(f"no Liberty at {args.lib}")
        ours = Path(args.lib).read_text()
        print("| slice | arc | rise / fall (ps) | leakage (pW) | kit counterpart |")
        print("|---|---|---|---|---|")
        for cell, related, pin, kit_cell in ROWS:
            mine = figures(ours, cell, related, pin)
            print(f"| `{cell}` | {related} to {pin} | {1000 * mine['cell_rise']:.0f} / "
                  f"{1000 * mine['cell_fall']:.0f} | {1000 * mine['leakage']:.1f} | `{kit_cell}` |")
    except TableError as error:
        print(f"slice_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
