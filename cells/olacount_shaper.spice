* ----------------------------------------------------------------------------
* olacount_shaper.spice    monostable pulse shaper with latched gate
* ----------------------------------------------------------------------------
.subckt olacount_shaper ANODE GATE RST VB P P_N VDD VSS

* ---- input inverter (INV1) --------------------------------------------------
* LVT pull-down against a weak pull-up: the trip point lies under the anode's
* peak at the least excess bias of 1.0 V (count bench, anode_peak_v).
XMP1  A_N ANODE VDD VDD     sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up: low threshold
XMN1  A_N ANODE VSS VSS     sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ LVT: low threshold

* ---- INV1B -----------------------------------------------------------------
XMP1B A A_N VDD VDD         sky130_fd_pr__pfet_01v8     W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ W 1.26: A rises fast though it runs 7 um to the latch
XMN1B A A_N VSS VSS         sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ A falls only at re-arm

* ---- gate latch ------------------------------------------------------------
* Transparent while the anode rests (A_N high); the event's own edge closes
* it, so GATE is sampled at the event and the packet is whole or none.
* GATE enters the latch with no inverter of its own and GLB drives the NOR:
* with a gate inverter the gate path drew 21 fC a cycle from VDD (2.76 uA at
* 50 MHz); now 11.4 fC (2.32 uA, power bench on the tile, tt).
XMTLN GL A_N GATE VSS       sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.0756 as=0.1218 pd=0.78 ps=1.42  $ pass, open at rest
XMTLP GL A GATE VDD         sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.0756 as=0.1218 pd=0.78 ps=1.42  $ pass, open at rest
XMLP  GLB GL VDD VDD        sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1155 pd=1.42 ps=0.97  $ latch inverter
XMLN  GLB GL VSS VSS        sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1155 pd=1.42 ps=0.97  $ latch inverter
XMFP1 FP GLB VDD VDD        sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.0756 as=0.1155 pd=0.78 ps=0.97  $ hold, clocked
XMFP2 GL A_N FP VDD         sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.0756 as=0.0756 pd=0.78 ps=0.78  $ hold while A_N low
XMFN2 GL A FN VSS           sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.0756 as=0.0756 pd=0.78 ps=0.78  $ hold while A high
XMFN1 FN GLB VSS VSS        sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.0756 as=0.1155 pd=0.78 ps=0.97  $ hold, clocked

* ---- starved ramp on B -----------------------------------------------------
* B carries C_D, one MIM unit of C_S's geometry, so T_W scales with C_S at
* every MIM corner. The bank is switched on its drain side: its drain D2 rests
* at VSS through the bank itself and never floats between events.
XMP2  B A VDD VDD           sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ recharges B at re-arm
XCD0  B VSS                 sky130_fd_pr__cap_mim_m3_1  W=3    L=3                                           $ C_D: one C_S unit
XMSW  B A D2 VSS            sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drain-side switch; W 1 keeps the bank saturated at 1.62 V
XMS0  D2 VBS VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1    ad=0.144  as=0.144  pd=1.16 ps=1.16  $ bank unit 1 of 8: W 0.80 centres the step with the drawn load on B
XMS1  D2 VBS VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1    ad=0.144  as=0.144  pd=1.16 ps=1.16  $ bank unit 2: 6.4 um2 in all for matching
XMS2  D2 VBS VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1    ad=0.144  as=0.144  pd=1.16 ps=1.16  $ bank unit 3
XMS3  D2 VBS VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1    ad=0.144  as=0.144  pd=1.16 ps=1.16  $ bank unit 4
XMS4  D2 VBS VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1    ad=0.144  as=0.144  pd=1.16 ps=1.16  $ bank unit 5
XMS5  D2 VBS VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1    ad=0.144  as=0.144  pd=1.16 ps=1.16  $ bank unit 6
XMS6  D2 VBS VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1    ad=0.144  as=0.144  pd=1.16 ps=1.16  $ bank unit 7
XMS7  D2 VBS VSS VSS        sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1    ad=0.144  as=0.144  pd=1.16 ps=1.16  $ bank unit 8

