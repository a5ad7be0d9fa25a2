* RebandRing band edges: every band at VCTRL 0.2 and 1.6 V, switched while running
* ============================================================================
* edges.sp   band ends, coverage and overlap
* ============================================================================
.include $ROOT/cells/rebandring.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Step k holds band k/2 at v_lo (k even) or v_hi (k odd) from
* t_first + k*t_step, and is read over its last t_step - t_settle.
.param vdd      = 1.8
.param t_enable = 2n
.param t_first  = 140n
.param t_step   = 36n
.param t_settle = 24n
.param v_lo     = 0.2
.param v_hi     = 1.6
.param t_stop   = 718n

.csparam supply_level = {vdd}
.csparam t_first      = {t_first}
.csparam t_step       = {t_step}
.csparam v_lo         = {v_lo}
.csparam v_hi         = {v_hi}
.csparam t_stop       = {t_stop}

* ----------------------------------------------------------------------------
* Bench sources
* ----------------------------------------------------------------------------
VVDD    vdd          0 {vdd}
VBIAS   bias_supply  0 {vdd}
IREF    bias_ref     0 20u
XBREF   bias_ref bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XBOUT   ibias    bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* The control block writes the band and VCTRL schedules.
VEN     en_source    0 pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd})
REN     en_source    en 1k
VBAND0  band0_source 0 pwl(0 0)
VBAND1  band1_source 0 pwl(0 0)
VBAND2  band2_source 0 pwl(0 0)
RBAND0  band0_source band0 1k
RBAND1  band1_source band1 1k
RBAND2  band2_source band2 1k
VCTRL   vctrl_source 0 pwl(0 {v_lo})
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
save out vdd vctrl en band0 band1 band2

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Every time is a multiple of 10 ps, so the six digits that $& prints are exact.
setplot const
let vctrl_points = vector(62)
let vctrl_points[0] = 0
let vctrl_points[1] = v_lo
let band0_points = vector(30) * 0
let band1_points = vector(30) * 0
let band2_points = vector(30) * 0
let step_index = 1
while step_index < 16
  let edge = t_first + step_index * t_step
  let index = 4 * step_index - 2
  let high = step_index - 2 * floor(step_index / 2)
  let vctrl_points[index] = edge - 50e-12
  let vctrl_points[index + 1] = v_lo + (v_hi - v_lo) * (1 - high)
  let vctrl_points[index + 2] = edge + 50e-12
  let vctrl_points[index + 3] = v_lo + (v_hi - v_lo) * high
  let step_index = step_index + 1
end

* band code changes with every second step
let band_index = 1
while band_index < 8
  let edge = t_first + 2 * band_index * t_step
  let index = 4 * band_index - 2
  let band0_points[index] = edge - 50e-12
  let band1_points[index] = edge - 50e-12
  let band2_points[index] = edge - 50e-12
  let band0_points[index + 1] = supply_level * (band_index - 1 - 2 * floor((band_index - 1) / 2))
  let band1_points[index + 1] = supply_level * (floor((band_index - 1) / 2) - 2 * floor((band_index - 1) / 4))
  let band2_points[index + 1] = supply_level * floor((band_index - 1) / 4)
  let band0_points[index + 2] = edge + 50e-12
  let band1_points[index + 2] = edge + 50e-12
  let band2_points[index + 2] = edge + 50e-12
  let band0_points[index + 3] = supply_level * (band_index - 2 * floor(band_index / 2))
  let band1_points[index + 3] = supply_level * (floor(band_index / 2) - 2 * floor(band_index / 4))
  let band2_points[index + 3] = supply_level * floor(band_index / 4)
  let band_index = band_index + 1
end

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Steps are bounded by the truncation error alone (trtol 1), not by a fixed
* 10 ps.
reset
option trtol=1
alter @vctrl[pwl] = [ $&vctrl_points ]
alter @vband0[pwl] = [ $&band0_points ]
alter @vband1[pwl] = [ $&band1_points ]
alter @vband2[pwl] = [ $&band2_points ]
tran 10p $&t_stop 0 1n
wrdata edges.txt out vdd vctrl en band0 band1 band2
.endc
.end
