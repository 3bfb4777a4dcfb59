"""Imsub well and ground checks."""

import sys
from pathlib import Path

import pytest

from imsub import checks, graph, layout, tech
from imsub.nets import read_nets

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "imsub"))

import layouts  # noqa: E402

NETS = ROOT / "cells" / "tile12" / "nets.toml"


@pytest.fixture(scope="module")
def technology():
    return tech.load()


def findings(technology, library, tmp_path, name="case"):
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    nets = read_nets(NETS)
    design = layout.read(path, technology)
    joined = graph.build(design, technology, set(nets.power) | set(nets.grounds))
    found = checks.wells(joined, nets) + checks.grounds(joined, nets)
    for finding in found:
        print(finding.line())
    return found


def kinds(found):
    return sorted(finding.kind for finding in found)


def test_column_across_nwell_clean(technology, tmp_path):
    assert findings(technology, layouts.column_across_nwell(), tmp_path) == []


def test_column_strip_without_its_tap(technology, tmp_path):
    # The lower strip's gcfg tap is 6.5 um away, but the nwell band stops its reach.
    found = findings(technology, layouts.column_across_nwell(upper_tap=False), tmp_path)
    assert kinds(found) == ["out of reach"]
    assert "gcfg" in found[0].message and "an nwell or the partition's edge" in found[0].message


@pytest.mark.parametrize("well", [False, True])
def test_reach_at_the_limit(technology, tmp_path, well):
    assert findings(technology, layouts.reach(15000, well), tmp_path) == []


@pytest.mark.parametrize("well", [False, True])
def test_reach_one_step_past(technology, tmp_path, well):
    found = findings(technology, layouts.reach(15005, well), tmp_path)
    assert kinds(found) == ["out of reach"]
    assert "15.005 um away" in found[0].message
    assert ("LU.3" if well else "LU.2") in found[0].message


@pytest.mark.parametrize("order", [(16000, 18000), (18000, 16000)])
def test_nearest_tap_either_order(technology, tmp_path, order):
    found = findings(technology, layouts.nearest(order), tmp_path)
    assert kinds(found) == ["out of reach"]
    assert "16.000 um away" in found[0].message


def test_substrate_alone_is_no_bridge(technology, tmp_path):
    assert findings(technology, layouts.grounds_pair(), tmp_path) == []


@pytest.mark.parametrize("through", ["li1", "diffusion"])
def test_bridge(technology, tmp_path, through):
    found = findings(technology, layouts.grounds_pair(through), tmp_path)
    bridges = [finding for finding in found if finding.kind == "bridge"]
    assert len(bridges) == 1
    assert "VGND and gcfg" in bridges[0].message
    layers = [shape.split()[0] for shape in bridges[0].chain]
    assert ("active" in layers) == (through == "diffusion")


def test_jumper_joins_straps(technology, tmp_path):
    assert findings(technology, layouts.jumper(), tmp_path) == []


def test_straps_without_jumper(technology, tmp_path):
    found = findings(technology, layouts.jumper(joined=False), tmp_path)
    assert kinds(found) == ["wrong net"]
    assert "no labelled net" in found[0].message


def test_bridge_over_the_inside_of_a_cell(technology, tmp_path):
    found = findings(technology, layouts.inner_bridge(), tmp_path)
    assert "bridge" in kinds(found)
    bridge = next(finding for finding in found if finding.kind == "bridge")
    assert any("in top cell" in shape for shape in bridge.chain)


def test_inside_of_a_cell_unbridged(technology, tmp_path):
    assert findings(technology, layouts.inner_bridge(bridge=False), tmp_path) == []


@pytest.mark.parametrize("order", [0, 1])
def test_owner_is_the_smallest_instance(order):
    from types import SimpleNamespace
    big = SimpleNamespace(box=(0, 0, 10000, 10000), where="big")
    small = SimpleNamespace(box=(1000, 1000, 3000, 3000), where="small")
    placed = [None] + ([big, small] if order == 0 else [small, big])
    design = SimpleNamespace(placed=placed)
    assert checks.owner(design, (1500, 1500, 1600, 1600)) == "small"
    assert checks.owner(design, (5000, 5000, 5100, 5100)) == "big"
    assert checks.owner(design, (20000, 20000, 20100, 20100)) == "top cell"


