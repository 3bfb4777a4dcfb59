"""Characterising a cell whose pins have names of their own."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char.cells import Arc, Cell, states
from char.characterise import Job
from char.corners import CharError
from char.liberty import cell_group
from char.spice import Session
from char.verilog import lef_pins, model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
NETLIST = CASES / "buf_t.spice"
SLEW, LOAD = 0.1, 0.004

BUFFER = Cell(
    name="buf_t",
    inputs=("I",),
    outputs={"Z": "I"},
    supplies={"VDD": "vdd", "NW": "vdd", "VSS": "0", "PW": "0"},
    arcs=(Arc("I", "Z", "positive_unate", ({},)),),
    power="VDD",
    ground="VSS",
    nwell="NW",
    pwell="PW",
    leakage_states=states(("I",)),
    cap_states={"I": ({},)},
)

# the slices' pin names, which no characteriser code may hold
SLICE_PINS = ("D", "WE", "Q", "Q_N", "A0", "A1", "S", "Y", "VPWR", "VGND", "VPB", "VNB", "gcfg")


def test_characteriser_code_names_no_pin():
    for path in sorted((ROOT / "char").glob("*.py")):
        if path.name == "cells.py":
            continue
        text = path.read_text()
        found = [pin for pin in SLICE_PINS if re.search(rf"""["']{re.escape(pin)}["']""", text)]
        print(f"{path.name}: {found or 'no pin names'}")
        assert not found, f"{path.name} names the pins {found}"


def test_buffer_point_with_its_own_pin_names(tmp_path):
    print(f"characterising buf_t at tt, {SLEW} ns and {LOAD} pF, on {NETLIST.name}")
    job = Job("buf_t", "tt", NETLIST, tmp_path, cell=BUFFER)
    session = Session(job.folder, job.tran_deck(), job.label)
    try:
        arcs = job.arcs(session, [SLEW], {"Z": [LOAD]})
        capacitance = job.capacitance(session)
        leakage = job.leakage(session)
    finally:
        session.close()
    tables = arcs[0]["tables"]
    delays = {edge: tables[edge]["delay"][0][0] for edge in ("rise", "fall")}
    slews = {edge: tables[edge]["slew"][0][0] for edge in ("rise", "fall")}
    print(f"I->Z delay {delays}, transition {slews}, I {capacitance['I']['rise'] * 1000:.3f} fF, "
          f"leakage {[round(item['power_nw'], 5) for item in leakage]} nW")
    for edge in ("rise", "fall"):
        assert 0.01 < delays[edge] < 0.2, f"I->Z {edge} delay {delays[edge]} ns"
        assert 0.005 < slews[edge] < 0.2, f"I->Z {edge} transition {slews[edge]} ns"
        assert tables[edge]["supply"][0][0] > 0
    assert 0.0005 < capacitance["I"]["rise"] < 0.005
    assert [item["state"] for item in leakage] == [{"I": 0}, {"I": 1}]
    assert all(item["power_nw"] > 0 for item in leakage)

    # write its Liberty group and Verilog model
    result = {"cell": "buf_t", "corner": "tt", "vdd": job.vdd, "slews": [SLEW], "loads": {"Z": [LOAD]},
              "arcs": arcs, "capacitance": capacitance, "leakage": leakage, "hidden": {}}
    text = "\n".join(cell_group(result, 1.38 * 2.72, BUFFER))
    for line in ("pg_pin (VDD)", "pg_pin (VSS)", "pg_pin (NW)", "pg_pin (PW)", 'related_pin : "I";',
                 "related_ground_pin : VSS;", "related_power_pin : VDD;"):
        assert line in text, f"buf_t Liberty has no {line}"
    pins = lef_pins(CASES, BUFFER)
    assert pins == ["I", "Z", "NW", "PW", "VDD", "VSS"]
    verilog = model(BUFFER, pins, result, "buf_t.lib")
    print(verilog)
    assert "assign Z = I;" in verilog
    assert re.search(r"\(I => Z\) = \([0-9.]+, [0-9.]+\);", verilog)
    (tmp_path / "buf_t.v").write_text(verilog)
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    for defines in ([], ["-DUSE_POWER_PINS"]):
        run = subprocess.run([iverilog, "-g2012", *defines, "-o", str(tmp_path / "buf_t.vvp"),
                              str(tmp_path / "buf_t.v")], capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, f"iverilog {' '.join(defines)}: {run.stdout}{run.stderr}"


def test_lef_pins_must_be_the_cell_entry(tmp_path):
    print("refusing a LEF whose pins differ from the cell entry, or no LEF")
    text = (CASES / "buf_t.lef").read_text().replace("PIN NW", "PIN NWELL").replace("END NW", "END NWELL")
    (tmp_path / "buf_t.lef").write_text(text)
    with pytest.raises(CharError, match="are not the cell entry's"):
        lef_pins(tmp_path, BUFFER)
    with pytest.raises(CharError, match="no LEF"):
        lef_pins(tmp_path / "none", BUFFER)
    (tmp_path / "buf_t.lef").write_text("VERSION 5.7 ;\nSITE core\n  SIZE 0.46 BY 2.72 ;\nEND core\n"
                                        "END LIBRARY\n")
    with pytest.raises(CharError, match="no MACRO buf_t"):
        lef_pins(tmp_path, BUFFER)
