* ----------------------------------------------------------------------------
* olacount_quench.spice    passive quench and recharge of the SPAD anode
* ----------------------------------------------------------------------------
* Gate on VDD: no bias line, so the anode edge cannot kick VB.
.subckt olacount_quench ANODE VSS VDD
XMQ   ANODE VDD VSS VSS     sky130_fd_pr__nfet_01v8     W=0.42 L=8.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 8.5: dead time over 5 ns fast and cold
.ends olacount_quench
