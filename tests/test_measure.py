# ============================================================================
# test_measure.py   known-answer and bad-input tests of measure.py
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synth
from rebandring import measure
from rebandring.measure import DeckError, RecordError

ROOT = Path(__file__).resolve().parent.parent
NS   = synth.NS
GHZ  = synth.GHZ
VDD  = synth.VDD


def close(value, expected, share):
    return abs(value / expected - 1.0) <= share


def hysteresis_edges(time, out):
    vdd = np.full(time.size, VDD)
    return measure.output_edges({"time": time, "out": out, "vdd": vdd})


# ============================================================================
# Edges, periods and duty
# ============================================================================
@pytest.mark.parametrize("frequency_ghz", synth.CASES["tone"]["frequencies_ghz"])
@pytest.mark.parametrize("shape", ["sine", "square"])
def test_tone_frequency(frequency_ghz, shape):
    frequency = frequency_ghz * GHZ
    time, out = synth.tone(frequency, shape, duty=0.5)
    rising, _ = hysteresis_edges(time, out)

    assert rising.size == pytest.approx(frequency * time[-1], abs=1.0)
    assert close(measure.span_frequency(rising, 0, time[-1], 20), frequency, 1e-3)
    _, per_period = measure.period_frequencies(rising)
    assert np.all(np.abs(per_period / frequency - 1) < 5e-3)
    _, means = measure.running_mean_frequency(rising)
    assert np.all(np.abs(means / frequency - 1) < 1e-3)


@pytest.mark.parametrize("frequency_ghz", synth.CASES["tone"]["frequencies_ghz"])
def test_square_duty(frequency_ghz):
    frequency = frequency_ghz * GHZ
    duty = synth.CASES["tone"]["square_duty"]
    time, out = synth.tone(frequency, "square", duty)
    rising, falling = hysteresis_edges(time, out)

    assert measure.duty_pct(rising, falling) == pytest.approx(100 * duty, abs=0.2)


def test_inverted_output_swaps_edges():
    frequency = 2.4 * GHZ
    duty = synth.CASES["tone"]["square_duty"]
    edge = synth.CASES["tone"]["square_edge"]
    time, out = synth.tone(frequency, "square", duty, invert=True)
    rising, falling = hysteresis_edges(time, out)

    # rising edges of the inverted wave are the falling edges of the original
    expected = (np.arange(rising.size) + duty + edge / 2) / frequency
    assert np.max(np.abs(rising - expected)) < 1e-12
    assert falling[0] == pytest.approx(edge / 2 / frequency, abs=1e-12)
    assert measure.duty_pct(rising, falling) == pytest.approx(100 * (1 - duty), abs=0.2)


def test_noise_on_slow_edge_counts_once():
    case = synth.CASES["slow_edge"]
    frequency = case["frequency_ghz"] * GHZ
    time, out = synth.slow_noisy_edge()
    rising, falling = hysteresis_edges(time, out)
    plain = measure.rising_crossings(time, out, VDD / 2)

    # the case is only a test if a plain crossing is fooled by it
    assert plain.size > 1.5 * frequency * time[-1]
    assert rising.size == pytest.approx(frequency * time[-1], abs=1.0)
    assert close(measure.span_frequency(rising, 0, time[-1], 20), frequency, 2e-3)
    assert measure.duty_pct(rising, falling) == pytest.approx(50.0, abs=1.0)


def test_stalled_output_has_no_crossings():
    time = np.linspace(0, 20 * NS, 20001)
    out = VDD / 2 + 1e-3 * np.sin(2 * np.pi * synth.CASES["edges"]["stall_ghz"] * GHZ * time)
    rising, falling = hysteresis_edges(time, out)

    assert measure.rising_crossings(time, out, VDD / 2).size > 100
    assert rising.size == 0 and falling.size == 0
    with pytest.raises(RecordError, match="0 periods"):
        measure.window_frequency(rising, 0, 20 * NS, "stalled")


def test_running_mean_is_average_frequency():
    periods = np.tile([0.3 * NS, 0.5 * NS], 20)
    rising = np.concatenate(([0.0], np.cumsum(periods)))
    midpoints, frequency = measure.period_frequencies(rising)
    ends, means = measure.running_mean_frequency(rising)

    assert midpoints[0] == pytest.approx(0.15 * NS)
    assert frequency[:2] == pytest.approx([1 / (0.3 * NS), 1 / (0.5 * NS)])
    assert ends[0] == pytest.approx(4.0 * NS)
    assert means == pytest.approx(np.full(means.size, 2.5 * GHZ))


