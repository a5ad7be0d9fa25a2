# ============================================================================
# test_cells.py   netlist consistency between blocks
# ============================================================================
from pathlib import Path

from rebandring.tables import read_cells

CELLS = Path(__file__).resolve().parent.parent / "cells"


def devices(cell_file, subckt):
    return sorted((item.name.upper(), item.model, [node.upper() for node in item.nodes], item.params)
                  for item in read_cells(CELLS / cell_file)[subckt] if item.model != "capacitor")


def test_ring_dummy_equals_buffer_input():
    dummy = devices("ring_core.spice", "ring_dummy")
    network = devices("output_buffer.spice", "buffer_input")
    assert len(dummy) > 10
    assert dummy == network


def test_ring_dummy_sits_on_stages_1_and_2():
    core = read_cells(CELLS / "ring_core.spice")["ring_core"]
    dummies = sorted(item.nodes[3].upper() for item in core if item.model == "ring_dummy")
    assert dummies == ["DRAIN1", "DRAIN2"]
