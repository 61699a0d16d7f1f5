"""Noise decks of the jitter estimate and their measurements"""

import re
from pathlib import Path

import numpy

from . import closedloop, measure, spice
from .measure import MeasureError

RING_SCHEMATIC = Path(__file__).resolve().parents[2] / "spice" / "pll_ring.spice"
BOLTZMANN = 1.380649e-23

# Kicks
# One kick every three cycles and a sixteenth, so that sixteen slots walk through the cycle. Two
# more repeat the first two phases with the opposite sign, for linearity, and two blank slots keep
# the same breakpoints without charge, for the floor of the phase read.
KICK_PHASES = 16
KICK_CHARGE_C = 2e-15
KICK_HALF_WIDTH_S = 8e-12
KICK_SPACING_CYCLES = 3 + 1 / KICK_PHASES
KICK_SETTLE_CYCLES = 1.0
LINEARITY_SLOTS = 2
BLANK_SLOTS = 2
FIRST_KICK_S = 6e-9

# Tail and rail sensitivity steps, each held for a window after the kicks
SENSE_STEPS = (("tail_a", 5e-6), ("tail_b", 5e-6), ("vrail", -1e-3))
SENSE_SETTLE_S = 1.2e-9
SENSE_READ_CYCLES = 3

# Noise frequencies
NOISE_SWEEP = "dec 5 10k 20meg"
GATE_SWEEP = "dec 10 10k 5g"

# Locked state
# The follower's gate is tied to its setpoint through 1e12 H, a short in the operating point and open
# in .noise, as the hold is between refreshes. A very large resistor would not do: leakage through it
# moves the hold by volts.
HOLD_LINE = "Lhold xreg.hold vgate_ref 1e12"

# Refresh run
REFRESH_FAST_NS = 100.0
REFRESH_KICK_CYCLE = 24
REFRESH_CYCLES = 48
REFRESH_KICK_C = 40e-15
REFRESH_KICK_NS = 3.0
REFRESH_SAMPLE_NS = 1.0

# Groups of the breakdown, by instance
GROUP_DEVICES = (
    ("tail_diodes", ("xvtoi.xmda", "xvtoi.xmdb")),
    ("split_pair", ("xvtoi.xmps1", "xvtoi.xmps2", "xvtoi.xmp1", "xvtoi.xmp2", "xvtoi.xrs", "xvtoi.xrt", "xvtoi.xrb",
                    "xvtoi.xcref")),
)
GROUP_BLOCKS = (("reference_mirror", "xvtoi"), ("bias_cell", "xbias"), ("rail", "xreg"))
GROUPS = ("tail_diodes", "ring_tails", "ring_stages", "split_pair", "reference_mirror", "bias_cell", "sampled_gate",
          "rail", "pump", "r1", "other")
# Devices below this share of the total at every frequency are summed into one source per group
SMALL_SHARE = 1e-4


class NoiseError(ValueError):
    """A noise run or measurement that cannot give a density or a sensitivity."""


def kick_schedule(frequency_hz):
    """Centre time and charge of every kick, and the time at which the sensitivity steps start."""
    period = 1.0 / frequency_hz
    shares = [1.0] * KICK_PHASES + [-1.0] * LINEARITY_SLOTS + [0.0] * BLANK_SLOTS
    kicks = [(FIRST_KICK_S + slot * KICK_SPACING_CYCLES * period, share * KICK_CHARGE_C) for slot, share in enumerate(shares)]
    return kicks, kicks[-1][0] + KICK_SPACING_CYCLES * period


def pulse_points(kicks, half_width):
    """PWL points of triangular current pulses, one per (centre, charge). A zero charge keeps its
    breakpoints, so that a blank slot sees the same time steps as a kick."""
    points = ["0 0"]
    for centre, charge in kicks:
        peak = charge / half_width
        points += [f"{(centre - half_width) * 1e12:.4f}p 0", f"{centre * 1e12:.4f}p {peak:.6e}",
                   f"{(centre + half_width) * 1e12:.4f}p 0"]
    return points


def sense_windows(start, frequency_hz):
    """(node, current, on, read start, off) for each sensitivity step, back to back."""
    period = 1.0 / frequency_hz
    windows, time = [], start
    for node, current in SENSE_STEPS:
        read = time + SENSE_SETTLE_S
        off = read + SENSE_READ_CYCLES * period
        windows.append((node, current, time, read, off))
        time = off
    return windows, time


def step_points(on, off, current):
    return f"PWL(0 0 {on * 1e12:.3f}p 0 {(on + 20e-12) * 1e12:.3f}p {current:.6e} {off * 1e12:.3f}p {current:.6e} {(off + 20e-12) * 1e12:.3f}p 0)"


# Measurements

