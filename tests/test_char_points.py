"""Point checks of the typical Liberty."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from char.corners import model_lines
from liberty_reader import Table, read_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
LIBRARY = ROOT / "lib" / "imsub__tt_027C_1v80.lib"
LIBRARIES = {"tt": LIBRARY, "ss": ROOT / "lib" / "imsub__ss_125C_1v60.lib"}
NETLISTS = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"
PROCESS = "tt"

# constraint grid point, WE and D transitions in ns
WE_SLEW = 0.02
D_SLEW = 0.2

# path point, input transition in ns and load in pF
PATH_SLEW = 0.1
PATH_LOAD = 0.004

EPSILON_0 = 8.8541878128e-12
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    assert match, f"not a SPICE number: {text}"
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def liberty(path=LIBRARY):
    library = read_liberty(path)
    assert library.attribute("time_unit") == "1ns", "Liberty time unit is not 1ns"
    assert library.attribute("voltage_unit") == "1V", "Liberty voltage unit is not 1V"
    assert library.attribute("leakage_power_unit") == "1nW", "Liberty leakage unit is not 1nW"
    assert library.attribute("capacitive_load_unit") == ["1", "pf"], "Liberty load unit is not 1 pF"
    return library


def conditions(library):
    return float(library.attribute("nom_voltage")), float(library.attribute("nom_temperature"))


# netlists

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


class Device:
    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.parameters = parameters

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model else "nfet"


def read_subckt(path, cell):
    """Devices and capacitors of one subcircuit."""
    assert path.is_file(), f"no netlist at {path} (run signoff extract signoff/imsub.toml {cell})"
    devices, capacitors, inside = [], [], False
    for line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == cell:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            assert len(words) == 5, f"{path}: unparsed device line: {line}"
            parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            devices.append(Device(fields[0], words[:4], words[4], parameters))
        elif inside and keyword.startswith("c"):
            assert len(fields) == 4, f"{path}: unparsed capacitor line: {line}"
            capacitors.append((fields[0], fields[1], fields[2], spice_number(fields[3])))
        elif inside:
            raise AssertionError(f"{path}: unparsed line in {cell}: {line}")
    assert devices, f"{path}: no devices in {cell}"
    return devices, capacitors


def mux_levels(state):
    """Node levels of mux2_tg in a static state, as shares of vdd."""
    levels = dict(state, VPWR=1, VPB=1, VGND=0, VNB=0)
    levels["sb"] = 1 - state["S"]
    levels["m"] = state["A1"] if state["S"] else state["A0"]
    levels["mb"] = 1 - levels["m"]
    levels["Y"] = levels["m"]
    return levels


# ngspice

MEASURED = re.compile(r"^([\w()#.\[\]@]+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.IGNORECASE)


def support_files(folder, temperature, cells, process=PROCESS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "models.spi").write_text("\n".join([*model_lines(process), f".temp {temperature}"]) + "\n")
    lines = []
    for cell in cells:
        path = NETLISTS / f"{cell}.spice"
        assert path.is_file(), f"no netlist at {path} (run signoff extract signoff/imsub.toml {cell})"
        lines.append(f".include {path}")
    (folder / "cells.spi").write_text("\n".join(lines) + "\n")


def fill(case, folder, values):
    """Copy a case deck into a run folder with its .param values filled in."""
    path = CASES / case
    assert path.is_file(), f"no deck at {path}"
    text = path.read_text()
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {name} = .*$", re.MULTILINE)
        assert len(pattern.findall(text)) == 1, f"{path} has no single .param {name}"
        text = pattern.sub(f".param {name} = {value:.9g}", text)
    (folder / case).write_text(text)
    return case


def ngspice(folder, deck, names, optional=()):
    """Run a deck in batch mode and return the named figures it printed.

    A figure named in optional may fail to measure, and then comes back as None.
    """
    command = [tool("ngspice"), "-b", deck]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / f"{deck}.log").write_text(output)
    assert result.returncode == 0, f"ngspice {deck} exited {result.returncode}: {output[-2000:]}"
    errors = [line for line in output.splitlines() if re.search(r"error|failed", line, re.IGNORECASE)
              and not any(name.lower() in line.lower() for name in optional)]
    assert not errors, f"ngspice {deck}: " + " | ".join(errors)
    values = {}
    for line in output.splitlines():
        match = MEASURED.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    assert not missing, f"ngspice {deck} printed no {missing}"
    figures = {name: values[name.lower()] for name in names}
    figures.update({name: values.get(name.lower()) for name in optional})
    return figures


# 1. setup and hold

# Every trial starts from a held 0 or a held 1. HELD_POINTS are the entries of D rising that are
# found from both: (corner, kind, WE transition, D transition), transitions in ns.
HELD = (0, 1)
HELD_POINTS = [
    ("tt", "setup", 0.02, 0.02), ("tt", "setup", 0.02, 0.2), ("tt", "setup", 0.02, 1.5),
    ("tt", "hold", 0.02, 0.2), ("tt", "hold", 0.02, 1.5), ("tt", "hold", 0.2, 1.5),
    ("tt", "hold", 1.5, 1.5),
    ("ss", "setup", 0.02, 0.02), ("ss", "setup", 0.02, 0.2), ("ss", "setup", 0.02, 1.5),
    ("ss", "hold", 0.02, 0.2), ("ss", "hold", 0.02, 1.5), ("ss", "hold", 0.2, 1.5),
]
HELD_BRACKET = 0.5
HELD_STEPS = 11
SETUP_REFERENCE = 3.0


def held_trial(folder, point, edge, held, offset, tag, reference=None):
    """One latch transient that starts from a held value; True when the latch keeps the promise.

    point holds the corner's process, vdd and temperature, the kind and both transitions. With
    no reference, a setup trial returns its D to Q delay, or None if Q does not end at D.
    """
    process, vdd, temperature, kind, we_slew, d_slew = point
    new = 1 if edge == "rise" else 0
    old = 1 - new
    lead = offset if kind == "setup" else -offset
    run = folder / tag
    support_files(run, temperature, ["cfg_latch_1"], process)
    deck = fill("latch_held.sp", run, {"vdd": vdd, "we_slew": we_slew * 1e-9, "d_slew": d_slew * 1e-9,
                                       "lead": lead * 1e-9, "held": held, "d_from": old, "d_to": new})
    names = ["we_fall", "d_cross", "q_held", "q_start", "q_n_start", "q_end", "q_n_end", "q_high",
             "q_low", "q_n_high", "q_n_low"]
    figures = ngspice(run, deck, names, optional=["q_cross"])

    # check the hold, the write before the trial and where D was placed
    assert abs(figures["q_held"] - held * vdd) < 0.1 * vdd, \
        f"{tag}: Q starts at {figures['q_held']:.3f} V, not the held {held}"
    assert abs(figures["q_start"] - old * vdd) < 0.1 * vdd \
        and abs(figures["q_n_start"] - new * vdd) < 0.1 * vdd, \
        f"{tag}: the write of {old} before the trial has not settled"
    placed = (figures["we_fall"] - figures["d_cross"]) * 1e9
    assert abs(placed - lead) < 1e-3, f"{tag}: D leads WE by {placed:.4f} ns, not {lead:.4f} ns"

    if kind == "setup":
        kept = abs(figures["q_end"] - new * vdd) < 0.1 * vdd \
            and abs(figures["q_n_end"] - old * vdd) < 0.1 * vdd
        delay = None
        if kept:
            assert figures["q_cross"] is not None, f"{tag}: Q ends at D but never crosses half the swing"
            delay = (figures["q_cross"] - figures["d_cross"]) * 1e9
        words = f", D to Q {delay:.4f} ns" if delay is not None else ""
        print(f"  {tag}: held {held}, offset {offset:.4f} ns, Q ends {figures['q_end']:.3f} V, "
              f"Q_N ends {figures['q_n_end']:.3f} V{words}")
        if reference is None:
            return delay
        # pass when the write lands within 10 percent of the reference delay
        return delay is not None and delay <= 1.1 * reference
    q_move = max(abs(figures["q_high"] - old * vdd), abs(figures["q_low"] - old * vdd))
    q_n_move = max(abs(figures["q_n_high"] - new * vdd), abs(figures["q_n_low"] - new * vdd))
    print(f"  {tag}: held {held}, offset {offset:.4f} ns, Q moves {q_move:.3f} V, "
          f"Q_N moves {q_n_move:.3f} V")
    return q_move < 0.5 * vdd and q_n_move < 0.5 * vdd


def setup_reference(folder, point, edge, held):
    """D to Q delay with a long setup, or None for a hold."""
    if point[3] != "setup":
        return None
    reference = held_trial(folder, point, edge, held, SETUP_REFERENCE, "reference")
    assert reference is not None, \
        f"held {held}: the latch fails even with {SETUP_REFERENCE} ns of setup"
    return reference


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_constraint_point(kind, edge, tmp_path):
    library = liberty()
    vdd, temperature = conditions(library)
    pin = library.one("cell", "cfg_latch_1").one("pin", "D")
    timing = pin.one("timing", related_pin="WE", timing_type=f"{kind}_falling")
    value = Table(library, timing, f"{edge}_constraint").at(WE_SLEW, D_SLEW)
    point = (PROCESS, vdd, temperature, kind, WE_SLEW, D_SLEW)

    # pass from both held values at the Liberty value plus 5 percent or 5 ps, and fail from
    # at least one of them 30 percent short of it
    margin = max(0.05 * abs(value), 0.005)
    safe = value + margin
    short = value - 0.3 * abs(value)
    print(f"{kind}_falling {edge}_constraint at WE {WE_SLEW} ns, D {D_SLEW} ns: Liberty {value:.4f} ns")
    passes, fails = [], []
    for held in HELD:
        folder = tmp_path / f"held{held}"
        reference = setup_reference(folder, point, edge, held)
        passes.append(held_trial(folder, point, edge, held, safe, "safe", reference))
        fails.append(not held_trial(folder, point, edge, held, short, "short", reference))
    assert all(passes), (f"{kind} {edge}: the latch fails at the Liberty's {value:.4f} ns plus a margin "
                         f"of {margin * 1e3:.1f} ps (tolerance 5 percent or 5 ps), held 0 and 1 "
                         f"passing {passes}")
    assert any(fails), (f"{kind} {edge}: the latch still passes from both held values at {short:.4f} ns, "
                        f"30 percent short of the Liberty's {value:.4f} ns (tolerance 30 percent)")


def held_constraint(folder, point, edge, held, value):
    """Least passing offset from a held value, by bisection around the Liberty's figure."""
    kind = point[3]
    reference = setup_reference(folder, point, edge, held)
    low, high = value - HELD_BRACKET, value + HELD_BRACKET
    assert held_trial(folder, point, edge, held, high, "high", reference), \
        f"held {held}: {kind} fails even at {high:.4f} ns"
    assert not held_trial(folder, point, edge, held, low, "low", reference), \
        f"held {held}: {kind} passes even at {low:.4f} ns"
    for step in range(HELD_STEPS):
        middle = 0.5 * (low + high)
        if held_trial(folder, point, edge, held, middle, f"step{step}", reference):
            high = middle
        else:
            low = middle
    return high


