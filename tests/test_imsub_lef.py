"""LEF reader tests."""

import os
from pathlib import Path

import pytest

from imsub.errors import InputError
from imsub.lef import read_lef

ROOT = Path(__file__).resolve().parent.parent
HD = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
PROJECT_LEFS = sorted(path.name for path in (ROOT / "lef").glob("*.lef"))

GOOD = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
PROPERTYDEFINITIONS
  MACRO kind STRING ;
END PROPERTYDEFINITIONS
MANUFACTURINGGRID 0.005 ;
# core site
SITE core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.34 BY 2.72 ;
END core
MACRO cell
  CLASS CORE WELLTAP ;
  FOREIGN cell 0.01 0.02 ;
  ORIGIN 0 0 ;
  SIZE 1.02 BY 2.72 ;
  SYMMETRY X Y ;
  SITE core ;
  PROPERTY kind "tap ; END cell" ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126 ;
    TAPERRULE wide ;
    PORT
      CLASS CORE ;
      LAYER li1 ;
        WIDTH 0.17 ;
        RECT 0.3 0.4 0.1 0.2 ;  # corners in either order
      LAYER met1 ;
        POLYGON 0 0 1 0 1 1 ;
    END
  END A
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 2.48 1.02 2.96 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.5 0.5 0.6 0.6 ;
  END
END cell
END LIBRARY
"""

TECH = """VERSION 5.7 ;
LAYER li1
  TYPE ROUTING ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.17 ;
  PROPERTY LEF58_TYPE "TYPE ROUTING ; END li1" ;
END li1
VIA L1M1_PR DEFAULT
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
END L1M1_PR
VIARULE L1M1_PR GENERATE
  LAYER li1 ;
    ENCLOSURE 0 0 ;
