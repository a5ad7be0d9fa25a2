# ============================================================================
# tables.py   gm/ID, delay and ring tables from ngspice
# ============================================================================
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rebandring.measure import crossings, deck_lines, spice_number

ROOT   = Path(__file__).resolve().parent.parent
CELLS  = ROOT / "cells"
TABLES = ROOT / "build" / "tables"

# ----------------------------------------------------------------------------
# Corners and sweeps
# ----------------------------------------------------------------------------
Corner = namedtuple("Corner", "fet res cap rescap vdd temp")

CORNERS = {
    "typical":   Corner("tt", "nom",  "nom",  "res_typical__cap_typical", 1.80,  27),
    "slow_cold": Corner("ss", "high", "high", "res_high__cap_high",       1.62, -40),
    "fast_hot":  Corner("ff", "low",  "low",  "res_low__cap_low",         1.98,  85),
}

GMID_DEVICES   = [("nfet_01v8", 0.15), ("nfet_01v8", 0.3), ("nfet_01v8", 0.5),
                  ("pfet_01v8", 0.15), ("pfet_01v8", 0.5), ("nfet_01v8_lvt", 0.15),
                  ("nfet_01v8_lvt", 0.5), ("pfet_01v8_lvt", 0.7)]
GMID_WIDTH     = 2.0
GMID_STEP      = 0.01
GMID_AC_HZ     = 1e6

DELAY_SUPPLIES = [1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6]
DELAY_OHMS     = [0, 500, 1000, 2000]
DELAY_LOADS_FF = [5, 10, 20]

RING_VCTRL     = [0.2, 1.6]
RING_LEGS      = [12, 16, 20, 28, 40, 56]
RING_OFFSETS   = [-0.05, 0.05]
LAW_LEGS       = [12, 28, 40]
LAW_STEP       = 0.1
RING_STOP      = 50e-9
RING_WINDOW    = 16e-9
RING_STEP      = 2e-12
VCTRL_OHMS     = 10e3
VCTRL_LOW      = 0.2
VCTRL_HIGH     = 1.6

IBIAS          = 20e-6
REPLICA_DRAIN  = 0.1

SWEEP_SHARES   = [0.25, 0.5, 0.75]
SWEEP_STEP     = 0.1
SWEEP_DELTA    = 0.01

WORKERS        = int(os.environ.get("TABLE_WORKERS", "4"))

# divider input, 20 fF of gate
LOAD_PFET      = "w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78 nf=1"
LOAD_NFET      = "w=2.3 l=0.5 ad=0.667 as=0.667 pd=5.18 ps=5.18 nf=1"

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class TableError(Exception):
    pass


# ============================================================================
# Netlists
# ============================================================================
Device = namedtuple("Device", "name model nodes params")


