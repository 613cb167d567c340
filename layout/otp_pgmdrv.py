import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import Device, centred, hline, layer, layout, pcell, port, rect, via, vline  # noqa: E402

# device sizes in um, each as in its cell under cells/
PULL_DOWN_W, PULL_DOWN_L = 3.0, 0.45
PULL_UP_W, PULL_UP_L = 1.0, 0.45
CROSS_W, TIE_W, WELL_L = 2.0, 12.0, 0.45
LS_N_W, LS_P_W, LS_OUT_N_W, LS_OUT_P_W, LS_L = 2.0, 0.4, 0.6, 2.0, 0.6
LS_IN_N_W, LS_IN_P_W = 0.5, 1.0
NAND_P_W, NAND_N_W, KEEPER_W, LV_L = 2.24, 1.44, 0.3, 0.13

WIDTH = 9.6
CENTER = WIDTH / 2
BL_X = 4.25
TIE_FINGERS = 4
LV_PITCH = 0.51
M3_W = 0.2

# heights, from the column's top edge up
PTAP_Y = 0.45
PD_Y = 1.05
ROW0_Y = PD_Y + PULL_DOWN_W / 2 + 1.24
PAD0_Y = ROW0_Y - 0.33
UP_PAD_Y = ROW0_Y + PULL_UP_W + 0.33
M4_VDD_LOW, M4_VBL_ROW0, M4_VDD_ROW0, M4_VWELL_ROW0 = PAD0_Y, ROW0_Y + 0.36, ROW0_Y + 0.96, ROW0_Y + 1.56
ROWAB_Y = ROW0_Y + CROSS_W + 0.86
BAR_AB_Y = ROWAB_Y - 0.33
M4_VBL_AB, M4_VWELL_AB, M4_VDD_AB = ROWAB_Y + 0.5, ROWAB_Y + 1.5, ROWAB_Y + 2.5
ROWC_Y = ROWAB_Y + TIE_W / TIE_FINGERS + 0.7
VWELL_TRACK_Y = ROWC_Y - 0.35
PU_N_Y = ROWC_Y + LS_OUT_P_W + 1.24
PU_PAD_Y = PU_N_Y + LS_N_W + 0.33
VSS_N_Y = PU_PAD_Y + 0.48
PD_PAD_Y = VSS_N_Y + 0.48
PD_N_Y = PD_PAD_Y + 0.33
PD_P_Y = PD_N_Y + LS_N_W + 1.24
VBL_TRACK_Y = PD_P_Y + LS_OUT_P_W + 0.33
VBL_WELL_TOP = PD_P_Y + LS_OUT_P_W + 0.62
L0_VSS = VBL_WELL_TOP + 0.43
L0_VDD = L0_VSS + 3.78
L0_GATE = L0_VSS + 1.6
L0_OUT = L0_VSS + 0.85


def mx(x, side):
    # the BL side is drawn on the left; the BLB side is its mirror image
    return x if side < 0 else WIDTH - x


def srect(name, x1, y1, x2, y2, side):
    rect(name, mx(x1, side), y1, mx(x2, side), y2)


def dev(kind, w, l, x, y, side=-1, flip=False, ng=1):
    """A kit PCell with its active area's lower left at (x, y) in left-side coordinates.

    s and g list the stripes and gates in the PCell's own order, wherever the device lands."""
    cell = pcell(kind, w=w, l=l, ng=ng)
    box = cell.dbbox_per_layer(layer("activ"))
    if side > 0:
        x = WIDTH - x - box.width()
        flip = not flip
    if flip:
        device = Device(cell, pya.DTrans(pya.DTrans.M90, x + box.right, y - box.bottom))
    else:
        device = Device(cell, pya.DTrans(x - box.left, y - box.bottom))
    device.s = device.stripes[::-1] if flip else device.stripes
    device.g = device.gates[::-1] if flip else device.gates
    return device


def cx(box):
    return box.center().x


def stretch(stripe, y):
    # metal1 of a stripe carried to height y
    rect("m1", stripe.left, min(stripe.bottom, y), stripe.right, max(stripe.top, y))


