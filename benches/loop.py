"""Model and loop benches"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import numpy  # noqa: E402

from pllbench import closedloop, cores, detector, measure, noise, pulsed, spice  # noqa: E402
from pllbench.closedloop import (RAIL_LOAD_OHM, REFERENCE_HZ, RING_LOAD_OHM, STEP_LIMIT_PS, V_HI, V_LO, V_MID,  # noqa: E402
                                 LoopError, prior_highest, time_step_ps)
from pllbench.ring import window_frequency  # noqa: E402

# PLL_MODEL points at another build of the model
MODEL = Path(os.environ.get("PLL_MODEL", ROOT / "build" / "model" / "pll_model"))
# Decks side by side: the transistor run, the settling run and the block decks; the model bench
# runs its fitted bands, check bands and block decks at once, because its end frees a slot for the loop benches
SLOTS = 3
MODEL_SLOTS = 5
PERIOD_NS = 1e9 / REFERENCE_HZ

# Ring characterisation
FIT_BANDS = (0, 31)
CHECK_BANDS = (8, 16)
OUTER_BAND = 31
WINDOW_LEVELS = (V_LO, 0.4625, V_MID, 0.6875, V_HI)
TABLE_LEVELS = (0.0,) + WINDOW_LEVELS + (1.2,)
FIRST_SETTLE_NS = 4.0
LEVEL_SETTLE_NS = 4.5
WIDE_SETTLE_NS = 6.0
TOP_SETTLE_NS = 10.0
WINDOW_NS = 3.0

# Pump, detector and start
PUMP_CODES = (1, 2, 4, 8, 16, 18, 31)
PUMP_LEVELS = (V_LO, V_MID, V_HI)
PUMP_SWEEP_STEP = 0.025
TRIM_UNIT_A = 2.5e-6
WINDOW_OFFSETS_NS = tuple(round(0.2 + 0.1 * step, 2) for step in range(9))
ALIGNED_CYCLES = 6
STOP_WAIT_NS = 40.0
FORCE_HOLD_NS = 200.0
PULSE_CODE = 18
# From under the filter zero to the loop's crossover, where the pump's own admittance keeps the
# fit within 1 % at every corner
FILTER_FREQUENCIES = "ac dec 2 200k 2meg"
START_EDGE_NS = 10.0
START_STOP_NS = 3000.0
SETTLED_SHARE = 0.01

# Loop runs
RATIO = 32
# The preset runs the ring slow by more than the band law's error
PRESET_OFFSET = -0.01
RELEASE_NS = 8.0
FAST_OFF_NS = 5.0
PUMP_LEAD_NS = 5.0
PRESET_LEAD_NS = 2.0
TRANSISTOR_CYCLES = 10
SETTLING_PUMP_ON_NS = 45.0
SETTLING_STEP_PS = 200.0
SETTLING_ERROR_NS = 0.5
SETTLE_NS = 2000.0
HOLD_CYCLES = 20


def check(condition, message):
    if not condition:
        raise LoopError(message)


# Ring

def ring_schedule(levels):
    """(level, window start, window stop) in ns for vctrl stepped through levels, and the run's end."""
    windows, time, previous = [], 0.0, None
    for level in levels:
        if previous is None:
            settle = FIRST_SETTLE_NS
        elif level > V_HI:
            settle = TOP_SETTLE_NS
        elif abs(level - previous) > 0.2:
            settle = WIDE_SETTLE_NS
        else:
            settle = LEVEL_SETTLE_NS
        windows.append((level, time + settle, time + settle + WINDOW_NS))
        time += settle + WINDOW_NS
        previous = level
    return windows, time


def ring_deck(band, levels, step_ps):
    """Bias, regulator, V-to-I and ring with their next stages, one band, vctrl stepped."""
    windows, stop = ring_schedule(levels)
    pins = {f"band{bit}": band >> bit & 1 for bit in range(5)} | {"bias_en": 1, "reg_en": 1, "reg_fast": 1, "ref_idle": 0}
    driver_lines, nets = closedloop.drivers(pins)
    points = [f"0 {levels[0]}"]
    time = 0.0
    for index, (level, start, end) in enumerate(windows):
        if index:
            points += [f"{time:.3f}n {levels[index - 1]}", f"{time + 0.05:.3f}n {level}"]
        time = end

    def body(options, scale):
        step = step_ps * scale
        return "\n".join([
            closedloop.supplies(),
            driver_lines,
            closedloop.oscillator(nets, points),
            closedloop.held_levels(),
            f".option method=trap {options}",
            f".tran {step:.2f}p {stop:.3f}n 0 {step:.2f}p",
            ".control",
            "run",
            f"wrdata ring_band{band}.txt v(o1p)-v(o1n)",
            ".endc",
        ])
    return body, windows


def ring_band(corner, band, levels, highest_hz):
    """Frequency of one band at each level, {level: hertz}."""
    body, windows = ring_deck(band, levels, min(time_step_ps(highest_hz), STEP_LIMIT_PS))
    folder = corner.within(f"ring_band{band}")
    spice.run_retried(folder, f"ring_band{band}", f"* ring band {band}, vctrl stepped", body)
    table = spice.read_table(folder.folder / f"ring_band{band}.txt", ["difference"])
    curve = {level: window_frequency(table["time"], table["difference"], start * 1e-9, stop * 1e-9)
             for level, start, stop in windows}
    spice.say(BENCH, f"band {band}: " + ", ".join(f"{hertz / 1e6:.1f}" for hertz in curve.values()) + " MHz")
    return curve


def band_levels(band):
    return TABLE_LEVELS if band == OUTER_BAND else WINDOW_LEVELS


# Pump

PUMP_INPUTS = ["up", "upb", "dn", "dnb", "en", "lost", "trim0", "trim1", "trim2", "trim3", "trim4", "force0", "force1"]


def pump_levels(up=0, dn=0, en=1, code=18, force=0):
    levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "en": en, "lost": 0, "force0": force & 1, "force1": force >> 1}
    levels.update({f"trim{bit}": code >> bit & 1 for bit in range(5)})
    return levels


def pump_common(levels, sources=None, load="Xfilter vctrl vc1 0 pll_filter"):
    """Bias cell with its other outputs loaded, and the pump's inputs through kit buffers. sources
    gives a pin its own source in place of a static level, and load takes the filter's place."""
    sources = sources or {}
    lines = [
        closedloop.supplies(),
        closedloop.bias_loaded("bias_en"),
        "Vset_bias_en set_bias_en 0 {vdd}",
        "Xdrive_bias_en bias_en set_bias_en vbench 0 sg13g2_buf_1",
    ]
    for name in PUMP_INPUTS:
        source = sources.get(name, f"{{{levels[name]}*vdd}}")
        lines += [f"Vset_{name} set_{name} 0 {source}", f"Xdrive_{name} {name} set_{name} vbench 0 sg13g2_buf_1"]
    lines += ["Xpump vdd 0 up upb dn dnb en lost trim0 trim1 trim2 trim3 trim4 force0 force1 iref_pump vctrl vc1 pll_pump", load]
    return "\n".join(lines)


def alter(corner, old, new):
    return [f"alter Vset_{name} dc={new[name] * corner.vdd:.4f}" for name in PUMP_INPUTS if old[name] != new[name]]


