# ----------------------------------------------------------------------------
# olacount_column.py    drawn OLACOUNT shared column, SKY130
# ----------------------------------------------------------------------------
# Rectangles only, in um on a 5 nm grid (layout/draw.py). Where the kit's
# KLayout deck and Magic's full rules differ, the stricter value is drawn:
#   capm.11 (Magic)      unrelated metal3 to a MIM                 1.34
#   capm.2b / capm.4     bottom plates apart, capm round a via3    1.2 / 0.14
#   rpm (Magic)          poly resistor to N diffusion / poly       0.785 / 0.66
# Run with $PYTHON_EXE; writes build/gds/olacount_column.gds and the
# datasheet picture doc/plots/column_layout.png.
#
# The block sits under an array column: COL arrives on metal5 from the top
# edge at the tile's x, and the rails run on into the next column. The MIM
# array covers the whole block; the devices lie under it, so that N, on the
# top plates, is shielded from them by the bottom plates.
#
# The poly resistors are drawn as the kit's fixed layouts draw them, cut into
# series segments that fit the block: RZ in two of L 20, RC in four of
# L 8.75. LVS merges series resistors; each cut adds one end resistance.
import os

import klayout.db as db

from draw import CUT, Pen, picture

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = os.path.join(ROOT, "build", "gds", "olacount_column.gds")
PNG  = os.path.join(ROOT, "doc", "plots", "column_layout.png")

# ---- rules and sizes --------------------------------------------------------
ENDCAP = 0.13
TO_CUT = 0.14    # gate edge to licon centre: 0.055 + 0.085
END_SD = 0.29    # end strip: 0.055 + 0.17 + 0.065
MID_SD = 0.28    # strip between two gates: 0.055 + 0.17 + 0.055
PC_N   = 0.19 + CUT / 2
PC_P   = 0.235 + CUT / 2
HALF   = CUT / 2

WIDTH  = 30.00
HEIGHT = 26.50

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("olacount_column")
pen = Pen(top)
box, square, licon, poly_contact = pen.box, pen.square, pen.licon, pen.poly_contact
mcon, via1, via2, via3, via4     = pen.mcon, pen.via1, pen.via2, pen.via3, pen.via4
label = pen.label


def span(y0, y1, pitch=0.5):
    """Contact centres from y0 to y1, at most pitch apart."""
    count = max(1, round((y1 - y0) / pitch) + 1)
    if count == 1:
        return [y0]
    step = (y1 - y0) / (count - 1)
    return [round((y0 + i * step) * 200) / 200 for i in range(count)]


def strip(x, ys, li=(None, None)):
    """Licons on a diffusion strip at x, with a 0.33 li pad from li[0] to li[1]."""
    for y in ys:
        square("licon", x, y, CUT)
    y0 = ys[0] - HALF - 0.08 if li[0] is None else li[0]
    y1 = ys[-1] + HALF + 0.08 if li[1] is None else li[1]
    box("li", x - 0.165, y0, x + 0.165, y1)


def strap(x, ys, y0=None, y1=None):
    """Mcons over a strip and a met1 strap along it."""
    for y in ys:
        square("mcon", x, y, CUT)
    y0 = ys[0] - HALF - 0.06 if y0 is None else y0
    y1 = ys[-1] + HALF + 0.06 if y1 is None else y1
    box("met1", x - 0.145, y0, x + 0.145, y1)


def narrow_li(x, y0, y1):
    """li exactly a licon wide at x, from y0 to y1."""
    box("li", x - HALF, y0, x + HALF, y1)


def finger_row(x0, lengths):
    """Gate x ranges and strip centres of a row of gates sharing diffusion."""
    gates, centres = [], []
    x = x0 + END_SD
    for i, length in enumerate(lengths):
        centres.append(x - TO_CUT)
        gates.append((x, x + length))
        x += length + (MID_SD if i < len(lengths) - 1 else 0.0)
    centres.append(x + TO_CUT)
    return gates, centres, x + END_SD


