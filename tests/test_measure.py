import math
import subprocess
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# SIGNALS WITH KNOWN ANSWERS

def second_order_step(time, zeta, omega):
    """Unit step response of a second-order low-pass, zero before t = 0."""
    t = np.clip(time, 0, None)
    root = math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * t) * (np.cos(omega * root * t) + zeta / root * np.sin(omega * root * t))
    return np.where(time > 0, response, 0.0)


def expected_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def square_response(zeta_on, zeta_off, step=-0.5, dark=1.0):
    """10 MHz square wave of light, three periods; output falls with light."""
    time = np.arange(0, 320e-9, 0.05e-9)
    edges = [20e-9 + k * 50e-9 for k in range(6)]
    stimulus = np.zeros_like(time)
    output = np.full_like(time, dark)
    for number, edge in enumerate(edges):
        sign = 1 if number % 2 == 0 else -1
        stimulus += sign * np.clip((time - edge) / 1e-9, 0, 1)
        zeta = zeta_on if sign > 0 else zeta_off
        output += sign * step * second_order_step(time - edge, zeta, 2 * math.pi * 60e6)
    return time, output, stimulus


# STEP

@pytest.mark.parametrize("zeta", [0.35, 0.5, 0.7])
def test_overshoot_matches_second_order(zeta):
    time, output, stimulus = square_response(zeta, zeta)
    assert measure.overshoot_pct(time, output, stimulus) == pytest.approx(expected_overshoot(zeta), abs=0.3)


def test_overshoot_rising_output_same_as_falling():
    time, output, stimulus = square_response(0.5, 0.5, step=+0.5, dark=0.2)
    assert measure.overshoot_pct(time, output, stimulus) == pytest.approx(expected_overshoot(0.5), abs=0.3)


@pytest.mark.parametrize("on, off", [(0.7, 0.4), (0.4, 0.7)])
def test_overshoot_takes_worse_edge_in_either_order(on, off):
    time, output, stimulus = square_response(on, off)
    assert measure.overshoot_pct(time, output, stimulus) == pytest.approx(expected_overshoot(0.4), abs=0.3)


def test_first_order_response_has_no_overshoot():
    time = np.arange(0, 320e-9, 0.05e-9)
    stimulus = np.zeros_like(time)
    output = np.ones_like(time)
    for number, edge in enumerate(20e-9 + k * 50e-9 for k in range(6)):
        sign = 1 if number % 2 == 0 else -1
        stimulus += sign * np.clip((time - edge) / 1e-9, 0, 1)
        output -= sign * 0.5 * np.where(time > edge, 1 - np.exp(-(time - edge) / 3e-9), 0)
    assert measure.overshoot_pct(time, output, stimulus) == pytest.approx(0.0, abs=0.05)


def test_flat_stimulus_fails():
    time = np.linspace(0, 1e-7, 100)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, np.ones_like(time), np.zeros_like(time))


def long_pulse_response(tau_on, tau_off, step=-0.5, dark=1.0, width=1e-6):
    """One long light pulse, each edge answered by a single pole of its own."""
    time = np.arange(0, 2.2e-6, 0.1e-9)
    on, off = 100e-9, 100e-9 + width
    stimulus = np.where((time >= on) & (time < off), 1.0, 0.0)
    output = np.full_like(time, dark)
    output += step * np.where(time >= on, 1 - np.exp(-(time - on) / tau_on), 0)
    output -= step * np.where(time >= off, 1 - np.exp(-(time - off) / tau_off), 0)
    return time, output, stimulus


def test_tail_of_single_pole():
    time, output, stimulus = long_pulse_response(5e-9, 5e-9)
    assert measure.tail_pct(time, output, stimulus) == pytest.approx(100 * math.exp(-4), rel=0.05)


def test_tail_of_rising_output_same_as_falling():
    time, output, stimulus = long_pulse_response(5e-9, 5e-9, step=+0.5, dark=0.2)
    assert measure.tail_pct(time, output, stimulus) == pytest.approx(100 * math.exp(-4), rel=0.05)


@pytest.mark.parametrize("on, off", [(4e-9, 8e-9), (8e-9, 4e-9)])
def test_tail_takes_slower_edge_in_either_order(on, off):
    time, output, stimulus = long_pulse_response(on, off)
    assert measure.tail_pct(time, output, stimulus) == pytest.approx(100 * math.exp(-2.5), rel=0.05)


