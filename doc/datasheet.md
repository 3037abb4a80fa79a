# OLACOUNT in-pixel analog photon counter

## 1. Description

OLACOUNT counts SPAD avalanches inside a time gate as charge packets taken off
a MIM storage capacitor, on SKY130 at 1.8 V. Each avalanche whose edge falls
inside the gate removes one packet Q = I_DIS x T_W from the storage node
STORE, and a source follower puts STORE on the column while the row is
selected. It counts 48 events as steps of 9.1 to 11.3 mV on STORE with no
trim, and goes on counting, less linearly, until the step falls below 7 mV
(section 9).

The discharge current I_DIS (1 uA) is twice the reference current, mirrored
by two long-channel units of the replica that IREF biases. It is never
switched: a steering pair sends it to STORE for T_W and to VDD otherwise. T_W
is set by a starved ramp on a MIM capacitor C_D drawn as one unit of C_S's
geometry (C_S is four such units), so the packet follows C_S across the MIM
corner. GATE is sampled by a latch at the event's own edge, so an event
away from a gate edge takes a whole packet or none. An event that arrives
while GATE switches can take part of one (section 10).

A shared column block under every array column (section 6) reads each
pixel twice, its signal and then its own reset with the row still selected,
and outputs the difference on OUT, so the follower's offset and the charge
that a reset takes from the column cancel.

Every block is drawn, and the pixel is one tile of 30 x 26.6 um that abuts
in both directions (section 11). Every transistor figure below simulates the
tile extracted whole, the wires between the blocks included, unless it names
a block alone. A real-number SystemVerilog model, its tables measured on the
extracted tile and column at each corner, runs the long records, and a
frame sequencer drives GATE, each row's RST and SEL, and the column's
CLAMP. Figures are from the `make test` of `bash .ci/run` on a clean clone
on 2026-12-21 (the run that section 7 names) unless another run is named.

## 2. Pins

The pixel's pins (`cells/olacount_pixel.spice`) are listed below.

| Pin | Direction | Function |
|---|---|---|
| ANODE | in/out | SPAD anode, quenched and recharged in the pixel |
| GATE | in, 0/VDD | time gate, active high; an event whose edge falls while GATE is high is counted; row line |
| RST | in, 0/VDD | reset, active high: STORE to the reset level, VBS tied to VB; row line |
| SEL | in, 0/VDD | row select, active high: the follower drives COL; row line |
| IREF | in | reference current, 0.5 uA into the pin; it is the discharge bias VB; column line |
| COL | out | column, driven only while SEL is high; column line |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 3. Operating conditions

The operating conditions are listed below. Every figure of section 7 is
taken inside them, at the corner, excess bias and IREF that its row names.
The paragraphs after the table give the combinations that the rows do not
cover and those that fail.

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| SPAD excess bias | 1.0 | 1.5 | 1.5 | V |
| IREF | 0.4, at ff_hot only | 0.5 | 0.6, at ss_cold only | uA |
| Gate rate, 2 ns windows | | | 50 | MHz |
| Column | | olacount_column, VREF 1.3 V, IBIAS 2 uA, 0.3 pF of line, 0.5 pF on OUT | | |

The step rows of section 7 take IREF 0.5 uA, except the count rows with IREF
0.6 uA at ss_cold and with IREF 0.4 uA at ff_hot, where the step is met. No
other corner is shown with IREF 20% off 0.5 uA, and the step fails its
window at two such points. With IREF 0.4 uA it falls below its 7 mV floor at
ff, 1.62 V and -20 C, and with IREF 0.6 uA it rises above its 13 mV ceiling
at ss, 1.98 V and 85 C. The step goes as IREF to the power 0.44 to 0.48
(count bench), and its spread over supply and temperature at 0.5 uA already
fills most of the window. A column's bias error therefore becomes a gain
error that the array must calibrate.

Every row of section 7 with a SPAD is taken at 1.5 V of excess bias, except
the two count rows at 1.0 V, which are met. The edge rows (events 0.2 ns
inside and outside an edge) fail at 1.0 V. The anode then rises more slowly
to INV1's trip and the aperture moves later, so an event 0.2 ns before the
opening edge is counted at ss_cold and at fs_hot, which fails the 10% row.
Below 1.0 V the anode's peak nears INV1's trip point, and at 0.9 V no packet
is taken at ss_cold and fs_hot (doc/failures.md, item 23).

The pixel's current rises with the gate rate (section 10), and the 2.5 uA
limit holds up to about 65 MHz.

## 4. Frame

A frame runs as follows. The benches, the model and the sequencer keep to it.

1. RST high, then low. GATE stays low for at least 1 us after RST falls.
   Reset completes 133 to 213 ns after RST falls, and the reset level is 5.2
   to 6.6 mV above VDD. The VBS tie is released on a ramp of about 0.5 us.