def resistor(xs, y0, length, implant):
    """Upright poly resistor bars at xs, each of body length, heads at both ends."""
    y1 = y0 + length + 4.16
    for x in xs:
        box("poly",    x - 0.175, y0, x + 0.175, y1)
        box("polyres", x - 0.175, y0 + 2.08, x + 0.175, y1 - 2.08)
        for head in (y0, y1 - 2.16):
            box("li", x - 0.175, head, x + 0.175, head + 2.16)
        box("licon", x - 0.095, y0 + 0.08, x + 0.095, y0 + 2.08)
        box("licon", x - 0.095, y1 - 2.08, x + 0.095, y1 - 0.08)
    box(implant, xs[0] - 0.635, y0 - 0.20, xs[-1] + 0.635, y1 + 0.20)
    box("npc",   xs[0] - 0.270, y0 - 0.095, xs[-1] + 0.270, y1 + 0.095)
    box("psdm",  xs[0] - 0.285, y0 - 0.11, xs[-1] + 0.285, y1 + 0.11)
    return y1


# ============================================================================
# Outline, rails and ties
# ============================================================================
box("edge", 0, 0, WIDTH, HEIGHT)

# VSS along the bottom edge, over substrate ties; the p implant runs to the
# edges and merges with the next column's
box("met1", 0.00, 0.00, WIDTH, 0.60)
box("tap",  0.30, 0.20, WIDTH - 0.30, 0.54)
box("psdm", 0.00, 0.075, WIDTH, 0.665)
box("li",   0.30, 0.205, WIDTH - 0.30, 0.535)
for i in range(58):
    square("licon", 0.55 + 0.5 * i, 0.37, CUT)
    square("mcon",  0.80 + 0.5 * i, 0.37, CUT)

# VDD above it, over the n-well ties of the PMOS row
VDD_Y = 1.20
box("met1",  0.00, VDD_Y - 0.25, WIDTH, VDD_Y + 0.25)
box("nwell", 3.30, 0.80, 26.40, 6.45)
box("tap",   3.60, VDD_Y - 0.17, 26.10, VDD_Y + 0.17)
box("nsdm",  3.475, VDD_Y - 0.295, 26.225, VDD_Y + 0.295)
box("li",    3.60, VDD_Y - 0.165, 26.10, VDD_Y + 0.165)
for i in range(45):
    square("licon", 3.85 + 0.5 * i, VDD_Y, CUT)
    if i < 44:
        square("mcon", 4.10 + 0.5 * i, VDD_Y, CUT)

# VSS over the bias rows, over substrate ties; a met2 strap at the right
# edge joins it to the bottom rail
TIE_Y = 17.27
box("met1", 0.00, TIE_Y - 0.30, WIDTH, TIE_Y + 0.30)
box("tap",  4.00, TIE_Y - 0.17, 26.60, TIE_Y + 0.17)
box("psdm", 3.875, TIE_Y - 0.295, 26.725, TIE_Y + 0.295)
box("li",   4.00, TIE_Y - 0.165, 26.60, TIE_Y + 0.165)
for i in range(45):
    square("licon", 4.25 + 0.5 * i, TIE_Y, CUT)
    if i < 44:
        square("mcon", 4.50 + 0.5 * i, TIE_Y, CUT)
via1(29.60, 0.30)
via1(29.60, TIE_Y)
box("met2", 29.44, 0.14, 29.76, TIE_Y + 0.16)

# ============================================================================
# MIM array: C1 C2 C1 over C1 C2 C1, and the three CC units below
# ============================================================================
# Nine units of 6.9 um, 1.5 um apart: a C1 unit on COL's plate lies 1.36 um
# from the metal3 of C2's plate on OUT, so capm.11 holds between the plates.
UNIT   = 6.90
COLS   = (3.15, 11.55, 19.95)
ROWS   = (1.00, 9.40, 17.80)
RIM    = 0.14
for x in COLS:
    for y in ROWS:
        box("capm", x, y, x + UNIT, y + UNIT)

