#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np


# PRBS bench timing, shared with make_prbs.py
PRBS_PREAMBLE = 20
PRBS_BITS = 127
PRBS_BIT = 10e-9
PRBS_START = 20e-9


class MeasureError(Exception):
    pass


# READING

def read_table(path, min_rows=2, columns=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A header without every name in columns fails before the rows are read.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} rows")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {names[0]} runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


# STEP RESPONSE

def edge_times(time, stimulus):
    """Times where the stimulus crosses half its swing, with the sign of each edge."""
    low, high = float(np.min(stimulus)), float(np.max(stimulus))
    if high - low <= 0:
        raise MeasureError("stimulus has no edges")
    middle = 0.5 * (low + high)
    above = stimulus > middle
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (middle - stimulus[index]) / (stimulus[index + 1] - stimulus[index])
        edges.append((time[index] + fraction * (time[index + 1] - time[index]),
                      1 if above[index + 1] else -1))
    return edges


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few samples between {start:.3g} and {stop:.3g} s")
    return float(np.mean(signal[inside]))


def overshoot_pct(time, output, stimulus, settle_share=0.1, guard_share=0.02):
    """Worst overshoot over every edge of a square-wave response, in percent of the step.

    The settled level of each half period is the mean of its last tenth; the
    step is taken between the settled levels on either side of the edge.
    """
    edges = edge_times(time, stimulus)
    if len(edges) < 2:
        raise MeasureError("need at least two edges")
    worst = 0.0
    for number, (start, _) in enumerate(edges):
        # end each window just before the next edge's ramp starts
        stop = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        stop -= guard_share * (stop - start)
        previous = edges[number - 1][0] if number else time[0]
        before_stop = start - guard_share * (start - previous)
        before = window_mean(time, output, before_stop - settle_share * (start - previous), before_stop)
        after = window_mean(time, output, stop - settle_share * (stop - start), stop)
        step = after - before
        if abs(step) < 1e-9:
            raise MeasureError(f"no step at {start:.4g} s")
        inside = (time >= start) & (time <= stop)
        excursion = np.max((output[inside] - after) * math.copysign(1.0, step))
        worst = max(worst, 100.0 * max(0.0, float(excursion)) / abs(step))
    return worst


def tail_pct(time, output, stimulus, delay=20e-9, settle_share=0.1):
    """Worst distance from the final level `delay` after each edge, in percent of the step.

    The final level is the mean of the last tenth before the next edge, the
    level before an edge the mean of the last tenth before it.
    """
    edges = edge_times(time, stimulus)
    worst = 0.0
    for number, (start, _) in enumerate(edges):
        stop = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        previous = edges[number - 1][0] if number else time[0]
        if start + delay >= stop:
            raise MeasureError(f"edge at {start:.4g} s is followed too soon by the next")
        before = window_mean(time, output, start - settle_share * (start - previous), start)
        final = window_mean(time, output, stop - settle_share * (stop - start), stop)
        step = final - before
        if abs(step) < 1e-9:
            raise MeasureError(f"no step at {start:.4g} s")
        value = float(np.interp(start + delay, time, output))
        worst = max(worst, 100.0 * abs(value - final) / abs(step))
    return worst


# PRBS

def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def prbs_errors(time, output, start, bit_period, bits, phases=20, light_lowers_output=True):
    """Bit errors at the best of `phases` sampling phases, sliced at the pattern's mean output.

    Returns (errors, best phase in seconds after each bit's start).
    """
    stop = start + len(bits) * bit_period
    if time[0] > start or time[-1] < stop:
        raise MeasureError("record does not cover the pattern")
    threshold = window_mean(time, output, start, stop)
    expected = np.array(bits, dtype=bool)
    best = None
    for phase_index in range(phases):
        phase = (phase_index + 0.5) * bit_period / phases
        samples = np.interp(start + np.arange(len(bits)) * bit_period + phase, time, output)
        received = samples < threshold if light_lowers_output else samples > threshold
        errors = int(np.count_nonzero(received != expected))
        if best is None or errors < best[0]:
            best = (errors, phase)
    return best


# SETTLING

def settle_time(time, signals, finals, start, tolerance=0.01, band=None):
    """Time after `start` when every signal last left its band about its final value.

    The band is `tolerance` times the final value, or `band` volts where given.
    A signal still outside its band at the end of the record has not settled,
    and the record length after `start` is returned with settled False.
    """
    last = start
    settled = True
    for name, signal in signals.items():
        final = finals[name]
        width = band if band is not None else tolerance * abs(final)
        if width <= 0:
            raise MeasureError(f"{name}: final value is zero, no band")
        outside = np.nonzero((np.abs(signal - final) > width) & (time >= start))[0]
        if outside.size == 0:
            continue
        if outside[-1] == len(time) - 1:
            settled = False
            last = max(last, time[-1])
        else:
            last = max(last, time[outside[-1] + 1])
    return last - start, settled


# LOOP GAIN

