"""Figures of the logic bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402


def test_figures_found_once():
    lines = ["model: case cold_24 passed", "failures = 2", "cases = 17", "cpu_s = 0.3"]
    assert logic.figures(lines, ["failures", "cases"]) == {"failures": 2, "cases": 17}


def test_figures_keep_their_own_values():
    lines = ["cases = 17", "failures = 0"]
    assert logic.figures(lines, ["failures", "cases"]) == {"failures": 0, "cases": 17}


@pytest.mark.parametrize("lines", [
    ["cases = 17"],
    ["failures = 1", "failures = 0", "cases = 17"],
    ["failures = 1.5", "cases = 17"],
    ["failures = -1", "cases = 17"],
    ["failures = nan", "cases = 17"],
    ["model: failures = 0 in the text", "cases = 17"],
])
def test_missing_or_garbled_figures_fail(lines):
    with pytest.raises(logic.BenchError):
        logic.figures(lines, ["failures", "cases"])