def control(*commands):
    """Control block of a table deck, one thread and plain columns."""
    return [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", *commands, ".endc", ".end"]


def read_cells(path):
    """Devices of every subcircuit in a cell file, by subcircuit name."""
    cells = {}
    current = None
    for line in deck_lines("title\n" + Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xcrm":
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = spice_number(value)
                else:
                    nodes.append(word)
            if keyword[0] == "x":
                model = nodes.pop()
            elif keyword[0] == "c":
                model = "capacitor"
                params["c"] = spice_number(nodes.pop())
            elif keyword[0] == "r":
                model = "resistor"
                params["r"] = spice_number(nodes.pop())
            else:
                model = nodes.pop()
            cells[current].append(Device(words[0], model, nodes, params))
    return cells


def geometry(item):
    p = item.params
    return (f"w={p['w']:g} l={p['l']:g} ad={p['ad']:g} as={p['as']:g} "
            f"pd={p['pd']:g} ps={p['ps']:g} nf=1")


def leg_geometry():
    """Leg and switch of one band unit pair, as instance parameters."""
    unit = read_cells(CELLS / "band_bank.spice").get("band_unit")
    if not unit:
        raise TableError("band_bank.spice: subcircuit band_unit not found")
    legs = [item for item in unit if item.model.endswith("nfet_01v8") and item.nodes[1].upper() == "VBN"]
    switches = [item for item in unit if item.model.endswith("nfet_01v8") and item.nodes[1].upper() == "SWITCH"]
    if not legs or not switches:
        raise TableError("band_bank.spice: band_unit has no VBN-gated leg or SWITCH-gated switch")
    return {"leg": geometry(legs[0]), "switch": geometry(switches[0]),
            "w": legs[0].params["w"], "l": legs[0].params["l"], "pairs": len(legs)}


def junctions(width):
    """Drain and source areas for a single-finger device, 0.29 um diffusion."""
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


# ============================================================================
# Simulation
# ============================================================================
def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def header(corner_name, seed=0):
    """Model includes for a corner, by name or as a Corner, with mismatch drawn for a seed."""
    corner = corner_name if isinstance(corner_name, Corner) else CORNERS[corner_name]
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    includes = [
        f"continuous/parameters_fet_{corner.fet}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.fet}.spice",
        f"corners/{corner.fet}/specialized_cells.spice",
        f"rescap/{corner.rescap}.spice",
        f"rescap/{corner.rescap}__lin.spice",
    ]
    lines = [f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in includes]
    if seed:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner.temp}")
    return "\n".join(lines) + "\n"


def simulate(folder, deck, outputs):
    """Run one batch deck in its own folder and return the paths it wrote."""
    folder = TABLES / folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)

    with open(folder / "deck.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "deck.log").read_text(errors="replace")
    paths = [folder / name for name in outputs]
    missing = [path.name for path in paths if not path.exists() or path.stat().st_size == 0]
    if result.returncode or missing or re.search(r"^Error|fatal", text, re.MULTILINE):
        tail = "\n".join(text.splitlines()[-15:])
        raise TableError(f"ngspice failed in {folder} (exit {result.returncode}, "
                         f"missing {missing or 'nothing'})\n{tail}")
    return paths


def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names):
        raise TableError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def write_table(name, columns, rows):
    path = TABLES / name
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def number(value, digits=6):
    if value is None or not math.isfinite(value):
        return ""
    return f"{value:.{digits}g}"


# ============================================================================
# gm/ID
# ============================================================================
def gmid_deck():
    lines = ["gm/ID characterisation", header("typical"), "vdd vdd 0 1.8",
             "vds drain 0 0.9", "vdsp drainp 0 -0.9", "vgs gate 0 0", "egsp gatep 0 gate 0 -1"]
    saves = []
    for index, (kind, length) in enumerate(GMID_DEVICES):
        pmos = kind.startswith("p")
        common, drain = ("gatep", "drainp") if pmos else ("gate", "drain")
        # every gate has its own 0 V source carrying the AC drive, so its current is this device's alone
        lines.append(f"vg{index} g{index} {common} dc 0 ac 1")
        lines.append(f"x{index} {drain} g{index} 0 0 sky130_fd_pr__{kind} w={GMID_WIDTH} l={length} "
                     f"{junctions(GMID_WIDTH)} nf=1")
        instance = f"@m.x{index}.msky130_fd_pr__{kind}"
        saves += [f"{instance}[id]", f"{instance}[gm]", f"{instance}[gds]"]

    points = int(round(1.8 / GMID_STEP))
    gate_currents = " ".join(f"imag(i(vg{index}))" for index in range(len(GMID_DEVICES)))
    lines += [
        *control(
            f"save {' '.join(saves)} {' '.join(f'i(vg{index})' for index in range(len(GMID_DEVICES)))}",
            f"dc vgs 0 1.8 {GMID_STEP}",
            f"wrdata dc.txt {' '.join(saves)}",
            "destroy all",
            "set appendwrite",
            "unset wr_vecnames",
            "let step = 0",
            f"while step le {points}",
            f"  let bias = step * {GMID_STEP}",
            "  alter vgs dc = $&bias",
            f"  ac lin 1 {GMID_AC_HZ:g} {GMID_AC_HZ:g}",
            f"  wrdata ac.txt {gate_currents}",
            "  destroy all",
            "  let step = step + 1",
            "end",
        ),
    ]
    return "\n".join(lines) + "\n"


