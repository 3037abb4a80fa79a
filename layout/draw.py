# ----------------------------------------------------------------------------
# draw.py    layers, contacts, vias, labels and pictures
# ----------------------------------------------------------------------------
# Shared by every layout script in layout/. Units are um on a 5 nm grid; the
# layout's database unit is 1 nm.
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44), "psdm":  (94, 20),
    "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20), "via":   (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20), "via3":  (70, 44),
    "met4":  (71, 20), "via4":  (71, 44), "met5":  (72, 20), "capm":  (89, 44),
    "lvtn":  (125, 44), "edge":  (235, 4),
    "polyres": (66, 13), "rpm":   (86, 20), "urpm":  (79, 20),
}
PIN  = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
TEXT = {"met1": (68, 5),  "met2": (69, 5),  "met3": (70, 5),  "met4": (71, 5),  "met5": (72, 5)}

# ---- cut sizes --------------------------------------------------------------
CUT   = 0.17    # licon, mcon
VIA1  = 0.15
VIA23 = 0.20
VIA4  = 0.80


def nm(value):
    units = round(value * 1000)
    if units % 5:
        sys.exit(f"{os.path.basename(sys.argv[0])}: {value} um is off the 5 nm grid")
    return units


class Pen:
    """Rectangles, contacts, vias and labels in one cell."""

    def __init__(self, cell):
        self.cell   = cell
        self.layout = cell.layout()

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def square(self, layer, x, y, size, grow=0.0):
        half = size / 2 + grow
        self.box(layer, x - half, y - half, x + half, y + half)

    # li.5 wants 0.08 of li round a licon once pads abut, so pads grow 0.08
    # on every side
    def licon(self, x, y, pad=True):
        self.square("licon", x, y, CUT)
        if pad:
            self.square("li", x, y, CUT, 0.08)

    def poly_contact(self, x, y):
        self.licon(x, y)
        self.square("poly", x, y, CUT, 0.08)
        self.square("npc", x, y, CUT, 0.10)

    def mcon(self, x, y):
        self.square("mcon", x, y, CUT)
        self.square("met1", x, y, CUT, 0.06)

    def via1(self, x, y):
        self.square("via", x, y, VIA1)
        self.square("met1", x, y, VIA1, 0.085)
        self.square("met2", x, y, VIA1, 0.085)

    def via2(self, x, y):
        self.square("via2", x, y, VIA23)
        self.square("met2", x, y, VIA23, 0.085)
        self.square("met3", x, y, VIA23, 0.09)

    def via3(self, x, y):
        self.square("via3", x, y, VIA23)
        self.square("met3", x, y, VIA23, 0.09)
        self.square("met4", x, y, VIA23, 0.09)

    def via4(self, x, y):
        self.square("via4", x, y, VIA4)
        self.square("met4", x, y, VIA4, 0.19)
        self.square("met5", x, y, VIA4, 0.31)

    def label(self, text, metal, x, y, port=True):
        index = self.layout.layer(*(PIN if port else TEXT)[metal])
        if port:
            self.cell.shapes(index).insert(db.Box(nm(x) - 70, nm(y) - 70, nm(x) + 70, nm(y) + 70))
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# ============================================================================
# Picture
# ============================================================================
# Implants, npc and the outline are left out by default to keep it legible.
HIDDEN = ("nsdm", "psdm", "npc", "edge")


def picture(gds, png, window, size, hidden=HIDDEN):
    """Write a PNG of a GDS; window is (x0, y0, x1, y1) in um, size (w, h) in pixels."""
    skip = {LAYERS[name] for name in hidden}
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        if (node.source_layer, node.source_datatype) in skip:
            node.visible = False
        item.next()
    view.max_hier()
    view.zoom_box(db.DBox(*window))
    view.save_image(png, *size)