def test_start_up_and_swing():
    time = np.linspace(0, 20 * NS, 8001)
    frequency = 1.0 * GHZ
    amplitude = np.clip((time - 2 * NS) / (8 * NS), 0, 1)
    out = VDD * synth.sine(frequency * time, amplitude)
    vdd = np.full(time.size, VDD)
    rising, falling = hysteresis_edges(time, out)

    # the first cycle that passes 10% and 90% of VDD has its peak past 8.4 ns
    assert measure.start_time(time, out, vdd, rising, 1 * NS) == pytest.approx(8.25 * NS, abs=1e-11)

    # The middle half of each phase of a full sine spans 45 degrees either
    # side of its peak, whose median lies 22.5 degrees off the peak.
    expected = 100 * np.cos(np.pi / 8)
    assert measure.swing_pct(time, out, vdd, rising, falling, 12 * NS, 20 * NS) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("start_ns, stop_ns, message", [
    (5, 35, None),
    (5, 45, "stops"),
    (39.3, 80, "does not swing"),
])
def test_check_running(start_ns, stop_ns, message):
    rising = np.arange(0, 40, 0.4) * NS
    if message is None:
        measure.check_running(rising, start_ns * NS, stop_ns * NS, "span")
    else:
        with pytest.raises(RecordError, match=message):
            measure.check_running(rising, start_ns * NS, stop_ns * NS, "span")


@pytest.mark.parametrize("change, settled", [(0.0008, True), (-0.0008, True), (0.0015, False), (-0.0015, False)])
def test_window_halves(change, settled):
    first = np.arange(0, 10, 0.4) * NS
    second = first[-1] + np.arange(1, 26) * 0.4 * NS / (1 + change)
    rising = np.concatenate((first, second))
    if settled:
        assert close(measure.window_frequency(rising, 0.1 * NS, 20 * NS, "w"), 2.5 * GHZ, 2e-3)
    else:
        with pytest.raises(RecordError, match="not settled"):
            measure.window_frequency(rising, 0.1 * NS, 20 * NS, "w")


# ============================================================================
# Tuning law
# ============================================================================
def tuning_figures(tmp_path, variant=None):
    deck = synth.write_tuning(tmp_path, variant)
    return measure.measure("tuning", deck, tmp_path)


def test_tuning_figures(tmp_path):
    figures = tuning_figures(tmp_path)
    case = synth.CASES["tuning"]
    laws = synth.band_laws()
    pairs = synth.step_pairs()
    ism = synth.ism_pairs()

    assert figures["kvco_max_ghz_per_v"] == pytest.approx(ism[:, 5].max() / GHZ, rel=2e-3)
    assert figures["kvco_ism_windows"] == len(ism)
    assert figures["kvco_falling_windows"] == 0
    assert figures["kvco_fine_steps"] == np.sum(synth.tuning_plan()[:, 0] == 1)
    for band, law in enumerate(laws):
        rows = pairs[pairs[:, 0] == band]
        steepest = rows[np.argmax(rows[:, 5])]
        assert figures[f"kvco_peak_b{band}_ghz_per_v"] == pytest.approx(steepest[5] / GHZ, rel=2e-3)
        assert figures[f"kvco_peak_vctrl_b{band}"] == pytest.approx(0.5 * (steepest[1] + steepest[2]), abs=1e-6)
        assert close(figures[f"f_low_b{band}_ghz"], synth.law_frequency(law, 0.2) / GHZ, 2e-4)
        assert close(figures[f"f_high_b{band}_ghz"], synth.law_frequency(law, 1.6) / GHZ, 2e-4)

        # TAIL rises with VCTRL here, so its peak is at 1.6 V
        peak = synth.tail_level(case, band, 1.6) + case["tail_ripple"]
        assert figures[f"tail_peak_b{band}"] == pytest.approx(peak, abs=2e-3)
        assert figures[f"vbn_b{band}"] == pytest.approx(case["vbn"], abs=1e-6)
        margin = case["vbn"] - case["vth"] - peak
        assert figures[f"vbn_minus_vth_minus_tail_b{band}"] == pytest.approx(margin, abs=2e-3)
    assert figures["vth_leg"] == pytest.approx(case["vth"], abs=1e-6)

    # amplitude reaches 80% grow_ns*ln(5) after the oscillation begins
    grow = case["delay_ns"] + case["grow_ns"] * np.log(5)
    period = GHZ / synth.law_frequency(laws[0], 0.2)
    assert grow <= figures["start_ns"] <= grow + 2 * period
    assert figures["kick_end_ns"] == pytest.approx(case["kick_ns"] + 0.1, abs=0.01)


@pytest.mark.parametrize("variant", ["steep_early", "steep_late"])
def test_tuning_picks_steepest_band(tmp_path, variant):
    figures = tuning_figures(tmp_path, variant)
    band = synth.CASES["tuning"][variant]["band"]
    ism = synth.ism_pairs(variant)
    steepest = ism[np.argmax(ism[:, 5])]
    others = synth.ism_pairs()

    assert steepest[0] == band
    assert steepest[5] > 1.5 * others[:, 5].max()
    assert figures["kvco_max_ghz_per_v"] == pytest.approx(steepest[5] / GHZ, rel=2e-3)
    assert figures[f"kvco_peak_b{band}_ghz_per_v"] == pytest.approx(steepest[5] / GHZ, rel=2e-3)


