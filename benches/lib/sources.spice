* OLACOUNT bench parts: column load and reference current.
* Column load: an nfet_01v8 current sink mirrored from an ideal 2 uA (a real
* device, so an unselected column rests near ground and is not dragged below
* it) and the 0.5 pF sample capacitor.
.subckt olacount_colload COL VDD VSS
Iref  VDD nb 2u
XMB   nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC   COL nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cs    COL VSS 0.5p
.ends olacount_colload
* Reference current: 0.5 uA from VDD into the pixel's IREF pin, with
* 100 Mohm and 50 fF across the source.
.subckt olacount_iref VDD IREF
I1  VDD IREF 0.5u
R1  VDD IREF 100meg
C1  VDD IREF 50f
.ends olacount_iref
