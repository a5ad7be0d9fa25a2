# ============================================================================
# trials.py   bare-ring trials at both ends of coverage
# ============================================================================
import shutil
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor


from rebandring.tables import (CORNERS, TABLES, TableError, control, header, junctions, read_columns,
                               settled_frequency, simulate, write_table)

# ----------------------------------------------------------------------------
# Trial points
# ----------------------------------------------------------------------------
# Bare three-stage rings with ideal gate drives (gate fully off or fully on),
# 2 fF of wire on each node, a lumped buffer copy on each inverter output and
# a tail of replica leg devices at each corner's replica VBN. Legs are counted
# in units of one leg conducting 20 uA at 0.1 V.
Trial = namedtuple("Trial", "name wn wp wtn wtp poly holders copy")

TRIALS = [
    Trial("speed_first",  2.5, 7.5,  0.6, 1.8, 6,  0.0, 1.5),
    Trial("tune_first",   2.5, 7.5,  0.6, 1.8, 14, 0.0, 1.5),
    Trial("big_gate",     2.5, 7.5,  1.2, 3.6, 14, 0.0, 1.5),
    Trial("holders_half", 2.5, 7.5,  0.6, 1.8, 6,  0.5, 1.5),
    Trial("holders_full", 2.5, 7.5,  0.6, 1.8, 6,  1.0, 1.5),
    Trial("holders_wide", 4.5, 13.5, 1.2, 3.6, 6,  1.0, 5.5),
]

STRONG_LEGS = 80
WEAK_LEGS   = [3, 6, 12]
LEG         = "w=0.6 l=0.3 " + junctions(0.6) + " nf=1"
SWITCH      = "w=3 l=0.15 " + junctions(3) + " nf=1"
STOP        = 24e-9
WINDOW      = 12e-9
STEP        = 2e-12
WORKERS     = 4


# ============================================================================
# Simulation
# ============================================================================
def trial_deck(trial, corner_name, legs, gate_on, vbn):
    vdd = CORNERS[corner_name].vdd
    vcn, vcp = (vdd, 0.0) if gate_on else (0.0, vdd)
    lines = [f"bare ring trial {trial.name}", header(corner_name), f"vdd vdd 0 {vdd}",
             f"vvcn vcn 0 {vcn}", f"vvcp vcp 0 {vcp}", f"vvbn vbn 0 {vbn:.4f}"]
    holder_n = max(0.42, trial.holders * trial.wtn)
    holder_p = max(0.42, trial.holders * trial.wtp)
    for stage in range(3):
        gate, drain, out = f"g{stage}", f"d{stage}", f"g{(stage + 1) % 3}"
        lines += [
            f"xp{stage} {drain} {gate} vdd vdd sky130_fd_pr__pfet_01v8 w={trial.wp} l=0.15 {junctions(trial.wp)} nf=1",
            f"xn{stage} {drain} {gate} tail 0 sky130_fd_pr__nfet_01v8_lvt w={trial.wn} l=0.15 {junctions(trial.wn)} nf=1",
            f"xtn{stage} {drain} vcn {out} 0 sky130_fd_pr__nfet_01v8_lvt w={trial.wtn} l=0.15 {junctions(trial.wtn)} nf=1",
            f"xtp{stage} {drain} vcp {out} vdd sky130_fd_pr__pfet_01v8 w={trial.wtp} l=0.15 {junctions(trial.wtp)} nf=1",
            f"xr{stage} {drain} {out} sky130_fd_pr__res_generic_po w=0.35 l={trial.poly}",
            f"cd{stage} {drain} 0 {2 + trial.copy}f",
            f"co{stage} {out} 0 2f",
        ]
        if trial.holders:
            for side, node in (("d", drain), ("o", out)):
                lines += [
                    f"xhn{side}{stage} {node} vcp {node} 0 sky130_fd_pr__nfet_01v8_lvt w={holder_n:.3g} l=0.15 "
                    f"{junctions(holder_n)} nf=1",
                    f"xhp{side}{stage} {node} vcn {node} vdd sky130_fd_pr__pfet_01v8 w={holder_p:.3g} l=0.15 "
                    f"{junctions(holder_p)} nf=1",
                ]
    for index in range(legs):
        lines += [f"xleg{index} tail vbn source{index} 0 sky130_fd_pr__nfet_01v8 {LEG}",
                  f"xswitch{index} source{index} vdd enable{index} 0 sky130_fd_pr__nfet_01v8 {SWITCH}",
                  f"xenable{index} enable{index} vdd 0 0 sky130_fd_pr__nfet_01v8 {SWITCH}"]
    lines += [
        f".ic v(g0)={vdd} v(g1)=0",
        *control("save v(d2) v(tail)", f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "wrdata trial.txt v(d2) v(tail)"),
    ]
    return "\n".join(lines) + "\n"


