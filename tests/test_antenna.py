"""Antenna area tests."""

from pathlib import Path

import pytest

from gen import antenna, cells, lef, rules
from gen.antenna import AntennaError
from gen.draw import Layout
from gen.template import Slice

CELL_DIR = Path(__file__).resolve().parent.parent / "cells"
SLICES = ("cfg_latch_1", "mux2_tg")


@pytest.fixture(scope="module")
def table():
    return rules.load()


def pin_blocks(text):
    """The words of each line inside each PIN block, by pin name."""
    blocks = {}
    net = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["PIN"]:
            net = words[1]
            blocks[net] = []
        elif net and words == ["END", net]:
            net = None
        elif net:
            blocks[net].append(words)
    return blocks


def schematic_gate_area(name, net):
    """Summed w times l, in um2, of the devices whose gate is net in the slice's CDL."""
    total = 0.0
    for line in (CELL_DIR / name / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[2] == net:
            size = dict(word.split("=") for word in words[6:])
            total += float(size["w"]) * float(size["l"])
    return total


def gate_layout(table, poly_boxes, name="gates"):
    """An input pin on li1 with one licon per poly box, over one diffusion column."""
    cell = Layout(name, table)
    cell.pin("li1", "A", 0, 0, 170, 2000, "INPUT")
    cell.rect("diff", 1000, 0, 1420, 2000)
    for x0, y0, x1, y1 in poly_boxes:
        cell.rect("licon", 0, y0, 170, y0 + 170)
        cell.rect("poly", x0, y0, x1, y1)
    return cell


# ---- hand calculations

@pytest.mark.parametrize("name, net", [("cfg_latch_1", "WE"), ("mux2_tg", "S")])
def test_select_gate_area_by_hand(table, name, net):
    block = pin_blocks(cells.lef_text(name, cells.build(name, table)))[net]

    # count four gates of 0.42 by 0.15 um: 4 x 0.063 um2
    hand = 4 * 0.42 * 0.15
    schematic = schematic_gate_area(name, net)
    print(f"{name} {net}: hand sum {hand:.6f} um2, CDL sum {schematic:.6f} um2")
    assert schematic == pytest.approx(hand)
    assert ["ANTENNAGATEAREA", "0.252000"] in block
    assert not [words for words in block if words[0] == "ANTENNADIFFAREA"]


def test_latch_data_diffusion_by_hand(table):
    block = pin_blocks(cells.lef_text("cfg_latch_1", cells.build("cfg_latch_1", table)))["D"]

    # count two end pieces of 0.125 + 0.340 - 0.075 = 0.39 um by 0.42 um
    hand = 2 * 0.39 * 0.42
    print(f"cfg_latch_1 D: hand sum {hand:.6f} um2")
    assert ["ANTENNADIFFAREA", f"{hand:.6f}"] in block
    assert not [words for words in block if words[0] == "ANTENNAGATEAREA"]


# ---- which pins carry data

@pytest.mark.parametrize("name", cells.CELLS)
def test_only_signal_pins_carry_antenna_data(table, name):
    blocks = pin_blocks(cells.lef_text(name, cells.build(name, table)))
    signals = 0
    for net, block in blocks.items():
        use = next(words[1] for words in block if words[0] == "USE")
        data = [words[0] for words in block if words[0].startswith("ANTENNA")]
        print(f"{name} {net} ({use}): {data or 'no antenna data'}")
        if use == "SIGNAL":
            signals += 1
            assert data, net
            assert [words[0] for words in block[:len(data) + 1]] == data + ["DIRECTION"], net
        else:
            assert not data, net
    if name in SLICES:
        assert signals


# ---- limits and order

def test_poly_just_short_of_the_pin_licon(table):
    # start 5 nm clear of the licon's right side, then touching it
    for start, expected in ((175, 0), (170, 420 * 150)):
        cell = Layout("reach", table)
        cell.pin("li1", "A", 0, 250, 170, 580, "INPUT")
        cell.rect("licon", 0, 330, 170, 500)
        cell.rect("diff", 500, 0, 920, 1000)
        cell.rect("poly", start, 340, 1050, 490)
        gate, diffusion = antenna.pin_areas(cell)["A"]
        print(f"poly from x = {start} nm: gate {gate} nm2")
        assert (gate, diffusion) == (expected, 0)


def test_unequal_gates_sum_in_either_order(table):
    thin = (0, 200, 1620, 350)
    thick = (0, 1000, 1620, 1300)
    for order in ((thin, thick), (thick, thin)):
        gate, diffusion = antenna.pin_areas(gate_layout(table, order))["A"]
        print(f"poly order {order}: gate {gate} nm2")
        assert (gate, diffusion) == (420 * 150 + 420 * 300, 0)


def test_overlapping_diffusion_counts_once_in_either_order(table):
    short = (0, 0, 600, 420)
    long = (400, 0, 1300, 420)
    for order in ((short, long), (long, short)):
        cell = Layout("pieces", table)
        for box in order:
            cell.rect("diff", *box)
        cell.rect("poly", 700, -130, 850, 550)
        cell.rect("licon", 420, 125, 590, 295)
        cell.pin("li1", "A", 420, 45, 590, 375, "INPUT")
        gate, diffusion = antenna.pin_areas(cell)["A"]
        print(f"diffusion order {order}: piece {diffusion} nm2")
        # stop at the gate's left side: 0.70 by 0.42 um
        assert (gate, diffusion) == (0, 700 * 420)


# ---- broken input

def test_signal_pin_reaching_nothing_fails(table):
    cell = Slice("lonely", table, body_pins=False)
    cell.ports = ["A", "VGND", "VPWR"]
    cell.pin("li1", "A", 500, 800, 670, 1200, "INPUT")
    cell.finish(4)
    with pytest.raises(AntennaError, match="lonely: signal pin A ") as caught:
        lef.macro_lef(cell)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("layer", ["met3", "poyl"])
def test_unknown_layer_fails(table, layer):
    cell = gate_layout(table, [(0, 200, 1620, 350)], name="garbled")
    cell.rect(layer, 0, 2500, 500, 2700)
    with pytest.raises(AntennaError, match=f"garbled: shape on unknown layer {layer}") as caught:
        antenna.pin_areas(cell)
    print(f"refused: {caught.value}")
