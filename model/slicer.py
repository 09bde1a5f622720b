import math

import numpy as np


class SlicerError(Exception):
    pass


def first_order_slope(amplitude, bandwidth):
    """Slope of a first-order edge of p-p `amplitude` where it crosses its middle, V/s."""
    if amplitude <= 0 or bandwidth <= 0:
        raise SlicerError("amplitude and bandwidth must be positive")
    return 0.5 * amplitude * 2 * math.pi * bandwidth


def crossing_slope(time, output, level):
    """Mean magnitude of OUT's slope where it crosses `level`, V/s."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.shape != output.shape or time.size < 2:
        raise SlicerError("time and output must be equal arrays of two or more samples")
    above = output > level
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    if crossings.size == 0:
        raise SlicerError(f"output never crosses {level:.4g} V")
    slopes = np.abs(np.diff(output)[crossings] / np.diff(time)[crossings])
    return float(np.mean(slopes))


def duty_cycle_distortion(threshold_error, slope):
    """Widening of a one's pulse when the threshold sits `threshold_error` above the eye's centre.

    OUT falls for a one, so a high threshold is crossed early on the falling
    edge and late on the rising one: each edge moves by error / slope, and
    the pulse widens by twice that.
    """
    if slope <= 0:
        raise SlicerError("slope must be positive")
    return 2 * threshold_error / slope


def threshold_sigma(top, bottom, slicer):
    """Sigma of the decision level from the detectors' and the slicer's own offsets.

    The midpoint takes half of each detector's error; the slicer's offset
    counts in full.
    """
    if min(top, bottom, slicer) < 0:
        raise SlicerError("sigmas cannot be negative")
    return math.sqrt(0.25 * top ** 2 + 0.25 * bottom ** 2 + slicer ** 2)