def gmid_table():
    dc_path, ac_path = simulate("gmid", gmid_deck(), ["dc.txt", "ac.txt"])
    dc = read_columns(dc_path)
    ac = np.loadtxt(ac_path, ndmin=2)
    vgs = dc["v-sweep"]
    if len(ac) != len(vgs):
        raise TableError(f"{ac_path}: {len(ac)} AC points against {len(vgs)} DC points")

    rows = []
    for index, (kind, length) in enumerate(GMID_DEVICES):
        instance = f"@m.x{index}.msky130_fd_pr__{kind}"
        current = np.abs(dc[f"{instance}[id]"])
        gm = np.abs(dc[f"{instance}[gm]"])
        gds = np.abs(dc[f"{instance}[gds]"])
        # Cgg from the gate current of a 1 MHz AC test, because the model's
        # own cgg leaves out the overlap capacitance
        cgg = np.abs(ac[:, index + 1]) / (2 * math.pi * GMID_AC_HZ)
        for point, bias in enumerate(vgs):
            gm_over_id = gm[point] / current[point] if current[point] > 0 else float("nan")
            ft = gm[point] / (2 * math.pi * cgg[point]) if cgg[point] > 0 else float("nan")
            rows.append([kind, f"{length:g}", f"{GMID_WIDTH:g}", f"{bias:.3f}",
                         number(current[point] / GMID_WIDTH), number(gm_over_id),
                         number(gds[point] / GMID_WIDTH), number(ft)])

    columns = ["device", "l_um", "w_um", "vgs_v", "id_per_w_a_per_um", "gm_over_id_per_v",
               "gds_s_per_um", "ft_hz"]
    return write_table("gmid.csv", columns, rows)


# ============================================================================
# Inverter delay
# ============================================================================
def delay_deck(supply, pfet, nfet):
    vdd = CORNERS["typical"].vdd
    tail = vdd - supply
    lines = ["inverter delay against supply, series resistance and load", header("typical"),
             f"vdd vdd 0 {vdd}", f"vtail tail 0 {tail:.3f}",
             f"vin in 0 pulse({tail:.3f} {vdd} 0.5n 50p 50p 1n 2n)"]
    saves = []
    for ohms in DELAY_OHMS:
        for load in DELAY_LOADS_FF:
            tag = f"r{ohms}c{load}"
            output = f"y_{tag}" if ohms else f"d_{tag}"
            lines += [
                f"xpa_{tag} a_{tag} in vdd vdd {pfet}",
                f"xna_{tag} a_{tag} in tail 0 {nfet}",
                f"xpd_{tag} d_{tag} a_{tag} vdd vdd {pfet}",
                f"xnd_{tag} d_{tag} a_{tag} tail 0 {nfet}",
            ]
            if ohms:
                lines.append(f"rs_{tag} d_{tag} y_{tag} {ohms}")
            lines.append(f"cl_{tag} {output} 0 {load}f")
            saves += [f"v(a_{tag})", f"v({output})"]
    lines += [
        *control(
            f"save {' '.join(saves)}",
            "tran 1p 4.5n 0 1p",
            f"wrdata delay.txt {' '.join(saves)}",
        ),
    ]
    return "\n".join(lines) + "\n"


def delay_rows(supply, pfet, nfet):
    vdd = CORNERS["typical"].vdd
    tail = vdd - supply
    middle = (vdd + tail) / 2
    (path,) = simulate(f"delay_{supply:.1f}", delay_deck(supply, pfet, nfet), ["delay.txt"])
    data = read_columns(path)
    time_axis = data["time"]

    rows = []
    for ohms in DELAY_OHMS:
        for load in DELAY_LOADS_FF:
            tag = f"r{ohms}c{load}"
            output = f"y_{tag}" if ohms else f"d_{tag}"
            driver = data[f"v(a_{tag})"]
            load_node = data[f"v({output})"]

            # second pulse only, so the start-up state plays no part
            driver_fall = crossings(time_axis, driver, middle, rising=False)
            driver_rise = crossings(time_axis, driver, middle, rising=True)
            load_rise = crossings(time_axis, load_node, middle, rising=True)
            load_fall = crossings(time_axis, load_node, middle, rising=False)
            if min(len(driver_fall), len(driver_rise), len(load_rise), len(load_fall)) < 2:
                raise TableError(f"delay {supply} V {tag}: too few edges")
            rise = load_rise[load_rise > driver_fall[1]][0] - driver_fall[1]
            fall = load_fall[load_fall > driver_rise[1]][0] - driver_rise[1]
            rows.append([f"{supply:.2f}", f"{vdd:.2f}", f"{tail:.2f}", ohms, load,
                         number(rise * 1e12, 5), number(fall * 1e12, 5)])
    return rows


