import math
from dataclasses import dataclass
from typing import Optional

import numpy as np

C_PD = 500e-15      # photodiode
C_L = 500e-15       # output load


class ModelError(Exception):
    pass


@dataclass
class Conveyor:
    r_in: float     # X input resistance at DC
    l_in: float     # inductive part of the input impedance
    r_l: float      # resistance across l_in
    c_x: float      # own capacitance of X, beside the photodiode
    a_0: float      # current gain at DC, 1 - R_in/RS
    w_c: float      # natural frequency of the gain's two poles (nodes D and G)
    q_c: float
    g_c: float      # output conductance at IN
    c_c: float      # output capacitance at IN


@dataclass
class Tia:
    gm: float
    g_in: float
    c_in: float
    g_out: float
    c_out: float
    r_f: float
    c_f: float      # CF with Cgd of M_TIA
    r_tg: Optional[float] = None    # leg, 10 kOhm range only
    r_leg: Optional[float] = None
    c_leg: Optional[float] = None
    c_rf: Optional[float] = None    # RF's own capacitance, spread along its segments


# CONVEYOR

# Z_in = [R_in + (s L_in || R_L)] || 1/(s C_x)
def input_impedance(s, conveyor):
    series = conveyor.r_in + s * conveyor.l_in * conveyor.r_l / (conveyor.r_l + s * conveyor.l_in)
    return 1 / (1 / series + s * conveyor.c_x)


# A_i = A_0 / (1 + s/(Q_c w_c) + s^2/w_c^2)
def current_gain(s, conveyor):
    return conveyor.a_0 / (1 + s / (conveyor.q_c * conveyor.w_c) + (s / conveyor.w_c) ** 2)


# H_c = i_IN / I_PD = A_i / (1 + s C_PD Z_in)
def conveyor_transfer(s, conveyor):
    return current_gain(s, conveyor) / (1 + s * C_PD * input_impedance(s, conveyor))


# TIA

# RF is a row of segments, so its own capacitance C_RF is spread along it. As
# a uniform RC line with theta = sqrt(s RF C_RF) it passes (1/RF) theta/sinh(theta)
# from OUT to IN and puts (1/RF) theta tanh(theta/2) on each end. With no C_RF
# both fall back to the lumped resistor.
def _theta(s, r_f, c_rf):
    theta = np.sqrt(np.asarray(s * r_f * (c_rf or 0.0), dtype=complex))
    small = np.abs(theta) < 1e-4
    return theta, small, np.where(small, 1.0, theta)


def rf_transfer(s, r_f, c_rf):
    theta, small, safe = _theta(s, r_f, c_rf)
    return np.where(small, 1 - theta ** 2 / 6, safe / np.sinh(safe)) / r_f


def rf_shunt(s, r_f, c_rf):
    theta, small, safe = _theta(s, r_f, c_rf)
    return np.where(small, theta ** 2 / 2, safe * np.tanh(safe / 2)) / r_f


# Y_F = RF's transfer + s CF, and on the 10 kOhm range + 1 / (R_TG + R_leg || 1/(s C_leg))
def feedback_admittance(s, tia):
    admittance = rf_transfer(s, tia.r_f, tia.c_rf) + s * tia.c_f
    if tia.r_leg is not None:
        admittance = admittance + 1 / (tia.r_tg + tia.r_leg / (1 + s * tia.r_leg * tia.c_leg))
    return admittance


# v_OUT / i_IN = -(gm - Y_F) / Delta
# Delta = (Y_c + Y_in + Y_F)(Y_out + Y_F + s C_L) + Y_F (gm - Y_F)
def tia_transimpedance(s, tia, conveyor):
    y_f = feedback_admittance(s, tia)
    y_source = conveyor.g_c + s * conveyor.c_c
    y_in = tia.g_in + s * tia.c_in + rf_shunt(s, tia.r_f, tia.c_rf)
    y_out = tia.g_out + s * tia.c_out + rf_shunt(s, tia.r_f, tia.c_rf)
    delta = (y_source + y_in + y_f) * (y_out + y_f + s * C_L) + y_f * (tia.gm - y_f)
    return -(tia.gm - y_f) / delta


# CHAIN

# Z_T = v_OUT / I_PD = H_c * v_OUT / i_IN
def transimpedance(s, conveyor, tia):
    return conveyor_transfer(s, conveyor) * tia_transimpedance(s, tia, conveyor)


# i_n,PD^2 = (i_n,core^2 + i_n,TIA^2) / |H_c|^2
def input_noise_density(frequency, core_density, tia_density, conveyor):
    s = 2j * math.pi * np.asarray(frequency)
    return np.sqrt(core_density ** 2 + tia_density ** 2) / np.abs(conveyor_transfer(s, conveyor))


# FIGURES

def frequency_grid(start=1e5, stop=5e9, per_decade=200):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def bandwidth(frequency, response):
    """First frequency where |H| falls below |H(0)|/sqrt(2), interpolated in log f."""
    relative = np.abs(response) / abs(response[0])
    below = np.nonzero(relative < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("no -3 dB point inside the frequency grid")
    index = below[0]
    fraction = (relative[index - 1] - 1 / math.sqrt(2)) / (relative[index - 1] - relative[index])
    return float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))


def peaking_db(response):
    return float(20 * np.log10(np.max(np.abs(response)) / abs(response[0])))


def square_wave(transfer, period=100e-9, rise=1e-9, points=1 << 14):
    """Steady-state response to a square wave of 0 to 1 with linear edges.

    The light rises at a quarter period and falls at three quarters. transfer
    is a function of s, and the result is normalised to its DC value.
    """
    time = np.arange(points) * period / points
    stimulus = np.clip((time - period / 4) / rise, 0, 1) - np.clip((time - 3 * period / 4) / rise, 0, 1)
    spectrum = np.fft.rfft(stimulus)
    frequency = np.fft.rfftfreq(points, period / points)
    s = 2j * math.pi * frequency
    dc = transfer(np.array([0j]))[0]
    if not np.isfinite(dc) or dc == 0:
        raise ModelError("transfer function has no finite DC value")
    response = np.fft.irfft(spectrum * transfer(s) / dc, points)
    return time, response, stimulus


def noise_rms(frequency, density, start=10.0, stop=40e6):
    """sqrt of the integral of density^2 from start to stop, trapezoids in linear f.

    A logarithmic sweep ends on its last point below stop, as ngspice's does,
    so the grid must reach stop within its own last step.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(density) != len(frequency):
        raise ModelError("noise density needs at least two points, one a frequency")
    reach = frequency[-1] * frequency[-1] / frequency[-2]
    if frequency[0] > start * (1 + 1e-9) or reach < stop * (1 - 1e-9):
        raise ModelError(f"noise density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {start:.3g} to {stop:.3g} Hz")
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    power = density[inside] ** 2
    band = frequency[inside]
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))


# WORST CASES

def lowest(figures):
    """Name and value of the lowest figure of a {name: value} table."""
    if not figures:
        raise ModelError("no figures to choose from")
    name = min(figures, key=figures.get)
    return name, figures[name]


def highest(figures):
    if not figures:
        raise ModelError("no figures to choose from")
    name = max(figures, key=figures.get)
    return name, figures[name]
