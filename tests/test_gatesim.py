"""Gate-level simulation tests of the routed block."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "verilog"
SLICES = ["tap_1", "tap_cfg_1", "cfg_latch_1", "mux2_tg", "fill_2", "fill_3", "fill_4"]
FUNCTION = ROOT / "block" / "column_function.v"


def make(target, **settings):
    """Run one make target with overridden settings; return the finished process."""
    command = ["make", "--no-print-directory", "-C", str(ROOT), target]
    command += [f"{name}={value}" for name, value in settings.items()]
    print("running", " ".join(command[4:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    result.output = result.stdout + result.stderr
    print(result.output[-3000:])
    return result


def simulate(out, netlist, models=None, function=FUNCTION, sdf=None, testbench=None):
    """Run block/gatesim.py once; return the finished process."""
    models = models if models is not None else [MODELS / f"{name}.v" for name in SLICES]
    command = [sys.executable, str(ROOT / "block" / "gatesim.py"), "--netlist", str(netlist),
               "--models", *map(str, models), "--function", str(function), "--out", str(out)]
    if sdf is not None:
        command += ["--sdf", str(sdf)]
    if testbench is not None:
        command += ["--testbench", str(testbench)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    result.output = result.stdout + result.stderr
    print(result.output[-3000:])
    return result


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The block built and simulated once, in its own folders."""
    out = tmp_path_factory.mktemp("gatesim")
    settings = {"BLOCK_OUT": out / "block", "GATESIM_OUT": out / "gatesim"}
    built = make("block", **settings)
    assert built.returncode == 0, built.output
    result = make("gatesim", **settings)
    result.settings = settings
    result.views = out / "gatesim"
    return result


def test_block_passes_both_runs(block):
    assert block.returncode == 0
    assert "gatesim: passed at zero delay" in block.output
    assert re.search(r"gatesim: passed at SDF \S+column\.sdf", block.output)
    assert "gatesim: PASS, 16384 checks over 256 configurations" in block.output
    assert "route_in3 to out matches the SDF" in block.output


def test_expectation_one_bit_off_fails(block, tmp_path):
    """A planted test bug: the function copy is wrong in one output bit of one pattern."""
    text = FUNCTION.read_text()
    planted = text.replace(
        "column_out = lut;",
        "column_out = lut ^ (config_bits == 8'h09 && lut_b && lut_a && route_in == 4'b0110);")
    assert planted != text
    function = tmp_path / "column_function.v"
    function.write_text(planted)
    result = simulate(tmp_path / "zero", block.views / "column.v", function=function)
    assert result.returncode != 0
    assert "gatesim: FAIL, 1 of 16384 checks differ from the function (0 neither 0 nor 1)" in result.output
    assert "config 00001001, route_in 0110, lut_b 1, lut_a 1, out 1, expected 0" in result.output
    assert "gatesim: passed" not in result.output


def test_unknown_output_fails(block, tmp_path):
    """A latch copy with its bit line cut never holds a value, so the output goes unknown."""
    text = (block.views / "column.v").read_text()
    planted = re.sub(r"(cfg_latch_1 cfg2 \(\.D\()cfg_d\)", r"\1)", text)
    assert planted != text
    netlist = tmp_path / "column.v"
    netlist.write_text(planted)
    result = simulate(tmp_path / "zero", netlist)
    assert result.returncode != 0
    found = re.search(r"gatesim: FAIL, (\d+) of 16384 checks differ from the function \((\d+) neither 0 nor 1\)",
                      result.output)
    assert found and int(found.group(2)) > 0


def test_missing_sdf_fails(block, tmp_path):
    """The SDF run must stop, never run at zero delay, when its SDF is missing."""
    missing = tmp_path / "column.sdf"
    result = make("gatesim", **block.settings, GATESIM_SDF=missing)
    assert result.returncode != 0
    assert "gatesim: passed at zero delay" in result.output
    assert f"gatesim: FAIL, {missing} does not exist" in result.output
    assert "passed at SDF" not in result.output


