import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import characteristics  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


# READING

def test_values_by_row(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                 "bw_50k,tt,88.9,MHz,schematic\nbw_50k,ss_hot,72.8,MHz,schematic\n")
    assert characteristics.read_values(path) == {"bw_50k": [("tt", 88.9), ("ss_hot", 72.8)]}


@pytest.mark.parametrize("text", ["", "row,where,value\n", "name,corner\nbw,tt\n",
                                  "row,where,value\nbw_50k,tt,fast\n", "row,where,value\nbw_50k,tt,nan\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(str(tmp_path / "none.csv"))


# SPREAD

@pytest.mark.parametrize("entries", [[("tt", 89.0), ("ss_hot", 72.9), ("ff_cold", 104.4)],
                                     [("ff_cold", 104.4), ("ss_hot", 72.9), ("tt", 89.0)]])
def test_spread_in_either_order(entries):
    assert characteristics.spread(entries) == (72.9, 89.0, 104.4)


def test_typical_of_mismatch_row_is_mean_of_its_tt_bounds():
    entries = [("tt, 3sigma of 30 samples", -30.0), ("tt, 3sigma of 30 samples", 28.0),
               ("ss_cold, 3sigma of 30 samples", -37.4), ("ss_cold, 3sigma of 30 samples", 33.6)]
    assert characteristics.spread(entries) == (-37.4, -1.0, 33.6)


def test_samples_at_tt_are_averaged():
    entries = [("tt sample 1", 250.0), ("tt sample 2", 270.0), ("ss_hot sample 19", 256.0)]
    assert characteristics.spread(entries) == (250.0, 260.0, 270.0)


# TABLE

def test_table_needs_every_row():
    values = {"receiver": {"bw_50k": [("tt", 89.0)]}, "core": {}}
    with pytest.raises(characteristics.TableError):
        characteristics.table(values)


def test_table_of_every_row():
    values = {"receiver": {}, "core": {}}
    for row, _, _, _, _, run in characteristics.ROWS:
        values[run][row] = [("tt", 2.0), ("ss_hot", 1.0), ("ff_cold", 3.0)]
    text = characteristics.table(values)
    assert text.count("   * - ") == len(characteristics.ROWS) + 1
    assert "     - 1\n     - 2\n     - 3\n" in text