# bottom plates: OUT under CC and C2 (a T), COL under the C1 units, each
# with a tab to the top margin where COL comes down from metal5
TAB_TOP = HEIGHT - 0.34
box("met3", COLS[0] - RIM, ROWS[0] - RIM, COLS[2] + UNIT + RIM, ROWS[0] + UNIT + RIM)
box("met3", COLS[1] - RIM, ROWS[0] + UNIT, COLS[1] + UNIT + RIM, ROWS[2] + UNIT + RIM)
for x in (COLS[0], COLS[2]):
    box("met3", x - RIM, ROWS[1] - RIM, x + UNIT + RIM, TAB_TOP)

# top plates: a narrow met4 bar through a row of via3 in each unit. Magic
# counts met4 over the bottom plate as wiring even where the capm lies
# between them, so a full met4 plate would add about 3 fF that is not there.
VIA_DX = (-1.2, -0.6, 0.0, 0.6, 1.2)
for y in ROWS:
    for x in COLS:
        for dx in VIA_DX:
            square("via3", x + UNIT / 2 + dx, y + UNIT / 2, 0.20)

# N's bars run across every C1 and C2 plate from edge to edge, so that what
# Magic counts of them splits 4:2 like the units and C1/C2 stays 2
BAR_X1 = COLS[2] + UNIT + RIM + 0.20
N_X    = 1.00
for y in ROWS[1:]:
    box("met4", N_X - 0.20, y + UNIT / 2 - 0.20, BAR_X1, y + UNIT / 2 + 0.20)
box("met4", N_X - 0.20, ROWS[1] + UNIT / 2 - 0.20, N_X + 0.20, ROWS[2] + UNIT / 2 + 0.20)
CZ_X = 29.00
box("met4", COLS[0] + UNIT / 2 - 1.365, ROWS[0] + UNIT / 2 - 0.20, CZ_X + 0.20, ROWS[0] + UNIT / 2 + 0.20)

# COL: metal5 from the top edge, via4 onto a met4 bar along the tabs. The
# metal5 pad is 3.2 um wide, so that it has metal5's 4 um2 and still ends
# above the MIMs.
COL_X, COL_Y = 17.80, HEIGHT - 0.75
box("met5", COL_X - 1.60, HEIGHT - 1.60, COL_X + 1.60, HEIGHT)
via4(COL_X, COL_Y)
box("met4", COLS[0] + 0.25, COL_Y - 0.30, COLS[2] + UNIT - 0.25, COL_Y + 0.30)
for x0 in (COLS[0], COLS[2]):
    for i in range(11):
        square("via3", x0 + 0.45 + 0.6 * i, COL_Y, 0.20)

# ============================================================================
# PMOS row: XIP and XSW, then the LVT load and M5
# ============================================================================
P_Y0, P_W = 1.90, 4.00
P_YS      = span(P_Y0 + 0.25, P_Y0 + P_W - 0.25)
P_BAR     = P_Y0 + P_W + PC_P      # gate bars above the row

# load M3/M4: dummy A B B A dummy, every gate on D1
LOAD_L = (2.0,) * 6
load_gates, load_c, load_x1 = finger_row(6.10, LOAD_L)
LOAD_NETS = ("D1", "D1", "VDD", "X", "VDD", "D1", "D1")
box("diff", 6.10, P_Y0, load_x1, P_Y0 + P_W)
for g0, g1 in load_gates:
    box("poly", g0, P_Y0 - ENDCAP, g1, P_BAR + 0.165)
    poly_contact((g0 + g1) / 2, P_BAR)
box("poly", load_gates[0][0], P_BAR - 0.165, load_gates[-1][1], P_BAR + 0.165)
box("li", load_c[0] - 0.165, P_BAR - 0.165, load_c[-1] + 0.165, P_BAR + 0.165)

