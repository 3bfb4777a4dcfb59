"""Imsub views check."""

import os
import sys
from pathlib import Path

import pytest

from imsub import cdl, cli, layout, tech, views
from imsub.errors import InputError
from imsub.lef import read_lef
from imsub.nets import read_nets

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "imsub"))

import layouts  # noqa: E402
import views as cases  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_CELL = "sky130_fd_sc_hd__dlxtp_1"


@pytest.fixture(scope="module")
def technology():
    return tech.load()


def check(technology, tmp_path, case, ports=None, nets_text=None):
    """Write a case's GDS, LEF and CDL and run the views check on them."""
    gds = cases.write_gds(case, tmp_path / f"{case.name}.gds")
    lef_path = cases.write_lef(case, tmp_path / f"{case.name}.lef")
    cdl_path = tmp_path / f"{case.name}.cdl"
    cdl_path.write_text(cases.cdl(case.name, case.ports() if ports is None else ports))
    nets_path = tmp_path / "nets.toml"
    nets_path.write_text(cases.nets() if nets_text is None else nets_text)
    design = layout.read(gds, technology)
    macro = read_lef(lef_path).macros[case.name]
    found = views.views(design, read_nets(nets_path), macro, cdl.read_subckt([cdl_path], case.name),
                        technology)
    for finding in found:
        print(finding.line())
    return found


def kinds(found):
    return [finding.kind for finding in found]


def messages(found):
    return [finding.message for finding in found]


def test_default_slice_clean(technology, tmp_path):
    assert check(technology, tmp_path, cases.basic()) == []


# size, site and class

@pytest.mark.parametrize("size, origin", [((1845, 2720), (0, 0)), ((1835, 2720), (0, 0)),
                                          ((1840, 2715), (0, 0)), ((1840, 2720), (5, 0))])
def test_size_unlike_the_boundary(technology, tmp_path, size, origin):
    case = cases.basic()
    case.size, case.origin = size, origin
    found = check(technology, tmp_path, case)
    assert kinds(found) == ["size"]
    assert found[0].message.endswith("and the prBoundary is (0.000, 0.000)-(1.840, 2.720)")


def test_size_message(technology, tmp_path):
    case = cases.basic()
    case.size = (1845, 2720)
    assert messages(check(technology, tmp_path, case)) == [
        "case: LEF SIZE 1.845 BY 2.720 with ORIGIN 0.000 0.000 gives (0.000, 0.000)-(1.845, 2.720), "
        "and the prBoundary is (0.000, 0.000)-(1.840, 2.720)"]


def test_no_boundary(technology, tmp_path):
    case = cases.basic()
    case.boundary = False
    assert messages(check(technology, tmp_path, case)) == [
        "case: no prBoundary or outline, so LEF SIZE 1.840 BY 2.720 has no boundary to match"]


@pytest.mark.parametrize("right, found_kinds", [(1840, []), (1835, ["size"])])
def test_kit_outline_layer_read_without_a_prboundary(technology, tmp_path, right, found_kinds):
    # The kit's own cells draw their outline on 236/0; 5 nm short of the LEF SIZE is found.
    case = cases.basic()
    case.boundary = False
    case.shapes.append(((236, 0), (0, 0, right, cases.HEIGHT)))
    found = check(technology, tmp_path, case)
    assert [finding.kind for finding in found] == found_kinds
    if found:
        assert found[0].message.endswith("and the outline 236/0 is (0.000, 0.000)-(1.835, 2.720)")


@pytest.mark.parametrize("boxes, count", [([(0, 0, 900, 2720), (940, 0, 1840, 2720)], "2 polygons"),
                                          ([(0, 0, 1840, 1360), (0, 1360, 900, 2720)], "1 polygon")])
def test_boundary_not_one_box(technology, tmp_path, boxes, count):
    # Two boxes apart, or an L-shape, give no one box to hold the LEF SIZE against.
    case = cases.basic()
    case.boundary = False
    case.shapes += [(layouts.BOUNDARY, box) for box in boxes]
    assert messages(check(technology, tmp_path, case)) == [
        f"case: a prBoundary of {count} and not one box, so LEF SIZE 1.840 BY 2.720 has no boundary to match"]


