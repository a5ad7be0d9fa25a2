* ============================================================================
* bias_mirror.spice   replica bias for the linear tail legs
* ============================================================================
.subckt bias_mirror VDD VSS EN IBIAS VBN VBC

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
XENP       en_n             EN               VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
XENN       en_n             EN               VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* ----------------------------------------------------------------------------
* Input, two 10 uA units
* ----------------------------------------------------------------------------
* The cut switch is short so that little channel charge reaches the input at
* the enable edge. At L = 0.5 um that charge lifted the copies enough to push
* VBC past its final value at fast_hot.
XCUT       IBIAS            EN               input            VSS  sky130_fd_pr__nfet_01v8_lvt  w=12    l=0.15  ad=3.48   as=3.48   pd=24.58 ps=24.58 nf=1

* Each NMOS and PMOS unit is self-cascoded, a standard device under a
* low-threshold one on the same gate, so the lower device of a copy keeps the
* drain voltage it has in the reference across the copy's output range.
XIN1       input_mid1       input            VSS              VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
XINC1      input            input            input_mid1       VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
XIN2       input_mid2       input            VSS              VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
XINC2      input            input            input_mid2       VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
XINOFF     input            en_n             VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* ----------------------------------------------------------------------------
* PMOS mirror, 10 uA units
* ----------------------------------------------------------------------------
* The leg conductance follows the ratio of the VBN feed to the VBC feed, so
* the lower devices are 4/0.7 um. At 4/0.35 um their offset alone spread the
* leg conductance by 11% sigma at ff, 1.98 V and -40 C. Longer ones slow the
* mirror node until VBC lags the kick and VBN overshoots.
XCOPY1     copy_mid1        input            VSS              VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
XCOPYC1    mirror           input            copy_mid1        VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
XCOPY2     copy_mid2        input            VSS              VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
XCOPYC2    mirror           input            copy_mid2        VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
XDIODE1    diode_mid1       mirror           VDD              VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.7   ad=1.16   as=1.16   pd=8.58  ps=8.58  nf=1
XDIODEC1   mirror           mirror           diode_mid1       VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
XDIODE2    diode_mid2       mirror           VDD              VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.7   ad=1.16   as=1.16   pd=8.58  ps=8.58  nf=1
XDIODEC2   mirror           mirror           diode_mid2       VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
XMIROFF    mirror           EN               VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* 20 uA into VBN, 20 uA into VBC
XFEEDN1    vbn_feed_mid1    mirror           VDD              VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.7   ad=1.16   as=1.16   pd=8.58  ps=8.58  nf=1
XFEEDNC1   VBN              mirror           vbn_feed_mid1    VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
XFEEDN2    vbn_feed_mid2    mirror           VDD              VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.7   ad=1.16   as=1.16   pd=8.58  ps=8.58  nf=1
XFEEDNC2   VBN              mirror           vbn_feed_mid2    VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
XFEEDC1    vbc_feed_mid1    mirror           VDD              VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.7   ad=1.16   as=1.16   pd=8.58  ps=8.58  nf=1
XFEEDCC1   VBC              mirror           vbc_feed_mid1    VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
XFEEDC2    vbc_feed_mid2    mirror           VDD              VDD  sky130_fd_pr__pfet_01v8      w=4     l=0.7   ad=1.16   as=1.16   pd=8.58  ps=8.58  nf=1
XFEEDCC2   VBC              mirror           vbc_feed_mid2    VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1

