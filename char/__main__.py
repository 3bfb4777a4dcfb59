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
from .characterise import Job
from .corners import CORNERS, CharError
from .liberty import library
from .verilog import model


def area(lef, cell):
    path = Path(lef) / f"{cell}.lef"
    if not path.is_file():
        raise CharError(f"{cell}: no LEF at {path}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharError(f"{path}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def work(task):
    cell, corner, netlists, out = task
    folder = Path(out) / cell / corner
    try:
        result = Job(cell, corner, Path(netlists) / f"{cell}.spice", folder).run()
    except CharError as error:
        return {"error": str(error), "cell": cell, "corner": corner}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char", description=__doc__)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--verilog", default="build/verilog")
    parser.add_argument("--cells", nargs="+", default=sorted(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    started = time.monotonic()
    tasks = [(cell, corner, args.netlists, args.out) for corner in args.corners for cell in args.cells]
    try:
        for cell in args.cells:
            if cell not in CELLS:
                raise CharError(f"{cell}: not a slice that the characteriser knows")
        for corner in args.corners:
            if corner not in CORNERS:
                raise CharError(f"{corner}: not a characterisation corner")
        areas = {cell: area(args.lef, cell) for cell in args.cells}
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    # run one ngspice process per cell and corner
    processes = max(1, min(args.jobs, len(tasks)))
    print(f"char: {len(tasks)} ngspice processes, {processes} at a time", flush=True)
    with multiprocessing.Pool(processes) as pool:
        results = pool.map(work, tasks, chunksize=1)
    failed = [result for result in results if "error" in result]
    for result in failed:
        print(f"char: {result['error']}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = usage.ru_utime + usage.ru_stime
    points = sum(result.get("points", 0) for result in results)
    print(f"char: {len(tasks)} processes, {points} simulations, {core:.1f} core-s, "
          f"{time.monotonic() - started:.1f} s wall", flush=True)
    if failed:
        return 1

    # write the views
    try:
        Path(args.lib).mkdir(parents=True, exist_ok=True)
        for corner in args.corners:
            text = library(corner, [result for result in results if result["corner"] == corner], areas)
            path = Path(args.lib) / f"{CORNERS[corner].library}.lib"
            path.write_text(text)
            print(f"char: wrote {path}")
        if "tt" in args.corners:
            Path(args.verilog).mkdir(parents=True, exist_ok=True)
            typical = CORNERS["tt"].library + ".lib"
            for result in results:
                if result["corner"] == "tt":
                    path = Path(args.verilog) / f"{result['cell']}.v"
                    path.write_text(model(result, typical))
                    print(f"char: wrote {path}")
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
