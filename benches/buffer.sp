* RebandRing output buffer, input load, bias settling, duty and power-down
* ============================================================================
* buffer.sp   output_buffer block testbench
* ============================================================================
.include $ROOT/cells/output_buffer.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
.param vdd       = 1.8
.param frequency = 2.45e9
.param period    = {1/frequency}
.param rise      = 40p
.param fall      = {3*rise}
.param width     = {period/2 - (rise + fall)/2}
.param low       = 0.5
.param t_enable  = 2n
.param t_off     = 10n
.param t_step    = 20n
.param t_window  = 30n
.param t_stop    = 40n

.csparam vdd_level = {vdd}
.csparam period    = {period}
.csparam t_enable  = {t_enable}
.csparam t_step    = {t_step}
.csparam t_window  = {t_window}
.csparam t_stop    = {t_stop}

* ----------------------------------------------------------------------------
* Bench sources
* ----------------------------------------------------------------------------
VVDD     vdd           0 {vdd}
VRUN     run_supply    0 {vdd}
VIDLE    idle_supply   0 {vdd}

* TAP-like input, a trapezoid behind 1.5 kohm so the edges are real
VTAP     tap_source    0 pulse({low} {vdd} 0 {rise} {fall} {width} {period})

* enable, 100 ps edges through 1 kohm
VEN      en_high       0 {vdd}
VENRISE  en_rise_src   0 pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd})
VENFALL  en_fall_src   0 pwl(0 {vdd} {t_off-50p} {vdd} {t_off+50p} 0)
REN      en_high       en       1k
RENRISE  en_rise_src   en_rise  1k
RENFALL  en_fall_src   en_fall  1k

* divider inputs, 20 fF of gate on their own supply
VLOAD    load_supply   0 {vdd}
XLRUNP   load_run  out_run  load_supply load_supply sky130_fd_pr__pfet_01v8 w=3.0 l=0.5 ad=0.87  as=0.87  pd=6.58 ps=6.58 nf=1
XLRUNN   load_run  out_run  0           0           sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XLIDLEP  load_idle out_idle load_supply load_supply sky130_fd_pr__pfet_01v8 w=3.0 l=0.5 ad=0.87  as=0.87  pd=6.58 ps=6.58 nf=1
XLIDLEN  load_idle out_idle 0           0           sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* ----------------------------------------------------------------------------
* Input load, small signal at the operating point
* ----------------------------------------------------------------------------
VINAC    in_ac         0 dc {vdd/2} ac 1
VINDUM   in_dummy      0 dc {vdd/2} ac 1
XAC      vdd 0 en in_ac    out_ac output_buffer
XDUMMY   vdd 0 en in_dummy stage2_dummy buffer_input

* ----------------------------------------------------------------------------
* Input load, 0.2 to 1.8 V steps of 40 ps
* ----------------------------------------------------------------------------
VINSTEP  in_step       0 pwl(0 0.2 {t_step} 0.2 {t_step+40p} 1.8 {t_step+5n} 1.8 {t_step+5n+40p} 0.2)
XSTEP    vdd 0 en in_step  out_step output_buffer

* ----------------------------------------------------------------------------
* Bias settling, quiet input, enable at t_enable
* ----------------------------------------------------------------------------
VINQUIET in_quiet      0 {vdd/2}
XSETTLE  vdd 0 en_rise in_quiet out_settle output_buffer

* ----------------------------------------------------------------------------
* Running, enable at t_enable, duty, swing and current at the end
* ----------------------------------------------------------------------------
RTAPRUN  tap_source    in_run   1.5k
XRUN     run_supply 0 en_rise in_run out_run output_buffer

* ----------------------------------------------------------------------------
* Power-down at t_off
* ----------------------------------------------------------------------------
* The ring holds TAP high in power-down.
BIDLE    idle_source   0 v = time < {t_off} ? v(tap_source) : {vdd}
RTAPIDLE idle_source   in_idle  1.5k
XIDLE    idle_supply 0 en_fall in_idle out_idle output_buffer

.control
set num_threads=1
save in_ac in_dummy in_step out_run out_idle out_settle xsettle.xinput.gate en_rise
save vinac#branch vindum#branch vinstep#branch vrun#branch vidle#branch

