"""Slices drawn by the generator."""

import importlib

CELLS = ["tap_1", "cfg_latch_1", "mux2_tg"]
CLASSES = {"tap_1": "CORE WELLTAP"}


def build(name, rules):
    return importlib.import_module(f"gen.cells.{name}").build(rules)
