# OLACOUNT in-pixel analog photon counter

## 1. Description

OLACOUNT counts SPAD avalanches inside a time gate as charge packets taken off
a MIM storage capacitor, on SKY130 at 1.8 V. Each avalanche whose edge falls
inside the gate removes one packet Q = I_DIS x T_W from the storage node
STORE; a source follower puts STORE on the column while the row is selected.
It counts 48 events as steps of 8.8 to 10.9 mV on STORE, with no trim.

The discharge current I_DIS (1 uA) is twice the reference current, mirrored
by two long-channel units of the replica that IREF biases. It is never
switched: a steering pair sends it to STORE for T_W and to VDD otherwise. T_W
is set by a starved ramp on a MIM capacitor C_D drawn as one unit of C_S's
geometry (C_S is four such units), so the packet follows C_S across the MIM
corner. GATE is sampled by a latch at the event's own edge, so that a packet
is whole or none and the gate's edges are the aperture's edges.

Status: the core (storage node, reset, steering pair, discharge source and
replica) is drawn, passes DRC and LVS, and every figure below simulates its
extracted netlist. The quench, shaper and readout are schematics with
estimated wire loads. The behavioural model and the frame sequencer are not
built, so the pixel is not signed off (`signoff/pending`). Figures are from
`make test` on 2026-12-20 unless another run is named.

## 2. Pins

The pixel's pins (`cells/olacount_pixel.spice`) are listed below.

| Pin | Direction | Function |
|---|---|---|
| ANODE | in/out | SPAD anode, quenched and recharged in the pixel |
| GATE | in, 0/VDD | time gate, active high; an event whose edge falls while GATE is high is counted |
| RST | in, 0/VDD | reset, active high: STORE to the reset level, VBS tied to VB |
| SEL | in, 0/VDD | row select, active high: the follower drives COL |
| IREF | in | reference current, 0.5 uA into the pin; it is the discharge bias VB |
| COL | out | column, driven only while SEL is high |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 3. Operating conditions

The conditions below hold for every figure of section 5.

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| SPAD excess bias | 1.0 | 1.5 | 1.5 | V |
| IREF | | 0.5 | | uA |
| Column load (bench) | | 2 uA sink, 0.5 pF | | |

Below 1.0 V of excess bias the anode's peak nears INV1's trip point: at
0.9 V no packet is taken at ss_cold and fs_hot (docs/failures.md, item 23).

## 4. Frame

A frame runs as follows; the benches keep to it.

1. RST high, then low. GATE stays low for at least 1 us after RST falls.
   Reset completes 133 to 213 ns after RST falls (row `reset_wait`), and the
   reset level is 5.2 to 6.6 mV above VDD.
2. Count with SEL low. The pixel is dead for 8.3 to 14.7 ns after each
   avalanche (shaper bench); an event in that time is lost.
3. Read with SEL high. STORE is 6.2 to 8.4 mV higher with SEL high than with
   it low, the same at every count. STORE is read again with SEL low no
   sooner than 0.5 us after SEL falls, once the column sink has emptied COL.

From zero supply the first frame after the supply reaches VDD is already
settled (startup bench, 1.55 us at every corner).

## 5. Performance

The table below gives every row of the specification and of the project at
the five locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, MIM
low), ff_hot (ff, 1.98 V, 85 C, MIM high), sf_hot and fs_hot (1.98 V, 85 C).
Every figure simulates the extracted core with the other blocks as
schematics.

