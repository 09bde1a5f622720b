import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, RAIL, THICKOX, \
    Sheet, finger_size, microns, read_schematic  # noqa: E402

# DEVICE SIZES
# Finger sizes are read from the schematic, so a resized device needs only a
# rerun. A changed finger count stops the script, because the patterns below
# are drawn for these counts.
FINGERS = {"xm1": 4, "xm2": 4, "xm3": 2, "xm4": 2, "xm5": 2, "xm_range": 8, "xm_start": 1,
           "xm6": 4, "xm7": 4, "xm6c": 4, "xm7c": 4, "xm5v": 1, "xmvc": 1, "xmvb": 1}


def finger(name):
    return finger_size("ccii_core", SCHEMATIC, FINGERS, name)


SCHEMATIC = read_schematic("ccii.sp", "ccii_core.sp")
MIRROR = finger("xm3")
PAIR = finger("xm1")
FLIP = finger("xm6")
CASCODE = finger("xm6c")
SWITCH = finger("xm_range")
START = finger("xm_start")
VC_SOURCE = finger("xm5v")
VC_DIODE = finger("xmvc")
VC_FOOT = finger("xmvb")
SEGMENT = microns(SCHEMATIC["xrs_a"]["l"])
R4_LENGTH = microns(SCHEMATIC["xr4"]["l"])
MATCH_CAP = microns(SCHEMATIC["xc_match"]["w"])
VC_CAP = microns(SCHEMATIC["xcvc"]["w"])
for one, other in (("xm3", "xm4"), ("xm3", "xm5"), ("xm1", "xm2"), ("xm6", "xm7"), ("xm6c", "xm7c")):
    if finger(one) != finger(other):
        raise SystemExit(f"ccii_core: {one} and {other} no longer share one finger size")
segments = [SCHEMATIC[name] for name in ("xrs_a", "xrs_b1", "xrs_b2", "xrs_b3", "xrs_b4")]
if any(SCHEMATIC[name]["w"] != SCHEMATIC[name]["l"] for name in ("xc_match", "xcvc")) or \
        any((segment["w"], segment["l"]) != ("2u", SCHEMATIC["xrs_a"]["l"]) for segment in segments) or SCHEMATIC["xr4"]["w"] != "2u":
    raise SystemExit("ccii_core: the layout draws square capacitors, 2 um resistors and five equal RS segments")

GAP = 0.72  # between fingers

sheet = Sheet("ccii_core")
box, hline, vline, via, stack, label, place, tie_rail = (sheet.box, sheet.hline, sheet.vline, sheet.via, sheet.stack,
                                                         sheet.label, sheet.place, sheet.tie_rail)
bus = defaultdict(list)  # net: y of every branch that reaches its Metal3 column


def cap(x, y, net_side, length):
    """cmim whose top plate reaches the bus in Metal4."""
    to_bus(net_side, *sheet.mim(x, y, length, length), low=3)


# MOS ROWS
# One finger a PCell (ng=1), so that any order of devices can share a row.
# Strips of the rail net run straight down into the tie rail under the row,
# the others reach Metal2 tracks over the fingers, and gates rise to tracks above.

def pitch(length, gap=GAP):
    return length + 0.68 + gap


def row_width(count, length, gap=GAP):
    return (count - 1) * pitch(length, gap) + length + 0.68