@pytest.mark.parametrize("site, says", [("unithd", "LEF SITE unithd"), (None, "LEF SITE none")])
def test_site_unlike_the_template(technology, tmp_path, site, says):
    case = cases.basic()
    case.site = site
    assert messages(check(technology, tmp_path, case)) == [f"case: {says}, and the template's site is slice"]


def contents(kind):
    case = cases.basic(device=kind == "devices")
    if kind == "taps":
        cases.add_tap(case)
    return case


@pytest.mark.parametrize("kind, expected", [("devices", "CORE"), ("devices", "CORE SPACER"),
                                            ("devices", "CORE ANTENNACELL"), ("taps", "CORE WELLTAP"),
                                            ("neither", "CORE SPACER")])
def test_class_that_fits(technology, tmp_path, kind, expected):
    case = contents(kind)
    case.macro_class = expected
    assert check(technology, tmp_path, case) == []


def test_class_unlike_the_template(technology, tmp_path):
    case = contents("devices")
    case.macro_class = "BLOCK"
    assert messages(check(technology, tmp_path, case)) == [
        "case: LEF CLASS BLOCK, and the template's class is CORE"]


def test_welltap_with_devices(technology, tmp_path):
    # A kit decap is CORE SPACER with devices, so only WELLTAP is refused to a cell with devices.
    case = contents("devices")
    case.macro_class = "CORE WELLTAP"
    assert messages(check(technology, tmp_path, case)) == [
        "case: LEF CLASS CORE WELLTAP, and a cell with devices is no WELLTAP"]


@pytest.mark.parametrize("kind, declared, expected, held", [
    ("taps", "CORE", "CORE WELLTAP", "taps and no devices"),
    ("taps", "CORE SPACER", "CORE WELLTAP", "taps and no devices"),
    ("neither", "CORE", "CORE SPACER", "no devices and no taps"),
    ("neither", "CORE WELLTAP", "CORE SPACER", "no devices and no taps"),
])
def test_class_wrong(technology, tmp_path, kind, declared, expected, held):
    case = contents(kind)
    case.macro_class = declared
    assert messages(check(technology, tmp_path, case)) == [
        f"case: LEF CLASS {declared}, and a cell with {held} is CLASS {expected}"]


# pins on their metal

@pytest.mark.parametrize("grow, found_kinds", [(0, []), (5, ["pin off metal"])])
def test_pin_off_metal(technology, tmp_path, grow, found_kinds):
    # A's LEF rectangle reaches 5 nm past its drawn li1 on the right.
    case = cases.basic()
    left, bottom, right, top = cases.PIN_A
    case.pin("A").shapes = [("li1", (left, bottom, right + grow, top))]
    found = check(technology, tmp_path, case)
    assert kinds(found) == found_kinds
    if found:
        assert found[0].message == ("case: pin A: li1 shape (0.145, 0.680)-(0.320, 1.360) has 0.0034 um2 "
                                    "outside drawn li1, within (0.315, 0.680)-(0.320, 1.360)")
        assert found[0].box == (315, 680, 320, 1360)


def test_pin_shifted_off_metal(technology, tmp_path):
    # Shifted by 5 nm, the shape also leaves a 5 nm strip of A's li1 under no PIN.
    case = cases.basic()
    left, bottom, right, top = cases.PIN_A
    case.pin("A").shapes = [("li1", (left + 5, bottom, right + 5, top))]
    assert kinds(check(technology, tmp_path, case)) == ["pin off metal", "uncovered metal"]


def test_pin_on_other_net(technology, tmp_path):
    case = cases.basic()
    case.pin("A").shapes.append(("li1", cases.PIN_B))
    assert messages(check(technology, tmp_path, case)) == [
        "case: pin A: li1 shape (0.605, 0.680)-(0.775, 1.360) lies on drawn li1 of B"]


def test_pin_not_joined(technology, tmp_path):
    case = cases.basic()
    case.drop_label("A")
    assert messages(check(technology, tmp_path, case)) == [
        "case: pin A: li1 shape (0.145, 0.680)-(0.315, 1.360) lies on drawn li1 that no label A joins"]


