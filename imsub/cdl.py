"""CDL reader: the .subckt lines of a netlist."""

from dataclasses import dataclass
from pathlib import Path

from imsub.errors import InputError


@dataclass
class Subckt:
    name: str
    ports: tuple
    path: Path
    line: int


def logical_lines(path, text):
    """Lines with '+' continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def read_file(path):
    """Every .subckt of one CDL file by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    found = {}
    open_subckt = None
    for number, line in logical_lines(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_subckt is not None:
                raise InputError(f"{path}:{open_subckt.line}: .subckt {open_subckt.name} has no .ends "
                                 f"before the .subckt at line {number}")
            if len(words) < 2:
                raise InputError(f"{path}:{number}: .subckt names no cell")
            ports = []
            for word in words[2:]:
                if "=" in word:
                    break
                ports.append(word)
            twice = sorted({port for port in ports if ports.count(port) > 1})
            if twice:
                raise InputError(f"{path}:{number}: .subckt {words[1]} lists {', '.join(twice)} twice")
            if words[1] in found:
                raise InputError(f"{path}:{number}: .subckt {words[1]} is defined twice "
                                 f"(first at line {found[words[1]].line})")
            open_subckt = Subckt(words[1], tuple(ports), path, number)
        elif keyword == ".ends":
            if open_subckt is None:
                raise InputError(f"{path}:{number}: .ends with no .subckt open")
            if len(words) > 1 and words[1] != open_subckt.name:
                raise InputError(f"{path}:{number}: .ends {words[1]} closes .subckt {open_subckt.name}")
            found[open_subckt.name] = open_subckt
            open_subckt = None
    if open_subckt is not None:
        raise InputError(f"{path}:{open_subckt.line}: .subckt {open_subckt.name} has no .ends")
    return found


def read_subckt(paths, cell):
    """The .subckt of one cell from the given CDL files, which must hold it once."""
    if not paths:
        raise InputError(f"no CDL file given, and the views check reads the .subckt of {cell} (--cdl)")
    found = []
    for path in paths:
        subckts = read_file(path)
        if cell in subckts:
            found.append(subckts[cell])
    if not found:
        names = ", ".join(str(path) for path in paths)
        raise InputError(f"{names}: no .subckt {cell}")
    if len(found) > 1:
        raise InputError(f"{found[1].path}:{found[1].line}: .subckt {cell} is defined again "
                         f"(first in {found[0].path}:{found[0].line})")
    return found[0]
