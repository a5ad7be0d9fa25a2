* RebandRing tuning: start-up in band 0, then a VCTRL ramp in every band
* ============================================================================
* tuning.sp   tuning gain, start-up and TAIL per band
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/vco_core.spice
.include $ROOT/cells/rebandring.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
.param vdd      = 1.8
.param t_enable = 2n
.param t_first  = 60n
.param t_hold   = 10n
.param t_ramp   = 100n
.param t_back   = 2n
.param v_lo     = 0.15
.param v_hi     = 1.65
.param t_stop   = 956n
.param segment  = {t_hold+t_ramp+t_back}

* ----------------------------------------------------------------------------
* Bench sources
* ----------------------------------------------------------------------------
VVDD    vdd          0 {vdd}
VBIAS   bias_supply  0 {vdd}
IREF    bias_ref     0 20u
XBREF   bias_ref bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XBOUT   ibias    bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

VEN     en_source    0 pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd})
REN     en_source    en 1k
* band code counts up one segment at a time
VBAND0  band0_source 0 pulse(0 {vdd} {t_first+segment-50p}   100p 100p {segment-100p}   {2*segment})
VBAND1  band1_source 0 pulse(0 {vdd} {t_first+2*segment-50p} 100p 100p {2*segment-100p} {4*segment})
VBAND2  band2_source 0 pulse(0 {vdd} {t_first+4*segment-50p} 100p 100p {4*segment-100p} {8*segment})
RBAND0  band0_source band0 1k
RBAND1  band1_source band1 1k
RBAND2  band2_source band2 1k
* 0.2 V for start-up, then hold, ramp and return in every segment
VCTRL   vctrl_ramp   0 pulse({v_lo} {v_hi} {t_first+t_hold} {t_ramp} {t_back} 0 {segment})
VSTART  vctrl_source vctrl_ramp pwl(0 {0.2-v_lo} {t_first-1n} {0.2-v_lo} {t_first} 0)
RCTRL   vctrl_source vctrl 10k

* divider input, 20 fF of gate on its own supply
VLOAD   load_supply  0 {vdd}
XLOADP  load out load_supply load_supply sky130_fd_pr__pfet_01v8 w=3.0 l=0.5 ad=0.87  as=0.87  pd=6.58 ps=6.58 nf=1
XLOADN  load out 0           0           sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
XDUT    vdd 0 en band0 band1 band2 vctrl ibias out rebandring

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vdd vctrl en band0 band1 band2 xdut.xcore.tail xdut.xbias.kick
tran 10p 956n
let tail = xdut.xcore.tail
let kick = xdut.xbias.kick
wrdata tuning.txt out vdd vctrl tail kick band0 band1 band2 en
.endc
.end
