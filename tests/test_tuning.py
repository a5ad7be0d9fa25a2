# ============================================================================
# test_tuning.py   fine plan and deck edits of the tuning runner
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from rebandring import tuning
from rebandring.tuning import TuningError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tuning.sp"


def step_table(fine):
    """Coarse rows for every band, then the given fine rows as (band, levels)."""
    rows = [(0, band, 0.2 + 0.2 * level, 0, 1) for band in range(8) for level in range(8)]
    for band, levels in fine:
        rows += [(1, band, level, 0, 1) for level in levels]
    return np.array(rows, dtype=float)


# ----------------------------------------------------------------------------
# Fine plan
# ----------------------------------------------------------------------------
def test_fine_plan_reads_each_band():
    steps = step_table([(5, np.arange(1.0, 1.4001, 0.025)), (2, np.arange(0.6, 0.8001, 0.025))])
    plan = tuning.fine_plan(steps)
    assert [band for band, _, _ in plan] == [2, 5]
    assert plan[0][1] == pytest.approx(0.6) and plan[0][2] == 9
    assert plan[1][1] == pytest.approx(1.0) and plan[1][2] == 17


def test_fine_plan_takes_lowest_level_in_either_order():
    steps = step_table([(3, np.arange(1.2, 0.9999, -0.025))])
    assert tuning.fine_plan(steps) == [(3, pytest.approx(1.0), 9)]


def test_fine_plan_empty_without_fine_rows():
    assert tuning.fine_plan(step_table([])) == []


@pytest.mark.parametrize("levels", [[0.6, 0.625, 0.675], [0.6, 0.6, 0.625]])
def test_fine_plan_refuses_uneven_levels(levels):
    with pytest.raises(TuningError):
        tuning.fine_plan(step_table([(4, levels)]))


# ----------------------------------------------------------------------------
# Deck edits
# ----------------------------------------------------------------------------
def test_run_deck_sets_supply_and_band():
    text = tuning.run_deck(DECK.read_text(), "/h.spice", "/n.spice", 1.98, (6, 1.2, 17))
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert tuning.TOP_INCLUDE not in text
    for name in tuning.SCHEMATICS:
        assert f".include {ROOT / 'cells' / name}" in text
    lines = text.splitlines()
    assert ".param vdd           = 1.98" in lines
    assert ".param fine_band     = 6" in lines
    assert ".param fine_start    = 1.2000" in lines
    assert ".param fine_count    = 17" in lines


def test_run_deck_coarse_keeps_band_unset():
    text = tuning.run_deck(DECK.read_text(), "/h.spice", "/n.spice", 1.62)
    assert ".param fine_band     = -1" in text.splitlines()


def test_run_deck_refuses_missing_top_include():
    text = DECK.read_text().replace(tuning.TOP_INCLUDE, "")
    with pytest.raises(TuningError):
        tuning.run_deck(text, "/h.spice", "/n.spice", 1.8)


@pytest.mark.parametrize("change", ["drop", "double"])
def test_set_param_needs_exactly_one_line(change):
    text = DECK.read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param fine_band"))
    text = text.replace(line, "") if change == "drop" else text.replace(line, line + "\n" + line)
    with pytest.raises(TuningError):
        tuning.set_param(text, "fine_band", 3)


def test_main_needs_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert tuning.main([str(DECK)]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Log errors
# ----------------------------------------------------------------------------
def test_log_errors_passes_the_expected_measure():
    log = "period = 2.2e-09\nError: measure  period  trig(TARG) : out of interval\n"
    assert tuning.log_errors(log) == []


@pytest.mark.parametrize("line", ["Error: no such device or model name vband9",
                                  "Error: measure  start  trig(TARG) : out of interval",
                                  "  error on line 12: unknown parameter"])
def test_log_errors_keeps_every_other_error(line):
    assert tuning.log_errors(f"period = 2.2e-09\n{line}\n") == [line]
