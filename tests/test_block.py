"""Routed block script tests."""

import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"


def make_block(out, **settings):
    """Run make block into out with overridden settings; return the finished process."""
    command = ["make", "--no-print-directory", "-C", str(ROOT), "block", f"BLOCK_OUT={out}"]
    command += [f"{name}={value}" for name, value in settings.items()]
    print("running", " ".join(command[4:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)

    # OpenROAD sends the script's stderr to its log on stdout
    result.output = result.stdout + result.stderr
    return result


def test_missing_lef_stops_block(tmp_path):
    missing = "build/lef/no_such_slice.lef"
    lefs = f"build/lef/slice_site.lef build/lef/tap_1.lef {missing}"
    result = make_block(tmp_path, BLOCK_LEFS=lefs)
    assert result.returncode != 0
    assert f"block: LEF file {missing} does not exist" in result.output
    assert not (tmp_path / "column.odb").exists()


def test_unknown_cell_stops_block(tmp_path):
    result = make_block(tmp_path, BLOCK_NETLIST=CASES / "unknown_cell.v")
    assert result.returncode != 0
    assert "block: cannot link column" in result.output
    assert "mux9" in result.output
    assert not (tmp_path / "column.odb").exists()


def test_missing_netlist_stops_block(tmp_path):
    result = make_block(tmp_path, BLOCK_NETLIST=tmp_path / "column.v")
    assert result.returncode != 0
    assert f"block: netlist {tmp_path / 'column.v'} does not exist" in result.output


def netlist_with(tmp_path, name, line):
    """The block's own netlist with one more instance line."""
    netlist = tmp_path / name
    text = (ROOT / "block" / "column.v").read_text()
    netlist.write_text(text.replace("\nendmodule", f"\n  {line}\n\nendmodule", 1))
    return netlist


def test_slice_left_out_of_column_stops_block(tmp_path):
    """The block's own netlist with a ninth configuration latch."""
    netlist = netlist_with(tmp_path, "nine_latches.v",
                           "cfg_latch_1 cfg8 (.D(cfg_d), .WE(we7), .Q(), .Q_N());")
    result = make_block(tmp_path, BLOCK_NETLIST=netlist)
    assert result.returncode != 0
    assert "block: the configuration column holds 8 slices, one a row, but the netlist has 9" in result.output
    assert not (tmp_path / "column.odb").exists()


def test_missing_tap_stops_block(tmp_path):
    """Without tap_cfg_1 no row of the column would have its gcfg tap."""
    lefs = " ".join(f"build/lef/{name}.lef" for name in
                    ("slice_site", "tap_1", "cfg_latch_1", "mux2_tg", "fill_2", "fill_3", "fill_4"))
    result = make_block(tmp_path, BLOCK_LEFS=lefs)
    assert result.returncode != 0
    assert "block: no LEF defines tap_cfg_1, so the configuration column's rows would have no gcfg tap" in result.output
    assert not (tmp_path / "column.odb").exists()


def test_netlist_tap_stops_block(tmp_path):
    """The flow places the column's taps itself, so the netlist must not hold one."""
    netlist = netlist_with(tmp_path, "netlist_tap.v", "tap_cfg_1 extra_tap ();")
    result = make_block(tmp_path, BLOCK_NETLIST=netlist)
    assert result.returncode != 0
    assert "block: the flow places tap_cfg_1 beside each latch itself, so extra_tap must come out" in result.output
    assert not (tmp_path / "column.odb").exists()


def test_column_past_core_stops_block(tmp_path):
    """Taps and latches are 19 sites, so a column from site 70 of 81 does not fit."""
    result = make_block(tmp_path, BLOCK_COLUMN_SITE=70)
    assert result.returncode != 0
    assert "block: the configuration column, 19 sites from site 70, runs past the core's 81 sites" in result.output
    assert not (tmp_path / "column.odb").exists()


def test_antenna_violation_stops_block(tmp_path):
    """A wide die margin stretches the pin nets past the antenna ratio."""
    result = make_block(tmp_path, BLOCK_MARGIN=100.64)
    assert result.returncode != 0
    assert "nets break the antenna rules" in result.output
    assert not (tmp_path / "column.odb").exists()


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The block built once, with its column at site 20 of 81 and a 2.72 um margin."""
    out = tmp_path_factory.mktemp("block")
    result = make_block(out, BLOCK_CORE_SITES=81, BLOCK_COLUMN_SITE=20, BLOCK_MARGIN=2.72)
    assert result.returncode == 0, result.output
    result.out = out
    return result


def test_marker_covers_column_boundaries(block):
    """The marker is the column's prBoundary boxes, not the nwell that reaches past them."""
    layout = db.Layout()
    layout.read(str(block.out / "column.gds"))
    top = layout.top_cell()
    marker = db.Region(top.shapes(layout.layer(81, 53)))
    print("marker", marker.bbox(), "over", marker.count(), "polygons")

    # taps and latches, 3 + 16 sites from site 20, over all 8 rows
    assert marker.count() == 1 and marker.is_box()
    assert marker.bbox() == db.Box(9520, 2720, 15980, 24480)


def test_merge_refuses_slice_without_gds(block, tmp_path):
    """The merge takes every slice from its own GDS, so one left out must stop it."""
    # rerun the merge line that make printed ('stage merge: COMMAND'), without mux2_tg's GDS
    line = next(text for text in block.output.splitlines() if text.startswith("stage merge: "))
    command = [word for word in line.split()[2:] if word != "build/gds/mux2_tg.gds"]
    command[command.index("--out") + 1] = str(tmp_path / "merged.gds")
    print("running merge without build/gds/mux2_tg.gds")
    merged = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert merged.returncode != 0
    assert "merge: no slice GDS for mux2_tg" in merged.stderr
    assert not (tmp_path / "merged.gds").exists()
