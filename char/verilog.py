"""Verilog models with specify blocks."""

import itertools
import re
from pathlib import Path

from imsub.errors import InputError
from imsub.lef import read_lef

from .characterise import evaluate
from .corners import CharError

# typical Liberty point that the specify delays are read at
SPECIFY_SLEW = 0.1
SPECIFY_LOAD = 0.004
SPECIFY_CONSTRAINT = 0.2

FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<sign>[!&|()]))")


def lef_pins(folder, cell):
    """Pins of the cell's LEF macro in their order, which must be those of the cell entry."""
    path = Path(folder) / f"{cell.name}.lef"
    if not path.is_file():
        raise CharError(f"{cell.name}: no LEF at {path}")
    try:
        macros = read_lef(path).macros
    except InputError as error:
        raise CharError(str(error)) from None
    if cell.name not in macros:
        raise CharError(f"{path}: no MACRO {cell.name}")
    pins = list(macros[cell.name].pins)
    entry = [*cell.inputs, *cell.outputs, *cell.supplies]
    if sorted(pins) != sorted(entry):
        raise CharError(f"{cell.name}: LEF pins {' '.join(pins)} are not the cell entry's "
                        f"{' '.join(entry)}")
    return pins


def minterms(function, inputs):
    """Input vectors, as tuples of 0 and 1, at which a function of the inputs is 1."""
    names = set()
    for match in FUNCTION_TOKEN.finditer(function):
        if match["name"]:
            names.add(match["name"])
    if not names <= set(inputs):
        raise CharError(f"{function}: names {' '.join(sorted(names - set(inputs)))} are not inputs")
    if "".join(match.group(0) for match in FUNCTION_TOKEN.finditer(function)) != function.rstrip():
        raise CharError(f"{function}: not a function of names, !, &, | and parentheses")
    return [vector for vector in itertools.product((0, 1), repeat=len(inputs))
            if evaluate(function, dict(zip(inputs, vector)))]


