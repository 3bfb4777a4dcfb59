"""Slice generator tests."""

import pytest

from gen import build, cells, rules
from gen.cells import fill
import gdstk

from gen.template import Slice, TemplateError, check_width

PIN_LAYERS = ("li1", "met1", "met2")


@pytest.fixture(scope="module")
def table():
    return rules.load()


def lef_pin_rects(text):
    """(net, layer, box in nm) for every RECT inside a PIN's PORT."""
    rects = []
    net = layer = None
    in_port = False
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            net = words[1]
        elif words[0] == "PORT" and net:
            in_port = True
        elif words[0] == "LAYER" and in_port:
            layer = words[1]
        elif words[0] == "RECT" and in_port:
            rects.append((net, layer, tuple(round(float(v) * 1000) for v in words[1:5])))
        elif words[0] == "END":
            if in_port:
                in_port = False
            elif net and words[1:] == [net]:
                net = None
    return rects


def inside(inner, outer):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


def test_width_limit(table):
    wide = Slice("wide", table, body_pins=False)
    assert wide.finish(82) == 27880
    with pytest.raises(TemplateError, match="28"):
        Slice("too_wide", table, body_pins=False).finish(83)


def test_width_just_past_limit(table):
    check_width(table, 27880)
    with pytest.raises(TemplateError, match="wider"):
        check_width(table, 28340)
    with pytest.raises(TemplateError, match="whole number"):
        check_width(table, 27885)


@pytest.mark.parametrize("name", cells.CELLS)
def test_lef_pins_match_gds_pin_shapes(tmp_path, name):
    build.main(["--out", str(tmp_path), name])
    library = gdstk.read_gds(str(tmp_path / "gds" / f"{name}.gds"))
    top = library.top_level()[0]
    purpose = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16)}
    text = (tmp_path / "lef" / f"{name}.lef").read_text()
    rects = [rect for rect in lef_pin_rects(text) if rect[1] in PIN_LAYERS]
    assert rects
    for net, layer, box in rects:
        number, datatype = purpose[layer]
        shapes = [tuple(round(v * 1000) for v in (*polygon.bounding_box()[0],
                                                  *polygon.bounding_box()[1]))
                  for polygon in top.polygons
                  if (polygon.layer, polygon.datatype) == (number, datatype)]
        assert box in shapes, (net, layer, box)
    for net in {net for net, _, _ in rects}:
        points = [tuple(round(v * 1000) for v in (*label.origin, *label.origin))
                  for label in top.labels if label.text == net]
        assert any(inside(point, box) for point in points
                   for pin_net, _, box in rects if pin_net == net), net


@pytest.mark.parametrize("name", cells.CELLS)
def test_build_is_reproducible(tmp_path, name):
    first, second = tmp_path / "first", tmp_path / "second"
    build.main(["--out", str(first), name])
    build.main(["--out", str(second), name])
    files = sorted(path.relative_to(first) for path in first.rglob("*") if path.is_file())
    assert f"gds/{name}.gds" in map(str, files)
    assert f"lef/{name}.lef" in map(str, files)
    for path in files:
        assert (first / path).read_bytes() == (second / path).read_bytes(), path


@pytest.mark.parametrize("name", cells.CELLS)
def test_lef_pins_lie_on_drawn_shapes(table, name):
    cell = cells.build(name, table)
    text = cells.lef_text(name, cell)
    rects = [rect for rect in lef_pin_rects(text) if rect[1] in PIN_LAYERS]
    assert rects
    assert {net for net, _, _ in rects} == {pin[0] for pin in cell.pins}
    for net, layer, box in rects:
        drawn = [shape for shape_layer, shape, shape_net in cell.shapes
                 if shape_layer == layer and shape_net == net]
        assert any(inside(box, shape) for shape in drawn), (net, layer, box)


@pytest.mark.parametrize("name", cells.CELLS)
def test_body_pins(table, name):
    cell = cells.build(name, table)
    text = cells.lef_text(name, cell)
    pins = {net for net, _, _ in lef_pin_rects(text)}
    has_devices = bool(cell.boxes("diff")) and bool(cell.boxes("poly"))
    assert ("VPB" in pins) == has_devices
    assert ("VNB" in pins) == has_devices
    if name == "tap_1":
        assert not has_devices


