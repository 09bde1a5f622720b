#!/usr/bin/env python3
"""Write benches/rx_nodeset.sp from an ngspice wrnodev file of rx's dark operating point."""
import re
import sys

# Nodes left to Newton: the board side of the package, nets that Magic named
# by position, resistor chains between two listed nodes, and the kit's own
# subcircuit nodes (capacitor plates, rppd thermal nodes).
SKIPPED = re.compile(
    r"(_board|^range_drive|\.net_[^.]*|\.(mid_[tb]\d+|r\d+|acq_r\d+)|\.x[^.]*\.(\d+|dt))$"
)

GROUPS = [
    ("PINS", r"[^.]*|xrx\.[^.]*"),
    ("FRONT END", r"xrx\.xfront\..*"),
    ("ACQUIRE", r"xrx\.xacquire\..*"),
    ("DETECTOR", r"xrx\.xdetector\..*"),
    ("SLICER", r"xrx\.xslicer\..*"),
    ("LOS", r"xrx\.xlos\..*"),
]


def main(source, target):
    voltages = {}
    for line in open(source):
        match = re.match(r"\.ic v\((\S+)\) = (\S+)", line)
        if match and not SKIPPED.search(match.group(1)):
            voltages[match.group(1)] = float(match.group(2))

    if not voltages:
        sys.exit(f"{source}: no .ic line")
    with open(target, "w") as output:
        output.write("* NODESETS OF RX, WRITTEN BY benches/make_nodeset.py\n"
                     "* from the dark state at tt 40 us after a power-up; Newton starts here in the AC benches\n")
        for title, pattern in GROUPS:
            group = [name for name in voltages if re.fullmatch(pattern, name)]
            output.write(f"\n* {title}\n")
            for name in group:
                output.write(f".nodeset v({name})={round(voltages.pop(name), 3) + 0.0:g}\n")

    if voltages:
        sys.exit(f"no group for {', '.join(voltages)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
