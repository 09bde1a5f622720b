import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks, chain  # noqa: E402
from model import bench  # noqa: E402
from model.chain import Conveyor, ModelError, Tia  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# SECOND-ORDER SECTION

def second_order(w0, q):
    return lambda s: w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def second_order_bandwidth(w0, q):
    a = 1 - 1 / (2 * q ** 2)
    return w0 * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)


@pytest.mark.parametrize("q", [0.5, 0.707, 1.0, 2.0])
def test_second_order_bandwidth(q):
    w0 = 2 * math.pi * 60e6
    frequency = chain.frequency_grid()
    response = second_order(w0, q)(2j * math.pi * frequency)
    assert chain.bandwidth(frequency, response) == pytest.approx(second_order_bandwidth(w0, q), rel=2e-3)


def test_second_order_peaking():
    q = 2.0
    frequency = chain.frequency_grid()
    response = second_order(2 * math.pi * 60e6, q)(2j * math.pi * frequency)
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2)))
    assert chain.peaking_db(response) == pytest.approx(expected, abs=0.02)


def test_no_peaking_below_q_of_one_half_root_two():
    frequency = chain.frequency_grid()
    response = second_order(2 * math.pi * 60e6, 0.6)(2j * math.pi * frequency)
    assert chain.peaking_db(response) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("q", [0.8, 1.0, 2.0])
def test_second_order_overshoot(q):
    zeta = 1 / (2 * q)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    value = bench.overshoot_pct(second_order(2 * math.pi * 200e6, q), rise=10e-12)
    assert value == pytest.approx(expected, abs=0.2)


def test_no_bandwidth_inside_grid_fails():
    frequency = chain.frequency_grid()
    with pytest.raises(ModelError, match="-3 dB"):
        chain.bandwidth(frequency, np.ones_like(frequency))


# NOISE

def test_white_noise_integral():
    frequency = np.logspace(1, math.log10(40e6), 400)
    density = np.full_like(frequency, 1e-12)
    assert chain.noise_rms(frequency, density) == pytest.approx(1e-12 * math.sqrt(40e6 - 10), rel=1e-9)


def test_noise_band_ends_at_40_mhz():
    frequency = np.logspace(1, 8, 400)
    density = np.where(frequency <= 40e6, 1e-12, 1e-9)
    assert chain.noise_rms(frequency, density) == pytest.approx(1e-12 * math.sqrt(40e6), rel=2e-2)


def test_noise_grid_short_of_band_fails():
    frequency = np.logspace(1, 7, 100)
    with pytest.raises(ModelError, match="covers"):
        chain.noise_rms(frequency, np.full_like(frequency, 1e-12))


def test_input_noise_is_divided_by_conveyor_transfer():
    conveyor = Conveyor(r_in=1e-3, l_in=0, r_l=1, c_x=0, a_0=0.5, w_c=1e15, q_c=0.5, g_c=0, c_c=0)
    density = chain.input_noise_density([1e3], np.array([3e-12]), np.array([4e-12]), conveyor)
    assert density[0] == pytest.approx(10e-12, rel=1e-6)


# CHAIN AT DC

def ideal_conveyor(a_0=0.98):
    return Conveyor(r_in=300, l_in=1e-6, r_l=1e3, c_x=50e-15, a_0=a_0, w_c=2e9, q_c=0.5, g_c=0, c_c=50e-15)


def ideal_tia(**leg):
    return Tia(gm=5e-3, g_in=0, c_in=200e-15, g_out=0, c_out=300e-15, r_f=50e3, c_f=30e-15, **leg)


def test_transimpedance_50k():
    z = chain.transimpedance(np.array([0j]), ideal_conveyor(), ideal_tia())[0]
    assert z.real == pytest.approx(-0.98 * 50e3 * (1 - 1 / (5e-3 * 50e3)), rel=1e-9)


def test_transimpedance_10k():
    tia = ideal_tia(r_tg=0.0, r_leg=12.5e3, c_leg=20e-15)
    z = chain.transimpedance(np.array([0j]), ideal_conveyor(), tia)[0]
    assert z.real == pytest.approx(-0.98 * 10e3 * (1 - 1 / (5e-3 * 10e3)), rel=1e-9)


