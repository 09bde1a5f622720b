import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, RAIL, THICKOX, TOPMETAL1, \
    Sheet, finger_size, microns, read_schematic  # noqa: E402

TOPVIA1 = (125, 0)
MIM_LIMIT = 5625.0  # um2, MIM.g

# DEVICE SIZES
# Finger and segment sizes come from the schematic. Counts that the patterns
# below are drawn for stop the script when the schematic changes them.
SCHEMATIC = read_schematic("bias.sp")
FINGERS = {"xmi": 2, "xmi_copy": 2, "xmr": 2, "xni": 1, "xni_twenty": 20, "xmb": 20, "xmp": 3,
           "xml": 2, "xmf": 6, "xms": 2}


def finger(name):
    return finger_size("bias", SCHEMATIC, FINGERS, name)


def series(prefix, count):
    names = sorted((name for name in SCHEMATIC if name.startswith(prefix) and name[len(prefix):].isdigit()),
                   key=lambda name: int(name[len(prefix):]))
    sizes = {(SCHEMATIC[name]["w"], SCHEMATIC[name]["l"]) for name in names}
    if len(names) != count or len(sizes) != 1:
        raise SystemExit(f"bias: the layout draws {prefix} as {count} equal segments, the schematic has "
                         f"{len(names)} in {len(sizes)} sizes")
    width, length = sizes.pop()
    return microns(width), microns(length)


def square(name):
    params = SCHEMATIC[name]
    side = microns(params["w"])
    if params["w"] != params["l"] or side * side > MIM_LIMIT:
        raise SystemExit(f"bias: {name} must be a square plate of at most {MIM_LIMIT:.0f} um2")
    return side


IREF_UNIT = finger("xmi")
NREF_UNIT = finger("xni")
VB_UNIT = finger("xmb")
FOLLOWER = finger("xmf")
SINK = finger("xms")
for one, others in (("xmi", ("xmi_copy", "xmr")), ("xni", ("xni_twenty",)), ("xmb", ("xmp",)), ("xmf", ("xml",))):
    for other in others:
        if finger(one) != finger(other):
            raise SystemExit(f"bias: {one} and {other} no longer share one finger size")
R_REF = series("xrref", 10)
R_ZERO = series("xrz", 9)
R_DAMP = (microns(SCHEMATIC["xrv"]["w"]), microns(SCHEMATIC["xrv"]["l"]))
DAMPED = [name for name in SCHEMATIC if name.startswith("xcd")]
if len(DAMPED) != 8:
    raise SystemExit(f"bias: the layout draws eight damped plates, the schematic has {len(DAMPED)}")
PLATE = square("xcv")
if any(square(name) != PLATE for name in DAMPED):
    raise SystemExit("bias: the damped plates and xcv no longer share one size")
ZERO_CAP, FILTER_CAP, VB_CAP, NREF_CAP = square("xcz"), square("xcls"), square("xcb"), square("xcn")

GAP = 0.72  # between fingers

sheet = Sheet("bias")
box, hline, vline, via, stack, label, place, tie_rail = (sheet.box, sheet.hline, sheet.vline, sheet.via, sheet.stack,
                                                         sheet.label, sheet.place, sheet.tie_rail)
bus = defaultdict(list)  # net: y of every branch that reaches its Metal3 column


# MOS ROWS
# One finger a PCell (ng=1). Strips of the rail net drop into the tie rail
# under the row, the others reach Metal2 tracks at the given levels, and gates
# rise to tracks above. A diode's drain strip joins its gate contact.

def pitch(length):
    return length + 0.68 + GAP


def row_width(count, length):
    return (count - 1) * pitch(length) + length + 0.68


