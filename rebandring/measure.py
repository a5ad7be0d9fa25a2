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
BAND_COUNT      = 8
EDGE_STEPS      = 16
CHANNEL_HZ      = 2.45e9
ISM_LOW_HZ      = 2.35e9
ISM_HIGH_HZ     = 2.55e9
FINE_LOW_HZ     = 2.3e9
FINE_HIGH_HZ    = 2.6e9
VCTRL_LOW       = 0.2
VCTRL_HIGH      = 1.6
COARSE_SPACING  = 0.2
FINE_SPACING    = 0.025
SPACING_SLACK   = 1e-4
VCTRL_SLACK     = 5e-3

HYSTERESIS      = 0.2
SETTLED_SHARE   = 1e-3
HALF_PERIODS    = 3
GAP_PERIODS     = 2.0
MEAN_PERIODS    = 10
FINAL_SHARE     = 0.2
FINAL_PERIODS   = 20
SETTLE_SHARE    = 0.01
RUN_PERIODS     = 10
LEVEL_SHARE     = 0.5
LEVEL_POINTS    = 5
SWING_LOW       = 0.1
SWING_HIGH      = 0.9
POWER_SHARE     = 0.005
VBN_BAND        = 0.5e-3
POWER_DOWN      = 1e-6
WAKE_RECORD     = 600e-9

STOP_SLACK      = 1e-12

TUNING_COLUMNS    = ("out", "vdd", "vctrl", "en", "band0", "band1", "band2", "tail", "vbn", "vth", "kick")
STEP_COLUMNS      = ("pass", "band", "vctrl", "t_read", "t_end")
EDGES_COLUMNS     = ("out", "vdd", "vctrl", "en", "band0", "band1", "band2")
WAKEUP_COLUMNS    = ("out", "vdd", "en", "tap", "tail", "vbn", "vbc", "vcn", "vcp", "kick",
                     "band0", "band1", "band2")
POWER_COLUMNS     = ("out", "vdd", "ivdd", "vctrl", "band0", "band1", "band2")
POWERDOWN_COLUMNS = ("vdd", "ivdd", "en")


class MeasureError(Exception):
    pass


class RecordError(MeasureError):
    pass


class DeckError(MeasureError):
    pass


