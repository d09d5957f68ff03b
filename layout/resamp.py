# ------------------------------------------------------------------
# resamp.py     layout of the residue amplifier and its bias
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import GAP, PITCH, Mos, Resistor, box, finish, hwire, label, place, start, tap, via, vwire  # noqa: E402

# ------------------------------------------------------------------
# device sizes (um), one unit of each matched group
# ------------------------------------------------------------------

PAIR_W,  PAIR_L,  PAIR_NG  = 75,    0.15,  10   # XM1A/B, XM2A/B
TAIL_W,  TAIL_L,  TAIL_NG  = 288,   0.3,   36   # XM3A/B, XM4A/B
DUMMY_NG                   = 2
LOAD_W,  LOAD_L            = 1,     3.2         # XRL1A/B, XRL2A/B
DEGEN_W, DEGEN_L           = 2,     1.16        # XRS
BIAS_W                     = 1                  # XRBA/B, XRVA..D
RB_L,    RV_L              = 1.455, 1.625
RSIL_W,  RSIL_L            = 0.5,   27.37       # XRB2A..H
RSIL_SEGMENTS              = 8
RSIL_PITCH                 = 1.5
DECOUPLING                 = 40                 # XCD side

# name: (kind, w, l, ng)
BIAS_PMOS = {
    "XS1": ("pmos", 0.15, 10,   1),
    "XP1": ("pmos", 32,   2,    4),
    "XP2": ("pmos", 32,   2,    4),
    "XP3": ("pmos", 192,  2,    24),
    "XP4": ("pmos", 96,   2,    12),
}
BIAS_NMOS = {
    "XN1": ("nmos", 24,   4,    3),
    "XN2": ("nmos", 96,   4,    12),
    "XNC": ("nmos", 16,   0.5,  2),
    "XS2": ("nmos", 1,    0.5,  1),
    "XS3": ("nmos", 0.5,  0.13, 1),
    "XN3": ("nmos", 60,   0.3,  8),
    "XN4": ("nmos", 7.5,  0.15, 1),
}

# (source, gate, drain); a source on the rail is tied straight to its tap
BIAS_NETS = {
    "XP1": ("vdd", "gp",   "gp"),
    "XP2": ("vdd", "gp",   "vbc"),
    "XP3": ("vdd", "gp",   "vbn"),
    "XP4": ("vdd", "gp",   "vcma"),
    "XS1": ("vdd", "vss",  "su"),
    "XN1": ("vss", "vbc",  "vbc"),
    "XN2": ("rb",  "vbc",  "dn2"),
    "XNC": ("dn2", "vcma", "gp"),
    "XS2": ("vss", "vcma", "su"),
    "XS3": ("vbc", "su",   "gp"),
    "XN3": ("vss", "vbn",  "vbn"),
    "XN4": ("rv",  "vcma", "vcma"),
}

# bias channel, top track first
CHANNEL = ["gp", "vbc", "su", "vbn", "vcma", "dn2", "rb", "rbs", "rv", "vss"]

top = start("resamp")


def unit_width(l, ng):
    return ng * (l + 0.38) + 0.3


def matched_row(pattern, l, finger, ng, y):
    """Units A and B in the given order, dummies D at the ends, centred on x = 0."""
    sizes = [DUMMY_NG if name == "D" else ng for name in pattern]
    width = sum(unit_width(l, n) for n in sizes) + GAP * (len(pattern) - 1)
    x = -width / 2
    units = []
    for name, count in zip(pattern, sizes):
        units.append((name, Mos("nmos", round(finger * count, 3), l, count, x, y)))
        x += unit_width(l, count) + GAP
    return units


# ------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------

def resistor_row(count, w, l, y):
    pitch = w + GAP
    x = -(count * pitch - GAP) / 2
    return [Resistor(w, l, x + index * pitch, y) for index in range(count)]


# ------------------------------------------------------------------
# amplifier core
# ------------------------------------------------------------------

PATTERN = ["D", "A", "B", "B", "A", "D"]

