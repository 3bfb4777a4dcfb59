"""Gate-level simulation of the routed block."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

TESTBENCH = Path(__file__).resolve().parent / "testbench.v"
TOP = "column_testbench"
TIMEOUT = 120

# The path that the testbench times, from route_in3 through the last stage to out.
TIMED_INPUT = "route_in3"
TIMED_STAGE = "sw3"
TIMED_OUTPUT = "out"

VERILOG_WORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign",
                 "supply0", "supply1", "tri", "wand", "wor"}


class Failure(Exception):
    pass


def say(message):
    print(f"gatesim: {message}", flush=True)


def cells_of(netlist):
    """Map each cell type of a flat netlist to its first instance."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", netlist.read_text(), flags=re.S)
    cells = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", text, re.M):
        cell, instance = match.groups()
        if cell not in VERILOG_WORDS:
            cells.setdefault(cell, instance)
    return cells


def modules_of(paths):
    names = set()
    for path in paths:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
        names.update(re.findall(r"^\s*module\s+([A-Za-z_]\w*)", text, re.M))
    return names


def split_timing_checks(text, source):
    """An SDF's text without its TIMINGCHECK groups, and the groups that were taken out."""
    kept, groups = [], []
    position = 0
    for match in re.finditer(r"\(\s*TIMINGCHECK\b", text):
        if match.start() < position:
            continue
        depth = 0
        end = match.start()
        while True:
            if end >= len(text):
                raise Failure(f"SDF {source} ends inside a TIMINGCHECK group")
            if text[end] == "(":
                depth += 1
            elif text[end] == ")":
                depth -= 1
                if depth == 0:
                    break
            end += 1
        kept.append(text[position:match.start()])
        groups.append(text[match.start():end + 1])
        position = end + 1
    kept.append(text[position:])
    return "".join(kept), groups


def strip_timing_checks(source, target):
    """Copy an SDF without its TIMINGCHECK groups; return the groups left out."""
    kept, groups = split_timing_checks(source.read_text(), source)
    target.write_text(kept)
    return groups


CHECK_ENTRY = re.compile(r"\(\s*(SETUP|HOLD|WIDTH)\s+(\([^()]*\)|\S+)(?:\s+(\([^()]*\)|\S+))?"
                         r"\s+\(\s*([-0-9.eE]*)\s*:\s*([-0-9.eE]*)\s*:\s*([-0-9.eE]*)\s*\)\s*\)")


def timing_checks(groups):
    """The SETUP, HOLD and WIDTH limits of TIMINGCHECK groups, largest value of each."""
    limits = {}
    for group in groups:
        entries = list(CHECK_ENTRY.finditer(group))
        if not entries:
            raise Failure("SDF TIMINGCHECK group with no SETUP, HOLD or WIDTH entry it can read")
        for match in entries:
            kind = match.group(1)
            values = [float(value) for value in match.group(4, 5, 6) if value]
            if not values:
                raise Failure(f"SDF {kind} check without a value: {match.group(0)}")
            limits[kind] = max(limits.get(kind, float("-inf")), max(values))
    return limits


def write_timing(testbench):
    """The setup, hold and width that the testbench's writes give each latch, in ns."""
    text = testbench.read_text()
    found = {}
    for name in ("STEP", "WRITE_SETUP", "WRITE_PULSE"):
        match = re.search(rf"localparam\s+real\s+{name}\s*=\s*([0-9.]+)\s*;", text)
        if not match:
            raise Failure(f"testbench {testbench} has no localparam {name}")
        found[name] = float(match.group(1))
    return {"SETUP": found["WRITE_SETUP"] + found["WRITE_PULSE"],
            "HOLD": found["STEP"] - found["WRITE_SETUP"] - found["WRITE_PULSE"],
            "WIDTH": found["WRITE_PULSE"]}


