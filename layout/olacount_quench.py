# ----------------------------------------------------------------------------
# olacount_quench.py    drawn OLACOUNT quench, SKY130
# ----------------------------------------------------------------------------
# Rectangles only, in um on a 5 nm grid (layout/draw.py). Run with
# $PYTHON_EXE; writes build/gds/olacount_quench.gds.
import os

import klayout.db as db

from draw import CUT, Pen

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = os.path.join(ROOT, "build", "gds", "olacount_quench.gds")

# ---- rules and sizes --------------------------------------------------------
SD     = 0.29    # diffusion past a gate for one licon: 0.055 + 0.17 + 0.065
ENDCAP = 0.13
PC_N   = 0.19

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("olacount_quench")
pen = Pen(top)
box, square, licon, poly_contact, mcon, label = (
    pen.box, pen.square, pen.licon, pen.poly_contact, pen.mcon, pen.label)

# ============================================================================
# Outline, rails and ties
# ============================================================================
WIDTH  = 9.80
HEIGHT = 1.90
box("edge", 0, 0, WIDTH, HEIGHT)

# substrate ties under the VSS rail
box("tap",  0.40, 0.20, 9.40, 0.54)
box("psdm", 0.275, 0.075, 9.525, 0.72)
box("li",   0.40, 0.205, 9.40, 0.535)
box("met1", 0.00, 0.14, WIDTH, 0.60)
for i in range(18):
    square("licon", 0.65 + 0.5 * i, 0.37, CUT)
    if i < 17:
        square("mcon", 0.90 + 0.5 * i, 0.37, CUT)

# VDD rail over the gate contact
GATE_CY = 0.90 + 0.42 + PC_N + CUT / 2
box("met1", 0.00, GATE_CY - 0.145, WIDTH, GATE_CY + 0.145)

# ============================================================================
# MQ: W 0.42 L 8.5, VSS | gate (VDD) | ANODE along x
# ============================================================================
MQ_W  = 0.42
MQ_L  = 8.5
ROW_Y = 0.90
MID_Y = ROW_Y + MQ_W / 2
GATE0 = 0.40 + SD
GATE1 = GATE0 + MQ_L
SRC_X = GATE0 - 0.14    # licon centre: 0.055 from the gate
DRN_X = GATE1 + 0.14

box("nsdm", 0.275, 0.72, 9.605, ROW_Y + MQ_W + 0.125)
box("diff", 0.40, ROW_Y, GATE1 + SD, ROW_Y + MQ_W)
box("poly", GATE0, ROW_Y - ENDCAP, GATE1, ROW_Y + MQ_W + ENDCAP)

# gate contact midway along the channel, straight into the VDD rail
poly_contact((GATE0 + GATE1) / 2, GATE_CY)
mcon((GATE0 + GATE1) / 2, GATE_CY)

# source down to the ties in li
licon(SRC_X, MID_Y, pad=False)
box("li", SRC_X - 0.165, 0.205, SRC_X + 0.165, MID_Y + 0.085)

# ANODE out to the right edge on met1
licon(DRN_X, MID_Y)
mcon(DRN_X, MID_Y)
box("met1", DRN_X - 0.145, MID_Y - 0.145, WIDTH, MID_Y + 0.145)

# ============================================================================
# Labels
# ============================================================================
label("VSS",   "met1", 0.30, 0.37)
label("VDD",   "met1", 0.30, GATE_CY)
label("ANODE", "met1", WIDTH - 0.15, MID_Y)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}")