# tails, sources down to the tap row below
TAIL_FINGER = TAIL_W / TAIL_NG
tails = matched_row(PATTERN, TAIL_L, TAIL_FINGER, TAIL_NG, 0)
tail_left, tail_right = tails[0][1].left, tails[-1][1].right
tail_gate_y = None
for name, unit in tails:
    evens = range(0, len(unit.strips), 2)
    if name == "D":
        unit.to_rail(range(len(unit.strips)), -1.0)
        unit.tie_gate(0, unit.gate_bar("top"))
        continue
    unit.to_rail(evens, -1.0)
    tail_gate_y = unit.gate_bar("top")
    track = TAIL_FINGER - 0.7 if name == "A" else TAIL_FINGER - 1.3
    for index in range(1, len(unit.strips), 2):
        unit.strip_via(index, track)
tails_a = [unit for name, unit in tails if name != "D"]
box("Metal1", tails_a[0].left, tail_gate_y - 0.13, tails_a[-1].right + 0.45, tail_gate_y + 0.13)
TAIL_SP_Y, TAIL_SN_Y = TAIL_FINGER - 0.7, TAIL_FINGER - 1.3
hwire(2, tails_a[0].left, tails_a[-1].right, TAIL_SP_Y)
hwire(2, tails_a[0].left, tails_a[-1].right, TAIL_SN_Y)

# pair, gates to the input tracks below
PAIR_FINGER = PAIR_W / PAIR_NG
PAIR_Y = TAIL_FINGER + DEGEN_W + 4.6
pairs = matched_row(PATTERN, PAIR_L, PAIR_FINGER, PAIR_NG, PAIR_Y)
pair_left, pair_right = pairs[0][1].left, pairs[-1][1].right
CORE_LEFT, CORE_RIGHT = min(tail_left, pair_left - 4.6), max(tail_right, pair_right + 4.6)
INP_Y, INN_Y = PAIR_Y - 1.2, PAIR_Y - 1.8
SP_Y, SN_Y = PAIR_Y + 0.6, PAIR_Y + 1.2
OUTP_Y, OUTN_Y = PAIR_Y + PAIR_FINGER - 0.6, PAIR_Y + PAIR_FINGER - 1.2
for name, unit in pairs:
    if name == "D":
        centre = unit.gate_bar("bottom")
        unit.to_rail(range(len(unit.strips)), PAIR_Y + PAIR_FINGER + 0.52)
        box("Metal1", unit.left, PAIR_Y + PAIR_FINGER + 0.26, unit.right, PAIR_Y + PAIR_FINGER + 0.52)
        unit.tie_gate(0, centre)
        continue
    centre = unit.gate_bar("bottom")
    middle = (unit.left + unit.right) / 2
    gate_track = INP_Y if name == "A" else INN_Y
    box("Metal1", middle - 0.08, gate_track, middle + 0.08, centre)
    box("Metal1", middle - 0.125, gate_track - 0.145, middle + 0.125, gate_track + 0.145)
    via(middle, gate_track, 1, 2)
    for index in range(0, len(unit.strips), 2):
        unit.strip_via(index, SP_Y if name == "A" else SN_Y)
    for index in range(1, len(unit.strips), 2):
        unit.strip_via(index, OUTP_Y if name == "A" else OUTN_Y)

# taps beside the pair dummies
for unit, side in ((pairs[0][1], -1), (pairs[-1][1], 1)):
    edge = unit.left - 1.8 if side < 0 else unit.right + 1.0
    tap("ptap1", edge, PAIR_Y - 0.6, edge + 0.8, PAIR_Y + PAIR_FINGER + 0.6)
    inner = unit.left if side < 0 else unit.right
    box("Metal1", min(edge + 0.4, inner), PAIR_Y + PAIR_FINGER + 0.26, max(edge + 0.4, inner), PAIR_Y + PAIR_FINGER + 0.52)

