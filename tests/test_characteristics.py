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


# LIMITS

@pytest.mark.parametrize("entry, text", [({"name": "a", "min": 40}, ">= 40"),
                                         ({"name": "a", "max": 15}, "<= 15"),
                                         ({"name": "a", "min": 4.85, "max": 5.15}, "4.85 to 5.15"),
                                         ({"name": "a", "min": 60, "stretch": True}, ">= 60 stretch"),
                                         ({"name": "a", "max": 0, "corners": ["tt"]}, "<= 0 at tt"),
                                         ({"name": "a", "max": 1, "corners": list(characteristics.CORNERS)}, "<= 1")])
def test_limit_text(entry, text):
    assert characteristics.limit_text(entry) == text


@pytest.mark.parametrize("entry", [{"name": "a"}, {"name": "a", "min": "40"}, {"name": "a", "max": True}])
def test_limit_text_garbled_fails(entry):
    with pytest.raises(characteristics.TableError):
        characteristics.limit_text(entry)


def test_limits_follow_include(tmp_path):
    limits = write(tmp_path / "a.limits.toml", '[[spec]]\nname = "bw"\nfigure = "ac.bw"\nmin = 40\n')
    config = write(tmp_path / "a.toml", f'include = "{limits}"\n[[spec]]\nname = "own"\nfigure = "x.y"\nmax = 3\n')
    assert characteristics.read_limits(config) == {"bw": ">= 40", "own": "<= 3"}


@pytest.mark.parametrize("text", ["[[spec]\nname = 1\n", '[[spec]]\nfigure = "ac.bw"\nmin = 1\n'])
def test_garbled_limits_fail(tmp_path, text):
    with pytest.raises(characteristics.TableError):
        characteristics.read_limits(write(tmp_path / "a.toml", text))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(characteristics.TableError):
        characteristics.read_limits(str(tmp_path / "none.toml"))


def test_project_configurations_are_all_in_the_table():
    root = os.path.join(os.path.dirname(__file__), "..")
    cwd = os.getcwd()
    os.chdir(root)
    try:
        limits = {run: characteristics.read_limits(f"signoff/{run}.toml") for run in characteristics.RUNS}
    finally:
        os.chdir(cwd)
    listed = {(run, row) for rows, _, _, _, _, run in characteristics.ROWS for row in rows}
    assert {(run, row) for run in limits for row in limits[run]} == listed


# TABLE

def every_row(values):
    limits = {run: {} for run in characteristics.RUNS}
    for rows, _, _, _, _, run in characteristics.ROWS:
        values[run].setdefault(rows[0], [("tt", 2.0), ("ss_hot", 1.0), ("ff_cold", 3.0)])
        for row in rows:
            limits[run][row] = ">= 0"
    return values, limits


def test_table_needs_every_row():
    _, limits = every_row({run: {} for run in characteristics.RUNS})
    values = {run: {} for run in characteristics.RUNS}
    values["receiver"]["bw_50k"] = [("tt", 89.0)]
    with pytest.raises(characteristics.TableError):
        characteristics.table(values, limits)


def test_table_fails_on_a_row_it_does_not_list():
    values, limits = every_row({run: {} for run in characteristics.RUNS})
    limits["core"]["new_row"] = "<= 1"
    with pytest.raises(characteristics.TableError):
        characteristics.table(values, limits)


def test_table_of_every_row():
    values, limits = every_row({run: {} for run in characteristics.RUNS})
    text = characteristics.table(values, limits)
    assert text.count("   * - ") == len(characteristics.ROWS) + 1
    assert "     - >= 0\n     - 1\n     - 2\n     - 3\n" in text
    assert "     - >= 0; >= 0\n" in text


def test_main_fails_without_a_runs_values(tmp_path, capsys):
    out = tmp_path / "characteristics.inc"
    others = []
    for run in ("receiver", "core", "bias"):
        others += [f"--{run}", write(tmp_path / f"{run}.csv", "row,where,value\nbw_50k,tt,88.9\n")]
    assert characteristics.main(others + ["--tia", str(tmp_path / "none.csv"), "--out", str(out)]) == 1
    assert "none.csv: no such file" in capsys.readouterr().err
    assert not out.exists()