def mos_row(kind, size, x, y, fingers, levels, gate_levels, rail):
    width, length = size
    rail_net, rail_y = rail
    spots = defaultdict(list)
    for index, (left, gate, right) in enumerate(fingers):
        shape = place(kind, x + index * pitch(length), y, w=f"{width}u", l=f"{length}u", ng="1")
        activ, poly = shape(ACTIV), shape(GATPOLY)
        center = sheet.gate_contact(activ, poly)
        for net, strip in ((left, activ.left + 0.15), (right, activ.right - 0.15)):
            if net == rail_net:
                box(METAL1, strip - 0.08, rail_y, strip + 0.08, activ.bottom)
            elif net in levels:
                via(0, strip, levels[net])
                spots[levels[net], net].append(strip)
            elif net != gate:
                raise SystemExit(f"bias: no track for {net} in the row at y = {y}")
            if net == gate:
                box(METAL1, min(strip - 0.08, center - 0.14), activ.top - 0.3, max(strip + 0.08, center + 0.14),
                    activ.top + 0.55)
        if gate in gate_levels:
            box(METAL1, center - 0.14, activ.top + 0.4, center + 0.14, gate_levels[gate] + 0.15)
            via(0, center, gate_levels[gate])
            spots[gate_levels[gate], gate].append(center)
        elif gate != rail_net:
            raise SystemExit(f"bias: no gate track for {gate} in the row at y = {y}")

    for (level, net), xs in spots.items():
        track(net, xs, level)
    first, last = x - 0.62, activ.right + 0.62
    box(THICKOX, first, y - 0.62, last, activ.top + 0.9)
    if kind == "pmosHV":
        box(PSD, first + 0.44, y - 0.4, last - 0.44, activ.top + 0.4)
    return activ.right


def pattern(order, devices, dummy):
    """Fingers in the given order between two dummies; the right half is mirrored, so each device has as many
    fingers of either orientation."""
    fingers = [dummy]
    for index, name in enumerate(order):
        source, gate, drain = devices[name]
        fingers.append((drain, gate, source) if index >= len(order) / 2 else (source, gate, drain))
    return fingers + [dummy]


def track(net, xs, y):
    hline(METAL2, min(xs), COLUMNS[net], y)
    via(1, COLUMNS[net], y)
    bus[net].append(y)


def to_column(net, x, y):
    """Metal4 from a Via4 at (x, y) to the net's column."""
    via(3, x, y)
    hline(METAL4, x, COLUMNS[net], y)
    via(2, COLUMNS[net], y)
    bus[net].append(y)


# FLOORPLAN
# The MOS rows fill the lower left, right-aligned to the Metal3 columns of
# every net, so that the follower's drive node stays short. R_REF and xrv
# take the row above them. xcls, xcz and xcb lie in a strip along the bottom
# and xcv with the eight damped plates in a grid above it. Only Metal1 to
# Metal4 run under the plates.

LEFT = 1.0
ROW_WIDTH = max(row_width(23, NREF_UNIT[1]), row_width(25, VB_UNIT[1]), row_width(8, IREF_UNIT[1]),
                row_width(10, FOLLOWER[1]) + 1.0 + row_width(4, SINK[1]), 12 * (R_REF[0] + 1.0) + 1.0 + R_DAMP[0])
RIGHT = LEFT + ROW_WIDTH
NETS = ["VSS", "VDD", "nref", "IREF", "VB", "ls", "ref", "VREF", "damp", "VREF_SENSE", "VREF_DRIVE"]
COLUMNS = {net: RIGHT + 3.0 + index for index, net in enumerate(NETS)}
EDGE = max(COLUMNS.values()) + 1.5  # right end of the rails and the N-well band

# rows from the bottom up, with RAILS the bottom edges of the substrate tie rails
RAILS = [0.0]
nref_y = RAILS[-1] + RAIL + 1.2
RAILS.append(nref_y + NREF_UNIT[0] + 2.2)
follower_y = RAILS[-1] + RAIL + 1.2
follower_top = follower_y + FOLLOWER[0]
RAILS.append(follower_top + 3.0)
ntaps = [RAILS[-1] + RAIL + 1.8]
vb_y = ntaps[0] + RAIL + 1.2
ntaps.append(vb_y + VB_UNIT[0] + 2.2)
iref_y = ntaps[1] + RAIL + 1.2
iref_top = iref_y + IREF_UNIT[0]
RAILS.append(iref_top + 2.2)
resistor_y = RAILS[-1] + RAIL + 1.8
resistor_top = resistor_y + max(R_REF[1], R_DAMP[1]) + 0.43
RAILS.append(resistor_top + 2.2)


# TIES AND WELL

for y in RAILS:
    tie_rail(0.0, EDGE, y)
for y in ntaps:
    tie_rail(0.5, EDGE, y, well=True)
box(NWELL, 0.0, ntaps[0] - 0.8, EDGE + 0.5, iref_top + 0.7)
for y in RAILS:
    stack(COLUMNS["VSS"], y + RAIL / 2, 0, 2)
    bus["VSS"].append(y + RAIL / 2)
for y in ntaps:
    stack(COLUMNS["VDD"], y + RAIL / 2, 0, 2)
    bus["VDD"].append(y + RAIL / 2)
