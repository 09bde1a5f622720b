#!/usr/bin/env python3
import argparse
import dataclasses
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))

from model import blocks, chain  # noqa: E402
from model.chain import Conveyor, ModelError, Tia  # noqa: E402

BIT_RATE = 100e6
RISE = 1e-9                 # 0 to 100 %, linear
SAMPLES_PER_BIT = 32
SEED = 15
NOISE_START = 10.0
NOISE_STOP = 40e6
SEARCH_BITS = 4             # sampling phases searched, bits after the edge

# The eye uses the dark state of each range. It has the lowest bandwidth of
# dark, half and full scale at every corner, and the model bench takes its
# noise there too.
STATE = 0

RANGES = {"50k": 0, "10k": 1}     # RANGE low and high

# range and light (A), each from dark
CASES = [
    ("50k", 10e-6),
    ("10k", 50e-6),
    ("50k", 2e-6),
]

CONVEYOR_FIELDS = [field.name for field in dataclasses.fields(Conveyor)]
TIA_FIELDS = [field.name for field in dataclasses.fields(Tia)]
STATE_KEYS = [f"r{name}_s{share}" for name in ("50", "10") for share in (0, 1, 2)]


# PRBS

def prbs15(count=32767):
    """x^15 + x^14 + 1, so b[n + 15] = b[n + 14] xor b[n], from all ones."""
    if count < 1:
        raise ModelError("PRBS length must be at least one bit")
    bits = np.empty(count + 15, dtype=np.uint8)
    bits[:15] = 1
    for n in range(count):
        bits[n + 15] = bits[n + 14] ^ bits[n]
    return bits[:count].copy()


# INPUTS

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: not a finite number: {value!r}")
    return float(value)


def _block(entry, cls, fields, where, optional=()):
    if not isinstance(entry, dict):
        raise ModelError(f"{where}: not a table")
    missing = [name for name in fields if name not in entry and name not in optional]
    if missing:
        raise ModelError(f"{where}: no {', '.join(missing)}")
    values = {}
    for name in fields:
        value = entry.get(name)
        values[name] = None if value is None and name in optional else _number(value, f"{where}.{name}")
    return cls(**values)


