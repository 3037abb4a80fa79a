# ----------------------------------------------------------------------------
# olacount_shaper.py    drawn OLACOUNT pulse shaper, SKY130
# ----------------------------------------------------------------------------
# Rectangles only, in um on a 5 nm grid (layout/draw.py). The block sits on
# the core's top edge, its origin at the core's top-left corner, and keeps
# the core's rules: the stricter of the kit's KLayout deck and Magic.
# Run with $PYTHON_EXE; writes build/gds/olacount_shaper.gds and the
# datasheet picture doc/plots/shaper_layout.png.
import os

import klayout.db as db

from draw import CUT, HIDDEN, LAYERS, VIA23, Pen, nm, picture

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = os.path.join(ROOT, "build", "gds", "olacount_shaper.gds")
PNG  = os.path.join(ROOT, "doc", "plots", "shaper_layout.png")

# ---- rules and sizes --------------------------------------------------------
END    = 0.29    # diffusion past the last gate: 0.06 + 0.17 + 0.06
GAP    = 0.36    # contacted diffusion between two gates
ENDCAP = 0.13
PC_N   = 0.19    # poly contact to N diffusion
PC_P   = 0.235   # poly contact to P diffusion
CLEAR  = 0.42    # li stripe to the centre of a poly contact beside it

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("olacount_shaper")
pen = Pen(top)
box, square, licon, mcon, label = pen.box, pen.square, pen.licon, pen.mcon, pen.label
via1, via2, via3 = pen.via1, pen.via2, pen.via3
npc = db.Region()


# ============================================================================
# Primitives of this block
# ============================================================================
def stack(x0, edge, up, lengths, widths, regions=None):
    """Diffusion strip along x with its gates; returns (contact x, gate spans)."""
    n = len(lengths)
    regions = regions or [END] + [GAP] * (n - 1) + [END]
    starts, x = [], x0
    for i in range(n):
        starts.append(x)
        x += regions[i] + lengths[i]
    starts.append(x)
    ends    = [s + r for s, r in zip(starts, regions)]
    gates   = [(ends[i], ends[i] + lengths[i]) for i in range(n)]
    centres = [(s + e) / 2 for s, e in zip(starts, ends)]
    for i in range(n):
        # A wider gate's diffusion reaches only 0.25 into a shared region, so
        # that the step clears the narrower gate's end cap.
        left, right = starts[i], ends[i + 1]
        if i > 0 and widths[i] > widths[i - 1]:
            left = gates[i][0] - 0.25
        if i < n - 1 and widths[i] > widths[i + 1]:
            right = gates[i][1] + 0.25
        y0, y1 = (edge, edge + widths[i]) if up else (edge - widths[i], edge)
        box("diff", left, y0, right, y1)
        box("poly", gates[i][0], y0 - ENDCAP, gates[i][1], y1 + ENDCAP)
    return centres, gates


def contacts(x, edge, up, width):
    """Licon column across a diffusion, with its li stripe."""
    count = int((width - 0.29) / 0.34 + 1e-6) + 1
    span  = CUT + 0.34 * (count - 1)
    low   = (edge if up else edge - width) + (width - span) / 2
    for i in range(count):
        licon(x, low + CUT / 2 + 0.34 * i, pad=False)
    y0, y1 = low - 0.08, low + span + 0.08
    if y1 - y0 < 0.35:
        y0, y1 = (y0, y0 + 0.35) if up else (y1 - 0.35, y1)
    box("li", x - 0.085, y0, x + 0.085, y1)


def li_v(x, y0, y1):
    box("li", x - 0.085, min(y0, y1) - 0.085, x + 0.085, max(y0, y1) + 0.085)


def li_h(y, x0, x1):
    box("li", min(x0, x1) - 0.085, y - 0.085, max(x0, x1) + 0.085, y + 0.085)


def m1_h(y, x0, x1):
    box("met1", min(x0, x1) - 0.145, y - 0.145, max(x0, x1) + 0.145, y + 0.145)


def m2_v(x, y0, y1):
    box("met2", x - 0.07, min(y0, y1), x + 0.07, max(y0, y1))


def poly_v(span, y0, y1):
    box("poly", span[0], min(y0, y1), span[1], max(y0, y1))


def pad(x, y, gate=None):
    """Poly contact, bridged in poly to the gate span when set beside it."""
    licon(x, y)
    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    if gate:
        box("poly", min(x, gate[0]), y - 0.165, max(x, gate[1]), y + 0.165)
    npc.insert(db.Box(nm(x - 0.185), nm(y - 0.185), nm(x + 0.185), nm(y + 0.185)))


