# OLACOUNT at the crossings of its ranges (schematic)

The five locked corners pair the transistor corner, the supply and the
temperature in fixed ways: slow transistors with 1.62 V, -20 C and the MIM
low (ss_cold), fast ones with 1.98 V, 85 C and the MIM high (ff_hot), and the
skewed corners at 1.98 V, 85 C with the MIM typical. The specification's
ranges (supply 1.62 to 1.98 V, temperature -20 to 85 C, excess bias up to
1.5 V, the MIM corner independent of the transistors) also allow crossings
that none of the five covers. This record holds every block bench at each of
those crossings, run once outside CI.

Every figure below was produced by `make crossings` on 2026-12-20, started
18:45:45 UTC and finished 18:48:50 UTC, and is read from that run's logs in
`build/crossings/CORNER/BENCH`. Every block is simulated as its schematic.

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
limits, so signoff judges the locked rows (step, INL, function, aperture,
pair) at each crossing. Dead time, skew and droop are held to their limits
in this record.

| Bench | Deck | Figures taken here |
|---|---|---|
| count    | benches/count.sp    | step_mv (each of 48), counted, inl_pct |
| shaper   | benches/shaper.sp   | tw_ns, tw2_ns, skew_ps, deadtime_ns |
| pair     | benches/pair.sp     | error_pct (events A and B) |
| aperture | benches/aperture.sp | inside_pct, outside_pct (before and after) |
| core     | benches/core.sp     | step_min_mv, step_max_mv, inl_pct, droop0_mv_20us, droop_mv_20us, droop_steps, droop_temp_c |

All 48 runs (40 benches and 8 count runs at vex = 1.0 V) ended with exit
status 0. No run crashed and no measure failed. The whole target took
3 min 6 s on a shared 8-core machine.

## 3. Step, function and INL

The count bench gives 48 events 1 us apart through the whole pixel. Its
figures at both excess biases are listed in the following table, against a
step of 7 to 13 mV, 48 events counted and an INL of at most 2% of full
scale.

| Crossing | Step least (mV) | Step greatest (mV) | Counted | INL (% FS) | Step least, vex 1.0 (mV) | Step greatest, vex 1.0 (mV) | Counted, vex 1.0 | INL, vex 1.0 (% FS) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_mim_high        | 9.952  | 10.241 | 48 | 0.432 | 9.988  | 10.276 | 48 | 0.431 |
| ss_cold_mim_typical     | 10.345 | 10.681 | 48 | 0.473 | 10.383 | 10.722 | 48 | 0.475 |
| ff_hot_1v62_mim_low     | 8.756  | 9.024  | 48 | 0.393 | 8.788  | 9.056  | 48 | 0.396 |
| ff_hot_1v62_mim_high    | 8.160  | 8.361  | 48 | 0.337 | 8.183  | 8.385  | 48 | 0.339 |
| ff_hot_1v62_mim_typical | 8.430  | 8.663  | 48 | 0.368 | 8.458  | 8.691  | 48 | 0.367 |
| ff_hot_mim_low          | 9.273  | 9.575  | 48 | 0.382 | 9.254  | 9.555  | 48 | 0.382 |
| ss_hot_1v62             | 10.925 | 11.352 | 48 | 0.487 | 10.967 | 11.400 | 48 | 0.490 |
| ff_cold_1v98            | 8.159  | 8.327  | 48 | 0.312 | 8.134  | 8.300  | 48 | 0.311 |

The step spans 8.134 to 11.400 mV over all crossings and both biases. The
excess bias moves the step by less than 0.05 mV at any crossing.

## 4. Shaper

The shaper bench fires one photon through the SPAD model and the quench
into the shaper. Its figures are given in the following table. The pulse
width T_W is measured at IREF = 0.5 uA and 1.0 uA, the skew is the larger of
the two P/P_N crossing offsets, and the dead time runs from the anode edge to
A_N re-armed. The last column is 0.9 x T_W + skew, computed from T_W at
0.5 uA and the skew, against the 0.9 ns that the aperture budget allows.

