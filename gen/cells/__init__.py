"""Slices drawn by the generator."""

import importlib

from gen import lef
from gen.cells import fill

CELLS = ["tap_1", "tap_cfg_1", "cfg_latch_1", "mux2_tg", *fill.SITES]
CLASSES = {"tap_1": "CORE WELLTAP", "tap_cfg_1": "CORE WELLTAP",
           **{name: "CORE SPACER" for name in fill.SITES}}

# Configuration slices flip about x only, so their gcfg straps stay in one column.
SYMMETRY = {"cfg_latch_1": "X", "tap_cfg_1": "X"}


def build(name, rules):
    if name in fill.SITES:
        return fill.build_filler(name, rules)
    return importlib.import_module(f"gen.cells.{name}").build(rules)


def lef_text(name, cell):
    """The LEF of a built slice, with its class and symmetry."""
    source = "fill" if name in fill.SITES else name
    return lef.macro_lef(cell, CLASSES.get(name, "CORE"), SYMMETRY.get(name, "X Y"), source)