def trial_frequency(trial, corner_name, legs, gate_on, vbn):
    folder = f"trial_{trial.name}_{corner_name}_{legs}_{'on' if gate_on else 'off'}"
    (path,) = simulate(folder, trial_deck(trial, corner_name, legs, gate_on, vbn), ["trial.txt"])
    data = read_columns(path)
    inside = data["time"] >= STOP - WINDOW
    node = data["v(d2)"][inside]

    # A weak tail holds the inverter's low level up, so the crossing level
    # follows the node's own swing.
    middle = (node.max() + node.min()) / 2
    frequency = settled_frequency(folder, data["time"][inside], node, middle, 0.2 * CORNERS[corner_name].vdd)
    return frequency, float(data["v(tail)"][inside].max())


# ============================================================================
# Main
# ============================================================================
def main():
    if shutil.which("ngspice") is None:
        print("trials: ngspice not found on PATH", file=sys.stderr)
        return 1
    replica = TABLES / "replica.csv"
    if not replica.exists():
        print("trials: build/tables/replica.csv is missing, run `make tables` first", file=sys.stderr)
        return 1
    vbn = {row[0]: float(row[1]) for row in
           (line.split(",") for line in replica.read_text().splitlines()[1:])}
    started = time.time()

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        jobs = {}
        for trial in TRIALS:
            for gate_on in (False, True):
                jobs[trial, "slow_cold", STRONG_LEGS, gate_on] = pool.submit(
                    trial_frequency, trial, "slow_cold", STRONG_LEGS, gate_on, vbn["slow_cold"])
                for legs in WEAK_LEGS:
                    jobs[trial, "fast_hot", legs, gate_on] = pool.submit(
                        trial_frequency, trial, "fast_hot", legs, gate_on, vbn["fast_hot"])
        rows = []
        for trial in TRIALS:
            top, _ = jobs[trial, "slow_cold", STRONG_LEGS, True].result()
            off, _ = jobs[trial, "slow_cold", STRONG_LEGS, False].result()
            row = [trial.name, trial.wn, trial.wp, trial.wtn, trial.wtp, trial.poly, trial.holders, trial.copy,
                   f"{top / 1e9:.3f}", f"{top / off:.3f}"]
            for legs in WEAK_LEGS:
                weak_off, tail = jobs[trial, "fast_hot", legs, False].result()
                weak_on, _ = jobs[trial, "fast_hot", legs, True].result()
                row += [f"{weak_off / 1e9:.3f}", f"{weak_on / weak_off:.3f}", f"{tail:.3f}"]
            rows.append(row)
    except TableError as error:
        pool.shutdown(cancel_futures=True)
        print(f"trials: {error}", file=sys.stderr)
        return 1
    pool.shutdown()

    columns = ["trial", "wn_um", "wp_um", "wtn_um", "wtp_um", "poly_l_um", "holders", "copy_ff",
               "top_slow_cold_ghz", "window_slow_cold"]
    for legs in WEAK_LEGS:
        columns += [f"f_off_{legs}_fast_hot_ghz", f"window_{legs}_fast_hot", f"tail_peak_{legs}_fast_hot_v"]
    path = write_table("trials.csv", columns, rows)
    width = max(len(name) for name in columns)
    for index, name in enumerate(columns):
        print(f"{name:<{width}}  " + "  ".join(f"{str(row[index]):>12}" for row in rows))
    print(f"wrote {path.name}, trials: {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