@pytest.mark.parametrize("variant, worst", [(None, 0), ("margin_late", 7)])
def test_tuning_least_linear_margin(tmp_path, variant, worst):
    figures = tuning_figures(tmp_path, variant)
    case = synth.tuning_case(variant)
    margins = [figures[f"vbn_minus_vth_minus_tail_b{band}"] for band in range(8)]
    vctrl = 1.6 if case["tail_vctrl"] > 0 else 0.2
    peak = synth.tail_level(case, worst, vctrl) + case["tail_ripple"]

    assert int(np.argmin(margins)) == worst
    assert figures["vbn_minus_vth_minus_tail_min"] == pytest.approx(case["vbn"] - case["vth"] - peak, abs=2e-3)


def test_tuning_falling_law_leaves_kvco_out(tmp_path):
    figures = tuning_figures(tmp_path, "falling")
    ism = synth.ism_pairs("falling")
    falling = ism[ism[:, 5] < 0]

    assert len(falling) > 0 and set(falling[:, 0]) == {4}
    assert "kvco_max_ghz_per_v" not in figures
    assert figures["kvco_falling_windows"] == len(falling)
    assert figures["kvco_ism_windows"] == len(ism)
    assert "start_ns" in figures
    assert len(figures.notes) == 1 and "band 4" in figures.notes[0]
    assert f"({falling[:, 5].min() / GHZ:.3g} GHz/V)" in figures.notes[0]


def test_tuning_with_no_band_in_ism_leaves_kvco_out(tmp_path):
    figures = tuning_figures(tmp_path, "above_ism")

    assert len(synth.ism_pairs("above_ism")) == 0
    assert "kvco_max_ghz_per_v" not in figures
    assert figures["kvco_ism_windows"] == 0
    assert figures["kvco_fine_steps"] == 0
    assert "start_ns" in figures and "f_low_b0_ghz" in figures
    assert "no band" in figures.notes[0]


def test_tuning_step_read_before_it_settles_raises(tmp_path):
    deck = synth.write_tuning(tmp_path, "slow")
    with pytest.raises(RecordError, match="not settled"):
        measure.measure("tuning", deck, tmp_path)


def test_tuning_without_band_7_raises(tmp_path):
    deck = synth.write_tuning(tmp_path, missing_band=7)
    with pytest.raises(RecordError, match="band 7"):
        measure.measure("tuning", deck, tmp_path)


def test_tuning_cut_before_band_7_raises(tmp_path):
    plan = synth.tuning_plan()
    first_of_band_7 = plan[(plan[:, 0] == 0) & (plan[:, 1] == 7), 3].min()
    deck = synth.write_tuning(tmp_path, stop=first_of_band_7)
    with pytest.raises(RecordError, match="before the intended stop"):
        measure.measure("tuning", deck, tmp_path)


def drop_step(band, vctrl, passing):
    def change(records):
        lines = records["tuning_steps"].splitlines(keepends=True)
        kept = [line for line in lines[1:]
                if not (float(line.split()[1]) == passing and float(line.split()[2]) == band
                        and abs(float(line.split()[3]) - vctrl) < 1e-6)]
        assert len(kept) == len(lines) - 2
        return dict(records, tuning_steps=lines[0] + "".join(kept))
    return change


@pytest.mark.parametrize("band, vctrl, passing, message", [
    (5, 1.0, 0, "band 5 lacks its coarse step at 1 V"),
    (4, 0.4, 1, "band 4: steps at 0.375 and 0.425 V are 50 mV apart"),
])
def test_tuning_missing_step_raises(tmp_path, band, vctrl, passing, message):
    deck = synth.write_tuning(tmp_path, change=drop_step(band, vctrl, passing))
    with pytest.raises(RecordError, match=message):
        measure.measure("tuning", deck, tmp_path)


@pytest.mark.parametrize("name, value, message", [
    ("v_fine", "50m", "v_fine"), ("v_hi", "1.65", "v_hi"), ("t_enable", "500n", "power-down"),
])
def test_tuning_off_range_steps_raise(tmp_path, name, value, message):
    params = dict(synth.tuning_params(), **{name: value})
    deck = synth.write_tuning(tmp_path, params=params)
    with pytest.raises(DeckError, match=message):
        measure.measure("tuning", deck, tmp_path)


def test_spacing_rule():
    vctrl = np.array([0.2, 0.4, 0.425, 0.45, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6])
    frequency = 1.85 * GHZ + 0.25 * GHZ * vctrl
    measure.check_spacing(0, vctrl, frequency)

    # 2.3 GHz is reached between 1.4 and 1.6 V, where the steps are 0.2 V apart
    with pytest.raises(RecordError, match="200 mV apart"):
        measure.check_spacing(0, vctrl, frequency + 0.05 * GHZ)
    with pytest.raises(RecordError, match="0.2 to 1.6 V"):
        measure.check_spacing(0, vctrl[:-1], frequency[:-1])


