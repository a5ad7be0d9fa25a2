* RebandRing wake-up: band nearest 2.45 GHz at VCTRL 0.9 V, run, power-down, enable
* ============================================================================
* wakeup.sp   wake-up settling, swing, duty and bias ripple
* ============================================================================
.include $ROOT/cells/rebandring.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* EN rises at t_run, falls at t_off and rises again at t_enable, the edge
* that wake-up is measured from. Band probes stop at t_probe, before t_off.
.param vdd      = 1.8
.param t_run    = 2n
.param t_probe  = 60n
.param t_off    = 62n
.param t_enable = 1.062u
.param t_stop   = 1.662u
.param vctrl    = 0.9
.param code     = 0
.param band0_level = {vdd*(code-2*floor(code/2))}
.param band1_level = {vdd*(floor(code/2)-2*floor(code/4))}
.param band2_level = {vdd*floor(code/4)}

.csparam t_probe = {t_probe}
.csparam t_stop  = {t_stop}

* ----------------------------------------------------------------------------
* Bench sources
* ----------------------------------------------------------------------------
VVDD    vdd          0 {vdd}
VBIAS   bias_supply  0 {vdd}
IREF    bias_ref     0 20u
XBREF   bias_ref bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XBOUT   ibias    bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

VEN     en_source    0 pwl(0 0 {t_run-50p} 0 {t_run+50p} {vdd} {t_off-50p} {vdd} {t_off+50p} 0
+                          {t_enable-50p} 0 {t_enable+50p} {vdd})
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
save out vdd en band0 band1 band2 xdut.tap xdut.xcore.tail xdut.vbn xdut.vbc xdut.xcore.xring_vcn xdut.xcore.xring_vcp xdut.xbias.kick

* ----------------------------------------------------------------------------
* Band search at 0.9 V, bisection on the code
* ----------------------------------------------------------------------------
* Search state lives in the const plot, because every tran opens a new one.
* Steps are bounded by the truncation error alone (trtol 1), not by a fixed
* 10 ps, so the microsecond of power-down costs little.
setplot const
let f_target = 2.45e9
let low = 0
let high = 7
let f_low = -1
let f_high = -1
let step_index = 0
while step_index < 5
  if high - low > 1
    let code_now = floor((low + high) / 2)
  else
    if f_low < 0
      let code_now = low
    else
      if f_high < 0
        let code_now = high
      else
        break
      end
    end
  end
  alterparam code = $&code_now
  reset
  option trtol=1
  tran 10p $&t_probe 0 1n
  let half = vdd[0] / 2
  let period = -1
  meas tran period TRIG v(out) VAL=$&half TD=30n RISE=1 TARG v(out) VAL=$&half TD=30n RISE=21
  let probe = 0
  if period > 0
    let probe = 20 / period
  end
  set probe_frequency = $&probe
  setplot const
  let f_now = $probe_frequency
  echo probe code $&code_now f $&f_now
  if code_now = low
    let f_low = f_now
  end
  if code_now = high
    let f_high = f_now
  end
  if high - low > 1
    if f_now >= f_target
      let high = code_now
      let f_high = f_now
    else
      let low = code_now
      let f_low = f_now
    end
  end
  let step_index = step_index + 1
end
let best = low
if abs(f_high - f_target) < abs(f_low - f_target)
  let best = high
end
set best_code = $&best

* ----------------------------------------------------------------------------
* Run, power-down and wake-up in that band
* ----------------------------------------------------------------------------
alterparam code = $best_code
reset
option trtol=1
tran 10p $&t_stop 0 1n
let tap = xdut.tap
let tail = xdut.xcore.tail
let vbn = xdut.vbn
let vbc = xdut.vbc
let vcn = xdut.xcore.xring_vcn
let vcp = xdut.xcore.xring_vcp
let kick = xdut.xbias.kick
wrdata wakeup.txt out vdd en tap tail vbn vbc vcn vcp kick band0 band1 band2
echo band_searched $best_code
.endc
.end
