import math
import os

import numpy as np

from benches import measure
from model import chain
from model.chain import Conveyor, ModelError, Tia

# Every block is fitted over the same band. It reaches past the 10 kOhm
# bandwidth and stops short of the conveyor's own high-frequency poles.
FIT_START = 1e6
FIT_STOP = 500e6
SCALE = 1e9     # rad/s, keeps the least-squares columns of one order


# READING

def read_table(path, columns, min_rows=10):
    """Frequency and the named columns of an ngspice wrdata file."""
    names = ["frequency"] + list(columns)
    try:
        table = measure.read_table(path, min_rows, names)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if np.any(np.diff(table["frequency"]) <= 0):
        raise ModelError(f"{path}: frequency does not rise")
    return {name: table[name] for name in names}


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def read_state(folder, state):
    """Two-port data of the core and the TIA at one range and photocurrent.

    Every current is the one into the block from its holder, so each ratio
    below is an impedance, an admittance or a gain of the block itself.
    """
    drive_in = read_table(os.path.join(folder, f"drive_in_{state}.txt"),
                          [f"{name}_{part}" for name in ("x", "core", "in", "out") for part in ("re", "im")])
    drive_out = read_table(os.path.join(folder, f"drive_out_{state}.txt"),
                           [f"{name}_{part}" for name in ("core", "in", "out") for part in ("re", "im")])
    frequency = drive_in["frequency"]
    if len(frequency) != len(drive_out["frequency"]) or not np.allclose(frequency, drive_out["frequency"]):
        raise ModelError(f"{folder}: state {state} has two frequency grids")
    return {
        "frequency": frequency,
        "z_in": -complex_column(drive_in, "x"),
        "a_i": complex_column(drive_in, "core"),
        "y_c": -complex_column(drive_out, "core"),
        "y11": -complex_column(drive_in, "in"),
        "y21": -complex_column(drive_in, "out"),
        "y12": -complex_column(drive_out, "in"),
        "y22": -complex_column(drive_out, "out"),
    }


def read_noise(path):
    table = read_table(path, ["density"])
    if np.any(table["density"] < 0):
        raise ModelError(f"{path}: negative noise density")
    return table["frequency"], table["density"]


def read_noise_pair(folder, range_index):
    """Frequency, core and TIA noise densities of one range, on one grid."""
    frequency, core = read_noise(os.path.join(folder, f"noise_core_r{range_index}.txt"))
    tia_frequency, tia = read_noise(os.path.join(folder, f"noise_tia_r{range_index}.txt"))
    if len(frequency) != len(tia_frequency) or not np.allclose(frequency, tia_frequency):
        raise ModelError(f"{folder}: core and TIA noise of range {range_index} have two frequency grids")
    return frequency, core, tia


# FITS

def fit_band(frequency):
    band = (frequency >= FIT_START) & (frequency <= FIT_STOP)
    if np.count_nonzero(band) < 10:
        raise ModelError(f"fewer than 10 points between {FIT_START:.3g} and {FIT_STOP:.3g} Hz")
    return band


def solve_complex(columns, target):
    """Real unknowns x of sum(columns[k] x[k]) = target, least squares over real and imaginary parts."""
    matrix = np.column_stack(columns)
    matrix = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    solution, _, rank, _ = np.linalg.lstsq(matrix, right, rcond=None)
    if rank < len(columns):
        raise ModelError("fit is singular")
    return solution


# Y = G + s C
def fit_admittance(frequency, admittance):
    band = fit_band(frequency)
    omega = 2 * math.pi * frequency[band]
    conductance = float(np.mean(admittance[band].real))
    capacitance = float(np.sum(omega * admittance[band].imag) / np.sum(omega ** 2))
    return conductance, capacitance


# Z = (a0 + a1 s) / (1 + b s), by Levy's linearisation Z = a0 + a1 s - b s Z
def fit_first_order(frequency, impedance):
    band = fit_band(frequency)
    s = 2j * math.pi * frequency[band] / SCALE
    z = impedance[band]
    a0, a1, b = solve_complex([np.ones_like(s), s, -s * z], z)
    return a0, a1 / SCALE, b / SCALE


# Z = a0 / (1 + b s), by Z = a0 - b s Z
def fit_pole(frequency, impedance):
    band = fit_band(frequency)
    s = 2j * math.pi * frequency[band] / SCALE
    z = impedance[band]
    a0, b = solve_complex([np.ones_like(s), -s * z], z)
    return a0, b / SCALE


# Z_in = [R_in + (s L_in || R_L)] || 1/(s C_x)
# C_x is searched on a grid, and the rest is linear once it is taken off.
def fit_input_impedance(frequency, impedance, steps=201, c_x_top=200e-15):
    band = fit_band(frequency)
    s = 2j * math.pi * frequency
    best = None
    for c_x in np.linspace(0, c_x_top, steps):
        series = 1 / (1 / impedance - s * c_x)
        a0, a1, b = fit_first_order(frequency, series)
        if b <= 0 or a1 / b <= a0:
            continue
        model = 1 / ((1 + s * b) / (a0 + a1 * s) + s * c_x)
        error = float(np.sum(np.abs(model[band] / impedance[band] - 1) ** 2))
        if best is None or error < best[0]:
            best = (error, a0, a1, b, c_x)
    if best is None:
        raise ModelError("input impedance has no inductive part to fit")
    _, r_in, a1, b, c_x = best
    r_l = a1 / b - r_in
    return r_in, r_l * b, r_l, c_x