def zero_crossings(time, difference):
    """Rising and falling zero crossings of a differential waveform, as (times, falling flags)."""
    rises = measure.crossings(time, difference, 0.0, "rise")
    falls = measure.crossings(time, difference, 0.0, "fall")
    times = numpy.concatenate([rises, falls])
    falling = numpy.concatenate([numpy.zeros(rises.size), numpy.ones(falls.size)])
    order = numpy.argsort(times)
    return times[order], falling[order]


def kick_steps(times, falling, kicks, period, settle_cycles=KICK_SETTLE_CYCLES):
    """Time step of the zero crossings at every kick. The crossings between a kick and its
    neighbours are fitted by one line with an offset for the falling ones and a step at the kick,
    so that a slow drift of the ring's frequency stays out of the steps.

    A positive step delays the later crossings. Crossings within settle_cycles after a kick are left
    out, since the ring's amplitude is still recovering there."""
    times = measure.edge_list("crossing times", times)
    falling = numpy.asarray(falling, dtype=float)
    if falling.shape != times.shape:
        raise MeasureError("every crossing needs a falling flag")
    centres = measure.edge_list("kick times", [centre for centre, _ in kicks])
    period = measure.finite_number("period", period)
    if period <= 0:
        raise MeasureError("the period must be positive")
    if centres[0] < times[0] + 3 * period or centres[-1] > times[-1] - 2 * period:
        raise MeasureError("the kicks need crossings before the first and after the last")
    bounds = numpy.concatenate([[centres[0] - 3 * period], centres, [times[-1] + period]])
    steps = []
    for index, centre in enumerate(centres):
        begin, end = bounds[index], bounds[index + 2]
        if index > 0:
            begin += settle_cycles * period
        before = (times > begin) & (times < centre - 0.25 * period)
        after = (times > centre + settle_cycles * period) & (times < end - 0.25 * period)
        if before.sum() < 3 or after.sum() < 3:
            raise MeasureError(f"the kick at {centre * 1e9:.3f} ns has fewer than three crossings on a side")
        # Count half periods from a crossing, not from the kick: a kick midway between two
        # crossings would leave every count a rounding away from the next
        window = before | after
        half = numpy.round((times[window] - times[window][0]) / (period / 2))
        if numpy.unique(half).size != half.size:
            raise MeasureError("a zero crossing is doubled")
        matrix = numpy.column_stack([numpy.ones(half.size), half, falling[window], after[window].astype(float)])
        solution, _, rank, _ = numpy.linalg.lstsq(matrix, times[window], rcond=None)
        if rank < matrix.shape[1]:
            raise MeasureError(f"the crossings around the kick at {centre * 1e9:.3f} ns do not fix its step")
        steps.append(solution[3])
    return numpy.array(steps)


def kick_phases(rises, centres):
    """Phase in cycles (0 to 1) of every kick after the rising zero crossing before it."""
    rises = measure.edge_list("rising crossings", rises)
    phases = []
    for centre in centres:
        index = numpy.searchsorted(rises, centre) - 1
        if index < 0 or index + 1 >= rises.size:
            raise MeasureError(f"the kick at {centre * 1e9:.3f} ns has no rising crossing on both sides")
        phases.append((centre - rises[index]) / (rises[index + 1] - rises[index]))
    return numpy.array(phases)


def isf(kicks, steps, phases):
    """Timing sensitivity of the kicked node (s/C, advance positive) at each phase of the positive
    kicks, the worst mismatch of the paired negative kicks as a share of the largest sensitivity,
    and the floor (rms step of the blank slots, s)."""
    charges = numpy.array([charge for _, charge in kicks])
    steps, phases = numpy.asarray(steps, dtype=float), numpy.asarray(phases, dtype=float)
    if not (charges.size == steps.size == phases.size):
        raise MeasureError("kicks, steps and phases differ in number")
    positive, negative, blank = charges > 0, charges < 0, charges == 0
    if positive.sum() < 8 or not negative.any() or not blank.any():
        raise MeasureError("the kicks need positive, negative and blank slots")
    sensitivity = -steps[positive] / charges[positive]
    order = numpy.argsort(phases[positive])
    largest = numpy.max(numpy.abs(sensitivity))
    if largest == 0:
        raise MeasureError("no kick moved the phase")
    mismatch = 0.0
    for phase, value in zip(phases[negative], -steps[negative] / charges[negative]):
        distance = numpy.abs((phases[positive] - phase + 0.5) % 1.0 - 0.5)
        nearest = int(numpy.argmin(distance))
        mismatch = max(mismatch, abs(value - sensitivity[nearest]) / largest)
    floor = float(numpy.sqrt(numpy.mean(steps[blank] ** 2)))
    return phases[positive][order], sensitivity[order], mismatch, floor


