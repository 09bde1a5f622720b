import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, RAIL, THICKOX, \
    Sheet, finger_size, microns, read_schematic  # noqa: E402

# DEVICE SIZES
# Sizes come from the schematic. A changed finger count, segment count or
# unit count stops the script, because the patterns below are drawn for them.
SCHEMATIC = read_schematic("tia.sp")
FINGERS = {"xm_tia": 8, "xm8": 20, "xoff_ref": 1, "xoff_diode": 10, "xoff_a": 5, "xoff_b": 19, "xoff_switch": 1,
           "xtg_n": 4, "xtg_p": 1, "xst_n1": 1, "xst_n2": 1, "xst_nf": 1, "xst_p1": 1, "xst_p2": 1, "xst_pf": 1,
           "xinv2_n": 1, "xinv2_p": 1}


def finger(name):
    return finger_size("tia", SCHEMATIC, FINGERS, name)


TIA = finger("xm_tia")
LOAD = finger("xm8")
REFERENCE = finger("xoff_ref")
SINK = finger("xoff_diode")
SWITCH = finger("xoff_switch")
GATE_N = finger("xtg_n")
GATE_P = finger("xtg_p")
SCHMITT_N = finger("xst_n1")
SCHMITT_P = finger("xst_p1")
FEEDBACK_N = finger("xst_nf")
FEEDBACK_P = finger("xst_pf")
INVERTER_N = finger("xinv2_n")
INVERTER_P = finger("xinv2_p")
for one, other in (("xoff_diode", "xoff_a"), ("xoff_diode", "xoff_b"), ("xst_n1", "xst_n2"), ("xst_p1", "xst_p2")):
    if finger(one) != finger(other):
        raise SystemExit(f"tia: {one} and {other} no longer share one finger size")

# RF and R_leg are drawn as ten and three equal segments of one width.
RF_NAMES = [name for name in SCHEMATIC if re.fullmatch(r"xrf\d+", name)]
LEG_NAMES = [name for name in SCHEMATIC if re.fullmatch(r"xr_leg\d+", name)]
if len(RF_NAMES) != 10 or len(LEG_NAMES) != 3:
    raise SystemExit(f"tia: the layout draws 10 RF and 3 leg segments, the schematic has {len(RF_NAMES)} and {len(LEG_NAMES)}")
SEGMENT_WIDTH = microns(SCHEMATIC["xrf1"]["w"])
RF_LENGTH = microns(SCHEMATIC["xrf1"]["l"])
LEG_LENGTH = microns(SCHEMATIC["xr_leg1"]["l"])
for names, length in ((RF_NAMES, SCHEMATIC["xrf1"]["l"]), (LEG_NAMES, SCHEMATIC["xr_leg1"]["l"])):
    if any((SCHEMATIC[name]["w"], SCHEMATIC[name]["l"]) != (SCHEMATIC["xrf1"]["w"], length) for name in names):
        raise SystemExit("tia: RF and R_leg must be equal segments of one width")
for name in ("xcf", "xc_leg", "xoff_cap", "xc_on"):
    if SCHEMATIC[name]["w"] != SCHEMATIC[name]["l"]:
        raise SystemExit(f"tia: the layout draws {name} square")
CF = microns(SCHEMATIC["xcf"]["w"])
C_LEG = microns(SCHEMATIC["xc_leg"]["w"])
OFFSET_CAP = microns(SCHEMATIC["xoff_cap"]["w"])
FILTER_CAP = microns(SCHEMATIC["xc_on"]["w"])
FILTER_NAMES = [name for name in SCHEMATIC if re.fullmatch(r"xr_on\d+", name)]
if len(FILTER_NAMES) != 2 or len({(SCHEMATIC[name]["w"], SCHEMATIC[name]["l"]) for name in FILTER_NAMES}) != 1:
    raise SystemExit("tia: the layout draws the RANGE_ON resistor as two equal segments")
FILTER_SEGMENT = (microns(SCHEMATIC["xr_on1"]["w"]), microns(SCHEMATIC["xr_on1"]["l"]))

