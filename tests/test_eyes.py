import json
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import chain, eyes  # noqa: E402
from model.chain import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TYPICAL = os.path.join(CASES, "eyes_tt")

BIT = 10e-9
RISE = 1e-9
TAU = 5e-9


# FIRST-ORDER CHANNEL
# 1/(1 + s tau) driven by linear edges centred on the bit boundaries, worked
# out in time from the response to one edge.

def edge_response(time):
    u = np.asarray(time, dtype=float) + RISE / 2
    ramp = (u - TAU * (1 - np.exp(-np.clip(u, 0, None) / TAU))) / RISE
    settled = 1 - TAU / RISE * (math.exp(RISE / TAU) - 1) * np.exp(-u / TAU)
    return np.where(u <= 0, 0.0, np.where(u <= RISE, ramp, settled))


def pulse_response(time):
    return edge_response(time) - edge_response(np.asarray(time) - BIT)


def rising_crossings(history_bits=9):
    """Mid crossing of a 0 to 1 edge at t = 0 after every history of older bits.

    Every history is equally frequent in PRBS15, and the falling edges mirror
    the rising ones, so these times stand for all crossings.
    """
    histories = (np.arange(2 ** history_bits)[:, None] >> np.arange(history_bits)) & 1
    low, high = np.zeros(len(histories)), np.full(len(histories), BIT / 2)
    for _ in range(60):
        middle = (low + high) / 2
        level = pulse_response(middle)
        for age in range(history_bits):
            level = level + histories[:, age] * pulse_response(middle + (age + 2) * BIT)
        below = level < 0.5
        low, high = np.where(below, middle, low), np.where(below, high, middle)
    return (low + high) / 2


@pytest.fixture(scope="module")
def first_order_eye():
    record = eyes.simulate(lambda s: 1 / (1 + s * TAU), eyes.prbs15(), 0.0, 1.0)
    return record, eyes.measure_eye(record)


def sampled_levels(phases, future=3, past=10):
    """Level at each phase after a bit's edge for every pattern around it, and the bit."""
    ages = np.arange(-future, past + 1)
    patterns = (np.arange(2 ** len(ages))[:, None] >> np.arange(len(ages))) & 1
    levels = patterns @ pulse_response(phases[None, :] + ages[:, None] * BIT)
    return levels, patterns[:, future].astype(bool)


def test_first_order_opening_and_q(first_order_eye):
    record, eye = first_order_eye
    phases = np.arange(eyes.SEARCH_BITS * eyes.SAMPLES_PER_BIT) * record.sample_time
    levels, ones = sampled_levels(phases)
    q = (levels[ones].mean(axis=0) - levels[~ones].mean(axis=0)) / (levels[ones].std(axis=0) + levels[~ones].std(axis=0))
    best = int(np.argmax(q))
    assert eye.phase_ns == pytest.approx(phases[best] * 1e9, abs=1e-6)
    assert eye.q == pytest.approx(q[best], rel=0.005)
    assert eye.ber == pytest.approx(eyes.ber_from_q(q[best]), rel=0.05)
    expected = levels[ones, best].min() - levels[~ones, best].max()
    assert eye.opening == pytest.approx(expected, abs=1e-3)
    assert eye.clean_opening == pytest.approx(expected, abs=1e-3)
    assert 0.6 < expected < 0.8


def test_first_order_jitter(first_order_eye):
    _, eye = first_order_eye
    times = rising_crossings()
    assert eye.delay_ns == pytest.approx(np.mean(times) * 1e9, abs=0.005)
    assert eye.jitter_pp_ps == pytest.approx((times.max() - times.min()) * 1e12, rel=0.01)
    assert eye.jitter_rms_ps == pytest.approx(np.std(times) * 1e12, rel=0.01)
    assert eye.width == pytest.approx(1 - (times.max() - times.min()) / BIT, abs=0.002)


def test_inverting_channel_gives_the_same_eye(first_order_eye):
    _, eye = first_order_eye
    inverted = eyes.measure_eye(eyes.simulate(lambda s: -1 / (1 + s * TAU), eyes.prbs15(), 0.0, 1.0))
    assert inverted.opening == pytest.approx(eye.opening, abs=1e-9)
    assert inverted.delay_ns == pytest.approx(eye.delay_ns, abs=1e-6)


def test_light_offset_and_scale(first_order_eye):
    _, eye = first_order_eye
    scaled = eyes.measure_eye(eyes.simulate(lambda s: 2 / (1 + s * TAU), eyes.prbs15(), 1.0, 3.0))
    assert scaled.opening == pytest.approx(eye.opening, abs=1e-9)
    assert scaled.opening_mv == pytest.approx(4 * eye.opening_mv, rel=1e-9)
    assert scaled.jitter_pp_ps == pytest.approx(eye.jitter_pp_ps, abs=0.01)


