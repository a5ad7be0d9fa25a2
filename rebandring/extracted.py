# ============================================================================
# extracted.py   resizing trials on the extracted core
# ============================================================================
"""Sensitivity of both ends of coverage to the ring's sizes, on the extraction.

Each trial edits a copy of the capacitance-only extraction of vco_core that
the core testbench ran at a corner (`signoff sim signoff/vco_core.toml core`),
so the drawn wiring stays in place while the devices, the ring's wiring
capacitance and the count of base units change. Devices are found by their
connections: transmission gates and holders by their gates on VCN or VCP,
the inverters by their gates on a ring node. The wiring factor scales every
extracted capacitor that touches a ring node, and stands for a redrawn
stage. Each trial reads band 7 at VCTRL 1.6 V at typical and slow_cold,
band 0 at 0.2 and 1.6 V at fast_hot, whose order tells a rising law from a
falling one, and band 1 at 0.2 V at fast_hot, which band 0 must overlap.
Coverage at typical and fast_hot together needs the top at typical to be at
least 2.55 / 2.35 times band 0 at 0.2 V at fast_hot, and the reach column
gives that ratio.
"""
import re
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

from rebandring.tables import ROOT, TABLES, TableError, number, simulate, write_table

# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------
# base is the number of base units left conducting, None for all of them.
Trial = namedtuple("Trial", "name wire holders gate inverter poly base vbn_step")

TRIALS = [
    Trial("as_drawn",                     1.0, 1.0,  1.0, 1.0, 1.0,   None, 0.0),
    Trial("no_ring_wire",                 0.0, 1.0,  1.0, 1.0, 1.0,   None, 0.0),
    Trial("wire_0.6",                     0.6, 1.0,  1.0, 1.0, 1.0,   None, 0.0),
    Trial("holders_half",                 1.0, 0.5,  1.0, 1.0, 1.0,   None, 0.0),
    Trial("no_holders",                   1.0, 0.0,  1.0, 1.0, 1.0,   None, 0.0),
    Trial("gate_0.7",                     1.0, 0.7,  0.7, 1.0, 1.0,   None, 0.0),
    Trial("base_4",                       1.0, 1.0,  1.0, 1.0, 1.0,   4,    0.0),
    Trial("inverters_1.5",                1.0, 1.0,  1.0, 1.5, 1.0,   None, 0.2),
    Trial("stage_1.5",                    1.0, 1.5,  1.5, 1.5, 0.667, None, 0.2),
    Trial("wire_0.6_holders_half",        0.6, 0.5,  1.0, 1.0, 1.0,   None, 0.0),
    Trial("wire_0.6_no_holders",          0.6, 0.0,  1.0, 1.0, 1.0,   None, 0.0),
    Trial("wire_0.4_holders_half",        0.4, 0.5,  1.0, 1.0, 1.0,   None, 0.0),
    Trial("wire_0.6_base_4",              0.6, 1.0,  1.0, 1.0, 1.0,   4,    0.0),
    Trial("wire_0.6_holders_half_base_4", 0.6, 0.5,  1.0, 1.0, 1.0,   4,    0.0),
    Trial("wire_0.6_gate_0.7_base_4",     0.6, 0.35, 0.7, 1.0, 1.0,   4,    0.0),
    Trial("wire_0.4_gate_0.7_base_4",     0.4, 0.35, 0.7, 1.0, 1.0,   4,    0.0),
    Trial("wire_0.6_no_holders_base_4",   0.6, 0.0,  1.0, 1.0, 1.0,   4,    0.0),
]

POINTS = [("typical", 7, 1.6), ("slow_cold", 7, 1.6), ("fast_hot", 0, 0.2), ("fast_hot", 0, 1.6),
          ("fast_hot", 1, 0.2)]

RUNS      = ROOT / "build" / "signoff" / "vco_core.sim.core" / "spec" / "core"
RING_NODE = re.compile(r"^(xring_gate\d|xring_drain\d|TAP)$")
CONTROLS  = ("xring_vcn", "xring_vcp")
SCALED    = re.compile(r"\b(w|ad|as|pd|ps)=([\d.eE+-]+)")
UNIT_LEGS = 2
WORKERS   = 4


# ============================================================================
# Netlist edits
# ============================================================================
def role(fields):
    """Part a transistor plays in a ring stage, or None."""
    drain, gate, source, _, model = fields[1:6]
    on_ring = RING_NODE.match(drain) or RING_NODE.match(source)
    if gate in CONTROLS and on_ring:
        return "holders" if drain == source else "gate"
    if RING_NODE.match(gate) and "tail" in (drain, source):
        return "inverter"
    if RING_NODE.match(gate) and "pfet" in model and "VDD" in (drain, source) and on_ring:
        return "inverter"
    return None


def scale_device(line, factor):
    return SCALED.sub(lambda match: f"{match.group(1)}={float(match.group(2)) * factor:g}", line)


