==============================================================
OLACOUNT design review: findings and the runs that answer them
==============================================================

1. Scope
========

The findings DR1 to DR8 come from the review of the plan, DR9 to DR17 from the
review of the first cut, C1 and C2 from the second review of the plan, DR18 to
DR26 from the review of the built pixel, DR27 to DR31 from the review of the
array plan, DR32 to DR38 from the review of the drawn tile, and DR39 from the
review of the documents; A1 to A4 are the cases of the array plan's review
that it found to hold and that concern the column, each now run. Each row
gives the failing case, its severity (high: a locked row or the counting
function fails; medium: a budget or a corner case fails; low: a margin), the
fix or the reason for none, the run that covers it and its result.

Every figure is from the ``make test`` of ``bash .ci/run`` on a clean clone on
2026-12-21 (the run that ``doc/figures.md`` and the README quote) unless
another run is named. In that run the pixel is
its drawn tile extracted whole; the core's own rows simulate the extracted
core alone, and each block's own row the extracted block alone. A slip named
in a row was applied to a scratch copy of the project, never to the product.

2. Findings
===========

The table below holds every finding with its answer.

.. list-table::
   :header-rows: 1
   :widths: 10 18 6 22 20 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Run
     - Result
   * - DR1 the shaper starved the wrong edge
     - every event: T_W about 50 ps
     - high
     - the starved ramp on B ends P
     - row ``starved_edge`` (pulse bench on the tile, T_W at IREF 0.5 and 1.0 uA)
     - ramp share 72 to 82% of T_W (min 40); T_W 0.75 to 0.91 ns
   * - DR2 X follows STORE; SW1 headroom
     - last counts at the hot corners
     - medium
     - SW1/SW2 L 3, one X diffusion; headroom checked
     - count bench (x_swing_mv, first and last steps); core bench (sw1_vgs_v)
     - X moves 0.6 to 2.7 mV over 48 counts; VGS(SW1) 0.95 to 1.03 V against 0.774 V needed; steps fall 3.0 to 3.7% from first to last; INL 0.38 to 0.48% FS
   * - DR3 VB a port; the starving device kicked VB
     - pair at ss_cold
     - high
     - VB a core port; the bank on VBS behind a pseudo-resistor and 400 fF
     - row ``pair``; pair bench (idis_dev_packet_pct)
     - pair 0.10% (limit 10); I_DIS moves 2.46% during the packet (budget 2%, missed) and 0.007% 60 ns later
   * - DR4 droop budget; reset charge
     - droop at 85 C; pedestal
     - medium
     - one L 0.5 reset PMOS released slowly; holds 1 us after the last edge
     - row ``droop``; core configuration row ``droop`` (extracted core alone)
     - droop 0.054 step at most (tile), 0.095 step (core alone); pedestal 5.2 to 6.6 mV
   * - DR5 step over corners
     - steps of 13 to 15 mV
     - high
     - superseded by DR9
     - row ``step``
     - see DR9
   * - DR6 STORE depends on SEL
     - model and count bench
     - medium
     - count with SEL low, read with SEL high; real column sink
     - count bench (sel_jump_mv)
     - STORE 12.0 to 16.5 mV higher with SEL high (the tile's wiring adds to the follower's gate); each step compares two SEL-low reads
   * - DR7 model fitted to separate benches
     - model row
     - high
     - model bench through the whole event chain of the extracted tile and column; levels below the reset level take VBS as a real reset leaves it (doc/failures.md, item 51); the step's drift after a reset, the held opening and the long tables (item 65); per-step residual checked; the column's read compared at OUT
     - rows ``model``, ``model_step`` and ``model_out`` (model bench, Icarus and Verilator)
     - COL within 0.16 to 0.75 mV of the transistors (limit 5); each COL step within 0.37 to 0.48% (limit 1); OUT within 0.42 to 3.25 mV (limit 5); the two simulators agree exactly
   * - DR8 benches measured the wrong thing
     - probes, 47 steps, aperture
     - high
     - ``store`` net, 49 samples, one event per window, measures checked
     - count and aperture benches
     - 48 steps judged per corner; aperture in 100.3% or more, out 0.049% at most
   * - DR9 the packet does not track C_S
     - step 12.95 to 13.91 mV at ss_cold with the MIM low
     - high
     - C_S four 3 x 3 um MIM units and C_D one more; detector an LVT inverter; bank W 0.80 to centre the step on the tile
     - row ``step`` at the five corners; ``make crossings``
     - step 9.13 to 11.27 mV at the five corners; 8.16 to 11.43 mV at the eight crossings (budget 8.5 to 11.5 missed at ff, 1.62 V, 85 C with the MIM high or typical, and at ff, 1.98 V, -20 C; doc/crossings.md)
   * - DR10 no wire loads on undrawn blocks
     - T_W +7% for 1 fF on B
     - medium
     - every block is drawn and the pixel is simulated as its tile extracted whole, so no estimated wire load remains
     - every pixel row (tile extracted); blocks configuration (each block extracted alone)
     - every row met; drawing the shaper first lengthened T_W by 22%, mended by placement and two sizes (doc/failures.md, item 44)
   * - DR11 packet depends on time since the last event
     - -2.5 to -5.9% at 20 to 200 ns
     - high
     - bank switched on its drain side, so its drain rests at VSS
     - row ``interval`` (interval bench, previous event in and out of the gate)
     - 0.73% at most from 60 ns to 10 us (limit 2); 1.28% at 20 ns
   * - DR12 events lost below about 1 V of excess bias
     - no P at vex 0.92 to 1.0 V
     - medium
     - LVT pull-down in INV1; least excess bias stated as 1.0 V
     - rows ``function_least_vex`` and ``step_least_vex``
     - 48 of 48 counted, steps 9.01 to 11.13 mV at vex 1.0 V; anode peak 0.86 V
   * - DR13 VBS takes milliseconds at power-up
     - steps 12 times too large after power-up
     - high
     - VBS tied to VB while RST is high; the tie released on a ramp mirrored from VB
     - row ``startup`` (startup bench from zero supply)
     - settled at the first frame, 1.55 us at every corner (limit 100); the release still leaves VBS 1.6 mV under VB at tt for milliseconds, about 1% of the step (datasheet, section 11)
   * - DR14 P and P_N cross low; X dips
     - X dips 0.35 to 0.48 V at each crossing
     - medium
     - term bounded, not removed: the dip is the switches' channel charge, the same at every event
     - rows ``crossing_skew`` (core configuration, P_N 20 ps early or late) and ``pn_skew`` (pulse bench on the tile)
     - step changes 1.25 to 1.36% for 20 ps of skew (limit 2); skew 11 to 24 ps (limit 30); X dip 360 to 497 mV (budget 50 mV, missed)
   * - DR15 B overshoots VDD
     - B 0.55 V above VDD
     - low
     - C_D on B (20 fF)
     - shaper bench, drawn shaper alone (b_over_vdd_mv)
     - B peaks 4 to 14 mV above VDD
   * - DR16 ideal 1 ohm tie between IREF and VB
     - LVS of the drawn core
     - medium
     - one port VB; the tile labels it IREF on the column line
     - core and blocks configurations, ``lvs``
     - LVS match for the core and for the tile
   * - DR17 the gate cuts the pulse
     - 84% and 80% of a step 0.2 ns from the edges
     - high
     - GATE sampled at the event's edge by a latch that A_N closes; GATE now enters the latch directly (DR19)
     - rows ``edges_in`` and ``edges_out`` (edges bench)
     - 99.56% or more inside, 0.98% at most outside
   * - C1 model's dead time and aperture never measured
     - model bench
     - medium
     - both measured on the transistors in the model bench
     - rows ``dead_time``, ``model_burst`` and ``poisson`` (model bench)
     - dead time 9.6 to 18.0 ns; a 60-photon burst at n x tau = 1 within 3.0 mV of the transistors (limit 5); Poisson trains within 2.2% of exp(-n tau) (limit 5)
   * - C2 no wait between reset and the first gate
     - first step short
     - medium
     - row ``reset_wait``; benches open the gate 1 us after RST falls
     - row ``reset_wait`` (core configuration)
     - reset complete in 133 to 213 ns (limit 1000)
   * - DR18 the step follows IREF
     - steps 9.36, 10.26 and 13.38 mV at IREF 0.5, 0.6 and 1.0 uA (tt)
     - high
     - IREF 0.5 uA, shown 20% high at ss_cold and 20% low at ff_hot only (datasheet, section 3); the frame takes ``iref`` as a parameter; the count bench prints the step's exponent against IREF
     - rows ``step_iref_high``, ``function_iref_high`` (0.6 uA, ss_cold), ``step_iref_low``, ``function_iref_low`` (0.4 uA, ff_hot); count bench (step_iref_exponent)
     - 11.07 to 11.49 mV at 0.6 uA, ss_cold; 8.28 to 8.53 mV at 0.4 uA, ff_hot; 48 of 48 at both; exponent 0.44 to 0.48
   * - DR19 the gate running draws over 2.5 uA
     - 2.76 uA at 50 MHz, tt
     - high
     - GATE latched with no gate inverter, GLB drives the NOR, its PMOS W 1 (doc/failures.md, items 43 and 50); the power bench gates at 50 MHz
     - row ``power`` (power bench, 2 ns windows every 20 ns, 1 MHz events inside them); ``make gate-rate``
     - 2.32 uA at 50 MHz on the tile (limit 2.5); the gate path switches 11.4 fC a cycle (budget 12); 1.76 to 2.66 uA from 1 to 80 MHz (doc/gate_rate.md)
   * - DR20 column offset and row-coupled reset
     - COL's reset level spreads by 21.5 mV
     - high
     - the shared column reads each pixel's signal and then its own reset with SEL high (correlated double sampling); the sequencer resets a row with SEL high in its read
     - row ``cds_count_error`` (CDS bench, 50 fixed-seed samples of the extracted pixel and column at tt, ss_cold and ff_hot); column bench rows ``out_step``, ``out_inl``, ``out_settle``
     - count error after CDS 0.133, 0.132 and 0.134 count sigma at tt, ss_cold and ff_hot (limit 0.25), against 2.45, 2.22 and 2.60 counts read at COL on the same samples; OUT steps 17.3 to 20.6 mV, INL at OUT 0.35 to 0.48% FS, OUT at its sample within 0.49% of a step
   * - DR21 the model's aperture never compared
     - model rows blind to a 3 ns shift of the aperture tables
     - medium
     - the compared frame gains 2 ns windows with events 1.0, 0.2 and 1.8 ns inside and photons 0.2 and 1 ns outside either edge
     - model bench; a scratch copy with the aperture tables shifted by 1 ns
     - the slip reads ``model`` 11.1 mV on the tile (limit 5), and 8.1 mV for either direction of the shift on the schematic
   * - DR22 the reset test misses a register with no reset
     - WAIT's reset deleted: both benches pass
     - medium
     - the reset test checks every state, timer and register for unknowns each cycle and times a frame at the reset values
     - row ``logic_reset`` and ``logic_bench`` (sequencer bench); scratch copies with WAIT's or the timer's reset deleted
     - the slips fail with 6 and 1 failures; the product passes
   * - DR23 the sequencer bench misses its floors
     - SELECT 39 and 7-bit windows pass
     - medium
     - boundary frames for every register and a write during a frame; the logic now drops timing writes from START to the frame's end
     - row ``logic_bench`` (3187 checks in each simulator); scratch copies with the select floor off by one and the window count cut to 7 bits
     - the slips fail with 2 and 4 failures; the old logic failed the new bench 47 times; flow slacks stay positive
   * - DR24 the measurement tests assert too little
     - weakened counts, guards and references pass
     - medium
     - cases with a missed and a double step, a case for each guard, a file with too many rows, aperture references that differ
     - ``make unit``; a scratch copy for each slip
     - each of the eight slips fails ``make unit``
   * - DR25 a measurement weakened for a planted fault
     - a pixel that never counts reads 100% inside
     - high
     - the aperture and edges benches print every reference step; rows hold it at 7 mV or more; the inverted-gate fault, drawn and in the schematic, is aimed at that row
     - rows ``aperture_reference``, ``edges_reference``; fault ``gate_sense_inverted``; a scratch pixel with P tied low
     - references 9.40 to 11.31 mV; the fault reads 0.004 mV and is caught; P tied low fails both rows
   * - DR26 the model bench's arithmetic untested; packets outside the gate counted
     - max turned to min passes; 54 packets on 48 counts
     - medium
     - unit tests on the comparison, the dead time and the tables; a packet counted only at half an aperture share or more
     - ``make unit`` (tests/test_model_bench.py); model bench (packets_icarus)
     - the min slip fails 3 tests, the old counter 1; 48 packets on the frame
   * - DR27 the shared VB line's drop
     - far pixel's I_DIS 15% low on met2
     - high
     - not answered here: array work. The tile already runs IREF on 1.6 um metal5
     - none yet
     - open
   * - DR28 a step that tracks IREF costs more than the pixel has
     - 64 replica units or 2 uA of DC
     - medium
     - no tighter budget; the step and function rows at the ends of IREF (DR18)
     - as DR18
     - as DR18
   * - DR29 standby at 20 nA fails hot
     - 0.49 to 1.34 uA at the fast hot corners
     - medium
     - not answered here: the modes are array work
     - none yet
     - open
   * - DR30 the column amplifier's stability in one loop only
     - clamp closed
     - high
     - a 260 kohm resistor in series with the clamp switch, so both phases feed back C2/(C1 + C2) above about 1 MHz; VREF 1.3 V so that OUT's range fits at 1.62 V; the signal phase at least 0.6 us (doc/failures.md, items 57 and 59)
     - rows ``column_pm_read``, ``column_pm_clamp``, ``column_dc_gain``, ``column_range``, ``column_range_top`` (loop broken at the amplifier's input on the extracted column, both phases, 0.5 pF on OUT); fault ``clamp_resistor_shorted``
     - clamp closed 63.1 to 76.1 degrees, clamp open 73.6 to 84.4 degrees, gain 65.0 to 72.8 dB, and 62.3 dB or more at both ends of OUT's range, on the extracted column at the five corners; the fault reads 30.2 to 36.8 degrees and is caught
   * - DR31 the array's rows would not fit CI
     - 28.5 minutes of CI
     - medium
     - new rows only where they bind (the IREF ends at one corner each), new faults on short benches (the tile's LVS, the quench's length on the blocks' shaper bench), long sweeps as make targets (``make gate-rate``); the whole column only on the benches that read through it, its sink and C1 elsewhere; a start-up run of 16 frames
     - the CI time of each landing, in its note
     - ``make test`` took 18.3 minutes on the 8-core machine (87 CPU-minutes) before the column; with the shared column ``bash .ci/run`` took 49.4 minutes on a clean clone (293 CPU-minutes); after the cuts it took 22.7 minutes (164 CPU-minutes, under the 180 of a 2-core machine's two hours), the pixel's faults 39 s instead of 943 s (doc/failures.md, item 67)
   * - DR32 over 2.5 uA at an 80 MHz gate
     - 2.66 uA at 80 MHz
     - high
     - not answered here: I_DIS = IREF with T_W doubled belongs to the compact tile, the next work
     - none yet
     - open
   * - DR33 fill factor under the 0.35 um imager's
     - 17.7% of a 30 x 26.6 um tile
     - medium
     - not answered here: the compact tile is the next work
     - none yet
     - open
   * - DR34 VBS off VB after the tie, the step drifts through a frame
     - the model's per-step row near its limit
     - medium
     - not mended in the circuit (the compact tile's work); the model now tables the step against the time since RST fell (doc/failures.md, item 65)
     - row ``model_step`` (model bench)
     - each COL step within 0.37 to 0.48% (limit 1); the drift is 1.19% at ff_hot over 1.2 to 80 us after a reset
   * - DR35 a replica of another W/L moves VB
     - step 0.7 of today's
     - medium
     - not answered here: belongs to the compact tile
     - none yet
     - open
   * - DR36 at the least excess bias the anode ends the packet
     - step 6.7 to 7.7% under its value at 1.5 V
     - high
     - not answered here: the true monostable is the next work
     - none yet
     - open
   * - DR37 a channel dummy cannot hold VBS to VB
     - -1.1 mV at ss_cold, +0.7 mV at ff_hot
     - medium
     - not answered here: belongs to the compact tile
     - none yet
     - open
   * - DR38 the MIMs do not set the blocks' outlines
     - 490 um2 of blocks
     - medium
     - not answered here: belongs to the compact tile
     - none yet
     - open
   * - DR39 documents claimed more than the runs
     - IREF +-20%, edges at 1.0 V, whole packets, early first frame, noise, supply order
     - medium
     - datasheet sections 1, 3, 4, 6 and README narrowed
     - none (documents)
     - failing cases stated as failing

The cases of the array plan's review that concern the column, with the run
that now answers each, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 28 28 34

   * - Case
     - Plan
     - Run
     - Result
   * - A1 read timing
     - reset complete by 213 ns leaves 287 ns of a 0.5 us settle; 2 us a row
     - row ``out_settle`` (column bench, OUT at its sample against 2 us later); row ``column_settle`` (block alone)
     - OUT within 0.49% of a step at its sample, 0.5 us after RST falls (column bench, five corners); the block alone settles to 0.5 mV in 196 to 287 ns (limit 300 ns); a row takes 1.4 us, its signal phase at least 0.6 us (doc/failures.md, item 59)
   * - A2 ranges at 1.62 V
     - COL 1.0 to 0.46 V, OUT down to about 0.53 V
     - rows ``column_range``, ``column_range_top``; column bench (OUT at 48 counts, ``out_full_v``)
     - OUT at 48 counts 0.356 V at its lowest (sf_hot) and 0.432 V at ss_cold; open-loop gain 62.3 dB or more at OUT 0.25 V and 63.2 dB or more at VREF + 30 mV
   * - A3 droop while a row waits for its read
     - 0.36 to 0.61 step over 64 rows at 85 C
     - row ``read_wait`` (wait bench, 88.2 us at 0 and 48 counts, 85 C, every corner)
     - 0.20 to 0.24 count over 63 reads of 1.4 us at 85 C (limit 0.5); a column of up to 133 rows keeps 0.5 count
   * - A4 noise of the two pixel resets
     - about 0.9 mV at OUT, budget 0.1 count
     - estimate from .noise (column_ac) and kT/C, doc/datasheet.md section 6
     - 0.82 mV rms at OUT at tt, 0.047 count (budget 0.1): the two resets 0.55 mV, the clamp 0.25 mV, the amplifier 0.56 mV

3. Budgets moved or missed
==========================

The following budgets of the architecture were moved or are missed, with
every locked row and every row of the project's own still met.

.. list-table::
   :header-rows: 1
   :widths: 18 18 24 40

   * - Budget
     - Plan
     - As built
     - Reason
   * - T_W
     - 0.5 ns; 0.9 x T_W + skew at most 0.9 ns
     - 0.75 to 0.91 ns
     - the latched gate makes the aperture independent of T_W; a longer ramp on a 20 fF C_D tracks C_S better
   * - C_S
     - 50 fF
     - four 19.8 fF MIM units, 79.4 fF, plus the follower and wiring
     - C_D is one unit of C_S's geometry
   * - I_STARVE
     - a mirror of the replica
     - 8 nfet_01v8_lvt W 0.80 L 1 on VBS
     - copies of the L 4 replica give too little current for their drain capacitance (DR28)
   * - Step over corners
     - 8.5 to 11.5 mV
     - 9.13 to 11.27 mV (corners), 8.16 to 11.43 mV (crossings)
     - the fast transistors at 1.62 V or -20 C shorten T_W more than the MIM can follow; every locked row holds there (doc/crossings.md)
   * - I_DIS during the packet
     - 2%
     - 2.46% at ss_cold, 2.14 to 2.30% at the slow crossings
     - not mended; the pair row is met at 0.10%
   * - X dip at the crossing
     - 50 mV
     - 360 to 497 mV
     - bounded by its effect on the step (DR14)
   * - Gate path charge
     - 12 fC a cycle
     - 11.4 fC (tile, tt)
     - met
   * - Electronics area
     - 400 um2
     - 490 um2 of blocks (core 165, shaper 286, readout 20, quench 19)
     - the shaper's 14 x 14 um CV and its 46 devices need a 19 x 15 um block; the tile still fits 30 x 26.6 um with a 10 x 14.1 um SPAD region
   * - Tile pitch
     - 30 um both ways
     - 30 x 26.6 um
     - met; 1.15 um above the shaper keeps its MIM clear of the next tile's metal3
   * - SPAD region
     - 10 x 10 um
     - 10 x 14.1 um (fill factor 17.7%)
     - met
   * - Least excess bias
     - at most 1.0 V
     - 1.0 V
     - the INV1 trip point cannot fall far below the LVT threshold
   * - Dead time
     - 5 to 40 ns
     - 9.6 to 18.0 ns (model bench, pair at half a packet)
     - quench L 8.5
   * - Pixel current
     - 1.8 uA at 1 MHz
     - 2.32 uA with the gate at 50 MHz, 1.76 uA at 1 MHz
     - the limit 2.5 uA is judged at 50 MHz (DR19)
   * - Column: C1, C2
     - 400 fF and 200 fF, MIM units of one geometry
     - four and two 6.9 x 6.9 um units in one common-centroid array
     - met
   * - Column amplifier
     - 60 dB; 60 degrees in both phases
     - 65.0 to 72.8 dB; 63.1 to 76.1 degrees clamp closed, 73.6 to 84.4 degrees clamp open
     - a 260 kohm resistor in series with the clamp switch (DR30)
   * - Column output range
     - VREF 1.4 V, the range fitting at 1.62 V
     - VREF 1.3 V; OUT from VREF + 30 mV down to 0.25 V
     - at 1.4 V the output stage would leave saturation at the top of the range at 1.62 V
   * - Column settling
     - OUT within 0.5 mV 0.5 us after RST falls
     - OUT within 0.49% of a step (under 0.1 mV) at its sample
     - met; the signal phase needs 0.6 us, not 0.4 us (doc/failures.md, item 59)
   * - Column current
     - sink 2 uA, amplifier at most 20 uA
     - sink 2 uA, amplifier 18.5 to 18.7 uA
     - met
   * - Column noise
     - 0.1 count rms at OUT (estimate)
     - 0.82 mV rms, 0.047 count at tt (estimate)
     - met at zero counts, the amplifier's white noise the largest term; each packet's own noise is not in it
   * - Wait for the read
     - 0.5 count at 85 C, 64 rows
     - 0.24 count at most, 64 rows at 1.4 us
     - met; the row is 1.4 us, not 2 us
   * - Count error after CDS
     - 0.25 count sigma, 50 samples
     - 0.132 to 0.134 count
     - met