label("VSS", METAL1, LEFT + 2.0, RAILS[0] + RAIL / 2)
label("VDD", METAL1, LEFT + 2.0, ntaps[0] + RAIL / 2)


# NMOS MIRROR
# xni (A) at the centre of its twenty copies (B).

units = {"A": ("VSS", "nref", "nref"), "B": ("VSS", "nref", "VB")}
mos_row("nmosHV", NREF_UNIT, RIGHT - row_width(23, NREF_UNIT[1]), nref_y,
        pattern("B" * 10 + "A" + "B" * 10, units, ("VSS", "VSS", "VSS")),
        levels={"VB": nref_y + NREF_UNIT[0] / 2}, gate_levels={"nref": nref_y + NREF_UNIT[0] + 1.0},
        rail=("VSS", RAILS[0]))


# FOLLOWER
# xml (L) at the centre of xmf (F), then xms next to the columns. VREF shares
# its lowest track with xms's drains, and VREF_SENSE rises above the ls track.

levels = {"VREF": follower_y + 1.0, "ref": follower_y + FOLLOWER[0] / 2, "VREF_DRIVE": follower_top - 1.0}
units = {"F": ("VREF", "ls", "VREF_DRIVE"), "L": ("ref", "ls", "ls")}
x = RIGHT - row_width(10, FOLLOWER[1]) - 1.0 - row_width(4, SINK[1])
follower_right = mos_row("nmosHV", FOLLOWER, x, follower_y, pattern("FFFLLFFF", units, ("VSS", "VSS", "VSS")),
                         levels=levels, gate_levels={"ls": follower_top + 1.0}, rail=("VSS", RAILS[1]))
units = {"S": ("VSS", "VREF_SENSE", "VREF")}
mos_row("nmosHV", SINK, follower_right + 1.0, follower_y, pattern("SS", units, ("VSS", "VSS", "VSS")),
        levels=levels, gate_levels={"VREF_SENSE": follower_top + 2.0}, rail=("VSS", RAILS[1]))


# VB UNITS
# Twenty xmb units (A), then the three xmp units (B) at the end next to the
# columns, where the drive node is short. xmp's current only sets the
# follower's bias, so its units are not interleaved with xmb's.

units = {"A": ("VDD", "VB", "VB"), "B": ("VDD", "VB", "VREF_DRIVE")}
mos_row("pmosHV", VB_UNIT, RIGHT - row_width(25, VB_UNIT[1]), vb_y,
        pattern("A" * 20 + "BBB", units, ("VDD", "VDD", "VDD")),
        levels={"VREF_DRIVE": vb_y + VB_UNIT[0] / 2}, gate_levels={"VB": vb_y + VB_UNIT[0] + 1.0},
        rail=("VDD", ntaps[0]))


# IREF MIRROR
# The IREF diode (A), its copy into the VB chain (C) and the VREF copy (B),
# two fingers each in common centroid.

units = {"A": ("VDD", "IREF", "IREF"), "B": ("VDD", "IREF", "ls"), "C": ("VDD", "IREF", "nref")}
mos_row("pmosHV", IREF_UNIT, RIGHT - row_width(8, IREF_UNIT[1]), iref_y,
        pattern("CABBAC", units, ("VDD", "VDD", "VDD")),
        levels={"nref": iref_y + 1.0, "ls": iref_y + IREF_UNIT[0] - 1.0}, gate_levels={"IREF": iref_top + 1.0},
        rail=("VDD", ntaps[1]))


# RESISTORS
# R_REF is ten segments in one run between two dummies. Neighbouring bars
# join in Metal1, so the string folds from the top of segment 1 to the top of
# segment 10, which drops to VSS. xrz folds the same way under xcz, from
# zero at its first top bar to VSS at its last bottom bar.

def resistor_string(x, y, size, order, pitch_x, rails):
    """Segments from (x, y) in the given order, dummies and the free end of the string tied to the rails at
    y = rails (bottom, top); returns the top bar of the string's first segment."""
    width, length = size
    middle = []
    for position in range(len(order)):
        place("rppd", x + pitch_x * position, y, w=f"{width}u", l=f"{length}u", b="0")
        middle.append(x + pitch_x * position + width / 2)
    bars = {"bottom": y - 0.28, "top": y + length + 0.28}
    string = [position for position, name in enumerate(order) if name != "dummy"]
    for index, (first, second) in enumerate(zip(string, string[1:])):
        hline(METAL1, middle[first], middle[second], bars["bottom" if index % 2 == 0 else "top"])
    for position, name in enumerate(order):
        if name == "dummy":
            vline(METAL1, middle[position], bars["bottom"], rails[0])
            vline(METAL1, middle[position], bars["top"], rails[1])
    end = "top" if len(string) % 2 == 0 else "bottom"
    vline(METAL1, middle[string[-1]], bars[end], rails[end == "top"])
    return middle[string[0]], bars["top"]


