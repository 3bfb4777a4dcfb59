"""Imsub pins check."""

import dataclasses
import os
import sys
from pathlib import Path

import pytest

from imsub import cli, layout, pins, tech
from imsub.errors import InputError
from imsub.lef import Lef, read_lef
from imsub.nets import read_nets

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "imsub"))

import views as cases  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
SLICE_NETS = ROOT / "cells" / "nets.toml"
EVERY_FLIP = "N, FS, FN and S"


@pytest.fixture(scope="module")
def technology():
    return tech.load()


def alone(technology, tmp_path, case):
    """Run the pins check on a case's LEF alone, at the offsets of its own site width."""
    lef_path = cases.write_lef(case, tmp_path / f"{case.name}.lef")
    nets_path = tmp_path / "nets.toml"
    nets_path.write_text(cases.nets(case.site_width))
    lef = read_lef(lef_path)
    found, results, tracks = pins.alone(lef.macros[case.name], read_nets(nets_path), technology, lef.sites)
    for finding in found:
        print(finding.line())
    print(tracks.line())
    return found, results, tracks


def without_access(found):
    """Pin names of the findings, in order."""
    assert {finding.kind for finding in found} <= {"no access"}
    return [finding.message.split()[2] for finding in found]


def only(case, *names):
    """Keep the case's supplies and the named signal pins."""
    case.pins = [pin for pin in case.pins if pin.use != "SIGNAL" or pin.name in names]
    return case


# via enclosure on the pin's own shapes

def test_default_slice_has_access(technology, tmp_path):
    found, results, _ = alone(technology, tmp_path, cases.basic())
    assert found == []
    assert [entry["pin"] for entry in results] == ["A", "B", "Y"]


def test_via_at_the_exact_enclosure(technology, tmp_path):
    # Y's met1 encloses the via cut at (1.150, 1.190) by 0.055 um left and right and 0.085 um
    # below and above, exactly the least, and no other track point lies on it.
    found, results, _ = alone(technology, tmp_path, only(cases.basic(), "Y"))
    assert found == []
    assert results[0]["missing_um"] == {"N": [], "FS": [], "FN": [], "S": []}


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_via_enclosure_five_nm_short(technology, tmp_path, side):
    case = only(cases.basic(), "Y")
    left, bottom, right, top = cases.PIN_Y
    box = {"left": (left + 5, bottom, right, top), "bottom": (left, bottom + 5, right, top),
           "right": (left, bottom, right - 5, top), "top": (left, bottom, right, top - 5)}[side]
    case.pin("Y").shapes = [("met1", box)]
    found, _, _ = alone(technology, tmp_path, case)
    assert [finding.message for finding in found] == [
        f"case pin Y (met1) has no access point at 1 of 1 offsets in {EVERY_FLIP} (all)"]


@pytest.mark.parametrize("width, reached", [(170, True), (165, False)])
def test_li1_pin_as_wide_as_the_mcon(technology, tmp_path, width, reached):
    # The mcon is 0.170 um wide with no li1 enclosure, on the track at x 0.230.
    case = only(cases.basic(), "A")
    case.pin("A").shapes = [("li1", (145, 680, 145 + width, 1360))]
    found, _, _ = alone(technology, tmp_path, case)
    assert without_access(found) == ([] if reached else ["A"])


# landing pad against OBS and other pins

@pytest.mark.parametrize("left, reached", [(1420, True), (1415, False)])
def test_met2_obs_beside_the_landing_pad(technology, tmp_path, left, reached):
    # Y's pad on met2 reaches x 1.280 (0.055 enclosure) or 1.310 (0.085). An OBS from 1.420 keeps
    # exactly 0.140 um from the first; one from 1.415 comes within 0.140 of both.
    case = only(cases.basic(), "Y")
    case.obstructions.append(("met2", (left, 900, left + 200, 1500)))
    found, _, _ = alone(technology, tmp_path, case)
    assert without_access(found) == ([] if reached else ["Y"])


