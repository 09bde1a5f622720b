#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (PRBS_BIT, PRBS_BITS, PRBS_PREAMBLE, PRBS_START,  # noqa: E402
                     MeasureError, column, prbs7, read_table)

# the rx benches' light starts after a power-up of this length, seconds
LIGHT_DELAY = 40e-6

# logic levels, as shares of the board's VDDD
LOGIC_HIGH = 0.6
LOGIC_LOW = 0.4


# LOGIC SIGNALS

def crossing_time(time, signal, index, level):
    """Time where signal crosses level between samples index and index + 1."""
    low, high = signal[index], signal[index + 1]
    share = 0.5 if high == low else (level - low) / (high - low)
    return float(time[index] + share * (time[index + 1] - time[index]))


def logic_edges(time, signal, supply):
    """Edges of a CMOS signal as (time of its half-supply crossing, +1 or -1).

    A level counts once it passes 60 % (high) or 40 % (low) of the supply,
    so ringing inside that band is not an edge. The first state is not an
    edge.
    """
    if len(time) != len(signal) or len(time) != len(supply):
        raise MeasureError("time, signal and supply differ in length")
    offset = signal - 0.5 * supply
    share = np.where(supply > 0, signal / np.where(supply > 0, supply, 1), 0.5)
    state = None
    edges = []
    for index in range(len(time)):
        new = 1 if share[index] > LOGIC_HIGH else 0 if share[index] < LOGIC_LOW else state
        if state is not None and new != state:
            back = index
            while back > 0 and not (offset[back - 1] < 0 <= offset[back] or offset[back] <= 0 < offset[back - 1]):
                back -= 1
            if back == 0:
                raise MeasureError(f"edge at {time[index]:.4g} s without a half-supply crossing")
            edges.append((crossing_time(time, offset, back - 1, 0.0), 1 if new else -1))
        state = new
    return edges


def logic_state(time, signal, supply, at):
    """1 or 0 for a CMOS signal at the given time, from 50 % of the supply."""
    value = float(np.interp(at, time, signal))
    return 1 if value > 0.5 * float(np.interp(at, time, supply)) else 0


def transition_times(time, signal, supply, edges):
    """10 to 90 % time of each edge, from the crossings nearest its middle."""
    result = []
    for when, direction in edges:
        centre = int(np.searchsorted(time, when))
        level = float(np.interp(when, time, supply))
        low, high = 0.1 * level, 0.9 * level
        first, second = (low, high) if direction > 0 else (high, low)
        start = _crossing_before(time, signal, centre, first, direction)
        stop = _crossing_after(time, signal, centre, second, direction)
        result.append(stop - start)
    return result


def _crossing_before(time, signal, centre, level, direction):
    index = min(centre, len(time) - 1)
    while index > 0:
        if (signal[index - 1] - level) * direction <= 0 < (signal[index] - level) * direction:
            return crossing_time(time, signal, index - 1, level)
        index -= 1
    raise MeasureError(f"no {level:.3g} V crossing before {time[centre]:.4g} s")


def _crossing_after(time, signal, centre, level, direction):
    index = max(centre - 1, 0)
    while index < len(time) - 1:
        if (signal[index] - level) * direction < 0 <= (signal[index + 1] - level) * direction:
            return crossing_time(time, signal, index, level)
        index += 1
    raise MeasureError(f"no {level:.3g} V crossing after {time[centre - 1]:.4g} s")


# DECISIONS

def bit_errors(time, rxd, supply, start, bit_period, bits, phases=20, latencies=4):
    """Errors of RXD (high for a one) at the best phase of a fixed clock.

    The clock samples at start + (n + latency) * bit_period + phase for every
    whole latency below `latencies` and `phases` phases a bit. Returns
    (errors, latency plus phase in seconds).
    """
    stop = start + (len(bits) + latencies) * bit_period
    if time[0] > start or time[-1] < stop:
        raise MeasureError("record does not cover the pattern and its latency")
    expected = np.array(bits, dtype=bool)
    best = None
    for latency in range(latencies):
        for phase_index in range(phases):
            delay = (latency + (phase_index + 0.5) / phases) * bit_period
            at = start + np.arange(len(bits)) * bit_period + delay
            received = np.interp(at, time, rxd) > 0.5 * np.interp(at, time, supply)
            errors = int(np.count_nonzero(received != expected))
            if best is None or errors < best[0]:
                best = (errors, delay)
    return best


