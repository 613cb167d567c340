import os
import pya

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
PIN_LAYER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = None


def start(name):
    """Create a cell and draw into it from now on."""
    global top
    top = layout.create_cell(name)
    return top


def current():
    return top


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centred(name, x, y, width, height):
    x, y = snap(x), snap(y)
    rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(x, y, low, high, pads=None):
    # stacked cuts from metal low up to metal high, with a landing pad on each metal
    pads = pads or {}
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last):
        size = 0.42 if CUTS[index] == "topvia1" else 0.19
        centred(CUTS[index], x, y, size, size)
    for index in range(first, last + 1):
        metal = METALS[index]
        width, height = pads.get(metal, (0.38, 0.38) if metal != "m1" else (0.29, 0.29))
        if width:
            centred(metal, x, y, width, height)


def poly_contact(x, y, width=0.3, height=0.3):
    centred("poly", x, y, width, height)
    centred("cont", x, y, 0.16, 0.16)
    centred("m1", x, y, 0.3, 0.3)


def hline(metal, y, x1, x2, width):
    rect(metal, x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width):
    rect(metal, x - width / 2, y1, x + width / 2, y2)


def port(metal, net, box):
    number = PIN_LAYER[metal]
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, box.center().x, box.center().y))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        text = {k: "%gu" % v if isinstance(v, float) else str(v) for k, v in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", text)
    return pcells[key]


class Device:
    """A kit PCell placed in the top cell, with its metal1 stripes and gates in top coordinates."""

    def __init__(self, cell, trans):
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        dbu = layout.dbu

        def boxes(name):
            return sorted({trans * shape.bbox().to_dtype(dbu)
                           for shape in cell.shapes(layer(name)).each() if not shape.is_text()},
                          key=lambda box: (box.left, box.bottom))

        self.stripes = boxes("m1")
        self.gates = boxes("poly")
        self.gate = self.gates[0] if self.gates else None
        self.activ = pya.DBox()
        for box in boxes("activ"):
            self.activ += box


def mos(kind, w, l, x, y, mirror=False):
    # lower left of the active area at (x, y); a mirrored device has its source on the right
    cell = pcell(kind, w=w, l=l, ng=1)
    box = cell.dbbox_per_layer(layer("activ"))
    if mirror:
        device = Device(cell, pya.DTrans(pya.DTrans.M90, x + box.right, y - box.bottom))
        device.source, device.drain = device.stripes[-1], device.stripes[0]
    else:
        device = Device(cell, pya.DTrans(x - box.left, y - box.bottom))
        device.source, device.drain = device.stripes[0], device.stripes[-1]
    return device


def gate_pad(device, side):
    # poly contact 0.33 um beyond the active edge, on top (side 1) or bottom (side -1)
    gate = device.gate
    x = gate.center().x
    edge = device.activ.top if side > 0 else device.activ.bottom
    y = edge + side * 0.33
    rect("poly", gate.left, edge, gate.right, y)
    poly_contact(x, y, max(gate.width(), 0.3), 0.3)
    return x, y


def tap(stripe, y):
    # via1 on a source or drain stripe at height y, stretching the stripe when y lies outside it
    x = stripe.center().x
    if y > stripe.top - 0.15:
        rect("m1", stripe.left, stripe.bottom, stripe.right, y + 0.145)
    if y < stripe.bottom + 0.15:
        rect("m1", stripe.left, y - 0.145, stripe.right, stripe.top)
    centred("m1", x, y, 0.21, 0.29)
    centred("via1", x, y, 0.19, 0.19)
    return x


def tie_dummy(device, side):
    # gate, source and drain of a dummy on one metal1 comb
    x, y = gate_pad(device, side)
    for stripe in (device.source, device.drain):
        if side > 0:
            rect("m1", stripe.left, stripe.bottom, stripe.right, y)
        else:
            rect("m1", stripe.left, y, stripe.right, stripe.top)
    rect("m1", device.stripes[0].left, y - 0.15, device.stripes[-1].right, y + 0.15)


def write(cells, folder="build/gds"):
    os.makedirs(folder, exist_ok=True)
    for cell in cells:
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(folder, "%s.gds" % cell.name), options)