# FITS AGAINST KNOWN PARAMETERS

FREQUENCY = np.logspace(5, math.log10(5e9), 400)
S = 2j * math.pi * FREQUENCY


def test_fit_input_impedance():
    conveyor = Conveyor(r_in=1000, l_in=2.5e-6, r_l=1500, c_x=50e-15, a_0=1, w_c=1, q_c=1, g_c=0, c_c=0)
    r_in, l_in, r_l, c_x = blocks.fit_input_impedance(FREQUENCY, chain.input_impedance(S, conveyor))
    assert (r_in, l_in, r_l, c_x) == pytest.approx((1000, 2.5e-6, 1500, 50e-15), rel=1e-3)


def test_fit_current_gain():
    conveyor = Conveyor(r_in=1e-3, l_in=0, r_l=1, c_x=0, a_0=0.97, w_c=2 * math.pi * 250e6, q_c=0.43, g_c=0, c_c=0)
    a_0, w_c, q_c = blocks.fit_current_gain(FREQUENCY, chain.current_gain(S, conveyor))
    assert (a_0, w_c, q_c) == pytest.approx((0.97, 2 * math.pi * 250e6, 0.43), rel=1e-6)


def fake_state(tia):
    y_f = chain.feedback_admittance(S, tia)
    shunt = chain.rf_shunt(S, tia.r_f, tia.c_rf)
    y_in = tia.g_in + S * tia.c_in + shunt
    y_out = tia.g_out + S * tia.c_out + shunt
    return {"frequency": FREQUENCY, "y11": y_in + y_f, "y12": -y_f, "y21": tia.gm - y_f, "y22": y_out + y_f}


def test_fit_tia_and_leg():
    tia_50k = Tia(gm=4.9e-3, g_in=1e-7, c_in=210e-15, g_out=155e-6, c_out=320e-15, r_f=50e3, c_f=29e-15)
    fitted_50k = blocks.fit_tia(fake_state(tia_50k))
    assert (fitted_50k.gm, fitted_50k.r_f, fitted_50k.c_f, fitted_50k.c_in, fitted_50k.g_out) == \
        pytest.approx((4.9e-3, 50e3, 29e-15, 210e-15, 155e-6), rel=1e-6)
    assert fitted_50k.r_leg is None

    tia_10k = Tia(**{**tia_50k.__dict__, "r_tg": 85.0, "r_leg": 12.4e3, "c_leg": 19e-15})
    fitted_10k = blocks.fit_tia(fake_state(tia_10k), fake_state(tia_50k), fitted_50k)
    assert (fitted_10k.r_tg, fitted_10k.r_leg, fitted_10k.c_leg) == pytest.approx((85.0, 12.4e3, 19e-15), rel=1e-4)


# RF drawn as segments: its spread capacitance is found on the grid and kept
# out of CF, C_in and the leg.
def test_fit_spread_rf_and_leg():
    tia_50k = Tia(gm=4.9e-3, g_in=1e-7, c_in=210e-15, g_out=155e-6, c_out=320e-15, r_f=50e3, c_f=32e-15,
                  c_rf=55e-15)
    fitted_50k = blocks.fit_tia(fake_state(tia_50k))
    assert (fitted_50k.r_f, fitted_50k.c_f, fitted_50k.c_rf, fitted_50k.c_in) == \
        pytest.approx((50e3, 32e-15, 55e-15, 210e-15), rel=1e-2)

    tia_10k = Tia(**{**tia_50k.__dict__, "r_tg": 85.0, "r_leg": 12.4e3, "c_leg": 27e-15})
    fitted_10k = blocks.fit_tia(fake_state(tia_10k), fake_state(tia_50k), fitted_50k)
    assert (fitted_10k.r_tg, fitted_10k.r_leg, fitted_10k.c_leg) == pytest.approx((85.0, 12.4e3, 27e-15), rel=1e-4)
    with pytest.raises(ModelError, match="50 kOhm state"):
        blocks.fit_tia(fake_state(tia_10k), None, fitted_50k)