def eye_centre(time, output, start, bit_period, bits, phases=20):
    """Centre of OUT's eye (a one makes OUT low) at its widest phase.

    Returns (centre, opening), the midpoint between the lowest zero and the
    highest one sample and their distance, at the phase where that distance
    is largest.
    """
    stop = start + len(bits) * bit_period
    if time[0] > start or time[-1] < stop:
        raise MeasureError("record does not cover the pattern")
    ones = np.array(bits, dtype=bool)
    if ones.all() or not ones.any():
        raise MeasureError("pattern needs ones and zeros")
    best = None
    for phase_index in range(phases):
        at = start + (np.arange(len(bits)) + (phase_index + 0.5) / phases) * bit_period
        samples = np.interp(at, time, output)
        lowest_zero = float(np.min(samples[~ones]))
        highest_one = float(np.max(samples[ones]))
        opening = lowest_zero - highest_one
        if best is None or opening > best[1]:
            best = (0.5 * (lowest_zero + highest_one), opening)
    return best


def duty_cycle_distortion(edges, bit_period, start, stop):
    """Half the difference between the mean width errors of high and low pulses.

    A pulse between two edges inside [start, stop] is n whole bits long; its
    error is its width less n bit periods. Positive when ones are stretched,
    and then equal to the widening of a high pulse, twice the shift of each
    edge.
    """
    inside = [(when, direction) for when, direction in edges if start <= when <= stop]
    high, low = [], []
    for (first, direction), (second, _) in zip(inside, inside[1:]):
        width = second - first
        error = width - max(1, round(width / bit_period)) * bit_period
        (high if direction > 0 else low).append(error)
    if not high or not low:
        raise MeasureError("too few RXD pulses for the duty cycle")
    return 0.5 * (float(np.mean(high)) - float(np.mean(low)))


# LOSS OF SIGNAL

def level_at(time, signal, when):
    return float(np.interp(when, time, signal))


def first_edge(edges, direction, after, before=None):
    for when, sign in edges:
        if sign == direction and when >= after and (before is None or when <= before):
            return when
    return None


# BENCH ENTRY POINTS

def supply_column(table, path):
    return column(table, "v(vddd_board)", path)


def run_rxd(folder):
    pattern = prbs7(PRBS_PREAMBLE + PRBS_BITS)
    start = PRBS_START + PRBS_PREAMBLE * PRBS_BIT
    total = 0
    worst_edge = 0.0
    for case in RXD_CASES:
        path = os.path.join(folder, f"rxd_{case}.txt")
        table = read_table(path)
        time = column(table, "time", path) - LIGHT_DELAY
        rxd = column(table, "v(rxd)", path)
        supply = supply_column(table, path)
        errors, delay = bit_errors(time, rxd, supply, start, PRBS_BIT, pattern[PRBS_PREAMBLE:])
        edges = logic_edges(time, rxd, supply)
        edges = [edge for edge in edges if edge[0] >= start]
        if not edges:
            raise MeasureError(f"{path}: RXD has no edge in the pattern")
        edge = max(transition_times(time, rxd, supply, edges))
        print(f"errors_{case} = {errors}")
        print(f"delay_{case}_ns = {delay * 1e9:.2f}")
        print(f"edge_{case}_ns = {edge * 1e9:.3f}")
        total += errors
        worst_edge = max(worst_edge, edge)
    print(f"errors = {total}")
    print(f"edge_ns = {worst_edge * 1e9:.3f}")


RXD_CASES = ("r50_2ua", "r10_10ua", "r50_full", "r10_full")

# threshold bench: the eye and RXD's pulses are read over these bits
THRESHOLD_FIRST_BIT = 20
THRESHOLD_BITS = 40
THRESHOLD_UA = 2.0
# seconds: the end of the data, the triangle along which RXD switches at the
# slicer's threshold, and the start of the rising amplitude
THRESHOLD_DARK = 620e-9
THRESHOLD_TRIANGLE = (640e-9, 1060e-9)
THRESHOLD_RAMP = 12e-6


def los_crossings(time, amplitude, los, supply, dark_at, ramp_at):
    """LOS's assert after the light stops and its deassert on the rising amplitude.

    Returns (assert time, deassert time, TOP less BOTTOM at each).
    """
    edges = logic_edges(time, los, supply)
    asserted = first_edge(edges, 1, dark_at, ramp_at)
    if asserted is None:
        raise MeasureError(f"LOS did not assert between {dark_at:.3g} and {ramp_at:.3g} s")
    deasserted = first_edge(edges, -1, ramp_at)
    if deasserted is None:
        raise MeasureError(f"LOS did not deassert after {ramp_at:.3g} s")
    return (asserted, deasserted, level_at(time, amplitude, asserted),
            level_at(time, amplitude, deasserted))