# SINK ARRAY
# Row 0 at the bottom. D is the diode, A the five units into IN, B the
# nineteen switched units, X a dummy. The array is symmetric under a half turn
# about the centre unit, except for the B unit left of centre, whose image is
# the dummy, so D and A share the array's centroid and B is 0.05 of a pitch off.
SINK_ROWS = ["BDBABDB", "DBBDBBD", "BABAXAB", "DBBDBBD", "BDBABDB"]
units = "".join(SINK_ROWS)
for letter, name in (("D", "xoff_diode"), ("A", "xoff_a"), ("B", "xoff_b")):
    if units.count(letter) != FINGERS[name]:
        raise SystemExit(f"tia: the sink array holds {units.count(letter)} units of {name}")

# FEEDBACK ARRAY
# F is an RF segment, L a leg segment; a dummy closes each end. The leg
# segments sit at the centre and halfway to either end, so both strings share
# one centroid.
RESISTOR_ROW = "FFFLFFLFFLFFF"
if RESISTOR_ROW.count("F") != len(RF_NAMES) or RESISTOR_ROW.count("L") != len(LEG_NAMES):
    raise SystemExit("tia: the feedback array no longer holds every segment")

sheet = Sheet("tia")
box, hline, vline, via, stack, label, place, tie_rail = (sheet.box, sheet.hline, sheet.vline, sheet.via, sheet.stack,
                                                         sheet.label, sheet.place, sheet.tie_rail)


# FLOORPLAN
# The parts stack from the bottom up: the sink array under the 2.4 pF offset
# capacitor, the feedback array with CF and C_leg, the NMOS row and the PMOS
# row. IN rises in one Metal3 column over the middle of the sink array, where
# the IN units, the first RF segment, CF, the sink switch and both halves of
# the TG meet it, so IN stays short and never runs far beside another signal.
# OUT rises at the far end of the feedback array, where the last RF segment,
# M_TIA and M8 meet it. Bias and control nets run on Metal2 tracks to Metal3
# columns at the left.

FIELD = ["VB", "IREF", "RANGE", "RANGE_ON", "range_high", "range_off", "off_ref", "off_b"]
COLUMNS = {net: 1.0 + index for index, net in enumerate(FIELD)}
PORTS = ["IN", "GATE", "OUT", "VB", "IREF", "RANGE", "RANGE_ON"]
X0 = COLUMNS[FIELD[-1]] + 2.0
bus = defaultdict(list)  # net: y of every branch that reaches its column
tracks = defaultdict(list)  # (net, y, width): x of every via on the track

SINK_PITCH = SINK[1] + 0.68 + 0.5
SINK_ROW_PITCH = 7.0
SINK_RAILS = [SINK_ROW_PITCH * index for index in range(len(SINK_ROWS) + 1)]
SINK_LEFT = X0 + 1.0
SINK_COUNT = len(SINK_ROWS[0]) + 2
SINK_RIGHT = SINK_LEFT + SINK_COUNT * SINK_PITCH
COLUMNS["IN"] = SINK_LEFT + SINK_COUNT // 2 * SINK_PITCH + (SINK[1] + 0.68) / 2

RESISTOR_PITCH = SEGMENT_WIDTH + 1.0
RESISTOR_LEFT = COLUMNS["IN"] + 1.5
RESISTOR_BOTTOM = SINK_RAILS[-1] + 5.0
COLUMNS["OUT"] = RESISTOR_LEFT + (len(RESISTOR_ROW) + 2) * RESISTOR_PITCH + 0.5

NMOS_RAIL = RESISTOR_BOTTOM + RF_LENGTH + 3.8
NMOS_Y = NMOS_RAIL + RAIL + 1.2
NMOS_TOP = NMOS_Y + max(TIA[0], GATE_N[0], SWITCH[0], INVERTER_N[0], SCHMITT_N[0], FEEDBACK_N[0], GATE_P[0] + 0.5)
N_LEVELS = {"GATE": NMOS_TOP + 1.0, "RANGE": NMOS_TOP + 1.6, "range_off": NMOS_TOP + 2.2, "RANGE_ON": NMOS_TOP + 2.8,
            "range_high": NMOS_TOP + 3.4}

