"""Imsub technology table."""

import os
import re
from pathlib import Path

import pytest

from imsub import tech
from imsub.errors import InputError

MAGIC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def grows(text, layer):
    """The grow steps of one templayer of the kit's Magic deck, in nm."""
    block = re.search(rf"templayer {layer}\b(.*?)\n\s*\n", text, re.S)
    assert block, f"no templayer {layer} in {MAGIC}"
    return [int(value) for value in re.findall(r"^\s*grow (\d+)", block.group(1), re.M)]


def test_reach_is_the_kit_deck(capsys):
    technology = tech.load()
    text = MAGIC.read_text()
    print(f"reading {MAGIC}")
    assert "N-diff distance to P-tap must be < 15.0um (LU.2)" in text
    assert "P-diff distance to N-tap must be < 15.0um (LU.3)" in text
    reach = technology.reach
    for layer, step in (("ptap_reach", reach["ptap_step"]), ("ntap_reach", reach["ntap_step"])):
        steps = grows(text, layer)
        assert sum(steps) == reach["distance"] - reach["contact"] // 2
        assert set(steps[:-1]) == {step}


def test_layers_match_the_kit():
    technology = tech.load()
    assert technology.gds("areaid.substrateCut") == (81, 53)
    assert technology.label_layers[(68, 5)] == "met1"
    assert (236, 0) in technology.known


def test_wrong_layer_number_refused(tmp_path):
    text = (tech.TECH_DIR / "sky130.toml").read_text().replace('"nwell.drawing" = [64, 20]',
                                                                 '"nwell.drawing" = [64, 21]')
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(InputError, match=r"layer nwell.drawing is 64/21, and the kit's sky130A.lyp says \(64, 20\)"):
        tech.load("sky130", tmp_path)


def test_garbled_table_refused(tmp_path):
    (tmp_path / "sky130.toml").write_text("[layers\n")
    with pytest.raises(InputError, match="sky130.toml"):
        tech.load("sky130", tmp_path)


def test_missing_section_refused(tmp_path):
    text = (tech.TECH_DIR / "sky130.toml").read_text()
    (tmp_path / "sky130.toml").write_text(text[:text.index("[reach]")])
    with pytest.raises(InputError, match="missing or malformed entry 'reach'"):
        tech.load("sky130", tmp_path)


def test_unknown_kit_refused():
    with pytest.raises(InputError, match="no technology 'nokit'"):
        tech.load("nokit")


def test_nets_file_is_no_kit():
    with pytest.raises(InputError, match="no technology"):
        tech.load("sky130_fd_sc_hd.nets")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(InputError, match="PDK_ROOT is not set"):
        tech.load()


def test_spacing_is_the_kit_deck():
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    print(f"reading {deck}")
    text = deck.read_text()
    for layer, (rule, value) in tech.load().spacing.items():
        match = re.search(rf'\.space\(([0-9.]+), euclidian\)\.output\("{re.escape(rule)}"', text)
        assert match, f"no space rule {rule} in {deck}"
        assert round(float(match.group(1)) * 1000) == value, layer


TLEF = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
        / "techlef" / "sky130_fd_sc_hd__nom.tlef")


def nm(text):
    return round(float(text) * 1000)


def tlef_layers(text):
    """The LAYER blocks of a technology LEF in file order, by name."""
    return {match.group(1): match.group(2)
            for match in re.finditer(r"^LAYER (\S+)\n(.*?)^END \1\b", text, re.S | re.M)}


def statement(block, keyword):
    match = re.search(rf"^\s*{keyword}\s+([^;#]*?)\s*;", block, re.M)
    assert match, f"no {keyword} in a LAYER block of {TLEF}"
    return match.group(1).split()


