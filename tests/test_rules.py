"""Rule table tests."""

import re

import pytest

from gen import cells, rules
from gen.rules import RuleError
from gen.template import Stack, TemplateError

TEXT = rules.TABLE.read_text()


def rule_block(lines, kit):
    """Line range of the [[rule]] entry for kit."""
    line = lines.index(f'kit = "{kit}"')
    start = max(k for k in range(line) if lines[k] == "[[rule]]")
    end = next((k for k in range(line, len(lines)) if not lines[k].strip()), len(lines))
    return start, end


def edit_rule(kit, field, new=None):
    """Committed table with one field of a rule replaced, or removed when new is None."""
    lines = TEXT.splitlines()
    start, end = rule_block(lines, kit)
    for k in range(start, end):
        if lines[k].startswith(f"{field} ="):
            if new is None:
                del lines[k]
            else:
                lines[k] = f"{field} = {new}"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"rule {kit} has no {field}")


def drop_rule(kit):
    lines = TEXT.splitlines()
    start, end = rule_block(lines, kit)
    del lines[start:end]
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


def test_committed_table_loads():
    table = rules.load()
    assert table["m1.2"] == 140
    assert table.tpl("height") == 2720


def test_missing_rule_is_named(tmp_path):
    table = rules.load(write(tmp_path, drop_rule("m1.2")))
    with pytest.raises(RuleError, match=re.escape("m1.2")):
        table["m1.2"]
    with pytest.raises(RuleError, match=re.escape("m1.2")):
        cells.build("tap_1", table)


def test_garbled_table(tmp_path):
    with pytest.raises(RuleError, match="TOML"):
        rules.load(write(tmp_path, TEXT.replace("[template]", "[template")))


def test_missing_file(tmp_path):
    with pytest.raises(RuleError, match="does not exist"):
        rules.load(tmp_path / "absent.toml")


def test_off_grid_value(tmp_path):
    with pytest.raises(RuleError, match=re.escape("'m1.1'")):
        rules.load(write(tmp_path, edit_rule("m1.1", "value", "0.143")))


def test_on_grid_value(tmp_path):
    table = rules.load(write(tmp_path, edit_rule("m1.1", "value", "0.145")))
    assert table["m1.1"] == 145


@pytest.mark.parametrize("height, whole", [(2.73, False), (2.72, True)])
def test_template_height_in_pitches(tmp_path, height, whole):
    assert TEXT.count("\nheight = 2.72\n") == 1
    path = write(tmp_path, TEXT.replace("\nheight = 2.72\n", f"\nheight = {height}\n"))
    if whole:
        assert rules.load(path).tpl("height") == round(height * 1000)
    else:
        with pytest.raises(RuleError, match="met1 pitches"):
            rules.load(path)


def test_rule_without_magic_name(tmp_path):
    with pytest.raises(RuleError, match=re.escape("'m1.2' has no 'magic'")):
        rules.load(write(tmp_path, edit_rule("m1.2", "magic")))


def test_unknown_source(tmp_path):
    with pytest.raises(RuleError, match=re.escape("'nsd.7' has unknown source 'datasheet'")):
        rules.load(write(tmp_path, edit_rule("nsd.7", "source", '"datasheet"')))


@pytest.mark.parametrize("spacing, fits", [(0.13, True), (0.135, False)])
def test_tap_inset_leaves_its_contact_enclosed(tmp_path, spacing, fits):
    """nsd.7 of 0.13 um puts the p-tap's edge exactly licon.5a below its contact."""
    table = rules.load(write(tmp_path, edit_rule("nsd.7", "value", str(spacing))))
    if fits:
        stack = Stack(table)
        assert (stack.ptap_bottom, stack.ntap_top) == (320, 2400)
    else:
        with pytest.raises(TemplateError, match="does not enclose its contact"):
            Stack(table)