def pump_currents(corner):
    """Up and down currents into vctrl at each code and level, and the disabled pump's leakage."""
    cases = []
    for code in PUMP_CODES:
        cases += [(f"up{code}", pump_levels(up=1, code=code)), (f"down{code}", pump_levels(dn=1, code=code))]
    cases += [("disabled", pump_levels(en=0)), ("idle", pump_levels())]
    control, previous = [], cases[0][1]
    # Sweep in small steps: from 0.35 V straight to 0.575 V the DC continuation found a solution
    # with the down current off (code 2 at tt), which a 25 mV step avoids
    sweep = f"dc Vctrl {PUMP_LEVELS[0]} {PUMP_LEVELS[-1]} {PUMP_SWEEP_STEP}"
    for name, levels in cases:
        control += alter(corner, previous, levels) + [sweep, f"wrdata pump_{name}.txt i(Vctrl)"]
        previous = levels
    body = "\n".join([pump_common(cases[0][1]), f"Vctrl vctrl 0 {V_MID}", ".option method=trap", ".control", *control, ".endc"])
    folder = corner.within("pump")
    spice.run(folder, "pump", "* pump currents against code and vctrl", body)
    currents = {}
    for name, _ in cases:
        table = spice.read_table(folder.folder / f"pump_{name}.txt", ["current"])
        rows = [numpy.flatnonzero(numpy.abs(table["time"] - level) < 1e-6) for level in PUMP_LEVELS]
        check(all(row.size == 1 for row in rows), f"the pump sweep {name} misses its levels")
        current = table["current"][[int(row[0]) for row in rows]]
        # The current into the source's positive node is the current that the pump drives into vctrl
        currents[name] = current if not name.startswith("down") else -current
    up = [list(map(float, currents[f"up{code}"])) for code in PUMP_CODES]
    down = [list(map(float, currents[f"down{code}"])) for code in PUMP_CODES]
    check(min(min(row) for row in up + down) > 0, "a pump current is zero or flows the wrong way")
    middle = PUMP_LEVELS.index(V_MID)
    spice.say(BENCH, f"pump at code 18: up {up[PUMP_CODES.index(18)][middle] * 1e6:.2f} uA, "
                     f"down {down[PUMP_CODES.index(18)][middle] * 1e6:.2f} uA at V_mid")
    return {"unit_a": TRIM_UNIT_A, "vctrl_v": list(PUMP_LEVELS), "codes": list(PUMP_CODES), "up_a": up, "down_a": down,
            "leakage_a": float(currents["disabled"][middle])}, float(currents["idle"][middle])


def force_levels(corner):
    """vctrl forced to V_lo, V_mid and V_hi in turn with the pump disabled and the filter on it, and
    the time constant of the step from V_lo to V_mid."""
    hold = FORCE_HOLD_NS
    sources = {"force0": f"PWL(0 {{vdd}} {hold}n {{vdd}} {hold + 0.1}n 0 {2 * hold}n 0 {2 * hold + 0.1}n {{vdd}})",
               "force1": f"PWL(0 0 {hold}n 0 {hold + 0.1}n {{vdd}})"}
    body = "\n".join([pump_common(pump_levels(en=0, force=1), sources), ".option method=trap",
                      f".tran 0.2n {3 * hold}n 0 0.5n", ".control", "run", "wrdata force.txt v(vctrl)", ".endc"])
    folder = corner.within("force")
    spice.run(folder, "force", "* pump force levels", body)
    table = spice.read_table(folder.folder / "force.txt", ["vctrl"])
    time, vctrl = table["time"] * 1e9, table["vctrl"]
    levels = {}
    for index, name in enumerate(("lo", "mid", "hi")):
        end = (index + 1) * hold
        tail = vctrl[(time >= end - 20) & (time <= end)]
        check(tail.size > 1 and numpy.ptp(tail) < 1e-3, f"the forced {name} level still moves at {end:.0f} ns")
        levels[name] = float(tail.mean())
    step = (time >= hold) & (time <= 2 * hold)
    levels["settle_tau_s"], _ = closedloop.rise_constant(table["time"][step], vctrl[step], (hold + 0.1) * 1e-9)
    spice.say(BENCH, f"force: {levels['lo']:.4f}, {levels['mid']:.4f} and {levels['hi']:.4f} V, "
                     f"{levels['settle_tau_s'] * 1e9:.1f} ns to settle")
    return levels


def pump_pulses(corner):
    """Effective up and down currents of the pump driven by pll_pfd at PULSE_CODE, and the offset
    at which its charge balances, at each level."""
    return pulsed.pulsed_pump(corner, PUMP_LEVELS, PULSE_CODE)


def pump_noise(corner, vctrl):
    """Output current noise of the pump at PULSE_CODE with up and dn both on, as in the reset overlap
    in lock, into vctrl held at the lock voltage, and the filter's R1 into the same held node, each by
    device. The pump's devices, its bias among them, reach vctrl only while the pump conducts."""
    body = "\n".join([
        pump_common(pump_levels(up=1, dn=1, code=PULSE_CODE), load=f"Vvc1 vc1 0 {vctrl:.5f}"),
        f"Vctrl vctrl 0 DC {vctrl:.5f} AC 1",
        "Hsense sense 0 Vctrl 1",
        ".control",
        "set filetype=ascii",
        f"noise v(sense) Vctrl {noise.NOISE_SWEEP} 1",
        "setplot previous",
        "write pump_noise.txt all",
        ".endc",
    ])
    folder = corner.within("noise_pump")
    spice.run(folder, "noise_pump", "* pump current noise in the reset overlap", body)
    frequencies, vectors = noise.read_noise_plot(folder.folder / "pump_noise.txt")
    pump = noise.device_densities(vectors, 2)
    folder = corner.within("noise_filter")
    spice.run(folder, "noise_filter", "* loop filter noise into vctrl", noise.filter_deck(vctrl))
    filter_frequencies, vectors = noise.read_noise_plot(folder.folder / "filter_noise.txt")
    resistor = noise.device_densities(vectors, 2)
    check(numpy.allclose(frequencies, filter_frequencies, rtol=1e-6), "the pump and filter noise runs differ in frequencies")
    groups = {device: "pump" if device.startswith("xpump.") else "bias_cell" if device.startswith("xbias.") else "other"
              for device in pump}
    groups |= {device: "r1" for device in resistor}
    total_pump, total_filter = sum(pump.values()), sum(resistor.values())
    spice.say(BENCH, f"pump noise at code {PULSE_CODE} with both switches on: {numpy.sqrt(total_pump[-1]) * 1e12:.2f} pA/rtHz at "
                     f"{frequencies[-1] / 1e6:.1f} MHz, R1 {numpy.sqrt(total_filter[0]) * 1e15:.1f} fA/rtHz at "
                     f"{frequencies[0] / 1e3:.0f} kHz")
    return frequencies, pump, resistor, groups


def ring_noise(corner, band, vctrl, frequency_hz):
    """The ring's own, tail, bias and rail noise at a ratio's band and lock voltage."""
    step = min(time_step_ps(frequency_hz * 1.1), STEP_LIMIT_PS)
    return noise.ring_noise(corner, band, vctrl, frequency_hz, step, lambda text: spice.say(BENCH, text))


