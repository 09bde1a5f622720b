import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import slicer  # noqa: E402


def test_first_order_slope_at_70_mhz():
    # 100 mV p-p through 70 MHz crosses its middle at 22 mV/ns
    assert slicer.first_order_slope(0.1, 70e6) == pytest.approx(0.05 * 2 * math.pi * 70e6)
    assert slicer.first_order_slope(0.1, 70e6) * 1e-9 == pytest.approx(0.022, abs=0.0005)


def test_crossing_slope_of_a_first_order_edge():
    time = np.linspace(0, 50e-9, 50001)
    tau = 1 / (2 * math.pi * 70e6)
    output = 1.3 - 0.1 * (1 - np.exp(-time / tau))
    slope = slicer.crossing_slope(time, output, 1.25)
    assert slope == pytest.approx(slicer.first_order_slope(0.1, 70e6), rel=1e-3)


def test_crossing_slope_needs_a_crossing():
    with pytest.raises(slicer.SlicerError):
        slicer.crossing_slope([0, 1e-9, 2e-9], [1.3, 1.3, 1.3], 1.25)
    with pytest.raises(slicer.SlicerError):
        slicer.crossing_slope([0, 1e-9], [1.3], 1.25)


def test_duty_cycle_distortion_size_and_sign():
    # the design review's case: 10 mV at 19 mV/ns moves each edge 0.53 ns, 1.05 ns in all
    assert slicer.duty_cycle_distortion(0.010, 19e6) == pytest.approx(1.053e-9, rel=1e-3)
    assert slicer.duty_cycle_distortion(-0.010, 19e6) == pytest.approx(-1.053e-9, rel=1e-3)
    with pytest.raises(slicer.SlicerError):
        slicer.duty_cycle_distortion(0.01, 0)


def test_threshold_sigma_weights():
    assert slicer.threshold_sigma(2.0, 0.0, 0.0) == pytest.approx(1.0)
    assert slicer.threshold_sigma(0.0, 0.0, 1.0) == pytest.approx(1.0)
    assert slicer.threshold_sigma(2.0, 2.0, 1.0) == pytest.approx(math.sqrt(3.0))
    with pytest.raises(slicer.SlicerError):
        slicer.threshold_sigma(-1.0, 0.0, 0.0)
