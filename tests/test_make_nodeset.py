import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "make_nodeset.py")
SLICER = ["s%d_n" % stage for stage in range(1, 6)] + ["s%d_p" % stage for stage in range(1, 6)] + [
    "se_load_a", "se_load_b", "dark"]


def write_ic(path, extra=(), drop=()):
    values = {"vdd_bond": 3.3, "out": 1.27, "xrx.xlos.r5": 1.1, "xrx.xdetector.top_tail": 2.2,
              "vdd_board": 3.3, "xrx.xslicer.mid_t4": 1.3, "xrx.xfront.net_12": 0.4}
    for index, name in enumerate(SLICER):
        values["xrx.xslicer." + name] = 1.0 + 0.1 * index
    values["xrx.xslicer.s1_n"] = 1.2
    values["xrx.xslicer.s1_p"] = 1.0
    values.update(dict(extra))
    for name in drop:
        values.pop(name)
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f".ic v({name}) = {value}\n")


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)


def test_nodesets_of_a_known_state(tmp_path):
    write_ic(tmp_path / "dark.ic")
    result = run(tmp_path / "dark.ic", tmp_path / "nodeset.sp")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "nodeset.sp").read_text()
    assert text.startswith("* NODESETS OF RX, WRITTEN BY benches/make_nodeset.py")
    assert ".nodeset v(out)=1.27" in text
    assert ".nodeset v(xrx.xdetector.top_tail)=2.2" in text
    assert ".nodeset v(xrx.xslicer.s1_n)=1.2" in text
    assert ".nodeset v(xrx.xslicer.s1_p)=1" in text
    # board nodes, resistor chains and nets named by position are left to Newton
    for name in ("vdd_board", "mid_t4", "net_12", "xlos.r5"):
        assert name not in text


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run(tmp_path / "none.ic", tmp_path / "nodeset.sp").returncode != 0
    (tmp_path / "garbled.ic").write_text("this is not a wrnodev file\n")
    assert run(tmp_path / "garbled.ic", tmp_path / "nodeset.sp").returncode != 0
    write_ic(tmp_path / "stray.ic", extra={"xother.node": 1.0})
    assert run(tmp_path / "stray.ic", tmp_path / "nodeset.sp").returncode != 0
