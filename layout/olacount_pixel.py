# ----------------------------------------------------------------------------
# olacount_pixel.py    OLACOUNT pixel tile, SKY130
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE after the block scripts, whose GDS it reads.
import os

import klayout.db as db

from draw import Pen, nm, picture

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = os.path.join(ROOT, "build", "gds")
PNG  = os.path.join(ROOT, "doc", "plots", "pixel_layout.png")

# ---- floorplan, um ------------------------------------------------------------
# The core and the readout share the bottom rails; the row band lies between
# the core and the shaper; the quench sits under the SPAD region.
TILE_W  = 30.00
CORE    = (0.00, 0.00)
READOUT = (19.05, 0.00)
BAND_Y  = (8.65, 10.45)
SHAPER  = (0.00, 10.45)
QUENCH  = (20.00, 10.45)      # mirrored: ANODE at its left end
QUENCH_W = 9.80
SHAPER_H = 15.00
# 1.15 um above the shaper keeps its MIM 1.34 um from the next tile's
# metal3 (Magic's capm.11) when tiles abut in y
TILE_H  = SHAPER[1] + SHAPER_H + 1.15
SPAD    = (20.00, 12.50, TILE_W, TILE_H)

# ---- lines --------------------------------------------------------------------
# GATE runs farthest from the core: next to it, it put 15 aF on STORE
ROW_W   = 0.30
ROWS    = {"SEL": 8.95, "RST": 9.55, "GATE": 10.15}     # centres in the band
COL_W   = 1.60
COLUMNS = {"IREF": 1.00, "COL": 17.80}                  # centres over the blocks
M2_HALF = 0.16

layout = db.Layout()
layout.dbu = 0.001
for block in ("olacount_core", "olacount_readout", "olacount_shaper", "olacount_quench"):
    layout.read(os.path.join(GDS, block + ".gds"))
top = layout.create_cell("olacount_pixel")
pen = Pen(top)
box, via1, via2, via3, via4, label = pen.box, pen.via1, pen.via2, pen.via3, pen.via4, pen.label


