"""Characteriser tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import characterise, measure
from char.__main__ import area
from char.cells import CELLS
from char.characterise import (FIXED_LOADS, PRINTED, REACH_POINTS, SLEWS, Job, Stimulus,
                               check_table, evaluate, load_axis, pick_side, ramp, subckt_ports)
from char.corners import CORNERS, CharError, Corner, model_lines
from char.liberty import library
from char.spice import Session, read_data

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
NO_PULLUP = CASES / "mux2_tg_no_pullup.spice"
VENV_PYTHON = ROOT / ".venv" / "bin" / "python"
MUX_PORTS = "A0 A1 S Y VGND VNB VPB VPWR"
LOADS = load_axis(0.064)
VDD = 1.8

FAKE_NGSPICE = """\
import sys

if sys.argv[1:2] != ["-p"] or len(sys.argv) != 3:
    print("fake ngspice: expected -p DECK", flush=True)
    sys.exit(2)
print("Circuit: fake", flush=True)
for line in sys.stdin:
    command = line.strip()
    if command == "quit":
        break
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "op":
        print("Warning: singular matrix: check node out_y", flush=True)
    elif command == "stop":
        sys.exit(1)
"""


def write_netlist(folder, header, name="mux2_tg.spice"):
    path = Path(folder) / name
    path.write_text(f"* {name} for the port check\n{header}\n.ends\n")
    return path


def mux_job(tmp_path):
    netlist = write_netlist(tmp_path, f".subckt mux2_tg {MUX_PORTS}")
    return Job("mux2_tg", "tt", netlist, tmp_path / "run")


def pwl_points(stimulus, pin):
    """Times and volts of one input's PWL, read back from its text."""
    numbers = [float(field) for field in stimulus.pwl(pin, VDD).split()]
    return numbers[0::2], numbers[1::2]


def ramp_wave(start, stop, low, high):
    """A 10 ps grid from 0 to 3 ns, flat at low, straight to high between start and stop."""
    time = [index * 10e-12 for index in range(301)]
    wave = []
    for moment in time:
        share = min(1.0, max(0.0, (moment - start) / (stop - start)))
        wave.append(low + share * (high - low))
    return time, wave


# never-crossing measurement

def test_broken_pullup_names_cell_corner_and_point(tmp_path):
    print(f"characterising {NO_PULLUP.name} at tt")
    job = Job("mux2_tg", "tt", NO_PULLUP, tmp_path)
    with pytest.raises(CharError) as caught:
        job.run(loads={"Y": LOADS})
    text = str(caught.value)
    print(text)
    assert text.startswith("mux2_tg/tt ")
    assert "A0->Y" in text
    assert f"slew {SLEWS[0]} ns" in text
    assert f"load {LOADS[0]} pF" in text
    assert "never crosses 0.9 V rising" in text
    assert job.points == 1


def test_crossing_short_of_level_fails():
    time, wave = ramp_wave(1e-9, 1.2e-9, 0.0, 0.89)
    with pytest.raises(CharError, match=r"Y out: never crosses 0\.9 V rising after 0\.5 ns"):
        measure.crossing(time, wave, 0.9, True, 0.5e-9, "Y out")


def test_crossing_before_start_is_ignored():
    time, wave = ramp_wave(1e-9, 1.2e-9, VDD, 0.0)
    assert measure.crossing(time, wave, 0.9, False, 0.5e-9, "Y") == pytest.approx(1.1e-9)
    with pytest.raises(CharError, match="falling after 1.5 ns"):
        measure.crossing(time, wave, 0.9, False, 1.5e-9, "Y")


def test_edge_measures_straight_ramps():
    time, stimulus = ramp_wave(1e-9, 1.1e-9, 0.0, VDD)
    response = ramp_wave(1.2e-9, 1.4e-9, 0.0, VDD)[1]
    delay, transition = measure.edge(time, stimulus, response, VDD, True, True, 0.5e-9, "A0->Y")
    assert delay == pytest.approx(0.25e-9)
    assert transition == pytest.approx(0.12e-9)


