# Design review: the project's answers

The findings DR1 to DR8 come from the design review of the plan (the shared
document "Design review of the OLACOUNT plan"); cases C1 and C2 from the
second review of the plan (issue 4). For each: the run or bench figure that
answers it and its result, or "open" with what will answer it. All figures
are on the schematic (nothing is drawn yet), from `make test`
(`signoff run signoff/olacount.toml`); `docs/figures.md` holds them per
corner, written by `tools/figures.py` from that run's logs.

| Finding | Answered by | Result |
|---|---|---|
| DR1 the shaper starved the wrong edge | row `starved_edge`: shaper bench, T_W and one starving unit's current at IREF 0.5 and 1.0 uA; count bench at tt | met: the starved ramp is 49 to 54% of T_W at the five corners (min 40); T_W 0.50 to 0.65 ns; step 9.65 to 10.60 mV. T_W does not halve when IREF doubles (ratio 1.23 to 1.25), because the bank is LVT and its current rises by 1.6 only, and the rest of T_W is gate delay |
| DR2 X follows STORE; SW1 headroom at the hot corners | count bench: x_swing_mv, step_first_mv, step_last_mv at every corner; core bench: sw1_vgs_v, sw1_vds_last_v | X moves 0.1 to 2.4 mV over the range (count: a mean over the settled 0.3 ns of a packet, so it scatters), 1.4 to 1.7 mV with ideal pulses (core); VGS(SW1) 0.95 to 1.03 V against the 0.774 V needed, VDS of SW1 at the last count 0.48 to 0.64 V. Steps fall 4.2 to 4.9% from first to last, more than the 0.5% of Q budgeted for the X term alone (the follower's gate on STORE and SW1's gate coupling also change with STORE; not separated yet); INL 0.36 to 0.48% FS (limit 2, stretch 1): met |
| DR3 VB a port; the starving device kicked VB | pixel netlist (VB is a core port; the bank sits on VBS behind a pseudo-resistor and 400 fF); pair bench at ss_cold | pair row met: 2.5% and 3.7% (limit 10). I_DIS deviation 60 ns after an event 0.005% (budget 1%); during the packet 2.7%, over the 2% budget: VB moves 1.9 mV in the packet. The likely path is MDIS's gate-drain capacitance, as X is kicked at the P/P_N crossings; no run has isolated it yet. Open against the budget, not against a row |
| DR4 droop budget; reset dumps charge | droop bench at 85 C at every corner; count bench reset_level_v and pedestal_mv; core bench droop at 0 and 48 counts | droop at most 0.095 step in 20 us (limit 1); reset pedestal 3.4 to 4.6 mV above VDD, with one L 0.5 reset PMOS released slowly (RST_N over about 120 to 190 ns); holds start 1 us after the last edge |
| DR5 step inside 7 to 13 mV over corners | row `step` at the five corners | met: 9.65 to 10.60 mV. The packet tracks C_S through T_W: the detector swing is referenced to an LVT \|Vtp\| and the bank's current to VB; C_S sized last to centre the step |
| DR6 STORE's capacitance and level depend on SEL | count bench in frame order (count with SEL low, read with SEL high, STORE read 0.55 us after SEL falls), sel_jump_mv | STORE sits 7.0 to 15.2 mV higher with SEL high; a real nfet column sink; each step compares two SEL-low reads |
| DR7 model fitted to separate benches | open: the behavioural model is not built (signoff/pending, behavioural_model) | the model bench will take the step through the whole event chain |
| DR8 benches measured the wrong thing | pixel net `store` probed as v(xdut.store); count bench 49 samples, 48 steps each judged; aperture bench one event per 200 ns window against references on either side; every measure checked (a bench exits with an error when one fails) | met: 48 step values per corner in the CI run; aperture inside 98.7 to 99.1%, outside at most 0.09% |
| C1 the model's dead time and aperture are never measured | open, not built: the model's description in signoff/pending carries the rule (dead time and aperture from the transistors at each corner, dead time as tau of the Poisson comparison). The shaper bench already prints the dead time: 5.1 to 10.4 ns | open with the model |
| C2 no wait agreed between reset release and the first gate | row `reset_wait` (core bench, RST low to RST_N within 50 mV of VDD, at most 1000 ns, every corner); the count bench opens its first event exactly 1 us after RST falls; the rule is in the sequencer's description in signoff/pending | met: 122 to 190 ns; the first step is a full step at every corner (10.1 to 10.6 mV) |

## Budgets moved in this cut

- **Starving device.** The plan asked for copies of the L = 4 replica; they
  cannot give T_W = 0.5 ns (docs/failures.md, items 1 to 3). The bank is eight
  nfet_01v8_lvt of W 0.84, L 1 on VBS. Its current follows VB through a
  different device, so the step's tracking rests on measured corners, not on a
  current ratio: the step spread is 9.65 to 10.60 mV.
- **Steering switches L 3** (plan: 0.5 to 1), for matching (failures item 11).
- **C_S about 58 fF in all** (plan: 50 fF), sized last to centre the step.
- **Detector** an LVT PMOS, for a swing of about |Vtp| with less delay.
- **Pixel current** 1.70 uA at 1 MHz (budget 1.8, limit 2.5): met.
- **P/P_N skew** 21 to 35 ps (budget 30 ps): over it at ss_cold and
  fs_hot, with the aperture and step rows met.
