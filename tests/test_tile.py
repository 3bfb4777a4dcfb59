"""Tile generator tests."""

import re
from pathlib import Path

import gdstk
import pytest

from gen import build, rules, tile
from gen.tile import Tile, TileError, parse

ROOT = Path(__file__).resolve().parent.parent
SITE = 0.34
HEIGHT = 2.72

ROW1 = ["tapc1 tap_cfg_1", "latch1 cfg_latch_1", "tap1 tap_1", "lut1 mux2_tg"]
ROW2 = ["tapc2 tap_cfg_1", "latch2 cfg_latch_1", "tap2 tap_1", "sb2 mux2_tg"]
ROW3 = ["fill3 fill_3", "latch3 cfg_latch_1", "tap3 tap_1", "mux3 mux2_tg"]


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every slice drawn into a build folder of the tests' own."""
    out = tmp_path_factory.mktemp("build")
    print(f"drawing slices into {out}")
    assert build.main(["--out", str(out)]) == 0
    return out


def composition(rows, column=(0, 19), name="tile"):
    entry = {"rows": [{"orientation": orientation, "slices": slices} for orientation, slices in rows]}
    if column is not None:
        entry["column"] = list(column)
    return parse(name, entry)


def refused(table, built, rows, match, column=(0, 19)):
    with pytest.raises(TileError, match=match):
        Tile(composition(rows, column), table, built / "gds")


def test_tile12_builds(table, built):
    compositions = tile.load()
    result = Tile(compositions["tile12"], table, built / "gds")
    assert len(result.placed) == 12
    assert (result.width, result.rows) == (12240, 3)


def test_rows_of_unequal_width_refused(table, built):
    short = ["tapc2 tap_cfg_1", "latch2 cfg_latch_1", "tap2 tap_1", "sb2 fill_4"]
    refused(table, built, [("N", ROW1), ("FS", short), ("N", ROW3)],
            r"rows differ in width \(row 1: 12.24 um, row 2: 8.50 um, row 3: 12.24 um\)")


def test_rows_one_site_apart_refused(table, built):
    shorter = ["fill3 fill_2"] + ROW3[1:]
    refused(table, built, [("N", ROW1), ("FS", ROW2), ("N", shorter)],
            r"row 2: 12.24 um, row 3: 11.90 um")


def test_slice_not_built_refused(table, built):
    row = ["tapc1 tap_cfg_1", "latch1 cfg_latch_1", "tap1 tap_1", "lut1 mux4_tg_buf"]
    refused(table, built, [("N", row), ("FS", ROW2)],
            r"slice mux4_tg_buf of lut1 is not built \(no .*mux4_tg_buf.gds\)")