2. Count with SEL low, in N gate windows. After each counted avalanche the
   pixel is dead for 9.6 to 18.0 ns (the interval at which a second photon
   takes half a packet). A photon in that time is lost and starts the
   recovery again.
3. Read with SEL high, row by row, through the shared column (section 6).
   STORE is 12.0 to 16.5 mV higher with SEL high than with it low, the same
   at every count. The signal is sampled at the end of a signal phase of at
   least 0.6 us, and the row is then reset with SEL still high.

At power-up RST must stay high until IREF has flowed for 1.5 us. While RST
is high, IREF charges CB, and CV through the VBS tie, to VB. A tie released
sooner leaves VBS under VB, VBS then recovers through the pseudo-resistor
only over milliseconds, and T_W stays long through the whole frame. A first
frame whose RST falls sooner therefore takes steps that are too large, and
at ss_cold they fail the 13 mV ceiling. The startup bench ramps the supply
over 1 us with IREF flowing from the start, and lets RST fall 0.5 us after
the ramp. Its first frame is then already settled, at every corner, from its
first event 1.55 us after the supply reaches VDD.

The SPAD's cathode bias must be applied only while VDD is up, after VDD at
power-up, and removed before VDD at power-down. With VDD at zero the
quench's gate is at zero and nothing holds ANODE, so a cathode brought up
to its bias couples ANODE through the SPAD's junction capacitance far above
1.8 V, onto INV1's gate and the quench's drain, which are 1.8 V devices.
The startup bench ramps the cathode with VDD and does not show this.

## 5. Frame sequencer

`rtl/olacount_seq.sv` runs the frame of section 4 for one array column of up
to 64 rows from a 100 MHz clock, so every time below is a count of 10 ns
cycles. Gate edges finer than a cycle come from a delay line after GATE,
outside the sequencer. The reset is synchronous and active low (reset_n);
after it every RST and CLAMP are high and GATE, every SEL, SAMPLE and BUSY
are low. Registers are written through reg_write, reg_address[2:0] and
reg_data[9:0]. A write to a timing register from START until the frame ends
is dropped, so a frame runs with the values it started with; CONTROL may be
written at any time.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CONTROL | 2 | 0 | bit 0 START (a pulse, ignored while busy); bit 1 REPEAT, frames back to back |
| 1 | RESET | 10 | 100 | RST high time; 0 counts as 1 |
| 2 | WAIT | 10 | 100 | GATE low time after RST falls, never less than 100 (1 us) |
| 3 | WINDOWS | 8 | 1 | N, gate windows in a frame; 0 gives a read of the reset level |
| 4 | GATE | 10 | 1 | GATE high time of each window; 0 counts as 1 |
| 5 | PERIOD | 10 | 10 | window start to window start, never less than GATE + 1 |
| 6 | SELECT | 10 | 60 | signal phase of each row, never less than 60 (0.6 us) |
| 7 | ROWS | 10 | 64 | rows read in a frame, 1 to 64; 0 reads one row and a value above 64 reads 64 |

The outputs are GATE, one SEL and one RST line a row (sel[63:0],
rst[63:0]), CLAMP to the column, SAMPLE and BUSY, each from a flop. A row's
RST is high in the whole reset between frames and in its own read reset.
Every SEL is low while GATE counts, and CLAMP is high outside the reads.
After the last window the rows are read in order from row 0, each in
SELECT + 80 cycles as section 6 shows, and a frame lasts RESET + WAIT +
N x PERIOD + ROWS x (SELECT + 80) cycles.

The wait and select floors hold whatever is written. The sequencer is
checked around two instances of the pixel model, on row 0 and on the last
row read, in Icarus and Verilator (9587 checks each, no failure). The
bench computes each cycle's SEL, read RST, CLAMP and SAMPLE from the
register values and compares them, counts every read by CDS from the model's
levels, and runs boundary values of every register (ROWS 0, 1, 2, 64, 65
and 1023 among them) and writes during a frame and during a read. Its reset
test in Icarus finds no unknown state, timer, register or output bit after
reset and times a 64-row frame at the reset values. It routes through the
stock OpenROAD flow on sky130hd (160 x 160 um die, since the 128 row flops
double the cell area) with no DRC violation or unrouted net. With a 5%
derate its setup slack is 0.548 ns at the slow corner (ss, -40 C, 1.60 V)
and 6.13 ns at the fast one (ff, -40 C, 1.95 V), and its hold slack
0.630 ns and 0.111 ns.

## 6. Shared column