# source and output columns at the row ends (sp and outp left, sn and outn right)
SP_X, SN_X = pair_left - 2.8, pair_right + 2.8
OUTP_X, OUTN_X = pair_left - 3.6, pair_right + 3.6
INPUT_X = CORE_LEFT - 4.4
hwire(2, SP_X, pair_right - 0.5, SP_Y)
hwire(2, pair_left + 0.5, SN_X, SN_Y)
hwire(2, OUTP_X, pair_right - 0.5, OUTP_Y)
hwire(2, pair_left + 0.5, OUTN_X, OUTN_Y)
hwire(2, INPUT_X, pair_right - 0.5, INP_Y)
hwire(2, INPUT_X, pair_right - 0.5, INN_Y)
label(2, INPUT_X + 0.2, INP_Y, "inp")
label(2, INPUT_X + 0.2, INN_Y, "inn")
for x, low, high in ((SP_X, TAIL_SP_Y, SP_Y), (SN_X, TAIL_SN_Y, SN_Y)):
    hwire(2, min(x, tails_a[0].left), max(x, tails_a[-1].right), low)
    via(x, low, 2, 3)
    via(x, high, 2, 3)
    vwire(3, x, low, high)

# degeneration across the centre line, sp on the left head
degen = Resistor(DEGEN_W, DEGEN_L, DEGEN_L / 2, TAIL_FINGER + 1.7, 1)
for head, x in ((degen.low, SP_X), (degen.high, SN_X)):
    hx, hy = Resistor.centre(head)
    via(hx, hy, 1, 2)
    hwire(2, min(hx, x), max(hx, x), hy)
    via(x, hy, 2, 3)

# loads, vdd heads on top
LOAD_Y = PAIR_Y + PAIR_FINGER + 3.0
loads = resistor_row(6, LOAD_W, LOAD_L, LOAD_Y)
LOAD_OUTP_Y, LOAD_OUTN_Y = LOAD_Y - 1.0, LOAD_Y - 1.6
box("Metal1", loads[0].high[0], loads[0].high[1], loads[-1].high[2], loads[-1].high[3])
for name, load in zip(PATTERN, loads):
    hx, hy = Resistor.centre(load.low)
    if name == "D":
        side = load.low[0] - 0.5 if load is loads[0] else load.low[2] + 0.5
        box("Metal1", min(side, hx), load.low[1], max(side, hx), load.low[3])
        box("Metal1", side - 0.08, load.low[1], side + 0.08, load.high[3])
        box("Metal1", min(side, hx), load.high[1], max(side, hx), load.high[3])
        continue
    track = LOAD_OUTP_Y if name == "A" else LOAD_OUTN_Y
    box("Metal1", hx - 0.08, track, hx + 0.08, hy)
    box("Metal1", hx - 0.125, track - 0.145, hx + 0.125, track + 0.145)
    via(hx, track, 1, 2)
hwire(2, OUTP_X, loads[-1].low[2], LOAD_OUTP_Y)
hwire(2, loads[0].low[0], OUTN_X, LOAD_OUTN_Y)
for x, low, high in ((OUTP_X, OUTP_Y, LOAD_OUTP_Y), (OUTN_X, OUTN_Y, LOAD_OUTN_Y)):
    via(x, low, 2, 3)
    via(x, high, 2, 3)
    vwire(3, x, low, high)
label(2, OUTP_X + 0.3, LOAD_OUTP_Y, "outp")
label(2, OUTN_X - 0.3, LOAD_OUTN_Y, "outn")

# guard ring around the core
RING_LEFT, RING_RIGHT = CORE_LEFT - 3.4, CORE_RIGHT + 3.4
tap("ptap1", RING_LEFT, -1.7, RING_RIGHT, -0.9)
RING_TOP = LOAD_Y + LOAD_L + 1.6
tap("ptap1", RING_LEFT, RING_TOP, RING_RIGHT, RING_TOP + 0.8)
tap("ptap1", RING_LEFT, -0.5, RING_LEFT + 0.8, RING_TOP - 0.4)
tap("ptap1", RING_RIGHT - 0.8, -0.5, RING_RIGHT, RING_TOP - 0.4)
for x in (RING_LEFT + 0.4, RING_RIGHT - 0.4):
    box("Metal1", x - 0.3, -1.6, x + 0.3, RING_TOP + 0.5)

