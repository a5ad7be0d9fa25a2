* RebandRing band edges: every band at VCTRL 0.2 and 1.6 V, switched while running
* ============================================================================
* edges.sp   band ends, coverage and overlap
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/vco_core.spice
.include $ROOT/cells/rebandring.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
.param vdd      = 1.8
.param t_enable = 2n
.param t_first  = 40n
.param t_step   = 25n
.param t_window = 10n
.param v_lo     = 0.2
.param v_hi     = 1.6
.param t_stop   = 440n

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
* band code steps every second step
VBAND0  band0_source 0 pulse(0 {vdd} {t_first+2*t_step-50p} 100p 100p {2*t_step-100p} {4*t_step})
VBAND1  band1_source 0 pulse(0 {vdd} {t_first+4*t_step-50p} 100p 100p {4*t_step-100p} {8*t_step})
VBAND2  band2_source 0 pulse(0 {vdd} {t_first+8*t_step-50p} 100p 100p {8*t_step-100p} {16*t_step})
RBAND0  band0_source band0 1k
RBAND1  band1_source band1 1k
RBAND2  band2_source band2 1k
* each band at 0.2 V, then at 1.6 V
VCTRL   vctrl_source 0 pulse({v_lo} {v_hi} {t_first+t_step-50p} 100p 100p {t_step-100p} {2*t_step})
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
save out vdd band0 band1 band2
tran 10p 440n
wrdata edges.txt out vdd band0 band1 band2
.endc
.end
