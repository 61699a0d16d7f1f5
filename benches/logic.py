#!/usr/bin/env python3
"""Logic bench"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from pllbench import closedloop  # noqa: E402
from pllbench.closedloop import LoopError  # noqa: E402
from pllbench.spice import cpu_seconds, say  # noqa: E402

BENCH = "logic"
PARAMETERS = ROOT / "tests" / "cases" / "params_tt.json"
RESET = ROOT / "benches" / "logic" / "reset.py"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(RuntimeError):
    pass


def figures(lines, names):
    """Each named figure, found exactly once and whole."""
    found = {}
    for name in names:
        values = [match.group(2) for line in lines if (match := FIGURE.match(line)) and match.group(1) == name]
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"{name} is not a whole number: {values[0]}")
        found[name] = int(values[0])
    return found


def stream(command):
    """Run a command, echo its progress lines and return every line."""
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        if not FIGURE.match(line):
            print(line, flush=True)
    if process.wait() != 0:
        raise BenchError(f"{Path(command[1]).name} exited with code {process.returncode}")
    return lines


def build():
    say(BENCH, "building the model and the Verilated controller")
    try:
        return closedloop.build_model(ROOT)
    except LoopError as error:
        raise BenchError(str(error)) from None


def main():
    status = 0
    try:
        model = build()
        say(BENCH, f"running the self-checking cases on {PARAMETERS.relative_to(ROOT)}")
        lines = stream([str(model), str(PARAMETERS), "logic"])
        logic = figures(lines, ["failures", "cases"])
        say(BENCH, "figures from the model: the Verilated controller around the event-driven loop")
        print(f"failures = {logic['failures']}", flush=True)
        print(f"cases = {logic['cases']}", flush=True)
    except (BenchError, OSError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr, flush=True)
        status = 1

    # Icarus reset test, in the run folder that signoff gives or in a temporary one
    try:
        with tempfile.TemporaryDirectory(prefix="pll_reset_") as scratch:
            folder = Path(os.environ.get("SIGNOFF_DIR", scratch)) / "reset"
            lines = stream([sys.executable, str(RESET), str(folder)])
        reset = figures(lines, ["reset_unknown_outputs"])
        say(BENCH, "figure from the RTL in Icarus")
        print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}", flush=True)
    except (BenchError, OSError) as error:
        print(f"{BENCH}: reset test: {error}", file=sys.stderr, flush=True)
        status = 1

    print(f"cpu_s = {cpu_seconds():.3g}", flush=True)
    sys.exit(status)


if __name__ == "__main__":
    main()
