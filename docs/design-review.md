# OLACOUNT design review: findings and the runs that answer them

## 1. Scope

The findings DR1 to DR8 come from the review of the plan, DR9 to DR17 from
the review of the first cut, and C1 and C2 from the second review of the plan.
The model, the sequencer and the VBS tie's ramp, added since, answer DR7, C1
and part of DR13 and are reviewed in the same rows.
Each row gives the failing case, its severity (high: a locked row or the
counting function fails; medium: a budget or a corner case fails; low: a
margin), the fix, the run that covers it and its result.

Every figure is from `make test` on 2026-12-20, read from `docs/figures.md`
and the run's `spec/table.md`, unless another run is named. The core is the
netlist extracted from its drawn layout; the quench, shaper and readout are schematics with estimated wire
loads.

## 2. Findings

The table below holds every finding with its answer.

| Finding | Failing case | Severity | Fix | Run | Result |
|---|---|---|---|---|---|
| DR1 the shaper starved the wrong edge | every event: T_W about 50 ps | high | the starved ramp on B ends P | row `starved_edge` (shaper bench, T_W at IREF 0.5 and 1.0 uA) | ramp share 66 to 76% of T_W (min 40); T_W 0.79 to 0.90 ns |
| DR2 X follows STORE; SW1 headroom | last counts at the hot corners | medium | SW1/SW2 L 3, one X diffusion; headroom checked | count bench (x_swing_mv, first and last steps); core bench (sw1_vgs_v) | X moves 0.5 to 3.3 mV over 48 counts; VGS(SW1) 0.95 to 1.03 V against 0.774 V needed; steps fall 2.1 to 3.3% from first to last; INL 0.30 to 0.49% FS |
| DR3 VB a port; the starving device kicked VB | pair at ss_cold | high | VB a core port; the bank on VBS behind a pseudo-resistor and 400 fF | row `pair`; pair bench (idis_dev_packet_pct) | pair 0.074% (limit 10); I_DIS moves 2.74% during the packet (budget 2%, missed) and 0.003% 60 ns later |
| DR4 droop budget; reset charge | droop at 85 C; pedestal | medium | one L 0.5 reset PMOS released slowly; holds 1 us after the last edge | row `droop`; core configuration row `droop` (extracted core alone) | droop 0.057 step at most (pixel), 0.095 step (core alone); pedestal 5.2 to 6.6 mV |
| DR5 step over corners | steps of 13 to 15 mV | high | superseded by DR9 | row `step` | see DR9 |
| DR6 STORE depends on SEL | model and count bench | medium | count with SEL low, read with SEL high; real column sink | count bench (sel_jump_mv) | STORE 6.2 to 8.4 mV higher with SEL high; each step compares two SEL-low reads |
| DR7 model fitted to separate benches | model row | high | model bench through the whole event chain: step, droop and SF tables at 8 STORE levels, reset level, aperture, re-arm and restart tables at the corner; per-step residual checked | rows `model` and `model_step` (model bench, 48-count frame, Icarus and Verilator) | COL within 0.12 to 1.46 mV of the transistors (limit 5); each COL step within 0.69% (limit 1); the two simulators agree exactly |
| DR8 benches measured the wrong thing | probes, 47 steps, aperture | high | `store` net, 49 samples, one event per window, measures checked | count and aperture benches | 48 steps judged per corner; aperture in 99.96% or more, out 0.047% at most |
| DR9 the packet does not track C_S | step 12.95 to 13.91 mV at ss_cold with the MIM low | high | C_S is four 3 x 3 um MIM units and the ramp capacitor C_D one more; detector an LVT inverter; bank W 0.82 to centre the step | row `step` at the five corners; `make crossings` | step 8.81 to 10.88 mV at the five corners; 8.02 to 11.12 mV at the eight crossings (budget 8.5 to 11.5 missed at ff, 1.62 V, 85 C with the MIM at any corner, and at ff, 1.98 V, -20 C) |
| DR10 no wire loads on undrawn blocks | T_W +7% for 1 fF on B | medium | 0.5 fF per net plus 0.1 fF per um of route in every undrawn cell; C_D on B is 20 fF | every row, with the loads in place | every row met; B's 1 fF wire load is small against C_D |
| DR11 packet depends on time since the last event | -2.5 to -5.9% at 20 to 200 ns | high | bank switched on its drain side, so its drain rests at VSS | row `interval` (interval bench, previous event in and out of the gate) | 0.23% at most from 60 ns to 10 us (limit 2); 0.20% at 20 ns |
| DR12 events lost below about 1 V of excess bias | no P at vex 0.92 to 1.0 V | medium | LVT pull-down in INV1; least excess bias stated as 1.0 V | rows `function_least_vex` and `step_least_vex` | 48 of 48 counted, steps 8.80 to 10.94 mV at vex 1.0 V; anode peak 0.86 V; at vex 0.9 V no packet at ss_cold and fs_hot (docs/failures.md, item 23) |
| DR13 VBS takes milliseconds at power-up | steps 12 times too large after power-up | high | VBS tied to VB while RST is high; the tie released on a ramp mirrored from VB, since a plain edge left 1.9 mV on VBS for some 100 us (docs/failures.md, item 34) | row `startup` (startup bench from zero supply); row `model` | settled at the first frame, 1.55 us at every corner (limit 100); VBS 0.70 mV low after the release at sf_hot |
| DR14 P and P_N cross low; X dips | X dips 0.35 to 0.48 V at each crossing | medium | term bounded, not removed: the dip is the switches' channel charge, the same at every event | rows `crossing_skew` (skew bench, P_N 20 ps early or late) and `pn_skew` (shaper bench) | step changes 1.23 to 1.36% for 20 ps of skew (limit 2); skew 11 to 27 ps (limit 30); X dip 375 to 484 mV (budget 50 mV, missed) |
| DR15 B overshoots VDD | B 0.55 V above VDD | low | C_D on B (20 fF) | shaper bench (b_over_vdd_mv) | B peaks 12 to 19 mV above VDD |
| DR16 ideal 1 ohm tie between IREF and VB | LVS of the drawn core | medium | one port VB; the pixel ties its IREF pin to it | core configuration, `lvs` | LVS match, 7 ports |
| DR17 the gate cuts the pulse | 84% and 80% of a step 0.2 ns from the edges | high | GATE sampled at the event's edge by a latch that A_N closes; INVG balanced | rows `edges_in` and `edges_out` (edges bench) | 99.85% or more inside, 0.011% at most outside |
| C1 model's dead time and aperture never measured | model bench | medium | both measured on the transistors in the model bench; the dead time is the pair interval at half a packet, with re-arm and restart tables (docs/failures.md, items 35 to 37) | rows `dead_time`, `model_burst` and `poisson` (model bench) | dead time 9.0 to 16.2 ns; a 60-photon burst at n x tau = 1 within 2.5 mV of the transistors (limit 5); Poisson trains within 2.5% of exp(-n tau) (limit 5) |
| C2 no wait between reset and the first gate | first step short | medium | row `reset_wait`; benches open the gate 1 us after RST falls | row `reset_wait` (core bench) | reset complete in 133 to 213 ns (limit 1000) |

