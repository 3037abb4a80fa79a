* olacount_quench: passive quench and recharge of the SPAD anode.
* MQ is a long nfet_01v8 with its gate on VDD (no bias line, so the 1.5 V
* anode edge cannot kick VB). Its current sets the recharge (dead time) and
* must stay below the SPAD latching current (100 uA) at ff_hot with margin:
* target under 40 uA at ff_hot, dead time under 40 ns at ss_cold.
.subckt olacount_quench ANODE VSS VDD
* W 0.42 (minimum), L 6: peak recharge current 9.4 to 11.9 uA over the
* corners, well under 40 uA; the shaper re-arms 5.1 to 10.4 ns after the
* event (shaper bench: quench_peak_ua, deadtime_ns)
XMQ ANODE VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends olacount_quench
