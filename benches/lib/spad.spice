* ----------------------------------------------------------------------------
* spad.spice               SPAD model for the benches
* ----------------------------------------------------------------------------
* Cj 40 fF to the cathode and 20 fF to ground, Rs 1.5 kohm, breakdown 12 V.
* A photon (PH above 0.5 V) closes the switch; it opens once the avalanche
* current falls below ILATCH, i.e. the excess across the junction below
* rs x ilatch.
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