def tap_strip(kind, x0, x1, yc):
    """Well or substrate ties with licons every 0.5 um; returns their x."""
    box("tap", x0, yc - 0.17, x1, yc + 0.17)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, yc - 0.295, x1 + 0.125, yc + 0.295)
    box("li", x0, yc - 0.165, x1, yc + 0.165)
    spots = [x0 + 0.22 + 0.5 * i for i in range(int((x1 - x0 - 0.425) / 0.5 + 1e-6) + 1)]
    for x in spots:
        square("licon", x, yc, CUT)
    return spots


def centre(span):
    return (span[0] + span[1]) / 2


# ============================================================================
# Outline and rows
# ============================================================================
# Bottom to top: VDD rail, PMOS row, channel 1, NMOS row, VSS rail, bank
# row, channel 2, tie row, VSS rail. In the channels li runs vertically and
# met1 horizontally; met2 crosses the rows.
WIDTH  = 19.05
HEIGHT = 15.00
box("edge", 0, 0, WIDTH, HEIGHT)

VDD_Y  = 0.61                 # VDD taps
P_TOP  = 3.05                 # PMOS top edge
P_PAD  = P_TOP + 0.35         # PMOS-side poly contacts
TRACK  = [3.85, 4.30, 4.75, 5.20, 5.65]
N_PAD  = 6.10                 # NMOS-side poly contacts
N_BOT  = N_PAD + 0.34         # NMOS bottom edge
RAIL_A = N_BOT + 1.44         # VSS rail under the bank
BANK_Y = RAIL_A + 0.44        # bank row bottom edge
BANK_W = 0.80
VBS_Y  = BANK_Y + BANK_W + 0.34
D2_Y   = VBS_Y + 0.52
TIE_Y  = BANK_Y + 2.0 + PC_N + CUT / 2
RSTB_Y = TIE_Y + 0.50
VB_Y   = RSTB_Y + 0.85        # over XMPR's well ties
TIE_ROW = VB_Y + 0.17 + 0.27  # tie row bottom edge
ROW_PAD = TIE_ROW - 0.34
VSS_Y  = 14.66                # top VSS taps
T_GATE, T_A, T_MID, T_X, T_AN = TRACK
T_GLB = T_GATE

# ============================================================================
# Rails and ties
# ============================================================================
# The n-taps sit 0.44 um up, so that their nsdm stays 0.38 um from the
# core's, which reaches 0.065 um below the shared edge.
for x in tap_strip("n", 0.55, 18.75, VDD_Y):
    square("mcon", x, VDD_Y, CUT)
box("met1", 0.00, 0.01, WIDTH, 0.80)

for y in (RAIL_A, VSS_Y):
    for x in tap_strip("p", 0.35, 18.70, y):
        square("mcon", x, y, CUT)
box("met1", 0.00, RAIL_A - 0.23, WIDTH, RAIL_A + 0.23)
box("met1", 0.00, VSS_Y - 0.25, WIDTH, VSS_Y + 0.25)

# The two VSS rails are joined in met2, not only through the substrate.
m2_v(17.20, RAIL_A, VSS_Y)
via1(17.20, RAIL_A)
via1(17.20, VSS_Y)


def to_vdd(x, low):
    li_v(x, VDD_Y, low + 0.3)


def to_vss(x, high):
    li_v(x, high - 0.3, RAIL_A)


# ============================================================================
# Output stage: XMPB/XMNB and the P_N transmission gate, then XMPO/XMNO
# ============================================================================
# PMOS  XN | VSS | P_N | VSS | XN | X | VDD    (XMTP two fingers, XMPB)
# NMOS  XN | VDD | P_N | VDD | XN | X | VSS    (XMTN two fingers, XMNB)
P_N_X, P_X = 3.06, 6.34
GATE_X     = 4.70
gate_x, gate_spans = stack(P_N_X - 0.62, P_TOP, False, [0.15] * 3, [1.0, 1.0, 2.0])
stack(P_N_X - 0.62, N_BOT, True, [0.15] * 3, [0.5, 0.5, 1.0])
XN_LEFT, _, XN_RIGHT, BUF_SUP = gate_x
for x in gate_x[:3]:
    contacts(x, P_TOP, False, 1.0)
    contacts(x, N_BOT, True, 0.5)
