# ============================================================================
# bias.py   spread of the leg bias over fixed-seed mismatch
# ============================================================================
"""Leg conductance, VBN and the start-up kick of bias_mirror over mismatch.

The bias mirror and the schematic band bank run from the bench's PMOS copy
of 20 uA, with TAIL held at 0.1 V, at the three corners and at 1.98 V and
-40 C with fast and slow transistors, where band 0's window has the least
margin over its step. Each corner runs once without mismatch and then with
the kit's mismatch for seeds 1 to SAMPLES.
"""
import argparse
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from rebandring.measure import RecordError, kick_end, level_settle
from rebandring.tables import (CELLS, CORNERS, ROOT, TABLES, Corner, TableError, control, header, number,
                               read_cells, read_columns, simulate, write_table)

# ----------------------------------------------------------------------------
# Corners and schedule
# ----------------------------------------------------------------------------
BIAS_CORNERS = {
    **CORNERS,
    "ff_1.98V_-40C": Corner("ff", "low",  "low",  "res_low__cap_low",   1.98, -40),
    "ss_1.98V_-40C": Corner("ss", "high", "high", "res_high__cap_high", 1.98, -40),
}

SAMPLES   = 30
T_ENABLE  = 10e-9
T_FINAL   = (150e-9, 195e-9)
T_STOP    = 200e-9
TAIL_V    = 0.1
SETTLE_V  = 1e-3
WORKERS   = 4

# bench copy of IBIAS, as in the mirror testbench
BENCH = """\
iref   bias_ref 0        20u
xpref  ref_mid  bias_ref vdd     vdd     sky130_fd_pr__pfet_01v8     w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xprefc bias_ref bias_ref ref_mid vdd     sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xpout  out_mid  bias_ref vdd     vdd     sky130_fd_pr__pfet_01v8     w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoutc ibias    bias_ref out_mid vdd     sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
"""


def base_legs():
    bank = read_cells(CELLS / "band_bank.spice")
    units = [item for item in bank.get("band_bank", []) if item.model == "band_unit"
             and item.nodes[1].upper() == "TAIL" and item.nodes[3].upper() == "EN"]
    legs = [item for item in bank.get("band_unit", []) if item.nodes[1].upper() == "VBN"]
    if not units or not legs:
        raise TableError("band_bank.spice: no base unit on TAIL with its switch on EN")
    return len(units) * len(legs)


# ============================================================================
# One run
# ============================================================================
def deck(corner_name, seed):
    vdd = BIAS_CORNERS[corner_name].vdd
    lines = [
        "bias mirror spread: VBN, leg conductance and kick",
        header(BIAS_CORNERS[corner_name], seed),
        f".include {CELLS / 'bias_mirror.spice'}",
        f".include {CELLS / 'band_bank.spice'}",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 1e-10:g} {vdd})",
        BENCH,
        "xbias vdd 0 en ibias vbn vbc bias_mirror",
        f"vtail tail 0 {TAIL_V}",
        "xbank 0 en tail vbn 0 0 0 band_bank",
        *control(
            "save v(vbn) v(vbc) v(xbias.kick) v(xbias.replica) i(vtail)",
            f"tran 0.2n {T_STOP:g}",
            "let tail_a = -i(vtail)",
            "wrdata bias.txt v(vbn) v(vbc) v(xbias.kick) v(xbias.replica) tail_a",
        ),
    ]
    return "\n".join(lines) + "\n"