# M5: VDD OUT VDD OUT VDD, gates on X
M5_L = (1.0,) * 4
m5_gates, m5_c, m5_x1 = finger_row(20.60, M5_L)
M5_NETS = ("VDD", "OUT", "VDD", "OUT", "VDD")
box("diff", 20.60, P_Y0, m5_x1, P_Y0 + P_W)
for g0, g1 in m5_gates:
    box("poly", g0, P_Y0 - ENDCAP, g1, P_BAR + 0.165)
    poly_contact((g0 + g1) / 2, P_BAR)
box("poly", m5_gates[0][0], P_BAR - 0.165, m5_gates[-1][1], P_BAR + 0.165)
X_END = 26.30
M5_GX = (m5_gates[0][0] + m5_gates[0][1]) / 2
box("li", M5_GX - 0.165, P_BAR - 0.165, X_END + 0.165, P_BAR + 0.165)

for x, net in list(zip(load_c, LOAD_NETS)) + list(zip(m5_c, M5_NETS)):
    if net == "D1":
        strip(x, P_YS, li=(None, P_BAR))
    elif net == "VDD":
        strip(x, P_YS, li=(VDD_Y, None))
    else:
        strip(x, P_YS)

box("psdm", 6.10 - 0.125, P_Y0 - 0.125, m5_x1 + 0.125, P_Y0 + P_W + 0.125)
box("lvtn", 5.92, P_Y0 - 0.30, 26.20, 6.45)

# M5's drains to OUT: a met2 bar into the row0 gap, the OUT port below it
OUT_X, OUT_Y = 19.20, 3.80
for x, net in zip(m5_c, M5_NETS):
    if net == "OUT":
        strap(x, P_YS)
        via1(x, OUT_Y)
box("met2", OUT_X - 0.16, OUT_Y - 0.16, m5_c[3] + 0.16, OUT_Y + 0.16)
via2(OUT_X, OUT_Y)
box("met2", OUT_X - 0.15, 0.00, OUT_X + 0.15, OUT_Y)

# ============================================================================
# Clamp corner: XIN, XIP (CLAMP -> CLAMP_N) and XSW (NS to OUT)
# ============================================================================
# Contacts on either side of an L 0.15 gate sit 0.44 apart, too close for
# two li pads: their li is cut to the licon's width.
S_W, S_L = 0.42, 0.15
SMALL    = 2 * END_SD + S_L
IN_X, IP_X, SW_X = 1.60, 3.70, 3.70
INV_Y, SW_Y      = 2.30, 4.10
INV_CY, SW_CY    = INV_Y + S_W / 2, SW_Y + S_W / 2
CLAMP_Y          = INV_Y + S_W + PC_P
SW_G             = SW_Y - PC_P

for x, y in ((IN_X, INV_Y), (IP_X, INV_Y), (SW_X, SW_Y)):
    box("diff", x, y, x + SMALL, y + S_W)
    licon(x + 0.145, y + S_W / 2, pad=False)
    licon(x + SMALL - 0.145, y + S_W / 2, pad=False)
box("nsdm", IN_X - 0.125, INV_Y - 0.125, IN_X + SMALL + 0.125, INV_Y + S_W + 0.125)
box("psdm", IP_X - 0.125, INV_Y - 0.125, IP_X + SMALL + 0.125, SW_Y + S_W + 0.125)

# gates: the inverter's two contacted above on one CLAMP li bar, XSW's below
for x in (IN_X, IP_X):
    box("poly", x + END_SD, INV_Y - ENDCAP, x + END_SD + S_L, CLAMP_Y)
    poly_contact(x + END_SD + S_L / 2, CLAMP_Y)
box("li", IN_X + END_SD + S_L / 2 - 0.165, CLAMP_Y - 0.165, IP_X + END_SD + S_L / 2 + 0.165, CLAMP_Y + 0.165)
box("poly", SW_X + END_SD, SW_G, SW_X + END_SD + S_L, SW_Y + S_W + ENDCAP)
poly_contact(SW_X + END_SD + S_L / 2, SW_G)

# sources: XIN to the VSS ties, XIP to the VDD ties, in li under the rails
narrow_li(IN_X + 0.145, 0.40, INV_CY + HALF + 0.08)
narrow_li(IP_X + 0.145, VDD_Y, INV_CY + HALF + 0.08)

