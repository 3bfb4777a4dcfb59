"""Liberty and Verilog views of the characteriser."""

import re
from pathlib import Path

import pytest
from liberty_reader import Table, read_liberty

from char.cells import CELLS
from char.corners import CharError
from char.liberty import max_capacitance, standby_leakage, when_text
from char.spice import echoed_tail
from char.verilog import SPECIFY_CONSTRAINT, SPECIFY_LOAD, SPECIFY_SLEW
ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "imsub__tt_027C_1v80.lib"


def read(path):
    assert path.is_file(), f"no file at {path}"
    return path.read_text()


def arc_group(library, cell, pin, related, **attributes):
    """The one timing group of a cell's pin with a related pin and further attributes."""
    return library.one("cell", cell).one("pin", pin).one("timing", related_pin=related, **attributes)


SPECIFY_PATH = re.compile(r"^\s*\((?:posedge )?(?P<related>\w+) => "
                          r"\(?(?P<pin>\w+)(?: : \w+\))?\) = \((?P<rise>[-0-9.]+), (?P<fall>[-0-9.]+)\);")


@pytest.mark.parametrize("cell", ["mux2_tg", "cfg_latch_1"])
def test_specify_delays_are_the_stated_table_point(cell):
    library = read_liberty(TYPICAL)
    model = read(ROOT / "verilog" / f"{cell}.v")
    assert not re.search(r"\bif\s*\(", model.split("specify")[1]), f"{cell}.v has a conditional path"
    paths = [match for match in map(SPECIFY_PATH.match, model.splitlines()) if match]
    expected = len(CELLS[cell].arcs)
    assert len(paths) == expected, f"{cell}.v: {len(paths)} specify paths, expected {expected}"
    for path in paths:
        group = arc_group(library, cell, path["pin"], path["related"])
        for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
            expected = Table(library, group, table).at(SPECIFY_SLEW, SPECIFY_LOAD)
            print(f"{cell} {path['related']}->{path['pin']} {edge}: specify {path[edge]}, "
                  f"table {expected:.4f}")
            assert float(path[edge]) == pytest.approx(expected, abs=1e-4)


def test_specify_constraints_are_the_stated_table_point():
    library = read_liberty(TYPICAL)
    model = read(ROOT / "verilog" / "cfg_latch_1.v")
    setuphold = re.search(r"\$setuphold\(negedge WE, D, ([-0-9.]+), ([-0-9.]+), notifier\);", model)
    width = re.search(r"\$width\(posedge WE, ([-0-9.]+)\);", model)
    assert setuphold and width, "cfg_latch_1.v has no $setuphold or $width"
    point = SPECIFY_CONSTRAINT
    for kind, written in (("setup", setuphold.group(1)), ("hold", setuphold.group(2))):
        group = arc_group(library, "cfg_latch_1", "D", "WE", timing_type=f"{kind}_falling")
        expected = max(Table(library, group, "rise_constraint").at(point, point),
                       Table(library, group, "fall_constraint").at(point, point))
        print(f"{kind}: specify {written}, table {expected:.4f}")
        assert float(written) == pytest.approx(expected, abs=1e-4)
    group = arc_group(library, "cfg_latch_1", "WE", "WE", timing_type="min_pulse_width")
    expected = Table(library, group, "rise_constraint").at(point)
    print(f"width: specify {width.group(1)}, table {expected:.4f}")
    assert float(width.group(1)) == pytest.approx(expected, abs=1e-4)


def result_with(slew_rows_by_arc, loads=(0.001, 0.002, 0.004, 0.008, 0.016)):
    arcs = []
    for number, rows in enumerate(slew_rows_by_arc):
        tables = {edge: {"slew": rows} for edge in ("rise", "fall")}
        arcs.append({"pin": f"A{number}", "output": "Y", "tables": tables})
    return {"cell": "demo", "corner": "tt", "loads": {"Y": list(loads)}, "arcs": arcs}


def test_max_capacitance_interpolates_where_transition_reaches_the_limit():
    print("finding the load where the transition reaches 1.0 ns")
    result = result_with([[[0.2, 0.4, 0.6, 0.8, 1.2]]])
    assert max_capacitance(result, "Y", 1.0) == pytest.approx(0.012)


def test_max_capacitance_takes_the_least_over_arcs_in_both_orders():
    print("taking the least load over two arcs, in both orders")
    early = [[0.2, 0.4, 1.2, 1.4, 1.6]]
    late = [[0.2, 0.4, 0.6, 0.8, 1.2]]
    assert max_capacitance(result_with([early, late]), "Y", 1.0) == pytest.approx(0.0035)
    assert max_capacitance(result_with([late, early]), "Y", 1.0) == pytest.approx(0.0035)


def test_max_capacitance_is_the_last_load_when_never_reached():
    print("keeping the largest load")
    assert max_capacitance(result_with([[[0.1, 0.2, 0.3, 0.4, 0.5]]]), "Y", 1.0) == 0.016


