import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import Device, centred, layer, pcell, port, rect  # noqa: E402

# device sizes in um, each as in its cell under cells/ (the inverters as the kit's sg13g2_inv_1)
LV_L, HV_L = 0.13, 0.6
INV_N_W, INV_P_W = 0.74, 1.12
NAND_N_W, NAND_P_W, KEEP_W = 1.44, 2.24, 0.3
LS_IN_N_W, LS_IN_P_W = 0.5, 1.0
LATCH_N_W, LATCH_P_W = 2.0, 0.4
LS_OUT_N_W, LS_OUT_P_W = 0.6, 2.0
READ_P_W, READ_HOLD_W = 8.0, 0.5
SL_UP_W, SL_DOWN_W, READ_KEY_W, PGM_CLAMP_W = 2.0, 4.0, 24.0, 4.0
FG_UP_W, FG_DOWN_W = 24.0, 30.0

# one row pitch of the array; fg and sl leave the array side at these heights
HEIGHT = 2.47
FG_Y, SL_Y = 0.255, 0.745
TRACK = (0.205, 0.615, 1.025, 1.445, 1.855, 2.265)

# active bottoms and tops, set by the rails and by the gate contact rows
N_BOTTOM, HV_N_BOTTOM, LV_P_TOP, P_BOTTOM, BAND_P_BOTTOM = 0.44, 0.52, 2.03, 0.90, 0.62

risers = {}
pins = {}

# The logic gates keep their rails on metal1, so that no metal2 rail runs beside their inputs on
# tracks 1 and 4. Metal2 joins the rails from this x on.
metal2_from = float("inf")


def track(index):
    return TRACK[index]


# wires and vias


def cut(name, x, y):
    size = 0.42 if name == "topvia1" else 0.19
    centred(name, x, y, size, size)


def wire(metal, row, points, width=0.2):
    # horizontal wire on a track, with via end caps and the metal's least area
    y = track(row)
    x1, x2 = min(points) - 0.145, max(points) + 0.145
    if x2 - x1 < 0.72:
        middle = (x1 + x2) / 2
        x1, x2 = middle - 0.36, middle + 0.36
    rect(metal, x1, y - width / 2, x2, y + width / 2)


def riser(net, x, rows, cuts=()):
    # vertical metal3 at x reaching the given tracks, drawn once every trunk has added its row.
    # A net name ending in # marks a unit's own riser that no trunk reaches.
    key = (net, round(x, 3))
    risers.setdefault(key, set()).update(rows)
    for row in cuts:
        cut("via2", x, track(row))
    pins.setdefault(net, [])
    if key[1] not in pins[net]:
        pins[net].append(key[1])
    return x


def draw_risers():
    for (net, x), rows in risers.items():
        low, high = min(rows), max(rows)
        if low == high:
            if low in (0, 5):
                wire("m3", low, [x])
            else:
                rect("m3", x - 0.1, track(low) - 0.36, x + 0.1, track(low) + 0.36)
            continue
        y1 = track(low) - (0.1 if low == 0 else 0.145)
        y2 = track(high) + (0.1 if high == 5 else 0.145)
        if y2 - y1 < 0.73:
            if high == 5:
                y1 = y2 - 0.73
            else:
                y2 = y1 + 0.73
        rect("m3", x - 0.1, y1, x + 0.1, y2)
        for row in (low, high):
            if row in (0, 5):
                centred("m3", x, track(row), 0.29, 0.2)


# devices


class Frame:
    """A unit's own x axis, running right from x0, or left from x0 when mirrored."""

    def __init__(self, x0, mirror=False):
        self.x0, self.mirror = x0, mirror

    def x(self, u):
        return self.x0 - u if self.mirror else self.x0 + u

    def device(self, kind, w, l, ng, u, bottom):
        cell = pcell(kind, w=w, l=l, ng=ng)
        box = cell.dbbox_per_layer(layer("activ"))
        left = self.x(u + box.width()) if self.mirror else self.x(u)
        device = Device(cell, pya.DTrans(left - box.left, bottom - box.bottom))
        device.stripes = merge_stripes(device.stripes)
        if self.mirror:
            device.stripes.reverse()
            device.gates.reverse()
        return device