def judge_checks(limits, given, wire):
    """Refuse a write that gives less than an SDF check asks, after the longest wire delay."""
    for kind, limit in sorted(limits.items()):
        margin = given[kind] - wire
        say(f"SDF {kind} asks {limit:.3f} ns; the testbench's writes give {given[kind]:.3f} ns, "
            f"{margin:.3f} ns after the longest wire")
        if margin < limit:
            raise Failure(f"the testbench's writes give {margin:.3f} ns where the SDF's {kind} "
                          f"check asks {limit:.3f} ns")


def triples(text):
    """The maximum of each (min:typ:max) triple in a delay list."""
    values = []
    for triple in re.findall(r"\(([^()]*)\)", text):
        fields = triple.split(":")
        if len(fields) != 3 or not fields[2].strip():
            raise Failure(f"cannot read the SDF delay ({triple})")
        values.append(float(fields[2]))
    return values


def timed_path(sdf):
    """Rise and fall delay of the timed path, summed from the SDF."""
    text = sdf.read_text()
    wires = {}
    for match in re.finditer(r"\(INTERCONNECT\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)", text):
        wires[(match.group(1), match.group(2))] = triples(match.group(3))
    cell = re.search(r"\(INSTANCE\s+" + TIMED_STAGE + r"\)(.*?)(?:\(CELL\b|\Z)", text, re.S)
    if not cell:
        raise Failure(f"SDF {sdf} has no cell {TIMED_STAGE}")
    path = re.search(r"\(IOPATH\s+A1\s+Y\s+((?:\([^()]*\)\s*)+)\)", cell.group(1))
    into = wires.get((TIMED_INPUT, f"{TIMED_STAGE}/A1"))
    out_of = wires.get((f"{TIMED_STAGE}/Y", TIMED_OUTPUT))
    if not path or into is None or out_of is None:
        raise Failure(f"SDF {sdf} lacks a delay of the path {TIMED_INPUT} to {TIMED_OUTPUT}")
    stage = triples(path.group(1))

    # A wire with one value gives it for both edges.
    into = into * 2 if len(into) == 1 else into
    out_of = out_of * 2 if len(out_of) == 1 else out_of
    return [into[edge] + stage[edge] + out_of[edge] for edge in (0, 1)]