def light_scale(time, output, amplitude, window, light_ua):
    """OUT's swing per uA of light, and what TOP less BOTTOM holds beyond that swing.

    Over the window the light has p-p `light_ua`, and OUT's swing is the
    distance between its 10th and 90th percentiles in time, the two levels
    without the overshoot of single edges. The detectors' excess over that
    swing is taken as an offset, so a level in TOP less BOTTOM is (level -
    excess) divided by the swing per uA in light.
    """
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples between {start:.3g} and {stop:.3g} s")
    grid = np.linspace(start, stop, 2001)
    levels = np.interp(grid, time, output)
    swing = float(np.percentile(levels, 90) - np.percentile(levels, 10))
    if swing <= 0:
        raise MeasureError("OUT does not swing under light")
    excess = float(np.mean(amplitude[inside])) - swing
    return swing / light_ua, excess


def slicer_threshold(time, output, edges, window):
    """OUT where RXD switches along a slow triangle: the mean of its two crossings.

    The triangle's falling and rising halves cross the threshold with equal
    and opposite slopes, so an equal delay of either edge cancels in the mean.
    """
    inside = [(when, sign) for when, sign in edges if window[0] <= when <= window[1]]
    if [sign for _, sign in inside] != [1, -1]:
        raise MeasureError(f"RXD must rise once and fall once along the triangle, found {len(inside)} edges")
    return 0.5 * (level_at(time, output, inside[0][0]) + level_at(time, output, inside[1][0]))


def run_threshold(folder):
    path = os.path.join(folder, "threshold.txt")
    table = read_table(path)
    time = column(table, "time", path) - LIGHT_DELAY
    output = column(table, "v(out)", path)
    pattern = prbs7(PRBS_PREAMBLE + PRBS_BITS)
    start = PRBS_START + THRESHOLD_FIRST_BIT * PRBS_BIT
    bits = pattern[THRESHOLD_FIRST_BIT:THRESHOLD_FIRST_BIT + THRESHOLD_BITS]
    stop = start + len(bits) * PRBS_BIT
    if stop > THRESHOLD_DARK:
        raise MeasureError("the eye's bits run past the end of the data")
    centre, opening = eye_centre(time, output, start, PRBS_BIT, bits)
    inside = (time >= start) & (time <= stop)
    top = column(table, "v(top)", path)
    bottom = column(table, "v(bottom)", path)
    midpoint = float(np.mean(0.5 * (top + bottom)[inside]))
    supply = supply_column(table, path)
    edges = logic_edges(time, column(table, "v(rxd)", path), supply)
    dcd = duty_cycle_distortion(edges, PRBS_BIT, start, stop + 2 * PRBS_BIT)
    threshold = slicer_threshold(time, output, edges, THRESHOLD_TRIANGLE)
    print(f"eye_opening_mv = {opening * 1e3:.2f}")
    print(f"midpoint_error_mv = {(midpoint - centre) * 1e3:.3f}")
    print(f"error_mv = {(threshold - centre) * 1e3:.3f}")
    print(f"dcd_ns = {abs(dcd) * 1e9:.3f}")

    amplitude = top - bottom
    volts_per_ua, excess = light_scale(time, output, amplitude, (start, stop), THRESHOLD_UA)
    _, _, assert_v, deassert_v = los_crossings(time, amplitude, column(table, "v(los)", path), supply,
                                              THRESHOLD_TRIANGLE[1], THRESHOLD_RAMP)
    assert_ua = (assert_v - excess) / volts_per_ua
    deassert_ua = (deassert_v - excess) / volts_per_ua
    print(f"detector_excess_mv = {excess * 1e3:.3f}")
    print(f"assert50_ua = {assert_ua:.4f}")
    print(f"deassert50_ua = {deassert_ua:.4f}")
    print(f"hysteresis = {deassert_ua / assert_ua:.4f}")


# los bench, seconds: the weak light's start, its reading window, the
# start of the dark and of the rising amplitude; and its weak light in uA p-p
LOS_START = 20e-9
LOS_WINDOW = (350e-9, 510e-9)
LOS_DARK = 720e-9
LOS_RAMP = 30e-6
LOS_WEAK_UA = {"50": 2.0, "10": 10.0}
LOS_SCALE = {"50": 1, "10": 5}
# RXD's answer to the last light edge is not an edge after the dark, and the
# dark ends where the rising amplitude starts
LOS_RXD_GUARD = 30e-9
HYSTERESIS_CENTRE = 1.45


def worst_hysteresis(values):
    """The hysteresis farthest from the centre of its window."""
    if not values:
        raise MeasureError("no hysteresis to judge")
    return max(values, key=lambda value: abs(value - HYSTERESIS_CENTRE))