# CLAMP_N: both drains on a met1 bar, up to XSW's gate
IN_D, IP_D = IN_X + SMALL - 0.145, IP_X + SMALL - 0.145
for x in (IN_D, IP_D):
    narrow_li(x, INV_CY - HALF - 0.08, INV_CY + HALF + 0.08)
    square("mcon", x, INV_CY, CUT)
box("met1", IN_D - 0.145, INV_CY - 0.115, IP_D + 0.06 + HALF, INV_CY + 0.115)
square("mcon", SW_X + END_SD + S_L / 2, SW_G, CUT)
box("met1", SW_X + END_SD + S_L / 2 - 0.145, INV_CY - 0.115, IP_D + 0.06 + HALF, SW_G + 0.145)

# CLAMP port
CLAMP_X = 3.00
mcon(CLAMP_X, CLAMP_Y)
via1(CLAMP_X, CLAMP_Y)
box("met2", CLAMP_X - 0.15, 0.00, CLAMP_X + 0.15, CLAMP_Y + 0.16)

# XSW: NS (left) up on met2 to RC; OUT (right) over to a tab of the OUT plate
NS_X, SWO_X = SW_X + 0.145, SW_X + SMALL - 0.145
NS_UP = SW_CY + 0.54
narrow_li(NS_X, SW_CY - HALF - 0.08, NS_UP + HALF + 0.08)
square("mcon", NS_X, NS_UP, CUT)
via1(NS_X, NS_UP)
narrow_li(SWO_X, SW_CY - HALF - 0.08, SW_CY + HALF + 0.08)
square("mcon", SWO_X, SW_CY, CUT)
via1(SWO_X, SW_CY)
OUT_TAB_X = 2.70
box("met2", OUT_TAB_X - 0.185, SW_CY - 0.16, SWO_X + 0.16, SW_CY + 0.16)
via2(OUT_TAB_X, SW_CY)
box("met3", 2.30, SW_CY - 0.70, COLS[0] - RIM, SW_CY + 0.80)

# ============================================================================
# Input pair: dummy A A B B B B A A dummy, tail strips at the ends
# ============================================================================
N_Y0, N_W = 7.05, 4.00
N_YS      = span(N_Y0 + 0.25, N_Y0 + N_W - 0.25)
N_BAR     = N_Y0 + N_W + PC_N      # A gates (N) above
VREF_BAR  = N_Y0 - PC_N            # B gates (VREF) below
PAIR_L    = (1.0,) * 10
PAIR_G    = ("DUM", "A", "A", "B", "B", "B", "B", "A", "A", "DUM")
PAIR_NETS = ("TAIL", "TAIL", "D1", "TAIL", "X", "TAIL", "X", "TAIL", "D1", "TAIL", "TAIL")
pair_gates, pair_c, pair_x1 = finger_row(6.50, PAIR_L)
box("diff", 6.50, N_Y0, pair_x1, N_Y0 + N_W)
box("nsdm", 6.50 - 0.125, N_Y0 - 0.125, pair_x1 + 0.125, N_Y0 + N_W + 0.125)

for (g0, g1), kind in zip(pair_gates, PAIR_G):
    gx = (g0 + g1) / 2
    if kind == "A":
        box("poly", g0, N_Y0 - ENDCAP, g1, N_BAR + 0.165)
        poly_contact(gx, N_BAR)
    else:
        box("poly", g0, VREF_BAR - 0.165, g1, N_Y0 + N_W + ENDCAP)
        poly_contact(gx, VREF_BAR)
a_x = [(g0 + g1) / 2 for (g0, g1), k in zip(pair_gates, PAIR_G) if k == "A"]
b_x = [(g0 + g1) / 2 for (g0, g1), k in zip(pair_gates, PAIR_G) if k == "B"]
box("li", b_x[0] - 0.165, VREF_BAR - 0.165, b_x[-1] + 0.165, VREF_BAR + 0.165)