# ============================================================================
# Band chain
# ============================================================================
def joint_overlaps(table):
    """Overlap of bands in frequency order, from each pair's own ends."""
    low = np.minimum(table["f_low"], table["f_high"])
    high = np.maximum(table["f_low"], table["f_high"])
    order = np.argsort(low)
    return [100 * (high[a] - low[b]) / ((high[a] + low[b]) / 2) for a, b in zip(order[:-1], order[1:])]


@pytest.mark.parametrize("table, worst", [("worst_first", 0), ("worst_last", 6)])
def test_band_chain_least_overlap(table, worst):
    rows = synth.CASES["edges"][table]
    chain = measure.band_chain(np.array(rows["f_low"]) * GHZ, np.array(rows["f_high"]) * GHZ)
    expected = joint_overlaps(rows)

    assert int(np.argmin(expected)) == worst
    assert chain["overlap_min"] == pytest.approx(expected[worst], rel=1e-9)
    assert [overlap for _, _, overlap in chain["joints"]] == pytest.approx(expected, rel=1e-9)
    assert chain["span_low"] == pytest.approx(rows["f_low"][0] * GHZ)
    assert chain["span_high"] == pytest.approx(rows["f_high"][7] * GHZ)


def test_band_chain_gap_cuts_the_span():
    rows = synth.CASES["edges"]["gap"]
    chain = measure.band_chain(np.array(rows["f_low"]) * GHZ, np.array(rows["f_high"]) * GHZ)

    assert chain["chain"] == [2, 3, 4, 5, 6, 7]
    assert chain["span_low"] == pytest.approx(rows["f_low"][2] * GHZ)
    assert chain["overlap_min"] == pytest.approx(100 * (2.080 - 2.120) / 2.100, rel=1e-9)


def test_band_chain_out_of_order_with_hole():
    rows = synth.CASES["edges"]["out_of_order"]
    chain = measure.band_chain(np.array(rows["f_low"]) * GHZ, np.array(rows["f_high"]) * GHZ)
    joints = {(below, above): overlap for below, above, overlap in chain["joints"]}

    assert chain["order"] == [0, 1, 3, 2, 4, 5, 6, 7]
    assert joints[(3, 2)] == pytest.approx(100 * 0.05 / 2.325, rel=1e-9)
    assert joints[(1, 3)] == pytest.approx(-100 * 0.05 / 2.075, rel=1e-9)
    assert chain["overlap_min"] == pytest.approx(joints[(1, 3)], rel=1e-9)
    assert chain["chain"] == [2, 3, 4, 5, 6, 7]
    assert chain["span_low"] == pytest.approx(2.100 * GHZ)
    assert chain["span_high"] == pytest.approx(3.650 * GHZ)


def test_band_chain_swapped_ends_and_no_chain():
    rows = synth.CASES["edges"]["worst_last"]
    low = np.array(rows["f_low"]) * GHZ
    high = np.array(rows["f_high"]) * GHZ

    # a band that falls with VCTRL still has its range
    flip = np.arange(8) == 3
    swapped = measure.band_chain(np.where(flip, high, low), np.where(flip, low, high))
    assert swapped["overlap_min"] == pytest.approx(measure.band_chain(low, high)["overlap_min"], rel=1e-9)

    # with every band below 2.45 GHz the nearest chain is taken and flagged
    below = measure.band_chain(0.6 * low, 0.6 * high)
    assert not below["holds_channel"]
    assert below["span_high"] == pytest.approx(0.6 * high.max())
    assert below["span_high"] < measure.ISM_HIGH_HZ

    # two chains, neither holding 2.45 GHz: the nearer one, in either order
    for shift in (1.0, -1.0):
        lows = np.array([1.70, 1.80, 1.90, 2.00, 2.70, 2.80, 2.90, 3.00]) * GHZ
        highs = lows + 0.15 * GHZ
        if shift < 0:
            lows, highs = 4.9 * GHZ - highs[::-1], 4.9 * GHZ - lows[::-1]
        split = measure.band_chain(lows, highs)
        assert not split["holds_channel"]
        if shift > 0:
            assert split["span_low"] == pytest.approx(2.70 * GHZ)
            assert split["chain"] == [4, 5, 6, 7]
        else:
            assert split["span_high"] == pytest.approx((4.9 - 2.70) * GHZ)
            assert split["chain"] == [0, 1, 2, 3]