## 3. Budgets moved or missed

The following budgets of the architecture were moved or are missed, with
every locked row and every row of the project's own still met.

| Budget | Plan | As built | Reason |
|---|---|---|---|
| T_W | 0.5 ns; 0.9 x T_W + skew at most 0.9 ns | 0.79 to 0.90 ns | the latched gate makes the aperture independent of T_W; a longer ramp on a 20 fF C_D tracks C_S better |
| C_S | 50 fF | four 19.8 fF MIM units, 79.4 fF, plus the follower and wiring | C_D is one unit of C_S's geometry |
| I_STARVE | a mirror of the replica | 8 nfet_01v8_lvt W 0.82 L 1 on VBS | copies of the L 4 replica give too little current for their drain capacitance (docs/failures.md, items 1 to 3) |
| Step over corners | 8.5 to 11.5 mV | 8.81 to 10.88 mV (corners), 8.02 to 11.12 mV (crossings) | the detector's swing and the gate delays still move T_W by about 10% |
| I_DIS during the packet | 2% | 2.74% at ss_cold, 2.0 to 2.6% at four crossings | not mended; the pair row is met at 0.074% |
| X dip at the crossing | 50 mV | 375 to 484 mV | bounded by its effect on the step (DR14) |
| Least excess bias | at most 1.0 V | 1.0 V | the INV1 trip point cannot fall far below the LVT threshold |
| Dead time | 5 to 40 ns | 9.0 to 16.2 ns (corners, pair at half a packet); A_N low 8.3 to 14.7 ns (corners), 5.7 to 17.3 ns (crossings) | quench L 8.5 |
| Pixel current | 1.8 uA | 1.72 uA | met |