def test_met1_pin_not_joined(technology, tmp_path):
    case = cases.basic()
    case.drop_label("Y")
    assert kinds(check(technology, tmp_path, case)) == ["pin not joined"]


@pytest.mark.parametrize("cut, found_kinds", [(True, []), (False, ["pin not joined"])])
def test_pin_joined_through_mcon(technology, tmp_path, cut, found_kinds):
    # Y also has li1 under its met1, labelled on met1 only; an mcon joins the two.
    case = cases.basic()
    li1 = (1065, 1105, 1235, 1275)
    case.shapes.append((layouts.LI1, li1))
    case.pin("Y").shapes.append(("li1", li1))
    if cut:
        case.shapes.append((layouts.MCON, li1))
    assert kinds(check(technology, tmp_path, case)) == found_kinds


def test_label_names_the_other_pin(technology, tmp_path):
    # With the labels of A and B swapped, each PIN lies on the other's net.
    case = cases.basic()
    case.labels = [(layer, {"A": "B", "B": "A"}.get(text, text), x, y) for layer, text, x, y in case.labels]
    assert messages(check(technology, tmp_path, case)) == [
        "case: pin A: li1 shape (0.145, 0.680)-(0.315, 1.360) lies on drawn li1 of B",
        "case: pin B: li1 shape (0.605, 0.680)-(0.775, 1.360) lies on drawn li1 of A"]


# body pins

@pytest.mark.parametrize("top, found_kinds", [(cases.NWELL_BOTTOM, []), (cases.NWELL_BOTTOM + 5, ["pin off metal"])])
def test_pwell_pin_over_nwell(technology, tmp_path, top, found_kinds):
    # The VNB rectangle meets the nwell's lower edge at y 1.305; 5 nm more overlaps it.
    case = cases.basic()
    case.pin("VNB").shapes = [("pwell", (0, 0, cases.WIDTH, top))]
    found = check(technology, tmp_path, case)
    assert kinds(found) == found_kinds
    if found:
        assert found[0].message == ("case: pin VNB: pwell shape (0.000, 0.000)-(1.840, 1.310) has "
                                    "0.0092 um2 over drawn nwell, within (0.000, 1.305)-(1.840, 1.310)")


@pytest.mark.parametrize("x, joined", [(cases.WIDTH, True), (cases.WIDTH + 5, False)])
def test_pwell_pin_holds_its_label(technology, tmp_path, x, joined):
    # The VNB label on the right edge of the pwell shape is held; 5 nm further out it is not.
    case = cases.basic()
    case.drop_label("VNB")
    case.labels.append((cases.PWELL_LABEL, "VNB", x, 600))
    found = check(technology, tmp_path, case)
    if joined:
        assert found == []
    else:
        assert messages(found) == ["case: pin VNB: its pwell shapes (0.000, 0.000)-(1.840, 1.305) hold "
                                   "no pwell.label VNB"]


@pytest.mark.parametrize("name", ["VPB", "VNB"])
def test_body_pin_without_shape(technology, tmp_path, name):
    case = cases.basic()
    case.pin(name).shapes = []
    assert [(finding.kind, finding.message) for finding in check(technology, tmp_path, case)] == [
        ("pin without shape", f"case: pin {name} has no PORT shape")]


@pytest.mark.parametrize("left, found_kinds", [(-1000, ["pin off metal"]), (-995, [])])
def test_pwell_pin_outside_the_outline(technology, tmp_path, left, found_kinds):
    # A 1.0 um wide pwell shape left of the cell: wholly outside at x -1.000 to 0.000, and
    # sharing 5 nm with the outline when moved 5 nm right. Its label moves with it.
    case = cases.basic()
    case.pin("VNB").shapes = [("pwell", (left, 0, left + 1000, 1305))]
    case.labels = [entry for entry in case.labels if entry[1] != "VNB"]
    case.labels.append((cases.PWELL_LABEL, "VNB", left + 500, 600))
    found = check(technology, tmp_path, case)
    assert [finding.kind for finding in found] == found_kinds
    if found:
        assert found[0].message == ("case: pin VNB: pwell shape (-1.000, 0.000)-(0.000, 1.305) lies "
                                    "outside the cell's outline (0.000, 0.000)-(1.840, 2.720)")


