* ============================================================================
* output_buffer.spice   AC-coupled self-biased LO output buffer
* ============================================================================

* ----------------------------------------------------------------------------
* Input network
* ----------------------------------------------------------------------------
* Everything whose load reaches IN, up to and including the second stage.
* ring_core carries a device-for-device copy of it as ring_dummy on stages 1
* and 2, checked by tests/test_cells.py.
*
* The first inverter is two equal fingers on GATE. The signal finger drives
* STAGE1, the bias finger drives only the feedback line back to GATE, so GATE
* settles at the fingers' own threshold plus the shift that the running
* signal causes, and STAGE1 stays centred on the second stage. Taking the line
* from STAGE1 itself saves one finger but loads STAGE1 with the line, and OUT
* then loses its duty at slow_cold when TAP swings little.
*
* Standard devices biased at their threshold carry under 1 uA at slow_cold,
* so the small-signal stages are low-threshold. An off pfet_01v8_lvt leaks
* about 0.4 uA/um at fast_hot, so in power-down every low-threshold stage has
* its footer open and its output pulled to VDD, which leaves no voltage across
* its PMOS.
.subckt buffer_input VDD VSS EN IN STAGE2

* coupling, top plate (c0) on IN, m3 bottom plate (c1) on GATE
XCIN  IN     GATE              sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                            $ 9.2 fF, smallest size the device generator draws
CBOT  GATE   VSS    0.5f                                                                                                       $ m3 plate 2.4 x 2.4 um to substrate
CWG   GATE   VSS    0.5f

* first inverter, signal finger
XP1   STAGE1 GATE   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1  $ 1.5 x XN1, threshold near VDD/2
XN1   STAGE1 GATE   FOOT1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ smallest bin, light load on GATE
XF1   FOOT1  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1  $ wide, little degeneration
XU1   STAGE1 EN     VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ static pull-up, minimum
CW1   STAGE1 VSS    1f

* first inverter, bias finger
XPB   BIAS   GATE   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1  $ equal to XP1
XNB   BIAS   GATE   FOOTB  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ equal to XN1
XFB   FOOTB  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1  $ equal to XF1
XUB   BIAS   EN     VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ pulls GATE to VDD through the line
CWB   BIAS   VSS    1f

* feedback, 99.5 kohm in six strips of res_high_po
* Graded short at the GATE end because the model lumps half of each strip's
* capacitance on each terminal. At 2.45 GHz GATE sees only the first tens of
* microns, so the total sets the bias time constant and not the load on IN.
* Values are 717.6 ohm of head plus 325 ohm/sq times (l + 0.247)/0.326 um,
* 106.4 kohm in all at slow_cold.
XR1   GATE   LINE1  VSS        sky130_fd_pr__res_high_po w=0.35 l=2                                                          $ 2.96 kohm
XR2   LINE1  LINE2  VSS        sky130_fd_pr__res_high_po w=0.35 l=4                                                          $ 4.95 kohm
XR3   LINE2  LINE3  VSS        sky130_fd_pr__res_high_po w=0.35 l=8                                                          $ 8.94 kohm
XR4   LINE3  LINE4  VSS        sky130_fd_pr__res_high_po w=0.35 l=16                                                         $ 16.9 kohm
XR5   LINE4  LINE5  VSS        sky130_fd_pr__res_high_po w=0.35 l=32                                                         $ 32.9 kohm
XR6   LINE5  BIAS   VSS        sky130_fd_pr__res_high_po w=0.35 l=32                                                         $ 32.9 kohm

* poly edges to substrate, 0.11 fF/um, half of each strip at each end
* The model carries only the area term of the strip and its heads, about a
* quarter of the total for a 0.35 um strip, so the edges are added here.
CP0   GATE   VSS    0.23f
CP1   LINE1  VSS    0.56f
CP2   LINE2  VSS    0.89f
CP3   LINE3  VSS    1.56f
CP4   LINE4  VSS    2.88f
CP5   LINE5  VSS    3.77f
CP6   BIAS   VSS    1.88f

* second stage, two copies of the first so its threshold matches STAGE1's centre
XP2A  STAGE2 STAGE1 VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XN2A  STAGE2 STAGE1 FOOT2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XF2A  FOOT2  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
XP2B  STAGE2 STAGE1 VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XN2B  STAGE2 STAGE1 FOOT2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XF2B  FOOT2  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
XU2   STAGE2 EN     VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ static pull-up, minimum
CW2   STAGE2 VSS    1f

.ends buffer_input

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
.subckt output_buffer VDD VSS EN IN OUT

XINPUT VDD VSS EN IN STAGE2 buffer_input

* third stage, two more copies of the first
* One copy leaves STAGE3 short of VDD at slow_cold and OUT stops toggling, and
* three copies skew the duty there to about 35 %.
XP3A  STAGE3 STAGE2 VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XN3A  STAGE3 STAGE2 FOOT3  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XF3A  FOOT3  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
XP3B  STAGE3 STAGE2 VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XN3B  STAGE3 STAGE2 FOOT3  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XF3B  FOOT3  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
XU3   STAGE3 EN     VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ static pull-up, minimum
CW3   STAGE3 VSS    1f

* tapered drivers, fan-out about 2.5
* OUT is low in power-down. The PMOS of stages 4 and 6 are off there, so they
* use l=0.18, because at l=0.15 the fast hot corner leaks about 50 nA/um.
XP4   STAGE4 STAGE3 VDD    VDD sky130_fd_pr__pfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1  $ rise matched to XN4
XN4   STAGE4 STAGE3 VSS    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  $ fan-out 2.5 from STAGE3
CW4   STAGE4 VSS    1f
XP5   STAGE5 STAGE4 VDD    VDD sky130_fd_pr__pfet_01v8     w=5.0  l=0.18 ad=1.45   as=1.45   pd=10.58 ps=10.58 nf=1 $ rise matched to XN5
XN5   STAGE5 STAGE4 VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1  $ fan-out 2.5
CW5   STAGE5 VSS    1f
XP6   OUT    STAGE5 VDD    VDD sky130_fd_pr__pfet_01v8     w=6.0  l=0.18 ad=1.74   as=1.74   pd=12.58 ps=12.58 nf=1 $ rise under 70 ps into 20 fF
XN6   OUT    STAGE5 VSS    VSS sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58 nf=1  $ fall under 40 ps into 20 fF
CWO   OUT    VSS    2f

.ends output_buffer
