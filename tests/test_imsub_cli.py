"""Imsub command and exit status."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from imsub import cli

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "cells" / "tile12" / "nets.toml"
DAMAGE = ROOT / "tests" / "faults" / "tile_damage.py"
FOUR = "wells,grounds,grid,abutment"


def run(*words):
    print("imsub", *words)
    return cli.main([str(word) for word in words])


def damaged(built, tmp_path, *words):
    """A copy of the built tile12, damaged by the fault step."""
    copy = tmp_path / "tile12.gds"
    shutil.copy(built / "gds" / "tile12.gds", copy)
    subprocess.run([sys.executable, str(DAMAGE), words[0], str(copy), *words[1:]], check=True)
    return copy


def test_clean_tile(built, tmp_path, capsys):
    report = tmp_path / "out" / "tile12.json"
    assert run("check", built / "gds" / "tile12.gds", "--nets", NETS, "--checks", FOUR, "--json", report) == 0
    record = json.loads(report.read_text())
    assert (record["status"], record["findings"], record["top"]) == (0, [], "tile12")
    assert "0 findings" in capsys.readouterr().out


def test_console_command(built):
    # Run the installed entry point, as CI and the faults do.
    result = subprocess.run([sys.executable, "-m", "imsub", "check", str(built / "gds" / "tile12.gds"),
                             "--nets", str(NETS), "--checks", FOUR], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_bridge_fault(built, tmp_path, capsys):
    copy = damaged(built, tmp_path, "bridge", "--row", "1")
    assert run("check", copy, "--nets", NETS, "--checks", FOUR) == 1
    out = capsys.readouterr().out
    assert "grounds: bridge: VGND and gcfg are joined" in out
    assert "met1 (0.545, 0.000)-(0.775, 0.430) in top cell" in out


def test_tap_removed_fault(built, tmp_path, capsys):
    copy = damaged(built, tmp_path, "remove-tap", "--row", "3")
    assert run("check", copy, "--nets", NETS, "--checks", FOUR) == 1
    assert "wells: floating: nwell" in capsys.readouterr().out


def test_off_grid_fault(built, tmp_path, capsys):
    copy = damaged(built, tmp_path, "shift", "--cell", "mux2_tg", "--dx", "0.005")
    assert run("check", copy, "--nets", NETS, "--checks", FOUR) == 1
    out = capsys.readouterr().out
    assert "grid: off grid: mux2_tg at (7.145, 0.000)" in out
    assert "the nearest legal place is (7.140, 0.000)" in out


def test_configuration_tap_removed(built, tmp_path, capsys):
    # Signoff's LVS and DRC pass this copy, because the marked substrate is one node and
    # LU.2 counts the VGND taps; the gcfg reach of row 1's tap stops at the nwell band.
    copy = damaged(built, tmp_path, "remove-tap", "--row", "2", "--cell", "tap_cfg_1")
    assert run("check", copy, "--nets", NETS, "--checks", FOUR) == 1
    out = capsys.readouterr().out
    assert "wells: out of reach: diffusion (1.155, 4.785)-(1.960, 5.205) in cfg_latch_1 MX at (1.020, 5.440)" in out
    assert "the nearest gcfg tap (0.575, 0.360)-(0.745, 0.530) in tap_cfg_1 at (0.000, 0.000) is 4.760 um" in out


def test_marker_deleted(built, tmp_path, capsys):
    copy = damaged(built, tmp_path, "delete-marker")
    assert run("check", copy, "--nets", NETS, "--checks", FOUR) == 1
    out = capsys.readouterr().out
    assert "wells: two grounds: the substrate outside the markers is tapped to VGND and gcfg" in out


def test_tapless_slice_alone_floats(built, capsys):
    assert run("check", built / "gds" / "cfg_latch_1.gds", "--nets", NETS, "--checks", FOUR) == 1
    out = capsys.readouterr().out
    assert "wells: floating: nwell" in out
    assert "wells: floating: the substrate outside the markers" in out


def test_slice_between_taps(built, tmp_path, capsys):
    nets = tmp_path / "nets.toml"
    nets.write_text(NETS.read_text().replace('"VGND", "gcfg"', '"VGND"').replace('cut = "gcfg"\n', ""))
    assert run("check", built / "gds" / "mux2_tg.gds", "--nets", nets, "--checks", FOUR,
               "--between", built / "gds" / "tap_1.gds") == 0


def test_configuration_slice_between_taps(built, capsys):
    # With no marker, the latch's nfets sit on the VGND substrate with their sources on gcfg.
    assert run("check", built / "gds" / "cfg_latch_1.gds", "--nets", NETS, "--checks", FOUR,
               "--between", built / "gds" / "tap_1.gds") == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("wells")]
    assert lines == ["wells: body: 5 gates of cfg_latch_1 at (0.000, 0.000) have a source or drain "
                     "on gcfg, and their body lies in the substrate outside the markers, declared VGND"]


def test_marker_trimmed(built, tmp_path, capsys):
    copy = damaged(built, tmp_path, "trim-marker", "--row", "2")
    assert run("check", copy, "--nets", NETS, "--checks", FOUR) == 1
    assert ("wells: body: 5 gates of cfg_latch_1 at (1.020, 5.440) have a source or drain on gcfg"
            in capsys.readouterr().out)


def test_between_unknown_tap(built, capsys):
    assert run("check", built / "gds" / "cfg_latch_1.gds", "--nets", NETS, "--checks", FOUR, "--between", "notap") == 2
    assert "--between notap" in capsys.readouterr().err


# inputs that cannot be read or checked

def refused(capsys, *words, says):
    assert run(*words) == 2
    err = capsys.readouterr().err
    assert says in err
    assert len(err.strip().splitlines()) == 1


def test_missing_layout(built, tmp_path, capsys):
    refused(capsys, "check", tmp_path / "none.gds", "--nets", NETS, "--checks", FOUR, says="none.gds: no such file")


def test_truncated_layout(built, tmp_path, capsys):
    cut = tmp_path / "cut.gds"
    cut.write_bytes((built / "gds" / "tile12.gds").read_bytes()[:3000])
    refused(capsys, "check", cut, "--nets", NETS, "--checks", FOUR, says="cut.gds: not a readable GDS file")


def test_truncated_layout_one_line(built, tmp_path):
    # Run a separate process, because gdstk writes its own complaints to the stderr file.
    cut = tmp_path / "cut.gds"
    cut.write_bytes((built / "gds" / "tile12.gds").read_bytes()[:3000])
    result = subprocess.run([sys.executable, "-m", "imsub", "check", str(cut), "--nets", str(NETS), "--checks", FOUR],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.strip().splitlines() == [
        f"imsub: {cut}: not a readable GDS file (Unexpected end-of-file (position=2970, record "
        f"number=342, cell=tap_cfg_1), in file: {cut} in Layout.read)"]


def test_garbled_layout(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    refused(capsys, "check", garbled, "--nets", NETS, "--checks", FOUR, says="garbled.gds: not a readable GDS file")


def test_unknown_layer(tmp_path, capsys):
    library = gdstk.Library()
    cell = library.new_cell("odd")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=1, datatype=0))
    library.write_gds(str(tmp_path / "odd.gds"))
    refused(capsys, "check", tmp_path / "odd.gds", "--nets", NETS, "--checks", FOUR,
            says="layer 1/0, which the kit does not define")


def wrapped(built, holder=None):
    """The built tile12 under a wrapper cell, or through a holder that magnifies it by 2."""
    library = gdstk.read_gds(str(built / "gds" / "tile12.gds"))
    cells = {cell.name: cell for cell in library.cells}
    wrapper = gdstk.Cell("wrapper")
    if holder is None:
        wrapper.add(gdstk.Reference(cells["tile12"], (0, 0)))
    else:
        holder.add(gdstk.Reference(cells["tile12"], (0, 0), magnification=2))
        wrapper.add(gdstk.Reference(holder, (0, 0)))
        library.add(holder)
    library.add(wrapper)
    return library, cells


def test_undefined_cell_below_the_top(built, tmp_path, capsys):
    library, cells = wrapped(built)
    for reference in cells["tile12"].references:
        if reference.cell.name == "mux2_tg":
            reference.cell = "mux2_tg"
    library.remove(cells["mux2_tg"])
    library.write_gds(str(tmp_path / "wrapped.gds"))
    refused(capsys, "check", tmp_path / "wrapped.gds", "--nets", NETS, "--checks", FOUR,
            says="cell mux2_tg is placed and is not defined in the file")


def test_magnified_reference_below_the_top(built, tmp_path, capsys):
    library, _ = wrapped(built, gdstk.Cell("holder"))
    library.write_gds(str(tmp_path / "wrapped.gds"))
    refused(capsys, "check", tmp_path / "wrapped.gds", "--nets", NETS, "--checks", FOUR,
            says="reference to tile12 is magnified by 2")


def test_unknown_top(built, capsys):
    refused(capsys, "check", built / "gds" / "tile12.gds", "--top", "nocell", "--nets", NETS, "--checks", FOUR,
            says="no cell 'nocell'")


def test_two_tops_need_a_name(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("one")
    library.new_cell("two")
    library.write_gds(str(tmp_path / "two.gds"))
    refused(capsys, "check", tmp_path / "two.gds", "--nets", NETS, "--checks", FOUR, says="2 top cells (one, two)")


def test_lef_missing_end(built, tmp_path, capsys):
    text = (ROOT / "lef" / "tap_1.lef").read_text().replace("END tap_1\n", "")
    broken = tmp_path / "broken.lef"
    broken.write_text(text)
    refused(capsys, "check", built / "gds" / "tile12.gds", "--nets", NETS, "--checks", FOUR, "--lef", broken,
            says="broken.lef")


def test_no_nets_file(built, capsys):
    refused(capsys, "check", built / "gds" / "tile12.gds", says="need a nets file (--nets)")


@pytest.mark.parametrize("text", ["", "[supplies\npower = 1\n"])
def test_empty_or_malformed_nets(built, tmp_path, capsys, text):
    nets = tmp_path / "nets.toml"
    nets.write_text(text)
    refused(capsys, "check", built / "gds" / "tile12.gds", "--nets", nets, "--checks", FOUR, says="nets.toml")


def test_net_that_labels_nothing(built, tmp_path, capsys):
    nets = tmp_path / "nets.toml"
    nets.write_text(NETS.read_text().replace('"gcfg"', '"GCFG"'))
    refused(capsys, "check", built / "gds" / "tile12.gds", "--nets", nets, "--checks", FOUR,
            says="net GCFG labels no shape of tile12")


def test_bridge_with_misnamed_ground_is_no_pass(built, tmp_path, capsys):
    copy = damaged(built, tmp_path, "bridge", "--row", "1")
    nets = tmp_path / "nets.toml"
    nets.write_text(NETS.read_text().replace('"gcfg"', '"GCFG"'))
    assert run("check", copy, "--nets", nets, "--checks", FOUR) == 2


def test_wrong_kit(built, capsys):
    refused(capsys, "check", built / "gds" / "tile12.gds", "--nets", NETS, "--checks", FOUR, "--tech", "nokit",
            says="no technology 'nokit'")


def test_default_checks_need_the_lef(built, capsys):
    refused(capsys, "check", built / "gds" / "tile12.gds", "--nets", NETS,
            says="the pins and views checks read the LEF of tile12 (--lef)")


def test_tile_pins_at_their_offsets(built, capsys):
    lefs = [word for cell in ("tap_1", "tap_cfg_1", "cfg_latch_1", "mux2_tg", "fill_3")
            for word in ("--lef", ROOT / "lef" / f"{cell}.lef")]
    assert run("check", built / "gds" / "tile12.gds", "--nets", NETS, "--checks", "pins", *lefs,
               "--lef", ROOT / "lef" / "slice_site.lef") == 1
    out = capsys.readouterr().out
    # Three latches and three muxes, four signal pins each, none on the grid.
    assert out.count("pins: no access:") == 24
    assert "mux2_tg at (7.140, 5.440) pin Y (li1) has no access point at its offset 0.240 um (N)" in out


def test_unknown_check(built, capsys):
    refused(capsys, "check", built / "gds" / "tile12.gds", "--nets", NETS, "--checks", "wels",
            says="unknown check 'wels'")


def test_check_named_twice(built, capsys):
    refused(capsys, "check", built / "gds" / "tile12.gds", "--nets", NETS, "--checks", "grid,grid",
            says="--checks names grid more than once")


def test_error_json(built, tmp_path, capsys):
    report = tmp_path / "error.json"
    assert run("check", built / "gds" / "tile12.gds", "--json", report) == 2
    record = json.loads(report.read_text())
    assert record["status"] == 2 and "nets file" in record["error"]


# kit cells

def test_kit_cell(capsys):
    assert run("kit", "--cells", "sky130_fd_sc_hd__inv_1") == 0
    assert "sky130_fd_sc_hd__inv_1:" in capsys.readouterr().out


def test_kit_no_match(capsys):
    assert run("kit", "--cells", "nocell*") == 2


def test_kit_unreadable(tmp_path, monkeypatch, capsys):
    # Point PDK_ROOT at a copy of the kit's layer table beside a garbled cell library.
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    fake = tmp_path / "sky130A"
    (fake / "libs.tech" / "klayout" / "tech").mkdir(parents=True)
    shutil.copy(kit / "libs.tech" / "klayout" / "tech" / "sky130A.lyp",
                fake / "libs.tech" / "klayout" / "tech")
    library = fake / "libs.ref" / "sky130_fd_sc_hd"
    (library / "gds").mkdir(parents=True)
    (library / "lef").mkdir(parents=True)
    shutil.copy(kit / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef", library / "lef")
    (library / "gds" / "sky130_fd_sc_hd.gds").write_text("garbled\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert run("kit", "--cells", "sky130_fd_sc_hd__inv_1") == 2
