# ------------------------------------------------------------------
# cdac.py     layout of the capacitor sub-DAC and its drivers
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402
from kit import Mos, box, finish, hwire, label, place, start, stdcell, tap, via, vwire  # noqa: E402

# ------------------------------------------------------------------
# sizes (um)
# ------------------------------------------------------------------

UNIT        = 14.075    # Xcup1..7, Xcun1..7 and every dummy
FRAME       = 0.6       # Metal5 beyond the MIM
PITCH       = UNIT + 2 * FRAME + 0.6
PLATE_INSET = 0.105     # the PCell's TopMetal1 inside its MIM
BUS_W       = 1.7       # top-plate buses on TopMetal1
BUS_GAP     = 2.5       # bus to the active plates
DUMMY_GAP   = 3.0       # bus to the dummy plates
TAB_W       = 2.0
TIE_CUT     = 1.7       # MIM given up on a dummy's tied side

DECAP       = 57.7      # Xdecp1/2, Xdecn1/2

ROW         = 3.78      # standard-cell row
SWITCH_UP   = ("pmos", 12, 0.13, 6)     # Xupp, Xupn: 2 um fingers for the row pitch
SWITCH_DOWN = ("nmos", 10, 0.13, 4)     # Xdnp, Xdnn
TOP_SWITCH  = ("pmos", 100, 0.13, 40)   # Xtsp, Xtsn

# Element k has its P unit at POSITION[k] and its N unit mirrored about
# the centre, so every element's pair and both sides share one centroid.
POSITION = {1: 1, 2: -2, 3: -3, 4: -4, 5: -5, 6: 6, 7: 7}

top = start("cdac")


# ------------------------------------------------------------------
# helpers beyond kit.py
# ------------------------------------------------------------------

def snap(value):
    return round(value * 200) / 200


def square(layer, x, y, size):
    """A square of the given size with its lower-left corner on the grid."""
    x, y = snap(x), snap(y)
    box(layer, x, y, x + size, y + size)