def run_los(folder):
    times = {"assert": [], "deassert": []}
    hysteresis = []
    high_at_weak = 0
    rxd_edges = 0
    for range_name in ("50", "10"):
        path = os.path.join(folder, f"los{range_name}.txt")
        table = read_table(path)
        time = column(table, "time", path) - LIGHT_DELAY
        supply = supply_column(table, path)
        los = column(table, "v(los)", path)
        amplitude = column(table, "v(xrx.top)", path) - column(table, "v(xrx.bottom)", path)
        volts_per_ua, excess = light_scale(time, column(table, "v(out)", path), amplitude, LOS_WINDOW,
                                           LOS_WEAK_UA[range_name])
        high = logic_state(time, los, supply, LOS_WINDOW[1])
        high_at_weak += high
        edges = logic_edges(time, los, supply)
        cleared = first_edge(edges, -1, LOS_START, LOS_DARK)
        if cleared is None:
            raise MeasureError(f"{path}: LOS never deasserted under light")
        asserted, deasserted, assert_v, deassert_v = los_crossings(time, amplitude, los, supply, LOS_DARK, LOS_RAMP)
        assert_ua = (assert_v - excess) / volts_per_ua
        deassert_ua = (deassert_v - excess) / volts_per_ua
        light_ua = level_at(time, column(table, "v(envelope)", path), deasserted) * 1e6 * LOS_SCALE[range_name]
        after_dark = [edge for edge in logic_edges(time, column(table, "v(rxd)", path), supply)
                      if LOS_DARK + LOS_RXD_GUARD < edge[0] < LOS_RAMP]
        rxd_edges += len(after_dark)
        times["deassert"].append(cleared - LOS_START)
        times["assert"].append(asserted - LOS_DARK)
        hysteresis.append(deassert_ua / assert_ua)
        print(f"high_at_weak{range_name} = {high}")
        print(f"deassert{range_name}_us = {(cleared - LOS_START) * 1e6:.4f}")
        print(f"assert{range_name}_after_full_us = {(asserted - LOS_DARK) * 1e6:.4f}")
        print(f"detector_excess{range_name}_mv = {excess * 1e3:.3f}")
        print(f"assert{range_name}_ua = {assert_ua:.4f}")
        print(f"deassert{range_name}_ua = {deassert_ua:.4f}")
        print(f"deassert{range_name}_light_ua = {light_ua:.4f}")
        print(f"hysteresis{range_name} = {deassert_ua / assert_ua:.4f}")
        print(f"rxd_edges_after_dark{range_name} = {len(after_dark)}")
    print(f"high_at_weak = {high_at_weak}")
    print(f"assert_us = {max(times['assert']) * 1e6:.4f}")
    print(f"deassert_us = {max(times['deassert']) * 1e6:.4f}")
    print(f"hysteresis = {worst_hysteresis(hysteresis):.4f}")
    print(f"rxd_edges_after_dark = {rxd_edges}")


# acquire bench, seconds: the RANGE edges, the window that sets the clock's
# phase before them, and the supply level from which LOS must read high
ACQUIRE_EDGES = (1.0e-6, 3.5e-6)
ACQUIRE_PHASE_WINDOW = (0.4e-6, 1.0e-6)
ACQUIRE_BITS = 600
ACQUIRE_POWERED = 1.5


def error_times(time, rxd, supply, bits, delay, start, stop):
    """Start times of the bits in [start, stop) that RXD decides wrongly at a fixed delay."""
    first = max(0, int(np.ceil((start - PRBS_START) / PRBS_BIT)))
    last = min(len(bits), int((stop - PRBS_START) / PRBS_BIT))
    if last <= first:
        raise MeasureError(f"no bits between {start:.3g} and {stop:.3g} s")
    numbers = np.arange(first, last)
    at = PRBS_START + numbers * PRBS_BIT + delay
    if at[-1] > time[-1]:
        raise MeasureError("record ends before the last decision")
    received = np.interp(at, time, rxd) > 0.5 * np.interp(at, time, supply)
    expected = np.array(bits, dtype=bool)[numbers]
    return PRBS_START + numbers[received != expected] * PRBS_BIT


