# OLACOUNT

OLACOUNT is an in-pixel analog photon counter for the SPAD array of a
time-gated fluorescence-lifetime imaging sensor, on SKY130 at 1.8 V. Each
avalanche whose edge falls inside the time gate takes one charge packet
Q = I_DIS x T_W (about 0.58 fC: 1 uA for 0.56 ns, a 10 mV step on 58 fF)
off a MIM storage capacitor; a source follower puts the count on the column.
It counts at least 48 events.

This is the first cut (issue 2): every block is hand-written SPICE on the
kit's transistors, simulated in ngspice; nothing is drawn yet, and the
behavioural model and the frame sequencer are not built (see
`signoff/pending`).

## Block diagram

```
 cathode = vbd + vex (bench)
   |
 [SPAD model]            benches/lib/spad.spice (bench only)
   | ANODE
 [olacount_quench]       MQ: long nfet, gate on VDD: recharge, dead time
   | ANODE
 [olacount_shaper]       INV1 -> INV1B -> INV2 (pull-down starved from VBS)
   |                     -> detector (VDD - |Vtp|) -> A_DLY
   |                     P = NOR3(A_N, A_DLY, GATE_N), P_N its complement
   | P, P_N        VB
 [olacount_core]         SW1 (STORE) / SW2 (VDD) steer I_DIS from node X;
   |                     MDIS = 2 units on VB; MREP = 1 unit, diode, IREF;
   |                     C_S (cap_mim_m3_1) on STORE; reset PMOS (RST_N slow)
   | STORE (pixel net `store`)
 [olacount_readout]      MSF nfet_01v8_lvt follower, MSEL PMOS in its drain
   | COL
 column load (bench)     2 uA nfet sink + 0.5 pF
```

Pixel ports (`cells/olacount_pixel.spice`): ANODE GATE RST SEL IREF COL VDD
VSS. GATE, RST and SEL are active high at 0/VDD; IREF sinks 0.5 uA into the
pixel; COL is driven only while SEL is high. The pixel counts with SEL low and
is read with SEL high; GATE opens no earlier than 1 us after RST falls.

## Results

Every row below is simulated on the schematic: no block is drawn yet, and
the specification judges its binding rows on the extracted core, so none of
them is signed off. The model row has no bench yet (`signoff/pending`). The
last line of that run is `SIGNOFF OPEN`: not signed off.

From `spec/table.md` of `make test` (`signoff run signoff/olacount.toml`,
written to `build/signoff/olacount/spec/table.md`), run on 2026-12-20 on the
tree of this commit. The five corners are tt, ss_cold, ff_hot, sf_hot and
fs_hot (`signoff/olacount.limits.toml`); per-corner figures for the design
review are in `docs/figures.md`, and the datasheet is `docs/datasheet.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Storage-node step, each of 48 counts, no trim | at least 7, at most 13 | 10.597 | mV | fs_hot | 9.646 | 10.597 | met on the schematic |
| INL at the column output against a best-fit line, 48-count full scale | at most 2 | 0.47869 | % FS | ss_cold | 0.35862 | 0.47869 | met on the schematic |
| Step sigma/mean over fixed-seed mismatch samples, typical corner | at most 0.08 | 0.035237 | ratio | tt, sigma/mean of 50 samples | 0.035237 | 0.035237 | met on the schematic |
| Event 1 ns inside a 2 ns gate | at least 90 | 98.688 | % of step | ss_cold | 98.688 | 99.099 | met on the schematic |
| Events 1 ns before and 1 ns after a 2 ns gate (magnitude) | at most 10 | 0.088718 | % of step | ff_hot | 0.0507 | 0.088718 | met on the schematic |
| Each of two events 60 ns apart, deviation from the nominal step (magnitude) | at most 10 | 3.689 | % | ss_cold | 2.4627 | 3.689 | met on the schematic |
| Storage-node droop over 20 us at 85 C, in steps of that corner (magnitude) | at most 1 | 0.094769 | steps | ff_hot temp=85 | 0.015485 | 0.094769 | met on the schematic |
| Pixel current at a 1 MHz event rate, reference current included, column load excluded | at most 2.5 | 1.6976 | uA | tt | 1.6976 | 1.6976 | met on the schematic |
| Behavioural model against the transistors, output against count, 48 counts | at most 5 |  | mV |  |  |  | not measured |
| INL within 1% of full scale | at most 1 | 0.47869 | % FS | ss_cold | 0.35862 | 0.47869 | met on the schematic (stretch) |
| Step sigma/mean at most 4% | at most 0.04 | 0.035237 | ratio | tt, sigma/mean of 50 samples | 0.035237 | 0.035237 | met on the schematic (stretch) |
| Events of the 48 that each take one packet (a STORE step of 5 to 15 mV) | at least 48, at most 48 | 48 | events | tt | 48 | 48 | met on the schematic |
| Design review DR1: the starved ramp, not a gate edge, ends P; its share of T_W from T_W and I_STARVE at IREF 0.5 and 1.0 uA | at least 40 | 49.159 | % of T_W | fs_hot | 49.159 | 53.657 | met on the schematic |
| Issue 4, case 2: RST low to reset complete (RST_N within 50 mV of VDD), within the frame's 1 us wait before GATE may open | at most 1000 | 190.15 | ns | ss_cold | 121.97 | 190.15 | met on the schematic |

![count bench at the five corners](docs/plots/count_corners.png)


## Tools

- `signoff` is the project's sign-off and a tool the project needs: it runs
  every bench at every corner and judges the specification's rows. Only its
  last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every
  failure stands on `signoff/pending`, and `SIGNOFF FAIL` is a failure.
- ngspice (45), the SKY130A kit under `$PDK_ROOT`, GNU make, Python 3 with
  matplotlib (installed by the Makefile when missing).

## Commands

```
make count     # the main job: the count bench at tt; prints the 48 steps,
               # writes docs/plots/count_tt.png
make test      # the tests: signoff run signoff/olacount.toml, then prints
               # signoff/pending; exits non-zero on SIGNOFF FAIL or ERROR
```

While designing, one bench at one corner:
`signoff sim signoff/olacount.toml BENCH --corner tt` (or `make bench B=pair C=ss_cold`).

## Layout of the project

| Folder | What |
|---|---|
| `cells/` | one block a file, hand-written SPICE with the reasons for sizes beside the devices; `olacount_pixel.spice` wires them |
| `benches/` | plain ngspice decks, one per row; `benches/lib/` the SPAD model, sources, column load and the shared frame |
| `signoff/` | `olacount.toml`, the locked limits copy `olacount.limits.toml` (never edited), `pending` |
| `docs/` | `datasheet.md`, `design-review.md`, `failures.md`, `plots/` |
| `tools/` | `plot_count.py`, the plot of the count bench |
| `tests/faults/` | deliberate-bug patches (none yet: see `signoff/pending`) |