def test_tracks_and_vias_are_the_kit_lef():
    print(f"reading {TLEF}")
    blocks = tlef_layers(TLEF.read_text())
    technology = tech.load()
    assert list(technology.tracks) == ["li1", "met1", "met2", "met3"]

    # routing layers: the first PITCH and OFFSET value, and the width-0 row of SPACINGTABLE
    for layer, track in technology.tracks.items():
        block = blocks[layer]
        assert statement(block, "TYPE") == ["ROUTING"]
        assert statement(block, "DIRECTION") == ["VERTICAL" if track.vertical else "HORIZONTAL"], layer
        assert nm(statement(block, "PITCH")[0]) == track.pitch, layer
        assert nm(statement(block, "OFFSET")[0]) == track.offset, layer
        assert nm(statement(block, "WIDTH")[0]) == track.width, layer
        spacing = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH 0\s+WIDTH 0 ([0-9.]+)", block)
        assert nm(spacing.group(1)) == track.spacing, layer

    # cuts: width and both enclosures, between the routing layers on either side in the file
    order = list(blocks)
    for below, via in technology.vias.items():
        block = blocks[via.name]
        assert statement(block, "TYPE") == ["CUT"]
        routing = [name for name in order if statement(blocks[name], "TYPE") == ["ROUTING"]]
        position = order.index(via.name)
        assert [name for name in routing if order.index(name) < position][-1] == via.below == below
        assert [name for name in routing if order.index(name) > position][0] == via.above
        assert nm(statement(block, "WIDTH")[0]) == via.width, via.name
        assert tuple(nm(value) for value in statement(block, "ENCLOSURE BELOW")) == via.enclosure_below
        assert tuple(nm(value) for value in statement(block, "ENCLOSURE ABOVE")) == via.enclosure_above


BAD_TRACKS = [
    ('direction = "horizontal"\npitch = 0.34', 'direction = "diagonal"\npitch = 0.34',
     "track met1: direction must be vertical or horizontal"),
    ('layer = "met3"', 'layer = "nolayer"', "track nolayer: not a conductor"),
    ('layer = "met3"', 'layer = "met1"', "track met1: given twice"),
    ("pitch = 0.68", "pitch = 0", r"track met3.pitch: 0 is not a positive length"),
    ("offset = 0.17\nwidth = 0.14", "offset = -0.17\nwidth = 0.14", r"track met1.offset: -0.17 is not a positive"),
    ('below = "met2"\nabove = "met3"', 'below = "met2"\nabove = "met2"', "via via2: met2 and met2 run the same way"),
    ('below = "li1"', 'below = "poly"', "via mcon: joins poly and met1, which need tracks"),
    ("enclosure_below = [0.055, 0.085]", "enclosure_below = [0.055]",
     "via via: enclosure_below must be two lengths in um"),
    ("enclosure_above = [0.03, 0.06]", "enclosure_above = [0.03, -0.06]",
     r"via mcon.enclosure_above: -0.06 is not a positive length"),
    ("width = 0.15", 'width = "0.15"', r"via via.width: '0.15' is not a positive length"),
]


@pytest.mark.parametrize("old, new, says", BAD_TRACKS)
def test_bad_track_or_via_refused(tmp_path, old, new, says):
    text = (tech.TECH_DIR / "sky130.toml").read_text()
    assert text.count(old) == 1, old
    (tmp_path / "sky130.toml").write_text(text.replace(old, new))
    with pytest.raises(InputError, match=says):
        tech.load("sky130", tmp_path)


def test_missing_via_key_refused(tmp_path):
    text = (tech.TECH_DIR / "sky130.toml").read_text()
    (tmp_path / "sky130.toml").write_text(text.replace('above = "met1"\n', ""))
    with pytest.raises(InputError, match="missing or malformed entry 'above'"):
        tech.load("sky130", tmp_path)


def test_track_offset_of_zero_taken(tmp_path):
    # LEF allows a track to start on the origin.
    text = (tech.TECH_DIR / "sky130.toml").read_text()
    (tmp_path / "sky130.toml").write_text(text.replace("offset = 0.34", "offset = 0"))
    assert tech.load("sky130", tmp_path).tracks["met3"].offset == 0


@pytest.mark.parametrize("new, says", [("outline = [[235, 4], [236, 1]]", r"outline layer \(236, 1\)"),
                                       ("outline = [[235, 4], [236]]", r"outline layer \(236,\)"),
                                       ("outline = [235, 4]", "missing or malformed entry")])
def test_bad_outline_refused(tmp_path, new, says):
    text = (tech.TECH_DIR / "sky130.toml").read_text()
    old = "outline = [[235, 4], [236, 0]]"
    assert text.count(old) == 1
    (tmp_path / "sky130.toml").write_text(text.replace(old, new))
    with pytest.raises(InputError, match=says):
        tech.load("sky130", tmp_path)


def test_outline_layers_are_the_kit_boundaries():
    assert tech.load().outline == ((235, 4), (236, 0))
