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

# The slicer's gain chain leans one way or the other in the dark, as its
# offset decides, so both halves of each stage start from their mean and the
# chain's output from mid-supply. From the side that one sample took, Newton
# cycled at another.
PAIRS = [("s%d_n" % stage, "s%d_p" % stage) for stage in range(1, 6)] + [("se_load_a", "se_load_b")]
MIDDLE = ["dark"]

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
    for first, second in PAIRS:
        first, second = "xrx.xslicer." + first, "xrx.xslicer." + second
        if first not in voltages or second not in voltages:
            sys.exit(f"{source}: no {first} or {second}")
        voltages[first] = voltages[second] = (voltages[first] + voltages[second]) / 2
    if "vdd_bond" not in voltages:
        sys.exit(f"{source}: no vdd_bond")
    for name in MIDDLE:
        voltages["xrx.xslicer." + name] = voltages["vdd_bond"] / 2

    with open(target, "w") as output:
        output.write("* NODESETS OF RX, WRITTEN BY benches/make_nodeset.py\n"
                     "* from the dark operating point at tt; Newton starts here in the AC benches\n")
        for title, pattern in GROUPS:
            group = [name for name in voltages if re.fullmatch(pattern, name)]
            output.write(f"\n* {title}\n")
            for name in group:
                output.write(f".nodeset v({name})={round(voltages.pop(name), 3) + 0.0:g}\n")

    if voltages:
        sys.exit(f"no group for {', '.join(voltages)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