def tap(stripe, y, high="m2"):
    # stacked vias from a stripe at height y
    x = cx(stripe)
    centred("m1", x, y, 0.21, 0.29)
    via(x, y, "m1", high, {"m1": (0, 0)})
    return x


def contact(x, y, bar=None):
    # poly pad and contact; bar gives a metal1 bar of 0.2 um in place of the square pad
    centred("poly", x, y, 0.3, 0.3)
    centred("cont", x, y, 0.16, 0.16)
    if bar is None:
        centred("m1", x, y, 0.3, 0.3)
    else:
        rect("m1", min(x, bar) - 0.13, y - 0.1, max(x, bar) + 0.13, y + 0.1)


def gate_link(lower, upper, x, width=0.13):
    rect("poly", x - width / 2, lower, x + width / 2, upper)


def m3_stub(x, y1, y2):
    # a metal3 column between two vias, long enough for the metal3 area rule
    low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if high - low < 0.75:
        high = low + 0.75
    vline("m3", x, low, high, M3_W)


def well_tie(x, y1, y2):
    # n+ tie under a supply stripe, inside its well
    rect("activ", x - 0.15, y1, x + 0.15, y2)
    rect("m1", x - 0.08, y1, x + 0.08, y2)
    count = int((y2 - y1 - 0.3) / 0.36) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.18
    for index in range(count):
        centred("cont", x, first + index * 0.36, 0.16, 0.16)


# bitline pull-downs


def pull_downs(side):
    device = dev("nmosHV", PULL_DOWN_W, PULL_DOWN_L, 2.0, PD_Y, side, ng=2)
    source_left, drain, source_right = device.s
    for stripe in (source_left, source_right):
        stretch(stripe, PTAP_Y)

    # drain onto the bitline
    y = PD_Y + PULL_DOWN_W / 4
    tap(drain, y)
    hline("m2", y, min(cx(drain), mx(BL_X, side)), max(cx(drain), mx(BL_X, side)), 0.3)

    # gate bar above, contacted from the level shifter's output on metal3
    bar_y = device.activ.top + 0.33
    for gate in device.gates:
        rect("poly", gate.left, gate.top, gate.right, bar_y)
    rect("poly", device.gates[0].left, bar_y - 0.15, device.gates[-1].right, bar_y + 0.15)
    centred("cont", cx(drain), bar_y, 0.16, 0.16)
    via(cx(drain), bar_y, "m1", "m3", {"m1": (0.3, 0.3), "m3": (0, 0)})
    return cx(drain), bar_y


# vwell well: pull-ups and the cross-coupled well switch, then the 12 um ties


def row0(side):
    pull_up = dev("pmosHV", PULL_UP_W, PULL_UP_L, 3.27, ROW0_Y, side)
    cross = dev("pmosHV", CROSS_W, WELL_L, 1.6, ROW0_Y, side)
    up_source, up_drain = pull_up.s
    outer, inner = cross.s

    # pull-up: drain on the bitline, source on vbl, gate contacted above
    tap(up_drain, ROW0_Y + 0.31)
    tap(up_source, M4_VBL_ROW0, "m4")
    gate = pull_up.gate
    rect("poly", gate.left, gate.top, gate.right, UP_PAD_Y)
    contact(cx(gate), UP_PAD_Y)
    via(cx(gate), UP_PAD_Y, "m1", "m3", {"m1": (0, 0), "m3": (0, 0)})

    # cross-coupled switch, gate contacted below
    gx = cx(cross.gate)
    rect("poly", cross.gate.left, PAD0_Y, cross.gate.right, cross.gate.bottom)
    contact(gx, PAD0_Y)
    if side < 0:
        # xwdd: gate on vbl through the pull-up's source, source vdd, drain vwell
        stretch(up_source, PAD0_Y)
        hline("m1", PAD0_Y, gx, cx(up_source), 0.3)
        tap(outer, M4_VDD_ROW0, "m4")
        tap(inner, M4_VWELL_ROW0, "m4")
    else:
        # xwbl: gate on vdd, source vbl, drain vwell
        via(gx, PAD0_Y, "m1", "m4", {"m1": (0, 0), "m4": (0, 0)})
        tap(inner, M4_VBL_ROW0, "m4")
        tap(outer, M4_VWELL_ROW0, "m4")
    return cx(gate)


