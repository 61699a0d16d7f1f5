"""Detector bench"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllbench.spice import Corner, SimulationError, cpu_seconds, fail, read_table, run, say  # noqa: E402

BENCH = "detector"
PERIOD = 1e9 / 48e6  # ns
EDGE = 0.06  # ns, source edges ahead of the kit buffers
START = 2.0  # ns, first reference edge
SETTLE_CYCLES = 2
LOCK_CYCLES = 20
OFFSET = 1.0  # ns
OFFSET_CYCLES = 3  # the first one settles
STOP_WAIT = 40.0  # ns after the last edge
DROPOUT = 200.0  # ns from the last edge to the returning one
RETURN_CYCLES = 3
RESTART_LAG = 0.5  # ns, restarted divider edge after the reference edge
RST_DELAY = 40.0  # ns from the last edge to rst in case B
DUTIES = (0.4, 0.6)  # high share of the reference over the halves of the in-lock cycles
DUTY_CYCLES = LOCK_CYCLES // len(DUTIES)
SAMPLE = 0.5  # flags are read half a period after each reference edge
NEAR_EDGE = 1.0  # ns, a flag set this soon after an input edge was set by it
TABLE = ["ref", "div", "rst", "up", "dn", "early", "late", "ref_lost"]
INNER = {"nand": "xpfd.bothn", "clear": "xpfd.clrn"}  # reset path inside the detector


# measure the waveforms

class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def crossings(time, value, level, edge):
    """Times at which value crosses level upwards (edge "rise") or downwards ("fall"), interpolated
    between samples."""
    time = numpy.asarray(time, dtype=float)
    value = _series("value", value, time.size)
    if edge == "rise":
        index = numpy.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    elif edge == "fall":
        index = numpy.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _series(name, value, size):
    array = numpy.asarray(value, dtype=float)
    if array.ndim != 1 or array.size != size or array.size < 2:
        raise MeasureError(f"{name} does not match the time axis")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite samples")
    return array


def level_at(time, value, when):
    """Values of a waveform at the given times, by linear interpolation. Times outside the run raise."""
    time = numpy.asarray(time, dtype=float)
    value = _series("value", value, time.size)
    when = numpy.atleast_1d(numpy.asarray(when, dtype=float))
    if when.size == 0:
        raise MeasureError("no sampling times")
    if when.min() < time[0] or when.max() > time[-1]:
        raise MeasureError("a sampling time lies outside the run")
    return numpy.interp(when, time, value)


def flags_raised(time, early, late, samples, level):
    """Number of sampling times at which early or late is high."""
    high = (level_at(time, early, samples) > level) | (level_at(time, late, samples) > level)
    return int(numpy.count_nonzero(high))


def flags_missed(time, flag, samples, level):
    """Number of sampling times at which the expected flag is low."""
    return int(numpy.count_nonzero(level_at(time, flag, samples) <= level))


def flags_high(time, flag, samples, level):
    """Number of sampling times at which a flag is high."""
    return int(numpy.count_nonzero(level_at(time, flag, samples) > level))


def overlap_widths(time, up, dn, level, start, stop):
    """Widths of the intervals in which up and dn are both high, for those that begin within
    [start, stop). An interval still open at the end of the run raises."""
    time = numpy.asarray(time, dtype=float)
    both = numpy.minimum(_series("up", up, time.size), _series("dn", dn, time.size))
    rises = crossings(time, both, level, "rise")
    falls = crossings(time, both, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasureError(f"up and dn stay high from {rise:g} to the end of the run")
        widths.append(later[0] - rise)
    return numpy.array(widths)


def reset_delays(time, nand, clear, level, start, stop):
    """Delays from each fall of the reset NAND within [start, stop) to the next fall of the
    flip-flops' clear. A NAND fall whose clear does not fall before the next NAND fall, or before
    the end of the run, raises."""
    time = numpy.asarray(time, dtype=float)
    nand_falls = crossings(time, nand, level, "fall")
    clear_falls = crossings(time, clear, level, "fall")
    delays = []
    for index, fall in enumerate(nand_falls):
        if not start <= fall < stop:
            continue
        following = nand_falls[index + 1] if index + 1 < nand_falls.size else numpy.inf
        later = clear_falls[(clear_falls > fall) & (clear_falls < following)]
        if later.size == 0:
            raise MeasureError(f"the clear does not fall after the reset NAND at {fall:g}")
        delays.append(later[0] - fall)
    return numpy.array(delays)


def timeout_delay(time, reference, lost, level, before):
    """Time from the last reference edge ahead of a time to the first rise of ref_lost after that
    edge, which must also come ahead of it."""
    time = numpy.asarray(time, dtype=float)
    edges = numpy.concatenate([crossings(time, reference, level, "rise"), crossings(time, reference, level, "fall")])
    edges = edges[edges < before]
    if edges.size == 0:
        raise MeasureError(f"the reference has no edges before {before:g}")
    last = edges.max()
    rises = crossings(time, lost, level, "rise")
    rises = rises[(rises > last) & (rises < before)]
    if rises.size == 0:
        raise MeasureError(f"ref_lost does not rise between the last reference edge at {last:g} and {before:g}")
    return float(rises[0] - last)


def duty_cycle(time, value, level, start, stop):
    """Mean share of the period that value spends high, over the whole periods between rising
    edges at or after start and at or before stop."""
    time = numpy.asarray(time, dtype=float)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges between {start:g} and {stop:g}, at least 2 are needed")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between the rises at {first:g} and {second:g}")
        shares.append((inside[0] - first) / (second - first))
    return float(numpy.mean(shares))


def glitches(time, lost, level, windows):
    """Number of ref_lost rises inside the given (start, stop) windows."""
    rises = crossings(numpy.asarray(time, dtype=float), lost, level, "rise")
    if not windows:
        raise MeasureError("no windows")
    return int(sum(numpy.count_nonzero((rises >= start) & (rises < stop)) for start, stop in windows))


def first_set(time, up, dn, reference, divider, level, after):
    """Which pulse rises first after a time: ("up", t) or ("dn", t), each checked to follow its own
    input edge (reference for up, divider for dn) by less than NEAR_EDGE."""
    time = numpy.asarray(time, dtype=float)
    candidates = []
    for name, pulse, source in (("up", up, reference), ("dn", dn, divider)):
        rises = crossings(time, pulse, level, "rise")
        rises = rises[rises > after]
        if rises.size:
            candidates.append((rises[0], name, source))
    if not candidates:
        raise MeasureError(f"neither up nor dn rises after {after:g}")
    when, name, source = min(candidates)
    edges = crossings(time, source, level, "rise")
    edges = edges[edges <= when]
    caused = edges.size > 0 and when - edges[-1] < NEAR_EDGE
    return name, float(when), bool(caused)


# build the stimulus

def clock_pwl(transitions, until):
    """A PWL source from (time, high) transitions in ns, starting low. Transitions that would not
    finish before until are left out."""
    points = ["0 0"]
    state = False
    for when, high in sorted(transitions):
        if high == state or when + EDGE >= until:
            continue
        old, new = ("{vdd}", "0") if state else ("0", "{vdd}")
        points += [f"{when:.4f}n {old}", f"{when + EDGE:.4f}n {new}"]
        state = high
    points.append(f"{until:.4f}n {'{vdd}' if state else '0'}")
    return "PWL(" + " ".join(points) + ")"


def cycles(rises, stop_high=False, high=0.5):
    """Transitions of a clock with the given rising edges, high for the given share of a period.
    The last cycle can stay high."""
    transitions = []
    for index, rise in enumerate(rises):
        transitions.append((rise, True))
        if not (stop_high and index == len(rises) - 1):
            transitions.append((rise + high * PERIOD, False))
    return transitions


def deck_body(reference, divider, reset, stop, table):
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return f"""
.include "{stdcells}"
.option method=trap

