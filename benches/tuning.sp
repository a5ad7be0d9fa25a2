* RebandRing tuning: start-up in band 0, then VCTRL steps in every band
* ============================================================================
* tuning.sp   tuning gain, start-up and tail margin per band
* ============================================================================
.include $ROOT/cells/rebandring.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* coarse pass, after 1 us of power-down
.param vdd           = 1.8
.param t_enable      = 1u
.param t_first       = 1.15u
.param t_settle_band = 26n
.param t_settle_low  = 14n
.param t_settle      = 10n
.param t_window      = 10n
.param v_lo          = 0.2
.param v_hi          = 1.6
.param v_coarse      = 0.2

* fine pass, one run per band that comes near the ISM band, started by
* rebandring.tuning with the band, first level and step count set here
.param fine_band     = -1
.param fine_start    = 0
.param fine_count    = 0
.param t_fine_enable = 2n
.param t_fine_first  = 122n
.param t_fine_settle = 6n
.param t_fine_window = 4n
.param v_fine        = 25m
.param f_fine_low    = 2.28g
.param f_fine_high   = 2.62g

* threshold fixture, one tail leg
.param w_leg         = 0.6
.param l_leg         = 0.3

.csparam supply_level  = {vdd}
.csparam t_enable      = {t_enable}
.csparam t_first       = {t_first}
.csparam t_settle_band = {t_settle_band}
.csparam t_settle_low  = {t_settle_low}
.csparam t_settle      = {t_settle}
.csparam t_window      = {t_window}
.csparam v_lo          = {v_lo}
.csparam v_hi          = {v_hi}
.csparam v_coarse      = {v_coarse}
.csparam fine_band     = {fine_band}
.csparam fine_start    = {fine_start}
.csparam fine_count    = {fine_count}
.csparam t_fine_enable = {t_fine_enable}
.csparam t_fine_first  = {t_fine_first}
.csparam t_fine_settle = {t_fine_settle}
.csparam t_fine_window = {t_fine_window}
.csparam v_fine        = {v_fine}
.csparam f_fine_low    = {f_fine_low}
.csparam f_fine_high   = {f_fine_high}

* ----------------------------------------------------------------------------
* Bench sources
* ----------------------------------------------------------------------------
VVDD    vdd          0 {vdd}
VBIAS   bias_supply  0 {vdd}
IREF    bias_ref     0 20u
XBREF   bias_ref bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XBOUT   ibias    bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* The control block rewrites the band and VCTRL staircases before each run.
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

* leg threshold at 0.1 uA times W/L
IVTH    0            vth {0.1u*w_leg/l_leg}
XVTH    vth vth 0 0  sky130_fd_pr__nfet_01v8 w={w_leg} l={l_leg} ad={0.29*w_leg} as={0.29*w_leg} pd={2*w_leg+0.58} ps={2*w_leg+0.58} nf=1

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
XDUT    vdd 0 en band0 band1 band2 vctrl ibias out rebandring

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vdd vctrl en band0 band1 band2 vth xdut.xcore.tail xdut.vbn xdut.xbias.kick

* ============================================================================
* Coarse pass
* ============================================================================
* Search state lives in the const plot, because every tran opens a new one.
* Every time is a multiple of 10 ps, so the six digits that $& prints are exact.
setplot const
if fine_band < 0
let levels       = 1 + floor((v_hi - v_lo) / v_coarse + 0.5)
let coarse_steps = 8 * levels

* Step lengths follow the measured settling. A band change drops VCTRL from
* 1.6 to 0.2 V, and below 0.6 V the gate driver runs on microamps, so those
* steps wait longer than the rest.
let step_start = vector(coarse_steps) * 0
let step_read  = vector(coarse_steps) * 0
let step_end   = vector(coarse_steps) * 0
let edge = t_first
let step_index = 0
while step_index < coarse_steps
  let level = step_index - levels * floor(step_index / levels)
  let settle = t_settle
  if level < 3
    let settle = t_settle_low
  end
  if level = 0
    let settle = t_settle_band
  end
  let step_start[step_index] = edge
  let step_read[step_index] = edge + settle
  let step_end[step_index] = edge + settle + t_window
  let edge = step_end[step_index]
  let step_index = step_index + 1
end
let coarse_stop = edge

* VCTRL staircase, 0.2 to 1.6 V in every band
let vctrl_points = vector(2 + 4 * (coarse_steps - 1))
let vctrl_points[0] = 0
let vctrl_points[1] = v_lo
let step_index = 1
while step_index < coarse_steps
  let edge = step_start[step_index]
  let index = 4 * step_index - 2
  let vctrl_points[index] = edge - 50e-12
  let vctrl_points[index + 1] = v_lo + v_coarse * (step_index - 1 - levels * floor((step_index - 1) / levels))
  let vctrl_points[index + 2] = edge + 50e-12
  let vctrl_points[index + 3] = v_lo + v_coarse * (step_index - levels * floor(step_index / levels))
  let step_index = step_index + 1
end

* band code, one band per staircase
let band0_points = vector(30) * 0
let band1_points = vector(30) * 0
let band2_points = vector(30) * 0
let band_index = 1
while band_index < 8
  let edge = step_start[band_index * levels]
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

* Steps are bounded by the truncation error alone (trtol 1), not by a fixed
* 10 ps, so the microsecond of power-down costs little.
reset
option trtol=1
alter @vctrl[pwl] = [ $&vctrl_points ]
alter @vband0[pwl] = [ $&band0_points ]
alter @vband1[pwl] = [ $&band1_points ]
alter @vband2[pwl] = [ $&band2_points ]
tran 10p $&coarse_stop 0 1n
set coarse_plot = $curplot
let tail = xdut.xcore.tail
let vbn = xdut.vbn
let kick = xdut.xbias.kick
wrdata tuning_coarse.txt out vdd vctrl en band0 band1 band2 tail vbn vth kick
let half = vdd[0] / 2