class Figures(dict):
    """Figures in print order, with notes on any figure left out."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.notes = []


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


def read_table(path, required):
    """Columns of an ngspice wrdata file, checked for names, shape and values."""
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

    columns = {}
    for index, name in enumerate(names):
        if name in columns and not np.array_equal(columns[name], data[:, index]):
            raise RecordError(f"{path}: column {name} appears twice with different values")
        columns.setdefault(name, data[:, index])
    return columns


def read_record(path, required, stop, start=0.0):
    """Columns of a transient record that must span start to stop."""
    record = read_table(path, required)
    path = Path(path)
    if next(iter(record)) != "time":
        raise RecordError(f"{path}: first column is {next(iter(record))}, not time")

    time = record["time"]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        row = backward[0] + 1
        raise RecordError(f"{path}: time does not increase at data row {row + 1} ({time[row]:.6g} s)")
    if time[0] > start + STOP_SLACK:
        raise RecordError(f"{path}: record starts at {time[0] * 1e9:.6g} ns, after {start * 1e9:.6g} ns")
    if time[-1] < stop - STOP_SLACK:
        raise RecordError(f"{path}: record ends at {time[-1] * 1e9:.6g} ns, "
                          f"before the intended stop at {stop * 1e9:.6g} ns")
    return record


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


def check_level(time, values, start, stop, expected, name, label):
    level = time_mean(time, values, start, stop)
    if abs(level - expected) > VCTRL_SLACK:
        raise RecordError(f"{label}: {name} averages {level:.4g} V where {expected:.4g} V is expected")


# ============================================================================
# Crossings and periods
# ============================================================================
def crossings(time, signal, level, band=0.0, rising=True):
    """Interpolated times where signal passes level, with hysteresis.

    A crossing counts only once the signal has gone from below level - band
    to above level + band (or the reverse), and it is placed at the last
    pass through level before that, so noise on a slow edge adds nothing.
    """
    offset = np.asarray(signal, dtype=float) - level
    band = np.broadcast_to(np.asarray(band, dtype=float), offset.shape)
    side = np.where(offset > band, 1, np.where(offset < -band, -1, 0))
    visits = np.flatnonzero(side)
    if visits.size < 2:
        return np.empty(0)
    states = side[visits]
    change = np.flatnonzero(states[1:] != states[:-1]) + 1
    wanted = 1 if rising else -1
    arrivals = visits[change[states[change] == wanted]]

    above = offset > 0
    if rising:
        passes = np.flatnonzero(~above[:-1] & above[1:])
    else:
        passes = np.flatnonzero(above[:-1] & ~above[1:])
    index = passes[np.searchsorted(passes, arrivals, side="left") - 1]
    before = offset[index]
    after = offset[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def rising_crossings(time, signal, level, band=0.0):
    return crossings(time, signal, level, band, rising=True)


def falling_crossings(time, signal, level, band=0.0):
    return crossings(time, signal, level, band, rising=False)


def output_edges(record):
    """Rising and falling crossings of OUT at VDD/2, with hysteresis of 20% of VDD."""
    time, out, vdd = record["time"], record["out"], record["vdd"]
    level, band = 0.5 * vdd, HYSTERESIS * vdd
    return rising_crossings(time, out, level, band), falling_crossings(time, out, level, band)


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


def check_running(rising, start, stop, label):
    """Raise when the output pauses in a span for more than two periods."""
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 3:
        raise RecordError(f"{label}: output does not swing between {start * 1e9:.6g} and {stop * 1e9:.6g} ns")
    period = np.median(np.diff(inside))
    bounds = np.concatenate(([start], inside, [stop]))
    gaps = np.diff(bounds)
    worst = int(np.argmax(gaps))
    if gaps[worst] > GAP_PERIODS * period:
        raise RecordError(f"{label}: output stops from {bounds[worst] * 1e9:.6g} to {bounds[worst + 1] * 1e9:.6g} ns, "
                          f"{gaps[worst] / period:.1f} periods")


def window_frequency(rising, start, stop, label):
    """Frequency over a read window whose two halves agree within 0.1%."""
    middle = 0.5 * (start + stop)
    first = span_frequency(rising, start, middle, HALF_PERIODS, f"{label}, first half")
    second = span_frequency(rising, middle, stop, HALF_PERIODS, f"{label}, second half")
    change = second / first - 1.0
    if abs(change) > SETTLED_SHARE:
        raise RecordError(f"{label}: the halves of the read window differ by {100 * change:+.3f}% "
                          f"({first / 1e9:.6g} and {second / 1e9:.6g} GHz), so it has not settled")
    check_running(rising, start, stop, label)
    return span_frequency(rising, start, stop, 2 * HALF_PERIODS, label)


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


def settled_levels(time, out, rising, falling, start, stop):
    """Median of OUT over the middle half of every high and every low phase in a span.

    Overshoot right after each edge is left out, so a short swing reads as
    the levels the output settles to.
    """
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise RecordError(f"no whole period between {start * 1e9:.6g} and {stop * 1e9:.6g} ns")
    following = np.searchsorted(falling, rising[:-1], side="right")
    if following[-1] >= falling.size or np.any(falling[following] >= rising[1:]):
        raise RecordError("period without a falling crossing")
    fall = falling[following]

    offsets = 0.5 * (1.0 - LEVEL_SHARE) + LEVEL_SHARE * np.linspace(0.0, 1.0, LEVEL_POINTS)
    high_times = rising[:-1, None] + (fall - rising[:-1])[:, None] * offsets
    low_times = fall[:, None] + (rising[1:] - fall)[:, None] * offsets
    return np.median(np.interp(high_times, time, out)), np.median(np.interp(low_times, time, out))


def swing_pct(time, out, vdd, rising, falling, start, stop):
    high, low = settled_levels(time, out, rising, falling, start, stop)
    return 100.0 * (high - low) / time_mean(time, vdd, start, stop)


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
    start = final_start(t_enable, t_stop)
    final = span_frequency(rising, start, t_stop, FINAL_PERIODS, "final span")
    check_running(rising, start, t_stop, "final span")

    ends, means = running_mean_frequency(rising)
    outside = np.flatnonzero(np.abs(means / final - 1.0) > SETTLE_SHARE)
    first = outside[-1] + 1 if outside.size else 0
    if first >= ends.size:
        raise RecordError("the ten-period mean never stays within 1% of the final frequency")
    return ends[first] - t_enable, final


def start_time(time, out, vdd, rising, t_enable):
    """Enable edge to the end of the first output cycle that spans 10% to 90% of VDD."""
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
    rising = rising_crossings(time, kick, 0.5 * vdd, HYSTERESIS * vdd)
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


def check_enable(time, en, vdd, start, stop, high, label):
    window = (time >= start) & (time <= stop)
    wrong = (en[window] > 0.5 * vdd[window]) != high
    if wrong.any():
        raise RecordError(f"{label}: en is not {'high' if high else 'low'} between "
                          f"{start * 1e9:.6g} and {stop * 1e9:.6g} ns")


# ============================================================================
# Tuning law and band chain
# ============================================================================
def law_pairs(vctrl, frequency):
    """Adjacent steps of one band, sorted by VCTRL: lower and upper VCTRL,
    lower and upper frequency, and slope in Hz/V."""
    order = np.argsort(vctrl)
    vctrl = np.asarray(vctrl, dtype=float)[order]
    frequency = np.asarray(frequency, dtype=float)[order]
    slope = np.diff(frequency) / np.diff(vctrl)
    return vctrl[:-1], vctrl[1:], frequency[:-1], frequency[1:], slope


def touches(f_one, f_two, low, high):
    """Pairs whose frequency span reaches into low to high."""
    return (np.maximum(f_one, f_two) >= low) & (np.minimum(f_one, f_two) <= high)


def check_spacing(band, vctrl, frequency):
    """Raise unless steps span 0.2 to 1.6 V, at most 0.2 V apart and at most
    25 mV apart wherever the band lies in 2.3 to 2.6 GHz."""
    v_one, v_two, f_one, f_two, _ = law_pairs(vctrl, frequency)
    ends = (np.min(vctrl), np.max(vctrl))
    if abs(ends[0] - VCTRL_LOW) > SPACING_SLACK or abs(ends[1] - VCTRL_HIGH) > SPACING_SLACK:
        raise RecordError(f"band {band}: steps run from {ends[0]:.4g} to {ends[1]:.4g} V, "
                          f"not {VCTRL_LOW} to {VCTRL_HIGH} V")
    spacing = v_two - v_one
    if np.any(spacing < SPACING_SLACK):
        index = int(np.argmin(spacing))
        raise RecordError(f"band {band}: two steps at {v_one[index]:.4g} V")
    near = touches(f_one, f_two, FINE_LOW_HZ, FINE_HIGH_HZ)
    allowed = np.where(near, FINE_SPACING, COARSE_SPACING) + SPACING_SLACK
    wide = np.flatnonzero(spacing > allowed)
    if wide.size:
        index = wide[0]
        raise RecordError(f"band {band}: steps at {v_one[index]:.4g} and {v_two[index]:.4g} V are "
                          f"{spacing[index] * 1e3:.0f} mV apart at {f_one[index] / 1e9:.4g} to "
                          f"{f_two[index] / 1e9:.4g} GHz, where at most {allowed[index] * 1e3:.0f} mV is allowed")


def band_chain(f_low, f_high):
    """Bands sorted by frequency, the overlap at every joint and the chain that holds 2.45 GHz.

    A joint is where the next band by lower end starts, and its overlap is
    measured against the highest frequency any band below it reaches, as a
    share of the frequency where they meet; a gap gives a negative overlap.
    """
    bottom = np.minimum(f_low, f_high)
    top = np.maximum(f_low, f_high)
    order = np.lexsort((top, bottom))

    joints = []
    chains = [[order[0]]]
    reach = top[order[0]]
    below = order[0]
    for band in order[1:]:
        meet = min(reach, top[band])
        overlap = 100.0 * (meet - bottom[band]) / (0.5 * (meet + bottom[band]))
        joints.append((int(below), int(band), overlap))
        if overlap < 0:
            chains.append([])
        chains[-1].append(band)
        if top[band] >= reach:
            reach, below = top[band], band

    # Where no chain holds the channel the nearest one is taken, so the end
    # that misses reads as a miss and the other end keeps its true figure.
    distance = [max(bottom[chain].min() - CHANNEL_HZ, CHANNEL_HZ - top[chain].max(), 0.0)
                for chain in chains]
    chain = chains[int(np.argmin(distance))]
    return {
        "order": [int(band) for band in order],
        "joints": joints,
        "overlap_min": min(overlap for _, _, overlap in joints),
        "chain": sorted(int(band) for band in chain),
        "holds_channel": min(distance) == 0.0,
        "span_low": bottom[chain].min(),
        "span_high": top[chain].max(),
    }


# ============================================================================
# Tuning bench
# ============================================================================
def tuning_steps(deck, directory):
    """Step table of a tuning run, checked against the deck's coarse staircase."""
    params = read_deck(deck)
    v_lo, v_hi, v_coarse, v_fine = require(params, ("v_lo", "v_hi", "v_coarse", "v_fine"), deck)
    if abs(v_lo - VCTRL_LOW) > SPACING_SLACK or abs(v_hi - VCTRL_HIGH) > SPACING_SLACK:
        raise DeckError(f"{deck}: v_lo and v_hi must be {VCTRL_LOW} and {VCTRL_HIGH} V")
    if v_coarse > COARSE_SPACING + SPACING_SLACK or v_fine > FINE_SPACING + SPACING_SLACK:
        raise DeckError(f"{deck}: v_coarse and v_fine must be at most {COARSE_SPACING} V and {FINE_SPACING} V")

    table = read_table(Path(directory) / "tuning_steps.txt", STEP_COLUMNS)
    steps = np.column_stack([table[name] for name in STEP_COLUMNS])
    if np.any(steps[:, 4] <= steps[:, 3]):
        raise RecordError("tuning_steps.txt: a read window ends before it starts")
    if not np.all(np.isin(steps[:, 0], (0, 1))) or not np.all(np.isin(steps[:, 1], np.arange(BAND_COUNT))):
        raise RecordError("tuning_steps.txt: pass or band out of range")

    levels = v_lo + v_coarse * np.arange(int(round((v_hi - v_lo) / v_coarse)) + 1)
    for band in range(BAND_COUNT):
        coarse = steps[(steps[:, 0] == 0) & (steps[:, 1] == band), 2]
        found = [np.any(np.abs(coarse - level) < SPACING_SLACK) for level in levels]
        if not all(found):
            missing = levels[np.logical_not(found)][0]
            raise RecordError(f"tuning_steps.txt: band {band} lacks its coarse step at {missing:.4g} V")
    return steps


