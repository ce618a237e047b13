"""Antenna check: reading Magic's debug output."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from antenna import AntennaError, violations

CLEAN = """Running antenna checks.
antennacheck finished.
"""

FOUND = """Running antenna checks.
Cell: cap_array_0
Antenna violation detected at plane metal3
Effective antenna ratio 1356.81 > limit 400
Gate rect (-20400 64729) to (-20200 64759)
Cell: n1_0
Antenna violation detected at plane metal1
Effective antenna ratio 423.7 > limit 400
antennacheck finished.
"""


def test_clean_run_has_no_violations():
    assert violations(CLEAN) == []


def test_each_violation_is_read_with_layer_and_ratio():
    assert violations(FOUND) == [("metal3", 1356.81), ("metal1", 423.7)]


def test_unfinished_run_fails():
    with pytest.raises(AntennaError, match="did not finish"):
        violations(FOUND.replace("antennacheck finished.", ""))


def test_violation_without_ratio_fails():
    with pytest.raises(AntennaError, match="unread violation"):
        violations(FOUND.replace("Effective antenna ratio 423.7 > limit 400", "garbled"))


def test_empty_output_fails():
    with pytest.raises(AntennaError):
        violations("")