@pytest.mark.parametrize("corner, kind, we_slew, d_slew", HELD_POINTS)
def test_latch_held_constraint(corner, kind, we_slew, d_slew, tmp_path):
    library = liberty(LIBRARIES[corner])
    vdd, temperature = conditions(library)
    pin = library.one("cell", "cfg_latch_1").one("pin", "D")
    timing = pin.one("timing", related_pin="WE", timing_type=f"{kind}_falling")
    value = Table(library, timing, "rise_constraint").at(we_slew, d_slew)
    point = (corner, vdd, temperature, kind, we_slew, d_slew)

    # find the entry from each held value, one ngspice at a time for each
    with ThreadPoolExecutor(len(HELD)) as pool:
        found = list(pool.map(lambda held: held_constraint(tmp_path / f"held{held}", point, "rise",
                                                           held, value), HELD))
    worse = max(found)
    tolerance = max(0.05 * abs(value), 0.002)
    print(f"{corner} {kind}_falling rise_constraint at WE {we_slew} ns, D {d_slew} ns: held 0 "
          f"{found[0] * 1e3:.1f} ps, held 1 {found[1] * 1e3:.1f} ps, Liberty {value * 1e3:.1f} ps")
    assert abs(worse - value) <= tolerance, (
        f"{corner} {kind} D rising at WE {we_slew} ns, D {d_slew} ns: the worse held value needs "
        f"{worse * 1e3:.1f} ps and the Liberty gives {value * 1e3:.1f} ps (tolerance 5 percent or 2 ps)")