def mos_row(kind, size, x, y, fingers, gap=GAP, tracks=(), gate_tracks=None, exits=None, rail=None):
    width, length = size
    levels = {net: y + 1.0 + round(index * (width - 2.0) / max(len(tracks) - 1, 1), 1) for index, net in enumerate(tracks)}
    gate_tracks, exits = gate_tracks or {}, exits or {}
    rail_net, rail_y = rail or (None, None)
    on_track, on_gate = defaultdict(list), defaultdict(list)
    for index, (left, gate, right) in enumerate(fingers):
        shape = place(kind, x + index * pitch(length, gap), y, w=f"{width}u", l=f"{length}u", ng="1")
        activ, poly = shape(ACTIV), shape(GATPOLY)
        strips = {"left": activ.left + 0.15, "right": activ.right - 0.15}
        for net, strip in ((left, strips["left"]), (right, strips["right"])):
            if net in levels:
                via(0, strip, levels[net])
                on_track[net].append(strip)
            if net == rail_net:
                box(METAL1, strip - 0.08, rail_y, strip + 0.08, activ.bottom)

        # gate contact
        center = sheet.gate_contact(activ, poly)
        if gate in (left, right):
            strip = strips["right" if gate == right else "left"]
            box(METAL1, min(strip - 0.08, center - 0.14), activ.top - 0.3, max(strip + 0.08, center + 0.14), activ.top + 0.55)
        if gate in gate_tracks:
            box(METAL1, center - 0.14, activ.top + 0.4, center + 0.14, gate_tracks[gate] + 0.15)
            via(0, center, gate_tracks[gate])
            on_gate[gate].append(center)

    for net, spots in on_track.items():
        track(net, spots, levels[net], exits.get(net))
    for net, spots in on_gate.items():
        track(net, spots, gate_tracks[net], exits.get(net))

    first, last = x - 0.62, activ.right + 0.62
    box(THICKOX, first, y - 0.62, last, activ.top + 0.9)
    if kind == "pmosHV":
        box(PSD, first + 0.44, y - 0.4, last - 0.44, activ.top + 0.4)


def track(net, xs, y, side=None):
    ends = [*xs, *([COLUMNS[side][net]] if side else [])]
    hline(METAL2, min(ends), max(ends), y)
    if side:
        via(1, COLUMNS[side][net], y)
        bus[net].append(y)


def to_bus(net_side, x, y, low=0):
    net, side = net_side
    stack(x, y, low, 3)
    hline(METAL4, x, COLUMNS[side][net], y)
    via(2, COLUMNS[side][net], y)
    bus[net].append(y)


def pattern(order, devices, dummy):
    """Fingers in the given order between two dummies; the right half is mirrored, so each device has as many fingers of either orientation."""
    fingers = [dummy]
    for index, name in enumerate(order):
        source, gate, drain = devices[name]
        fingers.append((drain, gate, source) if index >= len(order) / 2 else (source, gate, drain))
    return fingers + [dummy]


# FLOORPLAN
# The matched arrays stack in one column centred on x = CENTER, main devices
# left of each array's symmetry line and replica devices mirrored on the
# right. The main conveyor's nets rise in Metal3 columns on the left, the
# replica's and the flip mirror's on the right. Side devices reach the
# columns in Metal4.

CENTER = 0.0
HALF = 0.62 + max(row_width(14, MIRROR[1]), row_width(10, FLIP[1], 0.32), row_width(10, CASCODE[1]),
                  row_width(18, SWITCH[1]), 2 * row_width(6, PAIR[1]) + 4.0, 36.0) / 2
LEFT_NETS = ["PD", "VREF", "G_SENSE_MAIN", "S4", "D_MAIN", "RS_MID", "IN", "G_DRIVE_MAIN"]
RIGHT_NETS = ["XR", "S4R", "G_SENSE_REPLICA", "VC", "D_REPLICA", "RS_MID_R", "OUT_R", "G_DRIVE_REPLICA", "J", "K"]
COLUMNS = {"left": {net: CENTER - HALF - 1.0 - index for index, net in enumerate(LEFT_NETS)},
           "right": {net: CENTER + HALF + 1.0 + index for index, net in enumerate(RIGHT_NETS)}}
STRAPS = (CENTER - HALF - len(LEFT_NETS) - 1.3, CENTER + HALF + len(RIGHT_NETS) + 0.7)
SIDES = (STRAPS[0] - 1.5, STRAPS[1] + RAIL + 2.2)  # right edge of the left side devices, left edge of the right ones
EDGE = (SIDES[0] - START[1] - 1.68, SIDES[1] + VC_CAP + 2.6)

