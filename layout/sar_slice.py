import os
import sys

import klayout.db as db

# device sizes
TAP_SWITCH_W = 3.0
TAP_SWITCH_L = 0.35
HOLD_W = 5.0
HOLD_L = 5.0
INPUT_FINGER_W = 0.84
INPUT_FINGERS = 8
COARSE_W, COARSE_L, COARSE_FINGERS = 2.24, 0.2, 4
FINE_W, FINE_L = 0.56, 0.2

OUTPUT = "build/gds/sar_slice.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

# grid
HALF_PITCH = 0.36
DIFF_END = 0.2
GROUP_GAP = 0.6
TRACK_PITCH = 0.56
TRACK_W = 0.28
TRUNK_PITCH = 0.7
TRUNK_W = 0.34
EDGE = 0.6
RAILS = {"VTP", "VTN", "CONV"}
TRACK_ORDER = ["VTP", "xp", "op", "SWP", ("tail", "ck"), "SWN", "on", "xn", "VTN", ("gcp", "gcn"), ("gfp", "gfn")]
TRACK_RANK = {net: rank for rank, item in enumerate(TRACK_ORDER) for net in ((item,) if isinstance(item, str) else item)}
HOLD_NODES = {"gcp", "gcn", "gfp", "gfn"}
SENSITIVE = HOLD_NODES | {"xp", "xn", "op", "on"}
SWINGING = set("FIRE fireb ck ckd kmid tail CONV SWP SWN done rn1 READY BIT bitb dumb".split())
QUIET_SLOTS = 4
CLOCK_TRUNKS = {"FIRE", "fireb", "ck", "ckd", "CONV"}
BALANCE_TABS = [("op", 3, 2.9), ("xp", 2, 2.15)]
STRIP_RAILS = {"n": "VSS", "nl": "VSS", "p": "VDD", "pl": "TW"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sar_slice")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return int(round(value / 0.005)) * 5


def box(layer, x0, y0, x1, y1):
    top.shapes(layer_index[layer]).insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(layer, x, y, half_x, half_y=None):
    box(layer, x - half_x, y - (half_y if half_y is not None else half_x), x + half_x, y + (half_y if half_y is not None else half_x))


def label(layer, text, x, y):
    top.shapes(layer_index[layer + ".label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))


def via1(x, y):
    square("via1", x, y, 0.075)
    square("met1", x, y, 0.13, 0.16)
    square("met2", x, y, 0.16, 0.14)


def via2(x, y):
    square("via2", x, y, 0.1)
    square("met2", x, y, 0.185, 0.14)
    square("met3", x, y, TRUNK_W / 2, 0.2)


def via3(x, y):
    square("via3", x, y, 0.1)
    square("met3", x, y, TRUNK_W / 2, 0.2)
    square("met4", x, y, 0.2)


# netlist of the drawn rows
def device(d, g, s, w, l, nf=1):
    strips = [s if k % 2 == 0 else d for k in range(nf + 1)]
    return {"strips": strips, "gates": [g] * nf, "w": w / nf, "l": l}


def input_pair():
    strips, gates = ["tail", "tail"], ["tail"]
    for side in "pnnp" * (INPUT_FINGERS // 4):
        gate, drain = ("VTP", "xp") if side == "p" else ("VTN", "xn")
        gates += [gate, gate]
        strips += [drain, "tail"]
    gates.append("tail")
    strips.append("tail")
    return {"strips": strips, "gates": gates, "w": INPUT_FINGER_W, "l": 0.15}


def tap_tree(prefix, taps, bits, outer):
    """Three switch levels from eight ladder taps to one node, as in the schematic."""
    first, second, third = bits
    row = []
    for j in range(4):
        row.append(device(taps[2 * j], first, f"{prefix}1{j}", TAP_SWITCH_W, TAP_SWITCH_L))
        row.append(device(taps[2 * j + 1], first.lower() + "b", f"{prefix}1{j}", TAP_SWITCH_W, TAP_SWITCH_L))
    for j in range(2):
        row.append(device(f"{prefix}1{2 * j}", second, f"{prefix}2{j}", TAP_SWITCH_W, TAP_SWITCH_L))
        row.append(device(f"{prefix}1{2 * j + 1}", second.lower() + "b", f"{prefix}2{j}", TAP_SWITCH_W, TAP_SWITCH_L))
    row.append(device(f"{prefix}20", third, outer, TAP_SWITCH_W, TAP_SWITCH_L))
    row.append(device(f"{prefix}21", third.lower() + "b", outer, TAP_SWITCH_W, TAP_SWITCH_L))
    return row


def signed(tree, node, positive, positive_bit, negative, negative_bit):
    """Sign swap on the row's ends, the positive gate's switch on the left."""
    return ([device(node, positive_bit, positive, TAP_SWITCH_W, TAP_SWITCH_L)] + tree
            + [device(node, negative_bit, negative, TAP_SWITCH_W, TAP_SWITCH_L)])


high = [f"LAD{k}" for k in (7, 8, 9, 10, 11, 12, 13, 14)]
low = [f"LAD{k}" for k in (7, 6, 5, 4, 3, 2, 1, 0)]

ROWS = [
    ("n", [device("tail", "ck", "VSS", 10, 0.15, 4)]),
    ("nl", [device("ckd", "gfp", "ckd", FINE_W, FINE_L), device("xp", "gfp", "tail", FINE_W, FINE_L),
            device("ckd", "gcp", "ckd", COARSE_W, COARSE_L, COARSE_FINGERS), device("xp", "gcp", "tail", COARSE_W, COARSE_L, COARSE_FINGERS),
            input_pair(),
            device("xn", "gcn", "tail", COARSE_W, COARSE_L, COARSE_FINGERS), device("ckd", "gcn", "ckd", COARSE_W, COARSE_L, COARSE_FINGERS),
            device("xn", "gfn", "tail", FINE_W, FINE_L), device("ckd", "gfn", "ckd", FINE_W, FINE_L)]),
    ("n", [device("SWP", "op", "VSS", 1, 0.15), device("op", "on", "xp", 3, 0.15, 2),
           device("on", "op", "xn", 3, 0.15, 2), device("SWN", "on", "VSS", 1, 0.15)]),
    ("p", [device("xp", "ck", "VDD", 0.84, 0.15), device("op", "ck", "VDD", 0.84, 0.15), device("op", "on", "VDD", 1.5, 0.15),
           device("on", "op", "VDD", 1.5, 0.15), device("on", "ck", "VDD", 0.84, 0.15), device("xn", "ck", "VDD", 0.84, 0.15)]),
    ("n", [device(f"trim{k}b", f"TRIM{k}", "VSS", 0.42, 0.15) for k in range(4)]
          + [device("BIT", "bitb", "VSS", 0.6, 0.15), device("bitb", "SWP", "VSS", 0.42, 0.15), device("done", "SWP", "VSS", 0.84, 0.15)],
     [device("done", "SWN", "VSS", 0.84, 0.15), device("dumb", "SWN", "VSS", 0.42, 0.15),
      device("READY", "done", "VSS", 0.84, 0.15)]
     + [device(f"trim{k}b", f"TRIM{k}", "VSS", 0.42, 0.15) for k in range(4, 7)]
     # the fire gate and clock drivers sit under their p devices, so fireb and FIRE stay local
     + [device("ck", "fireb", "VSS", 1.5, 0.15), device("ckd", "fireb", "VSS", 0.65, 0.15),
        device("fireb", "FIRE", "kmid", 2.52, 0.15), device("kmid", "CONV", "VSS", 2.52, 0.15)]),
    ("p", [device(f"trim{k}b", f"TRIM{k}", "VDD", 0.84, 0.15) for k in range(4)]
          + [device("BIT", "bitb", "VDD", 1.2, 0.15), device("bitb", "SWP", "VDD", 0.84, 0.15),
             device("SWP", "op", "VDD", 4, 0.15, 2), device("rn1", "SWP", "VDD", 0.84, 0.15)],
     [device("done", "SWN", "rn1", 0.84, 0.15), device("SWN", "on", "VDD", 4, 0.15, 2), device("dumb", "SWN", "VDD", 0.84, 0.15),
      device("READY", "done", "VDD", 1.68, 0.15)]
     + [device(f"trim{k}b", f"TRIM{k}", "VDD", 0.84, 0.15) for k in range(4, 7)]
     + [device("tail", "ck", "VDD", 0.84, 0.15), device("ck", "fireb", "VDD", 6, 0.15, 2), device("ckd", "fireb", "VDD", 1, 0.15),
        device("fireb", "FIRE", "VDD", 0.84, 0.15), device("fireb", "CONV", "VDD", 0.84, 0.15)]),
    ("pl", signed(tap_tree("ch", high, ("TRIM3", "TRIM4", "TRIM5"), "chi"), "chi", "gcp", "trim6b", "gcn", "TRIM6")),
    ("pl", signed(tap_tree("cl", low, ("TRIM3", "TRIM4", "TRIM5"), "clo"), "clo", "gcp", "TRIM6", "gcn", "trim6b")),
    ("pl", signed(tap_tree("fh", high, ("TRIM0", "TRIM1", "TRIM2"), "fhi"), "fhi", "gfp", "trim6b", "gfn", "TRIM6")),
    ("pl", signed(tap_tree("fl", low, ("TRIM0", "TRIM1", "TRIM2"), "flo"), "flo", "gfp", "TRIM6", "gfn", "trim6b")),
]

# hold capacitors, left to right, mirrored about the centre
HOLD = ["gcp", "gfp", "gfn", "gcn"]


def half_pitch(group):
    return max(HALF_PITCH, snap(group["l"] / 2 + 0.16) / 1000)


def group_width(group):
    return 2 * half_pitch(group) * len(group["gates"]) + 2 * DIFF_END


# x placement about one axis, a row given in halves meets the axis between them
halves = []
for index, row in enumerate(ROWS):
    if len(row) == 3:
        ROWS[index] = (row[0], row[1] + row[2])
        halves.append(len(row[1]))
    else:
        halves.append(None)


def span(groups):
    return sum(group_width(g) for g in groups) + GROUP_GAP * (len(groups) - 1)


row_starts = []
for index, (_, groups) in enumerate(ROWS):
    if halves[index] is None:
        row_starts.append(-span(groups) / 2)
    else:
        row_starts.append(-span(groups[:halves[index]]) - GROUP_GAP / 2)
half_width = max([max(-start, span(groups) + start) for start, (_, groups) in zip(row_starts, ROWS)])
cap_row_width = len(HOLD) * (HOLD_W + 1.2) + 0.6
width = 2 * max(half_width, cap_row_width / 2) + 2 * EDGE + 2.0
centre = snap(width / 2) / 1000

# devices right of the axis are drawn mirrored
terminals = []
for index, (kind, groups) in enumerate(ROWS):
    x = centre + row_starts[index]
    row_terms = []
    for group in groups:
        q = half_pitch(group)
        group["x0"] = x + DIFF_END
        if x + group_width(group) / 2 > centre + 0.01:
            group["strips"].reverse()
            group["gates"].reverse()
        for k, net in enumerate(group["strips"]):
            row_terms.append((net, group["x0"] + 2 * q * k, "sd", group))
        for k, net in enumerate(group["gates"]):
            row_terms.append((net, group["x0"] + 2 * q * k + q, "gate", group))
        x += group_width(group) + GROUP_GAP
    terminals.append(row_terms)

cap_x = [centre - cap_row_width / 2 + 0.3 + 0.6 + (HOLD_W + 1.2) * k + HOLD_W / 2 for k in range(len(HOLD))]

# trunks: one met3 column for every net that spans rows, placed near its terminals
CAP_LEVEL = len(ROWS) + 0.5
spans = {}
for index, row_terms in enumerate(terminals):
    for net, x, _, _ in row_terms:
        spans.setdefault(net, {}).setdefault(index, []).append(x)
for index, (kind, _) in enumerate(ROWS):
    spans.setdefault(STRIP_RAILS[kind], {}).setdefault(index - 0.5, [])
for net in HOLD + ["VSS"]:
    spans[net][CAP_LEVEL] = []

reach = int((width / 2 - EDGE - 0.5) / TRUNK_PITCH)
slots = [centre + TRUNK_PITCH * k for k in range(-reach, reach + 1)]
taken = {k: [] for k in range(len(slots))}
trunk_x = {}
PAIRS = [("gcp", "gcn"), ("gfp", "gfn"), ("xp", "xn"), ("op", "on"), ("SWP", "SWN")]


# swinging trunks keep a few slots away from the hold and regeneration nodes: on the extracted
# slice a femtofarad more on one drain node moved the threshold by several millivolts
def free(k, net, quiet=True):
    low_level, high_level = min(spans[net]), max(spans[net])
    if any(not (high_level < a or low_level > b) for a, b, _ in taken[k]):
        return False
    # the clock trunks run from the pair rows up to the drivers' rows side by side, and adjacent
    # the fire and clock trunks shared 5 to 7 fF each, between nets that switch in opposite directions
    if net in CLOCK_TRUNKS:
        for j in (k - 1, k + 1):
            if 0 <= j < len(slots) and any(other in CLOCK_TRUNKS and not (high_level < a or low_level > b)
                                           for a, b, other in taken[j]):
                return False
    if quiet:
        for j in range(max(0, k - QUIET_SLOTS), min(len(slots), k + QUIET_SLOTS + 1)):
            if any(clash(net, other) and not (high_level < a or low_level > b) for a, b, other in taken[j]):
                return False
    return True


def clash(net, other):
    """Swinging nets keep away from both kinds of sensitive node, and the regeneration nodes from every wire but their own and the tail."""
    # trim-bit trunks beside op and on made the threshold depend on the code, by up to 0.3 mV a bit,
    # because a bit at vdd follows the supply ripple and a bit at vss does not
    regeneration = SENSITIVE - HOLD_NODES
    if (net in regeneration) != (other in regeneration) and "tail" not in (net, other):
        return True
    kinds = [SWINGING, regeneration, HOLD_NODES]
    rank = [next((k for k, kind in enumerate(kinds) if name in kind), None) for name in (net, other)]
    return None not in rank and rank[0] != rank[1]


def take(k, net):
    taken[k].append((min(spans[net]), max(spans[net]), net))
    trunk_x[net] = slots[k]


def wanted(net):
    xs = [x for level in spans[net].values() for x in level]
    return sum(xs) / len(xs) if xs else centre


def place_trunk(net, x):
    for k in sorted(range(len(slots)), key=lambda k: (abs(slots[k] - x), abs(slots[k] - centre))):
        if free(k, net):
            take(k, net)
            return
    sys.exit(f"no trunk slot for {net}")


# mirrored pairs take mirrored slots, so their wires match in length
def place_pair(left, right, x):
    for k in sorted(range(len(slots)), key=lambda k: (abs(slots[k] - x), abs(slots[k] - centre))):
        mirror = len(slots) - 1 - k
        if k != mirror and free(k, left) and free(mirror, right):
            take(k, left)
            take(mirror, right)
            return
    sys.exit(f"no trunk slots for {left} and {right}")


# the tail on the axis between the drain and output trunks, where it couples to both sides alike
middle = len(slots) // 2
take(middle, "tail")
for offset, (left, right) in enumerate([("xp", "xn"), ("op", "on")], 1):
    if not (free(middle - offset, left, quiet=False) and free(middle + offset, right, quiet=False)):
        sys.exit(f"axis slots taken for {left} and {right}")
    take(middle - offset, left)
    take(middle + offset, right)
place_pair("gcp", "gcn", cap_x[HOLD.index("gcp")])
place_pair("gfp", "gfn", cap_x[HOLD.index("gfp")])
place_pair("SWP", "SWN", min(wanted("SWP"), 2 * centre - wanted("SWN")))
place_trunk("VSS", centre)
crossing = [net for net in spans if len(spans[net]) > 1 and net not in trunk_x]
crossing.sort(key=lambda net: -(max(spans[net]) - min(spans[net])))
for net in crossing:
    place_trunk(net, wanted(net))

# tracks: left-edge assignment of every channel's nets
channels = []
for index, row_terms in enumerate(terminals):
    extents = {}
    for net, x, _, _ in row_terms:
        extents.setdefault(net, []).append(x)
    paired = any(net in extents for net in ("xp", "xn", "op", "on"))
    intervals = []
    for net, xs in extents.items():
        # a rail runs edge to edge in the lowest row that holds it, for abutment, and elsewhere
        # no further than its terminals and trunk
        if net in RAILS and not any(net in {n for n, _, _, _ in terminals[k]} for k in range(index)):
            intervals.append((0.0, width, net))
            continue
        if net in trunk_x:
            xs = xs + [trunk_x[net]]
        # clock-type tracks are drawn symmetric in the rows of the pairs, where their own
        # terminals lie on both sides; a driver's track runs no further than its terminals,
        # since each femtofarad there costs 0.8 uW over six slices
        if (net in ("tail", "ck", "ckd") and paired
                and min(xs) < centre - 0.1 and max(xs) > centre + 0.1):
            reach = max(abs(x - centre) for x in xs)
            xs = [centre - reach, centre + reach]
        intervals.append((min(xs) - 0.2, max(xs) + 0.2, net))
    # pairs take tracks in mirrored order about the tail and the clock, whose tracks are drawn
    # symmetric about the axis, so both sides see the same neighbours
    intervals.sort(key=lambda item: (TRACK_RANK.get(item[2], len(TRACK_ORDER)), item[2] in RAILS, item))
    # a ranked net shares a track only with its own group, so a pair never sits one track apart,
    # and one empty track separates the pairs from the rest, so the outer pair members see no neighbour
    tracks, track_of = [], {}
    for start, end, net in intervals:
        group = TRACK_RANK.get(net)
        if group is None and tracks and tracks[-1][1] is not None:
            tracks.append((float("inf"), "spacer"))
        for t, (last, owner) in enumerate(tracks):
            if owner == group and last + 0.3 <= start:
                tracks[t] = (end, owner)
                track_of[net] = (t, start, end)
                break
        else:
            track_of[net] = (len(tracks), start, end)
            tracks.append((end, group))
    channels.append((track_of, len(tracks)))

# rows, bottom up
partner = {a: b for pair in PAIRS + [("VTP", "VTN")] for a, b in (pair, pair[::-1])}
row_y = []
y = EDGE
strip_y = {}
track_y = {}
channel_y = []
for index, (kind, groups) in enumerate(ROWS):
    row_y.append(y)
    strip_y[index] = y + 0.25
    diff_bottom = y + 0.9
    diff_top = diff_bottom + max(g["w"] for g in groups)
    head = diff_top + 0.45
    rx0 = min(g["x0"] for g in groups) - DIFF_END
    rx1 = max(g["x0"] + 2 * half_pitch(g) * len(g["gates"]) for g in groups) + DIFF_END
    pmos = kind.startswith("p")

    # tap strip
    box("tap", rx0 - 0.2, y, rx1 + 0.2, y + 0.5)
    box("nsdm" if pmos else "psdm", rx0 - 0.325, y - 0.125, rx1 + 0.325, y + 0.7)
    box("li", rx0 - 0.2, y + 0.08, rx1 + 0.2, y + 0.42)
    box("met1", 0, y + 0.05, width, y + 0.45)
    x = rx0
    while x <= rx1:
        square("licon", x, y + 0.25, 0.085)
        square("mcon", x, y + 0.25, 0.085)
        x += 0.5

    # implants and wells
    box("psdm" if pmos else "nsdm", rx0 - 0.325, y + 0.7, rx1 + 0.325, diff_top + 0.2)
    if kind.endswith("l"):
        box("lvtn", rx0 - 0.25, y + 0.7, rx1 + 0.25, diff_top + 0.2)
    if kind == "p":
        box("nwell", rx0 - 0.45, y - 0.25, rx1 + 0.45, diff_top + 0.3)
    box("npc", rx0, head - 0.185, rx1, head + 0.185)

    # devices
    track_of, count = channels[index]
    first_track = head + 0.45
    channel_y.append(first_track)
    for group in groups:
        q = half_pitch(group)
        w, l = group["w"], group["l"]
        n = len(group["gates"])
        box("diff", group["x0"] - DIFF_END, diff_bottom, group["x0"] + 2 * q * n + DIFF_END, diff_bottom + w)
        contacts = max(1, int((w - 0.12 - 0.17) / 0.36 + 1e-6) + 1)
        first = diff_bottom + w / 2 - 0.36 * (contacts - 1) / 2
        for k in range(n + 1):
            x = group["x0"] + 2 * q * k
            for c in range(contacts):
                square("licon", x, first + 0.36 * c, 0.085)
                square("mcon", x, first + 0.36 * c, 0.085)
            li_half = max(0.36 * (contacts - 1) / 2 + 0.165, 0.2)
            box("li", x - 0.085, diff_bottom + w / 2 - li_half, x + 0.085, diff_bottom + w / 2 + li_half)
            box("met1", x - 0.115, first - 0.145, x + 0.115, first + 0.36 * (contacts - 1) + 0.145)
        for k in range(n):
            x = group["x0"] + 2 * q * k + q
            box("poly", x - l / 2, diff_bottom - 0.13, x + l / 2, head)
            square("poly", x, head, max(0.135, l / 2), 0.165)
            square("licon", x, head, 0.085)
            square("li", x, head, 0.085, 0.185)
            square("mcon", x, head, 0.085)
            square("met1", x, head, 0.115, 0.145)

    # stubs up to the channel
    # a pair's stubs rise to the higher of its two tracks, so both sides run the same length,
    # and the tail's cross every track of the pairs
    landings = {}
    for net, x, role, group in terminals[index]:
        t = track_of[net][0]
        if partner.get(net) in track_of:
            t_reach = max(t, track_of[partner[net]][0])
        elif net == "tail":
            t_reach = max([t] + [track_of[other][0] for other in ("xp", "xn", "VTP", "VTN") if other in track_of])
        else:
            t_reach = t
        ty = first_track + TRACK_PITCH * t
        start = diff_bottom + group["w"] / 2 if role == "sd" else head
        box("met1", x - 0.07, start, x + 0.07, first_track + TRACK_PITCH * t_reach)
        via1(x, ty)
        landings.setdefault(ty, []).append(x)

    # neighbouring landings on one track are bridged, their pads would sit closer than the metal space
    for ty, xs in landings.items():
        xs.sort()
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.6:
                box("met1", a, ty - 0.16, b, ty + 0.16)

    # channel tracks
    for net, (t, start, end) in track_of.items():
        ty = first_track + TRACK_PITCH * t
        box("met2", max(start, 0), ty - TRACK_W / 2, min(end, width), ty + TRACK_W / 2)
        track_y.setdefault(net, []).append(ty)
        if net in trunk_x:
            via2(trunk_x[net], ty)
    y = first_track + TRACK_PITCH * (count - 1) + 0.5 if count else head + 0.5

# tap-switch well on TW
tap_rows = [k for k, (kind, _) in enumerate(ROWS) if kind == "pl"]
well_x0 = min(g["x0"] for k in tap_rows for g in ROWS[k][1]) - DIFF_END - 0.45
well_x1 = max(g["x0"] + 2 * half_pitch(g) * len(g["gates"]) for k in tap_rows for g in ROWS[k][1]) + DIFF_END + 0.45
last_groups = ROWS[tap_rows[-1]][1]
well_top = row_y[tap_rows[-1]] + 0.9 + max(g["w"] for g in last_groups) + 0.3
box("nwell", well_x0, row_y[tap_rows[0]] - 0.25, well_x1, well_top)

# strip rails join their trunks
for index, (kind, _) in enumerate(ROWS):
    net = STRIP_RAILS[kind]
    via1(trunk_x[net], strip_y[index])
    via2(trunk_x[net], strip_y[index])
    track_y.setdefault(net, []).append(strip_y[index])

# balance tabs
# the ready gate and the clock drivers sit right of the axis and load on and xn alone, so op and xp
# get a met2 tab over a rail strip that brings their extracted totals close to those of on and xn
for net, index, length in BALANCE_TABS:
    via2(trunk_x[net], strip_y[index])
    box("met2", trunk_x[net] - length, strip_y[index] - 0.14, trunk_x[net], strip_y[index] + 0.14)
    track_y[net].append(strip_y[index])

# hold capacitors over a vss plate
plate_y0 = y + 2.0
plate_y1 = plate_y0 + HOLD_L + 0.6
plate_x0 = min(cap_x) - HOLD_W / 2 - 0.3
plate_x1 = max(cap_x) + HOLD_W / 2 + 0.3
box("met3", min(plate_x0, trunk_x["VSS"] - TRUNK_W / 2), plate_y0, max(plate_x1, trunk_x["VSS"] + TRUNK_W / 2), plate_y1)
track_y["VSS"].append(plate_y0 + 0.3)
for net, x in zip(HOLD, cap_x):
    cy = plate_y0 + 0.3 + HOLD_L / 2
    box("capm", x - HOLD_W / 2, plate_y0 + 0.3, x + HOLD_W / 2, plate_y0 + 0.3 + HOLD_L)
    for i in (-1, 0, 1):
        for j in (-1, 0, 1):
            square("via3", x + 0.4 * i, cy + 0.4 * j, 0.1)
    square("met4", x, cy, 0.6)
    foot = plate_y0 - 1.5
    via3(trunk_x[net], foot)
    box("met4", trunk_x[net] - 0.3, foot - 0.2, trunk_x[net] + 0.3, cy + 0.3)
    box("met4", trunk_x[net], cy - 0.3, x, cy + 0.3)
    track_y[net].append(foot)

# trunks
for net, x in trunk_x.items():
    ys = track_y[net]
    box("met3", x - TRUNK_W / 2, min(ys) - 0.2, x + TRUNK_W / 2, max(ys) + 0.2)

# port labels
SIGNALS = ("VTP VTN FIRE CONV READY SWP SWN BIT " + " ".join(f"TRIM{k}" for k in range(6, -1, -1)) + " "
           + " ".join(f"LAD{k}" for k in range(14, -1, -1))).split()
for rail in ("VSS", "VDD", "TW"):
    index = min(k for k, (kind, _) in enumerate(ROWS) if STRIP_RAILS[kind] == rail)
    label("met1", rail, EDGE / 2, strip_y[index])
for port in SIGNALS:
    found = [(index, track_of[port]) for index, (track_of, _) in enumerate(channels) if port in track_of]
    if not found:
        sys.exit(f"port {port} has no track")
    index, (t, start, end) = found[0]
    label("met2", port, (max(start, 0) + min(end, width)) / 2, channel_y[index] + TRACK_PITCH * t)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {width:.2f} x {plate_y1 + EDGE:.2f} um")
