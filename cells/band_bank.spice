* ============================================================================
* band_bank.spice   linear tail legs with binary band switches
* ============================================================================

* ----------------------------------------------------------------------------
* Unit, two legs each with its own switches
* ----------------------------------------------------------------------------
* Every leg and its two switches equal each of the two replica branches of
* bias_mirror (XREP1, XREPW1, XREPE1 and XREP2, XREPW2, XREPE2) and its
* detector branch XDETL, XDETW, XDETE, so a unit conducts twice IBIAS at the
* voltage across one replica branch. A change here must be made there as
* well. The second switch follows EN in every leg. With a band pin high in
* power-down, TAIL floats up behind the ring's NMOS, and legs at VBN = 0 with
* L = 0.3 um then leaked 19 uA at fast_hot through band switches alone.
.subckt band_unit VSS DRAIN VBN SWITCH ENABLE
XLEG1  DRAIN    VBN     source1  VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=0.3   ad=0.174  as=0.174  pd=1.78  ps=1.78  nf=1
XSW1   source1  SWITCH  enable1  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
XEN1   enable1  ENABLE  VSS      VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
XLEG2  DRAIN    VBN     source2  VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=0.3   ad=0.174  as=0.174  pd=1.78  ps=1.78  nf=1
XSW2   source2  SWITCH  enable2  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
XEN2   enable2  ENABLE  VSS      VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
.ends band_unit

* ----------------------------------------------------------------------------
* Bank, base leg of 10 units and band legs of 1, 2 and 4
* ----------------------------------------------------------------------------
* No capacitor on TAIL. Ten base units keep the step from band 0 to band 1
* inside band 0's window at 1.98 V and -40 C, where the inverters are
* strongest and the tail sets most of band 0's period.
.subckt band_bank VSS EN TAIL VBN BAND0 BAND1 BAND2

* row end dummy
XDUMMY1  VSS VSS  VSS VSS   VSS band_unit

* base leg
XUNIT1    VSS TAIL VBN EN    EN band_unit
XUNIT2    VSS TAIL VBN EN    EN band_unit
XUNIT3    VSS TAIL VBN EN    EN band_unit
XUNIT4    VSS TAIL VBN EN    EN band_unit
XUNIT5    VSS TAIL VBN EN    EN band_unit
XUNIT6    VSS TAIL VBN EN    EN band_unit
XUNIT7    VSS TAIL VBN EN    EN band_unit
XUNIT8    VSS TAIL VBN EN    EN band_unit
XUNIT9    VSS TAIL VBN EN    EN band_unit
XUNIT10   VSS TAIL VBN EN    EN band_unit

* band legs
XUNIT11  VSS TAIL VBN BAND0 EN band_unit
XUNIT12  VSS TAIL VBN BAND1 EN band_unit
XUNIT13  VSS TAIL VBN BAND1 EN band_unit
XUNIT14  VSS TAIL VBN BAND2 EN band_unit
XUNIT15  VSS TAIL VBN BAND2 EN band_unit
XUNIT16  VSS TAIL VBN BAND2 EN band_unit
XUNIT17  VSS TAIL VBN BAND2 EN band_unit

* row end dummy
XDUMMY2  VSS VSS  VSS VSS   VSS band_unit

.ends band_bank
