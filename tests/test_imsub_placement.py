"""Imsub grid and abutment checks."""

import sys
from pathlib import Path

import gdstk
import pytest

from imsub import layout, placement, tech
from imsub.errors import InputError
from imsub.lef import read_lef
from imsub.nets import read_nets

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "imsub"))

import layouts  # noqa: E402

NETS = ROOT / "cells" / "tile12" / "nets.toml"
SITE_LEF = """VERSION 5.7 ;
SITE slice
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE {width} BY 2.720 ;
END slice
MACRO narrow
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.680 BY 2.720 ;
  SYMMETRY X ;
  SITE slice ;
END narrow
{extra}END LIBRARY
"""


@pytest.fixture(scope="module")
def technology():
    return tech.load()


def read(technology, library, tmp_path):
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    design = layout.read(path, technology)
    design.tech = technology
    return design


def lef(tmp_path, width="0.340", extra=""):
    path = tmp_path / "case.lef"
    path.write_text(SITE_LEF.format(width=width, extra=extra))
    return read_lef(path)


def run(technology, library, tmp_path, check, lef_file=None):
    design = read(technology, library, tmp_path)
    nets = read_nets(NETS)
    found = getattr(placement, check)(design, nets, lef_file, technology)
    for finding in found:
        print(finding.line())
    return found


def narrow(**options):
    return layouts.slice_cell("narrow", 680, **options)


def wide(**options):
    return layouts.slice_cell("wide", 1360, **options)


# grid

def test_row_on_grid(technology, tmp_path):
    cells = (narrow(), wide())
    assert run(technology, layouts.row((cells[0], 0, 0), (cells[1], 680, 0)), tmp_path, "grid") == []


@pytest.mark.parametrize("dx, dy, axis", [(5, 0, "x"), (0, 5, "y")])
def test_five_nm_off(technology, tmp_path, dx, dy, axis):
    found = run(technology, layouts.row((narrow(), 340 + dx, 2720 + dy)), tmp_path, "grid")
    assert [finding.kind for finding in found] == ["off grid"]
    assert f"site grid in {axis}; the nearest legal place is (0.340, 2.720)" in found[0].message


def test_one_whole_site_away(technology, tmp_path):
    assert run(technology, layouts.row((narrow(), 340, 0)), tmp_path, "grid") == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_legal_place_for_each(technology, tmp_path, order):
    cell = narrow()
    places = [(cell, 345, 0), (cell, 540, 2720)]
    found = run(technology, layouts.row(*(places[k] for k in order)), tmp_path, "grid")
    messages = sorted(finding.message for finding in found)
    assert len(messages) == 2
    assert "boundary at (0.345, 0.000)" in messages[0] and "place is (0.340, 0.000)" in messages[0]
    assert "boundary at (0.540, 2.720)" in messages[1] and "place is (0.680, 2.720)" in messages[1]


def test_vertex_off_the_manufacturing_grid(technology, tmp_path):
    cell = narrow()
    layouts.rect(cell, layouts.LI1, 100, 500, 403, 800)
    found = run(technology, layouts.row((cell, 0, 0)), tmp_path, "grid")
    assert [finding.kind for finding in found] == ["manufacturing grid"]
    assert "cell narrow has 2 vertices off the 5 nm grid" in found[0].message


def test_half_nanometre_vertex_refused(technology, tmp_path):
    # A vertex at 2.5 nm needs a 0.5 nm database unit, which Imsub does not read.
    library = gdstk.Library(unit=1e-6, precision=5e-10)
    cell = library.new_cell("fine")
    cell.add(gdstk.rectangle((0, 0), (0.0025, 0.34), layer=67, datatype=20))
    path = tmp_path / "fine.gds"
    library.write_gds(str(path))
    with pytest.raises(InputError, match="Imsub reads 1 nm in 1 um only"):
        layout.read(path, technology)


def test_forbidden_orientation(technology, tmp_path):
    cell = narrow()
    top = gdstk.Cell("row")
    top.add(gdstk.Reference(cell, (0.68, 2.72), rotation=3.141592653589793, x_reflection=True))
    top.add(gdstk.Reference(cell, (0.68, 0), x_reflection=True))
    found = run(technology, layouts.library(top, cell), tmp_path, "grid", lef(tmp_path))
    kinds = sorted((finding.kind, finding.message) for finding in found)
    assert [kind for kind, _ in kinds] == ["orientation"]
    assert "placed FN, which its SYMMETRY (X) does not allow" in kinds[0][1]


