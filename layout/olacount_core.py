# ----------------------------------------------------------------------------
# olacount_core.py    drawn OLACOUNT core, SKY130
# ----------------------------------------------------------------------------
# Rectangles only: sky130's KLayout PCell library is not installed here.
# Units are um on a 5 nm grid. Where the kit's KLayout deck (sky130A_mr.drc)
# and Magic's full rules differ, the stricter value is drawn:
#   licon.14 / licon.9   poly contact to N / P diffusion     0.19 / 0.235
#   li.5                 0.08 of li around a licon on both sides of one
#                        direction and on two adjacent sides: pads grow
#                        0.08 all round
#   capm.11 (Magic)      unrelated metal3 to a MIM           1.34
# Run with $PYTHON_EXE; writes build/gds/olacount_core.gds and the datasheet
# picture doc/plots/core_layout.png.
import os

import klayout.db as db

from draw import CUT, VIA1, VIA23, Pen, picture

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = os.path.join(ROOT, "build", "gds", "olacount_core.gds")
PNG  = os.path.join(ROOT, "doc", "plots", "core_layout.png")

# ---- rules and sizes --------------------------------------------------------
SD     = 0.29    # diffusion past a gate for one licon: 0.055 + 0.17 + 0.065
ENDCAP = 0.13
PC_N   = 0.19
PC_P   = 0.235

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("olacount_core")
pen = Pen(top)
box, square, licon, poly_contact = pen.box, pen.square, pen.licon, pen.poly_contact
mcon, via1, via2, via3, label    = pen.mcon, pen.via1, pen.via2, pen.via3, pen.label


# ============================================================================
# Outline, rails and ties
# ============================================================================
WIDTH  = 19.05
HEIGHT = 8.65
box("edge", 0, 0, WIDTH, HEIGHT)

# substrate ties under the VSS rail
box("tap",  0.35, 0.20, 18.70, 0.54)
box("psdm", 0.225, 0.075, 18.825, 0.72)
box("li",   0.35, 0.205, 18.70, 0.535)
box("met1", 0.00, 0.14, WIDTH, 0.60)
for i in range(36):
    square("licon", 0.60 + 0.5 * i, 0.37, CUT)
    if i < 35:
        square("mcon", 0.85 + 0.5 * i, 0.37, CUT)

# nwell ties under the VDD rail
NTAP_Y = 8.29
box("nwell", 0.30, 6.55, WIDTH, HEIGHT)
box("tap",   0.55, NTAP_Y - 0.17, 18.75, NTAP_Y + 0.17)
box("nsdm",  0.425, NTAP_Y - 0.295, 18.875, NTAP_Y + 0.295)
box("li",    0.55, NTAP_Y - 0.165, 18.75, NTAP_Y + 0.165)
box("met1",  0.00, NTAP_Y - 0.22, WIDTH, NTAP_Y + 0.23)
for i in range(36):
    square("licon", 0.80 + 0.5 * i, NTAP_Y, CUT)
    if i < 35:
        square("mcon", 1.05 + 0.5 * i, NTAP_Y, CUT)

# n implant over every NMOS, p implant over the PMOS row
box("nsdm", 0.225, 0.72, 18.825, 6.35)
box("psdm", 0.475, 6.825, 18.965, 7.495)

# ============================================================================
# MDIS and MREP: five W 1 L 4 units, dummy | MDA | MREP | MDB | dummy
# ============================================================================
UNIT_W = 1.0
UNIT_L = 4.0
ROW_Y  = 0.90
GATE_Y = ROW_Y + SD
TOP_Y  = GATE_Y + UNIT_L + SD
S_Y    = ROW_Y + 0.15
D_Y    = TOP_Y - 0.15
UNITS  = {"D0": 1.0, "MDA": 2.6, "MREP": 4.2, "MDB": 5.8, "D1": 7.4}

for x in UNITS.values():
    box("diff", x, ROW_Y, x + UNIT_W, TOP_Y)
    for dx in (0.285, 0.715):
        licon(x + dx, S_Y, pad=False)
        licon(x + dx, D_Y, pad=False)
    box("li", x + 0.12, 0.535, x + 0.88, S_Y + 0.165)
    box("li", x + 0.12, D_Y - 0.165, x + 0.88, D_Y + 0.165)