def test_pwell_label_of_another_net(technology, tmp_path):
    case = cases.basic()
    case.drop_label("VNB")
    case.labels.append((cases.PWELL_LABEL, "VGND", 900, 600))
    assert kinds(check(technology, tmp_path, case)) == ["pin not joined"]


def test_nwell_pin_past_the_nwell(technology, tmp_path):
    case = cases.basic()
    case.pin("VPB").shapes = [("nwell", (-190, 1305, 2030, 2915))]
    found = check(technology, tmp_path, case)
    assert kinds(found) == ["pin off metal"]
    assert "outside drawn nwell, within (-0.190, 2.910)-(2.030, 2.915)" in found[0].message


def test_nwell_pin_without_its_label(technology, tmp_path):
    case = cases.basic()
    case.drop_label("VPB")
    found = check(technology, tmp_path, case)
    assert kinds(found) == ["pin not joined"]
    assert found[0].message.startswith("case: pin VPB: nwell shape (-0.190, 1.305)-(2.030, 2.910) lies on "
                                       "drawn nwell that no nwell.label")


@pytest.mark.parametrize("device, found_kinds", [(True, ["body"]), (False, [])])
def test_body_pin_missing(technology, tmp_path, device, found_kinds):
    # VPB is gone from the LEF, the CDL and the labels; the nwell stays.
    case = cases.basic(device=device)
    case.macro_class = "CORE" if device else "CORE SPACER"
    case.drop_pin("VPB")
    case.drop_label("VPB")
    found = check(technology, tmp_path, case)
    assert kinds(found) == found_kinds
    if found:
        assert found[0].message == (f"case: the cell has devices, and neither the LEF nor the .subckt line "
                                    f"({tmp_path / 'case.cdl'}:2) has the body pin VPB")


def test_body_pin_in_the_cdl_only(technology, tmp_path):
    case = cases.basic()
    ports = case.ports()
    case.drop_pin("VPB")
    case.drop_label("VPB")
    assert messages(check(technology, tmp_path, case, ports)) == [
        f"case: .subckt line ({tmp_path / 'case.cdl'}:2) has VPB, which the LEF lacks"]


# labels and metal against the LEF

def test_labelled_net_without_pin(technology, tmp_path):
    # B turned into an OBS: its li1 stays covered, and its label names a net with no PIN.
    case = cases.basic()
    case.drop_pin("B")
    case.obstructions.append(("li1", cases.PIN_B))
    assert messages(check(technology, tmp_path, case)) == [
        "case: net B is labelled on li1 at (0.690, 1.020) and the LEF has no PIN B"]


def test_well_label_without_pin(technology, tmp_path):
    # VPB is gone from the LEF alone, so its nwell label and the .subckt line still name it.
    case = cases.basic()
    case.drop_pin("VPB")
    assert messages(check(technology, tmp_path, case, case.ports() + ["VPB"])) == [
        "case: net VPB is labelled on nwell at (0.920, 2.000) and the LEF has no PIN VPB",
        f"case: .subckt line ({tmp_path / 'case.cdl'}:2) has VPB, which the LEF lacks"]


@pytest.mark.parametrize("layer, drawn", [("li1", layouts.LI1), ("met1", layouts.MET1)])
def test_uncovered_metal(technology, tmp_path, layer, drawn):
    case = cases.basic()
    case.shapes.append((drawn, (1400, 1500, 1570, 1670)))
    assert messages(check(technology, tmp_path, case)) == [
        f"case: {layer}: 0.0289 um2 in 1 piece under no PIN or OBS, the first at (1.400, 1.500)-(1.570, 1.670)"]