# rows from the bottom up, with RAILS the bottom edges of the tie rails
RAILS = [0.0]
switch_y = RAILS[-1] + RAIL + 1.2
RAILS.append(switch_y + SWITCH[0] + 1.8)
segment_y = RAILS[-1] + 3.8
RAILS.append(segment_y + SEGMENT + 3.6)
flip_y = RAILS[-1] + RAIL + 1.2
RAILS.append(flip_y + FLIP[0] + 1.8)
cascode_y = RAILS[-1] + RAIL + 1.2
RAILS.append(cascode_y + CASCODE[0] + 1.8)
pair_y = [RAILS[-1] + RAIL + 1.2]
RAILS.append(pair_y[0] + PAIR[0] + 3.0)
pair_y.append(RAILS[-1] + RAIL + 1.2)
RAILS.append(pair_y[1] + PAIR[0] + 3.0)
ntap_y = RAILS[-1] + RAIL + 1.8
mirror_y = ntap_y + RAIL + 1.2
mirror_top = mirror_y + MIRROR[0]
vb_y = mirror_top + 4.0


# TIES AND WELL
# The two rails between the input pairs stop at the straps, so that R4 can
# reach VDD in Metal1.

for number, y in enumerate(RAILS):
    tie_rail(*(EDGE if number < 5 else (STRAPS[0], STRAPS[1] + RAIL)), y)
for x in STRAPS:
    box(METAL1, x, RAILS[0], x + RAIL, RAILS[-1] + RAIL)
box(NWELL, EDGE[0], ntap_y - 0.8, EDGE[1], mirror_top + 0.7)
tie_rail(EDGE[0] + 0.5, EDGE[1] - 0.5, ntap_y, well=True)
label("VSS", METAL1, CENTER, RAILS[0] + RAIL / 2)
label("VDD", METAL1, CENTER, ntap_y + RAIL / 2)


# PMOS MIRRORS
# M3, M4 and M5 of both conveyors, mirrored about the centre.

mirror = {"M3": ("VDD", "D_MAIN", "D_MAIN"), "M4": ("S4", "D_MAIN", "G_DRIVE_MAIN"), "M5": ("VDD", "D_MAIN", "IN"),
          "M3R": ("VDD", "D_REPLICA", "D_REPLICA"), "M4R": ("S4R", "D_REPLICA", "G_DRIVE_REPLICA"),
          "M5R": ("VDD", "D_REPLICA", "OUT_R")}
half = ["M3", "M3R", "M4", "M4R", "M5", "M5R"]
mos_row("pmosHV", MIRROR, CENTER - row_width(14, MIRROR[1]) / 2, mirror_y,
        pattern(half + half[::-1], mirror, ("VDD", "VDD", "VDD")),
        tracks=["S4", "S4R", "G_DRIVE_MAIN", "IN", "G_DRIVE_REPLICA", "OUT_R"],
        gate_tracks={"D_MAIN": mirror_top + 1.0, "D_REPLICA": mirror_top + 2.0},
        exits={"S4": "left", "G_DRIVE_MAIN": "left", "IN": "left", "D_MAIN": "left",
               "S4R": "right", "G_DRIVE_REPLICA": "right", "OUT_R": "right", "D_REPLICA": "right"},
        rail=("VDD", ntap_y))


# INPUT PAIRS
# M1 and M2 of each conveyor as a cross-coupled quad in two rows, next to its own columns.

quad = row_width(6, PAIR[1])
for y, order, rail in ((pair_y[1], "ABBA", RAILS[5]), (pair_y[0], "BAAB", RAILS[4])):
    for x, side, suffix, x_node in ((CENTER - HALF + 0.62, "left", "MAIN", "PD"),
                                    (CENTER + HALF - 0.62 - quad, "right", "REPLICA", "XR")):
        pair = {"A": (x_node, f"G_SENSE_{suffix}", f"D_{suffix}"), "B": ("VREF", f"G_DRIVE_{suffix}", f"G_DRIVE_{suffix}")}
        mos_row("nmosHV", PAIR, x, y, pattern(order, pair, ("VSS", "VSS", "VSS")),
                tracks=[x_node, "VREF", f"D_{suffix}"],
                gate_tracks={f"G_SENSE_{suffix}": y + PAIR[0] + 1.0, f"G_DRIVE_{suffix}": y + PAIR[0] + 2.0},
                exits={x_node: side, "VREF": "left", f"D_{suffix}": side, f"G_SENSE_{suffix}": side, f"G_DRIVE_{suffix}": side},
                rail=("VSS", rail))


# FLIP MIRROR
# Four units each, ABBAABBA in both rows.