def merge_stripes(boxes):
    merged = []
    for box in sorted(boxes, key=lambda b: b.left):
        if merged and box.left < merged[-1].right:
            merged[-1] = merged[-1] + box
        else:
            merged.append(box)
    return merged


def xs(stripe):
    return stripe.center().x


def tap(stripe, row):
    # via1 on a stripe, stretched to the track
    x, y = xs(stripe), track(row)
    if y - 0.105 < stripe.bottom:
        rect("m1", stripe.left, y - 0.105, stripe.right, stripe.bottom)
    if y + 0.105 > stripe.top:
        rect("m1", stripe.left, stripe.top, stripe.right, y + 0.105)
    centred("m1", x, y, 0.29, 0.21)
    cut("via1", x, y)
    return x


def to_vss(stripe):
    x = xs(stripe)
    rect("m1", stripe.left, 0.10, stripe.right, stripe.bottom)
    rect("m1", x - 0.145, 0.10, x + 0.145, 0.31)
    if x > metal2_from:
        cut("via1", x, track(0))


def to_top(stripe):
    x = xs(stripe)
    rect("m1", stripe.left, stripe.top, stripe.right, 2.37)
    rect("m1", x - 0.145, 2.16, x + 0.145, 2.37)
    if x > metal2_from:
        cut("via1", x, track(5))


def gate_bar(device, fingers, row, contacts):
    # the fingers' poly joined on a bar along a contact row, contacted up to metal2. Contacts sit
    # over a finger, or over a stripe with no tap on the next track, because Magic merges cuts
    # that line up at the least spacing into one contact.
    y = track(row)
    gates = [device.gates[index] for index in fingers]
    for gate in gates:
        if y > gate.center().y:
            rect("poly", gate.left, gate.top, gate.right, y)
        else:
            rect("poly", gate.left, y, gate.right, gate.bottom)
    rect("poly", min(g.left for g in gates), y - 0.15, max(g.right for g in gates), y + 0.15)
    for x in contacts:
        centred("poly", x, y, 0.3, 0.3)
        centred("cont", x, y, 0.16, 0.16)
        centred("m1", x, y, 0.43, 0.21)
        cut("via1", x, y)
    return contacts


def bar_all(device, row, every=4):
    # one bar over every finger
    fingers = list(range(len(device.gates)))
    return gate_bar(device, fingers, row, [device.gates[index].center().x for index in fingers[::every]])


def ptap(x):
    tie = Device(pcell("ptap1", w=0.3, l=1.13), pya.DTrans(x, N_BOTTOM))
    stripe = tie.stripes[0]
    rect("m1", stripe.left, 0.10, stripe.right, stripe.top)
    rect("m1", xs(stripe) - 0.145, 0.10, xs(stripe) + 0.145, 0.31)
    if x > metal2_from:
        cut("via1", xs(stripe), track(0))
    return x + 0.3


def ntap(x, bottom, top, to_rail=True):
    rect("activ", x, bottom, x + 0.3, top)
    y = bottom + 0.15
    while y < top - 0.14:
        centred("cont", x + 0.15, y, 0.16, 0.16)
        y += 0.36
    rect("m1", x + 0.07, bottom + 0.02, x + 0.23, 2.37 if to_rail else top - 0.02)
    return x + 0.3


def nwell(x1, x2):
    rect("nwell", x1, 0, x2, HEIGHT)


# logic units, with the output at the right-hand end


def inverter(frame, n_w, p_w, net_in, net_out, hop=None, supply=None):
    n = frame.device("nmos", n_w, LV_L, 1, 0.0, N_BOTTOM)
    p = frame.device("pmos", p_w, LV_L, 1, 1.43, LV_P_TOP - p_w)
    to_vss(n.stripes[0])
    if supply:
        # a pMOS under the VPP rail takes VDD from a riser instead
        wire("m2", 4, [tap(p.stripes[1], 4)])
        riser(supply, xs(p.stripes[1]), [4], cuts=[4])
    else:
        to_top(p.stripes[1])
    x_out = max(xs(n.stripes[0]), xs(p.stripes[1]))
    wire("m2", 2, [tap(n.stripes[1], 2), tap(p.stripes[0], 2), x_out])
    x_in = frame.x(1.12)
    wire("m2", 4, gate_bar(n, [0], 4, [n.gates[0].center().x]) + [x_in])
    wire("m2", 1, gate_bar(p, [0], 1, [p.gates[0].center().x]) + [x_in])
    riser(net_in, x_in, [1, 4], cuts=[1, 4])
    if hop is None:
        riser(net_out, x_out, [2], cuts=[2])
    else:
        # straight into the next unit along track 1
        riser(net_out + "#", x_out, [1, 2], cuts=[1, 2])
        wire("m2", 1, [x_out, hop])
    return x_in