# vdd rail over the load heads
VDD_Y = RING_TOP + 2.0
for load in loads:
    hx, hy = Resistor.centre(load.high)
    via(hx, hy, 1, 2)
    vwire(2, hx, hy, VDD_Y)
hwire(2, RING_LEFT, RING_RIGHT, VDD_Y, 0.6)
label(2, RING_LEFT + 0.5, VDD_Y, "vdd")

# vss label on the ring
label(1, RING_LEFT + 0.4, RING_TOP + 0.4, "vss")

# ------------------------------------------------------------------
# bias above the core: nmos row and resistors, channel, pmos row
# ------------------------------------------------------------------

# PMOS_SHIFT moves the pmos row sideways until none of its columns meets
# one of the nmos row below.
BIAS_X = RING_LEFT + 1.2
PMOS_SHIFT = 1.5
NMOS_Y = VDD_Y + 3.2
TRACK_X = BIAS_X - 0.6
CHANNEL_Y = NMOS_Y + max(max(RB_L, RV_L) + 2.8, max(w / ng for kind, w, l, ng in BIAS_NMOS.values()) + 1.6)
track_y = {net: CHANNEL_Y + (len(CHANNEL) - 1 - index) * PITCH for index, net in enumerate(CHANNEL)}
columns = []


def column(x, y1, y2, net):
    """A Metal3 column; the build stops where it would touch another one."""
    low, high = min(y1, y2), max(y1, y2)
    for other_x, other_low, other_high, other_net in columns:
        if abs(other_x - x) < 0.505 and other_low < high + 0.5 and low < other_high + 0.5:
            raise SystemExit(f"columns {other_net} and {net} meet near x = {x:.2f}")
    columns.append((x, low, high, net))
    vwire(3, x, low, high)


def drop(x, y, net, lower):
    """Metal3 from a pad at (x, y) to the net's channel track."""
    via(x, y, lower, 3)
    column(x, y, track_y[net], net)
    via(x, track_y[net], 3, 4)


def terminal(device, indices, y, net):
    xs = [device.strip_via(index, y, tall=True) for index in indices]
    if len(xs) > 1:
        hwire(2, xs[0], xs[-1], y)
    drop(xs[0], y, net, 2)


def bias_row(devices, x, y, side, rail_y):
    placed = {}
    for name, (kind, w, l, ng) in devices.items():
        device = Mos(kind, w, l, ng, x + 1.3, y)
        source, gate, drain = BIAS_NETS[name]
        evens = list(range(0, len(device.strips), 2))
        odds = list(range(1, len(device.strips), 2))
        height = device.active[3] - device.active[1]
        near = device.active[1] + 0.35 if side == "bottom" else device.active[3] - 0.35
        far = device.active[3] - 0.35 if side == "bottom" else device.active[1] + 0.35
        if height < 1.2:
            near = far = (device.active[1] + device.active[3]) / 2
        if source in ("vss", "vdd"):
            device.to_rail(evens, rail_y)
        else:
            terminal(device, evens, far, source)
        terminal(device, odds, near, drain)
        reach = min(b[0] for b in device.fingers) - (device.left - 0.8)
        centre = device.gate_bar(side, reach_left=reach)
        gate_x = device.left - 0.5
        box("Metal1", gate_x - 0.145, centre - 0.145, gate_x + 0.145, centre + 0.145)
        drop(gate_x, centre, gate, 1)
        placed[name] = device
        x = device.right + 0.7
    return placed, x


nmos, nmos_end = bias_row(BIAS_NMOS, BIAS_X, NMOS_Y, "top", NMOS_Y - 1.0)

