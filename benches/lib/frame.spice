* ----------------------------------------------------------------------------
* frame.spice              supplies, SPAD, pixel, IREF and the column's load
* ----------------------------------------------------------------------------
* The bench drives gsrc, rsrc and ssrc (GATE, RST, SEL through 1 kohm) and ph.
* The column's bias has its own supply, so I(VDD) is the pixel's with IREF.
VDD   vdd  0 {vdd}
VCOL  vcol 0 {vdd}
VK    cath 0 {12 + vex}
XSPAD cath anode ph olacount_spad
XDUT  anode gate rst sel iref col vdd 0 olacount_pixel
XIREF vdd iref olacount_iref
RG    gsrc gate 1k
RR    rsrc rst  1k
RS    ssrc sel  1k

* ---- column ----------------------------------------------------------------
* The shared column's load on COL, clamped, and 0.3 pF of a 64-row line;
* column.sp reads through the whole block and CDS.
XCOLUMN col ibias vref 0 olacount_column_load
XIBIAS  vcol ibias olacount_ibias
XVREF   vref 0 olacount_vref
CLINE   col 0 0.3p