| Crossing | T_W at 0.5 uA (ns) | T_W at 1.0 uA (ns) | Skew (ps) | Dead time (ns) | 0.9 x T_W + skew (ns) |
|---|---|---|---|---|---|
| ss_cold_mim_high        | 0.948 | 0.697 | 40.7 | 11.02 | 0.894 |
| ss_cold_mim_typical     | 0.842 | 0.627 | 40.7 | 11.02 | 0.799 |
| ff_hot_1v62_mim_low     | 0.619 | 0.474 | 29.4 | 9.93  | 0.586 |
| ff_hot_1v62_mim_high    | 0.790 | 0.588 | 29.4 | 9.93  | 0.741 |
| ff_hot_1v62_mim_typical | 0.700 | 0.528 | 29.4 | 9.93  | 0.659 |
| ff_hot_mim_low          | 0.636 | 0.471 | 27.8 | 6.09  | 0.601 |
| ss_hot_1v62             | 0.914 | 0.700 | 36.7 | 12.67 | 0.860 |
| ff_cold_1v98            | 0.649 | 0.473 | 19.1 | 4.22  | 0.604 |

The design budgets hold the dead time between 5 and 40 ns and the P/P_N
crossing within 30 ps. Note that ss_cold_mim_high leaves 6 ps of the aperture
budget, the least of any crossing.

## 5. Pair and aperture

The pair bench gives a reference event and then two events (A, B) 60 ns
apart. The aperture bench gives one event 1 ns inside a 2 ns gate and one
1 ns before and 1 ns after such a gate. Their figures are listed in the
following table, against a pair error of at most 10%, at least 90% of a step
inside the gate and at most 10% outside it.

| Crossing | Pair A (%) | Pair B (%) | Inside (% of step) | Before (% of step) | After (% of step) |
|---|---|---|---|---|---|
| ss_cold_mim_high        | 0.039 | 0.000 | 100.0 | 0.029 | 0.029 |
| ss_cold_mim_typical     | 0.019 | 0.009 | 99.97 | 0.038 | 0.038 |
| ff_hot_1v62_mim_low     | 0.011 | 0.011 | 99.94 | 0.056 | 0.056 |
| ff_hot_1v62_mim_high    | 0.024 | 0.012 | 99.97 | 0.048 | 0.048 |
| ff_hot_1v62_mim_typical | 0.012 | 0.035 | 100.0 | 0.058 | 0.046 |
| ff_hot_mim_low          | 0.073 | 0.084 | 100.0 | 0.063 | 0.063 |
| ss_hot_1v62             | 0.000 | 0.062 | 99.94 | 0.035 | 0.035 |
| ff_cold_1v98            | 0.036 | 0.084 | 100.0 | 0.060 | 0.060 |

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
| ss_cold_mim_high        | 5.021 | 5.108 | 0.143 | -20 | 0.338 | 0.067 | 0.239 | 0.047 |
| ss_cold_mim_typical     | 5.901 | 6.022 | 0.170 | -20 | 0.399 | 0.067 | 0.260 | 0.044 |
| ff_hot_1v62_mim_low     | 7.115 | 7.259 | 0.167 | 85  | 0.566 | 0.079 | 0.266 | 0.037 |
| ff_hot_1v62_mim_high    | 5.108 | 5.177 | 0.113 | 85  | 0.402 | 0.078 | 0.231 | 0.045 |
| ff_hot_1v62_mim_typical | 6.003 | 6.104 | 0.137 | 85  | 0.474 | 0.078 | 0.250 | 0.041 |
| ff_hot_mim_low          | 7.256 | 7.398 | 0.161 | 85  | 0.673 | 0.092 | 0.366 | 0.050 |
| ss_hot_1v62             | 5.923 | 6.036 | 0.157 | 85  | 0.474 | 0.079 | 0.257 | 0.043 |
| ff_cold_1v98            | 6.131 | 6.233 | 0.138 | -20 | 0.489 | 0.079 | 0.343 | 0.055 |

## 7. Misses

Every locked row judged here (step, INL, function, aperture in and out,
pair) is met at every crossing, at vex = 1.5 V and at vex = 1.0 V. Droop is
at most 0.092 step at the hot crossings.

The cases that miss a limit are listed in the following table. Both limits
are design budgets, not locked rows.

| Crossing | Figure | Result | Limit |
|---|---|---|---|
| ff_cold_1v98        | dead time            | 4.22 ns | 5 to 40 ns |
| ss_cold_mim_high    | P/P_N crossing skew  | 40.7 ps | within 30 ps |
| ss_cold_mim_typical | P/P_N crossing skew  | 40.7 ps | within 30 ps |
| ss_hot_1v62         | P/P_N crossing skew  | 36.7 ps | within 30 ps |