def well_ties(side):
    # xwrd on the left (vwell to vdd) and xwpg on the right (vwell to vbl)
    device = dev("pmosHV", TIE_W, WELL_L, 0.75, ROWAB_Y, side, ng=TIE_FINGERS)
    supply_y = M4_VDD_AB if side < 0 else M4_VBL_AB
    for index, stripe in enumerate(device.s):
        y = M4_VWELL_AB if index % 2 == 0 else supply_y
        centred("m1", cx(stripe), y, 0.21, 0.29)
        centred("via1", cx(stripe), y, 0.19, 0.19)
    wells = [cx(stripe) for stripe in device.s[::2]]
    supplies = [cx(stripe) for stripe in device.s[1::2]]
    hline("m2", M4_VWELL_AB, min(wells) - 0.15, max(wells) + 0.15, 0.3)
    hline("m2", supply_y, min(supplies) - 0.15, max(supplies) + 0.15, 0.3)
    via(cx(device.s[2]), M4_VWELL_AB, "m2", "m4", {"m2": (0, 0), "m4": (0, 0)})
    via(cx(device.s[1]), supply_y, "m2", "m4", {"m2": (0, 0), "m4": (0, 0)})

    # gate bar below, contacted from tier or tiep on metal5
    for gate in device.gates:
        rect("poly", gate.left, BAR_AB_Y, gate.right, gate.bottom)
    left = min(gate.left for gate in device.gates)
    right = max(gate.right for gate in device.gates)
    rect("poly", left, BAR_AB_Y - 0.15, right, BAR_AB_Y + 0.15)
    x = cx(device.g[1])
    centred("cont", x, BAR_AB_Y, 0.16, 0.16)
    via(x, BAR_AB_Y, "m1", "m5", {"m1": (0.3, 0.3)})
    return x


# level shifters: the pull-up pair has its pMOS in the vwell well below its nMOS, the
# pull-down pair its pMOS in the vbl well above; the two are mirrored against each other so
# that their inputs come down on different metal3 columns