def test_straddling_gate(technology, tmp_path):
    top = layouts.gdstk.Cell("straddle")
    layouts.rect(top, layouts.MARKER, 0, 0, 2500, 3000)
    layouts.device(top, 2000, 1000, 3000, 1420)
    layouts.tap(top, 500, 1000, "gcfg")
    layouts.tap(top, 4000, 1000, "VGND")
    layouts.rect(top, layouts.LI1, 5000, 5000, 5300, 5300)
    layouts.label(top, layouts.LI1_LABEL, "VPWR", 5100, 5100)
    found = findings(technology, layouts.library(top), tmp_path)
    assert kinds(found) == ["marker edge"]


def test_ntap_with_nsdm(technology, tmp_path):
    assert findings(technology, layouts.implant(layouts.NSDM), tmp_path) == []


@pytest.mark.parametrize("drawn, says", [(layouts.PSDM, "carries psdm"), (None, "carries no single implant")])
def test_ntap_of_the_wrong_implant(technology, tmp_path, drawn, says):
    found = findings(technology, layouts.implant(drawn), tmp_path)
    assert kinds(found) == ["floating", "tap implant"]
    assert says in found[1].message and "no n-tap in its nwell" in found[1].message


@pytest.mark.parametrize("rotation, mirror", [(0, False), (1, False), (2, True), (3, True)])
def test_array_reference(technology, tmp_path, rotation, mirror):
    # The jumper case with its two cells as one AREF, and the whole case turned and mirrored.
    import math

    def turn(x, y):
        y = -y if mirror else y
        for _ in range(rotation):
            x, y = -y, x
        return x, y

    cell = layouts.strap_cell()
    top = layouts.gdstk.Cell("aref")
    v2 = turn(0, 2.72)
    repetition = layouts.gdstk.Repetition(columns=1, rows=2, v1=(0, 0), v2=v2)
    reference = layouts.gdstk.Reference(cell, (0, 0), rotation=rotation * math.pi / 2,
                                        x_reflection=mirror)
    reference.repetition = repetition
    top.add(reference)

    def rect(layer, x0, y0, x1, y1):
        (a, b), (c, d) = turn(x0 / 1000, y0 / 1000), turn(x1 / 1000, y1 / 1000)
        top.add(layouts.gdstk.rectangle((a, b), (c, d), layer=layer[0], datatype=layer[1]))

    def label(layer, text, x, y):
        top.add(layouts.gdstk.Label(text, turn(x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))

    rect(layouts.MARKER, 0, 0, 4000, 5440)
    label(layouts.MET2_LABEL, "gcfg", 590, 1000)
    rect(layouts.MET2, 440, 2580, 740, 2860)
    for layer, x0, y0, x1, y1 in ((layouts.TAP, 5915, 415, 6255, 755), (layouts.LICON, 6000, 500, 6170, 670),
                                  (layouts.LI1, 5915, 415, 6255, 755), (layouts.PSDM, 5790, 290, 6380, 880),
                                  (layouts.LI1, 6000, 4000, 6300, 4300)):
        rect(layer, x0, y0, x1, y1)
    label(layouts.LI1_LABEL, "VGND", 6085, 585)
    label(layouts.LI1_LABEL, "VPWR", 6100, 4100)
    assert findings(technology, layouts.library(top, cell), tmp_path) == []


def test_wells_meeting_at_a_corner(technology, tmp_path):
    found = findings(technology, layouts.corner_wells(), tmp_path)
    assert kinds(found) == ["floating"]
    assert "nwell (3.000, 3.000)-(6.000, 6.000)" in found[0].message


def test_gate_across_two_cells_is_refused(technology, tmp_path):
    from imsub.errors import InputError
    with pytest.raises(InputError, match=r"case.gds: poly \(0.425, -0.130\)-\(0.575, 0.550\) of one "
                                         r"cell crosses the diffusion of another"):
        findings(technology, layouts.split_gate(), tmp_path)
