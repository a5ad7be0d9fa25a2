mirror bias_mirror and band_bank, start-up kick, unit ratios and power-down
* ============================================================================
* mirror.sp   bias mirror and band bank testbench
* ============================================================================
* The schematic bank loads VBN here, since the drawn one sits inside vco_core.
.include $ROOT/cells/band_bank.spice
.param ibias_nominal=20u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd      VDD       0         {vdd}
vbiasvdd VDD       vdd_bias  0
vbenchdd VDD       vdd_bench 0

* ----------------------------------------------------------------------------
* Enable and band code
* ----------------------------------------------------------------------------
* EN high from 100 to 600 ns, band code 0, 1, 2, 4, 7 from 100, 260, 360, 460, 560 ns
ven      en_source    0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)
vband0   band0_source 0 dc {vdd} pwl(0 0 260n 0 260.1n {vdd} 360n {vdd} 360.1n 0 560n 0 560.1n {vdd})
vband1   band1_source 0 dc {vdd} pwl(0 0 360n 0 360.1n {vdd} 460n {vdd} 460.1n 0 560n 0 560.1n {vdd})
vband2   band2_source 0 dc {vdd} pwl(0 0 460n 0 460.1n {vdd})
ren      en_source    EN    1k
rband0   band0_source BAND0 1k
rband1   band1_source BAND1 1k
rband2   band2_source BAND2 1k

* ----------------------------------------------------------------------------
* IBIAS from a PMOS mirror on VDD
* ----------------------------------------------------------------------------
* Self-cascoded, so the copy holds within about 0.2% over the pin voltage
* range. A long-channel pair here recovers over some 80 ns from the pin
* dropping at the enable edge, which the bias then follows.
iref     bias_ref  0         {ibias_nominal}
xpref    ref_mid   bias_ref  vdd_bench vdd_bench sky130_fd_pr__pfet_01v8     w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xprefc   bias_ref  bias_ref  ref_mid   vdd_bench sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xpout    out_mid   bias_ref  vdd_bench vdd_bench sky130_fd_pr__pfet_01v8     w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoutc   bias_out  bias_ref  out_mid   vdd_bench sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
vibias   bias_out  IBIAS    0

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias    vdd_bias 0 EN IBIAS VBN VBC bias_mirror
vvbnload VBN      vbn_load 0
iprobe   0        vbn_load dc 0 ac 1u
xbank    0 EN tail_bank vbn_load BAND0 BAND1 BAND2 band_bank

* TAIL follows the lower replica branch, so each leg sees that branch's bias
vtailmeas tail_bank tail_hold 0
etail     tail_hold 0 xbias.replica_mid 0 1

.control
set num_threads=1
* units of the band bank
let n_leg         = 2
let base_units    = 10
let ibias_nominal = 20u
save VDD VBN VBC EN IBIAS vbn_load xbias.kick xbias.replica i(vbiasvdd) i(vtailmeas) i(vibias) i(vvbnload)

* ----------------------------------------------------------------------------
* Enable, band steps and power-down
* ----------------------------------------------------------------------------
tran 10p 1100n 0 20p

* A failed measure keeps its old value, so every result starts at a sentinel.
let sentinel = -1e30
foreach name t_enable kick_fall kick_rise vbn_final vbc_final vbn_kick vbc_kick vbn_peak vbc_peak vbn_low vbc_low vbn_1mv vbn_halfmv vbc_1mv vbc_halfmv pin_v bench_a bias_a replica_v code0_a code1_a code2_a code4_a code0_ib code1_ib code2_ib code4_ib pd_vdd_a pd_tail_a pd_ibias_a
  let $name = sentinel
end

let half = 0.5 * v(vdd)[0]
meas tran t_enable  when v(en)=half rise=1
meas tran kick_fall when v(xbias.kick)=half fall=1 from=100n
meas tran kick_rise when v(xbias.kick)=half rise=1 from=kick_fall

* settled values with band code 0
meas tran vbn_final avg v(vbn)           from=220n to=258n
meas tran vbc_final avg v(vbc)           from=220n to=258n
meas tran pin_v     avg v(ibias)         from=220n to=258n
meas tran bench_a   avg i(vibias)        from=220n to=258n
meas tran bias_a    avg i(vbiasvdd)      from=220n to=258n
meas tran replica_v avg v(xbias.replica) from=220n to=258n

* kick end and what is left to settle
meas tran vbn_kick  find v(vbn) at=kick_rise
meas tran vbc_kick  find v(vbc) at=kick_rise
meas tran vbn_peak  max v(vbn) from=100n to=258n
meas tran vbc_peak  max v(vbc) from=100n to=258n
meas tran vbn_low   min v(vbn) from=kick_rise to=258n
meas tran vbc_low   min v(vbc) from=kick_rise to=258n

* last exit from each settling band
let vbn_error = abs(v(vbn) - vbn_final)
let vbc_error = abs(v(vbc) - vbc_final)
meas tran vbn_1mv    when vbn_error=1m   cross=last from=100n to=258n
meas tran vbn_halfmv when vbn_error=0.5m cross=last from=100n to=258n
meas tran vbc_1mv    when vbc_error=1m   cross=last from=100n to=258n
meas tran vbc_halfmv when vbc_error=0.5m cross=last from=100n to=258n