def step_reading(record, rising, band, vctrl, t_read, t_end, label):
    time = record["time"]
    check_band(time, band_code(record), t_read, t_end, band, label)
    check_level(time, record["vctrl"], t_read, t_end, vctrl, "vctrl", label)
    frequency = window_frequency(rising, t_read, t_end, label)
    _, _, tail_peak = span_stats(time, record["tail"], t_read, t_end)
    return (frequency, tail_peak, time_mean(time, record["vbn"], t_read, t_end),
            time_mean(time, record["vth"], t_read, t_end))


def measure_tuning(deck, directory):
    (t_enable,) = require(read_deck(deck), ("t_enable",), deck)
    if t_enable < POWER_DOWN - STOP_SLACK:
        raise DeckError(f"{deck}: t_enable leaves less than 1 us of power-down")
    steps = tuning_steps(deck, directory)

    # records, one coarse and one per band with fine steps
    sources = {(0, None): Path(directory) / "tuning_coarse.txt"}
    for band in np.unique(steps[steps[:, 0] == 1, 1]).astype(int):
        sources[(1, band)] = Path(directory) / f"tuning_fine_b{band}.txt"

    readings = []
    figures = Figures()
    for (pass_id, band), path in sources.items():
        rows = steps[(steps[:, 0] == pass_id) & ((steps[:, 1] == band) if band is not None else True)]
        record = read_record(path, TUNING_COLUMNS, rows[:, 4].max())
        rising, _ = output_edges(record)
        if pass_id == 0:
            time, vdd = record["time"], record["vdd"]
            check_enable(time, record["en"], vdd, 1e-9, t_enable - 1e-9, False, "power-down")
            check_enable(time, record["en"], vdd, t_enable + 1e-9, time[-1], True, "coarse pass")
            figures["start_ns"] = start_time(time, record["out"], vdd, rising, t_enable) * 1e9
            figures["kick_end_ns"] = kick_end(time, record["kick"], vdd, t_enable) * 1e9
        for _, step_band, vctrl, t_read, t_end in rows:
            label = f"band {int(step_band)} {'fine' if pass_id else 'coarse'} step at {vctrl:.4g} V"
            readings.append((pass_id, int(step_band), vctrl,
                             *step_reading(record, rising, int(step_band), vctrl, t_read, t_end, label)))
    readings = np.array(readings)

    # law of each band, fine steps in place of coarse ones where both exist
    counted_slopes = []
    falling = []
    band_figures = {}
    margins = []
    for band in range(BAND_COUNT):
        rows = readings[readings[:, 1] == band]
        fine = rows[rows[:, 0] == 1]
        if fine.size:
            low, high = fine[:, 2].min() - SPACING_SLACK, fine[:, 2].max() + SPACING_SLACK
            outside = (rows[:, 0] == 0) & ((rows[:, 2] < low) | (rows[:, 2] > high))
            rows = np.concatenate((rows[outside], fine))
        rows = rows[np.argsort(rows[:, 2])]
        vctrl, frequency = rows[:, 2], rows[:, 3]
        check_spacing(band, vctrl, frequency)

        v_one, v_two, f_one, f_two, slope = law_pairs(vctrl, frequency)
        counted = touches(f_one, f_two, ISM_LOW_HZ, ISM_HIGH_HZ)
        counted_slopes.extend(slope[counted])
        falling.extend((band, 0.5 * (v_one[k] + v_two[k]), slope[k])
                       for k in np.flatnonzero(counted & (slope < 0)))

        steepest = int(np.argmax(slope))
        peak = int(np.argmax(rows[:, 4]))
        margin = rows[peak, 5] - rows[peak, 6] - rows[peak, 4]
        margins.append(margin)
        band_figures.update({
            f"kvco_peak_b{band}_ghz_per_v": slope[steepest] / 1e9,
            f"kvco_peak_vctrl_b{band}":     0.5 * (v_one[steepest] + v_two[steepest]),
            f"f_low_b{band}_ghz":           frequency[0] / 1e9,
            f"f_high_b{band}_ghz":          frequency[-1] / 1e9,
            f"tail_peak_b{band}":           rows[peak, 4],
            f"vbn_b{band}":                 rows[peak, 5],
            f"vbn_minus_vth_minus_tail_b{band}": margin,
        })

    # A falling law or no band in the ISM band leaves the row without a figure.
    result = Figures()
    if falling:
        band, vctrl, slope = min(falling, key=lambda item: item[2])
        result.notes.append(f"the law falls inside 2.35 to 2.55 GHz in {len(falling)} step pairs, steepest in "
                            f"band {band} at {vctrl:.4g} V ({slope / 1e9:.3g} GHz/V), so kvco_max_ghz_per_v "
                            "is left out")
    elif not counted_slopes:
        result.notes.append("no band lies between 2.35 and 2.55 GHz, so kvco_max_ghz_per_v is left out")
    else:
        result["kvco_max_ghz_per_v"] = max(counted_slopes) / 1e9
    result["kvco_ism_windows"] = len(counted_slopes)
    result["kvco_falling_windows"] = len(falling)
    result["kvco_fine_steps"] = int(np.sum(readings[:, 0] == 1))
    result.update(figures)
    result["vth_leg"] = readings[:, 6].mean()
    result["vbn_minus_vth_minus_tail_min"] = min(margins)
    result.update(band_figures)
    return result