def load_parameters(path):
    """{state key: (Conveyor, Tia, figures)} from a model_parameters.json."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a table of states")
    missing = [key for key in STATE_KEYS if key not in data]
    if missing:
        raise ModelError(f"{path}: no state {', '.join(missing)}")
    states = {}
    for key in STATE_KEYS:
        entry = data[key]
        where = f"{path}: {key}"
        if not isinstance(entry, dict) or "conveyor" not in entry or "tia" not in entry or "figures" not in entry:
            raise ModelError(f"{where}: needs conveyor, tia and figures")
        conveyor = _block(entry["conveyor"], Conveyor, CONVEYOR_FIELDS, f"{where}.conveyor")
        leg = ("r_tg", "r_leg", "c_leg") if key.startswith("r50") else ()
        tia = _block(entry["tia"], Tia, TIA_FIELDS, f"{where}.tia", optional=leg)
        figures = entry["figures"]
        if not isinstance(figures, dict):
            raise ModelError(f"{where}.figures: not a table")
        figures = {name: _number(figures.get(name), f"{where}.figures.{name}")
                   for name in ("zt_kohm", "bw_mhz", "peaking_db", "overshoot_pct")}
        states[key] = (conveyor, tia, figures)
    return states


def load_noise(folder, range_index):
    frequency, core = blocks.read_noise(os.path.join(folder, f"noise_core_r{range_index}.txt"))
    tia_frequency, tia = blocks.read_noise(os.path.join(folder, f"noise_tia_r{range_index}.txt"))
    if len(frequency) != len(tia_frequency) or not np.allclose(frequency, tia_frequency):
        raise ModelError(f"{folder}: core and TIA noise of range {range_index} have two frequency grids")
    return frequency, core, tia


@dataclasses.dataclass
class Channel:
    conveyor: Conveyor
    tia: Tia
    noise_frequency: np.ndarray
    noise_density: np.ndarray     # input-referred, A/sqrt(Hz)

    def transfer(self, s):
        return chain.transimpedance(s, self.conveyor, self.tia)


def load_channel(folder, range_name):
    if range_name not in RANGES:
        raise ModelError(f"no range {range_name}, only {', '.join(RANGES)}")
    index = RANGES[range_name]
    states = load_parameters(os.path.join(folder, "model_parameters.json"))
    conveyor, tia, _ = states[f"r{range_name[:2]}_s{STATE}"]
    frequency, core, tia_noise = load_noise(folder, index)
    density = chain.input_noise_density(frequency, core, tia_noise, conveyor)
    return Channel(conveyor, tia, frequency, density)


# WORST CORNER

def corner_figures(states):
    """Lowest bandwidth and highest overshoot and peaking of the 50 kOhm states."""
    of_range = [states[f"r50_s{share}"][2] for share in (0, 1, 2)]
    return {
        "bw50_mhz": min(figures["bw_mhz"] for figures in of_range),
        "overshoot50_pct": max(figures["overshoot_pct"] for figures in of_range),
        "peaking50_db": max(figures["peaking_db"] for figures in of_range),
    }


def pick_worst(figures):
    """Corners for the eye from {corner: corner_figures}: the slowest and the one that rings most.

    The 50 kOhm response has no peaking in frequency at most corners, so the
    ringing is ranked by the square-wave overshoot, with peaking as the tie
    break.
    """
    if not figures:
        raise ModelError("no corners to choose from")
    slowest, _ = chain.lowest({corner: values["bw50_mhz"] for corner, values in figures.items()})
    ringing = max(figures, key=lambda corner: (figures[corner]["overshoot50_pct"], figures[corner]["peaking50_db"]))
    return [slowest] if ringing == slowest else [slowest, ringing]


# STIMULUS

def light_spectrum(bits, samples_per_bit, bit_time, rise):
    """rfft of a 0 to 1 NRZ record with linear edges centred on the bit boundaries.

    Built from the Fourier series of the continuous waveform, so the edges do
    not depend on the sample grid.
    """
    count = len(bits)
    length = count * samples_per_bit
    frequency = np.fft.rfftfreq(length, bit_time / samples_per_bit)
    pattern = np.fft.fft(bits.astype(float))
    index = np.arange(len(frequency)) % count
    pulse = bit_time * np.sinc(frequency * bit_time) * np.exp(-1j * math.pi * frequency * bit_time)
    pulse = pulse * np.sinc(frequency * rise)
    return frequency, samples_per_bit / bit_time * pattern[index] * pulse


# NOISE

def bin_power(frequency, density, length, sample_time, start=NOISE_START):
    """Power of every rfft bin of a record, from the density.

    The power density is linear between the given points, as in
    chain.noise_rms, and held at its last value up to the Nyquist frequency.
    The first bin also takes the band from start up, because the record
    cannot hold anything slower.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency[0] > start * (1 + 1e-9):
        raise ModelError(f"noise density starts at {frequency[0]:.3g} Hz, above {start:.3g} Hz")
    step = 1 / (length * sample_time)
    bins = np.arange(length // 2 + 1) * step
    edges = np.clip(np.concatenate([[0.0], bins[1:] + step / 2]), start, None)
    grid = np.union1d(frequency[frequency >= start], edges)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (np.interp(grid[1:], frequency, power)
                                                          + np.interp(grid[:-1], frequency, power)) * np.diff(grid))])
    result = np.diff(np.interp(edges, grid, cumulative))
    result = np.concatenate([[0.0], result])
    if length % 2 == 0:
        result[-1] = 0.0
    return bins, result


