* ----------------------------------------------------------------------------
* frame.spice              supplies, SPAD, pixel, IREF and column load
* ----------------------------------------------------------------------------
* The bench drives gsrc, rsrc and ssrc (GATE, RST, SEL through 1 kohm) and ph.
* The column load has its own supply, so I(VDD) is the pixel's with IREF.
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