`cells/olacount_column.spice` is the block under every array column. It
sinks the followers' current and reads each pixel twice, its signal and
then its own reset with the row still selected, through a switched-capacitor
amplifier whose output is the difference (correlated double sampling). The
follower's offset and the charge that a reset takes from the column are in
both samples and cancel. The block's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| COL | in | column line from every pixel's follower; the block sinks 2 uA from it |
| IBIAS | in | bias current, 2 uA into the pin; the sink and the amplifier's currents are mirrors of it |
| VREF | in | reference level, 1.3 V; OUT sits there while the clamp is closed |
| CLAMP | in, 0/VDD | active high: the amplifier in unity feedback, C1 takes the signal level |
| OUT | out | VREF - (C1/C2) x (reset level - signal level) once the row is read |
| VDD, VSS | supply | 1.62 to 1.98 V |

C1 (four MIM units of 6.9 x 6.9 um, about 400 fF) runs from COL to the
amplifier's inverting input N, and C2 (two units) from N to OUT. The clamp
switch joins N to OUT through a 260 kohm poly resistor. The amplifier has
two stages: an nMOS pair (W 16 L 1) with an LVT pMOS mirror, then an LVT
pMOS common-source stage with a 12 uA sink. It is compensated by three MIM
units with a 40 kohm nulling resistor and draws 18.6 uA. Because of the
clamp resistor, the loop feeds back C2/(C1 + C2) of OUT above about 1 MHz
in both phases, so one compensation serves both. VREF is 1.3 V rather than
1.4 V, so that at 1.62 V OUT's whole range, from VREF + 30 mV down to
0.25 V, keeps the output stage and its sink in saturation. C1 and C2 lie
in one common-centroid array over the devices (section 11).

A row is read in the phases below, counted from its SEL's rise at the
sequencer's default SELECT of 60 cycles.

| Phase | Cycles | Time (us) | State |
|---|---|---|---|
| Signal | SELECT, at least 60 | 0 to 0.6 | SEL and CLAMP high; COL settles to the signal level, N to VREF plus the amplifier's offset |
| Hold | 5 | 0.6 to 0.65 | CLAMP low; C1 holds the signal level |
| Read reset | 20 | 0.65 to 0.85 | the row's RST high, SEL still high |
| Settle | 50 | 0.85 to 1.35 | COL settles to the reset level and OUT to the result; SAMPLE is the last cycle |
| Gap | 5 | 1.35 to 1.4 | every SEL low |

The signal phase needs its 0.6 us on the first row after the windows. COL
then rises from ground by up to 1.3 V, which throws the clamped amplifier
out of its range, and it recovers through the clamp resistor in about
160 ns. N is within 0.013 mV of its level 0.6 us after SEL rises, against
2.5 mV at 0.4 us (ff_hot, column block alone on a scratch bench).

The table below gives the column's figures over the five corners from the
run of section 7. Block figures come from the drawn column alone
(`signoff/olacount_blocks.toml`), read figures from the extracted tile and
column on a line of 64 rows (`benches/column.sp`: 0.3 pF of wire, the row
read before at the other end of the range, 62 deselected followers).

| Quantity | Limit | Value | Bench |
|---|---|---|---|
| OUT's step per count through CDS | 12 to 23 mV | 17.27 to 20.58 mV | column |
| INL at OUT, reads of 0, 1, 24 and 48 counts | 1% FS | 0.35 to 0.48% FS | column |
| OUT at its sample against 2 us later | 5% of a step | 0.49% at most | column |
| OUT at 0 counts above its clamp level (SEL-state offset) | | 19.6 to 28.0 mV | column |
| OUT at 48 counts | | 0.356 V (sf_hot) to 0.496 V | column |
| OUT's change over COL's between the two samples | | 1.996 to 1.997 | column |
| Count error after CDS, 16 counts, sigma of 50 samples | 0.25 count | 0.132 to 0.134 count (tt, ss_cold, ff_hot) | cds |
| STORE's loss while 63 rows are read, 85 C | 0.5 count | 0.20 to 0.24 count | wait |
| Clamped OUT within 1 mV after power-up, with the pixel | | 0.16 to 0.29 us | startup |
| Open-loop gain | 60 dB | 65.0 to 72.8 dB | column_ac (block) |
| Open-loop gain at OUT 0.25 V and at VREF + 30 mV | 60 dB | 62.3 dB at least | column_ac (block) |
| Phase margin, clamp open | 60 degrees | 73.6 to 84.4 degrees | column_ac (block) |
| Phase margin, clamp closed | 60 degrees | 63.1 to 76.1 degrees | column_ac (block) |
| Loop's unity-gain frequency, clamp open | | 9.6 to 13.4 MHz | column_ac (block) |
| Amplifier's current, the 2 uA sink excluded | 20 uA | 18.5 to 18.7 uA | column_ac (block) |
| C1/C2, a 20 mV step | 1.98 to 2.02 | 1.996 to 2.001 | column_step (block) |
| OUT within 0.5 mV after a COL step through 30 kohm | 300 ns | 196 to 287 ns | column_step (block) |
| Clamp's charge injection at OUT | | -0.93 to -1.21 mV | column_step (block) |
| Start-up, supply to clamped OUT within 1 mV | 1500 ns | 224 to 315 ns | column_step (block) |

