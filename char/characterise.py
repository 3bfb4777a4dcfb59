"""Characterise one slice at one corner."""

import math
import re
import time
from pathlib import Path

from .cells import CELLS
from .corners import CORNERS, CharError, model_lines
from .measure import crossing, edge, integral, settled, value_at, worst
from .spice import Session, read_data

# table axes, in ns and pF
SLEWS = (0.01, 0.025, 0.05, 0.1, 0.3, 0.7, 1.5)
FIXED_LOADS = (0.0005, 0.0015, 0.004)
REACH_POINTS = 4
CONSTRAINT_SLEWS = (0.02, 0.2, 1.5)
CAP_SLEW = 0.1
LEAST_TABLE = 5

# output reach: the load at which the slowest output transition reaches the largest input
# transition at ss, by bisection of the load's logarithm
REACH_CORNER = "ss"
REACH_RANGE = (0.008, 0.256)
REACH_STEPS = 8
REACH_WIDENINGS = 4

# simulation settings
STEP = 10e-12
RELTOL = 1e-4
FAST_RAMP = 20e-12
BISECTION_STEPS = 13
SETUP_RANGE = (-2.5e-9, 3.0e-9)
HOLD_RANGE = (-2.5e-9, 3.0e-9)
SETTLE_START = 3.5e-9
HELD = (0, 1)
PUSHOUT = 1.1
SETTLE_OHMS = 1.5e5
LEAK_GMIN = 1e-15

# Setup and hold trials take a finer step. The hold of a slow D rising (tt, WE 0.02 ns, D 1.5 ns)
# came out 2.4 ps short at a 10 ps step and 0.5 ps short at 5 ps, against a 1 ps step.
CONSTRAINT_STEP = 5e-12

PRINTED = re.compile(r"(\S+)\s+=\s+([-+0-9.eE]+)$")

# 20/80 slew thresholds, so a straight ramp's full swing takes slew / 0.6
SLEW_SHARE = 0.6


def ramp(slew_ns):
    return slew_ns * 1e-9 / SLEW_SHARE


def load_axis(reach):
    """The fixed light loads, then REACH_POINTS loads rising by one ratio up to the reach."""
    top = FIXED_LOADS[-1]
    if not reach > top:
        raise CharError(f"reach {reach} pF is not above the fixed loads, which end at {top} pF")
    ratio = (reach / top) ** (1 / REACH_POINTS)
    grown = [float(f"{top * ratio ** step:.4g}") for step in range(1, REACH_POINTS + 1)]
    return tuple(FIXED_LOADS) + tuple(grown)


def check_table(slews, loads):
    if len(slews) < LEAST_TABLE or len(loads) < LEAST_TABLE:
        raise CharError(f"table of {len(slews)} by {len(loads)} is smaller than "
                        f"{LEAST_TABLE} by {LEAST_TABLE}")
    for name, axis in (("slew", slews), ("load", loads)):
        if any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
            raise CharError(f"{name} axis {axis} is not positive and rising")


def subckt_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise CharError(f"{cell}: no netlist at {path} (run signoff extract first)")
    # join continuation lines first
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CharError(f"{cell}: {path} has no .subckt {cell}")


class Stimulus:
    """Input levels and ramps of one transient, as shares of vdd."""

    def __init__(self, levels):
        self.levels = dict(levels)
        self.points = {pin: [(0.0, level)] for pin, level in levels.items()}

    def add(self, pin, when, level):
        if when <= self.points[pin][-1][0]:
            raise CharError(f"input {pin}: point at {when * 1e9:.4g} ns overlaps the last")
        self.points[pin].append((when, level))

    def step(self, pin, start, level, ramp_time):
        # Hold the last level up to the step, unless the last point already stands there.
        if start != self.points[pin][-1][0]:
            self.add(pin, start, self.points[pin][-1][1])
        self.add(pin, start + ramp_time, level)

    def pulse(self, pin, rise_mid, width, ramp_time):
        """A high pulse of a width between its 50 percent points; a short one never reaches the top."""
        if width >= ramp_time:
            self.step(pin, rise_mid - 0.5 * ramp_time, 1, ramp_time)
            self.step(pin, rise_mid + width - 0.5 * ramp_time, 0, ramp_time)
            return
        self.add(pin, rise_mid - 0.5 * ramp_time, 0)
        self.add(pin, rise_mid + 0.5 * width, 0.5 + 0.5 * width / ramp_time)
        self.add(pin, rise_mid + width + 0.5 * ramp_time, 0)

    def pwl(self, pin, vdd):
        return " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in self.points[pin])


