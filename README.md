# OLACOUNT

OLACOUNT is an in-pixel analog photon counter for the SPAD array of a
time-gated fluorescence-lifetime imaging sensor, on SKY130 at 1.8 V. Each
avalanche whose edge falls inside the time gate takes one charge packet
Q = I_DIS x T_W (1 uA for 0.75 to 0.91 ns, pulse bench) off a MIM storage
capacitor of four 19.8 fF units; a source follower puts the count on the
column. The datasheet is `doc/datasheet.md`.

Every block is drawn, and the pixel is one tile of 30 x 26.6 um that abuts
in both directions: the row lines GATE, RST and SEL cross it along x on
metal1, the column lines COL and IREF along y on metal5, and a 10 x 14.1 um
SPAD region holds no device and no metal but the anode's contact. Every
pixel figure below simulates the tile extracted whole, the wires between
the blocks included. A real-number SystemVerilog model
(`model/olacount_pixel.sv`) takes its tables from the extracted tile at each
corner and runs the long records, and a frame sequencer
(`rtl/olacount_seq.sv`) goes through the stock OpenROAD flow on sky130hd.

A shared column block (`cells/olacount_column.spice`, drawn 30 x 26.5 um,
one array column wide) sits under every array column: it sinks the
followers' current and reads each pixel by correlated double sampling, its
signal and then its own reset with the row still selected, so that OUT is
free of the follower's offset. The sequencer reads up to 64 rows into it.
The three sign-off configurations end `SIGNOFF PASS`.

## 1. Block diagram

```
 cathode = vbd + vex (bench)
   |
 [SPAD model]            benches/lib/spad.spice (bench only)
   | ANODE
 [olacount_quench]       long nfet, gate on VDD: recharge, dead time
   | ANODE
 [olacount_shaper]       INV1 -> INV1B -> starved ramp on B (C_D, one C_S unit)
   |                     -> LVT inverter detector -> A_DLY
   |                     GATE latched at the event's edge (closed by A_N)
   |                     P = NOR3(A_N, A_DLY, latched GATE_N), P_N its complement
   | P, P_N        VB (= IREF)
 [olacount_core]         SW1 (STORE) / SW2 (VDD) steer I_DIS from X;
   |                     MDIS = 2 units on VB; MREP = 1 unit, diode;
   |                     C_S = 4 MIM units on STORE; reset PMOS (RST_N slow)
   | STORE (pixel net `store`)
 [olacount_readout]      follower nfet_01v8_lvt, PMOS select in its drain
   | COL (64 rows, 0.3 pF)
 [olacount_column]       2 uA sink mirrored from IBIAS; C1 (4 MIM units) COL -> N,
   |                     C2 (2 units) N -> OUT; clamp switch + 260 kohm N -> OUT;
   |                     two-stage amplifier, N against VREF (1.3 V)
   | OUT = VREF - (C1/C2) x (reset level - signal level)
```