def cycle_rms(phases, values):
    """Root mean square of a periodic function sampled at phases in 0 to 1, by the trapezoid rule
    with the wrap from the last sample to the first."""
    phases, values = numpy.asarray(phases, dtype=float), numpy.asarray(values, dtype=float)
    if phases.size < 4 or phases.shape != values.shape or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("the rms needs four or more finite samples, one per phase")
    if numpy.any(numpy.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise MeasureError("the phases must rise within one cycle")
    closed = numpy.append(phases, phases[0] + 1.0)
    squares = numpy.append(values ** 2, values[0] ** 2)
    return float(numpy.sqrt(numpy.trapezoid(squares, closed) / (closed[-1] - closed[0])))


def window_period(times, falling, start, stop):
    """Mean period from the rising crossings between start and stop, by a straight-line fit."""
    times = numpy.asarray(times, dtype=float)
    rises = times[(numpy.asarray(falling) == 0) & (times >= start) & (times <= stop)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    slope, _ = numpy.polyfit(numpy.arange(rises.size), rises, 1)
    return float(slope)


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(numpy.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def sensitivities(frequency_changes, voltage_changes):
    """Ring frequency per volt on each node (Hz/V) from steps that each move every node a little:
    solves frequency_changes = voltage_changes @ gains."""
    shifts = numpy.asarray(frequency_changes, dtype=float)
    moves = numpy.asarray(voltage_changes, dtype=float)
    if moves.ndim != 2 or moves.shape[0] != moves.shape[1] or shifts.shape != (moves.shape[0],):
        raise MeasureError("one frequency change and one row of node moves are needed for each step")
    if not numpy.all(numpy.isfinite(moves)) or not numpy.all(numpy.isfinite(shifts)):
        raise MeasureError("a step holds a value that is not finite")
    if numpy.linalg.cond(moves) > 1e4:
        raise MeasureError("the steps do not move the nodes independently")
    return numpy.linalg.solve(moves, shifts)


def positive_density(name, values):
    """A noise density that must be finite and positive everywhere. A switch whose model gives
    negative thermal noise makes ngspice print NaN or a negative total."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise NoiseError(f"{name}: the noise density is not finite and positive at every frequency")
    return values


# Decks

def isf_deck(nets, band_points, kicks, windows, stop, step_ps):
    """Bias, regulator, V-to-I and the ring with its real loads, vctrl held, kicks into o1p and the
    sensitivity steps after them."""
    lines = [closedloop.supplies(), nets[0], closedloop.oscillator(nets[1], band_points), closedloop.held_levels(),
             f"Ikick 0 o1p PWL({' '.join(pulse_points(kicks, KICK_HALF_WIDTH_S))})"]
    for node, current, on, _, off in windows:
        lines.append(f"Istep_{node} 0 {node} {step_points(on, off, current)}")

    def body(options, scale):
        step = step_ps * scale
        return "\n".join(lines + [
            f".option method=trap {options}",
            f".tran {step:.2f}p {stop * 1e9:.3f}n 0 {step:.2f}p",
            ".control",
            "run",
            "wrdata isf.txt v(o1p)-v(o1n) v(o3p)-v(o3n) v(o1p) v(o1n) v(tail_a) v(tail_b) v(vrail)",
            ".endc",
        ])
    return body


def stage_lines(rail, levels):
    """Stage 1 of the ring and the band parts on its outputs, taken from the ring's schematic, with
    the inputs, tails and rail on held nodes and the tail drains through ammeters."""
    text = RING_SCHEMATIC.read_text()
    wanted = re.compile(r"^X(Q[sx]1[pn]|Rl1[pn]|M[sx]1|C\w+_o1[pn]|M[bk]\d_o1[pn])\s", re.M)
    nodes = {"vss": "0", "vrail": rail, "o4p": "in_p", "o4n": "in_n", "tail_a": "hold_a", "tail_b": "hold_b"}
    nodes |= {f"band{bit}": "level_high" if levels[bit] else "0" for bit in range(5)}
    lines = []
    for line in text.splitlines():
        if not wanted.match(line):
            continue
        words = line.split(";")[0].split()
        name = words[0]
        if name in ("XMs1", "XMx1"):
            words[1] = f"drain_{name[2]}"
        lines.append(" ".join([name] + [nodes.get(word, word) for word in words[1:]]))
    if len(lines) < 8 + 2 * 11:
        raise NoiseError(f"{RING_SCHEMATIC} does not hold the stage and band parts expected")
    lines += ["Vsense_s drain_s es1 0", "Vsense_x drain_x ex1 0", "Hsense_s sense_s 0 Vsense_s 1", "Hsense_x sense_x 0 Vsense_x 1"]
    return lines


def stage_deck(band, rail, tail_a, tail_b, common, differences, frequency_hz):
    """Noise current at o1p of stage 1 at each bias point, at the ring's frequency, and the tail
    devices' gate-referred noise over the loop's band at the balanced point."""
    levels = [band >> bit & 1 for bit in range(5)]
    lines = [
        "Vset_high level_high 0 {vdd}",
        f"Vrail_hold rail_hold 0 {rail:.5f}",
        f"Vhold_a hold_a 0 DC {tail_a:.5f} AC 1",
        f"Vhold_b hold_b 0 DC {tail_b:.5f} AC 1",
        f"Vin_p in_p 0 {common:.5f}",
        f"Vin_n in_n 0 {common:.5f}",
        "Iprobe 0 o1p DC 0 AC 1",
        *stage_lines("rail_hold", levels),
    ]
    # A sweep leaves its integrated noise as the current plot, a single frequency does not
    control = ["set filetype=ascii"]
    for index, difference in enumerate(differences):
        control += [f"alter Vin_p dc={common + difference / 2:.5f}", f"alter Vin_n dc={common - difference / 2:.5f}",
                    f"noise v(o1p) Iprobe lin 1 {frequency_hz:.6e} {frequency_hz:.6e} 1",
                    f"write node_{index}.txt all"]
    control += [f"alter Vin_p dc={common:.5f}", f"alter Vin_n dc={common:.5f}",
                f"noise v(sense_s) Vhold_a {NOISE_SWEEP} 1", "setplot previous", "write tail_s.txt all",
                f"noise v(sense_x) Vhold_b {NOISE_SWEEP} 1", "setplot previous", "write tail_x.txt all"]
    return "\n".join(lines + [".control", *control, ".endc"])


def locked_deck(nets, vctrl, gains):
    """Bias, regulator, V-to-I and the ring at their operating point in lock, with vctrl from a source
    and the follower's gate held: the ring's frequency noise from the tail lines and the rail by
    device, the setpoint's noise up to the aliases that the refresh folds, and the gain from the hold
    to the ring's frequency."""
    gain_a, gain_b, gain_rail = gains
    lines = [
        closedloop.supplies(),
        nets[0],
        # The noiseless hold: the bench's 180 Ohm source resistor would add vctrl noise that the
        # loop's own filter and pump sources already carry
        closedloop.oscillator(nets[1], [], held=vctrl),
        HOLD_LINE,
        "Iprobe_hold 0 xreg.hold DC 0 AC 0",
        f"Bfrequency frequency_noise 0 V={gain_a:.6e}*v(tail_a)+{gain_b:.6e}*v(tail_b)+{gain_rail:.6e}*v(vrail)",
    ]
    return "\n".join(lines + [".control", "set filetype=ascii",
                      f"noise v(frequency_noise) Vset {NOISE_SWEEP} 1", "setplot previous", "write locked.txt all",
                      f"noise v(vgate_ref) Vset {GATE_SWEEP}", "setplot previous", "wrdata setpoint.txt onoise_spectrum",
                      "alter @vset[acmag]=0", "alter @iprobe_hold[acmag]=1", f"ac {NOISE_SWEEP}",
                      "wrdata hold_gain.txt mag(v(frequency_noise))/mag(v(xreg.hold))",
                      ".endc"])


def refresh_start(reference_hz):
    """First reference rise after reg_fast falls, where the refresh samples start."""
    return numpy.ceil(REFRESH_FAST_NS * 1e-9 * reference_hz) / reference_hz


def refresh_deck(rail_load, reference_hz):
    """Bias and regulator with the reference running and reg_fast low after REFRESH_FAST_NS, and a
    charge step on the hold between two refreshes."""
    period_ns = 1e9 / reference_hz
    driver_lines, nets = closedloop.drivers({"bias_en": 1, "reg_en": 1, "reg_fast": [(0.0, 1), (REFRESH_FAST_NS, 0)]})
    kick = refresh_start(reference_hz) * 1e9 + REFRESH_KICK_CYCLE * period_ns + REFRESH_KICK_NS
    peak = REFRESH_KICK_C / 0.5e-9
    stop = refresh_start(reference_hz) * 1e9 + (REFRESH_CYCLES + 1) * period_ns
    return "\n".join([
        closedloop.supplies(),
        driver_lines,
        closedloop.reference(0.0),
        closedloop.bias_loaded(nets["bias_en"], threshold=False),
        "Xload_pump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u",
        f"Xreg vdd33 vdd 0 ref {nets['reg_en']} {nets['reg_fast']} vgate_ref iref_ok vrail rail_ok pll_reg",
        rail_load,
        "Xload_ok ok_n rail_ok vbench 0 sg13g2_inv_1",
        f"Ikick 0 xreg.hold PWL(0 0 {kick:.3f}n 0 {kick + 0.5:.3f}n {peak:.6e} {kick + 1:.3f}n 0)",
        ".option method=gear",
        f".tran 0.05n {stop:.3f}n 0 0.2n",
        ".control",
        "run",
        "wrdata refresh.txt v(xreg.hold) v(xreg.swg)",
        ".endc",
    ]), kick * 1e-9


def filter_deck(vctrl):
    """Short-circuit noise current of the loop filter into vctrl held at the lock voltage."""
    return "\n".join([f"Vhold vctrl 0 DC {vctrl:.5f} AC 1", "Xfilter vctrl vc1 0 pll_filter", "Hsense sense 0 Vhold 1",
                      ".control", "set filetype=ascii", f"noise v(sense) Vhold {NOISE_SWEEP} 1", "setplot previous",
                      "write filter_noise.txt all", ".endc"])


def read_density(path, name):
    """Frequency and the power density (the square of the ngspice spectrum) of one wrdata file."""
    table = spice.read_table(path, ["spectrum"])
    return table["time"], positive_density(name, table["spectrum"]) ** 2


def read_noise_plot(path):
    """Frequencies and every vector of an ngspice noise plot written as ASCII raw, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split("\t")[2] for line in lines[start:start + count]]
        values = lines.index("Values:") + 1
        numbers = [float(line.split()[-1]) for line in lines[values:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path} is not an ASCII noise plot: {error}") from None
    if len(numbers) != count * points or names[0] != "frequency":
        raise NoiseError(f"{path} holds {len(numbers)} values, not {count} vectors of {points} points")
    data = numpy.array(numbers).reshape(points, count)
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names)}


def device_name(vector, depth):
    """Instance path of a device's noise vector (onoise_n.xvtoi.xmdb.nsg13_lv_nmos gives xvtoi.xmdb at
    depth 2): the primitive's letter and, below a subcircuit, the kit's model instance are dropped."""
    path = vector[len("onoise_"):].split(".")[1:]
    if not path:
        raise NoiseError(f"{vector} names no device")
    if len(path) > 1:
        path = path[:-1]
    return ".".join(path[:depth])


def device_densities(vectors, depth):
    """Output noise power density of each device, summed over the primitives of one instance.

    A device's vector is onoise_<device>, and its sources are onoise_<device>_<source>. The devices
    must add up to the total, so a vector read as the wrong kind fails here."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    if "onoise_spectrum" not in vectors or not names:
        raise NoiseError("the noise plot holds no per-device vectors; run noise with a points-per-summary field")
    devices = {}
    for name in sorted(names):
        parents = [name[:index] for index, letter in enumerate(name) if letter == "_" and index > len("onoise_")]
        if any(parent in names for parent in parents):
            continue
        key = device_name(name, depth)
        devices[key] = devices.get(key, 0.0) + numpy.asarray(vectors[name], dtype=float) ** 2
    total = numpy.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    summed = sum(devices.values())
    if not numpy.allclose(summed, total, rtol=1e-3):
        raise NoiseError(f"the devices add up to {numpy.max(numpy.abs(summed / total - 1)) * 100:.2f} % off the total")
    return devices


def device_group(device):
    """Group of a device of the locked deck in the breakdown."""
    for group, devices in GROUP_DEVICES:
        if device in devices:
            return group
    for group, block in GROUP_BLOCKS:
        if device.split(".")[0] == block:
            return group
    return "other"


def grouped_sources(densities, groups, total):
    """Sources for the model: each device that reaches SMALL_SHARE of the total at some frequency on
    its own, and the rest of each group summed into one source named <group>.rest."""
    sources, owners = {}, {}
    for device, density in densities.items():
        group = groups[device]
        if group not in GROUPS:
            raise NoiseError(f"{device} is in an unknown group {group}")
        name = device if numpy.any(density >= SMALL_SHARE * total) else f"{group}.rest"
        sources[name] = sources.get(name, 0.0) + density
        owners[name] = group
    return sources, owners


def sampled_hold_density(frequencies, gate_frequencies, gate_density, update, pulse_s, hold_f, temperature_c,
                         reference_hz):
    """One-sided noise density (V^2/Hz) that the refresh leaves on the hold, from the setpoint's noise
    and the switch path's thermal noise.

    Each refresh moves the hold by update times the gap between the setpoint, averaged over the pulse,
    and the hold: the average is a window of pulse_s, sampled at reference_hz, so every alias of the
    setpoint's noise folds in with the window's sinc squared, and the hold filters the samples as
    h[n] = (1 - update) h[n - 1] + update u[n] and holds them between refreshes. The switch path's
    resistance follows from the update, the pulse and the hold's capacitance, and its white noise folds
    to 4kTR / (reference_hz * pulse_s), which integrates to kT/C on the hold."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    gate_frequencies = numpy.asarray(gate_frequencies, dtype=float)
    gate_density = positive_density("setpoint", gate_density)
    if not (0 < update < 1 and pulse_s > 0 and hold_f > 0 and reference_hz > 0):
        raise NoiseError("the refresh needs an update between 0 and 1 and a positive pulse, hold and rate")
    if numpy.any(numpy.diff(gate_frequencies) <= 0) or gate_frequencies.shape != gate_density.shape:
        raise NoiseError("the setpoint's noise needs rising frequencies, one density each")
    if frequencies.max() >= reference_hz / 2:
        raise NoiseError("the hold's noise is defined below half the refresh rate")
    kelvin = temperature_c + 273.15
    resistance = -pulse_s / numpy.log(1 - update) / hold_f
    aliases = numpy.arange(-int(gate_frequencies[-1] // reference_hz), int(gate_frequencies[-1] // reference_hz) + 1)
    offsets = frequencies[:, None] - aliases[None, :] * reference_hz
    distance = numpy.abs(offsets)
    logged = numpy.interp(numpy.log(numpy.clip(distance, gate_frequencies[0], gate_frequencies[-1])),
                          numpy.log(gate_frequencies), numpy.log(gate_density))
    # below the sweep the lowest density stands, above it the setpoint counts as silent
    setpoint = numpy.where(distance <= gate_frequencies[-1], numpy.exp(logged), 0.0)
    folded = numpy.sum(setpoint * numpy.sinc(offsets * pulse_s) ** 2, axis=1)
    folded += 4 * BOLTZMANN * kelvin * resistance / (reference_hz * pulse_s)
    rotation = numpy.exp(-2j * numpy.pi * frequencies / reference_hz)
    filtered = numpy.abs(update / (1 - (1 - update) * rotation)) ** 2
    held = numpy.sinc(frequencies / reference_hz) ** 2
    return filtered * held * folded


def refresh_update(samples, kick_index, step):
    """Share of the gap that one refresh takes off the hold, from the hold's value before every
    refresh with a step added before refresh kick_index. The samples follow
    h[n] = base + c r^n + step r^(n - kick_index) for n > kick_index, and the update is 1 - r."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < kick_index + 8 or kick_index < 4 or not numpy.all(numpy.isfinite(samples)):
        raise MeasureError("the refresh run needs finite samples, four before the step and eight after")
    if step == 0 or not numpy.isfinite(step):
        raise MeasureError("the step on the hold must be finite and not zero")
    index = numpy.arange(samples.size)

    def residual(ratio):
        after = numpy.where(index > kick_index, step * ratio ** numpy.clip(index - kick_index, 0, None), 0.0)
        matrix = numpy.column_stack([numpy.ones(samples.size), ratio ** index])
        solution, _, _, _ = numpy.linalg.lstsq(matrix, samples - after, rcond=None)
        return float(numpy.sum((matrix @ solution + after - samples) ** 2))

    ratios = numpy.linspace(0.5, 0.9995, 2000)
    errors = numpy.array([residual(ratio) for ratio in ratios])
    best = int(numpy.argmin(errors))
    if best in (0, ratios.size - 1):
        raise MeasureError("the hold's decay lies outside 0.05 to 50 % a refresh")
    low, high = ratios[max(best - 1, 0)], ratios[min(best + 1, ratios.size - 1)]
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if residual(first) < residual(second):
            high = second
        else:
            low = first
    return float(1 - (low + high) / 2)


def thermal_check(resistance_ohm, temperature_c, density):
    """Share by which a density differs from the thermal current noise 4kT/R."""
    expected = 4 * BOLTZMANN * (temperature_c + 273.15) / resistance_ohm
    return float(density / expected - 1)


# Runs

def ring_noise(corner, band, vctrl, frequency_hz, step_ps, report):
    """Kick the ring for its timing sensitivity and its tail and rail gains, then take the noise of a
    stage at the bias points of the cycle and of the tail lines and the rail in lock, device by
    device. Returns the noise sweep's frequencies, the ring's frequency noise of each device
    (Hz^2/Hz) with its group, the figures of the kick run and the locked deck's folder, which
    sampled_gate reads.

    The kick run holds the follower's gate on the bypass (reg_fast high). With the gate held on the
    hold alone, the rail settled through the whole run after the ring started, and the blank slots
    read 140 to 540 fs where they read 39 fs on the bypass."""
    pins = {f"band{bit}": band >> bit & 1 for bit in range(5)} | {"bias_en": 1, "reg_en": 1, "ref_idle": 0}
    kicks, after = kick_schedule(frequency_hz)
    windows, stop = sense_windows(after, frequency_hz)
    folder = corner.within("noise_isf")
    spice.run_retried(folder, "noise_isf", "* ring kicked for its impulse sensitivity",
                      isf_deck(closedloop.drivers(pins | {"reg_fast": 1}), [f"0 {vctrl:.5f}"], kicks, windows,
                               stop + 0.2e-9, step_ps))
    waves = spice.read_table(folder.folder / "isf.txt", ["d1", "d3", "o1p", "o1n", "tail_a", "tail_b", "vrail"])
    kick = read_kicks(waves, kicks, after, frequency_hz)
    report(f"kicks: {kick['frequency'] / 1e6:.1f} MHz, sensitivity {kick['rms'] * 1e-3:.3f} ps/fC rms over the cycle, "
           f"{kick['peak'] * 1e-3:.3f} ps/fC at most, floor {kick['floor'] * 1e15:.0f} fs against "
           f"{KICK_CHARGE_C * kick['rms'] * 1e15:.0f} fs rms, sign mismatch {kick['mismatch'] * 100:.1f} %")
    gains = read_gains(waves, windows, after, kick["period"])
    report(f"ring gain {gains[0] / 1e9:.3f} GHz/V on tail_a, {gains[1] / 1e9:.3f} GHz/V on tail_b, "
           f"{gains[2] / 1e6:.1f} MHz/V on the rail")

    # Take the stage's noise at the bias points of the cycle
    quiet = (waves["time"] > FIRST_KICK_S - 3 / frequency_hz) & (waves["time"] < after)
    levels = {name: window_mean(waves["time"], waves[name], FIRST_KICK_S - 3 / frequency_hz, after)
              for name in ("tail_a", "tail_b", "vrail")}
    common = window_mean(waves["time"], 0.5 * (waves["o1p"] + waves["o1n"]), FIRST_KICK_S - 3 / frequency_hz, after)
    amplitude = float(numpy.percentile(numpy.abs(waves["d3"][quiet]), 99))
    points = numpy.array([-1.0, -0.5, 0.0, 0.5, 1.0]) * amplitude
    weights = time_weights(waves["time"][quiet], waves["d3"][quiet], points)
    folder = corner.within("noise_stage")
    spice.run(folder, "noise_stage", "* noise of a ring stage at the bias points of the cycle",
              stage_deck(band, levels["vrail"], levels["tail_a"], levels["tail_b"], common, points, frequency_hz))
    stage = {}
    for index, weight in enumerate(weights):
        for device, density in input_densities(folder.folder / f"node_{index}.txt", 1).items():
            stage[device] = stage.get(device, 0.0) + weight * float(density[0])
    node_density = sum(stage.values())
    report(f"stage: noise into o1p {numpy.sqrt(node_density) * 1e12:.2f} pA/rtHz over the cycle")

    # Take the tail lines and the rail in lock
    folder = corner.within("noise_locked")
    spice.run(folder, "noise_locked", "* noise of the tail lines and the rail in lock",
              locked_deck(closedloop.drivers(pins | {"reg_fast": 0}), vctrl, gains))
    frequencies, vectors = read_noise_plot(folder.folder / "locked.txt")
    locked = device_densities(vectors, 2)

    # Add the eight outputs, the eight tail devices and the refresh's samples
    densities, groups = {}, {}
    for device, density in stage.items():
        densities[f"ring_stage.{device}"] = numpy.full(frequencies.size, 8 * frequency_hz ** 2 * kick["rms"] ** 2 * density)
        groups[f"ring_stage.{device}"] = "ring_stages"
    for line, gain in (("tail_s", gains[0]), ("tail_x", gains[1])):
        tail_frequencies, tails = input_sweep(folder.folder.parent / "noise_stage" / f"{line}.txt", 1)
        if not numpy.allclose(tail_frequencies, frequencies, rtol=1e-6):
            raise NoiseError("the stage and locked noise runs differ in frequencies")
        for device, density in tails.items():
            name = f"ring_tail.{device}.{'tail_a' if line == 'tail_s' else 'tail_b'}"
            densities[name] = gain ** 2 * density / 4
            groups[name] = "ring_tails"
    for device, density in locked.items():
        densities[device] = density
        groups[device] = device_group(device)
    return frequencies, densities, groups, kick, gains, folder.folder


def input_densities(path, depth):
    """Input-referred noise power of each device at every frequency of a noise plot."""
    _, vectors = read_noise_plot(path)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path} holds no {name}")
    referred = positive_density("input", vectors["inoise_spectrum"]) ** 2 / positive_density("output", vectors["onoise_spectrum"]) ** 2
    return {device: density * referred for device, density in device_densities(vectors, depth).items()}


def input_sweep(path, depth):
    frequencies, _ = read_noise_plot(path)
    return frequencies, input_densities(path, depth)


def sampled_gate(folder, frequencies, refresh, temperature_c):
    """Ring frequency noise (Hz^2/Hz) from the noise that the refresh samples onto the hold, with
    refresh from refresh_run and folder the locked deck's."""
    update, pulse, hold_f, reference_hz = refresh
    setpoint = read_density(folder / "setpoint.txt", "setpoint")
    # ac and noise step their decades differently, so the gain is interpolated
    gain = spice.read_table(folder / "hold_gain.txt", ["gain"])
    if gain["time"][0] > frequencies[0] * (1 + 1e-6) or gain["time"][-1] < frequencies[-1] * (1 - 1e-6):
        raise NoiseError("the hold's gain does not span the noise sweep")
    squared = numpy.exp(numpy.interp(numpy.log(frequencies), numpy.log(gain["time"]),
                                     numpy.log(positive_density("hold gain", gain["gain"]) ** 2)))
    hold = sampled_hold_density(frequencies, setpoint[0], setpoint[1], update, pulse, hold_f, temperature_c, reference_hz)
    return hold * squared


def refresh_run(corner, rail_load, reference_hz, report):
    """Update per refresh, pulse length and hold capacitance of the regulator in lock."""
    body, kick = refresh_deck(rail_load, reference_hz)
    folder = corner.within("noise_refresh")
    spice.run(folder, "noise_refresh", "* refresh of the hold in lock", body)
    waves = spice.read_table(folder.folder / "refresh.txt", ["hold", "switch"])
    time, hold = measure.waveform(waves["time"], waves["hold"], "hold")
    period = 1 / reference_hz
    first = refresh_start(reference_hz)
    sample_times = first + numpy.arange(REFRESH_CYCLES + 1) * period + REFRESH_SAMPLE_NS * 1e-9
    samples = numpy.interp(sample_times, time, hold)
    before = numpy.interp(kick - 0.5e-9, time, hold)
    after = numpy.interp(kick + 2e-9, time, hold)
    step = after - before
    update = refresh_update(samples, REFRESH_KICK_CYCLE, step)

    # Take the pulse from the switch's gate, which is low while it conducts
    level = corner.vdd33 / 2
    falls = measure.crossings(time, waves["switch"], level, "fall")
    rises = measure.crossings(time, waves["switch"], level, "rise")
    falls = falls[falls > first + period]
    pulses = [rises[rises > fall][0] - fall for fall in falls if numpy.any(rises > fall)]
    if len(pulses) < REFRESH_CYCLES // 2:
        raise NoiseError(f"the refresh switch closed {len(pulses)} times in {REFRESH_CYCLES} cycles")
    pulse = float(numpy.median(pulses))
    hold_f = REFRESH_KICK_C / step
    report(f"refresh: {update * 100:.2f} % of the gap a cycle, pulse {pulse * 1e9:.2f} ns, hold {hold_f * 1e12:.2f} pF")
    return update, pulse, hold_f, reference_hz


def read_kicks(waves, kicks, after, frequency_hz):
    """Timing sensitivity of o1p over the cycle from the kick run."""
    times, falling = zero_crossings(waves["time"], waves["d1"])
    inside = times < after
    period = 1.0 / frequency_hz
    quiet = inside & (times > FIRST_KICK_S - 3 * period)
    measured = 2 * float(numpy.median(numpy.diff(times[quiet])))
    if abs(measured * frequency_hz - 1) > 0.05:
        raise NoiseError(f"the ring runs at {1e-6 / measured:.1f} MHz, not near {frequency_hz / 1e6:.1f} MHz")
    steps = kick_steps(times[inside], falling[inside], kicks, measured)
    phases = kick_phases(times[falling == 0], [centre for centre, _ in kicks])
    phases, sensitivity, mismatch, floor = isf(kicks, steps, phases)
    return {"period": measured, "frequency": 1 / measured, "phases": phases, "sensitivity": sensitivity,
            "rms": cycle_rms(phases, sensitivity), "peak": float(numpy.max(numpy.abs(sensitivity))),
            "mismatch": mismatch, "floor": floor}


def read_gains(waves, windows, after, period):
    """Ring frequency per volt on tail_a, tail_b and the rail from the three steps after the kicks."""
    time = waves["time"]
    times, falling = zero_crossings(time, waves["d1"])
    start = after - SENSE_READ_CYCLES * period
    reference = window_period(times, falling, start, after)
    names = ("tail_a", "tail_b", "vrail")
    before = [window_mean(time, waves[name], start, after) for name in names]
    shifts, moves = [], []
    for _, _, _, read, off in windows:
        shifts.append(1 / window_period(times, falling, read, off) - 1 / reference)
        moves.append([window_mean(time, waves[name], read, off) - level for name, level in zip(names, before)])
    return sensitivities(shifts, moves)


def time_weights(time, difference, points):
    """Share of the time that a differential waveform spends nearest to each bias point."""
    time, difference = measure.waveform(time, difference, "difference")
    points = numpy.asarray(points, dtype=float)
    nearest = numpy.argmin(numpy.abs(difference[:, None] - points[None, :]), axis=1)
    spans = numpy.diff(time)
    shares = numpy.bincount(nearest[:-1], weights=spans, minlength=points.size)
    return shares / shares.sum()