# 2. leakage

def read_schematic(cell):
    path = SCHEMATICS / cell / f"{cell}.cdl"
    return read_subckt(path, cell)[0]


def test_mux_leakage_point(tmp_path):
    library = liberty()
    vdd, temperature = conditions(library)
    when = "!A0&!A1&!S"
    figure = float(library.one("cell", "mux2_tg").one("leakage_power", when=when).attribute("value"))
    state = {name.lstrip("!"): 0 if name.startswith("!") else 1 for name in when.split("&")}
    levels = mux_levels(state)

    # list the devices that are off with the full supply across them
    off = []
    for device in read_schematic("mux2_tg"):
        drain, gate, source = levels[device.drain], levels[device.gate], levels[device.source]
        if abs(drain - source) != 1:
            continue
        if device.kind == "nfet" and gate == min(drain, source) or \
                device.kind == "pfet" and gate == max(drain, source):
            off.append(device)
    assert off, f"mux2_tg {when}: no device is off with the supply across it"

    # find each one's diffusion sizes in the extracted netlist
    extracted, _ = read_subckt(NETLISTS / "mux2_tg.spice", "mux2_tg")
    lines = ["* mux2_tg off devices alone", ".include models.spi", ".option gmin=1e-15"]
    for number, device in enumerate(off):
        matches = [item for item in extracted if item.model == device.model and item.gate == device.gate
                   and {item.drain, item.source} == {device.drain, device.source}]
        assert len(matches) == 1, f"{device.name}: {len(matches)} matching devices in the extracted netlist"
        twin = matches[0]
        for size in ("w", "l"):
            assert math.isclose(float(twin.parameters[size]), float(device.parameters[size])), \
                f"{device.name}/{twin.name}: {size} differs between schematic and extraction"
        nodes = [f"rail{number}" if levels[net] else "0"
                 for net in (twin.drain, twin.gate, twin.source, twin.bulk)]
        sizes = " ".join(f"{name}={twin.parameters[name]}" for name in ("ad", "pd", "as", "ps", "w", "l"))
        lines += [f"vrail{number} rail{number} 0 {vdd}", f"x{number} {' '.join(nodes)} {twin.model} {sizes}"]
        print(f"off in {when}: {device.name} (extracted {twin.name}) {twin.model} {sizes}")
    probes = [f"i(vrail{number})" for number in range(len(off))]
    lines += [".control", "op", "print " + " ".join(probes), ".endc", ".end"]
    support_files(tmp_path, temperature, [])
    (tmp_path / "alone.sp").write_text("\n".join(lines) + "\n")
    currents = ngspice(tmp_path, "alone.sp", probes)

    # compare the hand sum with the Liberty, within 25 percent
    # The sum leaves out the gate-induced drain leakage of the off pass gate (gate at vdd over
    # drains at 0, but no voltage across it), so it runs somewhat below the cell's figure.
    total = 0.0
    for device, probe in zip(off, probes):
        power = -vdd * currents[probe] * 1e9
        print(f"  {device.name}: {power:.5f} nW")
        total += power
    ratio = total / figure
    print(f"leakage {when}: hand sum {total:.5f} nW, Liberty {figure:.5f} nW, ratio {ratio:.3f}")
    assert abs(ratio - 1) <= 0.25, (f"mux2_tg {when}: hand sum {total:.5f} nW against Liberty "
                                    f"{figure:.5f} nW (tolerance 25 percent)")


