"""Imsub CDL reader."""

import sys
from pathlib import Path

import pytest

from imsub import cdl, cli
from imsub.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "imsub"))

import views as cases  # noqa: E402

LATCH = ROOT / "cells" / "cfg_latch_1" / "cfg_latch_1.cdl"


def written(tmp_path, text, name="case.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return path


def refused(tmp_path, text, says):
    path = written(tmp_path, text)
    with pytest.raises(InputError, match=says) as error:
        cdl.read_file(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}")


# reading

def test_case_subckt():
    text = cases.cdl("case", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"])
    assert ".subckt case A Y VGND VNB VPB VPWR" in text


def test_slice_cdl():
    found = cdl.read_file(LATCH)
    latch = found["cfg_latch_1"]
    assert latch.ports == ("D", "WE", "Q", "Q_N", "VGND", "VNB", "VPB", "VPWR", "gcfg")
    assert latch.line == 4 and latch.path == LATCH


def test_continuation_and_parameters(tmp_path):
    text = ("* two lines\n.SUBCKT case A B\n+ Y VGND\n+ VNB VPB VPWR w=1 l=0.15\n"
            "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ENDS\n")
    subckt = cdl.read_file(written(tmp_path, text))["case"]
    assert subckt.ports == ("A", "B", "Y", "VGND", "VNB", "VPB", "VPWR")
    assert subckt.line == 2


def test_comments_and_blank_lines(tmp_path):
    text = "\n* first\n*.PININFO A:I\n\n.subckt one A\n.ends one\n.subckt two\n.ends two\n"
    found = cdl.read_file(written(tmp_path, text))
    assert {name: subckt.ports for name, subckt in found.items()} == {"one": ("A",), "two": ()}


def test_read_subckt_across_files(tmp_path):
    first = written(tmp_path, ".subckt other X\n.ends\n", "first.cdl")
    second = written(tmp_path, ".subckt case A Y\n.ends case\n", "second.cdl")
    subckt = cdl.read_subckt([first, second], "case")
    assert (subckt.path, subckt.ports) == (second, ("A", "Y"))


# garbled files

def test_unreadable_file(tmp_path):
    with pytest.raises(InputError, match="none.cdl: cannot read"):
        cdl.read_file(tmp_path / "none.cdl")


def test_not_text(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_bytes(b".subckt case A\n\xff\xfe\n.ends\n")
    with pytest.raises(InputError, match="case.cdl: cannot read"):
        cdl.read_file(path)


def test_continuation_first(tmp_path):
    refused(tmp_path, "* lead\n+ A B\n.subckt case A\n.ends\n", r"case.cdl:2: continuation line with nothing to continue")


def test_subckt_without_name(tmp_path):
    refused(tmp_path, ".subckt\n.ends\n", r"case.cdl:1: .subckt names no cell")


def test_port_twice(tmp_path):
    refused(tmp_path, ".subckt case A Y\n+ A VGND\n.ends\n", r"case.cdl:1: .subckt case lists A twice")


def test_cell_twice(tmp_path):
    refused(tmp_path, ".subckt case A\n.ends\n.subckt case A\n.ends\n",
            r"case.cdl:3: .subckt case is defined twice \(first at line 1\)")


def test_ends_without_subckt(tmp_path):
    refused(tmp_path, ".subckt case A\n.ends\n.ends\n", r"case.cdl:3: .ends with no .subckt open")


def test_ends_of_another(tmp_path):
    refused(tmp_path, ".subckt case A\n.ends other\n", r"case.cdl:2: .ends other closes .subckt case")


def test_no_ends_at_the_end(tmp_path):
    refused(tmp_path, ".subckt case A\nXMN0 A A A A nfet\n", r"case.cdl:1: .subckt case has no .ends$")


def test_no_ends_before_the_next(tmp_path):
    refused(tmp_path, ".subckt case A\n.subckt other B\n.ends\n",
            r"case.cdl:1: .subckt case has no .ends before the .subckt at line 2")


def test_no_subckt_for_the_cell(tmp_path):
    first = written(tmp_path, ".subckt other X\n.ends\n", "first.cdl")
    second = written(tmp_path, "* empty\n", "second.cdl")
    with pytest.raises(InputError, match=f"{first}, {second}: no .subckt case"):
        cdl.read_subckt([first, second], "case")


def test_cell_in_two_files(tmp_path):
    first = written(tmp_path, ".subckt case A\n.ends\n", "first.cdl")
    second = written(tmp_path, "\n.subckt case A\n.ends\n", "second.cdl")
    with pytest.raises(InputError, match=rf"second.cdl:2: .subckt case is defined again \(first in {first}:1\)"):
        cdl.read_subckt([first, second], "case")


def test_no_cdl_given():
    with pytest.raises(InputError, match=r"no CDL file given, and the views check reads the .subckt of case"):
        cdl.read_subckt([], "case")


# through the command

def command(tmp_path, cdl_text, checks="views"):
    case = cases.basic()
    gds = cases.write_gds(case, tmp_path / "case.gds")
    lef_path = cases.write_lef(case, tmp_path / "case.lef")
    nets_path = written(tmp_path, cases.nets(), "nets.toml")
    cdl_path = written(tmp_path, cdl_text)
    words = ["check", gds, "--nets", nets_path, "--lef", lef_path, "--cdl", cdl_path, "--checks", checks]
    print("imsub", *words)
    return cli.main([str(word) for word in words]), cdl_path


def one_line(capsys):
    err = capsys.readouterr().err.strip().splitlines()
    print("\n".join(err))
    assert len(err) == 1
    return err[0]


def test_command_no_subckt(tmp_path, capsys):
    status, path = command(tmp_path, ".subckt other A\n.ends\n")
    assert status == 2
    assert one_line(capsys) == f"imsub: {path}: no .subckt case"


def test_command_no_ends(tmp_path, capsys):
    status, path = command(tmp_path, ".subckt case A B Y VGND VNB VPB VPWR\n")
    assert status == 2
    assert one_line(capsys) == f"imsub: {path}:1: .subckt case has no .ends"


def test_command_cdl_without_views(tmp_path, capsys):
    status, _ = command(tmp_path, cases.cdl("case", cases.basic().ports()), checks="pins")
    assert status == 2
    assert "--cdl is read by the views check only" in one_line(capsys)


def test_command_cdl_without_views_names_the_file(tmp_path, capsys):
    status, path = command(tmp_path, cases.cdl("case", cases.basic().ports()), checks="pins")
    assert status == 2
    assert str(path) in one_line(capsys)