def test_band_chain_nested_band():
    low = np.array([1.6, 1.8, 1.85, 2.1, 2.3, 2.5, 2.7, 2.9]) * GHZ
    high = np.array([1.9, 2.15, 1.95, 2.4, 2.6, 2.8, 3.0, 3.2]) * GHZ
    chain = measure.band_chain(low, high)
    joints = {(below, above): overlap for below, above, overlap in chain["joints"]}

    # band 2 lies inside band 1, so band 3 meets band 1's top, not band 2's
    assert joints[(1, 2)] == pytest.approx(100 * 0.10 / 1.90, rel=1e-9)
    assert joints[(1, 3)] == pytest.approx(100 * 0.05 / 2.125, rel=1e-9)


@pytest.mark.parametrize("table", ["worst_first", "worst_last", "out_of_order"])
def test_edges_figures(tmp_path, table):
    rows = synth.CASES["edges"][table]
    deck = synth.write_edges(tmp_path, table)
    figures = measure.measure("edges", deck, tmp_path)
    chain = measure.band_chain(np.array(rows["f_low"]) * GHZ, np.array(rows["f_high"]) * GHZ)

    for band in range(8):
        assert close(figures[f"f_low_b{band}_ghz"], rows["f_low"][band], 1e-4)
        assert close(figures[f"f_high_b{band}_ghz"], rows["f_high"][band], 1e-4)
    for below, above, overlap in chain["joints"]:
        assert figures[f"overlap_b{below}_b{above}_pct"] == pytest.approx(overlap, abs=0.02)
    assert figures["overlap_min_pct"] == pytest.approx(chain["overlap_min"], abs=0.02)
    assert close(figures["span_low_ghz"], chain["span_low"] / GHZ, 1e-4)
    assert close(figures["span_high_ghz"], chain["span_high"] / GHZ, 1e-4)
    assert figures["chain_bands"] == len(chain["chain"])


def test_edges_with_hole_at_channel_takes_nearest_chain(tmp_path):
    rows = synth.CASES["edges"]["hole_at_channel"]
    deck = synth.write_edges(tmp_path, "hole_at_channel")
    figures = measure.measure("edges", deck, tmp_path)
    chain = measure.band_chain(np.array(rows["f_low"]) * GHZ, np.array(rows["f_high"]) * GHZ)

    # the hole sits at the channel, so one end of the span misses its limit
    assert figures["chain_holds_channel"] == 0
    assert close(figures["span_low_ghz"], chain["span_low"] / GHZ, 1e-4)
    assert close(figures["span_high_ghz"], chain["span_high"] / GHZ, 1e-4)
    assert figures["span_low_ghz"] > 2.45 or figures["span_high_ghz"] < 2.45
    assert figures["overlap_min_pct"] == pytest.approx(-100 * 0.03 / 2.455, abs=0.02)
    assert "2.45 GHz" in figures.notes[0]


def test_edges_lacking_a_step_raises(tmp_path):
    deck = synth.write_edges(tmp_path, "worst_first", missing_band=5)
    with pytest.raises(RecordError, match="step 10"):
        measure.measure("edges", deck, tmp_path)


def test_edges_step_without_periods_raises(tmp_path):
    deck = synth.write_edges(tmp_path, "worst_first", dead_step=9)
    with pytest.raises(RecordError, match="step 9"):
        measure.measure("edges", deck, tmp_path)


def test_edges_stalled_band_raises(tmp_path):
    deck = synth.write_edges(tmp_path, "worst_first", stalled_step=9)
    with pytest.raises(RecordError, match="step 9 .* 0 periods"):
        measure.measure("edges", deck, tmp_path)


def test_edges_window_still_moving_raises(tmp_path):
    deck = synth.write_edges(tmp_path, "worst_first", slow=True)
    with pytest.raises(RecordError, match="step 1 .*not settled"):
        measure.measure("edges", deck, tmp_path)


def test_edges_off_range_vctrl_raises(tmp_path):
    params = dict(synth.edges_params(), v_lo="0.15")
    deck = synth.write_edges(tmp_path, "worst_first", params=params)
    with pytest.raises(DeckError, match="v_lo"):
        measure.measure("edges", deck, tmp_path)