def level_shifter(side, pull_up):
    up = -1 if pull_up else 1
    pair_x, out_x = (0.62, 3.28) if pull_up else (2.3, 0.62)
    if pull_up:
        p_near, n_near = ROWC_Y + LS_OUT_P_W, PU_N_Y
        p_pair = dev("pmosHV", 2 * LS_P_W, LS_L, pair_x, p_near - LS_P_W, side, True, ng=2)
        p_out = dev("pmosHV", LS_OUT_P_W, LS_L, out_x, p_near - LS_OUT_P_W, side, True)
        n_pair = dev("nmosHV", 2 * LS_N_W, LS_L, pair_x, n_near, side, True, ng=2)
        n_out = dev("nmosHV", LS_OUT_N_W, LS_L, out_x, n_near, side, True)
        rail_p, pad_n = VWELL_TRACK_Y, PU_PAD_Y
    else:
        p_near, n_near = PD_P_Y, PD_N_Y + LS_N_W
        p_pair = dev("pmosHV", 2 * LS_P_W, LS_L, pair_x, p_near, side, ng=2)
        p_out = dev("pmosHV", LS_OUT_P_W, LS_L, out_x, p_near, side)
        n_pair = dev("nmosHV", 2 * LS_N_W, LS_L, pair_x, PD_N_Y, side, ng=2)
        n_out = dev("nmosHV", LS_OUT_N_W, LS_L, out_x, n_near - LS_OUT_N_W, side)
        rail_p, pad_n = VBL_TRACK_Y, PD_PAD_Y
    qb, vhi, q = p_pair.s
    out, vhi_out = p_out.s
    gate_q, gate_qb = p_pair.g
    gate_in, gate_inb = n_pair.g

    # qb, q and out straight across the gap between the pMOS and the nMOS
    for top, bottom in ((qb, n_pair.s[0]), (q, n_pair.s[2]), (out, n_out.s[0])):
        rect("m1", top.left, min(top.bottom, bottom.bottom), top.right, max(top.top, bottom.top))

    # cross-coupling: q's gate on the row next to the pMOS, the qb gates on the next row
    h1 = p_near - up * 0.28
    h2 = p_near - up * 0.66
    gate_link(min(h1, p_near), max(h1, p_near), cx(gate_q), gate_q.width())
    contact(cx(gate_q), h1, cx(q))
    gate_link(min(h2, p_near), max(h2, p_near), cx(gate_qb), gate_qb.width())
    contact(cx(gate_qb), h2, cx(p_out.gate))
    out_gate = p_out.gate
    gate_link(min(p_near, n_near), max(p_near, n_near), cx(out_gate), out_gate.width())
    contact(cx(out_gate), h2, cx(gate_qb))

    # output up to metal3 in the gap
    out_y = (p_near + n_near) / 2 + up * 0.1
    centred("m1", cx(out), out_y, 0.21, 0.29)
    via(cx(out), out_y, "m1", "m3", {"m1": (0, 0), "m3": (0, 0)})

    # sources to their rails
    for stripe in (vhi, vhi_out):
        stretch(stripe, rail_p)
    for stripe in (n_pair.s[1], n_out.s[1]):
        stretch(stripe, VSS_N_Y)

    # a well tie under the pair's supply stripe, clear of the pair's implant
    if pull_up:
        well_tie(cx(vhi), ROWC_Y + 0.1, p_near - LS_P_W - 0.5)
    else:
        well_tie(cx(vhi), p_near + LS_P_W + 0.5, p_near + LS_OUT_P_W - 0.1)

    # input gates contacted beyond the nMOS
    pins = {}
    edge = n_pair.activ.top if pull_up else n_pair.activ.bottom
    for name, gate in (("in", gate_in), ("inb", gate_inb)):
        gate_link(min(edge, pad_n), max(edge, pad_n), cx(gate), gate.width())
        contact(cx(gate), pad_n)
        via(cx(gate), pad_n, "m1", "m3", {"m1": (0, 0), "m3": (0, 0)})
        pins[name] = (cx(gate), pad_n)
    pins["out"] = (cx(out), out_y)
    return pins


# logic: each row holds two units of two otp_nand2 each, one unit per side. A unit is an
# 8-finger pMOS over an 8-finger nMOS with gates B A A B B A A B; the two keepers are one
# 2-finger pMOS beside the supply rail on fingers 4 and 5.


UNIT_X = 0.31
UNIT_P, UNIT_N = 4 * NAND_P_W / 8, 4 * NAND_N_W / 8


def k(index):
    return UNIT_X + 0.15 + LV_PITCH * index


def f(index):
    return UNIT_X + 0.405 + LV_PITCH * (index - 1)


def span(rail_half):
    # from the vdd rail of a logic row to its vss rail
    return rail_half + 0.18 + KEEPER_W + 0.26 + UNIT_P + 0.33 + 0.41 + 0.33 + UNIT_N + 0.33