def nand(frame, net_a, net_b, net_y, hop=None):
    # stack (a next to the output), keeper, pull-ups
    n = frame.device("nmos", NAND_N_W * 2, LV_L, 4, 0.0, N_BOTTOM)
    keep = frame.device("pmos", KEEP_W, LV_L, 1, 2.96, P_BOTTOM)
    up = frame.device("pmos", NAND_P_W * 2, LV_L, 4, 3.98, LV_P_TOP - NAND_P_W / 2)
    to_vss(n.stripes[3])
    for stripe in (keep.stripes[1], up.stripes[0], up.stripes[2], up.stripes[4]):
        to_top(stripe)

    # stack node, with a metal1 bridge to the keeper
    wire("m2", 1, [tap(n.stripes[index], 1) for index in (0, 2, 4)])
    mid_n, mid_k = n.stripes[4], keep.stripes[0]
    rect("m1", min(mid_n.left, mid_k.left), 0.95, max(mid_n.right, mid_k.right), 1.11)

    # output, to a riser at the right-hand end or straight on into the next unit
    x_y = max(xs(up.stripes[4]), xs(n.stripes[0]))
    ends = [tap(n.stripes[1], 3), tap(up.stripes[1], 3), tap(up.stripes[3], 3), x_y]
    if hop is None:
        wire("m2", 3, ends)
        riser(net_y, x_y, [3], cuts=[3])
    else:
        wire("m2", 3, ends + [hop])

    # a: each gate pad rises to the trunk on its own, since a metal2 link between them would run
    # between the stack node and the output; the pads point away from the output
    a_n = gate_bar(n, [0, 1], 4, [n.gates[1].center().x])[0]
    a_p = gate_bar(up, [2, 3], 1, [up.gates[2].center().x])[0]
    centred("m2", a_n, track(4) + 0.15, 0.29, 0.5)
    centred("m2", a_p, track(1) - 0.15, 0.29, 0.5)
    riser(net_a, a_n, [4], cuts=[4])
    riser(net_a, a_p, [1], cuts=[1])

    # b: the pull-down's poly bar reaches the riser in the gap between the actives
    x_b = frame.x(2.70)
    gates = n.gates[2:4]
    rect("poly", min(g.left for g in gates), track(4) - 0.15, x_b, track(4) + 0.15)
    gate_bar(n, [2, 3], 4, [x_b])
    centred("m2", x_b, track(4) + 0.15, 0.29, 0.5)
    b_k = gate_bar(keep, [0], 1, [keep.gates[0].center().x])[0]
    b_p = gate_bar(up, [0, 1], 1, [up.gates[0].center().x])[0]
    wire("m2", 1, [x_b, b_k, b_p])
    riser(net_b, x_b, [1, 4], cuts=[1, 4])


# level shifter and pull-downs