# ============================================================================
# Wake-up and settling
# ============================================================================
def test_wakeup_figures(tmp_path):
    case = synth.CASES["wakeup"]
    figures = measure.measure("wakeup", synth.write_wakeup(tmp_path), tmp_path)
    settle = synth.expected_settle_ns()
    period = 1 / case["final_ghz"]

    assert settle - 0.01 <= figures["settle_ns"] <= settle + period + 0.01
    assert close(figures["final_ghz"], case["final_ghz"], 1e-3)
    assert figures["duty_pct"] == pytest.approx(100 * case["duty"], abs=0.2)
    assert figures["swing_pct"] == pytest.approx(100 * (case["high"] - case["low"]), abs=0.1)
    assert figures["band"] == case["band"]
    assert figures["tap_min"] == pytest.approx(case["tap_low"], abs=1e-3)
    assert figures["tap_max"] == pytest.approx(case["tap_high"], abs=1e-3)
    assert figures["tail_min"] == pytest.approx(case["tail_mean"] - case["tail_ripple"], abs=1e-3)
    assert figures["tail_mean"] == pytest.approx(case["tail_mean"], abs=1e-3)
    assert figures["tail_max"] == pytest.approx(case["tail_mean"] + case["tail_ripple"], abs=1e-3)
    assert figures["kick_end_ns"] == pytest.approx(case["kick_ns"] + 0.1, abs=0.01)
    for name in ("vbn", "vbc", "vcn", "vcp"):
        assert figures[f"{name}_ripple_mv"] == pytest.approx(case[f"{name}_ripple_mv"], rel=0.02)

    # VBN rises exponentially with a ripple of 0.1 mV either side on top
    ripple = 0.5e-3 * case["vbn_ripple_mv"]
    earliest = case["vbn_tau_ns"] * np.log(case["vbn_final"] / (0.5e-3 + ripple))
    latest = case["vbn_tau_ns"] * np.log(case["vbn_final"] / (0.5e-3 - ripple))
    assert earliest <= figures["vbn_settle_ns"] <= latest


def test_wakeup_bias_ripple_is_reported(tmp_path):
    ripple = 2e-3
    figures = measure.measure("wakeup", synth.write_wakeup(tmp_path, vbn_ripple=ripple), tmp_path)

    assert "vbn_settle_ns" not in figures
    assert figures["vbn_ripple_mv"] == pytest.approx(ripple * 1e3, rel=0.02)
    assert close(figures["final_ghz"], synth.CASES["wakeup"]["final_ghz"], 1e-3)


def test_wakeup_swing_ignores_overshoot(tmp_path):
    shape = synth.CASES["wakeup"]["overshoot"]
    figures = measure.measure("wakeup", synth.write_wakeup(tmp_path, variant="overshoot"), tmp_path)
    columns = synth.wakeup_columns(None, "overshoot")
    settled = 100 * (shape["high_volts"] - shape["low_volts"]) / VDD
    extremes = 100 * (columns["out"].max() - columns["out"].min()) / VDD

    assert extremes == pytest.approx(108.6, abs=0.2)
    assert figures["swing_pct"] == pytest.approx(settled, abs=0.2)


def test_wakeup_output_stopping_in_last_tenth_raises(tmp_path):
    deck = synth.write_wakeup(tmp_path, variant="stops")
    with pytest.raises(RecordError, match="final span: output stops"):
        measure.measure("wakeup", deck, tmp_path)


def test_wakeup_stalled_output_raises(tmp_path):
    deck = synth.write_wakeup(tmp_path, variant="stalled")
    with pytest.raises(RecordError, match="0 periods"):
        measure.measure("wakeup", deck, tmp_path)


def test_wakeup_cut_at_45_percent_raises(tmp_path):
    deck = synth.write_wakeup(tmp_path, cut_share=synth.CASES["wakeup"]["cut_share"])
    with pytest.raises(RecordError, match="before the intended stop"):
        measure.measure("wakeup", deck, tmp_path)


def test_wakeup_without_power_down_raises(tmp_path):
    params = dict(synth.wakeup_params(), t_off="20n")
    deck = synth.write_wakeup(tmp_path, params=params)
    with pytest.raises(RecordError, match="power-down: en is not low"):
        measure.measure("wakeup", deck, tmp_path)


def test_settle_needs_twenty_final_periods():
    rising = np.arange(0, 100) * 0.4 * NS + 10 * NS
    with pytest.raises(RecordError, match="at least 20"):
        measure.settle_time(rising, 10 * NS, 600 * NS)


def test_settle_that_never_holds_raises():
    periods = np.where(np.arange(2000) % 2, 0.40 * NS, 0.42 * NS)
    periods[-5:] = 0.2 * NS
    rising = 1 * NS + np.concatenate(([0.0], np.cumsum(periods)))
    with pytest.raises(RecordError, match="never stays"):
        measure.settle_time(rising, 0.0, rising[-1])


# ============================================================================
# Supply current
# ============================================================================
def test_power_figures(tmp_path):
    case = synth.CASES["power"]
    figures = measure.measure("power", synth.write_power(tmp_path), tmp_path)

    assert close(figures["final_ghz"], case["final_ghz"], 1e-4)
    assert close(figures["supply_mw"], case["current_ma"] * VDD, 2e-3)
    assert figures["band"] == case["band"]
    assert figures["vctrl_v"] == pytest.approx(case["vctrl"], abs=1e-6)


@pytest.mark.parametrize("frequency_ghz", synth.CASES["power"]["near_ghz"])
def test_power_near_channel_passes(tmp_path, frequency_ghz):
    figures = measure.measure("power", synth.write_power(tmp_path, frequency_ghz=frequency_ghz), tmp_path)
    assert close(figures["final_ghz"], frequency_ghz, 1e-4)


