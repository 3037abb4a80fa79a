# OLACOUNT in-pixel analog photon counter

## 1. Description

OLACOUNT counts SPAD avalanches inside a time gate as charge packets taken off
a MIM storage capacitor, on SKY130 at 1.8 V. Each avalanche whose edge falls
inside the gate removes one packet Q = I_DIS x T_W from the storage node
STORE, and a source follower puts STORE on the column while the row is
selected. It counts 48 events as steps of 9.1 to 11.3 mV on STORE with no
trim, and goes on counting, less linearly, until the step falls below 7 mV
(section 8).

The discharge current I_DIS (1 uA) is twice the reference current, mirrored
by two long-channel units of the replica that IREF biases. It is never
switched: a steering pair sends it to STORE for T_W and to VDD otherwise. T_W
is set by a starved ramp on a MIM capacitor C_D drawn as one unit of C_S's
geometry (C_S is four such units), so the packet follows C_S across the MIM
corner. GATE is sampled by a latch at the event's own edge, so a packet is
whole or none and the gate's edges are the aperture's edges.

Every block is drawn, and the pixel is one tile of 30 x 26.6 um that abuts
in both directions (section 10). Every transistor figure below simulates the
tile extracted whole, the wires between the blocks included, unless it names
a block alone. A real-number SystemVerilog model, its tables measured on the
extracted tile at each corner, runs the long records, and a frame sequencer
drives the pixel's GATE, RST and SEL. Figures are from `make test` on
2026-12-21 (the run that section 6 names) unless another run is named.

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

The conditions below hold for every figure of section 6.

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| SPAD excess bias | 1.0 | 1.5 | 1.5 | V |
| IREF | 0.4 | 0.5 | 0.6 | uA |
| Gate rate, 2 ns windows | | | 50 | MHz |
| Column load (bench) | | 2 uA sink, 0.5 pF | | |

Below 1.0 V of excess bias the anode's peak nears INV1's trip point: at
0.9 V no packet is taken at ss_cold and fs_hot (doc/failures.md, item 23).
The step goes as IREF to the power 0.44 to 0.48 (count bench), so a
column's bias error becomes a gain error that the array must calibrate. The
pixel's current rises with the gate rate (section 9), and the 2.5 uA limit
holds up to about 65 MHz.

## 4. Frame

A frame runs as follows. The benches, the model and the sequencer keep to it.

1. RST high, then low. GATE stays low for at least 1 us after RST falls.
   Reset completes 133 to 213 ns after RST falls, and the reset level is 5.2
   to 6.6 mV above VDD. The VBS tie is released on a ramp of about 0.5 us.
2. Count with SEL low, in N gate windows. After each counted avalanche the
   pixel is dead for 9.6 to 18.0 ns (the interval at which a second photon
   takes half a packet). A photon in that time is lost and starts the
   recovery again.
3. Read with SEL high. STORE is 12.0 to 16.5 mV higher with SEL high than
   with it low, the same at every count. COL is sampled at the end of a SEL pulse
   of at least 0.4 us.

From zero supply the first frame after the supply reaches VDD is already
settled (startup bench, 1.55 us at every corner).

## 5. Frame sequencer

`rtl/olacount_seq.sv` runs the frame of section 4 from a 100 MHz clock, so
every time below is a count of 10 ns cycles. Gate edges finer than a cycle
come from a delay line after GATE, outside the sequencer. The reset is
synchronous and active low (reset_n); after it RST is high and GATE, SEL,
SAMPLE and BUSY are low. Registers are written through reg_write,
reg_address[2:0] and reg_data[9:0]. A write to a timing register from START
until the frame ends is dropped, so a frame runs with the values it started
with; CONTROL may be written at any time.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CONTROL | 2 | 0 | bit 0 START (a pulse, ignored while busy); bit 1 REPEAT, frames back to back |
| 1 | RESET | 10 | 100 | RST high time; 0 counts as 1 |
| 2 | WAIT | 10 | 100 | GATE low time after RST falls, never less than 100 (1 us) |
| 3 | WINDOWS | 8 | 1 | N, gate windows in a frame; 0 gives a read of the reset level |
| 4 | GATE | 10 | 1 | GATE high time of each window; 0 counts as 1 |
| 5 | PERIOD | 10 | 10 | window start to window start, never less than GATE + 1 |
| 6 | SELECT | 10 | 40 | SEL high time, never less than 40 (0.4 us); SAMPLE is its last cycle |