@pytest.mark.parametrize("corner, reached", [((1380, 1450), True), ((1350, 1420), False)])
def test_met2_obs_off_the_pad_corner(technology, tmp_path, corner, reached):
    # Spacing is euclidean. An OBS corner 0.100 um right of and above the pad corner
    # (1.280, 1.350) lies 0.141 um away, and the other pad's corner (1.310, 1.320) 0.148 um.
    # From (1.350, 1.420) the two are 0.099 and 0.108 um.
    case = only(cases.basic(), "Y")
    x, y = corner
    case.obstructions.append(("met2", (x, y, x + 300, y + 300)))
    found, _, _ = alone(technology, tmp_path, case)
    assert without_access(found) == ([] if reached else ["Y"])


@pytest.mark.parametrize("left, reached", [(485, True), (480, False)])
def test_met1_obs_beside_the_mcon_pad(technology, tmp_path, left, reached):
    # A's mcon pads on met1 reach x 0.345 (0.030 enclosure) or 0.375 (0.060).
    case = only(cases.basic(), "A")
    case.obstructions.append(("met1", (left, 500, left + 140, 1600)))
    found, _, _ = alone(technology, tmp_path, case)
    assert without_access(found) == ([] if reached else ["A"])


# two pins on the li1 track at x 0.230: the lower one has li1 alone around the met1 track at
# y 0.850, the upper one li1 around y 1.190 and, when strapped, met1 from y 1.095
LOW = (145, 765, 315, 935)
HIGH = (145, 1105, 315, 1445)
STRAP = (100, 1095, 360, 1435)


def shared_track(low, high, strapped, order):
    case = cases.frame()
    shapes = {low: [("li1", LOW)], high: [("li1", HIGH)]}
    if strapped:
        shapes[high].append(("met1", STRAP))
    for name in order:
        for layer, box in shapes[name]:
            cases.add_signal(case, name, "INPUT", layer, box)
    return case


@pytest.mark.parametrize("order", [("P", "R"), ("R", "P")])
@pytest.mark.parametrize("low, high", [("R", "P"), ("P", "R")])
def test_strap_blocks_the_other_pin(technology, tmp_path, low, high, order):
    # The lower pin's only mcon sits at (0.230, 0.850); its pad tops are 0.995 and 0.965 um,
    # 0.100 and 0.130 um below the other pin's strap, so both are blocked.
    case = shared_track(low, high, True, order)
    found, results, _ = alone(technology, tmp_path, case)
    assert without_access(found) == [low]
    assert [entry["pin"] for entry in results] == list(order)
    assert found[0].message == f"case pin {low} (li1) has no access point at 1 of 1 offsets in {EVERY_FLIP} (all)"


@pytest.mark.parametrize("order", [("P", "R"), ("R", "P")])
def test_two_li1_pins_on_one_track(technology, tmp_path, order):
    found, _, _ = alone(technology, tmp_path, shared_track("R", "P", False, order))
    assert found == []


# offsets

def offset_case():
    """A 2.04 um slice of 0.34 um sites with one li1 pin A from x 0.100 to 0.400."""
    case = cases.frame(width=2040, site_width=340)
    cases.add_signal(case, "A", "INPUT", "li1", (100, 680, 400, 1360))
    return case