* ----------------------------------------------------------------------------
* Replica, VBN from the cascode drain
* ----------------------------------------------------------------------------
* Two leg branches in series, each equal to a leg of band_unit with its two
* switches, and so is XDETL, XDETW, XDETE. The lower branch sees about 0.12 V
* like a leg in the bank, while the cascode offsets act on the whole drain of
* about 0.28 V. One branch at 0.09 V let a few millivolts of offset move
* every leg by 12% sigma at ff, 1.98 V and -40 C.
XCAS1      VBN              VBC              replica          VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XCAS2      VBN              VBC              replica          VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XREP1      replica          VBN              replica_switch1  VSS  sky130_fd_pr__nfet_01v8      w=0.6   l=0.3   ad=0.174  as=0.174  pd=1.78  ps=1.78  nf=1
XREPW1     replica_switch1  EN               replica_enable1  VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
XREPE1     replica_enable1  EN               replica_mid      VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
XREP2      replica_mid      VBN              replica_switch2  VSS  sky130_fd_pr__nfet_01v8      w=0.6   l=0.3   ad=0.174  as=0.174  pd=1.78  ps=1.78  nf=1
XREPW2     replica_switch2  EN               replica_enable2  VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
XREPE2     replica_enable2  EN               VSS              VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
XVBNOFF    VBN              en_n             VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* ----------------------------------------------------------------------------
* VBC, cascode diode over the poly level
* ----------------------------------------------------------------------------
* The diode matches the replica cascode, so the replica drain sits at the drop
* of XRES, 20 uA times 13.9 kohm (48.2 ohm/sq, 128 / 0.444 squares), plus the
* switch, about 0.28 V. It is set so that a leg at typical conducts what it
* did with one replica branch over 5.43 kohm. The leg conductance therefore
* follows 1/XRES.
XVBCD1     VBC              VBC              level            VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XVBCD2     VBC              VBC              level            VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XRES       level            level_switch     sky130_fd_pr__res_generic_po w=0.5  l=128
XVBCW      level_switch     EN               VSS              VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
XVBCOFF    VBC              en_n             VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* ----------------------------------------------------------------------------
* Start-up kick
* ----------------------------------------------------------------------------
* The kick current into VBN is the excess of a reference branch over a
* detector leg, both under cascodes at VBC. The comparison is between the leg
* conductance and 1/XRREF, so it holds while the mirror is still settling.
* XRREF is 12.6 kohm (48.2 ohm/sq, 116 / 0.444 squares). The detector is one
* branch across the whole replica drain, and with this level the kick ends
* between 1 mV above and 22 mV below the final VBN under mismatch. The kick
* ends on the level, and the replica loop covers the rest.

* kick low while kicking, late copies for the detector cut
XSENSEP1   sense_n          sense            VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XSENSEN1   sense_n          sense            VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XSENSEP2   run              sense_n          VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
XSENSEN2   run              sense_n          VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XNANDP1    kick             EN               VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
XNANDP2    kick             run              VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
XNANDN1    kick             EN               nand_mid         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
XNANDN2    nand_mid         run              VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
XKICKBP    kick_n           kick             VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
XKICKBN    kick_n           kick             VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XDELAYP1   delay1           kick_n           VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XDELAYN1   delay1           kick_n           VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XDELAYP2   delay2           delay1           VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XDELAYN2   delay2           delay1           VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XDELAYP3   late             delay2           VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XDELAYN3   late             delay2           VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XDELAYP4   late_n           late             VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XDELAYN4   late_n           late             VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* detector cascode gate
* The detector cascodes see VBC only while kicking. XVBCS opens on run, ahead
* of the kick edge and the detector cut, so neither the edge nor the charge
* the cascode gates take at the cut reaches VBC.
XVBCS      VBC              run              vbc_detector     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XVBCDOFF   vbc_detector     en_n             VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* detector leg
XDETP      detector_load    detector_load    VDD              VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
XDETUP     detector_load    late_n           VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XDETS      detector_load    late_n           detector_top     VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XDETC1     detector_top     vbc_detector     detector_leg     VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XDETC2     detector_top     vbc_detector     detector_leg     VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XDETL      detector_leg     VBN              detector_switch  VSS  sky130_fd_pr__nfet_01v8      w=0.6   l=0.3   ad=0.174  as=0.174  pd=1.78  ps=1.78  nf=1
XDETW      detector_switch  EN               detector_enable  VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1
XDETE      detector_enable  EN               VSS              VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1

* reference
XREFP      excess           detector_load    VDD              VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
XREFS      excess           late_n           reference_top    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XREFC1     reference_top    vbc_detector     reference_level  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XREFC2     reference_top    vbc_detector     reference_level  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XRREF      reference_level  reference_switch sky130_fd_pr__res_generic_po w=0.5  l=116
XREFW      reference_switch EN               VSS              VSS  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1

* kick current
* XKICKC, gate at VSS, keeps the swing of the excess node off VBN when the
* kick ends.
XKICKD     excess           excess           VDD              VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
XKICKUP    excess           late_n           VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XKICK      kick_drain       excess           VDD              VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
XKICKC     VBN              VSS              kick_drain       VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1

* end of kick
* The kick ends once its current falls under the share of the reference that
* XSENSEC takes, about 4%, and XLATCH holds the end until EN falls. XTIMER, a
* small copy of the detector load, charges XTIMERC so that a detector leg too
* weak to reach the level (mismatch) still ends the kick, later than the level
* would. No run of this detector has timed it.
XSENSEP    sense            excess           VDD              VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1
XSENSES    sense            EN               sense_drain      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XSENSEC    sense_drain      vbc_detector     reference_level  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XSENSEPRE  sense            EN               VDD              VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XLATCH     sense            kick             latch            VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XLATCHEN   latch            EN               VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XTIMER     timer            detector_load    VDD              VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XTIMERC    timer            VSS              sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XTIMEROFF  timer            en_n             VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
XTIMEOUT   sense            timer            latch            VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
CVBN       VBN              VSS              10f
CVBC       VBC              VSS              10f

.ends bias_mirror
