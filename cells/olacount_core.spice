* olacount_core: storage capacitor, reset, steering pair, discharge source
* and its replica (the part of the pixel that is drawn).
*   STORE  storage node (C_S top plate); counts down from the reset level
*   P, P_N packet pulse and its complement (cross together)
*   IREF   0.5 uA reference current into the pin; same net as VB
*   VB     discharge bias, also a port for the shaper's starving device
*   RST    reset, active high; RST_N is made here and released slowly
.subckt olacount_core STORE P P_N IREF VB RST VDD VSS
* C_S: 2 fF/um2 on (W+0.15)(L+0.15) = 5.25 x 5.25: 55 fF; the follower's
* gate, the switches and the junctions add an estimated 3 fF (not measured
* apart), about 58 fF in all. Sized
* last, to centre the step on the packet that the shaper gives: I_DIS x T_W,
* about 1 uA x 0.56 ns (count bench over the five corners)
XCS   STORE VSS sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1
* reset PMOS: one device, L 0.5 (not 0.15): at fs_hot a 0.15 um PMOS leaks
* about 2 nA at VDS 0.6 V, L 0.5 about 0.25 pA; its channel charge (2 fC)
* is released slowly into VDD, not into STORE
XMRST STORE RST_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset inverter: XRN minimum size, a fast pull-down (reset asserts at once);
* XRPA + XRPB, two long PMOS in series (L 16 in all, under 1 uA), pull RST_N
* up into CRN, so RST_N takes about 50 ns to cross MRST's threshold and
* MRST's channel empties into VDD: pedestal about 4 mV (tt) instead of 14 mV
* with a minimum inverter; STORE settles to 1 mV within 65 ns of release
XRN   RST_N RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPA  RST_N RST RPM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPB  RPM RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CRN: nMOS gate capacitor, about 30 fF once RST_N is above VT, slows the rise
XCRN  VSS RST_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering pair SW1 / SW2, matched, one shared X diffusion in layout.
* L 3, not the plan's 0.5 to 1: X sits one VGS below the gate of whichever
* switch conducts, so their VT mismatch moves X at every packet, and C_X x
* dVT comes off it. At L 0.7 that was the largest mismatch term (step sigma
* 6.9% with ideal pulses, core bench, 30 samples at tt); L 3 brings it to
* 3.7%. Longer L also raises VGS(SW1, 1 uA) to about 0.97 V (SW1 saturated
* to the last count) and lowers the DIBL swing of X. Narrow (0.42): each
* gate is about 11 fF on P or P_N, which the shaper's drivers are sized for
XSW1  STORE P X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2  VDD P_N X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MDIS: two units of the replica, never switched off (I_DIS = 2 x I_REF);
* unit W 1 L 4: L >= 4 for output resistance, W x L = 4 um2 for matching,
* W/L 1/4 keeps the unit's VGS (0.68 V) and so X's headroom moderate
XMDA  X VB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB  X VB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MREP: one unit, same size as MDIS's, diode-connected, carries I_REF
XMREP VB VB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IREF and VB are one net with two pins: SPICE cannot join two ports without
* an element, so a 1 ohm tie stands for the wire (the drawn core must carry
* one net with both labels)
RIV   IREF VB 1
* CB: 100 fF on VB holds I_DIS through event kicks ((7+0.15)^2 x 2 fF)
XCB   VB VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
.ends olacount_core
