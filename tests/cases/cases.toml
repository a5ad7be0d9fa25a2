# ============================================================================
# cases.toml   synthetic bench records with known answers
# ============================================================================
# Times are in ns, frequencies in GHz and voltages in V. synth.py builds the
# records and decks from these tables at test time.

vdd = 1.8

# ----------------------------------------------------------------------------
# Plain tones
# ----------------------------------------------------------------------------
[tone]
frequencies_ghz   = [2.4, 1.7]
duration_ns       = 40
samples_per_cycle = 12
square_duty       = 0.3
square_edge       = 0.2
square_samples    = 24

# A trapezoid whose edges take 45% of the period each, with seeded noise of
# 100 mV on every sample, so a plain crossing finds several per edge.
[slow_edge]
frequency_ghz = 2.4
duration_ns   = 40
edge          = 0.45
samples       = 96
noise         = 0.1
seed          = 21

# ----------------------------------------------------------------------------
# Wake-up with a known 1% settle
# ----------------------------------------------------------------------------
# The ring runs from t_run to t_off, is held in power-down until t_enable,
# then starts 20% fast and decays with a 20 ns time constant, so the
# ten-period mean enters 1% near 63 ns after the enable edge.
[wakeup]
t_run_ns      = 2
t_off_ns      = 40
t_enable_ns   = 1040
t_stop_ns     = 1640
delay_ns      = 1.5
final_ghz     = 2.45
offset        = 0.2
tau_ns        = 20
duty          = 0.45
low           = 0.02
high          = 0.98
edge          = 0.2
samples       = 16
band          = 3
kick_ns       = 8
vbn_final     = 0.72
vbn_tau_ns    = 5
vbn_ripple_mv = 0.2
vbc_final     = 0.95
vbc_ripple_mv = 1.5
vcn_level     = 1.1
vcn_ripple_mv = 40
vcp_level     = 0.4
vcp_ripple_mv = 12
tap_low       = 0.55
tap_high      = 1.75
tail_mean     = 0.42
tail_ripple   = 0.012
cut_share     = 0.45
stop_share    = 0.93

# Overshoot on a short swing: OUT settles at 0.020 and 1.794 V at mid-phase
# but peaks at -0.050 and 1.904 V after each edge, which reads 108.6% from
# the extremes and 98.6% from the settled levels.
[wakeup.overshoot]
low_volts        = 0.020
high_volts       = 1.794
undershoot_volts = -0.050
overshoot_volts  = 1.904
decay_cycles     = 0.02

# ----------------------------------------------------------------------------
# Tuning steps
# ----------------------------------------------------------------------------
# Each band follows f = a + b*v + d*tanh((v - v0)/s), so the slope peaks at
# v0 with b + d/s. Rows are [a, b, d, v0] for bands 0 to 7. The frequency
# settles after every step with tau_ns.
[tuning]
t_enable_ns      = 1000
t_first_ns       = 1010
t_settle_ns      = 2
t_window_ns      = 5
t_fine_enable_ns = 2
t_fine_first_ns  = 12
t_fine_settle_ns = 1.5
t_fine_window_ns = 4
v_lo             = 0.2
v_hi             = 1.6
v_coarse         = 0.2
v_fine           = 0.025
f_fine_low_ghz   = 2.28
f_fine_high_ghz  = 2.62
tau_ns           = 0.25
delay_ns         = 0.5
grow_ns          = 3
kick_ns          = 6
samples          = 8
s                = 0.2
tail_base        = 0.62
tail_step        = -0.03
tail_vctrl       = 0.05
tail_ripple      = 0.04
vbn              = 1.30
vth              = 0.48
bands = [
    [1.625, 0.25, 0.12, 0.9],
    [1.775, 0.25, 0.12, 0.9],
    [2.045, 0.25, 0.12, 0.9],
    [2.225, 0.25, 0.12, 0.9],
    [2.435, 0.25, 0.12, 0.9],
    [2.705, 0.25, 0.12, 0.9],
    [3.025, 0.25, 0.12, 0.9],
    [3.375, 0.25, 0.12, 0.9],
]

# Steepest band early (band 1) and late (band 6), with unequal peaks.
[tuning.steep_early]
band = 1
law  = [2.045, 0.25, 0.30, 1.3]

[tuning.steep_late]
band = 6
law  = [2.105, 0.25, 0.25, 1.1]

# Band 4 falls at 1.5 GHz/V where it crosses 2.45 GHz.
[tuning.falling]
band = 4
law  = [2.45, 0.0, -0.30, 0.9]

# Every band above 2.62 GHz, so none lies in the ISM band.
[tuning.above_ism]
shift_ghz = 1.1

# The frequency settles ten times slower than the read windows allow.
[tuning.slow]
tau_ns = 2.5

# TAIL rises with the band code, so band 7 has the least linear margin.
[tuning.margin_late]
tail_base  = 0.40
tail_step  = 0.03
tail_vctrl = -0.05

# ----------------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------------
# Frequencies at VCTRL 0.2 V and 1.6 V. The worst overlap is pair 0 in the
# first table and pair 6 in the second, and the gap table breaks the chain
# between bands 1 and 2.
[edges]
t_enable_ns = 2
t_first_ns  = 20
t_step_ns   = 12
t_settle_ns = 4
v_lo        = 0.2
v_hi        = 1.6
tau_ns      = 0.3
slow_tau_ns = 3
stall_ghz   = 6.1
stall_mv    = 1

[edges.worst_first]
f_low  = [1.550, 1.780, 1.960, 2.180, 2.420, 2.690, 2.990, 3.320]
f_high = [1.800, 2.080, 2.310, 2.570, 2.860, 3.170, 3.520, 3.900]

[edges.worst_last]
f_low  = [1.550, 1.740, 1.960, 2.180, 2.420, 2.690, 2.990, 3.420]
f_high = [1.850, 2.080, 2.310, 2.570, 2.860, 3.170, 3.520, 3.900]

[edges.gap]
f_low  = [1.550, 1.740, 2.120, 2.180, 2.420, 2.690, 2.990, 3.320]
f_high = [1.850, 2.080, 2.310, 2.570, 2.860, 3.170, 3.520, 3.900]

# Bands 2 and 3 are out of code order and share only 2.30 to 2.35 GHz, and
# no band reaches 2.05 to 2.10 GHz. In code order the pair would read 21%.
[edges.out_of_order]
f_low  = [1.600, 1.850, 2.300, 2.100, 2.550, 2.800, 3.050, 3.300]
f_high = [1.900, 2.050, 2.600, 2.350, 2.850, 3.100, 3.350, 3.650]

# No band reaches 2.44 to 2.47 GHz, so no chain holds 2.45 GHz.
[edges.hole_at_channel]
f_low  = [1.600, 1.850, 2.050, 2.200, 2.470, 2.700, 2.950, 3.200]
f_high = [1.900, 2.100, 2.250, 2.440, 2.750, 3.000, 3.250, 3.500]

# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------
[power]
t_enable_ns = 5
t_stop_ns   = 60
periods     = 100
final_ghz   = 2.45
current_ma  = 1.2
ripple_ma   = 0.3
idle_ma     = 0.05
band        = 4
vctrl       = 0.83
off_ghz     = [2.43, 2.47]
near_ghz    = [2.441, 2.459]

[powerdown]
t_off_ns     = 100
t_stop_ns    = 1000
t_average_ns = 200
run_ma       = 1.1
tau_ns       = 10
leak_high_ua = 0.8
leak_low_ua  = 0.5