@pytest.mark.parametrize("left_out", SLICES)
def test_missing_model_fails(block, tmp_path, left_out):
    models = [MODELS / f"{name}.v" for name in SLICES if name != left_out]
    result = simulate(tmp_path / "zero", block.views / "column.v", models=models)
    assert result.returncode != 0
    assert f"gatesim: no model of {left_out} " in result.output
    assert f"gatesim: FAIL, the netlist uses 1 cells with no model: {left_out}" in result.output


def sdf_copy(block, tmp_path, change):
    """A copy of the block's SDF with one change applied."""
    text = (block.views / "column.sdf").read_text()
    changed = change(text)
    assert changed != text
    sdf = tmp_path / "column.sdf"
    sdf.write_text(changed)
    return sdf


def test_conditional_delay_fails(block, tmp_path):
    """vvp applies no delay under COND, so the run must fail on its report."""
    sdf = sdf_copy(block, tmp_path, lambda text: re.sub(
        r"(\(INSTANCE sw3\).*?)\(IOPATH S Y ([^\n]*)\)",
        r"\1(COND A0 == 1'b0 (IOPATH S Y \2))", text, count=1, flags=re.S))
    result = simulate(tmp_path / "sdf", block.views / "column.v", sdf=sdf)
    assert result.returncode != 0
    assert re.search(r"gatesim: FAIL, vvp reports \d+ SDF constructs as not supported", result.output)