# 3. internal energy

class Models:
    """Global parameters and model cards of the corner's model files."""

    FUNCTIONS = {"agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean,
                 "exp": math.exp, "sqrt": math.sqrt, "abs": abs, "min": min, "max": max}
    PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")

    def __init__(self, process):
        self.parameters = {}
        self.files = []
        scales = set()
        for line in model_lines(process):
            if line.lower().startswith(".include"):
                path = Path(line.split()[1])
                assert path.is_file(), f"no model file {path}"
                self.files.append(path)
            elif line.lower().startswith(".param"):
                self.assign(line[len(".param"):])
        for path in self.files:
            depth, statement = 0, ""
            for raw in path.read_text().splitlines():
                line = raw.strip()
                if not line or line.startswith("*"):
                    continue
                if line.startswith("+"):
                    text = line[1:]
                else:
                    statement = line.split()[0].lower()
                    text = line[len(statement):]
                    depth += statement == ".subckt"
                    depth -= statement == ".ends"
                if depth == 0 and statement == ".param":
                    self.assign(text)
                if statement.startswith(".option"):
                    scales.update(re.findall(r"scale\s*=\s*(\S+)", text, re.IGNORECASE))
        assert len(scales) == 1, f"model files give scales {scales}, expected one"
        self.scale = spice_number(scales.pop())

    def assign(self, text):
        # One assignment a line outside subcircuits; the Monte Carlo terms after the braces
        # are kept and evaluate to zero with the switches off.
        match = re.match(r"\s*(\w+)\s*=\s*(.+?)\s*(;.*)?$", text)
        if match and "=" not in match.group(2):
            self.parameters.setdefault(match.group(1).lower(), match.group(2))

    def evaluate(self, text, seen=()):
        names = {}
        for word in set(re.findall(r"[A-Za-z_]\w*", text)):
            key = word.lower()
            if key in self.FUNCTIONS or re.fullmatch(r"e\d*", key):
                continue
            assert key in self.parameters, f"model parameter {key} is not defined"
            assert key not in seen, f"model parameter {key} refers to itself"
            names[word] = self.evaluate(self.parameters[key], seen + (key,))
        functions = {**self.FUNCTIONS, **{name.upper(): value for name, value in self.FUNCTIONS.items()}}
        expression = text.replace("{", "(").replace("}", ")")
        return float(eval(expression, {"__builtins__": {}}, {**functions, **names}))

    def card(self, model, length, width):
        """Parameters of the model bin that holds a drawn length and width in metres."""
        pattern = re.compile(rf"^\.subckt\s+{model}\s.*?^\.ends", re.MULTILINE | re.IGNORECASE | re.DOTALL)
        blocks = [match.group(0) for path in self.files for match in pattern.finditer(path.read_text())]
        assert len(blocks) == 1, f"{len(blocks)} subcircuits {model} in the model files"
        found = []
        for line in logical_lines(blocks[0]):
            if not line.lower().startswith(".model"):
                continue
            pairs = {name.lower(): value for name, value in self.PAIR.findall(line)}
            low, high = float(pairs["lmin"]), float(pairs["lmax"])
            narrow, wide = float(pairs["wmin"]), float(pairs["wmax"])
            if low * (1 - 1e-9) <= length < high * (1 - 1e-9) and narrow * (1 - 1e-9) <= width < wide * (1 - 1e-9):
                found.append((line.split()[1], pairs))
        assert len(found) == 1, f"{model}: {len(found)} bins hold L {length} m, W {width} m"
        name, pairs = found[0]
        wanted = ("toxe", "epsrox", "cgso", "cgdo", "cgbo", "cf", "dlc", "dwc", "cjs", "mjs", "pbs",
                  "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs", "permod")
        missing = [key for key in wanted if key not in pairs]
        assert not missing, f"{model} bin {name} has no {missing}"
        values = {key: self.evaluate(pairs[key]) for key in wanted}
        assert values["permod"] == 1, f"{model} bin {name}: perimeters without the gate edge not handled"
        return name, values


