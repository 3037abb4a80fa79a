# ----------------------------------------------------------------------------
# olacount_readout.py    drawn OLACOUNT readout, SKY130
# ----------------------------------------------------------------------------
# Rectangles only, in um on a 5 nm grid (layout/draw.py). Run with
# $PYTHON_EXE; writes build/gds/olacount_readout.gds.
#
# The cell abuts the core's right edge: same height, rails and nwell, so the
# rails run on. Every implant keeps 0.38 from the core's at the shared edge,
# and STORE's met2 starts 0.03 in, 0.145 from the core's STORE pad; the tile
# bridges the two.
#
# Contacts on either side of an L 0.15 gate sit 0.43 apart, too close for two
# li pads: their li is cut to the licon's width and takes its 0.08 (li.5)
# along the channel instead.
import os

import klayout.db as db

from draw import CUT, Pen

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = os.path.join(ROOT, "build", "gds", "olacount_readout.gds")

# ---- rules and sizes --------------------------------------------------------
ENDCAP = 0.13
PC_N   = 0.19
PC_P   = 0.235
TO_CUT = 0.14    # gate edge to licon centre: 0.055 + 0.085
TO_END = 0.15    # licon centre to diffusion end: 0.085 + 0.065
HALF   = CUT / 2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("olacount_readout")
pen = Pen(top)
box, square, licon, poly_contact = pen.box, pen.square, pen.licon, pen.poly_contact
mcon, via1, label                = pen.mcon, pen.via1, pen.label


def narrow_li(x, y0, y1):
    """li exactly a licon wide at x, from y0 to y1."""
    box("li", x - HALF, y0, x + HALF, y1)


# ============================================================================
# Outline, rails and ties (the core's geometry)
# ============================================================================
WIDTH  = 2.35
HEIGHT = 8.65
box("edge", 0, 0, WIDTH, HEIGHT)

# substrate ties under the VSS rail
box("tap",  0.30, 0.20, WIDTH - 0.30, 0.54)
box("psdm", 0.175, 0.075, WIDTH - 0.175, 0.72)
box("li",   0.30, 0.205, WIDTH - 0.30, 0.535)
box("met1", 0.00, 0.14, WIDTH, 0.60)
for i in range(3):
    square("licon", 0.55 + 0.5 * i, 0.37, CUT)
    square("mcon",  0.80 + 0.5 * i, 0.37, CUT)

# nwell ties under the VDD rail
NTAP_Y = 8.29
box("nwell", 0.00, 6.55, WIDTH, HEIGHT)
box("tap",   0.35, NTAP_Y - 0.17, WIDTH - 0.35, NTAP_Y + 0.17)
box("nsdm",  0.225, NTAP_Y - 0.295, WIDTH - 0.225, NTAP_Y + 0.295)
box("li",    0.35, NTAP_Y - 0.165, WIDTH - 0.35, NTAP_Y + 0.165)
box("met1",  0.00, NTAP_Y - 0.22, WIDTH, NTAP_Y + 0.23)
for i in range(3):
    square("licon", 0.60 + 0.5 * i, NTAP_Y, CUT)
    square("mcon",  0.85 + 0.5 * i, NTAP_Y, CUT)

# ============================================================================
# PMOS row: D | MSEL (SEL_N) | VDD | XIP (SEL) | SEL_N
# ============================================================================
P_Y    = 6.95
P_W    = 0.42
P_CY   = P_Y + P_W / 2
P_X0   = 0.50
D_X    = P_X0 + TO_END
MSEL_X = D_X + TO_CUT
MSEL_L = 0.5
COL_A  = MSEL_X + MSEL_L + TO_CUT     # VDD over XIN's VSS
INV_X  = COL_A + TO_CUT
INV_L  = 0.15
COL_B  = INV_X + INV_L + TO_CUT       # SEL_N, both rows
P_X1   = COL_B + TO_END
MSEL_G = P_Y + P_W + PC_P + 0.015 + HALF

box("psdm", P_X0 - 0.125, P_Y - 0.125, P_X1 + 0.125, P_Y + P_W + 0.125)
box("diff", P_X0, P_Y, P_X1, P_Y + P_W)
box("poly", MSEL_X, P_Y - ENDCAP, MSEL_X + MSEL_L, MSEL_G)
poly_contact(MSEL_X + MSEL_L / 2, MSEL_G)
for x in (D_X, COL_A, COL_B):
    licon(x, P_CY, pad=False)