| Quantity | Limit | Result | Corners |
|---|---|---|---|
| Step on STORE, each of 48 counts | 7 to 13 mV | 8.82 to 10.94 mV | all five |
| Step at an excess bias of 1.0 V | 7 to 13 mV | 8.81 to 11.00 mV | all five |
| Events counted of 48 (also at 1.0 V excess bias) | 48 | 48 | all five |
| INL at COL, best-fit line | 2% FS (stretch 1%) | 0.34 to 0.51% FS | all five |
| Step sigma/mean, 50 fixed-seed samples | 8% (stretch 4%) | 3.86% | tt |
| Step sigma/mean, 50 fixed-seed samples | 8% | 3.38 to 4.67% | ss_cold, ff_hot |
| Event 1 ns inside a 2 ns gate | at least 90% of a step | 99.95% or more | all five |
| Events 1 ns outside a 2 ns gate | under 10% of a step | 0.056% at most | all five |
| Events 0.2 ns inside either gate edge | at least 90% of a step | 99.87% or more | all five |
| Events 0.2 ns outside either gate edge | at most 10% of a step | 0.009% at most | all five |
| Two events 60 ns apart, error of each | 10% | 0.037% at most | ss_cold |
| Step 60 ns to 10 us after another event | 2% | 0.24% at most | all five |
| Droop over 20 us at 85 C | 1 step | 0.057 step at most | all five |
| Droop of the core alone over 20 us at 85 C | 1 step | 0.095 step at most | all five |
| Pixel current at 1 MHz, IREF included | 2.5 uA | 1.72 uA | tt |
| Step settled after power-up | 100 us | 1.55 us | all five |
| Model against transistors | 5 mV | not measured: no model | |

Per-corner figures behind these rows (T_W, dead time, skew, reset level, SEL
jump, SW1 headroom) are in `docs/figures.md`, generated from the same run.
The eight crossings of the ranges that the locked corners do not cover (for
example ff at 1.62 V and 85 C, the MIM against the transistors both ways) are
recorded in `docs/crossings.md`: every locked row holds there, with steps of
8.07 to 11.22 mV.

## 6. Curves

STORE and COL against the count, and the 48 steps on STORE, at tt
(`make count`):

![count bench at tt](plots/count_tt.png)

The same at the five corners (`make test`, then `make corners-plot`):

![count bench at the five corners](plots/count_corners.png)

The drawn core (19.05 x 8.65 um, `make layout`): the MDIS and MREP units in
one row between dummies, the steering pair above MREP, the reset devices on
the right, C_S and CB on the MIM above them.

![core layout](plots/core_layout.png)

## 7. Blocks

The blocks and their main devices are listed below; the reasons for each size
are written beside the device in its cell file.

| Block | Devices |
|---|---|
| olacount_quench | nfet_01v8 W 0.42 L 8.5, gate on VDD |
| olacount_shaper | INV1 (LVT pull-down), balanced INVG, INV1B; gate latch closed by A_N; ramp node B with C_D (one 3 x 3 um MIM unit), a drain-side switch and 8 nfet_01v8_lvt W 0.82 L 1 on VBS; LVT inverter detector; NOR3, buffer, P inverter and P_N transmission gate; VBS pseudo-resistor, reset tie and a 14 x 14 um MIM |
| olacount_core (drawn) | C_S four 3 x 3 um MIM units; reset PMOS W 0.42 L 0.5 with a slow RST_N; SW1, SW2 nfet W 0.42 L 3; MDIS 2 units and MREP 1 unit, nfet W 1 L 4; CB 7 x 7 um MIM |
| olacount_readout | follower nfet_01v8_lvt W 0.42 L 0.15; drain-side select pfet W 0.42 L 0.5 |

## 8. Limitations

- No behavioural model and no frame sequencer yet: the model row and the
  logic rows are not measured (`signoff/pending`).
- Budgets of the plan that are missed with every row met (docs/design-review.md,
  section 3): I_DIS moves 2.98% during a packet at ss_cold (budget 2%), node X
  dips by 375 to 484 mV at each P/P_N crossing (budget 50 mV, bounded by the
  row `crossing_skew`), and the step falls to 8.07 mV at two crossings
  (budget 8.5 mV).
- Figures are from simulation: ngspice's devices are silent in transient, and
  no noise figure is given.