def run(corner_name, seed, legs):
    (path,) = simulate(f"bias_{corner_name}_{seed}", deck(corner_name, seed), ["bias.txt"])
    data = read_columns(path)
    time_s = data["time"]
    if time_s[-1] < T_STOP * (1 - 1e-6):
        raise TableError(f"{path}: record stops at {time_s[-1]:.4g} s")
    vbn, kick = data["v(vbn)"], data["v(xbias.kick)"]
    final = (time_s >= T_FINAL[0]) & (time_s <= T_FINAL[1])
    vbn_final = float(vbn[final].mean())
    after = time_s > T_ENABLE

    vdd = np.full_like(time_s, BIAS_CORNERS[corner_name].vdd)
    try:
        kick_span = kick_end(time_s, kick, vdd, T_ENABLE)
    except RecordError as error:
        raise TableError(f"{path}: {error}") from None
    settle = level_settle(time_s, vbn, T_ENABLE, vbn_final, SETTLE_V, T_FINAL[0])
    if settle is None:
        raise TableError(f"{path}: VBN leaves {SETTLE_V * 1e3:g} mV of its final value after "
                         f"{T_FINAL[0] * 1e9:g} ns")
    return {
        "corner": corner_name, "seed": seed,
        "vbn_v": vbn_final,
        "vbc_v": float(data["v(vbc)"][final].mean()),
        "replica_v": float(data["v(xbias.replica)"][final].mean()),
        "g_leg_ms": float(data["tail_a"][final].mean()) / legs / TAIL_V * 1e3,
        "kick_end_ns": kick_span * 1e9,
        "residual_mv": (vbn_final - float(np.interp(T_ENABLE + kick_span, time_s, vbn))) * 1e3,
        "overshoot_mv": (float(vbn[after].max()) - vbn_final) * 1e3,
        "settle_ns": settle * 1e9,
    }


# ============================================================================
# Main
# ============================================================================
COLUMNS = ["corner", "seed", "vbn_v", "vbc_v", "replica_v", "g_leg_ms", "kick_end_ns", "residual_mv",
           "overshoot_mv", "settle_ns"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    TABLES.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        legs = base_legs()
        jobs = [(name, seed) for name in BIAS_CORNERS for seed in range(args.samples + 1)]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            rows = list(pool.map(lambda job: run(*job, legs), jobs))
    except TableError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1

    path = write_table("bias_spread.csv", COLUMNS,
                       [[row["corner"], row["seed"]] + [number(row[key], 5) for key in COLUMNS[2:]]
                        for row in rows])

    print(f"{'corner':<15} {'VBN':>7} {'sigma':>7} {'g leg':>7} {'sigma':>7} {'g range':>15} "
          f"{'kick end':>13} {'residual':>14} {'overshoot':>9} {'settle':>7}")
    print(f"{'':<15} {'V':>7} {'mV':>7} {'mS':>7} {'%':>7} {'% of nominal':>15} {'ns':>13} {'mV':>14} "
          f"{'mV':>9} {'ns':>7}")
    for name in BIAS_CORNERS:
        nominal = next(row for row in rows if row["corner"] == name and row["seed"] == 0)
        drawn = [row for row in rows if row["corner"] == name and row["seed"] > 0]
        if len(drawn) < 2:
            print(f"{name:<15} {nominal['vbn_v']:7.4f} {'':>7} {nominal['g_leg_ms']:7.4f}")
            continue
        g = [row["g_leg_ms"] for row in drawn]
        spread = [100 * (value / nominal["g_leg_ms"] - 1) for value in g]
        kick = [row["kick_end_ns"] for row in drawn]
        residual = [row["residual_mv"] for row in drawn]
        print(f"{name:<15} {nominal['vbn_v']:7.4f} {1e3 * statistics.stdev(row['vbn_v'] for row in drawn):7.1f}"
              f" {nominal['g_leg_ms']:7.4f} {100 * statistics.stdev(g) / statistics.mean(g):7.2f}"
              f" {min(spread):+7.1f}..{max(spread):+.1f} {min(kick):6.1f}..{max(kick):5.1f}"
              f" {min(residual):+6.1f}..{max(residual):+5.1f} {max(row['overshoot_mv'] for row in drawn):9.1f}"
              f" {max(row['settle_ns'] for row in drawn):7.1f}")
    print(f"Leg conductance at TAIL {TAIL_V} V over {legs} base legs; {args.samples} samples, seeds 1 to "
          f"{args.samples}, and the nominal run's VBN and conductance.")
    print(f"wrote {path.relative_to(ROOT)}")
    print(f"bias: {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
