"""D-edge energy of cfg_latch_1 against ngspice and OpenSTA."""

import os
import re
import subprocess

import pytest
from liberty_reader import Table
from test_char_points import CASES, LIBRARY, conditions, fill, liberty, ngspice, support_files, tool

# D transitions a ns in the OpenSTA run: one D cycle every 10 ns
DENSITY = 0.2
TOLERANCE = 0.10

POWER_ROW = re.compile(r"^\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+store\s*$")


def d_energy(library):
    """Rise plus fall energy of every D arc of the latch at the tables' first point, in joules."""
    cell = library.one("cell", "cfg_latch_1")
    total, point = 0.0, None
    for output in ("Q", "Q_N"):
        group = cell.one("pin", output).one("internal_power", related_pin="D")
        rise, fall = Table(library, group, "rise_power"), Table(library, group, "fall_power")
        here = (rise.index_1[0], rise.index_2[0])
        assert point in (None, here), f"{output}: D energy tables start at {here}, not {point}"
        point = here
        arc = (rise.at(*point) + fall.at(*point)) * 1e-12
        print(f"Liberty D->{output} rise plus fall at {point[0]} ns, {point[1]} pF: {arc * 1e15:.3f} fJ")
        total += arc
    return total, point


def sta_internal(folder, slew, load):
    """Internal power of the latch instance that OpenSTA reports, in watts."""
    environment = dict(os.environ, LIBERTY=str(LIBRARY), SLEW=str(slew), LOAD=str(load),
                       DENSITY=str(DENSITY))
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(CASES / "latch_energy.tcl")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / "latch_energy.tcl.log").write_text(output)
    assert result.returncode == 0, f"sta latch_energy.tcl exited {result.returncode}: {output[-2000:]}"
    troubles = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    assert not troubles, "sta latch_energy.tcl: " + " | ".join(troubles)
    rows = [match for match in map(POWER_ROW.match, output.splitlines()) if match]
    assert len(rows) == 1, f"sta latch_energy.tcl: {len(rows)} power rows for store, expected one"
    return float(rows[0].group(1))


def test_latch_d_energy_is_counted_once(tmp_path):
    library = liberty()
    vdd, temperature = conditions(library)
    figure, (slew, load) = d_energy(library)

    # simulate one D cycle with both outputs loaded
    support_files(tmp_path, temperature, ["cfg_latch_1"])
    deck = fill("latch_energy.sp", tmp_path, {"vdd": vdd, "slew": slew * 1e-9, "load": load * 1e-12})
    figures = ngspice(tmp_path, deck, ["charge_vpwr", "charge_vpb", "q_high", "q_end"])
    assert figures["q_high"] > 0.98 * vdd, "Q has not risen before D falls"
    assert figures["q_end"] < 0.02 * vdd, "Q has not fallen by the end"

    # take the loads' C vdd^2 out, once for each output's rising edge
    supplied = -vdd * (figures["charge_vpwr"] + figures["charge_vpb"])
    simulated = supplied - 2 * load * 1e-12 * vdd * vdd
    print(f"ngspice: the supplies give {supplied * 1e15:.3f} fJ a D cycle, {simulated * 1e15:.3f} fJ "
          f"beyond the loads")

    # ask OpenSTA for the same cycle
    watts = sta_internal(tmp_path, slew, load)
    cycles = DENSITY / 2 * 1e9
    timed = watts / cycles
    print(f"OpenSTA: internal power {watts:.6g} W at {cycles:.3g} D cycles a second, {timed * 1e15:.3f} fJ "
          f"a cycle")

    for name, value in (("Liberty sum of the D arcs", figure), ("OpenSTA", timed)):
        print(f"{name}: {value * 1e15:.3f} fJ against ngspice {simulated * 1e15:.3f} fJ, "
              f"ratio {value / simulated:.3f}")
    assert figure / simulated == pytest.approx(1, abs=TOLERANCE), (
        f"the D arcs of Q and Q_N give {figure * 1e15:.3f} fJ a cycle against ngspice "
        f"{simulated * 1e15:.3f} fJ (tolerance 10 percent)")
    assert timed / simulated == pytest.approx(1, abs=TOLERANCE), (
        f"OpenSTA gives {timed * 1e15:.3f} fJ a cycle against ngspice {simulated * 1e15:.3f} fJ "
        f"(tolerance 10 percent)")
