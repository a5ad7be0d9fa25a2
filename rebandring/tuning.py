# ============================================================================
# tuning.py   tuning testbench, fine bands run side by side
# ============================================================================
"""Run benches/tuning.sp as a coarse pass and one fine run per band.

The coarse pass writes the step table, whose fine rows name the bands that
come near the ISM band, their first VCTRL level and their step count. Each
such band then runs in an ngspice of its own, FINE_WORKERS at a time, and
rebandring.measure reads the records and prints the figures as it does for
a single run. In the sign-off the fine runs came after the other testbenches
had ended, so all eight bands may run at once.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rebandring import measure

ROOT         = Path(__file__).resolve().parent.parent
SCHEMATICS   = ("bias_mirror.spice", "output_buffer.spice", "rebandring.spice")
TOP_INCLUDE  = ".include $ROOT/cells/rebandring.spice"
FINE_WORKERS = 8
STEP_SLACK   = 1e-6
MAY_FAIL     = ("period",)


class TuningError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def set_param(text, name, value):
    """Replace the value of a one-name .param line, which must appear once."""
    pattern = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+\s*$", re.MULTILINE | re.IGNORECASE)
    text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
    if count != 1:
        raise TuningError(f"the deck holds {count} lines '.param {name} = ...', not one")
    return text


def run_deck(template, header, netlist, vdd, fine=None):
    """Deck text for the coarse pass, or for one band's fine pass given (band, start, count)."""
    if template.count(TOP_INCLUDE) != 1:
        raise TuningError(f"the deck must include the top level once as '{TOP_INCLUDE}'")
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {ROOT / 'cells' / name}" for name in SCHEMATICS]
    text = template.replace(TOP_INCLUDE, "\n".join(includes))
    text = set_param(text, "vdd", vdd)
    if fine is not None:
        band, start, count = fine
        text = set_param(text, "fine_band", band)
        text = set_param(text, "fine_start", f"{start:.4f}")
        text = set_param(text, "fine_count", count)
    return text


def fine_plan(steps):
    """(band, first level, step count) of every band with fine rows in the step table."""
    plan = []
    fine = steps[steps[:, 0] == 1]
    for band in np.unique(fine[:, 1]).astype(int):
        levels = np.sort(fine[fine[:, 1] == band, 2])
        spacing = np.diff(levels)
        if spacing.size and (spacing.min() < STEP_SLACK or np.ptp(spacing) > STEP_SLACK):
            raise TuningError(f"band {band}: fine levels are not evenly spaced")
        plan.append((band, float(levels[0]), len(levels)))
    return plan


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def log_errors(text):
    """ngspice's error lines, less the failed measures that the deck expects."""
    expected = tuple(f"Error: measure  {name} " for name in MAY_FAIL)
    return [line for line in text.splitlines()
            if line.lstrip().lower().startswith("error") and not line.startswith(expected)]


def simulate(directory, name, text, record):
    """One batch run; ngspice exits 0 after most errors, so its log is read too."""
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    with open(directory / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise TuningError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    errors = log_errors((directory / f"{name}.log").read_text(errors="replace"))
    if errors:
        raise TuningError(f"{name}: {errors[0].strip()} ({len(errors)} error lines in {name}.log)")
    if not (directory / record).exists():
        raise TuningError(f"{name}: ngspice wrote no {record}, see {name}.log")


def run(template_path, directory, header, netlist, vdd):
    template = Path(template_path).read_text()
    simulate(directory, "tuning_coarse", run_deck(template, header, netlist, vdd), "tuning_steps.txt")

    steps = measure.tuning_steps(template_path, directory)
    plan = fine_plan(steps)
    with ThreadPoolExecutor(max_workers=FINE_WORKERS) as pool:
        jobs = [pool.submit(simulate, directory, f"tuning_fine_b{band}",
                            run_deck(template, header, netlist, vdd, (band, start, count)),
                            f"tuning_fine_b{band}.txt")
                for band, start, count in plan]
        for job in jobs:
            job.result()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rebandring.tuning",
                                     description="Run the tuning testbench and print its figures.")
    parser.add_argument("deck", help="the tuning testbench deck")
    args = parser.parse_args(argv)

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"tuning: {', '.join(missing)} not set, run it from signoff", file=sys.stderr)
        return 2
    directory, header, netlist, vdd = (os.environ[name] for name in names)

    try:
        run(args.deck, Path(directory), header, netlist, vdd)
    except (TuningError, measure.MeasureError) as error:
        print(f"tuning: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return measure.main(["tuning", args.deck, "--dir", directory])


if __name__ == "__main__":
    sys.exit(main())