# one npc over the load's and the pair's gate contacts, 0.185 apart
box("npc", 6.10, P_BAR - 0.185, X_END + 0.20, VREF_BAR + 0.185)

# dummies: gate and both strips on TAIL
box("li", pair_c[0] - 0.165, VREF_BAR - 0.165, pair_c[1] + 0.165, VREF_BAR + 0.165)
box("li", pair_c[-2] - 0.165, VREF_BAR - 0.165, pair_c[-1] + 0.165, VREF_BAR + 0.165)

TAIL_Y = 9.10
for i, (x, net) in enumerate(zip(pair_c, PAIR_NETS)):
    if net == "TAIL":
        beside_dummy = i in (0, 1, len(pair_c) - 2, len(pair_c) - 1)
        strip(x, N_YS, li=(VREF_BAR - 0.165 if beside_dummy else None, None))
        strap(x, N_YS)
        via1(x, TAIL_Y)
    else:
        strip(x, N_YS)
box("met2", pair_c[0] - 0.16, TAIL_Y - 0.16, pair_c[-1] + 0.16, TAIL_Y + 0.16)

# D1: pair drains straight down onto the load's gate bar
for x, net in zip(pair_c, PAIR_NETS):
    if net == "D1":
        strap(x, N_YS, y0=P_BAR - HALF - 0.06)
        square("mcon", x, P_BAR, CUT)

# X: pair drains and the load's X strip on a met1 bar, then met2 to M5's gate
X_BAR = 6.65
x_pair = [x for x, net in zip(pair_c, PAIR_NETS) if net == "X"]
for x in x_pair:
    strap(x, N_YS, y0=X_BAR - 0.15)
x_load = load_c[LOAD_NETS.index("X")]
strap(x_load, P_YS, y1=X_BAR + 0.15)
box("met1", x_pair[0] - 0.145, X_BAR - 0.15, x_pair[-1] + 0.145, X_BAR + 0.15)
via1(x_pair[-1], X_BAR)
box("met2", x_pair[-1] - 0.16, X_BAR - 0.16, M5_GX + 0.16, X_BAR + 0.16)
via1(M5_GX, X_BAR)
square("mcon", M5_GX, P_BAR, CUT)
box("met1", M5_GX - 0.145, P_BAR - 0.145, M5_GX + 0.145, X_BAR + 0.16)

# VREF: down to the bottom edge on met2
VREF_X = 11.30
mcon(VREF_X, VREF_BAR)
via1(VREF_X, VREF_BAR)
box("met2", VREF_X - 0.15, 0.00, VREF_X + 0.15, VREF_BAR + 0.16)

# N: the A gates' li bar runs left to RC's N head
box("li", 0.725, N_BAR - 0.165, a_x[-1] + 0.165, N_BAR + 0.165)

# ============================================================================
# Bias mirrors: W 2 L 2 units, each its own island, two rows on one gate
# ============================================================================
# Upper row: six output-sink units on OUT between dummies. Lower row: the
# diode, three tail units and the follower's sink; the spare slot is a
# dummy with every terminal on IBIAS, since its gate is the unit's above.
B_X0, B_PITCH = 4.00, 2.85
BA_Y, BB_Y    = 12.20, 14.75
B_W           = 2.00
IB_Y          = BA_Y + B_W + PC_N
BA_YS         = span(BA_Y + 0.20, BA_Y + B_W - 0.30)
BB_YS         = span(BB_Y + 0.25, BB_Y + B_W - 0.25)
ROW_A = ("DUM", "DUM", "TAIL", "TAIL", "IBIAS", "TAIL", "COL", "DUM")
box("nsdm", B_X0 - 0.125, BA_Y - 0.125, B_X0 + 7 * B_PITCH + 2.58 + 0.125, BB_Y + B_W + 0.125)