def refresh_noise(corner):
    return noise.refresh_run(corner, closedloop.rail_load(RAIL_LOAD_OHM), REFERENCE_HZ, lambda text: spice.say(BENCH, text))


# Detector

def detector_timing(corner):
    """Reset overlap in lock, the lock window on either side, and the reference time-out with the
    reference stopped high and then low."""
    start = 2.0
    lags = list(WINDOW_OFFSETS_NS) + [-offset for offset in WINDOW_OFFSETS_NS]
    shifts = [0.0] * ALIGNED_CYCLES + lags
    ref_rises = [start + index * PERIOD_NS for index in range(len(shifts))]
    div_rises = [rise + shift for rise, shift in zip(ref_rises, shifts)]
    stopped = ref_rises[-1]
    falls = stopped + STOP_WAIT_NS
    stop = falls + STOP_WAIT_NS
    reference = detector.cycles(ref_rises, stop_high=True) + [(falls, False)]
    data = detector.simulate(corner.within("detector"), "detector", detector.clock_pwl(reference, stop),
                             detector.clock_pwl(detector.cycles(div_rises), stop), "0", stop)
    time, level = data["time"], corner.vdd / 2

    measured = detector.crossings(time, data["ref"], level, "rise")
    check(measured.size == len(ref_rises), f"{measured.size} reference edges reached the detector, not {len(ref_rises)}")
    lock_start, lock_stop = measured[2] - PERIOD_NS / 4, measured[ALIGNED_CYCLES - 1] + PERIOD_NS / 4
    overlap = detector.overlap_widths(time, data["up"], data["dn"], level, lock_start, lock_stop)
    check(overlap.size == ALIGNED_CYCLES - 2, "the aligned cycles do not give one overlap each")

    samples = measured + PERIOD_NS / 2
    count = len(WINDOW_OFFSETS_NS)
    lag = slice(ALIGNED_CYCLES, ALIGNED_CYCLES + count)
    lead = slice(ALIGNED_CYCLES + count, ALIGNED_CYCLES + 2 * count)
    early = (detector.level_at(time, data["early"], samples[lag]) > level).astype(int)
    late = (detector.level_at(time, data["late"], samples[lead]) > level).astype(int)
    early_threshold = closedloop.flag_threshold(WINDOW_OFFSETS_NS, early)
    late_threshold = closedloop.flag_threshold(WINDOW_OFFSETS_NS, late)

    high = detector.timeout_delay(time, data["ref"], data["ref_lost"], level, falls)
    low = detector.timeout_delay(time, data["ref"], data["ref_lost"], level, time[-1])
    spice.say(BENCH, f"detector: overlap {overlap.mean():.3f} ns, window {early_threshold:.2f} ns lagging and "
                     f"{late_threshold:.2f} ns leading, time-out {high:.1f} ns high and {low:.1f} ns low")
    return {"reset_overlap_s": float(overlap.mean()) * 1e-9, "window_s": min(early_threshold, late_threshold) * 1e-9,
            "timeout_s": max(high, low) * 1e-9}


# Filter

def filter_values(corner):
    """R1, C1 and C2 at the corner as the loop sees them, from the impedance of pll_filter with the
    pump tri-stated on vctrl and vc1, averaged over three frequencies, and the V-to-I's input added
    to C2. The pump's junctions add about 7 % to C1 at tt."""
    body = "\n".join([pump_common(pump_levels(en=0, code=PULSE_CODE)), f"Vdrive vctrl 0 DC {V_MID} AC 1", ".control",
                      FILTER_FREQUENCIES, "wrdata filter.txt real(i(Vdrive)) imag(i(Vdrive)) real(v(vc1)) imag(v(vc1))",
                      ".endc"])
    folder = corner.within("filter")
    spice.run(folder, "filter", "* loop filter impedance", body)
    table = spice.read_table(folder.folder / "filter.txt", ["current_re", "current_im", "vc1_re", "vc1_im"])
    values = numpy.array([closedloop.filter_values(frequency, complex(-re, -im), complex(vre, vim))
                          for frequency, re, im, vre, vim in zip(table["time"], table["current_re"], table["current_im"],
                                                                 table["vc1_re"], table["vc1_im"])])
    check(values.shape[0] == 3, "the filter sweep does not hold three frequencies")
    spread = numpy.ptp(values, axis=0) / values.mean(axis=0)
    check(numpy.all(spread < 0.02), "R1, C1 and C2 differ by over 2 % between frequencies")
    r1, c1, c2 = values.mean(axis=0)
    gate = vtoi_input(corner)
    spice.say(BENCH, f"filter: R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF from an AC run, "
                     f"and {gate * 1e12:.3f} pF of the V-to-I's input on vctrl")
    return {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2 + gate)}


def vtoi_input(corner):
    """Capacitance that the V-to-I's input pair puts on vctrl at V_mid, from an AC run of the bias
    cell, regulator, V-to-I and ring at their operating point with vctrl on a source. The run also
    reads V_lo and V_hi, to show how far the capacitance moves over the window."""
    pins = {f"band{bit}": 16 >> bit & 1 for bit in range(5)} | {"bias_en": 1, "reg_en": 1, "reg_fast": 1, "ref_idle": 0}
    driver_lines, nets = closedloop.drivers(pins)
    text = "\n".join([closedloop.supplies(), driver_lines, closedloop.oscillator(nets, [], held=V_MID),
                      closedloop.held_levels()])
    control = []
    for index, level in enumerate((V_MID, V_LO, V_HI)):
        control += [f"alter Vset dc={level}", "ac lin 1 1meg 1meg", f"wrdata vtoi_input_{index}.txt imag(i(Vset))"]

    # Start the rail and the follower's gate near their levels: at slow the operating point failed in every
    # retry once rail_ok's threshold was added to the regulator.
    hint = ".nodeset v(vrail)=1.76 v(vgate_ref)=2.6"

    def body(options, _):
        return "\n".join([text, hint, f".option {options}" if options else "", ".control", *control, ".endc"])

    folder = corner.within("vtoi_input")
    spice.run_retried(folder, "vtoi_input", "* input capacitance of the V-to-I", body)
    values = [input_capacitance(folder.folder / f"vtoi_input_{index}.txt") for index in range(3)]
    spice.say(BENCH, f"V-to-I input: {values[0] * 1e12:.3f} pF at V_mid, {values[1] * 1e12:.3f} pF at V_lo, "
                     f"{values[2] * 1e12:.3f} pF at V_hi")
    return values[0]


def input_capacitance(path):
    """Capacitance from one AC point of wrdata: the imaginary current into a 1 V AC source over 2 pi f."""
    table = spice.read_table(path, ["current"])
    check(table["time"].size == 1 and table["time"][0] > 0, f"{path} does not hold one AC point")
    capacitance = abs(float(table["current"][0])) / (2 * numpy.pi * float(table["time"][0]))
    check(0 < capacitance < 5e-12, f"the V-to-I puts {capacitance * 1e12:.3f} pF on vctrl")
    return capacitance


# Bias and rail start

