# ------------------------------------------------------------------
# ladder.py     layout of the sub-ADC's two reference ladders
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import GAP, Resistor, box, finish, hwire, label, place, start, tap, via, vwire  # noqa: E402

# ------------------------------------------------------------------
# sizes (um)
# ------------------------------------------------------------------

SEGMENT_W, SEGMENT_L = 2, 3.6                 # Xrp1..7, Xrn1..7
CAP_SIDE             = 36.5                   # Xcp1..6, Xcn1..6
SLOT                 = SEGMENT_W + GAP
CAP_PITCH            = 39.0
RISER                = 0.8
TRACK                = 0.4
FAN                  = 1.5
RAIL                 = 1.6

# Segments alternate p and n, so both ladders see the same gradient and
# the bow it puts in one ladder's taps cancels in tap k minus tap 7-k.
ROW = ["D"] + [f"{side}{index}" for index in range(1, 8) for side in "pn"] + ["D"]

# Each segment lands one head on a near track and the other on a far
# track, so every segment carries the same riser and jumper metal.
NEAR_TOP, FAR_TOP = SEGMENT_L + 1.15, SEGMENT_L + 1.95


def mirror(y):
    return SEGMENT_L - y


NEAR_BOTTOM, FAR_BOTTOM = mirror(NEAR_TOP), mirror(FAR_TOP)

# fan-out levels and cap tabs above the row; the bottom side mirrors them
LEVELS = [8.0, 10.5, 13.0]
TAB_Y = 15.5
CAP_Y = TAB_Y + 0.5 + 1.3 + 0.6

top = start("ladder")


def slot_x(slot):
    return (slot - (len(ROW) - 1) / 2) * SLOT


# ------------------------------------------------------------------
# segments
# ------------------------------------------------------------------

segments = {name if name != "D" else f"D{slot}": Resistor(SEGMENT_W, SEGMENT_L, slot_x(slot) - SEGMENT_W / 2, 0)
            for slot, name in enumerate(ROW)}
slot_of = {name: slot for slot, name in enumerate(ROW) if name != "D"}


# The chain snakes: odd segments run up and even ones down, so tap k
# joins two heads at the top of the row for odd k and at the bottom for
# even k.
def head_nets(side, index):
    """(bottom, top) nets of segment index (1..7) of ladder side."""
    below = "vrefn" if index == 1 else f"t{side}{index - 1}"
    above = "vrefp" if index == 7 else f"t{side}{index}"
    return (below, above) if index % 2 else (above, below)


def track_y(side, end):
    """p heads use the near track on top and the far one below, n the reverse."""
    if end == "top":
        return NEAR_TOP if side == "p" else FAR_TOP
    return FAR_BOTTOM if side == "p" else NEAR_BOTTOM


def head(side, index, end):
    """Via row on the head, M2 riser to its track, via pair onto the track; returns x."""
    segment = segments[f"{side}{index}"]
    piece = segment.high if end == "top" else segment.low
    hx, hy = Resistor.centre(piece)
    for dx in (-0.6, 0, 0.6):
        via(hx + dx, hy, 1, 2)
    hwire(2, hx - 0.8, hx + 0.8, hy)
    y = track_y(side, end)
    vwire(2, hx, min(hy, y) - 0.15, max(hy, y) + 0.15, RISER)
    for dx in (-0.21, 0.21):
        via(hx + dx, y, 2, 3)
    return hx


def jumper(x1, x2, y):
    hwire(3, min(x1, x2) - 0.4, max(x1, x2) + 0.4, y, TRACK)


def drop(x, y):
    """Via pair from a track up to Metal4."""
    for dx in (-0.21, 0.21):
        via(x + dx, y, 3, 4)


# taps at the middle of their jumpers, chain ends one slot outside
taps = {}
ends = {}
for side in "pn":
    for index in range(1, 8):
        for end, net in zip(("bottom", "top"), head_nets(side, index)):
            x = head(side, index, end)
            y = track_y(side, end)
            if net.startswith("vref"):
                outer = x - SLOT if net == "vrefn" else x + SLOT
                jumper(x, outer, y)
                drop(outer, y)
                ends.setdefault(net, []).append((outer, y))
            elif net == f"t{side}{index}":
                partner = slot_x(slot_of[f"{side}{index + 1}"])
                jumper(x, partner, y)
                middle = (x + partner) / 2
                drop(middle, y)
                taps[net] = (middle, y)

# dummies tied to the ring, both heads
RING_INNER = SLOT * len(ROW) / 2 + 0.7
for slot in (0, len(ROW) - 1):
    segment = segments[f"D{slot}"]
    side = -(RING_INNER + 0.4) if slot == 0 else RING_INNER + 0.4
    for piece in (segment.low, segment.high):
        box("Metal1", min(side, piece[0]), piece[1], max(side, piece[2]), piece[3])

# ------------------------------------------------------------------
# substrate ring
# ------------------------------------------------------------------

