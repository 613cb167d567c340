import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import (Device, centred, gate_pad, hline, layer, layout, mos, pcell, poly_contact,  # noqa: E402
                  port, rect, tap, tie_dummy, via, vline)

# device sizes in um, each as in its cell under cells/
SELECT_W, SELECT_L = 0.6, 0.6
FUSE_W, FUSE_L = 0.15, 0.13
ISO_N_W, ISO_N_L = 1.0, 0.45
ISO_P_W, ISO_P_L = 2.0, 0.45
PRE_W, PRE_L = 1.0, 0.13
EQ_W, EQ_L = 0.5, 0.13
KICK_W, KICK_L = 1.14, 1.32
TAIL_W, TAIL_L = 0.5, 0.5
INPUT_W, INPUT_L = 4.0, 0.6
INTEG_W, INTEG_L = 2.0, 2.0
LATCH_N_W, LATCH_N_L = 3.0, 0.6
LATCH_P_W, LATCH_P_L = 1.0, 0.3
RESET_W, RESET_L = 0.5, 0.13

ROWS = 16
WIDTH = 9.6
CENTER = WIDTH / 2
PAIR_PITCH = 2.47

# vertical metal3 nets below the cells, left side; the right side mirrors them
M3_LEFT = {"vss": 0.4, "vdd": 0.9, "se": 1.4, "outbl": 2.75, "dbl": 3.25, "sbl": 3.75}
M3_RIGHT = {"vss": "vss", "vdd": "vdd", "se": "se", "outbl": "outblb", "dbl": "dblb", "sbl": "sblb"}

# cell array


def select_pair(pair, base, rows=2):
    # two rows share the drain contact; the gates run across the centre line as one poly strip
    left = Device(pcell("nmosHV", w=SELECT_W * rows, l=SELECT_L, ng=rows),
                  pya.DTrans(pya.DTrans.R90, CENTER - 0.25, base))
    Device(pcell("nmosHV", w=SELECT_W * rows, l=SELECT_L, ng=rows),
           pya.DTrans(pya.DTrans.M45, CENTER + 0.25, base))
    lines = []
    for gate in sorted(left.gates, key=lambda box: box.bottom):
        y = gate.center().y
        rect("poly", CENTER - 0.25, gate.bottom, CENTER + 0.25, gate.top)
        poly_contact(CENTER, y)
        via(CENTER, y, "m1", "m4", {"m1": (0.3, 0.3), "m2": (0.3, 0.48), "m3": (0.48, 0.3), "m4": (0, 0)})
        hline("m4", y, 0, WIDTH, 0.3)
        lines.append(y)
    for side in (-1, 1):
        x = CENTER + side * 0.55
        centred("m1", x, base + 1.13, 0.29, 0.21)
        centred("via1", x, base + 1.13, 0.19, 0.19)
    return lines


def fuse(row, base, side):
    # fuse of one row on one side; source and drain both land on the fuse node bar.
    # the fuse sits 0.09 um inside its pair so that its poly end clears the next pair's fuse
    top_row = row % 2
    mirror = (lambda y: 2 * base + 2.26 - y) if top_row else (lambda y: y)
    x_fuse = CENTER - 2.51 if side < 0 else CENTER + 2.51 - 0.87
    fuse_y = base + 0.09
    if top_row:
        trans = pya.DTrans(pya.DTrans.M0, x_fuse, mirror(fuse_y))
    else:
        trans = pya.DTrans(x_fuse, fuse_y)
    device = Device(pcell("nmos", w=FUSE_W, l=FUSE_L, ng=1), trans)
    gate_x = device.gate.center().x

    # fuse node bar to the select source
    bar_outer = device.stripes[0].left if side < 0 else device.stripes[-1].right
    bar_inner = CENTER - 0.25 if side < 0 else CENTER + 0.25
    rect("m1", bar_outer, mirror(base + 0.07), bar_inner, mirror(base + 0.23))

    # gate pad, then to the fg line on metal3
    rect("poly", gate_x - 0.065, mirror(fuse_y + 0.3), gate_x + 0.065, mirror(fuse_y + 0.44))
    centred("poly", gate_x, mirror(fuse_y + 0.59), 0.3, 0.3)
    centred("cont", gate_x, mirror(fuse_y + 0.59), 0.16, 0.16)
    pad_y = mirror(fuse_y + 0.63)
    centred("m1", gate_x, pad_y, 0.3, 0.3)
    centred("via1", gate_x, pad_y, 0.19, 0.19)
    fg_y = mirror(base + 0.15)
    rect("m2", gate_x - 0.15, mirror(fuse_y + 0.775), gate_x + 0.15, mirror(base + 0.005))
    centred("via2", gate_x, fg_y, 0.19, 0.19)
    return fg_y


