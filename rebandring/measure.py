# ============================================================================
# measure.py   frequency, settling and band figures from bench records
# ============================================================================
import argparse
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Limits and windows
# ----------------------------------------------------------------------------
BAND_COUNT     = 8
EDGE_STEPS     = 16
CHANNEL_HZ     = 2.45e9
ISM_LOW_HZ     = 2.35e9
ISM_HIGH_HZ    = 2.55e9
VCTRL_LOW      = 0.2
VCTRL_HIGH     = 1.6
VCTRL_SLACK    = 1e-3

KVCO_WIDTH     = 0.05
KVCO_STEP      = 0.01
KVCO_PERIODS   = 4
RAMP_EDGE      = 5e-9
RAMP_PERIODS   = 3
TAIL_PERIODS   = 10

MEAN_PERIODS   = 10
FINAL_SHARE    = 0.2
FINAL_PERIODS  = 20
SETTLE_SHARE   = 0.01
STEP_PERIODS   = 8
SWING_LOW      = 0.1
SWING_HIGH     = 0.9
VBN_BAND       = 0.5e-3

STOP_SLACK     = 1e-12

TUNING_COLUMNS    = ("out", "vdd", "vctrl", "tail", "kick", "band0", "band1", "band2")
EDGES_COLUMNS     = ("out", "vdd", "band0", "band1", "band2")
WAKEUP_COLUMNS    = ("out", "vdd", "tap", "tail", "vbn", "kick", "band0", "band1", "band2")
POWER_COLUMNS     = ("out", "vdd", "ivdd")
POWERDOWN_COLUMNS = ("vdd", "ivdd", "en")


class MeasureError(Exception):
    pass


class RecordError(MeasureError):
    pass


class DeckError(MeasureError):
    pass


