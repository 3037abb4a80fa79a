* OLACOUNT bench part: SPAD model (bench only, never part of the pixel).
* Junction Cj = 40 fF anode to cathode, 20 fF anode to ground, series
* resistance Rs = 1.5 kohm, breakdown VBD = 12 V. A latching switch closes at
* each photon (PH above 0.5 V) and opens once the avalanche current falls
* below ILATCH = 100 uA, that is once the excess across the junction falls
* below Rs x ILATCH = 0.15 V. The cathode bias {vbd + vex} comes from the bench.
*   CATH  cathode, from the bench supply
*   ANODE to the pixel
*   PH    photon trigger, a short pulse per photon from the bench
.subckt olacount_spad CATH ANODE PH vbd=12 rs=1.5k ilatch=100u
Cj   CATH ANODE 40f
Cag  ANODE 0 20f
* latch state LS in 0..1: set by a photon, held while the excess across the
* junction stays above rs x ilatch; the 10 ps RC breaks the algebraic loop
Bset lsd 0 V = max(u(v(PH) - 0.5), u(v(ls) - 0.5) * u(v(CATH, ANODE) - vbd - rs*ilatch))
Rls  lsd ls 1k
Cls  ls 0 10f
* avalanche current, cathode to anode, while the switch is closed
Bav  CATH ANODE I = v(ls) * max(v(CATH, ANODE) - vbd, 0) / rs
.ends olacount_spad