@pytest.mark.parametrize("top, level", [(0.85, "0.9"), (1.4, "1.44")])
def test_edge_short_of_level_fails(top, level):
    time, stimulus = ramp_wave(1e-9, 1.1e-9, 0.0, VDD)
    response = ramp_wave(1.2e-9, 1.4e-9, 0.0, top)[1]
    with pytest.raises(CharError, match=rf"A0->Y output: never crosses {level} V rising"):
        measure.edge(time, stimulus, response, VDD, True, True, 0.5e-9, "A0->Y")


def test_value_at_limits():
    time, wave = ramp_wave(1e-9, 2e-9, 0.0, 1.0)
    assert measure.value_at(time, wave, 1.5e-9, "Y") == pytest.approx(0.5)
    assert measure.value_at(time, wave, time[-1] + 0.5e-13, "Y") == wave[-1]
    for at in (time[-1] + 2e-13, -1e-12):
        with pytest.raises(CharError, match="no value at"):
            measure.value_at(time, wave, at, "Y")
    with pytest.raises(CharError, match="no value at"):
        measure.value_at([], [], 0.0, "Y")


def test_settled_within_two_percent():
    time = [0.0, 1e-9]
    assert measure.settled(time, [VDD, VDD - 0.035], VDD, VDD, 1e-9, "Y") == pytest.approx(VDD - 0.035)
    with pytest.raises(CharError, match="not settled to 1.80 V"):
        measure.settled(time, [VDD, VDD - 0.037], VDD, VDD, 1e-9, "Y")


def test_integral_of_part_window():
    time = [0.0, 1e-9, 2e-9]
    assert measure.integral(time, [2.0, 2.0, 2.0], 0.5e-9, 1.5e-9) == pytest.approx(2e-9)
    assert measure.integral(time, [0.0, 1.0, 0.0], 0.0, 2e-9) == pytest.approx(1e-9)


# ngspice output

@pytest.fixture
def fake_ngspice(tmp_path):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!{sys.executable}\n{FAKE_NGSPICE}")
    script.chmod(0o755)
    deck = tmp_path / "deck.cir"
    deck.write_text("* fake deck\n.end\n")
    return script, deck


def test_fake_ngspice_unknown_line_fails(tmp_path, fake_ngspice):
    script, deck = fake_ngspice
    session = Session(tmp_path / "run", deck, "fake", command=(str(script),))
    try:
        assert session.run(["alter cload_y = 1e-15"]) == []
        with pytest.raises(CharError, match="fake: unparsed ngspice line: "
                                            "Warning: singular matrix: check node out_y"):
            session.run(["op"])
        accept = re.compile(r"Warning: singular matrix: .*")
        assert session.run(["op"], accept=accept) == ["Warning: singular matrix: check node out_y"]
    finally:
        session.close()
    assert "@@done4" in (tmp_path / "run" / "ngspice.log").read_text()


def test_fake_ngspice_stopping_fails(tmp_path, fake_ngspice):
    script, deck = fake_ngspice
    session = Session(tmp_path / "run", deck, "fake", command=(str(script),))
    try:
        with pytest.raises(CharError, match="fake: ngspice stopped"):
            session.run(["stop"])
    finally:
        session.close()


def test_missing_ngspice_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text("* no deck\n.end\n")
    with pytest.raises(CharError, match="absent: ngspice stopped"):
        Session(tmp_path / "run", deck, "absent", command=(str(tmp_path / "no_ngspice"),))


def test_ngspice_error_line_fails(tmp_path):
    deck = tmp_path / "divider.cir"
    deck.write_text("* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 1k\n.end\n")
    print("running ngspice on a divider")
    session = Session(tmp_path / "run", deck, "divider")
    try:
        session.run(["op"])
        lines = session.run(["print v(b)"], accept=PRINTED)
        assert "v(b) = 9.000000e-01" in lines
        with pytest.raises(CharError, match="unparsed ngspice line: Error: no such device"):
            session.run(["alter r9 = 5"])
    finally:
        session.close()


NAMES = ["v(a)", "v(b)"]


def test_read_data_good_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) V(B)\n 0 0 1.8\n 1e-11 0.5 1.7\n")
    assert read_data(path, NAMES, "good") == [[0.0, 1e-11], [0.0, 0.5], [1.8, 1.7]]