* supply
Vdd vdd 0 {{vdd}}

* reference, divider and rst through kit buffers
Vref ref_s 0 {reference}
Vdiv div_s 0 {divider}
Vrst rst_s 0 {reset}
XBref ref ref_s vdd 0 sg13g2_buf_2
XBdiv div div_s vdd 0 sg13g2_buf_2
XBrst rst rst_s vdd 0 sg13g2_buf_2

* cell under test
Xpfd vdd 0 ref div rst up upb dn dnb early late ref_lost pll_pfd

* loads: the steering gate inputs of pll_pump and one controller input each
XLup upgn up up one vdd 0 sg13g2_o21ai_1
XLupb upg upb upb zero vdd 0 sg13g2_nor3_1
XLdn dngo dn dn one vdd 0 sg13g2_o21ai_1
XLdnb dngd dnb dnbd zero vdd 0 sg13g2_nor3_1
XLdnbd dnbd dnb vdd 0 sg13g2_buf_1
XLlost idle ref_lost one vdd 0 sg13g2_nand2b_1
XLlostc lost_c ref_lost vdd 0 sg13g2_inv_1
XLearly early_c early vdd 0 sg13g2_inv_1
XLlate late_c late vdd 0 sg13g2_inv_1
XTone one vdd 0 sg13g2_tiehi
XTzero zero vdd 0 sg13g2_tielo