def test_garbled_sdf_fails(block, tmp_path):
    sdf = sdf_copy(block, tmp_path, lambda text: text[: len(text) // 2])
    result = simulate(tmp_path / "sdf", block.views / "column.v", sdf=sdf)
    assert result.returncode != 0
    assert "gatesim: passed" not in result.output


def test_sdf_delay_reaches_simulation(block, tmp_path):
    """A slower last stage in the SDF shows in the timed path, so the SDF is applied."""
    sdf = sdf_copy(block, tmp_path, lambda text: re.sub(
        r"(\(INSTANCE sw3\).*?)\(IOPATH A1 Y [^\n]*\)",
        r"\1(IOPATH A1 Y (0.700::0.700) (0.900::0.900))", text, count=1, flags=re.S))
    result = simulate(tmp_path / "sdf", block.views / "column.v", sdf=sdf)
    assert result.returncode == 0
    assert re.search(r"route_in3 to out rise 0\.70\d ns, fall 0\.90\d ns", result.output)


def test_model_without_sdf_path_fails(block, tmp_path):
    """A model copy that lacks the A1 to Y path leaves that SDF delay unapplied."""
    models = [MODELS / f"{name}.v" for name in SLICES if name != "mux2_tg"]
    text = (MODELS / "mux2_tg.v").read_text()
    planted = re.sub(r"\n[^\n]*\(A1 => Y\)[^\n]*", "", text)
    assert planted != text
    (tmp_path / "mux2_tg.v").write_text(planted)
    result = simulate(tmp_path / "sdf", block.views / "column.v", models=models + [tmp_path / "mux2_tg.v"],
                      sdf=block.views / "column.sdf")
    assert result.returncode != 0
    assert "Unable to match ModPath A1 -> Y" in result.output
    assert "gatesim: passed" not in result.output


def test_missing_database_fails(tmp_path):
    result = make("gatesim", BLOCK_OUT=tmp_path / "block", GATESIM_OUT=tmp_path / "gatesim")
    assert result.returncode != 0
    assert f"gatesim: database {tmp_path / 'block'}/column.odb does not exist" in result.output
    assert not (tmp_path / "gatesim" / "column.sdf").exists()


def test_bit_never_written_both_ways_fails(block, tmp_path):
    """A testbench copy that stops at 128 configurations never writes bit 7 high."""
    text = (ROOT / "block" / "testbench.v").read_text()
    planted = text.replace("config_index < 256;", "config_index < 128;")
    assert planted != text
    testbench = tmp_path / "testbench.v"
    testbench.write_text(planted)
    result = simulate(tmp_path / "zero", block.views / "column.v", testbench=testbench)
    assert result.returncode != 0
    assert "gatesim: bit 7 was never written 1" in result.output
    assert "0 of 8192 checks differ from the function (0 neither 0 nor 1), 1 bit values never written" in result.output


def test_write_shorter_than_the_sdf_width_fails(block, tmp_path):
    """A testbench copy whose word-line pulse is shorter than the latch's WIDTH check."""
    text = (ROOT / "block" / "testbench.v").read_text()
    planted = text.replace("localparam real WRITE_PULSE = 2.0;", "localparam real WRITE_PULSE = 0.05;")
    assert planted != text
    testbench = tmp_path / "testbench.v"
    testbench.write_text(planted)
    result = simulate(tmp_path / "sdf", block.views / "column.v", sdf=block.views / "column.sdf",
                      testbench=testbench)
    assert result.returncode != 0
    assert "where the SDF's WIDTH check asks 0.068 ns" in result.output


# timing checks judged against the testbench's edges

sys.path.insert(0, str(ROOT / "block"))
import gatesim  # noqa: E402

CHECKS = """(DELAYFILE
  (CELL (CELLTYPE "cfg_latch_1") (INSTANCE cfg0)
  (TIMINGCHECK
    (HOLD (posedge D) (negedge WE) (-0.012::-0.012))
    (SETUP (posedge D) (negedge WE) (0.021::0.021))
    (SETUP (negedge D) (negedge WE) (0.055::0.055))
    (WIDTH (posedge WE) (0.068::0.068))
  )
  )
)
"""


def groups(text):
    return gatesim.split_timing_checks(text, "case.sdf")[1]


def test_sdf_checks_read_with_the_largest_of_each():
    kept, found = gatesim.split_timing_checks(CHECKS, "case.sdf")
    assert "TIMINGCHECK" not in kept and len(found) == 1
    assert gatesim.timing_checks(found) == {"HOLD": -0.012, "SETUP": 0.055, "WIDTH": 0.068}
    swapped = CHECKS.replace("(0.021::0.021)", "(0.090::0.090)")
    assert gatesim.timing_checks(groups(swapped))["SETUP"] == 0.09


def test_unreadable_sdf_check_fails():
    with pytest.raises(gatesim.Failure, match="no SETUP, HOLD or WIDTH entry"):
        gatesim.timing_checks(groups(CHECKS.replace("(WIDTH", "(PERIOD").replace("(SETUP", "(RECOVERY")
                                     .replace("(HOLD", "(REMOVAL")))


def test_sdf_cut_inside_a_timing_check_fails():
    with pytest.raises(gatesim.Failure, match="case.sdf ends inside a TIMINGCHECK group"):
        groups(CHECKS[:CHECKS.index("(WIDTH")])


@pytest.mark.parametrize("pulse, fails", [(0.068, False), (0.067, True)])
def test_width_just_past_the_check(pulse, fails):
    given = {"SETUP": 3.0, "HOLD": 1.0, "WIDTH": pulse + 0.001}
    limits = {"SETUP": 0.055, "HOLD": -0.012, "WIDTH": 0.068}
    if fails:
        with pytest.raises(gatesim.Failure, match="WIDTH check asks 0.068 ns"):
            gatesim.judge_checks(limits, given, 0.001)
    else:
        gatesim.judge_checks(limits, given, 0.001)


def test_testbench_without_its_timing_fails(tmp_path):
    testbench = tmp_path / "testbench.v"
    testbench.write_text("module column_testbench; localparam real STEP = 4.0; endmodule\n")
    with pytest.raises(gatesim.Failure, match="has no localparam WRITE_SETUP"):
        gatesim.write_timing(testbench)