def average_junction(area, bottom, grading, potential, swing):
    """Junction charge over a 0 to swing reverse bias, divided by the swing."""
    if area == 0:
        return 0.0
    exponent = 1 - grading
    return area * bottom * potential * ((1 + swing / potential) ** exponent - 1) / (exponent * swing)


def test_mux_internal_energy_point():
    library = liberty()
    vdd, _ = conditions(library)
    group = library.one("cell", "mux2_tg").one("pin", "Y").one("internal_power", related_pin="A0")
    rise, fall = Table(library, group, "rise_power"), Table(library, group, "fall_power")
    slew, load = rise.index_1[0], rise.index_2[0]
    assert (fall.index_1[0], fall.index_2[0]) == (slew, load), "rise and fall energy axes differ"
    figure = (rise.at(slew, load) + fall.at(slew, load)) * 1e-12
    print(f"mux2_tg A0 internal energy at {slew} ns, {load} pF: rise {rise.at(slew, load):.6f} pJ, "
          f"fall {fall.at(slew, load):.6f} pJ")

    # find the nodes that VPWR charges over one A0 cycle with S and A1 low
    devices, capacitors = read_subckt(NETLISTS / "mux2_tg.spice", "mux2_tg")
    low, high = mux_levels({"A0": 0, "A1": 0, "S": 0}), mux_levels({"A0": 1, "A1": 0, "S": 0})
    switching = {net for net in low if low[net] != high[net]}
    charged = sorted(net for net in switching
                     if any(device.kind == "pfet" and {device.drain, device.source} == {net, "VPWR"}
                            for device in devices))
    assert charged, "no node of mux2_tg is charged from VPWR over an A0 cycle"
    print(f"switching nodes {sorted(switching)}, charged from VPWR {charged}")

    # read the model parameters
    models = Models(PROCESS)
    cards = {}
    for device in devices:
        length = float(device.parameters["l"]) * models.scale
        width = float(device.parameters["w"]) * models.scale
        key = (device.model, length, width)
        if key not in cards:
            cards[key] = models.card(device.model, length, width)
            name, values = cards[key]
            print(f"{device.model} L {length * 1e6:.3g} um W {width * 1e6:.3g} um, bin {name}: "
                  + ", ".join(f"{item} {value:.5g}" for item, value in values.items()))

    # add up each node's capacitance
    # Every capacitor on a charged node counts in full, those to other switching nodes included,
    # and the junctions take their mean over a swing of vdd. The short-circuit current is left
    # out, so the hand figure runs somewhat below the Liberty's.
    nodes = {}
    for net in charged:
        gates = junctions = overlaps = 0.0
        for device in devices:
            length = float(device.parameters["l"]) * models.scale
            width = float(device.parameters["w"]) * models.scale
            _, card = cards[(device.model, length, width)]
            oxide = card["epsrox"] * EPSILON_0 / card["toxe"]
            if device.gate == net:
                gates += oxide * (width - 2 * card["dwc"]) * (length - 2 * card["dlc"])
                gates += (card["cgso"] + card["cgdo"] + 2 * card["cf"]) * width + card["cgbo"] * length
            for side, diffusion in (("d", device.drain), ("s", device.source)):
                if diffusion != net:
                    continue
                area = float(device.parameters[f"a{side}"]) * models.scale ** 2
                perimeter = float(device.parameters[f"p{side}"]) * models.scale
                assert perimeter >= width, f"{device.name}: p{side} is shorter than the gate edge"
                junctions += average_junction(area, card["cjs"], card["mjs"], card["pbs"], vdd)
                junctions += average_junction(perimeter - width, card["cjsws"], card["mjsws"],
                                              card["pbsws"], vdd)
                junctions += average_junction(width, card["cjswgs"], card["mjswgs"], card["pbswgs"], vdd)
                overlaps += (card["cgdo" if side == "d" else "cgso"] + card["cf"]) * width
        wiring = sum(value for _, first, second, value in capacitors if net in (first, second))
        node = gates + junctions + overlaps + wiring
        print(f"  {net}: gates {gates * 1e15:.3f} fF, junctions {junctions * 1e15:.3f} fF, "
              f"overlaps {overlaps * 1e15:.3f} fF, wiring {wiring * 1e15:.3f} fF, "
              f"total {node * 1e15:.3f} fF, C vdd^2 {node * vdd * vdd * 1e15:.3f} fJ")
        nodes[net] = node
    total = sum(nodes.values())

    # compare C vdd^2 with rise plus fall energy, within 35 percent
    hand = total * vdd * vdd
    ratio = figure / hand
    print(f"internal energy per A0 cycle: hand {hand * 1e15:.3f} fJ, Liberty {figure * 1e15:.3f} fJ, "
          f"ratio {ratio:.3f}")
    assert abs(ratio - 1) <= 0.35, (f"mux2_tg A0 rise plus fall energy {figure * 1e15:.3f} fJ against "
                                    f"C vdd^2 of {hand * 1e15:.3f} fJ (tolerance 35 percent)")

    # compare each edge with the nodes that VPWR charges on it, within 35 percent
    for name, table, rising in (("rise", rise, True), ("fall", fall, False)):
        edge_nets = [net for net in charged if (high[net] > low[net]) == rising]
        edge_hand = sum(nodes[net] for net in edge_nets) * vdd * vdd
        edge_figure = table.at(slew, load) * 1e-12
        print(f"{name}_power: hand {edge_hand * 1e15:.3f} fJ on {edge_nets}, Liberty "
              f"{edge_figure * 1e15:.3f} fJ, ratio {edge_figure / edge_hand:.3f}")
        assert edge_nets, f"no node is charged from VPWR on the {name} edge"
        assert abs(edge_figure / edge_hand - 1) <= 0.35, (
            f"mux2_tg A0 {name}_power {edge_figure * 1e15:.3f} fJ against C vdd^2 of "
            f"{edge_hand * 1e15:.3f} fJ on {edge_nets} (tolerance 35 percent)")


