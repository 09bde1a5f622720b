#!/usr/bin/env python3
# Writes doc/characteristics.inc, the datasheet's table of electrical
# characteristics. The file is generated from the values.csv of the sign-off
# runs and must not be edited by hand.
import argparse
import csv
import math
import os
import sys
import tomllib

CHAIN = "three blocks extracted"
RX = "rx: front end extracted, data path schematic"
BLOCKS = "data path schematic, OUT shaped as the TIA's"
RUNS = ("receiver", "core", "tia", "bias")                          # one signoff configuration each
CORNERS = ("tt", "ss_hot", "ss_hot_bcs", "ss_cold", "ff_cold")   # the sign-off's five corners

# ROWS
# (rows, parameter, conditions, unit, source, run). The first row of a line
# gives the values; the others share its figure with another limit.
ROWS = [
    (("bw_50k", "bw_50k_stretch"), "-3 dB bandwidth, 50 kOhm", "lowest of dark, half and full scale", "MHz", CHAIN, "receiver"),
    (("bw_10k",), "-3 dB bandwidth, 10 kOhm", "lowest of dark, half and full scale", "MHz", CHAIN, "receiver"),
    (("zt_50k",), "Transimpedance, 50 kOhm", "10 to 90 % of full scale", "kOhm", CHAIN, "receiver"),
    (("zt_10k",), "Transimpedance, 10 kOhm", "10 to 90 % of full scale", "kOhm", CHAIN, "receiver"),
    (("zt_ratio",), "Transimpedance ratio", "mean and 3 sigma, 30 samples", "", CHAIN, "receiver"),
    (("zero_light_difference",), "Zero-light difference, 50 less 10 kOhm", "mean and 3 sigma, 30 samples", "mV", CHAIN, "receiver"),
    (("overshoot_50k",), "Overshoot, 50 kOhm", "10 MHz, 10 uA p-p, 1 ns edges", "%", CHAIN, "receiver"),
    (("overshoot_10k",), "Overshoot, 10 kOhm", "10 MHz, 10 uA p-p, 1 ns edges", "%", CHAIN, "receiver"),
    (("noise_50k", "noise_50k_stretch"), "Input-referred noise, 50 kOhm", ".noise, 10 Hz to 40 MHz", "nA rms", CHAIN, "receiver"),
    (("power",), "Supply power", "tt, 3.3 V, worse range, dark or full scale", "mW", CHAIN, "receiver"),
    (("function", "function_tt"), "PRBS7 bit errors", "100 Mb/s, both ranges", "", CHAIN, "receiver"),
    (("tia_margin_50k",), "TIA loop phase margin, 50 kOhm", "", "deg", CHAIN, "receiver"),
    (("tia_margin_10k",), "TIA loop phase margin, 10 kOhm", "", "deg", CHAIN, "receiver"),
    (("conveyor_loop",), "Conveyor local loop gain, peak", "every sample", "", CHAIN, "receiver"),
    (("vref_margin",), "VREF follower phase margin", "lowest of four states", "deg", CHAIN, "receiver"),
    (("startup",), "Start-up time", "after a 10 us supply ramp, or IREF 10 us late", "us", CHAIN, "receiver"),
    (("overload_recovery",), "Overload recovery", "100 uA for 200 ns, 50 kOhm, to 10 mV", "ns", CHAIN, "receiver"),
    (("range_settle",), "Settling after a RANGE change", "under 5 uA, to 10 mV", "ns", CHAIN, "receiver"),
    (("range_mid_level",), "OUT beyond its end values", "RANGE swept both ways, 1 mV steps", "mV", CHAIN, "receiver"),
    (("tia_headroom",), "M_TIA saturation margin", "dark and full scale, 30 samples", "mV", CHAIN, "receiver"),
    (("flip_cascode_m6c",), "M6c saturation margin", "dark and full scale, 30 samples", "mV", CHAIN, "receiver"),
    (("flip_cascode_m7c",), "M7c saturation margin", "dark and full scale, 30 samples", "mV", CHAIN, "receiver"),
    (("flip_mirror_m7",), "M7 saturation margin", "dark and full scale, 30 samples", "mV", CHAIN, "receiver"),
    (("vref_follower_headroom",), "VREF follower saturation margin", "dark and full scale, 30 samples", "mV", CHAIN, "receiver"),
    (("model_bw_50k",), "Model -3 dB bandwidth, 50 kOhm", "block benches of the corner", "MHz", "model", "receiver"),
    (("model_agreement",), "Model against transistors, bw 50 kOhm", "absolute difference", "%", "model", "receiver"),
    (("core_zero_spread",), "Core dark difference, standard deviation", "30 samples", "mV", "extracted core", "core"),
    (("tia_ratio_spread",), "TIA's own transimpedance ratio, sigma/mean", "IN from a current, 30 samples", "",
     "extracted TIA", "tia"),
    (("bias_vref_spread",), "VREF, standard deviation", "bias alone, 30 samples", "mV", "extracted bias", "bias"),
    (("rx_bw_50k",), "rx -3 dB bandwidth, 50 kOhm", "data path on OUT, lowest of dark, half and full scale", "MHz",
     RX, "receiver"),
    (("psrr_to_30mhz",), "VDD to OUT, 1 to 30 MHz", "worse range, dark, package", "dB", RX, "receiver"),
    (("psrr_at_100mhz",), "VDD to OUT, 100 MHz", "worse range, dark, package", "dB", RX, "receiver"),
    (("rx_supply_power",), "rx supply power, VDD and VDDD", "tt, 3.3 V, RXD 1010 at 100 Mb/s into 1 pF", "mW",
     RX, "receiver"),
    (("threshold_error_nominal",), "RXD threshold against the eye's centre", "2 uA p-p, 50 kOhm, no mismatch", "mV",
     BLOCKS, "receiver"),
    (("threshold_dcd_nominal",), "RXD duty-cycle distortion", "2 uA p-p, 50 kOhm, no mismatch", "ns",
     BLOCKS, "receiver"),
    (("los_assert_nominal",), "LOS assert level, 50 kOhm", "light p-p, no mismatch", "uA", BLOCKS, "receiver"),
    (("los_hysteresis_nominal",), "LOS hysteresis", "deassert over assert, no mismatch", "", BLOCKS, "receiver"),
]


