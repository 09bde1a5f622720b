#!/usr/bin/env python3
"""Write the PRBS7 light sources of the benches (benches/prbs_light.sp, benches/prbs_long.sp)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import PRBS_BIT, PRBS_BITS, PRBS_PREAMBLE, PRBS_START, prbs7  # noqa: E402

PREAMBLE = PRBS_PREAMBLE
BITS = PRBS_BITS
BIT_NS = PRBS_BIT * 1e9
EDGE_NS = 1.0
START_NS = PRBS_START * 1e9


def pwl_points(bits):
    points = [(0.0, 0)]
    level = 0
    for number, bit in enumerate(bits):
        edge = START_NS + number * BIT_NS
        if bit != level:
            points.append((edge, level))
            points.append((edge + EDGE_NS, bit))
            level = bit
    return points


# the acquire bench's light runs through both RANGE changes
LONG_BITS = 600


def write_source(name, node, bits, description):
    lines = [f"* PRBS7 LIGHT, WRITTEN BY benches/make_prbs.py",
             f"* {description}, {BIT_NS:g} ns a bit, from {START_NS:g} ns",
             f"v{node} {node} 0 pwl("]
    for time, level in pwl_points(bits):
        lines.append(f"+ {time:g}n {level}")
    lines.append("+ ) td={light_delay}")
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    write_source("prbs_light.sp", "light", prbs7(PREAMBLE + BITS),
                 f"{PREAMBLE} bits of preamble and {BITS} bits")
    write_source("prbs_long.sp", "light", prbs7(LONG_BITS), f"{LONG_BITS} bits")


if __name__ == "__main__":
    main()