OUT_BUS, TAIL_BUS, COL_BUS = 15.90, 13.50, 12.70
tails, outs = [], []
for k in range(8):
    x = B_X0 + k * B_PITCH
    s_x, d_x = x + 0.15, x + 2.43
    box("diff", x, BA_Y, x + 2.58, BA_Y + B_W)
    box("diff", x, BB_Y, x + 2.58, BB_Y + B_W)
    box("poly", x + 0.29, BA_Y - ENDCAP, x + 2.29, BB_Y + B_W + ENDCAP)
    poly_contact(x + 1.29, IB_Y)

    if k in (0, 7):
        # end dummies: gate, drains and sources on VSS in li
        for sx in (s_x, d_x):
            strip(sx, BA_YS, li=(BA_YS[0] - 0.165, TIE_Y))
            for y in BB_YS:
                square("licon", sx, y, CUT)
        tie = s_x if k == 0 else d_x
        box("li", min(tie, x + 1.29) - 0.165, IB_Y - 0.165, max(tie, x + 1.29) + 0.165, IB_Y + 0.165)
        continue

    # sources: upper row up to the ties in li, lower row up to it in met1
    strip(s_x, BB_YS, li=(None, TIE_Y))
    if ROW_A[k] == "DUM":
        strip(s_x, BA_YS, li=(11.66, None))
    else:
        strip(s_x, BA_YS)
        strap(s_x, BA_YS + BB_YS)

    # upper drains: output sinks on OUT
    strip(d_x, BB_YS)
    strap(d_x, BB_YS)
    via1(d_x, OUT_BUS)
    outs.append(d_x)

    # lower drains
    kind = ROW_A[k]
    if kind == "DUM":
        strip(d_x, BA_YS, li=(11.66, IB_Y))
        box("li", s_x - 0.165, 11.66, d_x + 0.165, 11.99)
    elif kind == "IBIAS":
        strip(d_x, BA_YS, li=(None, IB_Y))
    else:
        strip(d_x, BA_YS)
        strap(d_x, BA_YS)
        via1(d_x, TAIL_BUS if kind == "TAIL" else COL_BUS)
        if kind == "TAIL":
            tails.append(d_x)
        else:
            sink_x = d_x

# IBIAS: one li bar over the gate contacts, out to the bottom edge on met2
IB_X0 = B_X0 + B_PITCH + 1.29
IB_X1 = B_X0 + 6 * B_PITCH + 1.29
IBIAS_X = 27.00
box("li", IB_X0 - 0.165, IB_Y - 0.165, IB_X1 + 0.165, IB_Y + 0.165)
square("mcon", IB_X1, IB_Y, CUT)
box("met1", IB_X1 - 0.145, IB_Y - 0.145, IBIAS_X + 0.16, IB_Y + 0.145)
via1(IBIAS_X, IB_Y)
box("met2", IBIAS_X - 0.15, 0.00, IBIAS_X + 0.15, IB_Y + 0.16)

# TAIL bus, down to the pair's tail bar
box("met2", tails[0] - 0.16, TAIL_BUS - 0.16, tails[-1] + 0.16, TAIL_BUS + 0.16)
box("met2", tails[0] - 0.16, TAIL_Y - 0.16, tails[0] + 0.16, TAIL_BUS + 0.16)

# OUT bus, up to the C2 plate between the two C2 units
PLATE_Y = 17.05
box("met2", outs[0] - 0.16, OUT_BUS - 0.16, outs[-1] + 0.16, OUT_BUS + 0.16)
box("met2", 14.84, OUT_BUS - 0.16, 15.16, PLATE_Y + 0.16)
via2(15.00, PLATE_Y)

# COL: the sink's drain across and up to C1's right plate
COL_PX = 26.50
box("met2", sink_x - 0.16, COL_BUS - 0.16, COL_PX + 0.15, COL_BUS + 0.16)
box("met2", COL_PX - 0.15, COL_BUS - 0.16, COL_PX + 0.15, PLATE_Y + 0.16)
via2(COL_PX, PLATE_Y)

