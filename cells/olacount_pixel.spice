* ----------------------------------------------------------------------------
* olacount_pixel.spice    whole pixel, wiring only
* ----------------------------------------------------------------------------
* Not a listed cell, so that a drawn leaf keeps its layout. IREF is the
* discharge bias VB itself: the pin feeds the core's replica directly.
.subckt olacount_pixel ANODE GATE RST SEL IREF COL VDD VSS
XQ    ANODE VSS VDD                          olacount_quench
XSH   ANODE GATE RST IREF p p_n VDD VSS      olacount_shaper
XCORE store p p_n IREF RST VDD VSS           olacount_core
XRO   store SEL COL VDD VSS                  olacount_readout
.ends olacount_pixel
