# OLACOUNT at the crossings of its ranges

The five locked corners pair the transistor corner, the supply and the
temperature in fixed ways. Slow transistors go with 1.62 V, -20 C and the MIM
low (ss_cold), fast ones with 1.98 V, 85 C and the MIM high (ff_hot), and the
skewed corners run at 1.98 V and 85 C with the MIM typical. The
specification's ranges (supply 1.62 to 1.98 V, temperature -20 to 85 C, excess
bias up to 1.5 V, the MIM corner independent of the transistors) also allow
crossings that none of the five covers. This record holds every block bench at
each of those crossings, run once outside CI.

Every figure below was produced on 2026-12-20 by the recipe of
`make crossings` with two simulations at once in place of its six, started
21:54:13 UTC and finished 21:59:59 UTC on the tree of commit fee960a, and is
read from that run's logs in `build/crossings/CORNER/BENCH`. The pixel core
(olacount_core) is simulated as the netlist extracted from its drawn layout
(build/gds/olacount_core.gds, written by `make layout`). The quench, the
shaper and the readout are simulated as their schematics (cells/CELL.spice).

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

`make crossings` runs `signoff sim signoff/crossings.toml BENCH --corner C`
for each bench of the following table at each crossing, six runs at once,
each with its own output folder. The configuration includes the locked
limits, so signoff judges the locked rows (step, INL and its stretch row,
function, aperture, pair) at each crossing. The other figures are held in
this record to the locked droop row and to the design budgets.

| Bench | Deck | Blocks as extracted | Figures taken here |
|---|---|---|---|
| count    | benches/count.sp    | core | step_mv (each of 48), counted, inl_pct, x_dip_mv |
| shaper   | benches/shaper.sp   | none | tw_ns, tw2_ns, skew_ps, deadtime_ns, ramp_share_pct, gmatch_ps, quench_peak_ua |
| pair     | benches/pair.sp     | core | error_pct (events A and B), idis_dev_packet_pct, idis_dev_60ns_pct |
| aperture | benches/aperture.sp | core | inside_pct, outside_pct (before and after) |
| core     | benches/core.sp     | core | step_min_mv, step_max_mv, inl_pct, droop0_mv_20us, droop_mv_20us, droop_steps, droop_temp_c, rstn_done_ns, sw1_vgs_v, col_settle_mv |

All 48 runs (40 benches and 8 count runs at vex = 1.0 V) ended with exit
status 0. No run crashed and no measure failed. Each of the 104 locked-row
verdicts that signoff printed is met. The whole run took 5 min 46 s on a
shared 8-core machine.

## 3. Step, function and INL

The count bench gives 48 events 1 us apart through the whole pixel. Its
figures at both excess biases are listed in the following table, against a
step of 7 to 13 mV, 48 events counted and an INL of at most 2% of full scale
(1% for the stretch row). The design budget for the step is 8.5 to 11.5 mV.

| Crossing | Step least (mV) | Step greatest (mV) | Counted | INL (% FS) | Step least, vex 1.0 (mV) | Step greatest, vex 1.0 (mV) | Counted, vex 1.0 | INL, vex 1.0 (% FS) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_mim_high        | 9.922  | 10.204 | 48 | 0.425 | 9.965  | 10.248 | 48 | 0.427 |
| ss_cold_mim_typical     | 10.203 | 10.522 | 48 | 0.458 | 10.251 | 10.571 | 48 | 0.460 |
| ff_hot_1v62_mim_low     | 8.495  | 8.677  | 48 | 0.330 | 8.524  | 8.708  | 48 | 0.332 |
| ff_hot_1v62_mim_high    | 8.102  | 8.243  | 48 | 0.289 | 8.123  | 8.265  | 48 | 0.289 |
| ff_hot_1v62_mim_typical | 8.283  | 8.442  | 48 | 0.308 | 8.307  | 8.468  | 48 | 0.310 |
| ff_hot_mim_low          | 9.065  | 9.305  | 48 | 0.336 | 9.046  | 9.286  | 48 | 0.337 |
| ss_hot_1v62             | 10.749 | 11.082 | 48 | 0.427 | 10.788 | 11.123 | 48 | 0.429 |
| ff_cold_1v98            | 8.040  | 8.195  | 48 | 0.306 | 8.020  | 8.174  | 48 | 0.303 |

The step spans 8.020 to 11.123 mV over all crossings and both biases, so
every step meets the locked row. The excess bias moves the step by at most
0.052 mV at any crossing. The steps at ff_hot_1v62_mim_high,
ff_hot_1v62_mim_typical and ff_cold_1v98, and the least step at
ff_hot_1v62_mim_low with vex = 1.5 V, lie under the 8.5 mV budget.

Node X dips at the P/P_N crossing of the first event, as the count bench
measures it. The dip is given in the following table, against a design budget
of under 50 mV.