# ============================================================================
# RC: four L 8.75 segments up the left margin, N and NS heads at the bottom
# ============================================================================
RC_X  = (0.90, 1.60, 2.30, 3.00)
RC_Y0 = 11.90
rc_y1 = resistor(RC_X, RC_Y0, 8.75, "urpm")
box("li", RC_X[0] - 0.175, rc_y1 - 2.16, RC_X[1] + 0.175, rc_y1)
box("li", RC_X[1] - 0.175, RC_Y0, RC_X[2] + 0.175, RC_Y0 + 2.16)
box("li", RC_X[2] - 0.175, rc_y1 - 2.16, RC_X[3] + 0.175, rc_y1)

# N: the A gates' bar up into the N head, so that N stays in the corner;
# the head up to the N island, 1.4 um from the C1 units (capm.11)
box("li", RC_X[0] - 0.175, N_BAR - 0.165, RC_X[0] + 0.175, RC_Y0)
HEAD_Y = RC_Y0 + 0.50
mcon(RC_X[0], HEAD_Y)
via1(RC_X[0], HEAD_Y)
box("met2", RC_X[0] - 0.16, HEAD_Y - 0.16, RC_X[0] + 0.16, 13.235)
via2(RC_X[0], 13.05)
box("met3", 0.30, 12.00, 1.75, 14.00)
via3(N_X, 13.60)

# NS: XSW's source up the gap left of the bias rows to the NS head
mcon(RC_X[3], HEAD_Y)
via1(RC_X[3], HEAD_Y)
box("met2", RC_X[3] - 0.16, HEAD_Y - 0.16, NS_X + 0.16, HEAD_Y + 0.16)
box("met2", NS_X - 0.16, NS_UP - 0.16, NS_X + 0.16, HEAD_Y + 0.16)

# ============================================================================
# RZ: two L 20 segments up the right margin, X and CZ heads at the bottom
# ============================================================================
RZ_X  = (27.80, 28.80)
RZ_Y0 = 1.70
rz_y1 = resistor(RZ_X, RZ_Y0, 20.0, "rpm")
box("li", RZ_X[0] - 0.175, rz_y1 - 2.16, RZ_X[1] + 0.175, rz_y1)

# X: M5's gate bar to the X head
square("mcon", X_END, P_BAR, CUT)
box("met1", X_END - 0.145, P_BAR - 0.145, RZ_X[0] + 0.145, P_BAR + 0.145)
box("met1", RZ_X[0] - 0.145, 2.75, RZ_X[0] + 0.145, P_BAR + 0.145)
for y in (2.90, 3.40):
    square("mcon", RZ_X[0], y, CUT)

# CZ: the CZ head up to its island and the CC bar
CZ_HEAD = RZ_Y0 + 0.40
mcon(RZ_X[1], CZ_HEAD)
via1(RZ_X[1], CZ_HEAD)
box("met2", RZ_X[1] - 0.16, CZ_HEAD - 0.16, RZ_X[1] + 0.16, 2.785)
via2(RZ_X[1], 2.60)
box("met3", 28.30, 1.90, 29.70, 3.90)
via3(CZ_X, 3.45)
box("met4", CZ_X - 0.20, 3.25, CZ_X + 0.20, ROWS[0] + UNIT / 2 + 0.20)

# ============================================================================
# Labels
# ============================================================================
label("VSS",   "met1", 29.00, 0.30)
label("VDD",   "met1", 29.00, VDD_Y)
label("CLAMP", "met2", CLAMP_X, 0.15)
label("VREF",  "met2", VREF_X, 0.15)
label("OUT",   "met2", OUT_X, 0.15)
label("IBIAS", "met2", IBIAS_X, 0.15)
label("COL",   "met5", COL_X, HEIGHT - 0.20)

# ============================================================================
# Write GDS and picture
# ============================================================================
os.makedirs(os.path.dirname(GDS), exist_ok=True)
os.makedirs(os.path.dirname(PNG), exist_ok=True)
layout.write(GDS)

picture(GDS, PNG, (-0.6, -0.6, WIDTH + 0.6, HEIGHT + 0.6), (760, 680))
print(f"width_um = {WIDTH:.2f}")
print(f"height_um = {HEIGHT:.2f}")
print(f"wrote {GDS} and {PNG}")