* ----------------------------------------------------------------------------
* Small-signal load at 2.45 GHz
* ----------------------------------------------------------------------------
ac lin 1 2.45e9 2.45e9
let input_load_ff   = imag(-vinac#branch)/(2*pi*2.45e9)*1e15
let dummy_load_ff   = imag(-vindum#branch)/(2*pi*2.45e9)*1e15
let dummy_error_pct = 100*(dummy_load_ff - input_load_ff)/input_load_ff
echo "input_load_ff = $&input_load_ff"
echo "dummy_load_ff = $&dummy_load_ff"
echo "dummy_error_pct = $&dummy_error_pct"

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
tran 1p $&t_stop 0 2p
let vhalf = vdd_level/2
let vhigh = 0.9*vdd_level

* load from the charge of each step
let q_rise = 0
let q_fall = 0
let t_rise_end = t_step + 150e-12
let t_back     = t_step + 5e-9
let t_back_end = t_back + 150e-12
meas tran q_rise integ vinstep#branch from=$&t_step to=$&t_rise_end
meas tran q_fall integ vinstep#branch from=$&t_back to=$&t_back_end
if q_rise ne 0 & q_fall ne 0
  let input_load_step_ff = (-q_rise + q_fall)/2/1.6*1e15
  echo "input_load_step_ff = $&input_load_step_ff"
else
  echo "error: input_load_step_ff not measured"
end

* bias settling, 63 % of the way from VDD to the final level
let gate_final = 0
let t_settle = 0
let t_late = t_stop - 5e-9
meas tran gate_final avg v(xsettle.xinput.gate) from=$&t_late to=$&t_stop
let gate_target = vdd_level - 0.632*(vdd_level - gate_final)
meas tran t_settle when v(xsettle.xinput.gate)=$&gate_target fall=1 td=$&t_enable
if gate_final > 0 & t_settle > t_enable
  let bias_tau_ns = (t_settle - t_enable)*1e9
  echo "bias_tau_ns = $&bias_tau_ns"
  echo "bias_level_v = $&gate_final"
else
  echo "error: bias_tau_ns not measured"
end

* enable to the first full-swing cycle
* A cycle runs from one rise of OUT through 90 % of VDD to the next, must dip
* below 10 % of VDD and last within 25 % of the input period. The figure is
* the start of the first cycle of the unbroken run that reaches t_stop.
let vlow = 0.1*vdd_level
let cycle = 1
let t_previous = 0
let t_good = 0
let cycles_seen = 0
while cycle <= 80
  let t_rise = 0
  meas tran t_rise when v(out_run)=$&vhigh rise=$&cycle td=$&t_enable
  if t_rise > t_enable
    if cycle > 1
      let v_dip = vdd_level
      meas tran v_dip min v(out_run) from=$&t_previous to=$&t_rise
      let cycle_time = t_rise - t_previous
      if v_dip < vlow & abs(cycle_time - period) < 0.25*period
        if t_good = 0
          let t_good = t_previous
        end
      else
        let t_good = 0
      end
      let cycles_seen = cycle
    end
    let t_previous = t_rise
  else
    let cycle = 80
  end
  let cycle = cycle + 1
end
if t_good > t_enable & cycles_seen > 40
  let enable_time_ns = (t_good - t_enable)*1e9
  echo "enable_time_ns = $&enable_time_ns"
else
  echo "error: enable_time_ns not measured, no unbroken run of full cycles"
end

* duty, swing and current over ten periods after t_window
* Duty sums the high times between interpolated crossings of VDD/2, and the
* swing takes the settled levels at the middle of each phase.
let cycle = 1
let high_time = 0
let high_level = 0
let low_level = 0
let t_first = 0
let t_rise = 0
let cycles_seen = 0
let valid = 1
while cycle <= 11
  let t_next = 0
  meas tran t_next when v(out_run)=$&vhalf rise=$&cycle td=$&t_window
  if t_next > t_window
    if cycle > 1
      let t_mid_low = (t_fall + t_next)/2
      let v_level = -1
      meas tran v_level find v(out_run) at=$&t_mid_low
      if v_level = -1
        let valid = 0
      end
      let low_level = low_level + v_level
      let cycles_seen = cycle - 1
    else
      let t_first = t_next
    end
    let t_rise = t_next
    if cycle <= 10
      let t_fall = 0
      meas tran t_fall when v(out_run)=$&vhalf fall=1 td=$&t_rise
      if t_fall <= t_rise
        let valid = 0
      end
      let high_time = high_time + t_fall - t_rise
      let t_mid_high = (t_rise + t_fall)/2
      let v_level = -1
      meas tran v_level find v(out_run) at=$&t_mid_high
      if v_level = -1
        let valid = 0
      end
      let high_level = high_level + v_level
    end
  else
    let cycle = 11
  end
  let cycle = cycle + 1
end
if cycles_seen = 10 & valid = 1
  let i_run = 0
  meas tran i_run avg vrun#branch from=$&t_first to=$&t_rise
  let output_duty_pct   = 100*high_time/(t_rise - t_first)
  let output_swing_pct  = 100*(high_level - low_level)/10/vdd_level
  let supply_current_ma = -i_run*1e3
  echo "output_duty_pct = $&output_duty_pct"
  echo "output_swing_pct = $&output_swing_pct"
  echo "supply_current_ma = $&supply_current_ma"
else
  echo "error: output_duty_pct and output_swing_pct not measured, OUT does not toggle"
end

* power-down current and OUT level from t_window on
let i_idle = 0
let idle_level = -1
meas tran i_idle avg vidle#branch from=$&t_window to=$&t_stop
meas tran idle_level avg v(out_idle) from=$&t_window to=$&t_stop
if i_idle ne 0 & idle_level > -1
  let power_down_ua = -i_idle*1e6
  echo "power_down_ua = $&power_down_ua"
  echo "power_down_out_v = $&idle_level"
else
  echo "error: power_down_ua not measured"
end
.endc
.end