def test_access_at_some_offsets(technology, tmp_path):
    # The period is 0.46 um and the site 0.34, so the offsets are 0 to 0.44 um in 0.02 steps.
    # The mcon (0.170, no enclosure) fits A's li1 with its centre at x 0.185 to 0.315.
    # N and FS: a track lies at 0.23 + 0.46k - offset in the box frame, so k = 0 reaches for
    # offsets 0 to 0.045 and k = 1 for 0.375 to 0.505. Access at 0, 0.02, 0.04 and 0.38 to 0.44.
    # FN and S: the track lies at 2.04 + offset - 0.23 - 0.46k, and k = 4 gives offset - 0.03,
    # so access at 0.22 to 0.34 only.
    found, results, tracks = alone(technology, tmp_path, offset_case())
    offsets = [value / 1000 for value in range(0, 460, 20)]
    n_access = {0.0, 0.02, 0.04, 0.38, 0.4, 0.42, 0.44}
    fn_access = {0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.34}
    n_missing = [value for value in offsets if value not in n_access]
    fn_missing = [value for value in offsets if value not in fn_access]
    assert results[0]["missing_um"] == {"N": n_missing, "FS": n_missing, "FN": fn_missing, "S": fn_missing}
    assert len(tracks.met2) == 23
    text = found[0].message
    assert text.startswith("case pin A (li1) has no access point at 16 of 23 offsets in N and FS (0.060, 0.080, ")
    assert "0.340, 0.360 um); 16 of 23 offsets in FN and S (0.000, 0.020, " in text
    assert text.endswith("0.200, 0.360, 0.380, 0.400, 0.420, 0.440 um)")


def test_flips_follow_the_symmetry(technology, tmp_path):
    case = offset_case()
    case.symmetry = "X"
    _, results, _ = alone(technology, tmp_path, case)
    assert list(results[0]["missing_um"]) == ["N", "FS"]


# tracks

@pytest.mark.parametrize("bottom, free", [(1400, 5), (1395, 4)])
def test_met1_track_beside_obs(technology, tmp_path, bottom, free):
    # The rails block the tracks at y 0.170 and 2.550. An OBS from y 1.400 to 1.500 blocks the
    # track at 1.530 and keeps exactly 0.140 um from the wire at 1.190 (its top edge is 1.260).
    case = cases.frame()
    case.obstructions.append(("met1", (600, bottom, 900, 1500)))
    _, _, tracks = alone(technology, tmp_path, case)
    assert (tracks.met1_free, tracks.met1_total) == (free, 8)


def test_met2_tracks_by_offset(technology, tmp_path):
    # With 0.23 um sites there are two offsets. A met2 OBS from x 0.220 to 0.240 touches the
    # track wire at x 0.230 for offset 0, and lies 0.150 um from the wires at 0 and 0.460 for
    # offset 0.230.
    case = cases.frame(site_width=230)
    case.obstructions.append(("met2", (220, 1000, 240, 1500)))
    _, _, tracks = alone(technology, tmp_path, case)
    assert tracks.met2 == [(0, 1, 4), (230, 0, 4)]
    assert tracks.line().endswith("least 0 of 4 (offset 0.230 um), most 1 of 4 (offset 0.000 um) over 2 offsets")


@pytest.mark.parametrize("counts, least, most", [
    ([(0, 2, 12), (20, 1, 11), (40, 3, 12)], "least 1 of 11 (offset 0.020 um)", "most 3 of 12 (offset 0.040 um)"),
    ([(0, 2, 12), (20, 3, 12), (40, 1, 11)], "least 1 of 11 (offset 0.040 um)", "most 3 of 12 (offset 0.020 um)"),
    ([(0, 2, 12), (20, 2, 12), (40, 1, 12)], "least 1 of 12 (offset 0.040 um)", "most 2 of 12 (offset 0.000 um)"),
])
def test_tracks_line_least_and_most(counts, least, most):
    line = pins.Tracks("case", 3, 8, counts).line()
    print(line)
    assert line.startswith("case: met1 tracks free 3 of 8; met2 tracks blocked 2 of 12 at offset 0.000 um, ")
    assert f"{least}, {most} over 3 offsets" in line


# placed in an array

def array(technology, tmp_path, case, placements):
    path = cases.write_array(case, placements, tmp_path / "array.gds")
    design = layout.read(path, technology)
    lef = read_lef(cases.write_lef(case, tmp_path / "case.lef"))
    found, results = pins.in_array(design, lef, technology)
    for finding in found:
        print(finding.line())
    return found, results