| Crossing | X dip (mV) | X dip, vex 1.0 (mV) |
|---|---|---|
| ss_cold_mim_high        | 372.0 | 374.8 |
| ss_cold_mim_typical     | 374.3 | 374.2 |
| ff_hot_1v62_mim_low     | 316.4 | 318.6 |
| ff_hot_1v62_mim_high    | 320.4 | 319.9 |
| ff_hot_1v62_mim_typical | 319.3 | 320.0 |
| ff_hot_mim_low          | 438.1 | 438.5 |
| ss_hot_1v62             | 311.0 | 310.7 |
| ff_cold_1v98            | 469.7 | 466.7 |

## 4. Shaper

The shaper bench fires one photon through the SPAD model and the quench
into the shaper. Its figures are given in the following table. The pulse
width T_W is measured at IREF = 0.5 uA and 1.0 uA, the skew is the larger of
the two P/P_N crossing offsets, and the dead time runs from the anode edge to
A_N re-armed. The last column is 0.9 x T_W + skew, computed from T_W at
0.5 uA and the skew, against the 0.9 ns that the aperture budget allows.

| Crossing | T_W at 0.5 uA (ns) | T_W at 1.0 uA (ns) | Skew (ps) | Dead time (ns) | 0.9 x T_W + skew (ns) |
|---|---|---|---|---|---|
| ss_cold_mim_high        | 1.003 | 0.731 | 27.42 | 14.74 | 0.930 |
| ss_cold_mim_typical     | 0.889 | 0.656 | 27.41 | 14.74 | 0.828 |
| ff_hot_1v62_mim_low     | 0.649 | 0.493 | 11.90 | 13.68 | 0.596 |
| ff_hot_1v62_mim_high    | 0.831 | 0.613 | 11.92 | 13.68 | 0.760 |
| ff_hot_1v62_mim_typical | 0.735 | 0.550 | 11.90 | 13.68 | 0.673 |
| ff_hot_mim_low          | 0.675 | 0.496 | 15.15 | 8.46  | 0.622 |
| ss_hot_1v62             | 0.954 | 0.721 | 9.85  | 17.27 | 0.869 |
| ff_cold_1v98            | 0.690 | 0.499 | 9.54  | 5.67  | 0.631 |

The P/P_N skew is within its 30 ps row (pn_skew) and the dead time within
its 5 to 40 ns budget at every crossing. With the MIM and poly resistors high,
T_W at ss_cold_mim_high grows to 1.003 ns, and 0.9 x T_W + skew exceeds the
aperture budget by 30 ps. The aperture rows are met there (section 5).

## 5. Pair and aperture

The pair bench gives a reference event and then two events (A, B) 60 ns
apart, and reads the deviation of the discharge current I_DIS during the
packet. The aperture bench gives one event 1 ns inside a 2 ns gate and one
1 ns before and 1 ns after such a gate. Their figures are listed in the
following table, against a pair error of at most 10%, at least 90% of a step
inside the gate and at most 10% outside it. The design budget for I_DIS is a
deviation of at most 2% during the packet.

| Crossing | Pair A (%) | Pair B (%) | I_DIS during the packet (%) | Inside (% of step) | Before (% of step) | After (% of step) |
|---|---|---|---|---|---|---|
| ss_cold_mim_high        | 0.020 | 0.010 | 2.46 | 99.9951 | 0.030 | 0.030 |
| ss_cold_mim_typical     | 0.048 | 0.038 | 2.59 | 99.9523 | 0.038 | 0.038 |
| ff_hot_1v62_mim_low     | 0.058 | 0.046 | 1.64 | 99.9249 | 0.046 | 0.058 |
| ff_hot_1v62_mim_high    | 0.049 | 0.061 | 1.48 | 99.9088 | 0.036 | 0.036 |
| ff_hot_1v62_mim_typical | 0.047 | 0.036 | 1.56 | 99.9288 | 0.048 | 0.048 |
| ff_hot_mim_low          | 0.097 | 0.108 | 2.03 | 99.9785 | 0.065 | 0.065 |
| ss_hot_1v62             | 0.018 | 0.036 | 1.63 | 99.9367 | 0.027 | 0.027 |
| ff_cold_1v98            | 0.049 | 0.085 | 2.53 | 99.9939 | 0.061 | 0.049 |

Sixty nanoseconds after an event, I_DIS deviates by at most 0.0034% (budget
1%).

## 6. Core and readout

The core bench drives olacount_core and olacount_readout with ideal P and
P_N pulses, 0.5 ns wide, in place of the SPAD, quench and shaper, and holds
STORE for 20 us at 0 and at 48 counts. Its packet is not the pixel's, so its
step is not held to the 7 to 13 mV row. It is smaller than the pixel's step
at every crossing, so droop counted in the core's own mean step reads high.
Droop is read at the temperature of the crossing. The droop row applies at
85 C, so only the five hot crossings bear on it, against at most one step
over 20 us. The core's figures are given in the following table.