units = "ABBAABBA"
mos_row("nmosHV", FLIP, CENTER - row_width(10, FLIP[1], 0.32) / 2, flip_y,
        pattern(units, {"A": ("VSS", "OUT_R", "J"), "B": ("VSS", "OUT_R", "K")}, ("VSS", "VSS", "VSS")), gap=0.32,
        tracks=["J", "K"], gate_tracks={"OUT_R": flip_y + FLIP[0] + 1.0},
        exits={"J": "right", "K": "right", "OUT_R": "right"}, rail=("VSS", RAILS[2]))
vc_y = cascode_y + CASCODE[0] + 1.0
mos_row("nmosHV", CASCODE, CENTER - row_width(10, CASCODE[1]) / 2, cascode_y,
        pattern(units, {"A": ("J", "VC", "OUT_R"), "B": ("K", "VC", "IN")}, ("VSS", "VSS", "VSS")),
        tracks=["OUT_R", "J", "IN", "K"], gate_tracks={"VC": vc_y},
        exits={"OUT_R": "right", "J": "right", "IN": "left", "K": "right", "VC": "right"}, rail=("VSS", RAILS[3]))


# SOURCE RESISTORS
# Ten segments and two dummies. RS_B of each conveyor is a common centroid,
# and the two RS_A segments sit side by side at the centre.

order = ["dummy", "main_b", "replica_b", "main_b", "replica_b", "main_a", "replica_a",
         "replica_b", "main_b", "replica_b", "main_b", "dummy"]
middle = []
for index in range(len(order)):
    shape = place("rppd", CENTER - 17.5 + 3.0 * index, segment_y, w="2u", l=f"{SEGMENT}u", b="0")
    middle.append(shape(PSD).center().x)
bottom, top_bar = segment_y - 0.28, segment_y + SEGMENT + 0.28
low_tracks = [segment_y - 1.0, segment_y - 1.7, segment_y - 2.4]
high_tracks = [top_bar + 1.0, top_bar + 1.7, top_bar + 2.4]


def joint(positions, end, level, net=None, side=None):
    bar, y = (bottom, low_tracks[level]) if end == "bottom" else (top_bar, high_tracks[level])
    for position in positions:
        vline(METAL1, middle[position], bar, y)
        via(0, middle[position], y)
    track(net, [middle[position] for position in positions], y, side)


# main: X, RS_MID, RS_B1, RS_B2, RS_B3, VSS
joint([5], "top", 2, "PD", "left")
joint([5, 3], "bottom", 0, "RS_MID", "left")
joint([3, 1], "top", 0)
joint([1, 8], "bottom", 1)
joint([8, 10], "top", 1)

# replica
joint([6], "top", 2, "XR", "right")
joint([6, 7], "bottom", 0, "RS_MID_R", "right")
joint([7, 9], "top", 0)
joint([9, 4], "bottom", 2)
joint([4, 2], "top", 1)

for position in (10, 2, 0, 11):
    vline(METAL1, middle[position], bottom, RAILS[1] + RAIL / 2)
for position in (0, 11):
    vline(METAL1, middle[position], top_bar, RAILS[2] + RAIL / 2)


# RANGE SWITCHES
# Eight fingers a conveyor, ABBA four times.

range_y = switch_y + SWITCH[0] + 1.0
mos_row("nmosHV", SWITCH, CENTER - row_width(18, SWITCH[1]) / 2, switch_y,
        pattern("ABBA" * 4, {"A": ("VSS", "RANGE", "RS_MID"), "B": ("VSS", "RANGE", "RS_MID_R")}, ("VSS", "VSS", "VSS")),
        tracks=["RS_MID", "RS_MID_R"], gate_tracks={"RANGE": range_y},
        exits={"RS_MID": "left", "RS_MID_R": "right"}, rail=("VSS", RAILS[0]))
label("RANGE", METAL2, CENTER, range_y)


# START-UP AND R4

start = row_width(1, START[1])
for x, side, suffix in ((SIDES[0] - start, "left", "MAIN"), (SIDES[1], "right", "REPLICA")):
    mos_row("pmosHV", START, x, mirror_y, [("VDD", "VB", f"G_DRIVE_{suffix}")], gate_tracks={"VB": vb_y},
            rail=("VDD", ntap_y))
    to_bus((f"G_DRIVE_{suffix}", side), x + start - 0.15, mirror_y + START[0] / 2)