def iverilog_version():
    try:
        result = subprocess.run(["iverilog", "-V"], capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise Failure("cannot start iverilog")
    found = re.search(r"Icarus Verilog version (\d+)", result.stdout + result.stderr)
    if not found:
        raise Failure("cannot read the version of iverilog")
    return int(found.group(1))


def run(command, log):
    say(" ".join(str(part) for part in command))
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise Failure(f"cannot start {command[0]}")
    except subprocess.TimeoutExpired:
        raise Failure(f"{command[0]} ran past {TIMEOUT} s")
    output = result.stdout + result.stderr
    log.write_text(output)
    sys.stdout.write(output)
    sys.stdout.flush()
    return result.returncode, output


def simulate(args):
    # check inputs
    sources = [args.netlist, args.function, args.testbench] + args.models
    if args.sdf is not None:
        sources.append(args.sdf)
    for path in sources:
        if not path.is_file():
            raise Failure(f"{path} does not exist")
    args.out.mkdir(parents=True, exist_ok=True)

    # check that every cell of the netlist has a model
    cells = cells_of(args.netlist)
    if not cells:
        raise Failure(f"netlist {args.netlist} has no instance")
    missing = sorted(set(cells) - modules_of(args.models))
    for cell in missing:
        say(f"no model of {cell} (instance {cells[cell]}) among {' '.join(map(str, args.models))}")
    if missing:
        raise Failure(f"the netlist uses {len(missing)} cells with no model: {' '.join(missing)}")
    say(f"netlist {args.netlist}: {len(cells)} cells, each with a model")

    # check that iverilog can annotate interconnect delays
    if args.sdf is not None:
        version = iverilog_version()
        if version < 13:
            raise Failure(f"iverilog {version} cannot apply the SDF's INTERCONNECT delays, "
                          "which need version 13 or later (-ginterconnect)")

    # Take the TIMINGCHECK groups out of the SDF, because vvp applies none of them and
    # reports each as not supported, and fail below on every other such report.
    command = ["iverilog", "-g2005", "-Tmax", "-DUSE_POWER_PINS", "-s", TOP,
               "-o", args.out / "column.vvp"]
    if args.sdf is not None:
        sdf = args.out / "column.sdf"
        removed = strip_timing_checks(args.sdf, sdf)
        say(f"SDF {args.sdf}: {len(removed)} TIMINGCHECK groups left out in {sdf}")

        # Judge the removed checks against the testbench's own write edges instead.
        text = args.sdf.read_text()
        limits = timing_checks(removed)
        wires = [max(values) for values in (triples(found.group(1)) for found in
                 re.finditer(r"\(INTERCONNECT\s+\S+\s+\S+\s+(.*?)\)\s*$", text, re.M)) if values]
        judge_checks(limits, write_timing(args.testbench), max(wires, default=0.0))
        command += ["-gspecify", "-ginterconnect", f'-DSDF_FILE="{sdf}"']
    command += [args.testbench, args.function, args.netlist] + args.models

    # compile
    status, output = run(command, args.out / "compile.log")
    unknown = sorted(set(re.findall(r"Unknown module type: (\S+)", output)))
    if unknown:
        raise Failure(f"iverilog finds no module {' '.join(unknown)}")
    if status != 0:
        raise Failure(f"iverilog stopped with exit {status}")

    # simulate
    vvp = ["vvp", "-n", args.out / "column.vvp"]
    if args.sdf is not None:
        vvp.append("-sdf-warn")
    status, output = run(vvp, args.out / "simulation.log")
    lines = output.splitlines()
    unsupported = [line for line in lines if re.search(r"not supported", line, re.I)]
    errors = [line for line in lines if re.search(r"SDF ERROR|^Error", line)]
    warnings = [line for line in lines if "SDF WARNING" in line]
    if unsupported:
        raise Failure(f"vvp reports {len(unsupported)} SDF constructs as not supported, first: {unsupported[0]}")
    if errors:
        raise Failure(f"vvp reports {len(errors)} errors, first: {errors[0]}")
    if warnings:
        raise Failure(f"vvp reports {len(warnings)} SDF warnings, first: {warnings[0]}")
    if status != 0:
        raise Failure(f"vvp stopped with exit {status}")
    if not re.search(r"^gatesim: PASS", output, re.M):
        raise Failure("the testbench did not pass")

    # check that the SDF delays, not the models' own, timed the path
    if args.sdf is not None:
        measured = re.search(r"^gatesim: " + TIMED_INPUT + r" to " + TIMED_OUTPUT
                             + r" rise ([-\d.]+) ns, fall ([-\d.]+) ns", output, re.M)
        if not measured:
            raise Failure(f"the testbench did not time {TIMED_INPUT} to {TIMED_OUTPUT}")
        expected = timed_path(sdf)
        for edge, name in enumerate(("rise", "fall")):
            value = float(measured.group(edge + 1))
            if abs(value - expected[edge]) > 0.0015:
                raise Failure(f"{TIMED_INPUT} to {TIMED_OUTPUT} {name} took {value:.3f} ns, "
                              f"but the SDF gives {expected[edge]:.3f} ns")
        say(f"{TIMED_INPUT} to {TIMED_OUTPUT} matches the SDF "
            f"(rise {expected[0]:.3f} ns, fall {expected[1]:.3f} ns)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--models", type=Path, nargs="+", required=True)
    parser.add_argument("--function", type=Path, required=True)
    parser.add_argument("--testbench", type=Path, default=TESTBENCH)
    parser.add_argument("--sdf", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    mode = "zero delay" if args.sdf is None else f"SDF {args.sdf}"
    say(f"simulating {args.netlist} at {mode}")
    try:
        simulate(args)
    except Failure as failure:
        say(f"FAIL, {failure}")
        return 1
    say(f"passed at {mode}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
