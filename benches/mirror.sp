mirror bias_mirror and band_bank, unit ratios, kick and power-down
* ============================================================================
* mirror.sp   bias mirror and band bank testbench
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
vdd   VDD   0 {vdd}
vtail TAIL  0 0.4

* enable high from 100 to 450 ns, bands all on
ven    en_source    0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd} 450n {vdd} 450.1n 0)
vband0 band0_source 0 dc {vdd} pwl(0 {vdd})
vband1 band1_source 0 dc {vdd} pwl(0 {vdd})
vband2 band2_source 0 dc {vdd} pwl(0 {vdd})
ren    en_source    EN    1k
rband0 band0_source BAND0 1k
rband1 band1_source BAND1 1k
rband2 band2_source BAND2 1k

* IBIAS from a PMOS mirror on its own supply
vbias   bias_supply 0 {vdd}
iref    bias_ref    0 20u
xpref   bias_ref    bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xpout   bias_out    bias_ref bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
vibias  bias_out    IBIAS 0

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias VDD 0 EN IBIAS VBN VBC bias_mirror
xbank 0 EN TAIL VBN VBC BAND0 BAND1 BAND2 band_bank

.control
set num_threads=1
save VDD EN VBN VBC IBIAS xbias.kick i(vdd) i(vtail) i(vibias)
save @m.xbank.xunit1.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit1.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit2.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit2.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit3.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit3.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit4.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit4.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit5.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit5.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit6.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit6.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit7.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit7.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit8.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit8.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit9.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit9.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit10.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit11.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit12.xca.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit10.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit11.xcb.msky130_fd_pr__nfet_01v8[id]
save @m.xbank.xunit12.xcb.msky130_fd_pr__nfet_01v8[id]

* ----------------------------------------------------------------------------
* Enable and disable transient
* ----------------------------------------------------------------------------
tran 20p 1000n 0 100p
let unit1 = @m.xbank.xunit1.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit1.xcb.msky130_fd_pr__nfet_01v8[id]
let unit2 = @m.xbank.xunit2.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit2.xcb.msky130_fd_pr__nfet_01v8[id]
let unit3 = @m.xbank.xunit3.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit3.xcb.msky130_fd_pr__nfet_01v8[id]
let unit4 = @m.xbank.xunit4.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit4.xcb.msky130_fd_pr__nfet_01v8[id]
let unit5 = @m.xbank.xunit5.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit5.xcb.msky130_fd_pr__nfet_01v8[id]
let unit6 = @m.xbank.xunit6.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit6.xcb.msky130_fd_pr__nfet_01v8[id]
let unit7 = @m.xbank.xunit7.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit7.xcb.msky130_fd_pr__nfet_01v8[id]
let unit8 = @m.xbank.xunit8.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit8.xcb.msky130_fd_pr__nfet_01v8[id]
let unit9 = @m.xbank.xunit9.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit9.xcb.msky130_fd_pr__nfet_01v8[id]
let unit10 = @m.xbank.xunit10.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit10.xcb.msky130_fd_pr__nfet_01v8[id]
let unit11 = @m.xbank.xunit11.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit11.xcb.msky130_fd_pr__nfet_01v8[id]
let unit12 = @m.xbank.xunit12.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit12.xcb.msky130_fd_pr__nfet_01v8[id]

* sentinels, since a failed measure keeps its old value
foreach name t_enable t_disable kick_fall kick_rise vbn_v vbc_v ibias_a supply_a ibias_pin_v pd_supply_a pd_tail_a pd_ibias_a vbn_last vbc_last
  let $name = -1e30
end

* edges and kick
let half_supply = 0.5 * v(vdd)[0]
meas tran t_enable  when v(en)=half_supply rise=1
meas tran t_disable when v(en)=half_supply fall=1
meas tran kick_fall when v(xbias.kick)=half_supply fall=1 td=100n
meas tran kick_rise when v(xbias.kick)=half_supply rise=1 td=100n

* settled values
meas tran vbn_v    avg v(vbn)     from=410n to=450n
meas tran vbc_v    avg v(vbc)     from=410n to=450n
meas tran ibias_a  avg i(vibias)  from=410n to=450n
meas tran supply_a avg i(vdd)     from=410n to=450n
meas tran ibias_pin_v avg v(ibias) from=410n to=450n

* power-down, last 200 ns of the record
meas tran pd_supply_a avg i(vdd)    from=800n to=1000n
meas tran pd_tail_a   avg i(vtail)  from=800n to=1000n
meas tran pd_ibias_a  avg i(vibias) from=800n to=1000n

* last exit from the 0.5 mV band
let vbn_error = abs(v(vbn) - vbn_v)
let vbc_error = abs(v(vbc) - vbc_v)
meas tran vbn_last when vbn_error=0.5m cross=last from=100n to=450n
meas tran vbc_last when vbc_error=0.5m cross=last from=100n to=450n

compose measured values t_enable t_disable kick_fall kick_rise vbn_v vbc_v ibias_a supply_a ibias_pin_v pd_supply_a pd_tail_a pd_ibias_a vbn_last vbc_last
let failed = vecmin(measured) lt -1e29
if failed
  echo ERROR: a measure failed and kept its sentinel
  print measured
end