# one poly for the three VB units, one for each dummy
box("poly", UNITS["MDA"] - ENDCAP, GATE_Y, UNITS["MDB"] + UNIT_W + ENDCAP, GATE_Y + UNIT_L)
box("poly", 0.56, GATE_Y, UNITS["D0"] + UNIT_W + ENDCAP, GATE_Y + UNIT_L)
box("poly", UNITS["D1"] - ENDCAP, GATE_Y, 8.84, GATE_Y + UNIT_L)

# dummies: gate, drain and source on VSS
poly_contact(0.725, 3.19)
poly_contact(8.675, 3.19)
box("li", 0.56, 0.535, 0.89, D_Y + 0.165)
box("li", 0.56, D_Y - 0.165, UNITS["D0"] + 0.88, D_Y + 0.165)
box("li", 8.51, 0.535, 8.84, D_Y + 0.165)
box("li", UNITS["D1"] + 0.12, D_Y - 0.165, 8.84, D_Y + 0.165)

# VB: gate contacts in the two gaps, joined to MREP's drain in li below the
# drain row, so that X passes over no VB wiring
VB_GAPS = (3.90, 5.50)
VB_Y    = 4.835
for x in VB_GAPS:
    poly_contact(x, VB_Y)
box("li", VB_GAPS[0] - 0.165, 3.50, VB_GAPS[0] + 0.165, VB_Y + 0.165)
box("li", VB_GAPS[0] - 0.165, VB_Y - 0.165, VB_GAPS[1] + 0.165, VB_Y + 0.165)
box("li", UNITS["MREP"] + 0.12, VB_Y - 0.165, UNITS["MREP"] + 0.88, D_Y + 0.165)
mcon(VB_GAPS[0], 3.685)
box("met1", 3.25, 3.54, 4.045, 3.83)
via1(3.45, 3.685)
box("met2", 0.115, 3.50, 3.61, 3.87)

# ============================================================================
# Steering pair over MREP: VDD | SW2 (P_N) | X | SW1 (P) | STORE
# ============================================================================
SW_W    = 0.42
SW_L    = 3.0
X_GAP   = 0.28
X_MID   = UNITS["MREP"] + UNIT_W / 2
SW2_X   = X_MID - X_GAP / 2 - SW_L
SW1_X   = X_MID + X_GAP / 2
PAIR_X0 = SW2_X - SD
PAIR_X1 = SW1_X + SW_L + SD
PAIR_Y  = 5.75
MID_Y   = PAIR_Y + SW_W / 2
GATE_CY = PAIR_Y + SW_W + PC_N + CUT / 2
VDD_END = PAIR_X0 + 0.145
ST_END  = PAIR_X1 - 0.145

box("diff", PAIR_X0, PAIR_Y, PAIR_X1, PAIR_Y + SW_W)
for x in (SW2_X, SW1_X):
    box("poly", x, PAIR_Y - ENDCAP, x + SW_L, GATE_CY + CUT / 2 + 0.08)
    poly_contact(x + SW_L / 2, GATE_CY)
    mcon(x + SW_L / 2, GATE_CY)
    via1(x + SW_L / 2, GATE_CY)
    box("met2", x + SW_L / 2 - 0.16, GATE_CY - 0.16, x + SW_L / 2 + 0.16, HEIGHT)
for x in (VDD_END, X_MID, ST_END):
    licon(x, MID_Y)
    mcon(x, MID_Y)

# X: one short met1 bar from the MDA and MDB drains, symmetric under SW2 and SW1
X_BAR = 5.615
for name in ("MDA", "MDB"):
    mcon(UNITS[name] + 0.5, D_Y)
    box("met1", UNITS[name] + 0.355, D_Y - 0.145, UNITS[name] + 0.645, X_BAR + 0.14)
box("met1", UNITS["MDA"] + 0.355, X_BAR, UNITS["MDB"] + 0.645, X_BAR + 0.14)
box("met1", X_MID - 0.145, X_BAR, X_MID + 0.145, MID_Y + 0.145)

# SW2 drain to the VDD ties in li, beside RPB's source
box("li", 0.585, MID_Y - 0.165, VDD_END + 0.165, MID_Y + 0.165)
box("li", 0.585, MID_Y - 0.165, 0.905, NTAP_Y)