@pytest.mark.parametrize("pieces, first", [
    ([(1400, 1500, 1570, 1670), (900, 1800, 1070, 1970)], "(0.900, 1.800)-(1.070, 1.970)"),
    ([(900, 1800, 1070, 1970), (1400, 1500, 1570, 1670)], "(0.900, 1.800)-(1.070, 1.970)"),
    ([(1400, 1800, 1570, 1970), (1400, 1500, 1570, 1670)], "(1.400, 1.500)-(1.570, 1.670)"),
    ([(1400, 1500, 1570, 1670), (1400, 1800, 1570, 1970)], "(1.400, 1.500)-(1.570, 1.670)"),
])
def test_uncovered_metal_first_piece(technology, tmp_path, pieces, first):
    # The message names the leftmost piece, and of two at one x the lower, in either drawing order.
    case = cases.basic()
    case.shapes += [(layouts.LI1, box) for box in pieces]
    assert messages(check(technology, tmp_path, case)) == [
        f"case: li1: 0.0578 um2 in 2 pieces under no PIN or OBS, the first at {first}"]


def test_metal_under_obs(technology, tmp_path):
    case = cases.basic()
    case.shapes.append((layouts.MET1, (1400, 1500, 1570, 1670)))
    case.obstructions.append(("met1", (1400, 1500, 1570, 1670)))
    assert check(technology, tmp_path, case) == []


def test_unknown_lef_layer_refused(technology, tmp_path):
    case = cases.basic()
    case.obstructions.append(("nolayer", (0, 0, 100, 100)))
    with pytest.raises(InputError, match=r"case.lef:\d+: MACRO case has a shape on LEF layer nolayer"):
        check(technology, tmp_path, case)


# ports and their order

def test_ports_lack_vpb(technology, tmp_path):
    case = cases.basic()
    ports = [port for port in case.ports() if port != "VPB"]
    assert messages(check(technology, tmp_path, case, ports)) == [
        f"case: .subckt line ({tmp_path / 'case.cdl'}:2) lacks VPB, which the LEF has"]


def test_ports_extra(technology, tmp_path):
    case = cases.basic()
    assert kinds(check(technology, tmp_path, case, case.ports() + ["C"])) == ["ports"]


def swapped(case, first, second):
    ports = case.ports()
    i, j = ports.index(first), ports.index(second)
    ports[i], ports[j] = ports[j], ports[i]
    return ports


@pytest.mark.parametrize("lef_order", [("A", "B"), ("B", "A")])
def test_inputs_follow_the_lef(technology, tmp_path, lef_order):
    # The inputs group takes the LEF's order, so the same .subckt passes one LEF and fails the other.
    case = cases.basic()
    case.pins = [case.pin(lef_order[0]), case.pin(lef_order[1])] + case.pins[2:]
    path = tmp_path / "case.cdl"
    assert check(technology, tmp_path, case) == []
    wrong = swapped(case, "A", "B")
    assert messages(check(technology, tmp_path, case, wrong)) == [
        f"case: .subckt line ({path}:2) reads {' '.join(wrong)}, and the template's order is "
        f"{' '.join(case.ports())}"]


@pytest.mark.parametrize("first, second", [("VGND", "VNB"), ("VPB", "VPWR"), ("B", "Y"), ("A", "VPWR")])
def test_ports_swapped(technology, tmp_path, first, second):
    case = cases.basic()
    found = check(technology, tmp_path, case, swapped(case, first, second))
    assert kinds(found) == ["port order"]


def test_pin_the_template_does_not_place(technology, tmp_path):
    case = cases.basic()
    case.pin("B").direction = "INOUT"
    assert messages(check(technology, tmp_path, case)) == ["case: the template's port order places no B"]


# nets template

def nets_error(tmp_path, template, says):
    path = tmp_path / "nets.toml"
    path.write_text(cases.nets(template=template))
    with pytest.raises(InputError, match=says):
        read_nets(path)


@pytest.mark.parametrize("site", ["5", '"two words"', '""'])
def test_template_site_not_a_name(tmp_path, site):
    nets_error(tmp_path, f'\n[views]\nsite = {site}\nports = ["inputs"]\n', r"\[views\] site must be a site name")


def test_template_ports_empty(tmp_path):
    nets_error(tmp_path, '\n[views]\nsite = "slice"\nclass = "CORE"\nports = []\n',
               r"\[views\] ports must be a non-empty list")