* figures, unit currents just before the falling edge
let settled = mean(time lt 449n) * length(time) - 1
let unit1_ratio = unit1[settled] / (2*ibias_a)
let unit2_ratio = unit2[settled] / (2*ibias_a)
let unit3_ratio = unit3[settled] / (2*ibias_a)
let unit4_ratio = unit4[settled] / (2*ibias_a)
let unit5_ratio = unit5[settled] / (2*ibias_a)
let unit6_ratio = unit6[settled] / (2*ibias_a)
let unit7_ratio = unit7[settled] / (2*ibias_a)
let unit8_ratio = unit8[settled] / (2*ibias_a)
let unit9_ratio = unit9[settled] / (2*ibias_a)
let unit10_ratio = unit10[settled] / (2*ibias_a)
let unit11_ratio = unit11[settled] / (2*ibias_a)
let unit12_ratio = unit12[settled] / (2*ibias_a)
compose ratios values unit1_ratio unit2_ratio unit3_ratio unit4_ratio unit5_ratio unit6_ratio unit7_ratio unit8_ratio unit9_ratio unit10_ratio unit11_ratio unit12_ratio
let unit_ratio_min = vecmin(ratios)
let unit_ratio_max = vecmax(ratios)
let ibias_ua       = ibias_a * 1e6
let bias_ua        = -supply_a * 1e6
let kick_end_ns    = (kick_rise - t_enable) * 1e9
let vbn_settle_ns  = (vbn_last - t_enable) * 1e9
let vbc_settle_ns  = (vbc_last - t_enable) * 1e9
let powerdown_bias_na = abs(pd_supply_a) * 1e9
let powerdown_bank_na = abs(pd_tail_a) * 1e9
let powerdown_na   = powerdown_bias_na + powerdown_bank_na
let ibias_pd_na    = abs(pd_ibias_a) * 1e9
if failed = 0
  print unit1_ratio unit2_ratio unit3_ratio unit4_ratio unit5_ratio unit6_ratio unit7_ratio unit8_ratio unit9_ratio unit10_ratio unit11_ratio unit12_ratio
  print unit_ratio_min unit_ratio_max
  print vbn_v vbc_v ibias_ua bias_ua
  print kick_end_ns vbn_settle_ns vbc_settle_ns
  print powerdown_na powerdown_bias_na powerdown_bank_na ibias_pd_na
end

* ----------------------------------------------------------------------------
* TAIL from 0.25 to 1.0 V, enabled
* ----------------------------------------------------------------------------
set vbn_tran = $&vbn_v
dc vtail 0.25 1.0 0.05
let unit1 = @m.xbank.xunit1.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit1.xcb.msky130_fd_pr__nfet_01v8[id]
let unit2 = @m.xbank.xunit2.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit2.xcb.msky130_fd_pr__nfet_01v8[id]
let unit3 = @m.xbank.xunit3.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit3.xcb.msky130_fd_pr__nfet_01v8[id]
let unit4 = @m.xbank.xunit4.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit4.xcb.msky130_fd_pr__nfet_01v8[id]
let unit5 = @m.xbank.xunit5.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit5.xcb.msky130_fd_pr__nfet_01v8[id]
let unit6 = @m.xbank.xunit6.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit6.xcb.msky130_fd_pr__nfet_01v8[id]
let unit7 = @m.xbank.xunit7.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit7.xcb.msky130_fd_pr__nfet_01v8[id]
let unit8 = @m.xbank.xunit8.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit8.xcb.msky130_fd_pr__nfet_01v8[id]
let unit9 = @m.xbank.xunit9.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit9.xcb.msky130_fd_pr__nfet_01v8[id]
let unit10 = @m.xbank.xunit10.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit10.xcb.msky130_fd_pr__nfet_01v8[id]
let unit11 = @m.xbank.xunit11.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit11.xcb.msky130_fd_pr__nfet_01v8[id]
let unit12 = @m.xbank.xunit12.xca.msky130_fd_pr__nfet_01v8[id] + @m.xbank.xunit12.xcb.msky130_fd_pr__nfet_01v8[id]
compose low  values unit1[0]/(2*i(vibias)[0]) unit2[0]/(2*i(vibias)[0]) unit3[0]/(2*i(vibias)[0]) unit4[0]/(2*i(vibias)[0]) unit5[0]/(2*i(vibias)[0]) unit6[0]/(2*i(vibias)[0]) unit7[0]/(2*i(vibias)[0]) unit8[0]/(2*i(vibias)[0]) unit9[0]/(2*i(vibias)[0]) unit10[0]/(2*i(vibias)[0]) unit11[0]/(2*i(vibias)[0]) unit12[0]/(2*i(vibias)[0])
compose high values unit1[15]/(2*i(vibias)[15]) unit2[15]/(2*i(vibias)[15]) unit3[15]/(2*i(vibias)[15]) unit4[15]/(2*i(vibias)[15]) unit5[15]/(2*i(vibias)[15]) unit6[15]/(2*i(vibias)[15]) unit7[15]/(2*i(vibias)[15]) unit8[15]/(2*i(vibias)[15]) unit9[15]/(2*i(vibias)[15]) unit10[15]/(2*i(vibias)[15]) unit11[15]/(2*i(vibias)[15]) unit12[15]/(2*i(vibias)[15])
let tail_low_ratio_min  = vecmin(low)
let tail_low_ratio_max  = vecmax(low)
let tail_high_ratio_min = vecmin(high)
let tail_high_ratio_max = vecmax(high)

* the sweep must land on the transient's operating point
let dc_vbn_error_mv = abs(v(vbn)[3] - $vbn_tran) * 1e3
if dc_vbn_error_mv > 1
  echo ERROR: DC operating point differs from the transient by $&dc_vbn_error_mv mV
else
  print tail_low_ratio_min tail_low_ratio_max tail_high_ratio_min tail_high_ratio_max
end
.endc
.end