# bias resistors: two XRB segments among four of XRV, common centroid
ORDER = ["D", "V", "B", "V", "V", "B", "V", "D"]
array_x = nmos_end + 1.5
segments = [Resistor(BIAS_W, RB_L if name == "B" else RV_L, array_x + index * (BIAS_W + GAP), NMOS_Y + 0.4)
            for index, name in enumerate(ORDER)]
array_end = segments[-1].low[2] + 0.5
TOP_JUMP = max(Resistor.centre(segment.high)[1] for segment in segments) + 0.8
BOTTOM_JUMP = NMOS_Y - 1.0
for index, name in enumerate(ORDER):
    segment = segments[index]
    if name == "D":
        side = segment.low[0] - 0.4 if index == 0 else segment.low[2] + 0.4
        for head in (segment.low, segment.high):
            box("Metal1", min(side, head[0]), head[1], max(side, head[2]), head[3])
        box("Metal1", side - 0.08, NMOS_Y - 1.0, side + 0.08, segment.high[3])
bees = [segments[index] for index, name in enumerate(ORDER) if name == "B"]
vees = [segments[index] for index, name in enumerate(ORDER) if name == "V"]


def jump(first, second, at_top, metal):
    heads = (first.high, second.high) if at_top else (first.low, second.low)
    y = TOP_JUMP + (0.6 if metal == 3 else 0) if at_top else BOTTOM_JUMP - (0.6 if metal == 3 else 0)
    xs = []
    for head in heads:
        hx, hy = Resistor.centre(head)
        via(hx, hy, 1, metal)
        vwire(metal, hx, min(hy, y), max(hy, y))
        xs.append(hx)
    hwire(metal, xs[0], xs[1], y)


for chain, metal, head_net, tail_net in ((bees, 2, "rb", "rbs"), (vees, 3, "rv", "vss")):
    for index in range(len(chain) - 1):
        jump(chain[index], chain[index + 1], index % 2 == 1, metal)
    hx, hy = Resistor.centre(chain[0].high)
    drop(hx, hy, head_net, 1)
    last = chain[-1]
    if len(chain) % 2 == 1:
        hx, hy = Resistor.centre(last.low)
        box("Metal1", hx - 0.08, NMOS_Y - 1.0, hx + 0.08, hy)
    else:
        hx, hy = Resistor.centre(last.high)
        drop(hx, hy, tail_net, 1)

# substrate tap under the row, tied down to the ring
tap("ptap1", RING_LEFT, NMOS_Y - 1.7, array_end + 0.5, NMOS_Y - 0.9)
box("Metal1", RING_LEFT + 0.1, RING_TOP + 0.4, RING_LEFT + 0.7, NMOS_Y - 1.3)

# pmos row, sources up to the well tap
PMOS_Y = CHANNEL_Y + len(CHANNEL) * PITCH + 1.6
pmos_height = max(w / ng for kind, w, l, ng in BIAS_PMOS.values())
NTAP_Y = PMOS_Y + pmos_height + 0.9
PMOS_X = BIAS_X + PMOS_SHIFT
pmos, pmos_end = bias_row(BIAS_PMOS, PMOS_X, PMOS_Y, "bottom", NTAP_Y + 0.1)
tap("ntap1", TRACK_X - 1.0, NTAP_Y, pmos_end, NTAP_Y + 1.0)
box("NWell", TRACK_X - 1.5, PMOS_Y - 0.6, pmos_end + 0.5, NTAP_Y + 1.5)
VDD_X = TRACK_X - 0.5
via(VDD_X, NTAP_Y + 0.5, 1, 2)
vwire(2, VDD_X, VDD_Y, NTAP_Y + 0.5)

# ------------------------------------------------------------------
# rsil part of the bias resistor right of the core
# ------------------------------------------------------------------