The wait and select floors hold whatever is written. The sequencer is
checked around the pixel model in Icarus and Verilator (3187 checks each,
boundary values of every register and writes during a frame among them, no
failure). Its reset test in Icarus finds no unknown state, timer, register or
output after reset and times a frame at the reset values. It routes through
the stock OpenROAD flow on sky130hd (120 x 120 um die) with no DRC violation
or unrouted net. With a 5% derate its setup slack is 1.87 ns at the slow
corner (ss, -40 C, 1.60 V) and 6.34 ns at the fast one (ff, -40 C, 1.95 V),
and its hold slack 0.50 ns and 0.088 ns.

## 6. Performance

The table below gives every row of the specification and of the project at
the five locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, MIM
low), ff_hot (ff, 1.98 V, 85 C, MIM high), sf_hot and fs_hot (1.98 V, 85 C).
It is the output of `tools/figures.py` on the logs of `make test` of
2026-12-21. The source column says what was simulated: "extracted" is the
pixel as its tile extracted whole (core/ rows the drawn core alone), "model"
compares the model with such a run at the same corner.

| Row | limit | bench | source | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|---|
| step on STORE, each of 48 counts (mV) | 7 to 13 | count.step_mv | extracted | 9.493 to 9.788 | 10.23 to 10.59 | 9.13 to 9.424 | 10.87 to 11.27 | 9.877 to 10.26 |
| step at an excess bias of 1.0 V (mV) | 7 to 13 | count:_vex_1.0.step_mv | extracted | 9.294 to 9.579 | 9.55 to 9.871 | 9.01 to 9.3 | 10.74 to 11.13 | 9.129 to 9.484 |
| events counted of 48 | 48 | count.counted | extracted | 48 | 48 | 48 | 48 | 48 |
| events counted of 48 at 1.0 V | 48 | count:_vex_1.0.counted | extracted | 48 | 48 | 48 | 48 | 48 |
| step with IREF 0.6 uA (mV) | 7 to 13 | count:_iref_6e-07.step_mv | extracted |  | 11.07 to 11.49 |  |  |  |
| events counted of 48, IREF 0.6 uA | 48 | count:_iref_6e-07.counted | extracted |  | 48 |  |  |  |
| step with IREF 0.4 uA (mV) | 7 to 13 | count:_iref_4e-07.step_mv | extracted |  |  | 8.278 to 8.532 |  |  |
| events counted of 48, IREF 0.4 uA | 48 | count:_iref_4e-07.counted | extracted |  |  | 48 |  |  |
| INL at COL (% FS) | 2 (stretch 1) | count.inl_pct | extracted | 0.3813 | 0.4845 | 0.3845 | 0.3858 | 0.4023 |
| event 1 ns inside a 2 ns gate (% of step) | 90 min | aperture.inside_pct | extracted | 100.4 | 100.4 | 100.4 | 100.5 | 100.3 |
| events 1 ns outside, larger (% of step) | 10 | aperture.outside_pct | extracted | 0.04082 | 0.0378 | 0.04239 | 0.04426 | 0.04873 |
| events 0.2 ns inside an edge (% of step) | 90 min | edges.inside_pct | extracted | 99.7 | 99.82 | 99.65 | 99.63 | 99.56 |
| events 0.2 ns outside an edge (% of step) | 10 | edges.outside_pct | extracted | 0.2974 | 0.9753 | 0.2341 | 0.2669 | 0.3333 |
| two events 60 ns apart (%) | 10 | pair.error_pct | extracted |  | 0.104 |  |  |  |
| step 60 ns to 10 us after an event (%) | 2 | interval.deviation_pct | extracted | 0.6819 | 0.581 | 0.7255 | 0.7002 | 0.6827 |
| droop over 20 us at 85 C (steps) | 1 | droop.droop_steps | extracted | 0.04871 | 0.04546 | 0.04912 | 0.04782 | 0.05393 |
| pixel current, gate at 50 MHz (uA) | 2.5 | power.ipix_ua | extracted | 2.32 |  |  |  |  |
| step settled after power-up (us) | 100 | startup.settle_us | extracted | 1.551 | 1.551 | 1.551 | 1.551 | 1.551 |
| RST low to reset complete (ns) | 1000 | core/core.rstn_done_ns | extracted | 160.9 | 212.9 | 132.8 | 147.7 | 134.3 |
| starved ramp's share of T_W (%) | 40 min | pulse.ramp_share_pct | extracted | 77.41 | 82.01 | 78.92 | 79.9 | 72.48 |
| P/P_N crossing skew (ps) | 30 | pulse.skew_ps | extracted | 11.24 | 16.94 | 16.24 | 14.65 | 24.01 |
| step change for 20 ps of P/P_N skew (%) | 2 | core/skew.skew_change_pct | extracted | 1.353 | 1.36 | 1.327 | 1.279 | 1.249 |
| model against transistors, COL (mV) | 5 | model.error_mv | model | 0.8027 | 0.1563 | 1.445 | 0.7716 | 1.166 |
| model's COL step against transistors' (%) | 1 | model.step_residual_pct | model | 0.6624 | 0.9673 | 0.9933 | 0.6148 | 0.9085 |
| model against transistors, burst (mV) | 5 | model.burst_error_mv | model | 1.443 | 3.016 | 1.366 | 1.301 | 1.575 |
| dead time (ns) | 5 to 40 | model.dead_time_ns | model | 11.41 | 18.01 | 9.634 | 11.07 | 9.715 |
| model against exp(-n tau), worst (%) | 5 | model.poisson_departure_pct | model | 1.74 | 0.9382 | 2.205 | 1.836 | 2.043 |
| model, Icarus against Verilator (mV) | 0.001 | model.simulators_differ_mv | model | 0 | 0 | 0 | 0 | 0 |

