import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import datapath  # noqa: E402
from measure import MeasureError, PRBS_BIT, PRBS_START, prbs7  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUPPLY = 3.3


# SIGNALS WITH KNOWN ANSWERS

def logic_wave(bits, start, bit_period, delay=0.0, edge=1e-9, stretch=0.0, step=0.02e-9):
    """RXD for bits (1 high), each edge a linear ramp of `edge` (0 to 100 %).

    Rising edges come `stretch` early and falling edges `stretch` late, so
    every high pulse is 2 * stretch wider than its bits and every low pulse
    2 * stretch narrower.
    """
    time = np.arange(0, start + (len(bits) + 6) * bit_period, step)
    signal = np.zeros_like(time)
    level = 0
    for number, bit in enumerate(bits):
        if bit == level:
            continue
        centre = start + number * bit_period + delay + (-stretch if bit else stretch)
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        signal = signal + (ramp if bit else -ramp) * SUPPLY
        level = bit
    return time, signal, np.full_like(time, SUPPLY)


def test_logic_edges_times_and_signs():
    time, signal, supply = logic_wave([0, 1, 1, 0, 1, 0], 10e-9, 10e-9)
    edges = datapath.logic_edges(time, signal, supply)
    assert [sign for _, sign in edges] == [1, -1, 1, -1]
    assert np.allclose([when for when, _ in edges], [20e-9, 40e-9, 50e-9, 60e-9], atol=0.02e-9)


def test_logic_edges_ignores_ringing_inside_the_band():
    time = np.linspace(0, 100e-9, 5001)
    signal = np.where(time > 20e-9, SUPPLY, 0.0)
    ringing = (time > 40e-9) & (time < 45e-9)
    signal[ringing] = 0.45 * SUPPLY        # dips to 45 %, not below 40 %
    edges = datapath.logic_edges(time, signal, np.full_like(time, SUPPLY))
    assert len(edges) == 1 and edges[0][1] == 1


def test_logic_edges_lengths_must_match():
    with pytest.raises(MeasureError):
        datapath.logic_edges(np.arange(5.0), np.zeros(5), np.zeros(4))


def test_transition_time_of_a_known_ramp():
    time, signal, supply = logic_wave([0, 1, 0], 10e-9, 10e-9, edge=1.0e-9)
    edges = datapath.logic_edges(time, signal, supply)
    times = datapath.transition_times(time, signal, supply, edges)
    assert np.allclose(times, [0.8e-9, 0.8e-9], atol=0.02e-9)
    time, signal, supply = logic_wave([0, 1, 0], 10e-9, 10e-9, edge=2.0e-9)
    times = datapath.transition_times(time, signal, supply, datapath.logic_edges(time, signal, supply))
    assert np.allclose(times, [1.6e-9, 1.6e-9], atol=0.02e-9)


def test_bit_errors_finds_latency_and_counts_flips():
    bits = prbs7(60)[10:]
    time, signal, supply = logic_wave(bits, 20e-9, 10e-9, delay=13e-9)
    errors, delay = datapath.bit_errors(time, signal, supply, 20e-9, 10e-9, bits)
    assert errors == 0
    assert 13e-9 < delay < 23e-9
    flipped = list(bits)
    flipped[25] ^= 1
    errors, _ = datapath.bit_errors(time, signal, supply, 20e-9, 10e-9, flipped)
    assert errors == 1
    inverted = [1 - bit for bit in bits]
    errors, _ = datapath.bit_errors(time, signal, supply, 20e-9, 10e-9, inverted)
    assert errors > len(bits) // 4


def test_bit_errors_needs_the_whole_record():
    bits = prbs7(30)
    time, signal, supply = logic_wave(bits, 20e-9, 10e-9)
    with pytest.raises(MeasureError):
        datapath.bit_errors(time[:1000], signal[:1000], supply[:1000], 20e-9, 10e-9, bits)


def analog_eye(bits, zero, one, start=20e-9, bit_period=10e-9, tau=2e-9, step=0.05e-9):
    """OUT for bits: a one pulls it from `zero` toward `one` with time constant tau."""
    time = np.arange(0, start + (len(bits) + 1) * bit_period, step)
    target = np.full_like(time, zero)
    for number, bit in enumerate(bits):
        inside = (time >= start + number * bit_period) & (time < start + (number + 1) * bit_period)
        target[inside] = one if bit else zero
    output = np.empty_like(time)
    output[0] = zero
    for index in range(1, len(time)):
        output[index] = output[index - 1] + (target[index] - output[index - 1]) * step / tau
    return time, output