Correlated double sampling removes the follower's offset from the count.
The CDS bench reads a 16-count frame of 50 fixed-seed mismatch samples of
pixel and column. Its count error is the count read at OUT (against VREF,
with the column's design gain of 2 x 0.87 and the sample's own step) less
the 16 counts given. The same samples read at COL against a fixed level, as
a single sample would without the column, are listed beside it.

| Corner | Count error at OUT, sigma | At COL, sigma |
|---|---|---|
| tt | 0.133 count | 2.45 counts |
| ss_cold | 0.132 count | 2.22 counts |
| ff_hot | 0.134 count | 2.60 counts |

Its mean is a constant of the array (the SEL-state offset at zero counts and
the gain's departure from its design value), which one dark frame removes.
The step's own mismatch is not part of the figure, since test events
calibrate each pixel's gain.

The noise at OUT is an estimate, because ngspice's devices are silent in
transient. It is the sum of the terms below at tt, with one count
17.5 mV at OUT.

| Source | At OUT (mV rms) | Counts |
|---|---|---|
| Frame reset and read reset, kT/C on C_S (82 fF) each, uncorrelated, times 2 x 0.87 | 0.55 | 0.032 |
| Clamp, kT/(C1 + C2) on N, times (C1 + C2)/C2 | 0.25 | 0.014 |
| Amplifier, .noise at OUT with the clamp open, 1 kHz to 100 MHz (column_ac, extracted) | 0.56 | 0.032 |
| Total, root of the sum of squares | 0.82 | 0.047 |

The total holds at zero counts. Each packet adds the discharge current's
own noise integrated over T_W, which grows as the root of the count and is
not in the total.

A row that is read last waits for the reads of the rows before it with its
STORE holding. Over 63 reads of 1.4 us (88.2 us) at 85 C it loses at most
0.24 count (wait bench, every corner), so a column of up to 133 rows
keeps the loss within 0.5 count at the default timing.

OUT against the count at the five corners, and the read of the 48-count
frame at tt (SEL, CLAMP, RST, COL and OUT), from the same run (`make
corners-plot`):

![column bench](plots/column_out.png)

## 7. Performance

The table below gives every row of the specification and of the project at
the five locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, MIM
low), ff_hot (ff, 1.98 V, 85 C, MIM high), sf_hot and fs_hot (1.98 V, 85 C).
It is the output of `tools/figures.py` on the logs of that run of
2026-12-21. The source column says what was simulated: "extracted" is the
pixel as its tile extracted whole (core/ rows the drawn core alone, blocks/
rows a drawn block alone), "model" compares the model with such a run at the
same corner. The column, CDS and start-up benches and the model's column
frame hold the extracted column whole. The other benches read STORE and COL
and load COL with the column's sink and C1 held at VREF, which is what the
clamped column presents to COL, in 60% of the simulation time. Against the
whole column (the clean-clone run before the change) the run above gives the
same COL step to about 1 uV and the same uniformity at tt to six digits. The
first count's step moves by up to 0.09 mV (ff_hot, 9.23 to 9.32 mV), where
COL's first rise from ground throws the whole column out of its range, and
the 48th by about 1 uV (figures to four digits). A row that names no
excess bias is taken at 1.5 V (section 3).