@pytest.mark.parametrize("frequency_ghz", synth.CASES["power"]["off_ghz"])
def test_power_off_frequency_raises(tmp_path, frequency_ghz):
    deck = synth.write_power(tmp_path, frequency_ghz=frequency_ghz)
    with pytest.raises(RecordError, match="outside 2.45 GHz"):
        measure.measure("power", deck, tmp_path)


def test_power_too_few_periods_raises(tmp_path):
    deck = synth.write_power(tmp_path, periods=200)
    with pytest.raises(RecordError, match="200 needed"):
        measure.measure("power", deck, tmp_path)


@pytest.mark.parametrize("high_ua, low_ua", [(0.8, 0.5), (0.3, 1.1)])
def test_powerdown_takes_larger_current(tmp_path, high_ua, low_ua):
    deck = synth.write_powerdown(tmp_path, high_ua, low_ua)
    figures = measure.measure("powerdown", deck, tmp_path)

    assert figures["supply_high_ua"] == pytest.approx(high_ua, rel=1e-3)
    assert figures["supply_low_ua"] == pytest.approx(low_ua, rel=1e-3)
    assert figures["supply_ua"] == pytest.approx(max(high_ua, low_ua), rel=1e-3)


def test_powerdown_with_enable_high_raises(tmp_path):
    deck = synth.write_powerdown(tmp_path, en_low=False)
    with pytest.raises(RecordError, match="en is not low"):
        measure.measure("powerdown", deck, tmp_path)


# ============================================================================
# Bad records and decks
# ============================================================================
def drop_column(lines, name):
    index = lines[0].split().index(name)
    return [" ".join(word for position, word in enumerate(line.split()) if position != index) for line in lines]


def replace_word(lines, row, column, word):
    words = lines[row].split()
    words[column] = word
    lines[row] = " ".join(words)
    return lines


def swap_times(lines, row):
    first, second = lines[row].split(), lines[row + 1].split()
    first[0], second[0] = second[0], first[0]
    lines[row], lines[row + 1] = " ".join(first), " ".join(second)
    return lines


def repeat_column(lines, name, source):
    index = lines[0].split().index(source)
    return [lines[0] + f" {name}"] + [line + " " + line.split()[index] for line in lines[1:]]


BROKEN_RECORDS = {
    "missing column": (lambda lines: drop_column(lines, "tap"), "missing column tap"),
    "garbled number": (lambda lines: replace_word(lines, 120, 1, "9.1O0e-01"), "could not convert"),
    "short row":      (lambda lines: lines[:300] + [" ".join(lines[300].split()[:-1])] + lines[301:], "columns"),
    "nan":            (lambda lines: replace_word(lines, 500, 5, "nan"), "nan in column tail"),
    "time backward":  (lambda lines: swap_times(lines, 700), "time does not increase"),
    "empty":          (lambda lines: [], "empty record"),
    "header missing": (lambda lines: lines[1:], "header line"),
    "header only":    (lambda lines: lines[:1], "no data"),
    "twice named":    (lambda lines: repeat_column(lines, "vbn", "out"), "appears twice"),
}


@pytest.mark.parametrize("damage", list(BROKEN_RECORDS))
def test_broken_record_raises(tmp_path, damage):
    change, message = BROKEN_RECORDS[damage]
    lines = synth.wakeup_text().splitlines()
    text = "\n".join(change(lines)) + "\n" if damage != "empty" else ""
    deck = synth.write_wakeup(tmp_path, text=text)
    with pytest.raises(RecordError, match=message):
        measure.measure("wakeup", deck, tmp_path)


def test_garbled_step_table_raises(tmp_path):
    def garble(records):
        lines = records["tuning_steps"].splitlines()
        return dict(records, tuning_steps="\n".join(replace_word(lines, 7, 3, "0.6V")) + "\n")

    deck = synth.write_tuning(tmp_path, change=garble)
    with pytest.raises(RecordError, match="tuning_steps.txt: could not convert"):
        measure.measure("tuning", deck, tmp_path)


@pytest.mark.parametrize("bench, record, message", [
    ("wakeup", "wakeup.txt", "wakeup.txt: cannot read record"),
    ("powerdown", "powerdown_low.txt", "powerdown_low"),
    ("tuning", "tuning_fine_b3.txt", "tuning_fine_b3.txt: cannot read record"),
])
def test_missing_records_raise(tmp_path, bench, record, message):
    deck = getattr(synth, f"write_{bench}")(tmp_path)
    (tmp_path / record).unlink()
    with pytest.raises(RecordError, match=message):
        measure.measure(bench, deck, tmp_path)