def unit(side, rail, rail_half, up, columns):
    """Two otp_nand2 with their vdd rail at height rail, the pMOS below it (up 1) or above it (-1).

    columns gives the stripe index of the metal3 column on which each net leaves."""
    keeper_y = rail - up * (rail_half + 0.18) - (KEEPER_W if up > 0 else 0)
    p_far = keeper_y - 0.26 if up > 0 else keeper_y + KEEPER_W + 0.26
    p_y = p_far - UNIT_P if up > 0 else p_far
    p_near = p_y if up > 0 else p_y + UNIT_P
    row_a = p_near - up * 0.33
    row_b = row_a - up * 0.41
    n_near = row_b - up * 0.33
    n_y = n_near - UNIT_N if up > 0 else n_near
    vss_rail = n_y - 0.33 if up > 0 else n_y + UNIT_N + 0.33
    nmain = dev("nmos", 4 * NAND_N_W, LV_L, UNIT_X, n_y, side, ng=8)
    pmain = dev("pmos", 4 * NAND_P_W, LV_L, UNIT_X, p_y, side, ng=8)
    keeper = dev("pmos", 2 * KEEPER_W, LV_L, k(3) - 0.15, keeper_y, side, ng=2)

    # implant out to the side edge, where it merges with the next driver's
    srect("psd", 0, p_y - 0.3, UNIT_X, p_y + UNIT_P + 0.3, side)

    # gates run straight through the gap, and fingers 4 and 5 on into the keeper
    for index in range(1, 9):
        gate_link(min(n_near, p_near), max(n_near, p_near), mx(f(index), side))
    for index in (4, 5):
        gate_link(min(p_far, keeper_y), max(p_far, keeper_y + KEEPER_W), mx(f(index), side))

    # a inputs on the row next to the pMOS, b inputs on the row next to the nMOS
    for first in (2, 6):
        srect("poly", f(first) - 0.065, row_a - 0.15, f(first + 1) + 0.065, row_a + 0.15, side)
        contact(mx(k(first), side), row_a)
        centred("via1", mx(k(first), side), row_a, 0.19, 0.19)
    for index in (1, 4, 5, 8):
        contact(mx(f(index), side), row_b)
        centred("via1", mx(f(index), side), row_b, 0.19, 0.19)
    srect("m2", k(columns["b1"]) - 0.145, row_b - 0.1, f(4) + 0.145, row_b + 0.1, side)
    srect("m2", f(5) - 0.145, row_b - 0.1, k(columns["b2"]) + 0.145, row_b + 0.1, side)
    for net in ("b1", "b2"):
        centred("via2", mx(k(columns[net]), side), row_b, 0.19, 0.19)
    if "a" in columns:
        srect("m2", k(2) - 0.145, row_a - 0.1, k(6) + 0.145, row_a + 0.1, side)
        for column in columns["a"]:
            centred("via2", mx(k(column), side), row_a, 0.19, 0.19)
    else:
        for pad, net in ((2, "a1"), (6, "a2")):
            ends = (k(pad), k(columns[net]))
            srect("m2", min(ends) - 0.145, row_a - 0.1, max(ends) + 0.145, row_a + 0.1, side)
            centred("via2", mx(k(columns[net]), side), row_a, 0.19, 0.19)

    # supplies: even pMOS stripes to vdd, outer and middle nMOS stripes to vss
    for index in (0, 2, 4, 6, 8):
        stretch(pmain.s[index], rail)
    stretch(keeper.s[1], rail)
    for index in (0, 4, 8):
        stretch(nmain.s[index], vss_rail)

    # outputs: a track across each pMOS half, joined to the nMOS drain on the output column
    p_track = p_y + UNIT_P / 2
    n_mid = n_near - up * 0.155
    n_stack = n_mid - up * 0.41
    for first, drain, beside, net in ((1, 2, 1, "y1"), (5, 6, 7, "y2")):
        for index in (first, first + 2):
            centred("m1", mx(k(index), side), p_track, 0.21, 0.29)
            centred("via1", mx(k(index), side), p_track, 0.19, 0.19)
        srect("m2", k(first) - 0.145, p_track - 0.1, k(first + 2) + 0.145, p_track + 0.1, side)
        column = columns[net]
        centred("via2", mx(k(column), side), p_track, 0.19, 0.19)
        centred("m1", mx(k(drain), side), n_mid, 0.21, 0.29)
        centred("via1", mx(k(drain), side), n_mid, 0.19, 0.19)
        ends = (k(drain), k(column), k(beside))
        srect("m2", min(ends) - 0.145, n_mid - 0.1, max(ends) + 0.145, n_mid + 0.1, side)
        centred("via2", mx(k(column), side), n_mid, 0.19, 0.19)
        vline("m3", mx(k(column), side), min(p_track, n_mid) - 0.145, max(p_track, n_mid) + 0.145, M3_W)

    # stack nodes: nMOS stripes 1 and 3 (5 and 7) and the keeper's drain on one metal3 column
    keeper_mid = keeper_y + KEEPER_W / 2
    for first, stripe in ((1, keeper.s[0]), (5, keeper.s[2])):
        for index in (first, first + 2):
            centred("m1", mx(k(index), side), n_stack, 0.21, 0.29)
            centred("via1", mx(k(index), side), n_stack, 0.19, 0.19)
        srect("m2", k(first) - 0.145, n_stack - 0.1, k(first + 2) + 0.145, n_stack + 0.1, side)
        centred("via2", cx(stripe), n_stack, 0.19, 0.19)
        centred("m1", cx(stripe), keeper_mid, 0.3, 0.3)
        via(cx(stripe), keeper_mid, "m1", "m3", {"m1": (0, 0), "m2": (0.29, 0.5), "m3": (0, 0)})
        vline("m3", cx(stripe), min(n_stack, keeper_mid) - 0.145, max(n_stack, keeper_mid) + 0.145, M3_W)
    return {"row_a": row_a, "row_b": row_b, "n": (n_y, n_y + UNIT_N), "p": (p_y, p_y + UNIT_P)}


