# ============================================================================
# synth.py   synthetic bench records and decks for measurement tests
# ============================================================================
import functools
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NS   = 1e-9
GHZ  = 1e9

with open(HERE / "cases.toml", "rb") as handle:
    CASES = tomllib.load(handle)

VDD = CASES["vdd"]


# ============================================================================
# Waveform pieces
# ============================================================================
def time_grid(stop, step, seed=1):
    """Uneven time points from 0 to stop, as a simulator would place them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.4, int(1.2 * stop / step) + 16)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.3 * step], stop)


def phase(time, frequency):
    """Cycles run since time zero, by trapezoid integration."""
    cycles = 0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(cycles)))


def sine(cycles, amplitude=1.0):
    """0 to 1 sine that starts low, so it rises through 0.5 at a quarter cycle."""
    return 0.5 - 0.5 * amplitude * np.cos(2 * np.pi * cycles)


def trapezoid(cycles, duty=0.5, edge=0.2):
    """0 to 1 square with linear edges, rising through 0.5 at edge/2 and high for duty."""
    position = np.mod(cycles, 1.0)
    return np.clip(np.minimum(position / edge, (duty + edge - position) / edge), 0.0, 1.0)


def levels(time, points):
    """Piecewise-linear source from (time, value) points."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def enable_columns(time, enable, kick_end, stop):
    """EN rising at enable, and the kick gate low from enable to kick_end."""
    return {
        "kick": levels(time, [(0, VDD), (enable, VDD), (enable + 0.1 * NS, 0), (kick_end, 0),
                              (kick_end + 0.2 * NS, VDD), (stop, VDD)]),
        "en": levels(time, [(0, 0), (enable, 0), (enable + 0.1 * NS, VDD), (stop, VDD)]),
    }


def code_columns(code):
    return {f"band{bit}": VDD * ((code >> bit) & 1) for bit in range(3)}


def tone(frequency, shape="sine", duty=0.5, invert=False, seed=3):
    """Time and OUT of a steady tone, for the edge functions."""
    tones = CASES["tone"]
    samples = tones["square_samples"] if shape == "square" else tones["samples_per_cycle"]
    time = time_grid(tones["duration_ns"] * NS, 1.0 / (samples * frequency), seed)
    cycles = frequency * time
    if shape == "square":
        wave = trapezoid(cycles, duty, tones["square_edge"])
    else:
        wave = sine(cycles)
    if invert:
        wave = 1.0 - wave
    return time, VDD * wave