def test_ideal_channel_is_open():
    record = eyes.simulate(lambda s: np.ones_like(s), eyes.prbs15(), 0.0, 1.0)
    eye = eyes.measure_eye(record)
    assert eye.opening == pytest.approx(1.0, abs=1e-3)
    assert eye.delay_ns == pytest.approx(0.0, abs=0.002)
    assert eye.jitter_pp_ps < 2.0


# PRBS15

def test_prbs15_period_and_balance():
    bits = eyes.prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384
    for divisor in (7, 31, 151, 217, 1057, 4681):
        assert not np.array_equal(bits[:32767 - divisor], bits[divisor:32767])


def test_prbs15_recurrence_and_runs():
    bits = eyes.prbs15().astype(int)
    assert np.array_equal(bits[15:], bits[14:-1] ^ bits[:-15])
    changes = np.flatnonzero(np.diff(np.tile(bits, 2)))
    runs = np.diff(changes)
    starts = changes[:-1] + 1
    assert runs[bits[starts % len(bits)] == 1].max() == 15
    assert runs[bits[starts % len(bits)] == 0].max() == 14


# NOISE

def test_flat_noise_rms():
    frequency = np.array([10.0, 1e3, 1e6, 40e6])
    density = np.full(4, 2e-12)
    record = eyes.simulate(lambda s: np.ones_like(s), eyes.prbs15(), 0.0, 1.0, noise=(frequency, density))
    expected = chain.noise_rms(frequency, density)
    assert record.input_noise_rms == pytest.approx(expected, rel=0.03)

    # held at 2 pA/sqrt(Hz) up to the Nyquist frequency of 1.6 GHz
    assert np.std(record.noise) == pytest.approx(2e-12 * math.sqrt(1.6e9), rel=0.03)


def test_falling_noise_rms():
    frequency = np.logspace(1, math.log10(40e6), 134)
    density = 1e-12 * np.sqrt(1 + 1e5 / frequency)
    length = 32767 * 32
    sample_time = BIT / 32
    spectrum = eyes.noise_spectrum(frequency, density, length, sample_time, np.random.default_rng(eyes.SEED))
    record = np.fft.irfft(spectrum, length)
    expected = chain.noise_rms(frequency, density)
    assert eyes.band_rms(record, sample_time) == pytest.approx(expected, rel=0.03)


def test_bin_power_integrates_to_the_model():
    frequency = np.logspace(1, math.log10(40e6), 134)
    density = 1e-12 * np.sqrt(1 + 1e4 / frequency)
    bins, power = eyes.bin_power(frequency, density, 32767 * 32, BIT / 32)
    inside = bins <= frequency[-1]
    assert math.sqrt(power[inside].sum()) == pytest.approx(chain.noise_rms(frequency, density), rel=0.005)
    assert power[0] == 0 and power[-1] == 0


def test_noise_is_seeded():
    frequency = np.array([10.0, 40e6])
    density = np.full(2, 1e-12)
    first = eyes.simulate(lambda s: np.ones_like(s), eyes.prbs15(), 0.0, 1.0, noise=(frequency, density))
    second = eyes.simulate(lambda s: np.ones_like(s), eyes.prbs15(), 0.0, 1.0, noise=(frequency, density))
    assert np.array_equal(first.noise, second.noise)


# Q AND BER

def test_ber_from_q():
    assert eyes.ber_from_q(7.0) == pytest.approx(1.28e-12, rel=0.01)
    assert eyes.ber_from_q(0.0) == pytest.approx(0.5)
    assert eyes.ber_from_q(math.inf) == 0.0


def test_q_of_a_noisy_ideal_channel():
    frequency = np.array([10.0, 40e6])
    density = np.full(2, 1e-12)
    record = eyes.simulate(lambda s: np.ones_like(s), eyes.prbs15(), 0.0, 1e-6, noise=(frequency, density))
    sigma = 1e-12 * math.sqrt(1.6e9)
    assert eyes.measure_eye(record).q == pytest.approx(1e-6 / (2 * sigma), rel=0.03)


# WORST CORNER

def figures(bandwidth, overshoot, peaking=0.0):
    return {"bw50_mhz": bandwidth, "overshoot50_pct": overshoot, "peaking50_db": peaking}


