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
from rebandring.measure import DeckError, MeasureError, RecordError

ROOT = Path(__file__).resolve().parent.parent
NS   = synth.NS
GHZ  = synth.GHZ
VDD  = synth.VDD


def close(value, expected, share):
    return abs(value / expected - 1.0) <= share


# ============================================================================
# Edges, periods and duty
# ============================================================================
@pytest.mark.parametrize("frequency_ghz", synth.CASES["tone"]["frequencies_ghz"])
@pytest.mark.parametrize("shape", ["sine", "square"])
def test_tone_frequency(frequency_ghz, shape):
    frequency = frequency_ghz * GHZ
    time, out = synth.tone(frequency, shape, duty=0.5)
    rising = measure.rising_crossings(time, out, VDD / 2)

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
    rising = measure.rising_crossings(time, out, VDD / 2)
    falling = measure.falling_crossings(time, out, VDD / 2)

    assert measure.duty_pct(rising, falling) == pytest.approx(100 * duty, abs=0.2)


def test_inverted_output_swaps_edges():
    frequency = 2.4 * GHZ
    duty = synth.CASES["tone"]["square_duty"]
    edge = synth.CASES["tone"]["square_edge"]
    time, out = synth.tone(frequency, "square", duty, invert=True)
    rising = measure.rising_crossings(time, out, VDD / 2)
    falling = measure.falling_crossings(time, out, VDD / 2)

    # rising edges of the inverted wave are the falling edges of the original
    expected = (np.arange(rising.size) + duty + edge / 2) / frequency
    assert np.max(np.abs(rising - expected)) < 1e-12
    assert falling[0] == pytest.approx(edge / 2 / frequency, abs=1e-12)
    assert measure.duty_pct(rising, falling) == pytest.approx(100 * (1 - duty), abs=0.2)


def test_running_mean_is_average_frequency():
    periods = np.tile([0.3 * NS, 0.5 * NS], 20)
    rising = np.concatenate(([0.0], np.cumsum(periods)))
    midpoints, frequency = measure.period_frequencies(rising)
    ends, means = measure.running_mean_frequency(rising)

    assert midpoints[0] == pytest.approx(0.15 * NS)
    assert frequency[:2] == pytest.approx([1 / (0.3 * NS), 1 / (0.5 * NS)])
    assert ends[0] == pytest.approx(4.0 * NS)
    assert means == pytest.approx(np.full(means.size, 2.5 * GHZ))


def test_swing_and_start_up():
    time = np.linspace(0, 20 * NS, 4001)
    frequency = 1.0 * GHZ
    amplitude = np.clip((time - 2 * NS) / (8 * NS), 0, 1)
    out = VDD * synth.sine(frequency * time, amplitude)
    vdd = np.full(time.size, VDD)

    # the first cycle that passes 10% and 90% of VDD has its peak past 8.4 ns
    assert measure.start_time(time, out, vdd, 1 * NS) == pytest.approx(8.25 * NS, abs=1e-11)
    assert measure.swing_pct(time, out, vdd, 12 * NS, 20 * NS) == pytest.approx(100.0, abs=0.1)
    assert measure.swing_pct(time, out, vdd, 2 * NS, 6 * NS) == pytest.approx(46.875, abs=0.1)


# ============================================================================
# Tuning gain
# ============================================================================
@pytest.mark.parametrize("slope_ghz", [0.8, -0.5])
def test_kvco_window_slope_and_sign(slope_ghz):
    vctrl = np.linspace(0.85, 0.95, 40)
    frequency = (2.4 + slope_ghz * (vctrl - 0.9)) * GHZ
    windows = measure.kvco_windows(vctrl, frequency, [0.9])

    centre, slope, mean, count = windows[0]
    assert slope / GHZ == pytest.approx(slope_ghz, rel=1e-9)
    assert mean == pytest.approx(2.4 * GHZ, rel=1e-3)
    assert count == 20


def tuning_figures(tmp_path, variant=None):
    deck = synth.write_tuning(tmp_path, variant)
    return measure.measure("tuning", deck, tmp_path)


