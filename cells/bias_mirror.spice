* ============================================================================
* bias_mirror.spice   cascode bias mirror, power gate and kick
* ============================================================================
.subckt bias_mirror VDD VSS EN IBIAS VBN VBC

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
XENP    en_n        EN          VDD         VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1
XENN    en_n        EN          VSS         VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1

* ----------------------------------------------------------------------------
* Reference diode, one half of a band unit
* ----------------------------------------------------------------------------
* Low-threshold cut switch. Its source sits at VBN, and a standard device
* starves at slow_cold (body effect), which pushes the IBIAS pin out of the
* compliance of the source feeding it.
XCUT    IBIAS       EN          VBN         VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1
* exact copies of band_unit halves
XREFC   VBN         VBC         ref_source  VSS sky130_fd_pr__nfet_01v8     w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 nf=1
XREFS   ref_source  VBN         ref_switch  VSS sky130_fd_pr__nfet_01v8     w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 nf=1
XREFW   ref_switch  EN          VSS         VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1

* ----------------------------------------------------------------------------
* Cascode bias, 30 uA
* ----------------------------------------------------------------------------
* 10 uA copy of IBIAS
XCOPYS  mirror_gate VBN         copy_switch VSS sky130_fd_pr__nfet_01v8     w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 nf=1
XCOPYW  copy_switch EN          VSS         VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1

* PMOS mirror 1:3
XMIRD   mirror_gate mirror_gate VDD         VDD sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1
XMIRO1  VBC         mirror_gate VDD         VDD sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1
XMIRO2  VBC         mirror_gate VDD         VDD sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1
XMIRO3  VBC         mirror_gate VDD         VDD sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1

* VBC about 0.2 V above VBN
XBCD    VBC         VBC         bc_switch   VSS sky130_fd_pr__nfet_01v8     w=2.2  l=1    ad=0.638 as=0.638 pd=4.98  ps=4.98  nf=1
XBCW    bc_switch   EN          VSS         VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
XOFFN   VBN         en_n        VSS         VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1
XOFFC   VBC         en_n        VSS         VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1
XOFFP   mirror_gate EN          VDD         VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1

* ----------------------------------------------------------------------------
* Start-up kick
* ----------------------------------------------------------------------------
* VBN level detector, trips 0.15 to 0.23 V below final VBN
XDETP   sense       VBN         VDD         VDD sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1
XDETN   sense       VBN         VSS         VSS sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1

* kick low while EN high and VBN below threshold
XNANDP1 kick        EN          VDD         VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1
XNANDP2 kick        sense       VDD         VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1
XNANDN1 kick        EN          nand_mid    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1
XNANDN2 nand_mid    sense       VSS         VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1

XKICKBP kick_n      kick        VDD         VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1
XKICKBN kick_n      kick        VSS         VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1

* Pull the mirror gate down during the kick. Otherwise it starts from VDD
* and the VBC branch wakes several nanoseconds after VBN, so VBC sags.
XKICKM  mirror_gate kick_n      VSS         VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1

* long channel for low leakage
XKICKN  VBN         kick        VDD         VDD sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1
XKICKC  VBC         kick        VDD         VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1

.ends bias_mirror