| Row | limit | bench | source | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|---|
| step on STORE, each of 48 counts (mV) | 7 to 13 | count.step_mv | extracted | 9.491 to 9.793 | 10.23 to 10.59 | 9.125 to 9.429 | 10.86 to 11.28 | 9.879 to 10.26 |
| step at an excess bias of 1.0 V (mV) | 7 to 13 | count:_vex_1.0.step_mv | extracted | 9.288 to 9.583 | 9.548 to 9.877 | 9.004 to 9.302 | 10.73 to 11.14 | 9.126 to 9.478 |
| events counted of 48 | 48 | count.counted | extracted | 48 | 48 | 48 | 48 | 48 |
| events counted of 48 at 1.0 V | 48 | count:_vex_1.0.counted | extracted | 48 | 48 | 48 | 48 | 48 |
| step with IREF 0.6 uA (mV) | 7 to 13 | count:_iref_6e-07.step_mv | extracted |  | 11.07 to 11.49 |  |  |  |
| events counted of 48, IREF 0.6 uA | 48 | count:_iref_6e-07.counted | extracted |  | 48 |  |  |  |
| step with IREF 0.4 uA (mV) | 7 to 13 | count:_iref_4e-07.step_mv | extracted |  |  | 8.274 to 8.541 |  |  |
| events counted of 48, IREF 0.4 uA | 48 | count:_iref_4e-07.counted | extracted |  |  | 48 |  |  |
| INL at COL (% FS) | 2 (stretch 1) | count.inl_pct | extracted | 0.3873 | 0.488 | 0.3944 | 0.3957 | 0.3958 |
| event 1 ns inside a 2 ns gate (% of step) | 90 min | aperture.inside_pct | extracted | 100.4 | 100.4 | 100.4 | 100.5 | 100.3 |
| events 1 ns outside, larger (% of step) | 10 | aperture.outside_pct | extracted | 0.04082 | 0.0378 | 0.04239 | 0.04428 | 0.04868 |
| events 0.2 ns inside an edge (% of step) | 90 min | edges.inside_pct | extracted | 99.69 | 99.81 | 99.65 | 99.63 | 99.56 |
| events 0.2 ns outside an edge (% of step) | 10 | edges.outside_pct | extracted | 0.2871 | 0.9753 | 0.2234 | 0.258 | 0.3235 |
| two events 60 ns apart (%) | 10 | pair.error_pct | extracted |  | 0.104 |  |  |  |
| step 60 ns to 10 us after an event (%) | 2 | interval.deviation_pct | extracted | 0.684 | 0.5783 | 0.7311 | 0.6925 | 0.6824 |
| droop over 20 us at 85 C (steps) | 1 | droop.droop_steps | extracted | 0.04881 | 0.04546 | 0.04912 | 0.04791 | 0.05393 |
| pixel current, gate at 50 MHz (uA) | 2.5 | power.ipix_ua | extracted | 2.32 |  |  |  |  |
| step settled after power-up (us) | 100 | startup.settle_us | extracted | 1.551 | 1.551 | 1.551 | 1.551 | 1.551 |
| RST low to reset complete (ns) | 1000 | core/core.rstn_done_ns | extracted | 160.9 | 212.9 | 132.8 | 147.7 | 134.3 |
| starved ramp's share of T_W (%) | 40 min | pulse.ramp_share_pct | extracted | 77.41 | 82.01 | 78.92 | 79.9 | 72.48 |
| P/P_N crossing skew (ps) | 30 | pulse.skew_ps | extracted | 11.24 | 16.94 | 16.24 | 14.65 | 24.01 |
| step change for 20 ps of P/P_N skew (%) | 2 | core/skew.skew_change_pct | extracted | 1.353 | 1.36 | 1.327 | 1.279 | 1.249 |
| model against transistors, COL (mV) | 5 | model.error_mv | model | 0.1729 | 0.1976 | 0.2391 | 0.2427 | 0.7368 |
| model's COL step against transistors' (%) | 1 | model.step_residual_pct | model | 0.3736 | 0.4625 | 0.3836 | 0.3914 | 0.4815 |
| model against transistors, burst (mV) | 5 | model.burst_error_mv | model | 1.421 | 1.386 | 1.261 | 1.319 | 0.8054 |
| dead time (ns) | 5 to 40 | model.dead_time_ns | model | 11.4 | 18.01 | 9.633 | 11.07 | 9.715 |
| model against exp(-n tau), worst (%) | 5 | model.poisson_departure_pct | model | 1.744 | 0.9271 | 2.172 | 1.799 | 2.017 |
| model, Icarus against Verilator (mV) | 0.001 | model.simulators_differ_mv | model | 0 | 0 | 0 | 0 | 0 |
| model against transistors, OUT (mV) | 5 | model.out_error_mv | model | 0.7925 | 0.4931 | 1.695 | 1.086 | 3.313 |
| OUT's step per count through CDS (mV) | 12 to 23 | column.out_step_mv | extracted | 17.49 to 17.81 | 18.49 to 18.92 | 17.27 to 17.57 | 20.26 to 20.58 | 18.25 to 18.61 |
| INL at OUT (% FS) | 1 | column.out_inl_pct | extracted | 0.3598 | 0.4827 | 0.3494 | 0.3463 | 0.3992 |
| OUT at its sample against 2 us later (% of a step) | 5 | column.out_settle_pct | extracted | 0.4118 | 0.411 | 0.4458 | 0.4392 | 0.4878 |
| loss while 63 rows are read, 85 C (counts) | 0.5 | wait.wait_loss_counts | extracted | 0.2165 | 0.2016 | 0.2184 | 0.2131 | 0.2375 |
| anode's rise to re-arm, shaper alone (ns) | 5 to 40 | blocks/shaper.deadtime_ns | extracted | 10.3 | 16.01 | 8.803 | 10.2 | 8.678 |
| column amplifier's gain (dB) | 60 min | blocks/column_ac.dc_gain_db | extracted | 70.92 | 64.98 | 70.16 | 72.8 | 67.98 |
| phase margin, clamp open (degrees) | 60 min | blocks/column_ac.pm_open_deg | extracted | 78.67 | 73.64 | 84.42 | 80.19 | 74.41 |
| phase margin, clamp closed (degrees) | 60 min | blocks/column_ac.pm_clamp_deg | extracted | 69.59 | 63.12 | 76.13 | 70.26 | 63.18 |
| column amplifier's current (uA) | 20 | blocks/column_ac.iamp_ua | extracted | 18.58 | 18.52 | 18.65 | 18.66 | 18.56 |
| column gain, 20 mV step | 1.98 to 2.02 | blocks/column_step.gain | extracted | 1.999 | 1.996 | 2.001 | 2 | 2 |
| column settling to 0.5 mV (ns) | 300 | blocks/column_step.settle_ns | extracted | 195.5 | 233.6 | 287 | 218 | 248 |
| column start-up (ns) | 1500 | blocks/column_step.startup_ns | extracted | 243.2 | 283.2 | 314.8 | 238.2 | 223.8 |