def level_shifter(x0, net_in, net_out, in_from):
    frame = Frame(x0)
    pair = frame.device("nmosHV", LATCH_N_W * 2, HV_L, 4, 0.0, HV_N_BOTTOM)
    out_n = frame.device("nmosHV", LS_OUT_N_W, HV_L, 1, 4.43, HV_N_BOTTOM)
    cross = frame.device("pmosHV", LATCH_P_W * 2, HV_L, 2, 6.95, P_BOTTOM)
    out_p = frame.device("pmosHV", LS_OUT_P_W, HV_L, 4, 9.42, P_BOTTOM)
    for stripe in pair.stripes[0::2] + [out_n.stripes[0]]:
        to_vss(stripe)
    for stripe in [cross.stripes[1]] + out_p.stripes[0::2]:
        to_top(stripe)
    qb, q = net_out + ".qb", net_out + ".q"

    # latch nodes
    x_qb_p = cross.gates[1].center().x
    wire("m2", 2, [tap(pair.stripes[1], 2), tap(cross.stripes[0], 2), x_qb_p])
    wire("m2", 3, [tap(pair.stripes[3], 3), tap(cross.stripes[2], 3)])

    # in from the input inverter's gate, inb from its output
    x_in = gate_bar(pair, [0, 1], 4, [pair.gates[0].center().x])[0]
    x_inb = gate_bar(pair, [2, 3], 4, [pair.gates[3].center().x])[0]
    wire("m2", 4, [in_from, x_in])
    wire("m2", 4, [x_inb])
    riser(net_out + ".inb", x_inb, [1, 4], cuts=[1, 4])

    # qb to the output gates, q to the cross-coupled gate
    x_on = gate_bar(out_n, [0], 4, [out_n.gates[0].center().x])[0]
    wire("m2", 4, [x_on])
    riser(qb, x_on, [2, 4], cuts=[2, 4])
    x_q = gate_bar(cross, [0], 1, [cross.gates[0].center().x])[0]
    wire("m2", 1, [x_q])
    riser(q, x_q, [1, 3], cuts=[1, 3])
    gate_bar(cross, [1], 1, [x_qb_p])
    x_op = gate_bar(out_p, [0, 1, 2, 3], 1, [xs(out_p.stripes[2])])[0]
    wire("m2", 1, [x_qb_p, x_op])
    riser(qb + "#", x_qb_p, [1, 2], cuts=[1, 2])

    # output
    x_out = frame.x(6.33)
    wire("m2", 1, [tap(out_n.stripes[1], 1), x_out])
    wire("m2", 4, [x_out, tap(out_p.stripes[1], 4), tap(out_p.stripes[3], 4)])
    riser(net_out, x_out, [1, 4], cuts=[1, 4])

    # well with its tie beyond the output pMOS
    tie = out_p.activ.right + 0.21
    ntap(tie, P_BOTTOM, 1.85)
    nwell(cross.activ.left - 0.62, tie + 0.3 + 0.62)
    return tie + 0.3 + 0.62, x_inb


def hv_pulldown(x0, w, net_gate, net_drain=None):
    # four-finger pull-down, drains on track 1
    device = Frame(x0).device("nmosHV", w, HV_L, 4, 0.0, HV_N_BOTTOM)
    for stripe in device.stripes[0::2]:
        to_vss(stripe)
    x_gate = gate_bar(device, [0, 1, 2, 3], 4, [xs(device.stripes[1])])[0]
    wire("m2", 4, [x_gate])
    riser(net_gate, x_gate, [4], cuts=[4])
    wire("m2", 1, [tap(device.stripes[1], 1), tap(device.stripes[3], 1)])
    if net_drain:
        riser(net_drain, xs(device.stripes[3]), [1], cuts=[1])
    return device


def read_pullup(x0, net_in):
    # lv half of the SL read path; rdmid leaves to the right on metal2 track 3
    frame = Frame(x0)
    n = frame.device("nmos", READ_HOLD_W, LV_L, 1, 0.0, N_BOTTOM)
    p = frame.device("pmos", READ_P_W, LV_L, 8, 1.43, LV_P_TOP - READ_P_W / 8)
    to_vss(n.stripes[0])
    for stripe in p.stripes[0::2]:
        to_top(stripe)
    drains = [tap(n.stripes[1], 3)] + [tap(stripe, 3) for stripe in p.stripes[1::2]]
    x_in = frame.x(1.12)
    wire("m2", 4, gate_bar(n, [0], 4, [n.gates[0].center().x]) + [x_in])
    wire("m2", 1, bar_all(p, 1) + [x_in])
    riser(net_in, x_in, [1, 4], cuts=[1, 4])
    return drains[0]


