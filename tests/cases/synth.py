# ============================================================================
# synth.py   synthetic bench records and decks for measurement tests
# ============================================================================
import functools
import io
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
def time_grid(stop, step, seed=1, start=0.0):
    """Uneven time points from start to stop, as a simulator would place them."""
    generator = np.random.default_rng(seed)
    span = stop - start
    steps = step * generator.uniform(0.6, 1.4, int(1.2 * span / step) + 16)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.3 * step], stop)


def idle_then_running(enable, stop, step, seed):
    """Sparse points while the ring is off, dense ones from just before enable."""
    idle = np.linspace(0.0, enable - 1 * NS, 20)
    return np.concatenate((idle, time_grid(stop, step, seed, start=enable - 0.5 * NS)))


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


def switched(time, edges, first=0.0):
    """A 0 to VDD signal with 100 ps edges at the given times, alternating from first."""
    points = [(0.0, first)]
    level = first
    for edge in edges:
        points += [(edge - 50e-12, level), (edge + 50e-12, VDD - level)]
        level = VDD - level
    points.append((max(time[-1], points[-1][0]) + 1 * NS, level))
    return levels(time, points)


def kick_column(time, enable, kick_end):
    """The kick gate, low from the enable edge until kick_end."""
    return levels(time, [(0, VDD), (enable, VDD), (enable + 0.1 * NS, 0), (kick_end, 0),
                         (kick_end + 0.2 * NS, VDD), (max(time[-1], kick_end) + 1 * NS, VDD)])


def code_columns(code):
    return {f"band{bit}": VDD * ((code >> bit) & 1) for bit in range(3)}


def settling(time, starts, targets, tau, initial):
    """Frequency that moves to each target from its start time with a first-order lag."""
    frequency = np.empty(time.size)
    value = initial
    bounds = list(starts) + [np.inf]
    for index, target in enumerate(targets):
        inside = (time >= bounds[index]) & (time < bounds[index + 1])
        elapsed = time[inside] - bounds[index]
        frequency[inside] = target + (value - target) * np.exp(-elapsed / tau)
        value = target + (value - target) * np.exp(-(bounds[index + 1] - bounds[index]) / tau)
    frequency[time < bounds[0]] = initial
    return frequency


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


def slow_noisy_edge():
    """Time and OUT of a slow-edged square with seeded noise on every sample."""
    case = CASES["slow_edge"]
    frequency = case["frequency_ghz"] * GHZ
    time = time_grid(case["duration_ns"] * NS, 1.0 / (case["samples"] * frequency), case["seed"])
    noise = np.random.default_rng(case["seed"]).uniform(-case["noise"], case["noise"], time.size)
    return time, VDD * trapezoid(frequency * time, 0.5, case["edge"]) + noise


