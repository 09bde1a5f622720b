import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings  # noqa: E402


# SUMMARY LINE

def test_figures_of_summary_line():
    text = "noise\nzero ff_hot: dvout0_mv=14.683, margin_tia_mv=-2.5e1\nNot a sign-off.\n"
    figures = crossings.parse_figures(text, "zero", "ff_hot")
    assert figures == {"zero.dvout0_mv": 14.683, "zero.margin_tia_mv": -25.0}


def test_other_corner_is_not_read():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("zero tt: dvout0_mv=1.0\n", "zero", "ff_hot")


def test_spread_of_repeated_figure():
    figures = crossings.parse_figures("ac tt: f3db=7.25e+07..1.78e+08, bw50_mhz=73.1", "ac", "tt")
    assert figures == {"ac.f3db": (7.25e7, 1.78e8), "ac.bw50_mhz": 73.1}


@pytest.mark.parametrize("line", ["zero tt: dvout0_mv=1..", "zero tt: dvout0_mv=1..2..3", "zero tt: dvout0_mv=nan", "zero tt: dvout0_mv=", "zero tt: 3.0"])
def test_garbled_figure_fails(line):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(line, "zero", "tt")


# LIMITS

@pytest.mark.parametrize("value, status", [(59.9, "MISS"), (60.0, "met"), (61.0, "met")])
def test_lower_limit(value, status):
    assert crossings.judge(value, {"min": 60}) == status


@pytest.mark.parametrize("value, status", [(-51, "MISS"), (-49, "met"), (49, "met"), (51, "MISS")])
def test_window(value, status):
    assert crossings.judge(value, {"min": -50, "max": 50}) == status


@pytest.mark.parametrize("spread, status", [((59.0, 70.0), "MISS"), ((61.0, 70.0), "met"),
                                            ((-60.0, 10.0), "MISS"), ((-10.0, 60.0), "MISS")])
def test_spread_judged_on_both_ends(spread, status):
    row = {"min": 60} if spread[1] == 70.0 else {"min": -50, "max": 50}
    assert crossings.judge(spread, row) == status


def test_rows_follow_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "bw"\nfigure = "ac.bw_mhz"\nmin = 60\n')
    (tmp_path / "top.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "m"\nfigure = "zero.m_mv"\nmin = 0\n')
    names = [row["name"] for row in crossings.load_rows("top.toml")]
    assert names == ["bw", "m"]


def test_missing_or_garbled_config_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.load_rows(str(tmp_path / "none.toml"))
    (tmp_path / "bad.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(crossings.CrossingError):
        crossings.load_rows(str(tmp_path / "bad.toml"))


def test_table_marks_miss_and_needs_figures():
    rows = [{"name": "bw50", "figure": "ac.bw50_mhz", "min": 60, "unit": "MHz"}]
    text = crossings.table({"ff_hot": {"ac.bw50_mhz": 57.0}, "tt": {"ac.bw50_mhz": 97.0}}, rows)
    assert "ff_hot" in text and "MISS" in text and text.count("met") == 1
    with pytest.raises(crossings.CrossingError):
        crossings.table({"tt": {"zero.dvout0_mv": 1.0}}, rows)
