import importlib.util
import os
import sys

import numpy as np

HERE = os.path.dirname(__file__)
spec = importlib.util.spec_from_file_location("plots_datapath", os.path.join(HERE, "..", "doc", "plots_datapath.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import datapath  # noqa: E402

SUPPLY = 3.3


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def lay_los(folder, range_name):
    time = np.arange(0, 40e-6, 2e-9)
    scale = datapath.LOS_SCALE[range_name]
    light = np.where(time < 0.52e-6, 2.0, 0.0) * scale
    square = (np.floor(time / 10e-9) % 2)
    output = 1.3 - 0.05 / scale * light * square
    amplitude = np.where(time < 0.72e-6, 0.1, 0.1 * np.exp(-(time - 0.72e-6) / 7e-6))
    los = np.where((time > 0.72e-6) & (amplitude < 0.05), SUPPLY, 0.0)
    time = time + datapath.LIGHT_DELAY
    write(os.path.join(folder, f"los{range_name}.txt"),
          ("time", "v(los)", "v(out)", "v(vddd_board)", "v(xrx.top)", "v(xrx.bottom)"),
          (time, los, output, np.full_like(time, SUPPLY), 1.3 + 0 * time, 1.3 - amplitude))


def lay_rxd(folder):
    time = np.arange(0, 1.6e-6, 0.1e-9)
    bits = np.floor(time / 10e-9) % 2
    write(os.path.join(folder, "rxd_r50_2ua.txt"), ("time", "v(rxd)", "v(out)", "v(vddd_board)"),
          (time + datapath.LIGHT_DELAY, SUPPLY * bits, 1.3 - 0.1 * bits, np.full_like(time, SUPPLY)))


def test_plots_from_known_runs(tmp_path):
    os.makedirs(tmp_path / "los" / "tt")
    os.makedirs(tmp_path / "rxd" / "tt")
    for name in ("50", "10"):
        lay_los(tmp_path / "los" / "tt", name)
    lay_rxd(tmp_path / "rxd" / "tt")
    light, state = plots.los_loop(str(tmp_path / "los" / "tt"), "50")
    # 1 us into the decay the loop reads 2 uA times exp(-1/7), and LOS asserts
    # where TOP less BOTTOM falls to 50 mV, 1 uA
    assert abs(light[0] - 2.0 * np.exp(-1 / 7)) < 0.02
    assert abs(light[np.argmax(state > 0.5)] - 1.0) < 0.05
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 0
    for name in ("plot_los.png", "plot_rxd_eye.png"):
        assert 0 < os.path.getsize(tmp_path / name) < plots.MAX_PNG_BYTES


def test_missing_and_garbled_runs_fail(tmp_path):
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    os.makedirs(tmp_path / "los" / "tt")
    (tmp_path / "los" / "tt" / "los50.txt").write_text("garbled\n1 2\n")
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
