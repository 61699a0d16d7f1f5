#!/usr/bin/env python3
"""Reset test of the controller in Icarus"""

import argparse
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from pllbench.spice import say  # noqa: E402

BENCH = "reset"
TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
OUTPUT_BITS = 31
REGISTER_BITS = 16 * 8

OUTPUT_LINE = re.compile(r"^reset_tb: output bits checked (\d+) unknown (\d+)$", re.M)
REGISTER_LINE = re.compile(r"^reset_tb: register bits checked (\d+) unknown (\d+)$", re.M)
FINISHED_LINE = re.compile(r"^reset_tb: finished$", re.M)
TOOL_ERROR = re.compile(r"\berror\b|\bfatal\b|\bsorry\b", re.I)


class ResetError(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise ResetError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return files


def parse(text):
    """Unknown bits reported by the testbench: outputs after reset plus every register read."""
    found = {}
    for name, pattern, expected in (("output", OUTPUT_LINE, OUTPUT_BITS), ("register", REGISTER_LINE, REGISTER_BITS)):
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise ResetError(f"expected one {name} line from the testbench, found {len(matches)}")
        checked, unknown = (int(value) for value in matches[0])
        if checked != expected:
            raise ResetError(f"the testbench checked {checked} {name} bits, not {expected}")
        if unknown > checked:
            raise ResetError(f"the testbench reported {unknown} unknown {name} bits of {checked}")
        found[name] = unknown
    if len(FINISHED_LINE.findall(text)) != 1:
        raise ResetError("the testbench did not finish")
    return found["output"] + found["register"]


def tool(name, arguments, folder):
    if shutil.which(name) is None:
        raise ResetError(f"{name} is not on PATH")
    result = subprocess.run([name, *arguments], cwd=folder, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise ResetError(f"{name} exited with code {result.returncode}: {text.strip()[-2000:]}")
    if match := TOOL_ERROR.search(result.stderr):
        raise ResetError(f"{name} reported '{match.group(0)}': {result.stderr.strip()[-2000:]}")
    return result.stdout


def check_folder(folder):
    folder = folder.resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise ResetError(f"{folder} is inside the source tree; give a folder under build/ or outside the repository")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(folder, seed=1, rtl=None):
    """Compile and run the testbench in folder and return the number of unknown bits.

    rtl lists the design's sources, by default every file in rtl/."""
    folder = check_folder(Path(folder))
    files = (sources() if rtl is None else list(rtl)) + [TESTBENCH]
    say(BENCH, f"compiling {len(files)} files with Icarus in {folder}")
    tool("iverilog", ["-g2012", "-o", "reset.vvp", *(str(path) for path in files)], folder)
    say(BENCH, f"running the testbench, seed {seed}")
    text = tool("vvp", ["-n", "reset.vvp", f"+seed={seed}"], folder)
    (folder / "reset.log").write_text(text)
    for line in text.splitlines():
        if line.startswith("reset_tb: "):
            say(BENCH, line.removeprefix("reset_tb: "))
    return parse(text)


def main():
    parser = argparse.ArgumentParser(description="Run the Icarus reset test of pll_ctrl.")
    parser.add_argument("folder", nargs="?", help="run folder (default: a new temporary folder)")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if arguments.folder:
            unknown = run(arguments.folder, arguments.seed)
        else:
            with tempfile.TemporaryDirectory(prefix="pll_reset_") as folder:
                unknown = run(folder, arguments.seed)
    except (ResetError, subprocess.TimeoutExpired, OSError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(BENCH, "figures from the RTL in Icarus")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.3g}")


if __name__ == "__main__":
    main()