def test_tail_sees_slow_second_pole():
    time, output, stimulus = long_pulse_response(2e-9, 2e-9)
    for edge, sign in ((100e-9, 1), (1100e-9, -1)):
        output += sign * 0.005 * (-0.5) * np.where(time >= edge, -np.exp(-(time - edge) / 100e-9), 0)
    assert measure.tail_pct(time, output, stimulus) == pytest.approx(0.5 * math.exp(-0.2), rel=0.05)


def test_tail_fails_when_edges_crowd():
    time, output, stimulus = long_pulse_response(5e-9, 5e-9, width=15e-9)
    with pytest.raises(measure.MeasureError):
        measure.tail_pct(time, output, stimulus)


def test_tail_fails_without_step():
    time, _, stimulus = long_pulse_response(5e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.tail_pct(time, np.ones_like(time), stimulus)


def test_tail_fails_on_flat_stimulus():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.tail_pct(time, np.ones_like(time), np.zeros_like(time))


# PRBS

def test_prbs7_is_a_maximal_sequence():
    bits = measure.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    runs = "".join(map(str, bits[:127] + bits[:7]))
    assert "1" * 7 in runs and "1" * 8 not in runs
    assert "0" * 6 in runs and "0" * 7 not in runs


def prbs_record(bits, delay=3e-9, tau=2e-9, swing=0.5, bit_period=10e-9):
    time = np.arange(0, (len(bits) + 3) * bit_period, 0.1e-9)
    light = np.zeros_like(time)
    for number, bit in enumerate(bits):
        light[(time >= number * bit_period + delay)] = bit
    output = np.empty_like(time)
    level = 0.0
    step = time[1] - time[0]
    for index, value in enumerate(light):
        level += (value - level) * step / tau
        output[index] = 1.0 - swing * level
    return time, output


def test_prbs_clean_record_has_no_errors():
    bits = measure.prbs7(147)
    time, output = prbs_record(bits)
    errors, phase = measure.prbs_errors(time, output, 20 * 10e-9, 10e-9, bits[20:])
    assert errors == 0
    assert 3e-9 < phase < 10e-9


def test_prbs_counts_flipped_bits():
    bits = measure.prbs7(147)
    sent = list(bits)
    for index in (30, 31, 77, 140):
        sent[index] ^= 1
    time, output = prbs_record(sent)
    errors, _ = measure.prbs_errors(time, output, 20 * 10e-9, 10e-9, bits[20:])
    assert errors == 4


def test_prbs_wrong_polarity_fails_badly():
    bits = measure.prbs7(147)
    time, output = prbs_record(bits)
    errors, _ = measure.prbs_errors(time, output, 20 * 10e-9, 10e-9, bits[20:], light_lowers_output=False)
    # the best phase still sees the previous bit, so about half the bits are wrong
    assert errors > 40


def test_prbs_short_record_fails():
    bits = measure.prbs7(147)
    time, output = prbs_record(bits[:100])
    with pytest.raises(measure.MeasureError):
        measure.prbs_errors(time, output, 20 * 10e-9, 10e-9, bits[20:])


# SETTLING

def test_settle_of_exponential():
    time = np.linspace(0, 50e-6, 50001)
    start = 10e-6
    tau = 1e-6
    signal = np.where(time < start, 0.0, 0.6 * (1 - np.exp(-(time - start) / tau)))
    settle, settled = measure.settle_time(time, {"vref": signal}, {"vref": 0.6}, start)
    assert settled
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)


@pytest.mark.parametrize("taus", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_settle_takes_slowest_signal_in_either_order(taus):
    time = np.linspace(0, 50e-6, 50001)
    start = 10e-6
    signals = {name: np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))
               for name, tau in zip(("a", "b"), taus)}
    settle, _ = measure.settle_time(time, signals, {"a": 1.0, "b": 1.0}, start)
    assert settle == pytest.approx(2e-6 * math.log(100), rel=0.01)


def test_settle_of_dead_signal_is_not_settled():
    time = np.linspace(0, 50e-6, 5001)
    settle, settled = measure.settle_time(time, {"x": np.zeros_like(time)}, {"x": 0.6}, 10e-6)
    assert not settled
    assert settle == pytest.approx(40e-6)


def test_settle_zero_final_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, {"x": time}, {"x": 0.0}, 0.0)


# FILES

def test_read_table_of_case():
    table = measure.read_table(os.path.join(CASES, "wrdata_ok.txt"))
    assert list(table) == ["time", "v(out)", "v(light)"]
    assert table["v(out)"][1] == pytest.approx(0.95)


def test_read_table_names_a_missing_column():
    with pytest.raises(measure.MeasureError, match="no column v.long."):
        measure.read_table(os.path.join(CASES, "wrdata_ok.txt"), columns=["time", "v(long)"])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt",
                                  "wrdata_header_only.txt", "no_such_file.txt"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name))


