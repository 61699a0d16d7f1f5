"""Datasheet plots from bench runs"""

import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"
MODEL = ROOT / "build" / "model" / "pll_model"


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


def model_lock(model, parameters, target):
    if not model.is_file():
        raise SystemExit(f"plots: {model} is missing; run make model")
    setting = json.loads(parameters.read_text())
    trace = ROOT / "build" / "plots" / "model_lock.csv"
    trace.parent.mkdir(parents=True, exist_ok=True)

    # run the model's traced cold start and dropout
    result = subprocess.run([str(model), str(parameters), "trace", "32", str(trace)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"plots: pll_model trace failed: {result.stderr.strip()}")
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    if found.get("locked") != 1 or "relock_us" not in found:
        raise SystemExit(f"plots: the traced run did not lock and relock:\n{result.stdout}")
    rows = read(trace)

    # plot the cold start and the relock side by side
    figure, axes = pyplot.subplots(3, 2, figsize=(8.4, 6.4), dpi=110, sharex="col")
    windows = {
        "cold": (0.0, found["cold_lock_at_us"] + 1.0),
        "relock": (found["dropout_start_us"] - 0.5, found["relock_at_us"] + 1.0),
    }
    for column, run in enumerate(("cold", "relock")):
        start, stop = windows[run]
        kept = [row for row in rows if row["run"] == run and start <= float(row["time_s"]) * 1e6 <= stop]
        time = [float(row["time_s"]) * 1e6 for row in kept]
        errors = []
        for row in kept:
            when = float(row["time_s"]) * 1e6
            if errors and when - errors[-1][0] > 0.03:
                errors.append((when, float("nan")))
            if row["error_s"]:
                errors.append((when, float(row["error_s"]) * 1e9))
        frequency, control, phase = axes[:, column]
        frequency.plot(time, [float(row["ring_hz"]) / 1e9 for row in kept], linewidth=0.8)
        frequency.axhline(1.536, color="tab:red", linewidth=0.6, linestyle="--")
        control.plot(time, [float(row["vctrl_v"]) for row in kept], linewidth=0.8)
        control.axhspan(0.35, 0.80, color="0.92", zorder=0)
        phase.plot([when for when, _ in errors], [error for _, error in errors], marker=".", markersize=2, linewidth=0.6)
        phase.set_ylim(*((-10, 10) if run == "cold" else (-3, 3)))
        phase.set_xlabel("time (µs), por_n released at 0.1 µs")
        for axis in (frequency, control, phase):
            axis.set_xlim(start, stop)
            if run == "cold":
                axis.axvline(found["regulator_start_us"], color="0.5", linewidth=0.6, linestyle=":")
                axis.axvline(found["cold_lock_at_us"], color="tab:green", linewidth=0.8)
            else:
                axis.axvspan(found["dropout_start_us"], found["reference_return_us"], color="tab:orange", alpha=0.15)
                axis.axvline(found["relock_at_us"], color="tab:green", linewidth=0.8)
    axes[0, 0].set_title(f"Cold lock {found['cold_lock_us']:.3f} µs after reg_en", fontsize=9)
    axes[0, 1].set_title(f"Relock {found['relock_us']:.3f} µs after a 2 µs dropout (shaded)", fontsize=9)
    axes[0, 0].set_ylabel("ring (GHz)")
    axes[1, 0].set_ylabel("vctrl (V)")
    axes[2, 0].set_ylabel("phase error (ns)")
    view = "extracted ring, other blocks schematic" if setting["source"] == "extracted" else setting["source"]
    figure.suptitle(f"Loop model, N = 32, {setting['corner']}, parameters from the model bench ({view})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plots: wrote {os.path.relpath(target, ROOT)} from {parameters}")

def noise_breakdown(log):
    """Share and phase noise of each group and the five largest devices from the model's noise log."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = value.strip()
    groups = [name[len("share_"):-len("_pct")] for name in figures if name.startswith("share_") and name.endswith("_pct")]
    devices = [(figures[f"device_{rank}"], float(figures[f"device_{rank}_pct"])) for rank in range(1, 6) if f"device_{rank}" in figures]
    if not groups or len(devices) < 5:
        raise SystemExit(f"plots: {log} holds no shares or names fewer than five devices")
    shares = {group: (float(figures[f"share_{group}_pct"]), float(figures[f"dbc_100khz_{group}"]),
                      float(figures[f"dbc_1mhz_{group}"])) for group in groups}
    return float(figures["random_jitter_ps"]), shares, devices


def phase_noise(log, target):
    """The phase noise by group at the worst N of the model bench's tt run, from its log."""
    found = re.findall(r"^random_jitter_worst_n = (\d+)$", Path(log).read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"plots: {log} names no single worst N for the random jitter")
    ratio = int(found[0])
    source = Path(log).with_name(f"phase_noise_n{ratio}.csv")
    rows = read(source)
    names = [name[: -len("_dbc_hz")] for name in rows[0] if name.endswith("_dbc_hz")]
    if "total" not in names or len(names) < 2:
        raise SystemExit(f"plots: {source} holds no groups and total")
    jitter, shares, devices = noise_breakdown(Path(log).with_name(f"model_noise_{ratio}.log"))
    frequency = [float(row["frequency_hz"]) for row in rows]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4), dpi=110)
    for name in sorted(names, key=lambda name: -shares.get(name, (101.0,))[0]):
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 0.9}
        label = f"total, {jitter:.2f} ps" if name == "total" else f"{name.replace('_', ' ')} {shares[name][0]:.1f} %"
        axes.semilogx(frequency, [float(row[f"{name}_dbc_hz"]) for row in rows], label=label, **style)
    axes.set_ylim(bottom=max(min(float(row["total_dbc_hz"]) for row in rows) - 40, -180))
    axes.set_xlabel(f"offset from {ratio * 0.048:.3f} GHz (Hz)")
    axes.set_ylabel("L(f), closed loop (dBc/Hz)")
    axes.set_title(f"Phase noise by group, an estimate, N = {ratio}, tt (model bench: loop model, extracted ring)", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target)

    # Keep the model's output beside the plot that it makes, with the shares and largest devices
    shutil.copyfile(source, target.with_suffix(".csv"))
    with open(target.with_name(target.stem + "_shares.csv"), "w") as stream:
        stream.write("kind,name,share_pct,dbc_hz_at_100khz,dbc_hz_at_1mhz\n")
        for group, (share, low, high) in sorted(shares.items(), key=lambda item: -item[1][0]):
            stream.write(f"group,{group},{share:.2f},{low:.2f},{high:.2f}\n")
        for name, share in devices:
            stream.write(f"device,{name},{share:.2f},,\n")
    print(f"plots: wrote {os.path.relpath(target, ROOT)} and its tables from {os.path.relpath(source, ROOT)}")


PLOTTERS = {
    "ring_tuning": (tuning_curves, "*/spec/ring/tt/ring_table.csv"),
    "lock_transient": (lock_transient, "*/spec/loop/tt/phase_errors.csv"),
    "phase_noise": (phase_noise, "*/spec/model/tt/command.log"),
    "model_lock": (lambda source, target: model_lock(MODEL, source, target), "*/spec/model/tt/params.json"),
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