def tian_loop_gain(sense_v, drive_v, probe_i):
    """Loop gain from the two runs of a Tian probe, negative-feedback sign.

    sense_v, drive_v: complex voltages on either side of the probe with 1 V
    in series (sense minus drive); probe_i: complex current into the probe
    source's sense terminal with 1 A injected into the sense side.
    """
    voltage_ratio = -drive_v / sense_v
    returned = -probe_i
    current_ratio = -returned / (returned + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margins(frequency, gain):
    """Phase margin in degrees at every downward unity crossing of |gain|."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    return margins


def read_complex(table, name, path):
    return column(table, f"{name}_re", path) + 1j * column(table, f"{name}_im", path)


def read_probe(folder, state, probe):
    voltage_path = os.path.join(folder, f"loop_{state}_{probe}_v.txt")
    current_path = os.path.join(folder, f"loop_{state}_{probe}_i.txt")
    voltage = read_table(voltage_path)
    current = read_table(current_path)
    frequency = column(voltage, "frequency", voltage_path)
    if not np.allclose(frequency, column(current, "frequency", current_path), rtol=1e-9):
        raise MeasureError(f"{state} {probe}: the two runs have different frequencies")
    gain = tian_loop_gain(read_complex(voltage, "sense", voltage_path),
                          read_complex(voltage, "drive", voltage_path),
                          read_complex(current, "probe", current_path))
    return frequency, gain


LOOP_STATES = ("r50_dark", "r50_full", "r10_dark", "r10_full")


def run_loop(folder):
    conveyor = 0.0
    tia = {"50": [], "10": []}
    vref = []
    for state in LOOP_STATES:
        for probe in ("main", "replica"):
            _, gain = read_probe(folder, state, probe)
            peak = float(np.max(np.abs(gain)))
            print(f"conveyor_{probe}_{state} = {peak:.4f}")
            conveyor = max(conveyor, peak)
        for probe, margins in (("tia", tia[state[1:3]]), ("vref", vref)):
            frequency, gain = read_probe(folder, state, probe)
            found = phase_margins(frequency, gain)
            if not found:
                raise MeasureError(f"{state} {probe}: loop gain never crosses unity")
            print(f"pm_{probe}_{state}_deg = {min(found):.2f}")
            margins.append(min(found))
    print(f"conveyor_gain = {conveyor:.4f}")
    print(f"pm50_deg = {min(tia['50']):.2f}")
    print(f"pm10_deg = {min(tia['10']):.2f}")
    print(f"pm_vref_deg = {min(vref):.2f}")


# BENCH ENTRY POINTS

def run_step(folder):
    for range_name in ("50", "10"):
        path = os.path.join(folder, f"step{range_name}.txt")
        table = read_table(path)
        value = overshoot_pct(column(table, "time", path), column(table, "v(out)", path),
                              column(table, "v(light)", path))
        print(f"overshoot{range_name}_pct = {value:.3f}")
        path = os.path.join(folder, f"tail{range_name}.txt")
        table = read_table(path)
        value = tail_pct(column(table, "time", path), column(table, "v(out)", path),
                         column(table, "v(long)", path))
        print(f"tail{range_name}_pct = {value:.4f}")


def run_prbs(folder, preamble=PRBS_PREAMBLE, bits=PRBS_BITS, bit_period=PRBS_BIT):
    pattern = prbs7(preamble + bits)
    start = PRBS_START + preamble * bit_period
    total = 0
    for range_name in ("50", "10"):
        path = os.path.join(folder, f"prbs{range_name}.txt")
        table = read_table(path)
        time = column(table, "time", path)
        errors, phase = prbs_errors(time, column(table, "v(out)", path), start, bit_period,
                                    pattern[preamble:])
        print(f"errors{range_name} = {errors}")
        print(f"phase{range_name}_ns = {phase * 1e9:.2f}")
        total += errors
    print(f"errors = {total}")


def run_startup(folder):
    worst = 0.0
    for case in ("ramp", "late"):
        path = os.path.join(folder, f"startup_{case}.txt")
        finals_path = os.path.join(folder, f"startup_{case}_final.txt")
        table = read_table(path)
        finals_table = read_table(finals_path, min_rows=1)
        time = column(table, "time", path)
        names = [name for name in table if name != "time"]
        if not names:
            raise MeasureError(f"{path}: no signals")
        finals = {name: float(column(finals_table, name, finals_path)[0]) for name in names}
        start = float(column(finals_table, "t_start", finals_path)[0])
        settle, settled = settle_time(time, {name: table[name] for name in names}, finals, start)
        print(f"settle_{case}_us = {settle * 1e6:.3f}")
        if not settled:
            print(f"note: {case} run has not settled by the end of the record")
        worst = max(worst, settle)
    print(f"settle_us = {worst * 1e6:.3f}")


# overload bench events: (name, event time, end of its window), seconds
OVERLOAD_EVENTS = (("recovery", 301e-9, 1.49e-6), ("range_up", 2.0e-6, 2.99e-6), ("range_down", 3.0e-6, 3.99e-6))
OVERLOAD_BAND = 0.01


def run_overload(folder):
    path = os.path.join(folder, "overload.txt")
    table = read_table(path)
    time = column(table, "time", path)
    output = column(table, "v(out)", path)
    results = {}
    for name, start, stop in OVERLOAD_EVENTS:
        inside = (time >= start) & (time <= stop)
        window_time = time[inside]
        window = output[inside]
        if window_time.size < 10:
            raise MeasureError(f"{path}: too few samples after {name}")
        final = window_mean(time, output, stop - 0.1 * (stop - start), stop)
        settle, settled = settle_time(window_time, {"out": window}, {"out": final}, start, band=OVERLOAD_BAND)
        if not settled:
            print(f"note: {name} has not settled within its window")
        results[name] = settle
        if name != "recovery":
            print(f"{name}_ns = {settle * 1e9:.1f}")
    print(f"recovery_ns = {results['recovery'] * 1e9:.1f}")
    print(f"range_settle_ns = {max(results['range_up'], results['range_down']) * 1e9:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a chain bench from its wrdata files")
    parser.add_argument("bench", choices=["step", "prbs", "startup", "loop", "overload"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no folder: set SIGNOFF_DIR or give --folder")
    try:
        {"step": run_step, "prbs": run_prbs, "startup": run_startup,
         "loop": run_loop, "overload": run_overload}[arguments.bench](arguments.folder)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