array_ties = []


def cell_array():
    sl, fg = [], []
    for pair in range(ROWS // 2):
        base = pair * PAIR_PITCH
        sl += select_pair(pair, base)
        for row in (2 * pair, 2 * pair + 1):
            for side in (-1, 1):
                y = fuse(row, base, side)
            hline("m3", y, 0, WIDTH, 0.24)
            fg.append(y)
    height = ROWS // 2 * PAIR_PITCH - 0.21
    for side in (-1, 1):
        vline("m2", CENTER + side * 0.55, -4.715, height, 0.28)
        x = CENTER + side * 2.87
        array_ties.append(Device(pcell("ptap1", w=0.3, l=round(height, 3)), pya.DTrans(x - 0.15, 0)))
    rect("tgo", CENTER - 1.37, -0.62, CENTER + 1.37, 0)
    return sl, fg, height


# isolation, y below zero


def isolation():
    lines = {}
    for name, kind, w, y in (("isob", "pmosHV", ISO_P_W, -2.37), ("iso", "nmosHV", ISO_N_W, -5.55)):
        left = Device(pcell(kind, w=w, l=ISO_P_L if kind == "pmosHV" else ISO_N_L, ng=1),
                      pya.DTrans(pya.DTrans.R90, CENTER - 0.25, y))
        Device(pcell(kind, w=w, l=ISO_P_L if kind == "pmosHV" else ISO_N_L, ng=1),
               pya.DTrans(pya.DTrans.M45, CENTER + 0.25, y))
        gate = left.gate
        gy = gate.center().y
        rect("poly", CENTER - 0.25, gate.bottom, CENTER + 0.25, gate.top)
        poly_contact(CENTER, gy)
        via(CENTER, gy, "m1", "m4", {"m1": (0.3, 0.3), "m2": (0.3, 0.48), "m3": (0.48, 0.3), "m4": (0, 0)})
        hline("m4", gy, 0, WIDTH, 0.3)
        lines[name] = gy
        lower, upper = sorted(left.stripes, key=lambda box: box.bottom)
        for side in (-1, 1):
            centred("m1", CENTER + side * 0.55, upper.center().y, 0.29, 0.21)
            centred("via1", CENTER + side * 0.55, upper.center().y, 0.19, 0.19)
            x = CENTER + side * 1.05
            via(x, lower.center().y, "m1", "m3", {"m1": (0.29, 0.21), "m2": (0.29, 0.5), "m3": (0, 0)})
            reach("sbl" if side < 0 else "sblb", lower.center().y)

    # vwell tie below the pmos
    rect("nwell", CENTER - 1.2, -3.8, CENTER + 1.2, -2.9)
    rect("activ", CENTER - 0.9, -3.56, CENTER + 0.9, -3.26)
    for x in (-0.6, -0.2, 0.2, 0.6):
        centred("cont", CENTER + x, -3.41, 0.16, 0.16)
    rect("m1", CENTER - 0.9, -3.56, CENTER + 0.9, -3.26)
    via(CENTER, -3.41, "m1", "m4", {"m1": (0, 0), "m2": (0.3, 0.48), "m3": (0.48, 0.3), "m4": (0, 0)})
    hline("m4", -3.41, 0, WIDTH, 0.3)
    lines["vwell"] = -3.41
    return lines


m3_extent = {}


def m3x(net):
    if net == "tail":
        return CENTER
    for name, x in M3_LEFT.items():
        if name == net:
            return x
        if M3_RIGHT[name] == net:
            return WIDTH - x
    raise KeyError(net)


def to_m3(net, y):
    # via2 from a metal2 track onto a vertical metal3 line, which is drawn at the end
    centred("via2", m3x(net), y, 0.19, 0.19)
    reach(net, y)
    return m3x(net)


def track(y, xs, width=0.24):
    hline("m2", y, min(xs) - 0.145, max(xs) + 0.145, width)


def wire_row(terminals, tracks, span, up=()):
    """Connect device terminals to metal2 tracks, and the tracks to their metal3 lines.

    terminals are (net, stripe or gate pad); tracks maps a net to its height; up lists
    the nets that continue on metal3."""
    xs = {net: list(span) for net in tracks}
    for net, item in terminals:
        y = tracks[net]
        if isinstance(item, tuple):
            centred("via1", item[0], y, 0.19, 0.19)
            xs[net].append(item[0])
        else:
            xs[net].append(tap(item, y))
    for net in up:
        xs[net].append(to_m3(net, tracks[net]))
    for net, y in tracks.items():
        track(y, xs[net])


def abba_row(kind, w, l, top_y, nets_a, nets_b, supply):
    """Dummy, A, B, B, A, dummy along one row, mirrored about the centre line.

    A gates are contacted on the top track and B gates on the bottom one, with a supply
    shield beyond each, so that both inputs of a pair see the same neighbours."""
    width = 0.68 + l
    x0 = CENTER - 3 * width - 2.5 * 0.22
    y = top_y - 0.33 - w
    # drains of A and B face each other across each gap, sources face the dummies and the centre
    devices = [mos(kind, w, l, x0 + index * (width + 0.22), y, mirror=index in (2, 4, 5)) for index in range(6)]
    dummy_left, a_left, b_left, b_right, a_right, dummy_right = devices
    terminals = []
    for device, nets, side in ((a_left, nets_a, 1), (a_right, nets_a, 1),
                               (b_left, nets_b, -1), (b_right, nets_b, -1)):
        gate, drain, source = nets
        terminals += [(gate, gate_pad(device, side)), (drain, device.drain), (source, device.source)]
    bottom_y = y - 0.33
    for dummy in (dummy_left, dummy_right):
        for side, track_y in ((1, top_y), (-1, bottom_y)):
            tie_dummy(dummy, side)
            dummy_tie(dummy, supply, track_y)
    for shield_y in (top_y + 0.45, bottom_y - 0.45):
        shield(supply, shield_y)
    span = (a_left.gate.center().x - 0.49, a_right.gate.center().x + 0.49)
    return terminals, span, bottom_y


def reach(net, y):
    low, high = m3_extent.get(net, (y, y))
    m3_extent[net] = (min(low, y), max(high, y))


def dummy_tie(dummy, net, y):
    # comb of a dummy to its supply line on metal3 at the nearer column edge
    x = dummy.gate.center().x
    edge = m3x(net) if x < CENTER else WIDTH - m3x(net)
    centred("via1", x, y, 0.19, 0.19)
    centred("via2", edge, y, 0.19, 0.19)
    reach(net, y)
    track(y, [x, edge])


supply_tracks = {"vdd": [], "vss": []}


def shield(net, y):
    supply_tracks[net].append(y)
    for x in (m3x(net), WIDTH - m3x(net)):
        centred("via2", x, y, 0.19, 0.19)
    reach(net, y)
    track(y, [m3x(net), WIDTH - m3x(net)])


# precharge and sense amplifier, below the isolation



def precharge(top_y):
    y = top_y - PRE_W
    pre_left = mos("pmos", PRE_W, PRE_L, m3x("sbl") - 0.66, y)
    pre_right = mos("pmos", PRE_W, PRE_L, m3x("sblb") - 0.15, y, mirror=True)
    equaliser = mos("pmos", EQ_W, EQ_L, CENTER - 0.405, y)

    left, right = pre_left.activ.left - 0.18, pre_right.activ.right + 0.18
    rect("psd", left, y - 0.3, right, y + PRE_W + 0.3)

    # one poly bar below all three gates, contacted on the centre line
    bar_y = y - 0.33
    for device in (pre_left, pre_right, equaliser):
        rect("poly", device.gate.left, device.gate.bottom, device.gate.right, bar_y)
    rect("poly", pre_left.gate.left, bar_y - 0.15, pre_right.gate.right, bar_y + 0.15)
    centred("cont", CENTER, bar_y, 0.16, 0.16)
    via(CENTER, bar_y, "m1", "m4", {"m1": (0.3, 0.3), "m2": (0.48, 0.3), "m3": (0.48, 0.3), "m4": (0, 0)})
    hline("m4", bar_y, 0, WIDTH, 0.3)

    # sbl and sblb through the equaliser, vdd on the upper track
    low, high = y + 0.25, y + 0.75
    for device, net in ((pre_left, "sbl"), (pre_right, "sblb")):
        tap(device.drain, low)
        to_m3(net, low)
    track(low, [pre_left.drain.center().x, tap(equaliser.source, low)])
    track(low, [pre_right.drain.center().x, tap(equaliser.drain, low)])
    for device in (pre_left, pre_right):
        edge = m3x("vdd") if device is pre_left else WIDTH - m3x("vdd")
        track(high, [tap(device.source, high), edge])
        centred("via2", edge, high, 0.19, 0.19)
    reach("vdd", high)
    supply_tracks["vdd"].append(high)
    return bar_y


def latch_p(top_y):
    terminals, span, bottom_y = abba_row("pmos", LATCH_P_W / 2, LATCH_P_L, top_y,
                                         ("outblb", "outbl", "vdd"), ("outbl", "outblb", "vdd"), "vdd")
    tracks = {"outblb": top_y, "outbl": bottom_y}
    wire_row([item for item in terminals if item[0] != "vdd"], tracks, span, up=("outbl", "outblb"))
    inner = (top_y + bottom_y) / 2
    wire_row([item for item in terminals if item[0] == "vdd"], {"vdd": inner}, (m3x("vdd"), WIDTH - m3x("vdd")))
    shield("vdd", inner)
    return bottom_y - 0.45


def resets(top_y):
    y = top_y - 0.33 - RESET_W
    width = 0.68 + RESET_L
    devices = [
        (mos("pmos", RESET_W, RESET_L, 1.6, y), "outbl"),
        (mos("pmos", RESET_W, RESET_L, 3.5, y, mirror=True), "dbl"),
        (mos("pmos", RESET_W, RESET_L, WIDTH - 3.5 - width, y), "dblb"),
        (mos("pmos", RESET_W, RESET_L, WIDTH - 1.6 - width, y, mirror=True), "outblb"),
    ]
    pads = [gate_pad(device, 1) for device, _ in devices]
    jog_y = y - 0.33
    for device, net in devices:
        x = tap(device.drain, jog_y)
        track(jog_y, [x, to_m3(net, jog_y)])
    for x, _ in pads:
        centred("via1", x, top_y, 0.19, 0.19)
    for x in (m3x("se"), WIDTH - m3x("se")):
        centred("via2", x, top_y, 0.19, 0.19)
    reach("se", top_y)
    track(top_y, [m3x("se"), WIDTH - m3x("se")])
    vdd_y = y + RESET_W / 2
    track(vdd_y, [m3x("vdd"), WIDTH - m3x("vdd")] + [tap(device.source, vdd_y) for device, _ in devices])
    shield("vdd", vdd_y)
    return y, jog_y


def latch_n(top_y):
    terminals, span, bottom_y = abba_row("nmos", LATCH_N_W / 2, LATCH_N_L, top_y,
                                         ("outblb", "outbl", "dbl"), ("outbl", "outblb", "dblb"), "vss")
    tracks = {"outblb": top_y, "dbl": top_y - 0.78, "dblb": bottom_y + 0.78, "outbl": bottom_y}
    wire_row(terminals, tracks, span, up=("outbl", "outblb", "dbl", "dblb"))
    return bottom_y - 0.45


def input_pair(top_y):
    terminals, span, bottom_y = abba_row("nmos", INPUT_W / 2, INPUT_L, top_y,
                                         ("sbl", "dbl", "tail"), ("sblb", "dblb", "tail"), "vss")
    middle = (top_y + bottom_y) / 2
    tracks = {"sbl": top_y, "dbl": top_y - 0.78, "tail": middle, "dblb": bottom_y + 0.78, "sblb": bottom_y}
    wire_row(terminals, tracks, span, up=("sbl", "sblb", "dbl", "dblb", "tail"))
    return bottom_y - 0.45


def tail(shield_y):
    # two fingers, drain in the middle under the tail line and both sources down to the vss rail
    cell = pcell("nmos", w=TAIL_W, l=TAIL_L, ng=2)
    box = cell.dbbox_per_layer(layer("activ"))
    device = Device(cell, pya.DTrans(CENTER - box.center().x, shield_y - 0.435 - box.top))
    left, drain, right = device.stripes
    pad_y = device.activ.bottom - 0.55
    for gate in device.gates:
        rect("poly", gate.left, gate.bottom, gate.right, pad_y)
    rect("poly", device.gates[0].left, pad_y - 0.15, device.gates[-1].right, pad_y + 0.15)
    centred("cont", CENTER, pad_y, 0.16, 0.16)
    via(CENTER, pad_y, "m1", "m4", {"m1": (0.3, 0.3), "m2": (0.48, 0.3), "m3": (0.48, 0.3), "m4": (0, 0)})
    hline("m4", pad_y, 0, WIDTH, 0.3)
    for edge in (m3x("se"), WIDTH - m3x("se")):
        centred("via3", edge, pad_y, 0.19, 0.19)
    reach("se", pad_y)
    via(drain.center().x, drain.center().y, "m1", "m3", {"m1": (0.3, 0.3), "m2": (0.38, 0.38), "m3": (0, 0)})
    reach("tail", drain.center().y)
    rail_y = pad_y - 0.625
    for stripe in (left, right):
        rect("m1", stripe.left, rail_y, stripe.right, stripe.top)
    return pad_y, rail_y


def output_latch(rail):
    # kit cells flipped so that their vss rail faces the transistors above
    library = pya.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    cells = {}
    for name in ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nor2_1"):
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(library.cell(name))
    pin = rail - 1.685
    row = [("sg13g2_inv_1", 0.48, False), ("sg13g2_nor2_1", 1.92, False), ("sg13g2_inv_2", 3.84, False),
           ("sg13g2_nor2_1", 5.76, True), ("sg13g2_inv_1", 7.68, True)]
    points = []
    for name, x, mirror in row:
        width = cells[name].dbbox_per_layer(layout.layer(189, 4)).width()
        trans = pya.DTrans(pya.DTrans.R180, x + width, rail) if mirror else pya.DTrans(pya.DTrans.M0, x, rail)
        draw.current().insert(pya.DCellInstArray(cells[name].cell_index(), trans))
        points.append(lambda u, v, trans=trans: trans * pya.DPoint(u, v))
    inv_clr, nor_clr, inv_out, nor_set, inv_set = points

    def pin_via(point, stub_to=None):
        centred("via1", point.x, point.y, 0.19, 0.19)
        centred("m2", point.x, point.y, 0.29, 0.29)
        if stub_to is not None:
            rect("m2", point.x - 0.145, point.y, point.x + 0.145, stub_to)
        return point.x

    # set and clear beside their inverters
    track(pin, [pin_via(inv_clr(0.97, 1.685)), pin_via(nor_clr(0.515, 1.685))])
    track(pin, [pin_via(inv_set(0.97, 1.685)), pin_via(nor_set(0.515, 1.685))])

    # held across the top, heldb across the bottom
    held_y, heldb_y = rail - 1.0, rail - 2.6
    track(held_y, [pin_via(nor_clr(1.02, 1.0)), pin_via(nor_set(1.4125, 1.685), held_y)])
    track(heldb_y, [pin_via(nor_set(1.41, 2.6)), pin_via(nor_clr(1.4125, 1.685), heldb_y),
                    pin_via(inv_out(0.445, 1.685), heldb_y)])

    # latch outputs in, q out on metal3
    out_y = rail - 0.5
    for net, point in (("outbl", inv_clr(0.4675, 1.685)), ("outblb", inv_set(0.4675, 1.685))):
        track(out_y, [pin_via(point, out_y), to_m3(net, out_y)])
    q = inv_out(1.3, 1.685)
    pin_via(q)
    centred("m2", q.x, q.y, 0.38, 0.38)
    centred("via2", q.x, q.y, 0.19, 0.19)
    centred("m3", q.x, q.y, 0.26, 0.38)
    bottom = rail - 3.78 - 0.5
    vline("m3", q.x, bottom, q.y, 0.26)
    port("m3", "q", pya.DBox(q.x - 0.13, bottom, q.x + 0.13, bottom + 0.3))

    # rails
    for y, net in ((rail, "vss"), (rail - 3.78, "vdd")):
        rect("m1", 0.25, y - 0.22, WIDTH - 0.25, y + 0.22)
        for x in (m3x(net), WIDTH - m3x(net)):
            via(x, y, "m1", "m4", {"m1": (0, 0), "m3": (0, 0), "m4": (0, 0)})
        reach(net, y)
        hline("m4", y, 0, WIDTH, 0.3)
        port("m4", net, pya.DBox(0, y - 0.15, 0.3, y + 0.15))


def capacitors(kick_y):
    integ_y = kick_y - max(0.82, KICK_L / 2 + 0.06) - 1.8 - INTEG_L / 2
    for side, top_net, bottom_line in ((-1, "sbl", kick_y + 0.6), (1, "sblb", kick_y - 0.6)):
        x = CENTER + side * 2.8

        # kick capacitor, top plate to the sense input
        cell = pcell("cmim", w=KICK_W, l=KICK_L)
        draw.current().insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - KICK_W / 2, kick_y - KICK_L / 2)))
        island = kick_y + KICK_L / 2 + 1.19
        half = max(0.82, KICK_W / 2 + 0.06)
        rect("tm1", x - half, kick_y - max(0.82, KICK_L / 2 + 0.06), x + half, island + 0.63)
        via(x, island, "m4", "tm1", {"m4": (0, 0), "m5": (0.62, 0.62), "tm1": (0, 0)})
        centred("via3", m3x(top_net), island, 0.19, 0.19)
        reach(top_net, island)
        hline("m4", island, min(x, m3x(top_net)) - 0.19, max(x, m3x(top_net)) + 0.19, 0.3)
        centred("via4", x, bottom_line, 0.19, 0.19)

        # integration capacitor, bottom plate on vss
        cell = pcell("cmim", w=INTEG_W, l=INTEG_L)
        draw.current().insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - INTEG_W / 2, integ_y - INTEG_L / 2)))
        island = integ_y - INTEG_L / 2 - 1.2
        net = "dbl" if side < 0 else "dblb"
        rect("tm1", x - INTEG_W / 2 - 0.06, island - 0.63, x + INTEG_W / 2 + 0.06, integ_y + INTEG_L / 2 + 0.06)
        via(x, island, "m4", "tm1", {"m4": (0, 0), "m5": (0.62, 0.62), "tm1": (0, 0)})
        centred("via3", m3x(net), island, 0.19, 0.19)
        reach(net, island)
        hline("m4", island, min(x, m3x(net)) - 0.19, max(x, m3x(net)) + 0.19, 0.3)
        centred("via4", x, integ_y, 0.19, 0.19)

    rect("m5", CENTER - 2.8 - INTEG_W / 2 - 0.6, integ_y - INTEG_L / 2 - 0.6,
         CENTER + 2.8 + INTEG_W / 2 + 0.6, integ_y + INTEG_L / 2 + 0.6)
    hline("m4", integ_y, 0, WIDTH, 0.3)
    for x in (m3x("vss"), WIDTH - m3x("vss")):
        centred("via3", x, integ_y, 0.19, 0.19)
    reach("vss", integ_y)
    for net, y in (("kick1", kick_y + 0.6), ("kick0", kick_y - 0.6)):
        hline("m4", y, 0, WIDTH, 0.3)
        port("m4", net, pya.DBox(0, y - 0.15, 0.3, y + 0.15))