def base_switches(lines):
    """Line numbers of the base units' band switches, gated by EN, next to a leg."""
    legs = set()
    for fields in (line.split() for line in lines):
        if fields and fields[0].startswith("X") and fields[2] == "VBN" and "tail" in fields[1:4:2]:
            legs.add(fields[3] if fields[1] == "tail" else fields[1])
    return [index for index, line in enumerate(lines)
            if line.startswith("X") and "fet" in line and line.split()[2] == "EN"
            and (line.split()[1] in legs or line.split()[3] in legs)]


def edit_netlist(lines, trial):
    edited = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] == "C" and trial.wire != 1.0 and any(map(RING_NODE.match, fields[1:3])):
            value = re.match(r"([\d.eE+-]+)(\w*)", fields[3])
            fields[3] = f"{float(value.group(1)) * trial.wire:g}{value.group(2)}"
            line = " ".join(fields) + "\n"
        elif fields and fields[0].startswith("X") and len(fields) > 5 and "fet" in fields[5]:
            part = role(fields)
            factor = getattr(trial, part) if part else 1.0
            if factor == 0:
                continue
            line = scale_device(line, factor) if factor != 1.0 else line
        elif fields and "res_generic_po" in line and all(map(RING_NODE.match, fields[1:3])):
            line = re.sub(r"\bl=([\d.]+)", lambda match: f"l={float(match.group(1)) * trial.poly:g}", line)
        edited.append(line)

    switches = base_switches(edited)
    kept = len(switches) if trial.base is None else trial.base * UNIT_LEGS
    for index in switches[:len(switches) - kept]:
        fields = edited[index].split()
        fields[2] = "VSS"
        edited[index] = " ".join(fields) + "\n"
    return edited


# ============================================================================
# Runs
# ============================================================================
def corner_files(corner):
    folder = RUNS / corner
    paths = folder / "run.sp", folder / "cells.spice"
    if not all(path.exists() for path in paths):
        raise TableError(f"{folder} lacks run.sp or cells.spice, run the core testbench at {corner} first")
    return [path.read_text() for path in paths]


def replaced(deck, old, new):
    """The deck with one line changed; a deck that lacks it fails the trial."""
    if deck.count(old) != 1:
        raise TableError(f"the core testbench holds '{old}' {deck.count(old)} times, not once")
    return deck.replace(old, new)


def trial_point(trial, corner, band, vctrl, deck, cells):
    # The edited netlist goes into the deck itself, because simulate() empties its folder.
    netlist = "".join(edit_netlist(cells.splitlines(keepends=True), trial))
    deck = replaced(deck, ".include cells.spice", netlist)
    deck = replaced(deck, "VCTRL   vctrl_source 0 1.6", f"VCTRL   vctrl_source 0 {vctrl}")
    pins = " ".join("band" if band >> bit & 1 else "0" for bit in range(3))
    deck = replaced(deck, "vbn vbc band band band tap", f"vbn vbc {pins} tap")
    # signoff repeats .param vbn after the deck's own line, so every copy moves.
    if trial.vbn_step:
        deck, count = re.subn(r"^(\.param vbn\s*=\s*)([\d.]+)",
                              lambda match: f"{match.group(1)}{float(match.group(2)) + trial.vbn_step:.4f}",
                              deck, flags=re.MULTILINE)
        if count == 0:
            raise TableError("the core testbench holds no line '.param vbn = ...'")

    folder = f"extracted_{trial.name}_{corner}_b{band}_{vctrl:g}"
    (log,) = simulate(folder, deck, ["deck.log"])
    found = re.search(r"top_ghz = ([\d.eE+-]+)", log.read_text())
    if not found:
        raise TableError(f"{folder}: no frequency in deck.log")
    return float(found.group(1))


def main():
    TABLES.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        sources = {corner: corner_files(corner) for corner in {point[0] for point in POINTS}}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {(trial.name, point): pool.submit(trial_point, trial, *point, *sources[point[0]])
                    for trial in TRIALS for point in POINTS}
            results = {key: job.result() for key, job in jobs.items()}
    except TableError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1

    columns = ["trial", "wire", "holders", "gate", "inverter", "poly", "base", "vbn_step",
               "typical_b7_1.6_ghz", "slow_cold_b7_1.6_ghz", "fast_hot_b0_0.2_ghz", "fast_hot_b0_1.6_ghz",
               "fast_hot_b1_0.2_ghz"]
    rows = [[*trial, *(number(results[(trial.name, point)], 5) for point in POINTS)] for trial in TRIALS]
    path = write_table("extracted.csv", columns, rows)

    print(f"{'trial':<30} {'typ b7':>8} {'sc b7':>8} {'ff b0 0.2':>10} {'ff b0 1.6':>10} {'ff b1 0.2':>10}"
          f" {'overlap':>8} {'reach':>6}  law")
    for trial in TRIALS:
        top, slow, low, high, next_low = (results[(trial.name, point)] for point in POINTS)
        print(f"{trial.name:<30} {top:8.3f} {slow:8.3f} {low:10.3f} {high:10.3f} {next_low:10.3f}"
              f" {100 * (high / next_low - 1):7.1f}% {top / low:6.3f}  {'rising' if high > low else 'falling'}")
    print(f"wrote {path.relative_to(ROOT)}")
    print(f"extracted: {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
