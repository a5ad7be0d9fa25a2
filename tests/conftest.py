# ============================================================================
# conftest.py   import paths and the list of known misses
# ============================================================================
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

for folder in (ROOT, ROOT / "tests" / "cases"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

with open(ROOT / "tests" / "cases" / "misses.toml", "rb") as handle:
    MISSES = {entry["test"]: entry["reason"] for entry in tomllib.load(handle)["miss"]}


def pytest_collection_modifyitems(config, items):
    for item in items:
        name = item.nodeid.split("/")[-1]
        if name in MISSES:
            item.add_marker(pytest.mark.xfail(reason=MISSES[name], strict=False))


def pytest_terminal_summary(terminalreporter):
    if MISSES:
        terminalreporter.section("known misses")
        for name, reason in MISSES.items():
            terminalreporter.write_line(f"{name}: {reason}")