# ============================================================================
# Files
# ============================================================================
def record_text(columns, stop=None):
    """wrdata text of a record, cut after stop when given."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    if stop is not None:
        data = data[data[:, 0] <= stop]
    text = io.StringIO()
    text.write(" ".join(names) + "\n")
    np.savetxt(text, data, fmt="%.12e")
    return text.getvalue()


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
    """Analytic cycles of the decaying wake-up frequency, from the enable edge."""
    case = CASES["wakeup"]
    start = (case["t_enable_ns"] + case["delay_ns"]) * NS
    tau = case["tau_ns"] * NS
    elapsed = np.maximum(time - start, 0.0)
    return case["final_ghz"] * GHZ * (elapsed + case["offset"] * tau * (1.0 - np.exp(-elapsed / tau)))


def overshoot_wave(cycles, duty, edge):
    """OUT with overshoot after every edge that has died out by mid-phase."""
    shape = CASES["wakeup"]["overshoot"]
    low, high = shape["low_volts"], shape["high_volts"]
    position = np.mod(cycles, 1.0)
    after_rise = position - edge
    after_fall = position - (duty + edge)
    decay = shape["decay_cycles"]
    wave = low + (high - low) * trapezoid(cycles, duty, edge)
    wave += np.where((after_rise >= 0) & (after_rise < duty),
                     (shape["overshoot_volts"] - high) * np.exp(-np.maximum(after_rise, 0) / decay), 0.0)
    wave += np.where(after_fall >= 0,
                     (shape["undershoot_volts"] - low) * np.exp(-np.maximum(after_fall, 0) / decay), 0.0)
    return wave


@functools.lru_cache(maxsize=None)
def wakeup_columns(vbn_ripple=None, variant=None):
    case = CASES["wakeup"]
    run, off = case["t_run_ns"] * NS, case["t_off_ns"] * NS
    enable, stop = case["t_enable_ns"] * NS, case["t_stop_ns"] * NS
    top = case["final_ghz"] * GHZ * (1 + case["offset"])
    step = 1.0 / (case["samples"] * top)
    time = np.concatenate((time_grid(off + 1 * NS, step, seed=11), np.linspace(off + 2 * NS, enable - 2 * NS, 20),
                           time_grid(stop, step, seed=12, start=enable - 1 * NS)))

    # first run at the final frequency, then power-down, then the wake-up
    first = case["final_ghz"] * GHZ * np.clip(time - run - 0.5 * NS, 0.0, off - run - 0.5 * NS)
    cycles = np.where(time < off, first, wakeup_phase(time))
    running = ((time > run + 0.5 * NS) & (time < off)) | (wakeup_phase(time) > 0)
    if variant == "stops":
        running &= time < enable + case["stop_share"] * (stop - enable)
    wave = trapezoid(cycles, case["duty"], case["edge"])
    square = np.where(running, wave, 0.0)
    symmetric = np.where(running, 2.0 * trapezoid(cycles, 0.5, case["edge"]) - 1.0, 0.0)
    ripple = np.where(running, np.sin(2 * np.pi * cycles), 0.0)

    if variant == "overshoot":
        out = np.where(running, overshoot_wave(cycles, case["duty"], case["edge"]), 0.0)
    elif variant == "stalled":
        out = 0.5 * VDD + 1e-3 * np.sin(2 * np.pi * CASES["edges"]["stall_ghz"] * GHZ * time)
    else:
        out = VDD * (case["low"] + (case["high"] - case["low"]) * square)

    def bias(final, ripple_mv):
        level = final * (1.0 - np.exp(-np.maximum(time - enable, 0.0) / (case["vbn_tau_ns"] * NS)))
        level = np.where((time > run) & (time < off), final, level)
        return level + 0.5e-3 * ripple_mv * ripple

    vbn_ripple_mv = case["vbn_ripple_mv"] if vbn_ripple is None else vbn_ripple * 1e3
    return {
        "time": time,
        "out": out,
        "vdd": np.full(time.size, VDD),
        "en": switched(time, [run, off, enable]),
        "tap": np.where(running, case["tap_high"] - (case["tap_high"] - case["tap_low"]) * wave, VDD),
        "tail": case["tail_mean"] + case["tail_ripple"] * symmetric,
        "vbn": bias(case["vbn_final"], vbn_ripple_mv),
        "vbc": bias(case["vbc_final"], case["vbc_ripple_mv"]),
        "vcn": case["vcn_level"] + 0.5e-3 * case["vcn_ripple_mv"] * ripple,
        "vcp": case["vcp_level"] + 0.5e-3 * case["vcp_ripple_mv"] * ripple,
        "kick": kick_column(time, enable, enable + case["kick_ns"] * NS),
        **code_columns(np.full(time.size, case["band"])),
    }


def wakeup_params():
    case = CASES["wakeup"]
    return {name: spice_time(case[f"{name}_ns"] * NS) for name in ("t_run", "t_off", "t_enable", "t_stop")}


def write_wakeup(directory, cut_share=None, text=None, params=None, vbn_ripple=None, variant=None):
    """Wake-up deck and record, cut at a share of the record after enable when asked."""
    case = CASES["wakeup"]
    stop = None
    if cut_share is not None:
        span = (case["t_stop_ns"] - case["t_enable_ns"]) * NS
        stop = case["t_enable_ns"] * NS + cut_share * span
    if text is None:
        text = wakeup_text(vbn_ripple, variant, stop)
    return write_bench(directory, "wakeup", params or wakeup_params(), {"wakeup": text})


@functools.lru_cache(maxsize=None)
def wakeup_text(vbn_ripple=None, variant=None, stop=None):
    return record_text(wakeup_columns(vbn_ripple, variant), stop)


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
def tuning_case(variant=None):
    """The tuning table with a variant's own values laid over it."""
    case = dict(CASES["tuning"])
    if variant:
        case.update({key: value for key, value in CASES["tuning"][variant].items() if key != "law"})
    return case


def band_laws(variant=None):
    case = CASES["tuning"]
    laws = [list(row) for row in case["bands"]]
    extra = case[variant] if variant else {}
    if "shift_ghz" in extra:
        return [[a + extra["shift_ghz"], b, d, v0] for a, b, d, v0 in laws]
    if "law" in extra:
        laws[extra["band"]] = list(extra["law"])
    return laws


def law_frequency(law, vctrl):
    a, b, d, v0 = law
    return (a + b * vctrl + d * np.tanh((np.asarray(vctrl) - v0) / CASES["tuning"]["s"])) * GHZ


def coarse_levels():
    case = CASES["tuning"]
    count = int(round((case["v_hi"] - case["v_lo"]) / case["v_coarse"])) + 1
    return np.round(case["v_lo"] + case["v_coarse"] * np.arange(count), 9)


