# OLACOUNT

OLACOUNT is an in-pixel analog photon counter for the SPAD array of a
time-gated fluorescence-lifetime imaging sensor, on SKY130 at 1.8 V. Each
avalanche whose edge falls inside the time gate takes one charge packet
Q = I_DIS x T_W (about 0.5 fC, a 10 mV step) off a MIM storage capacitor;
a source follower puts the count on the column. It counts at least 48 events.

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

RESULTS_TABLE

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