.tran 0.2n {stop:.3f}n
.control
run
wrdata {table} {' '.join(f'v({name})' for name in [*TABLE, *INNER.values()])}
.endc
"""


def simulate(corner, name, reference, divider, reset, stop):
    table = f"{name}.txt"
    run(corner, name, f"* detector bench, {name}", deck_body(reference, divider, reset, stop, table))
    data = read_table(corner.folder / table, [*TABLE, *INNER])
    data["time"] = data["time"] * 1e9
    return data


# run the cases

def lock_and_offset(corner, level):
    """Aligned cycles, the locked ones at 40/60 and then 60/40 reference duty, 1 ns lag,
    1 ns lead, then the reference stops high."""
    lock_end = SETTLE_CYCLES + LOCK_CYCLES
    count = lock_end + 2 * OFFSET_CYCLES
    ref_rises = [START + k * PERIOD for k in range(count)]
    shift = [0.0] * lock_end + [OFFSET] * OFFSET_CYCLES + [-OFFSET] * OFFSET_CYCLES
    div_rises = [rise + delta for rise, delta in zip(ref_rises, shift)]
    div_rises += [START + k * PERIOD for k in range(count, count + 3)]
    last_edge = ref_rises[-1]
    stop = last_edge + STOP_WAIT

    # Change the reference duty over the locked cycles
    transitions = cycles(ref_rises[:SETTLE_CYCLES])
    for index, duty in enumerate(DUTIES):
        first = SETTLE_CYCLES + index * DUTY_CYCLES
        transitions += cycles(ref_rises[first:first + DUTY_CYCLES], high=duty)
    transitions += cycles(ref_rises[lock_end:], stop_high=True)
    data = simulate(corner, "lock", clock_pwl(transitions, stop), clock_pwl(cycles(div_rises), stop), "0", stop)
    time = data["time"]

    measured = crossings(time, data["ref"], level, "rise")
    if measured.size != count:
        raise MeasureError(f"{measured.size} reference edges reached the detector, not {count}")
    samples = measured + SAMPLE * PERIOD
    lock = slice(SETTLE_CYCLES, lock_end)
    lag = slice(lock_end + 1, lock_end + OFFSET_CYCLES)
    lead = slice(lock_end + OFFSET_CYCLES + 1, count)
    figures = {
        "inlock_flags": flags_raised(time, data["early"], data["late"], samples[lock], level),
        "offset_flags_missed": flags_missed(time, data["early"], samples[lag], level)
        + flags_missed(time, data["late"], samples[lead], level),
        "offset_flags_wrong": flags_high(time, data["late"], samples[lag], level)
        + flags_high(time, data["early"], samples[lead], level),
    }
    widths = overlap_widths(time, data["up"], data["dn"], level,
                            measured[SETTLE_CYCLES] - PERIOD / 4, measured[lock_end - 1] + PERIOD / 4)
    if widths.size != LOCK_CYCLES:
        raise MeasureError(f"{widths.size} up and dn overlaps in {LOCK_CYCLES} locked cycles")
    say(BENCH, f"overlap in lock from {widths.min():.3f} to {widths.max():.3f} ns")
    figures["reset_overlap_ns"] = float(widths.mean())

    # Time the reset path over the locked and offset cycles
    delays = reset_delays(time, data["nand"], data["clear"], level,
                          measured[SETTLE_CYCLES] - PERIOD / 4, measured[-1] + PERIOD / 4)
    if delays.size != count - SETTLE_CYCLES:
        raise MeasureError(f"{delays.size} resets in {count - SETTLE_CYCLES} cycles with both flip-flops set")
    say(BENCH, f"reset NAND to clear from {delays.min() * 1e3:.1f} to {delays.max() * 1e3:.1f} ps")
    figures["reset_delay_ps"] = float(delays.min() * 1e3)
    figures["ref_lost_high_ns"] = timeout_delay(time, data["ref"], data["ref_lost"], level, time[-1])

    # Check the time-out against the longer half periods
    shares = [duty_cycle(time, data["ref"], level, measured[SETTLE_CYCLES + index * DUTY_CYCLES],
                         measured[SETTLE_CYCLES + (index + 1) * DUTY_CYCLES]) for index in range(len(DUTIES))]
    say(BENCH, "reference duty at the detector {}".format(", ".join(f"{share * 100:.1f} %" for share in shares)))
    figures["ref_duty_low_pct"] = min(shares) * 100
    figures["ref_duty_high_pct"] = max(shares) * 100
    figures["ref_lost_duty_glitches"] = glitches(time, data["ref_lost"], level, [(measured[SETTLE_CYCLES], measured[lock_end])])
    running = [(measured[0] + PERIOD, measured[-1])]
    return figures, glitches(time, data["ref_lost"], level, running)


def dropout(corner, level, with_reset):
    """The reference stops low for DROPOUT and returns. Case B holds rst and restarts the divider."""
    ref_rises = [START + k * PERIOD for k in range(3)]
    last_edge = ref_rises[-1] + PERIOD / 2
    back = last_edge + DROPOUT
    ref_rises += [back + k * PERIOD for k in range(RETURN_CYCLES + 1)]
    stop = ref_rises[-1] + PERIOD / 2
    div_rises = [START + k * PERIOD for k in range(int((stop - START) / PERIOD) + 1)]
    reset = "0"
    release = None
    if with_reset:
        restart = back + PERIOD
        release = back + 1.5 * PERIOD
        div_rises = [rise for rise in div_rises if rise + PERIOD / 2 < restart]
        div_rises += [back + k * PERIOD + RESTART_LAG for k in range(2, RETURN_CYCLES + 1)]
        reset = clock_pwl([(last_edge + RST_DELAY, True), (release, False)], stop)
    name = "dropout_rst" if with_reset else "dropout"
    data = simulate(corner, name, clock_pwl(cycles(ref_rises), stop), clock_pwl(cycles(div_rises), stop), reset, stop)
    time = data["time"]

    measured = crossings(time, data["ref"], level, "rise")
    if measured.size != len(ref_rises):
        raise MeasureError(f"{measured.size} reference edges reached the detector, not {len(ref_rises)}")
    falls = crossings(time, data["ref"], level, "fall")
    stopped = falls[falls < measured[3]].max()
    delay = timeout_delay(time, data["ref"], data["ref_lost"], level, measured[3])
    after = measured[3] - 0.05 if release is None else release
    name, when, caused = first_set(time, data["up"], data["dn"], data["ref"], data["div"], level, after)
    say(BENCH, f"{'case B' if with_reset else 'case A'}: {name} rises first, {when - measured[3]:.2f} ns "
        f"after the returning reference edge")
    running = [(measured[0] + PERIOD, stopped), (measured[3] + PERIOD, measured[-1])]
    return delay, int(name == "up" and caused), glitches(time, data["ref_lost"], level, running)


def main():
    try:
        corner = Corner()
    except SimulationError as error:
        fail(BENCH, str(error))
    level = corner.vdd / 2
    try:
        say(BENCH, f"corner {corner.name}, {corner.view}")
        figures, false_lock = lock_and_offset(corner, level)
        lost_low, first_without, false_a = dropout(corner, level, with_reset=False)
        _, first_with, false_b = dropout(corner, level, with_reset=True)
    except (SimulationError, MeasureError) as error:
        fail(BENCH, str(error))
    figures["ref_lost_low_ns"] = lost_low
    figures["ref_lost_false"] = false_lock + false_a + false_b
    figures["return_first_up_without_rst"] = first_without
    figures["return_first_up_with_rst"] = first_with
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
