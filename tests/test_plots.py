import importlib.util
import os
import shutil

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")

spec = importlib.util.spec_from_file_location("plots", os.path.join(HERE, "..", "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

STEP_NAMES = ("time", "v(out)", "v(light)")


def case(name):
    return os.path.join(CASES, name)


def lay_run(runs, bench, corner, source, name):
    folder = os.path.join(runs, bench, corner)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(case(source), os.path.join(folder, name))
    return folder


# COLUMN READER

TRANSFER_NAMES = ("v-sweep", "v(out)")


def test_transfer_file_gives_its_columns():
    level, out = plots.read_columns(case("plots_transfer_ok.txt"), TRANSFER_NAMES)
    assert np.array_equal(level, np.arange(11.0))
    assert out == pytest.approx(1.29 - 0.047 * np.arange(11.0))


def test_step_file_gives_its_columns():
    time, out, light = plots.read_columns(case("wrdata_ok.txt"), STEP_NAMES, min_rows=2)
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert out == pytest.approx([1.0, 0.95, 0.9])
    assert light == pytest.approx([0, 1, 1])


@pytest.mark.parametrize("name, names, message", [
    ("no_such_file.txt", TRANSFER_NAMES, "no such file"),
    ("plots_empty.txt", TRANSFER_NAMES, "fewer than 2 rows"),
    ("plots_transfer_header_only.txt", TRANSFER_NAMES, "fewer than 2 rows"),
    ("plots_transfer_garbled.txt", TRANSFER_NAMES, "not a number"),
    ("plots_transfer_headerless.txt", TRANSFER_NAMES, "header is"),
    ("wrdata_header_only.txt", STEP_NAMES, "fewer than 2 rows"),
    ("wrdata_garbled.txt", STEP_NAMES, "not a number"),
    ("wrdata_short_row.txt", STEP_NAMES, "2 fields"),
    ("wrdata_nan.txt", STEP_NAMES, "nan"),
    ("plots_transfer_ok.txt", STEP_NAMES, "header is"),
    ("wrdata_ok.txt", TRANSFER_NAMES, "header is"),
])
def test_bad_file_fails_naming_it(name, names, message):
    with pytest.raises(plots.PlotError, match=message) as raised:
        plots.read_columns(case(name), names, min_rows=2)
    assert name in str(raised.value)


# BENCH READERS

def test_transfer_run_is_read(tmp_path):
    lay_run(str(tmp_path), "transfer", "tt", "plots_transfer_ok.txt", "transfer50.txt")
    level, out = plots.read_transfer(str(tmp_path), "tt", 50)
    assert len(level) == 11 and out[-1] == pytest.approx(0.82)


def test_sweep_that_stopped_early_fails(tmp_path):
    lay_run(str(tmp_path), "transfer", "tt", "plots_transfer_short.txt", "transfer50.txt")
    with pytest.raises(plots.PlotError, match="sweep runs from 0 to 6"):
        plots.read_transfer(str(tmp_path), "tt", 50)


def test_missing_run_folder_is_named(tmp_path):
    lay_run(str(tmp_path), "transfer", "tt", "plots_transfer_ok.txt", "transfer50.txt")
    with pytest.raises(plots.PlotError, match=r"transfer[/\\]ss_hot: no run folder"):
        plots.read_transfer(str(tmp_path), "ss_hot", 50)


def test_missing_data_file_is_named(tmp_path):
    lay_run(str(tmp_path), "transfer", "tt", "plots_transfer_ok.txt", "transfer50.txt")
    with pytest.raises(plots.PlotError, match=r"transfer10\.txt: no such file"):
        plots.read_transfer(str(tmp_path), "tt", 10)


def test_no_runs_draw_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert list(out.iterdir()) == []
