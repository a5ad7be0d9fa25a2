* ============================================================================
* ring_core.spice   three-stage ring with resistive interstage tuning
* ============================================================================

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------
* Inverter on TAIL, then the transmission gate in parallel with the poly
* bound into the next stage's gate.
.subckt ring_stage IN OUT DRAIN VDD VSS TAIL VCN VCP

* inverter
XP  DRAIN IN  VDD  VDD sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 nf=1  $ rise matched to tail-limited fall
XN  DRAIN IN  TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1  $ fall set by TAIL, not by width

* transmission gate
XTN DRAIN VCN OUT  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ small, its channel loads OUT
XTP DRAIN VCP OUT  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1  $ twice XTN for hole mobility

* off-state bound
XR  DRAIN OUT sky130_fd_pr__res_generic_po w=0.35 l=4                                                 $ 0.66 kohm

* wire-load estimates
CWD DRAIN VSS 2f
CWO OUT   VSS 1f
CRP OUT   VSS 1f                                                                                       $ poly to substrate, 0.15 fF/um

.ends ring_stage

* ----------------------------------------------------------------------------
* Buffer input dummy
* ----------------------------------------------------------------------------
* Exact copy of the output buffer's input network, its first inverter and
* the second inverter's gates, so stages 1 and 2 see the load of stage 3.
.subckt ring_dummy IN VDD VSS EN ENB
XCIN GATE IN   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
CBOT IN   VSS  1.5f
XP1  MID  GATE VDD VDD sky130_fd_pr__pfet_01v8 w=5.0  l=0.18 ad=1.45  as=1.45  pd=10.58 ps=10.58 nf=1
XN1  MID  GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
XRF1 MID  RF1  sky130_fd_pr__res_generic_po w=0.35 l=52.5
XRF2 RF1  FBM  sky130_fd_pr__res_generic_po w=0.35 l=52.5
XTN  FBM  EN   FBG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1
XTP  FBM  ENB  FBG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1
XRF3 FBG  RF3  sky130_fd_pr__res_generic_po w=0.35 l=52.5
XRF4 RF3  GATE sky130_fd_pr__res_generic_po w=0.35 l=52.5
CRF0 MID  VSS  3.9f
CRF1 RF1  VSS  7.8f
CRF2 FBM  VSS  3.9f
CRF3 FBG  VSS  3.9f
CRF4 RF3  VSS  7.8f
CRF5 GATE VSS  3.9f
XPU  GATE EN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1
XP2  DRV  MID  VDD VDD sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1
XN2  DRV  MID  VSS VSS sky130_fd_pr__nfet_01v8 w=1.4  l=0.18 ad=0.406 as=0.406 pd=3.38  ps=3.38  nf=1
CMID MID  VSS  1f
CDRV DRV  VSS  1f
.ends ring_dummy

* ----------------------------------------------------------------------------
* Ring core
* ----------------------------------------------------------------------------
.subckt ring_core VDD VSS EN VCTRL TAIL TAP

* enable complement
XENP ENB EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XENN ENB EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* stages, TAP is stage 3's inverter output
XS1 GATE1 GATE2 DRAIN1 VDD VSS TAIL VCN VCP ring_stage
XS2 GATE2 GATE3 DRAIN2 VDD VSS TAIL VCN VCP ring_stage
XS3 GATE3 GATE1 TAP    VDD VSS TAIL VCN VCP ring_stage

* buffer-input dummies
XD1 DRAIN1 VDD VSS EN ENB ring_dummy
XD2 DRAIN2 VDD VSS EN ENB ring_dummy

* TAIL decoupling
XCT TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                      $ 1 pF, tail ripple under 50 mV

* ----------------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------------
* VCTRL sets CONTROL_CURRENT through the degenerated input device. The PMOS
* diode gives VCP below VDD and a mirrored share into the NMOS diode gives
* VCN above TAIL, so both halves of each gate turn on together with the
* ring swing, whatever TAIL is.

* voltage to current
XVI  VCP        VCTRL DEGEN      VSS sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1  $ low threshold, tuning from 0.3 V
XRS  DEGEN      DEGEN_SW         sky130_fd_pr__res_generic_po w=0.35 l=200                                   $ 24 kohm, linear slope
XVIS DEGEN_SW   EN    VSS        VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1  $ power-down switch

* PMOS replica, VCP
XPD  VCP        VCP   VDD        VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1  $ long, wide overdrive range

* NMOS replica, VCN
XPM  VCN        VCP   MIRROR_SW  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ quarter share into TAIL
XPMS MIRROR_SW  ENB   VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1  $ power-down switch
XND  VCN        VCN   TAIL       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ body at VSS like the gate's XTN
XNDP VCN        ENB   VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ VCN to VSS in power-down

* ----------------------------------------------------------------------------
* Power-down and restart
* ----------------------------------------------------------------------------
* With EN low TAIL is pulled to VDD, so every ring node drifts high and no
* device has both voltage and a channel. TAP stays held until TAIL has
* fallen below about 1.2 V, so stage 3 restarts late and the three stages
* never move together.

* TAIL pull-up
XTU  TAIL       EN    VDD        VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1

* TAP hold, released by level
XTH  TAP        HOLD  VDD        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ weak, loses to stage 3 once free
XHU  HOLD       ENB   VDD        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1  $ weak, ratioed against the stack
XHA  HOLD       TAIL  HOLD_A     VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1  $ three in series, trips near 1.2 V
XHB  HOLD_A     TAIL  HOLD_B     VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1
XHC  HOLD_B     TAIL  VSS        VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1

.ends ring_core
