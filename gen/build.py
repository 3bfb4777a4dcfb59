"""Draw slices into GDS and LEF."""

import argparse
import sys
from pathlib import Path

from gen import cells, lef, rules
from gen.draw import write_gds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw Imsub slices.")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("names", nargs="*", help="slices to draw (default: all)")
    args = parser.parse_args(argv)
    table = rules.load()
    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / "slice_site.lef").write_text(lef.site_lef(table))
    for name in args.names or cells.CELLS:
        # draw one slice
        cell = cells.build(name, table)
        write_gds([cell.to_cell()], out / "gds" / f"{name}.gds")
        (out / "lef" / f"{name}.lef").write_text(cells.lef_text(name, cell))
        print(f"drew {name}: {cell.width / 1000:.2f} x {cell.stack.height / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
