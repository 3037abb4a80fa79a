* olacount_readout: source follower on STORE with a drain-side PMOS select.
*   STORE  storage node (follower gate)
*   SEL    row select, active high (0/VDD): counting with SEL low, reading high
*   COL    column; the column sink and sample capacitor are outside
* A drain-side PMOS keeps the follower's source free: an nMOS select in the
* source runs out of overdrive at the top of the range at 1.62 V.
.subckt olacount_readout STORE SEL COL VDD VSS
* select inverter: minimum devices, it only drives MSEL's gate
XIN   SEL_N SEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP   SEL_N SEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MSEL: drain-side select; at 2 uA its drop is a few mV, L 0.5 keeps an
* unselected pixel's leakage into the column under 1 pA at the hot corners
XMSEL D SEL_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MSF: low-VT follower (COL 0.42 to 1.35 V over corners), narrowest modelled
* width (0.42) and minimum L: its gate, inverted on STORE while SEL is low and
* saturated while it is high, is the part of C_S that changes with SEL (DR6).
* L 0.15 cuts STORE's jump at a SEL edge to a third of L 0.5's (12 vs 33 mV, tt)
* at the same follower linearity (0.4 to 0.7 mV off a line over the range)
XMSF  D STORE COL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends olacount_readout