* four-period probe of every coarse step
setplot const
let probe = vector(coarse_steps) * 0
let step_index = 0
while step_index < coarse_steps
  let read_start = step_read[step_index]
  set read_text = $&read_start
  setplot $coarse_plot
  let period = -1
  meas tran period TRIG v(out) VAL=$&half TD=$read_text RISE=1 TARG v(out) VAL=$&half TD=$read_text RISE=5
  set period_text = $&period
  setplot const
  if $period_text > 0
    let probe[step_index] = 4 / $period_text
  end
  let step_index = step_index + 1
end

* ============================================================================
* Fine ranges
* ============================================================================
* A band gets 25 mV steps over every 0.2 V interval whose probes reach into
* 2.28 to 2.62 GHz, a little wider than the 2.3 to 2.6 GHz that the steps
* must cover.
let fine_first = vector(8) * 0 - 1
let fine_last  = vector(8) * 0 - 1
let band_index = 0
while band_index < 8
  let interval = 0
  while interval < levels - 1
    let step_index = band_index * levels + interval
    let f_below = probe[step_index]
    let f_above = probe[step_index + 1]
    if f_above < f_below
      let f_below = probe[step_index + 1]
      let f_above = probe[step_index]
    end
    if f_below > 0 & f_above >= f_fine_low & f_below <= f_fine_high
      if fine_first[band_index] < 0
        let fine_first[band_index] = interval
      end
      let fine_last[band_index] = interval + 1
    end
    let interval = interval + 1
  end
  let band_index = band_index + 1
end

let per_interval = floor(v_coarse / v_fine + 0.5)
let fine_counts = vector(8) * 0
let fine_steps = 0
let band_index = 0
while band_index < 8
  if fine_first[band_index] >= 0
    let fine_counts[band_index] = (fine_last[band_index] - fine_first[band_index]) * per_interval + 1
    let fine_steps = fine_steps + fine_counts[band_index]
  end
  let band_index = band_index + 1
end
let fine_pitch = t_fine_settle + t_fine_window

* ============================================================================
* Step table
* ============================================================================
let rows = coarse_steps + fine_steps
let table_pass   = vector(rows) * 0
let table_band   = vector(rows) * 0
let table_vctrl  = vector(rows) * 0
let table_read   = vector(rows) * 0
let table_end    = vector(rows) * 0
let step_index = 0
while step_index < coarse_steps
  let table_band[step_index]  = floor(step_index / levels)
  let table_vctrl[step_index] = v_lo + v_coarse * (step_index - levels * floor(step_index / levels))
  let table_read[step_index]  = step_read[step_index]
  let table_end[step_index]   = step_end[step_index]
  let step_index = step_index + 1
end
let row = coarse_steps
let band_index = 0
while band_index < 8
  let step_index = 0
  while step_index < fine_counts[band_index]
    let table_pass[row]  = 1
    let table_band[row]  = band_index
    let table_vctrl[row] = v_lo + v_coarse * fine_first[band_index] + v_fine * step_index
    let table_end[row]   = t_fine_first + t_fine_window + step_index * fine_pitch
    let table_read[row]  = table_end[row] - t_fine_window
    let row = row + 1
    let step_index = step_index + 1
  end
  let band_index = band_index + 1
end

setplot new
let step  = const.table_pass * 0
let pass  = const.table_pass
let band  = const.table_band
let vctrl = const.table_vctrl
let t_read = const.table_read
let t_end = const.table_end
wrdata tuning_steps.txt pass band vctrl t_read t_end
setplot const

echo tuning: $&coarse_steps coarse and $&fine_steps fine steps
else

* ============================================================================
* Fine pass
* ============================================================================
* One band from a short power-down. rebandring.tuning runs the bands side by
* side, each in its own ngspice, from the plan in tuning_steps.txt.
let fine_pitch = t_fine_settle + t_fine_window
let vctrl_points = vector(2 + 4 * (fine_count - 1))
let vctrl_points[0] = 0
let vctrl_points[1] = fine_start
let step_index = 1
while step_index < fine_count
  let edge = t_fine_first + t_fine_window + (step_index - 1) * fine_pitch
  let index = 4 * step_index - 2
  let vctrl_points[index] = edge - 50e-12
  let vctrl_points[index + 1] = fine_start + v_fine * (step_index - 1)
  let vctrl_points[index + 2] = edge + 50e-12
  let vctrl_points[index + 3] = fine_start + v_fine * step_index
  let step_index = step_index + 1
end
let fine_stop = t_fine_first + t_fine_window + (fine_count - 1) * fine_pitch
let enable_low = t_fine_enable - 50e-12
let enable_high = t_fine_enable + 50e-12
let level0 = supply_level * (fine_band - 2 * floor(fine_band / 2))
let level1 = supply_level * (floor(fine_band / 2) - 2 * floor(fine_band / 4))
let level2 = supply_level * floor(fine_band / 4)
set band_text = $&fine_band

reset
option trtol=1
alter @ven[pwl] = [ 0 0 $&enable_low 0 $&enable_high $&supply_level ]
alter @vctrl[pwl] = [ $&vctrl_points ]
alter @vband0[pwl] = [ 0 $&level0 ]
alter @vband1[pwl] = [ 0 $&level1 ]
alter @vband2[pwl] = [ 0 $&level2 ]
tran 10p $&fine_stop 0 1n
let tail = xdut.xcore.tail
let vbn = xdut.vbn
let kick = xdut.xbias.kick
wrdata tuning_fine_b{$band_text}.txt out vdd vctrl en band0 band1 band2 tail vbn vth kick
end
.endc
.end