def noise_spectrum(frequency, density, length, sample_time, rng):
    """rfft of a seeded white Gaussian record shaped to the density."""
    _, power = bin_power(frequency, density, length, sample_time)
    white = np.fft.rfft(rng.standard_normal(length))
    return white * np.sqrt(power * length / 2)


def band_rms(record, sample_time, start=NOISE_START, stop=NOISE_STOP):
    """rms of a record over the bins from start to stop, the first bin counted whole."""
    spectrum = np.fft.rfft(record)
    frequency = np.fft.rfftfreq(len(record), sample_time)
    step = frequency[1]
    inside = (frequency > 0) & (frequency + step / 2 > start) & (frequency <= stop)
    return float(math.sqrt(np.sum(2 * np.abs(spectrum[inside]) ** 2) / len(record) ** 2))


# RECORD

@dataclasses.dataclass
class Record:
    bits: np.ndarray
    sample_time: float
    bit_time: float
    clean: np.ndarray           # V, light polarity, no noise
    noise: np.ndarray           # V, light polarity
    swing: float                # V, DC gain times the light's peak to peak
    low: float                  # V, at the low light level
    input_noise_rms: float      # A, record's own, over NOISE_START to NOISE_STOP


def simulate(transfer, bits, light_low, light_high, noise=None, seed=SEED,
             samples_per_bit=SAMPLES_PER_BIT, bit_rate=BIT_RATE, rise=RISE):
    """Periodic response of transfer(s) to the light pattern, V.

    noise is None or (frequency, input-referred density). The result is
    turned so that light is positive, because OUT falls with light.
    """
    bit_time = 1 / bit_rate
    sample_time = bit_time / samples_per_bit
    length = len(bits) * samples_per_bit
    frequency, light = light_spectrum(bits, samples_per_bit, bit_time, rise)
    response = transfer(2j * math.pi * frequency)
    dc = response[0]
    if not np.isfinite(dc) or abs(dc) == 0 or not np.all(np.isfinite(response)):
        raise ModelError("transfer function is not finite")
    sign = 1.0 if dc.real > 0 else -1.0
    response = sign * response

    light = (light_high - light_low) * light
    light[0] += light_low * length
    clean = np.fft.irfft(light * response, length)

    if noise is None:
        output_noise = np.zeros(length)
        noise_rms = 0.0
    else:
        spectrum = noise_spectrum(noise[0], noise[1], length, sample_time, np.random.default_rng(seed))
        noise_rms = band_rms(np.fft.irfft(spectrum, length), sample_time)
        output_noise = np.fft.irfft(spectrum * response, length)
    return Record(bits=bits, sample_time=sample_time, bit_time=bit_time, clean=clean, noise=output_noise,
                  swing=abs(dc) * (light_high - light_low), low=abs(dc) * light_low, input_noise_rms=noise_rms)


# EYE

@dataclasses.dataclass
class Eye:
    phase_ns: float         # sampling time after the input's mid crossing
    opening: float          # vertical, fraction of the swing
    opening_mv: float
    clean_opening: float    # the same without noise
    delay_ns: float         # mean mid crossing after the input's
    jitter_pp_ps: float
    jitter_rms_ps: float
    width: float            # horizontal opening at mid level, fraction of a bit
    q: float
    ber: float


def ber_from_q(q):
    return 0.5 * math.erfc(q / math.sqrt(2)) if math.isfinite(q) else 0.0