| Crossing | Step least (mV) | Step greatest (mV) | INL on STORE (% FS) | Droop temperature (C) | Droop, 0 counts (mV) | Droop, 0 counts (steps) | Droop, 48 counts (mV) | Droop, 48 counts (steps) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_mim_high        | 4.732 | 4.810 | 0.138 | -20 | 0.321 | 0.067 | 0.233 | 0.049 |
| ss_cold_mim_typical     | 5.510 | 5.618 | 0.162 | -20 | 0.376 | 0.068 | 0.254 | 0.046 |
| ff_hot_1v62_mim_low     | 6.560 | 6.686 | 0.155 | 85  | 0.531 | 0.080 | 0.262 | 0.040 |
| ff_hot_1v62_mim_high    | 4.801 | 4.872 | 0.111 | 85  | 0.384 | 0.079 | 0.224 | 0.046 |
| ff_hot_1v62_mim_typical | 5.602 | 5.690 | 0.128 | 85  | 0.451 | 0.080 | 0.245 | 0.043 |
| ff_hot_mim_low          | 6.686 | 6.813 | 0.150 | 85  | 0.631 | 0.093 | 0.355 | 0.053 |
| ss_hot_1v62             | 5.531 | 5.632 | 0.150 | 85  | 0.450 | 0.081 | 0.251 | 0.045 |
| ff_cold_1v98            | 5.716 | 5.809 | 0.133 | -20 | 0.459 | 0.080 | 0.331 | 0.057 |

## 7. Other budgets

The remaining figures of the shaper and core benches are summarized in the
following table as their range over the eight crossings. Every one is within
its row or budget.

| Figure | Bench.figure | Range | Row or budget |
|---|---|---|---|
| starved ramp's share of T_W (%)              | shaper.ramp_share_pct | 63.5 to 76.2    | at least 40 (row starved_edge) |
| INVG against INV1 delay (ps)                 | shaper.gmatch_ps      | 32.9 to 51.4    | at most 100 |
| quench recharge current, peak (uA)           | shaper.quench_peak_ua | 7.76 to 12.70   | under 40 |
| RST low to RST_N within 50 mV of VDD (ns)    | core.rstn_done_ns     | 105.2 to 230.2  | at most 1000 (row reset_wait) |
| VGS of SW1 in the last packet (V)            | core.sw1_vgs_v        | 0.903 to 0.985  | at least 0.774 |
| COL's movement, last 40 ns of a read (mV)    | core.col_settle_mv    | 0.0007 to 0.002 | at most 0.1 |

## 8. Misses

Every locked row judged here (step, INL, INL stretch, function, aperture in
and out, pair) is met at every crossing, at vex = 1.5 V and at vex = 1.0 V.
Droop is at most 0.093 step at the hot crossings.

The cases that miss a budget are listed in the following table. All are
design budgets, not locked rows. Figures at vex = 1.0 V are given where the
count bench was run at both biases.

| Crossing | Figure | Result | Budget |
|---|---|---|---|
| ss_cold_mim_high        | 0.9 x T_W + skew             | 0.930 ns                                    | at most 0.9 ns |
| ff_hot_1v62_mim_low     | step                         | 8.495 to 8.677 mV (vex 1.0: 8.524 to 8.708) | 8.5 to 11.5 mV |
| ff_hot_1v62_mim_high    | step                         | 8.102 to 8.243 mV (vex 1.0: 8.123 to 8.265) | 8.5 to 11.5 mV |
| ff_hot_1v62_mim_typical | step                         | 8.283 to 8.442 mV (vex 1.0: 8.307 to 8.468) | 8.5 to 11.5 mV |
| ff_cold_1v98            | step                         | 8.040 to 8.195 mV (vex 1.0: 8.020 to 8.174) | 8.5 to 11.5 mV |
| ss_cold_mim_high        | I_DIS during the packet      | 2.46%                                       | at most 2% |
| ss_cold_mim_typical     | I_DIS during the packet      | 2.59%                                       | at most 2% |
| ff_hot_mim_low          | I_DIS during the packet      | 2.03%                                       | at most 2% |
| ff_cold_1v98            | I_DIS during the packet      | 2.53%                                       | at most 2% |
| ss_cold_mim_high        | X dip at the P/P_N crossing  | 372.0 mV (vex 1.0: 374.8)                   | under 50 mV |
| ss_cold_mim_typical     | X dip at the P/P_N crossing  | 374.3 mV (vex 1.0: 374.2)                   | under 50 mV |
| ff_hot_1v62_mim_low     | X dip at the P/P_N crossing  | 316.4 mV (vex 1.0: 318.6)                   | under 50 mV |
| ff_hot_1v62_mim_high    | X dip at the P/P_N crossing  | 320.4 mV (vex 1.0: 319.9)                   | under 50 mV |
| ff_hot_1v62_mim_typical | X dip at the P/P_N crossing  | 319.3 mV (vex 1.0: 320.0)                   | under 50 mV |
| ff_hot_mim_low          | X dip at the P/P_N crossing  | 438.1 mV (vex 1.0: 438.5)                   | under 50 mV |
| ss_hot_1v62             | X dip at the P/P_N crossing  | 311.0 mV (vex 1.0: 310.7)                   | under 50 mV |
| ff_cold_1v98            | X dip at the P/P_N crossing  | 469.7 mV (vex 1.0: 466.7)                   | under 50 mV |

The X dip's effect on the step is bounded instead by the row crossing_skew
(skew bench), which is not run at the crossings.