The mismatch rows are statistics of 50 fixed-seed samples of the mismatch
bench on the extracted tile:

| Quantity | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Step sigma/mean | 8% (stretch 4%, tt) | 3.64% | 4.79% | 3.12% |

Both stretch rows, INL within 1% FS and uniformity within 4%, are met at
every corner where they are judged. The drawn core alone holds its droop to
0.095 step over 20 us at 85 C (`signoff/olacount_core.toml`, SIGNOFF PASS).
The crossings of the ranges that the locked corners do not cover are
recorded in `doc/crossings.md`.

## 7. Behavioural model

`model/olacount_pixel.sv` is a real-number model of the pixel. Its tables are
measured on the transistors at each corner by the model bench
(`model/bench.py` with `model/characterise.py`), through the whole event
chain of SPAD model and the extracted tile:

| Table | Against | Measured by |
|---|---|---|
| step | STORE, 8 levels from the reset level down 1.2 V | one event at each level, STORE read with SEL low; levels below the reset level start by .ic with VBS where a real reset leaves it |
| droop | STORE, the same levels | a 2 us hold at each level |
| SF transfer and SEL residue | STORE held with SEL low | a 0.4 us SEL pulse at each level |
| reset level | | a real reset |
| aperture, opening and closing edge | photon time from the edge, -1 to +10 ns (opening) and -30 to +1 ns (closing) | one event per window, each between two references |
| re-arm share | interval to the previous photon | photon pairs, coarse and then 25 ps steps |
| restart offset | age of a photon in recovery | three photons, the third swept |