The mismatch rows are statistics of 50 fixed-seed samples: the mismatch
bench on the extracted tile, and the CDS bench on the extracted tile and
column (section 6):

| Quantity | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Step sigma/mean | 8% (stretch 4%, tt) | 3.64% | 4.79% | 3.12% |
| Count error after CDS, sigma | 0.25 count | 0.133 | 0.132 | 0.134 |

Both stretch rows, INL within 1% FS and uniformity within 4%, are met at
every corner where they are judged. The drawn core alone holds its droop to
0.095 step over 20 us at 85 C (`signoff/olacount_core.toml`, SIGNOFF PASS).
The crossings of the ranges that the locked corners do not cover are
recorded in `doc/crossings.md`, from a run made before the shared column
that has not been repeated with it.

## 8. Behavioural model

`model/olacount_pixel.sv` is a real-number model of the pixel, and
`model/olacount_column.sv` of the shared column's read. Their tables are
measured on the transistors at each corner by the model bench
(`model/bench.py` with `model/characterise.py`), through the whole event
chain of SPAD model, extracted tile and extracted column:

| Table | Against | Measured by |
|---|---|---|
| step | STORE, 8 levels from the reset level down 1.2 V | one event at each level, STORE read with SEL low; levels below the reset level start by .ic with VBS where a real reset leaves it |
| droop | STORE, the same levels | a 2 us hold at each level |
| drift | time since RST fell, 1.2 to 80 us | one real reset, then ten lone events in reference gates, each against the step table at its own level |
| SF transfer and SEL residue | STORE held with SEL low | a 0.6 us SEL pulse at each level, COL read 0.58 us into it; STORE read 1.05 us after SEL falls, once the column has taken COL down |
| reset level | | a real reset |
| read-reset level | | a reset with SEL high, as the column's read gives it |
| column transfer (`model/olacount_column.sv`) | COL's change after the clamp opens, -0.05 to 0.65 V | the column block alone, COL driven through 30 kohm and 0.3 pF, OUT read 0.5 us after each step |
| aperture, opening and closing edge | photon time from the edge, -1 to +80 ns (opening) and -30 to +1 ns (closing) | one event per window, each between two references |
| held opening edge | photon time from the edge, -1 to +20 ns | as the opening edge, each after a reference window that closes 5 ns after its photon, inside the dead time |
| re-arm share | interval to the previous photon, to 120 ns | photon pairs, coarse and then 25 ps steps, each share referred to its place in the window |
| restart offset | age of a photon in recovery | three photons, the third swept |

A packet counts in the model only where its aperture share and its re-arm
share together reach a half. The model then replays an independent 48-count
frame in both simulators: a gate window about each event, six events 1.0,
0.2 or 1.8 ns into 2 ns windows, six photons 0.2 or 1 ns outside 2 ns
windows, a photon in the dead time of every eighth event and one outside the
gate after every eighth. It also replays the column bench's four frames
(0, 1, 24 and 48 counts, events 200 ns apart in one long gate, each read by
CDS) and compares OUT. Its figures at each corner are in section 7.