rails = (RAILS[3] + RAIL / 2, RAILS[4] + RAIL / 2)
order = ["dummy", *["segment"] * 10, "dummy"]
x, y = resistor_string(LEFT, resistor_y, R_REF, order, R_REF[0] + 1.0, rails)
vline(METAL1, x, y, y + 1.0)
via(0, x, y + 1.0)
track("ref", [x], y + 1.0)

x = LEFT + 12 * (R_REF[0] + 1.0) + 1.0
place("rppd", x, resistor_y, w=f"{R_DAMP[0]}u", l=f"{R_DAMP[1]}u", b="0")
vline(METAL1, x + R_DAMP[0] / 2, resistor_y - 0.28, rails[0])
vline(METAL1, x + R_DAMP[0] / 2, resistor_y + R_DAMP[1] + 0.28, resistor_y + R_DAMP[1] + 1.3)
via(0, x + R_DAMP[0] / 2, resistor_y + R_DAMP[1] + 1.3)
track("damp", [x + R_DAMP[0] / 2], resistor_y + R_DAMP[1] + 1.3)


# MIM PLATES
# Each top plate leaves through TopVia1 to a Metal5 island off the MIM and
# drops to Metal4, and each bottom plate through a Metal5 tab off its rim.
# xcz, xcls, xcn and xcb take a strip along the bottom, xcn over the
# NMOS mirror and the follower. xcz sits beside the
# columns over xrz, so that the node zero, which the loop sees on the drive
# node above 0.7 MHz, has only its own resistor under its plate. xcv and the
# eight damped plates form a grid above. They all carry VREF on one TopMetal1
# sheet, because the kit's cmim leaves its top plate only 0.02 um inside a
# 58 um MIM and neighbouring top plates would break TM1.b.

def plate(x, y, side):
    """cmim at (x, y); returns its TopMetal1 box."""
    return sheet.place("cmim", x, y, w=f"{side}u", l=f"{side}u")(TOPMETAL1)


def island(x, y, side, edge, along):
    """Top-plate exit beyond the given edge of the plate at (x, y), at along um from its lower or left corner;
    returns the island's via position."""
    outward = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}[edge]
    if outward[0]:
        base = x if outward[0] < 0 else x + side
        spot = (base + outward[0] * 3.0, y + along)
        box(TOPMETAL1, base - outward[0] * 1.5, spot[1] - 1.0, base + outward[0] * 3.4, spot[1] + 1.0)
        box(METAL5, base + outward[0] * 1.4, spot[1] - 1.0, base + outward[0] * 3.4, spot[1] + 1.0)
        box(TOPVIA1, base + outward[0] * 2.0 - 0.21, spot[1] - 0.21, base + outward[0] * 2.0 + 0.21, spot[1] + 0.21)
    else:
        base = y if outward[1] < 0 else y + side
        spot = (x + along, base + outward[1] * 3.0)
        box(TOPMETAL1, spot[0] - 1.0, base - outward[1] * 1.5, spot[0] + 1.0, base + outward[1] * 3.4)
        box(METAL5, spot[0] - 1.0, base + outward[1] * 1.4, spot[0] + 1.0, base + outward[1] * 3.4)
        box(TOPVIA1, spot[0] - 0.21, base + outward[1] * 2.0 - 0.21, spot[0] + 0.21, base + outward[1] * 2.0 + 0.21)
    return spot


def tab(x, y, side, edge, along):
    """Bottom-plate exit, a Metal5 tab beyond the plate's rim; returns the tab's via position."""
    if edge in ("left", "right"):
        base = x - 0.6 if edge == "left" else x + side + 0.6
        sign = -1 if edge == "left" else 1
        box(METAL5, base - sign * 0.1, y + along - 0.6, base + sign * 1.6, y + along + 0.6)
        return base + sign * 1.0, y + along
    base = y - 0.6 if edge == "bottom" else y + side + 0.6
    sign = -1 if edge == "bottom" else 1
    box(METAL5, x + along - 0.6, base - sign * 0.1, x + along + 0.6, base + sign * 1.6)
    return x + along, base + sign * 1.0


