import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "check_rules.py")
LINE = re.compile(r"^(\S+) (\S+) x=(\S+) y=(\S+) (\w+)=(\S+)$")

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2 = (134, 0)
METALN = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


# LAYOUTS AND RUNS

def write(path, shapes, children=()):
    """Cell TOP holds shapes {layer: [(x1, y1, x2, y2) in um]}; children are (shapes, x, y) instances."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for number, (child_shapes, x, y) in enumerate(children):
        child = layout.create_cell(f"CHILD{number}")
        for layer, boxes in child_shapes.items():
            for box in boxes:
                child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return str(path)


def run(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, str(path), *options], capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    violations = []
    for line in lines[:-1]:
        rule, layer, x, y, quantity, value = LINE.match(line).groups()
        violations.append({"rule": rule, "layer": layer, "x": float(x), "y": float(y), quantity: value})
    return result, violations


def rules(violations):
    return sorted({violation["rule"] for violation in violations})


def tie(x1, y1, x2, y2):
    return {ACTIV: [(x1, y1, x2, y2)], PSD: [(x1, y1, x2, y2)]}


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def lines(layer, width_a, width_b, gap, run_length):
    """Two vertical lines side by side, staggered so that they run in parallel over run_length."""
    length = run_length + 20
    offset = length - run_length
    return {layer: [(0, 0, width_a, length), (width_a + gap, offset, width_a + gap + width_b, offset + length)]}


# LU.B

@pytest.mark.parametrize("far_edge, passes", [(19.9, True), (20.0, True), (20.1, False)])
def test_latchup_nplus_reach_along_axis(tmp_path, far_edge, passes):
    shapes = merge(tie(-1, 0, 0, 1), {ACTIV: [(10, 0, far_edge, 1)]})
    result, violations = run(write(tmp_path / "reach.gds", shapes))
    assert result.returncode == (0 if passes else 1)
    if not passes:
        assert rules(violations) == ["LU.b"]
        assert violations[0]["x"] == pytest.approx(far_edge)
        assert float(violations[0]["tie_distance"]) == pytest.approx(far_edge, abs=0.001)


@pytest.mark.parametrize("scale, passes", [(0.9995, True), (1.0005, False)])
def test_latchup_nplus_reach_on_diagonal(tmp_path, scale, passes):
    corner_x, corner_y = 12 * scale, 16 * scale  # 19.99 um and 20.01 um from the tie corner
    shapes = merge(tie(-1, -1, 0, 0), {ACTIV: [(corner_x - 1, corner_y - 1, corner_x, corner_y)]})
    result, violations = run(write(tmp_path / "diagonal.gds", shapes))
    assert result.returncode == (0 if passes else 1)
    if not passes:
        assert (violations[0]["x"], violations[0]["y"]) == pytest.approx((corner_x, corner_y))


def test_latchup_long_strip_tied_at_one_end_fails_at_far_end(tmp_path):
    shapes = merge(tie(-2, 0, -1, 1), {ACTIV: [(0, 0, 60, 1)]})
    result, violations = run(write(tmp_path / "strip.gds", shapes))
    assert result.returncode == 1
    assert len(violations) == 1
    assert violations[0]["rule"] == "LU.b"
    assert violations[0]["x"] == pytest.approx(60)
    assert float(violations[0]["tie_distance"]) == pytest.approx(61, abs=0.001)


def test_latchup_nplus_inside_nwell_is_not_counted(tmp_path):
    shapes = {ACTIV: [(0, 0, 60, 1)], NWELL: [(-1, -1, 61, 2)]}
    result, violations = run(write(tmp_path / "nwell.gds", shapes))
    assert result.returncode == 0
    assert violations == []


def test_latchup_pplus_inside_nwell_is_no_tie(tmp_path):
    shapes = merge(tie(-2, 0, -1, 1), {NWELL: [(-3, -1, 0, 2)], ACTIV: [(1, 0, 5, 1)]})
    result, violations = run(write(tmp_path / "ntap.gds", shapes))
    assert result.returncode == 1
    assert violations[0]["tie_distance"] == "none"


def test_latchup_pwell_block_removes_nplus_and_ties(tmp_path):
    blocked = merge(tie(-2, 0, -1, 1), {ACTIV: [(30, 0, 40, 1)], PWELL_BLOCK: [(29, -1, 41, 2)]})
    result, _ = run(write(tmp_path / "blocked_nplus.gds", blocked))
    assert result.returncode == 0

    blocked_tie = merge(tie(-2, 0, -1, 1), {ACTIV: [(1, 0, 5, 1)], PWELL_BLOCK: [(-3, -1, 0, 2)]})
    result, violations = run(write(tmp_path / "blocked_tie.gds", blocked_tie))
    assert result.returncode == 1
    assert violations[0]["tie_distance"] == "none"


def test_latchup_nsd_block_is_not_nplus(tmp_path):
    shapes = merge(tie(-2, 0, -1, 1), {ACTIV: [(30, 0, 40, 1)], NSD_BLOCK: [(29, -1, 41, 2)]})
    result, _ = run(write(tmp_path / "nsd_block.gds", shapes))
    assert result.returncode == 0


def test_latchup_thick_oxide_gate_is_still_nplus(tmp_path):
    shapes = merge(tie(-2, 0, -1, 1), {
        ACTIV: [(18, 0, 22, 1)], GATPOLY: [(20.5, -0.5, 21, 1.5)], THICKGATEOX: [(17, -1, 23, 2)]})
    result, violations = run(write(tmp_path / "gate.gds", shapes))
    assert result.returncode == 1
    assert rules(violations) == ["LU.b"]
    assert violations[0]["x"] == pytest.approx(22)


def test_latchup_counts_shapes_in_subcells(tmp_path):
    strip = {ACTIV: [(0, 0, 30, 1)]}
    result, violations = run(write(tmp_path / "hierarchy.gds", tie(-2, 0, -1, 1), [(strip, 100, 0)]))
    assert result.returncode == 1
    assert violations[0]["x"] == pytest.approx(130)
    assert float(violations[0]["tie_distance"]) == pytest.approx(131, abs=0.001)


# METAL1

@pytest.mark.parametrize("gap, passes", [(0.21, False), (0.219, False), (0.22, True)])
def test_metal1_two_wide_lines(tmp_path, gap, passes):
    result, violations = run(write(tmp_path / "m1.gds", lines(METAL1, 0.4, 0.4, gap, 2)))
    assert result.returncode == (0 if passes else 1)
    if not passes:
        assert rules(violations) == ["M1.e"]
        assert len(violations) == 1
        assert violations[0]["layer"] == "Metal1"
        assert float(violations[0]["space"]) == pytest.approx(gap)
        assert violations[0]["x"] == pytest.approx(0.4 + gap / 2, abs=0.001)


def test_metal1_wide_beside_narrow_line_fails(tmp_path):
    result, violations = run(write(tmp_path / "m1.gds", lines(METAL1, 0.4, 0.2, 0.21, 2)))
    assert result.returncode == 1
    assert rules(violations) == ["M1.e"]


@pytest.mark.parametrize("run_length, passes", [(0.9, True), (1.0, True), (1.001, False)])
def test_metal1_parallel_run(tmp_path, run_length, passes):
    result, violations = run(write(tmp_path / "m1.gds", lines(METAL1, 0.4, 0.4, 0.21, run_length)))
    assert result.returncode == (0 if passes else 1)


@pytest.mark.parametrize("width, passes", [(0.3, True), (0.302, False)])
def test_metal1_line_width(tmp_path, width, passes):
    result, violations = run(write(tmp_path / "m1.gds", lines(METAL1, width, width, 0.21, 2)))
    assert result.returncode == (0 if passes else 1)


def test_metal1_notch_inside_one_shape_fails(tmp_path):
    shapes = {METAL1: [(0, 0, 0.4, 3), (0.61, 0, 1.01, 3), (0, -1, 1.01, 0)]}
    result, violations = run(write(tmp_path / "notch.gds", shapes))
    assert result.returncode == 1
    assert rules(violations) == ["M1.e"]


@pytest.mark.parametrize("gap, passes", [(0.59, False), (0.6, True)])
def test_metal1_wide_plates(tmp_path, gap, passes):
    result, violations = run(write(tmp_path / "m1.gds", lines(METAL1, 12, 12, gap, 12)))
    assert result.returncode == (0 if passes else 1)
    if not passes:
        assert rules(violations) == ["M1.f"]


# METAL2 TO METAL5

@pytest.mark.parametrize("name", METALN)
@pytest.mark.parametrize("gap, passes", [(0.21, False), (0.239, False), (0.24, True)])
def test_metaln_two_wide_lines(tmp_path, name, gap, passes):
    result, violations = run(write(tmp_path / "mn.gds", lines(METALN[name], 0.4, 0.4, gap, 2)))
    assert result.returncode == (0 if passes else 1)
    if not passes:
        assert rules(violations) == [f"M{name[-1]}.e"]
        assert violations[0]["layer"] == name


@pytest.mark.parametrize("name", ["Metal2", "Metal5"])
def test_metaln_wide_beside_narrow_line_fails(tmp_path, name):
    result, violations = run(write(tmp_path / "mn.gds", lines(METALN[name], 0.4, 0.2, 0.23, 2)))
    assert result.returncode == 1
    assert rules(violations) == [f"M{name[-1]}.e"]


@pytest.mark.parametrize("name", ["Metal2", "Metal5"])
@pytest.mark.parametrize("width, run_length, passes", [
    (0.39, 2, True), (0.392, 2, False), (0.4, 1.0, True), (0.4, 1.001, False)])
def test_metaln_width_and_run_limits(tmp_path, name, width, run_length, passes):
    result, violations = run(write(tmp_path / "mn.gds", lines(METALN[name], width, width, 0.23, run_length)))
    assert result.returncode == (0 if passes else 1)


@pytest.mark.parametrize("name", ["Metal2", "Metal5"])
@pytest.mark.parametrize("gap, passes", [(0.59, False), (0.6, True)])
def test_metaln_wide_plates(tmp_path, name, gap, passes):
    result, violations = run(write(tmp_path / "mn.gds", lines(METALN[name], 12, 12, gap, 12)))
    assert result.returncode == (0 if passes else 1)
    if not passes:
        assert rules(violations) == [f"M{name[-1]}.f"]
        assert float(violations[0]["space"]) == pytest.approx(gap)


@pytest.mark.parametrize("name", ["Metal2", "Metal5"])
@pytest.mark.parametrize("width, run_length, passes", [
    (10, 12, True), (10.002, 12, False), (12, 10, True), (12, 10.001, False)])
def test_metaln_plate_width_and_run_limits(tmp_path, name, width, run_length, passes):
    result, violations = run(write(tmp_path / "mn.gds", lines(METALN[name], width, width, 0.59, run_length)))
    assert result.returncode == (0 if passes else 1)
    if not passes:
        assert rules(violations) == [f"M{name[-1]}.f"]


@pytest.mark.parametrize("name", ["Metal2", "Metal5"])
@pytest.mark.parametrize("gap, failed", [(0.4, []), (0.23, ["e"])])
def test_metaln_plates_over_short_run_use_narrow_class(tmp_path, name, gap, failed):
    result, violations = run(write(tmp_path / "mn.gds", lines(METALN[name], 12, 12, gap, 9)))
    assert result.returncode == (1 if failed else 0)
    assert rules(violations) == [f"M{name[-1]}.{suffix}" for suffix in failed]


# TOPMETAL2

@pytest.mark.parametrize("gap, passes", [(4.9, False), (4.999, False), (5.0, True)])
def test_topmetal2_wide_lines(tmp_path, gap, passes):
    result, violations = run(write(tmp_path / "tm2.gds", lines(TOPMETAL2, 6, 6, gap, 60)))
    assert result.returncode == (0 if passes else 1)
    if not passes:
        assert rules(violations) == ["TM2.bR"]
        assert violations[0]["layer"] == "TopMetal2"
        assert float(violations[0]["space"]) == pytest.approx(gap)


def test_topmetal2_short_run_passes(tmp_path):
    result, violations = run(write(tmp_path / "tm2.gds", lines(TOPMETAL2, 6, 6, 3, 40)))
    assert result.returncode == 0


@pytest.mark.parametrize("width, run_length, passes", [
    (5, 60, True), (5.002, 60, False), (6, 50, True), (6, 50.001, False)])
def test_topmetal2_width_and_run_limits(tmp_path, width, run_length, passes):
    result, violations = run(write(tmp_path / "tm2.gds", lines(TOPMETAL2, width, width, 4.9, run_length)))
    assert result.returncode == (0 if passes else 1)


# INPUT ERRORS

def assert_refused(result):
    assert result.returncode not in (0, 1)
    assert "check_rules:" in result.stderr
    assert "violations" not in result.stdout


def test_missing_file_is_refused(tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert_refused(result)
    assert "no such file" in result.stderr


def test_garbled_bytes_are_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes((step * 131 + 7) % 256 for step in range(4096)))
    result, _ = run(path)
    assert_refused(result)


def test_truncated_gds_is_refused(tmp_path):
    path = write(tmp_path / "whole.gds", lines(METAL1, 0.4, 0.4, 0.21, 2))
    data = open(path, "rb").read()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[:len(data) * 2 // 3])
    result, _ = run(truncated)
    assert_refused(result)


def test_empty_layout_is_refused(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result, _ = run(path)
    assert_refused(result)
    assert "no top cell" in result.stderr


def test_empty_top_cell_is_refused(tmp_path):
    result, _ = run(write(tmp_path / "blank.gds", {}))
    assert_refused(result)


def test_several_tops_need_a_choice(tmp_path):
    layout = db.Layout()
    for name in ("FIRST", "SECOND"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 400, 2000))
    path = tmp_path / "tops.gds"
    layout.write(str(path))
    result, _ = run(path)
    assert_refused(result)
    assert "--top" in result.stderr

    result, _ = run(path, "--top", "SECOND")
    assert result.returncode == 0
    assert "SECOND" in result.stdout


def test_unknown_top_is_refused(tmp_path):
    result, _ = run(write(tmp_path / "named.gds", lines(METAL1, 0.4, 0.4, 0.22, 2)), "--top", "MISSING")
    assert_refused(result)
    assert "MISSING" in result.stderr