Pixel ports (`cells/olacount_pixel.spice`, the tile's labels): ANODE GATE RST
SEL IREF COL VDD VSS. GATE, RST and SEL are active high at 0/VDD; IREF sinks
0.5 uA into the pixel and is the discharge bias VB; COL is driven only
while SEL is high. IREF 0.6 uA is shown at ss_cold and 0.4 uA at ff_hot only.
The step fails its 7 mV floor with IREF 0.4 uA at ff, 1.62 V and -20 C, and
its 13 mV ceiling with IREF 0.6 uA at ss, 1.98 V and 85 C (datasheet,
section 3). The pixel counts with SEL low and is read with SEL high;
GATE opens no earlier than 1 us after RST falls, in windows down to 2 ns every
20 ns (50 MHz). The SPAD's excess bias may be 1.0 to 1.5 V for the count,
and the gate's edge rows are met at 1.5 V only (datasheet, section 3).

Column ports (`cells/olacount_column.spice`): COL IBIAS VREF CLAMP OUT VDD
VSS. IBIAS takes 2 uA into the block; VREF is 1.3 V; CLAMP is active high at
0/VDD. A row is read in 1.4 us: SEL high with CLAMP high for at least 0.6 us,
CLAMP low, the row's RST high for 0.2 us with SEL still high, and OUT sampled
0.5 us after RST falls (`doc/datasheet.md`, section 6).

## 2. Results

The tables below are `spec/table.md` of the three configurations in the
`make test` of `bash .ci/run` on a clean clone on 2026-12-21 (22.7 minutes
and 164 CPU-minutes on the 8-core machine). First the pixel (`signoff run
signoff/olacount.toml`, `SIGNOFF PASS`, its two planted faults caught), where
"met" is on the tile and the column extracted and the model rows compare the
model with them. Then the drawn blocks alone (`signoff/olacount_blocks.toml`,
`SIGNOFF PASS`: DRC and LVS clean for the quench, shaper, readout, column and
the tile, the blocks' own rows, the pitches, the tile's layout fault, the
quench's length fault and the column's circuit fault caught), and the drawn
core alone (`signoff/olacount_core.toml`, `SIGNOFF PASS`). Per-corner values
are in
`doc/figures.md`, the crossings of the ranges in `doc/crossings.md`, the
model's long records in `doc/records.md`, the current against the gate rate
in `doc/gate_rate.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Storage-node step, each of 48 counts, no trim | at least 7, at most 13 | 11.276 | mV | sf_hot | 9.125 | 11.276 | met |
| INL at the column output against a best-fit line, 48-count full scale | at most 2 | 0.48803 | % FS | ss_cold | 0.3873 | 0.48803 | met |
| Step sigma/mean over fixed-seed mismatch samples, typical corner | at most 0.08 | 0.036379 | ratio | tt, sigma/mean of 50 samples | 0.036379 | 0.036379 | met |
| Event 1 ns inside a 2 ns gate | at least 90 | 100.26 | % of step | fs_hot | 100.26 | 100.46 | met |
| Events 1 ns before and 1 ns after a 2 ns gate (magnitude) | at most 10 | 0.048678 | % of step | fs_hot | 0.037777 | 0.048678 | met |
| Each of two events 60 ns apart, deviation from the nominal step (magnitude) | at most 10 | 0.10405 | % | ss_cold | 0.075672 | 0.10405 | met |
| Storage-node droop over 20 us at 85 C, in steps of that corner (magnitude) | at most 1 | 0.053927 | steps | fs_hot temp=85 | 0.011836 | 0.053927 | met |
| Pixel current at a 1 MHz event rate, reference current included, column load excluded | at most 2.5 | 2.3203 | uA | tt | 2.3203 | 2.3203 | met |
| Behavioural model against the transistors, output against count, 48 counts | at most 5 | 0.7368 | mV | fs_hot | 0.1729 | 0.7368 | met |
| Events of 48, each inside the gate, that each remove one packet, typical corner | at least 48 | 48 | events | tt | 48 | 48 | met |
| Events of 48, each inside the gate, that each remove one packet, every corner | at least 48 | 48 | events | tt | 48 | 48 | met |
| Failed checks of the sequencer's self-checking bench around the behavioural model, Verilator and Icarus | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset, Icarus reset test | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routed sequencer: DRC violations and unrouted nets | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer at the slow and at the fast corner, 5% derate | at least 0 | 0.5478 | ns | tt | 0.5478 | 6.1264 | met |
| Worst hold slack of the routed sequencer at the slow and at the fast corner, 5% derate | at least 0 | 0.1106 | ns | tt | 0.1106 | 0.6302 | met |
| INL within 1% of full scale | at most 1 | 0.48803 | % FS | ss_cold | 0.3873 | 0.48803 | met (stretch) |
| Step sigma/mean at most 4% | at most 0.04 | 0.036379 | ratio | tt, sigma/mean of 50 samples | 0.036379 | 0.036379 | met (stretch) |
| Design review DR1: the starved ramp, not a gate edge, ends P; its share of T_W from T_W and I_STARVE at IREF 0.5 and 1.0 uA, whole pixel | at least 40 | 72.48 | % of T_W | fs_hot | 72.48 | 82.011 | met |
| Step sigma/mean over fixed-seed mismatch samples at the slow and the fast corner | at most 0.08 | 0.047894 | ratio | ss_cold, sigma/mean of 50 samples | 0.031191 | 0.047894 | met |
| Events of 48 that each remove one packet, at the least excess bias of 1.0 V | at least 48 | 48 | events | tt vex=1.0 | 48 | 48 | met |
| Storage-node step, each of 48 counts, at the least excess bias of 1.0 V | at least 7, at most 13 | 11.137 | mV | sf_hot vex=1.0 | 9.004 | 11.137 | met |
| Storage-node step, each of 48 counts, with IREF 0.6 uA (0.5 uA +20%) | at least 7, at most 13 | 11.495 | mV | ss_cold iref=6e-07 | 11.073 | 11.495 | met |
| Events of 48 that each remove one packet, with IREF 0.6 uA | at least 48 | 48 | events | ss_cold iref=6e-07 | 48 | 48 | met |
| Storage-node step, each of 48 counts, with IREF 0.4 uA (0.5 uA -20%) | at least 7, at most 13 | 8.274 | mV | ff_hot iref=4e-07 | 8.274 | 8.541 | met |
| Events of 48 that each remove one packet, with IREF 0.4 uA | at least 48 | 48 | events | ff_hot iref=4e-07 | 48 | 48 | met |
| Design review DR11: step of an event 60 ns to 10 us after the previous one, in the gate or outside it, against a lone event at the same STORE level (magnitude) | at most 2 | 0.73109 | % | ff_hot | 0.025099 | 0.73109 | met |
| Design review DR13: powered from zero, time from the supply reaching VDD until the frame's step lies and stays within 1% of its settled value | at most 100 | 1.5506 | us | ss_cold | 1.5505 | 1.5506 | met |
| Design review DR17: events 0.2 ns inside the opening and the closing edge of a 2 ns gate | at least 90 | 99.556 | % of step | fs_hot | 99.556 | 100.83 | met |
| Design review DR17: events 0.2 ns before the opening and after the closing edge of a 2 ns gate (magnitude) | at most 10 | 0.97533 | % of step | ss_cold | 0.21266 | 0.97533 | met |
| Design review DR25: step of each reference event of the aperture bench (20 ns into a 50 ns gate); under 0.7 mV the bench prints no share | at least 7 | 9.434 | mV | ff_hot | 9.434 | 11.31 | met |
| Design review DR25: step of each reference event of the edges bench (20 ns into a 50 ns gate); under 0.7 mV the bench prints no share | at least 7 | 9.398 | mV | ff_hot | 9.398 | 11.271 | met |
| Design review DR14: P/P_N crossing skew at either edge, whole pixel (magnitude) | at most 30 | 24.01 | ps | fs_hot | 11.24 | 24.01 | met |
| Dead time of SPAD, quench and shaper: the interval at which the second photon of a pair takes half a packet, the model's tau; 60 ns pairs at ss_cold need it short, the SPAD's latching current needs it long | at least 5, at most 40 | 9.633 | ns | ff_hot | 9.633 | 18.01 | met |
| Model's counted share of fixed-seed Poisson trains (200,000 photons at n x tau of 0.5, 1 and 2) against exp(-n tau), tau the corner's dead time (magnitude). A restart in recovery comes up to 0.2 ns short of a full one (2% of tau), so about 2.5% at n x tau = 2 is expected; a model that did not restart would depart by over 100% | at most 5 | 2.172 | % | ff_hot | 0.01824 | 2.172 | met |
| Design review DR7: each COL step of the model against the transistors' on the 48-count frame (magnitude) | at most 1 | 0.4815 | % of a step | fs_hot | 0.3736 | 0.4815 | met |
| Model against the transistors: STORE's drop over a fixed-seed burst of 60 photons at n x tau = 1 in one gate, where arrivals in recovery restart it (magnitude) | at most 5 | 1.421 | mV | tt | 0.8054 | 1.421 | met |
| The model's OUT against the transistors' on the column bench's four frames (0, 1, 24 and 48 counts read by CDS), the column tabled on the block alone at the corner (magnitude) | at most 5 | 3.313 | mV | fs_hot | 0.4931 | 3.313 | met |
| The model's COL and STORE on the count frame, Icarus against Verilator | at most 0.001 | 0 | mV | tt | 0 | 0 | met |
| STORE's loss at 0 and at 48 counts while a row waits for the 63 reads before its own in a 64-row column (88.2 us at 1.4 us a row), 85 C, in steps of that corner (magnitude) | at most 0.5 | 0.23755 | counts | fs_hot temp=85 | 0.052516 | 0.23755 | met |
| OUT's step per count through CDS, from 1, 24 and 48 counts against 0: the locked 7 to 13 mV on STORE times the column's gain of 2 x 0.87 | at least 12, at most 23 | 20.584 | mV | sf_hot | 17.271 | 20.584 | met |
| INL at OUT against a best-fit line over reads of 0, 1, 24 and 48 counts, 48-count full scale | at most 1 | 0.48275 | % FS | ss_cold | 0.34632 | 0.48275 | met |
| OUT at its sample, 0.5 us after the read reset falls, against its level 2 us later, on a 64-row line after a row at the other end of the range (magnitude) | at most 5 | 0.48777 | % of a step | fs_hot | 0.40507 | 0.48777 | met |
| Count error after CDS over 50 fixed-seed mismatch samples of pixel and column on a 16-count frame: OUT read against VREF with the column's design gain and the sample's own step, less 16 (sigma; before CDS, COL against a fixed level reads about 2.5 counts) | at most 0.25 | 0.13399 | counts | ff_hot, sigma of 50 samples | 0.13159 | 0.13399 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quench current with ANODE held at 1.5 V. At most 40 uA, well under the SPAD's 100 uA latching current at ff_hot. At least 2 uA for a dead time under 40 ns at ss_cold: the recharge charge is fixed, so the dead time goes as 1/I, and the shaper bench gives 14.8 ns there with 5.0 uA at 1.5 V (1.85 uA for 40 ns) | at least 2, at most 40 | 4.9944 | uA | ss_cold | 4.9944 | 7.9193 | met |
| Pulse width T_W of the drawn shaper alone at IREF 0.5 uA. The step is I_DIS x T_W / C_S, so with I_DIS 1 uA and C_S about 80 fF these limits hold it in the 8.5 to 11.5 mV budget inside the locked 7 to 13 mV window | at least 0.68, at most 0.92 | 0.90545 | ns | sf_hot | 0.73994 | 0.90545 | met |
| SPAD, drawn quench and shaper alone: from the anode's rise until INV1 re-arms (A_N high again). The pixel's dead time (the model bench) lies 0.8 to 2.0 ns above it, so the same floor and ceiling hold | at least 5, at most 40 | 8.6782 | ns | fs_hot | 8.6782 | 16.009 | met |
| COL within 0.1 mV (1% of a step) of its final level after a row change, with a 2 uA sink and 0.5 pF, between rows at the two ends of the STORE range (VDD and 48 x 13 mV below), both ways. The column's signal phase is 0.6 us, so the signal must settle within it | at most 600 | 227.62 | ns | fs_hot | 210.55 | 227.62 | met |
| Pixel tile pitch along the rows (GATE, RST, SEL) | at most 30 | 30 | um | the bounding box of olacount_pixel | 30 | 30 | met |
| Pixel tile pitch along the columns (COL, IREF) | at most 30 | 26.6 | um | the bounding box of olacount_pixel | 26.6 | 26.6 | met |
| Column block's width, equal to the tile's pitch along the rows, so that one block sits under each array column | at least 30, at most 30 | 30 | um | the bounding box of olacount_column | 30 | 30 | met |
| Column amplifier's open-loop gain at low frequency with its load: a gain error constant to 0.1% | at least 60 | 64.977 | dB | ss_cold | 64.977 | 72.8 | met |
| Design review DR30: phase margin with the clamp open (feedback C2/(C1 + C2)), loop broken at the amplifier's input, 0.5 pF on OUT | at least 60 | 73.644 | degrees | ss_cold | 73.644 | 84.415 | met |
| Design review DR30: phase margin with the clamp closed, the phase in which C1 takes the signal level and the amplifier's offset | at least 60 | 63.116 | degrees | ss_cold | 63.116 | 76.129 | met |
| Column amplifier's supply current, the follower's 2 uA sink excluded | at most 20 | 18.657 | uA | sf_hot | 18.524 | 18.657 | met |
| OUT's change against COL's for a 20 mV reset step after the clamp opens: C1/C2 of 2 within 1% | at least 1.98, at most 2.02 | 1.9961 | V/V | ss_cold | 1.9961 | 2.001 | met |
| OUT within 0.5 mV of its final level after a COL step of 20 mV or 0.5 V through 30 kohm; the read samples 0.5 us after RST falls and the pixel's reset takes up to 0.21 us of it | at most 300 | 286.97 | ns | ff_hot | 195.51 | 286.97 | met |
| From the supply reaching VDD until the clamped OUT is within 1 mV of its final level: within the frame's reset and 1 us wait, before the first read | at most 1500 | 314.75 | ns | ff_hot | 223.75 | 314.75 | met |
| Open-loop gain with OUT at the bottom of its range (0.25 V, under 48 counts at the largest step from VREF 1.3 V): OUT's whole range fits the amplifier at 1.62 V | at least 60 | 62.306 | dB | fs_hot | 62.306 | 69.32 | met |
| Open-loop gain with OUT at the top of its range (VREF + 30 mV, above the zero count's SEL-state offset) | at least 60 | 63.236 | dB | ss_cold | 63.236 | 72.609 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Storage-node droop of the extracted core over 20 us at 85 C, at 0 and at 48 counts, in steps of that corner (magnitude) | at most 1 | 0.095309 | steps | fs_hot temp=85 | 0.04064 | 0.095309 | met |
| Design review C2: RST low to reset complete (RST_N within 50 mV of VDD), within the frame's 1 us wait before GATE may open | at most 1000 | 212.94 | ns | ss_cold | 132.81 | 212.94 | met |
| Design review DR14: step change when P_N crosses 20 ps early or late against P, ideal pulses on the core (magnitude) | at most 2 | 1.3595 | % | ss_cold | 1.2494 | 1.3595 | met |

![count bench at the five corners](doc/plots/count_corners.png)

![column bench: OUT against the count at the five corners, and one read at tt](doc/plots/column_out.png)

## 3. Tools

- `signoff` is the project's sign-off and a tool the project needs: it runs
  every bench at every corner, checks every drawn block and the tile in
  KLayout, Magic and netgen, and judges the specification's rows. Only its
  last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every
  failure stands on `signoff/pending`, and `SIGNOFF FAIL` is a failure.
- ngspice 45, Magic, netgen, the SKY130A kit under `$PDK_ROOT`, KLayout's
  Python module (`$PYTHON_EXE`), GNU make, Python 3 with matplotlib (installed
  by the Makefile when missing).
- Icarus Verilog and Verilator for the model and the sequencer; Yosys,
  OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` for the
  sequencer's flow.

## 4. Commands

```
make count      # the main job: the count bench at tt on the extracted tile;
                # prints the 48 steps, writes doc/plots/count_tt.png
make test       # the tests: the unit tests, the core's sign-off, the
                # blocks' and the tile's, then the pixel's, the
                # design-review figures and signoff/pending; exits non-zero
                # on SIGNOFF FAIL or ERROR
```

`bash .ci/run` installs what is missing and runs both. While designing:
`signoff sim signoff/olacount.toml BENCH --corner tt` (or
`make bench B=pair C=ss_cold`); `make layout` draws every block and then the
tile; `make gate-rate` runs the power bench from 1 to 80 MHz (outside CI,
recorded in `doc/gate_rate.md`); `make crossings` runs the block benches once
at the crossings of the ranges (outside CI, recorded in `doc/crossings.md`);
`make records` runs the model bench at the five corners and then the model's
long records (outside CI, recorded in `doc/records.md`); `make corners-plot`
draws the datasheet's corner plots from the last `make test`; `make unit`
runs the unit tests alone; `make flow` runs the sequencer's flow alone.

## 5. Layout of the project

| Folder | What |
|---|---|
| `cells/` | one block a file, hand-written SPICE with the reasons for sizes beside the devices; `olacount_pixel.spice` wires the pixel's; `olacount_column.spice` is the shared column |
| `layout/` | one klayout.db script a block (core, quench, shaper, readout, column), `olacount_pixel.py` the tile that places the pixel's, `draw.py` the layer table and the contact, via, label and picture primitives they share |
| `benches/` | plain ngspice decks, and `column_loop.py`, the column's loop-gain command bench; `benches/lib/` the SPAD model, sources, and the shared frames (the pixel with the column as its load; the pixel on a 64-row line read by the column) |
| `signoff/` | `olacount.toml` (the pixel), `olacount_blocks.toml` (the drawn blocks and the tile), `olacount_core.toml` (the core), the locked limits copies (never edited), `crossings.toml`, `pending` |
| `doc/` | datasheet, design review (`design_review.rst`), failures, crossings, figures, records, gate rate, plots |
| `model/` | the pixel and column models and their replay testbench; `bench.py` and `characterise.py`, the model bench; `records.py`, the long records |
| `rtl/`, `flow/` | the frame sequencer with the column's row read, its benches and their script; the stock flow's configuration, constraints and timing script |
| `tools/` | `measure.py` (step, INL, aperture and the column's read for the benches' post scripts), the plot scripts, `gate_rate.py` and `figures.py` (the figures tables) |
| `tests/` | `test_measure.py` and `test_model_bench.py` with their cases in `tests/cases/`; deliberate-bug patches for the `[[fault]]` entries in `tests/faults/` |
