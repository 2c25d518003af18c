"""The datasheet's table generator and plot script on good, unequal and broken inputs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_worst_sample_is_the_largest_in_either_order(tmp_path):
    for order in ([1.2, 3.4], [3.4, 1.2]):
        lines = [f"spacing,tt range_b=0 sample {k + 1},{v},deg,schematic" for k, v in enumerate(order)]
        values, units = datasheet_table.read_values(write_values(tmp_path, lines))
        cells = datasheet_table.entry_line(values, units, "spacing", "spacing", 0, "at most 4")
        assert cells[1:4] == ["3.4", "3.4", "3.4"]


def test_min_typ_max_over_corners(tmp_path):
    lines = ["freq_a,tt range_b=0,1.89,GHz,schematic", "freq_a,ss_cold range_b=0,1.93,GHz,schematic",
             "freq_a,ff_hot range_b=0,1.87,GHz,schematic", "freq_b,tt range_b=1,1.38,GHz,schematic"]
    values, units = datasheet_table.read_values(write_values(tmp_path, lines))
    cells = datasheet_table.entry_line(values, units, "f", "freq_a", 0, "1.8 to 2.2")
    assert cells[1:5] == ["1.87", "1.89", "1.93", "GHz"]
    assert cells[6] == "tt, ss_cold, ff_hot"


def test_model_rows_are_marked_model(tmp_path):
    lines = ["model_freq,tt,2.1,%,schematic"]
    values, units = datasheet_table.read_values(write_values(tmp_path, lines))
    assert datasheet_table.entry_line(values, units, "m", "model_freq", None, "at most 3")[-1] == "model"


@pytest.mark.parametrize("lines", [
    ["freq_a,nowhere range_b=0,1.89,GHz,schematic"],
    ["freq_a,tt range_b=0,fast,GHz,schematic"],
])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write_values(tmp_path, lines))


def test_missing_row_and_file_fail(tmp_path):
    values, units = datasheet_table.read_values(write_values(tmp_path, ["freq_a,tt range_b=0,1.89,GHz,schematic"]))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.entry_line(values, units, "f", "freq_b", 1, "1.25 to 1.55")
    assert datasheet_table.main(["--values", str(tmp_path / "none.csv"), "--run-name", "x",
                                 "--out", str(tmp_path / "t.rst")]) == 1


def test_plots_refuse_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/datasheet_plots.py"), "--signoff",
                           str(tmp_path / "none"), "--run-name", "test", "--out", str(tmp_path / "plots")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "plots").exists() or not any((tmp_path / "plots").iterdir())