END L1M1_PR
"""


def write(tmp_path, text, name="test.lef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def fails(tmp_path, text, match):
    with pytest.raises(InputError, match=match):
        read_lef(write(tmp_path, text))


def edit(old, new):
    assert old in GOOD
    return GOOD.replace(old, new, 1)


# ---- good input

def test_good_file(tmp_path):
    lef = read_lef(write(tmp_path, GOOD))
    assert lef.units == 1000
    assert lef.sites["core"].__dict__ == {"name": "core", "site_class": "CORE", "symmetry": ("Y",),
                                          "width": 340, "height": 2720}
    cell = lef.macros["cell"]
    assert (cell.macro_class, cell.foreign, cell.origin) == ("CORE WELLTAP", ("cell", 10, 20), (0, 0))
    assert (cell.size, cell.symmetry, cell.site) == ((1020, 2720), ("X", "Y"), "core")
    assert list(cell.pins) == ["A", "VPWR"]


def test_good_shapes(tmp_path):
    cell = read_lef(write(tmp_path, GOOD)).macros["cell"]
    pin = cell.pins["A"]
    assert (pin.direction, pin.use) == ("INPUT", "SIGNAL")
    assert pin.shapes == [("li1", ((100, 200), (300, 200), (300, 400), (100, 400))),
                          ("met1", ((0, 0), (1000, 0), (1000, 1000)))]
    assert cell.obstructions == [("li1", ((500, 500), (600, 500), (600, 600), (500, 600)))]


def test_technology_lef_alone(tmp_path):
    lef = read_lef(write(tmp_path, TECH))
    assert (lef.sites, lef.macros) == ({}, {})


def test_several_files(tmp_path):
    lef = read_lef(write(tmp_path, TECH, "tech.lef"), write(tmp_path, GOOD))
    assert list(lef.macros) == ["cell"]
    assert [path.name for path in lef.files] == ["tech.lef", "test.lef"]


def test_rect_with_mask(tmp_path):
    text = edit("RECT 0.5 0.5 0.6 0.6", "RECT MASK 1 0.5 0.5 0.6 0.6")
    assert read_lef(write(tmp_path, text)).macros["cell"].obstructions[0][1][0] == (500, 500)


def test_coordinate_on_1nm(tmp_path):
    text = edit("RECT 0.5 0.5 0.6 0.6", "RECT 0.5 0.5 0.6 0.601")
    assert read_lef(write(tmp_path, text)).macros["cell"].obstructions[0][1][2] == (600, 601)


# ---- unreadable files

def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="nothere.lef: cannot read"):
        read_lef(tmp_path / "nothere.lef")


def test_directory_is_unreadable(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        read_lef(tmp_path)


def test_no_file_given():
    with pytest.raises(InputError, match="no LEF file"):
        read_lef()


def test_empty_file(tmp_path):
    fails(tmp_path, "VERSION 5.7 ;\n", "test.lef: holds no SITE, MACRO or LAYER")


def test_blank_file(tmp_path):
    fails(tmp_path, "", "holds no SITE, MACRO or LAYER")


# ---- block ends

@pytest.mark.parametrize("cut, message", [
    ("  SYMMETRY Y ;\n", "SITE core has no END core before the end"),
    ("  SYMMETRY X Y ;\n", "MACRO cell has no END cell before the end"),
    ("    USE SIGNAL ;\n", "PIN A has no END A before the end"),
    ("        WIDTH 0.17 ;\n", "PORT has no END before the end"),
    ("      RECT 0.5 0.5 0.6 0.6 ;\n", "OBS has no END before the end"),
])
def test_file_ends_inside_block(tmp_path, cut, message):
    fails(tmp_path, GOOD[:GOOD.index(cut) + len(cut)], message)


@pytest.mark.parametrize("old, new, message", [
    ("END core", "END other", ":16: SITE core of line 12 ends with END other"),
    ("END cell\n", "END other\n", ":52: MACRO cell of line 17 ends with END other"),
    ("  END A", "  END B", ":38: PIN A of line 25 ends with END B"),
    ("    END\n  END A", "  END A", ":30: PORT has no END before END A at line 37"),
    ("  END\nEND cell", "END cell", ":48: OBS has no END before END cell at line 51"),
])
def test_wrong_end(tmp_path, old, new, message):
    fails(tmp_path, edit(old, new), message)


@pytest.mark.parametrize("old, message", [
    ("END core\n", ":12: SITE core has no END core before MACRO at line 16"),
    ("  END A\n", ":25: PIN A has no END A before PIN at line 38"),
])
def test_block_without_end(tmp_path, old, message):
    fails(tmp_path, edit(old, ""), message)


def test_end_without_name(tmp_path):
    fails(tmp_path, edit("  END A", "  END\n A"), ":38: END without a name inside PIN A")


def test_technology_block_without_end(tmp_path):
    text = TECH.replace("END L1M1_PR\nVIARULE", "VIARULE")
    fails(tmp_path, text, ":9: VIA L1M1_PR has no END L1M1_PR before VIARULE")


def test_layer_without_end(tmp_path):
    fails(tmp_path, TECH.replace("END li1\n", "END LIBRARY\n"), ":2: LAYER li1 has no END li1 before END")


def test_text_after_end_library(tmp_path):
    fails(tmp_path, GOOD + "MACRO late\n", "text after END LIBRARY")


# ---- statements

@pytest.mark.parametrize("old, new, message", [
    ("DIRECTION INPUT ;", "DIRECTION INPUT", ":26: DIRECTION statement has no ';'"),
    ("ANTENNAGATEAREA 0.126 ;", "ANTENNAGATEAREA 0.126", ":28: ANTENNAGATEAREA statement has no ';'"),
    ("VERSION 5.7 ;", "VERSION 5.7", ":1: VERSION statement has no ';'"),
    ("RECT 0.5 0.5 0.6 0.6 ;", "RECT 0.5 0.5 0.6 0.6", ":50: RECT statement has no ';'"),
])
def test_statement_without_semicolon(tmp_path, old, new, message):
    fails(tmp_path, edit(old, new), message)


def test_last_statement_without_semicolon(tmp_path):
    fails(tmp_path, "SITE core\n  SIZE 0.34 BY 2.72\n", ":2: SIZE statement has no ';'")


@pytest.mark.parametrize("old, new, message", [
    ("RECT 0.5 0.5 0.6 0.6", "RECT 0.5 0.5 0.6 0.6x", ":50: 0.6x is not a number"),
    ("SIZE 1.02 BY", "SIZE 1,02 BY", ":21: 1,02 is not a number"),
    ("ORIGIN 0 0", "ORIGIN 0 nan", ":20: nan is not a number"),
    ("ORIGIN 0 0", "ORIGIN 0 1_0", ":20: 1_0 is not a number"),
])
def test_number_does_not_parse(tmp_path, old, new, message):
    fails(tmp_path, edit(old, new), message)


def test_coordinate_off_1nm(tmp_path):
    text = edit("RECT 0.5 0.5 0.6 0.6", "RECT 0.5 0.5 0.6 0.6005")
    fails(tmp_path, text, ":50: 0.6005 is not on the 1 nm grid")


@pytest.mark.parametrize("old, new, message", [
    ("  OBS\n    LAYER li1 ;\n", "  OBS\n", ":49: RECT before any LAYER"),
    ("      LAYER li1 ;\n        WIDTH", "        WIDTH", ":33: RECT before any LAYER"),
])
def test_shape_before_layer(tmp_path, old, new, message):
    fails(tmp_path, edit(old, new), message)


def test_polygon_before_layer(tmp_path):
    start = GOOD.index("      LAYER li1 ;\n        WIDTH")
    text = GOOD[:start] + GOOD[GOOD.index("        POLYGON"):]
    fails(tmp_path, text, ":32: POLYGON before any LAYER")


@pytest.mark.parametrize("rect", ["RECT 0.5 0.5 0.6 ;", "RECT 0.5 0.5 0.6 0.6 0.7 ;"])
def test_rect_needs_four_numbers(tmp_path, rect):
    fails(tmp_path, edit("RECT 0.5 0.5 0.6 0.6 ;", rect), ":50: RECT takes 4 values")


def test_polygon_of_two_points(tmp_path):
    fails(tmp_path, edit("POLYGON 0 0 1 0 1 1", "POLYGON 0 0 1 0"), ":36: POLYGON has 2 points, fewer than 3")


def test_polygon_odd_numbers(tmp_path):
    fails(tmp_path, edit("POLYGON 0 0 1 0 1 1", "POLYGON 0 0 1 0 1"), ":36: POLYGON has an odd count")


def test_unterminated_string(tmp_path):
    fails(tmp_path, edit('"tap ; END cell" ;', '"tap ;'), ':24: string has no closing')


# ---- unknown blocks and values

@pytest.mark.parametrize("old, new, message", [
    ("MACRO cell\n", "SPACING\n  SAMENET li1 li1 0.1 ;\nEND SPACING\nMACRO cell\n",
     ":17: unknown statement SPACING"),
    ("  OBS\n", "  DENSITY\n    LAYER li1 ;\n      RECT 0 0 1 1 50 ;\n  END\n  OBS\n",
     ":48: unknown MACRO statement DENSITY"),
    ("    TAPERRULE wide ;\n", "    PIN_EXTRA wide ;\n", ":29: unknown PIN statement PIN_EXTRA"),
    ("        WIDTH 0.17 ;\n", "        PATH 0 0 1 1 ;\n", ":33: unknown PORT statement PATH"),
])
def test_unknown_statement(tmp_path, old, new, message):
    fails(tmp_path, edit(old, new), message)


@pytest.mark.parametrize("old, new, message", [
    ("SYMMETRY X Y", "SYMMETRY X R45", ":22: unknown symmetry R45"),
    ("CLASS CORE WELLTAP", "CLASS SLICE", ":18: unknown macro CLASS SLICE"),
    ("DIRECTION INPUT", "DIRECTION IN", ":26: unknown DIRECTION IN"),
    ("USE SIGNAL", "USE DATA", ":27: unknown USE DATA"),
    ("FOREIGN cell 0.01 0.02", "FOREIGN cell 0.01 0.02 FS", ":19: FOREIGN orientation FS"),
    ("  SIZE 1.02 BY 2.72 ;\n", "", ":17: MACRO cell has no SIZE"),
    ("  SIZE 0.34 BY 2.72 ;\n", "", ":12: SITE core has no SIZE"),
    ("SIZE 1.02 BY 2.72", "SIZE 1.02 2.72", ":21: SIZE must read SIZE width BY height"),
    ("  END VPWR\n", "  END VPWR\n  PIN A\n  END A\n", ":48: PIN A defined twice in MACRO cell"),
])
def test_bad_value(tmp_path, old, new, message):
    fails(tmp_path, edit(old, new), message)


def test_macro_defined_twice(tmp_path):
    first = write(tmp_path, GOOD, "first.lef")
    second = write(tmp_path, GOOD[GOOD.index("MACRO cell"):], "second.lef")
    message = r"second.lef:1: MACRO cell defined twice \(first at .*first.lef:17\)"
    with pytest.raises(InputError, match=message):
        read_lef(first, second)


def test_units_differ(tmp_path):
    first = write(tmp_path, GOOD, "first.lef")
    units = "UNITS\n  DATABASE MICRONS 2000 ;\nEND UNITS\n"
    second = write(tmp_path, units + TECH[TECH.index("LAYER li1"):], "second.lef")
    with pytest.raises(InputError, match="DATABASE MICRONS 2000 differs from 1000"):
        read_lef(first, second)


# ---- project and kit files

@pytest.mark.parametrize("name", PROJECT_LEFS)
def test_project_lef(name):
    built = read_lef(ROOT / "build" / "lef" / name)
    committed = read_lef(ROOT / "lef" / name)
    assert built.macros.keys() == committed.macros.keys() and built.sites.keys() == committed.sites.keys()
    if name == "slice_site.lef":
        assert built.sites["slice"].__dict__ == {"name": "slice", "site_class": "CORE", "symmetry": ("Y",),
                                                 "width": 340, "height": 2720}
    else:
        assert list(built.macros) == [name.removesuffix(".lef")]


def test_project_lefs_found():
    assert "slice_site.lef" in PROJECT_LEFS and "tap_cfg_1.lef" in PROJECT_LEFS


def test_project_tap_cfg():
    tap = read_lef(ROOT / "build" / "lef" / "tap_cfg_1.lef").macros["tap_cfg_1"]
    assert (tap.macro_class, tap.size) == ("CORE WELLTAP", (1020, 2720))
    assert (tap.site, tap.symmetry) == ("slice", ("X",))
    assert list(tap.pins) == ["VGND", "VPWR", "gcfg"]
    assert tap.pins["gcfg"].shapes == [("met2", ((370, 70), (650, 70), (650, 2650), (370, 2650)))]


def test_kit_cell_library():
    path = HD / "lef" / "sky130_fd_sc_hd.lef"
    lef = read_lef(path)
    stated = [line.split()[1] for line in path.read_text().splitlines() if line.startswith("MACRO ")]
    assert len(stated) == 437 and list(lef.macros) == stated
    inverter = lef.macros["sky130_fd_sc_hd__inv_1"]
    assert (inverter.size, inverter.site, inverter.symmetry) == ((1380, 2720), "unithd", ("X", "Y", "R90"))
    assert (inverter.pins["A"].direction, inverter.pins["A"].use) == ("INPUT", "SIGNAL")
    assert list(inverter.pins) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert inverter.pins["VPB"].shapes[0][0] == "nwell"
    assert lef.macros["sky130_fd_sc_hd__tapvpwrvgnd_1"].macro_class == "CORE WELLTAP"


def test_kit_technology_lef():
    lef = read_lef(HD / "techlef" / "sky130_fd_sc_hd__nom.tlef")
    assert lef.macros == {} and lef.units == 1000
    assert (lef.sites["unithd"].width, lef.sites["unithd"].height) == (460, 2720)
    assert lef.sites["unithd"].symmetry == ("Y",)


def test_kit_together_with_project():
    lef = read_lef(HD / "techlef" / "sky130_fd_sc_hd__nom.tlef", HD / "lef" / "sky130_fd_sc_hd.lef",
                   *(ROOT / "build" / "lef" / name for name in PROJECT_LEFS))
    assert {"unithd", "slice"} <= lef.sites.keys()
    assert len(lef.macros) == 437 + len(PROJECT_LEFS) - 1


@pytest.mark.parametrize("origin, box", [("ORIGIN 0 0 ;", (-10, -20, 1010, 2700)),
                                         ("ORIGIN 0.1 0.05 ;", (-110, -70, 910, 2650))])
def test_outline_in_the_gds_cell(tmp_path, origin, box):
    # FOREIGN cell 0.010 0.020: the GDS cell sits at that point of the macro's frame.
    cell = read_lef(write(tmp_path, edit("ORIGIN 0 0 ;", origin))).macros["cell"]
    assert cell.gds_box() == box
    assert cell.pins["A"].supply is False and cell.pins["VPWR"].supply is True
