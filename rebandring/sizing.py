# ============================================================================
# sizing.py   band plan predicted from the ring tables
# ============================================================================
import csv
import math
import sys

import numpy as np

from rebandring.tables import CELLS, CORNERS, ROOT, TABLES, read_cells

# ----------------------------------------------------------------------------
# Targets of the frequency plan
# ----------------------------------------------------------------------------
BAND_BITS        = ("BAND0", "BAND1", "BAND2")
CHANNEL_HZ       = 2.45e9
ISM_LOW_HZ       = 2.35e9
ISM_HIGH_HZ      = 2.55e9
VCTRL_LOW        = 0.2
VCTRL_HIGH       = 1.6
VCTRL_MIDDLE     = 0.9

TOP_TARGET_HZ    = 2.75e9
BOTTOM_TARGET_HZ = 2.2e9
M_TARGET         = 2.0
WINDOW_TARGET    = (1.1, 1.6)
OVERLAP_TARGET   = 6.0
SLOPE_TARGET     = 0.4
KVCO_TARGET      = 1.0e9
LINEAR_MARGIN    = 0.1
MIDDLE_BANDS     = (3, 4)

RING_COLUMNS     = ["corner", "vctrl", "legs", "g_tail_ms", "vbn_v", "f_ghz", "tail_min_v",
                    "tail_mean_v", "tail_max_v"]
REPLICA_COLUMNS  = ["corner", "vbn_v", "vth_v"]
SHARE_COLUMNS    = ["r_25pct_ohm", "r_50pct_ohm", "r_75pct_ohm"]


class SizingError(Exception):
    pass


# ============================================================================
# Tables
# ============================================================================
def read_table(name, columns=None):
    path = TABLES / name
    where = path.relative_to(ROOT)
    if not path.exists():
        raise SizingError(f"{where} is missing, run `make tables` first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or len(rows) < 2:
        raise SizingError(f"{where}: no data rows")
    header = rows[0]
    if columns and header[:len(columns)] != columns:
        raise SizingError(f"{where}: header should start {','.join(columns)}, found {','.join(header)}")
    records = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise SizingError(f"{where} line {line}: {len(row)} fields, expected {len(header)}")
        record = {}
        for key, text in zip(header, row):
            if key in ("corner", "vctrl"):
                record[key] = text
                continue
            try:
                record[key] = float(text)
            except ValueError:
                raise SizingError(f"{where} line {line}: {key} = {text!r} is not a number") from None
        records.append(record)
    return records


def bank_plan():
    """Base units, band leg units and leg pairs per unit, read from the netlist."""
    cells = read_cells(CELLS / "band_bank.spice")
    if "band_bank" not in cells or "band_unit" not in cells:
        raise SizingError("band_bank.spice: band_bank or band_unit not found")
    pairs = sum(1 for item in cells["band_unit"] if item.nodes[1].upper() == "VBN")
    units = [item for item in cells["band_bank"] if item.model == "band_unit"]
    live = [item for item in units if item.nodes[1].upper() == "TAIL"]
    base = sum(1 for item in live if item.nodes[3].upper() == "EN")
    weights = [sum(1 for item in live if item.nodes[3].upper() == bit) for bit in BAND_BITS]
    if base == 0 or pairs == 0:
        raise SizingError("band_bank.spice: no base units or no VBN-gated legs found")
    legs = [(base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)) * pairs
            for code in range(2 ** len(BAND_BITS))]
    return base, weights, pairs, legs