def read_band(x0, rdmid_from, sl_from):
    # read key rdk and SL program pull-up slp in a VPP well of their own, gates on the bottom row
    tie_left = x0 + 0.62
    ntap(tie_left, BAND_P_BOTTOM, 1.85)
    frame = Frame(tie_left + 0.51)
    key = frame.device("pmosHV", READ_KEY_W, HV_L, 20, 0.0, BAND_P_BOTTOM)
    up = frame.device("pmosHV", SL_UP_W, HV_L, 2, 20.11, BAND_P_BOTTOM)
    tie_right = up.activ.right + 0.21
    ntap(tie_right, BAND_P_BOTTOM, 1.85)
    right = tie_right + 0.3 + 0.62
    nwell(x0, right)

    # rdmid on track 4 and sl on track 1, three tracks apart
    x_jog = x0 - 0.31
    wire("m2", 3, [rdmid_from, x_jog])
    wire("m2", 4, [x_jog] + [tap(stripe, 4) for stripe in key.stripes[0::2]])
    riser("rdmid#", x_jog, [3, 4], cuts=[3, 4])
    x_sl = tap(up.stripes[1], 1)
    wire("m2", 1, [sl_from] + [tap(stripe, 1) for stripe in key.stripes[1::2]] + [x_sl])
    for stripe in up.stripes[0::2]:
        to_top(stripe)

    # one gate contact each, nearest the level shifters; slup rises beyond sl's riser
    x_key = gate_bar(key, list(range(20)), 0, [key.gates[-1].center().x])[0]
    wire("m2", 0, [x_key])
    riser("pgmhi", x_key, [0], cuts=[0])
    x_up = gate_bar(up, [0, 1], 0, [up.gates[1].center().x])[0]
    x_slup = xs(up.stripes[2]) + 0.35
    wire("m2", 0, [x_up, x_slup])
    riser("slup", x_slup, [0], cuts=[0])
    return right, key, x_sl


def fg_band(x0):
    # FG pull-up in the last level shifter's VPP well, whose tie is at x0 + 0.62
    left = x0 + 0.62
    fg_up = Frame(left + 0.51).device("pmosHV", FG_UP_W, HV_L, 20, 0.0, BAND_P_BOTTOM)
    right = fg_up.activ.right + 0.21
    ntap(right, BAND_P_BOTTOM, 1.85)
    nwell(x0, right + 0.3 + 0.62)
    for stripe in fg_up.stripes[0::2]:
        to_top(stripe)
    for row in (2, 3):
        wire("m2", row, [tap(stripe, row) for stripe in fg_up.stripes[1::2]])
    x_fg = bar_all(fg_up, 0)
    wire("m2", 0, x_fg)
    riser("fgup", x_fg[0], [0], cuts=[0])
    return right + 0.3 + 0.62, fg_up


def fg_pulldowns(x0):
    # fgn on fgup, fgh on fgb
    devices = []
    x = ptap(x0) + 0.21
    for net in ("fgup", "fgb"):
        device = Frame(x).device("nmosHV", FG_DOWN_W, HV_L, 24, 0.0, HV_N_BOTTOM)
        for stripe in device.stripes[0::2]:
            to_vss(stripe)
        for row in (2, 3):
            wire("m2", row, [tap(stripe, row) for stripe in device.stripes[1::2]])
        contacts = bar_all(device, 5)
        wire("m2", 5, contacts)
        riser(net, contacts[0], [5], cuts=[5])
        devices.append(device)
        x = ptap(device.activ.right + 0.21) + 0.21
    return x - 0.21, devices


# logic, left to right; mirrored units share wells with their neighbours. The one gate on
# rowen comes first, since rowen switches in all 17 drivers on every read.
WIDTH = {"inv": 2.24, "nand": 6.32, "read": 5.81}
LOGIC = [
    ("nand", True, ("rowen", "sel", "slrst")),
    ("inv", False, ("slrst", "active")),
    ("nand", True, ("active", "pgm", "spb")),
    ("nand", False, ("active", "pgmb", "rdb")),
    ("nand", True, ("pgm", "sel", "pseln")),
    ("inv", False, ("pseln", "psel")),
    ("nand", True, ("fgen", "psel", "fgb")),
    ("inv", False, ("pgm", "pgmb")),
    ("read", False, ("rdb", "rdmid")),
]
HOPS = {"pseln"}