* ---- detector --------------------------------------------------------------
* LVT on both sides: of the detectors tried, this pair moved the swing that
* ends the ramp least over the corners (failure notes, items 19 to 22).
XMDP  A_DLY B VDD VDD       sky130_fd_pr__pfet_01v8_lvt W=1    L=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ LVT pull-up
XMDN  A_DLY B VSS VSS       sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ W x L 0.21 um2: trip mismatch

* ---- NOR3 and output stage -------------------------------------------------
XMPN1 N1 GLB VDD VDD        sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.36   as=0.29   pd=2.36 ps=2.58  $ W 1: GLB switches at the gate rate; its charge sets the power
XMPN2 N2 A_DLY N1 VDD       sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.55   as=0.36   pd=2.55 ps=2.36  $ W 2: three in series pull X up
XMPN3 X A_N N2 VDD          sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58   as=0.55   pd=4.58 ps=2.55  $ event edge, next to X
XMNN1 X GLB VSS VSS         sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.0756 as=0.1218 pd=0.78 ps=1.42
XMNN2 X A_DLY VSS VSS       sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.0756 as=0.1155 pd=0.78 ps=0.97  $ ends P
XMNN3 X A_N VSS VSS         sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1155 pd=1.42 ps=0.97
XMPB  XN X VDD VDD          sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.305  as=0.58   pd=2.36 ps=4.58  $ buffer, 2:1 for equal edges
XMNB  XN X VSS VSS          sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.1525 as=0.29   pd=1.36 ps=2.58  $ buffer
* P from an inverter on XN, P_N = XN through an always-on transmission gate
* of the same delay, so that P and P_N cross together at both edges.
XMPO  P XN VDD VDD          sky130_fd_pr__pfet_01v8     W=4    L=0.15 ad=0.72   as=1.16   pd=4.72 ps=9.16  $ W 4 as two fingers: P rises with P_N at ss_cold
XMNO  P XN VSS VSS          sky130_fd_pr__nfet_01v8     W=1.5  L=0.15 ad=0.27   as=0.435  pd=2.22 ps=4.16  $ W 1.5 as two fingers: P falls with P_N's rise
XMTN  P_N VDD XN VSS        sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.18   as=0.2975 pd=1.72 ps=2.94  $ always-on gate
XMTP  P_N VSS XN VDD        sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.36   as=0.595  pd=2.72 ps=4.94  $ always-on gate

* ---- VBS filter ------------------------------------------------------------
* The pseudo-resistor takes milliseconds to charge CV from zero, so VBS is
* tied to VB while RST is high and every frame starts settled.
XMPR  VBS VSS VB VB         sky130_fd_pr__pfet_01v8     W=0.42 L=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pseudo-resistor, tens of Mohm
XMTIE VBS TIE VB VSS        sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tie during reset

* ---- tie release -----------------------------------------------------------
* TIE falls on a ramp of about 0.5 us, its current a mirror of VB, so that
* XMTIE's channel charge drains into VB. A plain RST edge left 2 mV on CV,
* which leaked away over some 100 us and moved the step by 1% in a frame.
XMTAP RSTB RST VDD VDD      sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.105  pd=1.42 ps=0.92  $ least size: two gates of load
XMTAN RSTB RST VSS VSS      sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ least size: two gates of load
XMTBP TIE RSTB VDD VDD      sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.105  pd=1.42 ps=0.92  $ ties at once
XMTBN TIE RSTB TS VSS       sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.0987 pd=1.42 ps=0.89  $ least size: XMTBS sets the current
XMTBS TS VB VSS VSS         sky130_fd_pr__nfet_01v8     W=0.42 L=8    ad=0.0987 as=0.1218 pd=0.89 ps=1.42  $ L 8: a fifth of IREF
XCT   VSS TIE VSS VSS       sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58   as=0.58   pd=4.58 ps=4.58  $ about 30 fF on TIE
XCV   VBS VSS               sky130_fd_pr__cap_mim_m3_1  W=14   L=14                                          $ about 400 fF: absorbs the bank's kick

.ends olacount_shaper