def test_array_offsets_and_flips(technology, tmp_path):
    # Offsets 0 (N), 0.200 (N), 0 (FS) and 0.340 (FN): only N at 0.200 has no access.
    placements = [(0, 0, "N"), (2040, 0, "N"), (0, 2720, "FS"), (340, 5440, "FN")]
    found, results = array(technology, tmp_path, offset_case(), placements)
    assert [finding.message for finding in found] == [
        "case at (2.040, 0.000) pin A (li1) has no access point at its offset 0.200 um (N)"]
    assert [(entry["offset_um"], entry["access"]) for entry in results] == [
        (0.0, True), (0.2, False), (0.0, True), (0.34, True)]


def test_array_flip_at_one_offset(technology, tmp_path):
    # At offset 0 the cell reaches A in N, and in FN the track falls outside A's li1.
    found, _ = array(technology, tmp_path, offset_case(), [(0, 0, "N"), (0, 2720, "FN")])
    assert [finding.message for finding in found] == [
        "case MX R180 at (2.040, 2.720) pin A (li1) has no access point at its offset 0.000 um (FN)"]
    assert found[0].box == (0, 2720, 2040, 5440)


def test_array_turned_cell_refused(technology, tmp_path):
    with pytest.raises(InputError, match=r"array.gds: case R90 at \(2.720, 0.000\) is turned W"):
        array(technology, tmp_path, offset_case(), [(0, 0, "N"), (0, 0, "R90")])


def test_array_without_site_refused(technology, tmp_path):
    case = offset_case()
    case.site = None
    with pytest.raises(InputError, match="array.gds: case placed in array has no LEF macro with a SITE"):
        array(technology, tmp_path, case, [(0, 0, "N")])


def test_array_cell_without_lef_refused(technology, tmp_path):
    # Without its macro the placed cell would go untried, so the check refuses to run.
    path = cases.write_array(offset_case(), [(0, 0, "N"), (340, 0, "N")], tmp_path / "array.gds")
    design = layout.read(path, technology)
    with pytest.raises(InputError, match=r"array.gds: case placed in array has no LEF macro with a SITE"):
        pins.in_array(design, Lef(), technology)


# pins that cannot be reached at all, and checks that cannot run

def test_pin_without_shapes(technology, tmp_path):
    case = cases.basic()
    case.pins.insert(0, cases.Pin("C", "INPUT"))
    found, _, _ = alone(technology, tmp_path, case)
    assert [finding.message for finding in found] == [
        f"case pin C (no layer) has no access point at 1 of 1 offsets in {EVERY_FLIP} (all)"]


def test_offsets_from_the_lef_site_without_a_placement_site(technology, tmp_path):
    nets_path = tmp_path / "nets.toml"
    nets_path.write_text(cases.nets(placement=False))
    lef = read_lef(cases.write_lef(cases.basic(), tmp_path / "case.lef"))
    found, _, tracks = pins.alone(lef.macros["case"], read_nets(nets_path), technology, lef.sites)
    assert found == [] and len(tracks.met2) == 1


def test_site_that_no_lef_defines_refused(technology, tmp_path):
    nets_path = tmp_path / "nets.toml"
    nets_path.write_text(cases.nets())
    lef_path = cases.write_lef(cases.basic(), tmp_path / "case.lef")
    lef = read_lef(lef_path)
    with pytest.raises(InputError, match=rf"{lef_path}:\d+: MACRO case names SITE slice, which no LEF"):
        pins.alone(lef.macros["case"], read_nets(nets_path), technology, {})


@pytest.mark.parametrize("nets_width", [340, 465])
def test_placement_site_unlike_the_lef_site_refused(technology, tmp_path, nets_width):
    # The case's SITE is 0.46 um wide; a nets file saying otherwise would change the offsets.
    nets_path = tmp_path / "nets.toml"
    nets_path.write_text(cases.nets(nets_width))
    lef = read_lef(cases.write_lef(cases.basic(), tmp_path / "case.lef"))
    with pytest.raises(InputError, match=r"nets.toml: \[placement\] site .* and SITE slice of the LEF "
                                         r"is 0.460 by 2.720 um"):
        pins.alone(lef.macros["case"], read_nets(nets_path), technology, lef.sites)