def test_command_fails_without_files(tmp_path, capsys):
    assert measure.main(["step", "--folder", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_fails_on_missing_column(tmp_path):
    (tmp_path / "step50.txt").write_text("time v(out)\n0 1\n1e-9 1\n2e-9 1\n")
    assert measure.main(["step", "--folder", str(tmp_path)]) == 1


# LOOP GAIN

def probe_runs(frequency, loop_gain, output_impedance=1e3, load_capacitance=1e-12):
    """Both runs of a Tian probe on a driver with output impedance and a capacitive load."""
    s = 2j * np.pi * frequency
    load = 1 / (s * load_capacitance)
    forward = -loop_gain * (load + output_impedance) / load
    denominator = 1 - forward + output_impedance / load
    sense_1 = 1 / denominator
    drive_1 = sense_1 - 1
    sense_2 = output_impedance / denominator
    returned_2 = sense_2 / load - 1
    return sense_1, drive_1, -returned_2


def two_pole(frequency, dc_gain, first, second, sign=1):
    s = 2j * np.pi * frequency
    return sign * dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


FREQUENCY = np.logspace(3, 10, 141)


def test_tian_recovers_loop_gain_behind_output_impedance():
    expected = two_pole(FREQUENCY, 30, 2e6, 300e6)
    measured = measure.tian_loop_gain(*probe_runs(FREQUENCY, expected))
    assert np.allclose(measured, expected, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    gain = two_pole(FREQUENCY, 30, 2e6, 100e6)
    dense = np.logspace(3, 10, 200001)
    exact = two_pole(dense, 30, 2e6, 100e6)
    crossing = np.argmin(np.abs(np.abs(exact) - 1))
    expected = 180 + np.degrees(np.angle(exact[crossing]))
    margins = measure.phase_margins(FREQUENCY, gain)
    assert len(margins) == 1
    assert margins[0] == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 70


def test_positive_feedback_peak_is_its_magnitude():
    gain = two_pole(FREQUENCY, 0.6, 50e6, 400e6, sign=-1)
    measured = measure.tian_loop_gain(*probe_runs(FREQUENCY, gain))
    assert np.max(np.abs(measured)) == pytest.approx(0.6, rel=1e-3)


def test_loop_below_unity_has_no_margin():
    assert measure.phase_margins(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e6, 1e8)) == []


def write_probe(folder, state, probe, gain):
    sense, drive, current = probe_runs(FREQUENCY, gain)
    with open(folder / f"loop_{state}_{probe}_v.txt", "w") as handle:
        handle.write("frequency sense_re sense_im drive_re drive_im\n")
        for row in zip(FREQUENCY, sense.real, sense.imag, drive.real, drive.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(folder / f"loop_{state}_{probe}_i.txt", "w") as handle:
        handle.write("frequency probe_re probe_im\n")
        for row in zip(FREQUENCY, current.real, current.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_loop_bench(folder, conveyor_peaks, second_poles):
    for number, state in enumerate(measure.LOOP_STATES):
        write_probe(folder, state, "main", two_pole(FREQUENCY, conveyor_peaks[number], 50e6, 400e6, -1))
        write_probe(folder, state, "replica", two_pole(FREQUENCY, 0.3, 50e6, 400e6, -1))
        write_probe(folder, state, "tia", two_pole(FREQUENCY, 30, 2e6, second_poles[number]))
        write_probe(folder, state, "vref", two_pole(FREQUENCY, 100, 1e5, second_poles[number]))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("order", [1, -1])
def test_loop_bench_takes_worst_state_in_either_order(tmp_path, capsys, order):
    peaks = [0.5, 0.8, 0.4, 0.6][::order]
    poles = [300e6, 150e6, 600e6, 400e6][::order]
    write_loop_bench(tmp_path, peaks, poles)
    assert measure.main(["loop", "--folder", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["conveyor_gain"] == pytest.approx(0.8, rel=1e-3)
    slow_50 = two_pole(np.logspace(3, 10, 200001), 30, 2e6, min(poles[:2]))
    crossing = np.argmin(np.abs(np.abs(slow_50) - 1))
    assert result["pm50_deg"] == pytest.approx(180 + np.degrees(np.angle(slow_50[crossing])), abs=0.5)
    assert result["pm_vref_deg"] < result["pm10_deg"] + 90


def test_loop_bench_fails_on_missing_probe(tmp_path):
    write_loop_bench(tmp_path, [0.5] * 4, [300e6] * 4)
    (tmp_path / "loop_r10_full_vref_i.txt").unlink()
    assert measure.main(["loop", "--folder", str(tmp_path)]) == 1


def test_loop_bench_fails_when_tia_loop_never_crosses_unity(tmp_path):
    write_loop_bench(tmp_path, [0.5] * 4, [300e6] * 4)
    write_probe(tmp_path, "r50_dark", "tia", two_pole(FREQUENCY, 0.5, 2e6, 300e6))
    assert measure.main(["loop", "--folder", str(tmp_path)]) == 1


def test_probe_wiring_of_loop_deck_on_ideal_loop(tmp_path):
    """The loop bench's probe wiring and wrdata columns, run through ngspice on a known loop."""
    deck = os.path.join(CASES, "tian_ideal.sp")
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    frequency, gain = measure.read_probe(str(tmp_path), "r50_dark", "tia")
    s = 2j * np.pi * frequency
    drive_cap = 1 / (s * 10e-12)
    sense_cap = 1 / (s * 1e-12)
    output = 1e3 * drive_cap / (1e3 + drive_cap)
    expected = 30 * drive_cap / (1e3 + drive_cap) * sense_cap / (sense_cap + output)
    assert np.allclose(gain, expected, rtol=1e-3)


# START-UP

def write_startup(folder, case, taus, t_start=10e-6, final=0.6):
    time = np.linspace(0, 60e-6, 6001)
    names = list(taus)
    with open(folder / f"startup_{case}.txt", "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for instant in time:
            values = [final * (1 - math.exp(-max(instant - t_start, 0) / taus[name])) if taus[name] else 0.0
                      for name in names]
            handle.write(f"{instant:.9e} " + " ".join(f"{value:.9e}" for value in values) + "\n")
    with open(folder / f"startup_{case}_final.txt", "w") as handle:
        handle.write("a " + " ".join(names) + " t_start\n")
        handle.write("1 " + " ".join(f"{final:.9e}" for _ in names) + f" {t_start:.9e}\n")


@pytest.mark.parametrize("order", [1, -1])
def test_startup_takes_slower_run_in_either_order(tmp_path, capsys, order):
    taus = [1e-6, 2e-6][::order]
    write_startup(tmp_path, "ramp", {"vref": taus[0], "x_main": 0.5e-6})
    write_startup(tmp_path, "late", {"vref": taus[1], "x_main": 0.5e-6})
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["settle_us"] == pytest.approx(2 * math.log(100), rel=0.01)


def test_startup_with_dead_conveyor_does_not_pass(tmp_path, capsys):
    write_startup(tmp_path, "ramp", {"vref": 1e-6, "x_main": 1e-6})
    write_startup(tmp_path, "late", {"vref": 1e-6, "x_main": None})
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["settle_us"] == pytest.approx(50.0, rel=1e-3)


def test_startup_without_final_values_fails(tmp_path):
    write_startup(tmp_path, "ramp", {"vref": 1e-6})
    write_startup(tmp_path, "late", {"vref": 1e-6})
    (tmp_path / "startup_late_final.txt").unlink()
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1


# OVERLOAD

def write_overload(folder, taus):
    time = np.arange(0, 4e-6, 0.5e-9)
    output = np.full_like(time, 1.0)
    for (name, start, stop), tau in zip(measure.OVERLOAD_EVENTS, taus):
        inside = (time >= start) & (time < stop)
        output[inside] = 1.0 - 0.5 * np.exp(-(time[inside] - start) / tau)
    with open(folder / "overload.txt", "w") as handle:
        handle.write("time v(out)\n")
        for row in zip(time, output):
            handle.write(f"{row[0]:.9e} {row[1]:.9e}\n")


@pytest.mark.parametrize("taus", [(20e-9, 4e-9, 8e-9), (20e-9, 8e-9, 4e-9)])
def test_overload_settling_in_either_order(tmp_path, capsys, taus):
    write_overload(tmp_path, taus)
    assert measure.main(["overload", "--folder", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    band = measure.OVERLOAD_BAND
    assert result["recovery_ns"] == pytest.approx(20 * math.log(0.5 / band), abs=0.6)
    assert result["range_settle_ns"] == pytest.approx(8 * math.log(0.5 / band), abs=0.6)


def test_overload_fails_on_short_record(tmp_path):
    (tmp_path / "overload.txt").write_text("time v(out)\n0 1\n1e-9 1\n2e-9 1\n")
    assert measure.main(["overload", "--folder", str(tmp_path)]) == 1