PMOS_RAIL = N_LEVELS["range_high"] + 1.8
PMOS_Y = PMOS_RAIL + RAIL + 1.2
PMOS_TOP = PMOS_Y + max(LOAD[0], REFERENCE[0], INVERTER_P[0], SCHMITT_P[0], FEEDBACK_P[0])
P_LEVELS = {"IREF": PMOS_TOP + 1.0, "RANGE": PMOS_TOP + 1.6, "range_off": PMOS_TOP + 2.2}


# MOS HELPERS
# One PCell a device, with its fingers sharing diffusion. Strips on the rail
# net drop into the tie rail below, other strips take a via to a Metal2 track
# across the fingers or rise in Metal1 to a track above, and gates join in a
# poly bar above the fingers.

class Device:
    def __init__(self, kind, x, y, size, count):
        width, length = size
        shape = place(kind, x, y, w=f"{round(width * count, 3):g}u", l=f"{length:g}u", ng=str(count))
        self.activ = shape(ACTIV)
        self.pitch = length + 0.38
        self.strips = [x + 0.15 + index * self.pitch for index in range(count + 1)]
        self.polys = [(x + 0.34 + index * self.pitch, x + 0.34 + index * self.pitch + length) for index in range(count)]
        if abs(self.activ.right - self.strips[-1] - 0.15) > 0.002:
            raise SystemExit(f"tia: {kind} with ng={count} is no longer drawn at a {self.pitch:g} um finger pitch")

    def down(self, index, rail_y):
        x = self.strips[index]
        box(METAL1, x - 0.08, rail_y, x + 0.08, self.activ.bottom)

    def inside(self, index, net, y, width=0.3):
        x = self.strips[index]
        via(0, x, self.activ.bottom + y)
        tracks[(net, self.activ.bottom + y, width)].append(x)

    def rise(self, index, net, y):
        x = self.strips[index]
        vline(METAL1, x, self.activ.top, y, 0.16)
        via(0, x, y)
        tracks[(net, y, 0.3)].append(x)

    def gates(self, first, last, net=None, y=None, contacts=None):
        """Poly bar over fingers first to last, contacted at each finger or at the given x. With y the contacts
        rise to the net's track; without, the caller vias onto the bar. Returns the bar's centre line."""
        top = self.activ.top
        box(GATPOLY, self.polys[first][0], top if first == last else top + 0.18, self.polys[last][1], top + 0.53)
        spots = contacts or [sum(self.polys[index]) / 2 for index in range(first, last + 1)]
        for x in spots:
            box(CONT, x - 0.08, top + 0.275, x + 0.08, top + 0.435)
        box(METAL1, min(spots) - 0.14, top + 0.205, max(spots) + 0.14, top + 0.505)
        if y is not None:
            for x in spots:
                vline(METAL1, x, top + 0.355, y, 0.28)
                via(0, x, y)
                tracks[(net, y, 0.3)].append(x)
        return top + 0.355

    def dummy(self, index, side):
        """Gate of finger index tied to the strip on the given side (0 left, 1 right)."""
        center = sum(self.polys[index]) / 2
        strip = self.strips[index + side]
        top = self.activ.top
        box(GATPOLY, self.polys[index][0], top, self.polys[index][1], top + 0.53)
        box(CONT, center - 0.08, top + 0.30, center + 0.08, top + 0.46)
        box(METAL1, min(strip - 0.08, center - 0.14), top - 0.3, max(strip + 0.08, center + 0.14), top + 0.55)


def thick_oxide(devices):
    box(THICKOX, min(device.activ.left for device in devices) - 0.62, min(device.activ.bottom for device in devices) - 0.62,
        max(device.activ.right for device in devices) + 0.62, max(device.activ.top for device in devices) + 0.9)


def riser(x, low, high):
    """Metal3 from a Metal1 pad at low to a Metal1 rail at high (either order)."""
    stack(x, low, 0, 2)
    stack(x, high, 0, 2)
    vline(METAL3, x, low, high)