class TableError(Exception):
    pass


def read_values(path):
    """{row: [(where, value)]} from a values.csv that signoff wrote."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv (needs row, where and value columns)")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value '{line['value']}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value is {value}")
            values.setdefault(line["row"], []).append((line["where"] or "", value))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def spread(entries):
    """Least, typical and greatest value of a row.

    The typical value is the one at tt, or the mean of the values at tt where
    there are several (the two 3 sigma bounds of a mismatch row, or its samples).
    """
    if not entries:
        raise TableError("row has no values")
    typical = [value for where, value in entries if where.split(",")[0].split(" ")[0] == "tt"]
    values = [value for _, value in entries]
    return min(values), (sum(typical) / len(typical) if typical else None), max(values)


def number(value):
    if value is None:
        return "-"
    return f"{value:.4g}"


def limit_text(entry):
    """The limit of one [[spec]] entry as the datasheet prints it."""
    low, high = entry.get("min"), entry.get("max")
    for bound in (low, high):
        if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
            raise TableError(f"row {entry.get('name')}: limit {bound!r} is not a number")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f">= {low:g}"
    elif high is not None:
        text = f"<= {high:g}"
    else:
        raise TableError(f"row {entry.get('name')}: no min or max")
    corners = entry.get("corners")
    if corners and set(corners) != set(CORNERS):
        text += " at " + ", ".join(corners)
    return text + (" stretch" if entry.get("stretch") else "")


def read_limits(path, seen=None):
    """{row: limit text} of the [[spec]] entries of a configuration and of the file it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        raise TableError(f"{path}: included twice")
    seen.add(path)
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    limits = {}
    if "include" in config:
        limits.update(read_limits(config["include"], seen))
    for entry in config.get("spec", []):
        if "name" not in entry:
            raise TableError(f"{path}: a [[spec]] entry has no name")
        limits[entry["name"]] = limit_text(entry)
    return limits


def table(values_by_run, limits_by_run):
    """The list-table of every row; a row of a configuration missing from ROWS fails."""
    listed = {(run, row) for rows, _, _, _, _, run in ROWS for row in rows}
    for run, limits in limits_by_run.items():
        for row in limits:
            if (run, row) not in listed:
                raise TableError(f"row {row} of the {run} configuration is not in the table")
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 24 20 14 7 7 7 7 14", "",
             "   * - Parameter", "     - Conditions", "     - Limit", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - Source (run)"]
    for rows, parameter, conditions, unit, source, run in ROWS:
        if run not in values_by_run or run not in limits_by_run:
            raise TableError(f"no values or limits of the {run} run")
        if rows[0] not in values_by_run[run]:
            raise TableError(f"{run} run has no row {rows[0]}")
        for row in rows:
            if row not in limits_by_run[run]:
                raise TableError(f"{run} configuration has no row {row}")
        low, typical, high = spread(values_by_run[run][rows[0]])
        limit = "; ".join(limits_by_run[run][row] for row in rows)
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {limit}", f"     - {number(low)}",
                  f"     - {number(typical)}", f"     - {number(high)}", f"     - {unit}", f"     - {source} ({run})"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's table of electrical characteristics")
    for run in RUNS:
        parser.add_argument(f"--{run}", default=f"build/signoff/{run}/spec/values.csv",
                            help=f"values.csv of the {run} run")
        parser.add_argument(f"--{run}-config", default=f"signoff/{run}.toml", help=f"the {run} configuration")
    parser.add_argument("--out", default="doc/characteristics.inc")
    arguments = parser.parse_args(argv)
    try:
        text = table({run: read_values(getattr(arguments, run)) for run in RUNS},
                     {run: read_limits(getattr(arguments, f"{run}_config")) for run in RUNS})
    except TableError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(".. Generated by doc/characteristics.py from the sign-off runs' values.csv; do not edit.\n\n")
        handle.write(text)
    print(f"characteristics: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