def logic(x):
    # placed first, so that an output can hop into the next unit
    global metal2_from
    places, side, since_ptap = [], "p", 100.0
    for index, (kind, mirror, nets) in enumerate(LOGIC):
        left = "p" if mirror else "n"
        if index == 0:
            ntap(x, P_BOTTOM, LV_P_TOP)
            rect("nwell", x - 0.24, 0, x + 0.54, HEIGHT)
            x += 0.51
        elif side == "p" and left == "p":
            ntap(x + 0.21, P_BOTTOM, LV_P_TOP)
            rect("nwell", x - 0.03, 0, x + 0.75, HEIGHT)
            x += 0.72
        elif side == "n" and left == "n":
            if since_ptap > 12:
                x = ptap(x + 0.21) + 0.21
                since_ptap = 0.0
            else:
                x += 0.21
        elif side == "p" and left == "n":
            # a pMOS well followed by an nMOS has no neighbour to share a tie with, so it gets its own
            ntap(x + 0.21, P_BOTTOM, LV_P_TOP)
            rect("nwell", x - 0.03, 0, x + 0.75, HEIGHT)
            x += 1.06
        else:
            x += 0.62
        places.append(x)
        since_ptap += WIDTH[kind]
        x += WIDTH[kind]
        side = "n" if mirror else "p"
    metal2_from = places[-1]
    rdmid_from = None
    for index, (kind, mirror, nets) in enumerate(LOGIC):
        left = places[index]
        frame = Frame(left + WIDTH[kind], mirror=True) if mirror else Frame(left)
        hop = None
        if index + 1 < len(LOGIC) and nets[-1] in HOPS:
            hop = places[index + 1] + 1.12
        if kind == "inv":
            inverter(frame, INV_N_W, INV_P_W, *nets)
            p_left = left if mirror else left + 1.43
            rect("nwell", p_left - 0.31, 0, p_left + 0.81 + 0.31, HEIGHT)
        elif kind == "nand":
            nand(frame, *nets, hop=hop)
            p_left, p_right = (left, left + 3.36) if mirror else (left + 2.96, left + 6.32)
            rect("nwell", p_left - 0.31, 0, p_right + 0.31, HEIGHT)
        else:
            rdmid_from = read_pullup(left, nets[0])
            rect("nwell", left + 1.43 - 0.31, 0, left + 5.81 + 0.31, HEIGHT)
        for net in nets[:-1]:
            if net in HOPS:
                cut("via2", left + 1.12, track(3))
    return x, rdmid_from


def ls_block(x, net_in, net_out):
    # well tie, input inverter, substrate tie, level shifter; the input inverter lies under the
    # VPP rail and takes VDD from a riser
    ntap(x, P_BOTTOM, LV_P_TOP, to_rail=False)
    wire("m2", 4, [tie_pad(x), x + 0.51 + 0.15])
    rect("nwell", x - 0.24, 0, x + 0.51 + 0.81 + 0.31, HEIGHT)
    x += 0.51
    ls_x = x + 2.24 + 0.21 + 0.3 + 0.54
    x_in = inverter(Frame(x + 2.24, mirror=True), LS_IN_N_W, LS_IN_P_W, net_in, net_out + ".inb",
                    hop=ls_x + 3.58, supply="vdd")
    ptap(x + 2.24 + 0.21)
    end, x_inb = level_shifter(ls_x, net_in, net_out, x_in)
    return end, ls_x


def tie_pad(x):
    centred("m1", x + 0.15, track(4), 0.29, 0.21)
    cut("via1", x + 0.15, track(4))
    return x + 0.15


cell = draw.start("otp_rowdrv")
x, rdmid_from = logic(0.3)

# the read pull-up's well tie
tie = x + 0.21
ntap(tie, P_BOTTOM, LV_P_TOP)
nwell(x - 0.3, tie + 0.3 + 0.31)
vdd_end = tie + 0.4

# pgmc and sln ahead of the read band, rdmid passing over them on track 3 and sl leaving sln's
# drains on track 1
pgmc = hv_pulldown(tie + 0.3 + 0.31 + 0.62, PGM_CLAMP_W, "pgmb", "pgmhi")
sln = hv_pulldown(ptap(pgmc.activ.right + 0.54) + 0.54, SL_DOWN_W, "slrst")
band_x = sln.activ.right + 0.62
x, key, x_sl = read_band(band_x, rdmid_from, xs(sln.stripes[3]))
tgo = [(pgmc.activ.left - 0.27, x)]

