* ============================================================================
* ring_core.spice   three-stage ring with resistive interstage tuning
* ============================================================================

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------
* The gate's channel charge moves between the two nodes as it turns on, so
* a current-limited band would slow down with VCTRL. Each node therefore
* carries an NMOS gated by VCP and a PMOS gated by VCN, equal to the gate's
* halves, whose channels vanish as the gate's appear.
.subckt ring_stage IN DRAIN OUT VDD VSS TAIL VCN VCP

* inverter
XPA  DRAIN IN   VDD   VDD sky130_fd_pr__pfet_01v8     w=4.5  l=0.15 ad=1.305 as=0.63 pd=9.58  ps=4.78  nf=1  $ three fingers, three times XN, fast rise so the tail sets the span; shared strips count half to each finger
XPB  DRAIN IN   VDD   VDD sky130_fd_pr__pfet_01v8     w=4.5  l=0.15 ad=0.63 as=0.63 pd=4.78  ps=4.78  nf=1
XPC  DRAIN IN   VDD   VDD sky130_fd_pr__pfet_01v8     w=4.5  l=0.15 ad=0.63 as=1.305 pd=4.78  ps=9.58  nf=1
XN   DRAIN IN   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt w=4.5  l=0.15 ad=1.305 as=1.305 pd=9.58  ps=9.58  nf=1  $ low threshold, speed at slow_cold

* transmission gate
XTN  DRAIN VCN  OUT   VSS sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.168 as=0.168 pd=1.48  ps=1.48  nf=1  $ passes falling edges
XTP  DRAIN VCP  OUT   VDD sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=0.504 as=0.504 pd=3.88  ps=3.88  nf=1  $ passes rising edges, three times XTN

* channel charge holders, drain side
XHND DRAIN VCP  DRAIN VSS sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348 as=0.168 pd=2.98  ps=1.48  nf=1  $ equal to XTN
XHPD DRAIN VCN  DRAIN VDD sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=1.044 as=0.504 pd=7.78  ps=3.88  nf=1  $ equal to XTP

* channel charge holders, output side
XHNO OUT   VCP  OUT   VSS sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.168 as=0.348 pd=1.48  ps=2.98  nf=1  $ equal to XTN
XHPO OUT   VCN  OUT   VDD sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=0.504 as=1.044 pd=3.88  ps=7.78  nf=1  $ equal to XTP

* off-state bound
XR   DRAIN OUT  sky130_fd_pr__res_generic_po w=0.35 l=6                                                          $ 0.98 kohm, sets band 0 at fast_hot, drawn as two 3 um strips in series

.ends ring_stage

* ----------------------------------------------------------------------------
* Buffer-input dummy
* ----------------------------------------------------------------------------
* Copy of the output buffer's input network, so stages 1 and 2 see the load
* of stage 3. tests/test_cells.py holds it equal to buffer_input device for
* device. The buffer's wire-load capacitors are left out, because the
* extraction of the drawn dummy gives them. The dummy's second stage drives
* no third one, which moves the load on IN by under 0.2 %.
.subckt ring_dummy VDD VSS EN IN

* coupling, top plate (c0) on IN, m3 bottom plate (c1) on GATE
XCIN  IN     GATE              sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* first inverter, signal finger
XP1   STAGE1 GATE   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XN1   STAGE1 GATE   FOOT1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XF1   FOOT1  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
XU1   STAGE1 EN     VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* first inverter, bias finger
XPB   BIAS   GATE   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XNB   BIAS   GATE   FOOTB  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFB   FOOTB  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
XUB   BIAS   EN     VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* feedback, 99.5 kohm in six strips of res_high_po
XR1   GATE   LINE1  VSS        sky130_fd_pr__res_high_po w=0.35 l=2
XR2   LINE1  LINE2  VSS        sky130_fd_pr__res_high_po w=0.35 l=4
XR3   LINE2  LINE3  VSS        sky130_fd_pr__res_high_po w=0.35 l=8
XR4   LINE3  LINE4  VSS        sky130_fd_pr__res_high_po w=0.35 l=16
XR5   LINE4  LINE5  VSS        sky130_fd_pr__res_high_po w=0.35 l=32  $ drawn as two 16 um strips in series
XR6   LINE5  BIAS   VSS        sky130_fd_pr__res_high_po w=0.35 l=32  $ drawn as two 16 um strips in series

* second stage, two copies of the first so its threshold matches STAGE1's centre
XP2A  STAGE2 STAGE1 VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XN2A  STAGE2 STAGE1 FOOT2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XF2A  FOOT2  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
XP2B  STAGE2 STAGE1 VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nf=1
XN2B  STAGE2 STAGE1 FOOT2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XF2B  FOOT2  EN     VSS    VSS sky130_fd_pr__nfet_01v8     w=2.0  l=0.18 ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
XU2   STAGE2 EN     VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends ring_dummy

* ----------------------------------------------------------------------------
* Gate driver
* ----------------------------------------------------------------------------
* VCTRL sets one current through a degenerated NMOS, and copies of it lift
* VCN from VSS and pull VCP from VDD through equal poly loads, so VCN + VCP
* stays near VDD. The transconductor starts at its own threshold, 0.4 to
* 0.5 V, and runs out of headroom near 1.2 V, where VCP is within 0.1 V of
* VSS and VCN within about 0.15 V of VDD. A trickle of a few microamps
* keeps the mirrors conducting below that threshold. Without it a mirror
* left with no current turned off in weak inversion, and VCP crept up for
* more than 50 ns after VCTRL fell to 0.2 V. The trickle lifts VCN at 0.2 V
* to 0.1 to 0.4 V, which the gate does not yet conduct at.
.subckt ring_driver VDD VSS EN ENB VCTRL VCN VCP

