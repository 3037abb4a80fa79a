# OLACOUNT at the crossings of its ranges

The five locked corners pair the transistor corner, the supply and the
temperature in fixed ways. Slow transistors go with 1.62 V, -20 C and the MIM
low (ss_cold), fast ones with 1.98 V, 85 C and the MIM high (ff_hot), and the
skewed corners run at 1.98 V and 85 C with the MIM typical. The
specification's ranges (supply 1.62 to 1.98 V, temperature -20 to 85 C, excess
bias up to 1.5 V, the MIM corner independent of the transistors) also allow
crossings that none of the five covers. This record holds every block bench at
each of those crossings, run once outside CI.

Every figure below was produced on 2026-12-21 by `make crossings`, started
02:51:07 UTC and finished 02:53:44 UTC, on the tree of commit 8dd4987. At
the start the working copy differed from it only in comment lines of
cells/olacount_shaper.spice, in doc/datasheet.md and in signoff/pending. The
count, pair and aperture benches simulate the whole pixel as its drawn tile
(build/gds/olacount_pixel.gds) extracted whole. The shaper bench simulates the
drawn shaper (build/gds/olacount_shaper.gds) alone, and the core bench the
drawn core (build/gds/olacount_core.gds) alone with the readout's schematic.
Each layout is extracted by Magic with its wiring capacitance and without
wiring resistance, and netgen matched each of the 48 extractions to its
schematic. The GDS files were written by `make layout` at 02:32 UTC on the
same tree. Figures are read from the run's logs in `build/crossings`, either
CORNER/BENCH.log, which holds the figures and row verdicts that signoff
prints, or run.log and post.log of CORNER/BENCH/spec/BENCH/CORNER.

## 1. Crossings

The crossings are the corners of the configuration `signoff/crossings.toml`,
listed in the following table. The excess bias is 1.5 V at each of them, and
the count bench runs a second time at each with vex = 1.0 V.

| Crossing | Transistors | VDD (V) | Temperature (C) | MIM and poly resistors | Case |
|---|---|---|---|---|---|
| ss_cold_mim_high        | ss | 1.62 | -20 | high    | slow and cold with the MIM high, which is also the MIM against slow transistors |
| ss_cold_mim_typical     | ss | 1.62 | -20 | typical | slow and cold with the MIM typical |
| ff_hot_1v62_mim_low     | ff | 1.62 | 85  | low     | fast and hot at the low supply |
| ff_hot_1v62_mim_high    | ff | 1.62 | 85  | high    | fast and hot at the low supply |
| ff_hot_1v62_mim_typical | ff | 1.62 | 85  | typical | fast and hot at the low supply |
| ff_hot_mim_low          | ff | 1.98 | 85  | low     | the MIM against fast transistors |
| ss_hot_1v62             | ss | 1.62 | 85  | typical | slow and hot |
| ff_cold_1v98            | ff | 1.98 | -20 | typical | fast and cold |

## 2. Run

`make crossings` runs `signoff sim signoff/crossings.toml BENCH --corner C -j 1`
for each bench of the following table at each crossing, six runs at once,
each with its own output folder. The configuration includes the locked
limits, so signoff judges the locked rows step, inl, inl_stretch, function,
function_typical, aperture_in, aperture_out and pair at each crossing. The
other figures are held in this record to the locked droop row and to the
design budgets.

| Bench | Deck | Blocks as extracted | Figures taken here |
|---|---|---|---|
| count      | benches/count.sp    | the whole pixel, as its extracted tile | step_mv (each of 48), counted, inl_pct, x_dip_mv |
| count_vex1 | benches/count.sp, `--at vex=1.0` | the whole pixel, as its extracted tile | as count |
| shaper     | benches/shaper.sp   | the drawn shaper alone (quench schematic, SPAD model) | tw_ns, tw2_ns, skew_ps, deadtime_ns, ramp_share_pct, gmatch_ps, quench_peak_ua |
| pair       | benches/pair.sp     | the whole pixel, as its extracted tile | error_pct (events A and B), idis_dev_packet_pct, idis_dev_60ns_pct |
| aperture   | benches/aperture.sp | the whole pixel, as its extracted tile | inside_pct, outside_pct (before and after) |
| core       | benches/core.sp     | the drawn core alone (readout schematic) | step_min_mv, step_max_mv, inl_pct, droop0_mv_20us, droop_mv_20us, droop_steps, droop_temp_c, reset_done_ns, rstn_done_ns, pedestal_mv, sw1_vgs_v, col_settle_mv |