def start_timing(corner):
    """bias_en and reg_en raised together with the refresh switch closed, the rail loaded like the ring.
    The bias counts as settled when both the pump's and the ring's references have."""
    levels = {"enable": [(0.0, 0), (START_EDGE_NS, 1)], "reg_fast": 1, "ref_idle": 0}
    driver_lines, nets = closedloop.drivers(levels)
    body = "\n".join([
        closedloop.supplies(),
        driver_lines,
        f"Xbias vdd33 0 {nets['enable']} iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok pll_bias",
        f"Xreg vdd33 vdd 0 {nets['ref_idle']} {nets['enable']} {nets['reg_fast']} vgate_ref iref_ok vrail rail_ok pll_reg",
        "* ring, divider and V-to-I current on the rail",
        closedloop.rail_load(RAIL_LOAD_OHM),
        "* bias currents into their consumers' input devices, the pump's through an ammeter",
        "Vsense iref_pump pump_in 0",
        "Xpump_in pump_in pump_in 0 0 sg13_lv_nmos w=2u l=1u",
        "Vsense_ring iref_ring ring_in 0",
        "Xring_in ring_in ring_in 0 0 sg13_lv_nmos w=4u l=1u",
        "Xdiv_in iref_div iref_div 0 0 sg13_lv_nmos w=2u l=1u",
        "Xconv_in iref_conv iref_conv 0 0 sg13_lv_nmos w=2u l=1u",
        "Xoutconv_in iref_outconv iref_outconv 0 0 sg13_lv_nmos w=2u l=1u",
        "Xload_ok ok_n rail_ok vbench 0 sg13g2_inv_1",
        "* Gear, because trap rings in the ammeter's current and nothing here oscillates",
        ".option method=gear",
        f".tran 0.5n {START_STOP_NS}n 0 1n",
        ".control",
        "run",
        "wrdata start.txt i(Vsense) v(vrail) v(rail_ok) i(Vsense_ring) v(iref_ok)",
        ".endc",
    ])
    folder = corner.within("start")
    spice.run(folder, "start", "* bias and rail start", body)
    table = spice.read_table(folder.folder / "start.txt", ["current", "rail", "ok", "ring", "threshold"])
    edge = (START_EDGE_NS + 0.05) * 1e-9
    pump = closedloop.settle_delay(table["time"], table["current"], edge, SETTLED_SHARE)
    ring = closedloop.settle_delay(table["time"], table["ring"], edge, SETTLED_SHARE)
    bias = max(pump, ring)
    tau, rail = closedloop.rise_constant(table["time"], table["rail"], edge)
    rises = measure.crossings(table["time"], table["ok"], corner.vdd / 2, "rise")
    rises = rises[rises > edge]
    check(rises.size > 0, "rail_ok never rises")
    share, rise = closedloop.rail_ok_timing(table["time"], table["rail"], table["threshold"], table["ok"], edge,
                                            corner.vdd / 2)
    spice.say(BENCH, f"start: bias settled {bias * 1e9:.0f} ns (pump reference {pump * 1e9:.0f} ns, ring reference "
                     f"{ring * 1e9:.0f} ns), rail to {rail:.3f} V with {tau * 1e9:.0f} ns, "
                     f"rail_ok {(rises[0] - edge) * 1e9:.0f} ns after the enables, threshold at {share:.4f} of the rail, "
                     f"rail_ok {rise * 1e9:.0f} ns after the rail passes it")
    start = {"bias_delay_s": bias, "rail_tau_s": tau, "rail_ok_delay_s": float(rises[0] - edge)}
    return start, {"rail_ok_share": share, "rail_ok_rise_s": rise}


# Characterisation

