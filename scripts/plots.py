"""Datasheet plots from bench runs"""

import argparse
import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"


def newest(runs, pattern):
    """The most recent run file that matches, from signoff sim or signoff run."""
    found = sorted(runs.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"plots: no run file matches {runs}/{pattern}; run the bench first")
    return found[-1]


def read(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    return rows


def tuning_curves(source, target):
    rows = read(source)
    bands = sorted({int(row["band"]) for row in rows})
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=110)
    for band in bands:
        points = sorted((float(row["vctrl_v"]), float(row["frequency_mhz"])) for row in rows if int(row["band"]) == band)
        axes.plot([volts for volts, _ in points], [mhz / 1e3 for _, mhz in points], color="tab:blue", linewidth=0.8)
    for output in (1.152, 1.344, 1.536):
        axes.axhline(output, color="tab:red", linewidth=0.6, linestyle="--")
    axes.axvspan(0.35, 0.80, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning, every band (ring bench, tt, extracted ring)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plots: wrote {os.path.relpath(target, ROOT)} from {os.path.relpath(source, ROOT)}")


def lock_transient(source, target):
    rows = read(source)
    time = [float(row["time_s"]) * 1e9 for row in rows]
    figure, (phase, control) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), dpi=110)
    errors = [float(row["error_s"]) * 1e12 for row in rows]
    final = sum(errors[-20:]) / len(errors[-20:])
    phase.plot(time, errors, marker=".", linewidth=0.8)
    phase.axhspan(final - 25, final + 25, color="0.9", zorder=0)
    phase.set_ylabel("phase error (ps)")
    phase.set_xlabel("time after the pump starts (ns), band: final mean within 25 ps")
    phase.set_title("Lock from a preset 1 % slow, tt (loop bench, settling run)", fontsize=9)
    control.plot(time, [float(row["vctrl_v"]) * 1e3 for row in rows], linewidth=0.8)
    control.set_ylabel("vctrl (mV)")
    control.set_xlabel("time after the pump starts (ns)")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plots: wrote {os.path.relpath(target, ROOT)} from {os.path.relpath(source, ROOT)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=RUNS, help="signoff's output folder (default build/signoff)")
    runs = parser.parse_args().runs
    PLOTS.mkdir(parents=True, exist_ok=True)
    tuning_curves(newest(runs, "*/spec/ring/tt/ring_table.csv"), PLOTS / "ring_tuning.png")
    lock_transient(newest(runs, "*/spec/loop/tt/phase_errors.csv"), PLOTS / "lock_transient.png")


if __name__ == "__main__":
    sys.exit(main())
