"""Scaling bench tests."""

import argparse
import json
import sys
from pathlib import Path

import gdstk
import pytest

from gen import build, rules, tile
from tools import bench

ROOT = Path(__file__).resolve().parent.parent
GB = 2 ** 30


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    """Slices and a two-row array drawn into a build folder of the tests' own."""
    out = tmp_path_factory.mktemp("build")
    print(f"drawing slices and tile_2x2 into {out}")
    assert build.main(["--out", str(out)]) == 0
    assert tile.main(["--out", str(out), "--array", "2", "2", "--into", str(out / "bench")]) == 0
    return out / "bench" / "tile_2x2.gds"


def test_sizes_parsed_and_refused():
    assert bench.size("100x25") == (100, 25)
    assert bench.size("1x1") == (1, 1)
    for text in ("0x5", "5x0", "5by5", "5x", "-1x2"):
        with pytest.raises(argparse.ArgumentTypeError, match="is not ROWSxCOLUMNS"):
            bench.size(text)


def run_measure(tmp_path, code, memory=4 * GB):
    result = tmp_path / "time.json"
    assert bench.measure(["--log", str(tmp_path / "run.log"), "--result", str(result),
                          "--memory", str(memory), "--", sys.executable, "-c", code]) == 0
    return json.loads(result.read_text())


def test_measure_keeps_exit_and_peak(tmp_path):
    figures = run_measure(tmp_path, "import sys; sys.exit(3)")
    print(figures)
    assert figures["status"] == 3 and figures["peak_kb"] > 0 and figures["seconds"] > 0
    touch = "block = bytearray(300 * 2 ** 20); block[::4096] = b'x' * len(block[::4096])"
    big = run_measure(tmp_path, touch)
    print(big)
    assert big["status"] == 0 and big["peak_kb"] > 300 * 1024


def test_measure_cap_stops_a_process_just_past_it(tmp_path):
    assert run_measure(tmp_path, "bytearray(600 * 2 ** 20)", memory=GB)["status"] == 0
    assert run_measure(tmp_path, "bytearray(1100 * 2 ** 20)", memory=GB)["status"] == 1
    assert "MemoryError" in (tmp_path / "run.log").read_text()


def test_measure_of_missing_command_fails(tmp_path):
    result = tmp_path / "time.json"
    bench.measure(["--log", str(tmp_path / "run.log"), "--result", str(result),
                   "--memory", str(GB), "--", str(tmp_path / "nokit_tool")])
    assert json.loads(result.read_text())["status"] == 127
    assert "cannot start" in (tmp_path / "run.log").read_text()


def write_report(folder, name, items):
    path = folder / "build" / "signoff" / name / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(items if isinstance(items, str) else
                    json.dumps({"checks": {"lvs": {"status": "fail", "items": items}}}))