contacts(BUF_SUP, P_TOP, False, 2.0)
contacts(BUF_SUP, N_BOT, True, 1.0)
to_vdd(BUF_SUP, P_TOP - 2.0)
to_vss(BUF_SUP, N_BOT + 1.0)
for x in (XN_LEFT, XN_RIGHT):
    li_v(x, P_TOP - 0.5, N_BOT + 0.3)

# TG gates: each pair joined by a poly bar with one contact; met2 takes the
# PMOS pair up to VSS and the NMOS pair down to VDD
box("poly", gate_spans[0][0], P_TOP + 0.13, gate_spans[1][1], P_TOP + 0.28)
pad(P_N_X, P_PAD)
mcon(P_N_X, P_PAD)
m1_h(P_PAD, 1.90, P_N_X)
via1(1.90, P_PAD)
m2_v(1.90, P_PAD, RAIL_A)
via1(1.90, RAIL_A)

box("poly", gate_spans[0][0], N_BOT - 0.28, gate_spans[1][1], N_BOT - 0.13)
pad(P_N_X, N_PAD)
mcon(P_N_X, N_PAD)
m1_h(N_PAD, 1.40, P_N_X)
via1(1.40, N_PAD)
m2_v(1.40, VDD_Y - 0.2, N_PAD)
via1(1.40, VDD_Y - 0.2)

# buffer gate X
poly_v(gate_spans[2], P_TOP, N_BOT)
X_PAD = XN_RIGHT + CLEAR
pad(X_PAD, T_X, gate_spans[2])

# XMPO (two fingers W 2) and XMNO (two fingers W 0.75): VDD | XN | P | XN | VDD
inv_x, inv_spans = stack(P_X - 0.62, P_TOP, False, [0.15, 0.15], [2.0, 2.0])
stack(P_X - 0.62, N_BOT, True, [0.15, 0.15], [0.75, 0.75])
for x in inv_x:
    contacts(x, P_TOP, False, 2.0)
    contacts(x, N_BOT, True, 0.75)
for x in (inv_x[0], inv_x[2]):
    to_vdd(x, P_TOP - 2.0)
    to_vss(x, N_BOT + 0.75)
for span in inv_spans:
    poly_v(span, P_TOP, N_BOT)
box("poly", inv_spans[0][0], T_MID - 0.165, inv_spans[1][1], T_MID + 0.165)
pad(P_X, T_MID)

# XN
for x in (XN_LEFT, XN_RIGHT, P_X):
    mcon(x, T_MID)
m1_h(T_MID, XN_LEFT, P_X)

# P and P_N: equal met2 lines from the bottom edge to the NMOS drains
for x in (P_N_X, P_X):
    for y in (2.55, N_BOT + 0.25):
        mcon(x, y)
        via1(x, y)
    box("met2", x - 0.16, 0.0, x + 0.16, N_BOT + 0.41)

# ============================================================================
# Tie release: TIE | RSTB | VDD | RST | RSTB (PMOS), VSS | RST | RSTB (NMOS)
# ============================================================================
rel_x, rel_spans = stack(7.23, P_TOP, False, [0.15, 0.15], [0.42, 0.42], [END, 0.5, END])
tan_x, _ = stack(rel_spans[1][0] - END, N_BOT, True, [0.15], [0.42])
REL_TIE, REL_SUP, REL_RSTB = rel_x
for x in rel_x:
    contacts(x, P_TOP, False, 0.42)
for x in tan_x:
    contacts(x, N_BOT, True, 0.42)
to_vdd(REL_SUP, P_TOP - 0.42)
to_vss(tan_x[0], N_BOT + 0.42)
li_v(REL_RSTB, P_TOP - 0.3, N_BOT + 0.2)
poly_v(rel_spans[1], P_TOP, N_BOT)
poly_v(rel_spans[0], P_TOP, T_MID)

# RST: in at the core's x, then along the bottom edge to its gate
RST_X   = 13.365
RST_UP  = centre(rel_spans[1])
RST_PAD = REL_RSTB - CLEAR
pad(RST_PAD, P_PAD, rel_spans[1])
mcon(RST_PAD, P_PAD)
m1_h(P_PAD, RST_PAD, RST_UP)
via1(RST_UP, P_PAD)
box("met2", RST_X - 0.17, 0.00, RST_X + 0.17, 0.62)
box("met2", RST_UP - 0.17, 0.28, RST_X + 0.17, 0.62)
box("met2", RST_UP - 0.17, 0.28, RST_UP + 0.17, P_PAD + 0.16)