@pytest.mark.parametrize("zero, one, centre", [(1.30, 1.20, 1.25), (1.10, 0.90, 1.00)])
def test_eye_centre_follows_the_levels(zero, one, centre):
    bits = prbs7(60)[10:]
    time, output = analog_eye(bits, zero, one)
    found, opening = datapath.eye_centre(time, output, 20e-9, 10e-9, bits)
    assert found == pytest.approx(centre, abs=1e-3)
    assert 0.9 * (zero - one) < opening <= zero - one


def test_eye_with_ones_high_has_no_opening():
    bits = prbs7(60)[10:]
    time, output = analog_eye(bits, 1.20, 1.30)
    _, opening = datapath.eye_centre(time, output, 20e-9, 10e-9, bits)
    assert opening < 0


def test_duty_cycle_distortion_sign_and_size():
    bits = prbs7(80)[10:]
    for stretch in (0.4e-9, -0.4e-9, 0.0):
        time, signal, supply = logic_wave(bits, 20e-9, 10e-9, delay=5e-9, stretch=stretch)
        edges = datapath.logic_edges(time, signal, supply)
        dcd = datapath.duty_cycle_distortion(edges, 10e-9, 20e-9, 20e-9 + len(bits) * 10e-9)
        assert dcd == pytest.approx(2 * stretch, abs=0.03e-9)


def test_duty_cycle_distortion_needs_pulses():
    with pytest.raises(MeasureError):
        datapath.duty_cycle_distortion([(1e-9, 1)], 10e-9, 0, 1e-6)


def test_worst_hysteresis_in_both_orders():
    assert datapath.worst_hysteresis([1.42, 1.49]) == 1.49
    assert datapath.worst_hysteresis([1.49, 1.42]) == 1.49
    assert datapath.worst_hysteresis([1.38, 1.47]) == 1.38
    assert datapath.worst_hysteresis([1.47, 1.38]) == 1.38
    with pytest.raises(MeasureError):
        datapath.worst_hysteresis([])


def los_record(assert_level=0.05, deassert_level=0.0725, dark=1e-6, ramp=8e-6, tau=2e-6):
    """TOP less BOTTOM decaying from 0.1 V after `dark`, rising from 0.03 V at 0.05 V/us after `ramp`.

    LOS is high where the amplitude is below its level, with hysteresis.
    """
    time = np.arange(0, 10e-6, 1e-9)
    amplitude = np.where(time < dark, 0.1, 0.1 * np.exp(-(time - dark) / tau))
    amplitude = np.where(time >= ramp, 0.03 + 0.05e6 * (time - ramp), amplitude)
    los = np.zeros_like(time)
    state = 0
    for index, value in enumerate(amplitude):
        if state == 0 and value < assert_level:
            state = 1
        elif state == 1 and value > deassert_level:
            state = 0
        los[index] = state * SUPPLY
    return time, amplitude, los, np.full_like(time, SUPPLY)


def test_los_crossings_read_both_levels():
    time, amplitude, los, supply = los_record()
    asserted, deasserted, assert_v, deassert_v = datapath.los_crossings(time, amplitude, los, supply, 1e-6, 8e-6)
    assert assert_v == pytest.approx(0.05, rel=0.01)
    assert deassert_v == pytest.approx(0.0725, rel=0.01)
    assert asserted == pytest.approx(1e-6 + 2e-6 * np.log(2), abs=5e-9)
    assert deassert_v / assert_v == pytest.approx(1.45, rel=0.02)


def test_los_that_never_asserts_fails():
    time, amplitude, los, supply = los_record(assert_level=0.001)
    with pytest.raises(MeasureError):
        datapath.los_crossings(time, amplitude, los, supply, 1e-6, 8e-6)