# input inverters of the level shifters


def input_inverter(side, gate_x, out_x, pad_side):
    # gate_x in left-side coordinates, out_x where the output leaves on metal3; pad_side puts
    # the gate contact toward the source, away from the joined drains
    n = dev("nmos", LS_IN_N_W, LV_L, gate_x - 0.405, L0_VSS + 0.6, side)
    p = dev("pmos", LS_IN_P_W, LV_L, gate_x - 0.405, L0_VSS + 2.1, side)
    gx = cx(n.gate)
    gate_link(n.activ.top, p.activ.bottom, gx)
    pad_x = gx + pad_side * 0.16 * (1 if side < 0 else -1)
    contact(pad_x, L0_GATE)
    centred("via1", pad_x, L0_GATE, 0.19, 0.19)

    drain, source = (n.s[0], n.s[1]) if pad_side > 0 else (n.s[1], n.s[0])
    p_drain, p_source = (p.s[0], p.s[1]) if pad_side > 0 else (p.s[1], p.s[0])
    rect("m1", drain.left, drain.bottom, drain.right, p_drain.top)
    stretch(source, L0_VSS)
    stretch(p_source, L0_VDD)
    centred("m1", cx(drain), L0_OUT, 0.21, 0.29)
    centred("via1", cx(drain), L0_OUT, 0.19, 0.19)
    rect("m2", min(out_x, cx(drain)) - 0.19, L0_OUT - 0.19, max(out_x, cx(drain)) + 0.19, L0_OUT + 0.19)
    centred("via2", out_x, L0_OUT, 0.19, 0.19)
    return pad_x


def kit_cell(name):
    library = pya.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    return cell


# the driver

L1_VSS = L0_VDD + span(0.22)
L2_VDD = L1_VSS + span(0.15)
# the well 0.24 um over the top tie, rounded up to 0.1 um
TOP = round(L2_VDD + 0.15 + 0.24 + 0.049, 1)
INPUT_Y = {"upok": L1_VSS - 1.14, "rstdnb": L1_VSS - 0.59, "stroff": L1_VSS + 1.61,
           "strdn": L1_VSS + 2.21, "tier": L1_VSS + 2.81, "tiep": L1_VSS + 3.41}
M4_LINES = {
    "vss": [0.45, VSS_N_Y, L0_VSS, L1_VSS],
    "vdd": [M4_VDD_LOW, M4_VDD_ROW0, M4_VDD_AB, L0_VDD, L2_VDD],
    "vbl": [M4_VBL_ROW0, M4_VBL_AB, VBL_TRACK_Y],
    "vwell": [M4_VWELL_ROW0, M4_VWELL_AB, VWELL_TRACK_Y],
}
STRAP_X = {"vss": 0.9, "vdd": 3.4, "vbl": 6.2, "vwell": 8.7}