# level shifters, each with its own thick-oxide region; a VDD well keeps 1.8 um from a VPP well
gap = 1.8 + 0.24
vss_hops = [(xs(sln.stripes[4]), x + gap + 0.15)]
x, pg_x = ls_block(x + gap, "pgm", "pgmhi")
tgo.append((pg_x - 0.27, x))
x, sl_x = ls_block(x + gap, "spb", "slup")
tgo.append((sl_x - 0.27, x))
x, fg_x = ls_block(x + gap, "fgb", "fgup")

# the FG pull-up continues the last level shifter's well, then the FG pull-downs
x, fg_up = fg_band(x - 1.54)
vpp_end = x - 0.62
x, pulldowns = fg_pulldowns(x + 0.62)
exit_x = x + 0.4
width = exit_x + 0.6
tgo.append((fg_x - 0.27, width))
for x1, x2 in tgo:
    rect("tgo", x1, 0, x2, HEIGHT)

# rails: vss along the bottom, vdd then vpp along the top; vss crosses each VPP band on metal4
vss_hops.append((fg_x + 4.58, pulldowns[0].activ.left - 0.36))
vss_runs = [(0.4, vss_hops[0][0] + 0.3), (vss_hops[0][1] - 0.3, fg_x + 5.71 + 0.3), (vss_hops[1][1] - 0.3, width)]
for x1, x2 in vss_runs:
    rect("m1", x1, 0.10, x2, 0.26)
    rect("m2", max(x1, metal2_from - 0.3), 0.105, x2, 0.305)
for x_hop in [x for hop in vss_hops for x in hop]:
    cut("via2", x_hop, track(0))
    cut("via3", x_hop, track(0))
    wire("m3", 0, [x_hop])
for hop in vss_hops:
    wire("m4", 0, hop)

# the VPP rail starts on metal2 beyond the read key, since nothing before it taps the rail
rect("m1", 0.4, 2.21, vdd_end, 2.37)
rect("m2", metal2_from - 0.3, 2.165, vdd_end, 2.365)
rect("m1", vdd_end + 0.3, 2.21, vpp_end, 2.37)
rect("m2", key.activ.right + 0.1, 2.165, vpp_end, 2.365)
riser("vdd", vdd_end - 0.5, [5], cuts=[5])

# trunks by metal and track, left to right, with the x at which a trunk changes track.
# rowen and sel keep an empty track on either side, and only via pads of other nets sit
# beside them.
TRUNKS = {
    "rowen": [("m4", 5)],
    "sel": [("m4", 2)],
    "slrst": [("m4", 0, 34.12), ("m4", 1)],
    "active": [("m4", 1)],
    "rdb": [("m4", 4)],
    "fgen": [("m5", 0)],
    "psel": [("m5", 2)],
    "pgm": [("m5", 3, 57.5), ("m4", 3)],
    "spb": [("m5", 4)],
    "pgmb": [("m5", 5, 45.9), ("m4", 4)],
    "fgb": [("m5", 2, 61.3), ("m4", 2, 143.3), ("m4", 4)],
    "vdd": [("m4", 5)],
    "pgmhi": [("m4", 4)],
    "slup": [("m4", 1)],
    "fgup": [("m4", 5)],
}
INPUTS = ("pgm", "sel", "rowen", "fgen")

# metal4 via pads of the metal5 trunks in the logic are short and point away from the switching
# trunk beside them, pgm's only where sel no longer runs below
PAD_AWAY = {("spb", 4): -0.15, ("psel", 2): 0.15, ("fgb", 2): 0.15, ("pgm", 3): -0.15}


def drop(net, x, metal, row):
    # from a riser up to a trunk
    riser(net, x, [row])
    cut("via3", x, track(row))
    if metal == "m5":
        cut("via4", x, track(row))
        shift = PAD_AWAY.get((net, row))
        if shift and (net != "pgm" or x > max(pins["sel"]) + 1.0):
            centred("m4", x, track(row) + shift, 0.29, 0.5)
        else:
            wire("m4", row, [x])


