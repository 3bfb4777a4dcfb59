"""Scaling bench of Imsub against signoff LVS."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from gen import rules, tile
from imsub.errors import InputError
from imsub.lef import read_lef

BENCH = Path("build/bench")
PYTHON = ".venv/bin/python"
SIZES = ("5x5", "25x10", "100x25")
SLICES = ("tap_1", "tap_cfg_1", "cfg_latch_1", "mux2_tg", "fill_3")
NETS = Path("cells/tile12/nets.toml")
SUPPLIES = ("VGND", "VPWR", "gcfg")

# Doubles netgen's 20-minute time-out, so that the largest array's match may run for
# about 40 minutes before signoff gives up on it.
PATIENCE = 2


class BenchError(Exception):
    """A step of the bench that cannot run."""


def say(text):
    print(f"bench: {text}", flush=True)


def measure(argv):
    """Run one command in this fresh process and write its wall time, exit and peak RSS."""
    parser = argparse.ArgumentParser(prog="tools.bench measure")
    parser.add_argument("--log", required=True)
    parser.add_argument("--result", required=True)
    parser.add_argument("--memory", type=int, required=True,
                        help="address space of each process (bytes)")
    parser.add_argument("command", nargs="+")
    args = parser.parse_args(argv)

    # Cap every process's address space, so that a tool that outgrows the machine fails
    # alone instead of waking the kernel's OOM killer among its neighbours.
    def cap():
        resource.setrlimit(resource.RLIMIT_AS, (args.memory, args.memory))

    start = time.monotonic()
    with open(args.log, "wb") as log:
        try:
            status = subprocess.call(args.command, stdout=log, stderr=subprocess.STDOUT,
                                     preexec_fn=cap)
        except OSError as error:
            log.write(f"cannot start {args.command[0]}: {error}\n".encode())
            status = 127
    wall = time.monotonic() - start

    # Linux gives ru_maxrss in kB, the largest of any one waited-for descendant.
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    Path(args.result).write_text(json.dumps({"seconds": wall, "status": status, "peak_kb": peak}))
    return 0


def memory_cap():
    """Two thirds of the machine's memory, in bytes."""
    return os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") * 2 // 3


def timed(name, command):
    """Run a command through the measuring process; returns seconds, exit status and peak RSS."""
    log, result = BENCH / f"{name}.log", BENCH / f"{name}.time.json"
    result.unlink(missing_ok=True)
    say(f"{name}: {' '.join(command)}")
    subprocess.run([PYTHON, "-m", "tools.bench", "measure", "--log", str(log), "--result", str(result),
                    "--memory", str(memory_cap()), "--", *command], check=False)
    try:
        figures = json.loads(result.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{name}: the measuring process left no result ({error})") from None
    say(f"{name}: {figures['seconds']:.1f} s, peak {figures['peak_kb'] / 1024:.0f} MB, "
        f"exit {figures['status']} (log {log})")
    return figures


def size(text):
    match = re.fullmatch(r"(\d+)x(\d+)", text)
    if not match or min(map(int, match.groups())) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not ROWSxCOLUMNS")
    return tuple(map(int, match.groups()))


# Arrays and their schematics

def build_array(rows, columns):
    """Tile the array into the bench folder with the tile generator."""
    command = [PYTHON, "-m", "gen.tile", "--out", "build", "--array", str(rows), str(columns),
               "--into", str(BENCH)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}: {done.stderr.strip()}")
    say(done.stdout.strip())


def subckt_ports(path, name):
    """The port names of a .subckt line, continuation lines joined."""
    try:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = [line.split()[2:] for line in text.splitlines()
             if line.lower().startswith(f".subckt {name.lower()} ")]
    if len(found) != 1:
        raise BenchError(f"{path} has {len(found)} .subckt lines for {name}, not one")
    return found[0]


def lef_pins(path):
    """The pins of the one macro of an array's LEF, in their order."""
    try:
        macros = read_lef(path).macros
    except InputError as error:
        raise BenchError(str(error)) from None
    if len(macros) != 1:
        raise BenchError(f"{path} holds {len(macros)} macros, not the array's one")
    return list(next(iter(macros.values())).pins)


def write_cdl(composition, path):
    """A schematic generated from the array's composition, for this bench only.

    Every configuration slice (a slice with a gcfg port) has its body on gcfg, as the
    generator allows them only under the marker. The .subckt line takes the LEF's order.
    """
    name = composition.name
    slices = {cell: subckt_ports(f"cells/{cell}/{cell}.cdl", cell)
              for _, row in composition.rows for _, cell in row}
    ports = lef_pins(path.with_suffix(".lef"))
    lines = [f"* {name}: generated by tools/bench.py from the array builder's composition, "
             f"for the scaling bench only, not a sign-off schematic",
             "* The body (VNB) of every configuration slice is on gcfg, every other body on VGND."]
    signals = set()
    for index, (orientation, row) in enumerate(composition.rows, 1):
        lines.append(f"* row {index}, {orientation}")
        for instance, cell in row:
            nets = []
            for port in slices[cell]:
                if port == "VNB":
                    nets.append("gcfg" if "gcfg" in slices[cell] else "VGND")
                elif port == "VPB":
                    nets.append("VPWR")
                elif port in SUPPLIES:
                    nets.append(port)
                else:
                    nets.append(f"{instance}_{port}")
                    signals.add(nets[-1])
            lines.append(f"X{instance} {' '.join(nets)} {cell}")

    # check the LEF's pins against the instances' nets
    if set(ports) != signals | set(SUPPLIES):
        odd = sorted(set(ports) ^ (signals | set(SUPPLIES)))
        raise BenchError(f"{path.with_suffix('.lef')} and the composition of {name} differ in "
                         f"{len(odd)} ports, such as {', '.join(odd[:4])}")
    header, words = [], f".subckt {name}".split()
    for port in ports:
        if len(" ".join(words + [port])) > 90:
            header.append(" ".join(words))
            words = ["+"]
        words.append(port)
    header.append(" ".join(words))
    path.with_suffix(".cdl").write_text("\n".join(lines[:2] + header + lines[2:]
                                                  + [f".ends {name}", ""]))


# The planted bridge

def plant_bridge(source, target, top_name):
    """Copy the array and draw the fault runs' met1 bridge in row 1; returns the step's report."""
    target.write_bytes(source.read_bytes())
    command = [PYTHON, "tests/faults/tile_damage.py", "bridge", str(target), "--top", top_name,
               "--row", "1"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}: "
                         f"{(done.stderr or done.stdout).strip()}")
    return done.stdout.strip()


