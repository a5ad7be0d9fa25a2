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

# ----------------------------------------------------------------------------
# Wake-up with a known 1% settle
# ----------------------------------------------------------------------------
# The frequency starts 20% high and decays with a 20 ns time constant, so the
# ten-period mean enters 1% near 63 ns after the enable edge.
[wakeup]
t_enable_ns   = 10
t_stop_ns     = 610
delay_ns      = 1.5
final_ghz     = 2.45
offset        = 0.2
tau_ns        = 20
duty          = 0.45
low           = 0.02
high          = 0.98
edge          = 0.2
samples       = 24
band          = 3
kick_ns       = 8
vbn_final     = 0.72
vbn_tau_ns    = 5
vbn_ripple_mhz = 50
tap_low       = 0.55
tap_high      = 1.75
tail_mean     = 0.42
tail_ripple   = 0.012
cut_share     = 0.45

# ----------------------------------------------------------------------------
# Tuning ramps
# ----------------------------------------------------------------------------
# Each band follows f = a + b*v + d*tanh((v - v0)/s), so the slope peaks at v0
# with b + d/s. Rows are [a, b, d, v0] for bands 0 to 7.
[tuning]
t_enable_ns   = 2
t_first_ns    = 20
t_hold_ns     = 4
t_ramp_ns     = 100
t_back_ns     = 4
v_lo          = 0.15
v_hi          = 1.65
delay_ns      = 0.5
samples       = 24
grow_ns       = 3
kick_ns       = 6
s             = 0.2
tail_base     = 0.30
tail_step     = 0.04
tail_ripple   = 0.01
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

# Every band above 2.55 GHz, so band 0 comes nearest.
[tuning.above_ism]
shift_ghz = 1.1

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
t_window_ns = 8
v_lo        = 0.2
v_hi        = 1.6

[edges.worst_first]
f_low  = [1.550, 1.780, 1.960, 2.180, 2.420, 2.690, 2.990, 3.320]
f_high = [1.800, 2.080, 2.310, 2.570, 2.860, 3.170, 3.520, 3.900]

[edges.worst_last]
f_low  = [1.550, 1.740, 1.960, 2.180, 2.420, 2.690, 2.990, 3.420]
f_high = [1.850, 2.080, 2.310, 2.570, 2.860, 3.170, 3.520, 3.900]

[edges.gap]
f_low  = [1.550, 1.740, 2.120, 2.180, 2.420, 2.690, 2.990, 3.320]
f_high = [1.850, 2.080, 2.310, 2.570, 2.860, 3.170, 3.520, 3.900]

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

[powerdown]
t_off_ns     = 100
t_stop_ns    = 1000
t_average_ns = 200
run_ma       = 1.1
tau_ns       = 10
leak_high_ua = 0.8
leak_low_ua  = 0.5
