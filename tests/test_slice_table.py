"""README slice table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import slice_table  # noqa: E402

LIBRARY = """
library (demo) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.003");
  }
  cell (demo_cell) {
    cell_leakage_power : 12.5;
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ("1.0, 2.0", "3.0, 4.0");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.3");
          values ("5.0, 7.0", "9.0, 11.0");
        }
      }
    }
  }
}
"""


def test_grid_point_gives_the_entry():
    print("reading a grid point")
    index_1, index_2, rows = slice_table.table(LIBRARY, "demo_cell", "Y", "A", "cell_rise")
    assert slice_table.interpolate(index_1, index_2, rows, 0.2, 0.003) == pytest.approx(4.0)


def test_between_points_in_both_axes():
    print("interpolating between points")
    index_1, index_2, rows = slice_table.table(LIBRARY, "demo_cell", "Y", "A", "cell_rise")
    assert slice_table.interpolate(index_1, index_2, rows, 0.15, 0.002) == pytest.approx(2.5)


def test_own_index_overrides_the_template():
    print("reading a table with its own index")
    index_1, _, rows = slice_table.table(LIBRARY, "demo_cell", "Y", "A", "cell_fall")
    assert index_1 == [0.1, 0.3]
    assert slice_table.interpolate(index_1, [0.001, 0.003], rows, 0.2, 0.001) == pytest.approx(7.0)


@pytest.mark.parametrize("first, second", [(0.09, 0.002), (0.21, 0.002), (0.15, 0.0031)])
def test_point_outside_the_table_fails(first, second):
    print(f"reading outside the table at {first}, {second}")
    index_1, index_2, rows = slice_table.table(LIBRARY, "demo_cell", "Y", "A", "cell_rise")
    with pytest.raises(slice_table.TableError, match="outside"):
        slice_table.interpolate(index_1, index_2, rows, first, second)


def test_missing_arc_cell_or_leakage_fails():
    print("asking for what the library does not hold")
    with pytest.raises(slice_table.TableError, match="no arc B->Y"):
        slice_table.table(LIBRARY, "demo_cell", "Y", "B", "cell_rise")
    with pytest.raises(slice_table.TableError, match="no group"):
        slice_table.table(LIBRARY, "nokit_cell", "Y", "A", "cell_rise")
    with pytest.raises(slice_table.TableError, match="cell_leakage_power"):
        slice_table.leakage(LIBRARY.replace("cell_leakage_power", "leak"), "demo_cell")


def test_values_that_do_not_fit_the_index_fail():
    print("reading a garbled table")
    garbled = LIBRARY.replace('values ("1.0, 2.0", "3.0, 4.0")', 'values ("1.0, 2.0", "3.0")')
    with pytest.raises(slice_table.TableError, match="do not fit"):
        slice_table.table(garbled, "demo_cell", "Y", "A", "cell_rise")


def test_unclosed_group_fails():
    print("reading a cut-off library")
    with pytest.raises(slice_table.TableError, match="not closed"):
        slice_table.table(LIBRARY[:LIBRARY.index("cell_fall")], "demo_cell", "Y", "A", "cell_rise")


def test_missing_library_file_fails(tmp_path, capsys):
    print("running with a missing library")
    status = slice_table.main(["--lib", str(tmp_path / "none.lib")])
    assert status == 1
    assert "no Liberty" in capsys.readouterr().err