# Signoff configuration and verdicts

def write_config(name, layout, array):
    """A cells configuration for LVS of the slices and the array, named by its file."""
    text = f"""# Scaling bench: LVS of {array}, generated by tools/bench.py
kind = "cells"
kit = "sky130"
patience = {PATIENCE}

[library]
cells = [{", ".join(f'"{cell}"' for cell in SLICES)}]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}/{{cell}}.cdl"
lef = ["build/lef/{{cell}}.lef", "build/lef/slice_site.lef"]
tap = "tap_1"

[[cell]]
name = "tap_cfg_1"
bias = {{gcfg = "0"}}

[[cell]]
name = "cfg_latch_1"
bias = {{gcfg = "0"}}

[[cell]]
name = "{array}"
layout = "{layout}"
schematic = "{BENCH}/{array}.cdl"
lef = ["{BENCH}/{array}.lef"]
row = false
joined = ["VPWR", "VGND"]
bias = {{gcfg = "0"}}
"""
    path = BENCH / f"{name}.toml"
    path.write_text(text)
    return path


def names_bridge(text):
    return "VGND" in text and "gcfg" in text


def lvs_verdict(name, array, bridged):
    """The array's lvs item in the run's report: clean or fail, caught or missed, or error."""
    path = Path("build/signoff") / name / "report.json"
    try:
        items = json.loads(path.read_text())["checks"]["lvs"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        return "error", f"cannot read the lvs items of {path}: {error!r}"
    found = [item for item in items if isinstance(item, dict) and item.get("name") == array]
    if len(found) != 1:
        return "error", f"{path} has {len(found)} lvs items for {array}, not one"
    passed, text = found[0].get("status") == "pass", str(found[0].get("text", ""))
    if found[0].get("status") not in ("pass", "fail"):
        return "error", f"{found[0].get('status')}: {text}"
    if bridged:
        return ("caught" if not passed and names_bridge(text) else "missed"), text
    return ("clean" if passed else "fail"), text


def imsub_verdict(figures, path, bridged):
    """Imsub's exit and JSON report: clean or fail, caught or missed, or error."""
    if figures["status"] not in (0, 1):
        return "error", f"exit {figures['status']}"
    try:
        record = json.loads(Path(path).read_text())
        findings = record["findings"]
        kinds = [(finding["kind"], finding["message"]) for finding in findings]
    except (OSError, ValueError, KeyError, TypeError) as error:
        return "error", f"exit {figures['status']} and no readable report {path}: {error!r}"
    if record.get("status") != figures["status"] or bool(findings) != (figures["status"] == 1):
        return "error", (f"exit {figures['status']}, and {path} gives status "
                         f"{record.get('status')} with {len(findings)} findings")
    listed = "; ".join(f"{kind}: {message}" for kind, message in kinds)
    if bridged:
        caught = any(kind == "bridge" and names_bridge(message) for kind, message in kinds)
        return ("caught" if caught else "missed"), listed
    return ("fail" if findings else "clean"), listed


def check_seconds(path):
    """Seconds of each check from Imsub's report, or an empty table where it has none."""
    try:
        seconds = json.loads(Path(path).read_text()).get("seconds", {})
    except (OSError, ValueError, AttributeError):
        return {}
    return seconds if isinstance(seconds, dict) else {}


def placement_seconds(checks):
    """The grid and abutment checks' seconds together, or '-' where either is missing."""
    if not {"grid", "abutment"} <= set(checks):
        return "-"
    return f"{checks['grid'] + checks['abutment']:.1f}"


# The bench

def bench_array(rows, columns, table, jobs, nets):
    composition = tile.array(rows, columns, table)
    array = composition.name
    slices = sum(len(row) for _, row in composition.rows)
    say(f"{array}: {slices} slices")

    # array, schematic, bridged copy and configurations
    build_array(rows, columns)
    clean = BENCH / f"{array}.gds"
    write_cdl(composition, clean)
    bridged = BENCH / f"{array}_bridged.gds"
    say(f"{array}: {plant_bridge(clean, bridged, array)}")
    configs = {kind: write_config(f"bench_{array}{suffix}", layout, array)
               for kind, suffix, layout in (("clean", "", clean), ("bridged", "_bridged", bridged))}

    row = {"array": array, "slices": slices}
    for kind, layout in (("clean", clean), ("bridged", bridged)):
        result = BENCH / f"{array}_{kind}.imsub.json"
        result.unlink(missing_ok=True)
        figures = timed(f"{array}_{kind}.imsub",
                        [PYTHON, "-m", "imsub", "check", str(layout), "--top", array,
                         "--nets", str(nets), "--checks", "wells,grounds,grid,abutment",
                         "--json", str(result)])
        row[f"imsub_{kind}"] = figures | dict(zip(("verdict", "detail"),
                                                  imsub_verdict(figures, result, kind == "bridged")))
        row[f"imsub_{kind}"]["checks"] = check_seconds(result)
    for kind, config in configs.items():
        figures = timed(f"{array}_{kind}.lvs",
                        ["signoff", "run", str(config), "--only", "lvs", "-j", str(jobs)])
        row[f"lvs_{kind}"] = figures | dict(zip(("verdict", "detail"),
                                                lvs_verdict(config.stem, array, kind == "bridged")))
    for key in ("imsub_clean", "imsub_bridged", "lvs_clean", "lvs_bridged"):
        say(f"{array}: {key} {row[key]['verdict']} {row[key]['detail'][:160]}")
    return row


def table_lines(rows):
    head = ("array", "slices", "imsub s", "grid+abutment s", "imsub MB", "LVS s", "LVS MB",
            "LVS/imsub",
            "imsub clean", "imsub bridged", "LVS clean", "LVS bridged")
    lines = [head]
    for row in rows:
        imsub, lvs = row["imsub_clean"], row["lvs_clean"]
        failed = "error" in (imsub["verdict"], lvs["verdict"])
        ratio = "-" if failed else f"{lvs['seconds'] / imsub['seconds']:.1f}"
        lines.append((row["array"], str(row["slices"]), f"{imsub['seconds']:.1f}",
                      placement_seconds(imsub.get("checks", {})), f"{imsub['peak_kb'] / 1024:.0f}", f"{lvs['seconds']:.1f}",
                      f"{lvs['peak_kb'] / 1024:.0f}", ratio, imsub["verdict"],
                      row["imsub_bridged"]["verdict"], lvs["verdict"], row["lvs_bridged"]["verdict"]))
    widths = [max(len(line[index]) for line in lines) for index in range(len(head))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in lines]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["measure"]:
        return measure(argv[1:])
    parser = argparse.ArgumentParser(description="Time imsub check against signoff LVS on arrays.")
    parser.add_argument("sizes", nargs="*", type=size, default=[size(text) for text in SIZES],
                        help="arrays as ROWSxCOLUMNS, four slices to a column "
                             f"(default: {' '.join(SIZES)})")
    parser.add_argument("--jobs", type=int, default=1, help="signoff's -j")
    args = parser.parse_args(argv)

    # find the nets file
    nets = NETS
    if not nets.is_file():
        say(f"{NETS} is missing")
        return 2
    BENCH.mkdir(parents=True, exist_ok=True)
    say(f"every measured process is capped at {memory_cap() / 2 ** 30:.1f} GB of address space")

    # run every array
    table = rules.load()
    rows = []
    try:
        for rows_count, columns in args.sizes:
            rows.append(bench_array(rows_count, columns, table, args.jobs, nets))
    except (BenchError, tile.TileError) as error:
        say(str(error))
        return 2

    # print the table and keep the figures
    stamp = time.strftime("%Y-%m-%d %H:%M")
    print(f"\nimsub check against signoff lvs (-j {args.jobs}), {stamp}")
    print("\n".join(table_lines(rows)))
    print("Times are wall seconds of the runs on the clean array. MB is the peak resident set of "
          "the tool's largest process.")
    if any(row[key]["verdict"] == "error" for row in rows for key in ("imsub_clean", "lvs_clean")):
        print("A run that ends in error gives its time and memory up to the error.")
    (BENCH / "bench.json").write_text(json.dumps({"date": stamp, "jobs": args.jobs, "rows": rows},
                                                  indent=1))
    expected = {"imsub_clean": "clean", "imsub_bridged": "caught", "lvs_clean": "clean",
                "lvs_bridged": "caught"}
    wrong = [(row["array"], key, row[key]) for row in rows
             for key, verdict in expected.items() if row[key]["verdict"] != verdict]
    for array, key, run in wrong:
        say(f"{array} {key}: {run['verdict']}, not {expected[key]}: {run['detail'][:300]}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