driver = draw.start("otp_pgmdrv")
inv = kit_cell("sg13g2_inv_1")
INV_X = CENTER - 0.72
driver.insert(pya.DCellInstArray(inv.cell_index(), pya.DTrans(INV_X, L0_VSS)))

for side in (-1, 1):
    # bitline side
    gate_x, bar_y = pull_downs(side)
    up_gate_x = row0(side)
    tie_x = well_ties(side)
    pu = level_shifter(side, pull_up=True)
    pd = level_shifter(side, pull_up=False)

    # pull-down gate from the vbl shifter, pull-up gate from the vwell shifter
    for (out_x, out_y), (x, y) in ((pd["out"], (gate_x, bar_y)), (pu["out"], (up_gate_x, UP_PAD_Y))):
        vline("m3", out_x, y - 0.1, out_y + 0.145, M3_W)
        hline("m3", y, min(out_x, x) - 0.145, max(out_x, x) + 0.145, M3_W)

    # tier (left) and tiep (right) on metal5 from their lines
    line_y = INPUT_Y["tier" if side < 0 else "tiep"]
    vline("m5", tie_x, BAR_AB_Y - 0.2, line_y + 0.2, 0.3)
    centred("via4", tie_x, line_y, 0.19, 0.19)

    # input inverters, each gate under its logic output
    for logic, shifter_in, shifter_out, pad_side in ((k(2), pu["in"], pu["inb"], 1), (k(6), pd["in"], pd["inb"], -1)):
        pad_x = input_inverter(side, logic, shifter_out[0], pad_side)
        ends = [mx(logic, side), shifter_in[0], pad_x]
        rect("m2", min(ends) - 0.145, L0_GATE - 0.1, max(ends) + 0.145, L0_GATE + 0.1)
        for x in (mx(logic, side), shifter_in[0]):
            centred("via2", x, L0_GATE, 0.19, 0.19)
        vline("m3", shifter_in[0], shifter_in[1] - 0.145, L0_GATE + 0.145, M3_W)
        vline("m3", shifter_out[0], shifter_out[1] - 0.145, L0_OUT + 0.145, M3_W)

    # two logic rows: pull-up off and pull-down gates, then busy and write gates
    lower = unit(side, L0_VDD, 0.22, -1, {"a1": 1, "a2": 7, "b1": 0, "b2": 8, "y1": 2, "y2": 6})
    upper = unit(side, L2_VDD, 0.15, 1, {"a": (2, 4) if side < 0 else (4,), "b1": 0, "b2": 8, "y1": 1, "y2": 7})
    for column in (2, 6):
        vline("m3", mx(k(column), side), L0_GATE - 0.145, lower["p"][0] + UNIT_P / 2, M3_W)
    for column in (1, 7):
        vline("m3", mx(k(column), side), lower["row_a"] - 0.145, upper["n"][1], M3_W)
    for column, row, net in ((0, lower, "upok"), (8, lower, "rstdnb"), (0, upper, "stroff"), (8, upper, "strdn")):
        m3_stub(mx(k(column), side), row["row_b"], INPUT_Y[net])
        centred("via3", mx(k(column), side), INPUT_Y[net], 0.19, 0.19)

    # d down the left and db up the right, through the kit inverter between them
    x = mx(k(4), side)
    if side < 0:
        vline("m3", k(2), upper["row_a"] - 0.145, TOP, M3_W)
        port("m3", "d", pya.DBox(k(2) - 0.1, TOP - 0.3, k(2) + 0.1, TOP))
        turn_y, pin = L0_VSS + 2.6, (INV_X + 0.42, L0_VSS + 1.685)
    else:
        turn_y, pin = L0_VSS + 2.25, (INV_X + 0.97, L0_VSS + 2.25)
    vline("m3", x, turn_y - 0.145, upper["row_a"] + 0.145, M3_W)
    centred("via2", x, turn_y, 0.19, 0.19)
    rect("m2", min(x, pin[0]) - 0.145, turn_y - 0.1, max(x, pin[0]) + 0.145, turn_y + 0.1)
    vline("m2", pin[0], min(pin[1], turn_y) - 0.145, max(pin[1], turn_y) + 0.145, 0.2)
    centred("via1", pin[0], pin[1], 0.19, 0.19)

