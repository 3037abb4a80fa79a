# OLACOUNT

OLACOUNT is an in-pixel analog photon counter for the SPAD array of a
time-gated fluorescence-lifetime imaging sensor, on SKY130 at 1.8 V. Each
avalanche whose edge falls inside the time gate takes one charge packet
Q = I_DIS x T_W (1 uA for 0.79 to 0.90 ns, shaper bench) off a MIM storage
capacitor of four 19.8 fF units; a source follower puts the count on the
column. The datasheet is
`docs/datasheet.md`.

The core (storage node, reset, steering pair, discharge source and replica)
is drawn and extracted; the quench, shaper and readout are hand-written SPICE
with estimated wire loads. The behavioural model and the frame sequencer are
not built yet (`signoff/pending`), so the pixel is not signed off.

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

The tables below are `spec/table.md` of `make test` on 2026-12-20; the
clean-clone run of `.ci/run` on the final tree gave the same tables. First
the pixel (`signoff run signoff/olacount.toml`, last line `SIGNOFF OPEN`: not signed off, the model and logic rows are not
measured), then the drawn core alone (`signoff run
signoff/olacount_core.toml`, `SIGNOFF PASS`: DRC and LVS clean, droop met).
In every pixel run the core is the netlist extracted from its layout and the
other blocks are schematics; signoff calls such a mixed run "on the
schematic". Per-corner figures are in `docs/figures.md`, the crossings of
the ranges in `docs/crossings.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Storage-node step, each of 48 counts, no trim | at least 7, at most 13 | 8.824 | mV | ff_hot | 8.824 | 10.939 | met on the schematic |
| INL at the column output against a best-fit line, 48-count full scale | at most 2 | 0.50764 | % FS | ss_cold | 0.3364 | 0.50764 | met on the schematic |
| Step sigma/mean over fixed-seed mismatch samples, typical corner | at most 0.08 | 0.038617 | ratio | tt, sigma/mean of 50 samples | 0.038617 | 0.038617 | met on the schematic |
| Event 1 ns inside a 2 ns gate | at least 90 | 99.956 | % of step | ff_hot | 99.956 | 99.986 | met on the schematic |
| Events 1 ns before and 1 ns after a 2 ns gate (magnitude) | at most 10 | 0.055224 | % of step | ff_hot | 0.036746 | 0.055224 | met on the schematic |
| Each of two events 60 ns apart, deviation from the nominal step (magnitude) | at most 10 | 0.03665 | % | ss_cold | 0.018325 | 0.03665 | met on the schematic |
| Storage-node droop over 20 us at 85 C, in steps of that corner (magnitude) | at most 1 | 0.056987 | steps | fs_hot temp=85 | 0.012491 | 0.056987 | met on the schematic |
| Pixel current at a 1 MHz event rate, reference current included, column load excluded | at most 2.5 | 1.7159 | uA | tt | 1.7159 | 1.7159 | met on the schematic |
| Behavioural model against the transistors, output against count, 48 counts | at most 5 |  | mV |  |  |  | not measured |
| Events of 48, each inside the gate, that each remove one packet, typical corner | at least 48 | 48 | events | tt | 48 | 48 | met on the schematic |
| Events of 48, each inside the gate, that each remove one packet, every corner | at least 48 | 48 | events | tt | 48 | 48 | met on the schematic |
| Failed checks of the sequencer's self-checking bench around the behavioural model, Verilator and Icarus | at most 0 |  | failures |  |  |  | not measured |
| Sequencer outputs unknown after reset, Icarus reset test | at most 0 |  | outputs |  |  |  | not measured |
| Routed sequencer: DRC violations and unrouted nets | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack of the routed sequencer at the slow and at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer at the slow and at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| INL within 1% of full scale | at most 1 | 0.50764 | % FS | ss_cold | 0.3364 | 0.50764 | met on the schematic (stretch) |
| Step sigma/mean at most 4% | at most 0.04 | 0.038617 | ratio | tt, sigma/mean of 50 samples | 0.038617 | 0.038617 | met on the schematic (stretch) |
| Design review DR1: the starved ramp, not a gate edge, ends P; its share of T_W from T_W and I_STARVE at IREF 0.5 and 1.0 uA | at least 40 | 66.443 | % of T_W | ss_cold | 66.443 | 76.293 | met on the schematic |
| Issue 4, case 2: RST low to reset complete (RST_N within 50 mV of VDD), within the frame's 1 us wait before GATE may open | at most 1000 | 212.94 | ns | ss_cold | 132.81 | 212.94 | met on the schematic |
| Step sigma/mean over fixed-seed mismatch samples at the slow and the fast corner | at most 0.08 | 0.046727 | ratio | ss_cold, sigma/mean of 50 samples | 0.03384 | 0.046727 | met on the schematic |
| Events of 48 that each remove one packet, at the least excess bias of 1.0 V | at least 48 | 48 | events | tt vex=1.0 | 48 | 48 | met on the schematic |
| Storage-node step, each of 48 counts, at the least excess bias of 1.0 V | at least 7, at most 13 | 8.81 | mV | ff_hot vex=1.0 | 8.81 | 10.996 | met on the schematic |
| Design review DR11: step of an event 60 ns to 10 us after the previous one, in the gate or outside it, against a lone event at the same STORE level (magnitude) | at most 2 | 0.23843 | % | ss_cold | 0.0010326 | 0.23843 | met on the schematic |
| Design review DR13: powered from zero, time from the supply reaching VDD until the frame's step lies and stays within 1% of its settled value | at most 100 | 1.5506 | us | ss_cold | 1.5505 | 1.5506 | met on the schematic |
| Design review DR17: events 0.2 ns inside the opening and the closing edge of a 2 ns gate | at least 90 | 99.876 | % of step | ss_cold | 99.876 | 100.01 | met on the schematic |
| Design review DR17: events 0.2 ns before the opening and after the closing edge of a 2 ns gate (magnitude) | at most 10 | 0.0092068 | % of step | ss_cold | 0 | 0.0092068 | met on the schematic |
| Design review DR14: step change when P_N crosses 20 ps early or late against P, ideal pulses on the core (magnitude) | at most 2 | 1.3582 | % | ss_cold | 1.2345 | 1.3582 | met on the schematic |
| Design review DR14: P/P_N crossing skew at either edge (magnitude) | at most 30 | 27.4 | ps | ss_cold | 11.4 | 27.4 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Storage-node droop of the extracted core over 20 us at 85 C, at 0 and at 48 counts, in steps of that corner (magnitude) | at most 1 | 0.095135 | steps | fs_hot temp=85 | 0.041081 | 0.095135 | met |

![count bench at the five corners](docs/plots/count_corners.png)

## 3. Tools

- `signoff` is the project's sign-off and a tool the project needs: it runs
  every bench at every corner, checks the drawn core in KLayout, Magic and
  netgen, and judges the specification's rows. Only its last line
  `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure stands
  on `signoff/pending`, and `SIGNOFF FAIL` is a failure.