def fine_range(law):
    """First and last coarse level of the 0.2 V intervals that reach 2.28 to 2.62 GHz."""
    case = CASES["tuning"]
    levels_v = coarse_levels()
    frequency = law_frequency(law, levels_v)
    low = np.minimum(frequency[:-1], frequency[1:])
    high = np.maximum(frequency[:-1], frequency[1:])
    near = np.flatnonzero((high >= case["f_fine_low_ghz"] * GHZ) & (low <= case["f_fine_high_ghz"] * GHZ))
    if near.size == 0:
        return None
    return levels_v[near[0]], levels_v[near[-1] + 1]


def tuning_plan(variant=None):
    """Rows of pass, band, VCTRL, read start and read end, as the deck writes them."""
    case = tuning_case(variant)
    levels_v = coarse_levels()
    coarse_step = (case["t_settle_ns"] + case["t_window_ns"]) * NS
    rows = []
    for step in range(8 * levels_v.size):
        start = case["t_first_ns"] * NS + step * coarse_step
        rows.append((0, step // levels_v.size, levels_v[step % levels_v.size],
                     start + case["t_settle_ns"] * NS, start + coarse_step))

    pitch = (case["t_fine_settle_ns"] + case["t_fine_window_ns"]) * NS
    for band, law in enumerate(band_laws(variant)):
        span = fine_range(law)
        if span is None:
            continue
        count = int(round((span[1] - span[0]) / case["v_fine"])) + 1
        for step in range(count):
            end = (case["t_fine_first_ns"] + case["t_fine_window_ns"]) * NS + step * pitch
            rows.append((1, band, round(span[0] + case["v_fine"] * step, 9),
                         end - case["t_fine_window_ns"] * NS, end))
    return np.array(rows)


def merged_steps(plan, band):
    """VCTRL of the steps the measurement keeps for a band, fine in place of coarse."""
    rows = plan[plan[:, 1] == band]
    fine = rows[rows[:, 0] == 1, 2]
    coarse = rows[rows[:, 0] == 0, 2]
    if fine.size:
        coarse = coarse[(coarse < fine.min() - 1e-6) | (coarse > fine.max() + 1e-6)]
    return np.sort(np.concatenate((coarse, fine)))


def step_pairs(variant=None):
    """Every adjacent pair of kept steps: band, lower and upper VCTRL and frequency, slope."""
    plan = tuning_plan(variant)
    pairs = []
    for band, law in enumerate(band_laws(variant)):
        vctrl = merged_steps(plan, band)
        frequency = law_frequency(law, vctrl)
        for k in range(vctrl.size - 1):
            slope = (frequency[k + 1] - frequency[k]) / (vctrl[k + 1] - vctrl[k])
            pairs.append((band, vctrl[k], vctrl[k + 1], frequency[k], frequency[k + 1], slope))
    return np.array(pairs)


def ism_pairs(variant=None):
    """Pairs whose frequency span reaches into 2.35 to 2.55 GHz."""
    pairs = step_pairs(variant)
    high = np.maximum(pairs[:, 3], pairs[:, 4])
    low = np.minimum(pairs[:, 3], pairs[:, 4])
    return pairs[(high >= 2.35 * GHZ) & (low <= 2.55 * GHZ)]


def tail_level(case, band, vctrl):
    return case["tail_base"] + case["tail_step"] * band + case["tail_vctrl"] * vctrl


def tuning_columns(rows, laws, case, enable, begin, stop, seed, missing_band=None):
    """One tuning record over the given steps, with the ring starting at begin."""
    fastest = max(law_frequency(law, v).max() for law in laws for v in [coarse_levels()])
    time = idle_then_running(enable, stop, 1.0 / (case["samples"] * fastest), seed)

    # band and VCTRL change as each step's settling time begins
    edges = np.concatenate(([0.0], rows[:-1, 4]))
    band = rows[:, 1].astype(int)
    vctrl_steps = rows[:, 2]
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(rows) - 1)
    vctrl = vctrl_steps[index]
    code = band[index]
    targets = np.array([law_frequency(laws[b], v) for b, v in zip(band, vctrl_steps)])
    frequency = settling(time, edges, targets, case["tau_ns"] * NS, targets[0])
    frequency[time < begin] = 0.0

    cycles = phase(time, frequency)
    growth = 1.0 - np.exp(-np.maximum(time - begin, 0.0) / (case["grow_ns"] * NS))
    out = np.where(time < begin, 0.0, VDD * (0.5 + growth * (trapezoid(cycles, 0.5, 0.4) - 0.5)))
    tail = tail_level(case, code, vctrl) + case["tail_ripple"] * np.sin(2 * np.pi * 3 * cycles)
    if missing_band is not None:
        code = np.where(code == missing_band, missing_band - 1, code)
    return {
        "time": time,
        "out": out,
        "vdd": np.full(time.size, VDD),
        "vctrl": vctrl,
        "en": switched(time, [enable]),
        **code_columns(code),
        "tail": np.where(time < begin, 0.0, tail),
        "vbn": np.full(time.size, case["vbn"]),
        "vth": np.full(time.size, case["vth"]),
        "kick": kick_column(time, enable, enable + case["kick_ns"] * NS),
    }


