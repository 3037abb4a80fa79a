# OLACOUNT

OLACOUNT is an in-pixel analog photon counter for the SPAD array of a
time-gated fluorescence-lifetime imaging sensor, on SKY130 at 1.8 V. Each
avalanche whose edge falls inside the time gate takes one charge packet
Q = I_DIS x T_W (1 uA for 0.79 to 0.90 ns, shaper bench) off a MIM storage
capacitor of four 19.8 fF units; a source follower puts the count on the
column. The datasheet is
`doc/datasheet.md`.

The core (storage node, reset, steering pair, discharge source and replica)
is drawn and extracted; the quench, shaper and readout are hand-written SPICE
with estimated wire loads. A real-number SystemVerilog model
(`model/olacount_pixel.sv`) takes its tables from the transistors at each
corner and runs the long records, and a frame sequencer
(`rtl/olacount_seq.sv`) goes through the stock OpenROAD flow on sky130hd.
Both sign-off configurations end `SIGNOFF PASS`.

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
 [olacount_core]         drawn: SW1 (STORE) / SW2 (VDD) steer I_DIS from X;
   |                     MDIS = 2 units on VB; MREP = 1 unit, diode;
   |                     C_S = 4 MIM units on STORE; reset PMOS (RST_N slow)
   | STORE (pixel net `store`)
 [olacount_readout]      follower nfet_01v8_lvt, PMOS select in its drain
   | COL
 column load (bench)     2 uA nfet sink + 0.5 pF
