"""Nets file reader tests."""

import pytest

from imsub.errors import InputError
from imsub.nets import read_nets

GOOD = """[supplies]
power = ["VPWR"]
grounds = ["VGND", "gcfg"]
[wells]
nwell = "VPWR"
substrate = "VGND"
cut = "gcfg"
[placement]
site = [0.34, 2.72]
"""


def write(tmp_path, text):
    path = tmp_path / "nets.toml"
    path.write_text(text)
    return path


def fails(tmp_path, text, match):
    with pytest.raises(InputError, match=match):
        read_nets(write(tmp_path, text))


def edit(old, new):
    assert old in GOOD
    return GOOD.replace(old, new, 1)


# ---- good input

def test_good_file(tmp_path):
    nets = read_nets(write(tmp_path, GOOD))
    assert (nets.power, nets.grounds) == (("VPWR",), ("VGND", "gcfg"))
    assert (nets.nwell, nets.substrate, nets.cut) == ("VPWR", "VGND", "gcfg")
    assert nets.site == (340, 2720)
    assert nets.names() == {"VPWR", "VGND", "gcfg"}
    assert nets.path == tmp_path / "nets.toml"


def test_without_cut_and_placement(tmp_path):
    nets = read_nets(write(tmp_path, edit('cut = "gcfg"\n', "").split("[placement]")[0]))
    assert (nets.cut, nets.site) == (None, None)


def test_integer_site(tmp_path):
    assert read_nets(write(tmp_path, edit("[0.34, 2.72]", "[1, 3]"))).site == (1000, 3000)


# ---- unreadable files

def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="nothere.toml: cannot read"):
        read_nets(tmp_path / "nothere.toml")


def test_directory_is_unreadable(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        read_nets(tmp_path)


def test_not_toml(tmp_path):
    fails(tmp_path, edit('nwell = "VPWR"', "nwell VPWR"), r"nets.toml: not TOML: .*\(at line 5, column 7\)")


@pytest.mark.parametrize("text", ["", "# comment only\n"])
def test_empty_file(tmp_path, text):
    fails(tmp_path, text, "nets.toml: empty file")


# ---- sections and keys

@pytest.mark.parametrize("old, new, message", [
    ("[placement]", "[placment]", r"unknown section \[placment\], known: supplies, wells, placement"),
    ('cut = "gcfg"', 'cutoff = "gcfg"', r"unknown key cutoff in \[wells\], known: nwell, substrate, cut"),
    ("[supplies]\n", 'extra = 1\n[supplies]\n', r"unknown section \[extra\]"),
])
def test_unknown_name(tmp_path, old, new, message):
    fails(tmp_path, edit(old, new), message)


def test_section_not_a_table(tmp_path):
    text = "placement = 3\n" + GOOD.split("[placement]")[0]
    fails(tmp_path, text, r"placement must be a \[placement\] section")


def test_supplies_missing(tmp_path):
    fails(tmp_path, GOOD[GOOD.index("[wells]"):], r"no \[supplies\] section")


def test_wells_missing(tmp_path):
    fails(tmp_path, edit(GOOD[GOOD.index("[wells]"):GOOD.index("[placement]")], ""), r"no \[wells\] section")


# ---- supplies

@pytest.mark.parametrize("old, new, message", [
    ('power = ["VPWR"]\n', "", r"\[supplies\] has no power"),
    ('grounds = ["VGND", "gcfg"]\n', "", r"\[supplies\] has no grounds"),
    ('["VPWR"]', "[]", "power must be a non-empty list of net names"),
    ('["VPWR"]', '"VPWR"', "power must be a non-empty list of net names"),
    ('["VPWR"]', '["VPWR", ""]', "power must be a non-empty list of net names"),
    ('["VPWR"]', '["VPWR", 1]', "power must be a non-empty list of net names"),
    ('["VGND", "gcfg"]', '["VGND", "g cfg"]', "grounds must be a non-empty list of net names"),
])
def test_bad_supplies(tmp_path, old, new, message):
    fails(tmp_path, edit(old, new), message)


@pytest.mark.parametrize("old, new", [
    ('["VGND", "gcfg"]', '["VGND", "VPWR"]'),
    ('["VGND", "gcfg"]', '["VGND", "VGND"]'),
])
def test_net_named_twice(tmp_path, old, new):
    fails(tmp_path, edit(old, new), "is named twice in")


# ---- wells

@pytest.mark.parametrize("old, new, message", [
    ('nwell = "VPWR"\n', "", r"\[wells\] has no nwell"),
    ('substrate = "VGND"\n', "", r"\[wells\] has no substrate"),
    ('nwell = "VPWR"', 'nwell = ["VPWR"]', "nwell must be a net name"),
    ('nwell = "VPWR"', 'nwell = "VGND"', "nwell VGND is not a power net"),
    ('substrate = "VGND"', 'substrate = "VPWR"', "substrate VPWR is not a ground net"),
    ('substrate = "VGND"', 'substrate = "VSUB"', "substrate VSUB is not a ground net"),
    ('cut = "gcfg"', 'cut = "VPWR"', "cut VPWR is not a ground net"),
    ('cut = "gcfg"', 'cut = "VGND"', "cut VGND is the substrate net"),
])
def test_bad_wells(tmp_path, old, new, message):
    fails(tmp_path, edit(old, new), message)


# ---- placement site

@pytest.mark.parametrize("site, message", [
    ("[0.342, 2.72]", "site 0.342 is not a positive multiple of 5 nm"),
    ("[0.34, 2.722]", "site 2.722 is not a positive multiple of 5 nm"),
    ("[0.3425, 2.72]", "site 0.3425 is not a positive multiple of 5 nm"),
    ("[0, 2.72]", "site 0 is not a positive multiple"),
    ("[-0.34, 2.72]", "site -0.34 is not a positive multiple"),
    ("[0.34]", "site must be two numbers"),
    ("[0.34, 2.72, 1.0]", "site must be two numbers"),
    ('["0.34", 2.72]', "site must be two numbers"),
    ("[true, 2.72]", "site must be two numbers"),
    ("0.34", "site must be two numbers"),
    ("[inf, 2.72]", "site inf is not a positive multiple"),
])
def test_bad_site(tmp_path, site, message):
    fails(tmp_path, edit("[0.34, 2.72]", site), message)


def test_site_on_5nm(tmp_path):
    assert read_nets(write(tmp_path, edit("[0.34, 2.72]", "[0.345, 2.72]"))).site == (345, 2720)