def wells(top_y, bottom, rail):
    # n-wells of vdd, run to both edges so that they merge with the next column's
    rect("nwell", 0, bottom - 0.31, WIDTH, top_y + 0.31)
    rect("nwell", 0, rail - 4.17, WIDTH, rail - 1.75)
    for x in (0.825, WIDTH - 0.825):
        rect("activ", x - 0.225, bottom, x + 0.225, top_y)
        rect("m1", x - 0.225, bottom, x + 0.225, top_y)
        y = bottom + 0.2
        while y < top_y - 0.1:
            centred("cont", x, y, 0.16, 0.16)
            y += 0.4
        for y in supply_tracks["vdd"]:
            centred("via1", m3x("vdd") if x < CENTER else WIDTH - m3x("vdd"), y, 0.19, 0.19)

    # array substrate ties down to vss
    for tie in array_ties:
        x1 = 0.25 if tie.activ.left < CENTER else WIDTH - 0.25
        x2 = tie.stripes[0].right if tie.activ.left < CENTER else tie.stripes[0].left
        rect("m1", x1, -0.6, x2, 0.3)
        x = m3x("vss") if x1 < CENTER else WIDTH - m3x("vss")
        via(x, -0.45, "m1", "m3", {"m1": (0, 0), "m3": (0, 0)})
    reach("vss", -0.45)


