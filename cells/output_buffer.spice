* ============================================================================
* output_buffer.spice   AC-coupled self-biased LO output buffer
* ============================================================================

.subckt output_buffer VDD VSS EN IN OUT

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
XENP ENB  EN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ minimum, switch gates only
XENN ENB  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ minimum, switch gates only

* ----------------------------------------------------------------------------
* Input network
* ----------------------------------------------------------------------------
* The ring core carries exact copies of this group as dummies on stages 1
* and 2, so keep the two in step.

* coupling capacitor, m3 bottom plate on IN
XCIN GATE IN   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                                                  $ 40 fF, 0.72 coupling

* bottom plate to substrate estimate
CBOT IN   VSS  1.5f

* self-biased first inverter
XP1  MID  GATE VDD VDD sky130_fd_pr__pfet_01v8 w=5.0  l=0.18 ad=1.45  as=1.45  pd=10.58 ps=10.58 nf=1  $ p-heavy for even MID edges
XN1  MID  GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1  $ sized for slow_cold edges

* feedback, 25 kohm in four strips
* The enable switch sits at the middle of the strip, where the ripple is
* filtered out. At MID its uneven on-resistance rectified the full swing and
* pulled GATE off the threshold.
XRF1 MID  RF1  sky130_fd_pr__res_generic_po w=0.35 l=52.5                                              $ 6.2 kohm each strip
XRF2 RF1  FBM  sky130_fd_pr__res_generic_po w=0.35 l=52.5                                              $ 6.2 kohm each strip
XTN  FBM  EN   FBG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ minimum, far below 25 kohm
XTP  FBM  ENB  FBG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ minimum, far below 25 kohm
XRF3 FBG  RF3  sky130_fd_pr__res_generic_po w=0.35 l=52.5                                              $ 6.2 kohm each strip
XRF4 RF3  GATE sky130_fd_pr__res_generic_po w=0.35 l=52.5                                              $ 6.2 kohm each strip

* poly to substrate estimate, 0.15 fF/um
CRF0 MID  VSS  3.9f
CRF1 RF1  VSS  7.8f
CRF2 FBM  VSS  3.9f
CRF3 FBG  VSS  3.9f
CRF4 RF3  VSS  7.8f
CRF5 GATE VSS  3.9f

* power-down pull-up
XPU  GATE EN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ minimum, static pull-up

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* Devices that are off in power-down use l=0.18, because at l=0.15 the fast
* hot corner leaks about 30 nA per micron of width.
XP2  DRV  MID  VDD VDD sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1  $ drives stage 3 gates
XN2  DRV  MID  VSS VSS sky130_fd_pr__nfet_01v8 w=1.4  l=0.18 ad=0.406 as=0.406 pd=3.38  ps=3.38  nf=1  $ n-heavy for even DRV edges
XP3  OUT  DRV  VDD VDD sky130_fd_pr__pfet_01v8 w=7.0  l=0.18 ad=2.03  as=2.03  pd=14.58 ps=14.58 nf=1  $ p-heavy for even OUT edges
XN3  OUT  DRV  VSS VSS sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522 as=0.522 pd=4.18  ps=4.18  nf=1  $ drives the 20 fF divider

* wire-load estimates
CWM  MID  VSS  1f
CWD  DRV  VSS  1f
CWO  OUT  VSS  2f

.ends output_buffer