# ============================================================================
# Replica leg
# ============================================================================
def replica_deck(corner_name):
    leg = leg_geometry()
    lines = [
        "replica leg: VBN for IBIAS at 0.1 V, and the leg threshold",
        header(corner_name),
        f"vdrain drain 0 {REPLICA_DRAIN}",
        "vgate gate 0 1",
        f"xleg drain gate source 0 sky130_fd_pr__nfet_01v8 {leg['leg']}",
        f"xswitch source switch enable 0 sky130_fd_pr__nfet_01v8 {leg['switch']}",
        f"xenable enable switch 0 0 sky130_fd_pr__nfet_01v8 {leg['switch']}",
        f"vswitch switch 0 {CORNERS[corner_name].vdd}",
        f"ithreshold 0 vth {0.1e-6 * leg['w'] / leg['l']:.6g}",
        f"xthreshold vth vth 0 0 sky130_fd_pr__nfet_01v8 {leg['leg']}",
        *control(
            "save i(vdrain) v(vth)",
            "dc vgate 0.6 1.9 0.001",
            "let current = -i(vdrain)",
            "wrdata replica.txt current v(vth)",
        ),
    ]
    return "\n".join(lines) + "\n"


def replica_row(corner_name):
    (path,) = simulate(f"replica_{corner_name}", replica_deck(corner_name), ["replica.txt"])
    data = read_columns(path)
    current = data["current"]
    if current.max() < IBIAS:
        raise TableError(f"replica {corner_name}: the leg never reaches {IBIAS * 1e6:g} uA below 1.9 V")
    vbn = float(np.interp(IBIAS, current, data["v-sweep"]))
    return corner_name, vbn, float(data["v(vth)"][0])


# ============================================================================
# Ring with linear tail
# ============================================================================
def ring_deck(corner_name, vctrl, legs, vbn, short=False):
    """Ring core, its buffer and load on a tail of leg devices at a fixed VBN.

    With short set, a 1 ohm resistor bridges each stage's interstage
    network, so the difference from the VCTRL 0.2 V run is the interstage
    share of the period.
    """
    vdd = CORNERS[corner_name].vdd
    leg = leg_geometry()
    lines = [
        "ring core on a linear tail",
        header(corner_name),
        f".include {CELLS / 'ring_core.spice'}",
        f".include {CELLS / 'output_buffer.spice'}",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 pwl(0 0 1n 0 1.1n {vdd})",
        f"vvbn vbn 0 pwl(0 0 1n 0 2n {vbn:.4f})",
        f"vctrl vctrl_source 0 {vctrl}",
        f"rctrl vctrl_source vctrl {VCTRL_OHMS:g}",
        "xcore vdd 0 en vctrl vbn 0 tail tap ring_core",
        "xbuffer vdd 0 en tap out output_buffer",
        f"vload vdd_load 0 {vdd}",
        f"xload_p load out vdd_load vdd_load sky130_fd_pr__pfet_01v8 {LOAD_PFET}",
        f"xload_n load out 0 0 sky130_fd_pr__nfet_01v8 {LOAD_NFET}",
    ]
    for index in range(legs):
        lines.append(f"xleg{index} tail vbn source{index} 0 sky130_fd_pr__nfet_01v8 {leg['leg']}")
        lines.append(f"xswitch{index} source{index} vdd enable{index} 0 sky130_fd_pr__nfet_01v8 {leg['switch']}")
        lines.append(f"xenable{index} enable{index} vdd 0 0 sky130_fd_pr__nfet_01v8 {leg['switch']}")
    if short:
        lines += ["rshort1 xcore.drain1 xcore.gate2 1", "rshort2 xcore.drain2 xcore.gate3 1",
                  "rshort3 tap xcore.gate1 1"]
    lines += [
        *control(
            "save v(out) v(tail)",
            f"tran {RING_STEP:g} {RING_STOP:g} 0 {RING_STEP:g}",
            "wrdata ring.txt v(out) v(tail)",
        ),
    ]
    return "\n".join(lines) + "\n"


