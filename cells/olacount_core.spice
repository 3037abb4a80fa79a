* ----------------------------------------------------------------------------
* olacount_core.spice    storage node, reset, steering pair, discharge bias
* ----------------------------------------------------------------------------
.subckt olacount_core STORE P P_N VB RST VDD VSS

* ---- storage capacitor -----------------------------------------------------
* C_S is four MIM units of 3 x 3 um, each its own instance. The shaper's ramp
* capacitor C_D is one more unit of the same geometry, so C_D / C_S stays 1/4
* at every MIM corner (area and width bias alike) and the packet tracks C_S.
* Unit 19.8 fF at typical; C_S 79.4 fF of MIM plus about 3 fF of follower
* gate, switch and junctions (estimated).
XCS0  STORE VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ C_S unit 1 of 4
XCS1  STORE VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ C_S unit 2
XCS2  STORE VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ C_S unit 3
XCS3  STORE VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ C_S unit 4

* ---- reset -----------------------------------------------------------------
* RST_N rises slowly (two L 8 pull-ups into CRN, about 50 ns to MRST's
* threshold), so MRST's channel charge empties into VDD and not onto STORE.
XMRST STORE RST_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: 0.25 pA off at fs_hot (2 nA at L 0.15)
XRN   RST_N RST VSS VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ asserts at once
XRPA  RST_N RST RPM VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow release, L 16 in all
XRPB  RPM RST VDD VDD     sky130_fd_pr__pfet_01v8 W=0.42 L=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow release
XCRN  VSS RST_N VSS VSS   sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58   as=0.58   pd=4.58 ps=4.58  $ about 30 fF on RST_N

* ---- steering pair ---------------------------------------------------------
* L 3, not 0.5 to 1: the switches' VT mismatch moves X at every packet and
* C_X x dVT comes off it (step sigma 6.9% at L 0.7, 3.7% at L 3, core bench).
XSW1  STORE P X VSS       sky130_fd_pr__nfet_01v8 W=0.42 L=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ VGS 0.97 V at 1 uA: saturated to count 48
XSW2  VDD P_N X VSS       sky130_fd_pr__nfet_01v8 W=0.42 L=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matched to SW1, shares X

* ---- discharge source and replica ------------------------------------------
XMDA  X VB VSS VSS        sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29   as=0.29   pd=2.58 ps=2.58  $ MDIS unit 1: L 4 for rout, 4 um2 for matching
XMDB  X VB VSS VSS        sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29   as=0.29   pd=2.58 ps=2.58  $ MDIS unit 2: I_DIS = 2 x I_REF
XMREP VB VB VSS VSS       sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29   as=0.29   pd=2.58 ps=2.58  $ MREP: diode, carries I_REF
XCB   VB VSS              sky130_fd_pr__cap_mim_m3_1 W=7 L=7                                           $ CB about 100 fF: holds I_DIS through kicks
.ends olacount_core
