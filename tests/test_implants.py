"""Implant rules of diffusion and taps."""

import klayout.db as db
import pytest

from gen import rules
from tools import implants

TABLE = rules.load()


def regions(**boxes):
    """Merged regions of the named layers, from (left, bottom, right, top) boxes in nm."""
    found = {layer: db.Region() for layer in ("diff", "tap", "nsdm", "psdm")}
    for layer, items in boxes.items():
        for box in items:
            found[layer].insert(db.Box(*box))
    return {layer: region.merged() for layer, region in found.items()}


def rules_of(found):
    return sorted({rule for rule, _, _ in found})


def write(path, cells):
    """A GDS of the given {cell: [(layer, box)]}, each a top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*TABLE.layer(layer))).insert(db.Box(*box))
    layout.write(str(path))
    return path


# p-tap over a psdm region that meets an nsdm band below it at y = 0
def ptap_over_band(gap):
    return regions(tap=[(200, gap, 800, gap + 400)], psdm=[(0, 0, 1000, 1000)],
                   nsdm=[(0, -400, 1000, 0)])


@pytest.mark.parametrize("gap, broken", [(130, []), (125, ["nsd.7"]),
                                         (120, ["nsd.7", "psd.5b"])])
def test_tap_beside_the_opposite_band(gap, broken):
    found = implants.markers(ptap_over_band(gap))
    print(gap, found)
    assert rules_of(found) == broken
    assert all(y == pytest.approx(gap / 2000) for _, _, y in found)


@pytest.mark.parametrize("enclosure, broken", [(125, []), (120, ["nsd.5a"])])
def test_diffusion_enclosure(enclosure, broken):
    found = implants.markers(regions(diff=[(500, 500, 900, 900)],
                                     nsdm=[(500 - enclosure, 0, 2000, 2000)]))
    assert rules_of(found) == broken


def test_butting_edge_is_exempt():
    """An n diffusion butts a p-tap on the implants' common edge."""
    found = implants.markers(regions(diff=[(1000, 300, 1500, 700)], tap=[(600, 300, 1000, 700)],
                                     nsdm=[(1000, 0, 2000, 1000)], psdm=[(0, 0, 1000, 1000)]))
    assert found == []


def test_tap_that_stops_short_of_the_junction():
    """Neither edge butts, so both break their enclosure and the opposite implant's spacing."""
    found = implants.markers(regions(diff=[(1000, 300, 1500, 700)], tap=[(600, 300, 950, 700)],
                                     nsdm=[(1000, 0, 2000, 1000)], psdm=[(0, 0, 1000, 1000)]))
    assert rules_of(found) == ["nsd.5a", "nsd.7", "psd.5b", "psd.7"]


def test_diffusion_under_no_implant():
    found = implants.markers(regions(diff=[(500, 500, 900, 900)]))
    assert rules_of(found) == ["n/psd.9"]


def test_diffusion_partly_outside_its_implant():
    found = implants.markers(regions(diff=[(500, 500, 900, 900)], nsdm=[(0, 0, 700, 2000)]))
    assert rules_of(found) == ["n/psd.9", "nsd.5a"]


def test_report_counts_and_first_places():
    found = [("psd.5b", 0.34, 0.212), ("psd.5b", 1.0, 0.212), ("psd.5b", 2.0, 0.212),
             ("psd.5b", 3.0, 0.212), ("nsd.7", 0.34, 0.212)]
    lines = implants.report("row", found)
    assert lines == ["implants: row: nsd.7: 1 at (0.340, 0.212)",
                     "implants: row: psd.5b: 4 at (0.340, 0.212), (1.000, 0.212), "
                     "(2.000, 0.212) and 1 more"]
    assert implants.report("row", []) == ["implants: row: clean"]


# command and its inputs
def test_clean_and_broken_files(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", {"clean": [("tap", (200, 130, 800, 530)),
                                                     ("psdm", (0, 0, 1000, 1000)),
                                                     ("nsdm", (0, -400, 1000, 0))]})
    broken = write(tmp_path / "broken.gds", {"broken": [("tap", (200, 45, 800, 445)),
                                                        ("psdm", (0, 0, 1000, 1000)),
                                                        ("nsdm", (0, -400, 1000, 0))]})
    assert implants.main([str(clean)]) == 0
    assert implants.main([str(clean), str(broken)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "implants: clean: clean" in out
    assert "implants: broken: psd.5b: 1 at (0.500, 0.022)" in out


def test_file_without_diffusion_says_so(tmp_path, capsys):
    path = write(tmp_path / "bands.gds", {"bands": [("nsdm", (0, -190, 680, 190))]})
    assert implants.main([str(path)]) == 0
    assert "implants: bands: no diffusion or tap to judge" in capsys.readouterr().out


def test_missing_file(tmp_path, capsys):
    assert implants.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    assert implants.main([str(path)]) == 2
    assert "not a readable GDS file" in capsys.readouterr().err


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = write(tmp_path / "two.gds", {"one": [("tap", (200, 130, 800, 530))],
                                        "two": [("tap", (200, 130, 800, 530))]})
    assert implants.main([str(path)]) == 2
    assert "2 top cells" in capsys.readouterr().err
    assert implants.main([str(path), "--top", "three"]) == 2
    assert "no cell 'three'" in capsys.readouterr().err


# drawn slices
def test_every_slice_and_tile12(built):
    for path in sorted((built / "gds").glob("*.gds")):
        name, found_regions = implants.read(path)
        found = implants.markers(found_regions)
        print(name, found or "clean")
        assert found == [], name


def test_tap_drawn_on_the_n_row_is_caught(built, tmp_path):
    """Deliberate test bug: the copy's p-tap starts where the n row's diffusion does,
    0.045 um above the VGND rail's nsdm band."""
    layout = db.Layout()
    layout.read(str(built / "gds" / "tap_1.gds"))
    top = layout.top_cell()
    shapes = top.shapes(layout.find_layer(*TABLE.layer("tap")))
    low = min(shapes.each(), key=lambda shape: shape.box.bottom)
    box = low.box
    shapes.replace(low, db.Box(box.left, 235, box.right, box.top))
    copy = tmp_path / "tap_1.gds"
    layout.write(str(copy))

    _, found_regions = implants.read(copy)
    found = implants.markers(found_regions)
    print(found)
    assert found == [("nsd.7", 0.34, 0.2125), ("psd.5b", 0.34, 0.2125)]