# ============================================================================
# Deck parameters
# ============================================================================
SUFFIXES = {
    "f":   1e-15,
    "p":   1e-12,
    "n":   1e-9,
    "u":   1e-6,
    "m":   1e-3,
    "k":   1e3,
    "meg": 1e6,
    "g":   1e9,
    "t":   1e12,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise DeckError(f"{text!r} is not a number")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SUFFIXES.get(suffix, 1.0)


def deck_lines(text):
    """Logical lines of a deck after its title, without comments and with continuations joined."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = re.split(r";|\s\$", raw)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_deck(path):
    """Literal .param values of a deck, with expressions kept as text."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeckError(f"{path}: cannot read deck ({error.strerror})") from None

    params = {}
    for line in deck_lines(text):
        if not re.match(r"\.param\s", line, re.IGNORECASE):
            continue
        for name, value in ASSIGNMENT.findall(line[len(".param"):]):
            try:
                params[name.lower()] = spice_number(value)
            except DeckError:
                params[name.lower()] = value
    return params


def require(params, names, deck):
    values = []
    for name in names:
        if name not in params:
            raise DeckError(f"{deck}: .param {name} is missing")
        if isinstance(params[name], str):
            raise DeckError(f"{deck}: .param {name} = {params[name]} is not a literal value")
        values.append(params[name])
    return values


# ============================================================================
# Records
# ============================================================================
def column_name(text):
    name = text.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_record(path, required, stop, start=0.0):
    """Columns of an ngspice wrdata record that must span start to stop."""
    path = Path(path)
    try:
        handle = path.open()
    except OSError as error:
        raise RecordError(f"{path}: cannot read record ({error.strerror})") from None

    with handle:
        header = next((line for line in handle if line.strip()), "")
        if not header:
            raise RecordError(f"{path}: empty record")
        names = [column_name(word) for word in header.split()]
        if any(is_number(name) for name in names):
            raise RecordError(f"{path}: header line of column names is missing")
        if names[0] != "time":
            raise RecordError(f"{path}: first column is {names[0]}, not time")
        missing = [name for name in required if name not in names]
        if missing:
            raise RecordError(f"{path}: missing column {', '.join(missing)}")

        # Rows are streamed into loadtxt because a tuning record can hold a million points.
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(handle, ndmin=2, dtype=float, comments=None)
        except ValueError as error:
            raise RecordError(f"{path}: {' '.join(str(error).split())}") from None

    if data.size == 0:
        raise RecordError(f"{path}: header but no data")
    if data.shape[1] != len(names):
        raise RecordError(f"{path}: rows hold {data.shape[1]} values, header names {len(names)}")
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise RecordError(f"{path}: {data[row, column]} in column {names[column]} at data row {row + 1}")

    # time axis and extent
    time = data[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        row = backward[0] + 1
        raise RecordError(f"{path}: time does not increase at data row {row + 1} ({time[row]:.6g} s)")
    if time[0] > start + STOP_SLACK:
        raise RecordError(f"{path}: record starts at {time[0] * 1e9:.6g} ns, after {start * 1e9:.6g} ns")
    if time[-1] < stop - STOP_SLACK:
        raise RecordError(f"{path}: record ends at {time[-1] * 1e9:.6g} ns, "
                          f"before the intended stop at {stop * 1e9:.6g} ns")

    return {name: data[:, index] for index, name in enumerate(names)}


def half_supply(record):
    return 0.5 * record["vdd"]


def band_code(record):
    level = half_supply(record)
    bits = [(record[f"band{bit}"] > level).astype(int) << bit for bit in range(3)]
    return bits[0] | bits[1] | bits[2]


def check_band(time, code, start, stop, band, label):
    found = np.unique(code[(time >= start) & (time <= stop)])
    if found.size == 0:
        raise RecordError(f"{label}: no samples between {start * 1e9:.6g} and {stop * 1e9:.6g} ns")
    if found.size > 1 or found[0] != band:
        raise RecordError(f"{label}: band code reads {', '.join(map(str, found))} where band {band} "
                          f"is expected ({start * 1e9:.6g} to {stop * 1e9:.6g} ns)")


# ============================================================================
# Crossings and periods
# ============================================================================
def crossings(time, signal, level, rising=True):
    """Interpolated times where signal passes level (scalar or per sample)."""
    offset = np.asarray(signal, dtype=float) - level
    above = offset > 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before = offset[index]
    after = offset[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def rising_crossings(time, signal, level):
    return crossings(time, signal, level, rising=True)


def falling_crossings(time, signal, level):
    return crossings(time, signal, level, rising=False)


def period_frequencies(rising):
    """Midpoint time and frequency of every period between rising crossings."""
    rising = np.asarray(rising, dtype=float)
    return 0.5 * (rising[:-1] + rising[1:]), 1.0 / np.diff(rising)


def running_mean_frequency(rising, count=MEAN_PERIODS):
    """End time and average frequency of every window of count periods."""
    rising = np.asarray(rising, dtype=float)
    if rising.size <= count:
        return np.empty(0), np.empty(0)
    return rising[count:], count / (rising[count:] - rising[:-count])


def span_frequency(rising, start, stop, minimum, label="record"):
    """Whole periods between the first and last rising crossing in a span, over their time."""
    inside = rising[(rising >= start) & (rising <= stop)]
    periods = inside.size - 1
    if periods < minimum:
        raise RecordError(f"{label}: {max(periods, 0)} periods between {start * 1e9:.6g} and "
                          f"{stop * 1e9:.6g} ns, at least {minimum} needed")
    return periods / (inside[-1] - inside[0])


def duty_pct(rising, falling, start=-np.inf, stop=np.inf):
    """Mean high time over period, for periods inside the span."""
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise RecordError(f"no whole period between {start * 1e9:.6g} and {stop * 1e9:.6g} ns")
    following = np.searchsorted(falling, rising[:-1], side="right")
    if following[-1] >= falling.size:
        raise RecordError("period without a falling crossing")
    fall = falling[following]
    if np.any(fall >= rising[1:]):
        raise RecordError("period without a falling crossing")
    return 100.0 * np.mean((fall - rising[:-1]) / np.diff(rising))


# ============================================================================
# Span statistics
# ============================================================================
def span_samples(time, values, start, stop):
    """Samples inside a span, with interpolated values at both ends."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return span_time, span_values


def time_mean(time, values, start, stop):
    span_time, span_values = span_samples(time, values, start, stop)
    area = np.sum(0.5 * (span_values[1:] + span_values[:-1]) * np.diff(span_time))
    return area / (stop - start)


def span_stats(time, values, start, stop):
    """Minimum, time-weighted mean and maximum over a span."""
    _, span_values = span_samples(time, values, start, stop)
    return span_values.min(), time_mean(time, values, start, stop), span_values.max()


def swing_pct(time, out, vdd, start, stop):
    _, span_out = span_samples(time, out, start, stop)
    return 100.0 * (span_out.max() - span_out.min()) / time_mean(time, vdd, start, stop)


# ============================================================================
# Settling and start-up
# ============================================================================
def final_start(t_enable, t_stop):
    return t_enable + (1.0 - FINAL_SHARE) * (t_stop - t_enable)


def settle_time(rising, t_enable, t_stop):
    """Enable edge to the end of the first ten-period mean that stays within 1%.

    Returns the settle time and the final frequency, both taken against the
    intended stop time, never the end of the record.
    """
    rising = np.asarray(rising, dtype=float)
    rising = rising[(rising > t_enable) & (rising <= t_stop)]
    final = span_frequency(rising, final_start(t_enable, t_stop), t_stop, FINAL_PERIODS, "final span")

    ends, means = running_mean_frequency(rising)
    outside = np.flatnonzero(np.abs(means / final - 1.0) > SETTLE_SHARE)
    first = outside[-1] + 1 if outside.size else 0
    if first >= ends.size:
        raise RecordError("the ten-period mean never stays within 1% of the final frequency")
    return ends[first] - t_enable, final


def start_time(time, out, vdd, t_enable):
    """Enable edge to the end of the first output cycle that spans 10% to 90% of VDD."""
    rising = rising_crossings(time, out, 0.5 * vdd)
    rising = rising[rising > t_enable]
    low = out < SWING_LOW * vdd
    high = out > SWING_HIGH * vdd
    bounds = np.searchsorted(time, rising)
    for index in range(rising.size - 1):
        cycle = slice(bounds[index], bounds[index + 1])
        if low[cycle].any() and high[cycle].any():
            return rising[index + 1] - t_enable
    raise RecordError("no full-swing output cycle after the enable edge")


def kick_end(time, kick, vdd, t_enable):
    rising = rising_crossings(time, kick, 0.5 * vdd)
    rising = rising[rising > t_enable]
    if rising.size == 0:
        raise RecordError("the start-up kick never ends")
    return rising[0] - t_enable


def level_settle(time, values, t_enable, final, band, hold_from):
    """Enable edge until values stay within band of final, or None if they
    still leave the band after hold_from."""
    outside = np.flatnonzero((time > t_enable) & (np.abs(values - final) > band))
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index == time.size - 1 or time[index] >= hold_from:
        return None
    target = final + np.sign(values[index] - final) * band
    fraction = (target - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index]) - t_enable


# ============================================================================
# Tuning gain and band chain
# ============================================================================
def window_centres(v_low, v_high, width=KVCO_WIDTH):
    count = int(round((VCTRL_HIGH - VCTRL_LOW) / KVCO_STEP)) + 1
    centres = np.round(VCTRL_LOW + KVCO_STEP * np.arange(count), 6)
    keep = (centres - width / 2 >= v_low - 1e-9) & (centres + width / 2 <= v_high + 1e-9)
    return centres[keep]


def kvco_windows(vctrl, frequency, centres, width=KVCO_WIDTH):
    """Per VCTRL window: centre, least-squares slope (Hz/V), mean frequency and period count."""
    rows = []
    for centre in centres:
        inside = (vctrl >= centre - width / 2) & (vctrl < centre + width / 2)
        count = int(inside.sum())
        slope = mean = np.nan
        if count >= 1:
            mean = frequency[inside].mean()
        if count >= 2:
            volts = vctrl[inside] - vctrl[inside].mean()
            spread = np.sum(volts * volts)
            if spread > 0:
                slope = np.sum(volts * (frequency[inside] - mean)) / spread
        rows.append((centre, slope, mean, count))
    return np.array(rows, dtype=float).reshape(-1, 4)


def band_chain(f_low, f_high):
    """Span of the run of overlapping bands around 2.45 GHz, and the least overlap."""
    bottom = np.minimum(f_low, f_high)
    top = np.maximum(f_low, f_high)
    middle = 0.5 * (top[:-1] + bottom[1:])
    overlaps = 100.0 * (top[:-1] - bottom[1:]) / middle
    linked = top[:-1] >= bottom[1:]

    runs = []
    first = 0
    for band in range(len(linked)):
        if not linked[band]:
            runs.append(range(first, band + 1))
            first = band + 1
    runs.append(range(first, len(bottom)))

    holding = [run for run in runs if any(bottom[k] <= CHANNEL_HZ <= top[k] for k in run)]
    if holding:
        chain = max(holding, key=lambda run: top[list(run)].max() - bottom[list(run)].min())
    else:
        distance = np.maximum(bottom - CHANNEL_HZ, CHANNEL_HZ - top)
        nearest = int(np.argmin(distance))
        chain = next(run for run in runs if nearest in run)

    bands = list(chain)
    return {
        "span_low": bottom[bands].min(),
        "span_high": top[bands].max(),
        "overlap_min": overlaps.min(),
        "overlaps": overlaps,
        "chain": (bands[0], bands[-1]),
    }


# ============================================================================
# Benches
# ============================================================================
def measure_tuning(deck, directory):
    names = ("t_enable", "t_first", "t_hold", "t_ramp", "t_back", "v_lo", "v_hi", "t_stop")
    t_enable, t_first, t_hold, t_ramp, t_back, v_lo, v_hi, t_stop = require(read_deck(deck), names, deck)
    segment = t_hold + t_ramp + t_back
    if t_stop < t_first + BAND_COUNT * segment - STOP_SLACK:
        raise DeckError(f"{deck}: t_stop ends before the band {BAND_COUNT - 1} segment does")

    record = read_record(Path(directory) / "tuning.txt", TUNING_COLUMNS, t_stop, t_enable)
    time = record["time"]
    level = half_supply(record)
    rising = rising_crossings(time, record["out"], level)
    midpoints, frequency = period_frequencies(rising)
    vctrl = np.interp(midpoints, time, record["vctrl"])
    code = band_code(record)
    centres = window_centres(v_lo, v_hi)

    band_figures = {}
    counted_slopes = []
    nearest = []
    for band in range(BAND_COUNT):
        ramp_start = t_first + band * segment + t_hold
        ramp_stop = ramp_start + t_ramp
        label = f"band {band} ramp"
        check_band(time, code, ramp_start, ramp_stop, band, label)

        # gain windows
        on_ramp = (midpoints >= ramp_start) & (midpoints <= ramp_stop)
        windows = kvco_windows(vctrl[on_ramp], frequency[on_ramp], centres)
        centre, slope, mean, count = windows.T
        in_ism = (mean >= ISM_LOW_HZ) & (mean <= ISM_HIGH_HZ)
        short = in_ism & (count < KVCO_PERIODS)
        if short.any():
            raise RecordError(f"{label}: {int(count[short][0])} periods in the Kvco window at "
                              f"{centre[short][0]:.3g} V, at least {KVCO_PERIODS} needed")
        fitted = (count >= KVCO_PERIODS) & np.isfinite(slope)
        if not fitted.any():
            raise RecordError(f"{label}: no Kvco window holds {KVCO_PERIODS} periods")
        counted = fitted & in_ism

        figures = {}
        if counted.any():
            figures[f"kvco_b{band}_ghz_per_v"] = slope[counted].max() / 1e9
            counted_slopes.append(slope[counted].max())
        steepest = np.flatnonzero(fitted)[np.argmax(slope[fitted])]
        figures[f"kvco_peak_vctrl_b{band}"] = centre[steepest]
        distance = np.maximum(ISM_LOW_HZ - mean[fitted], mean[fitted] - ISM_HIGH_HZ).clip(min=0).min()
        nearest.append((distance, slope[steepest]))

        # ramp ends
        figures[f"f_low_b{band}_ghz"] = span_frequency(
            rising, ramp_start, ramp_start + RAMP_EDGE, RAMP_PERIODS, f"{label} start") / 1e9
        figures[f"f_high_b{band}_ghz"] = span_frequency(
            rising, ramp_stop - RAMP_EDGE, ramp_stop, RAMP_PERIODS, f"{label} end") / 1e9

        # tail over the last ten periods
        ramp_rising = rising[(rising >= ramp_start) & (rising <= ramp_stop)]
        if ramp_rising.size <= TAIL_PERIODS:
            raise RecordError(f"{label}: fewer than {TAIL_PERIODS} periods")
        low, mean_tail, high = span_stats(time, record["tail"], ramp_rising[-TAIL_PERIODS - 1], ramp_rising[-1])
        figures[f"tail_min_b{band}"] = low
        figures[f"tail_mean_b{band}"] = mean_tail
        figures[f"tail_max_b{band}"] = high
        band_figures.update(figures)

    # When no band reaches 2.35 to 2.55 GHz the row has no window of its own,
    # so the steepest slope of the band that comes nearest stands in for it.
    # kvco_ism_windows says which case was taken.
    if counted_slopes:
        kvco_max = max(counted_slopes)
    else:
        kvco_max = min(nearest, key=lambda item: item[0])[1]

    result = {
        "kvco_max_ghz_per_v": kvco_max / 1e9,
        "kvco_ism_windows": len(counted_slopes),
        "start_ns": start_time(time, record["out"], record["vdd"], t_enable) * 1e9,
        "kick_end_ns": kick_end(time, record["kick"], record["vdd"], t_enable) * 1e9,
    }
    result.update(band_figures)
    return result


def measure_edges(deck, directory):
    names = ("t_enable", "t_first", "t_step", "t_window", "v_lo", "v_hi", "t_stop")
    t_enable, t_first, t_step, t_window, v_lo, v_hi, t_stop = require(read_deck(deck), names, deck)
    if t_window > t_step:
        raise DeckError(f"{deck}: t_window is longer than t_step")
    if t_stop < t_first + EDGE_STEPS * t_step - STOP_SLACK:
        raise DeckError(f"{deck}: t_stop ends before step {EDGE_STEPS - 1} does")

    # Coverage is defined at exactly 0.2 and 1.6 V, and a wider pair would overstate it.
    if abs(v_lo - VCTRL_LOW) > VCTRL_SLACK or abs(v_hi - VCTRL_HIGH) > VCTRL_SLACK:
        raise DeckError(f"{deck}: v_lo and v_hi must be {VCTRL_LOW} and {VCTRL_HIGH} V")

    record = read_record(Path(directory) / "edges.txt", EDGES_COLUMNS, t_stop, t_enable)
    time = record["time"]
    rising = rising_crossings(time, record["out"], half_supply(record))
    code = band_code(record)

    f_low = np.zeros(BAND_COUNT)
    f_high = np.zeros(BAND_COUNT)
    for step in range(EDGE_STEPS):
        band = step // 2
        stop = t_first + (step + 1) * t_step
        start = stop - t_window
        label = f"step {step} (band {band} at {'1.6' if step % 2 else '0.2'} V)"
        check_band(time, code, start, stop, band, label)
        frequency = span_frequency(rising, start, stop, STEP_PERIODS, label)
        if step % 2:
            f_high[band] = frequency
        else:
            f_low[band] = frequency

    chain = band_chain(f_low, f_high)
    result = {
        "span_low_ghz": chain["span_low"] / 1e9,
        "span_high_ghz": chain["span_high"] / 1e9,
        "overlap_min_pct": chain["overlap_min"],
    }
    for band in range(BAND_COUNT):
        result[f"f_low_b{band}_ghz"] = f_low[band] / 1e9
        result[f"f_high_b{band}_ghz"] = f_high[band] / 1e9
    for band, overlap in enumerate(chain["overlaps"]):
        result[f"overlap_b{band}_pct"] = overlap
    return result


def measure_wakeup(deck, directory):
    t_enable, t_stop = require(read_deck(deck), ("t_enable", "t_stop"), deck)
    record = read_record(Path(directory) / "wakeup.txt", WAKEUP_COLUMNS, t_stop, t_enable)
    time = record["time"]
    vdd = record["vdd"]
    out = record["out"]
    rising = rising_crossings(time, out, 0.5 * vdd)
    falling = falling_crossings(time, out, 0.5 * vdd)
    start = final_start(t_enable, t_stop)

    settle, final = settle_time(rising, t_enable, t_stop)
    found = np.unique(band_code(record)[(time >= start) & (time <= t_stop)])
    if found.size != 1:
        raise RecordError(f"band code changes over the final span ({', '.join(map(str, found))})")
    tap_min, _, tap_max = span_stats(time, record["tap"], start, t_stop)
    tail_min, tail_mean, tail_max = span_stats(time, record["tail"], start, t_stop)
    # VBN settling is a diagnostic, so a bias that never holds 0.5 mV is
    # reported by its ripple instead of voiding the wake-up figures
    vbn_final = time_mean(time, record["vbn"], start, t_stop)
    final_span = (time >= start) & (time <= t_stop)
    vbn_ripple = np.abs(record["vbn"][final_span] - vbn_final).max()
    vbn_settle = level_settle(time, record["vbn"], t_enable, vbn_final, VBN_BAND, start)

    figures = {
        "settle_ns": settle * 1e9,
        "final_ghz": final / 1e9,
        "swing_pct": swing_pct(time, out, vdd, start, t_stop),
        "duty_pct": duty_pct(rising, falling, start, t_stop),
        "band": int(found[0]),
        "tap_min": tap_min,
        "tap_max": tap_max,
        "tail_min": tail_min,
        "tail_mean": tail_mean,
        "tail_max": tail_max,
        "kick_end_ns": kick_end(time, record["kick"], vdd, t_enable) * 1e9,
        "vbn_ripple_mv": vbn_ripple * 1e3,
    }
    if vbn_settle is not None:
        figures["vbn_settle_ns"] = vbn_settle * 1e9
    return figures


def measure_power(deck, directory):
    t_enable, t_stop, periods = require(read_deck(deck), ("t_enable", "t_stop", "periods"), deck)
    if periods < 1 or periods != round(periods):
        raise DeckError(f"{deck}: periods = {periods:g} is not a whole number")
    periods = int(round(periods))

    record = read_record(Path(directory) / "power.txt", POWER_COLUMNS, t_stop, t_enable)
    time = record["time"]
    rising = rising_crossings(time, record["out"], half_supply(record))
    rising = rising[(rising > t_enable) & (rising <= t_stop)]
    if rising.size < periods + 1:
        raise RecordError(f"{max(rising.size - 1, 0)} periods before t_stop, {periods} needed")
    first, last = rising[-periods - 1], rising[-1]

    current = time_mean(time, record["ivdd"], first, last)
    supply = time_mean(time, record["vdd"], first, last)
    return {
        "final_ghz": periods / (last - first) / 1e9,
        "supply_mw": current * supply * 1e3,
    }


def measure_powerdown(deck, directory):
    t_off, t_stop, t_average = require(read_deck(deck), ("t_off", "t_stop", "t_average"), deck)
    start = t_stop - t_average
    if t_average <= 0 or t_off > start:
        raise DeckError(f"{deck}: the averaging window must follow t_off")

    currents = {}
    for case in ("high", "low"):
        path = Path(directory) / f"powerdown_{case}.txt"
        record = read_record(path, POWERDOWN_COLUMNS, t_stop, start)
        time = record["time"]
        window = (time >= start) & (time <= t_stop)
        if np.any(record["en"][window] > half_supply(record)[window]):
            raise RecordError(f"{path}: en is not low over the averaging window")
        currents[case] = time_mean(time, record["ivdd"], start, t_stop)

    return {
        "supply_ua": max(currents.values()) * 1e6,
        "supply_high_ua": currents["high"] * 1e6,
        "supply_low_ua": currents["low"] * 1e6,
    }


BENCHES = {
    "tuning":    measure_tuning,
    "edges":     measure_edges,
    "wakeup":    measure_wakeup,
    "power":     measure_power,
    "powerdown": measure_powerdown,
}


def measure(bench, deck, directory):
    return BENCHES[bench](deck, directory)


# ============================================================================
# Command line
# ============================================================================
def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value):.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rebandring.measure",
                                     description="Print the figures of one RebandRing bench run.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("deck", help="the bench deck holding the schedule .param lines")
    parser.add_argument("--dir", help="folder of the records (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("measure: no record folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures = measure(args.bench, args.deck, directory)
    except MeasureError as error:
        print(f"measure: {args.bench}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