- ngspice 45, Magic, netgen, the SKY130A kit under `$PDK_ROOT`, KLayout's
  Python module (`$PYTHON_EXE`), GNU make, Python 3 with matplotlib (installed
  by the Makefile when missing).

## 4. Commands

```
make count      # the main job: the count bench at tt on the drawn core;
                # prints the 48 steps, writes docs/plots/count_tt.png
make test       # the tests: the core's sign-off, then the pixel's, the
                # design-review figures and signoff/pending; exits non-zero
                # on SIGNOFF FAIL or ERROR
```

`bash .ci/run` installs what is missing and runs both. While designing:
`signoff sim signoff/olacount.toml BENCH --corner tt` (or
`make bench B=pair C=ss_cold`); `make layout` draws the core;
`make crossings` runs the block benches once at the crossings of the ranges
(outside CI, recorded in `docs/crossings.md`).

## 5. Layout of the project

| Folder | What |
|---|---|
| `cells/` | one block a file, hand-written SPICE with the reasons for sizes beside the devices; `olacount_pixel.spice` wires them |
| `layout/` | `olacount_core.py`, the klayout.db script of the drawn core |
| `benches/` | plain ngspice decks; `benches/lib/` the SPAD model, sources, column load and the shared frame |
| `signoff/` | `olacount.toml` and `olacount_core.toml`, the locked limits copies (never edited), `crossings.toml`, `pending` |
| `docs/` | datasheet, design review, failures, crossings, figures, plots |
| `tools/` | `plot_count.py` and `figures.py` (the plots and the figures table) |
| `tests/faults/` | deliberate-bug patches for the `[[fault]]` entries |
