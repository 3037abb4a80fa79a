* OLACOUNT bench frame shared by the pixel benches: supplies, SPAD, pixel,
* reference current and column load. The bench itself drives the nodes
*   gsrc, rsrc, ssrc  GATE, RST and SEL sources (0 to {vdd}, 100 ps edges),
*                     each reaching the pixel through 1 kohm
*   ph                photon triggers (short pulses above 0.5 V)
* The column load has its own supply VCOL so that I(VDD) is the pixel's
* current with IREF included and the column load excluded.
VDD   vdd  0 {vdd}
VCOL  vcol 0 {vdd}
VK    cath 0 {12 + vex}
XSPAD cath anode ph olacount_spad
XDUT  anode gate rst sel iref col vdd 0 olacount_pixel
XIREF vdd iref olacount_iref
XLOAD col vcol 0 olacount_colload
RG    gsrc gate 1k
RR    rsrc rst  1k
RS    ssrc sel  1k
