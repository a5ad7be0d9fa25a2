# ============================================================================
# sizing.py   first-cut sizes and band plan from tables
# ============================================================================
import csv
import math
import sys

import numpy as np

from rebandring.tables import CELLS, CORNERS, ROOT, TABLES, read_cells

# ----------------------------------------------------------------------------
# Bank and targets
# ----------------------------------------------------------------------------
IBIAS          = 20e-6
BAND_BITS      = ("BAND0", "BAND1", "BAND2")
VCTRL_LOW      = 0.2
VCTRL_HIGH     = 1.6

CHANNEL_HZ     = 2.45e9
SPAN_TARGET    = 2.5
WINDOW_TARGET  = (1.25, 1.4)
OVERLAP_TARGET = 6.0
KVCO_TARGET    = 1.0e9
TAIL_TROUGH    = 0.25

SIZED_CELLS    = [("ring_core.spice", "ring_stage"), ("ring_core.spice", "ring_core"),
                  ("band_bank.spice", "band_unit")]

RING_COLUMNS        = ["corner", "vctrl_v", "i_tail_ua", "f_ghz", "tail_mean_v", "tail_min_v"]
CONDUCTANCE_COLUMNS = ["corner", "vctrl_v", "node", "g_us", "r_ohm", "vcn_v", "vcp_v"]
GMID_COLUMNS        = ["device", "l_um", "w_um", "vgs_v", "id_per_w_a_per_um", "gm_over_id_per_v",
                       "gds_s_per_um", "ft_hz"]
DELAY_COLUMNS       = ["veff_v", "vdd_v", "tail_v", "r_ohm", "c_ff", "tpd_rise_ps", "tpd_fall_ps"]
GMID_POINT          = 10.0


class SizingError(Exception):
    pass