def test_tuning_figures(tmp_path):
    figures = tuning_figures(tmp_path)
    case = synth.CASES["tuning"]
    laws = synth.band_laws()
    edge = 5 * NS / (case["t_ramp_ns"] * NS) * (case["v_hi"] - case["v_lo"])

    expected = [synth.expected_kvco(law) for law in laws]
    assert figures["kvco_max_ghz_per_v"] == pytest.approx(max(k for k in expected if k), rel=0.02)
    for band, law in enumerate(laws):
        if expected[band] is None:
            assert f"kvco_b{band}_ghz_per_v" not in figures
        else:
            assert figures[f"kvco_b{band}_ghz_per_v"] == pytest.approx(expected[band], rel=0.02)
        assert figures[f"kvco_peak_vctrl_b{band}"] == pytest.approx(law[3], abs=0.03)
        low = synth.law_frequency(law, case["v_lo"] + edge / 2) / GHZ
        high = synth.law_frequency(law, case["v_hi"] - edge / 2) / GHZ
        assert figures[f"f_low_b{band}_ghz"] == pytest.approx(low, rel=2e-3)
        assert figures[f"f_high_b{band}_ghz"] == pytest.approx(high, rel=2e-3)
        tail = case["tail_base"] + band * case["tail_step"]
        assert figures[f"tail_min_b{band}"] == pytest.approx(tail - case["tail_ripple"], abs=1e-3)
        assert figures[f"tail_mean_b{band}"] == pytest.approx(tail, abs=1e-3)
        assert figures[f"tail_max_b{band}"] == pytest.approx(tail + case["tail_ripple"], abs=1e-3)

    # amplitude reaches 80% grow_ns*ln(5) after the oscillation begins
    grow = case["delay_ns"] + case["grow_ns"] * np.log(5)
    period = GHZ / synth.law_frequency(laws[0], 0.2)
    assert grow <= figures["start_ns"] <= grow + 2 * period
    assert figures["kick_end_ns"] == pytest.approx(case["kick_ns"] + 0.1, abs=0.01)


@pytest.mark.parametrize("variant", ["steep_early", "steep_late"])
def test_tuning_picks_steepest_band(tmp_path, variant):
    figures = tuning_figures(tmp_path, variant)
    band = synth.CASES["tuning"][variant]["band"]
    steepest = synth.expected_kvco(synth.band_laws(variant)[band])
    others = [synth.expected_kvco(law) for law in synth.band_laws()]

    assert steepest > max(k for k in others if k) * 1.5
    assert figures["kvco_max_ghz_per_v"] == pytest.approx(steepest, rel=0.02)
    assert figures[f"kvco_b{band}_ghz_per_v"] == pytest.approx(steepest, rel=0.02)


def test_tuning_with_no_band_in_ism_takes_nearest(tmp_path):
    figures = tuning_figures(tmp_path, "above_ism")
    laws = synth.band_laws("above_ism")
    centres = np.round(0.2 + 0.01 * np.arange(141), 6)
    nearest = synth.law_slope(laws[0], centres).max() / GHZ

    assert all(synth.expected_kvco(law) is None for law in laws)
    assert figures["kvco_ism_windows"] == 0
    assert figures["kvco_max_ghz_per_v"] == pytest.approx(nearest, rel=0.02)


def test_tuning_without_band_7_raises(tmp_path):
    deck = synth.write_tuning(tmp_path, missing_band=7)
    with pytest.raises(RecordError, match="band 7"):
        measure.measure("tuning", deck, tmp_path)


def test_tuning_cut_after_band_6_raises(tmp_path):
    starts, _, _ = synth.tuning_schedule()
    deck = synth.write_tuning(tmp_path, stop=starts[7])
    with pytest.raises(RecordError, match="before the intended stop"):
        measure.measure("tuning", deck, tmp_path)


# ============================================================================
# Band chain
# ============================================================================
def overlaps_of(table):
    low = np.minimum(table["f_low"], table["f_high"])
    high = np.maximum(table["f_low"], table["f_high"])
    return [100 * (high[k] - low[k + 1]) / ((high[k] + low[k + 1]) / 2) for k in range(7)]