# VDD up to the rail in met1, so that SEL_N can pass above the row in li
narrow_li(COL_A, P_CY - HALF - 0.08, P_CY + HALF + 0.08)
mcon(COL_A, P_CY)
box("met1", COL_A - 0.145, P_CY - 0.145, COL_A + 0.145, NTAP_Y - 0.22)

# SEL_N: XIP's drain over the row to MSEL's gate in li, down to XIN in met1
SN_Y = MSEL_G
narrow_li(COL_B, P_CY - HALF - 0.08, SN_Y + 0.165)
box("li", MSEL_X + MSEL_L / 2 - 0.165, SN_Y - 0.165, COL_B + HALF, SN_Y + 0.165)

# ============================================================================
# XIN under XIP on one poly line: VSS | SEL | SEL_N
# ============================================================================
N_Y  = 5.69
N_W  = 0.42
N_CY = N_Y + N_W / 2
SEL_Y = 6.42     # between the rows: 0.19 from XIN, 0.235 from MSEL's poly end

box("diff", COL_A - TO_END, N_Y, P_X1, N_Y + N_W)
box("poly", INV_X, N_Y - ENDCAP, INV_X + INV_L, P_Y + P_W + ENDCAP)
box("poly", COL_A - 0.165, SEL_Y - 0.165, INV_X + INV_L, SEL_Y + 0.165)
poly_contact(COL_A, SEL_Y)
mcon(COL_A, SEL_Y)
via1(COL_A, SEL_Y)
box("met2", COL_A - 0.16, SEL_Y - 0.16, WIDTH, SEL_Y + 0.16)

for x in (COL_A, COL_B):
    licon(x, N_CY, pad=False)
    narrow_li(x, N_CY - HALF - 0.08, N_CY + HALF + 0.08)

# VSS straight down to the ties in li
narrow_li(COL_A, 0.205, N_CY)

square("mcon", COL_B, N_CY, CUT)
square("mcon", COL_B, P_CY, CUT)
box("met1", COL_B - HALF - 0.03, N_CY - HALF - 0.06, COL_B + HALF + 0.03, P_CY + HALF + 0.06)

# ============================================================================
# MSF (LVT) upright: COL below, STORE gate across, D above
# ============================================================================
F_X0   = 0.30
F_W    = 0.42
F_CX   = F_X0 + F_W / 2
STORE_Y = 5.30
F_L    = 0.15
COL_Y  = STORE_Y - F_L / 2 - TO_CUT
FD_Y   = STORE_Y + F_L / 2 + TO_CUT
ST_X   = F_X0 + F_W + PC_N + 0.015 + HALF

box("lvtn", 0.12, COL_Y - TO_END - 0.18, F_X0 + F_W + 0.18, FD_Y + TO_END + 0.18)
box("nsdm", 0.175, 0.72, P_X1 + 0.125, 6.35)
box("diff", F_X0, COL_Y - TO_END, F_X0 + F_W, FD_Y + TO_END)
box("poly", F_X0 - ENDCAP, STORE_Y - F_L / 2, ST_X, STORE_Y + F_L / 2)

# STORE in from the left edge on met2
poly_contact(ST_X, STORE_Y)
mcon(ST_X, STORE_Y)
via1(ST_X, STORE_Y)
box("met2", 0.03, STORE_Y - 0.16, ST_X + 0.16, STORE_Y + 0.16)

# COL out to the right edge on met2
COL_PORT_Y = 4.55
licon(F_CX, COL_Y, pad=False)
box("li", F_CX - 0.165, COL_PORT_Y - 0.15, F_CX + 0.165, COL_Y + HALF)
mcon(F_CX, COL_PORT_Y)
via1(F_CX, COL_PORT_Y)
box("met2", F_CX - 0.165, COL_PORT_Y - 0.16, WIDTH, COL_PORT_Y + 0.16)

# D: up to MSEL's drain in li
licon(F_CX, FD_Y, pad=False)
narrow_li(F_CX, FD_Y - HALF - 0.08, P_CY)
box("li", F_CX - HALF, P_CY - HALF, D_X + 0.165, P_CY + HALF)

# ============================================================================
# Labels
# ============================================================================
label("VSS",   "met1", 0.30, 0.37)
label("VDD",   "met1", 0.30, NTAP_Y)
label("STORE", "met2", 0.20, STORE_Y)
label("COL",   "met2", WIDTH - 0.15, COL_PORT_Y)
label("SEL",   "met2", WIDTH - 0.15, SEL_Y)
label("SEL_N", "met1", COL_B, (N_CY + P_CY) / 2, port=False)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}")
