"""Damage a slice's LEF or CDL for the fault runs.

Deliberate test bug: this script breaks a slice's LEF or CDL on purpose, so that signoff's
faults check can show that Imsub's views check catches the damage. Signoff runs it in its
own copy of the project, so only that copy's file changes.
"""

import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

RECT = re.compile(r"^(\s*RECT\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s*;.*)$")


def move_pin(path, pin, dx, shape):
    """Move one RECT of a PIN's PORT by dx um; returns the old and new line."""
    lines = Path(path).read_text().splitlines(keepends=True)
    inside, count = False, 0
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["PIN", pin]:
            inside = True
        elif inside and words[:2] == ["END", pin]:
            break
        elif inside:
            match = RECT.match(line.rstrip("\n"))
            if not match:
                continue
            count += 1
            if count != shape:
                continue
            parts = list(match.groups())
            for index in (1, 5):
                value = Decimal(parts[index]) + Decimal(dx)
                parts[index] = f"{value:.3f}"
            lines[number] = "".join(parts) + "\n"
            Path(path).write_text("".join(lines))
            return line.strip(), lines[number].strip()
    raise SystemExit(f"view_damage: {path} has no RECT {shape} in PIN {pin}")


def drop_port(path, cell, port):
    """Take one port off a cell's .subckt line; returns the new line."""
    lines = Path(path).read_text().splitlines(keepends=True)
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            if port not in words[2:]:
                raise SystemExit(f"view_damage: the .subckt line of {cell} has no port {port}")
            words.remove(port)
            lines[number] = " ".join(words) + "\n"
            Path(path).write_text("".join(lines))
            return lines[number].strip()
    raise SystemExit(f"view_damage: {path} has no .subckt {cell} on one line")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="view_damage")
    actions = parser.add_subparsers(dest="action", required=True)
    move = actions.add_parser("move-pin", help="move one RECT of a PIN sideways")
    move.add_argument("lef")
    move.add_argument("--pin", required=True)
    move.add_argument("--dx", required=True, help="um")
    move.add_argument("--shape", type=int, default=1, help="which RECT of the pin, from 1")
    drop = actions.add_parser("drop-port", help="take a port off a .subckt line")
    drop.add_argument("cdl")
    drop.add_argument("--cell", required=True)
    drop.add_argument("--port", required=True)
    args = parser.parse_args(argv)

    if args.action == "move-pin":
        old, new = move_pin(args.lef, args.pin, args.dx, args.shape)
        print(f"view_damage: {args.lef}: PIN {args.pin}: {old} -> {new}")
    else:
        new = drop_port(args.cdl, args.cell, args.port)
        print(f"view_damage: {args.cdl}: {new}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