@pytest.mark.parametrize("line", ["", 'class = "CORE SPACER"\n', "class = 1\n"])
def test_template_class_not_one_class(tmp_path, line):
    nets_error(tmp_path, f'\n[views]\nsite = "slice"\n{line}ports = ["inputs"]\n',
               r"\[views\] class must be one LEF macro class")


def test_template_body_not_in_ports(tmp_path):
    nets_error(tmp_path, '\n[views]\nsite = "slice"\nclass = "CORE"\nports = ["inputs", "VPB"]\n'
                         'body = ["VPB", "VNB"]\n',
               r"\[views\] body pin VNB is not in ports")


@pytest.mark.parametrize("ports, body, key", [('["inputs", "VPB", "VPB"]', '["VPB"]', "ports"),
                                              ('["inputs", "VPB"]', '["VPB", "VPB"]', "body")])
def test_template_name_twice(tmp_path, ports, body, key):
    nets_error(tmp_path, f'\n[views]\nsite = "slice"\nclass = "CORE"\nports = {ports}\nbody = {body}\n',
               rf"\[views\] {key} names VPB more than once")


def test_template_body_not_a_list(tmp_path):
    nets_error(tmp_path, '\n[views]\nsite = "slice"\nclass = "CORE"\nports = ["inputs", "VPB"]\nbody = "VPB"\n',
               r"\[views\] body must be a list of pin names")


def test_template_unknown_key(tmp_path):
    nets_error(tmp_path, '\n[views]\nsite = "slice"\nports = ["inputs"]\norder = 1\n',
               r"unknown key order in \[views\]")


def test_template_read(tmp_path):
    path = tmp_path / "nets.toml"
    path.write_text(cases.nets())
    template = read_nets(path).template
    assert (template.site, template.ports, template.body) == (
        "slice", ("inputs", "outputs", "VGND", "VNB", "VPB", "VPWR"), ("VPB", "VNB"))


def test_views_without_template_refused(technology, tmp_path):
    with pytest.raises(InputError, match=r"nets.toml: no \[views\] section"):
        check(technology, tmp_path, cases.basic(), nets_text=cases.nets(views=False))


# through the command

def written(tmp_path, case, nets_text=None, extra=""):
    gds = cases.write_gds(case, tmp_path / "case.gds")
    lef_path = cases.write_lef(case, tmp_path / "case.lef", extra=extra)
    cdl_path = tmp_path / "case.cdl"
    cdl_path.write_text(cases.cdl(case.name, case.ports()))
    nets_path = tmp_path / "nets.toml"
    nets_path.write_text(cases.nets() if nets_text is None else nets_text)
    return gds, lef_path, cdl_path, nets_path


def run(*words):
    print("imsub", *words)
    return cli.main([str(word) for word in words])


def refused(capsys, *words, says):
    assert run(*words) == 2
    err = capsys.readouterr().err.strip().splitlines()
    print("\n".join(err))
    assert len(err) == 1
    assert says in err[0]


def test_command_clean(tmp_path, capsys):
    gds, lef_path, cdl_path, nets_path = written(tmp_path, cases.basic())
    report = tmp_path / "case.json"
    assert run("check", gds, "--nets", nets_path, "--lef", lef_path, "--cdl", cdl_path,
               "--checks", "pins,views", "--json", report) == 0
    assert "pins, views: 0 findings" in capsys.readouterr().out
    assert '"met1_free": 3' in report.read_text()


def test_command_finding(tmp_path, capsys):
    case = cases.basic()
    case.site = "unithd"
    gds, lef_path, cdl_path, nets_path = written(tmp_path, case)
    assert run("check", gds, "--nets", nets_path, "--lef", lef_path, "--cdl", cdl_path,
               "--checks", "views") == 1
    assert "views: site: case: LEF SITE unithd, and the template's site is slice" in capsys.readouterr().out


def test_command_macro_without_cell(tmp_path, capsys):
    extra = "MACRO other\n  CLASS CORE ;\n  SIZE 0.460 BY 2.720 ;\nEND other\n"
    gds, lef_path, cdl_path, nets_path = written(tmp_path, cases.basic(), extra=extra)
    line = lef_path.read_text().splitlines().index("MACRO other") + 1
    refused(capsys, "check", gds, "--nets", nets_path, "--lef", lef_path, "--cdl", cdl_path,
            "--checks", "views", says=f"imsub: {lef_path}:{line}: MACRO other has no cell in {gds}")