class Characterisation:
    """The block measurements at the bench's corner that the model and the loop runs need."""

    def __init__(self, corner, pool, check_bands=CHECK_BANDS, noise_runs=False):
        self.corner = corner
        self.pool = pool
        self.check_bands = check_bands
        self.noise_runs = noise_runs
        self.curves = {}
        self.jobs = {}

    def fit_ring(self, blocks=False):
        """Run the fitted bands and fit the band law to them. With blocks, the decks that do not need
        the law start beside the fitted bands."""
        jobs = {band: self.pool.submit(ring_band, self.corner, band, band_levels(band), prior_highest(band, band_levels(band)))
                for band in FIT_BANDS}
        if blocks:
            self.submit_blocks()
        for band, job in jobs.items():
            self.curves[band] = job.result()
        fitted = {band: self.curves[band] for band in FIT_BANDS}
        self.fit = closedloop.BandFit(fitted)
        # The check bands only show the law's error, so the preset and the model share one table
        self.table = closedloop.ring_table(self.fit, fitted, TABLE_LEVELS)
        if self.noise_runs:
            self.jobs["noise_refresh"] = self.pool.submit(refresh_noise, self.corner)

    def submit_noise(self, points):
        """Queue the noise runs at each ratio's (band, lock voltage) from the model's cold start."""
        self.noise_points = dict(points)
        for ratio, (band, vlock) in self.noise_points.items():
            spice.say(BENCH, f"noise runs for N {ratio} in band {band} at {vlock:.4f} V")
            folder = self.corner.within(f"noise_n{ratio}")
            self.jobs[f"noise_ring_{ratio}"] = self.pool.submit(ring_noise, folder, band, vlock, ratio * REFERENCE_HZ)
            self.jobs[f"noise_pump_{ratio}"] = self.pool.submit(pump_noise, folder, vlock)

    def add_noise(self):
        """Wait for the noise runs and write their densities into the parameter file. A noise run
        that fails leaves the jitter estimate out, so that its rows fail while the other model
        figures are still judged. Returns whether the file holds the densities."""
        try:
            self.values["noise"] = self.noise_values(self.jobs["detector"].result())
        except (ValueError, spice.SimulationError) as error:
            spice.say(BENCH, f"no random jitter estimate: {error}")
            self.noise_runs = False
            return False
        closedloop.write_parameters(self.parameters_path, self.values)
        return True

    def submit_blocks(self):
        """Queue the decks that do not need the band law."""
        for name, step in (("pulses", pump_pulses), ("detector", detector_timing), ("pump", pump_currents),
                           ("force", force_levels), ("filter", filter_values), ("start", start_timing)):
            if name not in self.jobs:
                self.jobs[name] = self.pool.submit(step, self.corner)

    def submit_rest(self):
        """Queue the check bands and any block decks not queued yet."""
        for band in self.check_bands:
            highest = 1.1 * max(self.fit.frequency(band, level) for level in WINDOW_LEVELS)
            self.jobs[band] = self.pool.submit(ring_band, self.corner, band, band_levels(band), highest)
        self.submit_blocks()

    def parameters(self):
        """Wait for every deck, show the band law against the bands it did not fit, and write the file."""
        self.fit_error = None
        if self.check_bands:
            for band in self.check_bands:
                self.curves[band] = self.jobs[band].result()
            error, band, level = self.fit.worst_error({band: self.curves[band] for band in self.check_bands})
            spice.say(BENCH, f"band law from bands {', '.join(map(str, FIT_BANDS))}: worst error {error * 100:.2f} % "
                             f"against the simulated band {band} at {level} V")
            self.fit_error = error

        # Scale the pump to the charge that the detector's pulses deliver
        dc, self.idle_leakage = self.jobs["pump"].result()
        self.pulses = self.jobs["pulses"].result()
        detector_values = self.jobs["detector"].result()
        pump, _ = closedloop.effective_pump(dc, self.pulses, PULSE_CODE)
        up, down, balance = self.pulses[V_MID]
        spice.say(BENCH, f"pump from the detector's pulses at code {PULSE_CODE}: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA "
                         f"and balance at {balance * 1e12:.1f} ps at V_mid")

        self.parameters_path = self.corner.folder / "params.json"
        self.values = {
            "source": "extracted" if self.corner.drawn else "schematic",
            "corner": self.corner.name,
            "reference_hz": REFERENCE_HZ,
            "ring": {"bands": list(range(closedloop.BANDS)), "vctrl_v": list(TABLE_LEVELS),
                     "frequency_hz": [[float(value) for value in row] for row in self.table]},
            "pump": pump,
            "detector": detector_values,
            "filter": self.jobs["filter"].result(),
            "force_v": self.jobs["force"].result(),
            # One cnt_clk period at the lowest ratio, the bound of the restart in the divider's design
            "divider": {"restart_residual_s": 4 / (min(closedloop.RATIOS) * REFERENCE_HZ)},
            "start": self.jobs["start"].result()[0],
            # rail_ok as the circuit makes it, for the model's supply
            "supply": self.jobs["start"].result()[1],
        }
        closedloop.write_parameters(self.parameters_path, self.values)
        spice.say(BENCH, f"parameters from the {self.corner.view} at corner {self.corner.name} in {self.parameters_path}")
        return self.values

    def noise_values(self, detector_values):
        """Noise densities for the model at each ratio: the ring's frequency noise and the current
        noise into vctrl of every device that matters, each with its group."""
        refresh = self.jobs["noise_refresh"].result()
        self.kicks, tables = {}, {}
        for ratio in closedloop.RATIOS:
            frequencies, ring, groups, kick, gains, locked = self.jobs[f"noise_ring_{ratio}"].result()
            ring["xreg.hold.sampled"] = noise.sampled_gate(locked, frequencies, refresh, self.corner.temp)
            groups["xreg.hold.sampled"] = "sampled_gate"
            pump_frequencies, pumped, filtered, loop_groups = self.jobs[f"noise_pump_{ratio}"].result()
            check(numpy.allclose(frequencies, pump_frequencies, rtol=1e-6), "the ring and pump noise runs differ in frequencies")
            sides = [noise.grouped_sources(ring, groups, sum(ring.values())),
                     noise.grouped_sources(pumped, loop_groups, sum(pumped.values())),
                     noise.grouped_sources(filtered, loop_groups, sum(filtered.values()))]
            named = {}
            for _, owners in sides:
                for name, group in owners.items():
                    check(named.setdefault(name, group) == group, f"{name} stands in two groups")
            band, vlock = self.noise_points[ratio]
            self.kicks[ratio] = kick
            tables[str(ratio)] = {
                "frequency_hz": [float(value) for value in frequencies],
                "ring_hz": ratio * REFERENCE_HZ,
                "pump_code": PULSE_CODE,
                "pump_share": detector_values["reset_overlap_s"] * REFERENCE_HZ,
                "band": band,
                "vctrl_v": vlock,
                **{side: {name: [float(value) for value in density] for name, density in sources.items()}
                   for side, (sources, _) in zip(("ring", "pump", "vctrl"), sides)},
                "groups": named,
                "kick_sensitivity_rms_s_per_c": kick["rms"],
                "kick_floor_s": kick["floor"],
                "kick_sign_mismatch": kick["mismatch"],
                "ring_gain_hz_per_v": {"tail_a": float(gains[0]), "tail_b": float(gains[1]), "rail": float(gains[2])},
                "refresh": {"update": refresh[0], "pulse_s": refresh[1], "hold_f": float(refresh[2])},
            }
        return tables

    def report(self):
        if self.fit_error is not None:
            print(f"ring_fit_error_pct = {self.fit_error * 100:.3f}")
        print(f"pump_leakage_na = {self.values['pump']['leakage_a'] * 1e9:.3f}")
        print(f"pump_idle_leakage_na = {self.idle_leakage * 1e9:.3f}")
        detector_values = self.values["detector"]
        up, down, balance = self.pulses[V_MID]
        print(f"pump_pulsed_up_ua = {up * 1e6:.3f}")
        print(f"pump_pulsed_down_ua = {down * 1e6:.3f}")
        print(f"pump_balance_ps = {balance * 1e12:.1f}")
        print(f"detector_overlap_ns = {detector_values['reset_overlap_s'] * 1e9:.3f}")
        print(f"detector_window_ns = {detector_values['window_s'] * 1e9:.3f}")
        for name, level in zip(("lo", "hi"), (V_LO, V_HI)):
            print(f"pump_balance_{name}_ps = {self.pulses[level][2] * 1e12:.1f}")
        print(f"rail_ok_delay_ns = {self.values['start']['rail_ok_delay_s'] * 1e9:.1f}")
        print(f"rail_ok_rise_ns = {self.values['supply']['rail_ok_rise_s'] * 1e9:.1f}")
        print(f"rail_ok_share = {self.values['supply']['rail_ok_share']:.4f}")
        if self.noise_runs:
            for ratio, kick in self.kicks.items():
                print(f"kick_sensitivity_n{ratio}_ps_per_fc = {kick['rms'] * 1e-3:.4f}")
                print(f"kick_floor_n{ratio}_fs = {kick['floor'] * 1e15:.1f}")
                print(f"kick_sign_mismatch_n{ratio}_pct = {kick['mismatch'] * 100:.2f}")


# Model runs

def lock_voltage(parameters, band, ratio):
    levels, frequencies = closedloop.band_frequencies(parameters, band)
    window = [index for index, level in enumerate(levels) if V_LO <= level <= V_HI]
    return closedloop.lock_voltage([levels[index] for index in window], [frequencies[index] for index in window],
                                   ratio * REFERENCE_HZ)


def model_suite(corner, parameters, path, characterisation=None):
    """Cold start, both dropouts and the loop gain at every ratio, and with a characterisation that
    takes noise runs, the random jitter estimate at each ratio's band, trim and lock voltage from
    its cold start. A run that does not lock leaves out its time and may leave out its code changes."""
    spice.say(BENCH, f"loop model {MODEL}")
    found = {}
    for ratio in closedloop.RATIOS:
        cold = closedloop.run_model(MODEL, path, ["cold", ratio], corner.folder, f"model_cold_{ratio}",
                                    ["band", "trim", "cal_fail", "locked"])
        band, trim = int(cold["band"]), int(cold["trim"])
        vlock = cold["vlock_v"] if isinstance(cold.get("vlock_v"), float) else lock_voltage(parameters, band, ratio)
        found[ratio] = {"cold": cold, "band": band, "trim": trim, "vlock": vlock, "noise": None}
    noise_runs = characterisation is not None and characterisation.noise_runs
    if noise_runs:
        characterisation.submit_noise({ratio: (runs["band"], runs["vlock"]) for ratio, runs in found.items()})

    for ratio, runs in found.items():
        band, trim, vlock = runs["band"], runs["trim"], runs["vlock"]
        runs["dropout"] = closedloop.run_model(MODEL, path, ["dropout", ratio], corner.folder, f"model_dropout_{ratio}", ["locked"])
        runs["low"] = closedloop.run_model(MODEL, path, ["dropout_low", ratio], corner.folder, f"model_dropout_low_{ratio}",
                                           ["locked"])
        runs["gain"] = closedloop.run_model(MODEL, path, ["loopgain", ratio, band, trim, f"{vlock:.4f}"], corner.folder,
                                            f"model_loopgain_{ratio}", ["bandwidth_mhz", "phase_margin_deg"])
        spice.say(BENCH, f"N {ratio}: band {band}, trim {trim}, lock at {vlock:.3f} V, bandwidth {runs['gain']['bandwidth_mhz']:.2f} MHz")

    if noise_runs and characterisation.add_noise():
        for ratio, runs in found.items():
            runs["noise"] = without_model(closedloop.run_model, MODEL, path,
                                          ["noise", ratio, runs["band"], runs["trim"], f"{runs['vlock']:.4f}",
                                           f"phase_noise_n{ratio}.csv"],
                                          corner.folder, f"model_noise_{ratio}", ["random_jitter_ps"])
    return found


