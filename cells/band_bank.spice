* ============================================================================
* band_bank.spice   binary-weighted cascoded tail legs with switches
* ============================================================================

* ----------------------------------------------------------------------------
* Unit leg, 40 uA
* ----------------------------------------------------------------------------
* Each unit is two halves, and each half is an exact copy of the reference
* branch in bias_mirror, so the unit carries twice IBIAS by instance count.
* The PDK threshold depends on drawn width, so one device of twice the width
* would not mirror at a clean 2:1.
.subckt band_unit VSS DRAIN VBN VBC SWITCH

* cascode
XCA DRAIN          VBC    cascode_source VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 nf=1
XCB DRAIN          VBC    cascode_source VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 nf=1

* source, long for matching
XSA cascode_source VBN    switch_drain   VSS sky130_fd_pr__nfet_01v8 w=10 l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58 nf=1
XSB cascode_source VBN    switch_drain   VSS sky130_fd_pr__nfet_01v8 w=10 l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58 nf=1

* switch, about 16 mV drop
XWA switch_drain   SWITCH VSS            VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  nf=1
XWB switch_drain   SWITCH VSS            VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  nf=1

.ends band_unit

* ----------------------------------------------------------------------------
* Bank, 3 to 10 units
* ----------------------------------------------------------------------------
.subckt band_bank VSS EN TAIL VBN VBC BAND0 BAND1 BAND2

* row end dummies
XDUMMY_LEFT  VSS VSS  VSS VSS VSS   band_unit
XDUMMY_RIGHT VSS VSS  VSS VSS VSS   band_unit

* base leg, on with EN
XUNIT1       VSS TAIL VBN VBC EN    band_unit
XUNIT2       VSS TAIL VBN VBC EN    band_unit
XUNIT3       VSS TAIL VBN VBC EN    band_unit
XUNIT11      VSS TAIL VBN VBC EN    band_unit
XUNIT12      VSS TAIL VBN VBC EN    band_unit

* band legs of 1, 2 and 4 units
XUNIT4       VSS TAIL VBN VBC BAND0 band_unit
XUNIT5       VSS TAIL VBN VBC BAND1 band_unit
XUNIT6       VSS TAIL VBN VBC BAND1 band_unit
XUNIT7       VSS TAIL VBN VBC BAND2 band_unit
XUNIT8       VSS TAIL VBN VBC BAND2 band_unit
XUNIT9       VSS TAIL VBN VBC BAND2 band_unit
XUNIT10      VSS TAIL VBN VBC BAND2 band_unit

.ends band_bank