def test_gds_of_no_generator_slice_refused(table, built, tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    for path in (built / "gds").glob("*.gds"):
        (gds / path.name).write_bytes(path.read_bytes())
    (gds / "nokit_slice.gds").write_bytes((built / "gds" / "tap_1.gds").read_bytes())
    row = ["tapc1 tap_cfg_1", "latch1 cfg_latch_1", "odd nokit_slice", "lut1 mux2_tg"]
    with pytest.raises(TileError, match="nokit_slice is not a slice of the generator"):
        Tile(composition([("N", row), ("FS", ROW2)]), table, gds)


def test_orientation_other_than_n_or_fs_refused(table, built):
    refused(table, built, [("N", ROW1), ("S", ROW2)], "row 2: orientation 'S' is not N or FS")
    refused(table, built, [("FN", ROW1), ("FS", ROW2)], "row 1: orientation 'FN' is not N or FS")


def test_rows_of_one_orientation_refused(table, built):
    refused(table, built, [("N", ROW1), ("N", ROW2)], "rows 1 and 2 are both N")


def test_strip_without_configuration_tap_refused(table, built):
    # Row 2's tap_cfg_1 alone serves the strip of rows 2 and 3.
    no_tap = ["fill2 fill_3", "latch2 cfg_latch_1", "tap2 tap_1", "sb2 mux2_tg"]
    refused(table, built, [("N", ROW1), ("FS", no_tap), ("N", ROW3)],
            "the substrate strip of rows 2, 3 has no tap_cfg_1 under the marker")


def test_bottom_strip_without_configuration_tap_refused(table, built):
    no_tap = ["fill1 fill_3", "latch1 cfg_latch_1", "tap1 tap_1", "lut1 mux2_tg"]
    refused(table, built, [("N", no_tap), ("FS", ROW2), ("N", ROW3)],
            "the substrate strip of rows 1 has no tap_cfg_1 under the marker")


def test_tap_outside_marker_does_not_count(table, built):
    # The column stops short of tapc2, which then lies outside it.
    outside = ["latch2 cfg_latch_1", "tapc2 tap_cfg_1", "tap2 tap_1", "sb2 mux2_tg"]
    first = ["latch1 cfg_latch_1", "tapc1 tap_cfg_1", "tap1 tap_1", "lut1 mux2_tg"]
    refused(table, built, [("N", first), ("FS", outside)],
            "tapc1 .tap_cfg_1. is a configuration slice outside the marked column", column=(0, 16))


def test_latch_past_tap_reach_refused(table, built):
    # The third latch's far n diffusion is 16.12 um from the column's only p-tap in its row.
    wide = ["tapc1 tap_cfg_1", "a1 cfg_latch_1", "b1 cfg_latch_1", "c1 cfg_latch_1", "tap1 tap_1"]
    second = ["tapc2 tap_cfg_1", "a2 cfg_latch_1", "b2 cfg_latch_1", "c2 cfg_latch_1", "tap2 tap_1"]
    refused(table, built, [("N", wide), ("FS", second)],
            r"n diffusion at \(16.325, 0.235, 17.005, 0.655\) um lies 16.120 um from the nearest "
            r"tap_cfg_1 p-tap of its strip, past the 15.0 um of LU.2", column=(0, 51))


def test_reach_limit_and_nearest_tap():
    diffusion = (15885, 0, 16000, 420)
    tap = (135, 0, 1000, 420)
    assert tile.reach(diffusion, tap) == 15000
    assert tile.reach((15890, 0, 16005, 420), tap) == 15005
    assert tile.reach((0, 15500, 420, 16000), (0, 0, 420, 1000)) == 15000
    far, near = (0, 0, 100, 100), (15000, 0, 15100, 100)
    box = (14000, 0, 14500, 100)
    assert tile.farthest([box], [far, near]) == (1000, box)
    assert tile.farthest([box], [near, far]) == (1000, box)
    worse = (100, 0, 200, 100)
    assert tile.farthest([box, worse], [near]) == (14900, worse)
    assert tile.farthest([worse, box], [near]) == (14900, worse)


def test_tap_1_under_marker_refused(table, built):
    row = ["tap1 tap_1", "fill1 fill_3", "latch1 cfg_latch_1", "lut1 mux2_tg"]
    second = ["tap2 tap_1", "tapc2 tap_cfg_1", "latch2 cfg_latch_1", "sb2 mux2_tg"]
    refused(table, built, [("N", row), ("FS", second)],
            r"tap1 \(tap_1\) lies under the marker", column=(0, 21))


def test_slice_across_marker_edge_refused(table, built):
    refused(table, built, [("N", ROW1), ("FS", ROW2)], "latch1 crosses the edge", column=(0, 18))
    refused(table, built, [("N", ROW1), ("FS", ROW2)], "tap1 crosses the edge", column=(0, 20))


def test_column_past_the_row_refused(table, built):
    refused(table, built, [("N", ROW1), ("FS", ROW2)], "does not lie inside the 36 sites",
            column=(0, 37))


def test_configuration_slice_without_column_refused(table, built):
    refused(table, built, [("N", ROW1), ("FS", ROW2)], "the tile has no marked column", column=None)


def test_split_gcfg_refused(table, built):
    # Row 2's slices sit two sites right of row 1's, so no jumper joins their straps.
    first = ["tapc1 tap_cfg_1", "latch1 cfg_latch_1", "fill1 fill_2", "tap1 tap_1", "lut1 mux2_tg"]
    shifted = ["fill2 fill_2", "tapc2 tap_cfg_1", "latch2 cfg_latch_1", "tap2 tap_1", "sb2 mux2_tg"]
    refused(table, built, [("N", first), ("FS", shifted)], "gcfg straps fall into 2 pieces",
            column=(0, 21))


def test_instance_name_used_twice_refused(table, built):
    twice = ["tapc1 tap_cfg_1", "latch2 cfg_latch_1", "tap2 tap_1", "sb2 mux2_tg"]
    refused(table, built, [("N", ROW1), ("FS", twice)], "'tapc1' is used twice")


def test_stale_slice_refused(table, built, tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    for path in (built / "gds").glob("*.gds"):
        (gds / path.name).write_bytes(path.read_bytes())

    # draw a tap_1 one site wider than the generator's
    library = gdstk.read_gds(str(gds / "tap_1.gds"))
    cell = library.cells[0]
    cell.filter([(235, 4)])
    cell.add(gdstk.rectangle((0, 0), (3 * SITE, HEIGHT), layer=235, datatype=4))
    library.write_gds(str(gds / "tap_1.gds"))
    with pytest.raises(TileError, match="tap_1.gds is not what the generator draws now"):
        Tile(composition([("N", ROW1), ("FS", ROW2)]), table, gds)


def test_garbled_tables_refused(tmp_path):
    path = tmp_path / "tiles.toml"
    path.write_text("[tile]\nrows = [ { orientation = \"N\", slices = [\"latch1\"] } ]\n")
    with pytest.raises(TileError, match="'latch1' is not 'INSTANCE CELL'"):
        tile.load(path)
    path.write_text("[tile]\nrows = [\n")
    with pytest.raises(TileError, match="tiles.toml"):
        tile.load(path)
    with pytest.raises(TileError, match="needs rows"):
        parse("tile", {"column": [0, 19]})
    with pytest.raises(TileError, match="column must be two whole site numbers"):
        parse("tile", {"column": [0.5, 19], "rows": []})
    with pytest.raises(TileError, match="No such file"):
        tile.load(tmp_path / "missing.toml")
    with pytest.raises(TileError, match="row 2 has no slices"):
        parse("tile", {"rows": [{"orientation": "N", "slices": ROW1},
                                {"orientation": "FS", "slices": []}]})


def test_unknown_tile_fails_command(built, capsys):
    assert tile.main(["--out", str(built), "nokit_tile"]) == 1
    assert "has no tile nokit_tile" in capsys.readouterr().err


@pytest.fixture(scope="module")
def tile12(built):
    assert tile.main(["--out", str(built), "tile12"]) == 0
    return built


def test_instance_origins_on_site_grid(tile12):
    library = gdstk.read_gds(str(tile12 / "gds" / "tile12.gds"))
    top = [cell for cell in library.top_level() if cell.name == "tile12"][0]
    assert len(top.references) == 12
    for reference in top.references:
        x, y = reference.origin
        print(f"{reference.cell.name} at ({x:.3f}, {y:.3f})")
        assert x / SITE == pytest.approx(round(x / SITE), abs=1e-9)
        assert y / HEIGHT == pytest.approx(round(y / HEIGHT), abs=1e-9)
        assert reference.rotation == 0 and reference.magnification == 1


def test_marker_covers_the_column(tile12):
    library = gdstk.read_gds(str(tile12 / "gds" / "tile12.gds"))
    top = [cell for cell in library.top_level() if cell.name == "tile12"][0]
    markers = [polygon.bounding_box() for polygon in top.polygons
               if (polygon.layer, polygon.datatype) == (81, 53)]
    assert len(markers) == 1
    (x0, y0), (x1, y1) = markers[0]
    assert (x0, y0, x1, y1) == pytest.approx((0, 0, 19 * SITE, 3 * HEIGHT))


def lef_ports(text):
    return [(match[0], match[1]) for match in
            re.findall(r"^  PIN (\S+)\n(?:    ANTENNA.*\n)*    DIRECTION (\S+) ;", text, re.M)]


def cdl_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    line = [line for line in joined.splitlines() if line.lower().startswith(f".subckt {name} ")]
    assert len(line) == 1
    return line[0].split()[2:]


def verilog_ports(text):
    ports = {}
    for direction, names in re.findall(r"^\s*(input|output)\s+([^;)]*?)\s*(?:,\s*)?$", text, re.M):
        for name in names.split(","):
            if name.strip():
                ports[name.strip()] = direction.upper()
    return ports


def test_lef_ports_match_sources(tile12):
    """The same port names in all three; signoff's lvs judges the order."""
    lef = lef_ports((tile12 / "lef" / "tile12.lef").read_text())
    cdl = cdl_ports((ROOT / "cells" / "tile12" / "tile12.cdl").read_text(), "tile12")
    verilog = verilog_ports((ROOT / "cells" / "tile12" / "tile12.v").read_text())
    print(f"{len(lef)} LEF pins, {len(cdl)} CDL ports, {len(verilog)} Verilog ports")
    assert sorted(name for name, _ in lef) == sorted(cdl)
    signals = {name: direction for name, direction in lef if name not in ("VGND", "VPWR", "gcfg")}
    assert signals == verilog


def test_port_readers_see_a_changed_port():
    verilog = "module t (\n  input  a, b,\n  output y\n);\nendmodule\n"
    assert verilog_ports(verilog) == {"a": "INPUT", "b": "INPUT", "y": "OUTPUT"}
    cdl = ".subckt t a b\n+ y VGND\n.ends t\n"
    assert cdl_ports(cdl, "t") == ["a", "b", "y", "VGND"]


def test_array_composition(table):
    result = tile.array(4, 3, table)
    assert result.name == "tile_4x3"
    assert result.column == (0, 57)
    assert [orientation for orientation, _ in result.rows] == ["N", "FS", "N", "FS"]
    assert sum(len(slices) for _, slices in result.rows) == 48

    # taps in row 1, the FS rows and the top row, fillers in the other N rows
    firsts = [slices[0][1] for _, slices in tile.array(5, 2, table).rows]
    assert firsts == ["tap_cfg_1", "tap_cfg_1", "fill_3", "tap_cfg_1", "tap_cfg_1"]
    assert [cell for _, cell in result.rows[2][1]] == [
        "fill_3", "cfg_latch_1", "fill_3", "cfg_latch_1", "fill_3", "cfg_latch_1",
        "tap_1", "mux2_tg", "tap_1", "mux2_tg", "tap_1", "mux2_tg"]


def test_array_of_no_rows_or_columns_refused(table):
    for rows, columns in ((0, 3), (3, 0), (-1, 1)):
        with pytest.raises(TileError, match="at least one row and one column"):
            tile.array(rows, columns, table)


def test_smallest_array_builds(table, built):
    result = Tile(tile.array(1, 1, table), table, built / "gds")
    assert [item.cell for item in result.placed] == ["tap_cfg_1", "cfg_latch_1", "tap_1", "mux2_tg"]


def test_array_command_writes_gds_and_lef(built, tmp_path):
    into = tmp_path / "bench"
    assert tile.main(["--out", str(built), "--array", "6", "2", "--into", str(into)]) == 0
    assert sorted(path.name for path in into.iterdir()) == ["tile_6x2.gds", "tile_6x2.lef"]
    library = gdstk.read_gds(str(into / "tile_6x2.gds"))
    top = [cell for cell in library.top_level() if cell.name == "tile_6x2"][0]
    assert len(top.references) == 48
    markers = [polygon.bounding_box() for polygon in top.polygons
               if (polygon.layer, polygon.datatype) == (81, 53)]
    assert len(markers) == 1
    (x0, y0), (x1, y1) = markers[0]
    print(f"marker ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}) um")
    assert (x0, y0, x1, y1) == pytest.approx((0, 0, 38 * SITE, 6 * HEIGHT))
    lef = (into / "tile_6x2.lef").read_text()
    assert lef.startswith("# Generated by gen/tile.py from the array builder (6 rows, 2 columns)")
    assert len(lef_ports(lef)) == 12 * 8 + 3


def test_array_command_misuse_refused(built, capsys):
    with pytest.raises(SystemExit) as stop:
        tile.main(["--out", str(built), "--array", "2", "2", "tile12"])
    assert stop.value.code == 2
    assert "either --array or tile names" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        tile.main(["--out", str(built), "--into", "elsewhere"])
    assert "--into goes with --array" in capsys.readouterr().err
    assert tile.main(["--out", str(built), "--array", "0", "2"]) == 1
    assert "at least one row and one column" in capsys.readouterr().err