def report_model(found):
    """Worst figures over the ratios, each with the ratio that set it. A worst is left out where a
    ratio gave no figure because its run did not lock."""
    def figure(run, name):
        value = run.get(name)
        return value if run["locked"] == 1 and isinstance(value, float) else None

    for ratio in closedloop.RATIOS:
        runs = found[ratio]
        for label, value in ((f"cold_lock_n{ratio}_us", figure(runs["cold"], "cold_lock_us")),
                             (f"relock_n{ratio}_us", figure(runs["dropout"], "relock_us")),
                             (f"relock_low_n{ratio}_us", figure(runs["low"], "relock_us"))):
            if value is not None:
                print(f"{label} = {value:.3f}")
        print(f"band_n{ratio} = {int(runs['cold']['band'])}")
        print(f"trim_n{ratio} = {int(runs['cold']['trim'])}")
        print(f"vctrl_lock_n{ratio}_v = {runs['vlock']:.4f}")
        print(f"bandwidth_n{ratio}_mhz = {runs['gain']['bandwidth_mhz']:.3f}")
        print(f"phase_margin_n{ratio}_deg = {runs['gain']['phase_margin_deg']:.2f}")
    failed = [ratio for ratio, runs in found.items() if runs["cold"]["cal_fail"] != 0]
    print(f"cal_fail_count = {len(failed)}")

    picks = [
        ("cold_lock_us", "cold_lock_worst_n", True, {ratio: figure(runs["cold"], "cold_lock_us") for ratio, runs in found.items()}),
        ("relock_us", "relock_worst_n", True,
         {ratio: None if None in (figure(runs["dropout"], "relock_us"), figure(runs["low"], "relock_us"))
          else max(runs["dropout"]["relock_us"], runs["low"]["relock_us"]) for ratio, runs in found.items()}),
        ("relock_low_us", "relock_low_worst_n", True, {ratio: figure(runs["low"], "relock_us") for ratio, runs in found.items()}),
        ("relock_code_changes", "relock_code_changes_worst_n", True,
         {ratio: None if None in (figure(runs["dropout"], "relock_code_changes"), figure(runs["low"], "relock_code_changes"))
          else max(runs["dropout"]["relock_code_changes"], runs["low"]["relock_code_changes"]) for ratio, runs in found.items()}),
        ("bandwidth_min_mhz", "bandwidth_min_n", False, {ratio: runs["gain"]["bandwidth_mhz"] for ratio, runs in found.items()}),
        ("bandwidth_max_mhz", "bandwidth_max_n", True, {ratio: runs["gain"]["bandwidth_mhz"] for ratio, runs in found.items()}),
        ("phase_margin_min_deg", "phase_margin_min_n", False,
         {ratio: runs["gain"]["phase_margin_deg"] for ratio, runs in found.items()}),
    ]
    for name, worst_name, larger, values in picks:
        unlocked = [ratio for ratio, value in values.items() if value is None]
        if unlocked:
            spice.say(BENCH, f"no {name}: the model does not lock at N {', '.join(map(str, unlocked))}")
            continue
        value, ratio = closedloop.worst(values, larger)
        print(f"{name} = {value:.4g}")
        print(f"{worst_name} = {ratio}")
    if all(runs["noise"] is not None for runs in found.values()):
        report_jitter({ratio: runs["noise"] for ratio, runs in found.items()})
    else:
        spice.say(BENCH, "no random jitter estimate: the noise runs or the model's noise command did not give one at every N")


def report_jitter(runs):
    """The random jitter estimate at every ratio, the worst with its ratio, and there the share and
    phase noise of each group and the largest devices."""
    for ratio, figures in sorted(runs.items()):
        print(f"random_jitter_n{ratio}_ps = {figures['random_jitter_ps']:.3f}")
    value, ratio = closedloop.worst({ratio: figures["random_jitter_ps"] for ratio, figures in runs.items()})
    worst = runs[ratio]
    shares = {name[len("share_"):-len("_pct")]: share for name, share in worst.items()
              if name.startswith("share_") and name.endswith("_pct")}
    if not shares or abs(sum(shares.values()) - 100) > 0.5:
        raise LoopError(f"the shares of the noise groups at N {ratio} do not add up to 100 %")
    unknown = set(shares) - set(noise.GROUPS)
    if unknown:
        raise LoopError(f"the model prints shares of unknown groups: {', '.join(sorted(unknown))}")
    devices = [(worst.get(f"device_{rank}"), worst.get(f"device_{rank}_pct")) for rank in range(1, 6)]
    if any(not isinstance(name, str) or not isinstance(share, float) for name, share in devices):
        raise LoopError(f"the model does not name the five largest devices at N {ratio}")
    spice.say(BENCH, f"random jitter estimate, 10 kHz to 20 MHz, worst at N {ratio}: {value:.3f} ps rms")
    spice.say(BENCH, "group: share of the variance, phase noise at 100 kHz and 1 MHz")
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        spice.say(BENCH, f"  {name}: {share:.1f} %, {worst[f'dbc_100khz_{name}']:.1f} and {worst[f'dbc_1mhz_{name}']:.1f} dBc/Hz")
    spice.say(BENCH, "largest devices: " + ", ".join(f"{name} {share:.1f} %" for name, share in devices))
    print(f"random_jitter_ps = {value:.3f}")
    print(f"random_jitter_worst_n = {ratio}")
    for name, share in sorted(shares.items()):
        print(f"random_jitter_share_{name}_pct = {share:.2f}")
        print(f"random_jitter_{name}_dbc_100khz = {worst[f'dbc_100khz_{name}']:.2f}")
        print(f"random_jitter_{name}_dbc_1mhz = {worst[f'dbc_1mhz_{name}']:.2f}")
    for rank, (_, share) in enumerate(devices, start=1):
        print(f"random_jitter_device_{rank}_pct = {share:.2f}")


# Loop runs