```

Pixel ports (`cells/olacount_pixel.spice`): ANODE GATE RST SEL IREF COL VDD
VSS. GATE, RST and SEL are active high at 0/VDD; IREF sinks 0.5 uA into the
pixel and is the discharge bias VB; COL is driven only while SEL is high. The
pixel counts with SEL low and is read with SEL high; GATE opens no earlier
than 1 us after RST falls. The SPAD's excess bias may be 1.0 to 1.5 V.

## 2. Results

The tables below are `spec/table.md` of `make test` on 2026-12-20. First the
pixel (`signoff run signoff/olacount.toml`, `SIGNOFF PASS`, the three planted
faults caught), then the drawn core alone (`signoff run
signoff/olacount_core.toml`, `SIGNOFF PASS`: DRC and LVS clean, droop met,
the layout fault caught). In every pixel run the core is the netlist
extracted from its layout and the other blocks are schematics; signoff calls
such a mixed run "on the schematic". Per-corner figures are in
`doc/figures.md`, the crossings of the ranges in `doc/crossings.md`, the
model's long records in `doc/records.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Storage-node step, each of 48 counts, no trim | at least 7, at most 13 | 8.814 | mV | ff_hot | 8.814 | 10.885 | met on the schematic |
| INL at the column output against a best-fit line, 48-count full scale | at most 2 | 0.49393 | % FS | ss_cold | 0.30127 | 0.49393 | met on the schematic |
| Step sigma/mean over fixed-seed mismatch samples, typical corner | at most 0.08 | 0.040514 | ratio | tt, sigma/mean of 50 samples | 0.040514 | 0.040514 | met on the schematic |
| Event 1 ns inside a 2 ns gate | at least 90 | 99.959 | % of step | ss_cold | 99.959 | 99.978 | met on the schematic |
| Events 1 ns before and 1 ns after a 2 ns gate (magnitude) | at most 10 | 0.046479 | % of step | sf_hot | 0.036928 | 0.046479 | met on the schematic |
| Each of two events 60 ns apart, deviation from the nominal step (magnitude) | at most 10 | 0.073692 | % | ss_cold | 0.0092115 | 0.073692 | met on the schematic |
| Storage-node droop over 20 us at 85 C, in steps of that corner (magnitude) | at most 1 | 0.057001 | steps | fs_hot temp=85 | 0.012617 | 0.057001 | met on the schematic |
| Pixel current at a 1 MHz event rate, reference current included, column load excluded | at most 2.5 | 1.7157 | uA | tt | 1.7157 | 1.7157 | met on the schematic |
| Behavioural model against the transistors, output against count, 48 counts | at most 5 | 1.461 | mV | sf_hot | 0.1227 | 1.461 | met on the schematic |
| Events of 48, each inside the gate, that each remove one packet, typical corner | at least 48 | 48 | events | tt | 48 | 48 | met on the schematic |
| Events of 48, each inside the gate, that each remove one packet, every corner | at least 48 | 48 | events | tt | 48 | 48 | met on the schematic |
| Failed checks of the sequencer's self-checking bench around the behavioural model, Verilator and Icarus | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset, Icarus reset test | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routed sequencer: DRC violations and unrouted nets | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer at the slow and at the fast corner, 5% derate | at least 0 | 1.9575 | ns | tt | 1.9575 | 6.3079 | met |
| Worst hold slack of the routed sequencer at the slow and at the fast corner, 5% derate | at least 0 | 0.0824 | ns | tt | 0.0824 | 0.4506 | met |
| INL within 1% of full scale | at most 1 | 0.49393 | % FS | ss_cold | 0.30127 | 0.49393 | met on the schematic (stretch) |
| Step sigma/mean at most 4% | at most 0.04 | 0.040514 | ratio | tt, sigma/mean of 50 samples | 0.040514 | 0.040514 | missed on the schematic (stretch) |
| Design review DR1: the starved ramp, not a gate edge, ends P; its share of T_W from T_W and I_STARVE at IREF 0.5 and 1.0 uA | at least 40 | 66.443 | % of T_W | ss_cold | 66.443 | 76.293 | met on the schematic |
| Issue 4, case 2: RST low to reset complete (RST_N within 50 mV of VDD), within the frame's 1 us wait before GATE may open | at most 1000 | 212.94 | ns | ss_cold | 132.81 | 212.94 | met on the schematic |
| Step sigma/mean over fixed-seed mismatch samples at the slow and the fast corner | at most 0.08 | 0.047715 | ratio | ss_cold, sigma/mean of 50 samples | 0.035797 | 0.047715 | met on the schematic |
| Events of 48 that each remove one packet, at the least excess bias of 1.0 V | at least 48 | 48 | events | tt vex=1.0 | 48 | 48 | met on the schematic |
| Storage-node step, each of 48 counts, at the least excess bias of 1.0 V | at least 7, at most 13 | 8.801 | mV | ff_hot vex=1.0 | 8.801 | 10.944 | met on the schematic |
| Design review DR11: step of an event 60 ns to 10 us after the previous one, in the gate or outside it, against a lone event at the same STORE level (magnitude) | at most 2 | 0.23178 | % | ss_cold | 6.6439e-06 | 0.23178 | met on the schematic |
| Design review DR13: powered from zero, time from the supply reaching VDD until the frame's step lies and stays within 1% of its settled value | at most 100 | 1.5506 | us | ss_cold | 1.5505 | 1.5506 | met on the schematic |
| Design review DR17: events 0.2 ns inside the opening and the closing edge of a 2 ns gate | at least 90 | 99.848 | % of step | ss_cold | 99.848 | 100.02 | met on the schematic |
| Design review DR17: events 0.2 ns before the opening and after the closing edge of a 2 ns gate (magnitude) | at most 10 | 0.010686 | % of step | tt | 0 | 0.010686 | met on the schematic |
| Design review DR14: step change when P_N crosses 20 ps early or late against P, ideal pulses on the core (magnitude) | at most 2 | 1.3582 | % | ss_cold | 1.2345 | 1.3582 | met on the schematic |
| Design review DR14: P/P_N crossing skew at either edge (magnitude) | at most 30 | 27.4 | ps | ss_cold | 11.4 | 27.4 | met on the schematic |
| Dead time of SPAD, quench and shaper: the interval at which the second photon of a pair takes half a packet, the model's tau; 60 ns pairs at ss_cold need it short, the SPAD's latching current needs it long | at least 5, at most 40 | 9.019 | ns | fs_hot | 9.019 | 16.15 | met on the schematic |
| Model's counted share of fixed-seed Poisson trains (200,000 photons at n x tau of 0.5, 1 and 2) against exp(-n tau), tau the corner's dead time (magnitude). A restart in recovery comes up to 0.2 ns short of a full one (2% of tau), so about 2.5% at n x tau = 2 is expected; a model that did not restart would depart by over 100% | at most 5 | 2.527 | % | ff_hot | 0.007528 | 2.527 | met on the schematic |
| Design review DR7: each COL step of the model against the transistors' on the 48-count frame (magnitude) | at most 1 | 0.6868 | % of a step | fs_hot | 0.5116 | 0.6868 | met on the schematic |
| Model against the transistors: STORE's drop over a fixed-seed burst of 60 photons at n x tau = 1 in one gate, where arrivals in recovery restart it (magnitude) | at most 5 | 2.517 | mV | sf_hot | 0.03886 | 2.517 | met on the schematic |
| The model's COL and STORE on the count frame, Icarus against Verilator | at most 0.001 | 0 | mV | tt | 0 | 0 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Storage-node droop of the extracted core over 20 us at 85 C, at 0 and at 48 counts, in steps of that corner (magnitude) | at most 1 | 0.095135 | steps | fs_hot temp=85 | 0.041081 | 0.095135 | met |