The step carries three terms of history. The VBS tie's release leaves VBS
up to 2.1 mV under VB, and the step stays slightly larger until the
pseudo-resistor has brought VBS back, so the tabled step is scaled by the
drift table against the time since RST last fell. Over 1.2 to 80 us after
a reset the step falls by 1.19% at ff_hot, 0.65% at tt and 0.14% at
ss_cold. A window that closes before the shaper has re-armed leaves the
next opening slow, so an event 0.2 ns into that window takes 0.8% less at
ss_cold, which the held opening table carries. Beyond the dead time the
step is flat against the interval to the previous event (interval bench,
within 0.74%), and an event late in a long gate takes about 0.35% less
than one 20 ns in, which the opening table's rows to 80 ns carry.

## 9. Long records

`make records` runs the model bench at the five corners and then the model
alone. Its record is `doc/records.md`, with the plots of section 10. The
record below was made before the shared column, the 1.2 us count frame and
the drift and held tables, and has not been run again since.

The following table gives, at each corner, where the pixel leaves its linear
range: the count at which the step first falls below 7 mV, and the largest
count N whose INL against a best-fit line stays within 2% of an N-count full
scale.

| Corner | Step below 7 mV at count | INL within 2% FS to count | INL, 48 counts (% FS) |
|---|---|---|---|
| tt | 93 | 85 | 0.349 |
| ss_cold | 90 | 72 | 0.459 |
| ff_hot | 90 | 86 | 0.309 |
| sf_hot | 83 | 71 | 0.351 |
| fs_hot | 93 | 86 | 0.334 |

The step falls to nothing about 1 V below the reset level, and STORE then
stays there.

Against the paralyzable relation the model's counted share departs by less
than 1.2% up to n x tau = 1.5, by 1.2 to 2.5% at 2 and by 3.0 to 5.2% at 3,
always upward, because a restart in recovery comes short of a full one. Each
train holds 1,000,000 photons (`make records`, 2026-12-21, on the tables of
the extracted tile).

## 10. Curves

STORE and COL against the count, and the 48 steps on STORE, at tt
(`make count`):

![count bench at tt](plots/count_tt.png)

The same at the five corners (`make test`, then `make corners-plot`):

![count bench at the five corners](plots/count_corners.png)