def riser(net, x, y, level):
    """Metal4 up from a via at (x, y) to level, then across to the net's column, to keep a run out from under
    xcz."""
    via(3, x, y)
    vline(METAL4, x, y, level)
    hline(METAL4, x, COLUMNS[net], level)
    via(2, COLUMNS[net], level)
    bus[net].append(level)


BOTTOM = 0.6
SPACE = 1.8  # between MIMs whose bottom plates differ
grid_x = [LEFT + index * (PLATE + SPACE) for index in range(3)]
block_right = grid_x[-1] + PLATE

# bottom strip
x_zero = EDGE + 5.0
plate(x_zero, BOTTOM, ZERO_CAP)
plate(LEFT, BOTTOM, FILTER_CAP)
x_vb = block_right - VB_CAP
plate(x_vb, BOTTOM, VB_CAP)
x_nref = LEFT + FILTER_CAP + 6.0
plate(x_nref, BOTTOM, NREF_CAP)
strip_top = BOTTOM + max(ZERO_CAP, FILTER_CAP, VB_CAP, NREF_CAP)
if x_nref + NREF_CAP + 6.0 > COLUMNS["VSS"]:
    raise SystemExit("bias: xcn no longer fits left of the columns")
if x_zero + ZERO_CAP + 6.0 > x_vb or LEFT + FILTER_CAP + 6.0 > RIGHT - row_width(10, FOLLOWER[1]) - 1.0 - \
        row_width(4, SINK[1]):
    raise SystemExit("bias: the bottom strip no longer fits beside the follower and the columns")

# xrz under xcz, its first top bar under the zero tab
zero_x, zero_y = tab(x_zero, BOTTOM, ZERO_CAP, "left", ZERO_CAP - 8.0)
x = zero_x - R_ZERO[0] / 2
rz_y = zero_y - 0.28 - R_ZERO[1]
resistor_string(x, rz_y, R_ZERO, ["segment"] * 9, R_ZERO[0] + 1.0, (RAILS[0] + RAIL / 2, None))
stack(zero_x, zero_y, 0, 4)
tie_rail(EDGE, x + 9 * (R_ZERO[0] + 1.0) + 0.5, RAILS[0])

# grid of xcv and the damped plates
grid_y = [strip_top + 6.0 + index * (PLATE + SPACE) for index in range(3)]
top_plate = [plate(x, y, PLATE) for y in grid_y for x in grid_x]
box(METAL5, grid_x[0] - 0.6, grid_y[1] - 0.6, block_right + 0.6, grid_y[2] + PLATE + 0.6)
box(METAL5, grid_x[1] - 0.6, grid_y[0] - 0.6, block_right + 0.6, grid_y[1])
box(TOPMETAL1, top_plate[0].left, top_plate[0].bottom, top_plate[-1].right, top_plate[-1].top)

# exits
to_column("VREF_DRIVE", *island(x_zero, BOTTOM, ZERO_CAP, "left", ntaps[0] - 10.0 - BOTTOM))
to_column("ls", *island(LEFT, BOTTOM, FILTER_CAP, "right", FILTER_CAP - 4.0))
to_column("VSS", *tab(LEFT, BOTTOM, FILTER_CAP, "right", 6.0))
to_column("nref", *island(x_nref, BOTTOM, NREF_CAP, "right", NREF_CAP - 4.0))
to_column("VSS", *tab(x_nref, BOTTOM, NREF_CAP, "right", 4.0))
riser("VB", *island(x_vb, BOTTOM, VB_CAP, "left", VB_CAP / 2 + 4.0), strip_top + 1.3)
riser("VDD", *tab(x_vb, BOTTOM, VB_CAP, "left", VB_CAP / 2 - 4.0), strip_top + 2.1)
to_column("VREF", *island(grid_x[0], grid_y[0], PLATE, "bottom", PLATE - 8.0))
to_column("VSS", *tab(grid_x[0], grid_y[0], PLATE, "bottom", PLATE / 2))
to_column("damp", *tab(grid_x[1], grid_y[0], PLATE, "bottom", COLUMNS["damp"] + 2.0 - grid_x[1]))


# METAL3 COLUMNS AND PORTS

for net, x in COLUMNS.items():
    vline(METAL3, x, min(bus[net]), max(bus[net]))
for net in ["IREF", "VB", "VREF", "VREF_DRIVE", "VREF_SENSE"]:
    label(net, METAL3, COLUMNS[net], max(bus[net]))

sheet.write()