def prime_implicants(ones, width):
    """Every prime implicant of a set of minterms, as tuples of 0, 1 and None (either)."""
    current = {tuple(vector) for vector in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(current, key=str), 2):
            differ = [place for place in range(width) if first[place] != second[place]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((first, second))
        primes |= current - used
        current = merged
    return sorted(primes, key=lambda term: [(-1 if value is None else value) for value in term])


def expression(function, inputs):
    """A sum of every prime implicant, so that an unknown input that cannot change the output
    leaves it known (the mux's Y stays known under an unknown S while A0 equals A1)."""
    ones = minterms(function, inputs)
    if not ones:
        return "1'b0"
    terms = []
    for term in prime_implicants(ones, len(inputs)):
        factors = [pin if value else f"~{pin}" for pin, value in zip(inputs, term) if value is not None]
        if not factors:
            return "1'b1"
        terms.append(factors[0] if len(factors) == 1 else "(" + " & ".join(factors) + ")")
    return " | ".join(terms)


def delays(result, arc_match):
    arc = next(arc for arc in result["arcs"] if arc_match(arc))
    row = result["slews"].index(SPECIFY_SLEW)
    column = result["loads"][arc["output"]].index(SPECIFY_LOAD)
    rise = arc["tables"]["rise"]["delay"][row][column]
    fall = arc["tables"]["fall"]["delay"][row][column]
    return f"({rise:.4f}, {fall:.4f})"


def header(cell, pins):
    """Module header with the supply ports under USE_POWER_PINS, as the kit's models have them."""
    signals = [pin for pin in pins if pin not in cell.supplies]
    supplies = [pin for pin in pins if pin in cell.supplies]
    lines = [f"module {cell.name} ("]
    if signals:
        lines.append("    " + ", ".join(signals))
    lines += ["`ifdef USE_POWER_PINS", "    " + (", " if signals else "") + ", ".join(supplies), "`endif",
              ");"]
    lines += [f"  input {pin};" for pin in signals if pin in cell.inputs]
    lines += [f"  output {pin};" for pin in signals if pin in cell.outputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"  input {pin};" for pin in supplies] + ["`endif"]
    return lines


# Yosys defines SYNTHESIS for read_verilog and FORMAL for read -formal, and a proof takes the
# notifier for a second driver of the store, so both keep the timing checks out.
SIMULATION = ("`ifndef SYNTHESIS", "`ifndef FORMAL")
END_SIMULATION = ("`endif", "`endif")


def latch_body(cell, result):
    data, enable = cell.latch["data_in"], cell.latch["enable"]
    lines = ["  reg store;", *SIMULATION, "  reg notifier;", *END_SIMULATION, "",
             f"  // write while {enable} is high; an unknown {enable} makes a differing store unknown",
             f"  always @({data} or {enable})", f"    if ({enable} === 1'b1)", f"      store = {data};",
             f"    else if ({enable} !== 1'b0 && store !== {data})", "      store = 1'bx;", "",
             "  // lose the store on a setup, hold or width violation, in simulation only, because",
             "  // a proof takes the notifier for a second driver of the store",
             *SIMULATION, "  always @(notifier)", "    store = 1'bx;", *END_SIMULATION, ""]
    for pin, function in cell.outputs.items():
        if function == "IQ":
            lines.append(f"  assign {pin} = store;")
        elif function == "IQ_N":
            lines.append(f"  assign {pin} = ~store;")
        else:
            raise CharError(f"{cell.name}: latch output {pin} has function {function}, not IQ or IQ_N")
    lines += ["", "  specify"]
    for arc in cell.arcs:
        match = lambda found, arc=arc: (found["pin"], found["output"]) == (arc.pin, arc.output)
        if arc.kind == "rising_edge":
            lines.append(f"    (posedge {arc.pin} => ({arc.output} : {data})) = {delays(result, match)};")
        else:
            lines.append(f"    ({arc.pin} => {arc.output}) = {delays(result, match)};")
    constraints = result["constraints"]
    index = result["constraint_slews"].index(SPECIFY_CONSTRAINT)
    setup = max(constraints["setup_rise"][index][index], constraints["setup_fall"][index][index])
    hold = max(constraints["hold_rise"][index][index], constraints["hold_fall"][index][index])
    width = constraints["width"][index]
    lines += [*SIMULATION, f"    $setuphold(negedge {enable}, {data}, {setup:.4f}, {hold:.4f}, notifier);",
              f"    $width(posedge {enable}, {width:.4f});", *END_SIMULATION, "  endspecify"]
    return lines


def logic_body(cell, result):
    lines = [f"  assign {pin} = {expression(function, cell.inputs)};" for pin, function in cell.outputs.items()]
    lines += ["", "  specify"]
    for arc in cell.arcs:
        if arc.kind != "combinational":
            raise CharError(f"{cell.name}: {arc.kind} arc {arc.pin} to {arc.output} needs a latch entry")
        match = lambda found, arc=arc: (found["pin"], found["output"]) == (arc.pin, arc.output)
        lines.append(f"    ({arc.pin} => {arc.output}) = {delays(result, match)};")
    lines.append("  endspecify")
    return lines


def model(cell, pins, result, library_name):
    """The cell's model; a cell with no function gets its ports alone."""
    if cell.characterised and result is None:
        raise CharError(f"{cell.name}: no characterisation result to read the specify delays from")
    if cell.characterised:
        lines = [f"// {cell.name}: generated by python -m char from {library_name}. Do not edit.",
                 f"// Specify delays are the typical Liberty's at input transition {SPECIFY_SLEW} ns and "
                 f"load {SPECIFY_LOAD} pF."]
        if cell.latch:
            lines.append(f"// Setup, hold and width are read at {SPECIFY_CONSTRAINT} ns transitions.")
    else:
        lines = [f"// {cell.name}: generated by python -m char from its cell entry and LEF pins. Do not edit.",
                 "// It has supply ports and no function."]
    lines += ["`timescale 1ns / 1ps", "`celldefine"] + header(cell, pins)
    if cell.characterised:
        lines.append("")
        lines += latch_body(cell, result) if cell.latch else logic_body(cell, result)
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
