* olacount_shaper: monostable pulse shaper.
* ANODE -> INV1 -> A_N -> INV1B -> A -> INV2, whose pull-down is starved by a
* bank of nfets on VBS, so that node B ramps down from VDD at I_STARVE from
* the event on (design review DR1: the starved ramp is the edge that ends P).
* The detector, an LVT PMOS with its source on VDD, drives A_DLY high once B
* has fallen about |Vtp| below VDD (a swing referenced to |Vtp|, not to VDD,
* so that T_W does not grow with VDD: DR5). A_N resets A_DLY at re-arm.
*   X = NOR3(A_N, A_DLY, GATE_N): high from the event until A_DLY rises, and
*   only while GATE is high. X is buffered (XN), then P = inverter(XN) and
*   P_N = XN through an always-on transmission gate of matched delay, so P
*   and P_N cross together at both edges.
* INVG on GATE is a copy of INV1 with the same load, so GATE_N keeps pace
* with A_N (the gate's aperture and the event see the same delay).
* VBS is a filtered copy of VB: a long PMOS pseudo-resistor and a MIM, so the
* starving bank's switching charge stays off VB (DR3).
*
* Starving bank (budget moved, see docs/design-review.md): the plan's copies
* of the L = 4 replica cannot give T_W = 0.5 ns. Each such unit brings
* 0.58 fF of drain capacitance to B for every 0.5 uA, so the ramp alone takes
* about 1 ns, and its channel charge, switched at its source, pumps B above
* VDD (docs/failures.md). The bank is 8 nfet_01v8_lvt of W 0.84, L 1: high
* current density at VB, so B's capacitance is mostly the detector and the
* ramp about half of T_W (shaper bench, ramp_share_pct); 6.7 um2 of gate for
* matching (T_W sigma 0.0145 ns on 0.56 ns, 2.6%: shaper bench, 40 samples at
* tt). The price: I_STARVE follows VB through an LVT device, not a copy of
* MDIS, so T_W falls less than 1/IREF (shaper bench, tw_ratio).
.subckt olacount_shaper ANODE GATE VB P P_N VDD VSS
* INV1: weak long PMOS against a strong NMOS puts the threshold near 0.65 V,
* well below the 1.35 to 1.5 V anode swing
XMP1 A_N ANODE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up: low threshold
XMN1 A_N ANODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-down: fast A_N fall at the event
* INVG: copy of INV1 so GATE_N matches A_N's delay
XMPG GATE_N GATE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of MP1 (delay match)
XMNG GATE_N GATE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of MN1 (delay match)
* INV1B, and its copy as a dummy load on GATE_N
XMP1B A A_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 over MN1B for a fast A rise
XMN1B A A_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: A falls only at re-arm
XMPD1B VDD GATE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ dummy: GATE_N sees INV1B's load
XMND1B VSS GATE_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ dummy: GATE_N sees INV1B's load
* INV2: pull-up on A, starved pull-down (bank on VBS, switch on A below it)
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: little cap on B, recharges B at re-arm
XMS0 B VBS S2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ starving unit 1 of 8: LVT for current density at VB
XMS1 B VBS S2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ starving unit 2: W 0.84 clear of the narrow-width effect
XMS2 B VBS S2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ starving unit 3: L 1 keeps the channel-charge kick small
XMS3 B VBS S2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ starving unit 4
XMS4 B VBS S2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ starving unit 5
XMS5 B VBS S2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ starving unit 6
XMS6 B VBS S2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ starving unit 7
XMS7 B VBS S2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ starving unit 8: 8 units, 6.7 um2, T_W sigma 2.6%
XMSW S2 A VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ switch below the bank: drop under 10 mV at the bank's 30-60 uA; L 0.3 for low idle leakage
* detector: LVT PMOS on B referenced to VDD drives A_DLY; reset by A_N
XMDP A_DLY B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LVT: swing |Vtp| about 0.4-0.6 V; W x L 0.35 um2 (mismatch)
XMDN A_DLY A_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only: off during the event, no fight with MDP
* NOR3 -> X; A_N's PMOS next to the output (last to switch at the event)
XMPN1 N1 GATE_N VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide: three PMOS in series drive X up
XMPN2 N2 A_DLY N1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide: series stack
XMPN3 X A_N N2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide: series stack, event edge
XMNN1 X GATE_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parallel pull-down, minimum
XMNN2 X A_DLY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ends P: minimum is enough alone
XMNN3 X A_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parallel pull-down, minimum
* buffer X -> XN, sized to drive the P inverter and the transmission gate
XMPB XN X VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for equal edges; drives P_N's 11 fF through the TG
XMNB XN X VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ buffer pull-down
* complementary outputs, each loaded by one steering switch (about 11 fF):
* P from an inverter on XN, P_N = XN through an always-on transmission gate
* whose delay matches that inverter
XMPO P XN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ P driver pull-up: W 3, not 2, so P rises with P_N's fall (skew 59 ps at ss_cold at W 2, 35 at W 3; shaper bench)
XMNO P XN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P driver
XMTN P_N VDD XN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always-on TG: delay close to the P inverter
XMTP P_N VSS XN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on TG: delay close to the P inverter
* VBS filter
XMPR VBS VSS VB VB sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pseudo-resistor, tens of Mohm (gate on VSS, well on VB): tau >> dead time
XCV VBS VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14  $ about 400 fF on VBS: the bank's 57 fF of gate kicks VBS at each event; at 8 x 8 (140 fF) T_W grew 20% (shaper bench), so the kick is part of T_W and this cap bounds it
.ends olacount_shaper