for net, segments in TRUNKS.items():
    points = sorted(pins[net])
    bounds = [segment[2] for segment in segments[:-1]]
    for index, segment in enumerate(segments):
        metal, row = segment[:2]
        low = bounds[index - 1] if index else None
        high = bounds[index] if index < len(bounds) else None
        mine = [x for x in points if (low is None or x >= low) and (high is None or x < high)]
        for x in mine:
            drop(net, x, metal, row)
        ends = mine + [b for b in (low, high) if b is not None]
        if index == 0 and net in INPUTS:
            y = track(row)
            rect(metal, 0, y - 0.1, max(ends) + 0.145, y + 0.1)
            if metal == "m5":
                cut("via4", 0.36, y)
                wire("m4", row, [0.36])
            port("m4", net, pya.DBox(0, y - 0.1, 0.3, y + 0.1))
        else:
            wire(metal, row, ends)

    # a change of track is a riser of its own, or a via4 where only the metal changes
    for index, x in enumerate(bounds):
        (metal_a, row_a), (metal_b, row_b) = segments[index][:2], segments[index + 1][:2]
        if row_a == row_b:
            cut("via4", x, track(row_a))
            continue
        riser(net + "#", x, [row_a, row_b])
        for metal, row in ((metal_a, row_a), (metal_b, row_b)):
            cut("via3", x, track(row))
            if metal == "m5":
                cut("via4", x, track(row))
                wire("m4", row, [x])

# sl rises at slp's drain to metal5 on track 1, which nothing else uses, and comes down to
# metal4 just before the VSS strap to leave at the array end
sl_down = pulldowns[-1].activ.right - 5.0
for name in ("via2", "via3", "via4"):
    cut(name, x_sl, track(1))
rect("m3", x_sl - 0.1, track(1) - 0.36, x_sl + 0.1, track(1) + 0.36)
wire("m4", 1, [x_sl])
wire("m5", 1, [x_sl, sl_down])
cut("via4", sl_down, track(1))
wire("m4", 1, [sl_down, width - 0.145])
rect("m4", width - 1.0, SL_Y - 0.15, width, SL_Y + 0.15)
port("m4", "sl", pya.DBox(width - 0.3, SL_Y - 0.15, width, SL_Y + 0.15))

# fg leaves on metal3 at the column's height
for row in (2, 3):
    wire("m2", row, [xs(fg_up.stripes[1]), exit_x])
    cut("via2", exit_x, track(row))
rect("m3", exit_x - 0.1, FG_Y - 0.12, exit_x + 0.1, track(3) + 0.145)
rect("m3", exit_x - 0.1, FG_Y - 0.12, width, FG_Y + 0.12)
port("m3", "fg", pya.DBox(width - 0.3, FG_Y - 0.12, width, FG_Y + 0.12))

# supply straps on TopMetal1, which continue through the drivers stacked above and below; each
# sits where no trunk needs its tracks on metal4 and metal5
straps = (("vdd", 118.3, 5), ("vpp", fg_x + 1.05, 5), ("vss", pulldowns[-1].activ.right - 4.0, 0))
for net, x_strap, row in straps:
    y = track(row)
    if net != "vdd":
        cut("via2", x_strap, y)
        cut("via3", x_strap, y)
        wire("m3", row, [x_strap])
        wire("m4", row, [x_strap])
    cut("via4", x_strap, y)
    via_y = 0.63 if row == 0 else 1.84
    rect("m5", x_strap - 0.31, min(y - 0.1, via_y - 0.31), x_strap + 0.31, max(y + 0.1, via_y + 0.31))
    cut("topvia1", x_strap, via_y)
    rect("tm1", x_strap - 0.82, 0, x_strap + 0.82, HEIGHT)
for net, x_port, row in (("vss", width - 1.6, 0), ("vdd", vdd_end - 6.0, 5), ("vpp", fg_x + 3.8, 5)):
    port("m2", net, pya.DBox(x_port, track(row) - 0.1, x_port + 0.3, track(row) + 0.1))

draw_risers()
draw.write([cell])