def test_max_capacitance_fails_past_the_limit_at_the_least_load():
    print("refusing a table past the limit at its least load")
    with pytest.raises(CharError, match="at the least load"):
        max_capacitance(result_with([[[1.01, 1.2, 1.3, 1.4, 1.5]]]), "Y", 1.0)


def test_standby_leakage_averages_only_the_holding_states():
    print("averaging the holding states of the latch, in both orders")
    latch = CELLS["cfg_latch_1"]
    holding = [{"state": {"D": 0, "WE": 0, "Q": 0}, "power_nw": 0.01},
               {"state": {"D": 1, "WE": 0, "Q": 1}, "power_nw": 0.03}]
    writing = [{"state": {"D": 1, "WE": 1, "Q": 1}, "power_nw": 0.5}]
    assert standby_leakage(latch, holding + writing) == pytest.approx(0.02)
    assert standby_leakage(latch, writing + holding) == pytest.approx(0.02)
    with pytest.raises(CharError, match="no leakage state"):
        standby_leakage(latch, writing)
    mux = CELLS["mux2_tg"]
    assert standby_leakage(mux, holding + writing) == pytest.approx(0.18)


def test_when_text_leaves_out_q_while_transparent():
    print("writing leakage conditions")
    latch = CELLS["cfg_latch_1"]
    assert when_text({"D": 1, "WE": 1, "Q": 1}, latch) == "D&WE"
    assert when_text({"D": 1, "WE": 0, "Q": 0}, latch) == "D&!WE&!Q"


def test_echoed_tail_takes_only_the_end_of_a_sent_command():
    print("reading ngspice's echo of a long command")
    sent = {"alter @vin_a[pwl] = [ 0 0 1e-10 1.8 ]"}
    assert echoed_tail("<1e-10 1.8 ]", sent)
    assert not echoed_tail("<1e-10 1.6 ]", sent)
    assert not echoed_tail("<", sent)
    assert not echoed_tail("1e-10 1.8 ]", sent)


def bare_job():
    from char.characterise import Job
    job = Job.__new__(Job)
    job.label = "cfg_latch_1/tt"
    return job


@pytest.mark.parametrize("late_delay, expected", [(1.1, 0.3e-9), (1.1001, 0.5e-9)])
def test_write_bisection_takes_a_pushout_up_to_ten_percent(late_delay, expected):
    print(f"bisecting with a late write of {late_delay} times the reference")

    def measure(offset, name):
        if offset >= 0.5e-9:
            return 1.0
        if offset >= 0.3e-9:
            return late_delay
        return None

    found = bare_job().bisect_write(None, measure, -1.5e-9, 2.0e-9, "setup_rise_0_0")
    assert found == pytest.approx(expected, abs=1e-12)


def test_write_bisection_fails_when_the_reference_write_fails():
    print("bisecting a latch that never writes")
    with pytest.raises(CharError, match="fails even at 2 ns"):
        bare_job().bisect_write(None, lambda offset, name: None, -1.5e-9, 2.0e-9, "setup_rise_0_0")


def energy_arc(shared):
    tables = {edge: {"supply": [[0.010, 0.012]], "window": [[1.0, 1.0]]} for edge in ("rise", "fall")}
    return {"tables": tables, "loads": [0.001, 0.002], "shared": shared}


def test_internal_energy_is_shared_by_the_outputs_of_one_edge():
    from char.liberty import internal
    print("halving the energy of an edge that switches two outputs")
    whole = internal(energy_arc(1), "rise", 1.8, 0.0)
    half = internal(energy_arc(2), "rise", 1.8, 0.0)
    assert whole[0][0] == pytest.approx(0.010 - 0.001 * 1.8 * 1.8)
    assert half[0][0] == pytest.approx(whole[0][0] / 2)
    assert internal(energy_arc(2), "fall", 1.8, 0.0)[0][1] == pytest.approx(0.006)


def test_model_of_a_characterised_cell_needs_its_result():
    from char.verilog import model
    print("refusing a latch model with no result to read the delays from")
    with pytest.raises(CharError, match="no characterisation result"):
        model(CELLS["cfg_latch_1"], ["D", "WE", "Q", "Q_N", "VGND", "VNB", "VPB", "VPWR", "gcfg"], None,
              "imsub__tt_027C_1v80.lib")


def test_output_tables_carry_their_own_load_axis():
    library = read_liberty(TYPICAL)
    for cell, pin in (("cfg_latch_1", "Q"), ("cfg_latch_1", "Q_N"), ("mux2_tg", "Y")):
        group = library.one("cell", cell).one("pin", pin)
        limit = float(group.attribute("max_capacitance"))
        for timing in group.find("timing"):
            if timing.attribute("timing_type") not in ("combinational", "rising_edge"):
                continue
            table = Table(library, timing, "rise_transition")
            print(f"{cell} {pin} from {timing.attribute('related_pin')}: loads {table.index_2}, "
                  f"max_capacitance {limit}")
            assert table.index_1[-1] == 1.5
            assert table.index_2[-1] == pytest.approx(limit)
            assert SPECIFY_LOAD in table.index_2 and SPECIFY_SLEW in table.index_1
            assert "when" not in timing.attributes and "sdf_cond" not in timing.attributes
