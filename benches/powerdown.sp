* RebandRing power-down current, band 7
* ============================================================================
* powerdown.sp   supply current with EN low after running
* ============================================================================
.include $ROOT/cells/rebandring.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
.param vdd       = 1.8
.param t_enable  = 2n
.param t_off     = 60n
.param t_stop    = 1u
.param t_average = 200n
.param vctrl     = 1.6
.param code      = 7
.param band0_level = {vdd*(code-2*floor(code/2))}
.param band1_level = {vdd*(floor(code/2)-2*floor(code/4))}
.param band2_level = {vdd*floor(code/4)}

* ----------------------------------------------------------------------------
* Bench sources
* ----------------------------------------------------------------------------
VVDD    vdd          0 {vdd}
VBIAS   bias_supply  0 {vdd}
IREF    bias_ref     0 20u
XBREF   bias_ref bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XBOUT   ibias    bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

VEN     en_source    0 pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd} {t_off-50p} {vdd} {t_off+50p} 0)
REN     en_source    en 1k
VBAND0  band0_source 0 pwl(0 {band0_level})
VBAND1  band1_source 0 pwl(0 {band1_level})
VBAND2  band2_source 0 pwl(0 {band2_level})
RBAND0  band0_source band0 1k
RBAND1  band1_source band1 1k
RBAND2  band2_source band2 1k
VCTRL   vctrl_source 0 {vctrl}
RCTRL   vctrl_source vctrl 10k

* divider input, a kit inverter on its own supply that takes 20 fF of gate
* charge per volt over a full swing at typical
VLOAD   load_supply  0 {vdd}
XLOADP  load out load_supply load_supply sky130_fd_pr__pfet_01v8 w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78 nf=1
XLOADN  load out 0           0           sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 ad=0.667 as=0.667 pd=5.18 ps=5.18 nf=1

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
XDUT    vdd 0 en band0 band1 band2 vctrl ibias out rebandring

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en vvdd#branch

* A 50 ps step limit keeps the trapezoidal rule from ringing on the supply
* current. With 1 ns steps the ringing moved the idle mean by 10 to 15%.

* VCTRL 1.6 V
alterparam vctrl = 1.6
reset
tran 50p 1u 0 50p
let ivdd = -vvdd#branch
wrdata powerdown_high.txt vdd ivdd en

* VCTRL 0.2 V
alterparam vctrl = 0.2
reset
tran 50p 1u 0 50p
let ivdd = -vvdd#branch
wrdata powerdown_low.txt vdd ivdd en
.endc
.end
