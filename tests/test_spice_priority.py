"""Bench priority"""

import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

from pllbench import spice  # noqa: E402


def test_yield_to_loop_lowers_the_priority_of_the_bench_and_its_children():
    code = ("import os, subprocess, sys; sys.path.insert(0, sys.argv[1]); from pllbench import spice; "
            "before = os.nice(0); spice.yield_to_loop(); "
            "child = int(subprocess.run(['sh', '-c', 'nice'], capture_output=True, text=True).stdout); "
            "print(before, os.nice(0), child)")
    result = subprocess.run([sys.executable, "-c", code, str(BENCHES)], capture_output=True, text=True, check=True)
    before, after, child = map(int, result.stdout.split())
    assert after == min(19, before + spice.OFF_CRITICAL_PATH_NICE)
    assert child == after