@pytest.mark.parametrize("text, message", [
    ("time v(a) v(b)\n0 0 1.8\n1e-11 0.5x 1.7\n", "line 3 unparsed: 1e-11 0.5x 1.7"),
    ("time v(a) v(b)\n0 0 1.8\n1e-11 0.5\n", "line 3 unparsed: 1e-11 0.5"),
    ("time v(a) v(b)\n0 0 1.8\n\n1e-11 0.5 1.7\n", "line 3 unparsed"),
    ("time v(a) v(c)\n0 0 1.8\n1e-11 0.5 1.7\n", r"has columns \['time', 'v\(a\)', 'v\(c\)'\]"),
    ("time v(a)\n0 0\n1e-11 0.5\n", "has columns"),
    ("", "is empty"),
    ("time v(a) v(b)\n0 0 1.8\n", "has fewer than two points"),
], ids=["garbled", "short", "blank", "names", "missing_column", "empty", "one_point"])
def test_read_data_bad_file(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(CharError, match=f"bad: wave.txt {message}"):
        read_data(path, NAMES, "bad")


def test_read_data_missing_file(tmp_path):
    with pytest.raises(CharError, match="ngspice wrote no wave.txt"):
        read_data(tmp_path / "wave.txt", NAMES, "bad")


# netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match=r"mux2_tg: no netlist at .*\(run signoff extract first\)"):
        Job("mux2_tg", "tt", tmp_path / "mux2_tg.spice", tmp_path / "run")


def test_netlist_without_subckt_fails(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt mux2_tg_old " + MUX_PORTS)
    with pytest.raises(CharError, match="has no .subckt mux2_tg"):
        Job("mux2_tg", "tt", netlist, tmp_path / "run")


def test_netlist_with_foreign_port_fails(tmp_path):
    netlist = write_netlist(tmp_path, f".subckt mux2_tg {MUX_PORTS} TE")
    with pytest.raises(CharError, match="mux2_tg/tt: netlist port TE is not a pin"):
        Job("mux2_tg", "tt", netlist, tmp_path / "run")


def test_netlist_missing_a_pin_fails(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt mux2_tg A0 A1 Y VGND VNB VPB VPWR")
    with pytest.raises(CharError, match=r"\bS\b"):
        Job("mux2_tg", "tt", netlist, tmp_path / "run")


def test_subckt_ports_read_continued_line(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt mux2_tg A0 A1 S Y\n+ VGND VNB VPB VPWR")
    assert subckt_ports(netlist, "mux2_tg") == MUX_PORTS.split()


def test_unknown_cell_or_corner_fails(tmp_path):
    netlist = write_netlist(tmp_path, f".subckt mux2_tg {MUX_PORTS}")
    with pytest.raises(CharError, match="mux3: not a slice"):
        Job("mux3", "tt", netlist, tmp_path / "run")
    with pytest.raises(CharError, match="nokit: not a characterisation corner"):
        Job("mux2_tg", "nokit", netlist, tmp_path / "run")


def test_cli_without_netlist_fails(tmp_path):
    empty = tmp_path / "netlists"
    empty.mkdir()
    command = [str(VENV_PYTHON), "-m", "char", "--netlists", str(empty), "--lef", "build/lef",
               "--out", str(tmp_path / "char"), "--lib", str(tmp_path / "lib"),
               "--verilog", str(tmp_path / "verilog"), "--cells", "mux2_tg", "--corners", "tt"]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "char: mux2_tg: no netlist at" in result.stderr
    assert "signoff extract" in result.stderr
    assert not (tmp_path / "lib").exists()
    assert not (tmp_path / "verilog").exists()


def test_area_needs_lef_size(tmp_path):
    with pytest.raises(CharError, match="mux2_tg: no LEF at"):
        area(tmp_path, "mux2_tg")
    (tmp_path / "mux2_tg.lef").write_text("MACRO mux2_tg\n  CLASS CORE ;\nEND mux2_tg\n")
    with pytest.raises(CharError, match="no SIZE line"):
        area(tmp_path, "mux2_tg")
    (tmp_path / "mux2_tg.lef").write_text("MACRO mux2_tg\n  SIZE 2.76 BY 2.72 ;\nEND mux2_tg\n")
    assert area(tmp_path, "mux2_tg") == pytest.approx(2.76 * 2.72)


# worst side state

@pytest.mark.parametrize("edge_name", ["rise", "fall"])
@pytest.mark.parametrize("delays", [(1.0, 2.0), (2.0, 1.0)])
def test_pick_side_takes_slower(edge_name, delays):
    candidates = [(number, {edge_name: {"delay": delay}}) for number, delay in enumerate(delays)]
    side, picked = pick_side(candidates, edge_name)
    assert picked[edge_name]["delay"] == 2.0
    assert side == delays.index(2.0)


def test_pick_side_per_edge():
    candidates = [(0, {"rise": {"delay": 1.0}, "fall": {"delay": 2.0}}),
                  (1, {"rise": {"delay": 2.0}, "fall": {"delay": 1.0}})]
    assert pick_side(candidates, "rise")[0] == 1
    assert pick_side(candidates, "fall")[0] == 0


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_takes_largest(values):
    assert measure.worst(list(values), lambda value: value) == 2.0


def test_worst_tie_and_empty():
    candidates = [("first", 1.0), ("second", 1.0)]
    assert measure.worst(candidates, lambda item: item[1])[0] == "first"
    with pytest.raises(CharError, match="no candidate"):
        measure.worst([], lambda item: item)


# table size

@pytest.mark.parametrize("slews, loads, message", [
    (SLEWS[:4], LOADS, "table of 4 by 7"),
    (SLEWS, LOADS[:4], "table of 7 by 4"),
    ((0.0,) + SLEWS[1:], LOADS, "slew axis"),
    (SLEWS, (-0.001,) + LOADS[1:], "load axis"),
    (SLEWS[:2] + SLEWS[1:6], LOADS, "slew axis"),
    (SLEWS, LOADS[::-1], "load axis"),
], ids=["4_slews", "4_loads", "zero_slew", "negative_load", "repeated_slew", "falling_loads"])
def test_check_table_refuses(slews, loads, message):
    with pytest.raises(CharError, match=message):
        check_table(slews, loads)


def test_check_table_passes_five_by_five():
    check_table(SLEWS[:5], LOADS[:5])
    check_table(SLEWS, LOADS)


def test_small_table_fails_before_ngspice(tmp_path, monkeypatch):
    def no_session(*args, **kwargs):
        raise AssertionError("ngspice started")

    monkeypatch.setattr(characterise, "Session", no_session)
    job = mux_job(tmp_path)
    with pytest.raises(CharError, match="table of 7 by 4"):
        job.run(SLEWS, {"Y": LOADS[:4]})
    with pytest.raises(CharError, match="needs a load axis for each of Y"):
        job.run(SLEWS, {"X": LOADS})
    assert not (tmp_path / "run" / "ngspice.log").exists()
    assert job.points == 0


# stimulus

def test_stimulus_overlap_fails():
    stimulus = Stimulus({"A0": 0})
    stimulus.step("A0", 1e-9, 1, 0.1e-9)
    with pytest.raises(CharError, match="input A0: point at 1.05 ns overlaps the last"):
        stimulus.step("A0", 1.05e-9, 0, 0.1e-9)
    with pytest.raises(CharError, match="overlaps"):
        stimulus.step("A0", 2e-9, 0, 0.0)


def crossings(stimulus, pin):
    time, volts = pwl_points(stimulus, pin)
    rise = measure.crossing(time, volts, 0.5 * VDD, True, 0.0, pin)
    fall = measure.crossing(time, volts, 0.5 * VDD, False, rise, pin)
    return max(volts), rise, fall


@pytest.mark.parametrize("width", [0.1e-9, 0.3e-9])
def test_short_pulse_stays_below_top(width):
    ramp_time = ramp(0.2)
    stimulus = Stimulus({"WE": 0})
    stimulus.pulse("WE", 1e-9, width, ramp_time)
    top, rise, fall = crossings(stimulus, "WE")
    assert top < VDD
    assert top == pytest.approx(VDD * (0.5 + 0.5 * width / ramp_time), rel=1e-5)
    assert rise == pytest.approx(1e-9, abs=1e-15)
    assert fall - rise == pytest.approx(width, abs=1e-14)


@pytest.mark.parametrize("width", [0.5e-9, ramp(0.2)], ids=["long", "equal_to_ramp"])
def test_full_pulse_width(width):
    ramp_time = ramp(0.2)
    stimulus = Stimulus({"WE": 0})
    stimulus.pulse("WE", 1e-9, width, ramp_time)
    top, rise, fall = crossings(stimulus, "WE")
    assert top == pytest.approx(VDD)
    assert fall - rise == pytest.approx(width, abs=1e-14)


def test_ramp_gives_table_slew():
    stimulus = Stimulus({"A0": 0})
    stimulus.step("A0", 1e-9, 1, ramp(0.1))
    time, volts = pwl_points(stimulus, "A0")
    low = measure.crossing(time, volts, 0.2 * VDD, True, 0.0, "A0")
    high = measure.crossing(time, volts, 0.8 * VDD, True, 0.0, "A0")
    assert high - low == pytest.approx(0.1e-9, abs=1e-15)


# corners

def test_model_lines_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="PDK_ROOT is not set"):
        model_lines("tt")


def test_model_lines_unknown_process():
    with pytest.raises(CharError, match="has no section nokit"):
        model_lines("nokit")


def test_model_lines_typical():
    lines = model_lines("tt")
    assert lines
    for line in lines:
        if line.startswith(".include "):
            assert Path(line.split(None, 1)[1]).is_file(), line
        else:
            assert line.lower().startswith(".param"), line


def fake_kit(root, section):
    folder = root / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(f"* fake model library\n{section}\n")


@pytest.mark.parametrize("section, message", [
    (".lib tt\n.include models.spice", "section tt has no .endl"),
    (".lib tt\n.option scale=1e-6\n.endl tt", "unexpected line in section tt: .option scale=1e-6"),
], ids=["no_endl", "foreign_line"])
def test_model_lines_bad_section(tmp_path, monkeypatch, section, message):
    fake_kit(tmp_path, section)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match=message):
        model_lines("tt")


def test_model_lines_without_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match="no model library at"):
        model_lines("tt")


def test_library_names():
    assert CORNERS["tt"].library == "imsub__tt_027C_1v80"
    assert CORNERS["ss"].library == "imsub__ss_125C_1v60"
    assert Corner("cold", "ss", 1.95, -40.0).library == "imsub__ss_n40C_1v95"


# job checks that run without ngspice

def test_bisect_finds_threshold(tmp_path):
    job = mux_job(tmp_path)
    threshold = 0.37e-9
    found = job.bisect(None, lambda offset, name: offset >= threshold, -1.5e-9, 2.0e-9, "setup")
    assert threshold <= found <= threshold + 3.5e-9 / 2 ** characterise.BISECTION_STEPS


def test_bisect_needs_a_bracket(tmp_path):
    job = mux_job(tmp_path)
    with pytest.raises(CharError, match="mux2_tg/tt setup: fails even at 2 ns"):
        job.bisect(None, lambda offset, name: False, -1.5e-9, 2.0e-9, "setup")
    with pytest.raises(CharError, match="mux2_tg/tt setup: passes even at -1.5 ns"):
        job.bisect(None, lambda offset, name: True, -1.5e-9, 2.0e-9, "setup")


def latch_job(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt cfg_latch_1 D WE Q Q_N VGND VNB VPB VPWR gcfg",
                            "cfg_latch_1.spice")
    return Job("cfg_latch_1", "tt", netlist, tmp_path / "latch")


class ClosedSession:
    """Stands in for ngspice where every trial is replaced."""

    def __init__(self, folder, deck, label):
        self.folder = folder
        self.deck = Path(deck).read_text()

    def close(self):
        pass


@pytest.mark.parametrize("worse", [0, 1], ids=["held_0_worse", "held_1_worse"])
def test_constraints_take_the_worse_held_value(tmp_path, monkeypatch, worse):
    job = latch_job(tmp_path)
    decks = {}

    def open_session(folder, deck, label):
        session = ClosedSession(folder, deck, label)
        decks[label] = session.deck
        return session

    # Each entry of the worse held value lies 5 ps above the other's.
    def held_constraints(session, held, slews):
        base = 0.1 + (0.005 if held == worse else 0.0)
        return {key: [[base + 0.01 * row + 0.001 * column for column in range(len(slews))]
                      for row in range(len(slews))]
                for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}

    monkeypatch.setattr(characterise, "Session", open_session)
    job.held_constraints = held_constraints
    job.bisect_write = lambda session, measure, low, high, tag: 0.2e-9
    out = job.constraints(None, (0.02, 0.2))
    print(f"held {worse} worse: setup_rise {out['setup_rise']}")
    for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        assert out[key] == out["held"][worse][key]
        assert all(high > low for high_row, low_row in zip(out[key], out["held"][1 - worse][key])
                   for high, low in zip(high_row, low_row))
    assert sorted(decks) == ["cfg_latch_1/tt held 0", "cfg_latch_1/tt held 1"]
    assert ".nodeset v(xdut.x)=0\n" in decks["cfg_latch_1/tt held 0"]
    assert ".nodeset v(xdut.x)=1.8\n" in decks["cfg_latch_1/tt held 1"]
    assert ".nodeset" not in job.tran_deck().read_text()


class RecordingSession:
    """Keeps the commands and writes the data file that a transient would."""

    def __init__(self, folder):
        self.folder = folder
        self.commands = []

    def run(self, commands):
        self.commands += commands
        _, name, *names = next(command for command in commands if command.startswith("wrdata")).split()
        rows = [" ".join(["time", *names]), " ".join(["0"] * (len(names) + 1)),
                " ".join(["1e-9"] + ["0"] * len(names))]
        (self.folder / name).write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("stop, expected", [(11.97e-9, "1.197000e-08"), (11.97e-9 + 1e-15, "1.198000e-08"),
                                            (11.975e-9, "1.198000e-08")],
                         ids=["on_step", "just_past_step", "between_steps"])
def test_transient_ends_on_the_print_step(tmp_path, stop, expected):
    job = mux_job(tmp_path)
    session = RecordingSession(tmp_path)
    job.simulate(session, Stimulus({pin: 0 for pin in job.cell.inputs}), {}, stop, "grid")
    tran = next(command for command in session.commands if command.startswith("tran "))
    print(f"asked to stop at {stop:.6e} s: {tran}")
    assert tran.split()[2] == expected


def written_wave(q, q_n):
    """Two points a nanosecond apart with the outputs at fixed levels."""
    return {"time": [0.0, 1e-9], "v(out_q)": [q, q], "v(out_q_n)": [q_n, q_n]}


@pytest.mark.parametrize("share, settled", [(0.0999, True), (0.1001, False)],
                         ids=["within_tenth", "just_past_tenth"])
def test_trial_needs_the_write_before_it_settled(tmp_path, share, settled):
    job = latch_job(tmp_path)
    print(f"D rising trial with Q at {share} of vdd and Q_N at the rail when it starts")
    wave = written_wave(share * VDD, VDD)
    if settled:
        job.check_written(wave, 1, 0.5e-9, "held0_setup_rise_0_0")
    else:
        with pytest.raises(CharError, match="Q is at 0.180 V when the trial starts, so the write "
                                            "of 0 before it has not settled"):
            job.check_written(wave, 1, 0.5e-9, "held0_setup_rise_0_0")
    print("D falling trial with Q_N short of the rail")
    with pytest.raises(CharError, match="Q_N is at 0.540 V"):
        job.check_written(written_wave(VDD, 0.3 * VDD), 0, 0.5e-9, "held1_setup_fall_0_0")
    with pytest.raises(CharError, match="no value at 2 ns"):
        job.check_written(written_wave(0.0, VDD), 1, 2e-9, "held0_hold_rise_0_0")


@pytest.mark.parametrize("held, value", [(0, 1), (1, 1), (0, 0), (1, 0)])
def test_held_stimulus_writes_the_opposite_value(tmp_path, held, value):
    job = latch_job(tmp_path)
    stimulus, we_mid = job.held_stimulus(held, value, ramp(0.2), ramp(1.5))
    print(f"held {held}, trial value {value}: D {stimulus.points['D']}, WE {stimulus.points['WE']}")
    assert stimulus.points["D"][0] == (0.0, held)
    assert stimulus.points["D"][-1][1] == 1 - value
    assert stimulus.points["WE"][0] == (0.0, 0)
    assert stimulus.points["WE"][-1] == (pytest.approx(0.1e-9 + ramp(0.2)), 1)
    assert we_mid == pytest.approx(0.1e-9 + ramp(0.2) + characterise.SETTLE_START + ramp(1.5))


def test_leakage_state_within_tenth_of_vdd(tmp_path):
    job = mux_job(tmp_path)
    state = {"A0": 1, "A1": 0, "S": 0}
    job.check_state(state, {"Y": 0.91 * VDD})
    with pytest.raises(CharError, match="gives Y = 1.602 V, not 1"):
        job.check_state(state, {"Y": 0.89 * VDD})


def test_evaluate_functions():
    mux = "(A0&!S) | (A1&S)"
    for a0 in (0, 1):
        for a1 in (0, 1):
            for select in (0, 1):
                expect = a1 if select else a0
                assert evaluate(mux, {"A0": a0, "A1": a1, "S": select}) == expect
    assert evaluate("IQ", {"D": 0, "WE": 0, "Q": 1}, "Q") == 1
    assert evaluate("IQ_N", {"D": 0, "WE": 0, "Q": 1}, "Q") == 0
    assert evaluate("IQ_N", {"E": 1, "Z": 0}, "Z") == 1
    with pytest.raises(CharError, match="holds no stored value"):
        evaluate("IQ", {"D": 0, "WE": 0}, "Q")


# Liberty inputs

def test_library_refuses_mixed_results():
    with pytest.raises(CharError, match="tt: no cell results"):
        library("tt", [], {})
    first = {"cell": "mux2_tg", "corner": "tt", "slews": [0.1], "loads": {"Y": [0.001]}}
    latch = {"cell": "cfg_latch_1", "corner": "tt", "slews": [0.1], "loads": {"Q": [0.001], "Q_N": [0.001]}}
    with pytest.raises(CharError, match="result is for ss, not tt"):
        library("tt", [first, dict(latch, corner="ss")], {})
    with pytest.raises(CharError, match="slew axis differs from mux2_tg"):
        library("tt", [first, dict(latch, slews=[0.2])], {})
    with pytest.raises(CharError, match="no load axis for each output"):
        library("tt", [first, dict(latch, loads={"Q": [0.001]})], {})


# load axis and output reach

def test_load_axis_runs_from_the_fixed_loads_to_the_reach():
    axis = load_axis(0.0562)
    print(f"load axis to 0.0562 pF: {axis}")
    assert axis[:len(FIXED_LOADS)] == FIXED_LOADS
    assert len(axis) == len(FIXED_LOADS) + REACH_POINTS
    assert axis[-1] == 0.0562
    ratios = [b / a for a, b in zip(axis[len(FIXED_LOADS) - 1:], axis[len(FIXED_LOADS):])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-3)
    check_table(SLEWS, axis)


def test_load_axis_needs_a_reach_past_the_fixed_loads():
    print("refusing a reach at the last fixed load")
    with pytest.raises(CharError, match="is not above the fixed loads"):
        load_axis(FIXED_LOADS[-1])
    assert load_axis(FIXED_LOADS[-1] * 1.01)[-1] == pytest.approx(FIXED_LOADS[-1] * 1.01)


def reach_job(tmp_path, slews_by_side):
    """A mux job whose arc points give a transition of a share of the load, per arc and side."""
    job = mux_job(tmp_path)

    def arc_point(session, arc, side, slew, load, tag):
        share = slews_by_side[(arc.pin, job.cell.arcs[[a.pin for a in job.cell.arcs].index(arc.pin)]
                               .sides.index(side))]
        return {"rise": {"slew": share * load}, "fall": {"slew": 0.5 * share * load}}

    job.arc_point = arc_point
    return job


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_reach_takes_the_slowest_arc_and_side(tmp_path, order):
    shares = {("A0", 0): 10.0, ("A0", 1): 10.0, ("A1", 0): 10.0, ("A1", 1): 10.0,
              ("S", 0): 10.0, ("S", 1): 10.0}
    shares[("A0", 0) if order == "slow_first" else ("S", 1)] = 30.0
    job = reach_job(tmp_path, shares)
    found = job.reach(None, 1.5)["Y"]
    print(f"{order}: reach {found} pF, expected just under {1.5 / 30} pF")
    assert 1.5 / 30 * 0.98 <= found <= 1.5 / 30


@pytest.mark.parametrize("over, fails", [(1.001, True), (1.0, False)], ids=["just_past", "at_limit"])
def test_reach_light_end_just_past_the_limit(tmp_path, over, fails):
    share = 1.5 / 0.008 * over
    job = reach_job(tmp_path, {(pin, side): share for pin in ("A0", "A1", "S") for side in (0, 1)})
    print(f"transition {share * 0.008:.4f} ns at 0.008 pF")
    if fails:
        with pytest.raises(CharError, match="passes 1.5 ns even at 0.008 pF"):
            job.reach(None, 1.5)
    else:
        assert job.reach(None, 1.5)["Y"] == 0.008


@pytest.mark.parametrize("share, reach", [(1.0, 1.5), (0.75, 2.0)])
def test_reach_of_a_strong_driver_past_the_first_bracket(tmp_path, share, reach):
    # The heavy end doubles from 0.256 pF until the transition passes the limit.
    job = reach_job(tmp_path, {(pin, side): share for pin in ("A0", "A1", "S") for side in (0, 1)})
    found = job.reach(None, 1.5)["Y"]
    print(f"reach {found} pF, expected just under {reach} pF")
    assert reach * 0.98 <= found <= reach


def test_reach_needs_a_bracket(tmp_path):
    print("refusing a transition past the limit at the light end and within it at the heavy end")
    fast = reach_job(tmp_path, {key: 0.1 for key in [(pin, side) for pin in ("A0", "A1", "S")
                                                      for side in (0, 1)]})
    with pytest.raises(CharError, match="stays within 1.5 ns even at 4.096 pF"):
        fast.reach(None, 1.5)
    slow = reach_job(tmp_path, {key: 1000.0 for key in [(pin, side) for pin in ("A0", "A1", "S")
                                                         for side in (0, 1)]})
    with pytest.raises(CharError, match="passes 1.5 ns even at 0.008 pF"):
        slow.reach(None, 1.5)


# side states and shared energy

def test_select_arc_rises_from_either_edge(tmp_path):
    job = mux_job(tmp_path)
    select = next(arc for arc in job.cell.arcs if arc.pin == "S")
    directions = [job.rising_input(select, {"A0": side["A0"], "A1": side["A1"], "S": 0})
                  for side in select.sides]
    print(f"S rises to raise Y with A0=0, A1=1 and falls with A0=1, A1=0: {directions}")
    assert directions == [True, False]
    with pytest.raises(CharError, match="S does not move Y"):
        job.rising_input(select, {"A0": 1, "A1": 1, "S": 0})


def test_outputs_of_one_edge_share_its_energy(tmp_path):
    mux = mux_job(tmp_path)
    assert [mux.sharing(arc) for arc in mux.cell.arcs] == [1, 1, 1]
    latch = latch_job(tmp_path)
    print("D and WE each switch Q and Q_N")
    assert [latch.sharing(arc) for arc in latch.cell.arcs] == [2, 2, 2, 2]


def test_taps_and_fillers_are_not_characterised(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt tap_1 VGND VPWR", "tap_1.spice")
    for name in ("tap_1", "tap_cfg_1", "fill_2", "fill_3", "fill_4"):
        assert not CELLS[name].characterised
    with pytest.raises(CharError, match="tap_1: has no function to characterise"):
        Job("tap_1", "tt", netlist, tmp_path / "tap")