# RSTB: to XMTBP here and to XMTBN in the tie row
RSTB_UP = 8.20
TBP_PAD = centre(rel_spans[0])
pad(TBP_PAD, T_MID)
for x in (TBP_PAD, REL_RSTB):
    mcon(x, T_MID)
m1_h(T_MID, TBP_PAD, REL_RSTB)
via1(RSTB_UP, T_MID)
m2_v(RSTB_UP, T_MID, RSTB_Y)
via1(RSTB_UP, RSTB_Y)

# TIE
mcon(REL_TIE, P_TOP - 0.21)
via1(REL_TIE, P_TOP - 0.21)
m2_v(REL_TIE, P_TOP - 0.21, TIE_Y)
via1(REL_TIE, TIE_Y)

# ============================================================================
# Gate latch: GATE | TLP,TLN | GL | FP2,FN2 | FP,FN | GLB | VDD/VSS | GL | GLB
# ============================================================================
# The pass and hold gates cross (A over A_N in PMOS, A_N over A in NMOS), so
# each half has its own poly and contact; GATE and GL cross in met2.
regions = [END, GAP, GAP, 0.55, END]
latch_x, latch_spans = stack(8.88, P_TOP, False, [0.15] * 4, [0.42] * 4, regions)
stack(8.88, N_BOT, True, [0.15] * 4, [0.42] * 4, regions)
L_GATE, L_GL, L_HOLD, L_SUP, L_GLB = latch_x
for x in (L_GATE, L_GL, L_SUP, L_GLB):
    contacts(x, P_TOP, False, 0.42)
    contacts(x, N_BOT, True, 0.42)
to_vdd(L_SUP, P_TOP - 0.42)
to_vss(L_SUP, N_BOT + 0.42)
li_v(L_GLB, P_TOP - 0.3, N_BOT + 0.2)
for x in (L_GATE, L_GL):
    for y in (P_TOP - 0.21, N_BOT + 0.21):
        mcon(x, y)
        via1(x, y)
    m2_v(x, P_TOP - 0.21, N_BOT + 0.21)

# pass and hold gates
PASS, HOLD = centre(latch_spans[0]), centre(latch_spans[1])
for span in latch_spans[:2]:
    poly_v(span, P_TOP, P_PAD)
    poly_v(span, N_PAD, N_BOT)
for x in (PASS, HOLD):
    pad(x, P_PAD)
    pad(x, N_PAD)
li_v(PASS, P_PAD, T_A)              # XMTLP: A
li_v(PASS, N_PAD, T_AN)             # XMTLN: A_N
li_v(HOLD, N_PAD, T_A)              # XMFN2: A
mcon(PASS, T_A)
mcon(PASS, T_AN)
mcon(HOLD, T_A)
mcon(HOLD, P_PAD)                   # XMFP2: A_N, up in met2 over FP
m1_h(P_PAD, HOLD, L_HOLD)
via1(L_HOLD, P_PAD)
m2_v(L_HOLD, P_PAD, T_AN)
via1(L_HOLD, T_AN)

# clocked hold and latch inverter gates
for span in latch_spans[2:]:
    poly_v(span, P_TOP, N_BOT)
L_GLB_PAD = centre(latch_spans[2])
L_GL_PAD  = L_GLB - CLEAR
pad(L_GLB_PAD, T_GLB)
pad(L_GL_PAD, T_MID, latch_spans[3])

# GATE from the bottom edge, midway between P_N and P and far from VB: a
# GATE line beside VB's kicked VB, and I_DIS with it, by 7% at each gate edge
via1(L_GATE, T_GATE)
m1_h(T_GATE, GATE_X, L_GATE)
via1(GATE_X, T_GATE)
box("met2", GATE_X - 0.16, 0.0, GATE_X + 0.16, T_GATE + 0.16)

# GL
via1(L_GL, T_MID)
mcon(L_GL_PAD, T_MID)
m1_h(T_MID, L_GL, L_GL_PAD)

# ============================================================================
# NOR3: X | A_N | N2/VSS | A_DLY | N1/X | GLB | VDD/VSS
# ============================================================================
# A_DLY's PMOS and NMOS gates are contacted by their rows and joined to the
# detector there in li, so that A_DLY crosses the channel once.
regions = [END, 0.55, GAP, END]
nor_x, nor_spans = stack(11.81, P_TOP, False, [0.15] * 3, [2.0, 2.0, 1.0], regions)
stack(11.81, N_BOT, True, [0.15] * 3, [0.42] * 3, regions)
X_LEFT, NOR_N2, X_RIGHT, NOR_SUP = nor_x
contacts(X_LEFT, P_TOP, False, 2.0)
contacts(NOR_SUP, P_TOP, False, 1.0)
to_vdd(NOR_SUP, P_TOP - 1.0)
for x in nor_x:
    contacts(x, N_BOT, True, 0.42)