![count bench at the five corners](doc/plots/count_corners.png)

## 3. Tools

- `signoff` is the project's sign-off and a tool the project needs: it runs
  every bench at every corner, checks the drawn core in KLayout, Magic and
  netgen, and judges the specification's rows. Only its last line
  `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure stands
  on `signoff/pending`, and `SIGNOFF FAIL` is a failure.
- ngspice 45, Magic, netgen, the SKY130A kit under `$PDK_ROOT`, KLayout's
  Python module (`$PYTHON_EXE`), GNU make, Python 3 with matplotlib (installed
  by the Makefile when missing).
- Icarus Verilog and Verilator for the model and the sequencer; Yosys,
  OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` for the
  sequencer's flow.

## 4. Commands

```
make count      # the main job: the count bench at tt on the drawn core;
                # prints the 48 steps, writes doc/plots/count_tt.png
make test       # the tests: the measurement unit tests, the core's sign-off,
                # then the pixel's, the design-review figures and
                # signoff/pending; exits non-zero on SIGNOFF FAIL or ERROR
```

`bash .ci/run` installs what is missing and runs both. While designing:
`signoff sim signoff/olacount.toml BENCH --corner tt` (or
`make bench B=pair C=ss_cold`); `make layout` draws the core;
`make crossings` runs the block benches once at the crossings of the ranges
(outside CI, recorded in `doc/crossings.md`); `make records` runs the model
bench at the five corners and then the model's long records (outside CI,
recorded in `doc/records.md`); `make corners-plot` draws the datasheet's
corner plots from the last `make test`; `make unit` runs the measurement
tests alone; `make flow` runs the sequencer's flow alone.

## 5. Layout of the project

| Folder | What |
|---|---|
| `cells/` | one block a file, hand-written SPICE with the reasons for sizes beside the devices; `olacount_pixel.spice` wires them |
| `layout/` | `olacount_core.py`, the klayout.db script of the drawn core |
| `benches/` | plain ngspice decks; `benches/lib/` the SPAD model, sources, column load and the shared frame |
| `signoff/` | `olacount.toml` and `olacount_core.toml`, the locked limits copies (never edited), `crossings.toml`, `pending` |
| `doc/` | datasheet, design review, failures, crossings, figures, plots |
| `model/` | the pixel model and its replay testbench; `bench.py` and `characterise.py`, the model bench; `records.py`, the long records |
| `rtl/`, `flow/` | the frame sequencer, its benches and their script; the stock flow's configuration, constraints and timing script |
| `tools/` | `measure.py` (step, INL and aperture for the benches' post scripts), the plot scripts and `figures.py` (the figures tables) |
| `tests/` | `test_measure.py` and its cases in `tests/cases/`; deliberate-bug patches for the `[[fault]]` entries in `tests/faults/` |