# ============================================================================
# Other benches
# ============================================================================
def measure_edges(deck, directory):
    names = ("t_enable", "t_first", "t_step", "t_settle", "v_lo", "v_hi", "t_stop")
    t_enable, t_first, t_step, t_settle, v_lo, v_hi, t_stop = require(read_deck(deck), names, deck)
    if t_settle >= t_step:
        raise DeckError(f"{deck}: t_settle leaves no read window in t_step")
    if t_stop < t_first + EDGE_STEPS * t_step - STOP_SLACK:
        raise DeckError(f"{deck}: t_stop ends before step {EDGE_STEPS - 1} does")

    # Coverage is defined at exactly 0.2 and 1.6 V, and a wider pair would overstate it.
    if abs(v_lo - VCTRL_LOW) > SPACING_SLACK or abs(v_hi - VCTRL_HIGH) > SPACING_SLACK:
        raise DeckError(f"{deck}: v_lo and v_hi must be {VCTRL_LOW} and {VCTRL_HIGH} V")

    record = read_record(Path(directory) / "edges.txt", EDGES_COLUMNS, t_stop)
    time = record["time"]
    rising, _ = output_edges(record)
    code = band_code(record)
    check_enable(time, record["en"], record["vdd"], t_enable + 1e-9, t_stop, True, "edges")

    f_low = np.zeros(BAND_COUNT)
    f_high = np.zeros(BAND_COUNT)
    for step in range(EDGE_STEPS):
        band = step // 2
        start = t_first + step * t_step + t_settle
        stop = t_first + (step + 1) * t_step
        vctrl = v_hi if step % 2 else v_lo
        label = f"step {step} (band {band} at {vctrl:.4g} V)"
        check_band(time, code, start, stop, band, label)
        check_level(time, record["vctrl"], start, stop, vctrl, "vctrl", label)
        frequency = window_frequency(rising, start, stop, label)
        if step % 2:
            f_high[band] = frequency
        else:
            f_low[band] = frequency

    chain = band_chain(f_low, f_high)
    result = Figures()
    if not chain["holds_channel"]:
        result.notes.append("no chain of overlapping bands holds 2.45 GHz, so the span is that "
                            "of the nearest chain")
    result["span_low_ghz"] = chain["span_low"] / 1e9
    result["span_high_ghz"] = chain["span_high"] / 1e9
    result["overlap_min_pct"] = chain["overlap_min"]
    result["chain_bands"] = len(chain["chain"])
    result["chain_holds_channel"] = int(chain["holds_channel"])
    for band in range(BAND_COUNT):
        result[f"f_low_b{band}_ghz"] = f_low[band] / 1e9
        result[f"f_high_b{band}_ghz"] = f_high[band] / 1e9
    for below, above, overlap in chain["joints"]:
        result[f"overlap_b{below}_b{above}_pct"] = overlap
    return result