def settled_frequency(folder, window_time, node, level, swing):
    """Frequency of a ring node over a window, which must swing and hold its period."""
    rising = crossings(window_time, node, level)
    if node.max() - node.min() < swing or len(rising) < 10:
        raise TableError(f"{folder}: the ring does not oscillate over the last "
                         f"{(window_time[-1] - window_time[0]) * 1e9:.3g} ns")
    periods = np.diff(rising)
    half = len(periods) // 2
    drift = periods[half:].mean() / periods[:half].mean() - 1
    if abs(drift) > 2e-3:
        raise TableError(f"{folder}: period still moves by {drift * 100:.2f}% across the window")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def ring_row(corner_name, vctrl, legs, vbn, offset, short=False):
    label = "short" if short else f"{vctrl:.2f}"
    folder = f"ring_{corner_name}_{label}_{legs}_{offset * 1e3:+.0f}"
    (path,) = simulate(folder, ring_deck(corner_name, vctrl, legs, vbn + offset, short), ["ring.txt"])
    data = read_columns(path)
    time_axis = data["time"]
    if time_axis[-1] < RING_STOP * (1 - 1e-6):
        raise TableError(f"{folder}: record stops at {time_axis[-1]:.3g} s")

    inside = time_axis >= RING_STOP - RING_WINDOW
    window_time = time_axis[inside]
    out = data["v(out)"][inside]
    tail = data["v(tail)"][inside]
    tail_mean = np.trapezoid(tail, window_time) / (window_time[-1] - window_time[0])

    vdd = CORNERS[corner_name].vdd
    frequency = settled_frequency(folder, window_time, out, vdd / 2, 0.8 * vdd)
    conductance = legs * IBIAS / REPLICA_DRAIN
    return [corner_name, label, legs, number(conductance * 1e3, 4), number(vbn + offset, 4),
            number(frequency / 1e9, 5), number(tail.min(), 4), number(tail_mean, 4), number(tail.max(), 4)]


# ============================================================================
# Interstage resistance
# ============================================================================
def resistance_deck(corner_name):
    vdd = CORNERS[corner_name].vdd
    lines = [
        "interstage resistance against VCTRL",
        header(corner_name),
        f".include {CELLS / 'ring_core.spice'}",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "venb enb 0 0",
        "vctrl vctrl_source 0 0",
        f"rctrl vctrl_source vctrl {VCTRL_OHMS:g}",
        "xdriver vdd 0 en enb vctrl vcn vcp ring_driver",
    ]
    # A stage copy per signal level, its inverter input held so that the
    # inverter barely conducts, and DRAIN and OUT forced SWEEP_DELTA apart.
    saves = []
    for index, share in enumerate(SWEEP_SHARES):
        level = share * vdd
        lines += [
            f"xstage{index} vdd drain{index} out{index} vdd 0 tail{index} vcn vcp ring_stage",
            f"vtail{index} tail{index} 0 {vdd}",
            f"vdrain{index} drain{index} 0 {level + SWEEP_DELTA / 2:.4f}",
            f"vout{index} out{index} 0 {level - SWEEP_DELTA / 2:.4f}",
        ]
        saves.append(f"i(vout{index})")
    lines += [
        *control(
            f"save {' '.join(saves)} v(vcn) v(vcp)",
            f"dc vctrl {VCTRL_LOW} {VCTRL_HIGH + 1e-6} {SWEEP_STEP}",
            f"wrdata sweep.txt {' '.join(saves)} v(vcn) v(vcp)",
        ),
    ]
    return "\n".join(lines) + "\n"


