* ============================================================================
* vco_core.spice   ring core with its band bank
* ============================================================================
.include ring_core.spice
.include band_bank.spice

.subckt vco_core VDD VSS EN VCTRL VBN VBC BAND0 BAND1 BAND2 TAP
XRING VDD VSS EN VCTRL VBN VBC TAIL TAP ring_core
XBANK VSS EN TAIL VBN BAND0 BAND1 BAND2 band_bank
.ends vco_core
