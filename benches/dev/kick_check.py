#!/usr/bin/env python3
# Kick method against transient noise

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from pllbench import noise, spice  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
INCLUDE = re.compile(r'^\.include "[^"]*/(header|cells)\.spice"$')

# Set from the command line: the model bench's tt folder, its kick folder and the work folder
CORNER = KICKS = WORK = None

OUTPUTS = ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n")
KICKED = ("o1p", "o2n", "o3p", "o4n")
KICK_PHASES = 16
KICK_SPACING_CYCLES = 3 + 1 / KICK_PHASES
NOISE_STEP_S = 11.84e-12
MAX_STEP_S = NOISE_STEP_S / 4
SETTLE_S = 6e-9
DOMINANT_SHARE = 0.99
SMALL_SCALE = 0.1
RESPONSE_CYCLES = 60
PARALLEL = 3


def say(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", flush=True)


# Decks

def prepare():
    WORK.mkdir(exist_ok=True)
    init = (PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (WORK / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    # Bring o2p, o2n, o4p and o4n of the extracted ring out as ports, so that sources can reach them
    cells = (CORNER / "cells.spice").read_text().splitlines()
    index = next(i for i, line in enumerate(cells) if line.startswith(".subckt pll_ring "))
    cells[index] += " o2p o2n o4p o4n"
    (WORK / "cells_taps.spice").write_text("\n".join(cells) + "\n")

    header = (CORNER / "header.spice").read_text()
    if ".option seed=1 " not in header:
        raise SystemExit("header.spice has no '.option seed=1' line to replace")
    return header


def header_with_seed(header, seed):
    # A second .option seed does not override the first one, so the header is copied per seed
    path = WORK / f"header_seed{seed}.spice"
    path.write_text(header.replace(".option seed=1 ", f".option seed={seed} "))
    return path


def ring_lines(header_path):
    lines = []
    for line in (KICKS / "noise_isf/noise_isf.sp").read_text().splitlines()[1:]:
        if line.startswith(("Ikick", "Istep_", ".option method", ".tran", ".control", "run", "wrdata", ".endc", ".end")):
            continue
        if match := INCLUDE.match(line):
            line = f'.include "{header_path if match.group(1) == "header" else WORK / "cells_taps.spice"}"'

        if line.startswith("Xring "):
            line = line.replace(" pll_ring", " o2p o2n o4p o4n pll_ring")
        lines.append(line)
    if not any(line.startswith("Xring ") for line in lines) or sum(1 for line in lines if line.startswith(".include")) != 3:
        raise SystemExit("the kick deck does not have the expected includes and ring instance")
    return lines


def analysis_lines(stop, output):
    return [".option method=trap", f".tran {MAX_STEP_S * 1e12:.3f}p {stop * 1e9:.3f}n 0 {MAX_STEP_S * 1e12:.3f}p",
            ".control", "run", f"wrdata {output} v(o1p)-v(o1n)", ".endc", ".end"]


def kick_schedule(frequency):
    period = 1 / frequency
    shares = [1.0] * KICK_PHASES + [-1.0] * noise.LINEARITY_SLOTS + [0.0] * noise.BLANK_SLOTS
    kicks = [(noise.FIRST_KICK_S + slot * KICK_SPACING_CYCLES * period, share * noise.KICK_CHARGE_C)
             for slot, share in enumerate(shares)]
    return kicks, kicks[-1][0] + 4 * period


def kick_deck(header_path, node, kicks, stop):
    source = f"Ikick 0 {node} PWL({' '.join(noise.pulse_points(kicks, noise.KICK_HALF_WIDTH_S))})"
    return [f"* ring kicked at {node}"] + ring_lines(header_path) + [source] + analysis_lines(stop, f"kick_{node}.txt")


def noise_deck(header_path, sigma, stop, output):
    sources = [f"Inoise_{node} 0 {node} TRRANDOM(2 {NOISE_STEP_S * 1e12:.3f}p 0 {sigma:.6e} 0)" for node in OUTPUTS]
    return ["* free-running ring with white current noise on its outputs"] + ring_lines(header_path) + sources + \
        analysis_lines(stop, output)


def response_deck(header_path, kicks, stop):
    source = f"Ikick 0 o1p PWL({' '.join(noise.pulse_points(kicks, noise.KICK_HALF_WIDTH_S))})"
    return noise_deck(header_path, 0.0, stop, "response.txt")[:-7] + [source] + analysis_lines(stop, "response.txt")


def response_schedule(frequency):
    # Space four kicks by a quarter cycle more than RESPONSE_CYCLES, so that they fall at four phases
    period = 1 / frequency
    return [(10e-9 + slot * (RESPONSE_CYCLES + 0.25) * period, noise.KICK_CHARGE_C) for slot in range(4)]


def stage_deck(frequency):
    text = (KICKS / "noise_stage/noise_stage.sp").read_text().split(".control")[0]
    text = "\n".join(f'.include "{CORNER / (INCLUDE.match(line).group(1) + ".spice")}"' if INCLUDE.match(line) else line
                     for line in text.splitlines())

    # Put the stage at its balanced point
    common = next(line.split()[3] for line in text.splitlines() if line.startswith("Vin_p "))
    if next(line.split()[3] for line in text.splitlines() if line.startswith("Vin_n ")) != common:
        raise SystemExit("the stage deck does not start at its balanced point")
    return text + "\n".join([".control", "set filetype=ascii", f"noise v(o1p) Iprobe lin 1 {frequency:.6e} {frequency:.6e} 1",
                             "setplot noise1", "write stage_devices.txt all", ".endc", ".end", ""])


# Runs

def run(name, lines, reuse=False):
    deck = WORK / f"{name}.sp"
    record = WORK / f"{name}.cpu"
    if reuse and record.is_file():
        cpu, good = record.read_text().split()
        say(f"{name}: reused, {float(cpu):.0f} CPU s")
        return name, float(cpu), good == "ok"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    say(f"{name}: started")
    with open(WORK / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=WORK, stdout=log, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = (WORK / f"{name}.log").read_text(errors="replace")
    failed = os.waitstatus_to_exitcode(status) != 0 or "timestep too small" in text or "\nError" in text
    record.write_text(f"{cpu:.2f} {'failed' if failed else 'ok'}\n")
    say(f"{name}: {'FAILED' if failed else 'done'} in {cpu:.0f} CPU s")
    return name, cpu, not failed


def read_devices(path):
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values = " ".join(lines[lines.index("Values:") + 1:]).split()[1:1 + count]
    table = dict(zip(names, map(float, values)))
    outputs = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in outputs if not any(name.startswith(other + "_") for other in outputs if other != name)]

    # Refer every device to a current into o1p through the stage's transimpedance
    impedance = table["onoise_spectrum"] / table["inoise_spectrum"]
    densities = {name[len("onoise_"):]: (table[name] / impedance) ** 2 for name in devices}
    return densities, table["inoise_spectrum"] ** 2


# Measurements

def rising_crossings(path, start):
    waves = spice.read_table(path, ["difference"])
    times, falling = noise.zero_crossings(waves["time"], waves["difference"])
    times = times[falling == 0]
    return times[times > start]


def node_isf(path, kicks, frequency):
    waves = spice.read_table(path, ["difference"])
    times, falling = noise.zero_crossings(waves["time"], waves["difference"])
    period = float(2 * numpy.median(numpy.diff(times[times > noise.FIRST_KICK_S - 3 / frequency])))
    steps = noise.kick_steps(times, falling, kicks, period)

    # Fold steps back by half a period; a kick a quarter cycle from a crossing can make the fit count one crossing twice
    folded = numpy.round(steps / (period / 2))
    steps = steps - folded * period / 2
    phases = noise.kick_phases(times[falling == 0], [centre for centre, _ in kicks])
    phases, sensitivity, mismatch, floor = noise.isf(kicks, steps, phases)
    return {"phases": phases, "sensitivity": sensitivity, "rms": noise.cycle_rms(phases, sensitivity),
            "mismatch": mismatch, "floor": floor, "period": period, "folded": int(numpy.count_nonzero(folded))}


def hold_factor(phases, sensitivity, period, harmonics=6):
    """Share of the ISF's power that a zero-order-hold noise source of NOISE_STEP_S still sees."""
    columns = [numpy.ones(phases.size)]
    for order in range(1, harmonics + 1):
        columns += [numpy.cos(2 * numpy.pi * order * phases), numpy.sin(2 * numpy.pi * order * phases)]
    coefficients, *_ = numpy.linalg.lstsq(numpy.column_stack(columns), sensitivity, rcond=None)
    power = numpy.concatenate([[coefficients[0] ** 2], 0.5 * (coefficients[1::2] ** 2 + coefficients[2::2] ** 2)])
    orders = numpy.arange(harmonics + 1)
    return float(numpy.sum(power * numpy.sinc(orders * NOISE_STEP_S / period) ** 2) / numpy.sum(power))


def cycle_jitter(residuals, largest):
    """Mean square change of the residual timing over k cycles, k = 1 .. largest."""
    return numpy.array([numpy.mean((residuals[k:] - residuals[:-k]) ** 2) for k in range(1, largest + 1)])


def detrended(times):
    index = numpy.arange(times.size)
    slope, offset = numpy.polyfit(index, times, 1)
    return times - (offset + slope * index), slope


def slope_fit(jitter):
    """Slope (s^2 a cycle) of b + m k, weighted for the growing spread at large k."""
    cycles = numpy.arange(1, jitter.size + 1)
    weights = 1 / cycles
    matrix = numpy.column_stack([numpy.ones(cycles.size), cycles]) * weights[:, None]
    (floor, slope), *_ = numpy.linalg.lstsq(matrix, jitter * weights, rcond=None)
    return slope, floor


def estimator_gain(count, largest, detrend, trials=2000):
    """Slope that the estimator returns for a pure random walk of unit step, from a seeded model.
    Fitting a clock to each run takes out part of the walk, by a share that grows with k."""
    generator = numpy.random.default_rng(12345)
    slopes = []
    for _ in range(trials):
        walk = numpy.cumsum(generator.normal(size=count))
        slopes.append(slope_fit(cycle_jitter(detrended(walk)[0] if detrend else walk, largest))[0])
    return float(numpy.mean(slopes))


# Main

def main():
    global CORNER, KICKS, WORK
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the model bench's tt folder, build/signoff/pll/spec/model/tt")
    parser.add_argument("work", type=Path, help="folder for the decks and waveforms")
    parser.add_argument("--ratio", type=int, default=32, help="the ratio whose kick and stage decks are taken")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--cycles", type=int, default=250)
    parser.add_argument("--small", type=int, default=1, help="seeds rerun at a tenth of the noise amplitude")
    parser.add_argument("--largest", type=int, default=100, help="largest k of the fit, in cycles")
    parser.add_argument("--reuse", action="store_true", help="read runs that finished before instead of running them again")
    arguments = parser.parse_args()
    CORNER, WORK = arguments.run.resolve(), arguments.work.resolve()
    KICKS = CORNER / f"noise_n{arguments.ratio}"
    header = prepare()
    say(f"work folder {WORK}, {PARALLEL} ngspice runs at once")

    # Read the CI kick run for the ring's frequency
    ring_hz = arguments.ratio * 48e6
    kicks_ci, after = noise.kick_schedule(ring_hz)
    waves = spice.read_table(KICKS / "noise_isf/isf.txt", ["d1", "d3", "o1p", "o1n", "tail_a", "tail_b", "vrail"])
    ci = noise.read_kicks(waves, kicks_ci, after, ring_hz)
    frequency = ci["frequency"]
    say(f"CI kick run: {frequency / 1e6:.1f} MHz, {ci['rms'] * 1e-3:.3f} ps/fC rms at o1p ({noise.KICK_PHASES} phases)")

    # Take the stage's noise by device at the balanced point
    name, cpu, good = run("stage_devices", stage_deck(frequency).splitlines(), arguments.reuse)
    if not good:
        raise SystemExit("the stage noise run failed")
    densities, total = read_devices(WORK / "stage_devices.txt")
    ranked = sorted(densities.items(), key=lambda item: -item[1])
    dominant, covered = [], 0.0
    for device, density in ranked:
        if covered >= DOMINANT_SHARE * total:
            break
        dominant.append((device, density))
        covered += density
    say(f"stage noise into o1p at {frequency / 1e6:.1f} MHz: {numpy.sqrt(total) * 1e12:.2f} pA/rtHz in all")
    for device, density in dominant:
        say(f"  {device:34s} {numpy.sqrt(density) * 1e12:6.2f} pA/rtHz  {density / total * 100:5.1f} %")
    node_density = covered
    sigma = numpy.sqrt(node_density / (2 * NOISE_STEP_S))
    say(f"sources: {len(dominant)} devices, {numpy.sqrt(node_density) * 1e12:.2f} pA/rtHz on each of {len(OUTPUTS)} outputs, "
        f"held {NOISE_STEP_S * 1e12:.2f} ps, {sigma * 1e6:.3f} uA rms")

    # Queue the kick runs, the clean run and the seeded runs
    kicks, kick_stop = kick_schedule(frequency)
    stop = SETTLE_S + (arguments.cycles + 2) / frequency
    base = header_with_seed(header, 1)
    jobs = [(f"kick_{node}", kick_deck(base, node, kicks, kick_stop)) for node in KICKED]
    jobs.append(("clean", noise_deck(base, 0.0, stop, "clean.txt")))
    jobs.append(("response", response_deck(base, response_schedule(frequency), stop)))
    for seed in range(1, arguments.seeds + 1):
        jobs.append((f"seed{seed}", noise_deck(header_with_seed(header, seed), sigma, stop, f"seed{seed}.txt")))
    for seed in range(1, arguments.small + 1):
        jobs.append((f"small{seed}", noise_deck(header_with_seed(header, seed), SMALL_SCALE * sigma, stop, f"small{seed}.txt")))
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = {name: (cpu, good) for name, cpu, good in pool.map(lambda job: run(*job, arguments.reuse), jobs)}

    # Predict from the kicks
    rates = {}
    for node in KICKED:
        if not results[f"kick_{node}"][1]:
            raise SystemExit(f"the kick run at {node} failed")
        measured = node_isf(WORK / f"kick_{node}.txt", kicks, frequency)
        factor = hold_factor(measured["phases"], measured["sensitivity"], measured["period"])
        rates[node] = (measured["rms"], factor)
        say(f"kicks at {node}: {measured['rms'] * 1e-3:.3f} ps/fC rms, sign mismatch {measured['mismatch'] * 100:.1f} %, "
            f"floor {measured['floor'] * 1e15:.0f} fs, hold factor {factor:.4f}, {measured['folded']} steps folded")
    stage_of = {output: next(node for node in KICKED if node[1] == output[1]) for output in OUTPUTS}
    period = 1 / frequency
    variance_rate = sum(rates[stage_of[output]][0] ** 2 * rates[stage_of[output]][1] * node_density / 2 for output in OUTPUTS)
    predicted = variance_rate * period
    say(f"kick prediction: {variance_rate:.4e} s^2/s, {predicted:.4e} s^2 a cycle, "
        f"{numpy.sqrt(100 * predicted) * 1e15:.2f} fs after 100 cycles")
    project = 8 * ci["rms"] ** 2 * node_density / 2 * period
    say(f"project's form (8 x o1p, {noise.KICK_PHASES} CI phases): {numpy.sqrt(100 * project) * 1e15:.2f} fs after 100 cycles")

    # Measure the clean run
    if not results["clean"][1]:
        raise SystemExit("the clean run failed")
    clean = rising_crossings(WORK / "clean.txt", SETTLE_S)
    count = clean.size - 1
    largest = min(arguments.largest, count // 3)
    gain = estimator_gain(count, largest, True)
    referred_gain = estimator_gain(count, largest, False)
    say(f"clean run: {count} cycles at {1e-6 / detrended(clean)[1]:.2f} MHz; for k up to {largest} the estimator returns "
        f"{gain:.3f} of a random walk's slope against a fitted clock and {referred_gain:.3f} against the clean run")

    # Measure every seeded run against its own clock and against the clean run
    def paired(name):
        if not results[name][1]:
            say(f"{name}: left out, the run failed")
            return None
        crossings = rising_crossings(WORK / f"{name}.txt", SETTLE_S)

        # Pair every crossing with the clean run's crossing of the same cycle; noise during the start-up
        # moves a run's phase by a good part of a cycle, so the first pair is not always the first two
        shift = int(round((crossings[0] - clean[0]) / period))
        first = max(shift, 0)
        crossings = crossings[max(-shift, 0):][:count - first]
        if crossings.size < count // 2:
            say(f"{name}: left out, it has too few crossings")
            return None
        walk = crossings - clean[first:first + crossings.size]
        if numpy.ptp(walk) > period / 4:
            say(f"{name}: left out, its crossings do not pair with the clean run's")
            return None
        return crossings, walk

    # Follow the timing after single kicks, for the settling that the kick method assumes
    pair = paired("response")
    if pair is not None:
        crossings, walk = pair
        delays = [2, 5, 10, 20, 40, RESPONSE_CYCLES - 2]
        say("single 2 fC kicks at o1p, timing step (fs) against the clean run, cycles after the kick: " +
            " ".join(f"{delay:>6d}" for delay in delays))
        for centre, _ in response_schedule(frequency):
            index = int(numpy.searchsorted(crossings, centre))
            if index < 4 or index + delays[-1] >= walk.size:
                continue
            before = numpy.mean(walk[index - 4:index])
            phase = (centre - crossings[index - 1]) / (crossings[index] - crossings[index - 1])
            say(f"  kick at {centre * 1e9:7.2f} ns, phase {phase:.3f}:" +
                "".join(f" {(walk[index + delay] - before) * 1e15:6.0f}" for delay in delays))

    curves = {"own clock": [], "clean run": []}
    walks = {}
    for seed in range(1, arguments.seeds + 1):
        pair = paired(f"seed{seed}")
        if pair is None:
            continue
        crossings, walks[seed] = pair
        curves["own clock"].append(cycle_jitter(detrended(crossings)[0], largest))
        curves["clean run"].append(cycle_jitter(walks[seed], largest))
        own, referred = slope_fit(curves["own clock"][-1])[0] / gain, slope_fit(curves["clean run"][-1])[0] / referred_gain
        say(f"seed{seed}: {numpy.sqrt(100 * own) * 1e15:.0f} fs after 100 cycles against its own clock, "
            f"{numpy.sqrt(100 * referred) * 1e15:.0f} fs against the clean run, variance ratio to kicks "
            f"{own / predicted:.3f} and {referred / predicted:.3f}")

    # Report
    print()
    print(f"{'transient, 100 cycles':28s} {'mean':>9s} {'seeds':>18s} {'ratio':>7s} {'s.e.':>6s} {'floor':>8s}")
    print(f"{'kick method':28s} {numpy.sqrt(100 * predicted) * 1e15:6.0f} fs")
    for label, estimator_share in (("own clock", gain), ("clean run", referred_gain)):
        rows = numpy.array(curves[label])
        if rows.size == 0:
            continue
        slope, floor = slope_fit(rows.mean(axis=0))
        slope /= estimator_share
        seeds = numpy.array([slope_fit(row)[0] / estimator_share for row in rows])
        jitter = numpy.sqrt(100 * seeds) * 1e15
        error = numpy.std(seeds, ddof=1) / numpy.sqrt(seeds.size) / predicted if seeds.size > 1 else numpy.nan
        print(f"{'against ' + label:28s} {numpy.sqrt(100 * slope) * 1e15:6.0f} fs {jitter.min():7.0f} to {jitter.max():5.0f} fs "
              f"{slope / predicted:7.3f} {error:6.3f} {numpy.sqrt(max(floor, 0) / 2) * 1e15:5.0f} fs")
    print(f"ratio: transient over kick variance; s.e. of that ratio from the spread of {len(walks)} seeds; "
          f"floor: non-accumulating rms of one crossing")

    # Show the growth with k
    marks = [k for k in (1, 2, 5, 10, 20, 40, 80) if k <= largest]
    print("k, cycles                    " + "".join(f"{k:>7d}" for k in marks))
    for label in curves:
        if curves[label]:
            mean = numpy.mean(curves[label], axis=0)
            print(f"variance over k x kicks, {label:9s}" + "".join(f"{mean[k - 1] / (k * predicted):7.3f}" for k in marks))

    # Compare the reduced-amplitude runs with the kicks scaled by their power
    for seed in range(1, arguments.small + 1):
        pair = paired(f"small{seed}")
        if pair is None:
            continue
        curve = cycle_jitter(pair[1], largest)
        print(f"small{seed}, {SMALL_SCALE:g} of the amplitude " + " " * 6 +
              "".join(f"{curve[k - 1] / (k * predicted * SMALL_SCALE ** 2):7.3f}" for k in marks))
    print("CPU seconds: " + ", ".join(f"{name} {cpu:.0f}" for name, (cpu, _) in results.items()))
    print(f"CPU seconds in all: {sum(cpu for cpu, _ in results.values()):.0f}")

if __name__ == "__main__":
    main()