def test_light_scale_ignores_overshoot():
    time = np.arange(0, 400e-9, 0.05e-9)
    light = (np.floor(time / 20e-9) % 2).astype(float)            # 2 uA square, 50 % duty
    output = 1.3 - 0.1 * light
    edges = np.abs(np.diff(light, prepend=light[0])) > 0
    for index in np.nonzero(edges)[0]:
        output[index:index + 20] -= 0.02 * (light[index] - 0.5) * 2   # 20 mV overshoot for 1 ns
    amplitude = np.full_like(time, 0.095)
    volts_per_ua, excess = datapath.light_scale(time, output, amplitude, (0, 400e-9), 2.0)
    assert volts_per_ua == pytest.approx(0.05, rel=0.01)
    assert excess == pytest.approx(-0.005, abs=0.5e-3)
    volts_per_ua, _ = datapath.light_scale(time, 1.3 - 0.02 * light, amplitude, (0, 400e-9), 2.0)
    assert volts_per_ua == pytest.approx(0.01, rel=0.01)


def test_light_scale_needs_a_swing():
    time = np.arange(0, 400e-9, 0.05e-9)
    with pytest.raises(MeasureError):
        datapath.light_scale(time, np.full_like(time, 1.3), np.zeros_like(time), (0, 400e-9), 2.0)


def test_slicer_threshold_along_a_triangle():
    time = np.arange(0, 500e-9, 0.05e-9)
    output = 1.30 - 0.1e6 * np.minimum(time, 400e-9 - time).clip(0)    # 0.1 mV/ns down, then up
    threshold, delay = 1.2893, 5e-9
    below = output < threshold
    switch = np.interp(time - delay, time, below.astype(float)) > 0.5   # RXD follows 5 ns late
    rxd = np.where(switch, SUPPLY, 0.0)
    edges = datapath.logic_edges(time, rxd, np.full_like(time, SUPPLY))
    assert datapath.slicer_threshold(time, output, edges, (0, 500e-9)) == pytest.approx(threshold, abs=1e-5)
    with pytest.raises(MeasureError):
        datapath.slicer_threshold(time, output, edges[:1], (0, 500e-9))


def test_error_times_at_a_fixed_delay():
    bits = prbs7(100)
    time, signal, supply = logic_wave(bits, PRBS_START, PRBS_BIT, delay=4e-9)
    assert datapath.error_times(time, signal, supply, bits, 9e-9, 100e-9, 900e-9).size == 0
    wrong = list(bits)
    wrong[50] ^= 1
    found = datapath.error_times(time, signal, supply, wrong, 9e-9, 100e-9, 900e-9)
    assert found == pytest.approx([PRBS_START + 50 * PRBS_BIT])


# BENCH FILES

def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_rx_power_of_known_currents(tmp_path, capsys):
    time = np.arange(0, 801e-9, 0.1e-9)
    bits = [index % 2 for index in range(90)]
    _, rxd, _ = logic_wave(bits, 20e-9, 10e-9, step=0.1e-9)
    rxd = rxd[:len(time)]
    supply = np.full_like(time, SUPPLY)
    write_table(tmp_path / "rx_power.txt",
                ["time", "v(rxd)", "v(vddd_board)", "v(vdd_board)", "i(vdd_board)", "i(vddd_board)"],
                [time + datapath.LIGHT_DELAY, rxd, supply, supply, np.full_like(time, -2e-3),
                 np.full_like(time, -0.5e-3)])
    assert datapath.main(["rx_power", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "power_vdd_mw = 6.600" in printed
    assert "power_vddd_mw = 1.650" in printed
    assert "power_mw = 8.250" in printed


def test_rx_power_without_toggling_fails(tmp_path):
    time = np.arange(0, 801e-9, 0.1e-9)
    supply = np.full_like(time, SUPPLY)
    write_table(tmp_path / "rx_power.txt",
                ["time", "v(rxd)", "v(vddd_board)", "v(vdd_board)", "i(vdd_board)", "i(vddd_board)"],
                [time + datapath.LIGHT_DELAY, np.zeros_like(time), supply, supply, np.full_like(time, -2e-3),
                 np.full_like(time, -0.5e-3)])
    assert datapath.main(["rx_power", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("bench", ["rxd", "threshold", "los", "acquire", "rx_power"])
def test_missing_files_fail(tmp_path, bench):
    assert datapath.main([bench, "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("bench, name", [("rxd", "rxd_r50_2ua.txt"), ("threshold", "threshold.txt"),
                                         ("los", "los50.txt"), ("acquire", "acquire_range.txt"),
                                         ("rx_power", "rx_power.txt")])
def test_garbled_files_fail(tmp_path, bench, name):
    with open(os.path.join(CASES, "wrdata_garbled.txt")) as source:
        (tmp_path / name).write_text(source.read())
    assert datapath.main([bench, "--folder", str(tmp_path)]) == 1