def metal3_lines():
    pairs = [(name, M3_RIGHT[name]) for name in M3_LEFT] + [("tail", "tail")]
    for left, right in pairs:
        extents = [m3_extent[net] for net in (left, right) if net in m3_extent]
        low = min(extent[0] for extent in extents) - 0.145
        high = max(extent[1] for extent in extents) + 0.145
        x = CENTER if left == "tail" else m3x(left)
        for position in {x, WIDTH - x}:
            vline("m3", position, low, high, 0.26)


# one cell on its own, for the blocks outside the column that use it (the replica and the
# cells of other columns on a row); it has its own drain contacts
single = draw.start("otp_cell")
sl_y = select_pair(0, 0.0, rows=1)[0]
for side in (-1, 1):
    fg_y = fuse(0, 0.0, side)
    tie = Device(pcell("ptap1", w=0.3, l=1.28), pya.DTrans(CENTER + side * 2.87 - 0.15, 0))
    vline("m2", CENTER + side * 0.55, 0, 1.28, 0.28)
hline("m3", fg_y, 0, WIDTH, 0.24)
port("m2", "bl", pya.DBox(CENTER - 0.69, 0.98, CENTER - 0.41, 1.28))
port("m2", "blb", pya.DBox(CENTER + 0.41, 0.98, CENTER + 0.69, 1.28))
port("m4", "sl", pya.DBox(0, sl_y - 0.15, 0.3, sl_y + 0.15))
port("m3", "fg", pya.DBox(0, fg_y - 0.12, 0.3, fg_y + 0.12))
port("m1", "vss", tie.stripes[0])

