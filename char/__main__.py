"""Characterise the slices and write Liberty and Verilog."""

import argparse
import json
import multiprocessing
import os
import re
import resource
import sys
import time
from pathlib import Path

from .cells import CELLS
from .characterise import REACH_CORNER, Job, load_axis
from .corners import CORNERS, CharError
from .liberty import library
from .verilog import lef_pins, model


def area(lef, cell):
    path = Path(lef) / f"{cell}.lef"
    if not path.is_file():
        raise CharError(f"{cell}: no LEF at {path}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharError(f"{path}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def reach_work(task):
    cell, netlists, out = task
    folder = Path(out) / cell / "reach"
    try:
        result = Job(cell, REACH_CORNER, Path(netlists) / f"{cell}.spice", folder).find_reach()
    except CharError as error:
        return {"error": str(error), "cell": cell, "corner": REACH_CORNER}
    (folder / "reach.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def work(task):
    cell, corner, netlists, out, loads = task
    folder = Path(out) / cell / corner
    try:
        result = Job(cell, corner, Path(netlists) / f"{cell}.spice", folder).run(loads=loads)
    except CharError as error:
        return {"error": str(error), "cell": cell, "corner": corner}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run_pool(function, tasks, jobs):
    """Run tasks in a pool; the results, and whether any failed."""
    with multiprocessing.Pool(max(1, min(jobs, len(tasks)))) as pool:
        results = pool.map(function, tasks, chunksize=1)
    failed = [result for result in results if "error" in result]
    for result in failed:
        print(f"char: {result['error']}", file=sys.stderr)
    return results, bool(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char", description=__doc__)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--verilog", default="build/verilog")
    parser.add_argument("--cells", nargs="+",
                        default=sorted(name for name, cell in CELLS.items() if cell.characterised))
    parser.add_argument("--models", nargs="+", default=sorted(CELLS),
                        help="cells to write a Verilog model for")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        for cell in [*args.cells, *args.models]:
            if cell not in CELLS:
                raise CharError(f"{cell}: not a slice that the characteriser knows")
        for cell in args.cells:
            if not CELLS[cell].characterised:
                raise CharError(f"{cell}: has no function to characterise")
        for corner in args.corners:
            if corner not in CORNERS:
                raise CharError(f"{corner}: not a characterisation corner")
        areas = {cell: area(args.lef, cell) for cell in args.cells}
        ports = {cell: lef_pins(args.lef, CELLS[cell]) for cell in args.models}
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    # find each output's reach at ss, one ngspice process per cell
    reach_tasks = [(cell, args.netlists, args.out) for cell in args.cells]
    tasks = []
    results = []
    failed = False
    if reach_tasks:
        print(f"char: {len(reach_tasks)} ngspice processes for the output reach", flush=True)
        reaches, failed = run_pool(reach_work, reach_tasks, args.jobs)
        results += reaches
    if not failed:
        for reach in results:
            for output, load in reach["reach"].items():
                print(f"char: {reach['cell']} {output} reaches a {reach['slew']} ns transition at "
                      f"{load} pF at {reach['corner']}", flush=True)
        try:
            axes = {reach["cell"]: {output: load_axis(load) for output, load in reach["reach"].items()}
                    for reach in results}
        except CharError as error:
            print(f"char: {error}", file=sys.stderr)
            return 1
        tasks = [(cell, corner, args.netlists, args.out, axes[cell])
                 for corner in args.corners for cell in args.cells]

    # run one ngspice process per cell and corner
    if tasks:
        print(f"char: {len(tasks)} ngspice processes, {min(args.jobs, len(tasks))} at a time", flush=True)
        tables, failed = run_pool(work, tasks, args.jobs)
        results += tables
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = usage.ru_utime + usage.ru_stime
    points = sum(result.get("points", 0) for result in results)
    print(f"char: {len(reach_tasks) + len(tasks)} processes, {points} simulations, {core:.1f} core-s, "
          f"{time.monotonic() - started:.1f} s wall", flush=True)
    if failed:
        return 1
    results = [result for result in results if "arcs" in result]

    # write the views
    try:
        Path(args.lib).mkdir(parents=True, exist_ok=True)
        for corner in args.corners:
            text = library(corner, [result for result in results if result["corner"] == corner], areas)
            path = Path(args.lib) / f"{CORNERS[corner].library}.lib"
            path.write_text(text)
            print(f"char: wrote {path}")
        Path(args.verilog).mkdir(parents=True, exist_ok=True)
        typical = CORNERS["tt"].library + ".lib"
        for cell in args.models:
            found = [result for result in results if (result["cell"], result["corner"]) == (cell, "tt")]
            if CELLS[cell].characterised and not found:
                print(f"char: no tt result for {cell}, so its model is not written", flush=True)
                continue
            path = Path(args.verilog) / f"{cell}.v"
            path.write_text(model(CELLS[cell], ports[cell], found[0] if found else None, typical))
            print(f"char: wrote {path}")
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