def transistor_run(corner, band, trim, vctrl):
    """Every block on transistors for ten reference cycles from the preset, the pump released on a
    reference edge that leads the restarted divider."""
    tclk_ns = 4e9 / (RATIO * REFERENCE_HZ)
    # The restart leaves the divider anywhere within one cnt_clk period of the reference, so the
    # reference leads by one period more than the least error to keep the error's sign known.
    lead = tclk_ns + closedloop.LEAST_PHASE_ERROR_S * 1e9
    first = RELEASE_NS + PERIOD_NS - lead
    pump_on = first - PUMP_LEAD_NS
    stop = first + (TRANSISTOR_CYCLES - 1) * PERIOD_NS + PERIOD_NS / 2 + 1.0
    setting = closedloop.Setting(RATIO, band, trim, vctrl, pump_on_ns=pump_on, fast_off_ns=FAST_OFF_NS,
                                 extra={"rst": [(0.0, 1), (pump_on, 0)]})
    netlist = closedloop.core(setting.levels(), PERIOD_NS / 2 - lead, RELEASE_NS, stop)
    probes = ["v(ref)", "v(div_clk)", "v(xcore.o1p)-v(xcore.o1n)", "v(vctrl)", "i(vdd33)", "i(vdd)"]
    step = min(time_step_ps(RATIO * REFERENCE_HZ * 1.05), STEP_LIMIT_PS)
    spice.say(BENCH, f"transistor run: {stop:.0f} ns at {step:.1f} ps, pump on at {pump_on:.1f} ns")
    folder = corner.within("transistor")
    spice.run_retried(folder, "transistor", "* whole transistor loop, ten cycles",
                      transient_body(netlist, vctrl, stop, probes, "transistor.txt", step, pump_on - PRESET_LEAD_NS))
    waves = spice.read_table(folder.folder / "transistor.txt", ["ref", "div_clk", "ring", "vctrl", "i_vdd33", "i_vdd"])
    time, level = waves["time"], corner.vdd / 2

    # Measure the ring with vctrl still held
    ring = window_frequency(time, waves["ring"], (FAST_OFF_NS + 2) * 1e-9, (pump_on - PRESET_LEAD_NS - 0.5) * 1e-9)
    frequency_error = ring / (RATIO * REFERENCE_HZ) - 1

    # Take ten cycles from the first reference edge after the pump starts
    ref = measure.crossings(time, waves["ref"], level, "rise")
    div = measure.crossings(time, waves["div_clk"], level, "rise")
    ref = ref[ref > pump_on * 1e-9]
    check(ref.size >= TRANSISTOR_CYCLES, f"transistor run: {ref.size} reference edges, not {TRANSISTOR_CYCLES}")
    ref = ref[:TRANSISTOR_CYCLES]
    missing = closedloop.count_error(ref, div)
    try:
        errors = measure.phase_errors(ref, div)[1]
    except measure.MeasureError:
        # A divider that miscounts can leave no edge near a reference edge
        if not missing:
            raise
        errors = numpy.array([numpy.nan])
    before, after = numpy.interp([(pump_on - 1) * 1e-9, ref[-1] + PERIOD_NS / 2 * 1e-9], time, waves["vctrl"])
    window = time >= pump_on * 1e-9
    power = measure.average_power(time[window], [
        (numpy.full(window.sum(), corner.vdd33), -waves["i_vdd33"][window]),
        (numpy.full(window.sum(), corner.vdd), -waves["i_vdd"][window])])
    spice.say(BENCH, f"transistor run: ring {ring / 1e6:.1f} MHz at the preset, first error {errors[0] * 1e12:.0f} ps, "
                     f"vctrl {before:.4f} V to {after:.4f} V")
    return {"count_error": missing, "errors": errors, "frequency_error": frequency_error, "ring_hz": ring,
            "initial_error": float(errors[0]), "vctrl_before": before, "change": after - before, "power": power}


def transient_body(netlist, vctrl, stop_ns, probes, output, step_ps, release_ns):
    """A deck body maker for run_retried: the netlist with vctrl preset until release_ns, run to stop_ns."""
    return lambda options, scale: "\n".join([
        netlist,
        closedloop.preset(vctrl, release_ns),
        "* The operating point with the bias enabled from the start needs a larger gmin to converge.",
        f".option method=trap gmin=1e-10 {options}",
        f".tran {step_ps * scale:.2f}p {stop_ns:.1f}n 0 {step_ps * scale:.2f}p",
        ".control",
        "run",
        f"wrdata {output} {' '.join(probes)}",
        ".endc",
    ])


def settling_run(corner, band, trim, vctrl, curve):
    """Transistor bias, regulator, detector, pump and filter, and the ring and dividers as one oscillator
    on the chosen band's f(vctrl), from the same preset."""
    divided = float(numpy.interp(vctrl, [level for level, _ in curve], [hertz for _, hertz in curve])) / RATIO
    period_ns = 1e9 / divided
    pump_on = SETTLING_PUMP_ON_NS
    # The oscillator starts low, so its rising edges fall at odd half periods
    index = math.ceil((pump_on + PUMP_LEAD_NS) / period_ns - 0.5)
    edge = (index + 0.5) * period_ns
    delay = (edge - SETTLING_ERROR_NS - 0.05) % PERIOD_NS
    setting = closedloop.Setting(RATIO, band, trim, vctrl, pump_on_ns=pump_on)
    netlist = closedloop.settling(setting.levels(), delay, curve, RATIO, RING_LOAD_OHM)
    stop = pump_on + SETTLE_NS
    probes = ["v(ref)", "v(div_clk)", "v(vctrl)"]
    spice.say(BENCH, f"settling run: {stop:.0f} ns, reference delay {delay:.3f} ns")
    # KLU halves this run, so try it first
    folder = corner.within("settling")
    spice.run_retried(folder, "settling", "* settling run from the preset",
                      transient_body(netlist, vctrl, stop, probes, "settling.txt", SETTLING_STEP_PS, pump_on - PRESET_LEAD_NS),
                      ("klu",) + spice.RETRY_OPTIONS)
    waves = spice.read_table(folder.folder / "settling.txt", ["ref", "div_clk", "vctrl"])
    start, level = pump_on * 1e-9, corner.vdd / 2
    ref = measure.crossings(waves["time"], waves["ref"], level, "rise")
    div = measure.crossings(waves["time"], waves["div_clk"], level, "rise")
    ref, div = ref[ref > start], div[div > start - PERIOD_NS * 1e-9]
    times, errors = measure.phase_errors(ref, div)
    numpy.savetxt(corner.folder / "phase_errors.csv",
                  numpy.column_stack([times - start, errors, numpy.interp(times, waves["time"], waves["vctrl"])]),
                  delimiter=",", header="time_s,error_s,vctrl_v", comments="")
    try:
        lock = measure.lock_time(ref, div, start, hold_cycles=HOLD_CYCLES)
    except measure.NotLocked as reason:
        spice.say(BENCH, f"settling run: first error {errors[0] * 1e12:.0f} ps, not locked: {reason}")
        return {"errors": errors, "lock": None, "static_error": float(numpy.mean(errors[-HOLD_CYCLES:]))}
    spice.say(BENCH, f"settling run: first error {errors[0] * 1e12:.0f} ps, locked {lock.time * 1e9:.1f} ns after the pump starts")
    return {"errors": errors, "lock": lock, "static_error": lock.static_error}


def model_step(corner, path, band, trim, vctrl, error, stop_ns, name):
    output = corner.folder / f"{name}.csv"
    closedloop.run_model(MODEL, path, ["step", RATIO, band, trim, f"{vctrl:.5f}", f"{error:.6e}", f"{stop_ns * 1e-9:.6e}",
                                       output.name], corner.folder, name)
    _, errors, _ = closedloop.read_step(output)
    # The model's first row is its first reference edge, which must carry the error it was given
    check(abs(errors[0] - error) <= 1e-12 + 0.01 * abs(error),
          f"{name}: the model's first error {errors[0] * 1e12:.1f} ps is not the {error * 1e12:.1f} ps it was given")
    return errors