def measure_wakeup(deck, directory):
    names = ("t_run", "t_off", "t_enable", "t_stop")
    t_run, t_off, t_enable, t_stop = require(read_deck(deck), names, deck)
    if not t_run < t_off < t_enable < t_stop:
        raise DeckError(f"{deck}: t_run, t_off, t_enable and t_stop must follow in that order")
    if t_enable - t_off < POWER_DOWN - STOP_SLACK or t_stop - t_enable < WAKE_RECORD - STOP_SLACK:
        raise DeckError(f"{deck}: the schedule needs 1 us of power-down and 600 ns of record after t_enable")

    record = read_record(Path(directory) / "wakeup.txt", WAKEUP_COLUMNS, t_stop)
    time = record["time"]
    vdd = record["vdd"]
    out = record["out"]
    rising, falling = output_edges(record)
    start = final_start(t_enable, t_stop)

    # running, then power-down, then the enable edge
    check_enable(time, record["en"], vdd, t_off + 1e-9, t_enable - 1e-9, False, "power-down")
    check_enable(time, record["en"], vdd, t_enable + 1e-9, t_stop, True, "wake-up")
    span_frequency(rising, t_run, t_off, RUN_PERIODS, "run before power-down")

    settle, final = settle_time(rising, t_enable, t_stop)
    found = np.unique(band_code(record)[(time >= t_run) & (time <= t_stop)])
    if found.size != 1:
        raise RecordError(f"band code changes during the record ({', '.join(map(str, found))})")
    tap_min, _, tap_max = span_stats(time, record["tap"], start, t_stop)
    tail_min, tail_mean, tail_max = span_stats(time, record["tail"], start, t_stop)

    figures = Figures({
        "settle_ns": settle * 1e9,
        "final_ghz": final / 1e9,
        "swing_pct": swing_pct(time, out, vdd, rising, falling, start, t_stop),
        "duty_pct": duty_pct(rising, falling, start, t_stop),
        "band": int(found[0]),
        "tap_min": tap_min,
        "tap_max": tap_max,
        "tail_min": tail_min,
        "tail_mean": tail_mean,
        "tail_max": tail_max,
        "kick_end_ns": kick_end(time, record["kick"], vdd, t_enable) * 1e9,
    })
    for name in ("vbn", "vbc", "vcn", "vcp"):
        low, _, high = span_stats(time, record[name], start, t_stop)
        figures[f"{name}_ripple_mv"] = (high - low) * 1e3

    # VBN settling is a diagnostic, so a bias that never holds 0.5 mV is
    # reported by its ripple instead of voiding the wake-up figures
    vbn_final = time_mean(time, record["vbn"], start, t_stop)
    vbn_settle = level_settle(time, record["vbn"], t_enable, vbn_final, VBN_BAND, start)
    if vbn_settle is not None:
        figures["vbn_settle_ns"] = vbn_settle * 1e9
    return figures