# ============================================================================
# XCRN (W 2 L 2, gate on RST_N) and XRN (W 0.42 L 0.15), gates contacted
# low so that RST_N runs along the bottom, away from STORE
# ============================================================================
RN_BAR = 1.21
CRN_X  = 9.60
CRN_Y  = 1.60
CRN_GX = CRN_X + SD + 1.0
CRN_GY = CRN_Y - PC_N - CUT / 2
box("diff", CRN_X, CRN_Y, CRN_X + 2 * SD + 2.0, CRN_Y + 2.0)
box("poly", CRN_X + SD, CRN_GY - CUT / 2 - 0.08, CRN_X + SD + 2.0, CRN_Y + 2.0 + ENDCAP)
for x in (CRN_X + 0.145, CRN_X + SD + 2.0 + 0.145):
    for i in range(5):
        licon(x, CRN_Y + 0.15 + 0.35 * i, pad=False)
    box("li", x - 0.165, 0.535, x + 0.165, CRN_Y + 1.715)
poly_contact(CRN_GX, CRN_GY)
mcon(CRN_GX, CRN_GY)

# XRN: VSS | RST | RST_N along x, its gate contacted above
RN_X  = 13.00
RN_GX = RN_X + SD + 0.075
RN_GY = 1.42 + PC_N + 0.02 + CUT / 2
RN_S  = RN_X + 0.145
RN_D  = RN_X + 2 * SD + 0.15 - 0.145
box("diff", RN_X, 1.00, RN_X + 2 * SD + 0.15, 1.42)
box("poly", RN_X + SD, 1.00 - ENDCAP, RN_X + SD + 0.15, RN_GY)
poly_contact(RN_GX, RN_GY)
for x in (RN_S, RN_D):
    licon(x, RN_BAR, pad=False)
box("li", RN_S - 0.165, 0.535, RN_S + 0.085, RN_BAR + 0.165)
box("li", RN_D - 0.085, RN_BAR - 0.165, RN_D + 0.165, RN_BAR + 0.165)
mcon(RN_D, RN_BAR)
mcon(RN_GX, RN_GY)
via1(RN_GX, RN_GY)

# ============================================================================
# Reset PMOS: VDD | RPB | RPM | RPA | RST_N, then MRST VDD | gate | STORE
# ============================================================================
PMOS_Y  = 6.95
PMOS_W  = 0.42
PMOS_CY = PMOS_Y + PMOS_W / 2
PU_L    = 8.0
RPB_X   = 0.60 + SD
RPA_X   = RPB_X + PU_L + 0.28
PU_X1   = RPA_X + PU_L + SD
PG_Y    = PMOS_Y + PMOS_W + PC_P + 0.015 + CUT / 2
RN_END  = PU_X1 - 0.145

box("diff", 0.60, PMOS_Y, PU_X1, PMOS_Y + PMOS_W)
for x in (RPB_X, RPA_X):
    box("poly", x, PMOS_Y - ENDCAP, x + PU_L, PG_Y + CUT / 2 + 0.08)
    poly_contact(x + PU_L / 2, PG_Y)
    mcon(x + PU_L / 2, PG_Y)
licon(0.745, PMOS_CY)

MRST_X = 17.76
MRST_S = MRST_X + 0.145
MRST_D = MRST_X + 2 * SD + 0.5 - 0.145
box("diff", MRST_X, PMOS_Y, MRST_X + 2 * SD + 0.5, PMOS_Y + PMOS_W)
box("poly", MRST_X + SD, PMOS_Y - ENDCAP, MRST_X + SD + 0.5, PG_Y + CUT / 2 + 0.08)
poly_contact(MRST_X + SD + 0.25, PG_Y)
for x in (MRST_S, MRST_D):
    licon(x, PMOS_CY)
    mcon(x, PMOS_CY)
box("met1", MRST_S - 0.145, PMOS_CY - 0.145, MRST_S + 0.145, NTAP_Y)

# ============================================================================
# Nets across the cell
# ============================================================================
# RST: pull-up gates, XRN gate, port at the top edge
RST_X = RN_GX
box("met1", RPB_X + PU_L / 2 - 0.145, PG_Y - 0.145, RST_X + 0.16, PG_Y + 0.145)
via1(RST_X, PG_Y)
box("met2", RST_X - 0.17, RN_GY - 0.16, RST_X + 0.17, HEIGHT)

# RST_N: RPA drain in li to MRST's gate; in metal left over RPA, then down
# across STORE once, 2.6 um from its rise to MRST, to XRN and XCRN
RN_DOWN = 15.80
licon(RN_END, PMOS_CY)
mcon(RN_END, PMOS_CY)
box("li", RN_END - 0.165, PMOS_CY - 0.165, RN_END + 0.165, PG_Y + 0.165)
box("li", RN_END - 0.165, PG_Y - 0.165, MRST_X + SD + 0.415, PG_Y + 0.165)
box("met1", RN_DOWN - 0.16, PMOS_CY - 0.145, RN_END + 0.145, PMOS_CY + 0.145)
via1(RN_DOWN, PMOS_CY)
box("met2", RN_DOWN - 0.16, RN_BAR - 0.16, RN_DOWN + 0.16, PMOS_CY + 0.16)
via1(RN_DOWN, RN_BAR)
box("met1", CRN_GX - 0.145, RN_BAR - 0.15, RN_DOWN + 0.16, RN_BAR + 0.15)