# rails and tracks on metal1, each stacked up to its metal4 line in the middle
for y, half in ((L0_VSS, 0.22), (L0_VDD, 0.22), (L1_VSS, 0.15), (L2_VDD, 0.15), (VSS_N_Y, 0.15)):
    rect("m1", 0, y - half, WIDTH, y + half)
for y in (VWELL_TRACK_Y, VBL_TRACK_Y):
    rect("m1", 1.5, y - 0.15, WIDTH - 1.5, y + 0.15)
for x, y in ((3.0, VWELL_TRACK_Y), (WIDTH - 3.0, VWELL_TRACK_Y), (CENTER, VSS_N_Y), (CENTER, VBL_TRACK_Y),
             (CENTER, L0_VSS), (CENTER, L0_VDD), (CENTER, L1_VSS), (CENTER, L2_VDD)):
    via(x, y, "m1", "m4", {"m1": (0, 0), "m4": (0, 0)})
Device(pcell("ptap1", w=7.6, l=0.3), pya.DTrans(1.0, PTAP_Y - 0.15))
for x in (1.5, WIDTH - 1.5):
    via(x, PTAP_Y, "m1", "m4", {"m1": (0, 0), "m4": (0, 0)})

# metal4 lines across the full width, and a metal5 strap joining those of each supply
for net, heights in M4_LINES.items():
    for y in heights:
        hline("m4", y, 0, WIDTH, 0.3)
        centred("via4", STRAP_X[net], y, 0.19, 0.19)
    vline("m5", STRAP_X[net], min(heights) - 0.2, max(heights) + 0.2, 0.4)
for net, y in INPUT_Y.items():
    hline("m4", y, 0, WIDTH, 0.3)
    port("m4", net, pya.DBox(0, y - 0.15, 0.3, y + 0.15))
for net, y in (("vss", 0.45), ("vdd", M4_VDD_LOW), ("vbl", M4_VBL_ROW0), ("vwell", M4_VWELL_ROW0)):
    port("m4", net, pya.DBox(0, y - 0.15, 0.3, y + 0.15))

# bitlines on metal2 from the bottom edge to the pull-ups
for side, net in ((-1, "bl"), (1, "blb")):
    x = mx(BL_X, side)
    vline("m2", x, 0, ROW0_Y + 0.31 + 0.145, 0.28)
    port("m2", net, pya.DBox(x - 0.14, 0, x + 0.14, 0.3))

# tie of the top logic row's well under its rail
rect("activ", 3.55, L2_VDD - 0.15, WIDTH - 3.55, L2_VDD + 0.15)
x = 3.75
while x < WIDTH - 3.6:
    centred("cont", x, L2_VDD, 0.16, 0.16)
    x += 0.4

# implant bridges between neighbouring pMOS, wells and thick oxide
rect("psd", 0.57, ROW0_Y - 0.4, WIDTH - 0.57, ROWAB_Y + TIE_W / TIE_FINGERS + 0.4)
rect("psd", 0.44, ROWC_Y + LS_OUT_P_W - LS_P_W - 0.4, WIDTH - 0.44, ROWC_Y + LS_OUT_P_W + 0.4)
rect("psd", CENTER - 0.3, ROWC_Y - 0.4, CENTER + 0.3, ROWC_Y + LS_OUT_P_W + 0.4)
rect("psd", 0.44, PD_P_Y - 0.4, WIDTH - 0.44, PD_P_Y + LS_P_W + 0.4)
rect("tgo", 0, 0, WIDTH, VBL_WELL_TOP)
rect("nwell", 0, ROW0_Y - 0.62, WIDTH, ROWC_Y + LS_OUT_P_W + 0.62)
rect("nwell", 0, PD_P_Y - 0.62, WIDTH, VBL_WELL_TOP)
rect("nwell", 0, L0_VSS + 1.75, WIDTH, L1_VSS - 1.59)
rect("nwell", 0, L1_VSS + 1.56, WIDTH, TOP)

draw.write([driver])