# ============================================================================
# Tables
# ============================================================================
def read_table(name, columns, numeric):
    path = TABLES / name
    where = path.relative_to(ROOT)
    if not path.exists():
        raise SizingError(f"{where} is missing, run `make tables` first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != columns:
        found = ",".join(rows[0]) if rows else "an empty file"
        raise SizingError(f"{where}: header should be {','.join(columns)}, found {found}")
    if len(rows) < 2:
        raise SizingError(f"{where}: no data rows")

    records = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise SizingError(f"{where} line {line}: {len(row)} fields, expected {len(columns)}")
        record = dict(zip(columns, row))
        for key in numeric:
            text = record[key].strip()
            if text == "" and key in ("f_ghz", "r_ohm", "gm_over_id_per_v", "ft_hz"):
                record[key] = math.nan
                continue
            try:
                record[key] = float(text)
            except ValueError:
                raise SizingError(f"{where} line {line}: {key} = {text!r} is not a number") from None
            if not math.isfinite(record[key]):
                raise SizingError(f"{where} line {line}: {key} = {text!r} is not finite")
        records.append(record)
    return records


def ring_law(records):
    """Per corner and VCTRL, I_TAIL (A) against f (Hz), mean and minimum TAIL."""
    law = {}
    for corner in CORNERS:
        for vctrl in (VCTRL_LOW, VCTRL_HIGH):
            rows = sorted((row for row in records
                           if row["corner"] == corner and abs(row["vctrl_v"] - vctrl) < 1e-6),
                          key=lambda row: row["i_tail_ua"])
            running = [row for row in rows if math.isfinite(row["f_ghz"])]
            if len(running) < 2:
                raise SizingError(f"ring_tail.csv: {corner} at {vctrl} V has {len(running)} "
                                  f"oscillating points, at least 2 are needed")
            currents = np.array([row["i_tail_ua"] for row in running]) * 1e-6
            if np.any(np.diff(currents) <= 0):
                raise SizingError(f"ring_tail.csv: {corner} at {vctrl} V repeats an I_TAIL point")
            law[corner, vctrl] = {
                "current":   currents,
                "frequency": np.array([row["f_ghz"] for row in running]) * 1e9,
                "tail_mean": np.array([row["tail_mean_v"] for row in running]),
                "tail_min":  np.array([row["tail_min_v"] for row in running]),
            }
    return law


def conductance_curves(records):
    """Per corner and signal node, VCTRL (V) against conductance (S)."""
    curves = {}
    for corner in CORNERS:
        for node in ("tail", "vdd"):
            rows = sorted((row for row in records if row["corner"] == corner and row["node"] == node),
                          key=lambda row: row["vctrl_v"])
            vctrl = np.array([row["vctrl_v"] for row in rows])
            if len(rows) < 3 or vctrl[0] > VCTRL_LOW + 1e-6 or vctrl[-1] < VCTRL_HIGH - 1e-6:
                raise SizingError(f"conductance.csv: {corner} {node} does not span "
                                  f"{VCTRL_LOW} to {VCTRL_HIGH} V")
            curves[corner, node] = (vctrl, np.array([row["g_us"] for row in rows]) * 1e-6)
    return curves


def gmid_points(records):
    """Per device and length, the bias where gm/ID falls through GMID_POINT."""
    rows = []
    for kind, length in dict.fromkeys((row["device"], row["l_um"]) for row in records):
        curve = [row for row in records if row["device"] == kind and row["l_um"] == length]
        curve.sort(key=lambda row: row["vgs_v"])
        match = next((row for row in curve if row["gm_over_id_per_v"] <= GMID_POINT), None)
        if match is None:
            raise SizingError(f"gmid.csv: {kind} at L = {length:g} um never falls to gm/ID {GMID_POINT:g}")
        rows.append([kind, f"{length:g}", f"{match['vgs_v']:.2f}",
                     f"{match['id_per_w_a_per_um'] * 1e6:.2f}", f"{match['ft_hz'] / 1e9:.1f}",
                     f"{match['gm_over_id_per_v'] / match['gds_s_per_um'] * match['id_per_w_a_per_um']:.1f}"])
    return rows


def delay_points(records, ohms, load_ff):
    rows = [row for row in records if row["r_ohm"] == ohms and row["c_ff"] == load_ff]
    if not rows:
        raise SizingError(f"inverter_delay.csv: no rows at {ohms:g} ohm and {load_ff:g} fF")
    return [[f"{row['veff_v']:.1f}", f"{row['tail_v']:.2f}", f"{row['tpd_rise_ps']:.1f}",
             f"{row['tpd_fall_ps']:.1f}"] for row in sorted(rows, key=lambda row: row["veff_v"])]


def interpolate(points, key, current):
    """Linear in I_TAIL, and never extrapolated."""
    currents = points["current"]
    if current < currents[0] - 1e-12 or current > currents[-1] + 1e-12:
        return math.nan
    return float(np.interp(current, currents, points[key]))


def slope_ratio(vctrl, conductance):
    """Peak over mean slope of the conductance between VCTRL_LOW and VCTRL_HIGH."""
    inside = (vctrl >= VCTRL_LOW - 1e-6) & (vctrl <= VCTRL_HIGH + 1e-6)
    volts = vctrl[inside]
    siemens = conductance[inside]
    slopes = np.diff(siemens) / np.diff(volts)
    mean = (siemens[-1] - siemens[0]) / (volts[-1] - volts[0])
    if mean <= 0:
        return math.nan, mean
    return float(slopes.max() / mean), mean


# ============================================================================
# Netlists
# ============================================================================
def cell_sizes():
    rows = []
    for filename, subckt in SIZED_CELLS:
        cells = read_cells(CELLS / filename)
        if subckt not in cells:
            raise SizingError(f"{filename}: subcircuit {subckt} not found")
        for item in cells[subckt]:
            if "w" not in item.params or "l" not in item.params:
                continue
            model = item.model.replace("sky130_fd_pr__", "")
            rows.append([subckt, item.name, model, f"{item.params['w']:g}", f"{item.params['l']:g}"])
    return rows


def bank_plan():
    cells = read_cells(CELLS / "band_bank.spice")
    if "band_bank" not in cells or "band_unit" not in cells:
        raise SizingError("band_bank.spice: band_bank or band_unit not found")

    # band_unit ports are VSS DRAIN VBN VBC SWITCH
    units = [item for item in cells["band_bank"] if item.model == "band_unit"]
    live = [item for item in units if item.nodes[1].upper() == "TAIL"]
    base = sum(1 for item in live if item.nodes[4].upper() == "EN")
    weights = [sum(1 for item in live if item.nodes[4].upper() == bit) for bit in BAND_BITS]

    halves = sum(1 for item in cells["band_unit"] if len(item.nodes) == 4 and item.nodes[1] == "VBN")
    if base == 0 or halves == 0:
        raise SizingError("band_bank.spice: no base-leg units or no VBN-gated halves found")
    return base, weights, halves, halves * IBIAS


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


def fixed(value, digits=3):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def verdict(passed):
    if passed is None:
        return "no data"
    return "met" if passed else "missed"


def main():
    try:
        ring = ring_law(read_table("ring_tail.csv", RING_COLUMNS,
                                   ["vctrl_v", "i_tail_ua", "f_ghz", "tail_mean_v", "tail_min_v"]))
        curves = conductance_curves(read_table("conductance.csv", CONDUCTANCE_COLUMNS,
                                               ["vctrl_v", "g_us", "r_ohm", "vcn_v", "vcp_v"]))
        gmid = gmid_points(read_table("gmid.csv", GMID_COLUMNS, GMID_COLUMNS[1:]))
        delays = delay_points(read_table("inverter_delay.csv", DELAY_COLUMNS, DELAY_COLUMNS), 0, 10)
        sizes = cell_sizes()
        base, weights, halves, unit = bank_plan()
    except (SizingError, OSError, KeyError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    codes = range(2 ** len(BAND_BITS))
    currents = [(base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)) * unit
                for code in codes]

    # sizes in the cells
    rule("1. First-cut sizes in the cells (um)")
    show(["cell", "instance", "model", "w", "l"], sizes)

    # device and inverter tables
    print()
    print(f"Devices at gm/ID = {GMID_POINT:g} /V, typical, VDS = 0.9 V (gain is gm/gds):")
    print()
    show(["device", "L um", "VGS V", "ID uA/um", "fT GHz", "gain"], gmid)
    print()
    print("Ring inverter on TAIL at typical, 10 fF load and no series resistance:")
    print()
    show(["VDD-TAIL V", "TAIL V", "rise ps", "fall ps"], delays)

    # bank
    rule("2. Band bank")
    print(f"base leg B = {base} units, band legs {weights[0]}, {weights[1]} and {weights[2]} units")
    print(f"unit current = {halves} halves x {IBIAS * 1e6:g} uA = {unit * 1e6:g} uA")
    print()
    show(["band", "units", "I_TAIL uA"],
         [[code, round(current / unit), f"{current * 1e6:.0f}"] for code, current in zip(codes, currents)])

    # base leg from the ring law
    # B is the smallest base leg whose top band reaches the band centre at
    # typical, mean of the two VCTRL ends, so the centre falls in the bank.
    print()
    print(f"Base leg choice, typical, top band at the mean of VCTRL {VCTRL_LOW} and {VCTRL_HIGH} V:")
    print()
    choices = []
    chosen = None
    for candidate in range(2, 6):
        top = (candidate + sum(weights)) * unit
        reach = 0.5 * (interpolate(ring["typical", VCTRL_LOW], "frequency", top)
                       + interpolate(ring["typical", VCTRL_HIGH], "frequency", top))
        if chosen is None and reach >= CHANNEL_HZ:
            chosen = candidate
        choices.append([candidate, f"{top * 1e6:.0f}", fixed(reach / 1e9), verdict(reach >= CHANNEL_HZ)])
    show(["B", "top I_TAIL uA", "top band GHz", "reaches 2.45 GHz"], choices)
    print()
    print(f"table choice B = {chosen if chosen is not None else 'none of 2 to 5'}, netlist B = {base}")
    if chosen != base:
        print("The table's ideal sink keeps its current below TAIL = 0.25 V, where the real legs")
        print("fall out of saturation, so the netlist takes B from the macro's own band search.")

    # bands per corner
    findings = {}
    for corner in CORNERS:
        low, high = ring[corner, VCTRL_LOW], ring[corner, VCTRL_HIGH]
        vctrl, g_tail = curves[corner, "tail"]
        _, g_vdd = curves[corner, "vdd"]
        ratio_tail, mean_tail = slope_ratio(vctrl, g_tail)
        ratio_vdd, mean_vdd = slope_ratio(vctrl, g_vdd)
        ratio = max(ratio_tail, ratio_vdd) if math.isfinite(ratio_tail) and math.isfinite(ratio_vdd) \
            else math.nan

        bands = []
        for code, current in zip(codes, currents):
            f_low = interpolate(low, "frequency", current)
            f_high = interpolate(high, "frequency", current)
            bands.append({
                "f_low": f_low, "f_high": f_high, "window": f_high / f_low,
                "kvco": (f_high - f_low) / (VCTRL_HIGH - VCTRL_LOW) * ratio,
                "tail_low": interpolate(low, "tail_mean", current),
                "tail_high": interpolate(high, "tail_mean", current),
                "trough": min(interpolate(low, "tail_min", current),
                              interpolate(high, "tail_min", current)),
            })
        overlaps = []
        for lower, upper in zip(bands, bands[1:]):
            meeting = (lower["f_high"] + upper["f_low"]) / 2
            overlaps.append((lower["f_high"] - upper["f_low"]) / meeting * 100)
        findings[corner] = {"bands": bands, "overlaps": overlaps, "ratio": ratio,
                            "span": bands[-1]["f_high"] / bands[0]["f_low"]}

        rule(f"3. Predicted bands, {corner} ({CORNERS[corner].vdd:g} V, {CORNERS[corner].temp} C)")
        print(f"conductance slope, peak over mean from {VCTRL_LOW} to {VCTRL_HIGH} V: "
              f"{fixed(ratio_tail, 2)} at TAIL (mean {mean_tail * 1e6:.1f} uS/V), "
              f"{fixed(ratio_vdd, 2)} at VDD (mean {mean_vdd * 1e6:.1f} uS/V), {fixed(ratio, 2)} used")
        print()
        rows = []
        for code, band in enumerate(bands):
            rows.append([code, f"{currents[code] * 1e6:.0f}", fixed(band["f_low"] / 1e9),
                         fixed(band["f_high"] / 1e9), fixed(band["window"]),
                         fixed(overlaps[code], 1) if code < len(overlaps) else "",
                         fixed(band["kvco"] / 1e9, 3), fixed(band["tail_low"]),
                         fixed(band["tail_high"]), fixed(band["trough"])])
        show(["band", "I_TAIL uA", "f 0.2 V GHz", "f 1.6 V GHz", "window", "overlap %",
              "Kvco GHz/V", "TAIL 0.2 V", "TAIL 1.6 V", "TAIL min"], rows)
        print()
        print(f"span, band 0 at {VCTRL_LOW} V to band 7 at {VCTRL_HIGH} V: "
              f"{fixed(bands[0]['f_low'] / 1e9)} to {fixed(bands[-1]['f_high'] / 1e9)} GHz, "
              f"{fixed(findings[corner]['span'], 2)}:1, centre "
              f"{fixed(math.sqrt(bands[0]['f_low'] * bands[-1]['f_high']) / 1e9)} GHz")

    # targets
    rule("4. Against the frequency plan")
    edge_low = CHANNEL_HZ / math.sqrt(SPAN_TARGET)
    edge_high = CHANNEL_HZ * math.sqrt(SPAN_TARGET)
    rows = []
    typical = findings["typical"]["bands"]
    span_ends = (typical[0]["f_low"], typical[-1]["f_high"])
    known = all(math.isfinite(value) for value in span_ends)
    rows.append(["span", "typical", f">= {SPAN_TARGET}:1", f"{fixed(findings['typical']['span'], 2)}:1",
                 verdict(findings["typical"]["span"] >= SPAN_TARGET if known else None)])
    rows.append(["span centred on 2.45 GHz", "typical",
                 f"{edge_low / 1e9:.2f} to {edge_high / 1e9:.2f} GHz",
                 f"{fixed(span_ends[0] / 1e9, 2)} to {fixed(span_ends[1] / 1e9, 2)} GHz",
                 verdict(span_ends[0] <= edge_low and span_ends[1] >= edge_high if known else None)])
    for corner in CORNERS:
        bands = findings[corner]["bands"]
        windows = [band["window"] for band in bands]
        overlaps = findings[corner]["overlaps"]
        kvcos = [band["kvco"] for band in bands]
        complete = all(math.isfinite(value) for value in windows + overlaps)
        rows.append(["window per band", corner,
                     f"{WINDOW_TARGET[0]} to {WINDOW_TARGET[1]}",
                     f"{fixed(min(windows))} to {fixed(max(windows))}",
                     verdict(all(WINDOW_TARGET[0] <= value <= WINDOW_TARGET[1] for value in windows)
                             if complete else None)])
        rows.append(["overlap of adjacent bands", corner, f">= {OVERLAP_TARGET:g} %",
                     f"{fixed(min(overlaps), 1)} % worst",
                     verdict(min(overlaps) >= OVERLAP_TARGET if complete else None)])
        # a falling law is never counted as a met Kvco
        peak = max(kvcos, key=abs) if all(math.isfinite(value) for value in kvcos) else math.nan
        rows.append(["Kvco peak estimate", corner, f"0 to {KVCO_TARGET / 1e9:g} GHz/V",
                     f"{fixed(peak / 1e9, 3)} GHz/V",
                     verdict(all(0 < value <= KVCO_TARGET for value in kvcos)
                             if math.isfinite(peak) else None)])
    trough = findings["slow_cold"]["bands"][-1]["trough"]
    rows.append(["TAIL trough, band 7", "slow_cold", f">= {TAIL_TROUGH} V", f"{fixed(trough)} V",
                 verdict(trough >= TAIL_TROUGH if math.isfinite(trough) else None)])
    show(["quantity", "corner", "target", "predicted", "status"], rows)

    print()
    print("Frequencies are interpolated linearly in I_TAIL from the ring on an ideal tail sink,")
    print("so bank compliance is not included. The Kvco estimate is the band's mean slope times")
    print("the peak-to-mean slope ratio of the interstage conductance.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