def resistance_rows(corner_name):
    (path,) = simulate(f"resistance_{corner_name}", resistance_deck(corner_name), ["sweep.txt"])
    data = read_columns(path)
    rows = []
    for point, vctrl in enumerate(data["v-sweep"]):
        row = [corner_name, f"{vctrl:.2f}"]
        for index in range(len(SWEEP_SHARES)):
            current = data[f"i(vout{index})"][point]
            row.append(number(SWEEP_DELTA / current if current > 0 else None, 5))
        row += [number(data["v(vcn)"][point], 4), number(data["v(vcp)"][point], 4)]
        rows.append(row)
    return rows


# ============================================================================
# Main
# ============================================================================
def main():
    if shutil.which("ngspice") is None:
        print("tables: ngspice not found on PATH", file=sys.stderr)
        return 1
    TABLES.mkdir(parents=True, exist_ok=True)
    started = time.time()

    stage = read_cells(CELLS / "ring_core.spice")["ring_stage"]
    inverter = {item.name.upper(): item for item in stage}
    fingers = [inverter[name] for name in ("XPA", "XPB", "XPC")]
    width = sum(item.params["w"] for item in fingers)
    merged = fingers[0]._replace(params={**fingers[0].params, "w": width, "ad": 0.29 * width, "as": 0.29 * width,
                                          "pd": 2 * (width + 0.29), "ps": 2 * (width + 0.29)})
    pfet = f"{merged.model} {geometry(merged)}"
    nfet = f"{inverter['XN'].model} {geometry(inverter['XN'])}"

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        replicas = {name: row for name, *row in pool.map(replica_row, CORNERS)}
        rings = []
        for name in CORNERS:
            vbn = replicas[name][0]
            for legs in RING_LEGS:
                rings.append(pool.submit(ring_row, name, VCTRL_LOW, legs, vbn, 0.0, True))
                for vctrl in RING_VCTRL:
                    for offset in [0.0] + RING_OFFSETS:
                        rings.append(pool.submit(ring_row, name, vctrl, legs, vbn, offset))
        laws = []
        for name in CORNERS:
            vbn = replicas[name][0]
            for legs in LAW_LEGS:
                for step in range(int(round((VCTRL_HIGH - VCTRL_LOW) / LAW_STEP)) + 1):
                    laws.append(pool.submit(ring_row, name, round(VCTRL_LOW + step * LAW_STEP, 3), legs, vbn, 0.0))
        sweeps = [pool.submit(resistance_rows, name) for name in CORNERS]
        delays = [pool.submit(delay_rows, supply, pfet, nfet) for supply in DELAY_SUPPLIES]
        gmid = pool.submit(gmid_table)

        written = [gmid.result()]
        written.append(write_table(
            "replica.csv", ["corner", "vbn_v", "vth_v"],
            [[name, number(vbn, 5), number(vth, 5)] for name, (vbn, vth) in replicas.items()]))
        written.append(write_table(
            "inverter_delay.csv",
            ["veff_v", "vdd_v", "tail_v", "r_ohm", "c_ff", "tpd_rise_ps", "tpd_fall_ps"],
            [row for job in delays for row in job.result()]))
        written.append(write_table(
            "interstage.csv",
            ["corner", "vctrl_v"] + [f"r_{round(share * 100)}pct_ohm" for share in SWEEP_SHARES] + ["vcn_v", "vcp_v"],
            [row for job in sweeps for row in job.result()]))
        written.append(write_table(
            "ring_tail.csv",
            ["corner", "vctrl", "legs", "g_tail_ms", "vbn_v", "f_ghz", "tail_min_v", "tail_mean_v", "tail_max_v"],
            [job.result() for job in rings]))
        written.append(write_table(
            "ring_law.csv",
            ["corner", "vctrl", "legs", "g_tail_ms", "vbn_v", "f_ghz", "tail_min_v", "tail_mean_v", "tail_max_v"],
            [job.result() for job in laws]))
    except TableError as error:
        pool.shutdown(cancel_futures=True)
        print(f"tables: {error}", file=sys.stderr)
        return 1
    pool.shutdown()

    for path in written:
        print(f"wrote {path.relative_to(ROOT)}")
    print(f"tables: {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