# ============================================================================
# Files
# ============================================================================
def record_text(columns, stop=None):
    """wrdata text of a record, cut after stop when given."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    if stop is not None:
        data = data[data[:, 0] <= stop]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in data)
    return " ".join(names) + "\n" + rows + "\n"


def spice_time(seconds):
    return f"{seconds / NS:.12g}n"


def deck_text(title, params):
    """A deck whose .param lines mix the spellings ngspice accepts."""
    lines = [title, "* schedule"]
    items = list(params.items())
    for index in range(0, len(items), 2):
        pair = items[index:index + 2]
        keyword = ".PARAM" if index % 4 else ".param"
        spaced = index % 4 == 0
        words = [f"{name} = {value}" if spaced else f"{name}={value}" for name, value in pair]
        lines.append(f"{keyword} " + " ".join(words))
    lines += [".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_bench(directory, bench, params, records):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / f"{bench}.sp"
    deck.write_text(deck_text(f"{bench} bench schedule", params))
    for name, text in records.items():
        (directory / f"{name}.txt").write_text(text)
    return deck


# ============================================================================
# Wake-up
# ============================================================================
def wakeup_phase(time):
    """Analytic cycles of the decaying wake-up frequency."""
    case = CASES["wakeup"]
    start = (case["t_enable_ns"] + case["delay_ns"]) * NS
    tau = case["tau_ns"] * NS
    elapsed = np.maximum(time - start, 0.0)
    return case["final_ghz"] * GHZ * (elapsed + case["offset"] * tau * (1.0 - np.exp(-elapsed / tau)))


@functools.lru_cache(maxsize=None)
def wakeup_columns(vbn_ripple=0.0):
    case = CASES["wakeup"]
    enable = case["t_enable_ns"] * NS
    stop = case["t_stop_ns"] * NS
    top = case["final_ghz"] * GHZ * (1 + case["offset"])
    time = time_grid(stop, 1.0 / (case["samples"] * top), seed=11)
    cycles = wakeup_phase(time)
    running = cycles > 0
    wave = trapezoid(cycles, case["duty"], case["edge"])
    square = np.where(running, wave, 0.0)
    symmetric = np.where(running, 2.0 * trapezoid(cycles, 0.5, case["edge"]) - 1.0, 0.0)

    vbn = case["vbn_final"] * (1.0 - np.exp(-np.maximum(time - enable, 0.0) / (case["vbn_tau_ns"] * NS)))
    vbn = vbn + vbn_ripple * np.sin(2 * np.pi * case["vbn_ripple_mhz"] * 1e6 * time) * (time > enable)
    kick_end = enable + case["kick_ns"] * NS
    return {
        "time": time,
        "out": VDD * (case["low"] + (case["high"] - case["low"]) * square),
        "vdd": np.full(time.size, VDD),
        "tap": np.where(running, case["tap_high"] - (case["tap_high"] - case["tap_low"]) * wave, VDD),
        "tail": case["tail_mean"] + case["tail_ripple"] * symmetric,
        "vbn": vbn,
        **enable_columns(time, enable, kick_end, stop),
        **code_columns(np.full(time.size, case["band"])),
    }


def wakeup_params():
    case = CASES["wakeup"]
    return {"t_enable": spice_time(case["t_enable_ns"] * NS), "t_stop": spice_time(case["t_stop_ns"] * NS)}


def write_wakeup(directory, cut_share=None, text=None, params=None, vbn_ripple=0.0):
    """Wake-up deck and record, cut at a share of the record after enable when asked."""
    case = CASES["wakeup"]
    stop = None
    if cut_share is not None:
        span = (case["t_stop_ns"] - case["t_enable_ns"]) * NS
        stop = case["t_enable_ns"] * NS + cut_share * span
    if text is None:
        text = record_text(wakeup_columns(vbn_ripple), stop)
    return write_bench(directory, "wakeup", params or wakeup_params(), {"wakeup": text})


def expected_settle_ns():
    """First end time of a ten-cycle span whose mean lies within 1% of the final frequency."""
    case = CASES["wakeup"]
    final = case["final_ghz"] * GHZ
    ends = np.arange(case["t_enable_ns"] + 20, case["t_enable_ns"] + 200, 0.001) * NS
    low = np.zeros_like(ends)
    high = np.full_like(ends, 20.0 / final)
    for _ in range(60):
        middle = 0.5 * (low + high)
        short = wakeup_phase(ends) - wakeup_phase(ends - middle) < 10
        low = np.where(short, middle, low)
        high = np.where(short, high, middle)
    settled = 10.0 / high <= 1.01 * final
    return (ends[np.argmax(settled)] - case["t_enable_ns"] * NS) / NS


# ============================================================================
# Tuning
# ============================================================================
def band_laws(variant=None):
    case = CASES["tuning"]
    laws = [list(row) for row in case["bands"]]
    if variant and "shift_ghz" in case[variant]:
        return [[a + case[variant]["shift_ghz"], b, d, v0] for a, b, d, v0 in laws]
    if variant:
        laws[case[variant]["band"]] = list(case[variant]["law"])
    return laws


def law_frequency(law, vctrl):
    a, b, d, v0 = law
    return (a + b * vctrl + d * np.tanh((vctrl - v0) / CASES["tuning"]["s"])) * GHZ


def law_slope(law, vctrl):
    a, b, d, v0 = law
    s = CASES["tuning"]["s"]
    return (b + d / s / np.cosh((vctrl - v0) / s) ** 2) * GHZ


def expected_kvco(law):
    """Largest slope in GHz/V at window centres 10 mV apart that lie in 2.35 to 2.55 GHz."""
    centres = np.round(0.2 + 0.01 * np.arange(141), 6)
    frequency = law_frequency(law, centres)
    counted = (frequency >= 2.35 * GHZ) & (frequency <= 2.55 * GHZ)
    if not counted.any():
        return None
    return law_slope(law, centres[counted]).max() / GHZ


def tuning_schedule():
    case = CASES["tuning"]
    segment = case["t_hold_ns"] + case["t_ramp_ns"] + case["t_back_ns"]
    starts = [(case["t_first_ns"] + band * segment) * NS for band in range(8)]
    return starts, segment * NS, case["t_first_ns"] * NS + 8 * segment * NS


def tuning_columns(variant=None, missing_band=None):
    case = CASES["tuning"]
    laws = band_laws(variant)
    enable = case["t_enable_ns"] * NS
    hold = case["t_hold_ns"] * NS
    ramp = case["t_ramp_ns"] * NS
    starts, segment, stop = tuning_schedule()

    # schedule of band and VCTRL
    points = [(0, 0.2), (starts[0] - 1e-12, 0.2)]
    for start in starts:
        points += [(start, case["v_lo"]), (start + hold, case["v_lo"]),
                   (start + hold + ramp, case["v_hi"]), (start + segment - 1e-12, case["v_lo"])]
    fastest = max(law_frequency(law, case["v_hi"]) for law in laws)
    time = time_grid(stop, 1.0 / (case["samples"] * fastest), seed=5)
    vctrl = levels(time, points)
    code = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, 7)
    if missing_band is not None:
        code = np.where(code == missing_band, missing_band - 1, code)

    # oscillation
    frequency = np.empty(time.size)
    for band in range(8):
        selected = code == band
        frequency[selected] = law_frequency(laws[band], vctrl[selected])
    begin = enable + case["delay_ns"] * NS
    frequency[time < begin] = 0.0
    cycles = phase(time, frequency)
    growth = 1.0 - np.exp(-np.maximum(time - begin, 0.0) / (case["grow_ns"] * NS))
    out = np.where(time < begin, 0.0, VDD * sine(cycles, growth))

    tail = case["tail_base"] + case["tail_step"] * code + case["tail_ripple"] * np.sin(2 * np.pi * cycles)
    kick_end = enable + case["kick_ns"] * NS
    return {
        "time": time,
        "out": out,
        "vdd": np.full(time.size, VDD),
        "vctrl": vctrl,
        "tail": tail,
        **enable_columns(time, enable, kick_end, stop),
        **code_columns(code),
    }


def tuning_params():
    case = CASES["tuning"]
    _, _, stop = tuning_schedule()
    params = {name: spice_time(case[f"{name}_ns"] * NS)
              for name in ("t_enable", "t_first", "t_hold", "t_ramp", "t_back")}
    params.update({"v_lo": f"{case['v_lo']}", "v_hi": f"{case['v_hi'] * 1000:g}m", "t_stop": spice_time(stop)})
    return params


@functools.lru_cache(maxsize=None)
def tuning_text(variant=None, missing_band=None, stop=None):
    return record_text(tuning_columns(variant, missing_band), stop)


def write_tuning(directory, variant=None, missing_band=None, stop=None):
    return write_bench(directory, "tuning", tuning_params(), {"tuning": tuning_text(variant, missing_band, stop)})


# ============================================================================
# Band edges
# ============================================================================
def edges_columns(table, missing_band=None, dead_step=None):
    case = CASES["edges"]
    rows = CASES["edges"][table]
    enable = case["t_enable_ns"] * NS
    first = case["t_first_ns"] * NS
    step = case["t_step_ns"] * NS
    stop = first + 16 * step

    starts = first + step * np.arange(16)
    time = time_grid(stop, 1.0 / (12 * max(rows["f_high"]) * GHZ), seed=9)
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, 15)
    index[time < first] = 0
    band = index // 2
    if missing_band is not None:
        band = np.where(band == missing_band, missing_band - 1, band)
    at_high = (index % 2 == 1) & (time >= first)
    frequency = np.where(at_high, np.take(rows["f_high"], band), np.take(rows["f_low"], band)) * GHZ
    frequency[time < enable + 0.5 * NS] = 0.0
    if dead_step is not None:
        frequency[(index == dead_step) & (time >= first)] = 0.0

    out = np.where(frequency > 0, VDD * sine(phase(time, frequency)), 0.0)
    return {
        "time": time,
        "out": out,
        "vdd": np.full(time.size, VDD),
        "vctrl": np.where(at_high, case["v_hi"], case["v_lo"]),
        **code_columns(band),
    }


def edges_params():
    case = CASES["edges"]
    stop = (case["t_first_ns"] + 16 * case["t_step_ns"]) * NS
    params = {name: spice_time(case[f"{name}_ns"] * NS) for name in ("t_enable", "t_first", "t_step", "t_window")}
    params.update({"v_lo": f"{case['v_lo']}", "v_hi": f"{case['v_hi']}", "t_stop": spice_time(stop)})
    return params


def write_edges(directory, table, missing_band=None, dead_step=None, params=None):
    text = record_text(edges_columns(table, missing_band, dead_step))
    return write_bench(directory, "edges", params or edges_params(), {"edges": text})


# ============================================================================
# Supply current
# ============================================================================
def write_power(directory, periods=None):
    case = CASES["power"]
    enable = case["t_enable_ns"] * NS
    stop = case["t_stop_ns"] * NS
    final = case["final_ghz"] * GHZ
    time = time_grid(stop, 1.0 / (16 * final), seed=13)
    running = time > enable
    cycles = np.where(running, final * (time - enable), 0.0)
    ivdd = np.where(running, case["current_ma"] + case["ripple_ma"] * np.cos(2 * np.pi * cycles),
                    case["idle_ma"]) * 1e-3
    columns = {
        "time": time,
        "out": np.where(running, VDD * sine(cycles), 0.0),
        "vdd": np.full(time.size, VDD),
        "ivdd": ivdd,
    }
    params = {"t_enable": spice_time(enable), "t_stop": spice_time(stop),
              "periods": str(periods if periods is not None else case["periods"])}
    return write_bench(directory, "power", params, {"power": record_text(columns)})


def powerdown_columns(leak_ua, en_low=True):
    case = CASES["powerdown"]
    off = case["t_off_ns"] * NS
    stop = case["t_stop_ns"] * NS
    time = time_grid(stop, 1 * NS, seed=17)
    decay = np.exp(-np.maximum(time - off, 0.0) / (case["tau_ns"] * NS))
    ivdd = np.where(time < off, case["run_ma"] * 1e-3, leak_ua * 1e-6 + case["run_ma"] * 1e-3 * decay)
    en = levels(time, [(0, VDD), (off, VDD), (off + 0.1 * NS, 0), (stop, 0)]) if en_low else np.full(time.size, VDD)
    return {"time": time, "vdd": np.full(time.size, VDD), "ivdd": ivdd, "en": en}


def write_powerdown(directory, leak_high_ua=None, leak_low_ua=None, en_low=True):
    case = CASES["powerdown"]
    high = case["leak_high_ua"] if leak_high_ua is None else leak_high_ua
    low = case["leak_low_ua"] if leak_low_ua is None else leak_low_ua
    params = {"t_off": spice_time(case["t_off_ns"] * NS), "t_stop": "1u",
              "t_average": spice_time(case["t_average_ns"] * NS)}
    records = {
        "powerdown_high": record_text(powerdown_columns(high, en_low)),
        "powerdown_low": record_text(powerdown_columns(low)),
    }
    return write_bench(directory, "powerdown", params, records)