@pytest.mark.parametrize("params, message", [
    ({"t_run": "2n", "t_off": "40n", "t_enable": "1040n"}, "t_stop is missing"),
    ({"t_run": "2n", "t_off": "40n", "t_enable": "1040n", "t_stop": "{t_enable + 600n}"}, "not a literal"),
    ({"t_run": "2n", "t_off": "1100n", "t_enable": "1040n", "t_stop": "1640n"}, "in that order"),
    ({"t_run": "2n", "t_off": "540n", "t_enable": "1040n", "t_stop": "1640n"}, "1 us of power-down"),
    ({"t_run": "2n", "t_off": "40n", "t_enable": "1040n", "t_stop": "1340n"}, "600 ns of record"),
])
def test_bad_deck_raises(tmp_path, params, message):
    deck = synth.write_wakeup(tmp_path, params=params)
    with pytest.raises(DeckError, match=message):
        measure.measure("wakeup", deck, tmp_path)


@pytest.mark.parametrize("text, value", [
    ("10n", 10e-9), ("1650m", 1.65), ("0.2", 0.2), ("2MEG", 2e6), ("1u", 1e-6), ("100ns", 100e-9),
    ("5e-9", 5e-9), (".5p", 0.5e-12), ("3F", 3e-15), ("1.6V", 1.6), ("4k", 4e3), ("2.28g", 2.28e9),
])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_deck_parameter_spellings(tmp_path):
    deck = tmp_path / "any.sp"
    deck.write_text(".param title = 1\n* .param t_stop = 1n\n.param a = 1n b=2N  ; c=9\n.PARAM c='a+b' d = 3u ; d\n"
                    "+ e=4meg\n.param f = {a} $ comment\n.params g = 1\n.csparam h = {a}\n")
    params = measure.read_deck(deck)

    assert params["a"] == pytest.approx(1e-9)
    assert params["b"] == pytest.approx(2e-9)
    assert params["c"] == "'a+b'"
    assert params["d"] == pytest.approx(3e-6)
    assert params["e"] == pytest.approx(4e6)
    assert params["f"] == "{a}"
    assert "t_stop" not in params
    assert "title" not in params
    assert "g" not in params
    assert "h" not in params


@pytest.mark.parametrize("bench", list(measure.BENCHES))
def test_committed_deck_schedule(bench):
    deck = ROOT / "benches" / f"{bench}.sp"
    params = measure.read_deck(deck)
    lines = measure.deck_lines(deck.read_text())

    # the post script reads these, and signoff supplies the kit
    assert all(isinstance(value, float) or value.startswith("{") for value in params.values())
    assert not [line for line in lines if line.lower().startswith(".lib")]
    includes = [line.split() for line in deck.read_text().splitlines() if line.lower().startswith(".include")]
    assert all(words[1].startswith("$ROOT/") for words in includes)


# ============================================================================
# Command line
# ============================================================================
def run_command(*arguments, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **(env or {}))
    return subprocess.run([sys.executable, "-m", "rebandring.measure", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_command_line_wakeup(tmp_path):
    good = tmp_path / "good"
    deck = synth.write_wakeup(good)
    result = run_command("wakeup", deck, "--dir", good)

    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert list(figures) == ["settle_ns", "final_ghz", "swing_pct", "duty_pct", "band", "tap_min", "tap_max",
                             "tail_min", "tail_mean", "tail_max", "kick_end_ns", "vbn_ripple_mv", "vbc_ripple_mv",
                             "vcn_ripple_mv", "vcp_ripple_mv", "vbn_settle_ns"]
    assert close(float(figures["final_ghz"]), synth.CASES["wakeup"]["final_ghz"], 1e-3)
    assert figures["band"] == str(synth.CASES["wakeup"]["band"])

    # the run folder may come from the environment instead
    from_environment = run_command("wakeup", deck, env={"SIGNOFF_DIR": str(good)})
    assert from_environment.returncode == 0
    assert from_environment.stdout == result.stdout

    cut = tmp_path / "cut"
    deck = synth.write_wakeup(cut, cut_share=synth.CASES["wakeup"]["cut_share"])
    failed = run_command("wakeup", deck, "--dir", cut)
    assert failed.returncode != 0
    assert failed.stdout == ""
    assert len(failed.stderr.strip().splitlines()) == 1
    assert "before the intended stop" in failed.stderr


def test_command_line_falling_law(tmp_path):
    deck = synth.write_tuning(tmp_path, "falling")
    result = run_command("tuning", deck, "--dir", tmp_path)
    figures = printed(result)

    assert result.returncode == 0, result.stderr
    assert "kvco_max_ghz_per_v" not in figures
    assert int(figures["kvco_falling_windows"]) > 0
    assert "start_ns" in figures
    assert "kvco_max_ghz_per_v is left out" in result.stderr


def test_command_line_without_folder_fails(tmp_path):
    deck = synth.write_wakeup(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "rebandring.measure", "wakeup", str(deck)], cwd=ROOT,
                            env=dict(environment, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