class Job:
    """One ngspice process stepping every point of one cell at one corner."""

    def __init__(self, cell_name, corner_name, netlist, folder, cell=None):
        if cell is None and cell_name not in CELLS:
            raise CharError(f"{cell_name}: not a slice that the characteriser knows")
        if corner_name not in CORNERS:
            raise CharError(f"{corner_name}: not a characterisation corner")
        self.cell = cell or CELLS[cell_name]
        if not self.cell.characterised:
            raise CharError(f"{cell_name}: has no function to characterise")
        self.corner = CORNERS[corner_name]
        self.vdd = self.corner.vdd
        self.label = f"{cell_name}/{corner_name}"
        self.ports = subckt_ports(netlist, cell_name)
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        for port in self.ports:
            if port not in self.cell.supplies and port not in self.cell.inputs \
                    and port not in self.cell.outputs:
                raise CharError(f"{self.label}: netlist port {port} is not a pin of the slice")
        for pin in (*self.cell.inputs, *self.cell.outputs, *self.cell.supplies):
            if pin not in self.ports:
                raise CharError(f"{self.label}: pin {pin} is not a port of the netlist")
        self.points = 0

    # deck

    def node(self, port):
        if port in self.cell.inputs:
            return f"in_{port.lower()}"
        if port in self.cell.outputs:
            return f"out_{port.lower()}"
        if self.cell.supplies[port] != "vdd":
            return "0"
        return "vpwr" if port == self.cell.power else "vwell"

    def header(self, title):
        lines = [f"* {self.cell.name} at {self.corner.name}, {title}"]
        lines += model_lines(self.corner.process)
        lines += [f".option reltol={RELTOL}", f".temp {self.corner.temp}",
                  f".include {self.netlist}"]
        return lines

    def tran_deck(self, held=None):
        """The transient deck; with a held value, in a folder of its own, starting from its hold."""
        lines = self.header("transients" if held is None else f"transients from a held {held}")
        lines.append(f"vvpwr vpwr 0 {self.vdd}")
        lines.append(f"vvwell vwell 0 {self.vdd}")
        for pin in self.cell.inputs:
            lines.append(f"vin_{pin.lower()} in_{pin.lower()} 0 pwl(0 0 1 0)")
        lines.append("xdut " + " ".join(self.node(port) for port in self.ports) + f" {self.cell.name}")
        for pin in self.cell.outputs:
            lines.append(f"cload_{pin.lower()} out_{pin.lower()} 0 1e-18")
        folder = self.folder
        if held is not None:
            # Set the store for the operating point with WE low, so that the clocked feedback's
            # middle nodes start with the charge that a long hold leaves on them.
            lines.append(f".nodeset v(xdut.{self.cell.store})={held * self.vdd:.6g}")
            folder = self.folder / f"held{held}"
            folder.mkdir(parents=True, exist_ok=True)
        lines.append(".end")
        path = folder / "tran.cir"
        path.write_text("\n".join(lines) + "\n")
        return path

    def leak_deck(self):
        lines = self.header("leakage states")

        # Keep the solver's own conductances out of the leakage; at the default gmin of
        # 1e-12 S they add about as much as the devices leak.
        lines.append(f".option gmin={LEAK_GMIN}")
        for index, state in enumerate(self.cell.leakage_states):
            nodes = []
            for port in self.ports:
                if port in self.cell.inputs:
                    nodes.append(f"n{index}_{port.lower()}")
                elif port in self.cell.outputs:
                    nodes.append(f"o{index}_{port.lower()}")
                elif self.cell.supplies[port] == "vdd":
                    nodes.append(f"s{index}")
                else:
                    nodes.append("0")
            lines.append(f"vdd{index} s{index} 0 {self.vdd}")
            for pin in self.cell.inputs:
                lines.append(f"v{index}_{pin.lower()} n{index}_{pin.lower()} 0 {state[pin] * self.vdd}")
            lines.append(f"xl{index} " + " ".join(nodes) + f" {self.cell.name}")
            if self.cell.store:
                level = state[self.cell.stored] * self.vdd
                lines.append(f".nodeset v(xl{index}.{self.cell.store})={level}")
        lines.append(".end")
        path = self.folder / "leak.cir"
        path.write_text("\n".join(lines) + "\n")
        return path

    # simulation

    def simulate(self, session, stimulus, loads, stop, tag, step=STEP):
        self.points += 1
        commands = []
        for pin in self.cell.inputs:
            commands.append(f"alter @vin_{pin.lower()}[pwl] = [ {stimulus.pwl(pin, self.vdd)} ]")
        for pin in self.cell.outputs:
            commands.append(f"alter cload_{pin.lower()} = {max(loads.get(pin, 0.0), 1e-18):.6e}")
        names = [f"v(in_{pin.lower()})" for pin in self.cell.inputs]
        names += [f"i(vin_{pin.lower()})" for pin in self.cell.inputs]
        names += [f"v(out_{pin.lower()})" for pin in self.cell.outputs]
        names += ["i(vvpwr)", "i(vvwell)"]
        data = f"{tag}.txt"

        # End on the print step. At a 10 ps step, ngspice 45 stopped most latch transients of
        # over 11.6 ns that ended between two steps with "Timestep too small" at their last point.
        stop = math.ceil(stop / step - 1e-6) * step
        commands += [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", f"wrdata {data} {' '.join(names)}",
                     "destroy all"]
        session.run(commands)
        columns = read_data(session.folder / data, names, f"{self.label} {tag}")
        (session.folder / data).unlink()
        wave = {"time": columns[0]}
        for name, column in zip(names, columns[1:]):
            wave[name] = column
        return wave

    def settle(self, ramp_time, load):
        return 2 * ramp_time + 1.5e-9 + load * SETTLE_OHMS

    def energy(self, wave, pin, start, stop):
        """Energy drawn from and returned to VPWR, from the wells and from the input's driver."""
        power = [-self.vdd * current for current in wave["i(vvpwr)"]]
        draw = integral(wave["time"], [max(value, 0.0) for value in power], start, stop)
        returned = integral(wave["time"], [max(-value, 0.0) for value in power], start, stop)
        wells = -self.vdd * integral(wave["time"], wave["i(vvwell)"], start, stop)
        source = [-v * i for v, i in zip(wave[f"v(in_{pin.lower()})"], wave[f"i(vin_{pin.lower()})"])]
        driver = integral(wave["time"], source, start, stop)
        return draw, returned, wells, driver

    # delay arcs

    def arc_point(self, session, arc, side, slew, load, tag):
        """Two output edges, rising first, of one arc at one table point."""
        ramp_time = ramp(slew)
        settle = self.settle(ramp_time, load * 1e-12)
        out_first_rising = True
        if arc.kind == "rising_edge":
            out_first_rising = self.level(arc.output, {self.cell.stored: 1}) == 1
            stimulus, edges = self.enable_stimulus(ramp_time, settle)
        else:
            levels = {pin: side.get(pin, 0) for pin in self.cell.inputs}
            in_first_rising = self.rising_input(arc, levels)
            levels[arc.pin] = 0 if in_first_rising else 1
            stimulus = Stimulus(levels)
            first = 0.1e-9
            second = first + ramp_time + settle
            stimulus.step(arc.pin, first, 1 - levels[arc.pin], ramp_time)
            stimulus.step(arc.pin, second, levels[arc.pin], ramp_time)
            edges = [(first, second, in_first_rising), (second, second + ramp_time + settle,
                                                        not in_first_rising)]
        wave = self.simulate(session, stimulus, {arc.output: load * 1e-12}, edges[-1][1], tag)
        result = {}
        returns = []
        time_axis = wave["time"]
        output = wave[f"v(out_{arc.output.lower()})"]
        stimulus_wave = wave[f"v(in_{arc.pin.lower()})"]
        for (start, stop, in_rising), out_rising in zip(edges, (out_first_rising, not out_first_rising)):
            label = f"{self.label} {arc.pin}->{arc.output} slew {slew} ns load {load} pF"
            delay, transition = edge(time_axis, stimulus_wave, output, self.vdd, in_rising,
                                     out_rising, start, label)
            settled(time_axis, output, self.vdd if out_rising else 0.0, self.vdd, stop, label)
            draw, returned, wells, driver = self.energy(wave, arc.pin, start, stop)
            returns.append(returned * 1e12)
            result["rise" if out_rising else "fall"] = {
                "delay": delay * 1e9, "slew": transition * 1e9, "draw": draw * 1e12,
                "returned": returned * 1e12, "wells": wells * 1e12, "driver": driver * 1e12,
                "window": (stop - start) * 1e9}

        # Charge that flows back into VPWR on one edge was put on its coupling capacitance
        # by VPWR at the other edge, so credit it against that edge's draw.
        first, second = ("rise", "fall") if out_first_rising else ("fall", "rise")
        result[first]["supply"] = result[first]["draw"] - returns[1]
        result[second]["supply"] = result[second]["draw"] - returns[0]
        return result

    def level(self, output, state):
        """Logic value of an output in a state; a transparent latch stores its data input."""
        state = dict(state)
        latch = self.cell.latch
        if latch and state.get(latch["enable"]) == 1:
            state[self.cell.stored] = state[latch["data_in"]]
        return evaluate(self.cell.outputs[output], state, self.cell.stored)

    def rising_input(self, arc, levels):
        """Whether the arc's input must rise for its output to rise, in one side state."""
        low = self.level(arc.output, dict(levels, **{arc.pin: 0}))
        high = self.level(arc.output, dict(levels, **{arc.pin: 1}))
        if low == high:
            raise CharError(f"{self.label}: {arc.pin} does not move {arc.output} with {levels}")
        return high == 1

    def enable_stimulus(self, ramp_time, settle):
        """The enable writes a 1 over a stored 0, then a 0 over a stored 1."""
        data, enable = self.cell.latch["data_in"], self.cell.latch["enable"]
        stimulus = Stimulus({pin: 0 for pin in self.cell.inputs} | {enable: 1})
        stimulus.step(enable, 0.05e-9, 0, FAST_RAMP)
        stimulus.step(data, 0.15e-9, 1, FAST_RAMP)
        first = 0.3e-9
        stimulus.step(enable, first, 1, ramp_time)
        first_end = first + ramp_time + settle
        stimulus.step(enable, first_end, 0, FAST_RAMP)
        stimulus.step(data, first_end + 0.1e-9, 0, FAST_RAMP)
        second = first_end + 0.25e-9
        stimulus.step(enable, second, 1, ramp_time)
        return stimulus, [(first, first_end, True), (second, second + ramp_time + settle, True)]

    def sharing(self, arc):
        """Outputs that the same input edge switches, which share its internal energy."""
        return sum(1 for other in self.cell.arcs
                   if (other.pin, other.kind, other.sides) == (arc.pin, arc.kind, arc.sides))

    def arcs(self, session, slews, axes):
        out = []
        for number, arc in enumerate(self.cell.arcs):
            loads = axes[arc.output]
            tables = {edge_name: {key: [[None] * len(loads) for _ in slews]
                                  for key in ("delay", "slew", "supply", "draw", "returned", "wells",
                                              "driver", "window")}
                      for edge_name in ("rise", "fall")}
            chosen = {"rise": [[None] * len(loads) for _ in slews],
                      "fall": [[None] * len(loads) for _ in slews]}
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    candidates = []
                    for side_number, side in enumerate(arc.sides):
                        tag = f"arc{number}_s{side_number}_{row}_{column}"
                        candidates.append((side_number, self.arc_point(session, arc, side, slew,
                                                                       load, tag)))
                    for edge_name in ("rise", "fall"):
                        side_number, picked = pick_side(candidates, edge_name)
                        for key in tables[edge_name]:
                            tables[edge_name][key][row][column] = picked[edge_name][key]
                        chosen[edge_name][row][column] = side_number
            out.append({"pin": arc.pin, "output": arc.output, "sense": arc.sense, "kind": arc.kind,
                        "shared": self.sharing(arc), "tables": tables, "side": chosen})
        return out

    # output reach

    def transition(self, session, output, slew, load, tag):
        """Slowest 20/80 transition of any arc and side state into an output."""
        slowest = 0.0
        for number, arc in enumerate(self.cell.arcs):
            if arc.output != output:
                continue
            for side_number, side in enumerate(arc.sides):
                point = self.arc_point(session, arc, side, slew, load, f"{tag}_arc{number}_s{side_number}")
                slowest = max(slowest, point["rise"]["slew"], point["fall"]["slew"])
        return slowest

    def reach(self, session, slew, steps=REACH_STEPS, span=REACH_RANGE):
        """Load per output at which its slowest transition reaches slew, by log bisection."""
        out = {}
        for output in self.cell.outputs:
            low, high = span
            tag = f"reach_{output.lower()}"
            if self.transition(session, output, slew, low, f"{tag}_lo") > slew:
                raise CharError(f"{self.label} {tag}: transition passes {slew} ns even at {low} pF")
            # Double the upper end for a strong driver, a fixed number of times.
            for widening in range(REACH_WIDENINGS + 1):
                if self.transition(session, output, slew, high, f"{tag}_hi{widening}") > slew:
                    break
                if widening == REACH_WIDENINGS:
                    raise CharError(f"{self.label} {tag}: transition stays within {slew} ns even "
                                    f"at {high} pF")
                low, high = high, 2 * high
            for step in range(steps):
                middle = (low * high) ** 0.5
                if self.transition(session, output, slew, middle, f"{tag}_{step}") <= slew:
                    low = middle
                else:
                    high = middle
            out[output] = float(f"{low:.4g}")
        return out

    # pin capacitance

    def capacitance(self, session):
        out = {}
        ramp_time = ramp(CAP_SLEW)
        for pin, cases in self.cell.cap_states.items():
            measured = []
            for number, case in enumerate(cases):
                stimulus, first = self.prepare(case, pin)
                second = first + ramp_time + 2e-9
                stop = second + ramp_time + 2e-9
                stimulus.step(pin, first, 1, ramp_time)
                stimulus.step(pin, second, 0, ramp_time)
                wave = self.simulate(session, stimulus, {}, stop, f"cap_{pin}_{number}")
                current = wave[f"i(vin_{pin.lower()})"]
                rise = -integral(wave["time"], current, first, second) / self.vdd
                fall = integral(wave["time"], current, second, stop) / self.vdd
                measured.append({"state": case, "rise": rise * 1e12, "fall": fall * 1e12})
            rise = worst(measured, lambda item: item["rise"])
            fall = worst(measured, lambda item: item["fall"])
            out[pin] = {"rise": rise["rise"], "fall": fall["fall"], "states": measured}
        return out

    # input edges that leave every output standing

    def hidden(self, session, slews):
        out = {}
        for pin, cases in self.cell.hidden.items():
            out[pin] = []
            for number, case in enumerate(cases):
                rise, fall, windows = [], [], []
                for row, slew in enumerate(slews):
                    ramp_time = ramp(slew)
                    stimulus, first = self.prepare(case, pin)
                    second = first + ramp_time + 1.5e-9
                    stop = second + ramp_time + 1.5e-9
                    stimulus.step(pin, first, 1, ramp_time)
                    stimulus.step(pin, second, 0, ramp_time)
                    tag = f"hidden_{pin}_{number}_{row}"
                    wave = self.simulate(session, stimulus, {}, stop, tag)
                    for output in self.cell.outputs:
                        level = wave[f"v(out_{output.lower()})"]
                        if max(level) - min(level) >= 0.5 * self.vdd:
                            raise CharError(f"{self.label} {tag}: {output} switches, so the edge "
                                            f"is not hidden")
                    draw_rise, returned_rise, _, _ = self.energy(wave, pin, first, second)
                    draw_fall, returned_fall, _, _ = self.energy(wave, pin, second, stop)
                    rise.append((draw_rise - returned_fall) * 1e12)
                    fall.append((draw_fall - returned_rise) * 1e12)
                    windows.append((second - first) * 1e9)
                out[pin].append({"state": case, "rise": rise, "fall": fall, "window": windows})
        return out

    def prepare(self, case, pin):
        """Levels for a case, writing the latch's store first where the case names it."""
        levels = {name: case.get(name, 0) for name in self.cell.inputs}
        levels[pin] = 0
        if self.cell.stored not in case:
            return Stimulus(levels), 0.1e-9
        data, enable = self.cell.latch["data_in"], self.cell.latch["enable"]
        start = dict(levels, **{data: case[self.cell.stored], enable: 1})
        stimulus = Stimulus(start)
        if levels[enable] == 0:
            stimulus.step(enable, 0.05e-9, 0, FAST_RAMP)
        if start[data] != levels[data]:
            stimulus.step(data, 0.15e-9, levels[data], FAST_RAMP)
        return stimulus, 0.3e-9

    # latch constraints

    def written(self, session, stimulus, stop, expect, start, tag):
        """Delay from start to Q's 50 percent point, or None unless Q ends at expect."""
        wave = self.simulate(session, stimulus, {}, stop, tag)
        return self.delay_to(wave, stop, expect, start, tag)

    def delay_to(self, wave, stop, expect, start, tag):
        """Delay from start to Q's 50 percent point in a wave, or None unless Q ends at expect."""
        label = f"{self.label} {tag}"
        output = wave[f"v(out_{self.cell.stored.lower()})"]
        value = value_at(wave["time"], output, stop, label)
        if abs(value - expect * self.vdd) >= 0.1 * self.vdd:
            return None
        return crossing(wave["time"], output, 0.5 * self.vdd, expect == 1, start, label) - start

    def bisect(self, session, trial, low, high, tag, steps=BISECTION_STEPS):
        """Least passing offset by bisection; low must fail and high must pass."""
        if not trial(high, f"{tag}_hi"):
            raise CharError(f"{self.label} {tag}: fails even at {high * 1e9:.3g} ns")
        if trial(low, f"{tag}_lo"):
            raise CharError(f"{self.label} {tag}: passes even at {low * 1e9:.3g} ns")
        for step in range(steps):
            middle = 0.5 * (low + high)
            if trial(middle, f"{tag}_{step}"):
                high = middle
            else:
                low = middle
        return high

    def bisect_write(self, session, measure, low, high, tag):
        """Least offset whose write lands within PUSHOUT of the write at the range's high end."""
        reference = measure(high, f"{tag}_ref")
        if reference is None:
            raise CharError(f"{self.label} {tag}: fails even at {high * 1e9:.3g} ns")

        def trial(offset, name):
            delay = measure(offset, name)
            return delay is not None and delay <= PUSHOUT * reference

        return self.bisect(session, trial, low, high, tag)

    def held_stimulus(self, held, value, we_ramp, d_ramp):
        """From a hold of held, D moves to the opposite of value and WE rises to write it.

        Returns the stimulus and the trial's 50 percent point of WE falling.
        """
        data, enable = self.cell.latch["data_in"], self.cell.latch["enable"]
        stimulus = Stimulus({pin: 0 for pin in self.cell.inputs} | {data: held, enable: 0})
        if held == value:
            stimulus.step(data, 0.05e-9, 1 - value, FAST_RAMP)
        stimulus.step(enable, 0.1e-9, 1, we_ramp)
        written = 0.1e-9 + we_ramp
        return stimulus, written + SETTLE_START + d_ramp

    def check_written(self, wave, value, at, tag):
        """Fail unless both outputs show the opposite of value when the trial's first edge starts."""
        for pin in self.cell.outputs:
            level = self.level(pin, {self.cell.stored: 1 - value})
            found = value_at(wave["time"], wave[f"v(out_{pin.lower()})"], at, f"{self.label} {tag}")
            if abs(found - level * self.vdd) >= 0.1 * self.vdd:
                raise CharError(f"{self.label} {tag}: {pin} is at {found:.3f} V when the trial starts, "
                                f"so the write of {1 - value} before it has not settled")

    def setup_trial(self, session, held, value, we_slew, d_slew, offset, tag):
        """From a held value, D moves to value offset before WE falls; the D to Q delay if kept."""
        data, enable = self.cell.latch["data_in"], self.cell.latch["enable"]
        we_ramp, d_ramp = ramp(we_slew), ramp(d_slew)
        stimulus, we_mid = self.held_stimulus(held, value, we_ramp, d_ramp)
        start = min(we_mid - offset - 0.5 * d_ramp, we_mid - 0.5 * we_ramp)
        stimulus.step(data, we_mid - offset - 0.5 * d_ramp, value, d_ramp)
        stimulus.step(enable, we_mid - 0.5 * we_ramp, 0, we_ramp)
        stop = we_mid + we_ramp + 2e-9
        wave = self.simulate(session, stimulus, {}, stop, tag, CONSTRAINT_STEP)
        self.check_written(wave, value, start, tag)
        return self.delay_to(wave, stop, value, we_mid - offset, tag)

    def hold_trial(self, session, held, value, we_slew, d_slew, offset, tag):
        """From a held value, D moves to value offset after WE falls; pass if no output moves half."""
        data, enable = self.cell.latch["data_in"], self.cell.latch["enable"]
        we_ramp, d_ramp = ramp(we_slew), ramp(d_slew)
        stimulus, we_mid = self.held_stimulus(held, value, we_ramp, d_ramp)
        start = min(we_mid + offset - 0.5 * d_ramp, we_mid - 0.5 * we_ramp)
        stimulus.step(enable, we_mid - 0.5 * we_ramp, 0, we_ramp)
        stimulus.step(data, we_mid + offset - 0.5 * d_ramp, value, d_ramp)
        stop = we_mid + offset + d_ramp + 2e-9
        wave = self.simulate(session, stimulus, {}, stop, tag, CONSTRAINT_STEP)
        self.check_written(wave, value, start, tag)
        first = next(index for index, moment in enumerate(wave["time"]) if moment >= start)
        for pin in self.cell.outputs:
            level = self.level(pin, {self.cell.stored: 1 - value})
            move = max(abs(v - level * self.vdd) for v in wave[f"v(out_{pin.lower()})"][first:])
            if move >= 0.5 * self.vdd:
                return False
        return True

    def width_trial(self, session, value, we_slew, width, tag):
        """A WE pulse of a width writes value over its opposite; the delay from WE to Q."""
        data, enable = self.cell.latch["data_in"], self.cell.latch["enable"]
        we_ramp = ramp(we_slew)
        stimulus = Stimulus({pin: 0 for pin in self.cell.inputs} | {data: 1 - value, enable: 1})
        stimulus.step(enable, 0.05e-9, 0, FAST_RAMP)
        stimulus.step(data, 0.15e-9, value, FAST_RAMP)
        rise_mid = 0.4e-9 + 0.5 * we_ramp
        stimulus.pulse(enable, rise_mid, width, we_ramp)
        return self.written(session, stimulus, rise_mid + width + we_ramp + 2e-9, value, rise_mid, tag)

    def held_constraints(self, session, held, slews):
        """Setup and hold tables, in ns, of both D edges from one held value."""
        size = len(slews)
        out = {key: [[None] * size for _ in slews]
               for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}
        for row, we_slew in enumerate(slews):
            for column, d_slew in enumerate(slews):
                for value, edge_name in ((1, "rise"), (0, "fall")):
                    tag = f"held{held}_setup_{edge_name}_{row}_{column}"
                    out[f"setup_{edge_name}"][row][column] = 1e9 * self.bisect_write(
                        session, lambda offset, name: self.setup_trial(
                            session, held, value, we_slew, d_slew, offset, name),
                        *SETUP_RANGE, tag)
                    tag = f"held{held}_hold_{edge_name}_{row}_{column}"
                    out[f"hold_{edge_name}"][row][column] = 1e9 * self.bisect(
                        session, lambda offset, name: self.hold_trial(
                            session, held, value, we_slew, d_slew, offset, name),
                        *HOLD_RANGE, tag)
        return out

    def constraints(self, session, slews):
        # Find each entry from a held 0 and a held 1, one ngspice process each, and take the
        # larger, because the floating middle nodes of the clocked feedback keep the charge
        # of the value held before the write.
        held_tables = {}
        for held in HELD:
            held_session = Session(self.folder / f"held{held}", self.tran_deck(held),
                                   f"{self.label} held {held}")
            try:
                held_tables[held] = self.held_constraints(held_session, held, slews)
            finally:
                held_session.close()
        out = {"held": held_tables}
        for key in held_tables[HELD[0]]:
            out[key] = [[max(held_tables[held][key][row][column] for held in HELD)
                         for column in range(len(slews))] for row in range(len(slews))]
        out["width"] = []
        for row, we_slew in enumerate(slews):
            widths = []
            for value in (1, 0):
                tag = f"width_{value}_{row}"
                widths.append(1e9 * self.bisect_write(
                    session, lambda width, name: self.width_trial(session, value, we_slew, width, name),
                    1e-12, 3.0e-9, tag))
            out["width"].append(max(widths))
        return out

    # leakage

    def leakage(self, session):
        deck = self.leak_deck()
        session.run([f"source {deck}", "op"])
        probes = []
        for index, state in enumerate(self.cell.leakage_states):
            probes.append(f"i(vdd{index})")
            probes += [f"i(v{index}_{pin.lower()})" for pin in self.cell.inputs]
            probes += [f"v(o{index}_{pin.lower()})" for pin in self.cell.outputs]
        lines = session.run([f"print {probe}" for probe in probes], accept=PRINTED)
        values = {}
        for line in lines:
            match = PRINTED.match(line.strip())
            if match:
                values[match.group(1).lower()] = float(match.group(2))
        out = []
        for index, state in enumerate(self.cell.leakage_states):
            try:
                power = -self.vdd * values[f"i(vdd{index})"]
                for pin in self.cell.inputs:
                    power += -state[pin] * self.vdd * values[f"i(v{index}_{pin.lower()})"]
                levels = {pin: values[f"v(o{index}_{pin.lower()})"] for pin in self.cell.outputs}
            except KeyError as error:
                raise CharError(f"{self.label}: leakage state {state}: ngspice printed no "
                                f"{error.args[0]}") from error
            self.check_state(state, levels)
            out.append({"state": state, "power_nw": power * 1e9, "outputs": levels})
        return out

    def check_state(self, state, levels):
        for pin in self.cell.outputs:
            expect = self.level(pin, state)
            if abs(levels[pin] - expect * self.vdd) > 0.1 * self.vdd:
                raise CharError(f"{self.label}: leakage state {state} gives {pin} = "
                                f"{levels[pin]:.3f} V, not {expect}")

    # whole job

    def find_reach(self, slew=SLEWS[-1]):
        """The reach of every output, in a session of its own."""
        started = time.monotonic()
        session = Session(self.folder, self.tran_deck(), self.label)
        try:
            reach = self.reach(session, slew)
        finally:
            session.close()
        return {"cell": self.cell.name, "corner": self.corner.name, "slew": slew, "reach": reach,
                "points": self.points, "wall_s": time.monotonic() - started}

    def run(self, slews=SLEWS, loads=None, constraint_slews=CONSTRAINT_SLEWS):
        if loads is None or set(loads) != set(self.cell.outputs):
            raise CharError(f"{self.label}: needs a load axis for each of {', '.join(self.cell.outputs)}")
        for axis in loads.values():
            check_table(slews, axis)
        started = time.monotonic()
        session = Session(self.folder, self.tran_deck(), self.label)
        try:
            result = {"cell": self.cell.name, "corner": self.corner.name, "vdd": self.vdd,
                      "temp": self.corner.temp, "slews": list(slews),
                      "loads": {output: list(axis) for output, axis in loads.items()},
                      "cap_slew": CAP_SLEW}
            result["arcs"] = self.arcs(session, slews, loads)
            result["capacitance"] = self.capacitance(session)
            result["hidden"] = self.hidden(session, slews)
            if self.cell.latch:
                result["constraint_slews"] = list(constraint_slews)
                result["constraints"] = self.constraints(session, constraint_slews)
            result["leakage"] = self.leakage(session)
        finally:
            session.close()
        result["points"] = self.points
        result["wall_s"] = time.monotonic() - started
        return result


def pick_side(candidates, edge_name):
    """The side state with the slowest delay on one output edge."""
    return worst(candidates, lambda item: item[1][edge_name]["delay"])


def evaluate(function, state, stored=""):
    """Value of an output function over a state; IQ is the store, named in the state by stored."""
    if "IQ" in function and stored not in state:
        raise CharError(f"{function}: the state {state} holds no stored value")
    text = function.replace("IQ_N", "(!IQ)").replace("IQ", stored or "IQ")
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    names = {name: bool(value) for name, value in state.items()}
    return int(eval(text, {"__builtins__": {}}, names))