def test_site_unlike_the_nets_file(technology, tmp_path):
    with pytest.raises(InputError, match=r"site 0.34 by 2.72 um, and the LEF SITE is 0.46 by 2.72 um"):
        run(technology, layouts.row((narrow(), 0, 0)), tmp_path, "grid", lef(tmp_path, "0.460"))


def test_macro_missing_from_the_layout(technology, tmp_path):
    extra = "MACRO absent\n  CLASS CORE ;\n  SIZE 0.340 BY 2.720 ;\nEND absent\n"
    with pytest.raises(InputError, match="macro absent is not a cell placed in"):
        run(technology, layouts.row((narrow(), 0, 0)), tmp_path, "grid", lef(tmp_path, extra=extra))


def test_slice_without_boundary(technology, tmp_path):
    cell = gdstk.Cell("bare")
    layouts.rect(cell, layouts.NWELL, 0, 1360, 680, 2910)
    with pytest.raises(InputError, match="case.gds: cell bare has 0 prBoundary shapes"):
        run(technology, layouts.row((cell, 0, 0)), tmp_path, "grid")


# abutment

def test_abutted_row_and_stack(technology, tmp_path):
    cells = (narrow(), wide())
    library = layouts.row((cells[0], 0, 0), (cells[1], 680, 0), (cells[0], 0, 2720, True),
                          (cells[1], 680, 2720, True))
    assert run(technology, library, tmp_path, "abutment") == []


def test_one_site_gap(technology, tmp_path):
    cells = (narrow(), wide())
    found = run(technology, layouts.row((cells[0], 0, 0), (cells[1], 1020, 0)), tmp_path, "abutment")
    # The gap also leaves the two nwells 0.34 um apart.
    assert [finding.kind for finding in found] == ["gap", "notch"]
    assert "(0.680, 0.000)-(1.020, 2.720) (1 site wide) lies inside the array" in found[0].message


def test_five_nm_overlap(technology, tmp_path):
    cells = (narrow(), wide())
    found = run(technology, layouts.row((cells[0], 0, 0), (cells[1], 675, 0)), tmp_path, "abutment")
    assert [finding.kind for finding in found] == ["overlap"]
    assert "overlap by 0.005 by 2.720 um" in found[0].message


def test_rail_lower_on_one_side(technology, tmp_path):
    library = layouts.row((narrow(), 0, 0), (wide(rail_drop=10), 680, 0))
    found = run(technology, library, tmp_path, "abutment")
    assert [finding.kind for finding in found] == ["rails"]
    assert "(y 0.000 to 0.240, 2.480 to 2.720)" in found[0].message
    assert "(y 0.000 to 0.230, 2.480 to 2.720)" in found[0].message


def test_stacked_rail_lower_on_one_side(technology, tmp_path):
    # The FS row above puts its bottom rail, lowered, on the shared VGND edge.
    library = layouts.row((narrow(), 0, 2720), (wide(rail_drop=10), 0, 0, True))
    found = run(technology, library, tmp_path, "abutment")
    assert "rails" in [finding.kind for finding in found]


@pytest.mark.parametrize("space, flagged", [(1265, True), (1270, False)])
def test_nwell_space_across_the_edge(technology, tmp_path, space, flagged):
    library = layouts.row((narrow(), 0, 0), (wide(nwell_from=space), 680, 0))
    found = run(technology, library, tmp_path, "abutment")
    assert [finding.kind for finding in found] == (["notch"] if flagged else [])
    if flagged:
        assert "nwell" in found[0].message and "1.265 um" in found[0].message
        assert "under nwell.2a's 1.27 um" in found[0].message


def jumpered(upper_strap):
    """Two stacked configuration cells and the jumper over the lower strap's end."""
    lower = layouts.slice_cell("lower", 1360, strap=370)
    upper = layouts.slice_cell("upper", 1360, strap=upper_strap)
    library = layouts.row((lower, 0, 0), (upper, 0, 2720, True))
    top = next(cell for cell in library.cells if cell.name == "row")
    layouts.rect(top, layouts.MET2, 370, 2580, 650, 2860)
    return library


def test_straps_joined(technology, tmp_path):
    assert run(technology, jumpered(370), tmp_path, "abutment") == []


def test_strap_one_track_off(technology, tmp_path):
    found = run(technology, jumpered(710), tmp_path, "abutment")
    assert [finding.kind for finding in found] == ["gcfg strap"]
    assert "(x 0.370 to 0.650)" in found[0].message and "(x 0.710 to 0.990)" in found[0].message