@pytest.mark.parametrize("table, worst", [("worst_first", 0), ("worst_last", 6)])
def test_band_chain_least_overlap(table, worst):
    rows = synth.CASES["edges"][table]
    chain = measure.band_chain(np.array(rows["f_low"]) * GHZ, np.array(rows["f_high"]) * GHZ)
    expected = overlaps_of(rows)

    assert int(np.argmin(expected)) == worst
    assert chain["overlap_min"] == pytest.approx(expected[worst], rel=1e-9)
    assert chain["overlaps"] == pytest.approx(expected, rel=1e-9)
    assert chain["span_low"] == pytest.approx(rows["f_low"][0] * GHZ)
    assert chain["span_high"] == pytest.approx(rows["f_high"][7] * GHZ)


def test_band_chain_gap_cuts_the_span():
    rows = synth.CASES["edges"]["gap"]
    chain = measure.band_chain(np.array(rows["f_low"]) * GHZ, np.array(rows["f_high"]) * GHZ)

    assert chain["chain"] == (2, 7)
    assert chain["span_low"] == pytest.approx(rows["f_low"][2] * GHZ)
    assert chain["overlap_min"] < 0
    assert chain["overlap_min"] == pytest.approx(min(overlaps_of(rows)), rel=1e-9)


def test_band_chain_swapped_ends_and_nearest_band():
    rows = synth.CASES["edges"]["worst_last"]
    low = np.array(rows["f_low"]) * GHZ
    high = np.array(rows["f_high"]) * GHZ

    # a band that falls with VCTRL still has its range
    swapped = measure.band_chain(np.where(np.arange(8) == 3, high, low), np.where(np.arange(8) == 3, low, high))
    assert swapped["overlap_min"] == pytest.approx(measure.band_chain(low, high)["overlap_min"], rel=1e-9)

    # with every band below 2.45 GHz the chain is the one holding the highest band
    below = measure.band_chain(0.6 * low, 0.6 * high)
    assert below["chain"] == (0, 7)
    assert below["span_high"] == pytest.approx(0.6 * high[7])


@pytest.mark.parametrize("table", ["worst_first", "worst_last"])
def test_edges_figures(tmp_path, table):
    rows = synth.CASES["edges"][table]
    deck = synth.write_edges(tmp_path, table)
    figures = measure.measure("edges", deck, tmp_path)
    expected = overlaps_of(rows)

    for band in range(8):
        assert close(figures[f"f_low_b{band}_ghz"], rows["f_low"][band], 1e-3)
        assert close(figures[f"f_high_b{band}_ghz"], rows["f_high"][band], 1e-3)
    for pair in range(7):
        assert figures[f"overlap_b{pair}_pct"] == pytest.approx(expected[pair], abs=0.2)
    assert figures["overlap_min_pct"] == pytest.approx(min(expected), abs=0.2)
    assert close(figures["span_low_ghz"], rows["f_low"][0], 1e-3)
    assert close(figures["span_high_ghz"], rows["f_high"][7], 1e-3)


def test_edges_lacking_a_step_raises(tmp_path):
    deck = synth.write_edges(tmp_path, "worst_first", missing_band=5)
    with pytest.raises(RecordError, match="step 10"):
        measure.measure("edges", deck, tmp_path)


def test_edges_step_without_periods_raises(tmp_path):
    deck = synth.write_edges(tmp_path, "worst_first", dead_step=9)
    with pytest.raises(RecordError, match="step 9"):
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
    vbn_settle = case["vbn_tau_ns"] * np.log(case["vbn_final"] / 0.5e-3)
    assert figures["vbn_settle_ns"] == pytest.approx(vbn_settle, abs=0.05)


def test_wakeup_bias_ripple_is_reported(tmp_path):
    ripple = 2e-3
    figures = measure.measure("wakeup", synth.write_wakeup(tmp_path, vbn_ripple=ripple), tmp_path)

    assert "vbn_settle_ns" not in figures
    assert figures["vbn_ripple_mv"] == pytest.approx(ripple * 1e3, rel=0.05)
    assert close(figures["final_ghz"], synth.CASES["wakeup"]["final_ghz"], 1e-3)