for x in (NOR_N2, NOR_SUP):
    to_vss(x, N_BOT + 0.42)
li_v(X_LEFT, P_TOP - 0.3, N_BOT + 0.2)
for span in (nor_spans[0], nor_spans[2]):
    poly_v(span, P_TOP, N_BOT)
poly_v(nor_spans[1], P_TOP, P_PAD)
poly_v(nor_spans[1], N_PAD, N_BOT)

NOR_AN  = X_LEFT + CLEAR
NOR_DLY = centre(nor_spans[1])
NOR_GLB = centre(nor_spans[2])
pad(NOR_AN, T_AN, nor_spans[0])
pad(NOR_DLY, P_PAD)
pad(NOR_DLY, N_PAD)
pad(NOR_GLB, T_GLB)

# X: to the buffer's gate; the second NMOS drain drops in met2
mcon(X_RIGHT, N_BOT + 0.21)
via1(X_RIGHT, N_BOT + 0.21)
m2_v(X_RIGHT, T_X, N_BOT + 0.21)
via1(X_RIGHT, T_X)
for x in (X_PAD, X_LEFT):
    mcon(x, T_X)
m1_h(T_X, X_PAD, X_RIGHT)

# GLB
for x in (L_GLB_PAD, L_GLB, NOR_GLB):
    mcon(x, T_GLB)
m1_h(T_GLB, L_GLB_PAD, NOR_GLB)

# ============================================================================
# Detector, LVT L 0.5: A_DLY | B | VDD/VSS
# ============================================================================
det_x, det_spans = stack(14.02, P_TOP, False, [0.5], [1.0])
stack(14.02, N_BOT, True, [0.5], [0.42])
DLY, DET_SUP = det_x
for x in det_x:
    contacts(x, P_TOP, False, 1.0)
    contacts(x, N_BOT, True, 0.42)
to_vdd(DET_SUP, P_TOP - 1.0)
to_vss(DET_SUP, N_BOT + 0.42)
li_v(DLY, P_TOP - 0.3, N_BOT + 0.2)
li_h(P_PAD, NOR_DLY, DLY)
li_h(N_PAD, NOR_DLY, DLY)
box("lvtn", 13.84, P_TOP - 1.18, DET_SUP + 0.325, P_TOP + 0.18)
box("lvtn", 13.84, N_BOT - 0.18, DET_SUP + 0.325, N_BOT + 0.60)

# ============================================================================
# XMP2/XMSW (gate A, drains B), INV1B, INV1
# ============================================================================
sw_x, sw_spans = stack(15.37, P_TOP, False, [0.15], [0.42])
stack(15.37, N_BOT, True, [0.15], [1.0])
B_X, SW_SRC = sw_x
for x in sw_x:
    contacts(x, P_TOP, False, 0.42)
    contacts(x, N_BOT, True, 1.0)
to_vdd(SW_SRC, P_TOP - 0.42)
li_v(B_X, P_TOP - 0.3, N_BOT + 0.2)
poly_v(sw_spans[0], P_TOP, N_BOT)

# B to the detector's gates, contacted by the rows
B_PAD = DLY + CLEAR + 0.035
for y in (P_PAD, N_PAD):
    pad(B_PAD, y, det_spans[0])
    li_h(y, B_PAD, B_X)
poly_v(det_spans[0], P_TOP, P_PAD)
poly_v(det_spans[0], N_PAD, N_BOT)

# D2: switch source up to the bank's drain line
mcon(SW_SRC, N_BOT + 0.5)
via1(SW_SRC, N_BOT + 0.5)
m2_v(SW_SRC, N_BOT + 0.5, D2_Y)
via1(SW_SRC, D2_Y)

# INV1B: A | A_N | VDD/VSS, XMP1B W 1.26
inv1b_x, inv1b_spans = stack(16.37, P_TOP, False, [0.15], [1.26])
stack(16.37, N_BOT, True, [0.15], [0.42])
A_X, INV1B_SUP = inv1b_x
for x in inv1b_x:
    contacts(x, P_TOP, False, 1.26)
    contacts(x, N_BOT, True, 0.42)