def test_straps_without_jumper(technology, tmp_path):
    lower = layouts.slice_cell("lower", 1360, strap=370)
    upper = layouts.slice_cell("upper", 1360, strap=370)
    found = run(technology, layouts.row((lower, 0, 0), (upper, 0, 2720, True)), tmp_path, "abutment")
    assert [finding.kind for finding in found] == ["gcfg strap"]
    assert "no top-cell met2 joins" in found[0].message


def test_missing_row(technology, tmp_path):
    cell = narrow()
    found = run(technology, layouts.row((cell, 0, 0), (cell, 0, 5440)), tmp_path, "abutment")
    gaps = [finding for finding in found if finding.kind == "gap"]
    assert len(gaps) == 1 and "(0.000, 2.720)-(0.680, 5.440)" in gaps[0].message


def test_row_end_missing(technology, tmp_path):
    cell = narrow()
    library = layouts.row((cell, 0, 0), (cell, 680, 0), (cell, 0, 2720, True), (cell, 680, 2720, True),
                          (cell, 1360, 2720, True))
    found = run(technology, library, tmp_path, "abutment")
    assert [finding.kind for finding in found] == ["gap"]
    assert "(1.360, 0.000)-(2.040, 2.720) (2 sites wide)" in found[0].message


def tall():
    """A slice two rows high, with rails on its top, middle and bottom."""
    cell = layouts.gdstk.Cell("tall")
    layouts.rect(cell, layouts.BOUNDARY, 0, 0, 680, 5440)
    for y in (0, 2720, 5440):
        layouts.rect(cell, layouts.MET1, 0, y - 240, 680, y + 240)
    layouts.rect(cell, layouts.NWELL, 0, 1360, 680, 4080)
    return cell


def test_two_row_cell_between_slices(technology, tmp_path):
    cell = narrow()
    library = layouts.row((cell, 0, 0), (tall(), 680, 0), (cell, 1360, 0), (cell, 0, 2720, True),
                          (cell, 1360, 2720, True))
    assert run(technology, library, tmp_path, "abutment") == []


def test_two_row_cell_under_a_slice(technology, tmp_path):
    found = run(technology, layouts.row((tall(), 0, 0), (narrow(), 0, 2720)), tmp_path, "abutment")
    assert [finding.kind for finding in found] == ["overlap"]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_cell_over_two_others(technology, tmp_path, order):
    cell, big = narrow(), wide()
    places = [(cell, 340, 0), (big, 680, 0), (cell, 1700, 0)]
    found = run(technology, layouts.row(*(places[k] for k in order)), tmp_path, "abutment")
    assert sorted(finding.kind for finding in found if finding.kind == "overlap") == ["overlap", "overlap"]


def test_nwell_space_across_a_cell_without_nwell(technology, tmp_path):
    bare = layouts.gdstk.Cell("bare")
    layouts.rect(bare, layouts.BOUNDARY, 0, 0, 340, 2720)
    layouts.rect(bare, layouts.MET1, 0, -240, 340, 240)
    layouts.rect(bare, layouts.MET1, 0, 2480, 340, 2960)
    cell = narrow()
    found = run(technology, layouts.row((cell, 0, 0), (bare, 680, 0), (cell, 1020, 0)), tmp_path,
                "abutment")
    assert [finding.kind for finding in found] == ["notch"]
    assert "leaves 0.340 um" in found[0].message


def test_placed_cell_without_its_macro(technology, tmp_path):
    other = wide()
    with pytest.raises(InputError, match="cell wide takes a site and no LEF given has its macro"):
        run(technology, layouts.row((narrow(), 0, 0), (other, 680, 0)), tmp_path, "grid", lef(tmp_path))


def test_wiring_cell_off_the_manufacturing_grid(technology, tmp_path):
    via = gdstk.Cell("via_cell")
    layouts.rect(via, layouts.VIA, 0, 0, 150, 150)
    top = gdstk.Cell("row")
    top.add(gdstk.Reference(via, (0.001, 0)))
    found = run(technology, layouts.library(top, via), tmp_path, "grid")
    assert [finding.kind for finding in found] == ["manufacturing grid"]
    assert "via_cell at (0.001, 0.000) is placed off the 5 nm grid" in found[0].message


@pytest.mark.parametrize("rotation, name", [(1, "FW"), (3, "FE")])
def test_turned_and_mirrored_names(rotation, name):
    import klayout.db as db
    assert placement.orientation(db.Trans(rotation, True, 0, 0)) == name


def test_lef_site_of_no_size_refused(tmp_path):
    with pytest.raises(InputError, match="SIZE 0 BY 2.720 is not positive"):
        lef(tmp_path, "0")