def schmitt_half(kind, x, y, stack_size, feedback_size, rail, levels, middle, far_rail):
    """One half of the RANGE Schmitt trigger: two stacked fingers with strips range_off, middle and the rail,
    and the feedback device from middle to a riser towards the other row's rail."""
    pair = Device(kind, x, y, stack_size, 2)
    pair.down(2, rail)
    pair.gates(0, 1, "RANGE", levels["RANGE"], contacts=[pair.strips[1]])
    pair.rise(0, "range_off", levels["range_off"])
    pair.inside(1, middle, 0.5)
    feedback = Device(kind, pair.activ.right + 2.0, y, feedback_size, 1)
    feedback.inside(0, middle, 0.5)
    feedback.gates(0, 0, "range_off", levels["range_off"])
    riser(feedback.strips[1], y + 0.5, far_rail + RAIL / 2)
    return pair, feedback


# SINK ARRAY
# One finger a PCell, so any unit can take any place. Sources drop into the
# rail below each row, and the gate and the drains rise to three tracks
# above it. A unit right of the centre line has its source on the right, so
# each pair under the half turn holds both orientations. IN takes the top
# track, clear of the others, and ends at the IN column in the middle.

drains = {"D": "off_ref", "A": "IN", "B": "off_b"}
levels = {"off_ref": 0.8, "off_b": 1.4, "IN": 2.4}  # above the finger's top
middle = len(SINK_ROWS[0]) // 2
for row, units in enumerate(SINK_ROWS):
    rail = SINK_RAILS[row]
    row_devices = []
    for column, unit in enumerate("X" + units + "X"):
        device = Device("nmosHV", SINK_LEFT + column * SINK_PITCH, rail + RAIL + 1.2, SINK, 1)
        row_devices.append(device)
        position = column - 1
        mirrored = position > middle or (position == middle and row > len(SINK_ROWS) // 2)
        source, drain = (1, 0) if mirrored else (0, 1)
        if unit == "X":
            device.down(0, rail)
            device.down(1, rail)
            device.dummy(0, 0)
            continue
        device.down(source, rail)
        device.gates(0, 0, "off_ref", device.activ.top + levels["off_ref"])
        device.rise(drain, drains[unit], device.activ.top + levels[drains[unit]])
    thick_oxide(row_devices)

# The offset capacitor lies over the array with its bottom plate (VSS) on the
# middle tie rail.
cap_x = SINK_LEFT + SINK_COUNT * SINK_PITCH / 2 - OFFSET_CAP / 2
cap_y = SINK_RAILS[-1] / 2 - OFFSET_CAP / 2
island = sheet.mim(cap_x, cap_y, OFFSET_CAP, OFFSET_CAP)
hline(METAL4, island[0], COLUMNS["off_ref"], island[1])
via(2, COLUMNS["off_ref"], island[1])
bus["off_ref"].append(island[1])
tie = SINK_RAILS[len(SINK_RAILS) // 2] + RAIL / 2
box(METAL5, cap_x + OFFSET_CAP - 0.6, tie - 0.8, cap_x + OFFSET_CAP + 2.0, tie + 0.8)
stack(cap_x + OFFSET_CAP + 1.5, tie, 0, 4)


# FEEDBACK ARRAY
# Segments are bottom-aligned. RF enters at the bottom of its first segment
# (IN, next to the IN column) and leaves at the bottom of its last (OUT). The
# leg enters at the bottom of its last segment (OUT) and leaves at the top of
# its first, where the leg column rises to the TG. Leg joints pass over RF
# joints on a second Metal2 level.

order = "D" + RESISTOR_ROW + "D"
centers = []
for index, kind in enumerate(order):
    x = RESISTOR_LEFT + index * RESISTOR_PITCH
    place("rppd", x, RESISTOR_BOTTOM, w=f"{SEGMENT_WIDTH:g}u", l=f"{LEG_LENGTH if kind == 'L' else RF_LENGTH:g}u", b="0")
    centers.append(x + SEGMENT_WIDTH / 2)
rf_positions = [index for index, kind in enumerate(order) if kind == "F"]
leg_positions = [index for index, kind in enumerate(order) if kind == "L"][::-1]
COLUMNS["leg"] = centers[leg_positions[-1]]
below = [RESISTOR_BOTTOM - 1.0, RESISTOR_BOTTOM - 1.7, RESISTOR_BOTTOM - 2.4, RESISTOR_BOTTOM - 3.1]
above = [RESISTOR_BOTTOM + RF_LENGTH + 1.0, RESISTOR_BOTTOM + RF_LENGTH + 1.7, RESISTOR_BOTTOM + RF_LENGTH + 2.4]


def bar(position, end):
    if end == "bottom":
        return RESISTOR_BOTTOM - 0.28
    return RESISTOR_BOTTOM + (LEG_LENGTH if order[position] == "L" else RF_LENGTH) + 0.28


def joint(positions, end, level, net=None):
    y = below[level] if end == "bottom" else above[level]
    for position in positions:
        vline(METAL1, centers[position], bar(position, end), y)
        via(0, centers[position], y)
        tracks[(net or f"joint_{end}_{positions[0]}", y, 0.3)].append(centers[position])


def chain(positions):
    """Joints along a string of segments entered at the bottom of the first; returns them and the exit end."""
    end, pairs = "top", []
    for one, other in zip(positions, positions[1:]):
        pairs.append((one, other, end))
        end = "bottom" if end == "top" else "top"
    return pairs, end


rf_pairs, rf_exit = chain(rf_positions)
leg_pairs, leg_exit = chain(leg_positions)
for one, other, end in rf_pairs:
    joint([one, other], end, 0)
for one, other, end in leg_pairs:
    joint([one, other], end, 1)
joint([rf_positions[0]], "bottom", 3, "IN")
joint([rf_positions[-1], leg_positions[0]], rf_exit, 2, "OUT")
joint([leg_positions[-1]], leg_exit, 2, "leg")

# Dummies have both ends on the top rail of the sink array.
for position in (0, len(order) - 1):
    vline(METAL1, centers[position], bar(position, "top"), SINK_RAILS[-1] + RAIL / 2)

# CF AND C_LEG
# Left of the IN column. Bottom plates leave through a Metal5 tab at their
# lower right corner to the IN and leg columns; top plates (OUT) through
# their islands to a Metal4 line above the array that ends on the OUT column.
cap_left = COLUMNS["IN"] - max(CF, C_LEG) - 5.4
out_line = RESISTOR_BOTTOM + RF_LENGTH + 3.1
for size, y, net in ((CF, RESISTOR_BOTTOM + 1.0, "IN"), (C_LEG, RESISTOR_BOTTOM + CF + 4.0, "leg")):
    island = sheet.mim(cap_left, y, size, size)
    box(METAL5, cap_left + size - 0.4, y - 1.5, cap_left + size + 1.4, y - 0.3)
    via(3, cap_left + size + 0.9, y - 0.9)
    hline(METAL4, cap_left + size + 0.9, COLUMNS[net], y - 0.9)
    via(2, COLUMNS[net], y - 0.9)
    bus[net].append(y - 0.9)
vline(METAL4, island[0], RESISTOR_BOTTOM + 1.0 + CF / 2, out_line)
hline(METAL4, island[0], COLUMNS["OUT"], out_line)
via(2, COLUMNS["OUT"], out_line)
bus["OUT"].append(out_line)


# NMOS ROW
# The range decoder's NMOS at the left, the sink switch and the TG about the
# IN column, then M_TIA next to the OUT column. The TG's PMOS sits in its own
# N-well beside its NMOS. Each device's gate track lies below any strip that
# rises past it, so a rising strip never meets its own gate's via.

x = X0 + 1.0
inverter_n = Device("nmosHV", x, NMOS_Y, INVERTER_N, 1)
inverter_n.down(0, NMOS_RAIL)
inverter_n.gates(0, 0, "range_off", N_LEVELS["range_off"])
inverter_n.rise(1, "range_high", N_LEVELS["range_high"])

# xst_n2 and xst_n1 share st_n: strips range_off, st_n, VSS.
schmitt_n, feedback_n = schmitt_half("nmosHV", inverter_n.activ.right + 2.0, NMOS_Y, SCHMITT_N, FEEDBACK_N,
                                     NMOS_RAIL, N_LEVELS, "st_n", PMOS_RAIL)

switch = Device("nmosHV", COLUMNS["IN"] - 5.0, NMOS_Y, SWITCH, 1)
switch.inside(0, "off_b", 2.9)
switch.inside(1, "IN", 3.6)
switch.gates(0, 0, "RANGE_ON", N_LEVELS["RANGE_ON"])

transmission_n = Device("nmosHV", COLUMNS["IN"] + 1.5, NMOS_Y, GATE_N, 4)
for index in range(5):
    transmission_n.inside(index, "IN" if index % 2 == 0 else "leg", 3.6 if index % 2 == 0 else 4.3)
transmission_n.gates(0, 3, "RANGE_ON", N_LEVELS["RANGE_ON"], contacts=[transmission_n.strips[2]])

# Raised by 0.5 um so that its well clears the substrate rail (NW.f1).
transmission_p = Device("pmosHV", COLUMNS["IN"] + 7.5, NMOS_Y + 0.5, GATE_P, 1)
transmission_p.inside(0, "IN", 3.1)
transmission_p.inside(1, "leg", 3.8)
transmission_p.gates(0, 0, "range_off", N_LEVELS["range_off"])
well_tie = transmission_p.activ.right + 1.0
box(ACTIV, well_tie, transmission_p.activ.bottom, well_tie + RAIL, transmission_p.activ.top)
box(METAL1, well_tie, transmission_p.activ.bottom, well_tie + RAIL, transmission_p.activ.top)
for index in range(int((GATE_P[0] - 0.4) / 0.5) + 1):
    y = transmission_p.activ.bottom + 0.2 + index * 0.5
    box(CONT, well_tie + 0.22, y, well_tie + 0.38, y + 0.16)
box(NWELL, transmission_p.activ.left - 0.8, transmission_p.activ.bottom - 0.62, well_tie + RAIL + 0.8,
    transmission_p.activ.top + 0.62)
riser(well_tie + RAIL / 2, transmission_p.activ.bottom + GATE_P[0] / 2, PMOS_RAIL + RAIL / 2)

COLUMNS["GATE"] = COLUMNS["leg"] + 1.2
gain = Device("nmosHV", COLUMNS["GATE"] + 1.0, NMOS_Y, TIA, 10)
for index in range(11):
    if index % 2 == 1 or index in (0, 10):
        gain.down(index, NMOS_RAIL)
    else:
        gain.inside(index, "OUT", TIA[0] / 2, 1.0)
gain.dummy(0, 0)
gain.dummy(9, 1)
gain.gates(1, 8, "GATE", N_LEVELS["GATE"], contacts=[gain.strips[index] for index in (3, 5, 7)])
bus["GATE"].append(N_LEVELS["GATE"] + 1.0)  # a stub above the track for the port label
thick_oxide([inverter_n, schmitt_n, feedback_n, switch, transmission_n, transmission_p, gain])


# PMOS ROW
# M8's fingers and two dummies in one PCell, then the offset reference, the
# inverter and the Schmitt trigger's PMOS. M8's drains take a 1 um OUT track
# across the fingers and its gates a VB track on the bar; the other devices'
# tracks pass above both.

x = X0 + 1.0
count = FINGERS["xm8"]
load = Device("pmosHV", x, PMOS_Y, LOAD, count + 2)
for index in range(count + 3):
    if index % 2 == 1 or index in (0, count + 2):
        load.down(index, PMOS_RAIL)
    else:
        load.inside(index, "OUT", LOAD[0] / 2, 1.0)
load.dummy(0, 0)
load.dummy(count + 1, 1)
vb_y = load.gates(1, count)
for index in range(1, count + 1, 3):
    spot = sum(load.polys[index]) / 2
    via(0, spot, vb_y)
    tracks[("VB", vb_y, 0.3)].append(spot)

x = load.activ.right + 2.0
reference = Device("pmosHV", x, PMOS_Y, REFERENCE, 1)
reference.down(0, PMOS_RAIL)
reference.inside(1, "off_ref", REFERENCE[0] - 0.6)
reference.gates(0, 0, "IREF", P_LEVELS["IREF"])

x = reference.activ.right + 2.0
inverter_p = Device("pmosHV", x, PMOS_Y, INVERTER_P, 1)
inverter_p.down(0, PMOS_RAIL)
inverter_p.inside(1, "range_high", INVERTER_P[0] - 1.3)
inverter_p.gates(0, 0, "range_off", P_LEVELS["range_off"])

# xst_p2 and xst_p1 share st_p: strips range_off, st_p, VDD.
schmitt_p, feedback_p = schmitt_half("pmosHV", inverter_p.activ.right + 2.0, PMOS_Y, SCHMITT_P, FEEDBACK_P,
                                     PMOS_RAIL, P_LEVELS, "st_p", NMOS_RAIL)
thick_oxide([load, reference, inverter_p, schmitt_p, feedback_p])


# RANGE_ON FILTER
# Left of the columns, with both resistor segments under the plate. The
# plate's bottom (VSS) drops onto the sink array's lowest rail, which runs on
# under it.
filter_x = -30.0
filter_y = 2.0
filter_rail = (SINK_RAILS[0], SINK_RAILS[0] + RAIL)
tie_rail(filter_x - 4.0, X0, SINK_RAILS[0])
island = sheet.mim(filter_x, filter_y, FILTER_CAP, FILTER_CAP)
hline(METAL4, island[0], COLUMNS["RANGE_ON"], island[1])
via(2, COLUMNS["RANGE_ON"], island[1])
bus["RANGE_ON"].append(island[1])
tab_x = filter_x + FILTER_CAP / 2
box(METAL5, tab_x - 0.6, filter_y - 0.5, tab_x + 0.6, filter_y - 2.2)
stack(tab_x, filter_y - 1.6, 0, 4)

first = filter_x + 2.0
second = first + FILTER_SEGMENT[0] + 1.0
resistor_y = filter_y + 2.0
for x in (first, second):
    place("rppd", x, resistor_y, w=f"{FILTER_SEGMENT[0]:g}u", l=f"{FILTER_SEGMENT[1]:g}u", b="0")
bottom_bar = resistor_y - 0.28
top_bar = resistor_y + FILTER_SEGMENT[1] + 0.28
middle = FILTER_SEGMENT[0] / 2
hline(METAL1, first + middle, second + middle, bottom_bar)
for x, net, rise in ((first + middle, "range_high", 0.0), (second + middle, "RANGE_ON", 1.0)):
    vline(METAL1, x, top_bar, top_bar + rise)
    via(0, x, top_bar + rise)
    hline(METAL2, x, COLUMNS[net], top_bar + rise)
    via(1, COLUMNS[net], top_bar + rise)
    bus[net].append(top_bar + rise)


# TIES AND WELLS
# Metal1 straps at both ends of the sink array join every substrate rail.

right = max(feedback_p.activ.right, gain.activ.right) + 2.0
for y in SINK_RAILS:
    tie_rail(X0, SINK_RIGHT + 1.0, y)
tie_rail(X0, right, NMOS_RAIL)
for x in (X0, SINK_RIGHT + 0.4):
    box(METAL1, x, SINK_RAILS[0], x + RAIL, NMOS_RAIL + RAIL)
tie_rail(X0, right, PMOS_RAIL, well=True)
box(NWELL, X0 - 0.5, PMOS_RAIL - 0.8, right + 0.5, PMOS_TOP + 0.7)


# TRACKS, COLUMNS AND PORTS

for (net, y, width), xs in tracks.items():
    if net in COLUMNS:
        xs = xs + [COLUMNS[net]]
        via(1, COLUMNS[net], y)
        bus[net].append(y)
    hline(METAL2, min(xs), max(xs), y, width)
for net, x in COLUMNS.items():
    vline(METAL3, x, min(bus[net]), max(bus[net]), 1.0 if net == "OUT" else 0.3)
for net in PORTS:
    label(net, METAL3, COLUMNS[net], max(bus[net]))
label("VSS", METAL1, X0 + 2.0, SINK_RAILS[0] + RAIL / 2)
label("VDD", METAL1, X0 + 2.0, PMOS_RAIL + RAIL / 2)

sheet.write()
