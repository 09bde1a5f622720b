#!/usr/bin/env python3
import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))

from benches import measure  # noqa: E402
from model import blocks, chain  # noqa: E402
from model.chain import ModelError  # noqa: E402

BLOCK_DECK = "benches/model/blocks.sp"
CHAIN_DECKS = ["benches/ac.sp", "benches/noise.sp"]
RANGES = {0: "50", 1: "10"}
SHARES = (0, 1, 2)      # dark, half and full scale


# DECKS

def prepare_deck(root, source, folder, header, netlist):
    """Copy a bench deck into the run folder with the corner's header and cells."""
    path = os.path.join(root, source)
    if not os.path.isfile(path):
        raise ModelError(f"{source}: no such deck")
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(root, match.group(1))}"
        body.append(line)
    name = os.path.splitext(os.path.basename(source))[0]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return deck


def start(deck, folder):
    log = open(os.path.splitext(deck)[0] + ".log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(process, log, deck):
    status = process.wait()
    log.close()
    if status != 0:
        raise ModelError(f"{os.path.basename(deck)}: ngspice exited with {status}, see {log.name}")

    # ngspice can carry on past a failed command and still exit with 0.
    with open(log.name) as handle:
        for line in handle:
            if re.match(r"\s*error", line, re.IGNORECASE):
                raise ModelError(f"{os.path.basename(log.name)}: {line.strip()}")
    return log.name


def read_figures(log_path, names):
    with open(log_path) as handle:
        text = handle.read()
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise ModelError(f"{os.path.basename(log_path)}: no {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise ModelError(f"{os.path.basename(log_path)}: {name} is not a number: {found[-1]}") from None
        if not math.isfinite(value):
            raise ModelError(f"{os.path.basename(log_path)}: {name} is {value}")
        figures[name] = value
    return figures


def run_decks(root, folder, header, netlist):
    block = prepare_deck(root, BLOCK_DECK, folder, header, netlist)
    chain_decks = [prepare_deck(root, source, folder, header, netlist) for source in CHAIN_DECKS]

    # The block deck runs beside the chain decks, which run one after the other,
    # so no more than two simulations are ever running.
    block_run = start(block, folder)
    chain_logs = []
    try:
        for deck in chain_decks:
            chain_logs.append(finish(*start(deck, folder), deck))
    finally:
        block_log = finish(*block_run, block)
    figures = read_figures(chain_logs[0], ["bw50_mhz", "bw10_mhz"])
    figures.update(read_figures(chain_logs[1], ["noise50_na", "noise10_na"]))
    return figures, block_log


# MODEL

def fit_states(folder):
    """Conveyor and TIA of every range and share, 50 kOhm range first."""
    states, data_50k = {}, {}
    for range_index, range_name in RANGES.items():
        for share in SHARES:
            data = blocks.read_state(folder, f"r{range_index}_s{share}")
            try:
                conveyor = blocks.fit_conveyor(data)
                if range_index == 1:
                    tia = blocks.fit_tia(data, data_50k[share], states[("50", share)][1])
                else:
                    data_50k[share] = data
                    tia = blocks.fit_tia(data)
            except ModelError as error:
                raise ModelError(f"state r{range_index}_s{share}: {error}") from None
            states[(range_name, share)] = (conveyor, tia)
    return states


def overshoot_pct(transfer, rise=1e-9):
    """Overshoot of a 10 MHz square wave, by the step bench's own measure."""
    time, output, stimulus = chain.square_wave(transfer, rise=rise)

    # Three periods and a quarter, so that every edge, the last one too, has
    # a settled level on either side.
    period = time[-1] + time[1]
    count = 3 * len(time) + len(time) // 4
    time = np.concatenate([time + period * k for k in range(4)])[:count]
    return measure.overshoot_pct(time, np.tile(output, 4)[:count], np.tile(stimulus, 4)[:count])


def state_figures(conveyor, tia):
    frequency = chain.frequency_grid()
    response = chain.transimpedance(2j * math.pi * frequency, conveyor, tia)
    return {
        "zt_kohm": abs(response[0]) / 1e3,
        "bw_mhz": chain.bandwidth(frequency, response) / 1e6,
        "peaking_db": chain.peaking_db(response),
        "overshoot_pct": overshoot_pct(lambda s: chain.transimpedance(s, conveyor, tia)),
    }


def model_noise(folder, range_index, conveyor):
    frequency, core, tia = blocks.read_noise_pair(folder, range_index)
    density = chain.input_noise_density(frequency, core, tia, conveyor)
    return chain.noise_rms(frequency, density) * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(description="small-signal model of the receiver against its transistors")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reuse", action="store_true", help="fit the block results already in the folder")
    arguments = parser.parse_args(argv)
    root = os.getcwd()
    try:
        if not arguments.folder:
            raise ModelError("no run folder: set SIGNOFF_DIR or give --folder")
        folder = arguments.folder
        if arguments.reuse:
            transistors = read_figures(os.path.join(folder, "ac.log"), ["bw50_mhz", "bw10_mhz"])
            transistors.update(read_figures(os.path.join(folder, "noise.log"), ["noise50_na", "noise10_na"]))
        else:
            header = os.environ.get("SIGNOFF_HEADER")
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not header or not netlist:
                raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
            transistors, _ = run_decks(root, folder, header, netlist)

        # STATES
        states = fit_states(folder)
        figures = {key: state_figures(*blocks_of_state) for key, blocks_of_state in states.items()}

        # WORST OF DARK, HALF AND FULL SCALE
        summary = {}
        for range_name in RANGES.values():
            of_range = {share: figures[(range_name, share)] for share in SHARES}
            summary[f"model_bw{range_name}_mhz"] = chain.lowest({k: v["bw_mhz"] for k, v in of_range.items()})[1]
            summary[f"model_overshoot{range_name}_pct"] = chain.highest({k: v["overshoot_pct"] for k, v in of_range.items()})[1]
            summary[f"model_peaking{range_name}_db"] = chain.highest({k: v["peaking_db"] for k, v in of_range.items()})[1]
            summary[f"model_zt{range_name}_kohm"] = of_range[0]["zt_kohm"]
        for range_index, range_name in RANGES.items():
            summary[f"model_noise{range_name}_na"] = model_noise(folder, range_index, states[(range_name, 0)][0])
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model/bench.py: {error}", file=sys.stderr)
        return 1

    # RECORD
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump({f"r{name}_s{share}": {"conveyor": dataclasses.asdict(conveyor), "tia": dataclasses.asdict(tia),
                                           "figures": figures[(name, share)]}
                   for (name, share), (conveyor, tia) in states.items()}, handle, indent=1)
        handle.write("\n")

    error_pct = 100 * abs(summary["model_bw50_mhz"] - transistors["bw50_mhz"]) / transistors["bw50_mhz"]
    print(f"bw50_error_pct = {error_pct:.2f}")
    print(f"model_bw50_mhz = {summary['model_bw50_mhz']:.2f}")
    print(f"chain_bw50_mhz = {transistors['bw50_mhz']:.2f}")
    print(f"model_bw10_mhz = {summary['model_bw10_mhz']:.2f}")
    print(f"chain_bw10_mhz = {transistors['bw10_mhz']:.2f}")
    print(f"model_overshoot50_pct = {summary['model_overshoot50_pct']:.2f}")
    print(f"model_overshoot10_pct = {summary['model_overshoot10_pct']:.2f}")
    print(f"model_peaking50_db = {summary['model_peaking50_db']:.3f}")
    print(f"model_peaking10_db = {summary['model_peaking10_db']:.3f}")
    print(f"model_zt50_kohm = {summary['model_zt50_kohm']:.3f}")
    print(f"model_zt10_kohm = {summary['model_zt10_kohm']:.3f}")
    print(f"model_noise50_na = {summary['model_noise50_na']:.2f}")
    print(f"chain_noise50_na = {transistors['noise50_na']:.2f}")
    print(f"model_noise10_na = {summary['model_noise10_na']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