def tm1_label(x, y, name):
    box((126, 2), x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    top.shapes(kit.layout.layer(126, 25)).insert(kit.pya.Text(name, kit.grid(x), kit.grid(y)))


def top_via(x1, y1, x2, y2):
    """TopVia1 array from Metal5 up to TopMetal1 over the box, with both metals."""
    box("Metal5", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    box("TopMetal1", x1 - 0.42, y1 - 0.42, x2 + 0.42, y2 + 0.42)
    count_x = max(1, int((x2 - x1 + 0.42) / 0.84))
    count_y = max(1, int((y2 - y1 + 0.42) / 0.84))
    step_x = (x2 - x1 - 0.42) / max(1, count_x - 1)
    step_y = (y2 - y1 - 0.42) / max(1, count_y - 1)
    for i in range(count_x):
        for j in range(count_y):
            square("TopVia1", x1 + i * step_x, y1 + j * step_y, 0.42)


def path(metal, points, width=kit.WIRE):
    """Wire through the points, each segment extended by half its width so the corners are square."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(kit.METAL[metal], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via_array(x1, y1, x2, y2, lower, upper):
    """Cuts at 0.5 um pitch from Metal lower to Metal upper, with solid metal over the box."""
    for metal in range(lower, upper + 1):
        box(kit.METAL[metal], x1 - 0.145, y1 - 0.145, x2 + 0.145, y2 + 0.145)
    count_x = int(round((x2 - x1) / 0.5)) + 1
    count_y = int(round((y2 - y1) / 0.5)) + 1
    for metal in range(lower, upper):
        for i in range(count_x):
            for j in range(count_y):
                square(kit.CUT[metal], x1 + 0.5 * i - 0.095, y1 + 0.5 * j - 0.095, 0.19)


def pin_via(x, y, upper=2):
    """Via1 on a standard-cell pin, with no Metal1 pad of its own."""
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
    if upper > 2:
        box("Metal2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
        via(x, y, 2, upper)


def mim_vias(x1, y1, x2, y2):
    """Vmim array over a MIM box at the PCell's pitch and enclosure."""
    count_x = int((x2 - x1 - 0.72 + 0.84) / 1.26)
    count_y = int((y2 - y1 - 0.72 + 0.84) / 1.26)
    x0 = x1 + (x2 - x1 - (count_x * 1.26 - 0.84)) / 2
    y0 = y1 + (y2 - y1 - (count_y * 1.26 - 0.84)) / 2
    for i in range(count_x):
        for j in range(count_y):
            square((129, 0), x0 + i * 1.26, y0 + j * 1.26, 0.42)


def dummy(x, y, cuts):
    """A unit whose plates are tied together by TopVia1 rows on the sides in cuts.

    The MIM stops TIE_CUT short on those sides, so the rows land on the
    unit's own Metal5 under its own TopMetal1 and nothing leaves the unit.
    """
    box("Metal5", x - FRAME, y - FRAME, x + UNIT + FRAME, y + UNIT + FRAME)
    box("TopMetal1", x + PLATE_INSET, y + PLATE_INSET, x + UNIT - PLATE_INSET, y + UNIT - PLATE_INSET)
    x1, y1, x2, y2 = x, y, x + UNIT, y + UNIT
    x1 += TIE_CUT * ("left" in cuts)
    x2 -= TIE_CUT * ("right" in cuts)
    y1 += TIE_CUT * ("bottom" in cuts)
    y2 -= TIE_CUT * ("top" in cuts)
    box((36, 0), x1, y1, x2, y2)
    mim_vias(x1, y1, x2, y2)
    span = UNIT - 2.42
    count = int(span / 1.26) + 1
    for side in cuts:
        for index in range(count):
            along = index * span / (count - 1) + 1.0
            vx, vy = {"top": (x + along, y2 + 0.6), "bottom": (x + along, y1 - 1.02),
                      "left": (x1 - 1.02, y + along), "right": (x2 + 0.6, y + along)}[side]
            square("TopVia1", vx, vy, 0.42)


# ------------------------------------------------------------------
# capacitor array: one row of 15 between two rows of dummies
# ------------------------------------------------------------------

# Units sit at x = i * PITCH for i = -8..8, active row MIM from y = 0.
# Seven units a side share one centroid in a single row only with an odd
# count of places, so the centre place holds a dummy.
SIDE = {}
for element, position in POSITION.items():
    SIDE[position] = ("p", element)
    SIDE[-position] = ("n", element)


def unit_x(index):
    return index * PITCH - 7.04


ROW_TOP = UNIT
BUS_P_Y = ROW_TOP - PLATE_INSET + BUS_GAP + BUS_W / 2
BUS_N_Y = PLATE_INSET - BUS_GAP - BUS_W / 2
DUMMY_TOP_Y = BUS_P_Y + BUS_W / 2 + DUMMY_GAP - PLATE_INSET
DUMMY_BOTTOM_Y = BUS_N_Y - BUS_W / 2 - DUMMY_GAP + PLATE_INSET - UNIT
CENTRE_Y = 7.04

for index in range(-7, 8):
    if index == 0:
        dummy(unit_x(0), 0, ("top", "bottom"))
    else:
        place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, unit_x(index), 0)

for index in range(-8, 9):
    dummy(unit_x(index), DUMMY_TOP_Y, ("top",))
    dummy(unit_x(index), DUMMY_BOTTOM_Y, ("bottom",))
dummy(unit_x(-8), 0, ("left",))
dummy(unit_x(8), 0, ("right",))

# dummy ring joined on Metal5
ARRAY_LEFT = unit_x(-8) - FRAME
ARRAY_RIGHT = unit_x(8) + UNIT + FRAME
for index in range(-8, 8):
    gap_x = unit_x(index) + UNIT + FRAME
    for y in (DUMMY_TOP_Y, DUMMY_BOTTOM_Y):
        box("Metal5", gap_x - 0.1, y + UNIT / 2 - 1.0, gap_x + 0.7, y + UNIT / 2 + 1.0)
for index in (-8, 8):
    middle = index * PITCH
    box("Metal5", middle - 1.0, DUMMY_BOTTOM_Y + UNIT, middle + 1.0, 0)
    box("Metal5", middle - 1.0, UNIT, middle + 1.0, DUMMY_TOP_Y)

# top-plate buses and tabs, mirror images about the row's centre line
BUS_LEFT = unit_x(-7) + UNIT / 2 - TAB_W / 2
BUS_END = ARRAY_RIGHT + 6.0
for y in (BUS_P_Y, BUS_N_Y):
    box("TopMetal1", BUS_LEFT, y - BUS_W / 2, BUS_END, y + BUS_W / 2)
for index, (side, element) in SIDE.items():
    middle = index * PITCH
    if side == "p":
        box("TopMetal1", middle - TAB_W / 2, ROW_TOP - PLATE_INSET - 1.0, middle + TAB_W / 2, BUS_P_Y)
    else:
        box("TopMetal1", middle - TAB_W / 2, BUS_N_Y, middle + TAB_W / 2, PLATE_INSET + 1.0)

# ------------------------------------------------------------------
# bottom-plate tracks under the row, out to the left
# ------------------------------------------------------------------

# Each plate has its own Metal4 track under the row's Metal5 plates, clear
# of both buses. The centre dummy's track ties it to the ring.
TRACK_PITCH = 0.6
TRACK_Y0 = 2.54
PLATES = [f"bp{k}" for k in range(1, 8)] + [f"bn{k}" for k in range(1, 8)]
track_y = {net: TRACK_Y0 + TRACK_PITCH * index for index, net in enumerate(PLATES)}
track_y["vss"] = TRACK_Y0 + TRACK_PITCH * len(PLATES)
plate_x = {}
for index, (side, element) in SIDE.items():
    plate_x[f"b{side}{element}"] = index * PITCH
plate_x["vss"] = 0.0

# ------------------------------------------------------------------
# drivers left of the array
# ------------------------------------------------------------------

# Fourteen standard-cell rows, each beside one up switch (PMOS, well at
# vrefp) and one down switch. Row 2k holds the nand and inverter of dkp,
# so its PMOS lifts bp and its NMOS pulls bn. Row 2k+1 does the same for dkn.
ROWS = 14
DRIVER_HEIGHT = ROWS * ROW
DRIVER_Y0 = snap(CENTRE_Y - DRIVER_HEIGHT / 2)
X0 = ARRAY_LEFT - 28.3                          # standard cells
NTAP_X = X0 + 7.1
PMOS_X = X0 + 9.3
CHANNEL_X = X0 + 13.7
NMOS_X = CHANNEL_X + 0.6 * 14 + 0.3
PTAP_X = NMOS_X + 3.3
VREFP_X = NTAP_X + 0.5
VREFN_X = PTAP_X + 2.1
REFERENCE_W = 1.5
VDD_X = X0 - 0.5
VSS_X = X0 - 1.2
INPUT_X = X0 - 2.6

channel_x = {net: CHANNEL_X + 0.6 * index for index, net in enumerate(
    [name for k in range(1, 8) for name in (f"bp{k}", f"bn{k}")])}

# Metal2 levels above a row's bottom edge
DRAIN_Y, NGATE_Y, PSOURCE_Y, PGATE_Y = 1.0, 1.6, 2.2, 2.99
NSOURCE_Y, NDRAIN_Y = 1.0, 2.4

INPUTS = [(f"d{k}p", f"d{k}n") for k in range(1, 7)] + [("pnp", "pnn")]


def row_y(row):
    return DRIVER_Y0 + row * ROW


def pin(flipped, y):
    return ROW - y if flipped else y


vss_rails, vdd_rails = [], []
for row in range(ROWS + 1):
    (vss_rails if row % 2 == 0 else vdd_rails).append(row_y(row))

for row in range(ROWS):
    element = row // 2 + 1
    up_side, down_side = ("p", "n") if row % 2 == 0 else ("n", "p")
    flipped = row % 2 == 1
    y = row_y(row)
    base = y + ROW if flipped else y
    stdcell("sg13g2_nand2_1", X0, base, mirror=flipped)
    stdcell("sg13g2_inv_1", X0 + 1.92, base, mirror=flipped)
    a_y = y + pin(flipped, 1.685)
    link_y = y + (1.0 if flipped else 2.6)

    # decision input, phi2 and the nand output to the inverter
    pin_via(X0 + 0.475, a_y)
    hwire(2, INPUT_X, X0 + 0.475, a_y)
    label(2, INPUT_X + 0.2, a_y, INPUTS[element - 1][row % 2])
    pin_via(X0 + 1.435, a_y, upper=3)
    pin_via(X0 + 0.96, link_y)
    path(2, [(X0 + 0.96, link_y), (X0 + 2.385, link_y)], 0.2)
    pin_via(X0 + 2.385, a_y)
    path(2, [(X0 + 2.385, min(a_y, link_y)), (X0 + 2.385, y + PGATE_Y)], 0.2)

    # up switch: gate on the nand, drain to its plate, source to vrefp
    kind, w, l, ng = SWITCH_UP
    device = Mos(kind, w, l, ng, PMOS_X, y + 0.6)
    bar = device.gate_bar("top", reach_left=0.8)
    box("Metal1", PMOS_X - 0.445, bar - 0.145, PMOS_X - 0.155, bar + 0.145)
    via(PMOS_X - 0.3, bar, 1, 2)
    path(2, [(X0 + 2.415, y + PGATE_Y), (PMOS_X - 0.3, y + PGATE_Y), (PMOS_X - 0.3, bar)], 0.26)
    sources = [device.strip_via(index, y + PSOURCE_Y) for index in range(0, 7, 2)]
    drains = [device.strip_via(index, y + DRAIN_Y) for index in range(1, 7, 2)]
    hwire(2, VREFP_X, sources[-1], y + PSOURCE_Y)
    via(VREFP_X, y + PSOURCE_Y, 1, 3)
    up_net = f"b{up_side}{element}"
    hwire(2, drains[0], channel_x[up_net], y + DRAIN_Y)
    via(channel_x[up_net], y + DRAIN_Y, 2, 3)

    # down switch: gate on the inverter, drain to the other plate, source to vrefn
    pin_via(X0 + 2.89, y + NGATE_Y)
    kind, w, l, ng = SWITCH_DOWN
    device = Mos(kind, w, l, ng, NMOS_X, y + 0.6)
    bar = device.gate_bar("top", reach_right=0.8)
    gate_x = device.right + 0.3
    box("Metal1", gate_x - 0.145, bar - 0.145, gate_x + 0.145, bar + 0.145)
    via(gate_x, bar, 1, 2)
    path(2, [(X0 + 2.89, y + NGATE_Y), (gate_x, y + NGATE_Y), (gate_x, bar)], 0.26)
    sources = [device.strip_via(index, y + NSOURCE_Y) for index in range(0, 5, 2)]
    drains = [device.strip_via(index, y + NDRAIN_Y) for index in range(1, 5, 2)]
    hwire(2, sources[0], VREFN_X, y + NSOURCE_Y)
    via(VREFN_X, y + NSOURCE_Y, 2, 3)
    down_net = f"b{down_side}{element}"
    hwire(2, channel_x[down_net], drains[-1], y + NDRAIN_Y)
    via(channel_x[down_net], y + NDRAIN_Y, 2, 3)

# phi2 column over the nand A pins
vwire(3, X0 + 1.435, row_y(0) + 1.0, row_y(ROWS) - 1.0)
label(3, X0 + 1.435, row_y(ROWS) - 1.2, "phi2")

# rails to their straps
for y in vss_rails:
    box("Metal1", VSS_X - 0.145, y - 0.22, X0, y + 0.22)
    via(VSS_X, y, 1, 3)
for y in vdd_rails:
    box("Metal1", VDD_X - 0.145, y - 0.22, X0, y + 0.22)
    via(VDD_X, y, 1, 3)
vwire(3, VSS_X, vss_rails[0] - 1.5, vss_rails[-1] + 1.5)
vwire(3, VDD_X, vdd_rails[0], vdd_rails[-1])
label(3, VDD_X, vdd_rails[0], "vdd")

# plate columns in the channel, each down to its track
for net, x in channel_x.items():
    ends = [track_y[net]]
    for row in range(ROWS):
        element = row // 2 + 1
        up_side, down_side = ("p", "n") if row % 2 == 0 else ("n", "p")
        if net == f"b{up_side}{element}":
            ends.append(row_y(row) + DRAIN_Y)
        if net == f"b{down_side}{element}":
            ends.append(row_y(row) + NDRAIN_Y)
    vwire(3, x, min(ends), max(ends))
    via(x, track_y[net], 3, 4)

# tracks to the plates
for net, y in track_y.items():
    start_x = channel_x.get(net, ARRAY_LEFT + 2.0)
    hwire(4, start_x, plate_x[net], y)
    via(plate_x[net], y, 4, 5)
    if net != "vss":
        label(4, start_x + 0.4, y, net)
via(ARRAY_LEFT + 2.0, track_y["vss"], 4, 5)

# wells and taps
box("NWell", NTAP_X - 0.4, row_y(0) - 0.3, PMOS_X + 3.36 + 0.45, row_y(ROWS) + 0.3)
tap("ntap1", NTAP_X, row_y(0), NTAP_X + 1.0, row_y(ROWS))
tap("ptap1", PTAP_X, row_y(0), PTAP_X + 1.0, row_y(ROWS))

# ------------------------------------------------------------------
# vss: strap, tap and dummy ring joined above and below the drivers
# ------------------------------------------------------------------

for y in (row_y(ROWS) + 1.0, row_y(0) - 1.0):
    hwire(4, VSS_X, ARRAY_LEFT + 3.0, y, 0.6)
    via(VSS_X, y, 3, 4)
    via(PTAP_X + 0.5, y, 1, 4)
    box("Metal1", PTAP_X + 0.35, min(y, row_y(0)), PTAP_X + 0.65, max(y, row_y(ROWS)))
    via(ARRAY_LEFT + 2.5, y, 4, 5)
label(3, VSS_X, vss_rails[-1] + 1.0, "vss")

# ------------------------------------------------------------------
# reference decoupling under the array
# ------------------------------------------------------------------

DECAP_Y = DUMMY_BOTTOM_Y - FRAME - 0.6 - FRAME - DECAP
DECAP_GAP = 4.0
decap_x = []
x = ARRAY_LEFT + FRAME
for name in ("decp1", "decp2", "decn1", "decn2"):
    place("cmim", {"w": f"{DECAP}u", "l": f"{DECAP}u"}, x, DECAP_Y)
    decap_x.append(x)
    x += DECAP + 2 * FRAME + DECAP_GAP

# bottom plates to the dummy ring
for x in decap_x:
    box("Metal5", x + 5.0, DECAP_Y + DECAP, x + 7.0, DUMMY_BOTTOM_Y)
    box("Metal5", x + DECAP - 7.0, DECAP_Y + DECAP, x + DECAP - 5.0, DUMMY_BOTTOM_Y)

# top plates of each pair joined
for first, second in ((0, 1), (2, 3)):
    x1 = decap_x[first] + DECAP - 0.5
    x2 = decap_x[second] + 0.5
    box("TopMetal1", x1, DECAP_Y + DECAP / 2 - 4.0, x2, DECAP_Y + DECAP / 2 + 4.0)

# vrefp: TopMetal1 from decp1 out to the driver's column
FEED_P_Y = snap(DECAP_Y + 40.0)
box("TopMetal1", VREFP_X - 1.5, FEED_P_Y - 2.0, decap_x[0] + 1.0, FEED_P_Y + 2.0)
top_via(VREFP_X - 0.7, FEED_P_Y - 1.2, VREFP_X + 0.28, FEED_P_Y + 0.78)
via_array(VREFP_X - 0.25, FEED_P_Y - 0.5, VREFP_X + 0.25, FEED_P_Y + 0.5, 3, 5)
vwire(3, VREFP_X, FEED_P_Y, row_y(ROWS), REFERENCE_W)
tm1_label(VREFP_X - 0.5, FEED_P_Y + 1.2, "vrefp")

# vrefn: TopMetal1 from decn1 into its gap, then Metal4 under decp2 and decp1
FEED_N_X = snap(decap_x[2] - FRAME - DECAP_GAP / 2)
FEED_N_Y = snap(DECAP_Y + 15.0)
box("TopMetal1", FEED_N_X - 1.0, FEED_N_Y - 2.0, decap_x[2] + 1.0, FEED_N_Y + 2.0)
top_via(FEED_N_X - 0.5, FEED_N_Y - 1.2, FEED_N_X + 0.08, FEED_N_Y + 0.78)
via_array(FEED_N_X - 0.2, FEED_N_Y - 0.5, FEED_N_X - 0.2, FEED_N_Y + 0.5, 4, 5)
hwire(4, VREFN_X - 2.0, FEED_N_X + 0.5, FEED_N_Y, 4.0)
vwire(4, VREFN_X, FEED_N_Y, row_y(0) - 5.0, 4.0)
via_array(VREFN_X - 0.5, row_y(0) - 6.6, VREFN_X + 0.5, row_y(0) - 5.1, 3, 4)
vwire(3, VREFN_X, row_y(0) - 6.8, row_y(ROWS), REFERENCE_W)
label(4, VREFN_X, FEED_N_Y + 3.0, "vrefn")

# ------------------------------------------------------------------
# top-plate switches right of the array
# ------------------------------------------------------------------

# Xtsp and Xtsn are mirror images about the row's centre line, each at
# the end of its bus, with their wells and sources at vcma.
SWITCH_X = BUS_END + 1.5
STACK_X = BUS_END - 1.0
kind, w, l, ng = TOP_SWITCH
for net, bus_y, sign in (("topp", BUS_P_Y, 1), ("topn", BUS_N_Y, -1)):
    # bus down to Metal2
    top_via(STACK_X - 0.3, bus_y - 0.3, STACK_X + 0.12, bus_y + 0.12)
    via_array(STACK_X - 0.25, bus_y, STACK_X + 0.25, bus_y, 2, 5)
    tm1_label(BUS_END - 3.0, bus_y, net)

    active_y = bus_y - 0.6 if sign > 0 else bus_y - 1.9
    device = Mos(kind, w, l, ng, SWITCH_X, active_y)
    drains = [device.strip_via(index, bus_y) for index in range(1, len(device.strips), 2)]
    hwire(2, STACK_X - 0.5, drains[-1], bus_y, 0.4)
    source_y = bus_y + 1.3 * sign
    sources = [device.strip_via(index, source_y) for index in range(0, len(device.strips), 2)]
    vcma_x = device.right + 1.0
    phi_x = device.right + 2.2
    hwire(2, sources[0], vcma_x, source_y, 0.4)
    via(vcma_x, source_y, 2, 3)
    bar = device.gate_bar("top" if sign > 0 else "bottom", reach_right=2.5)
    via(phi_x, bar, 1, 4)

    # well tap beyond the gate bar
    tap_y = bar + 0.8 * sign
    tap("ntap1", device.left, min(tap_y, tap_y + sign), vcma_x + 0.5, max(tap_y, tap_y + sign))
    via(vcma_x, tap_y + 0.5 * sign, 1, 3)
    box("NWell", device.left - 0.5, min(active_y - 0.5, tap_y + 1.5 * sign), vcma_x + 1.0,
        max(active_y + 3.0, tap_y + 1.5 * sign))

vwire(3, vcma_x, BUS_N_Y - 4.0, BUS_P_Y + 4.0, 0.6)
vwire(4, phi_x, BUS_N_Y - 3.5, BUS_P_Y + 3.5, 0.6)
label(3, vcma_x, CENTRE_Y, "vcma")
label(4, phi_x, CENTRE_Y, "phi1eb")

# phi1e has no device in the cell; its pin is a stub beside phi1eb
hwire(4, phi_x + 1.2, phi_x + 2.8, CENTRE_Y, 0.6)
label(4, phi_x + 2.0, CENTRE_Y, "phi1e")

# ------------------------------------------------------------------
# outputs
# ------------------------------------------------------------------

finish(sys.argv, "build/layout/cdac.gds")