def test_worst_pick_follows_the_values():
    assert eyes.pick_worst({"ss_hot": figures(70.7, 4.3), "ss_hot_bcs": figures(82.8, 6.7)}) == ["ss_hot", "ss_hot_bcs"]
    assert eyes.pick_worst({"ss_hot": figures(82.8, 6.7), "ss_hot_bcs": figures(70.7, 4.3)}) == ["ss_hot_bcs", "ss_hot"]


def test_worst_pick_is_one_corner_when_both_agree():
    picked = eyes.pick_worst({"tt": figures(87.3, 4.6), "ss_hot": figures(70.7, 6.9), "ff_cold": figures(103.5, 4.7)})
    assert picked == ["ss_hot"]


def test_worst_pick_breaks_a_tie_on_peaking():
    table = {"a": figures(80.0, 5.0, 0.0), "b": figures(90.0, 5.0, 0.05), "c": figures(95.0, 4.0, 0.1)}
    assert eyes.pick_worst(table) == ["a", "b"]


def test_worst_pick_needs_corners():
    with pytest.raises(ModelError):
        eyes.pick_worst({})


def test_corner_figures_take_the_worst_state():
    states = eyes.load_parameters(os.path.join(TYPICAL, "model_parameters.json"))
    values = eyes.corner_figures(states)
    assert values["bw50_mhz"] == pytest.approx(states["r50_s0"][2]["bw_mhz"])
    assert values["overshoot50_pct"] == max(states[f"r50_s{share}"][2]["overshoot_pct"] for share in range(3))


# INPUTS

def test_parameters_load():
    states = eyes.load_parameters(os.path.join(TYPICAL, "model_parameters.json"))
    assert sorted(states) == sorted(eyes.STATE_KEYS)
    assert states["r50_s0"][1].r_leg is None
    assert states["r10_s0"][1].r_leg > 0


@pytest.mark.parametrize("name, message", [
    ("missing.json", "no such file"),
    ("eyes_parameters_garbled.json", "not JSON"),
    ("eyes_parameters_no_state.json", "no state"),
    ("eyes_parameters_text.json", "not a finite number"),
    ("eyes_parameters_no_leg.json", "r_leg"),
])
def test_bad_parameters_fail(name, message):
    with pytest.raises(ModelError, match=message):
        eyes.load_parameters(os.path.join(CASES, name))


def test_missing_noise_file_fails(tmp_path):
    shutil.copy(os.path.join(TYPICAL, "model_parameters.json"), tmp_path)
    with pytest.raises(ModelError, match="no such file"):
        eyes.load_channel(str(tmp_path), "50k")


def test_garbled_noise_file_fails(tmp_path):
    for name in os.listdir(TYPICAL):
        shutil.copy(os.path.join(TYPICAL, name), tmp_path)
    shutil.copy(os.path.join(CASES, "eyes_noise_garbled.txt"), tmp_path / "noise_tia_r1.txt")
    with pytest.raises(ModelError, match="not a number"):
        eyes.load_channel(str(tmp_path), "10k")


def test_unknown_range_fails():
    with pytest.raises(ModelError, match="no range"):
        eyes.load_channel(TYPICAL, "20k")


# WHOLE CASE

def test_typical_case(tmp_path):
    result = eyes.run_case(TYPICAL, "tt", "50k", 2e-6, str(tmp_path), eyes.prbs15())
    assert os.path.getsize(tmp_path / "eye_50k_2ua_tt.png") > 1000
    with open(tmp_path / "eye_50k_2ua_tt.json") as handle:
        assert json.load(handle)["q"] == pytest.approx(result["q"])
    assert result["record_noise_na"] == pytest.approx(result["model_noise_na"], rel=0.03)
    assert 0.5 < result["opening"] < 1.0
    assert result["swing_mv"] == pytest.approx(2e-6 * 46.79e3 * 1e3, rel=0.01)


def test_table_lists_every_case(tmp_path):
    result = {"corner": "tt", "range": "50k", "light_ua": 2.0, "opening": 0.85, "opening_mv": 79.4,
              "jitter_pp_ps": 744.0, "jitter_rms_ps": 86.5, "q": 18.0, "ber": 0.0}
    eyes.write_table([result, dict(result, range="10k", ber=1.28e-12)], tmp_path / "eyes.rst")
    text = (tmp_path / "eyes.rst").read_text()
    assert "< 1e-300" in text and "1.28e-12" in text and "10 kOhm" in text


def test_run_fails_on_a_missing_corner(tmp_path, capsys):
    status = eyes.main(["--models", CASES, "--corners", "eyes_tt,ss_hot", "--out", str(tmp_path)])
    assert status == 1
    assert "no such file" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "eyes.rst")
