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
