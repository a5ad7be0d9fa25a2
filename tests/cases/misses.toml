# ============================================================================
# misses.toml   project cases that fail, kept as listed misses
# ============================================================================
# Each entry names a test by its pytest id and says why it fails. Listed
# tests run as expected failures, so CI stays green while the miss is shown.
# [[miss]]
# test   = "test_measure.py::test_name[parameter]"
# reason = "what the code gets wrong"

miss = []
