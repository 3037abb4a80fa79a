* ----------------------------------------------------------------------------
* olacount_readout.spice    source follower with drain-side PMOS select
* ----------------------------------------------------------------------------
* A drain-side select keeps the follower's source free: an nMOS select in the
* source runs out of overdrive at the top of the range at 1.62 V.
.subckt olacount_readout STORE SEL COL VDD VSS

* ---- select ----------------------------------------------------------------
XIN   SEL_N SEL VSS VSS     sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XIP and MSEL share one VDD diffusion between their gates (0.28 um long)
XIP   SEL_N SEL VDD VDD     sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.70
XMSEL D SEL_N VDD VDD       sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.1218 as=0.0588 pd=1.42 ps=0.70  $ L 0.5: under 1 pA into an unselected column

* ---- follower --------------------------------------------------------------
* MSF's gate is the part of C_S that changes with SEL, so it is the narrowest
* modelled LVT device; L 0.15 gives a 12 mV SEL jump against 33 mV at L 0.5.
XMSF  D STORE COL VSS       sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ COL 0.42 to 1.35 V

.ends olacount_readout
