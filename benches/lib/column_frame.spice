* ----------------------------------------------------------------------------
* column_frame.spice       pixel, shared column and a 64-row line
* ----------------------------------------------------------------------------
* The bench drives gsrc, rsrc, ssrc (the pixel's GATE, RST and SEL), psrc (SEL
* of the row read before it), csrc (CLAMP), each through 1 kohm, and ph.
* The column block has its own supply, so I(VDD) is the pixel's with IREF.
VDD   vdd  0 {vdd}
VCOL  vcol 0 {vdd}
VK    cath 0 {12 + vex}
XSPAD cath anode ph olacount_spad
XDUT  anode gate rst sel iref col vdd 0 olacount_pixel
XIREF vdd iref olacount_iref
RG    gsrc gate  1k
RR    rsrc rst   1k
RS    ssrc sel   1k
RC    csrc clamp 1k

* ---- column block ----------------------------------------------------------
XCOLUMN col ibias vref clamp out vcol 0 olacount_column
XIBIAS  vcol ibias olacount_ibias
XVREF   vref 0 olacount_vref
COUT    out 0 0.5p                                $ downstream sample capacitor

* ---- the line of a 64-row column -------------------------------------------
* 1.7 mm of COL and its neighbours, 0.3 pF, and the 63 other rows' followers:
* the row read before this one, at the bottom of STORE's range, and 62 rows
* deselected with STORE at mid range. The deselected rows only load the line,
* so they are one instance with m = 62: as 62 instances the CDS bench ran five
* times longer for the same count error (-0.604 counts at tt both ways, on a
* scratch run with the first cut of the column).
CLINE   col 0 0.3p
VPREV   store_prev 0 {vdd - 0.624}
VIDLE   store_idle 0 {vdd - 0.312}
RP      psrc sel_prev 1k
XPREV   store_prev sel_prev col vdd 0 olacount_readout
XIDLE   store_idle 0 col vdd 0 olacount_readout m=62