# A leg with its own spread capacitance reads as a negative R_TG, so the TG
# is taken as a short and the DC value stays whole.
def test_spread_leg_takes_tg_as_short():
    tia_50k = Tia(gm=4.9e-3, g_in=1e-7, c_in=210e-15, g_out=155e-6, c_out=320e-15, r_f=50e3, c_f=32e-15,
                  c_rf=55e-15)
    state_50k = fake_state(tia_50k)
    leg = chain.rf_transfer(S, 13.6e3, 14e-15) + S * 27e-15
    state_10k = dict(state_50k, y11=state_50k["y11"] + leg, y12=state_50k["y12"] - leg, y22=state_50k["y22"] + leg)
    fitted = blocks.fit_tia(state_10k, state_50k, blocks.fit_tia(state_50k))
    assert fitted.r_tg == 0.0
    assert fitted.r_leg == pytest.approx(13.6e3, rel=1e-3)
    assert 27e-15 - 14e-15 / 3 < fitted.c_leg < 27e-15


def test_spread_rf_lowers_feedback_at_high_frequency():
    lumped = ideal_tia()
    spread = ideal_tia(c_rf=60e-15)
    low, high = np.array([2j * math.pi * 1e3]), np.array([2j * math.pi * 300e6])
    assert chain.feedback_admittance(low, spread)[0].real == pytest.approx(1 / 50e3, rel=1e-6)
    assert chain.feedback_admittance(low, lumped)[0].imag == pytest.approx(2 * math.pi * 1e3 * 30e-15, rel=1e-6)
    assert chain.feedback_admittance(low, spread)[0].imag == pytest.approx(2 * math.pi * 1e3 * 20e-15, rel=1e-4)
    assert abs(chain.rf_transfer(high, 50e3, 60e-15)[0]) < 0.9 / 50e3
    assert chain.rf_shunt(low, 50e3, 60e-15)[0].imag == pytest.approx(2 * math.pi * 1e3 * 30e-15, rel=1e-4)


def test_tia_that_is_off_fails():
    tia = Tia(gm=0.0, g_in=0, c_in=210e-15, g_out=155e-6, c_out=320e-15, r_f=50e3, c_f=29e-15)
    with pytest.raises(ModelError, match="not conducting"):
        blocks.fit_tia(fake_state(tia))


# WORST CASES

def test_lowest_either_order():
    assert chain.lowest({"dark": 90.0, "full": 80.0}) == ("full", 80.0)
    assert chain.lowest({"dark": 80.0, "full": 90.0}) == ("dark", 80.0)


def test_highest_either_order():
    assert chain.highest({"dark": 4.0, "full": 6.0}) == ("full", 6.0)
    assert chain.highest({"dark": 6.0, "full": 4.0}) == ("dark", 6.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        chain.lowest({})


# MISSING OR GARBLED BLOCK RESULTS

def test_missing_state_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        blocks.read_state(str(tmp_path), "r0_s0")


def test_garbled_table_fails():
    with pytest.raises(ModelError, match="not a number"):
        blocks.read_table(os.path.join(CASES, "model_drive_garbled.txt"), ["x_re", "x_im"], min_rows=1)


def test_missing_column_fails():
    with pytest.raises(ModelError, match="no column core_re"):
        blocks.read_table(os.path.join(CASES, "model_drive_garbled.txt"), ["core_re"], min_rows=1)


def test_noise_with_nan_fails():
    with pytest.raises(ModelError, match="nan"):
        blocks.read_noise(os.path.join(CASES, "model_noise_nan.txt"))


def test_short_table_fails():
    with pytest.raises(ModelError, match="rows"):
        blocks.read_table(os.path.join(CASES, "model_drive_short.txt"), ["x_re"], min_rows=10)


def test_chain_log_without_bandwidth_fails():
    with pytest.raises(ModelError, match="no bw50_mhz"):
        bench.read_figures(os.path.join(CASES, "model_ac_missing.log"), ["bw50_mhz", "bw10_mhz"])


def test_chain_log_with_nan_fails():
    with pytest.raises(ModelError, match="bw10_mhz is nan"):
        bench.read_figures(os.path.join(CASES, "model_ac_garbled.log"), ["bw50_mhz", "bw10_mhz"])


def test_bench_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "no run folder" in capsys.readouterr().err