def place(name, x, y, mirror=False):
    cell = layout.cell(name)
    trans = db.Trans(db.Trans.M90, nm(x), nm(y)) if mirror else db.Trans(nm(x), nm(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


place("olacount_core", *CORE)
place("olacount_readout", *READOUT)
place("olacount_shaper", *SHAPER)
place("olacount_quench", QUENCH[0] + QUENCH_W, QUENCH[1], mirror=True)
box("edge", 0, 0, TILE_W, TILE_H)

# ============================================================================
# Rails
# ============================================================================
# VSS along the bottom edge and VDD over the core's top ties, both across the
# whole tile; the shaper's VSS rail reaches the top edge, so that it meets
# the next tile's bottom rail.
box("met1", 0.00, 0.00, TILE_W, 0.60)
box("met1", 0.00, 8.07, TILE_W, 8.52)
box("met1", 0.00, SHAPER[1] + 14.41, SHAPER[0] + 19.05, TILE_H)
label("VSS", "met1", 25.00, 0.30)
label("VDD", "met1", 25.00, 8.295)

# n-well across the band, joining the core's and the shaper's
box("nwell", 0.30, BAND_Y[0], 19.05, BAND_Y[1] + 0.10)

# VDD of the shaper: straps across the band
for x in (14.60, 17.60):
    via1(x, 8.295)
    via1(x, SHAPER[1] + 0.40)
    box("met2", x - M2_HALF, 8.295, x + M2_HALF, SHAPER[1] + 0.40)

# VSS of the shaper: its MIM plate (met3, VSS) down to the core's across the
# band
box("met3", 4.00, 8.00, 8.00, SHAPER[1] + 1.00)

# quench rails: met2 straps down to the tile's rails
QX = (23.00, 27.50)
via1(QX[0], QUENCH[1] + 1.595)
via1(QX[0], 8.295)
box("met2", QX[0] - M2_HALF, 8.295, QX[0] + M2_HALF, QUENCH[1] + 1.595)
via1(QX[1], QUENCH[1] + 0.37)
via1(QX[1], 0.37)
box("met2", QX[1] - M2_HALF, 0.37, QX[1] + M2_HALF, QUENCH[1] + 0.37)

# ============================================================================
# Row lines: GATE, RST, SEL
# ============================================================================
for name, y in ROWS.items():
    box("met1", 0.00, y - ROW_W / 2, TILE_W, y + ROW_W / 2)
    label(name, "met1", 0.30, y)

# ============================================================================
# Joins between blocks
# ============================================================================
# P_N, P and RST: the core's met2 lines continue straight into the shaper's;
# GATE drops from its row line into the shaper midway between P_N and P
P_N_X, P_X, RST_X, VB_X, GATE_X = 3.06, 6.34, 13.365, 0.20, 4.70
for x in (P_N_X, P_X, RST_X, GATE_X):
    box("met2", x - M2_HALF, BAND_Y[0], x + M2_HALF, BAND_Y[1])
via1(RST_X, ROWS["RST"])
via1(GATE_X, ROWS["GATE"])
label("p_n", "met2", P_N_X, 9.55, port=False)
label("p",   "met2", P_X,   9.55, port=False)

# VB: from the core's VB bar straight up the left edge into the shaper
box("met2", VB_X - M2_HALF, 3.50, VB_X + M2_HALF, BAND_Y[1])

# STORE: the core's pad across to the readout's follower gate
box("met2", 18.565, 5.14, READOUT[0] + 0.20, 5.46)
label("store", "met2", 18.75, 5.30, port=False)

# SEL: the readout's select up its right side to the SEL row line
SEL_X = READOUT[0] + 2.20
box("met2", SEL_X - M2_HALF, 6.26, SEL_X + M2_HALF, ROWS["SEL"] + 0.16)
via1(SEL_X, ROWS["SEL"])

# ANODE: the quench's drain, up the gap beside the shaper to its input, and
# the SPAD's contact at the region's left edge
ANODE_Y = SHAPER[1] + 3.85
QA_X    = QUENCH[0] + QUENCH_W - 9.33
QA_Y    = QUENCH[1] + 1.11
AX      = 19.46
via1(QA_X, QA_Y)
box("met2", AX - M2_HALF, QA_Y - M2_HALF, QA_X + 0.085, QA_Y + M2_HALF)
box("met2", AX - M2_HALF, QA_Y - M2_HALF, AX + M2_HALF, ANODE_Y + M2_HALF)
box("met2", 19.00, ANODE_Y - M2_HALF, SPAD[0] + 0.60, ANODE_Y + M2_HALF)
label("ANODE", "met2", SPAD[0] + 0.40, ANODE_Y)

# ============================================================================
# Column lines: IREF (the pixel's VB) and COL
# ============================================================================
for name, x in COLUMNS.items():
    box("met5", x - COL_W / 2, 0.00, x + COL_W / 2, TILE_H)
    label(name, "met5", x, 1.00)

# IREF: down onto the core's VB met4 bar, left of the bias capacitor
via4(COLUMNS["IREF"], 4.50)

# COL: a met5 arm to the readout's output, then down to its met2 port
COL_VX, COL_VY = READOUT[0] + 2.95, 4.55
box("met5", COLUMNS["COL"], COL_VY - 0.80, COL_VX + 0.71, COL_VY + 0.80)
via4(COL_VX, COL_VY)
via3(COL_VX, COL_VY)
via2(COL_VX, COL_VY)
box("met3", COL_VX - 0.25, COL_VY - 0.25, COL_VX + 0.25, COL_VY + 0.25)
box("met2", READOUT[0] + 2.00, COL_VY - M2_HALF, COL_VX + 0.185, COL_VY + M2_HALF)

# ============================================================================
# Write GDS, figures and picture
# ============================================================================
layout.write(os.path.join(GDS, "olacount_pixel.gds"))
spad_area = (SPAD[2] - SPAD[0]) * (SPAD[3] - SPAD[1])
blocks    = 19.05 * 8.65 + 2.35 * 8.65 + 19.05 * SHAPER_H + QUENCH_W * 1.90
print(f"pitch_x_um = {TILE_W:.2f}")
print(f"pitch_y_um = {TILE_H:.2f}")
print(f"spad_region_um = {SPAD[2] - SPAD[0]:.2f} x {SPAD[3] - SPAD[1]:.2f}")
print(f"fill_factor_pct = {100 * spad_area / (TILE_W * TILE_H):.1f}")
print(f"blocks_area_um2 = {blocks:.1f}")
os.makedirs(os.path.dirname(PNG), exist_ok=True)
picture(os.path.join(GDS, "olacount_pixel.gds"), PNG, (-0.6, -0.6, TILE_W + 0.6, TILE_H + 0.6), (800, 690))
print(f"wrote {GDS}/olacount_pixel.gds and {PNG}")