def test_no_met2_track_refused(technology):
    tracks = {layer: track for layer, track in technology.tracks.items() if layer != "met2"}
    with pytest.raises(InputError, match="sky130.toml: no track for met2"):
        pins.Grid(dataclasses.replace(technology, tracks=tracks))


# through the command

def written(tmp_path, case, nets_text=None):
    gds = cases.write_gds(case, tmp_path / "case.gds")
    lef_path = cases.write_lef(case, tmp_path / "case.lef")
    nets_path = tmp_path / "nets.toml"
    nets_path.write_text(nets_text if nets_text is not None else cases.nets())
    return gds, lef_path, nets_path


def run(*words):
    print("imsub", *words)
    return cli.main([str(word) for word in words])


def test_command_pins(tmp_path, capsys):
    case = cases.basic()
    case.pin("Y").shapes = [("met1", (1025, 1030, 1280, 1350))]
    gds, lef_path, nets_path = written(tmp_path, case)
    assert run("check", gds, "--nets", nets_path, "--lef", lef_path, "--checks", "pins") == 1
    out = capsys.readouterr().out
    assert "pins: no access: case pin Y (met1)" in out
    assert "imsub: tracks: case: met1 tracks free 3 of 8" in out


def test_command_placement_site_unlike_the_lef(tmp_path, capsys):
    gds, lef_path, nets_path = written(tmp_path, cases.basic(), cases.nets(340))
    assert run("check", gds, "--nets", nets_path, "--lef", lef_path, "--checks", "pins") == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and f"{nets_path}: [placement] site 0.340 by 2.720 um" in err[0]


def between(tmp_path, capsys):
    gds, lef_path, nets_path = written(tmp_path, cases.basic())
    assert run("check", gds, "--nets", nets_path, "--lef", lef_path, "--checks", "pins",
               "--between", gds) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1
    return gds, err[0]


def test_command_pins_between(tmp_path, capsys):
    gds, line = between(tmp_path, capsys)
    assert line == f"imsub: {gds}: the pins check reads the cell alone, so --between {gds} is refused"


def test_command_pins_between_names_the_file(tmp_path, capsys):
    gds, line = between(tmp_path, capsys)
    assert str(gds) in line


# committed and kit views

def test_committed_latch_lef():
    lef = read_lef(ROOT / "lef" / "cfg_latch_1.lef", ROOT / "lef" / "slice_site.lef")
    found, results, tracks = pins.alone(lef.macros["cfg_latch_1"], read_nets(SLICE_NETS), tech.load(),
                                        lef.sites)
    for finding in found:
        print(finding.line())
    print(tracks.line())
    assert without_access(found) == ["D", "WE", "Q", "Q_N"]
    for finding in found:
        assert finding.message.endswith("has no access point at 23 of 23 offsets in N and FS (all)")
    assert (tracks.met1_free, tracks.met1_total) == (0, 8)
    assert len(tracks.met2) == 23
    # Hand count at offset 0: the met2 wire from x 0.100 to 4.710 um keeps less than
    # 0.07 + 0.14 um from the tracks at 0.23 to 4.83 um (11 of them), and 5.29 um is free.
    assert tracks.met2[0] == (0, 11, 12)


def test_kit_latch_tracks():
    # Both rails block a met1 track each, and the two met1 OBS wires one more each.
    lef = read_lef(KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef", KIT / "lef" / "sky130_fd_sc_hd.lef")
    macro = lef.macros["sky130_fd_sc_hd__dlxtp_1"]
    nets = read_nets(ROOT / "imsub" / "tech" / "sky130_fd_sc_hd.nets.toml")
    found, _, tracks = pins.alone(macro, nets, tech.load(), lef.sites)
    print(tracks.line())
    assert found == []
    assert (tracks.met1_free, tracks.met1_total) == (4, 8)
    assert tracks.met2 == [(0, 0, 12)]