def measure_power(deck, directory):
    t_enable, t_stop, periods = require(read_deck(deck), ("t_enable", "t_stop", "periods"), deck)
    if periods < 2 or periods != round(periods):
        raise DeckError(f"{deck}: periods = {periods:g} is not a whole number of at least 2")
    periods = int(round(periods))

    record = read_record(Path(directory) / "power.txt", POWER_COLUMNS, t_stop)
    time = record["time"]
    rising, _ = output_edges(record)
    rising = rising[(rising > t_enable) & (rising <= t_stop)]
    if rising.size < periods + 1:
        raise RecordError(f"{max(rising.size - 1, 0)} periods before t_stop, {periods} needed")
    first, last = rising[-periods - 1], rising[-1]
    frequency = window_frequency(rising, first, last, f"last {periods} periods")
    check_running(rising, first, t_stop, "end of record")
    if abs(frequency / CHANNEL_HZ - 1.0) > POWER_SHARE:
        raise RecordError(f"the record runs at {frequency / 1e9:.5g} GHz, outside 2.45 GHz +- 0.5%, "
                          "so the search did not converge")

    found = np.unique(band_code(record)[(time >= first) & (time <= last)])
    if found.size != 1:
        raise RecordError(f"band code changes over the last {periods} periods")
    current = time_mean(time, record["ivdd"], first, last)
    supply = time_mean(time, record["vdd"], first, last)
    return Figures({
        "supply_mw": current * supply * 1e3,
        "final_ghz": frequency / 1e9,
        "band": int(found[0]),
        "vctrl_v": time_mean(time, record["vctrl"], first, last),
    })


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

    return Figures({
        "supply_ua": max(currents.values()) * 1e6,
        "supply_high_ua": currents["high"] * 1e6,
        "supply_low_ua": currents["low"] * 1e6,
    })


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

    for note in figures.notes:
        print(f"measure: {args.bench}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
