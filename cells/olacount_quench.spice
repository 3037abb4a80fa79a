* olacount_quench: passive quench and recharge of the SPAD anode.
* MQ is a long nfet_01v8 with its gate on VDD (no bias line, so the 1.5 V
* anode edge cannot kick VB). Its current sets the recharge (dead time) and
* must stay below the SPAD latching current (100 uA) at ff_hot with margin:
* target under 40 uA at ff_hot, dead time under 40 ns at ss_cold.
.subckt olacount_quench ANODE VSS VDD
* W 0.42 (minimum), L 6: about 10 uA at tt with the anode at 1.5 V; the
* anode (about 70 fF with the shaper input) recovers in roughly 10 ns
XMQ ANODE VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends olacount_quench