# A_i = A_0 / (1 + a1 s + a2 s^2), by A_i = A_0 - a1 s A_i - a2 s^2 A_i
def fit_current_gain(frequency, gain):
    band = fit_band(frequency)
    s = 2j * math.pi * frequency[band] / SCALE
    a = gain[band]
    a_0, a1, a2 = solve_complex([np.ones_like(s), -s * a, -s ** 2 * a], a)
    if a1 <= 0 or a2 <= 0:
        raise ModelError(f"current gain does not fit two stable poles (a1 = {a1:.3g}, a2 = {a2:.3g})")
    w_c = SCALE / math.sqrt(a2)
    return a_0, w_c, math.sqrt(a2) / a1


def fit_conveyor(state):
    frequency = state["frequency"]
    r_in, l_in, r_l, c_x = fit_input_impedance(frequency, state["z_in"])
    a_0, w_c, q_c = fit_current_gain(frequency, state["a_i"])
    g_c, c_c = fit_admittance(frequency, state["y_c"])
    return Conveyor(r_in=r_in, l_in=l_in, r_l=r_l, c_x=c_x, a_0=a_0, w_c=w_c, q_c=q_c, g_c=g_c, c_c=c_c)


# Y_F = (1/RF) theta/sinh(theta) + s CF, theta = sqrt(s RF C_RF). For each
# RF C_RF on a grid the fit is linear in 1/RF and CF, weighted by 1/|Y_F| so
# that the low end of the band, which sets RF, counts as much as the top. A
# second grid, one coarse step either side of the best, refines it.
def fit_feedback(frequency, admittance, steps=201, tau_top=20e-9):
    band = fit_band(frequency)
    s = 2j * math.pi * frequency[band]
    weight = 1 / np.abs(admittance[band])

    def trial(tau):
        shape = chain.rf_transfer(s, 1.0, tau)
        g, c = solve_complex([shape * weight, s / SCALE * weight], admittance[band] * weight)
        error = float(np.sum(np.abs((g * shape + s / SCALE * c) / admittance[band] - 1) ** 2))
        return error, g, c / SCALE, tau

    step = tau_top / (steps - 1)
    coarse = [fit for fit in map(trial, np.linspace(0, tau_top, steps)) if fit[1] > 0]
    if not coarse:
        raise ModelError("feedback has no positive conductance")
    centre = min(coarse)[3]
    fine = [fit for fit in map(trial, np.linspace(max(centre - step, 0), centre + step, steps)) if fit[1] > 0]
    _, g, c_f, tau = min(coarse + fine)
    return 1 / g, c_f, tau * g


# pi model: Y_F = -y12, gm = y21 - y12, Y_in = y11 + y12, Y_out = y22 + y12,
# with RF's own shunt at each end taken off Y_in and Y_out
def fit_tia(state, state_50k=None, tia_50k=None):
    """TIA of one state. On the 10 kOhm range, state_50k and tia_50k are the
    data and the TIA of the 50 kOhm range at the same photocurrent: the leg is
    what the 10 kOhm range's Y_F adds to the 50 kOhm range's, point by point."""
    frequency = state["frequency"]
    s = 2j * math.pi * frequency
    y_f = -state["y12"]
    gm, _ = fit_admittance(frequency, state["y21"] - state["y12"])
    if gm <= 0:
        raise ModelError(f"TIA gm is {gm:.3g} S, so M_TIA is not conducting")
    if tia_50k is None:
        r_f, c_f, c_rf = fit_feedback(frequency, y_f)
    else:
        r_f, c_f, c_rf = tia_50k.r_f, tia_50k.c_f, tia_50k.c_rf
    shunt = chain.rf_shunt(s, r_f, c_rf)
    g_in, c_in = fit_admittance(frequency, state["y11"] + state["y12"] - shunt)
    g_out, c_out = fit_admittance(frequency, state["y22"] + state["y12"] - shunt)
    if tia_50k is None:
        return Tia(gm=gm, g_in=g_in, c_in=c_in, g_out=g_out, c_out=c_out, r_f=r_f, c_f=c_f, c_rf=c_rf)
    if state_50k is None or len(state_50k["frequency"]) != len(frequency) or \
            not np.allclose(state_50k["frequency"], frequency):
        raise ModelError("the 50 kOhm state is missing or on another frequency grid")

    # Z_leg = R_TG + R_leg / (1 + s R_leg C_leg) = (a0 + a1 s) / (1 + b s)
    leg = 1 / (y_f + state_50k["y12"])
    a0, a1, b = fit_first_order(frequency, leg)
    r_tg = a1 / b if b > 0 else 0.0
    if b > 0 and r_tg < 0:
        # R_TG is 1 to 2% of the leg and shows only far above the leg's pole,
        # where the leg's own spread capacitance adds phase that this form
        # reads as a negative R_TG. The TG is then taken as a short.
        a0, b = fit_pole(frequency, leg)
        r_tg = 0.0
    if b <= 0:
        raise ModelError("leg impedance has no capacitance across R_leg")
    r_leg = a0 - r_tg
    if r_leg <= 0:
        raise ModelError(f"leg splits into R_TG = {r_tg:.3g} and R_leg = {r_leg:.3g} Ohm")
    return Tia(gm=gm, g_in=g_in, c_in=c_in, g_out=g_out, c_out=c_out, r_f=r_f, c_f=c_f, c_rf=c_rf,
               r_tg=r_tg, r_leg=r_leg, c_leg=b / r_leg)
