* ============================================================================
* rebandring.spice   RebandRing LO macro, top level
* ============================================================================

.subckt rebandring VDD VSS EN BAND0 BAND1 BAND2 VCTRL IBIAS OUT
XBIAS   VDD VSS EN IBIAS VBN VBC bias_mirror
XCORE   VDD VSS EN VCTRL VBN VBC BAND0 BAND1 BAND2 TAP vco_core
XBUFFER VDD VSS EN TAP OUT output_buffer

* wire-load estimates, bias lines across the macro
CVBN    VBN VSS 5f
CVBC    VBC VSS 5f
.ends rebandring