def sampled(record, waveform, offset):
    """Sample offset samples after every bit's own edge, one a bit."""
    samples_per_bit = round(record.bit_time / record.sample_time)
    rows = waveform.reshape(len(record.bits), samples_per_bit)
    return np.roll(rows, -(offset // samples_per_bit), axis=0)[:, offset % samples_per_bit]


def crossings(waveform, level, sample_time):
    """Times where the periodic waveform passes level, linear between samples."""
    above = waveform - level
    following = np.roll(above, -1)
    index = np.nonzero((above <= 0) != (following <= 0))[0]
    fraction = above[index] / (above[index] - following[index])
    return (index + fraction) * sample_time


def measure_eye(record, search_bits=SEARCH_BITS):
    bits = record.bits.astype(bool)
    if bits.all() or not bits.any():
        raise ModelError("pattern needs both ones and zeros")
    samples_per_bit = round(record.bit_time / record.sample_time)
    noisy = record.clean + record.noise

    # PHASE
    # The best phase has the highest Q. The widest inner eye would sit where
    # the ringing still spreads the levels, which Q counts and the inner eye
    # does not.
    rows = noisy.reshape(len(bits), samples_per_bit)
    best = None
    for shift in range(search_bits):
        shifted = np.roll(rows, -shift, axis=0)
        ones, zeros = shifted[bits], shifted[~bits]
        spread = ones.std(axis=0) + zeros.std(axis=0)
        with np.errstate(divide="ignore", invalid="ignore"):
            q = np.where(spread > 0, (ones.mean(axis=0) - zeros.mean(axis=0)) / spread, math.inf)
        column = int(np.argmax(q))
        if best is None or q[column] > best[0]:
            best = (float(q[column]), shift * samples_per_bit + column)
    q, offset = best

    # VERTICAL
    values = sampled(record, noisy, offset)
    inner = float(values[bits].min() - values[~bits].max())
    clean = sampled(record, record.clean, offset)
    clean_inner = float(clean[bits].min() - clean[~bits].max())

    # HORIZONTAL
    times = crossings(noisy, record.low + record.swing / 2, record.sample_time)
    if len(times) < 2:
        raise ModelError("the record has fewer than two mid-level crossings")
    angle = 2 * math.pi * times / record.bit_time
    centre = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) * record.bit_time / (2 * math.pi)
    deviation = (times - centre + record.bit_time / 2) % record.bit_time - record.bit_time / 2
    spread_pp = float(deviation.max() - deviation.min())

    # The crossings are counted to the bit that the sampling point after
    # them decides, so the delay is that of the edge before it.
    phase = offset * record.sample_time
    delay = (centre + float(np.mean(deviation)) - phase) % record.bit_time + phase - record.bit_time

    return Eye(phase_ns=phase * 1e9,
               opening=inner / record.swing,
               opening_mv=inner * 1e3,
               clean_opening=clean_inner / record.swing,
               delay_ns=delay * 1e9,
               jitter_pp_ps=spread_pp * 1e12,
               jitter_rms_ps=float(deviation.std()) * 1e12,
               width=max(0.0, 1 - spread_pp / record.bit_time),
               q=q,
               ber=ber_from_q(q))


# PICTURE

def plot_eye(record, eye, title, path):
    # Files written here are generated by model/eyes.py.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    # Every bit of the record is drawn as one trace of two bits about the
    # sampling point, so the worst patterns are in the picture too.
    samples_per_bit = round(record.bit_time / record.sample_time)
    noisy = (record.clean + record.noise) * 1e3
    start = int(round(eye.phase_ns * 1e-9 / record.sample_time)) - samples_per_bit
    window = np.arange(2 * samples_per_bit + 1)
    time = (window - samples_per_bit) * record.sample_time * 1e9
    index = (np.arange(len(record.bits))[:, None] * samples_per_bit + start + window) % len(noisy)
    traces = np.stack([np.broadcast_to(time, index.shape), noisy[index]], axis=-1)

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.3, alpha=0.03))
    axes.autoscale()
    axes.axvline(0, color="black", linewidth=0.6, linestyle=":")
    axes.axhline((record.low + record.swing / 2) * 1e3, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time from sampling point (ns)")
    axes.set_ylabel("OUT below dark level (mV)")
    axes.set_title(f"{title}\nopening {100 * eye.opening:.1f} %, jitter {eye.jitter_pp_ps:.0f} ps p-p, Q {eye.q:.1f}",
                   fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# TABLE

def format_ber(ber):
    return "< 1e-300" if ber < 1e-300 else f"{ber:.2e}"


def write_table(results, path):
    header = ["Corner", "Range", "Light (uA p-p)", "Opening (%)", "Opening (mV)", "Jitter p-p (ps)",
              "Jitter rms (ps)", "Q", "BER"]
    rows = [[result["corner"], result["range"].replace("k", " kOhm"), f"{result['light_ua']:g}",
             f"{100 * result['opening']:.1f}", f"{result['opening_mv']:.1f}", f"{result['jitter_pp_ps']:.0f}",
             f"{result['jitter_rms_ps']:.1f}", f"{result['q']:.1f}", format_ber(result["ber"])] for result in results]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# RUN

def run_case(folder, corner, range_name, light_high, out, bits):
    channel = load_channel(folder, range_name)
    record = simulate(channel.transfer, bits, 0.0, light_high,
                      noise=(channel.noise_frequency, channel.noise_density))
    eye = measure_eye(record)
    model_rms = chain.noise_rms(channel.noise_frequency, channel.noise_density, NOISE_START, NOISE_STOP)
    name = f"eye_{range_name}_{light_high * 1e6:g}ua_{corner}"
    title = f"{corner}, {range_name[:2]} kOhm, 0 to {light_high * 1e6:g} uA, PRBS15 at 100 Mb/s"
    plot_eye(record, eye, title, os.path.join(out, f"{name}.png"))
    result = {"corner": corner, "range": range_name, "light_ua": light_high * 1e6, "state": f"s{STATE}",
              "swing_mv": record.swing * 1e3, "model_noise_na": model_rms * 1e9,
              "record_noise_na": record.input_noise_rms * 1e9, "output_noise_mv": float(record.noise.std()) * 1e3,
              **dataclasses.asdict(eye)}
    with open(os.path.join(out, f"{name}.json"), "w") as handle:
        json.dump(result, handle, indent=1)
        handle.write("\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS15 eyes of the receiver's small-signal model")
    parser.add_argument("--models", required=True, help="folder with one model bench folder a corner")
    parser.add_argument("--corners", nargs="+", required=True, help="corners the model bench ran, tt first")
    parser.add_argument("--out", required=True)
    parser.add_argument("--repeat", type=int, default=1, help="PRBS15 periods in the record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.repeat < 1:
            raise ModelError("--repeat must be at least 1")
        folders = {corner: os.path.join(arguments.models, corner) for corner in arguments.corners}
        figures = {corner: corner_figures(load_parameters(os.path.join(folder, "model_parameters.json")))
                   for corner, folder in folders.items()}
        typical = arguments.corners[0]
        worst = pick_worst(figures)
        chosen = [typical] + [corner for corner in worst if corner != typical]

        os.makedirs(arguments.out, exist_ok=True)
        bits = np.tile(prbs15(), arguments.repeat)
        results = []
        for corner in chosen:
            for range_name, light in CASES:
                results.append(run_case(folders[corner], corner, range_name, light, arguments.out, bits))
                last = results[-1]
                print(f"{corner} {range_name} {light * 1e6:g} uA: opening {100 * last['opening']:.1f} % "
                      f"({last['opening_mv']:.1f} mV), jitter {last['jitter_pp_ps']:.0f} ps p-p, "
                      f"Q {last['q']:.1f}, BER {format_ber(last['ber'])}")
        write_table(results, os.path.join(arguments.out, "eyes.rst"))
        with open(os.path.join(arguments.out, "corners.json"), "w") as handle:
            json.dump({"figures": figures, "worst": worst}, handle, indent=1)
            handle.write("\n")
    except (ModelError, OSError) as error:
        print(f"model/eyes.py: {error}", file=sys.stderr)
        return 1
    print(f"worst corners by the model: {', '.join(worst)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