A packet counts in the model only where its aperture share and its re-arm
share together reach a half. The model then replays an independent 48-count
frame in both simulators: a gate window about each event, six events 1.0,
0.2 or 1.8 ns into 2 ns windows, six photons 0.2 or 1 ns outside 2 ns
windows, a photon in the dead time of every eighth event and one outside the
gate after every eighth. COL differs from the transistors' by 1.45 mV at
most, each COL step by 0.99% at most (ff_hot), and a 60-photon burst at
n x tau = 1 by 3.0 mV at most. The step against the interval to the previous
event is flat within 0.73% (interval bench), so the model has no history
term.

## 8. Long records

`make records` runs the model bench at the five corners and then the model
alone. Its record is `doc/records.md`, with the plots of section 9.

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

## 9. Curves

STORE and COL against the count, and the 48 steps on STORE, at tt
(`make count`):

![count bench at tt](plots/count_tt.png)

The same at the five corners (`make test`, then `make corners-plot`):

![count bench at the five corners](plots/count_corners.png)

The share of a step against the photon's time from the gate's opening and
closing edges, from the model bench's tables of the same run (`make
corners-plot`):

![aperture at the five corners](plots/aperture.png)

COL against the count over the whole range, and the count loss against the
rate with the paralyzable relation, from the model (`make records`):

![full-range linearity](plots/linearity.png)

![count loss against rate](plots/count_loss.png)

The pixel's current against the gate rate with 2 ns windows and 1 MHz
events, on the extracted tile at tt (`make gate-rate`, 2026-12-21, recorded
in `doc/gate_rate.md`):

![current against the gate rate](plots/gate_rate.png)

The pixel tile (30 x 26.6 um, `make layout`, section 10): the core at the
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

## 10. Blocks and tile

Every block is drawn by its own klayout.db script in `layout/` and checked
alone in KLayout, Magic and netgen (`signoff/olacount_blocks.toml` and
`signoff/olacount_core.toml`), with one row of its own. The blocks and their
main devices are listed below; the reasons for each size are written beside
the device in its cell file.

| Block | Size (um) | Devices | Own row, figure at the five corners |
|---|---|---|---|
| olacount_quench | 9.80 x 1.90 | nfet_01v8 W 0.42 L 8.5, gate on VDD | current with ANODE at 1.5 V, 2 to 40 uA: 4.99 to 7.92 uA |
| olacount_shaper | 19.05 x 15.00 | INV1 (LVT pull-down), INV1B; gate latch on GATE closed by A_N; ramp node B with C_D (one 3 x 3 um MIM unit), a drain-side switch and 8 nfet_01v8_lvt W 0.80 L 1 on VBS; LVT inverter detector; NOR3 (its GLB PMOS W 1), buffer, P inverter and P_N transmission gate; VBS pseudo-resistor, a 14 x 14 um MIM, and its reset tie released on a ramp mirrored from VB | T_W at IREF 0.5 uA, 0.68 to 0.92 ns: 0.740 to 0.905 ns |
| olacount_core | 19.05 x 8.65 | C_S four 3 x 3 um MIM units; reset PMOS W 0.42 L 0.5 with a slow RST_N; SW1, SW2 nfet W 0.42 L 3; MDIS 2 units and MREP 1 unit, nfet W 1 L 4; CB 7 x 7 um MIM | droop over 20 us at 85 C, at most 1 step: 0.041 to 0.095 step |
| olacount_readout | 2.35 x 8.65 | follower nfet_01v8_lvt W 0.42 L 0.15; drain-side select pfet W 0.42 L 0.5 | COL settled to 0.1 mV after a row change, at most 1 us: 211 to 228 ns |
| olacount_seq | 120 x 120 (die) | frame sequencer, about 700 sky130_fd_sc_hd cells after the flow's repair | |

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

## 11. Limitations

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
  (section 9).
- A photon that re-avalanches an anode in recovery restarts it short of a
  full restart, so at high rates the pixel counts slightly more than the
  paralyzable relation (section 8).
- Figures are from simulation: ngspice's devices are silent in transient, and
  no noise figure is given.