hline(METAL2, SIDES[0] - start / 2, SIDES[1] + start / 2, vb_y)
label("VB", METAL2, CENTER, vb_y)

# R4 is folded into four equal segments, so that it keeps the height of one
# 10 um resistor beside the input pairs.
quarter = R4_LENGTH / 4
r4_y = RAILS[6] - 3.5 - quarter
for x, outward, side, net in ((SIDES[0] - 2.0, -1, "left", "S4"), (SIDES[1] + 1.0, 1, "right", "S4R")):
    columns = [x + outward * 3.2 * index for index in range(4)]
    for column in columns:
        place("rppd", column, r4_y, w="2u", l=f"{quarter}u", b="0")
    vline(METAL1, x + 1.0, r4_y + quarter + 0.28, ntap_y + RAIL / 2)
    for index, (first, second) in enumerate(zip(columns, columns[1:])):
        y = r4_y - 0.28 if index % 2 == 0 else r4_y + quarter + 0.28
        stack(first + 1.0, y, 0, 1)
        stack(second + 1.0, y, 0, 1)
        hline(METAL2, min(first, second) + 1.0, max(first, second) + 1.0, y)
    to_bus((net, side), columns[-1] + 1.0, r4_y + quarter + 0.28)


# VC GENERATOR

x = SIDES[1] + start + 2.5
mos_row("pmosHV", VC_SOURCE, x, mirror_y, [("VDD", "D_REPLICA", "VC")], gate_tracks={"D_REPLICA": mirror_top + 2.0},
        exits={"D_REPLICA": "right"}, rail=("VDD", ntap_y))
to_bus(("VC", "right"), x + row_width(1, VC_SOURCE[1]) - 0.15, mirror_y + VC_SOURCE[0] / 2)

x = SIDES[1]
foot = row_width(1, VC_FOOT[1])
mos_row("nmosHV", VC_FOOT, x, cascode_y, [("VSS", "VC", "VCS")], tracks=["VCS"], gate_tracks={"VC": vc_y},
        exits={"VC": "right"}, rail=("VSS", RAILS[3]))
mos_row("nmosHV", VC_DIODE, x + foot + 2.5, cascode_y, [("VCS", "VC", "VC")], tracks=["VCS"], gate_tracks={"VC": vc_y},
        exits={"VC": "right"}, rail=("VSS", RAILS[3]))
hline(METAL2, x + foot - 0.15, x + foot + 2.65, cascode_y + 1.0)


# CAPACITORS
# Bottom plates reach the tie rails through a Metal5 tab off the MIM.

x, y = SIDES[1], RAILS[0] + 2.0
cap(x, y, ("VC", "right"), VC_CAP)
box(METAL5, x + VC_CAP - 0.6, RAILS[1] - 1.0, x + VC_CAP + 2.0, RAILS[1] + 1.6)
stack(x + VC_CAP + 1.5, RAILS[1] + RAIL / 2, 0, 4)

y = y + VC_CAP + 3.0
cap(x, y, ("XR", "right"), MATCH_CAP)
box(METAL5, x + MATCH_CAP - 1.2, y + MATCH_CAP - 1.2, x + MATCH_CAP + 1.4, y + MATCH_CAP + 2.8)
stack(x + MATCH_CAP + 0.9, y + MATCH_CAP + 2.3, 0, 4)
vline(METAL1, x + MATCH_CAP + 0.9, y + MATCH_CAP + 2.3, RAILS[2] + RAIL / 2)


# METAL3 COLUMNS AND PORTS

for side in COLUMNS.values():
    for net, x in side.items():
        vline(METAL3, x, min(bus[net]), max(bus[net]))
for net in ["PD", "VREF", "IN", "G_DRIVE_MAIN", "G_SENSE_MAIN"]:
    label(net, METAL3, COLUMNS["left"][net], max(bus[net]))
for net in ["VC", "G_DRIVE_REPLICA", "G_SENSE_REPLICA"]:
    label(net, METAL3, COLUMNS["right"][net], max(bus[net]))

sheet.write()