The share of a step against the photon's time from the gate's opening and
closing edges, from the model bench's tables of the same run (`make
corners-plot`). A photon that arrives while GATE switches takes part of a
step.

![aperture at the five corners](plots/aperture.png)

COL against the count over the whole range, and the count loss against the
rate with the paralyzable relation, from the model (`make records`):

![full-range linearity](plots/linearity.png)

![count loss against rate](plots/count_loss.png)

The pixel's current against the gate rate with 2 ns windows and 1 MHz
events, on the extracted tile at tt (`make gate-rate`, 2026-12-21, recorded
in `doc/gate_rate.md`):

![current against the gate rate](plots/gate_rate.png)

The pixel tile (30 x 26.6 um, `make layout`, section 11): the core at the
bottom left with the readout at its right, the row band above them, the
shaper above the band, the quench under the SPAD region at the right.

![pixel tile](plots/pixel_layout.png)

The drawn shaper (19.05 x 15 um): its devices in rows under CV (14 x 14 um)
and C_D (one C_S unit), the bank in one row between dummies, the P inverter
and the P_N transmission gate side by side.

![shaper layout](plots/shaper_layout.png)

The drawn core (19.05 x 8.65 um): the MDIS and MREP units in one row between
dummies, the steering pair above MREP, the reset devices on the right, C_S
and CB on the MIM above them.

![core layout](plots/core_layout.png)

The drawn column (30 x 26.5 um, one array column wide): the MIM array over
the whole block, C1 on the outer units of the top two rows and C2 on the
middle ones, the compensation units in the bottom row; the device rows under
it, the clamp corner at the bottom left, the clamp resistor up the left edge
and the nulling resistor up the right edge; COL comes down on metal5 at the
tile's x.

![column layout](plots/column_layout.png)

## 11. Blocks and tile

Every block is drawn by its own klayout.db script in `layout/` and checked
alone in KLayout, Magic and netgen (`signoff/olacount_blocks.toml` and
`signoff/olacount_core.toml`), with one row of its own. The blocks and their
main devices are listed below; the reasons for each size are written beside
the device in its cell file.

| Block | Size (um) | Devices | Own row, figure at the five corners |
|---|---|---|---|
| olacount_quench | 9.80 x 1.90 | nfet_01v8 W 0.42 L 8.5, gate on VDD | current with ANODE at 1.5 V, 2 to 40 uA: 4.99 to 7.92 uA |
| olacount_shaper | 19.05 x 15.00 | INV1 (LVT pull-down), INV1B; gate latch on GATE closed by A_N; ramp node B with C_D (one 3 x 3 um MIM unit), a drain-side switch and 8 nfet_01v8_lvt W 0.80 L 1 on VBS; LVT inverter detector; NOR3 (its GLB PMOS W 1), buffer, P inverter and P_N transmission gate; VBS pseudo-resistor, a 14 x 14 um MIM, and its reset tie released on a ramp mirrored from VB | T_W at IREF 0.5 uA, 0.68 to 0.92 ns: 0.740 to 0.905 ns; anode's rise to INV1's re-arm with the drawn quench, 5 to 40 ns: 8.68 to 16.0 ns |
| olacount_core | 19.05 x 8.65 | C_S four 3 x 3 um MIM units; reset PMOS W 0.42 L 0.5 with a slow RST_N; SW1, SW2 nfet W 0.42 L 3; MDIS 2 units and MREP 1 unit, nfet W 1 L 4; CB 7 x 7 um MIM | droop over 20 us at 85 C, at most 1 step: 0.041 to 0.095 step |
| olacount_readout | 2.35 x 8.65 | follower nfet_01v8_lvt W 0.42 L 0.15; drain-side select pfet W 0.42 L 0.5 | COL settled to 0.1 mV after a row change, at most 0.6 us: 211 to 228 ns |
| olacount_column | 30.00 x 26.50 | C1, C2 and the compensation capacitor as nine 6.9 x 6.9 um MIM units in three rows (C1 C2 C1 over C1 C2 C1 in common centroid, the three compensation units below), the devices under them; input pair as dummy A A B B B B A A dummy; mirror load dummy A B B A dummy; the W 2 L 2 bias units in two rows between dummies; clamp and nulling resistors as poly segments along the two side edges | C1/C2, clamp-closed and clamp-open phase margins, gain, current, settling and start-up: C1/C2 1.996 to 2.001; clamp-closed margin 63.1 to 76.1 degrees, clamp-open 73.6 to 84.4 degrees; 65.0 to 72.8 dB; 18.5 to 18.7 uA; settling 196 to 287 ns; start-up 224 to 315 ns |
| olacount_seq | 160 x 160 (die) | frame sequencer and row read, sky130_fd_sc_hd cells after the flow's repair | |

The tile (`layout/olacount_pixel.py`) places the four blocks and draws only
what joins them. Its figures are listed below.

| Quantity | Value |
|---|---|
| Pitch | 30.00 um along the rows, 26.60 um along the columns |
| SPAD region | 10.00 x 14.10 um, fill factor 17.7%; no device and no metal but the ANODE contact at its left edge |
| Area of the blocks | 490 um2 (core 165, shaper 286, readout 20, quench 19) |
| Row lines (along x, metal1 0.3 um) | SEL, RST, GATE in a band between the core and the shaper, GATE farthest from the core |
| Column lines (along y, metal5 1.6 um) | IREF (the pixel's VB) over the left edge, COL over the right edge of the core |
| Rails (along x, metal1) | VSS along the bottom edge, meeting the next tile's shaper rail; VDD over the core's top ties |

Tiles abut in both directions. A 2 x 2 array of the tile is clean in KLayout
and Magic (signoff's drc on a scratch GDS, 2026-12-21) once 1.15 um is left
above the shaper (doc/failures.md, item 46); that array is not part of `make
test`.

## 12. Limitations

- The column's clamp resistor (res_xhigh_po, 260 kohm) loses its
  temperature coefficient in ngspice, so its value over temperature is the
  model's and not the kit's measured one; the clamp-closed margin rises
  with the resistance.
- A signal phase shorter than 0.6 us leaves the first row after the windows
  unsettled (section 6); the sequencer's floor keeps it.
- The column's noise is an estimate from .noise and kT/C (section 6).

- Budgets of the plan that are missed with every row met
  (doc/design_review.rst, section 3): I_DIS moves 2.46% during a packet at
  ss_cold (budget 2%), and node X dips by 360 to 497 mV at each P/P_N
  crossing (budget 50 mV, bounded by the row `crossing_skew`).
- GATE couples about 10 aF onto STORE in the tile, 0.2 mV an edge, which
  cancels over each window; STORE must be read with GATE in the state it had
  at reset. About 0.04 fF reaches VB, so an event within some 20 ns of the
  gate's opening takes up to 0.5% more than a later one; the model's
  aperture tables carry it.
- The VBS tie's release leaves VBS about 1.6 mV under VB (tt), so the step
  is about 1% larger after a reset than in steady state, and drifts back over
  milliseconds (faster at 85 C). The model takes its tables in the state
  that a reset leaves.
- The pixel's current reaches the 2.5 uA limit near a 65 MHz gate rate
  (section 10).
- A photon that re-avalanches an anode in recovery restarts it short of a
  full restart, so at high rates the pixel counts slightly more than the
  paralyzable relation (section 9).
- Figures are from simulation, and ngspice's devices are silent in
  transient.
