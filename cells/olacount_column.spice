* ----------------------------------------------------------------------------
* olacount_column.spice    column sink, CDS amplifier and clamp
* ----------------------------------------------------------------------------
* The amplifier and the sampling network are subcircuits of their own, so
* that the loop-gain testbench can break the loop at the amplifier's input.

* ============================================================================
* Amplifier
* ============================================================================
* Two stages: an nMOS pair with a mirror load, then a pMOS common-source
* stage, Miller-compensated with a nulling resistor. The pMOS devices are
* LVT: a pfet_01v8 diode needs VSG 1.1 to 1.2 V at ss_cold, which at 1.62 V
* would push the pair into triode at an input level of 1.3 V.
.subckt olacount_column_amplifier INN INP OUT IBIAS VDD VSS

* ---- bias mirrors: 2 uA units ----------------------------------------------
XMB   IBIAS IBIAS VSS VSS     sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ diode, the unit of every mirror
XMT1  TAIL IBIAS VSS VSS      sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ tail unit 1 of 3: 6 uA
XMT2  TAIL IBIAS VSS VSS      sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ tail unit 2
XMT3  TAIL IBIAS VSS VSS      sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ tail unit 3

* ---- input pair and load ---------------------------------------------------
* Drawn as fingers of W 4 that share their diffusion, and so are the junctions.
XM1   D1 INN TAIL VSS         sky130_fd_pr__nfet_01v8         W=16   L=1    ad=2.24   as=2.24   pd=17.12 ps=17.12  $ 16 um2, weak inversion: gm/ID near its peak
XM2   X INP TAIL VSS          sky130_fd_pr__nfet_01v8         W=16   L=1    ad=2.24   as=2.24   pd=17.12 ps=17.12  $ matched to M1
XM3   D1 D1 VDD VDD           sky130_fd_pr__pfet_01v8_lvt     W=8    L=2    ad=1.12   as=1.12   pd=8.56  ps=8.56   $ 16 um2 at L 2: at W 4 L 1 this pair set most of the offset
XM4   X D1 VDD VDD            sky130_fd_pr__pfet_01v8_lvt     W=8    L=2    ad=1.12   as=1.12   pd=8.56  ps=8.56   $ matched to M3

* ---- output stage: 12 uA ---------------------------------------------------
* M5 has four times M4's W/L at four times its current, so X rests near
* D1's level and M4 stays in saturation at every corner. L 1, not 2, for
* the second pole.
XM5   OUT X VDD VDD           sky130_fd_pr__pfet_01v8_lvt     W=16   L=1    ad=2.24   as=3.44   pd=17.12 ps=25.72
XMS1  OUT IBIAS VSS VSS       sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ sink unit 1 of 6
XMS2  OUT IBIAS VSS VSS       sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ sink unit 2
XMS3  OUT IBIAS VSS VSS       sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ sink unit 3
XMS4  OUT IBIAS VSS VSS       sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ sink unit 4
XMS5  OUT IBIAS VSS VSS       sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ sink unit 5
XMS6  OUT IBIAS VSS VSS       sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ sink unit 6: 0.25 V at OUT keeps it saturated

* ---- compensation ----------------------------------------------------------
* RZ (about 40 kohm) puts a left-half-plane zero just above the crossover:
* 36 kohm left 60.5 degrees with the clamp closed on the extraction (ss_cold,
* fs_hot), 40 kohm about 4 more.
* It is high_po, whose model is linear: xhigh_po's model turns negative at
* tens of volts, where an sf_hot operating point converged (CZ at 1e15 V).
* CC's bottom plates are on OUT, which is driven.
XRZ   X CZ VSS                sky130_fd_pr__res_high_po_0p35  L=40
XCC1  CZ OUT                  sky130_fd_pr__cap_mim_m3_1      W=6.9 L=6.9         $ CC about 300 fF, three units
XCC2  CZ OUT                  sky130_fd_pr__cap_mim_m3_1      W=6.9 L=6.9
XCC3  CZ OUT                  sky130_fd_pr__cap_mim_m3_1      W=6.9 L=6.9
.ends olacount_column_amplifier

* ============================================================================
* Sampling network
* ============================================================================
.subckt olacount_column_network COL N OUT CLAMP VDD VSS

* ---- C1 and C2 -------------------------------------------------------------
* Six units of one geometry, top plates on N, so C1/C2 is 2 at every MIM
* corner; the layout draws them as one common-centroid array.
XC1A  N COL                   sky130_fd_pr__cap_mim_m3_1      W=6.9 L=6.9         $ C1 unit 1 of 4, about 100 fF
XC1B  N COL                   sky130_fd_pr__cap_mim_m3_1      W=6.9 L=6.9         $ C1 unit 2
XC1C  N COL                   sky130_fd_pr__cap_mim_m3_1      W=6.9 L=6.9         $ C1 unit 3
XC1D  N COL                   sky130_fd_pr__cap_mim_m3_1      W=6.9 L=6.9         $ C1 unit 4
XC2A  N OUT                   sky130_fd_pr__cap_mim_m3_1      W=6.9 L=6.9         $ C2 unit 1 of 2
XC2B  N OUT                   sky130_fd_pr__cap_mim_m3_1      W=6.9 L=6.9         $ C2 unit 2

* ---- clamp -----------------------------------------------------------------
* RC (about 260 kohm) sits between N and the switch. Well above 3 MHz the
* clamp phase then feeds back C2/(C1+C2) of OUT, as the read phase does,
* so one compensation gives both phases their margin. The clamp settles
* with RC x C2, about 50 ns. N rests near VREF, where only a pMOS switch
* conducts at 1.62 V.
* COL rising from ground at a row's SEL throws the clamped amplifier out of
* its range, and it comes back through RC in about 160 ns: the signal phase
* must last 0.6 us. RC's model (xhigh_po) turns negative some 60 V across a
* segment, where a poor first guess can settle; the loop bench starts its
* nets at VREF.
XRC   N NS VSS                sky130_fd_pr__res_xhigh_po_0p35 L=35
XSW   NS CLAMP_N OUT VDD      sky130_fd_pr__pfet_01v8         W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ smallest: 0.9 mV of charge injection at OUT
XIN   CLAMP_N CLAMP VSS VSS   sky130_fd_pr__nfet_01v8         W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XIP   CLAMP_N CLAMP VDD VDD   sky130_fd_pr__pfet_01v8         W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends olacount_column_network

* ============================================================================
* Column
* ============================================================================
.subckt olacount_column COL IBIAS VREF CLAMP OUT VDD VSS

* ---- follower sink: 2 uA ---------------------------------------------------
XSINK COL IBIAS VSS VSS       sky130_fd_pr__nfet_01v8         W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ saturated down to COL 0.25 V

* ---- network and amplifier -------------------------------------------------
XNET  COL N OUT CLAMP VDD VSS   olacount_column_network
XAMP  N VREF OUT IBIAS VDD VSS  olacount_column_amplifier
.ends olacount_column
