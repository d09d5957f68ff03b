# ------------------------------------------------------------------
# comparator.py     layout of the sub-ADC comparator
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import METAL, Mos, box, finish, hwire, label, place, start, tap, via, vwire  # noqa: E402

top = start("comparator")

UNIT_GAP = 0.5
# Metal columns between the latch and the front ends (um from the centre line)
LANE = {"topp": 8.6, "phi2d": 9.2, "phi2b": 9.85, "botp": 10.5, "in": 9.5, "shield": 8.05}


# ------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------

def poly_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def gate_at(device, index, y, shift=0.0, upper=2):
    """Finger index carried to a contact at height y, moved sideways by shift; returns the contact's x."""
    left, bottom, right, top_ = device.fingers[index]
    if y < bottom:
        box("GatPoly", left, y, right, bottom)
    else:
        box("GatPoly", left, top_, right, y)
    x = (left + right) / 2 + shift
    if shift:
        box("GatPoly", min(x, left), y - 0.15, max(x, right), y + 0.15)
    poly_contact(x, y)
    if upper > 1:
        box("Metal1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
        via(x, y, 1, upper)
    return x


def joined_gate(device, y, upper=2):
    """All fingers joined by a poly bar at height y, one contact in the middle; returns its x."""
    left = min(f[0] for f in device.fingers)
    right = max(f[2] for f in device.fingers)
    for finger in device.fingers:
        if y < finger[1]:
            box("GatPoly", finger[0], y, finger[2], finger[1])
        else:
            box("GatPoly", finger[0], finger[3], finger[2], y)
    box("GatPoly", left, y - 0.15, right, y + 0.15)
    x = (left + right) / 2
    poly_contact(x, y)
    if upper > 1:
        box("Metal1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
        via(x, y, 1, upper)
    return x


def strip_to(device, index, y, upper=2):
    """Metal1 from a source or drain strip to height y, with vias up to Metal upper; returns the strip's x."""
    x = device.strips[index]
    low, high = device.active[1], device.active[3]
    if y < low:
        box("Metal1", x - 0.08, y, x + 0.08, low + 0.1)
    elif y > high:
        box("Metal1", x - 0.08, high - 0.1, x + 0.08, y)
    if upper > 1:
        via(x, y, 1, upper)
    return x


def twisted(pair, first_ends, second_ends, first_cross, second_cross):
    """Both tracks of a pair, changing places over the centre line.

    The first net runs low on the left and high on the right and climbs on
    an L of one metal, first_cross = (metal, x); the second descends on
    second_cross. Each ends pair is (left end, right end).
    """
    first, second, low, high = pair
    for (metal, x), (left, right), (before, after) in ((first_cross, first_ends, (low, high)),
                                                     (second_cross, second_ends, (high, low))):
        hwire(2, left, -x, before)
        hwire(2, x, right, after)
        for point in ((-x, before), (x, after)):
            via(*point, min(metal, 2), max(metal, 2))
        width = 0.29 if metal == 1 else 0.3
        column = -x if before == low else x
        box(METAL[metal], -x - width / 2, high - width / 2, x + width / 2, high + width / 2)
        box(METAL[metal], column - width / 2, low, column + width / 2, high)


def unit_width(l, ng):
    return ng * (l + 0.38) + 0.3


def mirrored(sign, kind, w, l, ng, inner, y):
    """A device whose inner edge lies inner um from the centre line on side sign."""
    width = unit_width(l, ng)
    return Mos(kind, w, l, ng, inner if sign > 0 else -inner - width, y)


def local(device, sign, index):
    """World strip index of the index-th strip counted from the centre outward."""
    return index if sign > 0 else len(device.strips) - 1 - index


def row(kind, units, y, gap=UNIT_GAP):
    """Units (name, w, l, ng) side by side about x = 0; returns {name: Mos} in order."""
    width = sum(unit_width(l, ng) for _, w, l, ng in units) + gap * (len(units) - 1)
    x = -width / 2
    placed = {}
    for name, w, l, ng in units:
        if name is not None:
            placed[name] = Mos(kind, w, l, ng, x, y)
        x += unit_width(l, ng) + gap
    return placed


# ------------------------------------------------------------------
# latch
# ------------------------------------------------------------------

# Row P holds the input pair with the tail between its halves, row X
# the cross-coupled NMOS and row Y the cross-coupled PMOS, resets and
# output inverters. X and Y units stand in columns that share their
# gate poly and join their drains with Metal1, so oa and ob are two
# short tracks in the gap between the rows.
#
# Row P is A B B A and rows X and Y are B A A B (A the p side), so the
# offset that either order leaves through the dummies next to its outer
# units cancels. The first extracted cell read -2.8 mV at typical with
# A B B A in all three rows and +6.3 mV with B A A B. As drawn it reads
# +0.64 mV.

PAIR_W, PAIR_L          = 1.0, 0.5
TAIL_W, TAIL_L, TAIL_NG = 10.0, 0.13, 10
NCROSS_W, NCROSS_L      = 1.5, 0.25
PCROSS_W, PCROSS_L      = 1.5, 0.13
RESET_W                 = 0.3
INV_N_W, INV_P_W        = 0.5, 1.5
SMALL_L                 = 0.13

# Each differential pair (topp/topn, xa/xb, oa/ob) runs on two tracks
# between vss shields, clkc between the plate tracks. The first extracted
# cell, without shields, coupled 1.3 fF from clkc into topn alone and read
# a 10 mV offset; 0.3 fF more on xa alone moves the trip point by 3 mV.
#
# Every cross-coupled column crosses the gap between rows X and Y with a
# gate poly and a drain strap, so oa and ob pay for each um of gap. The gap
# holds only their two tracks, 0.6 um apart, and their shields lie over
# rows X and Y. With the shields inside the gap, which was then 4.2 um
# tall, each node carried 1 fF more.
#
# The latch is stacked down from its vdd row, which stays where the phase
# buffers and the isolbox ties above expect it.
VDD_LATCH  = 10.75
Y_TOP      = VDD_LATCH - 1.3
Y_Y        = Y_TOP - PCROSS_W
CLKC_TOP   = Y_TOP + 0.7
X_TOP      = Y_Y - 1.8
X_Y        = X_TOP - NCROSS_W
X_SHIELD   = X_Y - 0.7
TAIL_TRACK = X_SHIELD - 2.4
P_Y        = TAIL_TRACK - 1.6
CLKC_GATE  = P_Y - 2.5
VSS_LATCH  = P_Y - 6.2
PAIRS = {  # net on the low track at the left, net on the high one; tracks
    "top": ("topn", "topp", P_Y - 3.7, P_Y - 1.3),
    "x": ("xb", "xa", X_SHIELD - 1.2, X_SHIELD - 0.6),
    "o": ("oa", "ob", X_TOP + 0.45, X_TOP + 1.35),
}
NET_PAIR = {net: key for key, (first, second, *_) in PAIRS.items() for net in (first, second)}
TWISTED = {"o"}  # oa and ob change tracks over the centre dummy


def track(net, x):
    """The track that net uses at x."""
    key = NET_PAIR[net]
    first, second, low, high = PAIRS[key]
    return low if (net == first) == (x < 0 or key not in TWISTED) else high


SHIELDS = [P_Y - 0.7, P_Y - 1.9, P_Y - 3.1, P_Y - 4.3, X_SHIELD - 1.8, X_SHIELD, X_TOP - 0.3, Y_Y + 0.3]

# the sides in the four places of row P and of rows X and Y
ROLE = {"U1": "A", "U2": "B", "U3": "B", "U4": "A"}
ROLE_X = {"U1": "B", "U2": "A", "U3": "A", "U4": "B"}
X_NET = {"A": "xa", "B": "xb"}
TOP_NET = {"A": "topp", "B": "topn"}

pair_units = [("D0", PAIR_W, PAIR_L, 1), ("U1", PAIR_W, PAIR_L, 1), ("U2", PAIR_W, PAIR_L, 1), ("T", TAIL_W / TAIL_NG, TAIL_L, TAIL_NG),
              ("U3", PAIR_W, PAIR_L, 1), ("U4", PAIR_W, PAIR_L, 1), ("D5", PAIR_W, PAIR_L, 1)]
pair = row("nmos", [(name, w * ng, l, ng) for name, w, l, ng in pair_units], P_Y)

# Neighbouring units face each other with their sources, so every drain
# faces a vss strip (dummy or tail source). Every gate poly runs down to
# the lower plate track, so both inputs carry the same poly.
for name, role in ROLE.items():
    unit = pair[name]
    source = 1 if name in ("U1", "U3") else 0
    strip_to(unit, source, TAIL_TRACK)
    strip_to(unit, 1 - source, track(X_NET[role], unit.left))
    gate_at(unit, 0, track(TOP_NET[role], unit.left))
    finger = unit.fingers[0]
    box("GatPoly", finger[0], PAIRS["top"][2], finger[2], finger[1])
# The tail has 2 mod 4 fingers, so its middle strip is a drain that leaves
# room below for the gate contact.
tail = pair["T"]
for index in range(len(tail.strips)):
    strip_to(tail, index, TAIL_TRACK if index % 2 else VSS_LATCH + 0.4, upper=2 if index % 2 else 1)
joined_gate(tail, CLKC_GATE)

# pair dummies tied down to the vss row
for name in ("D0", "D5"):
    unit = pair[name]
    for index in (0, 1):
        strip_to(unit, index, VSS_LATCH + 0.4, upper=1)
    gate_at(unit, 0, P_Y - 0.45, upper=1)
    box("Metal1", unit.strips[0] - 0.08, P_Y - 0.58, unit.strips[1] + 0.08, P_Y - 0.32)
hwire(2, pair["U1"].left, pair["U4"].right, TAIL_TRACK)

# cross-coupled columns
# The dummy column DC between the inner units gives them a dummy
# neighbour too, as the outer units have.
COLUMN_GAP = 0.3
columns = [("R3", "p"), ("R1", "p"), ("OA", "io"), ("DX0", "d"), ("U1", "x"), ("U2", "x"), ("DC", "d"), ("U3", "x"), ("U4", "x"),
           ("DX5", "d"), ("OB", "io"), ("R2", "p"), ("R4", "p")]


def column_sizes(name):
    """(w, l) of the column's NMOS (None for a reset) and PMOS."""
    if name[0] in "UD":
        return (NCROSS_W, NCROSS_L), (PCROSS_W, PCROSS_L)
    if name[0] == "O":
        return (INV_N_W, SMALL_L), (INV_P_W, SMALL_L)
    return None, (RESET_W, SMALL_L)


def column_width(name):
    return max(unit_width(size[1], 1) for size in column_sizes(name) if size)


# NMOS and PMOS of a column are centred on one gate line, whatever their lengths
ncolumns, pcolumns = {}, {}
x = -(sum(column_width(name) for name, _ in columns) + COLUMN_GAP * (len(columns) - 1)) / 2
for name, _ in columns:
    centre = x + column_width(name) / 2
    nsize, psize = column_sizes(name)
    if nsize:
        ncolumns[name] = Mos("nmos", nsize[0], nsize[1], 1, centre - unit_width(nsize[1], 1) / 2, X_Y)
    pcolumns[name] = Mos("pmos", psize[0], psize[1], 1, centre - unit_width(psize[1], 1) / 2, Y_Y)
    x += column_width(name) + COLUMN_GAP

# The side ties run over the outer strips of the pair dummies, which are
# vss too, when row P is the wider.
SIDE_TIE = max(pcolumns["R4"].right - 0.3, pair["D5"].strips[-1])
LATCH_RIGHT = max(pcolumns["R4"].right, SIDE_TIE + 0.3)
LATCH_LEFT = -LATCH_RIGHT
# The side ties stop below row Y, whose outer columns they would short; a
# shield over row Y comes down to them on Metal2.
TIE_TOP = min(SHIELDS[-1], Y_Y - 0.45)
GATE_SHIFT = {NCROSS_L: 0.14, SMALL_L: 0.2}
gate_x = {}

for name in ("U1", "U2", "U3", "U4", "OA", "OB"):
    nmos, pmos = ncolumns[name], pcolumns[name]
    left_half = nmos.left < 0
    if name[0] == "O":
        drain, source = (0, 1) if left_half else (1, 0)
        gate_net, drain_net = ("oa", "outn") if left_half else ("ob", "outp")
    else:
        drain = 0 if name in ("U1", "U3") else 1
        source = 1 - drain
        gate_net, drain_net = ("ob", "oa") if ROLE_X[name] == "A" else ("oa", "ob")
    finger = nmos.fingers[0]
    box("GatPoly", finger[0], finger[3], finger[2], pmos.fingers[0][1])
    shift = GATE_SHIFT[column_sizes(name)[0][1]] * (-1 if source == 0 else 1)
    gate_x[name] = gate_at(nmos, 0, track(gate_net, nmos.left), shift)
    x = nmos.strips[drain]
    box("Metal1", x - 0.08, nmos.active[3] - 0.1, x + 0.08, Y_Y + 0.1)
    # Where the gate lengths differ the two drain strips are 0.06 um apart.
    # A bar as wide as both joins them, because a bare overlap fails M1.a.
    upper = pmos.strips[drain]
    box("Metal1", min(x, upper) - 0.08, Y_Y, max(x, upper) + 0.08, Y_Y + 0.25)
    strip_to(pmos, source, VDD_LATCH + 0.4, upper=1)
    if name[0] == "O":
        via(pmos.strips[drain], Y_Y + 1.0, 1, 4)
        strip_to(nmos, source, X_Y - 0.4, upper=1)
    else:
        via(x, track(drain_net, x), 1, 2)
        inner = name in ("U2", "U3") and ROLE[name] == ROLE_X[name]
        y = track(X_NET[ROLE_X[name]], x)
        strip_to(nmos, source, y, upper=1 if inner else 2)
        if inner:
            below = pair[name].strips[1 if name == "U2" else 0]
            box("Metal1", min(below, nmos.strips[source]) - 0.145, y - 0.145, max(below, nmos.strips[source]) + 0.145, y + 0.145)

# dummies, X tied to vss and Y to vdd
for name in ("DX0", "DC", "DX5"):
    nmos, pmos = ncolumns[name], pcolumns[name]
    for index in (0, 1):
        strip_to(nmos, index, X_Y - 0.4, upper=1)
        strip_to(pmos, index, VDD_LATCH + 0.4, upper=1)
    gate_at(nmos, 0, X_Y - 0.4, upper=1)
    gate_at(pmos, 0, Y_TOP + 0.45, upper=1)
    box("Metal1", pmos.strips[0] - 0.08, Y_TOP + 0.32, pmos.strips[1] + 0.08, Y_TOP + 0.58)
for side in (-1, 1):
    inner = ncolumns["DX0" if side < 0 else "DX5"]
    edge = inner.right if side < 0 else inner.left
    box("Metal1", min(side * SIDE_TIE, edge), X_Y - 0.53, max(side * SIDE_TIE, edge), X_Y - 0.27)
centre = ncolumns["DC"]
box("Metal1", centre.strips[0] - 0.08, X_Y - 0.53, centre.strips[1] + 0.08, X_Y - 0.27)
via(0, X_Y - 0.42, 1, 2)

# resets: drains down, gates to the clkc track above
for name in ("R1", "R2", "R3", "R4"):
    pmos = pcolumns[name]
    left_half = pmos.left < 0
    drain = (1 if left_half else 0) if name in ("R1", "R2") else (0 if left_half else 1)
    source = 1 - drain
    strip_to(pmos, source, VDD_LATCH + 0.4, upper=1)
    gate_at(pmos, 0, CLKC_TOP, GATE_SHIFT[SMALL_L] * (1 if drain == 1 else -1))
    x = pmos.strips[drain]
    if name in ("R1", "R2"):
        strip_to(pmos, drain, PAIRS["o"][2])
    else:
        y = Y_Y + 1.0  # above the shield over row Y
        strip_to(pmos, drain, y, upper=3)
        vwire(3, x, track("xa" if name == "R3" else "xb", x), y)
        via(x, track("xa" if name == "R3" else "xb", x), 2, 3)

# tracks of the latch
# Each net reaches from its outermost user on one side to the mirror of
# its partner's on the other, so the two have equal lengths.
# Neither net changes tracks on Metal1. A Metal1 piece beside row Y added
# 0.05 fF to vdd on one net only and moved the trip point by 0.4 mV.
o_outer, o_inner = -pcolumns["R1"].strips[1], max(ncolumns["U4"].strips[1], gate_x["U4"])
twisted(PAIRS["o"], (-o_outer, o_inner), (-o_inner, o_outer), (3, 0.3), (4, 0.9))
x_outer, x_inner = -pcolumns["R3"].strips[0], pair["U4"].strips[1]
hwire(2, -x_inner, x_outer, PAIRS["x"][2])
hwire(2, -x_outer, x_inner, PAIRS["x"][3])
t_inner = pair["U4"].right
hwire(2, -t_inner, LANE["topp"], PAIRS["top"][2])
hwire(2, -LANE["topp"], t_inner, PAIRS["top"][3])
hwire(2, LATCH_LEFT + 0.15, LATCH_RIGHT - 0.15, CLKC_TOP)

# clkc between the tail gate and the reset track, at both ends of the latch
CLKC_X = 7.0
hwire(2, -CLKC_X, CLKC_X, CLKC_GATE)
for x in (-CLKC_X, CLKC_X):
    via(x, CLKC_GATE, 2, 4)
    via(x, CLKC_TOP, 2, 4)
    vwire(4, x, CLKC_GATE, CLKC_TOP)

# substrate and well taps of the latch
tap("ptap1", LATCH_LEFT, VSS_LATCH, LATCH_RIGHT, VSS_LATCH + 0.8)
for side in (-1, 1):
    x1, x2 = (LATCH_LEFT, pcolumns["R1"].right) if side < 0 else (pcolumns["R2"].left, LATCH_RIGHT)
    tap("ptap1", x1, X_Y, x2, X_TOP)
    box("Metal1", side * SIDE_TIE - 0.25, VSS_LATCH + 0.4, side * SIDE_TIE + 0.25, TIE_TOP + 0.15)
for y in SHIELDS:
    hwire(2, -SIDE_TIE, SIDE_TIE, y)
    for x in (-SIDE_TIE, SIDE_TIE):
        via(x, min(y, TIE_TOP), 1, 2)
        if y > TIE_TOP:
            vwire(2, x, TIE_TOP, y)
box("pSD", LATCH_LEFT - 0.18, Y_Y - 0.3, LATCH_RIGHT + 0.18, Y_TOP + 0.3)
tap("ntap1", LATCH_LEFT, VDD_LATCH, LATCH_RIGHT, VDD_LATCH + 0.8)
box("NWell", LATCH_LEFT - 0.31, Y_Y - 0.31, LATCH_RIGHT + 0.31, VDD_LATCH + 1.04)

# ------------------------------------------------------------------
# phase buffers above the latch
# ------------------------------------------------------------------

# One inverter per column: PMOS below, sources down to the latch's vdd
# row, NMOS above, sources up to a vss row. Each output is a Metal2
# column in the gap to the right of its inverter.

CH_P = VDD_LATCH + 1.65
CH_N = CH_P + 7.6
CH_VSS = CH_N + 4.5
BUFFERS = [  # name, input, output, (nmos w, ng), (pmos w, ng)
    ("I3", "phi2", "phi2n", (4.0, 1), (8.0, 2)),
    ("I4", "phi2n", "phi2d", (24.0, 8), (48.0, 8)),
    ("I5", "phi2d", "phi2b", (16.0, 4), (32.0, 8)),
]
BUFFER_GAP = 0.6
i4_width = unit_width(SMALL_L, 8)
buffer_x = {"I3": -i4_width / 2 - BUFFER_GAP - unit_width(SMALL_L, 2), "I4": -i4_width / 2}
buffer_x["I5"] = i4_width / 2 + BUFFER_GAP
buffers = {}
output_x = {}
for name, net_in, net_out, (nw, nng), (pw, png) in BUFFERS:
    x = buffer_x[name]
    pmos = Mos("pmos", pw, SMALL_L, png, x, CH_P)
    nmos = Mos("nmos", nw, SMALL_L, nng, x, CH_N)
    pmos.to_rail(range(0, len(pmos.strips), 2), VDD_LATCH + 0.4)
    nmos.to_rail(range(0, len(nmos.strips), 2), CH_VSS + 0.4)
    out = max(pmos.right, nmos.right) + BUFFER_GAP / 2
    output_x[net_out] = out
    for device in (pmos, nmos):
        middle = (device.active[1] + device.active[3]) / 2
        drains = list(range(1, len(device.strips), 2))
        for index in drains:
            device.strip_via(index, middle)
        hwire(2, device.strips[drains[0]], out + 0.15, middle)
    vwire(2, out, (pmos.active[1] + pmos.active[3]) / 2, (nmos.active[1] + nmos.active[3]) / 2)
    gate_column = x - BUFFER_GAP / 2
    reach = min(f[0] for f in pmos.fingers) - gate_column + 0.15
    p_bar = pmos.gate_bar("top", reach_left=reach)
    n_bar = nmos.gate_bar("bottom", reach_left=reach)
    box("Metal1", gate_column - 0.15, p_bar - 0.13, gate_column + 0.15, n_bar + 0.13)
    buffers[name] = (nmos, pmos, p_bar, n_bar, gate_column)

# the previous output column sits on each gate column
for name, net_in, *_ in BUFFERS:
    nmos, pmos, p_bar, n_bar, gate_column = buffers[name]
    if net_in in output_x:
        via(gate_column, (p_bar + n_bar) / 2, 1, 2)

chain_left = buffer_x["I3"] - 0.45
chain_right = buffers["I5"][1].right + 0.3
tap("ptap1", LATCH_LEFT, CH_VSS, LATCH_RIGHT, CH_VSS + 0.8)
box("NWell", LATCH_LEFT - 0.31, VDD_LATCH - 0.5, LATCH_RIGHT + 0.31, max(b[1].active[3] for b in buffers.values()) + 0.31)
box("pSD", chain_left - 0.2, CH_P - 0.3, chain_right + 0.2, max(b[1].active[3] for b in buffers.values()) + 0.3)

# ------------------------------------------------------------------
# track and top-plate switches, phase 1 inverters
# ------------------------------------------------------------------

# NMOS below the phase tracks, PMOS above. Each half is the mirror of
# the other; the phi1 inverters sit between them.

SW_N = CH_VSS + 1.4
SW_TRACK = {"phi1": SW_N + 4.1, "phi1e": SW_N + 4.7, "phi1b": SW_N + 5.3, "phi1eb": SW_N + 5.9}
SW_P = SW_N + 7.0
SW_VDD = SW_P + 5.9
TRACK_U, TOP_SWITCH_U = 5.0, 6.82



switch_tracks = {}
for sign, side in ((-1, "p"), (1, "n")):
    tn = mirrored(sign, "nmos", 6.0, SMALL_L, 2, TRACK_U, SW_N)
    sn = mirrored(sign, "nmos", 1.0, SMALL_L, 1, TOP_SWITCH_U, SW_N)
    tp = mirrored(sign, "pmos", 10.0, SMALL_L, 2, TRACK_U, SW_P)
    sp = mirrored(sign, "pmos", 2.0, SMALL_L, 1, TOP_SWITCH_U, SW_P)
    tracks = {"bot_n": SW_N + 1.5, "in_n": SW_N + 2.4, "top_n": SW_N + 0.2, "cm_n": SW_N + 0.8,
              "bot_p": SW_P + 2.9, "in_p": SW_P + 3.8, "top_p": SW_P + 0.5, "cm_p": SW_P + 1.5}
    switch_tracks[side] = tracks
    for device, row_ in ((tn, "n"), (tp, "p")):
        device.strip_via(local(device, sign, 1), tracks["bot_" + row_])
        for index in (0, 2):
            device.strip_via(local(device, sign, index), tracks["in_" + row_])
    for device, row_ in ((sn, "n"), (sp, "p")):
        device.strip_via(local(device, sign, 1), tracks["top_" + row_], tall=True)
        device.strip_via(local(device, sign, 0), tracks["cm_" + row_], tall=True)
    joined_gate(tn, SW_TRACK["phi1"])
    gate_at(sn, 0, SW_TRACK["phi1e"])
    joined_gate(tp, SW_TRACK["phi1b"])
    gate_at(sp, 0, SW_TRACK["phi1eb"])
    for name in ("cm_n", "cm_p"):
        hwire(2, 0, sign * (TOP_SWITCH_U + 0.3), tracks[name])

# phase 1 inverters: inputs on the phase tracks, outputs up a Metal3 column
PHASE1 = [("phi1", "phi1b", -2.4, 2.0, 4.0, 2), ("phi1e", "phi1eb", 0.6, 0.5, 1.0, 1)]
for net_in, net_out, x, nw, pw, png in PHASE1:
    nmos = Mos("nmos", nw, SMALL_L, 1, x, SW_N)
    pmos = Mos("pmos", pw, SMALL_L, png, x, SW_P)
    nmos.to_rail([0], CH_VSS + 0.4)
    pmos.to_rail(range(0, len(pmos.strips), 2), SW_VDD + 0.4)
    box("GatPoly", nmos.fingers[0][0], nmos.fingers[0][3], nmos.fingers[0][2], SW_TRACK[net_in])
    if png > 1:
        joined_gate(pmos, SW_TRACK[net_in])
    else:
        gate_at(pmos, 0, SW_TRACK[net_in])
    column = max(nmos.right, pmos.right) + 0.3
    n_y, p_y = SW_N + (1.5 if nw >= 2 else nw / 2), SW_P + 0.5
    nmos.strip_via(1, n_y, tall=nw >= 1)
    pmos.strip_via(1, p_y, tall=True)
    hwire(2, nmos.strips[1], column + 0.15, n_y)
    hwire(2, pmos.strips[1], column + 0.15, p_y)
    via(column, n_y, 2, 3)
    via(column, p_y, 2, 3)
    via(column, SW_TRACK[net_out], 2, 3)
    vwire(3, column, n_y, p_y)

for net, y in SW_TRACK.items():
    hwire(2, -(TOP_SWITCH_U + 0.81), TOP_SWITCH_U + 0.81, y)

# vcma joins the two halves on Metal3
for name in ("cm_n", "cm_p"):
    via(0, switch_tracks["p"][name], 2, 3)
vwire(3, 0, switch_tracks["p"]["cm_n"], switch_tracks["p"]["cm_p"])

SW_EDGE = TOP_SWITCH_U + 0.81
tap("ntap1", -SW_EDGE, SW_VDD, SW_EDGE, SW_VDD + 0.8)
box("NWell", -SW_EDGE - 0.31, SW_P - 0.31, SW_EDGE + 0.31, SW_VDD + 1.04)
box("pSD", -SW_EDGE - 0.18, SW_P - 0.3, SW_EDGE + 0.18, SW_P + 5.3)

# ------------------------------------------------------------------
# front ends: tap switches, isolated wells and capacitors
# ------------------------------------------------------------------

# Each side is the mirror image of the other about the centre line. The
# tap PMOS (Xapp, Xdap) sit in a well on the tap beside the latch, the
# tap NMOS (Xapn, Xdan) in an isolbox above it, the capacitor above that.

TAP_W, TAP_NG = 40.0, 8        # Xapp, Xdap
TAPN_W, TAPN_NG = 48.0, 12     # Xapn, Xdan
COLUMN_U = 10.1                # inner edge of the front-end wells
TAP_PMOS_Y = 3.0
ISO_Y = TAP_PMOS_Y + 7.3       # outer edge of the isolbox
ISO_MARGIN = 0.65              # nBuLay enclosure of the isolated actives
ISO_INNER_L = ISO_MARGIN + unit_width(SMALL_L, TAPN_NG) + 0.5 + 0.6 + ISO_MARGIN
ISO_INNER_W = 11.5
ISO_L, ISO_W = ISO_INNER_L + 2.1, ISO_INNER_W + 2.1
CAP_SIDE = 8.16
CAP_Y = ISO_Y + ISO_W + 3.0


def front_end(sign, tap_net):
    u = lambda value: sign * value  # noqa: E731

    # tap PMOS in a well on the tap, sources down to its own tie
    app = mirrored(sign, "pmos", TAP_W, SMALL_L, TAP_NG, COLUMN_U + 0.6, TAP_PMOS_Y)
    dap = mirrored(sign, "pmos", TAP_W, SMALL_L, TAP_NG, COLUMN_U + 0.6 + unit_width(SMALL_L, TAP_NG) + 0.5, TAP_PMOS_Y)
    tie_y = TAP_PMOS_Y - 1.0
    for device in (app, dap):
        sources = range(0, len(device.strips), 2) if device is app else range(len(device.strips))
        device.to_rail(sources, tie_y + 0.3)
    box("Activ", u(COLUMN_U + 0.6), tie_y, u(COLUMN_U + 0.6 + 2 * unit_width(SMALL_L, TAP_NG) + 0.5), tie_y + 0.6)
    for index in range(int((2 * unit_width(SMALL_L, TAP_NG) + 0.5 - 0.3) / 0.5) + 1):
        x = u(COLUMN_U + 0.75 + index * 0.5)
        box("Cont", x - 0.08, tie_y + 0.22, x + 0.08, tie_y + 0.38)
    box("Metal1", u(COLUMN_U + 0.6), tie_y + 0.1, u(COLUMN_U + 0.6 + 2 * unit_width(SMALL_L, TAP_NG) + 0.5), tie_y + 0.5)
    box("NWell", u(COLUMN_U), tie_y - 0.3, u(COLUMN_U + 1.2 + 2 * unit_width(SMALL_L, TAP_NG) + 0.5), TAP_PMOS_Y + TAP_W / TAP_NG + 0.31)
    box("pSD", u(COLUMN_U + 0.42), TAP_PMOS_Y - 0.3, u(COLUMN_U + 0.78 + 2 * unit_width(SMALL_L, TAP_NG) + 0.5), TAP_PMOS_Y + TAP_W / TAP_NG + 0.3)
    middle = TAP_PMOS_Y + TAP_W / TAP_NG / 2
    drains = [app.strip_via(index, middle) for index in range(1, len(app.strips), 2)]
    hwire(2, u(LANE["botp"]), max(drains, key=abs), middle)
    gate_y = app.gate_bar("top", **{("reach_left" if sign > 0 else "reach_right"): 0.5})
    near = u(COLUMN_U + 0.35)
    box("Metal1", near - 0.15, gate_y - 0.17, near + 0.15, gate_y + 0.17)
    via(near, gate_y, 1, 2)
    hwire(2, u(LANE["phi2b"]), near, gate_y)
    dap_bar = dap.gate_bar("top")
    stub = u(COLUMN_U + 0.6 + unit_width(SMALL_L, TAP_NG) + 0.5 + 0.4)
    box("Metal1", stub - 0.13, dap_bar, stub + 0.13, dap_bar + 0.75)
    via(stub, dap_bar + 0.75, 1, 2)
    hwire(2, u(LANE["phi2d"]), stub, dap_bar + 0.75)

    # tap NMOS in the isolbox: Xapn below, its dummy Xdan above
    inner_u = COLUMN_U + 1.05
    inner_y = ISO_Y + 1.05
    origin = inner_u if sign > 0 else -inner_u - ISO_INNER_L
    place("isolbox", {"w": f"{ISO_W}u", "l": f"{ISO_L}u", "cont_ring": "O"}, origin, inner_y)
    apn = mirrored(sign, "nmos", TAPN_W, SMALL_L, TAPN_NG, inner_u + ISO_MARGIN, inner_y + 0.9)
    dan = mirrored(sign, "nmos", TAPN_W, SMALL_L, TAPN_NG, inner_u + ISO_MARGIN, inner_y + 6.6)
    tie_u = inner_u + ISO_INNER_L - ISO_MARGIN - 0.6
    tap("ptap1", min(u(tie_u), u(tie_u + 0.6)), inner_y + ISO_MARGIN, max(u(tie_u), u(tie_u + 0.6)), inner_y + ISO_INNER_W - ISO_MARGIN)
    apn.to_rail(range(0, len(apn.strips), 2), inner_y + 0.5)
    box("Metal1", u(inner_u + ISO_MARGIN), inner_y + 0.35, u(tie_u + 0.3), inner_y + 0.65)
    box("Metal1", u(tie_u + 0.1), inner_y + 0.35, u(tie_u + 0.5), inner_y + 1.0)
    dan.to_rail(range(len(dan.strips)), inner_y + ISO_INNER_W - 0.5)
    box("Metal1", u(inner_u + ISO_MARGIN), inner_y + ISO_INNER_W - 0.65, u(tie_u + 0.3), inner_y + ISO_INNER_W - 0.35)
    box("Metal1", u(tie_u + 0.1), inner_y + ISO_INNER_W - 1.0, u(tie_u + 0.5), inner_y + ISO_INNER_W - 0.35)
    middle = inner_y + 2.9
    drains = [apn.strip_via(index, middle) for index in range(1, len(apn.strips), 2)]
    hwire(2, u(LANE["botp"]), max(drains, key=abs), middle)
    near = u(inner_u + 0.35)
    reach = {("reach_left" if sign > 0 else "reach_right"): ISO_MARGIN + 0.34 - 0.2}
    apn_gate = apn.gate_bar("top", **reach)
    dan_gate = dan.gate_bar("bottom", **reach)
    for y, net in ((apn_gate, "phi2d"), (dan_gate, "phi2b")):
        box("Metal1", near - 0.15, y - 0.17, near + 0.15, y + 0.17)
        via(near, y, 1, 2)
        hwire(2, u(LANE[net]), near, y)

    # capacitor, bottom plate on Metal5 toward the lane
    cap_u = COLUMN_U + 1.1
    place("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, cap_u if sign > 0 else -cap_u - CAP_SIDE, CAP_Y)
    box("Metal5", u(LANE["botp"] - 0.3), CAP_Y - 0.6, u(cap_u), CAP_Y + 0.6)
    via(u(LANE["botp"]), CAP_Y, 3, 5)

    # top plate tab over its own Metal5 island at the topp lane
    tab_y = CAP_Y + CAP_SIDE / 2
    box("TopMetal1", u(LANE["topp"] - 0.82), tab_y - 0.82, u(cap_u + 0.5), tab_y + 0.82)
    box("Metal5", u(LANE["topp"]) - 0.5, tab_y - 0.5, u(LANE["topp"]) + 0.5, tab_y + 0.5)
    box("TopVia1", u(LANE["topp"]) - 0.21, tab_y - 0.21, u(LANE["topp"]) + 0.21, tab_y + 0.21)
    via(u(LANE["topp"]), tab_y, 3, 5)

    # lanes between the front end and the centre column
    tie_x = u(tie_u + 0.3)
    via(tie_x, tie_y + 0.3, 1, 2)
    via(tie_x, inner_y + ISO_INNER_W / 2, 1, 2)
    vwire(2, tie_x, tie_y + 0.3, inner_y + ISO_INNER_W / 2)
    label(2, tie_x, TAP_PMOS_Y + 2.0, tap_net)
    for net, low, high in (("phi2b", gate_y, dan_gate), ("phi2d", dap_bar + 0.75, apn_gate)):
        via(u(LANE[net]), low, 2, 4)
        via(u(LANE[net]), high, 2, 4)
        vwire(4, u(LANE[net]), low, high)
    return {"phi2d": apn_gate, "phi2b": dan_gate, "bot": TAP_PMOS_Y + TAP_W / TAP_NG / 2, "bot_iso": inner_y + 2.9,
            "ring": inner_u - 0.54}


ends = {"p": front_end(-1, "tapa"), "n": front_end(1, "tapb")}

# ------------------------------------------------------------------
# wiring between the blocks
# ------------------------------------------------------------------

for sign, side in ((-1, "p"), (1, "n")):
    u = lambda value: sign * value  # noqa: E731
    end, tracks = ends[side], switch_tracks[side]

    # plate and input lanes
    for y in (end["bot"], end["bot_iso"], tracks["bot_n"], tracks["bot_p"]):
        via(u(LANE["botp"]), y, 2, 3)
    vwire(3, u(LANE["botp"]), end["bot"], tracks["bot_p"])
    for name in ("bot_n", "bot_p"):
        hwire(2, u(TRACK_U + 0.6), u(LANE["botp"]), tracks[name])
    for name in ("in_n", "in_p"):
        hwire(2, u(TRACK_U + 0.15), u(LANE["in"]), tracks[name])
        via(u(LANE["in"]), tracks[name], 2, 3)
    vwire(3, u(LANE["in"]), tracks["in_n"], tracks["in_p"])
    label(3, u(LANE["in"]), (tracks["in_n"] + tracks["in_p"]) / 2, "inp" if side == "p" else "inn")
    gate_track = track("topp" if side == "p" else "topn", u(1))
    for y in (gate_track, tracks["top_n"], tracks["top_p"]):
        via(u(LANE["topp"]), y, 2, 3)
    for name in ("top_n", "top_p"):
        hwire(2, u(TOP_SWITCH_U + 0.6), u(LANE["topp"]), tracks[name])
    vwire(3, u(LANE["topp"]), gate_track, tracks["top_p"])

    # phase 2 links across the centre
    for net in ("phi2d", "phi2b"):
        hwire(4, 0, u(LANE[net]), end[net])

    # isolbox ring to the latch's vdd row
    box("Metal1", u(LATCH_RIGHT - 0.3), VDD_LATCH + 0.25, u(end["ring"]), VDD_LATCH + 0.55)

    # outputs down to the bottom edge
    out_x = ncolumns["OA" if side == "p" else "OB"].strips[0 if side == "p" else 1]
    vwire(4, out_x, VSS_LATCH - 0.4, Y_Y + 1.0)
    label(4, out_x, VSS_LATCH, "outn" if side == "p" else "outp")

via(output_x["phi2d"], ends["p"]["phi2d"], 2, 4)
via(output_x["phi2b"], ends["p"]["phi2b"], 2, 4)

# supplies on Metal5, each placed symmetrically about the centre line
for x, low, high, net in ((0, VSS_LATCH + 0.4, CH_VSS + 0.4, "vss"), (-3.5, VDD_LATCH + 0.4, SW_VDD + 0.4, "vdd"),
                          (3.5, VDD_LATCH + 0.4, SW_VDD + 0.4, "vdd")):
    via(x, low, 1, 5)
    via(x, high, 1, 5)
    vwire(5, x, low, high, 1.0)
    label(5, x, (low + high) / 2, net)

# vss shields between the phase buffers and the top-plate lanes
for sign in (-1, 1):
    x = sign * LANE["shield"]
    box("Metal1", min(x, sign * (LATCH_RIGHT - 0.3)), CH_VSS + 0.25, max(x, sign * (LATCH_RIGHT - 0.3)), CH_VSS + 0.55)
    via(x, CH_VSS + 0.4, 1, 3)
    vwire(3, x, VDD_LATCH, CH_VSS + 0.4)

# phase and common-mode pins
label(2, 0, SW_TRACK["phi1"], "phi1")
label(2, 0, SW_TRACK["phi1e"], "phi1e")
label(3, 0, (switch_tracks["p"]["cm_n"] + switch_tracks["p"]["cm_p"]) / 2, "vcma")
label(4, -CLKC_X, 3.0, "clkc")
i3_gate = buffers["I3"][4]
i3_middle = (buffers["I3"][2] + buffers["I3"][3]) / 2
via(i3_gate, i3_middle, 1, 3)
vwire(3, i3_gate, i3_middle - 0.3, i3_middle + 0.3)
label(3, i3_gate, i3_middle, "phi2")

finish(sys.argv, "build/layout/comparator.gds")