def period_law(records, corner, vctrl):
    """Legs against period (s) and TAIL peak at the replica VBN."""
    rows = sorted((row for row in records if row["corner"] == corner and row["vctrl"] == vctrl),
                  key=lambda row: row["legs"])
    if not rows:
        raise SizingError(f"ring_tail.csv: no rows for {corner} at {vctrl}")
    nominal = {}
    for row in rows:
        nominal.setdefault(row["legs"], []).append(row)
    legs, period, peak = [], [], []
    for count, group in sorted(nominal.items()):
        # the replica VBN is the middle of the offsets at each leg count
        middle = sorted(group, key=lambda row: row["vbn_v"])[len(group) // 2]
        legs.append(count)
        period.append(1e-9 / middle["f_ghz"])
        peak.append(middle["tail_max_v"])
    return np.array(legs), np.array(period), np.array(peak)


def at_legs(law, count, column):
    legs = law[0]
    if count < legs[0] or count > legs[-1]:
        raise SizingError(f"ring_tail.csv: {count} legs lies outside the table ({legs[0]:g} to {legs[-1]:g})")
    return float(np.interp(math.log(count), np.log(legs), law[column]))


def interstage_ratio(records, corner):
    """Interstage resistance at 1.6 V over that at 0.2 V, mean over the three signal levels."""
    rows = sorted((row for row in records if row["corner"] == corner), key=lambda row: row["vctrl_v"])
    vctrl = np.array([row["vctrl_v"] for row in rows])
    if vctrl[0] > VCTRL_LOW + 1e-6 or vctrl[-1] < VCTRL_HIGH - 1e-6:
        raise SizingError(f"interstage.csv: {corner} does not span {VCTRL_LOW} to {VCTRL_HIGH} V")
    siemens = [np.mean([1 / row[column] for column in SHARE_COLUMNS]) for row in (rows[0], rows[-1])]
    return siemens[0] / siemens[1]


def law_shapes(records, corner):
    """Per measured leg count: VCTRL against the period's fall, 1 at 0.2 V and 0 at 1.6 V."""
    shapes = {}
    for legs in sorted({row["legs"] for row in records if row["corner"] == corner}):
        rows = sorted((row for row in records if row["corner"] == corner and row["legs"] == legs),
                      key=lambda row: float(row["vctrl"]))
        vctrl = np.array([float(row["vctrl"]) for row in rows])
        period = 1 / np.array([row["f_ghz"] for row in rows])
        if vctrl[0] > VCTRL_LOW + 1e-6 or vctrl[-1] < VCTRL_HIGH - 1e-6:
            raise SizingError(f"ring_law.csv: {corner} at {legs:g} legs does not span {VCTRL_LOW} to {VCTRL_HIGH} V")
        shapes[legs] = (vctrl, (period - period[-1]) / (period[0] - period[-1]))
    if not shapes:
        raise SizingError(f"ring_law.csv: no rows for {corner}")
    return shapes


# ============================================================================
# Prediction
# ============================================================================
def predict(ring, laws, interstage, replicas, legs):
    """Per corner and band: the plan's quantities predicted from the tables."""
    plan = {}
    for corner in CORNERS:
        low = period_law(ring, corner, f"{VCTRL_LOW:.2f}")
        high = period_law(ring, corner, f"{VCTRL_HIGH:.2f}")
        short = period_law(ring, corner, "short")
        shapes = law_shapes(laws, corner)
        ratio = interstage_ratio(interstage, corner)
        vbn, vth = replicas[corner]

        bands = []
        for count in legs:
            vctrl, shape = shapes[min(shapes, key=lambda measured: abs(math.log(measured / count)))]
            t_low = at_legs(low, count, 1)
            t_high = at_legs(high, count, 1)
            driver = at_legs(short, count, 1)
            gate_delay = t_low - driver
            periods = t_high + (t_low - t_high) * shape
            frequency = 1 / periods
            slope = -np.gradient(periods, vctrl) / periods
            kvco = frequency * slope
            bands.append({
                "legs": count, "d": driver, "a": gate_delay, "r": (t_high - driver) / gate_delay,
                "f_low": 1 / t_low, "f_high": 1 / t_high, "window": t_low / t_high,
                "slope": slope.max(), "kvco": kvco.max(), "kvco_ism": kvco[(frequency >= ISM_LOW_HZ)
                                                                            & (frequency <= ISM_HIGH_HZ)],
                "f_middle": float(np.interp(VCTRL_MIDDLE, vctrl, frequency)),
                "tail_peak": max(at_legs(low, count, 2), at_legs(high, count, 2)),
            })
        d_top = bands[-1]["d"]
        for band in bands:
            band["m"] = band["d"] / d_top
            band["k"] = band["a"] / d_top
        overlaps = [100 * (lower["f_high"] - upper["f_low"]) / ((lower["f_high"] + upper["f_low"]) / 2)
                    for lower, upper in zip(bands, bands[1:])]
        steps = [upper["f_low"] / lower["f_low"] for lower, upper in zip(bands, bands[1:])]
        plan[corner] = {"bands": bands, "overlaps": overlaps, "steps": steps, "vbn": vbn, "vth": vth,
                        "resistance_ratio": ratio}
    return plan


# ============================================================================
# Report
# ============================================================================
def rule(title):
    print()
    print("=" * 78)
    print(title)
    print("=" * 78)


def show(columns, rows):
    text = [[str(cell) for cell in row] for row in [columns] + rows]
    widths = [max(len(row[index]) for row in text) for index in range(len(columns))]
    for position, row in enumerate(text):
        print("  ".join(cell.rjust(width) if index else cell.ljust(width)
                        for index, (cell, width) in enumerate(zip(row, widths))).rstrip())
        if position == 0:
            print("  ".join("-" * width for width in widths))


def verdict(passed):
    return "met" if passed else "missed"


def main():
    try:
        ring = read_table("ring_tail.csv", RING_COLUMNS)
        laws = read_table("ring_law.csv", RING_COLUMNS)
        interstage = read_table("interstage.csv")
        replicas = {row["corner"]: (row["vbn_v"], row["vth_v"])
                    for row in read_table("replica.csv", REPLICA_COLUMNS)}
        base, weights, pairs, legs = bank_plan()
        plan = predict(ring, laws, interstage, replicas, legs)
    except (SizingError, OSError, KeyError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    rule("1. Band bank")
    print(f"base leg B = {base} units, band legs {weights[0]}, {weights[1]} and {weights[2]} units, "
          f"n = {pairs} leg devices a unit")
    print(f"leg devices per band: {', '.join(str(count) for count in legs)}")

    for corner in CORNERS:
        entry = plan[corner]
        rule(f"2. Predicted bands, {corner} ({CORNERS[corner].vdd:g} V, {CORNERS[corner].temp} C)")
        print(f"VBN {entry['vbn']:.3f} V, leg threshold {entry['vth']:.3f} V, interstage resistance "
              f"at 1.6 V over 0.2 V {entry['resistance_ratio']:.2f}")
        print()
        rows = []
        for code, band in enumerate(entry["bands"]):
            rows.append([code, band["legs"], f"{band['f_low'] / 1e9:.3f}", f"{band['f_high'] / 1e9:.3f}",
                         f"{band['window']:.3f}", f"{entry['steps'][code]:.3f}" if code < 7 else "",
                         f"{entry['overlaps'][code]:.1f}" if code < 7 else "",
                         f"{band['m']:.2f}", f"{band['k']:.2f}", f"{band['r']:.2f}",
                         f"{band['slope']:.3f}", f"{band['kvco'] / 1e9:.3f}", f"{band['f_middle'] / 1e9:.3f}",
                         f"{band['tail_peak']:.3f}"])
        show(["band", "legs", "f 0.2 V GHz", "f 1.6 V GHz", "window", "step", "overlap %", "m", "k", "r",
              "slope /V", "Kvco GHz/V", "f 0.9 V GHz", "TAIL peak V"], rows)

    rule("3. Against the frequency plan")
    rows = []
    top = plan["slow_cold"]["bands"][-1]["f_high"]
    rows.append(["band 7 at 1.6 V", "slow_cold", f">= {TOP_TARGET_HZ / 1e9:.2f} GHz", f"{top / 1e9:.3f} GHz",
                 verdict(top >= TOP_TARGET_HZ)])
    bottom = plan["fast_hot"]["bands"][0]["f_low"]
    rows.append(["band 0 at 0.2 V", "fast_hot", f"<= {BOTTOM_TARGET_HZ / 1e9:.2f} GHz",
                 f"{bottom / 1e9:.3f} GHz", verdict(bottom <= BOTTOM_TARGET_HZ)])
    for corner in CORNERS:
        entry = plan[corner]
        bands = entry["bands"]
        windows = [band["window"] for band in bands]
        rows.append(["driver ratio m, band 0", corner, f">= {M_TARGET:g}" if corner == "fast_hot" else "",
                     f"{bands[0]['m']:.2f}", verdict(bands[0]["m"] >= M_TARGET) if corner == "fast_hot" else ""])
        rows.append(["k, band 7", corner, "", f"{bands[-1]['k']:.2f}", ""])
        rows.append(["r, band 7", corner, "", f"{bands[-1]['r']:.2f}", ""])
        rows.append(["window per band", corner, f"{WINDOW_TARGET[0]} to {WINDOW_TARGET[1]}",
                     f"{min(windows):.3f} to {max(windows):.3f}",
                     verdict(all(WINDOW_TARGET[0] <= value <= WINDOW_TARGET[1] for value in windows))])
        rows.append(["step between bands", corner, "", f"{min(entry['steps']):.3f} to {max(entry['steps']):.3f}", ""])
        rows.append(["overlap of adjacent bands", corner, f">= {OVERLAP_TARGET:g} %",
                     f"{min(entry['overlaps']):.1f} %", verdict(min(entry["overlaps"]) >= OVERLAP_TARGET)])
        below = [band["slope"] for band in bands if band["f_low"] < ISM_HIGH_HZ]
        peak = max(below) if below else float("nan")
        rows.append(["relative slope below 2.55 GHz", corner, f"<= {SLOPE_TARGET} /V",
                     f"{peak:.3f} /V" if below else "no band", verdict(bool(below) and peak <= SLOPE_TARGET)])
        inside = [value for band in bands for value in band["kvco_ism"]]
        rows.append(["Kvco inside 2.35 to 2.55 GHz", corner, f"0 to {KVCO_TARGET / 1e9:g} GHz/V",
                     f"{max(inside) / 1e9:.3f} GHz/V" if inside else "no band",
                     verdict(bool(inside) and 0 < min(inside) and max(inside) <= KVCO_TARGET)])
        margin = entry["vbn"] - entry["vth"] - bands[0]["tail_peak"]
        rows.append(["VBN - Vth - TAIL peak, band 0", corner, f">= {LINEAR_MARGIN} V", f"{margin:.3f} V",
                     verdict(margin >= LINEAR_MARGIN)])
    middle = plan["typical"]["bands"]
    nearest = min(range(len(middle)), key=lambda code: abs(middle[code]["f_middle"] - CHANNEL_HZ))
    rows.append(["band nearest 2.45 GHz at 0.9 V", "typical", f"band {MIDDLE_BANDS[0]} or {MIDDLE_BANDS[1]}",
                 f"band {nearest}, {middle[nearest]['f_middle'] / 1e9:.3f} GHz", verdict(nearest in MIDDLE_BANDS)])
    show(["quantity", "corner", "target", "predicted", "status"], rows)

    print()
    print("Periods are interpolated in log(legs) from the ring on leg devices at the replica VBN.")
    print("d is the period with each interstage network bridged by 1 ohm, a the rest at 0.2 V,")
    print("r the interstage part at 1.6 V over a, m and k are d and a over band 7's d. Between")
    print("0.2 and 1.6 V each band follows the measured law of the nearest leg count in")
    print("ring_law.csv, scaled to its own ends.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