def test_wakeup_cut_at_45_percent_raises(tmp_path):
    deck = synth.write_wakeup(tmp_path, cut_share=synth.CASES["wakeup"]["cut_share"])
    with pytest.raises(RecordError, match="before the intended stop"):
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

    assert close(figures["final_ghz"], case["final_ghz"], 1e-3)
    assert close(figures["supply_mw"], case["current_ma"] * VDD, 2e-3)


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


BROKEN_RECORDS = {
    "missing column": (lambda lines: drop_column(lines, "tap"), "missing column tap"),
    "garbled number": (lambda lines: replace_word(lines, 120, 1, "9.1O0e-01"), "could not convert"),
    "short row":      (lambda lines: lines[:300] + [" ".join(lines[300].split()[:-1])] + lines[301:], "columns"),
    "nan":            (lambda lines: replace_word(lines, 500, 4, "nan"), "nan in column tail"),
    "time backward":  (lambda lines: swap_times(lines, 700), "time does not increase"),
    "empty":          (lambda lines: [], "empty record"),
    "header missing": (lambda lines: lines[1:], "header line"),
    "header only":    (lambda lines: lines[:1], "no data"),
}


@pytest.mark.parametrize("damage", list(BROKEN_RECORDS))
def test_broken_record_raises(tmp_path, damage):
    change, message = BROKEN_RECORDS[damage]
    lines = synth.record_text(synth.wakeup_columns()).splitlines()
    text = "\n".join(change(lines)) + "\n" if damage != "empty" else ""
    deck = synth.write_wakeup(tmp_path, text=text)
    with pytest.raises(RecordError, match=message):
        measure.measure("wakeup", deck, tmp_path)


def test_missing_records_raise(tmp_path):
    deck = synth.write_wakeup(tmp_path)
    (tmp_path / "wakeup.txt").unlink()
    with pytest.raises(RecordError, match="cannot read record"):
        measure.measure("wakeup", deck, tmp_path)

    deck = synth.write_powerdown(tmp_path)
    (tmp_path / "powerdown_low.txt").unlink()
    with pytest.raises(RecordError, match="powerdown_low"):
        measure.measure("powerdown", deck, tmp_path)


@pytest.mark.parametrize("params, message", [
    ({"t_enable": "10n"}, "t_stop is missing"),
    ({"t_enable": "10n", "t_stop": "{t_enable + 600n}"}, "not a literal"),
])
def test_bad_deck_raises(tmp_path, params, message):
    deck = synth.write_wakeup(tmp_path, params=params)
    with pytest.raises(DeckError, match=message):
        measure.measure("wakeup", deck, tmp_path)


@pytest.mark.parametrize("text, value", [
    ("10n", 10e-9), ("1650m", 1.65), ("0.2", 0.2), ("2MEG", 2e6), ("1u", 1e-6), ("100ns", 100e-9),
    ("5e-9", 5e-9), (".5p", 0.5e-12), ("3F", 3e-15), ("1.6V", 1.6), ("4k", 4e3),
])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_deck_parameter_spellings(tmp_path):
    deck = tmp_path / "any.sp"
    deck.write_text(".param title = 1\n* .param t_stop = 1n\n.param a = 1n b=2N  ; c=9\n.PARAM c='a+b' d = 3u ; d\n"
                    "+ e=4meg\n.param f = {a} $ comment\n.params g = 1\n")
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


# ============================================================================
# Command line
# ============================================================================
def run_command(*arguments, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **(env or {}))
    return subprocess.run([sys.executable, "-m", "rebandring.measure", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_command_line_wakeup(tmp_path):
    good = tmp_path / "good"
    deck = synth.write_wakeup(good)
    result = run_command("wakeup", deck, "--dir", good)

    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["settle_ns", "final_ghz", "swing_pct", "duty_pct", "band", "tap_min", "tap_max",
                             "tail_min", "tail_mean", "tail_max", "kick_end_ns", "vbn_ripple_mv", "vbn_settle_ns"]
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


def test_command_line_without_folder_fails(tmp_path):
    deck = synth.write_wakeup(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "rebandring.measure", "wakeup", str(deck)], cwd=ROOT,
                            env=dict(environment, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