to_vdd(INV1B_SUP, P_TOP - 1.26)
to_vss(INV1B_SUP, N_BOT + 0.42)
li_v(A_X, P_TOP - 0.3, N_BOT + 0.2)
poly_v(inv1b_spans[0], P_TOP, N_BOT)
SW_PAD = B_X + CLEAR
pad(SW_PAD, T_A, sw_spans[0])
li_h(T_A, SW_PAD, A_X)

# INV1: A_N | ANODE | VDD/VSS, XMP1 L 0.5 over XMN1 LVT L 0.15
inv1_x, inv1_spans = stack(17.37, P_TOP, False, [0.5], [0.42])
xmn1_x, xmn1_spans = stack(17.37, N_BOT, True, [0.15], [1.0])
AN_X, INV1_SUP = inv1_x
for x in inv1_x:
    contacts(x, P_TOP, False, 0.42)
for x in xmn1_x:
    contacts(x, N_BOT, True, 1.0)
to_vdd(INV1_SUP, P_TOP - 0.42)
to_vss(xmn1_x[1], N_BOT + 1.0)
li_v(AN_X, P_TOP - 0.3, N_BOT + 0.2)
poly_v(inv1_spans[0], P_TOP, T_GATE + 0.25)
poly_v(xmn1_spans[0], T_GATE + 0.25, N_BOT)
box("lvtn", 17.19, N_BOT - 0.18, xmn1_x[1] + 0.325, N_BOT + 1.18)
INV1B_PAD = A_X + CLEAR
pad(INV1B_PAD, T_AN, inv1b_spans[0])
li_h(T_AN, INV1B_PAD, AN_X)

# ANODE from the right edge
ANODE_PAD = AN_X + CLEAR
pad(ANODE_PAD, T_GATE)
mcon(ANODE_PAD, T_GATE)
via1(ANODE_PAD, T_GATE)
box("met2", ANODE_PAD - 0.16, T_GATE - 0.16, WIDTH, T_GATE + 0.16)

# A and A_N along channel 1 to the latch and the NOR3
mcon(A_X, T_A)
m1_h(T_A, PASS, A_X)
for x in (NOR_AN, AN_X):
    mcon(x, T_AN)
m1_h(T_AN, PASS, AN_X)

# ============================================================================
# Bank row: XMTIE, XCT, then dummy | XMS0..XMS7 | dummy, LVT W 0.86 L 1
# ============================================================================
# XMTIE: VBS | TIE | VB, L 0.5
xmtie_x, xmtie_spans = stack(0.45, BANK_Y, True, [0.5], [0.42])
TIE_VBS, TIE_VB = xmtie_x
for x in xmtie_x:
    contacts(x, BANK_Y, True, 0.42)
mcon(TIE_VB, BANK_Y + 0.21)
via1(TIE_VB, BANK_Y + 0.21)
m2_v(TIE_VB, BANK_Y + 0.21, VB_Y)
via1(TIE_VB, VB_Y)
li_v(TIE_VBS, BANK_Y + 0.2, VBS_Y)
mcon(TIE_VBS, VBS_Y)

# XCT: VSS | TIE | VSS, W 2 L 2
xct_x, xct_spans = stack(1.80, BANK_Y, True, [2.0], [2.0])
for x in xct_x:
    contacts(x, BANK_Y, True, 2.0)
    li_v(x, RAIL_A, BANK_Y + 1.0)

# TIE: one poly bar over both gates
poly_v(xmtie_spans[0], BANK_Y, TIE_Y)
poly_v(xct_spans[0], BANK_Y + 2.0, TIE_Y)
box("poly", xmtie_spans[0][0], TIE_Y - 0.165, xct_spans[0][1], TIE_Y + 0.165)
TIE_PAD = centre(xct_spans[0])
pad(TIE_PAD, TIE_Y)
mcon(TIE_PAD, TIE_Y)

# bank: drains up to the D2 line, sources and both dummies on VSS
nets = ["VSS", "VSS", "D2", "VSS", "D2", "VSS", "D2", "VSS", "D2", "VSS", "VSS"]
bank_x, bank_spans = stack(4.78, BANK_Y, True, [1.0] * 10, [BANK_W] * 10)
for x, net in zip(bank_x, nets):
    contacts(x, BANK_Y, True, BANK_W)
    if net == "VSS":
        li_v(x, RAIL_A, BANK_Y + 0.4)
    else:
        li_v(x, BANK_Y + 0.4, D2_Y)
        mcon(x, D2_Y)