def test_command_views_without_lef(tmp_path, capsys):
    gds, _, cdl_path, nets_path = written(tmp_path, cases.basic())
    refused(capsys, "check", gds, "--nets", nets_path, "--cdl", cdl_path, "--checks", "views",
            says=f"{gds}: the views check")


def test_command_views_without_macro(tmp_path, capsys):
    gds, _, cdl_path, nets_path = written(tmp_path, cases.basic())
    site_lef = tmp_path / "site.lef"
    site_lef.write_text("VERSION 5.7 ;\nSITE slice\n  CLASS CORE ;\n  SIZE 0.460 BY 2.720 ;\nEND slice\n"
                        "END LIBRARY\n")
    refused(capsys, "check", gds, "--nets", nets_path, "--lef", site_lef, "--cdl", cdl_path,
            "--checks", "views", says=f"{gds}: no LEF MACRO case in {site_lef}")


def test_command_views_without_template(tmp_path, capsys):
    gds, lef_path, cdl_path, nets_path = written(tmp_path, cases.basic(), cases.nets(views=False))
    refused(capsys, "check", gds, "--nets", nets_path, "--lef", lef_path, "--cdl", cdl_path,
            "--checks", "views", says=f"{nets_path}: no [views] section")


def test_command_views_without_cdl(tmp_path, capsys):
    gds, lef_path, _, nets_path = written(tmp_path, cases.basic())
    refused(capsys, "check", gds, "--nets", nets_path, "--lef", lef_path, "--checks", "views",
            says=f"{gds}: the views check reads the .subckt of case (--cdl)")


def test_command_views_of_an_array_refused(tmp_path, capsys):
    # A macro with no SITE is no row cell, and its instances' labels would read as its own.
    case = cases.basic()
    case.site = None
    case.macro_class = "BLOCK"
    gds, lef_path, cdl_path, nets_path = written(tmp_path, case)
    refused(capsys, "check", gds, "--nets", nets_path, "--lef", lef_path, "--cdl", cdl_path,
            "--checks", "views", says=f"{lef_path}:")


def test_command_unknown_lef_layer(tmp_path, capsys):
    case = cases.basic()
    case.obstructions.append(("nolayer", (0, 0, 100, 100)))
    gds, lef_path, cdl_path, nets_path = written(tmp_path, case)
    refused(capsys, "check", gds, "--nets", nets_path, "--lef", lef_path, "--cdl", cdl_path,
            "--checks", "views", says=f"{lef_path}:")


def between(tmp_path, capsys, says):
    gds, lef_path, cdl_path, nets_path = written(tmp_path, cases.basic())
    refused(capsys, "check", gds, "--nets", nets_path, "--lef", lef_path, "--cdl", cdl_path,
            "--checks", "pins,views", "--between", gds, says=says(gds))


def test_command_views_between(tmp_path, capsys):
    between(tmp_path, capsys, lambda gds: f"{gds}: the pins and views checks read the cell alone, "
                                          f"so --between {gds} is refused")


def test_command_views_between_names_the_file(tmp_path, capsys):
    between(tmp_path, capsys, str)


# the kit's latch

def test_kit_latch():
    technology = tech.load()
    design = layout.read(KIT / "gds" / "sky130_fd_sc_hd.gds", technology, KIT_CELL)
    macro = read_lef(KIT / "lef" / "sky130_fd_sc_hd.lef").macros[KIT_CELL]
    # The kit's GDS has no prBoundary, and its outline on 236/0 matches the LEF SIZE.
    subckt = cdl.read_subckt([KIT / "cdl" / "sky130_fd_sc_hd.cdl"], KIT_CELL)
    nets = read_nets(ROOT / "imsub" / "tech" / "sky130_fd_sc_hd.nets.toml")
    found = views.views(design, nets, macro, subckt, technology)
    for finding in found:
        print(finding.line())
    assert found == []