All 48 runs (40 benches and 8 count runs at vex = 1.0 V) ended with exit
status 0, and no measure failed. Each of the 104 locked-row verdicts that
signoff printed is met. The run took 2 min 37 s on an 8-core machine.

## 3. Step, function and INL

The count bench gives 48 events 1 us apart through the whole pixel. Its
figures at both excess biases are listed in the following table
(CORNER/count.log and count_vex1.log), against the locked step of 7 to 13 mV,
48 events counted and an INL of at most 2% of full scale (1% for the stretch
row). The step is given as the least and greatest of the 48, and the X dip
is node X's dip at the P/P_N crossing of the first event. The design budget
is 8.5 to 11.5 mV for the step and under 50 mV for the dip.

| Crossing | Step (mV) | Step, vex 1.0 (mV) | Counted, both biases | INL (% FS) | INL, vex 1.0 (% FS) | X dip (mV) | X dip, vex 1.0 (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold_mim_high        | 9.872 to 10.160  | 9.398 to 9.666   | 48 | 0.426 | 0.401 | 361.8 | 361.2 |
| ss_cold_mim_typical     | 10.054 to 10.374 | 9.485 to 9.782   | 48 | 0.455 | 0.423 | 361.6 | 360.8 |
| ff_hot_1v62_mim_low     | 8.597 to 8.840   | 8.600 to 8.846   | 48 | 0.384 | 0.386 | 323.1 | 323.0 |
| ff_hot_1v62_mim_high    | 8.273 to 8.467   | 8.273 to 8.468   | 48 | 0.335 | 0.335 | 323.7 | 323.6 |
| ff_hot_1v62_mim_typical | 8.432 to 8.664   | 8.434 to 8.666   | 48 | 0.359 | 0.358 | 323.5 | 323.4 |
| ff_hot_mim_low          | 9.402 to 9.778   | 9.231 to 9.600   | 48 | 0.452 | 0.449 | 444.2 | 445.6 |
| ss_hot_1v62             | 11.013 to 11.434 | 10.834 to 11.242 | 48 | 0.482 | 0.468 | 304.9 | 305.5 |
| ff_cold_1v98            | 8.336 to 8.519   | 8.162 to 8.338   | 48 | 0.341 | 0.336 | 467.8 | 469.3 |

The rows step, inl, inl_stretch, function and function_typical are met at
every crossing and both biases. The step spans 8.162 to 11.434 mV over all of
them. An excess bias of 1.0 V in place of 1.5 V lowers the step by 0.474 to
0.592 mV at the two ss_cold crossings and by 0.171 to 0.192 mV at
ff_hot_mim_low, ss_hot_1v62 and ff_cold_1v98. At the three ff_hot_1v62
crossings it moves the step by at most 0.006 mV. The steps at
ff_hot_1v62_mim_high, ff_hot_1v62_mim_typical and ff_cold_1v98 lie partly or
wholly under the 8.5 mV budget, and the X dip is over its budget at every
crossing (section 8).

## 4. Shaper

The shaper bench fires one photon through the SPAD model and the quench's
schematic into the drawn shaper, with VB made on the bench by an ideal IREF
into a replica unit. Its figures are given in the following table
(CORNER/shaper.log). The pulse width T_W is measured at IREF = 0.5 uA and
1.0 uA, the skew is the larger of the two P/P_N crossing offsets, and the
dead time runs from the anode edge to A_N re-armed.

| Crossing | T_W at 0.5 uA (ns) | T_W at 1.0 uA (ns) | Skew (ps) | Dead time (ns) |
|---|---|---|---|---|
| ss_cold_mim_high        | 0.969 | 0.666 | 22.95 | 16.0 |
| ss_cold_mim_typical     | 0.849 | 0.584 | 22.93 | 16.0 |
| ff_hot_1v62_mim_low     | 0.639 | 0.466 | 14.32 | 14.3 |
| ff_hot_1v62_mim_high    | 0.829 | 0.594 | 14.35 | 14.3 |
| ff_hot_1v62_mim_typical | 0.729 | 0.527 | 14.34 | 14.3 |
| ff_hot_mim_low          | 0.681 | 0.490 | 15.69 | 8.8  |
| ss_hot_1v62             | 0.955 | 0.692 | 13.09 | 18.4 |
| ff_cold_1v98            | 0.686 | 0.485 | 12.16 | 6.1  |

The budget for T_W at 0.5 uA is 0.68 to 0.92 ns, the limits of the drawn
shaper's own row pulse_width (signoff/olacount_blocks.toml), which is not
judged at the crossings. T_W is over it at ss_cold_mim_high and ss_hot_1v62
and under it at ff_hot_1v62_mim_low. C_D is a MIM unit, so T_W follows the
MIM corner (0.849 ns at ss_cold_mim_typical, 0.969 ns at ss_cold_mim_high).
The skew is within 30 ps, the limit of row pn_skew, which judges the pulse
bench on the whole tile and is not run here. The dead time is within its 5 to
40 ns budget at every crossing.

## 5. Pair and aperture

The pair bench gives a reference event and then two events (A, B) 60 ns
apart, and reads the deviation of the discharge current I_DIS during the
packet. The aperture bench gives one event 1 ns inside a 2 ns gate and one
1 ns before and 1 ns after such a gate. Their figures are listed in the
following table (CORNER/pair.log and aperture.log, with the order of the
events from post.log of each run folder). The design budget for I_DIS is a
deviation of at most 2% during the packet.

| Crossing | Pair A (%) | Pair B (%) | I_DIS during the packet (%) | Inside (% of step) | Before (% of step) | After (% of step) |
|---|---|---|---|---|---|---|
| ss_cold_mim_high        | 0.079 | 0.108 | 2.14 | 100.526 | 0.030 | 0.030 |
| ss_cold_mim_typical     | 0.077 | 0.106 | 2.30 | 100.481 | 0.029 | 0.029 |
| ff_hot_1v62_mim_low     | 0.113 | 0.102 | 1.36 | 100.259 | 0.056 | 0.045 |
| ff_hot_1v62_mim_high    | 0.059 | 0.071 | 1.18 | 100.218 | 0.047 | 0.047 |
| ff_hot_1v62_mim_typical | 0.092 | 0.081 | 1.27 | 100.288 | 0.046 | 0.046 |
| ff_hot_mim_low          | 0.102 | 0.102 | 1.46 | 100.311 | 0.051 | 0.051 |
| ss_hot_1v62             | 0.088 | 0.088 | 1.29 | 100.266 | 0.035 | 0.026 |
| ff_cold_1v98            | 0.059 | 0.082 | 1.95 | 100.586 | 0.059 | 0.047 |

The rows pair, aperture_in and aperture_out are met at every crossing.
Sixty nanoseconds after an event, I_DIS deviates by at most 0.0077% (budget
1%). The event inside the gate takes 0.22 to 0.59% more than the reference
steps at every crossing, which doc/datasheet.md (section 11) attributes to
GATE's coupling onto VB near the gate's opening.

## 6. Core and readout

The core bench drives the drawn core and the readout's schematic with ideal P
and P_N pulses, 0.5 ns wide, in place of the SPAD, quench and shaper, and
holds STORE for 20 us at 0 and at 48 counts. Its packet is not the pixel's,
so its step is not held to the 7 to 13 mV row. It is smaller than the pixel's
step at every crossing, so droop counted in the core's own mean step reads
high. Droop is read at the temperature of the crossing. The droop row applies
at 85 C, so only the five hot crossings bear on it, against at most one step
over 20 us. The reset times run from the fall of RST to STORE within 1 mV of
its reset level and to RST_N within 50 mV of VDD, the latter against at most
1000 ns (as row reset_wait). The core's figures are given in the following
table (run.log and post.log of CORNER/core/spec/core/CORNER).

| Crossing | Step (mV) | INL on STORE (% FS) | Droop temperature (C) | Droop, 0 counts (mV) | Droop, 0 counts (steps) | Droop, 48 counts (mV) | Droop, 48 counts (steps) | STORE reset (ns) | RST_N reset (ns) | Reset level above VDD (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_mim_high        | 4.768 to 4.849 | 0.139 | -20 | 0.324 | 0.067 | 0.232 | 0.048 | 120.5 | 212.9 | 5.218 |
| ss_cold_mim_typical     | 5.559 to 5.669 | 0.164 | -20 | 0.379 | 0.067 | 0.254 | 0.045 | 126.4 | 212.9 | 5.861 |
| ff_hot_1v62_mim_low     | 6.634 to 6.759 | 0.156 | 85  | 0.536 | 0.080 | 0.265 | 0.040 | 117.1 | 188.0 | 5.699 |
| ff_hot_1v62_mim_high    | 4.847 to 4.911 | 0.109 | 85  | 0.388 | 0.080 | 0.229 | 0.047 | 102.7 | 188.0 | 4.514 |
| ff_hot_1v62_mim_typical | 5.653 to 5.742 | 0.130 | 85  | 0.455 | 0.080 | 0.249 | 0.044 | 108.8 | 188.0 | 5.056 |
| ff_hot_mim_low          | 6.762 to 6.886 | 0.151 | 85  | 0.637 | 0.093 | 0.362 | 0.053 | 83.4  | 132.9 | 6.547 |
| ss_hot_1v62             | 5.581 to 5.684 | 0.151 | 85  | 0.453 | 0.080 | 0.252 | 0.045 | 135.8 | 230.2 | 5.116 |
| ff_cold_1v98            | 5.770 to 5.862 | 0.134 | -20 | 0.464 | 0.080 | 0.337 | 0.058 | 66.4  | 105.2 | 6.645 |

At the five hot crossings the droop is 0.080 to 0.093 step at 0 counts and
0.040 to 0.053 step at 48 counts.

## 7. Other budgets

The remaining figures of the shaper and core benches (CORNER/shaper.log and
the core's run.log) are summarized in the following table as their range
over the eight crossings. Every one is within its budget.

| Figure | Bench.figure | Range | Budget |
|---|---|---|---|
| starved ramp's share of T_W (%)                    | shaper.ramp_share_pct | 71.6 to 82.1    | at least 40 (as row starved_edge) |
| GATE to GL delay against anode to A_N delay (ps)   | shaper.gmatch_ps      | 60.1 to 83.8    | at most 100 |
| quench recharge current, peak (uA)                 | shaper.quench_peak_ua | 7.82 to 12.72   | under 40 |
| VGS of SW1 in the last packet (V)                  | core.sw1_vgs_v        | 0.903 to 0.985  | at least 0.774 |
| COL's movement, last 40 ns of a read (mV)          | core.col_settle_mv    | 0.0007 to 0.001 | at most 0.1 |

## 8. Misses

Every locked row judged here (step, INL, INL stretch, function, function
typical, aperture in and out, pair) is met at every crossing, at vex = 1.5 V
and at vex = 1.0 V. The locked droop row is not judged here (section 6).

The cases that miss a design budget are listed in the following table. None
is a locked row. The skew budget of 30 ps is met at every crossing, at
22.95 ps at most.

| Crossing | Figure | Result | Budget | Log |
|---|---|---|---|---|
| ss_cold_mim_high        | T_W at IREF 0.5 uA          | 0.969 ns                                    | 0.68 to 0.92 ns | shaper.log |
| ss_hot_1v62             | T_W at IREF 0.5 uA          | 0.955 ns                                    | 0.68 to 0.92 ns | shaper.log |
| ff_hot_1v62_mim_low     | T_W at IREF 0.5 uA          | 0.639 ns                                    | 0.68 to 0.92 ns | shaper.log |
| ff_hot_1v62_mim_high    | step                        | 8.273 to 8.467 mV (vex 1.0: 8.273 to 8.468) | 8.5 to 11.5 mV  | count.log, count_vex1.log |
| ff_hot_1v62_mim_typical | step                        | 8.432 to 8.664 mV (vex 1.0: 8.434 to 8.666) | 8.5 to 11.5 mV  | count.log, count_vex1.log |
| ff_cold_1v98            | step                        | 8.336 to 8.519 mV (vex 1.0: 8.162 to 8.338) | 8.5 to 11.5 mV  | count.log, count_vex1.log |
| ss_cold_mim_high        | I_DIS during the packet     | 2.14%                                       | at most 2%      | pair.log |
| ss_cold_mim_typical     | I_DIS during the packet     | 2.30%                                       | at most 2%      | pair.log |
| every crossing          | X dip at the P/P_N crossing | 304.9 to 467.8 mV (vex 1.0: 305.5 to 469.3) | under 50 mV     | count.log, count_vex1.log |

The pixel's step stays within its budget at the three crossings where T_W
misses (section 3). The X dip's effect on the step is bounded instead by the
row crossing_skew (skew bench, signoff/olacount_core.toml), which is not run
at the crossings.