m1_h(D2_Y, bank_x[2], SW_SRC)
box("lvtn", 4.60, BANK_Y - 0.18, bank_x[-1] + 0.325, BANK_Y + BANK_W + 0.18)

for i, span in enumerate(bank_spans):
    x = centre(span)
    poly_v(span, BANK_Y + BANK_W, VBS_Y)
    pad(x, VBS_Y)
    if i in (0, 9):
        outer = bank_x[0] if i == 0 else bank_x[-1]
        li_v(outer, BANK_Y + 0.4, VBS_Y)
        li_h(VBS_Y, outer, x)
    else:
        mcon(x, VBS_Y)

# ============================================================================
# Tie row: XMPR in its own well on VB, then XMTBN and XMTBS
# ============================================================================
# XMPR: VB | gate (VSS) | VBS, W 0.42 L 8, its well ties underneath
xmpr_x, xmpr_spans = stack(0.43, TIE_ROW, True, [8.0], [0.42])
PR_VB, PR_VBS = xmpr_x
for x in xmpr_x:
    contacts(x, TIE_ROW, True, 0.42)
for x in tap_strip("n", 0.43, 8.70, VB_Y):
    square("mcon", x, VB_Y, CUT)
li_v(PR_VB, VB_Y, TIE_ROW + 0.2)
box("nwell", 0.25, VB_Y - 0.35, 9.19, TIE_ROW + 0.60)
box("psdm", 0.305, TIE_ROW - 0.125, 9.135, TIE_ROW + 0.545)
PR_PAD = TIE_ROW + 0.42 + PC_P + CUT / 2
poly_v(xmpr_spans[0], TIE_ROW + 0.42, PR_PAD)
pad(centre(xmpr_spans[0]), PR_PAD)
li_v(centre(xmpr_spans[0]), PR_PAD, VSS_Y)

# XMTBN and XMTBS: TIE | RSTB | TS | VB (L 8) | VSS
xmtbs_x, xmtbs_spans = stack(9.53, TIE_ROW, True, [0.15, 8.0], [0.42, 0.42], [END, 0.47, END])
TBN_TIE, _, TBS_VSS = xmtbs_x
for x in (TBN_TIE, TBS_VSS):
    contacts(x, TIE_ROW, True, 0.42)
li_v(TBS_VSS, TIE_ROW + 0.2, VSS_Y)
li_v(TBN_TIE, TIE_Y, TIE_ROW + 0.2)
mcon(TBN_TIE, TIE_Y)
for span in xmtbs_spans:
    poly_v(span, ROW_PAD, TIE_ROW)
TBN_PAD = TBN_TIE + CLEAR
TBS_PAD = 11.00
pad(TBN_PAD, ROW_PAD, xmtbs_spans[0])
li_v(TBN_PAD, RSTB_Y, ROW_PAD)
mcon(TBN_PAD, RSTB_Y)
pad(TBS_PAD, ROW_PAD)
mcon(TBS_PAD, ROW_PAD)

# ============================================================================
# Channel 2: VBS, D2, TIE, RSTB, VB
# ============================================================================
VBS_ISLAND = 16.60
m1_h(VBS_Y, TIE_VBS, VBS_ISLAND)
mcon(PR_VBS, TIE_ROW + 0.21)
via1(PR_VBS, TIE_ROW + 0.21)
m2_v(PR_VBS, VBS_Y, TIE_ROW + 0.21)
via1(PR_VBS, VBS_Y)

m1_h(TIE_Y, TIE_PAD, TBN_TIE)
m1_h(RSTB_Y, RSTB_UP, TBN_PAD)
m1_h(VB_Y, 0.20, TBS_PAD)
box("met1", TBS_PAD - 0.145, VB_Y, TBS_PAD + 0.145, ROW_PAD + 0.145)
# VB leaves by the bottom edge, straight down to the core's VB bar
box("met2", 0.04, 0.0, 0.36, VB_Y + 0.16)
via1(0.20, VB_Y)

# ============================================================================
# MIM: CV (14 x 14, VBS) and C_D (3 x 3, B) on one VSS plate
# ============================================================================
# Both sit 0.85 um up, 1.34 um clear of the core's plate under the shared
# edge (capm.11). C_D is one of the core's C_S units turned by 90 degrees,
# so that its bar leaves the unit upwards, straight to B.
CV_X, CV_Y = 0.30, 0.85
CD_X, CD_Y = 15.14, 0.85
box("capm", CV_X, CV_Y, CV_X + 14.0, CV_Y + 14.0)
box("capm", CD_X, CD_Y, CD_X + 3.0, CD_Y + 3.0)
box("met3", CV_X - 0.14, CV_Y - 0.14, CV_X + 14.14, CV_Y + 14.14)
box("met3", CD_X - 0.14, CD_Y - 0.14, CD_X + 3.14, CD_Y + 3.14)
box("met3", CV_X + 14.14, CD_Y - 0.14, CD_X, CD_Y + 4.25)      # capm.2b
box("met3", CV_X + 14.14, 11.50, 15.00, CV_Y + 14.14)

