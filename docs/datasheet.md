# OLACOUNT datasheet (first cut, schematic)

In-pixel analog photon counter for a time-gated SPAD pixel, SKY130, 1.8 V.
Each avalanche whose edge falls inside the gate removes one charge packet
Q = I_DIS x T_W from a MIM storage capacitor; a source follower reads the
storage node onto the column. Status: every block is transistor-level SPICE,
simulated in ngspice at five corners; nothing is drawn and there is no
behavioural model yet, so nothing here is signed off (`signoff/pending`).
All figures are from `make test` (`signoff run signoff/olacount.toml`) on
2026-12-20 unless another run is named.

## Pins (`cells/olacount_pixel.spice`)

| Pin | Direction | Function |
|---|---|---|
| ANODE | in/out | SPAD anode; quenched and recharged in the pixel (long nfet, gate on VDD) |
| GATE | in, 0/VDD | time gate, active high; events whose edge falls while GATE is high are counted |
| RST | in, 0/VDD | reset, active high: STORE to the reset level (VDD plus 3.4 to 4.6 mV) |
| SEL | in, 0/VDD | row select, active high: the follower drives COL |
| IREF | in | reference current, 0.5 uA into the pin (sets I_DIS = 1 uA and the shaper's bias) |
| COL | out | column; driven only while SEL is high (load: 2 uA sink, 0.5 pF) |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operating conditions

Supply 1.62 to 1.98 V; -20 to 85 C; SPAD excess bias at most 1.5 V (the
benches use 1.5 V above a 12 V breakdown); IREF 0.5 uA.

## Frame (as the benches run it)

1. RST high (the benches hold it 0.5 us), then low. GATE stays low for at
   least 1 us after RST falls (row `reset_wait`: reset completes in 122 to
   190 ns).
2. Count with SEL low. Dead time 5.1 to 10.4 ns (shaper bench); two events
   60 ns apart each give a step within 3.7% of nominal at ss_cold (pair).
3. Read with SEL high: over the last 40 ns of a 0.3 us read COL moves by at
   most 0.002 mV (core bench, col_settle_mv). STORE is read back 0.5 us or
   more after SEL falls, as the column sink empties COL and the follower's
   gate charge returns to STORE.

## Performance (schematic, five corners)

| Quantity | Limit | Result | Where |
|---|---|---|---|
| Step on STORE, each of 48 counts | 7 to 13 mV | 9.65 to 10.60 mV | all five |
| INL at COL, best-fit line, % of 48-count FS | 2 (stretch 1) | 0.36 to 0.48 | all five |
| Step sigma/mean, 50 fixed-seed samples | 8% (stretch 4%) | 3.5% | tt |
| Event 1 ns inside a 2 ns gate | at least 90% | 98.7 to 99.1% | all five |
| Event 1 ns before / after a 2 ns gate | under 10% | at most 0.09% | all five |
| Two events 60 ns apart, error of each | 10% | 2.5%, 3.7% | ss_cold |
| Droop over 20 us at 85 C | 1 step | at most 0.095 step | all five at 85 C |
| Pixel current at 1 MHz, IREF included | 2.5 uA | 1.70 uA | tt |
| Model against transistors | 5 mV | not measured (no model yet) | |

More per-corner figures (T_W, skew, reset level, SEL jump, X swing, SW1
headroom): `docs/figures.md`.

![count bench at tt](plots/count_tt.png)

The count bench at tt (`make count`): STORE and COL against the count, and
the 48 steps. At the five corners (`make test`, then `make corners-plot`):

![count bench at the five corners](plots/count_corners.png)

## Blocks

| Block | Devices (sizes with their reasons in the cell files) |
|---|---|
| olacount_quench | MQ nfet_01v8 W 0.42 L 6, gate on VDD |
| olacount_shaper | INV1 (threshold about 0.65 V) and its copy INVG on GATE; INV1B; INV2 with a starving bank of 8 nfet_01v8_lvt W 0.84 L 1 on VBS and a W 3 L 0.3 switch; LVT PMOS detector W 1 L 0.35; NOR3; buffer; P inverter (W 3/1) and P_N transmission gate (W 2/1); VBS pseudo-resistor (pfet W 0.42 L 8) and 14 x 14 um MIM (about 400 fF) |
| olacount_core | C_S cap_mim_m3_1 5.1 x 5.1 um (55 fF; about 58 fF in all); MRST pfet W 0.42 L 0.5 with a slow RST_N (two L 8 PMOS in series, 30 fF gate capacitor); SW1, SW2 nfet W 0.42 L 3; MDIS 2 units and MREP 1 unit, nfet W 1 L 4, each its own instance; CB 7 x 7 um MIM (about 100 fF) |
| olacount_readout | MSF nfet_01v8_lvt W 0.42 L 0.15; MSEL pfet W 0.42 L 0.5 in the follower's drain; SEL inverter |

## Known limits of this cut

- Not drawn: every row stands on the schematic only (no extracted core).
- No behavioural model, no frame sequencer (`signoff/pending`).
- The starving bank is LVT, not a copy of the replica: T_W falls by a factor
  of 1.23 to 1.25 when IREF doubles, not 2 (DR1 in `docs/design-review.md`).
- I_DIS moves 2.7% during a packet at ss_cold (budget 2%), and P/P_N cross
  within 21 to 35 ps (budget 30 ps, over it at ss_cold and fs_hot): both over
  their budgets, with every row met.
- The quench's recharge current peaks at 9.4 to 11.9 uA (shaper bench;
  budget under 40 uA at ff_hot, the SPAD model latches above 100 uA).
