"""Detector bench"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllbench.detector import (PERIOD, MeasureError, clock_pwl, crossings, cycles, level_at,  # noqa: E402
                               overlap_widths, simulate, timeout_delay)
from pllbench.spice import Corner, SimulationError, cpu_seconds, fail, say  # noqa: E402

BENCH = "detector"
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


# measure the waveforms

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
