* olacount_pixel: the whole pixel, wiring only (no devices of its own).
* Not listed as a cell in signoff/olacount.toml, so that a drawn leaf keeps
* its layout: the benches .include this file and signoff supplies the leaves.
*   ANODE  SPAD anode (the SPAD itself is a bench part)
*   GATE   time gate, active high         RST  reset, active high
*   SEL    row select, active high        IREF 0.5 uA reference, into the pin
*   COL    column, driven only while SEL is high
* The storage net is named `store` so that benches probe v(xdut.store).
.subckt olacount_pixel ANODE GATE RST SEL IREF COL VDD VSS
XQ    ANODE VSS VDD                      olacount_quench
XSH   ANODE GATE vb p p_n VDD VSS        olacount_shaper
XCORE store p p_n IREF vb RST VDD VSS    olacount_core
XRO   store SEL COL VDD VSS              olacount_readout
.ends olacount_pixel