# 4. paths against OpenSTA

def sta_delays(folder, script, start, end):
    """Rise and fall path delays from start to end in two report_checks reports."""
    environment = dict(os.environ, LIBERTY=str(LIBRARY), SLEW=str(PATH_SLEW), LOAD=str(PATH_LOAD))
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(CASES / script)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / f"{script}.log").write_text(output)
    assert result.returncode == 0, f"sta {script} exited {result.returncode}: {output[-2000:]}"
    troubles = [line for line in output.splitlines()
                if re.search(r"warning|error|no paths", line, re.IGNORECASE)]
    assert not troubles, f"sta {script}: " + " | ".join(troubles)
    reports = [text for text in output.split("Startpoint:")[1:]]
    assert len(reports) == 2, f"sta {script}: {len(reports)} path reports, expected two"
    delays = {}
    for report, edge, mark in zip(reports, ("rise", "fall"), ("^", "v")):
        times = {}
        for line in report.splitlines():
            for name, label in (("start", start), ("end", end)):
                match = re.match(rf"\s*[-0-9.]+\s+([-0-9.]+)\s+(\^|v)\s+{re.escape(label)}\s*$", line)
                if match:
                    assert match.group(2) == mark, f"sta {script}: {label} is not a {edge} edge"
                    times[name] = float(match.group(1))
        assert set(times) == {"start", "end"}, f"sta {script}: no {start} or {end} line in the {edge} report"
        delays[edge] = times["end"] - times["start"]
    return delays


