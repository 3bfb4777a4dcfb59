"""Slices drawn by the generator."""

import importlib

CELLS = ["tap_1", "cfg_latch_1", "mux2_tg"]
CLASSES = {"tap_1": "CORE WELLTAP"}

# Configuration slices flip about x only, so their gcfg straps stay in one column.
SYMMETRY = {"cfg_latch_1": "X"}


def build(name, rules):
    return importlib.import_module(f"gen.cells.{name}").build(rules)