* transconductor
XGM  GM     VCTRL SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=6   l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58 nf=1  $ low threshold, tuning from 0.45 V
XRS  SOURCE GMSW  sky130_fd_pr__res_generic_po w=0.35 l=38                                                         $ 6.2 kohm, gain about 2.3, drawn as four 9.5 um strips in series
XGSW GMSW   EN    VSS    VSS sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1  $ power-down switch

* trickle, keeps the mirrors out of weak inversion below threshold
XTK1 GM       EN TRICKLE1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  $ eight in series, 2 to 8 uA
XTK2 TRICKLE1 EN TRICKLE2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XTK3 TRICKLE2 EN TRICKLE3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XTK4 TRICKLE3 EN TRICKLE4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XTK5 TRICKLE4 EN TRICKLE5  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XTK6 TRICKLE5 EN TRICKLE6  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XTK7 TRICKLE6 EN TRICKLE7  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XTK8 TRICKLE7 EN VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* mirror supply, cut in power-down
* An off low-threshold PMOS leaks about 0.2 uA/um at fast_hot, and the
* mirrors leaked 19 uA there with their sources on VDD.
XMSW1 MIRROR ENB    VDD    VDD sky130_fd_pr__pfet_01v8     w=8   l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1  $ eight fingers, 8 mV at full current
XMSW2 MIRROR ENB    VDD    VDD sky130_fd_pr__pfet_01v8     w=8   l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XMSW3 MIRROR ENB    VDD    VDD sky130_fd_pr__pfet_01v8     w=8   l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XMSW4 MIRROR ENB    VDD    VDD sky130_fd_pr__pfet_01v8     w=8   l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XMSW5 MIRROR ENB    VDD    VDD sky130_fd_pr__pfet_01v8     w=8   l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XMSW6 MIRROR ENB    VDD    VDD sky130_fd_pr__pfet_01v8     w=8   l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XMSW7 MIRROR ENB    VDD    VDD sky130_fd_pr__pfet_01v8     w=8   l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XMSW8 MIRROR ENB    VDD    VDD sky130_fd_pr__pfet_01v8     w=8   l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1

* VCN, copy into a load to VSS
XPD1  GM     GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1  $ four fingers, wide for XGM headroom, short for speed
XPD2  GM     GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XPD3  GM     GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XPD4  GM     GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XPN1  VCN    GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1  $ equal to XPD
XPN2  VCN    GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XPN3  VCN    GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XPN4  VCN    GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XRN  VCN    VSS   sky130_fd_pr__res_generic_po w=0.35 l=167                                                        $ 27.4 kohm, drawn as ten 16.7 um strips in series

* VCP, copy into a load to VDD
XPP1  NDIODE GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1  $ equal to XPD
XPP2  NDIODE GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XPP3  NDIODE GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XPP4  NDIODE GM     MIRROR VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XND1  NDIODE NDIODE VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1  $ two fingers, pulls VCP to 0.05 V
XND2  NDIODE NDIODE VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XNP1  VCP    NDIODE VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1  $ equal to XND
XNP2  VCP    NDIODE VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1
XRP  VDD    VCP   sky130_fd_pr__res_generic_po w=0.35 l=167                                                        $ 27.4 kohm, equal to XRN

.ends ring_driver

* ----------------------------------------------------------------------------
* Ring core
* ----------------------------------------------------------------------------
* VBN and VBC are not used here. The driver needs no reference current,
* because its transconductor is set by poly alone.
.subckt ring_core VDD VSS EN VCTRL VBN VBC TAIL TAP

* enable complement
XENP ENB    EN    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1
XENN ENB    EN    VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1

* stages, TAP is stage 3's inverter output
XS1  GATE1  DRAIN1 GATE2 VDD VSS TAIL VCN VCP ring_stage
XS2  GATE2  DRAIN2 GATE3 VDD VSS TAIL VCN VCP ring_stage
XS3  GATE3  TAP    GATE1 VDD VSS TAIL VCN VCP ring_stage

* buffer-input dummies on stages 1 and 2
XD1  VDD VSS EN DRAIN1 ring_dummy
XD2  VDD VSS EN DRAIN2 ring_dummy

* gate driver
XDRV VDD VSS EN ENB VCTRL VCN VCP ring_driver

* ----------------------------------------------------------------------------
* Power-down and restart
* ----------------------------------------------------------------------------
* With EN low all three inverter outputs are pulled high and the legs are
* off, so TAIL floats up behind the NMOS and no path conducts. Any state of
* an odd ring with one output held low joins a high and a low output through
* two NMOS on the shared TAIL. TAP's pull-up is released only once TAIL has
* fallen below about 1.2 V, so stages 1 and 2 move first and the ring starts
* from a single edge on identical stages.

* pull-ups, identical on the three outputs
XU1  DRAIN1 EN    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ holds against leakage only
XU2  DRAIN2 EN    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ equal to XU1
XU3  TAP    HOLD  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ equal to XU1

* TAP release on TAIL level
XHU  HOLD   ENB   VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=2.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ weak, loses to the stack
XHE  HOLD   ENB   VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ holds TAP high in power-down
XHA  HOLD   TAIL  HOLD_A VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1  $ three in series, trips near 1.2 V
XHB  HOLD_A TAIL  HOLD_B VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1
XHC  HOLD_B TAIL  VSS    VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1

.ends ring_core