* tail current for band codes 0, 1, 2 and 4, negative into the bank
meas tran code0_a  avg i(vtailmeas) from=220n to=258n
meas tran code1_a  avg i(vtailmeas) from=320n to=358n
meas tran code2_a  avg i(vtailmeas) from=420n to=458n
meas tran code4_a  avg i(vtailmeas) from=520n to=558n
meas tran code0_ib avg i(vibias)    from=220n to=258n
meas tran code1_ib avg i(vibias)    from=320n to=358n
meas tran code2_ib avg i(vibias)    from=420n to=458n
meas tran code4_ib avg i(vibias)    from=520n to=558n

* power-down with every band switch on, last 200 ns
meas tran pd_vdd_a   avg i(vbiasvdd)  from=900n to=1100n
meas tran pd_tail_a  avg i(vtailmeas) from=900n to=1100n
meas tran pd_ibias_a avg i(vibias)    from=900n to=1100n

compose results values t_enable kick_fall kick_rise vbn_final vbc_final vbn_kick vbc_kick vbn_peak vbc_peak vbn_low vbc_low vbn_1mv vbn_halfmv vbc_1mv vbc_halfmv pin_v bench_a bias_a replica_v code0_a code1_a code2_a code4_a code0_ib code1_ib code2_ib code4_ib pd_vdd_a pd_tail_a pd_ibias_a
let failed = vecmin(results) lt -1e29
set measures_failed = $&failed

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if failed
  echo ERROR: a measure failed and kept its sentinel
  print results
else
  let kick_end_ns          = (kick_rise - t_enable) * 1e9
  let vbn_v                = vbn_final
  let vbc_v                = vbc_final
  let vbn_headroom_v       = v(vdd)[0] - vbn_final
  let vbn_residual_mv      = (vbn_final - vbn_kick) * 1e3
  let vbc_residual_mv      = (vbc_final - vbc_kick) * 1e3
  let vbn_undershoot_mv    = (vbn_final - vbn_low) * 1e3
  let vbc_undershoot_mv    = (vbc_final - vbc_low) * 1e3
  let vbn_overshoot_mv     = (vbn_peak - vbn_final) * 1e3
  let vbc_overshoot_mv     = (vbc_peak - vbc_final) * 1e3
  let vbn_settle_1mv_ns    = (vbn_1mv - t_enable) * 1e9
  let vbn_settle_halfmv_ns = (vbn_halfmv - t_enable) * 1e9
  let vbc_settle_1mv_ns    = (vbc_1mv - t_enable) * 1e9
  let vbc_settle_halfmv_ns = (vbc_halfmv - t_enable) * 1e9
  let ibias_pin_v          = pin_v
  let ibias_headroom_v     = v(vdd)[0] - pin_v
  let ibias_error_pct      = (bench_a / ibias_nominal - 1) * 100
  let replica_drain_v      = replica_v
  let bias_current_ua      = abs(bias_a) * 1e6
  let base_leg_ratio       = -code0_a / (base_units * n_leg * code0_ib)
  let leg1_ratio           = (code0_a - code1_a) / (n_leg * 0.5 * (code1_ib + code0_ib))
  let leg2_ratio           = (code0_a - code2_a) / (2 * n_leg * 0.5 * (code2_ib + code0_ib))
  let leg4_ratio           = (code0_a - code4_a) / (4 * n_leg * 0.5 * (code4_ib + code0_ib))
  let powerdown_bias_na    = abs(pd_vdd_a) * 1e9
  let powerdown_bank_na    = abs(pd_tail_a) * 1e9
  let powerdown_ibias_na   = abs(pd_ibias_a) * 1e9
  let powerdown_ua         = (abs(pd_vdd_a) + abs(pd_tail_a) + abs(pd_ibias_a)) * 1e6
  print kick_end_ns vbn_v vbc_v vbn_headroom_v
  print vbn_residual_mv vbc_residual_mv vbn_undershoot_mv vbc_undershoot_mv vbn_overshoot_mv vbc_overshoot_mv
  print vbn_settle_1mv_ns vbn_settle_halfmv_ns vbc_settle_1mv_ns vbc_settle_halfmv_ns
  print ibias_pin_v ibias_headroom_v ibias_error_pct replica_drain_v bias_current_ua
  print base_leg_ratio leg1_ratio leg2_ratio leg4_ratio
  print powerdown_ua powerdown_bias_na powerdown_bank_na powerdown_ibias_na
end

* ----------------------------------------------------------------------------
* Capacitance on VBN
* ----------------------------------------------------------------------------
* A 1 uA probe at 100 MHz at the operating point, where every DC value gives
* EN high and band code 7. The load side is read through the ammeter between
* the bias output and the load, the whole node from the probe voltage.
op
ac lin 1 100meg 100meg
let omega   = 2 * pi * 100e6
let load_y  = (1u + i(vvbnload)) / v(vbn_load)
let total_y = 1u / v(vbn_load)
if $measures_failed = 0
  let vbn_load_pf  = imag(load_y) / omega * 1e12
  let vbn_total_pf = imag(total_y) / omega * 1e12
  print vbn_load_pf vbn_total_pf
end
.endc
.end