def test_least_sites_takes_the_rightmost_shape_in_either_order(table):
    for order in ((1000, 3000), (3000, 1000)):
        cell = Slice("order", table, body_pins=False)
        for right in order:
            cell.rect("li1", 500, 500, right, 700)
        # rightmost li edge 3000 nm plus 85 nm keep-out: 10 sites of 340 nm
        assert cell.least_sites() == 10


def test_mixed_terminal_contact_uses_the_taller_pfet_in_either_order(table):
    from gen.template import G, T

    for left, right in ((False, True), (True, False)):
        cell = Slice("mixed", table)
        cell.place([T("a", "a"), G("g", "g", hvt=left), T("b", "b"),
                    G("h", "h", hvt=right), T("c", "c")])
        middle = cell.terminal_x("b")
        assert cell.contact_y[(middle, "p")] == cell.stack.p_contact
        hvt_end = cell.terminal_x("c" if right else "a")
        assert cell.contact_y[(hvt_end, "p")] == cell.stack.p_contact - cell.stack.hvt_shift


def test_stated_space_never_narrows_the_contacted_pitch(table):
    from gen.template import G, T

    cell = Slice("pitch", table)
    rule = cell.contact_gate
    assert cell.advance(T("a", "a", space=rule - 5), G("g", "g")) == rule
    assert cell.advance(T("a", "a", space=rule + 5), G("g", "g")) == rule + 5


def test_fillers_leave_no_one_site_gap(table):
    """The placer keeps one-site gaps out only while no filler is one site wide."""
    site = table.tpl("site_width")
    overhang = table.tpl("implant_overhang")
    height = table.tpl("height")
    widths = []
    for name in fill.SITES:
        cell = cells.build(name, table)
        print(name, cell.width / 1000, "um")
        widths.append(cell.width // site)
        layers = {layer for layer, _, _ in cell.shapes}
        assert not {"diff", "poly", "tap"} & layers
        assert "CLASS CORE SPACER ;" in cells.lef_text(name, cell)

        # implants only as the rail bands, full width
        bands = sorted((layer, box) for layer, box, _ in cell.shapes if layer in ("nsdm", "psdm"))
        assert bands == [("nsdm", (0, -overhang, cell.width, overhang)),
                         ("psdm", (0, height - overhang, cell.width, height + overhang))]
    assert min(widths) == 2

    # fill every gap of two sites or more from the set
    fillable = {0}
    for gap in range(1, 60):
        if any(gap - width in fillable for width in widths):
            fillable.add(gap)
    assert 1 not in fillable
    assert set(range(2, 60)) <= fillable


def test_gcfg_straps_share_one_line(table):
    """Every configuration slice draws its strap at the template's x, so straps stack."""
    x = table.tpl("gcfg_x")
    half = table.tpl("gcfg_width") // 2
    found = []
    for name in cells.CELLS:
        cell = cells.build(name, table)
        straps = [box for net, layer, box, _, _ in cell.pins if net == "gcfg" and layer == "met2"]
        if straps:
            found.append(name)
            assert straps == [(x - half, table.tpl("gcfg_inset"), x + half,
                               cell.stack.height - table.tpl("gcfg_inset"))], name
    print("configuration slices:", ", ".join(found))
    assert {"tap_cfg_1", "cfg_latch_1"} <= set(found)


def test_configuration_tap_ties_substrate_to_gcfg(table):
    cell = cells.build("tap_cfg_1", table)
    stack = cell.stack
    taps = [box for box in cell.boxes("tap") if box[3] <= stack.nwell_bottom]
    contacts = [box for box in cell.boxes("licon") if box[3] <= stack.nwell_bottom]
    assert len(taps) == 1 and len(contacts) == 1
    over = [net for layer, box, net in cell.shapes
            if layer == "li1" and box[0] <= contacts[0][0] and contacts[0][2] <= box[2]
            and box[1] <= contacts[0][1] and contacts[0][3] <= box[3]]
    assert over == ["gcfg"]