# Top plates: one row of via3 and one narrow met4 bar each, as in the core.
# Magic counts met4 over the bottom plate as wiring even with the capm
# between, so a full met4 plate would add capacitance that is not there.
CV_BAR = 9.55
for i in range(17):
    square("via3", CV_X + 0.6 + 0.8 * i, CV_BAR, VIA23)
box("met4", CV_X + 0.435, CV_BAR - 0.2, VBS_ISLAND + 0.29, CV_BAR + 0.2)
box("met3", VBS_ISLAND - 0.40, CV_BAR - 0.55, VBS_ISLAND + 0.40, CV_BAR + 0.25)
via3(VBS_ISLAND, CV_BAR)
via2(VBS_ISLAND, CV_BAR - 0.35)
m2_v(VBS_ISLAND, CV_BAR - 0.35, VBS_Y)
via1(VBS_ISLAND, VBS_Y)

CD_BAR = CD_X + 1.5
B_VIA  = 5.45
for dy in (0.9, 1.5, 2.1):
    square("via3", CD_BAR, CD_Y + dy, VIA23)
box("met4", CD_BAR - 0.2, CD_Y + 0.735, CD_BAR + 0.2, B_VIA + 0.59)
box("met3", CD_BAR - 0.29, B_VIA - 0.19, CD_BAR + 0.29, B_VIA + 0.59)
via3(CD_BAR, B_VIA + 0.40)
via2(CD_BAR, B_VIA)
m2_v(CD_BAR, B_VIA, T_X)
via1(CD_BAR, T_X)
mcon(B_X, T_X)
m1_h(T_X, B_X, CD_BAR)

# bottom plate to the top VSS rail, beside CV
for y in (12.60, 13.20, 13.80):
    via2(14.72, y)
box("met2", 14.55, 12.40, 14.89, VSS_Y + 0.16)
via1(14.72, VSS_Y)

# ============================================================================
# Wells and implants
# ============================================================================
box("nwell", 0.30, 0.00, WIDTH, P_TOP + 0.35)
box("psdm", 0.30, 0.905, 18.90, P_TOP + 0.125)
box("nsdm", 0.30, N_BOT - 0.125, 18.90, N_BOT + 1.125)
box("nsdm", 0.30, BANK_Y - 0.125, 18.90, BANK_Y + 2.125)
box("nsdm", 9.405, TIE_ROW - 0.125, 18.855, TIE_ROW + 0.545)

# npc pieces closer than 0.27 um are merged into their bounding box
blocks = [p.bbox() for p in npc.merged().each()]
joined = True
while joined:
    joined = False
    for i in range(len(blocks)):
        for j in range(i + 1, len(blocks)):
            grown = blocks[i].enlarged(nm(0.135), nm(0.135))
            if grown.overlaps(blocks[j].enlarged(nm(0.135), nm(0.135))):
                blocks[i] = blocks[i] + blocks[j]
                del blocks[j]
                joined = True
                break
        if joined:
            break
for block in blocks:
    top.shapes(layout.layer(*LAYERS["npc"])).insert(block)

# ============================================================================
# Labels
# ============================================================================
label("VDD",   "met1", 0.30, 0.40)
label("VSS",   "met1", 0.30, VSS_Y)
label("P_N",   "met2", P_N_X, 0.15)
label("P",     "met2", P_X, 0.15)
label("RST",   "met2", RST_X, 0.15)
label("GATE",  "met2", GATE_X, 0.15)
label("VB",    "met2", 0.20, 0.15)
label("ANODE", "met2", WIDTH - 0.15, T_GATE)

# ============================================================================
# Write GDS and picture
# ============================================================================
os.makedirs(os.path.dirname(GDS), exist_ok=True)
os.makedirs(os.path.dirname(PNG), exist_ok=True)
layout.write(GDS)

picture(GDS, PNG, (-0.6, -0.4, WIDTH + 0.6, HEIGHT + 0.4), (800, 650), HIDDEN + ("lvtn",))
print(f"wrote {GDS} and {PNG}")