def path_check(tmp_path, deck, script, cells, start, end):
    library = liberty()
    vdd, temperature = conditions(library)
    support_files(tmp_path, temperature, cells)
    name = fill(deck, tmp_path, {"vdd": vdd, "slew": PATH_SLEW * 1e-9, "load": PATH_LOAD * 1e-12})
    figures = ngspice(tmp_path, name, ["rise_delay", "fall_delay", "y_before_fall", "y_end"])
    assert figures["y_before_fall"] > 0.98 * vdd, f"{deck}: y has not risen before the falling edge"
    assert figures["y_end"] < 0.02 * vdd, f"{deck}: y has not fallen by the end"
    timed = sta_delays(tmp_path, script, start, end)

    # compare each edge, within 10 percent
    for edge in ("rise", "fall"):
        simulated = figures[f"{edge}_delay"] * 1e9
        print(f"{deck} {edge}: ngspice {simulated:.4f} ns, OpenSTA {timed[edge]:.4f} ns, "
              f"ratio {timed[edge] / simulated:.3f}")
    for edge in ("rise", "fall"):
        simulated = figures[f"{edge}_delay"] * 1e9
        assert abs(timed[edge] / simulated - 1) <= 0.10, (
            f"{deck} {edge}: OpenSTA {timed[edge]:.4f} ns against ngspice {simulated:.4f} ns "
            f"(tolerance 10 percent)")


def test_mux_path_against_sta(tmp_path):
    path_check(tmp_path, "mux_path.sp", "mux_path.tcl", ["mux2_tg"], "a0 (in)", "y (out)")


def test_latch_path_against_sta(tmp_path):
    path_check(tmp_path, "latch_path.sp", "latch_path.tcl", ["cfg_latch_1", "mux2_tg"],
               "store/D (cfg_latch_1)", "y (out)")