# the column; rows from the cells down, each gap the least that the rules allow between two rows
column = draw.start("otp_column")
sl_lines, fg_lines, array_top = cell_array()
iso_lines = isolation()
precharge_top = -6.48
preb_y = precharge(precharge_top)
shield_y = latch_p(preb_y - 0.94)
reset_y, jog_y = resets(shield_y - 0.47)
shield_y = latch_n(jog_y - 0.93)
shield_y = input_pair(shield_y - 0.45)
se_y, rail_y = tail(shield_y)
output_latch(rail_y)
capacitors(preb_y - 0.74 - KICK_L / 2 - 1.19)
wells(precharge_top, reset_y, rail_y)
metal3_lines()

# ports
# the bitlines run on to the top edge, which the selects' thick-oxide layer sets, so the
# program driver above meets them by abutment
top_edge = column.dbbox().top
for side, net in ((-1, "bl"), (1, "blb")):
    x = CENTER + side * 0.55
    vline("m2", x, array_top - 0.3, top_edge, 0.28)
    port("m2", net, pya.DBox(x - 0.14, top_edge - 0.3, x + 0.14, top_edge))
for row, y in enumerate(sl_lines):
    port("m4", "sl%d" % row, pya.DBox(0, y - 0.15, 0.3, y + 0.15))
for row, y in enumerate(fg_lines):
    port("m3", "fg%d" % row, pya.DBox(0, y - 0.12, 0.3, y + 0.12))
for net, y in list(iso_lines.items()) + [("preb", preb_y), ("se", se_y)]:
    port("m4", net, pya.DBox(0, y - 0.15, 0.3, y + 0.15))

# lower left corner at the origin
column.transform(pya.DTrans(0, -column.dbbox().bottom))
draw.write([column, single])
