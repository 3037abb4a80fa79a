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
* ---- the column block's load on COL ----------------------------------------
* The shared column as COL sees it while clamped: its sink, a W 2 L 2 mirror
* of IBIAS as in the block, and C1's four MIM units, whose other plate the
* clamped amplifier holds at VREF. The whole block costs 1.65 times the
* simulation time of a frame; column_frame.spice and startup.sp hold it.
.subckt olacount_column_load COL IBIAS VREF VSS
XMB   IBIAS IBIAS VSS VSS  sky130_fd_pr__nfet_01v8     W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK COL IBIAS VSS VSS    sky130_fd_pr__nfet_01v8     W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1A  VREF COL             sky130_fd_pr__cap_mim_m3_1  W=6.9 L=6.9
XC1B  VREF COL             sky130_fd_pr__cap_mim_m3_1  W=6.9 L=6.9
XC1C  VREF COL             sky130_fd_pr__cap_mim_m3_1  W=6.9 L=6.9
XC1D  VREF COL             sky130_fd_pr__cap_mim_m3_1  W=6.9 L=6.9
.ends olacount_column_load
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
* ---- column bias and reference ---------------------------------------------
* IBIAS pushes 2 uA into the column block from its supply; VREF is a DC level
* from a source of 1 kohm, decoupled at the block.
.param vref = 1.3
.subckt olacount_ibias VDD IBIAS
I1  VDD IBIAS 2u
R1  VDD IBIAS 100meg
C1  VDD IBIAS 50f
.ends olacount_ibias
.subckt olacount_vref VREF VSS
V1  src VSS {vref}
R1  src VREF 1k
C1  VREF VSS 2p
.ends olacount_vref
