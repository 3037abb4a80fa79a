* ----------------------------------------------------------------------------
* olacount_readout.spice    source follower with drain-side PMOS select
* ----------------------------------------------------------------------------
* A drain-side select keeps the follower's source free: an nMOS select in the
* source runs out of overdrive at the top of the range at 1.62 V.
.subckt olacount_readout STORE SEL COL VDD VSS

* ---- select ----------------------------------------------------------------
XIN   SEL_N SEL VSS VSS     sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP   SEL_N SEL VDD VDD     sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSEL D SEL_N VDD VDD       sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5: under 1 pA into an unselected column

* ---- follower --------------------------------------------------------------
* MSF's gate is the part of C_S that changes with SEL, so it is the narrowest
* modelled LVT device; L 0.15 gives a 12 mV SEL jump against 33 mV at L 0.5.
XMSF  D STORE COL VSS       sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ COL 0.42 to 1.35 V

* ---- wire loads ------------------------------------------------------------
* Estimated routing: 0.5 fF per net plus 0.1 fF per um of route.
CWST  STORE VSS 0.8f   $ 3 um, core to follower gate
CWSL  SEL   VSS 1.5f   $ 10 um, from the row line
CWSN  SEL_N VSS 0.7f   $ 2 um
CWD   D     VSS 0.7f   $ 2 um
.ends olacount_readout