def test_lvs_verdicts(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    shorted = "the ports VGND and gcfg are shorted (that net is the substrate's)"
    write_report(tmp_path, "passed", [{"name": "tile_2x2", "status": "pass", "text": "match"},
                                      {"name": "tap_1", "status": "fail", "text": "odd"}])
    write_report(tmp_path, "shorted", [{"name": "tile_2x2", "status": "fail", "text": shorted}])
    write_report(tmp_path, "other", [{"name": "tile_2x2", "status": "fail", "text": "net latch_1_1_D"}])
    assert bench.lvs_verdict("passed", "tile_2x2", False)[0] == "clean"
    assert bench.lvs_verdict("passed", "tile_2x2", True)[0] == "missed"
    assert bench.lvs_verdict("shorted", "tile_2x2", True) == ("caught", shorted)
    assert bench.lvs_verdict("shorted", "tile_2x2", False)[0] == "fail"
    assert bench.lvs_verdict("other", "tile_2x2", True)[0] == "missed"


def test_lvs_verdict_of_missing_or_garbled_report_is_error(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_report(tmp_path, "garbled", "{ not json")
    write_report(tmp_path, "no_item", [{"name": "tap_1", "status": "pass", "text": ""}])
    write_report(tmp_path, "odd_status",
                 [{"name": "tile_2x2", "status": "error", "text": "netgen exited with -6"}])
    write_report(tmp_path, "twice", [{"name": "tile_2x2", "status": "pass"}] * 2)
    write_report(tmp_path, "no_lvs", json.dumps({"checks": {"drc": {}}}))
    for name in ("missing", "garbled", "no_item", "odd_status", "twice", "no_lvs"):
        verdict, detail = bench.lvs_verdict(name, "tile_2x2", False)
        print(name, detail)
        assert verdict == "error"


def imsub_case(tmp_path, status, findings, name="imsub"):
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({"status": status, "findings": findings}))
    return path


def test_imsub_verdicts(tmp_path):
    bridge = {"check": "grounds", "kind": "bridge", "message": "VGND and gcfg are joined by 3 shapes"}
    wells = {"check": "wells", "kind": "two grounds", "message": "tapped to VGND and gcfg"}
    clean = imsub_case(tmp_path, 0, [])
    assert bench.imsub_verdict({"status": 0}, clean, False)[0] == "clean"
    assert bench.imsub_verdict({"status": 0}, clean, True)[0] == "missed"
    found = imsub_case(tmp_path, 1, [wells, bridge], "found")
    assert bench.imsub_verdict({"status": 1}, found, True)[0] == "caught"
    assert bench.imsub_verdict({"status": 1}, found, False)[0] == "fail"
    wells_only = imsub_case(tmp_path, 1, [wells], "wells")
    assert bench.imsub_verdict({"status": 1}, wells_only, True)[0] == "missed"


def test_imsub_verdict_of_error_or_garbled_report_is_error(tmp_path):
    clean = imsub_case(tmp_path, 0, [])
    assert bench.imsub_verdict({"status": 2}, clean, False)[0] == "error"
    assert bench.imsub_verdict({"status": -9}, clean, True)[0] == "error"
    assert bench.imsub_verdict({"status": 1}, tmp_path / "missing.json", True)[0] == "error"
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    assert bench.imsub_verdict({"status": 1}, garbled, True)[0] == "error"

    # an exit that its own report contradicts
    assert bench.imsub_verdict({"status": 1}, clean, True)[0] == "error"
    bridge = {"kind": "bridge", "message": "VGND and gcfg"}
    contradicted = imsub_case(tmp_path, 0, [bridge], "odd")
    assert bench.imsub_verdict({"status": 0}, contradicted, True)[0] == "error"


def test_schematic_puts_configuration_bodies_on_gcfg(array, table, monkeypatch):
    monkeypatch.chdir(ROOT)
    bench.write_cdl(tile.array(2, 2, table), array)
    lines = array.with_suffix(".cdl").read_text().splitlines()
    print("\n".join(lines[:3]))
    assert "for the scaling bench only, not a sign-off schematic" in lines[0]
    assert "Xlatch_2_1 latch_2_1_D latch_2_1_WE latch_2_1_Q latch_2_1_Q_N VGND gcfg VPWR VPWR gcfg " \
           "cfg_latch_1" in lines
    assert "Xmux_1_2 mux_1_2_A0 mux_1_2_A1 mux_1_2_S mux_1_2_Y VGND VGND VPWR VPWR mux2_tg" in lines
    assert "Xtapc_2_2 VGND VPWR gcfg tap_cfg_1" in lines
    assert sum(line.startswith("X") for line in lines) == 16
    ports = " ".join(line.lstrip("+") for line in lines if line.startswith((".subckt", "+"))).split()
    assert ports[2:] == bench.lef_pins(array.with_suffix(".lef"))


def test_schematic_of_garbled_lef_refused(array, table, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    gds = tmp_path / "tile_2x2.gds"
    gds.with_suffix(".lef").write_text(array.with_suffix(".lef").read_text().replace("  END mux_2_2_Y\n", ""))
    with pytest.raises(bench.BenchError, match="tile_2x2.lef"):
        bench.write_cdl(tile.array(2, 2, table), gds)


def test_schematic_of_lef_with_a_pin_missing_refused(array, table, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    gds = tmp_path / "tile_2x2.gds"
    text = array.with_suffix(".lef").read_text()
    gds.with_suffix(".lef").write_text(text.replace("  PIN mux_2_2_Y\n", "  PIN odd\n")
                                       .replace("  END mux_2_2_Y\n", "  END odd\n"))
    with pytest.raises(bench.BenchError, match="differ in 2 ports, such as mux_2_2_Y, odd"):
        bench.write_cdl(tile.array(2, 2, table), gds)


def test_bridge_joins_the_first_tap_pad_to_its_rail(array, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    target = tmp_path / "bridged.gds"
    report = bench.plant_bridge(array, target, "tile_2x2")
    print(report)
    assert report.endswith("drew a met1 bridge at (0.545, 0.000)-(0.775, 0.430) um")
    top = [cell for cell in gdstk.read_gds(str(target)).cells if cell.name == "tile_2x2"][0]
    met1 = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (68, 20)]
    assert len(met1) == 1


def test_bridge_refused_without_tap_or_top(array, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(bench.BenchError, match="has no cell notop"):
        bench.plant_bridge(array, tmp_path / "bridged.gds", "notop")
    library = gdstk.read_gds(str(array))
    top = [cell for cell in library.cells if cell.name == "tile_2x2"][0]
    top.remove(*[reference for reference in top.references if reference.cell.name == "tap_cfg_1"])
    library.write_gds(str(tmp_path / "untapped.gds"))
    with pytest.raises(bench.BenchError, match="row 1 holds no tap_cfg_1 in N"):
        bench.plant_bridge(tmp_path / "untapped.gds", tmp_path / "bridged.gds", "tile_2x2")


def test_placement_seconds_from_the_report(tmp_path):
    report = tmp_path / "imsub.json"
    report.write_text('{"seconds": {"graph": 1.0, "grid": 0.25, "abutment": 0.5}}')
    assert bench.placement_seconds(bench.check_seconds(report)) == "0.8"
    report.write_text('{"seconds": {"grid": 0.25}}')
    assert bench.placement_seconds(bench.check_seconds(report)) == "-"
    report.write_text("garbled")
    assert bench.placement_seconds(bench.check_seconds(report)) == "-"
    assert bench.placement_seconds(bench.check_seconds(tmp_path / "none.json")) == "-"
