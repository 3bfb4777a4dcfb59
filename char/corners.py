"""Characterisation corners."""

import os
import re
from dataclasses import dataclass
from pathlib import Path


class CharError(Exception):
    """A characterisation step that cannot give a figure."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "v")
        temp = f"{self.temp:03.0f}" if self.temp >= 0 else f"n{-self.temp:02.0f}"
        return f"imsub__{self.process}_{temp}C_{volts}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 27.0),
    "ss": Corner("ss", "ss", 1.60, 125.0),
}


def combined_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CharError(f"no model library at {path}")
    return path


def model_lines(process):
    """Write the corner's .lib section out as absolute .include lines."""
    path = combined_lib()
    lines = path.read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if line.strip().lower() == f".lib {process}"), None)
    if start is None:
        raise CharError(f"{path} has no section {process}")
    out = []
    for line in lines[start + 1:]:
        text = line.strip()
        if text.lower().startswith(".endl"):
            return out
        if not text or text.startswith("*"):
            continue
        include = re.match(r"\.include\s+(\S+)", text, re.IGNORECASE)
        if include:
            out.append(f".include {path.parent / include.group(1)}")
        elif text.lower().startswith(".param"):
            out.append(text)
        else:
            raise CharError(f"{path}: unexpected line in section {process}: {text}")
    raise CharError(f"{path}: section {process} has no .endl")
