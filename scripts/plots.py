"""Datasheet plots from bench runs"""

import argparse
import csv
import os
import shutil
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


def phase_noise(source, target):
    rows = read(source)
    names = [name[: -len("_dbc_hz")] for name in rows[0] if name.endswith("_dbc_hz")]
    if "total" not in names or len(names) < 2:
        raise SystemExit(f"plots: {source} holds no sources and total")
    frequency = [float(row["frequency_hz"]) for row in rows]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=110)
    for name in names:
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 0.9}
        axes.semilogx(frequency, [float(row[f"{name}_dbc_hz"]) for row in rows], label=name.replace("_", " "), **style)
    axes.set_ylim(bottom=max(min(float(row["total_dbc_hz"]) for row in rows) - 40, -180))
    axes.set_xlabel("offset from 1.536 GHz (Hz)")
    axes.set_ylabel("L(f), closed loop (dBc/Hz)")
    axes.set_title("Phase noise by source, an estimate, N = 32, tt (model bench: loop model, extracted ring)", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)

    # Keep the model's output beside the plot that it makes
    shutil.copyfile(source, target.with_suffix(".csv"))
    print(f"plots: wrote {os.path.relpath(target, ROOT)} and its table from {os.path.relpath(source, ROOT)}")


PLOTTERS = {
    "ring_tuning": (tuning_curves, "*/spec/ring/tt/ring_table.csv"),
    "lock_transient": (lock_transient, "*/spec/loop/tt/phase_errors.csv"),
    "phase_noise": (phase_noise, "*/spec/model/tt/phase_noise_n32.csv"),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=RUNS, help="signoff's output folder (default build/signoff)")
    parser.add_argument("--only", choices=sorted(PLOTTERS), action="append", help="make only these plots")
    arguments = parser.parse_args()
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in arguments.only or PLOTTERS:
        plotter, pattern = PLOTTERS[name]
        plotter(newest(arguments.runs, pattern), PLOTS / f"{name}.png")


if __name__ == "__main__":
    sys.exit(main())