def tuning_params(variant=None):
    case = tuning_case(variant)
    return {
        "t_enable": spice_time(case["t_enable_ns"] * NS),
        "v_lo": f"{case['v_lo']}",
        "v_hi": f"{case['v_hi'] * 1000:g}m",
        "v_coarse": f"{case['v_coarse']}",
        "v_fine": f"{case['v_fine'] * 1000:g}m",
    }


def steps_text(plan):
    columns = {"step": np.zeros(len(plan))}
    for index, name in enumerate(("pass", "band", "vctrl", "t_read", "t_end")):
        columns[name] = plan[:, index]
    return record_text(columns)


@functools.lru_cache(maxsize=None)
def tuning_records(variant=None, missing_band=None, stop=None):
    """Texts of the step table and of every tuning record."""
    case = tuning_case(variant)
    laws = band_laws(variant)
    plan = tuning_plan(variant)
    coarse = plan[plan[:, 0] == 0]
    enable = case["t_enable_ns"] * NS
    records = {"tuning_steps": steps_text(plan)}
    columns = tuning_columns(coarse, laws, case, enable, enable + case["delay_ns"] * NS,
                             coarse[-1, 4], seed=5, missing_band=missing_band)
    records["tuning_coarse"] = record_text(columns, stop)
    for band in np.unique(plan[plan[:, 0] == 1, 1]).astype(int):
        rows = plan[(plan[:, 0] == 1) & (plan[:, 1] == band)]
        enable = case["t_fine_enable_ns"] * NS
        columns = tuning_columns(rows, laws, case, enable, enable + case["delay_ns"] * NS, rows[-1, 4],
                                 seed=7 + band)
        records[f"tuning_fine_b{band}"] = record_text(columns)
    return records


def write_tuning(directory, variant=None, missing_band=None, stop=None, params=None, change=None):
    """Tuning deck, step table and records; change edits the texts before they are written."""
    records = dict(tuning_records(variant, missing_band, stop))
    if change:
        records = change(records)
    return write_bench(directory, "tuning", params or tuning_params(variant), records)


# ============================================================================
# Band edges
# ============================================================================
def edges_columns(table, missing_band=None, dead_step=None, stalled_step=None, slow=False):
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
    targets = [(rows["f_high"] if k % 2 else rows["f_low"])[k // 2] * GHZ for k in range(16)]
    tau = (case["slow_tau_ns"] if slow else case["tau_ns"]) * NS
    frequency = settling(time, starts, targets, tau, targets[0])
    frequency[time < enable + 0.5 * NS] = 0.0
    if dead_step is not None:
        frequency[(index == dead_step) & (time >= first)] = 0.0

    out = np.where(frequency > 0, VDD * sine(phase(time, frequency)), 0.0)
    if stalled_step is not None:
        stalled = (index == stalled_step) & (time >= first)
        wobble = 1e-3 * case["stall_mv"] * np.sin(2 * np.pi * case["stall_ghz"] * GHZ * time)
        out = np.where(stalled, 0.5 * VDD + wobble, out)
    return {
        "time": time,
        "out": out,
        "vdd": np.full(time.size, VDD),
        "vctrl": np.where(at_high, case["v_hi"], case["v_lo"]),
        "en": switched(time, [enable]),
        **code_columns(band),
    }


def edges_params():
    case = CASES["edges"]
    stop = (case["t_first_ns"] + 16 * case["t_step_ns"]) * NS
    params = {name: spice_time(case[f"{name}_ns"] * NS) for name in ("t_enable", "t_first", "t_step", "t_settle")}
    params.update({"v_lo": f"{case['v_lo']}", "v_hi": f"{case['v_hi']}", "t_stop": spice_time(stop)})
    return params


def write_edges(directory, table, params=None, **options):
    text = record_text(edges_columns(table, **options))
    return write_bench(directory, "edges", params or edges_params(), {"edges": text})


# ============================================================================
# Supply current
# ============================================================================
def write_power(directory, periods=None, frequency_ghz=None):
    case = CASES["power"]
    enable = case["t_enable_ns"] * NS
    stop = case["t_stop_ns"] * NS
    final = (frequency_ghz or case["final_ghz"]) * GHZ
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
        "vctrl": np.full(time.size, case["vctrl"]),
        **code_columns(np.full(time.size, case["band"])),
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
