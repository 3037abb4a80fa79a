* ----------------------------------------------------------------------------
* sources.spice            column load and reference current
* ----------------------------------------------------------------------------
* ---- column load -----------------------------------------------------------
* A real nfet sink, so an unselected column rests near ground.
.subckt olacount_colload COL VDD VSS
Iref  VDD nb 2u
XMB   nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC   COL nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cs    COL VSS 0.5p
.ends olacount_colload
* ---- reference current -----------------------------------------------------
* IREF is 0.5 uA +-20%: a row's `at = {iref = ...}` overrides the default,
* since signoff writes its parameters after the deck's own.
.param iref = 0.5u
.param iref_scale = 1
.subckt olacount_iref VDD IREF
I1  VDD IREF {iref*iref_scale}
R1  VDD IREF 100meg
C1  VDD IREF 50f
.ends olacount_iref