def preset(table):
    """Band, trim code and lock voltage for N = 32 as the controller would pick them, and the preset
    that starts the loop runs off lock."""
    target = RATIO * REFERENCE_HZ
    band = closedloop.nearest_band(table, TABLE_LEVELS, target)
    frequencies = [float(table[band][TABLE_LEVELS.index(level)]) for level in WINDOW_LEVELS]
    trim = closedloop.trim_code(RATIO, closedloop.gain_count(frequencies[0]), closedloop.gain_count(frequencies[-1]))
    vlock = closedloop.lock_voltage(WINDOW_LEVELS, frequencies, target)
    vctrl = closedloop.lock_voltage(WINDOW_LEVELS, frequencies, target * (1 + PRESET_OFFSET))
    gain_sign = int(numpy.sign(frequencies[-1] - frequencies[0]))
    return band, trim, vlock, vctrl, gain_sign


def without_model(step, *arguments):
    """Run a step that needs the loop model. A model that is missing or fails leaves that step's
    figures out, so that their rows fail, while the transistor figures are still reported."""
    try:
        return step(*arguments)
    except LoopError as error:
        spice.say(BENCH, f"no model figure from this step: {error}")
        return None


def run_loop(corner, pool):
    # Leave out the check bands: the band law's error is the model bench's figure, and neither the
    # preset nor the model's parameters use them.
    characterisation = Characterisation(corner, pool, check_bands=())
    characterisation.fit_ring()
    table = characterisation.table
    band, trim, vlock, vctrl, gain_sign = preset(table)
    spice.say(BENCH, f"N {RATIO}: band {band}, trim code {trim}, lock at {vlock:.4f} V, preset {vctrl:.4f} V")

    # Start the transistor run first, since it is the longest
    transistor_job = pool.submit(transistor_run, corner, band, trim, vctrl)
    characterisation.submit_rest()
    curve = [(level, float(table[band][index])) for index, level in enumerate(TABLE_LEVELS)]
    settling_job = pool.submit(settling_run, corner, band, trim, vctrl, curve)

    # Run the model at every ratio
    parameters = characterisation.parameters()
    path = characterisation.parameters_path
    characterisation.report()
    found = without_model(model_suite, corner, parameters, path)
    if found:
        spice.say(BENCH, f"model figures from the loop model with parameters from the {corner.view} at corner {corner.name}")
        report_model(found)
    print(f"band = {band}")
    print(f"trim_code = {trim}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")

    # Compare the settling run with the model from the same preset and error
    settling = settling_job.result()
    errors = settling["errors"]
    spice.say(BENCH, "settling run: transistor bias, regulator, detector, pump and filter, ring and dividers as one "
                     "oscillator fitted to this corner's ring")
    print(f"settling_initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"settling_locked = {int(settling['lock'] is not None)}")
    if settling["lock"] is not None:
        print(f"settling_lock_ns = {settling['lock'].time * 1e9:.1f}")
    print(f"static_error_ps = {abs(settling['static_error']) * 1e12:.1f}")
    print(f"static_error_signed_ps = {settling['static_error'] * 1e12:.1f}")
    print(f"settling_cpu_s = {spice.CPU_SECONDS['settling']:.0f}")
    stepped = without_model(model_step, corner, path, band, trim, vctrl, float(errors[0]), SETTLE_NS + 2 * PERIOD_NS,
                            "model_step_settling")
    settling_pct = None if stepped is None else closedloop.response_error_pct(errors, stepped)
    if settling_pct is not None:
        print(f"model_error_settling_pct = {settling_pct:.2f}")

    # Judge the transistor run and compare the model from its measured frequency and error
    whole = transistor_job.result()
    spice.say(BENCH, "transistor run: every block on transistors, ten reference cycles")
    if numpy.isfinite(whole["initial_error"]):
        print(f"transistor_initial_error_ps = {whole['initial_error'] * 1e12:.1f}")
    print(f"transistor_frequency_error_pct = {whole['frequency_error'] * 100:.3f}")
    print(f"transistor_correction_mv = {whole['change'] * 1e3:.3f}")
    print(f"transistor_count_error = {abs(whole['count_error'])}")
    print(f"transistor_cpu_s = {spice.CPU_SECONDS['transistor']:.0f}")
    print(f"power_mw = {whole['power'] * 1e3:.3f}")
    if whole["count_error"]:
        spice.say(BENCH, f"the transistor run miscounts by {whole['count_error']} edges, so neither the direction of its "
                         "correction nor the model's agreement with it can be judged")
        return
    required = closedloop.required_direction(whole["frequency_error"], whole["initial_error"], gain_sign)
    wrong = closedloop.wrong_direction(required, whole["change"])
    print(f"transistor_wrong_sign = {wrong}")
    levels, row = closedloop.band_frequencies(parameters, band)
    start_model = closedloop.lock_voltage(levels, row, whole["ring_hz"])
    print(f"model_vctrl_transistor_v = {start_model:.4f}")
    stop = PUMP_LEAD_NS + (TRANSISTOR_CYCLES + 1) * PERIOD_NS
    stepped = without_model(model_step, corner, path, band, trim, start_model, whole["initial_error"], stop,
                            "model_step_transistor")
    if stepped is not None:
        transistor_pct = closedloop.response_error_pct(whole["errors"], stepped)
        print(f"model_error_transistor_pct = {transistor_pct:.2f}")
        if settling_pct is not None:
            print(f"model_error_pct = {max(settling_pct, transistor_pct):.2f}")

    # The settling run's lock stands for the corner only where the transistor run agrees with it
    if wrong:
        spice.say(BENCH, "no lock time: the transistor run corrects with the wrong sign, whatever the settling run shows")
    elif settling["lock"] is None:
        spice.say(BENCH, "no lock time: the settling run does not lock")
    else:
        print(f"lock_time_ns = {settling['lock'].time * 1e9:.1f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        spice.fail("loop.py", "usage: python3 benches/loop.py model|loop")
    global BENCH
    BENCH = sys.argv[1]
    corner = spice.Corner()
    spice.say(BENCH, f"corner {corner.name}, {corner.view}")

    cores.rank = cores.LOOP if BENCH == "loop" else cores.MODEL
    slots = MODEL_SLOTS if BENCH == "model" else SLOTS
    if "PLL_MODEL" not in os.environ:
        spice.say(BENCH, "building the model and the Verilated controller")
        try:
            closedloop.build_model(ROOT)
        except LoopError as error:
            spice.fail(BENCH, str(error))
    with ThreadPoolExecutor(slots) as pool:
        if BENCH == "model":
            # Start the block decks in the third slot while the fitted bands run
            characterisation = Characterisation(corner, pool, noise_runs=True)
            characterisation.fit_ring(blocks=True)
            characterisation.submit_rest()
            parameters = characterisation.parameters()
            found = model_suite(corner, parameters, characterisation.parameters_path, characterisation)
            spice.say(BENCH, f"figures from the loop model with parameters from the {corner.view} at corner {corner.name}")
            characterisation.report()
            report_model(found)
        else:
            run_loop(corner, pool)
    spice.say(BENCH, "CPU by run: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in spice.CPU_SECONDS.items()))
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


BENCH = "loop"

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.fail(BENCH, str(error))