# STORE: SW1 drain to MRST's drain and the C_S island, midway between the
# pull-ups' RST gates and the RST_N bar
STORE_Y = 5.30
box("met1", ST_END - 0.145, STORE_Y - 0.16, ST_END + 0.145, MID_Y + 0.145)
box("met1", ST_END - 0.145, STORE_Y - 0.16, 18.935, STORE_Y + 0.16)
box("met1", MRST_D - 0.145, STORE_Y - 0.16, MRST_D + 0.145, PMOS_CY + 0.145)
via1(18.75, STORE_Y)
box("met2", 18.565, STORE_Y - 0.16, 18.935, 5.685)
via2(18.75, 5.50)

# ============================================================================
# MIM: CB (7 x 7, VB) and C_S (four 3 x 3 units, STORE) on one VSS plate
# ============================================================================
CAPM_Y = 1.00
CB_X   = 1.94
CS_X   = (9.94, 13.94)
CS_Y   = (CAPM_Y, CAPM_Y + 4.0)
CB_MID = CAPM_Y + 3.5

box("met3", 1.80, 0.10, 17.08, CAPM_Y + 7.14)
box("capm", CB_X, CAPM_Y, CB_X + 7.0, CAPM_Y + 7.0)
for x in CS_X:
    for y in CS_Y:
        box("capm", x, y, x + 3.0, y + 3.0)

# Top plates: one narrow met4 bar through a row of via3 along each row of
# units. Magic counts met4 over the bottom plate as wiring even where the
# capm lies between them, so a full met4 plate would add about 3 fF to C_S
# that is not there.
for i in range(8):
    square("via3", CB_X + 0.7 + 0.8 * i, CB_MID, VIA23)
box("met4", 0.0, CB_MID - 0.2, CB_X + 6.465, CB_MID + 0.2)
for y in CS_Y:
    for x in CS_X:
        for dx in (0.9, 1.5, 2.1):
            square("via3", x + dx, y + 1.5, VIA23)
box("met4", CS_X[0] + 0.735, CS_Y[0] + 1.3, CS_X[1] + 2.265, CS_Y[0] + 1.7)
box("met4", CS_X[0] + 0.735, CS_Y[1] + 1.3, WIDTH, CS_Y[1] + 1.7)
box("met4", 13.24, CS_Y[0] + 1.3, 13.64, CS_Y[1] + 1.7)

# bottom plate down to the VSS rail
box("met2", 1.85, 0.16, 17.03, 0.54)
for i in range(25):
    square("via2", 2.10 + 0.6 * i, 0.35, VIA23)
    square("via", 2.40 + 0.6 * i, 0.35, VIA1)

# islands where the top plates come down
box("met3", 0.0, 3.35, 0.55, 4.75)
via2(0.30, 3.685)
via3(0.275, CB_MID)
box("met3", 18.45, 5.20, WIDTH, 6.80)
via3(18.75, CS_Y[1] + 1.5)

# ============================================================================
# Labels
# ============================================================================
label("VSS",   "met1", 0.30, 0.37)
label("VDD",   "met1", 0.30, NTAP_Y)
label("VB",    "met2", 0.30, 3.685)
label("STORE", "met2", 18.75, STORE_Y)
label("P_N",   "met2", SW2_X + SW_L / 2, HEIGHT - 0.15)
label("P",     "met2", SW1_X + SW_L / 2, HEIGHT - 0.15)
label("RST",   "met2", RST_X, HEIGHT - 0.15)
label("X",     "met1", UNITS["MDA"] + 1.0, X_BAR + 0.07, port=False)
label("RST_N", "met1", 14.60, RN_BAR, port=False)

# ============================================================================
# Write GDS and picture
# ============================================================================
os.makedirs(os.path.dirname(GDS), exist_ok=True)
os.makedirs(os.path.dirname(PNG), exist_ok=True)
layout.write(GDS)

picture(GDS, PNG, (-0.6, -0.4, WIDTH + 1.6, HEIGHT + 0.4), (800, 360))
print(f"wrote {GDS} and {PNG}")