RING_BOTTOM, RING_TOP = -1.4, SEGMENT_L + 1.4
tap("ptap1", -RING_INNER - 0.8, RING_BOTTOM - 0.8, RING_INNER + 0.8, RING_BOTTOM)
tap("ptap1", -RING_INNER - 0.8, RING_TOP, RING_INNER + 0.8, RING_TOP + 0.8)
tap("ptap1", -RING_INNER - 0.8, RING_BOTTOM + 0.4, -RING_INNER, RING_TOP - 0.4)
tap("ptap1", RING_INNER, RING_BOTTOM + 0.4, RING_INNER + 0.8, RING_TOP - 0.4)
for x in (-RING_INNER - 0.4, RING_INNER + 0.4):
    box("Metal1", x - 0.3, RING_BOTTOM - 0.7, x + 0.3, RING_TOP + 0.7)

# ------------------------------------------------------------------
# decoupling caps, top taps above the row and bottom taps below
# ------------------------------------------------------------------

CAP_ORDER = {
    "top":    ["tp1", "tn1", "tp3", "tn3", "tp5", "tn5"],
    "bottom": ["tp2", "tn2", "tp4", "tn4", "tp6", "tn6"],
}
# fan-out level of each cap column, outer caps nearest the row so that no
# two tap wires cross
COLUMN_LEVEL = [0, 1, 2, 2, 1, 0]
cap_x = [(index - 2.5) * CAP_PITCH for index in range(6)]
EDGE = cap_x[-1] + CAP_SIDE / 2 + 0.6


def level(end, y):
    return y if end == "top" else mirror(y)


for end, names in CAP_ORDER.items():
    mim_low = CAP_Y if end == "top" else mirror(CAP_Y + CAP_SIDE)
    tab = level(end, TAB_Y)
    inward = -1 if end == "top" else 1
    for column, name in enumerate(names):
        x = cap_x[column]
        place("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, x - CAP_SIDE / 2, mim_low)

        # top plate out to its Metal5 island
        plate_edge = CAP_Y if end == "top" else mirror(CAP_Y)
        box("TopMetal1", x - 0.82, plate_edge - inward * 1.0, x + 0.82, tab + inward * 0.82)
        box("Metal5", x - 0.5, tab - 0.5, x + 0.5, tab + 0.5)
        box("TopVia1", x - 0.21, tab - 0.21, x + 0.21, tab + 0.21)
        via(x, tab, 4, 5)

        # tap wire: out of the row, across, out to the island
        tap_x, tap_y = taps[name]
        y = level(end, LEVELS[COLUMN_LEVEL[column]])
        vwire(4, tap_x, min(tap_y, y) - FAN / 2, max(tap_y, y) + FAN / 2, FAN)
        hwire(4, min(tap_x, x) - FAN / 2, max(tap_x, x) + FAN / 2, y, FAN)
        vwire(4, x, min(y, tab) - FAN / 2, max(y, tab) + FAN / 2, FAN)
        label(4, tap_x, (tap_y + y) / 2, name)

    # bottom plates joined into one vss sheet
    low = mim_low - 0.6
    box("Metal5", -EDGE, low, EDGE, low + CAP_SIDE + 1.2)

# ------------------------------------------------------------------
# references and vss
# ------------------------------------------------------------------

# Each reference joins its two chain ends on one wide Metal4 plate, whose
# p and n paths add up alike over the top and bottom ends.
OUTER = EDGE - 4.0
REFERENCE_Y = {"vrefn": 0.6, "vrefp": mirror(0.6)}
for net, points in ends.items():
    xs = [x for x, y in points]
    ys = [y for x, y in points]
    rail = REFERENCE_Y[net]
    box("Metal4", min(xs) - 0.6, min(ys + [rail - RAIL / 2]) - 0.3, max(xs) + 0.6, max(ys + [rail + RAIL / 2]) + 0.3)
    if net == "vrefn":
        hwire(4, -OUTER, min(xs), rail, RAIL)
        label(4, -OUTER + 1.0, rail, net)
    else:
        hwire(4, max(xs), OUTER, rail, RAIL)
        label(4, OUTER - 1.0, rail, net)

# vss sheets tied together at both sides and to the ring, each stack
# clear of the reference rail on its side
sheet_low, sheet_high = mirror(CAP_Y + CAP_SIDE) + CAP_SIDE + 0.6, CAP_Y - 0.6
for side in (-1, 1):
    strip = side * (EDGE - 1.0)
    vwire(5, strip, sheet_low - 0.1, sheet_high + 0.1, 2.0)
    ring_x = side * (RING_INNER + 0.4)
    bar_y = REFERENCE_Y["vrefp"] if side < 0 else REFERENCE_Y["vrefn"]
    via(ring_x, bar_y, 1, 5)
    hwire(5, min(ring_x, strip), max(ring_x, strip), bar_y, 2.0)
label(5, -(EDGE - 1.0), REFERENCE_Y["vrefp"], "vss")

# ------------------------------------------------------------------
# outputs
# ------------------------------------------------------------------

finish(sys.argv, "build/layout/ladder.gds")