def run_acquire(folder):
    path = os.path.join(folder, "acquire_range.txt")
    table = read_table(path)
    time = column(table, "time", path) - LIGHT_DELAY
    rxd = column(table, "v(rxd)", path)
    los = column(table, "v(los)", path)
    supply = supply_column(table, path)
    bits = prbs7(ACQUIRE_BITS)
    start, stop = ACQUIRE_PHASE_WINDOW
    if logic_state(time, los, supply, stop):
        raise MeasureError(f"{path}: LOS is still high before the first RANGE change")
    first = int(np.ceil((start - PRBS_START) / PRBS_BIT))
    count = int((stop - PRBS_START) / PRBS_BIT) - first - 4
    errors, delay = bit_errors(time, rxd, supply, PRBS_START + first * PRBS_BIT, PRBS_BIT,
                               bits[first:first + count])
    print(f"errors_before = {errors}")
    print(f"delay_ns = {delay * 1e9:.2f}")
    los_edges = logic_edges(time, los, supply)
    ends = list(ACQUIRE_EDGES[1:]) + [time[-1] - 4 * PRBS_BIT]
    worst_changes = 0
    worst_recover = 0.0
    for name, edge, end in zip(("up", "down"), ACQUIRE_EDGES, ends):
        changes = sum(1 for when, _ in los_edges if edge <= when < end)
        wrong = error_times(time, rxd, supply, bits, delay, edge, end - delay)
        recover = float(wrong[-1] + PRBS_BIT - edge) if wrong.size else 0.0
        print(f"los_changes_{name} = {changes}")
        print(f"recover_{name}_us = {recover * 1e6:.4f}")
        worst_changes = max(worst_changes, changes)
        worst_recover = max(worst_recover, recover)
    print(f"los_changes = {worst_changes}")
    print(f"recover_us = {worst_recover * 1e6:.4f}")

    # the same record's first 40 us are a power-up in the dark
    powered = np.nonzero(supply >= ACQUIRE_POWERED)[0]
    if powered.size == 0:
        raise MeasureError(f"{path}: VDDD never reaches {ACQUIRE_POWERED} V")
    begin = powered[0]
    window = np.arange(len(time)) >= begin
    window &= time < 0
    if np.count_nonzero(window) < 10 or -time[begin] < 10e-6:
        raise MeasureError(f"{path}: the power-up before the light is too short")
    low = (los < 0.5 * supply)[window]
    steps = np.diff(time[window])
    low_time = float(np.sum(steps * low[:-1]))
    rxd_edges = [edge for edge in logic_edges(time, rxd, supply) if time[begin] <= edge[0] < 0]
    acq_edges = logic_edges(time, column(table, "v(xrx.acq)", path), supply)
    released = first_edge(acq_edges, -1, time[begin], 0.0)
    if released is None:
        raise MeasureError(f"{path}: ACQ never fell after the supply came up")
    print(f"acq_released_us = {(released + LIGHT_DELAY) * 1e6:.3f}")
    print(f"los_low_us = {low_time * 1e6:.4f}")
    print(f"rxd_edges = {len(rxd_edges)}")


# rx_power bench: power is averaged over this window, seconds, in which
# 1010 at 100 Mb/s makes 40 RXD edges
POWER_WINDOW = (400e-9, 800e-9)
POWER_MIN_EDGES = 36


def run_rx_power(folder):
    path = os.path.join(folder, "rx_power.txt")
    table = read_table(path)
    time = column(table, "time", path) - LIGHT_DELAY
    start, stop = POWER_WINDOW
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or time[-1] < stop:
        raise MeasureError(f"{path}: record does not cover {start:.3g} to {stop:.3g} s")
    supply = supply_column(table, path)
    edges = [edge for edge in logic_edges(time, column(table, "v(rxd)", path), supply)
             if start <= edge[0] <= stop]
    print(f"rxd_edges = {len(edges)}")
    if len(edges) < POWER_MIN_EDGES:
        raise MeasureError(f"{path}: RXD made {len(edges)} edges in the window, not toggling at 100 Mb/s")
    window = time[inside]
    powers = {}
    for name in ("vdd", "vddd"):
        current = column(table, f"i({name}_board)", path)
        voltage = column(table, f"v({name}_board)", path)
        # a source's current flows into its positive node, so a load makes it negative
        power = (voltage * current)[inside]
        energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(window)))
        powers[name] = -energy / (window[-1] - window[0])
        print(f"power_{name}_mw = {powers[name] * 1e3:.3f}")
    print(f"power_mw = {(powers['vdd'] + powers['vddd']) * 1e3:.3f}")


RUNS = {"rxd": run_rxd, "threshold": run_threshold, "los": run_los, "acquire": run_acquire,
        "rx_power": run_rx_power}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a data-path bench from its wrdata files")
    parser.add_argument("bench", choices=list(RUNS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no folder: set SIGNOFF_DIR or give --folder")
    try:
        RUNS[arguments.bench](arguments.folder)
    except MeasureError as error:
        print(f"datapath.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