# Straight segments joined head to head on Metal1, both ends at the top.
# The segments and the cap clear only the nmos row, because every column
# they raise ends in the channel, under the pmos row.
RSIL_X = max(RING_RIGHT, array_end) + 1.5
rsil = [Resistor(RSIL_W, RSIL_L, RSIL_X + index * RSIL_PITCH, 0.0, kind="rsil") for index in range(RSIL_SEGMENTS)]
for index in range(RSIL_SEGMENTS - 1):
    heads = (rsil[index].high, rsil[index + 1].high) if index % 2 else (rsil[index].low, rsil[index + 1].low)
    box("Metal1", heads[0][0], heads[0][1], heads[1][2], heads[1][3])
for segment, net in ((rsil[0], "rbs"), (rsil[-1], "vss")):
    hx, hy = Resistor.centre(segment.high)
    drop(hx, hy, net, 1)

# ------------------------------------------------------------------
# vcma decoupling right of the core
# ------------------------------------------------------------------

EAST = rsil[-1].low[2] + 1.0
VBN_X = EAST + 1.3
CAP_X = EAST + 3.0
CAP_Y = -1.1
CAP_TOP = CAP_Y + DECOUPLING
place("cmim", {"w": f"{DECOUPLING}u", "l": f"{DECOUPLING}u"}, CAP_X, CAP_Y)
VSS_X, VCMA_X = CAP_X + 3.0, CAP_X + 6.0

# bottom plate tab with its vias up to the vss column
box("Metal5", VSS_X - 0.5, CAP_TOP, VSS_X + 0.5, CAP_TOP + 2.0)
for dy in (1.0, 1.6):
    via(VSS_X, CAP_TOP + dy, 3, 5)
box("Metal4", VSS_X - 0.2, CAP_TOP + 0.8, VSS_X + 0.2, CAP_TOP + 1.8)
box("Metal3", VSS_X - 0.2, CAP_TOP + 0.8, VSS_X + 0.2, CAP_TOP + 1.8)
column(VSS_X, CAP_TOP + 1.6, track_y["vss"], "vss")
via(VSS_X, track_y["vss"], 3, 4)

# top plate tab over its own Metal5 island
TAB_Y = CAP_TOP + 2.4
box("TopMetal1", VCMA_X - 0.82, CAP_TOP - 1.0, VCMA_X + 0.82, TAB_Y + 0.82)
box("Metal5", VCMA_X - 0.5, TAB_Y - 0.5, VCMA_X + 0.5, TAB_Y + 0.5)
box("TopVia1", VCMA_X - 0.21, TAB_Y - 0.21, VCMA_X + 0.21, TAB_Y + 0.21)
via(VCMA_X, TAB_Y, 3, 5)
column(VCMA_X, TAB_Y, track_y["vcma"], "vcma")
via(VCMA_X, track_y["vcma"], 3, 4)

# ------------------------------------------------------------------
# channel tracks, vbn from the end of the tail gate bar, vss to the tap
# ------------------------------------------------------------------

for net, y in track_y.items():
    hwire(4, TRACK_X, VCMA_X + 0.5 if net in ("vss", "vcma") else VBN_X + 0.5, y)
VBN_Y = tail_gate_y
via(tails_a[-1].right + 0.3, VBN_Y, 1, 2)
hwire(2, tails_a[-1].right + 0.3, VBN_X, VBN_Y)
via(VBN_X, VBN_Y, 2, 3)
column(VBN_X, VBN_Y, track_y["vbn"], "vbn")
via(VBN_X, track_y["vbn"], 3, 4)
via(TRACK_X + 0.3, NMOS_Y - 1.3, 1, 3)
column(TRACK_X + 0.3, NMOS_Y - 1.3, track_y["vss"], "vss")
via(TRACK_X + 0.3, track_y["vss"], 3, 4)
label(4, TRACK_X + 0.5, track_y["vcma"], "vcma")
label(4, TRACK_X + 0.5, track_y["vbc"], "vbc")
label(4, TRACK_X + 0.5, track_y["gp"], "gp")

# ------------------------------------------------------------------
# outputs
# ------------------------------------------------------------------

finish(sys.argv, "build/layout/resamp.gds")
